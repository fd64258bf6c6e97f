"""Current of the modulator outside sbamp: the reference ladder, the clock and switch drivers and the comparator."""

import math
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, handcheck, kit, netlist, ngspice, run_name, spec

PARTS = "templates/rest/parts.toml"
SHEET = "templates/rest/sheet.sp.j2"
CORNER = "templates/rest/corner.sp.j2"
DRIVER = "templates/rest/driver.sp.j2"

# widths at which the kit's generator draws res_xhigh_po, and its least length, in um
LADDER_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
LADDER_LEAST_L = 0.5
MOST_UNITS = 200

# The string at 1.8 V sees a field ten times the sheet run's, and the body's voltage coefficient
# moves it by about 1e-4, so 1% only catches a wrong count, length or width.
LADDER_BOUND = (0.99, 1.01)
# C V f counts each gate-drain overlap twice on both its nodes, as if input and output swung at once.
# In the transient the input swings first, and part of that charge returns to the supply, so the
# pair draws 0.85 to 0.88 of C V f. Leakage, which C V f leaves out, lifts it to 0.96 at fs 85 C and
# 1.02 at ff 85 C.
DRIVER_BOUND = (0.80, 1.10)

TERMINALS = ("switch_n_gate", "switch_p_gate", "logic_n_gate", "logic_p_gate", "logic_n_drain", "logic_p_drain")
# the AC source of each terminal in the corner deck, and the sign that makes its capacitance positive (the
# drains swing in antiphase)
SOURCES = {"switch_n_gate": ("vsng", "-"), "switch_p_gate": ("vspg", "-"), "logic_n_gate": ("vlng", "-"),
           "logic_p_gate": ("vlpg", "-"), "logic_n_drain": ("vlnd", ""), "logic_p_drain": ("vlpd", "")}
PART_NAMES = ("drivers", "comparator")

# the terminals on the two nodes of the checked driver pair (the second inverter's input on the first's output)
DRIVER_PAIR = {"logic_n_drain": 2, "logic_p_drain": 2, "logic_n_gate": 1, "logic_p_gate": 1, "switch_n_gate": 1,
               "switch_p_gate": 1}

# the ladder's two strings from VDD to VSS and the [ladder] key of each one's current
STRINGS = ("main", "vcs")
CURRENT_KEYS = {"main": "current_ua", "vcs": "vcs_current_ua"}

RESISTOR_CORNERS = (("res_low_27", "low"), ("res_high_27", "high"))
SHEET_CORNER = "tt_27"


class RestError(ValueError):
    pass


@dataclass(frozen=True)
class Load:
    part: str
    name: str
    count: float
    rises: float
    terminals: dict


@dataclass(frozen=True)
class Parts:
    width_um: float
    sheet_lengths_um: tuple
    sheet_volts: float
    points: int
    frequency_hz: float
    edge_s: float
    step_s: float
    periods: int
    loads: tuple


@dataclass(frozen=True)
class Ladder:
    units: int
    width_um: float
    length_um: float
    ohm_per_um: float
    end_ohm: float

    @property
    def total_ohm(self):
        return self.units * (self.ohm_per_um * self.length_um + self.end_ohm)

    def hand_ua(self, vdd):
        return vdd / self.total_ohm * 1e6


@dataclass(frozen=True)
class Point:
    """One run's figures: a corner of the limits or a resistor corner."""
    name: str
    process: str
    temp: float
    vdd: float
    strings_ua: dict
    capacitance_f: dict
    parts_ua: dict
    pair_cvf_ua: float
    pair_ua: float

    @property
    def ladder_ua(self):
        return sum(self.strings_ua.values())

    @property
    def total_ua(self):
        return self.ladder_ua + sum(self.parts_ua.values())

    @property
    def pair_ratio(self):
        return self.pair_ua / self.pair_cvf_ua


# a figure's ratio to its hand calculation, with its bound, as the hand check keeps it
Check = handcheck.Comparison


# the parts file

def number(table, where, key, file, least=None, whole=False):
    if key not in table:
        raise RestError(f"{file}: missing key '{where}.{key}'")
    value = table[key]
    if not spec.is_finite(value) or (whole and not isinstance(value, int)):
        raise RestError(f"{file}: key '{where}.{key}' must be a {'whole ' if whole else ''}number, not {value!r}")
    if least is not None and value < least:
        raise RestError(f"{file}: key '{where}.{key}' must be at least {least:g}, not {value!r}")
    return value


def positive(table, where, key, file, whole=False):
    value = number(table, where, key, file, whole=whole)
    if value <= 0:
        raise RestError(f"{file}: key '{where}.{key}' must be above zero, not {value!r}")
    return value


def load_parts(path):
    path = Path(path)
    file = spec.label(path)
    text = spec.read_toml(path)
    tables = {}
    for name in ("ladder", "probe", "check"):
        if not isinstance(text.get(name), dict):
            raise RestError(f"{file}: no table [{name}]")
        tables[name] = text[name]

    ladder = tables["ladder"]
    width = positive(ladder, "ladder", "width_um", file)
    if not any(abs(width - drawn) < 1e-9 for drawn in LADDER_WIDTHS):
        raise RestError(f"{file}: key 'ladder.width_um' must be a width that the kit draws res_xhigh_po at "
                        f"({', '.join(f'{drawn:g}' for drawn in LADDER_WIDTHS)} um), not {width!r}")
    lengths = ladder.get("sheet_lengths_um")
    if (not isinstance(lengths, list) or len(lengths) != 2 or not all(spec.is_finite(value) for value in lengths)
            or not LADDER_LEAST_L <= lengths[0] < lengths[1]):
        raise RestError(f"{file}: key 'ladder.sheet_lengths_um' must be two rising lengths from "
                        f"{LADDER_LEAST_L:g} um, not {lengths!r}")
    volts = positive(ladder, "ladder", "sheet_volts", file)

    probe = tables["probe"]
    points = number(probe, "probe", "points", file, least=3, whole=True)
    frequency = positive(probe, "probe", "frequency_hz", file)

    check = tables["check"]
    edge = positive(check, "check", "edge_s", file)
    step = positive(check, "check", "step_s", file)
    periods = number(check, "check", "periods", file, least=1, whole=True)

    rows = text.get("load")
    if not isinstance(rows, list) or not rows:
        raise RestError(f"{file}: no [[load]] tables")
    loads = []
    for index, row in enumerate(rows):
        where = f"load[{index}]"
        if not isinstance(row, dict):
            raise RestError(f"{file}: {where} is not a table")
        if row.get("part") not in PART_NAMES:
            raise RestError(f"{file}: key '{where}.part' must be one of {', '.join(PART_NAMES)}, not "
                            f"{row.get('part')!r}")
        if not isinstance(row.get("name"), str) or not row["name"].strip():
            raise RestError(f"{file}: key '{where}.name' must name the load")
        unknown = sorted(set(row) - {"part", "name", "count", "rises", *TERMINALS})
        if unknown:
            raise RestError(f"{file}: {where} has unknown key '{unknown[0]}', a terminal is one of "
                            f"{', '.join(TERMINALS)}")
        count = positive(row, where, "count", file, whole=True)
        rises = positive(row, where, "rises", file)
        if rises > 1:
            raise RestError(f"{file}: key '{where}.rises' counts rising edges in a period, at most 1, not {rises!r}")
        terminals = {name: number(row, where, name, file, least=0) for name in TERMINALS if name in row}
        if not any(terminals.values()):
            raise RestError(f"{file}: {where} ({row['name']}) loads no terminal")
        loads.append(Load(row["part"], row["name"], count, rises, terminals))
    return Parts(width, tuple(lengths), volts, points, frequency, edge, step, periods, tuple(loads))


# the ladder

def string_ratios(sizing):
    """The tap ratios on each string. VCS has a string of its own at the VCM ratio."""
    bias = sizing["bias"]
    return {"main": [bias["vrefp_ratio"], bias["vcm_ratio"], bias["vrefn_ratio"]], "vcs": [bias["vcm_ratio"]]}


def ladder_units(ratios):
    """The least count of equal units that puts every tap ratio on a joint."""
    for units in range(2, MOST_UNITS + 1):
        if all(abs(ratio * units - round(ratio * units)) < 1e-6 for ratio in ratios):
            return units
    raise RestError(f"the taps {', '.join(f'{ratio:g}' for ratio in ratios)} need more than {MOST_UNITS} equal "
                    f"units of the ladder")


def sheet(figures, lengths):
    """Resistance per um and of both ends together, from the sheet run's two lengths."""
    short = spec.figure(figures, "sheet_ohm_0", RestError)
    long = spec.figure(figures, "sheet_ohm_1", RestError)
    if not 0 < short < long:
        raise RestError(f"the sheet run gives {short:g} and {long:g} Ohm at {lengths[0]:g} and {lengths[1]:g} um, "
                        f"which do not rise with the length")
    per_um = (long - short) / (lengths[1] - lengths[0])
    return per_um, short - per_um * lengths[0]


def size_ladder(current_ua, vdd, units, width_um, per_um, end_ohm):
    unit_ohm = vdd / (current_ua * 1e-6) / units
    length = (unit_ohm - end_ohm) / per_um
    if not length >= LADDER_LEAST_L:
        raise RestError(f"a ladder of {units} units at {current_ua:g} uA needs units of {length:.3g} um, under the "
                        f"{LADDER_LEAST_L:g} um that the kit draws res_xhigh_po at")
    # the deck takes the length as printed, so the hand figure does too
    return Ladder(units, width_um, float(f"{length:.6g}"), per_um, end_ohm)


# charge per swing and C V f

def mean_capacitance(values):
    """The mean over points evenly spaced from 0 to VDD, by the trapezoid rule, which times VDD is the charge."""
    if len(values) < 2:
        raise RestError("a terminal needs at least two bias points")
    return (sum(values) - (values[0] + values[-1]) / 2) / (len(values) - 1)


def capacitances(figures, points):
    found = {}
    for terminal in TERMINALS:
        values = [spec.figure(figures, f"c_{terminal}_{index}", RestError) for index in range(points)]
        if not all(value > 0 for value in values):
            raise RestError(f"terminal {terminal} has a capacitance of zero or less at some bias: {values}")
        found[terminal] = mean_capacitance(values)
    return found


def load_capacitance(load, capacitance_f):
    return load.count * load.rises * sum(amount * capacitance_f[name] for name, amount in load.terminals.items())


def part_currents(loads, capacitance_f, vdd, fs_hz):
    """C V f of each part in uA, with C the capacitance that rises in one period."""
    currents = {part: 0.0 for part in PART_NAMES}
    for load in loads:
        currents[load.part] += load_capacitance(load, capacitance_f) * vdd * fs_hz * 1e6
    return currents


def pair_cvf_ua(capacitance_f, vdd, fs_hz):
    return sum(amount * capacitance_f[name] for name, amount in DRIVER_PAIR.items()) * vdd * fs_hz * 1e6


def point(name, process, temp, vdd, figures, parts, fs_hz):
    capacitance_f = capacitances(figures, parts.points)
    cvf = pair_cvf_ua(capacitance_f, vdd, fs_hz)
    pair = spec.figure(figures, "driver_ua", RestError)
    if pair <= 0:
        raise RestError(f"{name}: the driver pair draws {pair:g} uA, so its transient did not switch")
    strings = {string: spec.figure(figures, f"{string}_ua", RestError) for string in STRINGS}
    for string, current in strings.items():
        if current <= 0:
            raise RestError(f"{name}: the ladder's {string} string draws {current:g} uA")
    return Point(name, process, temp, vdd, strings, capacitance_f,
                 part_currents(parts.loads, capacitance_f, vdd, fs_hz), cvf, pair)


# spread and checks

def spread(points, figure):
    """(least, greatest) of one figure as (value, corner name), the first of equal values kept."""
    if not points:
        raise RestError("no corner to take the spread over")
    values = [(figure(entry), entry.name) for entry in points]
    least = min(values, key=lambda pair: pair[0])
    greatest = max(values, key=lambda pair: pair[0])
    return least, greatest


def temperature_coefficient(points, process="tt"):
    """The ladder resistance's coefficient per kelvin between the coldest and the hottest corner of one process,
    or None where the corners hold one temperature of it."""
    chosen = sorted((entry for entry in points if entry.process == process), key=lambda entry: entry.temp)
    if len(chosen) < 2 or chosen[0].temp == chosen[-1].temp:
        return None
    cold, hot = chosen[0], chosen[-1]
    middle = min(chosen, key=lambda entry: abs(entry.temp - 27))
    resistance = {entry.name: entry.vdd / entry.ladder_ua for entry in (cold, hot, middle)}
    return (resistance[hot.name] - resistance[cold.name]) / (resistance[middle.name] * (hot.temp - cold.temp))


def ladder_check(ladder, entry, string="main"):
    hand = ladder.hand_ua(entry.vdd)
    simulated = entry.strings_ua[string]
    ratio = simulated / hand
    detail = (f"V/R = {entry.vdd:g} V / {ladder.total_ohm / 1e3:.1f} kOhm = {hand:.4f} uA by hand "
              f"({ladder.units} units of {ladder.length_um:g} um at {ladder.ohm_per_um:.1f} Ohm/um "
              f"and {ladder.end_ohm:.1f} Ohm a unit for its ends), {simulated:.4f} uA simulated, ratio {ratio:.4f}")
    return Check(f"{string} string at {entry.name}", detail, ratio, LADDER_BOUND)


def driver_check(entry):
    detail = (f"C V f {entry.pair_cvf_ua:.4f} uA, transient {entry.pair_ua:.4f} uA, ratio {entry.pair_ratio:.3f}")
    return Check(f"driver pair at {entry.name}", detail, entry.pair_ratio, DRIVER_BOUND)


def verdict(misses):
    return ", and ".join(f"{check.name} ratio {check.ratio:.4g} is outside {check.bound_text()}" for check in misses)


# the runs

def workers():
    return max(1, len(os.sched_getaffinity(0)))


def run_one(job):
    deck, name, text, header, figures, folder = job
    return ngspice.run(deck, text, name, figures, header=header, folder=folder)


def run_all(jobs, run):
    """One ngspice a job in a process pool, with a line printed as each ends."""
    results = {}
    pool = ProcessPoolExecutor(min(workers(), len(jobs)))
    try:
        futures = {pool.submit(run_one, job): job[:2] for job in jobs}
        for future in as_completed(futures):
            deck, name = futures[future]
            results[deck, name] = future.result()
            print(f"{run}: {deck} at {name} done, {len(results)} of {len(jobs)}", flush=True)
    finally:
        pool.shutdown(cancel_futures=True)
    return results


def render(template, root, **context):
    header = f"generated by arctrim rest-current from {template}"
    return netlist.environment(root).get_template(template).render(header=header, **context)


def device_sizes(sizing):
    table = sizing["sbamp"]
    return {key: f"{table[key]:g}" for key in ("switch_n_w", "switch_p_w", "switch_l", "logic_n_w", "logic_p_w",
                                                 "logic_l")}


def corner_deck(ladders, parts, sizing, vdd, root):
    points = [f"{vdd * index / (parts.points - 1):.6g}" for index in range(parts.points)]
    strings = [(string, ladder.units, f"{ladder.width_um:g}", f"{ladder.length_um:g}")
               for string, ladder in ladders.items()]
    return render(CORNER, root, vcm_ratio=f"{sizing['bias']['vcm_ratio']:g}", strings=strings, points=points,
                  sources=[(name, *pair) for name, pair in SOURCES.items()], frequency=f"{parts.frequency_hz:g}",
                  **device_sizes(sizing))


def driver_deck(parts, sizing, fs_hz, root):
    period = 1 / fs_hz
    return render(DRIVER, root, vcm_ratio=f"{sizing['bias']['vcm_ratio']:g}", edge=f"{parts.edge_s:g}",
                  high=f"{period / 2 - parts.edge_s:g}", period=f"{period:g}", step=f"{parts.step_s:g}",
                  start=f"{period:g}", stop=f"{period * (parts.periods + 1):g}", **device_sizes(sizing))


def figure_names(parts):
    return ([f"{string}_ua" for string in STRINGS]
            + [f"c_{terminal}_{index}" for terminal in TERMINALS for index in range(parts.points)])


def rest_current(run=None, root=ROOT, corner_names=None, resistor_corners=RESISTOR_CORNERS):
    """Runs the ladder, the terminals and the driver pair at each corner, prints the table and returns
    (points of the limits' corners, points of the resistor corners, checks that missed)."""
    run = run or run_name("rest-current")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    parts = load_parts(Path(root, PARTS))
    for key in ("switch_n_w", "switch_p_w", "switch_l", "logic_n_w", "logic_p_w", "logic_l"):
        if not spec.is_finite(sizing["sbamp"].get(key)):
            raise RestError(f"design/sizing.toml: missing key 'sbamp.{key}'")
    units = {string: ladder_units(ratios) for string, ratios in string_ratios(sizing).items()}
    currents_ua = {string: sizing["ladder"][CURRENT_KEYS[string]] for string in STRINGS}
    corners = list(limits.corners) if corner_names is None else [limits.corner(name) for name in corner_names]
    try:
        sheet_corner = limits.corner(SHEET_CORNER)
    except KeyError:
        raise RestError(f"signoff/idsm.limits.toml has no corner {SHEET_CORNER}, where the ladder is sized") from None
    if sheet_corner not in corners:
        corners.insert(0, sheet_corner)
    fs_hz = inputs.clock.fs_hz
    vdd = inputs.supply.vdd

    # sheet run, then each string's length
    text = render(SHEET, root, width=f"{parts.width_um:g}", lengths=[f"{value:g}" for value in parts.sheet_lengths_um],
                  volts=f"{parts.sheet_volts:g}")
    result = ngspice.run("sheet", text, sheet_corner, ["sheet_ohm_0", "sheet_ohm_1"],
                         header=kit.model_lines(sheet_corner), folder=Path(root, "build/runs", run, "sheet"))
    per_um, end_ohm = sheet(result.figures, parts.sheet_lengths_um)
    ladders = {string: size_ladder(currents_ua[string], vdd, units[string], parts.width_um, per_um, end_ohm)
               for string in STRINGS}
    sizes = " and ".join(f"{ladder.units} units of {ladder.length_um:g} um for {currents_ua[string]:g} uA in the "
                         f"{string} string" for string, ladder in ladders.items())
    print(f"{run}: res_xhigh_po at {parts.width_um:g} um wide, {per_um:.1f} Ohm/um ({per_um * parts.width_um:.0f} "
          f"Ohm a drawn square) and {end_ohm:.1f} Ohm a unit for its ends at {SHEET_CORNER}, so {sizes} at "
          f"{vdd:g} V", flush=True)

    # every corner, then the resistor corners
    places = [(corner.name, kit.model_lines(corner), (corner.process, corner.temp, corner.vdd)) for corner in corners]
    places += [(name, kit.passive_lines(level, 27, vdd), (kit.PASSIVES[level], 27.0, vdd))
               for name, level in resistor_corners]
    decks = {"rest": (corner_deck(ladders, parts, sizing, vdd, root), figure_names(parts)),
             "driver": (driver_deck(parts, sizing, fs_hz, root), ["driver_ua"])}
    jobs = [(deck, name, text, header, figures, Path(root, "build/runs", run, f"{deck}-{name}"))
            for name, header, _ in places for deck, (text, figures) in decks.items()]
    results = run_all(jobs, run)
    entries = [point(name, *where, {**results["rest", name].figures, **results["driver", name].figures}, parts, fs_hz)
               for name, _, where in places]
    main = entries[:len(corners)]
    passive = entries[len(corners):]

    typical = next(entry for entry in main if entry.name == SHEET_CORNER)
    checks = [ladder_check(ladders[string], typical, string) for string in STRINGS]
    checks += [driver_check(entry) for entry in entries]
    report(run, parts, main, passive, checks, fs_hz)
    return main, passive, [check for check in checks if not check.passed]


def table_lines(entries):
    lines = ["| corner | main string uA | VCS string uA | drivers uA | comparator uA | rest uA "
             "| driver pair, transient / C V f |",
             "|---|---|---|---|---|---|---|"]
    for entry in entries:
        strings = " | ".join(f"{entry.strings_ua[string]:.3f}" for string in STRINGS)
        lines.append(f"| {entry.name} | {strings} | {entry.parts_ua['drivers']:.3f} | "
                     f"{entry.parts_ua['comparator']:.3f} | {entry.total_ua:.3f} | {entry.pair_ratio:.3f} |")
    return lines


COLUMNS = (
    ("ladder", lambda entry: entry.ladder_ua),
    ("drivers", lambda entry: entry.parts_ua["drivers"]),
    ("comparator", lambda entry: entry.parts_ua["comparator"]),
    ("rest", lambda entry: entry.total_ua),
)


def spread_lines(entries):
    lines = []
    for name, figure in COLUMNS:
        (least, least_at), (greatest, greatest_at) = spread(entries, figure)
        lines.append(f"{name}: {least:.3f} uA ({least_at}) to {greatest:.3f} uA ({greatest_at})")
    return lines


def report(run, parts, main, passive, checks, fs_hz):
    print(f"\nrest of the modulator, run {run}, C V f at {fs_hz / 1e6:g} MHz")
    for line in table_lines(main + passive):
        print(line)
    print(f"\nspread over {len(main)} corners")
    for line in spread_lines(main):
        print(line)
    if passive:
        print("at the resistor corners, 27 C")
        for entry in passive:
            print(f"{entry.name}: ladder {entry.ladder_ua:.3f} uA, rest {entry.total_ua:.3f} uA")
    coefficient = temperature_coefficient(main)
    if coefficient is None:
        print("ladder temperature coefficient: not read, the corners hold one temperature of tt")
    else:
        print(f"ladder temperature coefficient from the tt runs: {coefficient * 1e6:.2f} ppm/K")

    reference = next((entry for entry in main if entry.name == SHEET_CORNER), main[0])
    print(f"\ncharge of one swing over VDD at {reference.name}, fF")
    for name in TERMINALS:
        print(f"{name}: {reference.capacitance_f[name] * 1e15:.3f}")
    for part in PART_NAMES:
        total = sum(load_capacitance(load, reference.capacitance_f) for load in parts.loads if load.part == part)
        print(f"{part}: {total * 1e15:.1f} fF rising each period")
    print()
    for check in checks:
        print(check.line())
