# ============================================================================
# test_plot_calibrate.py  -  calibrating supply current checks
# ============================================================================

import struct
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import plot_calibrate  # noqa: E402


# Supply up by 1 us, reset released at 2 us, cal_en high from 1.5 us to 8 us
def wave(drawn_ua, delivered_ua=1.0):
    time = numpy.arange(0.0, 10e-6 + 1e-12, 5e-9)
    supply = numpy.clip(time / 1e-6, 0.0, 1.0) * 1.2
    wave = {
        "time": time,
        "v(vdd)": supply,
        "v(rst_n)": numpy.where(time >= 2e-6, 1.2, 0.0),
        "v(xdut.cal_en)": numpy.where((time >= 1.5e-6) & (time < 8e-6), 1.2, 0.0),
    }
    for output in range(4):
        wave[f"i(vout{output})"] = numpy.full(time.size, -delivered_ua * 1e-6)
    wave["i(vsupply)"] = -(drawn_ua(time) * 1e-6 - 4 * delivered_ua * 1e-6)
    return wave


class CalibratingCurrent(unittest.TestCase):

    def test_known_answer(self):
        def drawn(time):
            return numpy.where((time > 4e-6) & (time < 5e-6), 30.0, 20.0)
        _, _, peak, mean, released, cal_off = plot_calibrate.calibrating_current(wave(drawn))
        self.assertAlmostEqual(peak * 1e6, 30.0, places=3)
        self.assertAlmostEqual(mean * 1e6, 20.0 + 10.0 * 1.0 / 5.9, places=1)
        self.assertAlmostEqual(released, 2e-6, delta=5e-9)
        self.assertAlmostEqual(cal_off, 8e-6, delta=5e-9)

    def test_outputs_are_left_out(self):
        def drawn(time):
            return numpy.full(time.size, 20.0)
        _, _, small, _, _, _ = plot_calibrate.calibrating_current(wave(drawn, delivered_ua=0.25))
        _, _, large, _, _, _ = plot_calibrate.calibrating_current(wave(drawn, delivered_ua=1.0))
        self.assertAlmostEqual(small * 1e6, 20.0, places=3)
        self.assertAlmostEqual(large * 1e6, 20.0, places=3)

    def test_peaks_outside_the_window_are_left_out(self):
        def drawn(time):
            return numpy.where((time < 2e-6) | (time > 8.2e-6), 90.0, 20.0)
        _, _, peak, _, _, _ = plot_calibrate.calibrating_current(wave(drawn))
        self.assertAlmostEqual(peak * 1e6, 20.0, places=3)

    def test_cal_en_never_high_fails(self):
        data = wave(lambda time: numpy.full(time.size, 20.0))
        data["v(xdut.cal_en)"] = numpy.zeros(data["time"].size)
        with self.assertRaises(ValueError):
            plot_calibrate.calibrating_current(data)


class ReadRaw(unittest.TestCase):

    def write(self, folder, points, values):
        header = ("Title: test\nPlotname: Transient Analysis\nFlags: real\n"
                  "No. Variables: 2\nNo. Points: %d\nVariables:\n"
                  "\t0\ttime\ttime\n\t1\tv(vdd)\tvoltage\nBinary:\n" % points)
        path = Path(folder) / "run.raw"
        path.write_bytes(header.encode() + struct.pack("<%dd" % len(values), *values))
        return path

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as folder:
            data = plot_calibrate.read_raw(self.write(folder, 2, [0.0, 0.1, 1e-6, 1.2]))
        self.assertEqual(list(data["time"]), [0.0, 1e-6])
        self.assertEqual(list(data["v(vdd)"]), [0.1, 1.2])

    def test_short_or_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(ValueError):
                plot_calibrate.read_raw(self.write(folder, 3, [0.0, 0.1, 1e-6, 1.2]))
            path = Path(folder) / "text.raw"
            path.write_text("Title: test\nValues:\n0 0\n")
            with self.assertRaises(ValueError):
                plot_calibrate.read_raw(path)


if __name__ == "__main__":
    unittest.main()
