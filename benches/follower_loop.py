#!/usr/bin/env python3
"""Follower bench: phase margin of every slice's follower loop, broken at its sink gate, and the
reverse transfer from a mixer node to rf_in."""

import math
import os
import sys

import numpy as np

import measure
from model_bench import check_log, connect, run, subckt_body, subckt_ports

SLICES = 15
SUPPLIES = ("vdd", "vss", "0")
SWEEP = "dec 40 1e6 100e9"

# Mixer states: every LO phase low, and phase 0 held on, which is the load that a clocked
# mixer puts on the follower during one quarter of the LO period
CASES = (("open", "0"), ("on", "vdd"))

# Reverse transfer: 1 A into one mixer node, read at rf_in with the port on it
F_REVERSE = 600e6
REVERSE_SWEEP = "dec 20 1e8 1e10"

SINK = "sky130_fd_pr__nfet_01v8"
FOLLOWER = "sky130_fd_pr__nfet_01v8_lvt"


# Netlist

def flatten(source, name, nets, prefix=""):
    """Leaf lines of one subcircuit with every lower level expanded, internal nets prefixed.

    Kit devices, whose subcircuits the source does not define, are the leaves."""
    ports = subckt_ports(source, name)
    if ports is None:
        raise measure.MeasureError("no subcircuit %s to flatten" % name)
    if len(ports) != len(nets):
        raise measure.MeasureError("%s has %d ports, given %d nets" % (name, len(ports), len(nets)))
    mapping = dict(zip(ports, nets))

    def net(text):
        if text in mapping:
            return mapping[text]
        return text if text in SUPPLIES else (prefix + text).replace(".", "_")

    lines = []
    for line in subckt_body(source, name):
        text = line.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        kind = fields[0][0].lower()
        label = fields[0][0] + (prefix + fields[0]).replace(".", "_")
        if kind == "x":
            plain = [field for field in fields[1:] if "=" not in field]
            values = [field for field in fields[1:] if "=" in field]
            cell, terminals = plain[-1], plain[:-1]
            if subckt_ports(source, cell) is not None:
                lines += flatten(source, cell, [net(t) for t in terminals], prefix + fields[0] + ".")
            else:
                lines.append(" ".join([label] + [net(t) for t in terminals] + [cell] + values))
        elif kind in "rcl" and len(fields) >= 4:
            lines.append(" ".join([label, net(fields[1]), net(fields[2])] + fields[3:]))
        else:
            raise measure.MeasureError("cannot flatten the line %r of %s" % (text, name))
    return lines


def devices(lines, cell):
    """(line number, terminals) of every instance of one kit device."""
    found = []
    for number, line in enumerate(lines):
        fields = line.split()
        plain = [field for field in fields[1:] if "=" not in field]
        if fields[0][0].lower() == "x" and plain and plain[-1] == cell:
            found.append((number, plain[:-1]))
    return found


def find_sinks(lines):
    """(line number, gate net, output net) of each follower's sink: an nfet whose gate is the
    drain of an lvt nfet and whose drain is that nfet's source."""
    followers = {(terminals[0], terminals[2]) for _, terminals in devices(lines, FOLLOWER)}
    sinks = []
    for number, (drain, gate, source, _) in devices(lines, SINK):
        if gate in SUPPLIES or drain in SUPPLIES or gate == drain or source not in SUPPLIES:
            continue
        if (gate, drain) in followers:
            sinks.append((number, gate, drain))
    if len(sinks) != SLICES:
        raise measure.MeasureError("found %d follower sinks in the slice array, expected %d" % (len(sinks), SLICES))
    return sinks


def mixer_node(lines, group_line="grp1_0", phase="lo0"):
    """Mixer node of the slice whose phase switch drains into the given group line."""
    found = set()
    for _, (drain, gate, source, _) in devices(lines, SINK):
        if gate == phase and group_line in (drain, source):
            found.add(source if drain == group_line else drain)
    if len(found) != 1:
        raise measure.MeasureError("found %d mixer nodes on %s, expected 1" % (len(found), group_line))
    return found.pop()


def break_loops(lines, sinks):
    """The array with each sink's gate moved to a loop node of its own, and the probes."""
    lines = list(lines)
    probes = []
    for index, (number, gate, _) in enumerate(sinks):
        fields = lines[number].split()
        if fields[2] != gate:
            raise measure.MeasureError("sink line %r has no gate %s" % (lines[number], gate))
        fields[2] = "loop%d" % index
        lines[number] = " ".join(fields)
        probes += ["vloop%d %s loop%d dc 0 ac 0" % (index, gate, index),
                   "iloop%d 0 loop%d dc 0 ac 0" % (index, index)]
    return lines, probes


# Loop gain

def loop_gain(vx, vy, iv):
    """Return ratio from the two injections at one break (Middlebrook's double injection).

    vx and vy are the driver and load side voltages with the voltage source driven, iv the
    current through the voltage source, driver to load, with 1 A injected into the load side."""
    vx, vy, iv = (np.asarray(value, dtype=complex) for value in (vx, vy, iv))
    if np.any(vy == 0) or np.any(iv + 1 == 0):
        raise measure.MeasureError("an injection run reads zero on the load side")
    voltage = -vx / vy
    current = -iv / (iv + 1)
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(frequency, gain):
    """Least phase margin over every downward unity crossing of |T|, and its frequency.

    The phase is unwrapped from the lowest frequency, where a negative feedback loop reads
    near zero degrees."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("the loop sweep needs three or more rising frequencies")
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise measure.MeasureError("the loop gain is %.3g at %.3g Hz, below one, so the loop does not hold its "
                                   "node" % (magnitude[0], frequency[0]))
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise measure.MeasureError("the loop gain's phase is %.1f deg at %.3g Hz, so it is not a negative "
                                   "feedback loop" % (np.angle(gain[0], deg=True), frequency[0]))
    if magnitude[-1] >= 1:
        raise measure.MeasureError("the loop gain is still %.3g at %.3g Hz, the top of the sweep"
                                   % (magnitude[-1], frequency[-1]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    level = np.log(magnitude)
    worst = None
    for k in range(len(frequency) - 1):
        if level[k] >= 0 > level[k + 1]:
            share = level[k] / (level[k] - level[k + 1])
            crossing = math.exp(math.log(frequency[k]) + share * math.log(frequency[k + 1] / frequency[k]))
            margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
            if worst is None or margin < worst[0]:
                worst = (margin, crossing)
    return worst


def least_margin(results):
    """(margin, crossing, label) of the least margin among (label, margin, crossing) entries."""
    if not results:
        raise measure.MeasureError("no loop was measured")
    label, margin, crossing = min(results, key=lambda entry: entry[1])
    return margin, crossing, label


# Runs

class Bench:
    def __init__(self, folder, root):
        self.folder = folder
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        for name, path in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if not path or not os.path.isfile(path):
                raise measure.MeasureError("%s is not set to a file" % name)
        with open(self.netlist) as handle:
            sources = [handle.read()]

        # The drawn array comes from the netlist, else from its schematic
        if subckt_ports(sources[0], "slice_array") is None:
            for name in ("slice", "slice_array"):
                with open(os.path.join(root, "circuits", name + ".sp")) as handle:
                    sources.append(handle.read())
        self.source = "\n".join(sources)
        self.ports = subckt_ports(self.source, "slice_array")
        if self.ports is None:
            raise measure.MeasureError("the netlist defines no slice_array")
        self.environment = dict(os.environ, ROOT=root, SPICE_USERINIT_DIR=folder)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    def array(self, lo0):
        nets = {"rf_in": "rf_in", "pd": "pd", "vbp": "vbp", "vbq": "vbq", "vbf": "vbf", "vdd": "vdd", "vss": "0",
                "lo0": lo0, "lo1": "0", "lo2": "0", "lo3": "0"}
        for port in self.ports:
            if port.startswith("grp"):
                nets[port] = port
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise measure.MeasureError("slice_array: no net for port %s" % ", ".join(missing))
        return flatten(self.source, "slice_array", [nets[port] for port in self.ports])

    def case(self, name, lo0):
        lines, probes = break_loops(*self._array_and_sinks(lo0))
        body = ["vdd vdd 0 {vdd}", "vpd pd 0 0", "rsrc 0 port 50",
                "xdcblock port rf_in sky130_fd_pr__cap_mim_m3_1 w=173 l=173",
                "xbias pd vbp vbq vbf vdd 0 lna_bias"]
        body += self.group_loads() + lines + probes
        control = ["op"]
        for index, (_, gate, _) in enumerate(self.sinks):
            stem = "%s_%d" % (name, index)
            control += ["alter vloop%d ac = 1" % index, "ac " + SWEEP,
                        "let vx_re = real(v(%s))" % gate, "let vx_im = imag(v(%s))" % gate,
                        "let vy_re = real(v(loop%d))" % index, "let vy_im = imag(v(loop%d))" % index,
                        "wrdata %s_v.dat vx_re vx_im vy_re vy_im" % stem,
                        "alter vloop%d ac = 0" % index, "alter iloop%d ac = 1" % index, "ac " + SWEEP,
                        "let iv_re = real(i(vloop%d))" % index, "let iv_im = imag(i(vloop%d))" % index,
                        "wrdata %s_i.dat iv_re iv_im" % stem, "alter iloop%d ac = 0" % index]
        self.write_and_run("loop_" + name, "Follower loops broken at the sink gates, mixer " + name, body, control)

    def reverse(self):
        """Voltage at rf_in for 1 A at 600 MHz into the one-slice group's mixer node, mixer open."""
        lines = self.array("lo0")
        node = mixer_node(lines)
        body = ["vdd vdd 0 {vdd}", "vpd pd 0 0", "vlo0 lo0 0 0", "rsrc 0 port 50",
                "xdcblock port rf_in sky130_fd_pr__cap_mim_m3_1 w=173 l=173",
                "xbias pd vbp vbq vbf vdd 0 lna_bias", "iinject 0 %s dc 0 ac 1" % node]
        body += self.group_loads() + lines
        control = ["op", "ac lin 3 %g %g" % (F_REVERSE - 1e5, F_REVERSE + 1e5), "let z_re = real(v(rf_in))",
                   "let z_im = imag(v(rf_in))", "wrdata reverse_600.dat z_re z_im",
                   "ac " + REVERSE_SWEEP, "let z_re = real(v(rf_in))", "let z_im = imag(v(rf_in))",
                   "wrdata reverse_sweep.dat z_re z_im"]
        self.write_and_run("reverse", "Reverse transfer from a mixer node to rf_in", body, control)
        spot = measure.Record(os.path.join(self.folder, "reverse_600.dat"), scale="frequency")
        sweep = measure.Record(os.path.join(self.folder, "reverse_sweep.dat"), scale="frequency")
        if len(spot.scale) != 3 or abs(spot.scale[1] - F_REVERSE) > 1:
            raise measure.MeasureError("%s: no point at %g Hz" % (spot.path, F_REVERSE))
        at_600 = abs(complex(spot.column("z_re")[1], spot.column("z_im")[1]))
        magnitude = np.hypot(sweep.column("z_re"), sweep.column("z_im"))
        peak = int(np.argmax(magnitude))
        return at_600, float(magnitude[peak]), float(sweep.scale[peak])

    def group_loads(self):
        """Group lines through their filters, the crossbars at rotation 0 and the bank, as the element has them."""
        lines = ["grp%d_%d" % (weight, phase) for weight in (1, 2, 4, 8) for phase in range(4)]
        missing = [line for line in lines if line not in self.ports]
        if missing:
            raise measure.MeasureError("slice_array has no group line %s" % ", ".join(missing))
        cells = {name: subckt_ports(self.source, name) for name in ("group_filter", "crossbar", "bb_bank")}
        absent = [name for name, ports in cells.items() if ports is None]
        if absent:
            raise measure.MeasureError("the netlist defines no %s" % ", ".join(absent))
        outputs = ["flt" + port[3:] for port in lines]
        body = ["xfilter %s %s 0 group_filter" % (" ".join(lines), " ".join(outputs)), "vclose close 0 {vdd}"]
        bank = {"bb0": "bb_ip", "bb1": "bb_qp", "bb2": "bb_in", "bb3": "bb_qn", "vdd": "vdd", "vss": "0"}
        for weight in (1, 2, 4, 8):
            nets = dict(bank, sel0="close", sel1="0", sel2="0", sel3="0")
            nets.update(("in%d" % phase, "flt%d_%d" % (weight, phase)) for phase in range(4))
            body.append("xrot%d %s weight=%d" % (weight, connect(cells["crossbar"], nets, "crossbar"), weight))
        body.append("xbank " + connect(cells["bb_bank"], bank, "bb_bank"))
        return body

    def write_and_run(self, name, title, body, control):
        path = os.path.join(self.folder, "%s.sp" % name)
        text = [title] + ['.include "%s"' % include for include in (self.header, self.netlist)] + body
        text += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"] + control
        text += ["rusage time", ".endc", ".end"]
        with open(path, "w") as handle:
            handle.write("\n".join(text) + "\n")
        log = os.path.join(self.folder, "%s.log" % name)
        run(["ngspice", "-b", path], log, self.folder, self.environment)
        check_log(log)

    def _array_and_sinks(self, lo0):
        lines = self.array(lo0)
        self.sinks = find_sinks(lines)
        return lines, self.sinks

    def margins(self, name):
        results = []
        for index in range(len(self.sinks)):
            stem = os.path.join(self.folder, "%s_%d" % (name, index))
            voltage = measure.Record(stem + "_v.dat", scale="frequency")
            current = measure.Record(stem + "_i.dat", scale="frequency")
            if len(voltage.scale) != len(current.scale) or np.any(voltage.scale != current.scale):
                raise measure.MeasureError("%s: the two injection runs have different frequencies" % stem)
            gain = loop_gain(voltage.column("vx_re") + 1j * voltage.column("vx_im"),
                             voltage.column("vy_re") + 1j * voltage.column("vy_im"),
                             current.column("iv_re") + 1j * current.column("iv_im"))
            found = phase_margin(voltage.scale, gain)
            if found is None:
                raise measure.MeasureError("%s: the loop gain never falls through one" % stem)
            results.append(("%s %d" % (name, index), found[0], found[1]))
        return results


def figures(folder):
    bench = Bench(folder, os.getcwd())
    figures_out = []
    everything = []
    for name, lo0 in CASES:
        bench.case(name, lo0)
        results = bench.margins(name)
        everything += results
        margin, crossing, _ = least_margin(results)
        figures_out += [("margin_%s_deg" % name, margin), ("crossing_%s_ghz" % name, crossing * 1e-9)]
    margin, crossing, _ = least_margin(everything)
    at_600, peak, where = bench.reverse()
    return ([("phase_margin_deg", margin), ("crossing_ghz", crossing * 1e-9)] + figures_out
            + [("reverse_ohm", at_600), ("reverse_peak_ohm", peak), ("reverse_peak_ghz", where * 1e-9)])


if __name__ == "__main__":
    sys.exit(measure.main(figures))
