"""IB that holds gm of a pair device at each process and temperature"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
GM_TARGET = 0.96e-3


def simulate(process: str, folder: Path) -> None:
    deck = (HERE / "crossings_gm.sp.in").read_text()
    deck = deck.replace("@PROCESS@", process).replace("@LIBRARY@", str(LIBRARY))
    path = folder / f"crossings_{process}.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    if run.returncode:
        sys.exit(f"ngspice failed on {process}: {run.stdout[-1000:]}{run.stderr[-1000:]}")


def current_for_gm(path: Path) -> float:
    """Drain current at which the device reaches the target gm, interpolated."""
    data = np.loadtxt(path)
    current, gm = data[:, 1], data[:, 3]
    rising = np.nonzero(gm >= GM_TARGET)[0]
    if not len(rising):
        sys.exit(f"{path.name}: gm never reaches {GM_TARGET * 1e3} mA/V")
    index = rising[0]
    return float(np.interp(GM_TARGET, gm[index - 1:index + 1], current[index - 1:index + 1]))


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/crossings_gm")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"simulating {len(PROCESSES)} processes in {folder}", flush=True)
    with ThreadPoolExecutor(len(PROCESSES)) as pool:
        list(pool.map(lambda process: simulate(process, folder), PROCESSES))

    # IB is twice the device current; ratio to tt 27 C
    needed = {(process, temp): 2 * current_for_gm(folder / f"{process}_{temp}.txt")
              for process in PROCESSES for temp in TEMPERATURES}
    typical = needed[("tt", 27)]
    print("| process | -40 C | 27 C | 125 C |")
    print("|---|---|---|---|")
    for process in PROCESSES:
        cells = [f"{needed[(process, temp)] * 1e6:.1f} uA ({needed[(process, temp)] / typical:.3f})"
                 for temp in TEMPERATURES]
        print(f"| {process} | " + " | ".join(cells) + " |")
    low = min(needed, key=needed.get)
    high = max(needed, key=needed.get)
    print(f"least IB at {low[0]} {low[1]} C, most at {high[0]} {high[1]} C, span {needed[high] / needed[low]:.3f}x")


if __name__ == "__main__":
    main()
