"""Layout check tests"""

from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from rotor_trim import layout_check
from rotor_trim.layout_check import check_gds, main

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "cccta.toml"
DESIGN = ROOT / "tests" / "cases" / "design.toml"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layout_cases  # noqa: E402
import swapped_units  # noqa: E402
import synthetic_array  # noqa: E402

CELLS = [f"trim_{kind}_b{bits}" for kind in ("ia", "ib") for bits in range(1, 6)]

# Words that one new fault of each variant must all contain; {rail} stands for the array's rail
FAULTS = {
    "ring_gap": ["no closed", "ring around the units"],
    "ring_corner": ["no closed", "ring around the units"],
    "wrong_tap": ["no closed", "ring around the units"],
    "no_ring": ["no closed", "ring around the units"],
    "ring_well_flipped": ["no closed", "ring around the units"],
    "split_ring": ["outside the"],
    "stray_unit": ["outside the"],
    "missing_dummy": ["no island in column 0"],
    "end_beside_fill_missing": ["no island in column"],
    "dummy_gate_open": ["right end", "is not a dummy", "gate off the ring net"],
    "dummy_diffusion_open": ["left end", "is not a dummy", "off the ring net"],
    "gate_short": ["left end", "not a series stack"],
    "three_gates": ["not a series stack", "3 gates cross it"],
    "renamed": ["unknown kind"],
    "rail_unlabelled": ["label on metal in the top cell"],
    "rail_label_moved": ["ring is not on"],
    "labels_shorted": ["labels VDD and VSS lie on one net"],
    "no_poly_layer": ["no shapes on poly"],
    "no_top_row": ["the top row", "not all dummies"],
    "no_bottom_row": ["the bottom row", "not all dummies"],
    "top_row_gap": ["no island in column"],
    "top_row_lifted": ["rows ", "spaced"],
    "bottom_row_lowered": ["rows ", "spaced"],
    "end_mirror_gate_gone": ["row 2", "left end", "only 1 gate crosses it"],
    "end_switch_gate_gone": ["row 2", "left end", "only 1 gate crosses it"],
    "fill_mirror_gate_gone": ["column", "only 1 gate crosses it"],
    "fill_switch_gate_gone": ["column", "only 1 gate crosses it"],
    "middle_contacted": ["is not a unit", "middle node contacted"],
    "mirror_gate_open": ["is not a unit", "mirror gate on an unlabelled net (wants IBIAS)"],
    "drain_on_rail": ["is not a unit", "drain on {rail} (wants IBIAS or IOUT)"],
    "dummy_narrowed": ["left end", "drawn unlike the units", "its diffusion is"],
    "unit_gate_moved": ["drawn unlike the units", "differ in shape or place"],
    "unit_implant_short": ["less than 0.125 um inside", "sd.5a)"],
    "ring_implant_short": ["less than 0.125 um inside", "sd.5a)"],
    "ring_out_of_implant": ["less than 0.125 um inside", "sd.5a)"],
    "garbled": ["unreadable GDS"],
    "truncated": ["unreadable GDS"],
    "missing": ["no such file"],
}
GUARD_FAULTS = {
    "guard_gap": ["no closed p-tap guard ring", "has no closed ring"],
    "guard_ntap": ["no closed p-tap guard ring", "not all of it is p-tap"],
    "guard_in_well": ["guard ring overlaps the n-well"],
    "guard_floating": ["guard ring is not on VSS"],
}

# The four islands whose deleted gate went unseen, as (cell, island)
SURVIVORS = [("trim_ia_b5", "fill"), ("trim_ia_b2", "end"), ("trim_ia_b1", "end"), ("trim_ib_b1", "end")]

CENTROID = re.compile(r"centroid of the (\d+) units with drain on (\S+) and switch gate on (\S+) lies "
                      r"\(([-+.\d]+), ([-+.\d]+)\) nm, \(([-+.\d]+), ([-+.\d]+)\) unit pitches")


def polarity_of(path: Path) -> str:
    return "n" if path.stem.startswith("trim_ia") else "p"


def new_faults(path: Path, clean: Path, polarity: str | None = None) -> list[str]:
    """Faults of a variant that its clean array does not have."""
    before = set(check_gds(clean, polarity))
    return [fault for fault in check_gds(path, polarity) if fault not in before]


def names(words: list[str], polarity: str) -> list[str]:
    return [word.format(rail="VSS" if polarity == "n" else "VDD") for word in words]


def holds(faults: list[str], words: list[str]) -> bool:
    return any(all(word in fault for word in words) for fault in faults)


@pytest.fixture(scope="session")
def built(tmp_path_factory) -> Path:
    """Every trim array as the compiler draws it."""
    from rotor_trim.cli import compile_arrays

    out = tmp_path_factory.mktemp("build")
    print(f"compiling {len(CELLS)} arrays into {out}", flush=True)
    started = time.monotonic()
    compile_arrays(SPEC, DESIGN, out, CELLS)
    print(f"compiled in {time.monotonic() - started:.1f} s", flush=True)
    return out / "gds"


def clean_array(source: str, request, folder: Path) -> Path:
    # Take built arrays that hold fill dummies inside their unit rows; with a base of 16 only the 5-bit ones do
    if source.startswith("built"):
        return request.getfixturevalue("built") / {"built_ia": "trim_ia_b5.gds", "built_ib": "trim_ib_b5.gds"}[source]
    polarity = source[-1]
    name = "trim_ia_b1" if polarity == "n" else "trim_ib_b1"
    return synthetic_array.write_array(folder / f"{name}.gds", polarity, name=name)


@pytest.fixture(scope="module", params=["synthetic_n", "synthetic_p", "built_ia", "built_ib"])
def clean(request, tmp_path_factory) -> Path:
    path = clean_array(request.param, request, tmp_path_factory.mktemp(request.param))
    print(f"clean array from {request.param}: {path}", flush=True)
    return path


@pytest.fixture(scope="module")
def cases(clean, tmp_path_factory) -> dict[str, Path]:
    made = layout_cases.write_cases(clean, tmp_path_factory.mktemp("cases"))
    print(f"wrote {len(made)} variants of {clean.name}", flush=True)
    return made


@pytest.fixture(scope="module", params=["synthetic_p", "built_ib"])
def guarded(request, tmp_path_factory) -> tuple[Path, dict[str, Path]]:
    path = clean_array(request.param, request, tmp_path_factory.mktemp(request.param))
    made = layout_cases.write_guard_cases(path, tmp_path_factory.mktemp("guard"))
    print(f"wrote {len(made)} guard ring variants of {path}", flush=True)
    return path, made


def test_clean_passes(clean):
    print(f"checking {clean}")
    assert check_gds(clean) == []


@pytest.mark.parametrize("variant", FAULTS)
def test_variant_fails(cases, clean, variant):
    faults = new_faults(cases[variant], clean)
    print(f"{variant}: {faults}")
    assert holds(faults, names(FAULTS[variant], polarity_of(clean)))


@pytest.mark.parametrize("variant", layout_cases.AT_RULE)
def test_implant_at_rule_passes(clean, tmp_path, variant):
    path = layout_cases.write_variant(clean, tmp_path, variant, layout_cases.AT_RULE[variant])
    faults = new_faults(path, clean)
    print(f"{variant}: {faults or 'pass'}")
    assert faults == []


def butted_pair(far: int, tap_far: int = 125, tap_implant: str | None = "psdm") -> list[str]:
    """An ndiff under nsdm, far nm past its left end, butted on its right by a tap under tap_implant, tap_far nm
    past the tap's right end."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("butted")
    shapes = {name: top.shapes(layout.layer(*layout_check.LAYERS[name])) for name in ("diff", "tap", "nsdm", "psdm")}
    shapes["diff"].insert(db.Box(0, 0, 1000, 500))
    shapes["tap"].insert(db.Box(1000, 0, 1500, 500))
    shapes["nsdm"].insert(db.Box(-far, -125, 1000, 625))
    if tap_implant:
        shapes[tap_implant].insert(db.Box(1000, -125, 1500 + tap_far, 625))
    return layout_check.check_implants(layout_check.Array(layout, top, "n"))


def test_butted_junction_passes():
    assert butted_pair(125) == []


@pytest.mark.parametrize("far,tap_far,words", [(120, 125, "nsdm (nsd.5a) at 1 edge: (0.000, 0.250) um"),
                                               (125, 120, "psdm (psd.5a) at 1 edge: (1.500, 0.250) um")])
def test_butted_junction_far_end_short(far, tap_far, words):
    faults = butted_pair(far, tap_far)
    print(faults)
    assert len(faults) == 1 and words in faults[0]


def test_edge_on_no_implant_fails():
    faults = butted_pair(125, tap_implant=None)
    print(faults)
    assert len(faults) == 1 and "nsdm (nsd.5a) at 1 edge: (1.000, 0.250) um" in faults[0]


@pytest.mark.parametrize("variant", GUARD_FAULTS)
def test_guard_variant_fails(guarded, variant):
    clean, made = guarded
    faults = new_faults(made[variant], clean)
    print(f"{variant}: {faults}")
    assert holds(faults, GUARD_FAULTS[variant])


@pytest.mark.parametrize("gate", ["mirror", "switch"])
@pytest.mark.parametrize("cell,island", SURVIVORS)
def test_deleted_gate_fails(built, tmp_path, cell, island, gate):
    change = getattr(layout_cases, f"{island}_{gate}_gate_gone")
    path = layout_cases.write_variant(built / f"{cell}.gds", tmp_path, change.__name__, change)
    faults = new_faults(path, built / f"{cell}.gds")
    print(f"{cell}, {gate} gate of the {island} dummy deleted: {faults}")
    words = ["only 1 gate crosses it"] + (["row 2", "left end"] if island == "end" else [])
    assert holds(faults, words)


def test_no_gate_fails(tmp_path):
    clean = synthetic_array.write_array(tmp_path / "trim_ia_b1.gds", "n")
    flat = layout_cases.Flat(clean)
    island = flat.fill_dummy()
    poly = flat.region("poly")
    flat.replace("poly", poly - poly.interacting(db.Region(island)))
    faults = new_faults(flat.write(tmp_path / "bare.gds"), clean, "n")
    print(f"fill dummy with both gates deleted: {faults}")
    assert holds(faults, ["not a series stack", "no gate crosses it"])


def expected_offsets(placement, first: str, second: str) -> dict[str, tuple[float, float]]:
    """Offset in pitches of the groups of two traded units, by switch net."""
    array = placement.array
    units = {unit.name: unit for unit in array.units}
    offsets = {}
    for moved, target in ((first, second), (second, first)):
        unit = units[moved]
        members = [other for other in array.units if (other.group, other.bit) == (unit.group, unit.bit)]
        start, end = placement.slot(moved), placement.slot(target)
        switch = unit.switch.gate
        offsets[f"{unit.switch.drain} {switch}"] = ((end.column - start.column) / len(members),
                                                   (end.row - start.row) / len(members))
    return offsets


@pytest.mark.parametrize("first,second", [("b4_8", "base15"), ("base15", "b4_8"), ("twin", "twin")])
def test_swapped_groups_fail(tmp_path, first, second):
    cell = "trim_ia_b5"
    placement = swapped_units.placement_of(SPEC, DESIGN, cell)
    if first == "twin":
        first, second = swapped_units.twin(placement, "b4_8"), swapped_units.twin(placement, "base15")
    clean, clean_netlist = swapped_units.write_swapped(SPEC, DESIGN, tmp_path / "clean", cell)
    path, swapped_netlist = swapped_units.write_swapped(SPEC, DESIGN, tmp_path / "swapped", cell, first, second)
    assert swapped_netlist.read_text() == clean_netlist.read_text()

    faults = new_faults(path, clean)
    print(f"{first} and {second} traded: {faults}")
    found = {}
    for fault in faults:
        if match := CENTROID.search(fault):
            found[f"{match[2]} {match[3]}"] = (float(match[6]), float(match[7]))
    wanted = expected_offsets(placement, first, second)
    print(f"offsets in pitches: found {found}, expected {wanted}")
    assert set(found) == set(wanted)
    for key, (x, y) in wanted.items():
        assert found[key] == pytest.approx((x, y), abs=0.0011)


@pytest.mark.parametrize("first,second", [("base0", "base15"), ("b4_0", "b4_15")])
def test_swapped_in_group_passes(tmp_path, first, second):
    cell = "trim_ia_b5"
    clean, _ = swapped_units.write_swapped(SPEC, DESIGN, tmp_path / "clean", cell)
    path, _ = swapped_units.write_swapped(SPEC, DESIGN, tmp_path / "swapped", cell, first, second)
    faults = check_gds(path)
    print(f"{first} and {second} traded: {faults}")
    assert faults == check_gds(clean)
    assert not any("centroid" in fault for fault in faults)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("nudge,offset", [((15, 0), (7.5, 0)), ((-15, 0), (-7.5, 0)), ((0, 15), (0, 7.5)),
                                          ((0, -15), (0, -7.5)), ((10, 0), None), ((-10, 0), None),
                                          ((0, -10), None), ((10, -10), None)])
def test_centroid_one_grid_step(tmp_path, polarity, nudge, offset):
    name = "trim_ia_b1" if polarity == "n" else "trim_ib_b1"
    path = synthetic_array.write_array(tmp_path / f"{name}.gds", polarity, name=name, nudge=nudge)
    faults = check_gds(path)
    print(f"one unit of bit 1 moved by {nudge} nm: {faults}")
    if offset is None:
        assert faults == []
        return
    assert len(faults) == 1
    match = CENTROID.search(faults[0])
    assert match and match[1] == "2" and (float(match[4]), float(match[5])) == offset


@pytest.mark.parametrize("turn", ["M0", "M90", "R90", "R180", "R270"])
def test_any_orientation_passes(tmp_path, turn):
    for polarity, name in (("n", "trim_ia_b1"), ("p", "trim_ib_b1")):
        path = synthetic_array.write_array(tmp_path / f"{name}.gds", polarity, name=name)
        layout = db.Layout()
        layout.read(str(path))
        layout.top_cell().transform(db.Trans(getattr(db.Trans, turn)))
        layout.write(str(path))
        faults = check_gds(path)
        print(f"{name} turned {turn}: {faults}")
        assert faults == []


def test_polarity_names_unknown_cell(cases, clean):
    print("an unknown cell name with the polarity given")
    assert check_gds(cases["renamed"], polarity_of(clean)) == check_gds(clean)


def test_polarity_must_agree(clean):
    other = "p" if polarity_of(clean) == "n" else "n"
    faults = check_gds(clean, other)
    print(f"polarity {other}: {faults}")
    assert faults and f"not {other}fet units" in faults[0]
    assert check_gds(clean, "x")


def test_wrong_array_kind(tmp_path):
    path = synthetic_array.write_array(tmp_path / "trim_ib_b1.gds", "n", name="trim_ib_b1")
    faults = check_gds(path)
    print(f"nfet array named trim_ib_b1: {faults}")
    assert any("not a pfet" in fault for fault in faults)
    assert any("no closed n-tap ring" in fault for fault in faults)

    path = synthetic_array.write_array(tmp_path / "trim_ib_b2.gds", "n", name="trim_ia_b2")
    faults = check_gds(path)
    print(f"trim_ia_b2 in trim_ib_b2.gds: {faults}")
    assert faults and "other kind of array" in faults[0]


def test_empty_layouts(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "trim_ia_b1.gds"))
    faults = check_gds(tmp_path / "trim_ia_b1.gds")
    print(f"no cells: {faults}")
    assert faults and "no cells" in faults[0]

    layout.create_cell("trim_ia_b2")
    layout.write(str(tmp_path / "trim_ia_b2.gds"))
    faults = check_gds(tmp_path / "trim_ia_b2.gds")
    print(f"empty cell: {faults}")
    assert faults and "no shapes on diff" in faults[0]


def test_only_dummies(tmp_path):
    path = synthetic_array.write_array(tmp_path / "trim_ia_b1.gds", "n")
    flat = layout_cases.Flat(path)

    # Tie every unit's contacts together in li1 over the whole block, which makes each island a dummy
    hole = flat.hole()
    flat.replace("li1", flat.region("li1") + db.Region(hole))
    flat.replace("licon", flat.region("licon") + (flat.region("diff") - flat.region("poly")).sized(-100))
    faults = check_gds(flat.write(tmp_path / "trim_ia_b2.gds"), "n")
    print(f"every island tied to the ring: {faults}")
    assert any("no units" in fault for fault in faults)


def test_command_line(cases, clean, capsys):
    assert main([str(clean)]) == 0
    assert main([str(clean), str(cases["ring_gap"]), str(cases["missing"])]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[0] == f"{clean.stem}: pass"
    assert lines[1] == f"{clean.stem}: pass"
    assert "no closed" in lines[2] and "no such file" in lines[3]

    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code != 0


def test_crash_fails(tmp_path, monkeypatch, capsys):
    path = synthetic_array.write_array(tmp_path / "trim_ia_b1.gds", "n")

    def crash(*arguments):
        raise RuntimeError("planted")

    monkeypatch.setattr(layout_check, "check_gds", crash)
    assert main([str(path)]) == 1
    line = capsys.readouterr().out.strip()
    print(line)
    assert line == "trim_ia_b1: check crashed (RuntimeError: planted)"


def test_module_runs(tmp_path):
    path = synthetic_array.write_array(tmp_path / "trim_ia_b1.gds", "n")
    environment = dict(os.environ, PYTHONPATH=str(Path(layout_check.__file__).parents[1]))
    command = [sys.executable, "-m", "rotor_trim.layout_check", str(path), str(tmp_path / "trim_ia_b2.gds")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "trim_ia_b1: pass"


def test_large_array(tmp_path):
    path = synthetic_array.write_array(tmp_path / "trim_ib_b5.gds", "p", rows=7, columns=21, name="trim_ib_b5")
    started = time.monotonic()
    faults = check_gds(path)
    print(f"9 rows of 23 islands checked in {time.monotonic() - started:.3f} s")
    assert faults == []


def test_built_arrays_pass(built):
    failed = {}
    for cell in CELLS:
        started = time.monotonic()
        faults = check_gds(built / f"{cell}.gds")
        print(f"{cell}: {faults or 'pass'} in {time.monotonic() - started:.3f} s", flush=True)
        if faults:
            failed[cell] = faults
    assert failed == {}
