"""gm/ID plot script: missing and garbled tables"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc/studies/gmid_plots.py"


def run(tables: Path, out: Path) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, str(SCRIPT), "--tables", str(tables), "--out", str(out)],
                            capture_output=True, text=True, timeout=120)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    return result


def test_empty_folder_is_refused(tmp_path):
    tables, out = tmp_path / "tables", tmp_path / "out"
    tables.mkdir()
    result = run(tables, out)
    assert result.returncode != 0
    assert "no gm/ID table at" in result.stderr and "nfet_01v8_tt_27.npz" in result.stderr
    assert "no plot was written" in result.stderr
    assert not out.exists()


def test_garbled_table_is_refused(tmp_path):
    tables, out = tmp_path / "tables", tmp_path / "out"
    tables.mkdir()
    (tables / "nfet_01v8_tt_27.npz").write_bytes(b"not a table")
    result = run(tables, out)
    assert result.returncode != 0
    assert "not a readable gm/ID table" in result.stderr
    assert not out.exists()
