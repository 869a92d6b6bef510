import math
import os
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from bias_settle import bias_figures  # noqa: E402

RELEASE = 20.5e-9
TAU = 5e-9
FINAL = 2.5e-6


def record(current_sign=1.0, enable_rises=True, final=FINAL):
    t = np.linspace(0, 600e-9, 6001)
    ramp = np.clip((t - 20e-9) / 1e-9, 0, 1) * 1.8
    enable = ramp if enable_rises else 1.8 - ramp
    elapsed = np.maximum(t - RELEASE, 0)
    current = current_sign * final * (1 - np.exp(-elapsed / TAU))
    return {"time": t, "v(bias_en)": enable, "i(vmeter)": current}


class BiasFiguresTest(unittest.TestCase):
    def test_first_order_settling(self):
        figures = bias_figures(record())
        self.assertAlmostEqual(figures["settle_ns"], TAU * math.log(100) * 1e9, delta=0.05)
        self.assertAlmostEqual(figures["master_ua"], 2.5, delta=1e-3)

    def test_slower_line_reads_longer(self):
        table = record()
        t = table["time"]
        table["i(vmeter)"] = FINAL * (1 - np.exp(-np.maximum(t - RELEASE, 0) / (2 * TAU)))
        self.assertAlmostEqual(bias_figures(table)["settle_ns"], 2 * TAU * math.log(100) * 1e9, delta=0.1)

    def test_falling_enable_fails(self):
        with self.assertRaises(ValueError):
            bias_figures(record(enable_rises=False))

    def test_reversed_meter_fails(self):
        with self.assertRaises(ValueError):
            bias_figures(record(current_sign=-1.0))

    def test_line_that_stays_down_fails(self):
        with self.assertRaises(ValueError):
            bias_figures(record(final=1e-9))

    def test_missing_column_fails(self):
        table = record()
        del table["i(vmeter)"]
        with self.assertRaises(ValueError):
            bias_figures(table)

    def test_missing_and_garbled_records_exit_non_zero(self):
        script = os.path.join(ROOT, "scripts", "bias_settle.py")
        environment = dict(os.environ, SIGNOFF_DIR=os.path.join(ROOT, "tests", "cases"))
        for name in ["no_such_file.txt", "garbled_cell.dat", "empty.dat"]:
            with self.subTest(name=name):
                run = subprocess.run([sys.executable, script, name], env=environment,
                                     capture_output=True, text=True, timeout=60)
                self.assertNotEqual(run.returncode, 0)
                self.assertNotIn("settle_ns", run.stdout)


if __name__ == "__main__":
    unittest.main()
