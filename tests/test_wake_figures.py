import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "scripts", "wake_figures.py")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
from wake_figures import COLUMNS, MAIN_COLUMNS, main_wake_figures, wake_figures  # noqa: E402

VDD = 1.8
TAU = 100e-9
EDGE = 1e-9
RAMP = 20e-9
US = 1e-6
NS = 1e-9


class Wake:
    """Output of one wake: held until release, then first order, with an optional overshoot."""

    def __init__(self, initial, final, delay=0.6 * US, overshoot=0.0, ready=1.5 * US):
        self.initial = initial
        self.final = final
        self.delay = delay
        self.overshoot = overshoot
        self.ready = ready

    def settle(self):
        if self.overshoot:
            return self.delay + RAMP + TAU * math.log(self.overshoot / 1e-3)
        return self.delay + TAU * math.log(abs(self.final - self.initial) / 1e-3)

    def output(self, t, start):
        release = start + self.delay
        if not self.overshoot:
            decay = np.exp(-np.maximum(t - release, 0) / TAU)
            return self.final + (self.initial - self.final) * decay
        peak = self.final + math.copysign(self.overshoot, self.final - self.initial)
        rising = self.initial + (peak - self.initial) * np.clip((t - release) / RAMP, 0, 1)
        decay = np.exp(-np.maximum(t - release - RAMP, 0) / TAU)
        return np.where(t < release + RAMP, rising, self.final + (peak - self.final) * decay)


def logic(t, initial, events):
    """A logic line that starts at initial (0 or 1) and takes each (time, value) of events with a 1 ns edge."""
    times = [t[0]]
    values = [initial]
    state = initial
    for time, value in sorted(events):
        times += [time, time + EDGE]
        values += [state, value]
        state = value
    times.append(t[-1])
    values.append(state)
    return VDD * np.interp(t, times, values)


def held(t, awake, cold_entry, main_start, error, kick, shift=0.0):
    """A held node: a 4 mV ramp over the last 0.5 us awake, a kick after entry, then drift to the held error.

    The main wake settles shift away from the level before the sleep.
    """
    times = [t[0], cold_entry - 0.5 * US, cold_entry, cold_entry + 2 * NS, cold_entry + 3 * NS, main_start,
             main_start + 0.2 * US, main_start + 0.3 * US, t[-1]]
    values = [awake, awake, awake + 4e-3, awake + 4e-3, awake + kick, awake + 2e-3 + error,
              awake + 2e-3 + error, awake + shift, awake + shift]
    return np.interp(t, times, values)


def record(reset=True, rst_release=0.2 * US, cold_start=0.5 * US, cold_entry=10.5 * US,
           main_start=110.5 * US, reset_entry=114 * US, reset_start=114.5 * US, end=117 * US,
           cold=None, main=None, rescue=None, held_errors=(12e-3, -7e-3, 9e-3),
           amp_delays=(1 * NS, 1.5 * NS), hold_gaps=(3 * NS, 5 * NS), bias_gaps=(4 * NS, 2 * NS),
           extra_wake=None, shifts=(0.0, 0.0, 0.0)):
    """Synthetic wake record with the main deck's timeline by default.

    hold_gaps and bias_gaps are the gaps between the control falls at each sleep
    entry, in order. A None in amp_delays leaves AMP_EN high after that entry.
    """
    cold = cold or Wake(0.0, 0.75)
    main = main or Wake(0.0, 1.2, overshoot=25e-3)
    rescue = rescue or Wake(1.2, 0.75, overshoot=30e-3, ready=1.4 * US)
    if not reset:
        reset_entry = reset_start = None

    entries = [cold_entry] + ([reset_entry] if reset_entry is not None else [])
    wakes = [(cold_start, cold), (main_start, main)] + ([(reset_start, rescue)] if reset_start is not None else [])
    if extra_wake:
        entries.append(extra_wake[1])
        wakes.append((extra_wake[0], Wake(0.0, 0.0, ready=0.2 * US)))

    # a fine grid through every wake and every breakpoint, so that edges interpolate exactly
    pieces = [np.arange(0, end, 50 * NS), [end]]
    for start, _ in wakes:
        pieces.append(np.arange(start - 0.6 * US, min(start + 4 * US, end), NS))
    points = [rst_release, cold_start, cold_entry, cold_entry - 0.5 * US, main_start, main_start + 0.2 * US,
              main_start + 0.3 * US]
    points += entries + [start for start, _ in wakes]
    for start, wave in wakes:
        points += [start + wave.delay, start + wave.delay + RAMP, start + wave.ready]
    for point in list(points):
        points += [point + EDGE, point + 2 * NS, point + 3 * NS]
    for index, entry in enumerate(entries[:2]):
        if amp_delays[index] is not None:
            amp = entry + amp_delays[index]
            hold = amp + hold_gaps[index]
            points += [amp, amp + EDGE, hold, hold + EDGE, hold + bias_gaps[index], hold + bias_gaps[index] + EDGE]
    t = np.concatenate(pieces + [[point for point in points if 0 <= point <= end]])
    t = np.unique(np.round(t[t <= end] / 1e-15) * 1e-15)

    # controls
    pd_events = [(cold_start, 0), (cold_entry, 1), (main_start, 0)]
    rst_events = [(rst_release, 1)] + ([(reset_entry, 0), (reset_start, 1)] if reset else [])
    if extra_wake:
        pd_events += [(extra_wake[0], 0), (extra_wake[1], 1)]
    ready_events = []
    amp_events, hold_events, bias_events = [], [], []
    for start, wave in wakes:
        ready_events.append((start + wave.ready, 1))
        bias_events.append((start + 0.1 * US, 1))
        hold_events.append((start + 0.35 * US, 1))
        amp_events.append((start + 0.5 * US, 1))
    for index, entry in enumerate(entries):
        ready_events.append((entry, 0))
        if index < 2 and amp_delays[index] is None:
            continue
        amp = entry + (amp_delays[index] if index < 2 else NS)
        hold = amp + (hold_gaps[index] if index < 2 else 3 * NS)
        amp_events.append((amp, 0))
        hold_events.append((hold, 0))
        bias_events.append((hold + (bias_gaps[index] if index < 2 else 3 * NS), 0))

    # the output follows each wake through its window and sits at a sleep level outside
    vout = np.zeros_like(t)
    out = 0.9 - 0.2 * (t - cold_entry) / (100 * US)
    for start, wave in sorted(wakes):
        stop = min([entry for entry in entries if entry > start] + [end])
        awake = (t >= start) & (t <= stop + 10 * NS)
        vout = np.where(awake, wave.output(t, start), vout)
        out = np.where(awake & (t >= start + 0.5 * US), vout, out)
        if reset and start == main_start:
            vout = np.where((t > stop) & (t < reset_start), main.final, vout)

    # held nodes, with the mirror's source drifting 0.2 V in sleep
    source = np.interp(t, [t[0], cold_entry, main_start, main_start + 0.2 * US, main_start + 0.3 * US, t[-1]],
                       [1.0, 1.0, 0.8, 0.8, 1.0, 1.0])
    vbn_error, mirror_error, cc_error = held_errors
    return {
        "time": t,
        "v(vout)": vout,
        "v(out)": out,
        "v(pd)": logic(t, 1, pd_events),
        "v(rst_n)": logic(t, 0, rst_events),
        "v(ready)": logic(t, 0, ready_events),
        "v(xdut.vbn_s)": held(t, 0.5, cold_entry, main_start, -vbn_error, 0.43, shifts[0]),
        "v(xdut.xota.mir)": source + held(t, -0.7, cold_entry, main_start, mirror_error, 0.05, shifts[1]),
        "v(xdut.xota.src3)": source,
        "v(xdut.xota.zc)": out + held(t, 0.6, cold_entry, main_start, cc_error, -0.1, shifts[2]),
        "v(xdut.amp_en)": logic(t, 0, amp_events),
        "v(xdut.xhold.hold_on)": logic(t, 0, hold_events),
        "v(xdut.bias_en)": logic(t, 0, bias_events),
    }


def write(path, table, columns=COLUMNS):
    np.savetxt(path, np.column_stack([table[name] for name in columns]), header=" ".join(columns),
               comments="", fmt="%.11e")


def main_record(**options):
    """The synthetic record cut to the output, PD and READY, ending 3.5 us after the main wake starts."""
    options = dict(dict(reset=False, end=114 * US), **options)
    full = record(**options)
    return {name: full[name] for name in MAIN_COLUMNS}


class Settling(unittest.TestCase):
    def test_main_deck(self):
        figures = wake_figures(record(), reset=True)
        main = Wake(0.0, 1.2, overshoot=25e-3)
        cold = Wake(0.0, 0.75)
        rescue = Wake(1.2, 0.75, overshoot=30e-3, ready=1.4 * US)
        expected = {
            "settle_us": main.settle() / US, "ready_us": 1.5, "ready_margin_us": 1.5 - main.settle() / US,
            "overshoot_mv": 25.0,
            "cold_settle_us": cold.settle() / US, "cold_ready_us": 1.5, "cold_margin_us": 1.5 - cold.settle() / US,
            "cold_overshoot_mv": 0.0,
            "reset_settle_us": rescue.settle() / US, "reset_ready_us": 1.4,
            "reset_margin_us": 1.4 - rescue.settle() / US, "reset_overshoot_mv": 30.0,
        }
        for name, value in expected.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(figures[name], value, delta=0.002 if name.endswith("_us") else 0.01)

    def test_figure_names(self):
        names = ["settle_us", "ready_us", "ready_margin_us", "overshoot_mv", "cold_settle_us", "cold_ready_us",
                 "cold_margin_us", "cold_overshoot_mv"]
        tail = ["held_vbn_mv", "held_mirror_mv", "held_cc_mv", "held_vbn_final_mv", "held_mirror_final_mv",
                "held_cc_final_mv", "release_us", "ota_settle_us", "entry_hold_ns",
                "entry_bias_ns"]
        reset = ["reset_settle_us", "reset_ready_us", "reset_margin_us", "reset_overshoot_mv"]
        self.assertEqual(list(wake_figures(record(), reset=True)), names + reset + tail)
        self.assertEqual(list(wake_figures(record(reset=False, end=113 * US))), names + tail)

    def test_second_deck_without_reset(self):
        cold = Wake(0.0, 1.2, delay=0.7 * US, ready=1.6 * US)
        main = Wake(0.0, 0.75, overshoot=40e-3)
        figures = wake_figures(record(reset=False, end=113 * US, cold=cold, main=main))
        self.assertAlmostEqual(figures["cold_settle_us"], 0.7 + 0.1 * math.log(1200), delta=0.002)
        self.assertAlmostEqual(figures["cold_ready_us"], 1.6, delta=0.002)
        self.assertAlmostEqual(figures["settle_us"], 0.6 + 0.02 + 0.1 * math.log(40), delta=0.002)
        self.assertAlmostEqual(figures["overshoot_mv"], 40.0, delta=0.01)

    def test_events_are_read_off_the_record(self):
        moved = record(rst_release=1 * US, cold_start=2 * US, cold_entry=7 * US, main_start=60 * US,
                       reset_entry=64 * US, reset_start=65 * US, end=68 * US)
        figures = wake_figures(moved, reset=True)
        self.assertAlmostEqual(figures["settle_us"], Wake(0.0, 1.2, overshoot=25e-3).settle() / US, delta=0.002)
        self.assertAlmostEqual(figures["cold_ready_us"], 1.5, delta=0.002)
        self.assertAlmostEqual(figures["reset_ready_us"], 1.4, delta=0.002)
        self.assertAlmostEqual(figures["held_vbn_mv"], -12.0, delta=0.01)

    def test_slow_cold_and_fast_main_are_not_swapped(self):
        figures = wake_figures(record(cold=Wake(0.0, 0.75, delay=1.1 * US, ready=2.2 * US),
                                      main=Wake(0.0, 1.2, delay=0.3 * US, ready=0.9 * US)), reset=True)
        self.assertAlmostEqual(figures["cold_settle_us"], 1.1 + 0.1 * math.log(750), delta=0.002)
        self.assertAlmostEqual(figures["cold_ready_us"], 2.2, delta=0.002)
        self.assertAlmostEqual(figures["settle_us"], 0.3 + 0.1 * math.log(1200), delta=0.002)
        self.assertAlmostEqual(figures["ready_us"], 0.9, delta=0.002)

    def test_early_ready_gives_negative_margin(self):
        figures = wake_figures(record(main=Wake(0.0, 1.2, delay=1.2 * US, ready=1.3 * US)), reset=True)
        self.assertAlmostEqual(figures["ready_margin_us"], 1.3 - 1.2 - 0.1 * math.log(1200), delta=0.002)
        self.assertLess(figures["ready_margin_us"], -0.5)

    def test_late_movement_reads_as_the_whole_window(self):
        # an output still moving at the window's end, and a short excursion just before it
        for name, start, stop in [("moving", 113.8 * US, 114.0001 * US), ("excursion", 113.75 * US, 113.77 * US)]:
            with self.subTest(name):
                data = record()
                late = (data["time"] > start) & (data["time"] < stop)
                data["v(vout)"] = data["v(vout)"] + np.where(late, 0.01, 0.0)
                with contextlib.redirect_stderr(io.StringIO()) as notes:
                    figures = wake_figures(data, reset=True)
                self.assertAlmostEqual(figures["settle_us"], 3.5, delta=0.002)
                self.assertIn("not settled", notes.getvalue())

    def test_repeated_time_keeps_the_last_sample(self):
        data = record()
        index = int(np.searchsorted(data["time"], 111.5 * US))
        for name in data:
            data[name] = np.insert(data[name], index, data[name][index])
        data["v(vout)"][index] = 5.0
        figures = wake_figures(data, reset=True)
        self.assertAlmostEqual(figures["settle_us"], Wake(0.0, 1.2, overshoot=25e-3).settle() / US, delta=0.002)


class Overshoot(unittest.TestCase):
    def test_only_the_step_direction_counts(self):
        # a dip below the start of a rising step is no overshoot
        data = record(main=Wake(0.0, 1.2))
        dip = (data["time"] > 110.6 * US) & (data["time"] < 110.7 * US)
        data["v(vout)"] = np.where(dip, -0.2, data["v(vout)"])
        self.assertAlmostEqual(wake_figures(data, reset=True)["overshoot_mv"], 0.0, delta=1e-3)

    def test_falling_step_counts_below_final(self):
        figures = wake_figures(record(rescue=Wake(1.2, 0.75, overshoot=60e-3)), reset=True)
        self.assertAlmostEqual(figures["reset_overshoot_mv"], 60.0, delta=0.01)

    def test_excursion_above_a_falling_step_is_no_overshoot(self):
        data = record(rescue=Wake(1.2, 0.75))
        kick = (data["time"] > 114.6 * US) & (data["time"] < 114.7 * US)
        data["v(vout)"] = np.where(kick, 1.5, data["v(vout)"])
        self.assertAlmostEqual(wake_figures(data, reset=True)["reset_overshoot_mv"], 0.0, delta=1e-3)

    def test_cold_overshoot(self):
        figures = wake_figures(record(cold=Wake(0.0, 0.75, overshoot=80e-3)), reset=True)
        self.assertAlmostEqual(figures["cold_overshoot_mv"], 80.0, delta=0.01)
        self.assertAlmostEqual(figures["overshoot_mv"], 25.0, delta=0.01)

    def test_kick_without_a_step_counts_either_way(self):
        for kick in (0.05, -0.08):
            with self.subTest(kick=kick):
                data = record(rescue=Wake(1.2, 1.2))
                pulse = (data["time"] > 115 * US) & (data["time"] < 115.1 * US)
                data["v(vout)"] = np.where(pulse, 1.2 + kick, data["v(vout)"])
                figures = wake_figures(data, reset=True)
                self.assertAlmostEqual(figures["reset_overshoot_mv"], abs(kick) * 1e3, delta=0.01)


class HeldErrors(unittest.TestCase):
    def test_known_errors(self):
        figures = wake_figures(record(), reset=True)
        self.assertAlmostEqual(figures["held_vbn_mv"], -12.0, delta=0.01)
        self.assertAlmostEqual(figures["held_mirror_mv"], -7.0, delta=0.01)
        self.assertAlmostEqual(figures["held_cc_mv"], 9.0, delta=0.01)

    def test_other_errors(self):
        figures = wake_figures(record(held_errors=(-3e-3, 20e-3, 0.0), reset=False, end=113 * US))
        self.assertAlmostEqual(figures["held_vbn_mv"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["held_mirror_mv"], 20.0, delta=0.01)
        self.assertAlmostEqual(figures["held_cc_mv"], 0.0, delta=0.01)

    def test_errors_against_the_settled_level(self):
        # the level before the sleep is 2 mV above the settled one in the synthetic record
        figures = wake_figures(record(), reset=True)
        self.assertAlmostEqual(figures["held_vbn_final_mv"], -10.0, delta=0.01)
        self.assertAlmostEqual(figures["held_mirror_final_mv"], -5.0, delta=0.01)
        self.assertAlmostEqual(figures["held_cc_final_mv"], 11.0, delta=0.01)

    def test_speed_change_moves_only_the_settled_errors(self):
        for shifts, mirror, cc in [((0.0, 30e-3, -90e-3), -35.0, 101.0), ((0.0, -30e-3, 90e-3), 25.0, -79.0)]:
            with self.subTest(shifts=shifts):
                figures = wake_figures(record(shifts=shifts), reset=True)
                self.assertAlmostEqual(figures["held_mirror_mv"], -7.0, delta=0.01)
                self.assertAlmostEqual(figures["held_cc_mv"], 9.0, delta=0.01)
                self.assertAlmostEqual(figures["held_vbn_final_mv"], -10.0, delta=0.01)
                self.assertAlmostEqual(figures["held_mirror_final_mv"], mirror, delta=0.01)
                self.assertAlmostEqual(figures["held_cc_final_mv"], cc, delta=0.01)

    def test_release_and_amplifier_part(self):
        # AMP_EN rises 0.5 us after the PD fall, the output moves 0.6 us after it
        main = Wake(0.0, 1.2, delay=0.6 * US)
        figures = wake_figures(record(main=main), reset=True)
        self.assertAlmostEqual(figures["release_us"], 0.5, delta=0.002)
        self.assertAlmostEqual(figures["ota_settle_us"], main.settle() / US - 0.5, delta=0.002)

    def test_no_release_fails(self):
        data = record()
        data["v(xdut.amp_en)"] = np.where(data["time"] > 110 * US, 0.0, data["v(xdut.amp_en)"])
        with self.assertRaisesRegex(ValueError, "AMP_EN did not rise"):
            wake_figures(data, reset=True)

    def test_short_wake_before_the_sleep_fails(self):
        data = record(extra_wake=(50 * US, 50.3 * US))
        with self.assertRaisesRegex(ValueError, "awake for less than"):
            wake_figures(data, reset=True)


class EntryOrder(unittest.TestCase):
    def test_worst_gap_in_either_entry(self):
        figures = wake_figures(record(hold_gaps=(3 * NS, 5 * NS), bias_gaps=(4 * NS, 2 * NS)), reset=True)
        self.assertAlmostEqual(figures["entry_hold_ns"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["entry_bias_ns"], 2.0, delta=0.01)
        figures = wake_figures(record(hold_gaps=(5 * NS, 3 * NS), bias_gaps=(2 * NS, 4 * NS)), reset=True)
        self.assertAlmostEqual(figures["entry_hold_ns"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["entry_bias_ns"], 2.0, delta=0.01)

    def test_gaps_count_from_the_amp_en_fall(self):
        figures = wake_figures(record(amp_delays=(6 * NS, 0.5 * NS), hold_gaps=(4 * NS, 4.5 * NS)), reset=True)
        self.assertAlmostEqual(figures["entry_hold_ns"], 4.0, delta=0.01)

    def test_wrong_order_is_negative(self):
        figures = wake_figures(record(amp_delays=(1 * NS, 4 * NS), hold_gaps=(3 * NS, -2 * NS),
                                      bias_gaps=(4 * NS, -1.5 * NS)), reset=True)
        self.assertAlmostEqual(figures["entry_hold_ns"], -2.0, delta=0.01)
        self.assertAlmostEqual(figures["entry_bias_ns"], -1.5, delta=0.01)

    def test_single_entry_without_reset(self):
        figures = wake_figures(record(reset=False, end=113 * US, hold_gaps=(6 * NS, 1 * NS),
                                      bias_gaps=(7 * NS, 1 * NS)))
        self.assertAlmostEqual(figures["entry_hold_ns"], 6.0, delta=0.01)
        self.assertAlmostEqual(figures["entry_bias_ns"], 7.0, delta=0.01)

    def test_fall_just_before_the_pd_crossing_counts(self):
        figures = wake_figures(record(amp_delays=(-0.3 * NS, 1 * NS), hold_gaps=(2.5 * NS, 5 * NS)), reset=True)
        self.assertAlmostEqual(figures["entry_hold_ns"], 2.5, delta=0.01)

    def test_glitch_in_sleep_is_not_the_entry(self):
        data = record(hold_gaps=(3 * NS, 5 * NS), bias_gaps=(4 * NS, 2 * NS))
        glitch = (data["time"] > 50 * US) & (data["time"] < 50.1 * US)
        data["v(xdut.xhold.hold_on)"] = np.where(glitch, VDD, data["v(xdut.xhold.hold_on)"])
        figures = wake_figures(data, reset=True)
        self.assertAlmostEqual(figures["entry_hold_ns"], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["entry_bias_ns"], 2.0, delta=0.01)

    def test_control_that_never_falls_fails(self):
        with self.assertRaisesRegex(ValueError, "AMP_EN did not fall"):
            wake_figures(record(amp_delays=(1 * NS, None)), reset=True)


class Failures(unittest.TestCase):
    def test_missing_columns(self):
        for name in COLUMNS:
            data = record()
            del data[name]
            with self.subTest(name=name), self.assertRaisesRegex(ValueError, "lacks"):
                wake_figures(data, reset=True)

    def test_no_reset_release(self):
        data = record()
        data["v(rst_n)"] = np.full_like(data["time"], VDD)
        with self.assertRaisesRegex(ValueError, "RST_N never rises"):
            wake_figures(data)

    def test_rst_n_never_high(self):
        data = record()
        data["v(rst_n)"] = np.zeros_like(data["time"])
        with self.assertRaises(ValueError):
            wake_figures(data)

    def test_no_main_wake(self):
        data = record(reset=False, end=113 * US)
        data["v(pd)"] = np.where(data["time"] > 100 * US, VDD, data["v(pd)"])
        with self.assertRaisesRegex(ValueError, "no PD fall after the sleep entry"):
            wake_figures(data)

    def test_no_sleep_entry(self):
        data = record(reset=False, end=113 * US)
        data["v(pd)"] = np.where(data["time"] > 5 * US, 0.0, data["v(pd)"])
        with self.assertRaises(ValueError):
            wake_figures(data)

    def test_reset_asked_of_a_record_without_it(self):
        with self.assertRaisesRegex(ValueError, "RST_N fall after the main wake"):
            wake_figures(record(reset=False, end=113 * US), reset=True)

    def test_ready_never_rises(self):
        for window, (low, high) in {"main wake": (110.5, 114), "cold wake": (0.5, 10.5),
                                    "wake from RST_N release": (114.5, 117)}.items():
            with self.subTest(window=window):
                data = record()
                inside = (data["time"] > low * US) & (data["time"] <= high * US + EDGE)
                data["v(ready)"] = np.where(inside, 0.0, data["v(ready)"])
                with self.assertRaisesRegex(ValueError, f"READY did not rise in the {window}"):
                    wake_figures(data, reset=True)

    def test_ready_after_the_sleep_entry_fails(self):
        data = record()
        late = (data["time"] > 0.5 * US) & (data["time"] <= 10.5 * US + EDGE)
        pulse = (data["time"] > 10.6 * US) & (data["time"] < 10.8 * US)
        data["v(ready)"] = np.where(late, 0.0, np.where(pulse, VDD, data["v(ready)"]))
        with self.assertRaisesRegex(ValueError, "READY did not rise in the cold wake"):
            wake_figures(data, reset=True)

    def test_ready_high_at_the_start_fails(self):
        data = record()
        data["v(ready)"] = np.where((data["time"] > 100 * US) & (data["time"] < 112 * US), VDD, data["v(ready)"])
        with self.assertRaisesRegex(ValueError, "already high"):
            wake_figures(data, reset=True)

    def test_short_window_fails(self):
        data = record(reset_entry=111 * US, reset_start=111.5 * US,
                      main=Wake(0.0, 1.2, delay=0.1 * US, ready=0.3 * US))
        with self.assertRaisesRegex(ValueError, "too short to judge"):
            wake_figures(data, reset=True)

    def test_backwards_time_fails(self):
        data = record()
        data["time"] = data["time"].copy()
        data["time"][1000] = data["time"][998]
        with self.assertRaisesRegex(ValueError, "backwards"):
            wake_figures(data, reset=True)


class MainWakeOnly(unittest.TestCase):
    def test_known_answer(self):
        figures = main_wake_figures(main_record())
        settle = Wake(0.0, 1.2, overshoot=25e-3).settle() / US
        self.assertAlmostEqual(figures["settle_us"], settle, delta=0.002)
        self.assertAlmostEqual(figures["ready_us"], 1.5, delta=0.002)
        self.assertAlmostEqual(figures["ready_margin_us"], 1.5 - settle, delta=0.002)
        self.assertAlmostEqual(figures["overshoot_mv"], 25.0, delta=0.01)
        self.assertAlmostEqual(figures["sleep_us"], 100.0, delta=0.002)

    def test_agrees_with_the_whole_record(self):
        data = record(reset=False, end=113 * US)
        whole = wake_figures(data)
        alone = main_wake_figures({name: data[name] for name in MAIN_COLUMNS})
        for name in ["settle_us", "ready_us", "ready_margin_us", "overshoot_mv"]:
            with self.subTest(name=name):
                self.assertAlmostEqual(alone[name], whole[name], delta=1e-9)

    def test_slow_cold_and_fast_main_are_not_swapped(self):
        for cold, main, settle in [(Wake(0.0, 0.75, delay=1.1 * US, ready=2.2 * US),
                                    Wake(0.0, 1.2, delay=0.3 * US, ready=0.9 * US), 0.3 + 0.1 * math.log(1200)),
                                   (Wake(0.0, 0.75, delay=0.3 * US, ready=0.9 * US),
                                    Wake(0.0, 1.2, delay=1.1 * US, ready=2.2 * US), 1.1 + 0.1 * math.log(1200))]:
            with self.subTest(settle=settle):
                figures = main_wake_figures(main_record(cold=cold, main=main))
                self.assertAlmostEqual(figures["settle_us"], settle, delta=0.002)
                self.assertAlmostEqual(figures["ready_us"], main.ready / US, delta=0.002)

    def test_early_ready_gives_negative_margin(self):
        figures = main_wake_figures(main_record(main=Wake(0.0, 1.2, delay=1.2 * US, ready=1.3 * US)))
        self.assertAlmostEqual(figures["ready_margin_us"], 1.3 - 1.2 - 0.1 * math.log(1200), delta=0.002)

    def test_shorter_sleep(self):
        figures = main_wake_figures(main_record(cold_entry=40.5 * US))
        self.assertAlmostEqual(figures["sleep_us"], 70.0, delta=0.002)

    def test_missing_columns(self):
        for name in MAIN_COLUMNS:
            data = main_record()
            del data[name]
            with self.subTest(name=name), self.assertRaisesRegex(ValueError, "lacks"):
                main_wake_figures(data)

    def test_pd_never_high(self):
        data = main_record()
        data["v(pd)"] = np.zeros_like(data["time"])
        with self.assertRaisesRegex(ValueError, "PD is never high"):
            main_wake_figures(data)

    def test_pd_never_falls(self):
        data = main_record()
        data["v(pd)"] = np.full_like(data["time"], VDD)
        with self.assertRaisesRegex(ValueError, "PD never falls"):
            main_wake_figures(data)

    def test_no_sleep_before_the_wake(self):
        data = main_record()
        data["v(pd)"] = np.where(data["time"] > 5 * US, 0.0, data["v(pd)"])
        with self.assertRaisesRegex(ValueError, "no sleep entry"):
            main_wake_figures(data)

    def test_ready_never_rises(self):
        data = main_record()
        data["v(ready)"] = np.where(data["time"] > 110 * US, 0.0, data["v(ready)"])
        with self.assertRaisesRegex(ValueError, "READY did not rise in the wake"):
            main_wake_figures(data)

    def test_ready_high_at_the_start_fails(self):
        data = main_record()
        data["v(ready)"] = np.where(data["time"] > 100 * US, VDD, data["v(ready)"])
        with self.assertRaisesRegex(ValueError, "already high"):
            main_wake_figures(data)


class CommandLine(unittest.TestCase):
    def run_script(self, folder, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=folder)
        return subprocess.run([sys.executable, SCRIPT, *arguments], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    def test_prints_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "wake.txt"), record())
            run = self.run_script(folder, "wake.txt", "--reset")
            self.assertEqual(run.returncode, 0, run.stderr)
            figures = dict(line.split(" = ") for line in run.stdout.splitlines())
            self.assertEqual(len(figures), 22)
            self.assertAlmostEqual(float(figures["held_vbn_mv"]), -12.0, delta=0.01)
            self.assertAlmostEqual(float(figures["reset_ready_us"]), 1.4, delta=0.002)

    def test_default_record_and_no_reset(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "wake.txt"), record(reset=False, end=113 * US))
            run = self.run_script(folder)
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertNotIn("reset_", run.stdout)
            self.assertIn("settle_us = ", run.stdout)

    def test_main_only(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "macro_wake.txt"), main_record(), MAIN_COLUMNS)
            run = self.run_script(folder, "macro_wake.txt", "--main-only")
            self.assertEqual(run.returncode, 0, run.stderr)
            figures = dict(line.split(" = ") for line in run.stdout.splitlines())
            self.assertEqual(sorted(figures), ["overshoot_mv", "ready_margin_us", "ready_us", "settle_us", "sleep_us"])
            self.assertAlmostEqual(float(figures["ready_us"]), 1.5, delta=0.002)

    def test_main_only_needs_its_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            data = main_record()
            del data["v(ready)"]
            write(os.path.join(folder, "macro_wake.txt"), data, ["time", "v(vout)", "v(pd)"])
            run = self.run_script(folder, "macro_wake.txt", "--main-only")
            self.assertNotEqual(run.returncode, 0)
            self.assertIn("lacks v(ready)", run.stderr)
            self.assertEqual(run.stdout, "")

    def test_main_only_and_reset_refused_together(self):
        with tempfile.TemporaryDirectory() as folder:
            write(os.path.join(folder, "macro_wake.txt"), main_record(), MAIN_COLUMNS)
            run = self.run_script(folder, "macro_wake.txt", "--main-only", "--reset")
            self.assertNotEqual(run.returncode, 0)
            self.assertEqual(run.stdout, "")

    def test_bad_records_fail(self):
        cases = [("wake_short_row.txt", "--reset"), ("no_such_record.txt", "--reset"),
                 ("macro_wake_garbled.txt", "--main-only"), ("no_such_record.txt", "--main-only")]
        for name, option in cases:
            with self.subTest(record=name, option=option):
                run = self.run_script(CASES, os.path.join(CASES, name), option)
                self.assertNotEqual(run.returncode, 0)
                self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main()
