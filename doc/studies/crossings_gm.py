"""IB that holds gm of a pair device at each process and temperature"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
if not os.environ.get("PDK_ROOT"):
    sys.exit("PDK_ROOT is not set, so the sky130A models can't be found")
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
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


def bias_for_gm(path: Path) -> tuple[float, float]:
    """Gate voltage and drain current at which the device reaches the target gm, interpolated."""
    data = np.loadtxt(path)
    gate, current, gm = data[:, 0], data[:, 1], data[:, 3]
    rising = np.nonzero(gm >= GM_TARGET)[0]
    if not len(rising) or rising[0] == 0:
        sys.exit(f"{path.name}: gm does not cross {GM_TARGET * 1e3} mA/V inside the sweep")
    pick = slice(rising[0] - 1, rising[0] + 1)
    return (float(np.interp(GM_TARGET, gm[pick], gate[pick])),
            float(np.interp(GM_TARGET, gm[pick], current[pick])))


def cross_check(gate: float, current: float, folder: Path) -> None:
    """Compare the swept figure with the model's own gm in an operating point at that bias."""
    deck = (HERE / "crossings_gm_op.sp.in").read_text()
    deck = deck.replace("@LIBRARY@", str(LIBRARY)).replace("@VGS@", f"{gate:.6f}")
    path = folder / "crossings_op.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
    found = {}
    for line in run.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in ("-i(vd)", "@m.xm.msky130_fd_pr__nfet_01v8[gm]"):
            found[name.strip()] = float(value.split()[0])
    if run.returncode or len(found) != 2:
        sys.exit(f"the operating point did not print both figures: {run.stdout[-1000:]}")
    model_current, model_gm = found["-i(vd)"], found["@m.xm.msky130_fd_pr__nfet_01v8[gm]"]
    print(f"cross-check at tt 27 C, VGS {gate:.4f} V: id {model_current * 1e6:.2f} uA (sweep {current * 1e6:.2f}), "
          f"model gm {model_gm * 1e3:.4f} mA/V (target {GM_TARGET * 1e3:.2f})")
    if abs(model_gm / GM_TARGET - 1) > 0.02 or abs(model_current / current - 1) > 0.02:
        sys.exit("the operating point disagrees with the sweep by more than 2 %")


def main() -> None:
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/studies/crossings_gm")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"simulating {len(PROCESSES)} processes in {folder}", flush=True)
    with ThreadPoolExecutor(len(PROCESSES)) as pool:
        list(pool.map(lambda process: simulate(process, folder), PROCESSES))

    # IB is twice the device current; ratio to tt 27 C
    bias = {(process, temp): bias_for_gm(folder / f"{process}_{temp}.txt")
            for process in PROCESSES for temp in TEMPERATURES}
    needed = {key: 2 * current for key, (_, current) in bias.items()}
    cross_check(*bias[("tt", 27)], folder)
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
