"""Trim array netlists"""

import re

import pytest

from rotor_trim.circuit import UnitSize, trim_array
from rotor_trim.netlist import subcircuit
from rotor_trim.placement import place

SIZE = UnitSize(mirror_w=1.0, mirror_l=2.0, switch_w=1.0, switch_l=0.15)


@pytest.mark.parametrize("polarity,bits", [("n", 1), ("n", 5), ("p", 1), ("p", 5)])
def test_subcircuit(polarity, bits):
    array = place(trim_array(polarity, bits, SIZE)).array
    text = subcircuit(array)
    print(text.splitlines()[1])
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == len(array.devices())
    assert f".subckt {array.name} VDD VSS IBIAS IOUT " + " ".join(f"B{bit}" for bit in range(bits)) in text
    assert f".ends {array.name}" in text
    assert not re.search(r"\bm\s*=", text, re.IGNORECASE)
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))
    models = {line.split()[5] for line in lines}
    expected = {"sky130_fd_pr__nfet_01v8"} if polarity == "n" else {"sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"}
    assert models == expected


def test_device_line():
    array = trim_array("n", 1, SIZE)
    line = subcircuit(array).splitlines()[2]
    assert line == "Xref0_mirror ref0_mid IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2"
