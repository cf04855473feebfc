#!/usr/bin/env python3
"""Wake-up time from power-down release to a baseband vector within 1 dB of final."""

import os
import sys

import numpy as np

import measure

LO_PERIODS = 4
MIN_FINAL_V = 1e-4

# The record must show the vector settled: over its last 100 ns the mean moves less than this
FINAL_SPAN = 100e-9
FINAL_DB = 0.1
FINAL_DEG = 0.5


def trace(folder):
    """Release time and the four-LO-period mean of the baseband vector."""
    params = measure.Params(os.path.join(folder, "wakeup.params"))
    record = measure.Record(os.path.join(folder, "wakeup.dat"))
    f_lo = params.number("f_lo", positive=True)
    vdd = params.number("vdd", positive=True)
    t_settle_min = params.number("t_settle_min", positive=True)
    t = record.scale
    t_release = measure.falling_edge(t, record.column("pd"), vdd / 2)
    if t_release is None:
        raise measure.MeasureError("%s: pd never falls through vdd/2 = %g V" % (record.path, vdd / 2))
    if t[-1] - t_release < t_settle_min:
        raise measure.MeasureError("%s: the record ends %.4g s after release, short of t_settle_min = %g s"
                                   % (record.path, t[-1] - t_release, t_settle_min))

    # Four LO periods take out the LO feedthrough ripple
    times, vector = measure.running_mean(t, record.baseband(), LO_PERIODS / f_lo)
    return record, t_release, times, vector


def figures(folder):
    record, t_release, times, vector = trace(folder)
    final = vector[-1]
    if abs(final) < MIN_FINAL_V:
        raise measure.MeasureError("%s: final vector of %.3g V is below %g V, no signal"
                                   % (record.path, abs(final), MIN_FINAL_V))
    if times[-1] - times[0] < FINAL_SPAN:
        raise measure.MeasureError("%s: the running mean is shorter than %g s" % (record.path, FINAL_SPAN))
    last = times >= times[-1] - FINAL_SPAN
    drift_db = np.max(np.abs(20 * np.log10(np.abs(vector[last]) / abs(final))))
    drift_deg = np.max(np.abs(np.degrees(np.angle(vector[last] / final))))
    if drift_db >= FINAL_DB or drift_deg >= FINAL_DEG:
        raise measure.MeasureError("%s: over the last %g s the vector moves by %.3g dB and %.3g deg (limits %g dB "
                                   "and %g deg), so the record does not show its final value"
                                   % (record.path, FINAL_SPAN, drift_db, drift_deg, FINAL_DB, FINAL_DEG))
    band = (1 - 10 ** (-1 / 20)) * abs(final)
    settled = measure.last_outside(times, np.abs(vector - final), band)
    if settled is None or settled <= t_release:
        raise measure.MeasureError("%s: the vector is within 1 dB of final before pd is released"
                                   % record.path)
    return [("wakeup_ns", (settled - t_release) * 1e9)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
