"""gm/ID plot script tests"""

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc/studies/gmid_plots.py"
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS_UM = (0.15, 0.5, 1.0, 2.0, 8.0)
VDS_AXIS = (0.45, 0.9, 1.35)
VSB_AXIS = (0.0, 0.15, 0.3)
VGS_STEP = 0.15
FIGURES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat")
PICTURES = ["gmid_density.png", "gmid_ft.png", "gmid_gain.png"]


def script_module():
    specification = importlib.util.spec_from_file_location("gmid_plots", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


plots = script_module()


def run(tables: Path, out: Path) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, str(SCRIPT), "--tables", str(tables), "--out", str(out)],
                            capture_output=True, text=True, timeout=120)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    for line in result.stdout.splitlines():
        print(f"  {line}")
    return result


# Synthetic tables

def column(**given) -> dict[str, np.ndarray]:
    """The figures along VGS of one column, from ID/W, gm/ID, gm/gds and fT; a gm, gds or cgg given outright wins."""
    count = max((len(values) for values in given.values()), default=6)
    current = np.asarray(given.get("id", np.geomspace(1e-11, 1e-4, count)), dtype=float)
    gm = current * np.asarray(given.get("gm_id", np.linspace(28, 4, count)), dtype=float)
    if "gm" in given:
        gm = np.asarray(given["gm"], dtype=float)
    gain = np.asarray(given.get("gain", np.linspace(10, 200, count)), dtype=float)
    ft = np.asarray(given.get("ft", np.geomspace(1e6, 1e10, count)), dtype=float)
    figures = {"id": current, "gm": gm, "gds": gm / gain, "cgg": gm / (2 * math.pi * ft)}
    for name in ("gds", "cgg"):
        if name in given:
            figures[name] = np.asarray(given[name], dtype=float)
    return figures


def write_tables(folder: Path, columns: dict | None = None, devices: tuple = DEVICES, lengths: tuple = LENGTHS_UM,
                 vds: tuple = VDS_AXIS, vsb: tuple = VSB_AXIS) -> Path:
    """The tt 27 C tables of both devices, with the given columns and a plain one everywhere else."""
    columns = columns or {}
    counts = {len(figures["id"]) for figures in columns.values()} or {6}
    assert len(counts) == 1, "every column of a table must have the same VGS axis"
    count = counts.pop()
    vgs = np.round(np.arange(count) * VGS_STEP, 6)
    folder.mkdir(parents=True, exist_ok=True)
    for device in devices:
        shape = (len(lengths), len(vsb), len(vds), count)
        figures = {name: np.empty(shape) for name in FIGURES}
        for index, length in enumerate(lengths):
            given = columns.get((device, length)) or column(id=np.geomspace(1e-11, 1e-4, count))

            # Repeat the column over every VSB and VDS step
            for name in ("id", "gm", "gds", "cgg"):
                figures[name][index] = given[name]
            figures["gmb"][index] = 0.2 * given["gm"]
            figures["cgs"][index] = 0.6 * given["cgg"]
            figures["cgd"][index] = 0.3 * given["cgg"]
            figures["vth"][index] = 0.5
            figures["vdsat"][index] = 0.1
        np.savez(folder / f"{device}_tt_27.npz", device=np.array(device), corner=np.array("tt"), temp=np.array(27),
                 width_um=np.array(4.0), l=np.array(lengths), vsb=np.array(vsb), vds=np.array(vds), vgs=vgs,
                 model_file=np.array("synthetic"), ngspice=np.array("none"), stamp=np.array("synthetic"), **figures)
    print(f"wrote {', '.join(devices)} tables with {count} VGS steps to {folder}")
    return folder


def curve(tmp_path: Path, device: str = "nfet_01v8", length: float = 0.15, **given) -> dict:
    folder = write_tables(tmp_path / "tables", {(device, length): column(**given)})
    found = plots.curves(folder)[device][LENGTHS_UM.index(length)]
    assert found["length"] == length
    return found


def parts(device: str, found: dict) -> list[str]:
    line = plots.summary(device, found)
    print(f"summary: {line}")
    return re.split(r": |, ", line)


def refused(words: str, folder: Path) -> str:
    with pytest.raises(plots.TableError) as caught:
        plots.curves(folder)
    message = str(caught.value)
    print(f"refused: {message}")
    assert re.search(words, message), f"expected {words!r} in {message!r}"
    return message


# Missing and garbled tables

def test_empty_folder_is_refused(tmp_path):
    tables, out = tmp_path / "tables", tmp_path / "out"
    tables.mkdir()
    result = run(tables, out)
    assert result.returncode != 0
    assert "no gm/ID table at" in result.stderr and "nfet_01v8_tt_27.npz" in result.stderr
    assert "no plot was written" in result.stderr
    assert not out.exists()


def test_garbled_table_is_refused(tmp_path):
    tables, out = tmp_path / "tables", tmp_path / "out"
    tables.mkdir()
    (tables / "nfet_01v8_tt_27.npz").write_bytes(b"not a table")
    result = run(tables, out)
    assert result.returncode != 0
    assert "not a readable gm/ID table" in result.stderr
    assert not out.exists()


# Summary picks

PICKS = {
    "gm_id": ([30.0, 17.3, 22.6, 9.0], "gm/ID 30.0 to 9.00 1/V"),
    "ft": ([7.25e9, 1.1e9, 3.3e9, 0.4e9], "fT up to 7.25 GHz"),
    "gain": ([250.0, 40.0, 60.0, 5.5], "gm/gds 5.5 to 250"),
}


@pytest.mark.parametrize("order", ["extreme_first", "extreme_last"])
@pytest.mark.parametrize("figure", list(PICKS))
def test_summary_picks(tmp_path, figure, order):
    values, expected = PICKS[figure]
    values = values if order == "extreme_first" else values[::-1]
    print(f"{figure} along VGS: {values}")
    assert expected in parts("nfet_01v8", curve(tmp_path, **{figure: values}))


@pytest.mark.parametrize("value, printed", [(5.5, "5.5"), (99.94, "99.9"), (100.0, "100"), (100.6, "101"),
                                            (1234.4, "1234")])
def test_rounded_gain(value, printed):
    print(f"gm/gds {value!r} prints as {plots.rounded(value)}")
    assert plots.rounded(value) == printed


# Density readings

DENSITY_ID = [1e-11, 1e-9, 1e-7, 4e-7, 4e-6, 2e-5]
DENSITY_GM_ID = [28.0, 26.0, 22.0, 18.0, 10.0, 5.0]


def test_density_readings_by_hand(tmp_path):
    found = parts("pfet_01v8", curve(tmp_path, "pfet_01v8", 2.0, id=DENSITY_ID, gm_id=DENSITY_GM_ID))

    # Read on log ID: 1e-8 lies halfway from 1e-9 to 1e-7, so 26 - 4 / 2 = 24.0
    assert "gm/ID 24.0 at 1e-08 A/um" in found

    # Read 1e-6 at log(2.5) / log(10) = 0.398 from 4e-7 to 4e-6, so 18 - 8 x 0.398 = 14.82 (16.7 if linear in ID)
    assert "gm/ID 14.8 at 1e-06 A/um" in found

    # Read 1e-5 at log(2.5) / log(5) = 0.569 from 4e-6 to 2e-5, so 10 - 5 x 0.569 = 7.15
    assert "gm/ID 7.2 at 1e-05 A/um" in found


def test_density_not_reached(tmp_path):
    current = DENSITY_ID[:-1] + [9.99e-6]
    found = parts("pfet_01v8", curve(tmp_path, "pfet_01v8", 8.0, id=current, gm_id=DENSITY_GM_ID))

    # Leave out the reading the column never reaches, and keep the others
    assert "gm/ID 24.0 at 1e-08 A/um" in found and "gm/ID 14.8 at 1e-06 A/um" in found
    assert not [part for part in found if part.startswith("gm/ID") and "at 1e-05 A/um" in part]


@pytest.mark.parametrize("current, density, printed", [
    (DENSITY_ID[:-1] + [1e-5], "1e-05", "gm/ID 5.0 at 1e-05 A/um"),
    (DENSITY_ID[:-1] + [1e-5 * (1 - 1e-9)], "1e-05", None),
    ([1e-8, 1e-7, 4e-7, 4e-6, 2e-5, 1e-4], "1e-08", "gm/ID 28.0 at 1e-08 A/um"),
    ([1e-8 * (1 + 1e-9), 1e-7, 4e-7, 4e-6, 2e-5, 1e-4], "1e-08", None),
], ids=["top_at_1e-5", "top_just_below_1e-5", "bottom_at_1e-8", "bottom_just_above_1e-8"])
def test_density_at_the_column_ends(tmp_path, current, density, printed):
    found = parts("nfet_01v8", curve(tmp_path, id=current, gm_id=DENSITY_GM_ID))
    readings = [part for part in found if f"at {density} A/um" in part]
    assert readings == ([printed] if printed else [])


# Floor cut

@pytest.mark.parametrize("current, kept", [
    ([1e-14, 1e-13, 5e-13, 1e-9], 0),
    ([1e-14, 1e-13, 1e-10, 1e-9], 2),
    ([1e-14, 1e-13, 1e-12, 1e-9], 0),
    ([1e-14, 1e-13, 1e-12 * (1 + 1e-9), 1e-9], 2),
    ([1e-14, 1e-13, 1e-12 * (1 - 1e-9), 1e-9], 0),
    ([-1e-13, 1e-11, 1e-10, 1e-9], 3),
], ids=["one_above", "two_above", "one_at_floor", "just_above_floor", "just_below_floor", "negative_leakage"])
def test_floor_cut(tmp_path, current, kept):
    assert plots.FLOOR == 1e-12
    print(f"ID/W along VGS: {current}")
    if not kept:
        folder = write_tables(tmp_path / "tables", {("nfet_01v8", 0.5): column(id=current)})
        refused(r"^nfet_01v8 tt 27 C: fewer than two points above 1e-12 A/um at L = 0\.5 um$", folder)
        return
    found = curve(tmp_path, length=0.5, id=current)
    print(f"kept VGS {found['vgs']}")
    assert list(found["id"]) == current[-kept:]
    assert found["vgs"] == pytest.approx(np.arange(4 - kept, 4) * VGS_STEP, abs=1e-12)


# Rising ID

@pytest.mark.parametrize("current, rises", [
    ([1e-11, 1e-9, 1e-9, 1e-7], False),
    ([1e-11, 1e-9, 1e-9 * (1 + 1e-9), 1e-7], True),
    ([1e-11, 1e-8, 1e-9, 1e-7], False),
    ([5e-13, 1e-13, 1e-9, 1e-7], True),
    ([1e-11, 1e-13, 1e-9, 1e-7], False),
    ([1e-11, 1e-12, 1e-9, 1e-7], False),
], ids=["flat_step", "just_rising_step", "falling_step", "falling_under_floor_before_the_cut",
        "dip_under_floor_after_the_cut", "dip_to_floor_after_the_cut"])
def test_id_must_rise(tmp_path, current, rises):
    print(f"ID/W along VGS: {current}")
    if rises:
        found = curve(tmp_path, "pfet_01v8", 1.0, id=current)
        assert np.all(np.diff(found["id"]) > 0)
        return
    folder = write_tables(tmp_path / "tables", {("pfet_01v8", 1.0): column(id=current)})
    refused(r"^pfet_01v8 tt 27 C: ID does not rise with VGS at L = 1 um$", folder)


@pytest.mark.parametrize("name, values, words", [
    ("gds", [1e-12, 1e-10, 0.0, 1e-8], "gds is not positive"),
    ("gds", [1e-12, 1e-10, -1e-9, 1e-8], "gds is not positive"),
    ("cgg", [1e-15, 0.0, 1e-15, 1e-15], "cgg is not positive"),
    ("gm", [2e-10, 1e-8, 1e-6, -1e-6], "gm is not positive"),
    ("gds", [0.0, 1e-10, 1e-9, 1e-8], None),
    ("gds", [1e-12, 1e-10, 1e-300, 1e-8], None),
], ids=["gds_zero", "gds_negative", "cgg_zero", "gm_negative", "gds_zero_under_floor", "gds_just_positive"])
def test_conductance_and_capacitance_must_be_positive(tmp_path, name, values, words):
    current = [1e-13, 1e-9, 1e-7, 1e-5]
    print(f"{name} along VGS: {values}, ID/W {current}")
    if words:
        folder = write_tables(tmp_path / "tables", {("nfet_01v8", 2.0): column(id=current, **{name: values})})
        refused(rf"^nfet_01v8 tt 27 C: {words} at L = 2 um$", folder)
        return
    found = curve(tmp_path, length=2.0, id=current, **{name: values})
    assert np.all(np.isfinite(found["gain"])) and np.all(found["gain"] > 0)


# Rising gm/ID after the peak

HUMP_ID = list(2.0 ** np.arange(-30, -23))


@pytest.mark.parametrize("ratio, span", [
    ([20, 28, 24, 17.46, 17.50, 12, 6], "between 0.45 and 0.60 V (17.46 to 17.50 1/V)"),
    ([20, 28, 24, 14.08, 14.5, 15.21, 9], "between 0.45 and 0.75 V (14.08 to 15.21 1/V)"),
    ([20, 28, 24, 17.5, 17.500001, 12, 6], "between 0.45 and 0.60 V (17.50 to 17.50 1/V)"),
    ([20, 28, 24, 17, 12, 6, 6.5], "between 0.75 and 0.90 V (6.00 to 6.50 1/V)"),
    ([20, 28, 24, 17.5, 17.5, 12, 6], None),
    ([28, 24, 20, 16, 12, 8, 4], None),
    ([20, 24, 28, 17.5, 12, 8, 4], None),
    ([4, 8, 12, 16, 20, 24, 28], None),
], ids=["one_step", "two_steps", "just_rising", "last_step", "flat", "falling", "rising_before_the_peak",
        "peak_last"])
def test_rising_span(tmp_path, ratio, span):
    # Take ID/W in powers of two so that gm / ID gives back the ratio exactly
    found = parts("pfet_01v8", curve(tmp_path, "pfet_01v8", 2.0, id=HUMP_ID, gm_id=ratio))
    reports = [part for part in found if part.startswith("gm/ID rises")]
    assert reports == ([f"gm/ID rises with VGS {span}"] if span else [])


# Whole script

def test_tables_are_plotted(tmp_path):
    tables, out = tmp_path / "tables", tmp_path / "out"
    write_tables(tables, {("pfet_01v8", 2.0): column(id=DENSITY_ID, gm_id=DENSITY_GM_ID)})
    result = run(tables, out)
    assert result.returncode == 0

    # Check one summary line for each device and L, then the pictures
    lines = [line for line in result.stdout.splitlines() if " um: gm/ID " in line]
    assert len(lines) == len(DEVICES) * len(LENGTHS_UM)
    marked = [line for line in lines if line.startswith("gmid plots: pfet_01v8 L = 2 um: ")]
    assert len(marked) == 1 and ", gm/ID 14.8 at 1e-06 A/um, " in marked[0]
    assert sorted(path.name for path in out.iterdir()) == PICTURES
    for name in PICTURES:
        assert (out / name).read_bytes().startswith(b"\x89PNG\r\n\x1a\n")


def swap_devices(folder: Path) -> Path:
    write_tables(folder)
    shutil.copy(folder / "pfet_01v8_tt_27.npz", folder / "nfet_01v8_tt_27.npz")
    return folder


def drop_figure(folder: Path) -> Path:
    write_tables(folder)
    path = folder / "pfet_01v8_tt_27.npz"
    with np.load(path) as stored:
        contents = {name: stored[name] for name in stored.files if name != "gds"}
    np.savez(path, **contents)
    return folder


REFUSALS = {
    "one_point_above_floor": (
        lambda folder: write_tables(folder, {("nfet_01v8", 0.15): column(id=[1e-14, 1e-13, 1e-12, 1e-9])}),
        r"nfet_01v8 tt 27 C: fewer than two points above 1e-12 A/um at L = 0\.15 um"),
    "id_falls": (
        lambda folder: write_tables(folder, {("pfet_01v8", 8.0): column(id=[1e-11, 1e-8, 1e-9, 1e-7])}),
        r"pfet_01v8 tt 27 C: ID does not rise with VGS at L = 8 um"),
    "id_flat": (
        lambda folder: write_tables(folder, {("nfet_01v8", 1.0): column(id=[1e-11, 1e-9, 1e-9, 1e-7])}),
        r"nfet_01v8 tt 27 C: ID does not rise with VGS at L = 1 um"),
    "id_dips_under_floor": (
        lambda folder: write_tables(folder, {("pfet_01v8", 0.5): column(id=[1e-11, 1e-13, 1e-9, 1e-7])}),
        r"pfet_01v8 tt 27 C: ID does not rise with VGS at L = 0\.5 um"),
    "gds_zero": (
        lambda folder: write_tables(folder, {("nfet_01v8", 2.0): column(gds=[1e-12, 1e-10, 0.0, 1e-8])}),
        r"nfet_01v8 tt 27 C: gds is not positive at L = 2 um"),
    "cgg_negative": (
        lambda folder: write_tables(folder, {("pfet_01v8", 0.15): column(cgg=[1e-15, 1e-15, -1e-15, 1e-15])}),
        r"pfet_01v8 tt 27 C: cgg is not positive at L = 0\.15 um"),
    "length_missing": (
        lambda folder: write_tables(folder, lengths=(0.15, 0.5, 1.0, 2.0)),
        r"nfet_01v8 tt 27 C: L = 8 um is not on the grid \(0\.15, 0\.5, 1, 2 um\)"),
    "vds_off_grid": (
        lambda folder: write_tables(folder, vds=(0.2, 0.5)),
        r"nfet_01v8 tt 27 C: VDS = 0\.9 V is off the grid \(0\.2 to 0\.5 V\)"),
    "vsb_off_grid": (
        lambda folder: write_tables(folder, vsb=(0.15, 0.3)),
        r"nfet_01v8 tt 27 C: VSB = 0 V is off the grid \(0\.15 to 0\.3 V\)"),
    "pfet_table_missing": (
        lambda folder: write_tables(folder, devices=("nfet_01v8",)),
        r"no gm/ID table at \S*pfet_01v8_tt_27\.npz"),
    "devices_swapped": (swap_devices, r"nfet_01v8_tt_27\.npz holds pfet_01v8 tt 27 C, not nfet_01v8 tt 27 C"),
    "figure_missing": (drop_figure, r"pfet_01v8_tt_27\.npz is not a gm/ID table: it lacks gds"),
}


@pytest.mark.parametrize("case", list(REFUSALS))
def test_script_refuses(tmp_path, case):
    build, words = REFUSALS[case]
    tables, out = build(tmp_path / "tables"), tmp_path / "out"
    result = run(tables, out)
    assert result.returncode == 1
    assert re.search(words, result.stderr), f"expected {words!r} in {result.stderr!r}"
    assert "no plot was written" in result.stderr
    assert " um: gm/ID " not in result.stdout
    assert not out.exists()
