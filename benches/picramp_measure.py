"""Waveform measurements shared by the column, selfcal and power benches."""

import re

import numpy as np

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class MeasureError(RuntimeError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise MeasureError(f"{path}: no vector names on the first line")
        rows = np.loadtxt(handle, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns for {len(names)} names")
    return {name: rows[:, index] for index, name in enumerate(names)}


def read_figures(text, names):
    """The named 'name = number' lines of a log; every name must be there exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return found


def crossings(time, value, level, direction):
    """Interpolated times where value crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, direction, after, before=np.inf):
    """The first crossing inside (after, before); raises when there is none."""
    times = crossings(time, value, level, direction)
    times = times[(times > after) & (times < before)]
    if times.size == 0:
        raise MeasureError(f"no {'rising' if direction == 1 else 'falling'} crossing of {level:g} "
                           f"between {after:.4g} s and {before:.4g} s")
    return float(times[0])


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s is outside the run")
    return float(np.interp(when, time, value))


def code_from_levels(levels, supply):
    """Binary word from output voltages, LSB first; a level between 20% and 80% of supply is unknown."""
    code = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * supply:
            code |= 1 << bit
        elif level >= 0.2 * supply:
            raise MeasureError(f"bit {bit} sits at {level:.3f} V, neither 0 nor 1")
    return code


def attenuation(before_in, after_in, before_out, after_out):
    """Ratio of an output step to the input step that caused it."""
    step = after_in - before_in
    if abs(step) < 1e-6:
        raise MeasureError("input step too small to measure an attenuation")
    return (after_out - before_out) / step


def conversion_ratio(reset_interval, signal_interval, slope, swing):
    """Ramp volts that a CDS conversion spends per volt of pixel swing.

    The signal conversion runs longer than the reset one by the swing as the ramp sees it, and the comparator's
    delay and its approach to each crossing cancel in the difference. This is the ratio of the input-side to
    the ramp-side coupling attenuation as the conversion sees it."""
    extra = signal_interval - reset_interval
    if swing <= 0 or slope <= 0:
        raise MeasureError("slope and swing must be positive")
    if extra <= 0:
        raise MeasureError("the signal conversion is not longer than the reset one")
    return extra * slope / swing


def counts(interval, period):
    """An interval in clock counts, rounded up as a counter sees it."""
    if period <= 0:
        raise ValueError("period must be positive")
    return int(np.ceil(interval / period - 1e-9))
