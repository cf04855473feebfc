#!/usr/bin/env python3
"""Runs the phase bench at both ends of the LO band and records its superposition agreement and outer ring."""

import argparse
import csv
import glob
import os
import subprocess
import sys

import sweep

sys.path.insert(0, os.path.join(sweep.ROOT, "benches"))
import measure  # noqa: E402
import post_phase  # noqa: E402

CONFIG = "sweeps/phase_band.toml"
BENCH = "phase_band"
RECORD = "doc/data/phase_band.csv"
RUNS = "build/phase_band"

# LO periods in a segment and in its window, by LO frequency in MHz
# Both ends keep the sign-off's 80 ns segment, its 25 MHz tone offset and a 12.5 ns window (13.3 ns
# at 600 MHz), so 35.5 ns of settling are left after a 30 ns shift, against 34.7 ns at sign-off.
# The sign-off's 48 periods would leave 18 ns at 800 MHz, near the 14.7 ns at which the 60 ns bench
# read 3 degrees, and would make the run 1.5 times as long at 400 MHz.
SEGMENTS = {400: (32, 5), 800: (64, 10)}
SHIFTS_NS = (0, -10, -30)

PHASE_BAR_DEG = 0.2
GAIN_BAR_DB = 0.035

FIGURES = ("superposition_phase_deg", "superposition_gain_db", "rms_error_deg", "residue_deg", "s11_worst_db")
COLUMNS = ("f_lo_mhz", "corner", "shift_ns", "segment_periods", "window_periods") + FIGURES + ("status",)


def settings(f_lo_mhz):
    """Deck parameters of one end of the band: the match tone at the LO, segment and window in LO periods."""
    if f_lo_mhz not in SEGMENTS:
        raise SystemExit("phase_band: no segment is set for LO %g MHz (known: %s)"
                         % (f_lo_mhz, ", ".join("%d" % f for f in sorted(SEGMENTS))))
    segment, window = SEGMENTS[f_lo_mhz]
    f_lo = f_lo_mhz * 1e6
    return {"flo": f_lo, "fmatch": f_lo, "nseg": segment, "nwindow": window}


def simulate(f_lo_mhz, corners, jobs):
    """Starts every corner at one LO frequency into its own folder and returns the folder and the process."""
    out = os.path.join(RUNS, "lo%d" % f_lo_mhz)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corners), "-j", str(jobs), "--out", out]
    for name, value in settings(f_lo_mhz).items():
        command += ["--at", "%s=%.12g" % (name, value)]
    print(" ".join(command), flush=True)
    return os.path.join(sweep.ROOT, out), subprocess.Popen(command, cwd=sweep.ROOT)


def run_folder(out, corner):
    """The one run folder of a corner under a signoff sim output folder."""
    found = glob.glob(os.path.join(out, "spec", BENCH, "%s_flo_*" % corner))
    if len(found) != 1:
        raise measure.MeasureError("%s: expected one run folder of %s, found %d" % (out, corner, len(found)))
    return found[0]


def check_settings(folder, f_lo_mhz, segment, window):
    """Refuses a run whose record was made at other settings than the ones asked for."""
    params = measure.Params(os.path.join(folder, "phase.params"))
    f_lo = params.number("f_lo", positive=True)
    wanted = f_lo_mhz * 1e6
    checks = [("f_lo", f_lo, wanted), ("f_match", params.number("f_match"), wanted),
              ("LO periods of t_segment", params.number("t_segment") * f_lo, segment),
              ("LO periods of t_window", params.number("t_window") * f_lo, window)]
    for name, value, expected in checks:
        if abs(value - expected) > 1e-6 * abs(expected):
            raise measure.MeasureError("%s: %s is %.9g, not %.9g" % (params.path, name, value, expected))


def read_run(folder, f_lo_mhz, corner, segment, window, shifts_ns=SHIFTS_NS):
    """Rows of one run, one for each window shift; a run or shift that cannot be read is a failed row."""
    head = {"f_lo_mhz": f_lo_mhz, "corner": corner, "segment_periods": segment, "window_periods": window}
    try:
        check_settings(folder, f_lo_mhz, segment, window)
    except measure.MeasureError as error:
        return [dict(head, status="failed: %s" % error)]
    rows = []
    for shift in shifts_ns:
        row = dict(head, shift_ns=shift)
        try:
            row.update({name: value for name, value in post_phase.readings(folder, shift * 1e-9).items()
                        if name in FIGURES})
            missed = misses(row)
            row["status"] = "misses: " + "; ".join(missed) if missed else "meets"
        except measure.MeasureError as error:
            row["status"] = "failed: %s" % error
        rows.append(row)
    return rows


def misses(row):
    """The record's bar on one row, as the parts of it that the row misses."""
    found = []
    if not abs(row["superposition_phase_deg"]) <= PHASE_BAR_DEG:
        found.append("phase %.3f deg beyond %g" % (row["superposition_phase_deg"], PHASE_BAR_DEG))
    if not abs(row["superposition_gain_db"]) <= GAIN_BAR_DB:
        found.append("gain %.4f dB beyond %g" % (row["superposition_gain_db"], GAIN_BAR_DB))
    return found


def text(row, name):
    value = row.get(name, "")
    if isinstance(value, float) and name in FIGURES:
        return "%.4f" % value
    return str(value)


def write_record(path, rows, failures, command):
    with open(path, "w", newline="") as handle:
        sweep.header(handle, command, failures)
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([text(row, name) for name in COLUMNS])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--lo-mhz", default="400,800")
    parser.add_argument("--output", default=RECORD)
    parser.add_argument("--jobs", type=int, default=2, help="cores for each LO frequency's signoff sim, which run side by side")
    args = parser.parse_args()

    corners = args.corners.split(",")
    frequencies = [int(f) for f in args.lo_mhz.split(",")]
    for f_lo_mhz in frequencies:
        settings(f_lo_mhz)
    rows, failures = [], []
    started = [(f_lo_mhz,) + simulate(f_lo_mhz, corners, args.jobs) for f_lo_mhz in frequencies]
    for f_lo_mhz, out, process in started:
        segment, window = SEGMENTS[f_lo_mhz]
        status = process.wait()
        if status != 0:
            failures.append("signoff sim exited with status %d at LO %d MHz" % (status, f_lo_mhz))
        for corner in corners:
            try:
                folder = run_folder(out, corner)
            except measure.MeasureError as error:
                rows.append({"f_lo_mhz": f_lo_mhz, "corner": corner, "segment_periods": segment,
                             "window_periods": window, "status": "failed: %s" % error})
                continue
            rows += read_run(folder, f_lo_mhz, corner, segment, window)

    command = ("make phase-band (tools/phase_band.py): signoff sim %s %s at LO %s MHz and %s, match tone at the LO, "
               "both tones at -40 dBm, every window also %s ns earlier; bar %g deg and %g dB at every shift"
               % (CONFIG, BENCH, " and ".join("%d" % f for f in frequencies), ", ".join(corners),
                  " and ".join("%d" % -s for s in SHIFTS_NS if s), PHASE_BAR_DEG, GAIN_BAR_DB))
    write_record(os.path.join(sweep.ROOT, args.output), rows, failures, command)
    print("phase_band: wrote %s" % args.output)

    failed = [row for row in rows if row["status"].startswith("failed")]
    missed = [row for row in rows if row["status"].startswith("misses")]
    for row in failed + missed:
        shift = "" if row.get("shift_ns", "") == "" else " at %+d ns" % row["shift_ns"]
        print("phase_band: %s at LO %d MHz%s %s" % (row["corner"], row["f_lo_mhz"], shift, row["status"]))
    if failed or failures or missed:
        sys.exit("phase_band: %d runs or shifts failed and %d miss the bar of %g deg and %g dB"
                 % (len(failed) + len(failures), len(missed), PHASE_BAR_DEG, GAIN_BAR_DB))
    print("phase_band: every run meets %g deg and %g dB at every shift" % (PHASE_BAR_DEG, GAIN_BAR_DB))


if __name__ == "__main__":
    main()
