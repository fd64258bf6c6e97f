import dataclasses

import pytest

from arctrim import ROOT, benches, cli, hand, netlist, settle, spec
from arctrim.hand import HandError

# INV2's figures that the hand step reads, with the rest of the operating point of tt 27 C
INV2 = {f"settle_{quantity}_{side}": value for side in ("p", "n")
        for quantity, value in (("gm", 76e-6), ("gds", 0.5e-6), ("gmbs", 18e-6), ("cgg", 45e-15), ("cgd", 0.1e-15),
                                ("cgs", -35e-15), ("cdg", -14e-15), ("cdd", 0.0), ("cds", 17e-15),
                                ("csg", -20e-15), ("csd", 0.0), ("css", 26e-15), ("cgso", 5e-15), ("cgdo", 2.5e-15),
                                ("capbd", 3.5e-15), ("capbs", 5e-15))}
SOURCES = {f"settle_{device}_{quantity}_{side}": value for side in ("p", "n")
           for device, values in (("inv1", (76e-6, 0.5e-6, 18e-6, 45e-15, 0.1e-15, -35e-15, -14e-15, 0.0, 17e-15,
                                            -20e-15, 0.0, 26e-15, 5e-15, 2.5e-15, 3.5e-15, 5e-15)),
                                  ("leg", (24e-6, 80e-6, 4e-6, 830e-15, -310e-15, -500e-15, -400e-15, 340e-15,
                                           160e-15, -410e-15, 150e-15, 370e-15, 2e-15, 2e-15, 3e-15, 3e-15)))
           for quantity, value in zip(benches.DEVICE_QUANTITIES, values)}
OP = {**INV2, **SOURCES}
HELD = {**INV2, "settle_vsp_v": 1.6416, "settle_vsn_v": 0.0564}
CAPACITORS = {"c11": 18.49e-15, "cref": 9.245e-15, "c12": 184.9e-15, "c21": 73.96e-15}


def fit(fast_ns, slow_ns=47.0, share=0.04):
    return settle.Fit(7.5, fast_ns, slow_ns, share, 3e-5, 0.01)


def records(corner="tt_27", cell="schematic", edges=("rise", "fall"), ratio=1.0):
    if cell == "held":
        operating_point, hand_ns, slow = HELD, settle.held_tau(HELD, CAPACITORS)["tau_ns"], None
    else:
        operating_point, hand_ns, slow = OP, settle.hand_tau(OP, CAPACITORS)["tau_ns"], 47.0
    return [settle.Settling("fake", corner, cell, edge, 102, 0.6847, 0.062 if edge == "fall" else -0.062,
                            0.0648 if edge == "fall" else -0.0648, 3.8, -2.2, -1.3, 3.7,
                            fit(hand_ns * ratio, slow, 0.04 if slow else 0.0), CAPACITORS,
                            None if cell == "extracted" else operating_point) for edge in edges]


def swings():
    return [settle.Swing("fake", "ff_85", 50, 0.685, 0.318, 1.358, 42.0, 1.6, 0.05)]


CHECK_EXTRACTABLE = settle.check_extractable

NOISE = {"run": "fake", "corner": "tt_27", "units": 2, "capacitance_ff": 19.26, "noise_uv": 440.1,
         "kt_c_uv": 463.9, "ratio": 0.949, "within": True}


@pytest.fixture
def faked(monkeypatch):
    found = {"schematic": records(), "extracted": records(cell="extracted"), "held": records(cell="held"),
             "swing": swings()}
    monkeypatch.setattr(settle, "settle", lambda corner_names=None, run=None, extracted=False, root=None, sizing=None, inputs=None:
                        found["extracted" if extracted else "schematic"])
    monkeypatch.setattr(settle, "held", lambda corner_names=None, run=None, root=None, sizing=None: found["held"])
    monkeypatch.setattr(settle, "swing", lambda run=None, root=None, sizing=None, inputs=None: found["swing"])
    monkeypatch.setattr(settle, "kt_c", lambda run=None, root=None: NOISE)
    # no GDS in a clean clone, and the faked extracted runs need none
    monkeypatch.setattr(settle, "check_extractable", lambda root=None: None)
    return found


def test_hand_step_prints_every_section(faked, capsys):
    hand.hand(run="fake", extracted=True)
    text = capsys.readouterr().out
    for part in ("gain that the yield needs", "least gain for the yield", "swing with C12 halved",
                 "least room with the larger side below (committed)", "least room with the larger side above", "settling budget", "kT/C at 85 C", "ladder:",
                 "residue with a fixed charge", "| extracted | tt_27 | fall |", "| schematic | tt_27 | rise | 3.80 |",
                 "1.000 within |", "settle_held", "| tt_27 | fall | 1.6416 | 0.0564 |", "fit over hand bound"):
        assert part in text


def test_hand_step_reads_the_input_capacitance_from_the_op(faked, capsys):
    hand.hand(run="fake")
    assert "input capacitance (cgg + cgso) 100.0 fF, input-to-output overlap (cgdo) 5.0 fF" in capsys.readouterr().out


def test_hand_step_without_an_edge_fails(faked):
    faked["schematic"] = records(edges=("rise",))
    with pytest.raises(HandError, match="lacks an edge"):
        hand.hand(run="fake")


def test_hand_step_without_tt_27_fails(faked):
    faked["schematic"] = records(corner="sf_m40")
    with pytest.raises(HandError, match="no tt_27 corner"):
        hand.hand(run="fake")


@pytest.mark.parametrize("value", [None, float("nan"), "45e-15", -1e-15])
def test_hand_step_with_a_garbled_op_fails(faked, value):
    broken = dict(OP, settle_cgg_n=value)
    faked["schematic"] = [dataclasses.replace(record, operating_point=broken) for record in records()]
    with pytest.raises(HandError, match="settle_cgg_n"):
        hand.hand(run="fake")


def test_hand_step_with_an_extracted_corner_the_schematic_lacks_fails(faked):
    faked["extracted"] = records(corner="ff_85", cell="extracted")
    with pytest.raises(HandError, match="no schematic settle run at ff_85"):
        hand.hand(run="fake", extracted=True)


def test_hand_step_judges_the_committed_side(faked, capsys):
    hand.hand(run="fake")
    text = capsys.readouterr().out
    assert "least room with the larger side below (committed): " in text and ", met" in text


@pytest.mark.parametrize("low_v, fails", [(0.486, True), (0.480, False)])
def test_hand_step_fails_where_the_swing_leaves_too_little_room(faked, low_v, fails):
    # The committed capacitors reach 172 mV below the rest level of 0.685 V with the larger side
    # below, so a range from 0.486 V leaves 27 mV and one from 0.480 V leaves 33 mV.
    faked["swing"] = [dataclasses.replace(swings()[0], low_v=low_v)]
    if fails:
        with pytest.raises(HandError, match="mV of room below the rest level at ff_85, under 30 mV"):
            hand.hand(run="fake")
    else:
        hand.hand(run="fake")


@pytest.fixture(scope="module")
def hot_ranges(linked_tree):
    """The swing deck's ranges at the two corners of least room, sf 85 C and ff 85 C."""
    folder = linked_tree
    return settle.swing(("sf_85", "ff_85"), run="pytest-swing", root=folder)


def committed_worst():
    """The hand step's worst swing over the claimed range and offsets, on the committed side."""
    sizing = netlist.load_sizing(ROOT / "design/sizing.toml")
    inputs = spec.load_inputs(ROOT / "specs/idsm.toml")
    _, ratios = hand.ladder_of(sizing, inputs.supply.vdd)
    span = (ratios["vrefp"] - ratios["vrefn"]) * inputs.supply.vdd
    rows = hand.swing(hand.capacitors(sizing), span, inputs.converter.inputs, inputs.clock.osr,
                      hand.offset_span(inputs.converter.bits))
    return hand.row_named(rows, hand.WIDENED).placed(hand.larger_side(sizing))


@pytest.mark.parametrize("past_mv", [None, -1, 1])
def test_swing_room_at_sf_85_and_ff_85(faked, hot_ranges, past_mv):
    # The simulated ranges must leave the aim, and the step must fail once the tightest edge is
    # moved to leave 1 mV less than the aim.
    worst = committed_worst()
    room, corner, where = hand.tightest(hand.room_rows(hot_ranges, worst))
    assert [found.corner for found in hot_ranges] == ["sf_85", "ff_85"]
    assert room >= hand.SWING_ROOM_V
    ranges = list(hot_ranges)
    if past_mv is not None:
        index = [found.corner for found in ranges].index(corner)
        found = ranges[index]
        wanted = hand.SWING_ROOM_V + past_mv * 1e-3
        if where == "below":
            ranges[index] = dataclasses.replace(found, low_v=found.rest_v + worst.low - wanted)
        else:
            ranges[index] = dataclasses.replace(found, high_v=found.rest_v + worst.high + wanted)
    faked["swing"] = ranges
    if past_mv is not None and past_mv < 0:
        aim_mv = hand.SWING_ROOM_V * 1e3
        with pytest.raises(HandError, match=f"leaves {aim_mv - 1:.0f} mV of room {where} the rest level at {corner}, "
                                            f"under {aim_mv:.0f} mV"):
            hand.hand(run="fake")
    else:
        hand.hand(run="fake")


def test_hand_step_judges_a_candidate_too(faked, capsys):
    hand.hand(run="fake", candidates=["p-lvt-p30-n20-2-1"])
    text = capsys.readouterr().out
    assert "room to the edges where the p-lvt-p30-n20-2-1 sbamp's gain holds 38 dB" in text
    assert "| p-lvt-p30-n20-2-1 | 100.0 | 20, 8, 16 (committed) |" in text


def test_hand_step_with_an_unknown_candidate_fails_before_any_run(faked, monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("a deck ran before the candidate was read")
    monkeypatch.setattr(settle, "settle", refuse)
    with pytest.raises(ValueError, match="nokit-amplifier"):
        hand.hand(run="fake", candidates=["nokit-amplifier"])


def test_hand_step_without_a_gds_fails_before_any_run(faked, monkeypatch, tmp_path):
    def refuse(*arguments, **keywords):
        raise AssertionError("a deck ran before the GDS was looked for")
    monkeypatch.setattr(settle, "settle", refuse)
    monkeypatch.setattr(settle, "check_extractable", CHECK_EXTRACTABLE)
    monkeypatch.setattr(settle.shutil, "which", lambda name: f"/usr/bin/{name}")
    for name in ("specs/idsm.toml", "design/sizing.toml", "signoff/idsm.limits.toml", "signoff/idsm.toml"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((ROOT / name).read_text())
    with pytest.raises(settle.SettleError, match="there is no build/gds/sbamp.gds"):
        hand.hand(run="fake", extracted=True, root=tmp_path)


@pytest.mark.parametrize("end, step", [(0, -2e-3), (1, 2e-3)])
def test_hand_step_fails_outside_the_bound(faked, capsys, end, step):
    ratio = settle.TAU_BOUND[end] * (1 + step)
    faked["schematic"] = records()[:1] + records(edges=("fall",), ratio=ratio)
    with pytest.raises(HandError, match=f"settling outside its bound at tt_27 fall fit/hand {ratio:.3f}"):
        hand.hand(run="fake")
    assert f"| {ratio:.3f} OUTSIDE |" in capsys.readouterr().out


@pytest.mark.parametrize("end, step", [(0, -2e-3), (1, 2e-3)])
def test_hand_step_fails_where_the_held_deck_leaves_its_bound(faked, end, step):
    ratio = settle.HELD_BOUND[end] * (1 + step)
    faked["held"] = records(cell="held", edges=("rise",), ratio=ratio) + records(cell="held", edges=("fall",))
    with pytest.raises(HandError, match=f"settling outside its bound at tt_27 rise held fit/hand {ratio:.3f}"):
        hand.hand(run="fake")


def test_hand_step_passes_just_inside_the_bound(faked):
    faked["schematic"] = records(edges=("rise",), ratio=settle.TAU_BOUND[0] * 1.002) + \
        records(edges=("fall",), ratio=settle.TAU_BOUND[1] * 0.998)
    hand.hand(run="fake")


def test_extracted_rows_are_not_judged(faked, capsys):
    faked["extracted"] = records(cell="extracted", ratio=1.12)
    hand.hand(run="fake", extracted=True)
    assert "| 1.120 |" in capsys.readouterr().out


def test_hand_step_without_a_held_edge_fails(faked):
    faked["held"] = records(cell="held", edges=("fall",))
    with pytest.raises(HandError, match=r"tt_27 \(held\) lacks an edge"):
        hand.hand(run="fake")


def test_hand_step_fails_where_the_noise_check_misses(faked, monkeypatch):
    monkeypatch.setattr(settle, "kt_c", lambda run=None, root=None: dict(NOISE, ratio=0.5, within=False))
    with pytest.raises(HandError, match="0.500 of sqrt\\(kT/C\\), outside 10%"):
        hand.hand(run="fake")


def test_each_verdict_of_the_step_exits_non_zero_with_one_line(faked, monkeypatch, capsys):
    # faked runs like the review's: tau of 30 ns, a kT/C ratio of 0.5 and a gain range of +-0.10 V
    faked["schematic"] = records()[:1] + [dataclasses.replace(records(edges=("fall",))[0], fit=fit(30.0))]
    faked["swing"] = [dataclasses.replace(swings()[0], low_v=0.585, high_v=0.785)]
    monkeypatch.setattr(settle, "kt_c", lambda run=None, root=None: dict(NOISE, ratio=0.5, within=False))
    assert cli.main(["hand", "--run", "fake"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("arctrim hand: the committed sbamp leaves -"), error
    assert "settling outside its bound at tt_27 fall" in error and "0.500 of sqrt(kT/C)" in error
