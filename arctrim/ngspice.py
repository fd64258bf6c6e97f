"""One ngspice run in its own folder, and the figures it prints."""

import math
import os
import re
import resource
import signal
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from arctrim import ROOT

SPICEINIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]
TIMEOUT = 600

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
MEASURE_TAIL = re.compile(r"^(\s+\w+=\s*\S+)*\s*$")
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)\s.*failed!", re.I)
MEASURE_ERROR = re.compile(r"^\s*Error:\s+(?:measure\s+(\w+)\s|&(\w+): no such variable)", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation interrupted|simulation\(s\) aborted|timestep too small"
                   r"|no simulations run", re.I)


class SimulationError(RuntimeError):
    def __init__(self, deck, corner, problem, folder=None):
        where = f" (see {folder}/run.log)" if folder else ""
        super().__init__(f"deck {deck} at corner {corner}: {problem}{where}")
        self.deck = deck
        self.corner = corner
        self.problem = problem
        self.folder = folder

    # A process pool sends the error back pickled, which rebuilds it from these.
    def __reduce__(self):
        return type(self), (self.deck, self.corner, self.problem, self.folder)


@dataclass
class Result:
    deck: str
    corner: str
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    folder: Path | None = None
    core_seconds: float | None = None

    def values(self, name):
        value = self.figures[name]
        if value is None:
            return []
        return value if isinstance(value, list) else [value]


def corner_name(corner):
    return getattr(corner, "name", corner)


def run_folder(deck, corner, root=ROOT):
    return Path(root, "build/runs", f"{deck}-{corner_name(corner)}")


def parse(text, deck, corner, figures=(), may_fail=(), folder=None):
    corner = corner_name(corner)
    figures = [name.lower() for name in figures]
    may_fail = [name.lower() for name in may_fail]
    found = {}
    failed = []

    def fail(problem):
        raise SimulationError(deck, corner, problem, folder)

    for line in text.splitlines():
        # a failed measure, or the echo of one, is a miss only where the caller expects it
        measure = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if measure:
            name = next(group for group in measure.groups() if group).lower()
            if name not in may_fail:
                fail(f"measure {name} failed: {line.strip()}")
            failed.append(name)
            continue
        if ERROR.search(line):
            fail(f"ngspice error: {line.strip()}")

        # name = number, with the from= or at= tail of a .meas line
        match = FIGURE.match(line)
        if not match:
            continue
        name = match[1].lower()
        try:
            value = float(match[2])
        except ValueError:
            value = None
        if value is None or not math.isfinite(value) or not MEASURE_TAIL.match(match[3]):
            if name in may_fail:
                failed.append(name)
            elif name in figures:
                fail(f"figure {name} is garbled: {line.strip()}")
            continue
        found.setdefault(name, []).append(value)

    result = Result(deck, corner, folder=folder)
    for name, values in found.items():
        result.figures[name] = values[0] if len(values) == 1 else values
    for name in figures:
        if name in found:
            continue
        if name not in may_fail:
            fail(f"figure {name} is missing")
        result.figures[name] = None
    result.misses = [name for name in may_fail if name in failed or name not in found]
    return result


def joined(output, errors):
    if not errors:
        return output
    return output + ("" if output.endswith("\n") or not output else "\n") + errors


def run(deck, text, corner, figures=(), may_fail=(), header=(), root=ROOT, folder=None, timeout=TIMEOUT,
        spiceinit=SPICEINIT):
    corner = corner_name(corner)
    folder = Path(folder) if folder else run_folder(deck, corner, root)
    folder.mkdir(parents=True, exist_ok=True)

    # the header (models, temperature, supply) goes right under the title line
    title, _, body = text.partition("\n")
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (folder / f"{deck}.sp").write_text("\n".join([title, *header, body]))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.Popen(
            ["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment, text=True,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.PIPE, start_new_session=True)
    except FileNotFoundError:
        raise SimulationError(deck, corner, "ngspice is not on the PATH") from None
    # ngspice writes its notes to stderr unbuffered, so on one pipe a note can land inside a figure
    # line. The two streams are read apart and stderr goes after stdout.
    try:
        output, errors = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output, errors = process.communicate()
        (folder / "run.log").write_text(joined(output, errors))
        raise SimulationError(deck, corner, f"timed out after {timeout} s", folder) from None
    output = joined(output, errors)
    (folder / "run.log").write_text(output)

    if process.returncode != 0:
        lines = [line.strip() for line in output.splitlines() if ERROR.search(line)]
        detail = f" ({lines[0]})" if lines else ""
        raise SimulationError(deck, corner, f"ngspice exited with {process.returncode}{detail}", folder)
    result = parse(output, deck, corner, figures, may_fail, folder)

    # CPU time of the children this process has waited for, which is this one ngspice
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result.core_seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return result
