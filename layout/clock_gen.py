#!/usr/bin/env python3
"""Draws clock_gen from circuits/clock_gen.sp in the row scheme of rows.py. With --wiring it
prints the extracted wiring capacitance of the fast nets instead."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402
import wiring  # noqa: E402

# Rows from the bottom, the receivers over the coupling caps and each phase's NAND and driver
# along the top edge under its own output. A device that no pattern names more closely falls to
# the "*" group.
PLACEMENT = [
    [["xppdb", "xnpdb"],
     ["xrp", "xphp", "xphp2", "xpap", "xnap", "xnfp", "xpoffp", "xnbalp", "xpbp", "xnbp", "xpbpf", "xnbpf", "xpbalbp", "xpbalbpf"],
     ["xrn", "xphn", "xphn2", "xpan", "xnan", "xnfn", "xnoffn", "xpbaln", "xpbn", "xnbn", "xpbnf", "xnbnf", "xpoffbn", "xpoffbnf"]],
    [["x?en1*", "x?enb1*"], ["x?en2*", "x?enb2*"], ["x?ck", "x?ck?", "x?vck"], ["x?ckb*", "x?hb*", "x?hold"], ["x?sync*"]],
    [["x?ckd?", "x?ckbd?", "xcapture.xmaster.*"], ["xcapture.xslave.*"], ["xrelease.*"]],
    [["xenable.xmaster.*"], ["xenable.xslave.*"], ["x?rstd", "x?en3*", "*"]],
    [["xdivi.*"], ["xdivq.*"]],
    [["xphase%d.x?nor*" % k] for k in range(4)],
    [["xphase%d.*" % k] for k in range(4)],
]

# The LO outputs leave on the top edge, the inputs on the left
EXITS = {"lo0": "top", "lo1": "top", "lo2": "top", "lo3": "top", "pd": "left", "lo_sync": "left"}
WIDE = {"lo0": 1.0, "lo1": 1.0, "lo2": 1.0, "lo3": 1.0}

# Nets that switch at the clock or LO rate, with the wiring each may carry (fF)
FAST = [
    ("receivers and flop clocks", 10, ["gp", "gn", "ap", "an", "hp", "hn", "hp2", "hn2", "fp", "fn", "bp", "bn", "bpf", "bnf", "ck", "ckb"]),
    ("divider clocks", 10, ["en1", "enb1", "en2", "enb2", "en1m", "enb1m", "en2m", "enb2m"]),
    ("divider", 10, ["i", "ib", "q", "qb", "xdiv?_*"]),
    ("NOR and NAND nodes", 10, ["xphase?_nor", "xphase?_norm", "xphase?_nandm"]),
    ("driver inputs", 15, ["xphase?_drive"]),
    ("LO outputs", 15, ["lo0", "lo1", "lo2", "lo3"]),
]
EXTRACTED = os.path.join(rows.ROOT, "build", "extracted", "clock_gen.spice")

if __name__ == "__main__" and sys.argv[1:] == ["--wiring"]:
    try:
        over = wiring.table(EXTRACTED, FAST)
    except (OSError, wiring.WiringError) as error:
        sys.exit("clock_gen.py: %s (run signoff extract signoff/clock_gen.toml clock_gen)" % error)
    print("  %d nets over their figure" % len(over))
elif __name__ == "__main__":
    rows.main(rows.Block("clock_gen", ["circuits/clock_gen.sp"], PLACEMENT, EXITS, WIDE, finger=14.0, packed=True,
                         fingers=6.5, track=(0.28, 0.52), over_ring=True))
