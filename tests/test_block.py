"""CCCTA block netlist"""

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from rotor_trim import block
from rotor_trim.block import BlockError
from rotor_trim.gmid.sweep import library

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "block"))

import block_cases  # noqa: E402

DESIGN = block_cases.DESIGN
PORTS = "VDD VSS REF IBIAS Y X Z OP ON TA0 TA1 TA2 TA3 TA4 TB0 TB1 TB2 TB3 TB4"
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
PREVIOUS = "* previous netlist\n"
SUPPLY_UA = (100.0, 400.0)


@pytest.fixture(scope="module")
def written(tmp_path_factory) -> str:
    out = tmp_path_factory.mktemp("block") / "cccta.spice"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "rotor_trim.block", str(DESIGN), "--out", str(out)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(f"rotor_trim.block {DESIGN.name}: exit {result.returncode}\n{result.stdout}{result.stderr}", flush=True)
    assert result.returncode == 0
    assert re.fullmatch(rf"wrote {re.escape(str(out))}: \d+ devices, 2 capacitors, 12 instances\n", result.stdout)
    assert not out.with_name("cccta.spice.partial").exists()
    return out.read_text()


def design() -> dict:
    return tomllib.loads(DESIGN.read_text())


def cell_lines(text: str, cell: str) -> list[str]:
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {cell} "))
    end = lines.index(f".ends {cell}", start)
    return lines[start + 1:end]


# Written netlist

def test_header(written):
    first = written.splitlines()[0]
    print(first)
    assert first == f"* cccta: written by rotor_trim.block from {DESIGN}; rebuild with make, do not edit"


def test_port_order(written):
    subcircuits = [line for line in written.splitlines() if line.startswith(".subckt")]
    print("\n".join(subcircuits))
    assert subcircuits == [".subckt trim_input VDD VSS BIAS PIN OUT", f".subckt cccta {PORTS}"]


def test_group_fingers(written):
    lines = cell_lines(written, "cccta")
    groups = design()["device"]
    for group in groups:
        model = f"sky130_fd_pr__{group['kind']}_01v8"
        fingers = [line.split() for line in lines if re.match(rf"X{group['name']}_\d+ ", line)]
        print(f"{group['name']}: {len(fingers)} fingers against {group['fingers']}")
        assert [words[0] for words in fingers] == [f"X{group['name']}_{k}" for k in range(group["fingers"])]
        for words in fingers:
            assert words[1:6] == [group["drain"], group["gate"], group["source"], group["bulk"], model]
            assert float(words[6].removeprefix("w=")) == pytest.approx(group["finger_um"], abs=5e-4)
            assert float(words[7].removeprefix("l=")) == pytest.approx(group["l_um"], abs=5e-4)
    assert {"b_nd", "b_nra", "b_pra", "b_prc", "b_nref"} <= {group["name"] for group in groups}


def test_capacitor_units(written):
    lines = cell_lines(written, "cccta")
    for capacitor in design()["capacitor"]:
        units = [line for line in lines if re.match(rf"X{capacitor['name']}_\d+ ", line)]
        print(f"{capacitor['name']}: {units}")
        assert units == [f"X{capacitor['name']}_{k} {capacitor['top']} {capacitor['bottom']} sky130_fd_pr__cap_mim_m3_1 "
                         f"w={capacitor['w_um']:g} l={capacitor['l_um']:g}" for k in range(capacitor["count"])]


def test_no_multiplier(written):
    assert not re.search(r"\bm\s*=", written, re.IGNORECASE)


def test_only_allowed_elements(written):
    for cell, allowed in (("trim_input", KIT), ("cccta", KIT | {"trim_input", "trim_ia_b5", "trim_ib_b5"})):
        lines = cell_lines(written, cell)
        models = [[word for word in line.split() if "=" not in word][-1] for line in lines]
        print(f"{cell}: {len(lines)} elements, models {sorted(set(models))}")
        assert all(line.startswith("X") for line in lines)
        assert set(models) <= allowed


def test_instances(written):
    lines = cell_lines(written, "cccta")
    instances = [line for line in lines if not line.split()[-1].startswith("w=") and "sky130" not in line]
    print("\n".join(instances))
    assert instances == [
        "Xtrim_ia VDD VSS IAREF ba ta0_buffered ta1_buffered ta2_buffered ta3_buffered ta4_buffered trim_ia_b5",
        "Xtrim_ib VDD VSS IBREF bb tb0_buffered tb1_buffered tb2_buffered tb3_buffered tb4_buffered trim_ib_b5",
        *[f"Xin_{pin.lower()} VDD VSS IBIAS {pin} {pin.lower()}_buffered trim_input" for pin in PORTS.split()[9:]]]


def test_trim_input(written):
    lines = cell_lines(written, "trim_input")
    print("\n".join(lines))
    assert lines == ["XPULL PIN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4",
                     "XINV1N MID PIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                     "XINV1P MID PIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
                     "XINV2N OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
                     "XINV2P OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15"]


def test_check_passes(written):
    counts = block.check(written, design())
    print(counts)
    assert counts == {"devices": sum(group["fingers"] for group in design()["device"]), "capacitors": 2, "instances": 12}


# Refused designs

def refused(tmp_path, capsys, text, words: str, previous: bool) -> None:
    path = tmp_path / "design.toml"
    if isinstance(text, bytes):
        path.write_bytes(text)
    elif text is not None:
        path.write_text(text)
    out = tmp_path / "netlists" / "cccta.spice"
    if previous:
        out.parent.mkdir()
        out.write_text(PREVIOUS)
    status = block.main([str(path), "--out", str(out)])
    printed = capsys.readouterr()
    print(f"exit {status}: {printed.err.strip()}")
    assert status == 2
    assert printed.err.startswith("rotor-trim: ")
    assert re.search(words, printed.err.strip())
    assert printed.out == ""
    assert not out.with_name("cccta.spice.partial").exists()
    if previous:
        assert out.read_text() == PREVIOUS
    else:
        assert not out.parent.exists()


@pytest.mark.parametrize("name, edits, words", block_cases.REFUSED, ids=[case[0] for case in block_cases.REFUSED])
def test_refused(tmp_path, capsys, name, edits, words):
    refused(tmp_path, capsys, block_cases.edited(DESIGN.read_text(), edits), words, previous=False)


@pytest.mark.parametrize("name, edits, words", block_cases.REFUSED[:4], ids=[case[0] for case in block_cases.REFUSED[:4]])
def test_refused_keeps_previous(tmp_path, capsys, name, edits, words):
    refused(tmp_path, capsys, block_cases.edited(DESIGN.read_text(), edits), words, previous=True)


@pytest.mark.parametrize("previous", [False, True])
@pytest.mark.parametrize("text, words", [
    (None, r"no design at .*design\.toml; run rotor-trim size first"),
    ("", r"has no \[\[device\]\]"),
    ("* not a design\n.subckt cccta VDD VSS\n", r"not valid TOML"),
    (b"\xff\xfe[[device]]\n", r"not UTF-8 text"),
    ("[[device]]\nname = \"x_fy\"\nstage = \"core\"\nfingers = [\n", r"not valid TOML"),
], ids=["missing", "empty", "spice", "binary", "cut_short"])
def test_refused_unreadable(tmp_path, capsys, text, words, previous):
    refused(tmp_path, capsys, text, words, previous)


def test_refused_command(tmp_path):
    out = tmp_path / "cccta.spice"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "rotor_trim.block", str(tmp_path / "absent.toml"), "--out", str(out)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 2
    assert result.stderr.startswith("rotor-trim: no design at ")
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_refused_out_on_design(tmp_path, capsys):
    path = tmp_path / "design.toml"
    shutil.copy(DESIGN, path)
    status = block.main([str(path), "--out", str(path)])
    printed = capsys.readouterr()
    print(f"exit {status}: {printed.err.strip()}")
    assert status == 2
    assert "would overwrite the design" in printed.err
    assert path.read_text() == DESIGN.read_text()


@pytest.mark.parametrize("name, edits, present, absent", block_cases.ACCEPTED, ids=[case[0] for case in block_cases.ACCEPTED])
def test_accepted(tmp_path, capsys, name, edits, present, absent):
    path = tmp_path / "design.toml"
    path.write_text(block_cases.edited(DESIGN.read_text(), edits))
    out = tmp_path / "cccta.spice"
    status = block.main([str(path), "--out", str(out)])
    print(f"{name}: exit {status}, {capsys.readouterr().out.strip()}")
    assert status == 0
    text = out.read_text()
    assert present in text
    assert absent not in text


# Check of broken texts

@pytest.mark.parametrize("name, edits, words", block_cases.BROKEN, ids=[case[0] for case in block_cases.BROKEN])
def test_check_refuses(written, name, edits, words):
    text = block_cases.edited(written, edits)
    with pytest.raises(BlockError) as error:
        block.check(text, design())
    print(f"{name}: {error.value}")
    assert re.search(words, str(error.value))


def test_netlister_fault_fails_command(tmp_path, capsys, monkeypatch):
    """A netlister that writes a wrong finger count must fail the command and leave the last netlist."""
    netlist = block.netlist
    monkeypatch.setattr(block, "netlist", lambda *arguments: re.sub(r"^Xb_nd_0 .*\n", "", netlist(*arguments),
                                                                      flags=re.MULTILINE))
    out = tmp_path / "cccta.spice"
    out.write_text(PREVIOUS)
    status = block.main([str(DESIGN), "--out", str(out)])
    printed = capsys.readouterr()
    print(f"exit {status}: {printed.err.strip()}")
    assert status == 1
    assert re.search(r"^rotor-trim: the written netlist fails its check, so it is not kept: group b_nd has 15 fingers",
                     printed.err)
    assert out.read_text() == PREVIOUS
    assert not out.with_name("cccta.spice.partial").exists()


# ngspice operating point

def test_ngspice_op(written, tmp_path):
    """The text is legal SPICE with the kit and the committed arrays; this is no judgement of the design."""
    for cell in ("trim_ia_b5", "trim_ib_b5"):
        shutil.copy(ROOT / "netlists" / f"{cell}.spice", tmp_path)
    (tmp_path / "cccta.spice").write_text(written)
    pins = [pin.lower() for pin in PORTS.split()[9:]]
    deck = ["* rotor-trim block netlist operating point",
            f".lib {library()} tt",
            ".include trim_ia_b5.spice", ".include trim_ib_b5.spice", ".include cccta.spice",
            "vdd vdd 0 1.8",
            *[f"v{net} {net} 0 1.0" for net in ("ref", "y", "z", "op", "on")],
            "ibias 0 ibias 1u",
            *[f"v{pin} {pin} 0 0" for pin in pins],
            f"xdut vdd 0 ref ibias y x z op on {' '.join(pins)} cccta",
            ".control", "set num_threads=1", "op", "let idd = -i(vdd)", "print idd v(x) v(ibias)", ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    print(f"ngspice in {tmp_path}", flush=True)
    result = subprocess.run(["ngspice", "-n", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)
    output = result.stdout + result.stderr
    (tmp_path / "ngspice.log").write_text(output)
    assert result.returncode == 0, output[-2000:]
    assert "aborted" not in output.lower(), output[-2000:]
    found = re.findall(r"^idd\s*=\s*(\S+)\s*$", output, re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    supply_ua = float(found[0]) * 1e6
    for line in output.splitlines():
        if re.match(r"^(idd|v\(\w+\))\s*=", line):
            print(f"  {line}")
    print(f"supply current {supply_ua:.1f} uA, limits {SUPPLY_UA[0]:g} to {SUPPLY_UA[1]:g} uA")
    assert SUPPLY_UA[0] <= supply_ua <= SUPPLY_UA[1]
