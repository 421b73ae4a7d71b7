"""Tap ring and dummy check"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
}
CONDUCTORS = ["tap", "sd", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]
CONNECTIONS = [
    ("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"), ("li1", "mcon"),
    ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
]
# Label and pin purposes of each metal, as (metal, layer, datatype)
LABELS = [("li1", 67, 5), ("li1", 67, 16), ("met1", 68, 5), ("met1", 68, 16), ("met2", 69, 5), ("met2", 69, 16),
          ("met3", 70, 5), ("met3", 70, 16)]
RAILS = {"n": "VSS", "p": "VDD"}
KINDS = {"trim_ia_": "n", "trim_ib_": "p"}
RING_NAMES = {"n": "p-tap", "p": "n-tap"}


class CheckError(Exception):
    """A cell that can't be checked."""


def kind_of(name: str) -> str | None:
    return next((kind for prefix, kind in KINDS.items() if name.startswith(prefix)), None)


def cell_polarity(name: str, polarity: str | None) -> str:
    known = kind_of(name)
    if polarity is not None and polarity not in ("n", "p"):
        raise CheckError(f"polarity must be 'n' or 'p', not {polarity!r}")
    if known is None and polarity is None:
        raise CheckError(f"cell {name} is of unknown kind (neither trim_ia_* nor trim_ib_*), give the polarity")
    if known is not None and polarity is not None and known != polarity:
        raise CheckError(f"cell {name} holds {known}fet units, not {polarity}fet units")
    return polarity or known


def read_top(path: Path) -> tuple[db.Layout, db.Cell]:
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].replace(f": {path}", "").replace(" in Layout.read", "")
        raise CheckError(f"{path}: unreadable GDS ({reason})") from None

    # Pick the top cell, preferring the one named like the file
    tops = list(layout.each_top_cell())
    if not tops:
        raise CheckError(f"{path}: the GDS holds no cells")
    if len(tops) > 1:
        named = [index for index in tops if layout.cell(index).name == path.stem]
        if len(named) != 1:
            names = ", ".join(sorted(layout.cell(index).name for index in tops))
            raise CheckError(f"{path}: several top cells ({names}) and none named {path.stem}")
        tops = named
    return layout, layout.cell(tops[0])


def inner_point(polygon: db.Polygon) -> db.Point:
    """A point strictly inside a polygon, taken from its first trapezoid."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(round(x), round(y))


def hole_region(polygon: db.Polygon, index: int) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hole(index))))


def um(layout: db.Layout, point: db.Point) -> str:
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


class Array:
    """Flat shapes of one array cell and the nets that join them."""

    def __init__(self, layout: db.Layout, top: db.Cell, polarity: str):
        self.layout, self.top, self.polarity = layout, top, polarity
        self.index = {name: layout.find_layer(*number) for name, number in LAYERS.items()}

        # Flatten and merge every layer
        self.region = {}
        for name, layer in self.index.items():
            self.region[name] = db.Region() if layer is None else db.Region(top.begin_shapes_rec(layer)).merged()
        self.region["sd"] = self.region["diff"] - self.region["poly"]

        self.netlist = None
        self.made = {}

    def units(self) -> tuple[db.Region, int]:
        """Diffusion islands crossed by exactly two gates, and the count of islands with more."""
        gates = self.region["diff"] & self.region["poly"]
        units = self.region["diff"].interacting(gates, 2, 2)
        return units, self.region["diff"].interacting(gates, 3).count()

    def ring_tap(self) -> db.Region:
        """Tap of the kind that the ring must be: p-tap outside nwell or n-tap inside it."""
        tap, nwell = self.region["tap"], self.region["nwell"]
        if self.polarity == "n":
            kind = (tap & self.region["psdm"]) - self.region["nsdm"] - nwell
        else:
            kind = ((tap & self.region["nsdm"]) - self.region["psdm"]) & nwell

        # Merge with strict coherence, because by default a ring joined only at one corner point still has a hole
        return kind.merged(True, 0)

    def wrong_units(self, units: db.Region) -> db.Region:
        """Units not fully under their own select implant, or on the wrong side of the nwell."""
        nwell = self.region["nwell"]
        if self.polarity == "n":
            good = units.inside(self.region["nsdm"]).not_overlapping(self.region["psdm"]).not_overlapping(nwell)
        else:
            good = units.inside(self.region["psdm"]).not_overlapping(self.region["nsdm"]).inside(nwell)
        return units - good

    def extract(self):
        """Trace nets over every conducting layer, from diffusion and tap up to met3."""
        flat = db.Layout()
        flat.dbu = self.layout.dbu
        cell = flat.create_cell(self.top.name)
        layers = {}
        for name in CONDUCTORS:
            layers[name] = flat.layer(db.LayerInfo(name))
            cell.shapes(layers[name]).insert(self.region[name])

        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        self.made = {name: self.netlist.make_layer(layer, name) for name, layer in layers.items()}
        for name in CONDUCTORS:
            self.netlist.connect(self.made[name])
        for first, second in CONNECTIONS:
            self.netlist.connect(self.made[first], self.made[second])
        self.netlist.extract_netlist()

        # Hold on to the flat copy, because the extractor only refers to it
        self.flat = flat

    def on_net(self, layer: str, point: db.Point, cluster: int) -> bool:
        net = self.netlist.probe_net(self.made[layer], point)
        return net is not None and net.cluster_id == cluster


def check_rail(array: Array, ring_net: int) -> list[str]:
    """The ring must be the net that carries the rail's label in the top cell."""
    rail = RAILS[array.polarity]
    found = False
    for metal, layer, datatype in LABELS:
        index = array.layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in array.top.shapes(index).each(db.Shapes.STexts):
            if shape.text_string != rail:
                continue
            found = True
            if array.on_net(metal, shape.text_pos, ring_net):
                return []
    if not found:
        return [f"no {rail} label on metal in the top cell, so the ring's net is unknown"]
    return [f"the {RING_NAMES[array.polarity]} ring is not on {rail}: no {rail} label lies on its net"]


def check_dummies(array: Array, units: db.Region, ring_net: int) -> list[str]:
    """Every row's outermost islands must tie both gates and both ends to the ring net."""
    layout, poly, sd = array.layout, array.region["poly"], array.region["sd"]
    faults = []

    # Group units into rows by overlapping y ranges
    rows = []
    for island in sorted(units.each(), key=lambda island: island.bbox().bottom):
        box = island.bbox()
        if rows and box.bottom < rows[-1][0]:
            rows[-1][0] = max(rows[-1][0], box.top)
            rows[-1][1].append(island)
        else:
            rows.append([box.top, [island]])

    for number, (_, members) in enumerate(rows):
        ends = [("left", min(members, key=lambda island: island.bbox().left)),
                ("right", max(members, key=lambda island: island.bbox().right))]
        if len(members) == 1:
            ends = [("sole", members[0])]
        for side, island in ends:
            shape = db.Region(island)
            gates = list((shape & poly).each())
            gates.sort(key=lambda gate: (gate.bbox().left, gate.bbox().bottom))

            # Tell the stack ends, which touch one gate each, from the middle
            pieces = list((shape & sd).each())
            outer = [piece for piece in pieces
                     if sum(not db.Region(piece).interacting(db.Region(gate)).is_empty() for gate in gates) == 1]
            outer.sort(key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
            place = "sole island" if side == "sole" else f"{side} end"
            where = f"row {number} {place} at {um(layout, island.bbox().p1)}"
            if len(pieces) != 3 or len(outer) != 2:
                faults.append(f"{where} is not a series stack of two gates")
                continue

            loose = [f"gate {index + 1}" for index, gate in enumerate(gates)
                     if not array.on_net("poly", inner_point(gate), ring_net)]
            loose += [f"diffusion {index + 1}" for index, piece in enumerate(outer)
                      if not array.on_net("sd", inner_point(piece), ring_net)]
            if loose:
                faults.append(f"{where} is not a dummy: {', '.join(loose)} off the ring net")
    return faults


def check_gds(path: str | Path, polarity: str | None = None) -> list[str]:
    """Faults of one trim array GDS; an empty list is a pass."""
    try:
        layout, top = read_top(Path(path))
        polarity = cell_polarity(top.name, polarity)
        if kind_of(Path(path).stem) not in (None, polarity):
            raise CheckError(f"{path}: the file is named for the other kind of array than cell {top.name}")
    except CheckError as error:
        return [str(error)]
    array = Array(layout, top, polarity)
    kind = RING_NAMES[polarity]
    faults = []

    # Find the units
    units, others = array.units()
    if units.is_empty():
        return [f"no units (diffusion islands crossed by two gates) in {top.name}"]
    if others:
        faults.append(f"islands with more than two gates, which are not checked as units: {others}")
    for island in array.wrong_units(units).each():
        wanted = "an nfet (under nsdm, outside nwell)" if polarity == "n" else "a pfet (under psdm, inside nwell)"
        faults.append(f"unit at {um(layout, island.bbox().p1)} is not {wanted}")

    # Find the closed ring whose hole holds the most units
    tap = array.ring_tap()
    best = None
    for polygon in tap.each():
        for index in range(polygon.holes()):
            hole = hole_region(polygon, index)
            inside = units.inside(hole).count()
            if inside and (best is None or (inside, -hole.area()) > (best[0], -best[2].area())):
                best = (inside, polygon, hole)

    if best is None:
        closed = any(polygon.holes() for polygon in array.region["tap"].merged(True, 0).each())
        reason = "the tap has no closed ring"
        if closed:
            reason = f"a closed tap ring is there but not all of it is {kind}"
        faults.append(f"no closed {kind} ring around the units ({reason})")

        # Fall back on an open ring that spans the units, so the dummies are still reported
        spanning = [polygon for polygon in tap.each() if units.bbox().inside(polygon.bbox())]
        ring = max(spanning, key=lambda polygon: polygon.area(), default=None)
    else:
        inside, ring, hole = best
        for island in units.not_inside(hole).each():
            faults.append(f"unit at {um(layout, island.bbox().p1)} lies outside the {kind} ring")
    if ring is None:
        faults.append(f"no {kind} spans the units, so the dummies are not checked")
        return faults

    # Trace the ring net into the row-end islands
    array.extract()
    ring_net = array.netlist.probe_net(array.made["tap"], inner_point(ring))
    if ring_net is None:
        return faults + ["the ring has no net, so the dummies are not checked"]
    faults += check_rail(array, ring_net.cluster_id)
    faults += check_dummies(array, units, ring_net.cluster_id)
    return faults


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m rotor_trim.layout_check",
                                     description="Check the tap ring and row-end dummies of trim array GDS files.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS files, one trim array each")
    parser.add_argument("--polarity", choices=("n", "p"),
                        help="unit polarity of cells not named trim_ia_* or trim_ib_*")
    arguments = parser.parse_args(argv)

    failed = 0
    for path in arguments.gds:
        try:
            faults = check_gds(path, arguments.polarity)
        except Exception as error:
            faults = [f"check crashed ({type(error).__name__}: {error})"]
        print(f"{path.stem}: {'; '.join(faults) if faults else 'pass'}", flush=True)
        failed += bool(faults)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
