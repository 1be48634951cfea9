"""Tests of the self-checking trim bench in Icarus."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
PACKAGE = ROOT / "tests" / "cases" / "afe_corner_pkg_tt.sv"
SOURCES = ["trim_pkg.sv", "afe_channel.sv", "trim_tester.sv", "trim_tb.sv"]
# Entries of table_ua only, which the bench writes in exponent form
TABLE_LINE = re.compile(r"(?m)^(\s+)(\d+): return ([-+]?\d\.\d+e[-+]\d+);$")
HOT_INDEX = 2
ESCAPE_LINE = re.compile(r"(?m)^error: escape (\S+),")


def say(message):
    print(f"test_trim_tb: {message}", flush=True)


def hot_package(folder, factor):
    """Copy of the tt package with every 70 C table entry scaled by factor."""

    def scale(match):
        key = int(match.group(2))
        value = float(match.group(3))
        if (key // 3) % 3 == HOT_INDEX:
            value *= factor
        return f"{match.group(1)}{key}: return {value:.9e};"

    text, count = TABLE_LINE.subn(scale, PACKAGE.read_text())
    assert count == 90, f"expected 90 table entries in {PACKAGE.name}, found {count}"
    path = folder / f"afe_corner_pkg_hot_{factor:g}.sv"
    path.write_text(text)
    return path


def run_bench(package, folder, misses=None):
    binary = folder / "trim_tb.vvp"
    say(f"compiling the bench on {package.name}")
    command = ["iverilog", "-g2012", "-s", "trim_tb", "-o", str(binary), str(package)]
    command += [str(MODEL / source) for source in SOURCES]
    compiled = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    say("running the bench, about 35 s for the full grid")
    plusargs = [f"+misses={misses}"] if misses else []
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / "trim_tb.log").write_text(log)
    say(f"vvp exit {result.returncode}, log in {folder / 'trim_tb.log'}")
    return result.returncode, log


def figures(log):
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(trim_\w+) = (\S+)$", log)}


def errors(log):
    return re.findall(r"(?im)^(?:error|fatal).*$", log)


def test_bench_passes_at_tt(tmp_path):
    code, log = run_bench(PACKAGE, tmp_path)
    found = figures(log)
    say(", ".join(f"{name} {value:g}" for name, value in found.items()))
    assert code == 0 and not errors(log), "\n".join(errors(log))
    assert 5000 <= found["trim_dies"] <= 20000
    assert 0 < found["trim_pass"] < found["trim_dies"]
    assert found["trim_clamped"] > 0
    assert found["trim_escapes"] == found["trim_listed_misses"] == 0
    assert found["trim_ratio_rejects"] == 0
    assert 0.0 < found["trim_worst_error_pct"] <= 8.0
    assert found["trim_leaks_caught"] + found["trim_leaks_missed"] == found["trim_leak_dies"] > 0
    assert "known limit of the ratio screen" in log


def test_planted_drift_escapes(tmp_path):
    package = hot_package(tmp_path, 1.10)
    code, log = run_bench(package, tmp_path)
    escapes = ESCAPE_LINE.findall(log)
    say(f"{len(escapes)} escapes named, first {escapes[:3]}")
    assert code != 0
    assert escapes and all(label.startswith("p") for label in escapes)
    assert figures(log)["trim_escapes"] >= len(escapes)
    assert re.search(r"(?m)^error: \d+ escapes are not listed", log)


def test_listed_escapes_pass(tmp_path):
    package = hot_package(tmp_path, 1.06)
    code, log = run_bench(package, tmp_path)
    escapes = ESCAPE_LINE.findall(log)
    say(f"first run: exit {code}, {len(escapes)} escapes to list")
    assert code != 0 and 0 < len(escapes) <= 64

    misses = tmp_path / "misses.txt"
    lines = ["# planted 70 C drift"]
    lines += [f"tt {label} planted drift in this test" for label in escapes]
    misses.write_text("\n".join(lines) + "\n")
    code, log = run_bench(package, tmp_path, misses)
    found = figures(log)
    say(f"second run: exit {code}, {found['trim_listed_misses']:g} listed misses")
    assert code == 0 and not errors(log), "\n".join(errors(log))
    assert found["trim_listed_misses"] == found["trim_escapes"] == len(escapes)


@pytest.mark.parametrize("text, message", [
    (None, "cannot open"),
    ("tt p1.000_m0000\n", "expected a corner, a die label and a reason"),
    ("tt p1.000_m0000 too short\n", "expected a corner, a die label and a reason"),
])
def test_missing_or_garbled_list_fails(tmp_path, text, message):
    misses = tmp_path / "misses.txt"
    if text is not None:
        misses.write_text(text)
    say(f"list of misses: {text!r}")
    code, log = run_bench(PACKAGE, tmp_path, misses)
    assert code != 0
    assert re.search(rf"(?m)^error: .*{message}", log), log[-2000:]
