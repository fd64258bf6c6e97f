"""Settling of one integrator around INV2, the output swing of INV2 and the kT/C noise of the sampling switch."""

import math
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, benches, kit, netlist, ngspice, run_name, spec, sweep

EDGES = ("rise", "fall")
SIDES = ("p", "n")
CAPACITORS = ("c11", "c12", "cref")
TRIM = ["code", "trim_ok"]
SETTLE_FIGURES = [f"settle_{figure}_{edge}" for edge in EDGES for figure in benches.SETTLE_FIGURES]
CAPACITOR_FIGURES = [f"settle_{name}_f" for name in CAPACITORS]
OP_FIGURES = [f"settle_{quantity}_{side}" for side in SIDES for quantity in benches.INV2_QUANTITIES]

# Bench tau over hand tau on the schematic, as (lowest, highest). The hand figure holds VSP and VSN
# still, but near the closed loop's pole (10 to 100 MHz) INV1 takes up part of INV2's current change
# through them. The bench also times tau from the rest level, which the output first leaves the wrong
# way by about 45% of its move through C12, and that alone stretches one pole by 1.4. The large step
# speeds the class-AB inverter up again, and the kit's MiM model has no series resistance to add. The
# schematic gave 1.53 to 1.93 at tt 27, sf -40 and ff 85 C (run hand-2026-12-22-2312-settle of
# arctrim hand), and a factor of 2 either way or a beta without INV2's gate falls outside.
TAU_BOUND = (1.4, 2.2)

# Integrated switch noise over sqrt(kT/C), either way. A switch in triode at Vds = 0 has 4kT/R of
# channel noise, which integrates to kT/C whatever R is, so the bound leaves room for the kit's noise
# model alone (0.95 at tt 27 C, run hand-2026-12-22-2312-ktc of arctrim hand).
KTC_BOUND = 0.10
KTC_FREQUENCIES = (1.0, 1e13)
KTC_PROBE_HZ = 1e6

SIGNOFF_CONFIG = "signoff/idsm.toml"
EXTRACT_TIMEOUT = 600


class SettleError(ValueError):
    pass


def figure(figures, name):
    return spec.figure(figures, name, SettleError)


def read_project(root, sizing=None):
    """The limits, the inputs and the committed sizing, or the sizing given (a variant laid over it)."""
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    if sizing is None:
        sizing = netlist.load_sizing(Path(root, "design/sizing.toml"))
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

def hand_tau(figures, capacitors_f, load_f):
    """Single-pole time constant of the integrator from INV2's operating point, and the naive figure."""
    gm = sum(figure(figures, f"settle_gm_{side}") for side in SIDES)
    gate = sum(figure(figures, f"settle_{quantity}_{side}") for quantity in ("cgg", "cgso") for side in SIDES)
    overlap = sum(figure(figures, f"settle_cgdo_{side}") for side in SIDES)
    junction = sum(figure(figures, f"settle_capbd_{side}") for side in SIDES)
    c11, c12, cref = (figure(capacitors_f, name) for name in CAPACITORS)
    load = figure({"load_f": load_f}, "load_f")
    if gm <= 0 or gate <= 0 or overlap < 0 or junction < 0 or min(c11, c12, cref, load) <= 0:
        raise SettleError(f"operating point or capacitors out of range: gm {gm}, C_in {gate}, cgdo {overlap}, "
                          f"capbd {junction}, C11 {c11}, C12 {c12}, cref {cref}, C_L {load}")

    # C_own keeps cgdo as the hand check's UGF does, so C_out counts it twice (about 5 of 106 fF)
    own = junction + overlap
    feedback = c12 + overlap
    sampling = c11 + cref
    beta = feedback / (feedback + sampling + gate)
    output = load + own + feedback * (sampling + gate) / (feedback + sampling + gate)
    tau = output / (gm * beta)

    beta0 = feedback / (feedback + sampling)
    ugf = gm / (2 * math.pi * (load + own))
    naive = 1 / (2 * math.pi * ugf * beta0)
    return {
        "tau_ns": tau * 1e9,
        "gm_us": gm * 1e6,
        "beta": beta,
        "c_out_ff": output * 1e15,
        "c_load_ff": load * 1e15,
        "c_own_ff": own * 1e15,
        "c_f_ff": feedback * 1e15,
        "c_s_ff": sampling * 1e15,
        "c_in_ff": gate * 1e15,
        "naive_tau_ns": naive * 1e9,
        "naive_ugf_mhz": ugf / 1e6,
        "naive_beta": beta0,
    }


def tau_ratio(bench_tau_ns, hand):
    """Bench tau over hand tau, and whether it lies within TAU_BOUND."""
    bench = figure({"bench_tau_ns": bench_tau_ns}, "bench_tau_ns")
    estimate = figure(hand, "tau_ns")
    if bench <= 0 or estimate <= 0:
        raise SettleError(f"time constants out of range: bench {bench} ns, hand {estimate} ns")
    ratio = bench / estimate
    return ratio, TAU_BOUND[0] <= ratio <= TAU_BOUND[1]


# settle bench

@dataclass(frozen=True)
class Settling:
    run: str
    corner: str
    cell: str
    edge: str
    code: int
    step_v: float
    ideal_v: float
    tau_ns: float
    half_pct: float
    period_pct: float
    final_pct: float
    capacitors_f: dict
    operating_point: dict | None


def records(result, run, cell):
    """One record per edge from a settle run's figures."""
    figures = result.figures
    code = figure(figures, "code")
    if figure(figures, "trim_ok") != 1:
        raise SettleError(f"{result.corner}: the trim search did not bracket its target (trim_ok 0)")
    capacitors = {name: figure(figures, f"settle_{name}_f") for name in CAPACITORS}
    operating_point = {name: figure(figures, name) for name in OP_FIGURES} if cell == "schematic" else None
    out = []
    for edge in EDGES:
        values = {name: figure(figures, f"settle_{name}_{edge}") for name in benches.SETTLE_FIGURES}
        out.append(Settling(run, result.corner, cell, edge, int(code), capacitors_f=capacitors,
                            operating_point=operating_point, **values))
    return out


def extracted_cell(root=ROOT):
    """Runs signoff extract on sbamp's GDS and returns the extracted netlist."""
    root = Path(root)
    gds = root / "build/gds/sbamp.gds"
    if shutil.which("signoff") is None:
        raise SettleError("signoff is not on the PATH, so sbamp can't be extracted")
    if not (root / SIGNOFF_CONFIG).is_file():
        raise SettleError(f"there is no {SIGNOFF_CONFIG} to extract sbamp with")
    if not gds.is_file():
        raise SettleError("there is no build/gds/sbamp.gds to extract, run make views first")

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


def settle(corner_names=("tt_27", "sf_m40", "ff_85"), run=None, extracted=False, root=ROOT,
           max_step_ps=benches.SETTLE_MAX_STEP_PS, sizing=None):
    """Runs the settle bench at the corners and returns one Settling per corner and edge."""
    run = run or run_name("settle")
    if extracted and sizing is not None:
        raise SettleError("the extracted cell is the committed sizing's, so it takes no other sizing")
    limits, inputs, sizing = read_project(root, sizing)
    corners = corners_of(limits, corner_names)
    cell = extracted_cell(root) if extracted else sweep.schematic(sizing, root)

    # the extracted cell renumbers INV2's devices, so its deck goes without the @m prints
    context = benches.settle(sizing, inputs, probes=not extracted, max_step_ps=max_step_ps)
    text = netlist.render_bench("settle", sizing, inputs, root, **context)
    figures = TRIM + SETTLE_FIGURES + CAPACITOR_FIGURES + ([] if extracted else OP_FIGURES)
    results = sweep.run_corners("settle", text, corners, figures, run, cell, root)
    kind = "extracted" if extracted else "schematic"
    return [record for result in results for record in records(result, run, kind)]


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


def swing_range(rest_v, crossings):
    """The output levels next to the rest level, below and above it, where the gain falls through the minimum."""
    rest = figure({"swing_rest_v": rest_v}, "swing_rest_v")
    if not isinstance(crossings, (list, tuple)) or not crossings:
        raise SettleError(f"no crossing of the gain minimum to read: {crossings!r}")
    levels = [figure({"swing_cross_v": value}, "swing_cross_v") for value in crossings]
    below = [level for level in levels if level < rest]
    above = [level for level in levels if level > rest]
    if not below or not above:
        raise SettleError(f"the gain crosses its minimum at {levels} V, not on both sides of the rest level {rest} V")
    return max(below), min(above)


def swing_record(result, run, gain_min_db):
    figures = result.figures
    peak = figure(figures, "swing_gain_db")
    if peak < gain_min_db:
        raise SettleError(f"{result.corner}: INV2's gain peaks at {peak:.2f} dB, under the minimum of "
                          f"{gain_min_db:g} dB, so it has no swing range")
    rest = figure(figures, "swing_rest_v")
    low, high = swing_range(rest, [figures.get("swing_cross_first"), figures.get("swing_cross_last")])
    return Swing(run, result.corner, int(figure(figures, "code")), rest, low, high, peak,
                 figure(figures, "swing_top_v"), figure(figures, "swing_bottom_v"))


def swing(corner_names=None, run=None, root=ROOT, span=benches.SWING_SPAN, step_mv=benches.SWING_STEP_MV,
          sizing=None):
    """Output levels between which INV2's gain stays above the amp_gain row's minimum, per corner."""
    # The schematic is enough, because extraction adds only capacitance and the sweep is DC.
    run = run or run_name("swing")
    limits, inputs, sizing = read_project(root, sizing)
    corners = corners_of(limits, corner_names)
    gain_min = limits.spec("amp_gain").min
    text = netlist.render_bench("swing", sizing, inputs, root,
                                **benches.swing(sizing, inputs, span=span, step_mv=step_mv, gain_min_db=gain_min))
    figures = TRIM + ["swing_rest_v", "swing_gain_db", "swing_top_v", "swing_bottom_v"]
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
