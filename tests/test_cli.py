"""Command line tests"""

from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import design_cases  # noqa: E402
import spec_cases  # noqa: E402

DESIGN = design_cases.DEFAULT
CELLS = [f"trim_{kind}_b{bits}" for kind in ("ia", "ib") for bits in range(1, 6)]


def run(*arguments, cwd: Path = ROOT, source: Path = ROOT / "src") -> subprocess.CompletedProcess:
    """rotor-trim as a subprocess, with PYTHONPATH at source."""
    environment = dict(os.environ, PYTHONPATH=str(source))
    command = [sys.executable, "-m", "rotor_trim", *map(str, arguments)]
    result = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=600)
    print(f"rotor-trim {' '.join(map(str, arguments))} (in {cwd}): exit {result.returncode}", flush=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(f"  {line}")
    return result


def assert_refused(result: subprocess.CompletedProcess, words: str, out: Path) -> None:
    assert result.returncode == 2
    assert result.stderr.startswith("rotor-trim: ")
    assert re.search(words, result.stderr)
    assert "Traceback" not in result.stderr
    assert not out.exists()


def views(out: Path, cell: str) -> list[Path]:
    return [out / "netlists" / f"{cell}.spice", out / "gds" / f"{cell}.gds", out / "lef" / f"{cell}.lef"]


def test_unknown_cell(tmp_path):
    out = tmp_path / "out"
    result = run("compile", "--spec", ROOT / "specs" / "cccta.toml", "--design", DESIGN, "--out", out, "trim_ia_b1",
                 "trim_ia_b6")
    assert_refused(result, r"unknown cells trim_ia_b6; the cells are ", out)
    listed = result.stderr.split("the cells are ")[1].strip().split(", ")
    assert listed == CELLS


@pytest.mark.parametrize("name, edits, words", spec_cases.PAST, ids=[case[0] for case in spec_cases.PAST])
def test_bad_spec(tmp_path, name, edits, words):
    spec = spec_cases.write(tmp_path / f"{name}.toml", edits)
    out = tmp_path / "out"
    assert_refused(run("compile", "--spec", spec, "--design", DESIGN, "--out", out), words, out)


@pytest.mark.parametrize("name, edits, design_edits, words", spec_cases.PAST_REACH,
                         ids=[case[0] for case in spec_cases.PAST_REACH])
def test_out_of_reach(tmp_path, name, edits, design_edits, words):
    spec = spec_cases.write(tmp_path / f"{name}.toml", edits)
    design = design_cases.write(tmp_path / f"{name}_design.toml", design_edits)
    out = tmp_path / "out"
    assert_refused(run("compile", "--spec", spec, "--design", design, "--out", out, "trim_ia_b1"), words, out)


# Designs

@pytest.mark.parametrize("name, edits, words", design_cases.PAST, ids=[case[0] for case in design_cases.PAST])
def test_bad_design(tmp_path, name, edits, words):
    design = design_cases.write(tmp_path / f"{name}.toml", edits)
    out = tmp_path / "out"
    assert_refused(run("compile", "--design", design, "--out", out), words, out)


def test_missing_and_garbled_design(tmp_path):
    out = tmp_path / "out"
    result = run("compile", "--design", tmp_path / "absent.toml", "--out", out)
    assert_refused(result, r"no design at .*absent.toml; `make size` writes it", out)
    assert_refused(run("compile", "--design", tmp_path, "--out", out), "no design at", out)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[trim.ia\nbase = 16\n")
    assert_refused(run("compile", "--design", garbled, "--out", out), "not a valid design", out)

    # Check a design cut off ahead of [trim.ib]
    cut = tmp_path / "cut.toml"
    text = DESIGN.read_text()
    cut.write_text(text[:text.index("[trim.ib]")])
    assert_refused(run("compile", "--design", cut, "--out", out), r"the design has no \[trim.ib\] table", out)


def test_base_14_design(tmp_path):
    out = tmp_path / "out"
    result = run("compile", "--design", design_cases.BASE_14, "--out", out, "trim_ia_b5", "trim_ib_b5", "trim_ib_b1")
    assert result.returncode == 0, result.stderr
    for cell, count in (("trim_ia_b5", 14), ("trim_ib_b5", 14), ("trim_ib_b1", 2)):
        text = (out / "netlists" / f"{cell}.spice").read_text()
        mirrors = [line for line in text.splitlines() if line.startswith("Xbase") and line.split()[0].endswith("_mirror")]
        print(f"{cell}: {len(mirrors)} base mirrors")
        assert len(mirrors) == count
        assert text.startswith(f"* {cell}: written by rotor_trim.netlist from specs/cccta.toml and "
                               f"{design_cases.BASE_14};")


def test_missing_and_garbled_spec(tmp_path):
    out = tmp_path / "out"
    assert_refused(run("compile", "--spec", tmp_path / "absent.toml", "--design", DESIGN, "--out", out),
                   "no such specification", out)
    assert_refused(run("compile", "--spec", tmp_path, "--design", DESIGN, "--out", out), "no such specification", out)

    # Check text that is not TOML, and bytes that are not text
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[trim_ia\npolarity = n\n")
    assert_refused(run("compile", "--spec", garbled, "--design", DESIGN, "--out", out), "not valid TOML", out)
    binary = tmp_path / "binary.toml"
    binary.write_bytes(bytes(range(256)))
    assert_refused(run("compile", "--spec", binary, "--design", DESIGN, "--out", out), "not valid TOML", out)

    # Check a cut-off file
    cut = tmp_path / "cut.toml"
    text = (ROOT / "specs" / "cccta.toml").read_text()
    cut.write_text(text[:text.index("[trim_ib]")])
    assert_refused(run("compile", "--spec", cut, "--design", DESIGN, "--out", out), r"no \[trim_ib\] table", out)


@pytest.mark.parametrize("name, edits, design_edits, cells", spec_cases.INSIDE,
                         ids=[case[0] for case in spec_cases.INSIDE])
def test_inside_limit_draws(tmp_path, name, edits, design_edits, cells):
    spec = spec_cases.write(tmp_path / f"{name}.toml", edits)
    design = design_cases.write(tmp_path / f"{name}_design.toml", design_edits)
    out = tmp_path / "out"
    result = run("compile", "--spec", spec, "--design", design, "--out", out, *cells)
    assert result.returncode == 0, result.stderr
    for cell in cells:
        for path in views(out, cell):
            assert path.stat().st_size > 0
    assert sorted(path.name for path in (out / "gds").iterdir()) == sorted(f"{cell}.gds" for cell in cells)


def test_default_spec_from_any_folder(tmp_path):
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    result = run("compile", "trim_ia_b1", cwd=elsewhere)
    assert result.returncode == 0, result.stderr
    for path in views(elsewhere / "build", "trim_ia_b1"):
        assert path.stat().st_size > 0

    # Compare with the netlist built from the named specification and design at the project root
    named = tmp_path / "named"
    result = run("compile", "--spec", "specs/cccta.toml", "--design", "build/design.toml", "--out", named, "trim_ia_b1")
    assert result.returncode == 0, result.stderr
    netlist = (elsewhere / "build" / "netlists" / "trim_ia_b1.spice").read_text()
    assert netlist == (named / "netlists" / "trim_ia_b1.spice").read_text()
    assert netlist.startswith("* trim_ia_b1: written by rotor_trim.netlist from specs/cccta.toml and build/design.toml;")


def project_copy(tmp_path: Path, design: Path | None = DESIGN) -> Path:
    """The sources of the project, a specification with 1.2 um IA units, and a design unless none is given."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "specs").mkdir()
    spec_cases.write(copy / "specs" / "cccta.toml", spec_cases.both("trim_ia", 1.2))
    if design is not None:
        (copy / "build").mkdir()
        shutil.copy(design, copy / "build" / "design.toml")
    return copy


def test_default_design_follows_a_copy(tmp_path):
    copy = project_copy(tmp_path, design_cases.BASE_14)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    result = run("compile", "trim_ia_b5", cwd=elsewhere, source=copy / "src")
    assert result.returncode == 0, result.stderr
    netlist = (elsewhere / "build" / "netlists" / "trim_ia_b5.spice").read_text()
    assert sum(line.startswith("Xbase") for line in netlist.splitlines()) == 2 * 14


def test_no_default_design(tmp_path):
    copy = project_copy(tmp_path, design=None)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    result = run("compile", "trim_ia_b1", cwd=elsewhere, source=copy / "src")
    assert_refused(result, r"no design at .*copy/build/design.toml; `make size` writes it", elsewhere / "build")


def test_default_spec_follows_a_copy(tmp_path):
    copy = project_copy(tmp_path)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    result = run("compile", "trim_ia_b1", cwd=elsewhere, source=copy / "src")
    assert result.returncode == 0, result.stderr
    netlist = (elsewhere / "build" / "netlists" / "trim_ia_b1.spice").read_text()
    assert " w=1.2 " in netlist and " w=1 " not in netlist


def test_no_default_spec(tmp_path):
    site = tmp_path / "lib" / "python3" / "site-packages"
    shutil.copytree(ROOT / "src" / "rotor_trim", site / "rotor_trim", ignore=shutil.ignore_patterns("__pycache__"))
    out = tmp_path / "out"
    result = run("compile", "--out", out, "trim_ia_b1", cwd=tmp_path, source=site)
    assert_refused(result, r"no default specification .*; give one with --spec", out)
    assert not (tmp_path / "build").exists()

    # Check that a named specification and design still compile
    result = run("compile", "--spec", ROOT / "specs" / "cccta.toml", "--design", DESIGN, "--out", out, "trim_ia_b1",
                 cwd=tmp_path, source=site)
    assert result.returncode == 0, result.stderr


def test_out_is_a_file(tmp_path):
    out = tmp_path / "out"
    out.write_text("not a folder\n")
    result = run("compile", "--spec", ROOT / "specs" / "cccta.toml", "--design", DESIGN, "--out", out, "trim_ia_b1")
    assert result.returncode == 1
    assert result.stderr.startswith("rotor-trim: ") and "Traceback" not in result.stderr
    assert out.read_text() == "not a folder\n"


def test_no_command():
    result = run()
    assert result.returncode == 2
    assert "usage: rotor-trim" in result.stderr


# Sizing refusals and the design file

def stale_design(out: Path) -> list[Path]:
    """A design and a .partial left by an earlier run at out."""
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("# rotor-trim design, written by rotor-trim size from specs/cccta.toml\n")
    partial = out.with_suffix(".partial")
    partial.write_text("cut off\n")
    return [out, partial]


def test_refused_size_removes_design(tmp_path):
    spec = spec_cases.write(tmp_path / "rx_10_ohm.toml", {"target.rx_kohm": 0.01})
    out = tmp_path / "build" / "design.toml"
    left = stale_design(out)
    result = run("size", "--spec", spec, "--out", out)
    assert_refused(result, r"Rx = 0.01 kOhm and gm = 0.96 mA/V are out of reach", out)
    for path in left:
        assert not path.exists()
        assert f"removed {path}" in result.stdout


def test_missing_spec_removes_design(tmp_path):
    out = tmp_path / "build" / "design.toml"
    left = stale_design(out)
    assert_refused(run("size", "--spec", tmp_path / "absent.toml", "--out", out), "no such specification", out)
    assert not any(path.exists() for path in left)


@pytest.mark.parametrize("spec_name", ["cccta.toml", "cccta.partial"], ids=["design", "partial"])
def test_size_out_is_spec(tmp_path, spec_name):
    spec = spec_cases.write(tmp_path / spec_name, {})
    text = spec.read_text()
    result = run("size", "--spec", spec, "--out", tmp_path / "cccta.toml")
    assert result.returncode == 2
    assert re.search(r"rotor-trim: --out .* would overwrite the specification", result.stderr)
    assert spec.read_text() == text


def test_size_out_not_a_design(tmp_path):
    # A mistyped --out that names some other file is refused and left as it was
    spec = spec_cases.write(tmp_path / "cccta.toml", {})
    other = tmp_path / "notes.txt"
    other.write_text("bench notes\n")
    result = run("size", "--spec", spec, "--out", other)
    print(f"size --out {other.name}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 2
    assert re.search(r"rotor-trim: --out .*notes.txt is not a rotor-trim design, so it is left in place", result.stderr)
    assert other.read_text() == "bench notes\n"


@pytest.mark.parametrize("jobs, words", [(None, None), ("3", "--jobs 3")], ids=["default", "jobs_3"])
def test_make_gmid_jobs(jobs, words):
    command = ["make", "-n", "gmid"] + ([f"JOBS={jobs}"] if jobs else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    lines = [line for line in result.stdout.splitlines() if "-m rotor_trim gmid" in line]
    print(f"{' '.join(command)}: exit {result.returncode}, {lines}")
    assert result.returncode == 0 and len(lines) == 1
    if words:
        assert lines[0].split()[-2:] == words.split()
    else:
        assert "--jobs" not in lines[0]


def test_case_writer_round_trip(tmp_path):
    from rotor_trim.circuit import load_spec

    # NaN is unequal to itself, so compare the specifications as JSON text
    for name, edits, *_ in spec_cases.PAST + spec_cases.INSIDE:
        written = load_spec(spec_cases.write(tmp_path / f"{name}.toml", edits))
        print(f"{name}: read back", flush=True)
        assert json.dumps(written, sort_keys=True) == json.dumps(spec_cases.edited(edits), sort_keys=True)


def test_design_writer_round_trip(tmp_path):
    from rotor_trim.circuit import load_design

    edits = [case[1] for case in design_cases.PAST + design_cases.INSIDE + design_cases.BENCH_PAST + design_cases.DECK_EDITS]
    edits += [case[2] for case in spec_cases.INSIDE + spec_cases.PAST_REACH]
    for index, edit in enumerate(edits):
        written = load_design(design_cases.write(tmp_path / f"design{index}.toml", edit))
        print(f"{edit}: read back", flush=True)
        assert json.dumps(written, sort_keys=True) == json.dumps(design_cases.edited(edit), sort_keys=True)


# The design as a file target of make

def make_tree(tmp_path: Path) -> Path:
    """Makefile, specification and sources with their times, and a design and table list newer than all."""
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "src", tree / "src", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "specs", tree / "specs")
    shutil.copy2(ROOT / "Makefile", tree / "Makefile")
    (tree / "build").mkdir()
    (tree / "build" / "gmid.list").write_text("nfet_01v8_tt_27.npz 1 1.0\n")
    shutil.copy(DESIGN, tree / "build" / "design.toml")
    (tree / "build" / "design.spec").write_text("specs/cccta.toml\n")

    # Date every source back, and the build files after them but still in the past
    now = time.time()
    for path in tree.rglob("*"):
        os.utime(path, (now - 1000, now - 1000))
    for name, age in (("gmid.list", 600), ("design.spec", 600), ("design.toml", 500)):
        os.utime(tree / "build" / name, (now - age, now - age))
    return tree


def planned(tree: Path, *arguments: str) -> list[str]:
    result = subprocess.run(["make", "-n", *arguments], cwd=tree, capture_output=True, text=True, timeout=60)
    print(f"make -n {' '.join(arguments)}: exit {result.returncode}")
    for line in result.stdout.splitlines():
        print(f"  {line}")
    return result.stdout.splitlines()


def sizes(lines: list[str]) -> bool:
    return any("-m rotor_trim size " in line for line in lines)


@pytest.mark.parametrize("touched, resized", [
    ("src/rotor_trim/layout/array.py", False),
    ("src/rotor_trim/netlist.py", False),
    ("src/rotor_trim/sizing.py", True),
    ("src/rotor_trim/circuit.py", True),
    ("src/rotor_trim/gmid/table.py", True),
    ("specs/cccta.toml", True),
    ("build/gmid.list", True),
], ids=["layout", "netlist", "sizing", "circuit", "gmid", "spec", "tables"])
def test_make_design_target(tmp_path, touched, resized):
    tree = make_tree(tmp_path)
    lines = planned(tree, "all")
    assert not sizes(lines)
    assert not any("-m rotor_trim gmid" in line for line in lines)
    assert any("-m rotor_trim compile --spec specs/cccta.toml --design build/design.toml" in line for line in lines)
    assert any("-m rotor_trim.dac deck --spec specs/cccta.toml --design build/design.toml" in line for line in lines)

    # Make the one file newer than the design
    later = (tree / "build" / "design.toml").stat().st_mtime + 100
    os.utime(tree / touched, (later, later))
    assert sizes(planned(tree, "all")) == resized
    assert sizes(planned(tree, "check-prediction")) == resized


def test_make_design_missing(tmp_path):
    tree = make_tree(tmp_path)
    (tree / "build" / "design.toml").unlink()
    assert sizes(planned(tree, "all"))
    (tree / "build" / "gmid.list").unlink()
    lines = planned(tree, "all")
    tool = [index for index, line in enumerate(lines) if "-m rotor_trim gmid" in line]
    size = [index for index, line in enumerate(lines) if "-m rotor_trim size " in line]
    assert len(tool) == len(size) == 1 and tool[0] < size[0]


def test_make_design_other_spec(tmp_path):
    tree = make_tree(tmp_path)
    (tree / "specs" / "other.toml").write_text((tree / "specs" / "cccta.toml").read_text())
    os.utime(tree / "specs" / "other.toml", (1000, 1000))
    assert any("--spec specs/other.toml --out build/design.toml" in line
               for line in planned(tree, "all", "SPEC=specs/other.toml"))
