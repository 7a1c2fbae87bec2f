import pathlib

import pytest

import flow_report
from flow_report import ReportError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    return str(CASES / name)


# route violations
def test_clean_drc_report_counts_zero():
    assert flow_report.drc_count(case("flow_drc_clean.rpt")) == 0


def test_drc_report_counts_each_violation():
    assert flow_report.drc_count(case("flow_drc_two.rpt")) == 2


def test_antenna_report_counts_violating_nets_only():
    assert flow_report.antenna_count(case("flow_antenna_one.log")) == 1


def test_route_violations_add_drc_and_antenna():
    total = flow_report.route_violations(
        case("flow_drc_two.rpt"), case("flow_antenna_one.log"), case("flow_route_metrics.json")
    )
    assert total == 3


def test_reports_that_disagree_with_the_flow_metrics_fail():
    with pytest.raises(ReportError, match="metrics"):
        flow_report.route_violations(
            case("flow_drc_clean.rpt"), case("flow_antenna_one.log"), case("flow_route_metrics.json")
        )


@pytest.mark.parametrize("name", ["flow_drc_cut.rpt", "flow_antenna_one.log"])
def test_garbled_drc_report_fails(name):
    with pytest.raises(ReportError):
        flow_report.drc_count(case(name))


@pytest.mark.parametrize("name", ["flow_antenna_cut.log", "flow_drc_two.rpt"])
def test_garbled_antenna_report_fails(name):
    with pytest.raises(ReportError):
        flow_report.antenna_count(case(name))


def test_missing_report_fails():
    with pytest.raises(ReportError, match="missing"):
        flow_report.drc_count(case("flow_drc_absent.rpt"))


# slacks
def test_slacks_read_in_ns():
    assert flow_report.slacks(case("flow_sta_a.log")) == (0.5325, 0.1202)


@pytest.mark.parametrize(
    "slow, fast", [("flow_sta_a.log", "flow_sta_b.log"), ("flow_sta_b.log", "flow_sta_a.log")]
)
def test_worst_of_the_two_corners(slow, fast):
    lines = dict(
        flow_report.figures(
            case("flow_drc_two.rpt"),
            case("flow_antenna_one.log"),
            case("flow_route_metrics.json"),
            case("flow_final_metrics.json"),
            {"slow": case(slow), "fast": case(fast)},
        )
    )
    assert lines["setup_slack_ns"] == 0.5325
    assert lines["hold_slack_ns"] == 0.0877
    assert lines["setup_slack_slow_ns"] == flow_report.slacks(case(slow))[0]
    assert lines["hold_slack_fast_ns"] == flow_report.slacks(case(fast))[1]


@pytest.mark.parametrize(
    "name, message",
    [
        ("flow_sta_inf.log", "no constrained path"),
        ("flow_sta_no_hold.log", "no worst min slack"),
        ("flow_sta_unconstrained.log", "unconstrained"),
        ("flow_sta_absent.log", "missing"),
    ],
)
def test_bad_sta_log_fails(name, message):
    with pytest.raises(ReportError, match=message):
        flow_report.slacks(case(name))


# the script's output
def test_known_answer_printed(capsys):
    status = flow_report.main(
        [
            "--drc", case("flow_drc_two.rpt"),
            "--antenna", case("flow_antenna_one.log"),
            "--route-json", case("flow_route_metrics.json"),
            "--final-json", case("flow_final_metrics.json"),
            "--sta", "slow=" + case("flow_sta_a.log"),
            "--sta", "fast=" + case("flow_sta_b.log"),
        ]
    )
    assert status == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 0.5325",
        "hold_slack_ns = 0.0877",
        "setup_slack_slow_ns = 0.5325",
        "hold_slack_slow_ns = 0.1202",
        "setup_slack_fast_ns = 1.3160",
        "hold_slack_fast_ns = 0.0877",
        "cell_count = 734",
        "cell_area_um2 = 12007.7000",
        "die_area_um2 = 39416.1000",
    ]


def test_one_bad_log_prints_no_figure(capsys):
    status = flow_report.main(
        [
            "--drc", case("flow_drc_two.rpt"),
            "--antenna", case("flow_antenna_one.log"),
            "--route-json", case("flow_route_metrics.json"),
            "--final-json", case("flow_final_metrics.json"),
            "--sta", "slow=" + case("flow_sta_a.log"),
            "--sta", "fast=" + case("flow_sta_inf.log"),
        ]
    )
    assert status == 1
    assert capsys.readouterr().out == ""
