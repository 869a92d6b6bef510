import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import op_table  # noqa: E402

PHI_T = 0.025865
LEAF = os.path.join(CASES, "op_leaf.spice")
SHOW_LOG = os.path.join(CASES, "op_show.log")
ACM_LOG = os.path.join(CASES, "op_acm_post.log")


def read(path):
    with open(path) as stream:
        return stream.read()


def devices():
    return op_table.parse_leaf(LEAF, "op_leaf", "core")


def acm_figures():
    names = [f"{kind}_{label}" for label in ("nfet_lvt", "pfet_lvt", "nfet") for kind in ("n", "isq")]
    return op_table.parse_figures(read(ACM_LOG), [name + "_na" if name.startswith("isq") else name for name in names])


class NetlistTest(unittest.TestCase):
    def test_leaf_devices(self):
        first, second, switch = devices()
        self.assertEqual((first.name, first.type, first.width, first.length, first.target),
                         ("XM1", "nfet_01v8_lvt", 20.0, 2.0, 2.5))
        self.assertEqual((second.name, second.type, second.width, second.length, second.target),
                         ("XM2", "pfet_01v8_lvt", 8.0, 1.0, 12.0))
        self.assertEqual((switch.name, switch.type, switch.target), ("XMF", "nfet_01v8", None))

    def test_path(self):
        self.assertEqual(devices()[0].path, "m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt")

    def test_comment_must_sit_directly_above(self):
        with self.assertRaisesRegex(ValueError, "XM1 has no"):
            op_table.parse_leaf(os.path.join(CASES, "op_leaf_bare.spice"), "op_leaf_bare", "core")

    def test_unknown_cell(self):
        with self.assertRaisesRegex(ValueError, "no subcircuit"):
            op_table.parse_leaf(LEAF, "nokit", "core")

    def test_missing_netlist(self):
        with self.assertRaises(OSError):
            op_table.parse_leaf(os.path.join(CASES, "op_missing.spice"), "op_missing", "core")

    def test_project_leaves(self):
        found = op_table.read_devices()
        self.assertEqual({item.block for item in found}, set(op_table.BLOCKS))
        self.assertIn(("ota", "XM6", "pfet_01v8_lvt"), [(item.block, item.name, item.type) for item in found])


class ShowTest(unittest.TestCase):
    def points(self, text):
        return op_table.operating_points(devices(), op_table.parse_show(text))

    def test_known_log(self):
        points = self.points(read(SHOW_LOG))
        self.assertEqual(points["core", "XM1"]["gm"], 1.2e-4)
        self.assertEqual(points["core", "XM2"]["vds"], 0.12)
        self.assertEqual(points["core", "XMF"]["id"], 1e-5)
        self.assertEqual(op_table.parse_figures(read(SHOW_LOG), ["idd_ua"])["idd_ua"], 64.0)

    def test_repeated_cut_names_of_other_devices(self):
        self.assertEqual(len(op_table.parse_show(read(SHOW_LOG))), 6)

    def test_name_cut_too_short(self):
        text = read(SHOW_LOG).replace("m.xdut.xcore.xm1.msky", "m.xdut.xcore.xm").replace("m.xdut.xcore.xmf.msky", "m.xdut.xcore.xmf.msk")
        with self.assertRaisesRegex(ValueError, "too short"):
            self.points(text)

    def test_missing_device(self):
        text = read(SHOW_LOG).replace("m.xdut.xcore.xm2.msky", "m.xdut.xcore.xm3.msky")
        with self.assertRaisesRegex(ValueError, "XM2 matches 0"):
            self.points(text)

    def test_device_shown_twice(self):
        text = read(SHOW_LOG).replace("m.xdut.xcore.xi.xp.ms m.xdut.xcore.xi.xp.ms", "m.xdut.xcore.xi.xp.ms m.xdut.xcore.xm2.msky")
        with self.assertRaisesRegex(ValueError, "XM2 matches 2"):
            self.points(text)

    def test_missing_quantity(self):
        lines = [line for line in read(SHOW_LOG).splitlines() if not line.lstrip().startswith("vdsat")]
        with self.assertRaisesRegex(ValueError, "has no vdsat"):
            self.points("\n".join(lines))

    def test_short_row(self):
        text = read(SHOW_LOG).replace("0.5\n", "\n", 1)
        with self.assertRaisesRegex(ValueError, "2 values of vgs for 3"):
            op_table.parse_show(text)

    def test_garbled_value(self):
        text = read(SHOW_LOG).replace("1.20000e-04", "1.2e-0x")
        with self.assertRaisesRegex(ValueError, "not a number"):
            op_table.parse_show(text)

    def test_not_finite(self):
        with self.assertRaisesRegex(ValueError, "not finite"):
            op_table.parse_show(read(SHOW_LOG).replace("1.20000e-04", "nan"))

    def test_empty_log(self):
        with self.assertRaisesRegex(ValueError, "no device table"):
            op_table.parse_show("out_v = 0.9\n")

    def test_acm_parameters(self):
        parameters = op_table.acm_parameters(acm_figures())
        self.assertEqual(parameters["nfet_lvt"], (1.2803, 150.1e-9))
        self.assertAlmostEqual(parameters["pfet_lvt"][1], 5.39e-9, delta=1e-13)
        self.assertNotIn("pfet", parameters)

    def test_conditions(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.log"), "w") as stream:
                stream.write(read(SHOW_LOG))
            with open(os.path.join(folder, "run.sp"), "w") as stream:
                stream.write("* run\n.temp -40\n.param vdd=1.62\n")
            conditions, figures, _ = op_table.read_run(folder)
            self.assertEqual(conditions, {"temp": -40.0, "vdd": 1.62})
            self.assertEqual(figures["out_v"], 0.975)
            with open(os.path.join(folder, "run.sp"), "w") as stream:
                stream.write("* run\n.param vdd=1.62\n")
            with self.assertRaisesRegex(ValueError, "temp"):
                op_table.read_run(folder)


def acm_gm_over_id(level, n, phi_t):
    return float(op_table.acm_fit.acm_gm_over_id(level, n, phi_t))


class AcmTest(unittest.TestCase):
    def test_threshold_level(self):
        for n in (1.28, 1.45):
            self.assertAlmostEqual(acm_gm_over_id(3.0, n, PHI_T) * 3 * n * PHI_T / 2, 1, places=12)

    def test_weak_and_strong_limits(self):
        self.assertAlmostEqual(acm_gm_over_id(1e-6, 1.3, PHI_T) * 1.3 * PHI_T, 1, places=5)
        self.assertAlmostEqual(acm_gm_over_id(99.0, 1.3, PHI_T) * 1.3 * PHI_T, 18 / 99, places=12)

    def test_inverse(self):
        for level, n in ((0.1, 1.28), (3.0, 1.45), (12.0, 1.40), (99.0, 1.3)):
            gm_over_id = acm_gm_over_id(level, n, PHI_T)
            self.assertAlmostEqual(op_table.inversion_from_gm_over_id(gm_over_id, n, PHI_T) / level, 1, places=9)
        self.assertAlmostEqual(op_table.inversion_from_gm_over_id(2 / (3 * 1.3 * PHI_T), 1.3, PHI_T), 3.0, places=9)

    def test_inverse_out_of_range(self):
        self.assertIsNone(op_table.inversion_from_gm_over_id(1.01 / (1.3 * PHI_T), 1.3, PHI_T))
        with self.assertRaises(ValueError):
            op_table.inversion_from_gm_over_id(-5.0, 1.3, PHI_T)


class SaturationTest(unittest.TestCase):
    def test_both_orders(self):
        self.assertFalse(op_table.in_triode(0.30, 0.10))
        self.assertTrue(op_table.in_triode(0.10, 0.30))

    def test_margin(self):
        self.assertTrue(op_table.in_triode(0.14, 0.10))
        self.assertFalse(op_table.in_triode(0.16, 0.10))

    def test_polarity(self):
        self.assertTrue(op_table.in_triode(-0.10, -0.30))
        self.assertFalse(op_table.in_triode(-0.30, 0.10))


class RowTest(unittest.TestCase):
    def setUp(self):
        self.devices = devices()
        self.points = op_table.operating_points(self.devices, op_table.parse_show(read(SHOW_LOG)))
        self.parameters = op_table.acm_parameters(acm_figures())
        self.rows = [op_table.row(item, self.points[item.block, item.name], self.parameters, PHI_T)
                     for item in self.devices]

    def test_pair(self):
        cells = dict(zip(op_table.HEADER, self.rows[0]))
        n = 1.2803
        predicted = 2 * (math.sqrt(3.5) - 1) / (n * PHI_T * 2.5)
        self.assertEqual(cells["gm/ID (1/V)"], "24")
        self.assertEqual(cells["ACM gm/ID (1/V)"], format(predicted, ".3g"))
        self.assertEqual(cells["gap (%)"], format(round(100 * (24.0 / predicted - 1)), "+d"))
        self.assertEqual(cells["implied if"], format((2 / (24.0 * n * PHI_T) - 1) ** 2 - 1, ".3g"))
        self.assertEqual(cells["if by ID"], format(5e-6 / (150.1e-9 * 10), ".3g"))
        self.assertEqual(cells["ID (uA)"], "5")
        self.assertEqual(cells["flag"], "")

    def test_flags(self):
        self.assertEqual([cells[-1] for cells in self.rows], ["", "triode", ""])
        switch = dict(zip(op_table.HEADER, self.rows[2]))
        self.assertEqual((switch["target if"], switch["ACM gm/ID (1/V)"], switch["implied if"]), ("switch", "--", "--"))

    def test_page(self):
        runs = {"tt": ({"temp": 27.0, "vdd": 1.8}, {"out_v": 0.975, "idd_ua": 64.0}, read(SHOW_LOG))}
        page = op_table.page_text(self.devices, runs, acm_figures(), ["signoff sim"])
        lines = page.splitlines()
        self.assertIn("generated by scripts/op_table.py", lines[0])
        self.assertIn("do not edit by hand", lines[1])
        row = next(line for line in lines if line.startswith("core  XM2"))
        self.assertTrue(row.endswith("triode"))
        self.assertIn("switch", next(line for line in lines if line.startswith("core  XMF")))


if __name__ == "__main__":
    unittest.main()
