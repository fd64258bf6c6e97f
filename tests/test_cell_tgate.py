import copy
import shutil
from pathlib import Path

import pytest

from arctrim import ROOT, kit, netlist, ngspice, spec
from arctrim.cellbench import tgate
from arctrim.ngspice import Result, SimulationError


@pytest.fixture(scope="module")
def sizing():
    return netlist.load_design()


@pytest.fixture(scope="module")
def inputs():
    return spec.load_inputs()


def corner(name, resistances, charges, operating=None):
    return tgate.Corner(name, tuple(resistances), tuple(charges), operating or {})


def flat(sizing, ron=5e3, charge=(-1e-16, 5e-17)):
    return ([ron] * len(tgate.ron_ratios(sizing)), [charge] * len(tgate.charge_ratios(sizing)))


def figures(sizing, **changes):
    values = {name: 1.0 for name in tgate.figures(sizing)}
    values.update(changes)
    return Result("tgate", "tt_27", figures=values)


# range and levels
def test_range_runs_from_vrefn_to_vrefp_through_vcm(sizing):
    ratios = tgate.ron_ratios(sizing)
    assert ratios[0] == pytest.approx(0.18) and ratios[-1] == pytest.approx(0.58)
    assert min(abs(ratio - 0.38) for ratio in ratios) < 1e-12
    assert min(abs(ratio - 0.38) for ratio in tgate.charge_ratios(sizing)) < 1e-12


def test_committed_bench_is_rendered(sizing, inputs):
    text = netlist.render_bench("tgate", sizing, inputs, **tgate.context(sizing, inputs))
    assert (ROOT / "benches/tgate.sp").read_text() == text


def test_cell_renders_in_both_modes(sizing):
    numbers = netlist.render_cell("tgate", sizing)
    assert "XMN A EN B VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n" in numbers
    assert "XMP A ENB B VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n" in numbers
    parameters = netlist.render_cell("tgate", sizing, "parameters")
    assert ".param n_w=0.42\n" in parameters and "W={p_w} L={p_l}" in parameters
    assert netlist.substitute(parameters) == numbers


# worst and largest, in both orders
@pytest.mark.parametrize("order", [1, -1])
def test_worst_resistance_is_the_greatest_point(sizing, order):
    resistances, charges = flat(sizing)
    resistances[3], resistances[40] = (9e3, 8e3)[::order]
    value, ratio = corner("tt_27", resistances, charges).worst_resistance(tgate.ron_ratios(sizing))
    assert value == 9e3 and ratio == tgate.ron_ratios(sizing)[3 if order == 1 else 40]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_charge_is_the_greatest_magnitude_of_the_sum(sizing, order):
    resistances, charges = flat(sizing)
    charges[1], charges[6] = ((-3e-16, 0.0), (2e-16, 0.5e-16))[::order]
    value, ratio = corner("tt_27", resistances, charges).largest_charge(tgate.charge_ratios(sizing))
    assert value == -3e-16 and ratio == tgate.charge_ratios(sizing)[1 if order == 1 else 6]


@pytest.mark.parametrize("order", [1, -1])
def test_judge_takes_the_worst_corner(sizing, inputs, order):
    low, high = flat(sizing, ron=1e3, charge=(-1e-17, 0.0)), flat(sizing, ron=2e3, charge=(-3e-17, 0.0))
    corners = [corner("ss_m40", *high), corner("ff_85", *low)][::order]
    lines, misses = tgate.judge(corners, sizing, inputs)
    assert lines[0].startswith("worst on-resistance 2.00 kOhm at ss_m40")
    assert lines[1].startswith("largest injected charge -0.0300 fC at ss_m40")
    assert misses == []


# aims, just past each
def test_aims_follow_the_capacitors_and_the_lsb(sizing, inputs):
    resistance, charge = tgate.aims(sizing, inputs)
    assert resistance["C12 and C22 connections"] == pytest.approx(0.1 * 6.05e-9 / (20 * 9.245e-15), rel=1e-3)
    assert charge == pytest.approx(5 * 0.72 / 1024 * 2 * 9.245e-15, rel=1e-3)


def test_resistance_just_past_its_aim_misses(sizing, inputs):
    aim = min(tgate.aims(sizing, inputs)[0].values())
    lines, misses = tgate.judge([corner("tt_27", *flat(sizing, ron=aim * 0.999))], sizing, inputs)
    assert misses == []
    lines, misses = tgate.judge([corner("tt_27", *flat(sizing, ron=aim * 1.001))], sizing, inputs)
    assert misses == [f"C12 and C22 connections: on-resistance {aim * 1.001 / 1e3:.2f} kOhm at tt_27, 0.324 V, "
                      f"over the aim of {aim / 1e3:.2f} kOhm"]


@pytest.mark.parametrize("sign", [1, -1])
def test_charge_just_past_its_aim_misses(sizing, inputs, sign):
    aim = tgate.aims(sizing, inputs)[1]
    _, misses = tgate.judge([corner("tt_27", *flat(sizing, ron=1e3, charge=(sign * aim * 0.999, 0.0)))], sizing, inputs)
    assert misses == []
    _, misses = tgate.judge([corner("tt_27", *flat(sizing, ron=1e3, charge=(0.0, sign * aim * 1.001)))], sizing, inputs)
    assert len(misses) == 1 and misses[0].startswith("injected charge")


# hand comparison
def operating(gds_n=1e-4, gds_p=5e-5):
    return {"op_ron_gds_n": gds_n, "op_ron_nrs_n": 1 / 3, "op_ron_nrd_n": 1 / 3, "op_ron_gds_p": gds_p,
            "op_ron_nrs_p": 1 / 6, "op_ron_nrd_p": 1 / 6, "op_charge_vth_n": 0.8, "op_charge_cgdo_n": 1e-16,
            "op_charge_vth_p": -0.6, "op_charge_cgdo_p": 6e-17}


def hand_corner(sizing, ron_scale=1.0, charge_scale=(1.0, 1.0)):
    values = operating()
    probe = corner("tt_27", [1.0], [(0.0, 0.0)], values)
    ron = tgate.hand_resistance(probe, sizing) * ron_scale
    hands = tgate.hand_charge(probe, sizing, 1.8, 0.38 * 1.8)
    charge = (hands["n"] * charge_scale[0], hands["p"] * charge_scale[1])
    resistances, charges = flat(sizing, ron=ron, charge=charge)
    return corner("tt_27", resistances, charges, values)


def test_hand_resistance_adds_the_diffusion_to_each_device():
    probe = corner("tt_27", [1.0], [(0.0, 0.0)], operating())
    sizing = {"tgate": {"n_device": "nfet_01v8", "n_w": 0.42, "n_l": 0.15, "p_device": "pfet_01v8", "p_w": 0.84,
                        "p_l": 0.15}}
    n = 1e4 + 655.643 * 2 / 3
    p = 2e4 + 1918.76 / 3
    assert tgate.hand_resistance(probe, sizing) == pytest.approx(1 / (1 / n + 1 / p))


def test_hand_charge_signs_and_sizes(sizing):
    probe = corner("tt_27", [1.0], [(0.0, 0.0)], operating())
    hands = tgate.hand_charge(probe, sizing, 1.8, 0.684)
    cox_n = 3.9 * 8.854187817e-12 / 4.148e-9
    assert hands["n"] == pytest.approx(-(cox_n * 0.42e-6 * 0.15e-6 * (1.8 - 0.684 - 0.8) / 2 + 1e-16 * 1.8))
    cox_p = 3.9 * 8.854187817e-12 / 4.23e-9
    assert hands["p"] == pytest.approx(cox_p * 0.84e-6 * 0.15e-6 * (0.684 - 0.6) / 2 + 6e-17 * 1.8)


def test_hand_check_meets_at_one(sizing):
    lines, misses = tgate.hand_check(hand_corner(sizing), sizing, 1.8)
    assert misses == [] and len(lines) == 3


@pytest.mark.parametrize("scale", [1 / 0.989, 1 / 1.011, 2.0, 0.5])
def test_hand_resistance_past_its_bound_misses(sizing, scale):
    _, misses = tgate.hand_check(hand_corner(sizing, ron_scale=scale), sizing, 1.8)
    assert len(misses) == 1 and misses[0].startswith("on-resistance at VCM")


@pytest.mark.parametrize("scale", [(1 / 0.79, 1.0), (1.0, 1 / 1.11), (-1.0, 1.0), (1.0, 0.5), (2.0, 1.0)])
def test_hand_charge_past_its_bound_or_of_the_wrong_sense_misses(sizing, scale):
    _, misses = tgate.hand_check(hand_corner(sizing, charge_scale=scale), sizing, 1.8)
    assert len(misses) == 1 and misses[0].startswith("charge of the")


def test_swapped_edges_miss_both_charges(sizing):
    swapped = hand_corner(sizing)
    charges = tuple((p, n) for n, p in swapped.charge_c)
    _, misses = tgate.hand_check(tgate.Corner("tt_27", swapped.ron_ohm, charges, swapped.operating), sizing, 1.8)
    assert len(misses) == 2


# missing or garbled figures and inputs
def test_missing_figure_fails(sizing):
    result = figures(sizing)
    del result.figures["ron_7"]
    with pytest.raises(tgate.TgateError, match="tgate bench at tt_27: figure ron_7 is missing"):
        tgate.read(result, sizing)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "x", -5.0, 0.0])
def test_garbled_or_unphysical_resistance_fails(sizing, value):
    with pytest.raises(tgate.TgateError, match="ron_3"):
        tgate.read(figures(sizing, ron_3=value), sizing)


def test_garbled_charge_fails(sizing):
    with pytest.raises(tgate.TgateError, match="charge_p_2 is garbled"):
        tgate.read(figures(sizing, charge_p_2=float("nan")), sizing)


def test_deck_without_a_figure_fails_in_the_parser(sizing):
    with pytest.raises(SimulationError, match=r"figure \w+ is missing"):
        ngspice.parse("charge_n_0 = 1e-16\n", "tgate", "tt_27", tgate.figures(sizing))


def test_sizing_without_tgate_fails(sizing):
    broken = copy.deepcopy(sizing)
    del broken["tgate"]
    with pytest.raises(tgate.TgateError, match=r"no table \[tgate\]"):
        tgate.devices(broken)
    broken = copy.deepcopy(sizing)
    del broken["tgate"]["p_l"]
    with pytest.raises(tgate.TgateError, match="tgate.p_l"):
        tgate.devices(broken)


def test_device_without_hand_constants_fails(sizing):
    other = copy.deepcopy(sizing)
    other["tgate"]["n_device"] = "nfet_01v8_lvt"
    probe = corner("tt_27", [1.0], [(0.0, 0.0)], operating())
    with pytest.raises(tgate.TgateError, match="nfet_01v8_lvt has no sheet resistance"):
        tgate.hand_resistance(probe, other)
    with pytest.raises(tgate.TgateError, match="nfet_01v8_lvt has no oxide"):
        tgate.hand_charge(probe, other, 1.8, 0.684)


def test_vcm_off_the_grid_fails(sizing):
    other = copy.deepcopy(sizing)
    other["bias"]["vcm_ratio"] = 0.3812
    with pytest.raises(tgate.TgateError, match="bias.vcm_ratio 0.3812"):
        tgate.hand_check(hand_corner(other), other, 1.8)


def test_bench_refuses_a_garbled_sizing_before_it_simulates(tmp_path, monkeypatch):
    for folder in ("signoff", "specs", "design"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    path = tmp_path / "design/sizing.toml"
    path.write_text(path.read_text().replace("\nn_w = 0.42", "\nn_w = nan"))
    monkeypatch.setattr(tgate.sweep, "run_corners", lambda *arguments, **keywords: pytest.fail("simulated"))
    with pytest.raises(ValueError, match="tgate.n_w"):
        tgate.bench(run="cell-tgate-test", root=tmp_path)


# one real run
def test_bench_at_tt_27(sizing, inputs, tmp_path):
    limits = spec.load_limits()
    where = limits.corner("tt_27")
    text = netlist.render_bench("tgate", sizing, inputs, **tgate.context(sizing, inputs))
    cell = netlist.render_cell("tgate", sizing)
    result = ngspice.run("tgate", text, where, tgate.figures(sizing), header=[*kit.model_lines(where), cell],
                         folder=Path(tmp_path, "tt_27"))
    record = tgate.read(result, sizing)
    lines, misses = tgate.hand_check(record, sizing, inputs.supply.vdd)
    assert misses == [], lines
    resistance, ratio = record.worst_resistance(tgate.ron_ratios(sizing))
    assert 20e3 < resistance < 40e3 and 0.5 < ratio < 0.54
    charge, _ = record.largest_charge(tgate.charge_ratios(sizing))
    assert -0.3e-15 < charge < -0.2e-15
