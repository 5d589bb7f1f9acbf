import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
GDS = os.path.join(ROOT, "build", "bipolar_core.gds")
NETLIST = os.path.join(ROOT, "build", "extracted", "bipolar_core.spice")

# collector, base and emitter of each working unit
UNITS = {"Q1": ("c1", "base", "vss"), "Q2": ("c2", "base", "e2"), "Q3": ("c3", "base3", "vss")}
EXPECTED = {"Q1": 8, "Q2": 64, "Q3": 4}


def working_npn(text):
    """Count working npn13G2 instances by unit; fail on any merged or multiplied one."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    counts = {name: 0 for name in UNITS}
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "npn13g2" not in [w.lower() for w in words]:
            continue
        model = [w.lower() for w in words].index("npn13g2")
        collector, base, emitter = words[1:4]
        if collector == base == emitter:
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[model + 1:]).lower()))
        assert params.get("m", "1") in ("1", "1.0"), f"multiplied: {line}"
        assert params.get("nx", "1") in ("1", "1.0"), f"merged emitters: {line}"
        unit = [name for name, nets in UNITS.items() if nets == (collector, base, emitter)]
        assert unit, f"npn13G2 on nets that no unit has: {line}"
        counts[unit[0]] += 1
    return counts


def test_count_known_answer():
    text = "\n".join(
        ["X1 c1 base vss vss npn13g2 nx=1"] + ["X%d c2 base e2 vss npn13g2" % i for i in range(2, 10)]
        + ["X10 vss vss vss vss npn13g2 nx=1", "X11 c3 base3 vss vss", "+ npn13g2 nx=1"])
    assert working_npn(text) == {"Q1": 1, "Q2": 8, "Q3": 1}


@pytest.mark.parametrize("line", ["X1 c2 base e2 vss npn13g2 nx=1 m=8", "X1 c1 base vss vss npn13g2 nx=8",
                                  "X1 c1 base e2 vss npn13g2"])
def test_count_refuses_merged_multiplied_or_miswired(line):
    with pytest.raises(AssertionError):
        working_npn(line)


def test_extracted_core_keeps_every_unit():
    if os.path.exists(NETLIST):
        os.remove(NETLIST)
    python = os.environ.get("PYTHON_EXE", "python3")
    drawn = subprocess.run([python, "layout/bipolar_core.py", GDS], cwd=ROOT, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    extracted = subprocess.run(["signoff", "extract", "signoff/core.toml", "bipolar_core"], cwd=ROOT,
                               capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    with open(NETLIST) as netlist:
        assert working_npn(netlist.read()) == EXPECTED
