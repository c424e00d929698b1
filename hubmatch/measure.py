"""Figures from the waveforms that a bench writes with ngspice's wrdata."""

import math

import numpy as np

HIGH = 0.7  # share of the supply above which a logic output reads 1
LOW = 0.3


class MeasureError(Exception):
    """The waveforms can't give the figure: a missing signal, an event that never came, a garbled file."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name without v()."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path} does not start with a time column")
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has no rows, or rows of the wrong length")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} holds a value that is no number") from None
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path} holds nan, inf or a time that goes back")
    names = [name.lower()[2:-1] if name.lower().startswith("v(") else name.lower() for name in header]
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"the waveforms hold no signal {name}") from None


def value_at(table, name, seconds):
    time = table["time"]
    if not time[0] <= seconds <= time[-1]:
        raise MeasureError(f"{name} is asked for at {seconds:.4g} s, outside the run")
    return float(np.interp(seconds, time, column(table, name)))


def logic_level(volts, supply):
    """1 or 0, or None where the output sits between the thresholds."""
    if volts >= HIGH * supply:
        return 1
    if volts <= LOW * supply:
        return 0
    return None


def wrong_outputs(table, samples, supply):
    """The samples whose output is not the expected bit, each with what was seen."""
    misses = []
    for sample in samples:
        volts = value_at(table, sample["signal"], sample["ns"] * 1e-9)
        seen = logic_level(volts, supply)
        if seen != sample["bit"]:
            misses.append(dict(sample, volts=volts))
    return misses


def crossing(table, name, level, after, rising=True, before=math.inf):
    """Time of the first crossing of level in the given direction inside (after, before)."""
    time, volts = table["time"], column(table, name)
    inside = np.nonzero((time >= after) & (time <= before))[0]
    if len(inside) < 2:
        raise MeasureError(f"{name}: no samples between {after:.4g} s and {before:.4g} s")
    part_time, part = time[inside], volts[inside] - level
    sign = part > 0 if rising else part < 0
    for index in range(1, len(part)):
        if sign[index] and not sign[index - 1]:
            share = part[index - 1] / (part[index - 1] - part[index])
            return float(part_time[index - 1] + share * (part_time[index] - part_time[index - 1]))
    raise MeasureError(f"{name} never {'rises' if rising else 'falls'} through {level:.4g} V "
                       f"between {after:.4g} s and {min(before, time[-1]):.4g} s")


def charge(table, name, start, stop, part="all"):
    """Integral of a current column over [start, stop], by the trapezoid rule on the simulator's own points.

    part "positive" or "negative" integrates only that side of zero, as the charge that a supply gives a net
    while it charges, apart from what the net gives back while it discharges.
    """
    time, current = table["time"], column(table, name)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"{name}: window {start:.4g} s to {stop:.4g} s is not inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    if part == "positive":
        values = np.maximum(values, 0.0)
    elif part == "negative":
        values = np.minimum(values, 0.0)
    elif part != "all":
        raise MeasureError(f"no part {part!r} of a current")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def worst(values, larger_is_worse=True):
    """The worst of several figures, with its label. values is a list of (label, number)."""
    if not values:
        raise MeasureError("no figure to take the worst of")
    pick = max if larger_is_worse else min
    return pick(values, key=lambda pair: pair[1])
