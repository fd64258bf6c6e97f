import math

import pytest

from arctrim import netlist
from arctrim.cellbench import cmp
from arctrim.ngspice import Result

VDD = 1.8
LSB_MV = 0.703125
LIMIT_NS = 24.0
COEFFICIENT = 3.356e-3
HAND_TAU = 200e-12


@pytest.fixture(scope="module")
def sizing():
    """The design's sizes with an input pair whose offset meets the limit, so that each test plants one miss."""
    sizes = netlist.load_design()
    sizes["cmp"] = {**sizes["cmp"], "input_n_device": "nfet_01v8", "input_n_w": 4.0, "input_n_l": 3.0}
    return sizes


def corner_figures(rise=3e-9, fall=4e-9, tau_ratio=1.2, rst=1.8, released=0.0):
    figures = {"cmp_rise": rise, "cmp_fall": fall, "cmp_fall_first": fall, "cmp_rst_v": rst,
               "cmp_release_v": released, "cmp_tau": tau_ratio * HAND_TAU, "cmp_int": 4e-9, "cmp_idd_ua": 2.0,
               "cmp_noise_uv": 400.0, "cmp_offset_mv": 0.0}
    # 10 fF on an output over 50 uS of the cross-coupled nfet
    for instance in cmp.devices({"cmp": {"latch_n_device": "nfet_01v8_lvt", "latch_p_device": "pfet_01v8"}}):
        for quantity in cmp.QUANTITIES:
            figures[f"cmp_{instance}_{quantity}"] = 0.0
    for instance in cmp.DRAIN_DEVICES:
        figures[f"cmp_{instance}_capbd"] = figures[f"cmp_{instance}_cgdo"] = 1e-15
    for instance in cmp.GATE_DEVICES:
        figures[f"cmp_{instance}_cgg"] = 1e-15
    figures["cmp_m3_gm"] = 50e-6
    return figures


def samples(sigma_mv, worst_mv=None):
    """Offsets of mean zero and the given sigma, the last one replaced by worst_mv where given."""
    values = [sigma_mv * (1 if index % 2 else -1) for index in range(40)]
    values = [value * math.sqrt(39 / 40) for value in values]
    if worst_mv is not None:
        values[-1] = worst_mv
    return [Result("cmp", f"s{index + 1:02d}", {"cmp_offset_mv": value}) for index, value in enumerate(values)]


def judge(sizing, corners=None, offsets=None):
    corners = corners or [Result("cmp", "tt_27", corner_figures())]
    offsets = offsets or samples(cmp.hand_sigma_mv(sizing, COEFFICIENT))
    return cmp.judge(corners, offsets, sizing, COEFFICIENT, LIMIT_NS, LSB_MV, VDD)


def test_a_clean_cell_passes(sizing):
    misses, comparisons, offset = judge(sizing)
    assert misses == []
    assert [round(comparison.ratio, 6) for comparison in comparisons] == [1.2, 1.0]


@pytest.mark.parametrize("rise, fall, missed", [(23.9e-9, 24.1e-9, True), (24.1e-9, 23.9e-9, True),
                                                (23.9e-9, 3e-9, False), (3e-9, 23.9e-9, False)])
def test_the_slower_decision_is_judged_in_either_order(sizing, rise, fall, missed):
    corners = [Result("cmp", "tt_27", corner_figures()), Result("cmp", "ss_m40", corner_figures(rise, fall))]
    misses = judge(sizing, corners)[0]
    assert [miss for miss in misses if miss.startswith("decision")] == (
        [f"decision 24.10 ns at ss_m40 on 1 LSB, over the 24 ns left"] if missed else [])


@pytest.mark.parametrize("rst, released, expected", [(1.61, 0.0, "RST does not force"), (1.8, 0.19, "DOUT stays")])
def test_a_hold_that_rst_cannot_force_misses(sizing, rst, released, expected):
    corners = [Result("cmp", "tt_27", corner_figures(rst=rst, released=released))]
    misses = judge(sizing, corners)[0]
    assert len(misses) == 1 and misses[0].startswith(expected)


@pytest.mark.parametrize("worst, missed", [(5.01 * LSB_MV, True), (-5.01 * LSB_MV, True), (4.99 * LSB_MV, False),
                                           (-4.99 * LSB_MV, False)])
def test_an_offset_just_past_five_lsb_misses(sizing, worst, missed):
    sigma = cmp.hand_sigma_mv(sizing, COEFFICIENT)
    misses, _, offset = judge(sizing, offsets=samples(sigma, worst))
    assert offset["worst_mv"] == worst
    assert any(miss.startswith("offset") for miss in misses) == missed


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0)])
def test_the_greatest_offset_is_picked_in_either_order(sizing, first, second):
    offsets = samples(0.5)
    offsets[0].figures["cmp_offset_mv"] = first
    offsets[1].figures["cmp_offset_mv"] = second
    assert judge(sizing, offsets=offsets)[2]["worst_mv"] == -3.0


@pytest.mark.parametrize("ratio, passed", [(0.79, False), (0.81, True), (1.59, True), (1.61, False)])
def test_tau_just_past_its_bound_misses(sizing, ratio, passed):
    corners = [Result("cmp", "tt_27", corner_figures(tau_ratio=ratio))]
    misses = judge(sizing, corners)[0]
    assert (misses == []) == passed


@pytest.mark.parametrize("ratio, passed", [(0.74, False), (0.76, True), (1.34, True), (1.36, False)])
def test_sigma_just_past_its_bound_misses(sizing, ratio, passed):
    offsets = samples(ratio * cmp.hand_sigma_mv(sizing, COEFFICIENT))
    misses = judge(sizing, offsets=offsets)[0]
    assert (misses == []) == passed


@pytest.mark.parametrize("name", ["cmp_rise", "cmp_tau", "cmp_m3_gm", "cmp_rst_v"])
@pytest.mark.parametrize("value", [None, math.nan, "x"])
def test_a_missing_or_garbled_figure_fails(sizing, name, value):
    figures = corner_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(cmp.CmpError, match=name):
        judge(sizing, [Result("cmp", "tt_27", figures)])


@pytest.mark.parametrize("value", [None, math.inf])
def test_a_missing_or_garbled_offset_fails(sizing, value):
    offsets = samples(1.0)
    offsets[3].figures["cmp_offset_mv"] = value
    with pytest.raises(cmp.CmpError, match="cmp_offset_mv"):
        judge(sizing, offsets=offsets)


def test_an_offset_at_the_edge_of_the_bisection_fails(sizing):
    offsets = samples(1.0)
    offsets[5].figures["cmp_offset_mv"] = -cmp.OFFSET_RANGE_MV * 0.995
    with pytest.raises(cmp.CmpError, match="edge of the"):
        judge(sizing, offsets=offsets)


def test_one_sample_is_not_a_sigma(sizing):
    with pytest.raises(cmp.CmpError, match="at least two"):
        judge(sizing, offsets=samples(1.0)[:1])


def test_no_hand_corner_fails(sizing):
    with pytest.raises(cmp.CmpError, match="no run at tt_27"):
        judge(sizing, [Result("cmp", "ss_m40", corner_figures())])


def test_a_metastable_point_out_of_range_fails(sizing):
    figures = corner_figures()
    figures["cmp_m3_gm"] = 0.0
    with pytest.raises(cmp.CmpError, match="metastable point out of range"):
        judge(sizing, [Result("cmp", "tt_27", figures)])


def test_the_kit_gives_the_pair_its_coefficient():
    assert cmp.pelgrom_coefficient("nfet_01v8") == pytest.approx(3.356e-3)
    with pytest.raises(cmp.CmpError, match="gives no sw_mm_vth0_sky130_fd_pr__nokit"):
        cmp.pelgrom_coefficient("nokit")


def test_a_pair_without_a_geometry_fails(sizing):
    table = dict(sizing["cmp"], input_n_device="pfet_01v8")
    with pytest.raises(cmp.CmpError, match="no mismatch geometry"):
        cmp.hand_sigma_mv({**sizing, "cmp": table}, COEFFICIENT)


def test_the_bench_is_rendered_from_the_sizing():
    from arctrim import ROOT, spec
    inputs = spec.load_inputs()
    sizing = netlist.load_design()
    text = netlist.render_bench("cmp", sizing, inputs, **cmp.context(sizing, inputs))
    assert (ROOT / "benches/cmp.sp").read_text() == text
    assert "lsb=0.000703125" in text and "24n 50n" in text


@pytest.fixture(scope="module")
def ci_run():
    """tt 27 C on the schematic with two mismatch seeds, the CI-sized run."""
    return cmp.bench(run="test-cell-cmp", corner_names=["tt_27"], seeds=(1, 2))


def test_one_corner_and_two_samples_in_ngspice(ci_run):
    allowed = ("offset sigma", "regeneration tau", "offset ")
    assert not [miss for miss in ci_run if not miss.startswith(allowed)], ci_run


@pytest.mark.xfail(strict=True, reason="listed miss arctrim:cell:cmp: the small input pair's offset is over 5 LSB")
def test_the_offset_of_two_samples_meets_5_lsb(ci_run):
    assert not [miss for miss in ci_run if miss.startswith("offset ") and "LSB" in miss], ci_run
