#!/usr/bin/env python3
"""Operating-point guard for the TOhm benches."""

import os
import sys
from pathlib import Path

LOG_FILE = "run.log"

# ngspice falls back to these when Newton fails, and the result is no DC solution
FALLBACK_MARKS = ("Transient op started",)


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
