"""Phase bench at both ends of the band: window shifts and lengths, the record's bar and its failed runs."""

import csv
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import phase_band  # noqa: E402
import measure  # noqa: E402
import post_phase  # noqa: E402
from test_phase import BUILT, CODES, F_LO, F_MATCH, SyntheticRecord, code_sum, group_terms  # noqa: E402

WINDOW_PERIODS = 8
SEGMENT_PERIODS = 48
STEP_DB = 0.1


def quiet_terms():
    terms = group_terms()
    for name in ("second", "third"):
        terms[name] = np.zeros_like(terms[name])
    return terms


def direct_step(record, terms, until):
    """Raises the direct code's tone by STEP_DB from the start of its segment up to until."""
    t = record.scale
    inside = (t > BUILT.segment_start(13)) & (t < until)
    tone = 0.02 * np.exp(0.4j) / 2 * code_sum(terms, "tone", CODES[13])
    w = 2 * np.pi * (F_LO - BUILT.f_phase)
    record.v = record.v + inside * (10 ** (STEP_DB / 20) - 1) * tone * np.exp(1j * w * t)


def write_run(folder, record, f_lo=F_LO, garble=None):
    """A phase run folder as the deck writes it, from a synthetic record."""
    os.makedirs(folder, exist_ok=True)
    v = record.baseband()
    zero = np.zeros_like(record.scale)
    columns = [record.scale, v.real, v.imag, zero, zero, record.column("rf_in"), record.column("emf"),
               record.column("i_port")]
    with open(os.path.join(folder, "phase.dat"), "w") as handle:
        handle.write("time bb_ip bb_qp bb_in bb_qn rf_in emf i_port\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")
        if garble:
            handle.write(garble)
    lines = ["f_lo %.12g" % f_lo, "f_phase = %.12g" % BUILT.f_phase, "f_match %.12g" % F_MATCH,
             "t_window %.12g" % BUILT.window, "t_segment %.12g" % BUILT.period]
    lines += ["window_%d = %.12g" % (s, BUILT.window_start(s)) for s in range(len(CODES))]
    lines += ["code_%d %d" % (s, code) for s, code in enumerate(CODES)]
    with open(os.path.join(folder, "phase.params"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read(folder, shifts=(0,)):
    return phase_band.read_run(folder, 600, "tt", SEGMENT_PERIODS, WINDOW_PERIODS, shifts)


class Fixture(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = os.path.join(self.scratch.name, "tt_flo_600")

    def tearDown(self):
        self.scratch.cleanup()

    def write_stepped_run(self, until):
        terms = quiet_terms()
        record = SyntheticRecord(BUILT, terms)
        direct_step(record, terms, until)
        write_run(self.folder, record)


class KnownAnswer(Fixture):
    def test_direct_code_error_is_read_and_judged(self):
        error = 10 ** (0.03 / 20) * np.exp(-0.15j * np.pi / 180)
        write_run(self.folder, SyntheticRecord(BUILT, quiet_terms(), direct_error=error))
        row, = read(self.folder)
        self.assertAlmostEqual(row["superposition_phase_deg"], -0.15, delta=0.02)
        self.assertAlmostEqual(row["superposition_gain_db"], 0.03, delta=0.003)
        self.assertLess(row["residue_deg"], 0.05)
        self.assertEqual(row["status"], "meets")

    def test_a_direct_code_beyond_the_bar_misses(self):
        error = 10 ** (-0.05 / 20) * np.exp(0.25j * np.pi / 180)
        write_run(self.folder, SyntheticRecord(BUILT, quiet_terms(), direct_error=error))
        row, = read(self.folder)
        self.assertRegex(row["status"], r"phase 0\.2[45]\d deg")
        self.assertRegex(row["status"], r"gain -0\.0(49|50)\d dB")
        self.assertTrue(row["status"].startswith("misses"))


class Bar(unittest.TestCase):
    def test_each_part_misses_alone_at_either_sign(self):
        for phase, gain, missed in ((0.21, 0.0, "phase"), (-0.21, 0.0, "phase"), (0.1, 0.036, "gain"),
                                    (0.1, -0.036, "gain"), (0.19, 0.034, None), (-0.19, -0.034, None)):
            found = phase_band.misses({"superposition_phase_deg": phase, "superposition_gain_db": gain})
            with self.subTest(phase=phase, gain=gain):
                if missed:
                    self.assertEqual(len(found), 1)
                    self.assertIn(missed, found[0])
                else:
                    self.assertEqual(found, [])

    def test_not_a_number_misses(self):
        found = phase_band.misses({"superposition_phase_deg": float("nan"), "superposition_gain_db": 0.0})
        self.assertEqual(len(found), 1)


class WindowShift(Fixture):
    def test_a_step_before_the_window_is_seen_only_by_the_shifted_window(self):
        self.write_stepped_run(BUILT.window_start(13) - 15e-9)
        rows = read(self.folder, shifts=(0, -10, -30))
        self.assertEqual([row["shift_ns"] for row in rows], [0, -10, -30])
        self.assertLess(abs(rows[0]["superposition_gain_db"]), 0.003)
        self.assertLess(abs(rows[1]["superposition_gain_db"]), 0.003)
        self.assertAlmostEqual(rows[2]["superposition_gain_db"], STEP_DB, delta=0.005)
        self.assertEqual(rows[0]["status"], "meets")
        self.assertTrue(rows[2]["status"].startswith("misses: gain"))

    def test_a_shift_out_of_the_segment_fails_that_row(self):
        write_run(self.folder, SyntheticRecord(BUILT, quiet_terms()))
        rows = read(self.folder, shifts=(0, -70))
        self.assertEqual(rows[0]["status"], "meets")
        self.assertTrue(rows[1]["status"].startswith("failed"))


class WindowLength(Fixture):
    def test_a_longer_window_ends_where_the_bench_window_ends(self):
        self.write_stepped_run(BUILT.window_start(13) - 5e-9)
        own = post_phase.readings(self.folder)
        same = post_phase.readings(self.folder, periods=WINDOW_PERIODS)
        shorter = post_phase.readings(self.folder, periods=4)
        longer = post_phase.readings(self.folder, periods=16)
        for name, value in own.items():
            self.assertAlmostEqual(same[name], value, places=9)
        self.assertLess(abs(own["superposition_gain_db"]), 0.003)
        self.assertLess(abs(shorter["superposition_gain_db"]), 0.003)
        self.assertGreater(longer["superposition_gain_db"], 0.02)
        self.assertLess(longer["superposition_gain_db"], STEP_DB)

    def test_a_window_of_part_of_an_lo_period_fails(self):
        write_run(self.folder, SyntheticRecord(BUILT, quiet_terms()))
        with self.assertRaises(measure.MeasureError):
            post_phase.readings(self.folder, periods=7.5)


class FailedRuns(Fixture):
    def test_missing_run_folder(self):
        with self.assertRaises(measure.MeasureError):
            phase_band.run_folder(self.scratch.name, "tt")

    def test_run_without_its_record(self):
        os.makedirs(self.folder)
        row, = read(self.folder)
        self.assertTrue(row["status"].startswith("failed"))

    def test_run_at_another_lo(self):
        write_run(self.folder, SyntheticRecord(BUILT, quiet_terms()), f_lo=400e6)
        row, = read(self.folder)
        self.assertTrue(row["status"].startswith("failed"))
        self.assertIn("f_lo", row["status"])

    def test_garbled_record_fails_every_shift(self):
        write_run(self.folder, SyntheticRecord(BUILT, quiet_terms()), garble="1.2e-06 0.1 oops\n")
        rows = read(self.folder, shifts=(0, -10))
        self.assertEqual(len(rows), 2)
        for row in rows:
            self.assertTrue(row["status"].startswith("failed"))

    def test_record_keeps_failed_runs_as_rows(self):
        path = os.path.join(self.scratch.name, "phase_band.csv")
        rows = [{"f_lo_mhz": 800, "corner": "tt", "shift_ns": 0, "segment_periods": 64, "window_periods": 10,
                 "superposition_phase_deg": 0.027, "superposition_gain_db": 0.006, "rms_error_deg": 0.196,
                 "residue_deg": 0.01, "s11_worst_db": -15.0, "status": "meets"},
                {"f_lo_mhz": 400, "corner": "ff_hot", "segment_periods": 32, "window_periods": 5,
                 "status": "failed: no run folder, none found"}]
        phase_band.write_record(path, rows, ["signoff sim exited with status 1 at LO 400 MHz"], "make phase-band x")
        with open(path) as handle:
            lines = handle.read().splitlines()
        self.assertTrue(lines[0].startswith("# Generated by make phase-band"))
        self.assertTrue(lines[1].startswith("# failed: signoff sim"))
        table = list(csv.DictReader(lines[2:]))
        self.assertEqual(table[0]["rms_error_deg"], "0.1960")
        self.assertEqual(table[1]["status"], "failed: no run folder, none found")
        self.assertEqual(table[1]["superposition_phase_deg"], "")


if __name__ == "__main__":
    unittest.main()
