"""Held current of sbamp over the corners, VCM ratios and trim codes, with the code taken at 27 C."""

import copy
import shlex
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, kit, netlist, run_name, spec, trim, variant
from arctrim.sweep import deck, run_corners

RANGE_DOC = "doc/trim-range.md"
RANGE_PLOT = "doc/trim-range.png"
VCM_RATIOS = (0.34, 0.36, 0.38, 0.40, 0.42)
COMMITTED = "committed"
WINDOW_ROW = "supply_current"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


class TrimRangeError(ValueError):
    pass


class OutOfRange(TrimRangeError):
    pass


@dataclass(frozen=True)
class Sizing:
    name: str
    source: str
    sizing: dict
    inputs: spec.Inputs

    @property
    def target_ua(self):
        return self.inputs.amplifier.trim_target_ua


@dataclass(frozen=True)
class Held:
    """One process of one sizing at one VCM ratio, with the code picked at 27 C held at every temperature."""
    process: str
    corner: str
    code: int
    top: int
    trim_ua: float
    sweep_ua: tuple
    held: tuple

    @property
    def margins(self):
        return self.code, self.top - self.code


@dataclass(frozen=True)
class Bench:
    code_p: int
    code_n: int
    trim_ua: float
    idda_ua: float
    ok: bool


@dataclass(frozen=True)
class Miss:
    """A process whose codes all lie on one side of the target at the trim conditions."""
    process: str
    corner: str
    sweep_ua: tuple
    text: str


@dataclass(frozen=True)
class Case:
    sizing: str
    vcm: float
    target_ua: float
    processes: tuple
    bench: Bench | None = None
    misses: tuple = ()

    def corners(self):
        return [(corner, value) for held in self.processes for corner, _, value in held.held]

    @property
    def least(self):
        return min(self.corners(), key=lambda item: item[1])

    @property
    def greatest(self):
        return max(self.corners(), key=lambda item: item[1])

    @property
    def spread(self):
        return self.greatest[1] - self.least[1]

    @property
    def margin(self):
        return min(min(held.margins) for held in self.processes)


def currents(result, codes):
    """I(VDDA) of every code from one sweep run, refusing a missing or garbled figure."""
    values = []
    for code in codes:
        try:
            values.append(spec.figure(result.figures, f"sweep_{code}", TrimRangeError))
        except TrimRangeError as error:
            raise TrimRangeError(f"the sweep at {result.corner}: {error}") from None
    return values


def held_code(values, target_ua, where):
    """The code nearest the target with both legs at one code, ties to the lower code.

    The amp bench's first pass bisects both legs together, so its nearest visited point is
    this code only where the current rises with the code and the target lies within reach.
    """
    if not values:
        raise TrimRangeError(f"{where}: no code was swept")
    low, high = values[0], values[-1]
    for code, (before, after) in enumerate(zip(values, values[1:]), 1):
        if not after > before:
            raise TrimRangeError(f"{where}: I(VDDA) falls from {before:.3f} to {after:.3f} uA at code {code}, "
                                 f"so the search's bisection would not find the nearest code")
    bits = max(1, (len(values) - 1).bit_length())
    points = [trim.Point(code, code, value) for code, value in enumerate(values)]
    chosen = trim.pick(points, target_ua, bits)
    if not chosen.ok:
        raise OutOfRange(f"{where}: the target of {target_ua:g} uA lies outside the {low:.3f} to {high:.3f} uA "
                         f"of codes 0 to {len(values) - 1}, so the range misses it")
    return chosen.code_p


def processes_of(corners, trim_temp, trim_vdd):
    """Each process with its corners and the one at the trim conditions, in the order of the limits."""
    found = {}
    for corner in corners:
        found.setdefault(corner.process, []).append(corner)
    picked = {}
    for process, members in found.items():
        at_trim = [corner for corner in members if corner.temp == trim_temp and corner.vdd == trim_vdd]
        if len(at_trim) != 1:
            raise TrimRangeError(f"process {process} has {len(at_trim)} corners at the trim conditions of "
                                 f"{trim_temp:g} C and {trim_vdd:g} V, not one")
        picked[process] = (at_trim[0], members)
    return picked


def hold(results, corners, codes, target_ua, trim_temp, trim_vdd):
    """The held code of every process and its current at each of the process's corners."""
    by_corner = {result.corner: currents(result, codes) for result in results}
    missing = [corner.name for corner in corners if corner.name not in by_corner]
    if missing:
        raise TrimRangeError(f"no sweep ran at {', '.join(missing)}")
    held = []
    misses = []
    for process, (trimmed, members) in processes_of(corners, trim_temp, trim_vdd).items():
        values = by_corner[trimmed.name]
        try:
            code = held_code(values, target_ua, trimmed.name)
        except OutOfRange as error:
            misses.append(Miss(process, trimmed.name, tuple(values), str(error)))
            continue
        at = tuple((corner.name, corner.temp, by_corner[corner.name][code])
                   for corner in sorted(members, key=lambda corner: corner.temp))
        held.append(Held(process, trimmed.name, code, codes[-1], values[code], tuple(values), at))
    return tuple(held), tuple(misses)


def bench_figures(result):
    figures = {name: spec.figure(result.figures, name, TrimRangeError)
               for name in ("code_p", "code_n", "trim_ua", "idda_ua", "trim_ok")}
    return Bench(int(figures["code_p"]), int(figures["code_n"]), figures["trim_ua"], figures["idda_ua"],
                 figures["trim_ok"] == 1)


def ratios_of(given, base):
    ratios = list(given) if given else list(VCM_RATIOS)
    for ratio in ratios:
        if not spec.is_finite(ratio):
            raise TrimRangeError(f"--vcm must be a ratio of VDD, not {ratio!r}")
        netlist.check_size("--vcm", "bias", "vcm_ratio", ratio)
        netlist.check_design(with_ratio(base, ratio), f"--vcm {ratio:g} over design/sizing.toml")
    if len(set(ratios)) != len(ratios):
        raise TrimRangeError(f"--vcm names a ratio twice: {' '.join(f'{ratio:g}' for ratio in ratios)}")
    return ratios


def sizings_of(names, inputs, root):
    committed = netlist.load_design(root)
    found = [Sizing(COMMITTED, "design/sizing.toml", committed, inputs)]
    for name in names:
        if name in [item.name for item in found]:
            raise TrimRangeError(f"--variant {name} is named twice, or is the committed sizing's own name")
        _, sizing = variant.load(name, root, committed)
        found.append(Sizing(name, variant.source(name), sizing, variant.inputs_for(name, inputs, root)))
    return committed, found


def with_ratio(sizing, ratio):
    changed = copy.deepcopy(sizing)
    changed["bias"]["vcm_ratio"] = ratio
    return changed


def window(limits):
    row = limits.spec(WINDOW_ROW)
    if not spec.is_finite(row.min) or not spec.is_finite(row.max):
        raise TrimRangeError(f"row {WINDOW_ROW} of the limits has no min and max")
    return row.min, row.max


def rest(case, low, high):
    """What the rest of the modulator may draw, as one current at every corner, for the row's window."""
    return low - case.least[1], high - case.greatest[1]


def summary_rows(cases, low, high):
    lines = ["| sizing | VCM / VDD | target uA | codes at 27 C | least margin | least held uA | greatest held uA | "
             "spread uA | ratio | rest of the modulator uA |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        if case.misses:
            where = ", ".join(miss.process for miss in case.misses)
            lines.append(f"| {case.sizing} | {case.vcm:g} | {case.target_ua:g} | out of range at {where} | "
                         "| | | | | |")
            continue
        codes = [held.code for held in case.processes]
        least, greatest = case.least, case.greatest
        floor, ceiling = rest(case, low, high)
        room = f"{floor:.2f} to {ceiling:.2f}" if floor <= ceiling else f"none (at least {floor:.2f}, at most {ceiling:.2f})"
        lines.append(f"| {case.sizing} | {case.vcm:g} | {case.target_ua:g} | {min(codes)} to {max(codes)} | "
                     f"{case.margin} | {least[1]:.2f} ({least[0]}) | {greatest[1]:.2f} ({greatest[0]}) | "
                     f"{case.spread:.2f} | {greatest[1] / least[1]:.2f} | {room} |")
    return lines


def process_rows(cases):
    temps = sorted({temp for case in cases for held in case.processes for _, temp, _ in held.held})
    lines = ["| sizing | VCM / VDD | process | code | margin to 0 | margin to top | "
             + " | ".join(f"{temp:g} C uA" for temp in temps) + " |",
             "|---" * (6 + len(temps)) + "|"]
    for case in cases:
        for held in case.processes:
            by_temp = {temp: value for _, temp, value in held.held}
            cells = [f"{by_temp[temp]:.2f}" if temp in by_temp else "" for temp in temps]
            lines.append(f"| {case.sizing} | {case.vcm:g} | {held.process} | {held.code} | {held.margins[0]} | "
                         f"{held.margins[1]} | " + " | ".join(cells) + " |")
    return lines


def bench_rows(cases, process="tt"):
    lines = ["| sizing | VCM / VDD | sweep code | sweep uA | bench MP code | bench MN code | bench uA at 27 C | "
             "trim_ok |", "|---|---|---|---|---|---|---|---|"]
    for case in cases:
        if case.bench is None:
            continue
        held = next((held for held in case.processes if held.process == process), None)
        bench = case.bench
        sweep = f"{held.code} | {held.trim_ua:.3f}" if held else "none | "
        lines.append(f"| {case.sizing} | {case.vcm:g} | {sweep} | {bench.code_p} | "
                     f"{bench.code_n} | {bench.trim_ua:.3f} | {int(bench.ok)} |")
    return lines


def in_order(processes):
    """The kit's processes in its own order, then any others by name."""
    return [process for process in kit.PROCESSES if process in processes] + \
        sorted(set(processes) - set(kit.PROCESSES))


def sweep_rows(case):
    rows = [(held.process, held.corner, held.sweep_ua, held.code) for held in case.processes]
    rows += [(miss.process, miss.corner, miss.sweep_ua, None) for miss in case.misses]
    order = in_order([row[0] for row in rows])
    rows = [row[1:] for row in sorted(rows, key=lambda row: order.index(row[0]))]
    count = len(rows[0][1])
    lines = ["| corner | " + " | ".join(str(code) for code in range(count)) + " |", "|---" * (count + 1) + "|"]
    for corner, values, held in rows:
        cells = [f"**{value:.2f}**" if code == held else f"{value:.2f}" for code, value in enumerate(values)]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def verdict(cases):
    """One line naming each sizing, ratio and corner whose codes miss the target."""
    misses = [f"{case.sizing} at VCM {case.vcm:g} ({', '.join(miss.corner for miss in case.misses)})"
              for case in cases if case.misses]
    return "the codes miss the trim target for " + "; ".join(misses) if misses else ""


def misses_paragraph(cases):
    misses = [miss.text for case in cases for miss in case.misses]
    if not misses:
        return []
    return ["Where every code lies on one side of the target at a process's trim corner, the search holds",
            "the nearest end and prints trim_ok = 0. Such a process has no held code here, and its sizing and",
            "ratio have no held spread:", "", *[f"- {case.sizing} at VCM {case.vcm:g} VDD, {miss.text}." for case in cases
                               for miss in case.misses], ""]


def command_line(variants, ratios):
    words = ["python3", "-m", "arctrim", "trim-range"]
    for name in variants:
        words += ["--variant", name]
    for ratio in ratios or ():
        words += ["--vcm", f"{ratio:g}"]
    return shlex.join(words)


def document(cases, run, command, low, high, sizings, bits, plot_name):
    abouts = [f"- {item.name}: {item.source}, {item.sizing['sbamp']['leg_base']:g} base units a leg, "
              f"target {item.target_ua:g} uA." for item in sizings]
    lines = [
        f"<!-- generated by arctrim trim-range ({command}), run {run} -->",
        "# Trim range of sbamp with the code held",
        "",
        "I(VDDA) of the schematic sbamp in the static state of the trim search, with both legs at one",
        "code, at each corner's own temperature and 1.8 V. For each process the code is the one nearest",
        "the target at 27 C, ties to the lower code, which is where the amp bench's first pass lands with",
        "both legs at one code. That code is held at the process's other temperatures. The bench's own",
        "search then trims the MN leg alone in a second pass, so its code can differ from this one by a",
        "fine step (see Amp bench at tt 27 C below).",
        "",
        f"The {WINDOW_ROW} row asks {low:g} to {high:g} uA of the whole modulator. The last column of the first",
        "table is the current that the rest of the modulator may draw, the same at every corner, for the",
        "whole to stay inside that window with the amplifier's held current. It reads none where the held",
        "spread is wider than the window. The margins count codes to 0 and to the top code.",
        "",
        f"Trim bits per leg: {bits}. Sizings:",
        "",
        *abouts,
        "",
        f"![Held current against temperature, and current against code at 27 C]({plot_name})",
        "",
        "## Held current over the corners",
        "",
        *summary_rows(cases, low, high),
        "",
        "## Codes and held current per process",
        "",
        *process_rows(cases),
        "",
        *misses_paragraph(cases),
        "## Amp bench at tt 27 C",
        "",
        "One run of the amp bench at tt 27 C for each sizing and ratio, against the sweep's code for tt.",
        "The bench reads its current with the search's own tolerances.",
        "",
        *bench_rows(cases),
        "",
        "## Current against code at 27 C",
        "",
        "I(VDDA) in uA at each process's corner at the trim conditions, with the held code in bold.",
    ]
    for case in cases:
        lines += ["", f"### {case.sizing}, VCM {case.vcm:g} VDD", "", *sweep_rows(case)]
    return "\n".join(lines) + "\n"


def plot(cases, path, run):
    """Held current against temperature, a panel for each ratio on one scale, and current against code at 27 C."""
    from matplotlib.figure import Figure

    names = list(dict.fromkeys(case.sizing for case in cases))
    ratios = list(dict.fromkeys(case.vcm for case in cases))
    by_key = {(case.sizing, case.vcm): case for case in cases}
    processes = in_order({held.process for case in cases for held in case.processes}
                         | {miss.process for case in cases for miss in case.misses})
    colours = {process: f"C{index}" for index, process in enumerate(processes)}
    held_values = [value for case in cases for _, value in case.corners()]
    temps = sorted({corner_temp for case in cases for held in case.processes for _, corner_temp, _ in held.held})
    columns = len(ratios) + 1
    figure = Figure(figsize=(1.9 * columns + 0.4, 2.3 * len(names) + 0.5), dpi=80)
    axes = figure.subplots(len(names), columns, squeeze=False)
    for row, name in enumerate(names):
        rows = [by_key[(name, ratio)] for ratio in ratios if (name, ratio) in by_key]
        for column, ratio in enumerate(ratios):
            axis = axes[row][column]
            case = by_key.get((name, ratio))
            if case is None:
                axis.set_visible(False)
                continue
            for held in case.processes:
                temps = [temp for _, temp, _ in held.held]
                values = [value for _, _, value in held.held]
                axis.plot(temps, values, marker="o", markersize=3, linewidth=1, color=colours[held.process],
                          antialiased=False)
            if case.misses:
                axis.text(0.04, 0.96, "target out of range\nat " + ", ".join(miss.process for miss in case.misses),
                          transform=axis.transAxes, ha="left", va="top", fontsize=7)
            axis.axhline(case.target_ua, color="grey", linewidth=0.6, linestyle=":")
            if held_values:
                axis.set_ylim(0.9 * min(held_values), 1.05 * max(held_values))
            if temps:
                axis.set_xlim(temps[0] - 10, temps[-1] + 10)
            axis.set_title(f"{name}, VCM {ratio:g}", fontsize=8)
            axis.set_xlabel("T (C)", fontsize=7)
            axis.tick_params(labelsize=7)
            if column == 0:
                axis.set_ylabel("held I(VDDA) (uA)", fontsize=7)

        middle = rows[len(rows) // 2]
        axis = axes[row][-1]
        sweeps = [(held.process, held.sweep_ua, held.code) for held in middle.processes]
        sweeps += [(miss.process, miss.sweep_ua, None) for miss in middle.misses]
        sweeps.sort(key=lambda sweep: processes.index(sweep[0]))
        for process, values, code in sweeps:
            axis.plot(range(len(values)), values, linewidth=1, color=colours[process], label=process, antialiased=False)
            if code is not None:
                axis.plot([code], [values[code]], marker="o", markersize=3, color="black")
        axis.axhline(middle.target_ua, color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(f"{name}, VCM {middle.vcm:g}, 27 C", fontsize=8)
        axis.set_xlabel("code, both legs", fontsize=7)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=6, loc="upper left", frameon=False)
    figure.suptitle(f"sbamp held current, run {run}", fontsize=9)
    # Lines are drawn without antialiasing to keep the committed PNG to a few tens of kB.
    figure.tight_layout()
    figure.savefig(path, format="png", metadata={"Software": None})
    with open(path, "rb") as file:
        if file.read(len(PNG_SIGNATURE)) != PNG_SIGNATURE:
            raise TrimRangeError(f"{path} was not written as a PNG")
    return Path(path)


def trim_range(run=None, variants=(), ratios=None, root=ROOT):
    run = run or run_name("trim-range")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    committed, sizings = sizings_of(variants, inputs, root)
    chosen = ratios_of(ratios, committed)
    low, high = window(limits)
    amplifier = inputs.amplifier
    corners = list(limits.corners)
    picked = processes_of(corners, amplifier.trim_temp, amplifier.trim_vdd)
    if "tt" not in picked:
        raise TrimRangeError("the limits have no tt process, so the amp bench has no corner to compare at")
    bench_corner = picked["tt"][0]
    bits = committed["sbamp"]["trim_bits"]
    kit.library()

    # every deck is rendered before the first simulation
    jobs = []
    for item in sizings:
        if item.sizing["sbamp"]["trim_bits"] != bits:
            raise TrimRangeError(f"{item.source}: {item.sizing['sbamp']['trim_bits']} trim bits, where the "
                                 f"committed sizing has {bits}")
        cell = netlist.render_cell("sbamp", item.sizing, "numbers", root, item.source)
        for ratio in chosen:
            sizing = with_ratio(item.sizing, ratio)
            jobs.append((item, ratio, cell, deck("sweep", sizing, item.inputs, root),
                         deck("amp", sizing, item.inputs, root)))

    codes = list(range(1 << bits))
    figures = [f"sweep_{code}" for code in codes]
    cases = []
    for item, ratio, cell, sweep_text, amp_text in jobs:
        where = f"{run}/{item.name}/vcm-{ratio:g}"
        results = run_corners("sweep", sweep_text, corners, figures, where, cell, root)
        [amp] = run_corners("amp", amp_text, [bench_corner], ["code_p", "code_n", "trim_ua", "idda_ua", "trim_ok"],
                            where, cell, root)
        held, misses = hold(results, corners, codes, item.target_ua, amplifier.trim_temp, amplifier.trim_vdd)
        cases.append(Case(item.name, ratio, item.target_ua, held, bench_figures(amp), misses))

    for line in summary_rows(cases, low, high) + [""] + process_rows(cases) + [""] + bench_rows(cases):
        print(line)
    command = command_line(variants, ratios)
    document_path = Path(root, RANGE_DOC)
    plot_path = Path(root, RANGE_PLOT)
    plot(cases, plot_path, run)
    document_path.write_text(document(cases, run, command, low, high, sizings, bits, plot_path.name))
    return [document_path, plot_path], verdict(cases)
