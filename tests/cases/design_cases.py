"""Designs just past and just inside what the compile and the dac deck accept"""

from __future__ import annotations

import copy
import math
import tomllib
from pathlib import Path

from spec_cases import DELETE, _value

HERE = Path(__file__).resolve().parent
DEFAULT = HERE / "design.toml"
BASE_14 = HERE / "design_base14.toml"
TRIM_KEYS = ("bits", "base", "reference_units")


def both(key: str, value) -> dict:
    return {f"trim.ia.{key}": value, f"trim.ib.{key}": value}


# Name, edits of the test design ("table.key" at any depth), and the words the compile's refusal must hold
PAST = [
    # Tables
    ("no_trim", {"trim": DELETE}, r"the design has no \[trim\] table; run `make size`"),
    ("no_trim_ia", {"trim.ia": DELETE}, r"the design has no \[trim.ia\] table"),
    ("no_trim_ib", {"trim.ib": DELETE}, r"the design has no \[trim.ib\] table"),
    ("trim_not_table", {"trim": 5}, r"the design's \[trim\] must be a table"),
    ("trim_ib_not_table", {"trim.ib": "p"}, r"the design's \[trim.ib\] must be a table"),

    # Keys of each array
    *[(f"ia_no_{key}", {f"trim.ia.{key}": DELETE}, rf"the design's \[trim.ia\] lacks {key}") for key in TRIM_KEYS],
    *[(f"ib_no_{key}", {f"trim.ib.{key}": DELETE}, rf"the design's \[trim.ib\] lacks {key}") for key in TRIM_KEYS],

    # Base: even, whole and in range
    ("ia_base_15", {"trim.ia.base": 15}, r"the design's \[trim.ia\] base must be even .*, not 15"),
    ("ib_base_17", {"trim.ib.base": 17}, r"the design's \[trim.ib\] base must be even .*, not 17"),
    ("ia_base_0", {"trim.ia.base": 0}, r"the design's \[trim.ia\] base must lie between 2 and 256, not 0"),
    ("ib_base_258", {"trim.ib.base": 258}, r"the design's \[trim.ib\] base must lie between 2 and 256, not 258"),
    ("ia_base_float", {"trim.ia.base": 16.0}, r"the design's \[trim.ia\] base must be a whole number, not 16.0"),
    ("ib_base_text", {"trim.ib.base": "16"}, r"the design's \[trim.ib\] base must be a whole number, not '16'"),
    ("ia_base_true", {"trim.ia.base": True}, r"the design's \[trim.ia\] base must be a whole number, not True"),

    # Reference units and bits
    ("ia_reference_3", {"trim.ia.reference_units": 3}, r"the design's \[trim.ia\] reference_units must be even"),
    ("ib_reference_66", {"trim.ib.reference_units": 66},
     r"the design's \[trim.ib\] reference_units must lie between 2 and 64"),
    ("ia_bits_4", {"trim.ia.bits": 4}, r"the design's \[trim.ia\] is sized for 4 bits and \[target\] bits is 5"),
    ("ib_bits_6", {"trim.ib.bits": 6}, r"the design's \[trim.ib\] bits must lie between 1 and 5, not 6"),
]

# Name, edits, and the base units of each array width from 1 to 5 bits, IA then IB
INSIDE = [
    ("default", {}, [2, 2, 4, 8, 16], [2, 2, 4, 8, 16]),
    ("base_14", {"trim.ia.base": 14}, [2, 2, 4, 8, 14], [2, 2, 4, 8, 16]),
    ("base_2", both("base", 2), [2, 2, 2, 2, 2], [2, 2, 2, 2, 2]),
    ("base_256", {"trim.ib.base": 256}, [2, 2, 4, 8, 16], [16, 32, 64, 128, 256]),
    ("base_20", {"trim.ib.base": 20}, [2, 2, 4, 8, 16], [2, 2, 6, 10, 20]),
    ("base_48", {"trim.ia.base": 48}, [4, 6, 12, 24, 48], [2, 2, 4, 8, 16]),
]

# Bench points that the dac deck refuses
BENCH_PAST = [
    ("no_prediction", {"prediction": DELETE}, r"the design has no \[prediction\] table"),
    ("no_prediction_tt", {"prediction.tt": DELETE}, r"the design has no \[prediction.tt\] table"),
    ("ia_no_pin_v", {"prediction.tt.ia_pin_v": DELETE}, r"the design's \[prediction.tt\] lacks ia_pin_v"),
    ("ib_no_pin_v", {"prediction.tt.ib_pin_v": DELETE}, r"the design's \[prediction.tt\] lacks ib_pin_v"),
    ("ia_pin_v_0", {"prediction.tt.ia_pin_v": 0.0}, r"\[prediction.tt\] ia_pin_v = 0.0 V is outside 0..1.8 V"),
    ("ib_pin_v_negative", {"prediction.tt.ib_pin_v": -0.1}, r"\[prediction.tt\] ib_pin_v = -0.1 V is outside 0..1.8 V"),
    ("ia_pin_v_1.8", {"prediction.tt.ia_pin_v": 1.8}, r"\[prediction.tt\] ia_pin_v = 1.8 V must lie between the rails"),
    ("ib_pin_v_1.801", {"prediction.tt.ib_pin_v": 1.801}, r"\[prediction.tt\] ib_pin_v = 1.801 V is outside 0..1.8 V"),
    ("ia_pin_v_text", {"prediction.tt.ia_pin_v": "0.685"}, r"\[prediction.tt\] ia_pin_v must be a number, not '0.685'"),
    ("ib_pin_v_nan", {"prediction.tt.ib_pin_v": math.nan}, r"\[prediction.tt\] ib_pin_v must be a number, not nan"),
    ("ia_no_lsb", {"trim.ia.lsb_ua": DELETE}, r"the design's \[trim.ia\] lacks lsb_ua"),
    ("ia_lsb_0", {"trim.ia.lsb_ua": 0}, r"\[trim.ia\] lsb_ua = 0 uA is outside 0..100 uA"),
    ("ia_lsb_100.001", {"trim.ia.lsb_ua": 100.001}, r"\[trim.ia\] lsb_ua = 100.001 uA is outside 0..100 uA"),
    ("ia_lsb_true", {"trim.ia.lsb_ua": True}, r"\[trim.ia\] lsb_ua must be a number, not True"),
    ("ib_no_lsb", {"bias.ib_reference_ua": DELETE, "trim.ib.lsb_ua": DELETE}, r"the design's \[trim.ib\] lacks lsb_ua"),
    ("ib_reference_0", {"bias.ib_reference_ua": 0.0}, r"\[bias\] ib_reference_ua = 0.0 uA is outside 0..400 uA"),
    ("ib_reference_400.01", {"bias.ib_reference_ua": 400.01}, r"\[bias\] ib_reference_ua = 400.01 uA is outside 0..400 uA"),
    ("ia_reference_inf", {"bias.ia_reference_ua": math.inf}, r"\[bias\] ia_reference_ua must be a number, not inf"),
    ("ib_bias_not_table", {"bias": 2.0}, r"the design's \[bias\] must be a table, not 2.0"),
]

# Deck lines that follow each edit, every other line as in the deck of the test design
DECK_DEFAULT = {
    "IREFA": "IREFA VDD IBA 1.11405u",
    "IREFB": "IREFB IBB VSS 2.04518u",
    "VOUTA": "VOUTA OUTA 0 0.685075",
    "VOUTB": "VOUTB OUTB 0 0.693599",
}
DECK_EDITS = [
    ("ia_lsb", {"trim.ia.lsb_ua": 0.3}, {"IREFA": "IREFA VDD IBA 1.2u"}),
    ("ia_reference_units", {"trim.ia.reference_units": 8}, {"IREFA": "IREFA VDD IBA 2.2281u"}),
    ("ia_bias_reference", {"bias.ia_reference_ua": 1.125}, {"IREFA": "IREFA VDD IBA 1.125u"}),
    ("ia_bias_over_lsb", {"bias.ia_reference_ua": 1.125, "trim.ia.lsb_ua": 0.3}, {"IREFA": "IREFA VDD IBA 1.125u"}),
    ("ib_lsb_under_bias", {"trim.ib.lsb_ua": 0.6}, {}),
    ("ib_lsb_alone", {"bias.ib_reference_ua": DELETE, "trim.ib.lsb_ua": 0.6}, {"IREFB": "IREFB IBB VSS 2.4u"}),
    ("ib_bias_reference", {"bias.ib_reference_ua": 2.0625}, {"IREFB": "IREFB IBB VSS 2.0625u"}),
    ("ia_pin_v", {"prediction.tt.ia_pin_v": 0.7}, {"VOUTA": "VOUTA OUTA 0 0.7"}),
    ("ib_pin_v", {"prediction.tt.ib_pin_v": 1.1}, {"VOUTB": "VOUTB OUTB 0 1.1"}),
    ("pin_v_inside", {"prediction.tt.ia_pin_v": 0.001, "prediction.tt.ib_pin_v": 1.799},
     {"VOUTA": "VOUTA OUTA 0 0.001", "VOUTB": "VOUTB OUTB 0 1.799"}),
    ("lsb_100", {"bias.ib_reference_ua": DELETE, "trim.ib.lsb_ua": 100}, {"IREFB": "IREFB IBB VSS 400u"}),
]


def edited(edits: dict, path: Path = DEFAULT) -> dict:
    """The test design with edits applied."""
    design = copy.deepcopy(tomllib.loads(path.read_text()))
    for where, value in edits.items():
        *tables, name = where.split(".")
        holder = design
        for table in tables:
            holder = holder.setdefault(table, {})
        if value is DELETE:
            del holder[name]
        else:
            holder[name] = value
    return design


def _tables(prefix: str, table: dict) -> list[str]:
    lines = [f"{key} = {_value(value)}" for key, value in table.items() if not isinstance(value, dict)]
    if prefix and (lines or not any(isinstance(value, dict) for value in table.values())):
        lines = ["", f"[{prefix}]"] + lines
    for name, value in table.items():
        if isinstance(value, dict):
            lines += _tables(f"{prefix}.{name}" if prefix else name, value)
    return lines


def toml_text(design: dict) -> str:
    return "# Test design, written by tests/cases/design_cases.py\n" + "\n".join(_tables("", design)) + "\n"


def write(path: Path, edits: dict) -> Path:
    path.write_text(toml_text(edited(edits)))
    return path
