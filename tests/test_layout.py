"""Trim array layout tests"""

import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from rotor_trim.circuit import arrays_from_spec, load_spec  # noqa: E402
from rotor_trim.layout import write_array  # noqa: E402
from rotor_trim.layout.rules import LAYERS  # noqa: E402
from rotor_trim.placement import place  # noqa: E402

CELLS = ["trim_ia_b2", "trim_ib_b2", "trim_ib_b5"]


def _placement(name):
    arrays = {array.name: array for array in arrays_from_spec(load_spec(ROOT / "specs" / "cccta.toml"))}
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
