import math

import pytest

from arctrim import ROOT, accuracy, ngspice
from arctrim.ngspice import Result
from arctrim.spec import SpecError
from arctrim.trim import TOLERANCES, Loop

from test_trim import TARGET, linear, stand_in

CURRENT = 8.0


def result(**figures):
    base = {"code": 102.0, "trim_ua": CURRENT, "idda_ua": 4.5, "tight_trim_ua": CURRENT, "tight_idda_ua": 4.5}
    return Result("amp", "ss_m40", {**base, **figures})


@pytest.mark.parametrize("name, tight", [("trim_ua", "tight_trim_ua"), ("idda_ua", "tight_idda_ua")])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_the_limit_either_side(name, tight, sign):
    inside = accuracy.compare(result(**{name: CURRENT * (1 + sign * 0.00099), tight: CURRENT}))
    outside = accuracy.compare(result(**{name: CURRENT * (1 + sign * 0.00101), tight: CURRENT}))
    assert inside.ok
    assert not outside.ok
    assert math.copysign(1, outside.errors[name]) == sign
    assert "over 0.1%" in outside.line()


def test_largest_in_both_orders():
    small = accuracy.compare(result(trim_ua=CURRENT * 1.0002))
    large = accuracy.compare(Result("amp", "ff_85", {**result().figures, "idda_ua": 4.5 * (1 - 0.0004)}))
    for rows in ([small, large], [large, small]):
        error, corner, name = accuracy.largest(rows)
        assert (corner, name) == ("ff_85", "idda_ua")
        assert error == pytest.approx(-0.0004)


@pytest.mark.parametrize("name", accuracy.FIGURES)
@pytest.mark.parametrize("value", [None, [8.0, 8.1], float("nan"), "8.0x"])
def test_garbled_figure_fails(name, value):
    with pytest.raises(ValueError, match=name):
        accuracy.compare(result(**{name: value}))


@pytest.mark.parametrize("name", accuracy.FIGURES)
def test_missing_figure_fails(name):
    broken = result()
    del broken.figures[name]
    with pytest.raises(ValueError, match=name):
        accuracy.compare(broken)


@pytest.mark.parametrize("figures", [{"tight_trim_ua": 0.0}, {"tight_idda_ua": -4.5}, {"code": 10.5}, {"code": -1.0}])
def test_impossible_figure_fails(figures):
    with pytest.raises(ValueError):
        accuracy.compare(result(**figures))


def test_no_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no corner"):
        accuracy.compare_all([])
    with pytest.raises(ValueError, match="no corner"):
        accuracy.largest([])
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/idsm.limits.toml").write_text('kind = "analog"\nkit = "sky130"\n\n[[spec]]\nname = "amp_gain"\n'
                                                       'figure = "amp.gain_db"\nmin = 38\n')
    with pytest.raises(SpecError, match="corner"):
        accuracy.bench_accuracy("no-corner", root=tmp_path)


@pytest.mark.parametrize("text", ["* deck\nop\n.end\n", "* deck\n.control\nop\n.endc\n.control\nac\n.endc\n.end\n"])
def test_insert_needs_one_endc(text):
    with pytest.raises(ValueError, match=".endc"):
        accuracy.insert(text, "op\n")


def test_insert_goes_after_the_bench_lines():
    text = accuracy.insert("* deck\n.control\nop\n.endc\n.end\n", "echo tight\n")
    assert text == "* deck\n.control\nop\necho tight\n.endc\n.end\n"


def test_tight_reruns_in_ngspice(tmp_path):
    # the stand-in draws its current from a table, so the tight reruns must read the same values
    loop = Loop(4, TARGET, "vdda_b", ["vsupply", "vdda_b"], 27, 1.8)
    deck = accuracy.insert(stand_in(linear(5.0, 0.25, 0.2), temp_slope=0.05), accuracy.tight_lines(loop))
    row = accuracy.compare(ngspice.run("trim", deck, "stand-in", accuracy.FIGURES, folder=tmp_path))
    assert row.ok
    assert row.figures["tight_trim_ua"] == pytest.approx(row.figures["trim_ua"], rel=1e-5)
    assert row.figures["tight_idda_ua"] == pytest.approx(row.figures["trim_ua"] + 0.05 * (-40 - 27), rel=1e-5)


def test_bench_sets_its_tolerances_before_the_search_and_the_ac():
    lines = (ROOT / "benches/amp.sp").read_text().splitlines()
    settings = [index for index, line in enumerate(lines) if line == f"option {TOLERANCES}"]
    points = [index for index, line in enumerate(lines) if line.strip() == "op"]
    analyses = [index for index, line in enumerate(lines) if line.startswith("ac ")]
    assert len(settings) == 2

    # the first op only reads the corner, the last one is the held point before the AC
    corner, *searches, held = points
    assert corner < settings[0] < searches[0]
    assert searches[-1] < settings[1] < held < analyses[0]


def test_other_tolerances_replace_both_option_lines():
    line = f"option {accuracy.TOLERANCES}\n"
    text = f"* deck\n{line}op\n{line}ac dec 1 1 2\n"
    changed = accuracy.with_tolerances(text, "reltol=1e-2")
    assert changed.count("option reltol=1e-2\n") == 2 and accuracy.TOLERANCES not in changed


@pytest.mark.parametrize("count", [0, 1, 3])
def test_other_tolerances_need_both_option_lines(count):
    text = "* deck\n" + f"option {accuracy.TOLERANCES}\n" * count
    with pytest.raises(ValueError, match=f"has {count} lines"):
        accuracy.with_tolerances(text, "reltol=1e-2")


def test_ngbehavior_is_replaced_or_dropped():
    assert accuracy.spiceinit("hsa") == [*[line for line in ngspice.SPICEINIT if "ngbehavior" not in line],
                                         "set ngbehavior=hsa"]
    assert not any("ngbehavior" in line for line in accuracy.spiceinit("none"))
    assert "set num_threads=1" in accuracy.spiceinit("none")
    for garbled in ("", "hs a", "hsa;quit"):
        with pytest.raises(ValueError, match="ngbehavior"):
            accuracy.spiceinit(garbled)
