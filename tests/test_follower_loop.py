"""Follower loop bench: loop gain from the two injections, phase margin, and the loop breaks."""

import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import follower_loop  # noqa: E402
import measure  # noqa: E402

FREQUENCY = np.logspace(6, 11, 401)


def two_pole(t0, p1, p2, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return t0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def exact_margin(t0, p1, p2):
    """Crossing and margin of the two-pole loop from |T| = 1, solved in closed form."""
    a = (1 / p1) ** 2 + (1 / p2) ** 2
    b = 1 / (p1 * p2) ** 2
    x = (-a + math.sqrt(a * a + 4 * b * (t0 * t0 - 1))) / (2 * b)
    crossing = math.sqrt(x)
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2)), crossing


def injections(y11, y12, y21, y22):
    """What the two runs read on a network of admittances: ix = y11 vx + y12 vy, iy = y21 vx + y22 vy."""
    total = y11 + y12 + y21 + y22
    vy = -(y11 + y21) / total
    vx = 1 + vy
    iv = -(y11 + y12) / total
    return vx, vy, iv


def network(t0, p1, p2, reverse=0.0):
    """Admittances whose unilateral loop gain y12 / (y11 + y22) is the two-pole t0, p1, p2."""
    s = 2j * math.pi * FREQUENCY
    y11 = 1e-4 * (1 + s / (2 * math.pi * p1))
    y22 = 0.5e-4 * (1 + s / (2 * math.pi * p1))
    y12 = (y11 + y22) * two_pole(t0, p1, p2)
    return y11, y12, reverse * y12, y22


class TestLoopGain(unittest.TestCase):
    def test_two_pole_loop(self):
        for t0, p1, p2 in ((1000, 1e6, 2e9), (300, 3e6, 0.5e9), (50, 1e7, 20e9)):
            gain = follower_loop.loop_gain(*injections(*network(t0, p1, p2)))
            np.testing.assert_allclose(gain, two_pole(t0, p1, p2), rtol=1e-9)
            margin, crossing = follower_loop.phase_margin(FREQUENCY, gain)
            want_margin, want_crossing = exact_margin(t0, p1, p2)
            self.assertAlmostEqual(margin, want_margin, delta=0.3)
            self.assertAlmostEqual(crossing / want_crossing, 1, delta=0.01)

    def test_load_side_does_not_move_the_gain(self):
        # The same loop gain with the load's admittance moved between the two sides of the break
        y11, y12, y21, y22 = network(1000, 1e6, 2e9)
        first = follower_loop.loop_gain(*injections(y11, y12, y21, y22))
        second = follower_loop.loop_gain(*injections(y11 + 0.4 * y22, y12, y21, 0.6 * y22))
        np.testing.assert_allclose(first, second, rtol=1e-9)

    def test_swapped_sides_read_wrong(self):
        vx, vy, iv = injections(*network(1000, 1e6, 2e9))
        swapped = follower_loop.loop_gain(vy, vx, iv)
        self.assertGreater(np.max(np.abs(swapped - two_pole(1000, 1e6, 2e9))), 1)

    def test_low_margin_and_its_crossing(self):
        # Second pole near the crossing: about 52 degrees
        gain = two_pole(1000, 1e6, 0.8e9)
        margin, crossing = follower_loop.phase_margin(FREQUENCY, gain)
        want_margin, want_crossing = exact_margin(1000, 1e6, 0.8e9)
        self.assertAlmostEqual(margin, want_margin, delta=0.3)
        self.assertLess(margin, 60)
        self.assertAlmostEqual(crossing / want_crossing, 1, delta=0.01)

    def test_refuses_a_loop_that_cannot_be_read(self):
        with self.assertRaises(measure.MeasureError):
            follower_loop.phase_margin(FREQUENCY, two_pole(0.5, 1e6, 1e9))
        with self.assertRaises(measure.MeasureError):
            follower_loop.phase_margin(FREQUENCY, -two_pole(1000, 1e6, 2e9))
        with self.assertRaises(measure.MeasureError):
            follower_loop.phase_margin(FREQUENCY[:200], two_pole(1e6, 1e6, 2e9, FREQUENCY[:200]))
        with self.assertRaises(measure.MeasureError):
            follower_loop.phase_margin(FREQUENCY[::-1], two_pole(1000, 1e6, 2e9)[::-1])

    def test_least_margin_in_either_order(self):
        entries = [("open 3", 52.0, 4e9), ("on 3", 71.0, 2e9)]
        for order in (entries, entries[::-1]):
            margin, crossing, label = follower_loop.least_margin(order)
            self.assertEqual((margin, crossing, label), (52.0, 4e9, "open 3"))
        with self.assertRaises(measure.MeasureError):
            follower_loop.least_margin([])


SLICE_SOURCE = """
.subckt buffer in out vss
xf fold in out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xsink out fold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xs mix lo grp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
c1 fold vss 10f
.ends buffer
.subckt row a b vss
xb1 a b vss buffer
xb2 b a vss buffer
.ends row
"""


class TestNetlist(unittest.TestCase):
    def test_flatten_prefixes_inner_nets(self):
        lines = follower_loop.flatten(SLICE_SOURCE, "row", ["na", "nb", "0"])
        self.assertIn("xxb1_xf xb1_fold na nb 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15", lines)
        self.assertIn("cxb2_c1 xb2_fold 0 10f", lines)
        self.assertEqual(len(lines), 8)
        with self.assertRaises(measure.MeasureError):
            follower_loop.flatten(SLICE_SOURCE, "nothing", [])
        with self.assertRaises(measure.MeasureError):
            follower_loop.flatten(SLICE_SOURCE, "row", ["na", "nb"])

    def array(self, count):
        source = SLICE_SOURCE + ".subckt array vss\n"
        source += "".join("xb%d in%d out%d vss buffer\n" % (k, k, k) for k in range(count))
        source += "xdummy vss vss vss buffer\n.ends array\n"
        return follower_loop.flatten(source, "array", ["0"])

    def test_finds_one_sink_a_slice(self):
        sinks = follower_loop.find_sinks(self.array(15))
        self.assertEqual(sorted(gate for _, gate, _ in sinks), sorted("xb%d_fold" % k for k in range(15)))
        for count in (14, 16):
            with self.assertRaises(measure.MeasureError):
                follower_loop.find_sinks(self.array(count))

    def test_breaks_each_loop_at_its_sink_gate(self):
        lines = self.array(15)
        sinks = follower_loop.find_sinks(lines)
        broken, probes = follower_loop.break_loops(lines, sinks)
        number, gate, output = sinks[4]
        self.assertEqual(broken[number].split()[1:4], [output, "loop4", "0"])
        self.assertIn("vloop4 %s loop4 dc 0 ac 0" % gate, probes)
        self.assertIn("iloop4 0 loop4 dc 0 ac 0", probes)
        self.assertEqual(len(probes), 30)


class TestMixerNode(unittest.TestCase):
    LINES = ["xa mix_a lo0 grp8_0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             "xb mix_b lo0 grp1_0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             "xc grp1_1 lo1 mix_b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
             "xd mix_c lo0 grp4_0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"]

    def test_finds_the_one_slice_node(self):
        self.assertEqual(follower_loop.mixer_node(self.LINES), "mix_b")
        self.assertEqual(follower_loop.mixer_node(self.LINES[::-1]), "mix_b")
        # drain and source either way round
        flipped = ["xb grp1_0 lo0 mix_b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"] + self.LINES[2:]
        self.assertEqual(follower_loop.mixer_node(flipped), "mix_b")

    def test_missing_or_doubled_node_fails(self):
        with self.assertRaises(measure.MeasureError):
            follower_loop.mixer_node(self.LINES[:1])
        doubled = self.LINES + ["xe mix_d lo0 grp1_0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
        with self.assertRaises(measure.MeasureError):
            follower_loop.mixer_node(doubled)


class TestRecords(unittest.TestCase):
    def test_missing_or_garbled_record_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = follower_loop.Bench.__new__(follower_loop.Bench)
            bench.folder = folder
            bench.sinks = [(0, "fold", "out")]
            with self.assertRaises(measure.MeasureError):
                bench.margins("open")
            with open(os.path.join(folder, "open_0_v.dat"), "w") as handle:
                handle.write(" frequency vx_re vx_im vy_re vy_im\n1e6 1 0 abc 0\n2e6 1 0 1 0\n")
            with open(os.path.join(folder, "open_0_i.dat"), "w") as handle:
                handle.write(" frequency iv_re iv_im\n1e6 0 0\n2e6 0 0\n")
            with self.assertRaises(measure.MeasureError):
                bench.margins("open")


if __name__ == "__main__":
    unittest.main()
