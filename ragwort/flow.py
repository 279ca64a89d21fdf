"""Figures of the stock OpenROAD flow, read from its own reports and metrics."""

import json
import math
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
CORNERS_REPORT = "6_finish_corners.rpt"
ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
RULE = re.compile(r"^=+$")
DASHES = re.compile(r"^-+$")


class FlowError(RuntimeError):
    """A flow report or metric is missing or can't be read."""


def sections(text):
    """Report sections by title, each the lines between its dashed rule and the next section."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if not RULE.match(lines[index]):
            index += 1
            continue
        if index + 2 >= len(lines) or not DASHES.match(lines[index + 2]):
            raise FlowError(f"section heading at line {index + 1} is not followed by its rule")
        title = lines[index + 1].strip()
        if title in found:
            raise FlowError(f"section '{title}' appears twice")
        end = index + 3
        while end < len(lines) and not RULE.match(lines[end]):
            end += 1
        found[title] = lines[index + 3:end]
        index = end
    return found


def _section(found, title):
    if title not in found:
        raise FlowError(f"no section '{title}'")
    return found[title]


def _paths(lines):
    paths = []
    for line in lines:
        if line.startswith("Startpoint:"):
            paths.append([])
        if paths:
            paths[-1].append(line)
        elif line.strip():
            raise FlowError(f"text before the first path: '{line.strip()}'")
    return paths


def _field(path, name):
    values = [line.split(":", 1)[1].strip() for line in path if line.startswith(name + ":")]
    if len(values) != 1:
        raise FlowError(f"a path has {len(values)} '{name}' lines")
    if not values[0]:
        raise FlowError(f"a path's '{name}' line is empty")
    return values[0]


def _slack(path):
    lines = [line for line in path if "slack" in line]
    if len(lines) != 1:
        raise FlowError(f"a path has {len(lines)} slack lines")
    match = SLACK.match(lines[0].rstrip())
    if not match:
        raise FlowError(f"unreadable slack line: '{lines[0].strip()}'")
    value = float(match.group(1))
    if (match.group(2) == "MET" and value < 0) or (match.group(2) == "VIOLATED" and value > 0):
        raise FlowError(f"slack {value} is marked {match.group(2)}")
    return value


def worst_path(text, corner, check):
    """The path of least slack in the section 'finish CORNER CHECK' of the corners report."""
    if check not in CHECKS:
        raise FlowError(f"unknown check '{check}'")
    paths = _paths(_section(sections(text), f"finish {corner} {check}"))
    if not paths:
        raise FlowError(f"no path in 'finish {corner} {check}'")
    worst = None
    for path in paths:
        if _field(path, "Corner") != corner:
            raise FlowError(f"a path in 'finish {corner} {check}' is timed at another corner")
        if _field(path, "Path Type") != CHECKS[check]:
            raise FlowError(f"a path in 'finish {corner} {check}' is not a {CHECKS[check]} path")
        found = {"start": _field(path, "Startpoint"), "end": _field(path, "Endpoint"),
                 "slack_ns": _slack(path)}
        if worst is None or found["slack_ns"] < worst["slack_ns"]:
            worst = found
    return worst


def unconstrained_endpoints(text):
    """The count that the corners report gives, checked against the endpoints it lists."""
    lines = [line for line in _section(sections(text), "finish unconstrained endpoints")
             if line.strip()]
    if not lines:
        raise FlowError("no count of unconstrained endpoints")
    match = re.fullmatch(r"unconstrained endpoints (\d+)", lines[0].strip())
    if not match:
        raise FlowError(f"unreadable count of unconstrained endpoints: '{lines[0].strip()}'")
    count = int(match.group(1))
    if count != len(lines) - 1 or not all(line.startswith("  ") for line in lines[1:]):
        raise FlowError(f"{count} unconstrained endpoints counted, {len(lines) - 1} lines listed")
    return count


def check_setup_warnings(text):
    """Lines that check_setup printed: clocks, delays or loops missing, or unconstrained endpoints."""
    return sum(1 for line in _section(sections(text), "finish check_setup") if line.strip())


def metric(metrics, key, whole=False):
    if key not in metrics:
        raise FlowError(f"no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} is not a number: {value!r}")
    if whole and value != int(value):
        raise FlowError(f"metric {key} is not a whole number: {value!r}")
    return int(value) if whole else float(value)


def read_metrics(path):
    path = Path(path)
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"can't read {path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics")
    return metrics


def route_violations(metrics):
    """Detailed-route DRC errors and nets that break the antenna rule, after the last repair."""
    return (metric(metrics, "detailedroute__route__drc_errors", whole=True)
            + metric(metrics, "detailedroute__antenna__violating__nets", whole=True))


def cells(metrics):
    """Standard cells after the last stage: tap cells and antenna diodes count, fill cells don't."""
    return (metric(metrics, "finish__design__instance__count__stdcell", whole=True),
            metric(metrics, "finish__design__instance__area__stdcell"))


def timing(text):
    """Each corner's worst setup and hold slack and the unconstrained endpoints, from the
    corners report, and the worst path of each slack."""
    result, paths = {}, {}
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{corner}_{check}_slack_ns"
            paths[name] = worst_path(text, corner, check)
            result[name] = paths[name]["slack_ns"]
    result["unconstrained_endpoints"] = unconstrained_endpoints(text)
    result["check_setup_warnings"] = check_setup_warnings(text)
    return result, paths


def figures(reports_dir, logs_dir):
    """Every figure of the flow bench, and the worst path of each slack."""
    reports_dir, logs_dir = Path(reports_dir), Path(logs_dir)
    try:
        text = (reports_dir / CORNERS_REPORT).read_text()
    except OSError as error:
        raise FlowError(f"can't read {reports_dir / CORNERS_REPORT}: {error}") from error

    result = {"route_violations": route_violations(read_metrics(logs_dir / ROUTE_METRICS))}
    slacks, paths = timing(text)
    result.update(slacks)
    result["cells"], result["area_um2"] = cells(read_metrics(logs_dir / FINAL_METRICS))
    return result, paths
