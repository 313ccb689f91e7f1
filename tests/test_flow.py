# ============================================================================
#  test_flow.py  reading the OpenROAD flow's reports
# ============================================================================

from pathlib import Path

import pytest

from lomvco_meas.checks import MeasurementError
from lomvco_meas.flow import cell_usage, read_report, route_violations, worst_of, worst_slacks

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
#  Routing
# ----------------------------------------------------------------------------

def test_clean_route_counts_none():
    assert route_violations(case("flow_route_clean.log"), "") == 0


def test_open_route_counts_the_last_iteration():
    log, report = case("flow_route_open.log"), case("flow_route_open_drc.rpt")

    assert route_violations(log, report) == 130


def test_antenna_nets_add_to_the_count():
    log = case("flow_route_clean.log") + "[INFO ANT-0002] Found 2 net violations.\n"

    assert route_violations(log, "") == 2


def test_report_that_disagrees_with_the_log_fails():
    report = case("flow_route_open_drc.rpt")
    shorter = report[:report.rindex("violation type:")]

    with pytest.raises(MeasurementError, match="130"):
        route_violations(case("flow_route_open.log"), shorter)
    with pytest.raises(MeasurementError):
        route_violations(case("flow_route_clean.log"), report)


def test_garbled_route_reports_fail():
    log = case("flow_route_clean.log")

    with pytest.raises(MeasurementError, match="no count"):
        route_violations(log.replace("Number of violations", "Number of markers"), "")
    with pytest.raises(MeasurementError, match="antenna"):
        route_violations(log.replace("ANT-0002", "ANT-9999"), "")
    with pytest.raises(MeasurementError, match="no violation entry"):
        route_violations(log, "\x00\x17 truncated\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_report(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
#  Timing
# ----------------------------------------------------------------------------

def test_slacks_read_as_printed():
    setup, hold = worst_slacks(case("flow_sta_slow.log"))

    assert setup == pytest.approx(0.1279)
    assert hold == pytest.approx(0.4037)
    assert worst_of(setup, hold) == pytest.approx(0.1279)


def test_worst_of_two_in_both_orders():
    assert worst_of(0.25, -0.04) == pytest.approx(-0.04)
    assert worst_of(-0.04, 0.25) == pytest.approx(-0.04)
    assert worst_of(0.4037, 0.1279) == pytest.approx(0.1279)
    assert worst_of(0.1279, 0.4037) == pytest.approx(0.1279)


def test_worst_of_refuses_a_non_number():
    with pytest.raises(MeasurementError):
        worst_of(float("nan"), 0.1)
    with pytest.raises(MeasurementError):
        worst_of(0.1, "INF")


def test_garbled_timing_logs_fail():
    log = case("flow_sta_slow.log")

    with pytest.raises(MeasurementError, match="no worst min"):
        worst_slacks(log.replace("worst slack min", "best slack min"))
    with pytest.raises(MeasurementError, match="max slack is"):
        worst_slacks(log.replace("worst slack max 0.1279", "worst slack max INF"))
    with pytest.raises(MeasurementError, match="not a number"):
        worst_slacks(log.replace("worst slack max 0.1279", "worst slack max 0.12.79"))
    with pytest.raises(MeasurementError, match="twice"):
        worst_slacks(log + "worst slack max -0.5\n")
    with pytest.raises(MeasurementError):
        worst_slacks("")


# ----------------------------------------------------------------------------
#  Final report
# ----------------------------------------------------------------------------

def test_cells_leave_out_fillers():
    cells, area = cell_usage(case("flow_report.log"))

    assert cells == 7747 - 6511
    assert area == pytest.approx(15923)


def test_garbled_final_reports_fail():
    log = case("flow_report.log")

    with pytest.raises(MeasurementError, match="no cell usage"):
        cell_usage(log.replace("Cell type report:", "Cell report:"))
    with pytest.raises(MeasurementError, match="no total"):
        cell_usage(log.replace("  Total      ", "  Sum        "))
    with pytest.raises(MeasurementError, match="no design area"):
        cell_usage(log.replace("Design area", "Core area"))
    with pytest.raises(MeasurementError):
        cell_usage("")
