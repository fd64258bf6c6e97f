import json
import os

import pytest

from arctrim import ROOT, cli, rest, spec, window
from arctrim.spec import Corner
from arctrim.window import Total

LIMITS = spec.load_limits()
CORNERS = (Corner("tt_27", "tt", 1.8, 27.0), Corner("sf_85", "sf", 1.8, 85.0))


def totals(*values):
    return [Total(f"c{index}", amplifier, rest_ua) for index, (amplifier, rest_ua) in enumerate(values)]


def test_supply_row_comes_from_the_limits():
    assert window.supply_row(LIMITS) == (12, 20)


def test_least_room_in_both_orders_and_the_first_on_a_tie():
    found = totals((6.0, 6.5), (9.0, 8.0))
    assert window.room(found, 12, 20) == (pytest.approx(0.5), "c0", "min")
    assert window.room(found[::-1], 12, 20) == (pytest.approx(0.5), "c0", "min")
    assert window.room(totals((8.0, 8.0), (8.0, 8.0)), 12, 20) == (4.0, "c0", "min")
    assert window.room(totals((10.0, 9.2)), 12, 20) == (pytest.approx(0.8), "c0", "max")


@pytest.mark.parametrize("rest_ua, missed", [(6.5 - 1e-3, True), (6.5, False), (13.5, False), (13.5 + 1e-3, True)])
def test_just_past_each_end_of_the_room(capsys, rest_ua, missed):
    miss = window.judge(totals((6.0, rest_ua)), 12, 20)
    assert (miss is not None) is missed
    assert ("MISSED" in capsys.readouterr().out) is missed


def test_no_corner_fails():
    with pytest.raises(window.WindowError, match="no corner"):
        window.room([], 12, 20)


def point(name, total_ua):
    return type("Point", (), {"name": name, "total_ua": total_ua})()


@pytest.mark.parametrize("amplifier, words", [({"tt_27": 7.9}, "no amp run at sf_85"),
                                              ({"tt_27": 7.9, "sf_85": float("nan")}, "gives I"),
                                              ({"tt_27": 7.9, "sf_85": 0.0}, "gives I")])
def test_missing_or_garbled_amplifier_current_fails(amplifier, words):
    with pytest.raises(window.WindowError, match=words):
        window.totals(amplifier, [point("tt_27", 8.4), point("sf_85", 8.5)])


def amp_log(folder, where, current):
    path = folder / "spec/amp" / where / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(f"code = 136\nidda_ua = {current}\ngain_db = 43.9\ngain_db = 43.9\nugf_mhz = 199.2\n"
                    "ugf_mhz = 199.2\n")


def signoff_folder(tmp_path):
    folder = tmp_path / "build/signoff/idsm"
    folder.mkdir(parents=True)
    amp_log(folder, "tt_27", 7.92)
    amp_log(folder, "sf_85", 8.91)
    (folder / "report.json").write_text(json.dumps({}))
    return folder


def test_amplifier_currents_are_read_from_the_signoff_runs(tmp_path):
    folder = signoff_folder(tmp_path)
    assert window.amplifier_currents(folder, CORNERS) == {"tt_27": 7.92, "sf_85": 8.91}
    (folder / "spec/amp/sf_85/run.log").unlink()
    with pytest.raises(window.WindowError, match="sf_85.*run make signoff first"):
        window.amplifier_currents(folder, CORNERS)


def test_a_signoff_older_than_the_sizing_fails(tmp_path):
    folder = signoff_folder(tmp_path)
    for source in ("design/sizing.toml", "cells/sbamp.spice"):
        (tmp_path / source).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / source).write_text("")
        os.utime(tmp_path / source, (0, 0))
    window.check_fresh(folder, tmp_path)
    os.utime(tmp_path / "cells/sbamp.spice", None)
    os.utime(folder / "report.json", (1, 1))
    with pytest.raises(window.WindowError, match="older than cells/sbamp.spice; run make signoff again"):
        window.check_fresh(folder, tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(window.WindowError, match="run make signoff first"):
        window.check_fresh(folder, tmp_path)


def test_step_reads_the_signoff_before_any_run(monkeypatch, tmp_path, capsys):
    def refuse(**keywords):
        raise AssertionError("the rest ran before the sign-off was read")
    monkeypatch.setattr(rest, "rest_current", refuse)
    monkeypatch.setattr(window, "SIGNOFF", str(tmp_path / "nothere"))
    assert cli.main(["window"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("arctrim window: there is no ") and error.count("\n") == 1
