"""Prediction check"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .gmid.sweep import SweepError, library

# Bars of the check
RX_GM_BAR = 0.10
CURRENT_BAR = 0.03
CORNER = "tt"
PROCESSES = {"tt": ("tt", 27), "ss": ("ss", 27), "ff": ("ff", 27), "tt_cold": ("tt", -40), "tt_hot": ("tt", 125),
             "ss_cold": ("ss", -40), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}
SWEEP_V = 0.05
SWEEP_POINTS = 101

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
HELD = ("X", "Y", "Z", "REF", "OP", "ON", "VDD", "VSS")
STEP_A = 1e-6
STEP_V = 5e-3
LINE = re.compile(r"^(figure|current)\s+(\w+)\s+(\S+)\s*$")


class PredictionError(Exception):
    pass


def read_design(path: Path, corner: str = CORNER) -> dict:
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"no design at {path}; run rotor-trim size first")
    try:
        design = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PredictionError(f"{path} is not a readable design: {error}") from None
    for key in ("target", "device", "prediction"):
        if key not in design:
            raise PredictionError(f"{path} is not a design: it lacks [{key}]")
    if corner not in design["prediction"]:
        raise PredictionError(f"{path} holds no prediction at {corner}")
    predicted = design["prediction"][corner]
    for key in ("rx_kohm", "gm_ma_v", "ia_ua", "ib_ua", "current_ua", "nl_op_pct", "nl_on_pct"):
        if key not in predicted:
            raise PredictionError(f"{path}: the {corner} prediction lacks {key}")

    # Refuse unusable figures here, because the comparison divides by them after the simulation
    if not isinstance(predicted["current_ua"], dict):
        raise PredictionError(f"{path}: the {corner} prediction's current_ua must be a table")
    figures = {key: predicted[key] for key in ("rx_kohm", "gm_ma_v", "ia_ua", "ib_ua")}
    figures.update({f"current of {name}": value for name, value in predicted["current_ua"].items()})
    for key, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise PredictionError(f"{path}: the {corner} prediction's {key} must be a positive number, not {value!r}")
    return design


def core(design: dict) -> list[dict]:
    devices = [item for item in design["device"] if item.get("stage") == "core"]
    if not devices:
        raise PredictionError("the design holds no core devices")
    for item in devices:
        for key in ("name", "kind", "drain", "gate", "source", "bulk", "fingers", "finger_um", "l_um"):
            if key not in item:
                raise PredictionError(f"device {item.get('name', '?')} lacks {key}")
        if item["kind"] not in MODELS:
            raise PredictionError(f"device {item['name']}: unknown kind {item['kind']!r}")
        if not (isinstance(item["fingers"], int) and item["fingers"] >= 1):
            raise PredictionError(f"device {item['name']}: fingers must be a whole number of 1 or more")
    return devices


def deck(design: dict, library_path: Path, corner: str = CORNER) -> str:
    """Both stages with ideal bias sources, every terminal held at REF and X fed by a current source."""
    if corner not in PROCESSES:
        raise PredictionError(f"unknown corner {corner!r}; the corners are {', '.join(PROCESSES)}")
    process, temp = PROCESSES[corner]
    target, predicted = design["target"], design["prediction"][corner]
    ref, vdd = target["ref"], target["vdd"]
    lines = [f"* rotor-trim prediction check: x stage and transconductor at {process} {temp} C",
             f".lib {library_path} {process}", f".temp {temp}", "",
             "* Supplies, terminals and bias sources",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vref REF 0 {ref}", f"vy Y 0 {ref}",
             f"vz Z 0 {ref}", f"vop OP 0 {ref}", f"von ON 0 {ref}", "iix 0 X 0",
             f"iay VDD xdy {predicted['ia_ua']}u", f"iax VDD xdx {predicted['ia_ua']}u",
             f"ibp VDD gdp {predicted['ib_ua']}u", f"ibn VDD gdn {predicted['ib_ua']}u", ""]

    # Repeat each finger, and sense each group's drain current with its own 0 V source
    lines.append("* Device groups, one instance a finger")
    devices = core(design)
    for item in devices:
        sensed = f"d_{item['name']}"
        if item["kind"] == "nfet":
            lines.append(f"v_{item['name']} {item['drain']} {sensed} 0")
        else:
            lines.append(f"v_{item['name']} {sensed} {item['drain']} 0")
        gate = item["gate"]
        for finger in range(item["fingers"]):
            lines.append(f"x{item['name']}_{finger} {sensed} {gate} {item['source']} {item['bulk']} "
                         f"{MODELS[item['kind']]} w={item['finger_um']} l={item['l_um']}")

    lines += ["", ".control", "set num_threads=1", "op"]
    for item in devices:
        lines += [f"let c_{item['name']} = i(v_{item['name']})", f"echo current {item['name']} $&c_{item['name']}"]
    lines += [f"dc iix {-STEP_A} {STEP_A} {STEP_A}",
              f"let rx = (v(X)[2] - v(X)[0]) / {2 * STEP_A}",
              f"let izix = (i(vz)[0] - i(vz)[2]) / {2 * STEP_A}",
              "echo figure rx_ohm $&rx", "echo figure izix $&izix",
              f"dc vz {ref - STEP_V} {ref + STEP_V} {STEP_V}",
              f"let gmop = (i(vop)[0] - i(vop)[2]) / {2 * STEP_V}",
              f"let gmon = (i(von)[2] - i(von)[0]) / {2 * STEP_V}",
              "echo figure gm_op_s $&gmop", "echo figure gm_on_s $&gmon",
              f"dc vz {ref - SWEEP_V} {ref + SWEEP_V} {2 * SWEEP_V / (SWEEP_POINTS - 1)}",
              "wrdata sweep.txt i(vop) i(von)",
              "echo figure done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text: str, names: list[str]) -> tuple[dict[str, float], dict[str, float]]:
    """Figures and group currents from the deck's echo lines; anything short or garbled fails."""
    figures, currents = {}, {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise PredictionError(f"ngspice printed {line.strip()!r}, which is not a number") from None
        if not math.isfinite(number):
            raise PredictionError(f"ngspice printed {line.strip()!r}, which is not finite")
        (figures if kind == "figure" else currents)[name] = number
    missing = [name for name in ("rx_ohm", "izix", "gm_op_s", "gm_on_s", "done") if name not in figures]
    missing += [name for name in names if name not in currents]
    if missing:
        raise PredictionError(f"the simulation printed no {', '.join(missing)}")
    return figures, currents


def compare(design: dict, figures: dict[str, float], currents: dict[str, float],
            corner: str = CORNER) -> list[tuple[str, float, float, float, bool]]:
    """Rows of name, predicted, simulated, error and pass, with the figures first."""
    predicted = design["prediction"][corner]
    rows = []
    for name, guess, found in (("Rx (kOhm)", predicted["rx_kohm"], figures["rx_ohm"] / 1e3),
                               ("gm of io+ (mA/V)", predicted["gm_ma_v"], figures["gm_op_s"] * 1e3),
                               ("gm of io- (mA/V)", predicted["gm_ma_v"], figures["gm_on_s"] * 1e3)):
        error = found / guess - 1
        rows.append((name, guess, found, error, abs(error) <= RX_GM_BAR))
    for name, found in currents.items():
        guess = predicted["current_ua"].get(name)
        if guess is None:
            raise PredictionError(f"the design predicts no current for {name}")
        error = found * 1e6 / guess - 1
        rows.append((f"{name} (uA)", guess, found * 1e6, error, abs(error) <= CURRENT_BAR))
    return rows


def simulate(design: dict, folder: Path, corner: str = CORNER) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = deck(design, library(), corner)
    except SweepError as error:
        raise PredictionError(str(error)) from None
    (folder / "check.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-n", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
    except FileNotFoundError:
        raise PredictionError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PredictionError("ngspice did not finish within 600 s") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PredictionError(f"ngspice exited with {result.returncode}; see {folder / 'ngspice.log'}")
    return result.stdout


def sweep_nonlinearity(folder: Path, ref: float) -> tuple[float, float]:
    """Nonlinearity of io+ and io- from the deck's vz sweep, as the sizing defines it."""
    import numpy as np

    from .sizing import SizingError, nonlinearity_pct

    path = folder / "sweep.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PredictionError(f"no readable vz sweep at {path}: {error}") from None
    if data.shape != (SWEEP_POINTS, 4):
        raise PredictionError(f"{path} holds {data.shape} values, not {SWEEP_POINTS} rows of 4")
    vin = data[:, 0] - ref
    try:
        return nonlinearity_pct(vin, -data[:, 1]), nonlinearity_pct(vin, -data[:, 3])
    except SizingError as error:
        raise PredictionError(f"{path}: {error}") from None


def check(design_path: Path, folder: Path, corner: str = CORNER) -> int:
    design = read_design(design_path, corner)

    # Name the specification of the design, and refuse a design that names none
    source = design.get("source")
    spec = source.get("spec") if isinstance(source, dict) else None
    if spec is None:
        raise PredictionError(f"{design_path} names no specification ([source] spec); size it again with rotor-trim size")
    if not isinstance(spec, str) or not spec.strip():
        raise PredictionError(f"{design_path}: [source] spec must name the specification file, not {spec!r}")
    print(f"design {design_path}, sized from {spec}", flush=True)
    names = [item["name"] for item in core(design)]
    process, temp = PROCESSES.get(corner, ("?", "?"))
    print(f"simulating the sized stages at {process} {temp} C in {folder}", flush=True)
    figures, currents = parse(simulate(design, folder, corner), names)
    rows = compare(design, figures, currents, corner)
    print(f"{'figure':24} {'predicted':>10} {'simulated':>10} {'error':>8}")
    for name, guess, found, error, passed in rows:
        print(f"{name:24} {guess:10.4g} {found:10.4g} {100 * error:+7.2f}% {'' if passed else 'MISS'}")
    print(f"iz/ix at DC: {figures['izix']:.4f} simulated")

    # Print the nonlinearity beside its prediction; it gates nothing here
    predicted = design["prediction"][corner]
    nl_op, nl_on = sweep_nonlinearity(folder, design["target"]["ref"])
    print(f"nonlinearity io+ {nl_op:.3f} % simulated against {predicted['nl_op_pct']:.3f} % predicted, "
          f"io- {nl_on:.3f} % against {predicted['nl_on_pct']:.3f} % (not gated)")

    failed = [row for row in rows if not row[4]]
    for name, guess, found, error, _ in failed:
        bar = RX_GM_BAR if "(uA)" not in name else CURRENT_BAR
        print(f"prediction check failed: {name.split(' (')[0]} {found:.4g} simulated against {guess:.4g} predicted "
              f"({100 * error:+.1f} %, bar {100 * bar:g} %)")
    if failed:
        return 1
    print(f"prediction check passed: Rx and gm within {100 * RX_GM_BAR:g} %, {len(currents)} branch currents "
          f"within {100 * CURRENT_BAR:g} %")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rotor_trim.prediction",
                                     description="Hold the sizing's predictions to an ngspice operating point.")
    parser.add_argument("design", type=Path, help="design file that rotor-trim size wrote")
    parser.add_argument("--out", type=Path, help="run folder (default: build/prediction/CORNER)")
    parser.add_argument("--corner", default=CORNER, choices=list(PROCESSES), help=f"corner (default: {CORNER})")
    arguments = parser.parse_args(argv)
    folder = arguments.out or Path("build") / "prediction" / arguments.corner
    try:
        return check(arguments.design, folder, arguments.corner)
    except PredictionError as error:
        print(f"prediction check failed: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
