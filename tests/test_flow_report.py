# ==========================================================================
# test_flow_report.py: tests of the flow's figures
# ==========================================================================
import os

import pytest

from celsius import flow_report
from celsius.flow_report import FlowError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def figures(capsys, argv):
    assert flow_report.main(argv) == 0
    out = capsys.readouterr().out
    return dict(line.split(" = ") for line in out.splitlines())


def argv(slow="flow_sta_slow.log", fast="flow_sta_unconstrained.log"):
    return ["--route-json", case("flow_route_clean.json"),
            "--route-drc", case("flow_route_drc_empty.rpt"),
            "--slow", case(slow), case("flow_applied.sdc"),
            "--fast", case(fast), case("flow_applied_mixed.sdc")]


def test_session_known_answer():
    got = flow_report.read_sta_log(case("flow_sta_slow.log"))
    assert got == {"setup": 996.4124, "hold": 0.5966, "unconstrained": 0}


def test_negative_hold_and_unconstrained_count():
    got = flow_report.read_sta_log(case("flow_sta_unconstrained.log"))
    assert got["hold"] == -0.1855
    assert got["unconstrained"] == 2


def test_derate_five_percent():
    assert flow_report.derate_pct([case("flow_applied.sdc")]) == pytest.approx(5.0)


def test_derate_least_of_early_and_late_in_both_orders():
    # Cell delays early by 3 %, nets by 5 %: the derate is the least, 3 %.
    for paths in ([case("flow_applied.sdc"), case("flow_applied_mixed.sdc")],
                  [case("flow_applied_mixed.sdc"), case("flow_applied.sdc")]):
        assert flow_report.derate_pct(paths) == pytest.approx(3.0)


def test_route_violations_agree():
    assert flow_report.route_violations(case("flow_route_clean.json"), case("flow_route_drc_empty.rpt")) == 0
    assert flow_report.route_violations(case("flow_route_two.json"), case("flow_route_drc_two.rpt")) == 2


def test_figures_take_each_corner_and_worst_unconstrained_in_both_orders(capsys):
    one = figures(capsys, argv())
    assert one["setup_slack_slow_ns"] == "996.4124"
    assert one["hold_slack_fast_ns"] == "-0.1855"
    assert one["derate_pct"] == "3"
    assert one["unconstrained_endpoints"] == "2"
    two = figures(capsys, argv("flow_sta_unconstrained.log", "flow_sta_slow.log"))
    assert two["hold_slack_slow_ns"] == "-0.1855"
    assert two["hold_slack_fast_ns"] == "0.5966"
    assert two["unconstrained_endpoints"] == "2"


@pytest.mark.parametrize("name", ["flow_sta_truncated.log", "flow_sta_genclk.log",
                                  "flow_sta_twice.log", "flow_sta_garbled.log",
                                  "flow_sta_missing.log"])
def test_bad_session_fails(name):
    with pytest.raises(FlowError):
        flow_report.read_sta_log(case(name))


def test_derate_needs_early_and_late():
    with pytest.raises(FlowError):
        flow_report.derate_pct([case("flow_applied_late_only.sdc")])
    with pytest.raises(FlowError):
        flow_report.derate_pct([])


@pytest.mark.parametrize("metrics, report", [
    ("flow_route_nokey.json", "flow_route_drc_empty.rpt"),
    ("flow_route_clean.json", "flow_route_drc_two.rpt"),
    ("flow_route_two.json", "flow_route_drc_empty.rpt"),
    ("flow_applied.sdc", "flow_route_drc_empty.rpt"),
    ("flow_route_clean.json", "flow_route_drc_missing.rpt"),
])
def test_bad_route_record_fails(metrics, report):
    with pytest.raises(FlowError):
        flow_report.route_violations(case(metrics), case(report))


def test_command_fails_on_bad_input(capsys):
    bad = argv(slow="flow_sta_truncated.log")
    assert flow_report.main(bad) == 2
    assert "error" in capsys.readouterr().err
