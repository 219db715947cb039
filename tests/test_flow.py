# ==============================================================================
# test_flow.py : report readers of the controller flow
# ==============================================================================

from pathlib import Path

import pytest

from flow import run_flow
from flow.run_flow import FlowError

REPORTS = Path(__file__).resolve().parent / "cases" / "flow_reports"


def report(name):
    return (REPORTS / name).read_text()


def corner(setup, hold, antenna=0):
    return {"setup": setup, "hold": hold, "slew": 0, "capacitance": 0, "fanout": 0, "antenna": antenna}


# ------------------------------------------------------------------------------
# Routing DRC
# ------------------------------------------------------------------------------

def test_route_markers_are_counted():
    assert run_flow.route_drc(report("route_drc_two.rpt"), report("route_two.log")) == 2


def test_clean_route_has_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 0.\n"
    assert run_flow.route_drc("", log) == 0


def test_route_report_that_disagrees_with_its_log_fails():
    with pytest.raises(FlowError):
        run_flow.route_drc("", report("route_two.log"))


def test_route_log_without_summary_fails():
    with pytest.raises(FlowError):
        run_flow.route_drc("", "[INFO DRT-0195] Start 0th optimization iteration.\n")


# ------------------------------------------------------------------------------
# KLayout DRC
# ------------------------------------------------------------------------------

def test_klayout_items_are_counted():
    assert run_flow.klayout_drc(report("drc_two.lyrdb"), report("drc_two.log")) == 2


@pytest.mark.parametrize("database, log", [
    (report("drc_two.lyrdb")[:600], report("drc_two.log")),
    (report("drc_two.lyrdb"), report("drc_two.log").replace("errors: 2", "errors: 3")),
    (report("drc_two.lyrdb"), report("drc_two.log").replace("Number of DRC errors: 2\n", "")),
    (report("drc_two.lyrdb"), report("drc_two.log").replace("errors: 2", "errors: two")),
])
def test_truncated_or_disagreeing_klayout_reports_fail(database, log):
    with pytest.raises(FlowError):
        run_flow.klayout_drc(database, log)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_slow_corner_is_read():
    assert run_flow.timing(report("sta_slow.log")) == {
        "setup": 3.4109, "hold": 0.4347, "slew": 1, "capacitance": 0, "fanout": 2, "antenna": 0,
    }


def test_fast_corner_is_read():
    figures = run_flow.timing(report("sta_fast.log"))
    assert figures["hold"] == -0.0184
    assert figures["antenna"] == 3


@pytest.mark.parametrize("old, new", [
    ("worst slack min -0.0184\n", ""),
    ("worst slack min -0.0184", "worst slack min INF"),
    ("worst slack max 4.6489", "worst slack max 4.6489\nworst slack max 4.7"),
    ("max fanout violation count 2", "max fanout violation count 2.5"),
    ("[INFO ANT-0002] Found 3 net violations.\n", ""),
])
def test_missing_or_garbled_timing_fails(old, new):
    log = report("sta_fast.log")
    assert old in log
    with pytest.raises(FlowError):
        run_flow.timing(log.replace(old, new))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_total_power_is_read():
    assert run_flow.power_uw(report("power.log")) == pytest.approx(59.951)


@pytest.mark.parametrize("old, new", [
    ("Total                4.9032e-05", "Total                5.9032e-05"),
    ("5.9951e-05 100.0%", "nan 100.0%"),
    ("Total ", "Sum "),
])
def test_garbled_power_fails(old, new):
    log = report("power.log")
    assert old in log
    with pytest.raises(FlowError):
        run_flow.power_uw(log.replace(old, new))


def test_power_table_printed_twice_fails():
    with pytest.raises(FlowError):
        run_flow.power_uw(report("power.log") * 2)


# ------------------------------------------------------------------------------
# Worst of the corners
# ------------------------------------------------------------------------------

def test_corners_from_the_reports():
    corners = {"slow": run_flow.timing(report("sta_slow.log")), "fast": run_flow.timing(report("sta_fast.log"))}
    figures = run_flow.summary(2, 0, corners, 59.951)
    assert figures["setup_slack_ns"] == 3.4109
    assert figures["hold_slack_ns"] == -0.0184
    assert figures["antenna_violations"] == 3
    assert figures["electrical_violations"] == 5
    assert figures["violations"] == 10


@pytest.mark.parametrize("slow, fast", [
    (corner(1.5, 0.3, antenna=2), corner(2.5, 0.1, antenna=0)),
    (corner(2.5, 0.1, antenna=0), corner(1.5, 0.3, antenna=2)),
])
def test_worst_corner_in_either_order(slow, fast):
    figures = run_flow.summary(0, 0, {"slow": slow, "fast": fast}, 1.0)
    assert figures["setup_slack_ns"] == 1.5
    assert figures["hold_slack_ns"] == 0.1
    assert figures["antenna_violations"] == 2


# ------------------------------------------------------------------------------
# Missing reports
# ------------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        run_flow.read_report(tmp_path / "5_route_drc.rpt")
