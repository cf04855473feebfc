#!/usr/bin/env python3
"""CPU time of every simulation in a sign-off run, from ngspice's own analysis-time lines, and the CI run's cost and packing."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import NUMBER  # noqa: E402

LINE = "Total analysis time (seconds) ="
PHASE = "phase"


class TimeError(Exception):
    pass


def analysis_seconds(path):
    """Sum of the analysis-time lines of one ngspice log, and how many there were."""
    total, count = 0.0, 0
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if LINE not in line:
                continue
            value = line.split("=", 1)[1].strip()
            if not NUMBER.match(value) or float(value) < 0:
                raise TimeError("%s:%d: unreadable analysis time %r" % (path, number, value))
            total += float(value)
            count += 1
    return total, count


def run_seconds(folder):
    """CPU seconds of one run folder: its deck's log, or every log of a command bench."""
    if os.path.exists(os.path.join(folder, "run.sp")):
        log = os.path.join(folder, "run.log")
        if not os.path.exists(log):
            raise TimeError("%s: deck run without run.log" % folder)
        seconds, count = analysis_seconds(log)
        if count == 0:
            raise TimeError("%s: no '%s' line; the deck must end its control block with 'rusage time'"
                            % (log, LINE))
        return seconds
    total, count = 0.0, 0
    for name in sorted(os.listdir(folder)):
        if name.endswith(".log"):
            seconds, found = analysis_seconds(os.path.join(folder, name))
            total += seconds
            count += found
    return total if count else None


def runs(root):
    """(stage, bench, run, folder) for the spec stage and every fault's reruns."""
    stages = [("spec", os.path.join(root, "spec"))]
    faults = os.path.join(root, "faults")
    if os.path.isdir(faults):
        stages += [("fault " + name, os.path.join(faults, name, "run", "spec")) for name in sorted(os.listdir(faults))]
    if not os.path.isdir(stages[0][1]):
        raise TimeError("%s: no spec stage" % root)
    for stage, folder in stages:
        if stage != "spec" and not os.path.isdir(folder):
            # A fault caught by a layout check reruns no bench
            yield stage, "none", "none", None
            continue
        for bench in sorted(os.listdir(folder)):
            bench_folder = os.path.join(folder, bench)
            if not os.path.isdir(bench_folder):
                continue
            for run in sorted(os.listdir(bench_folder)):
                run_folder = os.path.join(bench_folder, run)
                if os.path.isdir(run_folder):
                    yield stage, bench, run, run_folder


def table(root):
    rows = []
    for stage, bench, run, folder in runs(root):
        rows.append((stage, bench, run, run_seconds(folder) if folder else None))
    if not rows:
        raise TimeError("%s: no runs" % root)
    return rows


def figures(everything, wall_seconds, cores):
    """The cost and the packing of one CI run, from its tables, its wall time and its cores."""
    phase = other = 0.0
    phase_runs = 0
    for root, rows in everything:
        for stage, bench, run, seconds in rows:
            if bench != PHASE:
                other += seconds or 0.0
                continue
            if seconds is None:
                raise TimeError("%s: %s run %s %s has no analysis time" % (root, PHASE, stage, run))
            phase += seconds
            phase_runs += 1
    if phase_runs == 0:
        raise TimeError("no runs of the %s bench, so the cost has no reference" % PHASE)
    if phase <= 0:
        raise TimeError("the %s bench's runs add up to zero core-minutes" % PHASE)
    if other <= 0:
        raise TimeError("zero core-minutes outside the %s bench" % PHASE)
    if not 0 < wall_seconds < float("inf"):
        raise TimeError("wall time %r s is not a positive number" % wall_seconds)
    if cores < 1:
        raise TimeError("%d cores" % cores)

    # Packing is 1 when every core is busy from start to end
    busy = (phase + other) / cores
    return [
        ("phase_core_minutes", "%.1f" % (phase / 60)),
        ("other_core_minutes", "%.1f" % (other / 60)),
        ("cost", "%.3f" % (other / phase)),
        ("wall_seconds", "%.0f" % wall_seconds),
        ("cores", "%d" % cores),
        ("packing", "%.3f" % (wall_seconds / busy)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off run folders such as build/signoff/piquad")
    parser.add_argument("--wall-seconds", type=float,
                        help="the CI run's wall time; with --cores, prints its cost and packing")
    parser.add_argument("--cores", type=int, help="the machine's cores (nproc)")
    args = parser.parse_args(argv)
    if (args.wall_seconds is None) != (args.cores is None):
        parser.error("--wall-seconds and --cores go together")
    try:
        everything = [(root, table(root)) for root in args.folders]
    except (TimeError, OSError) as error:
        print("bench_times.py: %s" % error, file=sys.stderr)
        return 1

    print("| Configuration | Stage | Bench | Run | CPU minutes |")
    print("|---|---|---|---|---|")
    total = 0.0
    for root, rows in everything:
        for stage, bench, run, seconds in rows:
            if seconds is not None:
                shown = "%.1f" % (seconds / 60)
            else:
                shown = "no bench rerun" if bench == "none" else "no ngspice run"
            print("| %s | %s | %s | %s | %s |" % (os.path.basename(root.rstrip("/")), stage, bench, run, shown))
            total += seconds or 0.0
    print("\nngspice analysis time in all: %.0f core-minutes" % (total / 60))

    if args.wall_seconds is None:
        return 0
    try:
        lines = figures(everything, args.wall_seconds, args.cores)
    except TimeError as error:
        print("bench_times.py: %s" % error, file=sys.stderr)
        return 1
    print()
    for name, value in lines:
        print("%s = %s" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
