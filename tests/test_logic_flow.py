from pathlib import Path

import pytest

from ravagc import flow_bench
from ravagc.waves import MeasureError

CASES = Path(__file__).parent / "cases" / "logic"


def read(name):
    return (CASES / name).read_text()


def test_slacks_keep_their_sign():
    slacks = flow_bench.parse_timing(read("timing_mixed.log"))
    assert slacks["slow"] == {"max": 59.4711, "min": -0.12}
    assert slacks["fast"] == {"max": 0.35, "min": 40.1533}


def test_worst_of_setup_and_hold_in_either_order():
    # hold is the worse one at the slow corner, setup at the fast one
    worst = flow_bench.worst(flow_bench.parse_timing(read("timing_mixed.log")))
    assert worst == {"slow": -0.12, "fast": 0.35}


def test_each_corner_keeps_its_own_worst():
    slacks = {"slow": {"max": 3.0, "min": 1.0}, "fast": {"max": 0.5, "min": 2.0}}
    assert flow_bench.worst(slacks) == {"slow": 1.0, "fast": 0.5}
    slacks = {"slow": {"max": 0.5, "min": 2.0}, "fast": {"max": 3.0, "min": 1.0}}
    assert flow_bench.worst(slacks) == {"slow": 0.5, "fast": 1.0}


@pytest.mark.parametrize("name", ["timing_no_path.log", "timing_fast_missing.log",
                                  "timing_unconstrained.log"])
def test_a_report_without_every_slack_fails(name):
    with pytest.raises(MeasureError):
        flow_bench.parse_timing(read(name))


def test_garbled_or_repeated_slacks_fail():
    text = read("timing_mixed.log")
    with pytest.raises(MeasureError):
        flow_bench.parse_timing(text.replace("-0.1200", "-0.12.00"))
    with pytest.raises(MeasureError):
        flow_bench.parse_timing(text + text)
    with pytest.raises(MeasureError):
        flow_bench.parse_timing("")


def test_violations_are_the_report_entries():
    assert flow_bench.parse_violations(read("route_drc_two.rpt"), read("route_two.log")) == 2


def test_a_clean_route_has_an_empty_report_and_a_last_count_of_zero():
    assert flow_bench.parse_violations("", read("route_clean.log")) == 0


@pytest.mark.parametrize("report, log", [
    ("", "route_two.log"),
    ("route_drc_two.rpt", "route_clean.log"),
    ("", "route_cut.log"),
    ("", None),
])
def test_a_report_that_disagrees_with_the_log_or_a_cut_log_fails(report, log):
    with pytest.raises(MeasureError):
        flow_bench.parse_violations(read(report) if report else "", read(log) if log else "")
