#!/usr/bin/env python3
"""Constellation of all 256 codes by superposition, checked against one direct code."""

import math
import os
import sys

import numpy as np

import measure

SEGMENTS = 14
PHASE_GATE_DEG = 0.3
GAIN_GATE_DB = 0.05


def check_timing(where, tones, period, span, starts):
    """Refuses a schedule whose segments do not repeat every tone at the same phase."""
    if span > period:
        raise measure.MeasureError("%s: the %g s window is longer than the %g s segment" % (where, span, period))
    # Held to 1e-5 of a period, tighter than check_whole_periods, since the slip adds up over the segments
    for name, frequency in tones:
        cycles = frequency * period
        if abs(cycles - round(cycles)) > 1e-5:
            raise measure.MeasureError("%s: the %g s segment holds %.6f periods of %s (%g Hz), not a whole number"
                                       % (where, period, cycles, name, frequency))
    for s, start in enumerate(starts):
        offset = start - starts[0] - s * period
        if abs(offset) > 1e-5 * period:
            raise measure.MeasureError("%s: window_%d starts %.4g s off the %g s segment spacing from window_0"
                                       % (where, s, offset, period))


def segment_gains(record, f_lo, f_phase, f_match, starts, span):
    """Port-referred gain at the phase tone and S11 at the match tone in each window."""
    gains = [measure.conversion_gain(record, f_lo, f_phase, t0, span, others=[f_match]) for t0 in starts]
    reflections = [measure.s11(record, f_match, t0, span, others=[f_phase]) for t0 in starts]
    return gains, reflections


def residue_deg(record, f_lo, f_phase, starts, span):
    """Largest RMS residue of the baseband fit over the windows, as an angle against the tone.

    It bounds what the time step's truncation error and anything else the fit leaves can do
    to the phase of one window."""
    return max(math.degrees(measure.baseband_residue(record, f_lo, f_lo - f_phase, t0, span)) for t0 in starts)


def segments(folder, shift=0.0, periods=None):
    """Gains and reflections of the fourteen segments, with the segment codes and the fit residue.

    shift moves every window by the same time, to show how much the settling moves a reading.
    periods gives the windows another length in LO periods, each ending where the bench's own ends."""
    params = measure.Params(os.path.join(folder, "phase.params"))
    record = measure.Record(os.path.join(folder, "phase.dat"))
    f_lo = params.number("f_lo", positive=True)
    f_phase = params.number("f_phase", positive=True)
    f_match = params.number("f_match", positive=True)
    span = params.number("t_window", positive=True)
    period = params.number("t_segment", positive=True)
    starts = [params.number("window_%d" % s) for s in range(SEGMENTS)]
    codes = [params.integer("code_%d" % s, 0, 255) for s in range(SEGMENTS)]
    if sorted(codes[:13]) != sorted(measure.superposition_codes()):
        raise measure.MeasureError("%s: segments 0 to 12 must hold the thirteen superposition codes, got %s"
                                   % (params.path, " ".join("%#04x" % c for c in codes[:13])))
    measure.check_whole_periods(span, [("the LO", f_lo)], params.path)
    tones = [("the LO", f_lo), ("the phase tone", f_phase), ("the match tone", f_match)]
    check_timing(params.path, tones, period, span, starts)
    if periods is not None:
        length = periods / f_lo
        measure.check_whole_periods(length, [("the LO", f_lo)], params.path)
        starts = [start + span - length for start in starts]
        span = length
    if abs(shift) >= period - span:
        raise measure.MeasureError("%s: a shift of %g s moves the %g s windows out of their %g s segments"
                                   % (params.path, shift, span, period))
    starts = [start + shift for start in starts]
    gains, reflections = segment_gains(record, f_lo, f_phase, f_match, starts, span)
    return codes, gains, reflections, residue_deg(record, f_lo, f_phase, starts, span)


def constellation(codes, gains):
    """Every code's gain by superposition of the thirteen group segments."""
    by_code = dict(zip(codes[:13], gains[:13]))
    return measure.superposition([by_code[c] for c in measure.superposition_codes()])


def agreement(codes, gains):
    """Phase in degrees and gain in dB of the direct code against its superposition."""
    ratio = gains[13] / constellation(codes, gains)[codes[13]]
    return float(measure.wrap_deg(math.degrees(np.angle(ratio)))), measure.db20(ratio)


def readings(folder, shift=0.0, periods=None):
    """Agreement and constellation errors of one record, read without the gate, for comparisons
    of benches, levels, window positions and window lengths."""
    codes, gains, reflections, residue = segments(folder, shift, periods)
    phase_deg, gain_db = agreement(codes, gains)
    rms_phase, rms_gain = measure.constellation_errors(range(256), constellation(codes, gains))
    return {"superposition_phase_deg": phase_deg, "superposition_gain_db": gain_db, "residue_deg": residue,
            "rms_error_deg": rms_phase, "rms_gain_error_db": rms_gain,
            "s11_worst_db": max(measure.db20(s) for s in reflections)}


def figures(folder):
    codes, gains, reflections, residue = segments(folder)
    direct_code = codes[13]
    constellation_gains = constellation(codes, gains)
    phase_deg, gain_db = agreement(codes, gains)
    result = [("superposition_phase_deg", phase_deg), ("superposition_gain_db", gain_db)]
    result += [("s11_db", measure.db20(s)) for s in reflections] + [("residue_deg", residue)]

    # The constellation figures stand only on a superposition that the direct code confirms
    if abs(phase_deg) > PHASE_GATE_DEG or abs(gain_db) > GAIN_GATE_DB:
        measure.note("code %#04x run directly differs from superposition by %.3f deg and %.4f dB "
                     "(gate %.2f deg and %.2f dB), so rms_error_deg and rms_gain_error_db are not printed"
                     % (direct_code, phase_deg, gain_db, PHASE_GATE_DEG, GAIN_GATE_DB))
        return result
    rms_phase, rms_gain = measure.constellation_errors(range(256), constellation_gains)
    return result + [("rms_error_deg", rms_phase), ("rms_gain_error_db", rms_gain)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
