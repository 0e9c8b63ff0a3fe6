"""Figures of the control logic's flow run, read from the stock flow's own reports.

The final report (6_finish.rpt) ends with one section for each corner and each
delay, written by the flow's final hook in the report's own format:

    ==========================================================================
    finish report_checks -path_delay max -corner slow
    --------------------------------------------------------------------------
    Startpoint: ...
    Endpoint: ...
    ...
    Corner: slow
    ...
               2.1234   slack (MET)

One path a path group. The setup figure is the least slack over every max path
at every corner, and the hold figure the same over the min paths. The detailed
router's log gives the violations left after its last iteration, and its
report lists each one; the two must agree.
"""

import re
from dataclasses import dataclass

CORNERS = ("slow", "fast")

SECTION = re.compile(r"^finish report_checks -path_delay (max|min) -corner (\S+)\s*$")
RULE = re.compile(r"^(=+|-+)\s*$")
START = re.compile(r"^Startpoint:\s*(\S+)")
END = re.compile(r"^Endpoint:\s*(\S+)")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")
NO_PATHS = re.compile(r"^No paths found\.?\s*$")

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
VIOLATION_ENTRY = re.compile(r"^\s*violation type:")


class FlowReportError(Exception):
    pass


@dataclass(frozen=True)
class Path:
    delay: str        # "max" (setup) or "min" (hold)
    corner: str
    start: str
    end: str
    slack_ns: float


def _sections(text):
    """{(delay, corner): [lines]} of the per-corner sections."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in sections:
                raise FlowReportError(f"section {key} appears twice")
            sections[key] = []
            current = key
        elif current is not None:
            if line.startswith("=====") or (line.startswith("finish ") and not RULE.match(line)):
                current = None
            else:
                sections[current].append(line)
    return sections


def _paths(lines, delay, corner):
    paths = []
    start = end = seen_corner = None
    for line in lines:
        if NO_PATHS.match(line):
            continue
        match = START.match(line)
        if match:
            if start is not None:
                raise FlowReportError(f"{delay}/{corner}: path from {start} has no slack line")
            start, end, seen_corner = match.group(1), None, None
            continue
        match = END.match(line)
        if match:
            end = match.group(1)
            continue
        match = CORNER.match(line)
        if match:
            seen_corner = match.group(1)
            continue
        if "slack (" in line or "slack(" in line:
            match = SLACK.match(line)
            if not match or not NUMBER.fullmatch(match.group(1)):
                raise FlowReportError(f"{delay}/{corner}: unparsed slack line {line.strip()!r}")
            if start is None or end is None:
                raise FlowReportError(f"{delay}/{corner}: slack line without its start and end")
            if seen_corner != corner:
                raise FlowReportError(
                    f"{delay}/{corner}: path {start} -> {end} is at corner {seen_corner}")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowReportError(f"{delay}/{corner}: slack {slack} marked {match.group(2)}")
            paths.append(Path(delay, corner, start, end, slack))
            start = end = seen_corner = None
    if start is not None:
        raise FlowReportError(f"{delay}/{corner}: path from {start} has no slack line")
    return paths


def worst_paths(text, corners=CORNERS):
    """The worst setup path and the worst hold path over the corners."""
    sections = _sections(text)
    worst = {}
    for delay in ("max", "min"):
        found = []
        for corner in corners:
            if (delay, corner) not in sections:
                raise FlowReportError(
                    f"the final report has no section for -path_delay {delay} -corner {corner}")
            paths = _paths(sections[(delay, corner)], delay, corner)
            if not paths:
                raise FlowReportError(f"no {delay} path at corner {corner}")
            found.extend(paths)
        worst[delay] = min(found, key=lambda path: path.slack_ns)
    return worst["max"], worst["min"]


def route_violations(log_text, drc_text):
    """Violations after the detailed router's last iteration, checked against its report."""
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" in line:
            match = VIOLATIONS.search(line)
            if not match or not re.fullmatch(r"\d+", match.group(1)):
                raise FlowReportError(f"unparsed router line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise FlowReportError("the detailed router's log has no violation count")
    if "Design has unrouted nets" in log_text:
        raise FlowReportError("the detailed router left unrouted nets")
    listed = sum(1 for line in drc_text.splitlines() if VIOLATION_ENTRY.match(line))
    if listed != counts[-1]:
        raise FlowReportError(
            f"the router's log ends with {counts[-1]} violations but its report lists {listed}")
    return counts[-1]
