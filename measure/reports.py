import json
import math
import re
from pathlib import Path

# OpenSTA reports about 1e30 as the slack of a corner with no timed path.
NO_PATH_SLACK_NS = 1e6
DRC_METRIC = "detailedroute__route__drc_errors"
ANTENNA_METRIC = "detailedroute__antenna__violating__nets"


# FLOW REPORTS
def count_drc_violations(path):
    """Count the violations in a detailed router report of three-line records."""
    path = Path(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) % 3:
        raise ValueError(f"{path}: {len(lines)} lines do not make three-line records")

    for first in range(0, len(lines), 3):
        record = lines[first:first + 3]
        if not (record[0].startswith("violation type:") and record[1].startswith("srcs:")
                and record[2].startswith("bbox =")):
            raise ValueError(f"{path}: record at line {first + 1} is not a violation")
    return len(lines) // 3


def read_metric_count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ValueError(f"{path}: {key} is {value!r}, not a count")
    return value


def route_violations(drc_report, antenna_report, route_metrics):
    """Return the routing DRC violations plus the antenna-violating nets after detailed routing.

    The DRC report is empty after a clean route, but must exist, and must agree with
    the route step's metrics. The antenna count comes from the metrics, and its report
    must exist too.
    """
    drc = count_drc_violations(drc_report)
    if not Path(antenna_report).is_file():
        raise ValueError(f"{antenna_report}: the antenna report is missing")
    route_metrics = Path(route_metrics)
    metrics = json.loads(route_metrics.read_text())
    if not isinstance(metrics, dict):
        raise ValueError(f"{route_metrics}: not a table of metrics")
    drc_metric = read_metric_count(metrics, DRC_METRIC, route_metrics)
    if drc_metric != drc:
        raise ValueError(f"the DRC report holds {drc} violations and the route metrics {drc_metric}")
    return drc + read_metric_count(metrics, ANTENNA_METRIC, route_metrics)


# FIGURES IN LOGS
def read_figure(log, name):
    """Return the single finite number printed as 'name = number' in a log."""
    matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"expected one line '{name} = number', found {len(matches)}")
    value = float(matches[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is {matches[0]}")
    return value


def worst_slack(log):
    """Return the worst of the setup and hold slack that a corner's timing log prints."""
    warnings = [line for line in log.splitlines() if re.match(r"\s*\[?(warning|error)", line, re.IGNORECASE)]
    if warnings:
        raise ValueError(f"the timing log has {len(warnings)} warnings or errors, first: {warnings[0].strip()}")
    slacks = [read_figure(log, name) for name in ("setup_slack_ns", "hold_slack_ns")]
    if any(abs(slack) >= NO_PATH_SLACK_NS for slack in slacks):
        raise ValueError(f"slack {slacks} means that no path was timed")
    return min(slacks)


def read_counts(log, names, marker="bench finished"):
    """Return the named counts of a simulation log that ran to its end marker."""
    ends = len(re.findall(rf"^{re.escape(marker)}\s*$", log, re.MULTILINE))
    if ends != 1:
        raise ValueError(f"the log holds its end marker '{marker}' {ends} times")
    counts = {}
    for name in names:
        value = read_figure(log, name)
        if value < 0 or value != int(value):
            raise ValueError(f"{name} = {value} is not a count")
        counts[name] = int(value)
    return counts


def bench_failures(log):
    """Return the failed checks of a self-checking bench, which lists each on a FAIL line."""
    counts = read_counts(log, ("checks", "failures"))
    listed = len(re.findall(r"^FAIL ", log, re.MULTILINE))
    if counts["checks"] == 0:
        raise ValueError("the bench made no check")
    if listed != counts["failures"]:
        raise ValueError(f"{counts['failures']} failures, but {listed} FAIL lines")
    return counts["failures"]
