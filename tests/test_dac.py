"""Code step and DNL of the trim arrays"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rotor_trim.circuit import CircuitError, arrays_from_spec, bench_point, load_design, load_spec
from rotor_trim.dac import DacError, bench_arrays, deck, figures, read_sweep, report, standalone
from rotor_trim.gmid.sweep import library

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import dac_cases  # noqa: E402
import design_cases  # noqa: E402
import spec_cases  # noqa: E402

SPEC = ROOT / "specs" / "cccta.toml"
DESIGN = design_cases.DEFAULT
BUILT_DESIGN = ROOT / "build" / "design.toml"
BENCH = ROOT / "benches" / "dac.sp"
CODES = dac_cases.CODES
FIGURES = ["min_step_{}_lsb", "dnl_{}_lsb", "code0_{}_ua", "code16_{}_ua", "code31_{}_ua", "span_{}"]
NAMES = [name.format(letter) for letter in "ab" for name in FIGURES]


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
    assert out.read_text() == deck(load_spec(SPEC), load_design(BUILT_DESIGN))

    # Check a named specification and design, which the deck names as its sources
    spec = spec_cases.write(tmp_path / "wide.toml", spec_cases.both("trim_ia", 1.2))
    design = design_cases.write(tmp_path / "design.toml", {"trim.ia.lsb_ua": 0.5})
    result = run_dac("deck", "--spec", spec, "--design", design, "--out", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text == deck(load_spec(spec), load_design(design), f"{spec} and {design}")
    assert text.splitlines()[1].startswith(f"* written by rotor_trim.dac from {spec} and {design};")
    assert element(text, "IREFA") == "IREFA VDD IBA 2u"


@pytest.mark.parametrize("name, spec_edits, design_edits, words", [
    ("ib_no_pin_v", {}, {"prediction.tt.ib_pin_v": spec_cases.DELETE},
     r"dac: the design's \[prediction.tt\] lacks ib_pin_v; run `make size`"),
    ("ia_odd_base", {}, {"trim.ia.base": 15}, r"dac: the design's \[trim.ia\] base must be even"),
    ("old_spec", {"trim_ia.unit_current_ua": 0.2785}, {}, r"dac: \[trim_ia\] unit_current_ua: the design holds these now"),
], ids=["ib_no_pin_v", "ia_odd_base", "old_spec"])
def test_cli_deck_refused(tmp_path, name, spec_edits, design_edits, words):
    spec = spec_cases.write(tmp_path / "spec.toml", spec_edits)
    design = design_cases.write(tmp_path / "design.toml", design_edits)
    out = tmp_path / "dac.sp"
    result = run_dac("deck", "--spec", spec, "--design", design, "--out", out)
    assert result.returncode == 2
    assert re.match(words, result.stderr)
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_cli_deck_no_design(tmp_path):
    out = tmp_path / "dac.sp"
    result = run_dac("deck", "--design", tmp_path / "absent.toml", "--out", out)
    assert result.returncode == 2
    assert re.match(r"dac: no design at .*absent.toml; `make size` writes it", result.stderr)
    assert not out.exists()


def test_committed_deck():
    text = BENCH.read_text()
    print(text.splitlines()[1])
    assert text.splitlines()[1].startswith("* written by rotor_trim.dac from specs/cccta.toml and build/design.toml;")
    assert text == deck(load_spec(SPEC), load_design(BUILT_DESIGN))


# Deck against the design

def test_deck_default_lines():
    text = deck(load_spec(SPEC), load_design(DESIGN))
    for name, line in design_cases.DECK_DEFAULT.items():
        print(element(text, name))
        assert element(text, name) == line
    assert element(text, "XIA") == "XIA VDD VSS IBA OUTA B0 B1 B2 B3 B4 trim_ia_b5"
    assert element(text, "XIB") == "XIB VDD VSS IBB OUTB B0 B1 B2 B3 B4 trim_ib_b5"
    assert "let codes = 32" in text.splitlines()


@pytest.mark.parametrize("name, edits, changed", design_cases.DECK_EDITS, ids=ids(design_cases.DECK_EDITS))
def test_deck_follows_design(name, edits, changed):
    text = deck(load_spec(SPEC), design_cases.edited(edits))
    for element_name, line in {**design_cases.DECK_DEFAULT, **changed}.items():
        print(f"{name}: {element(text, element_name)}")
        assert element(text, element_name) == line


def test_deck_follows_bits():
    design = design_cases.edited({"trim.ia.bits": 3, "trim.ia.base": 4, "trim.ib.bits": 3, "trim.ib.base": 4})
    text = deck(spec_cases.edited({"target.bits": 3}), design)
    assert element(text, "XIA") == "XIA VDD VSS IBA OUTA B0 B1 B2 trim_ia_b3"
    assert element(text, "XIB") == "XIB VDD VSS IBB OUTB B0 B1 B2 trim_ib_b3"
    assert "let codes = 8" in text.splitlines()
    assert "VB3" not in text


def test_deck_refuses_other_bits():
    with pytest.raises(CircuitError, match=r"sized for 5 bits and \[target\] bits is 3"):
        deck(spec_cases.edited({"target.bits": 3}), load_design(DESIGN))


# Bench points

def test_bench_point_default():
    design = load_design(DESIGN)
    reference, volts = bench_point(design, "n")
    print(f"IA: {reference} uA, {volts} V; IB: {bench_point(design, 'p')}")
    assert reference == pytest.approx(4 * 0.278512, rel=1e-12) and volts == 0.685075
    assert bench_point(design, "p") == (2.045184, 0.693599)


def test_bench_point_from_bias():
    # The sizing's [bias] references win over the reference units times the LSB
    design = design_cases.edited({"bias.ia_reference_ua": 1.125, "bias.ib_reference_ua": 2.0625})
    assert bench_point(design, "n") == (1.125, 0.685075)
    assert bench_point(design, "p") == (2.0625, 0.693599)
    arrays = bench_arrays(load_spec(SPEC), design)
    assert arrays["n"].unit_ua == pytest.approx(1.125 / 4) and arrays["p"].unit_ua == pytest.approx(2.0625 / 4)


@pytest.mark.parametrize("name, edits, words", design_cases.BENCH_PAST, ids=ids(design_cases.BENCH_PAST))
def test_bench_point_past(name, edits, words):
    design = design_cases.edited(edits)
    polarity = "p" if "ib" in name else "n"
    with pytest.raises(CircuitError, match=words) as refused:
        bench_point(design, polarity)
    print(f"{name}: refused: {refused.value}")
    with pytest.raises(CircuitError, match=words):
        deck(load_spec(SPEC), design)

    # The compile needs no bench point
    assert len(arrays_from_spec(load_spec(SPEC), design)) == 10


# Hand check in ngspice

@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    """The committed deck on the committed netlists, tt 27 C, no mismatch."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    arrays = bench_arrays(load_spec(SPEC), load_design(BUILT_DESIGN))
    folder = tmp_path_factory.mktemp("dac")
    path = folder / "dac_hand.sp"
    netlists = [ROOT / "netlists" / f"{bench.array.name}.spice" for bench in arrays.values()]
    path.write_text(standalone(BENCH.read_text(), library(), "tt", netlists, 27))
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=folder)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return arrays, run.stdout


def test_hand_check_code16(hand_run):
    arrays, log = hand_run
    for polarity, currents in zip("np", read_sweep(log, CODES)):
        array, unit_ua = arrays[polarity].array, arrays[polarity].unit_ua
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
