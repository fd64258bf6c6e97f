import os
import re
from pathlib import Path

import pytest

from arctrim import kit, spec

CORNER = spec.Corner("ss_m40", "ss", 1.8, -40.0)


@pytest.fixture
def pdk(tmp_path, monkeypatch):
    """A stand-in kit folder that holds only the combined model library."""
    library = tmp_path / "pdk" / kit.KITS["sky130"]
    library.parent.mkdir(parents=True)
    library.write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path / "pdk"


def test_corner_lines(pdk):
    assert kit.model_lines(CORNER) == [
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice ss",
        ".temp -40",
        ".param vdd=1.8",
    ]


def test_mismatch_sample_lines(pdk):
    lines = kit.model_lines(spec.Corner("tt_27", "tt", 1.62, 27.0), seed=7)
    assert lines == [
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt_mm",
        ".option seed=7",
        ".temp 27",
        ".param vdd=1.62",
    ]


def test_unknown_kit_fails(pdk):
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.model_lines(CORNER, kit="nokit")


def test_unknown_process_fails(pdk):
    with pytest.raises(kit.KitError, match="unknown process 'xx'"):
        kit.model_lines(spec.Corner("xx_27", "xx", 1.8, 27.0))


@pytest.mark.parametrize("seed", [0, -1, 1.5, True])
def test_bad_seed_fails(pdk, seed):
    with pytest.raises(kit.KitError, match="seed"):
        kit.model_lines(CORNER, seed=seed)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.model_lines(CORNER)


def test_kit_missing_under_pdk_root_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitError, match=r"not under PDK_ROOT .*nokit"):
        kit.model_lines(CORNER)
    with pytest.raises(kit.KitError, match="not under PDK_ROOT"):
        kit.magicrc()


def test_magic_start_up_file_missing_fails(pdk):
    with pytest.raises(kit.KitError, match="no Magic start-up file"):
        kit.magicrc()


def test_kit_has_every_section_the_corners_use():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set to read the kit"
    limits = spec.load_limits()
    path = kit.library(limits.kit)
    sections = set(re.findall(r"^\.lib (\w+)\s*$", Path(path).read_text(), re.M))
    for corner in limits.corners:
        assert kit.section(corner.process) in sections
        assert kit.section(corner.process, mismatch=True) in sections


def test_passive_corner_lines(pdk):
    assert kit.passive_lines("high", 27, 1.8) == [
        f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice hh",
        ".temp 27",
        ".param vdd=1.8",
    ]


def test_unknown_passive_corner_fails(pdk):
    with pytest.raises(kit.KitError, match="unknown passive corner 'typical'"):
        kit.passive_lines("typical", 27, 1.8)


def test_kit_has_both_passive_sections():
    path = kit.library()
    sections = set(re.findall(r"^\.lib (\w+)\s*$", Path(path).read_text(), re.M))
    assert set(kit.PASSIVES.values()) <= sections
