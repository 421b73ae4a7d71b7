"""Reference ratios from IBIAS"""

import math
import sys
from pathlib import Path

import pytest

from rotor_trim import sizing
from rotor_trim.circuit import CircuitError
from rotor_trim.sizing import SizingError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "cases"))

import spec_cases  # noqa: E402

BITS = 5
NAMES = ("tt", "ss", "ff", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


def window_edges(base: int, lsb: float) -> tuple[float, float]:
    """Needed currents that sit exactly on the low and high edge of the widened code window."""
    low_code, high_code = sizing.code_window(BITS)
    return (base + low_code) * lsb / (1 - sizing.RANGE_MARGIN), (base + high_code) * lsb / (1 + sizing.RANGE_MARGIN)


# Slack of the code window

@pytest.mark.parametrize("scale, inside", [(1.001, True), (0.999, False)])
def test_slack_low_edge(scale, inside):
    low, _ = window_edges(16, 1e-6)
    slack = sizing.code_slack({"tt": low * scale}, {"tt": 1e-6}, BITS, 16)
    print(f"need at {scale} of the low edge: slack {slack:+.4f} codes")
    assert (slack >= 0) is inside


@pytest.mark.parametrize("scale, inside", [(0.999, True), (1.001, False)])
def test_slack_high_edge(scale, inside):
    _, high = window_edges(16, 1e-6)
    slack = sizing.code_slack({"tt": high * scale}, {"tt": 1e-6}, BITS, 16)
    print(f"need at {scale} of the high edge: slack {slack:+.4f} codes")
    assert (slack >= 0) is inside


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_slack_takes_least_point(order):
    low, high = window_edges(16, 1e-6)
    middle = math.sqrt(low * high)
    needed = {order[0]: middle, order[1]: low * 1.01}
    slack = sizing.code_slack(needed, {"tt": 1e-6, "ss": 1e-6}, BITS, 16)
    alone = sizing.code_slack({order[1]: low * 1.01}, {order[1]: 1e-6}, BITS, 16)
    print(f"points {order}: slack {slack:.4f}, the tighter point alone {alone:.4f}")
    assert slack == pytest.approx(alone)


def test_slack_each_point_own_lsb():
    low, _ = window_edges(16, 1e-6)
    needed = {"tt": low, "ss": low}
    equal = sizing.code_slack(needed, {"tt": 1e-6, "ss": 1e-6}, BITS, 16)
    moved = sizing.code_slack(needed, {"tt": 1e-6, "ss": 1.02e-6}, BITS, 16)
    print(f"slack with equal LSBs {equal:+.4f}, with ss 2 % high {moved:+.4f}")
    assert moved < equal


# Ratio choice on a model chain

def model_chain(monkeypatch, error: dict[str, float]):
    """Copies that deliver fingers / diode fingers of IBIAS, times a per-point error."""
    monkeypatch.setattr(sizing, "diode", lambda corner, group, amps: type("P", (), {"vgs": group.fingers})())

    def ib_branch(corner, copy, gate, units, unit, vdd):
        return 1e-6 * copy.fingers / gate * error[corner.name], 0.6

    def ia_branch(corner, groups, gate, units, unit, vdd):
        amps = 1e-6 * groups["b_nra"].fingers / gate * error[corner.name]
        return amps, amps, 0.6, 0.6

    monkeypatch.setattr(sizing, "current", lambda corner, group, vgs, vds, vsb: type("P", (), {"id_per_um": 1e-8})())
    monkeypatch.setattr(sizing, "ib_branch", ib_branch)
    monkeypatch.setattr(sizing, "ia_branch", ia_branch)
    return [sizing.Corner(name, "tt", 27) for name in NAMES]


def needs(low: float, high: float) -> dict[str, float]:
    step = (high / low) ** (1 / (len(NAMES) - 1))
    return {name: low * step**index for index, name in enumerate(NAMES)}


UNITS = {"ia": 4, "ib": 4}
SIZES = {"ia": {"mirror_w": 1.0, "mirror_l": 4.0}, "ib": {"mirror_w": 1.0, "mirror_l": 2.0}}


def test_choice_centres_both_arrays(monkeypatch):
    widest = model_chain(monkeypatch, {name: 1.0 for name in NAMES})
    needed = {"ia": needs(6e-6, 11e-6), "ib": needs(11e-6, 20e-6)}
    found, bases = sizing.choose_reference(widest, 1e-6, needed, BITS, UNITS, SIZES, 1.8, log=print)
    trims = sizing.reference_trims(found, bases, needed, BITS, UNITS)
    print(f"diode {found.diode}, IA copy {found.ia_copy}, IB copy {found.ib_copy}, bases {bases}")
    for key in ("ia", "ib"):
        slack = sizing.code_slack(needed[key], trims[key].lsbs, BITS, bases[key])
        print(f"{key}: LSB {trims[key].lsb * 1e6:.4f} uA, slack {slack:.3f} codes, codes {trims[key].codes}")
        assert slack >= 0
        low, high = sizing.code_window(BITS)
        assert all(low <= code <= high for code in trims[key].codes.values())


def test_choice_follows_the_error(monkeypatch):
    # A copy that reads 4 % high at hot points needs fewer fingers there, which a fixed ratio can't give
    flat = model_chain(monkeypatch, {name: 1.0 for name in NAMES})
    needed = {"ia": needs(6e-6, 11e-6), "ib": needs(11e-6, 20e-6)}
    plain, _ = sizing.choose_reference(flat, 1e-6, needed, BITS, UNITS, SIZES, 1.8, log=print)
    tilted = model_chain(monkeypatch, {name: 1.04 if name.endswith("hot") else 1.0 for name in NAMES})
    moved, bases = sizing.choose_reference(tilted, 1e-6, needed, BITS, UNITS, SIZES, 1.8, log=print)
    trims = sizing.reference_trims(moved, bases, needed, BITS, UNITS)
    print(f"flat: {plain.diode}/{plain.ia_copy}/{plain.ib_copy}; 4 % hot error: {moved.diode}/{moved.ia_copy}/{moved.ib_copy}")
    assert sizing.code_slack(needed["ia"], trims["ia"].lsbs, BITS, bases["ia"]) >= 0


def test_choice_lowers_base(monkeypatch):
    # A copy error that falls by 12 % as the need rises fits no ratio at the largest base
    error = {name: 1.0 + 0.015 * (len(NAMES) - 1 - index) for index, name in enumerate(NAMES)}
    widest = model_chain(monkeypatch, error)
    needed = {"ia": needs(6e-6, 11e-6), "ib": needs(11e-6, 20e-6)}
    largest = sizing.trim_range("IA", needed["ia"], BITS)[0]
    found, bases = sizing.choose_reference(widest, 1e-6, needed, BITS, UNITS, SIZES, 1.8, log=print)
    print(f"largest base {largest}, chosen {bases}")
    assert bases["ia"] < largest


def test_choice_refused(monkeypatch):
    # A copy whose current swings threefold between points fits no base
    error = {name: 1.0 + 2.0 * (index % 2) for index, name in enumerate(NAMES)}
    widest = model_chain(monkeypatch, error)
    needed = {"ia": needs(6e-6, 11e-6), "ib": needs(11e-6, 20e-6)}
    with pytest.raises(SizingError, match=r"no ratio of up to .* from IBIAS = 1 uA") as refused:
        sizing.choose_reference(widest, 1e-6, needed, BITS, UNITS, SIZES, 1.8, log=print)
    print(f"refused: {refused.value}")


def test_codes_outside_window_refused():
    found = sizing.Reference(12, 13, 24, 2, {"tt": 4e-6}, {"tt": 8e-6}, {"tt": 4e-6}, {"tt": 1e-7}, {})
    with pytest.raises(SizingError, match=r"IA: tt needs code .* outside codes 3 to 28") as refused:
        sizing.reference_trims(found, {"ia": 16, "ib": 16}, {"ia": {"tt": 50e-6}, "ib": {"tt": 40e-6}}, BITS, UNITS)
    print(f"refused: {refused.value}")


# IBIAS range

def test_ibias_reach_by_hand():
    trim = sizing.Trim("IA", BITS, 16, 1e-6, {"tt": 20e-6, "ss": 40e-6}, {"tt": 4, "ss": 24}, {"tt": 1e-6, "ss": 1e-6})
    reach = sizing.ibias_reach({"ia": trim}, 1e-6, BITS)
    print(reach)

    # Codes 0..31 reach 40 uA from 40/47 of the nominal IBIAS, and 20 uA up to 20/16 of it
    assert reach["reach_least_ua"] == pytest.approx(40 / 47)
    assert reach["reach_most_ua"] == pytest.approx(20 / 16)
    assert reach["margin_least_ua"] == pytest.approx(1.1 * 40 / 44)
    assert reach["margin_most_ua"] == pytest.approx(0.9 * 20 / 19)


# IBIAS in the specification

@pytest.mark.parametrize("value, kept", [(0.25, True), (0.2499, False), (10.0, True), (10.01, False)])
def test_ibias_range(value, kept):
    spec = spec_cases.edited({"target.ibias_ua": value})
    if kept:
        assert sizing.read_target(spec)["ibias_ua"] == value
        print(f"IBIAS {value} uA kept")
    else:
        with pytest.raises(CircuitError, match=r"ibias_ua must be a number from 0.25 to 10 uA") as refused:
            sizing.read_target(spec)
        print(f"refused: {refused.value}")


@pytest.mark.parametrize("value", ["1", True, -1.0, float("nan")])
def test_ibias_garbled(value):
    with pytest.raises((CircuitError, SizingError)) as refused:
        sizing.read_target(spec_cases.edited({"target.ibias_ua": value}))
    print(f"ibias_ua = {value!r} refused: {refused.value}")


def test_ibias_default():
    target = sizing.read_target(spec_cases.edited({"target.ibias_ua": spec_cases.DELETE}))
    print(f"default IBIAS {target['ibias_ua']} uA")
    assert target["ibias_ua"] == 1.0


# Supply lines

def test_idd_counts_reference_and_pulldowns():
    currents = {name: 1e-6 for name in ("x_pd", "x_px", "x_pz", "g_dp", "g_dn", "g_cp", "g_cn")}
    lines = sizing.idd(currents, None, 2e-6, 3e-6, 1e-6, 2e-6, ia_reference=1.1e-6, ia_pull=1.0e-6, pulldowns=0.3e-6)
    print(lines)
    assert lines["IA reference mirror (b_pra and b_prc)"] == pytest.approx(2.1e-6)
    assert lines["pull-downs of the trim pins driven high"] == pytest.approx(0.3e-6)
    assert lines["total"] == pytest.approx(sum(value for name, value in lines.items() if name != "total"))
