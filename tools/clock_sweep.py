#!/usr/bin/env python3
"""Sweeps clock_gen over LO frequency at each corner on both of the kit's model sets, and records how far it divides."""

import argparse
import os
import re
import subprocess
import sys

import sweep

sys.path.insert(0, os.path.join(sweep.ROOT, "benches"))
import measure  # noqa: E402
from model_bench import check_log, run as run_logged  # noqa: E402
from post_lo_sweep import PHASES  # noqa: E402

CONFIG = "sweeps/clock_sweep.toml"
BENCHES = {"continuous": "clock_sweep", "discrete": "clock_sweep_discrete"}
DECK = "benches/clock_sweep.sp"
LIBRARY = "sky130A/libs.tech/ngspice/sky130.lib.spice"
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
RECORD_MHZ = 800
FIELDS = (["models", "corner", "divides_to_mhz", "first_failure_mhz", "nonoverlap_min_ps", "nonoverlap_800_ps"]
          + ["width_%s_800_ps" % name for name in PHASES] + ["peak_%s_800_v" % name for name in PHASES]
          + ["floor_%s_800_v" % name for name in PHASES] + ["rail_gap_800_mv"])


# Discrete models

def library_section(text, section):
    """Lines of one .lib section of the kit's ngspice library, without its .lib and .endl lines."""
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if line.split()[:2] == [".lib", section]]
    stop = [i for i, line in enumerate(lines) if line.split()[:2] == [".endl", section]]
    if len(start) != 1 or len(stop) != 1 or stop[0] < start[0]:
        raise measure.MeasureError("the library has no single section %s" % section)
    return lines[start[0] + 1:stop[0]]


def rescap_corner(header):
    """Resistor and capacitor corners that signoff's header includes, as in res_high__cap_high."""
    found = set(re.findall(r"rescap/(res_\w+?__cap_[a-z]+)\.spice", header))
    if len(found) != 1:
        raise measure.MeasureError("the header names %d resistor and capacitor corners, not one: %s"
                                   % (len(found), ", ".join(sorted(found)) or "none"))
    return found.pop()


def discrete_models(library_path, process, rescap):
    """Model lines for one corner from the discrete library.

    Its ss and ff sections always take typical resistors and capacitors, so any other corner is
    written out as the section's own lines with its r+c includes swapped."""
    with open(library_path) as handle:
        text = handle.read()
    if rescap == "res_typical__cap_typical":
        return ['.lib "%s" %s' % (library_path, process)]
    folder = os.path.dirname(library_path)
    lines = []
    swapped = 0
    for line in library_section(text, process):
        if "r+c/res_typical__cap_typical" in line:
            line = line.replace("res_typical__cap_typical", rescap)
            swapped += 1
        match = re.match(r'^\.include\s+"([^"]+)"', line)
        if match:
            line = '.include "%s"' % os.path.join(folder, match.group(1))
        lines.append(line)
    if swapped != 2:
        raise measure.MeasureError("section %s of %s has %d typical r+c includes, not 2"
                                   % (process, library_path, swapped))
    return lines


def discrete_head(title, extra=()):
    """Title, model lines of the kit's discrete library and the corner's temperature and supply, for a
    command bench that signoff runs at one corner."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") + tuple(extra)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError("%s not set" % ", ".join(missing))
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        rescap = rescap_corner(handle.read())
    library = os.path.join(os.environ["PDK_ROOT"], LIBRARY)
    models = discrete_models(library, os.environ["SIGNOFF_PROCESS"], rescap)
    return ([title, "* %s, %s" % (os.environ["SIGNOFF_PROCESS"], rescap)] + models
            + [".temp %s" % os.environ["SIGNOFF_TEMP"], ".param vdd=%s" % os.environ["SIGNOFF_VDD"]])


def simulate():
    """Command bench: clock_sweep.sp on the discrete library at one corner and LO, then its figures."""
    folder = measure.run_folder([sys.argv[0]])
    head = discrete_head("Piquad LO generator alone at one LO frequency, on the kit's discrete ngspice models",
                         ["SIGNOFF_FLO"])
    head += [".param flo=%s" % os.environ["SIGNOFF_FLO"], '.include "%s"' % os.environ["SIGNOFF_NETLIST"]]
    return run_deck(folder, "clock_discrete", head)


def run_deck(folder, name, head, deck=DECK, post="post_clock.py"):
    """A bench deck's body under the given head lines, run in folder as NAME.sp, then its figures."""
    with open(os.path.join(sweep.ROOT, deck)) as handle:
        body = handle.read().splitlines()[1:]
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write("\n".join(head + body) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")

    log = os.path.join(folder, name + ".log")
    run_logged(["ngspice", "-b", path], log, folder, dict(os.environ, ROOT=sweep.ROOT, SPICE_USERINIT_DIR=folder))
    check_log(log)
    return subprocess.call([sys.executable, os.path.join(sweep.ROOT, "benches", post), folder])


# Wiring margin

WIRING_LINE = re.compile(r"^(cw\S*\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)


def scale_wiring(text, factor):
    """The extracted netlist with each of its wiring capacitors (Cw...) scaled by factor, and their count."""
    if not factor > 0:
        raise measure.MeasureError("wiring factor %r is not positive" % factor)
    lines, count = [], 0
    for line in text.splitlines():
        if line[:2].lower() == "cw":
            match = WIRING_LINE.match(line)
            if not match:
                raise measure.MeasureError("unreadable wiring capacitor: %r" % line)
            value = measure.parse_number(match.group(2), "wiring capacitor %s" % line.split()[0])
            line = "%s%.6e%s" % (match.group(1), value * factor, match.group(3))
            count += 1
        lines.append(line)
    if count == 0:
        raise measure.MeasureError("the netlist holds no wiring capacitor (Cw...)")
    return "\n".join(lines) + "\n", count


def simulate_wiring():
    """Command bench: clock_sweep.sp at LO 800 MHz on the sign-off models, with the extraction's
    wiring scaled by SIGNOFF_WIRING, then its figures."""
    folder = measure.run_folder([sys.argv[0]])
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_WIRING")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError("%s not set" % ", ".join(missing))
    factor = measure.parse_number(os.environ["SIGNOFF_WIRING"], "SIGNOFF_WIRING")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        scaled, count = scale_wiring(handle.read(), factor)
    netlist = os.path.join(folder, "cells_scaled.spice")
    with open(netlist, "w") as handle:
        handle.write(scaled)

    head = ["Piquad LO generator alone at LO %d MHz, its %d wiring capacitors scaled by %g" % (RECORD_MHZ, count, factor),
            '.include "%s"' % os.environ["SIGNOFF_HEADER"], ".param flo=%g" % (RECORD_MHZ * 1e6),
            '.include "%s"' % netlist]
    return run_deck(folder, "clock_wiring", head)


# Records

def divides_to(frequencies, results):
    """Highest LO below the first one without figures, and that first one (None when every LO gave figures)."""
    found = {round(r["flo"] * 1e-6) for r in results}
    highest, first_failure = None, None
    for mhz in sorted(round(f * 1e-6) for f in frequencies):
        if mhz not in found:
            first_failure = mhz
            break
        highest = mhz
    return highest, first_failure


def record_row(models, corner, frequencies, results):
    highest, first_failure = divides_to(frequencies, results)
    limit = first_failure if first_failure is not None else float("inf")
    divided = [r for r in results if round(r["flo"] * 1e-6) < limit]
    at = [r for r in results if round(r["flo"] * 1e-6) == RECORD_MHZ]
    row = {"models": models, "corner": corner, "divides_to_mhz": highest, "first_failure_mhz": first_failure,
           "nonoverlap_min_ps": min(r["nonoverlap_ps"] for r in divided) if divided else None}
    for field in FIELDS[5:]:
        row[field] = at[0][field] if at else None
    return row


def format_row(row):
    cells = []
    for field in FIELDS:
        value = row[field]
        if value is None:
            cells.append("")
        elif isinstance(value, str):
            cells.append(value)
        elif field.endswith("_mhz"):
            cells.append("%.0f" % value)
        elif field.endswith("_v"):
            cells.append("%.3f" % value)
        else:
            cells.append("%.1f" % value)
    return ",".join(cells)


WIRING_FIELDS = ["corner", "wiring", "nonoverlap_ps", "iq_error_deg", "rail_gap_mv"]


def wiring_rows(corner, factors, results):
    """One row a factor, in the given order, with empty figures where the run gave none."""
    found = {round(r["wiring"], 6): r for r in results}
    rows = []
    for factor in factors:
        result = found.get(round(factor, 6), {})
        rows.append([corner, "%g" % factor] + ["%.3f" % result[field] if field in result else ""
                                               for field in WIRING_FIELDS[2:]])
    return rows


def record_wiring(args):
    factors = [float(f) for f in args.wiring.split(",")]
    rows, failures, judged = [], [], []
    for corner in args.corners.split(","):
        results, failed, missed = sweep.run(CONFIG, "clock_wiring", corner, "wiring", factors, "post_clock.py",
                                            args.jobs)
        rows += wiring_rows(corner, factors, results)
        failures += failed
        judged += missed
    output = args.output or "doc/data/clock_wiring.csv"
    with open(os.path.join(sweep.ROOT, output), "w") as handle:
        sweep.header(handle, "make clock-wiring (tools/clock_sweep.py --wiring %s): signoff sim %s clock_wiring, "
                     "LO %d MHz, every wiring capacitor of the extracted clock_gen scaled by the factor; a run that "
                     "does not divide is listed as failed" % (args.wiring, CONFIG, RECORD_MHZ), failures, judged)
        handle.write(",".join(WIRING_FIELDS) + "\n")
        for row in rows:
            handle.write(",".join(row) + "\n")
    print("clock_sweep: wrote %s" % output)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", nargs="?", choices=["simulate", "wiring"],
                        help="run as the discrete-model command bench, or as the scaled-wiring one")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--models", default="continuous,discrete")
    # 50 MHz steps, and 960 MHz, the LO generator's margin above the band at ss_cold
    parser.add_argument("--lo-mhz", default=",".join(str(f) for f in sorted(list(range(400, 1201, 50)) + [960])))
    parser.add_argument("--schematic", action="store_true", help="the schematic clock_gen, before it is drawn")
    parser.add_argument("--output", help="record (default: doc/data/clock_sweep.csv, or doc/data/clock_wiring.csv "
                        "with --wiring)")
    parser.add_argument("--jobs", type=int, help="cores for signoff sim (default: all)")
    parser.add_argument("--wiring", help="wiring factors, for the record of LO 800 MHz with the extraction's "
                        "wiring capacitors scaled (doc/data/clock_wiring.csv)")
    args = parser.parse_args()
    if args.command:
        try:
            return simulate() if args.command == "simulate" else simulate_wiring()
        except measure.MeasureError as error:
            print("clock_sweep: %s" % error, file=sys.stderr)
            return 1

    if args.wiring:
        return record_wiring(args)

    frequencies = [float(f) * 1e6 for f in args.lo_mhz.split(",")]
    options = ["--schematic"] if args.schematic else []
    rows, failures, judged = [], [], []
    for models in args.models.split(","):
        for corner in args.corners.split(","):
            results, failed, missed = sweep.run(CONFIG, BENCHES[models], corner, "flo", frequencies, "post_clock.py",
                                                args.jobs, options=options)
            rows.append(record_row(models, corner, frequencies, results))
            failures += ["%s models: %s" % (models, text) for text in failed]
            judged += missed

    output = args.output or "doc/data/clock_sweep.csv"
    with open(os.path.join(sweep.ROOT, output), "w") as handle:
        sweep.header(handle, "make clock-sweep (tools/clock_sweep.py): signoff sim %s clock_sweep and "
                     "clock_sweep_discrete%s, LO %s MHz; a run that does not divide is listed as failed"
                     % (CONFIG, " --schematic" if args.schematic else "", args.lo_mhz), failures, judged)
        handle.write("# discrete models: the tt, ss and ff sections of %s, whose ss and ff take typical resistors "
                     "and capacitors, so ss_cold and ff_hot get the section's lines with the r+c files of the "
                     "corner's own (res_high__cap_high, res_low__cap_low)\n" % LIBRARY)
        handle.write(",".join(FIELDS) + "\n")
        for row in rows:
            handle.write(format_row(row) + "\n")
    print("clock_sweep: wrote %s" % output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
