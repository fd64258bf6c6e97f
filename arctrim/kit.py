"""Model lines of a corner for ngspice."""

import os
from pathlib import Path

KITS = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# sections of typical transistors with both passives at one end, for a deck whose figure is a passive's
PASSIVES = {"low": "ll", "high": "hh"}

# transistors a sizing may name, without the sky130_fd_pr__ prefix, with the least W and L in um
# that the models bin and the layout generators draw
DEVICES = {
    "nfet_01v8": (0.42, 0.15),
    "pfet_01v8": (0.42, 0.15),
    "nfet_01v8_lvt": (0.42, 0.15),
    "pfet_01v8_lvt": (0.42, 0.35),
}

# the kit's MiM capacitor and the least side in um that its layout generator draws
MIM = "cap_mim_m3_1"
MIM_LEAST_UM = 2.0


class KitError(ValueError):
    pass


def library(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}, arctrim knows {', '.join(KITS)}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set, so the kit's models can't be found")
    path = Path(root, KITS[kit])
    if not path.is_file():
        raise KitError(f"the kit {kit} is not under PDK_ROOT ({root}): there is no $PDK_ROOT/{KITS[kit]}")
    return path


def magicrc(kit="sky130"):
    """Magic's start-up file for the kit, which every layout script needs."""
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}, arctrim knows {', '.join(KITS)}")
    path = library(kit).parents[2] / "libs.tech/magic/sky130A.magicrc"
    if not path.is_file():
        raise KitError(f"the kit {kit} has no Magic start-up file $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc")
    return path


def section(process, kit="sky130", mismatch=False):
    if kit not in KITS:
        raise KitError(f"unknown kit {kit!r}, arctrim knows {', '.join(KITS)}")
    if process not in PROCESSES:
        raise KitError(f"unknown process {process!r} for kit {kit}, one of {' '.join(PROCESSES)}")
    return process + ("_mm" if mismatch else "")


def model_lines(corner, kit="sky130", seed=None):
    # a seed draws one mismatch sample, as signoff does
    name = section(corner.process, kit, seed is not None)
    lines = [f".lib {library(kit)} {name}"]
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise KitError(f"corner {corner.name}: a mismatch seed is a whole number from 1, not {seed!r}")
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return lines


def passive_lines(level, temp, vdd, kit="sky130"):
    """Model lines of a resistor and capacitor corner, with typical transistors."""
    if level not in PASSIVES:
        raise KitError(f"unknown passive corner {level!r} for kit {kit}, one of {' '.join(PASSIVES)}")
    return [f".lib {library(kit)} {PASSIVES[level]}", f".temp {temp:g}", f".param vdd={vdd:g}"]
