"""Bipolar reference arithmetic"""

from __future__ import annotations

import math

# Thermal voltage that the BiCMOS paper works with
VT = 0.026


def rx_ohm(ia: float, vt: float = VT) -> float:
    """x-terminal resistance 2VT/IA of the bipolar x stage (eq. (7))."""
    return 2 * vt / ia


def gm_s(ib: float, vt: float = VT) -> float:
    """Transconductance IB/2VT of the bipolar output pair (eq. (8))."""
    return ib / (2 * vt)


def biquad_f0_hz(gm: float, rx: float, c1: float, c2: float) -> float:
    """Natural frequency of the single-CCCTA current-mode biquad (eq. (11))."""
    return math.sqrt(gm / (rx * c1 * c2)) / (2 * math.pi)


def inductance_h(rx1: float, rx2: float, capacitance: float, gm: float) -> float:
    """Equivalent inductance (Rx1 + Rx2) C / gm of the floating simulator (eq. (12))."""
    return (rx1 + rx2) * capacitance / gm


def table() -> list[tuple[str, float, float, str]]:
    """The paper's own figures beside the arithmetic: name, computed, printed, unit."""
    rx = rx_ohm(50e-6)
    gm = gm_s(50e-6)
    return [
        ("Rx at IA = 50 uA", rx / 1e3, 1.04, "kOhm"),
        ("gm at IB = 50 uA", gm * 1e3, 0.96, "mA/V"),
        ("biquad f0 at IA = IB = 50 uA, C1 = C2 = 100 pF", biquad_f0_hz(gm, rx, 100e-12, 100e-12) / 1e6, 1.53, "MHz"),
        ("Leq at Rx1 = Rx2 = 2.6 kOhm, gm = 0.96 mA/V, C = 50 pF",
         inductance_h(2.6e3, 2.6e3, 50e-12, 0.96e-3) * 1e3, 0.27, "mH"),
    ]
