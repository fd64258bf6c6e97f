import math
import shutil

import numpy as np
import pytest

from arctrim import ROOT, benches, netlist, settle, spec
from arctrim.hand import unit_capacitance
from arctrim.ngspice import Result

# INV2, INV1 and the legs near tt 27 C with the code held, rounded
DEVICES = {
    ("", "p"): (6.93e-05, 4.82e-07, 1.7e-05, 7.46e-14, 1.73e-16, -5.94e-14, -2.13e-14, -7.34e-17, 2.67e-14, -3.19e-14,
                -1.2e-16, 4.01e-14, 2.96e-15, 2.91e-15, 5.63e-15, 8.71e-15),
    ("", "n"): (8.37e-05, 6.08e-07, 1.88e-05, 2.05e-14, 3.57e-17, -1.68e-14, -6.21e-15, -9.62e-18, 7.81e-15, -9.29e-15,
                -2.79e-17, 1.17e-14, 2.22e-15, 2.22e-15, 1.39e-15, 2.05e-15),
    ("inv1", "p"): (6.94e-05, 4.99e-07, 1.7e-05, 7.46e-14, 1.71e-16, -5.95e-14, -2.13e-14, -7.06e-17, 2.68e-14,
                    -3.19e-14, -1.19e-16, 4.01e-14, 2.96e-15, 2.94e-15, 5.84e-15, 8.71e-15),
    ("inv1", "n"): (8.37e-05, 5.74e-07, 1.88e-05, 2.05e-14, 3.87e-17, -1.68e-14, -6.2e-15, -1.37e-17, 7.81e-15,
                    -9.28e-15, -2.9e-17, 1.17e-14, 2.22e-15, 2.22e-15, 1.33e-15, 2.05e-15),
    ("leg", "p"): (2.13e-05, 3.99e-05, 2.87e-06, 8.37e-13, -2.62e-13, -5.81e-13, -3.92e-13, 2.95e-13, 2.11e-13,
                   -4.13e-13, 1.22e-13, 4.18e-13, 3e-16, 3e-16, 3.27e-15, 3.6e-15),
    ("leg", "n"): (2.65e-05, 0.000126, 6.05e-06, 8.24e-13, -3.7e-13, -4.19e-13, -4.06e-13, 3.85e-13, 1.1e-13,
                   -4.09e-13, 1.84e-13, 3.17e-13, 3.73e-15, 3.73e-15, 2.42e-15, 2.55e-15),
}


def name(device, quantity, side):
    return f"settle_{device}_{quantity}_{side}" if device else f"settle_{quantity}_{side}"


OPERATING_POINT = {name(device, quantity, side): value for (device, side), values in DEVICES.items()
                   for quantity, value in zip(benches.DEVICE_QUANTITIES, values)}
INV2 = {key: value for key, value in OPERATING_POINT.items() if key in settle.INV2_FIGURES}
CAPACITORS = {"c11": 18.49e-15, "cref": 9.245e-15, "c12": 184.9e-15, "c21": 73.96e-15}

# the amp bench's code at tt_27, which the settle bench must pick too
CODE = 136

# the least and greatest fitted over hand tau of the schematic, run hand-2026-12-23-0246 of arctrim hand
MEASURED = (0.970, 1.015)


def garbled_copies(table, key):
    for value in (None, float("nan"), "fast", [1e-6, 2e-6]):
        copy = dict(table)
        if value is None:
            del copy[key]
        else:
            copy[key] = value
        yield copy


def with_values(table, **values):
    return dict(table, **values)


# the held single pole

def test_held_tau_on_made_up_numbers():
    # fF over uS is ns: C_f = 75 + 5, C_s = 30, C_in = 100, C_t = 27, junctions 7, gm = 150
    figures = {"settle_gm_p": 70e-6, "settle_gm_n": 80e-6, "settle_cgg_p": 75e-15, "settle_cgg_n": 20e-15,
               "settle_cgso_p": 3e-15, "settle_cgso_n": 2e-15, "settle_cgdo_p": 3e-15, "settle_cgdo_n": 2e-15,
               "settle_capbd_p": 6e-15, "settle_capbd_n": 1e-15, "settle_cdg_p": -20e-15, "settle_cdg_n": -7e-15}
    capacitors = {"c11": 20e-15, "cref": 10e-15, "c12": 75e-15, "c21": 45e-15}
    estimate = settle.held_tau(figures, capacitors)
    assert estimate["beta"] == pytest.approx(80 / 210)
    assert estimate["c_out_ff"] == pytest.approx(45 + 7 + 80 * (130 - 27) / 210)
    assert estimate["tau_ns"] == pytest.approx((52 + 80 * 103 / 210) / (150 * 80 / 210))
    assert estimate["naive_beta"] == pytest.approx(80 / 110)
    assert estimate["naive_ugf_mhz"] == pytest.approx(150e-6 / (2 * math.pi * 57e-15) / 1e6)
    assert estimate["naive_tau_ns"] == pytest.approx(57 / (150 * 80 / 110))
    assert (estimate["c_in_ff"], estimate["c_own_ff"], estimate["c_f_ff"], estimate["c_s_ff"], estimate["c_t_ff"],
            estimate["c_load_ff"]) == pytest.approx((100, 7, 80, 30, 27, 45))


@pytest.mark.parametrize("key", ["settle_gm_p", "settle_cgg_n", "settle_cgso_p", "settle_cgdo_n", "settle_capbd_p",
                                 "settle_cdg_n"])
def test_held_tau_refuses_a_missing_or_garbled_figure(key):
    for figures in garbled_copies(INV2, key):
        with pytest.raises(settle.SettleError, match=f"figure {key} is (missing|garbled)"):
            settle.held_tau(figures, CAPACITORS)


@pytest.mark.parametrize("key", list(CAPACITORS))
def test_missing_or_garbled_capacitor_fails(key):
    for capacitors in garbled_copies(CAPACITORS, key):
        with pytest.raises(settle.SettleError, match=f"figure {key} is (missing|garbled)"):
            settle.hand_tau(OPERATING_POINT, capacitors)


@pytest.mark.parametrize("key, value", [("settle_gm_n", -100e-6), ("settle_capbd_p", -20e-15)])
def test_impossible_operating_point_fails(key, value):
    with pytest.raises(settle.SettleError, match="out of range"):
        settle.held_tau(with_values(INV2, **{key: value}), CAPACITORS)


def test_a_capacitor_of_zero_fails():
    with pytest.raises(settle.SettleError, match="capacitors out of range"):
        settle.hand_tau(OPERATING_POINT, dict(CAPACITORS, c21=0.0))


# the small-signal model

def held_sources(figures):
    """The operating point with VSP and VSN held by the legs, no charge on them, and VB on a slow RC
    that the legs do not feed back."""
    out = dict(figures)
    for side in settle.SIDES:
        for device in ("", "inv1", "leg"):
            for quantity in ("cgs", "cds", "csg", "csd", "css", "cgso", "capbs", "cdd", "cgd"):
                out[name(device, quantity, side)] = 0.0
        out[name("leg", "gds", side)] = 1.0
        out[name("", "gds", side)] = 1e-12
        out[name("leg", "cgg", side)] = 0.5e-12
        out[name("leg", "cdg", side)] = 0.0
        out[name("leg", "gm", side)] = 0.0
        out[name("inv1", "gds", side)] = 0.5e-6
        for device in ("inv1", "leg"):
            out[name(device, "cgdo", side)] = 0.0
            out[name(device, "capbd", side)] = 0.0
    return out


def test_the_model_with_its_sources_held_is_the_single_pole():
    figures = held_sources(OPERATING_POINT)
    estimate = settle.hand_tau(figures, CAPACITORS)
    assert estimate["tau_ns"] == pytest.approx(estimate["held_tau_ns"], rel=1e-3)
    # VB's 1 pF on INV1's two drains of 0.5 uS each
    assert estimate["tail_tau_ns"] == pytest.approx(1e-12 / 1e-6 * 1e9, rel=1e-3)


def test_without_charge_on_the_sources_the_model_degenerates_gm():
    figures = held_sources(OPERATING_POINT)
    for side in settle.SIDES:
        figures[name("leg", "gds", side)] = OPERATING_POINT[name("leg", "gds", side)]
    estimate = settle.hand_tau(figures, CAPACITORS)
    degenerated = estimate["held_tau_ns"] * estimate["gm_us"] / estimate["degenerated_gm_us"]
    assert estimate["degenerated_gm_us"] < 0.7 * estimate["gm_us"]
    assert estimate["tau_ns"] == pytest.approx(degenerated, rel=2e-3)


def test_degenerated_gm_on_made_up_numbers():
    figures = dict(OPERATING_POINT)
    for side, (leg, inv1, inv2) in (("p", (40e-6, 90e-6, 80e-6)), ("n", (120e-6, 100e-6, 100e-6))):
        for device, total in (("leg", leg), ("inv1", inv1), ("", inv2)):
            figures.update({name(device, "gm", side): total - 2e-6, name(device, "gmbs", side): 1e-6,
                            name(device, "gds", side): 1e-6})
        figures[name("leg", "gds", side)] = leg
    expected = 78e-6 * 130 / 210 + 98e-6 * 220 / 320
    assert settle.degenerated_gm(figures) == pytest.approx(expected)


def test_the_model_at_tt_27_lies_between_held_and_degenerated():
    estimate = settle.hand_tau(OPERATING_POINT, CAPACITORS)
    assert estimate["held_tau_ns"] < estimate["tau_ns"] < estimate["tail_tau_ns"]
    assert estimate["tau_ns"] > estimate["held_tau_ns"] * estimate["gm_us"] / estimate["degenerated_gm_us"]


@pytest.mark.parametrize("key", ["settle_inv1_gm_p", "settle_leg_gds_n", "settle_leg_cdd_p", "settle_css_n"])
def test_missing_or_garbled_source_figure_fails(key):
    for figures in garbled_copies(OPERATING_POINT, key):
        with pytest.raises(settle.SettleError, match=f"figure {key} is (missing|garbled)"):
            settle.hand_tau(figures, CAPACITORS)


def test_a_growing_mode_fails():
    figures = with_values(OPERATING_POINT, settle_leg_gds_p=-1e-3, settle_leg_gds_n=-1e-3)
    with pytest.raises(settle.SettleError, match="grows"):
        settle.hand_tau(figures, CAPACITORS)


# the bound

def hand():
    return settle.hand_tau(OPERATING_POINT, CAPACITORS)


@pytest.mark.parametrize("bound", [settle.TAU_BOUND, settle.HELD_BOUND])
@pytest.mark.parametrize("end, step, inside", [(0, -1e-3, False), (0, 1e-3, True), (1, -1e-3, True),
                                               (1, 1e-3, False)])
def test_just_past_the_bound_either_side(bound, end, step, inside):
    estimate = hand()
    ratio, passed = settle.tau_ratio(estimate["tau_ns"] * bound[end] * (1 + step), estimate, bound)
    assert passed is inside
    assert ratio == pytest.approx(bound[end] * (1 + step))


@pytest.mark.parametrize("measured", MEASURED)
def test_a_factor_of_two_fails(measured):
    estimate = hand()
    fitted = estimate["tau_ns"] * measured
    assert settle.tau_ratio(fitted, estimate)[1]
    for factor in (2, 0.5):
        assert not settle.tau_ratio(fitted, dict(estimate, tau_ns=estimate["tau_ns"] * factor))[1]


@pytest.mark.parametrize("measured", MEASURED)
def test_a_beta_without_the_gate_fails(measured):
    estimate = hand()
    fitted = estimate["tau_ns"] * measured
    wrong = estimate["c_out_ff"] / (estimate["gm_us"] * estimate["naive_beta"])
    assert not settle.tau_ratio(fitted, dict(estimate, tau_ns=wrong))[1]


@pytest.mark.parametrize("measured", MEASURED)
def test_the_single_pole_with_the_sources_held_fails(measured):
    estimate = hand()
    fitted = estimate["tau_ns"] * measured
    assert not settle.tau_ratio(fitted, dict(estimate, tau_ns=estimate["held_tau_ns"]))[1]


@pytest.mark.parametrize("fitted", [None, float("nan"), "3 ns", -2.0])
def test_garbled_fitted_tau_fails(fitted):
    with pytest.raises(settle.SettleError):
        settle.tau_ratio(fitted, hand())


@pytest.mark.parametrize("ratios, spreads", [([0.970, 1.015], [0.0154, 0.005]), ([1.015, 0.970], [0.005, 0.0154])])
def test_bound_from_a_run_in_either_order(ratios, spreads):
    assert settle.bound_from(ratios, spreads) == (0.94, 1.05)


def test_bound_from_rounds_outward():
    assert settle.bound_from([1.0], [0.0]) == (1.0, 1.0)
    assert settle.bound_from([1.0001], [0.0]) == (1.0, 1.01)


@pytest.mark.parametrize("ratios, spreads", [([], [0.01]), ([1.0], []), ([1.0, None], [0.01]),
                                             ([1.0], [float("nan")]), ([-1.0], [0.01]), ([1.0], [-0.01])])
def test_bound_from_refuses_garbled_figures(ratios, spreads):
    with pytest.raises(settle.SettleError):
        settle.bound_from(ratios, spreads)


# the fit

REST = 0.6847
STEP = -0.0624


def wave(fast=3.3, slow=47.0, share=0.04, noise=0.0):
    times = np.array(settle.SAMPLES_NS)
    level = 1 - (1 + share) * np.exp(-times / fast) + share * np.exp(-times / slow)
    level += noise * np.where(np.arange(len(times)) % 2, 1.0, -1.0)
    return list(settle.SAMPLES_NS), list(REST + STEP * level)


def test_fit_recovers_two_exponentials():
    times, values = wave()
    fit = settle.fit_settling(times, values, REST, STEP, 7.0)
    assert (fit.fast_ns, fit.slow_ns, fit.tail_share) == pytest.approx((3.3, 47.0, 0.04), rel=1e-5)
    assert fit.residual < 1e-8 and fit.start_ns == 7.0


def test_fit_takes_one_exponential_where_it_is_enough():
    times, values = wave(fast=1.5, share=0.0)
    fit = settle.fit_settling(times, values, REST, STEP, 4.0)
    assert fit.fast_ns == pytest.approx(1.5, rel=1e-6)
    assert fit.slow_ns is None and fit.tail_share == 0.0


@pytest.mark.parametrize("factor, passes", [(0.95, True), (1.05, False)])
def test_fit_residual_just_either_side_of_its_bound(factor, passes):
    times, values = wave(noise=settle.FIT_RESIDUAL * factor)
    if passes:
        fit = settle.fit_settling(times, values, REST, STEP, 7.0)
        assert fit.residual <= settle.FIT_RESIDUAL
        assert fit.fast_ns == pytest.approx(3.3, rel=0.02)
    else:
        with pytest.raises(settle.SettleError, match="rms residual"):
            settle.fit_settling(times, values, REST, STEP, 7.0)


def test_a_fit_that_cannot_converge_fails():
    times, values = wave()
    with pytest.raises(settle.SettleError, match="did not converge in 1 evaluations"):
        settle.fit_settling(times, values, REST, STEP, 7.0, evaluations=1)


def test_a_growing_output_fails():
    times = np.array(settle.SAMPLES_NS)
    values = list(REST + STEP * np.exp(times / 50))
    with pytest.raises(settle.SettleError, match="no fit"):
        settle.fit_settling(list(settle.SAMPLES_NS), values, REST, STEP, 7.0)


@pytest.mark.parametrize("index", [0, 40, 278])
def test_a_garbled_sample_fails(index):
    times, values = wave()
    for value in (None, float("nan"), "0.68", [0.68]):
        broken = list(values)
        broken[index] = value
        with pytest.raises(settle.SettleError, match="sample_v"):
            settle.fit_settling(times, broken, REST, STEP, 7.0)


def test_a_missing_sample_fails():
    times, values = wave()
    with pytest.raises(settle.SettleError, match="one length"):
        settle.fit_settling(times, values[:-1], REST, STEP, 7.0)


def test_samples_out_of_order_fail():
    times, values = wave()
    times[10], times[11] = times[11], times[10]
    with pytest.raises(settle.SettleError, match="must rise"):
        settle.fit_settling(times, values, REST, STEP, 7.0)


@pytest.mark.parametrize("rest, step, start", [(None, STEP, 7.0), (REST, float("nan"), 7.0), (REST, 0.0, 7.0),
                                               (REST, STEP, 0.0), (REST, STEP, "7")])
def test_a_garbled_level_or_start_fails(rest, step, start):
    times, values = wave()
    with pytest.raises(settle.SettleError):
        settle.fit_settling(times, values, rest, step, start)


def test_too_few_samples_after_the_start_fail():
    times, values = wave()
    with pytest.raises(settle.SettleError, match="only"):
        settle.fit_settling(times, values, REST, STEP, 900.0)


# records of a run

def settle_figures(cell="schematic"):
    figures = {"code": float(CODE), "trim_ok": 1.0}
    figures.update(OPERATING_POINT if cell == "schematic" else INV2)
    if cell == "held":
        figures.update(settle_vsp_v=1.6416, settle_vsn_v=0.0564)
    figures.update({f"settle_{key}_f": value for key, value in CAPACITORS.items()})
    for edge, sign in benches.SETTLE_EDGES:
        figures.update({f"settle_rest_v_{edge}": REST, f"settle_step_v_{edge}": STEP * sign * -1,
                        f"settle_ideal_v_{edge}": 0.0648 * sign, f"settle_tau_ns_{edge}": 3.6,
                        f"settle_half_pct_{edge}": -2.2, f"settle_period_pct_{edge}": -1.3,
                        f"settle_final_pct_{edge}": 3.7})
        _, values = wave()
        figures.update({f"settle_out_{edge}_{index}": REST + (value - REST) * sign * -1
                        for index, value in enumerate(values)})
    return figures


@pytest.mark.parametrize("cell", ["schematic", "held", "extracted"])
def test_records_take_each_edge_with_its_fit(cell):
    rise, fall = settle.records(Result("settle", "tt_27", settle_figures(cell)), "pytest", cell)
    assert (rise.edge, rise.step_v, fall.edge, fall.step_v) == ("rise", STEP, "fall", -STEP)
    assert rise.code == CODE and rise.capacitors_f == CAPACITORS
    for record in (rise, fall):
        assert (record.fit.fast_ns, record.fit.slow_ns) == pytest.approx((3.3, 47.0), rel=1e-4)
        assert record.fit.start_ns == pytest.approx(settle.FIT_START * 3.6)
        assert 0 <= record.fit.spread < 1e-4
    expected = {"schematic": OPERATING_POINT, "held": {**INV2, "settle_vsp_v": 1.6416, "settle_vsn_v": 0.0564},
                "extracted": None}[cell]
    assert rise.operating_point == expected


@pytest.mark.parametrize("key", ["settle_tau_ns_fall", "settle_final_pct_rise", "settle_c21_f", "code",
                                 "settle_out_rise_0", "settle_out_fall_150", "settle_rest_v_rise"])
def test_records_refuse_a_missing_or_garbled_figure(key):
    for figures in garbled_copies(settle_figures(), key):
        with pytest.raises(settle.SettleError, match=key):
            settle.records(Result("settle", "tt_27", figures), "pytest", "extracted")


def test_records_refuse_a_failed_trim():
    with pytest.raises(settle.SettleError, match="trim_ok"):
        settle.records(Result("settle", "tt_27", dict(settle_figures(), trim_ok=0.0)), "pytest", "schematic")


def test_records_name_the_edge_whose_fit_fails():
    figures = settle_figures()
    figures["settle_tau_ns_fall"] = 400.0
    with pytest.raises(settle.SettleError, match=r"tt_27 \(schematic\), fall edge: only"):
        settle.records(Result("settle", "tt_27", figures), "pytest", "schematic")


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

@pytest.fixture(scope="module")
def tree(linked_tree):
    return linked_tree


@pytest.fixture(scope="module")
def typical(tree):
    return settle.settle(("tt_27",), run="pytest", root=tree)


def test_settle_fit_against_hand_at_tt_27(typical):
    assert [(record.corner, record.edge, record.code) for record in typical] == [("tt_27", "rise", CODE),
                                                                                 ("tt_27", "fall", CODE)]
    for record in typical:
        estimate = settle.hand_tau(record.operating_point, record.capacitors_f)
        ratio, passed = settle.tau_ratio(record.fit.fast_ns, estimate)
        assert passed, f"{record.edge}: fit over hand is {ratio:.3f}"
        assert record.fit.slow_ns is not None and record.fit.tail_share > 0
        assert record.step_v * record.ideal_v > 0


def test_settle_load_at_tt_27_is_c21_beyond_the_amp_rows_load(typical):
    sizing = netlist.load_sizing(ROOT / "design/sizing.toml")
    unit = unit_capacitance(sizing["capbank"]["unit_w"], sizing["capbank"]["unit_l"])
    load = typical[0].capacitors_f["c21"]
    assert load == pytest.approx(sizing["capbank"]["c21_units"] * unit, rel=0.01)
    assert load > spec.load_inputs().amplifier.load_f


def test_held_fit_against_the_single_pole_at_tt_27(tree, typical):
    found = settle.held(("tt_27",), run="pytest-held", root=tree)
    assert [(record.corner, record.edge, record.code) for record in found] == [("tt_27", "rise", CODE),
                                                                               ("tt_27", "fall", CODE)]
    for record, free in zip(found, typical):
        ratio, passed = settle.tau_ratio(record.fit.fast_ns, settle.held_tau(record.operating_point,
                                                                            record.capacitors_f), settle.HELD_BOUND)
        assert passed, f"{record.edge}: held fit over the single pole is {ratio:.3f}"
        assert record.fit.slow_ns is None
        # holding VSP and VSN takes away most of the settle bench's time constant
        assert free.fit.fast_ns > 1.5 * record.fit.fast_ns


def test_kt_c_at_tt_27(tree):
    found = settle.kt_c(run="pytest", root=tree)
    assert found["within"], found
    assert abs(found["ratio"] - 1) <= settle.KTC_BOUND


def test_swing_gain_against_the_amp_bench_at_tt_27(tree):
    # A second simulation of the swing deck's derivative: its greatest gain must be the amp bench's
    # AC gain of INV2 at 1 kHz at the same code.
    from arctrim import ngspice, spec, sweep
    from arctrim.netlist import load_sizing

    found = settle.swing(("tt_27",), run="pytest", root=tree)
    sizing = load_sizing(ROOT / "design/sizing.toml")
    inputs = spec.load_inputs(ROOT / "specs/idsm.toml")
    corner = spec.load_limits().corner("tt_27")
    amp = sweep.run_corners("amp", sweep.deck("amp", sizing, inputs, tree), [corner], ["gain_db", "code"],
                            "pytest-amp", sweep.schematic(sizing, tree), tree)[0]
    assert found[0].code == amp.figures["code"] == CODE
    # the amp bench prints INV1's gain first and INV2's second
    assert abs(found[0].gain_db - amp.values("gain_db")[1]) < 0.5
    assert found[0].low_v < found[0].rest_v < found[0].high_v


def test_settle_figures_hold_at_half_the_time_step(tree, typical):
    # the bench's tmax must be fine enough that halving it moves no figure by 1% of its value
    fine = settle.settle(("tt_27",), run="pytest-fine", root=tree, max_step_ps=benches.SETTLE_MAX_STEP_PS / 2)
    for first, second in zip(typical, fine):
        for key in ("step_v", "tau_ns", "half_pct", "period_pct", "final_pct"):
            assert getattr(second, key) == pytest.approx(getattr(first, key), rel=0.01), (first.edge, key)
        for key in ("fast_ns", "slow_ns", "tail_share"):
            assert getattr(second.fit, key) == pytest.approx(getattr(first.fit, key), rel=0.01), (first.edge, key)
