import pickle
import subprocess
import sys
from pathlib import Path

import pytest

from arctrim import ROOT, kit, sweep
from arctrim.ngspice import SimulationError
from arctrim.spec import Corner

DECKS = Path(__file__).parent / "cases/decks"
CORNERS = [Corner("tt_27", "tt", 1.8, 27.0), Corner("ff_85", "ff", 1.8, 85.0), Corner("ss_m40", "ss", 1.8, -40.0)]


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    """A stand-in kit whose library holds empty sections, so a deck loads it at once."""
    library = tmp_path / "pdk" / kit.KITS["sky130"]
    library.parent.mkdir(parents=True)
    library.write_text("".join(f".lib {name}\n.endl {name}\n" for name in kit.PROCESSES))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def test_error_survives_pickling():
    error = SimulationError("amp", "ss_m40", "measure ugf_inv1 failed", Path("build/runs/x"))
    copy = pickle.loads(pickle.dumps(error))
    assert (copy.deck, copy.corner, copy.problem, copy.folder) == ("amp", "ss_m40", "measure ugf_inv1 failed",
                                                                   Path("build/runs/x"))
    assert str(copy) == str(error)


def test_failing_deck_through_the_pool_names_deck_corner_and_log(pdk):
    text = (DECKS / "failed_measure.sp").read_text()
    with pytest.raises(SimulationError, match=r"deck failed_measure at corner \w+: measure tcross failed") as caught:
        sweep.run_corners("failed_measure", text, CORNERS[:2], ["vmean"], "pool", "", pdk)
    folder = Path(caught.value.folder)
    assert folder.parent == pdk / "build/runs/pool"
    assert (folder / "run.log").is_file()


def test_pool_keeps_the_corner_order_and_prints_each_corner(pdk, capsys):
    results = sweep.run_corners("divider", (DECKS / "divider.sp").read_text(), CORNERS, ["vb"], "pool", "", pdk)
    assert [result.corner for result in results] == ["tt_27", "ff_85", "ss_m40"]
    assert all(result.figures["vb"] == pytest.approx(0.5) for result in results)
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert sorted(line.split(" at ")[1].split()[0] for line in lines) == ["ff_85", "ss_m40", "tt_27"]
    assert lines[-1].endswith("3 of 3")


def test_pool_without_corners_fails(pdk):
    with pytest.raises(ValueError, match="no corner"):
        sweep.run_corners("divider", "* empty\n.end\n", [], ["vb"], "pool", "", pdk)


def step(arguments, environment):
    return subprocess.run([sys.executable, "-m", "arctrim", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def test_step_without_the_kit_ends_in_one_plain_line(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    environment = {"PATH": "/usr/bin:/bin:" + str(Path(sys.executable).parent), "PDK_ROOT": str(tmp_path / "nokit")}
    done = step(["bench-trim", "--run", "pytest-broken-setup"], environment)
    assert done.returncode == 1
    assert done.stderr.strip().count("\n") == 0, done.stderr
    assert "not under PDK_ROOT" in done.stderr and "nokit" in done.stderr
    assert "Traceback" not in done.stderr


def test_step_without_ngspice_ends_in_one_plain_line(pdk, tmp_path):
    python = tmp_path / "bin"
    python.mkdir()
    (python / "python3").symlink_to(sys.executable)
    environment = {"PATH": str(python), "PDK_ROOT": str(pdk / "pdk")}
    done = step(["bench-trim", "--run", "pytest-broken-setup"], environment)
    assert done.returncode == 1
    assert done.stderr.strip().count("\n") == 0, done.stderr
    assert "ngspice is not on the PATH" in done.stderr
