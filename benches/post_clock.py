#!/usr/bin/env python3
"""Non-overlap, quadrature error, duty cycle and swing of clock_gen's four LO phases, from each run of the clock bench."""

import os
import sys

import numpy as np

import measure
from post_lo_sweep import PHASES, crossings, nonoverlap

MIN_PULSES = 4
# A rise may sit this far, as a fraction of the LO period, from where the period puts it
PERIOD_TOLERANCE = 0.05


class Pulses:
    """Whole pulses of one phase through level on [t0, t1]: rise, fall, peak, and the floor after each."""

    def __init__(self, t, x, level, t0, t1, where):
        inside = (t >= t0) & (t <= t1)
        times, values = t[inside], x[inside]
        rises = crossings(times, values, level, True)
        falls = crossings(times, values, level, False)
        self.rises, self.falls, self.peaks, self.floors = [], [], [], []
        for k, rise in enumerate(rises):
            after = falls[falls > rise]
            if after.size == 0:
                break
            fall = after[0]
            self.rises.append(rise)
            self.falls.append(fall)
            self.peaks.append(values[(times >= rise) & (times <= fall)].max())
            if k + 1 < len(rises):
                low = (times >= fall) & (times <= rises[k + 1])
                if np.any(low):
                    self.floors.append(values[low].min())
        self.rises = np.array(self.rises)
        self.falls = np.array(self.falls)
        self.centres = (self.rises + self.falls) / 2
        self.widths = self.falls - self.rises
        self.where = where

    def __len__(self):
        return len(self.rises)


def check_division(pulses, f_lo, t0, t1, where):
    """Fail unless every phase gives one pulse each LO period over [t0, t1], in the order lo0 to lo3."""
    period = 1 / f_lo
    slack = PERIOD_TOLERANCE * period
    if (t1 - t0) / period < MIN_PULSES + 1:
        raise measure.MeasureError("%s: the window from %g to %g s holds %.2f LO periods, too few edges to measure "
                                   "(at least %d)" % (where, t0, t1, (t1 - t0) / period, MIN_PULSES + 1))
    for name, phase in zip(PHASES, pulses):
        if len(phase) < MIN_PULSES:
            raise measure.MeasureError("%s: clock_gen does not divide: %s gives %d whole pulses from %g to %g s, "
                                       "where the window holds %.1f LO periods"
                                       % (where, name, len(phase), t0, t1, (t1 - t0) / period))
        spacing = np.diff(phase.rises)
        wrong = np.nonzero(np.abs(spacing - period) > slack)[0]
        if wrong.size:
            k = wrong[0]
            raise measure.MeasureError("%s: clock_gen does not divide: %s rises at %.6g s and %.6g s, %.4g s apart "
                                       "where the LO period is %.4g s" % (where, name, phase.rises[k],
                                                                          phase.rises[k + 1], spacing[k], period))
        if phase.rises[0] - t0 > period + slack or t1 - phase.falls[-1] > period + slack:
            raise measure.MeasureError("%s: clock_gen does not divide: %s stops pulsing inside the window "
                                       "(pulses from %.6g to %.6g s in %.6g to %.6g s)"
                                       % (where, name, phase.rises[0], phase.falls[-1], t0, t1))

    # Every rise must be followed by the next phase's
    events = sorted((rise, p) for p, phase in enumerate(pulses) for rise in phase.rises)
    for (first, p), (second, q) in zip(events, events[1:]):
        if q != (p + 1) % 4:
            raise measure.MeasureError("%s: clock_gen does not divide: %s rises at %.6g s after %s at %.6g s, "
                                       "not %s" % (where, PHASES[q], second, PHASES[p], first, PHASES[(p + 1) % 4]))


def quadrature_errors(pulses, f_lo):
    """Mean spacing of each phase's pulse centres to the next phase's, less 90 degrees, for lo0-lo1 to lo3-lo0."""
    errors = []
    for p, phase in enumerate(pulses):
        following = pulses[(p + 1) % 4].centres
        spacings = []
        for centre in phase.centres:
            later = following[following > centre]
            if later.size:
                spacings.append(later[0] - centre)
        errors.append(np.mean(spacings) * f_lo * 360 - 90)
    return errors


def run_figures(record, f_lo, vdd, t0, span):
    """Figures of one LO frequency, as a dictionary."""
    t = record.scale
    t1 = t0 + span
    measure.window_samples(t, t, t0, t1, record.path)
    phases = [record.column(name) for name in PHASES]
    pulses = [Pulses(t, x, vdd / 2, t0, t1, record.path) for x in phases]
    check_division(pulses, f_lo, t0, t1, record.path)

    figures = {
        "nonoverlap_ps": nonoverlap(t, phases, vdd / 2, t0, t1, record.path) * 1e12,
        "iq_error_deg": max(abs(error) for error in quadrature_errors(pulses, f_lo)),
    }
    gaps = []
    for name, phase in zip(PHASES, pulses):
        peaks = np.array(phase.peaks)
        floors = np.array(phase.floors)
        peak = peaks[np.argmax(np.abs(vdd - peaks))]
        floor = floors[np.argmax(np.abs(floors))]
        figures["duty_%s_pct" % name] = np.mean(phase.widths) * f_lo * 100
        figures["width_%s_ps" % name] = np.mean(phase.widths) * 1e12
        figures["peak_%s_v" % name] = peak
        figures["floor_%s_v" % name] = floor
        gaps += [abs(vdd - peak), abs(floor)]
    figures["rail_gap_mv"] = max(gaps) * 1e3
    return figures


def figures(folder):
    params = measure.Params(os.path.join(folder, "clock.params"))
    vdd = params.number("vdd", positive=True)
    span = params.number("t_window", positive=True)
    runs = params.integer("runs", 1, 100)

    results = {}
    for k in range(runs):
        f_lo = params.number("f_lo_%d" % k, positive=True)
        t0 = params.number("window_%d" % k)
        mhz = int(round(f_lo * 1e-6))
        if mhz in results:
            raise measure.MeasureError("%s: LO %d MHz is given twice" % (params.path, mhz))
        record = measure.Record(os.path.join(folder, "clock_%d.dat" % k))
        results[mhz] = run_figures(record, f_lo, vdd, t0, span)

    worst = [("nonoverlap_ps", min(r["nonoverlap_ps"] for r in results.values())),
             ("iq_error_deg", max(r["iq_error_deg"] for r in results.values())),
             ("rail_gap_mv", max(r["rail_gap_mv"] for r in results.values()))]
    each = []
    for mhz, result in sorted(results.items()):
        for key, value in result.items():
            head, unit = key.rsplit("_", 1)
            each.append(("%s_%d_%s" % (head, mhz, unit), value))
    return worst + each


if __name__ == "__main__":
    sys.exit(measure.main(figures))
