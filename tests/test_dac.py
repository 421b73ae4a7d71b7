"""Code step and DNL of the trim arrays"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rotor_trim.circuit import CircuitError, arrays_from_spec, bench_point, load_spec
from rotor_trim.dac import DacError, bench_arrays, deck, figures, read_sweep, report, standalone
from rotor_trim.gmid.sweep import library

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import dac_cases  # noqa: E402
import spec_cases  # noqa: E402

SPEC = ROOT / "specs" / "cccta.toml"
BENCH = ROOT / "benches" / "dac.sp"
CODES = dac_cases.CODES
FIGURES = ["min_step_{}_lsb", "dnl_{}_lsb", "code0_{}_ua", "code16_{}_ua", "code31_{}_ua", "span_{}"]
NAMES = [name.format(letter) for letter in "ab" for name in FIGURES]
SINGLE_EDITS = [case for case in spec_cases.BENCH_INSIDE if len(case[1]) == 1]


def ids(cases) -> list[str]:
    return [case[0] for case in cases]


def run_dac(*arguments, cwd: Path = ROOT) -> subprocess.CompletedProcess:
    """python -m rotor_trim.dac as a subprocess, with PYTHONPATH at src."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    command = [sys.executable, "-m", "rotor_trim.dac", *map(str, arguments)]
    result = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=120)
    print(f"rotor_trim.dac {' '.join(map(str, arguments))}: exit {result.returncode}", flush=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    return result


def element(text: str, name: str) -> str:
    found = [line for line in text.splitlines() if line.split(" ", 1)[0] == name]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


# Least step and DNL

@pytest.mark.parametrize("name, currents, expected", dac_cases.MIN_STEP + dac_cases.MIN_STEP_ENDS,
                         ids=ids(dac_cases.MIN_STEP + dac_cases.MIN_STEP_ENDS))
def test_min_step(name, currents, expected):
    found = figures(currents)["min_step_{}_lsb"]
    print(f"{name}: least step {found:.9f} LSB, {expected} expected")
    assert found == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name, currents, expected", dac_cases.DNL + dac_cases.DNL_ENDS,
                         ids=ids(dac_cases.DNL + dac_cases.DNL_ENDS))
def test_dnl(name, currents, expected):
    found = figures(currents)["dnl_{}_lsb"]
    print(f"{name}: DNL {found:.9f} LSB, {expected} expected")
    assert found == pytest.approx(expected, abs=1e-9)


def test_currents_and_span():
    found = figures(dac_cases.IA_UA)
    print(found)
    assert list(found) == FIGURES
    assert found["code0_{}_ua"] == dac_cases.IA_UA[0]
    assert found["code16_{}_ua"] == dac_cases.IA_UA[16]
    assert found["code31_{}_ua"] == dac_cases.IA_UA[31]
    assert found["span_{}"] == pytest.approx(dac_cases.IA_UA[31] / dac_cases.IA_UA[0], rel=1e-12)
    assert found["min_step_{}_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert found["dnl_{}_lsb"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name, currents, words", dac_cases.FIGURES_REFUSED, ids=ids(dac_cases.FIGURES_REFUSED))
def test_figures_refused(name, currents, words):
    with pytest.raises(DacError, match=words) as refused:
        figures(currents)
    print(f"{name}: refused: {refused.value}")


@pytest.mark.parametrize("name, currents, words", dac_cases.FIGURES_BOOL, ids=ids(dac_cases.FIGURES_BOOL))
def test_figures_refuses_bool(name, currents, words):
    with pytest.raises(DacError, match=words):
        figures(currents)


# Read the run

def test_read_good():
    sink, source = read_sweep(dac_cases.GOOD_LOG, CODES)
    print(f"IA {sink[0]:.4f} to {sink[-1]:.4f} uA, IB {source[0]:.4f} to {source[-1]:.4f} uA")
    assert sink == pytest.approx(dac_cases.IA_UA, rel=1e-9)
    assert source == pytest.approx(dac_cases.IB_UA, rel=1e-9)


def test_read_crlf():
    sink, source = read_sweep(dac_cases.GOOD_LOG.replace("\n", "\r\n"), CODES)
    assert sink == pytest.approx(dac_cases.IA_UA, rel=1e-9)
    assert source == pytest.approx(dac_cases.IB_UA, rel=1e-9)


@pytest.mark.parametrize("name, text, words", dac_cases.SWEEP_REFUSED, ids=ids(dac_cases.SWEEP_REFUSED))
def test_read_refused(name, text, words):
    with pytest.raises(DacError, match=words) as refused:
        read_sweep(text, CODES)
    print(f"{name}: refused: {refused.value}")


def test_report_letters():
    # Give the IB array a step missing so that a swap of the letters shows
    log = dac_cases.run_log(dac_cases.rows(dac_cases.IA_UA, dac_cases.one_step(0.0)))
    found = dict(line.split(" = ") for line in report(log, CODES))
    print(found)
    assert list(found) == NAMES
    assert float(found["min_step_a_lsb"]) == pytest.approx(1.0, abs=1e-5)
    assert float(found["min_step_b_lsb"]) == pytest.approx(0.0, abs=1e-5)
    assert float(found["code0_a_ua"]) == pytest.approx(dac_cases.IA_UA[0], rel=1e-5)
    assert float(found["code0_b_ua"]) == pytest.approx(dac_cases.START_UA, rel=1e-5)


# Command line

def test_cli_figures_good(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(dac_cases.GOOD_LOG)
    result = run_dac("figures", log)
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(found) == NAMES
    assert all(math.isfinite(float(value)) for value in found.values())
    assert float(found["code16_b_ua"]) == pytest.approx(dac_cases.IB_UA[16], rel=1e-5)


@pytest.mark.parametrize("content, words", [
    (None, r"no run log at "),
    ("Circuit: * dac bench\nError: no such vector i(vouta)\n", r"the run printed no code table"),
    (b"\xff\xfe\x00garbled\x81", r"the run printed no code table"),
    (dac_cases.run_log(dac_cases.GOOD_ROWS[:31]), r"the code table holds 31 of 32 codes"),
], ids=["missing", "garbled", "binary", "short"])
def test_cli_figures_refused(tmp_path, content, words):
    log = tmp_path / "run.log"
    if isinstance(content, bytes):
        log.write_bytes(content)
    elif content is not None:
        log.write_text(content)
    result = run_dac("figures", log)
    assert result.returncode == 2
    assert result.stderr.startswith("dac: ")
    assert re.search(words, result.stderr)
    assert "Traceback" not in result.stderr
    assert result.stdout == ""


def test_cli_deck(tmp_path):
    out = tmp_path / "benches" / "dac.sp"
    result = run_dac("deck", "--out", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == deck(load_spec(SPEC))

    # Check a named specification, which the deck names as its source
    spec = spec_cases.write(tmp_path / "wide.toml", {"trim_ia.unit_current_ua": 0.5})
    result = run_dac("deck", "--spec", spec, "--out", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == deck(load_spec(spec), str(spec))
    assert element(out.read_text(), "IREFA") == "IREFA VDD IBA 2u"


def test_cli_deck_refused(tmp_path):
    spec = spec_cases.write(tmp_path / "bare.toml", {"trim_ib.output_v": spec_cases.DELETE})
    out = tmp_path / "dac.sp"
    result = run_dac("deck", "--spec", spec, "--out", out)
    assert result.returncode == 2
    assert result.stderr.startswith("dac: [trim_ib] lacks output_v, which the benches need")
    assert not out.exists()


def test_committed_deck():
    text = BENCH.read_text()
    print(text.splitlines()[1])
    assert text.splitlines()[1].startswith("* written by rotor_trim.dac from specs/cccta.toml")
    assert text == deck(load_spec(SPEC))


# Deck against the specification

def test_deck_default_lines():
    text = deck(load_spec(SPEC))
    for name, line in dac_cases.DECK_DEFAULT.items():
        print(element(text, name))
        assert element(text, name) == line
    assert element(text, "XIA") == "XIA VDD VSS IBA OUTA B0 B1 B2 B3 B4 trim_ia_b5"
    assert element(text, "XIB") == "XIB VDD VSS IBB OUTB B0 B1 B2 B3 B4 trim_ib_b5"
    assert "let codes = 32" in text.splitlines()


@pytest.mark.parametrize("name, edits, changed", dac_cases.DECK_EDITS, ids=ids(dac_cases.DECK_EDITS))
def test_deck_follows_spec(name, edits, changed):
    text = deck(spec_cases.edited(edits))
    for element_name, line in {**dac_cases.DECK_DEFAULT, **changed}.items():
        print(f"{name}: {element(text, element_name)}")
        assert element(text, element_name) == line


def test_deck_follows_bits():
    text = deck(spec_cases.edited({"target.bits": 3}))
    assert element(text, "XIA") == "XIA VDD VSS IBA OUTA B0 B1 B2 trim_ia_b3"
    assert element(text, "XIB") == "XIB VDD VSS IBB OUTB B0 B1 B2 trim_ib_b3"
    assert "let codes = 8" in text.splitlines()
    assert "VB3" not in text


# Bench points

def test_bench_point_default():
    spec = load_spec(SPEC)
    assert bench_point(spec, "trim_ia") == (0.2785, 0.685)
    assert bench_point(spec, "trim_ib") == (0.511, 0.694)


@pytest.mark.parametrize("name, edits, words", spec_cases.BENCH_PAST, ids=ids(spec_cases.BENCH_PAST))
def test_bench_point_past(name, edits, words):
    spec = spec_cases.edited(edits)
    table = next(iter(edits)).split(".")[0]
    with pytest.raises(CircuitError, match=words) as refused:
        bench_point(spec, table)
    print(f"{name}: refused: {refused.value}")
    with pytest.raises(CircuitError, match=words):
        arrays_from_spec(spec)
    with pytest.raises(CircuitError, match=words):
        deck(spec)


@pytest.mark.parametrize("name, edits, cells", SINGLE_EDITS, ids=ids(SINGLE_EDITS))
def test_bench_point_inside(name, edits, cells):
    (where, value), = edits.items()
    table, key = where.split(".")
    found = dict(zip(("unit_current_ua", "output_v"), bench_point(spec_cases.edited(edits), table)))
    print(f"{name}: {found}")
    assert found[key] == value
    assert all(type(number) is float for number in found.values())


@pytest.mark.parametrize("name, edits, table, words", dac_cases.BENCH_MISSING, ids=ids(dac_cases.BENCH_MISSING))
def test_bench_point_missing(name, edits, table, words):
    spec = spec_cases.edited(edits)
    assert len(arrays_from_spec(spec)) == 10
    with pytest.raises(CircuitError, match=words) as refused:
        bench_point(spec, table)
    print(f"{name}: refused: {refused.value}")
    with pytest.raises(CircuitError, match=words):
        deck(spec)


def test_bench_point_no_table():
    with pytest.raises(CircuitError, match=r"the specification has no \[trim_ib\] table"):
        bench_point(spec_cases.edited({"trim_ib": spec_cases.DELETE}), "trim_ib")


# Hand check in ngspice

@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    """The committed deck on the committed netlists, tt 27 C, no mismatch."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    arrays = bench_arrays(load_spec(SPEC))
    folder = tmp_path_factory.mktemp("dac")
    path = folder / "dac_hand.sp"
    netlists = [ROOT / "netlists" / f"{array.name}.spice" for array, _, _ in arrays.values()]
    path.write_text(standalone(BENCH.read_text(), library(), "tt", netlists, 27))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=folder)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return arrays, run.stdout


def test_hand_check_code16(hand_run):
    arrays, log = hand_run
    for polarity, currents in zip("np", read_sweep(log, CODES)):
        array, unit_ua, _ = arrays[polarity]
        expected = array.output_units(16) * unit_ua
        print(f"{array.name}: code 16 {currents[16]:.3f} uA, {expected:.3f} uA expected "
              f"from {array.output_units(16)} units of {unit_ua} uA")
        assert currents[16] == pytest.approx(expected, rel=0.02)


def test_hand_check_steps(hand_run):
    _, log = hand_run
    for name, currents in zip(("trim_ia_b5", "trim_ib_b5"), read_sweep(log, CODES)):
        steps = [after - before for before, after in zip(currents, currents[1:])]
        least = figures(currents)["min_step_{}_lsb"]
        print(f"{name}: steps {min(steps):.4f} to {max(steps):.4f} uA, least step {least:.4f} LSB")
        assert all(step > 0 for step in steps)
        assert least > 0.99


def test_hand_check_print_layout(hand_run):
    # Hold the synthetic logs to the layout that ngspice really prints
    _, log = hand_run
    lines = log.splitlines()
    header = lines.index(dac_cases.HEADER)
    assert lines[header - 1] == lines[header + 1] == dac_cases.RULE
    row = lines[header + 2]
    print(repr(row))
    assert re.fullmatch(r"0\t0\.0000000000e\+00\t\d\.\d{10}e-\d\d\t\d\.\d{10}e-\d\d\t", row)
    assert len(row) == len(dac_cases.GOOD_ROWS[0])
