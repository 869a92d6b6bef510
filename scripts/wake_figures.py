"""Wake-up figures from the wake bench's record."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (average, crossing_times, drop_repeated_times, edge_time,  # noqa: E402
                     excursion, read_table, segment, settle_time, value_at, worst)

BAND = 1e-3
HOLD = 0.3e-6
HELD_AVERAGE = 0.5e-6
SHORTEST_WINDOW = 2 * HOLD

COLUMNS = ["time", "v(vout)", "v(out)", "v(pd)", "v(rst_n)", "v(ready)", "v(xdut.vbn_s)",
           "v(xdut.xota.mir)", "v(xdut.xota.src3)", "v(xdut.xota.zc)", "v(xdut.amp_en)",
           "v(xdut.xhold.hold_on)", "v(xdut.bias_en)"]
MAIN_COLUMNS = ["time", "v(vout)", "v(pd)", "v(ready)"]


def first_after(times, moment, what):
    later = [time for time in times if time > moment]
    if not later:
        raise ValueError(f"no {what} after {moment * 1e6:.3f} us")
    return later[0]


def last_before(times, moment, what):
    earlier = [time for time in times if time < moment]
    if not earlier:
        raise ValueError(f"no {what} before {moment * 1e6:.3f} us")
    return earlier[-1]


def settling(times, values, start, final):
    """Settling time from start to BAND of final over one window.

    An output that has not stayed HOLD seconds in the band by the end of its
    window is reported as settling at the window's end, a bound that fails the
    rows rather than a figure that could pass them.
    """
    end = times[-1]
    if abs(values[-1] - final) <= BAND:
        settle = settle_time(times, values, start, BAND, final)
        if start + settle <= end - HOLD:
            return settle
    print(f"note: output not settled {HOLD * 1e6:g} us before {end * 1e6:.3f} us", file=sys.stderr)
    return end - start


def wake(t, vout, ready, level, start, end, name):
    """Settling, READY and overshoot of one wake over [start, end]."""
    if end - start < SHORTEST_WINDOW:
        raise ValueError(f"the {name} window from {start * 1e6:.3f} us is {(end - start) * 1e6:.3f} us long, "
                         f"too short to judge")
    times, values = segment(t, vout, start, end)
    final = average(times, values, end - HOLD, end)
    settle = settling(times, values, start, final)

    if value_at(t, ready, start) > level:
        raise ValueError(f"READY is already high at the start of the {name}")
    try:
        ready_time = edge_time(t, ready, level, start, end) - start
    except ValueError:
        raise ValueError(f"READY did not rise in the {name} ({start * 1e6:.3f} to {end * 1e6:.3f} us)") from None

    # a wake with no step of its own counts a kick either way
    step = final - values[0]
    if abs(step) > BAND:
        overshoot = excursion(times, values, final, int(np.sign(step)))
    else:
        overshoot = max(excursion(times, values, final, 1), excursion(times, values, final, -1))
    return settle, ready_time, overshoot


def pd_falls(t, pd, rst_n, level):
    """Times at which PD falls with RST_N high, each the start of a wake."""
    return [time for time in crossing_times(t, pd, level, rising=False) if value_at(t, rst_n, time) > level]


def columns(table, names):
    """The named columns of a record, each time kept once."""
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError("the record lacks " + ", ".join(missing))
    return drop_repeated_times({name: table[name] for name in names})


def wake_figures(table, reset=False):
    """Figures of the cold wake, the main wake and, with reset, the wake from RST_N release."""
    table = columns(table, COLUMNS)
    t = table["time"]
    pd = table["v(pd)"]
    rst_n = table["v(rst_n)"]
    level = 0.5 * np.max(rst_n)
    if not level > 0:
        raise ValueError("RST_N is never high")

    def high(signal, moment):
        return value_at(t, signal, moment) > level

    # a PD edge counts only with RST_N high, an RST_N edge only with PD low
    falls = pd_falls(t, pd, rst_n, level)
    pd_rises = [time for time in crossing_times(t, pd, level, rising=True) if high(rst_n, time)]
    rst_rises = crossing_times(t, rst_n, level, rising=True)
    rst_falls = crossing_times(t, rst_n, level, rising=False)
    rst_falls_awake = [time for time in rst_falls if not high(pd, time)]
    starts = sorted(falls + [time for time in rst_rises if not high(pd, time)])
    entries = sorted(pd_rises + rst_falls_awake)

    # events
    if len(rst_rises) == 0:
        raise ValueError("RST_N never rises")
    cold_start = first_after(falls, rst_rises[0], "PD fall after RST_N rises")
    cold_entry = first_after(pd_rises, cold_start, "PD rise after the cold wake")
    main_start = falls[-1]
    if main_start < cold_entry:
        raise ValueError(f"no PD fall after the sleep entry at {cold_entry * 1e6:.3f} us")

    def window_end(start):
        return min([entry for entry in entries if entry > start] + [t[-1]])

    vout = table["v(vout)"]
    ready = table["v(ready)"]
    figures = {}
    wakes = [("main wake", main_start, ["settle_us", "ready_us", "ready_margin_us", "overshoot_mv"]),
             ("cold wake", cold_start, ["cold_settle_us", "cold_ready_us", "cold_margin_us", "cold_overshoot_mv"])]
    if reset:
        reset_entry = first_after(rst_falls, main_start, "RST_N fall after the main wake")
        if high(pd, reset_entry):
            raise ValueError(f"PD is high at the RST_N fall at {reset_entry * 1e6:.3f} us")
        reset_start = first_after(rst_rises, reset_entry, "RST_N rise after its fall")
        if high(pd, reset_start):
            raise ValueError(f"PD is high at the RST_N rise at {reset_start * 1e6:.3f} us")
        wakes.append(("wake from RST_N release", reset_start,
                      ["reset_settle_us", "reset_ready_us", "reset_margin_us", "reset_overshoot_mv"]))
    for name, start, names in wakes:
        settle, ready_time, overshoot = wake(t, vout, ready, level, start, window_end(start), name)
        values = [settle * 1e6, ready_time * 1e6, (ready_time - settle) * 1e6, overshoot * 1e3]
        figures.update(zip(names, values))

    # held errors against the end of the wake before the sleep, signed
    previous_entry = last_before(entries, main_start, "sleep entry")
    awake_from = last_before(starts, previous_entry, "wake")
    if previous_entry - HELD_AVERAGE < awake_from:
        raise ValueError(f"awake for less than {HELD_AVERAGE * 1e6:g} us before the sleep entry "
                         f"at {previous_entry * 1e6:.3f} us")
    held = {
        "held_vbn_mv": table["v(xdut.vbn_s)"],
        "held_mirror_mv": table["v(xdut.xota.mir)"] - table["v(xdut.xota.src3)"],
        "held_cc_mv": table["v(xdut.xota.zc)"] - table["v(out)"],
    }
    # and against the level that the main wake settles to, which differs when the speed changes
    main_end = window_end(main_start)
    for name, signal in held.items():
        awake = average(t, signal, previous_entry - HELD_AVERAGE, previous_entry)
        figures[name] = (value_at(t, signal, main_start) - awake) * 1e3
    for name, signal in held.items():
        settled = average(t, signal, main_end - HELD_AVERAGE, main_end)
        figures[name.replace("_mv", "_final_mv")] = (value_at(t, signal, main_start) - settled) * 1e3

    # the amplifier's own part of the main wake, from release to settled
    amp_en = table["v(xdut.amp_en)"]
    release = crossing_times(*segment(t, amp_en, main_start, window_end(main_start)), level, rising=True)
    if len(release) == 0:
        raise ValueError(f"AMP_EN did not rise in the main wake at {main_start * 1e6:.3f} us")
    figures["release_us"] = (release[0] - main_start) * 1e6
    figures["ota_settle_us"] = figures["settle_us"] - figures["release_us"]

    # sleep-entry order, from the fall of each control nearest to the entry
    hold_gaps = []
    bias_gaps = []
    for entry in entries:
        awake_from = last_before(starts, entry, "wake")
        stop = min([start for start in starts if start > entry] + [t[-1]])
        falls = {}
        for control, column in [("AMP_EN", "v(xdut.amp_en)"), ("HOLD_ON", "v(xdut.xhold.hold_on)"),
                                ("BIAS_EN", "v(xdut.bias_en)")]:
            found = crossing_times(*segment(t, table[column], awake_from, stop), level, rising=False)
            if len(found) == 0:
                raise ValueError(f"{control} did not fall in the wake and sleep around the entry "
                                 f"at {entry * 1e6:.3f} us")
            falls[control] = found[np.argmin(np.abs(found - entry))]
        hold_gaps.append(falls["HOLD_ON"] - falls["AMP_EN"])
        bias_gaps.append(falls["BIAS_EN"] - falls["HOLD_ON"])
    figures["entry_hold_ns"] = worst(hold_gaps, "min") * 1e9
    figures["entry_bias_ns"] = worst(bias_gaps, "min") * 1e9
    return figures


def main_wake_figures(table):
    """Figures of the last wake alone, from a record of the output, PD and READY."""
    table = columns(table, MAIN_COLUMNS)
    t = table["time"]
    pd = table["v(pd)"]
    level = 0.5 * np.max(pd)
    if not level > 0:
        raise ValueError("PD is never high")

    falls = crossing_times(t, pd, level, rising=False)
    rises = crossing_times(t, pd, level, rising=True)
    if len(falls) == 0:
        raise ValueError("PD never falls")
    start = falls[-1]
    entry = last_before(rises, start, "sleep entry")
    end = min([time for time in rises if time > start] + [t[-1]])

    settle, ready_time, overshoot = wake(t, table["v(vout)"], table["v(ready)"], level, start, end, "wake")
    return {"settle_us": settle * 1e6, "ready_us": ready_time * 1e6, "ready_margin_us": (ready_time - settle) * 1e6,
            "overshoot_mv": overshoot * 1e3, "sleep_us": (start - entry) * 1e6}


def main():
    parser = argparse.ArgumentParser(description="Print the wake bench's figures from its record.")
    parser.add_argument("record", nargs="?", default="wake.txt", help="wrdata file in $SIGNOFF_DIR")
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--reset", action="store_true", help="also judge the wake from RST_N release")
    choice.add_argument("--main-only", action="store_true",
                        help="judge the last wake alone, from a record of v(vout), v(pd) and v(ready)")
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        table = read_table(path)
        if arguments.main_only:
            figures = main_wake_figures(table)
        else:
            figures = wake_figures(table, reset=arguments.reset)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
