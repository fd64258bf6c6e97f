"""GDS of every cell that has a layout script, drawn by Magic from a sizing table."""

import os
import shutil
import subprocess
from pathlib import Path

from arctrim import ROOT, kit, netlist

TIMEOUT = 900


class DrawError(RuntimeError):
    pass


def drawn_cells(root=ROOT):
    return [name for name in netlist.cell_names(root) if Path(root, "layout", f"{name}.tcl").is_file()]


def draw(build="build", root=ROOT, timeout=TIMEOUT):
    """Runs layout/CELL.tcl with ARCTRIM_BUILD set, which reads BUILD/sizing.tcl and writes BUILD/gds/CELL.gds.

    build is relative to the project root, where Magic starts, as the scripts expect.
    """
    rcfile = kit.magicrc()
    if shutil.which("magic") is None:
        raise DrawError("magic is not on the PATH")
    folder = Path(root, build)
    if not (folder / "sizing.tcl").is_file():
        raise DrawError(f"{build}/sizing.tcl is missing; arctrim sizing-tcl writes it")
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, ARCTRIM_BUILD=str(build))

    written = []
    for cell in drawn_cells(root):
        gds = folder / "gds" / f"{cell}.gds"
        log = folder / "gds" / f"{cell}.log"
        gds.unlink(missing_ok=True)
        print(f"magic layout/{cell}.tcl into {build}/gds", flush=True)
        with log.open("w") as stream:
            try:
                done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), f"layout/{cell}.tcl"],
                                      cwd=root, env=environment, stdin=subprocess.DEVNULL, stdout=stream,
                                      stderr=subprocess.STDOUT, timeout=timeout)
            except subprocess.TimeoutExpired:
                raise DrawError(f"layout/{cell}.tcl timed out after {timeout} s (see {log})") from None
        if done.returncode != 0 or not gds.is_file() or gds.stat().st_size == 0:
            errors = [line.strip() for line in log.read_text(errors="replace").splitlines() if "rror" in line]
            detail = f": {errors[0]}" if errors else ""
            raise DrawError(f"layout/{cell}.tcl wrote no {build}/gds/{cell}.gds, exit {done.returncode}{detail} "
                            f"(see {log})")
        written.append(gds)
    return written
