#!/usr/bin/env python3
"""Wire-load estimates of the blocks that stay schematic.

Every net of such a block except its supplies gets a capacitor to vss of
BASE_FF plus PER_TERMINAL_FF for each device terminal on it (drains, gates,
sources, resistor and capacitor ends; bulk ties are left out). The section is
written at the end of each subcircuit, between its marker and .ends.
"""

import argparse
import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent
BLOCKS = ["bias_core", "servo_amp", "trim_dac", "cm_bias"]
SUPPLIES = {"vdd", "vss"}
BASE_FF = 1.0
PER_TERMINAL_FF = 0.5
MARKER = "* wire estimates, written by cells/wire_loads.py"

# Terminals that carry signal, by device kind; MOS bulk is left out
SIGNAL_TERMINALS = {"mos": 3, "res": 2, "cap": 2, "diode": 2}


class WireLoadError(Exception):
    pass


def device_kind(model):
    if "fet" in model:
        return "mos"
    if "res_" in model:
        return "res"
    if "cap_" in model:
        return "cap"
    if "diode" in model:
        return "diode"
    raise WireLoadError(f"unknown device model {model}")


def split_cell(text, name):
    """Return (head, body lines, tail) around the subcircuit's devices, without its old section."""
    match = re.search(rf"(?im)^\.subckt\s+{name}\b[\s\S]*?^\.ends\b[^\n]*", text)
    if not match:
        raise WireLoadError(f"no .subckt {name} ... .ends in the file")
    block = match.group(0).splitlines()
    if MARKER in block:
        block = block[:block.index(MARKER)] + [block[-1]]
    while len(block) > 2 and not block[-2].strip():
        block.pop(-2)
    return text[:match.start()], block, text[match.end():]


def terminal_counts(block):
    """Signal terminals on each net of the subcircuit's device lines."""
    ports = block[0].split()[2:]
    counts = {port: 0 for port in ports if port not in SUPPLIES}
    for line in block[1:-1]:
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("+"):
            continue
        if not fields[0][0].upper() == "X":
            raise WireLoadError(f"only kit devices are expected, got {line.strip()!r}")
        model = next((field for field in fields[1:] if field.startswith("sky130_")), None)
        if model is None:
            raise WireLoadError(f"no kit model on line {line.strip()!r}")
        nets = fields[1:fields.index(model)]
        kind = device_kind(model)
        for net in nets[:SIGNAL_TERMINALS[kind]]:
            if net not in SUPPLIES:
                counts[net] = counts.get(net, 0) + 1
    return counts


def estimate_lines(counts):
    lines = [MARKER]
    for net in sorted(counts):
        farads = BASE_FF + PER_TERMINAL_FF * counts[net]
        lines.append(f"Cwire_{net} {net} vss {farads:g}f")
    return lines


def with_estimates(text, name):
    head, block, tail = split_cell(text, name)
    lines = block[:-1] + [""] + estimate_lines(terminal_counts(block)) + [block[-1]]
    return head + "\n".join(lines) + tail


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="fail if a block's section differs from the rule")
    arguments = parser.parse_args(argv)

    stale = []
    for name in BLOCKS:
        path = CELLS / f"{name}.sp"
        try:
            text = path.read_text()
            updated = with_estimates(text, name)
        except (OSError, WireLoadError) as error:
            print(f"wire_loads: {path}: {error}", file=sys.stderr)
            return 1
        if updated == text:
            print(f"{name}: up to date")
        elif arguments.check:
            stale.append(name)
            print(f"{name}: wire estimates differ from the rule")
        else:
            path.write_text(updated)
            print(f"{name}: wrote {path}")
    return 1 if stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
