import argparse
import sys
from concurrent.futures.process import BrokenProcessPool

import jinja2

from arctrim import (ROOT, check_name, accuracy, benches, cellbench, draw, gmid, hand, handcheck, netlist, rest, spec, start, study,
                     sweep, trimrange, variant, window)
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


def step_draw(arguments):
    show(draw.draw())


def step_bench_trim(arguments):
    return 0 if sweep.bench_trim(run=arguments.run) else 1


def step_bench_accuracy(arguments):
    return 0 if accuracy.bench_accuracy(arguments.run, tolerances=arguments.tolerances,
                                        behavior=arguments.ngbehavior) else 1


def step_trim_sweep(arguments):
    show([sweep.trim_sweep(run=arguments.run)])


def step_trim_range(arguments):
    paths, misses = trimrange.trim_range(run=arguments.run, variants=arguments.variant, ratios=arguments.vcm)
    show(paths)
    if misses:
        print(f"arctrim trim-range: {misses}", file=sys.stderr)
        return 1


def step_trim_study(arguments):
    show([study.trim_study(run=arguments.run)])


def step_hand(arguments):
    hand.hand(run=arguments.run, extracted=arguments.extracted, candidates=arguments.candidate)


def step_hand_check(arguments):
    outside = handcheck.hand_check(run=arguments.run)
    if outside:
        print(f"arctrim hand-check: {handcheck.verdict(outside)}", file=sys.stderr)
        return 1


# printed name, field, scale, unit
DERIVED = (
    ("bandwidth", "bandwidth_hz", 1e-3, "kHz"),
    ("output_rate", "output_rate_hz", 1e-3, "kS/s"),
    ("supply_current_middle", "current_middle_a", 1e6, "uA"),
    ("power", "power_w", 1e6, "uW"),
    ("power_min", "power_min_w", 1e6, "uW"),
    ("power_max", "power_max_w", 1e6, "uW"),
    ("enob", "enob_bits", 1, "bits"),
    ("fom_min", "fom_min_j", 1e15, "fJ at power_min, if the stretch row sndr_behavioural is met"),
    ("fom_max", "fom_max_j", 1e15, "fJ at power_max, if the stretch row sndr_behavioural is met"),
    ("fom_area_min", "fom_area_min_j_mm2", 1e15, "fJ mm2 at fom_min and the max of row area"),
    ("fom_area_max", "fom_area_max_j_mm2", 1e15, "fJ mm2 at fom_max and the max of row area"),
)


def step_derived(arguments):
    numbers = spec.derived(spec.load_inputs(), spec.load_limits())
    for name, field, scale, unit in DERIVED:
        print(f"{name} = {getattr(numbers, field) * scale:.6g} {unit}")


def step_variant(arguments):
    names = arguments.names
    if not names:
        raise variant.VariantError(f"name one or more variants of {variant.VARIANTS}: {' '.join(variant.names())}")
    if arguments.run and len(names) > 1:
        raise variant.VariantError("--run names one variant's run, so give one variant with it")
    for name in names:
        show([variant.run_variant(name, arguments.run, jobs=arguments.jobs)])


def step_gmid(arguments):
    show(gmid.generate(run=arguments.run))


def step_gmid_fixture(arguments):
    show([gmid.write_fixture(run=arguments.run)])


def step_gmid_check(arguments):
    found, past = gmid.gmid_check(run=arguments.run)
    if past:
        print(f"arctrim gmid-check: {gmid.verdict(found, past)}", file=sys.stderr)
        return 1


def step_start(arguments):
    _, misses = start.start(run=arguments.run)
    if misses:
        print(f"arctrim start: {start.verdict(misses)}", file=sys.stderr)
        return 1


def step_rest_current(arguments):
    _, _, misses = rest.rest_current(run=arguments.run)
    if misses:
        print(f"arctrim rest-current: {rest.verdict(misses)}", file=sys.stderr)
        return 1


def step_window(arguments):
    misses = window.window(run=arguments.run)
    if misses:
        print(f"arctrim window: {'; '.join(misses)}", file=sys.stderr)
        return 1


def step_cell(arguments):
    names = arguments.names or cellbench.names()
    if not names:
        raise cellbench.CellBenchError("no cell bench is built yet")
    modules = [cellbench.module(name) for name in names]
    if arguments.run and len(names) > 1:
        raise cellbench.CellBenchError("--run names one cell's run, so give one cell with it")
    misses = []
    for name, module in zip(names, modules):
        misses += [f"{name}: {miss}" for miss in module.bench(run=arguments.run)]
    if misses:
        print(f"arctrim cell: {'; '.join(misses)}", file=sys.stderr)
        return 1


def step_pending(name):
    def step(arguments):
        reason, row = PENDING[name]
        print(f"arctrim {name}: {reason}, see row {row} of signoff/pending", file=sys.stderr)
        return 1
    return step


# name: (function, help, takes --run)
STEPS = {
    "netlist": (step_netlist, "render templates/cells/ into cells/ from design/sizing.toml", False),
    "bench": (step_bench, "render templates/benches/ into benches/", False),
    "sizing-tcl": (step_sizing_tcl, "write build/sizing.tcl for the layout scripts", False),
    "draw": (step_draw, "draw build/gds/CELL.gds with Magic from build/sizing.tcl", False),
    "derived": (step_derived, "print the bandwidth, power, ENOB and figures of merit that the inputs give", False),
    "trim-sweep": (step_trim_sweep, "sweep sbamp's current over the trim codes at every corner", True),
    "trim-range": (step_trim_range, "tabulate sbamp's held current over the corners, VCM ratios and codes", True),
    "trim-study": (step_trim_study, "run the amp bench for the sizing variants of sbamp with the trim held", True),
    "hand": (step_hand, "print the hand equations of the integrators with the runs that check them", True),
    "hand-check": (step_hand_check, "check sbamp's hand gain, UGF and gate capacitance against simulation at tt_27", True),
    "bench-trim": (step_bench_trim, "count the trim search's operating points at a few corners", True),
    "bench-accuracy": (step_bench_accuracy, "compare the amp bench's operating points with tight-tolerance ones",
                       True),
    "gmid": (step_gmid, "sweep the kit's 1.8 V transistors at every corner into build/tables/gmid/", True),
    "gmid-fixture": (step_gmid_fixture, f"sweep the small gm/ID table of the tests into {gmid.FIXTURE}", True),
    "gmid-check": (step_gmid_check, "set the gm/ID tables against direct operating points at tt_27", True),
    "start": (step_start, "estimate sbamp from the gm/ID tables at three corners against the amp bench", True),
    "cell": (step_cell, "run the bench of each cell around sbamp (or of the cells named) at every corner", True),
    "window": (step_window, "add sbamp's held current from make signoff to the rest's at every corner, against "
                            "supply_current", True),
    "rest-current": (step_rest_current, "tabulate the ladder's, drivers' and comparator's current at every corner",
                     True),
    "variant": (step_variant, "draw, extract and judge sizing variants of design/variants/ into doc/variants/", True),
    **{name: (step_pending(name), f"not built yet ({row})", False) for name, (_, row) in PENDING.items()},
}

ERRORS = (ValueError, KeyError, SimulationError, draw.DrawError, handcheck.HandCheckError, rest.RestError, jinja2.TemplateError,
          BrokenProcessPool)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arctrim", description="Sizing and trim of the idsm modulator on SKY130.")
    steps = parser.add_subparsers(dest="step", metavar="STEP", required=True)
    for name, (_, about, named) in STEPS.items():
        command = steps.add_parser(name, help=about, description=about)
        if named:
            command.add_argument("--run", help="the run's name (default: the step, date and minute)")
        if name == "variant":
            command.add_argument("names", nargs="*", metavar="NAME", help="variants to run")
            command.add_argument("--jobs", type=int, help="cores that signoff may use")
        if name == "cell":
            command.add_argument("names", nargs="*", metavar="NAME", help="cells whose bench runs, all by default")
        if name == "hand":
            command.add_argument("--extracted", action="store_true",
                                 help="run the settle bench on the extracted sbamp as well (make views first)")
            command.add_argument("--candidate", action="append", default=[], metavar="NAME",
                                 help="judge the amplifier of design/variants/NAME.toml against the capacitors too")
        if name == "trim-range":
            command.add_argument("--variant", action="append", default=[], metavar="NAME",
                                 help="run design/variants/NAME.toml beside the committed sizing")
            command.add_argument("--vcm", action="append", type=float, metavar="RATIO",
                                 help=f"VCM as a ratio of VDD (default {' '.join(f'{ratio:g}' for ratio in trimrange.VCM_RATIOS)})")
        if name == "bench-accuracy":
            command.add_argument("--tolerances", help="option line for the bench's own analyses, such as 'reltol=1e-2'")
            command.add_argument("--ngbehavior", default="hsa", help="compatibility mode of the runs, or none")
    arguments = parser.parse_args(argv)

    try:
        if getattr(arguments, "run", None) is not None:
            check_name(arguments.run)
        for name in getattr(arguments, "names", []) + getattr(arguments, "candidate", []) + \
                getattr(arguments, "variant", []):
            check_name(name, "variant")
        code = STEPS[arguments.step][0](arguments)
    except ERRORS as error:
        # KeyError quotes its message, so it is unwrapped here
        text = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"arctrim {arguments.step}: {text}", file=sys.stderr)
        return 1
    return code or 0
