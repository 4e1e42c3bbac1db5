"""Waveform measurements for the benches: edges, frequency, duty, settling and supply power.

Every function raises MeasureError rather than return a number it could not find.
"""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_columns(path, names):
    """Columns of an ngspice wrdata file, by name, in the order given.

    wrdata writes a time column before every vector (2n columns for n vectors), or one time column in all with
    wr_singlescale set (n + 1 columns).
    """
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise MeasureError(f"{path}: no such file, or it is empty")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] < 2 or table.shape[1] not in (2 * len(names), len(names) + 1):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} "
                           f"or {len(names) + 1} columns for {len(names)} vectors")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    step = 2 if table.shape[1] == 2 * len(names) else 1
    return {"time": time} | {name: table[:, step * index + 1] for index, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, by linear interpolation; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value >= level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    chosen = {"rise": rising, "fall": falling, "both": np.union1d(rising, falling)}[edge]
    start, end = value[chosen], value[chosen + 1]
    return time[chosen] + (level - start) / (end - start) * (time[chosen + 1] - time[chosen])


def cycles(time, clock, level, start=0.0, stop=math.inf):
    """Rising-edge times and periods of the cycles that start in [start, stop) and end inside the record."""
    edges = crossings(time, clock, level, "rise")
    first = np.flatnonzero((edges[:-1] >= start) & (edges[:-1] < stop))
    return edges[first], edges[first + 1] - edges[first]


def frequency(time, clock, level, start, stop, least=4):
    """Mean frequency over the whole cycles that start in [start, stop)."""
    begins, periods = cycles(time, clock, level, start, stop)
    if len(periods) < least:
        raise MeasureError(f"{len(periods)} whole cycles between {start:g} s and {stop:g} s, at least {least} needed")
    return len(periods) / periods.sum()


def duty(time, clock, level, start, stop, least=4):
    """Share of each period that the clock spends above level, averaged over whole cycles in [start, stop)."""
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    high, total, counted = 0.0, 0.0, 0
    for begin, end in zip(rises[:-1], rises[1:]):
        if not start <= begin < stop:
            continue
        fall = falls[(falls > begin) & (falls < end)]
        if len(fall) != 1:
            raise MeasureError(f"the cycle at {begin:g} s has {len(fall)} falling edges")
        high += fall[0] - begin
        total += end - begin
        counted += 1
    if counted < least:
        raise MeasureError(f"{counted} whole cycles between {start:g} s and {stop:g} s, at least {least} needed")
    return 100.0 * high / total


def startup_error(time, clock, level, judged_from, mean_start, mean_stop):
    """Largest deviation, in %, of any cycle starting at judged_from or later from the mean frequency over
    [mean_start, mean_stop)."""
    mean = frequency(time, clock, level, mean_start, mean_stop)
    begins, periods = cycles(time, clock, level, judged_from)
    if len(periods) == 0:
        raise MeasureError(f"no whole cycle starts after {judged_from:g} s")
    return 100.0 * float(np.max(np.abs(1.0 / periods / mean - 1.0))), mean


def first_edge(time, clock, level, after=0.0):
    """Time of the first rising edge after a given time."""
    edges = crossings(time, clock, level, "rise")
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"the clock never rises through {level:g} after {after:g} s")
    return float(edges[0])


def last_rise(time, value, level):
    """Time of the last rising crossing of level, for a signal that ends above it (a rise that does not last is no
    rise)."""
    value = np.asarray(value, float)
    if value[-1] < level:
        raise MeasureError(f"the signal ends at {value[-1]:g}, below {level:g}, so it never stays high")
    edges = crossings(time, value, level, "rise")
    if len(edges) == 0:
        raise MeasureError(f"the signal is above {level:g} from the start, so it has no rising edge")
    return float(edges[-1])


def settle_time(time, value, since, band, final=None):
    """Time from since until value stays within a relative band of its final value (the last sample's, by default).

    The answer is the end of the last sample outside the band; 0 if it never leaves the band after since.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    final = value[-1] if final is None else final
    if final == 0 or not math.isfinite(final):
        raise MeasureError("the final value is zero or not finite, so no band can be drawn round it")
    outside = np.flatnonzero((np.abs(value / final - 1.0) > band) & (time >= since))
    if len(outside) and outside[-1] == len(value) - 1:
        raise MeasureError("the value is outside its band at the end of the record")
    if len(outside) == 0:
        return 0.0
    return float(time[outside[-1] + 1] - since)


def average(time, value, start, stop):
    """Time average of a sampled value over [start, stop], trapezoidal."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g}..{stop:g} s is not inside the record {time[0]:g}..{time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum((level[1:] + level[:-1]) * np.diff(grid)) / 2.0 / (stop - start))


def supply_power(time, volts, amps, clock, level, start, stop):
    """Mean power drawn from a supply over the whole cycles that start in [start, stop).

    amps is the current that the supply delivers (positive out of its + terminal into the circuit).
    """
    begins, periods = cycles(time, clock, level, start, stop)
    if len(periods) < 2:
        raise MeasureError(f"{len(periods)} whole cycles between {start:g} s and {stop:g} s")
    return average(time, np.asarray(volts) * np.asarray(amps), begins[0], begins[-1] + periods[-1])
