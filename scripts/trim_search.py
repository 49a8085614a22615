#!/usr/bin/env python3
# ============================================================================
# trim_search.py  -  transistor trim search and held-code figures
# ============================================================================
"""Trim the analog core as the SAR would, then measure with the code held.

The search runs inside one ngspice process, so that a mismatch sample keeps its
draw from the first trial to the last measurement. Each trial and check ramp
starts from the operating point with the supply up and its code applied, since
a supply ramp from 0 V and the operating point at zero supply cost more than the
trial itself. The held-code runs keep their supply ramp from the operating
point at zero supply, because the outputs still settle for a few us after it
and their figures follow the state that the ramp starts from.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Supply levels of the held-code sweep, in the order they are visited
SWEEP_VOLTS = (1.20, 1.08, 1.14, 1.26, 1.32)
RISE_VOLTS = (1.08, 1.32)
THRESHOLD = 0.5
DRIFT_TEMPS = (0.0, 85.0)
TRIM_TEMP = 27.0
RAMP_US = 1.6

# Sleep run, in us: awake from the operating point, then pd high for the sleep
SLEEP_START_US = 2.0
SLEEP_LEN_US = 10.0
WAKE_RUN_US = 12.0
WAKE_BAND = 0.01
WAKE_CHECK_US = 10.0
# The sleep current is averaged over this last share of the sleep.
SLEEP_TAIL = 0.2
HELD_LINES = ("vbc", "vcn")
SLEEP_VECTORS = (["i(vout0)", "i(vout1)", "i(vout2)", "i(vout3)", "i(vmeter)", "v(pd)"]
                 + ["v(xcore.vbc)", "v(xcore.xdac.vcn)"])

# Search and check ramp timing from the operating point, in us
RELEASE_US = 0.1
TRIAL_US = RELEASE_US + 1.7
CHECK_US = RELEASE_US + 2.0

# A live replica ramp is above this at the sample of any trial code.
RAMP_ALIVE_V = 0.1

# Printed before each held-code run, whose start may need a transient operating point
HELD_MARK = "held run from zero supply"
SEARCH_MARK = "search run"


class SearchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def worst_change(reference, levels, where):
    """Worst change of any output from its reference current over the other levels, in %, and that output."""
    if not reference or any(value <= 0 for value in reference):
        raise SearchError(f"an output delivers no current {where}")
    worst, worst_output = -1.0, -1
    for values in levels:
        if len(values) != len(reference):
            raise SearchError(f"{len(values)} outputs against {len(reference)} {where}")
        for output, (value, held) in enumerate(zip(values, reference)):
            change = abs(value / held - 1) * 100
            if change > worst:
                worst, worst_output = change, output
    return worst, worst_output


def supply_shift(currents):
    """currents[volts] = [output 0..3]. Worst change of any output from its 1.2 V value, in %, and that output."""
    if 1.2 not in currents or len(currents) < 2:
        raise SearchError("the supply sweep needs 1.2 V and at least one other level")
    return worst_change(currents[1.2], currents.values(), "at 1.2 V")


def supply_rise(low, high):
    """Outputs trimmed and held at the low supply, then at the high one. Worst change in %, and that output."""
    return worst_change(low, [high], "at the low supply")


def deviations(values):
    """Each output's deviation from the mean of all outputs, in %."""
    if len(values) < 2:
        raise SearchError("deviations need at least two outputs")
    mean = sum(values) / len(values)
    if mean <= 0:
        raise SearchError("the outputs deliver no current")
    return [(value / mean - 1) * 100 for value in values]


def ramp_alive(least_volts):
    """The lowest ramp level at the sample over a search's trials must show a running reference."""
    if not math.isfinite(least_volts) or least_volts < RAMP_ALIVE_V:
        raise SearchError(f"the replica ramp reached only {least_volts:g} V at a sample; the reference did not start")


def pre_sleep(times, currents, start, stop):
    """Mean of each output over start to stop, from time points and one current list per output."""
    means = []
    for values in currents:
        window = [value for time, value in zip(times, values) if start <= time <= stop]
        if not window:
            raise SearchError(f"no time point between {start:g} and {stop:g} s")
        means.append(sum(window) / len(window))
    if any(mean <= 0 for mean in means):
        raise SearchError("an output delivers no current before sleep")
    return means


def worst_error(values, reference):
    """Worst relative error of any output against its reference, as a fraction."""
    return max(abs(value / held - 1) for value, held in zip(values, reference))


def wake_time(times, currents, reference, wake, band=WAKE_BAND):
    """Time from wake to the last point at which any output is outside band of its reference, in s.

    An output still outside at the end of the run gives the whole run after wake.
    """
    if len(currents) != len(reference):
        raise SearchError(f"{len(currents)} outputs against {len(reference)} references")
    after = [index for index, time in enumerate(times) if time >= wake]
    if len(after) < 2:
        raise SearchError("the run ends before the wake")
    last = wake
    for index in after:
        if worst_error([values[index] for values in currents], reference) > band:
            last = times[index]
    return last - wake


def value_at(times, values, when):
    """A waveform's value at a time, linearly between the points around it."""
    if not times or when < times[0] or when > times[-1]:
        raise SearchError(f"no time point around {when:g} s")
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1 = times[index - 1], times[index]
            share = (when - t0) / (t1 - t0) if t1 > t0 else 1.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def window_mean(times, values, start, stop):
    """Time-weighted mean of a waveform over start to stop."""
    if stop <= start:
        raise SearchError("an empty averaging window")
    area, points = 0.0, [start] + [time for time in times if start < time < stop] + [stop]
    for t0, t1 in zip(points, points[1:]):
        area += (value_at(times, values, t0) + value_at(times, values, t1)) / 2 * (t1 - t0)
    return area / (stop - start)


def read_table(path, columns):
    """wrdata output with one time column: rows of time and the given number of values."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or not re.match(NUMBER, fields[0]):
            continue
        if len(fields) != columns + 1:
            raise SearchError(f"{path}: a row of {len(fields)} fields, not {columns + 1}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise SearchError(f"{path} holds no waveform")
    return [list(column) for column in zip(*rows)]


def crossing(times, values, after, half, rising):
    """First time after a given time at which a waveform crosses a level, or None."""
    for index in range(len(times) - 1):
        v0, v1 = values[index], values[index + 1]
        if times[index] >= after and ((v0 < half <= v1) if rising else (v0 >= half > v1)):
            share = (v0 - half) / (v0 - v1)
            return times[index] + share * (times[index + 1] - times[index])
    return None


def sleep_figures(table, sleep_start, sleep_len):
    """Outputs before sleep, sleep current, wake time and error, held-line droop, from the sleep run."""
    times, outputs, meter, pd = table[0], table[1:5], table[5], table[6]
    if max(pd) < 0.5:
        raise SearchError("pd never rose")
    wake = sleep_start + sleep_len
    wake_at = crossing(times, pd, sleep_start + sleep_len / 2, max(pd) / 2, rising=False)
    if wake_at is None:
        raise SearchError("pd never fell")
    reference = pre_sleep(times, outputs, sleep_start - 0.5e-6, sleep_start - 0.1e-6)
    found = {f"iout{output}_na": value * 1e9 for output, value in enumerate(reference)}
    found["sleep_core_na"] = window_mean(times, meter, wake - SLEEP_TAIL * sleep_len, wake - 0.1e-6) * 1e9
    found["wake_us"] = wake_time(times, outputs, reference, wake_at) * 1e6
    check = wake_at + WAKE_CHECK_US * 1e-6
    found["wake_error_pct"] = worst_error([value_at(times, values, check) for values in outputs], reference) * 100
    settled = sleep_start + min(1e-6, sleep_len / 10)
    for name, values in zip(HELD_LINES, table[7:7 + len(HELD_LINES)]):
        found[f"droop_{name}_mv"] = (value_at(times, values, wake - 0.1e-6) - value_at(times, values, settled)) * 1e3
    return found


def ramp_drift(times_us):
    """Worst ramp time error against 1.6 us over the temperatures given, in %."""
    if not times_us:
        raise SearchError("no ramp time was measured")
    return max(abs(time / RAMP_US - 1) * 100 for time in times_us)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def read_values(text, names):
    """The last 'name = number' line of each name; every name must be there."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text):
        found[name.lower()] = float(value)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SearchError(f"ngspice printed no value for {', '.join(missing)}")
    values = {name: found[name.lower()] for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise SearchError("ngspice printed a value that is not finite")
    return values


def check_log(text, code):
    """An error, or a transient operating point anywhere but at the zero supply of a held run, fails.

    ngspice turns a failed operating point silently into a transient one, which
    can leave the comparator or the reference half switched in a search. At zero
    supply every device is off, and at the slow corner only the transient one
    converges.
    """
    bad = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|aborted|failed!).*$", text)
    held = False
    for line in text.splitlines():
        if line.strip() in (HELD_MARK, SEARCH_MARK):
            held = line.strip() == HELD_MARK
        elif re.search(r"(?i)transient op", line) and not held:
            bad.append(line)
    if code != 0 or bad:
        raise SearchError(f"ngspice failed (exit {code}): {bad[0].strip() if bad else 'no message'}")


def run_ngspice(deck, folder, log):
    """ngspice in batch on one deck, its log written and checked. Returns the output.

    One stream, line-buffered, keeps each note beside the run that printed it.
    """
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(deck)], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=1800)
    log.write_text(done.stdout)
    check_log(done.stdout, done.returncode)
    return done.stdout


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def tie(node, high):
    """A logic input tied through 1 kOhm to vdd where the expression high holds, else to vss.

    The 100 fF of the driving side keeps the PSP models from stopping with a too-small
    time step on a pin that holds little capacitance of its own.
    """
    return (f"rhigh_{node} vdd {node} {{{high} ? 1k : 1T}}\n"
            f"rlow_{node} {node} 0 {{{high} ? 1T : 1k}}\n"
            f"c{node} {node} 0 100f\n")


# ----------------------------------------------------------------------------
# Analog core with its loads
# ----------------------------------------------------------------------------

# Ratio pins at 1x, outputs held at 0.55 V
CORE = """rratio00 ratio0_0 0 1k
rratio01 ratio0_1 0 1k
rratio10 ratio1_0 0 1k
rratio11 ratio1_1 0 1k
rratio20 ratio2_0 0 1k
rratio21 ratio2_1 0 1k
rratio30 ratio3_0 0 1k
rratio31 ratio3_1 0 1k

vout0 iout0 0 0.55
vout1 iout1 0 0.55
vout2 iout2 0 0.55
vout3 iout3 0 0.55

* The SAR's comparator input, one gate input as its synchroniser has
xload cmp_seen cmp vdd 0 sg13g2_buf_1
cload cmp_seen 0 5f

* The core's own supply branch, so that its sleep current can be read
vmeter vdd vdd_core 0
xcore vdd_core 0 ramp_rst cal_en cmp trim0 trim1 trim2 trim3 trim4 trim5
+ ratio0_0 ratio0_1 ratio1_0 ratio1_1 ratio2_0 ratio2_1 ratio3_0 ratio3_1
+ iout0 iout1 iout2 iout3 pd mulref_core

* The core's power-down line, driven through 1 kOhm and low but in a sleep run
rpd pd_source pd 1k
"""


def circuit(header, netlist, trim_volts, extra_options=""):
    ties = "".join(tie(f"trim{bit}", f"b{bit} > 0.5") for bit in range(6))
    return f"""mulref trim search
.include {header}
* KLU carried the PSP models through the comparator flip where the default solver stopped.
* At the slow corner a ramp release stopped on the CTAT leaf's PNP at the
* default 1 pA current tolerance, and 10 pA is 0.1% of a DAC unit.
.option klu abstol=1e-11{extra_options}
.include {netlist}
.include {ROOT}/spice/mulref.spice

.param trim_volts = {trim_volts}
.param phase = 0
.param b0 = 0 b1 = 0 b2 = 0 b3 = 0 b4 = 0 b5 = 0
.param sleep_start = {SLEEP_START_US:g}u
.param sleep_len = {SLEEP_LEN_US:g}u

* Supply steps: phase 0 trims, 1 sweeps 1.08 to 1.32 V, 2 steps straight to
* 1.32 V, 3 holds the supply for the sleep run
.param step1 = {{phase > 2.5 ? trim_volts : (phase > 1.5 ? 1.32 : (phase > 0.5 ? 1.08 : trim_volts))}}
.param step2 = {{phase > 2.5 ? trim_volts : (phase > 1.5 ? 1.32 : (phase > 0.5 ? 1.14 : trim_volts))}}
.param step3 = {{phase > 2.5 ? trim_volts : (phase > 1.5 ? 1.32 : (phase > 0.5 ? 1.26 : trim_volts))}}
.param step4 = {{phase > 2.5 ? trim_volts : (phase > 0.5 ? 1.32 : trim_volts)}}

* The search starts from the operating point with the supply up and releases
* the ramp at {RELEASE_US:g} us. The held runs keep a 1 us supply ramp from zero
* supply, because the outputs are still settling a few us after it.
.param supply_start = {{phase > 0.5 && phase < 2.5 ? 0 : trim_volts}}
.param supply_up = {{phase > 0.5 ? 1e-6 : {RELEASE_US / 2:g}e-6}}
.param release = {{phase > 0.5 ? 4e-6 : {RELEASE_US:g}e-6}}
.param reset_end = {{phase > 0.5 ? trim_volts : 0}}

vsupply vdd 0 pwl(0 {{supply_start}} {{supply_up}} {{trim_volts}} 4u {{trim_volts}}
+ 4.5u {{step1}} 6.5u {{step1}} 7u {{step2}} 9u {{step2}}
+ 9.5u {{step3}} 11.5u {{step3}} 12u {{step4}} 14u {{step4}})

* Logic inputs tied through 1 kOhm to either rail
{ties}{tie("cal_en", "phase < 0.5")}
* Ramp released in the search, held in reset in the sweep
vreset reset_source 0 pwl(0 {{supply_start}} {{supply_up}} {{trim_volts}} {{release}} {{trim_volts}}
+ {{release + 2e-9}} {{reset_end}})
rreset reset_source ramp_rst 1k
creset ramp_rst 0 100f

* Power-down line, high for the sleep of phase 3 alone
.param pd_high = {{phase > 2.5 ? trim_volts : 0}}
vpd pd_source 0 pwl(0 0 {{sleep_start}} 0 {{sleep_start + 2e-9}} {{pd_high}}
+ {{sleep_start + sleep_len}} {{pd_high}} {{sleep_start + sleep_len + 2e-9}} 0)
cpd pd_source 0 100f

{CORE}"""


def temperature(temp):
    """ngspice applies the deck's .temp again at each reset, so the option follows the reset."""
    return f"option temp={temp:g}\n" if temp is not None else ""


def search_control(trim_volts, name="code", trim_temp=None):
    """Six trials, most significant bit first: a bit stays set where cmp is still low 1.6 us after release.

    Each trial starts from the operating point at its own code, where vbp_t has
    settled, as it has after the SAR's SETTLE clocks. The trial code is altered
    on the tie resistors, which needs no reset and so no new parse of the
    netlist. The b parameters follow, for the runs after the next reset.
    """
    bits = "\n".join(f"alterparam b{bit} = 0" for bit in range(6))
    return f"""
echo {SEARCH_MARK}
alterparam trim_volts = {trim_volts}
alterparam phase = 0
{bits}
reset
{temperature(trim_temp)}let {name} = 0
let {name}_ramp_v = 1e3
let weight = 64
foreach bit 5 4 3 2 1 0
  let weight = weight / 2
  alterparam b$bit = 1
  alter rhigh_trim$bit = 1e3
  alter rlow_trim$bit = 1e12
  tran 10n {TRIAL_US:g}u 0 10n
  meas tran t_release when v(ramp_rst)={trim_volts / 2:g} fall=1
  let t_sample = t_release + 1.6u
  meas tran v_sample find v(cmp) at=$&t_sample
  meas tran v_supply find v(vdd) at=$&t_sample
  meas tran v_ramp find v(xcore.ramp) at=$&t_sample
  if v_ramp < {name}_ramp_v
    let {name}_ramp_v = v_ramp
  end
  if v_sample > 0.5 * v_supply
    alterparam b$bit = 0
    alter rhigh_trim$bit = 1e12
    alter rlow_trim$bit = 1e3
  else
    let {name} = {name} + weight
  end
end
print {name}
print {name}_ramp_v
"""


def ramp_control(label, trim_volts, temp=None):
    """The check ramp with the code held, from its release to the cells' fixed threshold.

    Without a temperature it runs on the circuit as the search left it.
    """
    restart = f"reset\n{temperature(temp)}" if temp is not None else ""
    return f"""
echo {SEARCH_MARK}
{restart}tran 10n {CHECK_US:g}u 0 10n
meas tran t_release when v(ramp_rst)={trim_volts / 2:g} fall=1
meas tran t_fixed when v(xcore.ramp)={THRESHOLD:g} rise=1 td={RELEASE_US:g}u
let ramp_{label}_us = (t_fixed - t_release) * 1e6
print ramp_{label}_us
"""


def sweep_control():
    lines = [f"echo {HELD_MARK}", "alterparam phase = 1", "reset", "tran 10n 14u 0 10n"]
    windows = ((1.20, 3.5, 4.0), (1.08, 6.0, 6.5), (1.14, 8.5, 9.0), (1.26, 11.0, 11.5), (1.32, 13.5, 14.0))
    for volts, start, stop in windows:
        tag = f"{round(volts * 100):d}"
        for output in range(4):
            lines.append(f"meas tran i{output}_v{tag} avg i(vout{output}) from={start}u to={stop}u")
            lines.append(f"print i{output}_v{tag}")
    return "\n" + "\n".join(lines) + "\n"


def rise_control():
    """Code trimmed at 1.08 V and held while the supply steps to 1.32 V."""
    lines = [f"echo {HELD_MARK}", "alterparam phase = 2", "reset", "tran 10n 9u 0 10n"]
    for volts, start, stop in ((1.08, 3.5, 4.0), (1.32, 8.5, 9.0)):
        tag = f"{round(volts * 100):d}"
        for output in range(4):
            lines.append(f"meas tran i{output}_rise{tag} avg i(vout{output}) from={start}u to={stop}u")
            lines.append(f"print i{output}_rise{tag}")
    return "\n" + "\n".join(lines) + "\n"


def outputs_control():
    lines = [f"echo {HELD_MARK}", "alterparam phase = 1", "reset", "tran 10n 4u 0 10n"]
    for output in range(4):
        lines.append(f"meas tran i{output}_held avg i(vout{output}) from=3.5u to=4u")
        lines.append(f"print i{output}_held")
    return "\n" + "\n".join(lines) + "\n"


def sleep_control(sleep_len_us, step_us):
    """Code held, supply up, cal_en low and the ramp in reset, then pd high for the sleep and low again."""
    stop = SLEEP_START_US + sleep_len_us + WAKE_RUN_US
    return f"""
echo {SEARCH_MARK}
alterparam phase = 3
alterparam sleep_len = {sleep_len_us:g}u
reset
tran 10n {stop:g}u 0 {step_us:g}u
set wr_singlescale
wrdata sleep.txt {' '.join(SLEEP_VECTORS)}
"""


def build_deck(kind, header, netlist, corner_vdd, sleep_len_us=SLEEP_LEN_US, step_us=1.0):
    # Vectors made before the first tran live in the constant plot and outlast every later run.
    probes = "v(vdd) v(cmp) v(ramp_rst) v(xcore.ramp)" + ("" if kind == "drift" else " i(vout0) i(vout1) i(vout2) i(vout3)")
    if kind == "sleep":
        probes = "v(vdd) v(cmp) v(ramp_rst) v(xcore.ramp) " + " ".join(SLEEP_VECTORS)
    start = (f"\n.control\nsave {probes}\n"
             "let code = 0\nlet code_rise = 0\nlet code_ramp_v = 1e3\nlet code_rise_ramp_v = 1e3\nlet weight = 64\n")
    if kind == "supply":
        low = RISE_VOLTS[0]
        return (circuit(header, netlist, 1.2) + start
                + search_control(1.2) + ramp_control("trim", 1.2) + sweep_control()
                + search_control(low, "code_rise") + ramp_control("rise", low) + rise_control()
                + ".endc\n.end\n")
    if kind == "mismatch":
        return (circuit(header, netlist, corner_vdd) + start
                + search_control(corner_vdd) + ramp_control("trim", corner_vdd) + outputs_control()
                + ".endc\n.end\n")
    if kind == "sleep":
        return (circuit(header, netlist, corner_vdd) + start
                + search_control(corner_vdd) + sleep_control(sleep_len_us, step_us)
                + ".endc\n.end\n")
    if kind == "drift":
        # The slow corner's process trimmed at 27 C stopped on the CTAT leaf's
        # PNP at the first ramp release with the default gmin. 10 pS across a
        # junction is 5 pA at 0.5 V. The same gmin failed the operating point
        # of a mismatch sample, so it is set here alone.
        text = (circuit(header, netlist, corner_vdd, " gmin=1e-11") + start
                + search_control(corner_vdd, trim_temp=TRIM_TEMP) + ramp_control("trim", corner_vdd))
        for temp in DRIFT_TEMPS:
            text += ramp_control(f"t{temp:g}", corner_vdd, temp)
        return text + ".endc\n.end\n"
    raise SearchError(f"unknown bench {kind}")


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def figures(kind, text):
    """The figures that a bench prints, from the values in the ngspice log."""
    searched = read_values(text, ["code", "code_ramp_v"])
    ramp_alive(searched["code_ramp_v"])
    code = searched["code"]
    found = {"code": code, "saturated": float(code in (0, 63))}
    if kind == "sleep":
        return found
    found["ramp_us"] = read_values(text, ["ramp_trim_us"])["ramp_trim_us"]
    if kind == "supply":
        names = [f"i{output}_v{round(volts * 100):d}" for volts in SWEEP_VOLTS for output in range(4)]
        values = read_values(text, names)
        currents = {volts: [values[f"i{output}_v{round(volts * 100):d}"] for output in range(4)] for volts in SWEEP_VOLTS}
        found["shift_pct"], found["worst_output"] = supply_shift(currents)
        found["iout_na"] = currents[1.2][0] * 1e9
        rise = read_values(text, ["code_rise", "code_rise_ramp_v", "ramp_rise_us"]
                           + [f"i{output}_rise{round(volts * 100):d}" for volts in RISE_VOLTS for output in range(4)])
        low, high = ([rise[f"i{output}_rise{round(volts * 100):d}"] for output in range(4)] for volts in RISE_VOLTS)
        ramp_alive(rise["code_rise_ramp_v"])
        found["code_rise"] = rise["code_rise"]
        found["ramp_rise_us"] = rise["ramp_rise_us"]
        found["rise_pct"], found["rise_output"] = supply_rise(low, high)
    elif kind == "mismatch":
        held = read_values(text, [f"i{output}_held" for output in range(4)])
        for output, deviation in enumerate(deviations([held[f"i{output}_held"] for output in range(4)])):
            found[f"dev{output}_pct"] = deviation
        found["iout_na"] = held["i0_held"] * 1e9
    elif kind == "drift":
        times = read_values(text, [f"ramp_t{temp:g}_us" for temp in DRIFT_TEMPS])
        for temp in DRIFT_TEMPS:
            found[f"ramp_{temp:g}c_us"] = times[f"ramp_t{temp:g}_us"]
        found["ramp_drift_pct"] = ramp_drift(list(times.values()))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("supply", "mismatch", "drift", "sleep"))
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
        sleep_len_us = float(os.environ.get("SIGNOFF_SLEEP_US", SLEEP_LEN_US))
    except (KeyError, ValueError) as error:
        print(f"trim_search: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2
    try:
        deck = folder / f"{args.kind}.sp"
        deck.write_text(build_deck(args.kind, header, netlist, corner_vdd, sleep_len_us))
        output = run_ngspice(deck, folder, folder / f"{args.kind}.log")
        found = figures(args.kind, output)
        if args.kind == "sleep":
            table = read_table(folder / "sleep.txt", len(SLEEP_VECTORS))
            found.update(sleep_figures(table, SLEEP_START_US * 1e-6, sleep_len_us * 1e-6))
    except (SearchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
