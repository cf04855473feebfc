#!/usr/bin/env python3
"""Generates doc/slice_array.png from build/gds/slice_array.gds with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "slice_array.gds")
PNG = os.path.join(ROOT, "doc", "slice_array.png")
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                          "tech", "sky130A.lyp")

# Layers shown: wells, diffusion, poly, metal1 to metal4 and the MIM plate
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if not os.path.isfile(GDS):
        sys.exit("plot_slice_array.py: %s is missing, run make layout first" % GDS)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(PROPERTIES)
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1600, 280)
    print("plot_slice_array.py: wrote %s" % os.path.relpath(PNG, ROOT))


if __name__ == "__main__":
    main()
