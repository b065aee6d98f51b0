# ============================================================================
# flow_reports.py  Figures of the routed controller from ORFS reports
# ============================================================================
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
ELECTRICAL = ("slew_violations", "capacitance_violations", "fanout_violations")

CORNER_LINE = re.compile(
    r"^corner\s+(\S+)\s+setup_ns\s+(\S+)\s+hold_ns\s+(\S+)\s*$")
COUNT_LINE = re.compile(r"^([a-z_]+)\s+(\S+)\s*$")


class FlowReportError(Exception):
    """A flow report that is missing or can't be read."""


@dataclass(frozen=True)
class FlowSummary:
    corners: dict
    route_drc: int
    antenna: int
    slew: int
    capacitance: int
    fanout: int

    @property
    def violations(self):
        return self.route_drc + self.antenna + self.slew + self.capacitance + self.fanout

    @property
    def setup_slack_ns(self):
        return min(setup for setup, _ in self.corners.values())

    @property
    def hold_slack_ns(self):
        return min(hold for _, hold in self.corners.values())


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: '{text}' is not finite")
    return value


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{what}: {value!r} is not a count")
    if value < 0 or value != int(value):
        raise FlowReportError(f"{what}: {value!r} is not a count")
    return int(value)


def parse_corners(text):
    """Slack per corner and electrical counts from flow/corners.tcl's report.

    Returns ({corner: (setup_ns, hold_ns)}, {count name: value}). Every corner
    in CORNERS and every count in ELECTRICAL must appear exactly once.
    """
    corners = {}
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line)
        if match:
            name = match.group(1)
            if name in corners:
                raise FlowReportError(f"corner {name} is reported twice")
            corners[name] = (_number(match.group(2), f"{name} setup slack"),
                             _number(match.group(3), f"{name} hold slack"))
            continue
        match = COUNT_LINE.match(line)
        if match and match.group(1) in ELECTRICAL:
            name = match.group(1)
            if name in counts:
                raise FlowReportError(f"{name} is reported twice")
            counts[name] = _count(_number(match.group(2), name), name)
            continue
        raise FlowReportError(f"unexpected line in the corner report: '{line.strip()}'")

    missing = [name for name in CORNERS if name not in corners]
    missing += [name for name in ELECTRICAL if name not in counts]
    if missing:
        raise FlowReportError(f"corner report lacks {', '.join(missing)}")
    extra = [name for name in corners if name not in CORNERS]
    if extra:
        raise FlowReportError(f"corner report has unknown corners {', '.join(extra)}")
    return corners, counts


def parse_route_metrics(text):
    """Router DRC errors and antenna-violating nets from the route stage's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError("route metrics are not a JSON object")
    values = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise FlowReportError(f"route metrics lack {key}")
        values.append(_count(metrics[key], key))
    return tuple(values)


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"can't read {path} ({error.strerror})") from None


def summarise(reports, logs):
    """Figures of one flow run from its reports and logs folders."""
    corners, counts = parse_corners(_read(Path(reports) / "6_corners.rpt"))
    route_drc, antenna = parse_route_metrics(_read(Path(logs) / "5_2_route.json"))
    return FlowSummary(corners=corners, route_drc=route_drc, antenna=antenna,
                       slew=counts["slew_violations"],
                       capacitance=counts["capacitance_violations"],
                       fanout=counts["fanout_violations"])
