#!/usr/bin/env python3
# ============================================================================
# plot_calibrate.py  -  calibrate waveforms to a datasheet plot
# ============================================================================
"""Plot the supply, ramp, comparator, trim code, iout0 and supply current of a calibrate run."""

import argparse
import re
import sys
from pathlib import Path

import numpy


def read_raw(path):
    """{vector name: values} from an ngspice raw file with real binary data."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace")
    points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
    count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", header.split("Variables:")[-1])[:count]
    values = numpy.frombuffer(data[marker + 8:marker + 8 + points * count * 8], dtype="<f8")
    if len(names) != count or values.size != points * count:
        raise ValueError(f"{path} holds fewer values than its header says")
    table = values.reshape(points, count)
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def calibrating_current(wave, window=100e-9):
    """Supply current less the delivered outputs, averaged over a sliding window.

    Returns the time axis, the averaged current in A, the peak of that average
    and the mean current from reset release, or the end of the supply ramp if
    later, to the fall of cal_en, and those two instants.
    """
    time = wave["time"]
    drawn = -wave["i(vsupply)"] - sum(wave[f"i(vout{output})"] for output in range(4))
    grid = numpy.arange(time[0], time[-1], 1e-9)
    current = numpy.interp(grid, time, drawn)
    kernel = int(round(window / 1e-9))
    average = numpy.convolve(current, numpy.ones(kernel) / kernel, mode="same")
    half = wave["v(vdd)"].max() / 2
    released = time[numpy.argmax(wave["v(rst_n)"] > half)]
    enabled = wave["v(xdut.cal_en)"] > half
    after = numpy.nonzero(enabled & (time > released))[0]
    if after.size == 0:
        raise ValueError("cal_en never rises after reset release")
    cal_off = time[after[-1]]
    # Charging current while the supply still ramps is not the circuit's own.
    supply_up = time[numpy.argmax(wave["v(vdd)"] > 0.999 * wave["v(vdd)"].max())]
    inside = (grid > max(released, supply_up) + window) & (grid < cal_off)
    return grid, average, average[inside].max(), current[inside].mean(), released, cal_off


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("png")
    parser.add_argument("--title", default="calibrate, typical corner")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = read_raw(args.raw)
    time = wave["time"] * 1e6
    supply = wave["v(vdd)"]
    half = supply.max() / 2
    code = sum((wave[f"v(trim{bit})"] > half) * 2 ** bit for bit in range(6))

    figure, axes = plt.subplots(6, 1, figsize=(8, 9.5), sharex=True)
    axes[0].plot(time, supply, label="vdd")
    axes[0].plot(time, wave["v(rst_n)"], label="rst_n")
    axes[0].plot(time, wave["v(ready)"], label="ready")
    axes[0].set_ylabel("V")

    axes[1].plot(time, wave["v(xdut.xcore.ramp)"], label="ramp")
    axes[1].plot(time, wave["v(xdut.xcore.xcmp.tap)"], label="tap")
    axes[1].plot(time, wave["v(xdut.ramp_rst)"] * 0.5, label="ramp_rst / 2", alpha=0.5)
    axes[1].set_ylim(-0.05, 0.8)
    axes[1].set_ylabel("V")

    axes[2].plot(time, wave["v(xdut.cmp)"], label="cmp")
    axes[2].plot(time, wave["v(xdut.cal_en)"], label="cal_en", alpha=0.6)
    axes[2].set_ylabel("V")

    axes[3].step(time, code, where="post", label="trim code")
    axes[3].set_ylabel("code")

    axes[4].plot(time, wave["i(vout0)"] * 1e9, label="iout0")
    axes[4].set_ylabel("nA")
    axes[4].set_ylim(-20, 500)

    grid, average, peak, mean, released, cal_off = calibrating_current(wave)
    axes[5].plot(grid * 1e6, average * 1e6, label="idd less outputs, 100 ns average")
    axes[5].set_ylabel("uA")
    axes[5].set_ylim(0, None)
    axes[5].set_xlabel("time (us)")
    print(f"idd_calibrating_peak_ua = {peak * 1e6:.3f}")
    print(f"idd_calibrating_mean_ua = {mean * 1e6:.3f}")
    print(f"reset_release_us = {released * 1e6:.3f}")
    print(f"cal_en_fall_us = {cal_off * 1e6:.3f}")

    for axis in axes:
        axis.legend(loc="upper left", fontsize=7, ncol=3)
        axis.grid(alpha=0.3)
    axes[0].set_title(args.title)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
