#!/usr/bin/env python3
"""Draws doc/CELL.png from build/gds/CELL.gds with the kit's layer colours, its pins named and a
scale bar: plot_layout.py CELL [WIDTH HEIGHT]."""

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")

# Layers shown: wells, diffusion, poly, metal1 to metal5 and the MIM plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (89, 44)}
NOTES = (250, 0)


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


class Notes:
    """Text and marks on a layer of their own, drawn in black over the layout."""

    def __init__(self, layout, top, size):
        self.shapes = top.shapes(layout.layer(*NOTES))
        self.size = size

    def text(self, string, x, y, halign=db.HAlign.HAlignCenter):
        item = db.DText(string, db.DTrans(db.DVector(x, y)), self.size, -1)
        item.halign = halign
        item.valign = db.VAlign.VAlignCenter
        self.shapes.insert(item)

    def box(self, x0, y0, x1, y1):
        self.shapes.insert(db.DBox(x0, y0, x1, y1))

    def scale_bar(self, box, length=None):
        """A bar under the drawing's left corner, about a fifth of its width unless given."""
        if length is None:
            target = box.width() / 5
            decade = 10 ** math.floor(math.log10(target))
            length = max(step * decade for step in (1, 2, 5) if step * decade <= target)
        gap = self.size
        self.box(box.left, box.bottom - 2 * gap, box.left + length, box.bottom - 1.8 * gap)
        self.text("%g um" % length, box.left + length / 2, box.bottom - 2.7 * gap)


def pins(layout, top, notes, names=None):
    """Every pin named at its label, outside the drawing on the nearest side."""
    box = top.dbbox()
    for name, (x, y) in sorted(label_positions(layout, top).items()):
        if names is not None and name not in names:
            continue
        sides = {"left": x - box.left, "right": box.right - x, "bottom": y - box.bottom, "top": box.top - y}
        side = min(sides, key=sides.get)
        gap = notes.size
        if side == "left":
            notes.text(name, box.left - gap / 2, y, db.HAlign.HAlignRight)
        elif side == "right":
            notes.text(name, box.right + gap / 2, y, db.HAlign.HAlignLeft)
        elif side == "top":
            notes.text(name, x, box.top + gap)
        else:
            notes.text(name, x, box.bottom - gap)
        notes.box(x - gap / 8, y - gap / 8, x + gap / 8, y + gap / 8)


def render(cell, png, size, text, annotate, margin=None):
    """annotate(layout, top, notes) adds the notes before the view is saved. With a margin
    (um), the view shows the cell's box grown by it, so that names outside the box stay in."""
    gds = os.path.join(ROOT, "build", "gds", cell + ".gds")
    who = os.path.basename(sys.argv[0])
    if not os.path.isfile(gds):
        sys.exit("%s: %s is missing, run make layout first" % (who, gds))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", str(text))
    view.set_config("text-font", "0")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("apply-text-trans", "true")
    view.load_layout(gds, True)
    layout = view.cellview(0).layout()
    annotate(layout, view.cellview(0).cell, Notes(layout, view.cellview(0).cell, text))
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
    if margin is None:
        view.zoom_fit()
    else:
        box = view.cellview(0).cell.dbbox()
        view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin))
    view.save_image(png, *size)
    print("%s: wrote %s" % (who, os.path.relpath(png, ROOT)))


def main():
    if len(sys.argv) not in (2, 4):
        sys.exit(__doc__.strip())
    cell = sys.argv[1]
    size = (int(sys.argv[2]), int(sys.argv[3])) if len(sys.argv) == 4 else (900, 900)

    def annotate(layout, top, notes):
        pins(layout, top, notes)
        notes.scale_bar(top.dbbox())

    if not os.path.isfile(os.path.join(ROOT, "build", "gds", cell + ".gds")):
        sys.exit("plot_layout.py: build/gds/%s.gds is missing, run make layout first" % cell)
    text = max(top_size(cell) / 40, 1.0)
    render(cell, os.path.join(ROOT, "doc", cell + ".png"), size, text, annotate, margin=3 * text)


def top_size(cell):
    layout = db.Layout()
    layout.read(os.path.join(ROOT, "build", "gds", cell + ".gds"))
    box = layout.cell(cell).dbbox()
    return max(box.width(), box.height())


if __name__ == "__main__":
    main()
