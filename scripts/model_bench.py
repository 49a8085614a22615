#!/usr/bin/env python3
# ============================================================================
# model_bench.py  -  model characterisation and trim code comparison
# ============================================================================
"""Characterise the analog blocks, run the real-number model on them, and
compare its trim code with the transistors' trim search at the same corner."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim_search import CORE, NUMBER, SearchError, circuit, ramp_alive, read_values, run_ngspice, search_control

ROOT = Path(__file__).resolve().parent.parent

# Codes of the characterisation run. Each bit is steered to the sum at one of
# the two DAC codes, and the ramp runs at the search's first trial code.
RAMP_CODE = 32
DAC_CODES = (21, 42)
TOTAL_UNITS = 93

# Trimmed slope of the comparator run, 0.5 V in 1.6 us
CMP_SLOPE = 0.5 / 1.6e-6

MODEL_SOURCES = ("rtl/mulref_sar.sv", "model/mulref_model.sv", "model/mulref_model_run.sv")
CELL_SOURCES = ("sg13g2_udp.v", "sg13g2_stdcell.v")

PARAMETERS = ("dac_line_a", "dac_unit_gain", "dac_fixed_units",
              *(f"dac_bit{bit}_units" for bit in range(6)),
              "mirror_gain", "replica_gain", "output_unit_gain", "ramp_cap_f",
              "threshold_v", "cmp_delay_s", "cmp_slope_v_per_s", "wake_s")

# The sleep bench as the trim searches run it, in a folder of its own. A deck
# would be given here as its text.
SLEEP_BENCH = ("python3", "scripts/trim_search.py", "sleep")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Characterisation decks
# ----------------------------------------------------------------------------

def device_current(path, kind):
    return f"@n.{path}.n{kind}[ids]"


def bits_of(code):
    return [(code >> bit) & 1 for bit in range(6)]


def trim_source(bit, schedule, vdd):
    """A trim input through 1 kOhm and 100 fF that follows the supply up, then steps with 2 ns edges."""
    level = [vdd * bits_of(code)[bit] for _, code in schedule]
    points = [f"0 0 1u {level[0]:g}"]
    for index in range(1, len(schedule)):
        time = schedule[index][0]
        points.append(f"{time:g}u {level[index - 1]:g} {time + 0.002:g}u {level[index]:g}")
    return (f"vtrim{bit} trim{bit}_source 0 pwl({' '.join(points)})\n"
            f"rtrim{bit} trim{bit}_source trim{bit} 1k\n"
            f"ctrim{bit} trim{bit} 0 100f\n")


# Code 32 with its ramp, released at 4 us as in the search and reset again
# after the slow corner's longest crossing, then the two DAC codes
BLOCK_TIMES = {"release": 4.0, "rearm": 6.4, "dac_b": 7.0, "stop": 7.6}


# The block runs start from all nodes at 0 V (uic), as their supply does, and
# so skip the operating point at zero supply.
def blocks_deck(header, netlist, vdd):
    times = BLOCK_TIMES
    schedule = [(0.0, RAMP_CODE), (times["rearm"], DAC_CODES[0]), (times["dac_b"], DAC_CODES[1])]
    trims = "".join(trim_source(bit, schedule, vdd) for bit in range(6))
    dac = "xcore.xdac"
    probes = {
        "dac_line": device_current("xcore.xctat.xmdac", "sg13_lv_pmos"),
        "fixed": device_current(f"{dac}.xmfix", "sg13_lv_pmos"),
        "sum": device_current(f"{dac}.xmcas_in", "sg13_lv_nmos"),
        **{f"line{index}": device_current(f"{dac}.xmcas_out{index}", "sg13_lv_nmos") for index in range(2)},
        **{f"rep{index}": device_current(f"xcore.xramp.xmcas{index}", "sg13_lv_pmos") for index in range(4)},
        **{f"bit{bit}": device_current(f"{dac}.xmsteer_sum{bit}", "sg13_lv_pmos") for bit in range(6)},
    }
    held = (times["release"] - 0.5, times["release"])
    windows = {DAC_CODES[0]: (times["dac_b"] - 0.3, times["dac_b"]),
               DAC_CODES[1]: (times["stop"] - 0.3, times["stop"])}

    measures = []
    for name in ("dac_line", "sum", "line0", "line1", "rep0", "rep1", "rep2", "rep3"):
        measures.append(f"meas tran {name}_held avg {probes[name]} from={held[0]:g}u to={held[1]:g}u")
    for output in range(4):
        measures.append(f"meas tran out{output}_held avg i(vout{output}) from={held[0]:g}u to={held[1]:g}u")
    measures.append(f"meas tran tap_held avg v(xcore.xcmp.tap) from={held[0]:g}u to={held[1]:g}u")
    measures.append(f"meas tran t_release when v(ramp_rst)={vdd / 2:g} fall=1")
    measures.append(f"meas tran t_cross when v(xcore.ramp)=v(xcore.xcmp.tap) rise=1 td={held[1]:g}u")
    for code, (start, stop) in windows.items():
        measures.append(f"meas tran fixed_{code} avg {probes['fixed']} from={start:g}u to={stop:g}u")
        for bit, on in enumerate(bits_of(code)):
            if on:
                measures.append(f"meas tran bit{bit}_{code} avg {probes[f'bit{bit}']} from={start:g}u to={stop:g}u")
    names = [line.split()[2] for line in measures]

    return f"""mulref model characterisation
.include {header}
* gmin of 10 pS, as in the drift search, for the CTAT leaf's PNP in a run from 0 V
.option klu gmin=1e-11
.include {netlist}
.include {ROOT}/spice/mulref.spice

vsupply vdd 0 pwl(0 0 1u {vdd})

* Trim code steps
{trims}
rcal_en vdd cal_en 1k
ccal_en cal_en 0 100f
vreset reset_source 0 pwl(0 0 1u {vdd} {times['release']}u {vdd} {times['release'] + 0.002}u 0
+ {times['rearm']}u 0 {times['rearm'] + 0.002}u {vdd})
rreset reset_source ramp_rst 1k
creset ramp_rst 0 100f

* Core awake
vpd pd_source 0 0

{CORE}
.control
save v(ramp_rst) v(xcore.ramp) v(xcore.xcmp.tap) i(vout0) i(vout1) i(vout2) i(vout3)
save {' '.join(probes.values())}
tran 10n {times['stop']}u 0 10n uic
{chr(10).join(measures)}
print {' '.join(names)}
.endc
.end
"""


def comparator_deck(header, netlist, vdd):
    """The comparator and its threshold on a ramp of the trimmed slope, loaded as in the cmp bench."""
    start, stop = 5.0, 7.0
    return f"""mulref model comparator delay
.include {header}
.include {netlist}
* gmin of 10 pS, as in the drift search; with the comparator's tail ten times weaker the
* run stopped at the slow corner at the default.
.option gmin=1e-11

vsupply vdd 0 pwl(0 0 1u {vdd})

xref vdd 0 vbp_ref started pd mulref_ref
rpd pd 0 1k
xdut vdd 0 vbp_ref ramp cal_en cmp mulref_cmp

xsync sync_q sync_qn sync_clk cmp sync_rb vdd 0 sg13g2_dfrbp_1
vclk sync_clk 0 0
vrb sync_rb vdd 0

xw_ref  vbp_ref 0 cparasitic c=20f
xw_ramp ramp    0 cparasitic c=20f
xw_cmp  cmp     0 cparasitic c=10f

* Enabled at 1 us, so the tap has 4 us to settle before the ramp
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source cal_en 1k
vramp ramp_source 0 pwl(0 0 {start}u 0 {stop}u {CMP_SLOPE * (stop - start) * 1e-6:g})
rramp ramp_source ramp 1k

.control
save v(ramp) v(xdut.tap) v(cmp)
tran 2n {stop}u 0 5n uic
meas tran t_cross when v(ramp)=v(xdut.tap) rise=1 td={start}u
meas tran t_flip when v(cmp)={vdd / 2:g} rise=1 td={start}u
let cmp_delay = t_flip - t_cross
print cmp_delay
.endc
.end
"""


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def positive(values, name):
    value = abs(values[name])
    if not value > 0 or not math.isfinite(value):
        raise BenchError(f"{name} is {values[name]}, not a current or voltage")
    return value


def parameters(blocks, comparator, wake_us):
    """Model parameters from the values printed by the characterisation runs and the sleep bench."""
    fixed = sum(positive(blocks, f"fixed_{code}") for code in DAC_CODES) / len(DAC_CODES)
    bits = []
    for bit in range(6):
        code = next(code for code in DAC_CODES if bits_of(code)[bit])
        bits.append(positive(blocks, f"bit{bit}_{code}"))
    unit = (fixed + sum(bits)) / TOTAL_UNITS
    dac_line = positive(blocks, "dac_line_held")

    line = positive(blocks, "line0_held") + positive(blocks, "line1_held")
    replica = sum(positive(blocks, f"rep{index}_held") for index in range(4))
    outputs = [positive(blocks, f"out{output}_held") for output in range(4)]
    ramp_s = blocks["t_cross"] - blocks["t_release"]
    if not ramp_s > 0:
        raise BenchError(f"the ramp crossed the tap {ramp_s:g} s after its release")
    threshold = positive(blocks, "tap_held")

    delay = comparator["cmp_delay"]
    if not delay > 0:
        raise BenchError(f"the comparator flipped {delay:g} s after the crossing")

    found = {
        "dac_line_a": dac_line,
        "dac_unit_gain": unit / dac_line,
        "dac_fixed_units": fixed / unit,
        **{f"dac_bit{bit}_units": current / unit for bit, current in enumerate(bits)},
        "mirror_gain": line / positive(blocks, "sum_held"),
        "replica_gain": replica / line,
        "output_unit_gain": sum(outputs) / len(outputs) / line,
        "ramp_cap_f": replica * ramp_s / threshold,
        "threshold_v": threshold,
        "cmp_delay_s": delay,
        "cmp_slope_v_per_s": CMP_SLOPE,
        "wake_s": wake_us * 1e-6,
    }
    return found


def write_parameters(path, values):
    """One 'name value' line per parameter, in the model's order; every name must be there."""
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    for name in PARAMETERS:
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise BenchError(f"{name} = {values[name]} is not a positive finite number")
    width = max(map(len, PARAMETERS))
    lines = ["# mulref model parameters, written by scripts/model_bench.py from its block runs"]
    lines += [f"{name:<{width}}  {values[name]:.9e}" for name in PARAMETERS]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Wake time
# ----------------------------------------------------------------------------

WAKE_LINE = re.compile(rf"(?m)^\s*wake_us\s*=\s*(\S+)\s*$")

# Below 1 ns the figure is taken for seconds printed under the name in us.
WAKE_LEAST_US = 1e-3


def wake_figure(text):
    """The one wake_us figure of a sleep bench run, in us; none, two or a bad value fails."""
    values = WAKE_LINE.findall(text)
    if len(values) != 1:
        raise BenchError(f"the sleep bench printed wake_us {len(values)} times, not once")
    if not re.fullmatch(NUMBER, values[0]):
        raise BenchError(f"the sleep bench printed wake_us = {values[0]}, not a number")
    wake_us = float(values[0])
    if not math.isfinite(wake_us) or wake_us < WAKE_LEAST_US:
        raise BenchError(f"wake_us = {values[0]} is not a wake time in us")
    return wake_us


def sleep_deck(text, header, netlist):
    """A deck's text with the sign-off header and netlist after its title line.

    Relative includes are taken from benches/, where every deck of the
    project lives, and $ROOT is the project's root, as for a deck that
    signoff runs itself.
    """
    title, _, body = text.partition("\n")

    def absolute(match):
        path = Path(match["path"].replace("$ROOT", str(ROOT)))
        return f"{match['card']}{path if path.is_absolute() else (ROOT / 'benches' / path).resolve()}"

    body = re.sub(r"(?im)^(?P<card>\.(?:include|inc|lib)\s+)(?P<path>\S+)", absolute, body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body.replace('$ROOT', str(ROOT))}"


def sleep_wake_us(bench, folder, header, netlist):
    """wake_us from one run of the sleep bench at this corner.

    bench is a command, as a sequence of words run from the project's root
    with the sign-off environment, or a deck's text, run in ngspice.
    """
    folder.mkdir(exist_ok=True)
    log = folder / "sleep.log"
    if isinstance(bench, str):
        deck = folder / "sleep.sp"
        deck.write_text(sleep_deck(bench, header, netlist))
        return wake_figure(run_ngspice(deck, folder, log))

    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist)
    done = subprocess.run(list(bench), cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=1800)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"the sleep bench '{' '.join(bench)}' failed (exit {done.returncode}); see {log}")
    return wake_figure(done.stdout)


# ----------------------------------------------------------------------------
# Model run
# ----------------------------------------------------------------------------

MODEL_FIGURES = ("model_code", "model_ramp_us", "model_cmp_delay_ns", "model_ready_us", "model_wake_us")


def model_figures(text, code):
    """The model run's printed figures; a fatal message, a failed exit or a missing figure fails."""
    bad = re.findall(r"(?im)^.*\b(?:fatal|error)\b.*$", text)
    if code != 0 or bad:
        raise BenchError(f"the model run failed (exit {code}): {bad[0].strip() if bad else 'no message'}")
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})$", text):
        found[name] = float(value)
    missing = [name for name in MODEL_FIGURES if name not in found]
    if missing:
        raise BenchError(f"the model run printed no {', '.join(missing)}")
    if found["model_code"] != int(found["model_code"]) or not 0 <= found["model_code"] <= 63:
        raise BenchError(f"the model ended at code {found['model_code']:g}")
    return {name: found[name] for name in MODEL_FIGURES}


def run_model(folder, params):
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
    image = folder / "mulref_model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "mulref_model_run",
                               *(str(cells / name) for name in CELL_SOURCES),
                               *(str(ROOT / name) for name in MODEL_SOURCES)],
                              capture_output=True, text=True, timeout=300)
    (folder / "model_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed (exit {compiled.returncode}); see model_compile.log")
    done = subprocess.run(["vvp", "-n", str(image), f"+mulref_params={params}"],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "model_run.log").write_text(done.stdout + done.stderr)
    return model_figures(done.stdout + done.stderr, done.returncode)


# ----------------------------------------------------------------------------
# Transistor runs
# ----------------------------------------------------------------------------

def search_deck(header, netlist, vdd):
    return (circuit(header, netlist, vdd)
            + "\n.control\nsave v(vdd) v(cmp) v(ramp_rst) v(xcore.ramp)\nlet code = 0\nlet code_ramp_v = 1e3\nlet weight = 64\n"
            + search_control(vdd) + ".endc\n.end\n")


def ngspice(folder, name, deck, names):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    return read_values(run_ngspice(path, folder, folder / f"{name}.log"), names)


def block_names():
    names = ["dac_line_held", "sum_held", "line0_held", "line1_held", *(f"rep{index}_held" for index in range(4)),
             *(f"out{output}_held" for output in range(4)), "tap_held", "t_release", "t_cross"]
    for code in DAC_CODES:
        names.append(f"fixed_{code}")
        names += [f"bit{bit}_{code}" for bit, on in enumerate(bits_of(code)) if on]
    return names


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model_bench: the sign-off environment is incomplete ({error})", file=sys.stderr)
        return 2

    # The search is the longest run, so it goes alongside the other runs.
    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            search = pool.submit(ngspice, folder, "search", search_deck(header, netlist, vdd), ["code", "code_ramp_v"])
            blocks = ngspice(folder, "blocks", blocks_deck(header, netlist, vdd), block_names())
            comparator = ngspice(folder, "comparator", comparator_deck(header, netlist, vdd), ["cmp_delay"])
            wake_us = sleep_wake_us(SLEEP_BENCH, folder / "sleep", header, netlist)
            searched = search.result()
            ramp_alive(searched["code_ramp_v"])
            transistor_code = searched["code"]
        found = parameters(blocks, comparator, wake_us)
        params = folder / "mulref_params.txt"
        write_parameters(params, found)
        model = run_model(folder, params)
    except (BenchError, SearchError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    # A code at either end of the range agrees without showing anything.
    figures = {
        "code_diff_lsb": abs(model["model_code"] - transistor_code),
        "model_code": model["model_code"],
        "transistor_code": transistor_code,
        "saturated": float(transistor_code in (0, 63) or model["model_code"] in (0, 63)),
        "model_ramp_us": model["model_ramp_us"],
        "model_cmp_delay_ns": model["model_cmp_delay_ns"],
        "model_ready_us": model["model_ready_us"],
        "model_wake_us": model["model_wake_us"],
        "wake_us": wake_us,
        **found,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
