"""Code sweep of the extracted 3-bit arrays"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "tests")]

from rotor_trim.circuit import arrays_from_spec, load_design, load_spec  # noqa: E402
from rotor_trim.netlist import subcircuit  # noqa: E402
from rotor_trim.placement import place  # noqa: E402
from test_array_direction import deck  # noqa: E402


def main() -> None:
    folder = ROOT / "build/studies/extracted_codes"
    folder.mkdir(parents=True, exist_ok=True)
    every = arrays_from_spec(load_spec(ROOT / "specs/cccta.toml"), load_design(ROOT / "build/design.toml"))
    arrays = [place(array).array for array in every if array.bits == 3]

    # Extract with signoff's own Magic run
    print("extracting " + " ".join(array.name for array in arrays), flush=True)
    subprocess.run(["signoff", "extract", "signoff/cccta.toml", *(array.name for array in arrays)], cwd=ROOT, check=True)

    # Sweep every code on the extracted netlist in place of the schematic
    for array in arrays:
        extracted = (ROOT / "build/extracted" / f"{array.name}.spice").read_text()
        path = folder / f"{array.name}.sp"
        path.write_text(deck(array).replace(subcircuit(array), extracted))
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=600)
        found = re.findall(r"^i\(vout\)\s*=\s*(\S+)", run.stdout, re.MULTILINE | re.IGNORECASE)
        if run.returncode or len(found) != 2**array.bits:
            sys.exit(f"{array.name}: the sweep did not finish: {run.stdout[-1000:]}")
        sign = -1 if array.polarity == "n" else 1
        print(f"{array.name}: " + " ".join(f"{sign * float(value) * 1e6:.3f}" for value in found) + " uA")


if __name__ == "__main__":
    main()
