import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import netlist  # noqa: E402
from rows import centroid  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "netlist")


def flat(name, top):
    return netlist.flatten(netlist.read([os.path.join(CASES, name)]), top)


class Flatten(unittest.TestCase):
    def setUp(self):
        elements, self.ports = flat("two_levels.sp", "buffer")
        self.by_name = {e.name: e for e in elements}

    def test_names_and_ports(self):
        self.assertEqual(self.ports, ["in", "out", "vdd", "vss"])
        self.assertEqual(sorted(self.by_name),
                         ["xc", "xfirst.xn", "xfirst.xp", "xr", "xsecond.xn", "xsecond.xp"])

    def test_nets_through_the_hierarchy(self):
        self.assertEqual(self.by_name["xfirst.xp"].nets, {"d": "mid", "g": "in", "s": "vdd", "b": "vdd"})
        self.assertEqual(self.by_name["xsecond.xn"].nets, {"d": "out", "g": "mid", "s": "vss", "b": "vss"})
        self.assertEqual(self.by_name["xr"].nets, {"r1": "out", "r2": "tap", "b": "vss"})
        self.assertEqual(self.by_name["xc"].nets, {"top": "tap", "bottom": "vss"})

    def test_sizes_and_kinds(self):
        # The second line of xn carries its length, and the comment after xp is dropped
        self.assertEqual(self.by_name["xfirst.xn"].params, {"w": 1.0, "l": 0.15})
        self.assertEqual(self.by_name["xfirst.xp"].params, {"w": 2.0, "l": 0.18})
        self.assertEqual([self.by_name[n].kind for n in ("xfirst.xp", "xr", "xc")], ["mos", "res", "mim"])

    def test_inner_nets_are_named_after_the_instance(self):
        netlists = netlist.read([os.path.join(CASES, "two_levels.sp")])
        netlists["wrapper"] = (["x", "vdd", "vss"], [("xbuf", ["x", "y", "vdd", "vss"], "buffer", {}, "test")])
        elements, _ = netlist.flatten(netlists, "wrapper")
        gates = {e.name: e.nets["g"] for e in elements if e.kind == "mos"}
        self.assertEqual(gates["xbuf.xsecond.xp"], "xbuf.mid")
        self.assertEqual(gates["xbuf.xfirst.xn"], "x")


class Refuses(unittest.TestCase):
    def test_bad_inputs(self):
        for name, top in (("unknown_subckt.sp", "top"), ("garbled.sp", "top"), ("open_subckt.sp", "top"),
                          ("wrong_count.sp", "top"), ("two_levels.sp", "missing")):
            with self.subTest(name=name), self.assertRaises(netlist.NetlistError):
                flat(name, top)

    def test_missing_file(self):
        with self.assertRaises(OSError):
            netlist.read([os.path.join(CASES, "no_such_file.sp")])

    def test_numbers(self):
        self.assertAlmostEqual(netlist.number("0.35", "test"), 0.35)
        self.assertAlmostEqual(netlist.number("3k", "test"), 3000.0)
        with self.assertRaises(netlist.NetlistError):
            netlist.number("", "test")


class Centroid(unittest.TestCase):
    def test_one_to_four(self):
        order = centroid({"a": 1, "b": 4})
        self.assertEqual(order, ["b", "b", "a", "b", "b"])

    def test_every_even_device_is_centred(self):
        counts = {"a": 1, "b": 4, "c": 8, "d": 2}
        order = centroid(counts)
        self.assertEqual(len(order), 15)
        self.assertEqual(order, order[::-1])
        for name, count in counts.items():
            places = [k for k, n in enumerate(order) if n == name]
            self.assertEqual(len(places), count)
            self.assertAlmostEqual(sum(places) / count, 7.0)

    def test_spread_not_bunched(self):
        # Each half holds a's two units apart, with b between them
        self.assertEqual(centroid({"a": 4, "b": 2}), ["a", "b", "a", "a", "b", "a"])


if __name__ == "__main__":
    unittest.main()
