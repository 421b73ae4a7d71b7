"""Layout check tests"""

from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

from rotor_trim import layout_check
from rotor_trim.layout_check import check_gds, main

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import layout_cases  # noqa: E402
import synthetic_array  # noqa: E402

CELLS = [f"trim_{kind}_b{bits}" for kind in ("ia", "ib") for bits in range(1, 6)]

# Words that the fault of each variant must contain
FAULTS = {
    "ring_gap": "no closed",
    "ring_corner": "no closed",
    "wrong_tap": "no closed",
    "no_ring": "no closed",
    "missing_dummy": "not a dummy",
    "dummy_gate_open": "gate 1 off the ring net",
    "dummy_diffusion_open": "not a dummy: diffusion",
    "gate_short": "not a series stack",
    "stray_unit": "outside the",
    "split_ring": "outside the",
    "ring_well_flipped": "no closed",
    "three_gates": "more than two gates",
    "renamed": "unknown kind",
    "rail_unlabelled": "label on metal in the top cell",
    "rail_label_moved": "ring is not on",
    "garbled": "unreadable GDS",
    "truncated": "unreadable GDS",
    "missing": "no such file",
}


def polarity_of(path: Path) -> str:
    return "n" if path.stem.startswith("trim_ia") else "p"


@pytest.fixture(scope="session")
def built(tmp_path_factory) -> Path:
    """Every trim array as the compiler draws it."""
    from rotor_trim.cli import compile_arrays

    out = tmp_path_factory.mktemp("build")
    print(f"compiling {len(CELLS)} arrays into {out}", flush=True)
    started = time.monotonic()
    compile_arrays(str(ROOT / "specs" / "cccta.toml"), out, CELLS)
    print(f"compiled in {time.monotonic() - started:.1f} s", flush=True)
    return out / "gds"


@pytest.fixture(scope="module", params=["synthetic_n", "synthetic_p", "built_ia", "built_ib"])
def clean(request, tmp_path_factory) -> Path:
    source = request.param
    if source.startswith("built"):
        path = request.getfixturevalue("built") / f"trim_{source[-2:]}_b1.gds"
    else:
        polarity = source[-1]
        name = "trim_ia_b1" if polarity == "n" else "trim_ib_b1"
        path = synthetic_array.write_array(tmp_path_factory.mktemp(source) / f"{name}.gds", polarity, name=name)
    print(f"clean array from {source}: {path}", flush=True)
    return path


@pytest.fixture(scope="module")
def cases(clean, tmp_path_factory) -> dict[str, Path]:
    made = layout_cases.write_cases(clean, tmp_path_factory.mktemp("cases"))
    print(f"wrote {len(made)} variants of {clean.name}", flush=True)
    return made


def test_clean_passes(clean):
    print(f"checking {clean}")
    assert check_gds(clean) == []


@pytest.mark.parametrize("variant", FAULTS)
def test_variant_fails(cases, variant):
    faults = check_gds(cases[variant])
    print(f"{variant}: {faults}")
    assert faults
    assert any(FAULTS[variant] in fault for fault in faults)


def test_polarity_names_unknown_cell(cases, clean):
    print("an unknown cell name with the polarity given")
    assert check_gds(cases["renamed"], polarity_of(clean)) == []


def test_polarity_must_agree(clean):
    other = "p" if polarity_of(clean) == "n" else "n"
    faults = check_gds(clean, other)
    print(f"polarity {other}: {faults}")
    assert faults and f"not {other}fet units" in faults[0]
    assert check_gds(clean, "x")


def test_wrong_array_kind(tmp_path):
    path = synthetic_array.write_array(tmp_path / "trim_ib_b1.gds", "n", name="trim_ib_b1")
    faults = check_gds(path)
    print(f"nfet array named trim_ib_b1: {faults}")
    assert any("not a pfet" in fault for fault in faults)
    assert any("no closed n-tap ring" in fault for fault in faults)

    path = synthetic_array.write_array(tmp_path / "trim_ib_b2.gds", "n", name="trim_ia_b2")
    faults = check_gds(path)
    print(f"trim_ia_b2 in trim_ib_b2.gds: {faults}")
    assert faults and "other kind of array" in faults[0]


def test_empty_layouts(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "trim_ia_b1.gds"))
    faults = check_gds(tmp_path / "trim_ia_b1.gds")
    print(f"no cells: {faults}")
    assert faults and "no cells" in faults[0]

    layout.create_cell("trim_ia_b2")
    layout.write(str(tmp_path / "trim_ia_b2.gds"))
    faults = check_gds(tmp_path / "trim_ia_b2.gds")
    print(f"empty cell: {faults}")
    assert faults and "no units" in faults[0]


def test_command_line(cases, clean, capsys):
    assert main([str(clean)]) == 0
    assert main([str(clean), str(cases["ring_gap"]), str(cases["missing"])]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines[0] == f"{clean.stem}: pass"
    assert lines[1] == f"{clean.stem}: pass"
    assert "no closed" in lines[2] and "no such file" in lines[3]

    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code != 0


def test_module_runs(tmp_path):
    path = synthetic_array.write_array(tmp_path / "trim_ia_b1.gds", "n")
    environment = dict(os.environ, PYTHONPATH=str(Path(layout_check.__file__).parents[1]))
    command = [sys.executable, "-m", "rotor_trim.layout_check", str(path), str(tmp_path / "trim_ia_b2.gds")]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert result.stdout.splitlines()[0] == "trim_ia_b1: pass"


def test_large_array_is_fast(tmp_path):
    path = synthetic_array.write_array(tmp_path / "trim_ib_b5.gds", "p", rows=7, columns=21, name="trim_ib_b5")
    started = time.monotonic()
    faults = check_gds(path)
    spent = time.monotonic() - started
    print(f"7 rows of 23 units checked in {spent:.3f} s")
    assert faults == [] and spent < 1


def test_built_arrays_pass(built):
    for cell in CELLS:
        started = time.monotonic()
        faults = check_gds(built / f"{cell}.gds")
        spent = time.monotonic() - started
        print(f"{cell}: {faults or 'pass'} in {spent:.3f} s", flush=True)
        assert faults == []
        assert spent < 1
