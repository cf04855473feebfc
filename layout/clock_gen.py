#!/usr/bin/env python3
"""Draws clock_gen in rows built like the kit's standard cells. With --wiring it prints the
extracted wiring capacitance of the fast nets instead, with --junctions the drawn junctions."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
import line_budget as budget  # noqa: E402
import netlist  # noqa: E402
import wiring  # noqa: E402
from drawing import GRID, RES, ROOT, Drawing, generate_devices, via_array  # noqa: E402

CELL = "clock_gen"
CIRCUIT = os.path.join(ROOT, "circuits", "clock_gen.sp")
GDS = os.path.join(ROOT, "build", "gds", "clock_gen.gds")
PARTS = os.path.join(ROOT, "build", "gds", "clock_gen_parts")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "clock_gen.spice")

DEVICE_LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
                 "mcon": (67, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20)}

# Nets that switch at the clock or LO rate, with the wiring each may carry (fF)
FAST = [
    ("receivers", 10, ["xrx_gp", "xrx_gn", "xrx_ap", "xrx_an", "xrx_hp", "xrx_hn", "xrx_hp2", "xrx_hn2", "xrx_fp", "xrx_fn",
                       "bp", "bn", "bpf", "bnf"]),
    ("divider", 10, ["i", "ib", "q", "qb", "fbi", "fbbi", "fbq", "fbbq", "xdiv?_*"]),
    ("NAND nodes", 10, ["xphase?_nm?", "xphase?_km?", "xphase?_kick"]),
    ("driver inputs", 15, ["xphase?_drive"]),
    ("LO outputs", 15, ["lo0", "lo1", "lo2", "lo3"]),
]

# Row cross-section in um from the vss rail centre
RAIL = 0.40          # half width of a metal1 rail, shared by two rows
EDGE = 0.55          # rail centre to the far edge of the tallest finger
GAP = 1.20           # between the n and p diffusions, the gate contacts on its centre line
WELL = 0.90          # n diffusion to the n-well edge
STRIP_GATE = 0.42    # contact to gate centre, so that their metal1 clears
CONTACT_PITCH = 0.58 # between contacts in one gap between gates
UNCUT = 0.60         # gate pitch over an uncontacted stack node
END = 0.145          # contact centre to the end of its diffusion
STAGE_SPACE = 0.60
TRACK_PITCH = 0.42
TRACK = 0.28
VERTICAL = 0.26      # metal1 from a contact to its track
COLUMN = 0.34
COLUMN_PITCH = 0.72
COLUMN_SPACE = 0.8   # between columns side by side, to keep their coupling down

# Rows from the bottom, each a list of stages from its outer edge to the centre, "|" between the
# two halves; the second half is drawn mirrored about the block centre, and "centre" holds stages
# drawn across the axis. A stage puts its pfets on one diffusion and its nfets on another in the
# order given, so the order sets what they share; a third item overrides the row's finger widths.
# Tracks name the metal2 heights from the vss rail up, a tuple for nets that share one height and
# None for a height left empty, and those after "^" from the top down; every other net that leaves
# its stage gets a height after them. "wide" nets take several heights as one track, and "plate"
# is the height of the LO plates over the drivers.


def phase_logic(k):
    # The kick copy shares the NAND's inputs, so the two share their poly lines
    p = "xphase%d." % k
    return [("phase%d" % k, [p + "xpk3", p + "xpk2", p + "xpk1", p + "xpn1", p + "xpn2", p + "xpn3",
                             p + "xnk3", p + "xnk2", p + "xnk1", p + "xnn1", p + "xnn2", p + "xnn3"])]


def driver(k):
    # Two fingers a pfet, so that no gate contact feeds 8.75 um of poly
    p = "xphase%d." % k
    return [("driver%d" % k, [p + "xplo", p + "xplol", p + "xnlo", p + "xnkick"], {"p": 4.4})]


def latch(prefix):
    x = prefix + "."
    return [(prefix + ".out", [x + "xpout", x + "xpoutb", x + "xnout", x + "xnoutb"]),
            (prefix + ".cross", [x + "xpfb", x + "xpt", x + "xptb", x + "xpfbb",
                                 x + "xnfb", x + "xnt", x + "xntb", x + "xnfbb"]),
            (prefix + ".write", [x + "xnbal", x + "xnwt", x + "xndt", x + "xndb", x + "xnwb", x + "xnrst",
                                 x + "xntail"])]


def start_latch(prefix):
    x = prefix + "."
    return [(prefix, [x + "xpout", x + "xpt", x + "xptb", x + "xpoutb",
                      x + "xnout", x + "xnt", x + "xnrst", x + "xnwb", x + "xndb", x + "xndt", x + "xnwt",
                      x + "xnbal", x + "xntb", x + "xnoutb"])]


# Mirrored phases share a height, one pair beside the other
PHASE_NETS = [("xphase%d.%s" % (a, net), "xphase%d.%s" % (b, net))
              for net in ("drive", "kick") for a, b in ((0, 3), (2, 1))]

# Nets drawn as mirror images about the block centre, their columns placed alike
MIRRORED = [("bp", "bn"), ("bpf", "bnf"), ("xrx.ap", "xrx.an"), ("i", "q"), ("ib", "qb"), ("fbi", "fbq"),
            ("fbbi", "fbbq")]
RAILS = ("i", "ib", "q", "qb")
FEEDBACK = ("fbi", "fbbi", "fbq", "fbbq")
HEADERS = ("xphl", "xphd1", "xphd2", "xphb")
# Header nets that both latches share take their columns at the block centre, so that the two see one
# length of track
CENTRED = ("hl", "hb")

ROWS = [
    {"name": "drivers", "p": 10.0, "n": 3.5, "plate": 4.6,
     "stages": driver(0) + driver(2) + ["|"] + driver(3) + driver(1),
     "centre": [("headers", list(HEADERS))],
     "tracks": PHASE_NETS + ["hd", "hl", "hb", "pd"], "wide": {"hd": 3}, "lo": True},
    {"name": "logic", "p": 11.0, "n": 6.0,
     "stages": [("pd", ["xppdb", "xnpdb"])] + phase_logic(0) + phase_logic(2) + ["|"]
     + [("rstm", ["xprstm", "xnrstm"]), ("en3", ["xpen3a", "xpen3b", "xnen3b", "xnen3a"])] + phase_logic(3)
     + phase_logic(1),
     # The divider steps i, q, ib, qb in turn, so a rail must couple no more to the next one in turn
     # than to the one before it. Each complementary pair shares a spacer and the two pairs keep
     # apart, on either side of the gate contacts.
     "tracks": ["pdb", "en3", "lateb", "pd", "rstm"] + PHASE_NETS
     + [None, None, "i", None, "ib", None, None, None, "q", None, "qb"],
     "equal": [RAILS]},
    {"name": "divider", "p": 4.0, "n": 9.1,
     "stages": start_latch("xenm") + latch("xdivi") + ["|", ("rstd", ["xprstd", "xnrstd"])] + latch("xdivq"),
     # The feedback nets as two complementary pairs for the same reason as the rails
     "tracks": ["pd", None, "bpf", None, "run", "runb", "e", "eb", "rstd", None, "fbi", None, "fbbi", None, None,
                None, "fbq", None, "fbbq", None, ("xdivi.t", "xdivq.t"), None, ("xdivi.tb", "xdivq.tb"), None,
                ("bp", "bn"), "^", "hb", "hl", None, ("i", "q"), None, ("ib", "qb"), None],
     "equal": [FEEDBACK]},
    {"name": "receivers", "p": 4.0, "n": 2.5,
     "stages": [("balf", ["xnbalf"])]
     + [("first_p", ["xrx.xpoffp", "xrx.xphp", "xrx.xpap", "xrx.xnfp", "xrx.xnap", "xrx.xnbalp"]),
        ("second_p", ["xrx.xphp2", "xrx.xpbp", "xrx.xpbpf", "xrx.xpbalbp", "xrx.xpbalbpf", "xrx.xnbp", "xrx.xnbpf"])]
     + ["|"]
     + [("first_n", ["xrx.xpbaln", "xrx.xphn", "xrx.xpan", "xrx.xnfn", "xrx.xnan", "xrx.xnoffn"]),
        ("second_n", ["xrx.xphn2", "xrx.xpbn", "xrx.xpbnf", "xrx.xpoffbn", "xrx.xpoffbnf", "xrx.xnbn", "xrx.xnbnf"])],
     "tracks": [None, ("bp", "bn"), None, ("bpf", "bnf"), None, "pd", "pdb", "^", ("xrx.gp", "xrx.gn"), None,
                ("xrx.ap", "xrx.an")]},
    {"name": "start", "p": 4.0, "n": 3.0,
     "stages": start_latch("xcapm") + start_latch("xcaps") + [("sync", ["xpsyncb", "xnsyncb"])] + ["|"]
     + start_latch("xrelease") + start_latch("xens"),
     "tracks": ["lo_sync", "bnf", "bpf", None]},
]

# Each receiver's coupling cap and feedback resistor sit above the top row, over its first stage
RECEIVERS = [("xrx.xcp", "xrx.xrp", "xrx.gp", "xrx.ap", "first_p"), ("xrx.xcn", "xrx.xrn", "xrx.gn", "xrx.an", "first_n")]
# LO pins on the bottom edge, from the block's left edge for lo0 and lo2 and from its right edge
# for lo3 and lo1 (um)
LO_PINS = {"lo0": 4.5, "lo2": 10.5, "lo1": 10.5, "lo3": 4.5}
# The array's LO feeds put the mirror axis 31.3 um from the block's left edge
BLOCK_WIDTH = 62.6
LO_LINE = 1.5
SIDE_PINS = ("pd", "lo_sync")
MARGIN = 4.2         # left and right of the rows, for the supply straps
STRAPS = {"vdd": (0.3, 1.6), "vss": (2.1, 3.4)}
CHANNEL = 5.0        # below the first row, for the LO lines
SEGMENTS = 6         # of each feedback resistor, in series
MIM_ENCLOSURE = 0.2  # metal3 beyond the cap's top plate
MIM_STRAP = 1.0      # metal4 strap on the top plate


def part_name(device):
    """Magic's cell name for a generated device, which takes no hierarchy dots."""
    return device.replace(".", "_")


def snap(value):
    return round(value / GRID) * GRID


def finger_count(width, limit):
    count = max(1, math.ceil(width / limit - 1e-9))
    while abs(snap(width / count) * count - width) > 1e-6:
        count += 1
    return count


class Finger:
    def __init__(self, element, left, right, width):
        self.element = element
        self.name = element.name
        self.left, self.right = left, right
        self.gate = element.nets["g"]
        self.width = width
        self.length = element.params["l"]
        self.lvt = element.model.endswith("_lvt")


def chain(elements, limit):
    """Fingers of the devices in order, each turned to share its left strip with the one before."""
    fingers, right = [], None
    for index, element in enumerate(elements):
        width = element.params["w"]
        count = finger_count(width, limit)
        following = elements[index + 1] if index + 1 < len(elements) else None
        ends = [element.nets["s"], element.nets["d"]]
        options = []
        for start in (ends, ends[::-1]):
            strips = [start[k % 2] for k in range(count + 1)]
            score = (2 if strips[0] == right else 0) + \
                (1 if following and strips[-1] in (following.nets["s"], following.nets["d"]) else 0)
            options.append((score, strips))
        strips = max(options, key=lambda option: option[0])[1]
        for k in range(count):
            fingers.append(Finger(element, strips[k], strips[k + 1], snap(width / count)))
        right = strips[-1]
    return fingers


def align(p, n):
    """Columns of one gate net each: the p and n gates matched by longest common subsequence."""
    a, b = [f.gate for f in p], [f.gate for f in n]
    table = [[0] * (len(b) + 1) for _ in range(len(a) + 1)]
    for i in range(len(a) - 1, -1, -1):
        for j in range(len(b) - 1, -1, -1):
            table[i][j] = table[i + 1][j + 1] + 1 if a[i] == b[j] else max(table[i + 1][j], table[i][j + 1])
    columns, i, j = [], 0, 0
    while i < len(a) or j < len(b):
        if i < len(a) and j < len(b) and a[i] == b[j]:
            columns.append((p[i], n[j]))
            i, j = i + 1, j + 1
        elif j >= len(b) or (i < len(a) and table[i + 1][j] >= table[i][j + 1]):
            columns.append((p[i], None))
            i += 1
        else:
            columns.append((None, n[j]))
            j += 1
    return columns


class Stage:
    def __init__(self, name, elements, spec):
        self.name = name
        self.elements = elements
        pfets = [e for e in elements if "pfet" in e.model]
        nfets = [e for e in elements if "nfet" in e.model]
        self.columns = align(chain(pfets, spec["p"]), chain(nfets, spec["n"]))
        self.strips = {}
        for side in (0, 1):
            placed = [(k, c[side]) for k, c in enumerate(self.columns) if c[side] is not None]
            strips = []
            if placed:
                strips.append((placed[0][1].left, placed[0][0], placed[0][0], None, placed[0][1]))
            for (i, a), (j, b) in zip(placed, placed[1:]):
                if a.right == b.left:
                    strips.append((a.right, i + 1, j, a, b))
                else:
                    strips.append((a.right, i + 1, i + 1, a, None))
                    strips.append((b.left, j, j, None, b))
            if placed:
                k, last = placed[-1]
                strips.append((last.right, k + 1, k + 1, last, None))
            self.strips[side] = strips

    def nets(self):
        found = set()
        for element in self.elements:
            found.update(element.nets[t] for t in ("d", "g", "s"))
        return found

    def lay(self, inner):
        """x of every column and contact, from 0 at the stage's left diffusion edge."""
        slots = len(self.columns) + 1
        needs = [[] for _ in range(slots)]
        for side, strips in self.strips.items():
            for net, first, last, a, b in strips:
                if net in inner:
                    continue
                order = 2 if a is None else 0 if b is None else 1
                needs[first].append((order, net, side))
        x, columns, contacts = None, [], {}
        for slot in range(slots):
            # A pfet's vdd contact and an nfet's vss contact run to opposite rails, so they share an x
            positions, members = [], {}
            for order, net, side in sorted(needs[slot]):
                key = "supplies" if (net, side) in (("vdd", 0), ("vss", 1)) else net
                if key not in positions:
                    positions.append(key)
                members.setdefault(key, set()).add(net)
            if positions:
                start = END if x is None else x + STRIP_GATE
                for k, key in enumerate(positions):
                    for net in members[key]:
                        contacts[(slot, net)] = start + k * CONTACT_PITCH
                x = start + (len(positions) - 1) * CONTACT_PITCH + STRIP_GATE
            else:
                left, right = self.columns[slot - 1], self.columns[slot]
                pitch = UNCUT
                lvt = {f.lvt for f in left + right if f is not None}
                widths = [{f.width for f in (left[s], right[s]) if f is not None} for s in (0, 1)]
                if len(lvt) > 1 or any(len(w) > 1 for w in widths):
                    pitch = 2 * STRIP_GATE
                x += pitch
            if slot < len(self.columns):
                columns.append(x)
        self.column_x = columns
        self.contact_x = contacts
        self.width = x - STRIP_GATE + END


class Block:
    def __init__(self):
        elements, ports = netlist.flatten(netlist.read([CIRCUIT]), CELL)
        self.elements = {e.name: e for e in elements}
        self.ports = ports
        self.drawing = Drawing()
        self.layout = self.drawing.layout
        for key, value in DEVICE_LAYERS.items():
            self.drawing.index[key] = self.layout.layer(*value)
        self.top = self.layout.create_cell(CELL)
        self.vias = {}          # net: [(row index, x, local y)] on its tracks
        self.spans = {}         # (row index, net, local y): [x0, x1]
        self.columns_placed = []
        self.keepout = []       # metal3 boxes other than columns
        self.column_spans = {}  # net: (y0, y1, width) of its column
        self.junctions = {}     # device: [(strip net, length, mean height, fingers on it, finger)]
        self.lo_plates = {}
        self.pins = {}

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(self.top, layer, x0, y0, x1, y1)

    def via(self, layer, x, y, size):
        self.drawing.via(self.top, layer, snap(x), snap(y), size)

    # Rows and stages

    def build(self):
        used = set()
        self.rows = []
        for index, spec in enumerate(ROWS):
            halves, side = [[], [], []], 0
            for item in spec["stages"] + ["centre"] + spec.get("centre", []):
                if item in ("|", "centre"):
                    side = {"|": 1, "centre": 2}[item]
                    continue
                name, devices = item[:2]
                limits = dict(spec, **(item[2] if len(item) > 2 else {}))
                for device in devices:
                    if device not in self.elements:
                        sys.exit("clock_gen.py: %s of stage %s is not in the circuit" % (device, name))
                    if device in used:
                        sys.exit("clock_gen.py: %s is placed twice" % device)
                    used.add(device)
                halves[side].append(Stage(name, [self.elements[d] for d in devices], limits))
            # The top row keeps vss on its upper rail, under the resistors
            flipped = (len(ROWS) - 1 - index) % 2 == 0
            self.rows.append({"spec": spec, "halves": halves[:2], "centre": halves[2], "index": index,
                              "flipped": flipped, "stages": halves[0] + halves[2] + halves[1]})
        missing = [n for n, e in self.elements.items() if e.kind == "mos" and n not in used]
        if missing:
            sys.exit("clock_gen.py: no stage holds %s" % ", ".join(sorted(missing)))

        strip_count, gate_nets = {}, set()
        for row in self.rows:
            for stage in row["stages"]:
                for strips in stage.strips.values():
                    for strip in strips:
                        strip_count[strip[0]] = strip_count.get(strip[0], 0) + 1
                for p, n in stage.columns:
                    gate_nets.add((p or n).gate)
        self.inner = {net for net, count in strip_count.items()
                      if count == 1 and net not in gate_nets and net not in self.ports}
        for row in self.rows:
            for stage in row["stages"]:
                stage.lay(self.inner)

        # Nets on more than one row, or leaving the block, get a row track in every row they touch
        rows_of = {}
        for row in self.rows:
            for stage in row["stages"]:
                for net in stage.nets() - self.inner - {"vdd", "vss"}:
                    rows_of.setdefault(net, set()).add(row["index"])
        self.rows_of = rows_of
        outside = set(SIDE_PINS) | {r[2] for r in RECEIVERS} | {r[3] for r in RECEIVERS}
        for row in self.rows:
            stage_count = {}
            for stage in row["stages"]:
                for net in stage.nets() - self.inner - {"vdd", "vss"}:
                    stage_count[net] = stage_count.get(net, 0) + 1
            named, upper, target = [], [], None
            target = named
            for entry in row["spec"]["tracks"]:
                if entry == "^":
                    target = upper
                    continue
                target.append(() if entry is None else entry if isinstance(entry, tuple) else (entry,))
            taken = {net for entry in named + upper for net in entry}
            for net in sorted(stage_count):
                if net in taken or net in LO_PINS:
                    continue
                if len(rows_of[net]) > 1 or stage_count[net] > 1 or net in outside:
                    named.append((net,))
            row["named"], row["upper"] = named, upper

    def geometry(self, spec):
        n_in = EDGE + spec["n"]
        p_in = n_in + GAP
        height = p_in + spec["p"] + EDGE
        return {"n_in": n_in, "lane": n_in + GAP / 2, "p_in": p_in, "height": height, "well": n_in + WELL}

    def place(self):
        widths = []
        for row in self.rows:
            row["middle"] = sum(s.width + STAGE_SPACE for s in row["centre"]) / 2
            widths.append(row["middle"] + max(sum(s.width + STAGE_SPACE for s in half) for half in row["halves"]))
        half_width = max(max(widths), BLOCK_WIDTH / 2 - MARGIN)
        self.width = 2 * MARGIN + 2 * half_width
        self.centre = MARGIN + half_width
        y = CHANNEL
        for row in self.rows:
            row["geometry"] = g = self.geometry(row["spec"])
            row["base"] = y
            y += g["height"]
            left, right = row["halves"]
            x = self.centre - row["middle"] - sum(s.width + STAGE_SPACE for s in left)
            for stage in left + row["centre"]:
                stage.x0, stage.mirrored = x + STAGE_SPACE / 2, False
                x += stage.width + STAGE_SPACE
            x = self.centre + row["middle"] + sum(s.width + STAGE_SPACE for s in right)
            for stage in right:
                stage.x0, stage.mirrored = x - STAGE_SPACE / 2, True
                x -= stage.width + STAGE_SPACE

            # Track heights
            heights = []
            t = 0.75
            while t <= g["height"] - 0.75 + 1e-9:
                heights.append(t)
                t += TRACK_PITCH
            spare = []
            if row["spec"].get("lo"):
                # The p half is under the LO plates, so only stage tracks go there
                spare = [h for h in heights if h >= g["p_in"] - 0.3]
                heights = [h for h in heights if h < g["p_in"] - 0.3]
            row["track_y"], row["track_width"] = {}, {}
            # Heights after "^" are taken from the top of the row down
            top = len(heights)
            for entry in row["upper"]:
                top -= 1
                for net in entry:
                    row["track_y"][net] = heights[top]
                    row["track_width"][net] = TRACK
            heights = heights[:top]
            k = 0
            for entry in row["named"]:
                count = max([row["spec"].get("wide", {}).get(net, 1) for net in entry] + [1])
                if k + count > len(heights):
                    sys.exit("clock_gen.py: row %s runs out of track heights" % row["spec"]["name"])
                for net in entry:
                    row["track_y"][net] = heights[k + (count - 1) // 2]
                    row["track_width"][net] = TRACK + (count - 1) * TRACK_PITCH
                k += count
            row["free"] = heights[k:] + spare
        self.rows_top = y

    def y(self, row, local):
        g = row["geometry"]
        return row["base"] + (g["height"] - local if row["flipped"] else local)

    def rbox(self, row, layer, x0, y0, x1, y1):
        self.box(layer, x0, self.y(row, y0), x1, self.y(row, y1))

    @staticmethod
    def sx(stage, x):
        return stage.x0 - x if stage.mirrored else stage.x0 + x

    def draw_row(self, row):
        g = row["geometry"]
        for local in (0.0, g["height"]):
            self.rbox(row, "m1", 0.0, local - RAIL, self.width, local + RAIL)
            self.rbox(row, "m2", 0.0, local - RAIL, self.width, local + RAIL)
            for k in range(1, int(self.width / 0.5)):
                for offset in (-0.16, 0.16):
                    self.via("via1", k * 0.5, self.y(row, local) + offset, 0.15)

        # Taps, wells and implants run the row's whole length; cuts on one grid for all rows, so
        # that the two rows on a shared rail draw the same cuts
        edges = [x for stage in row["stages"] for x in (self.sx(stage, -0.4), self.sx(stage, stage.width + 0.4))]
        a, b = min(edges), max(edges)
        outer = 0.6 if row["index"] in (0, len(self.rows) - 1) else 0.5
        self.rbox(row, "psdm", a, -0.36, b, 0.36)
        self.rbox(row, "nsdm", a, g["height"] - 0.36, b, g["height"] + 0.36)
        self.rbox(row, "nsdm", a, 0.36, b, g["well"])
        self.rbox(row, "psdm", a, g["well"], b, g["height"] - 0.36)
        self.rbox(row, "nwell", a, g["well"], b, g["height"] + outer)
        self.rbox(row, "npc", a + 0.2, g["lane"] - 0.185, b - 0.2, g["lane"] + 0.185)
        for local in (0.0, g["height"]):
            self.rbox(row, "tap", a + 0.3, local - 0.17, b - 0.3, local + 0.17)
            self.rbox(row, "li", a + 0.35, local - 0.165, b - 0.35, local + 0.165)
            for k in range(math.ceil((a + 0.6) / 0.36), math.floor((b - 0.6) / 0.36) + 1):
                self.via("licon", k * 0.36, self.y(row, local), 0.17)
                self.via("mcon", k * 0.36, self.y(row, local), 0.17)
        for stage in row["stages"]:
            self.draw_stage(row, stage)

    def draw_stage(self, row, stage):
        g = row["geometry"]
        local_tracks = {}
        lo_row = row["spec"].get("lo")

        def fingers_y(side, width):
            if side == 0:
                return g["p_in"], g["p_in"] + width
            return g["n_in"] - width, g["n_in"]

        def track_of(net):
            if net in row["track_y"]:
                return row["track_y"][net]
            if net not in local_tracks:
                if len(local_tracks) >= len(row["free"]):
                    sys.exit("clock_gen.py: stage %s of row %s runs out of track heights"
                             % (stage.name, row["spec"]["name"]))
                local_tracks[net] = row["free"][len(local_tracks)]
            return local_tracks[net]

        def mcons(x, lo, hi):
            count = max(1, int((hi - lo - 0.17) / 0.37 + 1e-9) + 1)
            first = snap((lo + hi) / 2 - (count - 1) * 0.185)
            for k in range(count):
                self.via("mcon", x, self.y(row, first + k * 0.37), 0.17)

        def connect(net, x, lo, hi):
            """metal1 from a contact (its li from lo to hi) to the net's track or rail."""
            if net in ("vss", "vdd"):
                rail = 0.0 if net == "vss" else g["height"]
                self.rbox(row, "m1", x - VERTICAL / 2, min(lo - 0.06, rail), x + VERTICAL / 2,
                          max(hi + 0.06, rail))
                mcons(x, lo, hi)
                return
            if lo_row and net in LO_PINS:
                plate = (g["p_in"] + 0.1, g["p_in"] + row["spec"].get("plate", row["spec"]["p"]) - 0.25)
                mcons(x, lo, hi)
                self.rbox(row, "m1", x - VERTICAL / 2, min(lo - 0.06, plate[0]), x + VERTICAL / 2,
                          max(hi + 0.06, plate[1]))
                count = int((plate[1] - plate[0] - 0.3) / 0.32)
                for k in range(count):
                    self.via("via1", x, self.y(row, plate[0] + 0.25 + k * 0.32), 0.15)
                self.lo_plates.setdefault(net, []).append((row, x))
                return
            ty = track_of(net)
            wide = row["spec"].get("wide", {}).get(net)
            if wide and net in row["track_y"]:
                # Supply-like nets: contacts over the whole strip and a via1 on every height of the track
                heights = [ty + (k - (wide - 1) / 2) * TRACK_PITCH for k in range(wide)]
                mcons(x, lo, hi)
                self.rbox(row, "m1", x - VERTICAL / 2, min(lo - 0.06, heights[0] - 0.18), x + VERTICAL / 2,
                          max(hi + 0.06, heights[-1] + 0.18))
                for height in heights:
                    self.via("via1", x, self.y(row, height), 0.15)
                span = self.spans.setdefault((row["index"], net, ty), [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)
                self.vias.setdefault(net, []).append((row["index"], x, ty))
                return
            cy = min(max(ty, lo + 0.085), hi - 0.085)
            self.via("mcon", x, self.y(row, cy), 0.17)
            self.rbox(row, "m1", x - VERTICAL / 2, min(cy, ty) - 0.18, x + VERTICAL / 2, max(cy, ty) + 0.18)
            self.via("via1", x, self.y(row, ty), 0.15)
            key = (row["index"], net, ty) if net in row["track_y"] else (row["index"], net, ty, stage.name)
            span = self.spans.setdefault(key, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)
            self.vias.setdefault(net, []).append((row["index"], x, ty))

        # Gates: one poly line a column, contacted on the gap's centre line
        lane = g["lane"]
        lvt_boxes = {0: [], 1: []}
        for k, (p, n) in enumerate(stage.columns):
            x = self.sx(stage, stage.column_x[k])
            pad = 0.27
            for side, finger in ((0, p), (1, n)):
                if finger is None:
                    continue
                lo, hi = fingers_y(side, finger.width)
                half = finger.length / 2
                if side == 0:
                    self.rbox(row, "poly", x - half, lane, x + half, hi + 0.13)
                else:
                    self.rbox(row, "poly", x - half, lo - 0.13, x + half, lane)
                self.rbox(row, "diff", x - half, lo, x + half, hi)
                pad = max(pad, finger.length)
                lvt_boxes[side].append((k, finger.lvt, x - half - 0.18, lo - 0.18, x + half + 0.18, hi + 0.18))
            self.rbox(row, "poly", x - pad / 2, lane - 0.165, x + pad / 2, lane + 0.165)
            self.via("licon", x, self.y(row, lane), 0.17)
            self.rbox(row, "li", x - 0.165, lane - 0.165, x + 0.165, lane + 0.165)
            connect((p or n).gate, x, lane - 0.085, lane + 0.085)

        # lvtn over the lvt gates, bridged between lvt neighbours on one diffusion
        for side, boxes in lvt_boxes.items():
            for index, (k, lvt, x0, y0, x1, y1) in enumerate(boxes):
                if not lvt:
                    continue
                self.rbox(row, "lvtn", x0, y0, x1, y1)
                if index + 1 < len(boxes) and boxes[index + 1][1]:
                    nxt = boxes[index + 1]
                    self.rbox(row, "lvtn", min(x0, nxt[2]), max(y0, nxt[3]), max(x1, nxt[4]), min(y1, nxt[5]))

        # Strips between the gates
        for side, strips in stage.strips.items():
            for net, first, last, a, b in strips:
                position = stage.contact_x.get((first, net))
                left = stage.column_x[first - 1] + a.length / 2 if a is not None else position - END
                right = stage.column_x[last] - b.length / 2 if b is not None else position + END
                widths = [f.width for f in (a, b) if f is not None]
                lo, hi = fingers_y(side, min(widths))
                xa, xb = sorted((self.sx(stage, left), self.sx(stage, right)))
                self.rbox(row, "diff", xa, lo, xb, hi)
                # Between fingers of unequal width the wider one's diffusion runs on to 0.1 um
                # short of the narrower gate, so that its contacts take its whole width
                area = (right - left) * min(widths)
                for finger, edge, toward in ((a, left, 1), (b, right, -1)):
                    if finger is not None and finger.width > min(widths):
                        flo, fhi = fingers_y(side, finger.width)
                        reach = right - left - 0.1
                        ea, eb = sorted((self.sx(stage, edge), self.sx(stage, edge + toward * reach)))
                        self.rbox(row, "diff", ea, flo, eb, fhi)
                        area += reach * (finger.width - min(widths))
                        lo, hi = min(lo, flo), max(hi, fhi)
                sharing = [f for f in (a, b) if f is not None]
                for finger in sharing:
                    self.junctions.setdefault(finger.name, []).append(
                        (net, right - left, area / (right - left), len(sharing), finger))
                if position is None:
                    continue
                x = self.sx(stage, position)
                count = max(1, int((hi - lo - 0.29) / 0.35 + 1e-9) + 1)
                first_y = snap((lo + hi) / 2 - (count - 1) * 0.175)
                for k in range(count):
                    self.via("licon", x, self.y(row, first_y + k * 0.35), 0.17)
                li_lo, li_hi = first_y - 0.165, first_y + (count - 1) * 0.35 + 0.165
                self.rbox(row, "li", x - 0.165, li_lo, x + 0.165, li_hi)
                connect(net, x, li_lo + 0.08, li_hi - 0.08)

    def tracks(self):
        # Matched nets get equal track lengths in the rows that name them
        for row in self.rows:
            for group in row["spec"].get("equal", []):
                keys = [k for k in self.spans if k[0] == row["index"] and k[1] in group]
                low = min(self.spans[k][0] for k in keys)
                high = max(self.spans[k][1] for k in keys)
                for k in keys:
                    self.spans[k] = [low, high]
        by_height = {}
        for key, (x0, x1) in self.spans.items():
            by_height.setdefault((key[0], key[2]), []).append((x0, x1, key[1]))
        for (row, height), spans in by_height.items():
            spans.sort()
            reach, owner = spans[0][1], spans[0][2]
            for x0, x1, net in spans[1:]:
                if x0 - reach < 0.8 and net != owner:
                    sys.exit("clock_gen.py: %s and %s overlap on one track of row %s"
                             % (owner, net, self.rows[row]["spec"]["name"]))
                if x1 > reach:
                    reach, owner = x1, net
        for key, (x0, x1) in self.spans.items():
            row = self.rows[key[0]]
            ty = key[2]
            width = row["track_width"].get(key[1], TRACK) if len(key) == 3 else TRACK
            self.rbox(row, "m2", x0 - 0.2, ty - width / 2, x1 + 0.2, ty + width / 2)

    # Metal3 columns between rows

    def free(self, x, y0, y1, width=COLUMN):
        for cx, cy0, cy1, cw in self.columns_placed:
            if abs(cx - x) < (cw + width) / 2 + COLUMN_SPACE and y0 < cy1 + 0.5 and cy0 < y1 + 0.5:
                return False
        for kx0, ky0, kx1, ky1 in self.keepout:
            if x + width / 2 + 0.45 > kx0 and x - width / 2 - 0.45 < kx1 and y0 < ky1 + 0.45 and ky0 < y1 + 0.45:
                return False
        return True

    def column(self, net, x, y0, y1, width=COLUMN):
        self.box("m3", x - width / 2, y0 - 0.17, x + width / 2, y1 + 0.17)
        self.column_spans[net] = (y0 - 0.17, y1 + 0.17, width)
        self.columns_placed.append((x, y0 - 0.17, y1 + 0.17, width))

    def tap_column(self, net, row, x):
        """via2 from the net's track in row to a column at x, the track stretched to it."""
        ty = row["track_y"][net]
        key = (row["index"], net, ty)
        span = self.spans.setdefault(key, [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)
        self.via("via2", x, self.y(row, ty), 0.2)
        return self.y(row, ty)

    def columns(self):
        nets = sorted((n for n, rows in self.rows_of.items() if len(rows) > 1 and n not in LO_PINS),
                      key=lambda n: (n not in CENTRED, -len(self.vias.get(n, [])), n))
        partner = {}
        for a, b in MIRRORED:
            partner[a], partner[b] = b, a
        ordered = []
        for net in nets:
            if net in ordered:
                continue
            ordered.append(net)
            if net in partner and partner[net] in nets:
                ordered.append(partner[net])
        placed = {}

        def extent(net):
            rows = sorted(self.rows_of[net])
            ys = [self.y(self.rows[r], self.rows[r]["track_y"][net]) for r in rows]
            return rows, min(ys), max(ys)

        for net in ordered:
            if net in placed:
                continue
            rows, y0, y1 = extent(net)
            xs = sorted(x for _, x, _ in self.vias[net])
            middle = self.centre if net in CENTRED else xs[len(xs) // 2]
            near = set(xs) | {snap(middle + k * 0.36) for k in range(-40, 41)}
            mate = partner.get(net) if partner.get(net) in nets else None
            for x in sorted(near, key=lambda v: (abs(v - middle), v)):
                if not self.free(x, y0, y1):
                    continue
                if mate:
                    mirror = snap(2 * self.centre - x)
                    _, m0, m1 = extent(mate)
                    if abs(mirror - x) < COLUMN_PITCH or not self.free(mirror, m0, m1):
                        continue
                break
            else:
                sys.exit("clock_gen.py: no free place for the column of %s" % net)
            group = [(net, x)] + ([(mate, snap(2 * self.centre - x))] if mate else [])
            for name, place in group:
                placed[name] = place
                rows, y0, y1 = extent(name)
                for r in rows:
                    self.tap_column(name, self.rows[r], place)
                self.column(name, place, y0, y1)

    # Coupling caps and feedback resistors over the receivers

    def receivers(self):
        generated = {}
        for cap, resistor, gate, out, stage in RECEIVERS:
            r = self.elements[resistor]
            if r.nets["b"] != "vss":
                sys.exit("clock_gen.py: %s has its body on %s, not vss" % (resistor, r.nets["b"]))
            generated[part_name(resistor)] = ("sky130_fd_pr__res_high_po_0p35", "w %g l %g %s"
                                   % (r.params["w"], snap(r.params["l"] / SEGMENTS), RES))
        generate_devices(generated, PARTS)
        top = self.rows[-1]
        rail_y = max(self.y(top, 0.0), self.y(top, top["geometry"]["height"]))
        base = rail_y + 1.0
        height = 0.0
        for cap, resistor, gate, out, stage_name in RECEIVERS:
            home = next(r for r in self.rows if any(s.name == stage_name for s in r["stages"]))
            stage = next(s for s in home["stages"] if s.name == stage_name)
            gate_x = [x for r, x, _ in self.vias[gate] if r == home["index"]][0]
            mirrored = stage.mirrored
            step = -1 if mirrored else 1

            # Segments in series from the cap inwards, each with its own ring, the ring's metal
            # on its bottom side strapped down to the vss rail
            segment = self.load(part_name(resistor))
            metal = sorted(self.shapes(segment, "m1"), key=lambda b: b.bottom)
            ring, bottom, top_end = metal
            box = segment.dbbox()
            pitch = box.width() + 0.5
            first = gate_x - bottom.center().x - step * (SEGMENTS - 1) / 2 * pitch
            c = self.elements[cap]
            plate = db.DBox(0, 0, c.params["w"] + 2 * MIM_ENCLOSURE, c.params["l"] + 2 * MIM_ENCLOSURE)
            # Keep the cap clear of the supply straps
            outer = first + box.left - 0.8 - plate.width() if not mirrored else \
                first + box.right + 0.8 + plate.width()
            if not mirrored and outer < MARGIN + 0.5:
                first += MARGIN + 0.5 - outer
            if mirrored and outer > self.width - MARGIN - 0.5:
                first -= outer - (self.width - MARGIN - 0.5)
            ends, extent = [], []
            for k in range(SEGMENTS):
                offset = db.DVector(first + step * k * pitch, base - box.bottom)
                self.top.insert(db.DCellInstArray(segment.cell_index(), db.DTrans(offset)))
                r = ring.moved(offset)
                self.box("m1", r.left + 0.2, rail_y, r.right - 0.2, r.bottom + 0.1)
                ends.append((bottom.moved(offset), top_end.moved(offset)))
                extent.append(box.moved(offset))
            for k in range(SEGMENTS - 1):
                side = 1 if k % 2 == 0 else 0
                a, b = ends[k][side], ends[k + 1][side]
                self.box("m1", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)
            joins = {}
            for net, terminal in ((gate, ends[0][0]), (out, ends[-1][0])):
                cx = terminal.center().x
                cy = terminal.center().y
                self.box("m1", cx - 0.16, cy - 0.2, cx + 0.16, cy + 0.2)
                self.via("via1", cx, cy, 0.15)
                self.box("m2", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
                self.via("via2", cx, cy, 0.2)
                joins[net] = (cx, cy)
                ty = self.tap_column(net, home, cx)
                self.column(net, cx, ty, cy)
            left = min(b.left for b in extent)
            right = max(b.right for b in extent)
            height = max(height, max(b.top for b in extent) - base)

            # Cap beside the resistor, its bottom plate joined to the gate's end on metal3. The
            # generator's cap covers its whole top plate with metal4, which extracted as 6.2 fF
            # from clk_p to gp, so the top plate is tapped by one metal4 strip down its middle
            mx = (right + 0.8) if mirrored else (left - 0.8 - plate.width())
            plate = plate.moved(db.DVector(mx, base))
            self.box("m3", plate.left, plate.bottom, plate.right, plate.top)
            self.box("capm", plate.left + MIM_ENCLOSURE, plate.bottom + MIM_ENCLOSURE,
                     plate.right - MIM_ENCLOSURE, plate.top - MIM_ENCLOSURE)
            centre = plate.center().x
            self.box("m4", centre - MIM_STRAP / 2, plate.bottom + 0.4, centre + MIM_STRAP / 2, plate.top - 0.4)
            via_array(self.drawing, self.top, "via3", centre - MIM_STRAP / 2 + 0.1, plate.bottom + 0.5,
                      centre + MIM_STRAP / 2 - 0.1, plate.top - 0.5, 0.2, 0.2)
            cx, cy = joins[gate]
            edge = plate.left if mirrored else plate.right
            self.box("m3", min(cx, edge) - 0.17, cy - 0.3, max(cx, edge) + 0.17, cy + 0.3)
            pin = {"xrx.xcp": "clk_p", "xrx.xcn": "clk_n"}[cap]
            self.drawing.label(self.top, "m4_label", pin, centre, plate.center().y)
            self.keepout.append((min(plate.left, left), plate.bottom, max(plate.right, right),
                                 max(plate.top, base + height)))
            height = max(height, plate.height())
        self.top_edge = base + height + 1.0

    def load(self, name):
        source = db.Layout()
        source.read(os.path.join(PARTS, name + ".gds"))
        cell = self.layout.create_cell("clock_gen_" + name)
        cell.copy_tree(source.top_cell())
        cell.flatten(True)
        boundary = self.layout.find_layer(235, 4)
        if boundary is not None:
            cell.clear(boundary)
        return cell

    def shapes(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.drawing.index[layer])).merged()
        return [p.bbox().to_dtype(self.layout.dbu) for p in region.each()]

    # LO outputs: plates over the drivers, lines in the channel below the first row, pins

    def lo_outputs(self):
        row = self.rows[0]
        g = row["geometry"]
        y0, y1 = sorted((self.y(row, g["p_in"] + 0.1),
                         self.y(row, g["p_in"] + row["spec"].get("plate", row["spec"]["p"]) - 0.25)))
        lines = {}
        order = ["lo0", "lo2", "lo1", "lo3"]
        for net in order:
            xs = [x for _, x in self.lo_plates[net]]
            x0, x1 = min(xs) - 0.2, max(xs) + 0.2
            self.box("m2", x0, y0, x1, y1)
            self.box("m3", x0, y0, x1, y1)
            cuts = via_array(self.drawing, self.top, "via2", x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1, 0.2, 0.2)
            lines[net] = (x0, x1, xs, cuts)
        # lo0 and lo3 run on the upper line, lo2 and lo1 under them
        rows_bottom = min(self.y(row, 0.0), self.y(row, g["height"])) - RAIL
        upper, lower = rows_bottom - 1.3, rows_bottom - 3.3
        self.lo_resistance = {}
        for net in order:
            x0, x1, xs, cuts = lines[net]
            pin = LO_PINS[net] if net in ("lo0", "lo2") else self.width - LO_PINS[net]
            self.pins[net] = pin
            line_y = upper if net in ("lo0", "lo3") else lower
            drop = (x0 + x1) / 2
            width = min(x1 - x0, 2.0)
            self.box("m3", drop - width / 2, line_y - LO_LINE / 2, drop + width / 2, y0)
            self.box("m3", min(pin, drop) - LO_LINE / 2, line_y - LO_LINE / 2, max(pin, drop) + LO_LINE / 2,
                     line_y + LO_LINE / 2)
            self.box("m3", pin - LO_LINE / 2, 0.0, pin + LO_LINE / 2, line_y)
            self.keepout.append((x0, line_y - LO_LINE / 2, x1, y1))
            self.drawing.label(self.top, "m3_label", net, pin, 0.3)
            square = budget.SHEET["m3"]
            plate = (budget.ohm_per_um([("m2", y1 - y0), ("m3", y1 - y0)])
                     * max(abs(x - drop) for x in xs))
            strap = budget.CUT["via1"] / int((y1 - y0 - 0.3) / 0.32) + budget.CUT["via2"] / cuts
            parts = {"plate": plate, "drop": square * (y0 - line_y) / width,
                     "line": square * abs(pin - drop) / LO_LINE, "stub": square * line_y / LO_LINE,
                     "strap": strap}
            self.lo_resistance[net] = parts

    # Supplies: metal4 straps at both sides, joined to every rail

    def supplies(self):
        height = self.top_edge
        for net, (a, b) in STRAPS.items():
            for x0, x1 in ((a, b), (self.width - b, self.width - a)):
                self.box("m4", x0, 0.0, x1, height)
                self.drawing.label(self.top, "m4_label", net, (x0 + x1) / 2, height - 1.0)
                for row in self.rows:
                    g = row["geometry"]
                    for local, rail in ((0.0, "vss"), (g["height"], "vdd")):
                        if rail != net:
                            continue
                        y = self.y(row, local)
                        self.box("m3", x0, y - RAIL, x1, y + RAIL)
                        via_array(self.drawing, self.top, "via2", x0 + 0.1, y - RAIL + 0.1, x1 - 0.1,
                                  y + RAIL - 0.1, 0.2, 0.2)
                        via_array(self.drawing, self.top, "via3", x0 + 0.1, y - RAIL + 0.1, x1 - 0.1,
                                  y + RAIL - 0.1, 0.2, 0.2)

    def side_pins(self):
        for net in SIDE_PINS:
            row = self.rows[min(self.rows_of[net])]
            ty = row["track_y"][net]
            key = (row["index"], net, ty)
            self.spans[key][0] = 0.2
            self.drawing.label(self.top, "m2_label", net, 0.3, self.y(row, ty))

    def draw(self):
        self.build()
        self.place()
        for row in self.rows:
            self.draw_row(row)
        self.receivers()
        self.lo_outputs()
        self.columns()
        self.side_pins()
        self.tracks()
        self.supplies()

    def report(self):
        print("%s: %d devices in %d rows, %.1f x %.1f um" % (CELL, len(self.elements), len(self.rows),
                                                            self.width, self.top_edge))
        for row in self.rows:
            print("  row %-10s %5.1f um high, %2d tracks, stages %s" % (
                row["spec"]["name"], row["geometry"]["height"], len(row["named"]),
                " ".join("%s %.1f" % (s.name, s.width) for s in row["stages"])))
        print("\n  %-6s %8s %8s %8s %8s %8s %8s  (ohm)" % ("output", "plate", "strap", "drop", "line", "stub",
                                                         "total"))
        for net in sorted(self.lo_resistance):
            parts = self.lo_resistance[net]
            print("  %-6s %8.3f %8.3f %8.3f %8.3f %8.3f %8.3f" % (
                net, parts["plate"], parts["strap"], parts["drop"], parts["line"], parts["stub"],
                sum(parts.values())))
        print("  pins on the bottom edge: " + ", ".join("%s at %.1f um" % (n, self.pins[n]) for n in sorted(self.pins)))

        # Header outputs, each piece end to end
        print("\n  %-6s %-10s %8s %8s %8s" % ("header", "piece", "um", "wide", "ohm"))
        for net in ("hd", "hl", "hb"):
            for key, (x0, x1) in sorted(self.spans.items(), key=str):
                if key[1] == net and len(key) == 3:
                    row = self.rows[key[0]]
                    width = row["track_width"].get(net, TRACK)
                    print("  %-6s %-10s %8.1f %8.2f %8.2f" % (net, row["spec"]["name"], x1 - x0 + 0.4, width,
                                                             budget.SHEET["m2"] * (x1 - x0 + 0.4) / width))
            if net in self.column_spans:
                y0, y1, width = self.column_spans[net]
                print("  %-6s %-10s %8.1f %8.2f %8.2f" % (net, "column", y1 - y0, width,
                                                         budget.SHEET["m3"] * (y1 - y0) / width))


    def drawn_junctions(self):
        """ad, as, pd and ps (um2, um) of every transistor as drawn. A strip shared by two
        fingers goes half to each, and a perimeter counts the field edges and one gate edge."""
        found = {}
        for name, strips in sorted(self.junctions.items()):
            element = self.elements[name]
            drain, source = element.nets["d"], element.nets["s"]
            width = element.params["w"]
            area = {"d": 0.0, "s": 0.0}
            edge = {"d": width, "s": width}
            for net, length, height, sharing, finger in strips:
                share = [t for t, n in (("d", drain), ("s", source)) if n == net]
                for terminal in share:
                    area[terminal] += length * height / sharing / len(share)
                    edge[terminal] += (2 * length / sharing + (height if sharing == 1 else 0)) / len(share)
            found[name] = (area["d"], area["s"], edge["d"], edge["s"])
        return found


def junction_mismatches(block):
    """Devices whose ad, as, pd or ps in the schematic differ from the drawing by more than the
    four digits that the schematic carries."""
    wrong = []
    for name, drawn in sorted(block.drawn_junctions().items()):
        given = block.elements[name].junctions
        for key, value in zip(("ad", "as", "pd", "ps"), drawn):
            if key not in given or abs(given[key] - value) > 1e-3 + 1e-3 * abs(value):
                wrong.append("%s %s=%s, drawn %.4g" % (name, key, given.get(key, "missing"), value))
    return wrong


def main():
    block = Block()
    block.draw()
    wrong = junction_mismatches(block)
    if wrong:
        sys.exit("clock_gen.py: the schematic's junctions differ from the drawing (python3 layout/clock_gen.py "
                 "--junctions prints them):\n  " + "\n  ".join(wrong))
    block.drawing.write(GDS)
    block.report()
    return block


if __name__ == "__main__" and sys.argv[1:] == ["--wiring"]:
    try:
        over = wiring.table(EXTRACTED, FAST)
    except (OSError, wiring.WiringError) as error:
        sys.exit("clock_gen.py: %s (run signoff extract signoff/clock_gen.toml clock_gen)" % error)
    print("  %d nets over their figure" % len(over))
elif __name__ == "__main__" and sys.argv[1:] == ["--junctions"]:
    drawn = Block()
    drawn.draw()
    for device, values in drawn.drawn_junctions().items():
        print("%-28s ad=%.4g as=%.4g pd=%.4g ps=%.4g" % ((device,) + values))
elif __name__ == "__main__":
    main()
