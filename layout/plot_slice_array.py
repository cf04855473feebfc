#!/usr/bin/env python3
"""Generates doc/slice_array.png from build/gds/slice_array.gds with the kit's layer colours."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_layout import ROOT, label_positions, render  # noqa: E402

import klayout.db as db  # noqa: E402

GDS = os.path.join(ROOT, "build", "gds", "slice_array.gds")
PNG = os.path.join(ROOT, "doc", "slice_array.png")
TEXT = 9.0
GROUPS = [8, 4, 8, 2, 8, 4, 8, 1, 8, 4, 8, 2, 8, 4, 8]


def lo_band(layout, top):
    """Middle height of the metal4 lines that run along the array, the LO lines and shields."""
    index = layout.find_layer(71, 20)
    lines = [b for b in (p.bbox().to_dtype(layout.dbu) for p in db.Region(top.begin_shapes_rec(index)).merged().each())
             if b.width() > 0.7 * top.dbbox().width()]
    if not lines:
        sys.exit("plot_slice_array.py: no metal4 LO line in %s" % GDS)
    return sum(b.center().y for b in lines) / len(lines)


def annotate(layout, top, notes):
    """Group numbers under the columns, a name for every band of ports on the left, marks
    where the middle-fed lines and the LO feeds have their pins, and a 100 um scale bar."""
    box = top.dbbox()
    ports = label_positions(layout, top)
    missing = {"rf_in", "lo0", "lo3", "grp1_0", "grp8_3", "vdd", "vss", "pd", "vbp", "vbf"} - set(ports)
    if missing:
        sys.exit("plot_slice_array.py: no label for %s in %s" % (", ".join(sorted(missing)), GDS))

    pitch = box.width() / (len(GROUPS) + 2)
    for position, group in enumerate(["dummy"] + GROUPS + ["dummy"]):
        notes.text(str(group), (position + 0.5) * pitch, box.bottom - 8)

    left = box.left - 4
    bands = [("vdd, vss", (ports["vdd"][1] + ports["vss"][1]) / 2), ("pd, vbp", (ports["pd"][1] + ports["vbp"][1]) / 2),
             ("vbf", ports["vbf"][1]), ("lo0-3", lo_band(layout, top)),
             ("grp*", (ports["grp1_0"][1] + ports["grp8_3"][1]) / 2), ("rf_in", ports["rf_in"][1])]
    for name, y in bands:
        notes.text(name, left, y, db.HAlign.HAlignRight)

    middle = ports["rf_in"][0]
    notes.box(middle - 0.75, box.top + 2, middle + 0.75, box.top + 8)
    notes.text("pins of rf_in and grp", middle - 4, box.top + 13, db.HAlign.HAlignRight)
    feeds = [ports[name][0] for name in ("lo0", "lo1", "lo2", "lo3")]
    for x in feeds:
        notes.box(x - 0.75, box.top + 2, x + 0.75, box.top + 8)
    notes.text("lo pins", sum(feeds) / len(feeds) + 8, box.top + 13, db.HAlign.HAlignLeft)

    notes.box(box.left, box.bottom - 20, box.left + 100, box.bottom - 18)
    notes.text("100 um", box.left + 50, box.bottom - 25)


if __name__ == "__main__":
    render("slice_array", PNG, (1600, 380), TEXT, annotate)
