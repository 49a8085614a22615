# ============================================================================
# test_ctat_loop.py  -  CTAT loop margins, step figures and opened copy
# ============================================================================

import cmath
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import ctat_loop  # noqa: E402
from ctat_loop import LoopError  # noqa: E402


def two_pole_loop(gain, first_hz, second_hz, zero_hz=None, decades=(0, 9), per_decade=40):
    """Points of T(s) = gain (1 + s/z) / ((1 + s/p1) (1 + s/p2)) on a log grid."""
    points = []
    low, high = decades
    for index in range((high - low) * per_decade + 1):
        frequency = 10 ** (low + index / per_decade)
        s = 2j * math.pi * frequency
        value = gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))
        if zero_hz:
            value *= 1 + s / (2 * math.pi * zero_hz)
        points.append((frequency, value))
    return points


def as_wrdata(points):
    return "\n".join(f"{f:.9e} {v.real:.9e} {f:.9e} {v.imag:.9e}" for f, v in points) + "\n"


# Two poles far apart: unity near gain * p1, phase margin 90 - atan(unity / p2)
class Margins(unittest.TestCase):

    def test_known_answer(self):
        gain_db, unity, phase_margin, gain_margin = ctat_loop.margins(two_pole_loop(1000, 1e3, 10e6))
        self.assertAlmostEqual(gain_db, 60, delta=0.01)
        self.assertAlmostEqual(unity / 1e6, 0.995, delta=0.01)
        self.assertAlmostEqual(phase_margin, 90 - math.degrees(math.atan(unity / 10e6)), delta=0.3)
        self.assertEqual(gain_margin, math.inf)

    def test_poles_close_give_a_small_margin(self):
        _, _, phase_margin, _ = ctat_loop.margins(two_pole_loop(1000, 1e3, 0.2e6))
        self.assertLess(phase_margin, 30)
        self.assertGreater(phase_margin, 10)

    def test_last_crossing_is_taken(self):
        # A zero lifts the gain back over 0 dB after a first dip
        points = [(f, v * (1 + 2j * math.pi * f / (2 * math.pi * 2e5)) / (1 + 2j * math.pi * f / (2 * math.pi * 5e7)))
                  for f, v in two_pole_loop(3, 1e4, 1e5)]
        _, unity, _, _ = ctat_loop.margins(points)
        gains = [20 * math.log10(abs(v)) for _, v in points]
        last = max(f for (f, _), g in zip(points, gains) if g > 0)
        self.assertGreater(unity, last * 0.9)

    def test_three_poles_give_a_gain_margin(self):
        points = [(f, v / (1 + 2j * f / 1e6)) for f, v in two_pole_loop(100, 1e4, 1e6)]
        _, _, phase_margin, gain_margin = ctat_loop.margins(points)
        self.assertTrue(math.isfinite(gain_margin))
        self.assertLess(phase_margin, 60)

    def test_positive_feedback_fails(self):
        points = [(f, -v) for f, v in two_pole_loop(1000, 1e3, 10e6)]
        with self.assertRaises(LoopError):
            ctat_loop.margins(points)

    def test_gain_below_unity_fails(self):
        with self.assertRaises(LoopError):
            ctat_loop.margins(two_pole_loop(0.5, 1e3, 10e6))


class LoopData(unittest.TestCase):

    def test_round_trip(self):
        points = two_pole_loop(1000, 1e3, 10e6)
        read = ctat_loop.read_loop(as_wrdata(points))
        self.assertEqual(len(read), len(points))
        self.assertAlmostEqual(abs(read[40][1] - points[40][1]) / abs(points[40][1]), 0, delta=1e-6)

    def test_garbled_line_fails(self):
        text = as_wrdata(two_pole_loop(1000, 1e3, 10e6)).replace("e+00", "e+0x", 1)
        with self.assertRaises(LoopError):
            ctat_loop.read_loop(text)

    def test_missing_column_fails(self):
        lines = as_wrdata(two_pole_loop(1000, 1e3, 10e6)).splitlines()
        lines[5] = " ".join(lines[5].split()[:3])
        with self.assertRaises(LoopError):
            ctat_loop.read_loop("\n".join(lines))

    def test_empty_fails(self):
        with self.assertRaises(LoopError):
            ctat_loop.read_loop("")


class Step(unittest.TestCase):

    def first_order(self, tau, start=1e-6, step=1e-3, stop=5e-6, count=2000):
        times = [stop * index / count for index in range(count + 1)]
        values = [0.6 + (step * (1 - math.exp(-(time - start) / tau)) if time > start else 0) for time in times]
        return times, values

    def test_first_order_settles_in_4_6_tau(self):
        times, values = self.first_order(0.1e-6)
        overshoot, settle = ctat_loop.step_figures(times, values, 1e-6)
        self.assertAlmostEqual(overshoot, 0, delta=1e-6)
        self.assertAlmostEqual(settle, 0.1 * math.log(100), delta=0.01)

    def test_falling_step_is_the_same(self):
        times, values = self.first_order(0.1e-6, step=-1e-3)
        overshoot, settle = ctat_loop.step_figures(times, values, 1e-6)
        self.assertAlmostEqual(overshoot, 0, delta=1e-6)
        self.assertAlmostEqual(settle, 0.1 * math.log(100), delta=0.01)

    def test_ringing_shows_overshoot(self):
        start, count, stop = 1e-6, 4000, 10e-6
        times = [stop * index / count for index in range(count + 1)]
        values = [1 - math.exp(-(t - start) / 0.5e-6) * math.cos(2 * math.pi * (t - start) / 1e-6) if t > start else 0
                  for t in times]
        overshoot, settle = ctat_loop.step_figures(times, values, start)
        self.assertGreater(overshoot, 20)
        self.assertGreater(settle, 1.5)

    def test_flat_waveform_fails(self):
        with self.assertRaises(LoopError):
            ctat_loop.step_figures([i * 1e-7 for i in range(20)], [0.6] * 20, 1e-6)

    def test_garbled_step_data_fails(self):
        with self.assertRaises(LoopError):
            ctat_loop.read_step("0 0.6\n1e-7 zero\n")


NETLIST = """* cells
.subckt mulref_ctat vdd vss vbp_ref vbp_dac
XMinx diode x tail vss sg13_lv_nmos w=4u l=2u
XMine vbp_c emitter tail vss sg13_lv_nmos w=4u l=2u
XMc x vbp_c vdd vdd sg13_lv_pmos w=7u l=2u
.ends
.subckt other a b
.ends
"""


class OpenCopy(unittest.TestCase):

    def test_gate_brought_out(self):
        copy = ctat_loop.open_copy(NETLIST)
        self.assertIn(".subckt mulref_ctat_open vdd vss vbp_ref vbp_dac x loop_in", copy)
        self.assertIn("XMinx diode loop_in tail vss", copy)
        self.assertIn("XMc x vbp_c vdd vdd", copy)
        self.assertIn("XMine vbp_c emitter tail vss", copy)
        self.assertTrue(copy.rstrip().endswith(".ends mulref_ctat_open"))

    def test_missing_cell_fails(self):
        with self.assertRaises(LoopError):
            ctat_loop.open_copy(NETLIST.replace("mulref_ctat", "mulref_nothing"))

    def test_gate_elsewhere_fails(self):
        with self.assertRaises(LoopError):
            ctat_loop.open_copy(NETLIST.replace("XMinx diode x tail", "XMinx diode emitter tail"))

    def test_missing_device_fails(self):
        with self.assertRaises(LoopError):
            ctat_loop.open_copy(NETLIST.replace("XMinx", "XMiny"))


if __name__ == "__main__":
    unittest.main()
