"""Pin voltages and output compliance of the 5-bit trim arrays"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
KIT = "sky130A"
LIMITS = ROOT / "signoff/cccta.limits.toml"
REFERENCE_V = 0.9
TOLERANCE = 0.01
CODES = (0, 31)
BITS = 5
CROSSINGS = (("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125))
CROSSING_VDD = 1.8
TIMEOUT_S = 900

# Cross-check bounds
UNIT_BIAS_V = 1e-3
UNIT_CURRENT = 1e-3
ESTIMATE_RATIO = 1.5


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Array:
    name: str
    reference_ua: float
    polarity: str
    probe_v: float

    @property
    def tag(self) -> str:
        return self.name.split("_")[1]


ARRAYS = (Array("trim_ia_b5", 4.0, "n", 0.3), Array("trim_ib_b5", 16.0, "p", 1.4))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    crossing: bool = False


@dataclass(frozen=True)
class Compliance:
    reference: float
    low: float
    high: float
    low_at_rail: bool
    high_at_rail: bool


def library(kit: str = KIT) -> Path:
    """The combined model library of the kit under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set; point it at the folder that holds the sky130A kit")
    path = Path(root) / kit / "libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"no model library at {path}")
    return path


def corners(path: Path = LIMITS) -> list[Corner]:
    """The specification's corners, then the four crossings of ss and ff with -40 and 125 C."""
    try:
        table = tomllib.loads(path.read_text())
        found = [Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]), float(entry["vdd"]))
                 for entry in table["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: no readable corner table ({error!r})") from error
    if not found:
        raise StudyError(f"{path}: the corner table is empty")
    temps = {-40: "cold", 125: "hot"}
    found += [Corner(f"{process}_{temps[temp]}", process, temp, CROSSING_VDD, True) for process, temp in CROSSINGS]
    return found


def sweep_points(vdd: float, step: float) -> int:
    if not 0 < step <= 0.01 or abs(vdd / step - round(vdd / step)) > 1e-6:
        raise StudyError(f"a step of {step} V must be 10 mV or finer and divide {vdd} V")
    return round(vdd / step) + 1


def deck(corner: Corner, model: Path, step: float) -> str:
    """Both arrays at code 0 and 31 with IOUT at 0.9 V, then a sweep of each IOUT at code 31."""
    lines = [f"* 5-bit trim array pins, {corner.name} ({corner.process} {corner.temp:g} C)",
             f".lib {model} {corner.process}", *[f".include {ROOT}/netlists/{array.name}.spice" for array in ARRAYS],
             f".temp {corner.temp:g}", f"VDD VDD 0 {corner.vdd:g}", "VSS VSS 0 0",
             *[f"VB{bit} B{bit} 0 0" for bit in range(BITS)]]
    for array in ARRAYS:
        tag = array.tag
        if array.polarity == "n":
            lines.append(f"IREF_{tag} VDD IBIAS_{tag} {array.reference_ua:g}u")
        else:
            lines.append(f"IREF_{tag} IBIAS_{tag} 0 {array.reference_ua:g}u")
        lines += [f"VOUT_{tag} IOUT_{tag} 0 {REFERENCE_V}",
                  f"X{tag} VDD VSS IBIAS_{tag} IOUT_{tag} " + " ".join(f"B{bit}" for bit in range(BITS))
                  + f" {array.name}"]
    lines += [".control", "set num_threads=1"]

    # Print the pin voltages and the delivered currents at each code
    for code in CODES:
        lines += [f"alter VB{bit} dc = {corner.vdd:g}" if code >> bit & 1 else f"alter VB{bit} dc = 0"
                  for bit in range(BITS)]
        fields = " ".join(f"$&v(IBIAS_{array.tag}) $&i(VOUT_{array.tag})" for array in ARRAYS)
        lines += ["op", f"echo PIN {code} {fields}"]

    # Sweep each output at the last code
    for array in ARRAYS:
        lines += [f"dc VOUT_{array.tag} 0 {corner.vdd:g} {step:g}",
                  f"wrdata {array.name}.txt i(VOUT_{array.tag})"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise StudyError(f"{where}: {text!r} is not a finite number")
    return value


def parse_pins(output: str) -> dict[int, list[tuple[float, float]]]:
    """V(IBIAS) and the ngspice current of VOUT for each array, by code, from the PIN lines."""
    found: dict[int, list[tuple[float, float]]] = {}
    for line in output.splitlines():
        if not line.startswith("PIN"):
            continue
        fields = line.split()
        if len(fields) != 2 + 2 * len(ARRAYS) or not fields[1].isdigit():
            raise StudyError(f"garbled ngspice line {line!r}")
        code = int(fields[1])
        values = [number(field, f"ngspice line {line!r}") for field in fields[2:]]
        if code not in CODES or code in found:
            raise StudyError(f"unexpected or repeated code in ngspice line {line!r}")
        found[code] = list(zip(values[0::2], values[1::2]))
    missing = [code for code in CODES if code not in found]
    if missing:
        raise StudyError(f"ngspice printed no pin line for code {missing}")
    return found


def read_sweep(text: str, points: int, vdd: float, where: str) -> tuple[np.ndarray, np.ndarray]:
    """IOUT voltage and ngspice current of a wrdata file, holding exactly the points asked for."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise StudyError(f"{where}: garbled line {line!r}")
        rows.append([number(field, where) for field in fields])
    if len(rows) != points:
        raise StudyError(f"{where}: {len(rows)} points where {points} were asked for")
    data = np.array(rows)
    step = vdd / (points - 1)
    if abs(data[0, 0]) > step / 10 or abs(data[-1, 0] - vdd) > step / 10:
        raise StudyError(f"{where}: the sweep runs from {data[0, 0]} to {data[-1, 0]} V, not 0 to {vdd} V")
    return data[:, 0], data[:, 1]


def edge(voltage: np.ndarray, current: np.ndarray, lower: float, upper: float) -> tuple[float, bool]:
    """Walk out from the reference at index 0 to the first point outside the band and interpolate the crossing."""
    outside = (current < lower) | (current > upper)
    if not outside.any():
        return float(voltage[-1]), True
    last = int(np.argmax(outside))
    bound = lower if current[last] < lower else upper
    inside_v, outside_v = voltage[last - 1], voltage[last]
    inside_i, outside_i = current[last - 1], current[last]
    return float(inside_v + (bound - inside_i) * (outside_v - inside_v) / (outside_i - inside_i)), False


def compliance(voltage, current, reference_v: float = REFERENCE_V, tolerance: float = TOLERANCE) -> Compliance:
    """The connected IOUT range around reference_v over which the current stays within tolerance of its value there."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < 2:
        raise StudyError("a sweep needs two or more points of voltage and current")
    if not (np.isfinite(voltage).all() and np.isfinite(current).all()):
        raise StudyError("a sweep holds a value that is not a finite number")
    if (np.diff(voltage) <= 0).any():
        raise StudyError("the sweep voltage does not rise at every point")
    if not voltage[0] <= reference_v <= voltage[-1]:
        raise StudyError(f"the sweep from {voltage[0]:g} to {voltage[-1]:g} V does not hold {reference_v:g} V")
    reference = float(np.interp(reference_v, voltage, current))
    if reference <= 0:
        raise StudyError(f"the current at {reference_v:g} V is {reference:g}, not a delivered current")

    # Put the reference point into the sweep and walk out from it both ways
    below = voltage < reference_v
    above = voltage > reference_v
    joined_v = np.concatenate([voltage[below], [reference_v], voltage[above]])
    joined_i = np.concatenate([current[below], [reference], current[above]])
    start = int(below.sum())
    lower, upper = reference * (1 - tolerance), reference * (1 + tolerance)
    low, low_at_rail = edge(joined_v[start::-1], joined_i[start::-1], lower, upper)
    high, high_at_rail = edge(joined_v[start:], joined_i[start:], lower, upper)
    return Compliance(reference, low, high, low_at_rail, high_at_rail)


def run_ngspice(path: Path, executable: str = "ngspice") -> str:
    """Run one deck in its own folder and return its output; any failure stops the study."""
    try:
        run = subprocess.run([executable, "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                             timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise StudyError(f"{executable} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StudyError(f"{path.name}: {executable} ran past {TIMEOUT_S} s") from None
    path.with_suffix(".out").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise StudyError(f"{path.name}: {executable} exited with {run.returncode}: "
                         f"{run.stdout[-800:]}{run.stderr[-800:]}")
    return run.stdout


def fresh_folder(folder: Path) -> Path:
    """An empty run folder, so no output of an earlier run can be read."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def delivered(array: Array, ngspice_current):
    """Current into IOUT for the sink, out of IOUT for the source, from the current through VOUT."""
    return -ngspice_current if array.polarity == "n" else ngspice_current


def simulate(corner: Corner, folder: Path, model: Path, step: float) -> dict[str, dict]:
    """Pin voltages, delivered currents and compliance of both arrays at one corner."""
    started = time.monotonic()
    print(f"  {corner.name}: {corner.process} {corner.temp:g} C started", flush=True)
    folder = fresh_folder(folder)
    path = folder / f"pins_{corner.name}.sp"
    path.write_text(deck(corner, model, step))
    pins = parse_pins(run_ngspice(path))
    points = sweep_points(corner.vdd, step)

    results = {}
    for index, array in enumerate(ARRAYS):
        sweep_file = folder / f"{array.name}.txt"
        if not sweep_file.is_file():
            raise StudyError(f"{corner.name}: ngspice wrote no {sweep_file.name}")
        voltage, current = read_sweep(sweep_file.read_text(), points, corner.vdd, f"{corner.name} {sweep_file.name}")
        current = delivered(array, current)
        found = compliance(voltage, current)
        code0 = delivered(array, pins[0][index][1])
        code31 = delivered(array, pins[31][index][1])
        if not 0 < code0 < code31:
            raise StudyError(f"{corner.name} {array.name}: {code0:g} A at code 0 and {code31:g} A at code 31")

        # Hold the sweep to the separate operating point at 0.9 V
        if abs(found.reference / code31 - 1) > 1e-4:
            raise StudyError(f"{corner.name} {array.name}: the sweep gives {found.reference:g} A at "
                             f"{REFERENCE_V} V and the operating point {code31:g} A")
        results[array.name] = {"bias0": pins[0][index][0], "bias31": pins[31][index][0], "code31": code31,
                               "probe": float(np.interp(array.probe_v, voltage, current)), "compliance": found}
    print(f"  {corner.name}: done in {time.monotonic() - started:.1f} s", flush=True)
    return results


def netlist_units(array: Array) -> tuple[dict[str, list[str]], int, int]:
    """Device lines of the first reference and base unit, and the reference and code-31 unit counts."""
    lines = (ROOT / f"netlists/{array.name}.spice").read_text().splitlines()
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    wanted = ("Xref0_mirror", "Xref0_switch", "Xbase0_mirror", "Xbase0_switch")
    missing = [name for name in wanted if name not in devices]
    if missing:
        raise StudyError(f"{array.name}: the netlist has no {missing}")
    switches = [fields for name, fields in devices.items() if name.endswith("_switch")]
    references = sum(fields[1] == "IBIAS" for fields in switches)
    outputs = sum(fields[1] == "IOUT" for fields in switches)
    return {name: devices[name] for name in wanted}, references, outputs


def unit_deck(model: Path) -> tuple[str, dict[str, tuple[int, int]]]:
    """One reference unit and one always-on output unit of each array, at IBIAS over the reference count."""
    lines = ["* one unit of each 5-bit trim array, tt 27 C", f".lib {model} tt", ".temp 27", "VDD VDD 0 1.8",
             "VSS VSS 0 0"]
    counts = {}
    probes = []
    for array in ARRAYS:
        tag = array.tag
        devices, references, outputs = netlist_units(array)
        counts[array.name] = (references, outputs)
        unit_ua = array.reference_ua / references
        if array.polarity == "n":
            lines.append(f"IUNIT_{tag} VDD UBIAS_{tag} {unit_ua:g}u")
        else:
            lines.append(f"IUNIT_{tag} UBIAS_{tag} 0 {unit_ua:g}u")
        lines.append(f"VUOUT_{tag} UOUT_{tag} 0 {REFERENCE_V}")
        nodes = {"IBIAS": f"UBIAS_{tag}", "IOUT": f"UOUT_{tag}", "ref0_mid": f"REFMID_{tag}",
                 "base0_mid": f"OUTMID_{tag}"}
        for name, fields in devices.items():
            renamed = [nodes.get(node, node) for node in fields[1:5]]
            lines.append(" ".join([f"{name}_{tag}", *renamed, *fields[5:]]))
        model_name = "m" + devices["Xbase0_mirror"][5]
        mirror = f"@m.xbase0_mirror_{tag}.{model_name}"
        probes.append(f"$&v(UBIAS_{tag}) $&i(VUOUT_{tag}) $&v(OUTMID_{tag}) $&{mirror}[id] $&{mirror}[gds] "
                      f"$&{mirror}[vdsat] $&{mirror}[vth]")
    lines += [".control", "set num_threads=1", "op", "echo UNIT " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n", counts


def parse_unit(output: str) -> list[dict[str, float]]:
    """V(IBIAS), VOUT current, mid node and the output mirror's id, gds, vdsat and vth of each array."""
    keys = ("bias", "current", "mid", "id", "gds", "vdsat", "vth")
    rows = [line for line in output.splitlines() if line.startswith("UNIT")]
    if len(rows) != 1:
        raise StudyError(f"ngspice printed {len(rows)} UNIT lines where one was expected")
    fields = rows[0].split()[1:]
    if len(fields) != len(keys) * len(ARRAYS):
        raise StudyError(f"garbled ngspice line {rows[0]!r}")
    values = [number(field, f"ngspice line {rows[0]!r}") for field in fields]
    return [dict(zip(keys, values[index * len(keys):(index + 1) * len(keys)])) for index in range(len(ARRAYS))]


def low_edge_estimate(unit: dict[str, float]) -> tuple[float, float]:
    """The IA output's low edge from its mirror: the saturation floor, and the 1 % loss through gds above it.

    The switch drop is taken at 0.9 V, where it is largest, because the switch overdrive grows as IOUT falls.
    """
    switch = REFERENCE_V - unit["mid"]
    floor = unit["vdsat"] + switch
    sloped = unit["mid"] - TOLERANCE * unit["id"] / unit["gds"] + switch
    return floor, max(floor, sloped)


def unit_findings(array: Array, found: dict, unit: dict[str, float], references: int,
                  outputs: int) -> tuple[str, list[str]]:
    """The array's V(IBIAS) and code-31 current against one reference unit and one output unit."""
    bias_errors = [found[key] - unit["bias"] for key in ("bias0", "bias31")]
    bias_error = max(bias_errors, key=abs)
    current = outputs * delivered(array, unit["current"])
    current_error = found["code31"] / current - 1
    line = (f"{array.name}: V(IBIAS) {found['bias31']:.4f} V in the array, {unit['bias']:.4f} V in one reference "
            f"unit at {array.reference_ua / references:g} uA ({bias_error * 1e3:+.3f} mV); code 31 "
            f"{found['code31'] * 1e6:.2f} uA, {outputs} x one unit {current * 1e6:.2f} uA "
            f"({current_error * 100:+.3f} %); output unit at {REFERENCE_V} V: switch drop "
            f"{abs(REFERENCE_V - unit['mid']) * 1e3:.1f} mV, mirror vdsat {abs(unit['vdsat']):.3f} V")
    failures = []
    if not all(abs(error) <= UNIT_BIAS_V for error in bias_errors):
        failures.append(f"{array.name} V(IBIAS) is {bias_error * 1e3:+.3f} mV from its unit stack")
    if not abs(current_error) <= UNIT_CURRENT:
        failures.append(f"{array.name} code-31 current is {current_error * 100:+.3f} % from its unit count")
    return line, failures


def edge_findings(name: str, edge_v: float, unit: dict[str, float]) -> tuple[str, list[str]]:
    """The simulated low edge against the saturation floor and the estimate of one output unit."""
    floor, estimate = low_edge_estimate(unit)
    line = (f"{name} low edge {edge_v:.3f} V; estimate {estimate:.3f} V from the mirror at 0.9 V "
            f"(VDS {unit['mid']:.4f} V, id {unit['id'] * 1e6:.3f} uA, gds {unit['gds'] * 1e9:.2f} nS, "
            f"1 % of id over gds {TOLERANCE * unit['id'] / unit['gds']:.3f} V, switch drop "
            f"{(REFERENCE_V - unit['mid']) * 1e3:.1f} mV); saturation floor {floor:.3f} V (vdsat "
            f"{unit['vdsat']:.4f} V, VGS - VTH {unit['bias'] - unit['vth']:.4f} V)")
    failures = []
    if not edge_v >= floor:
        failures.append(f"{name} low edge {edge_v:.3f} V lies below the saturation floor {floor:.3f} V")
    if not 1 / ESTIMATE_RATIO <= edge_v / estimate <= ESTIMATE_RATIO:
        failures.append(f"{name} low edge {edge_v:.3f} V is more than {ESTIMATE_RATIO}x from the "
                        f"estimate {estimate:.3f} V")
    return line, failures


def cross_check(folder: Path, model: Path, figures: dict[str, dict]) -> list[str]:
    """Unit stacks at tt 27 C against the arrays, and the IA low edge against its estimate."""
    folder = fresh_folder(folder)
    text, counts = unit_deck(model)
    path = folder / "units.sp"
    path.write_text(text)
    units = parse_unit(run_ngspice(path))
    report, failures = [], []
    for array, unit in zip(ARRAYS, units):
        line, missed = unit_findings(array, figures[array.name], unit, *counts[array.name])
        report.append(line)
        failures += missed
    line, missed = edge_findings(ARRAYS[0].name, figures[ARRAYS[0].name]["compliance"].low, units[0])
    report.append(line)
    failures += missed
    if failures:
        raise StudyError("cross-check failed: " + "; ".join(failures) + "\n" + "\n".join(report))
    return report


def headroom(figures: dict[str, dict[str, dict]], names: list[str]) -> dict[str, tuple[float, str]]:
    """Worst corner of each headroom figure among the named corners."""
    ia, ib = (array.name for array in ARRAYS)
    picks = {"ia_least_iout": (max, lambda found: found[ia]["compliance"].low),
             "ib_greatest_iout": (min, lambda found: found[ib]["compliance"].high),
             "ia_highest_bias": (max, lambda found: max(found[ia]["bias0"], found[ia]["bias31"])),
             "ib_lowest_bias": (min, lambda found: min(found[ib]["bias0"], found[ib]["bias31"]))}
    worst = {}
    for key, (pick, value) in picks.items():
        corner = pick(names, key=lambda name: value(figures[name]))
        worst[key] = (value(figures[corner]), corner)
    return worst


def edge_text(value: float, at_rail: bool) -> str:
    return f"{value:.3f} (rail)" if at_rail else f"{value:.3f}"


def table(array: Array, figures: dict[str, dict[str, dict]], order: list[Corner]) -> list[str]:
    lines = [f"{array.name}, IBIAS {array.reference_ua:g} uA "
             f"({'sourced into' if array.polarity == 'n' else 'pulled out of'} the pin), code 31", "",
             f"| corner | process | temp (C) | V(IBIAS) code 0 (V) | V(IBIAS) code 31 (V) | IOUT at 0.9 V (uA) | "
             f"IOUT at {array.probe_v:g} V (uA) | low edge (V) | high edge (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in order:
        found = figures[corner.name][array.name]
        edges = found["compliance"]
        change = (found["probe"] / edges.reference - 1) * 100
        lines.append(f"| {corner.name} | {corner.process} | {corner.temp:g} | {found['bias0']:.3f} | "
                     f"{found['bias31']:.3f} | {found['code31'] * 1e6:.2f} | {found['probe'] * 1e6:.2f} "
                     f"({change:+.1f} %) | {edge_text(edges.low, edges.low_at_rail)} | "
                     f"{edge_text(edges.high, edges.high_at_rail)} |")
    return lines


def commit() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "not a git checkout"
    return head + (" with uncommitted changes" if dirty else "")


def run_ngspice_version() -> str:
    run = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-\S+", run.stdout)
    if run.returncode or not found:
        raise StudyError(f"ngspice --version printed no version: {run.stdout[-400:]}{run.stderr[-400:]}")
    return found.group(0)


def study(arguments: argparse.Namespace) -> None:
    started = time.monotonic()
    model = library()
    order = corners()
    for corner in order:
        sweep_points(corner.vdd, arguments.step)
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    version = run_ngspice_version()
    folder = ROOT / "build/studies/trim_pins"

    print(f"run: {Path(sys.executable).name} {' '.join(sys.argv)} (--jobs {arguments.jobs} --step {arguments.step:g})")
    print(f"commit {commit()}, {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, {version}")
    print(f"models {model}")
    print(f"VDD from the corner table, IOUT at {REFERENCE_V} V for the pin voltages, IOUT swept 0 to VDD in "
          f"{arguments.step * 1e3:g} mV steps at code 31, band {TOLERANCE * 100:g} % of the {REFERENCE_V} V current")
    print(f"simulating {len(order)} corners, {arguments.jobs} at a time, in {folder}", flush=True)
    with ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = {corner.name: pool.submit(simulate, corner, folder / corner.name, model, arguments.step)
                for corner in order}
        figures = {name: job.result() for name, job in jobs.items()}

    print("cross-checks at tt 27 C", flush=True)
    typical = next(corner.name for corner in order if corner.process == "tt" and corner.temp == 27)
    for line in cross_check(folder / "units", model, figures[typical]):
        print(f"  {line}")

    print()
    for array in ARRAYS:
        print("\n".join(table(array, figures, order)))
        print()
    specified = [corner.name for corner in order if not corner.crossing]
    labels = (f"{len(specified)} corners", f"{len(specified)} corners and {len(order) - len(specified)} crossings")
    for label, names in zip(labels, (specified, [corner.name for corner in order])):
        worst = headroom(figures, names)
        print(f"over the {label}: trim_ia_b5 holds 1 % down to {worst['ia_least_iout'][0]:.3f} V "
              f"({worst['ia_least_iout'][1]}), trim_ib_b5 up to {worst['ib_greatest_iout'][0]:.3f} V "
              f"({worst['ib_greatest_iout'][1]}); V(IBIAS) of trim_ia_b5 at most "
              f"{worst['ia_highest_bias'][0]:.3f} V ({worst['ia_highest_bias'][1]}), of trim_ib_b5 at least "
              f"{worst['ib_lowest_bias'][0]:.3f} V ({worst['ib_lowest_bias'][1]})")
    print(f"finished in {time.monotonic() - started:.0f} s")


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step", type=float, default=0.002, help="IOUT sweep step in V, 10 mV or finer")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        study(arguments)
    except StudyError as error:
        sys.exit(f"trim_pins: {error}")


if __name__ == "__main__":
    main()
