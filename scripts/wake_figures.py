"""Wake-up figures from the wake bench's record."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import crossing_time, read_table, settle_time  # noqa: E402

BAND = 1e-3
HOLD = 0.3e-6


def settled(t, v, start):
    """Settling time from start.

    An output that has not stayed HOLD seconds in the band by the end of its
    window is reported as settling at the window's end, a bound that fails the
    rows rather than a figure that could pass them.
    """
    settle = settle_time(t, v, start, BAND)
    if start + settle > t[-1] - HOLD:
        print(f"note: output not settled {HOLD * 1e6:g} us before {t[-1] * 1e6:.3f} us", file=sys.stderr)
        return t[-1] - start
    return settle


def wake_figures(table):
    """Settling and READY of the cold wake after reset and the warm wake after sleep."""
    t = table["time"]
    steps = np.diff(t)
    if np.any(steps < 0):
        raise ValueError("time runs backwards in the record")

    # wrdata prints 11 digits, so steps of a femtosecond at a breakpoint repeat a time; keep the last
    keep = np.append(steps > 0, True)
    t = t[keep]
    out = table["v(out)"][keep]
    pd = table["v(pd)"][keep]
    ready = table["v(ready)"][keep]
    half = 0.5 * np.max(pd)

    cold_start = crossing_time(t, pd, half, t[0], rising=False)
    sleep_start = crossing_time(t, pd, half, cold_start, rising=True)
    warm_start = crossing_time(t, pd, half, sleep_start, rising=False)

    # the cold wake ends at sleep entry, so it is judged on its own window
    awake = t <= sleep_start
    cold_settle = settled(t[awake], out[awake], cold_start)
    cold_ready = crossing_time(t, ready, half, cold_start) - cold_start
    if cold_start + cold_ready > sleep_start:
        raise ValueError("READY did not rise in the cold wake")

    settle = settled(t, out, warm_start)
    ready_time = crossing_time(t, ready, half, warm_start) - warm_start

    return {
        "settle_us": settle * 1e6,
        "ready_us": ready_time * 1e6,
        "ready_margin_us": (ready_time - settle) * 1e6,
        "cold_settle_us": cold_settle * 1e6,
        "cold_ready_us": cold_ready * 1e6,
        "cold_margin_us": (cold_ready - cold_settle) * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = wake_figures(read_table(os.path.join(folder, "wake.txt")))
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
