import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, path) for path in ("rtl/sar_logic.sv", "rtl/tustempsar_model.sv", "benches/logic_bench.sv")]
TABLE = os.path.join(ROOT, "tests", "cases", "model_table_wide.txt")
FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


def plusargs(table=TABLE):
    """The model's settings for the bench: the linear table, the half-LSB threshold and no noise."""
    return [f"+model_table={table}", "+model_threshold=0.5", "+model_white=0", "+model_slow=0"]


def figures(text):
    """{name: count} of the bench's closing lines, each of which must be printed exactly once."""
    found = {}
    for name in FIGURES:
        lines = re.findall(rf"^{name} =(.*)$", text, re.M)
        if len(lines) != 1:
            raise BenchError(f"the simulation printed {len(lines)} lines '{name} = N', not one")
        if not re.fullmatch(r" \d+", lines[0]):
            raise BenchError(f"'{name} ={lines[0]}' is not a count")
        found[name] = int(lines[0])
    return found


def simulate(folder, sources=SOURCES, arguments=None):
    """Compile and run the bench in folder, and return what the simulation printed."""
    binary = os.path.join(folder, "logic_bench.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_bench", "-o", binary, *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", binary, *(arguments or plusargs())], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"vvp failed with code {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic_bench: SIGNOFF_DIR is not set")
    try:
        output = simulate(folder)
        sys.stdout.write(output)
        figures(output)
    except BenchError as error:
        sys.exit(f"logic_bench: {error}")


if __name__ == "__main__":
    main()
