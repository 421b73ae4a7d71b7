"""Synthetic trim array"""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}

# Unit slot pitch and ring sizes in um
PITCH_X, PITCH_Y = 3.0, 2.4
RING_MARGIN, RING_WIDTH = 0.8, 0.6
CONTACT = 0.17

# Contact centres inside a unit, as (x, y) in um
SOURCE, DRAIN = (0.275, 0.5), (1.925, 0.5)
MIRROR_GATE, SWITCH_GATE = (0.8, 1.365), (1.575, 1.365)


class Drawing:
    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.top = self.layout.create_cell(name)

    def box(self, cell, layer: str, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def contact(self, cell, cut: str, x, y, below: str | None, above: str, enclosure=0.08):
        half = CONTACT / 2
        self.box(cell, cut, x - half, y - half, x + half, y + half)
        for layer in (below, above):
            if layer:
                self.box(cell, layer, x - half - enclosure, y - half - enclosure,
                         x + half + enclosure, y + half + enclosure)

    def stack(self, x, y, lowest: str, highest: str):
        """Vias from one metal up to another, each with its own landing pads."""
        order = ["met1", "via", "met2", "via2", "met3"]
        first, last = order.index(lowest), order.index(highest)
        for index in range(first + 1, last, 2):
            self.contact(self.top, order[index], x, y, order[index - 1], order[index + 1], 0.06)


def unit_cell(drawing: Drawing) -> db.Cell:
    cell = drawing.layout.create_cell("unit")

    # Cross the diffusion with the mirror and switch gates
    drawing.box(cell, "diff", 0.0, 0.0, 2.2, 1.0)
    drawing.box(cell, "poly", 0.55, -0.15, 1.05, 1.55)
    drawing.box(cell, "poly", 1.5, -0.15, 1.65, 1.15)
    drawing.box(cell, "poly", 1.41, 1.15, 1.74, 1.55)

    # Contact every terminal up to a met1 pad
    for x, y in (SOURCE, DRAIN, MIRROR_GATE, SWITCH_GATE):
        drawing.contact(cell, "licon", x, y, None, "li1")
        drawing.contact(cell, "mcon", x, y, None, "met1", 0.06)
    return cell


def write_array(path: str | Path, polarity: str = "n", rows: int = 3, columns: int = 5,
                name: str | None = None) -> Path:
    """Draw rows of two-gate units in a tap ring, with a dummy at each row end."""
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
    name = name or f"{'trim_ia' if polarity == 'n' else 'trim_ib'}_b1"
    drawing = Drawing(name)
    top = drawing.top
    unit = unit_cell(drawing)
    slots = columns + 2

    # Place the units
    for row in range(rows):
        for column in range(slots):
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(column * PITCH_X, row * PITCH_Y)))

    # Draw the tap ring with contacts up to met1
    inner = db.DBox(-RING_MARGIN, -0.15 - RING_MARGIN, slots * PITCH_X - 0.8 + RING_MARGIN,
                    (rows - 1) * PITCH_Y + 1.55 + RING_MARGIN)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
             db.DBox(outer.left, inner.top, outer.right, outer.top),
             db.DBox(outer.left, outer.bottom, inner.left, outer.top),
             db.DBox(inner.right, outer.bottom, outer.right, outer.top)]
    for side in sides:
        for layer in ("tap", "li1", "met1"):
            drawing.box(top, layer, side.left, side.bottom, side.right, side.top)
        centre = side.center()
        steps = int(max(side.width(), side.height()) // 0.5) - 1
        for step in range(steps):
            offset = (step - (steps - 1) / 2) * 0.5
            x, y = (centre.x + offset, centre.y) if side.width() > side.height() else (centre.x, centre.y + offset)
            drawing.contact(top, "licon", x, y, None, None)
            drawing.contact(top, "mcon", x, y, None, None)

    # Add the implants and the well
    ring_implant, unit_implant = ("psdm", "nsdm") if polarity == "n" else ("nsdm", "psdm")
    cover = db.Region(outer.enlarged(0.125, 0.125).to_itype(drawing.layout.dbu))
    hole = db.Region(inner.enlarged(-0.125, -0.125).to_itype(drawing.layout.dbu))
    top.shapes(drawing.layers[ring_implant]).insert(cover - hole)
    top.shapes(drawing.layers[unit_implant]).insert(hole)
    if polarity == "p":
        well = outer.enlarged(0.4, 0.4)
        drawing.box(top, "nwell", well.left, well.bottom, well.right, well.top)

    # Tie the row-end dummies to the ring, on met1 at the right and on met2 at the left
    right = (slots - 1) * PITCH_X
    drawing.box(top, "met1", right + 0.05, outer.bottom, right + 2.15, outer.top)
    drawing.box(top, "met2", 0.9, outer.bottom, 1.3, outer.top)
    for row in range(rows):
        y = row * PITCH_Y
        drawing.box(top, "met1", 0.05, y + 0.3, 2.15, y + 1.6)
        drawing.stack(1.1, y + 0.95, "met1", "met2")
    for y in (outer.bottom + RING_WIDTH / 2, outer.top - RING_WIDTH / 2):
        drawing.stack(1.1, y, "met1", "met2")

    # Tie unit sources to the ring on met3, and mirror gates to a bias line on met2
    for row in range(rows):
        y = row * PITCH_Y
        drawing.box(top, "met3", outer.left, y + SOURCE[1] - 0.15, outer.right, y + SOURCE[1] + 0.15)
        if row == 0:
            rail = "VSS" if polarity == "n" else "VDD"
            top.shapes(drawing.layout.layer(70, 5)).insert(db.DText(rail, outer.left + RING_WIDTH / 2, y + SOURCE[1]))
        for x in (outer.left + RING_WIDTH / 2, outer.right - RING_WIDTH / 2):
            drawing.stack(x, y + SOURCE[1], "met1", "met3")
        for column in range(1, slots - 1):
            drawing.stack(column * PITCH_X + SOURCE[0], y + SOURCE[1], "met1", "met3")
            drawing.stack(column * PITCH_X + MIRROR_GATE[0], y + MIRROR_GATE[1], "met1", "met2")
        drawing.box(top, "met2", PITCH_X + MIRROR_GATE[0] - 0.15, y + MIRROR_GATE[1] - 0.15,
                    (slots - 2) * PITCH_X + MIRROR_GATE[0] + 0.15, y + MIRROR_GATE[1] + 0.15)

    # Put the bit inverters below the ring, each device on an island with a tap of its own
    for bit in range(columns if polarity == "p" else 0):
        x, y = bit * 2.5, outer.bottom - 4.0
        drawing.box(top, "diff", x, y, x + 1.0, y + 0.42)
        drawing.box(top, "nsdm", x - 0.125, y - 0.125, x + 1.125, y + 0.545)
        drawing.box(top, "tap", x + 1.3, y, x + 1.7, y + 0.42)
        drawing.box(top, "psdm", x + 1.175, y - 0.125, x + 1.825, y + 0.545)
        drawing.box(top, "diff", x, y + 1.5, x + 1.0, y + 2.34)
        drawing.box(top, "psdm", x - 0.125, y + 1.375, x + 1.125, y + 2.465)
        drawing.box(top, "tap", x + 1.3, y + 1.5, x + 1.7, y + 2.34)
        drawing.box(top, "nsdm", x + 1.175, y + 1.375, x + 1.825, y + 2.465)
        drawing.box(top, "nwell", x - 0.4, y + 1.1, x + 2.1, y + 2.74)
        drawing.box(top, "poly", x + 0.425, y - 0.15, x + 0.575, y + 2.49)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    return path


if __name__ == "__main__":
    for polarity in ("n", "p"):
        made = write_array(Path(sys.argv[1] if len(sys.argv) > 1 else ".") / f"synthetic_{polarity}.gds", polarity)
        print(f"wrote {made}")
