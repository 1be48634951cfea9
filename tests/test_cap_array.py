# Capacitor array generator
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "cells" / "cap_array.sp"


def test_committed_array_matches_generator(tmp_path):
    output = tmp_path / "cap_array.sp"
    print("regenerating the capacitor array")
    subprocess.run([sys.executable, str(ROOT / "cells" / "gen_cap_array.py"),
                    "--output", str(output)], check=True)
    assert output.read_text() == COMMITTED.read_text()


def test_array_units_and_plates():
    text = COMMITTED.read_text()
    units = re.findall(r"(?m)^X(\w+) (\w+) (\w+) sky130_fd_pr__cap_mim_m3_1 w=10 l=10$", text)
    by_plates = {}
    for _, top, bottom in units:
        by_plates[(top, bottom)] = by_plates.get((top, bottom), 0) + 1
    assert by_plates[("inp", "in_p")] == 50
    assert by_plates[("inn", "in_n")] == 50
    assert by_plates[("inn", "fb")] == 1
    assert by_plates[("inp", "vcm")] == 1
    assert by_plates[("vss", "vss")] > 0
    assert "mult" not in text and " m=" not in text
