"""Trim array layout check"""

from __future__ import annotations

import argparse
import re
import statistics
import sys
from dataclasses import dataclass, field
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
ALWAYS_ON = {"n": "VDD", "p": "VSS"}
KINDS = {"trim_ia_": "n", "trim_ib_": "p"}
RING_NAMES = {"n": "p-tap", "p": "n-tap"}
TERMINALS = ("mirror gate", "switch gate", "source", "middle node", "drain")
BIT_LABEL = re.compile(r"B\d+$")

# Manufacturing grid in nm, the most that a group's centroid may sit off the array centre
GRID = 5

# Select implant enclosure of diffusion and tap in nm (nsd.5a and psd.5a). Neither the kit's
# KLayout deck nor Magic's full rules check it away from a butted junction.
IMPLANT_ENCLOSURE = 125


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


def spans(boxes: list[tuple[int, int]]) -> list[list[int]]:
    """Group indices of (low, high) ranges into clusters of overlapping ranges, from the lowest up."""
    order = sorted(range(len(boxes)), key=lambda index: boxes[index][0])
    clusters, reach = [], None
    for index in order:
        low, high = boxes[index]
        if clusters and low < reach:
            clusters[-1].append(index)
            reach = max(reach, high)
        else:
            clusters.append([index])
            reach = high
    return clusters


def listed(numbers: list[int]) -> str:
    return ", ".join(str(number) for number in numbers)


@dataclass(eq=False)
class Island:
    """One diffusion island and, when it is a two-gate stack, its gates and pieces in stack order."""

    polygon: db.Polygon
    gates: list[db.Polygon] = field(default_factory=list)
    pieces: list[db.Polygon] = field(default_factory=list)
    ends: tuple[db.Polygon, db.Polygon] | None = None
    middle: db.Polygon | None = None
    problem: str | None = None
    nets: dict[str, int | None] = field(default_factory=dict)
    middle_contacted: bool = False
    row: int = -1
    column: int = -1
    where: str = ""

    @property
    def box(self) -> db.Box:
        return self.polygon.bbox()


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
        self.labels: dict[int, set[str]] = {}
        self.derived: dict[int, set[str]] = {}

    def missing_layers(self) -> list[str]:
        """Layers that the check reads and that hold no shape. Missing nwell or tap fails the ring test instead."""
        wanted = [name for name in LAYERS if name not in ("nwell", "tap")]
        return [f"{name} ({LAYERS[name][0]}/{LAYERS[name][1]})" for name in wanted if self.region[name].is_empty()]

    def islands(self) -> list[Island]:
        """Every diffusion island, with its gates and source/drain pieces sorted out."""
        found = [Island(polygon) for polygon in self.region["diff"].each()]
        gates = self.region["diff"] & self.region["poly"]
        for gate in gates.each():
            self._owner(found, gate).gates.append(gate)
        for piece in self.region["sd"].each():
            self._owner(found, piece).pieces.append(piece)

        contacted = {self._key(piece) for piece in self.region["sd"].overlapping(self.region["licon"]).each()}
        for island in found:
            self._stack(island)
            if island.middle is not None:
                island.middle_contacted = self._key(island.middle) in contacted
        return found

    @staticmethod
    def _key(polygon: db.Polygon) -> tuple[int, int, int, int]:
        box = polygon.bbox()
        return (box.left, box.bottom, box.right, box.top)

    @staticmethod
    def _owner(islands: list[Island], shape: db.Polygon) -> Island:
        point = inner_point(shape)
        for island in islands:
            if island.box.contains(point) and island.polygon.inside(point):
                return island
        raise CheckError(f"a gate or diffusion piece at {point} lies on no diffusion island")

    @staticmethod
    def _stack(island: Island) -> None:
        """Sort a two-gate island into its gates, its two ends and its middle node."""
        count = len(island.gates)
        if count != 2:
            named = {0: "no gate crosses it", 1: "only 1 gate crosses it"}
            island.problem = named.get(count, f"{count} gates cross it")
            return

        # Order the gates along the stack
        first, second = (gate.bbox() for gate in island.gates)
        stacked_up = min(first.right, second.right) > max(first.left, second.left)
        island.gates.sort(key=lambda gate: gate.bbox().bottom if stacked_up else gate.bbox().left)

        # Tell the ends, which touch one gate each, from the middle
        gates = [db.Region(gate) for gate in island.gates]
        ends, middles = {}, []
        for piece in island.pieces:
            touched = [index for index, gate in enumerate(gates) if not db.Region(piece).interacting(gate).is_empty()]
            if len(touched) == 2:
                middles.append(piece)
            elif len(touched) == 1:
                ends.setdefault(touched[0], []).append(piece)
        if len(island.pieces) != 3 or len(middles) != 1 or [len(ends.get(index, [])) for index in (0, 1)] != [1, 1]:
            island.problem = f"its gates cut it into {len(island.pieces)} pieces, not two ends and a middle node"
            return
        island.ends = (ends[0][0], ends[1][0])
        island.middle = middles[0]

    def ring_tap(self) -> db.Region:
        """Tap of the kind that the ring must be: p-tap outside nwell or n-tap inside it."""
        tap, nwell = self.region["tap"], self.region["nwell"]
        if self.polarity == "n":
            kind = (tap & self.region["psdm"]) - self.region["nsdm"] - nwell
        else:
            kind = ((tap & self.region["nsdm"]) - self.region["psdm"]) & nwell

        # Merge with strict coherence, because by default a ring joined only at one corner point still has a hole
        return kind.merged(True, 0)

    def open_reason(self) -> str:
        """Why no closed ring of the wanted kind is found, setting aside a pfet array's p-tap guard ring."""
        kind = RING_NAMES[self.polarity]
        ptap = (self.region["tap"] & self.region["psdm"]) - self.region["nsdm"]
        guard = (ptap - self.region["nwell"]).merged(True, 0)
        every = [polygon for polygon in self.region["tap"].merged(True, 0).each() if polygon.holes()]
        closed = every
        if self.polarity == "p":
            closed = [polygon for polygon in every if not (db.Region(polygon) - guard).is_empty()]
        if closed:
            return f"a closed tap ring is there but not all of it is {kind}"
        return "the tap has no closed ring" + (" other than a p-tap guard ring" if len(every) > len(closed) else "")

    def wrong_implant(self, island: Island) -> bool:
        """An island not fully under its own select implant, or on the wrong side of the nwell."""
        shape, nwell = db.Region(island.polygon), self.region["nwell"]
        if self.polarity == "n":
            good = shape.inside(self.region["nsdm"]).not_overlapping(self.region["psdm"]).not_overlapping(nwell)
        else:
            good = shape.inside(self.region["psdm"]).not_overlapping(self.region["nsdm"]).inside(nwell)
        return good.is_empty()

    def extract(self) -> None:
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

    def net(self, layer: str, point: db.Point) -> int | None:
        net = self.netlist.probe_net(self.made[layer], point)
        return None if net is None else net.cluster_id

    def read_labels(self) -> None:
        """Names of the nets that carry a label on metal in the top cell."""
        for metal, layer, datatype in LABELS:
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each(db.Shapes.STexts):
                cluster = self.net(metal, shape.text_pos)
                if cluster is not None:
                    self.labels.setdefault(cluster, set()).add(shape.text_string)

    def name_outputs(self, islands: list[Island]) -> None:
        """Name the unlabelled nets that a device driven by bit k reaches outside the ring as Bk_N."""
        for island in islands:
            for gate in island.gates:
                driven = self.labels.get(self.net("poly", inner_point(gate)), ())
                bits = {name for name in driven if BIT_LABEL.match(name)}
                if not bits:
                    continue
                for piece in island.pieces:
                    if db.Region(piece).interacting(db.Region(gate)).is_empty():
                        continue
                    cluster = self.net("sd", inner_point(piece))
                    if cluster is not None and cluster not in self.labels:
                        self.derived.setdefault(cluster, set()).update(f"{bit}_N" for bit in bits)

    def name(self, cluster: int | None) -> str:
        if cluster is None:
            return "no net"
        found = self.labels.get(cluster) or self.derived.get(cluster)
        return "/".join(sorted(found)) if found else "an unlabelled net"

    def has(self, cluster: int | None, name: str) -> bool:
        return name in self.labels.get(cluster, ())

    def is_bit(self, cluster: int | None) -> bool:
        """A switch net of a bit: the bit itself for nfet units, an inverted bit for pfet units."""
        if self.polarity == "n":
            return any(BIT_LABEL.match(name) for name in self.labels.get(cluster, ()))
        return cluster not in self.labels and bool(self.derived.get(cluster))

    def trace(self, island: Island) -> None:
        island.nets = {"gate 1": self.net("poly", inner_point(island.gates[0])),
                       "gate 2": self.net("poly", inner_point(island.gates[1])),
                       "end 1": self.net("sd", inner_point(island.ends[0])),
                       "end 2": self.net("sd", inner_point(island.ends[1])),
                       "middle node": self.net("sd", inner_point(island.middle))}


def terminals(island: Island, flipped: bool) -> dict[str, int | None]:
    """Nets by terminal, with the mirror gate first along the stack unless flipped."""
    first, second = ("2", "1") if flipped else ("1", "2")
    nets = island.nets
    return {"mirror gate": nets[f"gate {first}"], "switch gate": nets[f"gate {second}"],
            "source": nets[f"end {first}"], "middle node": nets["middle node"], "drain": nets[f"end {second}"]}


def unit_problems(array: Array, island: Island, flipped: bool, ring_net: int) -> list[str]:
    """How a two-gate island differs from a unit wired as the compiler wires it."""
    nets = terminals(island, flipped)
    rail, on = RAILS[array.polarity], ALWAYS_ON[array.polarity]
    bit = "a bit (Bk)" if array.polarity == "n" else "an inverted bit (Bk_N)"
    problems = []
    if nets["source"] != ring_net:
        problems.append(f"source on {array.name(nets['source'])} (wants {rail}, the ring net)")
    if not array.has(nets["mirror gate"], "IBIAS"):
        problems.append(f"mirror gate on {array.name(nets['mirror gate'])} (wants IBIAS)")

    drain, switch = nets["drain"], nets["switch gate"]
    if array.has(drain, "IBIAS"):
        if not array.has(switch, on):
            problems.append(f"switch gate on {array.name(switch)} (wants {on} beside a drain on IBIAS)")
    else:
        if not array.has(drain, "IOUT"):
            problems.append(f"drain on {array.name(drain)} (wants IBIAS or IOUT)")
        if not (array.has(switch, on) or array.is_bit(switch)):
            problems.append(f"switch gate on {array.name(switch)} (wants {on} or {bit})")
    if island.middle_contacted:
        problems.append("middle node contacted")
    return problems


def off_ring(island: Island, flipped: bool, ring_net: int) -> list[str]:
    nets = terminals(island, flipped)
    return [terminal for terminal in TERMINALS if nets[terminal] != ring_net]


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
            if array.net(metal, shape.text_pos) == ring_net:
                return []
    if not found:
        return [f"no {rail} label on metal in the top cell, so the ring's net is unknown"]
    return [f"the {RING_NAMES[array.polarity]} ring is not on {rail}: no {rail} label lies on its net"]


def check_labels(array: Array) -> list[str]:
    """The unit nets must be labelled, and no net may carry two port names."""
    faults = []
    named = set().union(*array.labels.values()) if array.labels else set()
    for name in ("IBIAS", "IOUT", ALWAYS_ON[array.polarity]):
        if name not in named:
            faults.append(f"no {name} label on metal in the top cell")
    for cluster, names in sorted(array.labels.items()):
        if len(names) > 1:
            faults.append(f"labels {' and '.join(sorted(names))} lie on one net")
    return faults


def grid_of(islands: list[Island]) -> tuple[list[list[Island]], list[list[Island]]]:
    """Rows of islands by overlapping y ranges and columns by overlapping x ranges, from the lower left."""
    rows = [[islands[index] for index in cluster]
            for cluster in spans([(island.box.bottom, island.box.top) for island in islands])]
    columns = [[islands[index] for index in cluster]
               for cluster in spans([(island.box.left, island.box.right) for island in islands])]
    for number, row in enumerate(rows):
        row.sort(key=lambda island: island.box.left)
        for island in row:
            island.row = number
    for number, column in enumerate(columns):
        for island in column:
            island.column = number
    return rows, columns


def even_steps(layout: db.Layout, what: str, edges: list[list[int]]) -> list[str]:
    """Steps between neighbouring rows or columns, each placed at the edge most of its islands share."""
    places = [statistics.mode(group) for group in edges]
    steps = [high - low for low, high in zip(places, places[1:])]
    if not steps:
        return []
    common = statistics.multimode(steps)
    if len(common) > 1:
        spacing = ", ".join(f"{step * layout.dbu:.3f}" for step in steps)
        return [f"{what} are spaced unevenly, with no step most common: {spacing} um"]
    usual = common[0]
    return [f"{what} {index} and {index + 1} are spaced {step * layout.dbu:.3f} um, not {usual * layout.dbu:.3f} um "
            f"as the others" for index, step in enumerate(steps) if step != usual]


def pitch(centres: list[float]) -> float | None:
    steps = [high - low for low, high in zip(centres, centres[1:])]
    return statistics.median(steps) if steps else None


def check_islands(array: Array, islands: list[Island], ring_net: int) -> list[str]:
    """Every island inside the ring is a whole unit or dummy, with dummies on all four sides."""
    layout = array.layout
    faults = []
    rows, columns = grid_of(islands)
    last = len(rows) - 1

    # Name every island by its place
    for number, row in enumerate(rows):
        side = " (bottom)" if number == 0 else " (top)" if number == last else ""
        for place, island in enumerate(row):
            role = "left end" if place == 0 else "right end" if place == len(row) - 1 else f"column {island.column}"
            if len(row) == 1:
                role = "sole island"
            island.where = f"row {number}{side} {role} at {um(layout, island.box.p1)}"

    # Sort out the complete stacks
    stacks = []
    for island in islands:
        if island.problem:
            faults.append(f"{island.where} is not a series stack of two gates ({island.problem})")
        else:
            array.trace(island)
            stacks.append(island)

    # Take the mirror gate on the side where more islands are wired as units
    others = [island for island in stacks if off_ring(island, False, ring_net)]
    fits = [sum(not unit_problems(array, island, flipped, ring_net) for island in others) for flipped in (False, True)]
    flipped = fits[1] > fits[0]
    units = [island for island in others if not unit_problems(array, island, flipped, ring_net)]
    if not others:
        faults.append(f"no units in {array.top.name}: every complete island inside the ring is a dummy")

    # Fill every column of every row
    for number, row in enumerate(rows):
        counts = {}
        for island in row:
            counts[island.column] = counts.get(island.column, 0) + 1
        for column in range(len(columns)):
            if column not in counts:
                x = min(island.box.left for island in columns[column]) * layout.dbu
                faults.append(f"row {number} has no island in column {column} (x = {x:.3f} um)")
            elif counts[column] > 1:
                faults.append(f"row {number} has {counts[column]} islands in column {column}")

    # Space the rows and columns evenly, so the outer units see the same neighbours as the inner ones
    faults += even_steps(layout, "rows", [[island.box.bottom for island in row] for row in rows])
    faults += even_steps(layout, "columns", [[island.box.left for island in column] for column in columns])

    # Dummies at both ends of every row and over the whole top and bottom rows
    for number, row in enumerate(rows):
        for island in {id(island): island for island in (row[0], row[-1])}.values():
            if island in others:
                faults.append(f"{island.where} is not a dummy: {', '.join(off_ring(island, flipped, ring_net))} "
                              f"off the ring net")
        if number in (0, last):
            wrong = [island.column for island in row[1:-1] if island in others]
            if wrong:
                which = "bottom" if number == 0 else "top"
                faults.append(f"the {which} row (row {number}) is not all dummies: the island{'s' * (len(wrong) > 1)} "
                              f"in column{'s' * (len(wrong) > 1)} {listed(wrong)} "
                              f"{'have' if len(wrong) > 1 else 'has'} terminals off the ring net")

    # Wiring of the islands inside
    for island in others:
        if island.row in (0, last) or island in (rows[island.row][0], rows[island.row][-1]):
            continue
        problems = unit_problems(array, island, flipped, ring_net)
        loose = off_ring(island, flipped, ring_net)
        if not problems:
            continue
        if len(loose) <= 2:
            faults.append(f"{island.where} is not a dummy: {', '.join(loose)} off the ring net")
        else:
            faults.append(f"{island.where} is not a unit: {', '.join(problems)}")

    faults += check_alike(array, stacks, units)
    faults += check_centroids(array, islands, units, rows, columns, flipped)
    return faults


def outline(island: Island) -> tuple:
    """Diffusion and gates of an island, relative to its lower left corner."""
    corner = island.box.p1
    shift = db.Trans(-corner.x, -corner.y)
    return (tuple(island.polygon.transformed(shift).each_point_hull()),
            tuple(sorted(tuple(gate.transformed(shift).each_point_hull()) for gate in island.gates)))


def check_alike(array: Array, stacks: list[Island], units: list[Island]) -> list[str]:
    """Every unit and dummy must be drawn as the units mostly are, so that all of them match."""
    shapes = {}
    for island in units or stacks:
        shapes.setdefault(outline(island), []).append(island)
    if not shapes:
        return []
    usual = max(shapes, key=lambda key: len(shapes[key]))
    model = shapes[usual][0]
    size = f"{model.box.width() * array.layout.dbu:.3f} x {model.box.height() * array.layout.dbu:.3f} um"
    faults = []
    for island in stacks:
        if outline(island) == usual:
            continue
        if (island.box.width(), island.box.height()) != (model.box.width(), model.box.height()):
            drawn = f"{island.box.width() * array.layout.dbu:.3f} x {island.box.height() * array.layout.dbu:.3f} um"
            faults.append(f"{island.where} is drawn unlike the units: its diffusion is {drawn}, not {size}")
        else:
            faults.append(f"{island.where} is drawn unlike the units: its diffusion or gates differ in shape or place")
    return faults


def check_centroids(array: Array, islands: list[Island], units: list[Island], rows: list[list[Island]],
                    columns: list[list[Island]], flipped: bool) -> list[str]:
    """Each group of units, told apart by drain and switch nets, must be centred on the array."""
    dbu_nm = array.layout.dbu * 1000
    everything = db.Box()
    for island in islands:
        everything += island.box
    centre_x, centre_y = everything.left + everything.right, everything.bottom + everything.top

    # Unit pitches from the row and column centres, for the fault message only
    row_centres = [sum(island.box.bottom + island.box.top for island in row) / 2 / len(row) for row in rows]
    column_centres = [sum(island.box.left + island.box.right for island in column) / 2 / len(column)
                      for column in columns]
    pitch_x, pitch_y = pitch(column_centres), pitch(row_centres)

    groups: dict[tuple, list[Island]] = {}
    for island in units:
        nets = terminals(island, flipped)
        groups.setdefault((nets["drain"], nets["switch gate"]), []).append(island)

    faults = []
    limit = GRID / dbu_nm
    for (drain, switch), members in groups.items():
        count = len(members)

        # Work in doubled coordinates, so the test is exact in integers
        twice_x = sum(island.box.left + island.box.right for island in members) - count * centre_x
        twice_y = sum(island.box.bottom + island.box.top for island in members) - count * centre_y
        if abs(twice_x) <= 2 * count * limit and abs(twice_y) <= 2 * count * limit:
            continue
        x, y = twice_x / 2 / count, twice_y / 2 / count
        pitches = ""
        if pitch_x and pitch_y:
            pitches = f", ({x / pitch_x:+.3f}, {y / pitch_y:+.3f}) unit pitches"
        faults.append(f"centroid of the {count} unit{'s' * (count > 1)} with drain on {array.name(drain)} "
                      f"and switch gate on {array.name(switch)} lies ({x * dbu_nm:+.1f}, {y * dbu_nm:+.1f}) nm{pitches} "
                      f"from the array centre, more than one {GRID} nm grid step")
    return faults


def check_guard(array: Array, islands: list[Island]) -> list[str]:
    """A pfet array needs a closed p-tap ring on VSS, outside every nwell, around the well of its units."""
    inside = db.Region()
    for island in islands:
        inside.insert(island.polygon)
    well = array.region["nwell"].interacting(inside)
    if well.is_empty():
        return ["no n-well holds the units, so the p-tap guard ring is not checked"]

    # Find the closed p-tap rings around the units, preferring one clear of the well and then the tightest
    nwell = array.region["nwell"]
    ptap = ((array.region["tap"] & array.region["psdm"]) - array.region["nsdm"]).merged(True, 0)
    found = []
    for polygon in ptap.each():
        for index in range(polygon.holes()):
            hole = hole_region(polygon, index)
            if (inside - hole).is_empty():
                overlaps = not (db.Region(polygon) & nwell).is_empty()
                found.append((overlaps, hole.area(), polygon))
    if not found:
        closed = any((inside - hole_region(polygon, index)).is_empty()
                     for polygon in array.region["tap"].merged(True, 0).each() for index in range(polygon.holes())
                     if not (db.Region(polygon) - nwell).is_empty())
        reason = "a closed tap ring outside the well is there but not all of it is p-tap" if closed else \
            "the p-tap has no closed ring around the units"
        return [f"no closed p-tap guard ring around the n-well of the units ({reason})"]

    overlaps, _, guard = min(found, key=lambda item: item[:2])
    faults = []
    if overlaps:
        faults.append("the p-tap guard ring overlaps the n-well")
    cluster = array.net("tap", inner_point(guard))
    if not array.has(cluster, "VSS"):
        faults.append("the p-tap guard ring is not on VSS: no VSS label lies on its net")
    return faults


def check_implants(array: Array) -> list[str]:
    """Every diffusion and tap lies IMPLANT_ENCLOSURE inside the select implant over it, except along an edge
    that butts diffusion or tap under the other implant."""
    active = (array.region["diff"] + array.region["tap"]).merged()
    faults = []
    for implant, other, rule in (("nsdm", "psdm", "nsd.5a"), ("psdm", "nsdm", "psd.5a")):
        # Take the part under the implant, so that one running out of it has an edge on the implant's edge
        under = active & array.region[implant]
        markers = array.region[implant].enclosing_check(under, IMPLANT_ENCLOSURE, False, db.Metrics.Euclidian)
        butted = under.edges() & (active & array.region[other]).edges()
        short = markers.second_edges() - butted
        if short.is_empty():
            continue
        places = sorted((edge.bbox().center() for edge in short.each()), key=lambda point: (point.x, point.y))
        shown = ", ".join(um(array.layout, point) for point in places[:3])
        more = f" and {len(places) - 3} more" if len(places) > 3 else ""
        edges = f"{len(places)} edge{'s' if len(places) > 1 else ''}"
        faults.append(f"diffusion or tap less than {IMPLANT_ENCLOSURE / 1000:g} um inside {implant} ({rule}) "
                      f"at {edges}: {shown}{more}")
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
    if missing := array.missing_layers():
        return [f"no shapes on {', '.join(missing)} in {top.name}, so it can't be checked"]
    faults = []

    # Find the units, which are the islands crossed by two gates
    try:
        islands = array.islands()
    except CheckError as error:
        return [str(error)]
    stacks = db.Region()
    for island in islands:
        if len(island.gates) == 2:
            stacks.insert(island.polygon)
    if stacks.is_empty():
        return [f"no units (diffusion islands crossed by two gates) in {top.name}"]
    for island in islands:
        if len(island.gates) == 2 and array.wrong_implant(island):
            wanted = "an nfet (under nsdm, outside nwell)" if polarity == "n" else "a pfet (under psdm, inside nwell)"
            faults.append(f"unit at {um(layout, island.box.p1)} is not {wanted}")
    faults += check_implants(array)

    # Find the closed ring whose hole holds the most islands
    tap = array.ring_tap()
    best = None
    for polygon in tap.each():
        for index in range(polygon.holes()):
            hole = hole_region(polygon, index)
            held = [island for island in islands if not db.Region(island.polygon).inside(hole).is_empty()]
            if held and (best is None or (len(held), -hole.area()) > (len(best[0]), -best[2].area())):
                best = (held, polygon, hole)

    if best is None:
        faults.append(f"no closed {kind} ring around the units ({array.open_reason()})")

        # Fall back on an open ring that spans the units, so the islands are still checked
        spanning = [polygon for polygon in tap.each() if stacks.bbox().inside(polygon.bbox())]
        ring = max(spanning, key=lambda polygon: polygon.area(), default=None)
        if ring is not None:
            held = [island for island in islands if island.box.inside(ring.bbox())]
    else:
        held, ring, hole = best
        for island in stacks.not_inside(hole).each():
            faults.append(f"unit at {um(layout, island.bbox().p1)} lies outside the {kind} ring")
    if ring is None:
        return faults + [f"no {kind} spans the units, so the islands are not checked"]
    if not held:
        return faults + [f"no diffusion island inside the {kind} ring"]

    # Trace nets from the ring into every island
    array.extract()
    ring_net = array.net("tap", inner_point(ring))
    if ring_net is None:
        return faults + ["the ring has no net, so the islands are not checked"]
    array.read_labels()
    outside = [island for island in islands if not any(island is other for other in held)]
    if polarity == "p":
        array.name_outputs(outside)
    faults += check_rail(array, ring_net)
    faults += check_labels(array)
    faults += check_islands(array, held, ring_net)
    if polarity == "p":
        faults += check_guard(array, held)
    return faults


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m rotor_trim.layout_check",
        description="Check the rings, dummies, unit wiring and centroids of trim array GDS files.")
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
