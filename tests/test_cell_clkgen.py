import math

import pytest

from arctrim import ROOT, netlist, spec
from arctrim.cellbench import clkgen
from arctrim.ngspice import Result

VDD = 1.8


def good():
    """Figures of one corner that pass every check, the one-gate delays summing to the gap."""
    figures = {
        "cswitched_ff": 56.0, "rst_phi1_v": 1.8, "rst_phi2_v": 0.0,
        "gap12_ns": 2.0, "gap21_ns": 2.0, "switch_gap12_ns": 1.8, "switch_gap21_ns": 1.8,
        "duty1": 0.45, "duty2": 0.45, "skew1_fall_ps": 67.0, "skew1_rise_ps": 88.0,
        "skew2_fall_ps": 66.0, "skew2_rise_ps": -90.0, "idd_ua": 3.0, "cvf_ua": 2.0,
    }
    for phase in (1, 2):
        for net in ("phi1", "phi1b", "phi2", "phi2b"):
            high = net == f"phi{phase}" or (net.endswith("b") and net != f"phi{phase}b")
            figures[f"in_phi{phase}_{net}"] = VDD if high else 0.0
    for name, value in zip(clkgen.GATES, (0.1, 0.5, 1.2, 0.15, 0.05)):
        figures[name] = value
    return figures


def entry(corner="tt_27", **changes):
    result = Result("clkgen", corner, {**good(), **changes})
    return clkgen.row(result, VDD)


# limits and sense

def test_good_corner_has_no_miss():
    assert clkgen.misses([entry()]) == []


@pytest.mark.parametrize("name", ["gap12_ns", "gap21_ns", "switch_gap12_ns", "switch_gap21_ns"])
def test_gap_just_under_1_ns_misses_and_1_ns_passes(name):
    missed = clkgen.misses([entry("ff_m40", **{name: 0.999})])
    assert len(missed) == 1 and "0.999 ns at ff_m40, under 1 ns" in missed[0]
    assert clkgen.misses([entry("ff_m40", **{name: 1.0})]) == []


def test_each_corner_is_judged_apart():
    missed = clkgen.misses([entry("tt_27"), entry("ff_m40", switch_gap21_ns=0.9), entry("ss_85")])
    assert len(missed) == 1 and "at ff_m40" in missed[0]


@pytest.mark.parametrize("name, value", [("rst_phi1_v", 1.61), ("rst_phi2_v", 0.19)])
def test_rst_that_lets_a_phase_move_misses(name, value):
    missed = clkgen.misses([entry(**{name: value})])
    assert len(missed) == 1 and missed[0].startswith("RST does not hold phi1 high")


def test_rst_just_inside_passes():
    assert clkgen.misses([entry(rst_phi1_v=1.62, rst_phi2_v=0.18)]) == []


@pytest.mark.parametrize("name, value, words", [
    ("in_phi1_phi1b", 1.8, "PHI1B is 1.800 V in the middle of phi1"),
    ("in_phi2_phi2", 0.0, "PHI2 is 0.000 V in the middle of phi2"),
    ("in_phi1_phi2b", 0.0, "PHI2B is 0.000 V in the middle of phi1"),
])
def test_complement_of_the_wrong_sense_misses(name, value, words):
    missed = clkgen.misses([entry(**{name: value})])
    assert len(missed) == 1 and missed[0].startswith(words)


def test_skew_is_the_larger_edge_either_sign():
    assert entry()["skew1_ps"] == 88.0 and entry()["skew2_ps"] == 90.0
    assert entry(skew1_fall_ps=-120.0)["skew1_ps"] == 120.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_gap_is_picked_in_either_order(order):
    rows = [entry("ff_m40", switch_gap12_ns=1.4), entry("ss_85", switch_gap12_ns=2.6)]
    rows = [rows[index] for index in order]
    assert clkgen.least(rows, "switch_gap12_ns")["corner"] == "ff_m40"


def test_least_of_nothing_fails():
    with pytest.raises(clkgen.ClkgenError, match="no corner"):
        clkgen.least([], "gap12_ns")


# hand comparison

def comparisons(**changes):
    return {comparison.name: comparison for comparison in clkgen.hand(entry(**changes))}


def test_hand_comparisons_pass_at_the_good_point():
    assert all(comparison.passed for comparison in comparisons().values())


@pytest.mark.parametrize("gap, passed", [(2.0 * 0.949, False), (2.0 * 0.951, True), (2.0 * 1.049, True),
                                         (2.0 * 1.051, False), (4.0, False), (1.0, False)])
def test_gap_against_one_gate_delays_at_its_bounds(gap, passed):
    assert comparisons(gap12_ns=gap)["gap"].passed is passed


@pytest.mark.parametrize("current, passed", [(1.99, False), (2.01, True), (3.19, True), (3.21, False),
                                             (4.0, False)])
def test_current_against_cvf_at_its_bounds(current, passed):
    assert comparisons(idd_ua=current)["supply current"].passed is passed


def test_hand_without_delays_fails():
    with pytest.raises(clkgen.ClkgenError, match="nothing to compare"):
        clkgen.hand(entry(**{name: 0.0 for name in clkgen.GATES}))


# missing and garbled figures

@pytest.mark.parametrize("name", ["gap12_ns", "switch_gap21_ns", "idd_ua", "cvf_ua", "gate_e2_ns", "in_phi2_phi1b"])
def test_missing_figure_fails(name):
    figures = good()
    del figures[name]
    with pytest.raises(clkgen.ClkgenError, match=f"clkgen bench at tt_27: figure {name} is missing"):
        clkgen.row(Result("clkgen", "tt_27", figures), VDD)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.2", [1.0, 2.0], None])
def test_garbled_figure_fails(value):
    figures = {**good(), "gap21_ns": value}
    with pytest.raises(clkgen.ClkgenError, match="gap21_ns is (garbled|missing)"):
        clkgen.row(Result("clkgen", "tt_27", figures), VDD)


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


def test_capacitance_needs_the_cell_devices():
    with pytest.raises(clkgen.ClkgenError, match="no kit transistor"):
        clkgen.capacitance_lines(".subckt clkgen VDD VSS\nR1 VDD VSS 1k\n.ends\n")


def test_capacitance_leaves_out_rails_and_inputs():
    cell = netlist.render_cell("clkgen", netlist.load_design())
    lines = clkgen.capacitance_lines(cell)
    # the CLK and RST gates of G1 are driven from outside, its series node and output swing
    assert not any("xg1na" in line and "[cgg]" in line for line in lines)
    assert any("xg1na" in line and "[capbd]" in line for line in lines)
    assert not any("xg1na" in line and "[capbs]" in line for line in lines)
    assert any("xd1n.msky130_fd_pr__nfet_01v8[cgg]" in line for line in lines)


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
def tree(linked_tree):
    return linked_tree


def test_bench_at_tt_27(tree, capsys):
    assert clkgen.bench(run="pytest", root=tree, corner_names=["tt_27"]) == []
    out = capsys.readouterr().out
    assert "clkgen bench, run pytest" in out and "| tt_27 |" in out
    assert "gap: phi1 falling to phi2 rising" in out and out.count(", pass") == 2
