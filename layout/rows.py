"""Row drawing of a small block straight from its circuit: the flattened devices in rows of
pfet and nfet groups on their rails, one metal2 track a net in the channel above each row,
metal3 columns between the rows, supply bands on metal4 and metal5 and trunks at both sides."""

import fnmatch
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import line_budget as budget  # noqa: E402
import netlist  # noqa: E402
from drawing import (GRID, LANE, MIM_STRAP, MOS, RES, ROOT, SPACE, STRAP, SUPPLIES, WELL_GAP, Device,  # noqa: E402
                     Drawing, Strapping, channel, generate_devices, via_array)

TRACK = 0.4          # metal2 track width and space
COLUMN = 0.4         # metal3 column width, up to 1 um for a wide net
COLUMN_PITCH = 0.8
SUPPLY_STRAP = 1.0   # metal1 from a supply terminal to its rail
RAILS = {"vss": (0.0, 1.5), "vdd": (2.0, 3.5)}
ROW_GAP = 1.0        # from a channel's top to the next row's vss rail
TRUNK = 6.0          # metal4 vdd and metal5 vss at each side
TRUNK_GAP = 2.0
STACK_PITCH = 4.0    # rail to band via stacks
MIM_GAP = 3.0        # capacitors to the first row's rails
EXIT = 2.0           # metal3 of a net that leaves on the top edge
KEEP = 0.35          # least metal3 space kept by the columns
SHARE_GAP = 0.6      # metal2 between two nets on one track height
IMPLANT_GAP = 0.4   # between the boxes of neighbouring rings
RING_SIDE = 0.17     # guard ring tap across
WIDEST = 2.0         # metal1 over 3 um wide needs 0.28 um of space, so no strap or pad is wider

# Resistor generators of fixed width; other widths take the 0.69 um generator opened up
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def snap(value):
    return round(value / GRID) * GRID


def name_of(value):
    return ("%g" % value).replace(".", "p")


class Unit:
    """One drawn device: a finger of a transistor, a segment of a resistor, or a capacitor."""

    def __init__(self, name, element, key, nets):
        self.name = name
        self.element = element
        self.key = key
        self.nets = nets     # (left, gate, right), (bottom, top) or (top plate, bottom plate)

    @property
    def kind(self):
        return self.element.kind

    @property
    def pfet(self):
        return "pfet" in self.element.model


def generator(element, width, length, fingers=1):
    """Generator and parameters of one unit."""
    model = element.model
    if element.kind == "mos":
        return model, "w %g l %g %s" % (width, length, MOS.replace("nf 1 ", "nf %d " % fingers))
    if element.kind == "res":
        if model != netlist.KIT + "res_high_po":
            raise SystemExit("rows.py: %s: only res_high_po is drawn, not %s" % (element.name, model))
        fixed = RESISTOR_WIDTHS.get(round(width, 2))
        if fixed:
            return "%s_%s" % (model, fixed), "w %g l %g %s" % (width, length, RES)
        if not 0.35 <= width <= 2:
            raise SystemExit("rows.py: %s: no generator draws res_high_po at w = %g" % (element.name, width))
        return model + "_0p69", "w %g l %g wmin 0.35 wmax 2 %s" % (width, length, RES)
    extra = " wmax 40 lmax 40" if max(width, length) > 30 else ""
    return model, "w %g l %g%s" % (width, length, extra)


MULTI_FINGER_LENGTH = 0.3   # um


def finger_count(width, limit):
    """Odd finger count of a multi-finger unit: the fewest fingers no wider than limit whose
    width lies on the grid, none under 1 um, or 1. The strips then run from a source at the
    left to a drain at the right."""
    if not limit or width <= limit:
        return 1
    least = int(math.ceil(width / limit - 1e-9))
    least += 1 - least % 2
    counts = [n for n in range(least, least + 12, 2) if width / n >= 1.0]
    if not counts:
        return 1
    return next((n for n in counts if abs(snap(width / n) * n - width) < 1e-6), counts[0])


def ring_reaches(element):
    body = element.nets["b"]
    if body != ("vdd" if "pfet" in element.model else "vss"):
        raise SystemExit("rows.py: %s has its body on %s, which its guard ring can't reach" % (element.name, body))


def centroid(counts):
    """A symmetric order of unit devices, {name: count} in priority order: each half spreads
    every device evenly, the odd units sit in the middle."""
    half = []
    for rank, (name, count) in enumerate(counts.items()):
        for k in range(count // 2):
            half.append(((k + 0.5) / (count // 2), rank, name))
    left = [name for _, _, name in sorted(half)]
    middle = [name for name, count in counts.items() if count % 2]
    return left + middle + left[::-1]


class Block:
    """Reads the circuit, splits and places its devices by the placement list, draws and
    writes the GDS. placement is a list of rows from the bottom, each a list of groups, each a
    list of name patterns (fnmatch on the flattened names, the most specific pattern wins) or
    a dict {"centroid": [names]} of matched devices drawn as interleaved units."""

    def __init__(self, name, circuits, placement, exits, wide=None, finger=6.5, segment=10.0, packed=False,
                 fingers=None, track=(TRACK, TRACK), over_ring=False):
        self.name = name
        self.over_ring = over_ring    # terminal straps over the sides of the guard ring
        self.track, self.track_space = track   # metal2 track width and space
        self.fingers = fingers        # widest finger of a multi-finger unit, None for single fingers
        self.packed = packed          # nets share track heights where their spans don't overlap
        self.placement = placement
        self.exits = exits            # port: "left", "right" or "top"
        self.wide = wide or {}        # net: metal2 width of its track and metal1 width of its straps
        self.finger = finger
        self.segment = segment
        self.output = os.path.join(ROOT, "build", "gds", name + ".gds")
        self.device_dir = os.path.join(ROOT, "build", "layout", name)
        subckts = netlist.read([os.path.join(ROOT, path) for path in circuits])
        self.elements, self.ports = netlist.flatten(subckts, name)
        self.devices = {}             # key: (generator, parameters)
        self.notes = []

    # Units

    def key(self, element, width, length, fingers=1):
        model = element.model[len(netlist.KIT):]
        key = "%s_w%s_l%s" % (model, name_of(width), name_of(length))
        if fingers > 1:
            key += "_nf%d" % fingers
        self.devices[key] = generator(element, width, length, fingers)
        return key

    def finger_unit(self, element, fingers):
        width = snap(element.params["w"] / fingers)
        if abs(width * fingers - element.params["w"]) > 1e-6:
            self.notes.append("%s: %d fingers of %.3f um draw %.3f um for %.3f um"
                              % (element.name, fingers, width, width * fingers, element.params["w"]))
        ring_reaches(element)
        key = self.key(element, width, element.params["l"], fingers)
        return [Unit(element.name, element, key, (element.nets["s"], element.nets["g"], element.nets["d"]))]

    def mos_units(self, element, count):
        width = snap(element.params["w"] / count)
        if abs(width * count - element.params["w"]) > 0.002 * element.params["w"]:
            self.notes.append("%s: %d units of %.3f um draw %.3f um for %.3f um"
                              % (element.name, count, width, width * count, element.params["w"]))
        ring_reaches(element)
        key = self.key(element, width, element.params["l"])
        nets = (element.nets["s"], element.nets["g"], element.nets["d"])
        return [Unit(element.name if count == 1 else "%s.%d" % (element.name, k), element, key, nets)
                for k in range(count)]

    def res_units(self, element):
        if element.nets["b"] != "vss":
            raise SystemExit("rows.py: %s has its body on %s, not vss" % (element.name, element.nets["b"]))
        count = max(1, int(math.ceil(element.params["l"] / self.segment - 1e-9)))
        key = self.key(element, element.params["w"], snap(element.params["l"] / count))
        nodes = [element.nets["r1"]] + ["%s.%d" % (element.name, k) for k in range(1, count)] + [element.nets["r2"]]
        return [Unit(element.name if count == 1 else "%s.%d" % (element.name, k), element, key,
                     (nodes[k], nodes[k + 1])) for k in range(count)]

    def units_of(self, element):
        if element.kind == "mos":
            fingers = finger_count(element.params["w"], self.fingers)
            # Magic's generator joins the gate contacts of its fingers in the alternating pattern
            # that drawing.py straps only below this length, so longer devices are drawn as units
            if fingers > 1 and element.params["l"] < MULTI_FINGER_LENGTH:
                return self.finger_unit(element, fingers)
            # The fewest units under the finger limit whose width lies on the grid, so that the
            # drawn total is exact
            width = element.params["w"]
            least = max(1, int(math.ceil(width / self.finger - 1e-9)))
            count = next((n for n in range(least, least + 4) if abs(snap(width / n) * n - width) < 1e-6), least)
            return self.mos_units(element, count)
        if element.kind == "res":
            return self.res_units(element)
        key = self.key(element, element.params["w"], element.params["l"])
        return [Unit(element.name, element, key, (element.nets["top"], element.nets["bottom"]))]

    def assign(self):
        """Rows of groups of units, and the capacitors."""
        by_name = {e.name: e for e in self.elements}
        patterns = []
        centroids = set()
        for row, groups in enumerate(self.placement):
            for group, spec in enumerate(groups):
                if isinstance(spec, dict):
                    for name in spec["centroid"]:
                        if name not in by_name:
                            raise SystemExit("rows.py: the placement names %s, which %s lacks" % (name, self.name))
                        centroids.add(name)
                else:
                    for rank, pattern in enumerate(spec):
                        patterns.append((pattern, row, group, rank))
        rows = [[[] for _ in groups] for groups in self.placement]
        self.capacitors = []
        for index, element in enumerate(self.elements):
            if element.kind == "mim":
                self.capacitors += self.units_of(element)
                continue
            if element.name in centroids:
                continue
            found = [(len(p.replace("*", "")), -rank, row, group, rank) for p, row, group, rank in patterns
                     if fnmatch.fnmatchcase(element.name, p)]
            if not found:
                raise SystemExit("rows.py: no placement for %s" % element.name)
            _, _, row, group, rank = max(found)
            rows[row][group].append((rank, index, element))

        self.rows = []
        self.unit_nets = set()
        for row, groups in enumerate(self.placement):
            placed = []
            for group, spec in enumerate(groups):
                if isinstance(spec, dict):
                    placed.append(self.matched(spec["centroid"], by_name, spec.get("dummies", False)))
                    continue
                units = []
                for _, _, element in sorted(rows[row][group], key=lambda item: item[:2]):
                    units += self.units_of(element)
                placed.append([u for u in units if u.kind == "mos" and u.pfet]
                              + [u for u in units if not (u.kind == "mos" and u.pfet)])
            placed = [group for group in placed if group]
            if placed:
                self.rows.append(placed)
            self.unit_nets |= {n for group in placed for unit in group for n in unit.nets}

    def matched(self, names, by_name, dummies):
        """Units of one size for every device of a matched set, the smallest device's, in a
        common-centroid order, with a dummy unit at each end if asked for. A dummy has every
        terminal on its body's supply, so that LVS drops it."""
        elements = [by_name[name] for name in names]
        kinds = {(e.kind, "pfet" in e.model, e.params["l"]) for e in elements}
        if len(kinds) != 1 or elements[0].kind != "mos":
            raise SystemExit("rows.py: matched set %s mixes device types or lengths" % ", ".join(names))
        unit = min(e.params["w"] for e in elements)
        counts = {}
        for element in elements:
            ratio = element.params["w"] / unit
            counts[element.name] = max(1, int(round(ratio)))
            if abs(ratio - counts[element.name]) > 0.01:
                self.notes.append("%s is %.3f units of %s, not a whole number" % (element.name, ratio, names[0]))
        pools = {e.name: self.mos_units(e, counts[e.name]) for e in elements}
        order = centroid(counts)
        self.notes.append("matched, left to right: " + " ".join(order))
        units = [pools[name].pop(0) for name in order]
        if dummies:
            model, length = units[0].element.model, units[0].element.params["l"]
            supply = "vdd" if "pfet" in model else "vss"
            element = netlist.Element(names[0] + ".dummy", model, {"d": supply, "g": supply, "s": supply, "b": supply},
                                      {"w": unit, "l": length})
            key = self.key(element, snap(unit), length)
            units = ([Unit(element.name + ".left", element, key, (supply,) * 3)] + units
                     + [Unit(element.name + ".right", element, key, (supply,) * 3)])
        return units

    # Drawing

    def draw(self):
        self.assign()
        generate_devices(self.devices, self.device_dir)
        self.drawing = Drawing()
        self.parts = {key: Device(self.drawing, key, value[0], self.device_dir, self.name + "_")
                      for key, value in self.devices.items()}
        self.top = self.drawing.layout.create_cell(self.name)
        self.verticals = []   # metal3 columns and straps: (x0, x1, y0, y1, net)
        self.labels = {}

        self.x0 = TRUNK + TRUNK_GAP
        base = self.capacitor_strip()
        self.taps = self.survey() if self.packed else None
        self.row_frames = []
        for index, groups in enumerate(self.rows):
            row = Row(self, index, groups, base)
            row.draw()
            self.row_frames.append(row)
            base = row.channel_top + ROW_GAP
        self.mim_straps()
        self.columns()
        self.right = max([row.right for row in self.row_frames]
                         + [x1 for x0, x1, _, _, _ in self.verticals]) + TRUNK_GAP
        self.height = self.row_frames[-1].channel_top + 0.5
        self.tracks()
        self.supplies()
        self.ports_out()
        return self

    def capacitor_strip(self):
        """Capacitors side by side under the first row. Returns the first row's base."""
        x, tallest = self.x0, 0.0
        self.mim_offsets = []
        for unit in self.capacitors:
            part = self.parts[unit.key]
            offset = db.DVector(x - part.box.left, -part.box.bottom)
            self.top.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(offset)))
            self.mim_offsets.append((unit, part, offset))
            x += part.box.width() + 4.0
            tallest = max(tallest, part.box.height())
        return tallest + MIM_GAP if self.capacitors else 0.0

    def survey(self):
        """Strap positions of every row, drawn once into a scratch cell, and a column position for
        every net with straps in more than one row, chosen in row numbers rather than heights so
        that the tracks can be packed around it. Returns {net: [x]} of each row."""
        scratch = self.drawing.layout.create_cell(self.name + "_survey")
        taps = []
        for index, groups in enumerate(self.rows):
            row = Row(self, index, groups, 0.0, cell=scratch)
            row.draw()
            found = {}
            for net, x, _ in row.ups:
                found.setdefault(net, []).append(x)
            taps.append(found)
        self.drawing.layout.delete_cell(scratch.cell_index())
        if taps:
            for net, x, _ in self.mim_taps():
                if net not in SUPPLIES:
                    taps[0].setdefault(net, []).append(x)

        taken = [(x - MIM_STRAP / 2, x + MIM_STRAP / 2, -1, 0) for _, x, _ in self.mim_taps()]
        nets = {}
        for index, found in enumerate(taps):
            for net, xs in found.items():
                if net not in SUPPLIES:
                    nets.setdefault(net, {"xs": [], "rows": set()})
                    nets[net]["xs"] += xs
                    nets[net]["rows"].add(index)
        self.column_plan = {}
        for net in sorted(nets, key=lambda n: (-len(nets[n]["rows"]), n)):
            first, last = min(nets[net]["rows"]), max(nets[net]["rows"])
            if first == last:
                continue
            half = self.column_width(net) / 2
            xs = sorted(nets[net]["xs"])
            wanted = xs[len(xs) // 2]
            for step in range(400):
                x = snap(wanted + COLUMN_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1))
                if x - half < self.x0:
                    continue
                if all(not (x - half < x1 + KEEP and x0 < x + half + KEEP and first <= b and a <= last)
                       for x0, x1, a, b in taken):
                    break
            else:
                raise SystemExit("rows.py: no room for the column of %s" % net)
            taken.append((x - half, x + half, first, last))
            self.column_plan[net] = x
            for index in range(first, last + 1):
                if net in taps[index]:
                    taps[index][net].append(x)
        return taps

    def reserve(self, x0, x1, y0, y1, net):
        self.verticals.append((x0, x1, y0, y1, net))

    def free(self, x0, x1, y0, y1, net=None):
        for a0, a1, b0, b1, other in self.verticals:
            if other == net and net is not None:
                continue
            if x0 < a1 + KEEP and a0 < x1 + KEEP and y0 < b1 + KEEP and b0 < y1 + KEEP:
                return False
        return True

    def mim_taps(self):
        """(net, strap x, top plate) of every capacitor plate."""
        taps = []
        for unit, part, offset in self.mim_offsets:
            capm = part.capm.moved(offset)
            taps += [(unit.nets[0], capm.left + 0.25 * capm.width(), True),
                     (unit.nets[1], capm.left + 0.75 * capm.width(), False)]
        return taps

    def mim_straps(self):
        """Each plate up to its net in the first row: a track, or the rail of a supply. A port
        that nothing else uses is labelled on its plate."""
        first = self.row_frames[0]
        used = self.unit_nets
        taps = iter(self.mim_taps())
        for unit, part, offset in self.mim_offsets:
            plate = part.plate.moved(offset)
            top = part.top.moved(offset)
            for net, x, upper in (next(taps), next(taps)):
                if net in self.ports and net not in used and net not in SUPPLIES:
                    layer = "m4_label" if upper else "m3_label"
                    self.drawing.label(self.top, layer, net, (top.left + top.right) / 2 if upper else plate.left + 1.0,
                                       (top.bottom + top.top) / 2 if upper else plate.bottom + 1.0)
                    self.labels[net] = layer
                    continue
                start = plate.top - 0.1
                if upper:
                    # Metal3 keeps 1.34 um from another net's capacitor
                    landing = plate.top + 1.7
                    self.drawing.box(self.top, "m4", x - MIM_STRAP / 2, top.top - 0.1, x + MIM_STRAP / 2,
                                     landing + MIM_STRAP / 2)
                    self.drawing.via(self.top, "via3", x, landing, 0.2)
                    start = landing - MIM_STRAP / 2
                if net in SUPPLIES:
                    rail = [first.base + v for v in RAILS[net]]
                    end = rail[1] - 0.1
                    via_array(self.drawing, self.top, "via2", x - 0.2, rail[0] + 0.15, x + 0.2, rail[1] - 0.15,
                              0.2, 0.2)
                else:
                    if net not in first.track_y:
                        raise SystemExit("rows.py: %s of %s has no track in the first row" % (net, unit.name))
                    end = first.track_y[net] + 0.3
                    self.drawing.via(self.top, "via2", x, first.track_y[net], 0.2)
                    first.joins.append((net, x, first.track_y[net]))
                self.drawing.box(self.top, "m3", x - MIM_STRAP / 2, start, x + MIM_STRAP / 2, end)
                self.reserve(x - MIM_STRAP / 2, x + MIM_STRAP / 2, start, end, net)

    def columns(self):
        """A metal3 column for every net with tracks in more than one row, near its straps."""
        spans = {}
        for row in self.row_frames:
            for net, x, y in row.ups + row.joins:
                if net in SUPPLIES:
                    continue
                spans.setdefault(net, {"xs": [], "ys": set()})
                spans[net]["xs"].append(x)
                spans[net]["ys"].add(y)
        self.column_x = {}
        for net in sorted(spans, key=lambda n: -len(spans[n]["ys"])):
            ys = sorted(spans[net]["ys"])
            if len(ys) < 2:
                continue
            y0, y1 = ys[0] - 0.3, ys[-1] + 0.3
            half = self.column_width(net) / 2
            xs = sorted(spans[net]["xs"])
            wanted = xs[len(xs) // 2]
            for step in range(400):
                x = wanted + COLUMN_PITCH * ((step + 1) // 2) * (1 if step % 2 else -1)
                if self.packed:
                    x = self.column_plan[net]
                    break
                if x < self.x0:
                    continue
                if self.free(x - half, x + half, y0, y1, net):
                    break
            else:
                raise SystemExit("rows.py: no room for the column of %s" % net)
            self.column_x[net] = x
            self.drawing.box(self.top, "m3", x - half, y0, x + half, y1)
            self.reserve(x - half, x + half, y0, y1, net)
            for y in ys:
                via_array(self.drawing, self.top, "via2", x - half + 0.1, y - 0.2, x + half - 0.1, y + 0.2, 0.2, 0.2)
            for row in self.row_frames:
                if net in row.track_y:
                    row.joins.append((net, x, row.track_y[net]))

    def track_of(self, net):
        return self.wide.get(net, self.track)

    def column_width(self, net):
        return min(max(COLUMN, self.wide.get(net, COLUMN)), 1.0)

    def tracks(self):
        for row in self.row_frames:
            row.local_tracks()

    def supplies(self):
        """Rails to bands through via stacks, bands to the trunks at both sides."""
        width = self.right + TRUNK
        self.width = width
        bottom = self.row_frames[0].base
        for side in (0.0, width - TRUNK):
            self.drawing.box(self.top, "m4", side, bottom, side + TRUNK, self.height)
            self.drawing.box(self.top, "m5", side, bottom, side + TRUNK, self.height)
        for row in self.row_frames:
            row.supplies(width)
        for x in (TRUNK / 2, width - TRUNK / 2):
            self.drawing.label(self.top, "m4_label", "vdd", x, self.height - 1.0)
            self.drawing.label(self.top, "m5_label", "vss", x, self.height - 3.0)
        self.labels["vdd"] = "m4_label"
        self.labels["vss"] = "m5_label"

    def ports_out(self):
        """Every port on its edge: a track to the left or right side, or metal3 up to the top."""
        self.exit_lines = {}
        self.side_lines = {}
        for net, side in self.exits.items():
            rows = [row for row in self.row_frames if net in row.track_y]
            if not rows:
                raise SystemExit("rows.py: port %s has no track" % net)
            if side == "top":
                row = self.row_frames[-1]
                if net not in row.track_y:
                    raise SystemExit("rows.py: %s leaves on the top but has no track in the top row" % net)
                self.exit_lines[net] = self.exit_top(row, net)
            else:
                row = rows[0]
                y = row.track_y[net]
                half = self.track_of(net) / 2
                span = row.spans[net]
                edge = 0.0 if side == "left" else self.width
                if side == "left":
                    self.drawing.box(self.top, "m2", 0.0, y - half, span[0] + 0.1, y + half)
                else:
                    self.drawing.box(self.top, "m2", span[1] - 0.1, y - half, self.width, y + half)
                self.drawing.label(self.top, "m2_label", net, abs(edge - 0.5), y)
                self.labels[net] = "m2_label"
                self.side_lines[net] = self.side_ohm(net, row, edge)
        missing = [p for p in self.ports if p not in self.labels]
        if missing:
            raise SystemExit("rows.py: no label for %s" % ", ".join(missing))

    def side_ohm(self, net, start, edge):
        """Metal resistance from the pin at the edge to the farthest strap of the net, through
        its column where it has one: (ohm, row of that strap)."""
        def track(row, x):
            xs = [u for n, u, _ in row.ups if n == net]
            return budget.ohm_per_um([("m2", row.track_width[net])]) * max(abs(u - x) for u in xs) if xs else 0.0

        worst = (budget.ohm_per_um([("m2", start.track_width[net])]) * abs(
            max(start.spans[net], key=lambda x: abs(x - edge)) - edge), start.index)
        column = self.column_x.get(net)
        if column is not None:
            lead = budget.ohm_per_um([("m2", start.track_width[net])]) * abs(column - edge)
            for row in self.row_frames:
                if net in row.track_y:
                    rise = budget.ohm_per_um([("m3", self.column_width(net))]) * abs(row.track_y[net] - start.track_y[net])
                    worst = max(worst, (lead + rise + track(row, column), row.index))
        return worst

    def exit_top(self, row, net):
        """Metal3 over the track wherever no column crosses it, and a metal3 exit from the track
        straight up to the top edge, clear of every column."""
        y, half = row.track_y[net], self.track_of(net) / 2
        span = row.spans[net]
        xs = [x for n, x, _ in row.ups if n == net]
        blocked = sorted((x0, x1) for x0, x1, y0, y1, other in self.verticals
                         if other != net and y0 < y + half + KEEP and y - half - KEEP < y1
                         and x0 < span[1] and span[0] < x1)
        segments, start = [], span[0]
        for x0, x1 in blocked:
            if x0 - KEEP - start >= 1.0:
                segments.append((start, x0 - KEEP))
            start = max(start, x1 + KEEP)
        if span[1] - start >= 1.0:
            segments.append((start, span[1]))
        middle = (min(xs) + max(xs)) / 2
        for step in range(200):
            x = middle + 0.2 * ((step + 1) // 2) * (1 if step % 2 else -1)
            if self.free(x - EXIT / 2, x + EXIT / 2, y - half, self.height, net):
                break
        else:
            raise SystemExit("rows.py: no room for the exit of %s" % net)

        # The track's via2 stop short of the exit's own, so that the two grids don't overlap
        for left, right in segments:
            self.drawing.box(self.top, "m3", left, y - half, right, y + half)
            for a, b in ((left, min(right, x - EXIT / 2 - 0.3)), (max(left, x + EXIT / 2 + 0.3), right)):
                if b - a >= 0.4:
                    via_array(self.drawing, self.top, "via2", a + 0.1, y - half + 0.1, b - 0.1, y + half - 0.1,
                              0.2, 0.2)
        self.drawing.box(self.top, "m3", x - EXIT / 2, y - half, x + EXIT / 2, self.height)
        via_array(self.drawing, self.top, "via2", x - EXIT / 2 + 0.1, y - half + 0.1, x + EXIT / 2 - 0.1,
                  y + half - 0.1, 0.2, 0.2)
        self.reserve(x - EXIT / 2, x + EXIT / 2, y - half, self.height, net)
        self.drawing.label(self.top, "m3_label", net, x, self.height - 0.5)
        self.labels[net] = "m3_label"
        gaps = (span[1] - span[0]) - sum(right - left for left, right in segments)
        return dict(x=x, y=y, span=span, stub=self.height - y, width=2 * half, taps=xs, gaps=gaps)

    # Report

    def report(self):
        """Drawn resistance of the lines that leave on the top edge and of the supplies, at the
        sheet and via resistances of line_budget.py."""
        units = sum(len(group) for row in self.rows for group in row) + len(self.capacitors)
        print("\n%s: %d devices as %d units in %d rows, %.1f x %.1f um"
              % (self.name, len(self.elements), units, len(self.rows), self.width, self.height))
        for note in self.notes:
            print("  note: " + note)
        top = self.row_frames[-1]
        if self.exit_lines:
            print("\n  %-6s %9s %9s %9s %9s   (ohm)" % ("output", "track", "exit", "strap", "total"))
        for net, line in sorted(self.exit_lines.items()):
            length = line["span"][1] - line["span"][0]
            per_um = budget.with_gaps(budget.ohm_per_um([("m2", line["width"]), ("m3", line["width"])]),
                                      budget.ohm_per_um([("m2", line["width"])]), line["gaps"], length)
            along = per_um * max(abs(x - line["x"]) for x in line["taps"])
            stub = budget.ohm_per_um([("m3", EXIT)]) * line["stub"]
            strap = budget.ohm_per_um([("m1", top.strap_width(net))]) * (line["y"] - top.row_top)
            print("  %-6s %9.3f %9.3f %9.3f %9.3f" % (net, along, stub, strap, along + stub + strap))
        if self.exit_lines:
            print("  Track: metal2 and metal3 (cut where a column crosses) from the exit to the farthest strap.")
            print("  Exit: metal3 %.1f um wide to the top edge. Strap: one drain strap of metal1 %.1f um from the"
                  % (EXIT, min(top.strap_width(n) for n in self.exit_lines)))
            print("  device to the track.")

        for net, (ohm, row) in sorted(self.side_lines.items()):
            print("  %-6s %.3f ohm from its pin to the farthest strap, in row %d" % (net, ohm, row))

        print("\n  %-4s %-6s %-28s %9s %9s %9s %9s %9s   (ohm)"
              % ("row", "supply", "widest device", "trunk", "band", "stacks", "straps", "total"))
        worst = {}
        for row in self.row_frames:
            for net in SUPPLIES:
                found = row.supply_ohm(net, self.width, self.height - 1.0)
                if found is None:
                    continue
                device, straps, stacks, *parts = found
                total = sum(parts)
                worst[net] = max(worst.get(net, 0.0), total)
                print("  %-4d %-6s %-28s %9.3f %9.3f %9.3f %9.3f %9.3f"
                      % ((row.index, net, "%s (%d, %d)" % (device, straps, stacks)) + tuple(parts) + (total,)))
        print("  The widest device on each supply of each row, with its own straps and the stacks under it")
        print("  in parallel (counts in brackets): the two side trunks in parallel from the pins to the row,")
        print("  the band from the trunks to the device, the stacks with the rail to them, and the straps.")
        print("  Worst: vdd %.3f ohm, vss %.3f ohm" % (worst["vdd"], worst["vss"]))

    def write(self):
        self.drawing.write(self.output)
        print("%s: wrote %s" % (os.path.basename(sys.argv[0]), os.path.relpath(self.output, ROOT)))


class Row(Strapping):
    """One row of groups on its own rails, its channel above."""

    def __init__(self, block, index, groups, base, cell=None):
        super().__init__(block.drawing, block.parts, cell or block.top)
        self.surveying = cell is not None
        self.block = block
        self.index = index
        self.groups = groups
        self.base = base
        self.rails = {net: (base + a, base + b) for net, (a, b) in RAILS.items()}
        self.tallest = max(self.devices[u.key].box.height() for g in groups for u in g)
        self.row_top = base + 4.5 + self.tallest
        self.joins = []     # (net, x, track y) of metal3 that lands on a track through via2
        self.strap_cuts = 1
        self.supply_straps = {}   # net: [(device width, device, x, length, strap width)]
        self.placing = (0.0, "")

    def strap_width(self, net):
        if net in SUPPLIES:
            return SUPPLY_STRAP
        return min(self.block.wide.get(net, STRAP), 1.5)

    def gate_strap(self, gate):
        return min(gate.width(), WIDEST)

    def lane_offset(self, part, width):
        # Over the ring's side the strap crosses only local interconnect, as long as it never
        # reaches the ring's own metal1 at the bottom on another net
        if not self.block.over_ring:
            return super().lane_offset(part, width)
        return -(part.tap.left - part.box.left + RING_SIDE / 2)

    def ring(self, well, pad):
        middle = (pad.left + pad.right) / 2
        half = min(pad.width(), WIDEST) / 2
        pad = db.DBox(middle - half, pad.bottom, middle + half, pad.top)
        if not self.block.over_ring or not well:
            super().ring(well, pad)
            return

        # The vias of an n-well ring's pad keep clear of the vdd straps that now cross it
        self.drawing.box(self.cell, "m1", pad.left, self.rails["vdd"][0] + 0.05, pad.right, pad.bottom)
        crossing = [(x, width) for *_, x, _, width in self.supply_straps.get("vdd", [])
                    if x + width / 2 > pad.left and x - width / 2 < pad.right]
        x, cuts = pad.left + 0.3, 0
        while x + 0.3 <= pad.right:
            if all(abs(x - strap) >= width / 2 + 0.25 for strap, width in crossing):
                self.drawing.via(self.cell, "via1", x, sum(self.rails["vdd"]) / 2, 0.15)
                cuts += 1
            x += 0.4
        if not cuts and not crossing:
            raise SystemExit("rows.py: the n-well ring at x = %.2f has no via to its rail" % middle)

    def strap_down(self, net, x, y, width=STRAP):
        bottom = self.rails["vss"][0] if net == "vss" else self.rails["vdd"][0] + 0.05
        self.drawing.box(self.cell, "m1", x - width / 2, bottom, x + width / 2, y)
        self.supply_straps.setdefault(net, []).append(self.placing + (x, y - bottom, width))
        if net == "vdd":
            rail = self.rails["vdd"]
            self.strap_cuts = via_array(self.drawing, self.cell, "via1", x - width / 2 + 0.06, rail[0] + 0.1,
                                        x + width / 2 - 0.06, rail[1] - 0.1, 0.15, 0.17)

    def nets(self):
        """Tracks from the bottom: the top-edge exits on one shared track right above the
        devices, the other nets in the order of their first strap, and a supply where a gate
        or resistor needs one."""
        order = []
        for group in self.groups:
            for unit in group:
                if unit.kind == "mos":
                    ups = [unit.nets[1]] + [n for n in (unit.nets[0], unit.nets[2]) if n not in SUPPLIES]
                else:
                    ups = [unit.nets[1]] + ([unit.nets[0]] if unit.nets[0] != "vss" else [])
                for net in unit.nets:
                    if net in ups and net not in order:
                        order.append(net)
        if self.index == 0:
            for unit in self.block.capacitors:
                for net in unit.nets:
                    if net not in SUPPLIES and net not in order and net in self.block.unit_nets:
                        order.append(net)
        tops = [n for n in self.block.exits if self.block.exits[n] == "top" and n in order]
        supplies = [n for n in SUPPLIES if n in order]
        return tops, [n for n in order if n not in tops and n not in SUPPLIES] + supplies

    def levels(self, others):
        """Left-edge packing of the signal nets on track heights: [[net]] from the bottom."""
        taps = self.block.taps[self.index]
        # A net that leaves on a side keeps a height of its own, clear to the edge
        sides = [n for n in others if self.block.exits.get(n) in ("left", "right")]
        spans = sorted((min(taps[n]) - 0.4, max(taps[n]) + 0.4, n) for n in others if n in taps and n not in sides)
        levels, ends = [[n] for n in sides], [float("inf")] * len(sides)
        for lo, hi, net in spans:
            for k, end in enumerate(ends):
                if end + SHARE_GAP <= lo:
                    levels[k].append(net)
                    ends[k] = hi
                    break
            else:
                levels.append([net])
                ends.append(hi)
        missing = [n for n in others if n not in taps]
        if missing:
            raise SystemExit("rows.py: row %d: %s found no strap in the survey" % (self.index, ", ".join(missing)))
        return levels

    def draw(self):
        tops, others = self.nets()
        shared = [("exits", max(self.block.track_of(n) for n in tops), self.block.track_space)] if tops else []
        if self.block.packed and not self.surveying:
            signals = [n for n in others if n not in SUPPLIES]
            levels = self.levels(signals)
            tracks = shared + [("level%d" % k, max(self.block.track_of(n) for n in nets), self.block.track_space)
                               for k, nets in enumerate(levels)]
            tracks += [(net, self.block.track_of(net), self.block.track_space) for net in others if net in SUPPLIES]
            self.track_y, self.track_width, self.channel_top = channel(self.row_top + 1.5, tracks)
            for k, nets in enumerate(levels):
                for net in nets:
                    self.track_y[net] = self.track_y["level%d" % k]
                    self.track_width[net] = self.block.track_of(net)
                self.track_y.pop("level%d" % k)
                self.track_width.pop("level%d" % k)
        else:
            tracks = shared + [(net, self.block.track_of(net), self.block.track_space) for net in others]
            self.track_y, self.track_width, self.channel_top = channel(self.row_top + 1.5, tracks)
        for net in tops:
            self.track_y[net] = self.track_y["exits"]
            self.track_width[net] = self.block.track_of(net)
        self.track_y.pop("exits", None)
        self.track_width.pop("exits", None)
        self.exits = tops
        x = self.block.x0
        edge = x
        for group in self.groups:
            well = None
            previous = None
            for unit in group:
                pfet = unit.kind == "mos" and unit.pfet
                if previous is not None:
                    x = edge + (WELL_GAP if previous != pfet else SPACE)
                least = None
                if self.block.over_ring and previous == pfet:
                    # Implants of neighbouring rings keep 0.38 um apart
                    least = box_right + IMPLANT_GAP
                if unit.kind == "mos":
                    ring = "vdd" if pfet else "vss"
                    if self.block.over_ring and set(SUPPLIES) - {ring} & {unit.nets[0], unit.nets[2]}:
                        raise SystemExit("rows.py: %s has a terminal on the supply its ring is not on, and its "
                                         "strap would cross the ring" % unit.name)
                    width = self.strap_width(unit.nets[0])
                    x += self.lane_offset(self.devices[unit.key], width) + width / 2
                    if least is not None:
                        x = max(x, least)
                    self.placing = (unit.element.params["w"], unit.element.name)
                    edge = self.mos(unit.key, x, unit.nets)
                    box_right = x + self.devices[unit.key].box.width()
                    if pfet:
                        box = self.devices[unit.key].box
                        well = (x if well is None else well[0], x + box.width())
                else:
                    x += LANE + STRAP / 2
                    edge = self.resistor(unit.key, x, unit.nets)
                    box_right = x + self.devices[unit.key].box.width()
                previous = pfet
            if well is not None:
                tallest = max(self.devices[u.key].box.height() for u in group if u.kind == "mos" and u.pfet)
                self.drawing.box(self.cell, "nwell", well[0], self.row_top - tallest, well[1], self.row_top)
            x = edge + WELL_GAP
        self.right = edge

        # Supply tracks to their rails at the row's right end
        link = edge + SPACE + 0.25
        for net in SUPPLIES:
            if net in self.track_y:
                bottom = self.rails["vss"][0] if net == "vss" else self.rails["vdd"][0] + 0.05
                self.drawing.box(self.cell, "m1", link - 0.25, bottom, link + 0.25, self.track_y[net] + 0.3)
                if net == "vdd":
                    self.drawing.via(self.cell, "via1", link, sum(self.rails["vdd"]) / 2, 0.15)
                self.ups.append((net, link, self.track_y[net]))
                self.right = link + 0.25
                link += 1.0

    def local_tracks(self):
        """Metal2 of every net from its first strap or landing to its last, and the via1."""
        self.spans = {}
        for net, x, y in self.ups:
            self.drawing.via(self.cell, "via1", x, y, 0.15)
        for net, x, y in self.ups + self.joins:
            lo, hi = self.spans.get(net, (x, x))
            self.spans[net] = (min(lo, x), max(hi, x))
        ordered = sorted((self.spans[n] for n in self.exits), key=lambda span: span[0])
        for (_, end), (start, _) in zip(ordered[:-1], ordered[1:]):
            if start - end < 2.0:
                raise SystemExit("rows.py: the top-edge exits of row %d overlap on their shared track" % self.index)
        for net, (lo, hi) in self.spans.items():
            half = self.track_width[net] / 2
            self.spans[net] = (lo - 0.4, hi + 0.4)
            self.drawing.box(self.cell, "m2", lo - 0.4, self.track_y[net] - half, hi + 0.4, self.track_y[net] + half)

    def stack_sites(self, width):
        sites = []
        x = self.block.x0
        while x + 2.5 < width - TRUNK - TRUNK_GAP / 2:
            if all(self.block.free(x - 0.8, x + 0.8, self.rails[net][0], self.rails[net][1]) for net in SUPPLIES):
                sites.append(x)
                x += STACK_PITCH
            else:
                x += COLUMN_PITCH
        return sites

    def supplies(self, width):
        """Rails, their via stacks and the bands over the row."""
        vss, vdd = self.rails["vss"], self.rails["vdd"]
        left, right = TRUNK, width - TRUNK
        self.drawing.box(self.cell, "m1", left, vss[0], right, vss[1])
        self.drawing.box(self.cell, "m2", left, vss[0], right, vss[1])
        self.drawing.box(self.cell, "m2", left, vdd[0], right, vdd[1])
        x = left + 0.4
        while x + 0.4 < right:
            self.drawing.via(self.cell, "via1", x, sum(vss) / 2, 0.15)
            x += 0.8
        self.sites = self.stack_sites(width)
        if not self.sites:
            raise SystemExit("rows.py: row %d has no room for a supply stack" % self.index)
        for x in self.sites:
            cuts = {}
            for net, rail in (("vss", vss), ("vdd", vdd)):
                self.drawing.box(self.cell, "m3", x - 0.8, rail[0] + 0.1, x + 0.8, rail[1] - 0.1)
                cuts[net] = {"via2": via_array(self.drawing, self.cell, "via2", x - 0.7, rail[0] + 0.15, x - 0.1,
                                               rail[1] - 0.15, 0.2, 0.2)}
            cuts["vdd"]["via3"] = via_array(self.drawing, self.cell, "via3", x + 0.1, vdd[0] + 0.2, x + 0.7,
                                            vdd[1] - 0.2, 0.2, 0.2)
            self.drawing.box(self.cell, "m4", x + 0.2, vss[0] + 0.1, x + 2.1, vss[1] - 0.1)
            cuts["vss"]["via3"] = via_array(self.drawing, self.cell, "via3", x + 0.3, vss[0] + 0.2, x + 0.7,
                                            vss[1] - 0.2, 0.2, 0.2)
            self.drawing.via(self.cell, "via4", x + 1.5, sum(vss) / 2, 0.8)
            cuts["vss"]["via4"] = 1
            self.cuts = cuts
        self.drawing.box(self.cell, "m4", 0.0, vdd[0], width, self.row_top)
        self.drawing.box(self.cell, "m5", 0.0, vss[0], width, self.row_top)

    def supply_ohm(self, net, width, pin):
        """Trunk, band, stacks and straps from the pins to the widest device of this row on
        that supply: its straps in parallel, and the stacks under its span."""
        straps = self.supply_straps.get(net)
        if not straps:
            return None
        widest = max(straps)[1]
        mine = [(x, length, strap) for _, name, x, length, strap in straps if name == widest]
        xs = [x for x, _, _ in mine]
        middle = (min(xs) + max(xs)) / 2
        vss, vdd = self.rails["vss"], self.rails["vdd"]
        layer, band = ("m4", self.row_top - vdd[0]) if net == "vdd" else ("m5", self.row_top - vss[0])
        trunk = budget.ohm_per_um([(layer, TRUNK)]) * (pin - (self.rails[net][0] + self.row_top) / 2) / 2
        line = budget.Line(net, 0.0, width, budget.ohm_per_um([(layer, band)]), [TRUNK / 2, width - TRUNK / 2],
                           [middle])
        along = float(line.transfer()[0, 0])
        near = [x for x in self.sites if min(xs) - STACK_PITCH / 2 <= x <= max(xs) + STACK_PITCH / 2]
        if not near:
            near = [min(self.sites, key=lambda x: abs(x - middle))]
        if net == "vdd":
            rail = budget.ohm_per_um([("m2", vdd[1] - vdd[0])])
        else:
            rail = budget.ohm_per_um([("m1", vss[1] - vss[0]), ("m2", vss[1] - vss[0])])
        stacks = budget.via_stack(self.cuts[net]) / len(near) + rail * min(abs(x - middle) for x in near)
        strap = 1.0 / sum(1.0 / (budget.ohm_per_um([("m1", w)]) * length
                                 + (budget.via_stack({"via1": self.strap_cuts}) if net == "vdd" else 0.0))
                          for _, length, w in mine)
        return widest, len(mine), len(near), trunk, along, stacks, strap


def main(block):
    # A failed run leaves no GDS behind, so that make does not take the old one for built
    if os.path.exists(block.output):
        os.remove(block.output)
    block.draw()
    block.report()
    block.write()
