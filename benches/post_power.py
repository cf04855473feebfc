#!/usr/bin/env python3
"""Mean supply current over whole LO periods, as element power, power by block or power-down current."""

import os
import sys

import measure


def figures(folder):
    params = measure.Params(os.path.join(folder, "power.params"))
    record = measure.Record(os.path.join(folder, "power.dat"))
    quantity = params.text("quantity")
    if quantity not in ("power", "breakdown", "idd"):
        raise measure.MeasureError("%s: quantity must be power, breakdown or idd, got %r"
                                   % (params.path, quantity))
    vdd = params.number("vdd", positive=True)
    f_lo = params.number("f_lo", positive=True)
    t_start = params.number("t_start")
    periods = params.integer("n_periods", 1, 10 ** 6)

    def mean_current(column):
        return measure.mean(record.scale, record.column(column), t_start, t_start + periods / f_lo, record.path)

    current = mean_current("i_supply")
    if current < 0:
        raise measure.MeasureError("%s: mean supply current of %.4g A is negative; i_supply must be "
                                   "positive into the element" % (record.path, current))
    if quantity == "idd":
        return [("idd_ua", current * 1e6)]
    figures = [("power_mw", vdd * current * 1e3)]
    if quantity == "breakdown":
        # The blocks must add up to the metered supply, or a supply pin was missed.
        blocks = [b for b in params.text("blocks").split(",") if b]
        if not blocks:
            raise measure.MeasureError("%s: parameter blocks lists no block" % params.path)
        shares = [(block, mean_current("i_" + block)) for block in blocks]
        total = sum(share for _, share in shares)
        if abs(total - current) > 0.01 * current:
            raise measure.MeasureError("%s: the blocks draw %.4g A in all against %.4g A from the supply"
                                       % (record.path, total, current))
        figures += [("power_%s_mw" % block, vdd * share * 1e3) for block, share in shares]
    return figures

if __name__ == "__main__":
    sys.exit(measure.main(figures))
