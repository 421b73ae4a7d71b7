"""Follower loop gain, iz/ix response and step"""

from __future__ import annotations

import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .prediction import LOOPS, PredictionError, circuit, core

# Sweeps and bars
AC_START_HZ, AC_STOP_HZ, AC_POINTS_DECADE = 1e3, 10e9, 40
LEAST_MARGIN_DEG = 45.0
STEP_A = 2e-6
STEP_AT_S, STEP_EDGE_S, STEP_HOLD_S = 10e-9, 0.1e-9, 150e-9
STEP_MAX_S = 0.02e-9
SETTLE_BAND = 0.01
QUIET_WINDOW_S = 20e-9
TIMEOUT_S = 900


class LoopError(Exception):
    pass


def loop_node(design: dict, loop: str) -> str:
    """The follower drain that drives the shunt gate of a loop."""
    groups = {item["name"]: item for item in core(design)}
    follower, shunt = LOOPS[loop]
    if groups[follower]["drain"] != groups[shunt]["gate"]:
        raise LoopError(f"loop {loop}: the drain of {follower} ({groups[follower]['drain']}) does not drive "
                        f"the gate of {shunt} ({groups[shunt]['gate']})")
    return groups[follower]["drain"]


def sweep() -> str:
    return f"ac dec {AC_POINTS_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}"


def loop_deck(design: dict, library: Path, corner: str, source_cap_pf: float, loops=tuple(LOOPS)) -> str:
    """Tian's double injection at the shunt gate of every loop in turn, the other loops closed."""
    nodes = {loop: loop_node(design, loop) for loop in loops}
    lines = circuit(design, library, corner, broken=tuple(loops), title="loop gain",
                    x_source=("iix 0 X 0", f"cx X 0 {source_cap_pf}p"))

    # Probes: a 0 V source in each broken wire and a current source into its driving side
    lines += ["", "* Probes, the load side first"]
    for loop, node in nodes.items():
        lines += [f"vt_{loop} {node}_b {node} dc 0 ac 0", f"it_{loop} 0 {node} dc 0 ac 0"]

    lines += ["", ".control", "set num_threads=1"]
    for index, (loop, node) in enumerate(nodes.items()):
        lines += tian(loop, node, 2 * index + 1)
    lines += ["echo figure done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tian(loop: str, node: str, plot: int) -> list[str]:
    """Control lines of one double injection: the voltage run is plot ac<plot>, the current run the next.

    The probe vt_<loop> runs from <node>_b (load side) to <node> (driving side), and it_<loop>
    injects into <node>. T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv = -v(node) / v(node_b) and
    Ti the current into the driving side over the current into the load side.
    """
    return [f"alter vt_{loop} ac = 1", sweep(), f"let tv = -v({node}) / v({node}_b)",
            f"alter vt_{loop} ac = 0", f"alter it_{loop} ac = 1", sweep(),
            f"let iy = -i(vt_{loop})", "let ti = (1 - iy) / iy",
            f"let t = (ac{plot}.tv * ti - 1) / (ac{plot}.tv + ti + 2)",
            f"wrdata loop_{loop}.txt t", f"alter it_{loop} ac = 0"]


def response_deck(design: dict, library: Path, corner: str, source_cap_pf: float) -> str:
    """iz/ix with the source capacitance at X."""
    lines = circuit(design, library, corner, title="iz/ix response",
                    x_source=("iix 0 X dc 0 ac 1", f"cx X 0 {source_cap_pf}p"))
    lines += ["", ".control", "set num_threads=1", sweep(), "let h = -i(vz)", "wrdata response.txt h",
              "echo figure done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(design: dict, library: Path, corner: str, source_cap_pf: float) -> str:
    """A current step into X and back, integrated by gear with a bounded time step."""
    rise, fall = STEP_AT_S, STEP_AT_S + STEP_HOLD_S
    wave = (f"pwl(0 0 {rise:g} 0 {rise + STEP_EDGE_S:g} {STEP_A:g} {fall:g} {STEP_A:g} "
            f"{fall + STEP_EDGE_S:g} 0)")
    lines = circuit(design, library, corner, title="step into X",
                    x_source=(f"iix 0 X dc 0 {wave}", f"cx X 0 {source_cap_pf}p"))
    stop = fall + STEP_HOLD_S
    lines += ["", ".options method=gear", "", ".control", "set num_threads=1",
              f"tran {STEP_MAX_S:g} {stop:g} 0 {STEP_MAX_S:g}", "let iz = -i(vz)", "wrdata step.txt iz",
              "echo figure done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def run(text: str, folder: Path) -> None:
    """One ngspice process on one thread in a folder of its own."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-n", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise LoopError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LoopError(f"ngspice did not finish within {TIMEOUT_S} s in {folder}") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "figure done 1" not in result.stdout:
        raise LoopError(f"ngspice failed (exit {result.returncode}); see {folder / 'ngspice.log'}")


def run_all(jobs: dict[Path, str], workers: int | None = None) -> None:
    """Every deck in its own folder, one ngspice a core."""
    workers = workers or max(1, len(os.sched_getaffinity(0)))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(run, text, folder) for folder, text in jobs.items()]:
            future.result()


def read_columns(path: Path, columns: int) -> np.ndarray:
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise LoopError(f"no readable data at {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 3:
        raise LoopError(f"{path} holds {data.shape} values, not rows of {columns}")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path} holds a value that is not finite")
    return data


def read_complex(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and a complex vector from ngspice's wrdata."""
    data = read_columns(path, 3)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: the frequencies do not rise from above 0")
    return frequency, data[:, 1] + 1j * data[:, 2]


# Figures

def phase_margin(frequency: np.ndarray, gain: np.ndarray) -> dict[str, float]:
    """Least phase margin over every unity crossing of a return ratio, with its crossing and DC gain.

    The return ratio must start positive and above unity (negative feedback), and fall through
    unity inside the sweep. The margin at a crossing is the angle between the return ratio and
    -1, so a sharp resonance below the crossing, across which an unwrapped phase can't be
    followed, doesn't move it.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise LoopError("a loop gain needs three or more points of equal count")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if gain[0].real <= 0 or abs(gain[0].imag) > abs(gain[0].real):
        raise LoopError(f"the loop gain starts at {gain[0]:.3g}, not near the positive real axis, "
                        "so the loop is not negative feedback at low frequency")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain starts at {magnitude[0]:.3g}, at or below unity")
    if magnitude[-1] >= 1:
        raise LoopError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, "
                        "so the sweep holds no unity crossing")
    crossings = []
    for index in np.flatnonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1)):
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        at = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        unit = gain[index] / magnitude[index] * (1 - share) + gain[index + 1] / magnitude[index + 1] * share
        crossings.append((180 - abs(math.degrees(np.angle(unit))), at))
    margin, at = min(crossings)
    return {"margin_deg": float(margin), "unity_hz": float(at), "dc_db": float(20 * math.log10(magnitude[0])),
            "crossings": len(crossings)}


def bandwidth(frequency: np.ndarray, response: np.ndarray) -> dict[str, float]:
    """-3 dB point and peaking of a response against its value at the lowest frequency."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 3:
        raise LoopError("a response needs three or more points of equal count")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise LoopError("the response holds a value that is not finite")
    level = np.abs(response)
    if level[0] <= 0:
        raise LoopError("the response is zero at the lowest frequency")
    relative = 20 * np.log10(np.maximum(level / level[0], 1e-300))
    below = np.flatnonzero(relative < -3.0103)
    if len(below) == 0:
        raise LoopError(f"the response stays within 3 dB up to {frequency[-1]:.3g} Hz")
    index = below[0]
    if index == 0:
        raise LoopError("the response is already 3 dB down at the lowest frequency")
    low, high = relative[index - 1], relative[index]
    share = (-3.0103 - low) / (high - low)
    edge = math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1]))
    return {"bw_hz": float(edge), "peaking_db": float(max(0.0, relative[: index + 1].max())),
            "dc": float(response[0].real)}


def step_figures(time: np.ndarray, iz: np.ndarray, start: float, stop: float, step: float) -> dict[str, float]:
    """Overshoot, 1 % settling time and the ripple left at the end of one edge of a step."""
    time, iz = np.asarray(time, float), np.asarray(iz, float)
    if time.ndim != 1 or time.shape != iz.shape or len(time) < 3:
        raise LoopError("a step needs three or more points of equal count")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(iz))) or np.any(np.diff(time) < 0):
        raise LoopError("the step holds a value that is not finite or a time that runs back")
    before = iz[(time >= start - QUIET_WINDOW_S / 2) & (time < start)]
    window = (time >= start) & (time <= stop)
    tail = (time >= stop - QUIET_WINDOW_S) & (time <= stop)
    if len(before) < 2 or window.sum() < 3 or tail.sum() < 3:
        raise LoopError(f"the step from {start * 1e9:g} to {stop * 1e9:g} ns has too few points")
    initial, final = float(before.mean()), float(iz[tail].mean())
    swing = final - initial
    if abs(swing) < 0.5 * abs(step):
        raise LoopError(f"iz moved {swing * 1e6:.3g} uA for a step of {step * 1e6:.3g} uA")
    moved = (iz[window] - initial) / swing
    times = time[window]
    outside = np.flatnonzero(np.abs(moved - 1) > SETTLE_BAND)
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] == len(times) - 1:
        settle = math.inf
    else:
        settle = float(times[outside[-1] + 1] - start)
    ripple = float(np.ptp(iz[tail]) / abs(swing))
    if ripple > SETTLE_BAND:
        settle = math.inf
    return {"overshoot_pct": float(100 * max(0.0, moved.max() - 1)), "settle_ns": settle * 1e9,
            "ripple_pct": 100 * ripple, "settled": bool(ripple <= SETTLE_BAND and math.isfinite(settle)),
            "gain": float(swing / step)}
