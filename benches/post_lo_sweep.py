#!/usr/bin/env python3
"""Conversion gain, match and LO non-overlap of one code at one LO frequency, for the LO sweep."""

import os
import sys

import numpy as np

import measure

PHASES = ("lo0", "lo1", "lo2", "lo3")


def crossings(t, x, level, rising):
    """Times at which x crosses level upwards (rising) or downwards, interpolated."""
    above = x >= level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    return t[index] + (level - x[index]) / (x[index + 1] - x[index]) * (t[index + 1] - t[index])


def nonoverlap(t, phases, level, t0, t1, where="record"):
    """Least gap from one phase falling through level to the next phase rising, on [t0, t1].

    A negative gap is an overlap. The rise nearest to each fall must be the next phase's."""
    if len(phases) != 4:
        raise measure.MeasureError("%s: four LO phases are needed, got %d" % (where, len(phases)))
    inside = (t >= t0) & (t <= t1)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError("%s: no samples from %g to %g s" % (where, t0, t1))
    times = t[inside]
    rises = [crossings(times, x[inside], level, True) for x in phases]
    falls = [crossings(times, x[inside], level, False) for x in phases]
    if any(len(edges) < 2 for edges in rises):
        raise measure.MeasureError("%s: every LO phase must rise at least twice in the window" % where)
    period = np.median(np.diff(rises[0]))

    gaps = []
    for p, edges in enumerate(falls):
        for fall in edges:
            # Falls too near the window's ends have no hand-over inside it
            if fall - period / 4 < times[0] or fall + period / 4 > times[-1]:
                continue
            near = [(abs(rise - fall), rise, q) for q in range(4) if q != p for rise in rises[q]
                    if abs(rise - fall) < period / 4]
            if not near:
                raise measure.MeasureError("%s: no phase rises within a quarter period of the fall of lo%d at %g s"
                                           % (where, p, fall))
            _, rise, q = min(near)
            if q != (p + 1) % 4:
                raise measure.MeasureError("%s: lo%d rises next to the fall of lo%d, not lo%d"
                                           % (where, q, p, (p + 1) % 4))
            gaps.append(rise - fall)
    if not gaps:
        raise measure.MeasureError("%s: no LO phase hand-over in the window" % where)
    return min(gaps)


def figures(folder):
    params = measure.Params(os.path.join(folder, "lo_sweep.params"))
    record = measure.Record(os.path.join(folder, "lo_sweep.dat"))
    f_lo = params.number("f_lo", positive=True)
    f_rf = params.number("f_rf", positive=True)
    span = params.number("t_window", positive=True)
    t0 = params.number("window_0")
    vdd = params.number("vdd", positive=True)
    measure.check_whole_periods(span, [("the LO", f_lo)], params.path)

    gain = measure.conversion_gain(record, f_lo, f_rf, t0, span)
    reflection = measure.s11(record, f_rf, t0, span, others=[f_lo])
    phases = [record.column(name) for name in PHASES]
    gap = nonoverlap(record.scale, phases, vdd / 2, t0, t0 + span, record.path)
    return [("f_lo_mhz", f_lo * 1e-6), ("gain_db", measure.db20(gain)), ("s11_db", measure.db20(reflection)),
            ("nonoverlap_ps", gap * 1e12)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
