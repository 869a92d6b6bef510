import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model_bench  # noqa: E402


def text(name):
    with open(os.path.join(HERE, "cases", name)) as stream:
        return stream.read()


class CompleteDeckTest(unittest.TestCase):
    def test_header_and_cells_follow_the_title(self):
        lines = model_bench.complete_deck(text("model_deck.sp"), "/run/header.spice", "/run/cells.spice",
                                          "/project").splitlines()
        self.assertEqual(lines[0], "lumba deck with a relative include")
        self.assertEqual(lines[1], ".include /run/header.spice")
        self.assertEqual(lines[2], ".include /run/cells.spice")
        self.assertIn(".include /project/spice/lumba_amp.spice", lines)
        self.assertIn('.model seq d_cosim(simulation="/project/build/seq/lumba_seq_cosim.so")', lines)
        self.assertFalse(any("$ROOT" in line for line in lines))

    def test_parameter_put_in(self):
        deck = model_bench.complete_deck("t\n.param vhold=0.75 vwake=1.2\n.end\n", "/h", "/n", "/project",
                                         {"VWAKE": 0.9})
        self.assertIn(".param vhold=0.75 vwake=0.9", deck.splitlines())

    def test_parameter_the_deck_lacks_fails(self):
        with self.assertRaisesRegex(ValueError, "vcm"):
            model_bench.complete_deck("t\n.param vhold=0.75\n.end\n", "/h", "/n", "/project", {"vcm": 1.2})

    def test_deck_without_title_fails(self):
        with self.assertRaises(ValueError):
            model_bench.complete_deck("\n.end\n", "/h", "/n", "/project")


class DeckParametersTest(unittest.TestCase):
    def test_numeric_values(self):
        found = model_bench.deck_parameters(text("model_deck.sp"))
        self.assertEqual(found["vhold"], 0.75)
        self.assertEqual(found["vwake"], 1.2)
        self.assertNotIn("tclk", found)

    def test_entry_without_value_fails(self):
        with self.assertRaises(ValueError):
            model_bench.deck_parameters(".param vhold\n")


class LogErrorsTest(unittest.TestCase):
    def test_error_line_found(self):
        self.assertEqual(model_bench.log_errors(text("model_ngspice_error.log")), ["Error: no such vector b"])

    def test_failed_measure_found(self):
        self.assertEqual(len(model_bench.log_errors(" meas tran tt when v(a)=3 failed!\n")), 1)

    def test_warnings_pass(self):
        self.assertEqual(model_bench.log_errors(text("model_ngspice_clean.log")), [])


class SpeedNamesTest(unittest.TestCase):
    def test_suffix_goes_before_the_unit(self):
        for name, expected in (("wake_error_pct", "wake_error_lp_pct"), ("slew_rise_v_us", "slew_rise_lp_v_us"),
                               ("t_ref_ns", "t_ref_lp_ns"), ("settle_model_us", "settle_model_lp_us"),
                               ("f_c_mhz", "f_c_lp_mhz"), ("vos_mv", "vos_lp_mv"), ("pm_deg", "pm_lp_deg")):
            with self.subTest(name=name):
                self.assertEqual(model_bench.low_power_name(name), expected)

    def test_name_without_unit_fails(self):
        for name in ("ramp_ratio", "_ns", ""):
            with self.subTest(name=name):
                with self.assertRaises(ValueError):
                    model_bench.low_power_name(name)

    def test_full_speed_keeps_its_names(self):
        figures = {"wake_error_pct": 1.5, "t_ref_ns": 110.0}
        self.assertEqual(model_bench.speed_names(figures, "full"), figures)
        self.assertEqual(model_bench.speed_names(figures, "low_power"),
                         {"wake_error_lp_pct": 1.5, "t_ref_lp_ns": 110.0})


class ModelOverridesTest(unittest.TestCase):
    # unequal figures at the two speeds, so that a swap shows
    def figures(self, scale):
        return {figure: scale * (index + 1) for index, figure in enumerate(model_bench.PARAMETERS.values())}

    def test_each_speed_to_its_own_parameters(self):
        for full_scale, low_power_scale in ((1.0, 3.0), (3.0, 1.0)):
            with self.subTest(full=full_scale, low_power=low_power_scale):
                full = self.figures(full_scale)
                low_power = self.figures(low_power_scale)
                overrides = model_bench.model_overrides(full, low_power)
                self.assertEqual(len(overrides), 2 * len(model_bench.PARAMETERS))
                for name, figure in model_bench.PARAMETERS.items():
                    self.assertEqual(overrides[name], full[figure])
                    self.assertEqual(overrides[name + "_LP"], low_power[figure])

    def test_missing_figure_fails(self):
        low_power = self.figures(2.0)
        del low_power["v_kick_mv"]
        with self.assertRaisesRegex(ValueError, "low power gave no v_kick_mv"):
            model_bench.model_overrides(self.figures(1.0), low_power)


if __name__ == "__main__":
    unittest.main()
