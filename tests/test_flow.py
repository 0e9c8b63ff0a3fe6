from pathlib import Path

import pytest

from benches.pllbench import flowreport

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def report(name):
    return (CASES / name).read_text()


# FINAL REPORT
def test_slow_corner_first_gives_the_worse_of_each():
    setup, hold = flowreport.worst_paths(report("slow_first.rpt"))
    assert (setup.slack_ns, setup.corner) == (1.2345, "slow")
    assert setup.start == "modulator.sum2[0]$_DFF_PN0_"
    assert setup.end == "modulator.sum3[19]$_DFF_PN0_"
    assert (hold.slack_ns, hold.corner) == (0.0512, "fast")
    assert hold.start == hold.end == "registers.word[7]$_DFFE_PN1P_"


def test_fast_corner_first_gives_the_worse_of_each():
    setup, hold = flowreport.worst_paths(report("fast_first.rpt"))
    assert (setup.slack_ns, setup.corner) == (-0.042, "fast")
    assert (hold.slack_ns, hold.corner) == (0.02, "slow")
    assert hold.end == "divider_word.request_sync.q$_DFF_PN0_"


def test_stock_section_over_both_corners_is_not_read():
    # Both samples open with the stock all-corner section at -9.9999 ns.
    for name in ("slow_first.rpt", "fast_first.rpt"):
        setup, _ = flowreport.worst_paths(report(name))
        assert setup.slack_ns > -1


def test_missing_corner_section_fails():
    with pytest.raises(flowreport.FlowReportError, match="-path_delay min -corner fast"):
        flowreport.worst_paths(report("no_fast_hold.rpt"))


def test_report_without_corner_sections_fails():
    with pytest.raises(flowreport.FlowReportError, match="no section"):
        flowreport.worst_paths("worst slack max 1.23\nworst slack min 0.05\n")


def test_garbled_slack_line_fails():
    with pytest.raises(flowreport.FlowReportError, match="unparsed slack line"):
        flowreport.worst_paths(report("garbled_slack.rpt"))


def test_section_with_no_path_fails():
    text = report("slow_first.rpt")
    head, _, tail = text.partition("finish report_checks -path_delay max -corner slow\n")
    emptied = head + "finish report_checks -path_delay max -corner slow\n" + \
        "-" * 74 + "\nNo paths found.\n\n" + "=" * 74 + "\n" + \
        tail[tail.index("finish report_checks -path_delay min -corner slow"):]
    with pytest.raises(flowreport.FlowReportError, match="no max path at corner slow"):
        flowreport.worst_paths(emptied)


def test_slack_marked_against_its_sign_fails():
    text = report("slow_first.rpt").replace("1.2345   slack (MET)", "-1.2345   slack (MET)")
    with pytest.raises(flowreport.FlowReportError, match="marked MET"):
        flowreport.worst_paths(text)


def test_path_from_another_corner_fails():
    text = report("slow_first.rpt").replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flowreport.FlowReportError, match="is at corner slow"):
        flowreport.worst_paths(text)


# DETAILED ROUTER
def test_route_violations_read_exactly():
    log = report("route_3.log")
    drc = report("route_3_drc.rpt")
    assert flowreport.route_violations(log, drc) == 3


def test_clean_route_reads_zero():
    assert flowreport.route_violations(report("route_clean.log"), "") == 0


def test_router_log_without_count_fails():
    with pytest.raises(flowreport.FlowReportError, match="no violation count"):
        flowreport.route_violations("[INFO DRT-0195] Start 0th optimization iteration.\n", "")


def test_garbled_router_count_fails():
    log = report("route_clean.log").replace("violations = 0.", "violations = O.")
    with pytest.raises(flowreport.FlowReportError, match="unparsed router line"):
        flowreport.route_violations(log, "")


def test_router_log_and_report_disagreeing_fails():
    with pytest.raises(flowreport.FlowReportError, match="lists 0"):
        flowreport.route_violations(report("route_3.log"), "")


# BENCH
def test_missing_report_fails(tmp_path, monkeypatch):
    from benches import flow
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    with pytest.raises(flow.flowreport.FlowReportError, match="is missing"):
        flow.read(tmp_path / "reports" / "6_finish.rpt")
