import argparse
import sys

import jinja2

from arctrim import ROOT, accuracy, benches, netlist, spec, study, sweep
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


def step_bench_accuracy(arguments):
    try:
        return 0 if accuracy.bench_accuracy(arguments.run) else 1
    except ValueError as error:
        print(f"arctrim bench-accuracy: {error}", file=sys.stderr)
        return 1


def with_run(parser):
    parser.add_argument("--run", help="name of the run folder under build/runs/")


def step_trim_sweep(arguments):
    show([sweep.trim_sweep()])


def step_trim_study(arguments):
    show([study.trim_study()])


def step_hand_check(arguments):
    study.hand_check()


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
    "hand-check": (step_hand_check, "compare the hand gain and UGF of sbamp with its AC at tt_27"),
    "bench-trim": (step_bench_trim, "count the trim search's operating points at a few corners"),
    "bench-accuracy": (step_bench_accuracy, "compare the amp bench's operating points with tight-tolerance ones",
                       with_run),
    **{name: (step_pending(name), f"not built yet ({row})") for name, (_, row) in PENDING.items()},
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arctrim", description="Sizing and trim of the idsm modulator on SKY130.")
    steps = parser.add_subparsers(dest="step", metavar="STEP", required=True)
    for name, (_, about, *options) in STEPS.items():
        step_parser = steps.add_parser(name, help=about, description=about)
        for add in options:
            add(step_parser)
    arguments = parser.parse_args(argv)

    try:
        code = STEPS[arguments.step][0](arguments)
    except (spec.SpecError, netlist.NetlistError, KitError, SimulationError, jinja2.TemplateError) as error:
        print(f"arctrim {arguments.step}: {error}", file=sys.stderr)
        return 1
    return code or 0
