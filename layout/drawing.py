"""Kit devices from Magic's generators, and the klayout.db drawing they are placed in."""

import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "nwell": (64, 20), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44),
    "m1_label": (68, 5), "m2_label": (69, 5), "m3_label": (70, 5), "m4_label": (71, 5), "m5_label": (72, 5),
}
# Device layers, which the devices' own cells bring in
DEVICE_LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20)}
BOUNDARY = (235, 4)

STRAP = 0.3      # metal1 strap width
LANE = 0.35      # strap centre outside a device's box
SPACE = 0.4      # between straps of neighbouring devices
WELL_GAP = 1.2   # between the pfets' last strap and the first nfet's
MIM_STRAP = 0.6
GRID = 0.005
SUPPLIES = ("vdd", "vss")

# Generator parameters that pass DRC and LVS here: one finger, the guard ring's metal on its
# bottom side only and the gate contact on top
MOS = "nf 1 m 1 guard 1 topc 1 botc 0 viagb 100 viagt 0 viagl 0 viagr 0"
RES = "guard 1 viagb 100 viagt 0 viagl 0 viagr 0"


def generate_devices(devices, directory):
    """Runs Magic once for {name: (generator, parameters)}, one GDS a device in directory."""
    os.makedirs(directory, exist_ok=True)
    lines = []
    for name, (generator, params) in sorted(devices.items()):
        lines += ["load %s" % name, "box 0 0 0 0",
                  "magic::gencell sky130::%s %s_0 %s" % (generator, name, params),
                  "gds write %s.gds" % name]
    lines.append("quit -noprompt")
    script = os.path.join(directory, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    log = os.path.join(directory, "magic.log")
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"],
                                cwd=directory, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    with open(log) as handle:
        text = handle.read()
    # The generators clip a size silently to their limits and say so only in the log
    if result.returncode != 0 or "must be" in text or "rror" in text:
        sys.exit("%s: Magic failed to generate the devices, see %s" % (os.path.basename(sys.argv[0]), log))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, cell, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = [round(v / GRID) * GRID for v in (x0, y0, x1, y1)]
        cell.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(path, options)


class Device:
    """One generated device as a cell, with its terminals found from its metal."""

    def __init__(self, drawing, name, generator, directory, prefix):
        source = db.Layout()
        source.read(os.path.join(directory, name + ".gds"))
        self.cell = drawing.layout.create_cell(prefix + name)
        self.cell.copy_tree(source.cell(name))
        self.cell.flatten(True)
        boundary = drawing.layout.find_layer(*BOUNDARY)
        if boundary is not None:
            self.cell.clear(boundary)
        self.box = self.cell.dbbox()
        self.name = name
        self.generator = generator
        self.pfet = generator.startswith("sky130_fd_pr__pfet")

        def own(layer):
            return drawing.layout.find_layer(*DEVICE_LAYERS[layer])

        def shapes(layer):
            region = db.Region(self.cell.begin_shapes_rec(drawing.index[layer])).merged()
            return [polygon.bbox().to_dtype(drawing.layout.dbu) for polygon in region.each()]

        who = os.path.basename(sys.argv[0])
        metal1 = sorted(shapes("m1"), key=lambda b: b.bottom)
        if generator.startswith("sky130_fd_pr__cap_mim"):
            self.plate = shapes("m3")[0]
            self.top = max(shapes("m4"), key=lambda b: b.area())
            self.capm = shapes("capm")[0]
        elif "res_" in generator:
            if len(metal1) != 3:
                raise SystemExit("%s: %s has %d metal1 shapes, expected 3" % (who, name, len(metal1)))
            self.ring, self.bottom, self.top = metal1
        else:
            gates = db.Region(self.cell.begin_shapes_rec(own("poly"))) & \
                db.Region(self.cell.begin_shapes_rec(own("diff")))
            gates = sorted((p.bbox().to_dtype(drawing.layout.dbu) for p in gates.merged().each()),
                           key=lambda b: b.left)
            diffusion = db.Region(self.cell.begin_shapes_rec(own("diff"))).merged()
            self.channel = (diffusion.bbox().to_dtype(drawing.layout.dbu), gates)
            self.tap = db.Region(self.cell.begin_shapes_rec(own("tap"))).bbox().to_dtype(drawing.layout.dbu)
            if len(metal1) == 4:
                self.ring = metal1[0]
                self.gate = metal1[3]
                self.left, self.right = sorted(metal1[1:3], key=lambda b: b.left)
            else:
                self.fingers(drawing, metal1, own("poly"), who)
        self.box = self.cell.dbbox()

    def fingers(self, drawing, metal1, poly, who):
        """Joins a multi-finger transistor into three terminals. At l = 0.15 and 0.18 um the
        generator contacts the gates alternately at the bottom and the top and leaves them
        apart, so a poly bar above the diffusion joins the fingers and a metal1 bar the top
        contacts. Sources and drains are joined on metal2 inside the ring."""
        self.ring, rest = metal1[0], metal1[1:]
        strips = sorted((b for b in rest if b.height() > 0.3), key=lambda b: b.left)
        pads = [b for b in rest if b.height() <= 0.3]
        top = [b for b in pads if b.bottom > strips[0].top]
        count = len(strips) - 1
        if count < 3 or count % 2 == 0 or len(top) != count // 2 or len(pads) != count:
            raise SystemExit("%s: %s has %d strips and %d gate contacts, expected an odd finger count"
                             % (who, self.name, len(strips), len(pads)))
        diffusion, gates = self.channel
        if len(gates) != count:
            raise SystemExit("%s: %s has %d gates over its diffusion, expected %d" % (who, self.name, len(gates), count))

        cell = self.cell
        bar = db.DBox(min(b.left for b in top), top[0].bottom, max(b.right for b in top), top[0].top)
        cell.shapes(drawing.index["m1"]).insert(bar)
        # Alone, a bottom contact's metal1 is under the least area
        bottom = [b for b in pads if b not in top]
        cell.shapes(drawing.index["m1"]).insert(db.DBox(min(b.left for b in bottom), bottom[0].bottom,
                                                        max(b.right for b in bottom), bottom[0].top))
        cell.shapes(poly).insert(db.DBox(min(g.left for g in gates), diffusion.top + 0.1,
                                                          max(g.right for g in gates), bar.top + 0.05))
        for parity in (0, 1):
            picked = strips[parity::2]
            y = picked[0].bottom + 0.16 if parity == 0 else picked[0].top - 0.16
            for strip in picked:
                x = strip.center().x
                cell.shapes(drawing.index["m1"]).insert(db.DBox(x - 0.13, y - 0.16, x + 0.13, y + 0.16))
                cell.shapes(drawing.index["via1"]).insert(db.DBox(x - 0.075, y - 0.075, x + 0.075, y + 0.075))
            cell.shapes(drawing.index["m2"]).insert(db.DBox(picked[0].center().x - 0.13, y - 0.16,
                                                            picked[-1].center().x + 0.13, y + 0.16))
        self.gate = bar
        self.left, self.right = strips[0], strips[-1]


def junctions(diffusion, gates):
    """Source and drain areas and perimeters (um2, um) of a transistor from its diffusion and
    its gates over it, the strips alternating from the source at the left: (ad, as, pd, ps).
    A perimeter counts the field edges and one gate edge of width w, as the kit's single-finger
    figures 2 (w + strip) do."""
    if not gates:
        raise ValueError("no gate over the diffusion")
    width = diffusion.height()
    edges = [diffusion.left] + [x for g in gates for x in (g.left, g.right)] + [diffusion.right]
    strips = [edges[k + 1] - edges[k] for k in range(0, len(edges), 2)]
    if min(strips) <= 0:
        raise ValueError("gates overlap or leave the diffusion")
    found = {}
    for k, strip in enumerate(strips):
        terminal = "s" if k % 2 == 0 else "d"
        outer = k in (0, len(strips) - 1)
        area, perimeter = found.get(terminal, (0.0, width))
        found[terminal] = (area + strip * width, perimeter + 2 * strip + (width if outer else 0.0))
    return found["d"][0], found["s"][0], found["d"][1], found["s"][1]


def via_array(drawing, cell, layer, x0, y0, x1, y1, size, space):
    """Cuts on a grid inside the box, centred in it. Returns how many."""
    step = size + space
    nx = max(1, int((x1 - x0 - size) // step) + 1)
    ny = max(1, int((y1 - y0 - size) // step) + 1)
    left = (x0 + x1) / 2 - (nx - 1) * step / 2
    bottom = (y0 + y1) / 2 - (ny - 1) * step / 2
    for i in range(nx):
        for j in range(ny):
            drawing.via(cell, layer, left + i * step, bottom + j * step, size)
    return nx * ny


def channel(bottom, tracks):
    """Track centres and widths from the channel's bottom edge. Returns them and the top edge."""
    y, track_y, track_width = bottom, {}, {}
    for name, width, space in tracks:
        track_y[name] = y + width / 2
        track_width[name] = width
        y += width + space
    return track_y, track_width, y


class Strapping:
    """Devices hung from the top of a row on its rails, every terminal strapped on metal1: down
    to the rail for a supply, up to its track in the channel above for any other net. The user
    sets cell, devices, rails, row_top and track_y, and collects ups."""

    def __init__(self, drawing, devices, cell):
        self.drawing = drawing
        self.devices = devices
        self.cell = cell
        self.ups = []       # (net, x, track y) of metal1 straps that end on a channel track

    def net(self, name):
        return name

    def strap_width(self, net):
        return STRAP

    def gate_strap(self, gate):
        return gate.width()

    def lane_offset(self, part, width):
        """Distance of a terminal strap's centre outside the device's box."""
        return LANE + (width - STRAP) / 2

    def place(self, device, x, top):
        box = self.devices[device].box
        offset = db.DVector(x - box.left, top - box.top)
        self.cell.insert(db.DCellInstArray(self.devices[device].cell.cell_index(), db.DTrans(offset)))
        return offset

    def strap_up(self, net, x, y, width=STRAP):
        self.drawing.box(self.cell, "m1", x - width / 2, y, x + width / 2, self.track_y[net] + 0.3)
        self.ups.append((net, x, self.track_y[net]))

    def strap_down(self, net, x, y, width=STRAP):
        bottom = self.rails["vss"][0] if net == "vss" else self.rails["vdd"][0] + 0.05
        self.drawing.box(self.cell, "m1", x - width / 2, bottom, x + width / 2, y)
        if net == "vdd":
            self.drawing.via(self.cell, "via1", x, sum(self.rails["vdd"]) / 2, 0.15)

    def terminal(self, net, x, y, width=STRAP):
        net = self.net(net)
        if net in SUPPLIES:
            self.strap_down(net, x, y, width)
        else:
            self.strap_up(net, x, y, width)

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
        """Places a transistor with its box's left edge at x. Returns the right edge of its
        right strap."""
        part = self.devices[device]
        offset = self.place(device, x, self.row_top)
        left, gate, right = [b.moved(offset) for b in (part.left, part.gate, part.right)]
        box = part.box.moved(offset)
        width_left, width_right = self.strap_width(self.net(nets[0])), self.strap_width(self.net(nets[2]))
        lane_left = box.left - self.lane_offset(part, width_left)
        lane_right = box.right + self.lane_offset(part, width_right)

        # Strips jog out of the ring at their top, past the gate contact
        self.drawing.box(self.cell, "m1", lane_left - width_left / 2, left.top - 0.3, left.right, left.top)
        self.drawing.box(self.cell, "m1", right.left, right.top - 0.3, lane_right + width_right / 2, right.top)
        self.terminal(nets[0], lane_left, left.top, width_left)
        self.terminal(nets[2], lane_right, right.top, width_right)
        self.strap_up(self.net(nets[1]), gate.center().x, gate.bottom, self.gate_strap(gate))
        self.ring(part.pfet, part.ring.moved(offset))
        return lane_right + width_right / 2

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
