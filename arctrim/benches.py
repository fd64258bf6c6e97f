"""What each bench template needs besides the sizing and the inputs."""

from arctrim import spec
from arctrim.trim import TOLERANCES, Loop

# sources of the amp bench that follow the corner's supply, the trimmed one last
AMP_SUPPLIES = ["vsupply", "vdda_a", "vdda_b"]
AMP_STATE = "vdda_b"
# sources of the cmp bench's VB deck that follow the corner's supply, the trimmed one last
CMP_VB_SUPPLIES = ["vsupply", "vdda"]


def trim_ports(bits):
    return " ".join([f"tp{bit}" for bit in range(bits)] + [f"tn{bit}" for bit in range(bits)])


def trim_loop(sizing, inputs, state=AMP_STATE, supplies=AMP_SUPPLIES):
    amplifier = inputs.amplifier
    return Loop(sizing["sbamp"]["trim_bits"], amplifier.trim_target_ua, state, supplies,
                amplifier.trim_temp, amplifier.trim_vdd)


def amp(sizing, inputs):
    bits = sizing["sbamp"]["trim_bits"]
    return {
        "bits": bits,
        "load_ff": f"{inputs.amplifier.load_f * 1e15:g}",
        "vcm_ratio": f"{sizing['bias']['vcm_ratio']:g}",
        "trim_ports": trim_ports(bits),
        "trim_loop": trim_loop(sizing, inputs).text(),
        "tolerances": TOLERANCES,
    }


def sweep(sizing, inputs):
    bits = sizing["sbamp"]["trim_bits"]
    return {
        "bits": bits,
        "codes": list(range(1 << bits)),
        "vcm_ratio": f"{sizing['bias']['vcm_ratio']:g}",
        "trim_ports": trim_ports(bits),
    }


# the integrator's input step in parts of the reference span, and the settle bench's timing
SETTLE_STEP = 0.9
SETTLE_TIMING = {"delay_ns": 5, "edge_ps": 10, "hold_ns": 1000, "half_ns": 25}
SETTLE_MAX_STEP_PS = 1000
SETTLE_FIGURES = ["rest_v", "step_v", "ideal_v", "tau_ns", "half_pct", "period_pct", "final_pct"]

# The output's samples after each edge, as (first, last, step) in ps: dense while the fast pole
# settles and sparse along the VB loop's tail, up to 50 ns before the next edge.
SETTLE_SAMPLES_PS = ((250, 30000, 250), (31000, 100000, 1000), (105000, 500000, 5000), (550000, 950000, 50000))

# each edge of the input with the sign of the output's move
SETTLE_EDGES = (("rise", -1), ("fall", 1))
SETTLE_CAPACITORS = ("c11", "cref", "c12", "c21")

# small-signal quantities of each device at the op, for INV2, INV1 and the legs
DEVICE_QUANTITIES = ["gm", "gds", "gmbs", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css", "cgso",
                     "cgdo", "capbd", "capbs"]

# The swing bench's sweep of IN2 around VCM, in parts of VDD, and its steps in mV. The coarse step
# and the margin of the fine sweeps past each coarse bracket are whole numbers of fine steps.
SWING_SPAN = 0.035
SWING_STEP_MV = 0.1
SWING_COARSE_MV = 2.0
SWING_MARGIN_MV = 1.0


def settle_samples():
    """Sample times after an edge, in ps."""
    return [time for first, last, step in SETTLE_SAMPLES_PS for time in range(first, last + 1, step)]


def device(sizing, instance, kind):
    """The @m path of a kit device inside the named instance."""
    return f"{instance}.msky130_fd_pr__{sizing['sbamp'][f'{kind}_device']}"


def inv2_probes(sizing, instance="xb.xm2"):
    """@m names of INV2's devices, in xb or in the held deck's copy, which exist on the schematic only."""
    probes = []
    for side in ("p", "n"):
        name = device(sizing, f"{instance}{side}", f"inv_{side}")
        probes += [(f"settle_{quantity}_{side}", f"@m.{name}[{quantity}]") for quantity in DEVICE_QUANTITIES]
    return probes


def source_probes(sizing):
    """@m names of INV1 and of the legs in xb, which load VSP and VSN. A leg's figure sums its base
    unit and the trim segments that the search enabled, whose gates sit on VB."""
    bits = sizing["sbamp"]["trim_bits"]
    probes = []
    for side, leg in (("p", "mp"), ("n", "mn")):
        inv1 = device(sizing, f"xb.xm1{side}", f"inv_{side}")
        probes += [(f"settle_inv1_{quantity}_{side}", f"@m.{inv1}[{quantity}]") for quantity in DEVICE_QUANTITIES]
        base = device(sizing, f"xb.x{leg}", f"leg_{side}")
        segments = [(f"$best_t{side}{bit}", device(sizing, f"xb.x{leg}s{bit}", f"leg_{side}")) for bit in range(bits)]
        for quantity in DEVICE_QUANTITIES:
            terms = [f"@m.{base}[{quantity}]"] + [f"{bit} * @m.{name}[{quantity}]" for bit, name in segments]
            probes.append((f"settle_leg_{quantity}_{side}", " + ".join(terms)))
    return probes


def switch_probes():
    """@m conductance of INV1's role switches in xb, which are on while INV2 amplifies."""
    return [(f"settle_{switch}{side}_gds", f"@m.xb.x{switch}{side}.msky130_fd_pr__{kind}_01v8[gds]")
            for switch in ("r1i", "r1o") for side, kind in (("n", "nfet"), ("p", "pfet"))]


def settle_edges():
    timing = SETTLE_TIMING
    edges = []
    for index, (name, sign) in enumerate(SETTLE_EDGES):
        start = timing["delay_ns"] + index * timing["hold_ns"]
        samples = [f"{(start * 1000 + time) / 1000:g}" for time in settle_samples()]
        edges.append({"name": name, "start": start, "sign": sign, "samples": samples})
    return edges


def settle(sizing, inputs, probes=True, max_step_ps=SETTLE_MAX_STEP_PS):
    bias = sizing["bias"]
    bank = sizing["capbank"]
    step = SETTLE_STEP * (bias["vrefp_ratio"] - bias["vrefn_ratio"])
    probed = inv2_probes(sizing) + source_probes(sizing) if probes else []
    return {
        **amp(sizing, inputs),
        "unit_w": f"{bank['unit_w']:g}",
        "unit_l": f"{bank['unit_l']:g}",
        "capacitors": SETTLE_CAPACITORS,
        "units": {name: bank[f"{name}_units"] for name in SETTLE_CAPACITORS},
        "step_ratio": f"{step:g}",
        "low_ratio": f"{bias['vcm_ratio'] - step / 2:g}",
        "high_ratio": f"{bias['vcm_ratio'] + step / 2:g}",
        "probes": probed,
        "kept": [name for name, _ in probed] + [f"settle_{name}_f" for name in SETTLE_CAPACITORS],
        "max_step_ps": f"{max_step_ps:g}",
        "figures": SETTLE_FIGURES,
        "edges": settle_edges(),
        **SETTLE_TIMING,
    }


def settle_held(sizing, inputs, max_step_ps=SETTLE_MAX_STEP_PS):
    """The settle deck with INV2 copied out of xb onto ideal sources at xb's VSP and VSN."""
    table = sizing["sbamp"]
    copies = {side: {"device": table[f"inv_{side}_device"], "w": f"{table[f'inv_{side}_w']:g}",
                     "l": f"{table[f'inv_{side}_l']:g}", "fingers": table[f"inv_{side}_fingers"]}
              for side in ("p", "n")}
    context = settle(sizing, inputs, probes=False, max_step_ps=max_step_ps)
    probed = inv2_probes(sizing, "xh2")
    kept = ["settle_vsp_v", "settle_vsn_v"] + [name for name, _ in probed] + context["kept"]
    return {**context, "copies": copies, "held_probes": probed, "kept": kept}


def whole_steps(length_mv, step_mv, name):
    count = length_mv / step_mv
    if not count >= 1 or abs(count - round(count)) > 1e-9:
        raise ValueError(f"the swing bench's {name} of {length_mv:g} mV is not a whole number of {step_mv:g} mV steps")
    return round(count)


def swing(sizing, inputs, span=SWING_SPAN, step_mv=SWING_STEP_MV, gain_min_db=None, coarse_mv=SWING_COARSE_MV,
          margin_mv=SWING_MARGIN_MV):
    vcm = sizing["bias"]["vcm_ratio"]
    if gain_min_db is None:
        gain_min_db = spec.load_limits().spec("amp_gain").min
    if not step_mv > 0:
        raise ValueError(f"the swing bench's step must be above zero, not {step_mv!r} mV")
    whole_steps(coarse_mv, step_mv, "coarse step")
    whole_steps(margin_mv, step_mv, "margin")
    return {
        **amp(sizing, inputs),
        "low_ratio": f"{vcm - span:g}",
        "high_ratio": f"{vcm + span:g}",
        "span_mv": f"{span * inputs.supply.vdd * 1e3:g}",
        "step_mv": f"{step_mv:g}",
        "coarse_mv": f"{coarse_mv:g}",
        "margin_mv": f"{margin_mv:g}",
        "gain_min_db": f"{gain_min_db:g}",
    }


def cmp_vb(sizing, inputs):
    """sbamp in the trim search's static state, for the VB at which the cmp bench decides."""
    bits = sizing["sbamp"]["trim_bits"]
    return {
        "bits": bits,
        "vcm_ratio": f"{sizing['bias']['vcm_ratio']:g}",
        "trim_ports": trim_ports(bits),
        "trim_loop": trim_loop(sizing, inputs, state=CMP_VB_SUPPLIES[-1], supplies=CMP_VB_SUPPLIES).text(),
        "tolerances": TOLERANCES,
    }


CONTEXTS = {"amp": amp, "sweep": sweep, "settle": settle, "settle_held": settle_held, "swing": swing,
            "cmp_vb": cmp_vb}


def context(name, sizing, inputs):
    """The names that a bench template needs, from CONTEXTS or from its cell bench's own module."""
    from arctrim import cellbench

    if name in CONTEXTS:
        return CONTEXTS[name](sizing, inputs)
    if name in cellbench.names():
        return cellbench.module(name).context(sizing, inputs)
    raise KeyError(f"no bench context for templates/benches/{name}.sp.j2")
