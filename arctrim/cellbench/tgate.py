"""On-resistance and injected charge of the transmission gate over the signal range, at every corner."""

import math
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, hand, netlist, run_name, spec, sweep

EPSILON_OX = 3.9 * 8.854187817e-12

# oxide thickness of the kit's model cards in m, as ngspice's showmod prints them at tt
TOXE_M = {"nfet_01v8": 4.148e-9, "pfet_01v8": 4.23e-9}

# Sheet resistance of the source and drain in Ohm a square, from the same cards. The op's gds
# leaves it out, and at the minimum size it is about 6% of the on-resistance.
RSH_OHM = {"nfet_01v8": 655.643, "pfet_01v8": 1918.76}

# the on-resistance's steps and the charge's levels, in parts of VDD across the signal range
RATIO_STEP = 0.005
CHARGE_LEVELS = 9

# charge transients, each device's edge in a window of its own
TIMING = {"n_edge_ns": 1, "p_edge_ns": 4, "edge_ps": 100, "n_from_ns": 0.5, "p_from_ns": 3.5, "stop_ns": 7,
          "step_ps": 2}
TOLERANCES = "reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-20"

# The fast tau of the committed lvt sbamp's integrator at tt 27 C (doc/study.md, Settling). A
# switch's RC must stay within a tenth of it.
FAST_TAU_S = 6.05e-9
RC_SHARE = 0.1

# The yield and swing studies take a die's offset up to 5 LSB, so a switch's charge on C11 must
# stay within it.
OFFSET_LSB = 5

# each use with the capacitor that it switches (doc/budget.md, Clock and switch drivers)
USES = (
    ("C11 sampling and transfer", "c11"),
    ("reference precharge and polarity", "cref"),
    ("C12 and C22 connections", "c12"),
    ("C21 sampling and transfer", "c21"),
    ("S1 and S2", "c22"),
)

# hand figures against the bench at tt 27 C and VCM, as (least, greatest) ratios
GDS_BOUND = (0.99, 1.01)
CHARGE_BOUND = (0.8, 1.1)
HAND_CORNER = "tt_27"

SIDES = (("n", "EN falls"), ("p", "ENB rises"))
OPERATING = ("gds", "vth", "cgdo")


class TgateError(ValueError):
    pass


def levels(low, high, count):
    return [low + (high - low) * index / (count - 1) for index in range(count)]


def ron_ratios(sizing):
    bias = sizing["bias"]
    count = round((bias["vrefp_ratio"] - bias["vrefn_ratio"]) / RATIO_STEP)
    return levels(bias["vrefn_ratio"], bias["vrefp_ratio"], count + 1)


def charge_ratios(sizing):
    bias = sizing["bias"]
    return levels(bias["vrefn_ratio"], bias["vrefp_ratio"], CHARGE_LEVELS)


def devices(sizing):
    table = sizing.get("tgate")
    if not isinstance(table, dict):
        raise TgateError("design/sizing.toml has no table [tgate]")
    found = {}
    for side, _ in SIDES:
        for key in ("device", "w", "l"):
            if f"{side}_{key}" not in table:
                raise TgateError(f"design/sizing.toml has no size tgate.{side}_{key}")
        found[side] = (table[f"{side}_device"], table[f"{side}_w"], table[f"{side}_l"])
    return found


def probes(sizing):
    names = []
    for side, (device, _, _) in devices(sizing).items():
        names += [(f"op_ron_{quantity}_{side}", f"@m.xr.xm{side}.msky130_fd_pr__{device}[{quantity}]")
                  for quantity in ("gds", "nrs", "nrd")]
        names += [(f"op_charge_{quantity}_{side}", f"@m.xq.xm{side}.msky130_fd_pr__{device}[{quantity}]")
                  for quantity in ("vth", "cgdo")]
    return names


def figures(sizing):
    names = [name for name, _ in probes(sizing)]
    names += [f"ron_{index}" for index in range(len(ron_ratios(sizing)))]
    for index in range(len(charge_ratios(sizing))):
        names += [f"charge_{side}_{index}" for side, _ in SIDES]
    return names


def context(sizing, inputs):
    bias = sizing["bias"]
    return {
        "vcm_ratio": f"{bias['vcm_ratio']:g}",
        "low_ratio": f"{bias['vrefn_ratio']:g}",
        "high_ratio": f"{bias['vrefp_ratio']:g}",
        "ratio_step": f"{RATIO_STEP / 5:g}",
        "ron_ratios": [f"{ratio:.6g}" for ratio in ron_ratios(sizing)],
        "charge_ratios": [f"{ratio:.6g}" for ratio in charge_ratios(sizing)],
        "probes": probes(sizing),
        "tolerances": TOLERANCES,
        **TIMING,
    }


@dataclass(frozen=True)
class Corner:
    name: str
    ron_ohm: tuple
    charge_c: tuple
    operating: dict

    def worst_resistance(self, ratios):
        index = max(range(len(self.ron_ohm)), key=lambda at: (self.ron_ohm[at], -at))
        return self.ron_ohm[index], ratios[index]

    def largest_charge(self, ratios):
        totals = [sum(pair) for pair in self.charge_c]
        index = max(range(len(totals)), key=lambda at: (abs(totals[at]), -at))
        return totals[index], ratios[index]


def read(result, sizing):
    """One corner's figures, each a finite number."""
    values = result.figures

    def get(name):
        try:
            return spec.figure(values, name, TgateError)
        except TgateError as error:
            raise TgateError(f"tgate bench at {result.corner}: {error}") from None

    ron = tuple(get(f"ron_{index}") for index in range(len(ron_ratios(sizing))))
    for index, value in enumerate(ron):
        if not value > 0:
            raise TgateError(f"tgate bench at {result.corner}: figure ron_{index} must be above zero, not {value!r}")
    charge = tuple((get(f"charge_n_{index}"), get(f"charge_p_{index}")) for index in range(len(charge_ratios(sizing))))
    operating = {name: get(name) for name, _ in probes(sizing)}
    return Corner(result.corner, ron, charge, operating)


def channel_charge(device, width_um, length_um, overdrive_v):
    """Inversion charge of a device in C, from its drawn size and its oxide."""
    if device not in TOXE_M:
        raise TgateError(f"design/sizing.toml: tgate's {device} has no oxide thickness for the hand charge, "
                         f"arctrim knows {', '.join(TOXE_M)}")
    return EPSILON_OX / TOXE_M[device] * width_um * length_um * 1e-12 * max(overdrive_v, 0.0)


def hand_charge(corner, sizing, vdd, level_v):
    """Half of each device's channel charge and its overlap's C V at one level, with the sign of the
    charge that lands on B: electrons from the nfet as EN falls, holes from the pfet as ENB rises."""
    found = {}
    for side, (device, width, length) in devices(sizing).items():
        threshold = abs(corner.operating[f"op_charge_vth_{side}"])
        overlap = corner.operating[f"op_charge_cgdo_{side}"]
        overdrive = vdd - level_v - threshold if side == "n" else level_v - threshold
        sign = -1 if side == "n" else 1
        found[side] = sign * (channel_charge(device, width, length, overdrive) / 2 + overlap * vdd)
    return found


def hand_resistance(corner, sizing):
    """Each device's 1/gds in series with its source and drain squares, the two in parallel."""
    conductance = 0.0
    for side, (device, _, _) in devices(sizing).items():
        if device not in RSH_OHM:
            raise TgateError(f"design/sizing.toml: tgate's {device} has no sheet resistance for the hand "
                             f"on-resistance, arctrim knows {', '.join(RSH_OHM)}")
        operating = corner.operating
        squares = operating[f"op_ron_nrs_{side}"] + operating[f"op_ron_nrd_{side}"]
        conductance += 1 / (1 / operating[f"op_ron_gds_{side}"] + RSH_OHM[device] * squares)
    return 1 / conductance


def within(ratio, bound):
    return math.isfinite(ratio) and bound[0] <= ratio <= bound[1]


def hand_check(corner, sizing, vdd):
    """Lines of the hand comparison at VCM, and a miss for each ratio outside its bound."""
    vcm_ratio = sizing["bias"]["vcm_ratio"]
    ratios = ron_ratios(sizing)
    levels_ = charge_ratios(sizing)
    ron_index = min(range(len(ratios)), key=lambda at: abs(ratios[at] - vcm_ratio))
    charge_index = min(range(len(levels_)), key=lambda at: abs(levels_[at] - vcm_ratio))
    if abs(ratios[ron_index] - vcm_ratio) > 1e-9 or abs(levels_[charge_index] - vcm_ratio) > 1e-9:
        raise TgateError(f"design/sizing.toml: bias.vcm_ratio {vcm_ratio:g} is not a point of the tgate bench's "
                         f"range, so the hand figures have no bench figure to meet")

    lines, misses = [], []
    bench_ron = corner.ron_ohm[ron_index]
    hand_ron = hand_resistance(corner, sizing)
    ratio = hand_ron / bench_ron
    lines.append(f"on-resistance at VCM: bench {bench_ron / 1e3:.3f} kOhm, 1/gds with the diffusion's squares "
                 f"{hand_ron / 1e3:.3f} kOhm, hand/bench {ratio:.4f}, bound {GDS_BOUND[0]:g} to "
                 f"{GDS_BOUND[1]:g}")
    if not within(ratio, GDS_BOUND):
        misses.append(f"on-resistance at VCM by 1/gds and the diffusion is {ratio:.4f} of the bench at {corner.name}, "
                      f"outside {GDS_BOUND[0]:g} to {GDS_BOUND[1]:g}")

    hands = hand_charge(corner, sizing, vdd, vcm_ratio * vdd)
    for (side, edge), bench_charge in zip(SIDES, corner.charge_c[charge_index]):
        ratio = hands[side] / bench_charge if bench_charge else math.nan
        lines.append(f"charge of the {side}fet at VCM as {edge}: bench {bench_charge * 1e15:+.4f} fC, half the channel "
                     f"and the overlap's C V {hands[side] * 1e15:+.4f} fC, hand/bench {ratio:.3f}, bound "
                     f"{CHARGE_BOUND[0]:g} to {CHARGE_BOUND[1]:g}")
        if not within(ratio, CHARGE_BOUND):
            misses.append(f"charge of the {side}fet at VCM by hand is {ratio:.3f} of the bench at {corner.name}, "
                          f"outside {CHARGE_BOUND[0]:g} to {CHARGE_BOUND[1]:g}")
    return lines, misses


def aims(sizing, inputs):
    """The greatest on-resistance that each use takes, and the largest charge on C11."""
    capacitors = hand.capacitors(sizing)
    resistance = {use: RC_SHARE * FAST_TAU_S / getattr(capacitors, name) for use, name in USES}
    bias = sizing["bias"]
    lsb_v = (bias["vrefp_ratio"] - bias["vrefn_ratio"]) * inputs.supply.vdd / 2 ** inputs.converter.bits
    return resistance, OFFSET_LSB * lsb_v * capacitors.c11


def judge(corners, sizing, inputs):
    """Lines of the worst figures against their aims, and a miss for each aim that is missed."""
    ratios, levels_ = ron_ratios(sizing), charge_ratios(sizing)
    vdd = inputs.supply.vdd
    worst = max(corners, key=lambda corner: (corner.worst_resistance(ratios)[0], corner.name))
    largest = max(corners, key=lambda corner: (abs(corner.largest_charge(levels_)[0]), corner.name))
    resistance, ratio_r = worst.worst_resistance(ratios)
    charge, ratio_q = largest.largest_charge(levels_)
    resistance_aims, charge_aim = aims(sizing, inputs)

    lines = [f"worst on-resistance {resistance / 1e3:.2f} kOhm at {worst.name}, {ratio_r * vdd:.3f} V "
             f"({ratio_r:.3f} VDD)",
             f"largest injected charge {charge * 1e15:+.4f} fC at {largest.name}, {ratio_q * vdd:.3f} V "
             f"({ratio_q:.3f} VDD), aim {charge_aim * 1e15:.4f} fC ({OFFSET_LSB} LSB on C11)"]
    misses = []
    capacitors = hand.capacitors(sizing)
    for use, name in USES:
        aim = resistance_aims[use]
        rc = resistance * getattr(capacitors, name)
        lines.append(f"{use}: RC {rc * 1e9:.3f} ns on {getattr(capacitors, name) * 1e15:.1f} fF, aim "
                     f"{aim / 1e3:.2f} kOhm ({RC_SHARE * FAST_TAU_S * 1e9:.3f} ns)")
        if resistance > aim:
            misses.append(f"{use}: on-resistance {resistance / 1e3:.2f} kOhm at {worst.name}, "
                          f"{ratio_r * vdd:.3f} V, over the aim of {aim / 1e3:.2f} kOhm")
    if abs(charge) > charge_aim:
        misses.append(f"injected charge {charge * 1e15:+.4f} fC at {largest.name}, {ratio_q * vdd:.3f} V, over the "
                      f"aim of {charge_aim * 1e15:.4f} fC")
    return lines, misses


def table(corners, sizing, vdd):
    ratios, levels_ = ron_ratios(sizing), charge_ratios(sizing)
    lines = ["| corner | worst on-resistance kOhm | at V | largest injected charge fC | at V |",
             "|---|---|---|---|---|"]
    for corner in corners:
        resistance, ratio_r = corner.worst_resistance(ratios)
        charge, ratio_q = corner.largest_charge(levels_)
        lines.append(f"| {corner.name} | {resistance / 1e3:.2f} | {ratio_r * vdd:.3f} | {charge * 1e15:+.4f} "
                     f"| {ratio_q * vdd:.3f} |")
    return lines


def bench(run=None, root=ROOT):
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    devices(sizing)
    aims(sizing, inputs)
    corners = {corner.name: corner for corner in limits.corners}
    if HAND_CORNER not in corners:
        raise TgateError(f"signoff/idsm.limits.toml has no corner {HAND_CORNER} for the tgate hand figures")
    for corner in limits.corners:
        if abs(corner.vdd - inputs.supply.vdd) > 1e-9:
            raise TgateError(f"signoff/idsm.limits.toml: corner {corner.name} is at {corner.vdd:g} V, but the tgate "
                             f"aims are taken at supply.vdd {inputs.supply.vdd:g} V")

    run = run or run_name("cell-tgate")
    text = netlist.render_bench("tgate", sizing, inputs, root, **context(sizing, inputs))
    cell = netlist.render_cell("tgate", sizing, "numbers", root)
    results = sweep.run_corners("tgate", text, limits.corners, figures(sizing), run, cell, root)
    records = [read(result, sizing) for result in results]

    vdd = inputs.supply.vdd
    print(f"tgate, run {run}, signal range {sizing['bias']['vrefn_ratio'] * vdd:.3f} to "
          f"{sizing['bias']['vrefp_ratio'] * vdd:.3f} V")
    print("\n".join(table(records, sizing, vdd)))
    hand_lines, misses = hand_check(next(record for record in records if record.name == HAND_CORNER), sizing, vdd)
    judged, missed = judge(records, sizing, inputs)
    print("\n".join(hand_lines + judged))
    return misses + missed
