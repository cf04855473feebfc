"""Segment timing of the phase bench and its superposition fit on synthetic records."""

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
import post_phase  # noqa: E402
import schedule  # noqa: E402

F_LO = 600e6
F_MATCH = 600e6
BANK_TAU = 1 / (2 * np.pi * 20e6)
CODES = schedule.phase_codes()


class Timing:
    def __init__(self, f_phase, open_time, settle, window, first=30e-9):
        self.f_phase = f_phase
        self.open_time = open_time
        self.settle = settle
        self.window = window
        self.period = open_time + settle + window
        self.first = first

    def segment_start(self, s):
        return self.first + s * self.period

    def window_start(self, s):
        return self.segment_start(s) + self.open_time + self.settle

    def stop(self):
        return self.segment_start(len(CODES))

    def shifted(self, delay):
        return Timing(self.f_phase, self.open_time, self.settle, self.window, self.first + delay)


COHERENT = Timing(587.5e6, 2e-9, 58e-9, 20e-9)
BUILT = Timing(F_LO - 2 / 80e-9, 2e-9, 80e-9 - 2e-9 - 8 / F_LO, 8 / F_LO, first=10e-9)
LANDED = Timing(590e6, 2e-9, 60e-9, 20e-9)


# Synthetic element

def group_terms(seed=7):
    """Each group's response at each rotation: tone, image, match DC, products and tail."""
    rng = np.random.default_rng(seed)

    def scatter(size):
        return (rng.normal(size=(4, 4)) + 1j * rng.normal(size=(4, 4))) * size

    weights = np.array([1, 2, 4, 8])[:, None]
    rotation = np.array([1, 1j, -1, -1j])[None, :]
    return {
        "tone": 0.6 * weights * rotation * (1 + scatter(0.02)) * np.exp(0.3j),
        "image": weights * scatter(0.02),
        "match": weights * scatter(0.3),
        "second": weights * scatter(0.00015),
        "third": weights * scatter(0.00005),
        "tail": weights * scatter(1.0),
        "tone_tail": weights * scatter(0.5),
    }


def code_sum(terms, name, code):
    return sum(terms[name][g][(code >> (2 * g)) & 3] for g in range(4))


def time_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.7, int(2 * stop / step) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


class SyntheticRecord:
    """The columns that the phase fit reads, built from group terms that add by construction."""

    def __init__(self, timing, terms, direct_error=1.0, step=20e-12, seed=1, memory=0.0):
        self.path = "synthetic"
        # The select edges are breakpoints, so each segment ends on a time point of its own.
        edges = [timing.segment_start(s) for s in range(len(CODES) + 1)]
        t = np.union1d(time_grid(timing.stop(), step, seed), edges)
        self.scale = t
        # A point on a segment boundary still belongs to the segment that ends there, as the
        # selects only start to move at that edge; rounding would otherwise hand it on.
        position = (t - timing.first) / timing.period
        segment = np.clip(np.ceil(position - 1e-6).astype(int) - 1, 0, len(CODES) - 1)
        since_close = np.maximum(t - timing.segment_start(segment) - timing.open_time, 0)
        settling = np.exp(-since_close / BANK_TAU)

        # source
        tone = 0.02 * np.exp(0.4j)
        match = 0.02 * np.exp(-1.1j)
        emf = np.real(tone * np.exp(2j * np.pi * timing.f_phase * t) + match * np.exp(2j * np.pi * F_MATCH * t))
        impedance = np.array([52.0 + 3 * s for s in range(len(CODES))])[segment]
        self.columns = {
            "emf": emf,
            "rf_in": emf * impedance / (impedance + 50),
            "i_port": emf / (impedance + 50),
        }

        # baseband
        def per_code(name):
            values = np.array([code_sum(terms, name, c) for c in CODES])
            if name == "tone":
                values[13] *= direct_error
            return values[segment]

        w = 2 * np.pi * (F_LO - timing.f_phase)
        v = tone / 2 * (per_code("tone") * np.exp(1j * w * t) + per_code("image") * np.exp(-1j * w * t))
        v += abs(match) * per_code("match")
        v += abs(tone) * (per_code("second") * np.exp(2j * w * t) + per_code("third") * np.exp(3j * w * t))
        v += abs(tone) * settling * (per_code("tail") + per_code("tone_tail") * np.exp(1j * w * t))
        # A tail that remembers the previous code does not superpose
        tones = np.array([code_sum(terms, "tone", c) for c in CODES])
        previous = np.concatenate(([0], tones[:-1]))
        v += memory * tone / 2 * settling * (previous - tones)[segment] * np.exp(1j * w * t)
        v += 0.003 * np.exp(2j * np.pi * F_LO * t) + 0.001 * np.exp(-4j * np.pi * F_LO * t)
        self.v = v

    def column(self, name):
        return self.columns[name]

    def baseband(self):
        return self.v


def fitted_agreement(timing, terms, direct_error=1.0):
    record = SyntheticRecord(timing, terms, direct_error)
    starts = [timing.window_start(s) for s in range(len(CODES))]
    gains, _ = post_phase.segment_gains(record, F_LO, timing.f_phase, F_MATCH, starts, timing.window)
    return post_phase.agreement(CODES, gains)


def slid(timing, steps=8):
    return [timing.shifted(k * timing.period / steps) for k in range(steps)]


class TestFit(unittest.TestCase):
    def test_coherent_segments_read_the_same_at_every_window_start(self):
        terms = group_terms()
        for timing in slid(COHERENT) + slid(BUILT):
            phase, gain = fitted_agreement(timing, terms)
            with self.subTest(period=timing.period, first=timing.first):
                self.assertLess(abs(phase), 0.02)
                self.assertLess(abs(gain), 0.005)

    def test_coherent_segments_read_a_direct_code_error(self):
        terms = group_terms()
        for timing in slid(COHERENT, 3):
            phase, gain = fitted_agreement(timing, terms, 10 ** (0.03 / 20) * np.exp(-0.2j * np.pi / 180))
            self.assertAlmostEqual(phase, -0.2, delta=0.02)
            self.assertAlmostEqual(gain, 0.03, delta=0.005)

    def test_landed_segments_move_with_the_window_start(self):
        terms = group_terms()
        readings = np.array([fitted_agreement(timing, terms) for timing in slid(LANDED)])
        self.assertGreater(np.max(np.abs(readings[:, 0])), 0.02)
        self.assertGreater(np.max(np.abs(readings[:, 1])), 0.005)

    def test_landed_segments_hold_on_the_fitted_terms_alone(self):
        # The spread of the landed timing comes from what the fit leaves out.
        terms = group_terms()
        for name in ("second", "third", "tail"):
            terms[name] = np.zeros_like(terms[name])
        for timing in slid(LANDED, 4):
            phase, gain = fitted_agreement(timing, terms)
            self.assertLess(abs(phase), 0.02)
            self.assertLess(abs(gain), 0.005)


class TestResidue(unittest.TestCase):
    """A 300 MHz term survives the LO-period average at 2/pi of its size and is nearly orthogonal to
    the fitted tones over a 20 ns window, so the residue reads 2/pi of it against the tone."""

    SIZE = 0.002

    def reading(self, disturbed):
        terms = group_terms()
        for name in ("second", "third", "tail", "tone_tail"):
            terms[name] = np.zeros_like(terms[name])
        record = SyntheticRecord(BUILT, terms)
        starts = [BUILT.window_start(s) for s in range(len(CODES))]
        if disturbed is not None:
            start = starts[disturbed]
            inside = (record.scale >= start) & (record.scale <= start + BUILT.window)
            record.v = record.v + inside * self.SIZE * np.exp(2j * np.pi * F_LO / 2 * record.scale)
        figure = post_phase.residue_deg(record, F_LO, BUILT.f_phase, starts, BUILT.window)
        tone = abs(measure.baseband_phasor(record, F_LO, F_LO - BUILT.f_phase, starts[disturbed or 0],
                                           BUILT.window))
        return figure, np.degrees(2 / np.pi * self.SIZE / tone)

    def test_clean_record_leaves_little(self):
        figure, expected = self.reading(None)
        self.assertLess(figure, 0.1 * expected)

    def test_disturbed_window_is_read_early_or_late(self):
        for window in (2, 11):
            with self.subTest(window=window):
                figure, expected = self.reading(window)
                self.assertAlmostEqual(figure, expected, delta=0.05 * expected)


# Run folders

def write_case(folder, timing, terms, direct_error=1.0, memory=0.0):
    record = SyntheticRecord(timing, terms, direct_error, memory=memory)
    names = ["time", "bb_ip", "bb_qp", "bb_in", "bb_qn", "rf_in", "emf", "i_port"]
    v = record.baseband()
    columns = [record.scale, 0.9 + v.real / 2, 0.9 + v.imag / 2, 0.9 - v.real / 2, 0.9 - v.imag / 2,
               record.column("rf_in"), record.column("emf"), record.column("i_port")]
    np.savetxt(os.path.join(folder, "phase.dat"), np.column_stack(columns), fmt="%.12e",
               header=" ".join(names), comments=" ")
    values = [("f_lo", F_LO), ("f_phase", timing.f_phase), ("f_match", F_MATCH), ("t_window", timing.window),
              ("t_segment", timing.period)]
    values += [("window_%d" % s, timing.window_start(s)) for s in range(len(CODES))]
    with open(os.path.join(folder, "phase.params"), "w") as handle:
        for name, value in values:
            handle.write("%s %.6e\n" % (name, value))
        for s, code in enumerate(CODES):
            handle.write("code_%d %d\n" % (s, code))


def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, os.path.join(BENCHES, "post_phase.py"), folder], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


class TestTiming(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls._folder = tempfile.TemporaryDirectory()
        cls.folder = cls._folder.name
        write_case(cls.folder, COHERENT, group_terms())
        with open(os.path.join(cls.folder, "phase.params")) as handle:
            cls.params = handle.read()

    @classmethod
    def tearDownClass(cls):
        cls._folder.cleanup()

    def tearDown(self):
        with open(os.path.join(self.folder, "phase.params"), "w") as handle:
            handle.write(self.params)

    def edit_params(self, changes):
        lines = dict(line.split() for line in self.params.splitlines())
        lines.update(changes)
        with open(os.path.join(self.folder, "phase.params"), "w") as handle:
            handle.write("".join("%s %s\n" % item for item in lines.items() if item[1] is not None))

    def assertRefused(self, words):
        result = run_post(self.folder)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertEqual(len(result.stderr.strip().splitlines()), 1, result.stderr)
        self.assertIn(os.path.join(self.folder, "phase.params"), result.stderr)
        for word in words:
            self.assertIn(word, result.stderr)

    def test_coherent_record_is_read(self):
        result = run_post(self.folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
        self.assertEqual(names, ["superposition_phase_deg", "superposition_gain_db"] + ["s11_db"] * 14
                         + ["residue_deg", "rms_error_deg", "rms_gain_error_db"])
        values = [float(line.split(" = ")[1]) for line in result.stdout.splitlines()]
        self.assertLess(abs(values[0]), 0.02)
        self.assertLess(abs(values[1]), 0.005)
        self.assertAlmostEqual(values[2], 20 * np.log10(2 / 102), delta=0.01)
        self.assertAlmostEqual(values[15], 20 * np.log10(41 / 141), delta=0.01)
        self.assertGreater(values[16], 0)
        self.assertLess(values[16], 1)

    def landed(self):
        changes = {"f_phase": "%.6e" % LANDED.f_phase, "t_segment": "%.6e" % LANDED.period}
        changes.update(("window_%d" % s, "%.6e" % LANDED.window_start(s)) for s in range(len(CODES)))
        return changes

    def test_landed_timing_is_refused(self):
        self.edit_params(self.landed())
        self.assertRefused(["8.2e-08 s segment", "49.200000 periods of the LO"])

    def test_segment_of_broken_lo_periods(self):
        changes = {"t_segment": "8.05e-08"}
        changes.update(("window_%d" % s, "%.6e" % (90e-9 + s * 80.5e-9)) for s in range(len(CODES)))
        self.edit_params(changes)
        self.assertRefused(["periods of the LO"])

    def test_match_tone_off_the_grid(self):
        self.edit_params({"f_match": "6.01e+08"})
        self.assertRefused(["periods of the match tone"])

    def test_phase_tone_off_the_grid(self):
        self.edit_params({"f_phase": "5.9e+08"})
        self.assertRefused(["47.200000 periods of the phase tone"])

    def test_window_out_of_step(self):
        for s, delay in ((7, 1e-9), (13, -2e-12), (1, 40e-9)):
            with self.subTest(window=s):
                self.edit_params({"window_%d" % s: "%.6e" % (COHERENT.window_start(s) + delay)})
                self.assertRefused(["window_%d starts" % s])

    def test_segment_period_missing(self):
        self.edit_params({"t_segment": None})
        self.assertRefused(["t_segment is missing"])

    def test_segment_period_garbled(self):
        self.edit_params({"t_segment": "80n"})
        self.assertRefused(["t_segment"])

    def test_readings_without_the_gate(self):
        figures = dict(line.split(" = ") for line in run_post(self.folder).stdout.splitlines())
        readings = post_phase.readings(self.folder)
        self.assertAlmostEqual(readings["superposition_phase_deg"], float(figures["superposition_phase_deg"]),
                               delta=1e-4)
        self.assertAlmostEqual(readings["rms_error_deg"], float(figures["rms_error_deg"]), delta=1e-4)
        self.assertAlmostEqual(readings["s11_worst_db"], 20 * np.log10(41 / 141), delta=0.01)

    def test_shift_into_the_settling_moves_the_reading(self):
        with tempfile.TemporaryDirectory() as folder:
            write_case(folder, COHERENT, group_terms(), memory=1.0)
            settled = post_phase.readings(folder)
            early = post_phase.readings(folder, -40e-9)
        # 58 and 18 ns of settling at an 8 ns bank time constant leave 7e-4 and 0.1 of each step
        self.assertLess(abs(settled["superposition_phase_deg"]), 0.1)
        self.assertGreater(abs(early["superposition_phase_deg"]), 0.1)

    def test_readings_tool(self):
        tool = os.path.join(ROOT, "tools", "phase_readings.py")
        result = subprocess.run([sys.executable, tool, self.folder, "--shift-ns=0,-10"], capture_output=True,
                                text=True, timeout=120)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0].split(",")[:3], ["folder", "shift_ns", "superposition_phase_deg"])
        self.assertEqual([line.split(",")[1] for line in lines[1:]], ["0", "-10"])
        with tempfile.TemporaryDirectory() as empty:
            result = subprocess.run([sys.executable, tool, empty], capture_output=True, text=True, timeout=120)
        self.assertEqual(result.returncode, 1)
        self.assertIn("phase.params", result.stderr)

    def test_shift_out_of_the_segment(self):
        for shift in (-61e-9, 61e-9):
            with self.assertRaises(measure.MeasureError):
                post_phase.readings(self.folder, shift)

    def test_window_longer_than_the_segment(self):
        self.edit_params({"t_window": "1e-07"})
        self.assertRefused(["longer than the 8e-08 s segment"])


if __name__ == "__main__":
    unittest.main()
