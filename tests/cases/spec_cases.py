"""Specifications just past and just inside each limit"""

from __future__ import annotations

import copy
import json
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "specs" / "cccta.toml"
DELETE = object()

TARGET_KEYS = ("rx_kohm", "gm_ma_v", "vdd", "ref", "bits")
UNIT_KEYS = ("mirror_w", "mirror_l", "switch_w", "switch_l")


def both(table: str, width: float) -> dict:
    return {f"{table}.mirror_w": width, f"{table}.switch_w": width}


# Array keys that the design holds now, refused in a specification
HELD = ("unit_current_ua", "output_v", "base_fraction")
HELD_PAST = [
    *[(f"ia_{key}", {f"trim_ia.{key}": value}, rf"\[trim_ia\] {key}: the design holds these now")
      for key, value in zip(HELD, (0.2785, 0.685, 1.0))],
    *[(f"ib_{key}", {f"trim_ib.{key}": value}, rf"\[trim_ib\] {key}: the design holds these now")
      for key, value in zip(HELD, (0.511, 0.694, 0.625))],
    ("ib_old_spec", {"trim_ib.base_fraction": 0.625, "trim_ib.unit_current_ua": 0.511, "trim_ib.output_v": 0.694},
     r"\[trim_ib\] unit_current_ua, output_v, base_fraction: the design holds these now \(build/design.toml, "
     r"written by `make size`\)"),
]


# Name, edits of the default specification ("table" or "table.key"), and the words the refusal must hold
PAST = [
    # Tables
    ("unknown_table", {"sizing": {"bits": 5}}, r"holds only \[target\], \[trim_ia\] and \[trim_ib\], not \[sizing\]"),
    ("top_level_key", {"name": "cccta"}, r"holds only \[target\], \[trim_ia\] and \[trim_ib\], not \[name\]"),
    ("no_target", {"target": DELETE}, r"no \[target\] table"),
    ("target_not_table", {"target": 3}, r"\[target\] must be a table"),
    ("no_trim_ia", {"trim_ia": DELETE}, r"no \[trim_ia\] table"),
    ("trim_ib_not_table", {"trim_ib": "p"}, r"\[trim_ib\] must be a table"),

    # Targets
    ("target_unknown_key", {"target.rx_ohm": 2.6}, r"\[target\] has unknown keys: rx_ohm"),
    *[(f"target_no_{key}", {f"target.{key}": DELETE}, rf"\[target\] lacks {key}") for key in TARGET_KEYS],
    ("bits_0", {"target.bits": 0}, r"\[target\] bits must lie between 1 and 5, not 0"),
    ("bits_6", {"target.bits": 6}, r"\[target\] bits must lie between 1 and 5, not 6"),
    ("bits_fraction", {"target.bits": 2.5}, r"\[target\] bits must be a whole number"),
    ("bits_text", {"target.bits": "5"}, r"\[target\] bits must be a whole number"),
    ("bits_true", {"target.bits": True}, r"\[target\] bits must be a whole number"),
    *[(f"{key}_zero", {f"target.{key}": 0}, rf"\[target\] {key} must be a positive number")
      for key in ("rx_kohm", "gm_ma_v", "source_cap_pf", "vdd", "ref")],
    ("rx_kohm_negative", {"target.rx_kohm": -2.6}, r"\[target\] rx_kohm must be a positive number"),
    ("rx_kohm_inf", {"target.rx_kohm": math.inf}, r"\[target\] rx_kohm must be a positive number"),
    ("gm_ma_v_nan", {"target.gm_ma_v": math.nan}, r"\[target\] gm_ma_v must be a positive number"),
    ("source_cap_pf_text", {"target.source_cap_pf": "2.0"}, r"\[target\] source_cap_pf must be a positive number"),
    ("vdd_above", {"target.vdd": 1.81}, r"\[target\] vdd must be 1.8 V"),
    ("vdd_below", {"target.vdd": 1.79}, r"\[target\] vdd must be 1.8 V"),
    ("vdd_3v3", {"target.vdd": 3.3}, r"\[target\] vdd must be 1.8 V"),
    ("ref_below", {"target.ref": 0.495}, r"\[target\] ref must lie from 0.5 to 1.3 V, not 0.495"),
    ("ref_above", {"target.ref": 1.305}, r"\[target\] ref must lie from 0.5 to 1.3 V, not 1.305"),
    ("ref_text", {"target.ref": "1.0"}, r"\[target\] ref must be a positive number"),
    ("ref_nan", {"target.ref": math.nan}, r"\[target\] ref must be a positive number"),
    ("ibias_0.249", {"target.ibias_ua": 0.249}, r"\[target\] ibias_ua must be a number from 0.25 to 10 uA, not 0.249"),
    ("ibias_10.01", {"target.ibias_ua": 10.01}, r"\[target\] ibias_ua must be a number from 0.25 to 10 uA, not 10.01"),
    ("ibias_0", {"target.ibias_ua": 0}, r"\[target\] ibias_ua must be a number from 0.25 to 10 uA, not 0"),
    ("ibias_negative", {"target.ibias_ua": -1.0}, r"\[target\] ibias_ua must be a number from 0.25 to 10 uA"),
    ("ibias_text", {"target.ibias_ua": "1.0"}, r"\[target\] ibias_ua must be a number from 0.25 to 10 uA, not '1.0'"),
    ("ibias_true", {"target.ibias_ua": True}, r"\[target\] ibias_ua must be a number from 0.25 to 10 uA, not True"),
    ("ibias_nan", {"target.ibias_ua": math.nan}, r"\[target\] ibias_ua must be a number from 0.25 to 10 uA, not nan"),

    # Polarity of each table
    ("ia_no_polarity", {"trim_ia.polarity": DELETE}, r"\[trim_ia\] lacks polarity"),
    ("ib_no_polarity", {"trim_ib.polarity": DELETE}, r"\[trim_ib\] lacks polarity"),
    ("ia_polarity_p", {"trim_ia.polarity": "p"}, r"\[trim_ia\] polarity must be 'n'"),
    ("ib_polarity_n", {"trim_ib.polarity": "n"}, r"\[trim_ib\] polarity must be 'p'"),
    ("ia_polarity_upper", {"trim_ia.polarity": "N"}, r"\[trim_ia\] polarity must be 'n'"),
    ("ib_polarity_number", {"trim_ib.polarity": 1}, r"\[trim_ib\] polarity must be 'p'"),

    # Keys of the array tables
    ("ia_unknown_key", {"trim_ia.mirror_width": 1.0}, r"\[trim_ia\] has unknown keys: mirror_width"),
    ("ia_inverter", {"trim_ia.inverter_l": 0.15}, r"\[trim_ia\] inverter_l: the nfet array has no inverters"),
    *[(f"ia_no_{key}", {f"trim_ia.{key}": DELETE}, rf"\[trim_ia\] lacks {key}") for key in UNIT_KEYS],
    ("ib_no_switch_l", {"trim_ib.switch_l": DELETE}, r"\[trim_ib\] lacks switch_l"),

    # Unit width: the drawing's least diffusion, the device's least width and the upper bound
    ("ia_width_0.5", both("trim_ia", 0.5), r"\[trim_ia\] mirror_w = 0.5 um is below 0.8 um"),
    ("ia_width_0.795", both("trim_ia", 0.795), r"\[trim_ia\] mirror_w = 0.795 um is below 0.8 um"),
    ("ib_width_0.795", both("trim_ib", 0.795), r"\[trim_ib\] mirror_w = 0.795 um is below 0.8 um"),
    ("ia_width_0.415", both("trim_ia", 0.415), r"\[trim_ia\] mirror_w = 0.415 um is outside 0.42..100 um"),
    ("ib_width_100.005", both("trim_ib", 100.005), r"\[trim_ib\] mirror_w = 100.005 um is outside"),
    ("ia_width_off_grid", both("trim_ia", 1.001), r"\[trim_ia\] mirror_w = 1.001 um is off the 5 nm grid"),
    ("ia_switch_wider", {"trim_ia.switch_w": 1.005}, r"\[trim_ia\] mirror_w and switch_w must be equal"),
    ("ia_mirror_wider", {"trim_ia.mirror_w": 1.005}, r"\[trim_ia\] mirror_w and switch_w must be equal"),
    ("ib_width_text", both("trim_ib", "1.0"), r"\[trim_ib\] mirror_w must be a number in um"),

    # Unit lengths: the grid, the device's least length and the upper bound
    ("ia_mirror_l_4.001", {"trim_ia.mirror_l": 4.001}, r"\[trim_ia\] mirror_l = 4.001 um is off the 5 nm grid"),
    ("ia_mirror_l_4.0004", {"trim_ia.mirror_l": 4.0004}, r"\[trim_ia\] mirror_l = 4.0004 um is off the 5 nm grid"),
    ("ib_switch_l_off_grid", {"trim_ib.switch_l": 0.152}, r"\[trim_ib\] switch_l = 0.152 um is off the 5 nm grid"),
    ("ia_mirror_l_0.145", {"trim_ia.mirror_l": 0.145}, r"\[trim_ia\] mirror_l = 0.145 um is outside 0.15..100 um"),
    ("ib_switch_l_0.145", {"trim_ib.switch_l": 0.145}, r"\[trim_ib\] switch_l = 0.145 um is outside 0.15..100 um"),
    ("ia_mirror_l_100.005", {"trim_ia.mirror_l": 100.005}, r"\[trim_ia\] mirror_l = 100.005 um is outside"),
    ("ib_switch_l_true", {"trim_ib.switch_l": True}, r"\[trim_ib\] switch_l must be a number in um"),

    # Inverter: a gate that centres on the grid, and the device limits
    ("ib_inverter_l_0.155", {"trim_ib.inverter_l": 0.155}, r"\[trim_ib\] inverter_l = 0.155 um must be a multiple of 10 nm"),
    ("ib_inverter_l_off_grid", {"trim_ib.inverter_l": 0.1525}, r"\[trim_ib\] inverter_l = 0.1525 um is off the 5 nm grid"),
    ("ib_inverter_l_0.14", {"trim_ib.inverter_l": 0.14}, r"\[trim_ib\] inverter_l = 0.14 um is outside 0.15..100 um"),
    ("ib_inverter_l_100.01", {"trim_ib.inverter_l": 100.01}, r"\[trim_ib\] inverter_l = 100.01 um is outside"),
    ("ib_inverter_nfet_w_0.415", {"trim_ib.inverter_nfet_w": 0.415},
     r"\[trim_ib\] inverter_nfet_w = 0.415 um is outside 0.42..100 um"),
    ("ib_inverter_pfet_w_0.415", {"trim_ib.inverter_pfet_w": 0.415},
     r"\[trim_ib\] inverter_pfet_w = 0.415 um is outside 0.42..100 um"),
    ("ib_inverter_pfet_w_100.005", {"trim_ib.inverter_pfet_w": 100.005}, r"\[trim_ib\] inverter_pfet_w = 100.005 um is outside"),
    ("ib_inverter_pfet_w_off_grid", {"trim_ib.inverter_pfet_w": 0.843},
     r"\[trim_ib\] inverter_pfet_w = 0.843 um is off the 5 nm grid"),

    # Unit counts
    ("ia_reference_0", {"trim_ia.reference_units": 0}, r"\[trim_ia\] reference_units must lie between 2 and 64"),
    ("ib_reference_66", {"trim_ib.reference_units": 66}, r"\[trim_ib\] reference_units must lie between 2 and 64"),
    ("ia_reference_odd", {"trim_ia.reference_units": 3}, r"\[trim_ia\] reference_units must be even"),
    ("ib_reference_fraction", {"trim_ib.reference_units": 4.0}, r"\[trim_ib\] reference_units must be a whole number"),

    # Keys that the design holds now
    *HELD_PAST,
]

# Specifications and design edits that only the placement refuses, because no grid keeps every
# unit within LU.2 of the tap ring; the compiler checks them, arrays_from_spec does not
MANY_UNITS = {"trim.ia.reference_units": 64, "trim.ia.base": 128}
PAST_REACH = [
    ("ia_reach_1.04", both("trim_ia", 1.04), MANY_UNITS,
     r"\[trim_ia\] mirror_w = 1.04 um, .* no grid keeps every diffusion within 15 um of the tap ring \(LU.2\)"),
]

# Name, edits of the specification and of the test design, and the cells to compile from them
INSIDE = [
    ("ia_reach_1.035", both("trim_ia", 1.035), MANY_UNITS, ["trim_ia_b5"]),
    ("ia_width_1.04_narrowed", both("trim_ia", 1.04), {}, ["trim_ia_b5"]),
    ("default", {}, {}, ["trim_ia_b1", "trim_ib_b1"]),
    ("no_source_cap_pf", {"target.source_cap_pf": DELETE}, {}, ["trim_ia_b1"]),
    ("no_ibias_ua", {"target.ibias_ua": DELETE}, {}, ["trim_ia_b1"]),
    ("ibias_0.25", {"target.ibias_ua": 0.25}, {}, ["trim_ia_b1"]),
    ("ibias_10", {"target.ibias_ua": 10}, {}, ["trim_ib_b1"]),
    ("ref_0.5", {"target.ref": 0.5}, {}, ["trim_ia_b1"]),
    ("ref_1.3", {"target.ref": 1.3}, {}, ["trim_ib_b1"]),
    ("bits_1", {"target.bits": 1}, {"trim.ia.bits": 1, "trim.ia.base": 2, "trim.ib.bits": 1, "trim.ib.base": 2},
     ["trim_ia_b1"]),
    ("rx_kohm_small", {"target.rx_kohm": 0.001}, {}, ["trim_ia_b1"]),
    ("ia_width_0.8", both("trim_ia", 0.8), {}, ["trim_ia_b1", "trim_ia_b5"]),
    ("ib_width_0.8", both("trim_ib", 0.8), {}, ["trim_ib_b1", "trim_ib_b5"]),
    ("ia_width_0.805", both("trim_ia", 0.805), {}, ["trim_ia_b1"]),
    ("ia_width_100", both("trim_ia", 100), {}, ["trim_ia_b1"]),
    ("ia_lengths_0.15", {"trim_ia.mirror_l": 0.15, "trim_ia.switch_l": 0.15}, {}, ["trim_ia_b1", "trim_ia_b5"]),
    ("ib_lengths_0.155", {"trim_ib.mirror_l": 0.155, "trim_ib.switch_l": 0.155}, {}, ["trim_ib_b1", "trim_ib_b5"]),
    ("ia_mirror_l_4.005", {"trim_ia.mirror_l": 4.005}, {}, ["trim_ia_b1"]),
    ("ib_lengths_100", {"trim_ib.mirror_l": 100, "trim_ib.switch_l": 100}, {}, ["trim_ib_b1"]),
    ("ib_inverter_l_0.16", {"trim_ib.inverter_l": 0.16}, {}, ["trim_ib_b1", "trim_ib_b5"]),
    ("ib_inverter_l_100", {"trim_ib.inverter_l": 100}, {}, ["trim_ib_b1"]),
    ("ib_inverter_w_0.42", {"trim_ib.inverter_nfet_w": 0.42, "trim_ib.inverter_pfet_w": 0.42}, {}, ["trim_ib_b1"]),
    ("ib_inverter_w_0.425", {"trim_ib.inverter_nfet_w": 0.425, "trim_ib.inverter_pfet_w": 0.425}, {}, ["trim_ib_b1"]),
    ("ib_inverter_w_100", {"trim_ib.inverter_nfet_w": 100, "trim_ib.inverter_pfet_w": 100}, {}, ["trim_ib_b1"]),
    ("ib_inverter_nfet_w_0.6_l_0.2", {"trim_ib.inverter_nfet_w": 0.6, "trim_ib.inverter_l": 0.2}, {}, ["trim_ib_b1"]),
    ("ib_inverter_w_14.455", {"trim_ib.inverter_nfet_w": 14.455, "trim_ib.inverter_pfet_w": 14.455},
     {}, ["trim_ib_b1", "trim_ib_b5"]),
    ("ia_reference_2_base_8", {}, {"trim.ia.reference_units": 2, "trim.ia.base": 8}, ["trim_ia_b1", "trim_ia_b5"]),
    ("ib_reference_64_base_128", {}, {"trim.ib.reference_units": 64, "trim.ib.base": 128}, ["trim_ib_b5"]),
]


def edited(edits: dict) -> dict:
    """The default specification with edits applied."""
    spec = copy.deepcopy(tomllib.loads(DEFAULT.read_text()))
    for where, value in edits.items():
        table, _, key = where.partition(".")
        holder, name = (spec[table], key) if key else (spec, table)
        if value is DELETE:
            del holder[name]
        else:
            holder[name] = value
    return spec


def _value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float) and not math.isfinite(value):
        return "nan" if math.isnan(value) else ("inf" if value > 0 else "-inf")
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(value)


def toml_text(spec: dict) -> str:
    """TOML of a specification whose tables hold only plain values."""
    lines = [f"{key} = {_value(value)}" for key, value in spec.items() if not isinstance(value, dict)]
    for name, table in spec.items():
        if isinstance(table, dict):
            lines += ["", f"[{name}]"] + [f"{key} = {_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def write(path: Path, edits: dict) -> Path:
    path.write_text(toml_text(edited(edits)))
    return path
