"""Tests of the LO start alignment measurement on synthetic records with known edges."""

import os
import unittest

import numpy as np

from test_measure import CASES, Folder, run_script

import measure  # noqa: E402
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
T_SEARCH = 20e-9
T_PROBE = 13 * T_BENCH
ATTOSECOND = 1e-18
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


def phase_line(n, phase):
    """A probe's phase as ngspice's print writes it with numdgt=12."""
    return "probe_phase_%d = %.12e" % (n, phase)


def bisection(low, high, boundary):
    """Phases and sides of a bisection on whole attoseconds, as the deck runs it."""
    probes = []
    while high - low > 1:
        middle = (low + high) // 2
        early = middle < boundary
        probes.append((middle * ATTOSECOND, int(early)))
        low, high = (middle, high) if early else (low, middle)
    return probes


# The search starts on a step bracket from 325 to 375 ps, with a reference probe a bench
# period below it, and closes on the sampling edge of the model at 330 ps.
BOUNDARY = round((CLOCK_OFFSET + HALF_DELAY - RUN_DELAY) / ATTOSECOND)
SEARCH = [(325e-12 - T_BENCH, 1), (325e-12, 1), (375e-12, 0)] + bisection(325000000, 375000000, BOUNDARY)
WORST = max(n for n, (_, early) in enumerate(SEARCH) if early)
LOW = SEARCH[WORST][0]
INTERVAL = min(phase for phase, early in SEARCH if not early) - LOW


def write_case(folder, lo_offsets, sync_delays=None, probe_offsets=None, worst_delay=SYNC_DELAY,
               probe_shifts=None, half_shifts=None, search=SEARCH, stop=None, drop=None, stuck=None,
               probe_drop=None, seed=3):
    """One row of lo_offsets (seconds, one for each element) a step, and one a probe in
    probe_offsets, whose unlisted probes start all four elements together. The last early probe
    gives lo_sync worst_delay after its own clock edge, and probe_shifts moves lo_sync in the
    probes it lists by as much. half_shifts moves xsync.ckh in the probes it lists."""
    steps = len(lo_offsets)
    sync_delays = [SYNC_DELAY] * steps if sync_delays is None else sync_delays
    probe_offsets = {} if probe_offsets is None else probe_offsets
    probe_shifts = {} if probe_shifts is None else probe_shifts
    half_shifts = {} if half_shifts is None else half_shifts
    end = T_FIRST + steps * T_PERIOD
    stop = end if stop is None else stop
    t = time_axis(stop, seed)
    starts = [T_FIRST + n * T_PERIOD for n in range(steps)]
    save(folder, "lo_align.dat", signals(t, starts, lo_offsets, sync_delays, drop, stuck, T_FIRST + T_PERIOD + 1e-9))

    worst = max([phase for phase, early in search if early], default=None)
    for n, (phase, early) in enumerate(search):
        start = T_SEARCH + phase
        t = time_axis(start + T_PROBE, seed + 1 + n, T_SEARCH - 1e-9)
        delay = (worst_delay if phase == worst else SYNC_DELAY) + probe_shifts.get(n, 0.0)
        offsets = probe_offsets.get(n, (0, 0, 0, 0))
        lost = None if probe_drop is None or probe_drop[0] != n else (0, probe_drop[1])
        save(folder, "lo_align_probe_%d" % n,
             signals(t, [start], [offsets], [delay], lost, half_shift=half_shifts.get(n, 0.0)))

    with open(os.path.join(folder, "lo_align.params"), "w") as handle:
        handle.write("vdd %g\nt_first %.6e\nt_period %.6e\nt_bench %.6e\nn_steps %d\n"
                     % (VDD, T_FIRST, T_PERIOD, T_BENCH, steps))
        for n, (phase, early) in enumerate(search):
            handle.write("%s\nprobe_early_%d %d\n" % (phase_line(n, phase), n, early))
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

    def test_normal_delay_is_the_median(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, sync_delays=[300e-12, 300e-12, 390e-12])
        values = self.figures()
        self.assertAlmostEqual(values["sync_delay_steps_median_ps"], 300.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_steps_ps"], 90.0, delta=0.01)

    def test_worst_delay_past_a_clock_period(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2, worst_delay=T_BENCH + 180e-12)
        values = self.figures()
        self.assertAlmostEqual(values["sync_delay_worst_ps"], 805.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_search_ps"], 120.0, delta=0.01)

    def test_phase_setup_and_interval(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2)
        values = self.figures()
        self.assertAlmostEqual(values["worst_phase_ps"], LOW * 1e12, delta=5e-4)
        self.assertAlmostEqual(values["search_interval_ps"], 1e-6, delta=1e-9)
        run = T_SEARCH + LOW + RUN_DELAY
        self.assertAlmostEqual(values["worst_run_setup_ps"], (half_edge(run) - run) * 1e12, delta=0.01)

    def test_setup_is_taken_from_the_half_rate_clock(self):
        # lo_run 100 ps after a sampling edge waits 1150 ps for the next, where a bench-clock edge comes after 375 ps
        phase = 430e-12
        write_case(self.folder, [[0, 0, 0, 0]] * 2, search=[(phase - T_BENCH, 1), (phase, 1), (phase + 1e-18, 0)])
        self.assertAlmostEqual(self.figures()["worst_run_setup_ps"], 1150.0, delta=0.01)

    # lo_sync's distance from its normal edges

    def test_sync_distance_at_the_steps(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 3, sync_delays=[300e-12, 345e-12, 320e-12])
        values = self.figures()
        self.assertAlmostEqual(values["sync_distance_steps_ps"], 25.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_search_ps"], 20.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_ps"], 25.0, delta=0.01)

    def test_sync_distance_of_a_late_probe(self):
        for shift, distance in ((200e-12, 200.0), (400e-12, 225.0), (-45e-12, 45.0), (T_BENCH - 10e-12, 10.0)):
            with self.subTest(shift=shift):
                write_case(self.folder, [[0, 0, 0, 0]] * 2, probe_shifts={5: shift})
                values = self.figures()
                self.assertAlmostEqual(values["sync_distance_search_ps"], distance, delta=0.01)
                self.assertAlmostEqual(values["sync_distance_steps_ps"], 0.0, delta=0.01)
                self.assertAlmostEqual(values["sync_distance_ps"], distance, delta=0.01)

    def test_sync_distance_of_the_worst_probe_in_both_orders(self):
        for first, second in ((2, 9), (9, 2)):
            with self.subTest(first=first):
                write_case(self.folder, [[0, 0, 0, 0]] * 2, probe_shifts={first: 40e-12, second: 90e-12})
                self.assertAlmostEqual(self.figures()["sync_distance_search_ps"], 90.0, delta=0.01)

    def test_sync_distance_larger_of_steps_and_search_in_both_orders(self):
        for delays, shift, distance in (([300e-12, 300e-12, 360e-12], 25e-12, 60.0),
                                        ([300e-12, 300e-12, 310e-12], 70e-12, 70.0)):
            with self.subTest(shift=shift):
                write_case(self.folder, [[0, 0, 0, 0]] * 3, sync_delays=delays, probe_shifts={4: shift})
                self.assertAlmostEqual(self.figures()["sync_distance_ps"], distance, delta=0.01)

    def test_half_rate_clock_off_by_a_bench_period(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2, half_shifts={6: T_BENCH})
        self.expectFailure("lo_align_probe_6: xsync.ckh runs")

    def test_half_rate_clock_that_stops(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2)
        path = os.path.join(self.folder, "lo_align_probe_3")
        record = np.loadtxt(path, skiprows=1)
        record[:, NAMES.index("xsync.ckh")] = 0
        save(self.folder, "lo_align_probe_3", record)
        self.expectFailure("lo_align_probe_3: xsync.ckh gives no rising edge")

    # the search

    def test_search_too_coarse(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2, search=SEARCH[:-2])
        self.expectFailure("wider than 1e-06 ps")

    def test_phases_written_with_six_digits(self):
        write_case(self.folder, [[0, 0, 0, 0]] * 2)
        for n, (phase, _) in enumerate(SEARCH):
            self.replace_text("lo_align.params", phase_line(n, phase) + "\n", "probe_phase_%d %.6g\n" % (n, phase))
        self.expectFailure("lies past a late one")

    def test_search_on_one_side(self):
        for side, search in (("late", [(p, 1) for p, _ in SEARCH]), ("early", [(p, 0) for p, _ in SEARCH])):
            with self.subTest(side=side):
                write_case(self.folder, [[0, 0, 0, 0]] * 2, search=search)
                self.expectFailure("on the %s side" % side)

    def test_search_out_of_order(self):
        search = SEARCH + [(LOW - 0.01e-12, 0)]
        write_case(self.folder, [[0, 0, 0, 0]] * 2, search=search)
        self.expectFailure("lies past a late one")

    def test_search_as_ngspice_prints_it(self):
        params = measure.Params(os.path.join(CASES, "lo_align_search.params"))
        found, low, interval = post_lo_align.probes(self.folder, params)
        self.assertEqual(len(found), 29)
        self.assertEqual(low, 283.323998e-12)
        self.assertAlmostEqual(interval, 1e-18, delta=1e-22)

    # missing and garbled input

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
        for name, column in (("lo_align.dat", "lo0_1"), ("lo_align.dat", "xsync.ckh"),
                             ("lo_align_probe_%d" % WORST, "xsync.ck"), ("lo_align_probe_2", "xsync.ckh")):
            with self.subTest(name=name, column=column):
                write_case(self.folder, [[0, 0, 0, 0]] * 2)
                path = os.path.join(self.folder, name)
                with open(path) as handle:
                    text = handle.read()
                with open(path, "w") as handle:
                    handle.write(text.replace(" %s " % column, " lo0_x ", 1))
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
                                (phase_line(2, SEARCH[2][0]), "probe_phase_2", "expected 'name value'"),
                                (phase_line(9, SEARCH[9][0]), "probe_phase_9 = 3.3e-10ps", "not a number")):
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
