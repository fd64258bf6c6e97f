import math

import pytest

from arctrim import benches, netlist
from arctrim.cellbench import cmp
from arctrim.ngspice import Result

VDD = 1.8
LSB_MV = 0.703125
LIMIT_NS = cmp.HOLD_NS
COEFFICIENTS = (5.856e-3, 10.89e-3)
# the latch pfet's gm over the pair's in corner_figures
GM_RATIO = 0.5
HAND_TAU = 200e-12


@pytest.fixture(scope="module")
def sizing():
    """The design's sizes with an input pair and latch pfets whose offset meets the limit, so that each test
    plants one miss."""
    sizes = netlist.load_design()
    sizes["cmp"] = {**sizes["cmp"], "input_p_device": "pfet_01v8", "input_p_w": 8.0, "input_p_l": 3.0,
                    "latch_p_device": "pfet_01v8", "latch_p_w": 8.0, "latch_p_l": 3.0}
    return sizes


def corner_figures(rise=0.5e-9, fall=1e-9, tau_ratio=1.2, rst=1.8, released=0.0, trim_ok=1, **decisions):
    figures = {"trim_ok": trim_ok, "cmp_vb_v": 0.815, "cmp_vdd": VDD, "cmp_rise": rise, "cmp_fall": fall, "cmp_rise_low": 1e-9, "cmp_fall_low": 1e-9,
               "cmp_rise_high": 1e-9, "cmp_fall_high": 1e-9, "cmp_fall_first": fall, "cmp_rst_v": rst,
               "cmp_release_v": released, "cmp_tau": tau_ratio * HAND_TAU, "cmp_int": 4e-9, "cmp_idd_ua": 2.0,
               "cmp_noise_uv": 400.0, "cmp_offset_mv": 0.0}
    # 10 fF on an output over 50 uS of the cross-coupled pfet
    figures.update(decisions)
    for instance in cmp.devices({"cmp": {"input_p_device": "pfet_01v8", "latch_n_device": "nfet_01v8",
                                         "latch_p_device": "pfet_01v8_lvt"}}):
        for quantity in cmp.QUANTITIES:
            figures[f"cmp_{instance}_{quantity}"] = 0.0
    for instance in cmp.DRAIN_DEVICES:
        figures[f"cmp_{instance}_capbd"] = figures[f"cmp_{instance}_cgdo"] = 1e-15
    for instance in cmp.GATE_DEVICES:
        figures[f"cmp_{instance}_cgg"] = 1e-15
    figures["cmp_m3_gm"] = 50e-6
    figures["cmp_m1_gm"] = 50e-6 / GM_RATIO
    return figures


def samples(sigma_mv, worst_mv=None):
    """Offsets of mean zero and the given sigma, the last one replaced by worst_mv where given."""
    values = [sigma_mv * (1 if index % 2 else -1) for index in range(40)]
    values = [value * math.sqrt(39 / 40) for value in values]
    if worst_mv is not None:
        values[-1] = worst_mv
    return [Result("cmp", f"s{index + 1:02d}", {"cmp_offset_mv": value, "trim_ok": 1}) for index, value in enumerate(values)]


def judge(sizing, corners=None, offsets=None):
    corners = corners or [Result("cmp", "tt_27", corner_figures())]
    offsets = offsets or samples(cmp.hand_sigma_mv(sizing, COEFFICIENTS, GM_RATIO))
    return cmp.judge(corners, offsets, sizing, COEFFICIENTS, LIMIT_NS, LSB_MV)


def test_a_clean_cell_passes(sizing):
    misses, comparisons, offset = judge(sizing)
    assert misses == []
    assert [round(comparison.ratio, 6) for comparison in comparisons] == [1.2, 1.0]


def test_a_trim_search_that_did_not_bracket_its_target_misses(sizing):
    misses, _, _ = judge(sizing, corners=[Result("cmp", "tt_27", corner_figures(trim_ok=0))])
    assert misses == ["the trim search did not bracket its target at tt_27, so VB is not idsm's"]
    offsets = samples(cmp.hand_sigma_mv(sizing, COEFFICIENTS, GM_RATIO))
    offsets[3].figures["trim_ok"] = 0
    misses, _, _ = judge(sizing, offsets=offsets)
    assert misses == ["the trim search did not bracket its target in sample s04, so VB is not idsm's"]


def test_a_sample_without_its_trim_figure_fails(sizing):
    offsets = samples(cmp.hand_sigma_mv(sizing, COEFFICIENTS, GM_RATIO))
    del offsets[0].figures["trim_ok"]
    with pytest.raises(cmp.CmpError, match="trim_ok"):
        judge(sizing, offsets=offsets)


@pytest.mark.parametrize("name", cmp.DECISIONS)
@pytest.mark.parametrize("late, missed", [(cmp.HOLD_NS + 0.01, True), (cmp.HOLD_NS - 0.01, False)])
def test_each_decision_just_past_the_hold_misses(sizing, name, late, missed):
    corners = [Result("cmp", "tt_27", corner_figures()), Result("cmp", "ss_m40", corner_figures(**{name: late * 1e-9}))]
    misses = judge(sizing, corners)[0]
    assert [miss for miss in misses if miss.startswith("decision")] == (
        [f"decision {late:.2f} ns at ss_m40 on 1 LSB, over the {cmp.HOLD_NS:g} ns that idsm holds the input"]
        if missed else [])


@pytest.mark.parametrize("first, second", [(1.5e-9, 2.5e-9), (2.5e-9, 1.5e-9)])
def test_the_slowest_corner_is_picked_in_either_order(first, second):
    corners = [Result("cmp", "ss_m40", corner_figures(rise=first)), Result("cmp", "fs_m40", corner_figures(rise=second))]
    assert cmp.slowest(corners).corner == ("ss_m40" if first > second else "fs_m40")


def test_the_hold_is_judged_at_the_corners_own_supply(sizing):
    figures = corner_figures(rst=1.5)
    figures["cmp_vdd"] = 1.62
    assert judge(sizing, [Result("cmp", "tt_27", figures)])[0] == []
    figures["cmp_rst_v"] = 1.45
    assert judge(sizing, [Result("cmp", "tt_27", figures)])[0][0].startswith("RST does not force")


@pytest.mark.parametrize("rst, released, expected", [(1.61, 0.0, "RST does not force"), (1.8, 0.19, "DOUT stays")])
def test_a_hold_that_rst_cannot_force_misses(sizing, rst, released, expected):
    corners = [Result("cmp", "tt_27", corner_figures(rst=rst, released=released))]
    misses = judge(sizing, corners)[0]
    assert len(misses) == 1 and misses[0].startswith(expected)


@pytest.mark.parametrize("worst, missed", [(5.01 * LSB_MV, True), (-5.01 * LSB_MV, True), (4.99 * LSB_MV, False),
                                           (-4.99 * LSB_MV, False)])
def test_an_offset_just_past_five_lsb_misses(sizing, worst, missed):
    sigma = cmp.hand_sigma_mv(sizing, COEFFICIENTS, GM_RATIO)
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
    offsets = samples(ratio * cmp.hand_sigma_mv(sizing, COEFFICIENTS, GM_RATIO))
    misses = judge(sizing, offsets=offsets)[0]
    assert (misses == []) == passed


@pytest.mark.parametrize("name", ["cmp_rise", "cmp_fall_high", "cmp_vdd", "cmp_tau", "cmp_m3_gm", "cmp_rst_v"])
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
    assert cmp.pelgrom_coefficient("pfet_01v8") == pytest.approx(5.856e-3)
    with pytest.raises(cmp.CmpError, match="gives no sw_mm_vth0_sky130_fd_pr__nokit"):
        cmp.pelgrom_coefficient("nokit")


def test_a_pair_without_a_geometry_fails(sizing):
    table = dict(sizing["cmp"], input_p_device="pfet_01v8_hvt")
    with pytest.raises(cmp.CmpError, match="no mismatch geometry"):
        cmp.hand_sigma_mv({**sizing, "cmp": table}, COEFFICIENTS, GM_RATIO)


def test_the_bench_is_rendered_from_the_sizing():
    from arctrim import ROOT, spec
    inputs = spec.load_inputs()
    sizing = netlist.load_design()
    text = netlist.render_bench("cmp", sizing, inputs, **cmp.context(sizing, inputs))
    assert (ROOT / "benches/cmp.sp").read_text() == text
    assert "lsb={0.000390625*vdd}" in text and "24n 50n" in text
    assert "alter vcmo dc=-0.1" in text and "alter vcmo dc=0.1" in text
    assert "bp inp 0 v={vb} + v(cmo)" in text and "vninp ninp 0 dc {vb} ac 1" in text
    vb_text = netlist.render_bench("cmp_vb", sizing, inputs, **benches.cmp_vb(sizing, inputs))
    assert (ROOT / "benches/cmp_vb.sp").read_text() == vb_text
    assert "xb vdda 0 vcm vdd 0 0 vdd " in vb_text and 'echo "cmp_vb_v = $&cmp_vb_v"' in vb_text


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


def test_the_hand_sigma_counts_the_pair_and_the_latch_pfets_through_their_gm():
    sizing = netlist.load_design()
    pair = 5.856 / math.sqrt(1.5 * 0.35)
    latch = 10.89 / math.sqrt(1.0 * 0.35)
    expected = math.sqrt(2 * (pair ** 2 + (latch * 1.124) ** 2))
    assert cmp.hand_sigma_mv(sizing, COEFFICIENTS, 1.124) == pytest.approx(expected)
    # the pair alone, or without the two sides, is far off
    assert cmp.hand_sigma_mv(sizing, COEFFICIENTS, 1.124) / (pair * math.sqrt(2)) > 2


@pytest.mark.parametrize("value", [0.0, -1e-6])
def test_a_pair_without_gm_fails(sizing, value):
    figures = corner_figures()
    figures["cmp_m1_gm"] = value
    with pytest.raises(cmp.CmpError, match="pair's gm"):
        judge(sizing, [Result("cmp", "tt_27", figures)])
