"""Bench of clkgen: the gaps between phi1 and phi2, duty, skew of the complements, supply current
and the RST state, at every corner."""

import math
from pathlib import Path

from arctrim import ROOT, netlist, run_name, spec
from arctrim.cellbench import CellBenchError
from arctrim.handcheck import Comparison
from arctrim.sweep import run_corners
from arctrim.trim import TOLERANCES

CELL = "clkgen"
SIZES = ("logic_n_w", "logic_p_w", "logic_l", "delay_n_w", "delay_n_l", "delay_p_w", "delay_p_l")
SWITCH_SIZES = ("switch_n_w", "switch_p_w", "switch_l")

# Each phase line carries half of the 20 transmission gates that the budget counts as closed in
# phi1 or phi2, sbamp's role switches among them.
SWITCHES = 10
EDGE_PS = 100
STEP_PS = 20

# An nfet switch passing VSS is off below Vtn and a pfet switch passing VDD above VDD - |Vtp|.
# 10% and 90% of VDD lie beyond both thresholds at every corner, so the switch gap counts a phase
# on from its first device's crossing of these levels.
SWITCH_LOW = 0.1
SWITCH_HIGH = 0.9
LEAST_GAP_NS = 1.0

# rails and inputs whose charge is not drawn from the cell's VDD
QUIET = {"vdd", "vss", "clk", "rst", "0"}

# the loop from phi1 falling to phi2 rising, one node a gate, with each node's loads besides the next gate
PATH = [
    {"name": "phi1b", "gate": "hinv", "edge": "rise", "switch_n": 0, "switch_p": 0, "nor": 0},
    {"name": "phi1", "gate": "hinv", "edge": "fall", "switch_n": SWITCHES, "switch_p": 0, "nor": 0},
    {"name": "n2", "gate": "hnor", "edge": "rise", "switch_n": 0, "switch_p": 0, "nor": 0},
    {"name": "d2", "gate": "hfall", "edge": "fall", "switch_n": 0, "switch_p": 0, "nor": 0},
    {"name": "e2", "gate": "hrise", "edge": "rise", "switch_n": 0, "switch_p": 0, "nor": 0},
    {"name": "phi2b", "gate": "hinv", "edge": "fall", "switch_n": 0, "switch_p": SWITCHES, "nor": 0},
    {"name": "phi2", "gate": "hinv", "edge": "rise", "switch_n": SWITCHES, "switch_p": 0, "nor": 1},
]
GATES = [f"gate_{node['name']}_ns" for node in PATH[2:]]

# Each gate's delay comes from its own copy in the deck, with the cell's input slope and load, so
# the sum misses only the slope that a slowed copy hands on, a few percent at the slow stages.
GAP_BOUND = (0.95, 1.05)
# The gates and junctions are taken at the RST operating point, where half of each inverter is
# off, and the crowbar current of the slow delay edges comes on top.
CURRENT_BOUND = (1.0, 1.6)
HAND_CORNER = "tt_27"

FIGURES = ["cswitched_ff", "rst_phi1_v", "rst_phi2_v", "gap12_ns", "gap21_ns", "switch_gap12_ns",
           "switch_gap21_ns", "duty1", "duty2", "skew1_fall_ps", "skew1_rise_ps", "skew2_fall_ps",
           "skew2_rise_ps", "idd_ua", "cvf_ua",
           *[f"in_phi{phase}_{net}" for net in ("phi1", "phi1b", "phi2", "phi2b") for phase in (1, 2)], *GATES]


class ClkgenError(CellBenchError):
    pass


def sizes(sizing, table, keys):
    if not isinstance(sizing.get(table), dict):
        raise ClkgenError(f"design/sizing.toml: no table [{table}]")
    for key in keys:
        if key not in sizing[table]:
            raise ClkgenError(f"design/sizing.toml: missing key '{table}.{key}'")
    return {key: netlist.number(sizing[table][key]) for key in keys}


def devices(cell):
    """(instance, kit device, drain, gate, source) of each kit transistor in a rendered cell."""
    found = []
    for line in cell.split("\n"):
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5].startswith("sky130_fd_pr__"):
            found.append((words[0].lower(), words[5], *(word.lower() for word in words[1:4])))
    return found


def capacitance_lines(cell):
    """ngspice lines that add up cswitched, every gate and junction on a net that swings."""
    lines = ["let cswitched = 0"]
    terms = []
    for name, device, drain, gate, source in devices(cell):
        probe = f"@m.xclk.{name}.m{device}"
        if gate not in QUIET:
            terms.append(f"{probe}[cgg]")
        if drain not in QUIET:
            terms.append(f"{probe}[capbd]")
        if source not in QUIET:
            terms.append(f"{probe}[capbs]")
    for phase in (1, 2):
        for index in range(SWITCHES):
            terms.append(f"@m.xtn{phase}_{index}.msky130_fd_pr__nfet_01v8[cgg]")
            terms.append(f"@m.xtp{phase}_{index}.msky130_fd_pr__pfet_01v8[cgg]")
    if len(terms) == 2 * 2 * SWITCHES:
        raise ClkgenError("the clkgen netlist has no kit transistor on a net that swings")
    lines += [f"let cswitched = cswitched + {term}" for term in terms]
    return lines


def context(sizing, inputs):
    period_ns = 1e9 / inputs.clock.fs_hz
    cell_sizes = sizes(sizing, CELL, SIZES)
    switch_sizes = sizes(sizing, "sbamp", SWITCH_SIZES)
    if not isinstance(sizing.get("bias"), dict) or "vcm_ratio" not in sizing["bias"]:
        raise ClkgenError("design/sizing.toml: missing key 'bias.vcm_ratio'")
    cell = netlist.render_cell(CELL, sizing, "numbers")
    edge_ns = EDGE_PS / 1000
    times = {
        "period_ns": period_ns,
        "half_ns": period_ns / 2,
        "width_ns": period_ns / 2 - edge_ns,
        "release_ns": 1.75 * period_ns,
        "released_ns": 1.75 * period_ns + edge_ns,
        "mean_from_ns": 3 * period_ns,
        "start_ns": 3 * period_ns,
        "middle2_ns": 3.25 * period_ns,
        "middle1_ns": 3.75 * period_ns,
        "stop_ns": 5 * period_ns,
        "step_ns": 2,
        "stepped_ns": 2 + edge_ns,
    }
    return {
        **{name: netlist.number(round(value, 9)) for name, value in times.items()},
        "fs_hz": f"{inputs.clock.fs_hz:g}",
        "edge_ps": EDGE_PS,
        "step_ps": STEP_PS,
        "switches": SWITCHES,
        "vcm_ratio": f"{sizing['bias']['vcm_ratio']:g}",
        **switch_sizes,
        "sizes": cell_sizes,
        "switch_low": SWITCH_LOW,
        "switch_high": SWITCH_HIGH,
        "path": PATH,
        "capacitance": capacitance_lines(cell),
        "tolerances": TOLERANCES,
    }


def figure(figures, name, corner):
    try:
        return spec.figure(figures, name, ClkgenError)
    except ClkgenError as error:
        raise ClkgenError(f"clkgen bench at {corner}: {error}") from None


def row(result, vdd):
    """The table's figures of one corner, each a finite number, and the larger skew of each phase."""
    corner = result.corner
    values = {name: figure(result.figures, name, corner) for name in FIGURES}
    skews = {phase: max(abs(values[f"skew{phase}_fall_ps"]), abs(values[f"skew{phase}_rise_ps"])) for phase in (1, 2)}
    return {"corner": corner, "vdd": vdd, **values, "skew1_ps": skews[1], "skew2_ps": skews[2]}


def misses(rows):
    """One line for each figure out of its limit or sense, corner by corner."""
    found = []
    for entry in rows:
        corner, vdd = entry["corner"], entry["vdd"]
        for name, what in (("gap12_ns", "gap from phi1 falling to phi2 rising at VDD/2"),
                           ("gap21_ns", "gap from phi2 falling to phi1 rising at VDD/2"),
                           ("switch_gap12_ns", "switch gap from phi1 off to phi2 on"),
                           ("switch_gap21_ns", "switch gap from phi2 off to phi1 on")):
            if not entry[name] >= LEAST_GAP_NS:
                found.append(f"{what} {entry[name]:.3f} ns at {corner}, under {LEAST_GAP_NS:g} ns")
        if not entry["rst_phi1_v"] >= SWITCH_HIGH * vdd or not entry["rst_phi2_v"] <= SWITCH_LOW * vdd:
            found.append(f"RST does not hold phi1 high and phi2 low at {corner}: phi1 down to "
                         f"{entry['rst_phi1_v']:.3f} V, phi2 up to {entry['rst_phi2_v']:.3f} V")
        for phase in (1, 2):
            for net in ("phi1", "phi1b", "phi2", "phi2b"):
                high = (net == f"phi{phase}") or (net.endswith("b") and net != f"phi{phase}b")
                level = entry[f"in_phi{phase}_{net}"]
                if (high and level < SWITCH_HIGH * vdd) or (not high and level > SWITCH_LOW * vdd):
                    found.append(f"{net.upper()} is {level:.3f} V in the middle of phi{phase} at {corner}, "
                                 f"so it is not {'high' if high else 'low'}")
    return found


def hand(entry):
    """The comparisons at one corner: the gap against its one-gate delays, the current against C V f."""
    gates = [entry[name] for name in GATES]
    total = sum(gates)
    if not total > 0 or not entry["cvf_ua"] > 0:
        raise ClkgenError(f"clkgen bench at {entry['corner']}: one-gate delays sum to {total!r} ns and "
                          f"C V f is {entry['cvf_ua']!r} uA, so there is nothing to compare")
    parts = " + ".join(f"{value:.3f}" for value in gates)
    return [
        Comparison("gap", f"phi1 falling to phi2 rising {entry['gap12_ns']:.3f} ns, one-gate delays "
                          f"{parts} = {total:.3f} ns, ratio {entry['gap12_ns'] / total:.3f}", entry["gap12_ns"] / total,
                   GAP_BOUND),
        Comparison("supply current", f"{entry['idd_ua']:.3f} uA, C V f {entry['cvf_ua']:.3f} uA from "
                                     f"{entry['cswitched_ff']:.1f} fF, ratio {entry['idd_ua'] / entry['cvf_ua']:.3f}",
                   entry["idd_ua"] / entry["cvf_ua"],
                   CURRENT_BOUND),
    ]


def table(rows, run):
    lines = [f"clkgen bench, run {run}",
             "| corner | gap12 ns | gap21 ns | switch gap12 ns | switch gap21 ns | duty1 | duty2 | "
             "skew1 ps | skew2 ps | idd uA | C V f uA |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in rows:
        lines.append(f"| {entry['corner']} | {entry['gap12_ns']:.3f} | {entry['gap21_ns']:.3f} | "
                     f"{entry['switch_gap12_ns']:.3f} | {entry['switch_gap21_ns']:.3f} | {entry['duty1']:.3f} | "
                     f"{entry['duty2']:.3f} | {entry['skew1_ps']:.0f} | {entry['skew2_ps']:.0f} | "
                     f"{entry['idd_ua']:.3f} | {entry['cvf_ua']:.3f} |")
    return lines


def least(rows, name):
    """The row with the least value of a figure, the first of equals."""
    if not rows:
        raise ClkgenError("no corner was run")
    return min(rows, key=lambda entry: entry[name])


def bench(run=None, root=ROOT, corner_names=None):
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    corners = limits.corners
    if corner_names is not None:
        try:
            corners = [limits.corner(name) for name in corner_names]
        except KeyError as error:
            raise ClkgenError(f"signoff/idsm.limits.toml: {error.args[0]}") from None
    names = [corner.name for corner in corners]
    if HAND_CORNER not in names:
        raise ClkgenError(f"the hand comparison runs at {HAND_CORNER}, which is not among the corners")
    text = netlist.render_bench(CELL, sizing, inputs, root, **context(sizing, inputs))
    cell = netlist.render_cell(CELL, sizing, "numbers", root)
    run = run or run_name("cell-clkgen")

    results = run_corners(CELL, text, corners, FIGURES, run, cell, root)
    rows = [row(result, corner.vdd) for result, corner in zip(results, corners)]
    print("\n".join(table(rows, run)))
    found = misses(rows)
    for name in ("switch_gap12_ns", "switch_gap21_ns"):
        entry = least(rows, name)
        print(f"least {name.removesuffix('_ns').replace('_', ' ')}: {entry[name]:.3f} ns at {entry['corner']}")

    entry = next(entry for entry in rows if entry["corner"] == HAND_CORNER)
    print(f"hand comparison at {HAND_CORNER}:")
    for comparison in hand(entry):
        print(f"  {comparison.line()}")
        if not comparison.passed:
            found.append(f"hand {comparison.name} at {HAND_CORNER}: ratio {comparison.ratio:.3f} outside "
                         f"{comparison.bound[0]:.2f} to {comparison.bound[1]:.2f}")
    return found
