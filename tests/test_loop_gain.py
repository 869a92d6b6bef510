import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

from measure import parse_figures  # noqa: E402

CASE = os.path.join(HERE, "cases", "loop_known.sp")
PROBE = os.path.join(HERE, "..", "benches", "loop_gain.inc")

# the case's amplifier, its 10 kohm output and the 1 pF load on INN
GAIN, POLE_1, POLE_2, R_OUT, C_IN = 1000.0, 10e3, 30e6, 10e3, 1e-12


def loop_gain(f):
    s = 2j * np.pi * f
    amplifier = GAIN / ((1 + s / (2 * np.pi * POLE_1)) * (1 + s / (2 * np.pi * POLE_2)))
    return amplifier / (1 + s * R_OUT * C_IN), amplifier + s * R_OUT * C_IN


def crossover(response):
    f = np.logspace(5, 9, 400001)
    magnitude = np.abs(response(f))
    k = np.nonzero(magnitude < 1)[0][0]
    return f[k], 180 + np.degrees(np.angle(response(f[k])))


def run(deck_lines):
    folder = tempfile.mkdtemp()
    try:
        deck = os.path.join(folder, "loop.sp")
        with open(deck, "w") as out:
            out.write("".join(deck_lines) + f".include {os.path.abspath(PROBE)}\n.end\n")
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=60)
        return result.stdout + result.stderr
    finally:
        shutil.rmtree(folder)


class LoopGainTest(unittest.TestCase):
    def setUp(self):
        with open(CASE) as case:
            self.lines = case.readlines()

    def test_known_loop(self):
        ugb, margin = crossover(lambda f: loop_gain(f)[0])
        figures = parse_figures(run(self.lines), ["ugb_mhz", "pm_deg"], "loop run")
        self.assertAlmostEqual(figures["ugb_mhz"], ugb / 1e6, delta=0.01 * ugb / 1e6)
        self.assertAlmostEqual(figures["pm_deg"], margin, delta=0.5)

    def test_voltage_probe_alone_would_read_high(self):
        # the case is only a test of the correction if the probe alone misses by far more than the tolerance
        _, true_margin = crossover(lambda f: loop_gain(f)[0])
        _, probe_margin = crossover(lambda f: loop_gain(f)[1])
        self.assertGreater(probe_margin - true_margin, 5)

    def test_missing_current_probe_fails(self):
        lines = [line for line in self.lines if not line.startswith("IPROBE")]
        with self.assertRaises(ValueError):
            parse_figures(run(lines), ["ugb_mhz", "pm_deg"], "loop run")


if __name__ == "__main__":
    unittest.main()
