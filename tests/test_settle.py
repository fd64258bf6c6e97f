import math
import shutil

import pytest

from arctrim import ROOT, benches, settle
from arctrim.ngspice import Result

LOAD_F = 45e-15
OPERATING_POINT = {
    "settle_gm_p": 70e-6, "settle_gm_n": 80e-6, "settle_gds_p": 0.5e-6, "settle_gds_n": 0.6e-6,
    "settle_cgg_p": 75e-15, "settle_cgg_n": 20e-15, "settle_cgso_p": 3e-15, "settle_cgso_n": 2e-15,
    "settle_cgdo_p": 3e-15, "settle_cgdo_n": 2e-15, "settle_capbd_p": 6e-15, "settle_capbd_n": 1e-15,
}
CAPACITORS = {"c11": 20e-15, "c12": 75e-15, "cref": 10e-15}

# the amp bench's code at tt_27, which the settle bench must pick too
CODE = 102


def hand():
    return settle.hand_tau(OPERATING_POINT, CAPACITORS, LOAD_F)


def garbled_copies(table, name):
    for value in (None, float("nan"), "fast", [1e-6, 2e-6]):
        copy = dict(table)
        if value is None:
            del copy[name]
        else:
            copy[name] = value
        yield copy


# hand time constant

def test_hand_tau_on_made_up_numbers():
    # fF over uS is ns: C_f = 75 + 5, C_s = 30, C_in = 100, C_own = 7 + 5, gm = 150
    estimate = hand()
    assert estimate["beta"] == pytest.approx(80 / 210)
    assert estimate["c_out_ff"] == pytest.approx(45 + 12 + 80 * 130 / 210)
    assert estimate["tau_ns"] == pytest.approx((57 + 80 * 130 / 210) / (150 * 80 / 210))
    assert estimate["naive_beta"] == pytest.approx(80 / 110)
    assert estimate["naive_ugf_mhz"] == pytest.approx(150e-6 / (2 * math.pi * 57e-15) / 1e6)
    assert estimate["naive_tau_ns"] == pytest.approx(57 / (150 * 80 / 110))
    assert (estimate["c_in_ff"], estimate["c_own_ff"], estimate["c_f_ff"], estimate["c_s_ff"]) == pytest.approx(
        (100, 12, 80, 30))


@pytest.mark.parametrize("end, step, inside", [(0, -1e-3, False), (0, 1e-3, True), (1, -1e-3, True),
                                               (1, 1e-3, False)])
def test_just_past_the_bound_either_side(end, step, inside):
    estimate = hand()
    ratio, passed = settle.tau_ratio(estimate["tau_ns"] * settle.TAU_BOUND[end] * (1 + step), estimate)
    assert passed is inside
    assert ratio == pytest.approx(settle.TAU_BOUND[end] * (1 + step))


# the least and greatest bench over hand ratio of the schematic, run hand-2026-12-22-2312-settle
@pytest.mark.parametrize("measured", [1.528, 1.931])
def test_a_factor_of_two_fails(measured):
    estimate = hand()
    bench = estimate["tau_ns"] * measured
    assert settle.tau_ratio(bench, estimate)[1]
    for factor in (2, 0.5):
        assert not settle.tau_ratio(bench, dict(estimate, tau_ns=estimate["tau_ns"] * factor))[1]


@pytest.mark.parametrize("measured", [1.528, 1.931])
def test_a_beta_without_the_gate_fails(measured):
    estimate = hand()
    bench = estimate["tau_ns"] * measured
    wrong = estimate["c_out_ff"] / (estimate["gm_us"] * estimate["naive_beta"])
    assert not settle.tau_ratio(bench, dict(estimate, tau_ns=wrong))[1]


@pytest.mark.parametrize("name", [name for name in OPERATING_POINT if "gds" not in name])
def test_missing_or_garbled_operating_point_fails(name):
    for figures in garbled_copies(OPERATING_POINT, name):
        with pytest.raises(settle.SettleError, match=f"figure {name} is (missing|garbled)"):
            settle.hand_tau(figures, CAPACITORS, LOAD_F)


@pytest.mark.parametrize("name", list(CAPACITORS))
def test_missing_or_garbled_capacitor_fails(name):
    for capacitors in garbled_copies(CAPACITORS, name):
        with pytest.raises(settle.SettleError, match=f"figure {name} is (missing|garbled)"):
            settle.hand_tau(OPERATING_POINT, capacitors, LOAD_F)


@pytest.mark.parametrize("load", [None, float("nan"), "45f"])
def test_garbled_load_fails(load):
    with pytest.raises(settle.SettleError, match="load_f"):
        settle.hand_tau(OPERATING_POINT, CAPACITORS, load)


@pytest.mark.parametrize("key, value", [("settle_gm_n", -100e-6), ("settle_capbd_p", -20e-15)])
def test_impossible_operating_point_fails(key, value):
    with pytest.raises(settle.SettleError, match="out of range"):
        settle.hand_tau(dict(OPERATING_POINT, **{key: value}), CAPACITORS, LOAD_F)


@pytest.mark.parametrize("bench", [None, float("nan"), "3 ns", -2.0])
def test_garbled_bench_tau_fails(bench):
    with pytest.raises(settle.SettleError):
        settle.tau_ratio(bench, hand())


# records of a run

def settle_figures():
    figures = {"code": float(CODE), "trim_ok": 1.0, **OPERATING_POINT}
    figures.update({f"settle_{name}_f": value for name, value in CAPACITORS.items()})
    for edge, sign in (("rise", -1), ("fall", 1)):
        figures.update({f"settle_step_v_{edge}": 0.149 * sign, f"settle_ideal_v_{edge}": 0.162 * sign,
                        f"settle_tau_ns_{edge}": 3.0, f"settle_half_pct_{edge}": -1.4,
                        f"settle_period_pct_{edge}": -0.9, f"settle_final_pct_{edge}": 8.0})
    return figures


def test_records_take_each_edge():
    rise, fall = settle.records(Result("settle", "tt_27", settle_figures()), "pytest", "schematic")
    assert (rise.edge, rise.step_v, fall.edge, fall.step_v) == ("rise", -0.149, "fall", 0.149)
    assert rise.code == CODE and rise.capacitors_f == CAPACITORS and rise.operating_point == OPERATING_POINT


@pytest.mark.parametrize("name", ["settle_tau_ns_fall", "settle_final_pct_rise", "settle_c12_f", "code"])
def test_records_refuse_a_missing_or_garbled_figure(name):
    for figures in garbled_copies(settle_figures(), name):
        with pytest.raises(settle.SettleError, match=name):
            settle.records(Result("settle", "tt_27", figures), "pytest", "extracted")


def test_records_refuse_a_failed_trim():
    with pytest.raises(settle.SettleError, match="trim_ok"):
        settle.records(Result("settle", "tt_27", dict(settle_figures(), trim_ok=0.0)), "pytest", "schematic")


# swing parser

@pytest.mark.parametrize("crossings", [[1.45, 0.32], [0.32, 1.45]])
def test_swing_range_in_either_order(crossings):
    assert settle.swing_range(0.68, crossings) == (0.32, 1.45)


@pytest.mark.parametrize("crossings", [[1.45, 0.32, 0.30, 1.50], [0.30, 1.50, 1.45, 0.32]])
def test_swing_range_takes_the_crossings_next_to_the_rest_level(crossings):
    assert settle.swing_range(0.68, crossings) == (0.32, 1.45)


@pytest.mark.parametrize("crossings", [[0.32, 0.25], [1.45, 1.5], []])
def test_swing_range_needs_a_crossing_on_each_side(crossings):
    with pytest.raises(settle.SettleError):
        settle.swing_range(0.68, crossings)


@pytest.mark.parametrize("crossings", [[None, 1.45], [0.32, float("nan")], [0.32, "1.45"], None, 0.32])
def test_swing_range_refuses_garbled_crossings(crossings):
    with pytest.raises(settle.SettleError):
        settle.swing_range(0.68, crossings)


@pytest.mark.parametrize("rest", [None, float("nan"), "0.68"])
def test_swing_range_refuses_a_garbled_rest_level(rest):
    with pytest.raises(settle.SettleError, match="swing_rest_v"):
        settle.swing_range(rest, [0.32, 1.45])


def test_swing_record_refuses_a_gain_under_the_minimum():
    figures = {"code": 102.0, "swing_rest_v": 0.68, "swing_gain_db": 37.9, "swing_cross_first": 1.45,
               "swing_cross_last": 0.32, "swing_top_v": 1.66, "swing_bottom_v": 0.04}
    with pytest.raises(settle.SettleError, match="37.90 dB"):
        settle.swing_record(Result("swing", "tt_27", figures), "pytest", 38)
    record = settle.swing_record(Result("swing", "tt_27", dict(figures, swing_gain_db=38.1)), "pytest", 38)
    assert (record.low_v, record.high_v) == (0.32, 1.45)


# kT/C

def test_kt_c_ratio():
    expected, ratio = settle.kt_c_ratio(450e-6, 20e-15, 27)
    assert expected == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 20e-15))
    assert ratio == pytest.approx(450e-6 / expected)


@pytest.mark.parametrize("noise, capacitance", [(None, 20e-15), (float("nan"), 20e-15), (450e-6, "20f"),
                                                (450e-6, 0.0)])
def test_kt_c_ratio_refuses_garbled_figures(noise, capacitance):
    with pytest.raises(settle.SettleError):
        settle.kt_c_ratio(noise, capacitance, 27)


@pytest.mark.parametrize("units", [0, 2.5, "2", True])
def test_kt_c_refuses_a_garbled_unit_count(units):
    with pytest.raises(settle.SettleError, match="whole number"):
        settle.kt_c(units=units, run="pytest")


# extraction

def test_extracted_cell_needs_signoff(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(settle.SettleError, match="signoff is not on the PATH"):
        settle.extracted_cell(tmp_path)


def test_extracted_cell_needs_the_gds(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: f"/usr/bin/{name}")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/idsm.toml").write_text((ROOT / "signoff/idsm.toml").read_text())
    with pytest.raises(settle.SettleError, match="no build/gds/sbamp.gds"):
        settle.extracted_cell(tmp_path)


# ngspice at tt 27 C

@pytest.fixture
def tree(tmp_path):
    for name in ("design", "signoff", "specs", "templates"):
        (tmp_path / name).symlink_to(ROOT / name)
    return tmp_path


def test_settle_tau_against_hand_at_tt_27(tree):
    records = settle.settle(("tt_27",), run="pytest", root=tree)
    assert [(record.corner, record.edge, record.code) for record in records] == [("tt_27", "rise", CODE),
                                                                                 ("tt_27", "fall", CODE)]
    for record in records:
        estimate = settle.hand_tau(record.operating_point, record.capacitors_f, LOAD_F)
        ratio, passed = settle.tau_ratio(record.tau_ns, estimate)
        assert passed, f"{record.edge}: bench {record.tau_ns:.2f} ns over hand {estimate['tau_ns']:.2f} ns is {ratio:.2f}"
        assert record.step_v * record.ideal_v > 0


def test_kt_c_at_tt_27(tree):
    found = settle.kt_c(run="pytest", root=tree)
    assert found["within"], found
    assert abs(found["ratio"] - 1) <= settle.KTC_BOUND


def test_swing_gain_against_the_amp_bench_at_tt_27(tree):
    # A second simulation of the swing deck's derivative: its greatest gain must be the amp bench's
    # AC gain of INV2 at 1 kHz at the same code. A 1 mV step is coarse for the edges but fine here.
    from arctrim import ngspice, spec, sweep
    from arctrim.netlist import load_sizing

    found = settle.swing(("tt_27",), run="pytest", root=tree, step_mv=1.0)
    sizing = load_sizing(ROOT / "design/sizing.toml")
    inputs = spec.load_inputs(ROOT / "specs/idsm.toml")
    corner = spec.load_limits().corner("tt_27")
    amp = sweep.run_corners("amp", sweep.deck("amp", sizing, inputs, tree), [corner], ["gain_db", "code"],
                            "pytest-amp", sweep.schematic(sizing, tree), tree)[0]
    assert found[0].code == amp.figures["code"] == CODE
    # the amp bench prints INV1's gain first and INV2's second
    assert abs(found[0].gain_db - amp.values("gain_db")[1]) < 0.5
    assert found[0].low_v < found[0].rest_v < found[0].high_v


def test_settle_figures_hold_at_half_the_time_step(tree):
    # the bench's tmax must be fine enough that halving it moves no figure by 1% of its value
    coarse = settle.settle(("tt_27",), run="pytest-coarse", root=tree)
    fine = settle.settle(("tt_27",), run="pytest-fine", root=tree, max_step_ps=benches.SETTLE_MAX_STEP_PS / 2)
    for first, second in zip(coarse, fine):
        for name in ("step_v", "tau_ns", "half_pct", "period_pct", "final_pct"):
            assert getattr(second, name) == pytest.approx(getattr(first, name), rel=0.01), (first.edge, name)
