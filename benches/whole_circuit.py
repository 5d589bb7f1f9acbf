"""Whole-circuit benches, one ngspice process for each transient.

The logic runs in Icarus through d_cosim, and Icarus cannot go back to time zero for a second transient in
the same process.
"""

import math
import os
import re
import subprocess
import sys

import measure
import two_pass

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
TEMPERATURES = ("-20", "27", "80")
FAILURES = two_pass.FAILURES


# DECKS

def project_lines(path):
    """The lines of a project file with $ROOT set and its project includes read in."""
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        name = os.path.join(os.path.dirname(path), match[1])
        if not os.path.exists(name):
            name = os.path.join(ROOT, match[1])
        lines.extend(project_lines(name))
    return lines


COSIM_BINARY = re.compile(r'(sim_args\s*=\s*\[\s*")([^"]+)(")', re.I)


def link_cosim_binaries(lines, folder):
    """The lines with each d_cosim binary named by a link in the run's folder, where ngspice runs.

    ngspice lowercases a .model line, quoted strings too, so Icarus could not open a binary whose path has
    capitals (a checkout under /tmp/ci-clean.PdXHDx gave "Unable to open input file" and a hung run). The
    link's name is the binary's own, which must be lowercase.
    """
    def linked(match):
        target = match[2]
        name = os.path.basename(target)
        if name != name.lower():
            raise measure.MeasureError(f"d_cosim binary {name} has capitals, which ngspice would lowercase")
        link = os.path.join(folder, name)
        if not (os.path.islink(link) and os.readlink(link) == target):
            if os.path.lexists(link):
                os.remove(link)
            os.symlink(target, link)
        return match[1] + name + match[3]
    return [COSIM_BINARY.sub(linked, line) if "d_cosim" in line.lower() else line for line in lines]


def write_deck(deck, params, path, extra=()):
    """The deck with the kit's header, the netlist and params after its title line, and the extra lines
    before its .control line."""
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = link_cosim_binaries(project_lines(os.path.join(ROOT, deck)), os.path.dirname(os.path.abspath(path)))
    if extra:
        try:
            lines = two_pass.before_control(lines, extra)
        except two_pass.PassError as error:
            raise measure.MeasureError(f"{deck}: {error}") from None
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += [f".param {name}={value}" for name, value in params.items()]
    text += lines[1:]
    with open(path, "w") as out:
        out.write("\n".join(text) + "\n")


def run_ngspice(name, deck_path, folder, failures=(FAILURES,)):
    """Run one deck and return its stdout and the reason it failed, or None."""
    return run_side_by_side([(name, deck_path)], folder, failures)[0]


def run_side_by_side(runs, folder, failures=(FAILURES,)):
    """Run each (name, deck_path) in an ngspice process of its own, all at once, and wait for every one.

    Returns the stdout and the reason it failed, or None, of each run in order. The echoed results are read
    from stdout alone, because a note that ngspice prints on stderr can break into the middle of an echoed
    line. stderr goes to a file of its own and is searched for failures as stdout is.

    The runs share the folder, so each writes only its own NAME.log and NAME.err. d_cosim's Icarus writes
    no file there as long as the model gives no lib_args, whose third entry would be a VVP log.
    """
    processes = []
    try:
        for name, deck_path in runs:
            with open(os.path.join(folder, name + ".log"), "w") as log, \
                    open(os.path.join(folder, name + ".err"), "w") as errors:
                processes.append(subprocess.Popen(["ngspice", "-b", deck_path], cwd=folder,
                                                  stdout=log, stderr=errors))
        statuses = [process.wait() for process in processes]
    finally:
        # a run that could not start, or an interrupted wait, leaves no ngspice behind
        for process in processes:
            if process.poll() is None:
                process.kill()
                process.wait()

    results = []
    for (name, _), status in zip(runs, statuses):
        log_path = os.path.join(folder, name + ".log")
        errors_path = os.path.join(folder, name + ".err")
        with open(log_path) as log:
            text = log.read()
        with open(errors_path) as errors:
            errors_text = errors.read()
        results.append((text, failure_of(text, errors_text, status, log_path, errors_path, failures)))
    return results


def failure_of(text, errors_text, status, log_path, errors_path, failures):
    for path, searched in ((log_path, text), (errors_path, errors_text)):
        for pattern in failures:
            failure = pattern.search(searched)
            if failure:
                return f"{failure.group(0).strip()}; see {path}"
    if status != 0:
        return f"exit status {status}; see {log_path} and {errors_path}"
    return None


def run_deck(name, deck, params, folder):
    """Run one transient and return its stdout; any ngspice error stops the bench."""
    return run_decks([(name, deck, params)], folder)[name]


def run_decks(runs, folder):
    """Run each (name, deck, params[, extra lines]) side by side and return their stdout by name.

    Every run is waited for, and any that failed stops the bench with the reasons of all that failed.
    """
    paths = []
    for name, deck, params, *extra in runs:
        deck_path = os.path.join(folder, name + ".sp")
        write_deck(deck, params, deck_path, *extra)
        paths.append((name, deck_path))
    results = run_side_by_side(paths, folder)
    failures = [f"{name}: {failure}" for (name, _), (_, failure) in zip(paths, results) if failure]
    if failures:
        raise measure.MeasureError("; ".join(failures))
    return {name: text for (name, _), (text, _) in zip(paths, results)}


def raw_lines(text, bench, key):
    """The bench's echoed lines of one run, keyed by key instead of run."""
    return [f"{bench} {key} {line.split(None, 2)[2]}" for line in text.splitlines()
            if line.startswith(f"{bench} run ")]


def append_log(folder, lines):
    with open(os.path.join(folder, "run.log"), "a") as log:
        log.write("".join(line + "\n" for line in lines))


# CONVERT

def convert_runs(folder):
    """The three temperatures side by side, their lines logged and returned by temperature."""
    texts = run_decks([(f"convert_{temperature}", "benches/convert.sp", {"temperature": temperature})
                       for temperature in TEMPERATURES], folder)
    found = {}
    for temperature in TEMPERATURES:
        found[temperature] = raw_lines(texts[f"convert_{temperature}"], "convert", temperature)
        append_log(folder, found[temperature])
    return found


def convert(folder):
    lines = [line for found in convert_runs(folder).values() for line in found]
    return measure.convert_figures(measure.read_raw(lines, "convert"))


# AGREEMENT
# The model runs with its noise off on the transfer of a DC sweep of the same corner, and decides at the
# comparator's threshold that the trim deck's search finds at the same corner: at -20 and 80 C, and linear
# between them at 27 C, as the trim figures take it. The search starts from the trim bench's paths in
# temperature (benches/two_pass.py); then the sweep, the search and the three conversions of the transistors
# run side by side.

def threshold_nodesets(folder):

    try:
        title, circuit, _ = two_pass.split_deck("\n".join(project_lines(os.path.join(ROOT, "benches/trim.sp"))))
        return two_pass.prepare(title, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], circuit,
                                -20.0, folder, also=(80.0,))
    except two_pass.PassError as error:
        raise measure.MeasureError(f"threshold search: {error}") from None


def agreement(folder):
    import characterise

    runs = [("sweep", "benches/sweep.sp", {}), ("threshold", "benches/trim.sp", {}, threshold_nodesets(folder))]
    runs += [(f"convert_{temperature}", "benches/convert.sp", {"temperature": temperature})
             for temperature in TEMPERATURES]
    texts = run_decks(runs, folder)

    table = os.path.join(folder, "model_table.txt")
    characterise.write_table(characterise.sweep_rows(measure.read_raw(texts["sweep"].splitlines(), "sweep")),
                             table)
    searched = [line for line in texts["threshold"].splitlines() if line.startswith("trimthreshold ")]
    append_log(folder, searched)
    thresholds = measure.read_thresholds(measure.read_raw(searched, "trimthreshold"))
    binary = characterise.compile_model(folder)

    transistor_codes = {}
    model_codes = {}
    for temperature in TEMPERATURES:
        found = raw_lines(texts[f"convert_{temperature}"], "convert", temperature)
        append_log(folder, found)
        code, _ = measure.temperature_figures(measure.read_raw(found, "convert"), temperature)
        transistor_codes[float(temperature)] = code
        threshold = measure.interpolate_threshold(thresholds, float(temperature))
        codes = characterise.model_codes(binary, table, float(temperature), 2, threshold=threshold)
        append_log(folder, [f"agreement {temperature} model_threshold_lsb {threshold:.6g}"]
                   + [f"agreement {temperature} model_code {c}" for c in codes])
        if codes[0] != codes[1]:
            raise measure.MeasureError(f"the model's noiseless codes differ at {temperature} C: {codes}")
        model_codes[float(temperature)] = codes[0]
    return measure.agreement_figures(transistor_codes, model_codes)


# TESTMODE

def code_bits(prefix, code):
    return {f"{prefix}_{bit}": (code >> bit) & 1 for bit in range(8)}


def forced_pairs(folder, pairs):
    """Run each named (first, second) pair of codes side by side and return their values by name."""
    texts = run_decks([(name, "benches/testmode.sp", {**code_bits("first", first), **code_bits("second", second)})
                       for name, (first, second) in pairs.items()], folder)
    values = {}
    for name in pairs:
        found = raw_lines(texts[name], "testmode", name)
        append_log(folder, found)
        values[name] = measure.read_raw(found, "testmode")[name]
    return values


def testmode(folder, forced=None):
    if forced is not None:
        # both pairs at once, because the ideal code from the end codes needs nothing of the forced run
        append_log(folder, [f"testmode forced code {forced}"])
        runs = forced_pairs(folder, {"ends": (0x00, 0xFF), "forced": (forced, forced)})
        return measure.testmode_figures({"ends": runs["ends"], "forced": {**runs["forced"], "code": forced}})

    ends = forced_pairs(folder, {"ends": (0x00, 0xFF)})["ends"]
    ideal = measure.ideal_code(measure.port_current(ends["i_a"]), measure.port_current(ends["i_b_first"]),
                               measure.port_current(ends["i_b_second"]))
    below = min(max(math.floor(ideal) - 2, 0), 255)
    above = min(max(math.floor(ideal) + 2, 0), 255)
    steps = forced_pairs(folder, {"steps": (below, above)})["steps"]
    table = {"run": {"i_a": ends["i_a"], "i_b_low": ends["i_b_first"], "i_b_high": ends["i_b_second"],
                     "code_below": below, "code_above": above, "vlogic": steps["vlogic"],
                     "decision_below": steps["decision_first"], "decision_above": steps["decision_second"]}}
    return measure.testmode_figures(table)


# COMMAND LINE

def main(argv):
    try:
        folder = os.environ["SIGNOFF_DIR"]
        if argv[1:] == ["convert"]:
            figures = convert(folder)
        elif argv[1:] == ["agreement"]:
            figures = agreement(folder)
        elif argv[1:] == ["testmode"]:
            forced = os.environ.get("SIGNOFF_FORCED")
            figures = testmode(folder, None if forced is None else measure.parse_code(str(round(float(forced)))))
        else:
            raise measure.MeasureError("usage: whole_circuit.py convert|agreement|testmode")
    except KeyError as missing:
        sys.exit(f"whole_circuit.py: {missing} is not set; signoff runs this bench")
    except (OSError, ValueError, measure.MeasureError) as error:
        sys.exit(f"whole_circuit.py: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
