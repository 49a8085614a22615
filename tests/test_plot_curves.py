# ============================================================================
# test_plot_curves.py  -  datasheet curve inputs
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import plot_curves  # noqa: E402
from plot_curves import RunError  # noqa: E402


class PtatRamps(unittest.TestCase):

    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "ptat.csv"
        path.write_text(text)
        return path

    def test_known_rows(self):
        path = self.write("corner,ramp_0c_us,ramp_27c_us,ramp_85c_us,run\n"
                          "tt,1.76,1.59,1.31,a\nslow,1.77,1.60,1.32,b\nfast,1.78,1.61,1.30,c\n")
        table = plot_curves.ptat_ramps(path)
        self.assertEqual(table["tt"], [1.76, 1.59, 1.31])
        self.assertEqual(table["fast"], [1.78, 1.61, 1.30])

    def test_missing_corner_fails(self):
        path = self.write("corner,ramp_0c_us,ramp_27c_us,ramp_85c_us,run\ntt,1.76,1.59,1.31,a\n")
        with self.assertRaises(RunError):
            plot_curves.ptat_ramps(path)

    def test_garbled_value_fails(self):
        path = self.write("corner,ramp_0c_us,ramp_27c_us,ramp_85c_us,run\n"
                          "tt,1.76,x,1.31,a\nslow,1.77,1.60,1.32,b\nfast,1.78,1.61,1.30,c\n")
        with self.assertRaises(RunError):
            plot_curves.ptat_ramps(path)

    def test_missing_file_fails(self):
        with self.assertRaises(RunError):
            plot_curves.ptat_ramps(Path("/nonexistent/ptat.csv"))


class LoopGain(unittest.TestCase):

    def test_gain_and_phase(self):
        lines = [f"{10 ** k:e} {-10 ** (3 - k):e} {10 ** k:e} {0.0:e}" if k > 3 else f"{10 ** k:e} {1000.0:e} {10 ** k:e} {0.0:e}"
                 for k in range(12)]
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "loop.txt"
        path.write_text("\n".join(lines) + "\n")
        frequency, gain, phase = plot_curves.loop_gain(path)
        self.assertAlmostEqual(gain[0], 60, delta=1e-9)
        self.assertAlmostEqual(phase[0], 0, delta=1e-9)
        self.assertAlmostEqual(abs(phase[-1]), 180, delta=1e-9)

    def test_short_line_fails(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "loop.txt"
        path.write_text("1 2 3\n" * 20)
        with self.assertRaises(RunError):
            plot_curves.loop_gain(path)


class WakeCurve(unittest.TestCase):

    @staticmethod
    def write(folder, pd_falls=True):
        rows = []
        for index in range(200):
            time = index * 0.1e-6
            asleep = 2e-6 <= time < 12e-6 or (not pd_falls and time >= 12e-6)
            output = 0.0 if asleep else 200e-9
            rows.append(" ".join(f"{value:e}" for value in
                                 (time, output, output, output, output, 1e-8, 1.2 if asleep else 0.0, 0.9, 0.3)))
        path = Path(folder) / "sleep.txt"
        path.write_text("\n".join(rows) + "\n")
        return path

    def test_known_wake(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        time, output, pd = plot_curves.wake_curve(self.write(folder.name))
        self.assertAlmostEqual(time[120], 0.0, places=6)
        self.assertAlmostEqual(output[0], 1.0)
        self.assertAlmostEqual(output[60], 0.0)
        self.assertAlmostEqual(pd[60], 1.0)

    def test_no_wake_fails(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        with self.assertRaises(RunError):
            plot_curves.wake_curve(self.write(folder.name, pd_falls=False))

    def test_missing_file_fails(self):
        with self.assertRaises(RunError):
            plot_curves.wake_curve(Path("/nonexistent/sleep.txt"))


if __name__ == "__main__":
    unittest.main()
