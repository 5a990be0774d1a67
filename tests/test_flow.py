"""Flow bench report parsing."""

from pathlib import Path

import pytest

from benches import flow
from benches.spicerun import BenchError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_worst_slacks_of_a_routed_corner():
    text = read("timing_fast.log")
    assert flow.worst_slack(text, "max") == pytest.approx(1.2791)
    assert flow.worst_slack(text, "min") == pytest.approx(0.0511)
    assert flow.check_setup_issues(text) == []


def test_session_cut_short_has_no_slack():
    text = read("timing_cut_short.log")
    with pytest.raises(BenchError):
        flow.worst_slack(text, "max")
    with pytest.raises(BenchError):
        flow.check_setup_issues(text)


def test_unconstrained_outputs_are_reported():
    issues = flow.check_setup_issues(read("timing_unclean.log"))
    assert "Warning: There are 38 output ports missing set_output_delay." in issues
    assert "Warning: There are 38 unconstrained endpoints." in issues


def test_clean_route_counts_nothing():
    assert flow.route_violations(CASES / "route_clean", CASES / "route_clean") == (0, 0)


def test_listed_routing_violations_are_counted():
    assert flow.route_violations(CASES / "route_dirty", CASES / "route_dirty") == (3, 0)


def test_report_that_disagrees_with_the_router_is_an_error():
    with pytest.raises(BenchError):
        flow.route_violations(CASES / "route_mismatch", CASES / "route_mismatch")


def test_missing_route_reports_are_an_error(tmp_path):
    with pytest.raises(BenchError):
        flow.route_violations(tmp_path, tmp_path)


def test_missing_flow_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert flow.main(["--work", str(tmp_path)]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_failed_stage_fails_the_bench(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(CASES / "failing_flow"))
    assert flow.main(["--work", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "stage synth failed" in captured.err
    assert "stand-in synthesis error" in captured.err
    assert captured.out == ""
