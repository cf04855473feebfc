#!/usr/bin/env python3
"""Runs the LO start alignment at ss_cold on the kit's discrete models and on mismatch samples of the sign-off models, and records it."""

import argparse
import glob
import os
import subprocess
import sys
import tomllib

import sweep
import clock_sweep

sys.path.insert(0, os.path.join(sweep.ROOT, "benches"))
import measure  # noqa: E402

CONFIG = "sweeps/lo_align.toml"
DECK = "benches/lo_align.sp"
BENCHES = {"discrete": "lo_align_discrete", "continuous": "lo_align"}
FIGURES = ("lo0_spread_ps", "sync_distance_ps", "worst_run_setup_ps")
FIELDS = ("models", "run") + FIGURES


def simulate():
    """Command bench: lo_align.sp on the discrete library at one corner, then its figures."""
    folder = measure.run_folder([sys.argv[0]])
    head = clock_sweep.discrete_head("Piquad LO start alignment, on the kit's discrete ngspice models")
    head.append('.include "%s"' % os.environ["SIGNOFF_NETLIST"])
    return clock_sweep.run_deck(folder, "lo_align_discrete", head, deck=DECK, post="post_lo_align.py")


def read_figures(models, name, text):
    """One record row from post_lo_align.py's output; a missing or garbled figure fails."""
    figures = {}
    for line in text.splitlines():
        key, separator, value = line.partition(" = ")
        if not separator:
            raise measure.MeasureError("%s: unreadable line %r" % (name, line))
        figures[key] = measure.parse_number(value, "%s of %s" % (key, name))
    missing = [key for key in FIGURES if key not in figures]
    if missing:
        raise measure.MeasureError("%s: no %s" % (name, ", ".join(missing)))
    return [models, name] + ["%.3f" % figures[key] for key in FIGURES]


def config_name(path):
    """The configuration's own name, which signoff sim puts in its run folders' path."""
    with open(path, "rb") as handle:
        name = tomllib.load(handle).get("name")
    if not name:
        raise measure.MeasureError("%s sets no name" % path)
    return name


def run_folders(bench, corner):
    """Run folders of one bench at one corner, the nominal run and its samples, in name order."""
    name = config_name(os.path.join(sweep.ROOT, CONFIG))
    runs = os.path.join(sweep.ROOT, "build", "signoff", "%s.sim.%s" % (name, bench), "spec", bench)
    return sorted(folder for folder in glob.glob(os.path.join(runs, corner + "*")) if os.path.isdir(folder))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", choices=["simulate"], help="run as the discrete-model command bench")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--samples", type=int, default=2, help="mismatch samples of the sign-off models (signoff sim takes 2 or more)")
    parser.add_argument("--models", default="discrete,continuous")
    parser.add_argument("--output", default="doc/data/lo_align_sweep.csv")
    args = parser.parse_args()
    if args.command:
        try:
            return simulate()
        except measure.MeasureError as error:
            print("lo_align_sweep: %s" % error, file=sys.stderr)
            return 1

    # Both benches at once, one core each: each run is one ngspice thread.
    commands = {"discrete": ["signoff", "sim", CONFIG, BENCHES["discrete"], "--corner", args.corner, "-j", "1"],
                "continuous": ["signoff", "sim", CONFIG, BENCHES["continuous"], "--corner", args.corner,
                               "--samples", str(args.samples), "-j", str(1 + args.samples)]}
    processes = {}
    for models in args.models.split(","):
        command = commands[models]
        print(" ".join(command), flush=True)
        log = os.path.join("build", "lo_align_sweep_%s.log" % models)
        os.makedirs(os.path.join(sweep.ROOT, "build"), exist_ok=True)
        with open(os.path.join(sweep.ROOT, log), "w") as output:
            processes[models] = (subprocess.Popen(command, cwd=sweep.ROOT, stdout=output, stderr=subprocess.STDOUT), log)

    rows, failures, judged = [], [], []
    for models, (process, log) in processes.items():
        status = process.wait()
        with open(os.path.join(sweep.ROOT, log)) as handle:
            lines = handle.read().splitlines()
        missed = [line.strip() for line in lines if line.startswith("row ") and " missed " in line]
        judged += missed
        folders = run_folders(BENCHES[models], args.corner)
        if not folders:
            failures.append("%s models: no run folder of %s at %s" % (models, BENCHES[models], args.corner))
        for folder in folders:
            name = os.path.basename(folder)
            result = subprocess.run([sys.executable, os.path.join(sweep.ROOT, "benches", "post_lo_align.py"), folder],
                                    capture_output=True, text=True)
            try:
                if result.returncode != 0:
                    raise measure.MeasureError("%s: %s" % (name, result.stderr.strip().replace("\n", " ")))
                rows.append(read_figures(models, name, result.stdout))
            except measure.MeasureError as error:
                failures.append("%s models: %s" % (models, error))
        if status != 0 and not missed:
            failures.append("%s models: signoff sim exited with status %d, see %s" % (models, status, log))

    with open(os.path.join(sweep.ROOT, args.output), "w") as handle:
        sweep.header(handle, "make lo-align-sweep (tools/lo_align_sweep.py): signoff sim %s lo_align_discrete and "
                     "lo_align --samples %d at %s, models %s; a run without figures is listed as failed"
                     % (CONFIG, args.samples, args.corner, args.models), failures, judged)
        handle.write("# discrete models: the section of %s for the corner's process with the corner's own r+c "
                     "files; continuous: the sign-off models, the nominal run and its mismatch samples\n"
                     % clock_sweep.LIBRARY)
        handle.write(",".join(FIELDS) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")
    print("lo_align_sweep: wrote %s" % args.output)
    if failures:
        print("lo_align_sweep: %d failures, listed in the record" % len(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
