"""Operating-point guard tests."""

import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "op_guard.py"
CLEAN_LOG = ("Circuit: * run at tt, 1.8 v, 27 c\n"
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
             "tail_vsd_v = 4.88e-01\n")
FALLBACK_LOG = ("Doing analysis at TEMP = 0.000000 and TNOM = 27.000000\n"
                "Warning: source stepping failed\n"
                "Note: Transient op started\n"
                "Note: Transient op finished successfully\n")


def run_guard(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True)


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    result = run_guard(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == ""


def test_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text(FALLBACK_LOG)
    result = run_guard(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "transient end state" in result.stderr


def test_missing_log_fails(tmp_path):
    result = run_guard(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    result = run_guard(tmp_path)
    assert result.returncode != 0
    assert "no analysis ran" in result.stderr
