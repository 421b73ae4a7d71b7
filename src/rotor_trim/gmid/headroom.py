"""Headroom table from the gm/ID tables"""

from __future__ import annotations

import subprocess
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from .sweep import DEVICES
from .table import TableError, load

GM_ID = (5, 8, 13, 20)
LENGTHS_UM = (0.5, 1.0, 2.0)
CORNERS = (("tt", -40), ("ss", 27), ("tt", 125))
VDS = 0.9
VSB = 0.0
WEAK_A_PER_UM = 1e-9


def commit() -> str:
    """The short hash of HEAD, marked when tracked files differ from it."""
    folder = Path(__file__).parent
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=folder)
        changed = subprocess.run(["git", "diff", "--quiet", "HEAD"], capture_output=True, cwd=folder)
    except OSError:
        return "no git"
    if result.returncode != 0:
        return "no git checkout"
    return result.stdout.strip() + (" with uncommitted changes" if changed.returncode else "")


def rows(device: str, folder: Path) -> list[list[str]]:
    """VGS and VDsat in mV at each corner for every L and gm/ID."""
    tables = [load(device, corner, temp, folder) for corner, temp in CORNERS]
    lines = []
    for length in LENGTHS_UM:
        for ratio in GM_ID:
            cells = [f"{length:g}", f"{ratio:g}"]
            for table in tables:
                point = table.at_gmid(ratio, length, VDS, VSB)
                weak = "*" if point.id_per_um < WEAK_A_PER_UM else ""
                cells += [f"{1000 * point.vgs:.0f}{weak}", f"{1000 * point.vdsat:.0f}{weak}"]
            lines.append(cells)
    return lines


def peaks(device: str, folder: Path) -> list[list[str]]:
    """The highest gm/ID along VGS at each corner for every L, where ID/W is 1 nA/um or more."""
    tables = [load(device, corner, temp, folder) for corner, temp in CORNERS]
    lines = []
    for length in LENGTHS_UM:
        cells = [f"{length:g}"]
        for table in tables:
            column = table.column(length, VDS, VSB)
            kept = column["id"] >= WEAK_A_PER_UM
            if not np.any(kept):
                raise TableError(f"{table.label}: no point at L = {length:g} um carries {WEAK_A_PER_UM:g} A/um")
            cells.append(f"{float(np.max(column['gm'][kept] / column['id'][kept])):.1f}")
        lines.append(cells)
    return lines


def document(folder: Path) -> str:
    """The whole of doc/studies/headroom.md."""
    tables = {device: rows(device, folder) for device in DEVICES}
    source = load(DEVICES[0], *CORNERS[0], folder)
    heads = ["L (um)", "gm/ID (1/V)"]
    for corner, temp in CORNERS:
        heads += [f"VGS {corner} {temp} C", f"VDsat {corner} {temp} C"]

    out = [
        "# Headroom of nfet_01v8 and pfet_01v8",
        "",
        "The tables give the gate-source voltage and the saturation voltage, both in mV, that each",
        "core device needs at four inversion levels. They are read from the gm/ID tables at",
        f"VDS = {VDS:g} V and VSB = {VSB:g} V, at the three corners that bound the headroom of the",
        "block: tt at -40 C, where the thresholds are highest, ss at 27 C and tt at 125 C. For the",
        "pfet every voltage is a magnitude, so VGS is its VSG. VDsat is the model's own vdsat, which",
        "lies below the square-law estimate 2/(gm/ID) in moderate and weak inversion. A value marked",
        f"* lies where the drain current is below {1e9 * WEAK_A_PER_UM:g} nA/um. gm/ID barely changes with VGS there, so",
        "a small change of gm/ID moves VGS by tens of mV and the value is a poor guide to headroom.",
        "",
        "You regenerate this file with `make headroom`, which runs `rotor-trim headroom --tables build/gmid`.",
        f"This copy was made at commit {commit()} on {datetime.now(timezone.utc):%Y-%m-%d}, from tables",
        f"that {source.ngspice} built from $PDK_ROOT/{source.model_file}.",
        "",
    ]
    for device, lines in tables.items():
        out += [f"## {device}", "", "| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
        out += ["| " + " | ".join(cells) + " |" for cells in lines]
        out.append("")

    # Highest gm/ID
    out += ["## Highest gm/ID", "",
            "A gm/ID near the highest that a device reaches puts it deep in weak inversion, where VGS",
            "moves fast with the inversion level. The highest gm/ID along VGS at the same VDS and VSB,",
            f"taken where the drain current is {1e9 * WEAK_A_PER_UM:g} nA/um or more, is:",
            ""]
    heads = ["device", "L (um)"] + [f"{corner} {temp} C" for corner, temp in CORNERS]
    out += ["| " + " | ".join(heads) + " |", "|" + "---|" * len(heads)]
    for device in DEVICES:
        out += ["| " + " | ".join([device, *cells]) + " |" for cells in peaks(device, folder)]
    out.append("")
    return "\n".join(out)
