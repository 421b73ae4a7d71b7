"""Bipolar reference arithmetic"""

import pytest

from rotor_trim.reference import biquad_f0_hz, gm_s, inductance_h, rx_ohm, table

PRINTED = 0.01


def near(computed: float, printed: float, unit: str, what: str) -> None:
    error = computed / printed - 1
    print(f"{what}: {computed:.4g} {unit} against {printed:g} {unit} printed ({100 * error:+.2f} %)")
    assert abs(error) <= PRINTED


def test_rx():
    near(rx_ohm(50e-6) / 1e3, 1.04, "kOhm", "Rx at IA = 50 uA")


def test_gm():
    near(gm_s(50e-6) * 1e3, 0.96, "mA/V", "gm at IB = 50 uA")


def test_biquad_f0():
    f0 = biquad_f0_hz(gm_s(50e-6), rx_ohm(50e-6), 100e-12, 100e-12)
    near(f0 / 1e6, 1.53, "MHz", "f0 at IA = IB = 50 uA, C1 = C2 = 100 pF")


def test_inductance():
    near(inductance_h(2.6e3, 2.6e3, 50e-12, 0.96e-3) * 1e3, 0.27, "mH", "Leq at Rx = 2.6 kOhm, gm = 0.96 mA/V, C = 50 pF")


@pytest.mark.parametrize("row", table(), ids=[row[0] for row in table()])
def test_table(row):
    name, computed, printed, unit = row
    near(computed, printed, unit, name)


def test_two_thermal_voltages():
    # Pick currents at which 2VT gives round figures, so that VT alone is off by exactly 2
    rx = rx_ohm(26e-6)
    gm = gm_s(52e-6)
    print(f"Rx at IA = 26 uA: {rx:.6g} Ohm (2 kOhm by hand, 1 kOhm with VT for 2VT)")
    print(f"gm at IB = 52 uA: {gm * 1e3:.6g} mA/V (1 mA/V by hand, 2 mA/V with VT for 2VT)")
    assert rx == pytest.approx(2000, rel=1e-9)
    assert gm == pytest.approx(1e-3, rel=1e-9)
