#!/usr/bin/env python3
"""Rotation, conversion gain and match of the four maximum-amplitude codes."""

import os
import sys

import numpy as np

import measure


def figures(folder):
    params = measure.Params(os.path.join(folder, "element.params"))
    record = measure.Record(os.path.join(folder, "element.dat"))
    f_lo = params.number("f_lo", positive=True)
    f_rf = params.number("f_rf", positive=True)
    span = params.number("t_window", positive=True)
    starts = [params.number("window_%d" % k) for k in range(4)]
    measure.check_whole_periods(span, [("the LO", f_lo)], params.path)

    gains = [measure.conversion_gain(record, f_lo, f_rf, t0, span) for t0 in starts]

    # The LO's own kick at rf_in is fitted alongside the tone
    reflections = [measure.s11(record, f_rf, t0, span, others=[f_lo]) for t0 in starts]
    errors = measure.rotation_errors(gains)

    result = [("rotation_error_deg", float(np.max(np.abs(errors))))]
    result += [("gain_db", measure.db20(h)) for h in gains]
    result += [("s11_db", measure.db20(s)) for s in reflections]
    return result


if __name__ == "__main__":
    sys.exit(measure.main(figures))
