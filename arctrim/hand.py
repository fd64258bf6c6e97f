"""Hand equations of the modulator around the shared amplifier: gain, swing, kT/C and the ladder."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from arctrim import ROOT, benches, kit, netlist, run_name, settle, spec, variant

# cap_mim_m3_1 as the kit's combined library models it at every corner of the limits: area capacitance
# only, on a plate grown by 0.15 um in each direction
MIM_AREA_F_UM2 = 2.00e-15
MIM_GROWTH_UM = 0.15
MIM_LEAST_UM = kit.MIM_LEAST_UM

# The loop's second coefficient. With both outputs summed at unit weight by the level shift, it
# gives NTF = (1 - z^-1)^2 whatever the first coefficient is.
NTF_A2 = 0.5
A2_TOLERANCE = 1e-9

# Common offsets of every input in LSB, because the circuit's own offset and gain move the point
# where each input falls and the error of a 1-bit loop at one point is close to a lottery. A die
# is taken to draw its offset evenly from these, so the share of them that meets the error limit
# stands for the yield.
SHIFTS_LSB = tuple(step / 8 for step in range(-40, 41))
GAINS_DB = (*range(30, 51), 60)
DENSE_POINTS = 801

# Room that the worst swing must leave to each edge of the range where the gain holds. It covers
# the tens of millivolts by which extraction and mismatch move the edges.
SWING_ROOM_V = 0.030
LARGER_SIDES = {-1: "below", 1: "above"}

# C12, C21 and C22 in units that the required gain is also given for: those of the first hand run
# and the same doubled
COMPARED_UNITS = ((8, 4, 8), (16, 8, 16))

# Pitch of the kit generator's cap_mim_m3_1 array of 2 x 2 um units, x then y, which
# tests/test_layout.py holds against Magic
MIM_PITCH_UM = (5.06, 4.20)

# Greatest of p (1 - p)(1 - 2 p), at p = 1/2 - 1/(2 sqrt 3)
S_CURVE_PEAK = 1 / (6 * math.sqrt(3))


class HandError(ValueError):
    pass


def positive(value, name):
    if not spec.is_number(value) or not math.isfinite(value) or value <= 0:
        raise HandError(f"{name} must be a number above zero, not {value!r}")
    return float(value)


def fraction(value, name):
    if not spec.is_number(value) or not 0 <= value <= 1:
        raise HandError(f"{name} must be a fraction of the span from 0 to 1, not {value!r}")
    return float(value)


def unit_capacitance(width_um, length_um):
    """One cap_mim_m3_1 of the drawn size, in farads."""
    width = positive(width_um, "unit_w")
    length = positive(length_um, "unit_l")
    if min(width, length) < MIM_LEAST_UM:
        raise HandError(f"a MiM unit of {width:g} by {length:g} um is under the {MIM_LEAST_UM:g} um that the kit draws")
    return MIM_AREA_F_UM2 * (width + MIM_GROWTH_UM) * (length + MIM_GROWTH_UM)


@dataclass(frozen=True)
class Capacitors:
    c11: float
    c12: float
    c21: float
    c22: float
    cref: float
    unit: float

    @property
    def a1(self):
        return self.c11 / self.c12

    @property
    def a2(self):
        return self.c21 / self.c22

    @property
    def total(self):
        return self.c11 + self.c12 + self.c21 + self.c22 + self.cref

    def halved_c12(self):
        return replace(self, c12=self.c12 / 2)

    def units(self):
        """C12, C21 and C22 in whole units."""
        return tuple(round(getattr(self, name) / self.unit) for name in ("c12", "c21", "c22"))

    def with_units(self, c12, c21, c22):
        return replace(self, c12=c12 * self.unit, c21=c21 * self.unit, c22=c22 * self.unit)


NAMES = ("c11", "c12", "c21", "c22", "cref")


def capacitors(sizing):
    """The capacitors of design/sizing.toml [capbank], in farads."""
    table = sizing.get("capbank")
    if not isinstance(table, dict):
        raise HandError("design/sizing.toml has no table [capbank]")
    for key in ("unit_w", "unit_l", *(f"{name}_units" for name in NAMES)):
        if key not in table:
            raise HandError(f"design/sizing.toml has no size capbank.{key}")
    unit = unit_capacitance(table["unit_w"], table["unit_l"])
    values = {}
    for name in NAMES:
        count = table[f"{name}_units"]
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise HandError(f"capbank.{name}_units must be a whole number of at least 1, not {count!r}")
        values[name] = count * unit
    return Capacitors(**values, unit=unit)


def mim_area(sizing):
    """Plate area of the capacitors and their footprint at the kit generator's array pitch, in um2."""
    capacitors(sizing)
    table = sizing["capbank"]
    units = sum(table[f"{name}_units"] for name in NAMES)
    return units, units * table["unit_w"] * table["unit_l"], units * MIM_PITCH_UM[0] * MIM_PITCH_UM[1]


def check_ntf(caps):
    if not abs(caps.a2 - NTF_A2) <= A2_TOLERANCE:
        raise HandError(f"C21:C22 is {caps.a2:.4g}, but the loop needs {NTF_A2:g} for NTF = (1 - z^-1)^2")


# the incremental loop

def leaks(caps, input_f, gain):
    """Charge that each integrator loses per period at amplifier gain A (a ratio, not dB).

    Every plate on the summing node except the feedback capacitor is returned to VCM in the other
    phase (the amplifier's input by its own role switch, C11 and the reference capacitor by
    sampling), so its share of the error voltage, the output over A, is lost each period.
    """
    gain = positive(gain, "gain")
    if not spec.is_number(input_f) or not math.isfinite(input_f) or input_f < 0:
        raise HandError(f"the amplifier's input capacitance must be zero or more, not {input_f!r}")
    first = (caps.c11 + caps.cref + input_f) / (gain * caps.c12 * (1 + 1 / gain))
    second = (caps.c21 + input_f) / (gain * caps.c22 * (1 + 1 / gain))
    return 1 - 1 / (1 + first), 1 - 1 / (1 + second)


def conversion(level, periods, a2=NTF_A2, leak1=0.0, leak2=0.0, first=0):
    """Bits fed back and both states of one conversion, the states in units of a1 times the span.

    In each period the second integrator takes the first one's output of the period before
    (phi1), the first integrator takes the input less the bit decided at the end of the period
    before (phi2), and the comparator decides on the sum of both outputs. RST forces the first
    bit fed back, so a conversion never depends on the one before.
    """
    x1 = x2 = 0.0
    bit = first
    bits = np.empty(periods)
    first_states = np.empty(periods)
    second_states = np.empty(periods)
    for period in range(periods):
        x2 = (1 - leak2) * x2 + a2 * x1
        x1 = (1 - leak1) * x1 + (level - bit)
        bits[period] = bit
        first_states[period] = x1
        second_states[period] = x2
        bit = 1 if x1 + x2 > 0 else 0
    return bits, first_states, second_states


def codes(levels, periods, a2=NTF_A2, leak1=0.0, leak2=0.0, first=0):
    """Decimated codes of many conversions at once, each as conversion() gives it."""
    levels = np.asarray(levels, dtype=float)
    x1 = np.zeros_like(levels)
    x2 = np.zeros_like(levels)
    bit = np.full_like(levels, float(first))
    total = np.zeros_like(levels)
    for weight in weights(periods):
        x2 = (1 - leak2) * x2 + a2 * x1
        x1 = (1 - leak1) * x1 + (levels - bit)
        total += weight * bit
        bit = (x1 + x2 > 0).astype(float)
    return total


def weights(periods):
    """Cascade-of-integrators weights of the bits fed back, periods down to 1."""
    return np.arange(periods, 0, -1, dtype=float)


def decimate(bits):
    return float(weights(len(bits)) @ bits)


def noise_weighting(periods):
    """Sum of the squared weights over the squared sum: how a noise sampled once a period averages."""
    if not isinstance(periods, int) or periods < 1:
        raise HandError(f"a conversion has at least one period, not {periods!r}")
    values = weights(periods)
    return float(values @ values / values.sum() ** 2)


def errors(levels, calibration, periods, bits, leak1=0.0, leak2=0.0, shift=0.0, a2=NTF_A2):
    """Errors in LSB at each level after the two-point calibration, all inputs moved by shift (in span)."""
    return list(shifted_errors(levels, calibration, periods, bits, leak1, leak2, (shift,), a2)[0])


def shifted_errors(levels, calibration, periods, bits, leak1=0.0, leak2=0.0, shifts=(0.0,), a2=NTF_A2):
    """errors() for every shift at once, a row per shift."""
    if len(calibration) != 2 or calibration[0] == calibration[1]:
        raise HandError(f"the calibration needs two different inputs, not {calibration!r}")
    low, high = calibration
    levels = np.asarray(levels, dtype=float)
    shifts = np.asarray(shifts, dtype=float)[:, None]
    found = codes(np.concatenate([np.broadcast_to(np.array([low, high]) + shifts, (len(shifts), 2)),
                                  levels + shifts], axis=1), periods, a2, leak1, leak2)
    code_low, code_high, code = found[:, :1], found[:, 1:2], found[:, 2:]
    if np.any(code_low == code_high):
        raise HandError(f"the calibration inputs {low:g} and {high:g} give the same code")
    scale = (high - low) / (code_high - code_low)
    return ((low + (code - code_low) * scale) - levels) * (1 << bits)


@dataclass(frozen=True)
class GainRow:
    gain_db: float | None
    leak1: float
    leak2: float
    exact: float
    share: float
    median: float
    p95: float


@dataclass(frozen=True)
class Yield:
    error_lsb: float
    share: float


def yield_limits(limits):
    """The conversion_error row's limit and the mismatch_yield row's share, from the locked limits."""
    try:
        error = limits.spec("conversion_error").max
        share = limits.spec("mismatch_yield").min
    except KeyError as error:
        raise HandError(f"signoff/idsm.limits.toml: {error.args[0]}") from None
    return Yield(positive(error, "conversion_error's max"), fraction(share, "mismatch_yield's min"))


def gain_row(caps, input_f, gain_db, levels, calibration, periods, bits, limit_lsb):
    """Worst error over the levels at no offset, and over the offsets the share within the limit,
    the median and the 95th percentile."""
    limit_lsb = positive(limit_lsb, "the error limit")
    if gain_db is None:
        leak1 = leak2 = 0.0
    else:
        leak1, leak2 = leaks(caps, input_f, 10 ** (gain_db / 20))
    shifts = np.array(SHIFTS_LSB) / (1 << bits)
    worst = np.abs(shifted_errors(levels, calibration, periods, bits, leak1, leak2, shifts, caps.a2)).max(axis=1)
    exact = float(worst[SHIFTS_LSB.index(0.0)])
    return GainRow(gain_db, leak1, leak2, exact, float(np.mean(worst <= limit_lsb)), float(np.median(worst)),
                   float(np.percentile(worst, 95)))


def gain_table(caps, input_f, levels, calibration, periods, bits, limit_lsb, gains_db=GAINS_DB):
    check_ntf(caps)
    return [gain_row(caps, input_f, gain, levels, calibration, periods, bits, limit_lsb) for gain in (None, *gains_db)]


def least_gain(rows, share_min):
    """Least tabulated gain from which the share of offsets within the limit stays at or above
    share_min at every greater gain, or None where the greatest gain misses it."""
    share_min = fraction(share_min, "the yield")
    finite = sorted((row for row in rows if row.gain_db is not None), key=lambda row: row.gain_db)
    if not finite:
        raise HandError("no gain in the table")
    needed = None
    for row in reversed(finite):
        if not spec.is_number(row.share) or not 0 <= row.share <= 1:
            raise HandError(f"the share at {row.gain_db:g} dB is not a fraction: {row.share!r}")
        if row.share < share_min:
            break
        needed = row.gain_db
    return needed


# swing

@dataclass(frozen=True)
class Swing:
    name: str
    first_low: float
    first_high: float
    second_low: float
    second_high: float

    def scaled(self, volts):
        return Swing(self.name, self.first_low * volts, self.first_high * volts, self.second_low * volts,
                     self.second_high * volts)

    def mirrored(self):
        """The same conversion with the other first bit, or with both integrators' sense turned."""
        return Swing(self.name, -self.first_high, -self.first_low, -self.second_high, -self.second_low)

    def placed(self, side):
        """Turned where needed so that the second integrator's larger excursion lies on side
        (-1 below the rest level, +1 above)."""
        if isinstance(side, bool) or side not in LARGER_SIDES:
            raise HandError(f"the larger swing lies below (-1) or above (+1) the rest level, not {side!r}")
        above = self.second_high >= -self.second_low
        return self if above == (side > 0) else self.mirrored()

    @property
    def low(self):
        return min(self.first_low, self.second_low)

    @property
    def high(self):
        return max(self.first_high, self.second_high)


def states(level, periods, a2=NTF_A2):
    _, first, second = conversion(level, periods, a2)
    return Swing(f"{level:g}", float(first.min()), float(first.max()), float(second.min()), float(second.max()))


def offset_span(bits):
    """The largest offset of SHIFTS_LSB as a fraction of the span."""
    return max(abs(shift) for shift in SHIFTS_LSB) / (1 << bits)


def worst(swings, name):
    if not swings:
        raise HandError("no conversion to take the worst swing of")
    return Swing(name, min(item.first_low for item in swings), max(item.first_high for item in swings),
                 min(item.second_low for item in swings), max(item.second_high for item in swings))


CLAIMED = "claimed range"
WIDENED = "claimed range and offsets"


def swing(caps, span_v, levels, periods, offset=0.0, ends=(0.02, 0.98), points=DENSE_POINTS):
    """Outputs of both integrators in volts from their rest level, with the first bit at 0: each
    level, the worst over the claimed range, the worst over it widened by offset (a fraction of the
    span) at each end, and the span's ends."""
    span_v = positive(span_v, "the reference span")
    check_ntf(caps)
    if not levels:
        raise HandError("no input to take the swing at")
    if not spec.is_number(offset) or not 0 <= offset < 0.5:
        raise HandError(f"the offset must be a fraction of the span from 0 to 0.5, not {offset!r}")
    volts = caps.a1 * span_v
    rows = [states(fraction(level, "an input"), periods, caps.a2).scaled(volts) for level in levels]
    for name, widen in ((CLAIMED, 0.0), (WIDENED, offset)):
        low, high = fraction(min(levels) - widen, "a widened input"), fraction(max(levels) + widen, "a widened input")
        dense = np.linspace(low, high, points)
        rows.append(worst([states(level, periods, caps.a2) for level in dense], name).scaled(volts))
    rows += [states(fraction(level, "an end"), periods, caps.a2).scaled(volts) for level in ends]
    return rows


def row_named(rows, name):
    for row in rows:
        if row.name == name:
            return row
    raise HandError(f"the swing has no row {name!r}")


def margins(row, low_v, high_v):
    """Room left under the gain-holding range, below and above the rest level (negative outside)."""
    if not all(spec.is_number(value) and math.isfinite(value) for value in (low_v, high_v)):
        raise HandError(f"the range where the gain holds must be two numbers, not {low_v!r} and {high_v!r}")
    if not low_v < 0 < high_v:
        raise HandError(f"the range where the gain holds must straddle the rest level, not {low_v:g} to {high_v:g} V")
    return row.low - low_v, high_v - row.high


def larger_side(sizing):
    """Where the design puts the second integrator's larger excursion: -1 below the rest level, +1 above."""
    table = sizing.get("loop")
    if not isinstance(table, dict) or "larger_swing" not in table:
        raise HandError("design/sizing.toml has no size loop.larger_swing")
    side = table["larger_swing"]
    if isinstance(side, bool) or side not in LARGER_SIDES:
        raise HandError(f"loop.larger_swing must be -1 (below the rest level) or 1 (above), not {side!r}")
    return int(side)


def tightest(rooms):
    """The least room of (corner, below, above) rows, as (room, corner, side)."""
    if not rooms:
        raise HandError("no corner to take the room at")
    found = []
    for corner, below, above in rooms:
        for side, room in (("below", below), ("above", above)):
            if not spec.is_number(room) or not math.isfinite(room):
                raise HandError(f"the room {side} the rest level at {corner} is not a number: {room!r}")
            found.append((room, corner, side))
    return min(found)


# settling

def allowance(bits, step_fraction):
    """Error per period, as a fraction of the first integrator's largest step, that moves the
    conversion by 1 LSB. The decimator's weights sum to one once normalised, so an error of e of
    the span in every period moves the result by e, and the largest step is step_fraction of the
    span times a1."""
    step_fraction = fraction(step_fraction, "the largest step")
    if step_fraction == 0:
        raise HandError("the largest step must be above zero")
    return 1 / ((1 << bits) * step_fraction)


def asymmetry(delta, levels, calibration, bits):
    """Worst error in LSB after calibration where a rising step settles delta (a fraction) further
    than a falling one. The loop then balances p (1 - u)(1 - e_fall) against (1 - p) u (1 - e_rise),
    so the density bends by about u (1 - u) delta, and calibration takes out only its line."""
    if not spec.is_number(delta) or not math.isfinite(delta) or abs(delta) >= 1:
        raise HandError(f"the difference of the settling errors must be a fraction under 1, not {delta!r}")
    def bend(level):
        rise = 1 - delta
        return level * rise / (level * rise + (1 - level)) - level

    return max(abs(value) for value in calibrated(bend, levels, calibration)) * (1 << bits)


def tail(fraction_left, periods, first_peak, bits):
    """Error in LSB where each step leaves fraction_left of itself to the next period.

    A tail filters the first integrator's input by 1 - t + t z^-1, whose gain at DC is one, so over
    a conversion only the last step's share is missing: t times the first state over the sum of
    the weights.
    """
    return abs(fraction_left) * abs(first_peak) / weights(periods).sum() * (1 << bits)


# kT/C

def temperature_k(temp_c):
    if not spec.is_number(temp_c) or not math.isfinite(temp_c) or temp_c < -273.15:
        raise HandError(f"a temperature in C, not {temp_c!r}")
    return temp_c + 273.15


def sampled_noise(caps, temp_c, periods):
    """Input-referred rms of kT/C after decimation, in volts, and the rms of one period.

    C11 takes kT/C when it samples and again when it is discharged into the summing node, and the
    reference capacitor does the same, which is referred to the input through C11.
    """
    energy = spec.BOLTZMANN * temperature_k(temp_c)
    period = math.sqrt(2 * energy / caps.c11 * (1 + caps.cref / caps.c11))
    return period * math.sqrt(noise_weighting(periods)), period


def least_c11(span_v, bits, budget_lsb, temp_c, periods, cref_ratio):
    """Least C11 whose sampled noise stays within budget_lsb rms."""
    if not spec.is_number(cref_ratio) or not math.isfinite(cref_ratio) or cref_ratio < 0:
        raise HandError(f"the reference capacitor's share of C11 must be zero or more, not {cref_ratio!r}")
    lsb = positive(span_v, "the reference span") / (1 << bits)
    allowed = positive(budget_lsb, "the noise budget") * lsb
    energy = spec.BOLTZMANN * temperature_k(temp_c)
    return 2 * energy * (1 + cref_ratio) * noise_weighting(periods) / allowed ** 2


# the reference ladder (design review D9)

@dataclass(frozen=True)
class Ladder:
    current_a: float
    total_ohm: float
    taps: dict

    def tap(self, name):
        if name not in self.taps:
            raise HandError(f"the ladder has no tap {name}")
        return self.taps[name]


def ladder(vdd, ratios, current_a):
    """Thevenin resistance of each tap of a ladder from VDD to VSS that draws current_a."""
    vdd = positive(vdd, "VDD")
    total = vdd / positive(current_a, "the ladder current")
    taps = {}
    for name, ratio in ratios.items():
        if not spec.is_number(ratio) or not 0 < ratio < 1:
            raise HandError(f"tap {name} must sit between the rails, not at {ratio!r} VDD")
        taps[name] = total * ratio * (1 - ratio)
    return Ladder(current_a, total, taps)


def s_curve(level, c11, fs_hz, top_ohm, bottom_ohm):
    """Error in span of the estimate of a converter whose C11 is discharged onto VREFP or VREFN by the bit.

    VREFP then gives C11 (VREFP - VIN) in the periods of a one and VREFN gives C11 (VIN - VREFN) in
    the periods of a zero, so each tap sags by its resistance times the mean current, and the loop
    balances against the sagged levels. With equal taps this is -k p (1 - p)(1 - 2 p), k = R fs C11.
    """
    level = fraction(level, "an input")
    return fs_hz * c11 * level * (1 - level) * (level * top_ohm - (1 - level) * bottom_ohm)


def s_curve_loop(level, periods, k_top, k_bottom, rounds=6):
    """The same error from the loop itself, with the taps sagged by the mean charge of the
    conversion before, repeated until the bit density settles."""
    if rounds < 1:
        raise HandError("the loop needs at least one round")
    density = level
    sag_top = sag_bottom = 0.0
    for _ in range(rounds):
        sag_top = k_top * density * (1 - level)
        sag_bottom = k_bottom * (1 - density) * level
        # a one feeds back VREFP less its sag, a zero VREFN plus its sag, both in span
        x1 = x2 = 0.0
        bit = 0
        bits = np.empty(periods)
        for period in range(periods):
            x2 += NTF_A2 * x1
            feedback = (1 - sag_top) if bit else sag_bottom
            x1 += level - feedback
            bits[period] = bit
            bit = 1 if x1 + x2 > 0 else 0
        density = float(bits.mean())
    ideal = decimate(conversion(level, periods)[0])
    return (decimate(bits) - ideal) / weights(periods).sum()


def calibrated(function, levels, calibration):
    """Values of function at levels less the line through its values at the calibration inputs."""
    low, high = calibration
    if low == high:
        raise HandError(f"the calibration needs two different inputs, not {calibration!r}")
    at_low, at_high = function(low), function(high)
    return [function(level) - (at_low + (level - low) * (at_high - at_low) / (high - low)) for level in levels]


def residue(cref, fs_hz, tap_ohm, error_v, span_v):
    """Tap error in span once each tap's charge per period is fixed: only the summing node's own
    error, the output over A, still changes the charge that the reference capacitor takes back."""
    return tap_ohm * fs_hz * cref * positive(error_v, "the summing node's error") / positive(span_v, "the span")


# the report of arctrim hand

def ladder_of(sizing, vdd):
    table = sizing.get("ladder")
    if not isinstance(table, dict) or "current_ua" not in table:
        raise HandError("design/sizing.toml has no size ladder.current_ua")
    bias = sizing.get("bias", {})
    ratios = {}
    for name in ("vrefp", "vcm", "vrefn"):
        key = f"{name}_ratio"
        if key not in bias:
            raise HandError(f"design/sizing.toml has no size bias.{key}")
        ratios[name] = bias[key]
    if not ratios["vrefn"] < ratios["vcm"] < ratios["vrefp"]:
        raise HandError(f"the taps must lie in the order VREFN < VCM < VREFP, not {ratios}")
    return ladder(vdd, ratios, positive(table["current_ua"], "ladder.current_ua") * 1e-6), ratios


def gain_lines(rows, needed, limits):
    lines = [f"| gain dB | leak of the first integrator % | of the second % | worst at the nine inputs LSB "
             f"| share of offsets within {limits.error_lsb:g} LSB | median over offsets LSB | 95th percentile LSB |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        gain = "no leak" if row.gain_db is None else f"{row.gain_db:g}"
        lines.append(f"| {gain} | {row.leak1 * 100:.2f} | {row.leak2 * 100:.2f} | {row.exact:.2f} | {row.share:.3f} "
                     f"| {row.median:.2f} | {row.p95:.2f} |")
    lines.append(needed_line(needed, limits))
    return lines


def needed_line(needed, limits):
    if needed is None:
        return f"least gain for the yield: none of the tabulated gains keeps {limits.share:g} of the offsets within " \
               f"{limits.error_lsb:g} LSB"
    return f"least gain for the yield: {needed:g} dB ({limits.share:g} of the offsets within {limits.error_lsb:g} LSB " \
           f"from there up)"


def swing_lines(rows, title):
    lines = [f"{title}", "| input | first integrator low V | high V | second integrator low V | high V |",
             "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.name} | {row.first_low:+.3f} | {row.first_high:+.3f} | {row.second_low:+.3f} "
                     f"| {row.second_high:+.3f} |")
    return lines


def inv2(operating_point, where):
    """INV2's input capacitance to AC ground and its input-to-output overlap, from the op."""
    def both(quantity):
        total = 0.0
        for side in ("p", "n"):
            value = operating_point.get(f"settle_{quantity}_{side}")
            if not spec.is_number(value) or not math.isfinite(value) or value < 0:
                raise HandError(f"{where}: figure settle_{quantity}_{side} is missing or garbled ({value!r})")
            total += value
        return total

    return both("cgg") + both("cgso"), both("cgdo")


@dataclass(frozen=True)
class Amplifier:
    name: str
    input_f: float
    bridge_f: float
    ranges: list
    settling: list


def operating_point(records, where):
    typical = next((record for record in records if record.corner == "tt_27"), None)
    if typical is None:
        raise HandError(f"the settle run of {where} has no tt_27 corner to read INV2's capacitances from")
    return inv2(typical.operating_point or {}, f"settle of {where} at tt_27")


def room_rows(found_ranges, placed):
    """(corner, below, above) of the worst swing against each corner's gain range."""
    rows = []
    for found in found_ranges:
        rows.append((found.corner, *margins(placed, found.low_v - found.rest_v, found.high_v - found.rest_v)))
    return rows


def hand(run=None, extracted=False, root=ROOT, candidates=()):
    """Prints the hand equations of the integrators next to the runs that check them, and fails
    where a judged figure misses its aim."""
    run = run or run_name("hand")
    limits = spec.load_limits(Path(root, "signoff/idsm.limits.toml"))
    inputs = spec.load_inputs(Path(root, "specs/idsm.toml"))
    sizing = netlist.load_design(root)
    caps = capacitors(sizing)
    check_ntf(caps)
    side = larger_side(sizing)
    wanted = yield_limits(limits)
    vdd = inputs.supply.vdd
    periods = inputs.clock.osr
    bits = inputs.converter.bits
    fs_hz = inputs.clock.fs_hz
    levels = inputs.converter.inputs
    calibration = inputs.converter.calibration
    gain_min = limits.spec("amp_gain").min
    taps, ratios = ladder_of(sizing, vdd)
    span = (ratios["vrefp"] - ratios["vrefn"]) * vdd
    lsb = span / (1 << bits)
    others = [(name, variant.load(name, root)[1], variant.inputs_for(name, inputs, root)) for name in candidates]
    units, plate_um2, footprint_um2 = mim_area(sizing)
    failures = []

    # inputs that would otherwise fail only after the runs
    if extracted:
        settle.check_extractable(root)
    shifted_errors(levels, calibration, periods, bits)

    # the runs
    schematic = settle.settle(run=f"{run}-settle", root=root)
    layout = settle.settle(run=f"{run}-settle-extracted", extracted=True, root=root) if extracted else []
    ranges = settle.swing(run=f"{run}-swing", root=root)
    noise = settle.kt_c(run=f"{run}-ktc", root=root)
    input_f, bridge_f = operating_point(schematic, "the committed sbamp")
    amplifiers = [Amplifier("committed", input_f, bridge_f, ranges, schematic)]
    for name, other, own in others:
        records = settle.settle(("tt_27",), run=f"{run}-{name}-settle", root=root, sizing=other, inputs=own)
        amplifiers.append(Amplifier(name, *operating_point(records, name),
                                    settle.swing(run=f"{run}-{name}-swing", root=root, sizing=other, inputs=own),
                                    records))

    print(f"{run}: hand equations of the integrators, {periods} periods, {bits} bits, span {span:.3f} V "
          f"(LSB {lsb * 1e3:.3f} mV)")
    print()
    print("capacitors, one cap_mim_m3_1 unit of "
          f"{sizing['capbank']['unit_w']:g} x {sizing['capbank']['unit_l']:g} um = {caps.unit * 1e15:.2f} fF")
    for name in NAMES:
        print(f"{name} = {sizing['capbank'][name + '_units']} units, {getattr(caps, name) * 1e15:.1f} fF")
    print(f"total = {units} units, {caps.total * 1e15:.1f} fF, a1 = C11/C12 = {caps.a1:.3f}, a2 = C21/C22 = {caps.a2:.3f}")
    print(f"MiM plates {plate_um2:.0f} um2, {footprint_um2:.0f} um2 at the kit generator's array pitch of "
          f"{MIM_PITCH_UM[0]:g} x {MIM_PITCH_UM[1]:g} um")
    for amplifier in amplifiers:
        print(f"INV2 of the {amplifier.name} sbamp at tt_27: input capacitance (cgg + cgso) "
              f"{amplifier.input_f * 1e15:.1f} fF, input-to-output overlap (cgdo) {amplifier.bridge_f * 1e15:.1f} fF")

    # gain
    print()
    print("gain that the yield needs: error after two-point calibration at the nine inputs, integrators leaking "
          "through C11, the reference capacitor and INV2's input, with every input moved by each of "
          f"{len(SHIFTS_LSB)} offsets from {min(SHIFTS_LSB):g} to {max(SHIFTS_LSB):g} LSB; the yield is the share of "
          f"offsets within the conversion_error row's {wanted.error_lsb:g} LSB against mismatch_yield's {wanted.share:g}")
    least = {}
    for amplifier in amplifiers:
        print()
        print(f"{amplifier.name} sbamp, INV2 {amplifier.input_f * 1e15:.1f} fF, committed capacitors")
        rows = gain_table(caps, amplifier.input_f, levels, calibration, periods, bits, wanted.error_lsb)
        least[amplifier.name, caps.units()] = least_gain(rows, wanted.share)
        for line in gain_lines(rows, least[amplifier.name, caps.units()], wanted):
            print(line)
        bridged = replace(caps, c12=caps.c12 + amplifier.bridge_f, c22=caps.c22 + amplifier.bridge_f)
        # the overlap moves a2 off 1/2, which gain_table would refuse
        rows = [gain_row(bridged, amplifier.input_f, gain, levels, calibration, periods, bits, wanted.error_lsb)
                for gain in GAINS_DB]
        print(f"with INV2's overlap on C12 and C22 (a2 = {bridged.a2:.3f}): "
              + needed_line(least_gain(rows, wanted.share), wanted))
    print()
    print("| sbamp | INV2 input fF | C12, C21, C22 units | least gain for the yield dB |")
    print("|---|---|---|---|")
    for amplifier in amplifiers:
        for compared in dict.fromkeys((*COMPARED_UNITS, caps.units())):
            if (amplifier.name, compared) not in least:
                rows = gain_table(caps.with_units(*compared), amplifier.input_f, levels, calibration, periods, bits,
                                  wanted.error_lsb)
                least[amplifier.name, compared] = least_gain(rows, wanted.share)
            needed = least[amplifier.name, compared]
            committed = " (committed)" if compared == caps.units() else ""
            print(f"| {amplifier.name} | {amplifier.input_f * 1e15:.1f} | {', '.join(map(str, compared))}{committed} "
                  f"| {'none' if needed is None else f'{needed:g}'} |")

    # swing
    print()
    offset = offset_span(bits)
    nominal = swing(caps, span, levels, periods, offset)
    halved = swing(caps.halved_c12(), span, levels, periods, offset)
    for title, found in (("swing from the rest level with the first bit at 0, committed capacitors", nominal),
                         ("swing with C12 halved", halved)):
        for line in swing_lines(found, title):
            print(line)
    claimed = row_named(nominal, CLAIMED)
    widened, widened_half = row_named(nominal, WIDENED), row_named(halved, WIDENED)
    print(f"the design places the second integrator's larger excursion {LARGER_SIDES[side]} the rest level "
          f"(loop.larger_swing = {side}); the rooms below take the worst over the {WIDENED}, "
          f"{max(SHIFTS_LSB):g} LSB at each end")
    for amplifier in amplifiers:
        print()
        print(f"room to the edges where the {amplifier.name} sbamp's gain holds {gain_min:g} dB, in mV")
        print("| corner | rest V | greatest gain dB | gain holds from V | to V "
              "| larger side below: room below | above | larger side above: room below | above "
              f"| C12 halved, larger side {LARGER_SIDES[side]}: room below | above |")
        print("|---|---|---|---|---|---|---|---|---|---|---|")
        placed = {choice: room_rows(amplifier.ranges, widened.placed(choice)) for choice in LARGER_SIDES}
        halves = room_rows(amplifier.ranges, widened_half.placed(side))
        for found, below, above, half in zip(amplifier.ranges, placed[-1], placed[1], halves):
            print(f"| {found.corner} | {found.rest_v:.3f} | {found.gain_db:.2f} | {found.low_v - found.rest_v:+.3f} "
                  f"| {found.high_v - found.rest_v:+.3f} | {below[1] * 1e3:.0f} | {below[2] * 1e3:.0f} "
                  f"| {above[1] * 1e3:.0f} | {above[2] * 1e3:.0f} | {half[1] * 1e3:.0f} | {half[2] * 1e3:.0f} |")
        for choice in LARGER_SIDES:
            room, corner, where = tightest(placed[choice])
            verdict = ""
            if choice == side:
                verdict = ", met" if room >= SWING_ROOM_V else ", MISSED"
                if room < SWING_ROOM_V:
                    failures.append(f"the {amplifier.name} sbamp leaves {room * 1e3:.0f} mV of room {where} the rest "
                                    f"level at {corner}, under {SWING_ROOM_V * 1e3:.0f} mV")
            committed = " (committed)" if choice == side else ""
            print(f"least room with the larger side {LARGER_SIDES[choice]}{committed}: {room * 1e3:.0f} mV {where} "
                  f"the rest level at {corner}, aim {SWING_ROOM_V * 1e3:.0f} mV{verdict}")
        room, corner, where = tightest(halves)
        print(f"with C12 halved: {room * 1e3:.0f} mV {where} the rest level at {corner} "
              f"({'inside' if room >= 0 else 'outside'} the range)")

    # settling
    print()
    step_fraction = benches.SETTLE_STEP
    first_peak = max(abs(claimed.first_low), abs(claimed.first_high)) / (caps.a1 * span)
    sources = settle.held(run=f"{run}-held", root=root)
    hands = {}
    for record in schematic:
        hands[record.corner] = settle.hand_tau(record.operating_point, record.capacitors_f)
    pairs = {}
    for record in [*schematic, *layout, *sources]:
        pairs.setdefault((record.cell, record.corner), {})[record.edge] = record
    for (cell, corner), pair in pairs.items():
        if set(pair) != set(settle.EDGES):
            raise HandError(f"the settle run at {corner} ({cell}) lacks an edge")
        if corner not in hands:
            raise HandError(f"no schematic settle run at {corner} to take the hand time constant from")

    print(f"settling budget: an error of {allowance(bits, step_fraction) * 100:.3f}% of the largest step "
          f"({step_fraction:g} of the span times a1) in every period moves the result by 1 LSB")
    print("| cell | corner | edge | at half period % | at one period % | final short of C11/C12 % | tail LSB "
          "| rise against fall LSB |")
    print("|---|---|---|---|---|---|---|---|")
    for record in [*schematic, *layout]:
        pair = pairs[record.cell, record.corner]
        delta = (pair["rise"].half_pct - pair["fall"].half_pct) / 100
        print(f"| {record.cell} | {record.corner} | {record.edge} | {record.half_pct:+.3f} | {record.period_pct:+.3f} "
              f"| {record.final_pct:+.2f} | {tail(record.period_pct / 100, periods, first_peak, bits):.3f} "
              f"| {asymmetry(delta, levels, calibration, bits):.2f} |")

    # fit against the hand model
    print()
    print(f"fit of the output from {settle.FIT_START:g} times the 63% timing after each edge, against the hand "
          "model's fast mode")
    print("| cell | corner | edge | 63% timing ns | fit from ns | fast tau ns | spread % | tail tau ns "
          "| tail share % | rms residual % | hand tau ns | hand tail ns | fit/hand |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    misses = []
    found = {"schematic": ([], []), "held": ([], [])}
    for record in [*schematic, *layout]:
        fit = record.fit
        estimate = hands[record.corner]
        ratio, within = settle.tau_ratio(fit.fast_ns, estimate)
        verdict = ""
        if record.cell == "schematic":
            verdict = " within" if within else " OUTSIDE"
            found["schematic"][0].append(ratio)
            found["schematic"][1].append(fit.spread)
            if not within:
                misses.append(f"{record.corner} {record.edge} fit/hand {ratio:.3f}")
        slow = "none" if fit.slow_ns is None else f"{fit.slow_ns:.1f}"
        print(f"| {record.cell} | {record.corner} | {record.edge} | {record.tau_ns:.2f} | {fit.start_ns:.2f} "
              f"| {fit.fast_ns:.3f} | {fit.spread * 100:.2f} | {slow} | {fit.tail_share * 100:+.2f} "
              f"| {fit.residual * 100:.4f} | {estimate['tau_ns']:.3f} | {estimate['tail_tau_ns']:.1f} "
              f"| {ratio:.3f}{verdict} |")
    print(f"fit over hand bound on the schematic: {settle.TAU_BOUND[0]:g} to {settle.TAU_BOUND[1]:g}, "
          f"this run gives {'%g to %g' % settle.bound_from(*found['schematic'])}")
    # A candidate's fit is printed against its own hand model, unjudged, because the bound was
    # taken from the committed amplifier.
    for amplifier in amplifiers[1:]:
        for record in amplifier.settling:
            fit = record.fit
            estimate = settle.hand_tau(record.operating_point, record.capacitors_f)
            ratio, _ = settle.tau_ratio(fit.fast_ns, estimate)
            slow = "none" if fit.slow_ns is None else f"{fit.slow_ns:.1f}"
            print(f"{amplifier.name} at {record.corner}, {record.edge}: 63% timing {record.tau_ns:.2f} ns, fast tau "
                  f"{fit.fast_ns:.3f} ns, tail tau {slow} ns with {fit.tail_share * 100:+.2f}% of the move, rms "
                  f"residual {fit.residual * 100:.4f}%, hand tau {estimate['tau_ns']:.3f} ns, fit/hand {ratio:.3f}, "
                  f"error at one half period {record.half_pct:+.3f}%")

    # the held diagnostic
    print()
    print("INV2's devices on VSP and VSN held by ideal sources (settle_held), against the single pole")
    print("| corner | edge | VSP V | VSN V | fitted tau ns | rms residual % | held hand tau ns | fit/held hand "
          "| settle fit/held fit |")
    print("|---|---|---|---|---|---|---|---|---|")
    for record in sources:
        estimate = settle.held_tau(record.operating_point, record.capacitors_f)
        ratio, within = settle.tau_ratio(record.fit.fast_ns, estimate, settle.HELD_BOUND)
        found["held"][0].append(ratio)
        found["held"][1].append(record.fit.spread)
        if not within:
            misses.append(f"{record.corner} {record.edge} held fit/hand {ratio:.3f}")
        free = pairs["schematic", record.corner][record.edge].fit.fast_ns
        print(f"| {record.corner} | {record.edge} | {record.operating_point['settle_vsp_v']:.4f} "
              f"| {record.operating_point['settle_vsn_v']:.4f} | {record.fit.fast_ns:.3f} "
              f"| {record.fit.residual * 100:.4f} | {estimate['tau_ns']:.3f} "
              f"| {ratio:.3f}{' within' if within else ' OUTSIDE'} | {free / record.fit.fast_ns:.2f} |")
    print(f"held fit over held hand bound: {settle.HELD_BOUND[0]:g} to {settle.HELD_BOUND[1]:g}, "
          f"this run gives {'%g to %g' % settle.bound_from(*found['held'])}")

    for corner, estimate in hands.items():
        print(f"hand at {corner}: gm {estimate['gm_us']:.1f} uS, {estimate['degenerated_gm_us']:.1f} uS at DC with "
              f"VSP and VSN loaded, which carry {estimate['c_vsp_ff']:.0f} and {estimate['c_vsn_ff']:.0f} fF; "
              f"C_in {estimate['c_in_ff']:.1f} fF, C_f {estimate['c_f_ff']:.1f} fF, C_s {estimate['c_s_ff']:.1f} fF, "
              f"C_t {estimate['c_t_ff']:.1f} fF, C_L (C21) {estimate['c_load_ff']:.1f} fF, beta "
              f"{estimate['beta']:.3f}, C_out {estimate['c_out_ff']:.1f} fF; held tau "
              f"{estimate['held_tau_ns']:.3f} ns, tail {estimate['tail_tau_ns']:.1f} ns; naive tau "
              f"{estimate['naive_tau_ns']:.2f} ns (UGF "
              f"{estimate['naive_ugf_mhz']:.0f} MHz, beta0 {estimate['naive_beta']:.3f})")
    failures += [f"settling outside its bound at {miss}" for miss in misses]

    # kT/C
    print()
    hot = max(corner.temp for corner in limits.corners)
    budget = limits.spec("input_noise").max / math.sqrt(2)
    total, one = sampled_noise(caps, hot, periods)
    print(f"kT/C at {hot:g} C: {one * 1e6:.1f} uV rms a period, {total * 1e6:.1f} uV rms after decimation "
          f"({noise_weighting(periods):.5f} of the power), {total / lsb:.3f} LSB")
    print(f"least C11 for half the input_noise row's power ({budget:.3f} LSB rms): "
          f"{least_c11(span, bits, budget, hot, periods, caps.cref / caps.c11) * 1e15:.1f} fF")
    print(f"noise cross-check at {noise['corner']}: .noise {noise['noise_uv']:.1f} uV rms, sqrt(kT/C) "
          f"{noise['kt_c_uv']:.1f} uV rms with C11 measured at {noise['capacitance_ff']:.2f} fF, ratio "
          f"{noise['ratio']:.3f}, {'within' if noise['within'] else 'OUTSIDE'} {settle.KTC_BOUND:.0%}")
    if not noise["within"]:
        failures.append(f"the .noise run at {noise['corner']} is {noise['ratio']:.3f} of sqrt(kT/C), outside "
                        f"{settle.KTC_BOUND:.0%}")

    # ladder
    print()
    first_error = max(abs(claimed.first_low), abs(claimed.first_high)) / (10 ** (gain_min / 20))
    print(f"ladder: {taps.current_a * 1e6:g} uA from {vdd:g} V, {taps.total_ohm / 1e3:.0f} kOhm in all")
    for name in ("vrefp", "vcm", "vrefn"):
        print(f"tap {name} at {ratios[name]:g} VDD = {ratios[name] * vdd:.3f} V, {taps.tap(name) / 1e3:.0f} kOhm")
    top, bottom = taps.tap("vrefp"), taps.tap("vrefn")
    print("| input | S-shaped error, closed form LSB | by the loop LSB | after calibration LSB |")
    print("|---|---|---|---|")
    closed = calibrated(lambda level: s_curve(level, caps.c11, fs_hz, top, bottom), levels, calibration)
    for level, after in zip(levels, closed):
        loop = s_curve_loop(level, periods, top * fs_hz * caps.c11, bottom * fs_hz * caps.c11)
        print(f"| {level:g} | {s_curve(level, caps.c11, fs_hz, top, bottom) * (1 << bits):+.2f} "
              f"| {loop * (1 << bits):+.2f} | {after * (1 << bits):+.2f} |")
    print(f"equal taps of {top / 1e3:.0f} kOhm: k = R fs C11 = {top * fs_hz * caps.c11:.4f}, "
          f"peak {top * fs_hz * caps.c11 * S_CURVE_PEAK * (1 << bits):.1f} LSB")
    print(f"residue with a fixed charge a period: summing node error {first_error * 1e3:.2f} mV at {gain_min:g} dB, "
          f"{residue(caps.cref, fs_hz, top, first_error, span) * (1 << bits):.3f} LSB on VREFP")
    sampled = (max(levels) - min(levels)) * span
    print(f"VCM, were C11 to sample through sbamp's reset switch: {taps.tap('vcm') * fs_hz * caps.c11 * sampled * 1e3:.1f} mV "
          f"over the claimed range")

    if failures:
        raise HandError("; ".join(failures))
