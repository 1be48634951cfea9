#!/usr/bin/env python3
# Op-amp sizing from the gm/ID charts

import csv
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CHART_DIR = ROOT / "build" / "charts"
CHART_COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w",
                 "cgs_per_w", "cgd_per_w", "cgb_per_w"]
FLICKER_COLUMNS = ["device", "l_um", "gm_id", "vgs", "k_flicker_v2um2"]
STACK_COLUMNS = ["w_um", "l_um", "stack", "vgs", "gm", "cgg", "sid_1hz", "i_noise_rms"]

BOLTZMANN = 1.380649e-23

# Bias currents, M8 : M5 : M7 = 1 : 5 : 4
I_BIAS = 1.0e-6
I_TAIL = 5 * I_BIAS
I_PAIR = I_TAIL / 2
I_SECOND = 4 * I_BIAS

# Feedback network and sampling load; beta is Cf over Cin + Cf + Cp
C_IN = 10e-12
C_F = 200e-15
C_LOAD = 2e-12
BETA = 1 / 65

# Bandwidth, headroom and supply-rejection targets
GBW = 1e6
VSD_SAT_MAX = 0.12
EARLY_MIN = 34.0
SECOND_POLE_RATIO = 3.5
PAIR_EARLY_MIN = 2 * EARLY_MIN

# Noise band and budget, judged at 70 C
F_LOW = 1.0
F_HIGH = 1e3
NOISE_TEMP = 343.15
PAIR_FLICKER_BUDGET = 2.8e-6
LOAD_FLICKER_BUDGET = 1.2e-6
THERMAL_BUDGET = 1.2e-6

# The flicker and load-stack noise are charted at tt and 27 C only
CHART_TEMP = 300.15

# Load stack limits. The mirror's VGS must sit within 0.05 V of M6's, so that mir and o1 give
# both pair halves the same VSD and their output conductances cancel in common mode. A 0.29 V
# difference limits the op-amp's CMRR at 50 Hz to about 66 dB at tt and 57 dB at ff and 70 C.
# The mirror doublet stays above 15% of GBW.
LOAD_VGS_MATCH = 0.05
MIRROR_POLE_MIN = 0.15 * GBW

# Left-half-plane zero at GBW, to win back the phase that the mirror doublet near 300 kHz takes
# at the hot corner. A lower zero leaves a gain shelf above 1 at ss, 0 C and the top trim code,
# which moves the unity-gain crossing to several MHz with little margin.
ZERO_RATIO = 1.0

# Channel noise factor, n/2 with n of about 1.4 in moderate inversion
GAMMA = 0.7

# res_high_po sheet and head resistance from the kit's models_resistors.spice
RES_HIGH_PO_SHEET = 325.0
RES_HEAD_SHEET = 345.8312

# MIM unit, 10 um x 10 um at 2 fF/um^2 plus the 0.15 um edge bias of parameters_cap_nom.spice
MIM_UNIT = 2e-15 * 10.15 * 10.15

# Width grid of the searches, bounded by count
WIDTH_GRID_UM = np.geomspace(1.0, 2000.0, 400)

# Within 5% rms of the lowest noise counts as the optimum
NEAR_OPTIMUM = 1.05


class ChartError(Exception):
    pass


# Chart input

def read_table(path, columns):
    """Read a CSV with the given header into a dict of columns, or raise ChartError."""
    path = Path(path)
    if not path.is_file():
        raise ChartError(f"chart file {path} is missing; run 'make charts' first")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != columns:
        raise ChartError(f"chart file {path} has header {rows[0] if rows else None}, "
                         f"expected {columns}")
    if len(rows) < 3:
        raise ChartError(f"chart file {path} has no data rows")
    table = {name: [] for name in columns}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise ChartError(f"chart file {path} line {number} has {len(row)} fields, "
                             f"expected {len(columns)}")
        for name, field in zip(columns, row):
            if name == "device":
                table[name].append(field)
                continue
            try:
                value = float(field)
            except ValueError:
                raise ChartError(f"chart file {path} line {number}: {name} is "
                                 f"not a number ({field!r})") from None
            if not math.isfinite(value):
                raise ChartError(f"chart file {path} line {number}: {name} is {field}")
            table[name].append(value)
    return {name: np.array(values) for name, values in table.items()}


def read_chart(path):
    """Return {l_um: columns sorted by vgs} for one device chart."""
    table = read_table(path, CHART_COLUMNS)
    chart = {}
    for length in np.unique(table["l_um"]):
        pick = table["l_um"] == length
        order = np.argsort(table["vgs"][pick])
        chart[float(length)] = {name: table[name][pick][order] for name in CHART_COLUMNS}
        if np.any(chart[float(length)]["id_per_w"] <= 0):
            raise ChartError(f"chart file {path}: ID/W must be positive at L = {length} um")
    return chart


def read_flicker(path):
    return read_table(path, FLICKER_COLUMNS)


def read_stacks(path):
    return read_table(path, STACK_COLUMNS)


# Chart look-ups

def point_at_density(chart, length_um, id_per_w):
    """Interpolate a chart column set at one current density (log scale)."""
    if length_um not in chart:
        raise ChartError(f"no chart at L = {length_um} um")
    part = chart[length_um]
    density = np.maximum.accumulate(part["id_per_w"])
    if not density[0] <= id_per_w <= density[-1]:
        raise ChartError(f"ID/W = {id_per_w:.3g} A/um is off the chart at L = {length_um} um")
    x = np.log(density)
    return {name: float(np.interp(math.log(id_per_w), x, part[name]))
            for name in ["vgs", "gm_id", "gm_gds", "cgg_per_w", "cgs_per_w", "cgd_per_w",
                         "cgb_per_w"]}


def density_for_gm_id(chart, length_um, gm_id):
    """Current density where gm/ID first reaches the target, scanning down from strong inversion."""
    part = chart[length_um]
    order = np.argsort(-part["vgs"])
    above = np.flatnonzero(part["gm_id"][order] >= gm_id)
    if above.size == 0:
        raise ChartError(f"gm/ID = {gm_id} is never reached at L = {length_um} um")
    k = above[0]
    if k == 0:
        return float(part["id_per_w"][order][0])
    low, high = order[k], order[k - 1]
    # Interpolate log(ID/W) linearly in gm/ID between the bracketing points
    fraction = (gm_id - part["gm_id"][low]) / (part["gm_id"][high] - part["gm_id"][low])
    log_density = (math.log(part["id_per_w"][low])
                   + fraction * (math.log(part["id_per_w"][high]) - math.log(part["id_per_w"][low])))
    return math.exp(log_density)


def flicker_coefficient(flicker, device, length_um, vgs):
    """K (V^2 um^2 at 1 Hz) of the nearest charted L, interpolated in VGS.

    The table comes from the .noise runs of charts.py (tt, 27 C, W = 10 um).
    """
    pick = flicker["device"] == device
    if not np.any(pick):
        raise ChartError(f"no flicker data for {device}")
    lengths = np.unique(flicker["l_um"][pick])
    nearest = lengths[np.argmin(np.abs(np.log(lengths / length_um)))]
    rows = pick & (flicker["l_um"] == nearest)
    order = np.argsort(flicker["vgs"][rows])
    return float(np.interp(vgs, flicker["vgs"][rows][order],
                           flicker["k_flicker_v2um2"][rows][order]))


# Noise equations

def noise_gain(c_in, c_f, c_p):
    return (c_in + c_f + c_p) / c_in


def optimum_pair_capacitance(c_in, c_f):
    return c_in + c_f


def pair_capacitance(point, width_um, miller=1.0):
    """Capacitance of the pair on an input node, as the noise gain sees it.

    Cgs and Cgb both end on the tail (the pair's well), and a half's own noise appears
    across them while the other gate stands still, so each counts once. miller is the sum
    of the factors on M1's and M2's Cgd, which are the same size (miller_factors).
    """
    return (point["cgs_per_w"] + point["cgb_per_w"] + miller * point["cgd_per_w"]) * width_um


def miller_factors(gm_pair, gm_load, beta, open_loop, second_gain):
    """Factors on the Cgd of M1 (inverting input) and M2 in the channel's noise gain.

    The loop leaves the first stage to deliver only gm1 vout / A, half of it through M1, so
    M1's drain, the mirror diode, moves by gm1 vout / (2 gm3 A) while its gate moves by
    beta vout, and M1's Cgd counts 1 - gm1 / (2 gm3 beta A) times. Under the pair's own
    noise M2's gate stands nearly still while its drain o1 moves by -vout / A2, so M2's Cgd
    pulls the non-inverting input along and counts -1 / (beta A2) times. A and A2 are taken
    at one frequency, and the real parts are returned.
    """
    inverting = 1 - gm_pair / (2 * gm_load * beta * open_loop)
    non_inverting = -1 / (beta * second_gain)
    return float(np.real(inverting)), float(np.real(non_inverting))


def flicker_rms(k_flicker, area_um2, f_low, f_high):
    """Input-referred 1/f noise of one device, integrated from f_low to f_high."""
    return math.sqrt(k_flicker / area_um2 * math.log(f_high / f_low))


def pair_flicker_rms(k_flicker, area_um2, gain, f_low, f_high):
    return math.sqrt(2) * flicker_rms(k_flicker, area_um2, f_low, f_high) * gain


def load_noise_rms(current_noise_rms, gm_pair, gain):
    """Noise current of both load devices referred to the op-amp input."""
    return math.sqrt(2) * current_noise_rms / gm_pair * gain


def thermal_rms(gm_pair, gm_load, temperature, gamma, bandwidth, gain):
    """First-stage channel noise (pair and load, both sides) over a brick-wall bandwidth."""
    density = 2 * 4 * BOLTZMANN * temperature * gamma / gm_pair * (1 + gm_load / gm_pair)
    return math.sqrt(density * bandwidth) * gain


# Bias and gain equations

def early_voltage_at(chart, length_um, id_per_w):
    point = point_at_density(chart, length_um, id_per_w)
    return early_voltage(point["gm_gds"], point["gm_id"])


def saturation_voltage(gm_id):
    return 2 / gm_id


def early_voltage(gm_gds, gm_id):
    return gm_gds / gm_id


def miller_capacitor(gm_pair, gbw):
    return gm_pair / (2 * math.pi * gbw)


def dc_gain(gm_pair, gds_pair, gds_load, gm_second, gds_second, gds_source):
    return gm_pair / (gds_pair + gds_load) * gm_second / (gds_second + gds_source)


def second_pole(gm_second, c_c, c_first, c_load):
    """Output pole of a Miller op-amp (rad/s)."""
    return gm_second * c_c / (c_first * c_c + c_first * c_load + c_c * c_load)


def nulling_resistor(gm_second, c_c, zero_hz):
    """Rz that moves the Miller zero into the left half plane at zero_hz."""
    return 1 / gm_second + 1 / (2 * math.pi * zero_hz * c_c)


def miller_response(omega, gm_pair, gm_second, c_c, c_first, c_load, r_zero=0.0,
                    mirror_pole=math.inf, gain=1e4):
    """A(j omega) of a two-stage Miller op-amp with nulling resistor and mirror doublet."""
    dominant = gm_pair / (gain * c_c)
    output = second_pole(gm_second, c_c, c_first, c_load)
    inverse_zero = c_c * (1 / gm_second - r_zero)
    resistor_pole = 1 / (r_zero * c_first) if r_zero > 0 else math.inf
    s = 1j * np.asarray(omega, dtype=float)
    return (gain * (1 - s * inverse_zero)
            / ((1 + s / dominant) * (1 + s / output) * (1 + s / resistor_pole))
            * (1 + s / (2 * mirror_pole)) / (1 + s / mirror_pole))


def second_stage_gain(omega, gm_second, g_out, c_c, c_load, r_zero):
    """-vout / v(o1) of the Miller stage, with Cc in series with Rz."""
    s = 1j * np.asarray(omega, dtype=float)
    coupling = 1 / (r_zero + 1 / (s * c_c))
    return (gm_second - coupling) / (g_out + s * c_load + coupling)


def unity_crossing(beta, gm_pair, gm_second, c_c, c_first, c_load, r_zero, mirror_pole, gain):
    """Frequency grid, loop gain and the index where |beta A| first falls below 1."""
    omega = np.geomspace(gm_pair / c_c * 1e-5, 1e3 * gm_pair / c_c, 6000)
    loop = beta * miller_response(omega, gm_pair, gm_second, c_c, c_first, c_load,
                                  r_zero, mirror_pole, gain)
    below = np.flatnonzero(np.abs(loop) < 1)
    if below.size == 0 or below[0] == 0:
        raise ValueError("loop gain never crosses unity in the frequency grid")
    return omega, loop, below[0]


def phase_margin(beta, gm_pair, gm_second, c_c, c_first, c_load, r_zero=0.0,
                 mirror_pole=math.inf, gain=1e4):
    """Phase margin (deg) of beta x A(s)."""
    omega, loop, k = unity_crossing(beta, gm_pair, gm_second, c_c, c_first, c_load,
                                    r_zero, mirror_pole, gain)
    phase = np.unwrap(np.angle(loop))
    return float(180 + np.degrees(phase[k]))


def unity_gain_frequency(gm_pair, gm_second, c_c, c_first, c_load, r_zero=0.0,
                         mirror_pole=math.inf, gain=1e4):
    """Frequency (Hz) where |A| falls to 1."""
    omega, _, k = unity_crossing(1.0, gm_pair, gm_second, c_c, c_first, c_load,
                                 r_zero, mirror_pole, gain)
    return float(omega[k] / (2 * math.pi))


# Layout units

def unit_split(width_um, max_unit_um, even=True):
    """Number of equal units and the unit width on a 0.5 um grid."""
    count = max(1, math.ceil(width_um / max_unit_um))
    if even and count % 2:
        count += 1
    return count, max(0.5, round(width_um / count * 2) / 2)


def res_high_po_length(resistance, width_um=0.35):
    """Body length of a res_high_po of the given resistance, head included as the kit models it."""
    body_width = width_um - 0.001
    head = RES_HEAD_SHEET / (body_width + 0.1558)
    return (resistance - head) / RES_HIGH_PO_SHEET * body_width - 0.247


# Sizing steps

def size_pair(chart, flicker, miller=1.0):
    """Smallest gate area within 5% of the lowest pair noise, over the charted L."""
    best = None
    for length in sorted(chart):
        # Keep the pair's output resistance well above the load's for the first-stage gain
        if length < 1 or early_voltage_at(chart, length, I_PAIR / 100.0) < PAIR_EARLY_MIN:
            continue
        candidates = []
        for width in WIDTH_GRID_UM:
            try:
                point = point_at_density(chart, length, I_PAIR / width)
            except ChartError:
                continue
            c_p = pair_capacitance(point, width, miller)
            gain = noise_gain(C_IN, C_F, c_p)
            k = flicker_coefficient(flicker, "pfet_01v8", length, point["vgs"])
            gm = point["gm_id"] * I_PAIR
            flicker_part = pair_flicker_rms(k, width * length, gain, F_LOW, F_HIGH)
            thermal_part = thermal_rms(gm, 0.0, NOISE_TEMP, GAMMA, F_HIGH - F_LOW, gain)
            total = math.hypot(flicker_part, thermal_part)
            candidates.append((total, width, point, c_p, gain, k, flicker_part, thermal_part))
        if not candidates:
            continue
        lowest = min(c[0] for c in candidates)
        chosen = min((c for c in candidates if c[0] <= NEAR_OPTIMUM * lowest),
                     key=lambda c: c[1] * length)
        if best is None or chosen[0] < best["noise"] * 0.98:
            best = {"l_um": length, "w_um": chosen[1], "noise": chosen[0],
                    "point": chosen[2], "c_p": chosen[3], "gain": chosen[4],
                    "k": chosen[5], "flicker": chosen[6], "thermal": chosen[7]}
    if best is None:
        raise ChartError("no input pair size fits the charts")
    best["gm"] = best["point"]["gm_id"] * I_PAIR
    return best


def size_load(stacks, pair, vgs_second):
    """Quietest nfet_01v8 stack whose VGS matches M6's and that keeps the mirror pole."""
    allowed = []
    for row in range(len(stacks["w_um"])):
        gm = stacks["gm"][row]
        mirror = gm / (2 * stacks["cgg"][row]) / (2 * math.pi)
        if abs(stacks["vgs"][row] - vgs_second) > LOAD_VGS_MATCH or mirror < MIRROR_POLE_MIN:
            continue
        noise = load_noise_rms(stacks["i_noise_rms"][row], pair["gm"], pair["gain"])
        area = stacks["w_um"][row] * stacks["l_um"][row] * stacks["stack"][row]
        allowed.append((noise, area, row, mirror))
    if not allowed:
        raise ChartError(f"no load stack has VGS within {LOAD_VGS_MATCH} V of "
                         f"{vgs_second:.3f} V and the mirror-pole limit")
    lowest = min(entry[0] for entry in allowed)
    noise, area, row, mirror = min((entry for entry in allowed if entry[0] <= NEAR_OPTIMUM * lowest),
                                   key=lambda entry: entry[1])
    return {"w_um": stacks["w_um"][row], "l_um": stacks["l_um"][row],
            "stack": int(stacks["stack"][row]), "vgs": stacks["vgs"][row],
            "gm": stacks["gm"][row], "cgg": stacks["cgg"][row], "noise": noise,
            "i_noise_rms": stacks["i_noise_rms"][row], "mirror_pole_hz": mirror}


def size_mirror(chart):
    """M8 unit: smallest gate area with VSD,sat <= 0.12 V and an Early voltage of 34 V or more."""
    gm_id = 2 / VSD_SAT_MAX
    best = None
    for length in sorted(chart):
        density = density_for_gm_id(chart, length, gm_id)
        point = point_at_density(chart, length, density)
        if early_voltage(point["gm_gds"], point["gm_id"]) < EARLY_MIN:
            continue
        width = I_BIAS / density
        if best is None or width * length < best["w_um"] * best["l_um"]:
            best = {"l_um": length, "w_um": width, "point": point}
    if best is None:
        raise ChartError("no mirror length gives the Early voltage at the saturation voltage")
    return best


def size_second_stage(chart, pair, c_c, c_load, c_first_extra):
    """M6: shortest charted L with an Early voltage of 34 V or more, gm6 from the output pole."""
    chosen = None
    for length in sorted(chart):
        if length < 1:
            continue
        # Iterate because Cgg6 loads the first-stage output
        gm_id = 10.0
        for _ in range(20):
            density = density_for_gm_id(chart, length, gm_id)
            point = point_at_density(chart, length, density)
            width = I_SECOND / density
            c_first = point["cgg_per_w"] * width + c_first_extra
            omega_unity = pair["gm"] / c_c
            needed = SECOND_POLE_RATIO * omega_unity * (
                c_first * c_c + c_first * c_load + c_c * c_load) / c_c
            gm_id = min(needed / I_SECOND, 24.0)
        if early_voltage(point["gm_gds"], point["gm_id"]) < EARLY_MIN / 2:
            continue
        chosen = {"l_um": length, "w_um": width, "point": point,
                  "gm": point["gm_id"] * I_SECOND, "c_first": c_first}
        break
    if chosen is None:
        raise ChartError("no second-stage size fits the charts")
    return chosen


def first_stage_drains(pair, load):
    """Drain junctions and overlap on the first-stage output, 0.5 fF per um of width."""
    return 0.5e-15 * (pair["w_um"] + (load["w_um"] if load else 0.0))


def size_load_and_second_stage(nfet, stacks, pair, c_c, c_load):
    """Choose the load against M6's VGS, then resize M6 for the load's drains, until both settle."""
    load = None
    second = size_second_stage(nfet, pair, c_c, c_load, first_stage_drains(pair, None))
    for _ in range(5):
        chosen = size_load(stacks, pair, second["point"]["vgs"])
        second = size_second_stage(nfet, pair, c_c, c_load, first_stage_drains(pair, chosen))
        if load is not None and (chosen["w_um"], chosen["stack"]) == (load["w_um"], load["stack"]):
            return load, second
        load = chosen
    raise ChartError("the load and second-stage sizes do not settle")


def size_all(pfet, nfet, flicker, stacks):
    """Size the op-amp, then resize it with the pair's Miller factor until the pair settles."""
    miller = 1.0
    chosen = None
    for _ in range(5):
        design = size_around_pair(pfet, nfet, flicker, stacks, miller)
        pair = design["pair"]
        if (pair["w_um"], pair["l_um"]) == chosen:
            return design
        chosen = (pair["w_um"], pair["l_um"])
        miller = pair["miller"]
    raise ChartError("the pair size and its Miller factor do not settle")


def size_around_pair(pfet, nfet, flicker, stacks, miller):
    """Size every device for one pair Miller factor; return the sizes and their figures."""
    design = {}

    # Input pair
    pair = size_pair(pfet, flicker, miller)
    design["pair"] = pair

    # Tail mirror
    mirror = size_mirror(pfet)
    design["mirror"] = mirror
    design["vsd_sat"] = saturation_voltage(mirror["point"]["gm_id"])
    design["early"] = early_voltage(mirror["point"]["gm_gds"], mirror["point"]["gm_id"])

    # Miller capacitor
    design["c_c_ideal"] = miller_capacitor(pair["gm"], GBW)
    design["units"] = max(1, round(design["c_c_ideal"] / MIM_UNIT))
    c_c = design["units"] * MIM_UNIT
    design["c_c"] = c_c

    # Second stage and mirror load
    c_load = C_LOAD + C_F * (C_IN + pair["c_p"]) / (C_F + C_IN + pair["c_p"])
    load, second = size_load_and_second_stage(nfet, stacks, pair, c_c, c_load)
    design["load"] = load
    design["second"] = second

    # Nulling resistor
    r_zero = nulling_resistor(second["gm"], c_c, ZERO_RATIO * GBW)
    design["r_zero"] = r_zero

    # Gain and phase margin
    gds_pair = pair["gm"] / pair["point"]["gm_gds"]
    # A long stack's output resistance is far above the pair's, so the pair sets gds
    gds_load = 0.0
    gds_second = second["gm"] / second["point"]["gm_gds"]
    gds_source = I_SECOND / design["early"]
    gain = dc_gain(pair["gm"], gds_pair, gds_load, second["gm"], gds_second, gds_source)
    design["gain"] = gain
    mirror_pole = 2 * math.pi * load["mirror_pole_hz"]
    design["margins"] = []
    for beta, name, load_c in [(1.0, "unity gain, 2 pF", C_LOAD), (BETA, "in the channel", c_load)]:
        margin = phase_margin(beta, pair["gm"], second["gm"], c_c, second["c_first"], load_c,
                              r_zero, mirror_pole, gain)
        design["margins"].append((name, margin))
    design["crossing"] = unity_gain_frequency(pair["gm"], second["gm"], c_c, second["c_first"],
                                              C_LOAD, r_zero, mirror_pole, gain)

    # Gains across the pair's Cgd at the band's centre, both nearly flat over the band
    omega = 2 * math.pi * math.sqrt(F_LOW * F_HIGH)
    beta = C_F / (C_IN + C_F + pair["c_p"])
    open_loop = miller_response(omega, pair["gm"], second["gm"], c_c, second["c_first"], c_load,
                                r_zero, mirror_pole, gain)
    second_gain = second_stage_gain(omega, second["gm"], gds_second + gds_source, c_c, c_load,
                                    r_zero)
    pair["miller_parts"] = miller_factors(pair["gm"], load["gm"], beta, open_loop, second_gain)
    pair["miller"] = sum(pair["miller_parts"])
    pair["c_p"] = pair_capacitance(pair["point"], pair["w_um"], pair["miller"])
    pair["gain"] = noise_gain(C_IN, C_F, pair["c_p"])
    return design


def channel_noise(design, temperature=CHART_TEMP):
    """Op-amp noise at the channel input over the band, split into its terms (Vrms).

    The load term is the charted stack noise, 1/f and thermal, so the thermal term is the
    pair's alone. Flicker and load figures hold at 27 C, the charts' temperature.
    """
    pair, load = design["pair"], design["load"]
    terms = {
        "pair_flicker": pair_flicker_rms(pair["k"], pair["w_um"] * pair["l_um"], pair["gain"],
                                         F_LOW, F_HIGH),
        "pair_thermal": thermal_rms(pair["gm"], 0.0, temperature, GAMMA, F_HIGH - F_LOW,
                                    pair["gain"]),
        "load": load_noise_rms(load["i_noise_rms"], pair["gm"], pair["gain"]),
    }
    terms["total"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def read_charts():
    return (read_chart(CHART_DIR / "pfet_01v8.csv"), read_chart(CHART_DIR / "nfet_01v8.csv"),
            read_flicker(CHART_DIR / "flicker.csv"),
            read_stacks(CHART_DIR / "nfet_01v8_stacks.csv"))


def main():
    print("size_opamp: reading charts", flush=True)
    design = size_all(*read_charts())
    pair, mirror, load, second = (design["pair"], design["mirror"], design["load"],
                                  design["second"])
    noise = channel_noise(design)
    c_c, units, r_zero = design["c_c"], design["units"], design["r_zero"]

    # Input pair
    print(f"M1/M2 pfet_01v8  W = {pair['w_um']:.1f} um  L = {pair['l_um']:g} um  "
          f"gm/ID = {pair['point']['gm_id']:.1f}  gm1 = {pair['gm'] * 1e6:.1f} uS  "
          f"VSG(tt) = {pair['point']['vgs']:.3f} V  Cp = {pair['c_p'] * 1e12:.2f} pF "
          f"(optimum {optimum_pair_capacitance(C_IN, C_F) * 1e12:.1f} pF)  "
          f"noise gain = {pair['gain']:.3f}")
    width = pair["w_um"]
    inverting, non_inverting = pair["miller_parts"]
    point = pair["point"]
    print(f"  Cp = Cgs {point['cgs_per_w'] * width * 1e12:.3f} pF "
          f"+ Cgb {point['cgb_per_w'] * width * 1e12:.3f} pF "
          f"+ Cgd {point['cgd_per_w'] * width * 1e15:.1f} fF x ({inverting:.3f} on M1 "
          f"{non_inverting:+.3f} on M2), chart Cgg {point['cgg_per_w'] * width * 1e12:.3f} pF")
    print(f"  pair flicker = {noise['pair_flicker'] * 1e6:.2f} uVrms (budget "
          f"{PAIR_FLICKER_BUDGET * 1e6:.1f}), K = {pair['k']:.3g} V^2um^2")

    # Tail mirror
    print(f"M8 pfet_01v8 unit  W = {mirror['w_um']:.1f} um  L = {mirror['l_um']:g} um  "
          f"gm/ID = {mirror['point']['gm_id']:.1f}  VSD,sat = {design['vsd_sat']:.3f} V  "
          f"VA = {design['early']:.0f} V  VSG(tt) = {mirror['point']['vgs']:.3f} V")
    print("M5 = 5 x M8 (5 uA), M7 = 4 x M8 (4 uA)")

    # Miller capacitor
    print(f"Cc = gm1/(2 pi GBW) = {design['c_c_ideal'] * 1e12:.2f} pF -> {units} MIM units of "
          f"10 um x 10 um = {c_c * 1e12:.2f} pF")

    # Second stage and mirror load
    print(f"M6 nfet_01v8  W = {second['w_um']:.1f} um  L = {second['l_um']:g} um  "
          f"gm/ID = {second['point']['gm_id']:.1f}  gm6 = {second['gm'] * 1e6:.1f} uS  "
          f"gm6/gm1 = {second['gm'] / pair['gm']:.2f}  VGS(tt) = {second['point']['vgs']:.3f} V  "
          f"C1 = {second['c_first'] * 1e15:.0f} fF")
    print(f"M3/M4 nfet_01v8  {load['stack']} in series of W = {load['w_um']:g} um  "
          f"L = {load['l_um']:g} um  gm3 = {load['gm'] * 1e6:.1f} uS  VGS(tt) = {load['vgs']:.3f} V  "
          f"mirror pole = {load['mirror_pole_hz'] / 1e3:.0f} kHz")
    print(f"  mir sits {(load['vgs'] - second['point']['vgs']) * 1e3:+.0f} mV from o1 "
          f"(at most {LOAD_VGS_MATCH * 1e3:.0f} mV)")
    print(f"  load noise = {noise['load'] * 1e6:.2f} uVrms, 1/f and thermal (budget "
          f"{LOAD_FLICKER_BUDGET * 1e6:.1f} for 1/f)")
    thermal = thermal_rms(pair["gm"], load["gm"], NOISE_TEMP, GAMMA, F_HIGH - F_LOW,
                          pair["gain"])
    print(f"  first-stage thermal = {thermal * 1e6:.2f} uVrms at {NOISE_TEMP - 273.15:.0f} C "
          f"(budget {THERMAL_BUDGET * 1e6:.1f})")
    print(f"  op-amp total in the channel = {noise['total'] * 1e6:.2f} uVrms at "
          f"{CHART_TEMP - 273.15:.0f} C (pair 1/f, pair thermal "
          f"{noise['pair_thermal'] * 1e6:.2f}, load)")

    # Nulling resistor
    print(f"Rz = 1/gm6 + 1/(2 pi {ZERO_RATIO:g} GBW Cc) = {r_zero / 1e3:.1f} kOhm")

    # Gain and phase margin
    print(f"A0 = {20 * math.log10(design['gain']):.1f} dB")
    for name, margin in design["margins"]:
        print(f"phase margin ({name}) = {margin:.1f} deg")
    print(f"unity-gain frequency with the mirror doublet = {design['crossing'] / 1e3:.0f} kHz")

    # Netlist units
    pair_count, pair_unit = unit_split(pair["w_um"], 100.0)
    print("netlist units:")
    print(f"  M1, M2: {pair_count} x pfet_01v8 W = {pair_unit} L = {pair['l_um']:g} each side")
    print(f"  M3, M4: {load['stack']} x nfet_01v8 W = {load['w_um']:g} L = {load['l_um']:g} "
          "in series on each side")
    print(f"  M8 unit: pfet_01v8 W = {math.ceil(mirror['w_um'] * 2) / 2} L = {mirror['l_um']:g}, "
          f"M5 = 5 units, M7 = 4 units")
    print(f"  M6: nfet_01v8 W = {math.ceil(second['w_um'] * 2) / 2} L = {second['l_um']:g}")
    print(f"  Cc: {units} x cap_mim_m3_1 10 x 10")
    print(f"  Rz: res_high_po w = 0.35 l = {res_high_po_length(r_zero):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ChartError as error:
        print(f"size_opamp: error: {error}", file=sys.stderr)
        sys.exit(1)
