"""Tests of the LO start alignment measurement on synthetic records with known edges."""

import os
import unittest

import numpy as np

from test_measure import Folder, run_script

import post_lo_align  # noqa: E402

VDD = 1.8
T_BENCH = 625e-12
T_SAMPLE = 2 * T_BENCH
T_FIRST = 30e-9
T_SHIFT = 50e-12
T_PERIOD = 16 * T_BENCH + T_SHIFT
T_LO = 2 * T_BENCH
T_EDGE = 30e-12
CLOCK_OFFSET = 280e-12
HALF_DELAY = 150e-12
RUN_DELAY = 100e-12
LAUNCH = 8
SYNC_DELAY = 300e-12
SYNC_WIDTH = 2.5e-9
LO_DELAY = 7.0e-9
PULSES = 2
NAMES = (["time", "lo_run", "clk_p", "xsync.ck", "xsync.ckh", "lo_sync"] + ["sync%d" % i for i in range(4)]
         + ["lo0_%d" % i for i in range(4)])
TAPS = [0, 20e-12, 40e-12, 60e-12]


def ramp(t, centre):
    """0 to 1 over T_EDGE, through one half exactly at centre."""
    return np.clip((t - centre) / T_EDGE + 0.5, 0, 1)


def pulse(t, rise, fall):
    return ramp(t, rise) - ramp(t, fall)


def square(t, offset, period=T_BENCH):
    """Square wave whose rising edges cross one half at n period + offset."""
    x = (t - offset + T_EDGE / 2) % period
    return np.clip(x / T_EDGE, 0, 1) - np.clip((x - period / 2) / T_EDGE, 0, 1)


def half_edge(after, shift=0.0):
    """First rising edge of xsync.ckh later than after."""
    offset = CLOCK_OFFSET + HALF_DELAY + shift
    return (np.floor((after - offset) / T_SAMPLE) + 1) * T_SAMPLE + offset


def time_axis(stop, seed, fine_from=0.0):
    """Steps of about 5 ps from fine_from on, and of about 50 ps before it."""
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(50e-12 * rng.uniform(0.3, 1.7, int(2 * fine_from / 50e-12) + 2))
    coarse = np.concatenate(([0.0], coarse[coarse < fine_from]))
    fine = coarse[-1] + np.cumsum(5e-12 * rng.uniform(0.3, 1.7, int(2 * (stop - coarse[-1]) / 5e-12) + 2))
    t = np.concatenate((coarse, fine))
    return np.append(t[t < stop], stop)


def signals(t, starts, lo_offsets, sync_delays, drop=None, stuck=None, end=None, half_shift=0.0):
    """lo_run, the clocks, lo_sync, its taps and each element's lo0 for lo_run starting at every
    time in starts.

    The first rising edge of xsync.ckh after lo_run samples it, and lo_sync rises sync_delays[n]
    after the xsync.ck edge LAUNCH bench periods after the one behind that sampling edge. Each
    element's lo0 gives two 25% pulses from LO_DELAY plus its offset. drop = (n, element) leaves
    one element without any, stuck = (n, element) keeps one high up to end."""
    lo_run = np.zeros_like(t)
    sync = np.zeros_like(t)
    taps = [np.zeros_like(t) for _ in range(4)]
    lo0 = [np.zeros_like(t) for _ in range(4)]
    for n, start in enumerate(starts):
        lo_run += pulse(t, start + RUN_DELAY, start + 5 * T_BENCH)
        rise = half_edge(start + RUN_DELAY, half_shift) - HALF_DELAY + LAUNCH * T_BENCH + sync_delays[n]
        sync += pulse(t, rise, rise + SYNC_WIDTH)
        for element in range(4):
            taps[element] += pulse(t, rise + TAPS[element], rise + SYNC_WIDTH + TAPS[element])
            if drop == (n, element):
                continue
            first = start + LO_DELAY + lo_offsets[n][element]
            for k in range(PULSES):
                stop = first + k * T_LO + T_LO / 4
                if stuck == (n, element) and k == PULSES - 1:
                    stop = end
                lo0[element] += pulse(t, first + k * T_LO, stop)
    clocks = [square(t, 15e-12), square(t, CLOCK_OFFSET), square(t, CLOCK_OFFSET + HALF_DELAY + half_shift, T_SAMPLE)]
    columns = [t, VDD * lo_run] + [VDD * x for x in clocks] + [VDD * sync]
    return np.column_stack(columns + [VDD * x for x in taps] + [VDD * x for x in lo0])


def save(folder, name, table):
    np.savetxt(os.path.join(folder, name), table, fmt="%.12e", header=" ".join(NAMES), comments=" ")


def write_case(folder, lo_offsets, sync_delays=None, stop=None, drop=None, stuck=None, seed=3):
    """One row of lo_offsets (seconds, one for each element) a step."""
    steps = len(lo_offsets)
    sync_delays = [SYNC_DELAY] * steps if sync_delays is None else sync_delays
    end = T_FIRST + steps * T_PERIOD
    stop = end if stop is None else stop
    t = time_axis(stop, seed)
    starts = [T_FIRST + n * T_PERIOD for n in range(steps)]
    save(folder, "lo_align.dat", signals(t, starts, lo_offsets, sync_delays, drop, stuck, T_FIRST + T_PERIOD + 1e-9))
    with open(os.path.join(folder, "lo_align.params"), "w") as handle:
        handle.write("vdd %g\nt_first %.6e\nt_period %.6e\nt_bench %.6e\nn_steps %d\n"
                     % (VDD, T_FIRST, T_PERIOD, T_BENCH, steps))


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

    def test_normal_delay_is_the_median(self):
        for delays in ([300e-12, 340e-12, 320e-12], [340e-12, 320e-12, 300e-12]):
            with self.subTest(delays=delays):
                write_case(self.folder, [[0, 0, 0, 0]] * 3, sync_delays=delays)
                values = self.figures()
                self.assertAlmostEqual(values["sync_delay_steps_median_ps"], 320.0, delta=0.01)
                self.assertAlmostEqual(values["sync_distance_ps"], 20.0, delta=0.01)

    def test_sync_distance_of_one_late_step(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, sync_delays=[300e-12, 300e-12, 390e-12])
        values = self.figures()
        self.assertAlmostEqual(values["sync_delay_steps_median_ps"], 300.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_ps"], 90.0, delta=0.01)

    def test_sync_distance_past_a_clock_period(self):
        # 805 ps after its edge is 180 ps after the next one, so 120 ps from that normal edge
        write_case(self.folder, [[0, 0, 0, 0]] * 3, sync_delays=[300e-12, T_BENCH + 180e-12, 300e-12])
        self.assertAlmostEqual(self.figures()["sync_distance_ps"], 120.0, delta=0.01)

    # missing and garbled input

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
        for column in ("lo0_1", "xsync.ckh", "sync3", "lo_sync"):
            with self.subTest(column=column):
                write_case(self.folder, [[0, 0, 0, 0]] * 2)
                path = os.path.join(self.folder, "lo_align.dat")
                with open(path) as handle:
                    text = handle.read()
                with open(path, "w") as handle:
                    handle.write(text.replace(" %s " % column, " lo0_x ", 1))
                self.expectFailure("column %s is missing" % column)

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
                                ("t_period", "t_step", "t_period is missing"),
                                ("t_bench", "t_bench 1e-10ps\nt_clock", "not a number")):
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

    def test_distance_from_the_nearer_normal_edge(self):
        clock = np.array([0.0, 625.0, 1250.0, 1875.0])
        for sync, distance in ((300.0, 0.0), (330.0, 30.0), (270.0, 30.0), (700.0, 225.0), (1000.0, 75.0),
                               (2300.0, 125.0), (100.0, 200.0)):
            with self.subTest(sync=sync):
                self.assertAlmostEqual(post_lo_align.sync_distance(sync, clock, 300.0), distance, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
