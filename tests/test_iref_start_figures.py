import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "iref_start_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from iref_start_figures import COLUMNS, start_figures  # noqa: E402

VDD = 1.8
RELEASE = 1e-6
EDGE = 1e-9
TAU = 30e-9
CURRENT = 2.5e-6


def record(initial=0.0, final=CURRENT, tau=TAU, rising=True, end=3e-6):
    t = np.linspace(0, end, 30001)
    ramp = np.clip((t - RELEASE) / EDGE, 0, 1)
    enable = VDD * (ramp if rising else 1 - ramp)
    start = RELEASE + EDGE / 2
    elapsed = np.maximum(t - start, 0)
    current = final + (initial - final) * np.exp(-elapsed / tau)
    return t, enable, current


class StartFiguresTest(unittest.TestCase):
    def test_rise_from_zero(self):
        settle, final = start_figures(*record())
        self.assertAlmostEqual(settle, TAU * math.log(100), delta=0.5e-9)
        self.assertAlmostEqual(final, CURRENT, delta=1e-12)

    def test_fall_from_above(self):
        settle, final = start_figures(*record(initial=3 * CURRENT))
        self.assertAlmostEqual(settle, TAU * math.log(200), delta=0.5e-9)

    def test_slower_start_reads_longer(self):
        fast, _ = start_figures(*record(tau=TAU))
        slow, _ = start_figures(*record(tau=2 * TAU))
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.02)

    def test_unsettled_current_reads_as_the_whole_record(self):
        t, enable, current = record(tau=1e-6)
        with contextlib.redirect_stderr(io.StringIO()):
            settle, _ = start_figures(t, enable, current)
        self.assertAlmostEqual(settle, t[-1] - (RELEASE + EDGE / 2), delta=1e-12)

    def test_falling_enable_fails(self):
        with self.assertRaises(ValueError):
            start_figures(*record(rising=False))

    def test_reversed_current_fails(self):
        t, enable, current = record()
        with self.assertRaises(ValueError):
            start_figures(t, enable, -current)

    def test_dead_reference_fails(self):
        with self.assertRaises(ValueError):
            start_figures(*record(final=1e-9))


class MainTest(unittest.TestCase):
    def run_script(self, text):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "iref_start.txt"), "w") as stream:
                    stream.write(text)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)

    def table(self, columns):
        t, enable, current = record()
        values = {"time": t, "v(bias_en)": enable, "i(vmeter)": current}
        lines = [" ".join(columns)]
        lines += [" ".join(f"{values[name][k]:.10e}" for name in columns) for k in range(len(t))]
        return "\n".join(lines) + "\n"

    def test_prints_figures(self):
        run = self.run_script(self.table(COLUMNS))
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = dict(line.split(" = ") for line in run.stdout.splitlines())
        self.assertAlmostEqual(float(lines["settle_us"]), TAU * math.log(100) * 1e6, delta=1e-3)
        self.assertAlmostEqual(float(lines["iref_ua"]), CURRENT * 1e6, delta=1e-3)

    def test_missing_record_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_missing_column_fails(self):
        self.assertNotEqual(self.run_script(self.table(["time", "v(bias_en)"])).returncode, 0)

    def test_garbled_record_fails(self):
        with open(os.path.join(CASES, "garbled_cell.dat")) as stream:
            self.assertNotEqual(self.run_script(stream.read()).returncode, 0)


if __name__ == "__main__":
    unittest.main()
