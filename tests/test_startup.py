"""Tests of the start-up figures: LNA bias, gate line, supply inrush and swing beyond the supplies after power-down release."""

import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from test_measure import Folder, run_script, time_grid, write_dat, write_params  # noqa: E402

T_RELEASE = 20e-9
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "startup")
NAMES = ["time", "in", "out", "vbp", "i_supply"]


def ramp(t, start, final, duration):
    """Linear move from start to final over duration after release."""
    fraction = np.clip((t - T_RELEASE) / duration, 0, 1)
    return final + (start - final) * (1 - fraction)


def pulse(t, base, peak, at, width=4e-9):
    """Flat-topped current pulse on a running current, zero before release."""
    shape = np.clip(2 - 2 * np.abs(t - at) / width, 0, 1)
    return np.where(t >= T_RELEASE, base + (peak - base) * shape, 0.0)


class TestStartupInrush(Folder):
    def params(self, extra=(("bias_node", "vbp"), ("supply_current", "i_supply"))):
        values = [("t_release", T_RELEASE), ("t_settle_min", 100e-9), ("nodes", "in,out")]
        write_params(os.path.join(self.folder, "startup.params"), values + list(extra))

    def write(self, stem, vbp_duration=60e-9, peak=12e-3, sign=1.0, names=NAMES, stop=400e-9):
        t = time_grid(stop, 0.1e-9)
        columns = [t,
                   ramp(t, 0.0, 0.83, 50e-9),
                   ramp(t, 0.0, 0.83, 40e-9),
                   ramp(t, 0.0, 0.5, vbp_duration),
                   sign * pulse(t, 7e-3, peak, T_RELEASE + 5e-9)]
        write_dat(os.path.join(self.folder, "startup_%s.dat" % stem), names, columns)

    def figures(self):
        return dict(self.assertRuns(run_script("post_startup.py", self.folder)))

    def test_known_figures(self):
        # The band is crossed at 1 - 0.01/0.83 of the input ramp and 1 - 0.01/0.5 of the vbp ramp
        self.params()
        self.write("low", vbp_duration=100e-9, peak=12e-3)
        self.write("high", vbp_duration=100e-9, peak=12e-3)
        values = self.figures()
        self.assertAlmostEqual(values["settle_ns"], 50 * (1 - 0.01 / 0.83), delta=0.05)
        self.assertAlmostEqual(values["vbp_settle_ns"], 98.0, delta=0.05)
        self.assertAlmostEqual(values["peak_supply_ma"], 12.0, delta=0.01)

    def test_vbp_is_kept_out_of_settle_ns(self):
        self.params()
        self.write("low", vbp_duration=200e-9)
        self.write("high", vbp_duration=200e-9)
        values = self.figures()
        self.assertAlmostEqual(values["settle_ns"], 49.4, delta=0.05)
        self.assertAlmostEqual(values["vbp_settle_ns"], 196.0, delta=0.05)

    def test_worst_of_either_record(self):
        self.params()
        for slow, fast in (("low", "high"), ("high", "low")):
            self.write(slow, vbp_duration=150e-9, peak=9e-3)
            self.write(fast, vbp_duration=50e-9, peak=16e-3)
            values = self.figures()
            self.assertAlmostEqual(values["vbp_settle_ns"], 147.0, delta=0.05)
            self.assertAlmostEqual(values["peak_supply_ma"], 16.0, delta=0.01)

    def test_current_before_release_is_ignored(self):
        self.params()
        self.write("low")
        self.write("high")
        path = os.path.join(self.folder, "startup_high.dat")
        data = np.loadtxt(path, skiprows=1)
        data[data[:, 0] < T_RELEASE / 2, 4] = 50e-3
        write_dat(path, NAMES, data.T)
        self.assertAlmostEqual(self.figures()["peak_supply_ma"], 12.0, delta=0.01)

    def test_reversed_current_fails(self):
        self.params()
        self.write("low")
        self.write("high", sign=-1.0)
        self.assertFails(run_script("post_startup.py", self.folder), "its sign is reversed")

    def test_without_bias_line_or_supply(self):
        self.params(extra=())
        self.write("low")
        self.write("high")
        self.assertEqual(list(self.figures()), ["settle_ns"])

    def test_missing_columns_fail(self):
        self.params()
        self.write("low")
        self.write("high", names=["time", "in", "out", "vbp", "i_vdd"])
        self.assertFails(run_script("post_startup.py", self.folder), "column i_supply is missing")
        self.write("high", names=["time", "in", "out", "vb", "i_supply"])
        self.assertFails(run_script("post_startup.py", self.folder), "column vbp is missing")

    def test_vbp_still_moving_fails(self):
        self.params()
        self.write("low", vbp_duration=350e-9)
        self.write("high")
        self.assertFails(run_script("post_startup.py", self.folder), "vbp settles")

    def test_bias_node_among_the_nodes_fails(self):
        self.params(extra=(("bias_node", "out"), ("supply_current", "i_supply")))
        self.write("low")
        self.write("high")
        self.assertFails(run_script("post_startup.py", self.folder), "bias node out is also one of the nodes")

    def test_garbled_record_fails(self):
        self.params()
        self.write("low")
        self.write("high")
        path = os.path.join(self.folder, "startup_low.dat")
        with open(path) as handle:
            lines = handle.read().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.assertFails(run_script("post_startup.py", self.folder), "startup_low.dat line 41")

    def test_missing_record_fails(self):
        self.params()
        self.write("low")
        self.assertFails(run_script("post_startup.py", self.folder), "startup_high.dat")


VDD = 1.62
SWING = ["time", "in", "out", "gate", "vbf"]


def dip(t, level, depth, at, width=3e-9):
    """A node resting at level that swings by depth (negative downwards) around at, after release."""
    return level + depth * np.clip(2 - 2 * np.abs(t - at) / width, 0, 1)


class TestStartupExcursion(Folder):
    def params(self, nodes="in,out,gate,vbf", vdd=VDD, extra=()):
        values = [("t_release", T_RELEASE), ("t_settle_min", 100e-9), ("nodes", "in,out")]
        values += [("excursion_nodes", nodes)] if nodes is not None else []
        values += [("vdd", vdd)] if vdd is not None else []
        write_params(os.path.join(self.folder, "startup.params"), values + list(extra))

    def write(self, stem, gate_dip=0.0, vbf_peak=0.0, names=SWING, early=0.0):
        t = time_grid(400e-9, 0.1e-9)
        gate = dip(t, 1.04, gate_dip, T_RELEASE + 2e-9)
        gate = np.where(t < T_RELEASE / 2, gate + early, gate)
        columns = [t, ramp(t, 0.0, 0.85, 50e-9), ramp(t, 0.0, 0.85, 40e-9), gate,
                   dip(t, 1.04, vbf_peak, T_RELEASE + 5e-9)]
        write_dat(os.path.join(self.folder, "startup_%s.dat" % stem), names, columns)

    def figures(self):
        return dict(self.assertRuns(run_script("post_startup.py", self.folder)))

    def test_known_excursions(self):
        # The gate dips to 1.04 - 1.5 = -0.46 V, and vbf rises to 1.04 + 0.8 = 1.84 V, 0.22 V over vdd
        self.params()
        self.write("low", vbf_peak=0.8)
        self.write("high", gate_dip=-1.5)
        self.assertAlmostEqual(self.figures()["excursion_v"], 0.46, delta=0.005)
        self.write("high")
        self.assertAlmostEqual(self.figures()["excursion_v"], 0.22, delta=0.005)

    def test_worst_of_either_record(self):
        self.params()
        for worse, other in (("low", "high"), ("high", "low")):
            self.write(worse, gate_dip=-1.3)
            self.write(other, gate_dip=-1.1)
            self.assertAlmostEqual(self.figures()["excursion_v"], 0.26, delta=0.005)

    def test_within_the_supplies_is_zero(self):
        self.params()
        self.write("low", gate_dip=-0.5)
        self.write("high", vbf_peak=0.3)
        self.assertEqual(self.figures()["excursion_v"], 0.0)

    def test_only_listed_nodes_count(self):
        self.params(nodes="in,out,vbf")
        self.write("low")
        self.write("high", gate_dip=-1.5)
        self.assertEqual(self.figures()["excursion_v"], 0.0)

    def test_before_release_is_ignored(self):
        # The input may start beyond vdd while pd is high; only what follows release counts
        self.params()
        self.write("low", early=2.0)
        self.write("high", early=-2.0)
        self.assertEqual(self.figures()["excursion_v"], 0.0)

    def test_supply_sets_the_upper_limit(self):
        self.params(vdd=1.98)
        self.write("low", vbf_peak=0.8)
        self.write("high")
        self.assertEqual(self.figures()["excursion_v"], 0.0)

    def test_without_excursion_nodes(self):
        self.params(nodes=None, vdd=None)
        self.write("low")
        self.write("high", gate_dip=-1.5)
        self.assertNotIn("excursion_v", self.figures())

    def test_bad_parameters_fail(self):
        for values, words in (({"vdd": None}, "vdd"), ({"nodes": ","}, "excursion_nodes lists no node"),
                              ({"vdd": "1.62V"}, "is not a number")):
            with self.subTest(**{k: str(v) for k, v in values.items()}):
                self.params(**values)
                self.write("low")
                self.write("high")
                self.assertFails(run_script("post_startup.py", self.folder), words)

    def test_missing_column_fails(self):
        self.params()
        self.write("low")
        self.write("high", names=["time", "in", "out", "gate", "vb"])
        self.assertFails(run_script("post_startup.py", self.folder), "column vbf is missing")

    def test_bench_parameters(self):
        # The parameter file as the start-up bench writes it at ss_cold
        with open(os.path.join(CASES, "startup.params")) as source:
            text = source.read()
        with open(os.path.join(self.folder, "startup.params"), "w") as handle:
            handle.write(text)
        names = ["time", "in", "out", "buf", "gate", "gp", "vbp", "vbq", "vbf", "i_supply"]
        for stem, depth in (("low", 0.0), ("high", -1.2)):
            t = time_grid(400e-9, 0.1e-9)
            settled = ramp(t, 0.0, 0.8, 40e-9)
            gate = dip(t, 1.04, depth, 12e-9)
            columns = [t, settled, settled, settled, gate, settled, settled, settled, settled,
                       pulse(t, 7e-3, 9e-3, 15e-9)]
            write_dat(os.path.join(self.folder, "startup_%s.dat" % stem), names, columns)
        self.assertAlmostEqual(self.figures()["excursion_v"], 0.16, delta=0.005)


if __name__ == "__main__":
    unittest.main()
