"""Sizing arithmetic, trim range and the sized design"""

import itertools
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rotor_trim import cli, sizing
from rotor_trim.circuit import CircuitError, load_spec
from rotor_trim.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import spec_cases  # noqa: E402

DESIGN = ROOT / "build" / "design.toml"
BITS = 5
BASE, LSB = 16, 1e-6

# Windows of the specification
RX_WINDOW_KOHM = (2.522, 2.678)
GM_WINDOW_MA_V = (0.9312, 0.9888)
NONLINEARITY_LIMIT_PCT = 1.0
SUPPLY_LIMIT_UA = 300.0


# Trim codes at a given base and LSB

def test_code_window():
    print(f"codes of {BITS} bits: {sizing.code_window(BITS)}")
    assert sizing.code_window(BITS) == (3, 28)


def test_trim_at_and_span():
    trim = sizing.Trim("IA", BITS, BASE, LSB, {}, {})
    print(f"base {BASE}, LSB 1 uA: code 12 gives {trim.at(12) * 1e6:.3f} uA, span {trim.span:.4f}")
    assert trim.at(12) == pytest.approx(28e-6)
    assert trim.span == pytest.approx(47 / 16)


@pytest.mark.parametrize("amps, code", [(19e-6, 3), (44e-6, 28), (18.6e-6, 3), (44.4e-6, 28)])
def test_codes_inside(amps, code):
    codes = sizing.trim_codes("IA", {"tt": 30e-6, "edge": amps}, BITS, BASE, LSB)
    print(f"{amps * 1e6:.1f} uA at base {BASE}, LSB 1 uA: code {codes['edge']}")
    assert codes == {"tt": 14, "edge": code}


@pytest.mark.parametrize("amps, code", [(18e-6, 2), (45e-6, 29), (18.4e-6, 2), (44.6e-6, 29)])
@pytest.mark.parametrize("first", [True, False], ids=["past_first", "past_last"])
def test_codes_past(amps, code, first):
    needed = {"edge": amps, "tt": 30e-6} if first else {"tt": 30e-6, "edge": amps}
    with pytest.raises(SizingError, match=rf"IA: edge needs code {code} \({amps * 1e6:.3f} uA\), outside codes 3 to 28") as refused:
        sizing.trim_codes("IA", needed, BITS, BASE, LSB)
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("needed, lsb, words", [
    ({"tt": math.nan}, LSB, r"IA: tt needs nan, not a positive current"),
    ({"tt": None}, LSB, r"IA: tt needs None, not a positive current"),
    ({"tt": "30e-6"}, LSB, r"IA: tt needs '30e-6', not a positive current"),
    ({"tt": -30e-6}, LSB, r"IA: tt needs -3e-05, not a positive current"),
    ({"tt": 30e-6}, 0.0, r"IA: an LSB of 0.0 A can't set codes"),
    ({"tt": 30e-6}, math.nan, r"IA: an LSB of nan A can't set codes"),
])
def test_codes_garbled(needed, lsb, words):
    with pytest.raises(SizingError, match=words) as refused:
        sizing.trim_codes("IA", needed, BITS, BASE, lsb)
    print(f"refused: {refused.value}")


# Trim range over unequal corners

CORNER_AMPS = {"cold": 6.0e-6, "tt": 7.8e-6, "hot": 10.9e-6}


def orders():
    return [dict(order) for order in itertools.permutations(CORNER_AMPS.items())]


def test_trim_range_orders():
    found = set()
    for needed in orders():
        base, lsb = sizing.trim_range("IA", needed, BITS)
        trim = sizing.make_trim("IA", needed, BITS)
        print(f"order {list(needed)}: base {base}, LSB {lsb * 1e6:.6f} uA, codes {trim.codes}")
        found.add((base, lsb))
        assert (trim.base, trim.lsb) == (base, lsb)
        assert all(3 <= code <= 28 for code in trim.codes.values())
        assert trim.codes["cold"] < trim.codes["tt"] < trim.codes["hot"]

        # Cover the corners widened by the range margin
        assert trim.at(3) <= CORNER_AMPS["cold"] * (1 - sizing.RANGE_MARGIN) * (1 + 1e-9)
        assert trim.at(28) >= CORNER_AMPS["hot"] * (1 + sizing.RANGE_MARGIN) * (1 - 1e-9)
    assert len(found) == 1


def test_trim_range_span():
    # A base of 2 reaches (2 + 28) / (2 + 3) = 6, which the 10 % margins turn into 6 x 0.9 / 1.1
    inside = {"low": 1e-6, "high": 4.8e-6}
    base, lsb = sizing.trim_range("IA", inside, BITS)
    print(f"ratio 4.8: base {base}, LSB {lsb * 1e6:.4f} uA")
    assert base == 2
    for needed in ({"low": 1e-6, "high": 5e-6}, {"high": 5e-6, "low": 1e-6}):
        with pytest.raises(SizingError, match=r"IA: the corners need a span of 6.111 .* more than codes 3 to 28 of 5 bits") as refused:
            sizing.trim_range("IA", needed, BITS)
        print(f"ratio 5, order {list(needed)}: refused: {refused.value}")


@pytest.mark.parametrize("bits, words", [(1, r"IA: 1 bits leave no trim range"), (2, r"IA: 2 bits leave no trim range"),
                                         (3, r"IA: the corners need a span of 1.222 .* codes 3 to 4 of 3 bits")])
def test_trim_range_few_bits(bits, words):
    with pytest.raises(SizingError, match=words) as refused:
        sizing.trim_range("IA", {"tt": 7.8e-6}, bits)
    print(f"{bits} bits: refused: {refused.value}")


@pytest.mark.parametrize("needed, words", [
    (None, r"IA: no corner currents to trim"),
    ({}, r"IA: no corner currents to trim"),
    ({"tt": 7.8e-6, "ss": None}, r"IA: the corner currents must be positive numbers"),
    ({"tt": 7.8e-6, "ss": 0.0}, r"IA: the corner currents must be positive numbers"),
    ({"tt": 7.8e-6, "ss": -7.8e-6}, r"IA: the corner currents must be positive numbers"),
    ({"tt": 7.8e-6, "ss": math.nan}, r"IA: the corner currents must be positive numbers"),
    ({"tt": 7.8e-6, "ss": math.inf}, r"IA: the corner currents must be positive numbers"),
    ({"tt": 7.8e-6, "ss": "7.8e-6"}, r"IA: the corner currents must be positive numbers"),
    ({"tt": 7.8e-6, "ss": True}, r"IA: the corner currents must be positive numbers"),
], ids=["missing", "empty", "none", "zero", "negative", "nan", "inf", "text", "bool"])
def test_trim_range_garbled(needed, words):
    with pytest.raises(SizingError, match=words) as refused:
        sizing.make_trim("IA", needed, BITS)
    print(f"refused: {refused.value}")


# Greatest and least

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 3.0, "c": 2.0}, {"c": 2.0, "b": 3.0, "a": 1.0},
                                    {"b": 3.0, "a": 1.0, "c": 2.0}, {"a": 1.0, "c": 2.0, "b": 3}])
def test_greatest_least(values):
    print(f"{values}: greatest {sizing.greatest(values, 'x')}, least {sizing.least(values, 'x')}")
    assert sizing.greatest(values, "x") == ("b", 3.0)
    assert sizing.least(values, "x") == ("a", 1.0)


@pytest.mark.parametrize("values, words", [
    ({}, r"no margin to compare"),
    (None, r"no margin to compare"),
    ({"a": 1.0, "b": math.nan}, r"margin of b is nan, not a number"),
    ({"a": True, "b": 1.0}, r"margin of a is True, not a number"),
    ({"a": 1.0, "b": "2"}, r"margin of b is '2', not a number"),
    ({"a": None}, r"margin of a is None, not a number"),
])
@pytest.mark.parametrize("pick", [sizing.greatest, sizing.least], ids=["greatest", "least"])
def test_greatest_least_garbled(values, words, pick):
    with pytest.raises(SizingError, match=words) as refused:
        pick(values, "margin")
    print(f"{pick.__name__} of {values}: refused: {refused.value}")


# Nearest x stages when none fits

def x_stage(l_signal: float, l_pfet: float, offset_ua: float, bw_mhz: float) -> dict:
    return {"l_signal": l_signal, "l_pfet": l_pfet, "offset_3sigma_ua": offset_ua, "bw_mhz": bw_mhz}


# Two stages meet the bandwidth (B has less offset), two meet the offset (C has more bandwidth)
X_STAGES = {"A": x_stage(0.5, 0.5, 1.2, 25.0), "B": x_stage(1.0, 0.5, 0.9, 18.0),
            "C": x_stage(2.0, 1.0, 0.7, 14.0), "D": x_stage(3.0, 2.0, 0.5, 9.0)}


def x_names(picked: tuple) -> tuple:
    return tuple(next((name for name, item in X_STAGES.items() if item is stage), None) for stage in picked)


def test_nearest_x_orders():
    for order in itertools.permutations(X_STAGES):
        picked = x_names(sizing.nearest_x([X_STAGES[name] for name in order]))
        print(f"order {''.join(order)}: offset side {picked[0]}, bandwidth side {picked[1]}")
        assert picked == ("C", "B")


@pytest.mark.parametrize("names, picked", [
    ("AB", (None, "B")), ("BA", (None, "B")),
    ("CD", ("C", None)), ("DC", ("C", None)),
    ("A", (None, "A")), ("D", ("D", None)),
])
def test_nearest_x_one_side(names, picked):
    found = x_names(sizing.nearest_x([X_STAGES[name] for name in names]))
    print(f"stages {names}: offset side {found[0]}, bandwidth side {found[1]}")
    assert found == picked


def test_nearest_x_none():
    stages = [x_stage(0.5, 0.5, 0.9, 12.0), x_stage(1.0, 0.5, 1.1, 14.9)]
    print(f"{stages}: {sizing.nearest_x(stages)}")
    assert sizing.nearest_x(stages) == (None, None)


def test_nearest_x_near_targets():
    stages = [x_stage(0.5, 0.5, 0.799, 14.999), x_stage(1.0, 0.5, 0.801, 15.001)]
    picked = sizing.nearest_x(stages)
    print(f"just inside 0.8 uA and just short of 15 MHz, and the reverse: {picked}")
    assert picked == (stages[0], stages[1])


@pytest.mark.parametrize("stages, words", [
    ([], r"no x stage was tried"),
    ([x_stage(0.5, 0.5, math.nan, 20.0)], r"offset_3sigma_ua = nan, not a number"),
    ([x_stage(0.5, 0.5, 0.7, None)], r"bw_mhz = None, not a number"),
    ([x_stage(0.5, 0.5, 0.7, 20.0), {"l_signal": 1.0, "l_pfet": 0.5, "bw_mhz": 20.0}],
     r"offset_3sigma_ua = None, not a number"),
    ([x_stage("0.5", 0.5, 0.7, 20.0)], r"l_signal = '0.5', not a number"),
], ids=["empty", "offset_nan", "bandwidth_none", "offset_missing", "length_text"])
def test_nearest_x_garbled(stages, words):
    with pytest.raises(SizingError, match=words) as refused:
        sizing.nearest_x(stages)
    print(f"refused: {refused.value}")


X_TARGETS = ("no x stage meets both of the sizing's targets, a z offset of 0.8 uA or less at 3 sigma and an "
             "iz/ix bandwidth of 15 MHz or more, which sit inside the specification's 1 uA (offset_z) and "
             "10 MHz (bw_izix); ")
X_BY_OFFSET = ("the stage that meets the offset with the most bandwidth is signal L = 2 um with pfet L = 1 um "
               "(0.70 uA, 14.0 MHz, 6.7 % short of 15 MHz)")
X_BY_BANDWIDTH = ("the stage that meets the bandwidth with the least offset is signal L = 1 um with pfet L = 0.5 um "
                  "(0.90 uA, 18.0 MHz, 12.5 % over 0.8 uA)")


@pytest.mark.parametrize("names, words", [
    ("ABCD", "the two bind together, because every stage that meets one misses the other; "
             + X_BY_OFFSET + "; " + X_BY_BANDWIDTH),
    ("AB", "the offset binds, because no stage meets it; " + X_BY_BANDWIDTH),
    ("CD", "the bandwidth binds, because no stage meets it; " + X_BY_OFFSET),
], ids=["both_sides", "bandwidth_side_only", "offset_side_only"])
def test_x_refusal(names, words):
    found = sizing.x_refusal([X_STAGES[name] for name in reversed(names)])
    print(f"stages {names}: {found}")
    assert found == X_TARGETS + words


def test_x_refusal_neither():
    found = sizing.x_refusal([x_stage(0.5, 0.5, 0.9, 12.0)])
    print(found)
    assert found == X_TARGETS + "no stage meets either target"


# Nonlinearity

SWEEP = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])


def test_nonlinearity_line():
    found = sizing.nonlinearity_pct(SWEEP, 3e-3 * SWEEP + 1e-5)
    print(f"straight line: {found:.3g} %")
    assert found == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale, offset", [(1.0, 0.0), (-1.0, 0.0), (1.0, 5.0)])
def test_nonlinearity_cubic(scale, offset):
    # By hand: the fitted slope of x + 0.01 x^3 is 10.34 / 10, the largest residual 0.024 at x = 1
    out = scale * (SWEEP + 0.01 * SWEEP**3) + offset
    found = sizing.nonlinearity_pct(SWEEP, out)
    print(f"{scale:+g} (x + 0.01 x^3) {offset:+g}: {found:.5f} % against {100 * 0.024 / (1.034 * 2):.5f} % by hand")
    assert found == pytest.approx(100 * 0.024 / 2.068, rel=1e-9)


@pytest.mark.parametrize("vin, out, words", [
    ([-1.0, 1.0], [-1.0, 1.0], r"three or more finite points of equal count"),
    ([-1.0, 0.0, 1.0], [-1.0, 0.0, 1.0, 2.0], r"three or more finite points of equal count"),
    ([-1.0, 0.0, 1.0], [-1.0, math.nan, 1.0], r"three or more finite points of equal count"),
    ([-1.0, 0.0, 1.0], [-1.0, math.inf, 1.0], r"three or more finite points of equal count"),
    ([-1.0, math.nan, 1.0], [-1.0, 0.0, 1.0], r"three or more finite points of equal count"),
    ([-math.inf, 0.0, 1.0], [-1.0, 0.0, 1.0], r"three or more finite points of equal count"),
    (["a", "b", "c"], [-1.0, 0.0, 1.0], r"three or more finite points of equal count"),
    (None, None, r"three or more finite points of equal count"),
    ([1.0, 1.0, 1.0], [-1.0, 0.0, 1.0], r"the input does not move"),
    ([-1.0, 0.0, 1.0], [2.0, 2.0, 2.0], r"the output does not move with the input"),
    ([-1.0, 0.0, 1.0], [0.0, 0.0, 0.0], r"the output does not move with the input"),
    ([1.0, 2.0, 3.0], [1.0, 1.0, 1.0], r"the output does not move with the input"),
    ([[-1.0, 0.0, 1.0]], [[-1.0, 0.0, 1.0]], r"three or more finite points of equal count"),
], ids=["short", "unequal", "nan_out", "inf_out", "nan_in", "inf_in", "text", "none", "flat_in", "flat_out", "zero_out", "flat_out_rounding", "rows"])
def test_nonlinearity_garbled(vin, out, words):
    with pytest.raises(SizingError, match=words) as refused:
        sizing.nonlinearity_pct(vin, out)
    print(f"{vin} -> {out}: refused: {refused.value}")


# Specification at the entry of size

def test_size_missing_spec(tmp_path):
    with pytest.raises(CircuitError, match=r"no such specification file") as refused:
        sizing.size(tmp_path / "absent.toml")
    print(f"refused: {refused.value}")


def test_size_garbled_spec(tmp_path):
    spec = tmp_path / "garbled.toml"
    spec.write_text("[target]\nrx_kohm = = 2.6\n")
    with pytest.raises(CircuitError, match=r"not valid TOML") as refused:
        sizing.size(spec)
    print(f"refused: {refused.value}")


def test_size_missing_ref(tmp_path):
    spec = spec_cases.write(tmp_path / "no_ref.toml", {"target.ref": spec_cases.DELETE})
    with pytest.raises(CircuitError, match=r"\[target\] lacks ref") as refused:
        sizing.size(spec)
    print(f"refused: {refused.value}")


def test_read_target():
    target = sizing.read_target(spec_cases.edited({"target.source_cap_pf": spec_cases.DELETE}))
    print(f"target without source_cap_pf: {target}")
    assert target["source_cap_pf"] == 2.0
    assert target["ref"] == 1.0
    with pytest.raises(CircuitError, match=r"\[target\] lacks ref"):
        sizing.read_target(spec_cases.edited({"target.ref": spec_cases.DELETE}))


def default_target() -> dict:
    return sizing.read_target(load_spec(spec_cases.DEFAULT))


def reach_limit_kohm(target: dict) -> float:
    """Rx at which both signal pairs draw exactly the supply current, by hand from the design gm/IDs."""
    g_pair = target["gm_ma_v"] * 1e-3 / (0.75 * 14.0)
    return 2 / (12.0 * (300e-6 - g_pair)) / 1e3


def test_reach_default():
    target = default_target()
    sizing.check_reach(target)
    print(f"Rx {target['rx_kohm']} kOhm, gm {target['gm_ma_v']} mA/V: within reach")


@pytest.mark.parametrize("edits", [{"rx_kohm": 0.01}, {"gm_ma_v": 100.0}], ids=["rx_10_ohm", "gm_100"])
def test_reach_refused(edits):
    target = {**default_target(), **edits}
    with pytest.raises(SizingError, match=r"out of reach: .* more than the 300 uA supply current") as refused:
        sizing.check_reach(target)
    print(f"Rx {target['rx_kohm']:g} kOhm, gm {target['gm_ma_v']:g} mA/V: refused: {refused.value}")


def test_reach_limit():
    target = default_target()
    limit = reach_limit_kohm(target)
    target["rx_kohm"] = limit * 1.01
    sizing.check_reach(target)
    print(f"Rx {target['rx_kohm']:.4g} kOhm, 1 % above the {limit:.4g} kOhm limit: within reach")
    target["rx_kohm"] = limit * 0.99
    with pytest.raises(SizingError, match=r"out of reach: .* more than the 300 uA supply current") as refused:
        sizing.check_reach(target)
    print(f"Rx {target['rx_kohm']:.4g} kOhm, 1 % below: refused: {refused.value}")


@pytest.mark.parametrize("cap_pf, refused", [(1.49, True), (1.5, False), (6.0, False), (6.01, True)])
def test_reach_source_cap(cap_pf, refused):
    target = {**default_target(), "source_cap_pf": cap_pf}
    if refused:
        with pytest.raises(SizingError, match=r"outside the 1.5 to 6 pF over which the compensation is chosen") as error:
            sizing.check_reach(target)
        print(f"{cap_pf} pF at X: refused: {error.value}")
    else:
        sizing.check_reach(target)
        print(f"{cap_pf} pF at X: within the range")


def test_size_command_out_of_reach(tmp_path, capsys):
    spec = spec_cases.write(tmp_path / "rx_10_ohm.toml", {"target.rx_kohm": 0.01})
    out = tmp_path / "design.toml"
    status = cli.main(["size", "--spec", str(spec), "--out", str(out)])
    printed = capsys.readouterr()
    print(f"rotor-trim size --spec {spec.name}: exit {status}, {printed.err.strip()}")
    assert status == 2
    assert printed.err.startswith("rotor-trim: Rx = 0.01 kOhm and gm = 0.96 mA/V are out of reach")
    assert "300 uA supply current" in printed.err
    assert not out.exists()


# Supply current at tt

SUPPLY_LINES_UA = {"x stage pfet diode and copies": 62.7, "transconductor pfet diodes and copies": 125.6,
                   "IA into the two x-stage followers": 15.6, "IB into the two transconductor followers": 20.6,
                   "IA array output (its pfet diode)": 7.8, "IB array output and its pfet diode": 20.7,
                   "IB array reference": 1.3, "IBIAS": 1.1}


def supply_table(total_ua: float, order=None) -> dict[str, float]:
    """The default design's idd lines, with the transconductor line moved so that the total is total_ua."""
    lines = dict(SUPPLY_LINES_UA)
    lines["transconductor pfet diodes and copies"] += total_ua - sum(lines.values())
    names = order or list(lines)
    table = {name: lines[name] * 1e-6 for name in names}
    table["total"] = sum(table.values())
    return table


@pytest.mark.parametrize("total_ua", [299.9, 255.3])
def test_supply_under_limit(total_ua):
    sizing.check_supply(supply_table(total_ua))
    print(f"{total_ua:g} uA at tt: accepted")


@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
def test_supply_over_limit(reverse):
    order = list(reversed(SUPPLY_LINES_UA)) if reverse else None
    table = supply_table(300.1, order)
    transconductor = table["transconductor pfet diodes and copies"] * 1e6
    with pytest.raises(SizingError) as refused:
        sizing.check_supply(table)
    print(f"300.1 uA at tt, {'reversed' if reverse else 'listed'} order: refused: {refused.value}")
    assert str(refused.value) == (
        "the sized design draws 300.1 uA from the supply at tt, more than the 300 uA that the specification "
        f"allows there; the largest lines are transconductor pfet diodes and copies ({transconductor:.1f} uA), "
        "x stage pfet diode and copies (62.7 uA), IB array output and its pfet diode (20.7 uA)")


@pytest.mark.parametrize("edit, words", [
    ({"total": None}, r"supply current of total is None, not a number"),
    ({"IBIAS": math.nan}, r"supply current of IBIAS is nan, not a number"),
    ({"IBIAS": "1.1e-6"}, r"supply current of IBIAS is '1.1e-6', not a number"),
    ({"total": 250e-6}, r"totals 250.000 uA, but its lines add up to 300.100 uA"),
    ({"total": 400e-6}, r"totals 400.000 uA, but its lines add up to 300.100 uA"),
], ids=["total_none", "line_nan", "line_text", "total_short", "total_long"])
def test_supply_garbled(edit, words):
    table = {**supply_table(300.1), **edit}
    with pytest.raises(SizingError, match=words) as refused:
        sizing.check_supply(table)
    print(f"{edit}: refused: {refused.value}")


@pytest.mark.parametrize("table, words", [
    (None, r"no total to hold to the limit"),
    ({}, r"no total to hold to the limit"),
    ({"IBIAS": 1.1e-6}, r"no total to hold to the limit"),
    ({"total": 1.1e-6}, r"a total but no lines"),
], ids=["none", "empty", "no_total", "no_lines"])
def test_supply_missing(table, words):
    with pytest.raises(SizingError, match=words) as refused:
        sizing.check_supply(table)
    print(f"{table}: refused: {refused.value}")


def test_size_command_x_refused(tmp_path, capsys):
    # Rx = 20 kOhm with 2 pF at X puts the X pole near 4 MHz, so no x stage reaches 15 MHz
    spec = spec_cases.write(tmp_path / "rx_20k.toml", {"target.rx_kohm": 20.0})
    out = tmp_path / "design.toml"
    status = cli.main(["size", "--spec", str(spec), "--out", str(out)])
    printed = capsys.readouterr()
    print(f"rotor-trim size --spec {spec.name}: exit {status}\n{printed.out}{printed.err}")
    assert status == 2
    assert printed.err.startswith("rotor-trim: " + X_TARGETS + "the bandwidth binds, because no stage meets it; "
                                  "the stage that meets the offset with the most bandwidth is signal L = ")
    assert "meets the bandwidth with the least offset" not in printed.err
    assert not out.exists()


def test_size_command_over_supply(tmp_path, capsys):
    # A gm of 1.8 mA/V sizes to about 417 uA at tt. The run takes about 60 s.
    spec = spec_cases.write(tmp_path / "gm_1.8.toml", {"target.gm_ma_v": 1.8})
    out = tmp_path / "design.toml"
    out.write_text("# rotor-trim design, written by rotor-trim size from specs/cccta.toml\n")
    out.with_suffix(".partial").write_text("cut off\n")
    print(f"sizing {spec.name}, which must be refused on its supply current at tt", flush=True)
    status = cli.main(["size", "--spec", str(spec), "--out", str(out)])
    printed = capsys.readouterr()
    print(f"rotor-trim size --spec {spec.name}: exit {status}\n{printed.out}{printed.err}")
    assert status == 2
    found = re.match(r"rotor-trim: the sized design draws (\d+\.\d) uA from the supply at tt, more than the 300 uA "
                     r"that the specification allows there; the largest lines are (.*)$", printed.err.strip())
    assert found, printed.err
    assert float(found.group(1)) > SUPPLY_LIMIT_UA
    named = re.findall(r"([^,]+) \((\d+\.\d) uA\)", found.group(2))
    assert len(named) == 3
    assert [float(amps) for _, amps in named] == sorted((float(amps) for _, amps in named), reverse=True)
    assert "predicting tt" in printed.out and "predicting ss" not in printed.out
    assert not out.exists() and not out.with_suffix(".partial").exists()


# Bias solver

def test_solve_bias_rising():
    found = sizing.solve_bias(lambda amps: amps / 0.052, 0.96e-3, 40e-6, "IB for gm")
    print(f"rising gm = I / 52 mV: IB {found * 1e6:.4f} uA for 0.96 mA/V")
    assert found == pytest.approx(0.96e-3 * 0.052, rel=1e-5)


def test_solve_bias_falling():
    found = sizing.solve_bias(lambda amps: 0.052 / amps, 2600, 10e-6, "IA for Rx")
    print(f"falling Rx = 52 mV / I: IA {found * 1e6:.4f} uA for 2.6 kOhm")
    assert found == pytest.approx(20e-6, rel=1e-5)


def test_solve_bias_out_of_reach():
    with pytest.raises(SizingError, match=r"IA for Rx: the target 1 lies outside .* which the bias range") as refused:
        sizing.solve_bias(lambda amps: 0.052 / amps, 1.0, 10e-6, "IA for Rx")
    print(f"refused: {refused.value}")


def test_solve_bias_nan_figure():
    print("a figure that is NaN everywhere must be refused")
    with pytest.raises(SizingError):
        sizing.solve_bias(lambda amps: math.nan, 2600, 10e-6, "IA for Rx")


# Sized design

@pytest.fixture(scope="module")
def design():
    if not DESIGN.is_file():
        pytest.fail(f"no design at {DESIGN}; run make size first")
    return tomllib.loads(DESIGN.read_text())


def corner_names() -> list[str]:
    return [name for name, _, _ in sizing.CORNERS + sizing.CROSSINGS]


def test_design_codes(design):
    for key in ("ia", "ib"):
        trim = design["trim"][key]
        codes = {name: trim[f"code_{name}"] for name in corner_names()}
        print(f"{key.upper()} codes: {codes}")
        assert all(3 <= code <= 28 for code in codes.values())


def test_design_windows(design):
    for name in corner_names():
        found = design["prediction"][name]
        print(f"{name}: Rx {found['rx_kohm']:.4f} kOhm, gm {found['gm_ma_v']:.4f} mA/V, "
              f"nonlinearity {found['nl_op_pct']:.3f} / {found['nl_on_pct']:.3f} %")
        assert RX_WINDOW_KOHM[0] <= found["rx_kohm"] <= RX_WINDOW_KOHM[1]
        assert GM_WINDOW_MA_V[0] <= found["gm_ma_v"] <= GM_WINDOW_MA_V[1]
        assert max(found["nl_op_pct"], found["nl_on_pct"]) <= NONLINEARITY_LIMIT_PCT


def test_design_source(design):
    first = DESIGN.read_text().splitlines()[0]
    print(f"[source] spec = {design['source']['spec']!r}, first line {first!r}")
    assert isinstance(design["source"]["spec"], str)
    assert first == f"# rotor-trim design, written by rotor-trim size from {design['source']['spec']}"


def test_design_supply(design):
    total = design["prediction"]["tt"]["idd_ua"]["total"]
    print(f"supply current at tt: {total:.1f} uA (limit {SUPPLY_LIMIT_UA:g} uA)")
    assert total <= SUPPLY_LIMIT_UA


# iz/ix response model

def test_izix_single_pole_closed_form():
    # With no mirror share, iz/ix is one pole at 1 / (2 pi Rx C)
    parts = {"direct_s": 1 / 2600, "mirrored_s": 0.0, "mirror_hz": 40e6, "stage_cap_f": 0.66e-12}
    found = sizing.izix_response(parts, 2e-12)
    expected = 1 / (2 * math.pi * 2600 * 2.66e-12)
    print(f"single pole: {found['bw_hz'] / 1e6:.3f} MHz, closed form {expected / 1e6:.3f} MHz")
    assert found["bw_hz"] == pytest.approx(expected, rel=2e-3)
    assert found["peaking_db"] == pytest.approx(0, abs=1e-9)


def test_izix_mirror_half_closed_form():
    # Half through a mirror pole at wm, in closed form: H = (1 + s / 2wm) / (1 + s (1 / wx + 1 / 2wm) + s^2 / (wx wm))
    parts = {"direct_s": 1 / 5200, "mirrored_s": 1 / 5200, "mirror_hz": 40e6, "stage_cap_f": 0.0}
    found = sizing.izix_response(parts, 2e-12)
    frequency = np.logspace(6, 9, 300001)
    s = 2j * np.pi * frequency
    wx, wm = 1 / (2600 * 2e-12), 2 * math.pi * 40e6
    level = np.abs((1 + s / (2 * wm)) / (1 + s * (1 / wx + 1 / (2 * wm)) + s**2 / (wx * wm)))
    expected = frequency[np.argmax(level < 10 ** (-3.0103 / 20))]
    print(f"half through the mirror: {found['bw_hz'] / 1e6:.3f} MHz, closed form {expected / 1e6:.3f} MHz")
    assert found["bw_hz"] == pytest.approx(expected, rel=2e-3)


def test_izix_followers_widen():
    parts = {"direct_s": 1 / 5200, "mirrored_s": 1 / 5200, "mirror_hz": 40e6, "stage_cap_f": 0.5e-12}
    ideal = sizing.izix_response(parts, 2e-12)["bw_hz"]
    tracked = sizing.izix_response(parts, 2e-12, (120e6, 110e6))["bw_hz"]
    print(f"ideal followers {ideal / 1e6:.2f} MHz, followers at 120 and 110 MHz {tracked / 1e6:.2f} MHz")
    assert tracked > ideal


def test_izix_no_edge():
    parts = {"direct_s": 1.0, "mirrored_s": 0.0, "mirror_hz": 40e6, "stage_cap_f": 0.0}
    with pytest.raises(SizingError, match=r"iz/ix has no -3 dB point") as refused:
        sizing.izix_response(parts, 1e-15)
    print(f"refused: {refused.value}")


# Compensation capacitor

def test_mim_value_against_ngspice(tmp_path):
    """The MIM value that the design writes, held to an ngspice AC run of the kit's model at tt."""
    from rotor_trim.gmid.sweep import library
    side = 7.0
    deck = (f"* mim value\n.lib {library()} tt\nv1 a 0 dc 0 ac 1\n"
            f"xc a 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}\n"
            ".control\nset num_threads=1\nac lin 1 1meg 1meg\nlet c = imag(-i(v1)) / (2 * pi * 1e6)\n"
            "echo figure c_f $&c\n.endc\n.end\n")
    (tmp_path / "mim.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-n", "-b", "mim.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = [float(line.split()[2]) for line in result.stdout.splitlines() if line.startswith("figure c_f ")]
    assert values, result.stdout + result.stderr
    print(f"{side:g} um MIM square: {sizing.mim_farad(side) * 1e15:.2f} fF written, {values[0] * 1e15:.2f} fF simulated")
    assert sizing.mim_farad(side) == pytest.approx(values[0], rel=0.01)
