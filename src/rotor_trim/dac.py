"""Code step and DNL of the trim arrays"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import PROJECT
from .circuit import CircuitError, TrimArray, arrays_from_spec, bench_point, check_target, load_design, load_spec

DEFAULT_SPEC = Path("specs") / "cccta.toml"
DEFAULT_DESIGN = Path("build") / "design.toml"
DEFAULT_SOURCE = f"{DEFAULT_SPEC.as_posix()} and {DEFAULT_DESIGN.as_posix()}"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HEADER = re.compile(r"^Index\s+dac_code\s+dac_ia\s+dac_ib\s*$")
ROW = re.compile(rf"^(\d+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")


class DacError(Exception):
    pass


@dataclass(frozen=True)
class BenchArray:
    array: TrimArray
    reference_ua: float
    output_v: float

    @property
    def unit_ua(self) -> float:
        return self.reference_ua / self.array.reference_units


def bench_arrays(spec: dict, design: dict) -> dict[str, BenchArray]:
    """The block's two arrays at the trim width of [target], with the design's reference and pin voltage."""
    bits = check_target(spec)["bits"]
    found = {}
    for array in arrays_from_spec(spec, design):
        if array.bits == bits:
            found[array.polarity] = BenchArray(array, *bench_point(design, array.polarity))
    return found


def deck(spec: dict, design: dict, source: str = DEFAULT_SOURCE) -> str:
    """The dac bench: one operating point per code of both arrays, in one ngspice run."""
    arrays = bench_arrays(spec, design)
    ia, ib = arrays["n"], arrays["p"]
    nfet, pfet = ia.array, ib.array
    bits = nfet.bits
    ports = " ".join(f"B{bit}" for bit in range(bits))
    lines = [
        f"* dac bench: code sweep of {nfet.name} and {pfet.name}",
        f"* written by rotor_trim.dac from {source}; rebuild with make, do not edit",
        ".param vdd=1.8",
        ".csparam vhigh={vdd}",
        "",
        "* Supplies",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* References: sourced into the nfet array's IBIAS, pulled out of the pfet array's",
        f"IREFA VDD IBA {_micro(ia.reference_ua)}",
        f"IREFB IBB VSS {_micro(ib.reference_ua)}",
        "",
        "* Outputs held at the block's pin voltages",
        f"VOUTA OUTA 0 {ia.output_v:g}",
        f"VOUTB OUTB 0 {ib.output_v:g}",
        "",
        "* Trim bits, shared by both arrays",
        *[f"VB{bit} B{bit} 0 0" for bit in range(bits)],
        "",
        f"XIA VDD VSS IBA OUTA {ports} {nfet.name}",
        f"XIB VDD VSS IBB OUTB {ports} {pfet.name}",
        "",
        "* KLU solves the extracted arrays about three times as fast as the default solver, to the same currents",
        ".options klu",
        "",
        ".control",
        "set numdgt=10",
        "set num_threads=1",
        f"let codes = {2**bits}",
        "let dac_code = vector(codes)",
        "let dac_ia = vector(codes) * 0",
        "let dac_ib = vector(codes) * 0",
        "let code = 0",
        "while code < codes",
    ]

    # Set each bit of the code, then take the delivered currents
    for bit in range(bits):
        lines += [f"  let level = vhigh * (floor(code / {2**bit}) % 2)", f"  alter VB{bit} dc = $&level"]
    lines += [
        "  op",
        "  let dac_ia[code] = -i(VOUTA)",
        "  let dac_ib[code] = i(VOUTB)",
        "  let code = code + 1",
        "end",
        "print dac_code dac_ia dac_ib",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _micro(amps_ua: float) -> str:
    return f"{amps_ua:.6g}u"


def standalone(bench: str, library: Path, section: str, netlists: list[Path], temp: float,
               seed: int | None = None) -> str:
    """The bench as a deck of its own, with the models, cells, temperature and seed that signoff supplies."""
    title = f"* dac bench, {section} {temp:g} C" + (f", seed {seed}" if seed is not None else "")
    lines = [title, f".lib {library} {section}", *[f".include {path}" for path in netlists], f".temp {temp:g}"]
    lines += [f".option seed={seed}"] * (seed is not None)
    return "\n".join(lines) + "\n" + bench.split("\n", 1)[1]


def read_sweep(text: str, codes: int) -> tuple[list[float], list[float]]:
    """Delivered currents of both arrays in uA, by code, from the table that the deck prints."""
    lines = text.split("\n")
    headers = [index for index, line in enumerate(lines) if HEADER.match(line.strip())]
    if not headers:
        raise DacError("the run printed no code table (Index dac_code dac_ia dac_ib)")
    if len(headers) > 1:
        raise DacError(f"the run printed {len(headers)} code tables, not one")

    # Rows follow the header and its rule, until the first line that is no row
    found = []
    for line in lines[headers[0] + 1:]:
        line = line.strip()
        if not found and set(line) <= {"-"} and line:
            continue
        if not line or not line[0].isdigit():
            break
        match = ROW.match(line)
        if not match:
            raise DacError(f"unparsed line in the code table: {line!r}")
        index, code, sink, source = int(match[1]), float(match[2]), float(match[3]), float(match[4])
        if index != len(found) or code != index:
            raise DacError(f"the code table holds {line!r} where code {len(found)} belongs")
        found.append((sink * 1e6, source * 1e6))
    if len(found) != codes:
        raise DacError(f"the code table holds {len(found)} of {codes} codes")
    for code, pair in enumerate(found):
        if not all(map(math.isfinite, pair)):
            raise DacError(f"code {code} has a current that is not a number")
    return [pair[0] for pair in found], [pair[1] for pair in found]


def figures(currents: list[float]) -> dict[str, float]:
    """Least step and DNL in LSB, and the currents, by name with {} for the array's letter.

    The LSB is the magnitude of the mean step, and each step keeps its sign, so an array that
    works backwards reads negative.
    """
    if len(currents) < 2:
        raise DacError(f"a step needs two codes or more, not {len(currents)}")
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in currents):
        raise DacError("every current must be a finite number")
    steps = [after - before for before, after in zip(currents, currents[1:])]
    lsb = abs(currents[-1] - currents[0]) / len(steps)
    if lsb == 0:
        raise DacError("the first and last codes deliver the same current, so there is no LSB")
    if currents[0] == 0:
        raise DacError("code 0 delivers no current, so the span is undefined")
    top, middle = len(currents) - 1, len(currents) // 2
    codes = dict.fromkeys((0, middle, top))
    return {
        "min_step_{}_lsb": min(steps) / lsb,
        "dnl_{}_lsb": max(abs(step / lsb - 1) for step in steps),
        **{f"code{code}_{{}}_ua": currents[code] for code in codes},
        "span_{}": currents[top] / currents[0],
    }


def report(text: str, codes: int) -> list[str]:
    """Lines 'name = value' of both arrays, a for the IA array and b for the IB array."""
    lines = []
    for letter, currents in zip("ab", read_sweep(text, codes)):
        lines += [f"{name.format(letter)} = {value:.6g}" for name, value in figures(currents).items()]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m rotor_trim.dac",
                                     description="Write the dac bench, or print its figures from a run's log.")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("deck", help="write the dac bench deck")
    writer.add_argument("--spec", type=Path, help=f"specification (default: {DEFAULT_SPEC} of the project)")
    writer.add_argument("--design", type=Path,
                        help=f"sized design that sets the references and pin voltages (default: {DEFAULT_DESIGN} of the project)")
    writer.add_argument("--out", type=Path, required=True, help="deck to write")
    reader = commands.add_parser("figures", help="print least step, DNL and currents from a run's log")
    reader.add_argument("log", type=Path, help="ngspice output of the dac bench")
    reader.add_argument("--spec", type=Path, help=f"specification (default: {DEFAULT_SPEC} of the project)")
    arguments = parser.parse_args(argv)

    spec_path = arguments.spec or PROJECT / DEFAULT_SPEC
    try:
        spec = load_spec(spec_path)
        if arguments.command == "deck":
            design = load_design(arguments.design or PROJECT / DEFAULT_DESIGN)
            names = (DEFAULT_SPEC.as_posix() if arguments.spec is None else str(arguments.spec),
                     DEFAULT_DESIGN.as_posix() if arguments.design is None else str(arguments.design))
            text = deck(spec, design, " and ".join(names))
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text(text)
            print(f"wrote {arguments.out}")
            return 0
        if not arguments.log.is_file():
            raise DacError(f"no run log at {arguments.log}")
        codes = 2 ** check_target(spec)["bits"]
        print("\n".join(report(arguments.log.read_text(errors="replace"), codes)))
    except (CircuitError, DacError) as error:
        print(f"dac: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
