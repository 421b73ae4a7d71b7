"""Code step and DNL of the trim arrays over mismatch samples"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from rotor_trim import dac  # noqa: E402
from rotor_trim.circuit import CircuitError, load_design, load_spec  # noqa: E402
from rotor_trim.netlist import subcircuit  # noqa: E402
from rotor_trim.placement import place  # noqa: E402

if not os.environ.get("PDK_ROOT"):
    sys.exit("PDK_ROOT is not set, so the sky130A models can't be found")
LIBRARY = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
DEFAULT_SPEC = ROOT / "specs/cccta.toml"
DEFAULT_DESIGN = ROOT / "build/design.toml"


class StudyError(Exception):
    pass


class Bench:
    """Both arrays of one specification and design at their own bench points."""

    def __init__(self, spec_path: Path, design_path: Path, folder: Path):
        try:
            spec = load_spec(spec_path)
            design = load_design(design_path)
        except CircuitError as error:
            raise StudyError(str(error)) from None
        source = f"{spec_path} and {design_path}"
        try:
            arrays = dac.bench_arrays(spec, design)
            self.bench = dac.deck(spec, design, source)
        except (CircuitError, ValueError) as error:
            raise StudyError(f"{source}: {error}") from None
        sink, source_array = arrays["n"], arrays["p"]
        self.sink, self.sink_unit_ua, self.sink_output_v = sink.array, sink.unit_ua, sink.output_v
        self.source, self.source_unit_ua, self.source_output_v = source_array.array, source_array.unit_ua, source_array.output_v
        self.bits = self.sink.bits
        self.codes = 2**self.bits
        self.sink_reference_ua = sink.reference_ua
        self.source_reference_ua = source_array.reference_ua

        # Write the placed arrays, dummies included
        folder.mkdir(parents=True, exist_ok=True)
        self.files = []
        for array in (self.sink, self.source):
            text = subcircuit(place(array).array, source)
            path = folder / f"{array.name}.spice"
            path.write_text(text)
            self.files.append(path)

            # The default spec and design must reproduce the committed netlists, or the study simulates something else
            if spec_path.resolve() == DEFAULT_SPEC.resolve() and design_path.resolve() == DEFAULT_DESIGN.resolve():
                committed = ROOT / "netlists" / f"{array.name}.spice"
                if not committed.is_file() or text.split("\n", 1)[1] != committed.read_text().split("\n", 1)[1]:
                    raise StudyError(f"{array.name} as placed from {source} differs from {committed} below its "
                                     f"first line, so rebuild the netlists with make before you run this study")

    def simulate(self, folder: Path, section: str, temp: int, seed: int) -> np.ndarray:
        """Delivered current of each array at every code, in uA, from the dac bench deck of the spec."""
        path = folder / f"{section}_{temp}_seed{seed}.sp"
        path.write_text(dac.standalone(self.bench, LIBRARY, section, [file.name for file in self.files], temp, seed))
        try:
            run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise StudyError(f"{path.name}: ngspice took longer than 600 s") from None
        try:
            if run.returncode:
                raise dac.DacError(f"ngspice exited with {run.returncode}")
            return np.array(dac.read_sweep(run.stdout, self.codes)).T
        except dac.DacError as error:
            raise StudyError(f"{path.name}: {error}: {run.stdout[-800:]}{run.stderr[-800:]}") from None


def figures(currents: np.ndarray) -> dict:
    """Least step and worst DNL over the samples, as the dac bench defines them, and the spread of the middle step."""
    codes = currents.shape[1]
    each = [dac.figures(list(map(float, sample))) for sample in currents]
    lsb = np.diff(currents, axis=1) / np.abs(currents[:, -1] - currents[:, 0])[:, None] * (codes - 1)
    return {"min_step": min(found["min_step_{}_lsb"] for found in each),
            "dnl": max(found["dnl_{}_lsb"] for found in each),
            "msb_sigma": float(lsb[:, codes // 2 - 1].std(ddof=1)), "code_mid": float(currents[:, codes // 2].mean())}


def sweep(bench: Bench, folder: Path, temp: int, samples: int, jobs: int) -> np.ndarray:
    """Every code of both arrays in seeds 1 to samples, stopping the queue at the first failed run."""
    with ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(bench.simulate, folder, "tt_mm", temp, seed) for seed in range(1, samples + 1)]
        try:
            return np.array([future.result() for future in futures])
        except StudyError:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=DEFAULT_SPEC,
                        help=f"specification (default: {DEFAULT_SPEC.relative_to(ROOT)} of the project)")
    parser.add_argument("--design", type=Path, default=DEFAULT_DESIGN,
                        help=f"sized design (default: {DEFAULT_DESIGN.relative_to(ROOT)} of the project)")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--temps", type=int, nargs="+", default=[27, -40])
    arguments = parser.parse_args()
    spec_path = arguments.spec.resolve()
    folder = ROOT / "build/studies/trim_mismatch" / spec_path.stem

    try:
        bench = Bench(spec_path, arguments.design.resolve(), folder)

        # Operating point
        print(f"spec: {spec_path}")
        print(f"{bench.sink.name}: unit {bench.sink_unit_ua:g} uA, reference {bench.sink.reference_units} x "
              f"{bench.sink_unit_ua:g} = {bench.sink_reference_ua:.6g} uA into IBIAS, "
              f"IOUT at {bench.sink_output_v:g} V")
        print(f"{bench.source.name}: unit {bench.source_unit_ua:g} uA, reference {bench.source.reference_units} x "
              f"{bench.source_unit_ua:g} = {bench.source_reference_ua:.6g} uA out of IBIAS, "
              f"IOUT at {bench.source_output_v:g} V")
        print()

        middle = bench.codes // 2
        print(f"| array | temp | samples | code {middle} (uA) | least step (LSB) | worst DNL (LSB) | "
              f"sigma of the {middle - 1} to {middle} step (LSB) |")
        print("|---|---|---|---|---|---|---|", flush=True)
        for temp in arguments.temps:
            print(f"simulating {arguments.samples} samples at {temp} C in {folder}", file=sys.stderr, flush=True)
            data = sweep(bench, folder, temp, arguments.samples, arguments.jobs)
            for index, name in enumerate((bench.sink.name, bench.source.name)):
                found = figures(data[:, :, index])
                print(f"| {name} | {temp} C | {len(data)} | {found['code_mid']:.2f} | {found['min_step']:.3f} | "
                      f"{found['dnl']:.3f} | {found['msb_sigma']:.3f} |", flush=True)
    except StudyError as error:
        sys.exit(f"trim_mismatch: {error}")


if __name__ == "__main__":
    main()
