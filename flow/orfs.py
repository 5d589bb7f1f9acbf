import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_logic"
CORNERS = ("slow", "fast")
THREADS = 2
DEFAULT_FLOW_HOME = "/opt/orfs/flow"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(rf"^corner\s+(\S+)\s+(setup|hold)\s+({NUMBER})\s*$")
AREA_LINE = re.compile(rf"^core_area_um2\s+({NUMBER})\s*$")
VIOLATIONS_LINE = re.compile(r"Number of violations\s*=\s*(\S+?)\.?\s*$")


class FlowError(Exception):
    pass


# PATHS

def stage_dirs(work):
    tail = os.path.join(PLATFORM, DESIGN, "base")
    return {kind: os.path.join(work, kind, tail) for kind in ("logs", "reports", "results")}


def corner_report(work):
    return os.path.join(stage_dirs(work)["reports"], "6_corners.rpt")


def route_log(work):
    return os.path.join(stage_dirs(work)["logs"], "5_2_route.log")


# TOOLS

def flow_home():
    home = os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME
    if not os.path.isfile(os.path.join(home, "Makefile")):
        raise FlowError(f"OpenROAD-flow-scripts not found: no Makefile in FLOW_HOME={home}")
    if not os.path.isdir(os.path.join(home, "platforms", PLATFORM)):
        raise FlowError(f"FLOW_HOME={home} has no {PLATFORM} platform")
    return home


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def kit_libraries():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    folder = os.path.join(pdk, PLATFORM, "libs.ref", "sg13g2_stdcell", "lib")
    for corner, view in (("slow", "slow_1p08V_125C"), ("fast", "fast_1p32V_m40C")):
        path = os.path.join(folder, f"sg13g2_stdcell_{view}.lib")
        if not os.path.isfile(path):
            raise FlowError(f"the kit's {corner} Liberty is missing: {path}")


# RUN

def run_flow(work):
    work = os.path.abspath(work)
    log = os.path.join(work, "flow.log")
    if os.path.isdir(work) and os.listdir(work) and not os.path.isfile(log):
        raise FlowError(f"{work} holds files but no earlier run of the flow, so it is left as it is")

    home = flow_home()
    openroad = tool("openroad")
    yosys = tool("yosys")
    tool("make")
    kit_libraries()

    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    target = os.path.join(stage_dirs(work)["logs"], "6_report.log")
    command = ["make", "--no-print-directory", "--file", os.path.join(home, "Makefile"),
               f"FLOW_HOME={home}", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", f"OPENROAD_EXE={openroad}", f"YOSYS_EXE={yosys}", target]

    # A make above this one must not pass its own flags and jobs on to the flow.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["FLOW_HOME"] = home

    with open(log, "w") as stream:
        # The final report leaves a scratch file in the working folder, so the flow runs in its own.
        done = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        with open(log) as stream:
            tail = stream.readlines()[-30:]
        raise FlowError(f"the flow stopped with exit code {done.returncode}; end of {log}:\n" + "".join(tail))
    return work


# REPORTS

def read_text(path, what):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise FlowError(f"{what} cannot be read: {error}") from None


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"not a number in line: {line.strip()!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"not a finite number in line: {line.strip()!r}")
    return value


def corner_figures(text):
    """Worst setup and hold slack over the corners, and the core area, from the final corner report."""
    slacks = {}
    area = None
    for line in text.splitlines():
        if not line.strip():
            continue
        found = CORNER_LINE.match(line.strip())
        if found:
            corner, check, value = found.groups()
            if (corner, check) in slacks:
                raise FlowError(f"{check} slack at {corner} is reported twice")
            slacks[corner, check] = number(value, line)
            continue
        found = AREA_LINE.match(line.strip())
        if found:
            if area is not None:
                raise FlowError("the core area is reported twice")
            area = number(found.group(1), line)
            continue
        raise FlowError(f"garbled line in the corner report: {line.strip()!r}")

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at the {corner} corner")
    extra = sorted({corner for corner, _ in slacks} - set(CORNERS))
    if extra:
        raise FlowError(f"unexpected corners in the report: {', '.join(extra)}")
    if area is None:
        raise FlowError("no core area in the corner report")
    if area <= 0:
        raise FlowError(f"core area {area:g} um2 is not positive")

    return {
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
        "logic_area_um2": area,
    }


def route_violations(text):
    """Violations left by the last iteration of the detailed router."""
    if "Complete detail routing" not in text:
        raise FlowError("the detailed route log does not show a completed routing")
    counts = []
    for line in text.splitlines():
        found = VIOLATIONS_LINE.search(line)
        if found:
            value = found.group(1)
            if not value.isdigit():
                raise FlowError(f"not a count in line: {line.strip()!r}")
            counts.append(int(value))
    if not counts:
        raise FlowError("no violation count in the detailed route log")
    return counts[-1]


def figures(work):
    values = corner_figures(read_text(corner_report(work), "the final corner report"))
    values["route_violations"] = route_violations(read_text(route_log(work), "the detailed route log"))
    return values


def print_figures(values):
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "logic_area_um2"):
        value = values[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


# MAIN

def main():
    parser = argparse.ArgumentParser(description="OpenROAD-flow-scripts on sar_logic at the slow and fast corners")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("run", help="run the flow into a folder").add_argument("folder")
    commands.add_parser("figures", help="print the figures of a finished run").add_argument("folder")
    commands.add_parser("bench", help="run the flow in $SIGNOFF_DIR and print the figures")
    arguments = parser.parse_args()

    try:
        if arguments.command == "run":
            work = run_flow(arguments.folder)
            print_figures(figures(work))
        elif arguments.command == "figures":
            print_figures(figures(arguments.folder))
        else:
            signoff_dir = os.environ.get("SIGNOFF_DIR")
            if not signoff_dir:
                raise FlowError("SIGNOFF_DIR is not set")
            work = run_flow(os.path.join(signoff_dir, "orfs"))
            print_figures(figures(work))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
