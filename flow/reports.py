import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The per-corner report gives four decimals and the stock final report two.
METRICS_TOLERANCE_NS = 0.0006
FINISH_TOLERANCE_NS = 0.006
METRICS_KEYS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
DRC_ENTRY = re.compile(r"^\s*violation type:")
NET_ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?")
PIN_ANTENNA_LINE = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.?")
SLACK_LINE = re.compile(r"^corner (\S+) (setup|hold) worst slack (-?\d+(?:\.\d+)?)$")
ENDPOINT_LINE = re.compile(r"^corner (\S+) (setup|hold) worst endpoint (\S+)$")
FINISH_LINE = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")


class ReportError(Exception):
    pass


@dataclass
class Figure:
    value: float
    source: str                    # file:line the value was read from


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text(errors="replace").splitlines()


def _last_count(path, marker, pattern):
    found = None
    for number, line in enumerate(_lines(path), 1):
        if marker not in line:
            continue
        match = pattern.search(line)
        if not match:
            raise ReportError(f"{path}:{number}: unparsed line: {line.strip()}")
        found = Figure(int(match.group(1)), f"{path}:{number}")
    if found is None:
        raise ReportError(f"{path}: no line with {marker}")
    return found


# ROUTING

def route_drc(route_log, drc_report):
    """Violations after the last detailed routing pass, checked against the entries of its DRC report."""
    figure = _last_count(route_log, "Number of violations", DRC_LINE)
    entries = sum(1 for line in _lines(drc_report) if DRC_ENTRY.match(line))
    if entries != figure.value:
        raise ReportError(f"{drc_report}: {entries} violation entries against {figure.value} at {figure.source}")
    return figure


def antenna(route_log):
    """Net and pin antenna violations of the last check_antennas after routing."""
    nets = _last_count(route_log, "ANT-0002", NET_ANTENNA_LINE)
    pins = _last_count(route_log, "ANT-0001", PIN_ANTENNA_LINE)
    return nets, pins


# TIMING

def corner_slack(report):
    """Worst setup and hold slack of each corner, in ns."""
    figures = {}
    for number, line in enumerate(_lines(report), 1):
        if not line.strip() or ENDPOINT_LINE.match(line):
            continue
        match = SLACK_LINE.match(line)
        if not match or match.group(1) not in CORNERS:
            raise ReportError(f"{report}:{number}: unparsed line: {line.strip()}")
        key = (match.group(1), match.group(2))
        if key in figures:
            raise ReportError(f"{report}:{number}: second {key[1]} slack for corner {key[0]}")
        figures[key] = Figure(float(match.group(3)), f"{report}:{number}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in figures]
    if missing:
        raise ReportError(f"{report}: no slack for {', '.join(missing)}")
    return figures


def metrics_slack(report):
    """Worst setup and hold slack over both corners from the stock flow's final metrics, in ns."""
    path = Path(report)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    try:
        metrics = json.loads(path.read_text(errors="replace"))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: unparsed metrics: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: unparsed metrics: not an object")
    figures = {}
    for check, key in METRICS_KEYS.items():
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: unparsed {key}: {value!r}")
        figures[check] = Figure(float(value), f"{path}:{key}")
    return figures


def finish_slack(report):
    """Worst setup slack over both corners from the stock final report, which prints no hold line."""
    figures = {}
    for number, line in enumerate(_lines(report), 1):
        if not line.startswith("worst slack"):
            continue
        match = FINISH_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{report}:{number}: unparsed line: {line.strip()}")
        if match.group(1) in figures:
            raise ReportError(f"{report}:{number}: second worst slack {match.group(1)}")
        figures[match.group(1)] = Figure(float(match.group(2)), f"{report}:{number}")
    if "max" not in figures:
        raise ReportError(f"{report}: no worst slack max")
    return {"setup": figures["max"]}


def check_against_stock(corners, stock, tolerance):
    """The worst of the corners must be the stock flow's worst slack, or the figures came from another state."""
    for check, figure in stock.items():
        worst = min(corners[(corner, check)].value for corner in CORNERS)
        if abs(worst - figure.value) > tolerance:
            raise ReportError(f"worst {check} slack {worst:.4f} ns of the corners against "
                              f"{figure.value:.4f} ns at {figure.source}")


# ALL FIGURES

def read_all(reports_dir, logs_dir):
    reports_dir, logs_dir = Path(reports_dir), Path(logs_dir)
    route_log = logs_dir / "5_2_route.log"
    figures = {"route_drc_violations": route_drc(route_log, reports_dir / "5_route_drc.rpt")}
    figures["antenna_violations"], figures["antenna_pin_violations"] = antenna(route_log)

    corners = corner_slack(reports_dir / "6_corner_slack.rpt")
    check_against_stock(corners, metrics_slack(logs_dir / "6_report.json"), METRICS_TOLERANCE_NS)
    check_against_stock(corners, finish_slack(reports_dir / "6_finish.rpt"), FINISH_TOLERANCE_NS)
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = corners[(corner, check)]
    return figures
