"""Prediction check"""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .gmid.sweep import SweepError, library

# Bars of the check
RX_GM_BAR = 0.10
CURRENT_BAR = 0.03
MARGIN_LEAST_DEG = 45.0
BANDWIDTH_BAR = 0.15
PEAKING_MOST_DB = 1.0
STANDING_BAR_UA = 0.2
SIGMA_BAR = 0.35
SAMPLES = 40
CORNER = "tt"
PROCESSES = {"tt": ("tt", 27), "ss": ("ss", 27), "ff": ("ff", 27), "tt_cold": ("tt", -40), "tt_hot": ("tt", 125),
             "ss_cold": ("ss", -40), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}
SWEEP_V = 0.05
SWEEP_POINTS = 101

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
CAPACITOR_MODELS = {"cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1"}
LOOPS = {"x_y": ("x_fy", "x_ny"), "x_x": ("x_fx", "x_nx"), "g_z": ("g_fp", "g_np"), "g_ref": ("g_fn", "g_nn")}
HELD = ("X", "Y", "Z", "REF", "OP", "ON", "VDD", "VSS")
STEP_A = 1e-6
STEP_V = 5e-3
FIGURES = ("rx_ohm", "izix", "gm_op_s", "gm_on_s", "op_standing_a", "on_standing_a", "done")
SAMPLE_FIGURES = ("iz_a", "op_a", "on_a", "done")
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


def capacitors(design: dict) -> list[dict]:
    """Compensation capacitors of the design; a design without the table has none."""
    found = design.get("capacitor", [])
    if not isinstance(found, list):
        raise PredictionError("the design's capacitor entries must be an array of tables")
    for item in found:
        for key in ("name", "model", "top", "bottom", "w_um", "l_um", "count"):
            if key not in item:
                raise PredictionError(f"capacitor {item.get('name', '?')} lacks {key}")
        if item["model"] not in CAPACITOR_MODELS:
            raise PredictionError(f"capacitor {item['name']}: unknown model {item['model']!r}")
        if not (isinstance(item["count"], int) and item["count"] >= 1):
            raise PredictionError(f"capacitor {item['name']}: count must be a whole number of 1 or more")
        for key in ("w_um", "l_um"):
            value = item[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
                raise PredictionError(f"capacitor {item['name']}: {key} must be a positive number, not {value!r}")
    return found


def circuit(design: dict, library_path: Path, corner: str = CORNER, broken: tuple[str, ...] = (),
            title: str = "prediction check", x_source: tuple[str, ...] = ("iix 0 X 0",),
            seed: int | None = None) -> list[str]:
    """Both stages with ideal bias sources, every terminal held at REF and X fed by a current source.

    Every loop named in broken has each gate and capacitor on its shunt's gate node moved to the
    node <gate>_b, so that a probe can join the two again. A seed takes the kit's mismatch
    section of the process.
    """
    if corner not in PROCESSES:
        raise PredictionError(f"unknown corner {corner!r}; the corners are {', '.join(PROCESSES)}")
    process, temp = PROCESSES[corner]
    target, predicted = design["target"], design["prediction"][corner]
    ref, vdd = target["ref"], target["vdd"]
    section = process if seed is None else f"{process}_mm"
    lines = [f"* rotor-trim {title}: x stage and transconductor at {section} {temp} C"
             + (f", seed {seed}" if seed is not None else ""),
             f".lib {library_path} {section}", f".temp {temp}", *[f".option seed={seed}"] * (seed is not None), "",
             "* Supplies, terminals and bias sources",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vref REF 0 {ref}", f"vy Y 0 {ref}",
             f"vz Z 0 {ref}", f"vop OP 0 {ref}", f"von ON 0 {ref}", *x_source,
             f"iay VDD xdy {predicted['ia_ua']}u", f"iax VDD xdx {predicted['ia_ua']}u",
             f"ibp VDD gdp {predicted['ib_ua']}u", f"ibn VDD gdn {predicted['ib_ua']}u", ""]

    # Find the shunts whose gates the probes take, and their gate nodes
    devices = core(design)
    shunts = set()
    for name in broken:
        if name not in LOOPS:
            raise PredictionError(f"unknown loop {name!r}; the loops are {', '.join(LOOPS)}")
        shunts.add(LOOPS[name][1])
        if LOOPS[name][1] not in {item["name"] for item in devices}:
            raise PredictionError(f"the design holds no shunt {LOOPS[name][1]} for loop {name}")
    moved = {item["gate"] for item in devices if item["name"] in shunts}

    # Repeat each finger, and sense each group's drain current with its own 0 V source
    lines.append("* Device groups, one instance a finger")
    for item in devices:
        sensed = f"d_{item['name']}"
        if item["kind"] == "nfet":
            lines.append(f"v_{item['name']} {item['drain']} {sensed} 0")
        else:
            lines.append(f"v_{item['name']} {sensed} {item['drain']} 0")
        gate = item["gate"] + "_b" if item["gate"] in moved else item["gate"]
        for finger in range(item["fingers"]):
            lines.append(f"x{item['name']}_{finger} {sensed} {gate} {item['source']} {item['bulk']} "
                         f"{MODELS[item['kind']]} w={item['finger_um']} l={item['l_um']}")

    # Compensation, one instance a unit, moved to the load side of a broken node so that no path survives
    placed = capacitors(design)
    if placed:
        lines += ["", "* Compensation capacitors, top plate first"]
    for item in placed:
        top, bottom = (node + "_b" if node in moved else node for node in (item["top"], item["bottom"]))
        for unit in range(item["count"]):
            lines.append(f"x{item['name']}_{unit} {top} {bottom} "
                         f"{CAPACITOR_MODELS[item['model']]} w={item['w_um']} l={item['l_um']}")
    return lines


def deck(design: dict, library_path: Path, corner: str = CORNER) -> str:
    """The operating point, the Rx and gm steps and the vz sweep."""
    ref = design["target"]["ref"]
    devices = core(design)
    lines = circuit(design, library_path, corner)
    lines += ["", ".control", "set num_threads=1", "op"]
    for item in devices:
        lines += [f"let c_{item['name']} = i(v_{item['name']})", f"echo current {item['name']} $&c_{item['name']}"]
    lines += ["let op0 = -i(vop)", "let on0 = -i(von)", "echo figure op_standing_a $&op0",
              "echo figure on_standing_a $&on0"]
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


def parse(text: str, names: list[str], wanted: tuple[str, ...] = FIGURES) -> tuple[dict[str, float], dict[str, float]]:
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
    missing = [name for name in wanted if name not in figures]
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


# Gates

@dataclass(frozen=True)
class Row:
    name: str
    predicted: float | None
    simulated: float
    error: str
    bar: str
    passed: bool


def relative(name: str, predicted: float, simulated: float, bar: float) -> Row:
    error = simulated / predicted - 1
    return Row(name, predicted, simulated, f"{100 * error:+.1f} %", f"{100 * bar:g} %", abs(error) <= bar)


def difference(name: str, predicted: float, simulated: float, bar: float) -> Row:
    error = simulated - predicted
    return Row(name, predicted, simulated, f"{error:+.3f}", f"{bar:g}", abs(error) <= bar)


def at_least(name: str, simulated: float, least: float) -> Row:
    return Row(name, None, simulated, "", f">= {least:g}", simulated >= least)


def at_most(name: str, simulated: float, most: float) -> Row:
    return Row(name, None, simulated, "", f"<= {most:g}", abs(simulated) <= most)


def loop_rows(margins: dict[tuple[str, float], float]) -> list[Row]:
    """One row a loop and source capacitance, each held to the least phase margin."""
    if not margins:
        raise PredictionError("no loop gain was measured")
    return [at_least(f"margin {loop} at {cap:g} pF (deg)", margin, MARGIN_LEAST_DEG)
            for (loop, cap), margin in margins.items()]


def sample_rows(design: dict, samples: list[dict[str, float]], corner: str = CORNER) -> list[Row]:
    """The 3-sigma z offset and the sigma of io+ and io- over the samples against their predictions."""
    import numpy as np

    if len(samples) < SAMPLES:
        raise PredictionError(f"{len(samples)} mismatch samples came back, not {SAMPLES}")
    predicted = design["prediction"][corner]
    for key in ("offset_z_3sigma_ua", "op_sigma_ua", "on_sigma_ua"):
        value = predicted.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise PredictionError(f"the {corner} prediction's {key} must be a positive number, not {value!r}")
    spread = {name: float(np.std([sample[name] for sample in samples], ddof=1)) * 1e6
              for name in ("iz_a", "op_a", "on_a")}
    return [relative("z offset 3 sigma (uA)", predicted["offset_z_3sigma_ua"], 3 * spread["iz_a"], SIGMA_BAR),
            relative("io+ sigma (uA)", predicted["op_sigma_ua"], spread["op_a"], SIGMA_BAR),
            relative("io- sigma (uA)", predicted["on_sigma_ua"], spread["on_a"], SIGMA_BAR)]


def read_sample(text: str) -> dict[str, float]:
    return parse(text, [], SAMPLE_FIGURES)[0]


def sample_deck(design: dict, library_path: Path, corner: str, seed: int) -> str:
    """The operating point with X open, on one mismatch draw of the kit."""
    lines = circuit(design, library_path, corner, title="mismatch sample", seed=seed)
    lines += ["", ".control", "set num_threads=1", "op", "let iz = -i(vz)", "let op0 = -i(vop)",
              "let on0 = -i(von)", "echo figure iz_a $&iz", "echo figure op_a $&op0", "echo figure on_a $&on0",
              "echo figure done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compensation(design: dict) -> dict:
    found = design.get("compensation")
    if not isinstance(found, dict):
        raise PredictionError("the design holds no [compensation]; size it again")
    for key in ("source_cap_least_pf", "source_cap_most_pf"):
        value = found.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < math.inf:
            raise PredictionError(f"the design's compensation {key} must be a positive number, not {value!r}")
    return found


def dynamic_rows(design: dict, folder: Path, corner: str = CORNER) -> list[Row]:
    """Loop gain at both ends of the source capacitance range, iz/ix against its prediction, and
    the mismatch samples."""
    from . import loops

    stated = compensation(design)
    least_pf, most_pf = stated["source_cap_least_pf"], stated["source_cap_most_pf"]
    cap = design["target"]["source_cap_pf"]
    predicted = design["prediction"][corner]
    bandwidth = predicted.get("bw_izix_mhz")
    if isinstance(bandwidth, bool) or not isinstance(bandwidth, (int, float)) or not 0 < bandwidth < math.inf:
        raise PredictionError(f"the {corner} prediction's bw_izix_mhz must be a positive number, not {bandwidth!r}")
    try:
        kit = library()
    except SweepError as error:
        raise PredictionError(str(error)) from None

    # Run every deck, one ngspice a core
    jobs = {folder / f"loop_{value:g}pf": loops.loop_deck(design, kit, corner, value) for value in (least_pf, most_pf)}
    jobs[folder / f"response_{cap:g}pf"] = loops.response_deck(design, kit, corner, cap)
    jobs[folder / f"response_{least_pf:g}pf"] = loops.response_deck(design, kit, corner, least_pf)
    seeds = range(1, SAMPLES + 1)
    jobs.update({folder / "samples" / f"seed_{seed}": sample_deck(design, kit, corner, seed) for seed in seeds})
    print(f"running {len(jobs)} decks: loop gain, iz/ix and {SAMPLES} mismatch samples", flush=True)
    try:
        loops.run_all(jobs)
        margins = {}
        for value in (least_pf, most_pf):
            for loop in LOOPS:
                found = loops.phase_margin(*loops.read_complex(folder / f"loop_{value:g}pf" / f"loop_{loop}.txt"))
                margins[(loop, value)] = found["margin_deg"]
        at_design = loops.bandwidth(*loops.read_complex(folder / f"response_{cap:g}pf" / "response.txt"))
        at_least_cap = loops.bandwidth(*loops.read_complex(folder / f"response_{least_pf:g}pf" / "response.txt"))
    except loops.LoopError as error:
        raise PredictionError(str(error)) from None
    samples = [read_sample((folder / "samples" / f"seed_{seed}" / "ngspice.log").read_text()) for seed in seeds]

    rows = loop_rows(margins)
    rows.append(relative(f"iz/ix -3 dB at {cap:g} pF (MHz)", bandwidth, at_design["bw_hz"] / 1e6, BANDWIDTH_BAR))
    rows.append(at_most(f"iz/ix peaking at {least_pf:g} pF (dB)", at_least_cap["peaking_db"], PEAKING_MOST_DB))
    rows += sample_rows(design, samples, corner)
    return rows


def standing_rows(design: dict, figures: dict[str, float], corner: str = CORNER) -> list[Row]:
    """io+ and io- at vz = 0 against their predictions, and the copy balance itself."""
    predicted = design["prediction"][corner]
    rows = []
    for output, key, name in (("io+", "op_standing_ua", "op_standing_a"), ("io-", "on_standing_ua", "on_standing_a")):
        value = predicted.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PredictionError(f"the {corner} prediction's {key} must be a number, not {value!r}")
        rows.append(difference(f"{output} at vz = 0 (uA)", value, figures[name] * 1e6, STANDING_BAR_UA))
        rows.append(at_most(f"{output} balance at vz = 0 (uA)", figures[name] * 1e6, STANDING_BAR_UA))
    return rows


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
    rows = [Row(name, guess, found, f"{100 * error:+.2f} %", f"{100 * (CURRENT_BAR if '(uA)' in name else RX_GM_BAR):g} %",
                passed) for name, guess, found, error, passed in compare(design, figures, currents, corner)]
    rows += standing_rows(design, figures, corner)
    rows += dynamic_rows(design, folder, corner)

    print(f"{'figure':34} {'predicted':>10} {'simulated':>10} {'error':>9} {'bar':>8}")
    for row in rows:
        guess = f"{row.predicted:10.4g}" if row.predicted is not None else f"{'':10}"
        print(f"{row.name:34} {guess} {row.simulated:10.4g} {row.error:>9} {row.bar:>8} {'' if row.passed else 'MISS'}")
    print(f"iz/ix at DC: {figures['izix']:.4f} simulated")

    # Print the nonlinearity beside its prediction; it gates nothing here
    predicted = design["prediction"][corner]
    nl_op, nl_on = sweep_nonlinearity(folder, design["target"]["ref"])
    print(f"nonlinearity io+ {nl_op:.3f} % simulated against {predicted['nl_op_pct']:.3f} % predicted, "
          f"io- {nl_on:.3f} % against {predicted['nl_on_pct']:.3f} % (not gated)")

    failed = [row for row in rows if not row.passed]
    for row in failed:
        against = f" against {row.predicted:.4g} predicted ({row.error}," if row.predicted is not None else " ("
        print(f"prediction check failed: {row.name.split(' (')[0]} {row.simulated:.4g} simulated{against} bar {row.bar})")
    if failed:
        return 1
    print(f"prediction check passed: {len(rows)} figures within their bars")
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
