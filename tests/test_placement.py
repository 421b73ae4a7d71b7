"""Common-centroid placement"""

import pytest

from rotor_trim.circuit import UnitSize, trim_array
from rotor_trim.placement import grid, place

SIZE = UnitSize(mirror_w=1.0, mirror_l=2.0, switch_w=1.0, switch_l=0.15)
ARRAYS = [(polarity, bits) for polarity in "np" for bits in range(1, 6)]


def groups(array):
    found = {"ref": array.group("ref"), "base": array.group("base")}
    found.update({f"b{bit}": array.bit_units(bit) for bit in range(array.bits)})
    return found


@pytest.mark.parametrize("polarity,bits", ARRAYS)
def test_centroids(polarity, bits):
    placement = place(trim_array(polarity, bits, SIZE))
    print(f"{placement.array.name}: {placement.rows} x {placement.columns}")
    for name, units in groups(placement.array).items():
        x, y = placement.centroid(unit.name for unit in units)
        print(f"  {name}: centroid ({x:+.3f}, {y:+.3f}) pitches")
        assert abs(x) <= 0.5 and abs(y) <= 0.5


@pytest.mark.parametrize("polarity,bits", ARRAYS)
def test_every_unit_once_and_dummies_at_row_ends(polarity, bits):
    placement = place(trim_array(polarity, bits, SIZE))
    array = placement.array
    names = [slot.unit for slot in placement.slots]
    assert len(names) == len(set(names)) == placement.rows * placement.columns
    assert set(names) == {unit.name for unit in array.units + array.dummies}
    for row in range(placement.rows):
        slots = placement.row(row)
        units = placement.units()
        assert units[slots[0].unit].group == "dummy"
        assert units[slots[-1].unit].group == "dummy"


def test_bit0_in_centre():
    placement = place(trim_array("n", 5, SIZE))
    centre_x, centre_y = placement.centre
    slot = placement.slot(placement.array.bit_units(0)[0].name)
    assert (slot.column, slot.row) == (centre_x, centre_y)


def test_centroid_sees_an_offset():
    # A group moved off centre must show it, in both directions
    placement = place(trim_array("n", 3, SIZE))
    outer = [slot.unit for slot in placement.row(0)][1:3]
    x, y = placement.centroid(outer)
    assert x < -0.5 and y < 0
    outer = [slot.unit for slot in placement.row(placement.rows - 1)][-3:-1]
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


def test_placement_is_repeatable():
    first = place(trim_array("p", 4, SIZE))
    second = place(trim_array("p", 4, SIZE))
    assert first.slots == second.slots
