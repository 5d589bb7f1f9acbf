import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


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
