import math
import re
import shutil

import pytest

from arctrim import ROOT, cli, netlist, ngspice, kit, spec, sweep
from arctrim.cellbench import capbank


@pytest.fixture
def sizing():
    return netlist.load_design()


@pytest.fixture
def bank(sizing):
    return capbank.check_sizing(sizing)


def exact(bank, corner="tt_27", scale=None, passive=False):
    """A point whose every figure is the hand's, each capacitor scaled as asked."""
    scale = scale or {}
    values = {name: bank.hand_f(name) * scale.get(name, 1.0) for name in capbank.CAPACITORS}
    return capbank.Point(corner, values, dict(values), 0.0, passive)


def figures_of(point):
    found = {f"capbank_{name}_f": value for name, value in point.values.items()}
    found.update({f"capbank_{name}_return_f": value for name, value in point.returns.items()})
    found["capbank_vss_f"] = point.vss
    return found


# sizing and the cell

def test_the_committed_bank(bank):
    assert bank.units == {"c11": 2, "c12": 20, "c21": 8, "c22": 16, "cref": 1}
    assert (bank.rows, bank.columns, bank.dummies) == (7, 7, 34)
    assert bank.unit_f == pytest.approx(2e-15 * 2.15 * 2.15, rel=1e-12)


@pytest.mark.parametrize("key, value, words", [
    ("dummy_units", 33, "'capbank.dummy_units' is 33, but the ring around a 7 by 7 core takes 32 and the core has 2"),
    ("dummy_units", 35, "'capbank.dummy_units' is 35"),
    ("core_rows", 6, "a core of capbank.core_rows 6 by capbank.core_columns 7 holds 42 units, under the 47"),
    ("core_rows", 7.0, "key 'capbank.core_rows' must be a whole number of at least 1, not 7.0"),
    ("core_columns", "seven", "key 'capbank.core_columns' must be a whole number of at least 1, not 'seven'"),
    ("core_columns", True, "key 'capbank.core_columns' must be a whole number"),
    ("dummy_units", -1, "key 'capbank.dummy_units' must be a whole number of at least 0, not -1"),
    ("c11_units", 3, "'capbank.c11_units', 'capbank.cref_units', the core's 1 spare place are odd counts"),
])
def test_a_garbled_or_inconsistent_bank_fails(sizing, key, value, words):
    sizing["capbank"][key] = value
    with pytest.raises(capbank.CapbankError, match=re.escape(words)):
        capbank.check_sizing(sizing)


@pytest.mark.parametrize("key", ["core_rows", "core_columns", "dummy_units"])
def test_a_missing_key_fails(sizing, key):
    del sizing["capbank"][key]
    with pytest.raises(capbank.CapbankError, match=f"missing key 'capbank.{key}'"):
        capbank.check_sizing(sizing)


def test_an_even_core_takes_even_counts(sizing):
    sizing["capbank"].update(cref_units=2, core_rows=6, core_columns=8, dummy_units=2 * 14 + 4)
    assert capbank.check_sizing(sizing).dummies == 32


def test_the_cell_repeats_each_unit(sizing, bank):
    text = netlist.render_cell("capbank", sizing)
    ports = re.search(r"^\.subckt capbank (.*)$", text, re.M)[1].split()
    assert ports == [f"{name.upper()}{plate}" for name in capbank.CAPACITORS for plate in "TB"] + ["VSS"]
    for name in capbank.CAPACITORS:
        label = name.upper()
        units = re.findall(rf"^X{label}_\d+ {label}T {label}B sky130_fd_pr__cap_mim_m3_1 W=2 L=2$", text, re.M)
        assert len(units) == bank.units[name]
    dummies = re.findall(r"^XDUMMY_\d+ VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2 L=2$", text, re.M)
    assert len(dummies) == bank.dummies
    assert " m=" not in text
    assert len(re.findall(r"^X", text, re.M)) == sum(bank.units.values()) + bank.dummies


def test_both_modes_agree(sizing):
    parameters = netlist.render_cell("capbank", sizing, "parameters")
    assert ".param unit_w=2\n" in parameters and "W={unit_w} L={unit_l}" in parameters
    assert "dummy_units" not in parameters
    assert netlist.substitute(parameters) == netlist.render_cell("capbank", sizing)


@pytest.mark.parametrize("value", [2.5, -1, "many"])
def test_a_garbled_count_fails_in_the_template(sizing, value):
    sizing["capbank"]["dummy_units"] = value
    with pytest.raises(netlist.NetlistError, match="key 'capbank.dummy_units' must be a whole count"):
        netlist.render_cell("capbank", sizing)


# the checks

def test_exact_figures_pass(bank):
    assert capbank.judge([exact(bank), exact(bank, "ss_m40")], bank) == []


@pytest.mark.parametrize("ppm, misses", [(9.99, 0), (10.01, 2)])
def test_ratio_just_either_side_of_its_bound(bank, ppm, misses):
    found = capbank.judge([exact(bank, scale={"c11": 1 + ppm * 1e-6})], bank)
    assert len(found) == misses
    if misses:
        assert found[0] == "a1 is +10.0 ppm off 2/20 at tt_27, past 10 ppm"
        assert found[1].startswith("Cref/C11 is -10.0 ppm off 1/2 at tt_27")


def test_a_unit_short_of_c22_fails_a2(bank):
    found = capbank.judge([exact(bank, scale={"c22": 15 / 16}), exact(bank, "ff_85")], bank)
    assert found[0].startswith("a2 is +66666.7 ppm off 8/16 at tt_27")
    assert any(miss.startswith("C22 is 138.6750 fF at tt_27 against 147.9200 fF by hand, -6.25%") for miss in found)


@pytest.mark.parametrize("scale, misses", [(1.0099, 0), (1.0101, 5), (0.9899, 5), (2.0, 5)])
def test_value_just_either_side_of_its_bound(bank, scale, misses):
    found = capbank.judge([exact(bank, scale=dict.fromkeys(capbank.CAPACITORS, scale))], bank)
    assert len(found) == misses
    assert all(" by hand, " in miss for miss in found)


def test_values_at_the_passive_corners_are_not_held_to_the_hand(bank):
    low = exact(bank, "cap_low_27", dict.fromkeys(capbank.CAPACITORS, 0.81), passive=True)
    assert capbank.judge([exact(bank), low], bank) == []
    skewed = exact(bank, "cap_low_27", {"c21": 0.81 * (1 + 20e-6), "c22": 0.81}, passive=True)
    assert capbank.judge([exact(bank), skewed], bank) == ["a2 is +20.0 ppm off 8/16 at cap_low_27, past 10 ppm"]


def test_a_charge_that_returns_elsewhere_fails(bank):
    point = exact(bank)
    point.returns["c12"] *= 1 + 10.01e-6
    assert capbank.judge([point], bank) == [
        "C12's bottom plate returns +10.0 ppm of its top plate's charge at tt_27, past 10 ppm"]


@pytest.mark.parametrize("share, misses", [(9.99e-6, 0), (10.01e-6, 1), (-10.01e-6, 1)])
def test_charge_on_vss_just_either_side_of_its_bound(bank, share, misses):
    point = exact(bank)
    point = capbank.Point(point.corner, point.values, point.returns, share * sum(point.values.values()))
    found = capbank.judge([point], bank)
    assert len(found) == misses
    assert all(miss.startswith("VSS carries") for miss in found)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_is_named_in_either_order(bank, order):
    points = [exact(bank, "tt_27", {"c11": 1 + 12e-6}), exact(bank, "sf_85", {"c11": 1 + 30e-6})][::order]
    found = capbank.judge(points, bank)
    assert found[0] == "a1 is +30.0 ppm off 2/20 at sf_85, past 10 ppm"
    points = [exact(bank, "tt_27", {"c22": 1.02}), exact(bank, "ss_m40", {"c22": 0.97})][::order]
    found = [miss for miss in capbank.judge(points, bank) if miss.startswith("C22 is")]
    assert found == ["C22 is 143.4824 fF at ss_m40 against 147.9200 fF by hand, -3.00%, past 1%"]


def test_no_point_fails(bank):
    with pytest.raises(capbank.CapbankError, match="no corner was run"):
        capbank.judge([], bank)


@pytest.mark.parametrize("key, value", [("capbank_c12_f", None), ("capbank_c21_return_f", None),
                                        ("capbank_vss_f", None), ("capbank_c11_f", math.nan),
                                        ("capbank_cref_f", [1e-15, 2e-15]), ("capbank_c22_f", math.inf)])
def test_a_missing_or_garbled_figure_fails(bank, figures_with, key, value):
    found = figures_with(figures_of(exact(bank)), key, value)
    with pytest.raises(capbank.CapbankError, match=f"capbank at tt_27: figure {key} is (missing|garbled)"):
        capbank.point("tt_27", found)


@pytest.mark.parametrize("value", [0.0, -9.245e-15])
def test_a_capacitance_of_zero_or_below_fails(bank, value):
    found = figures_of(exact(bank))
    found["capbank_c21_f"] = value
    with pytest.raises(capbank.CapbankError, match="figure capbank_c21_f is .* not a capacitance"):
        capbank.point("tt_27", found)


# the step

def copy_root(tmp_path):
    for folder in ("templates/cells", "templates/benches"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for file in ("signoff/idsm.limits.toml", "specs/idsm.toml", "design/sizing.toml"):
        (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / file, tmp_path / file)
    return tmp_path


def never(*arguments, **keywords):
    raise AssertionError("simulated before its inputs were checked")


@pytest.mark.parametrize("file, old, new, words", [
    ("design/sizing.toml", "dummy_units = 34", "dummy_units = 30", "'capbank.dummy_units' is 30"),
    ("design/sizing.toml", "core_rows = 7\n", "", "missing key 'capbank.core_rows'"),
    ("design/sizing.toml", "c12_units = 20", "c12_units = 0", "'capbank.c12_units' must be a whole number"),
    ("specs/idsm.toml", "[supply]", "[supplies]", "specs/idsm.toml"),
    ("signoff/idsm.limits.toml", 'process = "tt"', 'process = "nokit"', "unknown process 'nokit'"),
])
def test_a_garbled_input_fails_before_any_run(tmp_path, monkeypatch, file, old, new, words):
    root = copy_root(tmp_path)
    path = root / file
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(sweep, "run_corners", never)
    monkeypatch.setattr(ngspice, "run", never)
    with pytest.raises(ValueError, match=re.escape(words)):
        capbank.bench(run="cell-capbank-test", root=root)


def test_the_step_prints_its_table_and_names_each_miss(tmp_path, monkeypatch, capsys, bank):
    root = copy_root(tmp_path)
    limits = spec.load_limits(root / "signoff/idsm.limits.toml")

    def corners(name, text, places, figures, run, cell, root):
        assert name == "capbank" and run == "cell-capbank-test" and cell.startswith("* generated by arctrim netlist")
        scale = {"c12": 1 + 40e-6}
        return [ngspice.Result(name, place.name, figures_of(exact(bank, place.name, scale if place.name == "ss_85"
                                                                  else None))) for place in places]

    def passive(name, text, place, figures, header, folder):
        assert header[0].endswith(" ll" if place == "cap_low_27" else " hh")
        return ngspice.Result(name, place, figures_of(exact(bank, place, passive=True)))

    monkeypatch.setattr(sweep, "run_corners", corners)
    monkeypatch.setattr(ngspice, "run", passive)
    misses = capbank.bench(run="cell-capbank-test", root=root)
    assert misses == ["a1 is -40.0 ppm off 2/20 at ss_85, past 10 ppm"]
    out = capsys.readouterr().out
    assert "capbank, run cell-capbank-test, AC at 1 MHz" in out
    rows = [line for line in out.splitlines() if re.match(r"\| (\w+_(m40|27|85)) \|", line)]
    assert len(rows) == len(limits.corners) + len(capbank.PASSIVE_CORNERS)
    assert "| ss_85 | 18.4900 | 184.9074 |" in out
    assert f"misses: {misses[0]}" in out


def test_the_cli_exits_1_naming_the_miss(monkeypatch, capsys):
    monkeypatch.setattr(capbank, "bench", lambda run=None: ["a2 is +20.0 ppm off 8/16 at ff_85, past 10 ppm"])
    assert cli.main(["cell", "capbank", "--run", "cell-capbank-test"]) == 1
    assert capsys.readouterr().err == "arctrim cell: capbank: a2 is +20.0 ppm off 8/16 at ff_85, past 10 ppm\n"


# one real run

def run_at_tt_27(tmp_path, cell):
    limits = spec.load_limits()
    inputs = spec.load_inputs()
    sizing = netlist.load_design()
    corner = limits.corner("tt_27")
    text = netlist.render_bench("capbank", sizing, inputs, **capbank.context(sizing, inputs))
    result = ngspice.run("capbank", text, corner, capbank.figure_names(), header=[*kit.model_lines(corner), cell],
                         folder=tmp_path / "capbank-tt_27")
    return capbank.point(corner.name, result.figures)


def test_the_bank_at_tt_27_meets_its_counts_and_the_hand(tmp_path, sizing, bank):
    point = run_at_tt_27(tmp_path, netlist.render_cell("capbank", sizing))
    assert capbank.judge([point], bank) == []
    for name in capbank.CAPACITORS:
        assert point.values[name] == pytest.approx(bank.hand_f(name), rel=1e-6)
    assert point.vss == 0


def test_a_unit_of_c12_on_the_bottom_plate_of_c22_is_caught(tmp_path, sizing, bank):
    cell = netlist.render_cell("capbank", sizing).replace("XC12_0 C12T C12B", "XC12_0 C12T C22B", 1)
    found = capbank.judge([run_at_tt_27(tmp_path, cell)], bank)
    assert found == ["C12's bottom plate returns -50000.0 ppm of its top plate's charge at tt_27, past 10 ppm",
                     "C22's bottom plate returns +62500.0 ppm of its top plate's charge at tt_27, past 10 ppm"]
