import os
import sys
import unittest

TESTS = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(TESTS)
CASES = os.path.join(TESTS, "cases", "clock_sweep")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import clock_sweep  # noqa: E402
import measure  # noqa: E402

LIBRARY = os.path.join(CASES, "sky130.lib.spice")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def result(mhz, nonoverlap):
    figures = {"flo": mhz * 1e6, "nonoverlap_ps": nonoverlap}
    for field in clock_sweep.FIELDS[5:]:
        figures[field] = 1.0
    return figures


class DiscreteModels(unittest.TestCase):
    def test_typical_corner_is_the_lib_line(self):
        self.assertEqual(clock_sweep.discrete_models(LIBRARY, "tt", "res_typical__cap_typical"),
                         ['.lib "%s" tt' % LIBRARY])

    def test_other_rescap_corner_swaps_the_section_includes(self):
        lines = clock_sweep.discrete_models(LIBRARY, "ss", "res_high__cap_high")
        includes = [line for line in lines if line.startswith(".include")]
        self.assertEqual(includes, ['.include "%s"' % os.path.join(CASES, name) for name in
                                    ("corners/ss.spice", "r+c/res_high__cap_high.spice",
                                     "r+c/res_high__cap_high__lin.spice")])
        self.assertIn(".param mc_mm_switch=0", lines)
        self.assertFalse(any(line.startswith((".lib", ".endl")) for line in lines))

    def test_missing_section_fails(self):
        with self.assertRaises(measure.MeasureError):
            clock_sweep.discrete_models(LIBRARY, "ff", "res_low__cap_low")

    def test_rescap_corner_of_the_header(self):
        self.assertEqual(clock_sweep.rescap_corner(read("header_ss_cold.spice")), "res_high__cap_high")

    def test_header_without_one_rescap_corner_fails(self):
        with self.assertRaises(measure.MeasureError):
            clock_sweep.rescap_corner(".temp 27\n")
        with self.assertRaises(measure.MeasureError):
            clock_sweep.rescap_corner(read("header_ss_cold.spice").replace(
                "rescap/res_high__cap_high__lin", "rescap/res_low__cap_low"))


class Records(unittest.TestCase):
    FREQUENCIES = [f * 1e6 for f in (400, 450, 500, 550, 600)]

    def test_divides_to_the_first_failure(self):
        results = [result(400, 30), result(450, 25), result(500, 20), result(600, 12)]
        self.assertEqual(clock_sweep.divides_to(self.FREQUENCIES, results), (500, 550))

    def test_divides_everywhere(self):
        results = [result(f * 1e-6, 20) for f in reversed(self.FREQUENCIES)]
        self.assertEqual(clock_sweep.divides_to(self.FREQUENCIES, results), (600, None))

    def test_fails_at_the_lowest(self):
        self.assertEqual(clock_sweep.divides_to(self.FREQUENCIES, [result(450, 20)]), (None, 400))

    def test_least_nonoverlap_below_the_first_failure(self):
        row = clock_sweep.record_row("discrete", "ss_cold", self.FREQUENCIES,
                                     [result(400, 30), result(450, 15), result(500, 20), result(600, 5)])
        self.assertEqual(row["divides_to_mhz"], 550 - 50)
        self.assertEqual(row["nonoverlap_min_ps"], 15)
        self.assertIsNone(row["nonoverlap_800_ps"])
        self.assertEqual(clock_sweep.format_row(row).split(",")[:6], ["discrete", "ss_cold", "500", "550", "15.0", ""])


class Wiring(unittest.TestCase):
    NETLIST = "\n".join([".subckt clock_gen a b c vdd vss", "X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                          "Cw0 a b 1e-15", "CW1 c vss 2.5e-15 $ to ground", "C7 a vss 1e-12", ".ends clock_gen"])

    def test_every_wiring_capacitor_scales_and_nothing_else(self):
        text, count = clock_sweep.scale_wiring(self.NETLIST, 1.5)
        lines = text.splitlines()
        self.assertEqual(count, 2)
        self.assertEqual(lines[2].split()[:3], ["Cw0", "a", "b"])
        self.assertAlmostEqual(float(lines[2].split()[3]), 1.5e-15, delta=1e-21)
        self.assertAlmostEqual(float(lines[3].split()[3]), 3.75e-15, delta=1e-21)
        self.assertTrue(lines[3].endswith("$ to ground"))
        self.assertEqual(lines[4], "C7 a vss 1e-12")
        self.assertEqual(lines[1], self.NETLIST.splitlines()[1])

    def test_netlist_without_wiring_fails(self):
        with self.assertRaises(measure.MeasureError):
            clock_sweep.scale_wiring(".subckt x a\nC7 a 0 1e-12\n.ends x", 1.5)

    def test_garbled_capacitor_or_factor_fails(self):
        for text in ("Cw0 a b 1e-15x", "Cw0 a b", "Cw0 a"):
            with self.assertRaises(measure.MeasureError):
                clock_sweep.scale_wiring(text, 1.5)
        for factor in (0, -1.5):
            with self.assertRaises(measure.MeasureError):
                clock_sweep.scale_wiring(self.NETLIST, factor)

    def test_rows_keep_the_factor_order_and_mark_missing_runs(self):
        results = [{"wiring": 1.5, "nonoverlap_ps": 12.0, "iq_error_deg": 0.4, "rail_gap_mv": 48.0},
                   {"wiring": 1.0, "nonoverlap_ps": 30.0, "iq_error_deg": 0.1, "rail_gap_mv": 20.0}]
        rows = clock_sweep.wiring_rows("ss_cold", [1.0, 1.5, 2.0], results)
        self.assertEqual(rows[0], ["ss_cold", "1", "30.000", "0.100", "20.000"])
        self.assertEqual(rows[1], ["ss_cold", "1.5", "12.000", "0.400", "48.000"])
        self.assertEqual(rows[2], ["ss_cold", "2", "", "", ""])


if __name__ == "__main__":
    unittest.main()
