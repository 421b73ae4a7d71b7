"""Trim code direction of both arrays, in ngspice"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rotor_trim.circuit import arrays_from_spec, load_design, load_spec
from rotor_trim.netlist import subcircuit
from rotor_trim.placement import place

ROOT = Path(__file__).resolve().parents[1]
REFERENCE_UA = 4.0
OUTPUT_V = 0.9


def library() -> Path:
    """The kit's combined model library under PDK_ROOT."""
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set, so the sky130A models can't be found")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    return path


def deck(array) -> str:
    """An op per code, printing the current that the array delivers at IOUT."""
    bits = array.bits
    sources = [f"VB{bit} B{bit} 0 0" for bit in range(bits)]
    if array.polarity == "n":
        reference = f"IREF VDD IBIAS {REFERENCE_UA}u"
    else:
        reference = f"IREF IBIAS 0 {REFERENCE_UA}u"
    ports = " ".join(array.ports)
    lines = [f"* {array.name} code sweep", f".lib {library()} tt", subcircuit(array),
             "VDD VDD 0 1.8", "VSS VSS 0 0", reference, f"VOUT IOUT 0 {OUTPUT_V}", *sources,
             f"XDUT {ports} {array.name}", ".control", "set num_threads=1"]
    for code in range(2**bits):
        for bit in range(bits):
            lines.append(f"alter VB{bit} dc = {1.8 if code >> bit & 1 else 0}")
        lines += ["op", f"print {code} i(VOUT)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delivered(array, folder: Path) -> list[float]:
    """Current into IOUT for a sink, out of IOUT for a source, in uA, by code."""
    path = folder / f"{array.name}.sp"
    path.write_text(deck(array))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=folder)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = re.findall(r"^i\(vout\)\s*=\s*(\S+)", run.stdout, re.MULTILINE | re.IGNORECASE)
    assert len(found) == 2**array.bits, run.stdout[-2000:]

    # ngspice's i(VOUT) flows into IOUT's node through the source, so a sink reads negative
    sign = -1 if array.polarity == "n" else 1
    return [sign * float(value) * 1e6 for value in found]


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_code_raises_current(polarity, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    arrays = arrays_from_spec(load_spec(ROOT / "specs/cccta.toml"), load_design(ROOT / "tests/cases/design.toml"))
    array = place(next(array for array in arrays if array.polarity == polarity and array.bits == 3)).array
    currents = delivered(array, tmp_path)
    print(f"{array.name}: " + " ".join(f"{value:.3f}" for value in currents) + " uA")
    assert all(value > 0 for value in currents)
    steps = [after - before for before, after in zip(currents, currents[1:])]
    assert min(steps) > 0, f"a code step is not positive: {steps}"

    # Expect code 0 to be the base segment alone, each unit carrying IBIAS over the reference count
    expected = array.base_units * REFERENCE_UA / array.reference_units
    print(f"code 0: {currents[0]:.3f} uA, {expected:.3f} uA expected from the unit count")
    assert currents[0] == pytest.approx(expected, rel=0.05)

    # Code 7 adds seven LSB units
    unit = currents[0] / array.base_units
    assert currents[-1] / unit == pytest.approx(array.base_units + 7, rel=0.05)


def test_kit_must_be_named(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    print("PDK_ROOT unset")
    with pytest.raises(RuntimeError, match="PDK_ROOT is not set"):
        library()

    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    print(f"PDK_ROOT at {tmp_path / 'nokit'}")
    with pytest.raises(RuntimeError, match="is missing"):
        library()
