#!/usr/bin/env python3
# Production trim bench
"""Runs the tester's trim procedure on the whole channel.

The code is found at the trim point (27 C, 1.8 V) of the run's process corner
and mismatch sample, held, and the channel is then measured at the run's own
corner. The code equation and its constants come from model/trim_pkg.sv.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from op_guard import OperatingPointError, check_log as check_operating_point  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM_PACKAGE = ROOT / "model" / "trim_pkg.sv"
TRIM_CALCULATOR = ROOT / "model" / "trim_calc.sv"
PARENT_CELLS = ["cells/afe_channel.sp"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def progress(message):
    print(f"trim: {message}", file=sys.stderr, flush=True)


def retarget_header(text, temp_c, vdd_v):
    """Return the corner header with its temperature and supply replaced."""
    temp_lines = re.findall(r"(?im)^\.temp\s+\S+[ \t]*$", text)
    vdd_lines = re.findall(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", text)
    if len(temp_lines) != 1 or len(vdd_lines) != 1:
        raise BenchError(
            f"header must hold exactly one .temp and one .param vdd line, "
            f"found {len(temp_lines)} and {len(vdd_lines)}")
    text = re.sub(r"(?im)^\.temp\s+\S+[ \t]*$", f".temp {temp_c:g}", text)
    return re.sub(r"(?im)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd_v:g}", text)


def package_constant(text, name):
    """Read one localparam of the trim package."""
    found = re.findall(rf"(?m)^\s*localparam\s+(?:int|real)\s+{name}\s*=\s*({NUMBER})\s*;", text)
    if len(found) != 1:
        raise BenchError(f"trim package defines {name} {len(found)} times, expected once")
    return float(found[0])


def code_bits(code):
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} is outside 0..15")
    return [(code >> bit) & 1 for bit in range(4)]


def channel_deck(header_path, netlist_path, code, analysis, gmin=None):
    """Deck of the whole channel with its bench sources and the given code."""
    lines = [f"* trim bench, code {code}, {analysis}",
             f".include {header_path}",
             f".include {netlist_path}"]
    lines += [f".include {ROOT / cell}" for cell in PARENT_CELLS]
    lines.append(f".include {ROOT / 'benches' / 'channel_supplies.sp'}")
    # The tester holds EN high and SETTLE low while it trims
    lines.append(f".include {ROOT / 'benches' / 'modes_normal.sp'}")
    lines += [
        "VINP src_p 0 0 ac 0",
        "VINN src_n 0 0 ac 0",
        "REP src_p in_p 100k",
        "CEP src_p in_p 10n",
        "REN src_n in_n 100k",
        "CEN src_n in_n 10n",
        "CLOAD out 0 2p",
    ]
    for bit, level in enumerate(code_bits(code)):
        rail = "vddb" if level else "0"
        lines.append(f"RTRIM{bit} {rail} trim{bit} 1k")
    lines.append("XDUT vdda vddb 0 vref in_p in_n out vcm trim0 trim1 trim2 trim3 settle en mid_p mid_n afe_channel")
    lines.append("XWELLS 0 mid_p vcm mid_n out well_diodes")
    lines.append(f".include {ROOT / 'benches' / 'channel_nodeset.sp'}")
    lines.append(".control")
    if gmin is not None:
        lines.append(f"option gmin = {gmin:g}")
    lines.append("op")
    lines += [
        "let iopamp = -i(VDDA)",
        "let itotal = -i(VDDA) - i(VDDB)",
        'echo "opamp_a = $&iopamp"',
        'echo "total_a = $&itotal"',
        'echo "out_v = $&v(out)"',
        'echo "vcm_v = $&v(vcm)"',
    ]
    if analysis == "current":
        # Confirm the operating point with a short transient
        lines += [
            "tran 1u 200u",
            "meas tran opamp_avg avg i(VDDA) from=100u to=200u",
            "let iopamp_tran = -opamp_avg",
            'echo "opamp_tran_a = $&iopamp_tran"',
        ]
    elif analysis == "cmrr":
        lines += [
            "alter @VINP[acmag] = 0.5",
            "alter @VINN[acmag] = 0.5",
            "alter @VINN[acphase] = 180",
            "ac lin 1 50 50",
            "let adm = mag(v(out))",
            'echo "adm = $&adm"',
            "alter @VINN[acphase] = 0",
            "alter @VINP[acmag] = 1",
            "alter @VINN[acmag] = 1",
            "ac lin 1 50 50",
            "let acm = mag(v(out))",
            'echo "acm = $&acm"',
        ]
    else:
        raise BenchError(f"unknown analysis {analysis!r}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_figures(log, names):
    """Each named figure must appear exactly once as 'name = number'."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)[ \t]*$", log)
        if len(found) != 1:
            raise BenchError(f"figure {name} printed {len(found)} times, expected once")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"figure {name} is not a number: {found[0]!r}")
        figures[name] = float(found[0])
    return figures


def check_log(log):
    for pattern in (r"(?i)\berror\b", r"(?i)simulation\(s\) aborted", r"(?i)no convergence",
                    r"(?i)gmin stepping failed.*\n.*source stepping failed"):
        match = re.search(pattern, log)
        if match:
            raise BenchError(f"ngspice reported: {match.group(0)!r}")


# The decks include the bench files by their paths from the project root
SPICE_INIT = ("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
              f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def run_deck(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    progress(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    log_path = directory / f"{name}.log"
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck.name}")
    check_log(log)
    try:
        check_operating_point(log_path)
    except OperatingPointError as error:
        raise BenchError(str(error)) from None
    return log


# Largest distance of OUT from VCM at rest; a point past it is a false solution
REST_WINDOW_V = 0.2
RESOLVE_GMIN_S = 1e-15


def check_rest(log):
    """OUT must rest near VCM, or Newton has settled on a false point."""
    figures = parse_figures(log, ["out_v", "vcm_v"])
    if abs(figures["out_v"] - figures["vcm_v"]) > REST_WINDOW_V:
        raise BenchError(f"false operating point: OUT rests at {figures['out_v']:.4g} V "
                         f"with VCM at {figures['vcm_v']:.4g} V")


def run_channel(directory, name, header_path, netlist_path, code, analysis):
    """Run a channel deck, and solve it again with a larger gmin if its point is false.

    Newton can stall or settle on a false point at the TOhm input nodes when cold. The
    supply currents and the 50 Hz gains do not hang on those nodes' femtoamp paths, so
    the point is solved again with gmin at 1e-15 S.
    """
    try:
        log = run_deck(directory, name, channel_deck(header_path, netlist_path, code, analysis))
        check_rest(log)
        return log
    except BenchError as error:
        progress(f"{name}: {error}; solved again with gmin {RESOLVE_GMIN_S:g} S")
    log = run_deck(directory, f"{name}_gmin", channel_deck(header_path, netlist_path, code,
                                                            analysis, RESOLVE_GMIN_S))
    check_rest(log)
    return log


def compute_code(directory, i_mid_ua, i_test_ua=None):
    """Run the trim package's own equation in Icarus."""
    binary = directory / "trim_calc.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                        str(TRIM_PACKAGE), str(TRIM_CALCULATOR)], check=True)
    command = ["vvp", "-n", str(binary), f"+i_mid_ua={i_mid_ua:.6f}"]
    if i_test_ua is not None:
        command.append(f"+i_trimmed_ua={i_test_ua:.6f}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise BenchError(f"trim calculator failed: {result.stdout.strip()}")
    values = dict(re.findall(r"(?m)^(code|clamped|pass) (\d+)$", result.stdout))
    wanted = ["code", "clamped"] + (["pass"] if i_test_ua is not None else [])
    for key in wanted:
        if key not in values:
            raise BenchError(f"trim calculator printed no {key}")
    return {key: int(value) for key, value in values.items()}


def cmrr_db(adm, acm):
    if not (adm > 0 and acm > 0):
        raise BenchError(f"CMRR needs positive gains, got {adm} and {acm}")
    return 20 * math.log10(adm / acm)


def operating_current(log):
    figures = parse_figures(log, ["opamp_a", "total_a", "opamp_tran_a"])
    op_ua = figures["opamp_a"] * 1e6
    tran_ua = figures["opamp_tran_a"] * 1e6
    if abs(tran_ua - op_ua) > 0.01 * abs(op_ua):
        raise BenchError(f"operating point {op_ua:.4f} uA and transient "
                         f"{tran_ua:.4f} uA disagree")
    return tran_ua, figures["total_a"] * 1e6


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        directory = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    (directory / ".spiceinit").write_text(SPICE_INIT)
    package = TRIM_PACKAGE.read_text()
    trim_temp = package_constant(package, "TRIM_TEMP_C")
    trim_vdd = package_constant(package, "TRIM_VDD_V")
    mid_code = int(package_constant(package, "TRIM_MID_CODE"))

    # Measure at mid code at the trim point
    trim_header = directory / "header_trim_point.spice"
    trim_header.write_text(retarget_header(header.read_text(), trim_temp, trim_vdd))
    log = run_channel(directory, "step1_mid_code", trim_header, netlist, mid_code, "current")
    i_mid, _ = operating_current(log)

    # Compute and set the code
    code = compute_code(directory, i_mid)["code"]
    progress(f"mid-code current {i_mid:.4f} uA gives code {code}")

    # Verify at the trim point
    log = run_channel(directory, "step3_verify", trim_header, netlist, code, "current")
    i_test, _ = operating_current(log)
    verdict = compute_code(directory, i_mid, i_test)

    # Measure at the corner with the code held
    log = run_channel(directory, "corner_current", header, netlist, code, "current")
    i_opamp, i_total = operating_current(log)
    log = run_channel(directory, "corner_cmrr", header, netlist, code, "cmrr")
    gains = parse_figures(log, ["adm", "acm"])

    print(f"i_mid_ua = {i_mid:.6g}")
    print(f"code = {code}")
    print(f"code_clamped = {verdict['clamped']}")
    print(f"test_current_ua = {i_test:.6g}")
    print(f"test_pass = {verdict['pass']}")
    print(f"opamp_current_ua = {i_opamp:.6g}")
    print(f"total_current_ua = {i_total:.6g}")
    print(f"cmrr_50hz_db = {cmrr_db(gains['adm'], gains['acm']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        sys.exit(1)
