import copy
import dataclasses
import math

import numpy as np
import pytest

from arctrim import hand, netlist, spec
from arctrim.hand import HandError

SIZING = netlist.load_sizing()
INPUTS = spec.load_inputs()
CAPS = hand.capacitors(SIZING)
SPAN_V = (SIZING["bias"]["vrefp_ratio"] - SIZING["bias"]["vrefn_ratio"]) * INPUTS.supply.vdd

PERIODS = 64
FULL_CODE = 2080
BITS = 10
LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
CALIBRATION = (0.15, 0.85)

CAPBANK = {"unit_w": 2.0, "unit_l": 2.0, "c11_units": 2, "c12_units": 8, "c21_units": 4, "c22_units": 8,
           "cref_units": 1}


def capbank(**changes):
    return {"capbank": dict(CAPBANK, **changes)}


def gain_row(gain_db, share):
    return hand.GainRow(gain_db, 0.0, 0.0, 0.5, share, 0.5, 0.9)


def below(value):
    return math.nextafter(value, -math.inf)


def above(value):
    return math.nextafter(value, math.inf)


# MiM unit and capacitors

def test_unit_of_2_by_2_um_is_9_245_ff():
    # the combined library's model: 2 fF/um2 on a plate grown by 0.15 um each way
    unit = hand.unit_capacitance(2.0, 2.0)
    assert unit == pytest.approx(2.15**2 * 2.00e-15, rel=1e-12)
    assert round(unit * 1e15, 3) == 9.245


def test_capacitors_are_whole_units():
    caps = hand.capacitors(capbank())
    unit = hand.unit_capacitance(2.0, 2.0)
    assert caps.unit == unit
    assert (caps.c11, caps.c12, caps.c21, caps.c22, caps.cref) == (2 * unit, 8 * unit, 4 * unit, 8 * unit, unit)
    assert (caps.a1, caps.a2) == (0.25, 0.5)
    assert caps.total == pytest.approx(23 * unit)


@pytest.mark.parametrize("width, length", [(1.999, 2.0), (2.0, 1.999), (1.0, 3.0)])
def test_unit_under_the_least_side_fails(width, length):
    with pytest.raises(HandError, match="under the 2 um"):
        hand.unit_capacitance(width, length)


def test_unit_at_the_least_side_is_taken():
    assert hand.unit_capacitance(2.0, 3.0) == pytest.approx(2.15 * 3.15 * 2.00e-15, rel=1e-12)


@pytest.mark.parametrize("value", [0, -2.0, math.nan, math.inf, True, "2.0", None])
def test_garbled_unit_size_fails(value):
    with pytest.raises(HandError, match="unit_w must be a number above zero"):
        hand.unit_capacitance(value, 2.0)


def test_sizing_without_capbank_fails():
    sizing = copy.deepcopy(SIZING)
    del sizing["capbank"]
    with pytest.raises(HandError, match=r"no table \[capbank\]"):
        hand.capacitors(sizing)
    with pytest.raises(HandError, match=r"no table \[capbank\]"):
        hand.capacitors({"capbank": 2})


@pytest.mark.parametrize("key", list(CAPBANK))
def test_capbank_without_a_size_fails(key):
    sizing = capbank()
    del sizing["capbank"][key]
    with pytest.raises(HandError, match=f"no size capbank.{key}$"):
        hand.capacitors(sizing)


@pytest.mark.parametrize("name", hand.NAMES)
@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2"])
def test_garbled_unit_count_fails(name, count):
    with pytest.raises(HandError, match=f"capbank.{name}_units must be a whole number of at least 1"):
        hand.capacitors(capbank(**{f"{name}_units": count}))


# second coefficient

def test_ntf_passes_at_exactly_half():
    hand.check_ntf(CAPS)
    hand.check_ntf(dataclasses.replace(CAPS, c21=CAPS.c22 / 2))
    hand.check_ntf(dataclasses.replace(CAPS, c21=CAPS.c22 * (0.5 + hand.A2_TOLERANCE / 2)))


@pytest.mark.parametrize("ratio", [0.5 + 2 * hand.A2_TOLERANCE, 0.5 - 2 * hand.A2_TOLERANCE])
def test_ntf_just_off_half_fails(ratio):
    with pytest.raises(HandError, match=r"C21:C22 is 0.5, but the loop needs 0.5"):
        hand.check_ntf(dataclasses.replace(CAPS, c21=CAPS.c22 * ratio))


def test_ntf_of_a_sizing_off_half_fails():
    with pytest.raises(HandError, match="C21:C22 is 0.625"):
        hand.check_ntf(hand.capacitors(capbank(c21_units=5)))


# leak per period

def test_leak_is_the_parasitic_share_of_the_charge():
    gain, input_f = 100.0, 110e-15
    first = CAPS.c11 + CAPS.cref + input_f
    second = CAPS.c21 + input_f
    expected = (first / ((gain + 1) * CAPS.c12 + first), second / ((gain + 1) * CAPS.c22 + second))
    assert hand.leaks(CAPS, input_f, gain) == pytest.approx(expected, rel=1e-12)


def test_leak_grows_with_input_capacitance_and_falls_with_gain():
    by_input = [hand.leaks(CAPS, input_f, 100.0) for input_f in (0.0, 50e-15, 110e-15, 200e-15)]
    by_gain = [hand.leaks(CAPS, 110e-15, 10 ** (gain_db / 20)) for gain_db in (30, 40, 50, 60)]
    for integrator in (0, 1):
        assert all(low[integrator] < high[integrator] for low, high in zip(by_input, by_input[1:]))
        assert all(low[integrator] > high[integrator] for low, high in zip(by_gain, by_gain[1:]))


@pytest.mark.parametrize("input_f, gain, words", [
    (-1e-15, 100.0, "input capacitance must be zero or more"),
    (math.nan, 100.0, "input capacitance must be zero or more"),
    (110e-15, 0, "gain must be a number above zero"),
    (110e-15, -100.0, "gain must be a number above zero"),
    (110e-15, math.nan, "gain must be a number above zero"),
])
def test_bad_leak_input_fails(input_f, gain, words):
    with pytest.raises(HandError, match=words):
        hand.leaks(CAPS, input_f, gain)


@pytest.mark.parametrize("input_f", ["110e-15", True, None])
def test_garbled_input_capacitance_fails(input_f):
    with pytest.raises(HandError):
        hand.leaks(CAPS, input_f, 100.0)


# loop and decimator

def test_code_of_a_constant_bit_density():
    assert hand.weights(PERIODS).sum() == FULL_CODE == PERIODS * (PERIODS + 1) // 2
    assert hand.decimate(np.ones(PERIODS)) == FULL_CODE
    assert hand.decimate(np.zeros(PERIODS)) == 0
    assert hand.decimate(np.eye(PERIODS)[0]) == PERIODS



@pytest.mark.parametrize("leak1, leak2, first", [(0.0, 0.0, 0), (0.02, 0.03, 0), (0.01, 0.0, 1)])
def test_codes_at_once_equal_each_conversion(leak1, leak2, first):
    levels = np.linspace(0.02, 0.98, 97)
    together = hand.codes(levels, PERIODS, hand.NTF_A2, leak1, leak2, first)
    alone = [hand.decimate(hand.conversion(level, PERIODS, hand.NTF_A2, leak1, leak2, first)[0]) for level in levels]
    assert list(together) == alone


def test_noise_weighting_of_64_periods():
    assert sum(k * k for k in range(1, PERIODS + 1)) == 89440
    assert hand.noise_weighting(PERIODS) == pytest.approx(89440 / FULL_CODE**2, rel=1e-15)


def test_ideal_loop_at_half_the_span_gives_half_the_code():
    bits, _, _ = hand.conversion(0.5, PERIODS)
    assert bits[0] == 0
    assert hand.decimate(bits) == 1040


@pytest.mark.filterwarnings("ignore:invalid value")
def test_noise_weighting_of_no_period_fails():
    with pytest.raises(HandError):
        hand.noise_weighting(0)


# errors after calibration

def test_calibration_inputs_have_no_error():
    found = hand.errors(CALIBRATION, CALIBRATION, PERIODS, BITS, 0.01, 0.01)
    assert found == pytest.approx([0.0, 0.0], abs=1e-9)


def test_calibration_in_either_order_gives_the_same_errors():
    forward = hand.errors(LEVELS, CALIBRATION, PERIODS, BITS, 0.02, 0.02)
    backward = hand.errors(LEVELS, CALIBRATION[::-1], PERIODS, BITS, 0.02, 0.02)
    assert backward == pytest.approx(forward, abs=1e-9)


@pytest.mark.parametrize("calibration", [(0.15,), (0.5, 0.5), (0.15, 0.5, 0.85)])
def test_calibration_needs_two_different_inputs(calibration):
    with pytest.raises(HandError, match="the calibration needs two different inputs"):
        hand.errors(LEVELS, calibration, PERIODS, BITS)


def test_calibration_inputs_with_one_code_fail():
    with pytest.raises(HandError, match="give the same code"):
        hand.errors(LEVELS, (0.5, 0.5 + 1e-6), PERIODS, BITS)


def test_worst_level_is_found_in_either_order():
    forward = hand.gain_row(CAPS, 110e-15, 40, LEVELS, CALIBRATION, PERIODS, BITS, 1.0)
    backward = hand.gain_row(CAPS, 110e-15, 40, LEVELS[::-1], CALIBRATION, PERIODS, BITS, 1.0)
    assert forward == backward


def test_error_at_30_db_is_worse_than_at_60_db():
    levels, calibration = INPUTS.converter.inputs, INPUTS.converter.calibration
    low, high = (hand.gain_row(CAPS, 110e-15, gain_db, levels, calibration, PERIODS, BITS, 1.0)
                 for gain_db in (30, 60))
    assert low.median > high.median and low.share < high.share
    assert low.leak1 > high.leak1 and low.leak2 > high.leak2


def test_share_median_and_percentile_of_the_offsets():
    # the same worst errors, one offset at a time
    caps = hand.capacitors(capbank())
    leak1, leak2 = hand.leaks(caps, 100e-15, 10 ** (40 / 20))
    worst = np.array([max(abs(value) for value in hand.errors(LEVELS, CALIBRATION, PERIODS, BITS, leak1, leak2,
                                                              shift / 1024)) for shift in hand.SHIFTS_LSB])
    row = hand.gain_row(caps, 100e-15, 40, LEVELS, CALIBRATION, PERIODS, BITS, 1.0)
    assert row.share == np.count_nonzero(worst <= 1.0) / len(hand.SHIFTS_LSB)
    assert row.median == np.median(worst) and row.p95 == np.percentile(worst, 95)
    assert 0 < row.share < 1 and row.median < row.p95

    # a limit at one of the worst errors counts it in, and just under leaves it out
    edge = float(np.sort(worst)[40])
    assert hand.gain_row(caps, 100e-15, 40, LEVELS, CALIBRATION, PERIODS, BITS, edge).share == np.mean(worst <= edge)
    assert (hand.gain_row(caps, 100e-15, 40, LEVELS, CALIBRATION, PERIODS, BITS, below(edge)).share
            < hand.gain_row(caps, 100e-15, 40, LEVELS, CALIBRATION, PERIODS, BITS, edge).share)


@pytest.mark.parametrize("limit", [0, -1.0, math.nan, "1", None])
def test_gain_row_without_a_limit_fails(limit):
    with pytest.raises(HandError, match="the error limit must be a number above zero"):
        hand.gain_row(CAPS, 100e-15, 40, LEVELS, CALIBRATION, PERIODS, BITS, limit)


def test_larger_feedback_capacitors_need_less_gain():
    # The leak falls as C12 and C22 grow beside INV2's gate, so the yield comes at a lower gain.
    gains = (36, 38, 40, 42, 44, 46)
    needed = []
    for units in ((8, 4, 8), (16, 8, 16), (24, 12, 24)):
        caps = CAPS.with_units(*units)
        rows = [hand.gain_row(caps, 165e-15, gain, LEVELS, CALIBRATION, PERIODS, BITS, 1.0) for gain in gains]
        needed.append(hand.least_gain(rows, 0.95))
    assert needed[0] is None or needed[0] > needed[1]
    assert needed[1] is not None and needed[2] is not None and needed[1] >= needed[2]


# the gain that the yield needs

def test_share_of_exactly_the_yield_passes_and_just_under_fails():
    assert hand.least_gain([gain_row(40, 0.95), gain_row(50, 1.0)], 0.95) == 40
    assert hand.least_gain([gain_row(40, below(0.95)), gain_row(50, 1.0)], 0.95) == 50
    assert hand.least_gain([gain_row(40, above(0.95)), gain_row(50, 1.0)], 0.95) == 40


@pytest.mark.parametrize("shares, needed", [
    ((0.5, 0.96, 1.0), 40),
    ((0.96, 0.97, 0.9), None),
    ((0.96, 0.9, 1.0), 50),
    ((0.96, 0.97, 1.0), 30),
])
@pytest.mark.parametrize("turned", [False, True])
def test_least_gain_in_either_order(shares, needed, turned):
    rows = [gain_row(None, 1.0)] + [gain_row(gain_db, share) for gain_db, share in zip((30, 40, 50), shares)]
    if turned:
        rows.reverse()
    assert hand.least_gain(rows, 0.95) == needed


@pytest.mark.parametrize("rows", [[], [gain_row(None, 1.0)]])
def test_table_without_a_gain_fails(rows):
    with pytest.raises(HandError, match="no gain in the table"):
        hand.least_gain(rows, 0.95)


@pytest.mark.parametrize("share", [math.nan, 1.2, -0.1, None, "0.9"])
def test_garbled_share_fails(share):
    with pytest.raises(HandError, match="not a fraction"):
        hand.least_gain([gain_row(40, share), gain_row(50, 1.0)], 0.95)


@pytest.mark.parametrize("wanted", [1.5, -0.1, math.nan, None])
def test_garbled_yield_fails(wanted):
    with pytest.raises(HandError, match="the yield must be a fraction"):
        hand.least_gain([gain_row(40, 1.0)], wanted)


def test_yield_limits_come_from_the_locked_rows():
    found = hand.yield_limits(spec.load_limits())
    assert (found.error_lsb, found.share) == (1.0, 0.95)


def limits_without(name, **changes):
    limits = spec.load_limits()
    rows = [dataclasses.replace(row, **changes) if row.name == name else row for row in limits.specs]
    if not changes:
        rows = [row for row in rows if row.name != name]
    return dataclasses.replace(limits, specs=tuple(rows))


@pytest.mark.parametrize("name, changes, words", [
    ("mismatch_yield", {}, "no spec row mismatch_yield"),
    ("conversion_error", {}, "no spec row conversion_error"),
    ("mismatch_yield", {"min": None}, "mismatch_yield's min must be a fraction"),
    ("mismatch_yield", {"min": 1.5}, "mismatch_yield's min must be a fraction"),
    ("conversion_error", {"max": None}, "conversion_error's max must be a number above zero"),
    ("conversion_error", {"max": 0.0}, "conversion_error's max must be a number above zero"),
])
def test_yield_limits_missing_or_garbled_fail(name, changes, words):
    with pytest.raises(HandError, match=words):
        hand.yield_limits(limits_without(name, **changes))


def test_units_of_the_committed_capacitors():
    caps = hand.capacitors(capbank(c12_units=20, c21_units=8, c22_units=16))
    assert caps.units() == (20, 8, 16)
    assert caps.with_units(8, 4, 8) == hand.capacitors(capbank())


# swing

def test_halving_c12_doubles_every_swing_exactly():
    halved = CAPS.halved_c12()
    assert halved.a2 == CAPS.a2 and halved.a1 == 2 * CAPS.a1

    # the bits depend on a2 alone, so only the scale of the states moves
    for level in LEVELS:
        assert np.array_equal(hand.conversion(level, PERIODS, CAPS.a2)[0],
                              hand.conversion(level, PERIODS, halved.a2)[0])

    rows = hand.swing(CAPS, SPAN_V, LEVELS, PERIODS, 5 / 1024)
    doubled = hand.swing(halved, SPAN_V, LEVELS, PERIODS, 5 / 1024)
    assert len(rows) == len(doubled) == len(LEVELS) + 4
    for row, twice in zip(rows, doubled):
        assert twice == row.scaled(2.0)
        assert row.low < 0 < row.high


@pytest.mark.parametrize("span_v", [0, -0.72, math.nan])
def test_swing_with_no_span_fails(span_v):
    with pytest.raises(HandError, match="the reference span must be a number above zero"):
        hand.swing(CAPS, span_v, LEVELS, PERIODS)


def test_swing_of_an_input_outside_the_span_fails():
    with pytest.raises(HandError, match="an input must be a fraction"):
        hand.swing(CAPS, SPAN_V, (0.5, 1.2), PERIODS)


def test_swing_without_levels_fails():
    with pytest.raises(HandError):
        hand.swing(CAPS, SPAN_V, (), PERIODS)


def test_offsets_widen_the_claimed_range():
    rows = hand.swing(CAPS, SPAN_V, LEVELS, PERIODS, 5 / 1024)
    claimed, widened = hand.row_named(rows, hand.CLAIMED), hand.row_named(rows, hand.WIDENED)
    assert widened.second_low < claimed.second_low < 0 < claimed.second_high < widened.second_high

    # no offset repeats the claimed range, and the widened range is the dense worst over its ends
    plain = hand.row_named(hand.swing(CAPS, SPAN_V, LEVELS, PERIODS, 0.0), hand.WIDENED)
    assert plain.scaled(1) == dataclasses.replace(claimed, name=hand.WIDENED)
    ends = hand.worst([hand.states(level, PERIODS) for level in (0.1 - 5 / 1024, 0.9 + 5 / 1024)], "ends")
    volts = CAPS.a1 * SPAN_V
    assert widened.second_low <= ends.second_low * volts and widened.second_high >= ends.second_high * volts


@pytest.mark.parametrize("offset", [-0.01, 0.5, math.nan, "0.005", None])
def test_garbled_offset_fails(offset):
    with pytest.raises(HandError, match="the offset must be a fraction"):
        hand.swing(CAPS, SPAN_V, LEVELS, PERIODS, offset)


def test_offset_past_the_span_fails():
    with pytest.raises(HandError, match="a widened input must be a fraction"):
        hand.swing(CAPS, SPAN_V, (0.01, 0.5), PERIODS, 0.02)


def test_offset_span_of_the_shifts():
    assert hand.offset_span(BITS) == 5 / 1024


def test_first_bit_at_one_mirrors_the_swing():
    # a first bit of 1 at input u gives the states of a first bit of 0 at 1 - u, turned over
    for level in (0.1, 0.37, 0.9):
        _, first, second = hand.conversion(level, PERIODS, first=1)
        _, first_turned, second_turned = hand.conversion(1 - level, PERIODS, first=0)
        assert np.allclose(first, -first_turned, atol=1e-12) and np.allclose(second, -second_turned, atol=1e-12)
    row = hand.Swing("row", -0.1, 0.2, -0.3, 0.4)
    assert row.mirrored() == hand.Swing("row", -0.2, 0.1, -0.4, 0.3)
    assert row.mirrored().mirrored() == row


@pytest.mark.parametrize("row", [hand.Swing("up", -0.1, 0.1, -0.315, 0.405),
                                 hand.Swing("down", -0.1, 0.1, -0.405, 0.315)])
def test_placed_puts_the_larger_excursion_on_its_side(row):
    below, above = row.placed(-1), row.placed(1)
    assert (below.second_low, below.second_high) == (-0.405, 0.315)
    assert (above.second_low, above.second_high) == (-0.315, 0.405)


@pytest.mark.parametrize("side", [0, 2, -2, 0.5, True, None, "below"])
def test_placed_on_no_side_fails(side):
    with pytest.raises(HandError, match="below \\(-1\\) or above"):
        hand.Swing("row", -0.1, 0.1, -0.3, 0.4).placed(side)


def test_larger_side_of_the_sizing():
    assert hand.larger_side({"loop": {"larger_swing": -1}}) == -1
    assert hand.larger_side({"loop": {"larger_swing": 1}}) == 1
    assert hand.larger_side(SIZING) in (-1, 1)


@pytest.mark.parametrize("sizing", [{}, {"loop": {}}, {"loop": None}, {"loop": {"larger_swing": 0}},
                                    {"loop": {"larger_swing": 0.5}}, {"loop": {"larger_swing": True}},
                                    {"loop": {"larger_swing": "below"}}])
def test_larger_side_missing_or_garbled_fails(sizing):
    with pytest.raises(HandError, match="loop.larger_swing"):
        hand.larger_side(sizing)


@pytest.mark.parametrize("rooms, least", [
    ([("a", 0.05, 0.2), ("b", 0.2, 0.04)], (0.04, "b", "above")),
    ([("b", 0.2, 0.04), ("a", 0.05, 0.2)], (0.04, "b", "above")),
    ([("a", -0.01, 0.2), ("b", 0.2, 0.04)], (-0.01, "a", "below")),
])
def test_tightest_room_in_either_order(rooms, least):
    assert hand.tightest(rooms) == least


@pytest.mark.parametrize("rooms", [[], [("a", math.nan, 0.1)], [("a", 0.1, None)], [("a", "0.1", 0.1)]])
def test_tightest_of_no_room_or_a_garbled_one_fails(rooms):
    with pytest.raises(HandError):
        hand.tightest(rooms)


def test_room_just_past_the_aim():
    # the worst swing of the committed sizing against ranges that leave the aim less or more
    row = hand.Swing("row", -0.1, 0.1, -0.2, 0.15)
    aim = hand.SWING_ROOM_V
    for step, inside in ((-1e-6, False), (1e-6, True)):
        below, above = hand.margins(row, -0.2 - aim - step, 0.15 + aim + 1e-3)
        assert (below >= aim) is inside and above > aim


@pytest.mark.parametrize("low_v, high_v", [(math.nan, 0.4), (-0.4, None), ("-0.4", 0.4)])
def test_garbled_range_fails(low_v, high_v):
    with pytest.raises(HandError, match="must be two numbers"):
        hand.margins(hand.Swing("row", -0.1, 0.1, -0.1, 0.1), low_v, high_v)


def test_mim_area_of_the_units():
    units, plate, footprint = hand.mim_area(capbank())
    assert units == 23
    assert plate == pytest.approx(23 * 4.0)
    assert footprint == pytest.approx(23 * hand.MIM_PITCH_UM[0] * hand.MIM_PITCH_UM[1])


def test_worst_of_two_swings_in_either_order():
    first = hand.Swing("first", -0.30, 0.10, -0.05, 0.40)
    second = hand.Swing("second", -0.10, 0.35, -0.20, 0.30)
    expected = hand.Swing("both", -0.30, 0.35, -0.20, 0.40)
    assert hand.worst([first, second], "both") == hand.worst([second, first], "both") == expected
    assert (first.low, first.high, second.low, second.high) == (-0.30, 0.40, -0.20, 0.35)
    with pytest.raises(HandError, match="no conversion"):
        hand.worst([], "none")


def test_margins_inside_and_outside_the_range():
    row = hand.Swing("row", -0.30, 0.20, -0.10, 0.35)
    assert hand.margins(row, -0.30, 0.35) == (0.0, 0.0)

    inside = hand.margins(row, -0.3001, 0.3501)
    assert inside == pytest.approx((1e-4, 1e-4)) and min(inside) > 0

    outside = hand.margins(row, -0.2999, 0.3499)
    assert outside == pytest.approx((-1e-4, -1e-4)) and max(outside) < 0

    assert hand.margins(row, -0.2999, 0.3501) == pytest.approx((-1e-4, 1e-4))


@pytest.mark.parametrize("low_v, high_v", [(0.0, 0.4), (-0.4, 0.0), (0.1, 0.4), (-0.4, -0.1), (0.4, -0.4)])
def test_range_off_the_rest_level_fails(low_v, high_v):
    with pytest.raises(HandError, match="must straddle the rest level"):
        hand.margins(hand.Swing("row", -0.1, 0.1, -0.1, 0.1), low_v, high_v)


def test_fraction_holds_both_ends():
    assert hand.fraction(0, "end") == 0.0
    assert hand.fraction(1, "end") == 1.0
    for value in (below(0.0), above(1.0), math.nan, True, "0.5", None):
        with pytest.raises(HandError, match="end must be a fraction"):
            hand.fraction(value, "end")


# settling

def test_allowance_and_tail_from_their_formulas():
    assert hand.allowance(BITS, 0.5) == pytest.approx(1 / (1024 * 0.5), rel=1e-15)
    assert hand.allowance(BITS, 1) == pytest.approx(1 / 1024, rel=1e-15)
    assert hand.tail(0.01, PERIODS, 3.0, BITS) == pytest.approx(0.01 * 3.0 / FULL_CODE * 1024, rel=1e-12)
    assert hand.tail(-0.01, PERIODS, -3.0, BITS) == hand.tail(0.01, PERIODS, 3.0, BITS)


@pytest.mark.parametrize("step", [above(1.0), -0.1, math.nan])
def test_allowance_of_a_step_outside_the_span_fails(step):
    with pytest.raises(HandError, match="the largest step must be a fraction"):
        hand.allowance(BITS, step)


def test_allowance_of_no_step_fails():
    with pytest.raises(HandError):
        hand.allowance(BITS, 0)


def bent(level, delta):
    # density where a rising step keeps 1 - delta of itself
    return level * (1 - delta) / (1 - level * delta) - level


@pytest.mark.parametrize("delta", [0.01, -0.01, 0.05, -0.05])
def test_asymmetry_of_either_sign(delta):
    low, high = CALIBRATION
    slope = (bent(high, delta) - bent(low, delta)) / (high - low)
    residues = [bent(level, delta) - bent(low, delta) - slope * (level - low) for level in LEVELS]
    expected = max(abs(value) for value in residues) * 1024

    assert hand.asymmetry(delta, LEVELS, CALIBRATION, BITS) == pytest.approx(expected, rel=1e-9)
    assert hand.asymmetry(delta, LEVELS[::-1], CALIBRATION, BITS) == pytest.approx(expected, rel=1e-9)

    # to first order the bend is u (1 - u) delta, whose worst after calibration is at mid-span
    assert expected == pytest.approx((0.25 - 0.15 * 0.85) * abs(delta) * 1024, rel=0.1)


def test_asymmetry_of_nan_fails():
    with pytest.raises(HandError):
        hand.asymmetry(math.nan, LEVELS, CALIBRATION, BITS)


# kT/C

def test_least_c11_gives_the_budget_in_sampled_noise():
    budget_lsb, temp_c, ratio = 0.5, 85, 0.5
    c11 = hand.least_c11(SPAN_V, BITS, budget_lsb, temp_c, PERIODS, ratio)
    caps = dataclasses.replace(CAPS, c11=c11, cref=ratio * c11)
    total, _ = hand.sampled_noise(caps, temp_c, PERIODS)
    assert total == pytest.approx(budget_lsb * SPAN_V / 1024, rel=1e-12)


def test_sampled_noise_by_hand():
    energy = 1.380649e-23 * (27 + 273.15)
    period = math.sqrt(2 * energy / CAPS.c11 + 2 * energy * CAPS.cref / CAPS.c11**2)
    total, each = hand.sampled_noise(CAPS, 27, PERIODS)
    assert each == pytest.approx(period, rel=1e-12)
    assert total == pytest.approx(period * math.sqrt(89440) / FULL_CODE, rel=1e-12)


def test_temperature_down_to_absolute_zero():
    assert hand.temperature_k(27) == pytest.approx(300.15)
    assert hand.temperature_k(-273.15) == 0
    for temp_c in (below(-273.15), -300, "27", None, True):
        with pytest.raises(HandError, match="a temperature in C"):
            hand.temperature_k(temp_c)


def test_nan_temperature_fails():
    with pytest.raises(HandError):
        hand.temperature_k(math.nan)


# reference ladder

def test_ladder_taps_are_r_x_1_minus_x():
    ladder = hand.ladder(1.8, {"vrefp": 0.58, "vrefn": 0.18}, 2.5e-6)
    assert ladder.total_ohm == pytest.approx(720e3, rel=1e-12)
    assert ladder.tap("vrefp") == pytest.approx(720e3 * 0.58 * 0.42, rel=1e-12)
    assert ladder.tap("vrefn") == pytest.approx(720e3 * 0.18 * 0.82, rel=1e-12)
    with pytest.raises(HandError, match="no tap vcm"):
        ladder.tap("vcm")


@pytest.mark.parametrize("ratio", [0, 1, 0.0, 1.0, -0.1, math.nan, True])
def test_tap_on_a_rail_fails(ratio):
    with pytest.raises(HandError, match="must sit between the rails"):
        hand.ladder(1.8, {"vrefp": ratio}, 2.5e-6)


@pytest.mark.parametrize("vdd, current_a, words", [(1.8, 0, "ladder current"), (1.8, -2.5e-6, "ladder current"),
                                                   (0, 2.5e-6, "VDD")])
def test_ladder_without_current_or_supply_fails(vdd, current_a, words):
    with pytest.raises(HandError, match=f"{words} must be a number above zero"):
        hand.ladder(vdd, {"vrefp": 0.58}, current_a)


def test_s_curve_with_equal_taps():
    c11, fs_hz, tap = 20e-15, 20e6, 100e3
    k = tap * fs_hz * c11
    for level in (0.0, 0.1, 0.2, 0.3, 0.5, 0.7, 0.9, 1.0):
        expected = -k * level * (1 - level) * (1 - 2 * level)
        assert hand.s_curve(level, c11, fs_hz, tap, tap) == pytest.approx(expected, rel=1e-12, abs=1e-18)

    dense = np.linspace(0, 1, 20001)
    assert (dense * (1 - dense) * (1 - 2 * dense)).max() == pytest.approx(hand.S_CURVE_PEAK, rel=1e-6)
    offset = 1 / (2 * math.sqrt(3))
    assert hand.s_curve(0.5 - offset, c11, fs_hz, tap, tap) == pytest.approx(-hand.S_CURVE_PEAK * k, rel=1e-12)
    assert hand.s_curve(0.5 + offset, c11, fs_hz, tap, tap) == pytest.approx(hand.S_CURVE_PEAK * k, rel=1e-12)


def test_s_curve_of_the_loop_follows_the_closed_form():
    bias = SIZING["bias"]
    ladder = hand.ladder(INPUTS.supply.vdd, {"top": bias["vrefp_ratio"], "bottom": bias["vrefn_ratio"]}, 2.5e-6)
    fs_hz = INPUTS.clock.fs_hz
    k_top, k_bottom = (ladder.tap(name) * fs_hz * CAPS.c11 for name in ("top", "bottom"))

    # The loop's estimate moves in whole codes of 1/2080 of the span (0.49 LSB) and carries its own
    # quantization error against the ideal loop, so we allow three codes.
    for level in (0.2, 0.5, 0.8):
        closed = hand.s_curve(level, CAPS.c11, fs_hz, ladder.tap("top"), ladder.tap("bottom")) * 1024
        loop = hand.s_curve_loop(level, PERIODS, k_top, k_bottom) * 1024
        assert abs(closed) > 2
        assert abs(loop - closed) <= 1.5, (level, closed, loop)


def test_calibration_takes_out_a_line():
    assert hand.calibrated(lambda level: 0.3 * level - 0.02, LEVELS, CALIBRATION) == pytest.approx(
        [0.0] * len(LEVELS), abs=1e-15)
    assert hand.calibrated(lambda level: level * level, (0.5,), (0.0, 1.0)) == pytest.approx([-0.25])


def test_residue_from_its_formula():
    assert hand.residue(9.3e-15, 20e6, 100e3, 2e-3, 0.72) == pytest.approx(100e3 * 20e6 * 9.3e-15 * 2e-3 / 0.72)
    with pytest.raises(HandError, match="the span must be a number above zero"):
        hand.residue(9.3e-15, 20e6, 100e3, 2e-3, 0)


# the loop against its own residue

@pytest.mark.parametrize("level", [0.1, 0.137, 0.5, 0.62, 0.9])
def test_ideal_loop_error_is_its_residue(level):
    # One more phi1 would leave a2 times the sum of the first states, which is 2080 u - D, so the
    # error of D/2080 is that state over a2 and 2080, exactly, and within the closed-form bound.
    bits, first, second = hand.conversion(level, 64)
    residue = second[-1] + hand.NTF_A2 * first[-1]
    total = hand.weights(64).sum()
    error = level - hand.decimate(bits) / total
    assert error == pytest.approx(residue / (hand.NTF_A2 * total), abs=1e-12)
    peak = max(abs(value) for value in (*second, residue))
    assert abs(error) <= peak / (hand.NTF_A2 * total)


# the ladder of the sizing

LADDER_SIZING = {"ladder": {"current_ua": 2.5}, "bias": {"vcm_ratio": 0.38, "vrefp_ratio": 0.58, "vrefn_ratio": 0.18}}


def test_ladder_of_the_sizing():
    taps, ratios = hand.ladder_of(LADDER_SIZING, 1.8)
    assert taps.total_ohm == pytest.approx(720e3)
    assert taps.tap("vcm") == pytest.approx(720e3 * 0.38 * 0.62)
    assert ratios == {"vrefp": 0.58, "vcm": 0.38, "vrefn": 0.18}


@pytest.mark.parametrize("broken, text", [
    ({"ladder": {}}, "ladder.current_ua"),
    ({"ladder": None}, "ladder.current_ua"),
    ({"bias": {"vcm_ratio": 0.38, "vrefp_ratio": 0.58}}, "bias.vrefn_ratio"),
    ({"bias": {"vcm_ratio": 0.38, "vrefp_ratio": 0.18, "vrefn_ratio": 0.58}}, "VREFN < VCM < VREFP"),
    ({"bias": {"vcm_ratio": 0.6, "vrefp_ratio": 0.58, "vrefn_ratio": 0.18}}, "VREFN < VCM < VREFP"),
    ({"ladder": {"current_ua": 0}}, "ladder.current_ua must be a number above zero"),
    ({"ladder": {"current_ua": "2.5"}}, "ladder.current_ua must be a number above zero"),
])
def test_ladder_of_a_broken_sizing_fails(broken, text):
    with pytest.raises(HandError, match=text):
        hand.ladder_of(dict(LADDER_SIZING, **broken), 1.8)
