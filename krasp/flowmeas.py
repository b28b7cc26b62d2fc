import math
import re

from krasp.measure import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{what} reads {text!r}, not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{what} is {text}")
    return value


def _single(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{what} appears {len(found)} times, not once")
    return found[0]


# DETAILED ROUTING

def route_violations(log, drc_report):
    """Violations left by the last pass of the detailed router.

    The router prints a count after every iteration and may run again after
    antenna repair, so the figure is the last count before its last
    completion message. The DRC report of that pass must list as many.
    """
    finished = [match.start() for match in re.finditer(r"\[INFO DRT-0198\] Complete detail routing", log)]
    if not finished:
        raise MeasurementError("the detailed router never completed")
    counts = [match for match in re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", log, re.M)
              if match.start() < finished[-1]]
    if not counts:
        raise MeasurementError("the detailed router printed no violation count")
    text = counts[-1][1]
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"the violation count reads {text!r}")
    count = int(text)
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != count:
        raise MeasurementError(f"the router counted {count} violations and its report lists {listed}")
    return count


# TIMING

def time_unit_ns(report):
    unit = _single(r"^\s*time\s+1(\w+)\s*$", report, "the time unit")
    if unit not in TIME_UNITS:
        raise MeasurementError(f"unknown time unit {unit}")
    return TIME_UNITS[unit]


def path_slacks(report):
    """Slack of every reported path, by path type (max or min)."""
    slacks = {"max": [], "min": []}
    kind = None
    for line in report.splitlines():
        header = re.match(r"^Path Type:\s+(\S+)\s*$", line)
        if header:
            if header[1] not in slacks:
                raise MeasurementError(f"unknown path type {header[1]}")
            kind = header[1]
            continue
        slack = re.match(rf"^\s*({NUMBER}|\S+)\s+slack \((MET|VIOLATED)\)\s*$", line)
        if slack:
            if kind is None:
                raise MeasurementError("a slack stands outside any path")
            value = _number(slack[1], "a path's slack")
            if value < 0 and slack[2] == "MET" or value > 0 and slack[2] == "VIOLATED":
                raise MeasurementError(f"slack {value} is marked {slack[2]}")
            slacks[kind].append(value)
            kind = None
    return slacks


def worst_slacks_ns(report):
    """Worst setup and hold slack in ns.

    report_worst_slack gives each, and the worst of the paths that
    report_checks lists for each group must agree with it, so that a report
    cut short or read from another session fails.
    """
    scale = time_unit_ns(report)
    paths = path_slacks(report)
    worst = {}
    for side in ("max", "min"):
        text = _single(rf"^worst slack {side}\s+(\S+)\s*$", report, f"worst slack {side}")
        value = _number(text, f"worst slack {side}")
        if not paths[side]:
            raise MeasurementError(f"no {side} path is reported")
        if abs(min(paths[side]) - value) > 0.0015:
            raise MeasurementError(f"worst slack {side} {value} differs from its worst path {min(paths[side])}")
        worst[side] = value * scale
    return worst["max"], worst["min"]


def report_corner(report):
    return _single(r"^corner\s+(\S+)\s*$", report, "the corner")


def timing_clean(report):
    """check_setup found no unclocked register, unconstrained endpoint or loop."""
    return _single(r"^timing setup\s+(clean|not clean)\s*$", report, "the timing setup check") == "clean"


def logic_cells(report):
    count = _single(r"^logic cells\s+(\S+)\s*$", report, "the cell count")
    area = _single(r"^logic area\s+(\S+)\s+um2\s*$", report, "the cell area")
    if not re.fullmatch(r"\d+", count) or int(count) == 0:
        raise MeasurementError(f"the cell count reads {count!r}")
    area = _number(area, "the cell area")
    if area <= 0:
        raise MeasurementError(f"the cell area is {area}")
    return int(count), area


# POWER

def total_power_mw(report):
    """Total power from OpenSTA's report_power, which is in watts."""
    if not re.search(r"Power \(Watts\)", report):
        raise MeasurementError("the power report does not say that it is in watts")
    row = _single(rf"^Total((?:\s+{NUMBER}){{4}})\s+{NUMBER}%\s*$", report, "the Total row of the power report")
    internal, switching, leakage, total = (_number(text, "a power") for text in row.split())
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasurementError(f"the total power {total} W is not the sum of its parts")
    return total * 1e3
