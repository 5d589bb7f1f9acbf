import json
import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import gates_to_spice  # noqa: E402
import logic_bench  # noqa: E402


KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")


# GATE NETLIST

ORDERS = {"sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"], "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


def module(cells, ports=None):
    return {"ports": ports or {"a": {"direction": "input", "bits": [2]},
                               "bus": {"direction": "input", "bits": [3, 4]},
                               "y": {"direction": "output", "bits": [5]}},
            "cells": cells}


def test_pins_follow_the_kit_order_not_the_netlist_order():
    cells = {"g1": {"type": "sg13g2_nand2_1", "connections": {"B": [4], "Y": [6], "A": [2]}},
             "g2": {"type": "sg13g2_inv_1", "connections": {"A": [6], "Y": [5]}}}
    text = gates_to_spice.write_subckt(module(cells), ORDERS, "sar_logic")
    lines = text.splitlines()
    assert lines[1] == ".subckt sar_logic dvdd vss a bus_1 bus_0 y"
    assert "x0 n6 a bus_1 dvdd vss sg13g2_nand2_1" in lines
    assert "x1 y n6 dvdd vss sg13g2_inv_1" in lines


def test_unknown_cell_fails():
    cells = {"g1": {"type": "nokit_nand2", "connections": {"A": [2], "B": [3], "Y": [5]}}}
    with pytest.raises(ValueError):
        gates_to_spice.write_subckt(module(cells), ORDERS, "sar_logic")


def test_constant_pin_fails():
    cells = {"g1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [5]}}}
    with pytest.raises(ValueError):
        gates_to_spice.write_subckt(module(cells), ORDERS, "sar_logic")


def test_unconnected_pin_fails():
    cells = {"g1": {"type": "sg13g2_nand2_1", "connections": {"A": [2], "Y": [5]}}}
    with pytest.raises(ValueError):
        gates_to_spice.write_subckt(module(cells), ORDERS, "sar_logic")


def test_two_ports_on_one_net_fail():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    with pytest.raises(ValueError):
        gates_to_spice.write_subckt(module({}, ports), ORDERS, "sar_logic")


def test_built_netlist_uses_only_kit_cells():
    path = os.path.join(ROOT, "build", "sar_logic.spice")
    if not os.path.exists(path):
        pytest.fail("build/sar_logic.spice is missing: run make first")
    kit = gates_to_spice.kit_pin_orders(os.path.join(os.environ["PDK_ROOT"],
                                                     "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    with open(path) as netlist:
        instances = [line.split() for line in netlist if line.startswith("x")]
    assert len(instances) > 50
    for fields in instances:
        assert fields[-1] in kit
        assert len(fields) - 2 == len(kit[fields[-1]])


# CO-SIMULATED GATE NETLIST

def cosim_nodes(path):
    """Input and output node lists of the d_cosim instance in the co-simulated cell, MSB first."""
    with open(path) as cell:
        text = cell.read().replace("\n+", " ")
    found = re.search(r"^Agates\s+\[([^]]*)\]\s+\[([^]]*)\]", text, re.M)
    assert found, "no d_cosim instance Agates in " + path
    return found.group(1).split(), found.group(2).split()


def bench_signal(node):
    """The bench's signal for a bridge node: test_code_7_d is test_code[7]."""
    name = node[:-2] if node.endswith("_d") else pytest.fail(f"node {node} is not a bridge node")
    bus = re.fullmatch(r"(test_code|dac|code)_(\d)", name)
    return f"{bus.group(1)}[{bus.group(2)}]" if bus else name


def test_cosim_wrapper_runs_the_logic_bench(tmp_path):
    # The gate netlist with the kit's cell models, reached through the node order of the cell file, so a
    # swapped or reversed vector fails the same bench as the RTL.
    netlist = os.path.join(ROOT, "build", "sar_logic.v")
    if not os.path.exists(netlist):
        pytest.fail("build/sar_logic.v is missing: run make first")
    inputs, outputs = cosim_nodes(os.path.join(ROOT, "cells", "sar_logic_cosim.spice"))
    assert len(inputs) == 12 and len(outputs) == 19
    with open(os.path.join(ROOT, "benches", "logic_bench.sv")) as handle:
        bench = handle.read()
    instance = (f"wire [11:0] pins_in = {{{', '.join(bench_signal(node) for node in inputs)}}};\n"
                f"    wire [18:0] pins_out;\n"
                f"    assign {{{', '.join(bench_signal(node) for node in outputs)}}} = pins_out;\n"
                f"    sar_logic_cosim dut (.pins_in(pins_in), .pins_out(pins_out));")
    assert "sar_logic dut (.*);" in bench
    (tmp_path / "cosim_bench.sv").write_text(bench.replace("sar_logic dut (.*);", instance))
    sources = [os.path.join(ROOT, "flow", "sar_logic_cosim.v"), netlist, os.path.join(KIT_VERILOG, "sg13g2_udp.v"),
               os.path.join(KIT_VERILOG, "sg13g2_stdcell.v"), os.path.join(ROOT, "rtl", "tustempsar_model.sv"),
               str(tmp_path / "cosim_bench.sv")]
    output = logic_bench.simulate(str(tmp_path), sources)
    assert logic_bench.figures(output) == {"failures": 0, "unknown_outputs": 0}, output


def test_reversed_cosim_vector_fails_the_bench(tmp_path, monkeypatch):
    original = cosim_nodes
    monkeypatch.setitem(globals(), "cosim_nodes", lambda path: (original(path)[0][::-1], original(path)[1]))
    with pytest.raises(AssertionError):
        test_cosim_wrapper_runs_the_logic_bench(tmp_path)
