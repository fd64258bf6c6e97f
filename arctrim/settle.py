"""Settling of one integrator around INV2, the output swing of INV2 and the kT/C noise of the sampling switch."""

import math
import shutil
import subprocess
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.linalg import eigvals
from scipy.optimize import least_squares

from arctrim import ROOT, benches, kit, netlist, ngspice, run_name, spec, sweep

EDGES = tuple(name for name, _ in benches.SETTLE_EDGES)
SIDES = ("p", "n")
CAPACITORS = benches.SETTLE_CAPACITORS
TRIM = ["code", "trim_ok"]
SAMPLES_NS = tuple(time / 1000 for time in benches.settle_samples())
SETTLE_FIGURES = [f"settle_{figure}_{edge}" for edge in EDGES for figure in benches.SETTLE_FIGURES]
SAMPLE_FIGURES = [f"settle_out_{edge}_{index}" for edge in EDGES for index in range(len(SAMPLES_NS))]
CAPACITOR_FIGURES = [f"settle_{name}_f" for name in CAPACITORS]
INV2_FIGURES = [f"settle_{quantity}_{side}" for side in SIDES for quantity in benches.DEVICE_QUANTITIES]
SOURCE_FIGURES = [f"settle_{device}_{quantity}_{side}" for device in ("inv1", "leg") for side in SIDES
                  for quantity in benches.DEVICE_QUANTITIES]
OP_FIGURES = INV2_FIGURES + SOURCE_FIGURES
HELD_FIGURES = ["settle_vsp_v", "settle_vsn_v"]

# The fit starts at twice the 63% timing after the edge. By then the wrong-way kick through C12 and
# the source nodes' own modes (0.9 to 1.7 ns at tt 27 C in the hand model) are down to about 1% of
# their size, and a later start moves the fitted fast tau by under 2%.
FIT_START = 2.0
# starts half a timing either side, whose fast tau gives the fit's own spread
FIT_STARTS_MOVED = (1.5, 2.5)
# rms residual of a fit in parts of the move: half of the 0.109% of the largest step that costs
# 1 LSB in every period, so that what the fit leaves out can't matter to the conversion
FIT_RESIDUAL = 5e-4
FIT_EVALUATIONS = 200
FIT_GRID = 40
FIT_LEAST_SAMPLES = 20

# Fitted fast tau over the hand tau on the schematic, as (lowest, highest). We take the least and
# greatest ratio at tt 27, sf -40 and ff 85 C (0.970 and 1.015), widen them by twice the greatest
# spread of the fitted fast tau (1.54%) and round outward to 0.01, which bound_from does. Run
# hand-2026-12-23-0246 of arctrim hand. A factor of 2, the naive feedback factor or the single pole
# with VSP and VSN held all fall far outside.
TAU_BOUND = (0.94, 1.05)
# The same for the held deck against the single pole, from 0.987 and 0.993 with a spread of 0.42% in
# the same run.
HELD_BOUND = (0.97, 1.01)

# Integrated switch noise over sqrt(kT/C), either way. A switch in triode at Vds = 0 has 4kT/R of
# channel noise, which integrates to kT/C whatever R is, so the bound leaves room for the kit's noise
# model alone (0.949 at tt 27 C, run hand-2026-12-23-0246 of arctrim hand).
KTC_BOUND = 0.10
KTC_FREQUENCIES = (1.0, 1e13)
KTC_PROBE_HZ = 1e6

SIGNOFF_CONFIG = "signoff/idsm.toml"
EXTRACT_TIMEOUT = 600


class SettleError(ValueError):
    pass


def figure(figures, name):
    return spec.figure(figures, name, SettleError)


def read_project(root, sizing=None, inputs=None):
    """The limits, the inputs and the committed sizing, or the sizing and inputs given (a variant's)."""
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    if inputs is None:
        inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    if sizing is None:
        sizing = netlist.load_design(root)
    return limits, inputs, sizing


def corners_of(limits, names):
    if names is None:
        return list(limits.corners)
    corners = []
    for name in names:
        try:
            corners.append(limits.corner(name))
        except KeyError:
            raise SettleError(f"signoff/idsm.limits.toml has no corner {name}") from None
    return corners


# hand time constant

def device_figure(figures, device, quantity, side):
    """One @m figure of INV2 (device "") or of INV1 or the legs on one side."""
    return figure(figures, f"settle_{device}_{quantity}_{side}" if device else f"settle_{quantity}_{side}")


def side_sum(figures, quantity):
    return sum(device_figure(figures, "", quantity, side) for side in SIDES)


def circuit_capacitors(capacitors_f):
    c11, cref, c12, c21 = (figure(capacitors_f, name) for name in CAPACITORS)
    if min(c11, cref, c12, c21) <= 0:
        raise SettleError(f"capacitors out of range: C11 {c11}, cref {cref}, C12 {c12}, C21 {c21}")
    return c11, cref, c12, c21


def held_tau(figures, capacitors_f):
    """Single-pole time constant of the integrator with VSP and VSN held, from INV2's operating point,
    and the naive figure."""
    gm = side_sum(figures, "gm")
    gate = side_sum(figures, "cgg") + side_sum(figures, "cgso")
    overlap = side_sum(figures, "cgdo")
    junction = side_sum(figures, "capbd")
    # the drain's charge follows the gate beyond the overlap, which acts as a capacitor from IN2
    # into OUT2 that does not load IN2
    transfer = -side_sum(figures, "cdg")
    c11, cref, c12, load = circuit_capacitors(capacitors_f)
    if gm <= 0 or gate <= 0 or overlap < 0 or junction < 0:
        raise SettleError(f"operating point out of range: gm {gm}, C_in {gate}, cgdo {overlap}, capbd {junction}")

    feedback = c12 + overlap
    sampling = c11 + cref
    total = feedback + sampling + gate
    beta = feedback / total
    output = load + junction + feedback * (sampling + gate - transfer) / total
    tau = output / (gm * beta)

    beta0 = feedback / (feedback + sampling)
    ugf = gm / (2 * math.pi * (load + junction + overlap))
    naive = 1 / (2 * math.pi * ugf * beta0)
    return {
        "tau_ns": tau * 1e9,
        "gm_us": gm * 1e6,
        "beta": beta,
        "c_out_ff": output * 1e15,
        "c_load_ff": load * 1e15,
        "c_own_ff": junction * 1e15,
        "c_f_ff": feedback * 1e15,
        "c_s_ff": sampling * 1e15,
        "c_in_ff": gate * 1e15,
        "c_t_ff": transfer * 1e15,
        "naive_tau_ns": naive * 1e9,
        "naive_ugf_mhz": ugf / 1e6,
        "naive_beta": beta0,
    }


# nodes of the small-signal model, and each device's drain, gate and source among them (None is
# AC ground); every body sits on a rail
NODES = ("in", "out", "vsp", "vsn", "vb")
DEVICES = (("", "out", "in", "vsp", "p"), ("", "out", "in", "vsn", "n"), ("inv1", "vb", None, "vsp", "p"),
           ("inv1", "vb", None, "vsn", "n"), ("leg", "vsp", "vb", None, "p"), ("leg", "vsn", "vb", None, "n"))
# The open-loop model of the amp bench adds INV1's gate and drain, which reach VCM and VB through
# the role switches R1I and R1O
OPEN_NODES = (*NODES, "in1", "out1")
OPEN_DEVICES = (*DEVICES[:2], ("inv1", "out1", "in1", "vsp", "p"), ("inv1", "out1", "in1", "vsn", "n"), *DEVICES[4:])
SWITCHES = (("in1", None, "r1i"), ("out1", "vb", "r1o"))
# a mode slower than this is the integrator itself
INTEGRATOR_S = 1e-3


def small_signal(figures, capacitors_f):
    """Conductance and capacitance matrices of INV2 with its source nodes free: INV2, INV1 with its
    gate on VCM and its drain on VB, the legs with their gates on VB, and the capacitors."""
    conductance, capacitance = device_matrices(figures)
    c11, cref, c12, c21 = circuit_capacitors(capacitors_f)
    add_capacitor(capacitance, NODES, "in", None, c11 + cref)
    add_capacitor(capacitance, NODES, "in", "out", c12)
    add_capacitor(capacitance, NODES, "out", None, c21)
    return conductance, capacitance


def add_capacitor(capacitance, nodes, first, second, value):
    for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
        if row is not None and column is not None:
            capacitance[nodes.index(row), nodes.index(column)] += sign * value


def add_conductance(conductance, nodes, first, second, value):
    add_capacitor(conductance, nodes, first, second, value)


def open_loop_gain(figures, load_f, frequency_hz):
    """OUT2 over IN2 of the device model with IN2 driven and the load on OUT2, at one frequency.
    INV1's gate and drain reach VCM and VB through their role switches, whose resistance with
    INV1's own capacitance matters near the UGF."""
    conductance, capacitance = device_matrices(figures, OPEN_NODES, OPEN_DEVICES)
    for first, second, name in SWITCHES:
        value = sum(figure(figures, f"settle_{name}{side}_gds") for side in SIDES)
        if value <= 0:
            raise SettleError(f"operating point out of range: role switch {name} conducts {value}")
        add_conductance(conductance, OPEN_NODES, first, second, value)
    add_capacitor(capacitance, OPEN_NODES, "out", None, load_f)
    admittance = conductance + 2j * math.pi * frequency_hz * capacitance
    driven = OPEN_NODES.index("in")
    free = [number for number in range(len(OPEN_NODES)) if number != driven]
    voltages = np.linalg.solve(admittance[np.ix_(free, free)], -admittance[free, driven])
    return complex(voltages[free.index(OPEN_NODES.index("out"))])


def open_loop_ugf(figures, load_f, low_hz=1e5, high_hz=1e11):
    """Frequency where the model's open-loop gain falls through one, by bisection in log f."""
    if not load_f > 0:
        raise SettleError(f"the load must be above zero, not {load_f!r}")
    if not abs(open_loop_gain(figures, load_f, low_hz)) > 1 > abs(open_loop_gain(figures, load_f, high_hz)):
        raise SettleError(f"the model's gain does not fall through one between {low_hz:g} and {high_hz:g} Hz")
    for _ in range(60):
        middle = math.sqrt(low_hz * high_hz)
        if abs(open_loop_gain(figures, load_f, middle)) > 1:
            low_hz = middle
        else:
            high_hz = middle
    return math.sqrt(low_hz * high_hz)


def device_matrices(figures, nodes=NODES, devices=DEVICES):
    """The devices' part of small_signal, without the capacitors around INV2."""
    conductance = np.zeros((len(nodes), len(nodes)))
    capacitance = np.zeros((len(nodes), len(nodes)))

    for device, drain, gate, source, side in devices:
        def value(quantity):
            return device_figure(figures, device, quantity, side)

        # drain current, gm (vg - vs) + gds (vd - vs) + gmbs (vb - vs), with the body on a rail
        gm, gds, gmbs = value("gm"), value("gds"), value("gmbs")
        terms = ((gate, gm), (drain, gds), (source, -(gm + gds + gmbs)))
        for terminal, sign in ((drain, 1), (source, -1)):
            if terminal is None:
                continue
            for node, term in terms:
                if node is not None:
                    conductance[nodes.index(terminal), nodes.index(node)] += sign * term

        # intrinsic charges of gate, drain and source, then the overlaps and junctions
        terminals = {"g": gate, "d": drain, "s": source}
        for charge in "gds":
            for voltage in "gds":
                row, column = terminals[charge], terminals[voltage]
                if row is not None and column is not None:
                    capacitance[nodes.index(row), nodes.index(column)] += value(f"c{charge}{voltage}")
        add_capacitor(capacitance, nodes, gate, source, value("cgso"))
        add_capacitor(capacitance, nodes, gate, drain, value("cgdo"))
        add_capacitor(capacitance, nodes, drain, None, value("capbd"))
        add_capacitor(capacitance, nodes, source, None, value("capbs"))
    return conductance, capacitance


def modes(figures, capacitors_f):
    """Time constants of the small-signal model in s, slowest first, without the integrator's own."""
    conductance, capacitance = small_signal(figures, capacitors_f)
    rates = eigvals(-conductance, capacitance)
    taus = []
    for rate in rates:
        if not np.isfinite(rate) or abs(rate) < 1 / INTEGRATOR_S:
            continue
        if rate.real >= 0:
            raise SettleError(f"the small-signal model has a mode that grows ({rate:.3g} /s)")
        taus.append(float(-1 / rate.real))
    return sorted(taus, reverse=True)


def degenerated_gm(figures):
    """INV2's gm at DC with VSP and VSN loaded by the legs and by INV1 with VB held."""
    total = 0.0
    for side in SIDES:
        def value(device, quantity):
            return device_figure(figures, device, quantity, side)

        inv2 = value("", "gm") + value("", "gmbs") + value("", "gds")
        load = value("leg", "gds") + value("inv1", "gm") + value("inv1", "gmbs") + value("inv1", "gds")
        total += value("", "gm") * load / (load + inv2)
    return total


def hand_tau(figures, capacitors_f):
    """Time constants of the integrator from the operating point of sbamp: the fast mode of the
    small-signal model with VSP, VSN and VB free, the VB loop's tail, and the held single pole."""
    held = held_tau(figures, capacitors_f)
    _, capacitance = small_signal(figures, capacitors_f)
    found = modes(figures, capacitors_f)
    if len(found) < 2:
        raise SettleError(f"the small-signal model has {len(found)} modes besides the integrator, not the tail "
                          "and the fast one")
    tail, fast = found[:2]
    return {
        **held,
        "held_tau_ns": held["tau_ns"],
        "tau_ns": fast * 1e9,
        "tail_tau_ns": tail * 1e9,
        "degenerated_gm_us": degenerated_gm(figures) * 1e6,
        "c_vsp_ff": float(capacitance[NODES.index("vsp"), NODES.index("vsp")]) * 1e15,
        "c_vsn_ff": float(capacitance[NODES.index("vsn"), NODES.index("vsn")]) * 1e15,
    }


def bound_from(ratios, spreads):
    """Bound on fitted over hand tau from a run: the least and greatest ratio widened by twice the
    greatest spread of the fit, rounded outward to 0.01."""
    ratios = [figure({"ratio": value}, "ratio") for value in ratios]
    spreads = [figure({"spread": value}, "spread") for value in spreads]
    if not ratios or not spreads or min(ratios) <= 0 or min(spreads) < 0:
        raise SettleError(f"a bound needs ratios above zero and spreads of zero or more, not {ratios} and {spreads}")
    margin = 2 * max(spreads)
    low = round(min(ratios) * (1 - margin) * 100, 6)
    high = round(max(ratios) * (1 + margin) * 100, 6)
    return math.floor(low) / 100, math.ceil(high) / 100


def tau_ratio(fitted_ns, hand, bound=None):
    """Fitted tau over the hand tau, and whether it lies within the bound (TAU_BOUND by default)."""
    bound = TAU_BOUND if bound is None else bound
    fitted = figure({"fitted_tau_ns": fitted_ns}, "fitted_tau_ns")
    estimate = figure(hand, "tau_ns")
    if fitted <= 0 or estimate <= 0:
        raise SettleError(f"time constants out of range: fitted {fitted} ns, hand {estimate} ns")
    ratio = fitted / estimate
    return ratio, bound[0] <= ratio <= bound[1]


# fit of the output after an edge

@dataclass(frozen=True)
class Fit:
    start_ns: float
    fast_ns: float
    slow_ns: float | None
    tail_share: float
    residual: float
    spread: float | None = None


def fit_exponentials(times, level, count, evaluations):
    """Least squares of level against a constant and count exponentials of times. The amplitudes
    are solved linearly for each set of time constants, so only the time constants are searched,
    first on a grid and then by Levenberg-Marquardt."""
    def solve(logs):
        basis = np.column_stack([np.ones_like(times)] + [np.exp(-times / math.exp(value)) for value in logs])
        amplitudes = np.linalg.lstsq(basis, level, rcond=None)[0]
        return basis @ amplitudes - level, amplitudes

    spacing = float(np.min(np.diff(times)))
    grid = np.log(np.geomspace(spacing, times[-1] - times[0], FIT_GRID))
    if count == 1:
        candidates = [(value,) for value in grid]
    else:
        candidates = [(first, second) for number, first in enumerate(grid) for second in grid[number + 1:]]
    start = min(candidates, key=lambda logs: float(np.sum(solve(logs)[0] ** 2)))
    found = least_squares(lambda logs: solve(logs)[0], np.array(start), method="lm", max_nfev=evaluations)
    if not found.success:
        raise SettleError(f"the fit of {count} exponential{'s' if count > 1 else ''} did not converge in "
                          f"{evaluations} evaluations ({found.message})")
    taus = np.exp(found.x)
    residual, amplitudes = solve(found.x)
    if not np.all(np.isfinite(taus)) or not np.all(np.isfinite(amplitudes)):
        raise SettleError(f"the fit of {count} exponentials gave time constants {taus} ns")
    order = np.argsort(taus)
    rms = float(np.sqrt(np.mean(residual ** 2)))
    return [float(taus[number]) for number in order], [float(amplitudes[number + 1]) for number in order], rms


def fit_settling(times_ns, values_v, rest_v, step_v, start_ns, evaluations=FIT_EVALUATIONS):
    """Time constants of the output from start_ns after the edge: one exponential, or two where one
    leaves more than FIT_RESIDUAL of the move. The tail's share is its amplitude at the edge in
    parts of the move, positive where the output goes past its final level and comes back."""
    rest = figure({"rest_v": rest_v}, "rest_v")
    step = figure({"step_v": step_v}, "step_v")
    start = figure({"start_ns": start_ns}, "start_ns")
    if step == 0 or start <= 0:
        raise SettleError(f"a fit needs a move and a start after the edge, not {step} V from {start} ns")
    if not isinstance(times_ns, (list, tuple)) or not isinstance(values_v, (list, tuple)) \
            or len(times_ns) != len(values_v):
        raise SettleError(f"the samples must be two lists of one length, not {times_ns!r} and {values_v!r}")
    times = np.array([figure({"sample_ns": value}, "sample_ns") for value in times_ns])
    values = np.array([figure({"sample_v": value}, "sample_v") for value in values_v])
    if np.any(np.diff(times) <= 0):
        raise SettleError("the sample times must rise")
    window = times >= start
    if np.count_nonzero(window) < FIT_LEAST_SAMPLES:
        raise SettleError(f"only {np.count_nonzero(window)} samples from {start:g} ns, the fit needs "
                          f"{FIT_LEAST_SAMPLES}")
    times = times[window] - start
    level = (values[window] - rest) / step
    shortest = float(np.min(np.diff(times)))
    longest = float(times[-1])

    # the fewest exponentials that describe the output
    problems = []
    for count in (1, 2):
        try:
            taus, amplitudes, rms = fit_exponentials(times, level, count, evaluations)
        except SettleError as error:
            problems.append(str(error))
            continue
        if taus[0] < shortest or taus[-1] > longest:
            problems.append(f"{count} exponentials: time constants {taus} ns lie outside the samples' "
                            f"{shortest:g} to {longest:g} ns")
        elif rms > FIT_RESIDUAL:
            problems.append(f"{count} exponentials: rms residual {rms:.2e} of the move, over {FIT_RESIDUAL:g}")
        else:
            slow = taus[1] if count == 2 else None
            share = amplitudes[1] * math.exp(start / slow) if count == 2 else 0.0
            return Fit(start, taus[0], slow, share, rms)
    raise SettleError("no fit: " + "; ".join(problems))


# settle bench

@dataclass(frozen=True)
class Settling:
    run: str
    corner: str
    cell: str
    edge: str
    code: int
    rest_v: float
    step_v: float
    ideal_v: float
    tau_ns: float
    half_pct: float
    period_pct: float
    final_pct: float
    fit: Fit
    capacitors_f: dict
    operating_point: dict | None


def records(result, run, cell):
    """One record per edge from a settle run's figures, each with its fit."""
    figures = result.figures
    code = figure(figures, "code")
    if figure(figures, "trim_ok") != 1:
        raise SettleError(f"{result.corner}: the trim search did not bracket its target (trim_ok 0)")
    capacitors = {name: figure(figures, f"settle_{name}_f") for name in CAPACITORS}
    names = {"schematic": OP_FIGURES, "held": INV2_FIGURES + HELD_FIGURES}.get(cell)
    operating_point = {name: figure(figures, name) for name in names} if names else None
    out = []
    for edge in EDGES:
        values = {name: figure(figures, f"settle_{name}_{edge}") for name in benches.SETTLE_FIGURES}
        samples = [figure(figures, f"settle_out_{edge}_{index}") for index in range(len(SAMPLES_NS))]
        try:
            fit = fit_settling(list(SAMPLES_NS), samples, values["rest_v"], values["step_v"],
                               FIT_START * values["tau_ns"])
            moved = [fit_settling(list(SAMPLES_NS), samples, values["rest_v"], values["step_v"],
                                  start * values["tau_ns"]).fast_ns for start in FIT_STARTS_MOVED]
        except SettleError as error:
            raise SettleError(f"{result.corner} ({cell}), {edge} edge: {error}") from None
        fit = replace(fit, spread=max(abs(value / fit.fast_ns - 1) for value in moved))
        out.append(Settling(run, result.corner, cell, edge, int(code), fit=fit, capacitors_f=capacitors,
                            operating_point=operating_point, **values))
    return out


def check_extractable(root=ROOT):
    """What extracted_cell needs, checked before a step's first run."""
    root = Path(root)
    if shutil.which("signoff") is None:
        raise SettleError("signoff is not on the PATH, so sbamp can't be extracted")
    if not (root / SIGNOFF_CONFIG).is_file():
        raise SettleError(f"there is no {SIGNOFF_CONFIG} to extract sbamp with")
    if not (root / "build/gds/sbamp.gds").is_file():
        raise SettleError("there is no build/gds/sbamp.gds to extract, run make views first")


def extracted_cell(root=ROOT):
    """Runs signoff extract on sbamp's GDS and returns the extracted netlist."""
    root = Path(root)
    check_extractable(root)

    netlist_path = root / "build/extracted/sbamp.spice"
    started = time.time()
    try:
        done = subprocess.run(["signoff", "extract", SIGNOFF_CONFIG, "sbamp", "-j", "2", "--out", "build/extract"],
                              cwd=root, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SettleError(f"signoff extract took over {EXTRACT_TIMEOUT} s") from None
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines()
        raise SettleError(f"signoff extract exited with {done.returncode}"
                          + (f": {lines[-1]}" if lines else ""))
    # a netlist left from an earlier run would pass for this one
    if not netlist_path.is_file() or netlist_path.stat().st_mtime < started - 1:
        raise SettleError("signoff extract wrote no build/extracted/sbamp.spice")
    return netlist_path.read_text()


def run_settle(deck, corner_names, run, cell, kind, root, max_step_ps, sizing, probes, inputs=None):
    limits, inputs, sizing = read_project(root, sizing, inputs)
    corners = corners_of(limits, corner_names)
    context = benches.CONTEXTS[deck](sizing, inputs, max_step_ps=max_step_ps, **probes)
    text = netlist.render_bench(deck, sizing, inputs, root, **context)
    operating_point = {"schematic": OP_FIGURES, "held": INV2_FIGURES + HELD_FIGURES}.get(kind, [])
    figures = TRIM + SETTLE_FIGURES + SAMPLE_FIGURES + CAPACITOR_FIGURES + operating_point
    results = sweep.run_corners(deck, text, corners, figures, run, cell or sweep.schematic(sizing, root), root)
    return [record for result in results for record in records(result, run, kind)]


def settle(corner_names=("tt_27", "sf_m40", "ff_85"), run=None, extracted=False, root=ROOT,
           max_step_ps=benches.SETTLE_MAX_STEP_PS, sizing=None, inputs=None):
    """Runs the settle bench at the corners and returns one Settling per corner and edge."""
    run = run or run_name("settle")
    if extracted and sizing is not None:
        raise SettleError("the extracted cell is the committed sizing's, so it takes no other sizing")
    cell = extracted_cell(root) if extracted else None
    # the extracted cell renumbers INV2's devices, so its deck goes without the @m prints
    return run_settle("settle", corner_names, run, cell, "extracted" if extracted else "schematic", root,
                      max_step_ps, sizing, {"probes": not extracted}, inputs)


def held(corner_names=("tt_27", "sf_m40", "ff_85"), run=None, root=ROOT, max_step_ps=benches.SETTLE_MAX_STEP_PS,
         sizing=None):
    """Runs the settle bench with INV2's sources held (settle_held) on the schematic, one Settling a
    corner and edge."""
    run = run or run_name("held")
    return run_settle("settle_held", corner_names, run, None, "held", root, max_step_ps, sizing, {})


# swing

@dataclass(frozen=True)
class Swing:
    run: str
    corner: str
    code: int
    rest_v: float
    low_v: float
    high_v: float
    gain_db: float
    top_v: float
    bottom_v: float


@dataclass(frozen=True)
class Curve:
    """One DC sweep of the swing deck in rising input, with the gain in dB at each point."""
    inputs: tuple
    outputs: tuple
    gains: tuple


SWEEPS = ("coarse", "rest", "upper", "lower")
# how far, in volts, a fine sweep's end may fall short of its coarse bracket from the printed digits
INPUT_TOLERANCE_V = 1e-7


def sweep_curve(figures, part):
    """The points that the deck printed for one sweep."""
    columns = []
    for quantity in ("in_v", "out_v", "db"):
        name = f"swing_{part}_{quantity}"
        values = figures.get(name)
        if values is None:
            raise SettleError(f"figure {name} is missing")
        values = values if isinstance(values, list) else [values]
        if not all(spec.is_number(value) and math.isfinite(value) for value in values):
            raise SettleError(f"figure {name} is garbled: {values!r}")
        columns.append(tuple(float(value) for value in values))
    if len({len(column) for column in columns}) != 1 or len(columns[0]) < 2:
        raise SettleError(f"the {part} sweep printed {[len(column) for column in columns]} inputs, outputs and gains, "
                          "not two or more of each")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise SettleError(f"the {part} sweep's input does not rise at every step")
    return Curve(*columns)


def passing(curve, part):
    """Index of the first point whose output lies under its input, after one that does not."""
    for index, (level_in, level_out) in enumerate(zip(curve.inputs, curve.outputs)):
        if level_out < level_in:
            if index == 0:
                break
            return index
    raise SettleError(f"the output does not pass its input inside the {part} sweep, from "
                      f"{curve.outputs[0]:.3f} to {curve.outputs[-1]:.3f} V")


def rest_level(curve):
    """The output where it passes its input, between the points either side."""
    index = passing(curve, "rest")
    before = curve.outputs[index - 1] - curve.inputs[index - 1]
    after = curve.outputs[index] - curve.inputs[index]
    share = before / (before - after)
    return curve.outputs[index - 1] + share * (curve.outputs[index] - curve.outputs[index - 1])


def first_under(curve, start, direction, gain_min_db):
    """Index and output level where the gain first falls under gain_min_db, walking from the point
    start by direction (-1 or +1), or None where it holds to the end of the sweep."""
    if curve.gains[start] < gain_min_db:
        raise SettleError(f"the gain is {curve.gains[start]:.2f} dB at {curve.outputs[start]:.4f} V, where the walk "
                          f"starts, under the minimum of {gain_min_db:g} dB")
    index = start + direction
    while 0 <= index < len(curve.inputs):
        if curve.gains[index] < gain_min_db:
            before = index - direction
            share = (gain_min_db - curve.gains[before]) / (curve.gains[index] - curve.gains[before])
            level = curve.outputs[before] + share * (curve.outputs[index] - curve.outputs[before])
            return index, level
        index += direction
    return None


def covers(window, low_v, high_v, part):
    if window.inputs[0] > low_v + INPUT_TOLERANCE_V or window.inputs[-1] < high_v - INPUT_TOLERANCE_V:
        raise SettleError(f"the {part} sweep from {window.inputs[0]:.5f} to {window.inputs[-1]:.5f} V of input misses "
                          f"its bracket of the coarse sweep, {low_v:.5f} to {high_v:.5f} V")


def brackets(gain_min_db, coarse):
    """Index of the coarse sweep's first point under the rest level's input, and of the first point
    on each side, walking outward, whose gain is under the minimum."""
    index = passing(coarse, "coarse")
    found = []
    for side, start, direction in (("above", index - 1, -1), ("below", index, 1)):
        if coarse.gains[start] < gain_min_db:
            raise SettleError(f"the gain is {coarse.gains[start]:.2f} dB next to the rest level, under the minimum of "
                              f"{gain_min_db:g} dB, so there is no swing range")
        crossing = first_under(coarse, start, direction, gain_min_db)
        if crossing is None:
            end = coarse.outputs[0 if direction < 0 else -1]
            raise SettleError(f"the gain holds {gain_min_db:g} dB {side} the rest level up to the end of the sweep at "
                              f"{end:.3f} V, so the sweep is too short to find the edge")
        found.append(crossing[0])
    return index, *found


def swing_range(gain_min_db, coarse, rest, upper, lower):
    """The rest level and the output levels next to it, below and above, where the gain falls
    through the minimum. Where the gain dips under the minimum and recovers, the range ends at the
    dip nearest the rest level.

    The coarse sweep brackets the rest point, its own greatest gain and each crossing, and the
    fine sweeps must cover those brackets. Each fine sweep of a crossing then walks outward once
    more from its end nearer the rest level, where the gain must still hold, so a crossing that
    the coarse step misplaced by less than the sweep's margin is still found, and one misplaced
    further fails the reading."""
    index, above, below = brackets(gain_min_db, coarse)
    peak = max(range(len(coarse.gains)), key=coarse.gains.__getitem__)
    covers(rest, coarse.inputs[max(min(index, peak) - 1, 0)],
           coarse.inputs[min(max(index, peak + 1), len(coarse.inputs) - 1)], "rest")
    covers(upper, coarse.inputs[above], coarse.inputs[above + 1], "upper")
    covers(lower, coarse.inputs[below - 1], coarse.inputs[below], "lower")
    level = rest_level(rest)
    edges = {}
    for side, window, start, direction in (("above", upper, len(upper.inputs) - 1, -1), ("below", lower, 0, 1)):
        crossing = first_under(window, start, direction, gain_min_db)
        if crossing is None:
            raise SettleError(f"the gain holds {gain_min_db:g} dB over the whole fine sweep {side} the rest level, "
                              "where the coarse sweep put the crossing")
        edges[side] = crossing[1]
    if not edges["below"] < level < edges["above"]:
        raise SettleError(f"the edges {edges['below']:.4f} and {edges['above']:.4f} V do not straddle the rest level "
                          f"{level:.4f} V")
    return level, edges["below"], edges["above"]


def read_sweeps(figures, gain_min_db):
    """The coarse sweep, the rest level, the edges and the greatest gain from the deck's printed sweeps."""
    coarse = sweep_curve(figures, "coarse")
    if max(coarse.gains) < gain_min_db:
        raise SettleError(f"INV2's gain peaks at {max(coarse.gains):.2f} dB, under the minimum of "
                          f"{gain_min_db:g} dB, so it has no swing range")
    # the coarse sweep's own faults first, because the deck skips the fine sweeps after them
    brackets(gain_min_db, coarse)
    curves = [coarse, *(sweep_curve(figures, part) for part in SWEEPS[1:])]
    rest, low, high = swing_range(gain_min_db, *curves)
    return coarse, rest, low, high, max(gain for curve in curves for gain in curve.gains)


def swing_record(result, run, gain_min_db):
    """The swing range of one corner."""
    try:
        coarse, rest, low, high, peak = read_sweeps(result.figures, gain_min_db)
        code = int(figure(result.figures, "code"))
    except SettleError as error:
        raise SettleError(f"{result.corner}: {error}") from None
    return Swing(run, result.corner, code, rest, low, high, peak, coarse.outputs[0], coarse.outputs[-1])


def swing(corner_names=None, run=None, root=ROOT, span=benches.SWING_SPAN, step_mv=benches.SWING_STEP_MV,
          sizing=None, coarse_mv=benches.SWING_COARSE_MV, inputs=None):
    """Output levels between which INV2's gain stays above the amp_gain row's minimum, per corner."""
    # The schematic is enough, because extraction adds only capacitance and the sweep is DC.
    run = run or run_name("swing")
    limits, inputs, sizing = read_project(root, sizing, inputs)
    corners = corners_of(limits, corner_names)
    gain_min = limits.spec("amp_gain").min
    text = netlist.render_bench("swing", sizing, inputs, root,
                                **benches.swing(sizing, inputs, span=span, step_mv=step_mv, gain_min_db=gain_min,
                                                coarse_mv=coarse_mv))
    # the fine sweeps are checked by swing_record, because the deck skips them where the coarse one has no bracket
    figures = TRIM + [f"swing_coarse_{quantity}" for quantity in ("in_v", "out_v", "db")]
    results = sweep.run_corners("swing", text, corners, figures, run, sweep.schematic(sizing, root), root)
    return [swing_record(result, run, gain_min) for result in results]


# kT/C noise

def kt_c_deck(sizing, corner):
    """A transmission gate held on from VCM into C11, with the noise and the node's admittance probed."""
    table = sizing["sbamp"]
    bank = sizing["capbank"]
    vcm = sizing["bias"]["vcm_ratio"] * corner.vdd
    units = [f"XC11_{unit} top 0 sky130_fd_pr__cap_mim_m3_1 W={bank['unit_w']:g} L={bank['unit_l']:g}"
             for unit in range(bank["c11_units"])]
    low, high = KTC_FREQUENCIES
    return "\n".join([
        "* kT/C noise of the sampling switch into C11",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Vcm in 0 dc {vcm:g} ac 1",
        "Iprobe 0 top dc 0 ac 1",
        f"XSN in vdd top 0 sky130_fd_pr__nfet_01v8 W={table['switch_n_w']:g} L={table['switch_l']:g}",
        f"XSP in 0 top vdd sky130_fd_pr__pfet_01v8 W={table['switch_p_w']:g} L={table['switch_l']:g}",
        *units,
        ".control",
        "op",
        "alter vcm acmag=0",
        f"ac lin 1 {KTC_PROBE_HZ:g} {KTC_PROBE_HZ:g}",
        f"let ktc_c_f = imag(1 / v(top)) / (2 * pi * {KTC_PROBE_HZ:g})",
        'echo "ktc_c_f = $&ktc_c_f"',
        "alter vcm acmag=1",
        f"noise v(top) vcm dec 20 {low:g} {high:g}",
        "setplot noise2",
        "let ktc_noise_v = onoise_total",
        'echo "ktc_noise_v = $&ktc_noise_v"',
        ".endc",
        ".end",
    ]) + "\n"


def kt_c_ratio(noise_v, capacitance_f, temp_c):
    """sqrt(kT/C) at the temperature in C, and the integrated noise over it."""
    noise = figure({"ktc_noise_v": noise_v}, "ktc_noise_v")
    capacitance = figure({"ktc_c_f": capacitance_f}, "ktc_c_f")
    temp = figure({"temp": temp_c}, "temp")
    if noise <= 0 or capacitance <= 0 or temp <= -273.15:
        raise SettleError(f"noise {noise} V, capacitance {capacitance} F or temperature {temp} C out of range")
    expected = math.sqrt(spec.BOLTZMANN * (temp + 273.15) / capacitance)
    return expected, noise / expected


def kt_c(corner_name="tt_27", units=None, run=None, root=ROOT):
    """Integrated noise on C11 behind the switch against sqrt(kT/C) from the capacitance measured beside it."""
    run = run or run_name("ktc")
    limits, _, sizing = read_project(root)
    corner = corners_of(limits, [corner_name])[0]
    if units is not None:
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise SettleError(f"C11 takes a whole number of units from 1, not {units!r}")
        sizing = dict(sizing, capbank=dict(sizing["capbank"], c11_units=units))
    result = ngspice.run("ktc", kt_c_deck(sizing, corner), corner, ["ktc_c_f", "ktc_noise_v"],
                         header=kit.model_lines(corner), folder=Path(root, "build/runs", run, f"ktc-{corner.name}"))
    noise = result.figures["ktc_noise_v"]
    capacitance = result.figures["ktc_c_f"]
    expected, ratio = kt_c_ratio(noise, capacitance, corner.temp)
    return {
        "run": run,
        "corner": corner.name,
        "units": sizing["capbank"]["c11_units"],
        "capacitance_ff": capacitance * 1e15,
        "noise_uv": noise * 1e6,
        "kt_c_uv": expected * 1e6,
        "ratio": ratio,
        "within": abs(ratio - 1) <= KTC_BOUND,
    }
