import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
from measure import read_table  # noqa: E402
from wake_figures import wake_figures  # noqa: E402

VDD = 1.8
TAU = 100e-9


def step(t, at, low, high, edge=1e-9):
    return low + (high - low) * np.clip((t - at) / edge, 0, 1)


def record(cold_ready=5.5e-6, warm_ready=2.1e-6, warm_final=1.2, warm_delay=1e-6):
    """PD low at 1 us, high at 10 us, low again at 20 us; first-order settling after a delay."""
    t = np.linspace(0, 25e-6, 250001)
    pd = VDD - step(t, 1e-6, 0, VDD) + step(t, 10e-6, 0, VDD) - step(t, 20e-6, 0, VDD)
    ready = (step(t, 1e-6 + cold_ready, 0, VDD) - step(t, 10e-6, 0, VDD)
             + step(t, 20e-6 + warm_ready, 0, VDD))
    out = np.where(t < 2e-6, 0.0, 0.75 * (1 - np.exp(-(t - 2e-6) / TAU)))
    out = np.where(t < 10.1e-6, out, 0.6)
    start = 20e-6 + warm_delay
    out = np.where(t < start, np.where(t < 15e-6, out, 0.0),
                   warm_final * (1 - np.exp(-(t - start) / TAU)))
    return {"time": t, "v(out)": out, "v(pd)": pd, "v(ready)": ready}


class WakeFigures(unittest.TestCase):
    def test_known_settling(self):
        figures = wake_figures(record())
        # 1.2 V step settles to 1 mV in tau ln(1200) after a 1 us delay
        self.assertAlmostEqual(figures["settle_us"], 1.0 + 0.1 * math.log(1200), delta=0.002)
        self.assertAlmostEqual(figures["ready_us"], 2.1, delta=0.002)
        self.assertAlmostEqual(figures["ready_margin_us"], 2.1 - 1.0 - 0.1 * math.log(1200), delta=0.003)
        # cold wake: 0.75 V step from 2 us, pd fell at 1 us
        self.assertAlmostEqual(figures["cold_settle_us"], 1.0 + 0.1 * math.log(750), delta=0.002)
        self.assertAlmostEqual(figures["cold_ready_us"], 5.5, delta=0.002)

    def test_early_ready_gives_negative_margin(self):
        figures = wake_figures(record(warm_ready=1.2e-6, warm_delay=1.5e-6))
        self.assertLess(figures["ready_margin_us"], -0.4)

    def test_cold_and_warm_are_not_swapped(self):
        slow_cold = wake_figures(record(cold_ready=8e-6))
        self.assertAlmostEqual(slow_cold["cold_ready_us"], 8.0, delta=0.002)
        self.assertAlmostEqual(slow_cold["ready_us"], 2.1, delta=0.002)

    def test_unsettled_output_reads_as_the_whole_window(self):
        data = record()
        data["v(out)"] = data["v(out)"] + np.where(data["time"] > 24.9e-6, 0.01, 0.0)
        figures = wake_figures(data)
        self.assertAlmostEqual(figures["settle_us"], 5.0, delta=0.002)

    def test_repeated_time_keeps_the_last_sample(self):
        data = record()
        index = 230000
        for name in data:
            data[name] = np.insert(data[name], index, data[name][index])
        data["v(out)"][index] = 5.0
        figures = wake_figures(data)
        self.assertAlmostEqual(figures["settle_us"], 1.0 + 0.1 * math.log(1200), delta=0.002)

    def test_backwards_time_fails(self):
        data = record()
        data["time"] = data["time"].copy()
        data["time"][1000] = data["time"][998]
        with self.assertRaises(ValueError):
            wake_figures(data)

    def test_missing_ready_fails(self):
        data = record()
        data["v(ready)"] = np.zeros_like(data["time"])
        with self.assertRaises(ValueError):
            wake_figures(data)

    def test_missing_column_fails(self):
        data = record()
        del data["v(ready)"]
        with self.assertRaises(KeyError):
            wake_figures(data)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "wake.txt")
            with open(path, "w") as stream:
                stream.write("time v(out) v(pd) v(ready)\n0 0 1.8\n")
            with self.assertRaises(ValueError):
                wake_figures(read_table(path))


if __name__ == "__main__":
    unittest.main()
