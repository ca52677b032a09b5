"""Encoder flow report tests"""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flow_report  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


class RouteViolations(unittest.TestCase):
    def setUp(self):
        self.metrics = case("flow_route_metrics.json")
        self.drc = case("flow_route_drc.rpt")

    def test_known_counts(self):
        print("\nflow report: route metrics with 2 DRC markers and 1 antenna net", file=sys.stderr)
        self.assertEqual(flow_report.route_violations(self.metrics, ""), 3)

    def test_report_with_more_markers_wins(self):
        print("flow report: a DRC report of 3 markers against a count of 2, then 1", file=sys.stderr)
        self.assertEqual(flow_report.route_violations(self.metrics, self.drc), 4)
        one_marker = "\n".join(self.drc.splitlines()[:3]) + "\n"
        self.assertEqual(flow_report.route_violations(self.metrics, one_marker), 3)

    def test_clean(self):
        print("flow report: a clean route", file=sys.stderr)
        clean = self.metrics.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0')
        clean = clean.replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": 0')
        self.assertEqual(flow_report.route_violations(clean, ""), 0)

    def test_missing_or_garbled_metrics_fail(self):
        print("flow report: route metrics missing a count, garbled or negative", file=sys.stderr)
        missing = self.metrics.replace('"detailedroute__route__drc_errors": 2,', "")
        negative = self.metrics.replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": -1')
        text = self.metrics.replace('"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": "none"')
        for metrics in (missing, negative, text, self.metrics[:40], "[]"):
            with self.assertRaises(flow_report.ReportError):
                flow_report.route_violations(metrics, "")


class WorstSlacks(unittest.TestCase):
    def setUp(self):
        self.report = case("flow_timing_slow.rpt")

    def test_known_slacks(self):
        print("flow report: slow corner excerpt, setup 2.2775 ns and hold 0.2639 ns", file=sys.stderr)
        self.assertEqual(flow_report.worst_slacks(self.report, "slow"), (2.2775, 0.2639))

    def test_swapped_sign(self):
        print("flow report: negative slacks keep their sign", file=sys.stderr)
        report = self.report.replace("worst slack max 2.2775", "worst slack max -2.2775")
        report = report.replace("worst slack min 0.2639", "worst slack min -0.2639")
        self.assertEqual(flow_report.worst_slacks(report, "slow"), (-2.2775, -0.2639))

    def test_setup_and_hold_kept_apart(self):
        print("flow report: setup and hold lines in the other order", file=sys.stderr)
        lines = self.report.splitlines()
        setup = lines.index("worst slack max 2.2775")
        lines[setup], lines[setup + 1] = lines[setup + 1], lines[setup]
        self.assertEqual(flow_report.worst_slacks("\n".join(lines), "slow"), (2.2775, 0.2639))

    def test_bad_reports_fail(self):
        print("flow report: missing, garbled, untimed and mislabelled reports", file=sys.stderr)
        bad = {
            "no hold line": self.report.replace("worst slack min 0.2639\n", ""),
            "no setup line": self.report.replace("worst slack max 2.2775\n", ""),
            "garbled": self.report.replace("worst slack max 2.2775", "worst slack max 2.2.775"),
            "infinite": self.report.replace("worst slack min 0.2639", "worst slack min 1e+30"),
            "not a number": self.report.replace("worst slack min 0.2639", "worst slack min nan"),
            "two setup lines": self.report + "worst slack max 1.0\n",
            "other corner": self.report.replace("corner slow", "corner fast"),
            "no endpoints": self.report.replace("endpoints 19", "endpoints 0"),
            "unconstrained": self.report + "Warning: There are 4 unconstrained endpoints.\n",
            "empty": "",
        }
        for name, report in bad.items():
            with self.subTest(name), self.assertRaises(flow_report.ReportError):
                flow_report.worst_slacks(report, "slow")


class Command(unittest.TestCase):
    def test_missing_report_fails(self):
        print("flow report: the command with no timing reports", file=sys.stderr)
        with tempfile.TemporaryDirectory() as scratch:
            for name in ("5_2_route.json", "6_report.json"):
                with open(os.path.join(scratch, name), "w", encoding="utf-8") as handle:
                    handle.write(case("flow_route_metrics.json").replace("}", ', "finish__design__instance__count__stdcell": 114}'))
            with open(os.path.join(scratch, "5_route_drc.rpt"), "w", encoding="utf-8"):
                pass
            arguments = ["--reports", scratch, "--logs", scratch, "--timing", scratch]
            run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flow_report.py"), *arguments],
                                 capture_output=True, text=True, check=False)
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("timing_slow.rpt is missing", run.stderr)
            self.assertNotIn("setup_slack", run.stdout)

            # add both corners and expect every figure
            for corner in ("slow", "fast"):
                with open(os.path.join(scratch, f"timing_{corner}.rpt"), "w", encoding="utf-8") as handle:
                    handle.write(case("flow_timing_slow.rpt").replace("corner slow", f"corner {corner}"))
            run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "flow_report.py"), *arguments],
                                 capture_output=True, text=True, check=False)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertIn("route_violations = 3\n", run.stdout)
            self.assertIn("hold_slack_fast_ns = 0.2639\n", run.stdout)


if __name__ == "__main__":
    unittest.main()
