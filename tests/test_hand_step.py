import dataclasses

import pytest

from arctrim import hand, settle
from arctrim.hand import HandError

OP = {f"settle_{quantity}_{side}": value for side in ("p", "n")
      for quantity, value in (("gm", 76e-6), ("gds", 0.5e-6), ("cgg", 45e-15), ("cgso", 5e-15), ("cgdo", 2.5e-15),
                              ("capbd", 3.5e-15))}
CAPACITORS = {"c11": 18.49e-15, "c12": 73.96e-15, "cref": 9.245e-15}


def records(corner="tt_27", cell="schematic", edges=("rise", "fall")):
    return [settle.Settling("fake", corner, cell, edge, 102, 0.149 if edge == "fall" else -0.149,
                            0.162 if edge == "fall" else -0.162, 3.0, -1.4, -0.8, 8.0, CAPACITORS,
                            OP if cell == "schematic" else None) for edge in edges]


def swings():
    return [settle.Swing("fake", "ff_85", 50, 0.685, 0.318, 1.358, 42.0, 1.6, 0.05)]


NOISE = {"run": "fake", "corner": "tt_27", "units": 2, "capacitance_ff": 19.26, "noise_uv": 440.1,
         "kt_c_uv": 463.9, "ratio": 0.949, "within": True}


@pytest.fixture
def faked(monkeypatch):
    found = {"schematic": records(), "extracted": records(cell="extracted"), "swing": swings()}
    monkeypatch.setattr(settle, "settle", lambda corner_names=None, run=None, extracted=False, root=None, sizing=None:
                        found["extracted" if extracted else "schematic"])
    monkeypatch.setattr(settle, "swing", lambda run=None, root=None, sizing=None: found["swing"])
    monkeypatch.setattr(settle, "kt_c", lambda run=None, root=None: NOISE)
    return found


def test_hand_step_prints_every_section(faked, capsys):
    hand.hand(run="fake", extracted=True)
    text = capsys.readouterr().out
    for part in ("gain that the yield needs", "least gain for the yield", "swing with C12 halved",
                 "least room with the larger side below (committed)", "least room with the larger side above", "settling budget", "kT/C at 85 C", "ladder:",
                 "residue with a fixed charge", "| extracted | tt_27 | fall |"):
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
