# ============================================================================
# test_model_bench.py  -  model bench parsing and parameter file
# ============================================================================

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402
from trim_search import SearchError, read_values  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"
WAKE_US = 2.2


# Block values of a nominal design: 9 nA units on a 0.25 uA DAC line, a 1:2
# mirror, a replica of four 250 nA units and a 3.2 pF ramp to 0.5 V.
def nominal_blocks():
    unit = 9e-9
    blocks = {"dac_line_held": 0.25e-6, "sum_held": 62 * unit, "line0_held": 62 * unit, "line1_held": 62 * unit,
              "tap_held": 0.5, "t_release": 4e-6}
    line = 124 * unit
    for index in range(4):
        blocks[f"rep{index}_held"] = -line / 4
        blocks[f"out{index}_held"] = line / 4
    blocks["t_cross"] = blocks["t_release"] + 3.2e-12 * 0.5 / line
    for code in model_bench.DAC_CODES:
        blocks[f"fixed_{code}"] = 30 * unit
        for bit, on in enumerate(model_bench.bits_of(code)):
            if on:
                blocks[f"bit{bit}_{code}"] = (1 << bit) * unit
    return blocks


class Parameters(unittest.TestCase):

    def test_known_answer(self):
        found = model_bench.parameters(nominal_blocks(), {"cmp_delay": 15e-9}, WAKE_US)
        self.assertAlmostEqual(found["dac_line_a"], 0.25e-6)
        self.assertAlmostEqual(found["dac_unit_gain"], 0.036)
        self.assertAlmostEqual(found["dac_fixed_units"], 30.0)
        for bit in range(6):
            self.assertAlmostEqual(found[f"dac_bit{bit}_units"], 1 << bit)
        self.assertAlmostEqual(found["mirror_gain"], 2.0)
        self.assertAlmostEqual(found["replica_gain"], 1.0)
        self.assertAlmostEqual(found["output_unit_gain"], 0.25)
        self.assertAlmostEqual(found["ramp_cap_f"] / 3.2e-12, 1.0)
        self.assertAlmostEqual(found["threshold_v"], 0.5)
        self.assertAlmostEqual(found["cmp_delay_s"] / 15e-9, 1.0)
        self.assertAlmostEqual(found["cmp_slope_v_per_s"], 312500.0)
        self.assertAlmostEqual(found["wake_s"] / 2.2e-6, 1.0)

    def test_bit_weights_keep_their_error(self):
        blocks = nominal_blocks()
        blocks["bit5_42"] *= 1.03
        found = model_bench.parameters(blocks, {"cmp_delay": 15e-9}, WAKE_US)
        self.assertGreater(found["dac_bit5_units"], 32.5)
        self.assertLess(found["dac_bit4_units"], 16.0)

    def test_swapped_ramp_edges_fail(self):
        blocks = nominal_blocks()
        blocks["t_release"], blocks["t_cross"] = blocks["t_cross"], blocks["t_release"]
        with self.assertRaises(BenchError):
            model_bench.parameters(blocks, {"cmp_delay": 15e-9}, WAKE_US)

    def test_negative_delay_fails(self):
        with self.assertRaises(BenchError):
            model_bench.parameters(nominal_blocks(), {"cmp_delay": -2e-9}, WAKE_US)

    def test_dead_block_fails(self):
        blocks = nominal_blocks()
        blocks["rep2_held"] = 0.0
        with self.assertRaises(BenchError):
            model_bench.parameters(blocks, {"cmp_delay": 15e-9}, WAKE_US)

    def test_missing_value_fails(self):
        blocks = nominal_blocks()
        del blocks["bit3_42"]
        with self.assertRaises(KeyError):
            model_bench.parameters(blocks, {"cmp_delay": 15e-9}, WAKE_US)


class BlockLog(unittest.TestCase):

    def test_every_name_is_read(self):
        names = model_bench.block_names()
        text = "\n".join(f"{name} = {index + 1}.5e-07" for index, name in enumerate(names))
        values = read_values(text, names)
        self.assertEqual(values[names[0]], 1.5e-7)
        self.assertEqual(len(values), len(names))

    def test_missing_or_garbled_line_fails(self):
        names = model_bench.block_names()
        text = "\n".join(f"{name} = 1e-07" for name in names[1:])
        with self.assertRaises(SearchError):
            read_values(text, names)
        with self.assertRaises(SearchError):
            read_values(text + f"\n{names[0]} = 1e-07x", names)


class ParameterFile(unittest.TestCase):

    def test_every_name_once_in_order(self):
        found = model_bench.parameters(nominal_blocks(), {"cmp_delay": 15e-9}, WAKE_US)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_bench.write_parameters(path, found)
            lines = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
        self.assertEqual([words[0] for words in lines], list(model_bench.PARAMETERS))
        self.assertAlmostEqual(float(dict(lines)["ramp_cap_f"]) / 3.2e-12, 1.0, places=8)

    def test_missing_or_bad_value_fails(self):
        found = model_bench.parameters(nominal_blocks(), {"cmp_delay": 15e-9}, WAKE_US)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            for name, value in (("mirror_gain", None), ("threshold_v", 0.0), ("ramp_cap_f", float("nan")),
                                ("wake_s", None), ("wake_s", -1e-6)):
                values = dict(found)
                if value is None:
                    del values[name]
                else:
                    values[name] = value
                with self.assertRaises(BenchError):
                    model_bench.write_parameters(path, values)

    def test_model_reads_the_file(self):
        # The nominal design trims to code 26, where its ramp lasts 1.605 us.
        found = model_bench.parameters(nominal_blocks(), {"cmp_delay": 15e-9}, WAKE_US)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_bench.write_parameters(path, found)
            figures = model_bench.run_model(Path(folder), path)
        slope = 9e-9 * 56 * 2 / 3.2e-12
        self.assertEqual(figures["model_code"], 26)
        self.assertAlmostEqual(figures["model_ramp_us"], 0.5 / slope * 1e6, places=5)
        self.assertAlmostEqual(figures["model_cmp_delay_ns"], 15 * (312500 / slope) ** 0.5, places=2)
        self.assertAlmostEqual(figures["model_wake_us"], WAKE_US, places=3)

    def test_model_wake_follows_the_parameter(self):
        found = model_bench.parameters(nominal_blocks(), {"cmp_delay": 15e-9}, 4.7)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_bench.write_parameters(path, found)
            figures = model_bench.run_model(Path(folder), path)
        self.assertAlmostEqual(figures["model_wake_us"], 4.7, places=3)
        self.assertEqual(figures["model_code"], 26)

    def test_model_refuses_a_missing_name(self):
        found = model_bench.parameters(nominal_blocks(), {"cmp_delay": 15e-9}, WAKE_US)
        for name in ("replica_gain", "wake_s"):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "params.txt"
                model_bench.write_parameters(path, found)
                path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                                        if not line.startswith(name)))
                with self.assertRaises(BenchError, msg=name):
                    model_bench.run_model(Path(folder), path)


class ModelLog(unittest.TestCase):

    GOOD = ("model_code = 27\nmodel_ramp_us = 1.598825\nmodel_cmp_delay_ns = 14.4059\nmodel_ready_us = 21.3500\n"
            "model_wake_us = 2.2000\n")

    def test_known_answer(self):
        figures = model_bench.model_figures(self.GOOD, 0)
        self.assertEqual(figures["model_code"], 27)
        self.assertEqual(figures["model_cmp_delay_ns"], 14.4059)

    def test_fatal_or_exit_fails(self):
        with self.assertRaises(BenchError):
            model_bench.model_figures(self.GOOD + "FATAL: mulref_model: ramp_cap_f missing\n", 0)
        with self.assertRaises(BenchError):
            model_bench.model_figures(self.GOOD, 1)

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(BenchError):
            model_bench.model_figures(self.GOOD.replace("model_ramp_us = 1.598825\n", ""), 0)
        with self.assertRaises(BenchError):
            model_bench.model_figures(self.GOOD.replace("= 14.4059", "= 14.4o59"), 0)
        with self.assertRaises(BenchError):
            model_bench.model_figures(self.GOOD.replace("= 27", "= 64"), 0)
        with self.assertRaises(BenchError):
            model_bench.model_figures(self.GOOD.replace("model_wake_us = 2.2000\n", ""), 0)


class WakeFigure(unittest.TestCase):

    LOG = (CASES / "sleep_rc.log").read_text()
    DECK = (CASES / "sleep_rc.sp").read_text()

    def test_recorded_log(self):
        # 1 MOhm and 1 pF settle within 1% in ln(100) us.
        self.assertAlmostEqual(model_bench.wake_figure(self.LOG), 4.605, places=2)

    def test_missing_repeated_or_garbled_figure_fails(self):
        line = "wake_us = 4.605153e+00\n"
        self.assertIn(line, self.LOG)
        for text in (self.LOG.replace(line, ""),
                     self.LOG + line,
                     self.LOG.replace(line, "wake_us = 4.6o5153e+00\n"),
                     self.LOG.replace(line, "wake_us = 4.605153e-06\n"),
                     self.LOG.replace(line, "wake_us = -4.605153e+00\n"),
                     self.LOG.replace(line, "wake_us = nan\n")):
            with self.assertRaises(BenchError):
                model_bench.wake_figure(text)

    def test_deck_gets_the_header_and_absolute_includes(self):
        deck = model_bench.sleep_deck("title\n.include ../spice/mulref.spice\n.include /abs/x.spice\n"
                                      ".model m d_cosim sim_args=[\"$ROOT/build/a.vvp\"]\n", "h.spice", "n.spice")
        lines = deck.splitlines()
        self.assertEqual(lines[:3], ["title", ".include h.spice", ".include n.spice"])
        self.assertEqual(lines[3], f".include {model_bench.ROOT / 'spice' / 'mulref.spice'}")
        self.assertEqual(lines[4], ".include /abs/x.spice")
        self.assertIn(f"{model_bench.ROOT}/build/a.vvp", lines[5])

    def test_deck_run(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.spice"
            empty.write_text("* nothing\n")
            wake_us = model_bench.sleep_wake_us(self.DECK, Path(folder) / "sleep", str(empty), str(empty))
        self.assertAlmostEqual(wake_us, 4.605, places=2)

    def test_command_run(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "sleep"
            script = f"import os; print('other_us = 9'); print('wake_us = 1.75' if os.environ['SIGNOFF_DIR'] == {str(run)!r} else '')"
            wake_us = model_bench.sleep_wake_us((sys.executable, "-c", script), run, "h.spice", "n.spice")
            self.assertEqual(wake_us, 1.75)
            for script in ("print('wake_us = 1.75'); raise SystemExit(1)", "print('wake = 1.75')"):
                with self.assertRaises(BenchError, msg=script):
                    model_bench.sleep_wake_us((sys.executable, "-c", script), run, "h.spice", "n.spice")


class Decks(unittest.TestCase):

    def test_trim_steps_follow_the_codes(self):
        schedule = [(0.0, 32), (6.4, 21), (7.0, 42)]
        bit5 = model_bench.trim_source(5, schedule, 1.2)
        bit0 = model_bench.trim_source(0, schedule, 1.2)
        self.assertIn("pwl(0 0 1u 1.2 6.4u 1.2 6.402u 0 7u 0 7.002u 1.2)", bit5)
        self.assertIn("pwl(0 0 1u 0 6.4u 0 6.402u 1.2 7u 1.2 7.002u 0)", bit0)

    def test_search_is_the_benches_search(self):
        deck = model_bench.search_deck("header.spice", "cells.spice", 1.08)
        self.assertNotIn("uic", deck)
        self.assertIn("let code_ramp_v = 1e3", deck.split("foreach")[0])
        self.assertIn("meas tran t_release when v(ramp_rst)=0.54 fall=1", deck)


if __name__ == "__main__":
    unittest.main()
