import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import two_pass  # noqa: E402

DECK = """* divider
vsupply top 0 1
rtop top middle 1k tc1=0.01
xcore middle 0 low
xq top middle 0 0 npn13g2
.subckt low a b
rupper a inner 500
rlower inner b 500
.ends
.subckt npn13g2 c b e s selft=1
rleak c e 1e12
.ends
.control
op
echo "middle = $&v(middle)"
.endc
.end
"""


def test_a_deck_splits_into_circuit_and_control():
    title, circuit, control = two_pass.split_deck(DECK)
    assert title == "* divider"
    assert circuit[0] == "vsupply top 0 1" and circuit[-1] == ".ends"
    assert control[0] == ".control" and control[-1] == ".endc"


def test_a_deck_without_control_fails():
    with pytest.raises(two_pass.PassError):
        two_pass.split_deck("* title\nr1 a 0 1k\n.end\n")


def test_the_sweep_ends_half_a_step_past_its_temperature():
    control = two_pass.path_control(27.0, -20.0)
    assert "dc temp 27 -21.175 -2.35" in control
    assert control[-2] == "wrnodev nodes.txt"
    assert "op" in two_pass.path_control(27.0, 27.0)


def test_nodesets_come_from_the_written_voltages(tmp_path):
    written = tmp_path / "nodes.txt"
    written.write_text("* Intermediate Transient Solution\n.ic v(avdd) = 3.3\n.ic v(xcore.pg2) = 2.01\n")
    assert two_pass.nodesets(str(written)) == [".nodeset v(avdd)=3.3", ".nodeset v(xcore.pg2)=2.01"]
    assert two_pass.nodesets(str(written), "v(xcore.") == [".nodeset v(xcore.pg2)=2.01"]


@pytest.mark.parametrize("text", ["* nothing\n", ".ic v(a) = nan-ish\n"])
def test_no_or_unreadable_voltages_fail(tmp_path, text):
    written = tmp_path / "nodes.txt"
    written.write_text(text)
    with pytest.raises(two_pass.PassError):
        two_pass.nodesets(str(written))


def test_a_usage_error_fails():
    with pytest.raises(two_pass.PassError):
        two_pass.main(["two_pass.py", "benches/trim.sp"])
    with pytest.raises(two_pass.PassError):
        two_pass.main(["two_pass.py", "benches/trim.sp", "-20", "trim", "--also"])
    with pytest.raises(two_pass.PassError):
        two_pass.main(["two_pass.py", "benches/trim.sp", "-20", "noise"])


def test_a_path_reaches_its_temperature_and_writes_every_node(tmp_path):
    # ngspice is needed: without it this case fails, it is not skipped
    assert shutil.which("ngspice"), "ngspice is not on the path"
    (tmp_path / "header.spice").write_text("* no models\n")
    title, circuit, _ = two_pass.split_deck(DECK)
    found = two_pass.prepare(title, str(tmp_path / "header.spice"), str(tmp_path / "header.spice"), circuit,
                             -20.0, str(tmp_path), also=(80.0,))
    voltages = dict(line.split()[1].split("=") for line in found)
    # rtop at -20 C is 1k * (1 - 0.47)
    assert float(voltages["v(middle)"]) == pytest.approx(1 / 1.53, rel=1e-5)
    assert "v(top)" in voltages
    # the circuit at 80 C keeps the core's voltages alone
    with open(tmp_path / "circuit_80.cir") as handle:
        kept = [line for line in handle.read().splitlines() if line.startswith(".nodeset")]
    assert [line.split("=")[0] for line in kept] == [".nodeset v(xcore.inner)"]
    # rtop at 80 C is 1k * (1 + 0.53)
    assert float(kept[0].split("=")[1]) == pytest.approx(0.5 / 2.53, rel=1e-5)


def test_lines_go_in_before_the_control_section():
    lines = ["* title", "r1 a 0 1k", ".control", "op", ".endc"]
    assert two_pass.before_control(lines, [".nodeset v(a)=1"]) == [
        "* title", "r1 a 0 1k", ".nodeset v(a)=1", ".control", "op", ".endc"]
    with pytest.raises(two_pass.PassError):
        two_pass.before_control(["* title", "r1 a 0 1k"], [".nodeset v(a)=1"])


def test_the_header_sets_the_deck_parameters_it_names(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param trim_first=10.0\n")
    circuit = [".param trim_first=0 trim_second=60", ".param search_ohm=1e15", "r1 a 0 1k"]
    assert two_pass.without_header_params(circuit, str(header)) == [
        ".param trim_second=60", ".param search_ohm=1e15", "r1 a 0 1k"]


def test_the_command_line_gives_temperatures_and_codes():
    assert two_pass.options(["trim.sp", "-20", "trim", "--also", "80"]) == (["trim.sp", "-20", "trim"], [80.0], [])
    assert two_pass.options(["powerup.sp", "corner", "operating-point", "--codes", "0", "255", "0xE8"]) == (
        ["powerup.sp", "corner", "operating-point"], [], [0, 255, 232])
    for words in (["trim.sp", "-20", "--codes"], ["trim.sp", "-20", "--codes", "1", "--codes", "2"]):
        with pytest.raises(two_pass.PassError):
            two_pass.options(words)


def test_a_code_sets_each_trial_source():
    assert two_pass.code_setup(0xE8) == [
        "alter vtrial7 dc=$&logic_v", "alter vtrial6 dc=$&logic_v", "alter vtrial5 dc=$&logic_v",
        "alter vtrial4 dc=0", "alter vtrial3 dc=$&logic_v", "alter vtrial2 dc=0", "alter vtrial1 dc=0",
        "alter vtrial0 dc=0"]


def test_codes_write_a_circuit_each_and_leave_the_deck_without_nodesets(tmp_path, monkeypatch):
    calls = []

    def stand_in(folder, title, header, netlist, circuit, temperature, prefix=None, setup=()):
        calls.append((os.path.relpath(folder, tmp_path), temperature, list(setup)))
        return [f".nodeset v(xcore.pg2)={len(calls)}"]

    monkeypatch.setattr(two_pass, "path_nodesets", stand_in)
    found = two_pass.prepare("* deck", "header.spice", "cells.spice", ["r1 a 0 1k"], -20.0, str(tmp_path),
                             codes=(0, 255))
    assert found == []
    assert calls == [("code_0", -20.0, two_pass.code_setup(0)), ("code_255", -20.0, two_pass.code_setup(255))]
    assert ".nodeset v(xcore.pg2)=2" in (tmp_path / "circuit_code_255.cir").read_text()
    plain = (tmp_path / "circuit_plain.cir").read_text()
    assert "r1 a 0 1k" in plain and ".nodeset" not in plain
