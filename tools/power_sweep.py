#!/usr/bin/env python3
"""Runs the power bench at LO 400 and 800 MHz at every corner and records the element power."""

import argparse
import os
import sys

import sweep

CONFIG = "signoff/piquad.toml"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--lo-mhz", default="400,800")
    parser.add_argument("--jobs", type=int, help="cores for signoff sim (default: all)")
    args = parser.parse_args()

    frequencies = [float(f) * 1e6 for f in args.lo_mhz.split(",")]
    rows, failures, judged = [], [], []
    for corner in args.corners.split(","):
        results, more, also = sweep.run(CONFIG, "power", corner, "flo", frequencies, "post_power.py", args.jobs)
        failures += more
        judged += also
        found = {round(r["flo"]) for r in results}
        failures += ["%s, LO %.0f MHz: no figure" % (corner, f * 1e-6) for f in frequencies if round(f) not in found]
        rows += [(corner, r["flo"] * 1e-6, r["power_mw"]) for r in sorted(results, key=lambda r: r["flo"])]

    path = os.path.join(sweep.ROOT, "doc", "data", "power.csv")
    with open(path, "w") as handle:
        sweep.header(handle, "make power-sweep (tools/power_sweep.py): signoff sim %s power at each corner, "
                     "element awake, code 0x00, a quarter of lo_sync" % CONFIG, failures, judged)
        handle.write("corner,f_lo_mhz,power_mw\n")
        for row in rows:
            handle.write("%s,%.0f,%.3f\n" % row)
    print("power_sweep: wrote %s" % os.path.relpath(path, sweep.ROOT))
    if failures:
        sys.exit("power_sweep: %d failures, listed in the record" % len(failures))


if __name__ == "__main__":
    main()
