#!/usr/bin/env python3
# ============================================================================
# ctat_loop.py  -  CTAT loop gain, phase margin and step
# ============================================================================
"""Loop gain of the CTAT loop with the loop broken in .ac, and a small step.

The OTA's feedback gate is the only place where the loop can be broken, and it
lies inside mulref_ctat, so the bench copies that cell with the gate of Minx
brought out as a port. A 1 GH inductor closes the loop for the operating point
and opens it in .ac, where a 1 F capacitor injects the test signal. The step
closes the copy through a source that steps the feedback input by 1 mV.
"""

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from trim_search import SearchError, run_ngspice

CELL = "mulref_ctat"
OPEN_CELL = "mulref_ctat_open"
FEEDBACK_DEVICE = "xminx"
FEEDBACK_NET = "x"
OPEN_NET = "loop_in"

# Step of the feedback input, and the settling band of the step's final change
STEP_VOLTS = 1e-3
STEP_START_US = 10.0
STEP_STOP_US = 20.0
SETTLE_BAND = 0.01


class LoopError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def open_copy(netlist):
    """mulref_ctat with the feedback gate on its own port, as mulref_ctat_open."""
    match = re.search(rf"(?ims)^\.subckt\s+{CELL}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*", netlist)
    if not match:
        raise LoopError(f"no subcircuit {CELL} in the netlist")
    ports, body = match.group(1).split(), match.group(2)
    if FEEDBACK_NET in ports or OPEN_NET in ports:
        raise LoopError(f"{CELL} already has a port {FEEDBACK_NET} or {OPEN_NET}")

    lines, opened = [], 0
    for line in body.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == FEEDBACK_DEVICE:
            if len(fields) < 5 or fields[2] != FEEDBACK_NET:
                raise LoopError(f"{FEEDBACK_DEVICE} has its gate on {fields[2] if len(fields) > 2 else 'nothing'}, "
                                f"not on {FEEDBACK_NET}")
            fields[2] = OPEN_NET
            line = " ".join(fields)
            opened += 1
        lines.append(line)
    if opened != 1:
        raise LoopError(f"{CELL} holds {opened} devices named {FEEDBACK_DEVICE}, not one")
    return (f".subckt {OPEN_CELL} {' '.join(ports)} {FEEDBACK_NET} {OPEN_NET}\n"
            + "\n".join(lines) + f"\n.ends {OPEN_CELL}\n")


def deck(header, netlist, copy, vdd, kind):
    """The reference and the opened cell, loaded by the 93 DAC units into the DAC's sum voltage.

    kind "loop" breaks the loop for .ac, kind "step" closes it through a source
    that steps the OTA's feedback input by STEP_VOLTS.
    """
    if kind == "loop":
        closing = """* Loop break
lbreak  x loop_in 1e9
cinject loop_in inject 1
vinject inject 0 dc 0 ac 1
"""
        analysis = """ac dec 40 1 1e9
let loop = -v(x) / v(loop_in)
wrdata loop.txt real(loop) imag(loop)
"""
    elif kind == "step":
        closing = f"""* Loop closed, feedback input stepped
vstep loop_in x pwl(0 0 {STEP_START_US}u 0 {STEP_START_US + 0.01:g}u {STEP_VOLTS:g})
"""
        analysis = f"""tran 5n {STEP_STOP_US}u 0 20n
wrdata step.txt v(x)
"""
    else:
        raise LoopError(f"unknown deck {kind}")
    return f"""mulref CTAT {kind}
.include {header}
.include {netlist}
{copy}
vdd vdd 0 {vdd:g}

xref   vdd 0 vbp_ref started pd mulref_ref
xctat  vdd 0 vbp_ref started vbp_dac pd x loop_in {OPEN_CELL}
rpd    pd 0 1k
xarray vdd vbp_dac vdd dfix sum sum sum sum sum sum sum
+      sum sum sum sum sum sum sum sum sum sum sum sum sum sum sum sum
+      vdd vdd vdd vdd mulref_array
vfix   dfix 0 0.45
vsum   sum  0 0.45

{closing}
.control
save v(x) v(loop_in)
{analysis}.endc
.end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def read_loop(text):
    """Frequency and complex loop gain from wrdata columns: f, re, f, im."""
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise LoopError(f"loop data line '{line.strip()}' has {len(fields)} columns, not 4")
        try:
            frequency, real, _, imag = (float(field) for field in fields)
        except ValueError as error:
            raise LoopError(f"loop data line '{line.strip()}' is not numeric") from error
        if not all(math.isfinite(value) for value in (frequency, real, imag)):
            raise LoopError("loop data holds a value that is not finite")
        points.append((frequency, complex(real, imag)))
    if len(points) < 10:
        raise LoopError(f"loop data holds {len(points)} points")
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise LoopError("loop data frequencies do not rise")
    return points


def unwrapped_phase(points):
    """Phase of each point in degrees, continuous from the phase at the lowest frequency."""
    phases, previous = [], None
    for _, gain in points:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    return phases


def margins(points):
    """DC gain in dB, unity-gain frequency in Hz, phase margin and gain margin.

    The phase margin is taken at the last crossing of 0 dB, where a loop with a
    zero may cross more than once. A loop whose gain at the lowest frequency is
    not positive and real has its feedback sign wrong, and fails.
    """
    gains = [20 * math.log10(abs(gain)) for _, gain in points]
    phases = unwrapped_phase(points)
    if not -45 < phases[0] < 45:
        raise LoopError(f"loop gain at {points[0][0]:g} Hz has phase {phases[0]:.0f} deg: positive feedback")
    if gains[0] <= 0:
        raise LoopError(f"loop gain at {points[0][0]:g} Hz is {gains[0]:.1f} dB")

    crossings = [index for index in range(1, len(points)) if gains[index - 1] > 0 >= gains[index]]
    if not crossings:
        raise LoopError("loop gain never falls to 0 dB")
    index = crossings[-1]
    share = gains[index - 1] / (gains[index - 1] - gains[index])
    low, high = math.log10(points[index - 1][0]), math.log10(points[index][0])
    unity = 10 ** (low + share * (high - low))
    phase = phases[index - 1] + share * (phases[index] - phases[index - 1])

    gain_margin = math.inf
    for index in range(1, len(points)):
        if phases[index - 1] > -180 >= phases[index]:
            share = (phases[index - 1] + 180) / (phases[index - 1] - phases[index])
            gain_margin = min(gain_margin, -(gains[index - 1] + share * (gains[index] - gains[index - 1])))
    return gains[0], unity, 180 + phase, gain_margin


def step_figures(times, values, start, band=SETTLE_BAND):
    """Overshoot in % of the step and settling time in us after start, from one waveform.

    The step is the change from the value at start to the final value. Settling
    is the last time the waveform lies outside band times the step.
    """
    if len(times) != len(values) or len(times) < 10:
        raise LoopError("step waveform is too short")
    before = [value for time, value in zip(times, values) if time <= start]
    if not before:
        raise LoopError("step waveform starts after the step")
    initial, final = before[-1], values[-1]
    step = final - initial
    if step == 0:
        raise LoopError("the step moved nothing")
    after = [(time, value) for time, value in zip(times, values) if time > start]
    overshoot = max(0.0, max((value - final) / step for _, value in after)) * 100
    outside = [time for time, value in after if abs(value - final) > band * abs(step)]
    settle = (outside[-1] - start) if outside else 0.0
    return overshoot, settle * 1e6


def read_step(text):
    """Time and the top of R_2 from wrdata columns: t, v."""
    times, values = [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise LoopError(f"step data line '{line.strip()}' has {len(fields)} columns, not 2")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise LoopError(f"step data line '{line.strip()}' is not numeric") from error
        times.append(time)
        values.append(value)
    return times, values


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"ctat_loop: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        copy = open_copy(Path(netlist).read_text())
        for kind in ("loop", "step"):
            path = folder / f"ctat_{kind}.sp"
            path.write_text(deck(header, netlist, copy, vdd, kind))
            run_ngspice(path, folder, folder / f"ctat_{kind}.log")
        gain, unity, phase_margin, gain_margin = margins(read_loop((folder / "loop.txt").read_text()))
        times, values = read_step((folder / "step.txt").read_text())
        overshoot, settle = step_figures(times, values, STEP_START_US * 1e-6)
    except (LoopError, SearchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"ctat_loop: {error}", file=sys.stderr)
        return 1
    found = {"gain_db": gain, "unity_khz": unity / 1e3, "phase_margin_deg": phase_margin,
             "gain_margin_db": gain_margin, "step_overshoot_pct": overshoot, "step_settle_us": settle}
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
