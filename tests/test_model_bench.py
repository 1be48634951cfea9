"""Tests of the model bench's readers and parameter fits."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from trim import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def say(message):
    print(f"test_model_bench: {message}", flush=True)


# SPICE numbers

def test_spice_numbers_with_suffixes():
    say("reading SPICE numbers")
    assert model.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert model.spice_number("1.05172e-14") == pytest.approx(1.05172e-14)
    assert model.spice_number("3meg") == pytest.approx(3e6)
    assert model.spice_number("10") == 10.0
    with pytest.raises(BenchError):
        model.spice_number("ten")


# Netlist capacitances

NETLIST = """* test core
.subckt cap_array in_p in_n inp inn fb vcm vss
XC1 inn in_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2 inn in_n sky130_fd_pr__cap_mim_m3_1
+ w=10 l=10
XC3 inp in_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC4 inn fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends cap_array
.subckt afe_core vdda vss in_p in_n vcm ibias out fb mid_p mid_n
Xcaps in_p in_n inp inn fb vcm vss cap_array
Cw1 inn out 2f
Cw2 inp vss 0.5p
X9 out ibias vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1
.ends afe_core
"""


def test_capacitors_flatten_through_the_hierarchy():
    say("flattening a two-level core")
    capacitors = model.flatten_capacitors(model.read_subcircuits(NETLIST), "afe_core")
    counts = model.unit_counts(capacitors)
    assert counts[("in_n", "inn")] == 2
    assert counts[("in_p", "inp")] == 1
    assert counts[("fb", "inn")] == 1
    table = model.node_capacitances(capacitors, 200e-15)
    assert table["inn"]["in_n"] == pytest.approx(400e-15)
    assert table["inn"]["fb"] == pytest.approx(200e-15)
    assert table["inn"]["out"] == pytest.approx(2e-15)
    assert table["inp"]["vss"] == pytest.approx(0.5e-12)


def test_a_unit_of_another_size_is_refused():
    say("refusing a 5 um unit")
    text = NETLIST.replace("XC3 inp in_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                           "XC3 inp in_p sky130_fd_pr__cap_mim_m3_1 w=5 l=10")
    with pytest.raises(BenchError, match="one 10 um"):
        model.flatten_capacitors(model.read_subcircuits(text), "afe_core")


def test_a_missing_core_and_an_open_subcircuit_fail():
    say("missing core and missing .ends")
    with pytest.raises(BenchError, match="no subcircuit afe_core"):
        model.flatten_capacitors(model.read_subcircuits(".subckt other a b\n.ends\n"), "afe_core")
    with pytest.raises(BenchError, match="no .ends"):
        model.read_subcircuits(".subckt afe_core a b\nC1 a b 1f\n")


# Open loop

def open_loop_rows(a0, pole_1, pole_2):
    rows = []
    for index in range(91):
        frequency = 0.1 * 10 ** (index / 10)
        gain = a0 / ((1 + 1j * frequency / pole_1) * (1 + 1j * frequency / pole_2))
        rows.append([frequency, gain.real, frequency, gain.imag])
    return rows


def test_open_loop_fit_recovers_known_poles():
    say("fitting A0 = 1e5, poles 10 Hz and 5 MHz")
    fit = model.open_loop_parameters(open_loop_rows(1e5, 10.0, 5e6))
    assert fit["a0"] == pytest.approx(1e5, rel=1e-3)
    assert fit["pole_1_hz"] == pytest.approx(10.0, rel=0.01)
    assert fit["pole_2_hz"] == pytest.approx(5e6, rel=0.05)
    unity = 1e5 * 10.0 / math.sqrt(1 + (1e6 / 5e6) ** 2)
    assert fit["gbw_hz"] == pytest.approx(unity, rel=0.02)


def test_open_loop_fit_ignores_row_order_and_sees_a_factor_of_two():
    say("reversed rows, and twice the gain")
    rows = open_loop_rows(1e5, 10.0, 5e6)
    forward = model.open_loop_parameters(rows)
    backward = model.open_loop_parameters(list(reversed(rows)))
    assert backward == pytest.approx(forward)
    double = model.open_loop_parameters(open_loop_rows(2e5, 10.0, 5e6))
    assert double["gbw_hz"] == pytest.approx(2 * forward["gbw_hz"], rel=0.05)


def test_open_loop_fit_without_a_second_pole():
    say("single-pole response takes no second pole")
    fit = model.open_loop_parameters(open_loop_rows(1e5, 10.0, 1e13))
    assert fit["pole_2_hz"] == model.NO_POLE_HZ


# Noise

def test_noise_fit_recovers_white_and_flicker():
    say("fitting W = 1e-15 and K = 1e-13 through a closed loop")
    frequencies = [10 ** (index / 10) for index in range(31)]
    gain, feedback = 2000.0 - 500j, -1 / 70.0
    gains = [[f, gain.real, f, gain.imag] for f in frequencies]
    feedbacks = [[f, feedback.real, f, feedback.imag] for f in frequencies]
    loop = abs(gain) / abs(1 - gain * feedback)
    noise = [[f, loop * math.sqrt(1e-15 + 1e-13 / f)] for f in frequencies]
    fit = model.noise_parameters(gains, feedbacks, noise)
    assert fit["white_v2_hz"] == pytest.approx(1e-15, rel=1e-6)
    assert fit["flicker_v2"] == pytest.approx(1e-13, rel=1e-6)
    doubled = model.noise_parameters(gains, feedbacks, [[f, 2 * v] for f, v in noise])
    assert doubled["white_v2_hz"] == pytest.approx(4e-15, rel=1e-6)


def test_noise_without_a_gain_point_fails():
    say("noise point with no gain")
    with pytest.raises(BenchError, match="no open-loop gain"):
        model.noise_parameters([[1.0, 1000.0, 1.0, 0.0]], [[1.0, -0.01, 1.0, 0.0]],
                               [[1.0, 1e-3], [2.0, 1e-3]])


# Node equations

def test_rest_pair_and_conductance_of_a_known_node():
    say("solving a known inn node")
    c_in, c_f, c_rest, c_pair, g = 10e-12, 0.2e-12, 0.3e-12, 4e-12, 5e-15
    neighbours = {"in_n": c_in, "fb": c_f}

    # common-mode drive: every driven net at 1 V, the node sees no pair current
    v = c_f + c_in
    cm = {"in_n": 1.0, "fb": 1.0, "inn": v / (c_in + c_f + c_rest)}
    assert model.rest_capacitance(neighbours, "inn", cm) == pytest.approx(c_rest)

    # test current in the pair: out at 1 V, inp at 0.3 V
    v_inn = (c_f + 0.3 * c_pair) / (c_f + c_in + c_rest + c_pair)
    pair = {"in_n": 0.0, "fb": 1.0, "inn": v_inn, "inp": 0.3}
    assert model.pair_capacitance(neighbours, "inn", "inp", pair, c_rest) == pytest.approx(c_pair)

    # low-frequency drive on in_n, far end at 0
    frequency = 10e-6
    jw = 2j * math.pi * frequency
    v_node = jw * c_in / (jw * (c_in + c_f + c_rest) + g)
    low = {"in_n": 1.0, "fb": 0.0, "inn": v_node}
    assert model.conductance(neighbours, "inn", "fb", low, c_rest, frequency) == \
        pytest.approx(g, rel=1e-6)


# Files

def test_columns_reader_rejects_missing_and_garbled_files(tmp_path):
    say("wrdata reader")
    good = tmp_path / "good.txt"
    good.write_text(" 1 2\n 2 3\n 3 4\n")
    assert model.read_columns(good, 2) == [[1, 2], [2, 3], [3, 4]]
    with pytest.raises(BenchError, match="missing"):
        model.read_columns(tmp_path / "none.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1 2\n 2 x\n 3 4\n")
    with pytest.raises(BenchError, match="not numbers"):
        model.read_columns(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text(" 1 2\n 2\n 3 4\n")
    with pytest.raises(BenchError, match="2 finite numbers"):
        model.read_columns(short, 2)


# Plain decks

def test_deck_takes_header_netlist_and_settings_after_its_title(tmp_path):
    say("composing a plain deck")
    deck = tmp_path / "block.sp"
    deck.write_text("* Block run\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    text = model.compose_deck(deck, "/h.spice", "/n.spice",
                              {"model_codes": (0, 8), "model_supply": 1.98, "model_confirm": True})
    assert text == ("* Block run\n.include /h.spice\n.include /n.spice\n.control\n"
                    "set model_codes = ( 0 8 )\nset model_supply = 1.98\nset model_confirm\n"
                    ".endc\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    assert model.compose_deck(deck, "/h", "/n").splitlines()[:4] == \
        ["* Block run", ".include /h", ".include /n", "R1 a 0 1k"]


def test_missing_and_garbled_decks_fail(tmp_path):
    say("refusing missing, untitled, unended and self-heading decks")
    with pytest.raises(BenchError, match="missing"):
        model.compose_deck(tmp_path / "none.sp", "h", "n")
    garbled = {".include x\n.control\nop\n.endc\n.end\n": "title",
               "* t\n.control\nop\n.endc\n": ".end",
               "* t\nR1 a 0 1k\n.end\n": "no control block",
               "* t\n.temp 70\n.control\nop\n.endc\n.end\n": "header"}
    for text, message in garbled.items():
        deck = tmp_path / "garbled.sp"
        deck.write_text(text)
        with pytest.raises(BenchError, match=message):
            model.compose_deck(deck, "h", "n")


CURRENTS_LOG = """ia_c0 = 1e-05
ib_c0 = 2e-06
out_c0 = 0.35
ia_c8 = 1.8e-05
ib_c8 = 2e-06
out_c8 = 0.35
ia_tran = 1.8e-05
"""


def test_current_figures_are_named_for_their_point():
    say("reading a currents log")
    figures = model.current_figures(CURRENTS_LOG, "t1_v1", (0, 8), confirm=True)
    assert figures == {"ia_c0_t1_v1": 1e-05, "ib_c0_t1_v1": 2e-06, "out_c0_t1_v1": 0.35,
                       "ia_c8_t1_v1": 1.8e-05, "ib_c8_t1_v1": 2e-06, "out_c8_t1_v1": 0.35,
                       "ia_tran": 1.8e-05}
    with pytest.raises(BenchError, match="ia_c8 printed 0 times"):
        model.current_figures(CURRENTS_LOG.replace("ia_c8", "ia_c9"), "t1_v1", (0, 8))
    with pytest.raises(BenchError, match="not a number"):
        model.current_figures(CURRENTS_LOG.replace("0.35", "0.35x", 1), "t1_v1", (0, 8))
    with pytest.raises(BenchError, match="ia_tran printed 0 times"):
        model.current_figures(CURRENTS_LOG.replace("ia_tran", "ia_late"), "t1_v1", (0, 8),
                              confirm=True)


def control_block(path):
    lines = path.read_text().splitlines()
    start = lines.index(".control")
    return lines[start:lines.index(".endc", start) + 1]


def test_currents_deck_sets_each_code_on_a_stand_in(tmp_path):
    say("the currents deck's control block on a stand-in channel, 1 uA a code step")
    (tmp_path / ".spiceinit").write_text(model.SPICE_INIT)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    deck = tmp_path / "stand_in.sp"
    deck.write_text("\n".join(["* Currents on a stand-in"]
                              + control_block(ROOT / "benches" / "model_currents.sp")
                              + [".end", ""]))
    codes = (0, 1, 2, 4, 7, 8, 15)
    text = model.compose_deck(deck, header, CASES / "model_currents_stub.sp",
                              {"model_codes": codes, "model_supply": 1.8, "model_confirm": True})
    figures = model.current_figures(model.run_deck(tmp_path, "currents", text), "stub", codes,
                                    confirm=True)
    for code in codes:
        assert figures[f"ia_c{code}_stub"] == pytest.approx((10 + code) * 1e-6, rel=1e-5)
        assert figures[f"ib_c{code}_stub"] == pytest.approx(2e-6, rel=1e-5)
        assert figures[f"out_c{code}_stub"] == pytest.approx(0.35, rel=1e-5)
    assert figures["ia_tran"] == pytest.approx(18e-6, rel=1e-5)

    say("the same deck re-solving code 15 with gmin and no transient")
    text = model.compose_deck(deck, header, CASES / "model_currents_stub.sp",
                              {"model_codes": (15,), "model_supply": 1.8, "model_gmin": 1e-15})
    log = model.run_deck(tmp_path, "currents_gmin", text)
    assert not re.search(r"(?m)^ia_tran =", log)
    assert model.current_figures(log, "stub", (15,))["ia_c15_stub"] == \
        pytest.approx(25e-6, rel=1e-5)


# The model in Icarus

def compile_model(tmp_path, top, extra_sources=()):
    binary = tmp_path / f"{top}.vvp"
    sources = [CASES / "afe_corner_pkg_tt.sv"] + \
        [ROOT / "model" / name for name in ("trim_pkg.sv", "afe_channel.sv", "trim_tester.sv")] + \
        list(extra_sources)
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(s) for s in sources],
                   check=True)
    return binary


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_model_tone_matches_its_equations_and_trims_at_tt(tmp_path):
    say("running the model bench on the tt package")
    binary = compile_model(tmp_path, "afe_model_tb", [ROOT / "model" / "afe_model_tb.sv"])
    result = subprocess.run(["vvp", "-n", str(binary), "+temp_c=27", "+vdd_v=1.8"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["model_gain_db"]) == pytest.approx(float(figures["model_equation_gain_db"]),
                                                            abs=0.01)
    assert 33.5 < float(figures["model_gain_db"]) < 34.1
    assert int(figures["model_code"]) == 8
    assert float(figures["model_opamp_current_ua"]) == pytest.approx(9.90419, rel=1e-4)
    say("EN low draws 20 nA, and a SETTLE pulse clears a 100 mV offset")
    assert float(figures["en_low_current_na"]) == pytest.approx(20.0)
    assert float(figures["en_restore_error_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figures["settle_held_offset_mv"]) > 50.0
    assert abs(float(figures["settle_offset_mv"])) < 1.0


NOISE_BENCH = """
`timescale 1ns / 1ps
module noise_probe_tb;
  real vdda = 1.8, vddb = 1.8, vss = 0.0, vref = 0.5, in_p = 0.0, in_n = 0.0, out, vcm;
  logic [3:0] trim = 4'd8;
  int file;
  afe_channel #(.NOISE_ON(1'b1), .NOISE_SEED(7)) dut (
    .VDDA(vdda), .VDDB(vddb), .VSS(vss), .VREF(vref), .IN_P(in_p), .IN_N(in_n),
    .OUT(out), .VCM(vcm), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]),
    .SETTLE(1'b0), .EN(1'b1));
  initial begin
    file = $fopen("noise_samples.txt", "w");
    #5000;
    for (int step = 0; step < 200000; step++) begin
      #10000;
      $fwrite(file, "%.9e\\n", out - vcm);
    end
    $fclose(file);
    $display("gain_mid = %.9e", dut.gain_mid);
    $display("density_10 = %.9e", dut.input_noise_density(10.0));
    $display("density_100 = %.9e", dut.input_noise_density(100.0));
    $finish;
  end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_noise_generator_follows_the_density(tmp_path):
    say("2 s of model noise against its own density at 10 Hz and 100 Hz")
    bench = tmp_path / "noise_probe_tb.sv"
    bench.write_text(NOISE_BENCH)
    binary = compile_model(tmp_path, "noise_probe_tb", [bench])
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                            timeout=600, cwd=tmp_path)
    assert result.returncode == 0, result.stdout
    figures = {k: float(v) for k, v in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    samples = np.loadtxt(tmp_path / "noise_samples.txt")
    step = 10e-6
    segment = 25000
    window = np.hanning(segment)
    spectra = []
    for start in range(0, len(samples) - segment + 1, segment // 2):
        piece = samples[start:start + segment]
        piece = (piece - piece.mean()) * window
        spectra.append(np.abs(np.fft.rfft(piece)) ** 2 * 2 * step / np.sum(window ** 2))
    density = np.mean(spectra, axis=0) / figures["gain_mid"] ** 2
    frequencies = np.fft.rfftfreq(segment, step)
    for centre in (10.0, 100.0):
        band = (frequencies > centre / 1.25) & (frequencies < centre * 1.25)
        measured = np.mean(density[band] * frequencies[band]) / centre
        expected = figures[f"density_{int(centre)}"]
        ratio_db = 10 * math.log10(measured / expected)
        say(f"{centre:g} Hz: {ratio_db:+.2f} dB against the density")
        assert abs(ratio_db) < 2.0


def test_false_operating_points_are_told_apart():
    say("true and false operating points")
    assert model.sane_point({"out_a": 0.35, "ia_a": 9.9e-6}, "a")
    assert not model.sane_point({"out_a": 3.14, "ia_a": 9.9e-6}, "a")
    assert not model.sane_point({"out_a": 0.35, "ia_a": -0.0316}, "a")
    assert not model.sane_point({"out_a": 0.35, "ia_a": 0.5e-6}, "a")


GAIN_BENCH = """
`timescale 1ns / 1ps
module gain_probe_tb;
  real vdda = 1.8, vddb = 1.8, vss = 0.0, vref = 0.5, in_p = 0.0, in_n = 0.0, out, vcm;
  logic [3:0] trim = 4'd8;
  afe_channel #(.NOISE_ON(1'b0)) dut (
    .VDDA(vdda), .VDDB(vddb), .VSS(vss), .VREF(vref), .IN_P(in_p), .IN_N(in_n),
    .OUT(out), .VCM(vcm), .TRIM0(trim[0]), .TRIM1(trim[1]), .TRIM2(trim[2]), .TRIM3(trim[3]),
    .SETTLE(1'b0), .EN(1'b1));
  initial begin
    #1;
    $display("gain_100hz = %.9e", dut.gain_100hz);
    $display("noise_gain = %.9e", dut.noise_gain);
    $finish;
  end
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")
def test_noise_gain_counts_the_coupling_between_the_gates_twice(tmp_path):
    say("noise gain of a known node pair, (C_node + C_pair) / Cf")
    c_in, c_f, c_ground, c_pair = 10e-12, 0.2e-12, 1.7e-15, 2.12e-12
    c_node = c_in + c_f + c_ground + c_pair
    values = {"C_IN_P_F": c_in, "C_IN_N_F": c_in, "C_CROSS_P_F": 0.0, "C_CROSS_N_F": 0.0,
              "C_FB_P_F": 0.0, "C_FB_N_F": c_f, "C_PAIR_F": c_pair, "C_NODE_P_F": c_node,
              "C_NODE_N_F": c_node, "A0": 1e9, "POLE_1_HZ": 1e-3, "POLE_2_HZ": 1e15,
              "G_P_S": 1e-18, "G_N_S": 1e-18}
    text = (CASES / "afe_corner_pkg_tt.sv").read_text()
    for name, value in values.items():
        text, count = re.subn(rf"(localparam real {name} = )\S+;", rf"\g<1>{value:.9e};", text)
        assert count == 1, name
    package = tmp_path / "afe_corner_pkg.sv"
    package.write_text(text)
    bench = tmp_path / "gain_probe_tb.sv"
    bench.write_text(GAIN_BENCH)
    binary = tmp_path / "gain_probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "gain_probe_tb", "-o", str(binary), str(package),
                    str(ROOT / "model" / "trim_pkg.sv"), str(ROOT / "model" / "afe_channel.sv"),
                    str(bench)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout
    figures = {k: float(v) for k, v in
               (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    assert figures["gain_100hz"] == pytest.approx(c_in / c_f, rel=1e-4)
    assert figures["gain_100hz"] * figures["noise_gain"] == pytest.approx((c_node + c_pair) / c_f,
                                                                          rel=1e-4)
