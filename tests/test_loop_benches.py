# Loop probe of the loop and servo benches
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KNOWN_LOOP = ROOT / "tests" / "cases" / "known_loop.sp"

# bench file, driving node, driven node, voltage probe, current probe
BENCHES = [
    ("benches/loop.sp", "out", "fb", "VPROBE", "IPROBE"),
    ("benches/servo.sp", "out", "gate", "Vinj", "Iinj"),
]


def control_block(path):
    text = path.read_text()
    match = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert match, f"{path} has no .control block"
    return match.group(0)


def run_probe(tmp_path, bench, driver, driven, vname, iname, load="1e4"):
    netlist = KNOWN_LOOP.read_text()
    for placeholder, name in (("DRIVEN", driven), ("DRIVER", driver),
                              ("VPROBE", vname), ("IPROBE", iname)):
        netlist = netlist.replace(placeholder, name)
    netlist = netlist.replace(f"Ro y {driver} 1e4", f"Ro y {driver} {load}")
    deck = tmp_path / "probe.sp"
    deck.write_text(netlist + control_block(ROOT / bench) + "\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the {bench} probe on a known loop")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout)}


@pytest.mark.parametrize("bench, driver, driven, vname, iname", BENCHES)
def test_probe_recovers_known_margin(tmp_path, bench, driver, driven, vname, iname):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    figures = run_probe(tmp_path, bench, driver, driven, vname, iname)
    assert figures["ugf_hz"] == pytest.approx(15.836e6, rel=3e-3)
    assert figures["phase_margin_deg"] == pytest.approx(11.48, abs=0.3)


@pytest.mark.parametrize("bench, driver, driven, vname, iname", BENCHES)
def test_probe_sees_the_second_pole_leave(tmp_path, bench, driver, driven, vname, iname):
    # Without the 10 kOhm the probe load adds no pole, so the margin nears 90 deg
    figures = run_probe(tmp_path, bench, driver, driven, vname, iname, load="1e-3")
    assert figures["phase_margin_deg"] == pytest.approx(90.0, abs=1.5)
