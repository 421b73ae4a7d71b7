"""Trim-input threshold, pull-down and open pin"""

from __future__ import annotations

import argparse
import datetime
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from rotor_trim.gmid.sweep import library

POINTS = (("tt", "tt", 27), ("ss", "ss", 27), ("ff", "ff", 27), ("tt_cold", "tt", -40), ("tt_hot", "tt", 125))
PINS = [f"TA{bit}" for bit in range(5)] + [f"TB{bit}" for bit in range(5)]
STEP_V = 0.002

# A DC run pulls an open node to ground through gmin, so the open pin takes a leak from VDD
# (10 nA into a grounded pin)
LEAK_OHM = 180e6


def commit() -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return head + (" with uncommitted changes" if dirty.strip() else "")


def deck(design: dict, cells: list[Path], process: str, temp: int, ibias_on: bool, swept: bool) -> str:
    """The block with TA0 swept (or left open) and every other pin held at its level."""
    ref, vdd = design["target"]["ref"], design["target"]["vdd"]
    ibias = design["bias"]["ibias_ua"] if ibias_on else 0.0
    lines = [f"* trim input of the block at {process} {temp} C", f".lib {library()} {process}", f".temp {temp}",
             *[f".include {path.resolve()}" for path in cells], "",
             f"vdd VDD 0 {vdd}", "vss VSS 0 0", f"vbias VB 0 {vdd}", f"ibias VB IBIAS {ibias}u",
             *[f"v{pin.lower()} {pin} 0 {ref}" for pin in ("REF", "Y", "Z", "OP", "ON")],
             "cx X 0 2p",
             *[f"v{pin.lower()} {pin} 0 0" for pin in PINS[1:]]]
    lines.append("vta0 TA0 0 0" if swept else f"rleak VDD TA0 {LEAK_OHM:g}")
    lines += ["xdut VDD VSS REF IBIAS Y X Z OP ON " + " ".join(PINS) + " cccta", "", ".control", "set num_threads=1"]
    if swept:
        lines += [f"dc vta0 0 {vdd} {STEP_V}", "let pin = -i(vta0)",
                  "wrdata sweep.txt v(xdut.ta0_buffered) pin v(xdut.xin_ta0.mid)"]
    else:
        lines += ["op", "print v(TA0)", "print v(xdut.ta0_buffered)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text: str, folder: Path) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env={"OMP_NUM_THREADS": "1", "PATH": "/usr/bin:/bin:/usr/local/bin"})
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed in {folder}")
    return result.stdout


def printed(text: str, name: str) -> float:
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name.lower():
            return float(parts[1])
    sys.exit(f"ngspice printed no {name}")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", type=Path, default=Path("build") / "design.toml")
    parser.add_argument("--out", type=Path, default=Path("build") / "studies" / "trim_inputs")
    arguments = parser.parse_args()
    design = tomllib.loads(arguments.design.read_text())
    netlists = Path("build") / "netlists"
    cells = [netlists / "trim_ia_b5.spice", netlists / "trim_ib_b5.spice", netlists / "cccta.spice"]
    vdd = design["target"]["vdd"]

    rows = []
    for name, process, temp in POINTS:
        print(f"sweeping TA0 at {name}", flush=True)
        run(deck(design, cells, process, temp, True, True), arguments.out / name / "swept")
        data = np.loadtxt(arguments.out / name / "swept" / "sweep.txt")
        pin_v, out_v, pin_a = data[:, 0], data[:, 1], data[:, 3]

        # Threshold: the pin voltage where the buffered bit crosses half the supply
        above = np.nonzero(out_v > vdd / 2)[0]
        if len(above) == 0 or above[0] == 0:
            sys.exit(f"{name}: the buffered bit never rises through {vdd / 2} V")
        index = above[0]
        threshold = np.interp(vdd / 2, out_v[index - 1:index + 1], pin_v[index - 1:index + 1])
        high = pin_a[-1]
        greatest = pin_a.max()
        open_pin = run(deck(design, cells, process, temp, True, False), arguments.out / name / "open")
        lost = run(deck(design, cells, process, temp, False, False), arguments.out / name / "no_ibias")
        rows.append((name, threshold, high * 1e9, greatest * 1e9, printed(open_pin, "v(ta0)"),
                     printed(open_pin, "v(xdut.ta0_buffered)"), printed(lost, "v(ta0)")))

    lines = ["# Trim inputs", "",
             "Each trim pin drives two inverters, and a one-finger nfet (W 4 um, L 4 um) on the IBIAS diode's",
             "gate pulls it low. The table gives, at the five corners, the pin voltage at which the buffered",
             "bit crosses half the supply while TA0 is swept from 0 V to VDD, the pin current at VDD (the",
             "pull-down) and the greatest pin current over the sweep. An open TA0 is then tied to VDD through",
             "180 MOhm (10 nA into a grounded pin) as a leak, because a DC run would pull an open node to",
             "ground through gmin alone. Its voltage is given with the IBIAS current and without it.", "",
             "| corner | threshold (V) | pin current at VDD (nA) | greatest pin current (nA) | open pin with the leak (V) | its buffered bit (V) | open pin with the leak, no IBIAS (V) |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row[0]} | {row[1]:.3f} | {row[2]:.1f} | {row[3]:.1f} | {row[4]:.4f} | {row[5]:.4f} | {row[6]:.3f} |")
    lines += ["", f"Made by `PYTHONPATH=src .venv/bin/python doc/studies/trim_inputs.py` at commit {commit()} on "
              f"{datetime.date.today().isoformat()}, with the block netlist and the arrays of build/netlists, the kit's",
              "combined models (sky130.lib.spice) and ngspice, one thread a run."]
    Path("doc/studies/trim_inputs.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
