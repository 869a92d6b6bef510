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


if __name__ == "__main__":
    unittest.main()
