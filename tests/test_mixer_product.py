"""Mixer-node product measurement on records with known tones, products and LO content."""

import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import measure  # noqa: E402
import post_mixer_product  # noqa: E402
from test_measure import baseband_columns, time_grid, write_dat, write_params  # noqa: E402

F_LO = 600e6
F1, F2 = 590e6, 585e6
LOW, HIGH = 2 * F1 - F2, 2 * F2 - F1


def node(t, tone, low, high, extra=0.0):
    """A mixer node: both tones, both products, the LO and its harmonic, and the images."""
    v = tone * (np.cos(2 * np.pi * F1 * t + 0.4) + 0.9 * np.cos(2 * np.pi * F2 * t - 1.0))
    v += tone * low * np.cos(2 * np.pi * LOW * t + 2.0) + 0.9 * tone * high * np.cos(2 * np.pi * HIGH * t - 0.3)
    v += 0.3 * np.cos(2 * np.pi * F_LO * t) + 0.1 * np.cos(2 * np.pi * 2 * F_LO * t)
    v += extra * (np.cos(2 * np.pi * (2 * F_LO - F1) * t) + np.cos(2 * np.pi * (2 * F_LO - LOW) * t))
    return v + 0.05


def folder_with(folder, nodes, drop=None, window=200e-9):
    t = time_grid(300e-9, 10e-12)
    names = ["time"] + list(nodes)
    columns = [t] + [node(t, *values) for values in nodes.values()]
    v = 0.1 * np.exp(2j * np.pi * (F_LO - F1) * t) + 0.1 * np.exp(2j * np.pi * (F_LO - F2) * t)
    v += 1e-4 * np.exp(2j * np.pi * (F_LO - LOW) * t) + 2e-4 * np.exp(2j * np.pi * (F_LO - HIGH) * t)
    emf = 0.02 * (np.cos(2 * np.pi * F1 * t) + np.cos(2 * np.pi * F2 * t))
    names += ["bb_ip", "bb_qp", "bb_in", "bb_qn", "emf"]
    columns += baseband_columns(v) + [emf]
    if drop:
        index = names.index(drop)
        del names[index], columns[index]
    write_dat(os.path.join(folder, "mixer_product.dat"), names, columns)
    listed = ",".join(name for name in nodes if name.startswith("mix"))
    write_params(os.path.join(folder, "mixer_product.params"),
                 [("f_lo", F_LO), ("f_1", F1), ("f_2", F2), ("p_in_dbm", -30), ("t_window", window),
                  ("window_0", 82e-9), ("nodes", listed), ("lna", "lna7"), ("follower", "buf7")])


class MixerProduct(unittest.TestCase):
    def setUp(self):
        self._folder = tempfile.TemporaryDirectory()
        self.folder = self._folder.name

    def tearDown(self):
        self._folder.cleanup()

    def figures(self):
        return dict(post_mixer_product.figures(self.folder))

    def test_known_shares(self):
        folder_with(self.folder, {"mix0": (0.02, 4e-4, 2e-4, 0.01), "mix7": (0.02, 1e-4, 6e-4, 0.01),
                                  "lna7": (0.03, 3e-4, 1e-4), "buf7": (0.025, 2e-4, 5e-4)})
        figures = self.figures()
        # the upper product of mix7 is the largest share, 0.06%
        self.assertAlmostEqual(figures["product_pct"], 0.06, delta=1e-4)
        self.assertAlmostEqual(figures["lna_product_pct"], 0.03, delta=1e-4)
        self.assertAlmostEqual(figures["follower_product_pct"], 0.05, delta=1e-4)
        self.assertAlmostEqual(figures["baseband_product_pct"], 0.2, delta=1e-3)

    def test_worst_node_in_either_order(self):
        for nodes in ({"mix0": (0.02, 8e-4, 1e-4), "mix3": (0.02, 1e-4, 1e-4)},
                      {"mix3": (0.02, 1e-4, 1e-4), "mix0": (0.02, 8e-4, 1e-4)}):
            nodes.update({"lna7": (0.03, 1e-4, 1e-4), "buf7": (0.03, 1e-4, 1e-4)})
            folder_with(self.folder, nodes)
            self.assertAlmostEqual(self.figures()["product_pct"], 0.08, delta=1e-4)

    def test_missing_node_or_short_window_fails(self):
        folder_with(self.folder, {"mix0": (0.02, 1e-4, 1e-4), "lna7": (0.03, 1e-4, 1e-4),
                                  "buf7": (0.03, 1e-4, 1e-4)}, drop="buf7")
        with self.assertRaises(measure.MeasureError):
            self.figures()
        folder_with(self.folder, {"mix0": (0.02, 1e-4, 1e-4), "lna7": (0.03, 1e-4, 1e-4),
                                  "buf7": (0.03, 1e-4, 1e-4)}, window=150e-9)
        with self.assertRaises(measure.MeasureError):
            self.figures()


if __name__ == "__main__":
    unittest.main()
