"""Named sizing variants: a partial sizing over design/sizing.toml, drawn, extracted and judged."""

import copy
import dataclasses
import json
import shutil
import subprocess
from pathlib import Path

from arctrim import ROOT, benches, draw, ngspice, netlist, run_name, spec

VARIANTS = "design/variants"
DOCS = "doc/variants"
CONFIG = "signoff/idsm.toml"
CHECKS = ("drc", "lvs", "pex", "spec")
FIGURES = ["code", "idda_ua", "gain_db", "ugf_mhz"]
TIMEOUT = 3600
# the last line of a signoff sim that ran to its end
SIM_END = "Not a sign-off."


class VariantError(ValueError):
    pass


def names(root=ROOT):
    return sorted(path.stem for path in Path(root, VARIANTS).glob("*.toml"))


def load(name, root=ROOT, base=None):
    """The variant's description and the whole sizing with its sizes laid over the committed ones."""
    path = Path(root, VARIANTS, f"{name}.toml")
    file = spec.label(path)
    text = spec.read_toml(path)
    base = netlist.load_design(root) if base is None else base
    about = text.pop("about", None)
    if not isinstance(about, str) or not about:
        raise VariantError(f"{file}: key 'about' must say what the variant changes")
    trim_target(text.pop("trim_target_ua", None), file)
    sizing = copy.deepcopy(base)
    for table, sizes in text.items():
        if not isinstance(sizes, dict):
            raise VariantError(f"{file}: key '{table}' stands outside a table, so no cell would read it")
        if table not in base:
            raise VariantError(f"{file}: table [{table}] is not in design/sizing.toml")
        for key, value in sizes.items():
            if key not in base[table]:
                raise VariantError(f"{file}: key '{table}.{key}' is not in design/sizing.toml")
            netlist.check_size(file, table, key, value)
            sizing[table][key] = value
    netlist.check_design(sizing, f"{file} over design/sizing.toml")
    return about, sizing


def trim_target(target, file):
    """A variant's own trim target in uA, or None where it names none."""
    if target is not None and (not spec.is_finite(target) or target <= 0):
        raise VariantError(f"{file}: key 'trim_target_ua' must be a current in uA above zero, not {target!r}")
    return target


def inputs_for(name, inputs, root=ROOT):
    """The inputs with the variant's own trim target, where it names one, over specs/idsm.toml's."""
    path = Path(root, VARIANTS, f"{name}.toml")
    target = trim_target(spec.read_toml(path).get("trim_target_ua"), spec.label(path))
    if target is None:
        return inputs
    return dataclasses.replace(inputs, amplifier=dataclasses.replace(inputs.amplifier, trim_target_ua=float(target)))


def source(name):
    return f"{VARIANTS}/{name}.toml over design/sizing.toml"


def views(name, sizing, root=ROOT):
    """Cells, benches and sizing.tcl of the variant in build/variants/NAME, then its GDS."""
    build = f"build/variants/{name}"
    folder = Path(root, build)
    if folder.exists():
        shutil.rmtree(folder)
    inputs = inputs_for(name, spec.load_inputs(Path(root, "specs/idsm.toml")), root)
    netlist.write_cells(root, sizing, folder / "cells", source(name))
    netlist.write_benches(root, sizing, inputs, benches.context, folder / "benches")
    netlist.write_sizing_tcl(root, sizing, folder / "sizing.tcl", source(name))
    draw.draw(build, root)
    return build


def signoff(arguments, build, out, root=ROOT, timeout=TIMEOUT, judged=True, jobs=None):
    """A signoff run on the variant's views. A sign-off ends in a verdict; a sim only in exit 0."""
    command = ["signoff", *arguments, *(["-j", str(jobs)] if jobs else []), "-D", f"cells={build}/cells", "-D", f"benches={build}/benches",
               "-D", f"gds={build}/gds", "--out", f"{build}/{out}"]
    if shutil.which("signoff") is None:
        raise VariantError("signoff is not on the PATH")
    print(" ".join(command), flush=True)
    log = Path(root, build, f"{out}.out")
    try:
        done = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise VariantError(f"{' '.join(command[:3])} timed out after {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    lines = [line for line in done.stdout.splitlines() if line.strip()]
    verdict = lines[-1] if lines else ""
    if judged and (done.returncode not in (0, 1) or not verdict.startswith("SIGNOFF")):
        raise VariantError(f"{' '.join(command[:3])} ended with exit {done.returncode} and no verdict (see {log})")
    # A sim that missed a row exits 1 after its closing line, and its figures still go in the table.
    if not judged and not (done.returncode == 0 or (done.returncode == 1 and verdict.startswith(SIM_END))):
        raise VariantError(f"{' '.join(command[:3])} ended with exit {done.returncode} (see {log})")
    return verdict


def report(folder):
    path = Path(folder, "report.json")
    try:
        text = json.loads(path.read_text())
    except FileNotFoundError:
        raise VariantError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise VariantError(f"{path} is not JSON ({error})") from None
    for check in CHECKS:
        if check not in text.get("checks", {}):
            raise VariantError(f"{path} has no {check} check")
    return text


def where(corner, vdd=None):
    return corner if vdd is None else f"{corner}_vdd_{vdd:g}"


def figures(folder, corners, supplies):
    """Code, held current and the worse role's gain and UGF of every amp run, by its folder name."""
    found = {}
    for corner in corners:
        for vdd in (None, *supplies):
            log = Path(folder, "spec/amp", where(corner.name, vdd), "run.log")
            if not log.is_file():
                raise VariantError(f"{log} is missing, so the amp run at {where(corner.name, vdd)} gave nothing")
            result = ngspice.parse(log.read_text(errors="replace"), "amp", where(corner.name, vdd), FIGURES,
                                   folder=log.parent)
            values = {}
            for name in FIGURES:
                items = result.values(name)
                if not items:
                    raise VariantError(f"{log}: no {name}")
                values[name] = min(items)
            found[where(corner.name, vdd)] = values
    return found


def least(values, key):
    """The entry whose figure is least, the first on a tie."""
    if not values:
        raise VariantError(f"no figure {key} to take the least of")
    return min(values.items(), key=lambda item: item[1][key])


def supplies(limits):
    points = set()
    for row in limits.specs:
        if row.at and "vdd" in row.at and row.figure.startswith("amp."):
            points.update(row.at["vdd"])
    return sorted(points)


def status(report_text, check):
    entry = report_text["checks"][check]
    items = [item for item in entry.get("items", []) if item.get("status") not in ("pass", "n/a")]
    detail = "; ".join(f"{item['name']}: {item.get('text', '')}" for item in items)
    return entry["status"] + (f" ({detail})" if detail else "")


def table(name, about, run, verdict, report_text, layout, schematic, corners, points, target_ua):
    area = report_text.get("figures", {}).get("sbamp.area_um2")
    lines = [
        f"<!-- generated by arctrim variant {name} (python3 -m arctrim variant {name}), run {run} -->",
        f"# Variant {name}",
        "",
        f"{about}.",
        "",
        f"The sizes are `{VARIANTS}/{name}.toml` laid over `design/sizing.toml`. The amp bench trims to",
        f"{target_ua:g} uA at 27 C and 1.8 V and holds the code at each corner. Gain and UGF are the worse of the two roles, on",
        "the schematic and on the netlist that signoff extracted from the drawn layout. The code is the",
        "extracted run's, with the schematic's after a slash where the two differ.",
        "",
        f"The sign-off run (`signoff run {CONFIG} --only {','.join(CHECKS)}`, with this variant's views) ended",
        f"`{verdict}`.",
        "",
        "| check | result |",
        "|---|---|",
        *[f"| {check} | {status(report_text, check)} |" for check in CHECKS],
        f"| area | {area:.1f} um2 |" if isinstance(area, (int, float)) else "| area | not measured |",
        "",
        "| corner | code | I(VDDA) uA, schematic | extracted | gain dB, schematic | extracted | "
        "UGF MHz, schematic | extracted |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        key = corner.name
        code = f"{int(layout[key]['code'])}"
        if schematic[key]["code"] != layout[key]["code"]:
            code += f" / {int(schematic[key]['code'])}"
        cells = [code, schematic[key]["idda_ua"], layout[key]["idda_ua"], schematic[key]["gain_db"],
                 layout[key]["gain_db"], schematic[key]["ugf_mhz"], layout[key]["ugf_mhz"]]
        lines.append(f"| {key} | {cells[0]} | {cells[1]:.2f} | {cells[2]:.2f} | {cells[3]:.1f} | "
                     f"{cells[4]:.1f} | {cells[5]:.1f} | {cells[6]:.1f} |")

    lines += ["", "| supply | figure | schematic | extracted |", "|---|---|---|---|"]
    for vdd in (None, *points):
        chosen = [where(corner.name, vdd) for corner in corners]
        label = "1.8 V" if vdd is None else f"{vdd:g} V"
        for key, title, unit in (("ugf_mhz", "least UGF", "MHz"), ("gain_db", "least gain", "dB"),
                                 ("idda_ua", "least I(VDDA)", "uA")):
            cells = []
            for values in (schematic, layout):
                at, entry = least({point: values[point] for point in chosen}, key)
                cells.append(f"{entry[key]:.{1 if key != 'idda_ua' else 2}f} {unit} ({at.split('_vdd')[0]})")
            lines.append(f"| {label} | {title} | {cells[0]} | {cells[1]} |")
        top = [max(values[point]["idda_ua"] for point in chosen) for values in (schematic, layout)]
        lines.append(f"| {label} | greatest I(VDDA) | {top[0]:.2f} uA | {top[1]:.2f} uA |")
    return "\n".join(lines) + "\n"


def run_variant(name, run=None, root=ROOT, jobs=None):
    run = run or run_name(f"variant-{name}")
    about, sizing = load(name, root)
    committed = netlist.load_design(root)
    bits = sizing["sbamp"]["trim_bits"]
    if bits != committed["sbamp"]["trim_bits"]:
        raise VariantError(f"{VARIANTS}/{name}.toml: {CONFIG} lists sbamp's ports for "
                           f"{committed['sbamp']['trim_bits']} trim bits, not {bits}, so LVS could not match it")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    points = supplies(limits)

    build = views(name, sizing, root)
    verdict = signoff(["run", CONFIG, "--only", ",".join(CHECKS)], build, "signoff", root, jobs=jobs)
    report_text = report(Path(root, build, "signoff"))
    signoff(["sim", CONFIG, "amp", "--schematic"], build, "schematic", root, judged=False, jobs=jobs)
    layout = figures(Path(root, build, "signoff"), limits.corners, points)
    schematic = figures(Path(root, build, "schematic"), limits.corners, points)

    path = Path(root, DOCS, f"{name}.md")
    path.parent.mkdir(parents=True, exist_ok=True)
    target = inputs_for(name, spec.load_inputs(Path(root, "specs/idsm.toml")), root).amplifier.trim_target_ua
    path.write_text(table(name, about, run, verdict, report_text, layout, schematic, limits.corners, points, target))
    print(f"variant {name}: {verdict}", flush=True)
    return path
