#!/usr/bin/env python3
"""The flow's figures for the sign-off: worst setup and hold slack over the slow and fast corners
(from the corner report that flow/corners.tcl writes) and the detailed router's violations.

    python3 flow/figures.py CORNERS_RPT ROUTE_DRC_RPT ROUTE_JSON

prints setup_slack_ns, hold_slack_ns and route_drc, or an error line and exit status 1 when a file
is missing, a corner or check is absent, a slack does not read as a number, or the router's report
and its own count of violations disagree.
"""
import json
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


class Refused(Exception):
    pass


def corner_slacks(text):
    """{(corner, check): worst slack over the path groups} from the sections of 6_corners.rpt."""
    slacks = {}
    key = None
    rows = None
    for line in text.splitlines():
        head = re.match(r"^== (\S+) (\S+)\s*$", line)
        if head:
            key = (head.group(1), head.group(2))
            if key in slacks:
                raise Refused(f"section {key[0]} {key[1]} twice")
            slacks[key] = []
            rows = False
            continue
        if key is None or not line.strip():
            continue
        if line.startswith("Group"):
            continue
        if set(line.strip()) == {"-"}:
            rows = True
            continue
        if not rows:
            raise Refused(f"unexpected line in {key[0]} {key[1]}: {line.strip()}")
        parts = line.split()
        if len(parts) != 2 or not NUMBER.match(parts[1]):
            raise Refused(f"unreadable slack in {key[0]} {key[1]}: {line.strip()}")
        slacks[key].append(float(parts[1]))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise Refused(f"no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def route_violations(rpt_text, route_json):
    """Violations in the detailed router's report; its own final count must agree."""
    count = sum(1 for line in rpt_text.splitlines() if re.match(r"^\s*violation type:", line))
    metrics = json.loads(route_json)
    if "detailedroute__route__drc_errors" not in metrics:
        raise Refused("the router's log has no violation count")
    own = metrics["detailedroute__route__drc_errors"]
    if not isinstance(own, int) or own != count:
        raise Refused(f"the router counts {own} violations, its report lists {count}")
    return count


def main(argv):
    if len(argv) != 4:
        raise Refused("usage: figures.py CORNERS_RPT ROUTE_DRC_RPT ROUTE_JSON")
    try:
        texts = [open(p).read() for p in argv[1:]]
    except OSError as e:
        raise Refused(f"{e.filename}: {e.strerror}")
    worst = corner_slacks(texts[0])
    try:
        drc = route_violations(texts[1], texts[2])
    except ValueError:
        raise Refused("the router's log is not JSON")
    for corner in CORNERS:
        print(f"{corner}: setup {worst[(corner, 'setup')]:.4f} ns, hold {worst[(corner, 'hold')]:.4f} ns")
    print(f"setup_slack_ns = {min(worst[(c, 'setup')] for c in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(worst[(c, 'hold')] for c in CORNERS):.4f}")
    print(f"route_drc = {drc}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except Refused as e:
        print(f"Error: figures.py: {e}")
        sys.exit(1)
