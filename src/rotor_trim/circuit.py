"""Trim array circuit data"""

from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
ARRAY_NAMES = {"n": "trim_ia", "p": "trim_ib"}
MIN_BITS, MAX_BITS = 1, 5

# Specification tables, each with the polarity of its array
TABLES = {name: polarity for polarity, name in ARRAY_NAMES.items()}
TARGET_KEYS = ("rx_kohm", "gm_ma_v", "vdd", "ref", "bits")
OPTIONAL_TARGET_KEYS = {"source_cap_pf": 2.0, "ibias_ua": 1.0}
REF_RANGE_V = (0.5, 1.3)
IBIAS_RANGE_UA = (0.25, 10.0)
UNIT_KEYS = ("mirror_w", "mirror_l", "switch_w", "switch_l")
INVERTER_KEYS = ("inverter_nfet_w", "inverter_pfet_w", "inverter_l")
MAX_UNIT_CURRENT_UA = 100.0
SUPPLY = 1.8

# Array keys that moved from the specification to the design
DESIGN_HELD = ("unit_current_ua", "output_v", "base_fraction")

# Design tables of each array, by polarity
DESIGN_TRIMS = {"n": "ia", "p": "ib"}
TRIM_KEYS = ("bits", "base", "reference_units")

# Smallest drawn sizes of nfet_01v8 and pfet_01v8 in um
MIN_WIDTH = {"n": 0.42, "p": 0.42}
MIN_LENGTH = 0.15


class CircuitError(ValueError):
    """A request that no trim array can be built from."""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float

    @property
    def model(self) -> str:
        return MODELS[self.polarity]

    @property
    def terminals(self) -> tuple[str, str, str, str]:
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Unit:
    """A mirror device in series with its switch, on one diffusion."""

    name: str
    group: str
    bit: int | None
    mirror: Device
    switch: Device

    @property
    def devices(self) -> tuple[Device, Device]:
        return (self.mirror, self.switch)

    @property
    def output(self) -> str:
        return self.switch.drain

    @property
    def control(self) -> str:
        return self.switch.gate


@dataclass(frozen=True)
class Inverter:
    name: str
    bit: int
    nfet: Device
    pfet: Device

    @property
    def devices(self) -> tuple[Device, Device]:
        return (self.nfet, self.pfet)


@dataclass(frozen=True)
class UnitSize:
    mirror_w: float
    mirror_l: float
    switch_w: float
    switch_l: float
    inverter_nfet_w: float = 0.42
    inverter_pfet_w: float = 0.84
    inverter_l: float = 0.15


@dataclass(frozen=True)
class TrimArray:
    name: str
    polarity: str
    bits: int
    reference_units: int
    base_units: int
    size: UnitSize
    units: tuple[Unit, ...]
    inverters: tuple[Inverter, ...] = ()
    dummies: tuple[Unit, ...] = field(default=())

    @property
    def ports(self) -> tuple[str, ...]:
        return ("VDD", "VSS", "IBIAS", "IOUT") + tuple(f"B{bit}" for bit in range(self.bits))

    @property
    def rail(self) -> str:
        """The supply that the units' sources, bulks and dummies sit on."""
        return "VSS" if self.polarity == "n" else "VDD"

    @property
    def always_on(self) -> str:
        """The switch gate level that keeps a unit on."""
        return "VDD" if self.polarity == "n" else "VSS"

    def group(self, name: str) -> tuple[Unit, ...]:
        return tuple(unit for unit in self.units if unit.group == name)

    def bit_units(self, bit: int) -> tuple[Unit, ...]:
        return tuple(unit for unit in self.units if unit.bit == bit)

    def devices(self) -> list[Device]:
        found = [device for unit in self.units + self.dummies for device in unit.devices]
        found += [device for inverter in self.inverters for device in inverter.devices]
        return found

    def output_units(self, code: int) -> int:
        """Units that drive IOUT at a trim code."""
        if not 0 <= code < 2**self.bits:
            raise CircuitError(f"code {code} is outside 0..{2**self.bits - 1}")
        return self.base_units + code

    def with_dummies(self, count: int) -> TrimArray:
        made = tuple(_dummy(self, index) for index in range(count))
        return TrimArray(self.name, self.polarity, self.bits, self.reference_units, self.base_units,
                         self.size, self.units, self.inverters, made)


def _check_whole(value, what: str, low: int, high: int) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise CircuitError(f"{what} must be a whole number, not {value!r}")
    if not low <= value <= high:
        raise CircuitError(f"{what} must lie between {low} and {high}, not {value}")
    return value


def _check_size(value, what: str, least: float) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CircuitError(f"{what} must be a number in um, not {value!r}")
    if not least <= value <= 100:
        raise CircuitError(f"{what} = {value} um is outside {least}..100 um")
    return float(value)


def _unit(polarity: str, name: str, group: str, bit: int | None, drain: str, control: str,
          size: UnitSize) -> Unit:
    rail = "VSS" if polarity == "n" else "VDD"
    middle = f"{name}_mid"
    mirror = Device(f"{name}_mirror", polarity, middle, "IBIAS", rail, rail, size.mirror_w, size.mirror_l)
    switch = Device(f"{name}_switch", polarity, drain, control, middle, rail, size.switch_w, size.switch_l)
    return Unit(name, group, bit, mirror, switch)


def _dummy(array: TrimArray, index: int) -> Unit:
    rail = array.rail
    name = f"dummy{index}"
    size = array.size
    mirror = Device(f"{name}_mirror", array.polarity, rail, rail, rail, rail, size.mirror_w, size.mirror_l)
    switch = Device(f"{name}_switch", array.polarity, rail, rail, rail, rail, size.switch_w, size.switch_l)
    return Unit(name, "dummy", None, mirror, switch)


def trim_array(polarity: str, bits: int, size: UnitSize, reference_units: int = 4,
               base_units: int | None = None) -> TrimArray:
    """Build the units, devices and nets of one binary-weighted trim array."""
    if polarity not in MODELS:
        raise CircuitError(f"polarity must be 'n' or 'p', not {polarity!r}")
    bits = _check_whole(bits, "bits", MIN_BITS, MAX_BITS)
    reference_units = _check_whole(reference_units, "reference_units", 2, 64)
    base_units = 2**bits if base_units is None else _check_whole(base_units, "base_units", 2, 256)

    # Only bit 0 may take the centre slot of a common-centroid grid, so the other groups pair up
    for what, count in (("reference_units", reference_units), ("base_units", base_units)):
        if count % 2:
            raise CircuitError(f"{what} must be even for a common-centroid placement, not {count}")
    for what in ("mirror_w", "switch_w", "inverter_nfet_w", "inverter_pfet_w"):
        _check_size(getattr(size, what), what, MIN_WIDTH[polarity])
    for what in ("mirror_l", "switch_l", "inverter_l"):
        _check_size(getattr(size, what), what, MIN_LENGTH)
    if size.mirror_w != size.switch_w:
        raise CircuitError("mirror_w and switch_w must be equal, because both share one diffusion")

    # Reference stack, diode-connected across both devices
    units = [_unit(polarity, f"ref{index}", "ref", None, "IBIAS", "VDD" if polarity == "n" else "VSS", size)
             for index in range(reference_units)]

    # Base segment, always on
    on = "VDD" if polarity == "n" else "VSS"
    units += [_unit(polarity, f"base{index}", "base", None, "IOUT", on, size) for index in range(base_units)]

    # Binary-weighted bits; a pfet switch turns on with its gate low, so it takes the inverted bit
    inverters = []
    for bit in range(bits):
        control = f"B{bit}" if polarity == "n" else f"B{bit}_N"
        units += [_unit(polarity, f"b{bit}_{index}", "bit", bit, "IOUT", control, size)
                  for index in range(2**bit)]
        if polarity == "p":
            name = f"inv{bit}"
            nfet = Device(f"{name}_n", "n", f"B{bit}_N", f"B{bit}", "VSS", "VSS",
                          size.inverter_nfet_w, size.inverter_l)
            pfet = Device(f"{name}_p", "p", f"B{bit}_N", f"B{bit}", "VDD", "VDD",
                          size.inverter_pfet_w, size.inverter_l)
            inverters.append(Inverter(name, bit, nfet, pfet))

    name = f"{ARRAY_NAMES[polarity]}_b{bits}"
    return TrimArray(name, polarity, bits, reference_units, base_units, size, tuple(units), tuple(inverters))


def load_spec(path: str | Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"{path}: no such specification file")
    try:
        return tomllib.loads(path.read_bytes().decode("utf-8"))
    except UnicodeDecodeError:
        raise CircuitError(f"{path}: not valid TOML (not UTF-8 text)") from None
    except tomllib.TOMLDecodeError as error:
        raise CircuitError(f"{path}: not valid TOML ({error})") from None


def base_for(bits: int, base: int, sized_bits: int = MAX_BITS) -> int:
    """Base units of a bits-wide array, from the base of the sized_bits-wide one.

    The base is scaled by 2^bits / 2^sized_bits and rounded to an even count of at least 2.
    """
    base = _check_whole(base, "base", 2, 256)
    if base % 2:
        raise CircuitError(f"base must be even for a common-centroid placement, not {base}")
    return max(2, 2 * math.floor(base * 2.0**(bits - sized_bits) / 2 + 0.5))


def _table(spec: dict, name: str) -> dict:
    if name not in spec:
        raise CircuitError(f"the specification has no [{name}] table")
    if not isinstance(spec[name], dict):
        raise CircuitError(f"[{name}] must be a table, not {spec[name]!r}")
    return dict(spec[name])


def check_target(spec: dict) -> dict:
    """The [target] table, every key present and in range."""
    target = _table(spec, "target")
    if unknown := set(target) - set(TARGET_KEYS) - set(OPTIONAL_TARGET_KEYS):
        raise CircuitError(f"[target] has unknown keys: {', '.join(sorted(unknown))}")
    if missing := [key for key in TARGET_KEYS if key not in target]:
        raise CircuitError(f"[target] lacks {', '.join(missing)}")
    _check_whole(target["bits"], "[target] bits", MIN_BITS, MAX_BITS)
    for key, default in OPTIONAL_TARGET_KEYS.items():
        target.setdefault(key, default)
    for key in ("rx_kohm", "gm_ma_v", "source_cap_pf", "vdd", "ref"):
        value = target[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise CircuitError(f"[target] {key} must be a positive number, not {value!r}")
    if target["vdd"] != SUPPLY:
        raise CircuitError(f"[target] vdd must be {SUPPLY} V, the only supply of the design, not {target['vdd']!r}")
    if not REF_RANGE_V[0] <= target["ref"] <= REF_RANGE_V[1]:
        raise CircuitError(f"[target] ref must lie from {REF_RANGE_V[0]:g} to {REF_RANGE_V[1]:g} V, not {target['ref']!r}")
    low, high = IBIAS_RANGE_UA
    ibias = target["ibias_ua"]
    if isinstance(ibias, bool) or not isinstance(ibias, (int, float)) or not low <= ibias <= high:
        raise CircuitError(f"[target] ibias_ua must be a number from {low:g} to {high:g} uA, not {ibias!r}")
    return target


def load_design(path: str | Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise CircuitError(f"no design at {path}; `make size` writes it")
    try:
        return tomllib.loads(path.read_bytes().decode("utf-8"))
    except UnicodeDecodeError:
        raise CircuitError(f"{path}: not a valid design (not UTF-8 text)") from None
    except tomllib.TOMLDecodeError as error:
        raise CircuitError(f"{path}: not a valid design ({error})") from None


def _design_table(design: dict, *names: str) -> dict:
    found = design
    for depth in range(len(names)):
        name = ".".join(names[:depth + 1])
        if not isinstance(found, dict) or names[depth] not in found:
            raise CircuitError(f"the design has no [{name}] table; run `make size` to write it again")
        found = found[names[depth]]
        if not isinstance(found, dict):
            raise CircuitError(f"the design's [{name}] must be a table, not {found!r}")
    return found


def _design_number(table: dict, name: str, key: str, low: float, high: float, unit: str) -> float:
    if key not in table:
        raise CircuitError(f"the design's [{name}] lacks {key}; run `make size` to write it again")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CircuitError(f"the design's [{name}] {key} must be a number, not {value!r}")
    if not low < value <= high:
        raise CircuitError(f"the design's [{name}] {key} = {value} {unit} is outside {low:g}..{high:g} {unit}")
    return float(value)


def design_trim(design: dict, polarity: str) -> dict:
    """Bits, base and reference units of one array's [trim.*] table, checked."""
    name = f"trim.{DESIGN_TRIMS[polarity]}"
    table = _design_table(design, "trim", DESIGN_TRIMS[polarity])
    if missing := [key for key in TRIM_KEYS if key not in table]:
        raise CircuitError(f"the design's [{name}] lacks {', '.join(missing)}; run `make size` to write it again")
    try:
        found = {
            "bits": _check_whole(table["bits"], "bits", MIN_BITS, MAX_BITS),
            "base": _check_whole(table["base"], "base", 2, 256),
            "reference_units": _check_whole(table["reference_units"], "reference_units", 2, 64),
        }
    except CircuitError as error:
        raise CircuitError(f"the design's [{name}] {error}") from None
    for key in ("base", "reference_units"):
        if found[key] % 2:
            raise CircuitError(f"the design's [{name}] {key} must be even for a common-centroid placement, "
                               f"not {found[key]}")
    return found


def bench_point(design: dict, polarity: str) -> tuple[float, float]:
    """Reference current (uA) and IOUT voltage (V) of one array at tt, from the design."""
    key = DESIGN_TRIMS[polarity]
    trim = design_trim(design, polarity)
    units = trim["reference_units"]
    bias = _design_table(design, "bias") if "bias" in design else {}
    if f"{key}_reference_ua" in bias:
        reference = _design_number(bias, "bias", f"{key}_reference_ua", 0, MAX_UNIT_CURRENT_UA * units, "uA")
    else:
        reference = units * _design_number(_design_table(design, "trim", key), f"trim.{key}", "lsb_ua", 0,
                                           MAX_UNIT_CURRENT_UA, "uA")
    pins = _design_table(design, "prediction", "tt")
    volts = _design_number(pins, "prediction.tt", f"{key}_pin_v", 0, SUPPLY, "V")
    if volts == SUPPLY:
        raise CircuitError(f"the design's [prediction.tt] {key}_pin_v = {volts} V must lie between the rails, "
                           f"0 and {SUPPLY} V")
    return reference, volts


def arrays_from_spec(spec: dict, design: dict) -> list[TrimArray]:
    """Every array, 1 to 5 bits of each polarity: unit sizes from the specification, bases from the design."""
    # Import here, because the layout package imports this module
    from .layout.limits import check_drawable

    if unknown := set(spec) - {"target", *TABLES}:
        names = ", ".join(f"[{name}]" for name in sorted(unknown))
        raise CircuitError(f"the specification holds only [target], [trim_ia] and [trim_ib], not {names}")
    bits = check_target(spec)["bits"]

    made = []
    for table, polarity in TABLES.items():
        entry = _table(spec, table)
        if "polarity" not in entry:
            raise CircuitError(f"[{table}] lacks polarity, which must be {polarity!r}")
        if (given := entry.pop("polarity")) != polarity:
            raise CircuitError(f"[{table}] polarity must be {polarity!r} for {MODELS[polarity]} units, "
                               f"not {given!r}")
        if held := [key for key in DESIGN_HELD if key in entry]:
            raise CircuitError(f"[{table}] {', '.join(held)}: the design holds these now (build/design.toml, "
                               f"written by `make size`), so remove them from the specification")

        # The sizing reads reference_units, and the arrays take the count that it wrote to the design
        units = _check_whole(entry.pop("reference_units", 4), f"[{table}] reference_units", 2, 64)
        if units % 2:
            raise CircuitError(f"[{table}] reference_units must be even for a common-centroid placement, not {units}")

        # Size keys, and inverter sizes only where the array has inverters
        if unknown := set(entry) - set(UNIT_KEYS + INVERTER_KEYS):
            raise CircuitError(f"[{table}] has unknown keys: {', '.join(sorted(unknown))}")
        if polarity == "n" and (unused := set(entry) & set(INVERTER_KEYS)):
            raise CircuitError(f"[{table}] {', '.join(sorted(unused))}: the nfet array has no inverters")
        if missing := [key for key in UNIT_KEYS if key not in entry]:
            raise CircuitError(f"[{table}] lacks {', '.join(missing)}")
        size = UnitSize(**entry)

        # Base and reference units of the design, sized for the block's trim width
        trim = design_trim(design, polarity)
        if trim["bits"] != bits:
            raise CircuitError(f"the design's [trim.{DESIGN_TRIMS[polarity]}] is sized for {trim['bits']} bits and "
                               f"[target] bits is {bits}; run `make size` to size the design again")
        try:
            for width in range(MIN_BITS, MAX_BITS + 1):
                made.append(trim_array(polarity, width, size, trim["reference_units"],
                                       base_for(width, trim["base"], trim["bits"])))
        except CircuitError as error:
            raise CircuitError(f"[{table}] {error}") from None
        check_drawable(table, size, inverters=polarity == "p")
    return made
