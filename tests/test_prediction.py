"""Prediction check against ngspice"""

import hashlib
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rotor_trim import prediction, sizing
from rotor_trim.prediction import PredictionError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import prediction_cases  # noqa: E402

DESIGN = ROOT / "build" / "design.toml"
FAULT = ROOT / "tests" / "faults" / "vt_for_2vt.patch"

NAMES = ["x_fy", "g_cn"]
GOOD = """\
Circuit: * rotor-trim prediction check
current x_fy 7.79e-06
current g_cn -4.2e-05
figure rx_ohm 2.61e+03
figure izix 0.997
figure gm_op_s 9.5e-04
figure gm_on_s 9.49e-04
figure op_standing_a 5.2e-07
figure on_standing_a -1.0e-07
figure done 1
"""

SMALL_DESIGN = """\
[target]
ref = 1.0
vdd = 1.8

[[device]]
name = "x_fy"
stage = "core"

[prediction.tt]
rx_kohm = 2.6
gm_ma_v = 0.96
ia_ua = 7.8
ib_ua = 14.2
nl_op_pct = 0.3
nl_on_pct = 0.4

[prediction.tt.current_ua]
x_fy = 10.0
"""


@pytest.fixture(scope="module")
def design():
    if not DESIGN.is_file():
        pytest.fail(f"no design at {DESIGN}; run make size first")
    return prediction.read_design(DESIGN)


# Parse

def test_parse_good():
    figures, currents = prediction.parse(GOOD, NAMES)
    print(f"figures {figures}, currents {currents}")
    assert figures == {"rx_ohm": 2610.0, "izix": 0.997, "gm_op_s": 9.5e-4, "gm_on_s": 9.49e-4,
                       "op_standing_a": 5.2e-7, "on_standing_a": -1e-7, "done": 1.0}
    assert currents == {"x_fy": 7.79e-6, "g_cn": -4.2e-5}


@pytest.mark.parametrize("old, new, words", [
    ("figure izix 0.997\n", "", r"the simulation printed no izix"),
    ("figure done 1\n", "", r"the simulation printed no done"),
    ("figure op_standing_a 5.2e-07\n", "", r"the simulation printed no op_standing_a"),
    ("current g_cn -4.2e-05\n", "", r"the simulation printed no g_cn"),
    ("figure rx_ohm 2.61e+03", "figure rx_ohm $&rx", r"'figure rx_ohm \$&rx', which is not a number"),
    ("current x_fy 7.79e-06", "current x_fy 7.79uA", r"'current x_fy 7.79uA', which is not a number"),
    ("figure gm_op_s 9.5e-04", "figure gm_op_s nan", r"'figure gm_op_s nan', which is not finite"),
    ("current x_fy 7.79e-06", "current x_fy -inf", r"'current x_fy -inf', which is not finite"),
], ids=["no_figure", "no_done", "no_standing", "no_current", "figure_text", "current_unit", "figure_nan", "current_inf"])
def test_parse_garbled(old, new, words):
    text = GOOD.replace(old, new)
    assert text != GOOD
    with pytest.raises(PredictionError, match=words) as refused:
        prediction.parse(text, NAMES)
    print(f"{old.strip()!r} as {new.strip()!r}: refused: {refused.value}")


def test_parse_empty():
    with pytest.raises(PredictionError, match=r"the simulation printed no rx_ohm, izix, gm_op_s, gm_on_s, op_standing_a, on_standing_a, done, x_fy, g_cn"):
        prediction.parse("", NAMES)
    print("empty output: refused")


# Compare

def small() -> dict:
    return tomllib.loads(SMALL_DESIGN)


def figures(rx_scale: float = 1.0) -> dict[str, float]:
    return {"rx_ohm": 2600 * rx_scale, "izix": 1.0, "gm_op_s": 0.96e-3, "gm_on_s": 0.96e-3,
            "op_standing_a": 0.0, "on_standing_a": 0.0, "done": 1.0}


@pytest.mark.parametrize("scale, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_compare_rx(scale, passed):
    rows = prediction.compare(small(), figures(scale), {"x_fy": 10e-6})
    name, guess, found, error, verdict = rows[0]
    print(f"{name}: {found:.4f} simulated against {guess:.4f} ({100 * error:+.1f} %): {'pass' if verdict else 'miss'}")
    assert name == "Rx (kOhm)"
    assert verdict is passed
    assert all(row[4] for row in rows[1:])


@pytest.mark.parametrize("side", ["gm_op_s", "gm_on_s"])
@pytest.mark.parametrize("scale, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_compare_gm(side, scale, passed):
    found = {**figures(), side: 0.96e-3 * scale}
    rows = {row[0]: row for row in prediction.compare(small(), found, {"x_fy": 10e-6})}
    verdicts = {name: row[4] for name, row in rows.items()}
    print(f"{side} {100 * (scale - 1):+.1f} %: {verdicts}")
    checked = "gm of io+ (mA/V)" if side == "gm_op_s" else "gm of io- (mA/V)"
    assert verdicts.pop(checked) is passed
    assert all(verdicts.values())


@pytest.mark.parametrize("scale, passed", [(1.029, True), (1.031, False), (0.971, True), (0.969, False)])
def test_compare_current(scale, passed):
    rows = prediction.compare(small(), figures(), {"x_fy": 10e-6 * scale})
    name, guess, found, error, verdict = rows[-1]
    print(f"{name}: {found:.4f} simulated against {guess:.4f} ({100 * error:+.1f} %): {'pass' if verdict else 'miss'}")
    assert name == "x_fy (uA)"
    assert verdict is passed


# Gates of the dynamic and mismatch figures

@pytest.mark.parametrize("simulated, passed", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_bandwidth_gate(simulated, passed):
    row = prediction.relative("iz/ix -3 dB at 2 pF (MHz)", 1.0, simulated, prediction.BANDWIDTH_BAR)
    print(f"{row.name}: {row.simulated:.3f} against {row.predicted:.3f} ({row.error}): {row.passed}")
    assert row.passed is passed


@pytest.mark.parametrize("margins, failed", [
    ({("x_y", 1.5): 45.01, ("x_x", 10.0): 60.0}, []),
    ({("x_y", 1.5): 44.99, ("x_x", 10.0): 60.0}, ["margin x_y at 1.5 pF (deg)"]),
    ({("x_y", 1.5): 60.0, ("x_x", 10.0): 44.99}, ["margin x_x at 10 pF (deg)"]),
], ids=["just_over", "first_under", "last_under"])
def test_loop_gate(margins, failed):
    rows = prediction.loop_rows(margins)
    print(f"{margins}: failed {[row.name for row in rows if not row.passed]}")
    assert [row.name for row in rows if not row.passed] == failed


def test_loop_gate_empty():
    with pytest.raises(PredictionError, match=r"no loop gain was measured"):
        prediction.loop_rows({})
    print("no margins: refused")


@pytest.mark.parametrize("peaking, passed", [(0.99, True), (1.01, False)])
def test_peaking_gate(peaking, passed):
    row = prediction.at_most("iz/ix peaking at 1.5 pF (dB)", peaking, prediction.PEAKING_MOST_DB)
    print(f"peaking {peaking} dB: {row.passed}")
    assert row.passed is passed


def standing_design(op_ua: float = 0.02, on_ua: float = 0.02) -> dict:
    return {"prediction": {"tt": {"op_standing_ua": op_ua, "on_standing_ua": on_ua}}}


@pytest.mark.parametrize("op_a, on_a, failed", [
    (0.199e-6, -0.15e-6, []),
    (0.201e-6, 0.0, ["io+ balance at vz = 0 (uA)"]),
    (0.0, -0.201e-6, ["io- balance at vz = 0 (uA)"]),
    (0.23e-6, 0.0, ["io+ at vz = 0 (uA)", "io+ balance at vz = 0 (uA)"]),
], ids=["inside", "op_over", "on_under", "op_off_prediction"])
def test_standing_gate(op_a, on_a, failed):
    # Predict io- at -0.1 uA, so that -0.201 uA holds the prediction and misses only the balance
    rows = prediction.standing_rows(standing_design(on_ua=-0.1), {"op_standing_a": op_a, "on_standing_a": on_a})
    print(f"io+ {op_a * 1e6:+.3f} uA, io- {on_a * 1e6:+.3f} uA: failed {[row.name for row in rows if not row.passed]}")
    assert [row.name for row in rows if not row.passed] == failed


def test_standing_gate_prediction_off():
    # A prediction 0.21 uA from the simulation fails even when the balance itself holds
    rows = prediction.standing_rows(standing_design(op_ua=-0.11), {"op_standing_a": 0.1e-6, "on_standing_a": 0.0})
    print(f"failed {[row.name for row in rows if not row.passed]}")
    assert [row.name for row in rows if not row.passed] == ["io+ at vz = 0 (uA)"]


def test_standing_gate_missing_prediction():
    with pytest.raises(PredictionError, match=r"op_standing_ua must be a number"):
        prediction.standing_rows({"prediction": {"tt": {"on_standing_ua": 0.0}}},
                                 {"op_standing_a": 0.0, "on_standing_a": 0.0})
    print("missing op_standing_ua: refused")


def sigma_design() -> dict:
    return {"prediction": {"tt": {"offset_z_3sigma_ua": 0.6, "op_sigma_ua": 2.0, "on_sigma_ua": 2.0}}}


def samples(iz_sigma_ua: float, io_sigma_ua: float, count: int = 40) -> list[dict[str, float]]:
    """Samples whose sample sigma is exactly the one asked for."""
    import numpy as np

    base = np.random.default_rng(7).standard_normal(count)
    base = (base - base.mean()) / base.std(ddof=1)
    return [{"iz_a": value * iz_sigma_ua * 1e-6, "op_a": value * io_sigma_ua * 1e-6,
             "on_a": -value * io_sigma_ua * 1e-6, "done": 1.0} for value in base]


@pytest.mark.parametrize("ratio, passed", [(1.349, True), (1.351, False), (0.651, True), (0.649, False)])
def test_offset_gate(ratio, passed):
    rows = prediction.sample_rows(sigma_design(), samples(0.2 * ratio, 2.0))
    verdicts = {row.name: row.passed for row in rows}
    print(f"3 sigma at {ratio:.3f} of the prediction: {verdicts}")
    assert verdicts.pop("z offset 3 sigma (uA)") is passed
    assert all(verdicts.values())


def test_offset_gate_factor_two():
    for ratio in (0.5, 2.0):
        rows = prediction.sample_rows(sigma_design(), samples(0.2 * ratio, 2.0 * ratio))
        print(f"every sigma at {ratio:g}x its prediction: {[row.passed for row in rows]}")
        assert not any(row.passed for row in rows)


def test_offset_gate_too_few_samples():
    with pytest.raises(PredictionError, match=r"39 mismatch samples came back, not 40"):
        prediction.sample_rows(sigma_design(), samples(0.2, 2.0, count=39))
    print("39 samples: refused")


def test_offset_gate_missing_prediction():
    design = sigma_design()
    del design["prediction"]["tt"]["op_sigma_ua"]
    with pytest.raises(PredictionError, match=r"op_sigma_ua must be a positive number"):
        prediction.sample_rows(design, samples(0.2, 2.0))
    print("missing op_sigma_ua: refused")


@pytest.mark.parametrize("text, words", [
    ("figure iz_a 1e-7\nfigure op_a 2e-7\nfigure done 1\n", r"the simulation printed no on_a"),
    ("figure iz_a 1e-7\nfigure op_a 2e-7\nfigure on_a x\nfigure done 1\n", r"not a number"),
    ("figure iz_a nan\nfigure op_a 2e-7\nfigure on_a 1e-7\nfigure done 1\n", r"'figure iz_a nan', which is not finite"),
    ("", r"the simulation printed no iz_a, op_a, on_a, done"),
], ids=["missing", "garbled", "nan", "empty"])
def test_read_sample_refused(text, words):
    with pytest.raises(PredictionError, match=words) as refused:
        prediction.read_sample(text)
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("design, words", [
    ({}, r"holds no \[compensation\]"),
    ({"compensation": {"source_cap_least_pf": 1.5}}, r"source_cap_most_pf must be a positive number"),
    ({"compensation": {"source_cap_least_pf": "1.5", "source_cap_most_pf": 10.0}}, r"source_cap_least_pf must be"),
], ids=["absent", "no_most", "text"])
def test_compensation_refused(design, words):
    with pytest.raises(PredictionError, match=words) as refused:
        prediction.compensation(design)
    print(f"refused: {refused.value}")


def test_compare_unpredicted_current():
    with pytest.raises(PredictionError, match=r"the design predicts no current for x_extra") as refused:
        prediction.compare(small(), figures(), {"x_fy": 10e-6, "x_extra": 1e-6})
    print(f"refused: {refused.value}")


# Read the design

def test_read_small(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(SMALL_DESIGN)
    found = prediction.read_design(path)
    print(f"small design: tt prediction {found['prediction']['tt']}")
    assert found["prediction"]["tt"]["rx_kohm"] == 2.6


@pytest.mark.parametrize("text, words", [
    (None, r"no design at .*; run rotor-trim size first"),
    ("[target]\nref = = 1.0\n", r"is not a readable design"),
    (b"\xff\xfe[target]\n", r"is not a readable design"),
    (SMALL_DESIGN.split("[prediction.tt]")[0], r"is not a design: it lacks \[prediction\]"),
    (SMALL_DESIGN.replace("prediction.tt", "prediction.ss"), r"holds no prediction at tt"),
    (SMALL_DESIGN.replace("rx_kohm = 2.6\n", ""), r"the tt prediction lacks rx_kohm"),
    (SMALL_DESIGN.replace("[prediction.tt.current_ua]\nx_fy = 10.0\n", ""), r"the tt prediction lacks current_ua"),
], ids=["missing", "garbled", "not_utf8", "no_prediction", "no_tt", "no_rx", "no_currents"])
def test_read_garbled(tmp_path, text, words):
    path = tmp_path / "design.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    with pytest.raises(PredictionError, match=words) as refused:
        prediction.read_design(path)
    print(f"refused: {refused.value}")


@pytest.mark.parametrize("old, new, words", [
    ("rx_kohm = 2.6", 'rx_kohm = "2.6"', r"the tt prediction's rx_kohm must be a positive number, not '2.6'"),
    ("gm_ma_v = 0.96", "gm_ma_v = 0.0", r"the tt prediction's gm_ma_v must be a positive number, not 0.0"),
    ("ia_ua = 7.8", "ia_ua = nan", r"the tt prediction's ia_ua must be a positive number, not nan"),
    ("x_fy = 10.0", "x_fy = -10.0", r"the tt prediction's current of x_fy must be a positive number, not -10.0"),
    ("x_fy = 10.0", "x_fy = true", r"the tt prediction's current of x_fy must be a positive number, not True"),
], ids=["rx_text", "gm_zero", "ia_nan", "current_negative", "current_bool"])
def test_read_garbled_values(tmp_path, old, new, words):
    path = tmp_path / "design.toml"
    path.write_text(SMALL_DESIGN.replace(old, new))
    with pytest.raises(PredictionError, match=words) as refused:
        prediction.read_design(path)
    print(f"{new}: refused: {refused.value}")


def test_main_missing_design(tmp_path, capsys):
    status = prediction.main([str(tmp_path / "absent.toml"), "--out", str(tmp_path / "run")])
    printed = capsys.readouterr()
    print(f"missing design: exit {status}, {printed.err.strip()}")
    assert status == 2
    assert printed.err.startswith("prediction check failed: no design at ")


# Specification of the design and run folder

def offline(monkeypatch, runs: list) -> None:
    """Stand in for ngspice with the canned output of the sourced design, and note every run folder."""
    def simulate(design, folder, corner=prediction.CORNER):
        runs.append(folder)
        return prediction_cases.SOURCED_OUTPUT

    monkeypatch.setattr(prediction, "simulate", simulate)
    monkeypatch.setattr(prediction, "sweep_nonlinearity", lambda folder, ref: (0.3, 0.4))
    monkeypatch.setattr(prediction, "dynamic_rows", lambda design, folder, corner=prediction.CORNER: [])


def test_check_prints_spec(tmp_path, monkeypatch, capsys):
    path = tmp_path / "design.toml"
    path.write_text(prediction_cases.SOURCED_DESIGN)
    runs = []
    offline(monkeypatch, runs)
    status = prediction.main([str(path), "--out", str(tmp_path / "run")])
    printed = capsys.readouterr()
    print(f"sourced design, ngspice stood in: exit {status}\n{printed.out}{printed.err}")
    assert status == 0
    assert printed.out.splitlines()[0] == f"design {path}, sized from specs/small.toml"
    assert "prediction check passed" in printed.out
    assert runs == [tmp_path / "run"]


@pytest.mark.parametrize("old, new, words", [
    ('[source]\nspec = "specs/small.toml"\n', "", r"names no specification \(\[source\] spec\); size it again"),
    ('spec = "specs/small.toml"\n', "", r"names no specification \(\[source\] spec\)"),
    ('[source]\nspec = "specs/small.toml"\n', 'source = "specs/small.toml"\n', r"names no specification"),
    ('spec = "specs/small.toml"', "spec = 3", r"\[source\] spec must name the specification file, not 3"),
    ('spec = "specs/small.toml"', 'spec = " "', r"\[source\] spec must name the specification file, not ' '"),
], ids=["no_table", "no_key", "not_table", "number", "blank"])
def test_check_no_spec(tmp_path, monkeypatch, capsys, old, new, words):
    path = tmp_path / "design.toml"
    text = prediction_cases.SOURCED_DESIGN.replace(old, new)
    assert text != prediction_cases.SOURCED_DESIGN
    path.write_text(text)
    runs = []
    offline(monkeypatch, runs)
    status = prediction.main([str(path), "--out", str(tmp_path / "run")])
    printed = capsys.readouterr()
    print(f"{old.strip()!r} as {new.strip()!r}: exit {status}, {printed.err.strip()}")
    assert status == 2
    assert printed.err.startswith("prediction check failed: ")
    assert re.search(words, printed.err)
    assert "sized from" not in printed.out
    assert runs == []


@pytest.mark.parametrize("corner", list(prediction.PROCESSES))
def test_default_run_folder(tmp_path, monkeypatch, corner):
    called = []

    def check(path, folder, name):
        called.append((folder, name))
        return 0

    monkeypatch.setattr(prediction, "check", check)
    assert prediction.main([str(tmp_path / "design.toml"), "--corner", corner]) == 0
    assert prediction.main([str(tmp_path / "design.toml"), "--corner", corner, "--out", str(tmp_path / "run")]) == 0
    print(f"{corner}: run folders {[str(folder) for folder, _ in called]}")
    assert called == [(Path("build") / "prediction" / corner, corner), (tmp_path / "run", corner)]


# Deck

def test_deck_fingers(design):
    text = prediction.deck(design, Path("/kit/sky130.lib.spice"))
    instances = {}
    for line in text.splitlines():
        if match := re.match(r"^x(\w+)_(\d+) ", line):
            instances.setdefault(match.group(1), []).append((int(match.group(2)), line))
    groups = prediction.core(design)
    capacitors = prediction.capacitors(design)
    print(f"{len(groups)} core groups, {len(capacitors)} capacitors, "
          f"{sum(len(lines) for lines in instances.values())} instances")
    assert capacitors, "the design holds no compensation capacitor"
    assert set(instances) == {item["name"] for item in groups} | {item["name"] for item in capacitors}
    for item in capacitors:
        lines = instances[item["name"]]
        print(f"  {item['name']}: {item['count']} units of {item['w_um']} x {item['l_um']} um, {item['top']} to {item['bottom']}")
        assert [index for index, _ in lines] == list(range(item["count"]))
        for _, line in lines:
            assert line.split()[1:3] == [item["top"], item["bottom"]]
            assert line.endswith(f"sky130_fd_pr__cap_mim_m3_1 w={item['w_um']} l={item['l_um']}")
    for item in groups:
        lines = instances[item["name"]]
        print(f"  {item['name']}: {item['fingers']} fingers, {len(lines)} instances")
        assert [index for index, _ in lines] == list(range(item["fingers"]))
        for _, line in lines:
            assert line.endswith(f"{prediction.MODELS[item['kind']]} w={item['finger_um']} l={item['l_um']}")
    assert not re.search(r"(?<![\w])m\s*=", text, re.IGNORECASE)
    assert "mult" not in text.lower()
    assert "set num_threads=1" in text


# ngspice at tt

def test_prediction_check(tmp_path):
    if not DESIGN.is_file():
        pytest.fail(f"no design at {DESIGN}; run make size first")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    command = [sys.executable, "-m", "rotor_trim.prediction", str(DESIGN), "--out", str(tmp_path / "run")]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    print(f"python -m rotor_trim.prediction {DESIGN} --out {tmp_path / 'run'}: exit {result.returncode}")
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    assert result.returncode == 0
    assert "prediction check passed" in result.stdout
    spec = tomllib.loads(DESIGN.read_text())["source"]["spec"]
    assert result.stdout.splitlines()[0] == f"design {DESIGN}, sized from {spec}"


# Fault vt_for_2vt

def digest(path: Path) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def test_fault_vt_for_2vt(tmp_path):
    clean = ROOT / "src" / "rotor_trim" / "sizing.py"
    before = digest(clean)
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    with FAULT.open() as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=copy, stdin=patch, capture_output=True, text=True, timeout=60)
    print(f"patch -p1 < {FAULT.name} in {copy}: exit {applied.returncode}, {applied.stdout.strip()}")
    assert applied.returncode == 0

    # Call the patched rx_ohm in its own interpreter, so that the clean module stays loaded here
    gm_id, pair = 12.0, 16e-6
    call = f"from rotor_trim.sizing import rx_ohm; print(repr(rx_ohm({gm_id!r}, {pair!r})))"
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    result = subprocess.run([sys.executable, "-c", call], env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    patched = float(result.stdout)
    found = sizing.rx_ohm(gm_id, pair)
    print(f"Rx at gm/ID {gm_id:g}, pair {pair * 1e6:g} uA: clean {found:.2f} Ohm, patched {patched:.2f} Ohm")
    assert patched == pytest.approx(found / 2, rel=1e-12)
    assert digest(clean) == before
