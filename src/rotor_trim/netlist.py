"""SPICE subcircuits of the trim arrays"""

from __future__ import annotations

from pathlib import Path

from .circuit import Device, TrimArray


def _number(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".")


def device_line(device: Device) -> str:
    drain, gate, source, bulk = device.terminals
    return (f"X{device.name} {drain} {gate} {source} {bulk} {device.model} "
            f"w={_number(device.width)} l={_number(device.length)}")


def subcircuit(array: TrimArray, source: str = "specs/cccta.toml") -> str:
    """The schematic of one array, dummies included, written apart from the layout."""
    lines = [f"* {array.name}: written by rotor_trim.netlist from {source}; rebuild with make, do not edit",
             f".subckt {array.name} {' '.join(array.ports)}"]

    # Reference, base and bit units
    for unit in array.units:
        lines += [device_line(device) for device in unit.devices]

    # Bit inverters of a pfet array
    for inverter in array.inverters:
        lines += [device_line(device) for device in inverter.devices]

    # Dummies, every terminal on the rail
    for unit in array.dummies:
        lines += [device_line(device) for device in unit.devices]

    lines.append(f".ends {array.name}")
    return "\n".join(lines) + "\n"


def write(array: TrimArray, path: str | Path, source: str = "specs/cccta.toml") -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit(array, source))
    return path
