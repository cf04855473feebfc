#!/usr/bin/env python3
"""Draws lna_bias from circuits/lna_bias.sp in the row scheme of rows.py."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rows  # noqa: E402

# Rows from the bottom: the bypass cap under the control and start-up row, the pfets with the
# headers and the mirror in two common-centroid sets, the nfets with the core pair and the
# output mirrors in one. The mirror sets end in dummies. A device that no pattern names falls
# to the "*" group.
PLACEMENT = [
    [["xpdp", "xpdn"], ["xsh", "xsp", "xsn", "xsoff", "xsi"], ["xcc", "xcn"],
     ["xhp1", "xhp2", "xhn", "xhs"], ["xrs", "xrr", "*"]],
    [{"centroid": ["xhead1", "xhead2", "xhead3"]}, {"centroid": ["xp1", "xp2", "xp3"], "dummies": True},
     ["xhead5", "xp4", "xqoff"], ["xhead4", "xrp"]],
    [{"centroid": ["xn1", "xn2", "xn3", "xn4"], "dummies": True}, ["xrn"]],
]

# The bias lines leave on the right, toward the array's bias pins
EXITS = {"vbp": "right", "vbq": "right", "vbf": "right", "pd": "left"}
WIDE = {"vbp": 1.0, "vbq": 1.0, "vbf": 1.0}

if __name__ == "__main__":
    rows.main(rows.Block("lna_bias", ["circuits/lna_bias.sp"], PLACEMENT, EXITS, WIDE))
