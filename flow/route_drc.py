#!/usr/bin/env python3
"""Routing violations of the sequencer's flow."""

import os
import re
import sys


def main():
    work = sys.argv[1]
    log = os.path.join(work, "logs/ihp-sg13g2/eurus_seq/base/5_2_route.log")
    report = os.path.join(work, "reports/ihp-sg13g2/eurus_seq/base/5_route_drc.rpt")

    # Take the router's last count
    with open(log) as text:
        counts = re.findall(r"Number of violations = (\d+)", text.read())
    if not counts:
        print(f"route_drc: no violation count in {log}", file=sys.stderr)
        return 1
    logged = int(counts[-1])

    # Count the entries of the final report
    with open(report) as text:
        listed = len(re.findall(r"^\s*violation type:", text.read(), re.MULTILINE))
    if listed != logged:
        print(f"route_drc: the log gives {logged} violations and the report lists {listed}", file=sys.stderr)
        return 1

    print(f"route_drc = {logged}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, IndexError) as error:
        print(f"route_drc: {error}", file=sys.stderr)
        sys.exit(1)
