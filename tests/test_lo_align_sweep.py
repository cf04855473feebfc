import os
import sys
import unittest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import lo_align_sweep  # noqa: E402
import measure  # noqa: E402

OUTPUT = "\n".join(["lo0_spread_ps = 0.0196", "lo0_spread_steps_ps = 0.01", "sync_distance_ps = 0.638",
                    "worst_run_setup_ps = 112.5"])


class Figures(unittest.TestCase):
    def test_row_holds_the_recorded_figures_in_order(self):
        self.assertEqual(lo_align_sweep.read_figures("discrete", "ss_cold", OUTPUT),
                         ["discrete", "ss_cold", "0.020", "0.638", "112.500"])

    def test_a_bench_period_apart_reads_as_such(self):
        text = OUTPUT.replace("lo0_spread_ps = 0.0196", "lo0_spread_ps = 1250.3")
        self.assertEqual(lo_align_sweep.read_figures("continuous", "ss_cold_1", text)[2], "1250.300")

    def test_missing_figure_fails(self):
        for key in lo_align_sweep.FIGURES:
            text = "\n".join(line for line in OUTPUT.splitlines() if not line.startswith(key + " "))
            with self.assertRaises(measure.MeasureError):
                lo_align_sweep.read_figures("discrete", "ss_cold", text)

    def test_garbled_line_or_value_fails(self):
        for text in (OUTPUT + "\nlo_align: error", OUTPUT.replace("0.638", "0.6x8"), ""):
            with self.assertRaises(measure.MeasureError):
                lo_align_sweep.read_figures("discrete", "ss_cold", text)


class Folders(unittest.TestCase):
    def test_the_sweep_config_names_its_run_folders(self):
        self.assertEqual(lo_align_sweep.config_name(os.path.join(ROOT, lo_align_sweep.CONFIG)), "lo_align_sweep")

    def test_config_without_a_name_fails(self):
        path = os.path.join(ROOT, "tests", "cases", "lo_align_sweep", "unnamed.toml")
        with self.assertRaises(measure.MeasureError):
            lo_align_sweep.config_name(path)


if __name__ == "__main__":
    unittest.main()
