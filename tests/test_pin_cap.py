# ============================================================================
# test_pin_cap.py  -  output pin capacitance table checks
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import pin_cap  # noqa: E402
from pin_cap import PinCapError  # noqa: E402


def log(caps=None, known=50.0, currents=None):
    """A bench log as ngspice echoes it, 25 fF and one unit a ratio unless given."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for ratio in (1, 4):
        for level in (0, 300, 550):
            tag = f"{ratio}x_{level}mv"
            cap = (caps or {}).get(tag, 25.0)
            current = (currents or {}).get(tag, ratio * 250.0)
            lines += [f"i_{tag}_na = {current:g}",
                      f"cap_{tag}_ff = {cap:g}",
                      f"cap_{tag}_100k_ff = {cap:g}",
                      f"cap_{tag}_10meg_ff = {cap:g}",
                      f"known_{tag}_ff = {known:g}"]
    return "\n".join(lines) + "\n"


class KnownAnswer(unittest.TestCase):

    def test_share_of_each_cell(self):
        self.assertAlmostEqual(pin_cap.share_pct(24.0, 1), 3.0)
        self.assertAlmostEqual(pin_cap.share_pct(32.0, 4), 1.0)

    def test_rows_follow_the_log(self):
        rows = pin_cap.cases(pin_cap.read_figures(log({"4x_300mv": 27.5})))
        self.assertEqual(len(rows), 6)
        row = [row for row in rows if row["ratio"] == 4 and row["level_mv"] == 300][0]
        self.assertAlmostEqual(row["cap_ff"], 27.5)
        self.assertAlmostEqual(row["current_na"], 1000.0)

    def test_largest_in_either_order(self):
        rising = pin_cap.cases(pin_cap.read_figures(log({"1x_0mv": 25.0, "1x_300mv": 26.0, "1x_550mv": 27.0})))
        falling = pin_cap.cases(pin_cap.read_figures(log({"1x_0mv": 27.0, "1x_300mv": 26.0, "1x_550mv": 25.0})))
        self.assertEqual(pin_cap.largest(rising, 1)["level_mv"], 550)
        self.assertEqual(pin_cap.largest(falling, 1)["level_mv"], 0)
        self.assertAlmostEqual(pin_cap.largest(falling, 1)["cap_ff"], 27.0)

    def test_table_names_run_and_shares(self):
        rows = pin_cap.cases(pin_cap.read_figures(log({"1x_550mv": 28.0, "4x_0mv": 32.0})))
        text = pin_cap.table(rows, "abc1234", "signoff sim x")
        self.assertIn("made on commit abc1234 by the command below", text)
        self.assertIn("\n    signoff sim x\n", text)
        self.assertIn("| 1x | 28.00 | 0.55 | 8.00 | 0.8 | 3.50% |", text)
        self.assertIn("| 4x | 32.00 | 0.00 | 12.00 | 3.2 | 1.00% |", text)


class BadInput(unittest.TestCase):

    def test_known_capacitor_off_fails(self):
        for known in (100.0, 25.0, -50.0, 50.5):
            with self.assertRaises(PinCapError):
                pin_cap.cases(pin_cap.read_figures(log(known=known)))

    def test_dead_core_or_stuck_ratio_fails(self):
        with self.assertRaises(PinCapError):
            pin_cap.cases(pin_cap.read_figures(log(currents={"1x_300mv": 0.0})))
        with self.assertRaises(PinCapError):
            pin_cap.cases(pin_cap.read_figures(log(currents={"4x_0mv": 250.0})))

    def test_negative_capacitance_fails(self):
        with self.assertRaises(PinCapError):
            pin_cap.cases(pin_cap.read_figures(log({"1x_0mv": -25.0})))

    def test_missing_or_garbled_fails(self):
        text = log()
        with self.assertRaises(PinCapError):
            pin_cap.cases(pin_cap.read_figures(text.replace("cap_4x_550mv_ff = 25", "")))
        with self.assertRaises(PinCapError):
            pin_cap.cases(pin_cap.read_figures(text.replace("cap_1x_300mv_ff = 25", "cap_1x_300mv_ff = nan")))
        with self.assertRaises(PinCapError):
            pin_cap.cases(pin_cap.read_figures(""))

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "pin_cap.md"
            status = pin_cap.main([str(Path(folder) / "run.log"), str(out), "--command", "x"])
            self.assertEqual(status, 1)
            self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
