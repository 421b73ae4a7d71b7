"""gm/ID sweeps of the core devices"""

from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import raw

KIT = "sky130A"
LIBRARY = Path(KIT) / "libs.tech/combined/sky130.lib.spice"
DEVICES = ("nfet_01v8", "pfet_01v8")
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 125)

# Grid of every table
# Each L is the lower edge of one of the kit's length bins or lies inside one, and W sits
# inside the 3 to 5 um width bin, because the models step at the bin edges. Note that
# ngspice 45 takes a bin with both ends included (and 1 nm to spare), so an L on a shared
# edge (0.18, 0.25, 0.5, 1, 2, 4 and 8 um) gets the shorter bin, as every netlist of that L
# does. The tie-break is the simulator's, so its version is part of the stamp.
WIDTH_UM = 4.0
LENGTHS_UM = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0)
VGS_STEP = 0.01
VDS_STEP = 0.05
VMAX = 1.8
VSB = (0.0, 0.15, 0.3, 0.45, 0.6)

# Stored figures
# The model's own gm, gds, gmb and cgg are taken at its inner source and drain, behind the
# kit's diffusion resistance (rsh times nrs and nrd), so they are referred to the terminals
# here. Its cgg, cgs and cgd leave out the overlap capacitances, so the overlaps are added.
# cgs and cgd stay at the inner nodes. Currents, conductances and voltages are magnitudes,
# and the capacitances keep the model's sense. The series resistances of the W = 4 um
# device are stored per L and VSB.
FIGURES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat")
ASKED = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "vth", "vdsat", "vgs", "vds")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd")
RESISTANCES = ("source_ohm", "drain_ohm")

# Series resistance is found from the inner voltages at every point that carries at least
# this share of the largest current, and must agree at all of them within the spread.
RESISTANCE_SHARE = 0.1
RESISTANCE_SPREAD = 0.02

GENERATOR = [Path(__file__), Path(__file__).with_name("raw.py"), Path(__file__).with_name("sweep.sp.in")]


class SweepError(Exception):
    pass


@dataclass(frozen=True)
class Key:
    device: str
    corner: str
    temp: int

    @property
    def name(self) -> str:
        return f"{self.device}_{self.corner}_{self.temp}"

    @property
    def label(self) -> str:
        return f"{self.device} {self.corner} {self.temp} C"


def keys() -> list[Key]:
    return [Key(device, corner, temp) for device in DEVICES for corner in CORNERS for temp in TEMPS]


def check_key(device: str, corner: str, temp: int) -> Key:
    if device not in DEVICES:
        raise SweepError(f"unknown device {device!r}; the tables cover {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise SweepError(f"unknown corner {corner!r}; the tables cover {', '.join(CORNERS)}")
    if temp not in TEMPS:
        raise SweepError(f"no table at {temp} C; the tables cover {', '.join(f'{t} C' for t in TEMPS)}")
    return Key(device, corner, int(temp))


def axis(step: float) -> np.ndarray:
    return np.round(np.arange(round(VMAX / step) + 1) * step, 6)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SweepError("PDK_ROOT is not set; point it at the folder that holds the sky130A kit")
    return Path(root)


def library() -> Path:
    path = pdk_root() / LIBRARY
    if not path.is_file():
        raise SweepError(f"no model library at {path}")
    return path


# Kit files behind a corner

INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\"[^\"]+\"|'[^']+'|\S+)", re.IGNORECASE)


def model_files(library_path: Path, corner: str) -> list[Path]:
    """The library and every file that its corner section reads, directly or not."""
    lines = library_path.read_text(errors="replace").splitlines()
    section = []
    inside = False
    for line in lines:
        words = line.lower().split()
        if words[:1] == [".lib"] and len(words) == 2 and words[1] == corner:
            inside = True
        elif words[:1] == [".endl"] and inside:
            break
        elif inside:
            section.append(line)
    if not inside:
        raise SweepError(f"{library_path} has no section {corner!r}")

    found = [library_path]
    pending = [(library_path.parent, line) for line in section]
    seen = {library_path.resolve()}
    while pending:
        folder, line = pending.pop(0)
        match = INCLUDE.match(line)
        if not match or (match.group(1).lower() == "lib" and len(line.split()) < 3):
            continue
        path = (folder / match.group(2).strip("\"'")).resolve()
        if path in seen:
            continue
        if not path.is_file():
            raise SweepError(f"{library_path}: the {corner} section reads {path}, which does not exist")
        seen.add(path)
        found.append(path)
        pending.extend((path.parent, text) for text in path.read_text(errors="replace").splitlines())
    return found


def digest(paths: list[Path]) -> str:
    hasher = hashlib.sha256()
    for path in paths:
        hasher.update(str(path).encode())
        hasher.update(path.read_bytes())
    return hasher.hexdigest()


# Deck

def instance(device: str, index: int) -> str:
    return f"xm{index} d g 0 b sky130_fd_pr__{device} l={LENGTHS_UM[index]} w={WIDTH_UM}"


def vector(device: str, index: int, figure: str) -> str:
    return f"@m.xm{index}.msky130_fd_pr__{device}[{figure}]"


def deck(key: Key, library_path: Path) -> str:
    """The control deck of one table; a pfet is swept with negative gate, drain and source-body voltages."""
    sign = -1 if key.device.startswith("p") else 1
    instances = "\n".join(instance(key.device, index) for index in range(len(LENGTHS_UM)))
    saves = " ".join(vector(key.device, index, figure)
                     for index in range(len(LENGTHS_UM)) for figure in ASKED)
    sweeps = []
    for index, vsb in enumerate(VSB):
        sweeps.append(f"alter vb dc={-sign * vsb:g}")
        sweeps.append(f"dc vg 0 {sign * VMAX:g} {sign * VGS_STEP:g} vd 0 {sign * VMAX:g} {sign * VDS_STEP:g}")
        sweeps.append(f"write vsb{index}.raw")
    template = Path(__file__).with_name("sweep.sp.in").read_text()
    return template.format(device=key.device, corner=key.corner, temp=key.temp, library=library_path,
                           instances=instances, saves=saves, sweeps="\n".join(sweeps))


# Raw output to arrays

def collect(key: Key, folder: Path) -> dict[str, np.ndarray]:
    """Figures per um of width, shaped (L, VSB, VDS, VGS), from the raw files of one run."""
    sign = -1 if key.device.startswith("p") else 1
    vgs, vds = axis(VGS_STEP), axis(VDS_STEP)
    shape = (len(LENGTHS_UM), len(VSB), len(vds), len(vgs))
    figures = {name: np.empty(shape) for name in FIGURES}
    resistance = {name: np.empty(shape[:2]) for name in RESISTANCES}
    for slot, vsb in enumerate(VSB):
        try:
            vectors = raw.read(folder / f"vsb{slot}.raw")
        except raw.RawError as error:
            raise SweepError(f"{key.label}: {error}") from None

        # Drop the i() and v() that ngspice wraps around some device figures
        vectors = {re.sub(r"^[iv]\((@.*)\)$", r"\1", name): values for name, values in vectors.items()}

        # Hold the sweep to the grid
        expected = {
            "v(g)": sign * np.tile(vgs, len(vds)),
            "v(d)": sign * np.repeat(vds, len(vgs)),
            "v(b)": np.full(len(vgs) * len(vds), -sign * vsb),
        }
        for name, values in expected.items():
            got = vectors.get(name)
            if got is None or got.shape != values.shape or not np.allclose(got, values, atol=1e-6):
                raise SweepError(f"{key.label}: the VSB {vsb} V sweep does not cover the grid in {name}")

        for index in range(len(LENGTHS_UM)):
            asked = {}
            for figure in ASKED:
                name = vector(key.device, index, figure)
                if name not in vectors:
                    raise SweepError(f"{key.label}: the run saved no {name}")
                asked[figure] = vectors[name].reshape(len(vds), len(vgs))

            # The model gives its inner vgs and vds in its own polarity, so a pfet's are positive
            source, drain = series_resistance(key, index, vsb, np.abs(asked["id"]),
                                              vgs[np.newaxis, :] - asked["vgs"],
                                              vds[:, np.newaxis] - asked["vds"])
            resistance["source_ohm"][index, slot], resistance["drain_ohm"][index, slot] = source, drain
            gm, gds, gmb = np.abs(asked["gm"]), np.abs(asked["gds"]), np.abs(asked["gmbs"])
            divisor = 1 + (gm + gmb + gds) * source + gds * drain
            gate_source = -asked["cgs"] + asked["cgso"]
            gate_drain = -asked["cgd"] + asked["cgdo"]
            gate = asked["cgg"] + asked["cgso"] + asked["cgdo"] + asked["cgbo"]

            # Refer cgg to the terminals too: a gate swing moves the inner source and drain by
            # the drops that the drain current makes across the series resistances
            values = {
                "id": np.abs(asked["id"]),
                "gm": gm / divisor,
                "gds": gds / divisor,
                "gmb": gmb / divisor,
                "cgg": gate - gate_source * gm / divisor * source + gate_drain * gm / divisor * drain,
                "cgs": gate_source,
                "cgd": gate_drain,
                "vth": np.abs(asked["vth"]),
                "vdsat": np.abs(asked["vdsat"]),
            }
            for figure, value in values.items():
                figures[figure][index, slot] = value / WIDTH_UM if figure in PER_WIDTH else value
    figures = {figure: value.astype(np.float32) for figure, value in (figures | resistance).items()}
    for figure, value in figures.items():
        if not np.all(np.isfinite(value)):
            raise SweepError(f"{key.label}: {figure} holds values that are not finite")
    return figures


def series_resistance(key: Key, index: int, vsb: float, current: np.ndarray, source_drop: np.ndarray,
                      total_drop: np.ndarray) -> tuple[float, float]:
    """Source and drain resistance in ohms from the drops between the terminals and the model's inner nodes."""
    strong = current >= RESISTANCE_SHARE * current.max()
    if current.max() <= 0 or not np.any(strong):
        raise SweepError(f"{key.label}: L = {LENGTHS_UM[index]} um carries no current at VSB {vsb:g} V")
    source = source_drop[strong] / current[strong]
    drain = total_drop[strong] / current[strong] - source
    for name, values in (("source", source), ("drain", drain)):
        middle = float(np.median(values))
        if not middle >= 0 or np.any(np.abs(values - middle) > RESISTANCE_SPREAD * max(middle, 1e-9)):
            raise SweepError(f"{key.label}: the {name} resistance of L = {LENGTHS_UM[index]} um at VSB {vsb:g} V "
                             f"is not one value ({values.min():.4g} to {values.max():.4g} ohm), so gm can't be "
                             "referred to the terminals")
    return float(np.median(source)), float(np.median(drain))


# Build

def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if match := re.search(r"ngspice-\S+", line):
            return match.group(0)
    raise SweepError("ngspice --version names no version")


def simulator(version: str) -> str:
    """The version with a digest of the ngspice binary and the spinit that it reads."""
    binary = Path(shutil.which("ngspice") or "").resolve()
    if not binary.is_file():
        raise SweepError("ngspice is not on PATH")
    files = [binary]
    spinit = binary.parents[1] / "share" / "ngspice" / "scripts" / "spinit"
    if spinit.is_file():
        files.append(spinit)
    return f"{version} {digest(files)}"


def stamp(deck_text: str, models: str, version: str) -> str:
    hasher = hashlib.sha256()
    hasher.update(deck_text.encode())
    hasher.update(digest(GENERATOR).encode())
    hasher.update(models.encode())
    hasher.update(version.encode())
    return hasher.hexdigest()


def current_stamp(path: Path) -> str | None:
    """The stamp that a table was built with, or None when it is missing or unreadable."""
    try:
        with np.load(path, allow_pickle=False) as table:
            return str(table["stamp"])
    except Exception:
        return None


def build(key: Key, out: Path, deck_text: str, table_stamp: str, version: str) -> int:
    """Run one sweep and write its table; returns the count of operating points."""
    folder = out / "run" / key.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck_text)
    with open(folder / "ngspice.log", "w") as log:
        # Leave out any .spiceinit, so that the table depends only on the deck and the kit
        result = subprocess.run(["ngspice", "-n", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise SweepError(f"{key.label}: ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    figures = collect(key, folder)

    # Write whole or not at all
    target = out / f"{key.name}.npz"
    partial = target.with_suffix(".partial")
    with open(partial, "wb") as handle:
        np.savez_compressed(
            handle,
            device=np.array(key.device), corner=np.array(key.corner), temp=np.array(key.temp),
            width_um=np.array(WIDTH_UM), l=np.array(LENGTHS_UM), vgs=axis(VGS_STEP), vds=axis(VDS_STEP),
            vsb=np.array(VSB), model_file=np.array(LIBRARY.as_posix()), ngspice=np.array(version),
            stamp=np.array(table_stamp), **figures)
    os.replace(partial, target)
    shutil.rmtree(folder)
    return figures["id"].size


def jobs_default() -> int:
    return len(os.sched_getaffinity(0))


def build_all(out: Path, jobs: int | None = None, force: bool = False, chosen: list[Key] | None = None) -> list[Key]:
    """Rebuild every table whose deck, generator, kit files or ngspice changed; returns those rebuilt."""
    library_path = library()
    version = ngspice_version()
    identity = simulator(version)
    out.mkdir(parents=True, exist_ok=True)
    models = {corner: digest(model_files(library_path, corner)) for corner in CORNERS}

    stale = []
    for key in chosen or keys():
        deck_text = deck(key, library_path)
        table_stamp = stamp(deck_text, models[key.corner], identity)
        if not force and current_stamp(out / f"{key.name}.npz") == table_stamp:
            print(f"gmid {key.label}: up to date", flush=True)
        else:
            stale.append((key, deck_text, table_stamp))
    if not stale:
        return []

    workers = min(jobs or jobs_default(), len(stale))
    print(f"gmid: building {len(stale)} tables, {workers} at a time", flush=True)

    def one(item):
        key, deck_text, table_stamp = item
        started = time.monotonic()
        points = build(key, out, deck_text, table_stamp, version)
        print(f"gmid {key.label}: built, {points} points in {time.monotonic() - started:.1f} s", flush=True)
        return key

    # Run every stale table, then name each that failed
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, item) for item in stale]
    built, failed = [], []
    for future in futures:
        try:
            built.append(future.result())
        except SweepError as error:
            failed.append(str(error))
        except Exception as error:
            failed.append(f"{type(error).__name__}: {error}")
    if failed:
        raise SweepError(f"{len(failed)} of {len(stale)} tables failed:\n  " + "\n  ".join(failed))

    # Drop the run folder once every run in it has been cleared
    runs = out / "run"
    if runs.is_dir() and not any(runs.iterdir()):
        runs.rmdir()
    return built
