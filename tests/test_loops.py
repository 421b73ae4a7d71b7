"""Loop gain, response and step figures"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rotor_trim import loops
from rotor_trim.loops import LoopError

FREQUENCY = np.logspace(3, 10, 1401)


def two_pole(gain: float, first_hz: float, second_hz: float) -> np.ndarray:
    s = 1j * FREQUENCY
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def margin_closed_form(gain: float, first_hz: float, second_hz: float) -> float:
    """Unity crossing of a two-pole loop from |T| = 1 solved in closed form, then 180 less both lags."""
    a, b = first_hz**-2 + second_hz**-2, (first_hz * second_hz) ** -2
    unity = math.sqrt((-a + math.sqrt(a * a + 4 * b * (gain**2 - 1))) / (2 * b))
    return 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))


# Phase margin

@pytest.mark.parametrize("second_hz", [30e6, 100e6, 300e6])
def test_margin_two_pole(second_hz):
    found = loops.phase_margin(FREQUENCY, two_pole(1000, 1e5, second_hz))
    expected = margin_closed_form(1000, 1e5, second_hz)
    print(f"A 1000, poles 100 kHz and {second_hz / 1e6:g} MHz: {found['margin_deg']:.2f} degrees at "
          f"{found['unity_hz'] / 1e6:.1f} MHz, closed form {expected:.2f}")
    assert found["margin_deg"] == pytest.approx(expected, abs=0.2)
    assert found["dc_db"] == pytest.approx(60, abs=0.01)
    assert found["crossings"] == 1


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_margin_picks_least_in_both_orders(order):
    # Two crossings with unequal margins, the worse one first or last
    frequency = np.array([1e3, 1e6, 2e6, 3e6, 4e6, 5e6])
    worse, better = np.exp(1j * np.radians(-170)), np.exp(1j * np.radians(-100))
    first, second = (worse, better) if order == "low_first" else (better, worse)
    gain = np.array([10, 2 * first, 0.5 * first, 2 * second, 0.5 * second, 0.1], complex)
    found = loops.phase_margin(frequency, gain)
    print(f"{order}: least margin {found['margin_deg']:.1f} degrees over {found['crossings']} crossings")
    assert found["crossings"] == 3
    assert found["margin_deg"] == pytest.approx(10, abs=1e-6)


def test_margin_through_sharp_resonance():
    # The phase swings by 180 degrees between two points; the margin is read at the crossing only
    frequency = np.array([1e3, 1e7, 2e7, 3e7, 1e8])
    gain = np.array([100, 20 * np.exp(-1j * np.radians(40)), 15 * np.exp(1j * np.radians(160)),
                     2 * np.exp(-1j * np.radians(120)), 0.5 * np.exp(-1j * np.radians(130))])
    found = loops.phase_margin(frequency, gain)
    print(f"resonance below the crossing: {found['margin_deg']:.1f} degrees")
    assert 50 <= found["margin_deg"] <= 60


@pytest.mark.parametrize("gain, words", [
    (lambda: -two_pole(1000, 1e5, 1e8), r"not near the positive real axis"),
    (lambda: two_pole(0.5, 1e5, 1e8), r"at or below unity"),
    (lambda: two_pole(1e9, 1e5, 1e12), r"no unity crossing"),
    (lambda: np.where(FREQUENCY > 1e6, np.nan, two_pole(1000, 1e5, 1e8)), r"not finite"),
    (lambda: two_pole(1000, 1e5, 1e8)[:-1], r"equal count"),
], ids=["positive_feedback", "below_unity", "no_crossing", "nan", "short"])
def test_margin_refused(gain, words):
    with pytest.raises(LoopError, match=words) as refused:
        loops.phase_margin(FREQUENCY, gain())
    print(f"refused: {refused.value}")


# Bandwidth

def test_bandwidth_single_pole():
    response = 0.997 / (1 + 1j * FREQUENCY / 30e6)
    found = loops.bandwidth(FREQUENCY, response)
    print(f"single pole at 30 MHz: -3 dB at {found['bw_hz'] / 1e6:.3f} MHz, peaking {found['peaking_db']:.3f} dB")
    assert found["bw_hz"] == pytest.approx(30e6, rel=2e-3)
    assert found["peaking_db"] == pytest.approx(0, abs=1e-6)
    assert found["dc"] == pytest.approx(0.997, rel=1e-6)


def test_bandwidth_peaking_closed_form():
    # Second order at Q = 1: peak 20 log(Q / sqrt(1 - 1 / (4 Q^2))) = 1.249 dB
    s = 1j * FREQUENCY / 50e6
    found = loops.bandwidth(FREQUENCY, 1 / (1 + s + s**2))
    expected_peak = 20 * math.log10(1 / math.sqrt(1 - 0.25))
    x = 1 + 1 / 2 - 1   # (1 - 1 / (2 Q^2)) at Q = 1
    expected_edge = 50e6 * math.sqrt(x + math.sqrt(x * x + 1))
    print(f"Q = 1 at 50 MHz: peak {found['peaking_db']:.3f} dB (closed form {expected_peak:.3f}), -3 dB at "
          f"{found['bw_hz'] / 1e6:.2f} MHz (closed form {expected_edge / 1e6:.2f})")
    assert found["peaking_db"] == pytest.approx(expected_peak, abs=0.02)
    assert found["bw_hz"] == pytest.approx(expected_edge, rel=5e-3)


@pytest.mark.parametrize("response, words", [
    (lambda: np.ones(len(FREQUENCY), complex), r"stays within 3 dB"),
    (lambda: np.zeros(len(FREQUENCY), complex), r"zero at the lowest frequency"),
    (lambda: np.full(len(FREQUENCY), np.inf, complex), r"not finite"),
    (lambda: np.ones(2, complex), r"equal count"),
], ids=["flat", "zero", "inf", "short"])
def test_bandwidth_refused(response, words):
    with pytest.raises(LoopError, match=words) as refused:
        loops.bandwidth(FREQUENCY, response())
    print(f"refused: {refused.value}")


# Step

TIME = np.arange(0, 160e-9, 0.02e-9)


def test_step_first_order():
    # A 2 ns time constant settles to 1 % in 2 ns x ln(100)
    iz = np.where(TIME < 10e-9, 0, 2e-6 * (1 - np.exp(-(TIME - 10e-9) / 2e-9)))
    found = loops.step_figures(TIME, iz, 10e-9, 150e-9, 2e-6)
    print(f"first order: settles in {found['settle_ns']:.2f} ns (closed form {2 * math.log(100):.2f}), "
          f"overshoot {found['overshoot_pct']:.2f} %")
    assert found["settled"]
    assert found["settle_ns"] == pytest.approx(2 * math.log(100), abs=0.05)
    assert found["overshoot_pct"] == pytest.approx(0, abs=1e-9)
    assert found["gain"] == pytest.approx(1, rel=1e-6)


def test_step_limit_cycle():
    # A ring that never decays is refused as unsettled
    iz = np.where(TIME < 10e-9, 0, 2e-6 + 0.5e-6 * np.sin(2 * math.pi * 250e6 * TIME))
    found = loops.step_figures(TIME, iz, 10e-9, 150e-9, 2e-6)
    print(f"limit cycle: ripple {found['ripple_pct']:.1f} %, settled {found['settled']}")
    assert not found["settled"]
    assert math.isinf(found["settle_ns"])


def test_step_just_past_the_band():
    # A ripple of 1.1 % at the end fails and 0.9 % passes
    for ripple, settled in ((0.011, False), (0.009, True)):
        iz = np.where(TIME < 10e-9, 0, 2e-6 * (1 + ripple / 2 * np.sin(2 * math.pi * 250e6 * TIME)))
        found = loops.step_figures(TIME, iz, 10e-9, 150e-9, 2e-6)
        print(f"ripple {100 * ripple:.1f} %: measured {found['ripple_pct']:.2f} %, settled {found['settled']}")
        assert found["settled"] is settled


@pytest.mark.parametrize("time, iz, words", [
    (lambda: TIME, lambda: np.zeros(len(TIME)), r"iz moved 0 uA"),
    (lambda: TIME[::-1], lambda: np.ones(len(TIME)), r"runs back"),
    (lambda: TIME[:2], lambda: np.ones(2), r"three or more points"),
    (lambda: TIME[TIME < 5e-9], lambda: np.ones(int((TIME < 5e-9).sum())), r"too few points"),
], ids=["no_move", "reversed", "short", "window_missing"])
def test_step_refused(time, iz, words):
    with pytest.raises(LoopError, match=words) as refused:
        loops.step_figures(time(), iz(), 10e-9, 150e-9, 2e-6)
    print(f"refused: {refused.value}")


# Reading

def test_read_complex(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0e3 9.0e1 -5.0e-1\n 1.0e4 8.0e1 -5.0e0\n 1.0e5 1.0e1 -2.0e1\n")
    frequency, gain = loops.read_complex(path)
    print(f"read {len(frequency)} points, first {gain[0]}")
    assert gain[1] == pytest.approx(80 - 5j)


@pytest.mark.parametrize("text, words", [
    (None, r"no readable data"),
    ("1e3 2 3\n1e4 x 3\n1e5 1 1\n", r"no readable data"),
    ("1e3 2\n1e4 2\n1e5 2\n", r"not rows of 3"),
    ("1e3 2 0\n1e4 nan 0\n1e5 1 0\n", r"not finite"),
    ("1e4 2 0\n1e3 2 0\n1e5 1 0\n", r"do not rise"),
], ids=["missing", "garbled", "two_columns", "nan", "falling"])
def test_read_complex_refused(tmp_path, text, words):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopError, match=words) as refused:
        loops.read_complex(path)
    print(f"refused: {refused.value}")


# Tian's double injection on a loop of known gain

KNOWN_LOOP = """\
* known loop: gain -100 behind 1 kOhm into 1 nF, loaded by 10 kOhm
e1 out 0 n_b 0 -100
r1 out n 1k
c1 n 0 1n
rl n_b 0 10k
vt_k n_b n dc 0 ac 0
it_k 0 n dc 0 ac 0
.control
set num_threads=1
{control}
echo figure done 1
.endc
.end
"""


def test_tian_against_hand(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = KNOWN_LOOP.format(control="\n".join(loops.tian("k", "n", 1)))
    loops.run(deck, tmp_path / "known")
    frequency, gain = loops.read_complex(tmp_path / "known" / "loop_k.txt")

    # T = 100 Z / (1 kOhm + Z), with Z the 10 kOhm load in parallel with 1 nF
    z = 1 / (1 / 10e3 + 2j * np.pi * frequency * 1e-9)
    expected = 100 * z / (1e3 + z)
    worst = float(np.max(np.abs(gain / expected - 1)))
    found = loops.phase_margin(frequency, gain)
    closed = loops.phase_margin(frequency, expected)
    print(f"known loop: worst deviation {100 * worst:.2e} %, margin {found['margin_deg']:.2f} degrees "
          f"(closed form {closed['margin_deg']:.2f}) at {found['unity_hz'] / 1e6:.2f} MHz, DC {found['dc_db']:.2f} dB")
    assert worst < 1e-4
    assert found["dc_db"] == pytest.approx(20 * math.log10(100 * 10 / 11), abs=1e-3)
    assert found["margin_deg"] == pytest.approx(closed["margin_deg"], abs=1e-3)


def test_run_failed_deck(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(LoopError, match=r"ngspice failed") as refused:
        loops.run("* broken deck\nr1 a 0 1k\n.control\nset num_threads=1\nop\n.endc\n.end\n", tmp_path / "broken")
    print(f"refused: {refused.value}")


# Decks of the sized design

DESIGN = Path(__file__).resolve().parents[1] / "build" / "design.toml"


def test_loop_deck_breaks_every_path():
    # The compensation capacitor on a broken node moves to the load side with the shunt gate
    if not DESIGN.is_file():
        pytest.fail(f"no design at {DESIGN}; run make size first")
    from rotor_trim import prediction
    design = prediction.read_design(DESIGN)
    broken = loops.loop_deck(design, Path("/kit/sky130.lib.spice"), "tt", 2.0).splitlines()
    closed = loops.response_deck(design, Path("/kit/sky130.lib.spice"), "tt", 2.0).splitlines()
    for name, node in (("x_cy", "xdy"), ("x_cx", "xdx")):
        moved = [line for line in broken if line.startswith(f"x{name}_")]
        kept = [line for line in closed if line.startswith(f"x{name}_")]
        print(f"{name}: broken {moved}, closed {kept}")
        assert moved and all(line.split()[1] == f"{node}_b" for line in moved)
        assert kept and all(line.split()[1] == node for line in kept)
    for shunt, node in (("x_ny", "xdy"), ("x_nx", "xdx"), ("g_np", "gdp"), ("g_nn", "gdn")):
        fingers = [line for line in broken if line.startswith(f"x{shunt}_")]
        assert fingers and all(line.split()[2] == f"{node}_b" for line in fingers)
    assert "set num_threads=1" in broken
