# Wire-load estimates of the schematic blocks

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))

import wire_loads  # noqa: E402

SMALL_CELL = """* small cell
.subckt small vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
XR1 out tap vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends small
"""


def test_every_block_follows_the_rule():
    for name in wire_loads.BLOCKS:
        print(f"checking {name}")
        text = (wire_loads.CELLS / f"{name}.sp").read_text()
        assert wire_loads.with_estimates(text, name) == text, f"{name} needs cells/wire_loads.py"


def test_known_cell_counts_terminals_not_bulk_or_supplies():
    updated = wire_loads.with_estimates(SMALL_CELL, "small")
    lines = [line for line in updated.splitlines() if line.startswith("Cwire_")]
    assert lines == ["Cwire_in in vss 2f", "Cwire_out out vss 2.5f", "Cwire_tap tap vss 1.5f"]


def test_rerun_replaces_the_section():
    once = wire_loads.with_estimates(SMALL_CELL, "small")
    assert wire_loads.with_estimates(once, "small") == once
    assert once.endswith(".ends small\n")


def test_missing_ends_fails():
    with pytest.raises(wire_loads.WireLoadError, match="no .subckt small"):
        wire_loads.with_estimates(SMALL_CELL.replace(".ends small", ""), "small")


def test_unknown_device_fails():
    garbled = SMALL_CELL.replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__ind_unknown")
    with pytest.raises(wire_loads.WireLoadError, match="unknown device model"):
        wire_loads.with_estimates(garbled, "small")


def test_element_that_is_no_kit_device_fails():
    garbled = SMALL_CELL.replace("XR1 out tap vss", "R1 out tap 1k\n*")
    with pytest.raises(wire_loads.WireLoadError, match="only kit devices"):
        wire_loads.with_estimates(garbled, "small")
