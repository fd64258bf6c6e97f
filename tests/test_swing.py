import math

import jinja2
import pytest

from arctrim import ROOT, benches, kit, netlist, ngspice, settle, spec
from arctrim.ngspice import Result
from arctrim.settle import Curve, SettleError

GAIN_MIN_DB = 38.0
CASES = ROOT / "tests/cases"


def line(gains, rest=5, first=0.680, step=1e-3):
    """A made-up sweep whose output passes its input between points rest - 1 and rest."""
    inputs = tuple(first + step * (index - rest) for index in range(len(gains)))
    outputs = tuple(level + 0.05 * (rest - 0.5 - index) for index, level in enumerate(inputs))
    return Curve(inputs, outputs, tuple(float(gain) for gain in gains))


def part(curve, first, last):
    return Curve(curve.inputs[first:last + 1], curve.outputs[first:last + 1], curve.gains[first:last + 1])


def figures_of(curves, code=102.0):
    figures = {"code": code}
    for name, curve in zip(settle.SWEEPS, curves):
        figures[f"swing_{name}_in_v"] = list(curve.inputs)
        figures[f"swing_{name}_out_v"] = list(curve.outputs)
        figures[f"swing_{name}_db"] = list(curve.gains)
    return figures


# A dip on each side, the nearer one above the rest level (points 3 to 2) and below it (6 to 7),
# with the outer crossings at points 1 to 0 and 8 to 9.
TWO_DIPS = (30, 39, 37, 40, 42, 43, 41, 36, 39, 30)


def windows(curve):
    return part(curve, 3, 6), part(curve, 1, 4), part(curve, 5, 8)


# reading the printed sweeps

def test_sweep_curve_reads_the_three_columns():
    curve = line((20, 30, 40))
    found = settle.sweep_curve(figures_of([curve]), "coarse")
    assert found == curve


@pytest.mark.parametrize("name", ["swing_coarse_in_v", "swing_coarse_out_v", "swing_coarse_db"])
@pytest.mark.parametrize("value", [None, [0.1, math.nan, 0.3], [0.1, "0.2", 0.3], [0.1, math.inf, 0.3]])
def test_sweep_curve_refuses_a_missing_or_garbled_column(name, value):
    figures = figures_of([line((20, 30, 40))])
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(SettleError, match=name):
        settle.sweep_curve(figures, "coarse")


def test_sweep_curve_refuses_columns_of_unequal_length_or_one_point():
    figures = figures_of([line((20, 30, 40))])
    figures["swing_coarse_db"] = [20.0, 30.0]
    with pytest.raises(SettleError, match=r"\[3, 3, 2\]"):
        settle.sweep_curve(figures, "coarse")
    single = {"swing_coarse_in_v": 0.68, "swing_coarse_out_v": 0.7, "swing_coarse_db": 40.0}
    with pytest.raises(SettleError, match="not two or more"):
        settle.sweep_curve(single, "coarse")


def test_sweep_curve_refuses_an_input_that_does_not_rise():
    figures = figures_of([line((20, 30, 40))])
    figures["swing_coarse_in_v"] = [0.680, 0.680, 0.681]
    with pytest.raises(SettleError, match="does not rise"):
        settle.sweep_curve(figures, "coarse")


# the rest level and the crossings

def test_rest_level_between_the_points_either_side():
    assert settle.rest_level(line((40,) * 10)) == pytest.approx(0.6795)


@pytest.mark.parametrize("rest", [0, 10])
def test_rest_level_outside_the_sweep_fails(rest):
    with pytest.raises(SettleError, match="does not pass its input"):
        settle.rest_level(line((40,) * 10, rest=rest))


@pytest.mark.parametrize("step, inside", [(1e-9, True), (-1e-9, False)])
def test_first_under_just_past_the_minimum(step, inside):
    # the gain of point 2 sits just above or just under the minimum, so the walk stops at 2 or at 1
    curve = line((30, 30, GAIN_MIN_DB + step, 40, 42, 43, 42, 40, 30, 30))
    index, _ = settle.first_under(curve, 4, -1, GAIN_MIN_DB)
    assert index == (1 if inside else 2)


def test_first_under_interpolates_the_output_in_gain():
    curve = line((30, 30, 36, 40, 42, 43, 42, 40, 30, 30))
    index, level = settle.first_under(curve, 4, -1, GAIN_MIN_DB)
    assert index == 2
    assert level == pytest.approx(curve.outputs[3] + 0.5 * (curve.outputs[2] - curve.outputs[3]))
    index, level = settle.first_under(curve, 5, 1, GAIN_MIN_DB)
    assert index == 8
    assert level == pytest.approx(curve.outputs[7] + 0.2 * (curve.outputs[8] - curve.outputs[7]))


def test_first_under_returns_none_where_the_gain_holds_to_the_end():
    assert settle.first_under(line((40,) * 10), 4, -1, GAIN_MIN_DB) is None


def test_first_under_from_a_point_under_the_minimum_fails():
    with pytest.raises(SettleError, match="where the walk starts"):
        settle.first_under(line((40, 40, 37, 40)), 2, 1, GAIN_MIN_DB)


@pytest.mark.parametrize("gains, low, high", [
    (TWO_DIPS, (6, 7, 0.6), (3, 2, 2 / 3)),
    (TWO_DIPS[::-1], (6, 7, 2 / 3), (3, 2, 0.6)),
])
def test_swing_range_takes_the_dips_nearest_the_rest_level_in_either_order(gains, low, high):
    coarse = line(gains)
    level, low_v, high_v = settle.swing_range(GAIN_MIN_DB, coarse, *windows(coarse))
    for found, (near, far, share) in ((low_v, low), (high_v, high)):
        assert found == pytest.approx(coarse.outputs[near] + share * (coarse.outputs[far] - coarse.outputs[near]))
    assert level == pytest.approx(0.6795)
    # the outermost crossings lie beyond, with the gain back over the minimum in between
    assert coarse.outputs[9] < low_v < level < high_v < coarse.outputs[0]


@pytest.mark.parametrize("gains, side", [((30, 40, 40, 40, 42, 43, 42, 40, 40, 40), "below"),
                                         ((40, 40, 40, 40, 42, 43, 42, 40, 40, 30), "above")])
def test_swing_range_without_a_crossing_on_one_side_fails(gains, side):
    coarse = line(gains)
    with pytest.raises(SettleError, match=f"holds 38 dB {side} the rest level up to the end of the sweep"):
        settle.swing_range(GAIN_MIN_DB, coarse, coarse, coarse, coarse)


def test_swing_range_with_the_gain_under_the_minimum_at_the_rest_level_fails():
    coarse = line((30, 39, 39, 39, 37.9, 39, 39, 39, 39, 30))
    with pytest.raises(SettleError, match="37.90 dB next to the rest level"):
        settle.swing_range(GAIN_MIN_DB, coarse, coarse, coarse, coarse)


@pytest.mark.parametrize("which, first, last", [(0, 5, 6), (0, 3, 4), (1, 3, 4), (1, 1, 2), (2, 5, 6), (2, 7, 8)])
def test_swing_range_with_a_fine_sweep_short_of_its_bracket_fails(which, first, last):
    coarse = line(TWO_DIPS)
    found = list(windows(coarse))
    found[which] = part(coarse, first, last)
    with pytest.raises(SettleError, match=f"the {settle.SWEEPS[which + 1]} sweep .* misses its bracket"):
        settle.swing_range(GAIN_MIN_DB, coarse, *found)


def test_swing_range_needs_the_rest_sweep_to_reach_past_the_greatest_gain():
    # the coarse gain peaks at point 3, two steps above the rest point, so the rest sweep must reach point 2
    coarse = line((30, 36, 41, 44, 42, 41, 40, 36, 39, 30))
    upper, lower = part(coarse, 0, 3), part(coarse, 5, 8)
    level, _, _ = settle.swing_range(GAIN_MIN_DB, coarse, part(coarse, 2, 5), upper, lower)
    assert level == pytest.approx(0.6795)
    with pytest.raises(SettleError, match="the rest sweep .* misses its bracket"):
        settle.swing_range(GAIN_MIN_DB, coarse, part(coarse, 3, 5), upper, lower)


@pytest.mark.parametrize("short, fails", [(0.9, False), (1.1, True)])
def test_fine_sweep_just_short_of_its_bracket(short, fails):
    # the printed digits leave the ends of a fine sweep up to INPUT_TOLERANCE_V off the coarse grid
    coarse = line(TWO_DIPS)
    rest, _, lower = windows(coarse)
    upper = part(coarse, 2, 4)
    moved = Curve((upper.inputs[0] + short * settle.INPUT_TOLERANCE_V, *upper.inputs[1:]), upper.outputs, upper.gains)
    if fails:
        with pytest.raises(SettleError, match="the upper sweep .* misses its bracket"):
            settle.swing_range(GAIN_MIN_DB, coarse, rest, moved, lower)
    else:
        settle.swing_range(GAIN_MIN_DB, coarse, rest, moved, lower)


def test_swing_range_where_a_fine_sweep_starts_under_the_minimum_fails():
    # the coarse sweep holds at point 3 while the fine one, nearer the rest level, does not
    coarse = line(TWO_DIPS)
    fine = line((30, 39, 37, 40, 37.5, 43, 41, 36, 39, 30))
    with pytest.raises(SettleError, match="37.50 dB .* where the walk starts"):
        settle.swing_range(GAIN_MIN_DB, coarse, part(coarse, 3, 6), part(fine, 1, 4), part(coarse, 5, 8))


def test_swing_record_names_the_corner_and_keeps_the_ends():
    coarse = line(TWO_DIPS)
    record = settle.swing_record(Result("swing", "sf_85", figures_of([coarse, *windows(coarse)])), "pytest",
                                 GAIN_MIN_DB)
    assert (record.corner, record.code, record.gain_db) == ("sf_85", 102, 43.0)
    assert (record.top_v, record.bottom_v) == (coarse.outputs[0], coarse.outputs[-1])
    assert record.low_v < record.rest_v < record.high_v


def test_swing_record_refuses_a_gain_under_the_minimum():
    coarse = line((30, 35, 36, 37, 37.9, 37.9, 37, 36, 35, 30))
    with pytest.raises(SettleError, match="sf_85: INV2's gain peaks at 37.90 dB"):
        settle.swing_record(Result("swing", "sf_85", figures_of([coarse])), "pytest", GAIN_MIN_DB)


def test_swing_record_without_the_fine_sweeps_fails():
    # the deck prints the fine sweeps only where the coarse one brackets both crossings
    coarse = line(TWO_DIPS)
    with pytest.raises(SettleError, match="sf_85: figure swing_rest_in_v is missing"):
        settle.swing_record(Result("swing", "sf_85", figures_of([coarse])), "pytest", GAIN_MIN_DB)
    with pytest.raises(SettleError, match="sf_85: the gain holds 38 dB above"):
        settle.swing_record(Result("swing", "sf_85", figures_of([line((40,) * 10)])), "pytest", GAIN_MIN_DB)


def test_swing_record_without_a_code_fails():
    coarse = line(TWO_DIPS)
    figures = figures_of([coarse, *windows(coarse)])
    del figures["code"]
    with pytest.raises(SettleError, match="code is missing"):
        settle.swing_record(Result("swing", "sf_85", figures), "pytest", GAIN_MIN_DB)


# the deck's steps

@pytest.mark.parametrize("coarse_mv, margin_mv", [(2.05, 0.5), (2.0, 0.55), (0.05, 0.5), (2.0, 0.0)])
def test_swing_steps_off_the_fine_grid_fail(coarse_mv, margin_mv):
    sizing = netlist.load_sizing(ROOT / "design/sizing.toml")
    with pytest.raises(ValueError, match="whole number of 0.1 mV steps"):
        benches.swing(sizing, spec.load_inputs(ROOT / "specs/idsm.toml"), gain_min_db=GAIN_MIN_DB,
                      coarse_mv=coarse_mv, margin_mv=margin_mv)


# a real gain that dips under the minimum and recovers

# The second inverter's sizes, the shift of the sum and the sweep, with the second hump above the
# rest level (a lower threshold) or below it (a higher one).
TWO_HUMPS = {
    "above": {"second_p_w": 2, "second_n_w": 2, "shift_v": 0.23, "low_v": 0.60, "high_v": 0.72},
    "below": {"second_p_w": 12, "second_n_w": 1, "shift_v": -0.67, "low_v": 0.64, "high_v": 0.76},
}


@pytest.fixture(scope="module", params=list(TWO_HUMPS))
def two_humps(request, tmp_path_factory):
    """The swing deck's sweeps run on two inverters whose summed gain has two humps, at tt 27 C."""
    loader = jinja2.FileSystemLoader([str(ROOT), str(CASES)])
    template = jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined).get_template(
        "templates/benches/two_dips.sp.j2")
    text = template.render(**TWO_HUMPS[request.param], coarse_mv=benches.SWING_COARSE_MV,
                           step_mv=benches.SWING_STEP_MV, margin_mv=benches.SWING_MARGIN_MV, gain_min_db=GAIN_MIN_DB)
    corner = spec.load_limits().corner("tt_27")
    folder = tmp_path_factory.mktemp(f"two-dips-{request.param}")
    result = ngspice.run("two_dips", text, corner, [f"swing_{name}_db" for name in settle.SWEEPS],
                         header=kit.model_lines(corner), folder=folder)
    return request.param, result


def test_two_humps_end_the_range_at_the_dip_nearest_the_rest_level(two_humps):
    side, result = two_humps
    coarse, rest, low, high, peak = settle.read_sweeps(result.figures, GAIN_MIN_DB)
    assert low < rest < high and peak > GAIN_MIN_DB
    edge, sign = (high, 1) if side == "above" else (low, -1)

    # beyond the edge taken, the gain dips under the minimum and holds it again over the second hump
    beyond = [gain for level, gain in zip(coarse.outputs, coarse.gains) if sign * (level - edge) > 0]
    dip = next(index for index, gain in enumerate(beyond[::-sign]) if gain < GAIN_MIN_DB)
    assert any(gain >= GAIN_MIN_DB for gain in beyond[::-sign][dip:])

    # the outermost crossing, which the first and last crossing of the sweep would give, lies far out
    crossings = [index for index in range(len(coarse.gains) - 1)
                 if (coarse.gains[index] < GAIN_MIN_DB) != (coarse.gains[index + 1] < GAIN_MIN_DB)]
    assert len(crossings) == 4
    outermost = coarse.outputs[crossings[0] if side == "above" else crossings[-1] + 1]
    assert sign * (outermost - edge) > 0.5


def test_two_humps_without_the_fine_sweep_of_a_side_fail(two_humps):
    _, result = two_humps
    for name in ("swing_upper_out_v", "swing_lower_db"):
        figures = dict(result.figures)
        del figures[name]
        with pytest.raises(SettleError, match=f"figure {name} is missing"):
            settle.read_sweeps(figures, GAIN_MIN_DB)
