import math
import shutil

import pytest

from arctrim import ROOT, cli, hand, netlist, rest, spec
from arctrim.cellbench import ladder

RATIOS = {"vrefp": 0.58, "vcm": 0.38, "vrefn": 0.18, "vcs": 0.38}
PLATES = {"vrefp": 981e-15, "vcm": 981e-15, "vrefn": 981e-15, "vcs": 249e-15}
VDD = 1.8
# the tt 27 C sheet of doc/budget.md
TYPICAL = {"main": rest.Ladder(50, 0.35, 1.00506, 7375.9, -213.2), "vcs": rest.Ladder(50, 0.35, 2.46928, 7375.9, -213.2)}
MAIN, VCS = ladder.STRINGS


@pytest.fixture
def sizing():
    return netlist.load_design()


@pytest.fixture
def parts():
    return rest.load_parts(ROOT / rest.PARTS)


def figures(currents=None, taps=None, decaps=None):
    currents = currents or {name: value.hand_ua(VDD) for name, value in TYPICAL.items()}
    taps = taps or {tap: ratio * VDD for tap, ratio in RATIOS.items()}
    decaps = decaps or dict(PLATES)
    return {**{f"{name}_ua": value for name, value in currents.items()},
            **{f"{tap}_v": value for tap, value in taps.items()},
            **{f"{tap}_decap_f": value for tap, value in decaps.items()}}


def entry(name="tt_27", **changes):
    return ladder.point(name, VDD, TYPICAL, figures(**changes))


def failed(checks):
    return [check.name for check in checks if not check.passed]


# the sizing against the estimate

def test_committed_sizes_agree_with_the_estimate(sizing, parts):
    table = ladder.sizes(sizing, parts)
    assert table["res_units"] == rest.ladder_units([0.58, 0.38, 0.18]) == 50
    assert table["vcs_res_units"] == rest.ladder_units([0.38]) == 50
    assert table["res_w"] == parts.width_um


def test_committed_vcs_plate_holds_a_period_and_matches_the_main_taps(sizing):
    """VCS's charge follows each bit, so it carries the main taps' plate rather than the least one."""
    table = sizing["ladder"]
    tap_ohm = VDD / (table["vcs_current_ua"] * 1e-6) * 0.38 * 0.62
    side = table["vcs_decap_w"]
    assert table["vcs_decap_l"] == side == table["decap_w"] == table["decap_l"]
    assert tap_ohm * hand.unit_capacitance(side, side) * 20e6 >= 1


@pytest.mark.parametrize("key, value, words", [
    ("res_units", 25, "must be 50, the least count that puts VREFP, VCM and VREFN on joints"),
    ("vcs_res_units", 25, "must be 50, the least count that puts VCS on a joint"),
    ("res_w", 0.69, "must be the 0.35 um of templates/rest/parts.toml"),
    ("res_l", 0.45, "is 0.45 um, under the 0.5 um"),
    ("vcs_res_l", 0.49, "is 0.49 um, under the 0.5 um"),
    ("decap_w", 1.9, "is 1.9 um, under the 2 um that cap_mim_m3_1 takes"),
    ("vcs_decap_l", 1.9, "is 1.9 um, under the 2 um that cap_mim_m3_1 takes"),
    ("decap_l", float("nan"), "must be a number above zero, not nan"),
    ("current_ua", "five", "must be a number above zero, not 'five'"),
    ("vcs_current_ua", 0.0, "must be a number above zero, not 0.0"),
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
    assert ".subckt ladder VDD VSS VREFP VCM VREFN VCS\n" in text
    units = sizing["ladder"]["res_units"]
    assert text.count("sky130_fd_pr__res_xhigh_po W=0.35 L=1.00506\n") == units
    for tap in MAIN.taps:
        above = units - round(RATIOS[tap] * units)
        assert f"XR{above - 1} J{above - 1} {tap.upper()} VSS " in text
        assert f"XR{above} {tap.upper()} J{above + 1} VSS " in text
    assert "XR0 VDD J1 VSS " in text and f"XR{units - 1} J{units - 1} VSS VSS " in text
    assert text.count("XC") == 4 and text.count("sky130_fd_pr__cap_mim_m3_1 W=22 L=22\n") == 4


def test_cell_gives_vcs_its_own_string_and_plate(sizing):
    text = netlist.render_cell("ladder", sizing)
    units = sizing["ladder"]["vcs_res_units"]
    assert text.count("sky130_fd_pr__res_xhigh_po W=0.35 L=2.46928\n") == units
    assert "XS0 VDD JS1 VSS " in text and f"XS{units - 1} JS{units - 1} VSS VSS " in text
    assert "XS30 JS30 VCS VSS " in text and "XS31 VCS JS32 VSS " in text
    on_vcs = [line.split()[0] for line in text.splitlines() if line.startswith("X") and "VCS" in line.split()[1:3]]
    assert on_vcs == ["XS30", "XS31", "XCS"]
    assert text.count("XCS VCS VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22\n") == 1
    # the bench reads each string's current at its first unit
    bench = netlist.render_bench("ladder", sizing, spec.load_inputs(ROOT / "specs/idsm.toml"),
                                 **ladder.context(sizing, spec.load_inputs(ROOT / "specs/idsm.toml")))
    assert "@r.xladder.xr0.rend1[i]" in bench and "@r.xladder.xs0.rend1[i]" in bench
    assert "Xladder vdd 0 vrefp vcm vrefn vcs ladder\n" in bench


def test_both_modes_agree(sizing):
    numbers = netlist.render_cell("ladder", sizing)
    parameters = netlist.render_cell("ladder", sizing, "parameters")
    assert ".param res_l=1.00506\n" in parameters and "L={res_l}" in parameters
    assert ".param vcs_res_l=2.46928\n" in parameters and "L={vcs_res_l}" in parameters
    assert netlist.substitute(parameters) == numbers


# the hand checks, just past each bound

@pytest.mark.parametrize("string", ladder.STRINGS, ids=lambda string: string.name)
@pytest.mark.parametrize("ratio, inside", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False),
                                           (2.0, False), (0.5, False)])
def test_current_just_past_each_bound(string, ratio, inside):
    currents = {name: value.hand_ua(VDD) for name, value in TYPICAL.items()}
    currents[string.name] *= ratio
    checks = ladder.point_checks(entry(currents=currents), RATIOS, PLATES)
    assert failed(checks) == ([] if inside else [f"{string.label} current at tt_27"])


def test_strings_swapped_fail_both():
    currents = {"main": TYPICAL["vcs"].hand_ua(VDD), "vcs": TYPICAL["main"].hand_ua(VDD)}
    checks = ladder.point_checks(entry(currents=currents), RATIOS, PLATES)
    assert failed(checks) == ["main string current at tt_27", "VCS string current at tt_27"]


@pytest.mark.parametrize("tap", ladder.TAPS)
@pytest.mark.parametrize("off_mv, inside", [(0.49, True), (0.51, False), (-0.49, True), (-0.51, False)])
def test_tap_just_past_each_bound(tap, off_mv, inside):
    taps = {name: ratio * VDD for name, ratio in RATIOS.items()}
    taps[tap] += off_mv * 1e-3
    checks = ladder.point_checks(entry(taps=taps), RATIOS, PLATES)
    assert failed(checks) == ([] if inside else [f"{tap.upper()} at tt_27"])


def test_swapped_taps_fail():
    taps = {"vrefp": 0.18 * VDD, "vcm": 0.38 * VDD, "vrefn": 0.58 * VDD, "vcs": 0.38 * VDD}
    assert failed(ladder.point_checks(entry(taps=taps), RATIOS, PLATES)) == ["VREFP at tt_27", "VREFN at tt_27"]


def test_vcs_one_unit_off_fails():
    taps = {name: ratio * VDD for name, ratio in RATIOS.items()}
    taps["vcs"] = 0.36 * VDD
    assert failed(ladder.point_checks(entry(taps=taps), RATIOS, PLATES)) == ["VCS at tt_27"]


@pytest.mark.parametrize("tap", ["vcm", "vcs"])
@pytest.mark.parametrize("ratio, inside", [(1.039, True), (1.041, False), (0.991, True), (0.989, False), (2.0, False),
                                           (0.5, False)])
def test_decoupling_just_past_each_bound(tap, ratio, inside):
    decaps = dict(PLATES)
    decaps[tap] = PLATES[tap] * ratio
    checks = ladder.point_checks(entry(decaps=decaps), RATIOS, PLATES)
    assert failed(checks) == ([] if inside else [f"{tap.upper()} decoupling at tt_27"])


def test_main_plate_on_vcs_fails():
    decaps = dict(PLATES, vcs=PLATES["vrefp"])
    assert failed(ladder.point_checks(entry(decaps=decaps), RATIOS, PLATES)) == ["VCS decoupling at tt_27"]


def test_sections_skip_the_decoupling():
    checks = ladder.point_checks(entry(decaps={tap: value * 1.13 for tap, value in PLATES.items()}), RATIOS)
    assert len(checks) == 6 and not failed(checks)


@pytest.mark.parametrize("string", ladder.STRINGS, ids=lambda string: string.name)
@pytest.mark.parametrize("error, inside", [(0.99e-3, True), (1.01e-3, False), (-0.99e-3, True), (-1.01e-3, False)])
def test_length_just_past_each_bound(string, error, inside):
    check = ladder.length_check(string, 2.46928 * (1 + error), 2.46928)
    assert check.passed == inside and check.name == f"{string.label} unit length"


def test_doubled_length_fails():
    assert not ladder.length_check(MAIN, 2.01012, 1.00506).passed
    assert not ladder.length_check(VCS, 1.00506, 2.46928).passed


# the decoupling's time constant

def test_time_constant_of_each_tap():
    constants = ladder.time_constants(entry(), RATIOS)
    main = VDD / (TYPICAL["main"].hand_ua(VDD) * 1e-6)
    vcs = VDD / (TYPICAL["vcs"].hand_ua(VDD) * 1e-6)
    assert constants["vrefn"] == pytest.approx(main * 0.18 * 0.82 * PLATES["vrefn"])
    assert constants["vcm"] == pytest.approx(main * 0.38 * 0.62 * PLATES["vcm"])
    assert constants["vcs"] == pytest.approx(vcs * 0.38 * 0.62 * PLATES["vcs"])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("tap", ["vrefp", "vcs"])
def test_least_time_constant_in_both_orders(order, tap):
    small = dict(PLATES)
    small[tap] = PLATES[tap] / 3
    entries = [entry("tt_27"), entry("ss_85", decaps=small)][::order]
    seconds, name, found = ladder.least_time_constant(entries, RATIOS)
    assert (name, found) == ("ss_85", tap)
    assert seconds == pytest.approx(ladder.time_constants(entries[0 if order == -1 else 1], RATIOS)[tap])


def test_least_time_constant_of_nothing_fails():
    with pytest.raises(ladder.LadderError, match="no point"):
        ladder.least_time_constant([], RATIOS)


@pytest.mark.parametrize("tap", ["vrefn", "vcs"])
@pytest.mark.parametrize("periods, inside", [(1.001, True), (0.999, False)])
def test_hold_just_past_its_bound(tap, periods, inside):
    # every other tap well above a period, this one just past it
    constants = ladder.time_constants(entry(), RATIOS)
    decaps = {name: PLATES[name] * 2 / (constants[name] * 20e6) for name in PLATES}
    decaps[tap] = PLATES[tap] * periods / (constants[tap] * 20e6)
    check = ladder.hold_check([entry(decaps=decaps)], RATIOS, 20e6)
    assert check.passed == inside and f"at {tap.upper()}," in check.detail


# figures of a run

@pytest.mark.parametrize("name", ladder.FIGURES)
@pytest.mark.parametrize("value", [None, float("nan"), "high", [1.0, 2.0]])
def test_missing_or_garbled_figure_fails(name, value, figures_with):
    found = figures_with(figures(), name, value)
    with pytest.raises(ladder.LadderError, match=f"figure {name} is (missing|garbled)"):
        ladder.point("tt_27", VDD, TYPICAL, found)


@pytest.mark.parametrize("name", ["main_ua", "vcs_ua", "vcm_decap_f", "vcs_decap_f"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_zero_or_negative_current_or_decoupling_fails(name, value, figures_with):
    with pytest.raises(ladder.LadderError, match="tt_27: "):
        ladder.point("tt_27", VDD, TYPICAL, figures_with(figures(), name, value))


def test_ripple_of_a_period_charge(sizing):
    inputs = spec.load_inputs(ROOT / "specs/idsm.toml")
    unit = hand.unit_capacitance(2.0, 2.0)
    references, turned, both = ladder.ripples(sizing, inputs, PLATES)
    assert references.charge_c == turned.charge_c == pytest.approx(unit * 0.40 * VDD)
    assert references.step_v == pytest.approx(references.charge_c / PLATES["vrefp"])
    assert turned.step_v == pytest.approx(turned.charge_c / PLATES["vcs"])
    assert both.charge_c == pytest.approx(3 * unit * 0.40 * VDD)
    assert both.lsb == pytest.approx(both.charge_c / PLATES["vcs"] / (0.72 / 1024))


# the step

def copy_tree(tmp_path):
    for name in ("specs", "design", "signoff", "templates"):
        shutil.copytree(ROOT / name, tmp_path / name)


@pytest.mark.parametrize("old, new, words", [("res_units = 50", "res_units = 49", "key 'ladder.res_units' must be 50"),
                                             ("vcs_res_units = 50", "vcs_res_units = 19",
                                              "key 'ladder.vcs_res_units' must be 50")])
def test_spoiled_sizing_fails_the_step_before_any_run(tmp_path, monkeypatch, old, new, words):
    copy_tree(tmp_path)
    path = tmp_path / "design/sizing.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))

    def refuse(*arguments, **keywords):
        raise AssertionError("ngspice ran before the sizing was read")
    monkeypatch.setattr(ladder.rest, "run_all", refuse)
    monkeypatch.setattr(ladder.sweep, "run_corners", refuse)
    with pytest.raises(ladder.LadderError, match=words):
        ladder.bench(run="spoiled", root=tmp_path)
    assert not (tmp_path / "build").exists()


def test_step_fails_with_one_line(monkeypatch, capsys):
    monkeypatch.setattr(ladder, "bench", lambda run=None: ["VCS at tt_27 0.61 is outside -0.5 to 0.5"])
    assert cli.main(["cell", "ladder"]) == 1
    assert capsys.readouterr().err == "arctrim cell: ladder: VCS at tt_27 0.61 is outside -0.5 to 0.5\n"


def test_real_run_at_tt_27(tmp_path, capsys):
    copy_tree(tmp_path)
    assert ladder.bench(run="test", root=tmp_path, corner_names=["tt_27"], sections=()) == []
    out = capsys.readouterr().out
    # the committed lengths are what the sheet run gives
    assert "main string unit length: [ladder] res_l 1.00506 um, 1.00506 um from the sheet run at tt_27" in out
    assert "VCS string unit length: [ladder] vcs_res_l 2.46928 um, 2.46928 um from the sheet run at tt_27" in out
    assert "main string current at tt_27: V/R = 1.8 V / 360.00 kOhm = 5.0000 uA by hand" in out
    assert "VCS string current at tt_27: V/R = 1.8 V / 900.00 kOhm = 2.0000 uA by hand" in out
    assert "| tt_27 | 5.002" in out
    assert math.isfinite(float(out.split("VCS decoupling at tt_27: ")[1].split(" fF")[0]))
