#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  -  Icarus calibration and reset runs on the model
# ============================================================================
"""Run the self-checking logic testbench on every case and print its counts."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
SOURCES = ("model/mulref_model.sv", "rtl/mulref_sar.sv", "tests/logic/tb_mulref_logic.sv")
TOP = "tb_mulref_logic"
CLOCK_LIMIT = 2000

# Second resets, by case and clock after the first release
RESET_RUNS = (
    ("typical_code27",        1),     # SYNC
    ("typical_code27",        48),    # first ramp
    ("typical_code27",        103),   # ramp of bit 3
    ("edge16_before_trial28", 113),   # decision of bit 3
    ("slow_code47",           148),   # ramp of bit 1
    ("typical_code63",        198),   # check ramp
    ("fast_code07",           210),   # HOLD
)

# Sleep runs, by case and sleep case of the testbench
SLEEP_RUNS = (
    ("typical_code27",        "before_ready"),    # held off until ready
    ("slow_code47",           "after_ready"),     # sleep and wake, code held
    ("fast_code07",           "clock_stopped"),   # sleep and wake with no clock
    ("typical_code63",        "reset_running"),   # reset in sleep, clock running
    ("slow_code27",           "reset_stopped"),   # reset in sleep, clock stopped
    ("typical_code07",        "short_pulse"),     # 40 ns sleep, in the search and after ready
    ("edge16_before_trial28", "toggle_search"),   # sleep toggling through the search
)

CASE_LINE = re.compile(
    r"CASE (?P<name>\S+) checks = (?P<checks>\d+) failures = (?P<failures>\d+) "
    r"unknown_outputs = (?P<unknown>\d+) code = (?P<code>-?\d+) ideal = (?P<ideal>\d+) "
    r"ready_clock = (?P<ready>-?\d+) clocks = (?P<clocks>\d+)")
DETAIL_LINE = re.compile(r"(?P<kind>FAIL|UNKNOWN) (?P<name>\S+): .+")


class BenchError(Exception):
    pass


@dataclass
class RunResult:
    name: str
    checks: int
    failures: int
    unknown_outputs: int
    code: int
    ideal: int
    ready_clock: int
    clocks: int
    details: list


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

def parse_run(name, stdout, stderr, returncode):
    """One vvp run's result. Anything but its summary, FAIL and UNKNOWN lines is an error."""
    if returncode != 0:
        raise BenchError(f"{name}: vvp exited with {returncode}")
    summary, details = None, []
    for line in (stdout + stderr).splitlines():
        if not line.strip():
            continue
        case = CASE_LINE.fullmatch(line)
        detail = DETAIL_LINE.fullmatch(line)
        if case:
            if summary is not None:
                raise BenchError(f"{name}: two summary lines")
            summary = case
        elif detail and summary is None:
            details.append(line)
        else:
            raise BenchError(f"{name}: unexpected line: {line}")
    if summary is None:
        raise BenchError(f"{name}: the run ended without its summary")
    if summary["name"] != name:
        raise BenchError(f"{name}: summary of {summary['name']}")
    if any(DETAIL_LINE.fullmatch(line)["name"] != name for line in details):
        raise BenchError(f"{name}: a check names another case")

    result = RunResult(name, int(summary["checks"]), int(summary["failures"]), int(summary["unknown"]),
                       int(summary["code"]), int(summary["ideal"]), int(summary["ready"]), int(summary["clocks"]),
                       details)
    fail_lines = sum(line.startswith("FAIL ") for line in details)
    unknown_lines = len(details) - fail_lines
    if result.checks == 0:
        raise BenchError(f"{name}: no check ran")
    if (result.failures > 0) != (fail_lines > 0):
        raise BenchError(f"{name}: {result.failures} failures against {fail_lines} FAIL lines")
    if (result.unknown_outputs > 0) != (unknown_lines > 0):
        raise BenchError(f"{name}: {result.unknown_outputs} unknown outputs against {unknown_lines} UNKNOWN lines")
    return result


def totals(results):
    """Figures over all runs."""
    if not results:
        raise BenchError("no run to count")
    return {
        "failures":        sum(result.failures for result in results),
        "unknown_outputs": sum(result.unknown_outputs for result in results),
        "runs":            len(results),
        "checks":          sum(result.checks for result in results),
        "code_misses":     sum(result.code != result.ideal for result in results),
        "ready_clock_min": min(result.ready_clock for result in results),
        "ready_clock_max": max(result.ready_clock for result in results),
    }


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compile_bench(folder):
    cell_folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = [cell_folder / "sg13g2_udp.v", cell_folder / "sg13g2_stdcell.v"]
    for path in cells + [ROOT / source for source in SOURCES]:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = folder / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", TOP, *map(str, cells), *(str(ROOT / source) for source in SOURCES)]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog exited with {done.returncode}, see {folder / 'iverilog.log'}")
    return image


def run_case(image, folder, log, name, params, reset_clock=0, sleep=None):
    command = ["vvp", "-n", str(image), f"+mulref_params={params}", f"+case={name}", f"+clock_limit={CLOCK_LIMIT}"]
    if reset_clock:
        command.append(f"+reset_clock={reset_clock}")
    if sleep:
        command.append(f"+sleep={sleep}")
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log.write(f"# {' '.join(command)}\n{done.stdout}{done.stderr}")
    return parse_run(name, done.stdout, done.stderr, done.returncode)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        print("logic_bench: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        cases = sorted(CASES.glob("*.params"))
        if not cases:
            raise BenchError(f"no case in {CASES}")
        names = {path.stem for path in cases}
        for case, _ in RESET_RUNS + SLEEP_RUNS:
            if case not in names:
                raise BenchError(f"reset or sleep run on {case}, which has no case file")

        image = compile_bench(folder)
        results = []
        with open(folder / "logic.log", "w") as log:
            for path in cases:
                results.append(run_case(image, folder, log, path.stem, path))
            for case, clock in RESET_RUNS:
                results.append(run_case(image, folder, log, f"{case}_reset{clock}", CASES / f"{case}.params", clock))
            for case, sleep in SLEEP_RUNS:
                results.append(run_case(image, folder, log, f"{case}_sleep_{sleep}", CASES / f"{case}.params",
                                        sleep=sleep))
        figures = totals(results)
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for result in results:
        for line in result.details:
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
