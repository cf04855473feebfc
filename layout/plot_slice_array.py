#!/usr/bin/env python3
"""Generates doc/slice_array.png from build/gds/slice_array.gds with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "slice_array.gds")
PNG = os.path.join(ROOT, "doc", "slice_array.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")

# Layers shown: wells, diffusion, poly, metal1 to metal5 and the MIM plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44)}
NOTES = (250, 0)
TEXT = 9.0
GROUPS = [8, 4, 8, 2, 8, 4, 8, 1, 8, 4, 8, 2, 8, 4, 8]


def label_positions(layout, top):
    """Port labels of the drawing: name to (x, y) of its first text."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 5:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text_string, (shape.text_dpos.x, shape.text_dpos.y))
    return found


def annotate(layout, top):
    """Group numbers under the columns, a name for every band of ports on the left, a mark
    where the middle-fed lines have their pins, and a 100 um scale bar."""
    notes = top.shapes(layout.layer(*NOTES))
    box = top.dbbox()
    ports = label_positions(layout, top)
    missing = {"rf_in", "lo0", "lo3", "grp1_0", "grp8_3", "vdd", "vss", "pd", "vbp", "vbf"} - set(ports)
    if missing:
        sys.exit("plot_slice_array.py: no label for %s in %s" % (", ".join(sorted(missing)), GDS))

    def text(string, x, y, halign=db.HAlign.HAlignCenter):
        item = db.DText(string, db.DTrans(db.DVector(x, y)), TEXT, -1)
        item.halign = halign
        item.valign = db.VAlign.VAlignCenter
        notes.insert(item)

    pitch = box.width() / (len(GROUPS) + 2)
    for position, group in enumerate(["dummy"] + GROUPS + ["dummy"]):
        text(str(group), (position + 0.5) * pitch, box.bottom - 8)

    left = box.left - 4
    bands = [("vdd, vss", (ports["vdd"][1] + ports["vss"][1]) / 2), ("pd, vbp", (ports["pd"][1] + ports["vbp"][1]) / 2),
             ("vbf", ports["vbf"][1]), ("lo0-3", (ports["lo0"][1] + ports["lo3"][1]) / 2),
             ("grp*", (ports["grp1_0"][1] + ports["grp8_3"][1]) / 2), ("rf_in", ports["rf_in"][1])]
    for name, y in bands:
        text(name, left, y, db.HAlign.HAlignRight)

    middle = ports["rf_in"][0]
    notes.insert(db.DBox(middle - 0.75, box.top + 2, middle + 0.75, box.top + 8))
    text("pins of rf_in, lo and grp", middle, box.top + 13)

    notes.insert(db.DBox(box.left, box.bottom - 20, box.left + 100, box.bottom - 18))
    text("100 um", box.left + 50, box.bottom - 25)


def main():
    if not os.path.isfile(GDS):
        sys.exit("plot_slice_array.py: %s is missing, run make layout first" % GDS)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(TEXT))
    view.set_config("text-font", "0")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("apply-text-trans", "true")
    view.load_layout(GDS, True)
    layout = view.cellview(0).layout()
    annotate(layout, view.cellview(0).cell)
    view.load_layer_props(PROPERTIES)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    notes = lay.LayerPropertiesNode()
    notes.source = "%d/%d@1" % NOTES
    notes.fill_color = notes.frame_color = 0x000000
    notes.dither_pattern = 0
    view.insert_layer(view.end_layers(), notes)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1600, 380)
    print("plot_slice_array.py: wrote %s" % os.path.relpath(PNG, ROOT))


if __name__ == "__main__":
    main()
