"""The gm/ID starting point of sbamp: its bias, gain, UGF and current from the tables alone."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from arctrim import ROOT, gmid, handcheck, netlist, run_name, spec
from arctrim.study import variant_deck
from arctrim.sweep import run_corners

CORNERS = ("tt_27", "sf_m40", "ff_85")

# Nodes of INV2's instance in the amp bench, where INV2 amplifies and INV1 sets the bias.
NODES = {"vb": "xb.vb", "vsp": "xb.vsp", "vsn": "xb.vsn", "vtrip": "outb2"}
FIGURES = ["gain_db", "ugf_mhz", "idda_ua", "code", "start_own", *(f"start_{name}" for name in NODES)]

# The solver keeps VSP and VSN this many volts inside the inverters' VSB range of the tables.
MARGIN = 0.002


class StartError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    table: gmid.Table
    length: float
    fingers: int

    def current(self, vgs, vds, vsb=0.0):
        return current(self.table, self.length, vgs, vds, vsb) * self.fingers


def current(table, length, vgs, vds, vsb=0.0):
    """Current of one finger. Below the tables' least VDS the channel is taken as a resistor, so the
    current falls in proportion to VDS, because the legs sit deep in triode at the cold corners."""
    least = table.drains[0]
    if vds < least:
        return table.current(length, vgs, least, vsb) * max(vds, 0.0) / least
    return table.current(length, vgs, vds, vsb)


@dataclass(frozen=True)
class Amplifier:
    inv_n: Device
    inv_p: Device
    leg_n: Device
    leg_p: Device
    vdd: float
    vcm: float

    def currents(self, vb, vsp, vsn, vtrip):
        vdd, vcm = self.vdd, self.vcm
        return {
            "bias_n": self.inv_n.current(vcm - vsn, vb - vsn, vsn),
            "bias_p": self.inv_p.current(vsp - vcm, vsp - vb, vdd - vsp),
            "amp_n": self.inv_n.current(vtrip - vsn, vtrip - vsn, vsn),
            "amp_p": self.inv_p.current(vsp - vtrip, vsp - vtrip, vdd - vsp),
            "leg_n": self.leg_n.current(vb, vsn),
            "leg_p": self.leg_p.current(vdd - vb, vdd - vsp),
        }

    def residuals(self, voltages):
        flow = self.currents(*voltages)
        if min(flow.values()) <= 0:
            return np.full(4, 50.0)
        total = flow["bias_n"] + flow["amp_n"]
        return np.log([flow["bias_n"] / flow["bias_p"], flow["amp_n"] / flow["amp_p"], flow["leg_n"] / total,
                       flow["leg_p"] / total])

    def solve(self):
        """Bias point with INV1 at VCM setting VB and INV2 at its trip point, as in the amp bench."""
        vdd = self.vdd
        reach = min(self.inv_n.table.bulks[-1], self.inv_p.table.bulks[-1]) - MARGIN
        low = [0.05, vdd - reach, MARGIN, 0.1]
        high = [vdd - 0.05, vdd - MARGIN, reach, vdd - 0.1]
        start = [vdd / 2, vdd - 0.1, 0.05, self.vcm]
        fit = least_squares(self.residuals, start, bounds=(low, high), xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if not fit.success or np.max(np.abs(fit.fun)) > 1e-4:
            raise StartError(f"the bias point did not settle with VDD - VSP and VSN inside the tables' VSB of "
                             f"{MARGIN:g} to {reach:g} V: currents differ by up to "
                             f"{np.max(np.abs(fit.fun)) * 100:.1f}% at VB, VSP, VSN, trip = "
                             + ", ".join(f"{value:.3f}" for value in fit.x) + " V")
        return dict(zip(("vb", "vsp", "vsn", "vtrip"), map(float, fit.x)))

    def estimate(self, load_f, own_f=0.0):
        """Figures at the bias point. own_f is capacitance on the output besides the load, which
        gives a second UGF."""
        point = self.solve()
        vb, vsp, vsn, vtrip = point["vb"], point["vsp"], point["vsn"], point["vtrip"]
        flow = self.currents(vb, vsp, vsn, vtrip)
        gm_n = self.inv_n.table.lookup("gm_id", self.inv_n.length, vtrip - vsn, vtrip - vsn, vsn) * flow["amp_n"]
        gm_p = self.inv_p.table.lookup("gm_id", self.inv_p.length, vsp - vtrip, vsp - vtrip, self.vdd - vsp) \
            * flow["amp_p"]
        gds_n = gm_n / self.inv_n.table.lookup("gm_gds", self.inv_n.length, vtrip - vsn, vtrip - vsn, vsn)
        gds_p = gm_p / self.inv_p.table.lookup("gm_gds", self.inv_p.length, vsp - vtrip, vsp - vtrip,
                                               self.vdd - vsp)
        gm = gm_n + gm_p
        return {
            **point,
            "idda_ua": (flow["bias_n"] + flow["amp_n"]) * 1e6,
            "gain_db": 20 * math.log10(gm / (gds_n + gds_p)),
            "ugf_mhz": gm / (2 * math.pi * load_f) / 1e6,
            "ugf_own_mhz": gm / (2 * math.pi * (load_f + own_f)) / 1e6,
            "own_ff": own_f * 1e15,
        }


ROLES = ("inv_n", "inv_p", "leg_n", "leg_p")


def sbamp_sizes(sizing):
    """The [sbamp] and [bias] tables of the sizing, refused where a size that the estimate needs is missing."""
    table = sizing.get("sbamp")
    bias = sizing.get("bias")
    if not isinstance(table, dict) or not isinstance(bias, dict):
        raise StartError("the sizing has no [sbamp] or [bias] table")
    missing = [key for key in ("trim_bits", "leg_base", "inv_n_fingers", "inv_p_fingers",
                                *(f"{role}_{part}" for role in ROLES for part in ("device", "w", "l")))
               if key not in table]
    if missing or "vcm_ratio" not in bias:
        raise StartError(f"the sizing has no size {'sbamp.' + missing[0] if missing else 'bias.vcm_ratio'}")
    return table, bias


def load_tables(sizing, corner_name, root=ROOT, grid=None):
    """The table of each role's device at the role's own width and one corner, each checked against the grid."""
    table, _ = sbamp_sizes(sizing)
    grid = grid or gmid.load_grid(root)
    loaded = {}
    tables = {}
    for role in ROLES:
        name, width = table[f"{role}_device"], table[f"{role}_w"]
        if name not in grid.widths:
            raise StartError(f"sbamp.{role}_device is {name}, which has no gm/ID table in {gmid.GRID}")
        try:
            width = grid.width(name, width)
        except gmid.GmidError:
            raise StartError(f"sbamp.{role}_w is {width:g} um, but the {name} tables hold W = "
                             f"{gmid.listed(grid.widths[name])} um only, so their gm/ID can't stand for it") from None
        if (name, width) not in loaded:
            loaded[name, width] = gmid.load(name, width, corner_name, root, grid=grid)
        tables[role] = loaded[name, width]
    return tables


def amplifier(sizing, tables, code, vdd):
    """sbamp of the sizing at one trim code, built from the tables of one corner."""
    table, bias = sbamp_sizes(sizing)
    bits = table["trim_bits"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 1 << 2 * bits:
        raise StartError(f"code {code!r} is not a trim word of {bits} bits a leg")
    code_p, code_n = code & ((1 << bits) - 1), code >> bits
    base = table["leg_base"]
    fingers = {"inv_n": table["inv_n_fingers"], "inv_p": table["inv_p_fingers"], "leg_n": base + code_n,
               "leg_p": base + code_p}
    devices = [Device(tables[role], table[f"{role}_l"], fingers[role]) for role in ROLES]
    return Amplifier(*devices, vdd, bias["vcm_ratio"] * vdd)


def number(figures, name, corner):
    value = figures.get(name)
    if isinstance(value, list):
        value = value[-1]
    if not spec.is_number(value) or not math.isfinite(value):
        raise StartError(f"the amp bench at {corner} gave no number for {name}: {value!r}")
    return float(value)


def ratios(estimate, simulated):
    """Estimate over simulation for the current, the UGF and the gain (as V/V)."""
    out = {}
    for name in ("idda_ua", "ugf_mhz", "ugf_own_mhz", "gain_db"):
        measured = simulated.get("ugf_mhz" if name == "ugf_own_mhz" else name)
        for source, value in (("estimate", estimate.get(name)), ("simulation", measured)):
            if not spec.is_number(value) or not math.isfinite(value):
                raise StartError(f"{name}: the {source} is {value!r}, not a number")
        if name == "gain_db":
            out[name] = 10 ** ((estimate[name] - measured) / 20)
        else:
            if measured <= 0:
                raise StartError(f"{name}: the simulation gives {measured:g}, so no ratio can be taken")
            out[name] = estimate[name] / measured
    return out


# Estimate over bench, as (lowest, highest), with INV2's own capacitance in the UGF. The current
# and the gain come from ID/W and gm/gds, which gmid-check holds to 1% and 2% at the check point.
# The estimate takes VSP and VSN as still, while at the UGF the output current moves them and slows
# the bench, so the UGF ratio sits above 1 and grows with the current (1.12 at ff 85 C in run
# start-2026-12-23-0514).
BOUNDS = {"idda_ua": (0.97, 1.03), "gain_db": (0.97, 1.03), "ugf_own_mhz": (0.97, 1.15)}


def judge(found, bounds=BOUNDS):
    """Names of the bounded ratios outside their bounds, the furthest out first."""
    out = {}
    for name, (low, high) in bounds.items():
        value = found.get(name)
        if not spec.is_number(value) or not math.isfinite(value):
            raise StartError(f"the {name} ratio is {value!r}, not a number")
        if not low <= value <= high:
            out[name] = max(low / value, value / high)
    return sorted(out, key=out.get, reverse=True)


def verdict(misses, bounds=BOUNDS):
    """One line naming each ratio outside its bound, from [(corner, name, value)]."""
    return ", and ".join(f"the {name} ratio at {corner} is {value:.3f}, outside {bounds[name][0]:.2f} to "
                         f"{bounds[name][1]:.2f}" for corner, name, value in misses)


def start(run=None, root=ROOT, corner_names=CORNERS, grid=None):
    """Runs the amp bench at the corners, estimates each from the tables at its held code, and prints both.

    Every input, the tables included, is read before the bench runs. Returns the rows and the ratios
    outside their bounds as (corner, name, value).
    """
    run = run or run_name("start")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    corners = [limits.corner(name) for name in corner_names]
    grid = grid or gmid.load_grid(root)
    tables = {corner.name: load_tables(sizing, corner.name, root, grid) for corner in corners}

    # INV2's own drain junctions and gate-drain overlaps, which the tables do not hold
    own = " + ".join(f"@m.{device}[{quantity}]" for device in handcheck.devices(sizing).values()
                     for quantity in ("capbd", "cgdo"))
    extra = [f"let start_own = {own}", 'echo "start_own = $&start_own"']
    for name, node in NODES.items():
        extra += [f"let start_{name} = v({node})", f'echo "start_{name} = $&start_{name}"']
    text, cell = variant_deck(sizing, inputs, root)
    text = handcheck.after_held_current(text, extra)
    results = run_corners("start", text, corners, FIGURES, run, cell, root)

    rows = []
    for corner, result in zip(corners, results):
        figures = result.figures
        code = int(number(figures, "code", corner.name))
        simulated = {name: number(figures, name, corner.name) for name in ("gain_db", "ugf_mhz", "idda_ua")}
        simulated.update({name: number(figures, f"start_{name}", corner.name) for name in NODES})
        own = number(figures, "start_own", corner.name)
        estimate = amplifier(sizing, tables[corner.name], code, corner.vdd).estimate(inputs.amplifier.load_f, own)
        rows.append((corner.name, code, estimate, simulated, ratios(estimate, simulated)))
    misses = [(name, key, found[key]) for name, _, _, _, found in rows for key in judge(found)]

    print(f"{run}: sbamp from the gm/ID tables against the amp bench (schematic, INV2 amplifying, code held "
          f"from 27 C)")
    print("| corner | code | I(VDDA) uA | gain dB | UGF MHz | VB V | VSP V | VSN V | trip V | own fF | ratio I "
          "| ratio UGF | ratio UGF with own | ratio gain |")
    print("|---" * 14 + "|")
    for name, code, estimate, simulated, found in rows:
        def pair(key, form):
            return f"{estimate[key]:{form}} / {simulated[key]:{form}}"
        print(f"| {name} | {code} | {pair('idda_ua', '.2f')} | {pair('gain_db', '.1f')} | {pair('ugf_mhz', '.0f')} "
              f"| {pair('vb', '.3f')} | {pair('vsp', '.3f')} | {pair('vsn', '.3f')} | {pair('vtrip', '.3f')} "
              f"| {estimate['own_ff']:.1f} | {found['idda_ua']:.3f} | {found['ugf_mhz']:.3f} "
              f"| {found['ugf_own_mhz']:.3f} | {found['gain_db']:.3f} |")
    print(f"{run}: bounds of the ratios, " + ", ".join(f"{name} {low:.2f} to {high:.2f}"
                                                      for name, (low, high) in BOUNDS.items()))
    return rows, misses
