import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

TESTS = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(os.path.dirname(TESTS), "benches")
sys.path.insert(0, BENCHES)
sys.path.insert(0, TESTS)

from test_measure import write_dat, write_params  # noqa: E402

VDD = 1.8
RELEASE = 10e-9
STOP = 1.2e-6
FINAL_SPAN = 200e-9


def line(t, final, step, tau, delay=0.0):
    """A line at final - step until release plus delay, then relaxing to final with time constant tau."""
    start = RELEASE + delay
    return np.where(t < start, final - step, final - step * np.exp(-np.clip(t - start, 0, None) / tau))


class BiasFolder(unittest.TestCase):
    def setUp(self):
        self._folder = tempfile.TemporaryDirectory()
        self.folder = self._folder.name
        self.t = np.arange(0, STOP + 1e-12, 0.1e-9)

    def tearDown(self):
        self._folder.cleanup()

    def write(self, vbp, vbq, vbf, release=RELEASE):
        pd = np.where(self.t < release, VDD, 0.0)
        write_dat(os.path.join(self.folder, "bias.dat"), ["time", "pd", "vbp", "vbq", "vbf"],
                  [self.t, pd, vbp, vbq, vbf])
        write_params(os.path.join(self.folder, "bias.params"),
                     [("vdd", VDD), ("tpd", RELEASE), ("final_span", FINAL_SPAN)])

    def run_script(self):
        result = subprocess.run([sys.executable, os.path.join(BENCHES, "post_bias.py"), self.folder],
                                capture_output=True, text=True)
        values = dict((key, float(value)) for key, value in (text.split(" = ") for text in result.stdout.splitlines()))
        return result.returncode, values, result.stderr

    def test_known_exponential(self):
        # 0.5 V step, 20 ns: within 10 mV after 20 ns * ln(50) = 78.24 ns
        t = self.t
        self.write(line(t, 0.6, 0.5, 20e-9), line(t, 0.64, 0.1, 5e-9), line(t, 1.09, -0.2, 5e-9))
        status, values, stderr = self.run_script()
        self.assertEqual(status, 0, stderr)
        self.assertAlmostEqual(values["settle_ns"], 20 * math.log(50), delta=0.1)
        self.assertAlmostEqual(values["settle_vbp_ns"], 20 * math.log(50), delta=0.1)
        self.assertAlmostEqual(values["settle_vbq_ns"], 5 * math.log(10), delta=0.1)
        self.assertAlmostEqual(values["settle_vbf_ns"], 5 * math.log(20), delta=0.1)

    def test_slowest_line_in_both_orders(self):
        t = self.t
        self.write(line(t, 0.6, 0.2, 10e-9), line(t, 0.64, 0.2, 10e-9), line(t, 1.09, -0.2, 10e-9, delay=100e-9))
        status, values, _ = self.run_script()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(values["settle_ns"], 100 + 10 * math.log(20), delta=0.1)

        self.write(line(t, 0.6, -0.2, 10e-9, delay=60e-9), line(t, 0.64, 0.2, 10e-9), line(t, 1.09, 0.2, 10e-9))
        status, values, _ = self.run_script()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(values["settle_ns"], 60 + 10 * math.log(20), delta=0.1)

    def test_line_that_settles_in_the_last_span_fails(self):
        t = self.t
        self.write(line(t, 0.6, 0.2, 10e-9), line(t, 0.64, 0.2, 10e-9, delay=STOP - 150e-9), line(t, 1.09, 0.2, 10e-9))
        status, values, stderr = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertEqual(values, {})
        self.assertIn("vbq", stderr)

    def test_line_still_moving_at_the_end_fails(self):
        t = self.t
        self.write(line(t, 0.6, 0.2, 10e-9), line(t, 0.64, 0.2, 10e-9), line(t, 1.09, 0.2, 300e-9))
        status, values, stderr = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertEqual(values, {})
        self.assertIn("vbf", stderr)

    def test_release_away_from_tpd_fails(self):
        t = self.t
        self.write(line(t, 0.6, 0.2, 10e-9), line(t, 0.64, 0.2, 10e-9), line(t, 1.09, 0.2, 10e-9), release=30e-9)
        status, values, _ = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertEqual(values, {})

    def test_lines_that_never_move_fail(self):
        flat = np.full_like(self.t, 0.6)
        self.write(flat, flat, flat)
        status, values, _ = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertEqual(values, {})

    def test_missing_and_garbled_input_fail(self):
        t = self.t
        self.write(line(t, 0.6, 0.2, 10e-9), line(t, 0.64, 0.2, 10e-9), line(t, 1.09, 0.2, 10e-9))
        path = os.path.join(self.folder, "bias.dat")
        with open(path) as handle:
            text = handle.read().splitlines()
        text[500] = text[500].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.write("\n".join(text) + "\n")
        status, values, stderr = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertIn("bias.dat", stderr)
        os.remove(path)
        status, values, stderr = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertEqual(values, {})
        self.assertIn("bias.dat", stderr)


if __name__ == "__main__":
    unittest.main()
