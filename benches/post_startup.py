#!/usr/bin/env python3
"""Start-up settling of the self-biased LNA nodes, the supply inrush and the swing beyond the supplies, from power-down release or power-up."""

import os
import sys

import numpy as np

import measure

BAND_V = 0.01
RECORDS = ("low", "high")


def cases(params):
    """Record stems with their release times; one shared t_release unless records are listed."""
    if "records" not in params.values:
        t_release = params.number("t_release")
        return [(stem, t_release) for stem in RECORDS]
    stems = [s for s in params.text("records").split(",") if s]
    if not stems:
        raise measure.MeasureError("%s: parameter records lists no record" % params.path)
    return [(stem, params.number("t_release_" + stem)) for stem in stems]


def settle_time(t, v, final, t_release):
    """Time after release from which v stays within the band around final, or the whole record."""
    if abs(v[-1] - final) > BAND_V:
        measure.note("a node ends %.4g V from its final value" % (v[-1] - final))
        return t[-1] - t_release, None
    settled = measure.last_outside(t, np.abs(v - final), BAND_V, inclusive=False)
    settled = t_release if settled is None else max(settled, t_release)
    return settled - t_release, settled


def settled_node(record, node, final, t_release, t_settle_min):
    """Settling time of one node, which must hold still for t_settle_min before the record ends."""
    t = record.scale
    elapsed, settled = settle_time(t, record.column(node), final, t_release)
    if settled is not None and t[-1] - settled < t_settle_min:
        raise measure.MeasureError("%s: %s settles %.4g s before the end of the record, short of "
                                   "t_settle_min = %g s" % (record.path, node, t[-1] - settled, t_settle_min))
    return elapsed


def peak_after(record, column, t_release):
    """Largest supply current from release on, which must be drawn from the supply, not fed into it."""
    t = record.scale
    current = record.column(column)[t >= t_release]
    if np.mean(current) <= 0:
        raise measure.MeasureError("%s: %s averages %.4g A after release, so it flows into the supply; "
                                   "its sign is reversed" % (record.path, column, np.mean(current)))
    return float(np.max(current))


def excursion(record, nodes, vdd, t_release):
    """Furthest that any node goes below vss (0 V) or above vdd from release on, in V; zero when
    every node stays within the supplies."""
    after = record.scale >= t_release
    worst = 0.0
    for node in nodes:
        v = record.column(node)[after]
        worst = max(worst, float(np.max(v)) - vdd, -float(np.min(v)))
    return worst


def figures(folder):
    params = measure.Params(os.path.join(folder, "startup.params"))
    t_settle_min = params.number("t_settle_min", positive=True)
    nodes = [n for n in params.text("nodes").split(",") if n]
    if not nodes:
        raise measure.MeasureError("%s: parameter nodes lists no node" % params.path)

    # Only the start-up bench names a bias line and a supply current
    bias_node = params.text("bias_node") if "bias_node" in params.values else None
    supply = params.text("supply_current") if "supply_current" in params.values else None
    if bias_node in nodes:
        raise measure.MeasureError("%s: bias node %s is also one of the nodes" % (params.path, bias_node))
    judged = nodes + ([bias_node] if bias_node else [])

    # Only the start-up bench asks for the excursion beyond the supplies
    spread = None
    if "excursion_nodes" in params.values:
        spread = [n for n in params.text("excursion_nodes").split(",") if n]
        if not spread:
            raise measure.MeasureError("%s: parameter excursion_nodes lists no node" % params.path)
        vdd = params.number("vdd", positive=True)

    # Given final values are the operating point; without them each record's last value stands.
    finals = {node: params.number("final_" + node) for node in judged if "final_" + node in params.values}
    if finals and len(finals) != len(judged):
        raise measure.MeasureError("%s: final values are given for %s but not for every node"
                                   % (params.path, ",".join(sorted(finals))))

    worst = 0.0
    worst_bias = 0.0
    peak = None
    beyond = 0.0
    for stem, t_release in cases(params):
        record = measure.Record(os.path.join(folder, "startup_%s.dat" % stem))
        t = record.scale
        if t[0] > t_release or t[-1] <= t_release:
            raise measure.MeasureError("%s: the record (%g to %g s) does not hold the release at %g s"
                                       % (record.path, t[0], t[-1], t_release))
        for node in judged:
            final = finals.get(node, record.column(node)[-1])
            elapsed = settled_node(record, node, final, t_release, t_settle_min)
            if node == bias_node:
                worst_bias = max(worst_bias, elapsed)
            else:
                worst = max(worst, elapsed)
        if supply:
            current = peak_after(record, supply, t_release)
            peak = current if peak is None else max(peak, current)
        if spread:
            beyond = max(beyond, excursion(record, spread, vdd, t_release))

    results = [("settle_ns", worst * 1e9)]
    if bias_node:
        results.append(("vbp_settle_ns", worst_bias * 1e9))
    if supply:
        results.append(("peak_supply_ma", peak * 1e3))
    if spread:
        results.append(("excursion_v", beyond))
    return results


if __name__ == "__main__":
    sys.exit(measure.main(figures))
