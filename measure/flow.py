# =============================================================================
# flow.py  routing violations and worst slacks of the flow
# =============================================================================

import math
import re
import sys
from pathlib import Path

from measure import MeasureError, Parser, run

DRC_LINE     = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_LINE = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CORNER_LINE  = re.compile(r"^corner (\S+)\s*$", re.M)
SLACK_LINE   = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def last_count(pattern, text, what):
    counts = pattern.findall(text)
    if not counts:
        raise MeasureError(f"route log holds no {what} count")
    return int(counts[-1])


def route_violations(text):
    # The detailed router prints its count after every pass, so the last one
    # is the routed design's.
    return (last_count(DRC_LINE, text, "DRC violation")
            + last_count(ANTENNA_LINE, text, "antenna violation"))


def corner_slacks(text):
    corners = CORNER_LINE.findall(text)
    if len(corners) != 1:
        raise MeasureError(f"timing report names {len(corners)} corners, not one")
    slacks = {}
    for check, value in SLACK_LINE.findall(text):
        if check in slacks:
            raise MeasureError(f"timing report of {corners[0]} repeats its {check} slack")
        try:
            slack = float(value)
        except ValueError:
            raise MeasureError(f"{check} slack of {corners[0]} is not a number: {value!r}") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise MeasureError(f"{check} slack of {corners[0]} is unconstrained: {value}")
        slacks[check] = slack
    for check in ("max", "min"):
        if check not in slacks:
            raise MeasureError(f"timing report of {corners[0]} has no {check} slack")
    return corners[0], slacks["max"], slacks["min"]


def worst(reports):
    if not reports:
        raise MeasureError("no timing report")
    corners = [corner_slacks(text) for text in reports]
    names = [corner for corner, _, _ in corners]
    if len(set(names)) != len(names):
        raise MeasureError(f"a corner is timed twice: {', '.join(names)}")
    for corner, setup, hold in corners:
        print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns", file=sys.stderr)
    return min(setup for _, setup, _ in corners), min(hold for _, _, hold in corners)


def compute(args):
    setup, hold = worst([read(path) for path in args.timing])
    return {
        "route_violations": route_violations(read(args.route)),
        "setup_slack_ns":   setup,
        "hold_slack_ns":    hold,
    }


def main(argv=None):
    parser = Parser(prog="measure.flow", description="violations and worst slacks of a routed block")
    parser.add_argument("--route", required=True, help="log of the detailed routing step")
    parser.add_argument("--timing", nargs="+", required=True, help="one timing report a corner")
    return run(parser, compute, argv)


if __name__ == "__main__":
    sys.exit(main())
