#!/usr/bin/env python3
"""Runs the LO sweep bench at each LO frequency and corner, and records gain, S11 and LO non-overlap."""

import argparse
import os
import sys

import sweep

CONFIG = "sweeps/lo_sweep.toml"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--target", default="make lo-sweep", help="the make target named in the records")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--lo-mhz", default="400,500,600,700,800")
    parser.add_argument("--output", default="doc/data/lo_sweep_{corner}.csv")
    parser.add_argument("--jobs", type=int, help="cores for signoff sim (default: all)")
    args = parser.parse_args()

    frequencies = [float(f) * 1e6 for f in args.lo_mhz.split(",")]
    failed = False
    for corner in args.corners.split(","):
        results, failures, judged = sweep.run(args.config, "lo_sweep", corner, "flo", frequencies, "post_lo_sweep.py",
                                              args.jobs)
        found = {round(r["f_lo_mhz"]) for r in results}
        failures += ["LO %.0f MHz: no figures" % (f * 1e-6) for f in frequencies if round(f * 1e-6) not in found]
        output = args.output.format(corner=corner)
        with open(os.path.join(sweep.ROOT, output), "w") as handle:
            sweep.header(handle, "%s (tools/lo_sweep.py): signoff sim %s lo_sweep --corner %s, "
                         "code 0x00, tone 5 MHz below the LO" % (args.target, args.config, corner), failures, judged)
            handle.write("f_lo_mhz,gain_db,s11_db,nonoverlap_ps\n")
            for r in sorted(results, key=lambda r: r["f_lo_mhz"]):
                handle.write("%.0f,%.3f,%.3f,%.1f\n" % (r["f_lo_mhz"], r["gain_db"], r["s11_db"], r["nonoverlap_ps"]))
        print("lo_sweep: wrote %s%s" % (output, ", with %d failures" % len(failures) if failures else ""))
        failed = failed or bool(failures)
    if failed:
        sys.exit("lo_sweep: some runs failed; they are listed in the records")


if __name__ == "__main__":
    main()
