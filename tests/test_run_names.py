import sys

import pytest

from arctrim import cellbench, cli, handcheck

# every module of the package that names a run, so that a new step can't run for real here
MODULES = [module for name, module in sorted(sys.modules.items())
           if name.startswith("arctrim.") and hasattr(module, "run_name")]
NAMED = sorted(name for name, (_, _, named) in cli.STEPS.items() if named)


class Named(Exception):
    pass


def stop(step):
    raise Named(step)


@pytest.fixture
def named(monkeypatch):
    """Every step stops where it asks for its default run name, before it simulates."""
    for module in MODULES:
        monkeypatch.setattr(module, "run_name", stop)


def words(step):
    return [step, "chosen"] if step == "variant" else [step]


# a cell bench that asks for its run name as the cell benches do
class Cell:
    @staticmethod
    def bench(run=None):
        return [run or stop("cell")]


@pytest.mark.parametrize("step", NAMED)
def test_default_run_is_named_after_its_own_step(named, step, monkeypatch):
    monkeypatch.setattr(cellbench, "names", lambda: ["cell"])
    monkeypatch.setattr(cellbench, "module", lambda name: Cell)
    with pytest.raises(Named) as caught:
        cli.main(words(step))
    expected = "variant-chosen" if step == "variant" else step
    assert caught.value.args[0] == expected


def test_the_steps_that_share_a_prefix_name_their_runs_apart(named):
    found = {}
    for step in ("hand", "hand-check", "trim-sweep", "bench-trim", "trim-study"):
        with pytest.raises(Named) as caught:
            cli.main([step])
        found[step] = caught.value.args[0]
    assert len(set(found.values())) == len(found)
    assert found["hand"] == "hand" and found["hand-check"] == "hand-check"


@pytest.mark.parametrize("run", ["hand-check-2026-12-23-1200", "a", "x.1_b"])
def test_a_plain_run_name_is_taken(named, run, monkeypatch):
    taken = []
    monkeypatch.setattr(handcheck, "hand_check", lambda run: taken.append(run) or [])
    assert cli.main(["hand-check", "--run", run]) == 0
    assert taken == [run]


@pytest.mark.parametrize("run", ["", ".hidden", "../outside", "a/b", "two words", "runé", "_x", "a..b"])
def test_a_garbled_run_name_fails(named, run, capsys):
    assert cli.main(["hand-check", "--run", run]) == 1
    assert capsys.readouterr().err == ("arctrim hand-check: a run name is one path element of letters, digits, '.', "
                                       f"'_' and '-', not {run!r}\n")


@pytest.mark.parametrize("tail", [[], ["-x"]])
def test_run_without_a_name_fails(named, tail, capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["trim-sweep", "--run", *tail])
    assert caught.value.code == 2
    assert "expected one argument" in capsys.readouterr().err
