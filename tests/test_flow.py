import sys
from pathlib import Path

import pytest

from krespike import flow
from krespike.flow import FlowError, read_libraries, read_slack, read_violations

CASES = Path(__file__).parent / "cases" / "flow"


# ROUTING METRICS

def test_violations_from_route_metrics():
    assert read_violations(CASES / "route_clean.json") == 0


def test_missing_metrics_file_is_named(tmp_path):
    with pytest.raises(FlowError, match="5_2_route.json: metrics file is missing"):
        read_violations(tmp_path / "5_2_route.json")


@pytest.mark.parametrize("name, message", [
    ("route_cut.json", "not readable as JSON"),
    ("route_text_count.json", "is not a number"),
    ("route_no_count.json", "no metric detailedroute__route__drc_errors"),
])
def test_garbled_metrics_fail(name, message):
    with pytest.raises(FlowError, match=f"{name}: .*{message}"):
        read_violations(CASES / name)


# SLACK

def test_slack_from_opensta_log():
    assert read_slack((CASES / "slack_slow.log").read_text(), "slack_slow.log") == (124.6323, 0.3518)


@pytest.mark.parametrize("name, message", [
    ("slack_garbled.log", "hold_slack_ns is not a number"),
    ("slack_no_hold.log", "no hold_slack_ns"),
    ("slack_unconstrained.log", "no constrained path"),
])
def test_bad_slack_log_fails(name, message):
    with pytest.raises(FlowError, match=message):
        read_slack((CASES / name).read_text(), name)


def test_slack_printed_twice_fails():
    text = (CASES / "slack_slow.log").read_text() + "hold_slack_ns = -1.0\n"
    with pytest.raises(FlowError, match="hold_slack_ns is printed twice"):
        read_slack(text, "twice.log")


# LIBERTY FILES

def test_libraries_from_the_flow(tmp_path):
    slow, fast = tmp_path / "slow.lib", tmp_path / "fast.lib"
    slow.write_text("library (slow) {}\n")
    fast.write_text("library (fast) {}\n")
    text = f"SLOW_LIB_FILES: {slow} \nFAST_LIB_FILES: {fast} \n"
    assert read_libraries(text, "libraries.log") == {"slow": [str(slow)], "fast": [str(fast)]}


def test_missing_liberty_file_fails(tmp_path):
    text = f"SLOW_LIB_FILES: {tmp_path / 'slow.lib'}\nFAST_LIB_FILES: \n"
    with pytest.raises(FlowError, match="slow.lib, which is missing"):
        read_libraries(text, "libraries.log")


# RUNS

def test_time_out_stops_the_command(tmp_path):
    command = [sys.executable, "-c", "import time; time.sleep(60)"]
    with pytest.raises(FlowError, match="timed out"):
        flow.run(command, tmp_path / "sleep.log", 0.02)


def test_no_flow_prints_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "FLOW_HOME" in captured.err


def test_run_folder_inside_the_flow_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "outside FLOW_HOME" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()
