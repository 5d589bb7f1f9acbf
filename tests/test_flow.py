import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import orfs  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def finished_run(folder, corners="flow_corners.rpt", route="flow_route.log"):
    """A run folder laid out as the flow leaves it, holding only the two reports that are read."""
    for path, name in ((orfs.corner_report(folder), corners), (orfs.route_log(folder), route)):
        if name:
            os.makedirs(os.path.dirname(path), exist_ok=True)
            shutil.copy(os.path.join(CASES, name), path)
    return folder


# CORNER REPORT

def test_known_report_gives_the_worst_of_each_check():
    figures = orfs.corner_figures(case("flow_corners.rpt"))
    # slow is worse for setup, fast for hold
    assert figures["setup_slack_ns"] == pytest.approx(57.231)
    assert figures["hold_slack_ns"] == pytest.approx(0.1695)
    assert figures["logic_area_um2"] == pytest.approx(5239.99)


def test_fast_worse_for_setup_and_slow_worse_for_hold():
    figures = orfs.corner_figures(case("flow_corners_fast_worse.rpt"))
    assert figures["setup_slack_ns"] == pytest.approx(58.75)
    assert figures["hold_slack_ns"] == pytest.approx(0.082)


def test_negative_slack_is_kept():
    text = case("flow_corners.rpt").replace("corner fast hold 0.1695", "corner fast hold -0.0300")
    assert orfs.corner_figures(text)["hold_slack_ns"] == pytest.approx(-0.03)


@pytest.mark.parametrize("name,message", [
    ("flow_corners_garbled.rpt", "garbled line"),
    ("flow_corners_no_fast.rpt", "no setup slack at the fast corner"),
])
def test_bad_corner_report_fails(name, message):
    with pytest.raises(orfs.FlowError, match=message):
        orfs.corner_figures(case(name))


def test_report_without_area_fails():
    text = "\n".join(line for line in case("flow_corners.rpt").splitlines() if not line.startswith("core_area"))
    with pytest.raises(orfs.FlowError, match="no core area"):
        orfs.corner_figures(text)


def test_empty_report_fails():
    with pytest.raises(orfs.FlowError):
        orfs.corner_figures("")


# ROUTE LOG

def test_last_iteration_gives_the_violations():
    assert orfs.route_violations(case("flow_route.log")) == 3


def test_route_that_did_not_complete_fails():
    with pytest.raises(orfs.FlowError, match="completed routing"):
        orfs.route_violations(case("flow_route_stopped.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(orfs.FlowError, match="no violation count"):
        orfs.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# RUN FOLDER

def test_figures_of_a_finished_run(tmp_path):
    figures = orfs.figures(finished_run(str(tmp_path)))
    assert figures == {"setup_slack_ns": pytest.approx(57.231), "hold_slack_ns": pytest.approx(0.1695),
                       "logic_area_um2": pytest.approx(5239.99), "route_violations": 3}


@pytest.mark.parametrize("missing", ["corners", "route"])
def test_missing_report_fails(tmp_path, missing):
    folder = finished_run(str(tmp_path), **{missing: None})
    with pytest.raises(orfs.FlowError, match="cannot be read"):
        orfs.figures(folder)


def test_command_prints_figures_and_fails_with_a_reason(tmp_path):
    script = os.path.join(ROOT, "flow", "orfs.py")
    good = subprocess.run([sys.executable, script, "figures", finished_run(str(tmp_path / "good"))],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.splitlines() == ["setup_slack_ns = 57.2310", "hold_slack_ns = 0.1695",
                                        "route_violations = 3", "logic_area_um2 = 5239.9900"]

    empty = subprocess.run([sys.executable, script, "figures", str(tmp_path / "empty")],
                           capture_output=True, text=True)
    assert empty.returncode != 0
    assert empty.stdout == ""
    assert "cannot be read" in empty.stderr


def test_missing_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(orfs.FlowError, match="OpenROAD-flow-scripts not found"):
        orfs.flow_home()


def test_run_leaves_a_foreign_folder_alone(tmp_path):
    (tmp_path / "notes.txt").write_text("kept\n")
    with pytest.raises(orfs.FlowError, match="left as it is"):
        orfs.run_flow(str(tmp_path))
    assert (tmp_path / "notes.txt").read_text() == "kept\n"
