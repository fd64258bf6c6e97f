import math
from pathlib import Path

import pytest

from arctrim import ROOT, cli, handcheck, netlist, settle, spec
from arctrim.sweep import deck
from test_hand_step import OP

# INV1's role switches, on while INV2 amplifies
SWITCHES = {"settle_r1in_gds": 60e-6, "settle_r1ip_gds": 40e-6, "settle_r1on_gds": 60e-6, "settle_r1op_gds": 40e-6}

LOAD_F = 45e-15
OPERATING_POINT = {
    "hand_gm_p": 70e-6, "hand_gm_n": 80e-6, "hand_gds_p": 0.5e-6, "hand_gds_n": 0.5e-6,
    "hand_capbd_p": 5e-15, "hand_capbd_n": 1e-15, "hand_cgdo_p": 3e-15, "hand_cgdo_n": 1e-15,
    "hand_cgso_p": 3e-15, "hand_cgso_n": 1e-15, "hand_cgg_p": 75e-15, "hand_cgg_n": 20e-15,
    **OP, **SWITCHES,
}
BOUNDS = {"gain": handcheck.GAIN_BOUND, "UGF": handcheck.UGF_BOUND, "gate capacitance": handcheck.GATE_BOUND}


def figures(gain=1.0, ugf=1.0, gate=1.1):
    """An operating point with its AC figures at the given ratios to the hand figures."""
    estimate = handcheck.hand(OPERATING_POINT, LOAD_F)
    return dict(OPERATING_POINT,
                gain_inv2=estimate["gain_db"] + 20 * math.log10(gain),
                ugf_inv2=settle.open_loop_ugf(OPERATING_POINT, LOAD_F) * ugf,
                gate_ac=95e-15 * gate)


def verdicts(values, load_f=LOAD_F):
    return {comparison.name: comparison.passed for comparison in handcheck.compare(values, load_f)}


def ratio_of(name, ratio):
    keyword = {"gain": "gain", "UGF": "ugf", "gate capacitance": "gate"}[name]
    return {keyword: ratio}


def inputs_and_sizing():
    return spec.load_inputs(Path(ROOT, "specs/idsm.toml")), netlist.load_sizing(Path(ROOT, "design/sizing.toml"))


# hand figures

def test_hand_figures():
    estimate = handcheck.hand(OPERATING_POINT, LOAD_F)
    assert estimate["gain_db"] == pytest.approx(20 * math.log10(150))
    assert estimate["ugf_load_mhz"] == pytest.approx(150e-6 / (2 * math.pi * 45e-15) / 1e6)
    assert estimate["ugf_mhz"] == pytest.approx(150e-6 / (2 * math.pi * 55e-15) / 1e6)
    assert estimate["own_ff"] == pytest.approx(10)


@pytest.mark.parametrize("key, value", [("hand_gm_p", -200e-6), ("hand_gds_n", -0.5e-6), ("hand_capbd_p", -20e-15)])
def test_hand_refuses_an_impossible_operating_point(key, value):
    with pytest.raises(handcheck.HandCheckError, match="out of range"):
        handcheck.hand(dict(OPERATING_POINT, **{key: value}), LOAD_F)


# bounds

def test_figures_inside_every_bound_pass():
    assert verdicts(figures()) == {"gain": True, "UGF": True, "gate capacitance": True}


# each bound, 0.1% inside and 0.1% outside, the others held inside
@pytest.mark.parametrize("name", BOUNDS)
@pytest.mark.parametrize("end, step, inside", [
    (0, -1e-3, False), (0, 1e-3, True), (1, -1e-3, True), (1, 1e-3, False)])
def test_just_past_each_bound(name, end, step, inside):
    ratio = BOUNDS[name][end] * (1 + step)
    assert verdicts(figures(**ratio_of(name, ratio))) == {**{other: True for other in BOUNDS}, name: inside}


@pytest.mark.parametrize("name", BOUNDS)
@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_factor_of_two_fails(name, ratio):
    assert verdicts(figures(**ratio_of(name, ratio)))[name] is False


@pytest.mark.parametrize("name", ["hand_gm_n", "hand_cgdo_p", "hand_cgso_n", "hand_cgg_n", "gain_inv2", "ugf_inv2",
                                  "gate_ac", "settle_r1on_gds", "settle_r1ip_gds", "settle_leg_gm_p"])
@pytest.mark.parametrize("value", [None, float("nan"), [1e-6, 2e-6], "high"])
def test_missing_or_garbled_figure_fails(figures_with, name, value):
    with pytest.raises(handcheck.HandCheckError, match=f"figure {name} is (missing|garbled)"):
        handcheck.compare(figures_with(figures(), name, value), LOAD_F)


def test_model_ugf_against_the_amp_bench_by_hand():
    # With the switches shorted, INV1's gate on VCM and its drain on VB, the model must come near the
    # single pole of INV2's gm into the load and its own output capacitance, and the switches slow it.
    shorted = dict(OPERATING_POINT, **{name: 1.0 for name in SWITCHES})
    pole = handcheck.hand(OPERATING_POINT, LOAD_F)["ugf_mhz"] * 1e6
    assert settle.open_loop_ugf(shorted, LOAD_F) == pytest.approx(pole, rel=0.25)
    assert settle.open_loop_ugf(OPERATING_POINT, LOAD_F) < settle.open_loop_ugf(shorted, LOAD_F)


def test_switch_that_does_not_conduct_fails():
    with pytest.raises(handcheck.HandCheckError, match="role switch r1i conducts"):
        handcheck.compare(dict(figures(), settle_r1in_gds=0.0, settle_r1ip_gds=0.0), LOAD_F)


def test_zero_gate_capacitance_fails():
    with pytest.raises(handcheck.HandCheckError, match="cgg"):
        handcheck.compare(dict(figures(), hand_cgg_p=0.0, hand_cgg_n=0.0), LOAD_F)


def test_line_names_bound_and_verdict():
    comparisons = handcheck.compare(figures(ugf=0.5), LOAD_F)
    lines = [comparison.line() for comparison in comparisons]
    assert lines[0].startswith("gain: ") and lines[0].endswith(", bound 0.99 to 1.01, pass")
    assert lines[1].startswith("UGF: ") and lines[1].endswith(", bound 0.97 to 1.03, FAIL")
    assert handcheck.verdict([comparisons[1]]) == "UGF ratio 0.500 is outside 0.97 to 1.03"


# the step's exit

def test_step_fails_with_one_line(monkeypatch, capsys):
    outside = [comparison for comparison in handcheck.compare(figures(ugf=0.45), LOAD_F)
               if not comparison.passed]
    monkeypatch.setattr(handcheck, "hand_check", lambda run=None: outside)
    assert cli.main(["hand-check"]) == 1
    assert capsys.readouterr().err == "arctrim hand-check: UGF ratio 0.450 is outside 0.97 to 1.03\n"


def test_step_fails_on_a_garbled_figure(monkeypatch, capsys):
    def garbled(run=None):
        return handcheck.compare(dict(figures(), gain_inv2=None), LOAD_F)
    monkeypatch.setattr(handcheck, "hand_check", garbled)
    assert cli.main(["hand-check"]) == 1
    assert capsys.readouterr().err == "arctrim hand-check: figure gain_inv2 is missing\n"


# deck and devices

def test_probes_follow_the_sizing():
    inputs, sizing = inputs_and_sizing()
    sizing["sbamp"].update(inv_p_device="pfet_01v8_lvt", inv_n_device="nfet_01v8_lvt")
    lines = handcheck.probe_deck(deck("amp", sizing, inputs), sizing).split("\n")
    place = lines.index(handcheck.ANCHOR) + 1
    assert lines[place] == "let hand_gm_p = @m.xb.xm2p.msky130_fd_pr__pfet_01v8_lvt[gm]"
    assert lines[place + 1] == 'echo "hand_gm_p = $&hand_gm_p"'
    assert "let hand_cgg_n = @m.xb.xm2n.msky130_fd_pr__nfet_01v8_lvt[cgg]" in lines


@pytest.mark.parametrize("text", ["* amp\nop\n.end\n", f'* amp\n{handcheck.ANCHOR}\n{handcheck.ANCHOR}\n.end\n'])
def test_deck_without_one_anchor_fails(text):
    _, sizing = inputs_and_sizing()
    with pytest.raises(handcheck.HandCheckError, match="idda_ua"):
        handcheck.probe_deck(text, sizing)


def test_sizing_without_a_device_fails():
    _, sizing = inputs_and_sizing()
    del sizing["sbamp"]["inv_n_device"]
    with pytest.raises(handcheck.HandCheckError, match="sbamp.inv_n_device"):
        handcheck.devices(sizing)


def test_cell_without_inv2_fails(tmp_path):
    with pytest.raises(handcheck.HandCheckError, match="XM2P and XM2N"):
        handcheck.gate_by_ac("* cell\n.subckt sbamp A B\n.ends\n", figures(), None, tmp_path)


# ngspice at tt 27 C

def test_hand_check_passes_in_ngspice(tmp_path, capsys):
    assert handcheck.hand_check(run="pytest", folder=tmp_path) == []
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "hand check at tt_27, INV2 amplifying, run pytest"
    assert [line.split(":")[0] for line in lines[2:]] == ["gain", "UGF", "gate capacitance"]
    assert all(line.endswith(", pass") for line in lines[2:])


def test_second_load_fails_the_ugf_bound(tmp_path):
    inputs, sizing = inputs_and_sizing()
    limits = spec.load_limits(Path(ROOT, "signoff/idsm.limits.toml"))
    load = f"CLb outb2 0 {inputs.amplifier.load_f * 1e15:g}f"
    text = deck("amp", sizing, inputs)
    assert text.count(load + "\n") == 1
    text = handcheck.probe_deck(text.replace(load + "\n", f"{load}\n{load.replace('CLb', 'CLb2')}\n"), sizing)
    cell = netlist.render_cell("sbamp", sizing, "numbers")
    values = handcheck.measure(text, cell, limits.corner("tt_27"), tmp_path, handcheck.model_figures(sizing))
    assert verdicts(values, inputs.amplifier.load_f) == {"gain": True, "UGF": False, "gate capacitance": True}
