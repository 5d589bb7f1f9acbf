import glob
import math
import os
import re
import subprocess
import sys
import time

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import characterise  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import two_pass  # noqa: E402
import whole_circuit  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
TEMPERATURES = {"cold": -20.0, "room": 27.0, "hot": 80.0}

# A mean of 32 codes spans 64 us, and its noise bandwidth is 1/(2*64 us), about 8 kHz.
AVERAGE_US = 64.0
SPLIT_HZ = 1.0 / (2.0 * AVERAGE_US * 1e-6)
LOWEST_HZ = 1.0
# C and g of the released latch are read at 1 MHz and must hold to 10 MHz, near the latch's own pole.
LATCH_HZ = 1e6
LATCH_CHECK_HZ = 10e6
LATCH_SPREAD = 0.1
OP_TOLERANCE = 0.1

MODEL_TEMPERATURES = 10
MODEL_BLOCKS = 200
BLOCK = 32
FIRST_SEED = 101

RPPD_HZ = 100e3
RPPD_TOLERANCE = 0.1
KLU = re.compile(r"Using KLU", re.I)


class NoiseError(Exception):
    pass


# SPECTRA

def window_weight(frequency, tau, window):
    """|W(f)|^2 of a latch that regenerates with time constant tau over a window after reset release.

    The decision is the sign of the latch voltage at the window's end, to which a current at time s
    after release adds with the weight exp(-s/tau). W is normalised to one for a constant current.
    """
    keep = math.exp(-window / tau)
    angle = 2 * math.pi * frequency * window
    ripple = 1 - 2 * keep * math.cos(angle) + keep * keep
    return ripple / ((1 - keep) ** 2 * (1 + (2 * math.pi * frequency * tau) ** 2))


def integrate(frequencies, psd, low, high, weight=None, steps=200):
    """Integral of a one-sided PSD from low to high, times weight(f) if given.

    The PSD is taken as a power law between its points, and each interval is cut into steps on a log
    scale, fine enough for the ripple of the window's weight.
    """
    if len(frequencies) != len(psd) or len(frequencies) < 2:
        raise NoiseError(f"a spectrum needs two points or more, one PSD value each ({len(frequencies)} and {len(psd)})")
    for frequency, value in zip(frequencies, psd):
        if not (math.isfinite(frequency) and math.isfinite(value)) or frequency <= 0 or value <= 0:
            raise NoiseError(f"the spectrum holds {value!r} at {frequency!r} Hz, not a positive number")
    if any(upper <= lower for lower, upper in zip(frequencies, frequencies[1:])):
        raise NoiseError("the spectrum's frequencies do not rise")
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise NoiseError(f"{low:g} to {high:g} Hz is not inside the simulated {frequencies[0]:g} to {frequencies[-1]:g} Hz")

    total = 0.0
    for index in range(len(frequencies) - 1):
        start, stop = frequencies[index], frequencies[index + 1]
        if stop <= low or start >= high:
            continue
        slope = math.log(psd[index + 1] / psd[index]) / math.log(stop / start)
        first, last = max(start, low), min(stop, high)
        ratio = (last / first) ** (1.0 / steps)
        previous_frequency = first
        previous = psd[index] * (first / start) ** slope * (weight(first) if weight else 1.0)
        for step in range(1, steps + 1):
            frequency = first * ratio ** step
            value = psd[index] * (frequency / start) ** slope * (weight(frequency) if weight else 1.0)
            total += (frequency - previous_frequency) * (value + previous) / 2
            previous_frequency, previous = frequency, value
    return total


def degenerated_conductance(gm, gds, gmb, resistance):
    """Negative conductance of one side of a cross-coupled pair with a resistor under each source."""
    if gm <= 0 or gds < 0 or gmb < 0 or resistance < 0:
        raise NoiseError(f"the latch pair's operating point is not a conducting device (gm {gm:g} S, gds {gds:g} S, "
                         f"gmb {gmb:g} S, source resistance {resistance:g} Ohm)")
    return (gm - gds) / (1 + (gm + gmb + gds) * resistance)


def latch_values(scale, node_caps, conductances, label):
    """C of one side and g of the released latch from its admittance, checked to be constant to LATCH_CHECK_HZ."""
    node_cap = value_at(scale, node_caps, LATCH_HZ)
    conductance = value_at(scale, conductances, LATCH_HZ)
    if not (node_cap > 0 and conductance > 0):
        raise NoiseError(f"the released latch does not regenerate at {label}: C {node_cap * 1e15:.3g} fF and "
                         f"g {conductance * 1e6:.3g} uS at {LATCH_HZ:g} Hz")
    upper_cap = value_at(scale, node_caps, LATCH_CHECK_HZ)
    upper_conductance = value_at(scale, conductances, LATCH_CHECK_HZ)
    if not (abs(upper_cap / node_cap - 1) <= LATCH_SPREAD and abs(upper_conductance / conductance - 1) <= LATCH_SPREAD):
        raise NoiseError(f"the released latch is not a plain capacitance and conductance at {label}: "
                         f"{node_cap * 1e15:.3g} fF and {conductance * 1e6:.3g} uS at {LATCH_HZ:g} Hz against "
                         f"{upper_cap * 1e15:.3g} fF and {upper_conductance * 1e6:.3g} uS at {LATCH_CHECK_HZ:g} Hz")
    return node_cap, conductance


def ktc_current(node_cap, conductance, tau, window, kelvin):
    """rms of I_A - I_B equivalent to the kT/C that the reset switch leaves on the pair when it opens.

    The switch samples 2kT/C across two nodes of C each, and the latch decides on a voltage v at
    release as on a current of g*v/(1 - exp(-window/tau)).
    """
    if node_cap <= 0 or conductance <= 0 or tau <= 0 or window <= 0 or kelvin <= 0:
        raise NoiseError(f"kT/C needs a positive C, g, tau, window and temperature (C {node_cap:g} F, "
                         f"g {conductance:g} S, tau {tau:g} s, window {window:g} s, {kelvin:g} K)")
    return conductance * math.sqrt(2 * BOLTZMANN * kelvin / node_cap) / (1 - math.exp(-window / tau))


# RESOLUTION

def block_means(codes, size):
    if size < 1 or len(codes) < 2 * size:
        raise NoiseError(f"{len(codes)} codes make fewer than two blocks of {size}")
    return [sum(codes[start:start + size]) / size for start in range(0, len(codes) - size + 1, size)]


def resolution(runs, size):
    """Pooled rms deviation in K of the block means from the mean at their own temperature.

    runs holds (codes, slope) for each temperature, the slope of the ideal code in codes per K.
    """
    squares = 0.0
    freedom = 0
    for codes, slope in runs:
        if not slope > 0:
            raise NoiseError(f"the ideal code does not rise with temperature (slope {slope:g} codes/K)")
        means = block_means(codes, size)
        centre = sum(means) / len(means)
        squares += sum(((mean - centre) / slope) ** 2 for mean in means)
        freedom += len(means) - 1
    if freedom == 0:
        raise NoiseError("no model codes to take a resolution from")
    return math.sqrt(squares / freedom)


# SWEEP TABLE

def table_value(rows, column, temperature):
    """Linear in temperature between the sweep's rows, as in the model."""
    for low, high in zip(rows, rows[1:]):
        if low[0] <= temperature <= high[0]:
            fraction = (temperature - low[0]) / (high[0] - low[0])
            return low[column] + fraction * (high[column] - low[column])
    raise NoiseError(f"{temperature:g} C is outside the sweep ({rows[0][0]:g} to {rows[-1][0]:g} C)")


def ideal_code(rows, temperature):
    i_ptat, i_off, i_fs = (table_value(rows, column, temperature) for column in (1, 2, 3))
    return 256.0 * (i_ptat - i_off) / i_fs


def code_slope(rows, temperature, step=1.0):
    low = max(temperature - step, rows[0][0])
    high = min(temperature + step, rows[-1][0])
    return (ideal_code(rows, high) - ideal_code(rows, low)) / (high - low)


def interpolate(points, temperature):
    known = sorted(points)
    for low, high in zip(known, known[1:]):
        if low <= temperature <= high:
            return points[low] + (temperature - low) / (high - low) * (points[high] - points[low])
    raise NoiseError(f"{temperature:g} C is outside the noise figures' {known[0]:g} to {known[-1]:g} C")


# NETLIST

def comparator_devices(text):
    """ngspice names of the reset switch (between na and nb) and of the cross-coupled NMOS pair on na and nb."""
    reset, latch = [], []
    for words in loop.subcircuit_lines(text, "current_comparator"):
        if len(words) < 6 or words[5].lower() not in ("sg13_hv_nmos", "sg13_hv_pmos"):
            continue
        drain, gate, source, bulk = (word.lower() for word in words[1:5])
        name = f"n.xcomparator.{words[0].lower()}.n{words[5].lower()}"
        if {drain, source} == {"na", "nb"}:
            reset.append(name)
        # Its source resistance is read as vsb/ids, which holds with the bulk on vss.
        if words[5].lower() == "sg13_hv_nmos" and (drain, gate) in (("na", "nb"), ("nb", "na")) and bulk == "vss":
            latch.append(name)
    if len(reset) != 2 or len(latch) != 2:
        raise NoiseError(f"the comparator should hold a two-device reset switch between na and nb and a cross-coupled "
                         f"NMOS pair on na and nb with its bulk on vss; the netlist gives {len(reset)} and {len(latch)}")
    return reset, latch


# DECKS

def write_deck(deck, params, path, inserts=(), temperature=None):
    """The deck with the kit's header, the netlist and params after its title line; with a temperature, the
    node voltages at the end of a path to it (benches/two_pass.py) go in as .nodeset before its .control line."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = whole_circuit.project_lines(os.path.join(ROOT, deck))
    for marker, extra in inserts:
        if marker not in lines:
            raise NoiseError(f"{deck} has no line {marker!r}")
        at = lines.index(marker) + 1
        lines = lines[:at] + extra + lines[at:]
    body = [f".param {name}={value}" for name, value in params.items()] + lines[1:]
    if temperature is not None:
        folder = os.path.splitext(path)[0] + "_path"
        try:
            title, circuit, _ = two_pass.split_deck("\n".join([lines[0]] + body))
            found = two_pass.path_nodesets(folder, title, header, netlist, circuit, temperature)
            body = two_pass.before_control(body, found)
        except two_pass.PassError as error:
            raise NoiseError(f"{os.path.basename(path)}: {error}") from None
    with open(path, "w") as out:
        out.write("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")


def run_deck(name, deck, params, folder, inserts=(), temperature=None):
    """Run one deck and return its stdout; an ngspice error, or KLU in place of Sparse, stops the bench."""
    path = os.path.join(folder, name + ".sp")
    write_deck(deck, params, path, inserts, temperature)
    text, failure = whole_circuit.run_ngspice(name, path, folder, (whole_circuit.FAILURES, KLU))
    if failure:
        raise NoiseError(f"{name}: {failure}")
    return text


def read_columns(path, names):
    """Scale and columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError:
        raise NoiseError(f"ngspice wrote no {path}") from None
    if not lines or len(lines[0]) != len(names) + 1:
        raise NoiseError(f"{path} should hold a scale and {', '.join(names)}; its header is {lines[:1]}")
    columns = [[] for _ in range(len(names) + 1)]
    for fields in lines[1:]:
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise NoiseError(f"not a number in {path}: {' '.join(fields)!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise NoiseError(f"garbled line in {path}: {' '.join(fields)!r}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise NoiseError(f"{path} holds {len(columns[0])} rows")
    return columns


def value_at(scale, values, at):
    for index in range(len(scale) - 1):
        if scale[index] <= at <= scale[index + 1]:
            fraction = (at - scale[index]) / (scale[index + 1] - scale[index])
            return values[index] + fraction * (values[index + 1] - values[index])
    raise NoiseError(f"{at:g} is outside {scale[0]:g} to {scale[-1]:g}")


def keep(folder, name, label):
    stem, extension = os.path.splitext(name)
    os.replace(os.path.join(folder, name), os.path.join(folder, f"{stem}_{label}{extension}"))


# RPPD THERMAL NOISE

def rppd_check(folder, temperature):
    """Ratio of the poly resistor's .noise current to 4kT/R, which must be one."""
    text = run_deck("rppd", "benches/rppd_noise.sp", {"temperature": temperature}, folder)
    resistance = measure.need(measure.read_raw(text.splitlines(), "rppd"), "op", "resistance")
    frequency, current = read_columns(os.path.join(folder, "rppd.txt"), ["inoise_spectrum"])
    measured = value_at(frequency, current, RPPD_HZ) ** 2
    expected = 4 * BOLTZMANN * (temperature + ZERO_CELSIUS) / resistance
    ratio = measured / expected
    if not abs(ratio - 1) <= RPPD_TOLERANCE:
        raise NoiseError(f"rppd gives {measured:.3g} A^2/Hz in .noise against 4kT/R = {expected:.3g} A^2/Hz "
                         f"(R {resistance:.4g} Ohm), so .noise would leave its thermal noise out")
    return ratio


# DECISION NOISE

def decision_noise(folder, rows, label, temperature, reset, latch):
    code = min(max(math.floor(ideal_code(rows, temperature) + 0.5), 0), 255)
    inserts = (("* LATCH AT THE OPERATING POINT",
                [f"let latch_{value} = (@{latch[0]}[{value}] + @{latch[1]}[{value}])/2" for value in ("gm", "gds", "gmb")]
                + [f"let latch_degeneration = (@{latch[0]}[vsb]/@{latch[0]}[ids] + @{latch[1]}[vsb]/@{latch[1]}[ids])/2"]),
               ("* RESET SWITCH",
                ["let reset_switch = sqrt(" + " + ".join(f"onoise_{name}^2" for name in reset) + ")"]))
    params = {"temperature": temperature, **{f"bit{bit}": (code >> bit) & 1 for bit in range(8)}}
    # The operating points start from the end of a path in temperature, because the gmin and source steps lose
    # some of them at -20 C (design-failure note on the start-up fix's operating points).
    text = run_deck(f"noise_{label}", "benches/noise.sp", params, folder, inserts, temperature)
    values = measure.read_raw(text.splitlines(), "noise")
    gm, gds, gmb, degeneration = (measure.need(values, "op", f"latch_{value}")
                                  for value in ("gm", "gds", "gmb", "degeneration"))
    window = measure.need(values, "op", "window")

    scale, node_caps, conductances = read_columns(os.path.join(folder, "admittance.txt"), ["node_cap", "latch_g"])
    node_cap, conductance = latch_values(scale, node_caps, conductances, label)
    # The same g from the pair's operating point, a check on the admittance and its probe.
    estimate = degenerated_conductance(gm, gds, gmb, degeneration)
    if not abs(estimate / conductance - 1) <= OP_TOLERANCE:
        raise NoiseError(f"the released latch's g of {conductance * 1e6:.3g} uS at {label} disagrees with "
                         f"{estimate * 1e6:.3g} uS from the pair's operating point (gm {gm * 1e6:.3g} uS, "
                         f"source resistance {degeneration / 1e3:.4g} kOhm)")
    frequency, current, voltage, switch = read_columns(os.path.join(folder, "spectrum.txt"),
                                                       ["inoise_spectrum", "onoise_spectrum", "reset_switch"])
    keep(folder, "admittance.txt", label)
    keep(folder, "spectrum.txt", label)

    # The probe drives na into nb, so a probe current i moves v_na - v_nb as I_A - I_B = 2i does, and
    # the PSD of I_A - I_B is four times the probe's. The reset switch is open in the window, and
    # what it leaves is the sampled kT/C below.
    psd = [4 * i * i * (1 - (s / v) ** 2) for i, v, s in zip(current, voltage, switch)]
    tau = node_cap / conductance
    lsb = table_value(rows, 3, temperature) / 256.0

    def weight(f):
        return window_weight(f, tau, window)

    white = integrate(frequency, psd, SPLIT_HZ, frequency[-1], weight)
    slow = integrate(frequency, psd, LOWEST_HZ, SPLIT_HZ, weight)
    ktc = ktc_current(node_cap, conductance, tau, window, temperature + ZERO_CELSIUS)
    return {f"code_{label}": code,
            f"latch_gm_us_{label}": gm * 1e6,
            f"latch_g_us_{label}": conductance * 1e6,
            f"latch_g_op_us_{label}": estimate * 1e6,
            f"node_cap_ff_{label}": node_cap * 1e15,
            f"tau_ns_{label}": tau * 1e9,
            f"window_ns_{label}": window * 1e9,
            f"current_lsb_{label}": math.sqrt(white) / lsb,
            f"ktc_lsb_{label}": ktc / lsb,
            f"white_lsb_{label}": math.sqrt(white + ktc * ktc) / lsb,
            f"slow_lsb_{label}": math.sqrt(slow) / lsb}


# MODEL

def model_temperatures():
    low, high = TEMPERATURES["cold"], TEMPERATURES["hot"]
    step = (high - low) / (MODEL_TEMPERATURES - 1)
    return [low + index * step for index in range(MODEL_TEMPERATURES)]


def model_runs(folder, rows, figures, conversions):
    """Codes of the model and the slope of the ideal code at each of the spread temperatures."""
    table = os.path.join(folder, "model_table.txt")
    characterise.write_table(rows, table)
    binary = characterise.compile_model(folder)
    white = {TEMPERATURES[label]: figures[f"white_lsb_{label}"] for label in TEMPERATURES}
    slow = {TEMPERATURES[label]: figures[f"slow_lsb_{label}"] for label in TEMPERATURES}
    runs = []
    for index, temperature in enumerate(model_temperatures()):
        codes = characterise.model_codes(binary, table, temperature, conversions,
                                         white=interpolate(white, temperature), slow=interpolate(slow, temperature),
                                         seed=FIRST_SEED + index)
        runs.append((codes, code_slope(rows, temperature)))
    return runs


def model_resolution(folder, rows, figures):
    runs = model_runs(folder, rows, figures, MODEL_BLOCKS * BLOCK)
    single = resolution(runs, 1)
    averaged = resolution(runs, BLOCK)
    return {"resolution_1_k": single, "resolution_32_k": averaged, "resolution_gain": single / averaged}


# BENCH

def bench(folder):
    start = time.time()
    rows = characterise.sweep(folder)
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        reset, latch = comparator_devices(handle.read())
    figures = {"rppd_noise_ratio": rppd_check(folder, float(os.environ["SIGNOFF_TEMP"]))}
    print(f"sweep and rppd check done after {time.time() - start:.0f} s", file=sys.stderr)
    for label, temperature in TEMPERATURES.items():
        figures.update(decision_noise(folder, rows, label, temperature, reset, latch))
        print(f"noise at {temperature:g} C done after {time.time() - start:.0f} s", file=sys.stderr)
    whites = [figures[f"white_lsb_{label}"] for label in TEMPERATURES]
    figures["white_lsb_min"] = min(whites)
    figures["white_lsb_max"] = max(whites)
    figures["slow_lsb_max"] = max(figures[f"slow_lsb_{label}"] for label in TEMPERATURES)
    figures.update(model_resolution(folder, rows, figures))
    print(f"model done after {time.time() - start:.0f} s", file=sys.stderr)
    return figures


# MAKE NOISE

def parse_count(text):
    if not text.isdigit() or int(text) < 1:
        raise NoiseError(f"N={text} is not a number of conversions (a whole number of at least 1)")
    return int(text)


def read_run(folder):
    """Figures and sweep table of a noise run at tt under folder."""
    logs = sorted(glob.glob(os.path.join(folder, "**", "noise", "tt", "command.log"), recursive=True))
    if not logs:
        raise NoiseError(f"no noise run at tt under {folder}")
    figures = {}
    with open(logs[0]) as log:
        for line in log:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                figures[match[1]] = float(match[2])
    rows = []
    with open(os.path.join(os.path.dirname(logs[0]), "model_table.txt")) as table:
        for line in table:
            values = [float(field) for field in line.split()]
            if len(values) != 4:
                raise NoiseError(f"garbled line in the model table: {line.strip()!r}")
            rows.append(values)
    missing = [name for name in ("resolution_1_k", "resolution_32_k", "resolution_gain", "slow_lsb_max")
               + tuple(f"{kind}_lsb_{label}" for kind in ("white", "ktc", "slow") for label in TEMPERATURES)
               if name not in figures]
    if missing or len(rows) < 2:
        raise NoiseError(f"the noise run in {os.path.dirname(logs[0])} is incomplete (missing {', '.join(missing) or 'table'})")
    return os.path.dirname(logs[0]), figures, rows


def report(folder, count):
    run, figures, rows = read_run(folder)
    labels = " / ".join(f"{TEMPERATURES[label]:g}" for label in TEMPERATURES)

    def row(kind):
        return " / ".join(f"{figures[f'{kind}_lsb_{label}']:.2f}" for label in TEMPERATURES)

    print("Resolution at tt from the SystemVerilog model, an estimate: its noise figures come from .noise of the")
    print("reset state with the decision window applied and kT/C added, since ngspice has no periodic noise analysis.")
    print(f"  white noise per decision at {labels} C: {row('white')} LSB (kT/C part {row('ktc')})")
    print(f"  noise below {SPLIT_HZ / 1e3:.1f} kHz at {labels} C: {row('slow')} LSB")
    print(f"  resolution, one conversion: {figures['resolution_1_k']:.3f} K rms")
    print(f"  resolution, mean of 32 conversions: {figures['resolution_32_k']:.3f} K rms "
          f"(gain {figures['resolution_gain']:.2f})")
    if count != BLOCK:
        runs = model_runs(run, rows, figures, MODEL_BLOCKS * max(count, BLOCK))
        print(f"  resolution, mean of {count} conversions: {resolution(runs, count):.3f} K rms "
              f"(model rerun with the same figures)")


# COMMAND LINE

def main(argv):
    try:
        if argv[1:2] == ["check-count"] and len(argv) == 3:
            parse_count(argv[2])
            return
        if argv[1:2] == ["report"] and len(argv) == 4:
            report(argv[2], parse_count(argv[3]))
            return
        if len(argv) != 1:
            raise NoiseError("usage: noise.py (as a signoff bench) | check-count N | report FOLDER N")
        figures = bench(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"noise.py: {missing} is not set; signoff runs this bench")
    except (OSError, ValueError, measure.MeasureError, NoiseError) as error:
        sys.exit(f"noise.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
