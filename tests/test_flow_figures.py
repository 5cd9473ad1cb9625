import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


# slacks

def test_slacks_keep_their_check_and_corner():
    slacks = flow_run.read_slacks((CASES / "flow_sta_log.txt").read_text())
    assert slacks == {
        ("setup", "slow"): pytest.approx(-0.25),
        ("hold", "slow"): pytest.approx(0.3577),
        ("setup", "fast"): pytest.approx(4.8545),
        ("hold", "fast"): pytest.approx(0.1206),
    }


def test_garbled_slack_line_fails():
    with pytest.raises(FlowError, match="unreadable slack line"):
        flow_run.read_slacks((CASES / "flow_sta_log_garbled.txt").read_text())


def test_missing_corner_fails():
    text = "slack setup slow 1.0\nslack hold slow 0.2\nslack setup fast 2.0\n"
    with pytest.raises(FlowError, match="hold at fast"):
        flow_run.read_slacks(text)


def test_untimed_check_fails():
    text = "slack setup slow 1.0\nslack hold slow 1e+30\nslack setup fast 2.0\nslack hold fast 0.1\n"
    with pytest.raises(FlowError, match="no hold path"):
        flow_run.read_slacks(text)


def test_repeated_slack_fails():
    text = "slack setup slow 1.0\nslack setup slow 2.0\n"
    with pytest.raises(FlowError, match="twice"):
        flow_run.read_slacks(text)


# antennas

def test_antenna_count():
    assert flow_run.read_antennas((CASES / "flow_sta_log.txt").read_text()) == 2


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError, match="one antenna count"):
        flow_run.read_antennas("slack setup slow 1.0\n")


def test_garbled_antenna_count_fails():
    with pytest.raises(FlowError, match="unreadable antenna line"):
        flow_run.read_antennas("antenna two\n")


# routing report

def test_route_violations_counted():
    assert flow_run.count_route_violations((CASES / "flow_route_drc.rpt").read_text()) == 3


def test_clean_route_report_is_empty():
    assert flow_run.count_route_violations("") == 0


def test_truncated_route_report_fails():
    with pytest.raises(FlowError, match="2 violations but 1 boxes"):
        flow_run.count_route_violations((CASES / "flow_route_drc_garbled.rpt").read_text())


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing report"):
        flow_run.read_report(tmp_path / "5_route_drc.rpt")


def test_unconstrained_paths_fail():
    flow_run.check_constraints("\n")
    with pytest.raises(FlowError, match="rst_n"):
        flow_run.check_constraints("Warning: There is 1 input port missing set_input_delay.\n  rst_n\n")


# whole bench with a stand-in flow

def stand_in_flow(folder, recipe):
    (folder / "Makefile").write_text(f"all:\n\t{recipe}\nrun:\n\t@printf 'slack setup slow 1.0\\n'\n")
    return folder


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(stand_in_flow(tmp_path, "false")))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_run.main(["run.py", str(tmp_path / "out")]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "failed" in captured.err


def test_flow_without_reports_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(stand_in_flow(tmp_path, "true")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert flow_run.main(["run.py"]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "missing report" in captured.err
