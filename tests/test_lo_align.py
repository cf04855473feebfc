"""Tests of the LO start alignment measurement on synthetic records with known edges."""

import os
import unittest

import numpy as np

from test_measure import Folder, run_script

import measure  # noqa: E402
import post_lo_align  # noqa: E402

VDD = 1.8
T_FIRST = 30e-9
T_PERIOD = 10.025e-9
T_LO = 1.25e-9
T_EDGE = 30e-12
T_ON = 5.625e-9
SYNC_DELAY = 2e-9
LO_DELAY = 3.5e-9
NAMES = (["time", "lo_run"] + ["sync%d" % i for i in range(4)] + ["lo0_%d" % i for i in range(4)])


def ramp(t, centre):
    """0 to 1 over T_EDGE, through one half exactly at centre."""
    return np.clip((t - centre) / T_EDGE + 0.5, 0, 1)


def pulse(t, rise, fall):
    return ramp(t, rise) - ramp(t, fall)


def write_case(folder, lo_offsets, sync_offsets=None, stop=None, drop=None, stuck=None, seed=3):
    """One row of lo_offsets (seconds, one for each element) a step.

    Each element's lo0 gives three 25% pulses from its first edge at LO_DELAY plus its offset;
    drop = (step, element) leaves one element without any, stuck = (step, element) keeps one high
    from the step before into the next."""
    steps = len(lo_offsets)
    sync_offsets = [[0, 20e-12, 40e-12, 60e-12]] * len(lo_offsets) if sync_offsets is None else sync_offsets
    stop = T_FIRST + steps * T_PERIOD if stop is None else stop
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(5e-12 * rng.uniform(0.3, 1.7, int(2 * stop / 5e-12)))))
    t = np.append(t[t < stop], stop)

    lo_run = np.zeros_like(t)
    sync = [np.zeros_like(t) for _ in range(4)]
    lo0 = [np.zeros_like(t) for _ in range(4)]
    for step, offsets in enumerate(lo_offsets):
        start = T_FIRST + step * T_PERIOD
        lo_run += pulse(t, start + 0.1e-9, start + T_ON)
        for element in range(4):
            sync[element] += pulse(t, start + SYNC_DELAY + sync_offsets[step][element], start + T_ON + 2e-9)
            if drop == (step, element):
                continue
            first = start + LO_DELAY + offsets[element]
            for n in range(3):
                end = first + n * T_LO + T_LO / 4
                if stuck == (step, element) and n == 2:
                    end = start + T_PERIOD + 1e-9
                lo0[element] += pulse(t, first + n * T_LO, end)
    columns = [t, VDD * lo_run] + [VDD * s for s in sync] + [VDD * x for x in lo0]
    table = np.column_stack(columns)
    np.savetxt(os.path.join(folder, "lo_align.dat"), table, fmt="%.12e", header=" ".join(NAMES),
               comments=" ")
    with open(os.path.join(folder, "lo_align.params"), "w") as handle:
        handle.write("vdd %g\nt_first %.6e\nt_period %.6e\nn_steps %d\n" % (VDD, T_FIRST, T_PERIOD, steps))


class TestLoAlign(Folder):
    def figures(self):
        return dict(self.assertRuns(run_script("post_lo_align.py", self.folder)))

    def expectFailure(self, words):
        self.assertFails(run_script("post_lo_align.py", self.folder), words)

    def test_known_spread(self):
        write_case(self.folder, [[0, 3e-12, 7e-12, 12e-12]] * 3)
        values = self.figures()
        self.assertAlmostEqual(values["lo0_spread_ps"], 12.0, delta=0.01)
        self.assertAlmostEqual(values["sync_skew_ps"], 60.0, delta=0.01)

    def test_spread_does_not_depend_on_which_element_is_late(self):
        write_case(self.folder, [[12e-12, 7e-12, 3e-12, 0]] * 3)
        self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 12.0, delta=0.01)

    def test_one_element_a_bench_period_late(self):
        write_case(self.folder, [[0, 0, 0, 0], [0, 0, T_LO / 2, 0]])
        self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 625.0, delta=0.01)

    def test_worst_step_in_both_orders(self):
        small = [2e-12, 0, 4e-12, 1e-12]
        large = [0, 9e-12, 1e-12, 5e-12]
        for order in ([small, large, small], [large, small, small], [small, small, large]):
            with self.subTest(order=order):
                write_case(self.folder, order)
                self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 9.0, delta=0.01)

    def test_worst_skew_in_both_orders(self):
        narrow = [0, 10e-12, 20e-12, 30e-12]
        wide = [5e-12, 0, 45e-12, 70e-12]
        for order in ([narrow, wide], [wide, narrow]):
            with self.subTest(order=order):
                write_case(self.folder, [[0, 0, 0, 0]] * 2, sync_offsets=order)
                self.assertAlmostEqual(self.figures()["sync_skew_ps"], 70.0, delta=0.01)

    def test_missing_edge(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, drop=(1, 2))
        self.expectFailure("lo0_2 gives no rising edge")

    def test_divider_that_does_not_stop(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, stuck=(0, 3))
        self.expectFailure("lo0_3 is still high at the start of the step")

    def test_record_shorter_than_its_steps(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, stop=T_FIRST + 2.9 * T_PERIOD)
        self.expectFailure("before the last step ends")

    def test_missing_column(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2)
        path = os.path.join(self.folder, "lo_align.dat")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("lo0_1", "lo0_x", 1))
        self.expectFailure("column lo0_1 is missing")

    def test_garbled_record(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2)
        path = os.path.join(self.folder, "lo_align.dat")
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.expectFailure("cannot read")

    def test_garbled_params(self):
        for old, new, words in (("n_steps 2", "n_steps 2.5", "n_steps"),
                                ("vdd 1.8", "vdd -1.8", "vdd"),
                                ("t_period", "t_step", "t_period is missing")):
            with self.subTest(new=new):
                write_case(self.folder, [[0, 0, 0, 0]] * 2)
                self.replace_text("lo_align.params", old, new)
                self.expectFailure(words)

    def test_no_run_folder(self):
        self.assertFails(run_script("post_lo_align.py"), "no run folder")


class TestEdges(unittest.TestCase):
    def test_rising_edges_are_interpolated(self):
        t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
        x = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 2.0])
        np.testing.assert_allclose(post_lo_align.rising_edges(t, x, 0.5), [1.25, 4.25])
        self.assertEqual(post_lo_align.first_rise(t, x, 0.5, 2.0, 5.0), 4.25)
        self.assertIsNone(post_lo_align.first_rise(t, x, 0.5, 1.5, 4.0))

    def test_falling_edges_are_not_rising(self):
        t = np.array([0.0, 1.0, 2.0])
        x = np.array([2.0, 1.0, 0.0])
        self.assertEqual(post_lo_align.rising_edges(t, x, 0.5).size, 0)


if __name__ == "__main__":
    unittest.main()
