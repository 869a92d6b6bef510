"""Settling of the bias master's current from the bias bench's record."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import average, crossing_time, read_table, settle_time  # noqa: E402

BAND = 0.01
FINAL_WINDOW = 100e-9
LEAST_CURRENT = 0.5e-6


def bias_figures(table):
    """Settling time of the master's current to BAND of its final value after BIAS_EN rises."""
    for name in ("time", "v(bias_en)", "i(vmeter)"):
        if name not in table:
            raise ValueError(f"no {name} column")
    t = table["time"]
    enable = table["v(bias_en)"]
    current = table["i(vmeter)"]

    # the enable's final level is taken from the record, so the bench's supply needs no copy here
    release = crossing_time(t, enable, enable[-1] / 2, rising=True)
    final = average(t, current, t[-1] - FINAL_WINDOW, t[-1])
    if final < LEAST_CURRENT:
        raise ValueError(f"the master settles at {final * 1e6:.3f} uA, the bias line did not come up")
    if release > t[-1] - 2 * FINAL_WINDOW:
        raise ValueError("BIAS_EN rises too late in the record to judge the settling")
    settle = settle_time(t, current, release, BAND * final, final)
    return {"settle_ns": settle * 1e9, "master_ua": final * 1e6}


def main():
    parser = argparse.ArgumentParser(description="Print the bias bench's figures from its record.")
    parser.add_argument("record", nargs="?", default="bias_settle.txt", help="wrdata file in $SIGNOFF_DIR")
    arguments = parser.parse_args()

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), arguments.record)
    try:
        figures = bias_figures(read_table(path))
    except (OSError, ValueError) as error:
        sys.exit(f"{path}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
