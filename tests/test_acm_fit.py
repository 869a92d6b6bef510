import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import acm_fit  # noqa: E402

PHI_T = acm_fit.thermal_voltage(27.0)
VGS = np.arange(-0.4, 1.8 + 1e-9, 1e-3)

# n, ISQ (A), VT0 (V): two unlike devices, so a swapped or shared figure shows
DEVICE_A = (1.28, 150e-9, 0.50)
DEVICE_B = (1.45, 40e-9, 0.70)


def acm_current(vgs, n, isq, vt0, squares=acm_fit.SQUARES):
    return isq * squares * acm_fit.inversion_level(vgs, n, vt0, PHI_T)


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" " + " ".join(names) + "\n")
        for row in zip(*columns.values()):
            stream.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


class InversionLevelTest(unittest.TestCase):
    def test_uicm_identity(self):
        n, _, vt0 = DEVICE_A
        level = acm_fit.inversion_level(VGS, n, vt0, PHI_T)
        q = level / (np.sqrt(1 + level) + 1)
        np.testing.assert_allclose(PHI_T * (q - 1 + np.log(q)), (VGS - vt0) / n, atol=1e-9)

    def test_threshold_is_if_three(self):
        self.assertAlmostEqual(float(acm_fit.inversion_level(0.5, 1.3, 0.5, PHI_T)), 3.0, places=9)

    def test_weak_inversion_slope(self):
        level = acm_fit.inversion_level(np.array([0.0, 0.1]), 1.3, 0.5, PHI_T)
        self.assertAlmostEqual(np.log(level[1] / level[0]), 0.1 / (1.3 * PHI_T), delta=0.01)


class FitTest(unittest.TestCase):
    def check(self, device):
        n, isq, vt0 = device
        result = acm_fit.fit(VGS, acm_current(VGS, *device), acm_fit.SQUARES, PHI_T)
        self.assertAlmostEqual(result["n"] / n, 1, delta=0.01)
        self.assertAlmostEqual(result["isq"] / isq, 1, delta=0.02)
        self.assertAlmostEqual(result["vt0"], vt0, delta=2e-3)
        self.assertLess(result["misfit"], 0.01)

    def test_device_a(self):
        self.check(DEVICE_A)

    def test_device_b(self):
        self.check(DEVICE_B)

    def test_misfit_seen(self):
        # a current that is 30% high above threshold does not follow the ACM curve
        n, isq, vt0 = DEVICE_A
        current = acm_current(VGS, n, isq, vt0) * (1 + 0.3 / (1 + np.exp(-(VGS - vt0) / 0.02)))
        self.assertGreater(acm_fit.fit(VGS, current, acm_fit.SQUARES, PHI_T)["misfit"], 0.03)

    def test_sweep_without_weak_inversion(self):
        start = VGS >= 0.45
        with self.assertRaises(ValueError):
            acm_fit.fit(VGS[start], acm_current(VGS[start], *DEVICE_A), acm_fit.SQUARES, PHI_T)

    def test_bad_input(self):
        current = acm_current(VGS, *DEVICE_A)
        with self.assertRaises(ValueError):
            acm_fit.fit(VGS[::-1], current[::-1], acm_fit.SQUARES, PHI_T)
        with self.assertRaises(ValueError):
            acm_fit.fit(VGS, np.where(VGS > 1, np.nan, current), acm_fit.SQUARES, PHI_T)
        with self.assertRaises(ValueError):
            acm_fit.fit(VGS, np.zeros_like(VGS), acm_fit.SQUARES, PHI_T)


class PostScriptTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_script(self):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder, SIGNOFF_TEMP="27")
        return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "acm_fit.py")],
                              cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)

    def test_figures(self):
        write_table(os.path.join(self.folder, "acm.dat"), {
            "v-sweep": VGS / 1.8,
            "vgs": VGS,
            "id_nfet_lvt": acm_current(VGS, *DEVICE_A),
            "id_pfet_lvt": acm_current(VGS, *DEVICE_B),
            "id_nfet": acm_current(VGS, *DEVICE_A[:2], 0.62),
        })
        run = self.run_script()
        self.assertEqual(run.returncode, 0, run.stderr)
        figures = {}
        for line in run.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        self.assertAlmostEqual(figures["n_nfet_lvt"], 1.28, delta=0.01)
        self.assertAlmostEqual(figures["n_pfet_lvt"], 1.45, delta=0.015)
        self.assertAlmostEqual(figures["isq_nfet_lvt_na"], 150, delta=3)
        self.assertAlmostEqual(figures["isq_pfet_lvt_na"], 40, delta=0.8)
        self.assertAlmostEqual(figures["vt0_nfet_lvt_v"], 0.50, delta=2e-3)
        self.assertAlmostEqual(figures["vt0_pfet_lvt_v"], -0.70, delta=2e-3)
        self.assertAlmostEqual(figures["vt0_nfet_v"], 0.62, delta=2e-3)

    def test_garbled_table(self):
        shutil.copy(os.path.join(CASES, "garbled_cell.dat"), os.path.join(self.folder, "acm.dat"))
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_missing_column(self):
        write_table(os.path.join(self.folder, "acm.dat"), {
            "vgs": VGS, "id_nfet_lvt": acm_current(VGS, *DEVICE_A)})
        self.assertNotEqual(self.run_script().returncode, 0)

    def test_missing_table(self):
        self.assertNotEqual(self.run_script().returncode, 0)


if __name__ == "__main__":
    unittest.main()
