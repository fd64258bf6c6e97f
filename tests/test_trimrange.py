import subprocess
import sys

import pytest

from arctrim import ROOT, netlist, spec, sweep, trimrange
from arctrim.ngspice import Result
from arctrim.spec import Corner
from arctrim.trimrange import Case, Held, TrimRangeError

CORNERS = [Corner("tt_m40", "tt", 1.8, -40.0), Corner("tt_27", "tt", 1.8, 27.0), Corner("tt_85", "tt", 1.8, 85.0),
           Corner("ss_27", "ss", 1.8, 27.0), Corner("ss_85", "ss", 1.8, 85.0)]


def sweep_result(corner, values):
    return Result("sweep", corner, {f"sweep_{code}": value for code, value in enumerate(values)})


@pytest.mark.parametrize("values, code", [
    ([7.9, 8.2], 0),
    ([7.7, 8.2], 1),
    ([6.0, 7.9, 8.2, 9.0], 1),
    ([6.0, 7.7, 8.2, 9.0], 2),
])
def test_nearest_code_in_both_orders(values, code):
    assert trimrange.held_code(values, 8.0, "tt_27") == code


def test_tie_goes_to_the_lower_code():
    assert trimrange.held_code([7.5, 8.5], 8.0, "tt_27") == 0
    assert trimrange.held_code([7.0, 7.5, 8.5, 9.0], 8.0, "tt_27") == 1


def test_tie_on_the_search_grid_despite_printing_noise():
    assert trimrange.held_code([7.5, 8.5 + 1e-9], 8.0, "tt_27") == 0
    assert trimrange.held_code([7.5 - 1e-9, 8.5], 8.0, "tt_27") == 0


def test_target_on_either_end_picks_that_end():
    assert trimrange.held_code([7.0, 7.5, 8.0], 8.0, "tt_27") == 2
    assert trimrange.held_code([8.0, 8.5, 9.0], 8.0, "tt_27") == 0


@pytest.mark.parametrize("target", [8.001, 6.999])
def test_target_just_past_either_end_fails(target):
    with pytest.raises(TrimRangeError, match=r"tt_27: the target of [\d.]+ uA lies outside the 7.000 to 8.000 uA") \
            as caught:
        trimrange.held_code([7.0, 7.5, 8.0], target, "tt_27")
    assert "\n" not in str(caught.value)


@pytest.mark.parametrize("values", [[7.0, 7.0, 8.0], [7.0, 8.5, 8.2]])
def test_current_that_does_not_rise_fails(values):
    with pytest.raises(TrimRangeError, match="falls from"):
        trimrange.held_code(values, 8.0, "tt_27")


@pytest.mark.parametrize("values", [[7.5, None], [7.5, float("nan")], [7.5, float("inf")], [7.5, [8.1, 8.2]],
                                    [7.5, "8.1"]])
def test_missing_or_garbled_current_fails(values):
    with pytest.raises(TrimRangeError, match=r"the sweep at tt_27: figure sweep_1 is (missing|garbled)"):
        trimrange.currents(sweep_result("tt_27", values), [0, 1])


def test_missing_code_fails():
    with pytest.raises(TrimRangeError, match="sweep_1 is missing"):
        trimrange.currents(sweep_result("tt_27", [7.5]), [0, 1])


def sweeps(ss_top=8.0):
    rows = {"tt_m40": [4.0, 4.5, 5.0], "tt_27": [7.0, 7.9, 8.6], "tt_85": [9.0, 10.0, 11.0],
            "ss_27": [6.0, 7.0, ss_top], "ss_85": [8.0, 9.0, 10.2]}
    return [sweep_result(name, values) for name, values in rows.items()]


def test_code_is_taken_at_27_c_and_held_at_every_temperature():
    held, misses = trimrange.hold(sweeps(), CORNERS, [0, 1, 2], 8.0, 27, 1.8)
    assert misses == ()
    assert [(item.process, item.corner, item.code, item.margins) for item in held] == [
        ("tt", "tt_27", 1, (1, 1)), ("ss", "ss_27", 2, (2, 0))]
    assert held[0].held == (("tt_m40", -40.0, 4.5), ("tt_27", 27.0, 7.9), ("tt_85", 85.0, 10.0))
    case = Case("committed", 0.38, 8.0, held)
    assert case.least == ("tt_m40", 4.5) and case.greatest == ("ss_85", 10.2)
    assert case.spread == pytest.approx(5.7) and case.margin == 0
    assert trimrange.rest(case, 12, 20) == pytest.approx((7.5, 9.8))


def test_process_out_of_range_is_a_miss_that_the_verdict_names():
    held, misses = trimrange.hold(sweeps(ss_top=7.8), CORNERS, [0, 1, 2], 8.0, 27, 1.8)
    assert [item.process for item in held] == ["tt"]
    assert [(miss.process, miss.corner, miss.sweep_ua) for miss in misses] == [("ss", "ss_27", (6.0, 7.0, 7.8))]
    case = Case("committed", 0.34, 8.0, held, misses=misses)
    assert trimrange.verdict([case]) == "the codes miss the trim target for committed at VCM 0.34 (ss_27)"
    assert trimrange.verdict([Case("committed", 0.38, 8.0, held)]) == ""
    assert trimrange.summary_rows([case], 12, 20)[-1].startswith("| committed | 0.34 | 8 | out of range at ss |")
    assert "| ss_27 | 6.00 | 7.00 | 7.80 |" in trimrange.sweep_rows(case)


def test_process_without_its_trim_corner_fails():
    with pytest.raises(TrimRangeError, match="process ss has 0 corners at the trim conditions"):
        trimrange.hold(sweeps()[:3] + sweeps()[4:], CORNERS[:3] + CORNERS[4:], [0, 1, 2], 8.0, 27, 1.8)


def test_corner_without_its_sweep_fails():
    with pytest.raises(TrimRangeError, match="no sweep ran at ss_85"):
        trimrange.hold(sweeps()[:4], CORNERS, [0, 1, 2], 8.0, 27, 1.8)


@pytest.mark.parametrize("name, value", [("code_n", None), ("trim_ua", float("nan")), ("idda_ua", [7.9, 8.0])])
def test_garbled_bench_figure_fails(figures_with, name, value):
    figures = {"code_p": 6.0, "code_n": 6.0, "trim_ua": 7.965, "idda_ua": 7.965, "trim_ok": 1.0}
    with pytest.raises(TrimRangeError, match=f"figure {name} is"):
        trimrange.bench_figures(Result("amp", "tt_27", figures_with(figures, name, value)))


@pytest.mark.parametrize("ratios, words", [
    ([0.38, 0.38], "names a ratio twice"),
    ([0.6], "must rise in that order"),
    ([1.2], "must lie between 0 and 1"),
    ([float("nan")], "must be a ratio of VDD"),
])
def test_bad_vcm_ratio_fails(ratios, words):
    with pytest.raises(ValueError, match=words):
        trimrange.ratios_of(ratios, netlist.load_design())


def test_default_ratios_surround_the_committed_one():
    ratios = trimrange.ratios_of(None, netlist.load_design())
    assert netlist.load_design()["bias"]["vcm_ratio"] in ratios and min(ratios) < 0.38 < max(ratios)


def made_up_case(name, ratio, shift):
    held = []
    for index, process in enumerate(("tt", "ss", "ff")):
        values = tuple(5.0 + shift + index + 0.4 * code for code in range(16))
        at = (("m40", -40.0, 4.0 + shift), ("27", 27.0, values[6]), ("85", 85.0, 10.0 + shift + index))
        held.append(Held(process, f"{process}_27", 6, 15, values[6], values, at))
    return Case(name, ratio, 8.0, tuple(held))


def test_plot_writes_a_png(tmp_path):
    cases = [made_up_case(name, ratio, shift) for name, shift in (("committed", 0.0), ("trial", 1.0))
             for ratio in (0.36, 0.38)]
    missed = cases[0].processes[1]
    cases[0] = Case("committed", 0.36, 8.0, cases[0].processes[::2],
                    misses=(trimrange.Miss("ss", "ss_27", missed.sweep_ua, "ss_27: out of range"),))
    path = trimrange.plot(cases, tmp_path / "range.png", "pytest")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 1000 < len(data) < 100_000


def test_document_names_its_run_and_the_held_codes():
    cases = [made_up_case("committed", 0.38, 0.0)]
    sizings = [trimrange.Sizing("committed", "design/sizing.toml", netlist.load_design(), spec.load_inputs())]
    text = trimrange.document(cases, "pytest", "python3 -m arctrim trim-range", 12, 20, sizings, 4, "range.png")
    lines = text.splitlines()
    assert lines[0] == "<!-- generated by arctrim trim-range (python3 -m arctrim trim-range), run pytest -->"
    assert "| committed | 0.38 | tt | 6 | 6 | 9 | 4.00 | 7.40 | 10.00 |" in lines
    assert "| ss_27 | 6.00 | 6.40 | 6.80 | 7.20 | 7.60 | 8.00 | **8.40** |" in text
    base = netlist.load_design()["sbamp"]["leg_base"]
    assert f"- committed: design/sizing.toml, {base} base units a leg, target 8 uA." in lines


def test_sweep_in_ngspice_gives_a_rising_current_and_a_code_within_range(tmp_path):
    limits = spec.load_limits()
    inputs = spec.load_inputs()
    sizing = netlist.load_design()
    corner = limits.corner("tt_27")
    codes = list(range(1 << sizing["sbamp"]["trim_bits"]))
    text = sweep.deck("sweep", sizing, inputs)
    [result] = sweep.run_corners("sweep", text, [corner], [f"sweep_{code}" for code in codes], "pytest",
                                 sweep.schematic(sizing), tmp_path)
    values = trimrange.currents(result, codes)
    code = trimrange.held_code(values, inputs.amplifier.trim_target_ua, corner.name)
    steps = [after - before for before, after in zip(values, values[1:])]
    assert 0 < code < codes[-1]
    assert abs(values[code] - inputs.amplifier.trim_target_ua) <= max(steps) / 2
    assert (tmp_path / "build/runs/pytest/sweep-tt_27/run.log").is_file()


def step(arguments):
    return subprocess.run([sys.executable, "-m", "arctrim", "trim-range", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


@pytest.mark.parametrize("arguments, words", [
    (["--vcm", "0.9"], "must rise in that order"),
    (["--variant", "no-such-variant"], "no-such-variant"),
    (["--variant", "../sizing"], "a variant name is one path element"),
])
def test_bad_option_fails_in_one_line_before_any_run(arguments, words):
    done = step(["--run", "pytest-trim-range-refused", *arguments])
    assert done.returncode == 1
    assert done.stderr.strip().count("\n") == 0, done.stderr
    assert words in done.stderr and "Traceback" not in done.stderr
    assert not (ROOT / "build/runs/pytest-trim-range-refused").exists()
