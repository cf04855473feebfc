#!/usr/bin/env python3
"""Runs the phase bench over its input level at tt and records the agreement and the outer ring."""

import argparse
import os
import sys

import sweep

sys.path.insert(0, os.path.join(sweep.ROOT, "benches"))
import measure  # noqa: E402
import post_phase  # noqa: E402

CONFIG = "signoff/piquad.toml"
COLUMNS = ("superposition_phase_deg", "superposition_gain_db", "rms_error_deg", "rms_gain_error_db",
           "residue_deg", "s11_worst_db")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", default="-50,-46,-40,-36,-30,-20", help="available power of each tone, dBm")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, help="cores for signoff sim (default: all)")
    args = parser.parse_args()

    levels = [float(level) for level in args.levels.split(",")]
    _, failures, judged = sweep.run(CONFIG, "phase", args.corner, "prf_dbm", levels, "post_phase.py", args.jobs,
                                    samples=0)
    rows = []
    prefix = "%s_prf_dbm_" % args.corner
    for folder in sweep.run_folders(CONFIG, "phase", args.corner, "prf_dbm"):
        name = os.path.basename(folder)
        try:
            level = float(name[len(prefix):])
            readings = post_phase.readings(folder)
        except (ValueError, measure.MeasureError) as error:
            failures.append("%s: %s" % (name, error))
            continue
        rows.append([level] + [readings[column] for column in COLUMNS])
    found = {row[0] for row in rows}
    failures += ["%g dBm: no reading" % level for level in levels if level not in found]

    path = os.path.join(sweep.ROOT, "doc", "data", "phase_level_%s.csv" % args.corner)
    with open(path, "w") as handle:
        sweep.header(handle, "make level-sweep (tools/level_sweep.py): signoff sim %s phase at %s over prf_dbm, "
                     "both tones at each level, every figure read without the superposition gate"
                     % (CONFIG, args.corner), failures, judged)
        handle.write("prf_dbm," + ",".join(COLUMNS) + "\n")
        for row in sorted(rows):
            handle.write("%.1f," % row[0] + ",".join("%.4f" % value for value in row[1:]) + "\n")
    print("level_sweep: wrote %s" % os.path.relpath(path, sweep.ROOT))
    if failures:
        sys.exit("level_sweep: %d failures, listed in the record" % len(failures))


if __name__ == "__main__":
    main()
