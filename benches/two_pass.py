"""A deck in two passes: a DC sweep of the temperature to the deck's own, then the deck from that point.

ngspice finds a DC point of the signal path by gmin and source stepping from zero, and for some mismatch seeds
of the core that homotopy loses the point at -20 C while a sweep of the temperature from room temperature
reaches it (design-failure note on the start-up fix's operating points). Pass 1 sweeps the deck's circuit in
20 steps from 27 C to the deck's temperature and writes every node voltage at its end; pass 2 is the deck as
written with those voltages as .nodeset, so its first operating point solves by plain Newton.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
STEPS = 20

# Where the gmin steps lose the sweep's first point, the path starts again from the next temperature.
STARTS = (27.0, 50.0, 0.0, 80.0)

# ngspice lowercases the paths of its commands, so the pass writes a bare name in its own folder.
NODES = "nodes.txt"

# The circuits for other temperatures keep the core's voltages alone, because the deck holds its own code
# and search current there, which move every node of the DAC and the comparator.
CORE = "v(xcore."

FIGURE = re.compile(r"^\s*[a-z_][a-z0-9_]*\s*=\s*\S+\s*$")
# What voids a run of ngspice, for this bench and the whole-circuit benches
FAILURES = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                      r"interrupted due to error|unable to open|failed!|no such vector|transient op", re.I | re.M)
ROWS = re.compile(r"No\. of Data Rows\s*:\s*(\d+)")
USAGE = ("usage: two_pass.py DECK TEMPERATURE|corner [trim|operating-point] [--also TEMPERATURE ...] "
         "[--codes CODE ...]")


class PassError(Exception):
    pass


# DECK

def split_deck(text):
    """(title, circuit lines, control lines) of a deck; the control lines run from .control to .endc."""
    lines = text.splitlines()
    if not lines:
        raise PassError("empty deck")
    words = [line.strip().lower() for line in lines]
    if ".control" not in words or ".endc" not in words:
        raise PassError("the deck has no .control section")
    start = words.index(".control")
    end = words.index(".endc")
    circuit = [line for line in lines[1:start] if line.strip().lower() != ".end"]
    return lines[0], circuit, lines[start:end + 1]


def before_control(lines, inserted):
    """The deck's lines with the inserted lines before its .control line."""
    words = [line.strip().lower() for line in lines]
    if ".control" not in words:
        raise PassError("the deck has no .control line")
    at = words.index(".control")
    return lines[:at] + list(inserted) + lines[at:]


def without_header_params(circuit, header):
    """The circuit lines less the deck's own .param values of names that the header sets, as signoff does
    for a deck (make trim sets trim_first and trim_second so)."""
    with open(header) as handle:
        named = {name.lower() for line in handle if line.lower().startswith(".param")
                 for name in re.findall(r"(\w+)\s*=", line[6:])}
    kept = []
    for line in circuit:
        if not line.lower().startswith(".param"):
            kept.append(line)
            continue
        pairs = [pair for pair in re.findall(r"\w+\s*=\s*\S+", line[6:])
                 if pair.split("=")[0].strip().lower() not in named]
        if pairs:
            kept.append(".param " + " ".join(pairs))
    return kept


def with_includes(title, header, netlist, body):
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body + [".end"]) + "\n"


def path_control(start, temperature, setup=()):
    """The pass-1 control section: the deck's setup lines, the sweep from start, half a step past the end so
    that ngspice's rounding keeps the last point, then every node voltage."""
    lines = [".control", "alterparam npn13g2 selft=0", "reset"] + list(setup)
    if start == temperature:
        lines += [f"option temp={temperature:g}", "op"]
    else:
        step = (temperature - start) / STEPS
        lines.append(f"dc temp {start:g} {temperature + step / 2:.6g} {step:.6g}")
    return lines + [f"wrnodev {NODES}", ".endc"]


def nodesets(path, prefix=None):
    """The .nodeset lines of a wrnodev file, all of them or those whose node starts with prefix."""
    found = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.ic\s+(v\(\S+\))\s*=\s*(\S+)", line, re.I)
            if not match:
                continue
            node, value = match[1].lower(), match[2]
            if prefix and not node.startswith(prefix):
                continue
            try:
                float(value)
            except ValueError:
                raise PassError(f"unreadable voltage in {path}: {line.strip()!r}") from None
            found.append(f".nodeset {node}={value}")
    if not found:
        raise PassError(f"no node voltage in {path}")
    return found


# PASS 1

def run_path(folder, title, header, netlist, circuit, start, temperature, setup=()):
    """Nodeset lines of one sweep from start, or the reason it failed."""
    os.makedirs(folder, exist_ok=True)
    nodes = os.path.join(folder, NODES)
    if os.path.exists(nodes):
        os.remove(nodes)
    deck = os.path.join(folder, "path.sp")
    with open(deck, "w") as handle:
        handle.write(with_includes(title, header, netlist, circuit + path_control(start, temperature, setup)))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "path.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    failure = FAILURES.search(result.stdout + result.stderr)
    if result.returncode != 0 or failure:
        return None, failure.group(0).strip() if failure else f"exit {result.returncode}"
    rows = [int(count) for count in ROWS.findall(result.stdout + result.stderr)]
    expected = 1 if start == temperature else STEPS + 1
    if start != temperature and rows != [expected]:
        return None, f"the sweep ended after {rows[-1] if rows else 0} of {expected} points"
    if not os.path.exists(nodes):
        return None, "no node voltages written"
    return nodes, None


def path_nodesets(folder, title, header, netlist, circuit, temperature, prefix=None, setup=()):
    """Nodeset lines at temperature from the first start whose sweep runs through."""
    reasons = []
    for start in STARTS:
        place = os.path.join(folder, f"path_{temperature:g}_from_{start:g}")
        nodes, reason = run_path(place, title, header, netlist, circuit, start, temperature, setup)
        if nodes:
            return nodesets(nodes, prefix)
        reasons.append(f"from {start:g} C: {reason} ({place}/path.log)")
    raise PassError(f"no path to {temperature:g} C; " + "; ".join(reasons))


def code_setup(code):
    """Control lines that set the code on the deck's sources vtrial7 to vtrial0 from its logic_v."""
    return [f"alter vtrial{bit} dc=" + ("$&logic_v" if code >> bit & 1 else "0") for bit in range(7, -1, -1)]


def prepare(title, header, netlist, circuit, temperature, folder, also=(), codes=()):
    """Nodeset lines of the deck's temperature; for each of also, writes circuit_T.cir in folder, the circuit
    with the core's voltages at T, for the deck to source. With codes, the deck gets no nodesets and
    circuit_code_N.cir holds every node's voltage at the deck's temperature and code N instead, and
    circuit_plain.cir the circuit without nodesets."""
    found = [] if codes else path_nodesets(folder, title, header, netlist, circuit, temperature)
    for other in also:
        core = path_nodesets(folder, title, header, netlist, circuit, other, CORE)
        with open(os.path.join(folder, f"circuit_{other:g}.cir"), "w") as handle:
            handle.write(with_includes(title, header, netlist, circuit + core))
    for code in codes:
        nodes = path_nodesets(os.path.join(folder, f"code_{code}"), title, header, netlist, circuit, temperature,
                              setup=code_setup(code))
        with open(os.path.join(folder, f"circuit_code_{code}.cir"), "w") as handle:
            handle.write(with_includes(title, header, netlist, circuit + nodes))
    if codes:
        with open(os.path.join(folder, "circuit_plain.cir"), "w") as handle:
            handle.write(with_includes(title, header, netlist, circuit))
    return found


# PASS 2

def run(deck_path, temperature, post=None, also=(), codes=()):
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(os.path.join(ROOT, deck_path)) as handle:
        title, circuit, control = split_deck(handle.read())
    circuit = without_header_params(circuit, header)
    found = prepare(title, header, netlist, circuit, temperature, folder, also, codes)

    # stdout and stderr go to files of their own as the run goes, because a note on stderr can break into
    # an echoed line
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(with_includes(title, header, netlist, circuit + found + control))
    log = os.path.join(folder, "run.log")
    errors = os.path.join(folder, "run.err")
    with open(log, "w") as out, open(errors, "w") as err:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out, stderr=err).returncode
    with open(log) as handle:
        text = handle.read()
    with open(errors) as handle:
        failure = FAILURES.search(text) or FAILURES.search(handle.read())
    if status != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {status}"
        raise PassError(f"ngspice failed ({reason}); see {log} and {errors}")

    figures = [line.strip() for line in text.splitlines() if FIGURE.match(line)]
    if post:
        measured = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), post, log],
                                  capture_output=True, text=True)
        if measured.returncode != 0:
            raise PassError(f"measure.py {post}: {(measured.stderr or measured.stdout).strip()}")
        figures += [line.strip() for line in measured.stdout.splitlines() if line.strip()]
    return figures


def temperature_of(word):
    if word == "corner":
        return float(os.environ["SIGNOFF_TEMP"])
    return float(word)


def options(words):
    """The positional words and the numbers after --also and after --codes."""
    positional, found, current = [], {"--also": [], "--codes": []}, None
    for word in words:
        if word in found:
            if found[word]:
                raise PassError(USAGE)
            current = word
            found[word].append(None)
        elif current is None:
            positional.append(word)
        else:
            found[current].append(float(word) if current == "--also" else int(word, 0))
    if [None] in found.values():
        raise PassError(USAGE)
    return positional, found["--also"][1:], found["--codes"][1:]


def main(argv):
    words, also, codes = options(argv[1:])
    if len(words) not in (2, 3):
        raise PassError(USAGE)
    post = words[2] if len(words) == 3 else None
    if post not in (None, "trim", "operating-point"):
        raise PassError(USAGE)
    print("\n".join(run(words[0], temperature_of(words[1]), post, also, codes)))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (PassError, KeyError, ValueError, OSError) as error:
        sys.exit(f"two_pass: {error}")
