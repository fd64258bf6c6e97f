import math
import shutil

import pytest

from arctrim import ROOT, cli, hand, netlist, rest, spec
from arctrim.cellbench import ladder

RATIOS = {"vrefp": 0.58, "vcm": 0.38, "vrefn": 0.18}
DECAP_F = 981e-15
VDD = 1.8
# the tt 27 C sheet of doc/budget.md
TYPICAL = rest.Ladder(50, 0.35, 1.00506, 7375.9, -213.2)


@pytest.fixture
def sizing():
    return netlist.load_design()


@pytest.fixture
def parts():
    return rest.load_parts(ROOT / rest.PARTS)


def figures(current=None, taps=None, decaps=None):
    current = TYPICAL.hand_ua(VDD) if current is None else current
    taps = taps or {tap: ratio * VDD for tap, ratio in RATIOS.items()}
    decaps = decaps or {tap: DECAP_F for tap in ladder.TAPS}
    return {"ladder_ua": current, **{f"{tap}_v": value for tap, value in taps.items()},
            **{f"{tap}_decap_f": value for tap, value in decaps.items()}}


def entry(name="tt_27", **changes):
    return ladder.point(name, VDD, TYPICAL, figures(**changes))


def failed(checks):
    return [check.name for check in checks if not check.passed]


# the sizing against the estimate

def test_committed_sizes_agree_with_the_estimate(sizing, parts):
    table = ladder.sizes(sizing, parts)
    assert table["res_units"] == rest.ladder_units(RATIOS.values()) == 50
    assert table["res_w"] == parts.width_um


@pytest.mark.parametrize("key, value, words", [
    ("res_units", 25, "must be 50, the least count"),
    ("res_w", 0.69, "must be the 0.35 um of templates/rest/parts.toml"),
    ("res_l", 0.45, "is 0.45 um, under the 0.5 um"),
    ("decap_w", 1.9, "is 1.9 um, under the 2 um that cap_mim_m3_1 takes"),
    ("decap_l", float("nan"), "must be a number above zero, not nan"),
    ("current_ua", "five", "must be a number above zero, not 'five'"),
])
def test_spoiled_size_fails_naming_its_key(sizing, parts, key, value, words):
    sizing["ladder"][key] = value
    with pytest.raises(ladder.LadderError, match=f"key 'ladder.{key}' {words}"):
        ladder.sizes(sizing, parts)


@pytest.mark.parametrize("key", ladder.SIZES)
def test_missing_size_fails(sizing, parts, key):
    del sizing["ladder"][key]
    with pytest.raises(ladder.LadderError, match=f"missing key 'ladder.{key}'"):
        ladder.sizes(sizing, parts)


def test_cell_puts_each_tap_on_its_joint(sizing):
    text = netlist.render_cell("ladder", sizing)
    units = sizing["ladder"]["res_units"]
    assert text.count("sky130_fd_pr__res_xhigh_po W=0.35 L=1.00506\n") == units
    for tap, ratio in RATIOS.items():
        above = units - round(ratio * units)
        assert f"XR{above - 1} J{above - 1} {tap.upper()} VSS " in text
        assert f"XR{above} {tap.upper()} J{above + 1} VSS " in text
    assert "XR0 VDD J1 VSS " in text and f"XR{units - 1} J{units - 1} VSS VSS " in text
    assert text.count("sky130_fd_pr__cap_mim_m3_1 W=22 L=22\n") == 3


def test_both_modes_agree(sizing):
    numbers = netlist.render_cell("ladder", sizing)
    parameters = netlist.render_cell("ladder", sizing, "parameters")
    assert ".param res_l=1.00506\n" in parameters and "L={res_l}" in parameters
    assert netlist.substitute(parameters) == numbers


# the hand checks, just past each bound

@pytest.mark.parametrize("ratio, inside", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
                                           (2.0, False), (0.5, False)])
def test_current_just_past_each_bound(ratio, inside):
    checks = ladder.point_checks(entry(current=TYPICAL.hand_ua(VDD) * ratio), RATIOS, DECAP_F)
    assert failed(checks) == ([] if inside else ["current at tt_27"])


@pytest.mark.parametrize("tap", ladder.TAPS)
@pytest.mark.parametrize("off_mv, inside", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_tap_just_past_each_bound(tap, off_mv, inside):
    taps = {name: ratio * VDD for name, ratio in RATIOS.items()}
    taps[tap] += off_mv * 1e-3
    checks = ladder.point_checks(entry(taps=taps), RATIOS, DECAP_F)
    assert failed(checks) == ([] if inside else [f"{tap.upper()} at tt_27"])


def test_swapped_taps_fail():
    taps = {"vrefp": 0.18 * VDD, "vcm": 0.38 * VDD, "vrefn": 0.58 * VDD}
    assert failed(ladder.point_checks(entry(taps=taps), RATIOS, DECAP_F)) == ["VREFP at tt_27", "VREFN at tt_27"]


@pytest.mark.parametrize("ratio, inside", [(1.039, True), (1.041, False), (0.991, True), (0.989, False), (2.0, False),
                                           (0.5, False)])
def test_decoupling_just_past_each_bound(ratio, inside):
    decaps = {tap: DECAP_F for tap in ladder.TAPS}
    decaps["vcm"] = DECAP_F * ratio
    checks = ladder.point_checks(entry(decaps=decaps), RATIOS, DECAP_F)
    assert failed(checks) == ([] if inside else ["VCM decoupling at tt_27"])


def test_sections_skip_the_decoupling():
    checks = ladder.point_checks(entry(decaps={tap: DECAP_F * 1.13 for tap in ladder.TAPS}), RATIOS)
    assert len(checks) == 4 and not failed(checks)


@pytest.mark.parametrize("error, inside", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_length_just_past_each_bound(error, inside):
    assert ladder.length_check(1.00506 * (1 + error), 1.00506).passed == inside


def test_doubled_length_fails():
    assert not ladder.length_check(2.01012, 1.00506).passed


# the decoupling's time constant

def test_time_constant_of_each_tap():
    constants = ladder.time_constants(entry(), RATIOS)
    total = VDD / (TYPICAL.hand_ua(VDD) * 1e-6)
    assert constants["vrefn"] == pytest.approx(total * 0.18 * 0.82 * DECAP_F)
    assert constants["vcm"] == pytest.approx(total * 0.38 * 0.62 * DECAP_F)


@pytest.mark.parametrize("order", [1, -1])
def test_least_time_constant_in_both_orders(order):
    small = {tap: DECAP_F for tap in ladder.TAPS}
    small["vrefp"] = DECAP_F / 3
    entries = [entry("tt_27"), entry("ss_85", decaps=small)][::order]
    seconds, name, tap = ladder.least_time_constant(entries, RATIOS)
    assert (name, tap) == ("ss_85", "vrefp")
    assert seconds == pytest.approx(ladder.time_constants(entries[0 if order == -1 else 1], RATIOS)["vrefp"])


def test_least_time_constant_of_nothing_fails():
    with pytest.raises(ladder.LadderError, match="no point"):
        ladder.least_time_constant([], RATIOS)


@pytest.mark.parametrize("periods, inside", [(1.001, True), (0.999, False)])
def test_hold_just_past_its_bound(periods, inside):
    seconds = ladder.time_constants(entry(), RATIOS)["vrefn"]
    scaled = {tap: DECAP_F * periods / (seconds * 20e6) for tap in ladder.TAPS}
    assert ladder.hold_check([entry(decaps=scaled)], RATIOS, 20e6).passed == inside


# figures of a run

@pytest.mark.parametrize("name", ladder.FIGURES)
@pytest.mark.parametrize("value", [None, float("nan"), "high", [1.0, 2.0]])
def test_missing_or_garbled_figure_fails(name, value, figures_with):
    found = figures_with(figures(), name, value)
    with pytest.raises(ladder.LadderError, match=f"figure {name} is (missing|garbled)"):
        ladder.point("tt_27", VDD, TYPICAL, found)


@pytest.mark.parametrize("name", ["ladder_ua", "vcm_decap_f"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_zero_or_negative_current_or_decoupling_fails(name, value, figures_with):
    with pytest.raises(ladder.LadderError, match="tt_27: "):
        ladder.point("tt_27", VDD, TYPICAL, figures_with(figures(), name, value))


def test_ripple_of_a_period_charge(sizing):
    inputs = spec.load_inputs(ROOT / "specs/idsm.toml")
    unit = hand.unit_capacitance(2.0, 2.0)
    reference, both = ladder.ripples(sizing, inputs, DECAP_F)
    assert reference.charge_c == pytest.approx(unit * 0.40 * VDD)
    assert both.charge_c == pytest.approx(3 * unit * 0.40 * VDD)
    assert both.step_v == pytest.approx(both.charge_c / DECAP_F)
    assert both.lsb == pytest.approx(both.step_v / (0.72 / 1024))


# the step

def copy_tree(tmp_path):
    for name in ("specs", "design", "signoff", "templates"):
        shutil.copytree(ROOT / name, tmp_path / name)


def test_spoiled_sizing_fails_the_step_before_any_run(tmp_path, monkeypatch, capsys):
    copy_tree(tmp_path)
    path = tmp_path / "design/sizing.toml"
    path.write_text(path.read_text().replace("res_units = 50", "res_units = 49"))

    def refuse(*arguments, **keywords):
        raise AssertionError("ngspice ran before the sizing was read")
    monkeypatch.setattr(ladder.rest, "run_all", refuse)
    monkeypatch.setattr(ladder.sweep, "run_corners", refuse)
    with pytest.raises(ladder.LadderError, match="key 'ladder.res_units' must be 50"):
        ladder.bench(run="spoiled", root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_step_fails_with_one_line(monkeypatch, capsys):
    monkeypatch.setattr(ladder, "bench", lambda run=None: ["VCM at tt_27 0.61 is outside -0.5 to 0.5"])
    assert cli.main(["cell", "ladder"]) == 1
    assert capsys.readouterr().err == "arctrim cell: ladder: VCM at tt_27 0.61 is outside -0.5 to 0.5\n"


def test_real_run_at_tt_27(tmp_path, capsys):
    copy_tree(tmp_path)
    assert ladder.bench(run="test", root=tmp_path, corner_names=["tt_27"], sections=()) == []
    out = capsys.readouterr().out
    # the committed length is what the sheet run gives
    assert "unit length: [ladder] res_l 1.00506 um, 1.00506 um from the sheet run at tt_27" in out
    assert "current at tt_27: V/R = 1.8 V / 360.00 kOhm = 5.0000 uA by hand" in out
    assert "| tt_27 | 5.002" in out
    assert math.isfinite(float(out.split("VCM decoupling at tt_27: ")[1].split(" fF")[0]))
