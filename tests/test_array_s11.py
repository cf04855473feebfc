"""Tests of the array S11 post script on synthetic records with known impedances."""

import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post_array_s11.py")

F_LO = 600e6
T_OFF = 20e-9
T_TONE = 50e-9
T_ON = 80e-9
SPAN = 30e-9


def write_case(folder, impedance, f_tone=F_LO, span=SPAN, swap_current=False, feedthrough=0.004):
    """rf_in and the port current of a -30 dBm tone into impedance, behind 50 ohm, from T_TONE on.

    LO harmonics ride on rf_in as the mixers' kickback would, and feedthrough adds a part at
    the LO itself that the array drives into the 50 ohm port all through the record."""
    rng = np.random.default_rng(5)
    stop = T_ON + SPAN + 5e-9
    steps = 20e-12 * rng.uniform(0.3, 1.7, int(stop / 20e-12) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < stop], stop)
    emf = 0.02 * np.exp(0.7j)
    current = emf / (50 + impedance) * np.exp(2j * np.pi * f_tone * t) * (t >= T_TONE)
    voltage = impedance * current
    kick = 0.004 * np.exp(4j * np.pi * F_LO * t) + 0.002 * np.exp(8j * np.pi * F_LO * t)
    leak = feedthrough * np.exp(2j * np.pi * F_LO * t + 1.3j)
    kick = kick + leak
    rf_in = 0.8 + np.real(voltage + kick)
    i_port = np.real(current - kick / 50)
    if swap_current:
        i_port = -i_port
    table = np.column_stack([t, rf_in, i_port])
    np.savetxt(os.path.join(folder, "array_s11.dat"), table, fmt="%.12e", header="time rf_in i_port",
               comments=" ")
    with open(os.path.join(folder, "array_s11.params"), "w") as handle:
        handle.write("f_lo %.6G\nf_tone %.6G\nt_tone %.6G\nt_off %.6G\nt_on %.6G\nt_window %.6G\n"
                     % (F_LO, f_tone, T_TONE, T_OFF, T_ON, span))


def reflection_db(impedance):
    return 20 * np.log10(abs((impedance - 50) / (impedance + 50)))


def run(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, SCRIPT, folder], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


class TestArrayS11(unittest.TestCase):
    def setUp(self):
        self._folder = tempfile.TemporaryDirectory()
        self.folder = self._folder.name

    def tearDown(self):
        self._folder.cleanup()

    def figure(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 1, result.stdout)
        name, equals, number = lines[0].partition(" = ")
        self.assertEqual((name, equals), ("s11_db", " = "))
        return float(number)

    def assertFails(self, words):
        result = run(self.folder)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertIn(words, result.stderr)

    def edit(self, name, old, new):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))

    # Known answers

    def test_known_impedances(self):
        for impedance in (40 + 15j, 62 - 8j, 25.0):
            write_case(self.folder, impedance)
            self.assertAlmostEqual(self.figure(run(self.folder)), reflection_db(impedance), delta=0.02)

    def test_half_the_impedance_shows(self):
        # 100 ohm and 25 ohm read alike, so a halved current is caught on a complex load
        write_case(self.folder, 70 + 30j)
        self.assertAlmostEqual(self.figure(run(self.folder)), -10.706, delta=0.02)
        write_case(self.folder, 35 + 15j)
        self.assertAlmostEqual(self.figure(run(self.folder)), -12.190, delta=0.02)

    def test_swapped_current_sign_shows(self):
        write_case(self.folder, 40 + 15j, swap_current=True)
        self.assertAlmostEqual(self.figure(run(self.folder)), -reflection_db(40 + 15j), delta=0.02)

    def test_feedthrough_at_the_tone_is_taken_out(self):
        # Half the tone's voltage at rf_in comes back from the LO, which would read -6.8 dB if kept
        write_case(self.folder, 48 - 5j, feedthrough=0.005)
        self.assertAlmostEqual(self.figure(run(self.folder)), reflection_db(48 - 5j), delta=0.02)

    def test_tone_off_the_lo(self):
        write_case(self.folder, 40 + 15j, f_tone=F_LO - 100e6)
        self.assertAlmostEqual(self.figure(run(self.folder)), reflection_db(40 + 15j), delta=0.02)

    # Inputs that must fail

    def test_no_folder(self):
        result = subprocess.run([sys.executable, SCRIPT, os.path.join(self.folder, "nothing")],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertIn("does not exist", result.stderr)

    def test_missing_files(self):
        write_case(self.folder, 40 + 15j)
        os.remove(os.path.join(self.folder, "array_s11.dat"))
        self.assertFails("cannot read")
        write_case(self.folder, 40 + 15j)
        os.remove(os.path.join(self.folder, "array_s11.params"))
        self.assertFails("cannot read")

    def test_missing_column(self):
        write_case(self.folder, 40 + 15j)
        self.edit("array_s11.dat", "i_port", "i_pad")
        self.assertFails("column i_port is missing")

    def test_garbled_line(self):
        write_case(self.folder, 40 + 15j)
        with open(os.path.join(self.folder, "array_s11.dat")) as handle:
            lines = handle.read().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        with open(os.path.join(self.folder, "array_s11.dat"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
        self.assertFails("cannot read")

    def test_missing_parameter(self):
        write_case(self.folder, 40 + 15j)
        self.edit("array_s11.params", "t_on", "t_begin")
        self.assertFails("parameter t_on is missing")

    def test_windows_on_the_wrong_side_of_the_tone(self):
        write_case(self.folder, 40 + 15j)
        self.edit("array_s11.params", "t_tone 5E-08", "t_tone 9E-08")
        self.assertFails("must start after")
        write_case(self.folder, 40 + 15j)
        self.edit("array_s11.params", "t_tone 5E-08", "t_tone 3E-08")
        self.assertFails("must start after")

    def test_window_of_part_periods(self):
        write_case(self.folder, 40 + 15j, span=29.9e-9)
        self.assertFails("not a whole number")

    def test_window_past_the_record(self):
        write_case(self.folder, 40 + 15j)
        self.edit("array_s11.params", "t_on 8E-08", "t_on 9E-08")
        self.assertFails("not covered by the record")

    def test_no_current(self):
        write_case(self.folder, 40 + 15j)
        path = os.path.join(self.folder, "array_s11.dat")
        table = np.loadtxt(path, skiprows=1)
        table[:, 2] = 0.0
        np.savetxt(path, table, fmt="%.12e", header="time rf_in i_port", comments=" ")
        self.assertFails("no port current")


if __name__ == "__main__":
    unittest.main()
