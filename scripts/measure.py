"""Waveform measurements shared by the bench post scripts."""

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")


def parse_figures(text, names, source="log"):
    """Every figure of names from "name = number" lines; a missing, repeated or garbled one raises."""
    wanted = set(names)
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] not in wanted:
            continue
        match = FIGURE_LINE.match(" ".join(words))
        if not match:
            raise ValueError(f"{source}:{number}: garbled figure line {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise ValueError(f"{source}:{number}: {name} is not finite")
        if name in values:
            raise ValueError(f"{source}:{number}: {name} printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        shown = ", ".join(missing[:5]) + (" ..." if len(missing) > 5 else "")
        raise ValueError(f"{source}: {len(missing)} figures missing ({shown})")
    return values


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A name written twice in adjacent columns is a complex vector (real part,
    then imaginary part), as wrdata writes AC results.
    """
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header, rows = lines[0], lines[1:]
    if not rows:
        raise ValueError(f"{path}: no data under the header")

    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path}:{number}: {len(row)} cells under {len(header)} names")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: non-numeric cell ({error})") from None
    if np.any(np.isnan(data)):
        raise ValueError(f"{path}: NaN cell")

    # pair real and imaginary columns
    table = {}
    column = 0
    while column < len(header):
        name = header[column]
        if name in table:
            raise ValueError(f"{path}: name {name} repeated")
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def _series(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("x and y must be one-dimensional and of equal length")
    if len(x) < 2:
        raise ValueError("at least two samples are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("NaN or infinite sample")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must increase strictly")
    return x, y


def _window(t, v, start):
    """Samples from start on, with the interpolated value at start first."""
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:g} lies outside the record [{t[0]:g}, {t[-1]:g})")
    return segment(t, v, start, t[-1])


def settle_time(t, v, start, band, final=None):
    """Time from start until v last leaves final +/- band; final defaults to the last sample."""
    t, v = _series(t, v)
    v = v.astype(float)
    if not band > 0:
        raise ValueError("band must be positive")
    if final is None:
        final = v[-1]
    if not math.isfinite(final):
        raise ValueError("final value is not finite")
    times, values = _window(t, v, start)

    error = np.abs(values - final)
    if error[-1] > band:
        raise ValueError("the signal is still outside the band at the end of the record")
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        return 0.0

    # the segment after the last outside sample enters the band once
    last = outside[-1]
    edge = final + band * np.sign(values[last] - final)
    share = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + share * (times[last + 1] - times[last]) - start)


def crossing_time(t, v, level, start=None, rising=True):
    """First instant from start on where v crosses level in the given direction."""
    t, v = _series(t, v)
    v = v.astype(float)
    times, values = _window(t, v, t[0] if start is None else start)

    if rising:
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if len(hits) == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g}")
    first = hits[0]
    share = (level - values[first]) / (values[first + 1] - values[first])
    return float(times[first] + share * (times[first + 1] - times[first]))


def average(t, v, t0, t1):
    """Time average of v over [t0, t1] by the trapezoid rule."""
    times, values = segment(t, v, t0, t1)
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return float(area / (t1 - t0))


def loop_margins(f, response, phase_deg=None):
    """Unity-gain frequency and phase margin of a loop gain.

    response is the complex loop gain, or its magnitude in dB when phase_deg is
    given. The loop gain must carry no inversion, so that its phase is near 0 at
    low frequency and the margin is 180 + phase at the crossover.
    """
    f, response = _series(f, response)
    if np.any(f <= 0):
        raise ValueError("frequencies must be positive")
    if phase_deg is None:
        if not np.iscomplexobj(response):
            raise ValueError("a real response needs its phase")
        magnitude_db = 20 * np.log10(np.abs(response))
        phase = np.degrees(np.unwrap(np.angle(response)))
    else:
        magnitude_db = np.asarray(response, dtype=float)
        _, phase = _series(f, phase_deg)
        phase = np.degrees(np.unwrap(np.radians(np.asarray(phase, dtype=float))))

    # low-frequency phase into (-180, 180]
    phase = phase - 360 * np.ceil((phase[0] - 180) / 360)
    if abs(phase[0]) > 120:
        raise ValueError(f"low-frequency phase {phase[0]:.0f} deg: the loop gain looks inverted")

    log_f = np.log10(f)
    falls = np.nonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))[0]
    if len(falls) == 0:
        raise ValueError("the loop gain does not cross 0 dB downwards")
    first = falls[0]
    share = magnitude_db[first] / (magnitude_db[first] - magnitude_db[first + 1])
    log_ugb = log_f[first] + share * (log_f[first + 1] - log_f[first])
    phase_at_ugb = phase[first] + share * (phase[first + 1] - phase[first])
    return float(10 ** log_ugb), float(180 + phase_at_ugb)


def worst(values, sense):
    """The largest (sense "max") or smallest (sense "min") of values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or infinite value")
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise ValueError(f"sense must be max or min, not {sense!r}")


def drop_repeated_times(table, scale="time"):
    """The table without the earlier samples of each repeated time point.

    wrdata prints 11 digits, so the femtosecond steps that ngspice takes at a
    breakpoint print one time twice. The later sample is kept.
    """
    if scale not in table:
        raise ValueError(f"no {scale} column")
    t = np.asarray(table[scale], dtype=float)
    for name, values in table.items():
        if np.shape(values) != t.shape:
            raise ValueError(f"{name} has {np.size(values)} samples against {t.size} of {scale}")
    if t.ndim != 1 or t.size < 2:
        raise ValueError(f"{scale} must be one-dimensional with at least two samples")
    steps = np.diff(t)
    if np.any(steps < 0):
        raise ValueError(f"{scale} runs backwards")
    keep = np.append(steps > 0, True)
    return {name: np.asarray(values)[keep] for name, values in table.items()}


def value_at(t, v, time):
    """v interpolated at time."""
    t, v = _series(t, v)
    if not t[0] <= time <= t[-1]:
        raise ValueError(f"time {time:g} lies outside the record [{t[0]:g}, {t[-1]:g}]")
    return float(np.interp(time, t, v.astype(float)))


def segment(t, v, t0, t1):
    """Samples of v over [t0, t1], with the interpolated values at both ends."""
    t, v = _series(t, v)
    v = v.astype(float)
    if not t1 > t0:
        raise ValueError("the segment must end after it starts")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"segment [{t0:g}, {t1:g}] lies outside the record [{t[0]:g}, {t[-1]:g}]")
    inside = (t > t0) & (t < t1)
    return (np.concatenate(([t0], t[inside], [t1])),
            np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)])))


def crossing_times(t, v, level, rising=True):
    """Every instant where v crosses level in the given direction, in order."""
    t, v = _series(t, v)
    v = v.astype(float)
    if rising:
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    share = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + share * (t[hits + 1] - t[hits])


def edge_time(t, v, level, start, stop, rising=True):
    """First crossing of level in the given direction within [start, stop]."""
    times, values = segment(t, v, start, stop)
    found = crossing_times(times, values, level, rising)
    if len(found) == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g} in [{start:g}, {stop:g}]")
    return float(found[0])


def excursion(t, v, level, direction, start=None, stop=None):
    """Largest distance by which v passes level over [start, stop].

    direction is +1 for the distance above level and -1 for the distance below
    it. A signal that never passes level gives 0.
    """
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, not {direction!r}")
    t, v = _series(t, v)
    times, values = segment(t, v, t[0] if start is None else start, t[-1] if stop is None else stop)
    return float(max(0.0, np.max(direction * (values - level))))
