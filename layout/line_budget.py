"""Resistance of the drawn array's long lines, solved as ladders with one node per tap."""

import math

import numpy as np

# Magic's sky130A extraction values: ohm per square, and ohm per cut
SHEET = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}

# Finer pieces than this make no difference to an Elmore delay over one slice pitch
ELMORE_STEP = 2.0


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s must be a number, got %r" % (what, value))
    if not math.isfinite(number):
        raise ValueError("%s must be finite, got %r" % (what, value))
    return number


def _positive(value, what):
    number = _number(value, what)
    if number <= 0:
        raise ValueError("%s must be positive, got %r" % (what, value))
    return number


def ohm_per_um(strips):
    """Parallel strips of one line as (layer, width in um) pairs."""
    if not strips:
        raise ValueError("a line needs at least one strip")
    conductance = 0.0
    for layer, width in strips:
        if layer not in SHEET:
            raise ValueError("unknown layer %r" % (layer,))
        conductance += _positive(width, "width of the %s strip" % layer) / SHEET[layer]
    return 1.0 / conductance


def with_gaps(full, bare, gaps, length):
    """Mean ohm per um of a line at full ohm per um but for gaps um in all at bare ohm per um."""
    full = _positive(full, "resistance per um")
    bare = _positive(bare, "resistance per um of the gaps")
    gaps = _number(gaps, "length of the gaps")
    length = _positive(length, "length")
    if not 0 <= gaps <= length:
        raise ValueError("gaps of %r um don't fit a line of %r um" % (gaps, length))
    return (full * (length - gaps) + bare * gaps) / length


def via_stack(cuts):
    """Series resistance of a stack given as {via: number of cuts}."""
    total = 0.0
    for via, count in cuts.items():
        if via not in CUT:
            raise ValueError("unknown via %r" % (via,))
        if int(count) != count or count < 1:
            raise ValueError("a via level needs a whole number of cuts, got %r for %s" % (count, via))
        total += CUT[via] / count
    return total


class Line:
    """A straight line from start to end (um) at r ohm per um, with feeds and taps along it."""

    def __init__(self, name, start, end, r_per_um, feeds, taps, feed_ohm=0.0, branch_ohm=0.0):
        self.name = name
        self.start = _number(start, "%s start" % name)
        self.end = _number(end, "%s end" % name)
        if not self.end > self.start:
            raise ValueError("%s: the line must end right of its start" % name)
        self.r_per_um = _positive(r_per_um, "%s resistance per um" % name)
        if not feeds:
            raise ValueError("%s has no feed" % name)
        if not taps:
            raise ValueError("%s has no taps" % name)
        self.feeds = sorted(_number(x, "%s feed" % name) for x in feeds)
        self.taps = [_number(x, "%s tap" % name) for x in taps]
        for x in self.feeds + self.taps:
            if not self.start <= x <= self.end:
                raise ValueError("%s: point %r lies off the line" % (name, x))
        self.feed_ohm = _number(feed_ohm, "%s feed resistance" % name)
        self.branch_ohm = _number(branch_ohm, "%s branch resistance" % name)
        if self.feed_ohm < 0 or self.branch_ohm < 0:
            raise ValueError("%s: feed and branch resistances can't be negative" % name)
        self.nodes = sorted(set(self.feeds) | set(self.taps) | {self.start, self.end})

    @property
    def end_to_end(self):
        return self.r_per_um * (self.end - self.start)

    def _matrix(self, nodes):
        """Conductance matrix of the line pieces between neighbouring nodes."""
        size = len(nodes)
        matrix = np.zeros((size, size))
        for k in range(size - 1):
            length = nodes[k + 1] - nodes[k]
            if length <= 0:
                continue
            g = 1.0 / (self.r_per_um * length)
            matrix[k, k] += g
            matrix[k + 1, k + 1] += g
            matrix[k, k + 1] -= g
            matrix[k + 1, k] -= g
        return matrix

    def _network(self, tap_load=None):
        """Nodes: the line's, then one behind each feed resistance (the pin) and one behind each
        tap's branch (the slice). A zero feed or branch resistance leaves the line's node."""
        line = self.nodes
        extra = (len(self.feeds) if self.feed_ohm > 0 else 0) + (len(self.taps) if self.branch_ohm > 0 else 0)
        size = len(line) + extra
        matrix = np.zeros((size, size))
        matrix[:len(line), :len(line)] = self._matrix(line)
        spare = [len(line)]

        def behind(x, ohm):
            node = line.index(x)
            if ohm == 0:
                return node
            other = spare[0]
            spare[0] += 1
            g = 1.0 / ohm
            matrix[node, node] += g
            matrix[other, other] += g
            matrix[node, other] -= g
            matrix[other, node] -= g
            return other

        pins = sorted({behind(x, self.feed_ohm) for x in self.feeds})
        slices = [behind(x, self.branch_ohm) for x in self.taps]
        if tap_load is not None:
            for node in slices:
                matrix[node, node] += 1.0 / tap_load
        return matrix, pins, slices

    def driven(self, tap_load):
        """Every pin at 1 V, each slice loaded by tap_load ohm to ground. Returns the slice
        voltages and the current that the pins deliver."""
        _positive(tap_load, "%s tap load" % self.name)
        matrix, pins, slices = self._network(tap_load)
        free = [k for k in range(len(matrix)) if k not in pins]
        rhs = -matrix[np.ix_(free, pins)].sum(axis=1)
        voltage = np.ones(len(matrix))
        voltage[free] = np.linalg.solve(matrix[np.ix_(free, free)], rhs)
        current = float((matrix[pins] @ voltage).sum())
        return voltage[slices], current

    def transfer(self):
        """Transfer resistance between the taps' line nodes, with every pin at ground."""
        matrix, pins, slices = self._network()
        free = [k for k in range(len(matrix)) if k not in pins]
        impedance = np.zeros((len(matrix), len(matrix)))
        impedance[np.ix_(free, free)] = np.linalg.inv(matrix[np.ix_(free, free)])
        where = [self.nodes.index(x) for x in self.taps]
        return impedance[np.ix_(where, where)]

    def sinking(self, current):
        """Each slice draws current (A) through its branch, pins at 0 V: slice voltages."""
        matrix, pins, slices = self._network()
        free = [k for k in range(len(matrix)) if k not in pins]
        rhs = np.zeros(len(matrix))
        rhs[slices] = -float(current)
        voltage = np.zeros(len(matrix))
        voltage[free] = np.linalg.solve(matrix[np.ix_(free, free)], rhs[free])
        return voltage[slices]

    def elmore(self, wire_f, tap_f):
        """Elmore delay (s) from the one feed to every tap, with wire_f farad spread evenly
        along the line and tap_f farad at each tap."""
        if len(self.feeds) != 1:
            raise ValueError("%s: an Elmore delay needs exactly one feed" % self.name)
        _positive(wire_f, "%s wire capacitance" % self.name)
        if tap_f < 0:
            raise ValueError("%s: tap capacitance can't be negative" % self.name)
        pieces = []
        for a, b in zip(self.nodes[:-1], self.nodes[1:]):
            count = max(1, int(math.ceil((b - a) / ELMORE_STEP)))
            pieces += [a + (b - a) * k / count for k in range(count)]
        points = pieces + [self.nodes[-1]]
        cap = np.zeros(len(points))
        per_um = wire_f / (self.end - self.start)
        for k in range(len(points) - 1):
            half = per_um * (points[k + 1] - points[k]) / 2
            cap[k] += half
            cap[k + 1] += half
        for x in self.taps:
            cap[points.index(x)] += tap_f
        feed = points.index(self.feeds[0])
        delay = np.zeros(len(points))
        for k in range(feed + 1, len(points)):
            piece = self.r_per_um * (points[k] - points[k - 1])
            delay[k] = delay[k - 1] + piece * cap[k:].sum()
        for k in range(feed - 1, -1, -1):
            piece = self.r_per_um * (points[k + 1] - points[k])
            delay[k] = delay[k + 1] + piece * cap[:k + 1].sum()
        delay += self.feed_ohm * cap.sum()
        return np.array([delay[points.index(x)] for x in self.taps])


def rf_input(line, tap_load):
    """Effective series resistance and the slices' spread of a driven input line."""
    voltage, current = line.driven(tap_load)
    loads = tap_load / len(line.taps)
    series = 1.0 / current - loads
    spread = (voltage.max() - voltage.min()) / voltage.mean()
    return series, spread


def supply(lines, current):
    """Worst slice's summed drop over the supply lines (each with the same tap order), each
    line's largest transfer resistance between two slices, and the resistance that every
    slice shares (the least transfer resistance of any pair)."""
    count = {len(line.taps) for line in lines}
    if len(count) != 1:
        raise ValueError("supply lines must have the same number of taps")
    _positive(current, "slice supply current")
    drop = sum(np.abs(line.sinking(current)) for line in lines)
    mutual, shared = {}, {}
    for line in lines:
        impedance = line.transfer()
        off = impedance[~np.eye(len(impedance), dtype=bool)]
        mutual[line.name] = float(off.max()) if off.size else float(impedance.max())
        shared[line.name] = float(impedance.min())
    return float(drop.max()), mutual, shared


def spread(values):
    """Max minus min."""
    values = list(values)
    if not values:
        raise ValueError("nothing to compare")
    return max(values) - min(values)


def per_slice(line, current=1e-3):
    """Resistance a slice of a group line: the mean tap voltage over one slice's current,
    every slice of the group driving its current into the line at once."""
    voltage = line.sinking(current)
    return float(np.abs(voltage).mean() / current)
