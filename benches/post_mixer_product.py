#!/usr/bin/env python3
"""Third-order products of two tones at the mixer nodes, as a share of the tones."""

import os
import sys

import measure
import post_two_tone


def share(record, column, f_lo, f1, f2, t0, span):
    """Larger of the two products, 2 f1 - f2 against f1 and 2 f2 - f1 against f2, in percent.

    The fit also holds the LO, its harmonics up to the fourth and the images of the tones and the
    products about it, which a mixer node carries, so that none of them leaks into another."""
    low, high = 2 * f1 - f2, 2 * f2 - f1
    tones = [f1, f2, low, high]
    images = [2 * f_lo - f for f in tones]
    basis = tones + images + [k * f_lo for k in range(1, 5)] + [0.0]
    if len(set(basis)) != len(basis) or min(basis[:-1]) <= 0:
        raise measure.MeasureError("%s: the tones, their products, the LO and their images must be distinct "
                                   "positive frequencies" % record.path)
    measure.check_whole_periods(span, [("the LO", f_lo), ("tone 1", f1), ("tone 2", f2),
                                       ("the lower product", low), ("the upper product", high)], record.path)
    phasors = measure.fit_tones(record.scale, record.column(column), basis, t0, span, record.path)
    tone1, tone2, product_1, product_2 = (abs(p) for p in phasors[:4])
    if tone1 == 0 or tone2 == 0:
        raise measure.MeasureError("%s: a tone is missing at %s" % (record.path, column))
    return 100 * max(product_1 / tone1, product_2 / tone2)


def figures(folder):
    params = measure.Params(os.path.join(folder, "mixer_product.params"))
    record = measure.Record(os.path.join(folder, "mixer_product.dat"))
    f_lo = params.number("f_lo", positive=True)
    f1 = params.number("f_1", positive=True)
    f2 = params.number("f_2", positive=True)
    span = params.number("t_window", positive=True)
    t0 = params.number("window_0")
    nodes = [name for name in params.text("nodes").split(",") if name]
    if not nodes:
        raise measure.MeasureError("%s: no mixer node is named" % params.path)
    shares = [share(record, node, f_lo, f1, f2, t0, span) for node in nodes]
    lna = share(record, params.text("lna"), f_lo, f1, f2, t0, span)
    follower = share(record, params.text("follower"), f_lo, f1, f2, t0, span)
    baseband = post_two_tone.products(record, f_lo, f1, f2, t0, span)
    output = 100 * max(abs(baseband["low"]) / abs(baseband["tone1"]), abs(baseband["high"]) / abs(baseband["tone2"]))
    return [("product_pct", max(shares)), ("lna_product_pct", lna), ("follower_product_pct", follower),
            ("baseband_product_pct", output)]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
