"""Control flow figures"""

import argparse
import json
import re
import sys
from pathlib import Path

DESIGN = Path("ihp-sg13g2/helda_ctrl/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
SLACK_LINE = re.compile(r"^(\w+)\s+(\w+)\s+(\S+)$")


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {what} {path}: {error}") from error


def route_violations(path):
    """Return the detailed router's DRC errors plus its antenna nets."""
    try:
        metrics = json.loads(read_text(path, "route metrics"))
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics {path} are not valid JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"route metrics {path} hold no metrics")

    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics {path} have no count {key}")
        total += value
    return total


def corner_slacks(path):
    """Return the worse of setup and hold slack at each corner, in ns."""
    slacks = {}
    for number, line in enumerate(read_text(path, "slack report").splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match or match.group(1) not in CORNERS or match.group(2) not in CHECKS:
            raise ReportError(f"{path}:{number}: cannot read: {line.strip()}")
        corner, check, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise ReportError(f"{path}:{number}: slack is not a number: {text}") from error
        if value != value or abs(value) > 1e3:
            raise ReportError(f"{path}:{number}: slack out of range: {text}")
        if (corner, check) in slacks:
            raise ReportError(f"{path}:{number}: {corner} {check} given twice")
        slacks[corner, check] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"slack report {path} has no {', '.join(missing)}")
    return {corner: min(slacks[corner, check] for check in CHECKS) for corner in CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the control flow's violations and slack.")
    parser.add_argument("work", help="the flow's work folder (WORK_HOME)")
    args = parser.parse_args(argv)
    work = Path(args.work)

    try:
        print(f"flow_report: reading the flow run in {work}", flush=True)
        violations = route_violations(work / "logs" / DESIGN / "5_2_route.json")
        slacks = corner_slacks(work / "reports" / DESIGN / "corner_slack.rpt")
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
