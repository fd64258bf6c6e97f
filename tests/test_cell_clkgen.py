import math
from collections import Counter

import pytest

from arctrim import ROOT, netlist, spec
from arctrim.cellbench import clkgen
from arctrim.ngspice import Result

VDD = 1.8
PERIOD_NS = 50.0
NS = 1e-9

# times of each event after the CLK edge that starts it, in ns, with the complement a driver ahead
# where a line turns off or starts to open, and a driver behind where it turns on
OFF = {"phi1e": 0.5, "phi1": 1.7, "phi1c": 1.9, "clr": 1.9, "phi2": 0.5, "phi2d": 2.7, "phi2dd": 4.1,
       "phi2h": 0.8, "phi2l": 0.8}
START = {"phi1": 1.5, "phi2d": 2.5, "phi2dd": 3.9}
ON = {"phi2": 4.0, "phi2d": 4.0, "phi2dd": 4.0, "phi2h": 4.2, "phi2l": 4.2, "phi1": 6.2, "phi1e": 6.2,
      "phi1c": 6.4, "clr": 6.4}
# VDD/2 edges of the shown period, the complement 60 ps ahead
HALF = {("rise", "phi1"): 5.3, ("fall", "phi1"): 1.6, ("rise", "phi1e"): 5.3, ("fall", "phi1e"): 0.4,
        ("rise", "phi2"): 4.1, ("fall", "phi2"): 0.45, ("rise", "phi2d"): 4.1, ("fall", "phi2d"): 2.6,
        ("rise", "phi2dd"): 4.1, ("fall", "phi2dd"): 4.0}
LEAD = 0.05
SKEW = 0.06
STROBE = 0.4
PHI2D_FALL = 2.6
CMPRST = 3.0


def edge_time(edge):
    """The good time of one edge, in s, from its name and where its search starts."""
    name = edge["name"]
    kind, rest = name.split("_", 1)
    net = rest.rsplit("_", 1)[0]
    clock = (edge["td"] + PERIOD_NS / 4) * NS
    if kind == "cmprst":
        return (edge["td"] + 3 * PERIOD_NS / 4 + CMPRST) * NS
    if kind == "phi2d" and net.isdigit():
        return clock + PHI2D_FALL * NS
    if kind == "strobe":
        return clock + STROBE * NS
    complement = net.endswith("b") and net[:-1] in clkgen.PAIRS
    line = net[:-1] if complement else net
    if kind in ("rise", "fall"):
        if complement:
            other = "fall" if kind == "rise" else "rise"
            return clock + (HALF[(other, line)] - SKEW) * NS
        return clock + HALF[(kind, line)] * NS
    table = {"off": OFF, "start": START, "on": ON}[kind]
    sign = {"off": -1, "start": -1, "on": 1}[kind]
    return clock + (table[line] + (sign * LEAD if complement else 0)) * NS


def good():
    """Figures of one corner that pass every check, the one-gate delays summing to the gap."""
    figures = {"cswitched_ff": 100.0, "cvf_ua": 3.6, "idd_ua": 5.4, "ra_op_v": VDD}
    for window in clkgen.level_windows(PERIOD_NS):
        figures[window["name"]] = VDD if window["high"] else 0.0
    for edge in clkgen.crossings(PERIOD_NS):
        figures[edge["name"]] = edge_time(edge)
    for name, value in zip(clkgen.GATES, (0.1, 0.5, 1.6, 0.25, 0.05)):
        figures[name] = value
    return figures


def entry(corner="tt_27", **changes):
    result = Result("clkgen", corner, {**good(), **changes})
    return clkgen.row(result, VDD, PERIOD_NS)


def at(name, reference, ns):
    """A figure set ns after another figure of good()."""
    return {name: good()[reference] + ns * NS}


# the good corner

def test_good_corner_has_no_miss():
    assert clkgen.misses([entry()]) == []


def test_good_corner_figures():
    found = entry()
    assert found["switch_gap12_ns"] == pytest.approx(4.0 - 1.9)
    assert found["switch_gap21_ns"] == pytest.approx(6.2 - 4.1)
    assert found["lead1e_ns"] == pytest.approx(1.5 - LEAD - 0.5)
    assert found["lag2d_ns"] == pytest.approx(2.5 - LEAD - 0.5)
    assert found["lag2dd_ns"] == pytest.approx(3.9 - LEAD - 2.7)
    assert found["strobe_ns"] == pytest.approx(2.5 - LEAD - STROBE)
    assert found["gap12_ns"] == pytest.approx(4.1 - 1.6)
    assert found["duty1"] == pytest.approx((PERIOD_NS / 2 + 1.6 - 5.3) / PERIOD_NS)
    assert found["skew_ps"] == pytest.approx(SKEW * 1000)
    assert found["cmprst_rise_ns"] == pytest.approx(CMPRST - PHI2D_FALL)
    assert found["cmprst_fall_ns"] == pytest.approx(CMPRST - PHI2D_FALL)


# switch gaps and orders

@pytest.mark.parametrize("changes, name, period", [
    # the last line off is PHI1C, the first on PHI2D
    (at("on_phi2d_4", "off_phi1c_4", 0.999), "switch_gap12", 4),
    # a complement that turns on first
    (at("on_phi2ddb_3", "off_phi1c_3", 0.999), "switch_gap12", 3),
    # a complement that turns off last, and the select of phi2
    (at("off_phi2lb_4", "on_phi1_4", -0.999), "switch_gap21", 4),
    (at("on_phi2h_5", "off_phi1c_5", 0.999), "switch_gap12", 5),
    # CLR turns on first in the reset period that follows period 5
    (at("on_clr_5", "off_phi2dd_5", 0.999), "switch_gap21", 5),
])
def test_switch_gap_just_under_1_ns_misses(changes, name, period):
    found = entry("ff_m40", **changes)
    assert found[f"{name}_ns"] == pytest.approx(0.999) and found[f"{name}_period"] == period
    missed = clkgen.misses([found])
    assert len(missed) == 1 and f"0.999 ns in period {period} at ff_m40, under 1 ns" in missed[0]


def test_switch_gap_of_1_ns_passes():
    assert clkgen.misses([entry(**at("on_phi2d_4", "off_phi1c_4", 1.0))]) == []


@pytest.mark.parametrize("changes, name", [
    (at("start_phi1_3", "off_phi1e_3", 0.499), "lead1e"),
    (at("off_phi1eb_4", "start_phi1b_4", -0.499), "lead1e"),
    # the strobe moves with PHI2D's start, so that only the lag comes under its limit
    ({**at("start_phi2db_5", "off_phi2_5", 0.499), **at("strobe_5", "off_phi2_5", 0.499 - 1.5)}, "lag2d"),
    (at("start_phi2dd_3", "off_phi2d_3", 0.499), "lag2dd"),
])
def test_order_just_under_half_a_nanosecond_misses(changes, name):
    found = entry(**changes)
    assert found[f"{name}_ns"] == pytest.approx(0.499)
    missed = clkgen.misses([found])
    assert len(missed) == 1 and missed[0].startswith(clkgen.ORDERS[name]) and "under 0.5 ns" in missed[0]


def test_order_of_half_a_nanosecond_passes():
    assert clkgen.misses([entry(**at("start_phi2dd_3", "off_phi2d_3", 0.5))]) == []


def test_a_strobe_just_under_the_comparators_window_misses():
    found = entry(**at("strobe_4", "start_phi2db_4", -(clkgen.HOLD_NS - 0.001)))
    assert found["strobe_ns"] == pytest.approx(clkgen.HOLD_NS - 0.001)
    missed = clkgen.misses([found])
    assert len(missed) == 1 and missed[0].startswith(clkgen.ORDERS["strobe"]) and "under 1.5 ns" in missed[0]
    assert clkgen.misses([entry(**at("strobe_4", "start_phi2db_4", -clkgen.HOLD_NS))]) == []


def test_the_strobe_is_low_in_both_halves_and_watched_in_phi1_from_its_middle():
    windows = {window["name"]: window for window in clkgen.level_windows(PERIOD_NS)}
    for period in (3, 4):
        first, second = windows[clkgen.level_name(period, 1, "strobe")], windows[clkgen.level_name(period, 2, "strobe")]
        assert not first["high"] and not second["high"]
        assert first["start"] == period * PERIOD_NS + PERIOD_NS / 4
        assert second["start"] == period * PERIOD_NS + PERIOD_NS / 2


@pytest.mark.parametrize("order", [(3, 5), (5, 3)])
def test_least_gap_over_the_periods_in_either_order(order):
    small, large = order
    changes = {**at(f"on_phi2d_{small}", f"off_phi1c_{small}", 1.2), **at(f"on_phi2d_{large}", f"off_phi1c_{large}", 1.5)}
    found = entry(**changes)
    assert found["switch_gap12_period"] == small and found["switch_gap12_ns"] == pytest.approx(1.2)


@pytest.mark.parametrize("line, complement", [(1.0, 1.3), (1.3, 1.0)])
def test_a_switch_is_off_at_the_later_of_its_devices(line, complement):
    changes = {**at("off_phi1e_3", "off_phi1e_3", line), **at("off_phi1eb_3", "off_phi1e_3", complement)}
    found = clkgen.timing({**good(), **changes}, 3)
    assert found["lead1e"] == pytest.approx(1.5 - LEAD - 0.5 - 1.3)


@pytest.mark.parametrize("line, complement", [(-1.0, -1.3), (-1.3, -1.0)])
def test_a_switch_is_on_at_the_earlier_of_its_devices(line, complement):
    changes = {**at("on_phi2_3", "on_phi2_3", line), **at("on_phi2b_3", "on_phi2_3", complement)}
    found = clkgen.timing({**good(), **changes}, 3)
    assert found["switch_gap12"] == pytest.approx(4.0 - 1.3 - 1.9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_gap_over_the_corners_in_either_order(order):
    rows = [entry("ff_m40", **at("on_phi2d_4", "off_phi1c_4", 1.4)), entry("ss_85")]
    rows = [rows[index] for index in order]
    assert clkgen.least(rows, "switch_gap12_ns")["corner"] == "ff_m40"


def test_least_of_nothing_fails():
    with pytest.raises(clkgen.ClkgenError, match="no corner"):
        clkgen.least([], "switch_gap12_ns")


def test_each_corner_is_judged_apart():
    missed = clkgen.misses([entry("tt_27"), entry("ff_m40", **at("on_phi1_4", "off_phi2dd_4", 0.9)),
                            entry("ss_85")])
    assert len(missed) == 1 and "at ff_m40" in missed[0]


# reset flip-flop and gating

@pytest.mark.parametrize("value, missed", [(1.619, True), (1.62, False)])
def test_ra_at_the_operating_point(value, missed):
    found = clkgen.misses([entry(ra_op_v=value)])
    assert bool(found) is missed
    assert not missed or found[0].startswith("RA is 1.619 V at the operating point")


@pytest.mark.parametrize("lag, missed", [(-0.001, True), (0.0, False)])
def test_cmprst_must_fall_after_phi2d_falls(lag, missed):
    found = clkgen.misses([entry(**at("cmprst_7", "phi2d_7", lag))])
    assert bool(found) is missed
    assert not missed or found == ["CMPRST falls 0.001 ns before PHI2D falls at the start of period 7 at tt_27"]


def test_cmprst_may_rise_before_phi2d_falls_because_rst_sets_it_at_once():
    assert clkgen.misses([entry(**at("cmprst_6", "phi2d_6", -1.0))]) == []


@pytest.mark.parametrize("order", [(2, 7), (7, 2)])
def test_least_cmprst_lag_in_either_order(order):
    small, large = order
    found = entry(**at(f"cmprst_{small}", f"phi2d_{small}", 0.2), **at(f"cmprst_{large}", f"phi2d_{large}", 0.7))
    assert found["cmprst_fall_period"] == small and found["cmprst_fall_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("name, value, words", [
    # CLR in phi1 of a period that does not start with RST high, and missing in one that does
    ("level_3_1_clr", 0.181, "CLR reaches 0.181 V in phi1 of period 3"),
    ("level_6_1_clr", 1.619, "CLR falls to 1.619 V in phi1 of period 6"),
    ("level_6_1_phi1c", 0.2, "PHI1C reaches 0.200 V in phi1 of period 6"),
    ("level_4_1_phi1c", 1.0, "PHI1C falls to 1.000 V in phi1 of period 4"),
    ("level_6_2_clr", 0.9, "CLR reaches 0.900 V in phi2 of period 6"),
    ("level_5_2_cmprst", 1.8, "CMPRST reaches 1.800 V in phi2 of period 5"),
    ("level_1_2_cmprst", 1.5, "CMPRST falls to 1.500 V in phi2 of period 1"),
    ("level_3_2_phi2l", 0.5, "PHI2L reaches 0.500 V in phi2 of period 3"),
    ("level_4_2_phi2l", 1.2, "PHI2L falls to 1.200 V in phi2 of period 4"),
    ("level_4_1_phi2h", 0.3, "PHI2H reaches 0.300 V in phi1 of period 4"),
])
def test_gating_out_of_its_level_misses(name, value, words):
    missed = [line for line in clkgen.misses([entry(**{name: value})]) if not line.startswith("the one-period")]
    assert len(missed) == 1 and missed[0].startswith(words)


def test_gating_just_inside_its_levels_passes():
    assert clkgen.misses([entry(level_3_1_clr=0.18, level_6_1_clr=1.62, level_4_2_phi2h=0.18)]) == []


@pytest.mark.parametrize("changes, periods", [
    ({"level_6_1_clr": 0.0, "level_6_1_phi1c": VDD}, "none"),
    ({"level_7_1_clr": VDD, "level_7_1_phi1c": 0.0}, "[6, 7]"),
])
def test_the_pulse_must_give_exactly_one_reset_period(changes, periods):
    missed = clkgen.misses([entry(**changes)])
    assert f"the one-period RST pulse gave CLR in phi1 of periods {periods} at tt_27, not of period 6 alone" in missed


@pytest.mark.parametrize("name, value, words", [
    ("level_3_1_phi1b", 1.8, "PHI1B reaches 1.800 V in phi1 of period 3"),
    ("level_3_2_phi2", 0.0, "PHI2 falls to 0.000 V in phi2 of period 3"),
    ("level_0_1_phi2db", 0.0, "PHI2DB falls to 0.000 V in phi1 of period 0"),
    ("level_5_2_phi2hb", 0.5, "PHI2HB reaches 0.500 V in phi2 of period 5"),
])
def test_complement_of_the_wrong_sense_misses(name, value, words):
    missed = clkgen.misses([entry(**{name: value})])
    assert len(missed) == 1 and missed[0].startswith(words)


# stimulus

def test_reset_periods_and_where_ra_moves():
    assert clkgen.resets() == [0, 1, 6]
    assert clkgen.changes() == [(2, False), (6, True), (7, False)]


def test_rst_covers_the_start_of_the_pulse_period_alone():
    points = clkgen.rst_points(PERIOD_NS)

    def level(time):
        return next(value for moment, value in reversed(points) if moment <= time)

    # sampled where PHI2D falls, about a nanosecond into the period
    starts = [level(period * PERIOD_NS + 1.5) for period in range(clkgen.PERIODS)]
    assert [period for period, value in enumerate(starts) if value] == clkgen.resets()
    # low over the whole period before the pulse, whose end RST would otherwise cut short
    before = (clkgen.PULSE - 1) * PERIOD_NS
    assert not any(level(before + step / 10) for step in range(int(PERIOD_NS * 10)))


def test_bit_changes_after_phi2_falls_and_takes_both_values():
    points = clkgen.bit_points(PERIOD_NS)
    for time, _ in points[1:]:
        assert (time % PERIOD_NS) == pytest.approx(clkgen.BIT_DELAY_NS, abs=0.11)
    assert {clkgen.BITS[period] for period in clkgen.TIMED} == {0, 1}


def test_the_mean_current_spans_no_change_of_ra():
    first, last = clkgen.MEAN
    assert all(not first <= period < last for period, _ in clkgen.changes())
    assert clkgen.activity()["phi2h"] == 0.5 and clkgen.activity()["clr"] == 0.0


def test_still_nets_are_nets_of_the_cell():
    cell = netlist.render_cell("clkgen", netlist.load_design())
    nets = {net for device in clkgen.transistors(cell) for net in (device["drain"], device["gate"], device["source"])}
    assert set(clkgen.STILL) <= nets and {"shm", "slm", "bitb", "clrb", "phi1cb"} <= nets


def test_windows_lie_inside_their_half_and_hold_its_middle():
    for window in clkgen.level_windows(PERIOD_NS):
        _, period, half, _ = window["name"].split("_", 3)
        start = int(period) * PERIOD_NS + (int(half) - 1) * PERIOD_NS / 2
        assert start <= window["start"] <= start + PERIOD_NS / 4 and window["end"] == start + PERIOD_NS / 2


def test_a_select_after_its_phase_is_watched_from_before_bit_changes():
    windows = {window["name"]: window for window in clkgen.level_windows(PERIOD_NS)}
    # PHI2H was on in phi2 of period 3, PHI2L was not
    assert windows["level_4_1_phi2h"]["start"] == 4 * PERIOD_NS + clkgen.BIT_DELAY_NS - 1
    assert windows["level_4_1_phi2l"]["start"] == 4 * PERIOD_NS
    assert windows["level_4_1_phi1"]["start"] == 4 * PERIOD_NS + PERIOD_NS / 4


# loads

def test_loads_are_idsms_gates():
    loads = clkgen.loads(netlist.load_design())
    counts = Counter(load["net"] for load in loads)
    # tgates from the phase table, sbamp's two role switches on phi1 and on phi2dd, the comparator's strobe
    # and reset
    assert counts == {"phi1": 8, "phi1b": 8, "phi1e": 1, "phi1eb": 1, "phi2": 2, "phi2b": 2, "phi2d": 2,
                      "phi2db": 2, "phi2dd": 5, "phi2ddb": 5, "phi1c": 1, "phi1cb": 1, "clr": 3, "clrb": 3,
                      "phi2h": 2, "phi2hb": 2, "phi2l": 2, "phi2lb": 2, "cmprst": 2, "strobe": 2}
    strobe = sorted((load["model"][-9:], load["w"], load["l"], load["channel"]) for load in loads
                    if load["origin"].startswith("xcmp") and load["net"] == "strobe")
    assert strobe == [("nfet_01v8", "0.42", "0.15", "0"), ("pfet_01v8", "0.84", "0.15", "vload")]
    assert all(load["channel"] == "vcm" for load in loads if not load["origin"].startswith("xcmp"))


def test_an_output_that_idsm_leaves_bare_fails(monkeypatch):
    render = netlist.render_cell

    def bare(name, *arguments, **options):
        text = render(name, *arguments, **options)
        return "\n".join(line for line in text.split("\n") if not line.startswith("XS21D")) if name == "idsm" else text

    monkeypatch.setattr(netlist, "render_cell", bare)
    with pytest.raises(clkgen.ClkgenError, match="no gate on PHI1C"):
        clkgen.loads(netlist.load_design())


def test_an_instance_with_the_wrong_net_count_fails(monkeypatch):
    render = netlist.render_cell

    def short(name, *arguments, **options):
        text = render(name, *arguments, **options)
        return text.replace("XS11A C11I VIN PHI1 PHI1B VDD VSS tgate", "XS11A C11I PHI1 PHI1B VDD VSS tgate")

    monkeypatch.setattr(netlist, "render_cell", short)
    with pytest.raises(clkgen.ClkgenError, match="XS11A gives 5 nets to tgate, which has 6 ports"):
        clkgen.loads(netlist.load_design())


# hand comparison

def comparisons(**changes):
    return {comparison.name: comparison for comparison in clkgen.hand(entry(**changes))}


def test_hand_comparisons_pass_at_the_good_point():
    assert all(comparison.passed for comparison in comparisons().values())


@pytest.mark.parametrize("gap, passed", [(2.5 * 0.949, False), (2.5 * 0.951, True), (2.5 * 1.049, True),
                                         (2.5 * 1.051, False), (5.0, False), (1.25, False)])
def test_gap_against_one_gate_delays_at_its_bounds(gap, passed):
    changes = {"rise_phi2_3": good()["fall_phi1_3"] + gap * NS}
    assert comparisons(**changes)["gap"].passed is passed


@pytest.mark.parametrize("current, passed", [(3.59, False), (3.61, True), (5.75, True), (5.77, False),
                                             (7.2, False)])
def test_current_against_cvf_at_its_bounds(current, passed):
    assert comparisons(idd_ua=current)["supply current"].passed is passed


def test_hand_without_delays_fails():
    with pytest.raises(clkgen.ClkgenError, match="nothing to compare"):
        clkgen.hand(entry(**{name: 0.0 for name in clkgen.GATES}))


# missing and garbled figures

@pytest.mark.parametrize("name", ["idd_ua", "cvf_ua", "ra_op_v", "gate_e2_ns", "level_6_1_clr", "off_phi1eb_3",
                                  "on_clr_5", "strobe_4", "cmprst_6", "rise_phi2dd_3"])
def test_missing_figure_fails(name):
    figures = good()
    del figures[name]
    with pytest.raises(clkgen.ClkgenError, match=f"clkgen bench at tt_27: figure {name} is missing"):
        clkgen.row(Result("clkgen", "tt_27", figures), VDD, PERIOD_NS)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2", [1.0, 2.0], None])
def test_garbled_figure_fails(value):
    figures = {**good(), "off_phi2dd_4": value}
    with pytest.raises(clkgen.ClkgenError, match="off_phi2dd_4 is (garbled|missing)"):
        clkgen.row(Result("clkgen", "tt_27", figures), VDD, PERIOD_NS)


# inputs

def test_missing_size_fails_naming_its_key():
    sizing = netlist.load_design()
    del sizing["clkgen"]["delay_p_l"]
    inputs = spec.load_inputs(ROOT / "specs/idsm.toml")
    with pytest.raises(clkgen.ClkgenError, match="missing key 'clkgen.delay_p_l'"):
        clkgen.context(sizing, inputs)


def test_missing_table_fails():
    sizing = netlist.load_design()
    del sizing["clkgen"]
    inputs = spec.load_inputs(ROOT / "specs/idsm.toml")
    with pytest.raises(clkgen.ClkgenError, match=r"no table \[clkgen\]"):
        clkgen.context(sizing, inputs)


def test_a_cell_without_its_subcircuit_fails():
    with pytest.raises(clkgen.ClkgenError, match="no .subckt clkgen"):
        clkgen.ports("* nothing\n", "clkgen")


def test_capacitance_needs_the_cell_devices():
    with pytest.raises(clkgen.ClkgenError, match="no kit transistor"):
        clkgen.capacitance_lines(".subckt clkgen VDD VSS\nR1 VDD VSS 1k\n.ends\n", [])


def test_capacitance_leaves_out_rails_inputs_and_still_nets():
    sizing = netlist.load_design()
    cell = netlist.render_cell("clkgen", sizing)
    lines = clkgen.capacitance_lines(cell, clkgen.loads(sizing))
    # the CLK gate of G1 is driven from outside, its output swings
    assert not any("xg1n." in line and "[cgg]" in line for line in lines)
    assert any("xg1n." in line and "[capbd]" in line for line in lines)
    assert any("xd1n.msky130_fd_pr__nfet_01v8[cgg]" in line for line in lines)
    # the reset flip-flop is still and the feedback select swings every other period
    assert not any(f".{name}." in line for line in lines for name in ("xirn", "xisn", "xrin"))
    assert "let cswitched = cswitched + 0.5 * @m.xclk.xsin.msky130_fd_pr__nfet_01v8[cgg]" in lines
    assert any("@m.xl0.msky130_fd_pr__nfet_01v8[cgg]" in line for line in lines)


def test_unknown_corner_fails():
    with pytest.raises(clkgen.ClkgenError, match="no corner nokit"):
        clkgen.bench(run="pytest", corner_names=["nokit"])


def test_hand_corner_must_run():
    with pytest.raises(clkgen.ClkgenError, match="hand comparison runs at tt_27"):
        clkgen.bench(run="pytest", corner_names=["ss_85"])


def test_bench_context_renders_the_committed_deck():
    sizing = netlist.load_design()
    inputs = spec.load_inputs(ROOT / "specs/idsm.toml")
    text = netlist.render_bench("clkgen", sizing, inputs, **clkgen.context(sizing, inputs))
    assert text == (ROOT / "benches/clkgen.sp").read_text()


# ngspice at tt 27 C

@pytest.fixture(scope="module")
def run_at_tt_27(linked_tree):
    import contextlib
    import io

    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        found = clkgen.bench(run="pytest", root=linked_tree, corner_names=["tt_27"])
    return found, out.getvalue()


def test_bench_at_tt_27_prints_its_table_and_hand_comparisons(run_at_tt_27):
    _, out = run_at_tt_27
    assert "clkgen bench, run pytest" in out and "| tt_27 |" in out
    assert "gap: phi1 falling to phi2 rising" in out and out.count(", pass") == 2


def test_bench_at_tt_27_has_no_miss(run_at_tt_27):
    found, _ = run_at_tt_27
    assert found == []
