import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


def write_table(path, names, columns):
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for row in zip(*columns):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")


class RunFolder:
    """A run folder with supply logs, wake records and loop records for every corner."""

    def __init__(self):
        self.path = tempfile.mkdtemp()

    def close(self):
        shutil.rmtree(self.path)

    def folder(self, *parts):
        path = os.path.join(self.path, "spec", *parts)
        os.makedirs(path, exist_ok=True)
        return path

    def supply(self, corner, text):
        with open(os.path.join(self.folder("supply", corner), "run.log"), "w") as stream:
            stream.write(text)

    def wake(self, corner, t, pd, rst_n, vout, ready, drop=None):
        names = ["time", "v(vout)", "v(pd)", "v(rst_n)", "v(ready)"]
        columns = [t, vout, pd, rst_n, ready]
        if drop:
            index = names.index(drop)
            del names[index], columns[index]
        write_table(os.path.join(self.folder("wake", corner), "wake.txt"), names, columns)

    def loop(self, corner, drop=None):
        frequency = np.logspace(3, 9, 61)
        gain = 70 - 20 * np.log10(frequency / 1e3)
        phase = -90 * np.ones_like(frequency)
        names = ["frequency", "loop_db", "loop_deg"]
        columns = [frequency, gain, phase]
        if drop:
            index = names.index(drop)
            del names[index], columns[index]
        path = self.folder("loop", f"{corner}_vcm_{datasheet.LOOP_VCM}")
        write_table(os.path.join(path, "loop.txt"), names, columns)


def two_wakes(first=1e-6, second=5e-6, end=9e-6):
    """PD falls at first and second with RST_N high; VOUT steps 0.2 us after each."""
    t = np.linspace(0, end, 9001)
    pd = np.where((t < first) | ((t > 3e-6) & (t < second)), 1.8, 0.0)
    rst_n = np.where(t > 0.5e-6, 1.8, 0.0)
    vout = np.where(t > second + 0.2e-6, 1.2, np.where((t > first + 0.2e-6) & (t < 3e-6), 0.75, 0.0))
    ready = np.where(t > second + 1.5e-6, 1.8, 0.0)
    return t, pd, rst_n, vout, ready


class Values(unittest.TestCase):

    def test_spread_in_both_orders(self):
        values = datasheet.read_values(case("datasheet_values.csv"))
        self.assertEqual(datasheet.spread(values["rising"]), (1.0, [2.0], 3.0))
        self.assertEqual(datasheet.spread(values["falling"]), (1.0, [3.0], 3.0))

    def test_typical_of_a_swept_row_is_its_tt_range(self):
        values = datasheet.read_values(case("datasheet_values.csv"))
        least, typical, greatest = datasheet.spread(values["swept"])
        self.assertEqual((least, greatest), (4.0, 6.0))
        self.assertEqual(datasheet.typical_text(typical), "4.00 to 5.00")

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(DatasheetError, "garbled"):
            datasheet.read_values(case("datasheet_garbled.csv"))

    def test_wrong_columns_fail(self):
        with self.assertRaisesRegex(DatasheetError, "columns"):
            datasheet.read_values(case("datasheet_columns.csv"))

    def test_missing_and_empty_files_fail(self):
        with self.assertRaises(DatasheetError):
            datasheet.read_values(case("no_such_values.csv"))
        with self.assertRaises(DatasheetError):
            datasheet.read_values(case("empty.dat"))


class Table(unittest.TestCase):

    def setUp(self):
        self.cwd = os.getcwd()
        os.chdir(ROOT)
        self.rows = datasheet.read_rows(case("datasheet_config.toml"))
        self.values = datasheet.read_values(case("datasheet_values.csv"))
        self.split = {"vdda_sleep_na": [("ff_hot", 1.0)], "vddd_sleep_na": [("ff_hot", 8.0)],
                      "vdda_active_ua": [("tt", 59.5)], "vddd_active_ua": [("tt", 0.5)]}

    def tearDown(self):
        os.chdir(self.cwd)

    def cells(self, lines):
        rows = []
        for line in lines:
            if line.startswith("   * - "):
                rows.append([line[7:]])
            elif line.startswith("     - "):
                rows[-1].append(line[7:])
        return rows

    def test_included_rows_come_first(self):
        self.assertEqual([row["name"] for row in self.rows],
                         ["rising", "sleep_current", "swept", "falling", "checked"])

    def test_rows_limits_and_split(self):
        rows = self.cells(datasheet.table_lines(self.rows, self.values, self.split))
        self.assertEqual(rows[0][:3], ["parameter", "limit", "min"])
        by_name = {row[0]: row for row in rows[1:]}
        self.assertEqual(by_name["settling"][1:5], ["at most 2.5", "1.00", "2.00", "3.00"])
        self.assertEqual(by_name["start-up"][1], "0.5 to 4")
        self.assertEqual(by_name["gain (vcm 0.75, 1.2)"][1], "at least 3")
        self.assertEqual(by_name["sleep current (ff_hot only)"][4], "9.00")
        self.assertEqual(by_name["bench failures (no corners)"][1:5], ["at most 0", "0", "0", "0"])
        self.assertEqual(by_name["sleep current from VDDD"][2:6], ["8.00", "", "8.00", "nA"])
        self.assertEqual(by_name["settling"][6], datasheet.WHOLE_CIRCUIT)
        self.assertEqual(by_name["start-up"][6], datasheet.SOURCES["startup"])
        names = [row[0] for row in rows]
        self.assertEqual(names.index("sleep current from VDDA"), names.index("sleep current (ff_hot only)") + 1)

    def test_row_without_value_fails(self):
        del self.values["falling"]
        with self.assertRaisesRegex(DatasheetError, "falling"):
            datasheet.table_lines(self.rows, self.values, self.split)

    def test_missing_include_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as stream:
            stream.write('include = "tests/cases/no_such_limits.toml"\n')
        try:
            with self.assertRaises(DatasheetError):
                datasheet.read_rows(stream.name)
        finally:
            os.unlink(stream.name)


class Records(unittest.TestCase):

    def setUp(self):
        self.run = RunFolder()

    def tearDown(self):
        self.run.close()

    def test_split_figures(self):
        for corner, value in [("tt", 2.5), ("ss_cold", 0.5), ("ff_hot", 9.5)]:
            self.run.supply(corner, f"vdda_sleep_na = 1.0\nvddd_sleep_na = {value}\n"
                                    "vdda_active_ua = 59.5\nvddd_active_ua = 5.0e-01\n")
        figures = datasheet.split_figures(self.run.path)
        self.assertEqual(figures["vddd_sleep_na"], [("tt", 2.5), ("ss_cold", 0.5), ("ff_hot", 9.5)])
        self.assertEqual(figures["vddd_active_ua"][0], ("tt", 0.5))

    def test_split_figure_missing_or_garbled_fails(self):
        self.run.supply("tt", "vdda_sleep_na = 1.0\n")
        with self.assertRaisesRegex(DatasheetError, "vddd_sleep_na"):
            datasheet.split_figures(self.run.path, ["tt"])
        self.run.supply("tt", "vdda_sleep_na = 1.0\nvddd_sleep_na = x1\nvdda_active_ua = 1\nvddd_active_ua = 1\n")
        with self.assertRaisesRegex(DatasheetError, "garbled"):
            datasheet.split_figures(self.run.path, ["tt"])
        with self.assertRaises(DatasheetError):
            datasheet.split_figures(self.run.path, ["ss_cold"])

    def test_wake_starts_at_the_last_release(self):
        self.run.wake("tt", *two_wakes())
        t, vout, ready = datasheet.wake_traces(self.run.path, ["tt"])["tt"]
        self.assertAlmostEqual(t[0], 0.0)
        self.assertAlmostEqual(t[-1], datasheet.WAKE_SPAN, delta=1e-12)
        step = t[np.argmax(vout > 0.6)]
        self.assertAlmostEqual(step, 0.2e-6, delta=2e-9)
        self.assertAlmostEqual(t[np.argmax(ready > 0.9)], 1.5e-6, delta=2e-9)

    def test_wake_release_with_reset_low_is_not_the_main_wake(self):
        t, pd, rst_n, vout, ready = two_wakes()
        rst_n = np.where((t > 0.5e-6) & (t < 4e-6), 1.8, 0.0)
        self.run.wake("tt", t, pd, rst_n, vout, ready)
        start_trace = datasheet.wake_traces(self.run.path, ["tt"])["tt"]
        self.assertAlmostEqual(np.max(start_trace[1][start_trace[0] < 1.5e-6]), 0.75)

    def test_wake_record_missing_column_fails(self):
        self.run.wake("tt", *two_wakes(), drop="v(ready)")
        with self.assertRaisesRegex(DatasheetError, "ready"):
            datasheet.wake_traces(self.run.path, ["tt"])
        with self.assertRaises(DatasheetError):
            datasheet.wake_traces(self.run.path, ["ss_cold"])

    def test_loop_record(self):
        self.run.loop("tt")
        frequency, gain, phase = datasheet.loop_traces(self.run.path, ["tt"])["tt"]
        self.assertAlmostEqual(gain[0], 70.0)
        self.assertAlmostEqual(gain[-1], -50.0)
        self.run.loop("ff_hot", drop="loop_deg")
        with self.assertRaisesRegex(DatasheetError, "loop_deg"):
            datasheet.loop_traces(self.run.path, ["ff_hot"])

    def test_plots_are_png(self):
        self.run.wake("tt", *two_wakes())
        self.run.loop("tt")
        for plot, traces, name in [(datasheet.plot_wake, datasheet.wake_traces(self.run.path, ["tt"]), "wake.png"),
                                   (datasheet.plot_loop, datasheet.loop_traces(self.run.path, ["tt"]), "loop.png")]:
            path = os.path.join(self.run.path, name)
            plot(traces, path)
            with open(path, "rb") as stream:
                self.assertEqual(stream.read(8), b"\x89PNG\r\n\x1a\n")


if __name__ == "__main__":
    unittest.main()
