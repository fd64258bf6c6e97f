import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def magic(tmp_path, body, build=None):
    assert shutil.which("magic"), "magic must be on the PATH to run layout/lib.tcl"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must be set to load the kit's device generators"
    script = tmp_path / "probe.tcl"
    script.write_text(f"source {ROOT / 'layout/lib.tcl'}\n{body}\nquit -noprompt\n")
    env = dict(os.environ)
    env.pop("ARCTRIM_BUILD", None)
    if build is not None:
        env["ARCTRIM_BUILD"] = build
    rcfile = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
        cwd=tmp_path, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    lines = [line for line in result.stdout.splitlines() if line.startswith("RESULT ")]
    assert len(lines) == 1, result.stdout + result.stderr
    return lines[0].removeprefix("RESULT ")


def draw(tmp_path, name, length, width):
    return magic(tmp_path, f"""
        open_cell probe
        if {{[catch {{device {name} w {width} l {length} nf 1}} message]}} {{
            puts "RESULT refused: $message"
        }} else {{
            puts "RESULT drawn: $message"
        }}""")


@pytest.mark.parametrize("name, length, width", [
    ("pfet_01v8_lvt", 0.35, 0.42),
    ("nfet_01v8_lvt", 0.15, 0.42),
    ("pfet_01v8", 0.15, 0.42),
])
def test_device_at_kit_minimum_is_drawn(tmp_path, name, length, width):
    assert draw(tmp_path, name, length, width).startswith(f"drawn: sky130_fd_pr__{name}_")


@pytest.mark.parametrize("name, length, width, size", [
    ("pfet_01v8_lvt", 0.34, 0.42, "l = 0.34 um is below the kit's minimum of 0.35 um"),
    ("nfet_01v8", 0.14, 0.42, "l = 0.14 um is below the kit's minimum of 0.15 um"),
    ("nfet_01v8_lvt", 0.15, 0.41, "w = 0.41 um is below the kit's minimum of 0.42 um"),
])
def test_device_under_kit_minimum_is_refused(tmp_path, name, length, width, size):
    assert draw(tmp_path, name, length, width) == f"refused: {name}: {size}"


def test_unknown_device_is_refused(tmp_path):
    assert draw(tmp_path, "nofet_01v8", 0.5, 1.0) == "refused: the kit has no device generator for nofet_01v8"


@pytest.mark.parametrize("build, folder", [
    (None, "build"),
    ("", "build"),
    ("build/variants/lvt", "build/variants/lvt"),
])
def test_build_folder(tmp_path, build, folder):
    assert magic(tmp_path, 'puts "RESULT [build_path gds/sbamp.gds]"', build) == f"{folder}/gds/sbamp.gds"


def mim_array(tmp_path, count):
    return magic(tmp_path, f"""
        open_cell probe
        box 0 0 0 0
        set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set parameters nx {count}
        dict set parameters ny {count}
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mimunits {{*}}$parameters
        units microns
        select top cell
        puts "RESULT [box values]"
        """)


def test_mim_pitch_of_the_hand_step(tmp_path):
    # the footprint that arctrim hand prints takes the generator's pitch from a constant
    from arctrim import hand

    sizes = []
    for count in (1, 3):
        left, bottom, right, top = map(float, mim_array(tmp_path, count).split())
        sizes.append((right - left, top - bottom))
    pitch = tuple((three - one) / 2 for one, three in zip(*sizes))
    assert pitch == pytest.approx(hand.MIM_PITCH_UM, abs=0.005)
