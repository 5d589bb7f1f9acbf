import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import logic_bench  # noqa: E402

OUTPUT = """codes: 548 conversions checked from -40.0 to 125.0 C
FAIL at 1212901.0 ns: valid 1 in cycle 0 of the normal sequence, expected 0
UNKNOWN at 301.0 ns: code xxxxxxxx
valid pulses: 615
failures = 1
unknown_outputs = 2
benches/logic_bench.sv:531: $finish called at 1319102000 (1ps)
"""


def test_closing_lines_give_the_figures():
    assert logic_bench.figures(OUTPUT) == {"failures": 1, "unknown_outputs": 2}


@pytest.mark.parametrize("line", ["failures = 1\n", "unknown_outputs = 2\n"])
def test_missing_line_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(OUTPUT.replace(line, ""))


@pytest.mark.parametrize("garbled", ["failures = x\n", "failures = -1\n", "failures = 1.5\n", "failures =\n"])
def test_garbled_line_fails(garbled):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(OUTPUT.replace("failures = 1\n", garbled))


def test_line_printed_twice_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures(OUTPUT + "unknown_outputs = 0\n")


def test_empty_output_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figures("")
