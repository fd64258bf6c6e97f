import dataclasses
import decimal
import math
import re
import tomllib
from pathlib import Path

import pytest

from arctrim import ROOT, cli, spec

CASES = Path(__file__).parent / "cases"
PAPER = CASES / "paper_table3.toml"


def raw(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def test_limits_follow_the_locked_file():
    limits = spec.load_limits()
    text = raw(ROOT / "signoff/idsm.limits.toml")

    assert (limits.kind, limits.kit) == (text["kind"], text["kit"])
    assert [corner.name for corner in limits.corners] == [entry["name"] for entry in text["corner"]]
    for corner, entry in zip(limits.corners, text["corner"]):
        assert (corner.process, corner.vdd, corner.temp) == (entry["process"], entry["vdd"], entry["temp"])

    assert [row.name for row in limits.specs] == [entry["name"] for entry in text["spec"]]
    for row, entry in zip(limits.specs, text["spec"]):
        for key in ("figure", "cell", "min", "max", "unit", "samples", "statistic"):
            assert getattr(row, key) == entry.get(key), (row.name, key)
        assert row.stretch == entry.get("stretch", False)
        assert row.corners == (tuple(entry["corners"]) if "corners" in entry else None)
        assert row.at == ({name: tuple(value) for name, value in entry["at"].items()} if "at" in entry else None)


def test_limits_lookup():
    limits = spec.load_limits()
    assert limits.corner("ss_m40").process == "ss"
    assert limits.spec("mismatch_yield").bench == "conv"
    with pytest.raises(KeyError):
        limits.corner("tt_125")


def test_inputs_follow_their_file():
    inputs = spec.load_inputs()
    text = raw(ROOT / "specs/idsm.toml")
    for table, entries in text.items():
        for key, value in entries.items():
            held = getattr(getattr(inputs, table), key)
            assert (list(held) if isinstance(held, tuple) else held) == value, (table, key)


def test_small_case_reads():
    limits = spec.load_limits(CASES / "limits_small.toml")
    assert limits.corners == (spec.Corner("tt_27", "tt", 1.8, 27.0),)
    assert limits.specs[0].min == 38 and limits.specs[0].max is None
    assert spec.load_inputs(CASES / "inputs_small.toml").converter.inputs == (0.25, 0.5, 0.75)


@pytest.mark.parametrize("load", [spec.load_limits, spec.load_inputs])
def test_missing_file_fails(load, tmp_path):
    with pytest.raises(spec.SpecError, match="nothere.toml: no such file"):
        load(tmp_path / "nothere.toml")


@pytest.mark.parametrize("case, load, words", [
    ("limits_no_temp", spec.load_limits, "corner tt_27: missing key 'temp'"),
    ("limits_garbled_vdd", spec.load_limits, "corner tt_27: key 'vdd' must be a number, not 'high'"),
    ("limits_broken", spec.load_limits, "not valid TOML"),
    ("inputs_no_osr", spec.load_inputs, r"\[clock\]: missing key 'osr'"),
    ("inputs_garbled_osr", spec.load_inputs, r"\[clock\]: key 'osr' must be an integer, not 64.5"),
    ("inputs_garbled_list", spec.load_inputs, r"\[converter\]: key 'inputs' must be a list of numbers"),
])
def test_bad_case_fails_naming_file_and_key(case, load, words):
    with pytest.raises(spec.SpecError, match=f"{case}.toml: {words}"):
        load(CASES / f"{case}.toml")


def test_unknown_key_fails(tmp_path):
    path = tmp_path / "inputs.toml"
    path.write_text((CASES / "inputs_small.toml").read_text().replace("osr = 64", "osr = 64\nosr_max = 128"))
    with pytest.raises(spec.SpecError, match=r"inputs.toml: \[clock\]: unknown key 'osr_max'"):
        spec.load_inputs(path)


# each just past what the steps take, and a nan or inf where a number stands
@pytest.mark.parametrize("old, new, words", [
    ("osr = 64", "osr = 0", "key 'clock.osr' must be a whole number of at least 1, not 0"),
    ("fs_hz = 20e6", "fs_hz = 0.0", "key 'clock.fs_hz' must be above zero, not 0.0"),
    ("fs_hz = 20e6", "fs_hz = nan", r"\[clock\]: key 'fs_hz' must be a number, not nan"),
    ("vdd = 1.8", "vdd = inf", r"\[supply\]: key 'vdd' must be a number, not inf"),
    ("vdd = 1.8", "vdd = -1.8", "key 'supply.vdd' must be above zero"),
    ("load_f = 45e-15", "load_f = 0", "key 'amplifier.load_f' must be above zero"),
    ("trim_target_ua = 8.0", "trim_target_ua = 0.0", "key 'amplifier.trim_target_ua' must be above zero"),
    ("bits = 10", "bits = 0", "key 'converter.bits' must be a whole number of at least 1"),
    ("inputs = [0.25, 0.5, 0.75]", "inputs = [0.25, nan, 0.75]", "key 'inputs' must be a list of numbers"),
    ("inputs = [0.25, 0.5, 0.75]", "inputs = [0.25, 0.5, 1.0]", "key 'converter.inputs' must be fractions"),
    ("inputs = [0.25, 0.5, 0.75]", "inputs = [0.0, 0.5, 0.75]", "key 'converter.inputs' must be fractions"),
    ("inputs = [0.25, 0.5, 0.75]", "inputs = [0.25, 0.5, 0.5]", "key 'converter.inputs' must be different"),
    ("calibration = [0.15, 0.85]", "calibration = [0.85, 0.15]", "two fractions, the lower first"),
    ("calibration = [0.15, 0.85]", "calibration = [0.15, 0.15]", "key 'converter.calibration' must be different"),
    ("calibration = [0.15, 0.85]", "calibration = [0.15, 0.5, 0.85]", "two fractions, the lower first"),
    ("area_fraction = 0.2", "area_fraction = -0.01", "key 'guard.area_fraction' must be zero or more"),
])
def test_inputs_out_of_range_fail_naming_file_and_key(spoil, old, new, words):
    with pytest.raises(spec.SpecError, match=f"inputs_small.toml: .*{words}"):
        spec.load_inputs(spoil(CASES / "inputs_small.toml", old, new))


def test_inputs_at_the_edges_pass(spoil):
    path = spoil(CASES / "inputs_small.toml", "osr = 64", "osr = 1")
    assert spec.load_inputs(path).clock.osr == 1
    path.write_text(path.read_text().replace("inputs = [0.25, 0.5, 0.75]", "inputs = [0.001, 0.999]")
                    .replace("area_fraction = 0.2", "area_fraction = 0.0"))
    assert spec.load_inputs(path).converter.inputs == (0.001, 0.999)


def test_limits_keys_that_arctrim_does_not_use_are_read_past(tmp_path):
    path = tmp_path / "limits.toml"
    text = (CASES / "limits_small.toml").read_text()
    path.write_text(text.replace('unit = "dB"', 'unit = "dB"\nout_of_reach = ["first", "second", "third"]'))
    assert spec.load_limits(path).specs[0].name == "amp_gain"


# derived numbers against the paper

def entry(table, key, where):
    if key not in table:
        raise spec.SpecError(f"{where}: missing key '{key}'")
    return table[key]


def printed(table, key, where):
    text = entry(table, key, where)
    try:
        value = decimal.Decimal(text) if isinstance(text, str) else None
    except decimal.InvalidOperation:
        value = None
    if value is None or not value.is_finite():
        raise spec.SpecError(f"{where}: key '{key}' must be a printed number in quotes, not {text!r}")
    return value


def paper_figures(path=PAPER):
    """Each printed figure of the case file, as (name, figure from the formulas, printed figure)."""
    text = spec.read_toml(path)
    where = spec.label(path)
    fs_hz = entry(text, "fs_hz", where)
    power_w = spec.power(entry(text, "current_a", where), entry(text, "vdd", where))
    area_mm2 = entry(text, "area_mm2", where)
    figures = [("power", power_w * 1e6, printed(text, "power_uw", where))]

    for mode in entry(text, "mode", where):
        osr = entry(mode, "osr", where)
        bandwidth_hz = spec.bandwidth(fs_hz, osr)
        enob_bits = spec.enob(entry(mode, "sndr_db", where))
        fom_j = spec.walden_fom(power_w, enob_bits, bandwidth_hz)
        figures += [
            (f"bandwidth at OSR {osr}", bandwidth_hz / 1e3, printed(mode, "bandwidth_khz", where)),
            (f"ENOB at OSR {osr}", enob_bits, printed(mode, "enob_bits", where)),
            (f"FOM at OSR {osr}", fom_j * 1e15, printed(mode, "fom_fj", where)),
        ]
        if "fom_area_fj_mm2" in mode:
            figures.append((f"FOM_A at OSR {osr}", spec.fom_area(fom_j, area_mm2) * 1e15,
                            printed(mode, "fom_area_fj_mm2", where)))
    return figures


def at_digits(value, figure):
    return decimal.Decimal(repr(value)).quantize(figure, rounding=decimal.ROUND_HALF_UP)


def test_formulas_give_the_papers_printed_figures():
    figures = paper_figures()
    assert [name for name, _, _ in figures] == [
        "power", "bandwidth at OSR 64", "ENOB at OSR 64", "FOM at OSR 64", "FOM_A at OSR 64",
        "bandwidth at OSR 128", "ENOB at OSR 128", "FOM at OSR 128"]
    misses = [(name, value, str(figure)) for name, value, figure in figures if at_digits(value, figure) != figure]
    assert misses == []


def test_fom_takes_the_unrounded_enob():
    power_w = spec.power(16.4e-6, 1.8)
    bits = spec.enob(62.3)
    assert at_digits(bits, decimal.Decimal("0.01")) == decimal.Decimal("10.06")
    assert at_digits(spec.walden_fom(power_w, bits, 78.125e3) * 1e15, decimal.Decimal("1")) == 177
    assert at_digits(spec.walden_fom(power_w, 10.1, 78.125e3) * 1e15, decimal.Decimal("1")) == 172


@pytest.mark.parametrize("old, new, words", [
    ("current_a = 16.4e-6\n", "", "paper.toml: missing key 'current_a'"),
    ("osr = 128\n", "", "paper.toml: missing key 'osr'"),
    ("sndr_db = 62.3", 'sndr_db = "62.3 dB"', "SNDR must be a number, not '62.3 dB'"),
    ('fom_fj = "177"', 'fom_fj = "about 177"', "key 'fom_fj' must be a printed number in quotes"),
    ('fom_fj = "177"', "fom_fj = 177", "key 'fom_fj' must be a printed number in quotes"),
])
def test_bad_paper_case_fails(old, new, words, spoil):
    with pytest.raises(spec.SpecError, match=re.escape(words)):
        paper_figures(spoil(PAPER, old, new, "paper.toml"))


# limits of the formulas

def test_osr_of_one_is_the_least():
    assert spec.bandwidth(20e6, 1) == 10e6
    assert spec.bandwidth(20e6, 64.0) == 156.25e3
    for osr in (0, -64, 64.5, True, "64", None):
        with pytest.raises(spec.SpecError, match="OSR must be a whole number of at least 1"):
            spec.bandwidth(20e6, osr)


@pytest.mark.parametrize("fs_hz", [0, -20e6, math.nan, math.inf, "20e6"])
def test_fs_must_be_a_number_above_zero(fs_hz):
    with pytest.raises(spec.SpecError, match="^fs must be"):
        spec.bandwidth(fs_hz, 64)


def test_enob_is_zero_at_176_db_and_refused_below():
    assert spec.enob(1.76) == 0
    with pytest.raises(spec.SpecError, match="negative ENOB"):
        spec.enob(math.nextafter(1.76, 0))
    for sndr_db in (None, "57.7", math.nan):
        with pytest.raises(spec.SpecError, match="SNDR must be a number"):
            spec.enob(sndr_db)


def test_current_and_area_just_above_zero_pass_and_zero_fails():
    least = math.nextafter(0, 1)
    assert spec.power(least, 1.8) > 0
    assert spec.fom_area(1.0, least) == least
    for value in (0, -1e-6):
        with pytest.raises(spec.SpecError, match="supply current must be above zero"):
            spec.power(value, 1.8)
        with pytest.raises(spec.SpecError, match="area must be above zero"):
            spec.fom_area(150e-15, value)
    with pytest.raises(spec.SpecError, match="VDD must be above zero"):
        spec.power(16e-6, 0)


def test_fom_refuses_a_negative_enob_and_a_zero_bandwidth():
    assert spec.walden_fom(1.0, 0, 0.5) == 1.0
    with pytest.raises(spec.SpecError, match="ENOB must not be negative"):
        spec.walden_fom(1.0, -0.01, 0.5)
    with pytest.raises(spec.SpecError, match="bandwidth must be above zero"):
        spec.walden_fom(1.0, 9.3, 0)


# the design's own numbers

def with_row(limits, name, **changes):
    rows = tuple(dataclasses.replace(row, **changes) if row.name == name else row for row in limits.specs)
    return dataclasses.replace(limits, specs=rows)


def test_design_numbers_from_the_inputs_and_limits():
    numbers = spec.derived(spec.load_inputs(), spec.load_limits())
    assert numbers.bandwidth_hz == 156.25e3
    assert numbers.output_rate_hz == 312.5e3
    assert numbers.current_middle_a == pytest.approx(16e-6)
    assert numbers.power_w == pytest.approx(28.8e-6)
    assert (numbers.power_min_w, numbers.power_max_w) == (pytest.approx(21.6e-6), pytest.approx(36e-6))
    assert numbers.enob_bits == spec.enob(spec.load_limits().spec("sndr_behavioural").min)
    assert numbers.fom_min_j == spec.walden_fom(numbers.power_min_w, numbers.enob_bits, numbers.bandwidth_hz)
    assert numbers.fom_max_j == spec.walden_fom(numbers.power_max_w, numbers.enob_bits, numbers.bandwidth_hz)
    assert (numbers.fom_min_j * 1e15, numbers.fom_max_j * 1e15) == (pytest.approx(119.49, abs=0.01),
                                                                  pytest.approx(199.15, abs=0.01))
    area_mm2 = spec.load_limits().spec("area").max * 1e-6
    assert numbers.fom_area_min_j_mm2 == spec.fom_area(numbers.fom_min_j, area_mm2)
    assert numbers.fom_area_max_j_mm2 == spec.fom_area(numbers.fom_max_j, area_mm2)


def test_design_numbers_follow_the_limits_they_read():
    limits = with_row(spec.load_limits(), "supply_current", min=10, max=30)
    limits = with_row(limits, "area", max=2000)
    numbers = spec.derived(spec.load_inputs(), limits)
    assert numbers.current_middle_a == pytest.approx(20e-6)
    assert (numbers.power_min_w, numbers.power_max_w) == (pytest.approx(18e-6), pytest.approx(54e-6))
    assert numbers.fom_area_max_j_mm2 == pytest.approx(numbers.fom_max_j * 2000e-6)
    assert numbers.fom_max_j == pytest.approx(numbers.fom_min_j * 3)


@pytest.mark.parametrize("name, changes, words", [
    ("supply_current", {"max": None}, "spec supply_current has no max"),
    ("supply_current", {"min": None}, "spec supply_current has no min"),
    ("sndr_behavioural", {"min": 1.75}, "under 1.76 dB"),
    ("area", {"max": 0}, "area must be above zero"),
])
def test_bad_limits_fail_the_design_numbers(name, changes, words):
    limits = with_row(spec.load_limits(), name, **changes)
    with pytest.raises(spec.SpecError, match=words):
        spec.derived(spec.load_inputs(), limits)


def test_missing_row_fails_the_design_numbers():
    limits = spec.load_limits(CASES / "limits_small.toml")
    with pytest.raises(spec.SpecError, match="limits: no spec row supply_current"):
        spec.derived(spec.load_inputs(), limits)


def test_derived_step_prints_a_line_a_number(capsys):
    assert cli.main(["derived"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [name for name, _, _, _ in cli.DERIVED]
    assert all(re.fullmatch(r"\w+ = [-+.\de]+ \S.*", line) for line in lines), lines
    for line in ("bandwidth = 156.25 kHz", "supply_current_middle = 16 uA", "power = 28.8 uW"):
        assert line in lines


def test_derived_step_fails_on_bad_limits(capsys, monkeypatch):
    monkeypatch.setattr(spec, "load_limits", lambda: spec.Limits("analog", "sky130", (), ()))
    assert cli.main(["derived"]) == 1
    assert capsys.readouterr().err.strip() == "arctrim derived: limits: no spec row supply_current"


# printed figures

class FigureError(ValueError):
    pass


def test_figure_reads_a_number():
    assert spec.figure({"gain_db": 42}, "gain_db", FigureError) == 42.0


@pytest.mark.parametrize("figures, text", [({}, "figure gain_db is missing"), ({"gain_db": None}, "is missing"),
                                           ({"gain_db": float("nan")}, "is garbled"), ({"gain_db": "42"}, "is garbled"),
                                           ({"gain_db": True}, "is garbled"), ({"gain_db": [42.0]}, "is garbled")])
def test_figure_missing_or_garbled_raises_the_callers_error(figures, text):
    with pytest.raises(FigureError, match=text):
        spec.figure(figures, "gain_db", FigureError)


def test_the_crossings_are_corners_at_their_own_supply():
    crossings = {corner.name: corner for corner in spec.load_crossings()}
    assert crossings["x_ss_m40_1v62"] == spec.Corner("x_ss_m40_1v62", "ss", 1.62, -40.0)


@pytest.mark.parametrize("text, match", [("", "no crossings"), ("corner = 3\n", "no crossings"),
                                         ("[[corner]]\nname = \"x\"\nprocess = \"ss\"\n", "vdd"),
                                         ("[[corner\n", "not valid TOML")])
def test_missing_or_garbled_crossings_fail(tmp_path, text, match):
    path = tmp_path / "crossings.toml"
    path.write_text(text)
    with pytest.raises(spec.SpecError, match=match):
        spec.load_crossings(path)


def test_no_crossings_file_fails(tmp_path):
    with pytest.raises(spec.SpecError):
        spec.load_crossings(tmp_path / "crossings.toml")
