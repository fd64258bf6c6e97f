"""The modulator's supply current with the trim held: sbamp as the sign-off measured it, the rest by part."""

import math
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, netlist, rest, run_name, spec, variant

# the sign-off's own runs of the amp bench on the extracted sbamp, from make signoff
SIGNOFF = "build/signoff/idsm"
# Room that the total must leave to each end of the supply_current row at every corner, so that
# the estimated parts may grow by that much before idsm is measured.
MARGIN_UA = 0.5


class WindowError(ValueError):
    pass


@dataclass(frozen=True)
class Total:
    corner: str
    amplifier_ua: float
    rest_ua: float

    @property
    def total_ua(self):
        return self.amplifier_ua + self.rest_ua


def supply_row(limits):
    """The supply_current row's ends in uA."""
    try:
        row = limits.spec("supply_current")
    except KeyError as error:
        raise WindowError(f"signoff/idsm.limits.toml: {error.args[0]}") from None
    if row.min is None or row.max is None:
        raise WindowError("signoff/idsm.limits.toml: spec supply_current needs a min and a max")
    return row.min, row.max


def check_fresh(folder, root):
    """A sign-off older than the sizing or the cell measured another sbamp."""
    report = Path(folder, "report.json")
    if not report.is_file():
        raise WindowError(f"there is no {spec.label(report)}; run make signoff first")
    for source in ("design/sizing.toml", "cells/sbamp.spice"):
        if Path(root, source).stat().st_mtime > report.stat().st_mtime:
            raise WindowError(f"{spec.label(report)} is older than {source}; run make signoff again")


def amplifier_currents(folder, corners):
    """sbamp's held I(VDDA) in uA at each corner, from the amp runs of a sign-off."""
    try:
        found = variant.figures(folder, corners, [])
    except variant.VariantError as error:
        raise WindowError(f"{error}; run make signoff first") from None
    return {corner.name: found[corner.name]["idda_ua"] for corner in corners}


def totals(amplifier, parts):
    """One Total a corner, in the order of the rest's points."""
    out = []
    for point in parts:
        if point.name not in amplifier:
            raise WindowError(f"the sign-off has no amp run at {point.name}")
        value = amplifier[point.name]
        if not spec.is_finite(value) or value <= 0:
            raise WindowError(f"the amp run at {point.name} gives I(VDDA) {value!r}")
        out.append(Total(point.name, float(value), point.total_ua))
    return out


def room(found, low_ua, high_ua):
    """The least room to either end of the row, as (uA, corner, 'min' or 'max'), the first on a tie."""
    if not found:
        raise WindowError("no corner to take the room at")
    best = None
    for total in found:
        if not math.isfinite(total.total_ua):
            raise WindowError(f"the total at {total.corner} is not a number")
        for value, end in ((total.total_ua - low_ua, "min"), (high_ua - total.total_ua, "max")):
            if best is None or value < best[0]:
                best = (value, total.corner, end)
    return best


def window(run=None, root=ROOT, folder=None):
    """Prints the total current per corner against the supply_current row and returns the misses."""
    run = run or run_name("window")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    spec.load_inputs(Path(root, "specs/idsm.toml"))
    netlist.load_design(root)
    low_ua, high_ua = supply_row(limits)
    folder = Path(root, folder or SIGNOFF)
    check_fresh(folder, root)
    amplifier = amplifier_currents(folder, limits.corners)

    main, _, checks = rest.rest_current(run=run, root=root)
    misses = [rest.verdict(checks)] if checks else []
    found = totals(amplifier, main)
    print(f"\nsupply current with the code held from 27 C, run {run}: sbamp from the sign-off's amp runs in "
          f"{spec.label(folder)}, the rest by part")
    print("| corner | sbamp uA | rest uA | total uA | room to the min uA | to the max uA |")
    print("|---|---|---|---|---|---|")
    for total in found:
        print(f"| {total.corner} | {total.amplifier_ua:.2f} | {total.rest_ua:.2f} | {total.total_ua:.2f} "
              f"| {total.total_ua - low_ua:.2f} | {high_ua - total.total_ua:.2f} |")
    miss = judge(found, low_ua, high_ua)
    return misses + ([miss] if miss else [])


def judge(found, low_ua, high_ua):
    """Prints the least room and returns a line naming the miss, or None."""
    least, corner, end = room(found, low_ua, high_ua)
    verdict = "met" if least >= MARGIN_UA else "MISSED"
    print(f"least room: {least:.2f} uA to the {end} of supply_current ({low_ua:g} to {high_ua:g} uA) at {corner}, "
          f"aim {MARGIN_UA:g} uA, {verdict}")
    if least < MARGIN_UA:
        return f"the total leaves {least:.2f} uA to the {end} of supply_current at {corner}, under {MARGIN_UA:g} uA"
    return None
