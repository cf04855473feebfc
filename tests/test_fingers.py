import os
import shutil
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import drawing  # noqa: E402
import rows  # noqa: E402
from rows import finger_count  # noqa: E402



class Counts(unittest.TestCase):
    def test_known_counts(self):
        self.assertEqual(finger_count(26.0, 6.5), 5)
        # 14 um in three fingers is off the grid
        self.assertEqual(finger_count(14.0, 6.5), 5)
        self.assertEqual(finger_count(6.0, 6.5), 1)
        self.assertEqual(finger_count(26.0, None), 1)

    def test_grid_and_least_finger(self):
        # 8 um in three fingers is off the 5 nm grid, five are on it
        self.assertEqual(finger_count(8.0, 3.0), 5)
        # No odd count gives fingers of 1 um or more
        self.assertEqual(finger_count(2.0, 0.5), 1)


class GateLength(unittest.TestCase):
    def test_long_gates_are_drawn_as_units(self):
        block = rows.Block("gate_lengths", ["tests/cases/fingers/gate_lengths.sp"], [[["*"]]], {},
                           finger=14.0, fingers=6.5)
        elements = {element.name: element for element in block.elements}
        short = block.units_of(elements["xshort"])
        long = block.units_of(elements["xlong"])
        # 8 um at 0.18 um is one unit of five 1.6 um fingers; at 0.35 um it is one plain unit
        self.assertEqual(len(short), 1)
        self.assertTrue(short[0].key.endswith("_nf5"))
        self.assertEqual(len(long), 1)
        self.assertNotIn("_nf", long[0].key)


class Junctions(unittest.TestCase):
    def test_single_finger_matches_the_kit_figures(self):
        # w = 6 with 0.29 um strips: ad = as = 1.74, pd = ps = 12.58
        ad, as_, pd, ps = drawing.junctions(db.DBox(0, 0, 0.76, 6.0), [db.DBox(0.29, -0.13, 0.47, 6.13)])
        self.assertAlmostEqual(ad, 1.74, places=6)
        self.assertAlmostEqual(as_, 1.74, places=6)
        self.assertAlmostEqual(pd, 12.58, places=6)
        self.assertAlmostEqual(ps, 12.58, places=6)

    def test_three_fingers(self):
        # Strips 0.29, 0.3, 0.3, 0.29 um around three 0.18 um gates, w = 2
        gates = [db.DBox(x, -0.13, x + 0.18, 2.13) for x in (0.29, 0.77, 1.25)]
        ad, as_, pd, ps = drawing.junctions(db.DBox(0, 0, 1.72, 2.0), gates)
        self.assertAlmostEqual(as_, (0.29 + 0.3) * 2, places=6)
        self.assertAlmostEqual(ad, (0.3 + 0.29) * 2, places=6)
        self.assertAlmostEqual(ps, 2 + 2 * 0.29 + 2 + 2 * 0.3, places=6)
        self.assertAlmostEqual(pd, 2 * 0.3 + 2 + 2 * 0.29 + 2, places=6)

    def test_bad_gates_fail(self):
        with self.assertRaises(ValueError):
            drawing.junctions(db.DBox(0, 0, 1.0, 2.0), [])
        with self.assertRaises(ValueError):
            drawing.junctions(db.DBox(0, 0, 1.0, 2.0), [db.DBox(0.2, 0, 0.6, 2), db.DBox(0.5, 0, 0.8, 2)])


class Device(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # Magic draws the two test devices, 2 um fingers at 0.18 um, with the kit's generator
        cls.directory = tempfile.mkdtemp(prefix="fingers_")
        shape = "w 2 l 0.18 " + drawing.MOS
        drawing.generate_devices({"pfet_nf3": ("sky130_fd_pr__pfet_01v8", shape.replace("nf 1 ", "nf 3 ")),
                                  "pfet_nf2": ("sky130_fd_pr__pfet_01v8", shape.replace("nf 1 ", "nf 2 "))},
                                 cls.directory)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.directory)

    def setUp(self):
        self.drawing = drawing.Drawing()

    def test_three_fingers_joined(self):
        part = drawing.Device(self.drawing, "pfet_nf3", "sky130_fd_pr__pfet_01v8", self.directory, "t_")
        layout = self.drawing.layout
        poly = db.Region(part.cell.begin_shapes_rec(layout.find_layer(66, 20))).merged()
        self.assertEqual(poly.count(), 1)
        metal2 = db.Region(part.cell.begin_shapes_rec(self.drawing.index["m2"])).merged()
        self.assertEqual(metal2.count(), 2)
        self.assertLess(part.left.right, part.right.left)
        self.assertGreater(part.gate.bottom, part.left.top)
        diffusion, gates = part.channel
        self.assertEqual(len(gates), 3)
        self.assertAlmostEqual(diffusion.height(), 2.0, places=3)

    def test_even_fingers_fail(self):
        with self.assertRaises(SystemExit):
            drawing.Device(self.drawing, "pfet_nf2", "sky130_fd_pr__pfet_01v8", self.directory, "t_")

    def test_missing_device_fails(self):
        with self.assertRaises(Exception):
            drawing.Device(self.drawing, "absent", "sky130_fd_pr__pfet_01v8", self.directory, "t_")


if __name__ == "__main__":
    unittest.main()
