import tomllib
from pathlib import Path

import pytest

from arctrim import ROOT, spec

CASES = Path(__file__).parent / "cases"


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


def test_limits_keys_that_arctrim_does_not_use_are_read_past(tmp_path):
    path = tmp_path / "limits.toml"
    text = (CASES / "limits_small.toml").read_text()
    path.write_text(text.replace('unit = "dB"', 'unit = "dB"\nout_of_reach = ["first", "second", "third"]'))
    assert spec.load_limits(path).specs[0].name == "amp_gain"
