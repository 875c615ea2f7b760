import shutil
from pathlib import Path

import pytest

from benches.logic_flow import STAGE, ReportError, corner_slacks, figures, main, read_report, route_violations

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_slow_report_gives_the_worst_of_its_path_groups():
    # setup: asynchronous 55.011 before clk 31.997; hold: asynchronous 0.559 before clk 0.638
    assert corner_slacks(case("logic_flow_timing_slow.rpt"), "slow") == (31.997, 0.559)


def test_negative_slack_is_read_as_negative():
    # setup: clk -1.450 before asynchronous 56.597; hold: asynchronous 0.289 before clk -0.043
    assert corner_slacks(case("logic_flow_timing_violated.rpt"), "fast") == (-1.450, -0.043)


def test_report_of_the_other_corner_fails():
    with pytest.raises(ReportError, match="corner"):
        corner_slacks(case("logic_flow_timing_slow.rpt"), "fast")


def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="unreadable setup slack"):
        corner_slacks(case("logic_flow_timing_garbled.rpt"), "slow")


def test_truncated_report_fails():
    text = case("logic_flow_timing_slow.rpt")
    with pytest.raises(ReportError, match="sections"):
        corner_slacks(text.replace("== end\n", ""), "slow")
    with pytest.raises(ReportError, match="sections"):
        corner_slacks(text[:text.index("== hold")], "slow")


def test_group_without_slack_fails():
    text = case("logic_flow_timing_slow.rpt").replace("           31.997   slack (MET)\n", "")
    with pytest.raises(ReportError, match="path groups"):
        corner_slacks(text, "slow")


def test_hold_section_without_paths_fails():
    text = case("logic_flow_timing_slow.rpt")
    empty = text[:text.index("== hold")] + "== hold\nNo paths found.\n== checks\n== end\n"
    with pytest.raises(ReportError, match="no hold path"):
        corner_slacks(empty, "slow")


def test_violation_below_the_last_digit_fails():
    text = case("logic_flow_timing_slow.rpt").replace("0.559   slack (MET)", "-0.000   slack (VIOLATED)")
    with pytest.raises(ReportError, match="VIOLATED"):
        corner_slacks(text, "slow")


def test_unconstrained_endpoint_fails():
    text = case("logic_flow_timing_slow.rpt").replace(
        "== checks\n", "== checks\nWarning: There is 1 unconstrained endpoint.\n")
    with pytest.raises(ReportError, match="unconstrained"):
        corner_slacks(text, "slow")


def test_route_violations_are_the_last_count():
    assert route_violations(case("logic_flow_route.log")) == 0
    # 57, 12, 2 and then 4 left when routing stopped
    assert route_violations(case("logic_flow_route_open.log")) == 4


def test_route_log_cut_before_completion_fails():
    with pytest.raises(ReportError, match="did not complete"):
        route_violations(case("logic_flow_route_cut.log"))


def test_route_log_without_count_or_with_garbled_count_fails():
    with pytest.raises(ReportError, match="no violation count"):
        route_violations("[INFO DRT-0198] Complete detail routing.\n")
    garbled = case("logic_flow_route.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(ReportError, match="unreadable"):
        route_violations(garbled)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="cannot read"):
        read_report(tmp_path / "6_timing_slow.rpt")


def lay_out(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "logic_flow_timing_slow.rpt", reports / "6_timing_slow.rpt")
    shutil.copy(CASES / "logic_flow_timing_violated.rpt", reports / "6_timing_fast.rpt")
    shutil.copy(CASES / "logic_flow_route_open.log", logs / "5_2_route.log")


def test_figures_are_named_by_corner(tmp_path, capsys):
    lay_out(tmp_path)
    assert figures(tmp_path) == {
        "setup_slack_slow_ns": "31.997", "hold_slack_slow_ns": "0.559",
        "setup_slack_fast_ns": "-1.450", "hold_slack_fast_ns": "-0.043",
        "route_violations": "4"}
    assert main(["--reports-only", "--work", str(tmp_path)]) == 0
    assert "setup_slack_fast_ns = -1.450" in capsys.readouterr().out.splitlines()


def test_bench_prints_an_error_and_no_figure_for_a_missing_report(tmp_path, capsys):
    lay_out(tmp_path)
    (tmp_path / "logs" / STAGE / "5_2_route.log").unlink()
    assert main(["--reports-only", "--work", str(tmp_path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("error: cannot read")
