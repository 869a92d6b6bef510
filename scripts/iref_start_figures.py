"""Start-up figures from the iref_start bench's record."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import average, crossing_time, drop_repeated_times, read_table, settle_time  # noqa: E402

BAND = 0.01
FINAL_AVERAGE = 0.5e-6
LEAST_CURRENT = 0.5e-6

COLUMNS = ["time", "v(bias_en)", "i(vmeter)"]


def start_figures(t, enable, current):
    """Settling of the slave current from the BIAS_EN rise, and its final value.

    A current that has not stayed in its band for FINAL_AVERAGE before the end
    of the record is reported as settling at the record's end, a bound that
    fails the row rather than a figure that could pass it.
    """
    t = np.asarray(t, dtype=float)
    enable = np.asarray(enable, dtype=float)
    current = np.asarray(current, dtype=float)
    if enable[0] > enable[-1] / 2:
        raise ValueError("BIAS_EN does not start low")
    release = crossing_time(t, enable, enable[-1] / 2, rising=True)
    end = t[-1]
    final = average(t, current, end - FINAL_AVERAGE, end)
    if final < LEAST_CURRENT:
        raise ValueError(f"the slave settles at {final * 1e6:.3f} uA: the reference did not start")
    band = BAND * final
    if abs(current[-1] - final) <= band:
        settle = settle_time(t, current, release, band, final)
        if release + settle <= end - FINAL_AVERAGE:
            return settle, final
    print(f"note: current not settled {FINAL_AVERAGE * 1e6:g} us before the end", file=sys.stderr)
    return end - release, final


def main():
    parser = argparse.ArgumentParser(description="Print the iref_start bench's figures from its record.")
    parser.add_argument("record", nargs="?", default="iref_start.txt", help="wrdata file in $SIGNOFF_DIR")
    arguments = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    table = drop_repeated_times(read_table(path))
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    settle, final = start_figures(table["time"], table["v(bias_en)"], table["i(vmeter)"])
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"iref_ua = {final * 1e6:.4f}")


if __name__ == "__main__":
    main()
