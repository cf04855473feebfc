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

import measure  # noqa: E402
import post_clock  # noqa: E402
from test_measure import write_dat, write_params  # noqa: E402

VDD = 1.8
EDGE = 30e-12
SPAN = 20e-9
START = 5e-9


def trapezoids(t, period, start, width, high=VDD, low=0.0):
    """Pulses of the given width at mid-level, one each period from start, with EDGE ramps."""
    local = np.mod(t - start + EDGE / 2, period)
    shape = np.clip(np.minimum(local, width + EDGE - local) / EDGE, 0, 1)
    return low + (high - low) * shape


def four_phases(t, f_lo, gap=20e-12, skews=(0, 0, 0, 0), highs=(VDD,) * 4, lows=(0.0,) * 4, period=None):
    """Four 25% phases in order, each gap short of a quarter period at mid-level, phase p delayed by skews[p]."""
    period = 1 / f_lo if period is None else period
    width = period / 4 - gap
    return [trapezoids(t, period, p * period / 4 + gap / 2 + skews[p], width, highs[p], lows[p]) for p in range(4)]


def grid(f_lo):
    return np.arange(0, START + SPAN + 1e-9, 1e-12)


def figures(f_lo, **options):
    t = grid(f_lo)
    record = Record(t, four_phases(t, f_lo, **options))
    return post_clock.run_figures(record, f_lo, VDD, START, SPAN)


class Record:
    def __init__(self, t, phases):
        self.scale = t
        self.path = "synthetic"
        self.columns = dict(zip(post_clock.PHASES, phases))

    def column(self, name):
        return self.columns[name]


class OneFrequency(unittest.TestCase):
    def test_known_duty_gap_and_swing(self):
        result = figures(800e6, gap=20e-12)
        self.assertAlmostEqual(result["nonoverlap_ps"], 20.0, delta=0.1)
        self.assertAlmostEqual(result["width_lo2_ps"], 312.5 - 20.0, delta=0.1)
        self.assertAlmostEqual(result["duty_lo2_pct"], 23.4, delta=0.01)
        self.assertAlmostEqual(result["iq_error_deg"], 0.0, delta=0.01)
        self.assertAlmostEqual(result["rail_gap_mv"], 0.0, delta=0.1)

        result = figures(400e6, gap=40e-12)
        self.assertAlmostEqual(result["nonoverlap_ps"], 40.0, delta=0.1)
        self.assertAlmostEqual(result["duty_lo0_pct"], 23.4, delta=0.01)

    def test_skew_reads_with_its_sign(self):
        # lo1 10 ps late: 2.88 degrees more from lo0 to lo1 at 800 MHz, as much less from lo1 to lo2
        t = grid(800e6)
        pulses = [post_clock.Pulses(t, x, VDD / 2, START, START + SPAN, "synthetic")
                  for x in four_phases(t, 800e6, gap=30e-12, skews=(0, 10e-12, 0, 0))]
        errors = post_clock.quadrature_errors(pulses, 800e6)
        self.assertAlmostEqual(errors[0], 2.88, delta=0.01)
        self.assertAlmostEqual(errors[1], -2.88, delta=0.01)
        self.assertAlmostEqual(errors[2], 0.0, delta=0.01)
        self.assertAlmostEqual(errors[3], 0.0, delta=0.01)
        self.assertAlmostEqual(figures(800e6, gap=30e-12, skews=(0, 0, -10e-12, 0))["iq_error_deg"], 2.88, delta=0.01)

    def test_rail_gap_worst_in_both_orders(self):
        result = figures(800e6, highs=(VDD, VDD, VDD - 0.08, VDD), lows=(0, 0, 0, 0.03))
        self.assertAlmostEqual(result["rail_gap_mv"], 80.0, delta=0.1)
        self.assertAlmostEqual(result["peak_lo2_v"], VDD - 0.08, delta=1e-6)
        self.assertAlmostEqual(result["floor_lo3_v"], 0.03, delta=1e-6)
        result = figures(800e6, highs=(VDD - 0.03, VDD, VDD, VDD), lows=(0, 0.08, 0, 0))
        self.assertAlmostEqual(result["rail_gap_mv"], 80.0, delta=0.1)

    def test_divider_that_skips_fails(self):
        with self.assertRaisesRegex(measure.MeasureError, "does not divide"):
            figures(800e6, period=2 / 800e6)

    def test_missing_pulse_fails(self):
        t = grid(800e6)
        phases = four_phases(t, 800e6)
        phases[2][(t > 12e-9) & (t < 13.25e-9)] = 0
        with self.assertRaisesRegex(measure.MeasureError, "does not divide"):
            post_clock.run_figures(Record(t, phases), 800e6, VDD, START, SPAN)

    def test_extra_pulse_fails(self):
        t = grid(800e6)
        phases = four_phases(t, 800e6, gap=60e-12)
        phases[1] = np.maximum(phases[1], trapezoids(t, 1, 15.05e-9, 100e-12))
        with self.assertRaisesRegex(measure.MeasureError, "does not divide"):
            post_clock.run_figures(Record(t, phases), 800e6, VDD, START, SPAN)

    def test_phases_out_of_order_fail(self):
        t = grid(800e6)
        phases = four_phases(t, 800e6)
        phases[1], phases[3] = phases[3], phases[1]
        with self.assertRaises(measure.MeasureError):
            post_clock.run_figures(Record(t, phases), 800e6, VDD, START, SPAN)

    def test_stopped_phase_fails(self):
        t = grid(800e6)
        phases = four_phases(t, 800e6)
        phases[3] = np.zeros_like(t)
        with self.assertRaisesRegex(measure.MeasureError, "does not divide"):
            post_clock.run_figures(Record(t, phases), 800e6, VDD, START, SPAN)

    def test_phases_that_stop_in_the_window_fail(self):
        t = grid(800e6)
        phases = [np.where(t < 15e-9, x, 0) for x in four_phases(t, 800e6)]
        with self.assertRaisesRegex(measure.MeasureError, "does not divide"):
            post_clock.run_figures(Record(t, phases), 800e6, VDD, START, SPAN)

    def test_short_window_fails(self):
        t = grid(800e6)
        with self.assertRaisesRegex(measure.MeasureError, "too few edges"):
            post_clock.run_figures(Record(t, four_phases(t, 800e6)), 800e6, VDD, START, 3e-9)


class RunFolder(unittest.TestCase):
    def setUp(self):
        self._folder = tempfile.TemporaryDirectory()
        self.folder = self._folder.name

    def tearDown(self):
        self._folder.cleanup()

    def write(self, runs):
        """One record for each (f_lo, gap, skews) in runs, and the parameters."""
        values = [("vdd", VDD), ("t_window", SPAN), ("runs", len(runs))]
        for k, (f_lo, gap, skews) in enumerate(runs):
            t = grid(f_lo)
            write_dat(os.path.join(self.folder, "clock_%d.dat" % k), ["time"] + list(post_clock.PHASES),
                      [t] + four_phases(t, f_lo, gap=gap, skews=skews))
            values += [("f_lo_%d" % k, f_lo), ("window_%d" % k, START)]
        write_params(os.path.join(self.folder, "clock.params"), values)

    def run_script(self):
        result = subprocess.run([sys.executable, os.path.join(BENCHES, "post_clock.py"), self.folder],
                                capture_output=True, text=True)
        return result.returncode, dict((line.split(" = ")[0], float(line.split(" = ")[1]))
                                       for line in result.stdout.splitlines()), result.stderr

    def test_worst_of_both_frequencies_in_both_orders(self):
        still = (0, 0, 0, 0)
        self.write([(400e6, 15e-12, (0, 0, 5e-12, 0)), (800e6, 30e-12, still)])
        status, values, _ = self.run_script()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(values["nonoverlap_ps"], 10.0, delta=0.1)
        self.assertAlmostEqual(values["nonoverlap_800_ps"], 30.0, delta=0.1)
        self.assertAlmostEqual(values["iq_error_deg"], 0.72, delta=0.01)
        self.assertIn("duty_lo0_800_pct", values)

        self.write([(400e6, 30e-12, still), (800e6, 15e-12, (0, 0, 5e-12, 0))])
        status, values, _ = self.run_script()
        self.assertEqual(status, 0)
        self.assertAlmostEqual(values["nonoverlap_ps"], 10.0, delta=0.1)
        self.assertAlmostEqual(values["iq_error_deg"], 1.44, delta=0.01)

    def test_missing_record_fails(self):
        self.write([(400e6, 20e-12, (0, 0, 0, 0)), (800e6, 20e-12, (0, 0, 0, 0))])
        os.remove(os.path.join(self.folder, "clock_1.dat"))
        status, values, stderr = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertEqual(values, {})
        self.assertIn("clock_1.dat", stderr)

    def test_garbled_parameters_fail(self):
        self.write([(800e6, 20e-12, (0, 0, 0, 0))])
        path = os.path.join(self.folder, "clock.params")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("f_lo_0 8E+08", "f_lo_0 8E+O8"))
        self.assertIn("f_lo_0 8E+08", text)
        status, values, _ = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertEqual(values, {})

    def test_same_frequency_twice_fails(self):
        self.write([(800e6, 20e-12, (0, 0, 0, 0)), (800e6, 20e-12, (0, 0, 0, 0))])
        status, _, stderr = self.run_script()
        self.assertNotEqual(status, 0)
        self.assertIn("twice", stderr)


if __name__ == "__main__":
    unittest.main()
