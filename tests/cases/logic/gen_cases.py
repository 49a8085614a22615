#!/usr/bin/env python3
# ============================================================================
# gen_cases.py  -  model parameter files of the logic bench
# ============================================================================
"""Write the model parameter files of the logic bench into this folder.

Each case takes one model corner and sets the ramp capacitance so that the
search ends at a chosen code, or so that one trial code crosses just before or
just after a given clock edge. Run it again after changing a table below and
commit the files with it.
"""

import math
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
PERIOD_NS = 100.0
DECISION_EDGE = 16
EDGE_OFFSET_NS = 1.0
MIN_MARGIN_NS = 0.05

# ----------------------------------------------------------------------------
# Model corners
# ----------------------------------------------------------------------------

# Bit weights as a measured DAC would give them, kept monotonic. The wake
# times lie within the wake row's 5 us and end in an odd nanosecond, so that
# the end of a wake falls on no clock edge or sample of the logic bench.
CORNERS = {
    "typical": {
        "dac_line_a":        0.23e-6,
        "dac_unit_gain":     0.0387,
        "dac_fixed_units":   30.0,
        "dac_bits":          (1.01, 1.99, 4.02, 7.97, 16.05, 31.90),
        "mirror_gain":       2.0,
        "replica_gain":      1.0,
        "output_unit_gain":  0.25,
        "threshold_v":       0.5,
        "cmp_delay_s":       17e-9,
        "cmp_slope_v_per_s": 3.125e5,
        "wake_s":            2.137e-6,
    },
    "slow": {
        "dac_line_a":        0.21e-6,
        "dac_unit_gain":     0.0394,
        "dac_fixed_units":   30.2,
        "dac_bits":          (0.98, 2.03, 3.96, 8.04, 15.90, 32.20),
        "mirror_gain":       1.97,
        "replica_gain":      0.99,
        "output_unit_gain":  0.248,
        "threshold_v":       0.497,
        "cmp_delay_s":       25e-9,
        "cmp_slope_v_per_s": 2.8e5,
        "wake_s":            3.863e-6,
    },
    "fast": {
        "dac_line_a":        0.26e-6,
        "dac_unit_gain":     0.0367,
        "dac_fixed_units":   29.8,
        "dac_bits":          (1.02, 1.97, 4.03, 7.95, 16.10, 31.80),
        "mirror_gain":       2.03,
        "replica_gain":      1.01,
        "output_unit_gain":  0.252,
        "threshold_v":       0.503,
        "cmp_delay_s":       12e-9,
        "cmp_slope_v_per_s": 3.4e5,
        "wake_s":            1.371e-6,
    },
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

# (name, corner, kind, value): "code" ends the search at that code, "first"
# and "last" put code 0 or code 63 at that many ns from the decision edge, and
# "edge" puts a trial code at (edge, offset in ns).
CASES = (
    ("typical_code00",      "typical", "code",  0),
    ("typical_code07",      "typical", "code",  7),
    ("typical_code27",      "typical", "code",  27),
    ("typical_code47",      "typical", "code",  47),
    ("typical_code63",      "typical", "last",  12.0),
    ("typical_below_range", "typical", "first", -40.0),
    ("typical_above_range", "typical", "last",  100.0),
    ("slow_code00",         "slow",    "code",  0),
    ("slow_code27",         "slow",    "code",  27),
    ("slow_code47",         "slow",    "code",  47),
    ("fast_code07",         "fast",    "code",  7),
    ("fast_code27",         "fast",    "code",  27),
    ("fast_code63",         "fast",    "last",  12.0),
    ("edge15_before_trial32", "typical", "edge", (32, 15, -EDGE_OFFSET_NS)),
    ("edge15_after_trial32",  "typical", "edge", (32, 15, EDGE_OFFSET_NS)),
    ("edge16_before_trial32", "typical", "edge", (32, 16, -EDGE_OFFSET_NS)),
    ("edge16_after_trial32",  "typical", "edge", (32, 16, EDGE_OFFSET_NS)),
    ("edge17_before_trial32", "typical", "edge", (32, 17, -EDGE_OFFSET_NS)),
    ("edge17_after_trial32",  "typical", "edge", (32, 17, EDGE_OFFSET_NS)),
    ("edge16_before_trial28", "typical", "edge", (28, 16, -EDGE_OFFSET_NS)),
    ("edge16_after_trial28",  "typical", "edge", (28, 16, EDGE_OFFSET_NS)),
    ("edge16_before_trial27", "slow",    "edge", (27, 16, -EDGE_OFFSET_NS)),
    ("edge16_after_trial27",  "slow",    "edge", (27, 16, EDGE_OFFSET_NS)),
)


class CaseError(Exception):
    pass


# ----------------------------------------------------------------------------
# Model equations
# ----------------------------------------------------------------------------

def replica_current(corner, code):
    units = corner["dac_fixed_units"] + sum(weight for bit, weight in enumerate(corner["dac_bits"]) if code >> bit & 1)
    return corner["dac_line_a"] * corner["dac_unit_gain"] * units * corner["mirror_gain"] * corner["replica_gain"]


def crossing_ns(corner, cap, code):
    """Release to the comparator's rising edge, in ns."""
    slope = replica_current(corner, code) / cap
    delay = corner["cmp_delay_s"] * math.sqrt(corner["cmp_slope_v_per_s"] / slope)
    return (corner["threshold_v"] / slope + delay) * 1e9


def solve_cap(corner, crossing):
    """Ramp capacitance for which crossing(cap) = 0, by bisection."""
    low, high = 0.1e-12, 50e-12
    if crossing(low) * crossing(high) > 0:
        raise CaseError("no ramp capacitance between 0.1 pF and 50 pF meets the case")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if crossing(low) * crossing(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def search(corner, cap):
    """Codes tried by the SAR, and the code it ends at."""
    code, trials = 0, []
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        trials.append(trial)
        if crossing_ns(corner, cap, trial) >= DECISION_EDGE * PERIOD_NS:
            code = trial
    return trials, code


def ideal_code(corner, cap):
    """Largest code whose comparator has not flipped by the decision edge, or 0."""
    late = [code for code in range(64) if crossing_ns(corner, cap, code) >= DECISION_EDGE * PERIOD_NS]
    return max(late, default=0)


# ----------------------------------------------------------------------------
# Case files
# ----------------------------------------------------------------------------

def case_cap(corner, kind, value):
    edge_ns = DECISION_EDGE * PERIOD_NS
    if kind == "code":
        return solve_cap(corner, lambda cap: crossing_ns(corner, cap, value) + crossing_ns(corner, cap, value + 1) - 2 * edge_ns)
    if kind == "first":
        return solve_cap(corner, lambda cap: crossing_ns(corner, cap, 0) - edge_ns - value)
    if kind == "last":
        return solve_cap(corner, lambda cap: crossing_ns(corner, cap, 63) - edge_ns - value)
    trial, edge, offset = value
    return solve_cap(corner, lambda cap: crossing_ns(corner, cap, trial) - edge * PERIOD_NS - offset)


def check_case(name, corner, kind, value, cap):
    currents = [replica_current(corner, code) for code in range(64)]
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise CaseError(f"{name}: the DAC is not monotonic")
    edge_ns = DECISION_EDGE * PERIOD_NS
    closest = min(abs(crossing_ns(corner, cap, code) - edge_ns) for code in range(64))
    if closest < MIN_MARGIN_NS:
        raise CaseError(f"{name}: a code crosses {closest:.3f} ns from the decision edge")
    trials, code = search(corner, cap)
    if code != ideal_code(corner, cap):
        raise CaseError(f"{name}: the search ends at {code}, the ideal code is {ideal_code(corner, cap)}")
    if kind == "code" and code != value:
        raise CaseError(f"{name}: the search ends at {code}, not {value}")
    if kind == "edge" and value[0] not in trials:
        raise CaseError(f"{name}: code {value[0]} is never tried")
    return code


def case_text(name, corner, kind, value, cap, code):
    if kind == "edge":
        trial, edge, offset = value
        side = "before" if offset < 0 else "after"
        about = f"trial code {trial} crosses {abs(offset):g} ns {side} edge {edge}, search ends at code {code}"
    else:
        about = f"search ends at code {code}"
    bits = corner["dac_bits"]
    rows = [
        ("dac_line_a",        corner["dac_line_a"]),
        ("dac_unit_gain",     corner["dac_unit_gain"]),
        ("dac_fixed_units",   corner["dac_fixed_units"]),
        *((f"dac_bit{bit}_units", weight) for bit, weight in enumerate(bits)),
        ("mirror_gain",       corner["mirror_gain"]),
        ("replica_gain",      corner["replica_gain"]),
        ("output_unit_gain",  corner["output_unit_gain"]),
        ("ramp_cap_f",        cap),
        ("threshold_v",       corner["threshold_v"]),
        ("cmp_delay_s",       corner["cmp_delay_s"]),
        ("cmp_slope_v_per_s", corner["cmp_slope_v_per_s"]),
        ("wake_s",            corner["wake_s"]),
    ]
    lines = [
        "# " + "=" * 76,
        f"# {name}.params  -  model parameters of one logic case",
        "# " + "=" * 76,
        "# Written by tests/cases/logic/gen_cases.py; do not edit.",
        f"# {corner_name(corner).capitalize()} corner, {about}.",
        "",
    ]
    lines += [f"{key:<20} {number:.12g}" for key, number in rows]
    return "\n".join(lines) + "\n"


def corner_name(corner):
    return next(name for name, values in CORNERS.items() if values is corner)


def main():
    written = set()
    for name, corner_key, kind, value in CASES:
        corner = CORNERS[corner_key]
        try:
            cap = case_cap(corner, kind, value)
            code = check_case(name, corner, kind, value, cap)
        except CaseError as error:
            print(f"gen_cases: {error}", file=sys.stderr)
            return 1
        path = FOLDER / f"{name}.params"
        path.write_text(case_text(name, corner, kind, value, cap, code))
        written.add(path.name)
        print(f"{path.name}: ramp_cap_f {cap * 1e12:.4f} pF, code {code}")
    stale = [path.name for path in FOLDER.glob("*.params") if path.name not in written]
    if stale:
        print(f"gen_cases: files of no case left in the folder: {', '.join(sorted(stale))}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
