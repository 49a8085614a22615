#!/usr/bin/env python3
# ============================================================================
# pin_cap.py  -  output pin capacitance table for the datasheet
# ============================================================================
"""Check the pin_cap bench's log and write its table."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

RATIOS = (1, 4)
LEVELS_MV = (0, 300, 550)
UNIT_NA = 250.0
KNOWN_FF = 50.0
KNOWN_TOLERANCE = 0.005
WIRE_FF = 20.0

# Delay cell capacitor that each ratio serves at 1.6 us
CELL_PF = {1: 0.8, 4: 3.2}


class PinCapError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_figures(log):
    """The last 'name = number' of each name in the bench's log."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", log):
        found[name.lower()] = float(value)
    return found


def figure(found, name):
    if name not in found or not math.isfinite(found[name]):
        raise PinCapError(f"no value for {name}")
    return found[name]


def cases(found):
    """One row a ratio and output level, each checked against the known capacitor and a live core."""
    rows = []
    for ratio in RATIOS:
        for level in LEVELS_MV:
            tag = f"{ratio}x_{level}mv"
            known = figure(found, f"known_{tag}_ff")
            if abs(known / KNOWN_FF - 1) > KNOWN_TOLERANCE:
                raise PinCapError(f"the known {KNOWN_FF:g} fF read back as {known:g} fF at {tag}")
            current = figure(found, f"i_{tag}_na")
            if current < 0.5 * ratio * UNIT_NA:
                raise PinCapError(f"iout0 delivers {current:g} nA at {tag}, under half of {ratio} units")
            row = {"ratio": ratio, "level_mv": level, "current_na": current}
            for key, name in (("cap_ff", f"cap_{tag}_ff"), ("cap_100k_ff", f"cap_{tag}_100k_ff"),
                              ("cap_10meg_ff", f"cap_{tag}_10meg_ff")):
                row[key] = figure(found, name)
                if row[key] <= 0:
                    raise PinCapError(f"{name} is {row[key]:g} fF, not a capacitance")
            rows.append(row)
    return rows


def largest(rows, ratio):
    """The row of the largest capacitance at 1 MHz over the output levels of one ratio."""
    chosen = [row for row in rows if row["ratio"] == ratio]
    if not chosen:
        raise PinCapError(f"no row at {ratio}x")
    return max(chosen, key=lambda row: row["cap_ff"])


def share_pct(cap_ff, ratio):
    return cap_ff / (CELL_PF[ratio] * 1e3) * 100


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def commit_name():
    """The short commit of the tree, marked where tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                                  ":!doc/pin_cap.md"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PinCapError(f"git cannot name the commit ({error})")
    if not commit:
        raise PinCapError("git gave no commit")
    return f"{commit} with uncommitted changes" if changed else commit


def table(rows, commit, command):
    lines = [
        "<!-- Written by make pin-cap; do not edit -->",
        "# Output pin capacitance",
        "",
        f"The figures below were made on commit {commit} by the command below, at",
        "the tt corner, with the unit array extracted and every other block a",
        "schematic.",
        "",
        f"    {command}",
        "",
        "Code 26 is held, and the other outputs sit at 1x into 0.55 V. Each",
        "capacitance is -Im(I)/(2 pi f V) of iout0 and includes the",
        f"{WIRE_FF:g} fF wire load that the top cell estimates on each output, since the",
        "outputs are not drawn yet.",
        "",
        "| Ratio | iout0 (V) | iout0 (nA) | C at 100 kHz (fF) | C at 1 MHz (fF) | C at 10 MHz (fF) |",
        "|-------|-----------|------------|-------------------|-----------------|------------------|",
    ]
    for row in rows:
        lines.append(f"| {row['ratio']}x | {row['level_mv'] / 1000:.2f} | {row['current_na']:.1f} "
                     f"| {row['cap_100k_ff']:.2f} | {row['cap_ff']:.2f} | {row['cap_10meg_ff']:.2f} |")
    lines += [
        "",
        "The largest capacitance at 1 MHz of each ratio is given below against the",
        "delay cell capacitor that the ratio serves at 1.6 us.",
        "",
        "| Ratio | Largest C (fF) | At (V) | Without the wire estimate (fF) | Cell (pF) | Share of the cell |",
        "|-------|----------------|--------|--------------------------------|-----------|-------------------|",
    ]
    for ratio in RATIOS:
        row = largest(rows, ratio)
        lines.append(f"| {ratio}x | {row['cap_ff']:.2f} | {row['level_mv'] / 1000:.2f} "
                     f"| {row['cap_ff'] - WIRE_FF:.2f} | {CELL_PF[ratio]:g} "
                     f"| {share_pct(row['cap_ff'], ratio):.2f}% |")
    lines += [
        "",
        f"A {KNOWN_FF:g} fF cparasitic alone on a pin driven the same way read back",
        f"within {KNOWN_TOLERANCE * 100:g}% in every case.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="run.log of the pin_cap bench")
    parser.add_argument("out", help="Markdown table to write")
    parser.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)
    try:
        rows = cases(read_figures(Path(args.log).read_text(errors="replace")))
        text = table(rows, commit_name(), args.command)
    except (OSError, PinCapError) as error:
        print(f"pin_cap: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
