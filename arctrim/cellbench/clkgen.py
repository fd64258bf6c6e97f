"""Bench of clkgen with idsm's gates on its outputs, at every corner."""

from pathlib import Path

from arctrim import ROOT, netlist, run_name, spec
from arctrim.cellbench import CellBenchError
# the comparator's decision window, which the strobe must last
from arctrim.cellbench.cmp import HOLD_NS
from arctrim.handcheck import Comparison
from arctrim.sweep import run_corners
from arctrim.trim import TOLERANCES

CELL = "clkgen"
SIZES = ("logic_n_w", "logic_p_w", "logic_l", "delay_n_w", "delay_n_l", "delay_p_w", "delay_p_l", "window_p_l")
EDGE_PS = 100
STEP_PS = 20

# An nfet switch passing VSS is off below Vtn and a pfet switch passing VDD above VDD - |Vtp|.
# 10% and 90% of VDD lie beyond both thresholds at every corner, so a switch counts as on from its
# first device's crossing of these levels and as off from its last device's.
SWITCH_LOW = 0.1
SWITCH_HIGH = 0.9
LEAST_GAP_NS = 1.0
# Half a nanosecond covers a switch's own turn-off at the slow corners.
LEAST_ORDER_NS = 0.5

# Periods begin where CLK rises, so phi1 is their first half. RST is held over the first HELD
# periods and released where CLK falls, then raised with CLK at the start of PULSE for half a
# period as idsm's bench drives it, and BIT takes the value of each period BIT_DELAY_NS after CLK
# rises. RST sets RA at once, so it is raised only where the period before has ended.
PERIODS = 8
HELD = 2
PULSE = 6
BITS = (1, 1, 0, 1, 0, 1, 1, 0)
BIT_DELAY_NS = 4.0
# periods whose edges are timed, the first and last of the current's, and the period of the duty,
# skew and VDD/2 gap
TIMED = (3, 4, 5)
MEAN = (3, 5)
SHOWN = 3

PHASE1 = ("phi1", "phi1e")
PHASE2 = ("phi2", "phi2d", "phi2dd")
PAIRS = (*PHASE1, *PHASE2, "phi1c", "clr", "phi2h", "phi2l")
OUTPUTS = (*(name for pair in PAIRS for name in (pair, pair + "b")), "cmprst", "strobe")
INPUTS = ("vdd", "vss", "clk", "rst", "bit")
SELECTS = ("phi2h", "phi2hb", "phi2l", "phi2lb")

# rails and inputs whose charge is not drawn from the cell's VDD
QUIET = {"vdd", "vss", "clk", "rst", "bit", "0"}
# the reset flip-flop, CMPRST and the series nodes of the NANDs on a steady input do not swing
# over the periods of the mean current
STILL = ("ra", "rab", "sn", "m", "mb", "mk", "rstb", "nsm", "cmprst", "clm", "cvm")
RAILS = {"vdd": "vload", "vdda": "vload", "vss": "0"}

# The loop from phi1 falling to phi2 rising, one node a gate, with the gates of the cell on each
# node besides the next one. idsm's gates on the outputs come on top.
PATH = [
    {"name": "phi1b", "gate": "hinv", "edge": "rise", "cell": []},
    {"name": "phi1", "gate": "hinv", "edge": "fall",
     "cell": [{"gate": "hnand", "other": "0"}, {"gate": "hnand", "other": "vhand"}]},
    {"name": "n2", "gate": "hnor", "edge": "rise", "cell": []},
    {"name": "d2", "gate": "hfall", "edge": "fall", "cell": []},
    {"name": "e2", "gate": "hrise", "edge": "rise", "cell": []},
    {"name": "phi2b", "gate": "hinv", "edge": "fall", "cell": []},
    {"name": "phi2", "gate": "hinv", "edge": "rise",
     "cell": [{"gate": "hnand", "other": "0"}, {"gate": "hnand", "other": "vhand"}, {"gate": "hwindow", "other": None},
              {"gate": "hnor", "other": None}]},
]
GATES = [f"gate_{node['name']}_ns" for node in PATH[2:]]

# Each gate's delay comes from its own copy in the deck, with the cell's input slope and load, so
# the sum misses only the slope that a slowed copy hands on, a few percent at the slow stages.
GAP_BOUND = (0.95, 1.05)
# The gates and junctions are taken at one operating point, where half of each inverter is off,
# and the crowbar current of the slow delay edges comes on top.
CURRENT_BOUND = (1.0, 1.6)
HAND_CORNER = "tt_27"

ORDERS = {
    "lead1e": "from PHI1E off to PHI1 starting to open",
    "lag2d": "from PHI2 off to PHI2D starting to open",
    "lag2dd": "from PHI2D off to PHI2DD starting to open",
    "strobe": "from the strobe (STROBE rising at VDD/2) to PHI2D starting to open",
}
# the comparator decides within its window and resets where PHI2D falls
ORDER_LEAST_NS = {**dict.fromkeys(ORDERS, LEAST_ORDER_NS), "strobe": HOLD_NS}
GAPS = {
    "switch_gap12": "switch gap from the phi1 lines off to the phi2 lines on",
    "switch_gap21": "switch gap from the phi2 lines off to the phi1 lines on",
}

SHOWN_LEAST = {"switch_gap12": "switch gap12", "switch_gap21": "switch gap21", "lead1e": "PHI1E lead",
               "lag2d": "PHI2D lag", "lag2dd": "PHI2DD lag", "strobe": "strobe lead",
               "cmprst_rise": "CMPRST rise lag", "cmprst_fall": "CMPRST fall lag"}


class ClkgenError(CellBenchError):
    pass


# stimulus and expected states

def resets():
    """Periods that start with RST high."""
    return [period for period in range(PERIODS) if period < HELD or period == PULSE]


def changes():
    """Periods whose start moves RA, with the new level."""
    reset = resets()
    return [(period, period in reset) for period in range(1, PERIODS) if (period in reset) != (period - 1 in reset)]


def high(net, period, half):
    """Whether an output is high over half 1 (phi1) or half 2 (phi2) of a period."""
    if net.endswith("b") and net[:-1] in PAIRS:
        return not high(net[:-1], period, half)
    reset = period in resets()
    return {
        "phi1": half == 1, "phi1e": half == 1,
        "phi2": half == 2, "phi2d": half == 2, "phi2dd": half == 2,
        "phi1c": half == 1 and not reset, "clr": half == 1 and reset,
        "phi2h": half == 2 and bool(BITS[period]), "phi2l": half == 2 and not BITS[period],
        "cmprst": reset,
        # high only between phi2 and phi1, where the comparator decides
        "strobe": False,
    }[net]


def previous(period, half):
    if half == 2:
        return period, 1
    return (period - 1, 2) if period > 0 else (period, half)


def level_name(period, half, net):
    return f"level_{period}_{half}_{net}"


def level_windows(period_ns):
    """One window a net and half period. A net that keeps its level across the half's start is
    watched from the start, one that changes there from the middle. PHI2H and PHI2L are watched
    in phi1 from just before BIT changes, after the last phi2's select has ended."""
    windows = []
    for period in range(PERIODS):
        for half in (1, 2):
            start = period * period_ns + (half - 1) * period_ns / 2
            for net in OUTPUTS:
                level = high(net, period, half)
                if level == high(net, *previous(period, half)) and not (net == "strobe" and half == 1):
                    begin = start
                elif half == 1 and net in SELECTS:
                    begin = start + BIT_DELAY_NS - 1
                else:
                    begin = start + period_ns / 4
                windows.append({"name": level_name(period, half, net), "net": net, "kind": "min" if level else "max",
                                "start": begin, "end": start + period_ns / 2, "high": level})
    return windows


def selected(period):
    """The gated lines that are on in phi1 and in phi2 of a period."""
    return ("clr" if period in resets() else "phi1c"), ("phi2h" if BITS[period] else "phi2l")


def timed_lines(period):
    """Lines of each switch gap in a period, those that must be off and those that turn on after them."""
    first, second = selected(period)
    following, _ = selected(period + 1)
    return {
        "switch_gap12": {"off": [*PHASE1, first], "on": [*PHASE2, second]},
        "switch_gap21": {"off": [*PHASE2, second], "on": [*PHASE1, following]},
    }


# the two crossings of each event, of the line and of its complement
EVENTS = {
    "off": (("low", "fall"), ("high", "rise")),
    "on": (("low", "rise"), ("high", "fall")),
    "start": (("high", "fall"), ("low", "rise")),
}


def crossings(period_ns):
    """Every edge the deck times, each the first after its search starts (td)."""
    found = []

    def add(name, net, level, edge, td):
        found.append({"name": name, "net": net, "level": level, "edge": edge, "td": td})

    def event(kind, net, period, td):
        for suffix, (level, edge) in zip(("", "b"), EVENTS[kind]):
            add(f"{kind}_{net}{suffix}_{period}", net + suffix, level, edge, td)

    for period in TIMED:
        early = period * period_ns + period_ns / 4
        late = period * period_ns + 3 * period_ns / 4
        lines = timed_lines(period)
        for net in lines["switch_gap12"]["off"]:
            event("off", net, period, early)
        for net in lines["switch_gap12"]["on"]:
            event("on", net, period, early)
        for net in lines["switch_gap21"]["off"]:
            event("off", net, period, late)
        for net in lines["switch_gap21"]["on"]:
            event("on", net, period, late)
        event("start", "phi1", period, early)
        event("start", "phi2d", period, late)
        event("start", "phi2dd", period, late)
        add(f"strobe_{period}", "strobe", "half", "rise", late)

    # VDD/2 edges of the phases in one period, for the duty, the skew and the hand gap
    base = SHOWN * period_ns
    for net in (*PHASE1, *PHASE2):
        if net in PHASE1:
            rise, fall = base - period_ns / 4, base + period_ns / 4
        else:
            rise, fall = base + period_ns / 4, base + 3 * period_ns / 4
        for suffix, first in (("", "rise"), ("b", "fall")):
            second = "fall" if first == "rise" else "rise"
            add(f"{first}_{net}{suffix}_{SHOWN}", net + suffix, "half", first, rise)
            add(f"{second}_{net}{suffix}_{SHOWN}", net + suffix, "half", second, fall)

    # CMPRST and PHI2D at each start that moves RA
    for period, level in changes():
        add(f"cmprst_{period}", "cmprst", "half", "rise" if level else "fall", (period - 1) * period_ns + period_ns / 4)
        add(f"phi2d_{period}", "phi2d", "half", "fall", period * period_ns - period_ns / 4)
    return found


def pwl(points):
    return " ".join(f"{netlist.number(round(time, 6))}n {'{vdd}' if level else 0}" for time, level in points)


def rst_points(period_ns):
    edge = EDGE_PS / 1000
    held = (HELD - 0.5) * period_ns
    rise = PULSE * period_ns
    return [(0, 1), (held, 1), (held + edge, 0), (rise, 0), (rise + edge, 1), (rise + period_ns / 2, 1),
            (rise + period_ns / 2 + edge, 0)]


def bit_points(period_ns):
    edge = EDGE_PS / 1000
    points = [(0, BITS[0])]
    for period in range(1, PERIODS):
        if BITS[period] != BITS[period - 1]:
            change = period * period_ns + BIT_DELAY_NS
            points += [(change, BITS[period - 1]), (change + edge, BITS[period])]
    return points


def activity():
    """Full swings a period of the nets that do not swing once every period, over the periods of the
    mean current. Every other net swings once a period."""
    periods = range(*MEAN)
    count = len(periods)
    reset = sum(period in resets() for period in periods) / count
    ones = sum(BITS[period] for period in periods) / count
    toggles = sum(BITS[period] != BITS[period - 1] for period in periods) / (2 * count)
    return {**dict.fromkeys(QUIET | set(STILL), 0.0),
            "clr": reset, "clrb": reset, "phi1c": 1 - reset, "phi1cb": 1 - reset,
            "phi2h": ones, "phi2hb": ones, "phi2l": 1 - ones, "phi2lb": 1 - ones,
            "bitb": toggles, "shm": toggles, "slm": toggles}


# netlists

def joined(text):
    """Lines of a netlist with each continuation joined to its card."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def ports(text, name):
    for line in joined(text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word.lower() for word in words[2:]]
    raise ClkgenError(f"the {name} netlist has no .subckt {name}")


def transistors(text):
    """Each kit transistor of a rendered cell, with its nets lower case and its W, L and m."""
    found = []
    for line in joined(text):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not words[5].startswith("sky130_fd_pr__"):
            continue
        if "fet" not in words[5]:
            continue
        options = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        found.append({"instance": words[0].lower(), "model": words[5], "drain": words[1].lower(),
                      "gate": words[2].lower(), "source": words[3].lower(),
                      "w": options.get("w"), "l": options.get("l"), "m": int(options.get("m", 1))})
    return found


def loads(sizing, root=ROOT):
    """idsm's kit gates on the outputs of clkgen, one entry a device, with its channel at VCM or, where
    its source is a rail, on that rail."""
    # idsm's bench takes its switch levels and limits from this module, so it is read here
    from arctrim.cellbench.idsm import CELLS

    cells = [name for name in CELLS if name not in (CELL, "idsm")]
    texts = {name: netlist.render_cell(name, sizing, "numbers", root) for name in (*cells, "idsm")}
    found = []
    for line in joined(texts["idsm"]):
        words = line.split()
        if len(words) < 2 or not words[0].upper().startswith("X") or words[-1] not in cells:
            continue
        cell = words[-1]
        names = ports(texts[cell], cell)
        nets = [word.lower() for word in words[1:-1]]
        if len(nets) != len(names):
            raise ClkgenError(f"idsm: {words[0]} gives {len(nets)} nets to {cell}, which has {len(names)} ports")
        mapping = dict(zip(names, nets))
        for device in transistors(texts[cell]):
            net = mapping.get(device["gate"])
            if net not in OUTPUTS:
                continue
            if device["w"] is None or device["l"] is None:
                raise ClkgenError(f"{cell}: {device['instance']} has no W or L")
            source = mapping.get(device["source"], device["source"])
            pfet = "pfet" in device["model"]
            for _ in range(device["m"]):
                found.append({"net": net, "model": device["model"], "w": device["w"], "l": device["l"],
                              "channel": RAILS.get(source, "vcm"), "bulk": "vload" if pfet else "0",
                              "origin": f"{words[0].lower()}.{device['instance']}"})
    for pair in PAIRS:
        if not any(load["net"] == pair for load in found):
            raise ClkgenError(f"idsm puts no gate on {pair.upper()}, so the bench can't load it as idsm does")
    return sorted(found, key=lambda load: OUTPUTS.index(load["net"]))


def capacitance_lines(cell, load_list):
    """ngspice lines that add up cswitched, every gate and junction on a net that swings, each
    weighted by how often its net swings."""
    weights = activity()
    terms = []

    def add(term, net):
        weight = weights.get(net, 1.0)
        if weight:
            terms.append(term if weight == 1 else f"{weight:g} * {term}")

    for device in transistors(cell):
        probe = f"@m.xclk.{device['instance']}.m{device['model']}"
        add(f"{probe}[cgg]", device["gate"])
        add(f"{probe}[capbd]", device["drain"])
        add(f"{probe}[capbs]", device["source"])
    inside = len(terms)
    for index, load in enumerate(load_list):
        add(f"@m.xl{index}.m{load['model']}[cgg]", load["net"])
    if not inside:
        raise ClkgenError("the clkgen netlist has no kit transistor on a net that swings")
    return ["let cswitched = 0", *(f"let cswitched = cswitched + {term}" for term in terms)]


def sizes(sizing, table, keys):
    if not isinstance(sizing.get(table), dict):
        raise ClkgenError(f"design/sizing.toml: no table [{table}]")
    for key in keys:
        if key not in sizing[table]:
            raise ClkgenError(f"design/sizing.toml: missing key '{table}.{key}'")
    return {key: netlist.number(sizing[table][key]) for key in keys}


def context(sizing, inputs, root=ROOT):
    period_ns = 1e9 / inputs.clock.fs_hz
    cell_sizes = sizes(sizing, CELL, SIZES)
    if not isinstance(sizing.get("bias"), dict) or "vcm_ratio" not in sizing["bias"]:
        raise ClkgenError("design/sizing.toml: missing key 'bias.vcm_ratio'")
    cell = netlist.render_cell(CELL, sizing, "numbers", root)
    cell_ports = ports(cell, CELL)
    if sorted(cell_ports) != sorted([*INPUTS, *OUTPUTS]):
        raise ClkgenError(f"clkgen's ports are {' '.join(cell_ports)}, where the bench drives and loads "
                          f"{' '.join([*INPUTS, *OUTPUTS])}")
    load_list = loads(sizing, root)
    edge_ns = EDGE_PS / 1000
    net_loads = {}
    for load in load_list:
        net_loads.setdefault(load["net"], []).append(load)
    return {
        "period_ns": netlist.number(period_ns),
        "half_ns": netlist.number(period_ns / 2),
        "low_ns": netlist.number(round(period_ns / 2 - edge_ns, 9)),
        "held": HELD,
        "pulse": PULSE,
        "shown": SHOWN,
        "rst_pwl": pwl(rst_points(period_ns)),
        "bit_pwl": pwl(bit_points(period_ns)),
        "ports": ["0" if name == "vss" else name for name in cell_ports],
        "loads": load_list,
        "net_loads": net_loads,
        "levels": [{**window, "start": netlist.number(round(window["start"], 6)),
                    "end": netlist.number(round(window["end"], 6))} for window in level_windows(period_ns)],
        "crossings": [{**edge, "td": netlist.number(round(edge["td"], 6))} for edge in crossings(period_ns)],
        "mean_from_ns": netlist.number(MEAN[0] * period_ns),
        "mean_to_ns": netlist.number(MEAN[1] * period_ns),
        "stop_ns": netlist.number(PERIODS * period_ns),
        "step_ns": 2,
        "stepped_ns": netlist.number(2 + edge_ns),
        "fs_hz": f"{inputs.clock.fs_hz:g}",
        "edge_ps": EDGE_PS,
        "step_ps": STEP_PS,
        "vcm_ratio": f"{sizing['bias']['vcm_ratio']:g}",
        "sizes": cell_sizes,
        "switch_low": SWITCH_LOW,
        "switch_high": SWITCH_HIGH,
        "path": PATH,
        "capacitance": capacitance_lines(cell, load_list),
        "tolerances": TOLERANCES,
    }


# figures

LEVELS = [level_name(period, half, net) for period in range(PERIODS) for half in (1, 2) for net in OUTPUTS]
EDGES = [edge["name"] for edge in crossings(50.0)]
FIGURES = ["cswitched_ff", "cvf_ua", "ra_op_v", "idd_ua", *LEVELS, *EDGES, *GATES]


def figure(figures, name, corner):
    try:
        return spec.figure(figures, name, ClkgenError)
    except ClkgenError as error:
        raise ClkgenError(f"clkgen bench at {corner}: {error}") from None


def timing(values, period):
    """Switch gaps and orders of one period in ns, each from the crossings of both devices."""
    def crossing(kind, net):
        return values[f"{kind}_{net}_{period}"], values[f"{kind}_{net}b_{period}"]

    def off(net):
        return max(crossing("off", net))

    def on(net):
        return min(crossing("on", net))

    def start(net):
        return min(crossing("start", net))

    found = {}
    for name, lines in timed_lines(period).items():
        found[name] = (min(on(net) for net in lines["on"]) - max(off(net) for net in lines["off"])) * 1e9
    found["lead1e"] = (start("phi1") - off("phi1e")) * 1e9
    found["lag2d"] = (start("phi2d") - off("phi2")) * 1e9
    found["lag2dd"] = (start("phi2dd") - off("phi2d")) * 1e9
    found["strobe"] = (start("phi2d") - values[f"strobe_{period}"]) * 1e9
    # to the femtosecond, so that a time on a limit is not lost to rounding
    return {name: round(value, 6) for name, value in found.items()}


def row(result, vdd, period_ns):
    """The figures of one corner, each a finite number, with the least of each gap and order over
    the timed periods and the period where it lies."""
    corner = result.corner
    values = {name: figure(result.figures, name, corner) for name in FIGURES}
    entry = {"corner": corner, "vdd": vdd, **values}
    periods = {period: timing(values, period) for period in TIMED}
    for name in (*GAPS, *ORDERS):
        period = min(TIMED, key=lambda index: periods[index][name])
        entry[f"{name}_ns"] = periods[period][name]
        entry[f"{name}_period"] = period

    def edge(kind, net):
        return values[f"{kind}_{net}_{SHOWN}"]

    entry["gap12_ns"] = (edge("rise", "phi2") - edge("fall", "phi1")) * 1e9
    entry["duty1"] = (edge("fall", "phi1") - edge("rise", "phi1")) * 1e9 / period_ns
    entry["duty2"] = (edge("fall", "phi2") - edge("rise", "phi2")) * 1e9 / period_ns
    skews = [abs(edge(kind, net) - edge(other, net + "b")) for net in (*PHASE1, *PHASE2)
             for kind, other in (("rise", "fall"), ("fall", "rise"))]
    entry["skew_ps"] = max(skews) * 1e12
    lags = {period: (values[f"cmprst_{period}"] - values[f"phi2d_{period}"]) * 1e9 for period, _ in changes()}
    entry["cmprst_lags"] = lags
    for name, level in (("cmprst_rise", True), ("cmprst_fall", False)):
        periods = [period for period, rises in changes() if rises == level]
        entry[f"{name}_period"] = min(periods, key=lambda period: lags[period])
        entry[f"{name}_ns"] = lags[entry[f"{name}_period"]]
    return entry


def misses(rows):
    """One line for each figure out of its limit or its expected level, corner by corner."""
    found = []
    for entry in rows:
        corner, vdd = entry["corner"], entry["vdd"]
        for name, what in GAPS.items():
            if not entry[f"{name}_ns"] >= LEAST_GAP_NS:
                found.append(f"{what} {entry[f'{name}_ns']:.3f} ns in period {entry[f'{name}_period']} at {corner}, "
                             f"under {LEAST_GAP_NS:g} ns")
        for name, what in ORDERS.items():
            if not entry[f"{name}_ns"] >= ORDER_LEAST_NS[name]:
                found.append(f"{what} {entry[f'{name}_ns']:.3f} ns in period {entry[f'{name}_period']} at {corner}, "
                             f"under {ORDER_LEAST_NS[name]:g} ns")

        if not entry["ra_op_v"] >= SWITCH_HIGH * vdd:
            found.append(f"RA is {entry['ra_op_v']:.3f} V at the operating point with CLK and RST high at {corner}, "
                         f"so it is not set")
        # RST sets RA at once, so only the sampled fall waits for PHI2D
        for period, level in changes():
            lag = entry["cmprst_lags"][period]
            if not level and not lag >= 0:
                found.append(f"CMPRST falls {-lag:.3f} ns before PHI2D falls at the start of period {period} at "
                             f"{corner}")

        for period in range(PERIODS):
            for half in (1, 2):
                for net in OUTPUTS:
                    level = entry[level_name(period, half, net)]
                    wanted = high(net, period, half)
                    if (wanted and level < SWITCH_HIGH * vdd) or (not wanted and level > SWITCH_LOW * vdd):
                        found.append(f"{net.upper()} {'falls to' if wanted else 'reaches'} {level:.3f} V in phi{half} "
                                     f"of period {period} at {corner}, where it must be {'high' if wanted else 'low'}")
        cleared = [period for period in range(HELD, PERIODS) if entry[level_name(period, 1, "clr")] > vdd / 2]
        if cleared != [PULSE]:
            found.append(f"the one-period RST pulse gave CLR in phi1 of periods {cleared or 'none'} at {corner}, "
                         f"not of period {PULSE} alone")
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
             "| corner | switch gap12 ns | switch gap21 ns | PHI1E lead ns | PHI2D lag ns | PHI2DD lag ns | "
             "strobe lead ns | CMPRST rise lag ns | CMPRST fall lag ns | duty1 | duty2 | skew ps | idd uA | C V f uA |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in rows:
        lines.append(f"| {entry['corner']} | {entry['switch_gap12_ns']:.3f} | {entry['switch_gap21_ns']:.3f} | "
                     f"{entry['lead1e_ns']:.3f} | {entry['lag2d_ns']:.3f} | {entry['lag2dd_ns']:.3f} | "
                     f"{entry['strobe_ns']:.3f} | {entry['cmprst_rise_ns']:.3f} | {entry['cmprst_fall_ns']:.3f} | "
                     f"{entry['duty1']:.3f} | "
                     f"{entry['duty2']:.3f} | {entry['skew_ps']:.0f} | {entry['idd_ua']:.3f} | {entry['cvf_ua']:.3f} |")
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
    text = netlist.render_bench(CELL, sizing, inputs, root, **context(sizing, inputs, root))
    cell = netlist.render_cell(CELL, sizing, "numbers", root)
    run = run or run_name("cell-clkgen")
    period_ns = 1e9 / inputs.clock.fs_hz

    results = run_corners(CELL, text, corners, FIGURES, run, cell, root)
    rows = [row(result, corner.vdd, period_ns) for result, corner in zip(results, corners)]
    print("\n".join(table(rows, run)))
    found = misses(rows)
    for name, label in SHOWN_LEAST.items():
        entry = least(rows, f"{name}_ns")
        print(f"least {label}: {entry[f'{name}_ns']:.3f} ns in period {entry[f'{name}_period']} at {entry['corner']}")

    entry = next(entry for entry in rows if entry["corner"] == HAND_CORNER)
    print(f"hand comparison at {HAND_CORNER}:")
    for comparison in hand(entry):
        print(f"  {comparison.line()}")
        if not comparison.passed:
            found.append(f"hand {comparison.name} at {HAND_CORNER}: ratio {comparison.ratio:.3f} outside "
                         f"{comparison.bound[0]:.2f} to {comparison.bound[1]:.2f}")
    return found
