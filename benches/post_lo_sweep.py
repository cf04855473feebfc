#!/usr/bin/env python3
"""Conversion gain and match of one code at one LO frequency, for the LO sweep."""

import os
import sys

import measure


def figures(folder):
    params = measure.Params(os.path.join(folder, "lo_sweep.params"))
    record = measure.Record(os.path.join(folder, "lo_sweep.dat"))
    f_lo = params.number("f_lo", positive=True)
    f_rf = params.number("f_rf", positive=True)
    span = params.number("t_window", positive=True)
    t0 = params.number("window_0")
    measure.check_whole_periods(span, [("the LO", f_lo)], params.path)

    gain = measure.conversion_gain(record, f_lo, f_rf, t0, span)
    reflection = measure.s11(record, f_rf, t0, span, others=[f_lo])
    return [("f_lo_mhz", f_lo * 1e-6), ("gain_db", measure.db20(gain)), ("s11_db", measure.db20(reflection))]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
