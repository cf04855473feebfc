#!/usr/bin/env python3
"""Spread of the first lo0 rising edges of four elements that start on one lo_sync."""

import os
import sys

import numpy as np

import measure

INSTANCES = 4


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


def step_edges(record, columns, level, t0, t1, what):
    """First rising edge of each column in one step, failing if any column has none."""
    t = record.scale
    edges = []
    for name in columns:
        x = record.column(name)
        if level_at(t, x, t0) >= level:
            raise measure.MeasureError("%s: %s is still high at the start of the step at %.4g s, so "
                                       "its %s did not stop" % (record.path, name, t0, what))
        edge = first_rise(t, x, level, t0, t1)
        if edge is None:
            raise measure.MeasureError("%s: %s gives no rising edge between %.4g and %.4g s"
                                       % (record.path, name, t0, t1))
        edges.append(edge)
    return np.array(edges)


def figures(folder):
    params = measure.Params(os.path.join(folder, "lo_align.params"))
    record = measure.Record(os.path.join(folder, "lo_align.dat"))
    vdd = params.number("vdd", positive=True)
    t_first = params.number("t_first", positive=True)
    t_period = params.number("t_period", positive=True)
    steps = params.integer("n_steps", 1, 1000)
    t = record.scale
    level = vdd / 2

    t_end = t_first + steps * t_period
    if t[-1] < t_end - 1e-6 * t_period:
        raise measure.MeasureError("%s: the record ends at %.4g s, before the last step ends at %.4g s"
                                   % (record.path, t[-1], t_end))

    lo_columns = ["lo0_%d" % i for i in range(INSTANCES)]
    sync_columns = ["sync%d" % i for i in range(INSTANCES)]
    spread = 0.0
    skew = 0.0
    for step in range(steps):
        t0 = t_first + step * t_period
        t1 = t0 + t_period
        lo_edges = step_edges(record, lo_columns, level, t0, t1, "divider")
        sync_edges = step_edges(record, sync_columns, level, t0, t1, "lo_sync")
        spread = max(spread, lo_edges.max() - lo_edges.min())
        skew = max(skew, sync_edges.max() - sync_edges.min())
    return [("lo0_spread_ps", spread * 1e12), ("sync_skew_ps", skew * 1e12)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
