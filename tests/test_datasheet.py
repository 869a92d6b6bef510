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


def cells(lines):
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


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

    def post(self, folder, text):
        with open(os.path.join(self.folder("wake", folder), "post.log"), "w") as stream:
            stream.write(text)

    def wake(self, corner, t, pd, rst_n, vout, ready, drop=None, folder=datasheet.WAKE_FOLDER):
        names = ["time", "v(vout)", "v(pd)", "v(rst_n)", "v(ready)"]
        columns = [t, vout, pd, rst_n, ready]
        if drop:
            index = names.index(drop)
            del names[index], columns[index]
        write_table(os.path.join(self.folder("wake", folder.format(corner=corner)), "wake.txt"), names, columns)

    def loop(self, corner, drop=None, folder=datasheet.LOOP_FOLDER):
        frequency = np.logspace(3, 9, 61)
        gain = 70 - 20 * np.log10(frequency / 1e3)
        phase = -90 * np.ones_like(frequency)
        names = ["frequency", "loop_db", "loop_deg"]
        columns = [frequency, gain, phase]
        if drop:
            index = names.index(drop)
            del names[index], columns[index]
        path = self.folder("loop", folder.format(corner=corner))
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

    def test_netlists(self):
        netlists = datasheet.read_netlists(case("datasheet_values.csv"))
        self.assertEqual(netlists["rising"], {"schematic"})
        self.assertEqual(datasheet.source_text("wake", ["rising"], netlists, "whole circuit"),
                         "whole circuit, schematic")
        netlists["rising"] = {"layout"}
        self.assertEqual(datasheet.source_text("loop", ["rising"], netlists, "lumba_ota alone"),
                         "lumba_ota alone, extracted")
        self.assertEqual(datasheet.source_text("startup", ["rising"], netlists, "whole circuit"),
                         "reference, bias and OTA, extracted")
        netlists["falling"] = {"schematic"}
        self.assertEqual(datasheet.source_text("wake", ["rising", "falling"], netlists, "whole circuit"),
                         "whole circuit, extracted and schematic")
        self.assertEqual(datasheet.source_text("wake", ["falling", "rising"], netlists, "whole circuit"),
                         "whole circuit, extracted and schematic")
        self.assertEqual(datasheet.source_text("logic", ["nokit"], netlists, "whole circuit"),
                         datasheet.SOURCES["logic"])

    def test_configured_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            values = os.path.join(folder, "values.csv")
            with open(values, "w") as stream:
                stream.write("row,where,value,unit,netlist\ngain,tt,1.0,dB,configured\nsleep,tt,2.0,nA,schematic\n")
            self.assertEqual(datasheet.read_netlists(values, drawn=True), {"gain": {"layout"}, "sleep": {"schematic"}})
            refused = datasheet.read_netlists(values)
            with self.assertRaisesRegex(DatasheetError, "unknown netlist 'configured'"):
                datasheet.source_text("loop", ["gain"], refused, "whole circuit")

    def test_all_drawn(self):
        with tempfile.TemporaryDirectory() as folder:
            config = os.path.join(folder, "lumba.toml")
            with open(config, "w") as stream:
                stream.write('[library]\ncells = ["a", "b"]\n\n[[cell]]\nname = "a"\nlayout = "a.gds"\n')
            self.assertFalse(datasheet.all_drawn(config))
            with open(config, "a") as stream:
                stream.write('\n[[cell]]\nname = "b"\nlayout = "b.gds"\n')
            self.assertTrue(datasheet.all_drawn(config))
        with self.assertRaises(DatasheetError):
            datasheet.all_drawn(case("no_such_config.toml"))

    def test_netlists_missing_or_unknown_fail(self):
        netlists = {"rising": {"nokit"}}
        with self.assertRaisesRegex(DatasheetError, "unknown netlist"):
            datasheet.source_text("wake", ["rising"], netlists, "whole circuit")
        with self.assertRaisesRegex(DatasheetError, "no netlist"):
            datasheet.source_text("wake", ["falling"], netlists, "whole circuit")
        with self.assertRaisesRegex(DatasheetError, "columns"):
            datasheet.read_netlists(case("datasheet_columns.csv"))
        with self.assertRaises(DatasheetError):
            datasheet.read_netlists(case("no_such_values.csv"))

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

    def test_included_rows_come_first(self):
        self.assertEqual([row["name"] for row in self.rows],
                         ["rising", "sleep_current", "swept", "falling", "checked"])

    def test_rows_limits_and_split(self):
        rows = cells(datasheet.table_lines(self.rows, self.values, self.split))
        self.assertEqual(rows[0][:3], ["parameter", "limit", "min"])
        by_name = {row[0]: row for row in rows[1:]}
        self.assertEqual(by_name["settling"][1:5], ["at most 2.5", "1.00", "2.00", "3.00"])
        self.assertEqual(by_name["start-up"][1], "0.5 to 4")
        self.assertEqual(by_name["gain (vcm 0.75, 1.2)"][1], "at least 3")
        self.assertEqual(by_name["sleep current (ff_hot only)"][4], "9.00")
        self.assertEqual(by_name["bench failures (no corners)"][1:5], ["at most 0", "0", "0", "0"])
        self.assertEqual(by_name["sleep current from VDDD"][2:5], ["8.00", "", "8.00"])
        self.assertEqual(by_name["sleep current from VDDD"][5:10], [datasheet.DASH] * 4 + ["nA"])
        self.assertEqual(by_name["settling"][10], datasheet.WHOLE_CIRCUIT)
        self.assertEqual(by_name["start-up"][10], datasheet.SCOPES["startup"])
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


class LowPower(unittest.TestCase):

    def setUp(self):
        self.cwd = os.getcwd()
        os.chdir(ROOT)
        self.rows = datasheet.read_rows(case("datasheet_lp_config.toml"))
        self.values = datasheet.read_values(case("datasheet_lp_values.csv"))
        self.split = {"vdda_sleep_na": [("ff_hot", 1.0)], "vddd_sleep_na": [("ff_hot", 8.0)],
                      "vdda_active_ua": [("tt", 59.5)], "vddd_active_ua": [("tt", 0.5)]}
        self.split_lp = {"vdda_active_ua": [("tt lp=1", 19.0)], "vddd_active_ua": [("tt lp=1", 1.0)]}

    def tearDown(self):
        os.chdir(self.cwd)

    def by_name(self, rows):
        lines = datasheet.table_lines(rows, self.values, self.split, split_lp=self.split_lp)
        return {row[0]: row for row in cells(lines)[1:]}

    def test_pairs_in_both_orders(self):
        for rows in (self.rows, list(reversed(self.rows))):
            lines, changes = datasheet.pair_rows(rows)
            pairs = {(full and full["name"], low and low["name"]) for full, low in lines}
            self.assertEqual(pairs, {("gain", "gain_lp"), ("settle", "settle_lp"), ("startup", None),
                                     ("active_current", "active_current_lp"), (None, "noise_only_lp")})
            self.assertEqual(sorted(row["name"] for row in changes), ["settle_full_to_lp", "settle_lp_to_full"])

    def test_low_power_column_known_answer(self):
        for rows in (self.rows, list(reversed(self.rows))):
            by_name = self.by_name(rows)
            self.assertEqual(by_name["settling"][1:9],
                             ["at most 2", "0.800", "1.00", "1.00", "at most 2.5", "1.40", "1.40", "1.60"])
            gain = by_name["gain (vcm 0.75, 1.2)"]
            self.assertEqual(gain[1:9], ["at least 3", "4.00", "4.00 to 5.00", "6.00",
                                         "at least 2", "2.50", "3.00 to 3.50", "3.50"])
            self.assertEqual(by_name["active current (tt only)"][5:9], ["at most 25", "20.0", "20.0", "20.0"])
            self.assertEqual(by_name["active current from VDDA"][1:9], ["", "59.5", "59.5", "59.5",
                                                                      "", "19.0", "19.0", "19.0"])

    def test_row_without_twin_shows_dashes(self):
        by_name = self.by_name(self.rows)
        self.assertEqual(by_name["start-up"][5:9], [datasheet.DASH] * 4)
        self.assertEqual(by_name["noise at low power"][1:5], [datasheet.DASH] * 4)
        self.assertEqual(by_name["noise at low power"][5], "at most 40")

    def test_speed_changes_are_their_own_table(self):
        by_name = self.by_name(self.rows)
        self.assertNotIn("settling at low power after a sleep at full speed", by_name)
        rows = cells(datasheet.change_lines(self.rows, self.values))
        self.assertEqual([row[:5] for row in rows[1:]],
                         [["settling at low power after a sleep at full speed", "at most 2", "1.70", "1.70", "1.70"],
                          ["settling at full speed after a sleep at low power", "at most 2", "0.900", "0.900", "0.900"]])

    def test_twin_value_at_the_wrong_speed_fails(self):
        self.values["gain_lp"].append(("ss_cold lp=0 vcm=0.75", 1.0, "dB"))
        with self.assertRaisesRegex(DatasheetError, "gain_lp"):
            self.by_name(self.rows)
        self.values["gain"].append(("ss_cold lp=1 vcm=0.75", 1.0, "dB"))
        with self.assertRaisesRegex(DatasheetError, "other speed"):
            datasheet.row_entries(self.rows[0], self.values, False)

    def test_change_named_against_its_conditions_fails(self):
        rows = [dict(row) for row in self.rows]
        change = next(row for row in rows if row["name"] == "settle_full_to_lp")
        change["at"] = {"lp": 0, "lphold": 1}
        with self.assertRaisesRegex(DatasheetError, "settle_full_to_lp"):
            datasheet.pair_rows(rows)

    def test_missing_low_power_split_fails(self):
        with self.assertRaisesRegex(DatasheetError, "vdda_active_ua"):
            datasheet.table_lines(self.rows, self.values, self.split, split_lp={})

    def test_lp_values_missing_or_garbled_fail(self):
        del self.values["settle_lp"]
        with self.assertRaisesRegex(DatasheetError, "settle_lp"):
            self.by_name(self.rows)
        with self.assertRaisesRegex(DatasheetError, "garbled"):
            datasheet.read_values(case("datasheet_garbled.csv"))

    def test_run_folders(self):
        gain_lp = next(row for row in self.rows if row["name"] == "gain_lp")
        self.assertEqual([folder for folder, _ in datasheet.run_folders(gain_lp, ["tt"])],
                         ["tt_lp_1_vcm_0.75", "tt_lp_1_vcm_1.2"])
        active = next(row for row in self.rows if row["name"] == "active_current_lp")
        self.assertEqual(datasheet.run_folders(active), [("tt_lp_1", "tt lp=1")])


class Results(unittest.TestCase):

    def setUp(self):
        self.cwd = os.getcwd()
        os.chdir(ROOT)
        self.rows = datasheet.read_rows(case("datasheet_lp_config.toml"))
        self.values = datasheet.read_values(case("datasheet_lp_values.csv"))

    def tearDown(self):
        os.chdir(self.cwd)

    def test_worst_entry_in_both_orders(self):
        entries = [("tt", 5.0, "dB"), ("ss_cold", 3.5, "dB"), ("ff_hot", 6.0, "dB")]
        for ordered in (entries, list(reversed(entries))):
            self.assertEqual(datasheet.worst_entry({"name": "a", "min": 3}, ordered), ("ss_cold", 3.5))
            self.assertEqual(datasheet.worst_entry({"name": "a", "max": 9}, ordered), ("ff_hot", 6.0))
            self.assertEqual(datasheet.worst_entry({"name": "a", "min": 3, "max": 6.4}, ordered), ("ff_hot", 6.0))
            self.assertEqual(datasheet.worst_entry({"name": "a", "min": 3, "max": 8}, ordered), ("ss_cold", 3.5))
        signed = [("tt", -7.0, "mV"), ("ff_hot", 5.0, "mV")]
        for ordered in (signed, list(reversed(signed))):
            self.assertEqual(datasheet.worst_entry({"name": "a"}, ordered), ("tt", -7.0))
        with self.assertRaises(DatasheetError):
            datasheet.worst_entry({"name": "a", "min": 3}, [])

    def test_results_known_answer(self):
        lines = datasheet.results_lines(self.rows, self.values)
        rows = {line.split(" | ")[0][2:]: line[2:-2].split(" | ") for line in lines[2:]}
        self.assertEqual(rows["gain"], ["gain", "at least 3 dB", "4.00 dB", "tt vcm=1.2",
                                        "gain_lp", "at least 2 dB", "2.50 dB", "ff_hot lp=1 vcm=1.2",
                                        datasheet.WHOLE_CIRCUIT + ", dcgain bench"])
        self.assertEqual(rows["settle"][1:8], ["at most 2 us", "1.00 us", "tt",
                                               "settle_lp", "at most 2.5 us", "1.60 us", "ff_hot lp=1 lphold=1"])
        self.assertEqual(rows["startup"][4:8], [datasheet.DASH] * 4)
        low_only = [line[2:-2].split(" | ") for line in lines[2:] if line.startswith(f"| {datasheet.DASH} ")]
        self.assertEqual(sorted(row[4] for row in low_only), ["noise_only_lp", "settle_full_to_lp"])
        self.assertEqual(rows["settle_lp_to_full"][1:5], ["at most 2 us", "0.900 us", "tt lp=0 lphold=1", datasheet.DASH])
        changed = next(row for row in low_only if row[4] == "settle_full_to_lp")
        self.assertEqual(changed[:8], [datasheet.DASH] * 4 + ["settle_full_to_lp", "at most 2 us", "1.70 us",
                                                            "tt lp=1 lphold=0"])

    def test_readme_section(self):
        text = "head\n" + datasheet.README_START + "\nold\n" + datasheet.README_END + "\ntail\n"
        self.assertEqual(datasheet.replace_section(text, "new"),
                         "head\n" + datasheet.README_START + "\nnew\n" + datasheet.README_END + "\ntail\n")
        for broken in ("head\n", text + datasheet.README_END,
                       datasheet.README_END + "\n" + datasheet.README_START + "\n"):
            with self.assertRaisesRegex(DatasheetError, "markers"):
                datasheet.replace_section(broken, "new")

    def test_readme_has_its_markers(self):
        with open(os.path.join(ROOT, "README.md")) as stream:
            text = datasheet.replace_section(stream.read(), "new")
        datasheet.replace_section(text, "size", datasheet.SIZE_START, datasheet.SIZE_END)

    def test_macro_size_and_pins(self):
        macro = datasheet.read_lef(case("macro_known.lef"), "known")
        self.assertEqual(datasheet.macro_size_text(macro),
                         f"The macro measures 40.00 x 20.00 um, 800 um² (its LEF, {datasheet.MACRO_LEF}).")
        lines = datasheet.macro_lines(macro, ["VSS", "A", "B"])
        self.assertTrue(lines[0].startswith("The macro's outline is 40.00 x 20.00 um, 800 um²."))
        self.assertEqual([row[0] for row in cells(lines)], ["Pin", "VSS", "A", "B"])
        with self.assertRaises(datasheet.ViewError):
            datasheet.macro_lines(macro, ["VSS", "A"])

    def test_macro_rows_are_the_whole_macro(self):
        rows = [{"name": "macro_wake", "figure": "macro_wake.settle_us", "max": 2, "unit": "us"}]
        values = {"macro_wake": [("tt", 0.9, "us"), ("ss_cold", 1.1, "us"), ("ff_hot", 0.8, "us")]}
        netlists = {"macro_wake": {"layout"}}
        lines = datasheet.results_lines(rows, values, datasheet.MACRO_SCOPE, False, netlists)
        self.assertEqual(lines, [f"| macro_wake | at most 2 us | 1.10 us | ss_cold | {datasheet.DASH} | "
                                 f"{datasheet.DASH} | {datasheet.DASH} | {datasheet.DASH} | "
                                 f"whole macro, extracted, macro_wake bench |"])


class Overshoot(unittest.TestCase):

    def setUp(self):
        self.run = RunFolder()
        self.rows = [{"name": "wake", "figure": "wake.settle_us"},
                     {"name": "wake_lp", "figure": "wake.settle_us", "at": {"lp": 1, "lphold": 1}},
                     {"name": "wake_lp_to_full", "figure": "wake.settle_us", "at": {"lp": 0, "lphold": 1}},
                     {"name": "gain", "figure": "dcgain.gain_db"}]

    def tearDown(self):
        self.run.close()

    def write(self, figures):
        for folder, value in figures.items():
            self.run.post(folder, f"settle_us = 0.7\ncold_overshoot_mv = {value}\nheld_cc_mv = -9\n")

    def test_worst_by_speed_of_the_first_wake(self):
        figures = {"tt": 450.0, "ss_cold": 120.0, "ff_hot": 920.0,
                   "tt_lp_1_lphold_1": 300.0, "ss_cold_lp_1_lphold_1": 80.0, "ff_hot_lp_1_lphold_1": 610.0,
                   "tt_lp_0_lphold_1": 310.0, "ss_cold_lp_0_lphold_1": 90.0, "ff_hot_lp_0_lphold_1": 640.0}
        self.write(figures)
        speeds = datasheet.cold_overshoots(self.run.path, self.rows)
        self.assertEqual(len(speeds["full speed"]), 3)
        self.assertEqual(len(speeds["low power"]), 6)
        self.assertEqual(datasheet.worst(speeds["full speed"]), ("ff_hot", 920.0))
        self.assertEqual(datasheet.worst(speeds["low power"]), ("ff_hot lp=0 lphold=1", 640.0))
        text = datasheet.overshoot_text(speeds, "signoff run x")
        self.assertIn("920 mV at full speed (wake bench, run ff_hot)", text)
        self.assertIn("640 mV at low power", text)

    def test_worst_in_both_orders(self):
        for entries in ([("a", 300.0), ("b", -500.0)], [("b", -500.0), ("a", 300.0)]):
            self.assertEqual(datasheet.worst(entries), ("b", -500.0))
        with self.assertRaises(DatasheetError):
            datasheet.worst([])

    def test_missing_or_garbled_log_fails(self):
        self.write({"tt": 450.0, "ss_cold": 120.0})
        with self.assertRaisesRegex(DatasheetError, "ff_hot"):
            datasheet.cold_overshoots(self.run.path, self.rows[:1])
        self.write({"ff_hot": "9x"})
        with self.assertRaisesRegex(DatasheetError, "garbled"):
            datasheet.cold_overshoots(self.run.path, self.rows[:1])
        self.run.post("ff_hot", "settle_us = 0.7\n")
        with self.assertRaisesRegex(DatasheetError, "cold_overshoot_mv"):
            datasheet.cold_overshoots(self.run.path, self.rows[:1])

    def test_no_wake_row_fails(self):
        with self.assertRaisesRegex(DatasheetError, "wake"):
            datasheet.cold_overshoots(self.run.path, self.rows[3:])

    def test_table_row_of_the_overshoot(self):
        rows = [{"name": "wake", "figure": "wake.settle_us", "max": 2.0, "unit": "us", "about": "settling"}]
        values = {"wake": [("tt", 0.7, "us"), ("ff_hot", 0.6, "us")]}
        overshoots = {"full speed": [("tt", 450.0), ("ff_hot", 920.0)], "low power": []}
        lines = datasheet.table_lines(rows, values, {}, overshoots=overshoots)
        by_name = {row[0]: row for row in cells(lines)[1:]}
        overshoot = by_name["overshoot of VOUT in the wake after power-up reset"]
        self.assertEqual(overshoot[1:9], ["printed", "450", "450", "920"] + [datasheet.DASH] * 4)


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

    def test_low_power_wake_is_its_own_folder(self):
        self.run.wake("tt", *two_wakes())
        t, pd, rst_n, vout, ready = two_wakes()
        self.run.wake("tt", t, pd, rst_n, vout, np.where(t > 5e-6 + 2.05e-6, 1.8, 0.0),
                      folder=datasheet.WAKE_FOLDER_LP)
        full = datasheet.wake_traces(self.run.path, ["tt"])["tt"]
        low = datasheet.wake_traces(self.run.path, ["tt"], datasheet.WAKE_FOLDER_LP)["tt"]
        self.assertAlmostEqual(full[0][np.argmax(full[2] > 0.9)], 1.5e-6, delta=2e-9)
        self.assertAlmostEqual(low[0][np.argmax(low[2] > 0.9)], 2.05e-6, delta=2e-9)
        with self.assertRaises(DatasheetError):
            datasheet.wake_traces(self.run.path, ["ff_hot"], datasheet.WAKE_FOLDER_LP)

    def test_plots_are_png(self):
        self.run.wake("tt", *two_wakes())
        self.run.loop("tt")
        self.run.wake("tt", *two_wakes(), folder=datasheet.WAKE_FOLDER_LP)
        self.run.loop("tt", folder=datasheet.LOOP_FOLDER_LP)
        wakes = datasheet.wake_traces(self.run.path, ["tt"])
        wakes_lp = datasheet.wake_traces(self.run.path, ["tt"], datasheet.WAKE_FOLDER_LP)
        loops = datasheet.loop_traces(self.run.path, ["tt"])
        loops_lp = datasheet.loop_traces(self.run.path, ["tt"], datasheet.LOOP_FOLDER_LP)
        for plot, traces, low, name in [(datasheet.plot_wake, wakes, wakes_lp, "wake.png"),
                                        (datasheet.plot_loop, loops, loops_lp, "loop.png")]:
            path = os.path.join(self.run.path, name)
            plot(traces, path, low)
            with open(path, "rb") as stream:
                self.assertEqual(stream.read(8), b"\x89PNG\r\n\x1a\n")


if __name__ == "__main__":
    unittest.main()
