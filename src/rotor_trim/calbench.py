"""Cal bench of the CCCTA"""

from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import loops
from .opbench import (CELL, HELD, TRIM_PINS, BenchError, codes, environment, instance, load_design, simulate, sources,
                      supply)
from .opbench import read as read_echo
from .sizing import SizingError, nonlinearity_pct

STEP_A = 1e-6
STEP_V = 5e-3
SWEEP_V = 0.05
SWEEP_POINTS = 101
SIGN_HZ = 10e3
PINS = ("VDD", "IBIAS", *HELD, *TRIM_PINS)
OP_VALUES = ("iz_a", "op_a", "on_a", *(f"current_{pin.lower()}" for pin in PINS), "done")
VALUES = (*OP_VALUES[:-1], "rx_ohm", "gm_op_s", "gm_on_s", "izix_re", "izix_im", "done")
SWEEP_FILE = "nonlinearity.txt"
RESPONSE_FILE = "izix.txt"


# Deck

def deck(design: dict, header: str, netlist: str, corner: str, vdd: float, sampled: bool = False) -> str:
    """The operating point, the Rx and gm steps, the vz sweep and iz/ix, in one ngspice run.

    A sampled deck stops after the operating point, because the rows that take samples (the z
    offset and the standing output currents) read nothing else.
    """
    ref = design["target"]["ref"]
    cap = design["target"]["source_cap_pf"]
    lines = [f"* rotor-trim cal bench of {CELL} at {corner}", f".include {header}", f".include {netlist}", "",
             *sources(design, vdd, codes(design, corner), f"iix 0 X dc 0 ac 1\ncx X 0 {cap}p"), "", instance(), "",
             ".control", "set num_threads=1"]

    # Operating point with X open
    lines += ["op", "let iz = -i(vz)", "let op0 = -i(vop)", "let on0 = -i(von)"]
    lines += [f"echo calbench value {name}_a $&{vector}" for name, vector in (("iz", "iz"), ("op", "op0"), ("on", "on0"))]
    for pin in PINS:
        source = {"VDD": "vdd", "IBIAS": "vibias"}.get(pin, f"v{pin.lower()}")
        lines += [f"let in_{pin.lower()} = -i({source})", f"echo calbench value current_{pin.lower()} $&in_{pin.lower()}"]
    if sampled:
        return "\n".join([*lines, "echo calbench value done 1", ".endc", ".end"]) + "\n"

    # Rx and gm from steps about the operating point
    lines += [f"dc iix {-STEP_A} {STEP_A} {STEP_A}", f"let rx = (v(X)[2] - v(X)[0]) / {2 * STEP_A}",
              "echo calbench value rx_ohm $&rx",
              f"dc vz {ref - STEP_V:.6g} {ref + STEP_V:.6g} {STEP_V:g}",
              f"let gmop = (i(vop)[0] - i(vop)[2]) / {2 * STEP_V}", f"let gmon = (i(von)[2] - i(von)[0]) / {2 * STEP_V}",
              "echo calbench value gm_op_s $&gmop", "echo calbench value gm_on_s $&gmon"]

    # Nonlinearity sweep
    lines += [f"dc vz {ref - SWEEP_V:.6g} {ref + SWEEP_V:.6g} {2 * SWEEP_V / (SWEEP_POINTS - 1):.6g}",
              f"wrdata {SWEEP_FILE} i(vop) i(von)"]

    # iz/ix at the sign frequency and over the band
    lines += [f"ac lin 1 {SIGN_HZ:g} {SIGN_HZ:g}", "let h = -i(vz)", "let hre = real(h)", "let him = imag(h)",
              "echo calbench value izix_re $&hre", "echo calbench value izix_im $&him",
              loops.sweep(), "let response = -i(vz)", f"wrdata {RESPONSE_FILE} response",
              "echo calbench value done 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures

def read(text: str, wanted: tuple[str, ...] = VALUES) -> dict[str, float]:
    """Named values from the deck's echo lines; an error, a garbled line or a missing value fails."""
    return read_echo(text, [], wanted, prefix="calbench")[1]


def nonlinearity(path: Path, ref: float) -> tuple[float, float]:
    """Nonlinearity of io+ and io- over the vz sweep."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"no readable vz sweep at {path}: {error}") from None
    if data.shape != (SWEEP_POINTS, 4):
        raise BenchError(f"{path} holds {data.shape} values, not {SWEEP_POINTS} rows of 4")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    vin = data[:, 0] - ref
    if np.any(np.abs(data[:, 2] - data[:, 0]) > 1e-9):
        raise BenchError(f"{path}: the two sweeps of vz differ")
    expected = np.linspace(-SWEEP_V, SWEEP_V, SWEEP_POINTS)
    if np.max(np.abs(vin - expected)) > 1e-6:
        raise BenchError(f"{path}: vz runs from {vin[0]:+.4g} to {vin[-1]:+.4g} V about REF, "
                         f"not {-SWEEP_V:+g} to {SWEEP_V:+g} V in {SWEEP_POINTS} even steps")
    try:
        return nonlinearity_pct(vin, -data[:, 1]), nonlinearity_pct(vin, -data[:, 3])
    except SizingError as error:
        raise BenchError(f"{path}: {error}") from None


def response(path: Path) -> dict[str, float]:
    """-3 dB point and peaking of iz/ix."""
    try:
        found = loops.bandwidth(*loops.read_complex(path))
    except loops.LoopError as error:
        raise BenchError(f"iz/ix: {error}") from None
    return found


def op_figures(named: dict[str, float]) -> dict[str, float]:
    currents = {pin: named[f"current_{pin.lower()}"] for pin in PINS}
    return {"iz_offset_ua": named["iz_a"] * 1e6, "idd_ua": supply(currents) * 1e6,
            "op_standing_ua": named["op_a"] * 1e6, "on_standing_ua": named["on_a"] * 1e6}


def figures(named: dict[str, float], nl: tuple[float, float], found: dict[str, float]) -> dict[str, float]:
    return {"rx_kohm": named["rx_ohm"] / 1e3, "gm_op_ma_v": named["gm_op_s"] * 1e3,
            "gm_on_ma_v": named["gm_on_s"] * 1e3, "bw_izix_mhz": found["bw_hz"] / 1e6,
            "izix_peaking_db": found["peaking_db"], "nl_op_pct": nl[0], "nl_on_pct": nl[1],
            "izix_10k": named["izix_re"], **op_figures(named)}


# The bench

def run(design_path: Path) -> int:
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"]
    try:
        vdd = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}, not a number") from None
    design = load_design(design_path)
    code = codes(design, corner)
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    print(f"cal bench at {corner}, seed {seed or 'none'}: codes IA {code['ia']}, IB {code['ib']}", flush=True)
    text = deck(design, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], corner, vdd, sampled=bool(seed))

    # Mismatch sample, the operating point alone
    if seed:
        print("sampled run: the operating point only, for the offset and standing rows", flush=True)
        found = op_figures(read(simulate(text, folder, "cal"), OP_VALUES))
        for name, value in found.items():
            print(f"{name} = {value:.6g}")
        return 0

    out = simulate(text, folder, "cal")
    named = read(out)
    nl = nonlinearity(folder / SWEEP_FILE, design["target"]["ref"])
    found = figures(named, nl, response(folder / RESPONSE_FILE))
    print(f"iz/ix at {SIGN_HZ / 1e3:g} kHz: {named['izix_re']:+.4f} {named['izix_im']:+.4f}j", flush=True)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rotor_trim.calbench",
                                     description="Cal bench of the CCCTA, as signoff runs it at one corner or sample.")
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("run", help="every cal figure at the corner and seed that signoff sets")
    bench.add_argument("--design", type=Path, default=Path("build") / "design.toml", help="design (default: build/design.toml)")
    arguments = parser.parse_args(argv)
    try:
        return run(arguments.design)
    except BenchError as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
