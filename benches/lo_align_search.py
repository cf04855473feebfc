#!/usr/bin/env python3
"""LO start alignment over a search of lo_run's phase: four elements on one lo_sync, each probe
restarted from the state that every probe shares before lo_run moves."""

import os
import re
import subprocess
import sys

import numpy as np

import measure
import post_lo_align as align
from post_lo_align_search import figures, probe_record

# Stimulus, as in the steps of lo_align.sp
F_LO = 800e6
T_BENCH = 0.5 / F_LO
T_PD = 1e-9
T_EDGE = 100e-12
T_ON = 5 * T_BENCH - T_EDGE

# A probe starts lo_run T_SEARCH plus its phase after time zero and runs a bench period past the
# first lo0 edges of the latest phase at ss_cold, or until all four first lo0 pulses are high
# together. Until lo_run moves every probe is the same circuit from the same start, so each one
# restarts from the opening run's state at T_RESTART, which lies between two bench-clock edges. The
# opening run keeps its record from T_OPENING, a whole number of sampling periods, for the post's clock checks.
T_SEARCH = 15e-9
T_RESTART = 14e-9
T_OPENING = 12.5e-9
T_PROBE = 13 * T_BENCH
ALIGNED = 0.95

# Phases in whole attoseconds, so that the bisection closes on whole numbers.
ATTOSECOND = 1e-18
RESOLUTION = 1
SAMPLING = int(round(2 * T_BENCH / ATTOSECOND))
BENCH = int(round(T_BENCH / ATTOSECOND))

SAVED = ["lo_run", "clk_p", "xsync.ck", "xsync.ckh", "lo_sync", "sync0", "sync1", "sync2", "sync3",
         "lo0_0", "lo0_1", "lo0_2", "lo0_3"]
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
CIRCUIT = os.path.join("benches", "lo_align_bench.inc")


# Raw file of the opening run

def read_raw(path):
    """Names and values of an ngspice binary raw file of real vectors, one row a time point."""
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise measure.MeasureError("cannot read %s (%s)" % (path, error.strerror))
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasureError("%s: no binary section" % path)
    lines = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[number + 1:] if len(entry.split()) >= 3]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise measure.MeasureError("%s: flags %r, expected real vectors" % (path, fields.get("Flags")))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasureError("%s: no readable variable or point count" % path)
    if len(names) != count or count < 2 or names[0] != "time":
        raise measure.MeasureError("%s: %d variable names under a count of %d" % (path, len(names), count))
    start = marker + len(b"Binary:\n")
    if points < 1 or len(data) - start != 8 * count * points:
        raise measure.MeasureError("%s: %d bytes of values for %d points of %d variables"
                                   % (path, len(data) - start, points, count))
    values = np.frombuffer(data, dtype="<f8", offset=start)
    if values.size != count * points:
        raise measure.MeasureError("%s: %d values for %d points of %d variables" % (path, values.size, points, count))
    values = values.reshape(points, count)
    if not np.isfinite(values).all():
        raise measure.MeasureError("%s: NaN or infinite value" % path)
    return names, values


def restart_state(names, row):
    """The node voltages of one time point as .ic lines, without the devices' inner nodes."""
    lines = []
    for name, value in zip(names[1:], row[1:]):
        if name.startswith("v(") and "#" not in name and not name.startswith("v(m."):
            lines.append(".ic %s=%.15g" % (name, value))
    if not lines:
        raise measure.MeasureError("the opening run saved no node voltage")
    return lines


# Runs

class Simulator:
    """The opening run and the probes of one corner, each a deck of its own in the run folder."""

    def __init__(self, folder, head, root, vdd):
        self.folder = folder
        self.vdd = vdd
        self.head = head
        self.root = root
        self.environment = dict(os.environ, ROOT=root, SPICE_USERINIT_DIR=folder)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(SPICEINIT) + "\n")
        self.state = None
        self.restart = None

    def run(self, name, body, control):
        path = os.path.join(self.folder, name + ".sp")
        lines = self.head + ['.include "%s"' % os.path.join(self.root, CIRCUIT)] + body
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"] + control
        lines += ["rusage time", ".endc", ".end"]
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        log = os.path.join(self.folder, name + ".log")
        with open(log, "w") as handle:
            status = subprocess.call(["ngspice", "-b", path], cwd=self.folder, stdout=handle,
                                     stderr=subprocess.STDOUT, env=self.environment)
        if status != 0:
            raise measure.MeasureError("ngspice failed with exit status %d, see %s" % (status, log))
        check_log(log)

    def opening(self):
        """pd release up to the probes' restart state, which is its last time point."""
        body = [".param flo=%.12g tclk=0" % F_LO,
                "vpd npd 0 pwl(0 0 %.12g 0 %.12g {vdd})" % (T_PD, T_PD + T_EDGE),
                "vrun nrun 0 {vdd}"]
        control = ["save all", "tran 20p %.12g %.12g 20p" % (T_RESTART, T_OPENING), "write opening.raw",
                   "wrdata lo_align_opening.dat " + " ".join(SAVED)]
        self.run("opening", body, control)
        names, values = read_raw(os.path.join(self.folder, "opening.raw"))
        self.restart = float(values[-1, 0])
        if abs(self.restart - T_RESTART) > 1e-15:
            raise measure.MeasureError("the opening run ends at %.9g s, not at %.9g s" % (self.restart, T_RESTART))
        self.state = restart_state(names, values[-1])
        os.remove(os.path.join(self.folder, "opening.raw"))
        return self.restart

    def probe_deck(self, name, phase, restart=None):
        """Body and control of one probe, restarted from the opening run's state, or run from time zero
        when restart is None. It stops once the four first lo0 pulses are all high, which they
        never are together when one element starts late."""
        if restart is None:
            start = T_SEARCH + phase * ATTOSECOND
            body = [".param flo=%.12g tclk=0" % F_LO, "vpd npd 0 pwl(0 0 %.12g 0 %.12g {vdd})" % (T_PD, T_PD + T_EDGE)]
        else:
            start = T_SEARCH + phase * ATTOSECOND - restart
            body = [".param flo=%.12g tclk=%.17g" % (F_LO, -restart), "vpd npd 0 {vdd}"]
        body += ["vrun nrun 0 pulse({vdd} 0 %.17g %.12g %.12g %.12g 1)" % (start, T_EDGE, T_EDGE, T_ON),
                 "bdetect lo0_all 0 v = min(min(v(lo0_0), v(lo0_1)), min(v(lo0_2), v(lo0_3)))"]
        if restart is not None:
            body += self.state
        control = ["save lo0_all " + " ".join(SAVED),
                   "stop when v(lo0_all) > %.6g" % (ALIGNED * self.vdd),
                   "tran 20p %.17g 0 20p" % (start + T_PROBE),
                   "wrdata %s %s" % (name, " ".join(SAVED))]
        return body, control

    def probe(self, count, phase):
        """One probe from the restart state, its record named after its count."""
        name = "lo_align_probe_%d" % count
        self.run("probe_%d" % count, *self.probe_deck(name, phase, self.restart))
        return probe_record(self.folder, count, self.restart)

    def fresh(self, phase):
        """The probe at phase run from time zero, against which the post checks the restart."""
        self.run("fresh", *self.probe_deck("lo_align_fresh", phase))


ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|could not find|unknown subckt|no such command", re.I)


def check_log(path):
    with open(path, errors="replace") as handle:
        for line in handle:
            if ERROR_LINE.search(line):
                raise measure.MeasureError("%s: %s" % (path, line.strip()))


# Search

def lo_sync_rise(record, level, phase):
    """The probe's first rising lo_sync after its lo_run starts."""
    start = T_SEARCH + phase * ATTOSECOND
    return align.first_edge(record, "lo_sync", level, start, start + T_PROBE)


def lo0_rises(record, level, phase):
    start = T_SEARCH + phase * ATTOSECOND
    return align.step_edges(record, align.LO_COLUMNS, level, start, start + T_PROBE, "divider")


def search(probe, level):
    """Phases and sides of every probe, in the order they ran, and the reference phase: a bisection
    of one sampling period on the capture edge of lo_sync, from phase zero, which sets the early
    side, to a sampling period later, down to one attosecond; then a reference probe a bench period
    on the early side of the boundary and, when the worst probe has moved the farthest element, a
    bisection between the two on that element until a probe splits the four or the interval closes."""
    records, order, sides = {}, [], {}

    def run(phase):
        if phase not in records:
            records[phase] = probe(len(order), phase)
            order.append(phase)
        return records[phase]

    def early(phase):
        if phase not in sides:
            sides[phase] = lo_sync_rise(run(phase), level, phase) < threshold
        return sides[phase]

    threshold = lo_sync_rise(run(0), level, 0) + T_BENCH
    sides[0] = True
    low, high = 0, SAMPLING
    while high - low > RESOLUTION:
        middle = (low + high) // 2
        low, high = (middle, high) if early(middle) else (low, middle)
    if high == SAMPLING and early(SAMPLING):
        raise measure.MeasureError("lo_sync leaves a sampling period after phase zero on the same capture edge, "
                                   "so the period holds no boundary")
    worst = low

    # The boundary lies inside the period, so the reference phase is above a bench period before zero.
    reference = worst - BENCH
    if not early(reference):
        raise measure.MeasureError("the reference probe a bench period before the boundary is on the late side")
    first, last = lo0_rises(records[reference], level, reference)[[0, -1]]

    if lo0_rises(records[worst], level, worst)[-1] - last > T_BENCH / 2:
        side = reference
        while worst - side > RESOLUTION:
            middle = (side + worst) // 2
            early(middle)
            edges = lo0_rises(records[middle], level, middle)
            if edges[-1] - last > T_BENCH / 2:
                if edges[0] - first < T_BENCH / 2:
                    break
                worst = middle
            else:
                side = middle
    return [(phase, sides[phase]) for phase in order], reference


# Figures

def write_params(folder, vdd, restart, probes, fresh):
    with open(os.path.join(folder, "lo_align_search.params"), "w") as handle:
        handle.write("vdd %.12g\nt_bench %.12g\nt_search %.12g\nt_probe %.12g\nt_restart %.17g\nt_opening %.12g\n"
                     % (vdd, T_BENCH, T_SEARCH, T_PROBE, restart, T_OPENING))
        handle.write("fresh_phase_as %d\n" % fresh)
        for count, (phase, early) in enumerate(probes):
            handle.write("probe_phase_as_%d %d\nprobe_early_%d %d\n" % (count, phase, count, int(early)))
        handle.write("n_probes %d\n" % len(probes))


# Bench

def simulate(folder, head, root):
    """Opening run, search and figures of one corner under the given model and netlist lines."""
    vdd = measure.parse_number(os.environ.get("SIGNOFF_VDD", ""), "SIGNOFF_VDD")
    simulator = Simulator(folder, head, root, vdd)
    restart = simulator.opening()
    probes = search(simulator.probe, vdd / 2)

    # The reference probe again from time zero, a clean capture on both sides of the comparison
    probes, reference = probes
    simulator.fresh(reference)
    write_params(folder, vdd, restart, probes, reference)
    return figures(folder)


def signoff_head():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.path.isfile(os.environ.get(name, ""))]
    if missing:
        raise measure.MeasureError("%s not set to a file" % ", ".join(missing))
    return ["Piquad LO start alignment, search of lo_run's phase",
            '.include "%s"' % os.environ["SIGNOFF_HEADER"], '.include "%s"' % os.environ["SIGNOFF_NETLIST"]]


if __name__ == "__main__":
    # As a command bench: simulate in the run folder; with a folder argument: the figures of a finished run.
    if len(sys.argv) > 1:
        sys.exit(measure.main(figures))
    sys.exit(measure.main(lambda folder: simulate(folder, signoff_head(), os.getcwd())))
