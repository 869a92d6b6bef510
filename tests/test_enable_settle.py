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
SCRIPT = os.path.join(ROOT, "scripts", "enable_settle.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from enable_settle import COLUMNS, settle_figures  # noqa: E402

VDD = 1.8
RELEASE = 1e-6
EDGE = 1e-9
TAU = 30e-9
CURRENT = 2.5e-6
WINDOW = 0.5e-6


def record(initial=0.0, final=CURRENT, tau=TAU, rising=True, end=3e-6, release=RELEASE):
    t = np.linspace(0, end, 30001)
    ramp = np.clip((t - release) / EDGE, 0, 1)
    enable = VDD * (ramp if rising else 1 - ramp)
    elapsed = np.maximum(t - (release + EDGE / 2), 0)
    current = final + (initial - final) * np.exp(-elapsed / tau)
    return t, enable, current


class SettleTest(unittest.TestCase):
    def test_rise_from_zero(self):
        settle, final = settle_figures(*record(), WINDOW)
        self.assertAlmostEqual(settle, TAU * math.log(100), delta=0.5e-9)
        self.assertAlmostEqual(final, CURRENT, delta=1e-12)

    def test_fall_from_above(self):
        settle, _ = settle_figures(*record(initial=3 * CURRENT), WINDOW)
        self.assertAlmostEqual(settle, TAU * math.log(200), delta=0.5e-9)

    def test_short_record_of_a_fast_line(self):
        t, enable, current = record(tau=5e-9, end=600e-9, release=20e-9)
        settle, _ = settle_figures(t, enable, current, 100e-9)
        self.assertAlmostEqual(settle, 5e-9 * math.log(100), delta=0.2e-9)

    def test_slower_start_reads_longer(self):
        fast, _ = settle_figures(*record(tau=TAU), WINDOW)
        slow, _ = settle_figures(*record(tau=2 * TAU), WINDOW)
        self.assertAlmostEqual(slow / fast, 2.0, delta=0.02)

    def test_unsettled_current_reads_as_the_whole_record(self):
        t, enable, current = record(tau=1e-6)
        with contextlib.redirect_stderr(io.StringIO()):
            settle, _ = settle_figures(t, enable, current, WINDOW)
        self.assertAlmostEqual(settle, t[-1] - (RELEASE + EDGE / 2), delta=1e-12)

    def test_falling_enable_fails(self):
        with self.assertRaises(ValueError):
            settle_figures(*record(rising=False), WINDOW)

    def test_late_enable_fails(self):
        with self.assertRaisesRegex(ValueError, "too late"):
            settle_figures(*record(release=2.5e-6), WINDOW)

    def test_reversed_current_fails(self):
        t, enable, current = record()
        with self.assertRaises(ValueError):
            settle_figures(t, enable, -current, WINDOW)

    def test_dead_current_fails(self):
        with self.assertRaises(ValueError):
            settle_figures(*record(final=1e-9), WINDOW)


class MainTest(unittest.TestCase):
    def run_script(self, text, unit="us"):
        with tempfile.TemporaryDirectory() as folder:
            if text is not None:
                with open(os.path.join(folder, "start.txt"), "w") as stream:
                    stream.write(text)
            environment = dict(os.environ, SIGNOFF_DIR=folder)
            command = [sys.executable, SCRIPT, "start.txt", "--window", str(WINDOW), "--unit", unit, "--current", "iref"]
            return subprocess.run(command, env=environment, capture_output=True, text=True, timeout=60)

    def table(self, columns):
        t, enable, current = record()
        values = {"time": t, "v(bias_en)": enable, "i(vmeter)": current}
        lines = [" ".join(columns)]
        lines += [" ".join(f"{values[name][k]:.10e}" for name in columns) for k in range(len(t))]
        return "\n".join(lines) + "\n"

    def figures(self, unit):
        run = self.run_script(self.table(COLUMNS), unit)
        self.assertEqual(run.returncode, 0, run.stderr)
        return dict(line.split(" = ") for line in run.stdout.splitlines())

    def test_prints_figures_in_either_unit(self):
        micro = self.figures("us")
        self.assertAlmostEqual(float(micro["settle_us"]), TAU * math.log(100) * 1e6, delta=1e-3)
        self.assertAlmostEqual(float(micro["iref_ua"]), CURRENT * 1e6, delta=1e-3)
        self.assertAlmostEqual(float(self.figures("ns")["settle_ns"]), TAU * math.log(100) * 1e9, delta=0.5)

    def test_missing_record_fails(self):
        self.assertNotEqual(self.run_script(None).returncode, 0)

    def test_missing_column_fails(self):
        run = self.run_script(self.table(["time", "v(bias_en)"]))
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("settle", run.stdout)

    def test_garbled_and_empty_records_fail(self):
        for name in ["garbled_cell.dat", "empty.dat"]:
            with self.subTest(name=name), open(os.path.join(CASES, name)) as stream:
                run = self.run_script(stream.read())
                self.assertNotEqual(run.returncode, 0)
                self.assertNotIn("settle", run.stdout)


if __name__ == "__main__":
    unittest.main()
