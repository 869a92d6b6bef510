"""Settling of a metered current after its enable rises, from a bench's wrdata record."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import average, crossing_time, drop_repeated_times, read_table, settle_time  # noqa: E402

BAND = 0.01
LEAST_CURRENT = 0.5e-6
COLUMNS = ["time", "v(bias_en)", "i(vmeter)"]
UNITS = {"us": 1e6, "ns": 1e9}


def settle_figures(t, enable, current, window):
    """Time from the enable's rise to the current within BAND of its final value, and that value.

    The final value is the average over the last window of the record. A current that has not
    stayed in its band for that window is reported as settling at the record's end, a bound
    that fails a row rather than a figure that could pass it.
    """
    t = np.asarray(t, dtype=float)
    enable = np.asarray(enable, dtype=float)
    current = np.asarray(current, dtype=float)
    if enable[0] > enable[-1] / 2:
        raise ValueError("the enable does not start low")
    release = crossing_time(t, enable, enable[-1] / 2, rising=True)
    end = t[-1]
    if release > end - 2 * window:
        raise ValueError("the enable rises too late in the record to judge the settling")
    final = average(t, current, end - window, end)
    if final < LEAST_CURRENT:
        raise ValueError(f"the current settles at {final * 1e6:.3f} uA: it never came up")
    band = BAND * final
    if abs(current[-1] - final) <= band:
        settle = settle_time(t, current, release, band, final)
        if release + settle <= end - window:
            return settle, final
    print(f"note: current not settled {window * 1e9:g} ns before the end", file=sys.stderr)
    return end - release, final


def main():
    parser = argparse.ArgumentParser(description="Print the settling of a bench's metered current.")
    parser.add_argument("record", help="wrdata file in $SIGNOFF_DIR with time, v(bias_en) and i(vmeter)")
    parser.add_argument("--window", type=float, required=True, help="final average, in seconds")
    parser.add_argument("--unit", choices=sorted(UNITS), required=True, help="unit of the settling figure")
    parser.add_argument("--current", required=True, help="name of the printed final current, in uA")
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        table = drop_repeated_times(read_table(path))
        missing = [name for name in COLUMNS if name not in table]
        if missing:
            raise ValueError(f"no column {', '.join(missing)}")
        settle, final = settle_figures(table["time"], table["v(bias_en)"], table["i(vmeter)"], arguments.window)
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}")
    print(f"settle_{arguments.unit} = {settle * UNITS[arguments.unit]:.4f}")
    print(f"{arguments.current}_ua = {final * 1e6:.4f}")


if __name__ == "__main__":
    main()
