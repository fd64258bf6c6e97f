"""Bench of idsm: conversions against the behavioural loop, the frame, the reset, the phases inside the
modulator, the integrators' swing and the cost of a conversion. sbamp is the cell that signoff extracts
from its layout, and the cells around it are their schematics until part 7 draws them."""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arctrim import ROOT, benches, hand, kit, netlist, ngspice, run_name, settle, spec
from arctrim.cellbench import CellBenchError, cmp
# the switch levels and the least gap and order of the phases, as clkgen's own bench judges them
from arctrim.cellbench.clkgen import LEAST_GAP_NS, LEAST_ORDER_NS, SWITCH_HIGH, SWITCH_LOW
from arctrim.sweep import workers
from arctrim.trim import TOLERANCES

CELL = "idsm"
# the cells idsm instantiates, each rendered ahead of it into the deck's header
CELLS = ("tgate", "ladder", "clkgen", "sbamp", "capbank", "cmp", "idsm")

EDGE_PS = 100
STEP_NS = 0.5
FINE_STEP_NS = 0.05
# Periods of RST before the first conversion. The last of them is the conversion's period 0, and
# the ones before let the taps and VCS settle from the operating point, where nothing switches.
RESET_PERIODS = 8
# the period whose phases are measured, the first after period 0
PHASE_PERIOD = RESET_PERIODS

# the conversion at the fine step must end within this share of each integrator's swing
FINAL_STATE_SHARE = 0.01

CORNER = "tt_27"
RUN_CONVERSIONS = 3
# On the extracted sbamp a conversion costs about 850 core-s with its share of the trim search and the
# reset, so the run of four conversions about an hour of one core, and the fine step's one conversion
# about 2200 core-s (doc/cells/idsm.md). A run has two hours before it counts as hung.
RUN_TIMEOUT_S = 2 * 3600
PHASE_CORNERS = ("ss_m40", "ff_85")
# Inputs converted at other corners, each a run of its own so that the runs go side by side. fs -40 C
# and the crossing of ss -40 C at 1.62 V (signoff/crossings.toml) are where the comparator's decision
# comes closest to phi1 moving T22. fs 85 C is where VB lies furthest above VCM, and the top of the
# range is where the first integrator's output lies furthest below it.
CORNER_RUNS = (("fs_m40", (0.1, 0.5, 0.9)), ("x_ss_m40_1v62", (0.1, 0.5)), ("fs_85", (0.1, 0.8, 0.85, 0.9)),
               ("fs_27", (0.1,)))
# the transient must start from the operating point that the bench read the span at
START_TOLERANCE_V = 1e-3

# the ladder's taps and VCS, with the ratio of VDD that each sits at
TAPS = (("vrefp", "vrefp_ratio"), ("vcm", "vcm_ratio"), ("vrefn", "vrefn_ratio"), ("vcs", "vcm_ratio"))
# sbamp's bias nodes near where the amp bench finds them at tt 27 C, as ratios of VDD. Without them
# the trim search's operating point at code 204 at tt converged to a current of -0.57 uA, and the
# search went on from it.
BIAS_GUESSES = (("xamp.vb", 0.45), ("xamp.vsp", 0.8), ("xamp.vsn", 0.05))
PHASES = ("phi1", "phi1e", "phi2", "phi2d", "phi2dd")
# the nets written each step, in the columns of samples.txt
SAMPLED = ("dout", "out1", "out2", "t22", "vcs", "vcm", "vrefp", "vrefn", "clr")
FIGURES = ["code", "trim_ok", "vrefp_v", "vrefn_v", "vcm_v", "vcs_v", "vb_v", "gap12_ns", "gap21_ns", "lead1e_ns",
           "lag2d_ns", "lag2dd_ns", "strobe_2d_ns", "idd_ua", "idda_ua", "samples"]


class IdsmError(CellBenchError):
    pass


@dataclass(frozen=True)
class Plan:
    """What one deck converts, at which step."""
    levels: tuple
    step_ns: float
    period_ns: float

    @property
    def periods(self):
        return RESET_PERIODS + 64 * len(self.levels)

    def start(self, conversion):
        """Index of the conversion's period 0, the last period of its reset."""
        return RESET_PERIODS - 1 + 64 * conversion

    def time_ns(self, period):
        return period * self.period_ns


def sequence(inputs):
    """The nine inputs in rising order, split into runs of three, and a run that converts the middle
    input after the highest and again after the lowest, so that the same input follows a high and
    a low one. Each run starts from its own reset, which keeps a run's cost to a few conversions."""
    levels = list(inputs.converter.inputs)
    if len(levels) < 3 or levels != sorted(levels) or len(set(levels)) != len(levels):
        raise IdsmError(f"specs/idsm.toml: the converter's inputs must be three or more fractions in rising order, "
                        f"not {levels}")
    middle = levels[len(levels) // 2]
    runs = [tuple(levels[start:start + RUN_CONVERSIONS]) for start in range(0, len(levels), RUN_CONVERSIONS)]
    return runs, (levels[-1], middle, levels[0], middle)


def pwl(points):
    return " ".join(f"{netlist.number(round(time, 6))}n {netlist.number(round(value, 9))}" for time, value in points)


def reset_points(plan):
    """RST high from the start to the middle of the first conversion's period 0, and over the first
    half of every later period 0. It rises with CLK, after the strobe that ends the period before,
    because RST sets the reset at once and would otherwise cut that period short."""
    edge = EDGE_PS / 1000
    half = plan.period_ns / 2
    first = plan.time_ns(plan.start(0)) + half
    points = [(0, 1), (first, 1), (first + edge, 0)]
    for conversion in range(1, len(plan.levels)):
        start = plan.time_ns(plan.start(conversion))
        points += [(start, 0), (start + edge, 1), (start + half, 1), (start + half + edge, 0)]
    return points


def level_points(plan):
    """Each input from the middle of phi2 in the period before its conversion, after the last sample
    of the conversion before it."""
    edge = EDGE_PS / 1000
    points = [(0, plan.levels[0])]
    for conversion in range(1, len(plan.levels)):
        change = plan.time_ns(plan.start(conversion)) - plan.period_ns / 4
        points += [(change, plan.levels[conversion - 1]), (change + edge, plan.levels[conversion])]
    return points


def context(sizing, inputs, levels=None, step_ns=STEP_NS):
    period_ns = 1e9 / inputs.clock.fs_hz
    if inputs.clock.osr != 64:
        raise IdsmError(f"specs/idsm.toml: the bench frames conversions of 64 periods, not an OSR of {inputs.clock.osr}")
    plan = Plan(tuple(levels if levels is not None else sequence(inputs)[1]), step_ns, period_ns)
    bits = sizing["sbamp"]["trim_bits"]
    loop = benches.trim_loop(sizing, inputs, state="vdda", supplies=["vdd", "vdda"])
    stop = plan.time_ns(plan.periods) + 2
    return {
        "period_ns": netlist.number(period_ns),
        "half_ns": netlist.number(period_ns / 2),
        "low_ns": netlist.number(round(period_ns / 2 - EDGE_PS / 1000, 6)),
        "edge_ps": EDGE_PS,
        "bits": bits,
        "taps": [(net, f"{sizing['bias'][key]:g}") for net, key in TAPS] + [(net, f"{ratio:g}") for net, ratio in BIAS_GUESSES],
        "trim_ports": benches.trim_ports(bits),
        "trim_loop": loop.text(),
        "tolerances": TOLERANCES,
        "levels": plan.levels,
        "reset_pwl": pwl(reset_points(plan)),
        "level_pwl": pwl(level_points(plan)),
        "sampled": [f"v({net})" if net == "dout" else f"v(xdut.{net})" for net in SAMPLED],
        "saved": ["v(vdd)"] + [f"v({net})" if net == "dout" else f"v(xdut.{net})" for net in SAMPLED]
                 + [f"v(xdut.{net}{tail})" for net in PHASES for tail in ("", "b")] + ["v(xdut.strobe)"],
        "phases": PHASES,
        "phase_period": PHASE_PERIOD,
        "phase_from_ns": netlist.number(plan.time_ns(PHASE_PERIOD) + period_ns / 4),
        "convert_from_ns": netlist.number(plan.time_ns(plan.start(0))),
        "switch_low": SWITCH_LOW,
        "switch_high": SWITCH_HIGH,
        "step_ns": netlist.number(step_ns),
        "stop_ns": netlist.number(stop),
    }


def header(sizing, corner, root=ROOT, sbamp=None):
    """The models and the cells, with sbamp's netlist in place of its schematic where one is given."""
    cells = [sbamp if name == "sbamp" and sbamp is not None else netlist.render_cell(name, sizing, "numbers", root)
             for name in CELLS]
    return [*kit.model_lines(corner), *cells]


# samples

def read_samples(folder):
    """The sampled nets on the step's grid, as {net: (times, values)}."""
    path = Path(folder, "samples.txt")
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise IdsmError(f"{path}: can't read the samples ({error})") from None
    if table.shape[1] != 2 * len(SAMPLED) or table.shape[0] < 2:
        raise IdsmError(f"{path}: {table.shape[1]} columns in {table.shape[0]} rows, where {2 * len(SAMPLED)} columns "
                        f"of {len(SAMPLED)} nets were written")
    if not np.all(np.isfinite(table)):
        raise IdsmError(f"{path}: a sample is not a finite number")
    return {net: (table[:, 2 * index] * 1e9, table[:, 2 * index + 1]) for index, net in enumerate(SAMPLED)}


def value_at(samples, net, time_ns):
    times, values = samples[net]
    if not times[0] <= time_ns <= times[-1]:
        raise IdsmError(f"no sample of {net} at {time_ns:g} ns, the run covers {times[0]:g} to {times[-1]:g} ns")
    return float(np.interp(time_ns, times, values))


@dataclass(frozen=True)
class Conversion:
    level: float
    bits: tuple
    first_v: tuple
    second_v: tuple
    comparator_v: tuple
    decided: tuple
    clear: tuple
    common_v: tuple = ()

    @property
    def code(self):
        return hand.decimate(np.array(self.bits, dtype=float))


def conversion(samples, plan, index, vdd):
    """The bits fed back in each period (DOUT in the middle of phi1), Vo1 at the end of phi2, Vo2 at
    the end of phi1, the comparator's input just before the strobe, the decision at the strobe, and
    CLR in the middle of phi1."""
    start = plan.start(index)
    period = plan.period_ns
    bits, first, second, comparator, decided, clear, common = [], [], [], [], [], [], []
    for n in range(64):
        begin = plan.time_ns(start + n)
        bits.append(int(value_at(samples, "dout", begin + period / 4) > vdd / 2))
        clear.append(int(value_at(samples, "clr", begin + period / 4) > vdd / 2))
        second.append(value_at(samples, "out2", begin + period / 2 - 1.5))
        end = begin + period - STEP_NS
        first.append(value_at(samples, "out1", end))
        comparator.append(value_at(samples, "t22", end) - value_at(samples, "out2", end))
        common.append(value_at(samples, "out2", end))
        decided.append(int(value_at(samples, "dout", begin + period + period / 4) > vdd / 2))
    return Conversion(plan.levels[index], tuple(bits), tuple(first), tuple(second), tuple(comparator),
                      tuple(decided), tuple(clear), tuple(common))


def check_start(samples, vcm_v):
    """The transient starts from the operating point whose span the inputs were set from."""
    times, values = samples["vcm"]
    if abs(values[0] - vcm_v) > START_TOLERANCE_V:
        raise IdsmError(f"the transient starts with VCM at {values[0]:.4f} V, where the operating point gave "
                        f"{vcm_v:.4f} V, so its own operating point did not converge")


# checks

def frame_misses(conversions, label):
    """Each conversion is 64 periods with CLR only in period 0 and the first bit forced to 1 (D8, D6)."""
    found = []
    for index, entry in enumerate(conversions):
        if len(entry.bits) != 64:
            found.append(f"{label} conversion {index} has {len(entry.bits)} bits, not 64")
            continue
        if entry.clear[0] != 1 or any(entry.clear[1:]):
            periods = [n for n, flag in enumerate(entry.clear) if flag]
            found.append(f"{label} conversion {index}: CLR is high in periods {periods}, where only period 0 clears")
        if entry.bits[0] != 1:
            found.append(f"{label} conversion {index}: the first bit is {entry.bits[0]}, where RST forces 1")
    return found


def decision_misses(conversions, label, lsb_v):
    """Decisions that no one threshold separates, or a threshold further from zero than the
    comparator's own offset limit."""
    low, high = thresholds(conversions)
    if low > high:
        return [f"{label}: an input of {low * 1e3:+.1f} mV was decided 0 and one of {high * 1e3:+.1f} mV 1, so the "
                f"decisions follow more than the comparator's input"]
    threshold = (low + high) / 2
    limit = cmp.OFFSET_LIMIT_LSB * lsb_v
    if abs(threshold) > limit:
        return [f"{label}: the comparator decides at {threshold * 1e3:+.1f} mV of T22 - OUT2, past its offset limit of "
                f"{cmp.OFFSET_LIMIT_LSB:g} LSB ({limit * 1e3:.2f} mV)"]
    return []


def thresholds(conversions):
    """The greatest input decided 0 and the least decided 1, the last decision of each left out."""
    zeros = [volts for entry in conversions for volts, bit in zip(entry.comparator_v[:-1], entry.decided[:-1]) if not bit]
    ones = [volts for entry in conversions for volts, bit in zip(entry.comparator_v[:-1], entry.decided[:-1]) if bit]
    if not zeros or not ones:
        raise IdsmError("the comparator decided only one way over the conversions, so it has no threshold")
    return max(zeros), min(ones)


@dataclass(frozen=True)
class Parting:
    level: float
    agree: int
    sim_v: float | None
    hand_v: float | None
    threshold_v: float = 0.0

    @property
    def why(self):
        """Where the loops part, "states" if the circuit's comparator input lies on the other side
        of zero from the behavioural loop's, "threshold" if it lies on the same side but on the
        other side of the circuit's own threshold, and "" if neither explains the circuit's bit."""
        if self.sim_v is None:
            return "agree"
        bit = int(self.hand_v <= 0)
        if (self.sim_v > 0) != (self.hand_v > 0) and (self.sim_v > self.threshold_v) == bool(bit):
            return "states"
        if (self.sim_v > self.threshold_v) == bool(bit):
            return "threshold"
        return ""

    @property
    def explained(self):
        return bool(self.why)


def parting(entry, scale_v, threshold_v=0.0):
    """The first period where the circuit's bit differs from the behavioural loop's fed the same
    input with the first bit at 1, and both loops' comparator inputs at the decision before it."""
    bits, first, second = hand.conversion(entry.level, 64, first=1)
    for n in range(64):
        if entry.bits[n] != int(bits[n]):
            before = n - 1
            return Parting(entry.level, n, entry.comparator_v[before], scale_v * (first[before] + second[before]),
                           threshold_v)
    return Parting(entry.level, 64, None, None, threshold_v)


def same_input_misses(histories):
    """The same input gives the same bits whatever came before it (D6). Each history is (what came
    before, conversion)."""
    found = []
    groups = {}
    for before, entry in histories:
        groups.setdefault(entry.level, []).append((before, entry))
    for level, group in groups.items():
        first_before, first = group[0]
        for before, other in group[1:]:
            if first.bits != other.bits:
                differ = [n for n in range(64) if first.bits[n] != other.bits[n]]
                found.append(f"input {level:g} after {first_before} and after {before} differs in {len(differ)} bits "
                             f"from period {differ[0]}, codes {first.code:.0f} and {other.code:.0f}")
    return found


def histories(runs):
    """(what came before, conversion) for every conversion of the runs, RST for a run's first."""
    found = []
    for conversions in runs:
        before = "RST"
        for entry in conversions:
            found.append((before, entry))
            before = f"{entry.level:g}"
    return found


def stuck_misses(conversions, label):
    """A conversion whose bits after the forced first one are all 1 or all 0 has left the loop."""
    found = []
    for entry in conversions:
        rest = set(entry.bits[1:])
        if len(rest) == 1:
            found.append(f"{label}: the conversion of {entry.level:g} gives only {rest.pop()}s after the forced "
                         f"first bit, code {entry.code:.0f}")
    return found


def top_of_frame(periods=64):
    """The code of the forced first 1, one 0 and then only 1s, the highest that a loop that turns once
    after the forced bit gives."""
    return hand.decimate(np.array([1, 0] + [1] * (periods - 2), dtype=float))


def top_misses(conversions, label):
    """Every input of the claimed range converts below the top of the frame."""
    found = []
    for entry in conversions:
        top = top_of_frame(len(entry.bits))
        if entry.code >= top:
            found.append(f"{label}: the conversion of {entry.level:g} gives code {entry.code:.0f}, at or above the "
                         f"frame's top of {top:.0f}")
    return found


def common_mode_misses(conversions, vb_v, label):
    """OUT2 at every decision inside the span of common modes at which the comparator's bench decides, around
    VB at the operating point."""
    low, high = (vb_v + offset for offset in cmp.CM_SPAN_V)
    values = [volts for entry in conversions for volts in entry.common_v]
    if not values:
        raise IdsmError(f"{label}: no OUT2 at the decisions")
    least, most = min(values), max(values)
    if least < low or most > high:
        return [f"{label}: OUT2 at the decisions runs from {least:.4f} to {most:.4f} V, outside the "
                f"{low:.4f} to {high:.4f} V at which the comparator's bench decides"]
    return []


def monotonic_misses(conversions):
    """The nine inputs' codes rise with the input."""
    found = []
    ordered = sorted(conversions, key=lambda entry: entry.level)
    for lower, upper in zip(ordered, ordered[1:]):
        if lower.level < upper.level and not lower.code < upper.code:
            found.append(f"code {upper.code:.0f} at input {upper.level:g} does not rise above {lower.code:.0f} at "
                         f"{lower.level:g}")
    return found


def line_fit(conversions):
    """Gain and offset of the codes against the ideal codes of the inputs, and the residue in counts."""
    full = 64 * 65 / 2
    ideal = np.array([entry.level * full for entry in conversions])
    codes = np.array([entry.code for entry in conversions])
    if len(set(ideal)) < 2:
        raise IdsmError("a line through the codes needs two different inputs")
    gain, offset = np.polyfit(ideal, codes, 1)
    return float(gain), float(offset), [float(value) for value in codes - (gain * ideal + offset)]


def swing_misses(conversions, edges, room_v):
    """Vo1 and Vo2 over the conversions inside the range where INV2's gain holds, less the room."""
    found = []
    low, high = edges
    for name, values in (("Vo1", [v for entry in conversions for v in entry.first_v]),
                         ("Vo2", [v for entry in conversions for v in entry.second_v])):
        least, most = min(values), max(values)
        if least < low + room_v:
            found.append(f"{name} reaches {least:.4f} V, {(least - low) * 1e3:.1f} mV above the gain edge at "
                         f"{low:.4f} V, under the room of {room_v * 1e3:.0f} mV")
        if most > high - room_v:
            found.append(f"{name} reaches {most:.4f} V, {(high - most) * 1e3:.1f} mV below the gain edge at "
                         f"{high:.4f} V, under the room of {room_v * 1e3:.0f} mV")
    return found


def phase_misses(figures, corner):
    found = []
    for name, least, what in (("gap12_ns", LEAST_GAP_NS, "phi1 and phi1e off to phi2 on"),
                              ("gap21_ns", LEAST_GAP_NS, "phi2, phi2d and phi2dd off to phi1 and phi1e on"),
                              ("lead1e_ns", LEAST_ORDER_NS, "phi1e off to phi1 starting to open"),
                              ("lag2d_ns", LEAST_ORDER_NS, "phi2 off to phi2d starting to open"),
                              ("lag2dd_ns", LEAST_ORDER_NS, "phi2d off, and with it the comparator's reset, to phi2dd "
                                                            "starting to open"),
                              ("strobe_2d_ns", max(LEAST_ORDER_NS, cmp.HOLD_NS),
                               "strobe to phi2d starting to open, where the comparator resets while S2 and sbamp's "
                               "R2I and R2O still hold B22 and OUT2, the window that the comparator's bench decides "
                               "in,")):
        value = figure(figures, name, corner)
        if not value >= least:
            found.append(f"{what} {value:.3f} ns at {corner} inside idsm, under {least:g} ns")
    return found


def fine_misses(coarse, fine):
    """The same conversion at the fine step: the same bits, and final states within a share of the swing."""
    found = []
    if coarse.bits != fine.bits:
        differ = [n for n in range(64) if coarse.bits[n] != fine.bits[n]]
        found.append(f"at {FINE_STEP_NS:g} ns the conversion of {coarse.level:g} differs in {len(differ)} bits from "
                     f"period {differ[0]}, codes {coarse.code:.0f} and {fine.code:.0f}")
    for name, ours, theirs in (("Vo1", coarse.first_v, fine.first_v), ("Vo2", coarse.second_v, fine.second_v)):
        swing = max(ours) - min(ours)
        if not swing > 0:
            raise IdsmError(f"{name} does not move over the conversion of {coarse.level:g}, so it has no swing")
        if abs(ours[-1] - theirs[-1]) > FINAL_STATE_SHARE * swing:
            found.append(f"final {name} {ours[-1]:.4f} V at {STEP_NS:g} ns and {theirs[-1]:.4f} V at "
                         f"{FINE_STEP_NS:g} ns, more than {FINAL_STATE_SHARE:.0%} of its swing of {swing * 1e3:.1f} mV")
    return found


def figure(figures, name, corner):
    try:
        return spec.figure(figures, name, IdsmError)
    except IdsmError as error:
        raise IdsmError(f"idsm bench at {corner}: {error}") from None


# runs

@dataclass(frozen=True)
class Job:
    label: str
    corner: object
    levels: tuple
    step_ns: float


def run_job(job, sizing, inputs, run, root, sbamp=None):
    text = netlist.render_bench(CELL, sizing, inputs, root, **context(sizing, inputs, job.levels, job.step_ns))
    folder = Path(root, "build/runs", run, f"{CELL}-{job.label}")
    result = ngspice.run(CELL, text, job.corner, FIGURES, header=header(sizing, job.corner, root, sbamp),
                         folder=folder, timeout=RUN_TIMEOUT_S)
    plan = Plan(job.levels, job.step_ns, 1e9 / inputs.clock.fs_hz)
    samples = read_samples(folder)
    check_start(samples, figure(result.figures, "vcm_v", job.corner.name))
    vdd = job.corner.vdd
    conversions = [conversion(samples, plan, index, vdd) for index in range(len(job.levels))]
    return result, conversions


def _run(arguments):
    return run_job(*arguments)


def run_corner(limits, crossings, name):
    for corner in (*limits.corners, *crossings):
        if corner.name == name:
            return corner
    raise IdsmError(f"no corner or crossing {name} in signoff/idsm.limits.toml or signoff/crossings.toml")


def jobs(limits, inputs, crossings):
    tt = limits.corner(CORNER)
    runs, reset = sequence(inputs)
    middle = (reset[1],)
    others = [Job(f"corner-{name}-{index + 1}", run_corner(limits, crossings, name), (level,), STEP_NS)
              for name, levels in CORNER_RUNS for index, level in enumerate(levels)]
    return [*(Job(f"nine-{index + 1}", tt, levels, STEP_NS) for index, levels in enumerate(runs)),
            Job("reset", tt, reset, STEP_NS), Job("fine", tt, runs[0][:1], FINE_STEP_NS),
            *(Job(name, limits.corner(name), middle, STEP_NS) for name in PHASE_CORNERS), *others]


def bench(run=None, root=ROOT):
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    for name in (CORNER, *PHASE_CORNERS):
        try:
            limits.corner(name)
        except KeyError as error:
            raise IdsmError(f"signoff/idsm.limits.toml: {error.args[0]}") from None
    planned = jobs(limits, inputs, spec.load_crossings(Path(root, "signoff/crossings.toml")))
    for job in planned:
        context(sizing, inputs, job.levels, job.step_ns)
    try:
        extracted = settle.extracted_cell(root)
    except settle.SettleError as error:
        raise IdsmError(f"the conversions run on the extracted sbamp: {error}") from None
    run = run or run_name("cell-idsm")
    caps = hand.capacitors(sizing)

    with ProcessPoolExecutor(min(workers(), len(planned))) as pool:
        futures = [pool.submit(_run, (job, sizing, inputs, run, root, extracted)) for job in planned]
        swings = settle.swing([CORNER], run=f"{run}-swing", root=root, sizing=sizing, inputs=inputs)
        outcomes = [future.result() for future in futures]
    results = dict(zip((job.label for job in planned), outcomes))
    return report(run, planned, results, swings[0], caps, limits, inputs.converter.bits)


def report(run, planned, results, swing, caps, limits, bits):
    found = []
    labels = [job.label for job in planned]
    nine_labels = [label for label in labels if label.startswith("nine-")]
    first_result = results[nine_labels[0]][0]
    corner = first_result.corner
    nine = [entry for label in nine_labels for entry in results[label][1]]
    tt_runs = [results[label][1] for label in (*nine_labels, "reset")]
    span_v = figure(first_result.figures, "vrefp_v", corner) - figure(first_result.figures, "vrefn_v", corner)
    scale_v = caps.a1 * span_v
    full = 64 * 65 / 2
    # each process trims at 27 C on its own, so only the runs at one corner must agree
    codes = {figure(results[label][0].figures, "code", corner) for label in labels
             if results[label][0].corner == corner}
    if len(codes) != 1:
        found.append(f"the trim search picked different codes in the runs at {corner}: {sorted(codes)}")

    low, high = thresholds([entry for conversions in tt_runs for entry in conversions])
    threshold_v = (low + high) / 2
    print(f"idsm bench, run {run}, on the extracted sbamp, at {corner} with code "
          f"{figure(first_result.figures, 'code', corner):.0f} held")
    print("| input | code | behavioural code | ideal | bits in agreement | circuit mV | behavioural mV | why |")
    print("|---|---|---|---|---|---|---|---|")
    for entry in nine:
        behavioural = hand.decimate(hand.conversion(entry.level, 64, first=1)[0])
        part = parting(entry, scale_v, threshold_v)
        sim = "" if part.sim_v is None else f"{part.sim_v * 1e3:+.1f}"
        ours = "" if part.hand_v is None else f"{part.hand_v * 1e3:+.1f}"
        print(f"| {entry.level:g} | {entry.code:.0f} | {behavioural:.0f} | {entry.level * full:.0f} | {part.agree} | "
              f"{sim} | {ours} | {part.why} |")
        if not part.explained:
            found.append(f"input {entry.level:g} parts from the behavioural loop in period {part.agree} with the "
                         f"circuit's comparator input at {part.sim_v * 1e3:+.1f} mV on the side of its threshold "
                         f"({threshold_v * 1e3:+.1f} mV) that the behavioural loop's {part.hand_v * 1e3:+.1f} mV "
                         f"decides")
    gain, offset, residue = line_fit(nine)
    lsb = gain * full / (1 << bits)
    print(f"codes against the ideal: gain {gain:.4f}, offset {offset:+.1f} counts, residue "
          f"{min(residue) / lsb:+.2f} to {max(residue) / lsb:+.2f} LSB of the fitted span")
    print(f"decisions: the greatest input decided 0 was {low * 1e3:+.1f} mV and the least decided 1 "
          f"{high * 1e3:+.1f} mV")

    for label, conversions in zip((*nine_labels, "reset"), tt_runs):
        found += frame_misses(conversions, label)
        found += decision_misses(conversions, label, span_v / (1 << bits))
    found += monotonic_misses(nine)
    found += top_misses(nine, corner)
    found += same_input_misses(histories(tt_runs))
    levels = [entry.level for entry in nine]
    ends = [entry for entry in nine if entry.level in (min(levels), max(levels))]
    found += swing_misses(ends, (swing.low_v, swing.high_v), hand.SWING_ROOM_V)
    for name, values in (("Vo1", [v for entry in ends for v in entry.first_v]),
                         ("Vo2", [v for entry in ends for v in entry.second_v])):
        print(f"{name} at the range's ends: {min(values):.4f} to {max(values):.4f} V, gain of "
              f"{limits.spec('amp_gain').min:g} dB from {swing.low_v:.4f} to {swing.high_v:.4f} V (run {swing.run})")

    fine_result, fine = results["fine"]
    found += frame_misses(fine, "fine")
    found += fine_misses(nine[0], fine[0])
    runs = [results[label][0] for label in (*nine_labels, "reset")]
    converted = sum(len(results[label][1]) for label in (*nine_labels, "reset"))
    core = sum(result.core_seconds for result in runs)
    print(f"cost: {core:.1f} core-s for {converted} conversions at {STEP_NS:g} ns in {len(runs)} runs, "
          f"{core / converted:.1f} core-s a conversion with its share of the trim search and the reset; "
          f"{fine_result.core_seconds:.1f} core-s for one at {FINE_STEP_NS:g} ns with its own")
    print(f"supply: I(VDD) {figure(first_result.figures, 'idd_ua', corner):.3f} uA, I(VDDA) "
          f"{figure(first_result.figures, 'idda_ua', corner):.3f} uA over the conversions of {nine_labels[0]}")

    corner_labels = [label for label in labels if label.startswith("corner-")]
    print("| corner | gap12 ns | gap21 ns | phi1e lead ns | phi2d lag ns | phi2dd lag ns | strobe to phi2d ns | "
          "code |")
    print("|---|---|---|---|---|---|---|---|")
    for label in (nine_labels[0], *PHASE_CORNERS, *corner_labels):
        result, conversions = results[label]
        values = [figure(result.figures, name, result.corner)
                  for name in ("gap12_ns", "gap21_ns", "lead1e_ns", "lag2d_ns", "lag2dd_ns", "strobe_2d_ns")]
        print(f"| {result.corner} | " + " | ".join(f"{value:.3f}" for value in values)
              + f" | {conversions[0].code:.0f} |")
        found += phase_misses(result.figures, result.corner)
        found += common_mode_misses(conversions, figure(result.figures, "vb_v", result.corner), label)
        if label in PHASE_CORNERS:
            found += frame_misses(conversions, result.corner)
            span = figure(result.figures, "vrefp_v", result.corner) - figure(result.figures, "vrefn_v", result.corner)
            found += decision_misses(conversions, result.corner, span / (1 << bits))
    for label in (*nine_labels, "reset"):
        result, conversions = results[label]
        found += common_mode_misses(conversions, figure(result.figures, "vb_v", result.corner), label)

    print()
    print("| corner | input | code | ideal | ones of 64 |")
    print("|---|---|---|---|---|")
    by_corner = {}
    for label in corner_labels:
        result, conversions = results[label]
        by_corner.setdefault(result.corner, []).extend(conversions)
        found += frame_misses(conversions, label)
        found += stuck_misses(conversions, result.corner)
        found += top_misses(conversions, result.corner)
        for entry in conversions:
            print(f"| {result.corner} | {entry.level:g} | {entry.code:.0f} | {entry.level * full:.0f} | "
                  f"{sum(entry.bits)} |")
    for name, conversions in by_corner.items():
        found += [f"{name}: {miss}" for miss in monotonic_misses(conversions)]
    return found
