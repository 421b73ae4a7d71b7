"""Topology study tests"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from rotor_trim import sizing

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc/studies/topology.py"


@pytest.fixture(scope="module")
def study():
    specification = importlib.util.spec_from_file_location("topology", SCRIPT)
    module = importlib.util.module_from_spec(specification)

    # Register the module first, because its dataclasses look it up while they are made
    sys.modules["topology"] = module
    specification.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def cold():
    return {corner.name: corner for corner in sizing.corners()}["tt_cold"]


def pair_devices(study):
    left = study.make("a", "nfet", "da", "ga", "s", (4, 4.0), 1.0, "")
    right = study.make("b", "nfet", "db", "gb", "s", (4, 4.0), 1.0, "")
    return left, right


def test_root_finds_a_line_and_a_flat_start(study):
    # Find the root of a line, then of a function that is flat over half its bracket
    print("root of a line and of a clipped line", flush=True)
    assert study.root(lambda x: 3 * (x - 0.2), 0.0, 0.6) == pytest.approx(0.2, abs=1e-9)
    assert study.root(lambda x: max(0.45 - x, 0.0) - 0.1, 0.0, 0.6) == pytest.approx(0.35, abs=1e-9)


def test_root_refuses_a_bracket_without_a_sign_change(study):
    with pytest.raises(study.StudyError, match="no root"):
        study.root(lambda x: x + 1, 0.0, 0.6)


def test_balanced_pair_splits_the_tail_at_the_tables_gate_voltage(study, cold):
    # Check a balanced pair against a hand lookup of one device at half the tail
    print("balanced pair at tt -40 C against a hand lookup", flush=True)
    left, right = pair_devices(study)
    tail = 40e-6
    found = study.solve_pair(cold, left, right, 1.0, 1.0, tail, lambda a, b: (0.8, 0.8))
    assert found["left"] == pytest.approx(tail / 2, rel=1e-6)
    assert found["right"] == pytest.approx(tail / 2, rel=1e-6)
    source = found["source"]
    hand = cold.table("nfet").at_current(tail / 2 / left.w_um, 1.0, 0.8 - source, source)
    assert hand.vgs == pytest.approx(1.0 - source, abs=1e-4)


def test_pair_currents_swap_when_the_gates_swap(study, cold):
    left, right = pair_devices(study)
    one = study.solve_pair(cold, left, right, 1.03, 1.0, 40e-6, lambda a, b: (0.8, 0.8))
    other = study.solve_pair(cold, left, right, 1.0, 1.03, 40e-6, lambda a, b: (0.8, 0.8))
    assert one["left"] > one["right"]
    assert one["left"] == pytest.approx(other["right"], rel=1e-6)
    assert one["left"] + one["right"] == pytest.approx(40e-6, rel=1e-9)


def test_pair_refuses_a_tail_it_cannot_carry(study, cold):
    left, right = pair_devices(study)
    with pytest.raises(study.StudyError, match="no root"):
        study.solve_pair(cold, left, right, 0.6, 0.6, 5e-3, lambda a, b: (0.8, 0.8))


def test_nonlinearity_of_a_cubic_matches_its_closed_form(study):
    # A cubic y = x + c x^3 over +-a has its largest deviation from the fitted line at the ends
    print("nonlinearity of a cubic", flush=True)
    x = np.linspace(-0.05, 0.05, 101)
    y = x + 20 * x**3
    found = sizing.nonlinearity_pct(x, y)
    slope, offset = np.polyfit(x, y, 1)
    assert found == pytest.approx(100 * np.max(np.abs(y - slope * x - offset)) / (slope * 0.05))
    assert 0 < found < 2
