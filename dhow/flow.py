# ---------------------------------------------------------------------------
# flow.py : slack, route and cell figures from OpenROAD reports
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from . import MeasureError

# report_checks -format end and report_worst_slack print four digits
SLACK_MATCH_NS = 1e-3

CHECK_KINDS = {"max_delay/setup": "setup", "min_delay/hold": "hold"}

_GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*?)\s*$")
_ROW = re.compile(r"^(\S+)(?: \((\S+)\))?\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$")
_WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
_DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$")


def _read(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the {what} ({error.strerror})") from error


def _finite(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: '{token[:20]}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: '{token}' is not finite")
    return value


# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

def endpoint_slacks(text):
    """Rows of every report_checks -format end table: {"setup": [(group, endpoint, slack)], "hold": [...]}."""
    found = {"setup": [], "hold": []}
    kind = group = None
    for number, line in enumerate(text.splitlines(), 1):
        header = _GROUP.match(line)
        if header:
            kind, group = CHECK_KINDS[header.group(1)], header.group(2)
            continue
        if line.startswith(("max_delay/", "min_delay/")):
            raise MeasureError(f"line {number}: not a table header: '{line[:60]}'")
        if kind is None:
            continue
        if not line.strip():
            if found[kind] and found[kind][-1][0] == group:
                kind = None
            continue
        if line.startswith(("Required", "Endpoint", "---")) or line.lstrip().startswith(("Required", "Endpoint")):
            continue
        row = _ROW.match(line)
        if not row:
            raise MeasureError(f"line {number}: not a row of the {group} table: '{line[:60]}'")
        where = f"line {number}"
        required = _finite(row.group(3), where)
        actual = _finite(row.group(4), where)
        slack = _finite(row.group(5), where)
        if (slack < 0) != (row.group(6) == "VIOLATED"):
            raise MeasureError(f"{where}: slack {slack} is marked {row.group(6)}")
        expected = required - actual if kind == "setup" else actual - required
        if abs(expected - slack) > 2 * SLACK_MATCH_NS:
            raise MeasureError(f"{where}: slack {slack} is not the {kind} difference of {required} and {actual}")
        found[kind].append((group, row.group(1), slack))
    return found


def worst_slacks(text):
    """Least setup and hold slack in ns from one STA session's end tables, checked against report_worst_slack."""
    rows = endpoint_slacks(text)
    stated = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _WORST.match(line)
        if match:
            kind = "setup" if match.group(1) == "max" else "hold"
            if kind in stated:
                raise MeasureError(f"line {number}: a second worst {kind} slack")
            stated[kind] = _finite(match.group(2), f"line {number}")

    worst = {}
    for kind in ("setup", "hold"):
        if not rows[kind]:
            raise MeasureError(f"no {kind} table with endpoints")
        if kind not in stated:
            raise MeasureError(f"no worst {kind} slack line")
        least = min(slack for _, _, slack in rows[kind])
        if abs(least - stated[kind]) > SLACK_MATCH_NS:
            raise MeasureError(f"worst {kind} slack {stated[kind]} differs from the tables' {least}")
        worst[kind] = least
    return worst


def worst_endpoint(text, kind):
    """Group and endpoint of the least slack of one kind."""
    rows = endpoint_slacks(text)[kind]
    if not rows:
        raise MeasureError(f"no {kind} table with endpoints")
    group, endpoint, _ = min(rows, key=lambda row: row[2])
    return group, endpoint


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def drc_markers(report_path, log_path):
    """Markers of the detailed router's last DRC report, checked against the count in its log."""
    report = _read(report_path, "DRC report")
    markers = 0
    for number, line in enumerate(report.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            markers += 1
        elif not stripped.startswith(("srcs:", "bbox =", "comment:")) or not markers:
            raise MeasureError(f"{report_path}: line {number} is not part of a marker: '{stripped[:60]}'")

    counts = _DRT_COUNT.findall(_read(log_path, "route log"))
    if not counts:
        raise MeasureError(f"{log_path}: no count of violations from the detailed router")
    if int(counts[-1]) != markers:
        raise MeasureError(f"{report_path} holds {markers} markers, the router's last count is {counts[-1]}")
    return markers


def antenna_violations(text):
    """Nets that break the antenna rule, from one check_antennas."""
    counts = _ANTENNA.findall(text)
    if len(counts) != 1:
        raise MeasureError(f"{len(counts)} antenna net counts, one expected")
    return int(counts[0])


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def cell_usage(text):
    """Rows of report_cell_usage's type report, {name: (count, area)}."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if len(starts) != 1:
        raise MeasureError(f"{len(starts)} cell type reports, one expected")
    rows = {}
    for number, line in enumerate(lines[starts[0] + 1:], starts[0] + 2):
        if not line.startswith("  "):
            break
        fields = line.rsplit(None, 2)
        if len(fields) != 3:
            raise MeasureError(f"line {number}: not a row of the cell type report")
        name = fields[0].strip()
        count = _finite(fields[1], f"line {number}")
        if count != int(count) or count < 0:
            raise MeasureError(f"line {number}: count {fields[1]} is not a whole number")
        rows[name] = (int(count), _finite(fields[2], f"line {number}"))
    if "Total" not in rows:
        raise MeasureError("the cell type report has no total")
    if sum(count for name, (count, _) in rows.items() if name != "Total") != rows["Total"][0]:
        raise MeasureError("the cell type report's counts do not add up to its total")
    return rows


def logic_cells(text):
    """Cells placed by the flow other than fill and tap cells."""
    rows = cell_usage(text)
    physical = sum(rows[name][0] for name in ("Fill cell", "Tap cell") if name in rows)
    return rows["Total"][0] - physical


def design_area(text):
    """Cell area in um^2 from report_design_area."""
    found = [match for match in map(_AREA.match, text.splitlines()) if match]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} design area lines, one expected")
    area = _finite(found[0].group(1), "design area")
    if area <= 0:
        raise MeasureError("design area is not positive")
    return area
