"""Trim array circuit data"""

import sys
from pathlib import Path

import pytest

from rotor_trim.circuit import (CircuitError, UnitSize, arrays_from_spec, base_for, check_target, load_design,
                                load_spec, trim_array)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import design_cases  # noqa: E402
import spec_cases  # noqa: E402

SPEC = ROOT / "specs" / "cccta.toml"
DESIGN = design_cases.DEFAULT
SIZE = UnitSize(mirror_w=1.0, mirror_l=2.0, switch_w=1.0, switch_l=0.15)


@pytest.mark.parametrize("polarity", ["n", "p"])
@pytest.mark.parametrize("bits", [1, 2, 3, 4, 5])
def test_units_per_bit(polarity, bits):
    array = trim_array(polarity, bits, SIZE)
    print(f"{array.name}: {len(array.units)} units")
    for bit in range(bits):
        assert len(array.bit_units(bit)) == 2**bit
    assert len(array.group("base")) == 2**bits
    assert len(array.group("ref")) == 4
    assert array.ports == ("VDD", "VSS", "IBIAS", "IOUT") + tuple(f"B{bit}" for bit in range(bits))


def test_code_range():
    array = trim_array("n", 5, SIZE)
    assert array.output_units(0) == 32
    assert array.output_units(31) == 63
    for code in (-1, 32):
        with pytest.raises(CircuitError, match="outside 0..31"):
            array.output_units(code)


def test_nets_of_nfet_units():
    array = trim_array("n", 2, SIZE)
    reference = array.group("ref")[0]
    assert reference.switch.drain == "IBIAS" and reference.mirror.gate == "IBIAS"
    assert reference.switch.gate == "VDD"
    assert array.group("base")[0].switch.gate == "VDD"
    assert array.bit_units(1)[0].switch.gate == "B1"
    assert {device.bulk for device in array.devices()} == {"VSS"}
    assert not array.inverters


def test_pfet_bits_are_inverted():
    array = trim_array("p", 3, SIZE)
    assert array.group("base")[0].switch.gate == "VSS"
    assert [inverter.bit for inverter in array.inverters] == [0, 1, 2]
    for inverter in array.inverters:
        assert inverter.nfet.gate == inverter.pfet.gate == f"B{inverter.bit}"
        assert inverter.nfet.drain == inverter.pfet.drain == f"B{inverter.bit}_N"
    assert array.bit_units(2)[0].switch.gate == "B2_N"


@pytest.mark.parametrize("bits", [0, 6, 2.5, "3", True])
def test_bad_bits(bits):
    print(f"bits = {bits!r}")
    with pytest.raises(CircuitError, match="bits"):
        trim_array("n", bits, SIZE)


@pytest.mark.parametrize("polarity", ["x", "N", "", None, "nokit"])
def test_bad_polarity(polarity):
    with pytest.raises(CircuitError, match="polarity must be 'n' or 'p'"):
        trim_array(polarity, 3, SIZE)


def test_bad_sizes():
    with pytest.raises(CircuitError, match="mirror_l"):
        trim_array("n", 3, UnitSize(1.0, 0.149, 1.0, 0.15))
    with pytest.raises(CircuitError, match="switch_w"):
        trim_array("n", 3, UnitSize(1.0, 2.0, 0.41, 0.15))
    with pytest.raises(CircuitError, match="share one diffusion"):
        trim_array("n", 3, UnitSize(1.0, 2.0, 2.0, 0.15))
    trim_array("n", 3, UnitSize(0.42, 0.15, 0.42, 0.15))


def test_odd_groups_refused():
    with pytest.raises(CircuitError, match="reference_units must be even"):
        trim_array("n", 3, SIZE, reference_units=3)
    with pytest.raises(CircuitError, match="base_units must be even"):
        trim_array("n", 3, SIZE, base_units=7)


def test_default_spec():
    arrays = arrays_from_spec(load_spec(SPEC), load_design(DESIGN))
    names = [array.name for array in arrays]
    print(names)
    assert names == [f"trim_i{kind}_b{bits}" for kind in "ab" for bits in range(1, 6)]


def test_missing_and_garbled_spec(tmp_path):
    with pytest.raises(CircuitError, match="no such specification"):
        load_spec(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[trim_ia\npolarity = n\n")
    with pytest.raises(CircuitError, match="not valid TOML"):
        load_spec(garbled)
    binary = tmp_path / "binary.toml"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(CircuitError, match="not valid TOML"):
        load_spec(binary)
    with pytest.raises(CircuitError, match="no such specification"):
        load_spec(tmp_path)
    target = load_spec(SPEC)["target"]
    design = load_design(DESIGN)
    with pytest.raises(CircuitError, match=r"no \[trim_ib\] table"):
        arrays_from_spec({"target": target,
                          "trim_ia": {"polarity": "n", "mirror_w": 1, "mirror_l": 2, "switch_w": 1, "switch_l": 0.15}},
                         design)
    with pytest.raises(CircuitError, match="unknown keys: mirror_width"):
        arrays_from_spec({"target": target, "trim_ia": {"polarity": "n", "mirror_width": 1}, "trim_ib": {}}, design)
    with pytest.raises(CircuitError, match="lacks switch_l"):
        arrays_from_spec({"target": target, "trim_ia": {"polarity": "n", "mirror_w": 1, "mirror_l": 2, "switch_w": 1},
                          "trim_ib": {}}, design)


def test_missing_and_garbled_design(tmp_path):
    with pytest.raises(CircuitError, match=r"no design at .*absent.toml; `make size` writes it"):
        load_design(tmp_path / "absent.toml")
    with pytest.raises(CircuitError, match="no design at"):
        load_design(tmp_path)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[trim.ia\nbase = 16\n")
    with pytest.raises(CircuitError, match="not a valid design"):
        load_design(garbled)
    binary = tmp_path / "binary.toml"
    binary.write_bytes(bytes(range(256)))
    with pytest.raises(CircuitError, match="not a valid design"):
        load_design(binary)


def test_base_from_design():
    # Scale the 5-bit base by 2^bits/32, to an even count of at least 2
    assert [base_for(bits, 16) for bits in range(1, 6)] == [2, 2, 4, 8, 16]
    assert [base_for(bits, 14) for bits in range(1, 6)] == [2, 2, 4, 8, 14]
    assert [base_for(bits, 20) for bits in range(1, 6)] == [2, 2, 6, 10, 20]
    assert [base_for(bits, 32) for bits in range(1, 6)] == [2, 4, 8, 16, 32]
    assert base_for(1, 2) == 2 and base_for(5, 256) == 256
    assert [base_for(bits, 8, sized_bits=3) for bits in range(1, 6)] == [2, 4, 8, 16, 32]
    for base in (15, 0, 258, 16.0, True, "16", None):
        print(f"base = {base!r}")
        with pytest.raises(CircuitError, match="base must"):
            base_for(5, base)


def test_one_bit_base():
    # A base of 16 scales to one unit at 1 bit, which rounds up to the least even count
    arrays = {array.name: array for array in arrays_from_spec(load_spec(SPEC), load_design(DESIGN))}
    for name in ("trim_ia_b1", "trim_ib_b1"):
        print(f"{name}: {arrays[name].base_units} base units")
        assert arrays[name].base_units == 2
        assert len(arrays[name].group("base")) == 2


def test_base_14_design():
    arrays = {array.name: array for array in arrays_from_spec(load_spec(SPEC), load_design(design_cases.BASE_14))}
    found = {name: array.base_units for name, array in arrays.items()}
    print(found)
    for kind in ("ia", "ib"):
        assert [found[f"trim_{kind}_b{bits}"] for bits in range(1, 6)] == [2, 2, 4, 8, 14]
        assert len(arrays[f"trim_{kind}_b5"].group("base")) == 14
        assert arrays[f"trim_{kind}_b5"].output_units(0) == 14


@pytest.mark.parametrize("name, edits, ia, ib", design_cases.INSIDE, ids=[case[0] for case in design_cases.INSIDE])
def test_design_bases(name, edits, ia, ib):
    arrays = {array.name: array for array in arrays_from_spec(load_spec(SPEC), design_cases.edited(edits))}
    found = [[arrays[f"trim_{kind}_b{bits}"].base_units for bits in range(1, 6)] for kind in ("ia", "ib")]
    print(f"{name}: IA {found[0]}, IB {found[1]}")
    assert found == [ia, ib]
    assert {array.reference_units for array in arrays.values()} == {4}


def test_design_reference_units():
    # The design's count wins over the specification's, which only the sizing reads
    design = design_cases.edited({"trim.ia.reference_units": 8, "trim.ib.reference_units": 2})
    arrays = arrays_from_spec(load_spec(SPEC), design)
    found = {array.name: array.reference_units for array in arrays}
    print(found)
    assert {found[f"trim_ia_b{bits}"] for bits in range(1, 6)} == {8}
    assert {found[f"trim_ib_b{bits}"] for bits in range(1, 6)} == {2}
    assert len(next(array for array in arrays if array.name == "trim_ia_b5").group("ref")) == 8


@pytest.mark.parametrize("name, edits, words", design_cases.PAST, ids=[case[0] for case in design_cases.PAST])
def test_design_refused(name, edits, words):
    with pytest.raises(CircuitError, match=words) as refused:
        arrays_from_spec(load_spec(SPEC), design_cases.edited(edits))
    print(f"{name}: refused: {refused.value}")


def test_default_spec_bases():
    arrays = {array.name: array for array in arrays_from_spec(load_spec(SPEC), load_design(DESIGN))}
    assert arrays["trim_ia_b5"].base_units == 16
    assert arrays["trim_ib_b5"].base_units == 16


@pytest.mark.parametrize("name, edits, words", spec_cases.PAST, ids=[case[0] for case in spec_cases.PAST])
def test_spec_past_limit(name, edits, words):
    print(f"{name}: {edits}")
    with pytest.raises(CircuitError, match=words) as refused:
        arrays_from_spec(spec_cases.edited(edits), load_design(DESIGN))
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("name, edits, design_edits, cells", spec_cases.INSIDE,
                         ids=[case[0] for case in spec_cases.INSIDE])
def test_spec_inside_limit(name, edits, design_edits, cells):
    print(f"{name}: {edits} {design_edits}")
    arrays = arrays_from_spec(spec_cases.edited(edits), design_cases.edited(design_edits))
    assert len(arrays) == 10

    # Check that each edited size reaches the arrays of its table
    for where, value in edits.items():
        table, _, key = where.partition(".")
        if table.startswith("trim_") and key in UnitSize.__dataclass_fields__:
            assert {getattr(array.size, key) for array in arrays if array.name.startswith(table)} == {value}


def test_ibias_default():
    target = check_target(spec_cases.edited({"target.ibias_ua": spec_cases.DELETE}))
    print(f"ibias_ua without the key: {target['ibias_ua']} uA")
    assert target["ibias_ua"] == 1.0
    assert check_target(load_spec(SPEC))["ibias_ua"] == 1.0
    assert check_target(spec_cases.edited({"target.ibias_ua": 2.5}))["ibias_ua"] == 2.5


def test_source_cap_default():
    target = check_target(spec_cases.edited({"target.source_cap_pf": spec_cases.DELETE}))
    print(f"source_cap_pf without the key: {target['source_cap_pf']} pF")
    assert target["source_cap_pf"] == 2.0
    given = check_target(spec_cases.edited({"target.source_cap_pf": 5.5}))
    print(f"source_cap_pf given as 5.5: {given['source_cap_pf']} pF")
    assert given["source_cap_pf"] == 5.5
