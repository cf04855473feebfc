#!/usr/bin/env python3
"""Settling time of the bias lines vbp, vbq and vbf from pd release to within 10 mV of their final levels."""

import os
import sys

import numpy as np

import measure

LINES = ("vbp", "vbq", "vbf")
BAND_V = 10e-3
# Over the record's last final_span every line must stay this close to its last sample
FINAL_V = 0.25e-3


def settling(t, x, t_release, final_span, where, name):
    """Time from release until x stays within BAND_V of its last sample."""
    if t[-1] - t_release <= final_span:
        raise measure.MeasureError("%s: the record ends %.4g s after release, not past final_span = %g s"
                                   % (where, t[-1] - t_release, final_span))
    final = x[-1]
    late = t >= t[-1] - final_span
    drift = np.max(np.abs(x[late] - final))
    if drift >= FINAL_V:
        raise measure.MeasureError("%s: %s moves by %.3g mV over the last %g s (limit %g mV), so the record does "
                                   "not show its final level" % (where, name, drift * 1e3, final_span, FINAL_V * 1e3))
    after = t >= t_release
    settled = measure.last_outside(t[after], np.abs(x[after] - final), BAND_V)
    if settled is None:
        return 0.0
    if settled >= t[-1] - final_span:
        raise measure.MeasureError("%s: %s never settles within %g mV in the run (last outside at %.6g s)"
                                   % (where, name, BAND_V * 1e3, settled))
    return settled - t_release


def figures(folder):
    params = measure.Params(os.path.join(folder, "bias.params"))
    record = measure.Record(os.path.join(folder, "bias.dat"))
    vdd = params.number("vdd", positive=True)
    t_release = params.number("tpd", positive=True)
    final_span = params.number("final_span", positive=True)
    t = record.scale

    # pd must fall through mid-supply at the release that the deck gives
    release = measure.falling_edge(t, record.column("pd"), vdd / 2)
    if release is None or abs(release - t_release) > 1e-9:
        raise measure.MeasureError("%s: pd does not fall through %g V at tpd = %g s" % (record.path, vdd / 2, t_release))

    times = [settling(t, record.column(name), t_release, final_span, record.path, name) for name in LINES]
    if max(times) == 0:
        raise measure.MeasureError("%s: no bias line leaves its final level after release" % record.path)
    return [("settle_ns", max(times) * 1e9)] + [("settle_%s_ns" % name, value * 1e9)
                                                for name, value in zip(LINES, times)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
