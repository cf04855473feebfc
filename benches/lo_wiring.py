#!/usr/bin/env python3
"""LO-line wiring of the extracted slice array by counterpart, and its floating nets."""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import netlist  # noqa: E402
import wiring  # noqa: E402

CELL = "slice_array"
ELEMENT = os.path.join(ROOT, "circuits", "element.sp")
LO_LINES = ("lo0", "lo1", "lo2", "lo3")
BIAS = ("pd", "vbp", "vbq", "vbf")
GROUPS = tuple("grp%d_%d" % (group, phase) for group in (1, 2, 4, 8) for phase in range(4))


def element_feeds(path=ELEMENT):
    """The element's capacitance on each LO line between clock_gen's outputs and the array's LO pins
    (fF): the capacitors of subcircuit element from a line to vss."""
    with open(path) as handle:
        lines = netlist.logical_lines(handle.read(), path)
    feeds, inside = {}, False
    for number, line in lines:
        words = line.split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == "element"
        elif words[0] == ".ends":
            inside = False
        elif inside and re.match(r"c\w*$", words[0]):
            if len(words) != 4:
                raise wiring.WiringError("%s:%d: capacitor line not read: %s" % (path, number, line))
            ends = {words[1], words[2]}
            for lo in LO_LINES:
                if ends == {lo, "vss"}:
                    feeds[lo] = feeds.get(lo, 0.0) + netlist.number(words[3], "%s:%d" % (path, number)) * 1e15
    missing = [lo for lo in LO_LINES if lo not in feeds]
    if missing:
        raise wiring.WiringError("%s: subcircuit element holds no feed capacitor on %s" % (path, ", ".join(missing)))
    return feeds


def figures(path, feeds):
    """Printed figures: each line's own, then the worst of the four for the rows. feeds are the
    element's capacitors between clock_gen and the array, which the line budget counts."""
    report, floating = wiring.lo_lines(path, CELL, LO_LINES, BIAS, GROUPS)
    with_feed = {line: report[line]["total"] + feeds[line] for line in LO_LINES}
    out = []
    for line in LO_LINES:
        entry = report[line]
        out += [("%s_wire_ff" % line, entry["total"]), ("%s_line_ff" % line, with_feed[line]),
                ("%s_supplies_ff" % line, entry["supplies"]),
                ("%s_lo_ff" % line, entry["lo"]), ("%s_groups_ff" % line, entry["groups"]),
                ("%s_slice_ff" % line, entry["slice"])]
    worst = {key: max(report[line][key] for line in LO_LINES) for key in ("total", "rf_in", "bias", "groups", "slice")}
    totals = [report[line]["total"] for line in LO_LINES]
    out += [("lo_wire_ff", worst["total"]), ("lo_line_ff", max(with_feed.values())),
            ("lo_wire_spread_ff", max(totals) - min(totals)),
            ("lo_rf_in_ff", worst["rf_in"]), ("lo_bias_ff", worst["bias"]),
            ("lo_groups_ff", worst["groups"]), ("lo_slice_ff", worst["slice"]),
            ("lo_slice_one_ff", max(report[line]["slice_one"][0] for line in LO_LINES)),
            ("floating_nets", float(len(floating)))]
    return out, floating


def main():
    path = os.environ.get("SIGNOFF_NETLIST", sys.argv[1] if len(sys.argv) > 1 else "")
    if not path:
        sys.exit("lo_wiring.py: no netlist (SIGNOFF_NETLIST or an argument)")
    try:
        out, floating = figures(path, element_feeds())
    except (OSError, wiring.WiringError, netlist.NetlistError) as error:
        sys.exit("lo_wiring.py: %s" % error)
    for name in floating:
        print("floating net %s" % name)
    for name, value in out:
        print("%s = %.4f" % (name, value))


if __name__ == "__main__":
    main()
