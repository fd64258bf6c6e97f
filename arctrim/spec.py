"""The locked limits and the modulator's own inputs, read as they stand, and the numbers derived from them."""

import dataclasses
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from arctrim import ROOT

BOLTZMANN = 1.380649e-23

LIMITS = ROOT / "signoff/idsm.limits.toml"
INPUTS = ROOT / "specs/idsm.toml"
CROSSINGS = ROOT / "signoff/crossings.toml"


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Spec:
    name: str
    figure: str
    cell: str | None = None
    min: float | None = None
    max: float | None = None
    unit: str | None = None
    stretch: bool = False
    samples: int | None = None
    statistic: str | None = None
    corners: tuple[str, ...] | None = None
    at: dict | None = None
    about: str | None = None
    reason: str | None = None

    @property
    def bench(self):
        return self.figure.split(".")[0]


@dataclass(frozen=True)
class Limits:
    kind: str
    kit: str
    corners: tuple[Corner, ...]
    specs: tuple[Spec, ...]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"no corner {name}")

    def spec(self, name):
        for spec in self.specs:
            if spec.name == name:
                return spec
        raise KeyError(f"no spec row {name}")


@dataclass(frozen=True)
class Clock:
    fs_hz: float
    osr: int


@dataclass(frozen=True)
class Supply:
    vdd: float


@dataclass(frozen=True)
class Amplifier:
    load_f: float
    trim_target_ua: float
    trim_temp: float
    trim_vdd: float


@dataclass(frozen=True)
class Converter:
    bits: int
    inputs: tuple[float, ...]
    calibration: tuple[float, ...]


@dataclass(frozen=True)
class Guard:
    amp_gain_db: float
    amp_ugf_fraction: float
    supply_current_ua: float
    area_fraction: float


@dataclass(frozen=True)
class Inputs:
    clock: Clock
    supply: Supply
    amplifier: Amplifier
    converter: Converter
    guard: Guard


def label(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def read_toml(path):
    path = Path(path)
    try:
        with path.open("rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise SpecError(f"{label(path)}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{label(path)}: not valid TOML ({error})") from None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_finite(value):
    return is_number(value) and math.isfinite(value)


def figure(figures, name, error=SpecError):
    """One printed figure as a float, or error naming it as missing or garbled."""
    value = figures.get(name)
    if value is None:
        raise error(f"figure {name} is missing")
    if not is_number(value) or not math.isfinite(value):
        raise error(f"figure {name} is garbled: {value!r}")
    return float(value)


def convert(value, kind, where, key):
    def garbled(wanted):
        return SpecError(f"{where}: key '{key}' must be {wanted}, not {value!r}")

    if kind in (float, float | None):
        if not is_finite(value):
            raise garbled("a number")
        return float(value)
    if kind in (int, int | None):
        if not isinstance(value, int) or isinstance(value, bool):
            raise garbled("an integer")
        return value
    if kind in (str, str | None):
        if not isinstance(value, str) or not value:
            raise garbled("a string")
        return value
    if kind is bool:
        if not isinstance(value, bool):
            raise garbled("true or false")
        return value
    if kind == tuple[float, ...]:
        if not isinstance(value, list) or not value or not all(map(is_finite, value)):
            raise garbled("a list of numbers")
        return tuple(float(item) for item in value)
    if kind == tuple[str, ...] | None:
        if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
            raise garbled("a list of names")
        return tuple(value)
    if kind == dict | None:
        if not isinstance(value, dict) or not value:
            raise garbled("a table of numbers or lists of numbers")
        points = {}
        for name, entry in value.items():
            entry = entry if isinstance(entry, list) else [entry]
            if not entry or not all(map(is_finite, entry)):
                raise garbled("a table of numbers or lists of numbers")
            points[name] = tuple(float(item) for item in entry)
        return points
    raise TypeError(f"no reader for {kind}")


def build(cls, table, where, strict=True):
    """A dataclass from a TOML table; keys it has no field for are an error only where strict."""
    if not isinstance(table, dict):
        raise SpecError(f"{where}: must be a table, not {table!r}")
    fields = {field.name: field for field in dataclasses.fields(cls)}
    unknown = set(table) - set(fields)
    if strict and unknown:
        raise SpecError(f"{where}: unknown key '{sorted(unknown)[0]}'")
    values = {}
    for name, field in fields.items():
        if name in table:
            values[name] = convert(table[name], field.type, where, name)
        elif field.default is dataclasses.MISSING:
            raise SpecError(f"{where}: missing key '{name}'")
    return cls(**values)


def read_corners(tables, file):
    corners = []
    for index, table in enumerate(tables):
        name = table.get("name", index) if isinstance(table, dict) else index
        corners.append(build(Corner, table, f"{file}: corner {name}", strict=False))
    return tuple(corners)


def load_limits(path=LIMITS):
    """Reads the corners and rows as they stand. Their meaning is signoff's to check."""
    text = read_toml(path)
    file = label(path)

    for key in ("kind", "kit", "corner", "spec"):
        if key not in text:
            raise SpecError(f"{file}: missing key '{key}'")
    for key in ("kind", "kit"):
        if not isinstance(text[key], str):
            raise SpecError(f"{file}: key '{key}' must be a string, not {text[key]!r}")
    for key in ("corner", "spec"):
        if not isinstance(text[key], list):
            raise SpecError(f"{file}: key '{key}' must be an array of tables ([[{key}]])")

    corners = read_corners(text["corner"], file)
    specs = []
    for index, table in enumerate(text["spec"]):
        name = table.get("name", index) if isinstance(table, dict) else index
        specs.append(build(Spec, table, f"{file}: spec {name}", strict=False))
    return Limits(text["kind"], text["kit"], tuple(corners), tuple(specs))


def load_crossings(path=CROSSINGS):
    """The crossings of the specification's ranges, as corners, which benches run outside CI."""
    text = read_toml(path)
    file = label(path)
    if not isinstance(text.get("corner"), list) or not text["corner"]:
        raise SpecError(f"{file}: no crossings, where an array of tables [[corner]] was expected")
    return read_corners(text["corner"], file)


def load_inputs(path=INPUTS):
    text = read_toml(path)
    file = label(path)
    tables = {field.name: field.type for field in dataclasses.fields(Inputs)}

    unknown = set(text) - set(tables)
    if unknown:
        raise SpecError(f"{file}: unknown table '{sorted(unknown)[0]}'")
    values = {}
    for name, cls in tables.items():
        if name not in text:
            raise SpecError(f"{file}: missing table '{name}'")
        values[name] = build(cls, text[name], f"{file}: [{name}]")
    inputs = Inputs(**values)
    check_inputs(inputs, file)
    return inputs


def check_inputs(inputs, file):
    """What every step needs of the inputs, so that each refuses the same file before it simulates."""
    def refuse(key, wanted, value):
        raise SpecError(f"{file}: key '{key}' must be {wanted}, not {value!r}")

    for key in ("clock.fs_hz", "supply.vdd", "amplifier.load_f", "amplifier.trim_target_ua", "amplifier.trim_vdd"):
        table, name = key.split(".")
        value = getattr(getattr(inputs, table), name)
        if value <= 0:
            refuse(key, "above zero", value)
    if inputs.clock.osr < 1:
        refuse("clock.osr", "a whole number of at least 1", inputs.clock.osr)
    if inputs.converter.bits < 1:
        refuse("converter.bits", "a whole number of at least 1", inputs.converter.bits)
    for key in ("inputs", "calibration"):
        levels = getattr(inputs.converter, key)
        if not all(0 < level < 1 for level in levels):
            refuse(f"converter.{key}", "fractions of the span between 0 and 1", list(levels))
        if len(set(levels)) != len(levels):
            refuse(f"converter.{key}", "different fractions", list(levels))
    calibration = inputs.converter.calibration
    if len(calibration) != 2 or calibration[0] > calibration[1]:
        refuse("converter.calibration", "two fractions, the lower first", list(calibration))
    for field in dataclasses.fields(Guard):
        value = getattr(inputs.guard, field.name)
        if value < 0:
            refuse(f"guard.{field.name}", "zero or more", value)


# derived numbers

def number(value, name):
    if not is_number(value) or not math.isfinite(value):
        raise SpecError(f"{name} must be a number, not {value!r}")
    return float(value)


def positive(value, name):
    value = number(value, name)
    if value <= 0:
        raise SpecError(f"{name} must be above zero, not {value:g}")
    return value


def bandwidth(fs_hz, osr):
    fs_hz = positive(fs_hz, "fs")
    if not is_number(osr) or not float(osr).is_integer() or osr < 1:
        raise SpecError(f"OSR must be a whole number of at least 1, not {osr!r}")
    return fs_hz / (2 * osr)


def power(current_a, vdd):
    return positive(current_a, "supply current") * positive(vdd, "VDD")


def enob(sndr_db):
    sndr_db = number(sndr_db, "SNDR")
    if sndr_db < 1.76:
        raise SpecError(f"SNDR of {sndr_db:g} dB is under 1.76 dB and would give a negative ENOB")
    return (sndr_db - 1.76) / 6.02


def walden_fom(power_w, enob_bits, bandwidth_hz):
    """Energy per conversion step in J. Give it the unrounded ENOB, since 0.05 bit moves it by 3.5%."""
    enob_bits = number(enob_bits, "ENOB")
    if enob_bits < 0:
        raise SpecError(f"ENOB must not be negative, not {enob_bits:g}")
    return positive(power_w, "power") / (2**enob_bits * 2 * positive(bandwidth_hz, "bandwidth"))


def fom_area(fom_j, area_mm2):
    return positive(fom_j, "FOM") * positive(area_mm2, "area")


@dataclass(frozen=True)
class Derived:
    bandwidth_hz: float
    output_rate_hz: float
    current_middle_a: float
    power_w: float
    power_min_w: float
    power_max_w: float
    enob_bits: float
    fom_min_j: float
    fom_max_j: float
    fom_area_min_j_mm2: float
    fom_area_max_j_mm2: float


def bound(limits, name, side):
    """A row's min or max as it stands. Whether min lies below max is signoff validate's to check."""
    try:
        row = limits.spec(name)
    except KeyError as error:
        raise SpecError(f"limits: {error.args[0]}") from None
    value = getattr(row, side)
    if value is None:
        raise SpecError(f"limits: spec {name} has no {side}")
    return value


def derived(inputs, limits):
    """What the clock, the supply and the locked rows allow, not a measurement.

    The FOM spans the supply_current window and takes the least SNDR of the stretch row
    sndr_behavioural, since no bench measures the power or the SNDR yet.
    """
    low = bound(limits, "supply_current", "min") * 1e-6
    high = bound(limits, "supply_current", "max") * 1e-6
    middle = (low + high) / 2

    clock, vdd = inputs.clock, inputs.supply.vdd
    signal_band = bandwidth(clock.fs_hz, clock.osr)
    bits = enob(bound(limits, "sndr_behavioural", "min"))
    area_mm2 = bound(limits, "area", "max") * 1e-6
    fom_min = walden_fom(power(low, vdd), bits, signal_band)
    fom_max = walden_fom(power(high, vdd), bits, signal_band)

    return Derived(
        bandwidth_hz=signal_band,
        output_rate_hz=clock.fs_hz / clock.osr,
        current_middle_a=middle,
        power_w=power(middle, vdd),
        power_min_w=power(low, vdd),
        power_max_w=power(high, vdd),
        enob_bits=bits,
        fom_min_j=fom_min,
        fom_max_j=fom_max,
        fom_area_min_j_mm2=fom_area(fom_min, area_mm2),
        fom_area_max_j_mm2=fom_area(fom_max, area_mm2),
    )
