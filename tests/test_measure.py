import math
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

from measure import (average, crossing_time, crossing_times, drop_repeated_times, edge_time,  # noqa: E402
                     excursion, loop_margins, read_table, segment, settle_time, value_at, worst)


class ReadTableTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # a missing ngspice raises here, so the whole class fails rather than skips
        cls.folder = tempfile.mkdtemp()
        deck = os.path.join(CASES, "divider.sp")
        run = subprocess.run(["ngspice", "-b", deck], cwd=cls.folder,
                             capture_output=True, text=True, timeout=60)
        if run.returncode != 0:
            raise RuntimeError(f"ngspice failed: {run.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_dc_sweep(self):
        table = read_table(os.path.join(self.folder, "divider_dc.dat"))
        self.assertEqual(set(table), {"v-sweep", "v(out)", "i(vin)"})
        sweep = np.array([0, 0.25, 0.5, 0.75, 1.0])
        np.testing.assert_allclose(table["v-sweep"], sweep, atol=1e-12)
        np.testing.assert_allclose(table["v(out)"], sweep / 4, atol=1e-9)
        np.testing.assert_allclose(table["i(vin)"], -sweep / 4e3, atol=1e-12)

    def test_ac_sweep_is_complex(self):
        table = read_table(os.path.join(self.folder, "divider_ac.dat"))
        frequency = table["frequency"]
        np.testing.assert_allclose(frequency, [1e3, 1e4, 1e5, 1e6], rtol=1e-9)
        expected = 0.25 / (1 + 2j * np.pi * frequency * 1e-9 * 750)
        np.testing.assert_allclose(table["v(out)"], expected, rtol=1e-6)

    def test_missing_file(self):
        with self.assertRaises((FileNotFoundError, ValueError)):
            read_table(os.path.join(CASES, "no_such_file.dat"))

    def test_bad_files(self):
        for name in ["empty.dat", "header_only.dat", "short_row.dat", "garbled_cell.dat",
                     "nan_cell.dat", "repeated_name.dat"]:
            with self.subTest(name=name), self.assertRaises(ValueError):
                read_table(os.path.join(CASES, name))


def first_order(t, start, tau, initial, final):
    elapsed = np.maximum(t - start, 0)
    return final + (initial - final) * np.exp(-elapsed / tau)


class SettleTimeTest(unittest.TestCase):
    def setUp(self):
        self.t = np.linspace(0, 2e-6, 20001)

    def test_rising_step(self):
        v = first_order(self.t, 100e-9, 100e-9, 0.0, 1.0)
        settle = settle_time(self.t, v, 100e-9, 1e-3, final=1.0)
        self.assertAlmostEqual(settle, 100e-9 * math.log(1000), delta=1e-9)

    def test_falling_step_with_default_final(self):
        v = first_order(self.t, 100e-9, 100e-9, 1.2, 0.2)
        settle = settle_time(self.t, v, 100e-9, 1e-3)
        self.assertAlmostEqual(settle, 100e-9 * math.log(1000), delta=1e-9)

    def test_time_counts_from_start(self):
        v = first_order(self.t, 100e-9, 100e-9, 0.0, 1.0)
        settle = settle_time(self.t, v, 50e-9, 1e-3, final=1.0)
        self.assertAlmostEqual(settle, 50e-9 + 100e-9 * math.log(1000), delta=1e-9)

    def test_last_excursion_counts(self):
        t = [0, 1, 2, 3, 4, 10]
        v = [0, 1.5, 0.9, 1.0, 1.0, 1.0]
        self.assertAlmostEqual(settle_time(t, v, 0, 0.05), 2.5, places=9)

    def test_settled_from_start(self):
        self.assertEqual(settle_time([0, 1, 2], [1.0, 1.0005, 1.0], 0, 1e-3), 0.0)

    def test_errors(self):
        v = first_order(self.t, 100e-9, 100e-9, 0.0, 1.0)
        with self.assertRaises(ValueError):
            settle_time(self.t, v, 100e-9, 1e-3, final=1.1)
        with self.assertRaises(ValueError):
            settle_time(self.t, v, -1e-9, 1e-3)
        with self.assertRaises(ValueError):
            settle_time(self.t, v, 3e-6, 1e-3)
        with self.assertRaises(ValueError):
            settle_time(self.t, v, 100e-9, 0)
        with self.assertRaises(ValueError):
            settle_time([], [], 0, 1e-3)
        with self.assertRaises(ValueError):
            settle_time([0, 1, 2], [0, math.nan, 1], 0, 1e-3)
        with self.assertRaises(ValueError):
            settle_time([0, 1, 2], [0, 1], 0, 1e-3)
        with self.assertRaises(ValueError):
            settle_time([0, 2, 1], [0, 1, 1], 0, 1e-3)


class CrossingTimeTest(unittest.TestCase):
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]

    def test_edges(self):
        self.assertAlmostEqual(crossing_time(self.t, self.v, 0.25), 0.25)
        self.assertAlmostEqual(crossing_time(self.t, self.v, 0.25, rising=False), 1.75)
        self.assertAlmostEqual(crossing_time(self.t, self.v, 0.25, start=1.0), 2.25)
        self.assertAlmostEqual(crossing_time(self.t, self.v, 0.25, start=2.5, rising=False), 3.75)

    def test_crossing_inside_first_segment_after_start(self):
        self.assertAlmostEqual(crossing_time(self.t, self.v, 0.75, start=0.5), 0.75)

    def test_errors(self):
        with self.assertRaises(ValueError):
            crossing_time(self.t, self.v, 2.0)
        with self.assertRaises(ValueError):
            crossing_time(self.t, self.v, 0.25, start=5.0)
        with self.assertRaises(ValueError):
            crossing_time(self.t, self.v, 0.25, start=3.5)
        with self.assertRaises(ValueError):
            crossing_time([0, 1], [0, math.nan], 0.5)


class AverageTest(unittest.TestCase):
    t = [0, 1, 2, 4]
    v = [0, 2, 2, 0]

    def test_whole_record(self):
        self.assertAlmostEqual(average(self.t, self.v, 0, 4), 1.25)

    def test_interpolated_ends(self):
        self.assertAlmostEqual(average(self.t, self.v, 0.5, 3), 1.7)

    def test_inside_one_segment(self):
        self.assertAlmostEqual(average(self.t, self.v, 0.25, 0.75), 1.0)

    def test_errors(self):
        with self.assertRaises(ValueError):
            average(self.t, self.v, 2, 2)
        with self.assertRaises(ValueError):
            average(self.t, self.v, 3, 1)
        with self.assertRaises(ValueError):
            average(self.t, self.v, -1, 1)
        with self.assertRaises(ValueError):
            average(self.t, self.v, 1, 5)
        with self.assertRaises(ValueError):
            average([0], [1], 0, 1)


def two_pole_loop(f, dc_gain, pole1, pole2, delay=0.0):
    s = 2j * np.pi * f
    return dc_gain * np.exp(-s * delay) / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def two_pole_margins(dc_gain, pole1, pole2, delay=0.0):
    # |L| = 1 is a quadratic in f squared
    a = 1 / (pole1 ** 2 * pole2 ** 2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - dc_gain ** 2
    ugb = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase = -math.degrees(math.atan(ugb / pole1) + math.atan(ugb / pole2) + 2 * math.pi * ugb * delay)
    return ugb, 180 + phase


class LoopMarginsTest(unittest.TestCase):
    f = np.logspace(0, 9, 9 * 200 + 1)

    def test_complex_gain(self):
        gain = two_pole_loop(self.f, 1e4, 1e3, 10e6)
        ugb, margin = loop_margins(self.f, gain)
        expected_ugb, expected_margin = two_pole_margins(1e4, 1e3, 10e6)
        self.assertAlmostEqual(ugb / expected_ugb, 1, delta=0.005)
        self.assertAlmostEqual(margin, expected_margin, delta=0.3)
        self.assertAlmostEqual(expected_margin, 51.8, delta=0.1)

    def test_magnitude_and_wrapped_phase(self):
        gain = two_pole_loop(self.f, 1e4, 1e3, 10e6, delay=30e-9)
        phase = np.degrees(np.angle(gain))
        ugb, margin = loop_margins(self.f, 20 * np.log10(np.abs(gain)), phase)
        expected_ugb, expected_margin = two_pole_margins(1e4, 1e3, 10e6, delay=30e-9)
        self.assertLess(expected_margin, -20)
        self.assertAlmostEqual(ugb / expected_ugb, 1, delta=0.005)
        self.assertAlmostEqual(margin, expected_margin, delta=0.3)

    def test_lower_second_pole_gives_lower_margin(self):
        _, high = loop_margins(self.f, two_pole_loop(self.f, 1e4, 1e3, 20e6))
        _, low = loop_margins(self.f, two_pole_loop(self.f, 1e4, 1e3, 5e6))
        self.assertGreater(high, low + 20)

    def test_errors(self):
        gain = two_pole_loop(self.f, 1e4, 1e3, 10e6)
        with self.assertRaises(ValueError):
            loop_margins(self.f, -gain)
        with self.assertRaises(ValueError):
            loop_margins(self.f, two_pole_loop(self.f, 0.5, 1e3, 10e6))
        with self.assertRaises(ValueError):
            loop_margins(self.f, np.abs(gain))
        with self.assertRaises(ValueError):
            loop_margins(self.f[:-1], gain)
        with self.assertRaises(ValueError):
            loop_margins(self.f, np.where(self.f > 1e5, np.nan, gain))


class WorstTest(unittest.TestCase):
    def test_both_orders(self):
        for values in ([1.0, 2.0], [2.0, 1.0], [-3.0, 5.0, 0.5], [0.5, 5.0, -3.0]):
            with self.subTest(values=values):
                self.assertEqual(worst(values, "max"), max(values))
                self.assertEqual(worst(values, "min"), min(values))

    def test_errors(self):
        with self.assertRaises(ValueError):
            worst([], "max")
        with self.assertRaises(ValueError):
            worst([1.0, math.nan], "min")
        with self.assertRaises(ValueError):
            worst([1.0, 2.0], "largest")


class DropRepeatedTimesTest(unittest.TestCase):
    def test_keeps_the_last_of_each_repeat(self):
        table = {"time": np.array([0, 1, 1, 2, 2, 2, 3.0]), "v": np.array([0, 5, 1, 7, 8, 2, 3.0])}
        kept = drop_repeated_times(table)
        np.testing.assert_array_equal(kept["time"], [0, 1, 2, 3])
        np.testing.assert_array_equal(kept["v"], [0, 1, 2, 3])

    def test_errors(self):
        with self.assertRaises(ValueError):
            drop_repeated_times({"time": np.array([0, 2, 1.0]), "v": np.zeros(3)})
        with self.assertRaises(ValueError):
            drop_repeated_times({"time": np.array([0, 1, 2.0]), "v": np.zeros(2)})
        with self.assertRaises(ValueError):
            drop_repeated_times({"v": np.zeros(3)})
        with self.assertRaises(ValueError):
            drop_repeated_times({"time": np.array([0.0]), "v": np.zeros(1)})


class ValueAtTest(unittest.TestCase):
    t = [0, 1, 3]
    v = [0, 2, -2]

    def test_values(self):
        self.assertAlmostEqual(value_at(self.t, self.v, 0.25), 0.5)
        self.assertAlmostEqual(value_at(self.t, self.v, 2.5), -1.0)
        self.assertAlmostEqual(value_at(self.t, self.v, 3), -2.0)

    def test_errors(self):
        with self.assertRaises(ValueError):
            value_at(self.t, self.v, -0.1)
        with self.assertRaises(ValueError):
            value_at(self.t, self.v, 3.1)
        with self.assertRaises(ValueError):
            value_at([0, 1], [0, math.nan], 0.5)


class SegmentTest(unittest.TestCase):
    t = [0, 1, 2, 4]
    v = [0, 2, 2, 0]

    def test_interpolated_ends(self):
        times, values = segment(self.t, self.v, 0.5, 3)
        np.testing.assert_allclose(times, [0.5, 1, 2, 3])
        np.testing.assert_allclose(values, [1, 2, 2, 1])

    def test_ends_on_samples(self):
        times, values = segment(self.t, self.v, 1, 2)
        np.testing.assert_allclose(times, [1, 2])
        np.testing.assert_allclose(values, [2, 2])

    def test_errors(self):
        with self.assertRaises(ValueError):
            segment(self.t, self.v, 2, 2)
        with self.assertRaises(ValueError):
            segment(self.t, self.v, -1, 2)
        with self.assertRaises(ValueError):
            segment(self.t, self.v, 1, 5)


class CrossingTimesTest(unittest.TestCase):
    t = [0, 1, 2, 3, 4, 5]
    v = [0, 1, 0, 2, 0, 0]

    def test_every_edge(self):
        np.testing.assert_allclose(crossing_times(self.t, self.v, 0.5), [0.5, 2.25])
        np.testing.assert_allclose(crossing_times(self.t, self.v, 0.5, rising=False), [1.5, 3.75])

    def test_no_edge_is_empty(self):
        self.assertEqual(len(crossing_times(self.t, self.v, 3.0)), 0)


class EdgeTimeTest(unittest.TestCase):
    t = [0, 1, 2, 3, 4, 5]
    v = [0, 1, 0, 2, 0, 0]

    def test_first_edge_in_window(self):
        self.assertAlmostEqual(edge_time(self.t, self.v, 0.5, 0, 5), 0.5)
        self.assertAlmostEqual(edge_time(self.t, self.v, 0.5, 1, 5), 2.25)
        self.assertAlmostEqual(edge_time(self.t, self.v, 0.5, 0, 5, rising=False), 1.5)
        self.assertAlmostEqual(edge_time(self.t, self.v, 0.5, 1.6, 5, rising=False), 3.75)

    def test_edge_inside_the_first_segment(self):
        self.assertAlmostEqual(edge_time(self.t, self.v, 0.75, 0.5, 1), 0.75)

    def test_errors(self):
        with self.assertRaises(ValueError):
            edge_time(self.t, self.v, 0.5, 0.6, 2.2)
        with self.assertRaises(ValueError):
            edge_time(self.t, self.v, 0.5, 2, 3.7, rising=False)
        with self.assertRaises(ValueError):
            edge_time(self.t, self.v, 0.5, 3, 6)


class ExcursionTest(unittest.TestCase):
    t = [0, 1, 2, 3, 4]
    v = [0, 1.3, 0.8, 1.1, 1.0]

    def test_above_and_below(self):
        self.assertAlmostEqual(excursion(self.t, self.v, 1.0, 1), 0.3)
        self.assertAlmostEqual(excursion(self.t, self.v, 1.0, -1), 1.0)
        self.assertAlmostEqual(excursion(self.t, self.v, 1.0, -1, start=1.5), 0.2)

    def test_window(self):
        self.assertAlmostEqual(excursion(self.t, self.v, 1.0, 1, start=2), 0.1)
        self.assertAlmostEqual(excursion(self.t, self.v, 1.0, 1, start=0, stop=0.5), 0.0)
        self.assertAlmostEqual(excursion(self.t, self.v, 0.0, 1, start=0, stop=0.5), 0.65)

    def test_never_passing_gives_zero(self):
        self.assertEqual(excursion(self.t, self.v, 2.0, 1), 0.0)
        self.assertEqual(excursion(self.t, self.v, -0.5, -1), 0.0)

    def test_errors(self):
        with self.assertRaises(ValueError):
            excursion(self.t, self.v, 1.0, 0)
        with self.assertRaises(ValueError):
            excursion(self.t, self.v, 1.0, 2)
        with self.assertRaises(ValueError):
            excursion(self.t, self.v, 1.0, 1, start=3, stop=5)
        with self.assertRaises(ValueError):
            excursion([0, 1], [0, math.nan], 1.0, 1)


if __name__ == "__main__":
    unittest.main()
