import argparse
import sys

import jinja2

from arctrim import ROOT, benches, handcheck, netlist, spec, study, sweep
from arctrim.kit import KitError
from arctrim.ngspice import SimulationError

# steps not built yet, each with its row in signoff/pending
PENDING = {
    "size": ("the optimiser is not built yet", "arctrim:optimiser"),
    "trim-table": ("the trim table is not generated yet", "arctrim:trim-table"),
    "report": ("the report of the runs is not generated yet", "arctrim:report"),
}


def show(paths):
    for path in paths:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def step_netlist(arguments):
    show(netlist.write_cells())


def step_bench(arguments):
    show(netlist.write_benches(context=benches.context))


def step_sizing_tcl(arguments):
    show([netlist.write_sizing_tcl()])


def step_bench_trim(arguments):
    return 0 if sweep.bench_trim() else 1


def step_trim_sweep(arguments):
    show([sweep.trim_sweep()])


def step_trim_study(arguments):
    show([study.trim_study()])


def step_hand_check(arguments):
    outside = handcheck.hand_check()
    if outside:
        print(f"arctrim hand-check: {handcheck.verdict(outside)}", file=sys.stderr)
        return 1


def step_pending(name):
    def step(arguments):
        reason, row = PENDING[name]
        print(f"arctrim {name}: {reason}, see row {row} of signoff/pending", file=sys.stderr)
        return 1
    return step


STEPS = {
    "netlist": (step_netlist, "render templates/cells/ into cells/ from design/sizing.toml"),
    "bench": (step_bench, "render templates/benches/ into benches/"),
    "sizing-tcl": (step_sizing_tcl, "write build/sizing.tcl for the layout scripts"),
    "trim-sweep": (step_trim_sweep, "sweep sbamp's current over the trim codes at every corner"),
    "trim-study": (step_trim_study, "run the amp bench for sizing variants of sbamp with the trim held"),
    "hand-check": (step_hand_check, "check sbamp's hand gain, UGF and gate capacitance against simulation at tt_27"),
    "bench-trim": (step_bench_trim, "count the trim search's operating points at a few corners"),
    **{name: (step_pending(name), f"not built yet ({row})") for name, (_, row) in PENDING.items()},
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arctrim", description="Sizing and trim of the idsm modulator on SKY130.")
    steps = parser.add_subparsers(dest="step", metavar="STEP", required=True)
    for name, (_, about) in STEPS.items():
        steps.add_parser(name, help=about, description=about)
    arguments = parser.parse_args(argv)

    try:
        code = STEPS[arguments.step][0](arguments)
    except (spec.SpecError, netlist.NetlistError, KitError, SimulationError, handcheck.HandCheckError,
            jinja2.TemplateError) as error:
        print(f"arctrim {arguments.step}: {error}", file=sys.stderr)
        return 1
    return code or 0
