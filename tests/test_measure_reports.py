from pathlib import Path

import pytest

from measure.reports import bench_failures, count_drc_violations, read_counts, route_violations, worst_slack

CASES = Path(__file__).resolve().parent / "cases"
ANTENNAS = CASES / "flow_antennas_empty.log"


# ROUTING REPORTS
def test_drc_records_counted():
    assert count_drc_violations(CASES / "flow_drc_two.rpt") == 2
    assert count_drc_violations(CASES / "flow_drc_empty.rpt") == 0


@pytest.mark.parametrize("name", ["flow_drc_garbled.rpt", "flow_drc_missing.rpt"])
def test_garbled_or_missing_drc_report_fails(name):
    with pytest.raises((OSError, ValueError)):
        count_drc_violations(CASES / name)


def test_clean_route():
    assert route_violations(CASES / "flow_drc_empty.rpt", ANTENNAS, CASES / "flow_route_clean.json") == 0


def test_drc_and_antenna_violations_add():
    assert route_violations(CASES / "flow_drc_two.rpt", ANTENNAS,
                            CASES / "flow_route_two_drc_three_antenna.json") == 5


@pytest.mark.parametrize("drc, antennas, metrics", [
    ("flow_drc_empty.rpt", "flow_antennas_missing.log", "flow_route_clean.json"),
    ("flow_drc_two.rpt", "flow_antennas_empty.log", "flow_route_clean.json"),
    ("flow_drc_empty.rpt", "flow_antennas_empty.log", "flow_route_no_antenna.json"),
    ("flow_drc_empty.rpt", "flow_antennas_empty.log", "flow_route_text_count.json"),
    ("flow_drc_empty.rpt", "flow_antennas_empty.log", "flow_drc_two.rpt"),
])
def test_missing_or_disagreeing_route_reports_fail(drc, antennas, metrics):
    with pytest.raises((OSError, ValueError)):
        route_violations(CASES / drc, CASES / antennas, CASES / metrics)


# SLACK
@pytest.mark.parametrize("log, worst", [
    ("setup_slack_ns = 7.2320\nhold_slack_ns = 0.2783\n", 0.2783),
    ("setup_slack_ns = 0.2783\nhold_slack_ns = 7.2320\n", 0.2783),
    ("setup_slack_ns = -0.4000\nhold_slack_ns = 0.1000\n", -0.4),
    ("setup_slack_ns = 0.1000\nhold_slack_ns = -0.0500\n", -0.05),
])
def test_worst_of_setup_and_hold(log, worst):
    assert worst_slack(log) == pytest.approx(worst)


@pytest.mark.parametrize("log", [
    "",
    "setup_slack_ns = 7.2320\n",
    "setup_slack_ns = 7.2320\nhold_slack_ns = 0.2783\nhold_slack_ns = 0.3000\n",
    "setup_slack_ns = 7.2320\nhold_slack_ns = nan\n",
    "setup_slack_ns = 7.2320\nhold_slack_ns = 0.27x3\n",
    "setup_slack_ns = 1000000000000000019884624838656.0000\nhold_slack_ns = 0.2783\n",
    "Warning: There is 1 unconstrained endpoint.\nsetup_slack_ns = 7.2320\nhold_slack_ns = 0.2783\n",
    "[ERROR STA-0343] spef file not found\nsetup_slack_ns = 7.2320\nhold_slack_ns = 0.2783\n",
])
def test_missing_garbled_or_untimed_slack_fails(log):
    with pytest.raises(ValueError):
        worst_slack(log)


# SIMULATION LOGS
PASSING = "window 1: cnt_p 1282 (1281.80)\nchecks = 1590\nfailures = 0\nbench finished\n"
FAILING = ("FAIL at 24687.8 ns: window 1: cnt_p 1277, expected 1281.80\n"
           "FAIL at 24687.8 ns: window 1: cnt_n 1277, expected 1281.80\n"
           "checks = 1590\nfailures = 2\nbench finished\n")


def test_bench_failures_counted():
    assert bench_failures(PASSING) == 0
    assert bench_failures(FAILING) == 2


@pytest.mark.parametrize("log", [
    "",
    "checks = 1590\nfailures = 0\n",
    "checks = 1590\nfailures = 0\nbench finished\nbench finished\n",
    "checks = 0\nfailures = 0\nbench finished\n",
    "checks = 1590\nfailures = 1\nbench finished\n",
    "FAIL at 5.0 ns: window 1\nchecks = 1590\nfailures = 0\nbench finished\n",
    "checks = 1590\nfailures = 0.5\nbench finished\n",
    "checks = 1590\nfailures = -1\nbench finished\n",
])
def test_unfinished_or_garbled_bench_log_fails(log):
    with pytest.raises(ValueError):
        bench_failures(log)


def test_reset_counts():
    log = "unknown output bits before EN falls: 25\nreset samples = 416\nreset_unknowns = 3\nbench finished\n"
    assert read_counts(log, ("reset samples", "reset_unknowns")) == {"reset samples": 416, "reset_unknowns": 3}
    with pytest.raises(ValueError):
        read_counts(log.replace("bench finished\n", ""), ("reset_unknowns",))
