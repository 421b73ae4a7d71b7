"""Common-centroid placement of a trim array"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .circuit import TrimArray

# Assumed slot height over width (the default slot of both arrays is drawn at 2.45);
# it only steers the choice of rows
UNIT_ASPECT = 1.8

# Longest side of a grid over its shortest, in slots weighted by UNIT_ASPECT
LONGEST_SIDE = 4


@dataclass(frozen=True)
class Slot:
    row: int
    column: int
    unit: str


@dataclass(frozen=True)
class Reach:
    """The most slots across and down, dummies included, that keep every unit within reach of a tap."""

    columns: int
    rows: int

    def holds(self, rows: int, columns: int) -> bool:
        # A ring reaches every slot of a grid that is narrow enough in either direction
        return columns <= self.columns or rows <= self.rows


@dataclass(frozen=True)
class Placement:
    """Rows of slots; rows 0 and rows - 1 and columns 0 and columns - 1 hold only dummies."""

    array: TrimArray
    rows: int
    columns: int
    slots: tuple[Slot, ...]
    inverter_order: tuple[int, ...]

    @property
    def centre(self) -> tuple[float, float]:
        return ((self.columns - 1) / 2, (self.rows - 1) / 2)

    def row(self, index: int) -> list[Slot]:
        return sorted((slot for slot in self.slots if slot.row == index), key=lambda slot: slot.column)

    def slot(self, unit: str) -> Slot:
        for slot in self.slots:
            if slot.unit == unit:
                return slot
        raise KeyError(unit)

    def units(self) -> dict:
        return {unit.name: unit for unit in self.array.units + self.array.dummies}

    def centroid(self, names) -> tuple[float, float]:
        """Mean slot position of the named units, in unit pitches from the array centre."""
        names = list(names)
        if not names:
            raise ValueError("no units to take a centroid of")
        places = [self.slot(name) for name in names]
        centre_x, centre_y = self.centre
        return (sum(slot.column for slot in places) / len(places) - centre_x,
                sum(slot.row for slot in places) / len(places) - centre_y)


def grid(count: int, aspect: float = UNIT_ASPECT, reach: Reach | None = None) -> tuple[int, int]:
    """Odd unit rows and odd inner columns for count units, near square as drawn with the dummies around."""
    best = None
    for rows in range(1, count + 1, 2):
        columns = math.ceil(count / rows)
        columns += 1 - columns % 2
        across, down = columns + 2, (rows + 2) * aspect
        if down > LONGEST_SIDE * across:
            break
        if across > LONGEST_SIDE * down:
            continue
        if reach is not None and not reach.holds(rows + 2, columns + 2):
            continue
        spare = rows * columns - count
        cost = spare / count + abs(math.log(across / down))
        if best is None or cost < best[0] - 1e-12:
            best = (cost, rows, columns)
    if best is None:
        within = "" if reach is None else f" at most {reach.columns} slots wide or {reach.rows} slots tall,"
        raise ValueError(f"no grid of {count} units is{within} at most {LONGEST_SIDE} times as long as wide")
    return best[1], best[2]


def _spread(groups: dict[str, int], pairs: int) -> list[str]:
    """Give each pair position a group, spreading every group from the centre outwards."""
    wanted = []
    for name, count in groups.items():
        wanted += [((index + 0.5) * pairs / count, name) for index in range(count)]
    wanted.sort()
    return [name for _, name in wanted]


def place(array: TrimArray, aspect: float = UNIT_ASPECT, reach: Reach | None = None) -> Placement:
    """Put every unit in common-centroid order, with bit 0 at the centre and a ring of dummies around."""
    count = len(array.units)
    if count % 2 == 0:
        raise ValueError(f"{array.name}: {count} units leave no centre slot for bit 0")
    unit_rows, inner = grid(count, aspect, reach)
    spare = unit_rows * inner - count
    rows, columns = unit_rows + 2, inner + 2

    # Inner slots in point-symmetric pairs, nearest the centre first
    centre_x, centre_y = (columns - 1) / 2, (rows - 1) / 2
    inner_slots = [(row, column) for row in range(1, rows - 1) for column in range(1, columns - 1)]
    middle = (round(centre_y), round(centre_x))
    paired = []
    for row, column in inner_slots:
        twin = (rows - 1 - row, columns - 1 - column)
        if (row, column) < twin:
            distance = math.hypot((column - centre_x), (row - centre_y) * aspect)
            paired.append((distance, (row, column), twin))
    paired.sort()

    # Pair counts of every group but bit 0, which takes the centre
    groups: dict[str, list[str]] = {}
    for unit in array.units:
        key = unit.group if unit.bit is None else f"b{unit.bit}"
        groups.setdefault(key, []).append(unit.name)
    centre_unit = groups.pop("b0")
    if len(centre_unit) != 1:
        raise ValueError(f"{array.name}: bit 0 must be one unit")
    real_pairs = len(paired) - spare // 2
    order = _spread({name: len(members) // 2 for name, members in groups.items()}, real_pairs)

    # Fill slots that no unit takes with dummies, at the outermost pairs
    edge = [(row, column) for row in range(rows) for column in range(columns)
            if row in (0, rows - 1) or column in (0, columns - 1)]
    array = array.with_dummies(spare + len(edge))
    dummy_names = [unit.name for unit in array.dummies]

    taken = {middle: centre_unit[0]}
    queues = {name: list(members) for name, members in groups.items()}
    for (_, first, second), name in zip(paired, order):
        taken[first] = queues[name].pop(0)
        taken[second] = queues[name].pop(0)
    leftover = paired[len(order):]
    for _, first, second in leftover:
        taken[first] = dummy_names.pop(0)
        taken[second] = dummy_names.pop(0)

    # Dummy rows above and below, and a dummy at each row end
    for position in edge:
        taken[position] = dummy_names.pop(0)

    slots = tuple(Slot(row, column, name) for (row, column), name in sorted(taken.items()))
    inverter_order = tuple(inverter.bit for inverter in array.inverters)
    return Placement(array, rows, columns, slots, inverter_order)
