"""Common-centroid placement"""

import dataclasses

import pytest

from rotor_trim.circuit import UnitSize, trim_array
from rotor_trim.placement import LONGEST_SIDE, UNIT_ASPECT, Reach, Slot, grid, place

SIZE = UnitSize(mirror_w=1.0, mirror_l=2.0, switch_w=1.0, switch_l=0.15)
ARRAYS = [(polarity, bits) for polarity in "np" for bits in range(1, 6)]


def groups(array):
    found = {"ref": array.group("ref"), "base": array.group("base")}
    found.update({f"b{bit}": array.bit_units(bit) for bit in range(array.bits)})
    return found


def group_of(unit):
    return unit.group if unit.bit is None else f"b{unit.bit}"


def asymmetry(placement):
    """Slots whose mirror image about the centre holds a unit of another group."""
    units = placement.units()
    found = {(slot.row, slot.column): group_of(units[slot.unit]) for slot in placement.slots}
    return [(place, group) for place, group in sorted(found.items())
            if found.get((placement.rows - 1 - place[0], placement.columns - 1 - place[1])) != group]


def swapped(placement, first, second):
    """The placement with two units traded between their slots."""
    trade = {first: second, second: first}
    slots = tuple(Slot(slot.row, slot.column, trade.get(slot.unit, slot.unit)) for slot in placement.slots)
    return dataclasses.replace(placement, slots=slots)


@pytest.mark.parametrize("polarity,bits", ARRAYS)
def test_point_symmetry(polarity, bits):
    placement = place(trim_array(polarity, bits, SIZE))
    print(f"{placement.array.name}: {placement.rows} x {placement.columns}")
    assert asymmetry(placement) == []
    for name, units in groups(placement.array).items():
        x, y = placement.centroid(unit.name for unit in units)
        print(f"  {name}: centroid ({x:+.3f}, {y:+.3f}) pitches")
        assert (x, y) == (0, 0)


def test_swap_breaks_symmetry():
    # Units of two groups traded about 40 um apart must show, and so must the trade back
    placement = place(trim_array("n", 5, UnitSize(mirror_w=1.0, mirror_l=4.0, switch_w=1.0, switch_l=0.15)))
    first, second = placement.slot("b4_8"), placement.slot("base31")
    print(f"b4_8 at {first.row}, {first.column}; base31 at {second.row}, {second.column}")
    broken = swapped(placement, "b4_8", "base31")
    faults = [place for place, _ in asymmetry(broken)]
    print(f"asymmetric slots: {faults}")
    twins = [(broken.rows - 1 - slot.row, broken.columns - 1 - slot.column) for slot in (first, second)]
    assert sorted(faults) == sorted([(first.row, first.column), (second.row, second.column), *twins])
    x, y = broken.centroid(unit.name for unit in broken.array.bit_units(4))
    print(f"bit 4 centroid ({x:+.3f}, {y:+.3f}) pitches")
    assert (x, y) != (0, 0)
    assert asymmetry(swapped(broken, "b4_8", "base31")) == []


@pytest.mark.parametrize("polarity,bits", ARRAYS)
def test_every_unit_once_and_dummies_around(polarity, bits):
    placement = place(trim_array(polarity, bits, SIZE))
    array = placement.array
    units = placement.units()
    names = [slot.unit for slot in placement.slots]
    assert len(names) == len(set(names)) == placement.rows * placement.columns
    assert set(names) == {unit.name for unit in array.units + array.dummies}
    for row in range(placement.rows):
        slots = placement.row(row)
        assert units[slots[0].unit].group == "dummy"
        assert units[slots[-1].unit].group == "dummy"
    for row in (0, placement.rows - 1):
        assert {units[slot.unit].group for slot in placement.row(row)} == {"dummy"}


def test_bit0_in_centre():
    placement = place(trim_array("n", 5, SIZE))
    centre_x, centre_y = placement.centre
    slot = placement.slot(placement.array.bit_units(0)[0].name)
    assert (slot.column, slot.row) == (centre_x, centre_y)


def test_centroid_sees_an_offset():
    # A group moved off centre must show it, in both directions
    placement = place(trim_array("n", 3, SIZE))
    outer = [slot.unit for slot in placement.row(1)][1:3]
    x, y = placement.centroid(outer)
    assert x < -0.5 and y < 0
    outer = [slot.unit for slot in placement.row(placement.rows - 2)][-3:-1]
    x, y = placement.centroid(outer)
    assert x > 0.5 and y > 0
    with pytest.raises(ValueError):
        placement.centroid([])


def test_grid_is_odd_and_large_enough():
    for count in (7, 11, 19, 35, 67, 131):
        rows, columns = grid(count)
        print(f"{count} units: {rows} x {columns}")
        assert rows % 2 == columns % 2 == 1
        assert rows * columns >= count


def test_grid_counts_the_dummy_rows():
    # Seven units in one row make 3 x 9 slots with the dummies, which is nearer square as drawn than 5 x 5
    print(f"7 units: {grid(7)}")
    assert grid(7) == (1, 7)


def test_reach_in_either_direction():
    print("a grid within reach across, down or neither")
    assert Reach(columns=13, rows=5).holds(rows=9, columns=13)
    assert not Reach(columns=13, rows=5).holds(rows=9, columns=15)
    assert Reach(columns=5, rows=9).holds(rows=9, columns=15)
    assert not Reach(columns=5, rows=9).holds(rows=11, columns=15)


def test_grid_takes_the_widest_within_reach():
    free = grid(67)
    print(f"67 units: {free} free, {grid(67, reach=Reach(13, 0))} in 13 columns, {grid(67, reach=Reach(11, 0))} in 11")
    assert free == (7, 11)
    assert grid(67, reach=Reach(13, 0)) == free
    assert grid(67, reach=Reach(11, 0)) == (9, 9)
    rows, columns = grid(67, reach=Reach(0, 5))
    print(f"67 units in 5 rows: {rows} x {columns}")
    assert (rows, columns) == (3, 23)


def test_grid_refuses_what_it_cannot_reach():
    # 223 units fit 11 inner columns of 25 rows, just within the longest side, but not 9 columns
    assert grid(223, reach=Reach(13, 0)) == (21, 11)
    with pytest.raises(ValueError, match="no grid of 223 units"):
        grid(223, reach=Reach(11, 5))


def test_grid_is_never_too_long():
    for count in (7, 67, 223):
        for reach in (Reach(13, 0), Reach(0, 5), Reach(0, 7), None):
            try:
                rows, columns = grid(count, reach=reach)
            except ValueError:
                print(f"{count} units within {reach}: no grid")
                continue
            across, down = columns + 2, (rows + 2) * UNIT_ASPECT
            print(f"{count} units within {reach}: {rows} x {columns}")
            assert max(across, down) <= LONGEST_SIDE * min(across, down)


def test_place_keeps_the_reach():
    array = trim_array("n", 5, SIZE)
    placement = place(array, reach=Reach(11, 0))
    print(f"{placement.array.name} within 11 columns: {placement.rows} x {placement.columns}")
    assert placement.columns <= 11
    assert asymmetry(placement) == []


def test_placement_is_repeatable():
    first = place(trim_array("p", 4, SIZE))
    second = place(trim_array("p", 4, SIZE))
    assert first.slots == second.slots
