import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "report.py")

specification = importlib.util.spec_from_file_location("flow_report", SCRIPT)
flow_report = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow_report)

REPORTS = f"reports/ihp-sg13g2/{flow_report.DESIGN}/base"
LOGS = f"logs/ihp-sg13g2/{flow_report.DESIGN}/base"


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as file:
        return file.read()


def work_tree(root, corners, metrics, drc="flow_drc_clean.rpt", route="flow_route_clean.log"):
    """A flow's WORK_HOME holding the four files that the script reads, any of them left out as None."""
    reports = root / REPORTS
    logs = root / LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((corners, reports / "6_finish_corners.rpt"), (metrics, logs / "6_report.json"),
                         (drc, reports / "5_route_drc.rpt"), (route, logs / "5_2_route.log")):
        if name is not None:
            shutil.copy(case(name), target)
    return root


def run(work):
    return subprocess.run([sys.executable, SCRIPT, str(work)], capture_output=True, text=True)


def printed(output):
    return dict(line.split(" = ") for line in output.splitlines())


def test_known_corner_report():
    slack = flow_report.parse_corner_report(read("flow_corners_known.rpt"))
    assert slack == {
        ("setup", "slow"): 49.717,
        ("hold", "slow"): 0.380,
        ("setup", "fast"): 49.886,
        ("hold", "fast"): 0.128,
    }


def test_known_figures(tmp_path):
    result = run(work_tree(tmp_path, "flow_corners_known.rpt", "flow_metrics_known.json"))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {
        "setup_slack_slow_ns": "49.717",
        "setup_slack_fast_ns": "49.886",
        "setup_slack_ns": "49.717",
        "hold_slack_slow_ns": "0.380",
        "hold_slack_fast_ns": "0.128",
        "hold_slack_ns": "0.128",
        "route_violations": "0",
    }


@pytest.mark.parametrize("corners, metrics, worse", [
    ("flow_corners_slow_worse.rpt", "flow_metrics_slow_worse.json", "slow"),
    ("flow_corners_fast_worse.rpt", "flow_metrics_fast_worse.json", "fast"),
])
def test_worse_corner_in_both_orders(tmp_path, corners, metrics, worse):
    figures = flow_report.figures(work_tree(tmp_path, corners, metrics))
    better = "fast" if worse == "slow" else "slow"
    assert figures["setup_slack_ns"] == 12.5
    assert figures["hold_slack_ns"] == 0.21
    assert figures[f"setup_slack_{worse}_ns"] == 12.5
    assert figures[f"setup_slack_{better}_ns"] == 30.25
    assert figures[f"hold_slack_{worse}_ns"] == 0.21
    assert figures[f"hold_slack_{better}_ns"] == 0.44


def test_negative_slack_stays_negative(tmp_path):
    figures = flow_report.figures(work_tree(tmp_path, "flow_corners_negative.rpt", "flow_metrics_negative.json"))
    assert figures["setup_slack_ns"] == -2.34
    assert figures["setup_slack_slow_ns"] == -2.34
    assert figures["hold_slack_ns"] == -0.045
    assert figures["hold_slack_fast_ns"] == -0.045


def test_drc_records_counted():
    assert flow_report.count_drc_records(read("flow_drc_two.rpt")) == 2
    assert flow_report.count_drc_records(read("flow_drc_clean.rpt")) == 0


def test_router_count_is_the_last():
    assert flow_report.router_count(read("flow_route_two.log")) == 2
    assert flow_report.router_count(read("flow_route_clean.log")) == 0


def test_violations_printed(tmp_path):
    result = run(work_tree(tmp_path, "flow_corners_known.rpt", "flow_metrics_known.json",
                           drc="flow_drc_two.rpt", route="flow_route_two.log"))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["route_violations"] == "2"


@pytest.mark.parametrize("files", [
    {"corners": None},
    {"metrics": None},
    {"drc": None},
    {"route": None},
])
def test_missing_file_fails(tmp_path, files):
    arguments = {"corners": "flow_corners_known.rpt", "metrics": "flow_metrics_known.json"}
    arguments.update(files)
    result = run(work_tree(tmp_path, **arguments))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing report" in result.stderr


@pytest.mark.parametrize("files, message", [
    ({"corners": "flow_corners_garbled.rpt"}, "unparsed line"),
    ({"corners": "flow_corners_no_fast_hold.rpt"}, "no hold section for the fast corner"),
    ({"drc": "flow_drc_garbled.rpt"}, "without its sources"),
    ({"route": "flow_route_no_count.log"}, "no violation count"),
    ({"drc": "flow_drc_two.rpt"}, "2 violations in the DRC report, 0 in the router's log"),
    ({"metrics": "flow_metrics_negative.json"}, "in the metrics"),
])
def test_garbled_or_disagreeing_input_fails(tmp_path, files, message):
    arguments = {"corners": "flow_corners_known.rpt", "metrics": "flow_metrics_known.json"}
    arguments.update(files)
    result = run(work_tree(tmp_path, **arguments))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_no_work_folder_fails(tmp_path):
    result = run(tmp_path / "absent")
    assert result.returncode != 0
    assert result.stdout == ""
