#!/usr/bin/env python3
"""S11 of the slice array at its tone, from a window with the tone against one without it."""

import os
import sys

import measure


def phasors(record, tones, start, span):
    voltage = measure.fit_tones(record.scale, record.column("rf_in"), tones, start, span, record.path)[0]
    current = measure.fit_tones(record.scale, record.column("i_port"), tones, start, span, record.path)[0]
    return voltage, current


def figures(folder):
    params = measure.Params(os.path.join(folder, "array_s11.params"))
    record = measure.Record(os.path.join(folder, "array_s11.dat"))
    f_lo = params.number("f_lo", positive=True)
    f_tone = params.number("f_tone", positive=True)
    t_tone = params.number("t_tone", positive=True)
    t_off = params.number("t_off", positive=True)
    t_on = params.number("t_on", positive=True)
    span = params.number("t_window", positive=True)
    measure.check_whole_periods(span, [("the LO", f_lo), ("the tone", f_tone)], params.path)
    if not t_off + span <= t_tone <= t_on:
        raise measure.MeasureError("%s: the tone at %g s must start after the window at %g s and before the "
                                   "one at %g s (%g s long)" % (params.path, t_tone, t_off, t_on, span))

    # What the mixers send back at the tone frequency is there in both windows
    tones = [f_tone] + ([] if f_tone == f_lo else [f_lo]) + [0.0]
    v_off, i_off = phasors(record, tones, t_off, span)
    v_on, i_on = phasors(record, tones, t_on, span)
    current = i_on - i_off
    if abs(current) == 0:
        raise measure.MeasureError("%s: no port current at %g Hz from the tone" % (record.path, f_tone))
    impedance = (v_on - v_off) / current
    return [("s11_db", measure.db20((impedance - 50) / (impedance + 50)))]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
