import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402
import post_lo_sweep  # noqa: E402

PERIOD = 1.25e-9
EDGE = 30e-12


def phase_waves(t, period, gaps, order=(0, 1, 2, 3), edge=EDGE, high=1.8):
    """Trapezoid LO phases on t, each high for a quarter period less the gaps on either side.

    gaps[p] is the gap from phase p falling to phase p + 1 rising, at mid-level, and order gives
    the phase in each quarter of the period."""
    phases = [None] * 4
    for slot, p in enumerate(order):
        start = slot * period / 4 + gaps[(p - 1) % 4] / 2
        width = period / 4 - gaps[(p - 1) % 4] / 2 - gaps[p] / 2
        local = np.mod(t - start + edge / 2, period)
        phases[p] = high * np.clip(np.minimum(local, width + edge - local) / edge, 0, 1)
    return phases


def four_phases(gaps, periods=8, step=1e-12, order=(0, 1, 2, 3)):
    t = np.arange(0, periods * PERIOD, step)
    return t, phase_waves(t, PERIOD, gaps, order)


class NonOverlap(unittest.TestCase):
    def measure(self, gaps, **options):
        t, phases = four_phases(gaps, **options)
        return post_lo_sweep.nonoverlap(t, phases, 0.9, 2 * PERIOD, 7 * PERIOD)

    def test_equal_gaps(self):
        self.assertAlmostEqual(self.measure([20e-12] * 4) * 1e12, 20.0, delta=0.2)
        self.assertAlmostEqual(self.measure([40e-12] * 4) * 1e12, 40.0, delta=0.2)

    def test_overlap_reads_negative(self):
        self.assertAlmostEqual(self.measure([-15e-12] * 4) * 1e12, -15.0, delta=0.2)

    def test_least_gap_in_both_orders(self):
        self.assertAlmostEqual(self.measure([30e-12, 12e-12, 30e-12, 30e-12]) * 1e12, 12.0, delta=0.2)
        self.assertAlmostEqual(self.measure([30e-12, 30e-12, 30e-12, 12e-12]) * 1e12, 12.0, delta=0.2)

    def test_phases_out_of_order_fail(self):
        with self.assertRaises(measure.MeasureError):
            self.measure([20e-12] * 4, order=(0, 3, 2, 1))

    def test_stopped_phase_fails(self):
        t, phases = four_phases([20e-12] * 4)
        phases[2] = np.zeros_like(t)
        with self.assertRaises(measure.MeasureError):
            post_lo_sweep.nonoverlap(t, phases, 0.9, 2 * PERIOD, 7 * PERIOD)

    def test_three_phases_fail(self):
        t, phases = four_phases([20e-12] * 4)
        with self.assertRaises(measure.MeasureError):
            post_lo_sweep.nonoverlap(t, phases[:3], 0.9, 2 * PERIOD, 7 * PERIOD)


if __name__ == "__main__":
    unittest.main()
