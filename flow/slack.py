#!/usr/bin/env python3
"""Worst setup and hold slack from OpenSTA's full path reports (flow/flow_sta.tcl writes them).

    python3 flow/slack.py REPORTS_DIR

Reads setup_slow.rpt, setup_fast.rpt, hold_slow.rpt and hold_fast.rpt, one path an endpoint.
A latch that borrows time shows slack 0 in OpenSTA's report; its margin is how much more it could
borrow before its closing edge (max time borrow less actual time borrow), and that is what counts
for it here. Prints setup_slack_CORNER_ns, hold_slack_CORNER_ns and the worst over both corners as
setup_slack_ns and hold_slack_ns. Exits non-zero on a missing report, a report without paths, or
a path whose slack it cannot read.
"""
import re
import sys
from pathlib import Path

NUM = r"(-?\d+(?:\.\d+)?)"


def path_margins(text):
    """One margin a path: its slack, or for a borrowing latch endpoint, the borrow left."""
    margins = []
    for section in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        m = re.search(NUM + r"\s+slack \((MET|VIOLATED)\)", section)
        if not m:
            raise ValueError("a path without a readable slack")
        slack = float(m.group(1))
        if "time borrowed from endpoint" in section:
            mx = re.search(r"max time borrow\s+" + NUM, section)
            ac = re.search(r"actual time borrow\s+" + NUM, section)
            if not (mx and ac):
                raise ValueError("a borrowing latch without its borrowing figures")
            slack = min(slack, float(mx.group(1)) - float(ac.group(1))) if slack < 0 else \
                float(mx.group(1)) - float(ac.group(1))
        margins.append(slack)
    if not margins:
        raise ValueError("no path in the report")
    return margins


def main(folder):
    folder = Path(folder)
    worst = {}
    for kind in ("setup", "hold"):
        for corner in ("slow", "fast"):
            text = (folder / f"{kind}_{corner}.rpt").read_text()
            value = min(path_margins(text))
            print(f"{kind}_slack_{corner}_ns = {value:.3f}")
            worst[kind] = min(worst.get(kind, value), value)
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as err:
        sys.exit(f"slack.py: {err}")
