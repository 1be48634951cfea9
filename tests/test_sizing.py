# Sizing charts and equations

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import charts  # noqa: E402
import size_opamp as sizing  # noqa: E402

CHART_HEADER = "l_um,vgs,id_per_w,gm_id,gm_gds,cgg_per_w\n"


def load_chart_rows(device):
    path = sizing.CHART_DIR / f"{device}.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run 'make charts' (python3 sizing/charts.py) first")
    return sizing.read_table(path, sizing.CHART_COLUMNS)


def direct_operating_point(tmp_path, device, length_um, vgs):
    """Return ID/W and gm/ID of one device from its own ngspice operating point."""
    sign = -1 if device.startswith("p") else 1
    width = 10.0
    deck = "\n".join([
        f"direct operating point of {device}",
        charts.model_header(),
        f"Vgate gate 0 {sign * vgs}",
        f"Vdrain drain 0 {sign * 0.6}",
        f"X1 drain gate 0 0 sky130_fd_pr__{device} w={width} l={length_um} "
        + charts.junctions(width),
        ".control",
        "op",
        f"print @m.x1.msky130_fd_pr__{device}[id] @m.x1.msky130_fd_pr__{device}[gm]",
        ".endc",
        ".end",
    ]) + "\n"
    output = charts.run_ngspice(deck, tmp_path, "point")
    values = {}
    for quantity in ["id", "gm"]:
        match = re.search(rf"\[{quantity}\]\s*=\s*([-+0-9.eE]+)", output)
        assert match, f"no {quantity} in the ngspice output"
        values[quantity] = abs(float(match.group(1)))
    return values["id"] / width, values["gm"] / values["id"]


# Known device points

@pytest.mark.parametrize("device, length_um, vgs", [
    ("pfet_01v8", 4.0, 1.0),
    ("nfet_01v8", 20.0, 0.55),
])
def test_chart_matches_direct_operating_point(tmp_path, device, length_um, vgs):
    table = load_chart_rows(device)
    pick = np.flatnonzero((table["l_um"] == length_um) & np.isclose(table["vgs"], vgs))
    assert pick.size == 1, f"{device} chart has no single row at L = {length_um}, VGS = {vgs}"
    chart_density = table["id_per_w"][pick[0]]
    chart_gm_id = table["gm_id"][pick[0]]

    print(f"running ngspice on one {device}, L = {length_um} um, |VGS| = {vgs} V")
    density, gm_id = direct_operating_point(tmp_path, device, length_um, vgs)
    print(f"chart ID/W = {chart_density:.5g}, direct {density:.5g}; "
          f"chart gm/ID = {chart_gm_id:.4g}, direct {gm_id:.4g}")
    assert chart_density == pytest.approx(density, rel=2e-3)
    assert chart_gm_id == pytest.approx(gm_id, rel=2e-3)


def test_ngspice_failure_raises(tmp_path):
    deck = "broken deck\nX1 a b no_such_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(charts.ChartError, match="ngspice failed"):
        charts.run_ngspice(deck, tmp_path, "broken")


# Noise equations

def test_noise_gain():
    assert sizing.noise_gain(10e-12, 0.2e-12, 4.8e-12) == pytest.approx(1.5)


def test_optimum_pair_capacitance():
    assert sizing.optimum_pair_capacitance(10e-12, 0.2e-12) == pytest.approx(10.2e-12)


def test_flicker_rms():
    # sqrt(1e-10 / 100 x ln 1000)
    assert sizing.flicker_rms(1e-10, 100.0, 1.0, 1e3) == pytest.approx(2.62826e-6, rel=1e-4)


def test_pair_flicker_rms():
    # Two devices and a noise gain of 2
    assert sizing.pair_flicker_rms(1e-10, 100.0, 2.0, 1.0, 1e3) == pytest.approx(
        math.sqrt(2) * 2.62826e-6 * 2, rel=1e-4)


def test_load_noise_rms():
    # 40 pA from each of two devices into 40 uS, noise gain 1.5
    assert sizing.load_noise_rms(40e-12, 40e-6, 1.5) == pytest.approx(
        math.sqrt(2) * 1e-6 * 1.5, rel=1e-6)


def test_thermal_rms():
    # 2 x 4kT x 2/3 / 40 uS x 1.5 over 1 kHz at 300 K
    value = sizing.thermal_rms(40e-6, 20e-6, 300.0, 2 / 3, 1e3, 1.0)
    assert value == pytest.approx(9.10159e-7, rel=1e-4)
    assert sizing.thermal_rms(40e-6, 20e-6, 300.0, 2 / 3, 1e3, 2.0) == pytest.approx(2 * value)


# Bias, gain and stability equations

def test_saturation_voltage():
    assert sizing.saturation_voltage(16.0) == pytest.approx(0.125)


def test_early_voltage():
    assert sizing.early_voltage(800.0, 10.0) == pytest.approx(80.0)


def test_miller_capacitor():
    assert sizing.miller_capacitor(2 * math.pi * 7e-6, 1e6) == pytest.approx(7e-12)


def test_dc_gain():
    assert sizing.dc_gain(40e-6, 50e-9, 50e-9, 40e-6, 100e-9, 100e-9) == pytest.approx(8e4)


def test_second_pole():
    assert sizing.second_pole(40e-6, 7e-12, 0.3e-12, 2e-12) == pytest.approx(1.67665e7, rel=1e-4)


def test_nulling_resistor():
    # 1/gm6 plus 1/(2 pi 1 MHz x 7 pF)
    assert sizing.nulling_resistor(40e-6, 7e-12, 1e6) == pytest.approx(47736.4, rel=1e-5)


def test_phase_margin_single_pole():
    margin = sizing.phase_margin(1.0, 1.0, 1e6, 1.0, 1e-9, 1.0, r_zero=1e-6, gain=1e6)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_phase_margin_second_pole_at_unity():
    # Crossover at 0.786 of the unity frequency, so 90 - atan(0.786) = 51.8 deg
    margin = sizing.phase_margin(1.0, 1.0, 1.0, 1.0, 1e-9, 1.0, r_zero=1.0, gain=1e6)
    assert margin == pytest.approx(51.83, abs=0.3)


def test_phase_margin_right_half_plane_zero():
    # A zero on the second pole in the right half plane leaves no margin
    margin = sizing.phase_margin(1.0, 1.0, 1.0, 1.0, 1e-9, 1.0, r_zero=0.0, gain=1e6)
    assert margin == pytest.approx(0.0, abs=0.5)


def test_phase_margin_feedback_factor():
    # beta = 1/65 moves the crossover to 1/65 of the second pole
    margin = sizing.phase_margin(1 / 65, 1.0, 1.0, 1.0, 1e-9, 1.0, r_zero=1.0, gain=1e6)
    assert margin == pytest.approx(90 - math.degrees(math.atan(1 / 65)), abs=0.3)


def test_unity_gain_frequency():
    frequency = sizing.unity_gain_frequency(1e-5, 1.0, 1e-12, 1e-15, 1e-15, r_zero=1.0,
                                            gain=1e6)
    assert frequency == pytest.approx(1.59155e6, rel=5e-3)


def test_unit_split():
    assert sizing.unit_split(315.0, 100.0) == (4, 79.0)
    assert sizing.unit_split(124.0, 40.0) == (4, 31.0)


def test_res_high_po_length():
    # Head 345.8 / 0.5048 ohm, body 325 ohm/sq on a 0.349 um effective width
    assert sizing.res_high_po_length(43.9e3) == pytest.approx(46.16, abs=0.02)


# Chart look-ups on a synthetic chart

def synthetic_chart():
    vgs = np.linspace(0.2, 1.2, 101)
    return {4.0: {
        "l_um": np.full_like(vgs, 4.0),
        "vgs": vgs,
        "id_per_w": 1e-9 * np.exp(10 * vgs),
        "gm_id": 30 - 20 * vgs,
        "gm_gds": np.full_like(vgs, 300.0),
        "cgg_per_w": np.full_like(vgs, 2e-14),
    }}


def test_density_for_gm_id():
    # gm/ID = 20 at VGS = 0.5, so ID/W = 1e-9 exp(5)
    density = sizing.density_for_gm_id(synthetic_chart(), 4.0, 20.0)
    assert density == pytest.approx(1e-9 * math.exp(5), rel=1e-3)


def test_point_at_density():
    point = sizing.point_at_density(synthetic_chart(), 4.0, 1e-9 * math.exp(8))
    assert point["vgs"] == pytest.approx(0.8, abs=1e-3)
    assert point["gm_id"] == pytest.approx(14.0, abs=0.02)


def test_point_off_chart_raises():
    with pytest.raises(sizing.ChartError, match="off the chart"):
        sizing.point_at_density(synthetic_chart(), 4.0, 1.0)


# Load stack choice

def stack_table(rows):
    columns = sizing.STACK_COLUMNS
    return {name: np.array([row[k] for row in rows]) for k, name in enumerate(columns)}


STACK_ROWS = [
    # w_um, l_um, stack, vgs, gm, cgg, sid_1hz, i_noise_rms
    [10, 20, 4, 0.95, 12e-6, 5e-12, 0, 30e-12],   # quiet, but VGS far above M6
    [31, 20, 2, 0.69, 28e-6, 7.4e-12, 0, 40e-12], # matched, pole 301 kHz
    [31, 20, 4, 0.70, 20e-6, 16e-12, 0, 25e-12],  # matched and quieter, but pole 99 kHz
    [20, 20, 2, 0.60, 33e-6, 8e-12, 0, 35e-12],   # quieter, but VGS 60 mV below M6
    [16, 20, 1, 0.68, 30e-6, 1.7e-12, 0, 90e-12], # matched, loud
]


@pytest.mark.parametrize("order", [1, -1])
def test_size_load_matches_second_stage_in_any_order(order):
    pair = {"gm": 40e-6, "gain": 1.0}
    load = sizing.size_load(stack_table(STACK_ROWS[::order]), pair, 0.66)
    assert (load["w_um"], load["stack"]) == (31, 2)
    assert load["noise"] == pytest.approx(math.sqrt(2) * 40e-12 / 40e-6)


def test_size_load_window_follows_second_stage():
    pair = {"gm": 40e-6, "gain": 1.0}
    load = sizing.size_load(stack_table(STACK_ROWS), pair, 0.92)
    assert (load["w_um"], load["stack"]) == (10, 4)


def test_size_load_without_candidates_raises():
    pair = {"gm": 40e-6, "gain": 1.0}
    with pytest.raises(sizing.ChartError, match="no load stack"):
        sizing.size_load(stack_table(STACK_ROWS), pair, 0.80)


def test_first_stage_drains():
    assert sizing.first_stage_drains({"w_um": 300.0}, None) == pytest.approx(150e-15)
    assert sizing.first_stage_drains({"w_um": 300.0}, {"w_um": 31.0}) == pytest.approx(165.5e-15)


# Script output against the netlist

def netlist_devices(name):
    """Instance lines of cells/opamp.sp whose name starts with name."""
    lines = (ROOT / "cells" / "opamp.sp").read_text().splitlines()
    return [line.split() for line in lines if re.match(rf"X{name}[a-z0-9]* ", line)]


def netlist_size(device, key):
    for field in device:
        if field.startswith(key + "="):
            return float(field.split("=")[1])
    raise AssertionError(f"{device[0]} has no {key}")


def test_printed_sizes_match_netlist():
    print("running size_opamp.py on the charts in build/charts")
    result = subprocess.run([sys.executable, str(ROOT / "sizing" / "size_opamp.py")],
                            capture_output=True, text=True)
    if "run 'make charts'" in result.stderr:
        pytest.fail(result.stderr.strip())
    assert result.returncode == 0, result.stderr
    units = result.stdout.split("netlist units:")[1]
    number = r"([0-9.]+)"

    def printed(pattern):
        match = re.search(pattern, units)
        assert match, f"size_opamp.py printed no line for {pattern}"
        return [float(value) for value in match.groups()]

    pair_count, pair_w, pair_l = printed(rf"M1, M2: {number} x pfet_01v8 W = {number} L = {number}")
    load_count, load_w, load_l = printed(rf"M3, M4: {number} x nfet_01v8 W = {number} L = {number}")
    unit_w, unit_l = printed(rf"M8 unit: pfet_01v8 W = {number} L = {number}")
    second_w, second_l = printed(rf"M6: nfet_01v8 W = {number} L = {number}")
    (cc_count,) = printed(rf"Cc: {number} x cap_mim_m3_1")
    (rz_l,) = printed(rf"Rz: res_high_po w = 0.35 l = {number}")

    for name, count, width, length in [("M1", pair_count, pair_w, pair_l),
                                       ("M2", pair_count, pair_w, pair_l),
                                       ("M3", load_count, load_w, load_l),
                                       ("M4", load_count, load_w, load_l),
                                       ("M8", 1, unit_w, unit_l),
                                       ("M5", 5, unit_w, unit_l),
                                       ("M7", 4, unit_w, unit_l),
                                       ("M6", 1, second_w, second_l)]:
        devices = netlist_devices(name)
        print(f"{name}: netlist {len(devices)} x {netlist_size(devices[0], 'w')}/"
              f"{netlist_size(devices[0], 'l')}, printed {count:g} x {width:g}/{length:g}")
        assert len(devices) == count
        for device in devices:
            assert (netlist_size(device, "w"), netlist_size(device, "l")) == (width, length)
    assert len(netlist_devices("Cc")) == cc_count
    assert netlist_size(netlist_devices("Rz")[0], "l") == rz_l


# Missing and garbled inputs

def test_missing_chart_raises(tmp_path):
    with pytest.raises(sizing.ChartError, match="missing"):
        sizing.read_chart(tmp_path / "pfet_01v8.csv")


def test_garbled_field_raises(tmp_path):
    path = tmp_path / "pfet_01v8.csv"
    path.write_text(CHART_HEADER + "4,1.0,1e-7,15,800,2e-14\n4,1.01,1e-7,fifteen,800,2e-14\n")
    with pytest.raises(sizing.ChartError, match="line 3: gm_id is not a number"):
        sizing.read_chart(path)


def test_truncated_row_raises(tmp_path):
    path = tmp_path / "pfet_01v8.csv"
    path.write_text(CHART_HEADER + "4,1.0,1e-7,15,800,2e-14\n4,1.01,1e-7\n")
    with pytest.raises(sizing.ChartError, match="line 3 has 3 fields"):
        sizing.read_chart(path)


def test_wrong_header_raises(tmp_path):
    path = tmp_path / "pfet_01v8.csv"
    path.write_text("vgs,l_um,id_per_w,gm_id,gm_gds,cgg_per_w\n1.0,4,1e-7,15,800,2e-14\n"
                    "1.01,4,1e-7,15,800,2e-14\n")
    with pytest.raises(sizing.ChartError, match="header"):
        sizing.read_chart(path)


def test_garbled_flicker_raises(tmp_path):
    path = tmp_path / "flicker.csv"
    path.write_text("device,l_um,gm_id,vgs,k_flicker_v2um2\npfet_01v8,4,10,1.2,2e-10\n"
                    "pfet_01v8,4,14,1.1,nan\n")
    with pytest.raises(sizing.ChartError, match="k_flicker_v2um2 is nan"):
        sizing.read_flicker(path)
