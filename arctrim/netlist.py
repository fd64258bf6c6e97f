"""Cell netlists, bench decks and the layout's sizing table, rendered from design/sizing.toml."""

import math
import os
import re
import shutil
import tempfile
from pathlib import Path

import jinja2
import jinja2.meta

from arctrim import ROOT, kit, spec

SIZING = ROOT / "design/sizing.toml"
MODES = ("numbers", "parameters")

# key endings that carry a rule of their own
LENGTHS = ("_w", "_l")
COUNTS = ("_fingers", "_bits", "_base", "_units")
ARTICLE = {"pfet": "a", "nfet": "an"}


class NetlistError(ValueError):
    pass


def number(value):
    return f"{value:g}"


def check_size(file, where, key, value):
    name = f"{file}: key '{where}.{key}'"
    ending = f"_{key}"
    if key.endswith("_device"):
        if value not in kit.DEVICES:
            raise NetlistError(f"{name} must name a kit device ({', '.join(kit.DEVICES)}), not {value!r}")
        polarity = "pfet" if "_p_" in ending else "nfet" if "_n_" in ending else None
        if polarity and not value.startswith(polarity):
            raise NetlistError(f"{name} must name {ARTICLE[polarity]} {polarity}, not {value}")
        return
    if not spec.is_number(value) or not math.isfinite(value):
        raise NetlistError(f"{name} must be a number, not {value!r}")
    if ending.endswith(COUNTS) and (not isinstance(value, int) or value < 1):
        raise NetlistError(f"{name} must be a whole number of at least 1, not {value!r}")
    if ending.endswith(LENGTHS) and value <= 0:
        raise NetlistError(f"{name} must be above zero, not {value!r}")
    if ending.endswith("_ratio") and not 0 < value < 1:
        raise NetlistError(f"{name} must lie between 0 and 1, not {value!r}")


def load_sizing(path=SIZING):
    text = spec.read_toml(path)
    file = spec.label(path)
    for name, table in text.items():
        if not isinstance(table, dict):
            raise NetlistError(f"{file}: key '{name}' stands outside a table, so no cell would read it")
    if not text:
        raise NetlistError(f"{file}: no tables of sizes")
    for name, table in text.items():
        for key, value in table.items():
            if not re.fullmatch(r"[A-Za-z]\w*", key):
                raise NetlistError(f"{file}: key '{name}.{key}' can't be a SPICE or Tcl name")
            check_size(file, name, key, value)
        check_devices(file, name, table)
    return text


# sizes that the steps read outside the cell templates, which name their own when one is missing
DESIGN_SIZES = {
    "sbamp": ("trim_bits",),
    "bias": ("vcm_ratio", "vrefp_ratio", "vrefn_ratio"),
    "loop": ("larger_swing",),
    "ladder": ("current_ua", "vcs_current_ua"),
    "capbank": ("unit_w", "unit_l", "c11_units", "c12_units", "c21_units", "c22_units", "cref_units"),
}


def load_design(root=ROOT):
    """design/sizing.toml, read and checked once for every step before it renders or simulates."""
    path = Path(root, "design/sizing.toml")
    sizing = load_sizing(path)
    check_design(sizing, spec.label(path))
    return sizing


def check_design(sizing, file):
    for table, keys in DESIGN_SIZES.items():
        if not isinstance(sizing.get(table), dict):
            raise NetlistError(f"{file}: no table [{table}]")
        for key in keys:
            if key not in sizing[table]:
                raise NetlistError(f"{file}: missing key '{table}.{key}'")

    bias = sizing["bias"]
    if not bias["vrefn_ratio"] < bias["vcm_ratio"] < bias["vrefp_ratio"]:
        raise NetlistError(f"{file}: keys 'bias.vrefn_ratio', 'bias.vcm_ratio' and 'bias.vrefp_ratio' must rise in "
                           f"that order, not {bias['vrefn_ratio']:g}, {bias['vcm_ratio']:g} and "
                           f"{bias['vrefp_ratio']:g}")
    if sizing["loop"]["larger_swing"] not in (-1, 1) or isinstance(sizing["loop"]["larger_swing"], float):
        raise NetlistError(f"{file}: key 'loop.larger_swing' must be -1 (below the rest level) or 1 (above), "
                           f"not {sizing['loop']['larger_swing']!r}")
    for key in ("current_ua", "vcs_current_ua"):
        if not sizing["ladder"][key] > 0:
            raise NetlistError(f"{file}: key 'ladder.{key}' must be above zero, not {sizing['ladder'][key]!r}")
    for key in ("unit_w", "unit_l"):
        size = sizing["capbank"][key]
        if size < kit.MIM_LEAST_UM - 1e-9:
            raise NetlistError(f"{file}: key 'capbank.{key}' is {size:g} um, under the {kit.MIM_LEAST_UM:g} um "
                               f"that {kit.MIM} takes")


def check_devices(file, where, table):
    """Each named device's W and L against the least that the kit draws."""
    for key, device in table.items():
        if not key.endswith("_device"):
            continue
        stem = key.removesuffix("_device")
        for suffix, least in zip(("_w", "_l"), kit.DEVICES[device]):
            size = table.get(stem + suffix)
            if size is not None and size < least - 1e-9:
                raise NetlistError(f"{file}: key '{where}.{stem}{suffix}' is {size:g} um, under the {least:g} um "
                                   f"that {device} takes")


def environment(root=ROOT):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(root)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_cell(name, sizing, mode="numbers", root=ROOT, source="design/sizing.toml"):
    if mode not in MODES:
        raise NetlistError(f"unknown mode {mode!r}, one of {' '.join(MODES)}")
    if name not in sizing:
        raise NetlistError(f"design/sizing.toml has no table [{name}] for cell {name}")
    env = environment(root)
    template = f"templates/cells/{name}.spice.j2"
    table = sizing[name]
    used = {}

    # value("key") reads the cell's own table, value("table.key") another one
    def lookup(key):
        table_name, _, size = key.rpartition(".")
        sizes = sizing.get(table_name, {}) if table_name else table
        if size not in sizes:
            return None, env.undefined(hint=f"design/sizing.toml has no size {table_name or name}.{size}")
        return sizes[size], None

    def value(key):
        found, missing = lookup(key)
        if missing is not None:
            return missing
        if isinstance(found, str):
            return found
        parameter = key.replace(".", "_")
        used[parameter] = found
        return number(found) if mode == "numbers" else "{" + parameter + "}"

    # size("key") is the plain number in both modes, for what shapes the netlist, such as a tap's place,
    # and count("key") a whole count of instances, which can't be a parameter either
    def size(key):
        found, missing = lookup(key)
        return found if missing is None else missing

    def count(key):
        found, missing = lookup(key)
        if missing is not None:
            return missing
        if not isinstance(found, int) or isinstance(found, bool) or found < 0:
            raise NetlistError(f"design/sizing.toml: key '{name}.{key}' must be a whole count, not {found!r}")
        return found

    header = f"generated by arctrim netlist from {template} and {source}"
    # only a template that reads the trim bits needs them in its table
    source_text = env.loader.get_source(env, template)[0]
    if "bits" in jinja2.meta.find_undeclared_variables(env.parse(source_text)) and "trim_bits" not in table:
        raise NetlistError(f"design/sizing.toml has no size {name}.trim_bits")
    text = env.get_template(template).render(header=header, bits=table.get("trim_bits"), value=value,
                                             size=size, count=count)
    if mode == "numbers":
        return text

    # The parameters go right after the title line so they are global, where alterparam reaches them.
    title, _, body = text.partition("\n")
    block = "".join(f".param {key}={number(size)}\n" for key, size in used.items())
    return f"{title}\n{block}{body}"


def substitute(text):
    parameters = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))
    text = re.sub(r"^\.param \w+=\S+\n", "", text, flags=re.M)
    return re.sub(r"\{(\w+)\}", lambda match: parameters[match[1]], text)


def cell_names(root=ROOT):
    return sorted(path.name.removesuffix(".spice.j2") for path in Path(root, "templates/cells").glob("*.spice.j2"))


def bench_names(root=ROOT):
    return sorted(path.name.removesuffix(".sp.j2") for path in Path(root, "templates/benches").glob("*.sp.j2"))


def publish(texts, folder):
    """Writes every file into a temporary folder beside the target and moves the set in at the end,
    so a failure part-way leaves the target as it was."""
    folder = Path(folder)
    folder.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{folder.name}-", dir=folder.parent))
    try:
        for name, text in texts.items():
            Path(staging, name).write_text(text)
        folder.mkdir(exist_ok=True)
        for name in texts:
            os.replace(Path(staging, name), Path(folder, name))
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [Path(folder, name) for name in texts]


def write_cells(root=ROOT, sizing=None, out=None, source="design/sizing.toml"):
    sizing = load_design(root) if sizing is None else sizing
    texts = {f"{name}.spice": render_cell(name, sizing, "numbers", root, source) for name in cell_names(root)}
    return publish(texts, out or Path(root, "cells"))


def render_bench(name, sizing, inputs, root=ROOT, **context):
    template = f"templates/benches/{name}.sp.j2"
    header = f"generated by arctrim bench from {template}"
    text = environment(root).get_template(template).render(
        header=header, sizing=sizing, inputs=inputs, **context)

    # ngspice takes the first line as the title, so a deck that starts elsewhere would lose a card
    if text.partition("\n")[0] != f"* {header}":
        raise NetlistError(f"{template} must begin with the title line '* {{{{ header }}}}'")
    return text


def write_benches(root=ROOT, sizing=None, inputs=None, context=None, out=None):
    """context(name, sizing, inputs) gives each bench its own extra names."""
    sizing = load_design(root) if sizing is None else sizing
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml")) if inputs is None else inputs
    texts = {}
    for name in bench_names(root):
        extra = context(name, sizing, inputs) if context else {}
        texts[f"{name}.sp"] = render_bench(name, sizing, inputs, root, **extra)
    return publish(texts, out or Path(root, "benches"))


def sizing_tcl(sizing, source="design/sizing.toml"):
    lines = [f"# generated by arctrim sizing-tcl from {source}"]
    for table, sizes in sizing.items():
        lines += [f"set {table}({key}) {value if isinstance(value, str) else number(value)}"
                  for key, value in sizes.items()]
    return "\n".join(lines) + "\n"


def write_sizing_tcl(root=ROOT, sizing=None, path=None, source="design/sizing.toml"):
    sizing = load_design(root) if sizing is None else sizing
    path = Path(path or Path(root, "build/sizing.tcl"))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing_tcl(sizing, source))
    return path
