import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_figures  # noqa: E402
from measure import read_table  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def text(name):
    with open(case(name)) as stream:
        return stream.read()


class SlewTest(unittest.TestCase):
    # the output ramps up at 8 V/us and down at 5 V/us
    def test_known_rates(self):
        figures = model_figures.slew_figures(read_table(case("model_slew.dat")))
        self.assertAlmostEqual(figures["slew_rise_v_us"], 8.0, delta=0.04)
        self.assertAlmostEqual(figures["slew_fall_v_us"], 5.0, delta=0.025)

    def test_output_against_the_input_fails(self):
        with self.assertRaises(ValueError):
            model_figures.slew_figures(read_table(case("model_slew_inverted.dat")))

    def test_missing_column_fails(self):
        table = read_table(case("model_slew.dat"))
        del table["v(in_s)"]
        with self.assertRaises(ValueError):
            model_figures.slew_figures(table)

    def test_garbled_record_fails(self):
        with self.assertRaises(ValueError):
            read_table(case("model_slew_garbled.dat"))

    def test_input_without_its_fall_fails(self):
        table = read_table(case("model_slew.dat"))
        table["v(in_s)"] = table["v(in_s)"].copy()
        table["v(in_s)"][5:] = 1.2
        with self.assertRaises(ValueError):
            model_figures.slew_figures(table)


class LoopTest(unittest.TestCase):
    def test_printed_crossover(self):
        figures = model_figures.loop_figures(text("model_loop.log"))
        self.assertEqual(figures, {"f_c_mhz": 14.177, "pm_deg": 68.548})

    def test_swapped_probe_sign_fails(self):
        with self.assertRaisesRegex(ValueError, "sign"):
            model_figures.loop_figures("ugb_mhz = 14.177\npm_deg = -111.452\n")

    def test_missing_margin_fails(self):
        with self.assertRaises(ValueError):
            model_figures.loop_figures("ugb_mhz = 14.177\n")


class OffsetTest(unittest.TestCase):
    def test_known_offset(self):
        self.assertEqual(model_figures.offset_figures(text("model_offset.log"))["vos_mv"], -0.068)

    def test_sign_as_printed(self):
        self.assertEqual(model_figures.offset_figures("vos_mv = 2.1\n")["vos_mv"], 2.1)

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(ValueError, "garbled"):
            model_figures.offset_figures(text("model_offset_garbled.log"))

    def test_missing_line_fails(self):
        with self.assertRaises(ValueError):
            model_figures.offset_figures("vin_v = 0.975\n")

    def test_repeated_line_fails(self):
        with self.assertRaisesRegex(ValueError, "twice"):
            model_figures.offset_figures("vos_mv = -0.068\nvos_mv = 0.1\n")


class DelayTest(unittest.TestCase):
    # VBN_M ramps to 0.5 V in 100 ns, VBN_S in 200 ns, and the two switch
    # enables cross 3 and 5 ns after RELEASE, in one order in each case
    def test_known_delays(self):
        for name in ("model_delays.dat", "model_delays_order.dat"):
            with self.subTest(name=name):
                figures = model_figures.delay_figures(read_table(case(name)))
                self.assertAlmostEqual(figures["t_ref_ns"], 99.0, delta=0.1)
                self.assertAlmostEqual(figures["t_line_ns"], 198.0, delta=0.1)
                self.assertAlmostEqual(figures["t_switch_ns"], 5.0, delta=0.01)

    def test_swapped_enables_fail(self):
        table = read_table(case("model_delays.dat"))
        table["v(xdut.amp_en)"], table["v(xdut.amp_en_b)"] = table["v(xdut.amp_en_b)"], table["v(xdut.amp_en)"]
        with self.assertRaises(ValueError):
            model_figures.delay_figures(table)

    def test_controls_out_of_order_fail(self):
        table = read_table(case("model_delays.dat"))
        table["v(connect)"], table["v(release)"] = table["v(release)"], table["v(connect)"]
        with self.assertRaises(ValueError):
            model_figures.delay_figures(table)

    def test_missing_column_fails(self):
        table = read_table(case("model_delays.dat"))
        del table["v(xdut.vbn_s)"]
        with self.assertRaises(ValueError):
            model_figures.delay_figures(table)


class ReleaseTest(unittest.TestCase):
    # the output switch closes at 1.0055 us, the output rises at 50 V/us to
    # 12 mV past 1.2 V, and its error then falls through 6, 3, 1.5, 0.5 and
    # 0.1 mV on 12 mV exp(-(t - 1.0055 us) / 40 ns), above 1.2 V in one case
    # and below it in the other
    def test_known_release(self):
        for name, sign in (("model_release.dat", 1), ("model_release_order.dat", 1),
                           ("model_release_under.dat", -1)):
            with self.subTest(name=name):
                figures = model_figures.release_figures(read_table(case(name)))
                self.assertAlmostEqual(figures["slew_release_v_us"], 50.0, delta=0.05)
                self.assertAlmostEqual(figures["v_kick_mv"], sign * 12.0, delta=0.01)
                self.assertAlmostEqual(figures["t_kick_ns"], 40.0, delta=0.01)

    def test_swapped_enables_fail(self):
        table = read_table(case("model_release.dat"))
        table["v(amp_en)"], table["v(amp_en_b)"] = table["v(amp_en_b)"], table["v(amp_en)"]
        with self.assertRaises(ValueError):
            model_figures.release_figures(table)

    def test_falling_output_fails(self):
        table = read_table(case("model_release.dat"))
        table["v(vout)"] = 1.2 - table["v(vout)"]
        with self.assertRaises(ValueError):
            model_figures.release_figures(table)

    # the output rises at 50 V/us to 10 mV short of 1.2 V, creeps up, crosses
    # 1.2 V between 120 and 130 ns after the switch closes, and then falls on
    # 6 mV exp(-(t - 1.0055 us) / 80 ns) from 1.18 mV, under KICK_HIGH
    def test_known_release_across_final_value(self):
        figures = model_figures.release_figures(read_table(case("model_release_cross.dat")))
        self.assertAlmostEqual(figures["slew_release_v_us"], 50.0, delta=0.05)
        self.assertAlmostEqual(figures["v_kick_mv"], 6.0, delta=0.01)
        self.assertAlmostEqual(figures["t_kick_ns"], 80.0, delta=0.01)

    def test_known_release_across_final_value_from_above(self):
        table = read_table(case("model_release_cross.dat"))
        near = table["v(vout)"] > 1.1
        table["v(vout)"] = np.where(near, 2.4 - table["v(vout)"], table["v(vout)"])
        figures = model_figures.release_figures(table)
        self.assertAlmostEqual(figures["v_kick_mv"], -6.0, delta=0.01)
        self.assertAlmostEqual(figures["t_kick_ns"], 80.0, delta=0.01)

    # the output rises at 5 V/us to 8 mV past 1.2 V, 241.6 ns after the switch
    # closes, and its error then falls on 8 mV exp(-t / 12 ns), an overshoot
    # that traced back to the switch closing would be far larger than the step
    def test_late_overshoot_is_no_kick(self):
        figures = model_figures.release_figures(read_table(case("model_release_late.dat")))
        self.assertAlmostEqual(figures["slew_release_v_us"], 5.0, delta=0.05)
        self.assertEqual(figures["v_kick_mv"], 0.0)
        self.assertAlmostEqual(figures["t_kick_ns"], 12.0, delta=0.1)

    def test_no_release_fails(self):
        table = read_table(case("model_release.dat"))
        table["v(release)"] = 0 * table["v(release)"]
        with self.assertRaises(ValueError):
            model_figures.release_figures(table)

    def test_missing_column_fails(self):
        table = read_table(case("model_release.dat"))
        del table["v(vout)"]
        with self.assertRaises(ValueError):
            model_figures.release_figures(table)

    def test_garbled_record_fails(self):
        with self.assertRaises(ValueError):
            read_table(case("model_release_garbled.dat"))


class ModelSettleTest(unittest.TestCase):
    # PD falls at 1.0005 us, the output ramps from 0 to 1.2 V over 1.5 to 1.6 us,
    # and READY rises at 2.5005 us
    def test_known_settling(self):
        figures = model_figures.model_settle(read_table(case("model_record.dat")))
        self.assertAlmostEqual(figures["settle_model_us"], 0.59942, delta=1e-4)
        self.assertAlmostEqual(figures["ready_model_us"], 1.5, delta=1e-4)

    def test_unknown_level_fails(self):
        with self.assertRaises(ValueError):
            read_table(case("model_record_unknown.dat"))

    def test_missing_column_fails(self):
        table = read_table(case("model_record.dat"))
        del table["v(ready)"]
        with self.assertRaises(ValueError):
            model_figures.model_settle(table)

    def test_no_ready_fails(self):
        table = read_table(case("model_record.dat"))
        table["v(ready)"] = 0 * table["v(ready)"]
        with self.assertRaises(ValueError):
            model_figures.model_settle(table)


class WakeErrorTest(unittest.TestCase):
    def test_relative_to_the_transistors(self):
        self.assertAlmostEqual(model_figures.wake_error_pct(0.8, 0.7), 100 / 7, delta=1e-9)
        self.assertAlmostEqual(model_figures.wake_error_pct(0.7, 0.8), 12.5, delta=1e-9)
        self.assertAlmostEqual(model_figures.wake_error_pct(0.6, 0.7), 100 / 7, delta=1e-9)

    def test_bad_times_fail(self):
        for model, transistor in ((0.7, 0.0), (-0.1, 0.7), (float("nan"), 0.7)):
            with self.subTest(model=model, transistor=transistor):
                with self.assertRaises(ValueError):
                    model_figures.wake_error_pct(model, transistor)


if __name__ == "__main__":
    unittest.main()
