#!/usr/bin/env python3
# ============================================================================
# crossing_codes.py  -  trim codes of the crossing calibrate runs
# ============================================================================
"""Collect code, ramp time, tap and ready time of each calibrate run folder."""

import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURES = ("code", "ramp_us", "vth_mv", "ready_us")


def read_figures(log):
    """The last 'name = number' of each figure in an ngspice log; all must be there."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log):
        found[name.lower()] = float(value)
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return [found[name] for name in FIGURES]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv")
    parser.add_argument("runs", nargs="+", help="calibrate bench run folders, each holding one folder a case")
    args = parser.parse_args(argv)

    logs = []
    for runs in args.runs:
        found = sorted(Path(runs).glob("*/run.log"))
        if not found:
            print(f"crossing_codes: no run.log under {runs}", file=sys.stderr)
            return 1
        logs += found
    lines = [f"# Written by scripts/crossing_codes.py from {' and '.join(args.runs)}; do not edit",
             "case," + ",".join(FIGURES)]
    for log in logs:
        try:
            values = read_figures(log.read_text(errors="replace"))
        except ValueError as error:
            print(f"crossing_codes: {log}: {error}", file=sys.stderr)
            return 1
        code, ramp, vth, ready = values
        lines.append(f"{log.parent.name},{code:.0f},{ramp:.4f},{vth:.1f},{ready:.2f}")
    Path(args.csv).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
