#!/usr/bin/env python3
"""Model bench: the element model from block runs, against one element transient."""

import math
import os
import re
import subprocess
import sys

import numpy as np

import measure

SLICES = 15
BASEBAND_NODES = ("bb_ip", "bb_qp", "bb_in", "bb_qn")

# Element transient: LO 600 MHz, a -30 dBm tone 5 MHz below, code 0x00, LO started at 5 ns.
# The window starts after ten time constants of a 30 MHz pole.
F_LO = 600e6
F_RF = 595e6
TONE_DBM = -30.0
WINDOW_START = 65e-9
WINDOW = 40e-9

# Slice array two-tone run: the fit needs whole periods of the 10 MHz spacing
TONES = (595e6, 605e6)
TONES_DBM = -20.0
TONES_START = 40e-9
TONES_WINDOW = 100e-9

# Four elements steered to u0 = 0.2, interferers at the first null u0 + 0.5
STEER = 0.2
INTERFERER = 0.7

ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|could not find|unknown subckt|no such command", re.I)


def emf_amplitude(dbm):
    """Peak EMF behind 50 ohm that makes dbm available."""
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


# Netlist reading

def subckt_ports(text, name):
    """Port names of one .subckt, or None when the text does not define it."""
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [field for field in fields[2:] if "=" not in field]
    return None


def subckt_body(text, name):
    """Lines of one .subckt between its header and .ends."""
    joined = re.sub(r"\n\+", " ", text)
    lines, inside = [], False
    for line in joined.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
            inside = True
            continue
        if inside and fields[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise measure.MeasureError("no subcircuit %s" % name)


def passive_loads(lines, nodes, ground):
    """Capacitors and resistors among the given nodes and ground, comments dropped."""
    found = []
    for line in lines:
        text = line.split("$")[0].strip()
        fields = text.split()
        if len(fields) < 4 or fields[0][0].lower() not in "cr":
            continue
        ends = fields[1:3]
        if all(end in nodes or end in ground for end in ends) and any(end in nodes for end in ends):
            found.append(" ".join(fields[:4]))
    return found


def include_lines(path, root):
    """Lines of a deck fragment with its .include files, $ROOT resolved."""
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            fields = line.split()
            if fields and fields[0].lower() == ".include":
                lines += include_lines(fields[1].replace("$ROOT", root).strip('"'), root)
            else:
                lines.append(line)
    return lines


def connect(ports, nets, name):
    """Instance line of a subcircuit with its nets given by port name."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise measure.MeasureError("%s: no net for port %s" % (name, ", ".join(missing)))
    return " ".join(nets[port] for port in ports) + " " + name


# Figures of the blocks

def complex_echo(name, expression, path):
    """Control lines that evaluate a complex expression and append its two parts to a params file."""
    return ["let %s = %s" % (name, expression),
            "let %s_re = real(%s)" % (name, name),
            "let %s_im = imag(%s)" % (name, name),
            "echo \"%s_re $&%s_re\" >> %s" % (name, name, path),
            "echo \"%s_im $&%s_im\" >> %s" % (name, name, path)]


def slice_figures(params):
    """Per-slice open-circuit gain over half the EMF and output resistance, from the array run.

    The sixteen phase-0 group lines are joined, so the array's Thevenin equivalent there is that
    of fifteen slices in parallel."""
    short = complex(params.number("isc_re"), params.number("isc_im"))
    impedance = complex(params.number("zout_re"), params.number("zout_im"))
    port = params.number("port_reference", positive=True)
    if not impedance.real > 0:
        raise measure.MeasureError("array output resistance %g ohm is not positive" % impedance.real)
    gain = short * impedance / port
    if not abs(gain) > 0:
        raise measure.MeasureError("the slice array shows no gain")
    return gain, SLICES * impedance.real


def cubic_coefficient(record, gain, tones, t0, span):
    """a3/a1 at the port reference from the two products 2 f1 - f2 and 2 f2 - f1."""
    f1, f2 = tones
    products = (2 * f1 - f2, 2 * f2 - f1)
    frequencies = list(tones) + list(products) + [0.0]
    output = measure.fit_tones(record.scale, record.column("sum"), frequencies, t0, span, record.path)
    source = measure.fit_tones(record.scale, record.column("emf"), frequencies, t0, span, record.path)
    v1, v2 = source[0] / 2, source[1] / 2
    if abs(v1) == 0 or abs(v2) == 0:
        raise measure.MeasureError("%s: a source tone is missing" % record.path)
    lower = output[2] / (gain * 0.75 * v1 ** 2 * np.conj(v2))
    upper = output[3] / (gain * 0.75 * v2 ** 2 * np.conj(v1))
    if abs(lower - upper) > 0.2 * max(abs(lower), abs(upper)):
        raise measure.MeasureError("the two third-order products disagree: a3/a1 of %s and %s"
                                   % (lower, upper))
    return 0.5 * (lower + upper)


def node_figures(params):
    """Capacitance and differential-mode resistance of one baseband node."""
    impedance = complex(params.number("znode_re"), params.number("znode_im"))
    frequency = params.number("frequency", positive=True)
    if impedance == 0:
        raise measure.MeasureError("baseband node impedance is zero")
    admittance = 1 / impedance
    capacitance = admittance.imag / (2 * math.pi * frequency)
    if not capacitance > 0 or not admittance.real > 0:
        raise measure.MeasureError("baseband node reads C = %g F, G = %g S" % (capacitance, admittance.real))
    return capacitance, 1 / admittance.real


def switch_resistance(params):
    """Crossbar resistance of one slice's share: fifteen times the four groups in parallel."""
    current = params.number("current")
    voltage = params.number("voltage", positive=True)
    if not current > 0:
        raise measure.MeasureError("crossbar current %g A is not positive" % current)
    return SLICES * voltage / current


def filter_figures(params):
    """Series resistance and line capacitance of one slice's filter share.

    Every group's phase-0 lines are driven together into the shorted outputs, so the run sees
    fifteen shares in parallel."""
    frequency = params.number("frequency", positive=True)
    line = complex(params.number("iline_re"), params.number("iline_im"))
    through = complex(params.number("iout_re"), params.number("iout_im"))
    if not through.real > 0:
        raise measure.MeasureError("group filter passes %g A/V to its outputs" % through.real)
    shunt = line - through
    capacitance = shunt.imag / (2 * math.pi * frequency)
    if not capacitance > 0:
        raise measure.MeasureError("group filter lines read %g F to ground" % capacitance)
    if abs(shunt.real) > 0.01 * through.real:
        raise measure.MeasureError("group filter lines lose %g A/V to ground, against %g A/V through"
                                   % (shunt.real, through.real))
    return SLICES * (1 / through).real, capacitance / SLICES


def steering_codes(u0):
    """Outer-ring code of each element nearest in phase to pi n u0, lowest code on a tie."""
    ring = [code for code in range(256) if measure.outer_ring(code)]
    codes = []
    for n in range(4):
        target = np.exp(1j * math.pi * n * u0)
        codes.append(min(ring, key=lambda code: (abs(np.angle(measure.grid_point(code) / target)), code)))
    return codes


def pole_hz(rout, rswitch, rfilter, cgroup, cbb, rbb):
    """Dominant baseband pole of a maximum-amplitude code, all fifteen slices on one phase.

    The mixers charge the joined group lines through the slice resistance a quarter of the time,
    and the filter and crossbar join the lines to the bank."""
    for name, value in (("rout", rout), ("rswitch", rswitch), ("rfilter", rfilter), ("cgroup", cgroup),
                        ("cbb", cbb), ("rbb", rbb)):
        if not value > 0:
            raise measure.MeasureError("pole: %s = %g must be positive" % (name, value))
    mixer = SLICES / (4 * rout)
    coupling = SLICES / (rfilter + rswitch)
    line = SLICES * cgroup

    # det(G + s C) = 0 for the two nodes, the smaller root taken without cancellation
    a = line * cbb
    b = (mixer + coupling) * cbb + (coupling + 1 / rbb) * line
    c = mixer * coupling + (mixer + coupling) / rbb
    return 2 * c / (b + math.sqrt(b * b - 4 * a * c)) / (2 * math.pi)


# Runs

def check_log(path):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError("cannot read %s (%s)" % (path, error.strerror))
    for line in lines:
        if ERROR_LINE.search(line):
            raise measure.MeasureError("%s: %s" % (path, line.strip()))


def run(argv, log, folder, environment):
    with open(log, "w") as handle:
        status = subprocess.call(argv, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if status != 0:
        raise measure.MeasureError("%s failed with exit status %d, see %s" % (argv[0], status, log))


class Bench:
    def __init__(self, folder, root):
        self.folder = folder
        self.root = root
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        for name, path in (("SIGNOFF_HEADER", self.header), ("SIGNOFF_NETLIST", self.netlist)):
            if not path or not os.path.isfile(path):
                raise measure.MeasureError("%s is not set to a file" % name)
        with open(self.netlist) as handle:
            text = handle.read()

        # slice_array comes from the netlist once it is a layout cell, else from its schematic
        self.includes = [self.header, self.netlist]
        sources = [text]
        if subckt_ports(text, "slice_array") is None:
            for name in ("slice", "slice_array"):
                path = os.path.join(root, "circuits", name + ".sp")
                self.includes.append(path)
                with open(path) as handle:
                    sources.append(handle.read())
        self.source = "\n".join(sources)
        self.array_ports = subckt_ports(self.source, "slice_array")
        self.crossbar_ports = subckt_ports(self.source, "crossbar")
        self.bank_ports = subckt_ports(self.source, "bb_bank")
        self.filter_ports = subckt_ports(self.source, "group_filter")
        for name, ports in (("slice_array", self.array_ports), ("crossbar", self.crossbar_ports),
                            ("bb_bank", self.bank_ports), ("group_filter", self.filter_ports)):
            if ports is None:
                raise measure.MeasureError("the netlist defines no %s" % name)

        self.environment = dict(os.environ, ROOT=root, SPICE_USERINIT_DIR=folder)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    def deck(self, name, title, body, control):
        path = os.path.join(self.folder, name + ".sp")
        lines = [title] + ['.include "%s"' % include for include in self.includes] + body
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"] + control
        lines += ["rusage time", ".endc", ".end"]
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        log = os.path.join(self.folder, name + ".log")
        run(["ngspice", "-b", path], log, self.folder, self.environment)
        check_log(log)

    def params(self, name):
        return measure.Params(os.path.join(self.folder, name))

    def array_nets(self, output):
        nets = {"rf_in": "rf_in", "pd": "pd", "vbp": "vbp", "vbq": "vbq", "vbf": "vbf", "vdd": "vdd", "vss": "0",
                "lo0": "lo_on", "lo1": "0", "lo2": "0", "lo3": "0"}
        for weight in (1, 2, 4, 8):
            nets["grp%d_0" % weight] = output
            for phase in (1, 2, 3):
                nets["grp%d_%d" % (weight, phase)] = "0"
        return connect(self.array_ports, nets, "slice_array")

    def array_stage(self):
        """Supplies, port, bias and the slice array with phase 0 held on."""
        return [
            "vdd vdd 0 {vdd}",
            "vpd pd 0 0",
            "vlo lo_on 0 {vdd}",
            "rsrc emf port 50",
            "xdcblock port rf_in sky130_fd_pr__cap_mim_m3_1 w=173 l=173",
            "xbias pd vbp vbq vbf vdd 0 lna_bias",
            "xarray " + self.array_nets("sum"),
        ]

    # Slice array: short-circuit current and output impedance at the RF tone
    def slice_run(self):
        body = ["vsrc emf 0 dc 0 ac 2"] + self.array_stage() + ["vsum sum 0 dc 0 ac 0"]
        control = [
            "op",
            "let idd = -i(vdd)",
            "echo \"port_reference 1\" > array_ac.params",
            "echo \"idd $&idd\" >> array_ac.params",
            "ac lin 1 %g %g" % (F_RF, F_RF),
        ]
        control += complex_echo("isc", "i(vsum)", "array_ac.params")
        control += ["alter vsum ac = 1", "alter vsrc ac = 0", "ac lin 1 %g %g" % (F_RF, F_RF)]
        control += complex_echo("zout", "-1 / i(vsum)", "array_ac.params")
        self.deck("array_ac", "Slice array: gain and output impedance at the group lines", body, control)
        params = self.params("array_ac.params")
        if not params.number("idd") > 1e-3:
            raise measure.MeasureError("the slice array draws %g A, so its bias did not start" % params.number("idd"))
        return slice_figures(params)

    # Slice array: two tones, open group lines
    def cubic_run(self, gain):
        amplitude = emf_amplitude(TONES_DBM)
        body = [
            ".option klu",
            "vtone1 emf mid dc 0 sin(0 %.9g %.9g)" % (amplitude, TONES[0]),
            "vtone2 mid 0 dc 0 sin(0 %.9g %.9g)" % (amplitude, TONES[1]),
        ] + self.array_stage()
        stop = TONES_START + TONES_WINDOW
        control = [
            "save sum emf",
            "tran 20p %.9g 0 20p" % stop,
            "wrdata array_tones.dat sum emf",
        ]
        self.deck("array_tones", "Slice array: two tones at the open group lines", body, control)
        record = measure.Record(os.path.join(self.folder, "array_tones.dat"))
        return cubic_coefficient(record, gain, TONES, TONES_START, TONES_WINDOW)

    # Crossbars of the four groups at rotation 0, in parallel from one line
    def switch_run(self):
        body = ["vdd vdd 0 {vdd}", "vclose close 0 {vdd}", "vline line 0 dc 0.01", "vnode node 0 dc 0"]
        for weight in (1, 2, 4, 8):
            nets = {"in0": "line", "in1": "0", "in2": "0", "in3": "0", "sel0": "close", "sel1": "0",
                    "sel2": "0", "sel3": "0", "bb0": "node", "bb1": "0", "bb2": "0", "bb3": "0",
                    "vdd": "vdd", "vss": "0"}
            body.append("xrot%d %s weight=%d" % (weight, connect(self.crossbar_ports, nets, "crossbar"), weight))
        control = [
            "op",
            "let current = -i(vline)",
            "echo \"voltage 0.01\" > crossbar.params",
            "echo \"current $&current\" >> crossbar.params",
        ]
        self.deck("crossbar", "Crossbars at rotation 0: switch resistance", body, control)
        return switch_resistance(self.params("crossbar.params"))

    # Group filter: every phase-0 line driven, outputs shorted
    def filter_run(self):
        nets = {"vss": "0"}
        for weight in (1, 2, 4, 8):
            for phase in range(4):
                nets["grp%d_%d" % (weight, phase)] = "line" if phase == 0 else "0"
                nets["out%d_%d" % (weight, phase)] = "node" if phase == 0 else "0"
        body = ["vline line 0 dc 0 ac 1", "vnode node 0 dc 0 ac 0",
                "xfilter " + connect(self.filter_ports, nets, "group_filter")]
        frequency = 1e6
        control = ["ac lin 1 %g %g" % (frequency, frequency), "echo \"frequency %g\" > filter.params" % frequency]
        control += complex_echo("iline", "-i(vline)", "filter.params")
        control += complex_echo("iout", "i(vnode)", "filter.params")
        self.deck("filter", "Group filter: share resistance and line capacitance", body, control)
        return filter_figures(self.params("filter.params"))

    # Bank nodes: bank, the crossbars, the element's own loads on them and the bench load
    def node_run(self):
        element = subckt_body(open(os.path.join(self.root, "circuits", "element.sp")).read(), "element")
        loads = passive_loads(element, BASEBAND_NODES, ("vss",))
        bench = include_lines(os.path.join(self.root, "benches", "element_port.inc"), self.root)
        loads += passive_loads(bench, BASEBAND_NODES, ("0",))
        body = ["vdd vdd 0 {vdd}", "vclose close 0 {vdd}"]
        body.append("xbank " + connect(self.bank_ports, {"bb0": "bb_ip", "bb1": "bb_qp", "bb2": "bb_in",
                                                         "bb3": "bb_qn", "vdd": "vdd", "vss": "0"}, "bb_bank"))
        for weight in (1, 2, 4, 8):
            nets = {"in0": "g%d_0" % weight, "in1": "g%d_1" % weight, "in2": "g%d_2" % weight,
                    "in3": "g%d_3" % weight, "sel0": "close", "sel1": "0", "sel2": "0", "sel3": "0",
                    "bb0": "bb_ip", "bb1": "bb_qp", "bb2": "bb_in", "bb3": "bb_qn", "vdd": "vdd", "vss": "0"}
            body.append("xrot%d %s weight=%d" % (weight, connect(self.crossbar_ports, nets, "crossbar"), weight))
        for number, line in enumerate(loads):
            fields = [("0" if field == "vss" else field) for field in line.split()]
            body.append(" ".join(["%s_load%d" % (fields[0], number)] + fields[1:]))
        body += ["iplus 0 bb_ip dc 0 ac 1", "iminus bb_in 0 dc 0 ac 1"]
        frequency = 1e6
        control = ["ac lin 1 %g %g" % (frequency, frequency), "echo \"frequency %g\" > baseband.params" % frequency]
        control += complex_echo("znode", "v(bb_ip)", "baseband.params")
        self.deck("baseband", "Baseband nodes: capacitance and resistance in differential mode", body, control)
        return node_figures(self.params("baseband.params"))

    # Whole element, one code, one window
    def element_run(self):
        ports = ["sel%d" % k for k in range(16)]
        closed = {"sel0", "sel4", "sel8", "sel12"}
        body = [
            "vrf emf 0 dc 0 sin(0 %.9g %.9g)" % (emf_amplitude(TONE_DBM), F_RF),
            ".param flo=%.9g tclk=0 trun=5n tedge=100p" % F_LO,
            ".include \"%s\"" % os.path.join(self.root, "benches", "element_port.inc"),
            "* pd low from the operating point on, so the LNA starts biased",
            "vpd npd 0 {vdd}",
            "xpd npd 0 0 vddc vddc pd sky130_fd_sc_hd__inv_2",
            "vrun nrun 0 pwl(0 {vdd} {trun} {vdd} {trun+tedge} 0)",
            "xrun nrun 0 0 vddc vddc lo_run sky130_fd_sc_hd__inv_2",
            "vclosed nclosed 0 0",
            "vopen nopen 0 {vdd}",
        ]
        for port in ports:
            body.append("x%s %s 0 0 vddc vddc %s sky130_fd_sc_hd__inv_2"
                        % (port, "nclosed" if port in closed else "nopen", port))
        body.insert(0, ".include \"%s\"" % os.path.join(self.root, "circuits", "element.sp"))
        stop = WINDOW_START + WINDOW
        control = [
            "save bb_ip bb_qp bb_in bb_qn emf",
            "tran 20p %.9g 0 20p" % stop,
            "wrdata element.dat bb_ip bb_qp bb_in bb_qn emf",
        ]
        self.deck("element", "Piquad element at code 0x00 for the model bench", body, control)
        record = measure.Record(os.path.join(self.folder, "element.dat"))
        gain = measure.conversion_gain(record, F_LO, F_RF, WINDOW_START, WINDOW)
        return measure.db20(gain)

    # Element model and four steered elements in Icarus
    def model_run(self, figures):
        build = os.path.join(self.folder, "model_bench_tb.vvp")
        sources = [os.path.join(self.root, "benches", "model_bench_tb.sv"),
                   os.path.join(self.root, "rtl", "model", "piquad_element.sv"),
                   os.path.join(self.root, "rtl", "model", "piquad_array.sv")]
        run(["iverilog", "-g2012", "-s", "model_bench_tb", "-o", build] + sources,
            os.path.join(self.folder, "iverilog.log"), self.folder, self.environment)
        out = os.path.join(self.folder, "model.params")
        if os.path.exists(out):
            os.remove(out)
        plusargs = ["+%s=%.12g" % (name, value) for name, value in figures.items()]
        plusargs += ["+code%d=%d" % (n, code) for n, code in enumerate(steering_codes(STEER))]
        plusargs += ["+steer=%g" % STEER, "+interferer=%g" % INTERFERER, "+emf=%.9g" % emf_amplitude(TONE_DBM),
                     "+offset_hz=%.9g" % (F_RF - F_LO), "+out=%s" % out]
        run(["vvp", "-n", build] + plusargs, os.path.join(self.folder, "model.log"), self.folder, self.environment)
        params = self.params("model.params")
        return params.number("gain_db"), params.number("iip3_improvement_db")


def figures(folder):
    root = os.getcwd()
    bench = Bench(folder, root)

    gain, rout = bench.slice_run()
    cubic = bench.cubic_run(gain)
    rswitch = bench.switch_run()
    rfilter, cgroup = bench.filter_run()
    cbb, rbb = bench.node_run()
    model = {"gain_re": gain.real, "gain_im": gain.imag, "cubic_re": cubic.real, "cubic_im": cubic.imag,
             "rout": rout, "rswitch": rswitch, "rfilter": rfilter, "cgroup": cgroup, "cbb": cbb, "rbb": rbb}
    model_gain, improvement = bench.model_run(model)
    transistor_gain = bench.element_run()

    return [
        ("gain_error_db", model_gain - transistor_gain),
        ("iip3_gain_db", improvement),
        ("model_gain_db", model_gain),
        ("element_gain_db", transistor_gain),
        ("slice_gain_db", measure.db20(gain)),
        ("slice_rout_ohm", rout),
        ("cubic_per_v2", abs(cubic)),
        ("switch_ohm", rswitch),
        ("filter_ohm", rfilter),
        ("group_pf", cgroup * 1e12),
        ("node_pf", cbb * 1e12),
        ("node_kohm", rbb * 1e-3),
        ("pole_mhz", pole_hz(rout, rswitch, rfilter, cgroup, cbb, rbb) * 1e-6),
    ]


if __name__ == "__main__":
    sys.exit(measure.main(figures))
