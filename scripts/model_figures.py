"""Figures of the model's block runs and of the model's own wake record."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (average, crossing_times, drop_repeated_times, edge_time,  # noqa: E402
                     parse_figures, segment, settle_time, value_at)
import wake_figures  # noqa: E402

# shares of a step between which the slew is taken, both above the linear region
SLEW_LOW = 0.2
SLEW_HIGH = 0.6

# a bias line counts as settled within this share of its final value
SETTLED = 0.01

# span averaged for a final value
FINAL_SPAN = 0.1e-6

# errors of the output between which its recovery after release is fitted
# They bracket the 1 mV band of the wake, so the fitted tail is right where the
# wake is judged. Where the output crosses its final value and its last
# excursion stays under KICK_HIGH (ss_cold), the fit runs from that
# excursion's peak instead.
KICK_HIGH = 1.5e-3
KICK_LOW = 0.5e-3

def columns(table, names):
    """The named columns of a record, with repeated points of its scale (the first name) dropped."""
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError("the record lacks " + ", ".join(missing))
    return drop_repeated_times({name: table[name] for name in names}, scale=names[0])


def logic_level(t, signal):
    """Half the highest level of a control signal."""
    level = 0.5 * float(np.max(signal))
    if not level > 0:
        raise ValueError("the control never rises")
    return level


def step_slew(t, v, start, stop, rising):
    """Slew rate in V/s of the step of v that starts at start, the record ending at stop.

    The step runs from v at start to the average of its last FINAL_SPAN, and the
    rate is taken between its SLEW_LOW and SLEW_HIGH shares.
    """
    initial = value_at(t, v, start)
    final = average(t, v, stop - FINAL_SPAN, stop)
    step = final - initial
    if (step > 0) != rising:
        raise ValueError(f"the step at {start * 1e6:.3f} us is {'falling' if rising else 'rising'}")
    low = edge_time(t, v, initial + SLEW_LOW * step, start, stop, rising)
    high = edge_time(t, v, initial + SLEW_HIGH * step, low, stop, rising)
    return abs((SLEW_HIGH - SLEW_LOW) * step) / (high - low)


def slew_figures(table):
    """Rising and falling slew in V/us of the output after the input's steps up and down."""
    table = columns(table, ["time", "v(in_s)", "v(vout)"])
    t, vin, vout = table["time"], table["v(in_s)"], table["v(vout)"]
    middle = 0.5 * (np.min(vin) + np.max(vin))
    rises = crossing_times(t, vin, middle, rising=True)
    falls = crossing_times(t, vin, middle, rising=False)
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise ValueError("the input must step up once and then down once")
    return {
        "slew_rise_v_us": step_slew(t, vout, rises[0], falls[0], rising=True) * 1e-6,
        "slew_fall_v_us": step_slew(t, vout, falls[0], t[-1], rising=False) * 1e-6,
    }


def loop_figures(text):
    """Crossover in MHz and phase margin, as the loop bench prints them."""
    figures = parse_figures(text, ["ugb_mhz", "pm_deg"], "loop run")
    if not 0 < figures["pm_deg"] < 180:
        raise ValueError(f"phase margin {figures['pm_deg']:.1f} deg: the probe's sign looks swapped")
    return {"f_c_mhz": figures["ugb_mhz"], "pm_deg": figures["pm_deg"]}


def offset_figures(text):
    """Output less input in mV, as the offset bench prints it."""
    return parse_figures(text, ["vos_mv"], "offset run")


def settling_after(t, v, start, stop, final):
    """Time from start until v stays within SETTLED of final up to stop."""
    if not final > 0:
        raise ValueError(f"final value {final:g} is not positive")
    times, values = segment(t, v, start, stop)
    return settle_time(times, values, start, SETTLED * final, final)


def switch_closed(t, amp_en, amp_en_b, release, stop):
    """The later of AMP_EN rising and AMP_EN_B falling after release."""
    level = logic_level(t, amp_en)
    on = edge_time(t, amp_en, level, release, stop, rising=True)
    on_b = edge_time(t, amp_en_b, level, release, stop, rising=False)
    return max(on, on_b)


def delay_figures(table):
    """Reference start-up, line charge and output switch delays in ns.

    The reference runs from the BIAS_EN rise to VBN_M settled before CONNECT, the
    line from the CONNECT rise to VBN_S settled at VBN_M before RELEASE, and the
    switch from the RELEASE rise to the later of AMP_EN rising and AMP_EN_B falling.
    """
    table = columns(table, ["time", "v(bias_en)", "v(connect)", "v(release)", "v(xdut.vbn_m)",
                            "v(xdut.vbn_s)", "v(xdut.amp_en)", "v(xdut.amp_en_b)"])
    t = table["time"]
    level = logic_level(t, table["v(bias_en)"])
    stop = t[-1]
    bias = edge_time(t, table["v(bias_en)"], level, t[0], stop)
    connect = edge_time(t, table["v(connect)"], level, t[0], stop)
    release = edge_time(t, table["v(release)"], level, t[0], stop)
    if not bias < connect < release:
        raise ValueError("the controls must rise in the order BIAS_EN, CONNECT, RELEASE")

    vbn_m = table["v(xdut.vbn_m)"]
    reference = settling_after(t, vbn_m, bias, connect, average(t, vbn_m, connect - FINAL_SPAN, connect))
    line = settling_after(t, table["v(xdut.vbn_s)"], connect, release,
                          average(t, vbn_m, release - FINAL_SPAN, release))

    on = switch_closed(t, table["v(xdut.amp_en)"], table["v(xdut.amp_en_b)"], release, stop)
    return {
        "t_ref_ns": reference * 1e9,
        "t_line_ns": line * 1e9,
        "t_switch_ns": (on - release) * 1e9,
    }


def release_figures(table):
    """Rise rate in V/us after the output switch closes, and the line kick's error on the output.

    The switch closes at the later of AMP_EN rising and AMP_EN_B falling after the
    last RELEASE rise. The rise is taken from there as step_slew takes it. The
    output's error from its final value then decays as
    v_kick exp(-(t - t_on) / t_kick), fitted through the last instants at which
    it leaves KICK_HIGH and KICK_LOW, with v_kick in mV and t_kick in ns. The
    fit keeps to the error's last excursion to one side of the final value, and
    runs from the excursion's peak where that stays under KICK_HIGH. A kick
    larger than the output's step is read as no kick.
    """
    table = columns(table, ["time", "v(release)", "v(amp_en)", "v(amp_en_b)", "v(vout)"])
    t, vout = table["time"], table["v(vout)"]
    stop = t[-1]
    releases = crossing_times(t, table["v(release)"], logic_level(t, table["v(release)"]), rising=True)
    if len(releases) == 0:
        raise ValueError("RELEASE never rises")
    on = switch_closed(t, table["v(amp_en)"], table["v(amp_en_b)"], releases[-1], stop)
    slew = step_slew(t, vout, on, stop, rising=True)

    final = average(t, vout, stop - FINAL_SPAN, stop)
    times, error = segment(t, vout - final, on, stop)
    low = on + settle_time(times, error, on, KICK_LOW, 0.0)
    if not low > on:
        raise ValueError(f"the output is within {KICK_LOW * 1e3:g} mV when the switch closes")
    sign = np.sign(value_at(times, error, low))

    # the last excursion starts where the error last changed sign
    turns = [time for rising in (True, False) for time in crossing_times(times, error, 0.0, rising) if time < low]
    start = max(turns, default=on)
    tail_times, tail = segment(times, sign * error, start, low)
    if np.max(tail) > KICK_HIGH:
        high = on + settle_time(times, error, on, KICK_HIGH, 0.0)
        level = KICK_HIGH
    else:
        high = float(tail_times[np.argmax(tail)])
        level = float(np.max(tail))
    if not (level > KICK_LOW and low > high):
        raise ValueError(f"the output's last excursion does not pass {KICK_LOW * 1e3:g} mV")
    t_kick = (low - high) / math.log(level / KICK_LOW)
    kick = level * math.exp((high - on) / t_kick)

    # An excursion that, traced back to the switch closing, outgrows the whole
    # step cannot come from the release. It is the overshoot that ends a slow
    # rise, which the model's single pole does not make, so the kick is left out.
    step = abs(final - value_at(t, vout, on))
    if kick > step:
        kick = 0.0
    return {
        "slew_release_v_us": slew * 1e-6,
        "v_kick_mv": float(sign) * kick * 1e3,
        "t_kick_ns": t_kick * 1e9,
    }


def model_settle(table):
    """Settling and READY in us of the last wake in the model's record.

    The wake starts at the last PD fall with RST_N high and ends at the next PD
    rise or RST_N fall, or at the end of the record, and is judged as the wake
    bench judges the transistors.
    """
    table = columns(table, ["time", "v(vout)", "v(pd)", "v(rst_n)", "v(ready)"])
    t, pd, rst_n = table["time"], table["v(pd)"], table["v(rst_n)"]
    level = logic_level(t, rst_n)
    falls = [time for time in crossing_times(t, pd, level, rising=False) if value_at(t, rst_n, time) > level]
    if not falls:
        raise ValueError("no PD fall with RST_N high")
    start = falls[-1]
    ends = [time for time in crossing_times(t, pd, level, rising=True) if time > start]
    ends += [time for time in crossing_times(t, rst_n, level, rising=False) if time > start]
    end = min(ends + [t[-1]])
    settle, ready, _ = wake_figures.wake(t, table["v(vout)"], table["v(ready)"], level, start, end, "model wake")
    return {"settle_model_us": settle * 1e6, "ready_model_us": ready * 1e6}


def wake_error_pct(model, transistor):
    """Distance of the model's settling time from the transistors', in % of the latter."""
    if not (math.isfinite(model) and math.isfinite(transistor)):
        raise ValueError("settling times must be finite")
    if not (model > 0 and transistor > 0):
        raise ValueError("settling times must be positive")
    return 100 * abs(model - transistor) / transistor
