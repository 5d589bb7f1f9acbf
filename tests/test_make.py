import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", "-C", ROOT, *arguments], capture_output=True, text=True)


@pytest.mark.parametrize("arguments,message", [
    (("testmode", "CODE=0x1FF"), "outside the 8-bit range"),
    (("testmode", "CODE=eighty"), "not a number"),
    (("trim", "T1=30", "T2=30"), "needs two temperatures"),
    (("trim", "T1=0", "T2=61"), "not on the trim sweep"),
    (("mc", "SEEDS=0"), "at least 1"),
    (("mc", "SEEDS=many"), "at least 1"),
    (("noise", "N=0"), "at least 1"),
    (("noise", "N=thirty"), "at least 1"),
])
def test_bad_arguments_stop_with_a_message(arguments, message):
    result = make(*arguments)
    assert result.returncode != 0
    assert message in result.stderr


# USER TARGETS
# A stand-in for signoff leaves a run.log from tests/cases where signoff sim would, chatters, and exits with
# the given status.

def stand_in(tmp_path, case, status=0):
    tool = tmp_path / "signoff"
    tool.write_text(f"""#!{sys.executable}
import os, shutil, sys
bench = sys.argv[3]
folder = os.path.join(sys.argv[sys.argv.index("--out") + 1], "spec", bench, "tt")
os.makedirs(folder)
if {case!r}:
    shutil.copy(os.path.join({CASES!r}, {case!r}), os.path.join(folder, "run.log"))
print("stand-in signoff sim of", bench)
sys.exit({status})
""")
    tool.chmod(0o755)
    return f"SIGNOFF={tool}"


def test_trim_prints_the_table_and_keeps_the_log(tmp_path):
    result = make("trim", "T1=0", "T2=60", stand_in(tmp_path, "trim_tt_run.log"))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "two-point trim at 0 and 60 C, quantization excluded"
    assert lines[2].split()[:3] == ["-20", "C", "25"]
    assert lines[-1] == "worst residual error +0.10 C at 80 C"
    assert "stand-in" not in result.stdout + result.stderr
    with open(os.path.join(ROOT, "build", "trim.log")) as log:
        assert "stand-in signoff sim of trim" in log.read()


@pytest.mark.parametrize("case,status", [("trim_tt_run.log", 1), ("", 0)])
def test_trim_that_fails_prints_the_log(tmp_path, case, status):
    result = make("trim", stand_in(tmp_path, case, status))
    assert result.returncode != 0
    assert "stand-in signoff sim of trim" in result.stderr
    assert "worst residual" not in result.stdout


def test_testmode_prints_the_report(tmp_path):
    # signoff exits 1 on a forced run, whose decision step it cannot find
    result = make("testmode", "CODE=0x80", stand_in(tmp_path, "testmode_forced_run.log", status=1))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split()[:3] for line in lines] == [["forced", "code", "0x80"], ["decision", "0", "(I_PTAT"],
                                                    ["ideal", "code", "119.05"]]
    assert "not measured" not in result.stdout


def test_testmode_without_a_decision_fails(tmp_path):
    result = make("testmode", "CODE=0x80", stand_in(tmp_path, "", status=1))
    assert result.returncode != 0
    assert "stand-in signoff sim of testmode" in result.stderr
    assert "ideal code" not in result.stdout
