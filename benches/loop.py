import os
import re
import subprocess
import sys

import two_pass

TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "loop.sp")
MARKER = "* FOLLOWERS OFF"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# core instance in the deck: gate net and the two ends of its follower
FOLLOWERS = {"xptat": ("d1", {"pg3", "base"}), "xctat": ("d3", {"pg4", "base3"})}


class DeckError(Exception):
    pass


def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, with continuation lines joined and end-of-line comments dropped."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and lines:
            lines[-1] += [word for word in " ".join(words)[1:].split()]
        else:
            lines.append(words)
    return lines


def followers(text, gate, ends, cell="bipolar_core"):
    """Names of every NMOS finger in the cell with this gate and these two ends, in either order."""
    names = []
    for words in subcircuit_lines(text, cell):
        if len(words) < 6 or words[5].lower() != "sg13_hv_nmos":
            continue
        drain, net, source = words[1:4]
        if net == gate and {drain, source} == ends:
            names.append(words[0].lower())
    if not names:
        raise DeckError(f"no follower with gate {gate} between {' and '.join(sorted(ends))} in {cell}")
    return names


def splice(template, marker, inserted, header, netlist, error=DeckError, bench="loop"):
    """The deck with the kit's header and the netlist after its title line and the lines inserted after marker."""
    lines = template.splitlines()
    if marker not in lines:
        raise error(f"the {bench} deck has no line {marker!r}")
    at = lines.index(marker)
    body = lines[1:at + 1] + inserted + lines[at + 1:]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(folder, text):
    """ngspice on the deck written to folder/run.sp, its output kept in folder/run.log."""
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result


def follower_alters(text):
    alters = []
    for instance, (gate, ends) in FOLLOWERS.items():
        for name in followers(text, gate, ends):
            alters.append(f"alter @n.{instance}.{name}.nsg13_hv_nmos[mult]=1e-9")
    return alters


def deck(template, text, header, netlist, nodesets=()):
    """The deck with the followers off and the nodesets before its .control line."""
    lines = template.splitlines()
    if nodesets:
        try:
            lines = two_pass.before_control(lines, nodesets)
        except two_pass.PassError as error:
            raise DeckError(f"the loop deck: {error}") from None
    return splice("\n".join(lines), MARKER, follower_alters(text), header, netlist)


def path_nodesets(folder, template, text, header, netlist, temperature):
    """Node voltages at the deck's temperature from a sweep of the same circuit, followers off, from 27 C."""
    try:
        title, circuit, _ = two_pass.split_deck(template)
        return two_pass.path_nodesets(folder, title, header, netlist, circuit, temperature,
                                      setup=follower_alters(text))
    except two_pass.PassError as error:
        raise DeckError(str(error)) from None


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(TEMPLATE) as handle:
        template = handle.read()
    with open(netlist) as handle:
        text = handle.read()
    # With the core at twice the collector current (design-failure note on the start-up fix's operating points),
    # gmin and source stepping from zero and the transient fallback after them found no operating point of the
    # two cores at slow, where a sweep of the temperature from 27 C did.
    found = path_nodesets(folder, template, text, header, netlist, float(os.environ["SIGNOFF_TEMP"]))
    run = run_deck(folder, deck(template, text, header, netlist, found))
    figures = [line.strip() for line in run.stdout.splitlines() if FIGURE.match(line)]
    if run.returncode != 0 or not any(line.startswith("phase_margin_deg") for line in figures):
        raise DeckError(f"ngspice gave no phase margin (exit {run.returncode}); see {folder}/run.log")
    if "transient op started" in (run.stdout + run.stderr).lower():
        raise DeckError(f"the operating point came from the transient fallback, not a DC solution; see {folder}/run.log")
    print("\n".join(figures))


if __name__ == "__main__":
    try:
        main()
    except (DeckError, KeyError, OSError) as error:
        sys.exit(f"loop: {error}")
