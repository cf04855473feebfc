#!/usr/bin/env python3
"""Spread of the first lo0 rising edges of four elements that start on one lo_sync, and lo_sync's
distance from its normal edges, over the stepped phases of lo_run."""

import os
import sys

import numpy as np

import measure

INSTANCES = 4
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


def clock_edges(record, level, column="xsync.ck"):
    return rising_edges(record.scale, record.column(column), level)


def start_timing(record, level, t0, t1):
    """Rising lo_run, the rising edge of the half-rate clock xsync.ckh that samples it, the rising
    edges of xsync.ck from the one that gave that sampling edge on, and the rising lo_sync, all in
    (t0, t1)."""
    run = first_edge(record, "lo_run", level, t0, t1)
    sync = first_edge(record, "lo_sync", level, t0, t1)
    half = clock_edges(record, level, "xsync.ckh")
    half = half[half > run]
    if not half.size or half[0] > sync:
        raise measure.MeasureError("%s: no rising edge of xsync.ckh between lo_run at %.4g s and "
                                   "lo_sync at %.4g s" % (record.path, run, sync))
    clock = clock_edges(record, level)
    if not clock[clock < half[0]].size:
        raise measure.MeasureError("%s: no rising edge of xsync.ck before the edge of xsync.ckh at %.4g s"
                                   % (record.path, half[0]))
    clock = clock[clock >= clock[clock < half[0]][-1]]
    return run, half[0], clock, sync


def half_clock_offset(record, level, start, t_bench):
    """Where the rising edges of xsync.ckh lie within a sampling period, counted from start."""
    half = clock_edges(record, level, "xsync.ckh")
    half = half[half > start]
    if not half.size:
        raise measure.MeasureError("%s: xsync.ckh gives no rising edge after %.4g s" % (record.path, start))
    return (half[0] - start) % (2 * t_bench)


def sync_distance(sync, clock, normal):
    """Distance of lo_sync from the nearer of its normal edges, each a rising edge of xsync.ck
    plus the normal delay."""
    return float(np.min(np.abs(sync - clock - normal)))


def stepped(record, params, level):
    """Worst spread and skew over the steps of lo_run, the number of whole bench periods from the
    edge of xsync.ck behind the sampling edge to lo_sync's own clock edge, lo_sync's normal delay
    (the median over the steps of its delay from the last xsync.ck edge before it), its largest
    distance from its normal edges, and the offset of xsync.ckh."""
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
    syncs = []
    for step in range(steps):
        t0 = t_first + step * t_period
        t1 = t0 + t_period
        lo_edges = step_edges(record, LO_COLUMNS, level, t0, t1, "divider")
        sync_edges = step_edges(record, SYNC_COLUMNS, level, t0, t1, "lo_sync")
        spread = max(spread, lo_edges.max() - lo_edges.min())
        skew = max(skew, sync_edges.max() - sync_edges.min())
        _, _, clock, sync = start_timing(record, level, t0, t1)
        latencies.append(sync - clock[0])
        delays.append(sync - clock[clock < sync][-1])
        syncs.append(sync)

    # The step captured on its sampling edge with the least delay sets the count.
    periods = int(np.floor(min(latencies) / t_bench))
    normal = float(np.median(delays))
    clock = clock_edges(record, level)
    distance = max(sync_distance(sync, clock, normal) for sync in syncs)
    offset = half_clock_offset(record, level, t_first, t_bench)
    return spread, skew, periods, normal, distance, offset


def figures(folder):
    params = measure.Params(os.path.join(folder, "lo_align.params"))
    record = measure.Record(os.path.join(folder, "lo_align.dat"))
    level = params.number("vdd", positive=True) / 2
    spread, skew, _, normal, distance, _ = stepped(record, params, level)
    return [("lo0_spread_ps", spread * 1e12),
            ("sync_distance_ps", distance * 1e12),
            ("sync_skew_ps", skew * 1e12),
            ("sync_delay_steps_median_ps", normal * 1e12)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
