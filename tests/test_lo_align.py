"""Tests of the LO start alignment measurement on synthetic records with known edges."""

import os
import unittest

import numpy as np

from test_measure import Folder, run_script

import measure  # noqa: E402
import post_lo_align  # noqa: E402

VDD = 1.8
T_BENCH = 625e-12
T_FIRST = 30e-9
T_PERIOD = 13 * T_BENCH + 25e-12
T_LO = 2 * T_BENCH
T_EDGE = 30e-12
T_ON = 6 * T_BENCH
CLOCK_OFFSET = 280e-12
RUN_DELAY = 100e-12
SYNC_DELAY = 300e-12
LO_DELAY = 4.1e-9
T_SEARCH = 20e-9
T_PROBE = 8 * T_BENCH
NAMES = (["time", "lo_run", "clk_p", "xsync.ck", "lo_sync"] + ["sync%d" % i for i in range(4)]
         + ["lo0_%d" % i for i in range(4)])
TAPS = [0, 20e-12, 40e-12, 60e-12]


def ramp(t, centre):
    """0 to 1 over T_EDGE, through one half exactly at centre."""
    return np.clip((t - centre) / T_EDGE + 0.5, 0, 1)


def pulse(t, rise, fall):
    return ramp(t, rise) - ramp(t, fall)


def square(t, offset):
    """Square wave of the bench period whose rising edges cross one half at n T_BENCH + offset."""
    x = (t - offset + T_EDGE / 2) % T_BENCH
    return np.clip(x / T_EDGE, 0, 1) - np.clip((x - T_BENCH / 2) / T_EDGE, 0, 1)


def clock_edge(after):
    """First rising edge of xsync.ck later than after."""
    return (np.floor((after - CLOCK_OFFSET) / T_BENCH) + 1) * T_BENCH + CLOCK_OFFSET


def time_axis(stop, seed):
    rng = np.random.default_rng(seed)
    t = np.concatenate(([0.0], np.cumsum(5e-12 * rng.uniform(0.3, 1.7, int(2 * stop / 5e-12)))))
    return np.append(t[t < stop], stop)


def signals(t, starts, lo_offsets, sync_delays, drop=None, stuck=None, end=None):
    """lo_run, lo_sync, its taps and each element's lo0 for lo_run starting at every time in starts.

    lo_sync rises sync_delays[n] after the third clock edge that follows lo_run, and each element's
    lo0 gives three 25% pulses from LO_DELAY plus its offset. drop = (n, element) leaves one element
    without any, stuck = (n, element) keeps one high up to end."""
    lo_run = np.zeros_like(t)
    sync = np.zeros_like(t)
    taps = [np.zeros_like(t) for _ in range(4)]
    lo0 = [np.zeros_like(t) for _ in range(4)]
    for n, start in enumerate(starts):
        lo_run += pulse(t, start + RUN_DELAY, start + T_ON)
        rise = clock_edge(start + RUN_DELAY) + 2 * T_BENCH + sync_delays[n]
        sync += pulse(t, rise, start + T_ON + 2e-9)
        for element in range(4):
            taps[element] += pulse(t, rise + TAPS[element], start + T_ON + 2e-9)
            if drop == (n, element):
                continue
            first = start + LO_DELAY + lo_offsets[n][element]
            for k in range(3):
                stop = first + k * T_LO + T_LO / 4
                if stuck == (n, element) and k == 2:
                    stop = end
                lo0[element] += pulse(t, first + k * T_LO, stop)
    columns = [t, VDD * lo_run, VDD * square(t, 15e-12), VDD * square(t, CLOCK_OFFSET), VDD * sync]
    return np.column_stack(columns + [VDD * x for x in taps] + [VDD * x for x in lo0])


def save(folder, name, table):
    np.savetxt(os.path.join(folder, name), table, fmt="%.12e", header=" ".join(NAMES), comments=" ")


def bisection(low, high, boundary):
    """Phases and sides of a bisection down to 0.05 ps, rounded as ngspice's $& writes them."""
    probes = []
    while high - low > 0.05e-12:
        middle = float("%.6g" % ((low + high) / 2))
        early = middle < boundary
        probes.append((middle, int(early)))
        low, high = (middle, high) if early else (low, middle)
    return probes


SEARCH = bisection(425e-12, 500e-12, 481.69e-12)
WORST = max(n for n, (_, early) in enumerate(SEARCH) if early)
LOW = SEARCH[WORST][0]
INTERVAL = min(phase for phase, early in SEARCH if not early) - LOW


def write_case(folder, lo_offsets, sync_delays=None, probe_offsets=None, worst_delay=SYNC_DELAY,
               search=SEARCH, stop=None, drop=None, stuck=None, probe_drop=None, seed=3):
    """One row of lo_offsets (seconds, one for each element) a step, and one a probe in
    probe_offsets, whose unlisted probes start all four elements together. The last early probe
    gives lo_sync worst_delay after its own clock edge."""
    steps = len(lo_offsets)
    sync_delays = [SYNC_DELAY] * steps if sync_delays is None else sync_delays
    probe_offsets = {} if probe_offsets is None else probe_offsets
    end = T_FIRST + steps * T_PERIOD
    stop = end if stop is None else stop
    t = time_axis(stop, seed)
    starts = [T_FIRST + n * T_PERIOD for n in range(steps)]
    save(folder, "lo_align.dat", signals(t, starts, lo_offsets, sync_delays, drop, stuck, T_FIRST + T_PERIOD + 1e-9))

    worst = max([phase for phase, early in search if early], default=None)
    for n, (phase, early) in enumerate(search):
        start = T_SEARCH + phase
        t = time_axis(start + T_PROBE, seed + 1 + n)
        delay = worst_delay if phase == worst else SYNC_DELAY
        delay += 0 if early else T_BENCH
        offsets = probe_offsets.get(n, (0, 0, 0, 0))
        lost = None if probe_drop is None or probe_drop[0] != n else (0, probe_drop[1])
        save(folder, "lo_align_probe_%d" % n, signals(t, [start], [offsets], [delay], lost))

    with open(os.path.join(folder, "lo_align.params"), "w") as handle:
        handle.write("vdd %g\nt_first %.6e\nt_period %.6e\nt_bench %.6e\nn_steps %d\n"
                     % (VDD, T_FIRST, T_PERIOD, T_BENCH, steps))
        for n, (phase, early) in enumerate(search):
            handle.write("probe_phase_%d %.6e\nprobe_early_%d %d\n" % (n, phase, n, early))
        handle.write("t_search %.6e\nt_probe %.6e\nn_probes %d\n" % (T_SEARCH, T_PROBE, len(search)))


class TestLoAlign(Folder):
    def figures(self):
        return dict(self.assertRuns(run_script("post_lo_align.py", self.folder)))

    def expectFailure(self, words):
        self.assertFails(run_script("post_lo_align.py", self.folder), words)

    def test_known_spread(self):
        write_case(self.folder, [[0, 3e-12, 7e-12, 12e-12]] * 3)
        values = self.figures()
        self.assertAlmostEqual(values["lo0_spread_ps"], 12.0, delta=0.01)
        self.assertAlmostEqual(values["lo0_spread_steps_ps"], 12.0, delta=0.01)
        self.assertAlmostEqual(values["lo0_spread_worst_phase_ps"], 0.0, delta=0.01)
        self.assertAlmostEqual(values["sync_skew_ps"], 60.0, delta=0.01)

    def test_spread_does_not_depend_on_which_element_is_late(self):
        write_case(self.folder, [[12e-12, 7e-12, 3e-12, 0]] * 3)
        self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 12.0, delta=0.01)

    def test_one_element_a_bench_period_late(self):
        write_case(self.folder, [[0, 0, 0, 0], [0, 0, T_LO / 2, 0]])
        self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 625.0, delta=0.01)

    def test_split_at_the_worst_phase_alone(self):
        write_case(self.folder, [[0, 1e-12, 2e-12, 3e-12]] * 2, probe_offsets={WORST: (0, 0, T_LO / 2, T_LO / 2)})
        values = self.figures()
        self.assertAlmostEqual(values["lo0_spread_ps"], 625.0, delta=0.01)
        self.assertAlmostEqual(values["lo0_spread_steps_ps"], 3.0, delta=0.01)
        self.assertAlmostEqual(values["lo0_spread_worst_phase_ps"], 625.0, delta=0.01)

    def test_split_at_a_probe_short_of_the_worst_phase(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2, probe_offsets={8: (0, 0, 0, T_LO / 2)})
        values = self.figures()
        self.assertAlmostEqual(values["lo0_spread_ps"], 625.0, delta=0.01)
        self.assertAlmostEqual(values["lo0_spread_search_ps"], 625.0, delta=0.01)
        self.assertAlmostEqual(values["lo0_spread_worst_phase_ps"], 0.0, delta=0.01)

    def test_larger_of_steps_and_search_in_both_orders(self):
        for steps, probe in ((9e-12, 4e-12), (4e-12, 9e-12)):
            with self.subTest(steps=steps, probe=probe):
                write_case(self.folder, [[0, steps, 0, 0]] * 2, probe_offsets={3: (probe, 0, 0, 0)})
                self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 9.0, delta=0.01)

    def test_worst_probe_in_both_orders(self):
        for first, second in ((0, 5), (5, 0)):
            with self.subTest(first=first):
                write_case(self.folder, [[0, 0, 0, 0]] * 2,
                           probe_offsets={first: (0, 2e-12, 0, 0), second: (0, 0, 7e-12, 0)})
                self.assertAlmostEqual(self.figures()["lo0_spread_search_ps"], 7.0, delta=0.01)

    def test_worst_step_in_both_orders(self):
        small = [2e-12, 0, 4e-12, 1e-12]
        large = [0, 9e-12, 1e-12, 5e-12]
        for order in ([small, large, small], [large, small, small], [small, small, large]):
            with self.subTest(order=order):
                write_case(self.folder, order)
                self.assertAlmostEqual(self.figures()["lo0_spread_steps_ps"], 9.0, delta=0.01)

    def test_sync_delays(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, sync_delays=[300e-12, 340e-12, 320e-12],
                   worst_delay=420e-12)
        values = self.figures()
        self.assertAlmostEqual(values["sync_delay_steps_median_ps"], 320.0, delta=0.01)
        self.assertAlmostEqual(values["sync_delay_worst_ps"], 420.0, delta=0.01)

    def test_worst_delay_past_a_clock_period(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2, worst_delay=T_BENCH + 180e-12)
        self.assertAlmostEqual(self.figures()["sync_delay_worst_ps"], 805.0, delta=0.01)

    def test_phase_setup_and_interval(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2)
        values = self.figures()
        self.assertAlmostEqual(values["worst_phase_ps"], LOW * 1e12, delta=1e-6)
        self.assertAlmostEqual(values["search_interval_ps"], 75 / 2048, delta=1e-3)
        setup = clock_edge(T_SEARCH + LOW + RUN_DELAY) - T_SEARCH - LOW - RUN_DELAY
        self.assertAlmostEqual(values["worst_run_setup_ps"], setup * 1e12, delta=0.01)

    def test_search_too_coarse(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2, search=SEARCH[:-2])
        self.expectFailure("wider than 0.05 ps")

    def test_search_on_one_side(self):
        for side, search in (("late", [(p, 1) for p, _ in SEARCH]), ("early", [(p, 0) for p, _ in SEARCH])):
            with self.subTest(side=side):
                write_case(self.folder, [[0, 0, 0, 0]] * 2, search=search)
                self.expectFailure("on the %s side" % side)

    def test_search_out_of_order(self):
        search = SEARCH + [(LOW - 0.01e-12, 0)]
        write_case(self.folder, [[0, 0, 0, 0]] * 2, search=search)
        self.expectFailure("lies past a late one")

    def test_missing_edge(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, drop=(1, 2))
        self.expectFailure("lo0_2 gives no rising edge")

    def test_missing_edge_in_a_probe(self):
        for probe in (0, 3, WORST):
            with self.subTest(probe=probe):
                write_case(self.folder, [[0, 0, 0, 0]] * 2, probe_drop=(probe, 1))
                self.expectFailure("lo_align_probe_%d: lo0_1 gives no rising edge" % probe)

    def test_divider_that_does_not_stop(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, stuck=(0, 3))
        self.expectFailure("lo0_3 is still high at the start of the step")

    def test_record_shorter_than_its_steps(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, stop=T_FIRST + 2.9 * T_PERIOD)
        self.expectFailure("before the last step ends")

    def test_missing_probe_record(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2)
        os.remove(os.path.join(self.folder, "lo_align_probe_4"))
        self.expectFailure("lo_align_probe_4")

    def test_missing_column(self):
        for name, column in (("lo_align.dat", "lo0_1"), ("lo_align_probe_%d" % WORST, "xsync.ck")):
            with self.subTest(name=name):
                write_case(self.folder, [[0, 0, 0, 0]] * 2)
                path = os.path.join(self.folder, name)
                with open(path) as handle:
                    text = handle.read()
                with open(path, "w") as handle:
                    handle.write(text.replace(column, "lo0_x", 1))
                self.expectFailure("column %s is missing" % column)

    def test_garbled_record(self):
        for name in ("lo_align.dat", "lo_align_probe_7"):
            with self.subTest(name=name):
                write_case(self.folder, [[0, 0, 0, 0]] * 2)
                path = os.path.join(self.folder, name)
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
                                ("n_probes %d" % len(SEARCH), "n_probes 0", "n_probes"),
                                ("probe_early_3 0", "probe_early_3 2", "probe_early_3"),
                                ("probe_phase_5", "probe_place_5", "probe_phase_5 is missing"),
                                ("probe_phase_2 %.6e" % SEARCH[2][0], "probe_phase_2", "expected 'name value'")):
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
