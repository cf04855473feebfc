"""Tests of the flow's figures on report snippets with known answers."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow_report")
SCRIPT = os.path.join(ROOT, "flow", "flow_report.py")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_report  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*paths):
    return subprocess.run([sys.executable, SCRIPT] + list(paths), capture_output=True, text=True)


class Slack(unittest.TestCase):
    def test_known_answer(self):
        slack = flow_report.parse_slack(flow_report.read_lines(case("slack.log")))
        self.assertEqual(slack[("slow", "setup_slack_ns")], 3.215)
        self.assertEqual(slack[("fast", "hold_slack_ns")], 0.137)

    def test_worst_of_both_corners_in_either_order(self):
        lines = flow_report.read_lines(case("slack.log"))
        for order in (lines, list(reversed(lines))):
            with tempfile.NamedTemporaryFile("w", suffix=".log", delete=False) as handle:
                handle.write("\n".join(order) + "\n")
            try:
                result = dict(flow_report.figures(handle.name, case("route.log"), case("route_drc_clean.rpt")))
            finally:
                os.unlink(handle.name)
            self.assertEqual(result["setup_slack_ns"], 3.215)
            self.assertEqual(result["hold_slack_ns"], 0.137)
            self.assertEqual(result["setup_slack_fast_ns"], 6.081)

    def test_negative_slack_is_kept(self):
        lines = [line.replace("hold_slack_ns 0.4120", "hold_slack_ns -0.0230")
                 for line in flow_report.read_lines(case("slack.log"))]
        slack = flow_report.parse_slack(lines)
        self.assertEqual(slack[("slow", "hold_slack_ns")], -0.023)

    def test_unconstrained_corner_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_slack(flow_report.read_lines(case("slack_unconstrained.log")))

    def test_missing_corner_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_slack(flow_report.read_lines(case("slack_missing_corner.log")))

    def test_garbled_value_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_slack(flow_report.read_lines(case("slack_garbled.log")))

    def test_no_endpoints_fails(self):
        lines = [line for line in flow_report.read_lines(case("slack.log")) if not line.startswith("endpoints")]
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_slack(lines)


class Route(unittest.TestCase):
    def test_last_iteration_counts(self):
        self.assertEqual(flow_report.parse_route(flow_report.read_lines(case("route.log")), []), 0)

    def test_violations_left(self):
        log = flow_report.read_lines(case("route_dirty.log"))
        drc = flow_report.read_lines(case("route_drc_two.rpt"))
        self.assertEqual(flow_report.parse_route(log, drc), 2)

    def test_report_disagreeing_with_log_fails(self):
        log = flow_report.read_lines(case("route.log"))
        drc = flow_report.read_lines(case("route_drc_two.rpt"))
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_route(log, drc)

    def test_unfinished_route_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_route(flow_report.read_lines(case("route_unfinished.log")))

    def test_garbled_count_fails(self):
        with self.assertRaises(flow_report.ReportError):
            flow_report.parse_route(["[INFO DRT-0199]   Number of violations = many.",
                                     "[INFO DRT-0198] Complete detail routing."])


class Command(unittest.TestCase):
    def test_prints_figures(self):
        result = run(case("slack.log"), case("route_dirty.log"), case("route_drc_two.rpt"))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("setup_slack_ns = 3.2150", lines)
        self.assertIn("hold_slack_ns = 0.1370", lines)
        self.assertIn("route_violations = 2", lines)

    def test_missing_file_fails_without_figures(self):
        result = run(case("slack.log"), case("no_such.log"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_garbled_report_fails_without_figures(self):
        result = run(case("slack_garbled.log"), case("route.log"), case("route_drc_clean.rpt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


if __name__ == "__main__":
    unittest.main()
