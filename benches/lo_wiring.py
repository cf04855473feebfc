#!/usr/bin/env python3
"""LO-line wiring of the extracted slice array by counterpart, and its floating nets."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import wiring  # noqa: E402

CELL = "slice_array"
LO_LINES = ("lo0", "lo1", "lo2", "lo3")
BIAS = ("pd", "vbp", "vbq", "vbf")
GROUPS = tuple("grp%d_%d" % (group, phase) for group in (1, 2, 4, 8) for phase in range(4))


def figures(path):
    """Printed figures: each line's own, then the worst of the four for the rows."""
    report, floating = wiring.lo_lines(path, CELL, LO_LINES, BIAS, GROUPS)
    out = []
    for line in LO_LINES:
        entry = report[line]
        out += [("%s_wire_ff" % line, entry["total"]), ("%s_supplies_ff" % line, entry["supplies"]),
                ("%s_lo_ff" % line, entry["lo"]), ("%s_groups_ff" % line, entry["groups"]),
                ("%s_slice_ff" % line, entry["slice"])]
    worst = {key: max(report[line][key] for line in LO_LINES) for key in ("total", "rf_in", "bias", "groups", "slice")}
    totals = [report[line]["total"] for line in LO_LINES]
    out += [("lo_wire_ff", worst["total"]), ("lo_wire_spread_ff", max(totals) - min(totals)),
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
        out, floating = figures(path)
    except (OSError, wiring.WiringError) as error:
        sys.exit("lo_wiring.py: %s" % error)
    for name in floating:
        print("floating net %s" % name)
    for name, value in out:
        print("%s = %.4f" % (name, value))


if __name__ == "__main__":
    main()
