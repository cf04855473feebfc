#!/usr/bin/env python3
"""Spread of the first lo0 rising edges of four elements that start on one lo_sync, over the
stepped phases of lo_run and over the probes of the search for lo_sync's worst delay."""

import os
import sys

import numpy as np

import measure

INSTANCES = 4
RESOLUTION = 0.05e-12
LO_COLUMNS = ["lo0_%d" % i for i in range(INSTANCES)]
SYNC_COLUMNS = ["sync%d" % i for i in range(INSTANCES)]


def rising_edges(t, x, level):
    """Every time x rises through level, interpolated."""
    below = x < level
    found = np.nonzero(below[:-1] & ~below[1:])[0]
    return t[found] + (level - x[found]) / (x[found + 1] - x[found]) * (t[found + 1] - t[found])


def first_rise(t, x, level, t0, t1):
    """First rising crossing in (t0, t1), or None."""
    edges = rising_edges(t, x, level)
    inside = edges[(edges > t0) & (edges < t1)]
    return inside[0] if inside.size else None


def level_at(t, x, when):
    return float(np.interp(when, t, x))


def first_edge(record, column, level, t0, t1):
    edge = first_rise(record.scale, record.column(column), level, t0, t1)
    if edge is None:
        raise measure.MeasureError("%s: %s gives no rising edge between %.4g and %.4g s"
                                   % (record.path, column, t0, t1))
    return edge


def step_edges(record, columns, level, t0, t1, what):
    """First rising edge of each column in one step, failing if any column has none."""
    t = record.scale
    edges = []
    for name in columns:
        x = record.column(name)
        if level_at(t, x, t0) >= level:
            raise measure.MeasureError("%s: %s is still high at the start of the step at %.4g s, so "
                                       "its %s did not stop" % (record.path, name, t0, what))
        edges.append(first_edge(record, name, level, t0, t1))
    return np.array(edges)


def clock_edges(record, level):
    return rising_edges(record.scale, record.column("xsync.ck"), level)


def start_timing(record, level, t0, t1):
    """Rising lo_run, the edge of lo_sync's flop clock (xsync.ck) that first follows it, and the
    rising lo_sync, all in (t0, t1), with the clock edges from that one on."""
    run = first_edge(record, "lo_run", level, t0, t1)
    sync = first_edge(record, "lo_sync", level, t0, t1)
    clock = clock_edges(record, level)
    clock = clock[clock > run]
    if not clock.size or clock[0] > sync:
        raise measure.MeasureError("%s: no rising edge of xsync.ck between lo_run at %.4g s and "
                                   "lo_sync at %.4g s" % (record.path, run, sync))
    return run, clock, sync


def stepped(record, params, level):
    """Worst spread and skew over the steps of lo_run, the number of whole clock periods from the
    sampling edge to lo_sync's own clock edge, and lo_sync's delay from its own edge at each step."""
    t_first = params.number("t_first", positive=True)
    t_period = params.number("t_period", positive=True)
    t_bench = params.number("t_bench", positive=True)
    steps = params.integer("n_steps", 1, 1000)
    t = record.scale

    t_end = t_first + steps * t_period
    if t[-1] < t_end - 1e-6 * t_period:
        raise measure.MeasureError("%s: the record ends at %.4g s, before the last step ends at %.4g s"
                                   % (record.path, t[-1], t_end))

    spread = skew = 0.0
    latencies = []
    delays = []
    for step in range(steps):
        t0 = t_first + step * t_period
        t1 = t0 + t_period
        lo_edges = step_edges(record, LO_COLUMNS, level, t0, t1, "divider")
        sync_edges = step_edges(record, SYNC_COLUMNS, level, t0, t1, "lo_sync")
        spread = max(spread, lo_edges.max() - lo_edges.min())
        skew = max(skew, sync_edges.max() - sync_edges.min())
        _, clock, sync = start_timing(record, level, t0, t1)
        latencies.append(sync - clock[0])
        delays.append(sync - clock[clock < sync][-1])

    # The step captured on its sampling edge with the least delay sets the count.
    periods = int(np.floor(min(latencies) / t_bench))
    return spread, skew, periods, np.array(delays)


def probes(folder, params):
    """Phase and side of every probe of the search, checked for a bisection that closed."""
    count = params.integer("n_probes", 1, 100)
    found = []
    for n in range(count):
        phase = params.number("probe_phase_%d" % n)
        early = params.integer("probe_early_%d" % n, 0, 1)
        found.append((phase, early == 1, os.path.join(folder, "lo_align_probe_%d" % n)))
    early = [phase for phase, side, _ in found if side]
    late = [phase for phase, side, _ in found if not side]
    if not early or not late:
        raise measure.MeasureError("%s: no probe of the search landed on the %s side, so the bracket "
                                   "was never confirmed" % (params.path, "early" if not early else "late"))
    low, high = max(early), min(late)
    if not high > low:
        raise measure.MeasureError("%s: an early probe at %.6g s lies past a late one at %.6g s"
                                   % (params.path, low, high))
    if high - low > RESOLUTION * (1 + 1e-6):
        raise measure.MeasureError("%s: the search stopped at an interval of %.4g ps, wider than %.4g ps"
                                   % (params.path, (high - low) * 1e12, RESOLUTION * 1e12))
    return found, low, high - low


def searched(folder, params, level, periods):
    """Worst spread over the probes, and spread, lo_sync delay and lo_run setup at the worst phase."""
    found, low, interval = probes(folder, params)
    t_search = params.number("t_search", positive=True)
    t_probe = params.number("t_probe", positive=True)
    spread = 0.0
    for phase, _, path in found:
        record = measure.Record(path)
        t0 = t_search + phase
        t1 = t0 + t_probe
        if record.scale[-1] < t1 - 1e-12:
            raise measure.MeasureError("%s: the record ends at %.4g s, before the probe ends at %.4g s"
                                       % (record.path, record.scale[-1], t1))
        lo_edges = step_edges(record, LO_COLUMNS, level, t0, t1, "divider")
        spread = max(spread, lo_edges.max() - lo_edges.min())
        if phase == low:
            worst_spread = lo_edges.max() - lo_edges.min()
            run, clock, sync = start_timing(record, level, t0, t1)
            if clock.size <= periods:
                raise measure.MeasureError("%s: lo_sync's own clock edge is past the record" % record.path)
            delay = sync - clock[periods]
            setup = clock[0] - run
    return spread, worst_spread, delay, setup, low, interval


def figures(folder):
    params = measure.Params(os.path.join(folder, "lo_align.params"))
    record = measure.Record(os.path.join(folder, "lo_align.dat"))
    vdd = params.number("vdd", positive=True)
    level = vdd / 2

    step_spread, skew, periods, step_delays = stepped(record, params, level)
    search_spread, worst_spread, worst_delay, setup, phase, interval = searched(folder, params, level, periods)

    return [("lo0_spread_ps", max(step_spread, search_spread) * 1e12),
            ("lo0_spread_steps_ps", step_spread * 1e12),
            ("lo0_spread_search_ps", search_spread * 1e12),
            ("lo0_spread_worst_phase_ps", worst_spread * 1e12),
            ("sync_skew_ps", skew * 1e12),
            ("sync_delay_steps_median_ps", float(np.median(step_delays)) * 1e12),
            ("sync_delay_worst_ps", worst_delay * 1e12),
            ("worst_phase_ps", phase * 1e12),
            ("worst_run_setup_ps", setup * 1e12),
            ("search_interval_ps", interval * 1e12)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
