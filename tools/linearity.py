#!/usr/bin/env python3
"""Runs the compression and two-tone benches over input power and records the element's linearity."""

import argparse
import os
import sys

import sweep

CONFIG = "sweeps/linearity.toml"


class LinearityError(Exception):
    pass


def compression_point(levels, gains, drop_db=1.0):
    """Input power at which the gain has fallen drop_db below its value at the lowest level."""
    if len(levels) != len(gains) or len(levels) < 2:
        raise LinearityError("the compression sweep needs two or more levels with a gain each")
    points = sorted(zip(levels, gains))
    target = points[0][1] - drop_db
    for (p0, g0), (p1, g1) in zip(points, points[1:]):
        if g1 <= target:
            return p0 + (g0 - target) / (g0 - g1) * (p1 - p0)
    raise LinearityError("the gain falls only %.2f dB up to %g dBm, short of %g dB"
                         % (points[0][1] - min(g for _, g in points), points[-1][0], drop_db))


def intercept(p_in, gain_db, im3_db):
    """Input third-order intercept from one two-tone level.

    im3_db is the product's level on the port reference, relative to one tone's available power,
    and gain_db the conversion gain at the product's own baseband frequency."""
    return p_in + (gain_db - im3_db) / 2


def slope(p_low, im3_low_db, p_high, im3_high_db):
    """Growth of the product's output level per dB of input, 3 for a clean third-order product."""
    if p_high == p_low:
        raise LinearityError("two two-tone levels are the same, %g dBm" % p_low)
    return ((p_high + im3_high_db) - (p_low + im3_low_db)) / (p_high - p_low)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--compression-dbm", default="-40,-30,-20,-15,-12,-9,-6,-3,0")
    parser.add_argument("--two-tone-dbm", default="-35,-30,-25,-20")
    parser.add_argument("--jobs", type=int, help="cores for signoff sim (default: all)")
    args = parser.parse_args()

    single = [float(p) for p in args.compression_dbm.split(",")]
    double = [float(p) for p in args.two_tone_dbm.split(",")]
    gains, failures, judged = sweep.run(CONFIG, "compression", args.corner, "prf_dbm", single, "post_compression.py",
                                args.jobs)
    products, more, also = sweep.run(CONFIG, "two_tone", args.corner, "prf_dbm", double, "post_two_tone.py",
                                     args.jobs)
    failures += more
    judged += also
    gains.sort(key=lambda r: r["p_in_dbm"])
    products.sort(key=lambda r: r["p_in_dbm"])

    summary = []
    try:
        p1db = compression_point([r["p_in_dbm"] for r in gains], [r["gain_db"] for r in gains])
        summary.append("input 1 dB compression %.1f dBm" % p1db)
    except LinearityError as error:
        failures.append("compression: %s" % error)
    # The product 2 f1 - f2 lands at 5 MHz, where the compression bench's lowest level gives the gain
    if gains and products:
        for r in products:
            r["iip3_dbm"] = intercept(r["p_in_dbm"], gains[0]["gain_db"], r["im3_low_db"])
        summary.append("input IP3 %.1f dBm at %g dBm a tone" % (products[0]["iip3_dbm"], products[0]["p_in_dbm"]))
        for low, high in zip(products, products[1:]):
            summary.append("product slope %.2f dB/dB from %g to %g dBm"
                           % (slope(low["p_in_dbm"], low["im3_low_db"], high["p_in_dbm"], high["im3_low_db"]),
                              low["p_in_dbm"], high["p_in_dbm"]))
    else:
        failures.append("two-tone: no intercept without both sweeps")

    command = ("make linearity (tools/linearity.py): signoff sim %s compression and two_tone --corner %s, "
               "code 0x00, LO 600 MHz" % (CONFIG, args.corner))
    path = os.path.join(sweep.ROOT, "doc", "data", "linearity_%s.csv" % args.corner)
    with open(path, "w") as handle:
        sweep.header(handle, command, failures, judged)
        for line in summary:
            handle.write("# %s\n" % line)
        handle.write("test,p_in_dbm,gain_db,im3_low_db,im3_high_db,iip3_dbm\n")
        for r in gains:
            handle.write("compression,%.1f,%.3f,,,\n" % (r["p_in_dbm"], r["gain_db"]))
        for r in products:
            handle.write("two_tone,%.1f,%.3f,%.2f,%.2f,%.2f\n" % (r["p_in_dbm"], r["gain1_db"], r["im3_low_db"],
                                                                 r["im3_high_db"], r.get("iip3_dbm", float("nan"))))
    print("linearity: wrote %s: %s" % (os.path.relpath(path, sweep.ROOT), "; ".join(summary)))
    if failures:
        sys.exit("linearity: %d failures, listed in the record" % len(failures))


if __name__ == "__main__":
    main()
