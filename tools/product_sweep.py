#!/usr/bin/env python3
"""Runs the mixer-node product bench at every corner and over the mismatch samples at tt, and records it."""

import argparse
import glob
import os
import subprocess
import sys

import sweep

CONFIG = "sweeps/product.toml"
BENCH = "mixer_product"
FIGURES = ("product_pct", "lna_product_pct", "follower_product_pct", "baseband_product_pct")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, help="cores for signoff sim (default: all)")
    parser.add_argument("--schematic", action="store_true", help="the schematic array in place of the drawn one")
    args = parser.parse_args()

    command = ["signoff", "sim", CONFIG, BENCH]
    if args.jobs:
        command += ["-j", str(args.jobs)]
    if args.schematic:
        command.append("--schematic")
    print(" ".join(command), flush=True)
    failures, judged = [], []
    process = subprocess.Popen(command, cwd=sweep.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in process.stdout:
        print(line, end="", flush=True)
        if line.startswith("row ") and " missed " in line:
            judged.append(line.strip())
    status = process.wait()

    runs = os.path.join(sweep.ROOT, "build", "signoff", "product.sim." + BENCH, "spec", BENCH)
    rows = []
    for folder in sorted(glob.glob(os.path.join(runs, "*"))):
        if not os.path.isdir(folder):
            continue
        result = subprocess.run([sys.executable, os.path.join(sweep.ROOT, "benches", "post_mixer_product.py"),
                                 folder], capture_output=True, text=True)
        name = os.path.basename(folder)
        if result.returncode != 0:
            failures.append("%s: %s" % (name, result.stderr.strip().replace("\n", " ")))
            continue
        try:
            figures = dict((key, float(value)) for key, value in
                           (line.split(" = ") for line in result.stdout.splitlines()))
            rows.append([name] + [figures[key] for key in FIGURES])
        except (KeyError, ValueError):
            failures.append("%s: unreadable figures %r" % (name, result.stdout))
    if not rows:
        failures.append("no run folder of %s under %s" % (BENCH, os.path.relpath(runs, sweep.ROOT)))
    if status != 0 and not judged:
        failures.append("signoff sim exited with status %d" % status)

    path = os.path.join(sweep.ROOT, "doc", "data", "mixer_product.csv")
    with open(path, "w") as handle:
        sweep.header(handle, "make product (tools/product_sweep.py): signoff sim %s %s%s, tones 590 and 585 MHz "
                     "at -30 dBm, LO 600 MHz, code 0x00" % (CONFIG, BENCH, " --schematic" if args.schematic else ""),
                     failures, judged)
        handle.write("run,%s\n" % ",".join(FIGURES))
        for row in rows:
            handle.write("%s,%s\n" % (row[0], ",".join("%.4f" % value for value in row[1:])))
    print("product_sweep: wrote %s" % os.path.relpath(path, sweep.ROOT))
    if failures:
        sys.exit("product_sweep: %d failures, listed in the record" % len(failures))


if __name__ == "__main__":
    main()
