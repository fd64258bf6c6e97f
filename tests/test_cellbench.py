import pytest

from arctrim import cellbench, cli


def test_unknown_cell_fails_with_one_line(capsys):
    assert cli.main(["cell", "nokit"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("arctrim cell: no cell bench 'nokit'") and error.count("\n") == 1


def test_no_cell_bench_fails(monkeypatch, capsys):
    monkeypatch.setattr(cellbench, "names", lambda: [])
    assert cli.main(["cell"]) == 1
    assert capsys.readouterr().err == "arctrim cell: no cell bench is built yet\n"


class Fake:
    def __init__(self, misses):
        self.misses = misses

    def bench(self, run=None):
        return self.misses


@pytest.mark.parametrize("misses, code", [([], 0), (["gap 0.9 ns at ss_m40, under 1 ns"], 1)])
def test_each_named_cell_runs_and_a_miss_fails(monkeypatch, capsys, misses, code):
    monkeypatch.setattr(cellbench, "names", lambda: ["first", "second"])
    monkeypatch.setattr(cellbench, "module", lambda name: Fake(misses if name == "second" else []))
    assert cli.main(["cell"]) == code
    assert capsys.readouterr().err == (f"arctrim cell: second: {misses[0]}\n" if misses else "")


def test_one_run_name_takes_one_cell(monkeypatch, capsys):
    monkeypatch.setattr(cellbench, "names", lambda: ["first", "second"])
    monkeypatch.setattr(cellbench, "module", lambda name: Fake([]))
    assert cli.main(["cell", "first", "second", "--run", "cell-a"]) == 1
    assert "--run names one cell's run" in capsys.readouterr().err
