#!/usr/bin/env python3
"""Runs the LO start alignment at ss_cold on the kit's discrete models and on mismatch samples of the sign-off models, and records it."""

import argparse
import glob
import os
import subprocess
import sys

import sweep
import clock_sweep

sys.path.insert(0, os.path.join(sweep.ROOT, "benches"))
import lo_align_search  # noqa: E402
import measure  # noqa: E402

CONFIG = "sweeps/lo_align.toml"
DECK = "benches/lo_align.sp"
# The steps and the search of each run, with the post script that reads its folder
BENCHES = {"discrete": (("lo_align_discrete", "post_lo_align.py"), ("lo_align_search_discrete", "post_lo_align_search.py")),
           "continuous": (("lo_align", "post_lo_align.py"), ("lo_align_search", "post_lo_align_search.py"))}
FIGURES = ("lo0_spread_ps", "sync_distance_ps", "worst_run_setup_ps")
FIELDS = ("models", "run") + FIGURES


def discrete_head():
    head = clock_sweep.discrete_head("Piquad LO start alignment, on the kit's discrete ngspice models")
    return head + ['.include "%s"' % os.environ["SIGNOFF_NETLIST"]]


def simulate():
    """Command bench: the steps of lo_align.sp on the discrete library at one corner, then their figures."""
    folder = measure.run_folder([sys.argv[0]])
    return clock_sweep.run_deck(folder, "lo_align_discrete", discrete_head(), deck=DECK, post="post_lo_align.py")


def simulate_search():
    """Command bench: the search of lo_align_search.py on the discrete library at one corner."""
    folder = measure.run_folder([sys.argv[0]])
    for key, value in lo_align_search.simulate(folder, discrete_head(), sweep.ROOT):
        print("%s = %.6g" % (key, value))
    return 0


def combined(models, name, steps, search):
    """One record row from the figures of the steps and of the search of one run."""
    return [models, name, "%.3f" % max(steps["lo0_spread_ps"], search["lo0_spread_ps"]),
            "%.3f" % max(steps["sync_distance_ps"], search["sync_distance_ps"]), "%.3f" % search["worst_run_setup_ps"]]


def read_figures(name, text, wanted):
    """The figures of a post script's output; a missing or garbled figure fails."""
    figures = {}
    for line in text.splitlines():
        key, separator, value = line.partition(" = ")
        if not separator:
            raise measure.MeasureError("%s: unreadable line %r" % (name, line))
        figures[key] = measure.parse_number(value, "%s of %s" % (key, name))
    missing = [key for key in wanted if key not in figures]
    if missing:
        raise measure.MeasureError("%s: no %s" % (name, ", ".join(missing)))
    return figures


def run_folders(out, bench, corner):
    """Run folders of one bench at one corner, the nominal run and its samples, in name order."""
    runs = os.path.join(out, "spec", bench)
    return sorted(folder for folder in glob.glob(os.path.join(runs, corner + "*")) if os.path.isdir(folder))


def post_figures(bench, post, folder, wanted):
    """A finished run's figures from its post script; one that fails or leaves a figure out fails."""
    name = "%s %s" % (bench, os.path.basename(folder))
    result = subprocess.run([sys.executable, os.path.join(sweep.ROOT, "benches", post), folder],
                            capture_output=True, text=True)
    if result.returncode != 0:
        reason = result.stderr.strip().replace("\n", " ")
        # A command bench that stopped before its figures says why in its own log.
        log = os.path.join(folder, "command.log")
        if os.path.exists(log):
            with open(log, errors="replace") as handle:
                said = [line.strip() for line in handle if line.strip()]
            if said:
                reason += "; the bench's log ends: %s" % said[-1]
        raise measure.MeasureError("%s: %s" % (name, reason))
    return read_figures(name, result.stdout, wanted)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", choices=["simulate", "simulate-search"],
                        help="run as a discrete-model command bench")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--target", default="make lo-align-sweep", help="the make target named in the record")
    parser.add_argument("--runs", default=os.path.join("build", "lo_align_sweep"), help="folder of the run folders")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--samples", type=int, default=2, help="mismatch samples of the sign-off models (signoff sim takes 2 or more)")
    parser.add_argument("--models", default="discrete,continuous")
    parser.add_argument("--output", default="doc/data/lo_align_sweep.csv")
    args = parser.parse_args()
    if args.command:
        try:
            return simulate() if args.command == "simulate" else simulate_search()
        except measure.MeasureError as error:
            print("lo_align_sweep: %s" % error, file=sys.stderr)
            return 1

    # Every run at once, one core each: each run is one ngspice thread.
    counts = {"discrete": 1, "continuous": 1 + args.samples}
    processes = {}
    for models in args.models.split(","):
        out = os.path.join(sweep.ROOT, args.runs, models)
        command = (["signoff", "sim", args.config] + [bench for bench, _ in BENCHES[models]]
                   + ["--corner", args.corner, "-j", str(2 * counts[models]), "--out", out])
        if models == "continuous":
            command[-4:-4] = ["--samples", str(args.samples)]
        print(" ".join(command), flush=True)
        log = os.path.join(args.runs, models + ".log")
        os.makedirs(os.path.dirname(out), exist_ok=True)
        with open(os.path.join(sweep.ROOT, log), "w") as output:
            processes[models] = (subprocess.Popen(command, cwd=sweep.ROOT, stdout=output, stderr=subprocess.STDOUT),
                                 log, out)

    rows, failures, judged = [], [], []
    for models, (process, log, out) in processes.items():
        status = process.wait()
        with open(os.path.join(sweep.ROOT, log)) as handle:
            lines = handle.read().splitlines()
        missed = [line.strip() for line in lines if line.startswith("row ") and " missed " in line]
        judged += missed
        (steps_bench, steps_post), (search_bench, search_post) = BENCHES[models]
        folders = {bench: {os.path.basename(folder): folder for folder in run_folders(out, bench, args.corner)}
                   for bench in (steps_bench, search_bench)}
        names = sorted(set(folders[steps_bench]) | set(folders[search_bench]))
        if not names:
            failures.append("%s models: no run folder at %s" % (models, args.corner))
        for name in names:
            found = {}
            for bench, post, wanted in ((steps_bench, steps_post, FIGURES[:2]), (search_bench, search_post, FIGURES)):
                try:
                    if name not in folders[bench]:
                        raise measure.MeasureError("%s %s: no run folder" % (bench, name))
                    found[bench] = post_figures(bench, post, folders[bench][name], wanted)
                except measure.MeasureError as error:
                    failures.append("%s models: %s" % (models, error))
            if len(found) == 2:
                rows.append(combined(models, name, found[steps_bench], found[search_bench]))
        if status != 0 and not missed:
            failures.append("%s models: signoff sim exited with status %d, see %s" % (models, status, log))

    with open(os.path.join(sweep.ROOT, args.output), "w") as handle:
        sweep.header(handle, "%s (tools/lo_align_sweep.py): signoff sim %s, the steps and the search "
                     "of lo_align on the discrete models and lo_align --samples %d, at %s, models %s; the spread and the "
                     "distance are the larger of the steps' and the search's, and lo_run's setup is the search's; a run "
                     "without figures is listed as failed"
                     % (args.target, args.config, args.samples, args.corner, args.models), failures, judged)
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
