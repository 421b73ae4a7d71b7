"""Follower loops over corners and source capacitance"""

from __future__ import annotations

import argparse
import copy
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from rotor_trim import loops, prediction, sizing
from rotor_trim.gmid.sweep import library

CAPS_PF = (0.2, 1.0, 1.5, 2.0, 6.0, 10.0)
STEP_CORNERS = ("tt", "ss", "ff", "tt_cold", "tt_hot")


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def step(folder: Path, cap: float) -> dict:
    data = loops.read_columns(folder / "step.txt", 2)
    time, iz = data[:, 0], data[:, 1]
    rise = loops.STEP_AT_S
    fall = rise + loops.STEP_HOLD_S
    up = loops.step_figures(time, iz, rise, fall, loops.STEP_A)
    down = loops.step_figures(time, iz, fall, fall + loops.STEP_HOLD_S, -loops.STEP_A)
    return {"up": up, "down": down}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Loop gain, iz/ix and gear steps of the sized stages.")
    parser.add_argument("design", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build") / "studies" / "loops")
    parser.add_argument("--jobs", type=int, help="ngspice processes at a time (default: the cores this process may use)")
    arguments = parser.parse_args(argv)

    design = prediction.read_design(arguments.design)
    stated = prediction.compensation(design)
    corners = [name for name in prediction.PROCESSES if name in design["prediction"]]
    kit = library()

    # Run the loop gain and iz/ix at every point, the steps at the five corners
    jobs = {}
    for corner in corners:
        for cap in CAPS_PF:
            jobs[arguments.out / f"loop_{corner}_{cap:g}pf"] = loops.loop_deck(design, kit, corner, cap)
            jobs[arguments.out / f"response_{corner}_{cap:g}pf"] = loops.response_deck(design, kit, corner, cap)
    for corner in STEP_CORNERS:
        for cap in (stated["source_cap_least_pf"], design["target"]["source_cap_pf"]):
            jobs[arguments.out / f"step_{corner}_{cap:g}pf"] = loops.step_deck(design, kit, corner, cap)

    # Move the capacitor to its low value for the margins and its high value for the peaking
    least_pf = stated["source_cap_least_pf"]
    variants = {}
    for name, resize in (("low", sizing.mim_low_side), ("high", sizing.mim_high_side)):
        variant = copy.deepcopy(design)
        for item in variant["capacitor"]:
            item["w_um"] = item["l_um"] = resize(item["w_um"])
        variants[name] = variant
    for corner in corners:
        jobs[arguments.out / f"loop_{corner}_{least_pf:g}pf_low"] = loops.loop_deck(variants["low"], kit, corner, least_pf)
        jobs[arguments.out / f"response_{corner}_{least_pf:g}pf_high"] = loops.response_deck(
            variants["high"], kit, corner, least_pf)

    # Take the compensation out for one step, to show that the bench sees the ring
    bare = copy.deepcopy(design)
    bare.pop("capacitor", None)
    jobs[arguments.out / "step_tt_2pf_bare"] = loops.step_deck(bare, kit, "tt", design["target"]["source_cap_pf"])
    print(f"running {len(jobs)} decks", file=sys.stderr, flush=True)
    loops.run_all(jobs, arguments.jobs)

    # Loop margins and iz/ix
    found = {}
    for corner in corners:
        for cap in CAPS_PF:
            margins = {loop: loops.phase_margin(*loops.read_complex(
                arguments.out / f"loop_{corner}_{cap:g}pf" / f"loop_{loop}.txt")) for loop in loops.LOOPS}
            response = loops.bandwidth(*loops.read_complex(arguments.out / f"response_{corner}_{cap:g}pf" / "response.txt"))
            found[(corner, cap)] = (margins, response)

    lines = ["# Follower loops and iz/ix over corners and source capacitance", "",
             f"Made by `PYTHONPATH=src .venv/bin/python doc/studies/loops.py {arguments.design}` at commit "
             f"{commit()} on {datetime.date.today().isoformat()}, from the design that `make size` wrote. The decks "
             "are those of rotor_trim.loops on the prediction deck's circuit (ideal bias sources, schematic, "
             f"{design['compensation']['value_ff']:.0f} fF {design['compensation']['model']} gate to drain of x_ny "
             "and x_nx). Each loop is broken by Tian's double injection at its follower's drain, with the "
             "shunt's gate and the compensation capacitor on the load side and the other loops closed. The margin is the angle between the loop gain and -1 "
             "at the least of its unity crossings.", "",
             f"The sizing chooses the capacitor for {design['compensation']['margin_target_deg']:g} degrees or more "
             f"over {stated['source_cap_least_pf']:g} to {stated['source_cap_most_pf']:g} pF at X, and the "
             "prediction check holds every loop to 45 degrees at tt 27 C at both ends of that range. The points at "
             "0.2, 1 and 10 pF lie outside it.", "",
             "## Phase margin (degrees) and unity-gain frequency (MHz)", "",
             "| corner | C at X (pF) | " + " | ".join(loops.LOOPS) + " | iz/ix -3 dB (MHz) | peaking (dB) |",
             "|---|---:|" + "---:|" * len(loops.LOOPS) + "---:|---:|"]
    for (corner, cap), (margins, response) in found.items():
        cells = [f"{margins[loop]['margin_deg']:.1f} at {margins[loop]['unity_hz'] / 1e6:.0f}" for loop in loops.LOOPS]
        lines.append(f"| {corner} | {cap:g} | " + " | ".join(cells)
                     + f" | {response['bw_hz'] / 1e6:.1f} | {response['peaking_db']:.2f} |")

    inside = [(key, item) for key, item in found.items() if stated["source_cap_least_pf"] <= key[1] <= stated["source_cap_most_pf"]]
    least_margin = min((item[0][loop]["margin_deg"], loop, key) for key, item in inside for loop in loops.LOOPS)
    most_peak = max((item[1]["peaking_db"], key) for key, item in inside)
    outside_margin = min((item[0][loop]["margin_deg"], loop, key) for key, item in found.items() for loop in loops.LOOPS)
    lines += ["", f"Inside the stated range the least margin is {least_margin[0]:.1f} degrees (loop {least_margin[1]}, "
              f"{least_margin[2][0]}, {least_margin[2][1]:g} pF) and the most peaking of iz/ix is {most_peak[0]:.2f} dB "
              f"({most_peak[1][0]}, {most_peak[1][1]:g} pF). Over every point, 0.2 pF included, the least margin is "
              f"{outside_margin[0]:.1f} degrees (loop {outside_margin[1]}, {outside_margin[2][0]}, "
              f"{outside_margin[2][1]:g} pF)."]

    # Capacitor corners
    side = design["compensation"]["side_um"]
    lines += ["", "## Capacitor at its corners", "",
              f"The tt, ss and ff sections hold the MIM at its nominal value, so its own spread is taken here by "
              f"drawing the nominal square of equal capacitance: {sizing.mim_farad(sizing.mim_low_side(side)) * 1e15:.0f} fF "
              f"(low, parameters_cap_low.spice) for the margins and {sizing.mim_farad(sizing.mim_high_side(side)) * 1e15:.0f} fF "
              f"(high, parameters_cap_high.spice) for the peaking, against {sizing.mim_farad(side) * 1e15:.0f} fF nominal, "
              f"all at {least_pf:g} pF at X.", "",
              "| corner | x_y margin, low C (deg) | x_x margin, low C (deg) | peaking, high C (dB) |",
              "|---|---:|---:|---:|"]
    for corner in corners:
        low = {loop: loops.phase_margin(*loops.read_complex(
            arguments.out / f"loop_{corner}_{least_pf:g}pf_low" / f"loop_{loop}.txt")) for loop in ("x_y", "x_x")}
        high = loops.bandwidth(*loops.read_complex(arguments.out / f"response_{corner}_{least_pf:g}pf_high" / "response.txt"))
        lines.append(f"| {corner} | {low['x_y']['margin_deg']:.1f} | {low['x_x']['margin_deg']:.1f} | "
                     f"{high['peaking_db']:.2f} |")

    # Steps
    lines += ["", "## Gear steps", "",
              f"A {loops.STEP_A * 1e6:g} uA step into X with a {loops.STEP_EDGE_S * 1e9:g} ns edge, up at "
              f"{loops.STEP_AT_S * 1e9:g} ns and down {loops.STEP_HOLD_S * 1e9:g} ns later, integrated by gear with "
              f"a {loops.STEP_MAX_S * 1e9:g} ns bound on the time step. Settling is to {100 * loops.SETTLE_BAND:g} % "
              f"of the step, and the ripple is the peak to peak of iz over the last "
              f"{loops.QUIET_WINDOW_S * 1e9:g} ns of each edge's window.", "",
              "| corner | C at X (pF) | edge | overshoot (%) | settles in (ns) | ripple (%) | settled |",
              "|---|---:|---|---:|---:|---:|---|"]
    unsettled = []
    keys = [(corner, cap, f"step_{corner}_{cap:g}pf") for corner in STEP_CORNERS
            for cap in (stated["source_cap_least_pf"], design["target"]["source_cap_pf"])]
    keys.append(("tt, no compensation", design["target"]["source_cap_pf"], "step_tt_2pf_bare"))
    for corner, cap, name in keys:
        try:
            edges = step(arguments.out / name, cap)
        except loops.LoopError as error:
            lines.append(f"| {corner} | {cap:g} | both | | | | no: {error} |")
            unsettled.append(name)
            continue
        for edge, figures in edges.items():
            lines.append(f"| {corner} | {cap:g} | {edge} | {figures['overshoot_pct']:.1f} | {figures['settle_ns']:.1f} "
                         f"| {figures['ripple_pct']:.2f} | {'yes' if figures['settled'] else 'no'} |")
            if not figures["settled"]:
                unsettled.append(f"{name} {edge}")
    lines += ["", "The step without compensation is the design with its [[capacitor]] entries removed, run to show "
              "that the bench sees the ring that the loop gain predicts."]
    text = "\n".join(lines) + "\n"
    print(text)
    compensated = [name for name in unsettled if "bare" not in name]
    return 1 if compensated else 0


if __name__ == "__main__":
    sys.exit(main())
