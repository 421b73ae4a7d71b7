"""gm/ID plots of nfet_01v8 and pfet_01v8"""

import argparse
import io
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.append(str(ROOT / "src"))

from rotor_trim.gmid.table import TableError, load  # noqa: E402

DEVICES = ("nfet_01v8", "pfet_01v8")
CORNER = "tt"
TEMP = 27
VDS = 0.9
VSB = 0.0
LENGTHS_UM = (0.15, 0.5, 1.0, 2.0, 8.0)
DENSITIES = (1e-8, 1e-6, 1e-5)
DPI = 90

# Leave out the deep leakage below this current, in A/um, so it does not flatten the plots
FLOOR = 1e-12

NAMES = {"density": "gmid_density.png", "ft": "gmid_ft.png", "gain": "gmid_gain.png"}


def curves(folder: Path) -> dict[str, list[dict]]:
    """The plotted part of each column, by device, in the order of LENGTHS_UM."""
    found = {}
    for device in DEVICES:
        table = load(device, CORNER, TEMP, folder)
        print(f"gmid plots: read {table.label} from {table.path}", flush=True)
        found[device] = []
        for length in LENGTHS_UM:
            column = table.column(length, VDS, VSB)
            above = np.flatnonzero(column["id"] > FLOOR)
            if len(above) < 2:
                raise TableError(f"{table.label}: fewer than two points above {FLOOR:g} A/um at L = {length:g} um")

            # Cut only the leakage below the first point above FLOOR, so that a later dip under it
            # still fails the rise check instead of being dropped from the curve
            keep = slice(above[0], None)
            current = column["id"][keep]
            if np.any(np.diff(current) <= 0):
                raise TableError(f"{table.label}: ID does not rise with VGS at L = {length:g} um")

            # Refuse a zero or negative gm, gds or cgg, because gm/gds and fT would turn infinite or
            # negative and the run would still pass
            for name in ("gm", "gds", "cgg"):
                if np.any(column[name][keep] <= 0):
                    raise TableError(f"{table.label}: {name} is not positive at L = {length:g} um")
            found[device].append({
                "length": length,
                "vgs": table.axes["vgs"][keep],
                "id": current,
                "gm_id": column["gm"][keep] / current,
                "ft": column["gm"][keep] / (2 * math.pi * column["cgg"][keep]),
                "gain": column["gm"][keep] / column["gds"][keep],
            })
    return found


def rounded(value: float) -> str:
    return f"{value:.0f}" if value >= 100 else f"{value:.3g}"


def summary(device: str, curve: dict) -> str:
    """One line of the figures that the plots show for one L."""
    ratio = curve["gm_id"]
    parts = [f"{device} L = {curve['length']:g} um: gm/ID {ratio.max():.1f} to {ratio.min():.2f} 1/V",
             f"ID/W {curve['id'][0]:.2g} to {curve['id'][-1]:.2g} A/um at VGS {curve['vgs'][0]:.2f} to "
             f"{curve['vgs'][-1]:.2f} V",
             f"fT up to {curve['ft'].max() / 1e9:.3g} GHz",
             f"gm/gds {rounded(curve['gain'].min())} to {rounded(curve['gain'].max())}"]
    for density in DENSITIES:
        if curve["id"][0] <= density <= curve["id"][-1]:
            value = np.interp(math.log(density), np.log(curve["id"]), ratio)
            parts.append(f"gm/ID {value:.1f} at {density:g} A/um")

    # Name the VGS span where gm/ID rises again after its peak
    rising = np.nonzero(np.diff(ratio) > 0)[0]
    rising = rising[rising >= np.argmax(ratio)]
    if len(rising):
        low, high = curve["vgs"][rising[0]], curve["vgs"][rising[-1] + 1]
        parts.append(f"gm/ID rises with VGS between {low:.2f} and {high:.2f} V "
                     f"({ratio[rising[0]]:.2f} to {ratio[rising[-1] + 1]:.2f} 1/V)")
    return ", ".join(parts)


def render(found: dict[str, list[dict]]) -> dict[str, bytes]:
    """The three figures as PNG bytes, each with one panel a device."""
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("gmid plots: matplotlib is missing; make venv installs it") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plots = {
        "density": ("ID/W (A/um)", "gm/ID (1/V)", "id", "gm_id", "log", "linear"),
        "ft": ("gm/ID (1/V)", "fT = gm/(2 pi Cgg) (Hz)", "gm_id", "ft", "linear", "log"),
        "gain": ("gm/ID (1/V)", "gm/gds (V/V)", "gm_id", "gain", "linear", "log"),
    }
    pictures = {}
    for name, (x_label, y_label, x_key, y_key, x_scale, y_scale) in plots.items():
        figure, panels = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True, layout="constrained")
        for panel, device in zip(panels, DEVICES):
            for curve in found[device]:
                panel.plot(curve[x_key], curve[y_key], linewidth=1.2, label=f"L = {curve['length']:g} um")
            panel.set_xscale(x_scale)
            panel.set_yscale(y_scale)
            panel.set_xlabel(x_label)
            panel.set_title(device if device.startswith("n") else f"{device} (magnitudes)", fontsize=10)
            panel.grid(True, which="major", linewidth=0.4, alpha=0.6)
        panels[0].set_ylabel(y_label)
        panels[0].legend(fontsize=8, frameon=False)
        figure.suptitle(f"{CORNER}, {TEMP} C, VDS = {VDS:g} V, VSB = {VSB:g} V, W = 4 um, "
                        f"ID/W above {FLOOR:g} A/um", fontsize=10)
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        pictures[name] = buffer.getvalue()
        print(f"gmid plots: drew {NAMES[name]}", flush=True)
    return pictures


def main() -> int:
    parser = argparse.ArgumentParser(description="Plot gm/ID, fT and gm/gds of the core devices from the gm/ID tables.")
    parser.add_argument("--tables", type=Path, default=ROOT / "build" / "gmid", help="table folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "studies", help="folder for the PNG files")
    arguments = parser.parse_args()

    # Read every column before drawing anything
    try:
        found = curves(arguments.tables)
    except TableError as error:
        print(f"gmid plots: {error}", file=sys.stderr)
        print("gmid plots: no plot was written", file=sys.stderr)
        return 1
    for device in DEVICES:
        for curve in found[device]:
            print(f"gmid plots: {summary(device, curve)}", flush=True)

    # Draw all three, then put them in place together
    pictures = render(found)
    arguments.out.mkdir(parents=True, exist_ok=True)
    partials = []
    for name, data in pictures.items():
        partial = arguments.out / f"{NAMES[name]}.partial"
        partial.write_bytes(data)
        partials.append((partial, arguments.out / NAMES[name]))
    for partial, target in partials:
        os.replace(partial, target)
        print(f"gmid plots: wrote {target} ({target.stat().st_size / 1000:.0f} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
