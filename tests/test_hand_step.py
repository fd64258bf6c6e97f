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
    found = {"schematic": records(), "extracted": records(cell="extracted")}
    monkeypatch.setattr(settle, "settle", lambda run=None, extracted=False, root=None:
                        found["extracted" if extracted else "schematic"])
    monkeypatch.setattr(settle, "swing", lambda run=None, root=None: swings())
    monkeypatch.setattr(settle, "kt_c", lambda run=None, root=None: NOISE)
    return found


def test_hand_step_prints_every_section(faked, capsys):
    hand.hand(run="fake", extracted=True)
    text = capsys.readouterr().out
    for part in ("required gain", "swing with C12 halved", "settling budget", "kT/C at 85 C", "ladder:",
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
