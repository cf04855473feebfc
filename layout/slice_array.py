#!/usr/bin/env python3
"""Draws slice_array: the kit's devices from Magic's generators, placed and wired with klayout.db."""

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "slice_array.gds")
DEVICE_DIR = os.path.join(ROOT, "build", "layout", "devices")

# Placement order: 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8, with a dummy at each end
GROUPS = [8, 4, 8, 2, 8, 4, 8, 1, 8, 4, 8, 2, 8, 4, 8]

MOS = "nf 1 m 1 guard 1 topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0"
RES = "guard 1 viagb 100 viagt 0 viagl 0 viagr 0"
DEVICES = {
    "xpdp": ("sky130_fd_pr__pfet_01v8", "w 1 l 0.18 " + MOS),
    "xhead": ("sky130_fd_pr__pfet_01v8", "w 10 l 0.18 " + MOS),
    "xp": ("sky130_fd_pr__pfet_01v8_lvt", "w 12 l 0.35 " + MOS),
    "xpdn": ("sky130_fd_pr__nfet_01v8", "w 0.5 l 0.15 " + MOS),
    "xfoot": ("sky130_fd_pr__nfet_01v8", "w 16 l 0.15 " + MOS),
    "xn": ("sky130_fd_pr__nfet_01v8_lvt", "w 8 l 0.15 " + MOS),
    "xrf": ("sky130_fd_pr__res_high_po_0p69", "w 1 l 6 wmin 0.35 wmax 2 " + RES),
    "xrg": ("sky130_fd_pr__res_high_po_0p35", "w 0.35 l 10 " + RES),
    "xrbias": ("sky130_fd_pr__res_high_po_0p69", "w 1 l 5 wmin 0.35 wmax 2 " + RES),
    "xmix": ("sky130_fd_pr__nfet_01v8", "w 1 l 0.15 " + MOS),
    "xcg": ("sky130_fd_pr__cap_mim_m3_1", "w 16 l 16"),
    "xcout": ("sky130_fd_pr__cap_mim_m3_1", "w 32 l 32 wmax 40 lmax 40"),
}

# Transistor row, left to right: name, device, nets of the left strip, gate and right strip.
# Resistors give the nets of their bottom and top contacts.
PFETS = [
    ("xpdp", "xpdp", ("vdd", "pd", "pdb")),
    ("xhead", "xhead", ("vdd", "pd", "vdi")),
    ("xp", "xp", ("vdi", "gp", "lna_out")),
]
NFETS = [
    ("xpdn", "xpdn", ("vss", "pd", "pdb")),
    ("xfoot", "xfoot", ("vss", "pdb", "vsi")),
    ("xn", "xn", ("vsi", "rf_in", "lna_out")),
    ("xrf", "xrf", ("lna_out", "rf_in")),
    ("xrg", "xrg", ("vbp", "gp")),
    ("xrbias", "xrbias", ("vss", "mix")),
    ("xs0", "xmix", ("out0", "lo0", "mix")),
    ("xs1", "xmix", ("out1", "lo1", "mix")),
    ("xs2", "xmix", ("out2", "lo2", "mix")),
    ("xs3", "xmix", ("out3", "lo3", "mix")),
]
SUPPLIES = ("vdd", "vss")

# Channel tracks in metal2, bottom to top: name, width and space above, in um. Grounded shields
# keep the LO lines off vbp and the group outputs. A group's output width grows with its slice
# count, so that each slice sees the same line resistance and capacitance.
GLOBAL = {"pd", "vbp", "lo0", "lo1", "lo2", "lo3", "rf_in", "vss", "shield_bias", "shield_out"}
TRACKS = ([("pd", 0.6, 0.6), ("pdb", 0.5, 0.6), ("vdi", 0.5, 0.6), ("vsi", 0.5, 0.6), ("vbp", 0.6, 1.0),
           ("shield_bias", 0.6, 1.0)]
          + [("lo%d" % k, 1.5, 1.0) for k in range(4)]
          + [("shield_out", 0.6, 1.0)]
          + [("grp%d_%d" % (g, k), 0.4 * g, 0.6) for g in (1, 2, 4, 8) for k in range(4)]
          + [("lna_out", 0.5, 0.6), ("mix", 0.5, 0.6), ("gp", 0.5, 0.6), ("rf_in", 2.0, 0.6), ("vss", 1.0, 0.6)])
GLOBAL |= {name for name, _, _ in TRACKS if name.startswith("grp")}
SHIELDS = ("shield_bias", "shield_out")

LAYERS = {
    "nwell": (64, 20), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "m1_label": (68, 5), "m2_label": (69, 5),
}
BOUNDARY = (235, 4)

STRAP = 0.3      # metal1 strap width
LANE = 0.35      # strap centre outside a device's box
SPACE = 0.4      # between straps of neighbouring devices
WELL_GAP = 1.2   # between the pfets' last strap and the first nfet's
MIM_STRAP = 0.6


# Devices from the kit's generators

def generate_devices():
    os.makedirs(DEVICE_DIR, exist_ok=True)
    lines = []
    for name, (generator, params) in sorted(DEVICES.items()):
        lines += ["load %s" % name, "box 0 0 0 0",
                  "magic::gencell sky130::%s %s_0 %s" % (generator, name, params),
                  "gds write %s.gds" % name]
    lines.append("quit -noprompt")
    script = os.path.join(DEVICE_DIR, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    log = os.path.join(DEVICE_DIR, "magic.log")
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"],
                                cwd=DEVICE_DIR, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    with open(log) as handle:
        text = handle.read()
    # The generators clip a size silently to their limits and say so only in the log
    if result.returncode != 0 or "must be" in text or "rror" in text:
        sys.exit("slice_array.py: Magic failed to generate the devices, see %s" % log)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


class Device:
    """One generated device as a cell, with its terminals found from its metal."""

    def __init__(self, drawing, name):
        source = db.Layout()
        source.read(os.path.join(DEVICE_DIR, name + ".gds"))
        self.cell = drawing.layout.create_cell("slice_" + name)
        self.cell.copy_tree(source.cell(name))
        self.cell.flatten(True)
        boundary = drawing.layout.find_layer(*BOUNDARY)
        if boundary is not None:
            self.cell.clear(boundary)
        self.box = self.cell.dbbox()
        self.name = name

        def shapes(layer):
            region = db.Region(self.cell.begin_shapes_rec(drawing.index[layer])).merged()
            return [polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in region.each()]

        metal1 = sorted(shapes("m1"), key=lambda b: b.bottom)
        if DEVICES[name][0].startswith("sky130_fd_pr__cap_mim"):
            self.plate = shapes("m3")[0]
            self.top = max(shapes("m4"), key=lambda b: b.area())
            self.capm = shapes("capm")[0]
        elif "res_" in DEVICES[name][0]:
            if len(metal1) != 3:
                raise SystemExit("slice_array.py: %s has %d metal1 shapes, expected 3" % (name, len(metal1)))
            self.ring, self.bottom, self.top = metal1
        else:
            if len(metal1) != 4:
                raise SystemExit("slice_array.py: %s has %d metal1 shapes, expected 4" % (name, len(metal1)))
            self.ring = metal1[0]
            self.gate = metal1[3]
            self.left, self.right = sorted(metal1[1:3], key=lambda b: b.left)


class Slice:
    """One slice cell, its outputs on its group's tracks. A dummy (no group) has every terminal
    on vss, so that LVS drops its devices."""

    def __init__(self, drawing, devices, name, group):
        self.drawing = drawing
        self.devices = devices
        self.group = group
        self.cell = drawing.layout.create_cell(name)
        self.ups = []       # (net, x) of metal1 straps that end on a channel track
        self.mims = []      # (net, x) of metal3 straps that end on a channel track

    def net(self, name):
        if self.group is None:
            return "vss"
        if name.startswith("out"):
            return "grp%d_%s" % (self.group, name[3:])
        return name

    def place(self, device, x, top):
        box = self.devices[device].box
        offset = db.DVector(x - box.left, top - box.top)
        self.cell.insert(db.DCellInstArray(self.devices[device].cell.cell_index(), db.DTrans(offset)))
        return offset

    def strap_up(self, net, x, y, width=STRAP):
        self.drawing.box(self.cell, "m1", x - width / 2, y, x + width / 2, self.track_y[net] + 0.3)
        self.ups.append((net, x))

    def strap_down(self, net, x, y, width=STRAP):
        bottom = self.rails["vss"][0] if net == "vss" else self.rails["vdd"][0] + 0.05
        self.drawing.box(self.cell, "m1", x - width / 2, bottom, x + width / 2, y)
        if net == "vdd":
            self.drawing.via(self.cell, "via1", x, sum(self.rails["vdd"]) / 2, 0.15)

    def terminal(self, net, x, y):
        net = self.net(net)
        if net in SUPPLIES:
            self.strap_down(net, x, y)
        else:
            self.strap_up(net, x, y)

    def ring(self, well, pad):
        """Guard ring pad down to its rail: vdd for an n-well tap ring, vss for the substrate."""
        net = "vdd" if well else "vss"
        bottom = self.rails["vss"][0] if net == "vss" else self.rails["vdd"][0] + 0.05
        self.drawing.box(self.cell, "m1", pad.left, bottom, pad.right, pad.bottom)
        if net == "vdd":
            y = sum(self.rails["vdd"]) / 2
            x = pad.left + 0.3
            while x + 0.3 <= pad.right:
                self.drawing.via(self.cell, "via1", x, y, 0.15)
                x += 0.4

    def mos(self, device, x, nets):
        part = self.devices[device]
        offset = self.place(device, x, self.row_top)
        left, gate, right = [b.moved(offset) for b in (part.left, part.gate, part.right)]
        box = part.box.moved(offset)
        lane_left, lane_right = box.left - LANE, box.right + LANE

        # Strips jog out of the ring at their top, past the gate contact
        self.drawing.box(self.cell, "m1", lane_left - STRAP / 2, left.top - 0.3, left.right, left.top)
        self.drawing.box(self.cell, "m1", right.left, right.top - 0.3, lane_right + STRAP / 2, right.top)
        self.terminal(nets[0], lane_left, left.top)
        self.terminal(nets[2], lane_right, right.top)
        self.strap_up(self.net(nets[1]), gate.center().x, gate.bottom, gate.width())
        self.ring(DEVICES[device][0].startswith("sky130_fd_pr__pfet"), part.ring.moved(offset))
        return box.right + LANE + STRAP / 2

    def resistor(self, device, x, nets):
        part = self.devices[device]
        offset = self.place(device, x, self.row_top)
        bottom, top = part.bottom.moved(offset), part.top.moved(offset)
        box = part.box.moved(offset)
        ring = part.ring.moved(offset)
        self.ring(False, ring)
        if self.net(nets[0]) == "vss":
            self.drawing.box(self.cell, "m1", bottom.left, ring.top, bottom.right, bottom.bottom)
        else:
            lane = box.left - LANE
            self.drawing.box(self.cell, "m1", lane - STRAP / 2, bottom.bottom + 0.4, bottom.right,
                             bottom.bottom + 0.7)
            self.strap_up(self.net(nets[0]), lane, bottom.bottom + 0.4)
        self.strap_up(self.net(nets[1]), top.center().x, top.bottom, max(STRAP, top.width()))
        return box.right

    def mim_strap_bottom(self, part, offset, x, net):
        """Bottom plate: metal3 from the plate's lower edge down to the track."""
        plate = part.plate.moved(offset)
        self.drawing.box(self.cell, "m3", x - MIM_STRAP / 2, self.track_y[net] - 0.3,
                         x + MIM_STRAP / 2, plate.bottom + 0.1)
        self.mims.append((net, x))

    def mim_strap_top(self, part, offset, x, net, down_to):
        """Top plate: metal4 down past the plate and clear of it, then metal3 to the track."""
        top = part.top.moved(offset)
        self.drawing.box(self.cell, "m4", x - MIM_STRAP / 2, down_to - MIM_STRAP / 2,
                         x + MIM_STRAP / 2, top.bottom + 0.1)
        self.drawing.via(self.cell, "via3", x, down_to, 0.2)
        self.drawing.box(self.cell, "m3", x - MIM_STRAP / 2, self.track_y[self.net(net)] - 0.3,
                         x + MIM_STRAP / 2, down_to + MIM_STRAP / 2)
        self.mims.append((self.net(net), x))

    def draw(self, rails, row_top, track_y, channel_top):
        self.rails = rails
        self.row_top = row_top
        self.track_y = track_y
        step = LANE + STRAP / 2
        x = 1.0 + step

        # Transistor row: the pfets share one n-well
        well_left = x
        for name, device, nets in PFETS:
            edge = self.mos(device, x, nets)
            x = edge + SPACE + step
        well_right = edge - step
        tallest = max(self.devices[d].box.height() for _, d, _ in PFETS)
        self.drawing.box(self.cell, "nwell", well_left, row_top - tallest, well_right, row_top)
        x = edge + WELL_GAP + step
        for name, device, nets in NFETS:
            if len(nets) == 3:
                edge = self.mos(device, x, nets)
            else:
                edge = self.resistor(device, x, nets)
            x = edge + SPACE + step

        # Channel vss track to both rails
        link = edge + SPACE + 0.25
        self.drawing.box(self.cell, "m1", link - 0.25, rails["vss"][0], link + 0.25, track_y["vss"] + 0.3)
        for net in ("vss",) + SHIELDS:
            self.ups.append((net, link))
        row_right = link + 0.25

        # Capacitors above the channel: cout, with cg stacked over its right side
        cout, cg = self.devices["xcout"], self.devices["xcg"]
        cout_bottom = channel_top + 3.5
        offset_out = db.DVector(1.0 - cout.box.left, cout_bottom - cout.box.bottom)
        self.cell.insert(db.DCellInstArray(cout.cell.cell_index(), db.DTrans(offset_out)))
        out_box = cout.box.moved(offset_out)
        # cg's straps pass cout on its right, top plate on metal4 and bottom plate on metal3
        lane_top = out_box.right + 0.8
        cg_right = lane_top + 0.5 + (cg.box.right - cg.top.right) + MIM_STRAP
        offset_gate = db.DVector(cg_right - cg.box.right, out_box.top + 2.0 - cg.box.bottom)
        self.cell.insert(db.DCellInstArray(cg.cell.cell_index(), db.DTrans(offset_gate)))
        gate_box = cg.box.moved(offset_gate)
        lane_bottom = gate_box.right - 0.2 - MIM_STRAP / 2
        via_y = channel_top + 1.0
        capm_out = cout.capm.moved(offset_out)
        self.mim_strap_bottom(cout, offset_out, capm_out.left + 0.75 * capm_out.width(), self.net("lna_out"))
        self.mim_strap_top(cout, offset_out, capm_out.left + 0.25 * capm_out.width(), "mix", via_y)
        self.mim_strap_bottom(cg, offset_gate, lane_bottom, self.net("rf_in"))
        self.mim_strap_top(cg, offset_gate, lane_top, "gp", via_y)

        self.width = max(row_right, gate_box.right) + 1.0
        return self.width

    def local_tracks(self):
        """Metal2 of the slice's own nets, from its first strap to its last, and every via."""
        for net, x in self.ups:
            self.drawing.via(self.cell, "via1", x, self.track_y[net], 0.15)
        for net, x in self.mims:
            self.drawing.via(self.cell, "via2", x, self.track_y[net], 0.2)
        local = {}
        for net, x in self.ups + self.mims:
            if net not in GLOBAL and net not in SUPPLIES:
                local.setdefault(net, []).append(x)
        for net, xs in local.items():
            half = self.track_width[net] / 2
            self.drawing.box(self.cell, "m2", min(xs) - 0.4, self.track_y[net] - half,
                             max(xs) + 0.4, self.track_y[net] + half)


def main():
    generate_devices()
    drawing = Drawing()
    devices = {name: Device(drawing, name) for name in DEVICES}

    # Rows, bottom up: vss rail (metal1), vdd rail (metal2), transistors, channel, capacitors
    rails = {"vss": (0.0, 1.5), "vdd": (2.0, 3.5)}
    row_height = max(devices[d].box.height() for _, d, _ in PFETS + NFETS)
    row_top = 4.5 + row_height
    y = row_top + 1.5
    track_y, track_width = {}, {}
    for name, width, space in TRACKS:
        track_y[name] = y + width / 2
        track_width[name] = width
        y += width + space
    channel_top = y

    # One slice cell for each group, as the outputs differ only in their tracks
    slices = {}
    for group in (None, 1, 2, 4, 8):
        name = "slice_dummy" if group is None else "slice_g%d" % group
        part = Slice(drawing, devices, name, group)
        part.draw(rails, row_top, track_y, channel_top)
        part.track_width = track_width
        part.local_tracks()
        slices[group] = part

    pitch = max(part.width for part in slices.values())
    top = drawing.layout.create_cell("slice_array")
    order = [None] + GROUPS + [None]
    for position, group in enumerate(order):
        top.insert(db.DCellInstArray(slices[group].cell.cell_index(), db.DTrans(db.DVector(position * pitch, 0))))
    length = len(order) * pitch

    # Global metal2 tracks and rails along the whole array, labelled at the left end
    for name, width, _ in TRACKS:
        if name in GLOBAL:
            drawing.box(top, "m2", 0, track_y[name] - width / 2, length, track_y[name] + width / 2)
            if name not in SHIELDS:
                drawing.label(top, "m2_label", name, 0.5, track_y[name])
    drawing.box(top, "m1", 0, rails["vss"][0], length, rails["vss"][1])
    drawing.box(top, "m2", 0, rails["vdd"][0], length, rails["vdd"][1])
    drawing.label(top, "m2_label", "vdd", 0.5, sum(rails["vdd"]) / 2)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(OUTPUT, options)
    print("slice_array.py: wrote %s, %.1f x %.1f um, slice pitch %.2f um"
          % (os.path.relpath(OUTPUT, ROOT), top.dbbox().width(), top.dbbox().height(), pitch))


if __name__ == "__main__":
    main()
