"""Trim pin study: compliance, parsing and run failures"""

import importlib.util
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import trim_pins_cases as cases  # noqa: E402

SPEC = importlib.util.spec_from_file_location("trim_pins", ROOT / "doc/studies/trim_pins.py")
pins = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pins)

GRID = np.round(np.arange(0, 181) * 0.01, 10)


def shaped(low_slope: float = 0.0, high_slope: float = 0.0, knee_low: float = 0.5, knee_high: float = 1.3):
    """100 uA flat between the knees, changing by the given fraction a volt beyond them."""
    return 100 * (1 + low_slope * np.maximum(0, knee_low - GRID) + high_slope * np.maximum(0, GRID - knee_high))


def show(found):
    print(f"low {found.low:.4f} V (rail {found.low_at_rail}), high {found.high:.4f} V (rail {found.high_at_rail})")


# Compliance edges
def test_both_edges_cross():
    found = pins.compliance(GRID, shaped(-0.2, -0.3))
    show(found)
    assert found.reference == pytest.approx(100)
    assert found.low == pytest.approx(0.45, abs=1e-9)
    assert found.high == pytest.approx(1.3 + 1 / 30, abs=1e-9)
    assert not found.low_at_rail and not found.high_at_rail


@pytest.mark.parametrize("low_slope, high_slope", [(0.2, -0.3), (-0.2, 0.3)])
def test_edges_leave_through_either_bound(low_slope, high_slope):
    found = pins.compliance(GRID, shaped(low_slope, high_slope))
    show(found)
    assert found.low == pytest.approx(0.45, abs=1e-9)
    assert found.high == pytest.approx(1.3 + 1 / 30, abs=1e-9)


def test_only_the_high_edge_crosses():
    found = pins.compliance(GRID, shaped(0, -0.3))
    show(found)
    assert found.low == 0 and found.low_at_rail
    assert found.high == pytest.approx(1.3 + 1 / 30, abs=1e-9) and not found.high_at_rail


def test_only_the_low_edge_crosses():
    found = pins.compliance(GRID, shaped(-0.2, 0))
    show(found)
    assert found.low == pytest.approx(0.45, abs=1e-9) and not found.low_at_rail
    assert found.high == pytest.approx(1.8) and found.high_at_rail


def test_neither_edge_crosses():
    current = 100 * (1 + 0.004 * np.sin(GRID * 20))
    found = pins.compliance(GRID, current)
    show(found)
    assert found.low_at_rail and found.high_at_rail
    assert found.low == 0 and found.high == pytest.approx(1.8)


def test_dip_and_return_keeps_the_range_that_holds_the_reference():
    current = np.full(GRID.shape, 100.0)
    current[30] = 98
    current[150] = 102
    found = pins.compliance(GRID, current)
    show(found)
    assert found.low == pytest.approx(0.305, abs=1e-9) and not found.low_at_rail
    assert found.high == pytest.approx(1.495, abs=1e-9) and not found.high_at_rail


@pytest.mark.parametrize("value, inside", [(98.95, False), (99.05, True), (101.05, False), (100.95, True)])
def test_one_point_just_either_side_of_the_band(value, inside):
    current = np.full(GRID.shape, 100.0)
    current[20] = value
    found = pins.compliance(GRID, current)
    show(found)
    assert found.low_at_rail == inside
    if not inside:
        assert 0.20 < found.low < 0.21


def test_reference_between_grid_points():
    voltage = np.linspace(0, 1.8, 258)
    current = 50 + 10 * voltage
    found = pins.compliance(voltage, current)
    show(found)
    assert found.reference == pytest.approx(59)
    assert found.low == pytest.approx(0.9 - 0.059, abs=1e-9)
    assert found.high == pytest.approx(0.9 + 0.059, abs=1e-9)


def test_edge_next_to_the_reference():
    current = np.full(GRID.shape, 50.0)
    current[90] = 100
    found = pins.compliance(GRID, current)
    show(found)
    assert found.low == pytest.approx(0.9 - 0.01 / 50, abs=1e-9)
    assert found.high == pytest.approx(0.9 + 0.01 / 50, abs=1e-9)


@pytest.mark.parametrize("voltage", [GRID[:81], GRID[100:]], ids=["to 0.8 V", "from 1.0 V"])
def test_sweep_without_the_reference_fails(voltage):
    with pytest.raises(pins.StudyError, match="does not hold 0.9 V"):
        pins.compliance(voltage, np.full(voltage.shape, 100.0))


@pytest.mark.parametrize("voltage, current, words", [
    (GRID, np.where(GRID == 0.5, np.nan, 100.0), "not a finite number"),
    (GRID[::-1], np.full(GRID.shape, 100.0), "does not rise"),
    (GRID, np.full(180, 100.0), "two or more points"),
    ([0.9], [100.0], "two or more points"),
    (GRID, np.full(GRID.shape, -100.0), "not a delivered current"),
    (GRID, np.zeros(GRID.shape), "not a delivered current"),
], ids=["nan", "falling", "unequal lengths", "one point", "sink read as negative", "zero"])
def test_unusable_sweep_fails(voltage, current, words):
    with pytest.raises(pins.StudyError, match=words):
        pins.compliance(voltage, current)


# ngspice output
def test_pin_lines_are_read():
    found = pins.parse_pins(cases.PINS_GOOD)
    print(found)
    assert found[0][0] == (0.740911, -3.21806e-05)
    assert found[31][1] == (0.350758, 0.000203676)


@pytest.mark.parametrize("text, words", [
    (cases.PINS_NO_CODE_31, "no pin line for code"),
    (cases.PINS_SHORT_LINE, "garbled"),
    (cases.PINS_TEXT, "not a number"),
    (cases.PINS_NAN, "not a finite number"),
    ("", "no pin line for code"),
    (cases.PINS_GOOD + "PIN 31 0.74 -6.3E-05 0.35 0.0002\n", "repeated"),
], ids=["no code 31", "short line", "text", "nan", "empty", "repeated"])
def test_bad_pin_output_fails(text, words):
    with pytest.raises(pins.StudyError, match=words):
        pins.parse_pins(text)


def test_sweep_file_is_read():
    voltage, current = pins.read_sweep(cases.SWEEP_GOOD, 5, 1.8, "good")
    print(voltage, current)
    assert voltage[2] == 0.9 and current[2] == -6.33555779e-05


@pytest.mark.parametrize("text, words", [
    (cases.SWEEP_SHORT, "4 points where 5"),
    (cases.SWEEP_MISSING_VALUE, "garbled"),
    (cases.SWEEP_TEXT, "not a number"),
    (cases.SWEEP_WRONG_SPAN, "not 0 to 1.8 V"),
    ("", "0 points where 5"),
], ids=["short", "missing value", "text", "wrong span", "empty"])
def test_bad_sweep_file_fails(text, words):
    with pytest.raises(pins.StudyError, match=words):
        pins.read_sweep(text, 5, 1.8, "case")


def test_unit_line_is_read():
    ia, ib = pins.parse_unit(cases.UNIT_GOOD)
    print(ia, ib)
    assert ia["bias"] == 0.740911 and ia["gds"] == 3.64899e-08
    assert ib["bias"] == 0.350758


@pytest.mark.parametrize("text, words", [(cases.UNIT_SHORT_LINE, "garbled"), ("", "0 UNIT lines"),
                                         (cases.UNIT_GOOD * 2, "2 UNIT lines")])
def test_bad_unit_output_fails(text, words):
    with pytest.raises(pins.StudyError, match=words):
        pins.parse_unit(text)


# Runs that fail
def test_ngspice_error_stops_the_study(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = tmp_path / "bad.sp"
    path.write_text(cases.BAD_DECK)
    with pytest.raises(pins.StudyError, match="exited with"):
        pins.run_ngspice(path)


def test_non_zero_exit_stops_the_study(tmp_path):
    path = tmp_path / "any.sp"
    path.write_text("* any\n.end\n")
    with pytest.raises(pins.StudyError, match="exited with 1"):
        pins.run_ngspice(path, executable=shutil.which("false"))


def test_missing_simulator_stops_the_study(tmp_path):
    path = tmp_path / "any.sp"
    path.write_text("* any\n.end\n")
    with pytest.raises(pins.StudyError, match="not on PATH"):
        pins.run_ngspice(path, executable=str(tmp_path / "ngspice"))


# Kit, corners and sweep step
def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pins.StudyError, match="PDK_ROOT is not set"):
        pins.library()


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pins.StudyError, match="no model library"):
        pins.library("nokit")


def test_corners_of_the_specification_and_the_crossings():
    found = pins.corners()
    print([(corner.name, corner.process, corner.temp) for corner in found])
    assert [corner.name for corner in found if not corner.crossing] == ["tt", "ss", "ff", "tt_cold", "tt_hot"]
    assert {(corner.process, corner.temp) for corner in found if corner.crossing} == {
        ("ss", -40), ("ss", 125), ("ff", -40), ("ff", 125)}
    assert all(corner.vdd == 1.8 for corner in found)


def test_corner_without_temperature_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(cases.CORNERS_NO_TEMP)
    with pytest.raises(pins.StudyError, match="no readable corner table"):
        pins.corners(path)


@pytest.mark.parametrize("step, points", [(0.002, 901), (0.01, 181), (0.0101, None), (0.02, None), (0.007, None),
                                          (0, None)])
def test_sweep_step(step, points):
    if points is None:
        with pytest.raises(pins.StudyError, match="10 mV or finer"):
            pins.sweep_points(1.8, step)
    else:
        assert pins.sweep_points(1.8, step) == points


def test_deck_drives_both_pins_and_sweeps_both_outputs():
    corner = pins.Corner("ss_cold", "ss", -40, 1.8, True)
    text = pins.deck(corner, Path("/kit/models.lib"), 0.002)
    print(text)
    assert "set num_threads=1" in text
    assert ".lib /kit/models.lib ss" in text and ".temp -40" in text
    assert "IREF_ia VDD IBIAS_ia 4u" in text and "IREF_ib IBIAS_ib 0 16u" in text
    assert "dc VOUT_ia 0 1.8 0.002" in text and "dc VOUT_ib 0 1.8 0.002" in text
    assert " m=" not in text


# Worst corners and the edge estimate
def figures(ia_low: float, ib_high: float, ia_bias: float, ib_bias: float) -> dict:
    edges = {"trim_ia_b5": pins.Compliance(1.0, ia_low, 1.8, False, True),
             "trim_ib_b5": pins.Compliance(1.0, 0.0, ib_high, True, False)}
    return {"trim_ia_b5": {"compliance": edges["trim_ia_b5"], "bias0": ia_bias, "bias31": ia_bias},
            "trim_ib_b5": {"compliance": edges["trim_ib_b5"], "bias0": ib_bias, "bias31": ib_bias}}


@pytest.mark.parametrize("names", [["a", "b"], ["b", "a"]])
def test_headroom_picks_the_worst_corner_in_either_order(names):
    table = {"a": figures(0.60, 1.20, 0.70, 0.35), "b": figures(0.65, 1.15, 0.79, 0.28)}
    worst = pins.headroom(table, names)
    print(worst)
    assert worst == {"ia_least_iout": (0.65, "b"), "ib_greatest_iout": (1.15, "b"),
                     "ia_highest_bias": (0.79, "b"), "ib_lowest_bias": (0.28, "b")}
    table = {"a": figures(0.65, 1.15, 0.79, 0.28), "b": figures(0.60, 1.20, 0.70, 0.35)}
    assert {value[1] for value in pins.headroom(table, names).values()} == {"a"}


@pytest.mark.parametrize("gds, expected", [(1e-7, 0.80), (1e-9, 0.21)],
                         ids=["output conductance sets it", "saturation sets it"])
def test_low_edge_estimate(gds, expected):
    unit = {"mid": 0.89, "id": 1e-6, "gds": gds, "vdsat": 0.2}
    floor, estimate = pins.low_edge_estimate(unit)
    print(floor, estimate)
    assert floor == pytest.approx(0.21)
    assert estimate == pytest.approx(expected)


# Cross-check bounds
UNIT = {"bias": 0.7, "current": -1e-6, "mid": 0.89, "id": 1e-6, "gds": 1e-7, "vdsat": 0.2, "vth": 0.5}


def array_figures(bias: float, current: float) -> dict:
    return {"bias0": 0.7, "bias31": bias, "code31": current}


@pytest.mark.parametrize("bias, current, failures", [
    (0.7 + 0.99e-3, 63e-6, 0), (0.7 + 1.01e-3, 63e-6, 1), (0.7 - 1.01e-3, 63e-6, 1),
    (0.7, 63e-6 * 1.0009, 0), (0.7, 63e-6 * 1.0011, 1), (0.7, 63e-6 * 0.9989, 1), (0.7, np.nan, 1),
], ids=["bias inside", "bias above", "bias below", "current inside", "current above", "current below", "current nan"])
def test_unit_stack_bounds(bias, current, failures):
    line, found = pins.unit_findings(pins.ARRAYS[0], array_figures(bias, current), UNIT, 4, 63)
    print(line, found)
    assert len(found) == failures


def test_unit_stack_with_nan_fails():
    line, found = pins.unit_findings(pins.ARRAYS[0], array_figures(np.nan, 63e-6), UNIT, 4, 63)
    print(line, found)
    assert len(found) == 1


@pytest.mark.parametrize("edge_v, failures", [(0.80, 0), (0.80 * 1.49, 0), (0.80 * 1.51, 1), (0.80 / 1.49, 0),
                                              (0.80 / 1.51, 1), (0.20, 2), (1.8, 1)],
                         ids=["equal", "just inside above", "just past above", "just inside below",
                              "just past below", "below the floor", "edges swapped"])
def test_low_edge_bounds(edge_v, failures):
    line, found = pins.edge_findings("trim_ia_b5", edge_v, UNIT)
    print(line, found)
    assert len(found) == failures
