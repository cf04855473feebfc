"""Tests of the compression and two-tone measurements on known answers."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import linearity  # noqa: E402
import measure  # noqa: E402
import post_two_tone  # noqa: E402
from test_measure import baseband_columns, time_grid, write_dat, write_params  # noqa: E402

F_LO = 600e6
F1, F2 = 590e6, 585e6


def two_tone_folder(folder, amplitude, gains, f1=F1, f2=F2, drop=None):
    """Record of two tones of port-referred amplitude each, with baseband phasors given by offset."""
    t = time_grid(300e-9, 10e-12)
    emf = 2 * amplitude * (np.cos(2 * np.pi * F1 * t + 0.3) + np.cos(2 * np.pi * F2 * t - 1.1))
    v = np.zeros_like(t, dtype=complex)
    for offset, gain in gains.items():
        v += gain * amplitude * np.exp(2j * np.pi * offset * t)
    v += 0.02 * amplitude * np.cos(2 * np.pi * 2 * F_LO * t)
    names = ["time", "bb_ip", "bb_qp", "bb_in", "bb_qn", "emf"]
    columns = [t] + baseband_columns(v) + [emf]
    if drop:
        index = names.index(drop)
        del names[index], columns[index]
    write_dat(os.path.join(folder, "two_tone.dat"), names, columns)
    write_params(os.path.join(folder, "two_tone.params"),
                 [("f_lo", F_LO), ("f_1", f1), ("f_2", f2), ("p_in_dbm", -30), ("t_window", 200e-9),
                  ("window_0", 82e-9)])


class CompressionPoint(unittest.TestCase):
    levels = [-40, -30, -20, -15, -10, -8, -6, -4]

    def gains(self):
        # Flat at 10 dB up to -10 dBm, then 0.5 dB lower for every dB more
        return [10.0 if p <= -10 else 10.0 - 0.5 * (p + 10) for p in self.levels]

    def test_known_point(self):
        self.assertAlmostEqual(linearity.compression_point(self.levels, self.gains()), -8.0, places=6)
        self.assertAlmostEqual(linearity.compression_point(self.levels, self.gains(), drop_db=2.0), -6.0, places=6)

    def test_order_of_levels(self):
        self.assertAlmostEqual(linearity.compression_point(self.levels[::-1], self.gains()[::-1]), -8.0, places=6)

    def test_no_compression_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.compression_point(self.levels, [10.0] * len(self.levels))
        with self.assertRaises(linearity.LinearityError):
            linearity.compression_point([-30], [10.0])


class Intercept(unittest.TestCase):
    def test_memoryless_cubic(self):
        # y = a1 x - a3 x^3 with two tones of amplitude A: the product is 3/4 a3 A^3
        a1, a3 = 3.0, 40.0
        expected = 10 * math.log10(4 * a1 / (3 * a3) / 2 / 50 / 1e-3)
        for amplitude in (1e-3, 3e-3):
            p_in = 10 * math.log10(amplitude ** 2 / 2 / 50 / 1e-3)
            im3_db = 20 * math.log10(0.75 * a3 * amplitude ** 3 / amplitude)
            self.assertAlmostEqual(linearity.intercept(p_in, 20 * math.log10(a1), im3_db), expected, places=6)

    def test_gain_enters_with_half_weight(self):
        self.assertAlmostEqual(linearity.intercept(-30, 12, -70), 11.0)
        self.assertAlmostEqual(linearity.intercept(-30, 6, -70), 8.0)


class Slope(unittest.TestCase):
    def test_third_order_product(self):
        # A product 20 dB lower relative to the input at 10 dB less input grows 3 dB/dB
        self.assertAlmostEqual(linearity.slope(-40, -80, -30, -60), 3.0)
        self.assertAlmostEqual(linearity.slope(-30, -60, -40, -80), 3.0)

    def test_floor_reads_flat(self):
        self.assertAlmostEqual(linearity.slope(-40, -60, -30, -70), 0.0)

    def test_same_level_fails(self):
        with self.assertRaises(linearity.LinearityError):
            linearity.slope(-30, -60, -30, -61)


class TwoTone(unittest.TestCase):
    gains = {10e6: 3.0 * np.exp(0.4j), 15e6: 2.5 * np.exp(-0.2j), 5e6: 0.01 * np.exp(1.0j),
             20e6: 0.004, -10e6: 0.03, -5e6: 0.002}

    def figures(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            two_tone_folder(folder, 3e-3, self.gains, **options)
            return dict(post_two_tone.figures(folder))

    def test_known_levels(self):
        result = self.figures()
        self.assertAlmostEqual(result["gain1_db"], 20 * math.log10(3.0), delta=0.01)
        self.assertAlmostEqual(result["gain2_db"], 20 * math.log10(2.5), delta=0.01)
        self.assertAlmostEqual(result["im3_low_db"], 20 * math.log10(0.01), delta=0.05)
        self.assertAlmostEqual(result["im3_high_db"], 20 * math.log10(0.004), delta=0.05)

    def test_swapped_tones_read_the_other_product(self):
        result = self.figures(f1=F2, f2=F1)
        self.assertAlmostEqual(result["im3_low_db"], 20 * math.log10(0.004), delta=0.05)
        self.assertAlmostEqual(result["gain1_db"], 20 * math.log10(2.5), delta=0.01)

    def test_tone_above_the_lo_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(f1=605e6)

    def test_missing_column_fails(self):
        with self.assertRaises(measure.MeasureError):
            self.figures(drop="emf")


if __name__ == "__main__":
    unittest.main()
