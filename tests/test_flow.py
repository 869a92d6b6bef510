import json
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import flow  # noqa: E402

CHECKS = os.path.join(CASES, "flow_checks.log")
ROUTE = os.path.join(CASES, "flow_route.json")


class FlowFiguresTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        with open(CHECKS) as stream:
            self.lines = stream.read().splitlines()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines, name="checks.log"):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
        return path

    def replaced(self, old, new):
        return [new if line == old else line for line in self.lines]

    def work(self, lines):
        work = tempfile.mkdtemp(dir=self.folder.name)
        logs = os.path.join(work, "logs", flow.STAGE)
        os.makedirs(logs)
        with open(os.path.join(logs, "7_lumba_checks.log"), "w") as stream:
            stream.write("\n".join(lines) + "\n")
        shutil.copy(ROUTE, os.path.join(logs, "5_2_route.json"))
        return work

    def test_known_answer(self):
        # drc 3 plus antenna 2, worst setup at slow, worst hold at fast
        values = flow.figures(self.work(self.lines))
        self.assertEqual(values["violations"], 5)
        self.assertAlmostEqual(values["setup_slack_ns"], 3.746665, places=6)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.1262155, places=7)

    def test_slacks_in_ns(self):
        slacks, antenna = flow.read_checks(CHECKS)
        self.assertEqual(antenna, 2)
        self.assertAlmostEqual(slacks["slow"]["hold"], 0.5068976, places=7)
        self.assertAlmostEqual(slacks["fast"]["setup"], 4.555684, places=6)

    def test_worst_corner_in_both_orders(self):
        for slow, fast in (("-2.0e-10", "1.0e-10"), ("1.0e-10", "-2.0e-10")):
            lines = [f"lumba corner slow hold_s {slow}" if line.startswith("lumba corner slow hold_s")
                     else f"lumba corner fast hold_s {fast}" if line.startswith("lumba corner fast hold_s")
                     else line for line in self.lines]
            self.assertAlmostEqual(flow.figures(self.work(lines))["hold_slack_ns"], -0.2, places=9)
        for slow, fast in (("2.0e-09", "7.0e-09"), ("7.0e-09", "2.0e-09")):
            lines = [f"lumba corner slow setup_s {slow}" if line.startswith("lumba corner slow setup_s")
                     else f"lumba corner fast setup_s {fast}" if line.startswith("lumba corner fast setup_s")
                     else line for line in self.lines]
            self.assertAlmostEqual(flow.figures(self.work(lines))["setup_slack_ns"], 2.0, places=9)

    def test_negative_setup_keeps_its_sign(self):
        lines = self.replaced("lumba corner fast setup_s 4.555684e-09", "lumba corner fast setup_s -1.5e-09")
        self.assertAlmostEqual(flow.figures(self.work(lines))["setup_slack_ns"], -1.5, places=9)

    def test_missing_corner(self):
        lines = [line for line in self.lines if not line.startswith("lumba corner fast hold_s")]
        with self.assertRaisesRegex(flow.FlowError, "no hold slack at the fast corner"):
            flow.read_checks(self.write(lines))

    def test_unconstrained_corner(self):
        lines = self.replaced("lumba corner slow setup_s 3.746665e-09", "lumba corner slow setup_s 1.000000e+30")
        with self.assertRaisesRegex(flow.FlowError, "no constrained setup path"):
            flow.read_checks(self.write(lines))

    def test_garbled_lines(self):
        for garbled in ("lumba corner slow setup_s 3.7e-09ns", "lumba corner slow setup_s nan",
                        "lumba antenna_nets -1", "lumba antenna_nets"):
            lines = self.replaced("lumba corner slow setup_s 3.746665e-09", garbled)
            with self.assertRaises(flow.FlowError, msg=garbled):
                flow.read_checks(self.write(lines))

    def test_repeated_and_extra_entries(self):
        for extra in ("lumba corner slow hold_s 1e-10", "lumba antenna_nets 0", "lumba corner typical setup_s 1e-9"):
            with self.assertRaises(flow.FlowError, msg=extra):
                flow.read_checks(self.write(self.lines + [extra]))

    def test_missing_antenna_count(self):
        lines = [line for line in self.lines if "antenna_nets" not in line]
        with self.assertRaisesRegex(flow.FlowError, "antenna"):
            flow.read_checks(self.write(lines))

    def test_missing_and_empty_files(self):
        absent = os.path.join(self.folder.name, "absent")
        with self.assertRaises(flow.FlowError):
            flow.read_checks(absent)
        with self.assertRaises(flow.FlowError):
            flow.read_route(absent)
        with self.assertRaises(flow.FlowError):
            flow.read_checks(self.write([]))

    def test_route_count(self):
        self.assertEqual(flow.read_route(ROUTE), 3)
        with open(ROUTE) as stream:
            metrics = json.load(stream)
        for bad in ({}, {"detailedroute__route__drc_errors": "3"}, {"detailedroute__route__drc_errors": -1},
                    {"detailedroute__route__drc_errors": 2.5}):
            path = self.write([json.dumps(bad)], "route.json")
            with self.assertRaises(flow.FlowError, msg=bad):
                flow.read_route(path)
        path = self.write([json.dumps(metrics)[:40]], "route.json")
        with self.assertRaises(flow.FlowError):
            flow.read_route(path)

    def test_missing_work_folder(self):
        with self.assertRaises(flow.FlowError):
            flow.figures(os.path.join(self.folder.name, "absent"))


if __name__ == "__main__":
    unittest.main()
