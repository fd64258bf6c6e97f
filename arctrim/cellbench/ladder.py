"""Bench of the reference ladder: both strings' current, taps and decoupling at every corner and both resistor sections."""

import math
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, hand, kit, netlist, rest, run_name, spec, sweep


@dataclass(frozen=True)
class String:
    """One string of the ladder from VDD to VSS, its taps and the prefix of its keys in [ladder]."""
    name: str
    label: str
    prefix: str
    taps: tuple

    def key(self, stem):
        return self.prefix + stem


STRINGS = (String("main", "main string", "", ("vrefp", "vcm", "vrefn")),
           String("vcs", "VCS string", "vcs_", ("vcs",)))
TAPS = tuple(tap for string in STRINGS for tap in string.taps)
STEMS = ("current_ua", "res_units", "res_l", "decap_w", "decap_l")
SIZES = ("res_w",) + tuple(string.key(stem) for string in STRINGS for stem in STEMS)
FIGURES = ([f"{string.name}_ua" for string in STRINGS] + [f"{tap}_v" for tap in TAPS]
           + [f"{tap}_decap_f" for tap in TAPS])

# The string current against V/R takes the estimate's bound (arctrim/rest.py). The body's voltage
# coefficient lifts the taps 0.12 to 0.20 mV above their ratios at every point, and 0.5 mV still
# catches a tap one unit off (36 mV).
CURRENT_BOUND = rest.LADDER_BOUND
TAP_BOUND_MV = 0.5
# The AC reads the plate with the string's own capacitance at the tap, 1.3% above the plate alone at
# VREFP and VREFN, 2.5% at VCM and 1.0% at VCS. The hand figure is the typical MiM, so it is checked at
# the limits' corners only, where the kit holds the MiM at every process and temperature.
DECAP_BOUND = (0.99, 1.04)
# The committed length is the sheet run's to six figures, so 0.1% leaves room only for a changed kit
# or simulator, which then has to be looked at.
LENGTH_BOUND = 1e-3
# Each tap's decoupling must hold one period's charge on its own, R C of at least one period with the
# typical passives.
LEAST_PERIODS = 1.0


class LadderError(ValueError):
    pass


@dataclass(frozen=True)
class Check:
    name: str
    detail: str
    value: float
    low: float
    high: float = math.inf

    @property
    def passed(self):
        return self.low <= self.value <= self.high

    def bound_text(self):
        if self.high == math.inf:
            return f"at least {self.low:g}"
        return f"{self.low:g} to {self.high:g}"

    def line(self):
        return f"{self.name}: {self.detail}, bound {self.bound_text()}, {'pass' if self.passed else 'FAIL'}"

    def miss(self):
        return f"{self.name} {self.value:.6g} is outside {self.bound_text()}"


@dataclass(frozen=True)
class Point:
    """One run of the bench, at a corner of the limits or a resistor section, with its sheet's strings."""
    name: str
    vdd: float
    ladders: dict
    currents_ua: dict
    taps_v: dict
    decaps_f: dict


def string_of(tap):
    return next(string for string in STRINGS if tap in string.taps)


# the sizing

def tap_list(taps):
    names = [tap.upper() for tap in taps]
    if len(names) == 1:
        return f"{names[0]} on a joint"
    return f"{', '.join(names[:-1])} and {names[-1]} on joints"


def sizes(sizing, parts, file="design/sizing.toml"):
    """The [ladder] sizes, checked against the estimate's strings so that the cell and the estimate agree."""
    table = sizing.get("ladder")
    if not isinstance(table, dict):
        raise LadderError(f"{file}: no table [ladder]")
    for key in SIZES:
        if key not in table:
            raise LadderError(f"{file}: missing key 'ladder.{key}'")
        if not spec.is_finite(table[key]) or not table[key] > 0:
            raise LadderError(f"{file}: key 'ladder.{key}' must be a number above zero, not {table[key]!r}")
    if abs(table["res_w"] - parts.width_um) > 1e-9:
        raise LadderError(f"{file}: key 'ladder.res_w' must be the {parts.width_um:g} um of {rest.PARTS}, "
                          f"not {table['res_w']!r}")
    string_ratios = rest.string_ratios(sizing)
    for string in STRINGS:
        key = string.key("res_units")
        units = rest.ladder_units(string_ratios[string.name])
        if table[key] != units:
            raise LadderError(f"{file}: key 'ladder.{key}' must be {units}, the least count that puts "
                              f"{tap_list(string.taps)}, not {table[key]!r}")
        key = string.key("res_l")
        if table[key] < rest.LADDER_LEAST_L:
            raise LadderError(f"{file}: key 'ladder.{key}' is {table[key]:g} um, under the {rest.LADDER_LEAST_L:g} "
                              f"um that the kit draws res_xhigh_po at")
        for key in (string.key("decap_w"), string.key("decap_l")):
            if table[key] < kit.MIM_LEAST_UM - 1e-9:
                raise LadderError(f"{file}: key 'ladder.{key}' is {table[key]:g} um, under the {kit.MIM_LEAST_UM:g} "
                                  f"um that {kit.MIM} takes")
    return table


def ratios(sizing):
    bias = sizing["bias"]
    return {"vrefp": bias["vrefp_ratio"], "vcm": bias["vcm_ratio"], "vrefn": bias["vrefn_ratio"],
            "vcs": bias["vcm_ratio"]}


def plates(table):
    """Each tap's plate in farads by the kit's area rule."""
    found = {}
    for string in STRINGS:
        plate = hand.unit_capacitance(table[string.key("decap_w")], table[string.key("decap_l")])
        found.update({tap: plate for tap in string.taps})
    return found


def context(sizing, inputs):
    return {"taps": TAPS, "frequency": f"{inputs.clock.fs_hz:g}"}


# hand figures

def length_check(string, design_um, sheet_um):
    error = design_um / sheet_um - 1
    detail = (f"[ladder] {string.key('res_l')} {design_um:g} um, {sheet_um:.6g} um from the sheet run at "
              f"{rest.SHEET_CORNER}, {error * 100:+.4f}%")
    return Check(f"{string.label} unit length", detail, error, -LENGTH_BOUND, LENGTH_BOUND)


def point_checks(entry, tap_ratios, plates_f=None):
    checks = []
    for string in STRINGS:
        ladder = entry.ladders[string.name]
        hand_ua = ladder.hand_ua(entry.vdd)
        simulated = entry.currents_ua[string.name]
        ratio = simulated / hand_ua
        checks.append(Check(f"{string.label} current at {entry.name}",
                            f"V/R = {entry.vdd:g} V / {ladder.total_ohm / 1e3:.2f} kOhm = {hand_ua:.4f} uA by hand, "
                            f"{simulated:.4f} uA simulated, ratio {ratio:.4f}", ratio, *CURRENT_BOUND))
    for tap in TAPS:
        hand_v = tap_ratios[tap] * entry.vdd
        off_mv = (entry.taps_v[tap] - hand_v) * 1e3
        checks.append(Check(f"{tap.upper()} at {entry.name}",
                            f"{tap_ratios[tap]:g} VDD = {hand_v * 1e3:.2f} mV by hand, {entry.taps_v[tap] * 1e3:.2f} mV "
                            f"simulated, {off_mv:+.3f} mV", off_mv, -TAP_BOUND_MV, TAP_BOUND_MV))
        if plates_f is None:
            continue
        found = entry.decaps_f[tap] / plates_f[tap]
        checks.append(Check(f"{tap.upper()} decoupling at {entry.name}",
                            f"{plates_f[tap] * 1e15:.1f} fF by hand, {entry.decaps_f[tap] * 1e15:.1f} fF from the AC, "
                            f"ratio {found:.4f}", found, *DECAP_BOUND))
    return checks


def time_constants(entry, tap_ratios):
    """R C of each tap in seconds, with its string's resistance from the simulated current."""
    found = {}
    for tap in TAPS:
        total = entry.vdd / (entry.currents_ua[string_of(tap).name] * 1e-6)
        found[tap] = total * tap_ratios[tap] * (1 - tap_ratios[tap]) * entry.decaps_f[tap]
    return found


def least_time_constant(entries, tap_ratios):
    """(seconds, point name, tap) of the shortest tap time constant, the first of equal ones kept."""
    if not entries:
        raise LadderError("no point to take the least time constant over")
    found = [(value, entry.name, tap) for entry in entries for tap, value in time_constants(entry, tap_ratios).items()]
    return min(found, key=lambda item: item[0])


def hold_check(entries, tap_ratios, fs_hz):
    seconds, name, tap = least_time_constant(entries, tap_ratios)
    periods = seconds * fs_hz
    detail = f"R C {seconds * 1e9:.1f} ns at {tap.upper()}, {name}, {periods:.3f} periods of {1e9 / fs_hz:g} ns"
    return Check("least tap time constant", detail, periods, LEAST_PERIODS)


@dataclass(frozen=True)
class Ripple:
    """The step that a tap's charge of one period makes on its decoupling."""
    name: str
    charge_c: float
    step_v: float
    lsb_v: float
    fs_hz: float

    @property
    def lsb(self):
        return self.step_v / self.lsb_v

    def line(self):
        return (f"{self.name}: {self.charge_c * 1e15:.2f} fC a period ({self.charge_c * self.fs_hz * 1e6:.3f} uA "
                f"at {self.fs_hz / 1e6:g} MHz), a step of {self.step_v * 1e3:.2f} mV, {self.lsb:.1f} LSB")


def ripples(sizing, inputs, plates_f):
    bank = sizing["capbank"]
    unit = hand.unit_capacitance(bank["unit_w"], bank["unit_l"])
    c11, cref = bank["c11_units"] * unit, bank["cref_units"] * unit
    bias = sizing["bias"]
    span = (bias["vrefp_ratio"] - bias["vrefn_ratio"]) * inputs.supply.vdd
    lsb = span / (1 << inputs.converter.bits)
    fs_hz = inputs.clock.fs_hz
    rows = (("VREFP and VREFN, the reference capacitor across the span", cref, plates_f["vrefp"]),
            ("VCS, the reference capacitor across the span, its sign set by the bit", cref, plates_f["vcs"]),
            ("VCS, C11 and the reference capacitor across the span", c11 + cref, plates_f["vcs"]))
    return [Ripple(name, charge * span, charge * span / plate, lsb, fs_hz) for name, charge, plate in rows]


# figures of a run

def point(name, vdd, ladders, figures):
    currents = {string.name: spec.figure(figures, f"{string.name}_ua", LadderError) for string in STRINGS}
    for string in STRINGS:
        if not currents[string.name] > 0:
            raise LadderError(f"{name}: the {string.label} draws {currents[string.name]:g} uA")
    taps = {tap: spec.figure(figures, f"{tap}_v", LadderError) for tap in TAPS}
    decaps = {tap: spec.figure(figures, f"{tap}_decap_f", LadderError) for tap in TAPS}
    for tap, value in decaps.items():
        if not value > 0:
            raise LadderError(f"{name}: tap {tap.upper()} shows {value:g} F of decoupling")
    return Point(name, vdd, ladders, currents, taps, decaps)


def table_lines(entries):
    lines = ["| point | main uA | V/R uA | VCS string uA | V/R uA | VREFP mV | VCM mV | VREFN mV | VCS mV "
             "| decoupling fF, VREFP VCM VREFN VCS |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        currents = " | ".join(f"{entry.currents_ua[string.name]:.4f} | "
                              f"{entry.ladders[string.name].hand_ua(entry.vdd):.4f}" for string in STRINGS)
        taps = " | ".join(f"{entry.taps_v[tap] * 1e3:.2f}" for tap in TAPS)
        decaps = " / ".join(f"{entry.decaps_f[tap] * 1e15:.1f}" for tap in TAPS)
        lines.append(f"| {entry.name} | {currents} | {taps} | {decaps} |")
    return lines


# the runs

def sheet_job(name, header, parts, run, root):
    text = rest.render(rest.SHEET, root, width=f"{parts.width_um:g}",
                       lengths=[f"{value:g}" for value in parts.sheet_lengths_um], volts=f"{parts.sheet_volts:g}")
    return ("sheet", name, text, header, ["sheet_ohm_0", "sheet_ohm_1"], Path(root, "build/runs", run, f"sheet-{name}"))


def bench(run=None, root=ROOT, corner_names=None, sections=rest.RESISTOR_CORNERS):
    run = run or run_name("cell-ladder")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    parts = rest.load_parts(Path(root, rest.PARTS))
    table = sizes(sizing, parts)
    tap_ratios = ratios(sizing)
    corners = list(limits.corners) if corner_names is None else [limits.corner(name) for name in corner_names]
    try:
        sheet_corner = limits.corner(rest.SHEET_CORNER)
    except KeyError:
        raise LadderError(f"signoff/idsm.limits.toml has no corner {rest.SHEET_CORNER}, where the ladder is "
                          f"sized") from None
    vdd = inputs.supply.vdd
    plates_f = plates(table)
    text = netlist.render_bench("ladder", sizing, inputs, root, **context(sizing, inputs))
    cell = netlist.render_cell("ladder", sizing, "numbers", root)

    # sheet runs, then every corner on the typical sheet and each resistor section on its own
    jobs = [sheet_job(rest.SHEET_CORNER, kit.model_lines(sheet_corner), parts, run, root)]
    jobs += [sheet_job(name, kit.passive_lines(level, 27, vdd), parts, run, root) for name, level in sections]
    jobs += [("ladder", name, text, [*kit.passive_lines(level, 27, vdd), cell], FIGURES,
              Path(root, "build/runs", run, f"ladder-{name}")) for name, level in sections]
    done = rest.run_all(jobs, run)
    results = sweep.run_corners("ladder", text, corners, FIGURES, run, cell, root)

    def ladders_of(name):
        per_um, end_ohm = rest.sheet(done["sheet", name].figures, parts.sheet_lengths_um)
        return {string.name: rest.Ladder(table[string.key("res_units")], table["res_w"], table[string.key("res_l")],
                                         per_um, end_ohm) for string in STRINGS}

    typical = ladders_of(rest.SHEET_CORNER)
    per_um, end_ohm = typical["main"].ohm_per_um, typical["main"].end_ohm
    entries = [point(corner.name, corner.vdd, typical, result.figures) for corner, result in zip(corners, results)]
    passive = [point(name, vdd, ladders_of(name), done["ladder", name].figures) for name, _ in sections]

    checks = []
    for string in STRINGS:
        sized = rest.size_ladder(table[string.key("current_ua")], vdd, table[string.key("res_units")],
                                 table["res_w"], per_um, end_ohm)
        checks.append(length_check(string, table[string.key("res_l")], sized.length_um))
    for entry in entries:
        checks += point_checks(entry, tap_ratios, plates_f)
    for entry in passive:
        checks += point_checks(entry, tap_ratios)
    checks.append(hold_check(entries, tap_ratios, inputs.clock.fs_hz))

    print(f"\nladder, run {run}: res_xhigh_po {table['res_w']:g} um wide at {per_um:.1f} Ohm/um and "
          f"{end_ohm:.1f} Ohm a unit for its ends at {rest.SHEET_CORNER}")
    for string in STRINGS:
        print(f"{string.label}: {table[string.key('res_units')]} units of {table[string.key('res_l')]:g} um, "
              f"{table[string.key('decap_w')]:g} by {table[string.key('decap_l')]:g} um of {kit.MIM} on "
              f"{'each tap' if len(string.taps) > 1 else string.taps[0].upper()}")
    for line in table_lines(entries + passive):
        print(line)
    if passive:
        seconds, name, tap = least_time_constant(passive, tap_ratios)
        print(f"least tap time constant at the resistor sections: {seconds * 1e9:.1f} ns at {tap.upper()}, {name}, "
              f"{seconds * inputs.clock.fs_hz:.3f} periods")
    print()
    for ripple in ripples(sizing, inputs, plates_f):
        print(ripple.line())
    print()
    for check in checks:
        print(check.line())
    return [check.miss() for check in checks if not check.passed]
