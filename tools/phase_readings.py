#!/usr/bin/env python3
"""Reads phase-bench run folders without the superposition gate, with every window moved by each shift."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import post_phase  # noqa: E402

COLUMNS = ("superposition_phase_deg", "superposition_gain_db", "rms_error_deg", "rms_gain_error_db", "residue_deg",
           "s11_worst_db")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--shift-ns", default="0", help="window shifts in ns, with commas between them")
    args = parser.parse_args()

    shifts = [float(shift) for shift in args.shift_ns.split(",")]
    print("folder,shift_ns," + ",".join(COLUMNS))
    status = 0
    for folder in args.folders:
        for shift in shifts:
            try:
                values = post_phase.readings(folder, shift * 1e-9)
            except measure.MeasureError as error:
                print("phase_readings: %s" % error, file=sys.stderr)
                status = 1
                continue
            print("%s,%g," % (folder, shift) + ",".join("%.4f" % values[column] for column in COLUMNS))
    return status


if __name__ == "__main__":
    sys.exit(main())
