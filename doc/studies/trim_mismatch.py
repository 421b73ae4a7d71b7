"""Code step and DNL of the 5-bit arrays over mismatch samples"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if not os.environ.get("PDK_ROOT"):
    sys.exit("PDK_ROOT is not set, so the sky130A models can't be found")
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
CODES = 32
REFERENCE_UA = {"trim_ia_b5": 4.0, "trim_ib_b5": 16.0}
OUTPUT_V = 0.9


def deck(section: str, temp: int, seed: int) -> str:
    """Both arrays in one op per code; one sample of mismatch a seed."""
    lines = [f"* 5-bit arrays, {section} {temp} C, seed {seed}", f".option seed={seed}", f".lib {LIBRARY} {section}",
             f".include {ROOT}/netlists/trim_ia_b5.spice", f".include {ROOT}/netlists/trim_ib_b5.spice",
             f".temp {temp}", "VDD VDD 0 1.8", "VSS VSS 0 0",
             f"IA VDD IBA {REFERENCE_UA['trim_ia_b5']}u", f"IB IBB 0 {REFERENCE_UA['trim_ib_b5']}u",
             f"VOA OA 0 {OUTPUT_V}", f"VOB OB 0 {OUTPUT_V}", *[f"VB{bit} B{bit} 0 0" for bit in range(5)],
             "XA VDD VSS IBA OA B0 B1 B2 B3 B4 trim_ia_b5", "XB VDD VSS IBB OB B0 B1 B2 B3 B4 trim_ib_b5",
             ".control", "set num_threads=1"]
    for code in range(CODES):
        lines += [f"alter VB{bit} dc = {1.8 if code >> bit & 1 else 0}" for bit in range(5)]
        lines += ["op", f"echo CODE {code} $&i(VOA) $&i(VOB)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder: Path, section: str, temp: int, seed: int) -> np.ndarray:
    """Delivered current of each array at every code, in uA: into IOUT for the sink, out of it for the source."""
    path = folder / f"{section}_{temp}_seed{seed}.sp"
    path.write_text(deck(section, temp, seed))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    rows = re.findall(r"^CODE (\d+) (\S+) (\S+)", run.stdout, re.MULTILINE)
    if run.returncode or len(rows) != CODES:
        sys.exit(f"{path.name}: ngspice gave {len(rows)} of {CODES} codes: {run.stdout[-800:]}{run.stderr[-800:]}")
    return np.array([[-float(sink), float(source)] for _, sink, source in rows]) * 1e6


def figures(currents: np.ndarray) -> dict:
    """Signed steps in LSB of the magnitude of the mean step, so an array that works backwards reads negative."""
    steps = np.diff(currents, axis=1)
    mean = (currents[:, -1] - currents[:, 0]) / (CODES - 1)
    lsb = steps / np.abs(mean)[:, None]
    return {"min_step": float(lsb.min()), "dnl": float(np.abs(lsb - 1).max()),
            "msb_sigma": float(lsb[:, CODES // 2 - 1].std(ddof=1)), "code16": float(currents[:, CODES // 2].mean())}


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--temps", type=int, nargs="+", default=[27, -40])
    arguments = parser.parse_args()
    folder = ROOT / "build/studies/trim_mismatch"
    folder.mkdir(parents=True, exist_ok=True)

    print("| array | temp | samples | code 16 (uA) | least step (LSB) | worst DNL (LSB) | sigma of the 15 to 16 step (LSB) |")
    print("|---|---|---|---|---|---|---|")
    for temp in arguments.temps:
        with ThreadPoolExecutor(arguments.jobs) as pool:
            samples = list(pool.map(lambda seed: simulate(folder, "tt_mm", temp, seed), range(1, arguments.samples + 1)))
        data = np.array(samples)
        for index, name in enumerate(("trim_ia_b5", "trim_ib_b5")):
            found = figures(data[:, :, index])
            print(f"| {name} | {temp} C | {len(samples)} | {found['code16']:.2f} | {found['min_step']:.3f} | "
                  f"{found['dnl']:.3f} | {found['msb_sigma']:.3f} |", flush=True)


if __name__ == "__main__":
    main()
