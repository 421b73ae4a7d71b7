"""Trim array circuit data"""

import sys
from pathlib import Path

import pytest

from rotor_trim.circuit import CircuitError, UnitSize, arrays_from_spec, base_for, check_target, load_spec, trim_array

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import spec_cases  # noqa: E402

SPEC = ROOT / "specs" / "cccta.toml"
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
    arrays = arrays_from_spec(load_spec(SPEC))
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
    with pytest.raises(CircuitError, match=r"no \[trim_ib\] table"):
        arrays_from_spec({"target": target,
                          "trim_ia": {"polarity": "n", "mirror_w": 1, "mirror_l": 2, "switch_w": 1, "switch_l": 0.15}})
    with pytest.raises(CircuitError, match="unknown keys: mirror_width"):
        arrays_from_spec({"target": target, "trim_ia": {"polarity": "n", "mirror_width": 1}, "trim_ib": {}})
    with pytest.raises(CircuitError, match="lacks switch_l"):
        arrays_from_spec({"target": target, "trim_ia": {"polarity": "n", "mirror_w": 1, "mirror_l": 2, "switch_w": 1},
                          "trim_ib": {}})


def test_base_fraction():
    assert [base_for(bits, 1.0) for bits in range(1, 6)] == [2, 4, 8, 16, 32]
    assert [base_for(bits, 0.625) for bits in range(1, 6)] == [2, 2, 6, 10, 20]
    assert base_for(5, 0.25) == 8 and base_for(5, 4) == 128
    for fraction in (0.249, 4.01, True, "0.5", None):
        print(f"base_fraction = {fraction!r}")
        with pytest.raises(CircuitError, match="base_fraction"):
            base_for(5, fraction)


def test_default_spec_bases():
    arrays = {array.name: array for array in arrays_from_spec(load_spec(SPEC))}
    assert arrays["trim_ia_b5"].base_units == 32
    assert arrays["trim_ib_b5"].base_units == 20


@pytest.mark.parametrize("name, edits, words", spec_cases.PAST, ids=[case[0] for case in spec_cases.PAST])
def test_spec_past_limit(name, edits, words):
    print(f"{name}: {edits}")
    with pytest.raises(CircuitError, match=words) as refused:
        arrays_from_spec(spec_cases.edited(edits))
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("name, edits, cells", spec_cases.INSIDE, ids=[case[0] for case in spec_cases.INSIDE])
def test_spec_inside_limit(name, edits, cells):
    print(f"{name}: {edits}")
    arrays = arrays_from_spec(spec_cases.edited(edits))
    assert len(arrays) == 10

    # Check that each edited size reaches the arrays of its table
    for where, value in edits.items():
        table, _, key = where.partition(".")
        if table.startswith("trim_") and key in UnitSize.__dataclass_fields__:
            assert {getattr(array.size, key) for array in arrays if array.name.startswith(table)} == {value}


def test_source_cap_default():
    target = check_target(spec_cases.edited({"target.source_cap_pf": spec_cases.DELETE}))
    print(f"source_cap_pf without the key: {target['source_cap_pf']} pF")
    assert target["source_cap_pf"] == 2.0
    given = check_target(spec_cases.edited({"target.source_cap_pf": 5.5}))
    print(f"source_cap_pf given as 5.5: {given['source_cap_pf']} pF")
    assert given["source_cap_pf"] == 5.5
