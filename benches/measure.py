"""Figures of the tustempsar benches, computed from the raw lines that each deck echoes.

A deck echoes lines of the form `BENCH KEY NAME VALUE`; this script reads them from run.log in
$SIGNOFF_DIR (or a file given on the command line) and prints the bench's figures as `name = value`.
"""

import glob
import math
import os
import subprocess
import sys
import tempfile
import time

TEMPERATURES = {"cold": -20.0, "room": 27.0, "hot": 80.0}
TRIM_GRID = [float(temperature) for temperature in range(-20, 85, 5)]


class MeasureError(Exception):
    pass


# RAW LINES

def read_raw(lines, bench):
    """Collect `bench key name value` lines into {key: {name: value}}; anything garbled fails."""
    table = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != bench:
            continue
        if len(fields) != 4:
            raise MeasureError(f"garbled line: {line.strip()!r}")
        _, key, name, text = fields
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"not a number in line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"not a finite number in line: {line.strip()!r}")
        table.setdefault(key, {})[name] = value
    return table


def need(table, key, name):
    try:
        return table[key][name]
    except KeyError:
        raise MeasureError(f"missing value {name} at {key}") from None


# TRANSFER FUNCTION

def full_scale(i_b_low, i_b_high):
    """I_FS from the DAC end codes: code 0xFF turns on 255 of the 256 LSB weights."""
    span = i_b_high - i_b_low
    if span <= 0:
        raise MeasureError(f"I_B(0xFF) {i_b_high:.4g} is not above I_B(0x00) {i_b_low:.4g}")
    return span * 256.0 / 255.0


def ideal_code(i_a, i_b_low, i_b_high):
    """256*(I_PTAT - I_OFF)/I_FS, with I_OFF = I_B(0x00) and the currents as seen at the comparator."""
    return 256.0 * (i_a - i_b_low) / full_scale(i_b_low, i_b_high)


def port_current(value):
    """The comparator sinks the core's and the DAC's currents, so .probe reads them positive."""
    if value <= 0:
        raise MeasureError(f"comparator input current {value:.4g} A does not flow into the comparator")
    return value


def sourced_current(value):
    """The core sources its outputs, so .probe reads them negative at its ports."""
    if value >= 0:
        raise MeasureError(f"current {value:.4g} A does not flow out of the core")
    return -value


# CONVERT

CONVERT_NAMES = {"i_a_low", "i_a_high", "i_b_low", "i_b_high", "code", "valid_v"}


def temperature_figures(table, key):
    """Code and ideal code of one temperature of a convert run."""
    i_a = (port_current(need(table, key, "i_a_low")) + port_current(need(table, key, "i_a_high"))) / 2
    i_b_low = port_current(need(table, key, "i_b_low"))
    i_b_high = port_current(need(table, key, "i_b_high"))
    code = need(table, key, "code")
    if need(table, key, "valid_v") <= 0.0:
        raise MeasureError(f"valid was low when the code was read at {key} C")
    return code, ideal_code(i_a, i_b_low, i_b_high)


def convert_figures(table):
    keys = {"cold": "-20", "room": "27", "hot": "80"}
    figures = {}
    errors = {}
    for label, key in keys.items():
        code, ideal = temperature_figures(table, key)
        figures[f"code_{label}"] = code
        figures[f"ideal_{label}"] = ideal
        figures[f"error_{label}_lsb"] = code - ideal
        errors[label] = abs(code - ideal)
    figures["code_error_lsb"] = max(errors.values())
    figures["code_span"] = figures["code_hot"] - figures["code_cold"]
    vdd = need(table, "27", "vdd")
    figures["analog_power_uw"] = -need(table, "27", "supply_a") * vdd * 1e6
    return figures


# AGREEMENT

def agreement_figures(transistor_codes, model_codes):
    """Worst code difference between the model and the transistors over the same temperatures."""
    if set(transistor_codes) != set(model_codes) or not transistor_codes:
        raise MeasureError(f"the model ran at {sorted(model_codes)} C and the transistors at "
                           f"{sorted(transistor_codes)} C")
    figures = {}
    for label, temperature in TEMPERATURES.items():
        if temperature not in transistor_codes:
            raise MeasureError(f"no code at {temperature:g} C")
        figures[f"code_{label}"] = transistor_codes[temperature]
        figures[f"model_code_{label}"] = model_codes[temperature]
        figures[f"difference_{label}_lsb"] = model_codes[temperature] - transistor_codes[temperature]
    figures["code_difference_lsb"] = max(abs(model_codes[t] - transistor_codes[t]) for t in transistor_codes)
    return figures


# TESTMODE

def logic_level(voltage, vlogic):
    """0 or 1 from a logic output; a voltage between 20 % and 80 % of the rail is no level at all."""
    if -0.1 * vlogic < voltage < 0.2 * vlogic:
        return 0
    if 0.8 * vlogic < voltage < 1.1 * vlogic:
        return 1
    raise MeasureError(f"decision at {voltage:.3g} V is not a logic level of a {vlogic:.3g} V rail")


def forced_figures(table):
    """Forced code, its decision, and the ideal code from the end codes run at the same corner."""
    if "decision_second" not in table.get("forced", {}):
        raise MeasureError("the forced-code run gave no decision")
    if "ends" not in table:
        raise MeasureError("no run of the end codes 0x00 and 0xFF, so no ideal code")
    code = need(table, "forced", "code")
    if code != int(code) or not 0 <= code <= 255:
        raise MeasureError(f"forced code {code:g} is not an 8-bit code")
    ideal = ideal_code(port_current(need(table, "ends", "i_a")), port_current(need(table, "ends", "i_b_first")),
                       port_current(need(table, "ends", "i_b_second")))
    decision = logic_level(need(table, "forced", "decision_second"), need(table, "forced", "vlogic"))
    return {"forced_code": int(code), "decision": decision, "ideal_code": ideal}


def testmode_report(table):
    """A forced-code run as a tester reads it."""
    figures = forced_figures(table)
    code = figures["forced_code"]
    side = "above" if figures["decision"] else "below"
    return "\n".join([f"forced code  0x{code:02X} ({code})",
                      f"decision     {figures['decision']} (I_PTAT {side} the DAC current at the forced code)",
                      f"ideal code   {figures['ideal_code']:.2f} (256*(I_PTAT-I_OFF)/I_FS from the 0x00 and 0xFF "
                      f"run of the same corner)"])


def testmode_figures(table):
    if "forced" in table:
        return forced_figures(table)
    key = "run"
    i_a = port_current(need(table, key, "i_a"))
    i_b_low = port_current(need(table, key, "i_b_low"))
    i_b_high = port_current(need(table, key, "i_b_high"))
    ideal = ideal_code(i_a, i_b_low, i_b_high)
    below = math.floor(ideal) - 2
    above = math.floor(ideal) + 2
    if need(table, key, "code_below") != below or need(table, key, "code_above") != above:
        raise MeasureError(f"deck forced codes {need(table, key, 'code_below'):.0f} and "
                           f"{need(table, key, 'code_above'):.0f}, but the ideal code {ideal:.3f} asks for {below} and {above}")
    threshold = need(table, key, "vlogic") / 2
    decision_below = 1 if need(table, key, "decision_below") > threshold else 0
    decision_above = 1 if need(table, key, "decision_above") > threshold else 0
    return {"ideal_code": ideal, "decision_below": decision_below, "decision_above": decision_above,
            "decision_step": decision_below - decision_above}


# TRIM

def sar_code(i_a, i_b_zero, weights, lsb, threshold=0.5):
    """Code of a comparator that decides for A when I_A + threshold*LSB > I_B, walking the measured bit weights."""
    code = 0
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        i_b = i_b_zero + sum(weights[b] for b in range(8) if trial & (1 << b))
        if i_a + threshold * lsb > i_b:
            code = trial
    return code


def sunk_current(value):
    """A current that the mirrors sink reads positive at their own ports."""
    if value <= 0:
        raise MeasureError(f"current {value:.4g} A does not flow into the mirrors")
    return value


def read_thresholds(table):
    """Comparator thresholds in LSB, keyed by the temperature of their search."""
    return {float(key): need(table, key, "threshold_lsb") for key in table}


def interpolate_threshold(thresholds, temperature):
    """Threshold at temperature, linear between the two searched temperatures that bracket it."""
    known = sorted(thresholds)
    if len(known) < 2:
        raise MeasureError(f"thresholds at {len(known)} temperatures; interpolation needs two")
    if not known[0] <= temperature <= known[-1]:
        raise MeasureError(f"no threshold search brackets {temperature:g} C "
                           f"(searched {known[0]:g} to {known[-1]:g} C)")
    for lower, upper in zip(known, known[1:]):
        if lower <= temperature <= upper:
            weight = (temperature - lower) / (upper - lower)
            return thresholds[lower] + weight * (thresholds[upper] - thresholds[lower])
    raise MeasureError(f"no threshold at {temperature:g} C")


def trim_errors(points, first, second):
    """Residual error in C after a two-point trim at temperatures first and second.

    points maps temperature to (code, ideal): the converter's code and the unquantised ideal code. The
    rounding of an ideal quantiser is taken out, so what remains is the error of the transfer, clipping,
    bit weights and the comparator's threshold included.
    """
    if first == second:
        raise MeasureError("the two trim temperatures must differ")
    for temperature in (first, second):
        if temperature not in points:
            raise MeasureError(f"no code at the trim temperature {temperature:g} C")
    clean = {t: code - (round(ideal) - ideal) for t, (code, ideal) in points.items()}
    slope = (clean[second] - clean[first]) / (second - first)
    if slope <= 0:
        raise MeasureError("the code does not rise with temperature between the trim points")
    return {t: first + (value - clean[first]) / slope - t for t, value in clean.items()}


def trim_points(table, thresholds):
    """Code, ideal code and threshold at each temperature of the trim sweep."""
    points = {}
    for key in table:
        temperature = float(key)
        i_a = port_current(need(table, key, "i_a"))
        i_b_zero = port_current(need(table, key, "i_b_0"))
        i_b_full = port_current(need(table, key, "i_b_255"))
        weights = [port_current(need(table, key, f"i_b_bit{bit}")) - i_b_zero for bit in range(8)]
        lsb = full_scale(i_b_zero, i_b_full) / 256.0
        threshold = interpolate_threshold(thresholds, temperature)
        code = sar_code(i_a, i_b_zero, weights, lsb, threshold)
        points[temperature] = (code, ideal_code(i_a, i_b_zero, i_b_full), threshold)
    return points


def block_ratios(table, key):
    """Current ratio of each block of the signal path at one temperature, from the port currents at code 0."""
    i_ptat = sourced_current(need(table, key, "i_ptat"))
    i_ref = sourced_current(need(table, key, "i_ref"))
    i_b_zero = port_current(need(table, key, "i_b_0"))
    i_b_full = port_current(need(table, key, "i_b_255"))
    i_dacref = sunk_current(need(table, key, "i_dacref"))
    return {"core": i_ptat / i_ref, "dacref": i_dacref / i_ref, "offset": i_b_zero / i_dacref,
            "full_scale": full_scale(i_b_zero, i_b_full) / i_dacref}


# BIT WEIGHTS ON THE GRID
# The trim sweep reads code 0 and code 255 on the 5 C grid, and between two grid points each of bits 0 to 6
# alone and code 127: once between -20 and 20 C and once between 40 and 80 C (see the trim deck's DAC CODE).
# A reading's share of the full span I_B(255) - I_B(0) hardly moves with temperature, so it is taken linearly
# in temperature through its two readings and scaled by the span at each grid temperature. Bit 7 takes what
# code 127 leaves of the span.

READINGS = [f"i_b_bit{bit}" for bit in range(7)] + ["i_b_127"]


def grid_table(table):
    """The sweep's grid temperatures, each with I_B at every bit alone brought to it."""
    grid = {float(key): key for key, values in table.items() if "i_b_0" in values}
    shares = {}
    for key, values in table.items():
        for name, value in values.items():
            if name not in READINGS and not name.startswith("i_b_bit"):
                continue
            temperature = float(key)
            if name not in READINGS or temperature in grid:
                raise MeasureError(f"{name} at {key} C is not a reading of the trim sweep between grid points")
            sides = [grid.get(temperature - 2.5), grid.get(temperature + 2.5)]
            if None in sides:
                raise MeasureError(f"{name} at {key} C has no grid point 2.5 C either side")
            zero = sum(port_current(need(table, side, "i_b_0")) for side in sides) / 2
            span = sum(bit_span(table, side) for side in sides) / 2
            shares.setdefault(name, []).append((temperature, (port_current(value) - zero) / span))
    missing = [name for name in READINGS if name not in shares]
    if missing:
        raise MeasureError(f"the sweep never reads {', '.join(missing)}")
    result = {}
    for temperature, key in grid.items():
        values = dict(table[key])
        zero = port_current(need(table, key, "i_b_0"))
        span = bit_span(table, key)
        for bit in range(7):
            values[f"i_b_bit{bit}"] = zero + line_through(shares[f"i_b_bit{bit}"], temperature) * span
        values["i_b_bit7"] = zero + (1.0 - line_through(shares["i_b_127"], temperature)) * span
        result[key] = values
    return result


def bit_span(table, key):
    span = port_current(need(table, key, "i_b_255")) - port_current(need(table, key, "i_b_0"))
    if span <= 0:
        raise MeasureError(f"I_B does not rise from code 0 to code 255 at {key} C")
    return span


def line_through(points, temperature):
    """Value at temperature on the straight line through the nearest two points, or the one point."""
    points = sorted(points)
    if len(points) == 1:
        return points[0][1]
    pair = points[:2]
    for lower, upper in zip(points, points[1:]):
        pair = [lower, upper]
        if temperature <= upper[0]:
            break
    (t0, v0), (t1, v1) = pair
    if t1 == t0:
        raise MeasureError(f"two readings at {t0:g} C")
    return v0 + (temperature - t0) / (t1 - t0) * (v1 - v0)


def trim_key(table, temperature):
    for key in table:
        if float(key) == temperature:
            return key
    raise MeasureError(f"no trim values at {temperature:g} C")


def trim_figures(table, thresholds, first=0.0, second=60.0):
    points = trim_points(table, thresholds)
    if len(points) < 3:
        raise MeasureError(f"only {len(points)} temperatures in the trim sweep")
    errors = trim_errors({t: (code, ideal) for t, (code, ideal, _) in points.items()}, first, second)
    codes = [code for code, _, _ in points.values()]
    figures = {"error_c": max(abs(e) for e in errors.values()),
               "code_min": min(codes), "code_max": max(codes)}

    # unclipped codes with the comparator's offset from +0.5 LSB
    for label in ("cold", "hot"):
        temperature = TEMPERATURES[label]
        if temperature not in points:
            raise MeasureError(f"no code at {temperature:g} C")
        _, ideal, threshold = points[temperature]
        figures[f"spread_code_{label}"] = ideal + threshold - 0.5
        figures[f"offset_{label}_lsb"] = threshold - 0.5

    for label in ("cold", "hot"):
        ratios = block_ratios(table, trim_key(table, TEMPERATURES[label]))
        for block, ratio in ratios.items():
            figures[f"ratio_{block}_{label}"] = ratio
    return figures


def trim_run(lines, path="the log"):
    """Sweep, thresholds and trim temperatures of one trim run's log."""
    table = read_raw(lines, "trim")
    if not table:
        raise MeasureError(f"no trim lines in {path}")
    table = grid_table(table)
    thresholds = read_raw(lines, "trimthreshold")
    if not thresholds:
        raise MeasureError(f"no comparator threshold in {path}")
    grid = read_raw(lines, "trimpoints")
    return table, read_thresholds(thresholds), need(grid, "grid", "first"), need(grid, "grid", "second")


def trim_table(lines, path="the log"):
    """Code, trimmed reading and residual error at each temperature of the trim grid, then the worst error."""
    table, thresholds, first, second = trim_run(lines, path)
    points = trim_points(table, thresholds)
    missing = sorted(set(TRIM_GRID) - set(points))
    if missing:
        raise MeasureError(f"no trim values at {', '.join(f'{t:g}' for t in missing)} C in {path}")
    errors = trim_errors({t: (code, ideal) for t, (code, ideal, _) in points.items()}, first, second)

    rows = [f"two-point trim at {first:g} and {second:g} C, quantization excluded",
            f"{'temperature':>12} {'code':>6} {'reading':>10} {'error':>8}"]
    for temperature in TRIM_GRID:
        error = hundredths(errors[temperature])
        rows.append(f"{temperature:>10.0f} C {points[temperature][0]:>6.0f} "
                    f"{temperature + error:>8.2f} C {error:>+6.2f} C")
    worst = max(TRIM_GRID, key=lambda t: abs(errors[t]))
    rows.append(f"worst residual error {hundredths(errors[worst]):+.2f} C at {worst:g} C")
    return "\n".join(rows)


def hundredths(value):
    # adding 0.0 turns a rounded -0.0 into 0.0, so no "-0.00" is printed
    return round(value, 2) + 0.0


# ARGUMENTS OF THE MAKE TARGETS

def parse_code(text):
    """A forced code as a tester gives it: decimal or 0x hexadecimal, 0 to 255."""
    try:
        code = int(text, 0)
    except ValueError:
        raise MeasureError(f"CODE={text} is not a number (give 0 to 255, or 0x00 to 0xFF)") from None
    if not 0 <= code <= 255:
        raise MeasureError(f"CODE={text} is outside the 8-bit range 0x00 to 0xFF")
    return code


def parse_trim_points(first_text, second_text):
    """Two trim temperatures on the trim sweep's 5 C grid from -20 to 80 C."""
    points = []
    for name, text in (("T1", first_text), ("T2", second_text)):
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{name}={text} is not a temperature in C") from None
        if value not in TRIM_GRID:
            raise MeasureError(f"{name}={text} is not on the trim sweep (-20 to 80 C in 5 C steps)")
        points.append(value)
    if points[0] == points[1]:
        raise MeasureError(f"T1 and T2 are both {first_text} C; a two-point trim needs two temperatures")
    return points


TABLE_HEADER = f"{'temperature':>12} {'code':>6} {'ideal':>8} {'error (LSB)':>12}"


def table_row(temperature, code, ideal):
    return f"{temperature:>10.0f} C {code:>6.0f} {ideal:>8.2f} {code - ideal:>12.2f}"


def convert_log(folder):
    logs = sorted(glob.glob(os.path.join(folder, "**", "convert", "**", "run.log"), recursive=True))
    return logs[0] if logs else None


def run_log(folder, bench):
    """The one run.log of a bench in a signoff sim folder."""
    logs = sorted(glob.glob(os.path.join(folder, "**", bench, "**", "run.log"), recursive=True))
    if len(logs) != 1:
        raise MeasureError(f"{len(logs)} {bench} run.log files under {folder}; expected one")
    return logs[0]


def read_lines(path):
    with open(path) as log:
        return log.readlines()


def print_table(folder):
    """The codes of a convert run beside their ideal codes."""
    log_path = convert_log(folder)
    if log_path is None:
        raise MeasureError(f"no convert run.log under {folder}")
    with open(log_path) as log:
        figures = convert_figures(read_raw(log, "convert"))
    print(TABLE_HEADER)
    for label, temperature in TEMPERATURES.items():
        print(table_row(temperature, figures["code_" + label], figures["ideal_" + label]))


def follow(folder, command, poll=5.0):
    """Run command and print each temperature of its convert run.log as soon as it is complete.

    The command's own output is held back until it ends, so that it does not break into the table.
    """
    output = tempfile.TemporaryFile(mode="w+")
    process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, text=True)
    shown = set()
    print(TABLE_HEADER, flush=True)
    while True:
        running = process.poll() is None
        log_path = convert_log(folder)
        if log_path is not None:
            with open(log_path) as log:
                # the line being written may still be incomplete
                table = read_raw([line for line in log if line.endswith("\n")], "convert")
            for key, values in table.items():
                if key not in shown and CONVERT_NAMES <= values.keys():
                    print(table_row(float(key), *temperature_figures(table, key)), flush=True)
                    shown.add(key)
        if not running:
            break
        time.sleep(poll)
    output.seek(0)
    print(output.read(), end="", flush=True)
    if process.returncode != 0:
        raise MeasureError(f"{command[0]} stopped with exit status {process.returncode}")
    if len(shown) < len(TEMPERATURES):
        raise MeasureError(f"the convert run gave {len(shown)} of {len(TEMPERATURES)} temperatures")


# OPERATING POINT

def check_operating_point(lines, path):
    """Fail a run whose operating point came from ngspice's transient fallback.

    When gmin and source stepping fail, ngspice runs a 10 us transient and takes its end as the operating
    point. The signal path's references settle more slowly than that, so the figures would rest on a
    state that is not a DC solution.
    """
    for line in lines:
        if "transient op started" in line.lower():
            raise MeasureError(f"the operating point came from the transient fallback, not a DC solution; see {path}")


# COMMAND LINE

BENCHES = {"convert": convert_figures, "testmode": testmode_figures, "trim": trim_figures}
USAGE = ("usage: measure.py convert|testmode|trim [LOG] | operating-point [LOG]\n"
         "       measure.py table FOLDER | trim-table FOLDER | testmode-report FOLDER | follow FOLDER COMMAND...\n"
         "       measure.py check-code CODE | check-trim T1 T2")


def run(argv):
    if len(argv) >= 2 and argv[1] == "table" and len(argv) == 3:
        print_table(argv[2])
        return
    if len(argv) >= 4 and argv[1] == "follow":
        follow(argv[2], argv[3:])
        return
    if len(argv) == 3 and argv[1] == "check-code":
        print(parse_code(argv[2]))
        return
    if len(argv) == 3 and argv[1] == "trim-table":
        path = run_log(argv[2], "trim")
        print(trim_table(read_lines(path), path))
        return
    if len(argv) == 3 and argv[1] == "testmode-report":
        path = run_log(argv[2], "testmode")
        print(testmode_report(read_raw(read_lines(path), "testmode")))
        return
    if len(argv) == 4 and argv[1] == "check-trim":
        parse_trim_points(argv[2], argv[3])
        return
    if len(argv) not in (2, 3) or (argv[1] not in BENCHES and argv[1] != "operating-point"):
        raise MeasureError(USAGE)
    bench = argv[1]
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    lines = read_lines(path)
    check_operating_point(lines, path)
    if bench == "operating-point":
        return
    if bench == "trim":
        figures = trim_figures(*trim_run(lines, path))
    else:
        table = read_raw(lines, bench)
        if not table:
            raise MeasureError(f"no {bench} lines in {path}")
        figures = BENCHES[bench](table)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    try:
        run(argv)
    except (OSError, MeasureError) as error:
        sys.exit(f"measure.py: {error}")


if __name__ == "__main__":
    main(sys.argv)
