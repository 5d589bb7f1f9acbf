import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import headroom  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASE = os.path.join(ROOT, "tests", "cases", "headroom_run.log")

CASCODE = headroom.group("core", "pmos", "pcg", {"ptat", "ptat_sum"}, "ptat output cascode")
OFFSET = headroom.group("dac", "pmos", "dacref", {"out", "off_src"}, "offset cascode")
DACREF = headroom.group("mirrors", "nmos", "ref_gate", {"dacref_mid", "vss"}, "dacref unit")
GROUPS = [CASCODE, OFFSET, DACREF]

SCHEMATICS = {
    "bipolar_core": """.subckt bipolar_core avdd vss ptat ref bias
XPCptat ptat pcg ptat_sum avdd sg13_hv_pmos w=2u l=1u ng=2 ; one unit per mirror unit
XPCref ref pcg ref_sum avdd sg13_hv_pmos w=1u l=1u
.ends
""",
    "current_dac": """.subckt current_dac avdd vss dacref out
XMoff_cas1 out dacref off_src avdd sg13_hv_pmos w=2u l=2u
XMoff_cas2 out dacref off_src avdd sg13_hv_pmos w=2u l=2u
.ends
""",
    "interface_mirrors": """.subckt interface_mirrors avdd vss ref dacref
XMdacref dacref_mid ref_gate vss vss sg13_hv_nmos w=2u l=80u
.ends
"""}

EXTRACTED = """.subckt bipolar_core avdd vss ptat ref bias
X3 ptat_sum pcg ptat avdd sg13_hv_pmos ad=0.19p w=1u l=1u
X9 ptat pcg ptat_sum avdd sg13_hv_pmos
+ ad=0.19p w=1000n l=1u
X4 ref pcg ref_sum avdd sg13_hv_pmos w=1u l=1u
X5 ptat pcg ptat_sum avdd sg13_hv_nmos w=1u l=1u
X6 c1 base vss vss npn13g2 nx=1
.ends
"""
NETLIST = EXTRACTED + SCHEMATICS["current_dac"] + SCHEMATICS["interface_mirrors"]

DEVICES = {"xcore.x3": CASCODE, "xcore.x9": CASCODE, "xdac.xmoff_cas1": OFFSET, "xdac.xmoff_cas2": OFFSET,
           "xmirrors.xmdacref": DACREF}


def echoed(values):
    """Echoed lines, one value a device, code and temperature in that order."""
    lines = []
    values = iter(values)
    for code in headroom.CODES:
        for temperature in headroom.TEMPERATURES:
            for path in DEVICES:
                lines.append(f"headroom {code} {temperature} {path} {next(values)}")
    return "\n".join(lines) + "\n"


EVEN = [0.5] * 20


# DEVICE PATHS

def test_fingers_are_found_in_either_order_and_across_continuations():
    assert headroom.find_devices(NETLIST, SCHEMATICS, GROUPS) == DEVICES


def test_a_lost_finger_fails():
    with pytest.raises(headroom.HeadroomError, match="1 um of width in the netlist and 2 um"):
        headroom.find_devices(NETLIST.replace("X9 ptat pcg", "X9 ptat pg2"), SCHEMATICS, GROUPS)


def test_a_group_missing_in_both_fails():
    netlist = NETLIST.replace("XMdacref dacref_mid", "XMdacref dacref")
    schematics = dict(SCHEMATICS, interface_mirrors=netlist)
    with pytest.raises(headroom.HeadroomError, match="no device for the dacref unit"):
        headroom.find_devices(netlist, schematics, GROUPS)


def test_a_missing_subcircuit_fails():
    with pytest.raises(headroom.HeadroomError, match="no subcircuit interface_mirrors in the netlist"):
        headroom.find_devices(EXTRACTED + SCHEMATICS["current_dac"], SCHEMATICS, GROUPS)


def test_an_unreadable_width_fails():
    with pytest.raises(headroom.HeadroomError, match="unreadable width"):
        headroom.find_devices(NETLIST.replace("w=1000n", "w=1x"), SCHEMATICS, GROUPS)


def test_the_whole_set_is_in_the_project_cells():
    schematics = {}
    for cell in ("bipolar_core", "interface_mirrors", "current_dac", "current_comparator"):
        with open(os.path.join(ROOT, "cells", cell + ".spice")) as handle:
            schematics[cell] = handle.read()
    devices = headroom.find_devices("".join(schematics.values()), schematics)
    for path in ("xcore.xpcptat", "xmirrors.xmdacref_casc", "xdac.xmdump_cascode", "xdac.xmkeep_cas",
                 "xcomparator.xcas_a", "xcomparator.xcas_b"):
        assert path in devices
    assert not any(path.startswith("xdac.xmbit") and path.endswith(("_out", "_dump")) for path in devices)


# DECK

def test_margin_lines_go_below_the_marker():
    template = "* title\nxcore a b c d e bipolar_core\n.control\nop\n* MARGINS\ndestroy all\n.endc\n"
    lines = headroom.deck(template, {"xcore.x3": CASCODE, "xmirrors.xmdacref": DACREF},
                          "header.spice", "cells.spice").splitlines()
    assert lines[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    at = lines.index("* MARGINS")
    assert [line.strip() for line in lines[at + 1:at + 6]] == [
        "let margin = @n.xcore.x3.nsg13_hv_pmos[vsat]",
        'echo "headroom $code $temperature xcore.x3 $&margin"',
        "let margin = @n.xmirrors.xmdacref.nsg13_hv_nmos[vsat]",
        'echo "headroom $code $temperature xmirrors.xmdacref $&margin"',
        "destroy all"]


def test_a_deck_without_the_marker_fails():
    with pytest.raises(headroom.HeadroomError, match="no line"):
        headroom.deck("* title\n.control\nop\n.endc\n", DEVICES, "header.spice", "cells.spice")


# MARGINS

def test_margins_are_read_for_every_case():
    values = [0.3 + 0.01 * index for index in range(20)]
    margins = headroom.read_margins("Note: Simulation executed\n" + echoed(values), DEVICES)
    assert len(margins) == 20
    assert margins[("xcore.x3", 0, -20)] == pytest.approx(0.3)
    assert margins[("xmirrors.xmdacref", 255, 80)] == pytest.approx(0.49)


def test_a_missing_case_fails():
    text = "\n".join(line for line in echoed(EVEN).splitlines() if "255 80 xdac.xmoff_cas2" not in line)
    with pytest.raises(headroom.HeadroomError, match="no margin of xdac.xmoff_cas2 at code 255 and 80 C"):
        headroom.read_margins(text, DEVICES)


@pytest.mark.parametrize("line", ["headroom 0 -20 xcore.x3", "headroom 0 -20 xcore.x3 0.5 V",
                                  "headroom 0 cold xcore.x3 0.5", "headroom 0 -20 xcore.x3 0.5Note: gmin"])
def test_an_unreadable_line_fails(line):
    with pytest.raises(headroom.HeadroomError, match="unreadable line"):
        headroom.read_margins(echoed(EVEN) + line + "\n", DEVICES)


def test_a_margin_that_is_not_a_number_fails():
    with pytest.raises(headroom.HeadroomError, match="not a number"):
        headroom.read_margins(echoed(EVEN).replace("xcore.x9 0.5", "xcore.x9 nan", 1), DEVICES)


def test_a_device_outside_the_set_fails():
    with pytest.raises(headroom.HeadroomError, match="outside the set"):
        headroom.read_margins(echoed(EVEN) + "headroom 0 -20 xcore.x4 0.5\n", DEVICES)


def test_report_names_the_least_margin_overall_and_per_block():
    values = list(EVEN)
    values[5 + 5 + 0] = 0.08    # xcore.x3 at code 255, -20 C
    values[5 + 3] = 0.2         # xdac.xmoff_cas2 at code 0, 80 C
    lines = headroom.report(headroom.read_margins(echoed(values), DEVICES), DEVICES)
    assert lines[:4] == ["margin_v = 0.08", "margin_core_v = 0.08", "margin_mirrors_v = 0.5", "margin_dac_v = 0.2"]
    assert "least of the set: xcore.x3 (ptat output cascode) at code 0xFF and -20 C, 0.08 V" in lines
    assert "least of dac: xdac.xmoff_cas2 (offset cascode) at code 0x00 and 80 C, 0.2 V" in lines


# RUN WITH A STAND-IN NGSPICE

def stand_in(tmp_path, monkeypatch, stdout, stderr=""):
    (tmp_path / "out.txt").write_text(stdout)
    (tmp_path / "err.txt").write_text(stderr)
    script = tmp_path / "bin" / "ngspice"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\ncat {tmp_path / 'out.txt'}\ncat {tmp_path / 'err.txt'} >&2\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{script.parent}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "cells.spice"
    text = ""
    for cell in ("interface_mirrors", "current_comparator"):
        with open(os.path.join(ROOT, "cells", cell + ".spice")) as handle:
            text += handle.read()
    netlist.write_text(text)
    # the path in temperature has a case of its own in test_two_pass; here it stands in with one node
    monkeypatch.setattr(headroom.two_pass, "path_nodesets", lambda *args, **kwargs: [".nodeset v(xcore.pg2)=2"])
    groups = [group for group in headroom.GROUPS if group["block"] == "comparator"]
    groups += [group for group in headroom.GROUPS if group["label"] == "dacref unit"]
    return str(netlist), groups


def test_run_reads_the_stored_log(tmp_path, monkeypatch):
    with open(CASE) as handle:
        netlist, groups = stand_in(tmp_path, monkeypatch, handle.read())
    lines = headroom.run(str(tmp_path), "header.spice", netlist, groups)
    assert lines[0] == "margin_v = 0.181432"
    assert "margin_comparator_v = 0.220303" in lines
    assert "least of comparator: xcomparator.xcas_a (input cascode a) at code 0xFF and 80 C, 0.2203 V" in lines
    for code in headroom.CODES:
        deck = (tmp_path / f"code_{code}" / "run.sp").read_text()
        assert "@n.xcomparator.xcas_b.nsg13_hv_pmos[vsat]" in deck
        assert f"foreach code {code}\n" in deck and ".nodeset v(xcore.pg2)=2\n.control" in deck


def test_run_fails_on_a_device_ngspice_does_not_know(tmp_path, monkeypatch):
    with open(CASE) as handle:
        netlist, groups = stand_in(tmp_path, monkeypatch, handle.read(),
                                   "Error: no such device or model name n.xcomparator.xcas_a.nsg13_hv_pmos\n")
    with pytest.raises(headroom.HeadroomError, match="ngspice failed"):
        headroom.run(str(tmp_path), "header.spice", netlist, groups)


def test_run_fails_on_an_operating_point_that_fell_back_to_a_transient(tmp_path, monkeypatch):
    with open(CASE) as handle:
        netlist, groups = stand_in(tmp_path, monkeypatch, "Transient op started\n" + handle.read())
    with pytest.raises(headroom.HeadroomError, match="ngspice failed"):
        headroom.run(str(tmp_path), "header.spice", netlist, groups)


def test_a_deck_without_its_code_loop_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom.two_pass, "path_nodesets", lambda *args, **kwargs: [".nodeset v(xcore.pg2)=2"])
    with open(headroom.TEMPLATE) as handle:
        template = handle.read().replace(headroom.CODE_LOOP, "foreach code 0")
    with pytest.raises(headroom.HeadroomError, match="no single line"):
        headroom.code_deck(template, 255, "header.spice", "cells.spice", str(tmp_path))
