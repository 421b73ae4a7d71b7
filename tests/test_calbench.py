"""Cal bench figures and second simulations"""

import copy
import importlib.util
import math
import re
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from rotor_trim import calbench, loops, opbench
from rotor_trim.calbench import BenchError
from rotor_trim.gmid.sweep import library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "opbench"
DESIGN_PATH = CASES / "design.toml"
DESIGN = tomllib.loads(DESIGN_PATH.read_text())
REF = DESIGN["target"]["ref"]
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "cccta.limits.toml").read_text())["spec"]}
BUILT = ROOT / "build" / "design.toml"
NETLISTS = ROOT / "build" / "netlists"
SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")

# vz sweep of the specification, 101 points to 50 mV either side of REF
HALF = 50
STEP_V = 1e-3
SPAN_V = HALF * STEP_V
VIN = np.linspace(-SPAN_V, SPAN_V, 2 * HALF + 1)

OP_NAMED = {"iz_a": 3.85e-10, "op_a": -8.0e-9, "on_a": -7.5e-9, "current_vdd": 267.29e-6, "current_ibias": 1e-6,
            "current_ref": -0.0, "current_y": -0.0, "current_z": 3.85e-10, "current_op": -8.0e-9, "current_on": -7.5e-9,
            "current_ta0": -0.0, "current_ta1": -0.0, "current_ta2": 9.48e-8, "current_ta3": 9.48e-8,
            "current_ta4": -0.0, "current_tb0": 9.48e-8, "current_tb1": -0.0, "current_tb2": 9.48e-8,
            "current_tb3": 9.48e-8, "current_tb4": -0.0}
NAMED = {**OP_NAMED, "rx_ohm": 2602.31, "gm_op_s": 0.963259e-3, "gm_on_s": 0.962542e-3, "izix_re": 0.997083,
         "izix_im": -4.2e-4}


def load_study():
    spec = importlib.util.spec_from_file_location("op_bench_study", ROOT / "doc" / "studies" / "op_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def canned(named: dict, edits: dict | None = None) -> str:
    """Echo lines as ngspice prints them, each named line replaced by its edit where one is given."""
    lines = ["Note: No compatibility mode selected!", "", "Circuit: * rotor-trim cal bench of cccta at tt", ""]
    for name, value in {**named, "done": 1}.items():
        lines += (edits or {}).get(name, [f"calbench value {name} {value}"])
    return "\n".join(lines) + "\n"


def sweep_rows(io_op, io_on, vz=None) -> list[str]:
    """Rows of the vz sweep as wrdata writes them: vz, i(vop), vz, i(von), the source currents being -io."""
    vz = REF + VIN if vz is None else vz
    return [f" {z:.8e}  {-p:.8e}  {z:.8e}  {-n:.8e} " for z, p, n in zip(vz, io_op, io_on)]


def write_sweep(path: Path, rows: list[str]) -> Path:
    path.write_text("\n".join(rows) + "\n")
    return path


def cube_spread() -> float:
    """sum v^4 / sum v^2 over the sweep, from the power sums of 1..n."""
    return STEP_V**2 * (3 * HALF**2 + 3 * HALF - 1) / 5


def cubic_pct(slope: float, cube: float) -> float:
    """Nonlinearity of slope v + cube v^3 in closed form.

    The fitted line has the slope slope + cube m, with m = sum v^4 / sum v^2, and no offset.
    The residual cube (v^3 - m v) is largest at the ends of the sweep for m near 0.6 V^2.
    """
    spread = cube_spread()
    return 100 * abs(cube) * (SPAN_V**2 - spread) / abs(slope + cube * spread)


def cube_for(pct: float, slope: float) -> float:
    share, spread = pct / 100, cube_spread()
    return share * slope / (SPAN_V**2 - spread - share * spread)


def bumped_pct(slope: float, bumps: np.ndarray) -> tuple[float, int]:
    """Nonlinearity of a line plus bumps, by the projection of the bumps onto 1 and v, and where it sits."""
    moment = np.sum(bumps * VIN) / np.sum(VIN**2)
    residual = bumps - bumps.mean() - moment * VIN
    return 100 * np.max(np.abs(residual)) / (abs(slope + moment) * SPAN_V), int(np.argmax(np.abs(residual)))


def echoed(text: str) -> list[str]:
    return re.findall(r"^echo calbench value (\w+) ", text, re.MULTILINE)


# Reading the echo lines

def test_canned_output_is_read():
    print("reading a full canned output")
    named = calbench.read(canned(NAMED))
    assert named == {**NAMED, "done": 1.0}


@pytest.mark.parametrize("case, edits, message", [
    ("missing value", {"gm_on_s": []}, "printed no gm_on_s"),
    ("garbled line", {"rx_ohm": ["calbench value rx_ohm"]}, "unparsed line 'calbench value rx_ohm'"),
    ("non-number", {"rx_ohm": ["calbench value rx_ohm 2.6k"]}, "'calbench value rx_ohm 2.6k', which holds something other than numbers"),
    ("nan", {"gm_op_s": ["calbench value gm_op_s nan"]}, "'calbench value gm_op_s nan', which is not finite"),
    ("error line", {"izix_im": ["Error: no such vector i(vz)", "calbench value izix_im 0"]},
     "reported 'Error: no such vector i\\(vz\\)'"),
    ("printed twice", {"izix_re": ["calbench value izix_re 0.997", "calbench value izix_re 0.997"]},
     "printed izix_re twice"),
])
def test_missing_or_garbled_output_fails(case, edits, message):
    print(f"canned output that must fail: {case}")
    with pytest.raises(BenchError, match=message):
        calbench.read(canned(NAMED, edits))


def test_sampled_reader_takes_the_operating_point_alone():
    print("reading an op-only output with OP_VALUES, then with the full list")
    text = canned(OP_NAMED)
    assert calbench.read(text, calbench.OP_VALUES) == {**OP_NAMED, "done": 1.0}
    with pytest.raises(BenchError, match="printed no rx_ohm"):
        calbench.read(text)


# Nonlinearity of the vz sweep

def test_cubic_gives_its_closed_form(tmp_path):
    cubes = {"op": 5e-3, "on": -3e-3}
    print(f"io+ = 48 uA + 0.96 mA/V v + {cubes['op']} v^3, io- = 48 uA - 0.95 mA/V v {cubes['on']} v^3")
    path = write_sweep(tmp_path / "nl.txt", sweep_rows(48e-6 + 0.96e-3 * VIN + cubes["op"] * VIN**3,
                                                         48e-6 - 0.95e-3 * VIN + cubes["on"] * VIN**3))
    found = calbench.nonlinearity(path, REF)
    expected = (cubic_pct(0.96e-3, cubes["op"]), cubic_pct(-0.95e-3, cubes["on"]))
    print(f"found {found[0]:.5f} % and {found[1]:.5f} %, closed form {expected[0]:.5f} % and {expected[1]:.5f} %")
    assert found == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("past", ["op", "on"])
def test_cubic_each_side_of_the_one_percent_limit(tmp_path, past):
    limits = {"op": LIMITS["nl_op"]["max"], "on": LIMITS["nl_on"]["max"]}
    wanted = {side: limits[side] * (1.01 if side == past else 0.99) for side in limits}
    print(f"io+ at {wanted['op']:.2f} %, io- at {wanted['on']:.2f} %, limits {limits['op']} and {limits['on']} %")
    io_op = 0.96e-3 * VIN + cube_for(wanted["op"], 0.96e-3) * VIN**3
    io_on = -0.96e-3 * VIN + cube_for(wanted["on"], -0.96e-3) * VIN**3
    found = calbench.nonlinearity(write_sweep(tmp_path / "nl.txt", sweep_rows(io_op, io_on)), REF)
    print(f"found {found[0]:.5f} % and {found[1]:.5f} %")
    assert found == pytest.approx((wanted["op"], wanted["on"]), rel=1e-5)
    for index, side in enumerate(("op", "on")):
        assert (found[index] > limits[side]) == (side == past)


@pytest.mark.parametrize("order", ["larger first", "larger last"])
def test_largest_deviation_at_either_end(tmp_path, order):
    print(f"a line with bumps of 0.3 and 0.12 uA at its ends, {order}")
    bumps = np.zeros_like(VIN)
    bumps[0], bumps[-1] = (0.3e-6, 0.12e-6) if order == "larger first" else (0.12e-6, 0.3e-6)
    expected, where = bumped_pct(0.96e-3, bumps)
    assert where == (0 if order == "larger first" else len(VIN) - 1)
    path = write_sweep(tmp_path / "nl.txt", sweep_rows(20e-6 + 0.96e-3 * VIN + bumps, -0.96e-3 * VIN + 1e-3 * VIN**3))
    found = calbench.nonlinearity(path, REF)
    print(f"io+ {found[0]:.5f} %, closed form {expected:.5f} % at point {where}; the smaller bump alone "
          f"would give about {100 * 0.12e-6 / (0.96e-3 * SPAN_V):.3f} %")
    assert found[0] == pytest.approx(expected, rel=1e-5)
    assert found[1] == pytest.approx(cubic_pct(-0.96e-3, 1e-3), rel=1e-5)


def uneven_vz():
    vz = REF + VIN.copy()
    vz[30] += 0.4e-3
    return vz


GOOD_OP, GOOD_ON = 0.96e-3 * VIN + 1e-3 * VIN**3, -0.96e-3 * VIN


@pytest.mark.parametrize("case, rows, message", [
    ("short file", sweep_rows(GOOD_OP, GOOD_ON)[:-1], r"\(100, 4\) values, not 101 rows of 4"),
    ("non-numeric field", [row.replace(row.split()[1], "abc", 1) if index == 40 else row
                           for index, row in enumerate(sweep_rows(GOOD_OP, GOOD_ON))], "no readable vz sweep"),
    ("not finite", sweep_rows(GOOD_OP, np.where(np.arange(len(VIN)) == 7, np.nan, GOOD_ON)), "not finite"),
    ("uneven vz", sweep_rows(GOOD_OP, GOOD_ON, uneven_vz()), "not -0.05 to \\+0.05 V in 101 even steps"),
    ("offset vz", sweep_rows(GOOD_OP, GOOD_ON, REF + 0.01 + VIN), "vz runs from -0.04 to \\+0.06 V about REF"),
    ("vz columns differ", [" ".join([*row.split()[:2], f"{float(row.split()[2]) + 1e-3:.8e}", row.split()[3]])
                           if index == 50 else row for index, row in enumerate(sweep_rows(GOOD_OP, GOOD_ON))],
     "the two sweeps of vz differ"),
    ("flat io-", sweep_rows(GOOD_OP, np.full_like(VIN, 8e-9)), "does not move with the input"),
])
def test_bad_sweep_file_fails(tmp_path, case, rows, message):
    print(f"vz sweep that must fail: {case}")
    with pytest.raises(BenchError, match=message):
        calbench.nonlinearity(write_sweep(tmp_path / "nl.txt", rows), REF)


def test_missing_sweep_file_fails(tmp_path):
    print("no vz sweep file")
    with pytest.raises(BenchError, match="no readable vz sweep at .*none.txt"):
        calbench.nonlinearity(tmp_path / "none.txt", REF)


# iz/ix response

def single_pole(path: Path, pole_hz: float | None) -> Path:
    frequency = 1e3 * 10 ** (np.arange(281) / 40)
    value = np.ones_like(frequency, complex) if pole_hz is None else 1 / (1 + 1j * frequency / pole_hz)
    path.write_text("".join(f" {f:.8e}  {v.real:.8e}  {v.imag:.8e} \n" for f, v in zip(frequency, value)))
    return path


def test_single_pole_response_is_read(tmp_path):
    print("single pole at 35 MHz, 40 points a decade from 1 kHz")
    found = calbench.response(single_pole(tmp_path / "izix.txt", 35e6))
    print(f"-3 dB at {found['bw_hz'] / 1e6:.3f} MHz, peaking {found['peaking_db']:.4f} dB")
    assert found["bw_hz"] == pytest.approx(35e6, rel=1e-3) and found["peaking_db"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("case, message", [("missing", "iz/ix: no readable data"), ("garbled", "iz/ix: no readable data"),
                                           ("two columns", "iz/ix: .* not rows of 3"),
                                           ("never 3 dB down", "iz/ix: the response stays within 3 dB")])
def test_bad_response_fails(tmp_path, case, message):
    print(f"iz/ix file that must fail: {case}")
    path = tmp_path / "izix.txt"
    if case == "garbled":
        path.write_text(" 1.00000000e+03  9.97e-01  -4.2e-05 \n frequency  response \n")
    elif case == "two columns":
        path.write_text("".join(f" {10.0**exponent:.8e}  1.0 \n" for exponent in range(3, 11)))
    elif case == "never 3 dB down":
        single_pole(path, None)
    with pytest.raises(BenchError, match=message):
        calbench.response(path)


# Figures and their units

def test_figures_in_the_units_of_the_rows():
    print("converting canned values to kOhm, mA/V, MHz and uA")
    found = calbench.figures(NAMED, (0.224, 0.230), {"bw_hz": 35.684e6, "peaking_db": 0.216, "dc": 0.997})
    expected = {"rx_kohm": 2.60231, "gm_op_ma_v": 0.963259, "gm_on_ma_v": 0.962542, "bw_izix_mhz": 35.684,
                "izix_peaking_db": 0.216, "nl_op_pct": 0.224, "nl_on_pct": 0.230, "izix_10k": 0.997083,
                "iz_offset_ua": 3.85e-4, "op_standing_ua": -0.008, "on_standing_ua": -0.0075,
                "idd_ua": 267.29 + 1 + 0.000385 + 5 * 0.0948}
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


def test_every_cal_row_has_its_figure():
    rows = tomllib.loads((ROOT / "signoff" / "cccta.toml").read_text()).get("spec", []) + list(LIMITS.values())
    wanted = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith("cal.")}
    print(f"cal rows read: {', '.join(sorted(wanted))}")
    found = calbench.figures(NAMED, (0.2, 0.2), {"bw_hz": 35e6, "peaking_db": 0.0, "dc": 1.0})
    assert wanted <= found.keys()
    sampled = {row["figure"].split(".", 1)[1] for row in rows if row["figure"].startswith("cal.") and row.get("samples")}
    assert sampled <= calbench.op_figures(OP_NAMED).keys()


@pytest.mark.parametrize("past_ua", [0.01, -0.01])
def test_idd_counts_only_currents_flowing_in(past_ua):
    limit = LIMITS["idd"]["max"]
    print(f"idd {past_ua:+g} uA from the {limit} uA limit, with 5 uA leaving through REF and OP")
    named = {**OP_NAMED, "current_vdd": (limit - 4 + past_ua) * 1e-6, "current_ibias": 1e-6, "current_z": 1.5e-6,
             "current_ta2": 1.5e-6, "current_ref": -2e-6, "current_op": -3e-6, "current_ta3": 0.0,
             "current_tb0": 0.0, "current_tb2": 0.0, "current_tb3": 0.0}
    found = calbench.op_figures(named)
    print(f"idd_ua = {found['idd_ua']:.4f}")
    assert found["idd_ua"] == pytest.approx(limit + past_ua, abs=1e-9)
    assert (found["idd_ua"] > limit) == (past_ua > 0)


# Deck

@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_deck_drives_the_corner_codes_and_the_source_capacitance(corner):
    design = copy.deepcopy(DESIGN)
    design["target"]["source_cap_pf"] = 4.7
    codes = {short: DESIGN["trim"][short][f"code_{corner}"] for short in ("ia", "ib")}
    print(f"deck at {corner}: IA code {codes['ia']}, IB code {codes['ib']}, 4.7 pF at X")
    text = calbench.deck(design, "/kit/header.spice", "/cells/cells.spice", corner, 1.8)
    lines = text.splitlines()
    elements = {line.split()[0]: line.split() for line in lines if line and not line.startswith((".", "*"))}
    assert lines[0].startswith("*") and {".include /kit/header.spice", ".include /cells/cells.spice"} <= set(lines)
    for entry in DESIGN["array"]:
        code = codes[entry["name"].removeprefix("trim_")]
        for bit, pin in enumerate(entry["pins"]):
            words = elements[f"v{pin.lower()}"]
            assert words[1:3] == [pin, "0"] and float(words[3]) == (1.8 if code >> bit & 1 else 0.0), pin
    assert elements["cx"] == ["cx", "X", "0", "4.7p"]
    assert elements["iix"] == ["iix", "0", "X", "dc", "0", "ac", "1"]
    for pin in ("ref", "y", "z", "op", "on"):
        assert float(elements[f"v{pin}"][3]) == REF
    assert set(echoed(text)) == set(calbench.VALUES) and len(echoed(text)) == len(calbench.VALUES)


def test_deck_steps_sweep_and_ac_lines():
    print("step, sweep and AC lines of the full deck")
    lines = calbench.deck(DESIGN, "header.spice", "cells.spice", "tt", 1.8).splitlines()
    sweeps = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == ["dc"]:
            start, stop, step = map(float, words[2:5])
            sweeps[(words[1], round((stop - start) / step) + 1)] = (index, start, stop)
    assert sweeps.keys() == {("iix", 3), ("vz", 3), ("vz", 101)}
    assert sweeps[("iix", 3)][1:] == pytest.approx((-1e-6, 1e-6))
    assert sweeps[("vz", 3)][1:] == pytest.approx((REF - 5e-3, REF + 5e-3))
    at, start, stop = sweeps[("vz", 101)]
    assert (start, stop) == pytest.approx((REF - SPAN_V, REF + SPAN_V))
    assert lines[at + 1] == "wrdata nonlinearity.txt i(vop) i(von)"

    # Check the AC point at 10 kHz, then the band at 40 points a decade from 1 kHz
    single = [line.split() for line in lines if line.startswith("ac lin")]
    assert len(single) == 1 and single[0][2] == "1" and float(single[0][3]) == float(single[0][4]) == 10e3
    band = lines.index(loops.sweep())
    assert loops.sweep().split()[1:4] == ["dec", "40", "1000"]
    assert lines[band + 1:band + 3] == ["let response = -i(vz)", "wrdata izix.txt response"]


def test_sampled_deck_stops_after_the_operating_point():
    print("sampled deck at tt")
    text = calbench.deck(DESIGN, "header.spice", "cells.spice", "tt", 1.8, sampled=True)
    lines = text.splitlines()
    assert "op" in lines and not [line for line in lines if line.split()[:1] in (["dc"], ["ac"], ["wrdata"])]
    assert echoed(text) == list(calbench.OP_VALUES)
    assert lines[-3:] == ["echo calbench value done 1", ".endc", ".end"]


# The bench outside signoff

def settings_for(tmp_path: Path, netlist: str = "* no cells\n") -> dict[str, str]:
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* no kit\n")
    cells.write_text(netlist)
    return {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
            "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


@pytest.mark.parametrize("missing", SETTINGS)
def test_run_without_a_signoff_setting_fails(tmp_path, monkeypatch, capsys, missing):
    print(f"cal bench without {missing}")
    for key, value in settings_for(tmp_path).items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.delenv(missing)
    assert calbench.main(["run", "--design", str(DESIGN_PATH)]) == 1
    assert f"{missing} is not set" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_run_with_a_garbled_supply_fails(tmp_path, monkeypatch, capsys):
    print("cal bench with SIGNOFF_VDD 1.8V")
    for key, value in {**settings_for(tmp_path), "SIGNOFF_VDD": "1.8V"}.items():
        monkeypatch.setenv(key, value)
    assert calbench.main(["run", "--design", str(DESIGN_PATH)]) == 1
    assert "SIGNOFF_VDD is '1.8V', not a number" in capsys.readouterr().err


def test_run_on_a_netlist_with_a_syntax_error_fails(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print("cal bench on a cccta holding a resistor with one node")
    ports = " ".join(opbench.PORTS)
    for key, value in settings_for(tmp_path, f"* broken\n.subckt cccta {ports}\nr1 VDD\n.ends cccta\n").items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert calbench.main(["run", "--design", str(DESIGN_PATH)]) == 1
    assert "ngspice exited with" in capsys.readouterr().err
    log = (tmp_path / "run" / "cal.log").read_text()
    print(next(line for line in log.splitlines() if line.startswith("Error")))
    assert "Error" in log


# Second simulations at tt 27 C, nominal

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The cal deck of the built design, run once."""
    for path in (BUILT, NETLISTS / "cccta.spice"):
        if not path.is_file():
            pytest.fail(f"{path} is missing; make test builds it before pytest runs")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    design = opbench.load_design(BUILT)
    folder = tmp_path_factory.mktemp("calbench")

    # Write the kit header and the cells as signoff does
    header, cells = folder / "header.spice", folder / "cells.spice"
    header.write_text(f"* tt 27 C\n.lib {library()} tt\n.temp 27\n")
    parts = [NETLISTS / f"{entry['cell']}.spice" for entry in opbench.arrays(design).values()] + [NETLISTS / "cccta.spice"]
    cells.write_text("".join(path.read_text() for path in parts))

    vdd = design["target"]["vdd"]
    print(f"running the cal deck of {BUILT} at tt, {vdd} V, in {folder / 'bench'}", flush=True)
    out = opbench.simulate(calbench.deck(design, str(header), str(cells), "tt", vdd), folder / "bench", "cal")
    named = calbench.read(out)
    nl = calbench.nonlinearity(folder / "bench" / calbench.SWEEP_FILE, design["target"]["ref"])
    found = calbench.figures(named, nl, calbench.response(folder / "bench" / calbench.RESPONSE_FILE))
    for name, value in found.items():
        print(f"  {name} = {value:.6g}")
    return SimpleNamespace(design=design, folder=folder, header=header, cells=cells, named=named, found=found)


@pytest.fixture(scope="module")
def second(bench):
    """One operating point with the current of every device on VSS and every pin, then AC into X and at vz."""
    study = load_study()
    design, ref = bench.design, bench.design["target"]["ref"]
    grounded = [item for item in study.every_device(bench.cells.read_text()) if item[3] == "0"]
    lines = opbench.sources(design, design["target"]["vdd"], opbench.codes(design, "tt"),
                            f"iix 0 X dc 0 ac 1\ncx X 0 {design['target']['source_cap_pf']}p")
    assert lines.count(f"vz Z 0 {ref}") == 1
    lines = [f"vz Z 0 dc {ref} ac 0" if line == f"vz Z 0 {ref}" else line for line in lines]
    lines = ["* cal bench second simulation at tt", f".include {bench.header}", f".include {bench.cells}", "", *lines,
             "", opbench.instance(), "", ".control", "set num_threads=1", "op"]
    for index, (path, *_) in enumerate(grounded):
        lines += [f"let g{index} = @{path}[id]", f"echo second grounded{index} $&g{index}"]
    for pin in calbench.PINS:
        source = {"VDD": "vdd", "IBIAS": "vibias"}.get(pin, f"v{pin.lower()}")
        lines += [f"let in_{pin.lower()} = -i({source})", f"echo second current_{pin.lower()} $&in_{pin.lower()}"]

    # Drive 1 A into X, then 1 V at vz with X open
    lines += ["ac lin 1 10k 10k", "let re_x = real(v(X))", "let im_x = imag(v(X))", "echo second x $&re_x $&im_x",
              "alter iix ac = 0", "alter vz ac = 1", "ac lin 1 10k 10k"]
    for name, vector in (("vop", "i(vop)"), ("von", "i(von)"), ("x_at_vz", "v(X)")):
        lines += [f"let re_{name} = real({vector})", f"let im_{name} = imag({vector})",
                  f"echo second {name} $&re_{name} $&im_{name}"]
    lines += ["echo second done 1", ".endc", ".end"]

    print(f"running the second deck: {len(grounded)} devices on VSS, AC into X and at vz", flush=True)
    out = opbench.simulate("\n".join(lines) + "\n", bench.folder / "second", "second")
    values = {name: [float(word) for word in rest.split()]
              for name, rest in re.findall(r"^second (\w+) (.+)$", out, re.MULTILINE)}
    wanted = [f"grounded{index}" for index in range(len(grounded))] + [f"current_{pin.lower()}" for pin in calbench.PINS]
    wanted += ["x", "vop", "von", "x_at_vz", "done"]
    missing = [name for name in wanted if name not in values]
    assert not missing, f"the second deck printed no {', '.join(missing)}; see {bench.folder / 'second' / 'second.log'}"
    to_vss = sum(values[f"grounded{index}"][0] for index in range(len(grounded)))
    leaving = sum(max(0.0, -values[f"current_{pin.lower()}"][0]) for pin in calbench.PINS if pin not in ("VDD", "IBIAS"))
    return SimpleNamespace(devices=len(grounded), to_vss=to_vss, leaving=leaving,
                           **{name: complex(*values[name]) for name in ("x", "vop", "von", "x_at_vz")})


def test_rx_against_ac_into_x(bench, second):
    rx = bench.named["rx_ohm"]
    print(f"Rx {rx:.2f} Ohm from the steps, v(X) {second.x:.2f} V for 1 A at 10 kHz")
    assert second.x.real > 0
    assert rx == pytest.approx(abs(second.x), rel=0.02)


def test_gm_against_ac_at_vz(bench, second):
    io_op, io_on = -second.vop, -second.von
    print(f"gm of io+ {bench.named['gm_op_s'] * 1e3:.5f} mA/V from the steps, io+ {io_op * 1e3:.5f} mA for 1 V")
    print(f"gm of io- {bench.named['gm_on_s'] * 1e3:.5f} mA/V from the steps, io- {io_on * 1e3:.5f} mA for 1 V")
    assert abs(second.x_at_vz) < 1e-2 * abs(second.x), "iix still drove X in the run at vz"
    assert bench.named["gm_op_s"] == pytest.approx(abs(io_op), rel=0.02)
    assert bench.named["gm_on_s"] == pytest.approx(abs(io_on), rel=0.02)
    assert math.copysign(1, io_op.real) == math.copysign(1, bench.named["gm_op_s"])
    assert math.copysign(1, -io_on.real) == math.copysign(1, bench.named["gm_on_s"])


def test_bandwidth_reader_on_a_single_pole(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    resistance, capacitance = 1e3, 5e-12
    pole = 1 / (2 * math.pi * resistance * capacitance)
    print(f"1 kOhm and 5 pF, pole at {pole / 1e6:.3f} MHz, on the cal bench's sweep")
    text = "\n".join(["* single pole for the -3 dB reader", "iin 0 n dc 0 ac 1", "vsense n m 0", "r1 m 0 1k",
                      "c1 n 0 5p", ".control", "set num_threads=1", loops.sweep(), "let response = i(vsense)",
                      f"wrdata {calbench.RESPONSE_FILE} response", ".endc", ".end"]) + "\n"
    opbench.simulate(text, tmp_path, "pole")
    found = calbench.response(tmp_path / calbench.RESPONSE_FILE)
    print(f"-3 dB at {found['bw_hz'] / 1e6:.3f} MHz")
    assert found["bw_hz"] == pytest.approx(pole, rel=0.01)


def test_idd_against_the_branch_sum(bench, second):
    branches = (second.to_vss + second.leaving) * 1e6
    print(f"idd {bench.found['idd_ua']:.3f} uA; {second.devices} devices carry {second.to_vss * 1e6:.3f} uA into VSS "
          f"and {second.leaving * 1e6:.4f} uA leaves through the pins, {branches:.3f} uA in all")
    assert bench.found["idd_ua"] == pytest.approx(branches, rel=0.005)


def test_sampled_run_prints_the_operating_point(bench, monkeypatch, capsys):
    print("cal bench through its command with SIGNOFF_SEED set, on the nominal header")
    settings = {"SIGNOFF_DIR": str(bench.folder / "sampled"), "SIGNOFF_HEADER": str(bench.header),
                "SIGNOFF_NETLIST": str(bench.cells), "SIGNOFF_CORNER": "tt",
                "SIGNOFF_VDD": str(bench.design["target"]["vdd"]), "SIGNOFF_SEED": "7"}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    code = calbench.main(["run", "--design", str(BUILT)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    printed = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE)}
    assert printed.keys() == {"iz_offset_ua", "idd_ua", "op_standing_ua", "on_standing_ua"}
    for name, value in printed.items():
        assert value == pytest.approx(bench.found[name], rel=1e-4, abs=1e-6), name
    assert not (bench.folder / "sampled" / calbench.SWEEP_FILE).exists()
