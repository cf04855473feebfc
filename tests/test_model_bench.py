"""Tests of the model bench's block figures, netlist reading and model run, with known answers."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, BENCHES)

import measure  # noqa: E402
import model_bench  # noqa: E402


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def params(folder, text):
    return measure.Params(write(folder, "run.params", text))


class NetlistTest(unittest.TestCase):
    NETLIST = (
        "* cells\n"
        ".subckt bb_bank bb0 bb1 bb2 bb3 vdd vss\n"
        "xc0 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86\n"
        ".ends bb_bank\n"
        ".subckt crossbar in0 in1 in2 in3 sel0 sel1 sel2 sel3\n"
        "+ bb0 bb1 bb2 bb3 vdd vss weight=1\n"
        ".ends crossbar\n"
    )

    def test_ports_with_continuation_and_parameters(self):
        ports = model_bench.subckt_ports(self.NETLIST, "crossbar")
        self.assertEqual(ports, ["in0", "in1", "in2", "in3", "sel0", "sel1", "sel2", "sel3",
                                 "bb0", "bb1", "bb2", "bb3", "vdd", "vss"])

    def test_missing_subcircuit(self):
        self.assertIsNone(model_bench.subckt_ports(self.NETLIST, "slice_array"))
        with self.assertRaises(measure.MeasureError):
            model_bench.subckt_body(self.NETLIST, "slice_array")

    def test_body(self):
        self.assertEqual(model_bench.subckt_body(self.NETLIST, "bb_bank"),
                         ["xc0 bb0 vss sky130_fd_pr__cap_mim_m3_1 w=86 l=86"])

    def test_loads_on_baseband_nodes_only(self):
        lines = ["cbb0 bb_ip vss 30f $ wire", "cbig rf_in vss 1p", "rbbi bb_ip bb_in 10k",
                 "xdut bb_ip bb_in element", "rsrc emf port 50", "cshort bb_qp vss"]
        found = model_bench.passive_loads(lines, model_bench.BASEBAND_NODES, ("vss",))
        self.assertEqual(found, ["cbb0 bb_ip vss 30f", "rbbi bb_ip bb_in 10k"])

    def test_includes_followed(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "inner.inc", "cbb0 bb_ip 0 0.5p\n")
            outer = write(folder, "outer.inc", "* load\n.include $ROOT/inner.inc\nrbbi bb_ip bb_in 10k\n")
            lines = model_bench.include_lines(outer, folder)
        self.assertEqual(lines, ["* load", "cbb0 bb_ip 0 0.5p", "rbbi bb_ip bb_in 10k"])

    def test_connect_by_name(self):
        self.assertEqual(model_bench.connect(["a", "b"], {"b": "n2", "a": "n1"}, "cell"), "n1 n2 cell")
        with self.assertRaises(measure.MeasureError):
            model_bench.connect(["a", "c"], {"a": "n1"}, "cell")


class BlockFigureTest(unittest.TestCase):
    def test_slice_thevenin(self):
        # Fifteen slices of 2.2 V/V and 1500 ohm each: the joined lines show -2.2 V behind 100 ohm
        with tempfile.TemporaryDirectory() as folder:
            run = params(folder, "port_reference 1\nisc_re -0.022\nisc_im 0\nzout_re 100\nzout_im 0\n")
            gain, rout = model_bench.slice_figures(run)
        self.assertAlmostEqual(gain.real, -2.2, places=9)
        self.assertAlmostEqual(gain.imag, 0.0, places=9)
        self.assertAlmostEqual(rout, 1500.0, places=6)

    def test_slice_port_reference_scales(self):
        with tempfile.TemporaryDirectory() as folder:
            run = params(folder, "port_reference 0.5\nisc_re 0.011\nisc_im 0\nzout_re 100\nzout_im 0\n")
            gain, _ = model_bench.slice_figures(run)
        self.assertAlmostEqual(gain.real, 2.2, places=9)

    def test_slice_rejects_bad_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in ("port_reference 1\nisc_re 0.02\nisc_im 0\nzout_re -100\nzout_im 0\n",
                         "port_reference 1\nisc_re 0.02\nisc_im 0\nzout_im 0\n",
                         "port_reference 1\nisc_re nan(ind)\nisc_im 0\nzout_re 100\nzout_im 0\n",
                         "port_reference 1\nisc_re 0\nisc_im 0\nzout_re 100\nzout_im 0\n"):
                with self.assertRaises(measure.MeasureError, msg=text):
                    model_bench.slice_figures(params(folder, text))

    def test_node(self):
        # 4 kohm in parallel with 16 pF, read at 1 MHz
        frequency, resistance, capacitance = 1e6, 4000.0, 16e-12
        impedance = 1 / (1 / resistance + 2j * math.pi * frequency * capacitance)
        with tempfile.TemporaryDirectory() as folder:
            run = params(folder, "frequency 1e6\nznode_re %.12g\nznode_im %.12g\n" % (impedance.real, impedance.imag))
            c, r = model_bench.node_figures(run)
            self.assertAlmostEqual(c / capacitance, 1.0, places=9)
            self.assertAlmostEqual(r / resistance, 1.0, places=9)
            inductive = params(folder, "frequency 1e6\nznode_re %.12g\nznode_im %.12g\n"
                               % (impedance.real, -impedance.imag))
            with self.assertRaises(measure.MeasureError):
                model_bench.node_figures(inductive)

    def test_switch(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertAlmostEqual(model_bench.switch_resistance(params(folder, "voltage 0.01\ncurrent 1e-3\n")), 150.0)
            with self.assertRaises(measure.MeasureError):
                model_bench.switch_resistance(params(folder, "voltage 0.01\ncurrent 0\n"))
            with self.assertRaises(measure.MeasureError):
                model_bench.switch_resistance(params(folder, "voltage 0.01\n"))

    def test_filter_share(self):
        # Fifteen shares of 1.9 kohm and 0.51 pF in parallel, read at 1 MHz
        through = 15 / 1900.0
        shunt = 2 * math.pi * 1e6 * 15 * 0.51e-12

        def run(folder, line_re, line_im, out_re, out_im=0.0, frequency="1e6"):
            return params(folder, "frequency %s\niline_re %.12g\niline_im %.12g\niout_re %.12g\niout_im %.12g\n"
                          % (frequency, line_re, line_im, out_re, out_im))

        with tempfile.TemporaryDirectory() as folder:
            resistance, capacitance = model_bench.filter_figures(run(folder, through, shunt, through))
            self.assertAlmostEqual(resistance / 1900.0, 1.0, places=9)
            self.assertAlmostEqual(capacitance / 0.51e-12, 1.0, places=9)
            for bad in (run(folder, through, shunt, -through), run(folder, through, -shunt, through),
                        run(folder, through, 0.0, through, shunt), run(folder, 1.1 * through, shunt, through),
                        run(folder, through, shunt, 0.0), run(folder, through, shunt, through, frequency="0"),
                        params(folder, "frequency 1e6\niline_re 1e-2\niline_im 1e-4\niout_re 1e-2\n"),
                        params(folder, "frequency 1e6\niline_re 1e-2\niline_im 1e-4\niout_re 1e-2\niout_im x\n")):
                with self.assertRaises(measure.MeasureError):
                    model_bench.filter_figures(bad)

    def test_pole_two_equal_nodes(self):
        # Equal capacitors and g = 1 mS in each of the mixer, filter and bank paths: poles at g/C and 3 g/C
        pole = model_bench.pole_hz(15 / 4e-3, 150.0, 15 / 1e-3 - 150.0, 1e-12, 15e-12, 1000.0)
        self.assertAlmostEqual(pole / (1e-3 / (2 * math.pi * 15e-12)), 1.0, places=9)

    def test_pole_without_line_capacitance(self):
        # With no line capacitance the filter is in series with four times the slice resistance
        expected = (15 / (4 * 1350.0 + 1900.0 + 150.0) + 1 / 4000.0) / (2 * math.pi * 8e-12)
        pole = model_bench.pole_hz(1350.0, 150.0, 1900.0, 1e-21, 8e-12, 4000.0)
        self.assertAlmostEqual(pole / expected, 1.0, places=6)

    def test_pole_rejects_bad_figures(self):
        figures = [1350.0, 150.0, 1900.0, 0.5e-12, 8e-12, 4000.0]
        for index in range(len(figures)):
            for value in (0.0, -figures[index], float("nan")):
                bad = list(figures)
                bad[index] = value
                with self.assertRaises(measure.MeasureError, msg=str(bad)):
                    model_bench.pole_hz(*bad)

    def test_emf(self):
        # -30 dBm available is 10 mV peak on a matched load, so 20 mV of EMF
        self.assertAlmostEqual(model_bench.emf_amplitude(-30.0), 0.02, places=12)


class CubicTest(unittest.TestCase):
    TONES = (595e6, 605e6)

    def record(self, folder, gain, cubic, extra=None, drop_emf=False):
        t = np.arange(0, 150e-9, 20e-12)
        amplitude = 0.03
        x = amplitude * np.cos(2 * np.pi * self.TONES[0] * t + 0.3) + amplitude * np.cos(2 * np.pi * self.TONES[1] * t - 1.1)
        y = gain * (x + cubic * x ** 3)
        if extra is not None:
            y = y + 5e-5 * np.cos(2 * np.pi * extra * t)
        names = ["time", "sum"] + ([] if drop_emf else ["emf"])
        columns = [t, y] + ([] if drop_emf else [2 * x])
        path = os.path.join(folder, "tones.dat")
        np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(names), comments=" ")
        return measure.Record(path)

    def test_known_coefficient_both_signs(self):
        with tempfile.TemporaryDirectory() as folder:
            for cubic in (-2.0, 3.0):
                record = self.record(folder, -2.2, cubic)
                found = model_bench.cubic_coefficient(record, -2.2, self.TONES, 40e-9, 100e-9)
                self.assertAlmostEqual(found.real / cubic, 1.0, delta=0.01)
                self.assertLess(abs(found.imag), 0.01 * abs(cubic))

    def test_products_that_disagree_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            record = self.record(folder, -2.2, -2.0, extra=2 * self.TONES[0] - self.TONES[1])
            with self.assertRaises(measure.MeasureError):
                model_bench.cubic_coefficient(record, -2.2, self.TONES, 40e-9, 100e-9)

    def test_missing_source_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            record = self.record(folder, -2.2, -2.0, drop_emf=True)
            with self.assertRaises(measure.MeasureError):
                model_bench.cubic_coefficient(record, -2.2, self.TONES, 40e-9, 100e-9)


class LogTest(unittest.TestCase):
    def test_errors_found(self):
        with tempfile.TemporaryDirectory() as folder:
            model_bench.check_log(write(folder, "clean.log", "Circuit: run\nNo. of Data Rows : 7163\n"))
            for line in ("Error: unknown subckt: x1 a b nokit_inv", "doAnalyses: TRAN:  Timestep too small",
                         "tran simulation(s) aborted"):
                with self.assertRaises(measure.MeasureError, msg=line):
                    model_bench.check_log(write(folder, "bad.log", "Circuit: run\n%s\n" % line))
            with self.assertRaises(measure.MeasureError):
                model_bench.check_log(os.path.join(folder, "absent.log"))


class SteeringTest(unittest.TestCase):
    def test_quadrature_steps(self):
        self.assertEqual(model_bench.steering_codes(0.0), [0x00, 0x00, 0x00, 0x00])
        self.assertEqual(model_bench.steering_codes(0.5), [0x00, 0x55, 0xaa, 0xff])
        self.assertEqual(model_bench.steering_codes(-0.5), [0x00, 0xff, 0xaa, 0x55])

    def test_codes_on_the_ring_and_near(self):
        codes = model_bench.steering_codes(0.2)
        for n, code in enumerate(codes):
            self.assertTrue(measure.outer_ring(code))
            error = np.degrees(np.angle(measure.grid_point(code) * np.exp(-1j * math.pi * n * 0.2)))
            self.assertLessEqual(abs(error), 7.63 / 2 + 1e-9)


class ModelRunTest(unittest.TestCase):
    """The model bench's testbench against the closed form of the element model."""

    FIGURES = {"gain_re": -2.2, "gain_im": 0.0, "cubic_re": -2.0, "cubic_im": 0.0, "rout": 1350.0,
               "rswitch": 150.0, "rfilter": 1900.0, "cgroup": 0.5e-12, "cbb": 8e-12, "rbb": 4000.0}

    def run_model(self, folder, figures, codes):
        build = os.path.join(folder, "tb.vvp")
        sources = [os.path.join(BENCHES, "model_bench_tb.sv"),
                   os.path.join(ROOT, "rtl", "model", "piquad_element.sv"),
                   os.path.join(ROOT, "rtl", "model", "piquad_array.sv")]
        subprocess.run(["iverilog", "-g2012", "-s", "model_bench_tb", "-o", build] + sources, check=True)
        out = os.path.join(folder, "model.params")
        argv = ["vvp", "-n", build] + ["+%s=%.12g" % item for item in figures.items()]
        argv += ["+code%d=%d" % (n, code) for n, code in enumerate(codes)]
        argv += ["+steer=0.2", "+interferer=0.7", "+emf=0.02", "+offset_hz=-5e6", "+out=" + out]
        subprocess.run(argv, check=True, stdout=subprocess.DEVNULL)
        return measure.Params(out)

    def test_gain_and_improvement(self):
        codes = model_bench.steering_codes(0.2)
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_model(folder, self.FIGURES, codes)

        # Maximum code: M |A| times the two-node response at 5 MHz, lines of 15 Cg charged through
        # 15 / (4 Ro), joined to the bank through 15 / (Rf + Rsw)
        mixer = 15 / (4 * 1350.0)
        coupling = 15 / (1900.0 + 150.0)
        s = 2j * math.pi * 5e6
        response = mixer * coupling / ((mixer + coupling + s * 15 * 0.5e-12) * (coupling + 1 / 4000.0 + s * 8e-12)
                                       - coupling ** 2)
        expected = 4 * math.sqrt(2) / math.pi * 2.2 * abs(response)
        self.assertAlmostEqual(result.number("gain_db"), 20 * math.log10(expected), delta=0.01)

        # Equal interferer angles: the improvement is the beam over the product's array factor
        weights = np.array([measure.grid_point(code) for code in codes])
        n = np.arange(4)
        beam = abs(np.sum(weights * np.exp(-1j * math.pi * n * 0.2)))
        null = abs(np.sum(weights * np.exp(-1j * math.pi * n * 0.7)))
        self.assertAlmostEqual(result.number("iip3_improvement_db"), 10 * math.log10(beam / null), delta=0.05)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(subprocess.CalledProcessError):
                self.run_model(folder, self.FIGURES, [0, 0, 0])


if __name__ == "__main__":
    unittest.main()
