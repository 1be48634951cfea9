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

CHART_HEADER = "l_um,vgs,id_per_w,gm_id,gm_gds,cgg_per_w,cgs_per_w,cgd_per_w,cgb_per_w\n"
CHART_ROW = "4,1.0,1e-7,15,800,2e-14,1.5e-14,1e-16,5e-15\n"

# The channel's input-referred noise bench, run by the noise test
NOISE_BENCH = ["signoff", "sim", "signoff/afe.toml", "noise", "--corner", "tt", "--schematic"]
NOISE_TOLERANCE = 0.15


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


def direct_gate_capacitances(tmp_path, device, length_um, vgs):
    """Return the gate's capacitance to source, drain and bulk, from its AC current."""
    sign = -1 if device.startswith("p") else 1
    width = 10.0
    lines = [
        f"gate capacitances of {device}",
        charts.model_header(),
        f"Vgate gate 0 {sign * vgs}",
        f"Vdrain drain 0 {sign * 0.6}",
        "Vsource source 0 0",
        "Vbulk bulk 0 0",
        f"X1 drain gate source bulk sky130_fd_pr__{device} w={width} l={length_um} "
        + charts.junctions(width),
        ".control",
        "op",
    ]

    # Drive each terminal alone and read the current it pulls through the gate
    for terminal in ["source", "drain", "bulk"]:
        lines += [
            f"alter V{terminal} ac=1",
            "ac lin 1 1k 1k",
            f"let c_{terminal} = imag(i(vgate)) / (2 * pi * 1k)",
            f"print c_{terminal}",
            f"alter V{terminal} ac=0",
        ]
    lines += [".endc", ".end"]
    output = charts.run_ngspice("\n".join(lines) + "\n", tmp_path, "gate")
    values = []
    for terminal in ["source", "drain", "bulk"]:
        match = re.search(rf"^c_{terminal}\s*=\s*([-+0-9.eE]+)", output, flags=re.MULTILINE)
        assert match, f"no c_{terminal} in the ngspice output"
        values.append(float(match.group(1)) / width)
    return values


def noise_bench_figures(out_dir):
    """Run the channel noise bench at tt on the schematic and return its printed figures."""
    try:
        result = subprocess.run(NOISE_BENCH + ["--out", str(out_dir)], cwd=ROOT,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        pytest.fail("signoff is not on the PATH")
    match = re.search(r"^noise tt: (.*)$", result.stdout, flags=re.MULTILINE)
    assert match, f"the noise bench printed no 'noise tt:' line\n{result.stdout}{result.stderr}"
    figures = {}
    for field in match.group(1).split(", "):
        name, value = field.split("=")
        figures[name.strip()] = float(value)
    return figures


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

    # Compare the gate capacitances too, which checks the signs taken from BSIM4
    chart_gate = [table[name][pick[0]] for name in ["cgs_per_w", "cgd_per_w", "cgb_per_w"]]
    gate = direct_gate_capacitances(tmp_path, device, length_um, vgs)
    print("chart Cgs, Cgd, Cgb per um = " + ", ".join(f"{value:.4g}" for value in chart_gate)
          + "; from the gate current " + ", ".join(f"{value:.4g}" for value in gate))
    for chart_value, value in zip(chart_gate, gate):
        assert chart_value == pytest.approx(value, rel=2e-3, abs=1e-20)


def test_ngspice_failure_raises(tmp_path):
    deck = "broken deck\nX1 a b no_such_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(charts.ChartError, match="ngspice failed"):
        charts.run_ngspice(deck, tmp_path, "broken")


# Noise equations

def test_noise_gain():
    assert sizing.noise_gain(10e-12, 0.2e-12, 4.8e-12) == pytest.approx(1.5)


def test_optimum_pair_capacitance():
    assert sizing.optimum_pair_capacitance(10e-12, 0.2e-12) == pytest.approx(10.2e-12)


def test_pair_capacitance():
    point = {"cgs_per_w": 10e-15, "cgb_per_w": 3e-15, "cgd_per_w": 0.1e-15}
    assert sizing.pair_capacitance(point, 100.0) == pytest.approx(1.31e-12)
    assert sizing.pair_capacitance(point, 100.0, 0.5) == pytest.approx(1.305e-12)


def test_miller_factors():
    # A of 1e4 at -90 deg leaves M1's factor at 1; A2 = 100 with beta = 1/50 takes off 0.5
    inverting, non_inverting = sizing.miller_factors(40e-6, 20e-6, 1 / 50, -1e4j, 100.0)
    assert inverting == pytest.approx(1.0)
    assert non_inverting == pytest.approx(-0.5)

    # A real A of 1e3 moves the mirror diode by gm1 / (2 gm3 beta A) of the gate
    inverting, _ = sizing.miller_factors(40e-6, 20e-6, 1 / 50, 1e3, 100.0)
    assert inverting == pytest.approx(1 - 0.05)


def test_second_stage_gain():
    # At DC the stage gives gm6 / gout
    assert sizing.second_stage_gain(1e-6, 50e-6, 0.5e-6, 7e-12, 2e-12, 40e3) == pytest.approx(
        100.0, rel=1e-4)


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
        "cgs_per_w": np.full_like(vgs, 1.5e-14),
        "cgd_per_w": np.full_like(vgs, 1e-16),
        "cgb_per_w": np.full_like(vgs, 5e-15),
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


# Channel noise against the noise bench

def test_predicted_noise_matches_noise_bench(tmp_path):
    # Predict the op-amp's part at 27 C, without the pseudo-resistor term
    design = sizing.size_all(*sizing.read_charts())
    terms = sizing.channel_noise(design)
    print("script: " + ", ".join(f"{name} {value * 1e6:.3f}" for name, value in terms.items())
          + f" uVrms, noise gain {design['pair']['gain']:.4f}")

    # Take the bench's .noise figure, which has no pseudo-resistor term either. It does carry
    # the VCM reference's noise through Cf, about 1.4 uVrms in quadrature, which the script
    # leaves out, so the prediction reads low.
    print("running the noise bench at tt on the schematic")
    figures = noise_bench_figures(tmp_path / "noise")
    assert "sim_uv" in figures, f"the noise bench printed no sim_uv: {figures}"
    predicted = terms["total"] * 1e6
    print(f"predicted {predicted:.3f} uVrms, bench sim_uv {figures['sim_uv']:.3f} uVrms "
          f"({predicted / figures['sim_uv'] - 1:+.1%})")
    assert predicted == pytest.approx(figures["sim_uv"], rel=NOISE_TOLERANCE)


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
    path.write_text(CHART_HEADER + CHART_ROW
                    + "4,1.01,1e-7,fifteen,800,2e-14,1.5e-14,1e-16,5e-15\n")
    with pytest.raises(sizing.ChartError, match="line 3: gm_id is not a number"):
        sizing.read_chart(path)


def test_truncated_row_raises(tmp_path):
    path = tmp_path / "pfet_01v8.csv"
    path.write_text(CHART_HEADER + CHART_ROW + "4,1.01,1e-7\n")
    with pytest.raises(sizing.ChartError, match="line 3 has 3 fields"):
        sizing.read_chart(path)


def test_wrong_header_raises(tmp_path):
    path = tmp_path / "pfet_01v8.csv"
    path.write_text("vgs,l_um,id_per_w,gm_id,gm_gds,cgg_per_w\n1.0,4,1e-7,15,800,2e-14\n"
                    "1.01,4,1e-7,15,800,2e-14\n")
    with pytest.raises(sizing.ChartError, match="header"):
        sizing.read_chart(path)


def test_chart_without_gate_capacitances_raises(tmp_path):
    path = tmp_path / "pfet_01v8.csv"
    path.write_text("l_um,vgs,id_per_w,gm_id,gm_gds,cgg_per_w\n4,1.0,1e-7,15,800,2e-14\n"
                    "4,1.01,1e-7,15,800,2e-14\n")
    with pytest.raises(sizing.ChartError, match="header"):
        sizing.read_chart(path)


def test_garbled_flicker_raises(tmp_path):
    path = tmp_path / "flicker.csv"
    path.write_text("device,l_um,gm_id,vgs,k_flicker_v2um2\npfet_01v8,4,10,1.2,2e-10\n"
                    "pfet_01v8,4,14,1.1,nan\n")
    with pytest.raises(sizing.ChartError, match="k_flicker_v2um2 is nan"):
        sizing.read_flicker(path)
