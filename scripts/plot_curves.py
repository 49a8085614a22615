#!/usr/bin/env python3
# ============================================================================
# plot_curves.py  -  datasheet curves from sign-off run folders
# ============================================================================
"""Draw the trim, supply, compliance, matching, drift, CTAT loop and wake curves of the datasheet."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

import ctat_loop
import trim_search

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNERS = ("tt", "slow", "fast")
SUPPLY_VOLTS = (1.08, 1.14, 1.20, 1.26, 1.32)
STAIRS = 12
STAIR_VOLTS = 0.05


class RunError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def values(path, names):
    """The last 'name = number' of each name in a log; every name must be there."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", path.read_text(errors="replace")):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise RunError(f"{path} has no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def stair_currents(path):
    """Compliance stairs from a run log: {(ratio, output): [current at 0, 0.05, ... 0.55 V]}."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    levels = [float(value) for value in
              re.findall(rf"(?m)^\s*i_level\s*=\s*({NUMBER})\s+from=", path.read_text(errors="replace"))]
    if len(levels) != 2 * 4 * STAIRS:
        raise RunError(f"{path} holds {len(levels)} stair currents, not {2 * 4 * STAIRS}")
    table, index = {}, 0
    for ratio in (1, 4):
        for output in range(4):
            table[ratio, output] = levels[index:index + STAIRS]
            index += STAIRS
    return table


def crossing_cases(path):
    """Rows of the crossing code table as {case: {figure: value}}."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    return {row["case"]: {key: float(value) for key, value in row.items() if key != "case"}
            for row in csv.DictReader(lines)}


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def plot_trim(spec, crossings, png, plt):
    labels, codes, ramps = [], [], []
    for corner in CORNERS:
        found = values(spec / "calibrate" / corner / "run.log", ["code", "ramp_us"])
        labels.append(corner)
        codes.append(found["code"])
        ramps.append(found["ramp_us"])
    for case, found in crossing_cases(crossings).items():
        labels.append(case.replace(" tsupply=", "\nsupply "))
        codes.append(found["code"])
        ramps.append(found["ramp_us"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    colours = ["tab:blue"] * len(CORNERS) + ["tab:orange"] * (len(labels) - len(CORNERS))
    left.bar(range(len(labels)), codes, color=colours)
    left.set_ylim(0, 63)
    left.set_ylabel("trim code")
    right.bar(range(len(labels)), ramps, color=colours)
    right.axhspan(1.52, 1.68, color="tab:green", alpha=0.12, label="1.6 us +-5%")
    right.axhline(1.6, color="tab:green", linewidth=0.8)
    right.set_ylim(1.45, 1.72)
    right.set_ylabel("ramp after trim (us)")
    right.legend(loc="lower right", fontsize=7)
    for axis in (left, right):
        axis.set_xticks(range(len(labels)))
        axis.set_xticklabels(labels, rotation=45, ha="right", fontsize=7)
        axis.grid(axis="y", alpha=0.3)
    figure.suptitle("Trim at the corners (blue) and crossings (orange)", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def plot_supply(spec, png, plt):
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        names = [f"i{output}_v{round(volts * 100)}" for volts in SUPPLY_VOLTS for output in range(4)]
        found = values(spec / "supply" / corner / "supply.log", names)
        for output in range(4):
            currents = [found[f"i{output}_v{round(volts * 100)}"] * 1e9 for volts in SUPPLY_VOLTS]
            axis.plot(SUPPLY_VOLTS, currents, marker="o", markersize=3,
                      label=corner if output == 0 else None,
                      color={"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}[corner])
    axis.set_xlabel("supply (V), code held from 1.2 V")
    axis.set_ylabel("output at 1x into 0.55 V (nA)")
    axis.set_title("Output current against supply, four outputs a corner", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def plot_compliance(spec, png, plt):
    volts = [level * STAIR_VOLTS for level in range(STAIRS)]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    for corner in CORNERS:
        table = stair_currents(spec / "compliance" / corner / "run.log")
        for panel, ratio in zip(axes, (1, 4)):
            for output in range(4):
                panel.plot(volts, [current * 1e9 for current in table[ratio, output]], marker="o", markersize=2,
                           label=corner if output == 0 else None,
                           color={"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}[corner])
    for panel, ratio in zip(axes, (1, 4)):
        panel.set_xlabel("output voltage (V)")
        panel.set_ylabel("output current (nA)")
        panel.set_title(f"{ratio}x, code 63", fontsize=9)
        panel.set_ylim(0, None)
        panel.grid(alpha=0.3)
        panel.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def plot_matching(spec, png, plt):
    logs = sorted((spec / "mismatch").glob("tt_sample_*/command.log"))
    if not logs:
        raise RunError(f"no mismatch sample under {spec / 'mismatch'}")
    deviations = {output: [] for output in range(4)}
    for log in logs:
        found = values(log, [f"dev{output}_pct" for output in range(4)])
        for output in range(4):
            deviations[output].append(found[f"dev{output}_pct"])
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    axis.hist([deviations[output] for output in range(4)], bins=12,
              label=[f"iout{output}, sigma {statistics.stdev(deviations[output]):.2f}%" for output in range(4)])
    axis.set_xlabel("deviation from the four-output mean at 1x (%)")
    axis.set_ylabel("samples")
    axis.set_title(f"Matching, {len(logs)} samples at tt, extracted array", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def ptat_ramps(path):
    """Held ramps of the PTAT design before the CTAT share: {corner: [ramp at 0, 27, 85 C]}."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    table = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                table[row["corner"]] = [float(row[f"ramp_{temp}c_us"]) for temp in (0, 27, 85)]
            except (KeyError, TypeError, ValueError) as error:
                raise RunError(f"{path} has a bad row {row}") from error
    missing = [corner for corner in CORNERS if corner not in table]
    if missing:
        raise RunError(f"{path} has no row for {', '.join(missing)}")
    return table


def plot_drift(spec, before, png, plt):
    temps = (0, 27, 85)
    colours = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    ptat = ptat_ramps(before)
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    for corner in CORNERS:
        found = values(spec / "drift" / corner / "command.log", ["ramp_0c_us", "ramp_us", "ramp_85c_us", "code"])
        ramps = [found["ramp_0c_us"], found["ramp_us"], found["ramp_85c_us"]]
        axis.plot(temps, ramps, marker="o", color=colours[corner], label=f"{corner}, code {found['code']:.0f}")
        axis.plot(temps, ptat[corner], marker="x", linestyle="--", color=colours[corner], alpha=0.6,
                  label=f"{corner}, PTAT current")
    axis.axhspan(1.52, 1.68, color="0.9", zorder=0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("held ramp time (us)")
    axis.set_title("Ramp with the code held from 27 C", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def loop_gain(path):
    """Frequency in Hz, gain in dB and phase in degrees from a loop bench's wrdata file."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        points = ctat_loop.read_loop(path.read_text())
    except ctat_loop.LoopError as error:
        raise RunError(f"{path}: {error}") from error
    frequency = [point[0] for point in points]
    gain = [20 * math.log10(abs(point[1])) for point in points]
    return frequency, gain, ctat_loop.unwrapped_phase(points)


def plot_loop(spec, png, plt):
    colours = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True)
    for corner in CORNERS:
        for temp, style in ((0, ":"), (27, "-"), (85, "--")):
            frequency, gain, phase = loop_gain(spec / "ctat_loop" / f"{corner}_temp_{temp}" / "loop.txt")
            label = f"{corner} {temp} C"
            upper.semilogx(frequency, gain, linestyle=style, color=colours[corner], label=label)
            lower.semilogx(frequency, phase, linestyle=style, color=colours[corner])
    upper.axhline(0, color="0.5", linewidth=0.8)
    lower.axhline(-120, color="0.5", linewidth=0.8)
    upper.set_ylabel("loop gain (dB)")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    upper.set_title("CTAT loop, broken at the OTA's feedback gate", fontsize=9)
    upper.legend(fontsize=6, ncol=3)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def wake_curve(path):
    """Time from the fall of pd in us, output 0 over its value before sleep, and pd over vdd."""
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        table = trim_search.read_table(path, len(trim_search.SLEEP_VECTORS))
    except trim_search.SearchError as error:
        raise RunError(str(error)) from error
    times, output, pd = table[0], table[1], table[6]
    high = max(pd)
    falls = [index for index in range(1, len(times)) if pd[index - 1] >= high / 2 > pd[index]]
    if high < 0.5 or not falls:
        raise RunError(f"{path}: pd does not rise and fall")
    wake = times[falls[-1]]
    before = [value for time, value in zip(times, output) if time < trim_search.SLEEP_START_US * 1e-6 - 0.1e-6]
    reference = sum(before[-20:]) / len(before[-20:])
    return ([(time - wake) * 1e6 for time in times], [value / reference for value in output],
            [value / high for value in pd])


def plot_wake(spec, png, plt):
    colours = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    figure, axis = plt.subplots(figsize=(5.5, 3.4))
    highest = 1.1
    for corner in CORNERS:
        time, output, pd = wake_curve(spec / "sleep" / corner / "sleep.txt")
        highest = max(highest, max(output))
        axis.plot(time, output, color=colours[corner], label=f"iout0, {corner}")
        if corner == "tt":
            axis.plot(time, pd, color="0.5", linewidth=0.8, label="pd / vdd")
    axis.axhspan(0.99, 1.01, color="0.85")
    axis.set_xlim(-2, 8)
    axis.set_ylim(-0.05, highest * 1.05)
    axis.set_xlabel("time from the fall of pd (us)")
    axis.set_ylabel("output over its value before sleep")
    axis.set_title("Wake after a 10 us sleep, code held, output 0 at 1x", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("trim", "supply", "compliance", "matching", "drift", "loop", "wake"))
    parser.add_argument("spec", help="the spec folder of a sign-off run of signoff/mulref.toml")
    parser.add_argument("png")
    parser.add_argument("--crossings", default="doc/crossings/codes.csv")
    parser.add_argument("--before", default="doc/drift_ptat.csv", help="held ramps of the PTAT design")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = Path(args.spec)
    try:
        if args.plot == "trim":
            plot_trim(spec, Path(args.crossings), args.png, plt)
        elif args.plot == "supply":
            plot_supply(spec, args.png, plt)
        elif args.plot == "compliance":
            plot_compliance(spec, args.png, plt)
        elif args.plot == "drift":
            plot_drift(spec, Path(args.before), args.png, plt)
        elif args.plot == "loop":
            plot_loop(spec, args.png, plt)
        elif args.plot == "wake":
            plot_wake(spec, args.png, plt)
        else:
            plot_matching(spec, args.png, plt)
    except RunError as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
