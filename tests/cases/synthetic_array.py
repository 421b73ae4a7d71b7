"""Synthetic trim array"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
LABEL = (70, 5)

# Unit slot pitch and ring sizes in um
PITCH_X = 3.0
RING_MARGIN, RING_WIDTH = 0.8, 0.6
WELL_MARGIN, GUARD_SPACE = 0.4, 0.6
CONTACT = 0.17

# Contact centres inside a unit, as (x, y) in um; the stack runs left to right
SOURCE, MIDDLE, DRAIN = (0.275, 0.5), (1.275, 0.5), (1.925, 0.5)
MIRROR_GATE, SWITCH_GATE = (0.8, 1.365), (1.575, 1.365)

# Met2 tracks above every row, from this height in the slot at this pitch
FIRST_TRACK, TRACK_PITCH = 1.9, 0.4
STRAP_PITCH, BIT_STRAP_PITCH = 0.7, 2.5


class Drawing:
    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.top = self.layout.create_cell(name)

    def box(self, cell, layer: str, left, bottom, right, top):
        cell.shapes(self.layers[layer]).insert(db.DBox(left, bottom, right, top))

    def label(self, text: str, x, y):
        self.top.shapes(self.layout.layer(*LABEL)).insert(db.DText(text, x, y))

    def contact(self, cell, cut: str, x, y, below: str | None, above: str | None, enclosure=0.08):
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

    def ring(self, inner: db.DBox, implant: str) -> db.DBox:
        """A closed tap ring around inner, contacted up to met1 and covered by its implant."""
        outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        sides = [db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.DBox(outer.left, inner.top, outer.right, outer.top),
                 db.DBox(outer.left, outer.bottom, inner.left, outer.top),
                 db.DBox(inner.right, outer.bottom, outer.right, outer.top)]
        for side in sides:
            for layer in ("tap", "li1", "met1"):
                self.box(self.top, layer, side.left, side.bottom, side.right, side.top)
            centre = side.center()
            steps = int(max(side.width(), side.height()) // 0.5) - 1
            for step in range(steps):
                offset = (step - (steps - 1) / 2) * 0.5
                x, y = (centre.x + offset, centre.y) if side.width() > side.height() else (centre.x, centre.y + offset)
                self.contact(self.top, "licon", x, y, None, None)
                self.contact(self.top, "mcon", x, y, None, None)
        cover = db.Region(outer.enlarged(0.125, 0.125).to_itype(self.layout.dbu))
        hole = db.Region(inner.enlarged(-0.125, -0.125).to_itype(self.layout.dbu))
        self.top.shapes(self.layers[implant]).insert(cover - hole)
        return outer


def unit_cell(drawing: Drawing, name: str, tied: bool) -> db.Cell:
    """A unit, or with tied set a dummy, whose middle node is contacted as well."""
    cell = drawing.layout.create_cell(name)

    # Cross the diffusion with the mirror and switch gates
    drawing.box(cell, "diff", 0.0, 0.0, 2.2, 1.0)
    drawing.box(cell, "poly", 0.55, -0.15, 1.05, 1.55)
    drawing.box(cell, "poly", 1.5, -0.15, 1.65, 1.15)
    drawing.box(cell, "poly", 1.41, 1.15, 1.74, 1.55)

    # Contact every terminal up to a met1 pad
    for x, y in (SOURCE, DRAIN, MIRROR_GATE, SWITCH_GATE) + ((MIDDLE,) if tied else ()):
        drawing.contact(cell, "licon", x, y, None, "li1")
        drawing.contact(cell, "mcon", x, y, None, "met1", 0.06)
    return cell


def groups_of(rows: int, columns: int) -> tuple[dict[tuple[int, int], str], int]:
    """Group of every inner slot in point-symmetric pairs, bit 0 at the centre, and the bit count."""
    if rows % 2 == 0 or columns % 2 == 0:
        raise ValueError(f"rows and columns must be odd, not {rows} and {columns}")
    centre = ((rows - 1) // 2, (columns - 1) // 2)
    pairs = []
    for row in range(rows):
        for column in range(columns):
            twin = (rows - 1 - row, columns - 1 - column)
            if (row, column) < twin:
                distance = math.hypot(row - centre[0], column - centre[1])
                pairs.append((distance, (row, column), twin))
    pairs.sort()

    # Reference and base take a pair each, then bits while a pair is left for fill dummies
    queue = ["ref", "base"]
    bits = 1
    while len(queue) + 2 ** (bits - 1) < len(pairs):
        queue += [f"b{bits}"] * 2 ** (bits - 1)
        bits += 1
    queue += ["dummy"] * (len(pairs) - len(queue))

    names = {centre: "b0"}
    for (_, first, second), group in zip(pairs, queue):
        names[first] = names[second] = group
    return names, bits


def write_array(path: str | Path, polarity: str = "n", rows: int = 3, columns: int = 5,
                name: str | None = None, nudge: tuple[int, int] | None = None) -> Path:
    """Draw rows of two-gate units in a tap ring, with a dummy at each row end and a dummy row above and below.

    nudge moves the first unit of bit 1 by (x, y) nm off its slot."""
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity must be 'n' or 'p', not {polarity!r}")
    name = name or f"{'trim_ia' if polarity == 'n' else 'trim_ib'}_b1"
    rail, on = ("VSS", "VDD") if polarity == "n" else ("VDD", "VSS")
    drawing = Drawing(name)
    top = drawing.top
    cells = {"unit": unit_cell(drawing, "unit", False), "dummy": unit_cell(drawing, "dummy", True)}
    groups, bits = groups_of(rows, columns)
    tracks = 4 + bits
    pitch_y = 2.2 + TRACK_PITCH * tracks
    slots, lines = columns + 2, rows + 2

    def track_y(row: int, track: int) -> float:
        return row * pitch_y + FIRST_TRACK + track * TRACK_PITCH

    # Draw the tap ring round the unit block
    inner = db.DBox(-RING_MARGIN, -0.15 - RING_MARGIN, slots * PITCH_X - 0.8 + RING_MARGIN,
                    track_y(lines - 1, tracks - 1) + 0.1 + RING_MARGIN)
    ring_implant, unit_implant = ("psdm", "nsdm") if polarity == "n" else ("nsdm", "psdm")
    outer = drawing.ring(inner, ring_implant)
    hole = db.Region(inner.enlarged(-0.125, -0.125).to_itype(drawing.layout.dbu))
    top.shapes(drawing.layers[unit_implant]).insert(hole)

    # Put the straps right of the ring, clear of the guard ring of a pfet array
    first_strap = outer.right + WELL_MARGIN + GUARD_SPACE + RING_WIDTH + 0.8
    strap_x = [first_strap + index * STRAP_PITCH for index in range(4)]
    strap_x += [strap_x[-1] + 1.5 + bit * BIT_STRAP_PITCH for bit in range(bits)]

    # Place the units and dummies and stub every terminal to its track
    for line in range(lines):
        for slot in range(slots):
            inner_slot = (line - 1, slot - 1)
            group = groups.get(inner_slot, "dummy")
            x, y = slot * PITCH_X, line * pitch_y
            shift_x, shift_y = 0.0, 0.0
            if nudge and inner_slot == min(key for key, value in groups.items() if value == "b1"):
                shift_x, shift_y = nudge[0] / 1000, nudge[1] / 1000
            cell = cells["dummy" if group == "dummy" else "unit"]
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x + shift_x, y + shift_y)))

            if group == "dummy":
                wiring = {point: 0 for point in (SOURCE, MIDDLE, DRAIN, MIRROR_GATE, SWITCH_GATE)}
            else:
                switch = 3 if group in ("ref", "base") else 4 + int(group[1:])
                wiring = {SOURCE: 0, MIRROR_GATE: 1, DRAIN: 1 if group == "ref" else 2, SWITCH_GATE: switch}
            for (contact_x, contact_y), track in wiring.items():
                stub_x, high = x + contact_x, track_y(line, track)
                drawing.box(top, "met1", stub_x - 0.1, y + contact_y - 0.145, stub_x + 0.1, high + 0.135)
                drawing.contact(top, "via", stub_x, high, "met1", "met2", 0.06)

    # Run the tracks to the straps and tie the rail track to the ring on both sides
    for line in range(lines):
        for track in range(tracks):
            y = track_y(line, track)
            drawing.box(top, "met2", outer.left, y - 0.1, strap_x[track] + 0.2, y + 0.1)
            drawing.contact(top, "via2", strap_x[track], y, "met2", "met3", 0.06)
        for x in (outer.left + RING_WIDTH / 2, outer.right - RING_WIDTH / 2):
            drawing.contact(top, "via", x, track_y(line, 0), "met1", "met2", 0.06)

    # Add the straps and their labels
    strap_top = outer.top + 2.0
    names = [rail, "IBIAS", "IOUT", on] + [f"B{bit}" if polarity == "n" else "" for bit in range(bits)]
    inverter_y = outer.bottom - WELL_MARGIN - GUARD_SPACE - RING_WIDTH - 3.5
    for track, (x, net) in enumerate(zip(strap_x, names)):
        low = track_y(0, track) - 0.2
        high = strap_top if net else track_y(lines - 1, track) + 0.2
        if not net:
            low = inverter_y + 1.92 - 0.2
        drawing.box(top, "met3", x - 0.2, low, x + 0.2, high)
        if net:
            drawing.label(net, x, strap_top - 0.3)

    if polarity == "p":
        # Put the units in an n-well and ring the well with p-tap on VSS
        well = outer.enlarged(WELL_MARGIN, WELL_MARGIN)
        drawing.box(top, "nwell", well.left, well.bottom, well.right, well.top)
        guard = drawing.ring(well.enlarged(GUARD_SPACE, GUARD_SPACE), "psdm")
        drawing.contact(top, "via", guard.right - RING_WIDTH / 2, track_y(0, 3), "met1", "met2", 0.06)

        # Draw one inverter a bit below the guard ring, its drains on the strap of the inverted bit
        for bit in range(bits):
            x, y = strap_x[4 + bit], inverter_y
            drawing.box(top, "diff", x - 1.0, y, x + 0.2, y + 0.42)
            drawing.box(top, "nsdm", x - 1.125, y - 0.125, x + 0.325, y + 0.545)
            drawing.box(top, "diff", x - 1.0, y + 1.5, x + 0.2, y + 2.34)
            drawing.box(top, "psdm", x - 1.125, y + 1.375, x + 0.325, y + 2.465)
            drawing.box(top, "nwell", x - 1.4, y + 1.1, x + 0.6, y + 2.74)
            drawing.box(top, "poly", x - 0.5, y - 0.15, x - 0.35, y + 2.49)
            drawing.box(top, "poly", x - 0.59, y + 0.8, x - 0.26, y + 1.1)
            for drain_y in (y + 0.21, y + 1.92):
                drawing.contact(top, "licon", x, drain_y, None, "li1")
                drawing.contact(top, "mcon", x, drain_y, None, "met1", 0.06)
            drawing.box(top, "met1", x - 0.1, y + 0.21, x + 0.1, y + 1.92)
            drawing.stack(x, y + 1.92, "met1", "met3")

            # Take the input up to a labelled met3 pad
            drawing.contact(top, "licon", x - 0.425, y + 0.95, None, "li1")
            drawing.contact(top, "mcon", x - 0.425, y + 0.95, None, "met1", 0.06)
            drawing.stack(x - 0.425, y + 0.95, "met1", "met3")
            drawing.label(f"B{bit}", x - 0.425, y + 0.95)

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))
    return path


if __name__ == "__main__":
    for polarity in ("n", "p"):
        made = write_array(Path(sys.argv[1] if len(sys.argv) > 1 else ".") / f"synthetic_{polarity}.gds", polarity)
        print(f"wrote {made}")
