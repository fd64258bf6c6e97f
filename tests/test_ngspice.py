from pathlib import Path

import pytest

from arctrim import ngspice, spec

DECKS = Path(__file__).parent / "cases/decks"
CORNER = spec.Corner("ff_85", "ff", 1.8, 85.0)


def run(name, tmp_path, **options):
    return ngspice.run(name, (DECKS / f"{name}.sp").read_text(), CORNER, root=tmp_path, **options)


def test_passing_deck_gives_its_figures(tmp_path):
    result = run("divider", tmp_path, figures=["vb", "vmean", "gain_db"])
    assert result.figures["vb"] == pytest.approx(0.5)
    assert result.figures["vmean"] == pytest.approx(0.5)
    assert result.figures["gain_db"] == [40.5, 41.25]
    assert result.values("vb") == [pytest.approx(0.5)]
    assert result.misses == []
    assert 0 < result.core_seconds < 30


def test_run_folder_and_spiceinit(tmp_path):
    result = run("divider", tmp_path, header=["* corner lines go here"])
    folder = tmp_path / "build/runs/divider-ff_85"
    assert result.folder == folder
    assert (folder / ".spiceinit").read_text().splitlines()[:3] == [
        "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"]
    assert (folder / "divider.sp").read_text().splitlines()[:2] == [
        "* divider, a passing deck", "* corner lines go here"]
    assert "Compatibility modes selected: hs a" in (folder / "run.log").read_text()


@pytest.mark.parametrize("name, options, words", [
    ("error_line", {"figures": ["vb"]}, "ngspice error: Error: argument out of range"),
    ("failed_measure", {"figures": ["vmean"]}, "measure tcross failed"),
    ("divider", {"figures": ["vb", "ugf_mhz"]}, "figure ugf_mhz is missing"),
    ("garbled", {"figures": ["vb"]}, "figure vb is garbled: vb = 0.5V"),
    ("garbled", {"figures": ["gain_db"]}, "figure gain_db is garbled: gain_db = high"),
    ("exit_code", {"figures": ["vb"]}, "ngspice exited with 3"),
    ("slow", {"figures": ["vb"], "timeout": 0.5}, "timed out after 0.5 s"),
])
def test_bad_run_names_deck_and_corner(tmp_path, name, options, words):
    with pytest.raises(ngspice.SimulationError, match=f"deck {name} at corner ff_85: {words}") as caught:
        run(name, tmp_path, **options)
    assert (caught.value.deck, caught.value.corner) == (name, "ff_85")


def test_expected_miss_is_scored(tmp_path):
    result = run("failed_measure", tmp_path, figures=["vmean", "tcross"], may_fail=["tcross"])
    assert result.figures["vmean"] == pytest.approx(0.5)
    assert result.figures["tcross"] is None
    assert result.values("tcross") == []
    assert result.misses == ["tcross"]


def test_expected_miss_that_is_met_is_no_miss(tmp_path):
    result = run("divider", tmp_path, figures=["vmean"], may_fail=["vmean"])
    assert result.figures["vmean"] == pytest.approx(0.5)
    assert result.misses == []


def test_parse_keeps_measure_tails_and_skips_prose():
    text = ("vmean               =  5.000000e-01 from=  0.000000e+00 to=  1.000000e-05\n"
            "Stack = 0 bytes.\nerror = 0.25\n")
    result = ngspice.parse(text, "parse", "tt_27", figures=["vmean", "error"])
    assert result.figures == {"vmean": 0.5, "error": 0.25}


def test_run_writes_the_start_up_lines_it_is_given(tmp_path):
    run("divider", tmp_path, figures=["vb"], spiceinit=["set num_threads=1"])
    assert (tmp_path / "build/runs/divider-ff_85/.spiceinit").read_text() == "set num_threads=1\n"


def stand_in(tmp_path, monkeypatch, body):
    # a stand-in ngspice that writes a figure in two parts with a note to stderr between them
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")


def test_a_note_on_stderr_never_splits_a_figure(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "printf 'settle_a = '\necho 'Note: Starting dynamic gmin stepping' >&2\n"
                                    "sleep 0.1\necho '1.5'\n")
    result = ngspice.run("stand_in", "* stand-in\n", CORNER, ["settle_a"], root=tmp_path)
    assert result.figures["settle_a"] == 1.5
    assert "Starting dynamic gmin stepping" in (result.folder / "run.log").read_text()


def test_an_error_on_stderr_still_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "echo 'settle_a = 1.5'\necho 'Error: no such vector' >&2\n")
    with pytest.raises(ngspice.SimulationError, match="Error: no such vector"):
        ngspice.run("stand_in", "* stand-in\n", CORNER, ["settle_a"], root=tmp_path)
