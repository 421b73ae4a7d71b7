"""gm/ID table tests"""

from __future__ import annotations

import math
import os
import re
import shutil
import struct
import subprocess
import sys
import zipfile
from pathlib import Path

import numpy as np
import pytest

from rotor_trim.gmid import headroom, raw, sweep, table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "gmid"
BIN_FILE = Path("sky130A") / "libs.tech/combined/continuous/models_fet.spice"


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; point it at the folder that holds the sky130A kit")
    return Path(root)


def run(*arguments, environment: dict | None = None) -> subprocess.CompletedProcess:
    """rotor-trim as a subprocess from the worktree's source."""
    environment = dict(os.environ if environment is None else environment, PYTHONPATH=str(ROOT / "src"))
    command = [sys.executable, "-m", "rotor_trim", *map(str, arguments)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(f"rotor-trim {' '.join(map(str, arguments))}: exit {result.returncode}", flush=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    return result


@pytest.fixture(scope="session")
def tables() -> Path:
    """The worktree's build/gmid, every table present and built by the current code and kit."""
    pdk_root()
    missing = [key.name for key in sweep.keys() if not (TABLES / f"{key.name}.npz").is_file()]
    if missing:
        pytest.fail(f"no gm/ID tables {', '.join(missing)} in {TABLES}; run make gmid")
    library_path = sweep.library()
    identity = sweep.simulator(sweep.ngspice_version())
    models = {corner: sweep.digest(sweep.model_files(library_path, corner)) for corner in sweep.CORNERS}
    stale = [key.name for key in sweep.keys()
             if sweep.current_stamp(TABLES / f"{key.name}.npz")
             != sweep.stamp(sweep.deck(key, library_path), models[key.corner], identity)]
    if stale:
        pytest.fail(f"gm/ID tables {', '.join(stale)} in {TABLES} are stale; run make gmid")
    print(f"gm/ID tables: all {len(sweep.keys())} in {TABLES} are current", flush=True)
    return TABLES


def refused(words: str, call, *arguments) -> str:
    with pytest.raises(table.TableError) as caught:
        call(*arguments)
    message = str(caught.value)
    print(f"  refused: {message}")
    assert re.search(words, message), f"expected {words!r} in {message!r}"
    return message


# Second simulation of single grid points

POINT_DECK = CASES / "gmid_point.sp.in"
FREQUENCY_HZ = 1e6
TOLERANCE = 0.01
CGG_TOLERANCE = 0.01
POINTS = [
    pytest.param("nfet_01v8", "tt", 27, 1.5, 0.85, 0.9, 0.3, id="nfet_tt_27"),
    pytest.param("pfet_01v8", "ff", 125, 0.5, 1.0, 0.9, 0.6, id="pfet_ff_125"),
    pytest.param("nfet_01v8", "tt", 27, 0.15, 1.2, 0.9, 0.0, id="nfet_tt_27_short_strong"),
    pytest.param("pfet_01v8", "ss", -40, 0.35, 1.3, 0.9, 0.0, id="pfet_ss_-40_short"),
]


def simulate_point(folder: Path, device: str, corner: str, temp: int, length: float,
                   vgs: float, vds: float, vsb: float) -> tuple[dict[str, float], float]:
    """Printed figures of one device at one bias, and the W of the deck's own instance."""
    if device.startswith("n"):
        source, gate, drain, body = 0.0, vgs, vds, -vsb
    else:
        source, gate, drain, body = 1.8, 1.8 - vgs, 1.8 - vds, 1.8 + vsb
    text = POINT_DECK.read_text().format(
        device=device, corner=corner, temp=temp, pdk_root=pdk_root(), source=f"{source:g}", gate=f"{gate:g}",
        drain=f"{drain:g}", body=f"{body:g}", length=f"{length:g}", width=f"{sweep.WIDTH_UM:g}",
        frequency=f"{FREQUENCY_HZ:g}")
    (folder / "point.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "point.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}; see {folder / 'point.log'}"
    printed = {match.group(1): float(match.group(2))
               for match in re.finditer(r"^(\S+) = (\S+)$", result.stdout, re.MULTILINE)}
    width = float(re.search(r"^xm1 .* w=(\S+)$", text, re.MULTILINE).group(1))
    return printed, width


@pytest.mark.parametrize("device, corner, temp, length, vgs, vds, vsb", POINTS)
def test_second_simulation(tables, tmp_path, device, corner, temp, length, vgs, vds, vsb):
    print(f"{device} {corner} {temp} C, L = {length:g} um, VGS = {vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V")
    printed, width = simulate_point(tmp_path, device, corner, temp, length, vgs, vds, vsb)
    ask = f"@m.xm1.msky130_fd_pr__{device}"
    wanted = [f"{ask}[id]", f"{ask}[gm]", f"{ask}[cgso]", f"{ask}[cgdo]", f"{ask}[cgbo]", "vd#branch",
              "real(vd#branch)", "real(vg#branch)", "imag(vg#branch)", "drain_real", f"{ask}[vth]", f"{ask}[vdsat]"]
    absent = [name for name in wanted if name not in printed]
    assert not absent, f"the deck printed no {', '.join(absent)}; see {tmp_path / 'point.log'}"

    # Measure at the terminals
    current = abs(printed["vd#branch"])
    gm = -printed["real(vd#branch)"]
    gds = -printed["drain_real"]
    cgg = -printed["imag(vg#branch)"] / (2 * math.pi * FREQUENCY_HZ)
    assert gm > 0 and gds > 0 and cgg > 0
    assert abs(printed["real(vg#branch)"]) < 1e-3 * abs(printed["imag(vg#branch)"])
    overlap = (printed[f"{ask}[cgso]"] + printed[f"{ask}[cgdo]"] + printed[f"{ask}[cgbo]"]) / cgg
    print(f"  deck:  id {current / width:.5e} A/um (model {printed[f'{ask}[id]'] / width:.5e}), "
          f"gm/ID {gm / current:.4f} 1/V (model gm {printed[f'{ask}[gm]'] / current:.4f}), "
          f"cgg {cgg / width:.5e} F/um, overlaps {100 * overlap:.1f} %, gm/gds {gm / gds:.2f}, "
          f"vth {abs(printed[f'{ask}[vth]']):.4f} V, vdsat {abs(printed[f'{ask}[vdsat]']):.4f} V")
    assert overlap > 2 * CGG_TOLERANCE, "the cgg tolerance would not catch a missing overlap at this point"

    # Compare with the table
    point = table.load(device, corner, temp, tables).at_vgs(vgs, length, vds, vsb)
    print(f"  table: id {point.id_per_um:.5e} A/um, gm/ID {point.gm_id:.4f} 1/V, cgg {point.cgg_per_um:.5e} F/um, "
          f"gm/gds {point.gm_gds:.2f}, vth {point.vth:.4f} V, vdsat {point.vdsat:.4f} V")
    assert point.id_per_um == pytest.approx(current / width, rel=TOLERANCE)
    assert point.cgg_per_um == pytest.approx(cgg / width, rel=CGG_TOLERANCE)
    assert point.gm_id == pytest.approx(gm / current, rel=TOLERANCE)
    assert point.gm_gds == pytest.approx(gm / gds, rel=TOLERANCE)
    assert point.vth == pytest.approx(abs(printed[f"{ask}[vth]"]), rel=TOLERANCE)
    assert point.vdsat == pytest.approx(abs(printed[f"{ask}[vdsat]"]), rel=TOLERANCE)


# Second simulation between grid points

KNEE = ("VDS lies 30 mV above VDsat and VSB between grid steps, and the knee moves with VSB, so gds "
        "interpolated between the VSB steps misses")
WEAK = "gm/ID barely moves with the current here, so a small gm/ID error is a large current error"
BETWEEN = [
    pytest.param("nfet_01v8", "tt", 27, 1.0, 0.705, 0.925, 0.075, id="nfet_tt_27"),
    pytest.param("nfet_01v8", "tt", -40, 0.5, 0.805, 0.425, 0.225, id="nfet_tt_-40"),
    pytest.param("pfet_01v8", "ss", -40, 0.5, 1.255, 0.475, 0.375, id="pfet_ss_-40"),
    pytest.param("pfet_01v8", "ff", 125, 1.0, 0.805, 0.625, 0.525, id="pfet_ff_125"),
    pytest.param("nfet_01v8", "tt", 27, 1.0, 0.705, 0.125, 0.225, id="nfet_knee_between_vsb",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=KNEE)),
    pytest.param("nfet_01v8", "tt", 27, 0.15, 1.005, 0.075, 0.0, id="nfet_triode_short"),
    pytest.param("nfet_01v8", "tt", 27, 1.0, 0.705, 0.175, 0.0, id="nfet_knee"),
    pytest.param("pfet_01v8", "tt", 27, 1.0, 1.105, 0.275, 0.0, id="pfet_knee"),
    pytest.param("nfet_01v8", "tt", 27, 2.0, 0.655, 0.025, 0.0, id="nfet_triode_long"),
]
BY_GMID = [
    pytest.param("nfet_01v8", "tt", 27, 1.0, 0.705, 0.925, 0.075, id="nfet_tt_27"),
    pytest.param("nfet_01v8", "tt", -40, 0.5, 0.805, 0.425, 0.225, id="nfet_tt_-40"),
    pytest.param("pfet_01v8", "ss", -40, 0.5, 1.255, 0.475, 0.375, id="pfet_ss_-40"),
    pytest.param("nfet_01v8", "tt", 27, 1.0, 0.705, 0.9, 0.525, id="nfet_weak",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=WEAK)),
    pytest.param("pfet_01v8", "tt", 27, 2.0, 0.905, 0.925, 0.075, id="pfet_hump",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=WEAK)),
]


def terminal_figures(folder: Path, *bias) -> tuple[float, float, float]:
    """Drain current per um, gm/ID and gm/gds of one device from the single-device deck."""
    printed, width = simulate_point(folder, *bias)
    current = abs(printed["vd#branch"])
    gm, gds = -printed["real(vd#branch)"], -printed["drain_real"]
    return current / width, gm / current, gm / gds


@pytest.mark.parametrize("device, corner, temp, length, vgs, vds, vsb", BETWEEN)
def test_between_grid_points(tables, tmp_path, device, corner, temp, length, vgs, vds, vsb):
    print(f"{device} {corner} {temp} C, L = {length:g} um, VGS = {vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V")
    current, ratio, gain = terminal_figures(tmp_path, device, corner, temp, length, vgs, vds, vsb)
    point = table.load(device, corner, temp, tables).at_vgs(vgs, length, vds, vsb)
    errors = {"id": point.id_per_um / current - 1, "gm/ID": point.gm_id / ratio - 1, "gm/gds": point.gm_gds / gain - 1}
    print("  table against deck: " + ", ".join(f"{name} {100 * error:+.2f} %" for name, error in errors.items()))
    assert all(abs(error) <= TOLERANCE for error in errors.values())


@pytest.mark.parametrize("device, corner, temp, length, vgs, vds, vsb", BY_GMID)
def test_between_grid_points_by_gmid(tables, tmp_path, device, corner, temp, length, vgs, vds, vsb):
    print(f"{device} {corner} {temp} C, L = {length:g} um, VGS = {vgs:g} V, VDS = {vds:g} V, VSB = {vsb:g} V")
    current, ratio, _ = terminal_figures(tmp_path, device, corner, temp, length, vgs, vds, vsb)
    point = table.load(device, corner, temp, tables).at_gmid(ratio, length, vds, vsb)
    print(f"  at gm/ID {ratio:.3f}: id {100 * (point.id_per_um / current - 1):+.2f} %, "
          f"VGS {1000 * (point.vgs - vgs):+.2f} mV")
    assert point.id_per_um == pytest.approx(current, rel=TOLERANCE)
    assert point.vgs == pytest.approx(vgs, abs=0.002)


# Grid against the kit's bins

def kit_bins(kind: str) -> list[dict[str, float]]:
    """lmin, lmax, wmin and wmax in um of every nshort_model.N or pshort_model.N card."""
    path = pdk_root() / BIN_FILE
    assert path.is_file(), f"no bin file at {path}"
    card = re.compile(rf"^\.model\s+({kind}short_model\.\d+)\s+{kind}mos\s*$", re.IGNORECASE)
    lines = path.read_text().splitlines()
    bins = []
    for number, line in enumerate(lines):
        match = card.match(line)
        if not match:
            continue
        body = []
        for following in lines[number + 1:]:
            if not following.startswith("+"):
                break
            body.append(following[1:])
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(body)))
        limits = {name: float(fields[name]) * 1e6 for name in ("lmin", "lmax", "wmin", "wmax") if name in fields}
        assert len(limits) == 4, f"{match.group(1)} in {path} lacks a bin limit"
        bins.append({"name": match.group(1), **limits})
    assert bins, f"no {kind}short_model cards in {path}"
    return bins


def same(a: float, b: float) -> bool:
    return abs(a - b) < 1e-6


@pytest.mark.parametrize("kind", ["n", "p"])
def test_grid_respects_bins(kind):
    bins = kit_bins(kind)
    print(f"{kind}short_model: {len(bins)} bins")

    # Keep W strictly inside one width bin
    holding = [item for item in bins if item["wmin"] < sweep.WIDTH_UM < item["wmax"]
               and not same(sweep.WIDTH_UM, item["wmin"]) and not same(sweep.WIDTH_UM, item["wmax"])]
    assert holding, f"W = {sweep.WIDTH_UM:g} um lies on a width bin edge or outside every bin"
    wmin, wmax = holding[0]["wmin"], holding[0]["wmax"]
    assert all((item["wmin"], item["wmax"]) == (wmin, wmax) for item in holding)
    row = sorted(holding, key=lambda item: item["lmin"])
    print(f"  W = {sweep.WIDTH_UM:g} um lies inside {wmin:g} to {wmax:g} um, {len(row)} length bins")

    # Put every L at a bin's lmin or strictly inside a bin
    for length in sweep.LENGTHS_UM:
        at_edge = [item for item in row if same(length, item["lmin"])]
        inside = [item for item in row if item["lmin"] < length < item["lmax"]
                  and not same(length, item["lmin"]) and not same(length, item["lmax"])]
        assert at_edge or inside, f"L = {length:g} um is neither a bin's lmin nor inside a bin"
        place = f"lmin of {at_edge[0]['name']}" if at_edge else f"inside {inside[0]['name']}"
        print(f"  L = {length:g} um: {place}")

    # Cover every length bin from 0.15 to 8 um
    for item in row:
        if item["lmin"] < 0.15 - 1e-6 or item["lmin"] > 8 + 1e-6:
            continue
        held = [length for length in sweep.LENGTHS_UM
                if (same(length, item["lmin"]) or item["lmin"] < length) and length < item["lmax"]
                and not same(length, item["lmax"])]
        assert held, f"no grid L in {item['name']} ({item['lmin']:g} to {item['lmax']:g} um)"


def test_bins_that_ngspice_takes(tmp_path):
    """ngspice's own bin choice at every grid L, read back with show."""
    bins = {item["name"].lower(): item for kind in ("n", "p") for item in kit_bins(kind)}
    instances, shows = [], []
    for index, length in enumerate(sweep.LENGTHS_UM):
        for device in sweep.DEVICES:
            name = f"x{device[0]}{index}"
            instances.append(f"{name} d g 0 0 sky130_fd_pr__{device} l={length:g} w={sweep.WIDTH_UM:g}")
            shows.append(f"show m.{name}.msky130_fd_pr__{device} : model")
    deck = (CASES / "gmid_bins.sp.in").read_text().format(
        library=pdk_root() / sweep.LIBRARY, instances="\n".join(instances), shows="\n".join(shows))
    (tmp_path / "bins.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    taken = dict(re.findall(r"model\s+(x[np]\d+):(\S+)", result.stdout))
    assert len(taken) == len(instances), f"ngspice named {len(taken)} bins for {len(instances)} instances"

    # Check that the bin holds L and W, and that L inside one bin gets it
    for index, length in enumerate(sweep.LENGTHS_UM):
        for device in sweep.DEVICES:
            chosen = bins[taken[f"x{device[0]}{index}"].lower()]
            assert chosen["wmin"] <= sweep.WIDTH_UM < chosen["wmax"]
            assert chosen["lmin"] - 1e-6 <= length <= chosen["lmax"] + 1e-6
            edge = any(same(length, item["lmax"]) for item in bins.values())
            if not edge:
                assert not same(length, chosen["lmax"])
            print(f"  {device} L = {length:g} um: {chosen['name']} ({chosen['lmin']:g} to {chosen['lmax']:g} um)"
                  + (", on a shared edge" if edge else ""))


# Off the grid

def test_off_grid(tables):
    nfet = table.load("nfet_01v8", "tt", 27, tables)
    column = nfet.column(1.0, 0.9, 0.0)
    ratio = column["gm"] / column["id"]
    print(f"nfet_01v8 tt 27 C, L = 1 um, VDS = 0.9 V: gm/ID {ratio.min():.4f} to {ratio.max():.4f}")

    # Refuse each just past its limit
    for length in (0.151, 8.001, 2.1, 0.149):
        refused(rf"L = {length:g} um is not on the grid", nfet.at_vgs, 0.9, length, 0.9, 0.0)
    for vds in (1.801, -0.001):
        refused(rf"VDS = {vds:g} V is off the grid \(0 to 1.8 V\)", nfet.at_vgs, 0.9, 1.0, vds, 0.0)
    for vsb in (0.601, -0.001):
        refused(rf"VSB = {vsb:g} V is off the grid \(0 to 0.6 V\)", nfet.at_vgs, 0.9, 1.0, 0.9, vsb)
    for vgs in (1.801, -0.001):
        refused(rf"VGS = {vgs:g} V is off the grid", nfet.at_vgs, vgs, 1.0, 0.9, 0.0)
    refused(r"VGS = nan V is off the grid", nfet.at_vgs, math.nan, 1.0, 0.9, 0.0)
    for target in (ratio.max() * (1 + 1e-6), ratio.min() * (1 - 1e-6)):
        refused(rf"gm/ID = {target:g} is off the grid at L = 1 um, VDS = 0.9 V", nfet.at_gmid, target, 1.0, 0.9, 0.0)

    # Pass each exactly on its edge
    for length in (0.15, 8.0):
        assert nfet.at_vgs(0.9, length, 0.9, 0.0).id_per_um > 0
    for vsb in (0.0, 0.6):
        assert nfet.at_vgs(0.9, 1.0, 0.9, vsb).id_per_um > 0
    for vgs in (0.0, 1.8):
        assert nfet.at_vgs(vgs, 1.0, 0.9, 0.0).vgs == vgs
    assert nfet.at_vgs(0.9, 1.0, 1.8, 0.0).id_per_um > 0
    assert nfet.at_gmid(ratio.max(), 1.0, 0.9, 0.0).vgs == pytest.approx(nfet.axes["vgs"][np.argmax(ratio)])
    assert nfet.at_gmid(ratio.min(), 1.0, 0.9, 0.0).vgs == pytest.approx(nfet.axes["vgs"][np.argmin(ratio)])

    # Take VDS = 0 as on the grid, where no current flows
    assert np.all(nfet.column(1.0, 0.0, 0.0)["id"] >= 0)
    refused(r"no current", nfet.at_vgs, 0.9, 1.0, 0.0, 0.0)
    refused(r"no drain current at VDS = 0 V", nfet.at_gmid, 10, 1.0, 0.0, 0.0)


# Unknown names

def test_unknown_names(tables):
    refused(r"unknown corner 'zz'; the tables cover tt, ss, ff", table.load, "nfet_01v8", "zz", 27, tables)
    refused(r"unknown device 'nfet_01v8_lvt'; the tables cover nfet_01v8, pfet_01v8",
            table.load, "nfet_01v8_lvt", "tt", 27, tables)
    refused(r"no table at 85 C; the tables cover -40 C, 27 C, 125 C", table.load, "nfet_01v8", "tt", 85, tables)


# Missing and garbled tables

def stored(path: Path) -> dict[str, np.ndarray]:
    with np.load(path, allow_pickle=False) as contents:
        return {name: contents[name] for name in contents.files}


def garbled(folder: Path, original: Path, **changes) -> Path:
    """A copy of a table under the nfet tt 27 C name, with arrays replaced or (None) left out."""
    contents = stored(original)
    for name, value in changes.items():
        if value is None:
            del contents[name]
        else:
            contents[name] = value
    folder.mkdir(parents=True)
    target = folder / "nfet_01v8_tt_27.npz"
    np.savez(target, **contents)
    return folder


def broken_member(path: Path, member: str) -> None:
    """Overwrite the first byte of one member's deflate stream with an invalid block type."""
    with zipfile.ZipFile(path) as archive:
        offset = archive.getinfo(member).header_offset
    data = bytearray(path.read_bytes())
    name_length, extra_length = struct.unpack("<HH", data[offset + 26:offset + 30])
    data[offset + 30 + name_length + extra_length] = 0xFF
    path.write_bytes(bytes(data))


def test_missing_and_garbled(tables, tmp_path):
    original = tables / "nfet_01v8_tt_27.npz"
    contents = stored(original)
    load = table.load

    print("missing table")
    refused(r"no gm/ID table at .*nfet_01v8_tt_27\.npz; run make gmid", load, "nfet_01v8", "tt", 27, tmp_path)

    print("truncated table")
    (tmp_path / "cut").mkdir()
    data = original.read_bytes()
    (tmp_path / "cut" / "nfet_01v8_tt_27.npz").write_bytes(data[:len(data) // 2])
    refused(r"is not a readable gm/ID table", load, "nfet_01v8", "tt", 27, tmp_path / "cut")

    print("figure missing")
    folder = garbled(tmp_path / "lacks", original, gm=None)
    refused(r"is not a gm/ID table: it lacks gm$", load, "nfet_01v8", "tt", 27, folder)

    print("wrong shape")
    folder = garbled(tmp_path / "shape", original, cgg=contents["cgg"][:, :, :, :-1])
    refused(r"cgg has shape \(13, 5, 37, 180\), expected \(13, 5, 37, 181\)", load, "nfet_01v8", "tt", 27, folder)

    print("NaN")
    figure = contents["id"].copy()
    figure[6, 1, 18, 90] = np.nan
    folder = garbled(tmp_path / "nan", original, id=figure)
    refused(r"id holds values that are not finite", load, "nfet_01v8", "tt", 27, folder)

    print("stored device differs from the file name")
    (tmp_path / "swapped").mkdir()
    shutil.copy(tables / "pfet_01v8_tt_27.npz", tmp_path / "swapped" / "nfet_01v8_tt_27.npz")
    refused(r"holds pfet_01v8 tt 27 C, not nfet_01v8 tt 27 C", load, "nfet_01v8", "tt", 27, tmp_path / "swapped")


GARBLED = [
    ("figure_text", {"gm": np.array("none")}, r"gm holds <U4 data, not real numbers"),
    ("axis_text", {"l": np.array(["short", "long"])}, r"l holds <U5 data, not real numbers"),
    ("axis_one_number", {"vgs": np.array(0.9)}, r"axis vgs is not a rising list of numbers"),
    ("temp_text", {"temp": np.array("hot")}, r"temp holds <U3 data, not real numbers"),
    ("temp_fraction", {"temp": np.array(27.5)}, r"temp is not a whole number of degrees"),
    ("figure_complex", {"gm": np.ones((13, 5, 37, 181), dtype=complex)}, r"gm holds complex128 data"),
]


@pytest.mark.parametrize("name, changes, words", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_fields(tables, tmp_path, name, changes, words):
    print(name)
    folder = garbled(tmp_path / name, tables / "nfet_01v8_tt_27.npz", **changes)
    refused(words, table.load, "nfet_01v8", "tt", 27, folder)


def test_garbled_files(tables, tmp_path):
    print("plain .npy under the table's name")
    path = tmp_path / "nfet_01v8_tt_27.npz"
    with open(path, "wb") as handle:
        np.save(handle, np.zeros(3))
    refused(r"is not an \.npz archive", table.Table, path)

    print("broken deflate stream")
    shutil.copy(tables / "nfet_01v8_tt_27.npz", path)
    broken_member(path, "gds.npy")
    refused(r"is not a readable gm/ID table: gds: Error -3", table.Table, path)

    print("empty file")
    path.write_bytes(b"")
    refused(r"is not a readable gm/ID table", table.Table, path)


# at_gmid on synthetic columns

def synthetic(path: Path, ratio: list[float], device: str = "nfet_01v8", corner: str = "tt", temp: int = 27,
              lengths: tuple = (1.0, 2.0), vds: tuple = (0.5, 1.0), vsb: tuple = (0.0, 0.3)) -> Path:
    """A table whose every column has gm/ID ratio along VGS = 0, 0.1, 0.2 and so on."""
    vgs = np.round(np.arange(len(ratio)) * 0.1, 6)
    shape = (len(lengths), len(vsb), len(vds), len(vgs))
    current = np.broadcast_to(1e-6 * 2.0 ** np.arange(len(vgs)), shape)
    figures = {
        "id": current, "gm": current * np.array(ratio), "gds": current / 10, "gmb": current,
        "cgg": np.full(shape, 2e-15), "cgs": np.full(shape, 1e-15), "cgd": np.full(shape, 0.5e-15),
        "vth": np.full(shape, 0.5), "vdsat": np.full(shape, 0.1),
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, device=np.array(device), corner=np.array(corner), temp=np.array(temp), width_um=np.array(4.0),
             l=np.array(lengths), vgs=vgs, vds=np.array(vds), vsb=np.array(vsb), model_file=np.array("synthetic"),
             ngspice=np.array("none"), stamp=np.array("synthetic"), **figures)
    return path


def test_at_gmid_single_crossing(tmp_path):
    column = table.Table(synthetic(tmp_path / "once.npz", [20, 15, 10, 5]))

    # Cross 12 between 15 at 0.1 V and 10 at 0.2 V, 3/5 of the way
    point = column.at_gmid(12, 1.0, 0.5, 0.0)
    print(f"gm/ID 12 at VGS {point.vgs!r} V, id {point.id_per_um!r} A/um")
    assert point.vgs == pytest.approx(0.16, abs=1e-12)
    assert point.id_per_um == pytest.approx(2e-6 * 2 ** 0.6, rel=1e-12)
    assert point.gm_id == 12

    # Interpolate in VSB between equal columns
    assert column.at_gmid(12, 2.0, 1.0, 0.15).vgs == pytest.approx(0.16, abs=1e-12)


@pytest.mark.parametrize("ratio, near", [([5, 20, 20, 5], "0.00, 0.20"), ([20, 5, 5, 20], "0.00, 0.20"),
                                         ([5, 20, 10, 15], "0.00, 0.10, 0.20")],
                         ids=["rise_then_fall", "fall_then_rise", "hump_after_the_peak"])
def test_at_gmid_ambiguous(tmp_path, ratio, near):
    print(f"gm/ID along VGS: {ratio}")
    column = table.Table(synthetic(tmp_path / "twice.npz", ratio))
    refused(rf"gm/ID = 12 is reached at more than one VGS \(near {near} V\)", column.at_gmid, 12, 1.0, 0.5, 0.0)


def test_interpolation_by_hand(tmp_path):
    path = synthetic(tmp_path / "steps.npz", [20, 15, 10, 5])
    contents = stored(path)

    # Give the VSB = 0.3 V plane four times the current and half the gm/ID
    for name in ("id", "gm", "gds", "gmb"):
        contents[name] = np.array(contents[name])
        contents[name][:, 1] *= 4 if name != "gm" else 2
    contents["vth"] = np.array(contents["vth"])
    contents["vth"][:, 1] = 0.6
    contents["id"][:, :, 1] *= 3
    contents["gm"][:, :, 1] *= 3
    contents["gds"][:, :, 1] *= 3
    contents["gmb"][:, :, 1] *= 3
    np.savez(path, **contents)
    steps = table.Table(path)

    # Check VDS on the cubic halfway along the 0.5 V step: id 1e-6 and 3e-6 with slopes gds
    # 1e-7 and 3e-7, and gm 2e-5 and 6e-5 with slopes 1e-6 and 3e-6 (gds along VGS)
    point = steps.at_vgs(0.0, 1.0, 0.75, 0.0)
    current = 0.5 * 1e-6 + 0.125 * 0.5 * 1e-7 + 0.5 * 3e-6 - 0.125 * 0.5 * 3e-7
    slope = (1.5 * (3e-6 - 1e-6) - 0.25 * 0.5 * (1e-7 + 3e-7)) / 0.5
    gm = 0.5 * 2e-5 + 0.125 * 0.5 * 1e-6 + 0.5 * 6e-5 - 0.125 * 0.5 * 3e-6
    print(f"VDS 0.75 V, VSB 0: id {point.id_per_um!r}, gm/ID {point.gm_id!r}, gm/gds {point.gm_gds!r}")
    assert point.id_per_um == pytest.approx(current, rel=1e-12)
    assert point.gm_id == pytest.approx(gm / current, rel=1e-12)
    assert point.gm_gds == pytest.approx(gm / slope, rel=1e-12)

    # Check VSB on a log scale: 1e-6 and 4e-6 give 2e-6 halfway, and gm/ID 20 and 10 give 15
    point = steps.at_vgs(0.0, 1.0, 0.5, 0.15)
    print(f"VDS 0.5 V, VSB 0.15 V: id {point.id_per_um!r}, gm/ID {point.gm_id!r}, vth {point.vth!r}")
    assert point.id_per_um == pytest.approx(2e-6, rel=1e-12)
    assert point.gm_id == pytest.approx(15, rel=1e-12)
    assert point.vth == pytest.approx(0.55, rel=1e-12)


def test_at_gmid_round_trip(tables):
    nfet = table.load("nfet_01v8", "tt", 27, tables)
    for vgs in (0.5, 0.7, 0.9, 1.2):
        ratio = nfet.at_vgs(vgs, 1.0, 0.9, 0.3).gm_id
        back = nfet.at_gmid(ratio, 1.0, 0.9, 0.3).vgs
        print(f"VGS {vgs:g} V: gm/ID {ratio:.4f}, back to {back!r} V")
        assert back == pytest.approx(vgs, abs=1e-9)


# Raw files

def raw_file(path: Path, names: list[str], rows: np.ndarray, flags: str = "real", count: int | None = None,
             binary: bool = True) -> Path:
    header = ["Title: * test", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:" if binary else "Values:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(rows, dtype="<f8").tobytes())
    return path


def test_raw(tmp_path):
    names = ["v(v-sweep)", "v(g)", "i(vg)"]
    rows = np.array([[0.0, 0.0, 1e-12], [0.05, 0.05, -2e-6], [0.1, 0.1, -3.5e-5]])
    vectors = raw.read(raw_file(tmp_path / "good.raw", names, rows))
    print(f"parsed {', '.join(vectors)}")
    assert list(vectors) == names
    for index, name in enumerate(names):
        assert np.array_equal(vectors[name], rows[:, index])

    # Refuse each broken file
    cases = {
        "truncated": (lambda path: path.write_bytes(
            raw_file(path, names, rows).read_bytes()[:-8]), r"bytes of data, expected 72"),
        "no_binary": (lambda path: raw_file(path, names, rows, binary=False), r"no Binary: line"),
        "count": (lambda path: raw_file(path, names, rows, count=4), r"names 3 variables but counts 4"),
        "complex": (lambda path: raw_file(path, names, rows, flags="complex"), r"expected real data"),
        "missing": (lambda path: None, r"can't read"),
    }
    for name, (write, words) in cases.items():
        path = tmp_path / f"{name}.raw"
        write(path)
        with pytest.raises(raw.RawError) as caught:
            raw.read(path)
        print(f"  {name}: {caught.value}")
        assert re.search(words, str(caught.value))


# Sweep output held to the grid

TINY = {"LENGTHS_UM": (1.0, 2.0), "VSB": (0.0, 0.3), "VMAX": 0.1, "VGS_STEP": 0.05, "VDS_STEP": 0.1}


@pytest.fixture
def tiny(monkeypatch):
    for name, value in TINY.items():
        monkeypatch.setattr(sweep, name, value)
    return sweep.Key("nfet_01v8", "tt", 27)


SOURCE_OHM = 300.0
DRAIN_OHM = 700.0


def tiny_sweep(folder: Path, key: sweep.Key, edit=None) -> Path:
    """Raw files of a tiny grid as ngspice would write them; edit(slot, vectors) breaks one."""
    sign = -1 if key.device.startswith("p") else 1
    vgs, vds = sweep.axis(sweep.VGS_STEP), sweep.axis(sweep.VDS_STEP)
    points = len(vgs) * len(vds)
    folder.mkdir(parents=True, exist_ok=True)
    for slot, vsb in enumerate(sweep.VSB):
        vectors = {"v(v-sweep)": sign * np.tile(vgs, len(vds)), "v(g)": sign * np.tile(vgs, len(vds)),
                   "v(d)": sign * np.repeat(vds, len(vgs)), "v(b)": np.full(points, -sign * vsb)}
        for index in range(len(sweep.LENGTHS_UM)):
            for number, figure in enumerate(sweep.ASKED):
                name = sweep.vector(key.device, index, figure)
                if figure == "id":
                    name = f"i({name})"
                vectors[name] = sign * (1 + index + number / 100) * np.linspace(1e-6, 2e-6, points)

            # Place the inner nodes behind the series resistances
            current = (1 + index) * np.linspace(1e-6, 2e-6, points)
            # Give them in the device's own polarity, as the model does
            vectors[sweep.vector(key.device, index, "vgs")] = np.tile(vgs, len(vds)) - current * SOURCE_OHM
            vectors[sweep.vector(key.device, index, "vds")] = np.repeat(vds, len(vgs)) - current * (SOURCE_OHM + DRAIN_OHM)
        if edit:
            edit(slot, vectors)
        raw_file(folder / f"vsb{slot}.raw", list(vectors), np.column_stack(list(vectors.values())))
    return folder


def test_collect(tiny, tmp_path):
    figures = sweep.collect(tiny, tiny_sweep(tmp_path, tiny))
    print(f"collected {', '.join(figures)} of shape {figures['id'].shape}")
    assert figures["id"].shape == (2, 2, 2, 3)

    # Check one point against its raw vectors: L index 1, VSB 0.3, VDS 0.1, VGS 0.05
    point = 1 * 3 + 1
    value = {figure: (2 + number / 100) * np.linspace(1e-6, 2e-6, 6)[point]
             for number, figure in enumerate(sweep.ASKED)}
    assert figures["id"][1, 1, 1, 1] == pytest.approx(value["id"] / 4, rel=1e-6)
    divisor = 1 + (value["gm"] + value["gmbs"] + value["gds"]) * SOURCE_OHM + value["gds"] * DRAIN_OHM
    gate_source, gate_drain = -value["cgs"] + value["cgso"], -value["cgd"] + value["cgdo"]
    gate = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
    swing = value["gm"] / divisor
    assert figures["cgg"][1, 1, 1, 1] == pytest.approx(
        (gate - gate_source * swing * SOURCE_OHM + gate_drain * swing * DRAIN_OHM) / 4, rel=1e-6)
    assert figures["cgs"][1, 1, 1, 1] == pytest.approx((-value["cgs"] + value["cgso"]) / 4, rel=1e-6)
    assert figures["vth"][1, 1, 1, 1] == pytest.approx(value["vth"], rel=1e-6)

    # Refer gm, gds and gmb to the terminals with the series formula
    divisor = 1 + (value["gm"] + value["gmbs"] + value["gds"]) * SOURCE_OHM + value["gds"] * DRAIN_OHM
    print(f"series resistance lowers gm by {100 * (1 - 1 / divisor):.3f} %")
    assert divisor > 1.001
    assert figures["gm"][1, 1, 1, 1] == pytest.approx(value["gm"] / divisor / 4, rel=1e-6)
    assert figures["gds"][1, 1, 1, 1] == pytest.approx(value["gds"] / divisor / 4, rel=1e-6)
    assert figures["gmb"][1, 1, 1, 1] == pytest.approx(value["gmbs"] / divisor / 4, rel=1e-6)


def shift(name: str, amount: float, slot: int = 1):
    def edit(index, vectors):
        if index == slot:
            vectors[name] = vectors[name] + np.where(np.arange(len(vectors[name])) == 4, amount, 0)
    return edit


def drop(name: str):
    def edit(index, vectors):
        if index == 1:
            del vectors[name]
    return edit


def poison(name: str, value: float):
    def edit(index, vectors):
        if index == 0:
            vectors[name] = np.where(np.arange(len(vectors[name])) == 2, value, vectors[name])
    return edit


COLLECT = [
    ("vgs_off", shift("v(g)", 0.01), r"the VSB 0.3 V sweep does not cover the grid in v\(g\)"),
    ("vds_off", shift("v(d)", -0.05), r"the VSB 0.3 V sweep does not cover the grid in v\(d\)"),
    ("vsb_sign", lambda index, vectors: vectors.update({"v(b)": -vectors["v(b)"]}) if index == 1 else None,
     r"the VSB 0.3 V sweep does not cover the grid in v\(b\)"),
    ("no_vgs", lambda index, vectors: vectors.pop("v(g)"), r"the VSB 0.0 V sweep does not cover the grid in v\(g\)"),
    ("no_device_vector", drop("@m.xm1.msky130_fd_pr__nfet_01v8[gds]"),
     r"the run saved no @m\.xm1\.msky130_fd_pr__nfet_01v8\[gds\]"),
    ("nan", poison("@m.xm0.msky130_fd_pr__nfet_01v8[gm]", np.nan), r"gm holds values that are not finite"),
    ("inf", poison("i(@m.xm1.msky130_fd_pr__nfet_01v8[id])", np.inf), r"id holds values that are not finite"),
    pytest.param("past_float32", poison("@m.xm0.msky130_fd_pr__nfet_01v8[cgdo]", 1e40),
                 r"cgg holds values that are not finite", id="past_float32",
                 marks=pytest.mark.filterwarnings("ignore:overflow encountered in cast")),
]


@pytest.mark.parametrize("name, edit, words", COLLECT,
                         ids=[case[0] if isinstance(case, tuple) else case.id for case in COLLECT])
def test_collect_refuses(tiny, tmp_path, name, edit, words):
    with pytest.raises(sweep.SweepError) as caught:
        sweep.collect(tiny, tiny_sweep(tmp_path, tiny, edit))
    print(f"{name}: {caught.value}")
    assert re.search(rf"^nfet_01v8 tt 27 C: {words}", str(caught.value))


def test_collect_refuses_other_device_and_missing_file(tiny, tmp_path):
    pfet = sweep.Key("pfet_01v8", "tt", 27)
    with pytest.raises(sweep.SweepError) as caught:
        sweep.collect(pfet, tiny_sweep(tmp_path, tiny))
    print(f"nfet sweep read as a pfet: {caught.value}")
    assert "does not cover the grid in v(g)" in str(caught.value)

    (tmp_path / "vsb1.raw").unlink()
    with pytest.raises(sweep.SweepError) as caught:
        sweep.collect(tiny, tmp_path)
    print(f"missing raw file: {caught.value}")
    assert re.search(r"^nfet_01v8 tt 27 C: can't read .*vsb1\.raw", str(caught.value))


# Staleness

def times(folder: Path) -> dict[str, int]:
    return {path.name: path.stat().st_mtime_ns for path in sorted(folder.glob("*.npz"))}


def test_second_build_is_up_to_date(tables):
    before = times(tables)
    result = run("gmid", "--out", tables)
    assert result.returncode == 0
    current = [line for line in result.stdout.splitlines() if line.endswith(": up to date")]
    assert len(current) == 18 and "building" not in result.stdout
    assert times(tables) == before


def test_rebuild_one_stale_table(tables, tmp_path):
    for path in tables.glob("*.npz"):
        shutil.copy2(path, tmp_path / path.name)
    target = tmp_path / "pfet_01v8_ff_125.npz"
    contents = stored(target)
    contents["stamp"] = np.array("0" * 64)
    np.savez_compressed(target, **contents)
    before = times(tmp_path)

    # Rebuild the one table, with one ngspice
    result = run("gmid", "--out", tmp_path, "--jobs", "1")
    assert result.returncode == 0
    assert len([line for line in result.stdout.splitlines() if line.endswith(": up to date")]) == 17
    assert re.search(r"^gmid: building 1 tables, 1 at a time$", result.stdout, re.MULTILINE)
    assert re.search(r"^gmid pfet_01v8 ff 125 C: built, ", result.stdout, re.MULTILINE)
    after = times(tmp_path)
    assert [name for name in before if before[name] != after[name]] == [target.name]

    # Expect the same table as the first build
    rebuilt, first = stored(target), stored(tables / target.name)
    assert set(rebuilt) == set(first)
    assert all(np.array_equal(rebuilt[name], first[name]) for name in first)
    print("rebuilt table equals the first build in every array")


def test_garbled_table_is_stale(tables, tmp_path, monkeypatch):
    for path in tables.glob("*.npz"):
        shutil.copy2(path, tmp_path / path.name)
    (tmp_path / "nfet_01v8_ss_-40.npz").write_bytes(b"PK\x03\x04 garbled")
    assert sweep.current_stamp(tmp_path / "nfet_01v8_ss_-40.npz") is None

    # Record the builds instead of running them
    built = []
    monkeypatch.setattr(sweep, "build", lambda key, *rest: built.append(key) or 0)
    assert sweep.build_all(tmp_path, jobs=1) == [sweep.Key("nfet_01v8", "ss", -40)]
    print(f"rebuilt {[key.label for key in built]}")
    one = sweep.Key("pfet_01v8", "tt", 27)
    assert sweep.build_all(tmp_path, jobs=1, chosen=[one]) == []
    assert sweep.build_all(tmp_path, jobs=1, force=True, chosen=[one]) == [one]
    assert built == [sweep.Key("nfet_01v8", "ss", -40), one]


def test_stamp():
    base = sweep.stamp("deck", "models", "ngspice-45")
    assert sweep.stamp("deck", "models", "ngspice-45") == base
    for changed in (("deck ", "models", "ngspice-45"), ("deck", "models2", "ngspice-45"),
                    ("deck", "models", "ngspice-44")):
        assert sweep.stamp(*changed) != base
        print(f"stamp of {changed} differs")


def test_model_files(tmp_path):
    library_path = pdk_root() / sweep.LIBRARY
    found = sweep.model_files(library_path, "tt")
    combined = library_path.parent
    print(f"tt reads {len(found)} files")
    assert found[0] == library_path
    for wanted in (combined / "corners" / "tt.spice", combined / "continuous" / "models_fet.spice"):
        assert wanted.resolve() in found

    # Refuse an absent section and an absent include
    with pytest.raises(sweep.SweepError, match=r"has no section 'zz'"):
        sweep.model_files(library_path, "zz")
    fake = tmp_path / "fake.lib.spice"
    fake.write_text('* fake library\n.lib tt\n.include "absent.spice"\n.endl tt\n')
    with pytest.raises(sweep.SweepError, match=r"the tt section reads .*absent\.spice, which does not exist"):
        sweep.model_files(fake, "tt")


# Command line

def test_cli_refusals(tmp_path):
    result = run("gmid", "--out", tmp_path / "out", "--jobs", "0")
    assert result.returncode == 2
    assert "--jobs must be 1 or more, not 0" in result.stderr

    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = run("gmid", "--out", tmp_path / "out", environment=environment)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "out").exists()


# Headroom

def test_headroom_document(tables):
    text = headroom.document(tables)
    sections = re.split(r"^## ", text, flags=re.MULTILINE)
    for device, section in zip(sweep.DEVICES, sections[1:3]):
        assert section.startswith(device)
        rows = [line for line in section.splitlines() if re.match(r"\| \d", line)]
        print(f"{device}: {len(rows)} rows")
        assert len(rows) == len(headroom.LENGTHS_UM) * len(headroom.GM_ID)
    assert sections[3].startswith("Highest gm/ID")
    peaks = [line.split(" | ") for line in sections[3].splitlines() if line.startswith("| ") and "_01v8" in line]
    assert len(peaks) == 2 * len(headroom.LENGTHS_UM)
    assert all(float(value.strip(" |")) > 0 for row in peaks for value in row[2:])
    cells = [cell.strip(" |") for section in sections[1:3] for line in section.splitlines()
             if re.match(r"\| \d", line) for cell in line.split(" | ")[2:]]
    assert all(re.fullmatch(r"\d+\*?", cell) for cell in cells), cells


def test_peaks(tmp_path):
    columns = {("tt", -40): [30.0, 29.9, 10, 5], ("ss", 27): [5, 10, 30.9, 31.0], ("tt", 125): [5, 32.0, 31.9, 5]}
    for (corner, temp), ratio in columns.items():
        synthetic(tmp_path / f"pfet_01v8_{corner}_{temp}.npz", ratio, "pfet_01v8", corner, temp,
                  lengths=(0.5, 1.0, 2.0), vds=(0.9,), vsb=(0.0,))
    found = headroom.peaks("pfet_01v8", tmp_path)
    print(f"peaks: {found}")
    assert found == [[length, "30.0", "31.0", "32.0"] for length in ("0.5", "1", "2")]


# Series resistance

def resistance_case(spread: float, source_ohm: float = 20.0, drain_ohm: float = 30.0):
    current = np.array([0.0, 1e-9, 2e-4, 5e-4, 1e-3])
    source = np.full(current.shape, source_ohm)
    source[-1] *= 1 + spread
    return current, current * source, current * (source_ohm + drain_ohm) + current * (source - source_ohm)


@pytest.mark.parametrize("spread", [0.019, -0.019])
def test_series_resistance_inside_spread(spread):
    key = sweep.Key("nfet_01v8", "tt", 27)
    source, drain = sweep.series_resistance(key, 0, 0.0, *resistance_case(spread))
    print(f"spread {spread:+.3f}: source {source:.3f} ohm, drain {drain:.3f} ohm")
    assert source == pytest.approx(20.0) and drain == pytest.approx(30.0)


@pytest.mark.parametrize("spread", [0.021, -0.021])
def test_series_resistance_past_spread(spread):
    key = sweep.Key("nfet_01v8", "tt", 27)
    with pytest.raises(sweep.SweepError, match="source resistance .* is not one value") as caught:
        sweep.series_resistance(key, 0, 0.0, *resistance_case(spread))
    print(f"spread {spread:+.3f}: {caught.value}")


def test_series_resistance_refusals():
    key = sweep.Key("nfet_01v8", "tt", 27)
    current, source_drop, total_drop = resistance_case(0.0)
    with pytest.raises(sweep.SweepError, match="carries no current") as caught:
        sweep.series_resistance(key, 0, 0.0, np.zeros(5), source_drop, total_drop)
    print(caught.value)
    with pytest.raises(sweep.SweepError, match="drain resistance .* is not one value") as caught:
        sweep.series_resistance(key, 0, 0.0, current, source_drop, source_drop - current * 5.0)
    print(caught.value)
    with pytest.raises(sweep.SweepError, match="source resistance .* is not one value") as caught:
        sweep.series_resistance(key, 0, 0.0, current, -source_drop, total_drop)
    print(caught.value)


# Limits of the lookup arguments

def test_not_a_number_and_tolerances(tables):
    nfet = table.load("nfet_01v8", "tt", 27, tables)
    refused(r"L = nan um is not on the grid", nfet.at_vgs, 0.9, math.nan, 0.9, 0.0)
    refused(r"L = nan um is not on the grid", nfet.at_gmid, 10, math.nan, 0.9, 0.0)
    refused(r"VDS = nan V is off the grid", nfet.at_vgs, 0.9, 1.0, math.nan, 0.0)
    refused(r"VSB = nan V is off the grid", nfet.at_vgs, 0.9, 1.0, 0.9, math.nan)
    refused(r"gm/ID = nan is not a number", nfet.at_gmid, math.nan, 1.0, 0.9, 0.0)

    # Hold L to 1e-6 um and the voltages to 1e-9 V of the grid
    assert nfet.at_vgs(0.9, 8.0 + 5e-7, 0.9, 0.0).id_per_um > 0
    refused(r"L = 8 um is not on the grid", nfet.at_vgs, 0.9, 8.0 + 2e-6, 0.9, 0.0)
    assert nfet.at_vgs(0.9, 1.0, 1.8 + 5e-10, 0.0).id_per_um > 0
    refused(r"VDS = 1.8 V is off the grid", nfet.at_vgs, 0.9, 1.0, 1.8 + 1e-8, 0.0)
    assert nfet.at_vgs(0.9, 1.0, 0.9, 0.6 + 5e-10).id_per_um > 0
    refused(r"VSB = 0.6 V is off the grid", nfet.at_vgs, 0.9, 1.0, 0.9, 0.6 + 1e-8)


GARBLED_MORE = [
    ("axis_falls", {"vds": None}, r"axis vds is not a rising list of numbers"),
    ("width_zero", {"width_um": np.array(0.0)}, r"width_um is not a positive number"),
    ("no_stamp", {"stamp": None}, r"is not a gm/ID table: it lacks stamp$"),
    ("no_ngspice", {"ngspice": None}, r"is not a gm/ID table: it lacks ngspice$"),
]


@pytest.mark.parametrize("name, changes, words", GARBLED_MORE, ids=[case[0] for case in GARBLED_MORE])
def test_garbled_fields_more(tables, tmp_path, name, changes, words):
    print(name)
    if name == "axis_falls":
        changes = {"vds": stored(tables / "nfet_01v8_tt_27.npz")["vds"][::-1].copy()}
    folder = garbled(tmp_path / name, tables / "nfet_01v8_tt_27.npz", **changes)
    refused(words, table.load, "nfet_01v8", "tt", 27, folder)


# Staleness through build_all

def test_edited_generator_and_kit_files(tables, tmp_path, monkeypatch):
    for path in tables.glob("*.npz"):
        shutil.copy2(path, tmp_path / path.name)
    built = []
    monkeypatch.setattr(sweep, "build", lambda key, *rest: built.append(key) or 0)
    assert sweep.build_all(tmp_path, jobs=1) == []

    # Change one kit file that the ss corner reads
    extra = tmp_path / "extra.spice"
    extra.write_text("* one more kit file\n")
    reader = sweep.model_files
    monkeypatch.setattr(sweep, "model_files", lambda path, corner: reader(path, corner) + ([extra] if corner == "ss" else []))
    rebuilt = sweep.build_all(tmp_path, jobs=1)
    print(f"a new ss kit file rebuilds {[key.label for key in rebuilt]}")
    assert sorted(key.name for key in rebuilt) == sorted(key.name for key in sweep.keys() if key.corner == "ss")

    # Change a generator file
    monkeypatch.setattr(sweep, "model_files", reader)
    monkeypatch.setattr(sweep, "GENERATOR", [*sweep.GENERATOR, extra])
    rebuilt = sweep.build_all(tmp_path, jobs=1)
    print(f"a changed generator rebuilds {len(rebuilt)} tables")
    assert len(rebuilt) == len(sweep.keys())


def test_simulator_identity(tmp_path, monkeypatch):
    binary = tmp_path / "bin" / "ngspice"
    binary.parent.mkdir()
    binary.write_bytes(b"first build")
    monkeypatch.setattr(sweep.shutil, "which", lambda name: str(binary))
    first = sweep.simulator("ngspice-45")
    binary.write_bytes(b"second build")
    second = sweep.simulator("ngspice-45")
    print(f"{first} then {second}")
    assert first.startswith("ngspice-45 ") and first != second

    # Read the spinit beside the binary
    spinit = tmp_path / "share" / "ngspice" / "scripts" / "spinit"
    spinit.parent.mkdir(parents=True)
    spinit.write_text("* spinit\n")
    third = sweep.simulator("ngspice-45")
    spinit.write_text("* spinit\nset ngbehavior=hsa\n")
    assert sweep.simulator("ngspice-45") != third != second

    monkeypatch.setattr(sweep.shutil, "which", lambda name: None)
    with pytest.raises(sweep.SweepError, match="ngspice is not on PATH"):
        sweep.simulator("ngspice-45")


def test_every_failed_table_is_named(tables, tmp_path, monkeypatch):
    for path in tables.glob("*.npz"):
        shutil.copy2(path, tmp_path / path.name)
    broken = {sweep.Key("nfet_01v8", "tt", 27), sweep.Key("pfet_01v8", "ff", 125)}
    built = []

    def build(key, *rest):
        if key in broken:
            raise sweep.SweepError(f"{key.label}: planted failure")
        if key.name == "nfet_01v8_ss_27":
            raise ValueError("planted crash")
        built.append(key)
        return 0

    monkeypatch.setattr(sweep, "build", build)
    with pytest.raises(sweep.SweepError) as caught:
        sweep.build_all(tmp_path, jobs=2, force=True)
    print(caught.value)
    message = str(caught.value)
    assert message.startswith("3 of 18 tables failed")
    assert "nfet_01v8 tt 27 C: planted failure" in message and "pfet_01v8 ff 125 C: planted failure" in message
    assert "ValueError: planted crash" in message
    assert len(built) == 15


def test_model_files_skip_section_headers(tmp_path):
    (tmp_path / "corner.spice").write_text("* corner\n.lib other\n.param x = 1\n.endl other\n")
    (tmp_path / "models.spice").write_text("* models\n")
    fake = tmp_path / "fake.lib.spice"
    fake.write_text('* fake\n.lib tt\n.include "corner.spice"\n.lib "models.spice" typical\n.endl tt\n')
    found = sweep.model_files(fake, "tt")
    print([path.name for path in found])
    assert [path.name for path in found] == ["fake.lib.spice", "corner.spice", "models.spice"]


# Series resistance share

@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_series_resistance_share(share, fails):
    key = sweep.Key("nfet_01v8", "tt", 27)
    current = np.array([share * 1e-3, 5e-4, 1e-3])
    source = np.array([40.0, 20.0, 20.0])
    total = current * (source + 30.0)
    if fails:
        with pytest.raises(sweep.SweepError, match="source resistance .* is not one value") as caught:
            sweep.series_resistance(key, 0, 0.0, current, current * source, total)
        print(f"share {share}: {caught.value}")
    else:
        found = sweep.series_resistance(key, 0, 0.0, current, current * source, total)
        print(f"share {share}: the odd point is left out, {found}")
        assert found == pytest.approx((20.0, 30.0))


# Headroom marks and floor

def test_headroom_weak_mark(tmp_path, monkeypatch):
    for corner, temp in headroom.CORNERS:
        for device in sweep.DEVICES:
            synthetic(tmp_path / f"{device}_{corner}_{temp}.npz", [30, 25, 20, 15, 10, 5], device, corner, temp,
                      lengths=(0.5, 1.0, 2.0), vds=(0.9,), vsb=(0.0,))

    # Put gm/ID 20 at VGS 0.2 V, where the synthetic column carries 4e-6 A/um
    monkeypatch.setattr(headroom, "GM_ID", (20,))
    for floor, marked in ((4e-6 * (1 - 1e-9), False), (4e-6 * (1 + 1e-9), True)):
        monkeypatch.setattr(headroom, "WEAK_A_PER_UM", floor)
        cells = headroom.rows("nfet_01v8", tmp_path)[0][2:]
        print(f"floor {floor:.9g} A/um: {cells}")
        assert all(cell.endswith("*") == marked for cell in cells)


def test_peaks_floor(tmp_path, monkeypatch):
    columns = {("tt", -40): [40.0, 30.0, 29.9, 5], ("ss", 27): [40.0, 5, 29.9, 31.0], ("tt", 125): [40.0, 32.0, 31.9, 5]}
    for (corner, temp), ratio in columns.items():
        synthetic(tmp_path / f"nfet_01v8_{corner}_{temp}.npz", ratio, "nfet_01v8", corner, temp,
                  lengths=(0.5, 1.0, 2.0), vds=(0.9,), vsb=(0.0,))

    # Leave out VGS = 0, which carries 1e-6 A/um, and keep 2e-6 A/um
    monkeypatch.setattr(headroom, "WEAK_A_PER_UM", 1.5e-6)
    found = headroom.peaks("nfet_01v8", tmp_path)
    print(f"peaks above 1.5e-6 A/um: {found}")
    assert found == [[length, "30.0", "31.0", "32.0"] for length in ("0.5", "1", "2")]
    monkeypatch.setattr(headroom, "WEAK_A_PER_UM", 1e-3)
    with pytest.raises(table.TableError, match="no point at L = 0.5 um carries"):
        headroom.peaks("nfet_01v8", tmp_path)


def test_headroom_command_refuses_missing_tables(tmp_path):
    result = run("headroom", "--tables", tmp_path)
    assert result.returncode == 2
    assert "no gm/ID table at" in result.stderr
