"""Drawing limits of the unit and inverter"""

from __future__ import annotations

import math

from ..circuit import INVERTER_KEYS, UNIT_KEYS, CircuitError, UnitSize
from .devices import LEAST_UNIT_WIDTH
from .rules import GRID

# The inverter gate is centred on its column, so half its length must lie on the grid
INVERTER_LENGTH_STEP = 2 * GRID


def on_grid(microns: float, step: int = GRID) -> bool:
    """True when a length in um is a whole multiple of step nm."""
    value = microns * 1000
    return math.isclose(value, round(value), abs_tol=1e-6) and round(value) % step == 0


def check_drawable(table: str, size: UnitSize, inverters: bool) -> None:
    """Refuse a size that the unit or inverter drawing can't draw."""
    keys = UNIT_KEYS + (INVERTER_KEYS if inverters else ())

    # Every drawn length on the manufacturing grid
    for key in keys:
        value = getattr(size, key)
        if not on_grid(value):
            raise CircuitError(f"[{table}] {key} = {value} um is off the {GRID} nm grid")

    # Unit diffusion wide enough for its contact stubs
    for key in ("mirror_w", "switch_w"):
        value = getattr(size, key)
        if round(value * 1000) < LEAST_UNIT_WIDTH:
            raise CircuitError(f"[{table}] {key} = {value} um is below {LEAST_UNIT_WIDTH / 1000:g} um, "
                               f"the least diffusion that holds the unit's source and drain stubs")

    # Inverter gate centred on the grid
    if inverters and not on_grid(size.inverter_l, INVERTER_LENGTH_STEP):
        raise CircuitError(f"[{table}] inverter_l = {size.inverter_l} um must be a multiple of "
                           f"{INVERTER_LENGTH_STEP} nm, so that the inverter gate centres on the grid")
