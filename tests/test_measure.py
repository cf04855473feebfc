"""Tests of the bench measurements on synthetic records with known answers."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, BENCHES)

import measure  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_lo_sweep import phase_waves  # noqa: E402

K_B = 1.380649e-23
F_LO = 600e6


# Synthetic records

def time_grid(stop, step, seed=1):
    """Non-uniform steps between 0.3 and 1.7 times step, as a transient would give."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.append(t, stop)


def write_dat(path, names, columns):
    table = np.column_stack(columns)
    np.savetxt(path, table, fmt="%.12e", header=" ".join(names), comments=" ")


def write_params(path, values):
    with open(path, "w") as handle:
        for name, value in values:
            text = value if isinstance(value, str) else "%.6G" % value
            handle.write("%s %s\n" % (name, text))


def baseband_columns(v, common=0.9):
    return [common + v.real / 2, common + v.imag / 2, common - v.real / 2, common - v.imag / 2]


def segment_record(folder, stem, gains, impedances, f_lo, f_rf, f_match, span, guard, step,
                   swap_current=False, seed=1):
    """One window a segment, each with its own port-referred conversion gain and input impedance.

    The source EMF carries a tone at f_rf, and a tone at f_match when that differs. rf_in gets
    each EMF divided by the source and the input impedance, and the baseband gets the gain
    times half the EMF, the tone's image, a DC offset and LO feedthrough."""
    count = len(gains)
    starts = [guard + k * (span + guard) for k in range(count)]
    t = time_grid(count * (span + guard) + guard, step, seed)
    region = np.clip(np.floor((t - guard / 2) / (span + guard)).astype(int), 0, count - 1)
    gain = np.asarray(gains, dtype=complex)[region]
    impedance = np.asarray(impedances, dtype=complex)[region]
    division = impedance / (impedance + 50)

    def port(phasor, frequency):
        wave = phasor * np.exp(2j * np.pi * frequency * t)
        return np.real(wave), np.real(wave * division), np.real(wave / (impedance + 50))

    tone = 0.02 * np.exp(0.4j)
    emf, rf, current = port(tone, f_rf)
    v = gain * tone / 2 * (np.exp(2j * np.pi * (f_lo - f_rf) * t) + 0.03j * np.exp(-2j * np.pi * (f_lo - f_rf) * t))
    v += 0.002 + 0.001j + 0.003 * np.exp(2j * np.pi * f_lo * t) + 0.001 * np.exp(-4j * np.pi * f_lo * t)
    if f_match != f_rf:
        match = 0.02 * np.exp(-1.1j)
        extra = port(match, f_match)
        emf, rf, current = emf + extra[0], rf + extra[1], current + extra[2]
        v += 0.4 * match * np.exp(2j * np.pi * (f_lo - f_match) * t)
    if swap_current:
        current = -current

    names = ["time", "bb_ip", "bb_qp", "bb_in", "bb_qn", "rf_in", "emf", "i_port"]
    write_dat(os.path.join(folder, stem + ".dat"), names, [t] + baseband_columns(v) + [rf, emf, current])
    return starts


def element_case(folder, gains=None, impedances=None, swap_current=False):
    gains = [4 * np.exp(1j * (0.7 + k * np.pi / 2)) for k in range(4)] if gains is None else gains
    impedances = [50.0] * 4 if impedances is None else impedances
    f_rf = F_LO - 5e6
    span = 40e-9
    starts = segment_record(folder, "element", gains, impedances, F_LO, f_rf, f_rf, span, 20e-9, 25e-12,
                            swap_current=swap_current)
    write_params(os.path.join(folder, "element.params"),
                 [("f_lo", F_LO), ("f_rf", f_rf), ("t_window", span)]
                 + [("window_%d" % k, t0) for k, t0 in enumerate(starts)])


def group_gains(seed=3, spread=0.02):
    """H[g][k]: weight w j^k with small per-group and per-rotation errors."""
    rng = np.random.default_rng(seed)
    gains = np.zeros((4, 4), dtype=complex)
    for g, w in enumerate((1, 2, 4, 8)):
        for k in range(4):
            error = 1 + spread * (rng.normal() + 1j * rng.normal())
            gains[g][k] = 0.6 * w * 1j ** k * error * np.exp(0.3j)
    return gains


def code_gain(gains, code):
    return sum(gains[g][(code >> (2 * g)) & 3] for g in range(4))


def phase_codes(direct_code):
    return [0] + [r << (2 * g) for g in range(4) for r in (1, 2, 3)] + [direct_code]


def phase_case(folder, gains, direct_code=0xF0, direct_error=1.0, impedances=None, order=None):
    """The phase bench's fourteen segments, the thirteen superposition codes in the given order."""
    codes = phase_codes(direct_code)
    if order is not None:
        codes = [codes[i] for i in order] + [direct_code]
    segments = [code_gain(gains, c) for c in codes]
    segments[13] *= direct_error
    impedances = [52.0 + 3 * s for s in range(14)] if impedances is None else impedances
    span = 20e-9
    f_phase = F_LO - 12.5e6
    starts = segment_record(folder, "phase", segments, impedances, F_LO, f_phase, F_LO, span, 60e-9, 20e-12)
    write_params(os.path.join(folder, "phase.params"),
                 [("f_lo", F_LO), ("f_phase", f_phase), ("f_match", F_LO), ("t_window", span),
                  ("t_segment", 80e-9)]
                 + [("window_%d" % s, t0) for s, t0 in enumerate(starts)]
                 + [("code_%d" % s, c) for s, c in enumerate(codes)])
    return codes


def run_script(script, folder=None, env=None):
    command = [sys.executable, os.path.join(BENCHES, script)]
    if folder is not None:
        command.append(folder)
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def figures(result):
    values = []
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if not equals:
            raise AssertionError("not a figure line: %r" % line)
        values.append((name, float(number)))
    return values


class Folder(unittest.TestCase):
    def setUp(self):
        self._folder = tempfile.TemporaryDirectory()
        self.folder = self._folder.name

    def tearDown(self):
        self._folder.cleanup()

    def assertFails(self, result, words):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertIn(words, result.stderr)

    def assertRuns(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result)

    def replace_text(self, name, old, new):
        """Edits one file of the run folder, which must hold old."""
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(path, "w") as handle:
            handle.write(text.replace(old, new))


# Reading files

class TestFiles(Folder):
    def test_ngspice_wrdata(self):
        record = measure.Record(os.path.join(CASES, "ngspice_wrdata", "tran.dat"))
        self.assertEqual(record.names, ["time", "bb_ip", "v(b)", "i_port"])
        self.assertEqual(len(record.scale), 59)
        self.assertAlmostEqual(record.scale[-1], 2e-7, delta=1e-20)
        np.testing.assert_array_equal(record.column("b"), record.data[:, 2])
        self.assertAlmostEqual(record.column("i_port")[1], 1.254128473755e-06, places=18)

    def test_ngspice_complex_columns_are_ambiguous(self):
        record = measure.Record(os.path.join(CASES, "ngspice_wrdata", "ac.dat"), scale="frequency")
        self.assertAlmostEqual(record.column("s11_re")[0], 0.9960676824072, places=12)
        with self.assertRaisesRegex(measure.MeasureError, "appears 2 times"):
            record.column("b")

    def test_ngspice_params(self):
        params = measure.Params(os.path.join(CASES, "ngspice_wrdata", "sample.params"))
        self.assertEqual(params.number("f_lo"), 6e8)
        self.assertEqual(params.number("t_window"), 2.5e-8)
        self.assertEqual(params.integer("n_periods", 1, 100), 68)

    def test_scale_name(self):
        with self.assertRaisesRegex(measure.MeasureError, "first column must be frequency"):
            measure.Record(os.path.join(CASES, "ngspice_wrdata", "tran.dat"), scale="frequency")

    def test_garbled_records(self):
        path = os.path.join(self.folder, "x.dat")
        cases = [
            (" time a\n 0 1\n 1e-9 2\n 2e-9 3x\n", "line 4: cannot read '3x'"),
            (" time a\n 0 1\n 1e-9\n 2e-9 3\n", "line 3: 1 fields under 2 names"),
            (" time a\n 0 1\n 1e-9 nan\n", "NaN or infinite value in column a"),
            (" time a\n 0 1\n 2e-9 1\n 1e-9 1\n", "goes backwards"),
            (" time a\n 0 1\n", "fewer than two rows"),
            ("", "is empty"),
            (" time a\n 0 1\n * comment\n 2e-9 1\n", "line 3"),
        ]
        for text, words in cases:
            with self.subTest(words=words):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaisesRegex(measure.MeasureError, words):
                    measure.Record(path)

    def test_garbled_params(self):
        path = os.path.join(self.folder, "x.params")
        cases = [
            ("f_lo 6E+0B\n", "number", "f_lo"),
            ("f_lo nan\n", "number", "f_lo"),
            ("f_lo 600meg\n", "number", "f_lo"),
            ("f_lo = = 6e8\n", "expected 'name value'", "f_lo"),
            ("f_lo : 6e8\n", "expected 'name value'", "f_lo"),
            ("f_lo 6e8\nf_lo 7e8\n", "given twice", "f_lo"),
            ("f_rf 6e8\n", "parameter f_lo is missing", "f_lo"),
        ]
        for text, words, name in cases:
            with self.subTest(text=text):
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaisesRegex(measure.MeasureError, words):
                    measure.Params(path).number(name)

    def test_params_as_ngspice_prints_them(self):
        # A deck writes a value that echo would round to six digits with print, as "name = value"
        path = os.path.join(self.folder, "x.params")
        with open(path, "w") as handle:
            handle.write("f_lo 6E+08\nf_phase = 5.833333333333e+08\n")
        params = measure.Params(path)
        self.assertEqual(params.number("f_lo"), 6e8)
        self.assertAlmostEqual(params.number("f_phase"), 583333333.3333, delta=1e-3)

    def test_window_coverage(self):
        t = np.linspace(0, 100e-9, 1001)
        with self.assertRaisesRegex(measure.MeasureError, "not covered"):
            measure.integral(t, np.ones_like(t), 50e-9, 101e-9)
        with self.assertRaisesRegex(measure.MeasureError, "not covered"):
            measure.integral(t, np.ones_like(t), -1e-9, 10e-9)

    def test_trapezoid_interpolates_window_ends(self):
        t = np.array([0.0, 1.0, 3.0, 4.0])
        y = np.array([0.0, 1.0, 3.0, 4.0])
        self.assertAlmostEqual(measure.integral(t, y, 0.5, 3.8), (3.8 ** 2 - 0.5 ** 2) / 2, places=12)
        self.assertAlmostEqual(measure.mean(t, y, 0.5, 3.5), 2.0, places=12)

    def test_running_mean_is_exact_for_a_ramp(self):
        t = time_grid(100e-9, 0.1e-9)
        times, vector = measure.running_mean(t, 3 * t / 1e-9, 5e-9)
        self.assertAlmostEqual(times[0], 5e-9, delta=0.2e-9)
        np.testing.assert_allclose(vector, 3 * (times - 2.5e-9) / 1e-9, atol=1e-9)

    def test_whole_periods(self):
        measure.check_whole_periods(20e-9, [("LO", 600e6), ("tone", 550e6), ("baseband", 50e6)], "x")
        with self.assertRaisesRegex(measure.MeasureError, "not a whole number"):
            measure.check_whole_periods(20e-9, [("tone", 595e6)], "x")

    def test_wrap(self):
        np.testing.assert_allclose(measure.wrap_deg([-180, 180, 190, -190, 540, 0.5]),
                                   [180, 180, -170, 170, 180, 0.5])


# Tone fits over whole LO periods

class TestToneFit(unittest.TestCase):
    t = time_grid(200e-9, 15e-12, seed=9)
    f_bb = 10e6

    def baseband(self, tone, image=0.004 * np.exp(-0.2j), dc=0.25 + 0.1j, ripple=0.2):
        t = self.t
        v = tone * np.exp(2j * np.pi * self.f_bb * t) + image * np.exp(-2j * np.pi * self.f_bb * t) + dc
        # LO-rate ripple, some of it carried by the tone
        v += ripple * abs(tone) * (np.exp(2j * np.pi * F_LO * t) + 0.5 * np.exp(2j * np.pi * (F_LO + self.f_bb) * t)
                                   + 0.3 * np.exp(-2j * np.pi * (2 * F_LO - self.f_bb) * t))
        return v

    def fit(self, v, t0=100e-9, span=20e-9):
        return measure.fit_tones(self.t, v, [self.f_bb, -self.f_bb, 0.0], t0, span, smooth=1 / F_LO)

    def test_known_tone_with_ripple(self):
        # A fifth of a baseband period in the window; the ripple leaks below 0.1%
        tone = 0.3 * np.exp(0.7j)
        for scale in (1.0, 2.0):
            phasors = self.fit(self.baseband(scale * tone))
            self.assertAlmostEqual(abs(phasors[0] / (scale * tone)), 1.0, delta=1e-3)
            self.assertAlmostEqual(math.degrees(np.angle(phasors[0] / tone)), 0.0, delta=0.1)

    def test_clean_tone_is_exact(self):
        tone = 0.3 * np.exp(0.7j)
        phasors = self.fit(self.baseband(tone, ripple=0.0))
        np.testing.assert_allclose(phasors, [tone, 0.004 * np.exp(-0.2j), 0.25 + 0.1j], atol=1e-6)

    def test_absolute_time(self):
        tone = 0.3 * np.exp(0.7j)
        first = self.fit(self.baseband(tone, ripple=0.0), t0=30e-9)[0]
        second = self.fit(self.baseband(tone, ripple=0.0), t0=150e-9)[0]
        self.assertAlmostEqual(abs(first - second), 0.0, delta=1e-6)

    def test_tone_below_the_lo_is_the_image(self):
        # A tone at -10 MHz is the image: it leaves the +10 MHz phasor empty, whichever way round
        v = self.baseband(0.0, image=0.3, dc=0.0)
        phasors = self.fit(v)
        self.assertLess(abs(phasors[0]), 1e-6)
        self.assertAlmostEqual(abs(phasors[1]), 0.3, delta=1e-5)

    def test_real_tones(self):
        t = self.t
        first, second = 0.02 * np.exp(-0.5j), 0.01 * np.exp(0.3j)
        y = np.real(first * np.exp(2j * np.pi * 590e6 * t) + second * np.exp(2j * np.pi * 600e6 * t)) + 0.1
        phasors = measure.fit_tones(t, y, [590e6, 600e6, 0.0], 100e-9, 20e-9)
        np.testing.assert_allclose(phasors, [first, second, 0.1], atol=1e-8)
        swapped = measure.fit_tones(t, y, [600e6, 590e6, 0.0], 100e-9, 20e-9)
        np.testing.assert_allclose(swapped, [second, first, 0.1], atol=1e-8)

    def test_refusals(self):
        t = self.t
        with self.assertRaisesRegex(measure.MeasureError, "cannot be told apart"):
            measure.fit_tones(t, np.cos(2 * np.pi * 600e6 * t), [600e6, 600.001e6], 100e-9, 20e-9)
        with self.assertRaisesRegex(measure.MeasureError, "same frequency twice"):
            measure.fit_tones(t, np.cos(2 * np.pi * 600e6 * t), [600e6, 600e6], 100e-9, 20e-9)
        with self.assertRaisesRegex(measure.MeasureError, "positive frequencies"):
            measure.fit_tones(t, np.cos(2 * np.pi * 600e6 * t), [-600e6], 100e-9, 20e-9)
        with self.assertRaisesRegex(measure.MeasureError, "shorter than two smoothing periods"):
            measure.fit_tones(t, self.baseband(0.3), [self.f_bb], 100e-9, 1.5 / F_LO, smooth=1 / F_LO)
        coarse = np.linspace(0, 400e-9, 1001)
        with self.assertRaisesRegex(measure.MeasureError, "too coarse"):
            measure.fit_tones(coarse, np.cos(2 * np.pi * 595e6 * coarse), [595e6], 100e-9, 200e-9)
        with self.assertRaisesRegex(measure.MeasureError, "too coarse to average"):
            measure.fit_tones(coarse, coarse + 0j, [self.f_bb], 100e-9, 200e-9, smooth=1 / F_LO)


# Conversion gain on the port reference and the image sideband (R1, R13)

class TestGain(Folder):
    def tone_record(self, q_sign, division=1.0):
        # EMF of 2 V, so half of it is 1 V, and rf_in gets the EMF times division / 2
        f_rf = F_LO - 5e6
        t = time_grid(400e-9, 20e-12, seed=7)
        v = np.cos(2 * np.pi * 5e6 * t) + 1j * q_sign * np.sin(2 * np.pi * 5e6 * t)
        emf = 2 * np.cos(2 * np.pi * f_rf * t)
        path = os.path.join(self.folder, "tone.dat")
        write_dat(path, ["time", "bb_ip", "bb_qp", "bb_in", "bb_qn", "rf_in", "emf"],
                  [t] + baseband_columns(v) + [division * emf / 2, emf])
        return measure.Record(path)

    def test_upper_baseband_tone_is_unit_gain(self):
        gain = measure.conversion_gain(self.tone_record(+1), F_LO, F_LO - 5e6, 100e-9, 40e-9)
        self.assertAlmostEqual(measure.db20(gain), 0.0, delta=0.01)
        self.assertAlmostEqual(np.angle(gain), 0.0, delta=1e-3)

    def test_image_tone_is_rejected(self):
        gain = measure.conversion_gain(self.tone_record(-1), F_LO, F_LO - 5e6, 100e-9, 40e-9)
        self.assertLess(measure.db20(gain), -40)

    def test_port_reference(self):
        # With rf_in at 35/85 of the EMF the port reference reads 0 dB, where rf_in would read 1.69 dB
        record = self.tone_record(+1, division=2 * 35 / 85)
        gain = measure.conversion_gain(record, F_LO, F_LO - 5e6, 100e-9, 40e-9)
        self.assertAlmostEqual(measure.db20(gain), 0.0, delta=0.01)
        self.assertAlmostEqual(-20 * math.log10(2 * 35 / 85), 1.6864, delta=1e-3)

    def test_window_of_whole_lo_periods(self):
        with self.assertRaisesRegex(measure.MeasureError, "not a whole number"):
            measure.conversion_gain(self.tone_record(+1), F_LO, F_LO - 5e6, 100e-9, 40.5e-9)

    def test_no_emf(self):
        record = self.tone_record(+1)
        record.data[:, record.names.index("emf")] = 0.0
        with self.assertRaisesRegex(measure.MeasureError, "no source EMF"):
            measure.conversion_gain(record, F_LO, F_LO - 5e6, 100e-9, 40e-9)

    def test_element_gain_figures(self):
        gains = [2.0 * np.exp(1j * (0.2 + k * np.pi / 2)) for k in range(4)]
        gains[2] *= 1.5
        element_case(self.folder, gains, impedances=[35.0, 50.0, 70.0, 50.0])
        values = self.assertRuns(run_script("post_element.py", self.folder))
        self.assertEqual([n for n, _ in values],
                         ["rotation_error_deg"] + ["gain_db"] * 4 + ["s11_db"] * 4)
        expected = [20 * math.log10(abs(g)) for g in gains]
        for (_, value), want in zip(values[1:5], expected):
            self.assertAlmostEqual(value, want, delta=0.01)
        self.assertLess(values[0][1], 0.05)


# Input match

class TestMatch(Folder):
    def test_known_impedances(self):
        impedances = [75.0, 30 - 20j, 50.0 + 5j, 40.0]
        element_case(self.folder, impedances=impedances)
        values = self.assertRuns(run_script("post_element.py", self.folder))
        s11 = [v for n, v in values if n == "s11_db"]
        self.assertAlmostEqual(s11[0], 20 * math.log10(0.2), delta=0.01)
        self.assertAlmostEqual(s11[1], 20 * math.log10(math.sqrt(800 / 6800)), delta=0.01)
        self.assertAlmostEqual(s11[0], -13.979, delta=0.01)
        self.assertAlmostEqual(s11[1], -9.294, delta=0.01)

    def test_swapped_current_sign_shows(self):
        element_case(self.folder, impedances=[75.0] * 4, swap_current=True)
        values = self.assertRuns(run_script("post_element.py", self.folder))
        s11 = [v for n, v in values if n == "s11_db"]
        for value in s11:
            self.assertAlmostEqual(value, +13.979, delta=0.01)


# Rotation of the four quadrant codes

class TestRotation(Folder):
    def gains(self, extra_deg=(0, 0, 0, 0), step_deg=90, offset_deg=37.0):
        return [3 * np.exp(1j * np.radians(offset_deg + k * step_deg + extra_deg[k])) for k in range(4)]

    def test_exact_quadrants(self):
        errors = measure.rotation_errors(self.gains())
        np.testing.assert_allclose(errors, 0, atol=1e-9)

    def test_one_code_off_in_two_positions(self):
        # The reference is the circular mean, so one code 3 degrees off reads 2.25 degrees
        shift = 3 - math.degrees(math.atan2(math.sin(math.radians(3)), 3 + math.cos(math.radians(3))))
        for position in (0, 2):
            extra = [0, 0, 0, 0]
            extra[position] = 3
            errors = measure.rotation_errors(self.gains(extra))
            self.assertAlmostEqual(max(abs(errors)), shift, places=9)
            self.assertAlmostEqual(errors[position], shift, places=9)

    def test_balanced_errors_read_in_full(self):
        for extra in ((3, -3, 3, -3), (-3, 3, 3, -3)):
            errors = measure.rotation_errors(self.gains(extra))
            np.testing.assert_allclose(errors, extra, atol=1e-9)

    def test_one_rotation_turning_the_wrong_way(self):
        gains = self.gains()
        gains[1] = 3 * np.exp(1j * np.radians(37.0 - 90))
        errors = measure.rotation_errors(gains)
        self.assertAlmostEqual(max(abs(errors)), 180.0, places=6)

    def test_crossbar_turning_the_wrong_way(self):
        # Four codes at -90 degree steps cancel in the circular mean, and any reference then
        # leaves at least one code 90 degrees or more from its quadrant
        errors = measure.rotation_errors(self.gains(step_deg=-90, extra_deg=(0.5, -0.2, 0.1, 0.3)))
        self.assertGreater(max(abs(errors)), 89)

    def test_element_windows_in_two_positions(self):
        for position in (1, 3):
            with self.subTest(position=position):
                folder = os.path.join(self.folder, str(position))
                os.mkdir(folder)
                extra = [0, 0, 0, 0]
                extra[position] = 3
                element_case(folder, self.gains(extra))
                values = self.assertRuns(run_script("post_element.py", folder))
                self.assertAlmostEqual(values[0][1], 2.2502, delta=0.01)

    def test_element_wrong_way(self):
        element_case(self.folder, self.gains(step_deg=-90, extra_deg=(0.5, -0.2, 0.1, 0.3)))
        values = self.assertRuns(run_script("post_element.py", self.folder))
        self.assertGreater(values[0][1], 89)


# Constellation against the ideal grid (R7)

class TestConstellation(unittest.TestCase):
    codes = np.arange(256)
    ideal = np.array([measure.grid_point(c) for c in range(256)])
    ring = np.array([measure.outer_ring(c) for c in range(256)])
    # Codes c and c ^ 0xAA (group 3 turned by 180 degrees) sit at -z, so they pair up with the same |z|
    sign = np.where(codes & 0x80, -1.0, 1.0)

    def scaled(self, phase_deg=0.0, gain_db=0.0):
        return 0.8 * np.exp(1j * np.radians(23.0)) * self.ideal * 10 ** (gain_db / 20) \
            * np.exp(1j * np.radians(phase_deg))

    def orders(self, values):
        rng = np.random.default_rng(11)
        shuffled = rng.permutation(256)
        yield self.codes, values
        yield self.codes[::-1], values[::-1]
        yield shuffled, values[shuffled]

    def test_grid(self):
        self.assertEqual(int(self.ring.sum()), 60)
        u = self.ideal.real + self.ideal.imag
        v = self.ideal.real - self.ideal.imag
        self.assertEqual(sorted(set(u)), list(range(-15, 16, 2)))
        self.assertEqual(len(set(zip(u, v))), 256)
        self.assertEqual(measure.grid_point(0x00), 15)
        self.assertEqual(measure.grid_point(0x55), 15j)
        self.assertEqual(measure.grid_point(0x03), 14 - 1j)

    def test_phase_pattern(self):
        values = self.scaled(phase_deg=2.0 * self.sign)
        for codes, ordered in self.orders(values):
            rms_phase, rms_gain = measure.constellation_errors(codes, ordered)
            self.assertAlmostEqual(rms_phase, 2.0, places=9)
            self.assertAlmostEqual(rms_gain, -20 * math.log10(math.cos(math.radians(2.0))), places=9)

    def test_gain_pattern(self):
        epsilon = 0.05
        values = self.scaled() * (1 + epsilon * self.sign)
        expected = math.sqrt((20 * math.log10(1 + epsilon)) ** 2 / 2 + (20 * math.log10(1 - epsilon)) ** 2 / 2)
        for codes, ordered in self.orders(values):
            rms_phase, rms_gain = measure.constellation_errors(codes, ordered)
            self.assertAlmostEqual(rms_phase, 0.0, places=9)
            self.assertAlmostEqual(rms_gain, expected, places=9)

    def test_gain_scale_is_a_least_squares_fit(self):
        # One code 10% high moves |a| by 0.1 |z|^2 / sum |z|^2, and sum |z|^2 = 256 (1 + 4 + 16 + 64)
        for code in (0x00, 0x3C):
            values = self.scaled()
            values[code] *= 1.1
            weight = abs(self.ideal[code]) ** 2
            shift = 20 * math.log10(1 + 0.1 * weight / 21760)
            expected = math.sqrt(((20 * math.log10(1.1) - shift) ** 2 + 255 * shift ** 2) / 256)
            rms_phase, rms_gain = measure.constellation_errors(self.codes[::-1], values[::-1])
            self.assertAlmostEqual(rms_phase, 0.0, places=9)
            self.assertAlmostEqual(rms_gain, expected, places=9)

    def test_inner_codes_leave_the_reference(self):
        values = self.scaled(phase_deg=np.where(self.ring, 0.0, 5.0))
        for codes, ordered in self.orders(values):
            rms_phase, _ = measure.constellation_errors(codes, ordered)
            self.assertAlmostEqual(rms_phase, 0.0, places=9)

    def test_unequal_outer_errors(self):
        # Two outer codes at +4 and -1 degrees: the mean moves by their phasor sum over 60
        phase = np.zeros(256)
        outer = np.nonzero(self.ring)[0]
        phase[outer[5]] = 4.0
        phase[outer[40]] = -1.0
        reference = np.degrees(np.angle(58 + np.exp(1j * np.radians(4.0)) + np.exp(-1j * np.radians(1.0))))
        expected = math.sqrt(((4 - reference) ** 2 + (-1 - reference) ** 2 + 58 * reference ** 2) / 60)
        rms_phase, _ = measure.constellation_errors(self.codes, self.scaled(phase_deg=phase))
        self.assertAlmostEqual(rms_phase, expected, places=9)
        rms_phase, _ = measure.constellation_errors(self.codes[::-1], self.scaled(phase_deg=phase)[::-1])
        self.assertAlmostEqual(rms_phase, expected, places=9)

    def test_needs_every_code(self):
        with self.assertRaisesRegex(measure.MeasureError, "256 codes"):
            measure.constellation_errors(range(255), self.ideal[:255])
        with self.assertRaisesRegex(measure.MeasureError, "256 codes"):
            measure.constellation_errors([0] + list(range(1, 255)) + [1], self.ideal)


# Superposition and the phase bench

class TestSuperposition(Folder):
    def test_every_code(self):
        gains = group_gains()
        segments = [code_gain(gains, c) for c in measure.superposition_codes()]
        codes = measure.superposition(segments)
        for c in range(256):
            self.assertAlmostEqual(abs(codes[c] - code_gain(gains, c)), 0.0, places=12)

    def expect_all(self, values, gains, direct_phase=0.0, direct_gain=0.0):
        self.assertEqual([n for n, _ in values],
                         ["superposition_phase_deg", "superposition_gain_db"] + ["s11_db"] * 14
                         + ["residue_deg", "rms_error_deg", "rms_gain_error_db"])
        rms_phase, rms_gain = measure.constellation_errors(range(256), [code_gain(gains, c) for c in range(256)])
        self.assertGreater(rms_phase, 0.3)
        self.assertAlmostEqual(values[0][1], direct_phase, delta=0.02)
        self.assertAlmostEqual(values[1][1], direct_gain, delta=0.002)
        self.assertAlmostEqual(values[17][1], rms_phase, delta=0.01)
        self.assertAlmostEqual(values[18][1], rms_gain, delta=0.002)

    def test_phase_bench(self):
        gains = group_gains()
        phase_case(self.folder, gains)
        values = self.assertRuns(run_script("post_phase.py", self.folder))
        self.expect_all(values, gains)
        for s, (_, value) in enumerate(values[2:16]):
            z = 52.0 + 3 * s
            self.assertAlmostEqual(value, 20 * math.log10((z - 50) / (z + 50)), delta=0.01)

    def test_segments_in_another_order(self):
        gains = group_gains()
        phase_case(self.folder, gains, order=[0, 12, 1, 11, 2, 10, 3, 9, 4, 8, 5, 7, 6])
        self.expect_all(self.assertRuns(run_script("post_phase.py", self.folder)), gains)

    def test_direct_code_within_gate(self):
        gains = group_gains()
        phase_case(self.folder, gains, direct_error=10 ** (0.02 / 20) * np.exp(1j * np.radians(0.2)))
        self.expect_all(self.assertRuns(run_script("post_phase.py", self.folder)), gains, 0.2, 0.02)

    def assertGateMiss(self, phase, gain):
        # The agreement figures and S11 are printed, the constellation figures are held back
        result = run_script("post_phase.py", self.folder)
        values = self.assertRuns(result)
        self.assertEqual([n for n, _ in values],
                         ["superposition_phase_deg", "superposition_gain_db"] + ["s11_db"] * 14 + ["residue_deg"])
        self.assertAlmostEqual(values[0][1], phase, delta=0.02)
        self.assertAlmostEqual(values[1][1], gain, delta=0.002)
        self.assertIn("rms_error_deg and rms_gain_error_db are not printed", result.stderr)

    def test_direct_code_off_by_half_a_degree(self):
        phase_case(self.folder, group_gains(), direct_error=np.exp(1j * np.radians(-0.5)))
        self.assertGateMiss(-0.5, 0.0)

    def test_direct_code_off_in_gain(self):
        phase_case(self.folder, group_gains(), direct_error=10 ** (0.08 / 20))
        self.assertGateMiss(0.0, 0.08)

    def test_bad_codes(self):
        for old, new, words in (("code_13 240", "code_13 256", "code_13"),
                                ("code_5 8", "code_5 9", "thirteen superposition codes")):
            with self.subTest(new=new):
                phase_case(self.folder, group_gains())
                self.replace_text("phase.params", old, new)
                self.assertFails(run_script("post_phase.py", self.folder), words)


# Wake-up

class TestWakeup(Folder):
    tau = 30e-9
    t_release = 50e-9
    t_start = 100e-9
    amplitude = 0.05
    span = 4 / F_LO
    released = t_release + 50e-12

    def record(self, shape, pd=True, stop=1000e-9, seed=5):
        t = time_grid(stop, 25e-12, seed)
        v = shape(t) * np.exp(0.9j) + 0.004 * np.exp(2j * np.pi * F_LO * t) \
            + 0.002j * np.exp(4j * np.pi * F_LO * t)
        level = np.clip((t - self.t_release) / 100e-12, 0, 1)
        columns = [t] + baseband_columns(v) + [1.8 * (1 - level) if pd else np.full_like(t, 1.8)]
        write_dat(os.path.join(self.folder, "wakeup.dat"), ["time", "bb_ip", "bb_qp", "bb_in", "bb_qn", "pd"],
                  columns)
        write_params(os.path.join(self.folder, "wakeup.params"),
                     [("f_lo", F_LO), ("vdd", 1.8), ("t_settle_min", 300e-9)])

    def exponential(self, t):
        return self.amplitude * np.where(t > self.t_start, 1 - np.exp(-(t - self.t_start) / self.tau), 0)

    def test_exponential(self):
        self.record(self.exponential)
        values = self.assertRuns(run_script("post_wakeup.py", self.folder))

        # Running mean of the exponential is A (1 - kappa exp(-(t - t_start) / tau))
        kappa = self.tau * (math.exp(self.span / self.tau) - 1) / self.span
        tail = kappa * math.exp(-(1000e-9 - self.t_start) / self.tau)
        band = (1 - 10 ** (-1 / 20)) * (1 - tail)
        crossing = self.t_start - self.tau * math.log(band / kappa + tail)
        self.assertAlmostEqual(values[0][1], (crossing - self.released) * 1e9, delta=0.01)
        self.assertAlmostEqual(values[0][1], 119.91, delta=0.01)

    def test_late_excursion(self):
        # A 30% bump from 400 to 420 ns leaves the band after the first entry
        def shape(t):
            return self.exponential(t) + 0.3 * self.amplitude * ((t > 400e-9) & (t < 420e-9))

        self.record(shape)
        values = self.assertRuns(run_script("post_wakeup.py", self.folder))
        band = 1 - 10 ** (-1 / 20)
        crossing = 420e-9 + self.span * (1 - band / 0.3)
        self.assertAlmostEqual(values[0][1], (crossing - self.released) * 1e9, delta=0.01)

    def test_slow_drift_is_not_final(self):
        # A 20% part with a 0.3 us time constant still moves 2.5% (0.21 dB) in the last 100 ns
        def drifting(t):
            return self.exponential(t) * (1 + 0.2 * np.exp(-(t - self.t_start) / 300e-9))

        self.record(drifting, stop=450e-9)
        self.assertFails(run_script("post_wakeup.py", self.folder), "does not show its final value")

    def test_slow_turn_is_not_final(self):
        # 0.5 degree a 100 ns in phase alone
        def turning(t):
            return self.exponential(t) * np.exp(1j * np.radians(0.6) * (t - self.t_start) / 100e-9)

        self.record(turning)
        self.assertFails(run_script("post_wakeup.py", self.folder), "does not show its final value")

    def test_small_drift_passes(self):
        def drifting(t):
            return self.exponential(t) * (1 + 0.02 * np.exp(-(t - self.t_start) / 300e-9))

        self.record(drifting, stop=450e-9)
        self.assertRuns(run_script("post_wakeup.py", self.folder))

    def test_no_release(self):
        self.record(self.exponential, pd=False)
        self.assertFails(run_script("post_wakeup.py", self.folder), "pd never falls")

    def test_short_record(self):
        self.record(self.exponential, stop=300e-9)
        self.assertFails(run_script("post_wakeup.py", self.folder), "short of t_settle_min")

    def test_no_signal(self):
        self.record(lambda t: 1e-5 * self.exponential(t) / self.amplitude)
        self.assertFails(run_script("post_wakeup.py", self.folder), "no signal")

    def test_settled_before_release(self):
        self.record(lambda t: np.full_like(t, self.amplitude))
        self.assertFails(run_script("post_wakeup.py", self.folder), "before pd is released")


# Noise estimate

class TestNoise(Folder):
    def write(self, ratios, order=1, extra=True, drop=None):
        r_source, temp_k = 50.0, 290.0
        inoise = math.sqrt(4 * K_B * temp_k * r_source * 2.0)
        rows = [(n * F_LO, 1e-8 * ratios[n], inoise * n) for n in range(1, 16, 2) if n != drop]
        if extra:
            rows += [(1e6, 3e-8, 1e-9), (2 * F_LO, 5e-8, 1e-9)]
        rows = rows[::order]
        columns = [np.array(c) for c in zip(*rows)]
        write_dat(os.path.join(self.folder, "noise.dat"), ["frequency", "onoise", "inoise"], columns)
        write_params(os.path.join(self.folder, "noise.params"),
                     [("f_lo", F_LO), ("r_source", r_source), ("temp_k", temp_k)])

    def test_flat_output_noise(self):
        folding = 1 + 1 / 9 + 1 / 25 + 1 / 49 + 1 / 81 + 1 / 121 + 1 / 169 + 1 / 225
        for order in (1, -1):
            self.write({n: 1.0 for n in range(1, 16, 2)}, order)
            values = self.assertRuns(run_script("post_noise.py", self.folder))
            self.assertEqual([n for n, _ in values], ["nf_dsb_db", "nf_lna_db"])
            self.assertAlmostEqual(values[0][1], 10 * math.log10(2 * folding), delta=1e-4)
            self.assertAlmostEqual(values[0][1], 3.8111, delta=1e-3)
            self.assertAlmostEqual(values[1][1], 10 * math.log10(2), delta=1e-4)

    def test_rising_output_noise(self):
        # onoise proportional to n makes every harmonic fold in with weight one
        self.write({n: float(n) for n in range(1, 16, 2)})
        values = self.assertRuns(run_script("post_noise.py", self.folder))
        self.assertAlmostEqual(values[0][1], 10 * math.log10(16), delta=1e-4)

    def test_missing_harmonic(self):
        self.write({n: 1.0 for n in range(1, 16, 2)}, drop=11)
        self.assertFails(run_script("post_noise.py", self.folder), "0 rows at 6.6e+09 Hz")


# Power and power-down current

class TestPower(Folder):
    def write(self, quantity, sign=1.0, start=20e-9, periods=16, stop=100e-9):
        t = time_grid(stop, 20e-12)
        current = 9e-3 + 2e5 * (t - start) + 4e-3 * np.cos(2 * np.pi * F_LO * t + 0.3) \
            + 1e-3 * np.cos(4 * np.pi * F_LO * t)
        write_dat(os.path.join(self.folder, "power.dat"), ["time", "i_supply"], [t, sign * current])
        write_params(os.path.join(self.folder, "power.params"),
                     [("quantity", quantity), ("vdd", 1.8), ("f_lo", F_LO), ("t_start", start),
                      ("n_periods", periods)])

    def expected(self, periods=16):
        return 9e-3 + 2e5 * periods / F_LO / 2

    def test_power(self):
        self.write("power")
        values = self.assertRuns(run_script("post_power.py", self.folder))
        self.assertEqual(values[0][0], "power_mw")
        self.assertAlmostEqual(values[0][1], 1.8 * self.expected() * 1e3, delta=1e-4)

    def test_idd_over_other_periods(self):
        self.write("idd", periods=40)
        values = self.assertRuns(run_script("post_power.py", self.folder))
        self.assertEqual(values[0][0], "idd_ua")
        self.assertAlmostEqual(values[0][1], self.expected(40) * 1e6, delta=0.1)

    def test_source_current_sign(self):
        self.write("power", sign=-1.0)
        self.assertFails(run_script("post_power.py", self.folder), "negative")

    def test_window_past_the_end(self):
        self.write("power", periods=60)
        self.assertFails(run_script("post_power.py", self.folder), "not covered")

    def test_unknown_quantity(self):
        self.write("energy")
        self.assertFails(run_script("post_power.py", self.folder), "quantity must be power, breakdown or idd")

    def write_breakdown(self, shares, missing=0.0):
        # Blocks with constant currents and LO ripple; the supply carries their sum plus what is missing
        start, periods = 20e-9, 16
        t = time_grid(100e-9, 20e-12)
        columns, names = [t], ["time", "i_supply"]
        total = missing + 3e-3 * np.cos(2 * np.pi * F_LO * t)
        for block, amps in shares:
            names.append("i_" + block)
            columns.append(amps + 1e-3 * np.sin(2 * np.pi * F_LO * t + len(names)))
            total = total + columns[-1]
        columns.insert(1, total)
        write_dat(os.path.join(self.folder, "power.dat"), names, columns)
        write_params(os.path.join(self.folder, "power.params"),
                     [("quantity", "breakdown"), ("blocks", ",".join(b for b, _ in shares)), ("vdd", 1.8),
                      ("f_lo", F_LO), ("t_start", start), ("n_periods", periods)])

    def test_breakdown(self):
        for shares in ([("clock_gen", 4e-3), ("slice_array", 6e-3)], [("clock_gen", 6e-3), ("slice_array", 4e-3)]):
            self.write_breakdown(shares)
            values = dict(self.assertRuns(run_script("post_power.py", self.folder)))
            self.assertAlmostEqual(values["power_mw"], 18.0, delta=1e-3)
            for block, amps in shares:
                self.assertAlmostEqual(values["power_%s_mw" % block], 1.8 * amps * 1e3, delta=1e-3)

    def test_breakdown_misses_a_pin(self):
        self.write_breakdown([("clock_gen", 4e-3), ("slice_array", 6e-3)], missing=1e-3)
        self.assertFails(run_script("post_power.py", self.folder), "in all against")
        self.write_breakdown([("clock_gen", 4e-3), ("slice_array", 6e-3)])
        path = os.path.join(self.folder, "power.params")
        with open(path) as handle:
            text = handle.read().replace("clock_gen,slice_array", "clock_gen,crossbar")
        with open(path, "w") as handle:
            handle.write(text)
        self.assertFails(run_script("post_power.py", self.folder), "i_crossbar")


# Stability

class TestStability(Folder):
    attenuator = (0j, 0.5 + 0j, 0.5 + 0j, 0j)
    unstable = (0.5 + 0j, 3.0 + 0j, 0.2 + 0j, 0.5 + 0j)

    def write(self, rows, port2_dc=2e-9):
        frequency = np.logspace(6, 10.3, len(rows))
        columns = [frequency]
        for index in range(4):
            columns += [np.array([r[index].real for r in rows]), np.array([r[index].imag for r in rows])]
        names = ["frequency"] + ["%s_%s" % (s, p) for s in ("s11", "s21", "s12", "s22") for p in ("re", "im")]
        write_dat(os.path.join(self.folder, "stability.dat"), names, columns)
        write_params(os.path.join(self.folder, "stability.params"), [("port2_dc_a", port2_dc)])

    def test_matched_attenuator(self):
        self.write([self.attenuator] * 3)
        values = self.assertRuns(run_script("post_stability.py", self.folder))
        self.assertAlmostEqual(values[0][1], 4.0, places=6)

    def test_potentially_unstable_in_both_orders(self):
        # Delta = -0.35, |S22 - Delta conj(S11)| = 0.675, |S12 S21| = 0.6
        for rows in ([self.unstable, self.attenuator, self.attenuator],
                     [self.attenuator, self.attenuator, self.unstable]):
            self.write(rows)
            values = self.assertRuns(run_script("post_stability.py", self.folder))
            self.assertAlmostEqual(values[0][1], 0.75 / 1.275, places=6)

    def test_complex_parameters(self):
        s11, s21, s12, s22 = 0.3 - 0.2j, -2 + 1j, 0.05j, 0.4 + 0.1j
        delta = s11 * s22 - s12 * s21
        mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))
        self.write([(s11, s21, s12, s22), self.attenuator])
        values = self.assertRuns(run_script("post_stability.py", self.folder))
        self.assertAlmostEqual(values[0][1], mu, places=5)

    def test_port_current(self):
        for current in (2e-6, -2e-6):
            self.write([self.attenuator] * 2, port2_dc=current)
            self.assertFails(run_script("post_stability.py", self.folder), "moves the LNA's bias")


# Start-up

class TestStartup(Folder):
    t_release = 20e-9

    def write(self, name, ramps, stop=400e-9):
        # Each node ramps linearly to its final value over its own time after release
        t = time_grid(stop, 0.1e-9)
        columns = [t]
        for final, start, duration in ramps:
            fraction = np.clip((t - self.t_release) / duration, 0, 1)
            columns.append(final + (start - final) * (1 - fraction))
        write_dat(os.path.join(self.folder, name), ["time", "in", "out"], columns)

    def params(self, nodes="in,out"):
        write_params(os.path.join(self.folder, "startup.params"),
                     [("t_release", self.t_release), ("t_settle_min", 100e-9), ("nodes", nodes)])

    def test_worst_in_either_record(self):
        # The band is crossed at 1 - 0.01/0.5 of each ramp
        cases = [
            ([(0.9, 0.4, 100e-9), (0.85, 0.35, 60e-9)], [(0.9, 1.4, 50e-9), (0.85, 1.35, 70e-9)]),
            ([(0.9, 0.4, 50e-9), (0.85, 0.35, 60e-9)], [(0.9, 1.4, 40e-9), (0.85, 1.35, 100e-9)]),
        ]
        self.params()
        for low, high in cases:
            self.write("startup_low.dat", low)
            self.write("startup_high.dat", high)
            values = self.assertRuns(run_script("post_startup.py", self.folder))
            self.assertEqual(values[0][0], "settle_ns")
            self.assertAlmostEqual(values[0][1], 98.0, delta=0.05)

    def test_node_list(self):
        self.params("out")
        self.write("startup_low.dat", [(0.9, 0.4, 100e-9), (0.85, 0.35, 60e-9)])
        self.write("startup_high.dat", [(0.9, 1.4, 100e-9), (0.85, 1.35, 70e-9)])
        values = self.assertRuns(run_script("post_startup.py", self.folder))
        self.assertAlmostEqual(values[0][1], 68.6, delta=0.05)

    def test_still_moving_at_the_end(self):
        self.params()
        self.write("startup_low.dat", [(0.9, 0.4, 350e-9), (0.85, 0.35, 60e-9)])
        self.write("startup_high.dat", [(0.9, 1.4, 50e-9), (0.85, 1.35, 70e-9)])
        self.assertFails(run_script("post_startup.py", self.folder), "short of t_settle_min")

    def test_missing_node(self):
        self.params("in,mid")
        self.write("startup_low.dat", [(0.9, 0.4, 50e-9), (0.85, 0.35, 60e-9)])
        self.write("startup_high.dat", [(0.9, 1.4, 50e-9), (0.85, 1.35, 70e-9)])
        self.assertFails(run_script("post_startup.py", self.folder), "column mid is missing")


class TestPowerUpStartup(Folder):
    """Records listed by name, each with its own release, judged against given final values."""

    def write(self, name, t_release, ramps, stop=600e-9):
        t = time_grid(stop, 0.1e-9)
        columns = [t]
        for start, final, duration in ramps:
            fraction = np.clip((t - t_release) / duration, 0, 1)
            columns.append(final + (start - final) * (1 - fraction))
        write_dat(os.path.join(self.folder, name), ["time", "in", "vbp"], columns)

    def params(self, finals=(0.8, 0.4), releases=(0.0, 200e-9)):
        values = [("records", "zero,ramp"), ("t_settle_min", 100e-9), ("nodes", "in,vbp")]
        values += [("final_in", finals[0]), ("final_vbp", finals[1])]
        values += [("t_release_zero", releases[0]), ("t_release_ramp", releases[1])]
        write_params(os.path.join(self.folder, "startup.params"), values)

    def test_each_record_from_its_own_release(self):
        # The band is crossed at 1 - 0.01/0.8 of a ramp of 0.8 V
        for zero, ramp, expected in ((100e-9, 200e-9, 197.5), (300e-9, 50e-9, 296.25)):
            self.params()
            self.write("startup_zero.dat", 0.0, [(0.0, 0.8, zero), (1.2, 0.4, 10e-9)])
            self.write("startup_ramp.dat", 200e-9, [(0.0, 0.8, ramp), (1.2, 0.4, 10e-9)])
            values = self.assertRuns(run_script("post_startup.py", self.folder))
            self.assertAlmostEqual(values[0][1], expected, delta=0.1)

    def test_stuck_away_from_the_operating_point(self):
        # A node that settles 50 mV off the given operating point never counts as settled
        self.params(finals=(0.85, 0.4))
        self.write("startup_zero.dat", 0.0, [(0.0, 0.8, 50e-9), (1.2, 0.4, 10e-9)])
        self.write("startup_ramp.dat", 200e-9, [(0.0, 0.8, 50e-9), (1.2, 0.4, 10e-9)])
        values = self.assertRuns(run_script("post_startup.py", self.folder))
        self.assertAlmostEqual(values[0][1], 600.0, delta=0.1)

    def test_missing_release_or_final(self):
        write_params(os.path.join(self.folder, "startup.params"),
                     [("records", "zero,ramp"), ("t_settle_min", 100e-9), ("nodes", "in,vbp"),
                      ("final_in", 0.8), ("final_vbp", 0.4), ("t_release_zero", 0.0)])
        self.write("startup_zero.dat", 0.0, [(0.0, 0.8, 50e-9), (1.2, 0.4, 10e-9)])
        self.write("startup_ramp.dat", 200e-9, [(0.0, 0.8, 50e-9), (1.2, 0.4, 10e-9)])
        self.assertFails(run_script("post_startup.py", self.folder), "t_release_ramp is missing")
        write_params(os.path.join(self.folder, "startup.params"),
                     [("records", "zero,ramp"), ("t_settle_min", 100e-9), ("nodes", "in,vbp"),
                      ("final_in", 0.8), ("t_release_zero", 0.0), ("t_release_ramp", 200e-9)])
        self.assertFails(run_script("post_startup.py", self.folder), "not for every node")


class TestLoSweep(Folder):
    # Four 25% LO phases with the given gap at mid-supply, 30 ps edges
    def case(self, gain, impedance, f_lo=F_LO, gap=25e-12):
        f_rf = f_lo - 5e6
        starts = segment_record(self.folder, "lo_sweep", [gain], [impedance], f_lo, f_rf, f_rf, 40e-9, 20e-9,
                                5e-12)
        write_params(os.path.join(self.folder, "lo_sweep.params"),
                     [("f_lo", f_lo), ("f_rf", f_rf), ("t_window", 40e-9), ("window_0", starts[0]),
                      ("vdd", 1.8)])

        path = os.path.join(self.folder, "lo_sweep.dat")
        with open(path) as handle:
            names = handle.readline().split()
        table = np.loadtxt(path, skiprows=1)
        phases = phase_waves(table[:, 0], 1 / f_lo, [gap] * 4)
        write_dat(path, names + ["lo0", "lo1", "lo2", "lo3"], [table[:, k] for k in range(len(names))] + phases)

    def test_gain_and_match(self):
        # Z_in of 75 ohm reflects 25/125; 100 ohm reflects 50/150
        for gain, impedance, f_lo, s11 in ((4.0, 75.0, F_LO, -13.98), (2.0j, 100.0, 400e6, -9.54)):
            self.case(gain, impedance, f_lo)
            values = dict(self.assertRuns(run_script("post_lo_sweep.py", self.folder)))
            self.assertAlmostEqual(values["f_lo_mhz"], f_lo * 1e-6, places=6)
            self.assertAlmostEqual(values["gain_db"], 20 * math.log10(abs(gain)), delta=0.01)
            self.assertAlmostEqual(values["s11_db"], s11, delta=0.02)
            self.assertAlmostEqual(values["nonoverlap_ps"], 25.0, delta=0.5)

    def test_overlapping_phases(self):
        self.case(4.0, 50.0, gap=-12e-12)
        values = dict(self.assertRuns(run_script("post_lo_sweep.py", self.folder)))
        self.assertAlmostEqual(values["nonoverlap_ps"], -12.0, delta=0.5)

    def test_window_not_whole_lo_periods(self):
        self.case(4.0, 50.0, f_lo=612.5e6)
        self.assertFails(run_script("post_lo_sweep.py", self.folder), "whole")


# Broken inputs for every script

class TestBrokenInputs(Folder):
    def good(self, script):
        if script == "post_element.py":
            element_case(self.folder)
            return "element.dat", "element.params", "i_port", "f_rf"
        if script == "post_phase.py":
            phase_case(self.folder, group_gains())
            return "phase.dat", "phase.params", "rf_in", "window_13"
        if script == "post_wakeup.py":
            case = TestWakeup()
            case.folder = self.folder
            case.record(case.exponential)
            return "wakeup.dat", "wakeup.params", "pd", "t_settle_min"
        if script == "post_noise.py":
            case = TestNoise()
            case.folder = self.folder
            case.write({n: 1.0 for n in range(1, 16, 2)})
            return "noise.dat", "noise.params", "inoise", "temp_k"
        if script == "post_power.py":
            case = TestPower()
            case.folder = self.folder
            case.write("power")
            return "power.dat", "power.params", "i_supply", "n_periods"
        if script == "post_stability.py":
            case = TestStability()
            case.folder = self.folder
            case.write([TestStability.attenuator] * 8)
            return "stability.dat", "stability.params", "s21_im", "port2_dc_a"
        case = TestStartup()
        case.folder = self.folder
        case.params()
        case.write("startup_low.dat", [(0.9, 0.4, 50e-9), (0.85, 0.35, 60e-9)])
        case.write("startup_high.dat", [(0.9, 1.4, 50e-9), (0.85, 1.35, 70e-9)])
        return "startup_high.dat", "startup.params", "out", "t_release"

    scripts = ["post_element.py", "post_phase.py", "post_wakeup.py", "post_noise.py", "post_power.py",
               "post_stability.py", "post_startup.py"]

    def edit(self, name, change):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            lines = handle.read().splitlines(True)
        with open(path, "w") as handle:
            handle.writelines(change(lines))

    def test_each_script(self):
        for script in self.scripts:
            names = self.good(script)
            data, params, column, parameter = names
            originals = {}
            for name in (data, params):
                with open(os.path.join(self.folder, name)) as handle:
                    originals[name] = handle.read()

            def restore():
                for name, text in originals.items():
                    with open(os.path.join(self.folder, name), "w") as handle:
                        handle.write(text)

            with self.subTest(script=script, case="good"):
                self.assertRuns(run_script(script, self.folder))
            with self.subTest(script=script, case="environment"):
                self.assertRuns(run_script(script, env={"SIGNOFF_DIR": self.folder}))
            with self.subTest(script=script, case="no folder"):
                self.assertFails(run_script(script), "no run folder")

            for name in (data, params):
                with self.subTest(script=script, case="missing " + name):
                    os.remove(os.path.join(self.folder, name))
                    self.assertFails(run_script(script, self.folder), "cannot read")
                    restore()

            def drop_column(lines):
                index = lines[0].split().index(column)
                return [" ".join(f for i, f in enumerate(line.split()) if i != index) + "\n" for line in lines]

            def drop_parameter(lines):
                return [line for line in lines if line.split()[0] != parameter]

            def garble_parameter(lines):
                return [line.replace(line.split()[1], line.split()[1] + "x") if line.split()[0] == parameter
                        else line for line in lines]

            def garble_number(lines):
                fields = lines[5].split()
                fields[1] = fields[1].replace("e", "q")
                return lines[:5] + [" ".join(fields) + "\n"] + lines[6:]

            def nan_value(lines):
                fields = lines[3].split()
                fields[1] = "nan"
                return lines[:3] + [" ".join(fields) + "\n"] + lines[4:]

            def cut_record(lines):
                return lines[:len(lines) // 3]

            edits = [(data, drop_column, "column %s is missing" % column),
                     (params, drop_parameter, "parameter %s is missing" % parameter),
                     (params, garble_parameter, "is not a number"),
                     (data, garble_number, "line 6: cannot read"),
                     (data, nan_value, "NaN")]
            if script not in ("post_noise.py", "post_stability.py"):
                edits.append((data, cut_record, ""))
            for name, change, words in edits:
                with self.subTest(script=script, case=change.__name__):
                    self.edit(name, change)
                    self.assertFails(run_script(script, self.folder), words)
                    restore()
            for name in os.listdir(self.folder):
                os.remove(os.path.join(self.folder, name))


if __name__ == "__main__":
    unittest.main()
