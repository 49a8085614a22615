#!/usr/bin/env python3
# ============================================================================
# flow_bench.py  -  SAR flow run, route and slack figures
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = Path("ihp-sg13g2") / "mulref_sar" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A slack this large means that no constrained path reached the check.
LARGEST_SLACK_NS = 1e6

# The corner report is written to 0.1 ps.
ROUNDING_NS = 0.0001


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def route_violations(drc_text, route_metrics):
    """Violations in the detailed router's DRC report, checked against its metric."""
    count = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not line[0].isspace() or count == 0:
            raise ReportError(f"DRC report line {number} is not part of a violation: {line.strip()}")

    key = "detailedroute__route__drc_errors"
    if key not in route_metrics:
        raise ReportError(f"the route metrics hold no {key}")
    if route_metrics[key] != count:
        raise ReportError(f"the DRC report lists {count} violations and the route metrics {route_metrics[key]}")
    return count


def corner_slacks(text):
    """Worst setup and hold slack of each corner, in ns, from the corner report."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            if corner in slacks:
                raise ReportError(f"corner {corner} is reported twice")
            slacks[corner] = {}
        elif len(words) == 2 and words[0] in ("setup", "hold") and re.fullmatch(NUMBER, words[1]):
            if corner is None or words[0] in slacks[corner]:
                raise ReportError(f"corner report line {number} has no corner of its own: {line.strip()}")
            value = float(words[1])
            if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
                raise ReportError(f"corner {corner} has no constrained {words[0]} path")
            slacks[corner][words[0]] = value
        else:
            raise ReportError(f"corner report line {number} is not understood: {line.strip()}")

    for name in CORNERS:
        if name not in slacks:
            raise ReportError(f"corner {name} is missing from the corner report")
        for check in ("setup", "hold"):
            if check not in slacks[name]:
                raise ReportError(f"corner {name} has no {check} slack")
    return slacks


def check_stock_worst(slacks, final_metrics):
    """The corner report must agree with the flow's own worst slack over both corners."""
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        stock = final_metrics.get(key)
        if not isinstance(stock, (int, float)):
            raise ReportError(f"the final metrics hold no {key}")
        worst = min(slacks[name][check] for name in CORNERS)
        if abs(worst - stock) > ROUNDING_NS:
            raise ReportError(f"the corner report's worst {check} slack {worst} differs from the flow's {stock:.4f}")


def cell_figures(final_metrics):
    """Standard cell count and area without fill, from the final metrics."""
    figures = {}
    for name, key in (("cell_count", "finish__design__instance__count__stdcell"),
                      ("cell_area_um2", "finish__design__instance__area__stdcell")):
        value = final_metrics.get(key)
        if not isinstance(value, (int, float)) or not value > 0:
            raise ReportError(f"the final metrics hold no positive {key}")
        figures[name] = value
    return figures


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------

def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON ({error})")


def figures(work):
    reports = work / "reports" / RUN
    logs = work / "logs" / RUN

    violations = route_violations(read_text(reports / "5_route_drc.rpt"), read_json(logs / "5_2_route.json"))
    slacks = corner_slacks(read_text(reports / "6_corner_slack.rpt"))
    final_metrics = read_json(logs / "6_report.json")
    check_stock_worst(slacks, final_metrics)

    result = {"route_violations": violations}
    for name in CORNERS:
        result[f"setup_slack_{name}_ns"] = slacks[name]["setup"]
        result[f"hold_slack_{name}_ns"] = slacks[name]["hold"]
    result.update(cell_figures(final_metrics))
    return result


def main():
    if len(sys.argv) > 2:
        print("usage: flow_bench.py [WORK_DIR]", file=sys.stderr)
        return 2
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow_bench: give a work folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(folder).resolve()
    work.mkdir(parents=True, exist_ok=True)

    with open(work / "flow.log", "w") as log:
        status = subprocess.call([str(ROOT / "flow" / "run_flow.sh"), str(work)],
                                 stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if status != 0:
        print(f"flow_bench: the flow failed with status {status}, see {work / 'flow.log'}", file=sys.stderr)
        return 1

    try:
        values = figures(work)
    except ReportError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
