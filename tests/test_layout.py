"""Trim array layout tests"""

import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from rotor_trim.circuit import UnitSize, arrays_from_spec, load_design, load_spec, trim_array  # noqa: E402
from rotor_trim.layout import reach, write_array  # noqa: E402
from rotor_trim.layout.array import _most_slots, draw_array  # noqa: E402
from rotor_trim.layout.devices import inverter_geometry, unit_geometry  # noqa: E402
from rotor_trim.layout.rules import LAYERS, nm  # noqa: E402
from rotor_trim.placement import place  # noqa: E402

CELLS = ["trim_ia_b2", "trim_ib_b2", "trim_ib_b5"]


def _placement(name):
    arrays = {array.name: array for array in arrays_from_spec(load_spec(ROOT / "specs" / "cccta.toml"),
                                                                            load_design(ROOT / "tests/cases/design.toml"))}
    return place(arrays[name])


@pytest.fixture(scope="module", params=CELLS)
def written(request, tmp_path_factory):
    name = request.param
    folder = tmp_path_factory.mktemp(name)
    placement = _placement(name)
    print(f"writing {name} twice", flush=True)
    first = write_array(placement, folder / "first.gds", folder / "first.lef")
    second = write_array(placement, folder / "second.gds", folder / "second.lef")
    return placement, first, second


def test_same_bytes(written):
    placement, (gds, lef), (gds_again, lef_again) = written
    print(f"comparing the two writes of {placement.array.name}", flush=True)
    assert gds.read_bytes() == gds_again.read_bytes()
    assert lef.read_text() == lef_again.read_text()


def test_port_labels_on_metal(written):
    placement, (gds, _), _ = written
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == placement.array.name
    print(f"checking {len(placement.array.ports)} port labels of {top.name}", flush=True)

    # Find each label on its pin shape, over drawn metal
    found = {}
    for metal in ("li1", "met1", "met2", "met3"):
        drawn = db.Region(top.shapes(layout.layer(*LAYERS[metal])))
        pins = db.Region(top.shapes(layout.layer(*LAYERS[f"{metal}.pin"])))
        for purpose in ("label", "pin"):
            for shape in top.shapes(layout.layer(*LAYERS[f"{metal}.{purpose}"])).each(db.Shapes.STexts):
                spot = db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1)
                if not (db.Region(spot) & drawn).is_empty() and not (db.Region(spot) & pins).is_empty():
                    found.setdefault(shape.text.string, set()).add(purpose)
    for port in placement.array.ports:
        assert found.get(port) == {"label", "pin"}, f"{port} lacks a label or pin on metal"


def test_lef_pins(written):
    placement, (gds, lef), _ = written
    text = lef.read_text()
    print(f"reading the PINs of {lef.name}", flush=True)
    assert re.search(rf"^MACRO {placement.array.name}$", text, re.M)
    assert re.search(r"^\s*CLASS BLOCK ;", text, re.M)
    assert re.findall(r"^\s*PIN (\S+)", text, re.M) == list(placement.array.ports)

    # Compare SIZE with the drawn boundary
    layout = db.Layout()
    layout.read(str(gds))
    boundary = db.Region(layout.top_cell().shapes(layout.layer(*LAYERS["boundary"]))).bbox()
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    assert (round(width * 1000), round(height * 1000)) == (boundary.width(), boundary.height())


# Drawing limits

def _array(polarity="n", bits=2, reference_units=4, base_units=None, **sizes):
    size = dict(mirror_w=1.0, mirror_l=4.0, switch_w=1.0, switch_l=0.15)
    size.update(sizes)
    if "mirror_w" in sizes:
        size["switch_w"] = sizes["mirror_w"]
    return trim_array(polarity, bits, UnitSize(**size), reference_units, base_units)


def _drawn(placement):
    """Merged regions of every layer of a drawn array."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = draw_array(placement, layout)
    return {name: db.Region(cell.shapes(layout.layer(*number))).merged() for name, number in LAYERS.items()}


@pytest.mark.parametrize("name", [f"trim_{kind}_b{bits}" for kind in ("ia", "ib") for bits in range(1, 6)])
def test_default_arrays_within_reach(name):
    placement = _placement(name)
    limit = reach(placement.array)
    print(f"{name}: {placement.rows} x {placement.columns} slots, reach {limit}")
    assert limit.holds(placement.rows, placement.columns)
    assert place(placement.array, reach=limit).slots == placement.slots


def test_reach_at_its_limit():
    # 13 slots of 2.235 um put the centre 13 x 2.235 / 2 + 0.47 = 14.9975 um from the ring contacts, 2.24 um slots
    # put it 15.03 um away
    inside, past = _array(bits=5, mirror_w=1.035), _array(bits=5, mirror_w=1.04)
    print(f"mirror_w 1.035: {reach(inside)}, 1.04: {reach(past)}")
    assert reach(inside).columns == 13
    assert reach(past).columns == 11
    assert place(past, reach=reach(past)).columns == 11


def test_most_slots():
    print("most slots within LU.2 of the ring for a few pitches and diffusions")
    # The centre of 13 slots of 2.2 um lies 14.77 um from the ring contacts, of 15 slots 15.87 um
    assert _most_slots(2200, 600, 1600) == 13
    assert _most_slots(2235, 600, 1635) == 13
    assert _most_slots(2240, 600, 1640) == 11

    # A narrow diffusion at either side of a wide slot leaves the centre bare, and counts the same both ways
    assert _most_slots(10000, 0, 100) == _most_slots(10000, 9900, 10000) == 3
    assert _most_slots(31000, 100, 200) == _most_slots(31000, 30800, 30900) == 1
    assert _most_slots(31000, 15000, 15100) == 0


def test_reach_names_the_keys():
    # 223 units fit 11 inner columns of 2.235 um slots, but not 9 inner columns of 2.24 um slots
    inside = _array(bits=5, reference_units=64, base_units=128, mirror_w=1.035)
    placement = place(inside, reach=reach(inside))
    print(f"{inside.name} with 223 units: {placement.rows} x {placement.columns}")
    assert placement.columns == 13
    with pytest.raises(ValueError) as refused:
        reach(_array(bits=5, reference_units=64, base_units=128, mirror_w=1.04))
    print(refused.value)
    for key in ("mirror_w", "reference_units", "base of"):
        assert key in str(refused.value)


def test_drawing_refuses_a_grid_out_of_reach():
    past = _array(bits=5, mirror_w=1.04)
    placement = place(past)
    print(f"{past.name} placed without its reach: {placement.rows} x {placement.columns}")
    assert placement.columns == 13
    with pytest.raises(ValueError, match="mirror_w"):
        draw_array(placement, db.Layout())


@pytest.mark.parametrize("mirror_l,switch_l", [(0.15, 0.15), (0.4, 0.15), (0.45, 0.15), (0.6, 0.15), (0.15, 0.4),
                                               (0.15, 0.6), (4.0, 0.15)])
def test_short_gates_keep_npc_apart(mirror_l, switch_l):
    array = _array(bits=2, mirror_l=mirror_l, switch_l=switch_l)
    geometry = unit_geometry(array.size)
    regions = _drawn(place(array, reach=reach(array)))
    close = regions["npc"].space_check(nm("npc.2"))
    print(f"mirror_l {mirror_l}, switch_l {switch_l}: slot {geometry.pitch_x} nm, {close.count()} npc pairs too close")
    assert close.is_empty()


@pytest.mark.parametrize("key,sizes", [
    ("mirror_w", {"mirror_w": 0.795}), ("mirror_w", {"mirror_w": 1.0004}), ("mirror_l", {"mirror_l": 4.002}),
    ("switch_l", {"switch_l": 0.151}), ("inverter_l", {"inverter_l": 0.155}), ("inverter_nfet_w", {"inverter_nfet_w": 0.423})])
def test_sizes_the_drawing_refuses(key, sizes):
    size = dict(mirror_w=1.0, mirror_l=4.0, switch_w=1.0, switch_l=0.15)
    size.update(sizes)
    with pytest.raises(ValueError) as refused:
        unit_geometry(UnitSize(**size))
        inverter_geometry(UnitSize(**size))
    print(refused.value)
    assert str(refused.value).startswith(f"{key} = ")


def test_long_gates_keep_the_slot():
    kept, widened = unit_geometry(UnitSize(1.0, 0.6, 1.0, 0.15)), unit_geometry(UnitSize(1.0, 0.55, 1.0, 0.15))
    print(f"mirror_l 0.6: slot {kept.pitch_x} nm, 0.55: {widened.pitch_x} nm")
    assert kept.pitch_x == 2200
    assert widened.pitch_x > 2200


@pytest.mark.parametrize("length", [0.15, 0.6, 0.8, 1.0, 5.5, 10.0])
def test_inverter_gates_inside_their_well(length):
    array = _array("p", bits=5, mirror_l=2.0, inverter_l=length)
    regions = _drawn(place(array, reach=reach(array)))
    pdiff = regions["diff"] & regions["psdm"]
    bare = pdiff.sized(nm("difftap.8")) - regions["nwell"]
    print(f"inverter_l {length}: {bare.count()} pieces of pdiff short of difftap.8")
    assert bare.is_empty()
    assert (regions["diff"].sized(nm("nsd.5a")) - regions["psdm"] - regions["nsdm"]).is_empty()

    # A strip wider than the array keeps clear of the straps, and each pin's met3 is a net of its own
    assert regions["met1"].space_check(nm("m1.2")).is_empty()
    assert regions["met3"].space_check(nm("m3.2")).is_empty()
    pins = regions["met3.pin"]
    for polygon in regions["met3"].each():
        assert db.Region(polygon).interacting(pins).count() <= 1
        assert pins.interacting(db.Region(polygon)).count() <= 1


# A centred contact row leaves from 40 to 210 nm of diffusion past its last licon, repeating every 340 nm of width
ONE_PERIOD = [round(0.42 + 0.005 * step, 3) for step in range(70)]


@pytest.mark.parametrize("key", ["inverter_nfet_w", "inverter_pfet_w"])
def test_inverter_straps_clear_the_input(key):
    print(f"{key} from {ONE_PERIOD[0]} to {ONE_PERIOD[-1]} um", flush=True)
    close = []
    for width in ONE_PERIOD:
        array = _array("p", bits=2, mirror_l=2.0, **{key: width})
        regions = _drawn(place(array, reach=reach(array)))
        count = regions["li1"].space_check(nm("li.3")).count()
        if count:
            close.append((width, count))
    print(f"{key}: li1 pairs closer than li.3 at {close or 'no width'}")
    assert not close


@pytest.mark.parametrize("length", [0.15, 0.2, 0.38, 0.4, 0.5])
def test_inverter_input_clear_for_short_gates(length):
    # Below 0.4 um the input's li1 lies over the source straps
    array = _array("p", bits=2, mirror_l=2.0, inverter_nfet_w=0.6, inverter_l=length)
    regions = _drawn(place(array, reach=reach(array)))
    close = regions["li1"].space_check(nm("li.3"))
    print(f"inverter_l {length}: {close.count()} li1 pairs closer than li.3")
    assert close.is_empty()


def _out_of_reach(regions):
    """Source and drain diffusion farther than LU.2 from the centre of every contact of the other tap, measured
    square as Magic grows it. An n-tap reaches only into its own well."""
    grow = nm("LU.2") - nm("licon.1") // 2
    contacts = regions["licon"] & regions["tap"]
    ends = regions["diff"] - regions["poly"]
    reached = db.Region()
    for polygon in regions["nwell"].each():
        well = db.Region(polygon)
        reached += (contacts & regions["nsdm"] & well).sized(grow) & well
    return ((ends & regions["nsdm"]) - (contacts & regions["psdm"]).sized(grow)) + ((ends & regions["psdm"]) - reached)


# A tall diffusion gets a tap column on its left past 14.45 um, and a drain 14 um or more from it one on its right
@pytest.mark.parametrize("nfet,pfet,length,columns", [
    (14.45, 0.84, 0.15, 0), (14.455, 0.84, 0.15, 1), (0.42, 14.45, 0.15, 0), (0.42, 14.455, 0.15, 1),
    (100, 0.42, 0.15, 1), (0.42, 100, 0.15, 1), (20, 0.42, 13.99, 1), (20, 0.42, 14.0, 2), (0.42, 20, 14.0, 2),
    (0.42, 0.42, 100, 0), (100, 100, 100, 2)])
def test_tall_inverters_get_tap_columns(nfet, pfet, length, columns):
    geometry = inverter_geometry(UnitSize(1.0, 2.0, 1.0, 0.15, nfet, pfet, length))
    array = _array("p", bits=2, mirror_l=2.0, inverter_nfet_w=nfet, inverter_pfet_w=pfet, inverter_l=length)
    regions = _drawn(place(array, reach=reach(array)))
    far = _out_of_reach(regions)
    print(f"nfet {nfet}, pfet {pfet}, l {length}: tap columns at {geometry.taps}, {far.count()} pieces beyond LU.2")
    assert len(geometry.taps) == columns
    assert far.is_empty()

    # Keep the columns apart from the diffusions, the well and the other implant
    ptap = (regions["tap"] & regions["psdm"]) - regions["nwell"]
    assert (regions["nsdm"] & regions["psdm"]).is_empty()
    assert regions["diff"].separation_check(regions["tap"], nm("difftap.3")).is_empty()
    assert ptap.separation_check(regions["nwell"], nm("difftap.11")).is_empty()
    assert (regions["tap"] & regions["nsdm"] - regions["nwell"]).is_empty()
    for layer, rule in (("tap", "difftap.3"), ("nsdm", "nsdm.1"), ("psdm", "psdm.1"), ("li1", "li.3"), ("met1", "m1.2")):
        assert regions[layer].space_check(nm(rule)).is_empty(), layer


@pytest.mark.parametrize("bits", [1, 5])
def test_guard_ring(bits):
    array = _array("p", bits=bits, mirror_l=2.0)
    regions = _drawn(place(array, reach=reach(array)))
    well = regions["nwell"]
    ptap = (regions["tap"] & regions["psdm"]) - well
    rings = [polygon for polygon in ptap.merged(True, 0).each() if polygon.holes()]
    print(f"{array.name}: {len(rings)} closed p-tap rings")
    assert len(rings) == 1
    hole = db.Region(db.Polygon(list(rings[0].each_point_hole(0))))
    units = db.Region(max(well.each(), key=lambda polygon: polygon.area()))
    assert (units - hole).is_empty()
    assert ptap.separation_check(well, nm("difftap.11")).is_empty()
    assert regions["met1"].space_check(nm("m1.2")).is_empty()

    # Tie the guard to the VSS track of every row
    ties = regions["via"] & db.Region(rings[0])
    print(f"{array.name}: {ties.count()} vias on the guard")
    assert ties.count() == place(array).rows
