import math
import os
import re
import sys

import two_pass
from loop import run_deck, splice, subcircuit_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPLATE = os.path.join(ROOT, "benches", "headroom.sp")
SCHEMATIC = os.path.join(ROOT, "cells", "{cell}.spice")
MARGINS = "* MARGINS"
CODES = (0, 255)
TEMPERATURES = (-20, 80)
BLOCKS = ("core", "mirrors", "dac", "comparator")
INSTANCES = {"core": ("xcore", "bipolar_core"), "mirrors": ("xmirrors", "interface_mirrors"),
             "dac": ("xdac", "current_dac"), "comparator": ("xcomparator", "current_comparator")}
# two_pass's pattern, and "not found" for a device of the set that the deck cannot reach
FAILURES = (two_pass.FAILURES, re.compile(r"not found", re.I))
CODE_LOOP = "foreach code 0 255"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class HeadroomError(Exception):
    pass


# DEVICE SET
# A group is found by its gate net and the nets at its two ends, in either order, because the extracted core
# numbers its fingers anew and may swap drain and source. Its width must add up to the schematic's, so a
# finger lost in extraction, or a group that is no longer in the cell, fails the bench.
#
# Left out, each saturated by construction or not meant to be: diodes (the DAC's reference stacks, the split
# stage's input stack, the dump diode, the comparator's bias diode), the DAC's steering switches, the half-LSB
# sink and its dummy (all but the top unit in triode), the core's own loop devices (its start-up, supply and
# loop benches cover them), and every logic switch and gate of the comparator and the level shifters.

def group(block, kind, gate, ends, label):
    instance, cell = INSTANCES[block]
    return {"block": block, "instance": instance, "cell": cell, "kind": kind, "gate": gate,
            "ends": frozenset(ends), "label": label}


def core_groups():
    groups = []
    for output, gates in {"ptat": ("pg2", "pg3"), "ref": ("pg2", "pg3", "pg4"),
                          "bias": ("pg2", "pg3", "pg4")}.items():
        for gate in gates:
            groups.append(group("core", "pmos", gate, {output + "_sum", "avdd"}, f"{output} output unit on {gate}"))
        groups.append(group("core", "pmos", "pcg", {output, output + "_sum"}, f"{output} output cascode"))
    return groups


def mirror_groups():
    return [group("mirrors", "nmos", "ref_gate", {"ref_mid", "vss"}, "reference unit"),
            group("mirrors", "nmos", "ref", {"ref_gate", "ref_mid"}, "reference cascode"),
            group("mirrors", "nmos", "ref_gate", {"dacref_mid", "vss"}, "dacref unit"),
            group("mirrors", "nmos", "ref", {"dacref", "dacref_mid"}, "dacref cascode")]


def dac_groups():
    groups = []
    for bit in range(8):
        source_gate, cascode_gate = ("gate_msb", "dacref") if bit >= 4 else ("gate_lsb", "casc_lsb")
        groups.append(group("dac", "pmos", source_gate, {f"bit{bit}_src", "avdd"}, f"bit {bit} source"))
        groups.append(group("dac", "pmos", cascode_gate, {f"bit{bit}_com", f"bit{bit}_src"}, f"bit {bit} cascode"))
    return groups + [
        group("dac", "pmos", "gate_msb", {"off_src", "avdd"}, "offset source"),
        group("dac", "pmos", "dacref", {"out", "off_src"}, "offset cascode"),
        group("dac", "pmos", "gate_lsb", {"off_lsb_src", "avdd"}, "offset LSB source"),
        group("dac", "pmos", "casc_lsb", {"out", "off_lsb_src"}, "offset LSB cascode"),
        group("dac", "pmos", "gate_msb", {"split_src", "avdd"}, "split source"),
        group("dac", "pmos", "dacref", {"split_casc", "split_src"}, "split cascode"),
        group("dac", "nmos", "split_gate", {"split_mid", "vss"}, "split output unit"),
        group("dac", "nmos", "split_casc", {"casc_lsb", "split_mid"}, "split output cascode"),
        group("dac", "pmos", "gate_msb", {"keep_src", "avdd"}, "dump keep-alive source"),
        group("dac", "pmos", "dacref", {"dump", "keep_src"}, "dump keep-alive cascode"),
        group("dac", "pmos", "cascode_gate", {"dump_low", "dump"}, "dump cascode")]


def comparator_groups():
    return [group("comparator", "pmos", "cascode_gate", {"ca", "a"}, "input cascode a"),
            group("comparator", "pmos", "cascode_gate", {"cb", "b"}, "input cascode b")]


GROUPS = core_groups() + mirror_groups() + dac_groups() + comparator_groups()


# NETLIST

def width_um(words):
    for word in words[6:]:
        name, _, value = word.partition("=")
        if name.lower() == "w":
            match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)", value.lower())
            if not match:
                raise HeadroomError(f"unreadable width {value!r} on {words[0]}")
            return float(match[1]) * SCALE[match[2]] * 1e6
    raise HeadroomError(f"no width on {words[0]}")


def members(lines, entry):
    """(name, width in um) of every device of the group among a cell's instance lines."""
    model = "sg13_hv_" + entry["kind"]
    found = []
    for words in lines:
        if len(words) < 6 or words[5].lower() != model:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate == entry["gate"] and {drain, source} == entry["ends"]:
            found.append((words[0].lower(), width_um(words)))
    return found


def find_devices(netlist, schematics, groups=GROUPS):
    """{path: group} for every finger of every group in the simulated netlist; each group's width must be
    the schematic's and not zero."""
    devices = {}
    for entry in groups:
        cell = entry["cell"]
        simulated = subcircuit_lines(netlist, cell)
        drawn = subcircuit_lines(schematics[cell], cell)
        if not simulated:
            raise HeadroomError(f"no subcircuit {cell} in the netlist")
        if not drawn:
            raise HeadroomError(f"no subcircuit {cell} in its schematic")
        found = members(simulated, entry)
        expected = sum(width for _, width in members(drawn, entry))
        width = sum(width for _, width in found)
        if not found or expected == 0:
            raise HeadroomError(f"{cell}: no device for the {entry['label']} (gate {entry['gate']}, "
                                f"between {' and '.join(sorted(entry['ends']))})")
        if not math.isclose(width, expected, rel_tol=1e-6):
            raise HeadroomError(f"{cell}: the {entry['label']} has {width:g} um of width in the netlist "
                                f"and {expected:g} um in the schematic")
        for name, _ in found:
            devices[f"{entry['instance']}.{name}"] = entry
    return devices


# DECK

def deck(template, devices, header, netlist):
    margins = []
    for path, entry in devices.items():
        margins += [f"    let margin = @n.{path}.nsg13_hv_{entry['kind']}[vsat]",
                    f'    echo "headroom $code $temperature {path} $&margin"']
    return splice(template, MARGINS, margins, header, netlist, HeadroomError, "headroom")


# MARGINS

def read_margins(text, devices):
    """{(path, code, temperature): Vds - Vdsat} from the echoed lines; every device at every case."""
    margins = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "headroom":
            continue
        try:
            if len(words) != 5:
                raise ValueError
            code, temperature, value = int(words[1]), int(words[2]), float(words[4])
        except ValueError:
            raise HeadroomError(f"unreadable line {line!r}") from None
        if not math.isfinite(value):
            raise HeadroomError(f"not a number in {line!r}")
        if words[3] not in devices:
            raise HeadroomError(f"margin of a device outside the set in {line!r}")
        margins[(words[3], code, temperature)] = value
    for path in devices:
        for code in CODES:
            for temperature in TEMPERATURES:
                if (path, code, temperature) not in margins:
                    raise HeadroomError(f"no margin of {path} at code {code} and {temperature} C")
    return margins


def least(margins, devices, block=None, label=None):
    """(margin, path, code, temperature) of the least margin over the set, one block or one group."""
    found = None
    for (path, code, temperature), value in margins.items():
        if block and devices[path]["block"] != block or label and devices[path]["label"] != label:
            continue
        if found is None or value < found[0]:
            found = (value, path, code, temperature)
    if found is None:
        raise HeadroomError(f"no device of the {label or block or 'set'} has a margin")
    return found


def describe(case, devices):
    value, path, code, temperature = case
    return f"{path} ({devices[path]['label']}) at code 0x{code:02X} and {temperature} C, {value:.4g} V"


def report(margins, devices):
    overall = least(margins, devices)
    lines = [f"margin_v = {overall[0]:.6g}"]
    blocks = [block for block in BLOCKS if any(entry["block"] == block for entry in devices.values())]
    for block in blocks:
        lines.append(f"margin_{block}_v = {least(margins, devices, block)[0]:.6g}")
    lines.append("least of the set: " + describe(overall, devices))
    for block in blocks:
        lines.append(f"least of {block}: " + describe(least(margins, devices, block), devices))
    labels = list(dict.fromkeys(entry["label"] for entry in devices.values()))
    for label in labels:
        lines.append(f"least of the {label}: " + describe(least(margins, devices, label=label), devices))
    return lines


# COMMAND LINE

def code_deck(template, code, header, netlist, folder):
    """The template for one code, with the node voltages at 27 C from a path in temperature at that code as
    .nodeset: each sweep of the deck starts at 27 C, and the gmin and source steps lose that point at code 0xFF
    at slow with the start-up fix's core (design-failure note on the start-up fix's operating points)."""
    lines = template.splitlines()
    if [line.strip() for line in lines].count(CODE_LOOP) != 1:
        raise HeadroomError(f"the headroom deck has no single line {CODE_LOOP!r}")
    lines = [f"foreach code {code}" if line.strip() == CODE_LOOP else line for line in lines]
    try:
        title, circuit, _ = two_pass.split_deck(template)
        found = two_pass.path_nodesets(folder, title, header, netlist, circuit, 27.0,
                                       setup=two_pass.code_setup(code))
        return "\n".join(two_pass.before_control(lines, found)) + "\n"
    except two_pass.PassError as error:
        raise HeadroomError(f"code {code}: {error}") from None


def run(folder, header, netlist_path, groups=GROUPS):
    with open(TEMPLATE) as handle:
        template = handle.read()
    with open(netlist_path) as handle:
        netlist = handle.read()
    schematics = {}
    for entry in groups:
        if entry["cell"] not in schematics:
            with open(SCHEMATIC.format(cell=entry["cell"])) as handle:
                schematics[entry["cell"]] = handle.read()
    devices = find_devices(netlist, schematics, groups)
    output = []
    for code in CODES:
        place = os.path.join(folder, f"code_{code}")
        os.makedirs(place, exist_ok=True)
        text = code_deck(template, code, header, netlist_path, place)
        result = run_deck(place, deck(text, devices, header, netlist_path))
        failure = next((found for pattern in FAILURES for found in [pattern.search(result.stdout + result.stderr)]
                        if found), None)
        if result.returncode != 0 or failure:
            reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
            raise HeadroomError(f"ngspice failed at code {code} ({reason}); see {place}/run.log")
        output.append(result.stdout)
    return report(read_margins("\n".join(output), devices), devices)


def main():
    try:
        lines = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"headroom: {missing} is not set; signoff runs this bench")
    except (HeadroomError, OSError) as error:
        sys.exit(f"headroom: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
