"""Bench of capbank: every capacitor by AC at each corner, against its unit count and the hand formula."""

from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, hand, kit, netlist, ngspice, run_name, spec, sweep

# the subcircuit's capacitors in the order of its ports, top plate then bottom plate
CAPACITORS = ("c11", "c12", "c21", "c22", "cref")
LABELS = {"c11": "C11", "c12": "C12", "c21": "C21", "c22": "C22", "cref": "Cref"}

# ratio name, numerator, denominator
RATIOS = (("a1", "c11", "c12"), ("a2", "c21", "c22"), ("Cref/C11", "cref", "c11"))

FREQUENCY_HZ = 1e6

# Identical units on the schematic give ratios exact to the AC's own rounding, about 1e-10, and one
# unit more or less of 20 moves a ratio by 5%. The bound sits between them.
RATIO_BOUND_PPM = 10.0

# The hand formula is the kit's own area term, so a value leaves 1% only through a unit gone astray
# (5% of C12) or a kit that adds a term the hand leaves out.
VALUE_BOUND = 0.01

# charge that leaves a capacitor's top plate by another port than its own bottom plate, and charge
# on VSS, in parts of the top plate's and of the bank's
RETURN_BOUND_PPM = 10.0

# sections of typical transistors with both passives at one end, at 27 C
PASSIVE_CORNERS = (("cap_low_27", "low"), ("cap_high_27", "high"))
PASSIVE_TEMP = 27


class CapbankError(ValueError):
    pass


@dataclass(frozen=True)
class Bank:
    units: dict
    unit_f: float
    rows: int
    columns: int
    dummies: int

    def hand_f(self, name):
        return self.units[name] * self.unit_f


@dataclass(frozen=True)
class Point:
    corner: str
    values: dict
    returns: dict
    vss: float
    passive: bool = False


def whole(table, key, least, file):
    value = table.get(key)
    if value is None:
        raise CapbankError(f"{file}: missing key 'capbank.{key}'")
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise CapbankError(f"{file}: key 'capbank.{key}' must be a whole number of at least {least}, not {value!r}")
    return value


def check_sizing(sizing, file="design/sizing.toml"):
    """The units, the core around the reference and the dummies of the ring and the core's spare places."""
    try:
        capacitors = hand.capacitors(sizing)
    except hand.HandError as error:
        raise CapbankError(str(error)) from None
    table = sizing["capbank"]
    units = {name: table[f"{name}_units"] for name in CAPACITORS}
    rows = whole(table, "core_rows", 1, file)
    columns = whole(table, "core_columns", 1, file)
    dummies = whole(table, "dummy_units", 0, file)

    spare = rows * columns - sum(units.values())
    if spare < 0:
        raise CapbankError(f"{file}: a core of capbank.core_rows {rows} by capbank.core_columns {columns} holds "
                           f"{rows * columns} units, under the {sum(units.values())} of the capacitors")

    # The places pair off about the centre, so every count but one must be even, and that one
    # takes the centre of an odd by odd core.
    odd = [f"'capbank.{name}_units'" for name, count in units.items() if count % 2]
    odd += [f"the core's {spare} spare place{'s' * (spare != 1)}"] if spare % 2 else []
    if len(odd) > 1:
        raise CapbankError(f"{file}: {', '.join(odd)} are odd counts, but a common-centroid core has at most one "
                           f"centre place")

    ring = 2 * (rows + columns) + 4
    if dummies != ring + spare:
        raise CapbankError(f"{file}: key 'capbank.dummy_units' is {dummies}, but the ring around a {rows} by "
                           f"{columns} core takes {ring} and the core has {spare} spare places")
    return Bank(units, capacitors.unit, rows, columns, dummies)


def context(sizing, inputs):
    check_sizing(sizing)
    return {"capacitors": CAPACITORS, "frequency_hz": f"{FREQUENCY_HZ:g}"}


def figure_names():
    names = [f"capbank_{name}_f" for name in CAPACITORS]
    names += [f"capbank_{name}_return_f" for name in CAPACITORS]
    return names + ["capbank_vss_f"]


def point(corner, figures, passive=False):
    def read(name):
        try:
            return spec.figure(figures, name, CapbankError)
        except CapbankError as error:
            raise CapbankError(f"capbank at {corner}: {error}") from None

    values = {name: read(f"capbank_{name}_f") for name in CAPACITORS}
    returns = {name: read(f"capbank_{name}_return_f") for name in CAPACITORS}
    for name, value in values.items():
        if not value > 0:
            raise CapbankError(f"capbank at {corner}: figure capbank_{name}_f is {value:g} F, not a capacitance")
    return Point(corner, values, returns, read("capbank_vss_f"), passive)


def ratio_ppm(point, bank, numerator, denominator):
    measured = point.values[numerator] / point.values[denominator]
    counted = bank.units[numerator] / bank.units[denominator]
    return (measured / counted - 1) * 1e6


def value_error(point, bank, name):
    return point.values[name] / bank.hand_f(name) - 1


def return_ppm(point, name):
    return (point.returns[name] / point.values[name] - 1) * 1e6


def vss_ppm(point):
    return point.vss / sum(point.values.values()) * 1e6


def worst(points, error):
    """The point with the largest error by magnitude, the first of equals."""
    return max(points, key=lambda entry: abs(error(entry)))


def judge(points, bank):
    if not points:
        raise CapbankError("capbank: no corner was run")
    misses = []
    for name, numerator, denominator in RATIOS:
        def error(entry):
            return ratio_ppm(entry, bank, numerator, denominator)
        entry = worst(points, error)
        if abs(error(entry)) > RATIO_BOUND_PPM:
            misses.append(f"{name} is {error(entry):+.1f} ppm off {bank.units[numerator]}/{bank.units[denominator]} "
                          f"at {entry.corner}, past {RATIO_BOUND_PPM:g} ppm")

    corners = [entry for entry in points if not entry.passive]
    for name in CAPACITORS:
        if corners:
            entry = worst(corners, lambda entry: value_error(entry, bank, name))
            error = value_error(entry, bank, name)
            if abs(error) > VALUE_BOUND:
                misses.append(f"{LABELS[name]} is {entry.values[name] * 1e15:.4f} fF at {entry.corner} against "
                              f"{bank.hand_f(name) * 1e15:.4f} fF by hand, {100 * error:+.2f}%, past "
                              f"{100 * VALUE_BOUND:g}%")
        entry = worst(points, lambda entry: return_ppm(entry, name))
        if abs(return_ppm(entry, name)) > RETURN_BOUND_PPM:
            misses.append(f"{LABELS[name]}'s bottom plate returns {return_ppm(entry, name):+.1f} ppm of its top "
                          f"plate's charge at {entry.corner}, past {RETURN_BOUND_PPM:g} ppm")

    entry = worst(points, vss_ppm)
    if abs(vss_ppm(entry)) > RETURN_BOUND_PPM:
        misses.append(f"VSS carries {vss_ppm(entry):+.1f} ppm of the bank's charge at {entry.corner}, past "
                      f"{RETURN_BOUND_PPM:g} ppm")
    return misses


def spread_ppm(points, name):
    values = [entry.values[name] for entry in points]
    return (max(values) / min(values) - 1) * 1e6


def signed(value, digits):
    # adding 0.0 turns a rounded -0 into 0
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def table_lines(points, bank):
    head = ["corner", *(f"{LABELS[name]} fF" for name in CAPACITORS), *(f"{name} ppm" for name, _, _ in RATIOS),
            "worst value against hand %"]
    lines = ["| " + " | ".join(head) + " |", "|---" * len(head) + "|"]
    for entry in points:
        cells = [f"{entry.values[name] * 1e15:.4f}" for name in CAPACITORS]
        cells += [signed(ratio_ppm(entry, bank, numerator, denominator), 3) for _, numerator, denominator in RATIOS]
        far = max((value_error(entry, bank, name) for name in CAPACITORS), key=abs)
        cells.append(signed(100 * far, 4) + (" (not judged)" if entry.passive else ""))
        lines.append(f"| {entry.corner} | " + " | ".join(cells) + " |")
    return lines


def report(run, points, bank, misses):
    print(f"\ncapbank, run {run}, AC at {FREQUENCY_HZ / 1e6:g} MHz")
    for line in table_lines(points, bank):
        print(line)
    print(f"\nhand: one unit is {hand.MIM_AREA_F_UM2 * 1e15:g} fF/um2 on a plate grown by {hand.MIM_GROWTH_UM:g} um "
          f"each way, {bank.unit_f * 1e15:.4f} fF")
    print("hand, fF: " + ", ".join(f"{LABELS[name]} {bank.units[name]} x {bank.unit_f * 1e15:.4f} = "
                                   f"{bank.hand_f(name) * 1e15:.4f}" for name in CAPACITORS))
    corners = [entry for entry in points if not entry.passive]
    if corners:
        print(f"spread over the {len(corners)} corners, ppm: "
              + ", ".join(f"{LABELS[name]} {spread_ppm(corners, name):.3f}" for name in CAPACITORS))
    print(f"core {bank.rows} x {bank.columns}, {bank.dummies} dummies, {sum(bank.units.values()) + bank.dummies} "
          f"units in all")
    print(f"bounds: ratios {RATIO_BOUND_PPM:g} ppm, values {100 * VALUE_BOUND:g}% of the hand at the corners, "
          f"return and VSS {RETURN_BOUND_PPM:g} ppm")
    print("misses: " + ("; ".join(misses) if misses else "none"))


def bench(run=None, root=ROOT):
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    bank = check_sizing(sizing)
    if not limits.corners:
        raise CapbankError("signoff/idsm.limits.toml: no corner to run capbank at")
    for corner in limits.corners:
        kit.model_lines(corner)
    passive_headers = {name: kit.passive_lines(level, PASSIVE_TEMP, inputs.supply.vdd)
                       for name, level in PASSIVE_CORNERS}
    text = netlist.render_bench("capbank", sizing, inputs, root, **context(sizing, inputs))
    cell = netlist.render_cell("capbank", sizing, "numbers", root)

    run = run or run_name("cell-capbank")
    figures = figure_names()
    results = sweep.run_corners("capbank", text, limits.corners, figures, run, cell, root)
    points = [point(result.corner, result.figures) for result in results]
    for name, header in passive_headers.items():
        result = ngspice.run("capbank", text, name, figures, header=[*header, cell],
                             folder=Path(root, "build/runs", run, f"capbank-{name}"))
        print(f"{run}: capbank at {name} done", flush=True)
        points.append(point(name, result.figures, passive=True))

    misses = judge(points, bank)
    report(run, points, bank, misses)
    return misses
