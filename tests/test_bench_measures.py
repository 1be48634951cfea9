# Measurements of the benches on known signals
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    match = re.search(r"(?ms)^\.control$.*?^\.endc$", text)
    assert match, f"{bench} has no .control block"
    return match.group(0)


def run_case(tmp_path, case_text, bench):
    assert shutil.which("ngspice"), "ngspice is not on the PATH"
    deck = tmp_path / "case.sp"
    deck.write_text(case_text + control_block(bench) + "\n.end\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    print(f"running the {bench} measurements on {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in
            re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout)}


def bandpass(high_pass_hz):
    return (CASES / "known_bandpass.sp").read_text().replace("HP_HZ", repr(high_pass_hz))


def test_ac_finds_known_corners(tmp_path):
    figures = run_case(tmp_path, bandpass(0.1), "ac.sp")
    assert figures["gain_100hz_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    # the bench takes 3 dB, not 3.0103 dB, below the 100 Hz gain
    assert figures["f_lower_hz"] == pytest.approx(0.1 / math.sqrt(10 ** 0.3 - 1), rel=5e-3)
    assert figures["f_upper_hz"] == pytest.approx(1e4 * math.sqrt(10 ** 0.3 - 1), rel=5e-3)


def test_ac_prints_no_corner_below_the_sweep(tmp_path):
    figures = run_case(tmp_path, bandpass(1e-7), "ac.sp")
    assert "f_lower_hz" not in figures
    assert figures["f_upper_hz"] == pytest.approx(1e4 * math.sqrt(10 ** 0.3 - 1), rel=5e-3)


def tone(gain, phase_deg):
    text = (CASES / "known_tone.sp").read_text()
    return text.replace("PHASE_DEG", repr(phase_deg)).replace("GAIN", repr(gain))


@pytest.mark.parametrize("gain, phase_deg", [(50, 0.01), (25, 0.01), (50, 60.0)])
def test_channel_gain_of_known_tone(tmp_path, gain, phase_deg):
    figures = run_case(tmp_path, tone(gain, phase_deg), "channel.sp")
    expected = 20 * math.log10(gain * math.cos(math.radians(phase_deg)))
    assert figures["gain_db"] == pytest.approx(expected, abs=0.02)


def test_startup_known_settling(tmp_path):
    figures = run_case(tmp_path, (CASES / "known_settling.sp").read_text(), "startup.sp")
    assert figures["settle_us"] == pytest.approx(10 * math.log(100) - 1, abs=0.1)


def test_startup_prints_nothing_when_never_settled(tmp_path):
    case = (CASES / "known_settling.sp").read_text().replace(
        "v = 0.5 * (1 - exp(-time / 10u))", "v = 0.49 * (1 - exp(-time / 10u))")
    figures = run_case(tmp_path, case, "startup.sp")
    assert "settle_us" not in figures


# bench file, driving node, driven node, voltage probe, current probe
LOOP_BENCHES = [
    ("out_fb_probe.sp", "out", "fb", "VPROBE", "IPROBE"),
    ("servo.sp", "out", "gate", "Vinj", "Iinj"),
]


def known_loop(driver, driven, vname, iname, load="1e4"):
    netlist = (CASES / "known_loop.sp").read_text()
    for placeholder, name in (("DRIVEN", driven), ("DRIVER", driver),
                              ("VPROBE", vname), ("IPROBE", iname)):
        netlist = netlist.replace(placeholder, name)
    return netlist.replace(f"Ro y {driver} 1e4", f"Ro y {driver} {load}")


@pytest.mark.parametrize("bench, driver, driven, vname, iname", LOOP_BENCHES)
def test_probe_recovers_known_margin(tmp_path, bench, driver, driven, vname, iname):
    figures = run_case(tmp_path, known_loop(driver, driven, vname, iname), bench)
    assert figures["ugf_hz"] == pytest.approx(15.836e6, rel=3e-3)
    assert figures["phase_margin_deg"] == pytest.approx(11.48, abs=0.3)


@pytest.mark.parametrize("bench, driver, driven, vname, iname", LOOP_BENCHES)
def test_probe_sees_the_second_pole_leave(tmp_path, bench, driver, driven, vname, iname):
    # Without the 10 kOhm the probe load adds no pole, so the margin nears 90 deg
    figures = run_case(tmp_path, known_loop(driver, driven, vname, iname, load="1e-3"), bench)
    assert figures["phase_margin_deg"] == pytest.approx(90.0, abs=1.5)


def settle_case(rising, falling):
    text = (CASES / "known_settle.sp").read_text()
    return text.replace("RISING", repr(rising)).replace("FALLING", repr(falling))


@pytest.mark.parametrize("rising, falling, worse", [(0.003, -0.006, 6.0), (0.006, -0.003, 6.0)])
def test_settle_takes_the_worse_polarity(tmp_path, rising, falling, worse):
    figures = run_case(tmp_path, settle_case(rising, falling), "settle.sp")
    assert figures["error_rising_mv"] == pytest.approx(1000 * rising, abs=0.01)
    assert figures["error_falling_mv"] == pytest.approx(1000 * falling, abs=0.01)
    assert figures["settle_error_mv"] == pytest.approx(worse, abs=0.01)
    assert figures["settled_offset_mv"] == pytest.approx(1.0, abs=0.01)


def test_power_down_averages_after_the_settling(tmp_path):
    figures = run_case(tmp_path, (CASES / "known_power_down.sp").read_text(), "power_down.sp")
    assert figures["vdda_current_na"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vddb_current_na"] == pytest.approx(20.0, rel=1e-3)
    assert figures["power_down_current_na"] == pytest.approx(30.0, rel=1e-3)


def test_wake_known_settling(tmp_path):
    figures = run_case(tmp_path, (CASES / "known_wake.sp").read_text(), "wake.sp")
    assert figures["wake_startup_us"] == pytest.approx(10 * math.log(100), abs=0.1)
    assert figures["low_current_na"] == pytest.approx(10.0, rel=1e-2)
    assert figures["opamp_change_pct"] == pytest.approx(0.0, abs=1e-3)


def test_wake_prints_nothing_when_never_settled(tmp_path):
    case = (CASES / "known_wake.sp").read_text().replace("0.5 * (1 - exp", "0.49 * (1 - exp")
    figures = run_case(tmp_path, case, "wake.sp")
    assert "wake_startup_us" not in figures


def test_switch_conductance_of_known_resistors(tmp_path):
    figures = run_case(tmp_path, (CASES / "known_conductance.sp").read_text(),
                       "switch_conductance.sp")
    assert figures["g_with_ps"] == pytest.approx(1.0, rel=1e-3)
    assert figures["g_element_ps"] == pytest.approx(0.25, rel=1e-3)
    assert figures["g_added_ps"] == pytest.approx(0.75, rel=1e-3)


def test_release_charge_of_known_edges(tmp_path):
    figures = run_case(tmp_path, (CASES / "known_release_charge.sp").read_text(),
                       "release_charge.sp")
    assert figures["release_charge_fc"] == pytest.approx(-1.0, rel=2e-2)
    assert figures["uncancelled_charge_fc"] == pytest.approx(2.0, rel=2e-2)
