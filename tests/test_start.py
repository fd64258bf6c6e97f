import copy
import re
import shutil
from dataclasses import replace

import pytest

from arctrim import ROOT, gmid, netlist, spec, start, variant

# the regular-Vt inverters committed before the supply-current window
SIZING = variant.load("regular-inverters")[1]

# the lvt inverters, pfet_01v8_lvt at W = 5 um and nfet_01v8_lvt at W = 3 um, beside the lvt legs at 1 um,
# which design/sizing.toml commits
LVT = variant.load("p-lvt-p30-n20-2-1")[1]
CORNER = spec.load_limits().corner("tt_27")

# the trim word that the amp bench holds at tt_27 for the regular-Vt sizing, and for the lvt sizing
CODE = 102
LVT_CODE = 136

# The bins of sbamp's lengths in one step each, which is enough where every length lies on an edge. The
# lvt devices span the bins of the lvt inverters (2 and 3 um) and of the legs (8 um), at both widths.
BINS = {"nfet_01v8": (0.5, 1.0), "pfet_01v8": (0.5, 1.0), "nfet_01v8_lvt": (2.0, 8.0), "pfet_01v8_lvt": (2.0, 8.0)}
GRID = replace(gmid.load_grid().only(BINS), steps=1)

ESTIMATE = {"idda_ua": 8.0, "ugf_mhz": 500.0, "ugf_own_mhz": 420.0, "gain_db": 46.02}
SIMULATED = {"idda_ua": 10.0, "ugf_mhz": 400.0, "gain_db": 40.0}


def sized(**changes):
    sizing = copy.deepcopy(SIZING)
    sizing["sbamp"].update(changes)
    return sizing


def linked(root):
    root.mkdir(parents=True, exist_ok=True)
    for name in ("design", "signoff", "specs", "templates"):
        (root / name).symlink_to(ROOT / name)
    return root


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    """A checkout whose tables hold sbamp's bins at tt_27, swept afresh."""
    root = linked(tmp_path_factory.mktemp("start"))
    for table in gmid.sweep(GRID, CORNER, root / "build/runs/gmid").values():
        gmid.write_table(table, "pytest", root)
    return root


@pytest.fixture(scope="module")
def tables(root):
    return start.load_tables(SIZING, "tt_27", root, GRID)


# ratios

def test_gain_ratio_is_taken_in_volts():
    assert start.ratios(ESTIMATE, SIMULATED)["gain_db"] == pytest.approx(2.0, rel=1e-3)


def test_ratios_are_estimate_over_simulation():
    assert start.ratios(ESTIMATE, SIMULATED) == pytest.approx(
        {"idda_ua": 0.8, "ugf_mhz": 1.25, "ugf_own_mhz": 1.05, "gain_db": 2.0}, rel=1e-3)
    turned = start.ratios({"idda_ua": 10.0, "ugf_mhz": 400.0, "ugf_own_mhz": 300.0, "gain_db": 40.0},
                          {"idda_ua": 8.0, "ugf_mhz": 500.0, "gain_db": 46.02})
    assert turned == pytest.approx({"idda_ua": 1.25, "ugf_mhz": 0.8, "ugf_own_mhz": 0.6, "gain_db": 0.5}, rel=1e-3)


@pytest.mark.parametrize("source, name", [("estimate", name) for name in ESTIMATE]
                         + [("simulation", name) for name in SIMULATED])
@pytest.mark.parametrize("value", [None, "8.0", float("nan"), True])
def test_missing_or_garbled_value_fails(source, name, value):
    values = {"estimate": dict(ESTIMATE), "simulation": dict(SIMULATED)}
    if value is None:
        del values[source][name]
    else:
        values[source][name] = value
    with pytest.raises(start.StartError, match=f"the {source} is"):
        start.ratios(values["estimate"], values["simulation"])


@pytest.mark.parametrize("name", ["idda_ua", "ugf_mhz"])
def test_zero_simulation_fails(name):
    with pytest.raises(start.StartError, match="no ratio can be taken"):
        start.ratios(ESTIMATE, dict(SIMULATED, **{name: 0.0}))


# bounds of the ratios

ONES = {"idda_ua": 1.0, "ugf_mhz": 1.0, "ugf_own_mhz": 1.0, "gain_db": 1.0}


@pytest.mark.parametrize("name", start.BOUNDS)
@pytest.mark.parametrize("end", [0, 1])
@pytest.mark.parametrize("step, outside", [(-1e-4, False), (1e-4, True)])
def test_just_past_each_end_of_each_bound(name, end, step, outside):
    bound = start.BOUNDS[name][end]
    value = bound + (step if end else -step)
    assert start.judge(dict(ONES, **{name: value})) == ([name] if outside else [])


def test_the_ugf_with_the_load_alone_is_not_judged():
    assert start.judge(dict(ONES, ugf_mhz=1.41)) == []


@pytest.mark.parametrize("turned", [False, True])
def test_furthest_outside_comes_first_in_both_orders(turned):
    found = {"idda_ua": 1.05, "ugf_mhz": 1.0, "ugf_own_mhz": 0.90, "gain_db": 0.98}
    if turned:
        found = dict(reversed(found.items()))
    assert start.judge(found) == ["ugf_own_mhz", "idda_ua"]


@pytest.mark.parametrize("name", start.BOUNDS)
@pytest.mark.parametrize("value", [None, float("nan"), "1.0", True])
def test_judge_without_a_number_fails(figures_with, name, value):
    with pytest.raises(start.StartError, match=f"the {name} ratio is"):
        start.judge(figures_with(ONES, name, value))


def test_verdict_names_the_ratio_and_the_corner():
    assert start.verdict([("ff_85", "ugf_own_mhz", 1.1612)]) == \
        "the ugf_own_mhz ratio at ff_85 is 1.161, outside 0.97 to 1.15"


# current below the table's VDS

def test_current_below_the_least_vds_falls_in_proportion(tables):
    table = tables["inv_n"]
    least = table.drains[0]
    full = start.current(table, 0.5, 0.7, least)
    assert full == pytest.approx(table.current(0.5, 0.7, least))
    for fraction in (0.9, 0.5, 0.1):
        assert start.current(table, 0.5, 0.7, least * fraction) == pytest.approx(full * fraction)
    assert start.current(table, 0.5, 0.7, 0.0) == 0.0


# sbamp from the tables

@pytest.mark.parametrize("sizing, words", [
    (sized(inv_n_w=2.0), "sbamp.inv_n_w is 2 um, but the nfet_01v8 tables hold W = 3 um only"),
    (sized(inv_p_w=1.0), "sbamp.inv_p_w is 1 um, but the pfet_01v8 tables hold W = 5 um only"),
    ({**LVT, "sbamp": {**LVT["sbamp"], "inv_p_w": 3.0}},
     "sbamp.inv_p_w is 3 um, but the pfet_01v8_lvt tables hold W = 1 and 5 um only"),
    ({**LVT, "sbamp": {**LVT["sbamp"], "leg_n_w": 5.0}},
     "sbamp.leg_n_w is 5 um, but the nfet_01v8_lvt tables hold W = 1 and 3 um only"),
])
def test_width_that_no_table_holds_fails_in_one_line(root, sizing, words):
    with pytest.raises(start.StartError, match=re.escape(words)) as error:
        start.load_tables(sizing, "tt_27", root, GRID)
    assert "\n" not in str(error.value)


def test_device_that_the_grid_lacks_fails(root):
    grid = replace(GRID, widths={device: GRID.widths[device] for device in BINS if device != "pfet_01v8"},
                   edges={device: GRID.edges[device] for device in BINS if device != "pfet_01v8"})
    with pytest.raises(start.StartError, match="sbamp.inv_p_device is pfet_01v8, which has no gm/ID table in"):
        start.load_tables(SIZING, "tt_27", root, grid)


def test_each_role_reads_the_table_of_its_own_width(root):
    tables = start.load_tables(LVT, "tt_27", root, GRID)
    assert {role: (table.device, table.width) for role, table in tables.items()} == {
        "inv_n": ("nfet_01v8_lvt", 3.0), "inv_p": ("pfet_01v8_lvt", 5.0), "leg_n": ("nfet_01v8_lvt", 1.0),
        "leg_p": ("pfet_01v8_lvt", 1.0)}


@pytest.mark.parametrize("inverter, leg", [(3.0, 1.0), (1.0, 3.0)])
def test_two_roles_of_one_device_at_unequal_widths_in_both_orders(root, inverter, leg):
    sizing = {**LVT, "sbamp": {**LVT["sbamp"], "inv_n_w": inverter, "leg_n_w": leg}}
    tables = start.load_tables(sizing, "tt_27", root, GRID)
    assert (tables["inv_n"].width, tables["leg_n"].width) == (inverter, leg)

    # the kit's threshold moves with W, so the two tables differ in more than the width
    narrow, wide = sorted((tables["inv_n"], tables["leg_n"]), key=lambda table: table.width)
    assert wide.lookup("id_w", 4.0, 0.6, 0.9) != pytest.approx(narrow.lookup("id_w", 4.0, 0.6, 0.9), rel=1e-2)


@pytest.mark.parametrize("code", [-1, 256, True, 102.0, "102"])
def test_code_outside_the_trim_word_fails(tables, code):
    with pytest.raises(start.StartError, match="is not a trim word of 4 bits a leg"):
        start.amplifier(SIZING, tables, code, CORNER.vdd)


@pytest.mark.parametrize("code, legs", [(0, (9, 9)), (0x1F, (24, 10)), (0xF1, (10, 24)), (255, (24, 24))])
def test_code_sets_the_leg_fingers(tables, code, legs):
    amplifier = start.amplifier(SIZING, tables, code, CORNER.vdd)
    assert (amplifier.leg_p.fingers, amplifier.leg_n.fingers) == legs


@pytest.mark.parametrize("table, key", [("sbamp", None), ("bias", None), ("sbamp", "leg_n_l"), ("bias", "vcm_ratio")])
def test_sizing_without_a_size_fails(root, table, key):
    sizing = copy.deepcopy(SIZING)
    if key:
        del sizing[table][key]
    else:
        del sizing[table]
    with pytest.raises(start.StartError, match=r"no \[sbamp\] or \[bias\]" if key is None else f"no size {table}.{key}"):
        start.load_tables(sizing, "tt_27", root, GRID)


def test_bias_point_at_tt_27_balances_and_draws_the_bench_current(tables):
    amplifier = start.amplifier(SIZING, tables, CODE, CORNER.vdd)
    estimate = amplifier.estimate(spec.load_inputs().amplifier.load_f)
    residuals = amplifier.residuals([estimate[name] for name in ("vb", "vsp", "vsn", "vtrip")])
    assert max(abs(residuals)) < 1e-4

    # I(VDDA) of the amp bench at tt_27 with the code held
    assert estimate["idda_ua"] == pytest.approx(7.96, rel=0.03)


def test_bias_point_of_the_lvt_inverters_balances(root):
    amplifier = start.amplifier(LVT, start.load_tables(LVT, "tt_27", root, GRID), LVT_CODE, CORNER.vdd)
    estimate = amplifier.estimate(spec.load_inputs().amplifier.load_f)
    residuals = amplifier.residuals([estimate[name] for name in ("vb", "vsp", "vsn", "vtrip")])
    assert max(abs(residuals)) < 1e-4


# the step against the amp bench in ngspice

@pytest.mark.parametrize("change, words", [
    (lambda path: path.unlink(), "no such table"),
    (lambda path: path.write_text("\n".join((lines := path.read_text().splitlines())[:20] + [lines[20] + "\tx"]
                                            + lines[21:]) + "\n"), "line 21 is not numbers"),
    (lambda path: path.write_text(path.read_text().replace("# bin edges um 2 4 8", "# bin edges um 2 4 6 8")),
     "the bin edges of line 3 must be lengths"),
])
def test_a_broken_table_fails_before_the_bench_runs(root, tmp_path, change, words):
    # tt_27's tables stand in for ff_85's, and the last one that start reads is broken
    broken = linked(tmp_path / "checkout")
    shutil.copytree(root / gmid.TABLES, broken / gmid.TABLES)
    for device, width in GRID.sets():
        text = gmid.table_path(device, width, "tt_27", broken).read_text()
        gmid.table_path(device, width, "ff_85", broken).write_text(
            text.replace("corner tt_27 process tt temp 27", "corner ff_85 process ff temp 85"))
    change(gmid.table_path("pfet_01v8_lvt", 1.0, "ff_85", broken))
    with pytest.raises(gmid.GmidError, match=f"build/tables/gmid/pfet_01v8_lvt/w1/ff_85.tsv: {words}"):
        start.start(run="pytest", root=broken, corner_names=("tt_27", "ff_85"), grid=GRID)
    assert not (broken / "build/runs/pytest").exists()


def test_a_table_of_another_grid_fails_before_the_bench_runs(root):
    with pytest.raises(gmid.GmidError, match="nfet_01v8_lvt/w3/tt_27.tsv: its L differ from templates/gmid/grid.toml"):
        start.start(run="pytest-stale", root=root, corner_names=("tt_27",), grid=replace(GRID, steps=2))
    assert not (root / "build/runs/pytest-stale").exists()


# The estimate leaves out INV1's role switches, whose pole with the lvt inverters' gate takes a
# quarter of the bench's UGF, so the committed sizing misses the UGF bound here.
@pytest.mark.xfail(strict=True, reason="listed miss arctrim:start:ugf-switches in signoff/pending")
def test_start_at_tt_27(root, capsys):
    rows, misses = start.start(run="pytest", root=root, corner_names=("tt_27",), grid=GRID)
    [(name, code, estimate, simulated, found)] = rows
    assert (name, code) == ("tt_27", LVT_CODE)
    assert misses == []
    assert 0.97 <= found["idda_ua"] <= 1.03 and 0.97 <= found["gain_db"] <= 1.03

    lines = capsys.readouterr().out.splitlines()
    assert f"| tt_27 | {LVT_CODE} | {estimate['idda_ua']:.2f} / {simulated['idda_ua']:.2f} | " in "\n".join(lines)
    assert (root / "build/runs/pytest/start-tt_27/run.log").is_file()
