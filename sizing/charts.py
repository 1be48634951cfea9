#!/usr/bin/env python3
# gm/ID charts from ngspice

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT_DIR = ROOT / "build" / "charts"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

DEVICES = ["pfet_01v8", "nfet_01v8"]
LENGTHS_UM = [0.5, 1, 2, 4, 8, 10, 20]
WIDTH_UM = 10.0
VDS = 0.6
VGS_STEP = 0.01
VGS_MAX = 1.8

# gm/ID targets of the flicker runs
FLICKER_GM_ID = [6, 10, 14, 17, 20, 24]

# cgg is BSIM4's intrinsic figure. cgs, cgd and cgb are the gate's capacitances to each
# terminal as a bench sees them, overlap included, so their sum is about 1% above cgg.
COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w",
           "cgs_per_w", "cgd_per_w", "cgb_per_w"]
SWEEP_QUANTITIES = ["id", "gm", "gds", "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo"]

# Mirror-load candidates: diode-connected nfet_01v8 stacks at the pair current
STACK_CURRENT = 2.5e-6
STACK_LENGTH_UM = 20
STACK_WIDTHS_UM = [2, 4, 6, 8, 10, 12, 16, 20, 31]
STACK_COUNTS = [1, 2, 3, 4]
STACK_COLUMNS = ["w_um", "l_um", "stack", "vgs", "gm", "cgg", "sid_1hz", "i_noise_rms"]


class ChartError(Exception):
    pass


def model_header():
    # Include the tt files directly, as signoff does, because the .lib call costs 12 s
    continuous = COMBINED / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for name in ["parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                 "models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"]:
        lines.append(f".include {continuous / (name + '.spice')}")
    lines.append(f".include {COMBINED / 'corners' / 'tt.spice'}")
    lines.append(f".include {COMBINED / 'corners' / 'tt' / 'specialized_cells.spice'}")
    lines.append(f".include {COMBINED / 'rescap' / 'res_typical__cap_typical.spice'}")
    lines.append(f".include {COMBINED / 'rescap' / 'res_typical__cap_typical__lin.spice'}")
    lines.append(".option seed=1 gmin=1e-18")
    lines.append(".temp 27")
    return "\n".join(lines)


def junctions(width_um):
    """Return ad/as/pd/ps for a single-finger device with 0.29 um diffusion."""
    area = 0.29 * width_um
    perimeter = 2 * (width_um + 0.29)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def device_name(device, index):
    return f"@m.x{device[0]}{index}.msky130_fd_pr__{device}"


def instance_lines(device, index, length_um, gate):
    """Write one device with its own drain bias, current sense and readout."""
    sign = -1 if device.startswith("p") else 1
    tag = f"{device[0]}{index}"
    return [
        f"Vd{tag} d{tag} 0 {sign * VDS}",
        f"Vs{tag} d{tag} dd{tag} 0",
        f"X{tag} dd{tag} {gate} 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length_um} "
        + junctions(WIDTH_UM),
        f"H{tag} h{tag} 0 Vs{tag} 1",
    ]


def run_ngspice(deck_text, work_dir, name):
    """Run one batch deck in work_dir and return its stdout; raise on any failure."""
    work_dir.mkdir(parents=True, exist_ok=True)
    (work_dir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    deck = work_dir / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work_dir,
                                capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise ChartError("ngspice is not on the PATH") from error
    (work_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = re.search(r"^\s*(Error|.*fatal)", result.stdout + result.stderr,
                       re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise ChartError(f"ngspice failed on {deck}, see {name}.log")
    return result.stdout


def sweep_deck(device, data_file):
    sign = -1 if device.startswith("p") else 1
    lines = [f"gm/ID sweep of {device}", model_header(), "Vg g 0 0"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        lines += instance_lines(device, index, length, "g")
        saves += [f"{device_name(device, index)}[{quantity}]" for quantity in SWEEP_QUANTITIES]
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc Vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gate_capacitances(values):
    """Gate-to-source, drain and bulk capacitance from BSIM4's operating-point values.

    BSIM4 reports cgs, cgd and cgb as dQg/dV of that terminal, negative for a positive
    capacitance and without the overlap, which it reports apart as cgso, cgdo and cgbo.
    """
    return [-values["cgs"] + values["cgso"], -values["cgd"] + values["cgdo"],
            -values["cgb"] + values["cgbo"]]


def read_sweep(path):
    count = len(SWEEP_QUANTITIES)
    table = np.loadtxt(path, skiprows=1)
    if table.ndim != 2 or table.shape[1] != 1 + count * len(LENGTHS_UM):
        raise ChartError(f"unexpected sweep table shape {table.shape} in {path}")
    vgs = np.abs(table[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        block = table[:, 1 + count * index: 1 + count * (index + 1)]
        values = dict(zip(SWEEP_QUANTITIES, block.T))
        drain = np.abs(values["id"])
        gm = np.abs(values["gm"])
        gds = np.abs(values["gds"])
        cgg = np.abs(values["cgg"])
        gate = gate_capacitances(values)

        # Check the signs by charge conservation. cgb itself dips below zero near VGS = 1.7 V.
        overlap = values["cgso"] + values["cgdo"] + values["cgbo"]
        if not np.allclose(sum(gate), cgg + overlap, rtol=1e-3, atol=1e-18):
            raise ChartError(f"cgs + cgd + cgb differs from cgg at L = {length} um in {path}")

        valid = (drain > 1e-13) & (gds > 0)
        for k in np.flatnonzero(valid):
            rows.append([length, round(vgs[k], 4), drain[k] / WIDTH_UM, gm[k] / drain[k],
                         gm[k] / gds[k], cgg[k] / WIDTH_UM]
                        + [part[k] / WIDTH_UM for part in gate])
    return rows


def write_chart(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def flicker_deck(device, bias_points):
    """Noise deck: each device's drain current becomes a voltage through H (1 V/A)."""
    lines = [f"flicker runs of {device}", model_header()]
    for index, length in enumerate(LENGTHS_UM):
        tag = f"{device[0]}{index}"
        lines.append(f"Vg{tag} g{tag} 0 0")
        lines += instance_lines(device, index, length, f"g{tag}")
    lines += [".control", "option sparse"]
    for index, length, target, vgs in bias_points:
        tag = f"{device[0]}{index}"
        sign = -1 if device.startswith("p") else 1
        lines += [
            f"alter Vg{tag} dc={sign * vgs:.4f}",
            f"alter Vg{tag} ac=1",
            f"noise v(h{tag}) Vg{tag} dec 1 1 10",
            f"echo FLICKER {length} {target} {vgs:.4f}",
            "setplot previous",
            "print inoise_spectrum",
            "destroy all",
            f"alter Vg{tag} dc=0",
            f"alter Vg{tag} ac=0",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_flicker(stdout):
    """Turn the echoed noise spectra into rows of l_um, gm_id, vgs, k_flicker."""
    rows = []
    blocks = re.split(r"^FLICKER ", stdout, flags=re.MULTILINE)[1:]
    for block in blocks:
        head = block.split()
        length, target, vgs = float(head[0]), float(head[1]), float(head[2])
        table = block.split("inoise_spectrum", 1)[-1]
        values = [float(v) for v in re.findall(
            r"^\d+\s+[-+0-9.e]+\s+([-+0-9.e]+)\s*$", table, flags=re.MULTILINE)]
        if len(values) < 2:
            raise ChartError(f"no noise spectrum for L={length} gm/ID={target}")
        s1, s10 = values[0] ** 2, values[1] ** 2
        # S = A/f + B from 1 Hz and 10 Hz, K = A x W x L in V^2 um^2
        flicker_1hz = (s1 - s10) * 10 / 9
        rows.append([length, target, vgs, flicker_1hz * WIDTH_UM * length])
    return rows


def bias_for_targets(rows):
    """Pick the VGS of each flicker point from the sweep by its gm/ID."""
    points = []
    table = np.array(rows)
    for index, length in enumerate(LENGTHS_UM):
        part = table[table[:, 0] == length]
        part = part[np.argsort(-part[:, 1])]
        for target in FLICKER_GM_ID:
            # Scan down from strong inversion, because pfet_01v8 has a hump in weak inversion.
            above = np.flatnonzero(part[:, 3] >= target)
            if above.size == 0:
                continue
            points.append((index, length, target, float(part[above[0], 1])))
    return points


def stack_cases():
    return [(width, count) for count in STACK_COUNTS for width in STACK_WIDTHS_UM]


def stack_deck(current):
    """Diode-connected series stacks, each fed by its own current source."""
    lines = [f"nfet_01v8 stacks at {current:g} A", model_header()]
    for index, (width, count) in enumerate(stack_cases()):
        lines.append(f"I{index} 0 d{index} dc {current:g} ac 1")
        top = f"d{index}"
        for position in range(count):
            bottom = "0" if position == count - 1 else f"s{index}_{position}"
            lines.append(f"X{index}_{position} {top} d{index} {bottom} 0 sky130_fd_pr__nfet_01v8 "
                         f"w={width} l={STACK_LENGTH_UM} " + junctions(width))
            top = bottom
    return lines


def stack_runs(work_dir):
    """Return VGS, small-signal conductance, gate capacitance and noise of every stack."""
    cases = stack_cases()
    step = 0.01 * STACK_CURRENT
    lines = stack_deck(STACK_CURRENT) + [".control", "option sparse", "op"]
    for index, (width, count) in enumerate(cases):
        gates = " + ".join(f"@m.x{index}_{position}.msky130_fd_pr__nfet_01v8[cgg]"
                           for position in range(count))
        lines += [f"let cgg{index} = {gates}",
                  f"echo STACK {index} $&v(d{index}) $&cgg{index}"]
    lines += [f"alter I{index} dc={STACK_CURRENT + step:g}" for index in range(len(cases))]
    lines.append("op")
    lines += [f"echo STEP {index} $&v(d{index})" for index in range(len(cases))]
    lines += [f"alter I{index} dc={STACK_CURRENT:g}" for index in range(len(cases))]
    for index in range(len(cases)):
        lines += [
            f"noise v(d{index}) I{index} dec 10 1 1k",
            f"echo NOISE {index} $&onoise_total",
            "setplot previous",
            "let density_low = onoise_spectrum[0]",
            f"echo DENSITY {index} $&density_low",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    stdout = run_ngspice("\n".join(lines) + "\n", work_dir, "nfet_01v8_stacks")

    def grab(tag):
        found = {}
        for match in re.finditer(rf"^{tag} (\d+) (.*)$", stdout, flags=re.MULTILINE):
            found[int(match.group(1))] = [float(v) for v in match.group(2).split()]
        if len(found) != len(cases):
            raise ChartError(f"stack run printed {len(found)} {tag} lines, expected {len(cases)}")
        return found

    points, steps, noise, density = grab("STACK"), grab("STEP"), grab("NOISE"), grab("DENSITY")
    rows = []
    for index, (width, count) in enumerate(cases):
        vgs, cgg = points[index]
        conductance = step / (steps[index][0] - vgs)
        # Node noise times the stack conductance is its drain current noise
        rows.append([width, STACK_LENGTH_UM, count, vgs, conductance, abs(cgg),
                     (density[index][0] * conductance) ** 2, noise[index][0] * conductance])
    return rows


def main():
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    work_dir = OUT_DIR / "run"
    flicker_rows = []
    for device in DEVICES:
        print(f"charts: sweeping {device} over VGS at L = {LENGTHS_UM} um", flush=True)
        data_file = f"{device}_sweep.txt"
        run_ngspice(sweep_deck(device, data_file), work_dir, f"{device}_sweep")
        rows = read_sweep(work_dir / data_file)
        if not rows:
            raise ChartError(f"{device} sweep gave no valid points")
        write_chart(OUT_DIR / f"{device}.csv", rows)
        print(f"charts: wrote {OUT_DIR / (device + '.csv')} ({len(rows)} rows)", flush=True)

        print(f"charts: flicker runs of {device}", flush=True)
        points = bias_for_targets(rows)
        stdout = run_ngspice(flicker_deck(device, points), work_dir, f"{device}_flicker")
        for row in parse_flicker(stdout):
            flicker_rows.append([device] + row)

    with open(OUT_DIR / "flicker.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "l_um", "gm_id", "vgs", "k_flicker_v2um2"])
        for row in flicker_rows:
            writer.writerow([row[0]] + [f"{value:.6g}" for value in row[1:]])
    print(f"charts: wrote {OUT_DIR / 'flicker.csv'} ({len(flicker_rows)} rows)", flush=True)

    print(f"charts: nfet_01v8 load stacks at {STACK_CURRENT * 1e6:g} uA", flush=True)
    rows = stack_runs(work_dir)
    with open(OUT_DIR / "nfet_01v8_stacks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(STACK_COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])
    print(f"charts: wrote {OUT_DIR / 'nfet_01v8_stacks.csv'} ({len(rows)} rows)", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ChartError as error:
        print(f"charts: error: {error}", file=sys.stderr)
        sys.exit(1)
