"""LEF abstract of a trim array"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    box: db.Box


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def _rect(box: db.Box) -> str:
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def abstract(name: str, size: db.Box, pins: list[Pin], obstructions: dict[str, list[db.Box]]) -> str:
    """A CLASS BLOCK macro with its origin at the lower left corner of size."""
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {name} 0 0 ;",
             "  ORIGIN 0 0 ;",
             f"  SIZE {_um(size.width())} BY {_um(size.height())} ;",
             "  SYMMETRY X Y ;"]

    # Write one PIN a port
    for pin in pins:
        lines += [f"  PIN {pin.name}",
                  f"    DIRECTION {pin.direction} ;",
                  f"    USE {pin.use} ;",
                  "    PORT",
                  f"      LAYER {pin.layer} ;",
                  f"        {_rect(pin.box)}",
                  "    END",
                  f"  END {pin.name}"]

    # Block the rest of the metal
    lines.append("  OBS")
    for layer, boxes in obstructions.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {_rect(box)}" for box in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path: str | Path, name: str, size: db.Box, pins: list[Pin], obstructions: dict[str, list[db.Box]]) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(abstract(name, size, pins, obstructions))
    return path
