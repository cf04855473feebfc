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


def figures(*arguments):
    status, out, err = run(*arguments)
    lines = dict(line.split(" = ", 1) for line in out.splitlines() if " = " in line)
    return status, lines, err


class Ratios(unittest.TestCase):
    def test_two_configurations(self):
        # phase 1260.5 s, other 126 + 45 + 90 s
        status, lines, _ = figures(case("good"), case("second"), "--wall-seconds", "600", "--cores", "4")
        self.assertEqual(status, 0)
        self.assertEqual(lines["phase_core_minutes"], "21.0")
        self.assertEqual(lines["cost"], "0.207")
        self.assertEqual(lines["wall_seconds"], "600")
        self.assertEqual(lines["cores"], "4")
        self.assertEqual(lines["packing"], "1.577")

    def test_one_configuration(self):
        status, lines, _ = figures(case("good"), "--wall-seconds", "1431.5", "--cores", "8")
        self.assertEqual(status, 0)
        self.assertEqual(lines["other_core_minutes"], "2.9")
        self.assertEqual(lines["cost"], "0.136")
        self.assertEqual(lines["packing"], "8.000")

    def test_order_of_folders(self):
        _, first, _ = figures(case("good"), case("second"), "--wall-seconds", "600", "--cores", "4")
        _, second, _ = figures(case("second"), case("good"), "--wall-seconds", "600", "--cores", "4")
        self.assertEqual(first, second)

    def test_table_alone_without_wall_time(self):
        status, lines, _ = figures(case("good"))
        self.assertEqual(status, 0)
        self.assertNotIn("cost", lines)
        self.assertNotIn("packing", lines)

    def test_no_phase_runs_fail(self):
        status, lines, err = figures(case("second"), "--wall-seconds", "600", "--cores", "4")
        self.assertEqual(status, 1)
        self.assertIn("no runs of the phase bench", err)
        self.assertNotIn("cost", lines)

    def test_zero_phase_time_fails(self):
        status, _, err = figures(case("zero_phase"), "--wall-seconds", "600", "--cores", "4")
        self.assertEqual(status, 1)
        self.assertIn("zero core-minutes", err)

    def test_phase_run_without_time_fails(self):
        status, _, err = figures(case("phase_no_time"), "--wall-seconds", "600", "--cores", "4")
        self.assertEqual(status, 1)
        self.assertIn("has no analysis time", err)

    def test_nothing_outside_the_phase_bench_fails(self):
        status, _, err = figures(case("phase_only"), "--wall-seconds", "600", "--cores", "4")
        self.assertEqual(status, 1)
        self.assertIn("zero core-minutes outside", err)

    def test_missing_log_fails(self):
        status, lines, err = figures(case("no_log"), case("good"), "--wall-seconds", "600", "--cores", "4")
        self.assertEqual(status, 1)
        self.assertIn("without run.log", err)
        self.assertNotIn("cost", lines)

    def test_garbled_log_fails(self):
        status, _, err = figures(case("good"), case("garbled"), "--wall-seconds", "600", "--cores", "4")
        self.assertEqual(status, 1)
        self.assertIn("unreadable", err)

    def test_bad_wall_time_or_cores_fail(self):
        for wall, cores in (("0", "8"), ("-5", "8"), ("nan", "8"), ("inf", "8"), ("600", "0")):
            status, lines, err = figures(case("good"), "--wall-seconds", wall, "--cores", cores)
            self.assertEqual(status, 1, (wall, cores))
            self.assertNotIn("packing", lines)
        for arguments in (["--wall-seconds", "600"], ["--cores", "8"], ["--wall-seconds", "ten", "--cores", "8"]):
            with redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
                bench_times.main([case("good")] + arguments)


if __name__ == "__main__":
    unittest.main()
