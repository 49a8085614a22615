# ============================================================================
# test_logic_bench.py  -  logic bench log parsing and counts
# ============================================================================

import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

CLEAN = "CASE typical_code27 checks = 62 failures = 0 unknown_outputs = 0 code = 27 ideal = 27 ready_clock = 214 clocks = 519\n"
FAILED = (
    "FAIL edge16_before_trial32: calibration: ramp 0 held released for 15 clocks, expected 16\n"
    "FAIL edge16_before_trial32: calibration: final code 36, ideal code 31\n"
    "CASE edge16_before_trial32 checks = 62 failures = 2 unknown_outputs = 0 code = 36 ideal = 31 ready_clock = 208 clocks = 513\n"
)
UNKNOWN = (
    "UNKNOWN typical_code07: trim is xxxxxx at 2.500 ns\n"
    "CASE typical_code07 checks = 62 failures = 0 unknown_outputs = 3 code = 7 ideal = 7 ready_clock = 214 clocks = 519\n"
)


def run(name, stdout, stderr="", returncode=0):
    return logic_bench.parse_run(name, stdout, stderr, returncode)


class ParseRun(unittest.TestCase):

    def test_clean_run(self):
        result = run("typical_code27", CLEAN)
        self.assertEqual((result.checks, result.failures, result.unknown_outputs), (62, 0, 0))
        self.assertEqual((result.code, result.ideal, result.ready_clock, result.clocks), (27, 27, 214, 519))
        self.assertEqual(result.details, [])

    def test_failed_checks_are_counted_and_kept(self):
        result = run("edge16_before_trial32", FAILED)
        self.assertEqual(result.failures, 2)
        self.assertEqual((result.code, result.ideal, result.ready_clock), (36, 31, 208))
        self.assertEqual(len(result.details), 2)

    def test_unknown_outputs_are_counted(self):
        result = run("typical_code07", UNKNOWN)
        self.assertEqual((result.failures, result.unknown_outputs), (0, 3))

    def test_missing_summary_fails(self):
        with self.assertRaises(BenchError):
            run("edge16_before_trial32", FAILED.splitlines(keepends=True)[0])
        with self.assertRaises(BenchError):
            run("typical_code27", "")

    def test_unparsed_line_fails(self):
        for extra in ("LIMIT typical_code27: no result within 2000 clocks\n",
                      "ERROR typical_code27: ramp_cap_f missing from x.params\n",
                      "FATAL: tests/cases/logic/x.params: no ramp_cap_f\n",
                      "typical_code27.params:3: warning\n"):
            with self.assertRaises(BenchError, msg=extra):
                run("typical_code27", extra + CLEAN)
        with self.assertRaises(BenchError):
            run("typical_code27", CLEAN, stderr="VVP ERROR: operand width mismatch\n")

    def test_crash_fails(self):
        with self.assertRaises(BenchError):
            run("typical_code27", CLEAN, returncode=139)
        with self.assertRaises(BenchError):
            run("typical_code27", CLEAN, returncode=1)

    def test_garbled_summary_fails(self):
        for line in (CLEAN.replace("failures = 0", "failures = x"),
                     CLEAN.replace("checks = 62", "checks = 0"),
                     CLEAN + CLEAN,
                     CLEAN + "FAIL typical_code27: late line\n"):
            with self.assertRaises(BenchError, msg=line):
                run("typical_code27", line)

    def test_summary_of_another_case_fails(self):
        with self.assertRaises(BenchError):
            run("typical_code07", CLEAN)
        with self.assertRaises(BenchError):
            run("typical_code27", "FAIL typical_code07: final code 8, ideal code 7\n" + CLEAN.replace("failures = 0", "failures = 1"))

    def test_counts_must_match_details(self):
        with self.assertRaises(BenchError):
            run("typical_code27", CLEAN.replace("failures = 0", "failures = 1"))
        with self.assertRaises(BenchError):
            run("typical_code27", "FAIL typical_code27: final code 8, ideal code 7\n" + CLEAN)
        with self.assertRaises(BenchError):
            run("typical_code07", UNKNOWN.splitlines(keepends=True)[1])


class SleepRuns(unittest.TestCase):

    SLEEP_CASES = {"before_ready", "after_ready", "clock_stopped", "reset_running", "reset_stopped",
                   "short_pulse", "toggle_search"}

    def test_every_sleep_case_runs_once_on_a_case_file(self):
        names = {path.stem for path in logic_bench.CASES.glob("*.params")}
        self.assertEqual([sleep for _, sleep in logic_bench.SLEEP_RUNS].count("after_ready"), 1)
        self.assertEqual({sleep for _, sleep in logic_bench.SLEEP_RUNS}, self.SLEEP_CASES)
        self.assertEqual(len(logic_bench.SLEEP_RUNS), len(self.SLEEP_CASES))
        for case, _ in logic_bench.SLEEP_RUNS + logic_bench.RESET_RUNS:
            self.assertIn(case, names)

    def test_sleep_run_on_the_testbench(self):
        params = logic_bench.CASES / "typical_code27.params"
        with tempfile.TemporaryDirectory() as folder:
            image = logic_bench.compile_bench(Path(folder))
            log = io.StringIO()
            plain = logic_bench.run_case(image, Path(folder), log, "typical_code27", params)
            slept = logic_bench.run_case(image, Path(folder), log, "typical_code27", params, sleep="after_ready")
            self.assertIn("+sleep=after_ready", log.getvalue())
            with self.assertRaises(BenchError):
                logic_bench.run_case(image, Path(folder), log, "typical_code27", params, sleep="nap")
        self.assertEqual((slept.failures, slept.unknown_outputs, slept.code), (0, 0, 27))
        self.assertGreater(slept.checks, plain.checks)


class Totals(unittest.TestCase):

    def test_sums_in_either_order(self):
        clean = run("typical_code27", CLEAN)
        failed = run("edge16_before_trial32", FAILED)
        unknown = run("typical_code07", UNKNOWN)
        for order in ([clean, failed, unknown], [unknown, failed, clean]):
            figures = logic_bench.totals(order)
            self.assertEqual(figures["failures"], 2)
            self.assertEqual(figures["unknown_outputs"], 3)
            self.assertEqual(figures["runs"], 3)
            self.assertEqual(figures["checks"], 186)
            self.assertEqual(figures["code_misses"], 1)
            self.assertEqual((figures["ready_clock_min"], figures["ready_clock_max"]), (208, 214))

    def test_no_run_fails(self):
        with self.assertRaises(BenchError):
            logic_bench.totals([])


if __name__ == "__main__":
    unittest.main()
