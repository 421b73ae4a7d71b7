"""Faulty variants of a trim array GDS"""

from __future__ import annotations

import random
from pathlib import Path

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
          "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44)}
LABELS = ((67, 5), (67, 16), (68, 5), (68, 16), (69, 5), (69, 16), (70, 5), (70, 16))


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

    def units(self) -> list[db.Polygon]:
        poly = self.region("poly")
        return [island for island in self.region("diff").each() if (db.Region(island) & poly).count() == 2]

    def rings(self) -> list[tuple[db.Polygon, db.Region]]:
        """Every closed tap ring with its first hole."""
        found = []
        for polygon in self.region("tap").merged(True, 0).each():
            if polygon.holes():
                found.append((polygon, db.Region(db.Polygon(list(polygon.each_point_hole(0))))))
        return found

    def ring(self) -> db.Polygon:
        """The tap ring whose hole holds the most two-gate islands, the tightest of them."""
        units = db.Region()
        for island in self.units():
            units.insert(island)
        held = [(units.inside(hole).count(), -hole.area(), polygon) for polygon, hole in self.rings()]
        held = [item for item in held if item[0]]
        if not held:
            raise ValueError("the clean GDS has no closed tap ring around its units")
        return max(held, key=lambda item: item[:2])[2]

    def hole(self) -> db.Box:
        return db.Polygon(list(self.ring().each_point_hole(0))).bbox()

    def guard(self) -> db.Polygon:
        """The tightest tap ring around the units' ring."""
        inner = db.Region(self.ring())
        around = [(hole.area(), polygon) for polygon, hole in self.rings() if (inner - hole).is_empty()]
        if not around:
            raise ValueError("the clean GDS has no p-tap guard ring around its n-tap ring")
        return min(around, key=lambda item: item[0])[1]

    def rows(self) -> list[list[db.Polygon]]:
        """Diffusion islands inside the ring, in rows of overlapping y ranges from the bottom, each from the left."""
        hole = db.Region(self.hole())
        islands = sorted(self.region("diff").inside(hole).each(), key=lambda island: island.bbox().bottom)
        rows = []
        for island in islands:
            if rows and island.bbox().bottom < max(other.bbox().top for other in rows[-1]):
                rows[-1].append(island)
            else:
                rows.append([island])
        return [sorted(row, key=lambda island: island.bbox().left) for row in rows]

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

    def parts(self, island: db.Polygon) -> dict[str, db.Polygon]:
        """Gates and pieces of a two-gate stack, taking the longer gate as the mirror."""
        poly = self.region("poly")
        gates = list((db.Region(island) & poly).each())
        if len(gates) != 2:
            raise ValueError(f"the island at {island.bbox().p1} has {len(gates)} gates, not 2")
        first, second = (gate.bbox() for gate in gates)
        stacked_up = min(first.right, second.right) > max(first.left, second.left)
        mirror, switch = sorted(gates, key=lambda gate: gate.bbox().height() if stacked_up else gate.bbox().width(),
                                reverse=True)
        found = {"mirror": mirror, "switch": switch}
        for piece in (db.Region(island) - poly).each():
            touches = [name for name, gate in (("mirror", mirror), ("switch", switch))
                       if not db.Region(piece).interacting(db.Region(gate)).is_empty()]
            found[{("mirror",): "source", ("switch",): "drain", ("mirror", "switch"): "middle"}[tuple(touches)]] = piece
        return found

    def contacted(self, piece: db.Polygon) -> bool:
        return not self.region("licon").interacting(db.Region(piece)).is_empty()

    def remove_islands(self, islands: list[db.Polygon]):
        """Delete islands together with the poly that crosses them."""
        gone = db.Region()
        for island in islands:
            gone.insert(island)
        poly = self.region("poly")
        self.replace("poly", poly - poly.interacting(gone))
        self.replace("diff", self.region("diff") - gone)

    def delete_gate(self, island: db.Polygon, which: str):
        """Delete the poly of one gate of an island, contact pad and all."""
        poly = self.region("poly")
        self.replace("poly", poly - poly.interacting(db.Region(self.parts(island)[which])))

    def fill_dummy(self) -> db.Polygon:
        """The first island inside a unit row, off its ends, with its middle node contacted."""
        for row in self.rows():
            parts = [self.parts(island) for island in row]
            if all(self.contacted(found["middle"]) for found in parts):
                continue
            for island, found in list(zip(row, parts))[1:-1]:
                if self.contacted(found["middle"]):
                    return island
        raise ValueError("the clean GDS has no fill dummy inside a unit row")

    def centre_unit(self) -> db.Polygon:
        row = self.middle_row()
        return row[len(row) // 2]

    def rail_labels(self):
        rail = "VSS" if self.top.name.startswith("trim_ia") else "VDD"
        for layer, datatype in LABELS:
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                if shape.text_string == rail:
                    yield shape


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


def end_beside_fill_missing(flat: Flat):
    """Delete the end dummy beside a fill dummy, so that the fill dummy becomes the row's end."""
    fill = flat.fill_dummy()
    row = next(row for row in flat.rows() if fill in row)
    end = row[0] if row.index(fill) == 1 else row[-1]
    flat.remove_islands([end])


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


def rail_unlabelled(flat: Flat):
    for shape in list(flat.rail_labels()):
        shape.text_string = "RAIL"


def rail_label_moved(flat: Flat):
    # Move every rail label 1 um outside the drawing, so it lands on no net at all
    box = flat.top.bbox()
    for shape in list(flat.rail_labels()):
        text = shape.text
        text.x, text.y = box.right + 1000, box.top + 1000
        shape.text = text


def labels_shorted(flat: Flat):
    """Put the always-on level's name beside every rail label, as a short of the two nets would."""
    other = "VDD" if flat.top.name.startswith("trim_ia") else "VSS"
    for shape in list(flat.rail_labels()):
        text = shape.text.dup()
        text.string = other
        shape.shapes().insert(text)


def renamed(flat: Flat):
    flat.top.name = "mystery_array"


def no_poly_layer(flat: Flat):
    flat.layout.delete_layer(flat.index["poly"])


def no_top_row(flat: Flat):
    flat.remove_islands(flat.rows()[-1])


def no_bottom_row(flat: Flat):
    flat.remove_islands(flat.rows()[0])


def top_row_gap(flat: Flat):
    """Delete the island in the middle of the top row, so the unit below it has no dummy above."""
    row = flat.rows()[-1]
    flat.remove_islands([row[len(row) // 2]])


def shift_row(flat: Flat, row: list[db.Polygon], step: int):
    """Move the islands of one row and their gates by step in y."""
    moved = db.Region()
    for island in row:
        moved.insert(island)
    poly = flat.region("poly")
    gates = poly.interacting(moved)
    flat.replace("poly", poly - gates + gates.moved(0, step))
    flat.replace("diff", flat.region("diff") - moved + moved.moved(0, step))


def top_row_lifted(flat: Flat):
    shift_row(flat, flat.rows()[-1], 100)


def bottom_row_lowered(flat: Flat):
    shift_row(flat, flat.rows()[0], -100)


def end_mirror_gate_gone(flat: Flat):
    flat.delete_gate(flat.rows()[2][0], "mirror")


def end_switch_gate_gone(flat: Flat):
    flat.delete_gate(flat.rows()[2][0], "switch")


def fill_mirror_gate_gone(flat: Flat):
    flat.delete_gate(flat.fill_dummy(), "mirror")


def fill_switch_gate_gone(flat: Flat):
    flat.delete_gate(flat.fill_dummy(), "switch")


def middle_contacted(flat: Flat):
    """Contact the middle node of the unit at the centre, which no unit may have."""
    middle = flat.parts(flat.centre_unit())["middle"].bbox().center()
    flat.replace("licon", flat.region("licon") + db.Region(db.Box(middle.x - 85, middle.y - 85,
                                                                   middle.x + 85, middle.y + 85)))
    flat.replace("li1", flat.region("li1") + db.Region(db.Box(middle.x - 85, middle.y - 165,
                                                               middle.x + 85, middle.y + 165)))


def mirror_gate_open(flat: Flat):
    """Remove the contacts of the mirror gate of the unit at the centre, so the gate leaves IBIAS."""
    gate = flat.parts(flat.centre_unit())["mirror"]
    line = flat.region("poly").interacting(db.Region(gate))
    flat.replace("licon", flat.region("licon").not_interacting(line))


def drain_on_rail(flat: Flat):
    """Lift the drain of the unit at the centre off its net, contacts and all, and strap it to the source in li1."""
    found = flat.parts(flat.centre_unit())
    drain, source = found["drain"].bbox().center(), found["source"].bbox().center()
    piece = db.Region(found["drain"])
    licon = flat.region("licon").not_interacting(piece)
    licon.insert(db.Box(drain.x - 85, drain.y - 85, drain.x + 85, drain.y + 85))
    flat.replace("licon", licon)
    lifted = flat.region("li1").interacting(piece)
    flat.replace("mcon", flat.region("mcon").not_interacting(lifted))
    li1 = flat.region("li1") - lifted
    li1.insert(db.Box(min(drain.x, source.x) - 115, min(drain.y, source.y) - 115,
                      max(drain.x, source.x) + 115, max(drain.y, source.y) + 115))
    flat.replace("li1", li1)


def dummy_narrowed(flat: Flat):
    """Trim 50 nm off one side of the left-end dummy of the middle row."""
    box = flat.middle_row()[0].bbox()
    flat.replace("diff", flat.region("diff") - db.Region(db.Box(box.right - 50, box.bottom, box.right, box.top)))


def unit_gate_moved(flat: Flat):
    """Move the switch gate of the unit at the centre 50 nm towards the mirror gate, which leaves its W/L as it was."""
    found = flat.parts(flat.centre_unit())
    mirror, switch = found["mirror"].bbox().center(), found["switch"].bbox().center()
    step = db.Vector(50 * (mirror.x > switch.x) - 50 * (mirror.x < switch.x),
                     50 * (mirror.y > switch.y) - 50 * (mirror.y < switch.y))
    poly = flat.region("poly")
    line = poly.interacting(db.Region(found["switch"]))
    flat.replace("poly", poly - line + line.moved(step))


def guard_gap(flat: Flat):
    """Cut the left side of the guard ring with a slot one database unit tall."""
    guard = flat.guard()
    hole = db.Polygon(list(guard.each_point_hole(0))).bbox()
    y = hole.center().y
    flat.replace("tap", flat.region("tap") - db.Region(db.Box(guard.bbox().left - 10, y, hole.left + 10, y + 1)))


def guard_ntap(flat: Flat):
    """Turn the guard ring into n-tap by swapping its select implant."""
    guard = db.Region(flat.guard())
    flat.replace("psdm", flat.region("psdm") - guard)
    flat.replace("nsdm", flat.region("nsdm") + guard)


def guard_in_well(flat: Flat):
    """Grow the units' n-well out to the middle of the guard ring."""
    guard = flat.guard()
    hole = db.Polygon(list(guard.each_point_hole(0))).bbox()
    half = (hole.left - guard.bbox().left) // 2
    flat.replace("nwell", flat.region("nwell") + db.Region(hole.enlarged(half, half)))


def guard_floating(flat: Flat):
    """Remove every contact of the guard ring, so it sits on no labelled net."""
    flat.replace("licon", flat.region("licon").not_interacting(db.Region(flat.guard())))


def pull_unit_implant(flat: Flat, enclosure: int):
    """Move the bottom edge of the units' implant to enclosure nm below the lowest unit."""
    units = db.Region()
    for island in flat.units():
        units.insert(island)
    implant = "nsdm" if not (units & flat.region("nsdm")).is_empty() else "psdm"
    region = flat.region(implant)
    piece = region.interacting(units)
    box, lowest = piece.bbox(), units.bbox().bottom
    below = db.Region(db.Box(box.left, box.bottom, box.right, lowest - enclosure))
    strip = db.Region(db.Box(units.bbox().left, lowest - enclosure, units.bbox().right, lowest))
    flat.replace(implant, region - piece + (piece - below) + strip)


def pull_ring_implant(flat: Flat, enclosure: int):
    """Move the left edge of the ring's implant to enclosure nm outside the ring, or inside it when negative."""
    ring = flat.ring()
    implant = "psdm" if not (db.Region(ring) & flat.region("psdm")).is_empty() else "nsdm"
    region = flat.region(implant)
    piece = region.interacting(db.Region(ring))
    box, edge = piece.bbox(), ring.bbox().left
    beyond = db.Region(db.Box(box.left, box.bottom, edge - enclosure, box.top))
    strip = db.Region(db.Box(edge - enclosure, ring.bbox().bottom, edge, ring.bbox().top)) if enclosure > 0 else db.Region()
    flat.replace(implant, region - piece + (piece - beyond) + strip)


def unit_implant_short(flat: Flat):
    """Leave the bottom row's diffusion ends 120 nm inside their implant, 5 nm short of nsd.5a and psd.5a."""
    pull_unit_implant(flat, 120)


def ring_implant_short(flat: Flat):
    """Leave the left side of the ring 120 nm inside its implant."""
    pull_ring_implant(flat, 120)


def ring_out_of_implant(flat: Flat):
    """Pull the ring's implant 60 nm in from the ring's left edge, so the tap runs out of it."""
    pull_ring_implant(flat, -60)


def unit_implant_at_rule(flat: Flat):
    pull_unit_implant(flat, 125)


def ring_implant_at_rule(flat: Flat):
    pull_ring_implant(flat, 125)


VARIANTS = {
    "ring_gap": ring_gap, "ring_corner": ring_corner, "wrong_tap": wrong_tap, "no_ring": no_ring,
    "ring_well_flipped": ring_well_flipped, "split_ring": split_ring, "stray_unit": stray_unit,
    "missing_dummy": missing_dummy, "end_beside_fill_missing": end_beside_fill_missing,
    "dummy_gate_open": dummy_gate_open,
    "dummy_diffusion_open": dummy_diffusion_open, "gate_short": gate_short, "three_gates": three_gates,
    "renamed": renamed, "rail_unlabelled": rail_unlabelled, "rail_label_moved": rail_label_moved,
    "labels_shorted": labels_shorted, "no_poly_layer": no_poly_layer,
    "no_top_row": no_top_row, "no_bottom_row": no_bottom_row, "top_row_gap": top_row_gap,
    "top_row_lifted": top_row_lifted, "bottom_row_lowered": bottom_row_lowered,
    "end_mirror_gate_gone": end_mirror_gate_gone, "end_switch_gate_gone": end_switch_gate_gone,
    "fill_mirror_gate_gone": fill_mirror_gate_gone, "fill_switch_gate_gone": fill_switch_gate_gone,
    "middle_contacted": middle_contacted, "mirror_gate_open": mirror_gate_open, "drain_on_rail": drain_on_rail,
    "dummy_narrowed": dummy_narrowed, "unit_gate_moved": unit_gate_moved,
    "unit_implant_short": unit_implant_short, "ring_implant_short": ring_implant_short,
    "ring_out_of_implant": ring_out_of_implant,
}
AT_RULE = {"unit_implant_at_rule": unit_implant_at_rule, "ring_implant_at_rule": ring_implant_at_rule}
GUARD_VARIANTS = {
    "guard_gap": guard_gap, "guard_ntap": guard_ntap, "guard_in_well": guard_in_well,
    "guard_floating": guard_floating,
}


def write_variant(clean: Path, folder: Path, name: str, change) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    flat = Flat(clean)
    change(flat)
    return flat.write(folder / f"{clean.stem}_{name}.gds")


def write_guard_cases(clean: Path, folder: Path) -> dict[str, Path]:
    """Faulty guard rings of a clean pfet array."""
    return {name: write_variant(clean, folder, name, change) for name, change in GUARD_VARIANTS.items()}


def write_cases(clean: Path, folder: Path) -> dict[str, Path]:
    """Write every faulty variant of a clean GDS, a garbled file and the name of a missing one."""
    made = {name: write_variant(clean, folder, name, change) for name, change in VARIANTS.items()}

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
