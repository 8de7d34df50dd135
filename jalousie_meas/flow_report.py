"""Violations and worst slack of the routed sequencer, from the OpenROAD flow's reports."""

import json
import math
import re

from .drc_report import report_items
from .errors import MeasurementError, read_text

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


def route_violations(path):
    """Detailed router DRC errors plus antenna nets, from the route step's metrics."""
    text = read_text(path)
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path} holds no metrics")

    total = 0
    for key in ROUTE_COUNTS:
        count = metrics.get(key)
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise MeasurementError(f"{path} has no count {key}")
        total += count
    return total


def drc_markers(path):
    """Markers in a KLayout DRC report database."""
    return len(report_items(path)[1])


def paths(text, name="report"):
    """(path type, slack in ns) of every path in an OpenSTA report_checks listing."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise MeasurementError(f"{name} lists no timing path")

    found = []
    for block in blocks:
        kinds = PATH_TYPE.findall(block)
        slacks = SLACK.findall(block)
        start = block.split("\n", 1)[0].strip()
        if len(kinds) != 1 or kinds[0] not in ("max", "min") or len(slacks) != 1:
            raise MeasurementError(f"{name}: the path from '{start}' has no single path type and slack")
        value, verdict = float(slacks[0][0]), slacks[0][1]
        if (verdict == "VIOLATED" and value > 0) or (verdict == "MET" and value < 0):
            raise MeasurementError(f"{name}: the path from '{start}' has slack {value} marked {verdict}")
        found.append((kinds[0], value))
    return found


def worst_slack(path):
    """Worst slack over the setup (max) and hold (min) paths of a report; both must be there."""
    found = paths(read_text(path), str(path))
    worst = {}
    for kind, value in found:
        worst[kind] = min(value, worst.get(kind, math.inf))
    missing = [name for kind, name in (("max", "setup"), ("min", "hold")) if kind not in worst]
    if missing:
        raise MeasurementError(f"{path} has no {' or '.join(missing)} path")
    return min(worst.values())


def measure(route, drc, slow, fast):
    return {
        "violations": route_violations(route) + drc_markers(drc),
        "slack_slow_ns": worst_slack(slow),
        "slack_fast_ns": worst_slack(fast),
    }
