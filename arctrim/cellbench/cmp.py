"""Bench of the clocked comparator: decision time, offset over mismatch samples, noise and the hold."""

import math
import re
import statistics
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from arctrim import ROOT, benches, kit, netlist, ngspice, run_name, spec
from arctrim.cellbench import CellBenchError
from arctrim.handcheck import Comparison
from arctrim.sweep import workers

CELL = "cmp"
HAND_CORNER = "tt_27"
SEEDS = tuple(range(1, 41))

# The bench's strobe is high for half a period less the non-overlap gap of 1 ns, longer than idsm's,
# so that a slow decision is timed in full.
GAP_NS = 1.0
# In idsm the latch resets where PHI2D falls, before S2 and sbamp's R2I and R2O open on PHI2DD and
# before S22 and S1 close on PHI1, so a decision must be over within the strobe. The clkgen bench and
# idsm's bench check at each corner they run that the strobe lasts this window.
HOLD_NS = 1.5
# idsm compares T22 with OUT2, which sbamp holds on VB until phi2dd. The bench takes VB from the
# cmp_vb deck, an sbamp trimmed at 27 C with the code held, as in idsm, at the same corner or sample.
# While idsm converts, OUT2 at every decision lies within CM_SPAN_V of that VB (its bench checks this),
# and the input where a decision is close lies a few tens of mV from OUT2. A pfet pair decides slowest
# at the top of the span.
CM_SPAN_V = (-0.1, 0.1)
# The yield study of the loop covers offsets of up to 5 LSB (doc/study.md, Required gain).
OFFSET_LIMIT_LSB = 5.0

TIMING = {"delay_ns": 5, "edge_ps": 50, "step_ps": 10}
OFFSET_RANGE_MV = 120
OFFSET_STEPS = 19
SPLIT_V = (0.05, 0.5)
NOISE_POINTS = 20
NOISE_TO_HZ = 1e11

# The split of 50 to 500 mV grows while both outputs are still above VDD - |Vtp|, so only the
# cross-coupled nfet regenerates there. The hand tau takes its gm at the metastable point, where its
# source sits on the inner node, and the common mode still falls in the transient.
TAU_BOUND = (0.8, 1.6)
# 40 samples give sigma within about 11% (one standard error), and the latch nfets, left out of the
# hand figure, add their own share.
SIGMA_BOUND = (0.75, 1.35)

PAIR = ("m3", "m5")
QUANTITIES = ("gm", "gds", "cgg", "capbd", "cgdo", "cdd")
DRAIN_DEVICES = ("m4", "m6", "m8")
GATE_DEVICES = ("m3", "m5", "spp", "spn")
DECISIONS = ("cmp_rise", "cmp_fall", "cmp_rise_low", "cmp_fall_low", "cmp_rise_high", "cmp_fall_high")
VB_FIGURES = ["code", "trim_ok", "cmp_vb_v"]
FIGURES = ["cmp_vdd", "cmp_fall_first", *DECISIONS, "cmp_rst_v", "cmp_release_v", "cmp_tau", "cmp_int", "cmp_idd_ua",
           "cmp_noise_uv", "cmp_offset_mv"]


class CmpError(CellBenchError):
    pass


def devices(sizing):
    """Kit device of each instance of the cell that the hand check reads."""
    table = sizing[CELL]
    return {"m1": table["input_p_device"], "m3": table["latch_p_device"], "m4": table["latch_p_device"],
            "m5": table["latch_n_device"], "m6": table["latch_n_device"], "m8": "nfet_01v8", "spp": "pfet_01v8",
            "spn": "nfet_01v8"}


def probes(sizing):
    names = devices(sizing)
    return [(f"cmp_{instance}_{quantity}", f"@m.xc.x{instance}.msky130_fd_pr__{names[instance]}[{quantity}]")
            for instance in names for quantity in QUANTITIES]


def timing(inputs):
    period = 1e9 / inputs.clock.fs_hz
    delay = TIMING["delay_ns"]
    edges = [delay + index * period for index in range(5)]
    strobe = period / 2 - GAP_NS
    return period, edges, strobe


def context(sizing, inputs):
    table = sizing[CELL]
    bias = sizing["bias"]
    vdd = inputs.supply.vdd
    lsb_ratio = (bias["vrefp_ratio"] - bias["vrefn_ratio"]) / 2 ** inputs.converter.bits
    period, edges, strobe = timing(inputs)
    # the input changes halfway through each reset, in LSB
    change = [edge - (period - strobe) / 2 for edge in edges[1:]]
    values = [-1, 1, -1, -1, -1]
    points = [f"0 {values[0]:g}"]
    for time, before, after in zip(change, values, values[1:]):
        points += [f"{time:g}n {before:g}", f"{time + 0.1:g}n {after:g}"]
    # RST at the start, then over the fourth decision, in parts of VDD
    rst_on, rst_off = change[2], change[3]
    rst = ["0 1", "2n 1", "2.1n 0", f"{rst_on:g}n 0", f"{rst_on + 0.1:g}n 1", f"{rst_off:g}n 1", f"{rst_off + 0.1:g}n 0"]
    return {
        "lsb_ratio": f"{lsb_ratio:.6g}",
        "lsb_v": f"{lsb_ratio * vdd:.6g}",
        "period_ns": f"{period:g}",
        "strobe_ns": f"{strobe:g}",
        "rst_pwl": " ".join(rst),
        "input_pwl": " ".join(points),
        "stop_ns": f"{edges[4] + period - 1:g}",
        "low_stop_ns": f"{edges[2] + period - 1:g}",
        "common_modes": [(name, f"{volts:g}") for name, volts in zip(("low", "high"), CM_SPAN_V)],
        "rst_check_ns": f"{edges[3] + strobe - 1:g}",
        "release_check_ns": f"{edges[4] + strobe - 1:g}",
        "second_edge_ns": f"{edges[1]:g}",
        "current_from_ns": f"{edges[1]:g}",
        "current_to_ns": f"{edges[3]:g}",
        "split_low": f"{SPLIT_V[0]:g}",
        "split_high": f"{SPLIT_V[1]:g}",
        "offset_range_mv": f"{OFFSET_RANGE_MV:g}",
        "offset_steps": OFFSET_STEPS,
        "offset_stop_ns": f"{edges[0] + strobe:g}",
        "offset_check_ns": f"{edges[0] + strobe - 1:g}",
        "noise_points": NOISE_POINTS,
        "noise_from_hz": f"{inputs.clock.fs_hz / inputs.clock.osr:g}",
        "noise_to_hz": f"{NOISE_TO_HZ:g}",
        "probes": probes(sizing),
        "pair": {"device": table["input_p_device"], "w": f"{table['input_p_w']:g}", "l": f"{table['input_p_l']:g}"},
        "tail": {"device": table["tail_p_device"], "w": f"{table['tail_p_w']:g}", "l": f"{table['tail_p_l']:g}"},
        **{key: f"{value:g}" for key, value in TIMING.items()},
    }


def figure(figures, name):
    return spec.figure(figures, name, CmpError)


def decision_ns(figures):
    """The slowest of the rising and the falling decision on one LSB, at VB and at both ends of CM_SPAN_V."""
    return max(figure(figures, name) for name in DECISIONS) * 1e9


def hand_tau(figures):
    """C/gm of the cross-coupled pair at the metastable point, C being every capacitance on one output."""
    gm = sum(figure(figures, f"cmp_{instance}_gm") for instance in PAIR)
    gds = sum(figure(figures, f"cmp_{instance}_gds") for instance in PAIR)
    drains = sum(figure(figures, f"cmp_{instance}_{quantity}") for instance in DRAIN_DEVICES
                 for quantity in ("capbd", "cgdo"))
    gates = sum(figure(figures, f"cmp_{instance}_cgg") for instance in GATE_DEVICES)
    if gm <= gds or drains <= 0 or gates <= 0:
        raise CmpError(f"metastable point out of range: gm {gm}, gds {gds}, drains {drains} F, gates {gates} F")
    return (drains + gates) / (gm - gds), drains + gates, gm - gds


def pelgrom_coefficient(device):
    """The kit's matching constant of one device's threshold, in V um."""
    path = kit.library().parent / "continuous/models_global.spice"
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    try:
        text = path.read_text()
    except OSError:
        raise CmpError(f"the kit has no $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice") from None
    match = re.search(rf"^\+\s*{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise CmpError(f"the kit's models_global.spice gives no {name}")
    return float(match[1])


# The kit scales the regular nfet's mismatch term by its geometry, and the pfets' and the lvt nfet's not
# at all (continuous/models_fet.spice of the kit).
GEOMETRY = {
    "nfet_01v8": lambda w, l: (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999),
    "nfet_01v8_lvt": lambda w, l: 1.0,
    "pfet_01v8": lambda w, l: 1.0,
    "pfet_01v8_lvt": lambda w, l: 1.0,
}


def device_sigma_mv(device, w, l, coefficient, role):
    if device not in GEOMETRY:
        raise CmpError(f"no mismatch geometry for {role} of {device}")
    return coefficient * GEOMETRY[device](w, l) / math.sqrt(w * l) * 1e3


def hand_sigma_mv(sizing, coefficients, gm_ratio):
    """The pair's threshold mismatch and the latch pfets', referred to the input by the ratio of their
    gm to the pair's, for the two sides. The latch pfets take the inner nodes' split to the outputs
    while the outputs are still below the nfets' threshold, so the latch nfets, which join later, are
    left out."""
    table = sizing[CELL]
    pair_coefficient, latch_coefficient = coefficients
    pair = device_sigma_mv(table["input_p_device"], table["input_p_w"], table["input_p_l"], pair_coefficient,
                           "an input pair")
    latch = device_sigma_mv(table["latch_p_device"], table["latch_p_w"], table["latch_p_l"], latch_coefficient,
                            "a latch pfet")
    if not gm_ratio > 0:
        raise CmpError(f"the latch pfet's gm over the pair's is {gm_ratio}, not a positive ratio")
    return math.sqrt(2 * (pair ** 2 + (latch * gm_ratio) ** 2))


def gm_ratio(figures):
    """gm of a latch pfet over gm of an input pfet at the metastable point."""
    pair = figure(figures, "cmp_m1_gm")
    if not pair > 0:
        raise CmpError(f"the input pair's gm at the metastable point is {pair}, not positive")
    return figure(figures, "cmp_m3_gm") / pair


def offsets(results):
    values = []
    for result in results:
        value = figure(result.figures, "cmp_offset_mv")
        if abs(value) >= 0.99 * OFFSET_RANGE_MV:
            raise CmpError(f"sample {result.corner}: offset {value:.3f} mV is at the edge of the "
                           f"{OFFSET_RANGE_MV:g} mV bisection")
        values.append(value)
    if len(values) < 2:
        raise CmpError("the offset needs at least two mismatch samples")
    return values


def slowest(corner_results):
    """The corner whose slowest decision is the slowest of all."""
    return max(corner_results, key=lambda result: decision_ns(result.figures))


def check_corner(result, limit_ns):
    """Misses of one corner: a trim search that did not bracket its target, a late or absent decision
    and a hold that RST can't force."""
    misses = []
    figures = result.figures
    if figure(figures, "trim_ok") != 1:
        misses.append(f"the trim search did not bracket its target at {result.corner}, so VB is not idsm's")
    vdd = figure(figures, "cmp_vdd")
    worst = decision_ns(figures)
    if worst > limit_ns:
        misses.append(f"decision {worst:.2f} ns at {result.corner} on 1 LSB, over the {limit_ns:g} ns that idsm "
                      f"holds the input")
    if figure(figures, "cmp_rst_v") < 0.9 * vdd:
        misses.append(f"RST does not force DOUT high at {result.corner} ({figure(figures, 'cmp_rst_v'):.3f} V)")
    if figure(figures, "cmp_release_v") > 0.1 * vdd:
        misses.append(f"DOUT stays high after RST at {result.corner} ({figure(figures, 'cmp_release_v'):.3f} V)")
    return misses


def judge(corner_results, sample_results, sizing, coefficients, limit_ns, lsb_mv):
    """Every miss of the corners, the offset and the hand comparisons, with the lines to print."""
    misses = []
    for result in corner_results:
        misses += check_corner(result, limit_ns)
    for result in sample_results:
        if figure(result.figures, "trim_ok") != 1:
            misses.append(f"the trim search did not bracket its target in sample {result.corner}, so VB is not idsm's")

    values = offsets(sample_results)
    worst = max(values, key=abs)
    sigma = statistics.stdev(values)
    limit_mv = OFFSET_LIMIT_LSB * lsb_mv
    if abs(worst) > limit_mv:
        misses.append(f"offset {worst:.3f} mV ({abs(worst) / lsb_mv:.2f} LSB) over {len(values)} samples, "
                      f"over the {OFFSET_LIMIT_LSB:g} LSB of {limit_mv:.3f} mV")

    hand = [result for result in corner_results if result.corner == HAND_CORNER]
    if not hand:
        raise CmpError(f"no run at {HAND_CORNER} for the hand comparison")
    tau, capacitance, gm = hand_tau(hand[0].figures)
    bench_tau = figure(hand[0].figures, "cmp_tau")
    ratio = gm_ratio(hand[0].figures)
    expected = hand_sigma_mv(sizing, coefficients, ratio)
    comparisons = [
        Comparison("regeneration tau", f"bench {bench_tau * 1e12:.0f} ps, C/gm {capacitance * 1e15:.2f} fF / "
                                       f"{gm * 1e6:.1f} uS = {tau * 1e12:.0f} ps, bench/hand {bench_tau / tau:.3f}",
                   bench_tau / tau, TAU_BOUND),
        Comparison("offset sigma", f"{len(values)} samples {sigma:.3f} mV, Pelgrom {coefficients[0] * 1e3:.3f} mV um "
                                   f"on the pair and {coefficients[1] * 1e3:.3f} mV um on the latch pfets through "
                                   f"their gm ratio {ratio:.3f} {expected:.3f} mV, samples/hand {sigma / expected:.3f}",
                   sigma / expected, SIGMA_BOUND),
    ]
    misses += [f"{comparison.name} ratio {comparison.ratio:.3f} is outside {comparison.bound_text()}"
               for comparison in comparisons if not comparison.passed]
    return misses, comparisons, {"worst_mv": worst, "sigma_mv": sigma, "mean_mv": statistics.mean(values)}


def vb_job(job):
    name, text, corner, folder, cells, seed = job
    return ngspice.run(name, text, corner, VB_FIGURES, header=[*kit.model_lines(corner, seed=seed), cells],
                       folder=folder)


def run_job(job):
    name, text, corner, folder, cell, seed, vb = job
    header = [*kit.model_lines(corner, seed=seed), cell, f".param vb={vb.figures['cmp_vb_v']:.9g}"]
    # a sample's offset can pass one LSB, so only its offset is asked of it
    may_fail = [] if seed is None else [name for name in FIGURES if name != "cmp_offset_mv"]
    result = ngspice.run(name, text, corner, FIGURES, may_fail=may_fail, header=header, folder=folder)
    result.figures.update({name: vb.figures[name] for name in VB_FIGURES})
    return result


def run_pool(function, jobs, run, what):
    results = {}
    pool = ProcessPoolExecutor(min(workers(), len(jobs)))
    try:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            print(f"{run}: {what} {len(results)} of {len(jobs)} done", flush=True)
    finally:
        pool.shutdown(cancel_futures=True)
    return [results[index] for index in range(len(jobs))]


def run_all(texts, cells, corners, sample_corner, seeds, run, root=ROOT):
    """VB, then the comparator at that VB, one ngspice each a corner and a sample, the samples named sNN
    after their seed."""
    vb_text, text = texts
    vb_cells, cell = cells
    base = Path(root, "build/runs", run)
    points = [(corner, f"{corner.name}", None) for corner in corners]
    points += [(sample_corner, f"{sample_corner.name}-s{seed:02d}", seed) for seed in seeds]
    vbs = run_pool(vb_job, [("cmp_vb", vb_text, corner, Path(base, f"cmp_vb-{label}"), vb_cells, seed)
                            for corner, label, seed in points], run, "cmp_vb")
    ordered = run_pool(run_job, [(CELL, text, corner, Path(base, f"{CELL}-{label}"), cell, seed, vb)
                                 for (corner, label, seed), vb in zip(points, vbs)], run, CELL)
    for result, seed in zip(ordered[len(corners):], seeds):
        result.corner = f"s{seed:02d}"
    return ordered[:len(corners)], ordered[len(corners):]


def table(corner_results):
    lines = ["| corner | VDD V | VB V | rise ns | fall ns | rise low ns | fall low ns | rise high ns | fall high ns | tau ps | "
             "window ns | noise uV | I(VDD) uA | RST V | released V |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in corner_results:
        f = result.figures
        lines.append(f"| {result.corner} | {figure(f, 'cmp_vdd'):.2f} | {figure(f, 'cmp_vb_v'):.3f} | "
                     f"{figure(f, 'cmp_rise') * 1e9:.2f} | "
                     f"{figure(f, 'cmp_fall') * 1e9:.2f} | {figure(f, 'cmp_rise_low') * 1e9:.2f} | "
                     f"{figure(f, 'cmp_fall_low') * 1e9:.2f} | {figure(f, 'cmp_rise_high') * 1e9:.2f} | "
                     f"{figure(f, 'cmp_fall_high') * 1e9:.2f} | "
                     f"{figure(f, 'cmp_tau') * 1e12:.0f} | {figure(f, 'cmp_int') * 1e9:.2f} | "
                     f"{figure(f, 'cmp_noise_uv'):.1f} | {figure(f, 'cmp_idd_ua'):.3f} | "
                     f"{figure(f, 'cmp_rst_v'):.3f} | {figure(f, 'cmp_release_v'):.3f} |")
    return lines


def bench(run=None, root=ROOT, corner_names=None, seeds=SEEDS):
    run = run or run_name("cell-cmp")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    if CELL not in sizing:
        raise CmpError("design/sizing.toml: no table [cmp]")
    # the crossings at another supply, the comparator having no resistor or capacitor of the passives' corners
    known = [*limits.corners, *(corner for corner in spec.load_crossings(Path(root, "signoff/crossings.toml"))
                                if corner.vdd != inputs.supply.vdd)]
    by_name = {corner.name: corner for corner in known}
    unknown = [name for name in corner_names or () if name not in by_name]
    if unknown:
        raise CmpError(f"no corner or crossing {', '.join(unknown)}")
    corners = [by_name[name] for name in corner_names] if corner_names else known
    if not any(corner.name == HAND_CORNER for corner in corners):
        raise CmpError(f"the corners must hold {HAND_CORNER} for the hand comparison")
    coefficients = (pelgrom_coefficient(sizing[CELL]["input_p_device"]),
                    pelgrom_coefficient(sizing[CELL]["latch_p_device"]))
    text = netlist.render_bench(CELL, sizing, inputs, root, **context(sizing, inputs))
    vb_text = netlist.render_bench("cmp_vb", sizing, inputs, root, **benches.cmp_vb(sizing, inputs))
    cell = netlist.render_cell(CELL, sizing, "numbers", root)
    vb_cells = netlist.render_cell("sbamp", sizing, "numbers", root)
    bias = sizing["bias"]
    lsb_mv = (bias["vrefp_ratio"] - bias["vrefn_ratio"]) * inputs.supply.vdd / 2 ** inputs.converter.bits * 1e3
    limit_ns = HOLD_NS

    corner_results, sample_results = run_all((vb_text, text), (vb_cells, cell), corners, limits.corner(HAND_CORNER),
                                             seeds, run, root)
    misses, comparisons, offset = judge(corner_results, sample_results, sizing, coefficients, limit_ns, lsb_mv)

    print(f"cmp bench, run {run}, 1 LSB = {lsb_mv:.3f} mV at {inputs.supply.vdd:g} V, decisions at VB and "
          f"{CM_SPAN_V[0] * 1e3:+.0f} and {CM_SPAN_V[1] * 1e3:+.0f} mV from it judged against the {limit_ns:g} ns that idsm holds the input")
    print("\n".join(table(corner_results)))
    slow = slowest(corner_results)
    print(f"slowest decision: {decision_ns(slow.figures):.2f} ns at {slow.corner}, against {limit_ns:g} ns")
    print(f"offset at {HAND_CORNER} over {len(sample_results)} samples: mean {offset['mean_mv']:.3f} mV, "
          f"sigma {offset['sigma_mv']:.3f} mV, worst {offset['worst_mv']:.3f} mV "
          f"({abs(offset['worst_mv']) / lsb_mv:.2f} LSB) against {OFFSET_LIMIT_LSB:g} LSB")
    for comparison in comparisons:
        print(comparison.line())
    return misses
