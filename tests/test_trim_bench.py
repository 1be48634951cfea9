# Trim bench unit tests
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402

HEADER = """* tt
.include models.spice
.option seed=1 gmin=1e-18
.temp 70
.param vdd=1.98
"""


def test_header_retargeted_to_trim_point():
    text = trim.retarget_header(HEADER, 27.0, 1.8)
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert ".temp 70" not in text and "vdd=1.98" not in text
    assert ".include models.spice" in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp 70\n", ""),
    HEADER.replace(".param vdd=1.98\n", ""),
    HEADER + ".temp 0\n",
])
def test_header_without_single_corner_lines_fails(broken):
    with pytest.raises(trim.BenchError):
        trim.retarget_header(broken, 27.0, 1.8)


def test_code_bits_little_endian():
    assert trim.code_bits(8) == [0, 0, 0, 1]
    assert trim.code_bits(5) == [1, 0, 1, 0]
    with pytest.raises(trim.BenchError):
        trim.code_bits(16)


def test_deck_drives_trim_pins_from_code():
    deck = trim.channel_deck(Path("h.spice"), Path("n.spice"), 3, "current")
    assert "RTRIM0 vddb trim0 1k" in deck
    assert "RTRIM1 vddb trim1 1k" in deck
    assert "RTRIM2 0 trim2 1k" in deck
    assert "RTRIM3 0 trim3 1k" in deck


def test_figures_parsed_once_each():
    log = "opamp_a = 1.0e-05\nnoise\nacm = 2.5e-4\n"
    assert trim.parse_figures(log, ["opamp_a", "acm"]) == {"opamp_a": 1.0e-05, "acm": 2.5e-4}


@pytest.mark.parametrize("log", ["", "opamp_a = nan\n", "opamp_a = 1e-5\nopamp_a = 2e-5\n",
                                 "opamp_a = 1e-5x\n"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(trim.BenchError):
        trim.parse_figures(log, ["opamp_a"])


def test_cmrr_known_ratio_and_order():
    assert trim.cmrr_db(1.0, 1e-3) == pytest.approx(60.0, abs=1e-9)
    assert trim.cmrr_db(50.0, 0.05) == pytest.approx(60.0, abs=1e-9)
    assert trim.cmrr_db(1e-3, 1.0) == pytest.approx(-60.0, abs=1e-9)
    with pytest.raises(trim.BenchError):
        trim.cmrr_db(1.0, 0.0)


def test_operating_current_disagreement_fails():
    good = "opamp_a = 1.0e-05\ntotal_a = 1.2e-05\nopamp_tran_a = 1.001e-05\n"
    assert trim.operating_current(good)[0] == pytest.approx(10.01, rel=1e-6)
    bad = good.replace("1.001e-05", "1.05e-05")
    with pytest.raises(trim.BenchError):
        trim.operating_current(bad)


@pytest.mark.parametrize("i_mid, code, clamped", [
    (10.0, 8, 0),      # nominal die
    (11.74, 3, 0),     # low-resistance die
    (8.9, 12, 0),      # 320/8.9 - 24 = 11.96
    (7.0, 15, 1),      # beyond the top of the range
    (14.0, 0, 1),      # beyond the bottom of the range
])
def test_trim_code_equation(tmp_path, i_mid, code, clamped):
    result = trim.compute_code(tmp_path, i_mid)
    assert result["code"] == code
    assert result["clamped"] == clamped


@pytest.mark.parametrize("i_test, verdict", [
    (10.44, 1), (10.46, 0), (9.56, 1), (9.54, 0),
    # open TRIM1 segment on the low-resistance die: 11.74 uA x 26/33
    (11.74 * 26 / 33, 0),
])
def test_production_limit_has_guard_band(tmp_path, i_test, verdict):
    assert trim.compute_code(tmp_path, 11.74, i_test)["pass"] == verdict


def test_trim_calculator_rejects_bad_current(tmp_path):
    with pytest.raises(trim.BenchError):
        trim.compute_code(tmp_path, -1.0)


def test_package_constant_read_once():
    text = "localparam int TRIM_N0 = 24;\nlocalparam real TRIM_VDD_V = 1.8;\n"
    assert trim.package_constant(text, "TRIM_N0") == 24
    assert trim.package_constant(text, "TRIM_VDD_V") == 1.8
    with pytest.raises(trim.BenchError):
        trim.package_constant(text, "TRIM_TEMP_C")
    with pytest.raises(trim.BenchError):
        trim.package_constant(text + text, "TRIM_N0")


def test_deck_seeding_a_missing_net_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text(trim.SPICE_INIT)
    deck = "\n".join([
        "* seed of a net that the netlist lacks",
        "V1 a 0 1",
        "R1 a b 1k",
        "R2 b 0 1k",
        ".nodeset v(xdut.xcore.xamp.tail)=1.35",
        ".control", "op", 'echo "b_v = $&v(b)"', ".endc", ".end", ""])
    with pytest.raises(trim.BenchError, match="non-existent node"):
        trim.run_deck(tmp_path, "missing_net", deck)


def test_rest_near_vcm_passes():
    trim.check_rest("out_v = 0.352\nvcm_v = 0.350\n")


@pytest.mark.parametrize("log", ["out_v = 3.107\nvcm_v = 0.350\n", "out_v = 0.35\nvcm_v = 0.0\n",
                                 "vcm_v = 0.350\n", "out_v = high\nvcm_v = 0.35\n"])
def test_false_or_missing_rest_fails(log):
    with pytest.raises(trim.BenchError):
        trim.check_rest(log)


def test_resolve_deck_sets_gmin_before_the_operating_point():
    deck = trim.channel_deck(Path("h.spice"), Path("n.spice"), 8, "current", gmin=1e-15)
    lines = deck.splitlines()
    assert lines.index("option gmin = 1e-15") == lines.index(".control") + 1
    assert lines.index("op") == lines.index(".control") + 2
    assert "option gmin" not in trim.channel_deck(Path("h.spice"), Path("n.spice"), 8, "current")
