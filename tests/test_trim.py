import pytest

from arctrim import ngspice
from arctrim.trim import Loop, Point, most_points, pick, search

BITS = 4
TARGET = 8.0


def linear(base, step_p, step_n):
    def current(code_p, code_n):
        return base + step_p * code_p + step_n * code_n
    return current


def stand_in(current, bits=BITS, temp=-40, vdd=1.62, temp_slope=0.0):
    """A deck whose trimmed supply draws current(code_p, code_n) uA, read from the TRIM sources.

    The current also moves with temperature by temp_slope uA per kelvin from 27 C, so a
    search that forgot to trim at 27 C would pick another code.
    """
    codes = [(p, n) for p in range(1 << bits) for n in range(1 << bits)]
    code_p = " + ".join(f"{1 << bit}*u(v(tp{bit}) - 0.5)" for bit in range(bits))
    code_n = " + ".join(f"{1 << bit}*u(v(tn{bit}) - 0.5)" for bit in range(bits))
    table = " + ".join(f"{current(p, n):.9g}*(abs(v(cp) - {p}) < 0.25 && abs(v(cn) - {n}) < 0.25 ? 1 : 0)"
                       for p, n in codes)
    lines = [
        "* trim stand-in",
        f".temp {temp}",
        f"Vsupply vdd 0 {vdd}",
        f"Vdda_b vdda_b 0 {vdd}",
        "Btsense tsense 0 V=temper",
        *[f"VTP{bit} tp{bit} 0 0" for bit in range(bits)],
        *[f"VTN{bit} tn{bit} 0 0" for bit in range(bits)],
        f"Bcp cp 0 V={code_p}",
        f"Bcn cn 0 V={code_n}",
        f"Bload vdda_b 0 I=1e-6*(({table}) + {temp_slope}*(temper - 27))",
        ".control",
        Loop(bits, TARGET, "vdda_b", ["vsupply", "vdda_b"], 27, 1.8).text(),
        "op",
        "let idda = -i(vdda_b) * 1e6",
        'echo "idda_ua = $&idda"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(current, tmp_path, **options):
    return ngspice.run("trim", stand_in(current, **options), "stand-in",
                       ["code", "code_p", "code_n", "trim_ok", "trim_points", "trim_ua", "idda_ua"],
                       folder=tmp_path)


def agrees(result, expected):
    figures = result.figures
    assert (int(figures["code_p"]), int(figures["code_n"])) == (expected.code_p, expected.code_n)
    assert int(figures["trim_ok"]) == int(expected.ok)
    assert int(figures["trim_points"]) == expected.points
    assert figures["trim_ua"] == pytest.approx(expected.current_ua, abs=1e-6)


@pytest.mark.parametrize("current", [linear(5.0, 0.25, 0.2), linear(4.0, 0.3, 0.05), linear(6.5, 0.02, 0.3)])
def test_loop_matches_reference(current, tmp_path):
    agrees(run(current, tmp_path), search(current, TARGET, BITS))


def test_trims_at_27_and_holds_at_corner(tmp_path):
    current = linear(5.0, 0.25, 0.2)
    result = run(current, tmp_path, temp=-40, temp_slope=0.05)
    agrees(result, search(current, TARGET, BITS))
    held = current(int(result.figures["code_p"]), int(result.figures["code_n"])) + 0.05 * (-40 - 27)
    assert result.figures["idda_ua"] == pytest.approx(held, abs=1e-4)


def test_nearest_above_and_below(tmp_path):
    # 7.9 below against 8.3 above, then 7.6 below against 8.1 above
    below_nearer = run(lambda p, n: 7.9 if p + n < 10 else 8.3, tmp_path / "below")
    above_nearer = run(lambda p, n: 7.6 if p + n < 10 else 8.1, tmp_path / "above")
    assert float(below_nearer.figures["trim_ua"]) == pytest.approx(7.9)
    assert float(above_nearer.figures["trim_ua"]) == pytest.approx(8.1)


def test_tie_goes_to_lower_code(tmp_path):
    # 7.5 and 8.5 lie equally far from the target
    result = run(lambda p, n: 7.5 if p + n < 10 else 8.5, tmp_path)
    expected = search(lambda p, n: 7.5 if p + n < 10 else 8.5, TARGET, BITS)
    agrees(result, expected)
    assert float(result.figures["trim_ua"]) == pytest.approx(7.5)


def test_every_code_above_target(tmp_path):
    current = linear(9.0, 0.1, 0.1)
    result = run(current, tmp_path)
    agrees(result, search(current, TARGET, BITS))
    assert int(result.figures["code"]) == 0
    assert int(result.figures["trim_ok"]) == 0
    assert int(result.figures["trim_points"]) == most_points(BITS)


def test_every_code_below_target(tmp_path):
    current = linear(2.0, 0.1, 0.1)
    result = run(current, tmp_path)
    agrees(result, search(current, TARGET, BITS))
    assert (int(result.figures["code_p"]), int(result.figures["code_n"])) == (15, 15)
    assert int(result.figures["trim_ok"]) == 0
    assert int(result.figures["trim_points"]) == 2 * BITS


def test_pick_in_both_orders():
    low, high = Point(3, 3, 7.7), Point(4, 4, 8.2)
    assert pick([low, high], TARGET, BITS).code_p == 4
    assert pick([high, low], TARGET, BITS).code_p == 4
    low, high = Point(3, 3, 7.9), Point(4, 4, 8.2)
    assert pick([low, high], TARGET, BITS).code_p == 3
    assert pick([high, low], TARGET, BITS).code_p == 3


def test_pick_tie_in_both_orders():
    first, second = Point(5, 5, 7.5), Point(4, 6, 8.5)
    assert (pick([first, second], TARGET, BITS).code_p, pick([second, first], TARGET, BITS).code_p) == (5, 5)


def test_pick_just_past_target_is_still_ok():
    assert pick([Point(1, 1, 7.999999), Point(2, 2, 8.000001)], TARGET, BITS).ok
    assert not pick([Point(1, 1, 8.000001), Point(2, 2, 8.2)], TARGET, BITS).ok


def test_pick_of_nothing_fails():
    with pytest.raises(ValueError):
        pick([], TARGET, BITS)


def test_missing_code_fails(tmp_path):
    deck = stand_in(linear(5.0, 0.25, 0.2)).replace('echo "code = $best_word"', "")
    with pytest.raises(ngspice.SimulationError, match="code"):
        ngspice.run("trim", deck, "stand-in", ["code"], folder=tmp_path)


def test_garbled_code_fails(tmp_path):
    deck = stand_in(linear(5.0, 0.25, 0.2)).replace('echo "code = $best_word"', 'echo "code = 1x7"')
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.run("trim", deck, "stand-in", ["code"], folder=tmp_path)
