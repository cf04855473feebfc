"""Tests of the search of lo_run's phase and its figures, on synthetic records with known edges."""

import os
import struct
import unittest

import numpy as np

from test_lo_align import (HALF_DELAY, LAUNCH, LO_DELAY, NAMES, RUN_DELAY, SYNC_DELAY, T_BENCH, T_EDGE, T_LO, VDD,
                           half_edge, pulse, save, signals, square, time_axis)
from test_measure import Folder, run_script

import lo_align_search  # noqa: E402
import measure  # noqa: E402

ATTOSECOND = 1e-18
T_SEARCH = lo_align_search.T_SEARCH
T_PROBE = lo_align_search.T_PROBE
RESTART = 14.0123e-9
T_OPENING = 12.5e-9
SAMPLING = lo_align_search.SAMPLING
BENCH = lo_align_search.BENCH

# lo_run sampled on the first xsync.ckh edge after it, with xsync.ckh half an attosecond late so
# that the boundary falls between two whole attoseconds: the capture moves to the next edge just
# after 330 ps.
HALF_SHIFT = 0.5e-18
BOUNDARY = 330000001


def captured_early(phase):
    """Whether the synthetic lo_sync captures lo_run at phase on the edge that it does at phase zero,
    as the records give it, rounding included."""
    return half_edge(T_SEARCH + phase * ATTOSECOND + RUN_DELAY, HALF_SHIFT) == half_edge(T_SEARCH + RUN_DELAY, HALF_SHIFT)


def bisection(low, high, early=captured_early):
    """Phases and sides of a bisection on whole attoseconds with low early and high late."""
    probes = []
    while high - low > 1:
        middle = (low + high) // 2
        side = early(middle)
        probes.append((middle, int(side)))
        low, high = (middle, high) if side else (low, middle)
    return probes, low


_BISECTION, _LOW = bisection(0, SAMPLING)
SEARCH = [(0, 1)] + _BISECTION + [(_LOW - BENCH, 1)]
WORST = [n for n, (phase, _) in enumerate(SEARCH) if phase == _LOW][0]


def probe_signals(phase, offsets=(0, 0, 0, 0), delay=SYNC_DELAY, half_shift=HALF_SHIFT, drop=None, seed=5):
    start = T_SEARCH + phase * ATTOSECOND
    t = time_axis(start + T_PROBE - RESTART, seed, T_SEARCH - 1e-9 - RESTART) + RESTART
    return signals(t, [start], [offsets], [delay], drop, half_shift=half_shift)


def write_search_case(folder, search=SEARCH, probe_offsets=None, probe_shifts=None, half_shifts=None,
                      worst_delay=SYNC_DELAY, probe_drop=None, cut=None, clock_shifts=None, run_delays=None,
                      fresh=None, fresh_shift=0.0):
    """Every probe of search, each record on its own time axis from the restart, the opening run's record
    and the reference probe from time zero. probe_offsets, probe_shifts, half_shifts, clock_shifts and
    run_delays move the lo0 edges, lo_sync, xsync.ckh, the bench clock and lo_run of the probes they
    list; the worst early probe gives lo_sync worst_delay after its edge; cut = (probe, time) ends one
    record at that time after its lo_run starts; fresh is the phase run from time zero (the last
    probe's by default), whose lo_sync fresh_shift moves."""
    probe_offsets = probe_offsets or {}
    probe_shifts = probe_shifts or {}
    half_shifts = half_shifts or {}
    clock_shifts = clock_shifts or {}
    run_delays = run_delays or {}
    worst = max([phase for phase, early in search if early], default=None)
    tables = []
    for n, (phase, early) in enumerate(search):
        delay = (worst_delay if phase == worst else SYNC_DELAY) + probe_shifts.get(n, 0.0)
        drop = None if probe_drop is None or probe_drop[0] != n else (0, probe_drop[1])
        table = probe_signals(phase, probe_offsets.get(n, (0, 0, 0, 0)), delay, HALF_SHIFT + half_shifts.get(n, 0.0), drop, 5 + n)
        start = T_SEARCH + phase * ATTOSECOND
        if n in clock_shifts:
            table[:, NAMES.index("clk_p")] = VDD * square(table[:, 0], 15e-12 + clock_shifts[n])
        if n in run_delays:
            table[:, NAMES.index("lo_run")] = VDD * pulse(table[:, 0], start + RUN_DELAY + run_delays[n], start + 5 * T_BENCH)
        if cut is not None and cut[0] == n:
            table = table[table[:, 0] <= start + cut[1]]
        tables.append(table.copy())
        table[:, 0] -= RESTART
        save(folder, "lo_align_probe_%d" % n, table)

    # The opening run idles with lo_run low, and the probe from time zero repeats one probe.
    t = time_axis(RESTART - T_OPENING, 2) + T_OPENING
    save(folder, "lo_align_opening.dat", signals(t, [], [], [], half_shift=HALF_SHIFT))
    fresh = search[-1][0] if fresh is None else fresh
    n = [phase for phase, _ in search].index(fresh) if fresh in [phase for phase, _ in search] else len(search) - 1
    table = probe_signals(fresh, probe_offsets.get(n, (0, 0, 0, 0)),
                          (worst_delay if fresh == worst else SYNC_DELAY) + probe_shifts.get(n, 0.0) + fresh_shift, seed=99)
    save(folder, "lo_align_fresh", table)

    with open(os.path.join(folder, "lo_align_search.params"), "w") as handle:
        handle.write("vdd %g\nt_bench %.12g\nt_search %.12g\nt_probe %.12g\nt_restart %.17g\nt_opening %.12g\n"
                     % (VDD, T_BENCH, T_SEARCH, T_PROBE, RESTART, T_OPENING))
        handle.write("fresh_phase_as %d\n" % fresh)
        for n, (phase, early) in enumerate(search):
            handle.write("probe_phase_as_%d %d\nprobe_early_%d %d\n" % (n, phase, n, early))
        handle.write("n_probes %d\n" % len(search))


# The probes more than 10 ps from the boundary, which set the normal delay
CLEAN = [n for n, (phase, _) in enumerate(SEARCH) if abs(phase - _LOW) * ATTOSECOND > 10e-12]
NEAR = [n for n in range(len(SEARCH)) if n not in CLEAN]


class TestFigures(Folder):
    def figures(self):
        return dict(self.assertRuns(run_script("post_lo_align_search.py", self.folder)))

    def expectFailure(self, words):
        self.assertFails(run_script("post_lo_align_search.py", self.folder), words)

    def test_aligned_probes(self):
        write_search_case(self.folder)
        values = self.figures()
        self.assertAlmostEqual(values["lo0_spread_ps"], 0.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_ps"], 0.0, delta=0.01)
        self.assertAlmostEqual(values["sync_skew_ps"], 60.0, delta=0.01)
        self.assertEqual(values["probes"], len(SEARCH))
        self.assertEqual(values["clean_probes"], len(CLEAN))
        self.assertAlmostEqual(values["worst_phase_ps"], _LOW * ATTOSECOND * 1e12, delta=5e-4)
        self.assertAlmostEqual(values["search_interval_ps"], 1e-6, delta=1e-9)

    def test_known_spread_in_a_probe(self):
        write_search_case(self.folder, probe_offsets={4: (0, 3e-12, 7e-12, 12e-12)})
        values = self.figures()
        self.assertAlmostEqual(values["lo0_spread_ps"], 12.0, delta=0.01)
        self.assertAlmostEqual(values["lo0_spread_worst_phase_ps"], 0.0, delta=0.01)

    def test_spread_does_not_depend_on_which_element_is_late(self):
        write_search_case(self.folder, probe_offsets={4: (12e-12, 7e-12, 3e-12, 0)})
        self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 12.0, delta=0.01)

    def test_split_at_the_worst_phase(self):
        write_search_case(self.folder, probe_offsets={WORST: (0, 0, T_LO / 2, T_LO / 2)})
        values = self.figures()
        self.assertAlmostEqual(values["lo0_spread_ps"], 625.0, delta=0.01)
        self.assertAlmostEqual(values["lo0_spread_worst_phase_ps"], 625.0, delta=0.01)

    def test_worst_probe_in_both_orders(self):
        for first, second in ((1, 6), (6, 1)):
            with self.subTest(first=first):
                write_search_case(self.folder, probe_offsets={first: (0, 2e-12, 0, 0), second: (0, 0, 7e-12, 0)})
                self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 7.0, delta=0.01)

    def test_normal_delay_is_the_median_of_the_clean_probes(self):
        # four of the clean probes leave lo_sync 40 ps later, so the near probes are 40 ps early
        shifts = {n: 40e-12 for n in CLEAN[:4]}
        write_search_case(self.folder, probe_shifts=shifts, worst_delay=420e-12)
        values = self.figures()
        self.assertAlmostEqual(values["sync_delay_normal_ps"], 340.0, delta=0.01)
        self.assertAlmostEqual(values["sync_delay_worst_ps"], 420.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_ps"], 80.0, delta=0.01)

    def test_near_probes_do_not_set_the_normal_delay(self):
        write_search_case(self.folder, probe_shifts={n: 40e-12 for n in NEAR})
        values = self.figures()
        self.assertAlmostEqual(values["sync_delay_normal_ps"], 300.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_ps"], 40.0, delta=0.01)

    def test_sync_distance_of_a_late_probe(self):
        for shift, distance in ((200e-12, 200.0), (400e-12, 225.0), (-45e-12, 45.0), (T_BENCH - 10e-12, 10.0)):
            with self.subTest(shift=shift):
                write_search_case(self.folder, probe_shifts={NEAR[3]: shift})
                self.assertAlmostEqual(self.figures()["sync_distance_ps"], distance, delta=0.01)

    def test_sync_distance_of_the_worst_probe_in_both_orders(self):
        for first, second in ((NEAR[2], NEAR[9]), (NEAR[9], NEAR[2])):
            with self.subTest(first=first):
                write_search_case(self.folder, probe_shifts={first: 40e-12, second: 90e-12})
                self.assertAlmostEqual(self.figures()["sync_distance_ps"], 90.0, delta=0.01)

    def test_setup_of_the_worst_phase(self):
        write_search_case(self.folder)
        run = T_SEARCH + _LOW * ATTOSECOND + RUN_DELAY
        self.assertAlmostEqual(self.figures()["worst_run_setup_ps"], (half_edge(run, HALF_SHIFT) - run) * 1e12, delta=0.01)

    def test_probe_stopped_with_every_lo0_high(self):
        write_search_case(self.folder, cut=(3, LO_DELAY + T_EDGE))
        self.assertAlmostEqual(self.figures()["lo0_spread_ps"], 0.0, delta=0.01)

    # a restart that lost its state, and a search that did not close

    def test_probe_stopped_before_every_lo0_rose(self):
        write_search_case(self.folder, probe_offsets={3: (0, 0, 0, 40e-12)}, cut=(3, LO_DELAY + T_EDGE))
        self.expectFailure("lo_align_probe_3: the record ends")

    def test_half_rate_clock_off_by_a_bench_period(self):
        write_search_case(self.folder, half_shifts={6: T_BENCH})
        self.expectFailure("lo_align_probe_6: xsync.ckh runs")

    def test_too_few_clean_probes(self):
        near = [(phase, early) for phase, early in SEARCH if abs(phase - BOUNDARY) < 10000000]
        write_search_case(self.folder, search=[SEARCH[0], (BOUNDARY - 40000000, 1)] + near)
        self.expectFailure("too few for a normal delay")

    def test_search_too_coarse(self):
        write_search_case(self.folder, search=SEARCH[:-3])
        self.expectFailure("wider than 1e-06 ps")

    def test_search_on_one_side(self):
        for side, search in (("late", [(p, 1) for p, _ in SEARCH]), ("early", [(p, 0) for p, _ in SEARCH])):
            with self.subTest(side=side):
                write_search_case(self.folder, search=search)
                self.expectFailure("on the %s side" % side)

    def test_search_out_of_order(self):
        write_search_case(self.folder, search=SEARCH + [(BOUNDARY - 10, 0)])
        self.expectFailure("lies past a late one")

    # missing and garbled input

    def test_missing_edge_in_a_probe(self):
        for probe in (0, 3, WORST):
            with self.subTest(probe=probe):
                write_search_case(self.folder, probe_drop=(probe, 1))
                self.expectFailure("lo_align_probe_%d: lo0_1 gives no rising edge" % probe)

    def test_missing_probe_record(self):
        write_search_case(self.folder)
        os.remove(os.path.join(self.folder, "lo_align_probe_4"))
        self.expectFailure("lo_align_probe_4")

    def test_missing_column(self):
        for name, column in (("lo_align_probe_%d" % WORST, "xsync.ck"), ("lo_align_probe_2", "lo_sync"),
                             ("lo_align_probe_0", "lo0_2"), ("lo_align_probe_5", "sync2")):
            with self.subTest(name=name, column=column):
                write_search_case(self.folder)
                self.replace_text(name, " %s " % column, " lo0_x ")
                self.expectFailure("column %s is missing" % column)

    def test_garbled_params(self):
        for old, new, words in (("n_probes %d" % len(SEARCH), "n_probes 0", "n_probes"),
                                ("probe_early_3 0", "probe_early_3 2", "probe_early_3"),
                                ("probe_phase_as_5", "probe_place_as_5", "probe_phase_as_5 is missing"),
                                ("probe_phase_as_2 %d" % SEARCH[2][0], "probe_phase_as_2 %.1f" % (SEARCH[2][0] + 0.5),
                                 "probe_phase_as_2"),
                                ("t_restart", "t_start", "t_restart is missing"),
                                ("vdd 1.8", "vdd 1.8V", "not a number")):
            with self.subTest(new=new):
                write_search_case(self.folder)
                self.replace_text("lo_align_search.params", old, new)
                self.expectFailure(words)

    def test_worst_delay_past_a_clock_period(self):
        # 805 ps after its edge is 180 ps after the next one, so 120 ps from that normal edge
        write_search_case(self.folder, worst_delay=T_BENCH + 180e-12)
        values = self.figures()
        self.assertAlmostEqual(values["sync_delay_worst_ps"], 805.0, delta=0.01)
        self.assertAlmostEqual(values["sync_distance_ps"], 120.0, delta=0.01)

    def test_restart_error_of_a_known_shift(self):
        write_search_case(self.folder, fresh_shift=0.02e-12)
        self.assertAlmostEqual(self.figures()["restart_error_ps"], 0.02, delta=0.002)

    # the restart's own checks

    def test_restart_that_moves_the_edges(self):
        for shift in (2e-12, -2e-12):
            with self.subTest(shift=shift):
                write_search_case(self.folder, fresh_shift=shift)
                self.expectFailure("from the same probe run from time zero")

    def test_sides_that_the_records_contradict(self):
        # the flags of a bisection whose boundary lies at 900 ps, over records whose capture moves at 330 ps
        flags, low = bisection(0, SAMPLING, lambda phase: phase < 900000000)
        write_search_case(self.folder, search=[(0, 1)] + flags + [(low - BENCH, 1)])
        self.expectFailure("is listed on the early side")

    def test_lo_run_that_starts_late(self):
        write_search_case(self.folder, run_delays={7: 400e-12})
        self.expectFailure("lo_align_probe_7: lo_run rises")

    def test_bench_clock_off_its_phase(self):
        for shift in (T_BENCH / 2, 10e-12):
            with self.subTest(shift=shift):
                write_search_case(self.folder, clock_shifts={4: shift})
                self.expectFailure("lo_align_probe_4: the bench clock runs")

    def test_half_rate_clock_off_in_every_probe(self):
        write_search_case(self.folder, half_shifts={n: T_BENCH for n in range(len(SEARCH))})
        self.expectFailure("lo_align_probe_0: xsync.ckh runs")

    def test_phase_run_from_time_zero_that_the_search_lacks(self):
        write_search_case(self.folder)
        self.replace_text("lo_align_search.params", "fresh_phase_as %d" % SEARCH[-1][0], "fresh_phase_as 12345")
        self.expectFailure("no probe of the search at the phase run from time zero")

    def test_missing_opening_or_fresh_record(self):
        for name in ("lo_align_opening.dat", "lo_align_fresh"):
            with self.subTest(name=name):
                write_search_case(self.folder)
                os.remove(os.path.join(self.folder, name))
                self.expectFailure(name)

    def test_no_run_folder(self):
        self.assertFails(run_script("post_lo_align_search.py"), "no run folder")


def captured_offsets(phase, moved, half_shift=0.0):
    """lo0 offsets from lo_run's start that put each element's first edge 0.5 ns after lo_sync,
    as an element that starts on its capture edge gives it, each moved as the list says."""
    start = T_SEARCH + phase * ATTOSECOND
    sync = half_edge(start + RUN_DELAY, HALF_SHIFT + half_shift) - HALF_DELAY + LAUNCH * T_BENCH + SYNC_DELAY
    return tuple(sync + 0.5e-9 - start - LO_DELAY + shift for shift in moved)


class SyntheticProbes:
    """Probe records of the synthetic lo_sync, with each element's lo0 moved by offsets(phase) and
    xsync.ckh by half_shift on top of the tests' own."""

    def __init__(self, folder, offsets=None, half_shift=0.0):
        self.folder = folder
        self.offsets = offsets or (lambda phase: (0, 0, 0, 0))
        self.half_shift = half_shift

    def __call__(self, count, phase):
        table = probe_signals(phase, captured_offsets(phase, self.offsets(phase), self.half_shift),
                              half_shift=HALF_SHIFT + self.half_shift, seed=5 + count)
        name = "lo_align_probe_%d" % count
        save(self.folder, name, table)
        return measure.Record(os.path.join(self.folder, name))


class TestSearch(Folder):
    def test_closes_on_the_boundary(self):
        probes = SyntheticProbes(self.folder)
        found, reference = lo_align_search.search(probes, VDD / 2)
        early = max(phase for phase, side in found if side)
        late = min(phase for phase, side in found if not side)
        self.assertEqual(late - early, 1)
        self.assertLessEqual(abs(late - BOUNDARY), 1)
        # phase zero, the halvings of the sampling period and the reference probe
        self.assertEqual(len(found), len(SEARCH))
        self.assertEqual(found[0], (0, True))
        self.assertEqual(found[-1], (early - BENCH, True))
        self.assertFalse(any(side for phase, side in found if phase >= late))

    def test_split_search_when_the_farthest_element_moves(self):
        # element 3 starts a bench period late within 20 ps of the boundary, and all four within 1 ps
        def offsets(phase):
            if phase >= BOUNDARY - 1000000:
                return (T_LO / 2,) * 4
            if phase >= BOUNDARY - 20000000:
                return (0, 0, 0, T_LO / 2)
            return (0, 0, 0, 0)
        probes = SyntheticProbes(self.folder, offsets)
        found, reference = lo_align_search.search(probes, VDD / 2)
        split = [phase for phase, _ in found if BOUNDARY - 20000000 <= phase < BOUNDARY - 1000000]
        self.assertTrue(split, "no probe split the four elements")
        self.assertEqual(found[-1][0], split[-1])
        self.assertTrue(all(side for phase, side in found if phase < BOUNDARY - 1))

    def test_no_split_search_without_a_moved_element(self):
        probes = SyntheticProbes(self.folder, lambda phase: (0, 0, 0, 2e-12))
        self.assertEqual(len(lo_align_search.search(probes, VDD / 2)[0]), len(SEARCH))

    def test_boundary_in_the_second_half_of_the_period(self):
        # xsync.ckh a bench period later puts the boundary near 955 ps, past a search of half the period
        probes = SyntheticProbes(self.folder, half_shift=T_BENCH)
        found, reference = lo_align_search.search(probes, VDD / 2)
        early = max(phase for phase, side in found if side)
        late = min(phase for phase, side in found if not side)
        self.assertEqual(late - early, 1)
        self.assertLessEqual(abs(late - (BOUNDARY + BENCH)), 1)
        self.assertEqual(reference, early - BENCH)

    def test_probe_without_lo_sync_fails(self):
        def broken(count, phase):
            table = probe_signals(phase, captured_offsets(phase, (0, 0, 0, 0)))
            table[:, NAMES.index("lo_sync")] = 0
            save(self.folder, "lo_align_probe_%d" % count, table)
            return measure.Record(os.path.join(self.folder, "lo_align_probe_%d" % count))
        with self.assertRaisesRegex(measure.MeasureError, "lo_sync gives no rising edge"):
            lo_align_search.search(broken, VDD / 2)


class TestDecks(Folder):
    def simulator(self):
        simulator = lo_align_search.Simulator(self.folder, ["title"], "/root", 1.62)
        simulator.state = [".ic v(a)=0.5"]
        simulator.restart = 14e-9
        return simulator

    def lines(self, body, control, prefix):
        return [line for line in body + control if line.startswith(prefix)]

    def test_restarted_probe_shifts_its_sources_by_the_restart(self):
        body, control = self.simulator().probe_deck("lo_align_probe_3", 330000000, 14e-9)
        self.assertEqual(self.lines(body, control, ".param"), [".param flo=800000000 tclk=-1.4e-08"])
        self.assertEqual(self.lines(body, control, "vpd"), ["vpd npd 0 {vdd}"])
        (vrun,) = self.lines(body, control, "vrun")
        self.assertAlmostEqual(float(vrun.split("(")[1].split()[2]), 1.33e-9, delta=1e-23)
        self.assertIn(".ic v(a)=0.5", body)
        self.assertEqual(self.lines(body, control, "stop"), ["stop when v(lo0_all) > 1.539"])
        (tran,) = self.lines(body, control, "tran")
        self.assertAlmostEqual(float(tran.split()[2]), 1.33e-9 + T_PROBE, delta=1e-23)
        self.assertTrue(control[-1].startswith("wrdata lo_align_probe_3 lo_run "))

    def test_probe_from_time_zero_releases_pd_itself(self):
        body, control = self.simulator().probe_deck("lo_align_fresh", -295000000)
        self.assertEqual(self.lines(body, control, ".param"), [".param flo=800000000 tclk=0"])
        self.assertEqual(self.lines(body, control, "vpd"), ["vpd npd 0 pwl(0 0 1e-09 0 1.1e-09 {vdd})"])
        (vrun,) = self.lines(body, control, "vrun")
        self.assertAlmostEqual(float(vrun.split("(")[1].split()[2]), 14.705e-9, delta=1e-23)
        self.assertEqual(self.lines(body, control, ".ic"), [])


class TestRaw(Folder):
    def write_raw(self, names, rows, flags="real", points=None, count=None):
        header = ["Title: test", "Date: now", "Plotname: Transient Analysis", "Flags: %s" % flags,
                  "No. Variables: %d" % (len(names) if count is None else count),
                  "No. Points: %d" % (len(rows) if points is None else points), "Variables:"]
        header += ["\t%d\t%s\t%s" % (n, name, "time" if n == 0 else "voltage") for n, name in enumerate(names)]
        path = os.path.join(self.folder, "opening.raw")
        with open(path, "wb") as handle:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            for row in rows:
                handle.write(struct.pack("<%dd" % len(row), *row))
        return path

    def test_known_values(self):
        names = ["time", "v(a)", "v(x1.b)", "i(vdd)"]
        path = self.write_raw(names, [[14e-9, 0.5, 1.25, -1e-3], [14.1e-9, 0.6, 1.3, -2e-3]])
        read, values = lo_align_search.read_raw(path)
        self.assertEqual(read, names)
        np.testing.assert_array_equal(values[1], [14.1e-9, 0.6, 1.3, -2e-3])

    def test_state_leaves_out_currents_and_inner_nodes(self):
        names = ["time", "v(a)", "v(m.x1.mn#body)", "v(x1.b)", "i(vdd)", "v(x1.c#dbody)"]
        lines = lo_align_search.restart_state(names, [14e-9, 0.5, 0.1, 1.25, 1e-3, 0.2])
        self.assertEqual(lines, [".ic v(a)=0.5", ".ic v(x1.b)=1.25"])

    def test_garbled_raw_files(self):
        names = ["time", "v(a)"]
        for kind in ("complex", "points", "count", "truncated", "nan"):
            with self.subTest(kind=kind):
                rows = [[1e-9, 0.5], [2e-9, float("nan") if kind == "nan" else 0.6]]
                path = self.write_raw(names, rows, flags="complex" if kind == "complex" else "real",
                                      points=3 if kind == "points" else None, count=3 if kind == "count" else None)
                if kind == "truncated":
                    with open(path, "rb+") as handle:
                        handle.truncate(os.path.getsize(path) - 4)
                with self.assertRaises(measure.MeasureError):
                    lo_align_search.read_raw(path)

    def test_missing_raw_file(self):
        with self.assertRaisesRegex(measure.MeasureError, "cannot read"):
            lo_align_search.read_raw(os.path.join(self.folder, "opening.raw"))


if __name__ == "__main__":
    unittest.main()
