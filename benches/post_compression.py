#!/usr/bin/env python3
"""Conversion gain of code 0x00 at one input power, for the compression sweep."""

import os
import sys

import measure


def figures(folder):
    params = measure.Params(os.path.join(folder, "compression.params"))
    record = measure.Record(os.path.join(folder, "compression.dat"))
    f_lo = params.number("f_lo", positive=True)
    f_rf = params.number("f_rf", positive=True)
    p_in = params.number("p_in_dbm")
    span = params.number("t_window", positive=True)
    t0 = params.number("window_0")
    measure.check_whole_periods(span, [("the LO", f_lo)], params.path)
    gain = measure.conversion_gain(record, f_lo, f_rf, t0, span)
    return [("p_in_dbm", p_in), ("gain_db", measure.db20(gain))]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
