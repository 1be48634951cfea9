"""Noise post-processing tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "noise_post.py"
BOLTZMANN = 1.380649e-23


def run_post(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)],
                          capture_output=True, text=True)


CLEAN_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def write_terms(folder, sim_vrms=0.0, g_p=1e-12, g_n=1e-12,
                c_unit=2e-13, temperature_c=26.85):
    (folder / "run.log").write_text(CLEAN_LOG)
    (folder / "noise_terms.txt").write_text(
        f"sim_vrms {sim_vrms}\n"
        f"g_p_s {g_p}\n"
        f"g_n_s {g_n}\n"
        f"c_unit_f {c_unit}\n"
        f"temperature_c {temperature_c}\n")


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def integrated_vrms(conductance, input_capacitance, temperature_k):
    """Integrate 4kTG / (w Cin)^2 from 1 Hz on a log grid."""
    frequencies = [10 ** (exponent / 200) for exponent in range(0, 200 * 9 + 1)]
    power = 0.0
    for low, high in zip(frequencies, frequencies[1:]):
        density_low = 4 * BOLTZMANN * temperature_k * conductance / (2 * math.pi * low * input_capacitance) ** 2
        density_high = 4 * BOLTZMANN * temperature_k * conductance / (2 * math.pi * high * input_capacitance) ** 2
        power += 0.5 * (density_low + density_high) * (high - low)
    return math.sqrt(power)


# Check a 1 TOhm element per side, 10 pF, 300 K
def test_known_resistor(tmp_path):
    write_terms(tmp_path, g_p=1e-12, g_n=1e-12, c_unit=2e-13, temperature_c=26.85)
    values = figures(run_post(tmp_path))
    one_side = integrated_vrms(1e-12, 1e-11, 300.0)
    expected = math.sqrt(2) * one_side
    print(f"pseudo_res_uv {values['pseudo_res_uv']:.4f}, expected {expected * 1e6:.4f}")
    assert values["pseudo_res_uv"] == pytest.approx(expected * 1e6, rel=0.01)
    assert values["pseudo_res_uv"] == pytest.approx(2.8971, rel=0.001)
    assert values["sim_uv"] == 0.0


# Check the power sum with the .noise figure
def test_adds_in_power(tmp_path):
    write_terms(tmp_path, sim_vrms=4e-6, g_p=2e-13, g_n=3e-13)
    values = figures(run_post(tmp_path))
    assert values["sim_uv"] == pytest.approx(4.0)
    assert values["vin_rms_uv"] == pytest.approx(
        math.hypot(values["sim_uv"], values["pseudo_res_uv"]))
    assert values["vin_rms_uv"] > values["sim_uv"]


# Check unequal sides in both orders
def test_unequal_sides_both_orders(tmp_path):
    write_terms(tmp_path, g_p=1e-13, g_n=4e-13)
    first = figures(run_post(tmp_path))
    write_terms(tmp_path, g_p=4e-13, g_n=1e-13)
    second = figures(run_post(tmp_path))
    write_terms(tmp_path, g_p=4e-13, g_n=4e-13)
    both_high = figures(run_post(tmp_path))
    assert first["pseudo_res_uv"] == pytest.approx(second["pseudo_res_uv"])
    assert both_high["pseudo_res_uv"] > first["pseudo_res_uv"]


# Check the temperature scaling
def test_temperature_in_kelvin(tmp_path):
    write_terms(tmp_path, temperature_c=70.0)
    hot = figures(run_post(tmp_path))
    write_terms(tmp_path, temperature_c=0.0)
    cold = figures(run_post(tmp_path))
    assert (hot["pseudo_res_uv"] / cold["pseudo_res_uv"]) ** 2 == pytest.approx(343.15 / 273.15)


def test_missing_file_fails(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "vin_rms_uv" not in result.stdout


@pytest.mark.parametrize("text, message", [
    ("sim_vrms 1e-6\ng_p_s 1e-13\n", "no value for g_n_s"),
    ("sim_vrms 1e-6\ng_p_s abc\ng_n_s 1e-13\nc_unit_f 2e-13\ntemperature_c 27\n", "not a number"),
    ("sim_vrms\n", "expected 'name value'"),
    ("sim_vrms 1e-6\ng_p_s -1e-13\ng_n_s 1e-13\nc_unit_f 2e-13\ntemperature_c 27\n", "negative"),
    ("sim_vrms 1e-6\ng_p_s 1e-13\ng_n_s 1e-13\nc_unit_f 0\ntemperature_c 27\n", "not positive"),
    ("sim_vrms nan\ng_p_s 1e-13\ng_n_s 1e-13\nc_unit_f 2e-13\ntemperature_c 27\n", "not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    (tmp_path / "noise_terms.txt").write_text(text)
    result = run_post(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert "vin_rms_uv" not in result.stdout


def test_transient_op_fallback_fails(tmp_path):
    write_terms(tmp_path)
    (tmp_path / "run.log").write_text(
        "Warning: source stepping failed\nNote: Transient op started\n" + CLEAN_LOG)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "transient end state" in result.stderr
    assert "vin_rms_uv" not in result.stdout
