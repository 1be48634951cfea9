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


# Lines as ngspice 45 prints them for a seed, an initial condition and a probe of a missing net
NODESET_LOG = (CLEAN_LOG
               + "Warning : Nodeset on non-existent node - xdut.xcore.xres_p.n1, ignored\n"
               + "   Please check line .nodeset v(xdut.xcore.xres_p.n1)=0.35\n")
IC_LOG = CLEAN_LOG + "Warning : IC on non-existent node - xdut.xcore.tail, ignored\n"
PROBE_LOG = (CLEAN_LOG
             + "Warning from checkvalid: vector xdut.xcore.xamp.tail is not available "
             + "or has zero length.\n"
             + 'Error: RHS "v(xdut.xcore.xamp.tail)" invalid\n')

# A failed meas leaves its own plain-named result unavailable, which is no missing net
FAILED_MEASURE_LOG = (CLEAN_LOG
                      + "Warning from checkvalid: vector back_in_band_s is not available "
                      + "or has zero length.\n")


def test_nodeset_on_missing_net_fails(tmp_path):
    (tmp_path / "run.log").write_text(NODESET_LOG)
    result = run_guard(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "xdut.xcore.xres_p.n1" in result.stderr


def test_initial_condition_on_missing_net_fails(tmp_path):
    (tmp_path / "run.log").write_text(IC_LOG)
    result = run_guard(tmp_path)
    assert result.returncode != 0
    assert "xdut.xcore.tail" in result.stderr


def test_probe_of_missing_net_fails(tmp_path):
    (tmp_path / "run.log").write_text(PROBE_LOG)
    result = run_guard(tmp_path)
    assert result.returncode != 0
    assert "xdut.xcore.xamp.tail" in result.stderr


def test_failed_measure_is_no_missing_net(tmp_path):
    (tmp_path / "run.log").write_text(FAILED_MEASURE_LOG)
    result = run_guard(tmp_path)
    assert result.returncode == 0, result.stderr


def test_measure_of_missing_net_fails(tmp_path):
    (tmp_path / "run.log").write_text(
        CLEAN_LOG + "Error: measure  avgv  avg(TRIG) : no such vector as 'v(xdut.xcore.tail)'\n")
    result = run_guard(tmp_path)
    assert result.returncode != 0
    assert "no such vector" in result.stderr


def test_deck_probing_a_core_device_fails(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    (tmp_path / "run.sp").write_text(
        "* run\n.save v(out) @m.xdut.xcore.xamp.xm5a.msky130_fd_pr__pfet_01v8[id]\n")
    result = run_guard(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "inside the core" in result.stderr


def test_deck_probing_a_schematic_block_passes(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    (tmp_path / "run.sp").write_text(
        "* run\n* @m.xdut.xcore.xm5 in a comment is no probe\n"
        "let gm = @m.xdut.xm2a.msky130_fd_pr__pfet_01v8[gm]\n")
    result = run_guard(tmp_path)
    assert result.returncode == 0, result.stderr


# A false point that Newton accepted, as the ac bench printed it under mismatch
FALSE_POINT_LOG = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "inp_dc_v = 3.4998705774e-01\n"
                   "inn_dc_v = 1.2605897651e+01\n"
                   "out_dc_v = 3.1087701971e+00\n")


def test_false_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text(FALSE_POINT_LOG)
    result = run_guard(tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "inn_dc_v = 12.6059 V" in result.stderr


def test_level_at_each_supply_bound_passes(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG + "out_dc_v = 1.98\ndc_inp = -0.05\n")
    assert run_guard(tmp_path).returncode == 0


def test_garbled_level_fails(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN_LOG + "out_dc_v = 0.35x\n")
    result = run_guard(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr
