"""rotor-trim command line"""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from . import PROJECT, netlist
from .circuit import ARRAY_NAMES, CircuitError, arrays_from_spec, load_design, load_spec
from .placement import place

DEFAULT_SPEC = Path("specs") / "cccta.toml"
DEFAULT_DESIGN = Path("build") / "design.toml"


def default_spec() -> Path:
    path = PROJECT / DEFAULT_SPEC
    if not path.is_file():
        raise CircuitError(f"no default specification ({path} does not exist); give one with --spec")
    return path


def compile_arrays(spec_path: str | Path, design_path: str | Path, out: Path, cells: list[str] | None = None,
                   source: str | None = None) -> list[str]:
    """Write the netlist, GDS and LEF of every trim array from one placement each.

    Every array is checked and placed before the first file is written. The netlists name
    source, or else both paths, as what they were written from.
    """
    from . import layout

    spec = load_spec(spec_path)
    design = load_design(design_path)
    arrays = arrays_from_spec(spec, design)
    known = [array.name for array in arrays]
    if cells and (unknown := set(cells) - set(known)):
        raise CircuitError(f"unknown cells {', '.join(sorted(unknown))}; the cells are {', '.join(known)}")

    # Keep every array of the specification within reach of its tap ring
    reaches = {}
    for array in arrays:
        try:
            reaches[array.name] = layout.reach(array)
        except ValueError as error:
            raise CircuitError(f"[{ARRAY_NAMES[array.polarity]}] {error}") from None
    placements = [place(array, reach=reaches[array.name]) for array in arrays if not cells or array.name in cells]

    # Write the views
    done = []
    for placement in placements:
        started = time.monotonic()
        name = placement.array.name
        netlist.write(placement.array, out / "netlists" / f"{name}.spice", source or f"{spec_path} and {design_path}")
        layout.write_array(placement, out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef")
        print(f"compiled {name}: {placement.rows} rows of {placement.columns} slots, "
              f"{len(placement.array.devices())} devices, {time.monotonic() - started:.1f} s", flush=True)
        done.append(name)
    return done


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="rotor-trim", description="Sizing and array compiler for the rotor-trim CCCTA.")
    commands = parser.add_subparsers(dest="command", required=True)
    compiler = commands.add_parser("compile", help="write netlists, GDS and LEF of the trim arrays")
    compiler.add_argument("--spec", type=Path,
                          help=f"specification (default: {DEFAULT_SPEC} of the project that holds the package)")
    compiler.add_argument("--design", type=Path,
                          help=f"sized design that sets each array's base and reference units "
                               f"(default: {DEFAULT_DESIGN} of the project)")
    compiler.add_argument("--out", default="build", type=Path, help="output folder (default: build)")
    compiler.add_argument("cells", nargs="*", help="cells to compile (default: all)")
    tables = commands.add_parser("gmid", help="rebuild the gm/ID tables whose deck, generator, kit files or ngspice changed")
    tables.add_argument("--out", default=Path("build") / "gmid", type=Path, help="table folder (default: build/gmid)")
    tables.add_argument("--jobs", type=int, help="ngspice processes at a time (default: the cores this process may use)")
    tables.add_argument("--force", action="store_true", help="rebuild every table")
    headroom = commands.add_parser("headroom", help="print VGS and VDsat at the headroom corners from the gm/ID tables")
    headroom.add_argument("--tables", default=Path("build") / "gmid", type=Path, help="table folder (default: build/gmid)")
    sizer = commands.add_parser("size", help="size the CCCTA from its targets and write build/design.toml")
    sizer.add_argument("--spec", type=Path,
                       help=f"specification (default: {DEFAULT_SPEC} of the project that holds the package)")
    sizer.add_argument("--out", default=Path("build") / "design.toml", type=Path,
                       help="design file (default: build/design.toml)")
    sizer.add_argument("--tables", type=Path, help="gm/ID table folder (default: the project's build/gmid)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "compile":
            spec = arguments.spec or default_spec()
            design = arguments.design or PROJECT / DEFAULT_DESIGN
            names = (DEFAULT_SPEC.as_posix() if arguments.spec is None else str(arguments.spec),
                     DEFAULT_DESIGN.as_posix() if arguments.design is None else str(arguments.design))
            compile_arrays(spec, design, arguments.out, arguments.cells or None, " and ".join(names))
        elif arguments.command == "gmid":
            from .gmid import sweep
            if arguments.jobs is not None and arguments.jobs < 1:
                raise CircuitError(f"--jobs must be 1 or more, not {arguments.jobs}")
            try:
                sweep.build_all(arguments.out, arguments.jobs, arguments.force)
            except sweep.SweepError as error:
                print(f"rotor-trim: {error}", file=sys.stderr)
                return 1
        elif arguments.command == "headroom":
            from .gmid import headroom, table
            try:
                print(headroom.document(arguments.tables), end="")
            except table.TableError as error:
                print(f"rotor-trim: {error}", file=sys.stderr)
                return 2
        elif arguments.command == "size":
            from . import sizing
            named = arguments.spec or PROJECT / DEFAULT_SPEC
            partial = arguments.out.with_suffix(".partial")
            if named.resolve() in (arguments.out.resolve(), partial.resolve()):
                raise CircuitError(f"--out {arguments.out} would overwrite the specification; name another design file")

            # Refuse to remove a file that is not a design, in case --out is mistyped
            if arguments.out.is_file():
                with arguments.out.open(errors="replace") as text:
                    first = text.readline()
                if not first.startswith("# rotor-trim design"):
                    raise CircuitError(f"--out {arguments.out} is not a rotor-trim design, so it is left in place; "
                                       "name a design file")

            # Remove the last design before sizing, so that a refusal leaves none to be checked
            for path in (arguments.out, partial):
                if path.exists() or path.is_symlink():
                    path.unlink()
                    print(f"removed {path}", flush=True)
            spec = arguments.spec or default_spec()
            try:
                design = sizing.size(spec, arguments.tables, log=lambda line: print(line, flush=True),
                                     runs=arguments.out.parent / "compensation")
            except sizing.SizingError as error:
                print(f"rotor-trim: {error}", file=sys.stderr)
                return 2
            print(sizing.summary(design), end="")
            source = DEFAULT_SPEC.as_posix() if arguments.spec is None else str(arguments.spec)
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            partial.write_text(sizing.design_toml(design, source))
            partial.replace(arguments.out)
            print(f"wrote {arguments.out}")
    except CircuitError as error:
        print(f"rotor-trim: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"rotor-trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
