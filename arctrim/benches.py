"""What each bench template needs besides the sizing and the inputs."""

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


CONTEXTS = {"amp": amp, "sweep": sweep}


def context(name, sizing, inputs):
    if name not in CONTEXTS:
        raise KeyError(f"no bench context for templates/benches/{name}.sp.j2")
    return CONTEXTS[name](sizing, inputs)
