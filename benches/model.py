#!/usr/bin/env python3
# Model bench
"""Block runs at the corner, the model's parameters, and the model in Icarus.

Every parameter comes from a block run or from the simulated netlist at the
run's corner: the op-amp open loop inside the core, the capacitances read from
the netlist with one simulated unit, the pseudo-resistor conductances in place,
the op-amp's input noise, and the supply currents of the current path at the
trim point and at the temperature and supply extremes. The transistor
channel's gain at 100 Hz is simulated in its own deck and is never a parameter.
Each block run is a plain deck, benches/model_*.sp, with the corner's header and
the netlist put after its title.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import (RESOLVE_GMIN_S, BenchError, SPICE_INIT, operating_current,  # noqa: E402
                  package_constant, parse_figures, retarget_header, run_channel, run_deck)

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BENCHES = ROOT / "benches"
MODEL_SOURCES = ["trim_pkg.sv", "afe_channel.sv", "trim_tester.sv", "afe_model_tb.sv"]
TRIM_BENCH_SOURCES = ["trim_pkg.sv", "afe_channel.sv", "trim_tester.sv", "trim_tb.sv"]
TRIM_BENCH_FIGURES = ["trim_dies", "trim_pass", "trim_escapes", "trim_overkill", "trim_clamped",
                      "trim_worst_error_pct", "trim_listed_misses", "trim_ratio_worst_pct",
                      "trim_ratio_rejects", "trim_leak_dies", "trim_leaks_caught",
                      "trim_leaks_missed", "trim_junction_leak_dies",
                      "trim_junction_leaks_caught", "trim_junction_leaks_escaped"]
CORE = "afe_core"
MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_W_UM = 10.0
UNIT_L_UM = 10.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# Nets of the core that the model's node equations name
INPUT_NODES = ("inp", "inn")
DRIVEN_NETS = ("in_p", "in_n", "fb", "out")

# Grid of the current tables: segment codes, temperatures and supplies
TABLE_CODES = (0, 1, 2, 4, 8)
TABLE_TEMPS_C = (0.0, 27.0, 70.0)
TABLE_SUPPLIES_V = (1.62, 1.8, 1.98)

# DAC units and the tolerance of a table point against them
DAC_ALWAYS_ON = 24
UNIT_COUNT_TOLERANCE = 0.01

# Points between the table's, where the model interpolates, and their codes
CHECK_POINTS = ((13.5, 1.71), (48.5, 1.89), (13.5, 1.89), (48.5, 1.71))
CHECK_CODES = (7, 15)

# ngspice runs at once within one corner's bench, each run on one thread. The
# transistor runs below do not depend on one another, so they share this pool.
MODEL_WORKERS = 4

NO_POLE_HZ = 1e15


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def spice_number(text):
    """Read a SPICE number with an optional scale suffix."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


# Netlist capacitances

def read_subcircuits(text):
    """Return {name: (ports, element lines)} with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    subcircuits = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {current[0]} has no .ends")
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def instance_parameters(words):
    return {key.lower(): value for key, value in
            (word.split("=", 1) for word in words if "=" in word)}


def flatten_capacitors(subcircuits, name, nets=None, prefix=""):
    """List (net, net, kind, value) for every capacitor in a subcircuit, flattened.

    kind is 'mim' (value is the number of 10 um x 10 um units) or 'c' (value in F).
    """
    if name not in subcircuits:
        raise BenchError(f"the netlist has no subcircuit {name}")
    ports, body = subcircuits[name]
    nets = nets or {port: port for port in ports}

    def net(local):
        local = local.lower()
        return nets.get(local, f"{prefix}{local}")

    found = []
    for line in body:
        words = line.split()
        head = words[0][0].lower()
        if head == "c":
            if len(words) < 4:
                raise BenchError(f"capacitor line with no value: {line!r}")
            found.append((net(words[1]), net(words[2]), "c", spice_number(words[3])))
        elif head == "x":
            plain = [w for w in words[1:] if "=" not in w]
            model = plain[-1].lower()
            terminals = plain[:-1]
            if model == MIM:
                parameters = instance_parameters(words[1:])
                width = spice_number(parameters.get("w", "nan"))
                length = spice_number(parameters.get("l", "nan"))
                multiplier = spice_number(parameters.get("m", "1"))
                if (width, length, multiplier) != (UNIT_W_UM, UNIT_L_UM, 1.0):
                    raise BenchError(f"capacitor is not one 10 um x 10 um unit: {line!r}")
                found.append((net(terminals[0]), net(terminals[1]), "mim", 1.0))
            elif model in subcircuits:
                child_ports = subcircuits[model][0]
                if len(child_ports) != len(terminals):
                    raise BenchError(f"{words[0]} connects {len(terminals)} nets to "
                                     f"{model}, which has {len(child_ports)} ports")
                mapping = {port: net(terminal) for port, terminal in zip(child_ports, terminals)}
                found += flatten_capacitors(subcircuits, model, mapping,
                                            f"{prefix}{words[0].lower()}/")
    return found


def node_capacitances(capacitors, unit_f):
    """Capacitance from each input node to each neighbouring net, in F."""
    table = {node: {} for node in INPUT_NODES}
    for first, second, kind, value in capacitors:
        farad = value * unit_f if kind == "mim" else value
        for node, other in ((first, second), (second, first)):
            if node in table and other != node:
                table[node][other] = table[node].get(other, 0.0) + farad
    for node in INPUT_NODES:
        if not table[node]:
            raise BenchError(f"the core netlist has no capacitor on {node}")
    return table


def unit_counts(capacitors):
    counts = {}
    for first, second, kind, _ in capacitors:
        if kind == "mim":
            key = tuple(sorted((first, second)))
            counts[key] = counts.get(key, 0) + 1
    return counts


# Block decks

PROBED_NETS = {"in_p": "in_p", "in_n": "in_n", "fb": "fb", "out": "out",
               "vcm": "vcm", "inp": "xcore.inp", "inn": "xcore.inn"}


def control_value(value):
    if isinstance(value, (tuple, list)):
        return "( " + " ".join(control_value(item) for item in value) + " )"
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


def compose_deck(path, header, netlist, settings=None):
    """A plain deck with the header and the netlist put after its title.

    Each of settings becomes a control variable, set ahead of the deck's own control
    block. True sets a bare flag and a sequence sets a list.
    """
    deck = path.name
    if not path.is_file():
        raise BenchError(f"{deck}: missing, so it cannot run")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"{deck}: the first line must be the deck's title")
    body = [line for line in lines[1:] if line.strip()]
    if not body or body[-1].strip().lower() != ".end":
        raise BenchError(f"{deck}: the last line must be .end")
    if not any(line.strip().lower() == ".control" for line in body):
        raise BenchError(f"{deck}: no control block")
    # A deck's own .temp or supply would quietly override the corner's header
    for line in body:
        if re.match(r"(?i)\s*(\.temp\b|\.lib\b|\.param\s+vdd\s*=)", line):
            raise BenchError(f"{deck}: {line.strip()!r} belongs to the header")
    preamble = [lines[0], f".include {header}", f".include {netlist}"]
    if settings:
        preamble.append(".control")
        for name, value in settings.items():
            preamble.append(f"set {name}" if value is True else f"set {name} = {control_value(value)}")
        preamble.append(".endc")
    return "\n".join(preamble + lines[1:]) + "\n"


def run_block(directory, name, deck, header, netlist, settings=None):
    return run_deck(directory, name, compose_deck(BENCHES / deck, header, netlist, settings))


def current_figures(log, label, codes, confirm=False):
    """Each code's currents and OUT from a currents log, named for the point (ia_c8_t1_v1)."""
    names = [f"{kind}_c{code}" for kind in ("ia", "ib", "out") for code in codes]
    figures = {f"{name}_{label}": value for name, value in parse_figures(log, names).items()}
    if confirm:
        figures.update(parse_figures(log, ["ia_tran"]))
    return figures


def run_currents(directory, header_text, netlist, label, temp_c, supply, codes, confirm=False):
    """Supply currents at one temperature and supply, each point checked for a false solution.

    Each point is its own deck with its own header, so the node sets follow the supply.
    """
    point_header = directory / f"header_{label}.spice"
    point_header.write_text(retarget_header(header_text, temp_c, supply))
    settings = {"model_codes": tuple(codes), "model_supply": supply}
    if confirm:
        settings["model_confirm"] = True
    log = run_block(directory, f"currents_{label}", "model_currents.sp", point_header, netlist,
                    settings)
    figures = current_figures(log, label, codes, confirm)
    for code in codes:
        tag = f"c{code}_{label}"
        if sane_point(figures, tag):
            continue
        # Newton can settle on a false point at the TOhm input nodes. The supply currents
        # do not hang on those nodes' femtoamp paths, so the point is solved again with
        # gmin at 1e-15 S.
        progress(f"false operating point at {tag}, solved again with gmin {RESOLVE_GMIN_S:g} S")
        log = run_block(directory, f"currents_{tag}_gmin", "model_currents.sp", point_header,
                        netlist, {"model_codes": (code,), "model_supply": supply,
                                  "model_gmin": RESOLVE_GMIN_S})
        figures.update(current_figures(log, label, (code,)))
        if not sane_point(figures, tag):
            raise BenchError(f"no true operating point at {tag}: OUT rests at "
                             f"{figures['out_' + tag]:.4g} V")
    return figures


def check_unit_counts(figures, label):
    """Each code's current over code 0's must follow the DAC's units, (24 + c) / 24."""
    base = figures[f"ia_c0_{label}"]
    for code in TABLE_CODES[1:]:
        ratio = figures[f"ia_c{code}_{label}"] / base
        expected = (DAC_ALWAYS_ON + code) / DAC_ALWAYS_ON
        if abs(ratio / expected - 1) > UNIT_COUNT_TOLERANCE:
            raise BenchError(f"I(VDDA) at code {code} over code 0 is {ratio:.4f} at {label}, "
                             f"not {expected:.4f}, so a table point is false")


# Parameters from the block runs

def read_columns(path, columns):
    """Rows of a wrdata file, each with the given number of numbers."""
    if not path.is_file():
        raise BenchError(f"{path.name}: missing, so its analysis did not run")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path.name}:{number}: not numbers: {line!r}") from None
        if len(values) != columns or not all(math.isfinite(v) for v in values):
            raise BenchError(f"{path.name}:{number}: expected {columns} finite numbers")
        rows.append(values)
    if len(rows) < 3:
        raise BenchError(f"{path.name}: only {len(rows)} points")
    return rows


def open_loop_parameters(rows):
    """A0, dominant pole and second pole from the open-loop response.

    rows hold frequency, real, frequency, imaginary (wrdata's layout).
    """
    points = [(row[0], complex(row[1], row[3])) for row in rows]
    points.sort()
    a0 = abs(points[0][1])
    if a0 < 10:
        raise BenchError(f"open-loop gain at {points[0][0]:g} Hz is only {a0:.3g}")

    def crossing(level):
        for (f1, g1), (f2, g2) in zip(points, points[1:]):
            if abs(g1) >= level > abs(g2):
                fraction = math.log(abs(g1) / level) / math.log(abs(g1) / abs(g2))
                return f1 * (f2 / f1) ** fraction, g1, g2, fraction
        raise BenchError(f"open-loop gain never falls through {level:.4g}")

    pole_1, _, _, _ = crossing(a0 / math.sqrt(2))
    gbw, g1, g2, fraction = crossing(1.0)
    phase = math.degrees(math.atan2(g1.imag, g1.real) * (1 - fraction)
                         + math.atan2(g2.imag, g2.real) * fraction)
    # Take any lag beyond the dominant pole's as one more pole. Where the Miller zero
    # gives back more phase than the higher poles take, there is none to take.
    lag = -phase - math.degrees(math.atan(gbw / pole_1))
    if not lag < 90.0:
        raise BenchError(f"phase at the unity-gain frequency ({phase:.1f} deg) "
                         f"leaves no phase margin")
    pole_2 = gbw / math.tan(math.radians(lag)) if lag > 0.5 else NO_POLE_HZ
    return {"a0": a0, "pole_1_hz": pole_1, "gbw_hz": gbw, "pole_2_hz": pole_2}


def noise_parameters(gain_rows, feedback_rows, noise_rows):
    """White floor and flicker coefficient of the op-amp's input noise, S = W + K / f.

    In the closed core out = A (d + v) with d = b out, so the input noise v is the output
    noise times |1 - A b| / |A|. gain_rows and feedback_rows hold frequency, real,
    frequency, imaginary; noise_rows hold frequency and density.
    """
    gains = {round(row[0], 6): complex(row[1], row[3]) for row in gain_rows}
    feedbacks = {round(row[0], 6): complex(row[1], row[3]) for row in feedback_rows}
    samples = []
    for frequency, density in ((row[0], row[1]) for row in noise_rows):
        key = round(frequency, 6)
        if key not in gains or key not in feedbacks or gains[key] == 0:
            raise BenchError(f"no open-loop gain or feedback factor at {frequency:g} Hz")
        gain = gains[key]
        samples.append((frequency, (density * abs(1 - gain * feedbacks[key]) / abs(gain)) ** 2))
    # Least squares of S on (1, 1/f), weighted by 1/S so both ends count
    s11 = s12 = s22 = b1 = b2 = 0.0
    for frequency, power in samples:
        weight = 1.0 / power ** 2
        s11 += weight
        s12 += weight / frequency
        s22 += weight / frequency ** 2
        b1 += weight * power
        b2 += weight * power / frequency
    determinant = s11 * s22 - s12 ** 2
    white = (b1 * s22 - b2 * s12) / determinant
    flicker = (s11 * b2 - s12 * b1) / determinant
    if white <= 0 or flicker <= 0:
        raise BenchError(f"input noise fits no white floor and flicker term "
                         f"(W = {white:.3g}, K = {flicker:.3g})")
    worst = max(abs((white + flicker / f) / p - 1) for f, p in samples)
    return {"white_v2_hz": white, "flicker_v2": flicker, "fit_error": worst}


def voltages(figures, tag):
    return {name: complex(figures[f"{tag}_{name}_re"], figures[f"{tag}_{name}_im"])
            for name in PROBED_NETS}


def rest_capacitance(neighbours, node, volts):
    """Capacitance of the node beyond its modelled neighbours, from KCL under drive."""
    modelled = sum(c * (volts[net] - volts[node]) for net, c in neighbours.items()
                   if net in DRIVEN_NETS)
    return (modelled / volts[node]).real


def pair_capacitance(neighbours, node, other, volts, rest_f):
    """Capacitance between the two gates, from KCL at one node under a drain test current."""
    modelled = sum(c * (volts[net] - volts[node]) for net, c in neighbours.items()
                   if net in DRIVEN_NETS)
    return ((modelled - rest_f * volts[node]) / (volts[node] - volts[other])).real


def conductance(neighbours, node, far_end, volts, rest_f, frequency):
    """Conductance between an input node and its far end, from KCL at that node."""
    omega = 2 * math.pi * frequency
    inflow = sum(1j * omega * c * (volts[net] - volts[node])
                 for net, c in neighbours.items() if net in DRIVEN_NETS)
    outflow = 1j * omega * rest_f * volts[node]
    return ((outflow - inflow) / (volts[far_end] - volts[node])).real


def group_node(neighbours, same, cross):
    return {"in": neighbours.get(same, 0.0), "cross": neighbours.get(cross, 0.0),
            "feedback": neighbours.get("fb", 0.0) + neighbours.get("out", 0.0),
            "modelled": sum(c for n, c in neighbours.items() if n in DRIVEN_NETS)}


def sane_point(figures, tag):
    """OUT must rest near VCM and I(VDDA) must be a few uA at a true operating point."""
    return 0.2 < figures[f"out_{tag}"] < 0.5 and 1e-6 < figures[f"ia_{tag}"] < 100e-6


def current_tables(figures):
    tables = {}
    for rail in ("ia", "ib"):
        for code in TABLE_CODES:
            for ti in range(len(TABLE_TEMPS_C)):
                for vi in range(len(TABLE_SUPPLIES_V)):
                    value = figures[f"{rail}_c{code}_t{ti}_v{vi}"] * 1e6
                    if not 0.0 < value < 100.0:
                        raise BenchError(f"{rail} at code {code}, {TABLE_TEMPS_C[ti]:g} C, "
                                         f"{TABLE_SUPPLIES_V[vi]:g} V is {value:.4g} uA")
                    tables[(rail, code, ti, vi)] = value
    return tables


def package_text(corner, parameters, tables):
    """The corner's parameter package, written for the model."""
    lines = [f"// Model parameters at corner {corner}",
             "// Written by benches/model.py from the block runs of this corner; do not edit.",
             "package afe_corner_pkg;", "",
             f'  localparam string CORNER = "{corner}";']
    for name, value in parameters.items():
        if isinstance(value, int):
            lines.append(f"  localparam int {name} = {value};")
        else:
            lines.append(f"  localparam real {name} = {value:.9e};")
    lines += ["", "  // Axes of the current table"]
    for name, values in (("TABLE_TEMP", TABLE_TEMPS_C), ("TABLE_VDD", TABLE_SUPPLIES_V)):
        for place, value in zip(("LOW", "MID", "HIGH"), values):
            lines.append(f"  localparam real {name}_{place} = {value!r};")
    lines += ["",
              "  // Supply current at the table's codes, temperatures and supplies, uA",
              "  function automatic real table_ua(input int rail, input int code_index,",
              "                                   input int temp_index, input int vdd_index);",
              "    case (((rail * 5 + code_index) * 3 + temp_index) * 3 + vdd_index)"]
    for (rail, code, ti, vi), value in sorted(tables.items()):
        key = (((0 if rail == "ia" else 1) * 5 + TABLE_CODES.index(code)) * 3 + ti) * 3 + vi
        lines.append(f"      {key}: return {value:.9e};")
    lines += ["      default: return -1.0;", "    endcase", "  endfunction", "",
              "  // Points between the table's where the bench compares the model's current",
              f"  localparam int CHECK_POINTS = {len(CHECK_POINTS)};",
              f"  localparam int CHECK_CODES = {len(CHECK_CODES)};", ""]
    for name, values in (("check_temp_c", [point[0] for point in CHECK_POINTS]),
                         ("check_vdd_v", [point[1] for point in CHECK_POINTS])):
        lines += [f"  function automatic real {name}(input int index);", "    case (index)"]
        lines += [f"      {index}: return {value!r};" for index, value in enumerate(values)]
        lines += ["      default: return -1.0;", "    endcase", "  endfunction", ""]
    lines += ["  function automatic int check_code(input int index);", "    case (index)"]
    lines += [f"      {index}: return {code};" for index, code in enumerate(CHECK_CODES)]
    lines += ["      default: return -1;", "    endcase", "  endfunction", "",
              "endpackage", ""]
    return "\n".join(lines)


# Icarus

def gather(pool, jobs):
    """Each job's result by name; the first failure cancels the runs not yet started."""
    results = {}
    try:
        for name, job in jobs.items():
            results[name] = job.result()
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    return results


def run_icarus(directory, sources, top, plusargs, name):
    binary = directory / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary),
               str(directory / "afe_corner_pkg.sv")] + [str(MODEL / s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    (directory / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {name}: {(result.stdout + result.stderr).strip()[:800]}")
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True,
                            text=True, timeout=1800)
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?im)^(error|fatal)", log):
        raise BenchError(f"{name} failed in Icarus: {log.strip()[-800:]}")
    return log


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        directory = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set") from None
    # The plain decks include their files from the project's root, as signoff's decks do
    (directory / ".spiceinit").write_text(SPICE_INIT)
    package = (MODEL / "trim_pkg.sv").read_text()
    trim_temp = package_constant(package, "TRIM_TEMP_C")
    trim_vdd = package_constant(package, "TRIM_VDD_V")
    if (trim_temp, trim_vdd) != (TABLE_TEMPS_C[1], TABLE_SUPPLIES_V[1]):
        raise BenchError("the current table's middle point is not the trim point")

    # Read the core's capacitors from the simulated netlist
    capacitors = flatten_capacitors(read_subcircuits(netlist.read_text()), CORE)
    counts = unit_counts(capacitors)
    progress("units: " + ", ".join(f"{a}-{b} {n}" for (a, b), n in sorted(counts.items())
                                    if "inp" in (a, b) or "inn" in (a, b)))

    # Start every transistor run that needs no other run's result: the op-amp open
    # loop with its noise and the input nodes in place, the gate pair, the current
    # path over codes, temperatures and supplies, the channel at 100 Hz, and the
    # points between the table's where the model interpolates
    header_text = header.read_text()
    with ThreadPoolExecutor(max_workers=MODEL_WORKERS) as pool:
        jobs = {"open_loop": pool.submit(run_block, directory, "open_loop", "model_open_loop.sp",
                                         header, netlist),
                "input_pair": pool.submit(run_block, directory, "input_pair",
                                          "model_input_pair.sp", header, netlist)}
        for ti, temp_c in enumerate(TABLE_TEMPS_C):
            for vi, supply in enumerate(TABLE_SUPPLIES_V):
                label = f"t{ti}_v{vi}"
                jobs[label] = pool.submit(run_currents, directory, header_text, netlist, label,
                                          temp_c, supply, TABLE_CODES, (ti, vi) == (1, 1))
        jobs["channel_gain"] = pool.submit(run_block, directory, "channel_gain",
                                           "model_channel_gain.sp", header, netlist)
        for point, (temp_c, supply) in enumerate(CHECK_POINTS):
            label = f"check{point}"
            jobs[label] = pool.submit(run_currents, directory, header_text, netlist, label,
                                      temp_c, supply, CHECK_CODES)
        results = gather(pool, jobs)

    # Read the op-amp open loop, its noise, and the input nodes in place
    log = results["open_loop"]
    names = ["ibias_a", "vcm_v", "vref_v", "out_dc_v", "c_unit_f", "conductance_hz"]
    names += [f"{tag}_{net}_{part}" for tag in ("cm", "gp", "gn")
              for net in PROBED_NETS for part in ("re", "im")]
    figures = parse_figures(log, names)
    unit_f = figures["c_unit_f"]
    if not 50e-15 < unit_f < 500e-15:
        raise BenchError(f"unit capacitance {unit_f:g} F is not about 200 fF")
    table = node_capacitances(capacitors, unit_f)
    open_loop = open_loop_parameters(read_columns(directory / "open_loop.txt", 4))

    cm = voltages(figures, "cm")
    rest_p = rest_capacitance(table["inp"], "inp", cm)
    rest_n = rest_capacitance(table["inn"], "inn", cm)
    if not 0.0 < figures["conductance_hz"] < 1.0:
        raise BenchError(f"conductance runs at {figures['conductance_hz']:g} Hz, not below 1 Hz")
    g_p = conductance(table["inp"], "inp", "vcm", voltages(figures, "gp"), rest_p,
                      figures["conductance_hz"])
    g_n = conductance(table["inn"], "inn", "fb", voltages(figures, "gn"), rest_n,
                      figures["conductance_hz"])
    log = results["input_pair"]
    pair_figures = parse_figures(log, [f"pair_{net}_{part}" for net in PROBED_NETS
                                       for part in ("re", "im")])
    pair_volts = voltages(pair_figures, "pair")
    c_pair_n = pair_capacitance(table["inn"], "inn", "inp", pair_volts, rest_n)
    c_pair_p = pair_capacitance(table["inp"], "inp", "inn", pair_volts, rest_p)
    if not (0.0 < c_pair_n < 50e-12 and 0.0 < c_pair_p < 50e-12):
        raise BenchError(f"capacitance between the gates is {c_pair_n:g} F at inn and "
                         f"{c_pair_p:g} F at inp, outside 0 to 50 pF")
    # Both nodes must see the same coupling, or the gates are no two-port of capacitors
    if abs(c_pair_n - c_pair_p) > 0.1 * max(c_pair_n, c_pair_p):
        raise BenchError(f"capacitance between the gates reads {c_pair_n:g} F at inn but "
                         f"{c_pair_p:g} F at inp")
    c_pair = (c_pair_n + c_pair_p) / 2
    noise = noise_parameters(read_columns(directory / "noise_band_gain.txt", 4),
                             read_columns(directory / "feedback.txt", 4),
                             read_columns(directory / "output_noise.txt", 2))
    node_p = group_node(table["inp"], "in_p", "in_n")
    node_n = group_node(table["inn"], "in_n", "in_p")
    for label, value in (("rest of inp", rest_p), ("rest of inn", rest_n)):
        if not 0.0 < value < 50e-12:
            raise BenchError(f"{label} is {value:g} F, outside 0 to 50 pF")
    for label, value in (("G_p", g_p), ("G_n", g_n)):
        if not 0.0 < value < 1e-9:
            raise BenchError(f"{label} is {value:g} S, outside 0 to 1 nS")

    # Read the current path over codes, temperatures and supplies
    current_figures = {}
    for ti, temp_c in enumerate(TABLE_TEMPS_C):
        for vi, supply in enumerate(TABLE_SUPPLIES_V):
            label = f"t{ti}_v{vi}"
            figures_here = results[label]
            check_unit_counts(figures_here, label)
            current_figures.update(figures_here)
    tables = current_tables(current_figures)
    op_mid = tables[("ia", 8, 1, 1)]
    tran_mid = current_figures["ia_tran"] * 1e6
    if abs(tran_mid - op_mid) > 0.01 * op_mid:
        raise BenchError(f"mid-code operating point {op_mid:.4f} uA and transient "
                         f"{tran_mid:.4f} uA disagree")

    # Read the transistor channel at 100 Hz
    log = results["channel_gain"]
    transistor_gain_db = parse_figures(log, ["channel_gain_db"])["channel_gain_db"]

    # Write the corner's parameter package
    parameters = {
        "TEMP_C": corner_temp,
        "VDD_V": corner_vdd,
        "C_UNIT_F": unit_f,
        "N_IN_P": counts.get(("in_p", "inp"), 0),
        "N_IN_N": counts.get(("in_n", "inn"), 0),
        "N_F_N": counts.get(("fb", "inn"), 0) + counts.get(("inn", "out"), 0),
        "C_IN_P_F": node_p["in"], "C_CROSS_P_F": node_p["cross"],
        "C_FB_P_F": node_p["feedback"], "C_NODE_P_F": node_p["modelled"] + rest_p + c_pair,
        "C_IN_N_F": node_n["in"], "C_CROSS_N_F": node_n["cross"],
        "C_FB_N_F": node_n["feedback"], "C_NODE_N_F": node_n["modelled"] + rest_n + c_pair,
        "C_PAIR_F": c_pair,
        "G_P_S": g_p, "G_N_S": g_n,
        "A0": open_loop["a0"], "POLE_1_HZ": open_loop["pole_1_hz"],
        "POLE_2_HZ": open_loop["pole_2_hz"],
        "NOISE_WHITE_V2_HZ": noise["white_v2_hz"], "NOISE_FLICKER_V2": noise["flicker_v2"],
        "VCM_OVER_VREF": figures["vcm_v"] / figures["vref_v"],
    }
    (directory / "afe_corner_pkg.sv").write_text(package_text(corner, parameters, tables))
    progress(f"A0 {20 * math.log10(open_loop['a0']):.1f} dB, GBW {open_loop['gbw_hz']:.4g} Hz, "
             f"Cunit {unit_f * 1e15:.2f} fF, Cpair {c_pair * 1e12:.3f} pF, Gp {g_p:.3g} S, Gn {g_n:.3g} S, "
             f"noise fit within {100 * noise['fit_error']:.0f}%")

    # Run the model and its trim procedure in Icarus
    plusargs = [f"+temp_c={corner_temp:g}", f"+vdd_v={corner_vdd:g}"]
    model_log = run_icarus(directory, MODEL_SOURCES, "afe_model_tb", plusargs, "model")
    check_names = [f"model_check_{point}_{index}_ua" for point in range(len(CHECK_POINTS))
                   for index in range(len(CHECK_CODES))]
    model = parse_figures(model_log, ["model_gain_db", "model_f_lower_hz", "model_f_upper_hz",
                                      "model_noise_uv", "model_code", "model_opamp_current_ua",
                                      "model_total_current_ua"] + check_names)

    # Compare with the transistors where the model interpolates
    interpolation_error_pct = 0.0
    for point, (temp_c, supply) in enumerate(CHECK_POINTS):
        label = f"check{point}"
        figures_here = results[label]
        for index, code in enumerate(CHECK_CODES):
            transistor_ua = figures_here[f"ia_c{code}_{label}"] * 1e6
            model_ua = model.pop(f"model_check_{point}_{index}_ua")
            error_pct = 100 * (model_ua - transistor_ua) / transistor_ua
            progress(f"code {code} at {temp_c:g} C and {supply:g} V: model {model_ua:.4f} uA, "
                     f"transistors {transistor_ua:.4f} uA")
            interpolation_error_pct = max(interpolation_error_pct, abs(error_pct))

    # Run the tester's procedure over the process spread in Icarus, and beside it the
    # transistors at the model's code, held at the corner
    code = int(model["model_code"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = gather(pool, {
            "trim_bench": pool.submit(run_icarus, directory, TRIM_BENCH_SOURCES, "trim_tb",
                                      [f"+misses={MODEL / 'trim_misses.txt'}"], "trim_bench"),
            "trimmed_current": pool.submit(run_channel, directory, "trimmed_current",
                                           header, netlist, code, "current")})
    trim_counts = parse_figures(results["trim_bench"], TRIM_BENCH_FIGURES)
    transistor_current, _ = operating_current(results["trimmed_current"])
    current_error_pct = 100 * (model["model_opamp_current_ua"] - transistor_current) / transistor_current

    print(f"transistor_gain_db = {transistor_gain_db:.6g}")
    print(f"transistor_trimmed_current_ua = {transistor_current:.6g}")
    print(f"trim_current_error_pct = {current_error_pct:.6g}")
    print(f"interpolation_error_pct = {interpolation_error_pct:.6g}")
    for name, value in model.items():
        print(f"{name} = {value:.6g}")
    print(f"gain_error_db = {model['model_gain_db'] - transistor_gain_db:.6g}")
    print(f"open_loop_gain_db = {20 * math.log10(open_loop['a0']):.6g}")
    print(f"gbw_hz = {open_loop['gbw_hz']:.6g}")
    print(f"ibias_ua = {-figures['ibias_a'] * 1e6:.6g}")
    print(f"mid_code_current_ua = {op_mid:.6g}")
    print(f"g_n_s = {g_n:.6g}")
    print(f"feedback_units = {parameters['N_F_N']}")
    for name, value in trim_counts.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
