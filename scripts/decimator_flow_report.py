#!/usr/bin/env python3
import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd") / "decimator" / "base"
CORNERS = ("slow", "fast")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
REPORT_ENTRY = re.compile(r"^\s*violation type:", re.I)
STA_TROUBLE = re.compile(r"^\s*(Warning|Error)\b|\[(WARNING|ERROR)\b")
LARGEST_SLACK_NS = 1000.0  # beyond a period; an unconstrained design reports 1e30


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text(errors="replace")


def route_violations(log_path, report_path):
    """The detailed router's last count, which must match the entries of its report."""
    log = read_text(log_path)
    if not ROUTE_DONE.search(log):
        raise ReportError(f"{log_path}: detailed routing did not complete")
    counts = [int(match[1]) for match in map(ROUTE_COUNT.search, log.splitlines()) if match]
    if not counts:
        raise ReportError(f"{log_path}: no violation count")
    entries = sum(bool(REPORT_ENTRY.match(line)) for line in read_text(report_path).splitlines())
    if entries != counts[-1]:
        raise ReportError(f"{report_path} lists {entries} violations where the route log counts {counts[-1]}")
    return counts[-1]


def slacks(log_path, corner):
    """Worst setup and hold slack in ns from one corner's timing log."""
    text = read_text(log_path)
    if trouble := [line.strip() for line in text.splitlines() if STA_TROUBLE.search(line)]:
        raise ReportError(f"{log_path}: {trouble[0][:120]}")
    found = []
    for check in ("setup", "hold"):
        name = f"{check}_slack_{corner}_ns"
        lines = [line for line in text.splitlines() if line.startswith(f"{name} =")]
        if len(lines) != 1:
            raise ReportError(f"{log_path}: {len(lines)} lines of {name} where one is needed")
        match = re.fullmatch(rf"{name} = (-?\d+\.\d+)", lines[0].strip())
        if not match:
            raise ReportError(f"{log_path}: not a slack: {lines[0].strip()[:60]!r}")
        value = float(match[1])
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"{log_path}: {name} is {value}, so no path is constrained")
        found.append(value)
    return tuple(found)


def cell_counts(metrics_path):
    """Standard cells of the finished block, and the tap cells among them."""
    try:
        metrics = json.loads(read_text(metrics_path))
        total = metrics["finish__design__instance__count__stdcell"]
        taps = metrics["finish__design__instance__count__class:tap_cell"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{metrics_path}: no cell count ({error})") from None
    if not all(isinstance(count, int) and count >= 0 for count in (total, taps)):
        raise ReportError(f"{metrics_path}: cell counts are not counts")
    return total, taps


def main():
    if len(sys.argv) != 2:
        print("usage: decimator_flow_report.py BUILD_FOLDER", file=sys.stderr)
        return 2
    work = Path(sys.argv[1])
    try:
        violations = route_violations(work / "logs" / STAGE / "5_2_route.log", work / "reports" / STAGE / "5_route_drc.rpt")
        timing = {corner: slacks(work / f"sta_{corner}.log", corner) for corner in CORNERS}
        cells, taps = cell_counts(work / "logs" / STAGE / "6_report.json")
    except (ReportError, OSError) as error:
        print(f"decimator_flow_report: {error}", file=sys.stderr)
        return 1
    print(f"cells: {cells} standard cells, {taps} of them taps")
    print(f"route_violations = {violations}")
    for corner, (setup, hold) in timing.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
