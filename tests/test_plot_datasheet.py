"""Datasheet plot reader tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "plot_datasheet.py"
SPEC = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_datasheet)

NAMES = ("frequency", "gain")
GOOD = (" frequency         gain             \n"
        " 1.0000000000e+00  3.3900000000e+01 \n"
        " 1.0000000000e+01  3.3950000000e+01 \n"
        " 1.0000000000e+02  3.3906820000e+01 \n")


def write(folder, text, name="gain_vs_frequency.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_known_file_parses(tmp_path):
    print("reading a three-row wrdata table")
    columns = plot_datasheet.read_columns(write(tmp_path, GOOD), NAMES)
    assert list(columns) == list(NAMES)
    np.testing.assert_array_equal(columns["frequency"], [1.0, 10.0, 100.0])
    np.testing.assert_allclose(columns["gain"], [33.9, 33.95, 33.90682])


def test_code_sweep_file_parses(tmp_path):
    print("reading a code sweep table")
    text = "code opamp_current_ua\n0 7.44643\n1 7.7542\n15 12.0464\n"
    columns = plot_datasheet.read_columns(write(tmp_path, text),
                                          ("code", "opamp_current_ua"))
    np.testing.assert_array_equal(columns["code"], [0, 1, 15])
    np.testing.assert_allclose(columns["opamp_current_ua"], [7.44643, 7.7542, 12.0464])


def test_missing_file_raises(tmp_path):
    print("reading a file that no bench wrote")
    with pytest.raises(plot_datasheet.DatasheetError, match="missing"):
        plot_datasheet.read_columns(tmp_path / "gain_vs_frequency.txt", NAMES)


@pytest.mark.parametrize("line, message", [
    (" 1.0e+03  3.39e+01  7.0e+00\n", "expected 2 numbers"),
    (" 1.0e+03\n", "expected 2 numbers"),
    (" 1.0e+03  3.3x9e+01\n", "not a number"),
    (" 1.0e+03  nan\n", "not finite"),
    (" 1.0e+01  3.39e+01\n", "does not rise"),
])
def test_garbled_line_raises(tmp_path, line, message):
    print(f"reading a table that ends in {line.strip()!r}")
    with pytest.raises(plot_datasheet.DatasheetError, match=message):
        plot_datasheet.read_columns(write(tmp_path, GOOD + line), NAMES)


def test_wrong_header_raises(tmp_path):
    print("reading a table with other columns")
    with pytest.raises(plot_datasheet.DatasheetError, match="columns"):
        plot_datasheet.read_columns(write(tmp_path, GOOD), ("frequency", "inoise_spectrum"))


def test_empty_file_raises(tmp_path):
    print("reading an empty table")
    with pytest.raises(plot_datasheet.DatasheetError, match="empty"):
        plot_datasheet.read_columns(write(tmp_path, ""), NAMES)


def test_netlist_kind(tmp_path):
    print("telling the extracted blocks from the schematic ones")
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench ac\n* afe_core, extracted by Magic\n.subckt afe_core a b\n.ends\n"
        "* afe_bias, extracted by Magic\n.subckt afe_bias a b\n.ends\n")
    assert plot_datasheet.netlist_kind(tmp_path) == "extracted core and bias block"
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench ac\n* afe_core, extracted by Magic\n.subckt afe_core a b\n.ends\n* afe_bias\n")
    assert plot_datasheet.netlist_kind(tmp_path) == "extracted core, schematic bias block"
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* afe_bias\n")
    assert plot_datasheet.netlist_kind(tmp_path) == "schematic core and bias block"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(plot_datasheet.DatasheetError, match="missing"):
        plot_datasheet.netlist_kind(tmp_path)
