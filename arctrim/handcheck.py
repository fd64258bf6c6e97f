"""Hand check of the gain, UGF and gate capacitance of sbamp's amplifying inverter."""

import math
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, benches, kit, netlist, ngspice, run_name, settle, spec
from arctrim.sweep import deck

# AC over hand, as (lowest, highest)
# At 1 kHz the AC and the op linearise INV2 at the same point and nothing but the off role switches
# loads OUT2, so the gains agree to 1e-4. Keep the bound tight, because INV1 probed in error differs
# by only 1.5% (same current, drain on VB).
GAIN_BOUND = (0.99, 1.01)
# The hand UGF comes from the small-signal model of INV2, INV1, the legs and INV1's role switches
# (settle.open_loop_gain). The switches matter because INV1's gate and drain reach VCM and VB
# through them: with the lvt inverters' 164 fF of gate, leaving them out puts the hand UGF 28% high.
UGF_BOUND = (0.97, 1.03)
# The AC gate current also carries the gate-source and gate-drain overlaps, which cgg leaves out.
GATE_BOUND = (1.00, 1.20)

ANCHOR = 'echo "idda_ua = $&idda"'
SIDES = ("p", "n")
QUANTITIES = ["gm", "gds", "capbd", "cgdo", "cgso", "cgg"]
NODES = {"vin": "inb2", "vout": "outb2", "vsp": "xb.vsp", "vsn": "xb.vsn", "vdda": "vdda_b"}
FIGURES = [f"hand_{quantity}_{side}" for side in SIDES for quantity in QUANTITIES] + [f"hand_{name}" for name in NODES]


class HandCheckError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    name: str
    detail: str
    ratio: float
    bound: tuple[float, float]

    @property
    def passed(self):
        return self.bound[0] <= self.ratio <= self.bound[1]

    def bound_text(self):
        return f"{self.bound[0]:.2f} to {self.bound[1]:.2f}"

    def line(self):
        return f"{self.name}: {self.detail}, bound {self.bound_text()}, {'pass' if self.passed else 'FAIL'}"


def figure(figures, name):
    return spec.figure(figures, name, HandCheckError)


def devices(sizing):
    """@m names of INV2's pfet and nfet in the amp bench, each the kit's device inside its instance."""
    table = sizing.get("sbamp", {})
    names = {}
    for side in SIDES:
        key = f"inv_{side}_device"
        if key not in table:
            raise HandCheckError(f"design/sizing.toml has no size sbamp.{key}")
        names[side] = f"xb.xm2{side}.msky130_fd_pr__{table[key]}"
    return names


def model_figures(sizing):
    """Names of the small-signal figures of INV2, INV1 and the legs that the UGF model reads."""
    return [name for name, _ in model_probes(sizing)]


def model_probes(sizing):
    return benches.inv2_probes(sizing) + benches.source_probes(sizing) + benches.switch_probes()


def probe_deck(text, sizing):
    """The amp deck with INV2's operating point, and INV1's and the legs' for the model, printed
    after the held current."""
    probes = {f"hand_{quantity}_{side}": f"@m.{device}[{quantity}]"
              for side, device in devices(sizing).items() for quantity in QUANTITIES}
    probes.update({f"hand_{name}": f"v({node})" for name, node in NODES.items()})
    probes.update(model_probes(sizing))
    lines = []
    for name, value in probes.items():
        lines += [f"let {name} = {value}", f'echo "{name} = $&{name}"']
    return after_held_current(text, lines)


def after_held_current(text, lines):
    """The amp deck with control lines added right after it prints the held current."""
    deck_lines = text.split("\n")
    places = [index for index, line in enumerate(deck_lines) if line.strip() == ANCHOR]
    if not places:
        raise HandCheckError(f"the amp deck has no line '{ANCHOR}' to add the hand-check prints after")
    if len(places) > 1:
        raise HandCheckError(f"the amp deck holds the line '{ANCHOR}' {len(places)} times, "
                             f"so the hand-check prints have no single place")
    place = places[0] + 1
    return "\n".join(deck_lines[:place] + lines + deck_lines[place:])


def hand(figures, load_f):
    """Gain and UGF of the amplifying inverter from its operating point."""
    gm = figure(figures, "hand_gm_p") + figure(figures, "hand_gm_n")
    gds = figure(figures, "hand_gds_p") + figure(figures, "hand_gds_n")
    own = sum(figure(figures, f"hand_{quantity}_{side}") for quantity in ("capbd", "cgdo") for side in SIDES)
    if gm <= 0 or gds <= 0 or own < 0:
        raise HandCheckError(f"operating point out of range: gm {gm}, gds {gds}, own capacitance {own}")
    return {
        "gm_us": gm * 1e6,
        "gds_us": gds * 1e6,
        "gain_db": 20 * math.log10(gm / gds),
        "ugf_load_mhz": gm / (2 * math.pi * load_f) / 1e6,
        "ugf_mhz": gm / (2 * math.pi * (load_f + own)) / 1e6,
        "own_ff": own * 1e15,
    }


def compare(figures, load_f):
    estimate = hand(figures, load_f)
    gain = figure(figures, "gain_inv2")
    ugf = figure(figures, "ugf_inv2") / 1e6
    gate = (figure(figures, "hand_cgg_p") + figure(figures, "hand_cgg_n")) * 1e15
    overlaps = sum(figure(figures, f"hand_{quantity}_{side}") for quantity in ("cgdo", "cgso") for side in SIDES)
    gate_ac = figure(figures, "gate_ac") * 1e15
    if gate <= 0:
        raise HandCheckError(f"operating point out of range: cgg {gate} fF")

    gain_ratio = 10 ** ((gain - estimate["gain_db"]) / 20)
    try:
        model = settle.open_loop_ugf(figures, load_f) / 1e6
    except settle.SettleError as error:
        raise HandCheckError(str(error)) from None
    ugf_ratio = ugf / model
    return [
        Comparison("gain", f"hand {estimate['gain_db']:.2f} dB, AC {gain:.2f} dB, AC/hand {gain_ratio:.3f} in V/V",
                   gain_ratio, GAIN_BOUND),
        Comparison("UGF", f"hand {model:.0f} MHz from the model with VSP, VSN, VB and INV1's switches "
                          f"({estimate['ugf_mhz']:.0f} MHz with only the drain junctions and overlaps, "
                          f"{estimate['own_ff']:.1f} fF), AC {ugf:.0f} MHz, AC/hand {ugf_ratio:.3f}",
                   ugf_ratio, UGF_BOUND),
        Comparison("gate capacitance", f"op cgg {gate:.1f} fF with {overlaps * 1e15:.1f} fF of overlaps besides, "
                                       f"AC at the same bias {gate_ac:.1f} fF, "
                                       f"AC/cgg {gate_ac / gate:.3f}",
                   gate_ac / gate, GATE_BOUND),
    ]


def gate_by_ac(cell, figures, corner, folder):
    """Gate capacitance of INV2 in farads from the imaginary part of its gate current, as a second simulation."""
    instances = {}
    for line in cell.split("\n"):
        words = line.split()
        if words and words[0] in ("XM2P", "XM2N"):
            instances[words[0]] = " ".join(words[5:])
    if set(instances) != {"XM2P", "XM2N"}:
        raise HandCheckError("the sbamp netlist has no XM2P and XM2N to measure")
    bias = {name: figure(figures, f"hand_{name}") for name in NODES}
    text = "\n".join([
        "* gate capacitance of INV2 at its operating point",
        f"Vdda vdda 0 {bias['vdda']}",
        f"Vsp vsp 0 {bias['vsp']}",
        f"Vsn vsn 0 {bias['vsn']}",
        f"Vout out 0 {bias['vout']}",
        f"Vin in 0 dc {bias['vin']} ac 1",
        f"XM2P out in vsp vdda {instances['XM2P']}",
        f"XM2N out in vsn 0 {instances['XM2N']}",
        ".control",
        "ac lin 1 1e6 1e6",
        "let gate_ac = abs(imag(i(vin))) / (2 * pi * 1e6)",
        'echo "gate_ac = $&gate_ac"',
        ".endc",
        ".end",
    ]) + "\n"
    result = ngspice.run("gate", text, corner, ["gate_ac"], header=kit.model_lines(corner), folder=folder)
    return result.figures["gate_ac"]


def measure(text, cell, corner, folder, model=()):
    """Figures of the probed amp deck and of the gate deck at the same bias."""
    result = ngspice.run("hand", text, corner, FIGURES + list(model) + ["gain_inv2", "ugf_inv2"],
                         header=[*kit.model_lines(corner), cell], folder=Path(folder, corner.name))
    figures = dict(result.figures)
    figures["gate_ac"] = gate_by_ac(cell, figures, corner, Path(folder, f"{corner.name}-gate"))
    return figures


def hand_check(corner_name="tt_27", run=None, root=ROOT, folder=None):
    """Prints each comparison with its bound and returns those outside it."""
    run = run or run_name("hand-check")
    folder = folder or Path(root, "build/runs", run)
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    try:
        corner = limits.corner(corner_name)
    except KeyError:
        raise HandCheckError(f"signoff/idsm.limits.toml has no corner {corner_name}") from None

    cell = netlist.render_cell("sbamp", sizing, "numbers", root)
    text = probe_deck(deck("amp", sizing, inputs, root), sizing)
    figures = measure(text, cell, corner, folder, model_figures(sizing))
    comparisons = compare(figures, inputs.amplifier.load_f)
    estimate = hand(figures, inputs.amplifier.load_f)

    print(f"hand check at {corner.name}, INV2 amplifying, run {run}")
    print(f"operating point: gm {estimate['gm_us']:.1f} uS, gds {estimate['gds_us']:.3f} uS, "
          f"UGF with the {inputs.amplifier.load_f * 1e15:g} fF load alone {estimate['ugf_load_mhz']:.0f} MHz")
    for comparison in comparisons:
        print(comparison.line())
    return [comparison for comparison in comparisons if not comparison.passed]


def verdict(outside):
    return ", and ".join(f"{comparison.name} ratio {comparison.ratio:.3f} is outside {comparison.bound_text()}"
                         for comparison in outside)
