#!/usr/bin/env python3
# Datasheet curves of the channel

import argparse
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/afe.toml"
RUN_ROOT = Path("build") / "datasheet"
DOC_DIR = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
EXTRACTED_MARKS = {"core": "* afe_core, extracted by Magic", "bias block": "* afe_bias, extracted by Magic"}
FIGURE_SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 80_000

GAIN = 50
TARGET_CURRENT_UA = 10.0
CURRENT_WINDOW = 0.08
CODES = 16

BENCHES = {
    "ac": ("gain_vs_frequency.txt", ("frequency", "gain")),
    "noise": ("input_noise_density.txt", ("frequency", "inoise_spectrum")),
    "code_sweep": ("current_vs_code.txt", ("code", "opamp_current_ua")),
    "channel": ("tone_transient.txt", ("time", "v(out)", "vdiff", "v(vcm)")),
    "settle": ("settle_falling.txt", ("time", "v(out)")),
}

# Settle pulses and the electrode step of the settle bench, s
SETTLE_PULSES = ((0.0, 2e-3), (3e-3, 4e-3))
STEP_TIME = 3e-3


class DatasheetError(Exception):
    pass


def progress(message):
    print(f"plot_datasheet: {message}", flush=True)


def read_columns(path, names):
    """Read a table whose first line names its columns, as wrdata writes with wr_vecnames."""
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the bench did not write it")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header = lines[0].split()
    if header != list(names):
        raise DatasheetError(f"{path}: columns {header}, expected {list(names)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DatasheetError(f"{path}:{number}: expected {len(names)} numbers, got {line!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{number}: not finite in {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} data rows, too few for a curve")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DatasheetError(f"{path}: {names[0]} does not rise from row to row")
    return {name: table[:, index] for index, name in enumerate(names)}


def netlist_kind(folder):
    """Name the views of the core and the bias block that a run simulated, from its cells."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, so the run's netlist is unknown")
    lines = path.read_text(errors="replace").splitlines()
    extracted = [block for block, mark in EXTRACTED_MARKS.items() if mark in lines]
    if len(extracted) == len(EXTRACTED_MARKS):
        return "extracted core and bias block"
    if not extracted:
        return "schematic core and bias block"
    schematic = [block for block in EXTRACTED_MARKS if block not in extracted]
    return f"extracted {extracted[0]}, schematic {schematic[0]}"


def run_bench(bench):
    """Run one bench at every corner into a cleared folder of its own."""
    out = RUN_ROOT / bench
    if (ROOT / out).exists():
        shutil.rmtree(ROOT / out)
    command = ["signoff", "sim", CONFIG, bench, "--samples", "0", "--out", str(out)]
    progress(f"running {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise DatasheetError(f"signoff sim of bench {bench} failed with exit {result.returncode}")


def read_bench(bench):
    """Read the data file of each corner, and the kind of core behind them."""
    file_name, names = BENCHES[bench]
    data = {}
    kinds = set()
    for corner in CORNERS:
        folder = ROOT / RUN_ROOT / bench / "spec" / bench / corner
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: missing, so bench {bench} did not run at {corner}")
        data[corner] = read_columns(folder / file_name, names)
        kinds.add(netlist_kind(folder))
    if len(kinds) != 1:
        raise DatasheetError(f"bench {bench} mixes netlists across corners: {sorted(kinds)}")
    return data, kinds.pop()


def source_line(kind, bench):
    return f"{kind}, bench {bench}"


def save(figure, name):
    path = DOC_DIR / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, more than {MAX_BYTES}")
    progress(f"wrote {path} ({size} bytes)")


def new_axes():
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.grid(True, which="both", alpha=0.3)
    return figure, axis


def plot_gain(data, kind):
    figure, axis = new_axes()
    for corner, curve in data.items():
        axis.semilogx(curve["frequency"], curve["gain"], color=COLOURS[corner], label=corner)
    axis.set_xlim(1e-4, 1e6)
    axis.set_ylim(-10, 40)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title(f"Closed-loop gain at mid code 8\n{source_line(kind, 'ac')}", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, "gain_vs_frequency.png")


def plot_noise(data, kind):
    figure, axis = new_axes()
    for corner, curve in data.items():
        axis.loglog(curve["frequency"], curve["inoise_spectrum"] * 1e9,
                    color=COLOURS[corner], label=corner)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Input noise density (nV/\u221aHz)")
    axis.set_title("Input-referred noise density (.noise spectrum), without the\n"
                   "pseudo-resistor term that noise_post.py adds as a total\n"
                   f"{source_line(kind, 'noise')}", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, "input_noise_density.png")


def plot_current(data, kind):
    figure, axis = new_axes()
    low = TARGET_CURRENT_UA * (1 - CURRENT_WINDOW)
    high = TARGET_CURRENT_UA * (1 + CURRENT_WINDOW)
    axis.axhspan(low, high, color="0.85", label=f"{low:g} to {high:g} uA (10 uA \u00b1 8%)")
    for corner, curve in data.items():
        axis.plot(curve["code"], curve["opamp_current_ua"], marker="o", markersize=3,
                  color=COLOURS[corner], label=corner)
    axis.set_xticks(range(CODES))
    axis.set_xlabel("Trim code (TRIM3 the MSB)")
    axis.set_ylabel("I(VDDA) (uA)")
    axis.set_title("Op-amp supply current against trim code (swept, not trimmed)\n"
                   f"{source_line(kind, 'code_sweep')}", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, "current_vs_code.png")


def plot_tone(data, kind):
    curve = data["tt"]
    time = curve["time"]

    # Remove the electrode offset, which Cin blocks
    area = np.sum(np.diff(time) * (curve["vdiff"][1:] + curve["vdiff"][:-1]) / 2)
    drive = curve["vdiff"] - area / (time[-1] - time[0])

    figure, axis = new_axes()
    axis.plot(time * 1e3, (curve["v(out)"] - curve["v(vcm)"]) * 1e3,
              color="tab:blue", label="OUT \u2212 VCM")
    axis.plot(time * 1e3, GAIN * drive * 1e3, color="tab:orange", linestyle="--",
              label=f"{GAIN} \u00d7 differential input, DC offset removed")
    axis.set_xlabel("Time (ms)")
    axis.set_ylabel("Voltage (mV)")
    axis.set_title(f"100 Hz tone of 1 mV at tt\n{source_line(kind, 'channel')}", fontsize=10)
    axis.set_ylim(-70, 85)
    axis.legend(fontsize=8, loc="upper center", ncol=2)
    save(figure, "tone_transient.png")


def plot_settle(data, kind):
    figure, axis = new_axes()
    for number, (start, stop) in enumerate(SETTLE_PULSES):
        axis.axvspan(start * 1e3, stop * 1e3, color="0.88",
                     label="SETTLE high" if number == 0 else None)
    axis.axvline(STEP_TIME * 1e3, color="0.4", linestyle=":", label="\u2212300 mV electrode step")
    for corner, curve in data.items():
        axis.plot(curve["time"] * 1e3, curve["v(out)"], color=COLOURS[corner], label=corner)
    axis.set_xlabel("Time (ms)")
    axis.set_ylabel("OUT (V)")
    axis.set_ylim(-0.05, 0.6)
    axis.set_title("Power-up, settle pulse, falling electrode step and a second pulse\n"
                   f"{source_line(kind, 'settle')}", fontsize=10)
    axis.legend(fontsize=8, loc="upper right")
    save(figure, "settle_transient.png")


PLOTS = {
    "ac": plot_gain,
    "noise": plot_noise,
    "code_sweep": plot_current,
    "channel": plot_tone,
    "settle": plot_settle,
}


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from fresh runs.")
    parser.add_argument("benches", nargs="*", metavar="BENCH",
                        help=f"benches to run and plot, of {', '.join(PLOTS)} (default: all)")
    arguments = parser.parse_args(argv)
    benches = arguments.benches or list(PLOTS)
    unknown = [bench for bench in benches if bench not in PLOTS]
    if unknown:
        raise DatasheetError(f"no curve for bench {', '.join(unknown)}; choose from {', '.join(PLOTS)}")

    # Run every bench first, so a failure leaves the pictures as they were
    for bench in benches:
        run_bench(bench)

    # Read every data file
    results = {bench: read_bench(bench) for bench in benches}

    # Draw each picture
    DOC_DIR.mkdir(exist_ok=True)
    for bench in benches:
        data, kind = results[bench]
        PLOTS[bench](data, kind)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DatasheetError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
