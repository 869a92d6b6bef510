#!/usr/bin/env python3
"""Write the datasheet's characteristics table and plots from a signoff run."""

import argparse
import csv
import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import drop_repeated_times, parse_figures, read_table, segment  # noqa: E402
from wake_figures import pd_falls  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LOOP_VCM = "0.975"
WAKE_SPAN = 2.5e-6
SETTLE_VIEW_MV = 5

# where each bench's figure comes from, in signoff run
SOURCES = {
    "startup": "schematic (reference and bias)",
    "ota_core": "extracted core",
    "model": "model against the whole circuit",
    "logic": "RTL and model (Icarus)",
    "flow": "routed netlist (OpenROAD)",
}
WHOLE_CIRCUIT = "whole circuit, extracted core"

# supply figures split between the pins, printed by the supply bench
SPLIT = [
    ("sleep_current", "vdda_sleep_na", "sleep current from VDDA"),
    ("sleep_current", "vddd_sleep_na", "sleep current from VDDD"),
    ("active_current", "vdda_active_ua", "active current from VDDA"),
    ("active_current", "vddd_active_ua", "active current from VDDD"),
]


class DatasheetError(Exception):
    pass


def read_rows(config):
    """[[spec]] rows of a configuration and of the files that it includes, in order.

    A row whose bench simulates no corner is marked with no_corners.
    """
    rows = []
    benches = []
    seen = set()

    def read(path):
        if path in seen:
            raise DatasheetError(f"{path} is included twice")
        seen.add(path)
        try:
            with open(path, "rb") as stream:
                data = tomllib.load(stream)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path} ({error})") from None
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        rows.extend(data.get("spec", []))
        benches.extend(data.get("bench", []))

    read(config)
    no_corners = {bench.get("name") for bench in benches if bench.get("no_corners")}
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise DatasheetError(f"a row lacks its {key}: {row}")
        row["no_corners"] = row["figure"].split(".")[0] in no_corners
    return rows


def read_values(path):
    """{row: [(where, value, unit)]} from a run's spec/values.csv."""
    values = {}
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: no row, where, value and unit columns")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{number}: value is not finite")
                values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    except OSError as error:
        raise DatasheetError(f"cannot read {path} ({error})") from None
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def spread(entries):
    """Least, typical and greatest value of one row; typical is the tt value, or the tt range."""
    numbers = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where.split()[0].rstrip(",") == "tt"]
    return min(numbers), typical, max(numbers)


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    if "max" in row:
        return f"at most {row['max']:g}"
    return "printed"


def condition_text(row):
    """The row's conditions beyond the corners, in words."""
    words = []
    if row.get("no_corners"):
        words.append("no corners")
    elif row.get("corners"):
        words.append(", ".join(row["corners"]) + " only")
    for name, value in row.get("at", {}).items():
        value = ", ".join(f"{item:g}" for item in value) if isinstance(value, list) else f"{value:g}"
        words.append(f"{name} {value}")
    if row.get("samples"):
        words.append(f"{row['samples']} mismatch samples")
    if row.get("stretch"):
        words.append("stretch")
    return f" ({'; '.join(words)})" if words else ""


def typical_text(typical):
    if not typical:
        return ""
    if len(typical) == 1:
        return number(typical[0])
    return f"{number(min(typical))} to {number(max(typical))}"


def split_figures(run, corners=CORNERS):
    """{figure: [(corner, value)]} of the supply bench's per-pin currents."""
    names = [name for _, name, _ in SPLIT]
    figures = {name: [] for name in names}
    for corner in corners:
        path = os.path.join(run, "spec", "supply", corner, "run.log")
        try:
            with open(path) as stream:
                found = parse_figures(stream.read(), names, path)
        except (OSError, ValueError) as error:
            raise DatasheetError(str(error)) from None
        for name in names:
            figures[name].append((corner, found[name]))
    return figures


def table_lines(rows, values, split, core_rows=(), core_values=None):
    """The characteristics table as reStructuredText list-table lines."""
    header = ["parameter", "limit", "min", "typ", "max", "unit", "source", "bench"]
    body = []

    def add(about, limit, entries, unit, source, bench):
        least, typical, greatest = spread(entries)
        body.append([about, limit, number(least), typical_text(typical), number(greatest), unit, source, bench])

    def add_rows(row_list, value_table, whole):
        for row in row_list:
            bench = row["figure"].split(".")[0]
            entries = value_table.get(row["name"])
            if not entries:
                raise DatasheetError(f"row {row['name']} has no value in the run")
            about = row.get("about", row["name"]) + condition_text(row)
            unit = row.get("unit", entries[0][2])
            add(about, limit_text(row), entries, unit, SOURCES.get(bench, whole), bench)
            for parent, name, words in SPLIT:
                if parent == row["name"]:
                    unit = "nA" if name.endswith("_na") else "uA"
                    add(words, "", [(corner, value, unit) for corner, value in split[name]],
                        unit, SOURCES.get(bench, whole), bench)

    add_rows(rows, values, WHOLE_CIRCUIT)
    if core_rows:
        add_rows(core_rows, core_values, "extracted core alone")

    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def main_wake(table):
    """Time of the last PD fall with RST_N high: the wake after the long sleep."""
    level = 0.5 * max(table["v(rst_n)"])
    if not level > 0:
        raise DatasheetError("RST_N is never high")
    falls = pd_falls(table["time"], table["v(pd)"], table["v(rst_n)"], level)
    if not falls:
        raise DatasheetError("PD never falls with RST_N high")
    return falls[-1]


def wake_traces(run, corners=CORNERS):
    """{corner: (time from PD release, VOUT, READY)} over the first WAKE_SPAN of the main wake."""
    traces = {}
    for corner in corners:
        path = os.path.join(run, "spec", "wake", corner, "wake.txt")
        try:
            table = drop_repeated_times(read_table(path))
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        for name in ("time", "v(vout)", "v(pd)", "v(rst_n)", "v(ready)"):
            if name not in table:
                raise DatasheetError(f"{path}: no {name}")
        start = main_wake(table)
        t, vout = segment(table["time"], table["v(vout)"], start, start + WAKE_SPAN)
        _, ready = segment(table["time"], table["v(ready)"], start, start + WAKE_SPAN)
        traces[corner] = (t - start, vout, ready)
    return traces


def loop_traces(run, corners=CORNERS):
    """{corner: (frequency, gain dB, phase deg)} of the loop bench at the middle common mode."""
    traces = {}
    for corner in corners:
        path = os.path.join(run, "spec", "loop", f"{corner}_vcm_{LOOP_VCM}", "loop.txt")
        try:
            table = read_table(path)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        for name in ("frequency", "loop_db", "loop_deg"):
            if name not in table:
                raise DatasheetError(f"{path}: no {name}")
        traces[corner] = (table["frequency"].real, table["loop_db"].real, table["loop_deg"].real)
    return traces


def plot_wake(traces, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 5.4), sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 2, 1]})
    for corner, (t, vout, ready) in traces.items():
        top.plot(t * 1e6, vout, label=corner, linewidth=1)
        middle.plot(t * 1e6, (vout - vout[-1]) * 1e3, linewidth=1)
        bottom.plot(t * 1e6, ready, linewidth=1)
    top.set_ylabel("VOUT (V)")
    top.legend(loc="lower right")
    top.grid(True, linewidth=0.3)
    for band in (-1, 1):
        middle.axhline(band, color="black", linewidth=0.5, linestyle="--")
    middle.set_ylim(-SETTLE_VIEW_MV, SETTLE_VIEW_MV)
    middle.set_ylabel("VOUT - final (mV)")
    middle.grid(True, linewidth=0.3)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time from PD release (us)")
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_loop(traces, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for corner, (frequency, gain, phase) in traces.items():
        top.semilogx(frequency, gain, label=corner, linewidth=1)
        bottom.semilogx(frequency, phase, linewidth=1)
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("loop gain (dB)")
    top.legend(loc="lower left")
    top.grid(True, which="both", linewidth=0.3)
    bottom.axhline(-180, color="black", linewidth=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's table and plots from a signoff run.")
    parser.add_argument("--config", default="signoff/lumba.toml")
    parser.add_argument("--run", default="build/signoff/lumba", help="the run's folder")
    parser.add_argument("--core-config", default="signoff/lumba_ota.toml")
    parser.add_argument("--core-run", default="build/signoff/lumba_ota")
    parser.add_argument("--doc", default="doc", help="folder for the table and the plots")
    arguments = parser.parse_args()

    try:
        rows = read_rows(arguments.config)
        values = read_values(os.path.join(arguments.run, "spec", "values.csv"))
        core_rows = read_rows(arguments.core_config)
        core_values = read_values(os.path.join(arguments.core_run, "spec", "values.csv"))
        lines = table_lines(rows, values, split_figures(arguments.run), core_rows, core_values)
        wakes = wake_traces(arguments.run)
        loops = loop_traces(arguments.run)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")

    table = os.path.join(arguments.doc, "datasheet_table.rst")
    with open(table, "w") as stream:
        stream.write(f".. generated by scripts/datasheet.py from the spec/values.csv and records of "
                     f"signoff run {arguments.config} ({arguments.run}) and signoff run "
                     f"{arguments.core_config} ({arguments.core_run}); do not edit\n\n")
        stream.write("\n".join(lines) + "\n")
    plot_wake(wakes, os.path.join(arguments.doc, "datasheet_wake.png"))
    plot_loop(loops, os.path.join(arguments.doc, "datasheet_loop.png"))
    print(f"wrote {table}, datasheet_wake.png and datasheet_loop.png in {arguments.doc}")


if __name__ == "__main__":
    main()
