#!/usr/bin/env python3
"""Sequencer flow figures, read from the build's reports."""

import argparse
import os
import re
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))

# report file and the figures it must hold exactly once
REPORTS = {
    "route_drc.txt": ["route_drc"],
    "timing_slow.txt": ["setup_slack_slow_ns", "hold_slack_slow_ns", "unconstrained_endpoints_slow"],
    "timing_fast.txt": ["setup_slack_fast_ns", "hold_slack_fast_ns", "unconstrained_endpoints_fast"],
    "gate_checks.txt": ["failures", "checks", "unknown_outputs"],
}
GATE_NAMES = {"failures": "gate_failures", "checks": "gate_checks", "unknown_outputs": "gate_unknown_outputs"}


def read_figures(folder):
    """Every figure of the reports, under the bench's names."""
    figures = {}
    for report, names in REPORTS.items():
        path = os.path.join(folder, report)
        with open(path) as handle:
            text = handle.read()
        for name in names:
            values = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$", text, re.MULTILINE)
            if len(values) != 1:
                raise ValueError(f"{path} holds {len(values)} values of {name}")
            figures[GATE_NAMES.get(name, name) if report == "gate_checks.txt" else name] = float(values[0])

    # Add the endpoints of both corners
    figures["unconstrained_endpoints"] = sum(figures[f"unconstrained_endpoints_{corner}"] for corner in ("slow", "fast"))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", default=os.path.join(ROOT, "build/seq/reports"),
                        help="folder that flow/run.sh writes")
    args = parser.parse_args()

    # Read the reports
    print(f"flow_figures: reading {args.reports}")
    figures = read_figures(args.reports)

    # Print the figures
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        sys.exit(1)
