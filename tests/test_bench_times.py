"""Tests of the CPU-time table on run folders with known analysis times."""

import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "bench_times")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import bench_times  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def run(*folders):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = bench_times.main(list(folders))
    return status, out.getvalue(), err.getvalue()


class Times(unittest.TestCase):
    def test_known_answers(self):
        rows = {(stage, bench, run): seconds for stage, bench, run, seconds in bench_times.table(case("good"))}
        self.assertEqual(rows[("spec", "phase", "tt")], 1200.5)
        self.assertEqual(rows[("spec", "phase", "ss_cold")], 60.0)
        self.assertEqual(rows[("spec", "model", "tt")], 126.0)
        self.assertIsNone(rows[("spec", "flow", "tt")])
        self.assertEqual(rows[("fault late_fault", "model", "tt")], 45.0)
        self.assertIsNone(rows[("fault layout_fault", "none", "none")])

    def test_table_and_total(self):
        status, out, _ = run(case("good"))
        self.assertEqual(status, 0)
        self.assertIn("| good | spec | phase | tt | 20.0 |", out)
        self.assertIn("| good | spec | flow | tt | no ngspice run |", out)
        self.assertIn("| good | fault layout_fault | none | none | no bench rerun |", out)
        self.assertIn("in all: 24 core-minutes", out)

    def test_deck_without_its_time_fails(self):
        status, _, err = run(case("missing"))
        self.assertEqual(status, 1)
        self.assertIn("rusage time", err)

    def test_garbled_time_fails(self):
        status, _, err = run(case("garbled"))
        self.assertEqual(status, 1)
        self.assertIn("unreadable", err)

    def test_missing_folder_fails(self):
        status, _, err = run(case("nothing_here"))
        self.assertEqual(status, 1)
        self.assertIn("no spec stage", err)


if __name__ == "__main__":
    unittest.main()
