import math
import shutil
from pathlib import Path

import pytest

from arctrim import ROOT, cli, netlist, rest

PARTS = ROOT / rest.PARTS
FS = 20e6
VDD = 1.8
CAPACITANCE = {"switch_n_gate": 0.4e-15, "switch_p_gate": 0.5e-15, "logic_n_gate": 0.6e-15, "logic_p_gate": 1.0e-15,
               "logic_n_drain": 0.4e-15, "logic_p_drain": 0.6e-15}


def entry(name="tt_27", ladder=2.5, vcs=1.0, drivers=2.7, comparator=0.7, pair=0.14, cvf=0.16, process="tt",
          temp=27.0):
    return rest.Point(name, process, temp, VDD, {"main": ladder, "vcs": vcs}, CAPACITANCE,
                      {"drivers": drivers, "comparator": comparator}, cvf, pair)


def figures(points=3, value=1e-15, ladder=2.5, vcs=1.0, driver=0.14):
    found = {f"c_{terminal}_{index}": value for terminal in rest.TERMINALS for index in range(points)}
    return dict(found, main_ua=ladder, vcs_ua=vcs, driver_ua=driver)


# the ladder

def test_units_put_every_tap_on_a_joint():
    assert rest.ladder_units([0.58, 0.38, 0.18]) == 50
    assert rest.ladder_units([0.75, 0.5, 0.25]) == 4


def test_vcs_has_a_string_of_its_own_at_the_vcm_ratio():
    ratios = rest.string_ratios(netlist.load_design())
    assert ratios == {"main": [0.58, 0.38, 0.18], "vcs": [0.38]}
    assert rest.ladder_units(ratios["vcs"]) == 50


def test_taps_that_need_too_many_units_fail():
    with pytest.raises(rest.RestError, match="more than 200 equal units"):
        rest.ladder_units([0.5, 1 / 3 + 1e-4])


def test_sheet_run_gives_resistance_per_um_and_ends():
    per_um, end = rest.sheet({"sheet_ohm_0": 1000.0 * 10 + 50, "sheet_ohm_1": 1000.0 * 50 + 50}, (10.0, 50.0))
    assert per_um == pytest.approx(1000.0)
    assert end == pytest.approx(50.0)


@pytest.mark.parametrize("found", [{"sheet_ohm_0": 5e4, "sheet_ohm_1": 1e4}, {"sheet_ohm_0": 0.0, "sheet_ohm_1": 1e4},
                                   {"sheet_ohm_0": 1e4, "sheet_ohm_1": 1e4}])
def test_sheet_that_does_not_rise_fails(found):
    with pytest.raises(rest.RestError, match="do not rise"):
        rest.sheet(found, (10.0, 50.0))


@pytest.mark.parametrize("value", [None, float("nan"), "high", [1.0, 2.0]])
def test_missing_or_garbled_sheet_figure_fails(value, figures_with):
    found = figures_with({"sheet_ohm_0": 1e4, "sheet_ohm_1": 5e4}, "sheet_ohm_1", value)
    with pytest.raises(rest.RestError, match="figure sheet_ohm_1 is (missing|garbled)"):
        rest.sheet(found, (10.0, 50.0))


def test_ladder_sized_for_its_current():
    ladder = rest.size_ladder(2.5, VDD, 50, 0.35, 7000.0, -200.0)
    assert ladder.total_ohm == pytest.approx(720e3, rel=1e-5)
    assert ladder.hand_ua(VDD) == pytest.approx(2.5, rel=1e-5)
    assert ladder.length_um == pytest.approx((14400 + 200) / 7000, rel=1e-5)


def test_units_under_the_least_length_fail():
    with pytest.raises(rest.RestError, match="under the 0.5 um"):
        rest.size_ladder(40.0, VDD, 50, 0.35, 7000.0, -200.0)


# capacitance and C V f

def test_mean_capacitance_is_the_trapezoid():
    assert rest.mean_capacitance([1.0, 2.0, 3.0]) == pytest.approx(2.0)
    assert rest.mean_capacitance([1.0, 1.0, 4.0]) == pytest.approx(1.75)


@pytest.mark.parametrize("value", [None, float("nan"), "high", [1e-15, 2e-15]])
def test_missing_or_garbled_capacitance_fails(value, figures_with):
    found = figures_with(figures(), "c_logic_p_drain_1", value)
    with pytest.raises(rest.RestError, match="figure c_logic_p_drain_1 is (missing|garbled)"):
        rest.capacitances(found, 3)


@pytest.mark.parametrize("value", [0.0, -1e-16])
def test_capacitance_of_zero_or_less_fails(value):
    with pytest.raises(rest.RestError, match="switch_n_gate has a capacitance of zero or less"):
        rest.capacitances(dict(figures(), c_switch_n_gate_2=value), 3)


def test_part_currents_are_c_v_f():
    loads = rest.load_parts(PARTS).loads
    capacitance = {name: 1e-15 for name in rest.TERMINALS}
    currents = rest.part_currents(loads, capacitance, VDD, FS)
    for part in rest.PART_NAMES:
        rising = sum(load.count * load.rises * sum(load.terminals.values()) for load in loads if load.part == part)
        assert currents[part] == pytest.approx(rising * 1e-15 * VDD * FS * 1e6)


def test_pair_counts_both_nodes():
    capacitance = {name: 1e-15 for name in rest.TERMINALS}
    assert rest.pair_cvf_ua(capacitance, VDD, FS) == pytest.approx(8e-15 * VDD * FS * 1e6)


def test_a_pair_that_draws_nothing_fails():
    parts = rest.load_parts(PARTS)
    with pytest.raises(rest.RestError, match="did not switch"):
        rest.point("tt_27", "tt", 27.0, VDD, figures(parts.points, driver=0.0), parts, FS)


@pytest.mark.parametrize("name", ["main_ua", "vcs_ua", "driver_ua"])
@pytest.mark.parametrize("value", [None, float("nan"), "high"])
def test_missing_or_garbled_current_fails(name, value, figures_with):
    parts = rest.load_parts(PARTS)
    with pytest.raises(rest.RestError, match=f"figure {name} is (missing|garbled)"):
        rest.point("tt_27", "tt", 27.0, VDD, figures_with(figures(parts.points), name, value), parts, FS)


@pytest.mark.parametrize("string", rest.STRINGS)
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_string_that_draws_nothing_fails(string, value, figures_with):
    parts = rest.load_parts(PARTS)
    with pytest.raises(rest.RestError, match=f"the ladder's {string} string draws"):
        rest.point("tt_27", "tt", 27.0, VDD, figures_with(figures(parts.points), f"{string}_ua", value), parts, FS)


def test_ladder_counts_both_strings():
    point = rest.point("tt_27", "tt", 27.0, VDD, figures(rest.load_parts(PARTS).points, ladder=5.0, vcs=2.0),
                       rest.load_parts(PARTS), FS)
    assert point.ladder_ua == pytest.approx(7.0)
    assert point.total_ua == pytest.approx(7.0 + sum(point.parts_ua.values()))


# bounds, each 0.1% inside and outside

@pytest.mark.parametrize("end, step, inside", [(0, -1e-3, False), (0, 1e-3, True), (1, -1e-3, True),
                                               (1, 1e-3, False)])
def test_ladder_just_past_each_bound(end, step, inside):
    ladder = rest.size_ladder(2.5, VDD, 50, 0.35, 7000.0, -200.0)
    simulated = ladder.hand_ua(VDD) * rest.LADDER_BOUND[end] * (1 + step)
    assert rest.ladder_check(ladder, entry(ladder=simulated)).passed is inside


@pytest.mark.parametrize("end, step, inside", [(0, -1e-3, False), (0, 1e-3, True), (1, -1e-3, True),
                                               (1, 1e-3, False)])
def test_vcs_string_just_past_each_bound(end, step, inside):
    ladder = rest.size_ladder(1.0, VDD, 50, 0.35, 7000.0, -200.0)
    simulated = ladder.hand_ua(VDD) * rest.LADDER_BOUND[end] * (1 + step)
    check = rest.ladder_check(ladder, entry(vcs=simulated), "vcs")
    assert check.name == "vcs string at tt_27" and check.passed is inside


def test_each_string_is_checked_against_its_own_current():
    main = rest.size_ladder(2.5, VDD, 50, 0.35, 7000.0, -200.0)
    vcs = rest.size_ladder(1.0, VDD, 50, 0.35, 7000.0, -200.0)
    swapped = entry(ladder=1.0, vcs=2.5)
    assert not rest.ladder_check(main, swapped).passed
    assert not rest.ladder_check(vcs, swapped, "vcs").passed


@pytest.mark.parametrize("end, step, inside", [(0, -1e-3, False), (0, 1e-3, True), (1, -1e-3, True),
                                               (1, 1e-3, False)])
def test_driver_pair_just_past_each_bound(end, step, inside):
    assert rest.driver_check(entry(pair=0.16 * rest.DRIVER_BOUND[end] * (1 + step))).passed is inside


@pytest.mark.parametrize("ratio", [0.5, 2.0])
def test_factor_of_two_fails(ratio):
    ladder = rest.size_ladder(2.5, VDD, 50, 0.35, 7000.0, -200.0)
    assert not rest.ladder_check(ladder, entry(ladder=2.5 * ratio)).passed
    assert not rest.driver_check(entry(pair=0.16 * ratio)).passed


def test_verdict_is_one_line():
    misses = [rest.driver_check(entry("ss_m40", pair=0.08)), rest.driver_check(entry("ff_85", pair=0.32))]
    assert rest.verdict(misses) == ("driver pair at ss_m40 ratio 0.5 is outside 0.80 to 1.10, and "
                                    "driver pair at ff_85 ratio 2 is outside 0.80 to 1.10")


# spread and temperature coefficient

@pytest.mark.parametrize("order", [1, -1])
def test_spread_picks_least_and_greatest_in_both_orders(order):
    entries = [entry("ss_m40", ladder=2.4), entry("tt_27", ladder=2.5), entry("ff_85", ladder=2.6)][::order]
    least, greatest = rest.spread(entries, lambda point: point.strings_ua["main"])
    assert least == (2.4, "ss_m40")
    assert greatest == (2.6, "ff_85")


def test_spread_of_nothing_fails():
    with pytest.raises(rest.RestError, match="no corner"):
        rest.spread([], lambda point: point.ladder_ua)


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_coefficient_from_the_coldest_and_hottest(order):
    # R = 1.8 V / I of both strings: 0.9, 0.72 and 0.6 MOhm at -40, 27 and 85 C
    entries = [entry("tt_m40", ladder=1.4, vcs=0.6, temp=-40.0), entry("tt_27", ladder=1.75, vcs=0.75),
               entry("tt_85", ladder=2.1, vcs=0.9, temp=85.0),
               entry("ss_85", ladder=9.0, process="ss", temp=85.0)][::order]
    assert rest.temperature_coefficient(entries) == pytest.approx((0.6 - 0.9) / (0.72 * 125))


def test_temperature_coefficient_needs_two_temperatures():
    assert rest.temperature_coefficient([entry("tt_27"), entry("ss_85", process="ss", temp=85.0)]) is None


# the parts file

@pytest.mark.parametrize("old, new, words", [
    ("width_um = 0.35", "width_um = 0.5", "a width that the kit draws res_xhigh_po at"),
    ("width_um = 0.35", "width_um = nan", "key 'ladder.width_um' must be a number, not nan"),
    ("sheet_lengths_um = [10.0, 50.0]", "sheet_lengths_um = [50.0, 10.0]", "two rising lengths"),
    ("sheet_lengths_um = [10.0, 50.0]", "sheet_lengths_um = [10.0]", "two rising lengths"),
    ("sheet_volts = 0.1", "sheet_volts = 0.0", "key 'ladder.sheet_volts' must be above zero"),
    ("points = 19", "points = 2", "key 'probe.points' must be at least 3"),
    ("points = 19", "points = 19.5", "key 'probe.points' must be a whole number"),
    ("periods = 2", "", "missing key 'check.periods'"),
    ("[probe]", "[probes]", "no table [probe]"),
    ('part = "drivers"', 'part = "clock"', "key 'load[0].part' must be one of drivers, comparator"),
    ("count = 20", "count = 0", "key 'load[0].count' must be above zero"),
    ("count = 20", "count = inf", "key 'load[0].count' must be a whole number"),
    ("rises = 1.0", "rises = 2.0", "at most 1"),
    ("rises = 1.0", "", "missing key 'load[0].rises'"),
    ("switch_n_gate = 1\nswitch_p_gate = 1", "switch_gate = 2", "unknown key 'switch_gate'"),
    ("switch_n_gate = 1\nswitch_p_gate = 1", "switch_n_gate = 0", "loads no terminal"),
    ("switch_n_gate = 1\n", "switch_n_gate = -1\n", "key 'load[0].switch_n_gate' must be at least 0"),
])
def test_spoiled_parts_fail(spoil, old, new, words):
    with pytest.raises(rest.RestError, match=words.replace("[", r"\[").replace("]", r"\]")):
        rest.load_parts(spoil(PARTS, old, new))


def test_no_loads_fail(tmp_path):
    text = PARTS.read_text()
    path = tmp_path / "parts.toml"
    path.write_text(text[:text.index("[[load]]")])
    with pytest.raises(rest.RestError, match=r"no \[\[load\]\] tables"):
        rest.load_parts(path)


def test_committed_parts_read():
    parts = rest.load_parts(PARTS)
    assert {load.part for load in parts.loads} == set(rest.PART_NAMES)


# the step

def test_step_fails_with_one_line(monkeypatch, capsys):
    misses = [rest.driver_check(entry("ss_m40", pair=0.08))]
    monkeypatch.setattr(rest, "rest_current", lambda run=None: ([], [], misses))
    assert cli.main(["rest-current"]) == 1
    assert capsys.readouterr().err == "arctrim rest-current: driver pair at ss_m40 ratio 0.5 is outside 0.80 to 1.10\n"


def test_spoiled_parts_fail_the_step_before_any_run(tmp_path, monkeypatch, capsys):
    for name in ("arctrim", "specs", "design", "signoff", "templates"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    parts = tmp_path / rest.PARTS
    parts.write_text(parts.read_text().replace("points = 19", "points = nan"))

    def refuse(*arguments, **keywords):
        raise AssertionError("ngspice ran before the parts were read")
    monkeypatch.setattr(rest.ngspice, "run", refuse)
    with pytest.raises(rest.RestError, match="key 'probe.points' must be a whole number, not nan"):
        rest.rest_current(run="spoiled", root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_real_run_at_tt_27(tmp_path, capsys):
    for name in ("specs", "design", "signoff", "templates"):
        shutil.copytree(ROOT / name, tmp_path / name)
    main, passive, misses = rest.rest_current(run="test", root=tmp_path, corner_names=["tt_27"], resistor_corners=())
    assert (misses, passive, [point.name for point in main]) == ([], [], ["tt_27"])
    point = main[0]
    table = netlist.load_design()["ladder"]
    current_ua, vcs_ua = table["current_ua"], table["vcs_current_ua"]
    assert point.strings_ua["main"] == pytest.approx(current_ua, rel=0.01)
    assert point.strings_ua["vcs"] == pytest.approx(vcs_ua, rel=0.01)
    assert point.ladder_ua == pytest.approx(current_ua + vcs_ua, rel=0.01)
    assert 0.3 < point.capacitance_f["switch_n_gate"] * 1e15 < 0.5
    assert 1.0 < point.parts_ua["drivers"] < 5.0
    assert math.isclose(point.total_ua, point.ladder_ua + sum(point.parts_ua.values()))
    out = capsys.readouterr().out
    assert f"main string at tt_27: V/R = 1.8 V / {1.8 / current_ua * 1e3:.1f} kOhm = {current_ua:.4f} uA by hand" in out
    assert f"vcs string at tt_27: V/R = 1.8 V / {1.8 / vcs_ua * 1e3:.1f} kOhm = {vcs_ua:.4f} uA by hand" in out
