#!/usr/bin/env python3
"""Pseudo-resistor noise term."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "cells"))
from op_guard import OperatingPointError, check_log  # noqa: E402
import gen_cap_array  # noqa: E402

BOLTZMANN = 1.380649e-23
LOWER_FREQUENCY_HZ = 1.0
TERMS_FILE = "noise_terms.txt"
REQUIRED = ("sim_vrms", "g_p_s", "g_n_s", "c_unit_f", "temperature_c")


class TermsError(Exception):
    pass


def read_terms(path):
    if not path.is_file():
        raise TermsError(f"{path}: missing, so the noise deck did not finish")
    terms = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise TermsError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            value = float(fields[1])
        except ValueError:
            raise TermsError(f"{path}:{number}: {fields[1]!r} is not a number") from None
        if not math.isfinite(value):
            raise TermsError(f"{path}:{number}: {fields[0]} is not finite")
        terms[fields[0]] = value
    missing = [name for name in REQUIRED if name not in terms]
    if missing:
        raise TermsError(f"{path}: no value for {', '.join(missing)}")
    return terms


def input_units():
    """Cin units of each side, from the capacitor array's placement map."""
    totals = gen_cap_array.counts(gen_cap_array.parse_map())
    return totals["P"], totals["N"]


def pseudo_res_vrms(sides, temperature_k, lower_frequency=LOWER_FREQUENCY_HZ):
    """kT G / (pi^2 Cin^2 f1) per side, from f1 up, summed in power.

    sides holds (conductance, input capacitance) of each element.
    """
    power = sum(BOLTZMANN * temperature_k * conductance
                / (math.pi ** 2 * capacitance ** 2 * lower_frequency)
                for conductance, capacitance in sides)
    return math.sqrt(power)


def combine(terms):
    for name in ("g_p_s", "g_n_s"):
        if terms[name] < 0:
            raise TermsError(f"{name} = {terms[name]:g} S is negative")
    if terms["c_unit_f"] <= 0:
        raise TermsError(f"c_unit_f = {terms['c_unit_f']:g} F is not positive")
    if terms["sim_vrms"] < 0:
        raise TermsError(f"sim_vrms = {terms['sim_vrms']:g} V is negative")

    temperature_k = terms["temperature_c"] + 273.15
    units_p, units_n = input_units()
    added = pseudo_res_vrms(((terms["g_p_s"], units_p * terms["c_unit_f"]),
                             (terms["g_n_s"], units_n * terms["c_unit_f"])), temperature_k)
    total = math.hypot(terms["sim_vrms"], added)
    return {"vin_rms_uv": total * 1e6,
            "sim_uv": terms["sim_vrms"] * 1e6,
            "pseudo_res_uv": added * 1e6}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / TERMS_FILE
    print(f"reading {path}", file=sys.stderr)
    try:
        check_log(folder / "run.log")
        figures = combine(read_terms(path))
    except (OperatingPointError, TermsError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
