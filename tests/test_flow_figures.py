import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_figures"
SCRIPT = ROOT / "scripts" / "flow_figures.py"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_figures  # noqa: E402

SLACKS = {
    ("setup", "slow"): 48.7476,
    ("setup", "fast"): 49.4803,
    ("hold", "slow"): 0.6331,
    ("hold", "fast"): 0.2012,
}


def lay_out(folder, swapped=False, violations=0):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    for check in ("setup", "hold"):
        for corner, other in (("slow", "fast"), ("fast", "slow")):
            source = other if swapped else corner
            shutil.copy(CASES / f"{check}_{source}.rpt", reports / f"7_{check}_{corner}.rpt")
    if violations:
        shutil.copy(CASES / "route_drc.rpt", reports / "5_route_drc.rpt")
        shutil.copy(CASES / "route_metrics.json", logs / "5_2_route.json")
    else:
        (reports / "5_route_drc.rpt").write_text("")
        (logs / "5_2_route.json").write_text(json.dumps({flow_figures.ROUTE_ERRORS: 0}))
    return reports, logs


def run(reports, logs):
    return subprocess.run([sys.executable, str(SCRIPT), str(reports), str(logs)],
                          capture_output=True, text=True)


def printed(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


# known answers

@pytest.mark.parametrize("check, corner", list(SLACKS))
def test_each_report_gives_its_worst_path(check, corner):
    path = CASES / f"{check}_{corner}.rpt"
    assert flow_figures.worst_slack(path, flow_figures.CHECKS[check]) == SLACKS[check, corner]


def test_violated_slack_keeps_its_sign():
    assert flow_figures.worst_slack(CASES / "setup_violated.rpt", "max") == -1.0254


def test_worst_of_slow_setup_and_fast_hold(tmp_path):
    result = run(*lay_out(tmp_path))
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["setup_slack_ns"] == 48.7476
    assert values["hold_slack_ns"] == 0.2012
    assert values["violations"] == 0
    assert values["setup_slack_fast_ns"] == 49.4803
    assert values["hold_slack_slow_ns"] == 0.6331


def test_worst_with_corners_swapped(tmp_path):
    values = flow_figures.figures(*lay_out(tmp_path, swapped=True))
    assert values["setup_slack_ns"] == 48.7476
    assert values["hold_slack_ns"] == 0.2012
    assert values["setup_slack_fast_ns"] == 48.7476
    assert values["hold_slack_slow_ns"] == 0.2012


def test_violation_in_one_corner_wins(tmp_path):
    reports, logs = lay_out(tmp_path)
    shutil.copy(CASES / "setup_violated.rpt", reports / "7_setup_fast.rpt")
    assert flow_figures.figures(reports, logs)["setup_slack_ns"] == -1.0254


def test_router_violations_are_counted(tmp_path):
    assert flow_figures.figures(*lay_out(tmp_path, violations=2))["violations"] == 2


# missing or garbled reports

def garble(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


@pytest.mark.parametrize("name", ["7_setup_slow.rpt", "7_hold_fast.rpt", "5_route_drc.rpt"])
def test_missing_report_fails(tmp_path, name):
    reports, logs = lay_out(tmp_path)
    (reports / name).unlink()
    result = run(reports, logs)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_metrics_fail(tmp_path):
    reports, logs = lay_out(tmp_path)
    (logs / "5_2_route.json").unlink()
    assert run(reports, logs).returncode != 0


@pytest.mark.parametrize("old, new", [
    ("48.7476   slack (MET)", "48.74x6   slack (MET)"),
    ("48.7476   slack (MET)", "-48.7476   slack (MET)"),
    ("48.7476   slack (MET)", "48.7476   slack (VIOLATED)"),
    (" time 1ns", " time 1ps"),
    (" time 1ns", ""),
    ("Path Type: max", "Path Type: min"),
    ("448.4554   slack (MET)", ""),
])
def test_garbled_timing_report_fails(tmp_path, old, new):
    reports, logs = lay_out(tmp_path)
    garble(reports / "7_setup_slow.rpt", old, new)
    assert run(reports, logs).returncode != 0


def test_report_without_paths_fails(tmp_path):
    reports, logs = lay_out(tmp_path)
    (reports / "7_hold_slow.rpt").write_text(" time 1ns\nNo paths found.\n")
    assert run(reports, logs).returncode != 0


@pytest.mark.parametrize("kept", [0.3, 0.8])
def test_truncated_report_fails(tmp_path, kept):
    reports, logs = lay_out(tmp_path)
    text = (reports / "7_hold_fast.rpt").read_text()
    (reports / "7_hold_fast.rpt").write_text(text[:round(len(text) * kept)])
    assert run(reports, logs).returncode != 0


@pytest.mark.parametrize("metrics", [
    "{",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({flow_figures.ROUTE_ERRORS: "0"}),
    json.dumps({flow_figures.ROUTE_ERRORS: -1}),
    json.dumps({flow_figures.ROUTE_ERRORS: 1}),
])
def test_garbled_route_metrics_fail(tmp_path, metrics):
    reports, logs = lay_out(tmp_path)
    (logs / "5_2_route.json").write_text(metrics)
    assert run(reports, logs).returncode != 0


def test_drc_report_that_disagrees_fails(tmp_path):
    reports, logs = lay_out(tmp_path, violations=2)
    garble(reports / "5_route_drc.rpt", "violation type: Metal Spacing", "Metal Spacing")
    assert run(reports, logs).returncode != 0
