"""Every post script must turn unreadable input into one line of error that names the file."""

import glob
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

# Parameter file, parameters that let the script reach its records, records, and the scale column
INPUTS = {
    "post_array_s11.py": ("array_s11.params", "", ["array_s11.dat"], "frequency"),
    "post_bias.py": ("bias.params", "", ["bias.dat"], "time"),
    "post_clock.py": ("clock.params", "vdd 1.8\nt_window 2e-08\nruns 1\nf_lo_0 8e+08\nwindow_0 5e-09\n",
                      ["clock_0.dat"], "time"),
    "post_compression.py": ("compression.params", "", ["compression.dat"], "time"),
    "post_element.py": ("element.params", "", ["element.dat"], "time"),
    "post_lo_align.py": ("lo_align.params", "", ["lo_align.dat"], "time"),
    "post_lo_align_search.py": ("lo_align_search.params",
                                "vdd 1.8\nt_bench 6.25e-10\nt_search 1.5e-08\nt_probe 8.125e-09\nt_restart 1.4e-08\n"
                                "probe_phase_as_0 0\nprobe_early_0 1\nprobe_phase_as_1 1\nprobe_early_1 0\nn_probes 2\n",
                                ["lo_align_probe_0"], "time"),
    "post_lo_sweep.py": ("lo_sweep.params", "", ["lo_sweep.dat"], "time"),
    "post_mixer_product.py": ("mixer_product.params", "", ["mixer_product.dat"], "time"),
    "post_noise.py": ("noise.params", "", ["noise.dat"], "frequency"),
    "post_phase.py": ("phase.params", "", ["phase.dat"], "time"),
    "post_power.py": ("power.params", "", ["power.dat"], "time"),
    "post_stability.py": ("stability.params", "", ["stability.dat"], "frequency"),
    "post_two_tone.py": ("two_tone.params", "", ["two_tone.dat"], "time"),
    "post_startup.py": ("startup.params", "t_release 1e-08\nt_settle_min 1e-07\nnodes in,out\n",
                        ["startup_low.dat", "startup_high.dat"], "time"),
    "post_wakeup.py": ("wakeup.params", "", ["wakeup.dat"], "time"),
}

SEED = 20
UNDECODABLE = b"1.5e-09 \xff\xfe0.25 0.5\n"


def random_bytes(size, offset):
    return np.random.default_rng(SEED + offset).integers(0, 256, size, dtype=np.uint8).tobytes()


def random_text(size, offset):
    """Printable ASCII with spaces and line ends, which decodes but means nothing."""
    alphabet = np.frombuffer(b"0123456789.eE+- \n\tabcxyz()_,=#*;", dtype=np.uint8)
    picks = np.random.default_rng(SEED + offset).integers(0, len(alphabet), size)
    return alphabet[picks].tobytes()


def record_text(scale, rows=6, undecodable_at=None):
    lines = [(" %s v(a) v(b)\n" % scale).encode()]
    for row in range(rows):
        lines.append(("%.6e %.6e %.6e\n" % (row * 1e-9, 0.1 * row, 0.2 * row)).encode())
    if undecodable_at is not None:
        lines.insert(undecodable_at, UNDECODABLE)
    return b"".join(lines)


class TestPostInputs(unittest.TestCase):
    def setUp(self):
        self._folder = tempfile.TemporaryDirectory()
        self.folder = self._folder.name

    def tearDown(self):
        self._folder.cleanup()

    def put(self, name, content):
        with open(os.path.join(self.folder, name), "wb") as handle:
            handle.write(content)

    def assertCleanFailure(self, script, name, words=""):
        command = [sys.executable, os.path.join(BENCHES, script), self.folder]
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, timeout=120)
        stderr = result.stderr.decode("utf-8", "replace")
        where = "%s on %s" % (script, name)
        self.assertNotEqual(result.returncode, 0, where)
        self.assertEqual(result.stdout, b"", where)
        self.assertNotIn("Traceback", stderr, where)
        lines = stderr.splitlines()
        self.assertEqual(len(lines), 1, "%s: %r" % (where, stderr))
        self.assertTrue(lines[0].startswith(script + ": "), "%s: %r" % (where, lines[0]))
        self.assertIn(os.path.join(self.folder, name), lines[0], where)
        self.assertIn(words, lines[0], where)

    def test_every_post_script_is_listed(self):
        scripts = sorted(os.path.basename(path) for path in glob.glob(os.path.join(BENCHES, "post_*.py")))
        self.assertEqual(scripts, sorted(INPUTS))

    def test_random_bytes_everywhere(self):
        for offset, (script, (params, _, records, _)) in enumerate(sorted(INPUTS.items())):
            for index, name in enumerate([params] + records):
                self.put(name, random_bytes(4096, 10 * offset + index))
            self.assertCleanFailure(script, params, "does not decode")

    def test_random_bytes_in_the_records(self):
        for offset, (script, (params, valid, records, _)) in enumerate(sorted(INPUTS.items())):
            self.put(params, (valid or "unused 1\n").encode())
            for index, name in enumerate(records):
                self.put(name, random_bytes(4096, 10 * offset + index))
            self.assertCleanFailure(script, records[0], "does not decode")

    def test_random_text_in_the_records(self):
        for offset, (script, (params, valid, records, scale)) in enumerate(sorted(INPUTS.items())):
            self.put(params, (valid or "unused 1\n").encode())
            for index, name in enumerate(records):
                header = (" %s v(a) v(b)\n" % scale).encode()
                self.put(name, header + random_text(4096, 10 * offset + index))
            self.assertCleanFailure(script, records[0])

    def test_undecodable_record_line(self):
        for script, (params, valid, records, scale) in sorted(INPUTS.items()):
            self.put(params, (valid or "unused 1\n").encode())
            for name in records:
                self.put(name, record_text(scale, undecodable_at=4))
            self.assertCleanFailure(script, records[0], "line 5")

    def test_undecodable_parameter_line(self):
        for script, (params, valid, records, scale) in sorted(INPUTS.items()):
            self.put(params, b"first 1\n" + UNDECODABLE.replace(b" 0.5", b""))
            for name in records:
                self.put(name, record_text(scale))
            self.assertCleanFailure(script, params, "line 2")


if __name__ == "__main__":
    unittest.main()
