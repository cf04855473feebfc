import os
import sys
import tempfile
import unittest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import lo_align_sweep  # noqa: E402
import measure  # noqa: E402

STEPS = "\n".join(["lo0_spread_ps = 0.0196", "sync_distance_ps = 0.638", "sync_skew_ps = 59.9"])
SEARCH = "\n".join(["lo0_spread_ps = 0.0031", "sync_distance_ps = 0.9125", "worst_run_setup_ps = 112.5"])


class Figures(unittest.TestCase):
    def read(self, text, wanted=lo_align_sweep.FIGURES):
        return lo_align_sweep.read_figures("lo_align_search ss_cold", text, wanted)

    def test_row_holds_the_larger_figure_of_steps_and_search(self):
        steps = self.read(STEPS, lo_align_sweep.FIGURES[:2])
        search = self.read(SEARCH)
        self.assertEqual(lo_align_sweep.combined("discrete", "ss_cold", steps, search),
                         ["discrete", "ss_cold", "0.020", "0.912", "112.500"])

    def test_larger_figure_in_both_orders(self):
        steps = {"lo0_spread_ps": 1250.3, "sync_distance_ps": 0.1}
        search = {"lo0_spread_ps": 0.2, "sync_distance_ps": 7.25, "worst_run_setup_ps": 1.0}
        self.assertEqual(lo_align_sweep.combined("continuous", "ss_cold_1", steps, search)[2:4], ["1250.300", "7.250"])
        self.assertEqual(lo_align_sweep.combined("continuous", "ss_cold_1", search, steps | {"worst_run_setup_ps": 1.0})[2:4],
                         ["1250.300", "7.250"])

    def test_missing_figure_fails(self):
        for key in lo_align_sweep.FIGURES:
            text = "\n".join(line for line in SEARCH.splitlines() if not line.startswith(key + " "))
            with self.assertRaises(measure.MeasureError):
                self.read(text)

    def test_garbled_line_or_value_fails(self):
        for text in (SEARCH + "\nlo_align: error", SEARCH.replace("0.9125", "0.9x25"), ""):
            with self.assertRaises(measure.MeasureError):
                self.read(text)


class Folders(unittest.TestCase):
    def test_run_folders_of_one_corner_in_name_order(self):
        with tempfile.TemporaryDirectory() as out:
            for name in ("ss_cold_sample_2", "ss_cold", "tt", "ss_cold_sample_1"):
                os.makedirs(os.path.join(out, "spec", "lo_align_search", name))
            found = lo_align_sweep.run_folders(out, "lo_align_search", "ss_cold")
            self.assertEqual([os.path.basename(folder) for folder in found],
                             ["ss_cold", "ss_cold_sample_1", "ss_cold_sample_2"])
            self.assertEqual(lo_align_sweep.run_folders(out, "lo_align", "ss_cold"), [])


if __name__ == "__main__":
    unittest.main()
