# ============================================================================
# test_trim_search.py  -  held-code figure checks
# ============================================================================

import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import trim_search  # noqa: E402
from trim_search import SearchError  # noqa: E402


class SupplyShift(unittest.TestCase):

    def test_known_answer(self):
        currents = {1.2: [250e-9, 250e-9], 1.08: [245e-9, 250e-9], 1.32: [252e-9, 250e-9]}
        shift, output = trim_search.supply_shift(currents)
        self.assertAlmostEqual(shift, 2.0)
        self.assertEqual(output, 0)

    def test_worst_in_either_order(self):
        low_first = {1.2: [100e-9, 200e-9], 1.08: [97e-9, 210e-9]}
        high_first = {1.2: [200e-9, 100e-9], 1.08: [210e-9, 97e-9]}
        self.assertEqual(trim_search.supply_shift(low_first), (5.000000000000004, 1))
        shift, output = trim_search.supply_shift(high_first)
        self.assertAlmostEqual(shift, 5.0)
        self.assertEqual(output, 0)

    def test_sign_does_not_hide_a_drop(self):
        shift, _ = trim_search.supply_shift({1.2: [100e-9], 1.32: [90e-9]})
        self.assertAlmostEqual(shift, 10.0)

    def test_missing_or_dead_fails(self):
        with self.assertRaises(SearchError):
            trim_search.supply_shift({1.08: [1e-7], 1.32: [1e-7]})
        with self.assertRaises(SearchError):
            trim_search.supply_shift({1.2: [0.0], 1.32: [1e-7]})
        with self.assertRaises(SearchError):
            trim_search.supply_shift({1.2: [1e-7, 1e-7], 1.32: [1e-7]})


class SupplyRise(unittest.TestCase):

    def test_known_answer(self):
        shift, output = trim_search.supply_rise([250e-9, 250e-9, 250e-9], [250e-9, 255e-9, 248e-9])
        self.assertAlmostEqual(shift, 2.0)
        self.assertEqual(output, 1)

    def test_worst_in_either_order(self):
        self.assertEqual(trim_search.supply_rise([100.0, 200.0], [97.0, 210.0])[1], 1)
        self.assertEqual(trim_search.supply_rise([200.0, 100.0], [210.0, 97.0])[1], 0)
        self.assertAlmostEqual(trim_search.supply_rise([100.0, 200.0], [97.0, 210.0])[0], 5.0)

    def test_drop_counts_as_change(self):
        shift, _ = trim_search.supply_rise([100e-9], [94e-9])
        self.assertAlmostEqual(shift, 6.0)

    def test_garbled_input_fails(self):
        with self.assertRaises(SearchError):
            trim_search.supply_rise([], [])
        with self.assertRaises(SearchError):
            trim_search.supply_rise([1e-7, 1e-7], [1e-7])
        with self.assertRaises(SearchError):
            trim_search.supply_rise([0.0, 1e-7], [1e-7, 1e-7])


class Deviations(unittest.TestCase):

    def test_known_answer(self):
        result = trim_search.deviations([99e-9, 101e-9, 100e-9, 100e-9])
        for got, want in zip(result, [-1.0, 1.0, 0.0, 0.0]):
            self.assertAlmostEqual(got, want)

    def test_order_follows_outputs(self):
        self.assertGreater(trim_search.deviations([110.0, 90.0])[0], 0)
        self.assertLess(trim_search.deviations([90.0, 110.0])[0], 0)

    def test_dead_outputs_fail(self):
        with self.assertRaises(SearchError):
            trim_search.deviations([0.0, 0.0, 0.0, 0.0])
        with self.assertRaises(SearchError):
            trim_search.deviations([1.0])


class Drift(unittest.TestCase):

    def test_known_answer_both_orders(self):
        self.assertAlmostEqual(trim_search.ramp_drift([1.68, 1.44]), 10.0)
        self.assertAlmostEqual(trim_search.ramp_drift([1.44, 1.68]), 10.0)
        self.assertAlmostEqual(trim_search.ramp_drift([3.2]), 100.0)

    def test_nothing_measured_fails(self):
        with self.assertRaises(SearchError):
            trim_search.ramp_drift([])


class RampAlive(unittest.TestCase):

    def test_running_ramp_passes(self):
        trim_search.ramp_alive(0.4)
        trim_search.ramp_alive(trim_search.RAMP_ALIVE_V)

    def test_dead_or_garbled_ramp_fails(self):
        for level in (0.0, 0.002, -0.3, float("nan")):
            with self.assertRaises(SearchError):
                trim_search.ramp_alive(level)


class Deck(unittest.TestCase):

    def test_search_starts_with_the_supply_up(self):
        deck = trim_search.build_deck("mismatch", "header.spice", "cells.spice", 1.2)
        search = deck[deck.index("foreach"):deck.index("print code")]
        self.assertNotIn("uic", search)
        self.assertNotIn("reset", search)
        self.assertIn(f"tran 10n {trim_search.CHECK_US:g}u 0 10n\n", deck)
        self.assertIn(f"tran 10n {trim_search.TRIAL_US:g}u", search)
        self.assertIn(".param supply_start = {phase > 0.5 && phase < 2.5 ? 0 : trim_volts}", deck)

    def test_trial_code_reaches_the_tie_resistors(self):
        deck = trim_search.build_deck("supply", "header.spice", "cells.spice", 1.2)
        for name in re.findall(r"(?m)^\s*alter (\w+)\$bit = ", deck):
            for bit in range(6):
                self.assertRegex(deck, rf"(?m)^{name}{bit} ")

    def test_held_runs_keep_their_supply_ramp(self):
        deck = trim_search.build_deck("supply", "header.spice", "cells.spice", 1.2)
        self.assertIn("meas tran i0_v120 avg i(vout0) from=3.5u to=4.0u", deck)
        self.assertIn("meas tran i3_rise132 avg i(vout3) from=8.5u to=9.0u", deck)
        self.assertIn(f"echo {trim_search.HELD_MARK}\nalterparam phase = 1\nreset\ntran 10n 14u 0 10n\n", deck)
        self.assertIn(f"echo {trim_search.HELD_MARK}\nalterparam phase = 2\nreset\ntran 10n 9u 0 10n\n", deck)
        self.assertEqual(deck.count(f"echo {trim_search.SEARCH_MARK}"), 4)


class Log(unittest.TestCase):

    LOG = "code = 2.600000e+01\ncode_ramp_v = 0.41\nramp_trim_us = 1.612\n" + "".join(
        f"i{output}_held = {value}\n" for output, value in enumerate(["2.5e-07", "2.52e-07", "2.48e-07", "2.5e-07"]))

    def test_mismatch_figures(self):
        found = trim_search.figures("mismatch", self.LOG)
        self.assertEqual(found["code"], 26)
        self.assertEqual(found["saturated"], 0)
        self.assertAlmostEqual(found["dev1_pct"], 0.8)
        self.assertAlmostEqual(found["dev2_pct"], -0.8)

    def test_saturated_code(self):
        found = trim_search.figures("mismatch", self.LOG.replace("2.600000e+01", "63"))
        self.assertEqual(found["saturated"], 1)

    def test_missing_value_fails(self):
        with self.assertRaises(SearchError):
            trim_search.figures("mismatch", self.LOG.replace("i3_held", "i3_lost"))
        with self.assertRaises(SearchError):
            trim_search.figures("mismatch", self.LOG.replace("code_ramp_v", "code_ramp"))
        with self.assertRaises(SearchError):
            trim_search.figures("supply", self.LOG)

    def test_dead_reference_fails(self):
        with self.assertRaises(SearchError):
            trim_search.figures("mismatch", self.LOG.replace("code_ramp_v = 0.41", "code_ramp_v = 0.0007"))

    def test_garbled_value_fails(self):
        with self.assertRaises(SearchError):
            trim_search.figures("mismatch", self.LOG.replace("2.52e-07", "nan"))
        with self.assertRaises(SearchError):
            trim_search.read_values("ramp_trim_us = 1.6.2\n", ["ramp_trim_us"])

    def test_supply_figures(self):
        sweep = "".join(f"i{output}_v{tag} = {250e-9 * (1 + 0.001 * index)}\n"
                        for index, tag in enumerate(("120", "108", "114", "126", "132")) for output in range(4))
        rise = "".join(f"i{output}_rise108 = 2.5e-07\ni{output}_rise132 = {2.5e-07 * (1 + 0.01 * output)}\n"
                       for output in range(4))
        log = ("code = 27\ncode_ramp_v = 0.3\nramp_trim_us = 1.6\n" + sweep
               + "code_rise = 28\ncode_rise_ramp_v = 0.35\nramp_rise_us = 1.61\n" + rise)
        found = trim_search.figures("supply", log)
        self.assertAlmostEqual(found["shift_pct"], 0.4)
        self.assertAlmostEqual(found["rise_pct"], 3.0)
        self.assertEqual(found["rise_output"], 3)
        self.assertEqual(found["code_rise"], 28)
        with self.assertRaises(SearchError):
            trim_search.figures("supply", log.replace("i2_rise132", "i2_rise"))
        with self.assertRaises(SearchError):
            trim_search.figures("supply", log.replace("code_rise_ramp_v = 0.35", "code_rise_ramp_v = 0.01"))

    def test_failed_run_is_reported(self):
        with self.assertRaises(SearchError):
            trim_search.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n", 0)
        with self.assertRaises(SearchError):
            trim_search.check_log("all fine\n", 1)
        with self.assertRaises(SearchError):
            trim_search.check_log("Note: Transient op started\n", 0)

    def test_transient_operating_point_only_at_zero_supply(self):
        held, search = trim_search.HELD_MARK, trim_search.SEARCH_MARK
        note = "Note: Transient op started\nNote: Transient op finished successfully\n"
        trim_search.check_log(f"{search}\ncode = 27\n{held}\n{note}i0_held = 2.5e-07\n", 0)
        with self.assertRaises(SearchError):
            trim_search.check_log(f"{search}\n{note}code = 27\n{held}\ni0_held = 2.5e-07\n", 0)
        with self.assertRaises(SearchError):
            trim_search.check_log(f"{held}\ni0_held = 2.5e-07\n{search}\n{note}", 0)
        trim_search.check_log("all fine\n", 0)


class Sleep(unittest.TestCase):

    @staticmethod
    def table(wake_values, pd_fall=6e-6):
        """Four outputs at 100 nA, 0 in sleep from 2 to 6 us, then wake_values(t) after the fall of pd."""
        times = [index * 0.1e-6 for index in range(201)]
        columns = [times]
        for output in range(4):
            values = []
            for time in times:
                if time < 2e-6:
                    values.append(100e-9 * (1 + output / 10))
                elif time < pd_fall:
                    values.append(0.0)
                else:
                    values.append(wake_values(time - pd_fall, output) * (1 + output / 10))
            columns.append(values)
        columns.append([1e-6 if time < 2e-6 or time >= pd_fall else 20e-9 for time in times])
        columns.append([1.2 if 2e-6 <= time < pd_fall else 0.0 for time in times])
        for line in range(2):
            columns.append([0.9 + (0.001 * (time - 2e-6) / 4e-6 if 2e-6 <= time < pd_fall else 0) for time in times])
        return columns

    def test_known_answer(self):
        def back(delay, output):
            return 100e-9 if delay >= 3.95e-6 else 50e-9
        found = trim_search.sleep_figures(self.table(back), 2e-6, 4e-6)
        self.assertAlmostEqual(found["iout0_na"], 100.0)
        self.assertAlmostEqual(found["iout3_na"], 130.0)
        self.assertAlmostEqual(found["sleep_core_na"], 20.0, places=3)
        self.assertAlmostEqual(found["wake_us"], 3.95, places=2)
        self.assertAlmostEqual(found["wake_error_pct"], 0.0)
        self.assertGreater(found["droop_vbc_mv"], 0.7)
        self.assertLess(found["droop_vbc_mv"], 1.0)

    def test_outputs_that_never_return_fail_the_wake(self):
        found = trim_search.sleep_figures(self.table(lambda delay, output: 50e-9), 2e-6, 4e-6)
        self.assertGreater(found["wake_us"], 13.9)
        self.assertAlmostEqual(found["wake_error_pct"], 50.0)

    def test_worst_output_in_either_order(self):
        self.assertAlmostEqual(trim_search.worst_error([99.0, 102.0], [100.0, 100.0]), 0.02)
        self.assertAlmostEqual(trim_search.worst_error([102.0, 99.0], [100.0, 100.0]), 0.02)
        self.assertAlmostEqual(trim_search.worst_error([97.0, 100.0], [100.0, 100.0]), 0.03)

    def test_missing_or_garbled_run_fails(self):
        table = self.table(lambda delay, output: 100e-9)
        with self.assertRaises(SearchError):
            trim_search.sleep_figures([column[:40] for column in table], 2e-6, 4e-6)
        flat = list(table)
        flat[6] = [0.0] * len(table[0])
        with self.assertRaises(SearchError):
            trim_search.sleep_figures(flat, 2e-6, 4e-6)
        with self.assertRaises(SearchError):
            trim_search.wake_time([0.0, 1.0], [[1.0, 1.0]], [1.0, 1.0], 0.0)

    def test_table_reader(self):
        folder = Path(__file__).resolve().parent / "cases"
        path = folder / "sleep_table.txt"
        path.write_text("time a b\n0 1 2\n1e-6 3 4\n")
        try:
            self.assertEqual(trim_search.read_table(path, 2), [[0.0, 1e-6], [1.0, 3.0], [2.0, 4.0]])
            path.write_text("0 1 2\n1e-6 3\n")
            with self.assertRaises(SearchError):
                trim_search.read_table(path, 2)
            path.write_text("")
            with self.assertRaises(SearchError):
                trim_search.read_table(path, 2)
        finally:
            path.unlink()


if __name__ == "__main__":
    unittest.main()
