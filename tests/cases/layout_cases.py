"""Faulty variants of a trim array GDS"""

from __future__ import annotations

import random
from pathlib import Path

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
          "poly": (66, 20), "licon": (66, 44)}


class Flat:
    """A flattened copy of one cell whose layers can be rewritten."""

    def __init__(self, path: Path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cell()
        self.layout.flatten(self.top.cell_index(), -1, True)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}

    def region(self, name: str) -> db.Region:
        return db.Region(self.top.shapes(self.index[name])).merged()

    def replace(self, name: str, region: db.Region):
        shapes = self.top.shapes(self.index[name])
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path

    def ring(self) -> db.Polygon:
        """The tap polygon with a hole that spans the most area."""
        rings = [polygon for polygon in self.region("tap").each() if polygon.holes()]
        if not rings:
            raise ValueError("the clean GDS has no closed tap ring")
        return max(rings, key=lambda polygon: polygon.bbox().area())

    def hole(self) -> db.Box:
        return db.Polygon(list(self.ring().each_point_hole(0))).bbox()

    def units(self) -> list[db.Polygon]:
        poly = self.region("poly")
        return [island for island in self.region("diff").each() if (db.Region(island) & poly).count() == 2]

    def middle_row(self) -> list[db.Polygon]:
        """Units whose y range overlaps that of the unit nearest the array centre."""
        units = self.units()
        if not units:
            raise ValueError("the clean GDS has no two-gate units")
        centre = self.ring().bbox().center()
        middle = min(units, key=lambda island: island.bbox().center().distance(centre)).bbox()
        row = [island for island in units
               if island.bbox().bottom < middle.top and island.bbox().top > middle.bottom]
        return sorted(row, key=lambda island: island.bbox().left)


def ring_gap(flat: Flat):
    """Cut the left side of the ring with a slot one database unit tall."""
    ring, hole = flat.ring(), flat.hole()
    y = hole.center().y
    cut = db.Box(ring.bbox().left - 10, y, hole.left + 10, y + 1)
    flat.replace("tap", flat.region("tap") - db.Region(cut))


def ring_corner(flat: Flat):
    """Sever the left side of the ring so that its two parts touch at one point only."""
    ring, hole = flat.ring(), flat.hole()
    left, right, y = ring.bbox().left, hole.left, hole.center().y
    middle = (left + right) // 2
    cuts = db.Region(db.Box(left, y, middle, y + 100))
    cuts.insert(db.Box(middle, y - 100, right, y))
    flat.replace("tap", flat.region("tap") - cuts)


def missing_dummy(flat: Flat):
    """Delete the left-end dummy of the middle row together with its gates."""
    row = flat.middle_row()
    island = db.Region(row[0])
    others = flat.region("diff") - island
    poly = flat.region("poly")
    own = poly.interacting(island).not_interacting(others)
    flat.replace("poly", poly - own - island)
    flat.replace("diff", flat.region("diff") - island)


def dummy_gate_open(flat: Flat):
    """Remove the contacts of one gate of the right-end dummy of the middle row."""
    row = flat.middle_row()
    island = db.Region(row[-1])
    poly = flat.region("poly")
    gate = next((island & poly).each())
    line = poly.interacting(db.Region(gate))
    licon = db.Region(flat.top.shapes(flat.index["licon"]))
    flat.replace("licon", licon.not_interacting(line))


def dummy_diffusion_open(flat: Flat):
    """Remove the contacts of one end diffusion of the left-end dummy of the middle row."""
    island = db.Region(flat.middle_row()[0])
    poly = flat.region("poly")
    gates = island & poly
    end = next(piece for piece in (island - poly).each() if db.Region(piece).interacting(gates).count() == 1)
    licon = db.Region(flat.top.shapes(flat.index["licon"]))
    flat.replace("licon", licon.not_interacting(db.Region(end)))


def gate_short(flat: Flat):
    """Cut one gate of the left-end dummy of the middle row back to half the diffusion."""
    island = db.Region(flat.middle_row()[0])
    poly = flat.region("poly")
    gate = next((island & poly).each()).bbox()
    centre = gate.center()
    if gate.width() == island.bbox().width():
        cut = db.Box(gate.left, gate.bottom, centre.x, gate.top)
    else:
        cut = db.Box(gate.left, gate.bottom, gate.right, centre.y)
    flat.replace("poly", poly - db.Region(cut))


def wrong_tap(flat: Flat):
    """Swap the select implant on the ring, so a p-tap ring turns n-tap and the other way round."""
    ring = db.Region(flat.ring())
    ring_select, other = ("psdm", "nsdm") if not (ring & flat.region("psdm")).is_empty() else ("nsdm", "psdm")
    flat.replace(ring_select, flat.region(ring_select) - ring)
    flat.replace(other, flat.region(other) + ring)


def stray_unit(flat: Flat):
    """Copy a unit with its gates to 1 um left of the ring, clear of the ring's implant."""
    row = flat.middle_row()
    island = db.Region(row[len(row) // 2])
    box = island.bbox()
    gates = flat.region("poly").interacting(island) & db.Region(box.enlarged(0, 1000))
    shift = db.Trans(flat.ring().bbox().left - round(1 / flat.layout.dbu) - box.right, 0)
    moved = island.transformed(shift)
    flat.replace("diff", flat.region("diff") + moved)
    flat.replace("poly", flat.region("poly") + gates.transformed(shift))

    # Give the copy its implant and well, clear of the ring's own implant
    in_well = not (island & flat.region("nwell")).is_empty()
    select = "psdm" if in_well else "nsdm"
    flat.replace(select, flat.region(select) + moved)
    if in_well:
        flat.replace("nwell", flat.region("nwell") + moved)


def split_ring(flat: Flat):
    """Run a tap strip of the ring's kind across the hole, between two units of the middle row."""
    ring, hole = flat.ring(), flat.hole()
    diff = flat.region("diff")
    row = flat.middle_row()
    for left, right in zip(row, row[1:]):
        x = (left.bbox().right + right.bbox().left) // 2
        strip = db.Region(db.Box(x - 50, hole.bottom - 1, x + 50, hole.top + 1))
        if not strip.interacting(diff).is_empty():
            continue
        in_well = not (db.Region(ring) & flat.region("nwell")).is_empty()
        select, other = ("nsdm", "psdm") if in_well else ("psdm", "nsdm")
        flat.replace("tap", flat.region("tap") + strip)
        flat.replace(select, flat.region(select) + strip)
        flat.replace(other, flat.region(other) - strip)
        return
    raise ValueError("no gap between units is clear of diffusion from edge to edge of the ring")


def ring_well_flipped(flat: Flat):
    """Take the nwell off a ring inside it, or put one under a ring outside it."""
    ring = db.Region(flat.ring())
    nwell = flat.region("nwell")
    flat.replace("nwell", nwell - ring if not (nwell & ring).is_empty() else nwell + ring)


def three_gates(flat: Flat):
    """Add a third gate across one end of the middle unit of the middle row."""
    row = flat.middle_row()
    island = row[len(row) // 2]
    poly = flat.region("poly")
    ends = [piece for piece in (db.Region(island) - poly).each()
            if db.Region(piece).interacting(poly & db.Region(island)).count() == 1]
    box, piece = island.bbox(), ends[0].bbox()
    x, y = piece.center().x, piece.center().y
    if piece.width() == box.width():
        gate = db.Box(box.left - 150, y - 20, box.right + 150, y + 20)
    else:
        gate = db.Box(x - 20, box.bottom - 150, x + 20, box.top + 150)
    flat.replace("poly", poly + db.Region(gate))


def no_ring(flat: Flat):
    flat.replace("tap", db.Region())


def _rail_labels(flat: Flat):
    rail = "VSS" if flat.top.name.startswith("trim_ia") else "VDD"
    for layer, datatype in ((67, 5), (67, 16), (68, 5), (68, 16), (69, 5), (69, 16), (70, 5), (70, 16)):
        index = flat.layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in flat.top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string == rail:
                yield shape


def rail_unlabelled(flat: Flat):
    for shape in list(_rail_labels(flat)):
        shape.text_string = "RAIL"


def rail_label_moved(flat: Flat):
    # Move every rail label 1 um outside the drawing, so it lands on no net at all
    box = flat.top.bbox()
    for shape in list(_rail_labels(flat)):
        text = shape.text
        text.x, text.y = box.right + 1000, box.top + 1000
        shape.text = text


def renamed(flat: Flat):
    flat.top.name = "mystery_array"


VARIANTS = {
    "ring_gap": ring_gap, "ring_corner": ring_corner, "wrong_tap": wrong_tap, "no_ring": no_ring,
    "ring_well_flipped": ring_well_flipped, "split_ring": split_ring, "stray_unit": stray_unit,
    "missing_dummy": missing_dummy, "dummy_gate_open": dummy_gate_open,
    "dummy_diffusion_open": dummy_diffusion_open, "gate_short": gate_short, "three_gates": three_gates,
    "renamed": renamed, "rail_unlabelled": rail_unlabelled, "rail_label_moved": rail_label_moved,
}


def write_cases(clean: Path, folder: Path) -> dict[str, Path]:
    """Write every faulty variant of a clean GDS, a garbled file and the name of a missing one."""
    folder.mkdir(parents=True, exist_ok=True)
    made = {}
    for name, change in VARIANTS.items():
        flat = Flat(clean)
        change(flat)
        made[name] = flat.write(folder / f"{clean.stem}_{name}.gds")

    # Write the unreadable files under the clean name, so only their content can fail them
    garbled = folder / "garbled" / f"{clean.stem}.gds"
    garbled.parent.mkdir(exist_ok=True)
    garbled.write_bytes(random.Random(clean.stem).randbytes(4096))
    made["garbled"] = garbled

    truncated = folder / "truncated" / f"{clean.stem}.gds"
    truncated.parent.mkdir(exist_ok=True)
    data = clean.read_bytes()
    truncated.write_bytes(data[:len(data) // 2])
    made["truncated"] = truncated
    made["missing"] = folder / "missing" / f"{clean.stem}.gds"
    return made
