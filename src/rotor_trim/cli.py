"""rotor-trim command line"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import netlist
from .circuit import CircuitError, arrays_from_spec, load_spec
from .placement import place


def compile_arrays(spec_path: str, out: Path, cells: list[str] | None = None) -> list[str]:
    """Write the netlist, GDS and LEF of every trim array from one placement each."""
    from . import layout

    spec = load_spec(spec_path)
    arrays = arrays_from_spec(spec)
    known = [array.name for array in arrays]
    if cells and (unknown := set(cells) - set(known)):
        raise CircuitError(f"unknown cells: {', '.join(sorted(unknown))}")
    done = []
    for array in arrays:
        if cells and array.name not in cells:
            continue
        started = time.monotonic()
        placement = place(array)
        netlist.write(placement.array, out / "netlists" / f"{array.name}.spice", spec_path)
        layout.write_array(placement, out / "gds" / f"{array.name}.gds", out / "lef" / f"{array.name}.lef")
        print(f"compiled {array.name}: {placement.rows} rows of {placement.columns} slots, "
              f"{len(placement.array.devices())} devices, {time.monotonic() - started:.1f} s", flush=True)
        done.append(array.name)
    return done


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="rotor-trim", description="Sizing and array compiler for the rotor-trim CCCTA.")
    commands = parser.add_subparsers(dest="command", required=True)
    compiler = commands.add_parser("compile", help="write netlists, GDS and LEF of the trim arrays")
    compiler.add_argument("--spec", default="specs/cccta.toml")
    compiler.add_argument("--out", default="build", type=Path)
    compiler.add_argument("cells", nargs="*", help="cells to compile (default: all)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "compile":
            compile_arrays(arguments.spec, arguments.out, arguments.cells or None)
    except CircuitError as error:
        print(f"rotor-trim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
