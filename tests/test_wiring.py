import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import wiring  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "wiring")


class Sums(unittest.TestCase):
    def setUp(self):
        self.couplings = wiring.read(os.path.join(CASES, "extracted.spice"))

    def test_known_totals(self):
        total, grounded, largest, other = wiring.summary(self.couplings, "a")
        self.assertAlmostEqual(total, 6.0, places=6)
        self.assertAlmostEqual(grounded, 4.5, places=6)
        self.assertAlmostEqual(largest, 1.5, places=6)
        self.assertEqual(other, "b")

    def test_both_ends_and_any_prefix(self):
        # Cw0 counts on b as well as on a, and C5 has no w in its name
        total, grounded, _, _ = wiring.summary(self.couplings, "b")
        self.assertAlmostEqual(total, 5.0, places=6)
        self.assertAlmostEqual(grounded, 3.5, places=6)

    def test_table_flags_the_nets_over(self):
        with contextlib.redirect_stdout(io.StringIO()) as text:
            over = wiring.table(os.path.join(CASES, "extracted.spice"), [("signals", 5.5, ["a", "b"])])
        self.assertEqual(over, ["a"])
        self.assertIn("6.0", text.getvalue())


class Refuses(unittest.TestCase):
    def test_bad_inputs(self):
        for name in ("garbled.spice", "no_capacitors.spice"):
            with self.subTest(name=name), self.assertRaises(wiring.WiringError):
                wiring.read(os.path.join(CASES, name))

    def test_missing_file(self):
        with self.assertRaises(OSError):
            wiring.read(os.path.join(CASES, "no_such_file.spice"))

    def test_unknown_net(self):
        couplings = wiring.read(os.path.join(CASES, "extracted.spice"))
        with self.assertRaises(wiring.WiringError):
            wiring.summary(couplings, "missing")
        with contextlib.redirect_stdout(io.StringIO()), self.assertRaises(wiring.WiringError):
            wiring.table(os.path.join(CASES, "extracted.spice"), [("signals", 5.0, ["a", "z*"])])
