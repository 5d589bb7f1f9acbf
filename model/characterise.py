"""Block sweeps that set the converter model's parameters, and runs of the model in Icarus."""

import os
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402
import whole_circuit  # noqa: E402

MODEL_SOURCES = ("benches/model_run.sv", "rtl/sar_logic.sv", "rtl/tustempsar_model.sv")


# TRANSFER SWEEP

def sweep_rows(table):
    """Rows of (temperature, I_PTAT, I_OFF, I_FS) at the comparator ports from a sweep's raw table."""
    rows = []
    for key in table:
        i_a = measure.port_current(measure.need(table, key, "i_a"))
        i_off = measure.port_current(measure.need(table, key, "i_b_0"))
        i_high = measure.port_current(measure.need(table, key, "i_b_1"))
        rows.append((float(key), i_a, i_off, measure.full_scale(i_off, i_high)))
    if len(rows) < 2:
        raise measure.MeasureError(f"the sweep gave {len(rows)} temperatures, the model needs at least 2")
    return sorted(rows)


def sweep(folder):
    """DC sweep of the signal path at the corner in force, codes 0x00 and 0xFF, -30 to 90 C."""
    text = whole_circuit.run_deck("sweep", "benches/sweep.sp", {}, folder)
    return sweep_rows(measure.read_raw(text.splitlines(), "sweep"))


def write_table(rows, path):
    with open(path, "w") as out:
        for row in rows:
            out.write(" ".join(f"{value:.9g}" for value in row) + "\n")


# MODEL RUNS

def compile_model(folder):
    binary = os.path.join(folder, "model_run.vvp")
    sources = [os.path.join(ROOT, name) for name in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_run", "-o", binary, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed on the model: {result.stderr.strip()}")
    return binary


def model_codes(binary, table, temperature, conversions, threshold=0.5, white=0.0, slow=0.0, seed=1):
    """Codes of consecutive conversions of the model at one temperature."""
    arguments = [f"+model_table={table}", f"+temperature={temperature:g}", f"+conversions={conversions}",
                 f"+model_threshold={threshold:.6g}", f"+model_white={white:.6g}", f"+model_slow={slow:.6g}",
                 f"+model_seed={seed}"]
    result = subprocess.run(["vvp", "-n", binary, *arguments], capture_output=True, text=True)
    codes = []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["model"]:
            if len(fields) != 4 or fields[2] != "code":
                raise measure.MeasureError(f"garbled model line: {line!r}")
            codes.append(int(fields[3]))
    if result.returncode != 0 or len(codes) != conversions:
        raise measure.MeasureError(f"the model gave {len(codes)} of {conversions} codes at {temperature:g} C "
                                   f"(exit {result.returncode}): {result.stdout[-300:]}{result.stderr[-300:]}")
    return codes
