import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ROUTE DRC
def test_route_drc_counts_violations():
    assert flow.parse_route_drc(case("route_drc_three.rpt")) == 3


def test_clean_route_leaves_empty_report():
    assert flow.parse_route_drc("") == 0


def test_truncated_route_drc_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_drc(case("route_drc_truncated.rpt"))


def test_route_drc_with_foreign_line_fails():
    text = case("route_drc_three.rpt").replace("\tsrcs: net:_031_", "[ERROR DRT-0001] aborted")
    with pytest.raises(flow.FlowError):
        flow.parse_route_drc(text)


# CORNER SLACK
def test_worst_slack_slow_corner_first():
    slacks = flow.parse_corner_slack(case("corner_slack_slow_first.rpt"))
    assert slacks[("slow", "setup")] == pytest.approx(3.9490)
    assert flow.worst_slack(slacks, "setup") == pytest.approx(3.9490)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(0.1660)


def test_worst_slack_fast_corner_first():
    slacks = flow.parse_corner_slack(case("corner_slack_fast_first.rpt"))
    assert flow.worst_slack(slacks, "setup") == pytest.approx(-0.1250)
    assert flow.worst_slack(slacks, "hold") == pytest.approx(-0.0320)


@pytest.mark.parametrize("name", ["corner_slack_garbled.rpt", "corner_slack_no_paths.rpt"])
def test_unreadable_corner_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_corner_slack(case(name))


def test_missing_corner_fails():
    text = case("corner_slack_slow_first.rpt").split("corner fast setup")[0]
    slacks = flow.parse_corner_slack(text)
    with pytest.raises(flow.FlowError):
        flow.worst_slack(slacks, "setup")


# WHOLE RUN FOLDER
def run_folder(tmp_path, drc="route_drc_three.rpt", drc_errors=3, setup=3.94901, hold=0.165996):
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(os.path.join(CASES, drc), reports / "5_route_drc.rpt")
    shutil.copy(os.path.join(CASES, "corner_slack_slow_first.rpt"), reports / "6_corner_slack.rpt")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_errors}))
    (logs / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": setup,
                                                    "finish__timing__hold__ws": hold}))
    return tmp_path, reports, logs


def test_figures_of_run_folder(tmp_path):
    work, _, _ = run_folder(tmp_path)
    figures = flow.flow_figures(str(work))
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(3.9490)
    assert figures["hold_slack_ns"] == pytest.approx(0.1660)


def test_missing_corner_report_fails(tmp_path):
    work, reports, _ = run_folder(tmp_path)
    (reports / "6_corner_slack.rpt").unlink()
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(work))


def test_missing_route_metrics_fail(tmp_path):
    work, _, logs = run_folder(tmp_path)
    (logs / "5_2_route.json").write_text("{}")
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(work))


def test_drc_report_disagreeing_with_metrics_fails(tmp_path):
    work, _, _ = run_folder(tmp_path, drc_errors=0)
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(work))


def test_slack_disagreeing_with_metrics_fails(tmp_path):
    work, _, _ = run_folder(tmp_path, hold=0.4962)
    with pytest.raises(flow.FlowError):
        flow.flow_figures(str(work))


# FLOW RUN
def fake_flow(tmp_path, monkeypatch, recipe):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(f"finish:\n\t{recipe}\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    return str(tmp_path / "work")


def test_failed_flow_step_fails(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch, "exit 3")
    with pytest.raises(flow.FlowError, match="status"):
        flow.run_flow(work, cores=1, minutes=1)


def test_flow_time_out_fails(tmp_path, monkeypatch):
    work = fake_flow(tmp_path, monkeypatch, "sleep 30")
    with pytest.raises(flow.FlowError, match="within"):
        flow.run_flow(work, cores=1, minutes=0.02)


def test_command_fails_without_reports(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["flow.py", "--reports-only", "--work", str(tmp_path)])
    assert flow.main() == 1
