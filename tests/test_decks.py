"""Consistency of bench decks that repeat a circuit's lines."""

import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def element_lines(path, start=None, stop=None):
    """Instance lines of a deck or subcircuit body, with vss as ground and capacitor names dropped."""
    with open(path) as handle:
        text = handle.read()
    if start is not None:
        text = text[text.index(start) + len(start):text.index(stop)]
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xc" or fields[0].lower() in ("xsync", "xdcblock"):
            continue
        fields = ["0" if f == "vss" else f for f in fields]
        if fields[0][0].lower() == "c":
            fields = fields[1:]
        lines.append(" ".join(fields))
    return lines


class TestPowerBreakdownDeck(unittest.TestCase):
    def test_blocks_as_in_the_element(self):
        element = element_lines(os.path.join(ROOT, "circuits", "element.sp"), ".subckt element", ".ends element")
        element = [re.sub(r" \$.*", "", line) for line in element if not line.startswith(".subckt")]
        deck = element_lines(os.path.join(ROOT, "benches", "power_breakdown.sp"),
                             "* element, block by block", "* supply pins")
        self.assertEqual(deck, element)

    def test_probed_pins_are_supplies(self):
        with open(os.path.join(ROOT, "benches", "power_breakdown.sp")) as handle:
            text = handle.read()
        instances = {line.split()[0]: line.split() for line in text.splitlines() if line[:1] == "x"}
        probes = re.findall(r"I\((\w+):(\d+)\)", text)
        blocks = [line.split()[0] for line in element_lines(os.path.join(ROOT, "benches", "power_breakdown.sp"),
                                                              "* element, block by block", "* supply pins")
                  if line.startswith("x") and "vdd" in line.split()[1:]]
        self.assertEqual(sorted(p for p, _ in probes), sorted(blocks))
        for instance, pin in probes:
            self.assertEqual(instances[instance][int(pin)], "vdd", instance)


if __name__ == "__main__":
    unittest.main()
