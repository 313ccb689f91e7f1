# ============================================================================
#  flow.py  figures read from OpenROAD flow reports
# ============================================================================

import re
from pathlib import Path

from .checks import MeasurementError, finite

_ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
_MARKER = re.compile(r"^\s*violation type:", re.M)
_ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
_WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
_USAGE_ROW = re.compile(r"^\s{2}(\S.*?)\s+(\d+)\s+(\S+)\s*$")
_DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 \S+% utilization\.\s*$", re.M)

# Cell classes of the usage table that carry no logic
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")


def read_report(path):
    """The text of a report the flow must have written; raises when it is missing."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path.read_text(errors="replace")


# ----------------------------------------------------------------------------
#  Routing
# ----------------------------------------------------------------------------

def route_violations(route_log, drc_report):
    """DRC violations left by detailed routing, and antenna violations after it.

    route_log is the text of the detailed-route step's log, drc_report that of its
    DRC report (one 'violation type:' entry each, empty when clean). The last count
    that the router printed must agree with the report. Antenna violations are the
    nets of the last antenna check in the log. Raises when a count is missing.
    """
    counts = _ROUTE_COUNT.findall(route_log)
    if not counts:
        raise MeasurementError("the route log gives no count of violations after detailed routing")
    drc = int(counts[-1])
    markers = len(_MARKER.findall(drc_report))
    if drc_report.strip() and not markers:
        raise MeasurementError("the DRC report holds text but no violation entry")
    if markers != drc:
        raise MeasurementError(f"the route log counts {drc} violations, its DRC report {markers}")

    nets = _ANTENNA_NETS.findall(route_log)
    if not nets:
        raise MeasurementError("the route log gives no antenna check")
    return drc + int(nets[-1])


# ----------------------------------------------------------------------------
#  Timing
# ----------------------------------------------------------------------------

def worst_slacks(sta_log):
    """The worst setup (max) and hold (min) slack of one OpenSTA session, in its time unit.

    Reads the lines of 'report_worst_slack -max' and '-min', each exactly once.
    """
    found = {}
    for side, value in _WORST_SLACK.findall(sta_log):
        if side in found:
            raise MeasurementError(f"the timing log gives the worst {side} slack twice")
        found[side] = finite(f"worst {side} slack", value)
    for side in ("max", "min"):
        if side not in found:
            raise MeasurementError(f"the timing log gives no worst {side} slack")
    return found["max"], found["min"]


def worst_of(setup, hold):
    """The smaller of the setup and hold slack."""
    return min(finite("setup slack", setup), finite("hold slack", hold))


# ----------------------------------------------------------------------------
#  Final report
# ----------------------------------------------------------------------------

def cell_usage(report_log):
    """Logic cells and their area in um2, from the final report's log.

    Cells are the usage table's total less its physical-only classes (fill, tap and
    end cells); the area is the line 'Design area', which leaves those out too.
    """
    lines = report_log.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise MeasurementError("the final report has no cell usage table")

    rows = {}
    for line in lines[starts[-1] + 1:]:
        match = _USAGE_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise MeasurementError("the cell usage table has no total")
    cells = rows["Total"] - sum(rows.get(name, 0) for name in PHYSICAL_ONLY)
    if cells <= 0:
        raise MeasurementError(f"the cell usage table leaves {cells} logic cells")

    areas = _DESIGN_AREA.findall(report_log)
    if not areas:
        raise MeasurementError("the final report gives no design area")
    area = finite("design area", areas[-1])
    if area <= 0:
        raise MeasurementError(f"the design area is {area:g} um2")
    return cells, area
