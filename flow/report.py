"""Figures of the flow bench from flow/report.tcl's report and the router's DRC report."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
COUNTS = ("check_setup_warnings", "unrouted_nets", "antenna_nets")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# OpenSTA reports a corner with no timed path as a huge slack
NO_PATH_NS = 1e20


class ReportError(Exception):
    pass


def read_figures(text):
    """Slacks (ns) and counts from report.tcl's lines; every line must parse."""
    slacks = {}
    counts = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise ReportError(f"line {number} follows the end line: {line!r}")
        words = line.split()
        if line == "end":
            ended = True
        elif words[0] == "slack" and len(words) == 4 and re.fullmatch(NUMBER, words[3]):
            key = (words[1], words[2])
            if key[0] not in CHECKS or key[1] not in CORNERS:
                raise ReportError(f"line {number}: unknown slack {line!r}")
            if key in slacks:
                raise ReportError(f"line {number}: {key[0]} slack at {key[1]} given twice")
            slacks[key] = float(words[3])
        elif words[0] in COUNTS and len(words) == 2 and words[1].isdigit():
            if words[0] in counts:
                raise ReportError(f"line {number}: {words[0]} given twice")
            counts[words[0]] = int(words[1])
        else:
            raise ReportError(f"line {number} can't be read: {line!r}")

    if not ended:
        raise ReportError("the report has no end line, so the report script stopped early")
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise ReportError(f"no {check} slack at {corner}")
            if abs(slacks[check, corner]) >= NO_PATH_NS:
                raise ReportError(f"no {check} path is timed at {corner}")
    for name in COUNTS:
        if name not in counts:
            raise ReportError(f"no {name} count")
    return slacks, counts


def count_drc(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    violations = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            violations += 1
        elif line.strip() and not line.startswith((" ", "\t")):
            raise ReportError(f"DRC report line can't be read: {line.strip()!r}")
    return violations


def summary(slacks, counts, drc):
    lines = [f"slack_ns = {min(slacks.values()):.4f}"]
    lines.append(f"violations = {drc + counts['unrouted_nets'] + counts['antenna_nets']}")
    for check in CHECKS:
        for corner in CORNERS:
            lines.append(f"{check}_slack_{corner}_ns = {slacks[check, corner]:.4f}")
    lines.append(f"drc_violations = {drc}")
    lines.append(f"unrouted_nets = {counts['unrouted_nets']}")
    lines.append(f"antenna_nets = {counts['antenna_nets']}")
    lines.append(f"check_setup_warnings = {counts['check_setup_warnings']}")
    return lines


def main(argv):
    if len(argv) != 3:
        print("usage: report.py FLOW_REPORT DRC_REPORT", file=sys.stderr)
        return 2
    try:
        paths = [Path(name) for name in argv[1:]]
        for path in paths:
            if not path.is_file():
                raise ReportError(f"missing report {path}")
        slacks, counts = read_figures(paths[0].read_text())
        drc = count_drc(paths[1].read_text())
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(slacks, counts, drc)))

    # every endpoint must be timed or covered by a written exception
    if counts["check_setup_warnings"]:
        print(f"flow: check_setup found {counts['check_setup_warnings']} problems, such as untimed endpoints", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
