#!/usr/bin/env python3
"""Fundamentals and third-order products of code 0x00 with two tones, on the port reference."""

import os
import sys

import measure


def products(record, f_lo, f1, f2, t0, span):
    """Baseband phasors of both tones and of 2 f1 - f2 and 2 f2 - f1, over half of each tone's EMF."""
    offsets = {"tone1": f_lo - f1, "tone2": f_lo - f2,
               "low": f_lo - (2 * f1 - f2), "high": f_lo - (2 * f2 - f1)}
    for name, offset in offsets.items():
        if offset <= 0:
            raise measure.MeasureError("%s: %s lands at %g Hz; both tones and the products must lie below the LO"
                                       % (record.path, name, offset))
    if len(set(offsets.values())) != 4:
        raise measure.MeasureError("%s: the tones and their products overlap at baseband" % record.path)
    measure.check_whole_periods(span, [("the LO", f_lo)] + [(name, f) for name, f in offsets.items()],
                                record.path)

    emf1, emf2 = measure.fit_tones(record.scale, record.column("emf"), [f1, f2, 0.0], t0, span, record.path)[:2]
    if abs(emf1) == 0 or abs(emf2) == 0:
        raise measure.MeasureError("%s: a tone is missing from the source EMF" % record.path)
    tones = list(offsets.values())
    basis = tones + [-f for f in tones] + [0.0]
    phasors = measure.fit_tones(record.scale, record.baseband(), basis, t0, span, record.path, smooth=1 / f_lo)
    values = dict(zip(offsets, phasors[:4]))
    return {"tone1": values["tone1"] / (emf1 / 2), "tone2": values["tone2"] / (emf2 / 2),
            "low": values["low"] / (emf1 / 2), "high": values["high"] / (emf2 / 2)}


def figures(folder):
    params = measure.Params(os.path.join(folder, "two_tone.params"))
    record = measure.Record(os.path.join(folder, "two_tone.dat"))
    f_lo = params.number("f_lo", positive=True)
    f1 = params.number("f_1", positive=True)
    f2 = params.number("f_2", positive=True)
    p_in = params.number("p_in_dbm")
    span = params.number("t_window", positive=True)
    t0 = params.number("window_0")
    result = products(record, f_lo, f1, f2, t0, span)
    return [("p_in_dbm", p_in), ("gain1_db", measure.db20(result["tone1"])),
            ("gain2_db", measure.db20(result["tone2"])), ("im3_low_db", measure.db20(result["low"])),
            ("im3_high_db", measure.db20(result["high"]))]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
