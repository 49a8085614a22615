# ============================================================================
# test_flow_bench.py  -  flow report parsing checks
# ============================================================================

import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import flow_bench  # noqa: E402
from flow_bench import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def metrics(name):
    return json.loads(case(name))


class RouteViolations(unittest.TestCase):

    def test_clean_route(self):
        self.assertEqual(flow_bench.route_violations(case("route_drc_clean.rpt"), metrics("route_metrics_clean.json")), 0)

    def test_counts_each_violation(self):
        self.assertEqual(flow_bench.route_violations(case("route_drc_two.rpt"), {"detailedroute__route__drc_errors": 2}), 2)

    def test_report_and_metric_must_agree(self):
        with self.assertRaises(ReportError):
            flow_bench.route_violations(case("route_drc_two.rpt"), metrics("route_metrics_clean.json"))

    def test_garbled_or_missing_fails(self):
        with self.assertRaises(ReportError):
            flow_bench.route_violations(case("route_drc_garbled.rpt"), {"detailedroute__route__drc_errors": 1})
        with self.assertRaises(ReportError):
            flow_bench.route_violations(case("route_drc_clean.rpt"), {})


class CornerSlacks(unittest.TestCase):

    def test_known_answer(self):
        slacks = flow_bench.corner_slacks(case("corner_slack.rpt"))
        self.assertEqual(slacks["slow"], {"setup": 0.0412, "hold": 0.339})
        self.assertEqual(slacks["fast"], {"setup": 0.5127, "hold": 0.1184})

    def test_corner_order_does_not_matter(self):
        self.assertEqual(flow_bench.corner_slacks(case("corner_slack_fast_first.rpt")),
                         flow_bench.corner_slacks(case("corner_slack.rpt")))

    def test_negative_slack_keeps_its_sign(self):
        slacks = flow_bench.corner_slacks(case("corner_slack_negative.rpt"))
        self.assertEqual(slacks["slow"]["setup"], -0.2305)
        self.assertEqual(slacks["fast"]["hold"], -0.015)

    def test_missing_garbled_or_unconstrained_fails(self):
        for name in ("corner_slack_no_fast.rpt", "corner_slack_garbled.rpt", "corner_slack_unconstrained.rpt"):
            with self.subTest(name=name), self.assertRaises(ReportError):
                flow_bench.corner_slacks(case(name))
        with self.assertRaises(ReportError):
            flow_bench.corner_slacks("")


class StockWorst(unittest.TestCase):

    def test_worst_of_either_corner(self):
        final = metrics("final_metrics.json")
        for name in ("corner_slack.rpt", "corner_slack_fast_first.rpt"):
            flow_bench.check_stock_worst(flow_bench.corner_slacks(case(name)), final)

    def test_disagreement_fails(self):
        slacks = flow_bench.corner_slacks(case("corner_slack_negative.rpt"))
        with self.assertRaises(ReportError):
            flow_bench.check_stock_worst(slacks, metrics("final_metrics.json"))
        with self.assertRaises(ReportError):
            flow_bench.check_stock_worst(flow_bench.corner_slacks(case("corner_slack.rpt")), {})


class Figures(unittest.TestCase):

    def setUp(self):
        self.work = Path(tempfile.mkdtemp())
        reports = self.work / "reports" / flow_bench.RUN
        logs = self.work / "logs" / flow_bench.RUN
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        shutil.copy(CASES / "route_drc_clean.rpt", reports / "5_route_drc.rpt")
        shutil.copy(CASES / "corner_slack_fast_first.rpt", reports / "6_corner_slack.rpt")
        shutil.copy(CASES / "route_metrics_clean.json", logs / "5_2_route.json")
        shutil.copy(CASES / "final_metrics.json", logs / "6_report.json")
        self.reports = reports

    def tearDown(self):
        shutil.rmtree(self.work)

    def test_every_figure(self):
        self.assertEqual(flow_bench.figures(self.work), {
            "route_violations": 0,
            "setup_slack_slow_ns": 0.0412,
            "hold_slack_slow_ns": 0.339,
            "setup_slack_fast_ns": 0.5127,
            "hold_slack_fast_ns": 0.1184,
            "cell_count": 137,
            "cell_area_um2": 2431.7,
        })

    def test_missing_report_fails(self):
        (self.reports / "5_route_drc.rpt").unlink()
        with self.assertRaises(ReportError):
            flow_bench.figures(self.work)


if __name__ == "__main__":
    unittest.main()
