#!/usr/bin/env python3
"""Operating-point guard for the TOhm benches."""

import os
import re
import sys
from pathlib import Path

LOG_FILE = "run.log"

# ngspice falls back to these when Newton fails, and the result is no DC solution
FALLBACK_MARKS = ("Transient op started",)

# A seed or probe of a net that the netlist lacks is only a warning, and the run goes on.
# A failed meas leaves its own result unavailable too, so only a hierarchical name counts.
MISSING_NODE_PATTERNS = (
    re.compile(r"(?im)^.*\bon non-existent node\b.*$"),
    re.compile(r"(?im)^.*\bvector \S*\.\S* is not available\b.*$"),
    re.compile(r"(?im)^.*\bno such vector\b.*$"),
)

# Extraction renumbers the core's devices, and a meas of a device parameter that does
# not exist reads 0 with no message, so decks take nothing from a core device.
DECK_FILE = "run.sp"
CORE_DEVICE_PROBE = re.compile(r"(?im)^[^*\n]*(@\w\.(?:\S*\.)?xcore\.\S*)")


# The TOhm nodes let Newton settle on a false point, with an input node at 12 V, which
# passes the convergence test, so every DC node level that a deck prints must lie
# within the supply range.
DC_LEVEL = re.compile(r"(?m)^(\w+_dc_v|dc_\w+)\s*=\s*(\S+)[ \t]*$")
DC_RANGE_V = (-0.3, 2.3)


class OperatingPointError(Exception):
    pass


def check_log(path):
    if not path.is_file():
        raise OperatingPointError(f"{path}: missing, so the deck did not run")
    text = path.read_text(errors="replace")
    if "Doing analysis" not in text:
        raise OperatingPointError(f"{path}: no analysis ran")
    for mark in FALLBACK_MARKS:
        if mark in text:
            raise OperatingPointError(
                f"{path}: '{mark}', the op point is a transient end state, not a DC solution")
    for pattern in MISSING_NODE_PATTERNS:
        match = pattern.search(text)
        if match:
            raise OperatingPointError(
                f"{path}: a seeded or probed net is missing: {match.group(0).strip()}")
    for name, value in DC_LEVEL.findall(text):
        try:
            level = float(value)
        except ValueError:
            raise OperatingPointError(f"{path}: {name} is not a number: {value!r}") from None
        if not DC_RANGE_V[0] <= level <= DC_RANGE_V[1]:
            raise OperatingPointError(
                f"{path}: false operating point, {name} = {level:g} V lies outside the supplies")
    deck = path.with_name(DECK_FILE)
    if deck.is_file():
        match = CORE_DEVICE_PROBE.search(deck.read_text(errors="replace"))
        if match:
            raise OperatingPointError(
                f"{deck}: probes a device inside the core, which extraction renames: {match.group(1)}")


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / LOG_FILE
    print(f"checking the op point in {path}", file=sys.stderr)
    try:
        check_log(path)
    except OperatingPointError as error:
        print(f"op_guard: {error}", file=sys.stderr)
        return 1
    print("op point converged", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
