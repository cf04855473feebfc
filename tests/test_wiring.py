import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lo_wiring  # noqa: E402
import netlist  # noqa: E402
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


class LoLines(unittest.TestCase):
    """The LO-line figures of benches/lo_wiring.py on a small extraction with known values."""

    BIAS = ("pd", "vbp", "vbq", "vbf")
    GROUPS = ("grp1_0", "grp8_3")

    def setUp(self):
        self.tmp = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.tmp)

    def read(self, name="lo_array.spice"):
        return wiring.lo_lines(os.path.join(CASES, name), "slice_array", ("lo0", "lo1", "lo2", "lo3"),
                               self.BIAS, self.GROUPS)

    def test_counterparts_of_one_line(self):
        report, _ = self.read()
        lo0 = report["lo0"]
        self.assertAlmostEqual(lo0["total"], 77.75, places=6)
        self.assertAlmostEqual(lo0["supplies"], 60.0, places=6)
        self.assertAlmostEqual(lo0["rf_in"], 0.5, places=6)
        self.assertAlmostEqual(lo0["bias"], 1.25, places=6)
        self.assertAlmostEqual(lo0["groups"], 7.0, places=6)
        self.assertAlmostEqual(lo0["lo"], 2.0, places=6)
        # mix_a meets devices and buf_a a resistor; the floating island is no slice net
        self.assertAlmostEqual(lo0["slice"], 2.0, places=6)
        self.assertEqual(lo0["slice_one"][1], "buf_a")
        self.assertAlmostEqual(lo0["slice_one"][0], 1.25, places=6)

    def test_coupling_counts_on_both_lines(self):
        report, _ = self.read()
        self.assertAlmostEqual(report["lo1"]["total"], 94.5, places=6)
        self.assertAlmostEqual(report["lo1"]["supplies"], 90.0, places=6)
        self.assertAlmostEqual(report["lo1"]["lo"], 2.0, places=6)

    def test_floating_nets(self):
        # island has capacitors only, high only Magic's 1e15 ohm mark
        _, floating = self.read()
        self.assertEqual(floating, ["high", "island"])

    def test_worst_line_in_either_order(self):
        path = os.path.join(CASES, "lo_array.spice")
        with open(path) as handle:
            text = handle.read()
        swapped = text.replace("lo0", "lo_tmp").replace("lo1", "lo0").replace("lo_tmp", "lo1")
        for body in (text, swapped):
            with self.subTest(swapped=body is swapped):
                copy = os.path.join(self.tmp, "case.spice")
                with open(copy, "w") as handle:
                    handle.write(body)
                figures = dict(lo_wiring.figures(copy, {"lo0": 1.0, "lo1": 0.25, "lo2": 0.0, "lo3": 0.0})[0])
                self.assertAlmostEqual(figures["lo_wire_ff"], 94.5, places=6)
                # the feed rides on its own line, so the heavier line takes 0.25 fF one way and 1 fF the other
                self.assertAlmostEqual(figures["lo_line_ff"], 94.75 if body is text else 95.5, places=6)
                self.assertAlmostEqual(figures["lo_wire_spread_ff"], 94.5 - 41.0, places=6)
                self.assertAlmostEqual(figures["lo_slice_ff"], 2.5, places=6)
                self.assertAlmostEqual(figures["lo_slice_one_ff"], 2.5, places=6)
                self.assertAlmostEqual(figures["lo_groups_ff"], 7.0, places=6)
                self.assertEqual(figures["floating_nets"], 2.0)

    def element(self, body):
        path = os.path.join(self.tmp, "element.sp")
        with open(path, "w") as handle:
            handle.write(body)
        return lo_wiring.element_feeds(path)

    def test_element_feeds(self):
        feeds = self.element(".subckt element lo0 lo1 lo2 lo3 vdd vss\nclo0 lo0 vss 2f\nclo1 vss lo1 0.5f\n"
                             "clo2 lo2 vss 1.5f $ note\nclo2b lo2 vss 0.25f\nclo3 lo3 vss 3e-15\ncbb bb vss 30f\n"
                             ".ends element\n.subckt other lo0 vss\nclo0 lo0 vss 9f\n.ends other\n")
        self.assertEqual(sorted(feeds), ["lo0", "lo1", "lo2", "lo3"])
        for line, value in (("lo0", 2.0), ("lo1", 0.5), ("lo2", 1.75), ("lo3", 3.0)):
            self.assertAlmostEqual(feeds[line], value, places=9)

    def test_element_feeds_refuse(self):
        with self.assertRaises(wiring.WiringError):
            self.element(".subckt element lo0 lo1 lo2 lo3 vss\nclo0 lo0 vss 2f\nclo1 lo1 vss 2f\nclo2 lo2 vss 2f\n.ends\n")
        with self.assertRaises(wiring.WiringError):
            self.element(".subckt element lo0 lo1 lo2 lo3 vss\nclo0 lo0 vss 2f m=2\n.ends\n")
        with self.assertRaises(netlist.NetlistError):
            self.element(".subckt element lo0 lo1 lo2 lo3 vss\nclo0 lo0 vss two\nclo1 lo1 vss 2f\n"
                         "clo2 lo2 vss 2f\nclo3 lo3 vss 2f\n.ends\n")
        with self.assertRaises(OSError):
            lo_wiring.element_feeds(os.path.join(self.tmp, "missing.sp"))

    def test_the_element_holds_feeds(self):
        feeds = lo_wiring.element_feeds()
        self.assertEqual(sorted(feeds), ["lo0", "lo1", "lo2", "lo3"])

    def test_refuses(self):
        with self.assertRaises(wiring.WiringError):
            self.read("lo_garbled.spice")
        with self.assertRaises(OSError):
            self.read("no_such_file.spice")
        with self.assertRaises(wiring.WiringError):
            wiring.lo_lines(os.path.join(CASES, "lo_array.spice"), "slice_array", ("lo0", "lo9"), self.BIAS,
                            self.GROUPS)
        with self.assertRaises(wiring.WiringError):
            wiring.lo_lines(os.path.join(CASES, "extracted.spice"), "slice_array", ("lo0",), self.BIAS,
                            self.GROUPS)
