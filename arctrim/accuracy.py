"""The amp bench's operating points against tight-tolerance ones in the same deck."""

import math
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT, netlist, ngspice, run_name, spec
from arctrim.benches import AMP_STATE, trim_loop
from arctrim.sweep import deck, run_corners, schematic
from arctrim.trim import TOLERANCES

TIGHT = "reltol=1e-6 abstol=1e-15 vntol=1e-10"
LIMIT = 1e-3

# bench figures and their tight reruns
PAIRS = {"trim_ua": "tight_trim_ua", "idda_ua": "tight_idda_ua"}
FIGURES = ["code", *PAIRS, *PAIRS.values()]


@dataclass(frozen=True)
class Row:
    corner: str
    code: int
    figures: dict
    errors: dict

    @property
    def ok(self):
        return all(abs(error) <= LIMIT for error in self.errors.values())

    def line(self):
        parts = [f"{self.corner}: code {self.code}"]
        for name, tight in PAIRS.items():
            parts.append(f"{name} {self.figures[name]:.6g} against {self.figures[tight]:.6g} tight "
                         f"({100 * self.errors[name]:+.4f}%)")
        return ", ".join(parts) + ("" if self.ok else f", over {100 * LIMIT:g}%")


def tight_lines(loop, state=AMP_STATE):
    """Control lines that rerun the search's point and the held point at tight tolerances."""
    lines = [
        "* tight operating points, the picked code held",
        f"option {TIGHT}",
        *loop.hold(loop.trim_temp, loop.trim_vdd),
        "op",
        f"let tight_trim = -i({state}) * 1e6",
        'echo "tight_trim_ua = $&tight_trim"',
        *loop.hold("$corner_temp", "$corner_vdd"),
        "op",
        f"let tight_idda = -i({state}) * 1e6",
        'echo "tight_idda_ua = $&tight_idda"',
    ]
    return "".join(line + "\n" for line in lines)


def insert(text, extra):
    """Puts extra control lines after the bench's own, right before its .endc."""
    lines = text.splitlines(keepends=True)
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise ValueError(f"the amp deck has {len(ends)} .endc lines, so there is no single place for the tight reruns")
    return "".join(lines[:ends[0]]) + extra + "".join(lines[ends[0]:])


def number(result, name):
    value = result.figures.get(name)
    if not isinstance(value, float) or not math.isfinite(value):
        raise ValueError(f"{result.corner}: {name} is {value!r}, not one number")
    return value


def compare(result):
    figures = {name: number(result, name) for name in FIGURES}
    if figures["code"] != int(figures["code"]) or figures["code"] < 0:
        raise ValueError(f"{result.corner}: code is {figures['code']!r}, not a code word")
    errors = {}
    for name, tight in PAIRS.items():
        if figures[tight] <= 0:
            raise ValueError(f"{result.corner}: {tight} is {figures[tight]!r}, not a current")
        errors[name] = (figures[name] - figures[tight]) / figures[tight]
    return Row(result.corner, int(figures["code"]), figures, errors)


def compare_all(results):
    if not results:
        raise ValueError("no corner was run")
    return [compare(result) for result in results]


def largest(rows):
    """The difference of largest size as (error, corner, figure), the first row winning a tie."""
    best = None
    for row in rows:
        for name, error in row.errors.items():
            if best is None or abs(error) > abs(best[0]):
                best = (error, row.corner, name)
    if best is None:
        raise ValueError("no corner was run")
    return best


def with_tolerances(text, tolerances):
    """The deck with the bench's own option lines set to other tolerances."""
    line = f"option {TOLERANCES}\n"
    if text.count(line) != 2:
        raise ValueError(f"the amp deck has {text.count(line)} lines '{line.strip()}', not the search's and the held point's")
    return text.replace(line, f"option {tolerances}\n")


def spiceinit(behavior):
    """The runner's start-up lines with another ngbehavior, or none where behavior is 'none'."""
    lines = [line for line in ngspice.SPICEINIT if not line.startswith("set ngbehavior=")]
    if behavior == "none":
        return lines
    if not behavior or not behavior.isalnum():
        raise ValueError(f"ngbehavior must be a mode such as hsa, or none, not {behavior!r}")
    return [*lines, f"set ngbehavior={behavior}"]


def bench_accuracy(run=None, root=ROOT, tolerances=None, behavior="hsa"):
    """The bench at every corner, each operating point against a tight rerun.

    tolerances and behavior replace the bench's own option lines and the runner's ngbehavior,
    to show how far either moves the figures.
    """
    run = run or run_name("bench-accuracy")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    text = insert(deck("amp", sizing, inputs, root), tight_lines(trim_loop(sizing, inputs)))
    if tolerances:
        text = with_tolerances(text, tolerances)
    results = run_corners("amp", text, limits.corners, FIGURES, run, schematic(sizing, root), root,
                          spiceinit(behavior))
    rows = compare_all(results)
    print(f"amp bench at {tolerances or TOLERANCES} and ngbehavior {behavior}, against {TIGHT}, run {run}")
    for row in rows:
        print(row.line())
    seconds = sum(result.core_seconds for result in results)
    print(f"ngspice CPU time {seconds:.1f} core-s over {len(results)} corners, with the tight reruns")
    error, corner, name = largest(rows)
    print(f"largest difference {100 * error:+.4f}% ({name} at {corner}), limit {100 * LIMIT:g}%")
    return all(row.ok for row in rows)
