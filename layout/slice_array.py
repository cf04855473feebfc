#!/usr/bin/env python3
"""Draws slice_array: the kit's devices from Magic's generators, placed and wired with klayout.db.
Prints the long lines' resistance against their budgets and writes no GDS when one is missed."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_budget as budget  # noqa: E402
from drawing import (MIM_STRAP, MOS, RES, ROOT, SPACE, STRAP, SUPPLIES, LANE, WELL_GAP, Device,  # noqa: E402
                     Drawing, Strapping, channel, generate_devices, via_array)

OUTPUT = os.path.join(ROOT, "build", "gds", "slice_array.gds")
DEVICE_DIR = os.path.join(ROOT, "build", "layout", "devices")

# Placement order: 8 4 8 2 8 4 8 1 8 4 8 2 8 4 8, with a dummy at each end
GROUPS = [8, 4, 8, 2, 8, 4, 8, 1, 8, 4, 8, 2, 8, 4, 8]

DEVICES = {
    # LNA
    "xpdp": ("sky130_fd_pr__pfet_01v8", "w 1 l 0.18 " + MOS),
    "xhead": ("sky130_fd_pr__pfet_01v8", "w 10 l 0.18 " + MOS),
    "xp": ("sky130_fd_pr__pfet_01v8_lvt", "w 9.6 l 0.35 " + MOS),
    "xpdn": ("sky130_fd_pr__nfet_01v8", "w 0.5 l 0.15 " + MOS),
    "xfoot": ("sky130_fd_pr__nfet_01v8", "w 16 l 0.15 " + MOS),
    "xn": ("sky130_fd_pr__nfet_01v8_lvt", "w 6.4 l 0.15 " + MOS),
    "xrf": ("sky130_fd_pr__res_high_po_0p69", "w 1 l 7.5 wmin 0.35 wmax 2 " + RES),
    "xrg": ("sky130_fd_pr__res_high_po_0p35", "w 0.35 l 10 " + RES),
    "xcg": ("sky130_fd_pr__cap_mim_m3_1", "w 16 l 16"),
    # follower
    "buffer_xhead": ("sky130_fd_pr__pfet_01v8", "w 4 l 0.18 " + MOS),
    "buffer_xcs": ("sky130_fd_pr__pfet_01v8_lvt", "w 6.7 l 1 " + MOS),
    "buffer_xf": ("sky130_fd_pr__nfet_01v8_lvt", "w 8 l 0.15 " + MOS),
    "buffer_xsink": ("sky130_fd_pr__nfet_01v8", "w 2 l 0.15 " + MOS),
    "buffer_xclamp": ("sky130_fd_pr__nfet_01v8", "w 0.42 l 0.15 " + MOS),
    "buffer_xclampp": ("sky130_fd_pr__pfet_01v8", "w 0.42 l 0.18 " + MOS),
    "buffer_xrg": ("sky130_fd_pr__res_high_po_0p35", "w 0.35 l 5 " + RES),
    "buffer_xcg": ("sky130_fd_pr__cap_mim_m3_1", "w 11.4 l 11.4"),
    # coupling and mixer
    "xcout": ("sky130_fd_pr__cap_mim_m3_1", "w 32 l 32 wmax 40 lmax 40"),
    "xrbias": ("sky130_fd_pr__res_high_po_0p35", "w 0.35 l 20 " + RES),
    "xmix": ("sky130_fd_pr__nfet_01v8", "w 1 l 0.15 " + MOS),
}

# Two transistor rows, each left to right: name, device, nets of the left strip, gate and right
# strip. Resistors give the nets of their bottom and top contacts. The LNA row sits on the main
# rails, and the output row (follower, mixer bias and switches) on a second pair of rails above
# the small capacitors, so that mix and buf stay on the far side of the rf_in band. The
# follower's power-down switches sit in the LNA row, next to lna_out, and reach gate through a
# second strap from the follower capacitor's top plate.
ROWS = {
    "lna": {
        "pfets": [
            ("xpdp", "xpdp", ("vdd", "pd", "pdb")),
            ("xhead", "xhead", ("vdd", "pd", "vdi")),
            ("xp", "xp", ("vdi", "gp", "lna_out")),
            ("xbuf.xpdp", "xpdp", ("vdd", "pd", "buffer_pdb")),
            ("xbuf.xclampp", "buffer_xclampp", ("lna_out", "buffer_pdb", "gate")),
        ],
        "nfets": [
            ("xpdn", "xpdn", ("vss", "pd", "pdb")),
            ("xfoot", "xfoot", ("vss", "pdb", "vsi")),
            ("xn", "xn", ("vsi", "rf_in", "lna_out")),
            ("xrf", "xrf", ("lna_out", "rf_in")),
            ("xrg", "xrg", ("vbp", "gp")),
            ("xbuf.xpdn", "xpdn", ("vss", "pd", "buffer_pdb")),
            ("xbuf.xclamp", "buffer_xclamp", ("lna_out", "pd", "gate")),
        ],
    },
    "output": {
        "pfets": [
            ("xbuf.xhead", "buffer_xhead", ("vdd", "pd", "vdf")),
            ("xbuf.xcs", "buffer_xcs", ("vdf", "vbq", "fold")),
        ],
        # Magic names the right strip the drain. The follower loop bench finds each loop by the
        # drains and sources of xf and xsink, so these two keep the schematic's drain on the right.
        "nfets": [
            ("xbuf.xf", "buffer_xf", ("buf", "gate", "fold")),
            ("xbuf.xsink", "buffer_xsink", ("vss", "fold", "buf")),
            ("xbuf.xrg", "buffer_xrg", ("vbf", "gate")),
            ("xrbias", "xrbias", ("vss", "mix")),
            ("xs0", "xmix", ("out0", "lo0", "mix")),
            ("xs1", "xmix", ("out1", "lo1", "mix")),
            ("xs2", "xmix", ("out2", "lo2", "mix")),
            ("xs3", "xmix", ("out3", "lo3", "mix")),
        ],
    },
}

# Capacitor nets in the schematic's order, which LVS holds to: top plate (metal4), then bottom
# plate (metal3). The schematic puts buf on the coupling capacitor's bottom plate. Both of its
# straps land in the output channel, so swapping the pair here and in the schematic moves mix
# onto that plate. The follower's capacitor has its bottom plate on lna_out, the driven node,
# and its top plate on gate, which goes up to the output channel and down to the LNA channel.
CAPACITORS = {"xcout": ("mix", "buf"), "xcg": ("gp", "rf_in"), "buffer_xcg": ("gate", "lna_out")}

# Channel tracks, bottom to top: name, width and space above, in um. Every track is metal2 but
# the LO lines and their shields, which are metal4. The LNA row has its channel above it. The
# output row has buf and mix right above it, then the follower's nets, the LO lines and the
# bias lines, all under the coupling capacitor, and the group outputs above the capacitor, so
# that the mixer node, the follower output and the LO gates have short straps. pd runs in both
# channels.
GROUP_WIDTH = {1: 0.4, 2: 2.0, 4: 3.0, 8: 5.5}
# A vss shield runs between every two LO lines, because two lines side by side couple about
# 20 fF. Unshielded neighbours put 1.35 degrees of quadrature error on the clock bench, since
# lo3 and lo0 are not neighbours, and lines half a period apart kicked their partners 50 mV
# below vss at ff_hot.
LO_WIDTH = 0.9    # LO delay spread under 1 ps with the feeds 59 um off the middle
# Each gate strap to a higher line is 6.1 um longer, which left lo0 to lo2 up to 22 fF lighter
# than lo3 and gave 1.6 to 2.6 degrees of quadrature error on the clock bench with each line's
# own load. The lower lines are widened on their upper edge, towards the shield above, until
# each carries lo3's wiring within 0.02 fF.
LO_WIDEN = {"lo0": 1.085, "lo1": 0.74, "lo2": 0.355, "lo3": 0.0}
LO_SPACE = 2.45   # between the nominal edges of an LO line and a shield
LO_BAND = [("lo0", LO_WIDTH, LO_SPACE), ("lo_shield0", 0.3, LO_SPACE), ("lo1", LO_WIDTH, LO_SPACE),
           ("lo_shield1", 0.3, LO_SPACE), ("lo2", LO_WIDTH, LO_SPACE), ("lo_shield2", 0.3, LO_SPACE),
           ("lo3", LO_WIDTH, 5.0)]
CHANNELS = {
    "lna": [("pd", 0.6, 0.6), ("pdb", 0.5, 0.6), ("buffer_pdb", 0.5, 0.6), ("vdi", 0.5, 0.6), ("vsi", 0.5, 0.6),
            ("vbp", 0.6, 1.0), ("gate", 0.5, 0.6), ("lna_out", 0.5, 0.6), ("gp", 0.5, 0.6), ("rf_in", 2.0, 0.6), ("vss", 1.0, 0.6)],
    "output": ([("buf", 0.5, 0.6), ("mix", 0.5, 1.0), ("vdf", 0.5, 0.6), ("gate", 0.5, 0.6), ("fold", 0.5, 1.5)]
               + LO_BAND
               + [("pd", 0.6, 1.0), ("vbq", 0.6, 1.0), ("vbf", 0.6, 1.0)]),
    "mixer": ([("grp%d_%d" % (g, k), GROUP_WIDTH[g], 0.6) for g in (1, 2, 4, 8) for k in range(4)]
              + [("vss", 1.0, 0.6)]),
}
GROUP_LINES = {name for name, _, _ in CHANNELS["mixer"] if name.startswith("grp")}
LO_LINES = ("lo0", "lo1", "lo2", "lo3")
SHIELDS = ("lo_shield0", "lo_shield1", "lo_shield2")
GLOBAL = {"pd", "vbp", "vbq", "vbf", "rf_in", "vss"} | set(LO_LINES) | set(SHIELDS) | GROUP_LINES
BIAS_LINKS = {"pd": (-1.5, -1.0)}   # metal1 between the channels, left of the array

# Upper metal: supply planes over the main rails and the LNA row, rf_in on a metal5 band between
# the LNA channel and the small capacitors, the LO feeds on metal5 from the top edge
RF_BAND = 12.0           # metal5 width of rf_in
RF_RISER = (41.5, 43.5)  # metal3 riser from the rf_in track, clear of the MIM straps (x in a slice)
SUPPLY_LANE = (43.9, 46.6)  # metal3 vss and metal4 vdd from the planes up to the output row's rails
CAP_GAP = 3.0            # between the two small capacitors
ISLAND_PITCH = 5.0       # vdd landings in the vss metal3 plane
HOLE = 0.5               # vss plane clear of a vdd landing
FEED_WIDTH = 1.6         # metal5 LO feed
FEED_OFFSET = 3.0        # feed centre from the middle of its gap between coupling capacitors
# Gap and side of each feed. Gap 0 lies right of the middle slice's coupling capacitor and gap 1
# a pitch further right, so that clock_gen sits over all four feeds beside the baseband core,
# which takes the group outputs at the middle slice. Each gap holds two phases half a period
# apart, so that the feeds couple no two consecutive phases.
FEED_GAPS = {"lo0": (0, -1), "lo2": (0, 1), "lo1": (1, -1), "lo3": (1, 1)}


class Slice(Strapping):
    """One slice cell, its outputs on its group's tracks. A dummy (no group) has every terminal
    on vss, so that LVS drops its devices."""

    def __init__(self, drawing, devices, name, group):
        super().__init__(drawing, devices, drawing.layout.create_cell(name))
        self.group = group
        self.mims = []      # (net, x, track y) of metal3 straps that end on a channel track
        self.link_cuts = {}
        self.crossings = []  # x of the coupling capacitor's metal3 straps through the LO lines
        self.capacitor_x = None  # left and right edges of the coupling capacitor

    def net(self, name):
        if self.group is None:
            return "vss"
        if name.startswith("out"):
            return "grp%d_%s" % (self.group, name[3:])
        return name

    def row(self, name, rails, row_top, track_y, shields=()):
        """One transistor row on its rails, straps up into its channel. Returns its right edge."""
        self.rails = rails
        self.row_top = row_top
        self.track_y = track_y
        pfets, nfets = ROWS[name]["pfets"], ROWS[name]["nfets"]
        step = LANE + STRAP / 2
        x = 1.0 + step

        # The pfets share one n-well
        well_left = x
        for _, device, nets in pfets:
            edge = self.mos(device, x, nets)
            x = edge + SPACE + step
        well_right = edge - step
        tallest = max(self.devices[d].box.height() for _, d, _ in pfets)
        self.drawing.box(self.cell, "nwell", well_left, row_top - tallest, well_right, row_top)
        x = edge + WELL_GAP + step
        for _, device, nets in nfets:
            if len(nets) == 3:
                edge = self.mos(device, x, nets)
            else:
                edge = self.resistor(device, x, nets)
            x = edge + SPACE + step

        # Channel vss track (and shields) to the row's vss rail
        link = edge + SPACE + 0.25
        self.drawing.box(self.cell, "m1", link - 0.25, rails["vss"][0], link + 0.25, track_y["vss"] + 0.3)
        for net in ("vss",) + shields:
            self.ups.append((net, link, track_y[net]))
        return link + 0.25

    def mim_strap_bottom(self, part, offset, x, net, track_y):
        """Bottom plate: metal3 from the plate's lower edge down to the track."""
        plate = part.plate.moved(offset)
        self.drawing.box(self.cell, "m3", x - MIM_STRAP / 2, track_y[net] - 0.3,
                         x + MIM_STRAP / 2, plate.bottom + 0.1)
        self.mims.append((net, x, track_y[net]))

    def mim_strap_top(self, part, offset, x, net, down_to, track_y):
        """Top plate: metal4 down past the plate and clear of it, then metal3 to the track."""
        top = part.top.moved(offset)
        net = self.net(net)
        self.drawing.box(self.cell, "m4", x - MIM_STRAP / 2, down_to - MIM_STRAP / 2,
                         x + MIM_STRAP / 2, top.bottom + 0.1)
        self.drawing.via(self.cell, "via3", x, down_to, 0.2)
        self.drawing.box(self.cell, "m3", x - MIM_STRAP / 2, track_y[net] - 0.3,
                         x + MIM_STRAP / 2, down_to + MIM_STRAP / 2)
        self.mims.append((net, x, track_y[net]))

    def mim_strap_up(self, part, offset, x, net, track_y):
        """Top plate: metal4 up over the row above, then metal3 onto the track from below."""
        top = part.top.moved(offset)
        landing = track_y[net] - 1.0
        self.drawing.box(self.cell, "m4", x - MIM_STRAP / 2, top.top - 0.1, x + MIM_STRAP / 2,
                         landing + MIM_STRAP / 2)
        self.drawing.via(self.cell, "via3", x, landing, 0.2)
        self.drawing.box(self.cell, "m3", x - MIM_STRAP / 2, landing - MIM_STRAP / 2,
                         x + MIM_STRAP / 2, track_y[net] + 0.3)
        self.mims.append((net, x, track_y[net]))

    def supply_link(self, frame):
        """The output row's rails from the supply planes: vss on metal3 and vdd on metal4, one
        over the other in the lane at the slice's right edge."""
        left, right = SUPPLY_LANE
        vss, vdd = frame["rails_output"]["vss"], frame["rails_output"]["vdd"]
        start = frame["plane_top"] - 1.0
        self.drawing.box(self.cell, "m3", left, start, right, vss[1])
        self.drawing.box(self.cell, "m4", left, start, right, vdd[1])
        self.drawing.box(self.cell, "m3", left, vdd[0], right, vdd[1])
        middle = (left + right) / 2
        self.link_cuts = {
            "via2_vss": via_array(self.drawing, self.cell, "via2", left + 0.1, vss[0] + 0.15, right - 0.1,
                                  vss[1] - 0.15, 0.2, 0.2),
            "via2_vdd": via_array(self.drawing, self.cell, "via2", left + 0.1, vdd[0] + 0.15, middle - 0.1,
                                  vdd[1] - 0.15, 0.2, 0.2),
            "via3": via_array(self.drawing, self.cell, "via3", middle + 0.1, vdd[0] + 0.15, right - 0.1,
                              vdd[1] - 0.15, 0.2, 0.2),
        }

    def draw(self, frame):
        lna_right = self.row("lna", frame["rails_lna"], frame["row_lna"], frame["tracks_lna"])
        lna_tracks = frame["tracks_lna"]
        output_tracks = dict(frame["tracks_output"], **frame["tracks_mixer"])
        shields = SHIELDS
        if self.group is None:
            # A dummy's output row and coupling capacitor land on a vss segment in the mix track's
            # place, because the vss track lies above the capacitor, past the group outputs
            output_tracks["vss"] = frame["tracks_output"]["mix"]
            shields = ()
        output_right = self.row("output", frame["rails_output"], frame["row_output"], output_tracks, shields)

        # Small capacitors above the rf_in band: the follower's on the left, the LNA's on the right
        follower, lna = self.devices["buffer_xcg"], self.devices["xcg"]
        floor = frame["band"][1] + 3.5
        offset_follower = db.DVector(1.0 - follower.box.left, floor - follower.box.bottom)
        offset_lna = db.DVector(1.0 + follower.box.width() + CAP_GAP - lna.box.left, floor - lna.box.bottom)
        for part, offset in ((follower, offset_follower), (lna, offset_lna)):
            self.cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(offset)))
        via_y = frame["band"][1] + 1.0
        top_net, bottom_net = CAPACITORS["buffer_xcg"]
        capm = follower.capm.moved(offset_follower)
        self.mim_strap_bottom(follower, offset_follower, capm.left + 0.75 * capm.width(), self.net(bottom_net),
                              lna_tracks)
        self.mim_strap_top(follower, offset_follower, capm.left + 0.25 * capm.width(), top_net, via_y,
                           lna_tracks)
        if self.group is not None:
            self.mim_strap_up(follower, offset_follower, capm.left + 0.25 * capm.width(), top_net, output_tracks)
        top_net, bottom_net = CAPACITORS["xcg"]
        capm = lna.capm.moved(offset_lna)
        lna_box = lna.box.moved(offset_lna)
        self.mim_strap_bottom(lna, offset_lna, lna_box.right - 0.5, self.net(bottom_net), lna_tracks)
        self.mim_strap_top(lna, offset_lna, capm.left + 0.25 * capm.width(), top_net, via_y, lna_tracks)

        # Coupling capacitor above the output channel
        top_net, bottom_net = CAPACITORS["xcout"]
        cout = self.devices["xcout"]
        offset_out = db.DVector(1.0 - cout.box.left, frame["cout_floor"] - cout.box.bottom)
        self.cell.insert(db.DCellInstArray(cout.cell.cell_index(), db.DTrans(offset_out)))
        capm = cout.capm.moved(offset_out)
        self.crossings = [capm.left + 0.25 * capm.width(), capm.left + 0.75 * capm.width()]
        box = cout.box.moved(offset_out)
        self.capacitor_x = (box.left, box.right)
        self.mim_strap_bottom(cout, offset_out, capm.left + 0.75 * capm.width(), self.net(bottom_net),
                              output_tracks)
        self.mim_strap_top(cout, offset_out, capm.left + 0.25 * capm.width(), top_net,
                           frame["channel_output_top"] + 1.0, output_tracks)

        self.supply_link(frame)
        self.width = max(lna_right, output_right, lna_box.right, cout.box.moved(offset_out).right,
                         SUPPLY_LANE[1]) + 1.0
        return self.width

    def tap_x(self, net):
        found = [x for name, x, _ in self.ups if name == net]
        if len(found) != 1:
            raise SystemExit("slice_array.py: %s has %d straps on %s, expected 1" % (self.cell.name, len(found), net))
        return found[0]

    def stack(self, x, y, side):
        """via1, via2 and via3 from a strap's top up to a metal4 line, stepping along the line to
        one side (-1 left, +1 right)."""
        self.drawing.via(self.cell, "via1", x, y, 0.15)
        self.drawing.box(self.cell, "m2", x - side * 0.2, y - 0.2, x + side * 0.7, y + 0.2)
        self.drawing.via(self.cell, "via2", x + side * 0.45, y, 0.2)
        self.drawing.box(self.cell, "m3", x + side * 0.2, y - 0.2, x + side * 1.2, y + 0.2)
        self.drawing.via(self.cell, "via3", x + side * 0.95, y, 0.2)
        self.drawing.box(self.cell, "m4", x + side * 0.7, y - 0.2, x + side * 1.2, y + 0.2)

    def local_tracks(self, widths, vss_tracks):
        """Metal2 of the slice's own nets, from its first strap to its last, and every via. A vss
        strap off the global vss tracks lands on a segment of its own, as wide as that track."""
        for net, x, y in self.ups:
            if net in LO_LINES or net in SHIELDS:
                # Each stack steps away from the nearer capacitor strap, whose metal3 it would meet
                nearest = min(self.crossings, key=lambda c: abs(c - x))
                self.stack(x, y, -1 if x < nearest else 1)
            else:
                self.drawing.via(self.cell, "via1", x, y, 0.15)
        for net, x, y in self.mims:
            self.drawing.via(self.cell, "via2", x, y, 0.2)
        local = {}
        for net, x, y in self.ups + self.mims:
            if (net not in GLOBAL and net not in SUPPLIES) or (net == "vss" and y not in vss_tracks):
                local.setdefault((net, y), []).append(x)
        for (net, y), xs in local.items():
            half = (widths["mix"] if net == "vss" else widths[net]) / 2
            self.drawing.box(self.cell, "m2", min(xs) - 0.4, y - half, max(xs) + 0.4, y + half)


def group_span(name, taps, feed, pitch):
    """A group output runs from its outermost taps (and its feed) plus a margin. The one-slice
    group has its tap next to the feed, and its line is drawn over the middle seven pitches so
    that it carries about the capacitance a slice of the others."""
    xs = list(taps) + [feed]
    if name.startswith("grp1_"):
        return feed - 3.5 * pitch, feed + 3.5 * pitch
    return min(xs) - 1.0, max(xs) + 1.0


def draw_supplies(drawing, top, rails, row_top, length):
    vss, vdd = rails["vss"], rails["vdd"]
    plane_top = row_top + 0.5
    cuts = {"via1": 0, "via2_vss": 0, "via2_vdd": 0, "via3": 0, "via4": 0}

    # Rails: metal1 vss doubled on metal2, metal2 vdd
    drawing.box(top, "m1", 0, vss[0], length, vss[1])
    drawing.box(top, "m2", 0, vss[0], length, vss[1])
    drawing.box(top, "m2", 0, vdd[0], length, vdd[1])

    # vdd landings: metal3 islands on the vdd rail, each a hole in the vss plane
    islands = []
    x = ISLAND_PITCH / 2
    while x + 1.0 + HOLE + 1.0 < length:
        islands.append((x - 1.0, x + 1.0))
        x += ISLAND_PITCH
    dbu = drawing.layout.dbu
    plane = db.Region(db.DBox(0, vss[0], length, plane_top).to_itype(dbu))
    holes = db.Region()
    for left, right in islands:
        holes.insert(db.DBox(left - HOLE, vdd[0] - HOLE, right + HOLE, vdd[1] + HOLE).to_itype(dbu))
        drawing.box(top, "m3", left, vdd[0], right, vdd[1])
        cuts["via2_vdd"] += via_array(drawing, top, "via2", left + 0.1, vdd[0] + 0.15, left + 0.9, vdd[1] - 0.15,
                                      0.2, 0.2)
        cuts["via3"] += via_array(drawing, top, "via3", right - 0.9, vdd[0] + 0.15, right - 0.1, vdd[1] - 0.15,
                                  0.2, 0.2)
    top.shapes(drawing.index["m3"]).insert(plane - holes)

    # vss cuts along the rail: via1 and via2 on alternate sites
    x = 0.4
    while x + 0.4 < length:
        drawing.via(top, "via1", x, sum(vss) / 2, 0.15)
        drawing.via(top, "via2", x + 0.4, sum(vss) / 2, 0.2)
        cuts["via1"] += 1
        cuts["via2_vss"] += 1
        x += 0.8

    # vdd planes on metal4 and metal5, joined by a grid of via4
    drawing.box(top, "m4", 0, vss[0], length, plane_top)
    drawing.box(top, "m5", 0, vss[0], length, plane_top)
    cuts["via4"] = via_array(drawing, top, "via4", 0.5, vss[0] + 0.5, length - 0.5, plane_top - 0.5, 0.8, 0.8)
    return dict(plane=(vss[0], plane_top), solid=(vdd[1] + HOLE, plane_top), cuts=cuts,
                vdd_label_y=(vss[0] + plane_top) / 2, vss_label_y=(vdd[1] + HOLE + plane_top) / 2)


def draw_rf_band(drawing, top, track, width, band, risers):
    """Metal5 band over the slices, and in every slice a riser: via2 on the rf_in track, metal3
    up into the band, via3, a metal4 pad and via4. Returns the cuts of one riser."""
    left, right = RF_RISER[0] - sum(RF_RISER) / 2, RF_RISER[1] - sum(RF_RISER) / 2
    drawing.box(top, "m5", risers[0] + left - 1.0, band[0], risers[-1] + right + 1.0, band[1])
    for x in risers:
        drawing.box(top, "m3", x + left, track - width / 2, x + right, band[1] - 0.3)
        cuts = {
            "via2": via_array(drawing, top, "via2", x + left + 0.1, track - width / 2 + 0.15, x + right - 0.1,
                              track + width / 2 - 0.15, 0.2, 0.2),
            "via3": via_array(drawing, top, "via3", x + left + 0.1, band[0] + 0.45, x + right - 0.1,
                              band[1] - 0.45, 0.2, 0.2),
            "via4": via_array(drawing, top, "via4", x + left + 0.2, band[0] + 0.5, x + right - 0.2,
                              band[1] - 0.5, 0.8, 0.8),
        }
        drawing.box(top, "m4", x + left, band[0] + 0.3, x + right, band[1] - 0.3)
    return cuts


# Budget inputs that the drawing does not hold
SLICE_LOAD = 15 * 50.0      # input resistance of one slice at 600 MHz, ohm
SLICE_SUPPLY = 0.47e-3      # DC supply current of one slice at tt, A (operating point of the schematic)
FOLLOWER_SUPPLY = 0.08e-3   # the follower's share of it, A
LO_WIRE = 128.3e-15         # extracted capacitance of the heaviest LO line, feed included, F
LO_GATE = 2e-15             # one mixer switch gate, F
MIXER_PATH = 666.0 + 150.0  # switch on-resistance at tt and the crossbar's 150 ohm for one slice


def report(geometry):
    """Prints every long line's resistance against its budget. Returns False on a miss."""
    length, pitch = geometry["length"], geometry["pitch"]
    feeds, taps, width = geometry["feeds"], geometry["taps"], geometry["track_width"]
    supply = geometry["supply"]
    columns = geometry["columns"]
    rows = []
    lines = []

    # rf_in: band and track in parallel. A slice's branch is its riser and the track from the
    # riser to the farther of the slice's own rf_in straps.
    risers, rise = geometry["risers"], geometry["rise"]
    own = [x for x in taps["rf_in"] if risers[0] - pitch < x < risers[0]]
    branch = (budget.via_stack(geometry["riser_cuts"])
              + budget.ohm_per_um([("m3", RF_RISER[1] - RF_RISER[0])]) * rise
              + budget.ohm_per_um([("m2", width["rf_in"])]) * max(risers[0] - x for x in own))
    band = budget.Line("rf_in", risers[0] - 2.0, risers[-1] + 2.0,
                       budget.ohm_per_um([("m5", RF_BAND), ("m2", width["rf_in"])]), [feeds["rf_in"]], risers,
                       branch_ohm=branch)
    series, skew = budget.rf_input(band, SLICE_LOAD)
    lines.append(("rf_in", "metal5 %.1f and metal2 %.1f, fed from the middle" % (RF_BAND, width["rf_in"]),
                  band, series))
    rows.append(("rf_in effective series resistance", series, 1.0, "ohm"))
    rows.append(("rf_in slice to slice", 100 * skew, 0.5, "%"))

    # Supplies: fed at both ends and in the middle
    low, high = supply["plane"]
    pins = geometry["supply_pins"]
    solid = supply["solid"][1] - supply["solid"][0]
    cuts = supply["cuts"]
    count = len(geometry["order"])
    vdd = budget.Line("vdd", 0, length, budget.ohm_per_um([("m5", high - low), ("m4", high - low), ("m2", 1.5)]),
                      pins, [(c + 0.5) * pitch for c in columns],
                      branch_ohm=budget.via_stack({"via4": cuts["via4"] // count, "via3": cuts["via3"] // count,
                                                   "via2": cuts["via2_vdd"] // count}))
    vss = budget.Line("vss", 0, length,
                      budget.ohm_per_um([("m3", solid), ("m3", 1.5), ("m2", 1.5), ("m1", 1.5)]),
                      pins, [(c + 0.5) * pitch for c in columns],
                      branch_ohm=budget.via_stack({"via2": cuts["via2_vss"] // count,
                                                   "via1": cuts["via1"] // count}))
    drop, mutual, shared = budget.supply([vdd, vss], SLICE_SUPPLY)
    lines.append(("vdd", "metal5 and metal4 %.1f, metal2 1.5, ends and middle" % (high - low), vdd, None))
    lines.append(("vss", "metal3 %.1f, metal2 and metal1 1.5, ends and middle" % (solid + 1.5), vss, None))

    # The output row's rails, fed from the planes through the lane of every column. The follower
    # current is counted twice, on the planes with the whole slice and again on these rails.
    link = geometry["link"]
    cuts = link["cuts"]
    centres = [(c + 0.5) * pitch for c in columns]
    vdd_link = (budget.ohm_per_um([("m4", link["lane"])]) * link["vdd"]
                + budget.via_stack({"via3": cuts["via3"], "via2": cuts["via2_vdd"]}))
    vss_link = budget.ohm_per_um([("m3", link["lane"])]) * link["vss"] + budget.via_stack({"via2": cuts["via2_vss"]})
    vdd_output = budget.Line("vdd_out", 0, length, budget.ohm_per_um([("m3", 1.5), ("m2", 1.5)]), link["feeds"],
                             centres, feed_ohm=vdd_link)
    vss_output = budget.Line("vss_out", 0, length, budget.ohm_per_um([("m3", 1.5), ("m2", 1.5), ("m1", 1.5)]),
                             link["feeds"],
                             centres, feed_ohm=vss_link)
    drop_output, mutual_output, _ = budget.supply([vdd_output, vss_output], FOLLOWER_SUPPLY)
    lines.append(("vdd_out", "metal3 and metal2 1.5, fed by a %.2f ohm link a column" % vdd_link,
                  vdd_output, None))
    lines.append(("vss_out", "metal3 to metal1 1.5, fed by a %.2f ohm link a column" % vss_link,
                  vss_output, None))
    rows.append(("supply drop to the farthest slice, vdd and vss", 1e3 * drop, 10.0, "mV"))
    rows.append(("supply drop to the farthest follower, vdd and vss", 1e3 * (drop + drop_output), 10.0, "mV"))
    for name in ("vdd", "vss"):
        rows.append(("%s path shared by every slice" % name, shared[name], 0.5, "ohm"))
    for name in ("vdd", "vss"):
        rows.append(("%s largest transfer resistance of two slices" % name, mutual[name], 0.5, "ohm"))
    for name in ("vdd_out", "vss_out"):
        rows.append(("%s largest transfer resistance of two followers" % name, mutual_output[name], 0.5, "ohm"))

    # LO lines, fed near the middle
    delays = {}
    for name in ("lo0", "lo1", "lo2", "lo3"):
        start, end = geometry["lo_span"][name]
        line = budget.Line(name, start, end, budget.ohm_per_um([("m4", width[name] + LO_WIDEN[name])]), [feeds[name]],
                           taps[name],
                           feed_ohm=geometry["lo_feed_ohm"][name])
        delays[name] = budget.spread(line.elmore(LO_WIRE, LO_GATE))
        lines.append((name, "metal4 %.2f over %.0f um, fed %+.0f um off its middle" % (
            width[name] + LO_WIDEN[name], end - start, feeds[name] - (start + end) / 2), line, None))
    worst = max(delays, key=delays.get)
    rows.append(("LO delay spread between slices (%s)" % worst, 1e12 * delays[worst], 1.0, "ps"))

    # Group outputs: resistance a slice, compared across the groups phase by phase
    per_group = {}
    for phase in range(4):
        for group in (1, 2, 4, 8):
            name = "grp%d_%d" % (group, phase)
            start, end = geometry["drawn"][name]
            line = budget.Line(name, start, end, budget.ohm_per_um([("m2", width[name])]), [feeds[name]],
                               taps[name], branch_ohm=budget.CUT["via1"])
            per_group[name] = budget.per_slice(line)
            if phase == 0:
                lines.append(("grp%d_*" % group, "metal2 %.1f over %.0f um, fed from the middle"
                              % (width[name], end - start), line, per_group[name]))
    skews = {phase: budget.spread(per_group["grp%d_%d" % (g, phase)] for g in (1, 2, 4, 8)) for phase in range(4)}
    phase = max(skews, key=skews.get)
    rows.append(("group resistance a slice, max - min over groups (phase %d)" % phase, skews[phase],
                 0.02 * MIXER_PATH, "ohm"))

    for name in ("pd", "vbp", "vbq", "vbf"):
        line = budget.Line(name, 0, length, budget.ohm_per_um([("m2", width[name])]), [0.5], taps[name])
        lines.append((name, "metal2 %.1f, fed from the left end" % width[name], line, None))

    print("\nLong lines (ohm)")
    print("  %-8s %-58s %10s %9s %8s %9s" % ("line", "drawn", "end to end", "a pitch", "branch", "effective"))
    for name, drawn, line, effective in lines:
        print("  %-8s %-58s %10.2f %9.4f %8.3f %9s" % (name, drawn, line.end_to_end, line.r_per_um * pitch,
                                                     line.branch_ohm, "" if effective is None else "%.3f" % effective))
    print("  The effective figure of rf_in is its series resistance to the fifteen inputs. That of a group")
    print("  output is its resistance a slice for phase 0 with its via1, against a mixer path of %.0f ohm." % MIXER_PATH)
    print("\nBudgets")
    missed = []
    for what, value, limit, unit in rows:
        if value > limit:
            missed.append(what)
        print("  %-62s %8.3f %-3s at most %-6g %s" % (what, value, unit, limit, "MISSED" if value > limit else "met"))
    if missed:
        print("slice_array.py: missed %s" % ", ".join(missed), file=sys.stderr)
    return not missed


def draw_output_rails(drawing, top, rails, length, pitch):
    """The output row's rails: vss on metal1 to metal3, vdd on metal2 and metal3. The rails' own
    via2 stay out of each column's supply lane, which has cuts of its own."""
    vss, vdd = rails["vss"], rails["vdd"]
    for layer in ("m1", "m2", "m3"):
        drawing.box(top, layer, 0, vss[0], length, vss[1])
    for layer in ("m2", "m3"):
        drawing.box(top, layer, 0, vdd[0], length, vdd[1])

    def clear(x):
        lane = x % pitch
        return not SUPPLY_LANE[0] - 0.5 < lane < SUPPLY_LANE[1] + 0.5

    x = 0.4
    while x + 0.8 < length:
        drawing.via(top, "via1", x, sum(vss) / 2, 0.15)
        if clear(x + 0.4):
            drawing.via(top, "via2", x + 0.4, sum(vss) / 2, 0.2)
            drawing.via(top, "via2", x + 0.4, sum(vdd) / 2, 0.2)
        x += 0.8


def frame_of(devices):
    """Heights of every row, rail, channel and band of a slice, bottom up."""
    frame = {}

    def tallest(row):
        return max(devices[d].box.height() for _, d, _ in ROWS[row]["pfets"] + ROWS[row]["nfets"])

    frame["rails_lna"] = {"vss": (0.0, 1.5), "vdd": (2.0, 3.5)}
    frame["row_lna"] = 4.5 + tallest("lna")
    frame["plane_top"] = frame["row_lna"] + 0.5
    frame["tracks_lna"], widths_lna, top = channel(frame["row_lna"] + 1.5, CHANNELS["lna"])
    frame["band"] = (top + 1.0, top + 1.0 + RF_BAND)
    caps_top = frame["band"][1] + 3.5 + max(devices[d].box.height() for d in ("xcg", "buffer_xcg"))
    rail = caps_top + 2.0
    frame["rails_output"] = {"vss": (rail, rail + 1.5), "vdd": (rail + 2.0, rail + 3.5)}
    frame["row_output"] = rail + 4.5 + tallest("output")
    frame["tracks_output"], widths_output, frame["channel_output_top"] = channel(frame["row_output"] + 1.5,
                                                                                CHANNELS["output"])
    frame["cout_floor"] = frame["channel_output_top"] + 3.5
    frame["tracks_mixer"], widths_mixer, _ = channel(frame["cout_floor"] + devices["xcout"].box.height() + 2.0,
                                                     CHANNELS["mixer"])
    widths_output.update(widths_mixer)
    frame["widths"] = dict(widths_lna, **widths_output)
    return frame


def main():
    generate_devices(DEVICES, DEVICE_DIR)
    drawing = Drawing()
    devices = {name: Device(drawing, name, DEVICES[name][0], DEVICE_DIR, "slice_") for name in DEVICES}

    # Bottom up: main rails, LNA row and channel, rf_in band, small capacitors, the output row's
    # rails, output row and its channel with the LO band, coupling capacitor, group channel
    frame = frame_of(devices)
    lna_tracks, widths = frame["tracks_lna"], frame["widths"]
    output_tracks = dict(frame["tracks_output"], **frame["tracks_mixer"])

    # One slice cell for each group, as the outputs differ only in their tracks
    slices = {}
    for group in (None, 1, 2, 4, 8):
        name = "slice_dummy" if group is None else "slice_g%d" % group
        part = Slice(drawing, devices, name, group)
        part.draw(frame)
        part.local_tracks(widths, (frame["tracks_lna"]["vss"], frame["tracks_mixer"]["vss"]))
        slices[group] = part

    pitch = max(part.width for part in slices.values())
    top = drawing.layout.create_cell("slice_array")
    order = [None] + GROUPS + [None]
    for position, group in enumerate(order):
        top.insert(db.DCellInstArray(slices[group].cell.cell_index(), db.DTrans(db.DVector(position * pitch, 0))))
    length = len(order) * pitch
    columns = [position for position, group in enumerate(order) if group is not None]
    middle = columns[len(columns) // 2]

    # Taps of every net on its track, in array coordinates
    taps = {}
    for position in columns:
        for net, x, _ in slices[order[position]].ups:
            taps.setdefault(net, []).append(position * pitch + x)

    # Channel tracks: LO lines, bias lines and shields over the whole array, group outputs over
    # their taps. Every middle-fed line has its pin at the middle slice's tap of the same phase.
    feeds = {}
    for name in ["lo%d" % k for k in range(4)] + sorted(GROUP_LINES):
        feeds[name] = middle * pitch + slices[order[middle]].tap_x(
            name if name.startswith("lo") else "grp%d_%s" % (order[middle], name[-1]))
    drawn = {}
    for row in ("lna", "output", "mixer"):
        for name, width, _ in CHANNELS[row]:
            if name in GROUP_LINES:
                start, end = group_span(name, taps[name], feeds[name], pitch)
            elif name in LO_LINES or name in SHIELDS:
                continue
            elif name in GLOBAL:
                start, end = (BIAS_LINKS[name][0], length) if name in BIAS_LINKS else (0.0, length)
            else:
                continue
            y = frame["tracks_" + row][name]
            drawing.box(top, "m2", start, y - width / 2, end, y + width / 2)
            drawn.setdefault(name, (start, end))

    # pd joins its two tracks on metal1 left of the array, where nothing else runs
    for name, (left, right) in BIAS_LINKS.items():
        low, high = lna_tracks[name], output_tracks[name]
        drawing.box(top, "m1", left, low - 0.3, right, high + 0.3)
        for y in (low, high):
            drawing.via(top, "via1", (left + right) / 2, y, 0.15)

    # LO lines on metal4 over their taps, the shields over the same span, and each line fed on
    # metal5 from the top edge through a gap between coupling capacitors, clear of their plates
    top_edge = frame["tracks_mixer"]["vss"] + widths["vss"] / 2
    capacitor = slices[order[middle]].capacitor_x
    gaps = {k: ((middle + k) * pitch + capacitor[1] + (middle + k + 1) * pitch + capacitor[0]) / 2 for k in (0, 1)}
    lo_span = {}
    lo_feed_ohm = {}
    for name in LO_LINES:
        gap, side = FEED_GAPS[name]
        x = gaps[gap] + side * FEED_OFFSET
        y, half = output_tracks[name], widths[name] / 2
        feeds[name] = x
        lo_span[name] = (min(taps[name] + [x]) - 1.5, max(taps[name] + [x]) + 1.5)
        drawing.box(top, "m4", lo_span[name][0], y - half, lo_span[name][1], y + half + LO_WIDEN[name])
        drawing.box(top, "m4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        drawing.via(top, "via4", x, y, 0.8)
        drawing.box(top, "m5", x - FEED_WIDTH / 2, y - 0.8, x + FEED_WIDTH / 2, top_edge)
        lo_feed_ohm[name] = (budget.ohm_per_um([("m5", FEED_WIDTH)]) * (top_edge - y)
                             + budget.via_stack({"via4": 1}))
    for name in SHIELDS:
        y = output_tracks[name]
        left = min([span[0] for span in lo_span.values()] + [x - 1.5 for x in taps[name]])
        right = max([span[1] for span in lo_span.values()] + [x + 1.5 for x in taps[name]])
        drawing.box(top, "m4", left, y - widths[name] / 2, right, y + widths[name] / 2)

    # Supplies: vss on metal1 and metal2 under a metal3 plane, vdd on metal2 under metal4 and
    # metal5, and the output row's rails fed from the planes in every column
    supply = draw_supplies(drawing, top, frame["rails_lna"], frame["row_lna"], length)
    draw_output_rails(drawing, top, frame["rails_output"], length, pitch)

    # rf_in: a metal5 band over the slices, one riser from the rf_in track in every slice
    band = frame["band"]
    risers = [position * pitch + sum(RF_RISER) / 2 for position in columns]
    riser_cuts = draw_rf_band(drawing, top, lna_tracks["rf_in"], widths["rf_in"], band, risers)

    # Port labels where each line is fed
    feeds["rf_in"] = risers[len(risers) // 2]
    drawing.label(top, "m5_label", "rf_in", feeds["rf_in"], sum(band) / 2)
    for name in LO_LINES:
        drawing.label(top, "m5_label", name, feeds[name], top_edge - 0.8)
    for name in sorted(GROUP_LINES):
        drawing.label(top, "m2_label", name, feeds[name], output_tracks[name])
    for name, y in (("pd", lna_tracks["pd"]), ("vbp", lna_tracks["vbp"]), ("vbq", output_tracks["vbq"]),
                    ("vbf", output_tracks["vbf"])):
        feeds[name] = 0.5
        drawing.label(top, "m2_label", name, 0.5, y)
    # The supplies have a pin in the middle as well as at both ends, because the middle slices
    # sit farthest from the ends and lose gain to their supply drop first.
    supply_pins = [0.5, length / 2, length - 0.5]
    for x in supply_pins:
        drawing.label(top, "m5_label", "vdd", x, supply["vdd_label_y"])
        drawing.label(top, "m3_label", "vss", x, supply["vss_label_y"])

    rails = frame["rails_output"]
    link = dict(cuts=slices[None].link_cuts, lane=SUPPLY_LANE[1] - SUPPLY_LANE[0],
                vss=sum(rails["vss"]) / 2 - supply["plane"][1], vdd=sum(rails["vdd"]) / 2 - supply["plane"][1],
                feeds=[position * pitch + sum(SUPPLY_LANE) / 2 for position in range(len(order))])
    geometry = dict(length=length, pitch=pitch, columns=columns, order=order, taps=taps, drawn=drawn,
                    feeds=feeds, risers=risers, riser_cuts=riser_cuts, rise=band[1] - lna_tracks["rf_in"],
                    track_width=widths, supply=supply, supply_pins=supply_pins, link=link,
                    lo_span=lo_span, lo_feed_ohm=lo_feed_ohm)
    # A drawing that misses a budget is not written, so that make does not take it for built
    if not report(geometry):
        if os.path.exists(OUTPUT):
            os.remove(OUTPUT)
        sys.exit(1)

    drawing.write(OUTPUT)
    print("slice_array.py: wrote %s, %.1f x %.1f um, slice pitch %.2f um"
          % (os.path.relpath(OUTPUT, ROOT), top.dbbox().width(), top.dbbox().height(), pitch))


if __name__ == "__main__":
    main()
