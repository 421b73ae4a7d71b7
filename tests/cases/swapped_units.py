"""Trim arrays with two units traded between their slots"""

from __future__ import annotations

import dataclasses
from pathlib import Path

from rotor_trim import netlist
from rotor_trim.circuit import arrays_from_spec, load_design, load_spec
from rotor_trim.layout import write_array
from rotor_trim.placement import Placement, place


def placement_of(spec: Path, design: Path, cell: str) -> Placement:
    arrays = {array.name: array for array in arrays_from_spec(load_spec(spec), load_design(design))}
    return place(arrays[cell])


def twin(placement: Placement, unit: str) -> str:
    """The unit in the slot point-symmetric to this unit's slot."""
    slot = placement.slot(unit)
    row, column = placement.rows - 1 - slot.row, placement.columns - 1 - slot.column
    return next(other.unit for other in placement.slots if (other.row, other.column) == (row, column))


def swapped(placement: Placement, first: str, second: str) -> Placement:
    """The same placement with two units traded between their slots."""
    trade = {first: second, second: first}
    slots = tuple(dataclasses.replace(slot, unit=trade.get(slot.unit, slot.unit)) for slot in placement.slots)
    return dataclasses.replace(placement, slots=slots)


def write_swapped(spec: Path, design: Path, folder: Path, cell: str, first: str | None = None,
                  second: str | None = None) -> tuple[Path, Path]:
    """Compile one array with two units traded, or as placed when none are named; returns its GDS and netlist."""
    placement = placement_of(spec, design, cell)
    if first is not None:
        placement = swapped(placement, first, second)
    folder.mkdir(parents=True, exist_ok=True)
    gds, _ = write_array(placement, folder / f"{cell}.gds", folder / f"{cell}.lef")
    spice = netlist.write(placement.array, folder / f"{cell}.spice", f"{spec} and {design}")
    return gds, spice
