"""gm/ID table lookup"""

from __future__ import annotations

import math
import zipfile
import zlib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from .. import PROJECT
from .sweep import FIGURES, SweepError, check_key

FOLDER = PROJECT / "build" / "gmid"
AXES = ("l", "vsb", "vds", "vgs")
NAMES = ("device", "corner", "temp", "width_um", "model_file", "ngspice", "stamp")
TOLERANCE = 1e-9
L_TOLERANCE_UM = 1e-6


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """One operating point; voltages are magnitudes, so a pfet's vgs is its VSG."""

    gm_id: float
    id_per_um: float
    vgs: float
    gm_gds: float
    ft_hz: float
    vth: float
    vdsat: float
    cgg_per_um: float
    gmb_gm: float
    cgs_per_um: float = 0.0


class Table:
    """One device at one corner and temperature, with figures per um of width."""

    def __init__(self, path: Path):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"no gm/ID table at {self.path}; run make gmid")
        if not zipfile.is_zipfile(self.path):
            raise TableError(f"{self.path} is not a readable gm/ID table: it is not an .npz archive")
        try:
            stored = np.load(self.path, allow_pickle=False)
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
            raise TableError(f"{self.path} is not a readable gm/ID table: {error}") from None
        contents = {}
        with stored:
            for name in (*AXES, *FIGURES, *NAMES):
                if name not in stored.files:
                    raise TableError(f"{self.path} is not a gm/ID table: it lacks {name}")
                try:
                    contents[name] = stored[name]
                except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as error:
                    raise TableError(f"{self.path} is not a readable gm/ID table: {name}: {error}") from None

        self.device = str(contents["device"])
        self.corner = str(contents["corner"])
        self.model_file = str(contents["model_file"])
        self.ngspice = str(contents["ngspice"])
        temp = self.numbers(contents, "temp")
        if temp.ndim != 0 or not float(temp).is_integer():
            raise TableError(f"{self.path}: temp is not a whole number of degrees")
        self.temp = int(temp)
        width = self.numbers(contents, "width_um")
        if width.ndim != 0 or not width > 0:
            raise TableError(f"{self.path}: width_um is not a positive number")
        self.width_um = float(width)

        # Axes, then figures of their shape
        self.axes = {}
        for name in AXES:
            values = self.numbers(contents, name)
            if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
                raise TableError(f"{self.path}: axis {name} is not a rising list of numbers")
            self.axes[name] = values
        shape = tuple(len(self.axes[name]) for name in AXES)
        self.figures = {}
        for name in FIGURES:
            values = self.numbers(contents, name)
            if values.shape != shape:
                raise TableError(f"{self.path}: {name} has shape {values.shape}, expected {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{self.path}: {name} holds values that are not finite")
            self.figures[name] = values

        # Slope of gds in VGS, which is the slope of gm in VDS
        self.bend = np.gradient(self.figures["gds"], self.axes["vgs"], axis=-1)

    def numbers(self, contents: dict[str, np.ndarray], name: str) -> np.ndarray:
        values = contents[name]
        if values.dtype.kind not in "iuf":
            raise TableError(f"{self.path}: {name} holds {values.dtype} data, not real numbers")
        return values.astype(float)

    @property
    def label(self) -> str:
        return f"{self.device} {self.corner} {self.temp} C"

    # Grid

    def length_index(self, l: float) -> int:
        lengths = self.axes["l"]
        index = int(np.argmin(np.abs(lengths - l)))
        if not abs(lengths[index] - l) <= L_TOLERANCE_UM:
            grid = ", ".join(f"{value:g}" for value in lengths)
            raise TableError(f"{self.label}: L = {l:g} um is not on the grid ({grid} um); L is never "
                             "interpolated, because the figures are far from linear in L")
        return index

    def bracket(self, name: str, value: float) -> tuple[int, float]:
        """The grid step that holds value along an axis, and the fraction along it."""
        values = self.axes[name]
        if not (values[0] - TOLERANCE <= value <= values[-1] + TOLERANCE) or math.isnan(value):
            raise TableError(f"{self.label}: {name.upper()} = {value:g} V is off the grid "
                             f"({values[0]:g} to {values[-1]:g} V)")
        if len(values) == 1:
            return 0, 0.0
        index = int(np.clip(np.searchsorted(values, value, side="right") - 1, 0, len(values) - 2))
        fraction = float(np.clip((value - values[index]) / (values[index + 1] - values[index]), 0.0, 1.0))
        return index, fraction

    def column(self, l: float, vds: float, vsb: float, span: slice = slice(None),
               names: tuple[str, ...] = FIGURES) -> dict[str, np.ndarray]:
        """Figures along VGS (all, or a span of the VGS grid) at one L, interpolated in VDS and VSB."""
        names = tuple(dict.fromkeys(("id", "gm", "gds", *names)))
        length = self.length_index(l)
        drain, drain_fraction = self.bracket("vds", vds)
        body, body_fraction = self.bracket("vsb", vsb)

        # Interpolate in VDS at the two VSB steps
        # The current is a cubic whose slopes at the grid points are the stored gds, and gds is
        # its slope, because a straight line misses both near the saturation knee.
        step = self.axes["vds"][min(drain + 1, len(self.axes["vds"]) - 1)] - self.axes["vds"][drain]
        t = drain_fraction
        shapes = (2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2)
        slopes = (6 * t**2 - 6 * t, 3 * t**2 - 4 * t + 1, -6 * t**2 + 6 * t, 3 * t**2 - 2 * t)
        sides = []
        for body_step in (0, 1):
            if body_step and not body_fraction:
                break
            side = {}
            for name in names:
                plane = self.figures[name][length, body + body_step, :, span]
                side[name] = plane[drain] + drain_fraction * (plane[min(drain + 1, len(plane) - 1)] - plane[drain])
            if drain_fraction:
                current, gds, gm = (self.figures[name][length, body + body_step, :, span] for name in ("id", "gds", "gm"))
                ends = (current[drain], step * gds[drain], current[drain + 1], step * gds[drain + 1])
                side["id"] = sum(shape * end for shape, end in zip(shapes, ends))
                side["gds"] = sum(slope * end for slope, end in zip(slopes, ends)) / step

                # Give gm its slope in VDS too, which is the slope of gds in VGS
                bend = self.bend[length, body + body_step, :, span]
                ends = (gm[drain], step * bend[drain], gm[drain + 1], step * bend[drain + 1])
                side["gm"] = sum(shape * end for shape, end in zip(shapes, ends))
            sides.append(side)
        if len(sides) == 1:
            return sides[0]

        # Interpolate in VSB with the current on a log scale and the conductances as ratios to
        # it, because the current moves exponentially with the threshold shift that VSB brings
        low, high = sides
        flowing = (low["id"] > 0) & (high["id"] > 0)
        low_current, high_current = np.where(flowing, low["id"], 1.0), np.where(flowing, high["id"], 1.0)
        current = np.where(flowing, low_current * (high_current / low_current) ** body_fraction,
                           low["id"] + body_fraction * (high["id"] - low["id"]))
        result = {"id": current}
        for name in names:
            if name in ("gm", "gds", "gmb"):
                ratio = low[name] / low_current + body_fraction * (high[name] / high_current - low[name] / low_current)
                linear = low[name] + body_fraction * (high[name] - low[name])
                result[name] = np.where(flowing, ratio * current, linear)
            elif name != "id":
                result[name] = low[name] + body_fraction * (high[name] - low[name])
        return result

    # Lookups

    def point(self, column: dict[str, np.ndarray], index: int, fraction: float) -> Point:
        def between(name: str) -> float:
            values = column[name]
            return float(values[index] + fraction * (values[min(index + 1, len(values) - 1)] - values[index]))

        low, high = column["id"][index], column["id"][min(index + 1, len(column["id"]) - 1)]
        if low > 0 and high > 0:
            current = float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low))))
        else:
            current = between("id")
        gm, gds, cgg = between("gm"), between("gds"), between("cgg")
        if current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0:
            raise TableError(f"{self.label}: no current, gm, output conductance or gate capacitance at this point")
        return Point(gm_id=gm / current, id_per_um=current, vgs=between("vgs_axis"), gm_gds=gm / gds,
                     ft_hz=gm / (2 * math.pi * cgg), vth=between("vth"), vdsat=between("vdsat"), cgg_per_um=cgg,
                     gmb_gm=between("gmb") / gm, cgs_per_um=between("cgs"))

    def at_vgs(self, vgs: float, l: float, vds: float, vsb: float = 0.0) -> Point:
        """The operating point at a gate-source voltage."""
        index, fraction = self.bracket("vgs", vgs)
        span = slice(index, index + 2)
        column = self.column(l, vds, vsb, span)
        column["vgs_axis"] = self.axes["vgs"][span]
        return self.point(column, 0, fraction)

    def at_gmid(self, gm_id: float, l: float, vds: float, vsb: float = 0.0) -> Point:
        """The operating point at a gm/ID; refused where the column never or more than once reaches it."""
        if not math.isfinite(gm_id):
            raise TableError(f"{self.label}: gm/ID = {gm_id} is not a number")
        column = self.column(l, vds, vsb)
        column["vgs_axis"] = self.axes["vgs"]
        current = column["id"]
        if np.any(current <= 0):
            raise TableError(f"{self.label}: no drain current at VDS = {vds:g} V, so gm/ID is undefined")
        ratio = column["gm"] / current
        above = ratio - gm_id
        crossings = [index for index in range(len(ratio) - 1)
                     if above[index] == 0 or above[index] * above[index + 1] < 0]
        if above[-1] == 0:
            crossings.append(len(ratio) - 1)
        where = f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        if not crossings:
            raise TableError(f"{self.label}: gm/ID = {gm_id:g} is off the grid at {where} "
                             f"({ratio.min():.3g} to {ratio.max():.3g})")
        if len(crossings) > 1:
            spans = ", ".join(f"{self.axes['vgs'][index]:.2f}" for index in crossings)
            raise TableError(f"{self.label}: gm/ID = {gm_id:g} is reached at more than one VGS "
                             f"(near {spans} V) at {where}, so it has no single operating point")
        index = crossings[0]
        if index == len(ratio) - 1 or above[index] == 0:
            fraction = 0.0
            index = min(index, len(ratio) - 1)
        else:
            fraction = float(above[index] / (above[index] - above[index + 1]))
        found = self.point(column, index, fraction)
        return Point(gm_id=float(gm_id), id_per_um=found.id_per_um, vgs=found.vgs, gm_gds=found.gm_gds,
                     ft_hz=found.ft_hz, vth=found.vth, vdsat=found.vdsat, cgg_per_um=found.cgg_per_um,
                     gmb_gm=found.gmb_gm, cgs_per_um=found.cgs_per_um)

    def at_current(self, id_per_um: float, l: float, vds: float, vsb: float = 0.0) -> Point:
        """The operating point at a current density; refused where the current never reaches it."""
        if not (math.isfinite(id_per_um) and id_per_um > 0):
            raise TableError(f"{self.label}: a current density of {id_per_um} A/um has no operating point")
        current = self.column(l, vds, vsb, names=("id",))["id"]
        where = f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        if np.any(current <= 0) or np.any(np.diff(current) <= 0):
            raise TableError(f"{self.label}: the current does not rise along VGS at {where}")
        if not current[0] <= id_per_um <= current[-1]:
            raise TableError(f"{self.label}: {id_per_um:.4g} A/um is off the grid at {where} "
                             f"({current[0]:.3g} to {current[-1]:.3g} A/um)")
        index = int(np.clip(np.searchsorted(current, id_per_um) - 1, 0, len(current) - 2))
        fraction = math.log(id_per_um / current[index]) / math.log(current[index + 1] / current[index])
        span = slice(index, index + 2)
        column = self.column(l, vds, vsb, span)
        column["vgs_axis"] = self.axes["vgs"][span]
        return self.point(column, 0, float(np.clip(fraction, 0.0, 1.0)))


@lru_cache(maxsize=None)
def _cached(path: Path, version: tuple[int, int]) -> Table:
    return Table(path)


def load(device: str, corner: str, temp: int, folder: Path | None = None) -> Table:
    """The table of a device at a corner and temperature from folder (default: the project's build/gmid)."""
    try:
        key = check_key(device, corner, temp)
    except SweepError as error:
        raise TableError(str(error)) from None
    path = (Path(folder) if folder else FOLDER).absolute() / f"{key.name}.npz"
    try:
        status = path.stat()
    except OSError:
        raise TableError(f"no gm/ID table at {path}; run make gmid") from None
    table = _cached(path, (status.st_mtime_ns, status.st_size))
    if (table.device, table.corner, table.temp) != (key.device, key.corner, key.temp):
        raise TableError(f"{table.path} holds {table.label}, not {key.label}")
    return table
