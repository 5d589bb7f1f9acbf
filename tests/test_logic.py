import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import gates_to_spice  # noqa: E402


def test_sar_sequence_in_icarus(tmp_path):
    binary = tmp_path / "sar_logic_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "rtl", "sar_logic.sv"),
                    os.path.join(ROOT, "tests", "cases", "sar_logic_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    found = re.search(r"sar_logic_tb failures = (\d+)", result.stdout)
    assert found, result.stdout
    assert int(found.group(1)) == 0, result.stdout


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
