"""Prediction against ngspice at every corner"""

from __future__ import annotations

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rotor_trim import prediction
from rotor_trim.gmid.sweep import library


def run(design: dict, corner: str, folder: Path) -> dict:
    names = [item["name"] for item in prediction.core(design)]
    figures, currents = prediction.parse(prediction.simulate(design, folder, corner), names)
    rows = prediction.compare(design, figures, currents, corner)
    nl_op, nl_on = prediction.sweep_nonlinearity(folder, design["target"]["ref"])
    current_rows = [row for row in rows if row[0].endswith("(uA)")]
    return {"rows": rows, "nl": (nl_op, nl_on), "izix": figures["izix"],
            "worst_current": max(current_rows, key=lambda row: abs(row[3]))}


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Hold the sizing's predictions to ngspice at every corner.")
    parser.add_argument("design", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build") / "prediction_corners")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)

    design = prediction.read_design(arguments.design)
    corners = [name for name in prediction.PROCESSES if name in design["prediction"]]
    library()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        jobs = {name: pool.submit(run, design, name, arguments.out / name) for name in corners}
        found = {}
        for name, job in jobs.items():
            found[name] = job.result()
            print(f"simulated {name}", file=sys.stderr, flush=True)

    # Write the table
    print("| corner | Rx predicted (kOhm) | Rx simulated | gm predicted (mA/V) | gm of io+ simulated | "
          "gm of io- simulated | worst branch current | nonlinearity io+ predicted / simulated (%) | "
          "nonlinearity io- predicted / simulated (%) |")
    print("|---|---|---|---|---|---|---|---|---|")
    failed = False
    for name in corners:
        rows = {row[0]: row for row in found[name]["rows"]}
        worst = found[name]["worst_current"]
        predicted = design["prediction"][name]
        nl_op, nl_on = found[name]["nl"]
        failed |= not all(row[4] for row in found[name]["rows"])
        print(f"| {name} | {rows['Rx (kOhm)'][1]:.3f} | {rows['Rx (kOhm)'][2]:.3f} | {rows['gm of io+ (mA/V)'][1]:.4f} | "
              f"{rows['gm of io+ (mA/V)'][2]:.4f} | {rows['gm of io- (mA/V)'][2]:.4f} | "
              f"{worst[0].split(' ')[0]} {100 * worst[3]:+.2f} % | {predicted['nl_op_pct']:.3f} / {nl_op:.3f} | "
              f"{predicted['nl_on_pct']:.3f} / {nl_on:.3f} |")
    print(f"\nMade by `PYTHONPATH=src .venv/bin/python doc/studies/prediction_corners.py {arguments.design}` "
          f"at commit {commit()} ({np.__name__} {np.__version__}).")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
