#!/usr/bin/env python3
"""Spread of the first lo0 rising edges of four elements on one lo_sync, and lo_sync's distance from
its normal edges, over the probes of the search of lo_run's phase."""

import os
import sys

import numpy as np

import measure
import post_lo_align as align

ATTOSECOND = 1e-18
RESOLUTION = 1

# Probes this far from the boundary capture lo_run cleanly, and set the normal delay.
CLEAN = 10e-12
CLEAN_PROBES = 3

# A restarted probe must start lo_run through its inverter within LO_RUN_DELAY of its phase, run the
# bench clock within CLOCK_SHIFT of the opening run's, and give the edges of the same probe run from
# time zero within RESTART_ERROR. An edge read by linear interpolation off the 20 ps step grid
# moves by up to half a picosecond with where the steps fall, and the two runs' steps part after
# the restart (the reference probe's lo_sync 0.69 ps apart at ff_hot and 0.005 ps at tt), so the
# restart is held to a tenth of the rows' 10 ps.
LO_RUN_DELAY = 300e-12
CLOCK_SHIFT = 2e-12
RESTART_ERROR = 1e-12


def probe_record(folder, count, restart):
    """A probe's record on the opening run's time axis."""
    record = measure.Record(os.path.join(folder, "lo_align_probe_%d" % count))
    record.scale = record.scale + restart
    return record


def read_probes(params):
    """Phase in attoseconds and side of every probe, checked for a bisection that closed."""
    count = params.integer("n_probes", 1, 200)
    sampling = int(round(2 * params.number("t_bench", positive=True) / ATTOSECOND))
    found = [(params.integer("probe_phase_as_%d" % n, -sampling, 2 * sampling),
              params.integer("probe_early_%d" % n, 0, 1) == 1) for n in range(count)]
    early = [phase for phase, side in found if side]
    late = [phase for phase, side in found if not side]
    if not early or not late:
        raise measure.MeasureError("%s: no probe of the search landed on the %s side, so the boundary "
                                   "was never bracketed" % (params.path, "early" if not early else "late"))
    low, high = max(early), min(late)
    if not high > low:
        raise measure.MeasureError("%s: an early probe at %d as lies past a late one at %d as"
                                   % (params.path, low, high))
    if high - low > RESOLUTION:
        raise measure.MeasureError("%s: the search stopped at an interval of %.4g ps, wider than %.4g ps"
                                   % (params.path, (high - low) * ATTOSECOND * 1e12, RESOLUTION * ATTOSECOND * 1e12))
    return found, low, high - low


def rising_clock(record, level, after):
    """First rising crossing of the bench clock after a time."""
    return align.first_edge(record, "clk_p", level, after, record.scale[-1])


def cycle_shift(t, reference, period):
    """How far t lies from reference, modulo period, in the range of half a period either way."""
    return (t - reference + period / 2) % period - period / 2


class Probe:
    """The edges of one probe, from lo_run's start to the end of its record."""

    def __init__(self, record, level, t0, t1, t_search, t_bench):
        self.record = record
        self.t0 = t0
        if record.scale[-1] < t1 - 1e-12:
            # The bench stops a probe once the four first lo0 pulses are high together.
            ends = [record.column(name)[-1] for name in align.LO_COLUMNS]
            if min(ends) < level:
                raise measure.MeasureError("%s: the record ends at %.4g s, before the probe ends at %.4g s and "
                                           "before every lo0 has risen" % (record.path, record.scale[-1], t1))
            t1 = record.scale[-1]
        self.lo0 = align.step_edges(record, align.LO_COLUMNS, level, t0, t1, "divider")
        self.taps = align.step_edges(record, align.SYNC_COLUMNS, level, t0, t1, "lo_sync")
        self.run, self.sampling, self.clock, self.sync = align.start_timing(record, level, t0, t1)
        self.edges = align.clock_edges(record, level)
        self.delay = self.sync - self.edges[self.edges < self.sync][-1]
        self.offset = align.half_clock_offset(record, level, t_search, t_bench)
        self.clock_edge = rising_clock(record, level, t_search)
        if not 0 < self.run - t0 < LO_RUN_DELAY:
            raise measure.MeasureError("%s: lo_run rises %.4g ps after the probe's phase puts it, not within %.4g ps"
                                       % (record.path, (self.run - t0) * 1e12, LO_RUN_DELAY * 1e12))


def figures(folder):
    params = measure.Params(os.path.join(folder, "lo_align_search.params"))
    level = params.number("vdd", positive=True) / 2
    t_bench = params.number("t_bench", positive=True)
    t_search = params.number("t_search", positive=True)
    t_probe = params.number("t_probe", positive=True)
    restart = params.number("t_restart", positive=True)
    found, low, interval = read_probes(params)

    probes = []
    for count, (phase, _) in enumerate(found):
        t0 = t_search + phase * ATTOSECOND
        probes.append(Probe(probe_record(folder, count, restart), level, t0, t0 + t_probe, t_search, t_bench))

    # Every probe restarts from the opening run's state, so its bench clock and xsync.ckh run on the opening run's edges.
    opening = measure.Record(os.path.join(folder, "lo_align_opening.dat"))
    t_opening = params.number("t_opening", positive=True)
    opening_offset = align.half_clock_offset(opening, level, t_opening, t_bench)
    opening_clock = rising_clock(opening, level, t_opening)
    for probe in probes:
        shift = cycle_shift(probe.clock_edge, opening_clock, t_bench)
        if abs(shift) > CLOCK_SHIFT:
            raise measure.MeasureError("%s: the bench clock runs %.4g ps off its phase in the opening run"
                                       % (probe.record.path, shift * 1e12))
        shift = cycle_shift(probe.offset, opening_offset, 2 * t_bench)
        if abs(shift) > t_bench / 2:
            raise measure.MeasureError("%s: xsync.ckh runs %.4g ps off its phase in the opening run, so the "
                                       "restart lost the divider's state" % (probe.record.path, shift * 1e12))

    # The sides again from the records: phase zero sets the early capture edge.
    if found[0] != (0, True):
        raise measure.MeasureError("%s: the search does not start from an early probe at phase zero" % params.path)
    for (phase, early), probe in zip(found, probes):
        if (probe.sync < probes[0].sync + t_bench) != early:
            raise measure.MeasureError("%s: the probe is listed on the %s side, but lo_sync leaves %.4g ps after "
                                       "phase zero's" % (probe.record.path, "early" if early else "late",
                                                         (probe.sync - probes[0].sync) * 1e12))

    # The reference probe run from time zero gives the restarted one's edges.
    sampling = int(round(2 * t_bench / ATTOSECOND))
    fresh_phase = params.integer("fresh_phase_as", -sampling, 2 * sampling)
    if fresh_phase not in [phase for phase, _ in found]:
        raise measure.MeasureError("%s: no probe of the search at the phase run from time zero, %d as" % (params.path, fresh_phase))
    t0 = t_search + fresh_phase * ATTOSECOND
    fresh = Probe(measure.Record(os.path.join(folder, "lo_align_fresh")), level, t0, t0 + t_probe, t_search, t_bench)
    twin = probes[[phase for phase, _ in found].index(fresh_phase)]
    restart_error = max(abs(fresh.sync - twin.sync), float(np.max(np.abs(fresh.lo0 - twin.lo0))))
    if restart_error > RESTART_ERROR:
        raise measure.MeasureError("%s: the restarted probe's edges lie %.4g ps from the same probe run from time "
                                   "zero, more than %.4g ps" % (twin.record.path, restart_error * 1e12, RESTART_ERROR * 1e12))

    clean = [probe for (phase, _), probe in zip(found, probes) if abs(phase - low) * ATTOSECOND > CLEAN]
    if len(clean) < CLEAN_PROBES:
        raise measure.MeasureError("%s: %d probes lie more than %.3g ps from the boundary, too few for a "
                                   "normal delay" % (params.path, len(clean), CLEAN * 1e12))
    normal = float(np.median([probe.delay for probe in clean]))
    periods = int(np.floor(min(probe.sync - probe.clock[0] for probe in clean) / t_bench))

    spread = max(probe.lo0.max() - probe.lo0.min() for probe in probes)
    skew = max(probe.taps.max() - probe.taps.min() for probe in probes)
    distance = max(align.sync_distance(probe.sync, probe.edges, normal) for probe in probes)
    worst = probes[[phase for phase, _ in found].index(low)]
    if worst.clock.size <= periods:
        raise measure.MeasureError("%s: lo_sync's own clock edge is past the record" % worst.record.path)

    return [("lo0_spread_ps", spread * 1e12),
            ("lo0_spread_worst_phase_ps", (worst.lo0.max() - worst.lo0.min()) * 1e12),
            ("sync_distance_ps", distance * 1e12),
            ("sync_skew_ps", skew * 1e12),
            ("sync_delay_normal_ps", normal * 1e12),
            ("sync_delay_worst_ps", (worst.sync - worst.clock[periods]) * 1e12),
            ("worst_phase_ps", low * ATTOSECOND * 1e12),
            ("worst_run_setup_ps", (worst.sampling - worst.run) * 1e12),
            ("search_interval_ps", interval * ATTOSECOND * 1e12),
            ("probes", float(len(found))),
            ("clean_probes", float(len(clean))),
            ("restart_error_ps", restart_error * 1e12)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
