import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import line_budget as budget  # noqa: E402


def uniform(count, pitch, feed):
    """Taps at pitch, 2 pitch, ... count pitch on a line from 0 to (count + 1) pitch."""
    taps = [pitch * (k + 1) for k in range(count)]
    return taps, {"start": 0.0, "end": pitch * (count + 1), "middle": pitch * (count + 1) / 2}[feed]


class Strips(unittest.TestCase):
    def test_sheet_over_width(self):
        self.assertAlmostEqual(budget.ohm_per_um([("m2", 2.0)]), 0.0625)
        self.assertAlmostEqual(budget.ohm_per_um([("m5", 1.0)]), 0.029)

    def test_parallel_strips(self):
        both = budget.ohm_per_um([("m2", 1.5), ("m3", 1.5)])
        self.assertAlmostEqual(both, 1 / (1.5 / 0.125 + 1.5 / 0.047))

    def test_via_cuts_in_parallel(self):
        self.assertAlmostEqual(budget.via_stack({"via2": 4, "via4": 2}), 3.41 / 4 + 0.38 / 2)

    def test_cut_upper_strip(self):
        # 10 um of 100 at the bare strip's 0.1 ohm per um, the rest at 0.02
        self.assertAlmostEqual(budget.with_gaps(0.02, 0.1, 10.0, 100.0), (0.02 * 90 + 0.1 * 10) / 100)
        self.assertAlmostEqual(budget.with_gaps(0.02, 0.1, 0.0, 100.0), 0.02)
        self.assertAlmostEqual(budget.with_gaps(0.02, 0.1, 100.0, 100.0), 0.1)
        # Swapping the two resistances gives a different answer
        self.assertAlmostEqual(budget.with_gaps(0.1, 0.02, 10.0, 100.0), (0.1 * 90 + 0.02 * 10) / 100)

    def test_garbled_gaps_fail(self):
        for args in ((0.02, 0.1, 101.0, 100.0), (0.02, 0.1, -1.0, 100.0), (0.02, 0.1, None, 100.0),
                     (0.0, 0.1, 1.0, 100.0), (0.02, 0.1, 1.0, 0.0), (0.02, "bare", 1.0, 100.0)):
            with self.assertRaises(ValueError, msg=repr(args)):
                budget.with_gaps(*args)

    def test_garbled_strips_fail(self):
        for strips in ([], [("m7", 1.0)], [("m2", 0.0)], [("m2", -1.0)], [("m2", "wide")], [("m2", float("nan"))]):
            with self.assertRaises(ValueError):
                budget.ohm_per_um(strips)
        for cuts in ({"via9": 1}, {"via2": 0}, {"via2": 1.5}):
            with self.assertRaises(ValueError):
                budget.via_stack(cuts)


class Ladder(unittest.TestCase):
    def test_end_fed_far_tap(self):
        # Segment j carries (N - j + 1) currents, so the far tap sits at r d I N (N + 1) / 2
        taps = [10.0 * k for k in range(1, 9)]
        line = budget.Line("x", 0, 80, 0.01, [0.0], taps)
        voltage = line.sinking(1e-3)
        self.assertAlmostEqual(voltage[-1], -0.01 * 10 * 1e-3 * 8 * 9 / 2)
        self.assertAlmostEqual(voltage[0], -0.01 * 10 * 1e-3 * 8)

    def test_middle_fed_is_a_quarter_or_so(self):
        # Eight taps either side of a middle feed: far tap at r d I M (M + 1) / 2, M = 4
        taps = [10.0 * k for k in range(-4, 5) if k]
        line = budget.Line("x", -40, 40, 0.01, [0.0], taps)
        voltage = line.sinking(1e-3)
        self.assertAlmostEqual(min(voltage), -0.01 * 10 * 1e-3 * 4 * 5 / 2)
        self.assertAlmostEqual(voltage[0], voltage[-1])

    def test_swapped_feed_end(self):
        taps = [10.0, 70.0]
        left = budget.Line("x", 0, 80, 0.01, [0.0], taps).sinking(1e-3)
        right = budget.Line("x", 0, 80, 0.01, [80.0], taps).sinking(1e-3)
        self.assertAlmostEqual(left[0], -0.01 * 1e-3 * 10 * 2)
        self.assertAlmostEqual(right[0], -0.01 * 1e-3 * (10 * 2 + 60))
        self.assertAlmostEqual(left[1], right[0])

    def test_per_slice(self):
        # Two taps at 10 and 30 um end-fed: 20 and 40 (times r I), a mean of 30 r
        line = budget.Line("x", 0, 40, 0.5, [0.0], [10.0, 30.0])
        self.assertAlmostEqual(budget.per_slice(line), 0.5 * 30)

    def test_branch_and_feed(self):
        line = budget.Line("x", 0, 10, 1.0, [0.0], [10.0], feed_ohm=2.0, branch_ohm=3.0)
        self.assertAlmostEqual(budget.per_slice(line), 15.0)


class Input(unittest.TestCase):
    def test_single_tap(self):
        line = budget.Line("x", 0, 100, 0.01, [0.0], [100.0])
        series, skew = budget.rf_input(line, 750.0)
        self.assertAlmostEqual(series, 1.0)
        self.assertAlmostEqual(skew, 0.0)

    def test_end_fed_against_middle_fed(self):
        load, r, length = 750.0, 0.01, 200.0
        end = budget.Line("x", 0, length, r, [0.0], [0.0, length])
        series, skew = budget.rf_input(end, load)
        current = 1 / load + 1 / (load + r * length)
        self.assertAlmostEqual(series, 1 / current - load / 2)
        far = load / (load + r * length)
        self.assertAlmostEqual(skew, (1 - far) / ((1 + far) / 2))

        middle = budget.Line("x", 0, length, r, [length / 2], [0.0, length])
        series, skew = budget.rf_input(middle, load)
        self.assertAlmostEqual(series, r * length / 4)
        self.assertAlmostEqual(skew, 0.0)


class Supply(unittest.TestCase):
    def test_transfer_of_a_line_fed_at_both_ends(self):
        line = budget.Line("vss", 0, 90, 0.1, [0.0, 90.0], [30.0, 60.0])
        impedance = line.transfer()
        total = 9.0
        self.assertAlmostEqual(impedance[0, 0], 2 * total / 9)
        self.assertAlmostEqual(impedance[0, 1], total / 9)
        drop, mutual, shared = budget.supply([line], 1e-3)
        self.assertAlmostEqual(mutual["vss"], total / 9)
        self.assertAlmostEqual(shared["vss"], total / 9)
        self.assertAlmostEqual(drop, 1e-3 * 3 * total / 9)

    def test_middle_tap(self):
        line = budget.Line("vdd", 0, 100, 0.04, [0.0, 100.0], [50.0])
        self.assertAlmostEqual(line.transfer()[0, 0], 4.0 / 4)

    def test_worst_slice_in_both_orders(self):
        # vdd is worst at the left tap, vss at the right; the sum is equal at both
        vdd = budget.Line("vdd", 0, 100, 0.1, [100.0], [10.0, 90.0])
        vss = budget.Line("vss", 0, 100, 0.1, [0.0], [10.0, 90.0])
        one = budget.supply([vdd, vss], 1e-3)
        other = budget.supply([vss, vdd], 1e-3)
        self.assertAlmostEqual(one[0], other[0])
        self.assertAlmostEqual(one[0], 1e-3 * 0.1 * (90 + 10 + 10 * 2))
        lopsided = budget.Line("vss", 0, 100, 0.3, [0.0], [10.0, 90.0])
        self.assertAlmostEqual(budget.supply([vdd, lopsided], 1e-3)[0],
                               budget.supply([lopsided, vdd], 1e-3)[0])
        self.assertAlmostEqual(budget.supply([vdd, lopsided], 1e-3)[0], 1e-3 * (0.3 * (10 * 2 + 80) + 0.1 * 10 * 2))

    def test_rail_fed_through_links(self):
        # Feeds at both ends behind 2 ohm each, one tap in the middle: the two halves in parallel
        line = budget.Line("vdd_out", 0, 100, 0.01, [0.0, 100.0], [50.0], feed_ohm=2.0)
        self.assertAlmostEqual(line.sinking(1e-3)[0], -1e-3 * (2.0 + 0.5) / 2)

    def test_transfer_through_links_in_both_orders(self):
        # Each tap on its own link of 2 ohm, 3 ohm of rail between: Z12 = R R / (2 R + Rl)
        line = budget.Line("vss_out", 0, 100, 0.03, [0.0, 100.0], [0.0, 100.0], feed_ohm=2.0)
        impedance = line.transfer()
        self.assertAlmostEqual(impedance[0, 1], 2.0 * 2.0 / (2 * 2.0 + 3.0))
        self.assertAlmostEqual(impedance[0, 0], 2.0 * (2.0 + 3.0) / (2 * 2.0 + 3.0))
        near = budget.Line("vss_out", 0, 100, 0.03, [0.0], [10.0, 90.0], feed_ohm=2.0).sinking(1e-3)
        far = budget.Line("vss_out", 0, 100, 0.03, [100.0], [10.0, 90.0], feed_ohm=2.0).sinking(1e-3)
        self.assertAlmostEqual(near[0], far[1])
        self.assertAlmostEqual(near[1], -1e-3 * (2 * 2.0 + 0.03 * (10 * 2 + 80)))

    def test_mismatched_taps_fail(self):
        a = budget.Line("vdd", 0, 100, 0.1, [0.0], [10.0, 90.0])
        b = budget.Line("vss", 0, 100, 0.1, [0.0], [10.0])
        with self.assertRaises(ValueError):
            budget.supply([a, b], 1e-3)
        with self.assertRaises(ValueError):
            budget.supply([a], 0.0)


class Elmore(unittest.TestCase):
    def test_end_fed_distributed(self):
        # R C / 2 at the far end of a distributed line, nothing at the feed
        line = budget.Line("lo", 0, 100, 0.2, [0.0], [0.0, 100.0])
        delay = line.elmore(200e-15, 0.0)
        self.assertAlmostEqual(delay[0], 0.0)
        self.assertAlmostEqual(delay[1] / 1e-12, 20 * 200e-3 / 2)

    def test_middle_fed_distributed(self):
        line = budget.Line("lo", 0, 100, 0.2, [50.0], [0.0, 50.0, 100.0])
        delay = line.elmore(200e-15, 0.0)
        self.assertAlmostEqual(delay[0] / 1e-12, 20 * 200e-3 / 8)
        self.assertAlmostEqual(budget.spread(delay) / 1e-12, 20 * 200e-3 / 8)

    def test_swapped_feed_end(self):
        left = budget.Line("lo", 0, 100, 0.2, [0.0], [20.0, 100.0]).elmore(1e-18, 5e-15)
        right = budget.Line("lo", 0, 100, 0.2, [100.0], [20.0, 100.0]).elmore(1e-18, 5e-15)
        self.assertAlmostEqual(left[0] / 1e-12, 0.2 * 20 * 10e-3, places=4)
        self.assertAlmostEqual(right[0] / 1e-12, 0.2 * 80 * 5e-3, places=4)
        self.assertAlmostEqual(right[1], 0.0)

    def test_two_feeds_fail(self):
        line = budget.Line("lo", 0, 100, 0.2, [0.0, 100.0], [50.0])
        with self.assertRaises(ValueError):
            line.elmore(100e-15, 1e-15)
        with self.assertRaises(ValueError):
            budget.Line("lo", 0, 100, 0.2, [0.0], [50.0]).elmore(0.0, 1e-15)


class Inputs(unittest.TestCase):
    def test_spread_in_both_orders(self):
        self.assertEqual(budget.spread([1.0, 3.0, 2.0]), 2.0)
        self.assertEqual(budget.spread([3.0, 1.0, 2.0]), 2.0)
        with self.assertRaises(ValueError):
            budget.spread([])

    def test_garbled_lines_fail(self):
        cases = [
            dict(start=0, end=10, r_per_um=0.1, feeds=[], taps=[5.0]),
            dict(start=0, end=10, r_per_um=0.1, feeds=[0.0], taps=[]),
            dict(start=0, end=10, r_per_um=0.1, feeds=[0.0], taps=[12.0]),
            dict(start=0, end=10, r_per_um=0.1, feeds=[float("nan")], taps=[5.0]),
            dict(start=0, end=10, r_per_um=0.1, feeds=[0.0], taps=[None]),
            dict(start=None, end=10, r_per_um=0.1, feeds=[0.0], taps=[5.0]),
            dict(start=10, end=0, r_per_um=0.1, feeds=[0.0], taps=[5.0]),
            dict(start=0, end=10, r_per_um=0.0, feeds=[0.0], taps=[5.0]),
            dict(start=0, end=10, r_per_um="low", feeds=[0.0], taps=[5.0]),
            dict(start=0, end=10, r_per_um=0.1, feeds=[0.0], taps=[5.0], branch_ohm=-1.0),
            dict(start=0, end=10, r_per_um=0.1, feeds=[0.0], taps=[5.0], feed_ohm=-1.0),
            dict(start=0, end=10, r_per_um=0.1, feeds=[0.0], taps=[5.0], feed_ohm="none"),
        ]
        for case in cases:
            with self.assertRaises(ValueError, msg=repr(case)):
                budget.Line("x", **case)
        line = budget.Line("x", 0, 10, 0.1, [0.0], [5.0])
        with self.assertRaises(ValueError):
            budget.rf_input(line, 0.0)


if __name__ == "__main__":
    unittest.main()
