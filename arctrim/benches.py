"""What each bench template needs besides the sizing and the inputs."""

from arctrim import spec
from arctrim.trim import TOLERANCES, Loop

# sources of the amp bench that follow the corner's supply, the trimmed one last
AMP_SUPPLIES = ["vsupply", "vdda_a", "vdda_b"]
AMP_STATE = "vdda_b"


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
SETTLE_FIGURES = ["step_v", "ideal_v", "tau_ns", "half_pct", "period_pct", "final_pct"]
INV2_QUANTITIES = ["gm", "gds", "cgg", "cgso", "cgdo", "capbd"]

# the swing bench's sweep of IN2 around VCM, in parts of VDD and in mV
SWING_SPAN = 0.035
SWING_STEP_MV = 0.1


def inv2_probes(sizing):
    """@m names of INV2's devices in xb, which exist on the schematic cell only."""
    table = sizing["sbamp"]
    probes = []
    for side in ("p", "n"):
        device = f"xb.xm2{side}.msky130_fd_pr__{table[f'inv_{side}_device']}"
        probes += [(f"settle_{quantity}_{side}", f"@m.{device}[{quantity}]") for quantity in INV2_QUANTITIES]
    return probes


def settle(sizing, inputs, probes=True, max_step_ps=SETTLE_MAX_STEP_PS):
    bias = sizing["bias"]
    bank = sizing["capbank"]
    step = SETTLE_STEP * (bias["vrefp_ratio"] - bias["vrefn_ratio"])
    return {
        **amp(sizing, inputs),
        "unit_w": f"{bank['unit_w']:g}",
        "unit_l": f"{bank['unit_l']:g}",
        "units": {name: bank[f"{name}_units"] for name in ("c11", "c12", "cref")},
        "step_ratio": f"{step:g}",
        "low_ratio": f"{bias['vcm_ratio'] - step / 2:g}",
        "high_ratio": f"{bias['vcm_ratio'] + step / 2:g}",
        "probes": inv2_probes(sizing) if probes else [],
        "max_step_ps": f"{max_step_ps:g}",
        "figures": SETTLE_FIGURES,
        **SETTLE_TIMING,
    }


def swing(sizing, inputs, span=SWING_SPAN, step_mv=SWING_STEP_MV, gain_min_db=None):
    vcm = sizing["bias"]["vcm_ratio"]
    if gain_min_db is None:
        gain_min_db = spec.load_limits().spec("amp_gain").min
    return {
        **amp(sizing, inputs),
        "low_ratio": f"{vcm - span:g}",
        "high_ratio": f"{vcm + span:g}",
        "span_mv": f"{span * inputs.supply.vdd * 1e3:g}",
        "step_mv": f"{step_mv:g}",
        "gain_min_db": f"{gain_min_db:g}",
    }


CONTEXTS = {"amp": amp, "sweep": sweep, "settle": settle, "swing": swing}


def context(name, sizing, inputs):
    if name not in CONTEXTS:
        raise KeyError(f"no bench context for templates/benches/{name}.sp.j2")
    return CONTEXTS[name](sizing, inputs)
