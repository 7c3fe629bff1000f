"""Waveform measurements for the athring testbenches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that can't give the figure asked of it."""


def read_wrdata(path, signals):
    """Read an ngspice wrdata file of `signals` vectors into (time, [values])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * signals:
        raise MeasureError(f"{path}: expected {signals} signals, read {data.shape[1] / 2:g} in {data.shape[0]} rows")
    time = data[:, 0]
    if not np.all(np.isfinite(data)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: non-finite values or time running backwards")
    return time, [data[:, 2 * k + 1] for k in range(signals)]


def crossings(time, value, level, edge="rise"):
    """Times where `value` crosses `level`, linearly interpolated."""
    above = value >= level
    if edge == "rise":
        index = np.where(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.where(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def settled_edges(time, value, low, high, skip=2, tolerance=0.002, minimum=4):
    """Rising edges at mid-level that bound whole, settled, full-swing periods.

    The first `skip` periods are dropped. Measurement starts once two
    successive spans of two periods agree within `tolerance`, since the
    prescaler's first stage loads alternate clock periods differently. Each
    period kept must reach below `low` and above `high`.
    """
    level = 0.5 * (low + high)
    edges = crossings(time, value, level, "rise")
    if len(edges) < skip + 5:
        raise MeasureError(f"only {len(edges)} rising edges")
    edges = edges[skip:]
    start = None
    for k in range(len(edges) - 4):
        first = edges[k + 2] - edges[k]
        second = edges[k + 4] - edges[k + 2]
        if abs(second - first) <= tolerance * second:
            start = k
            break
    if start is None:
        raise MeasureError("no two successive two-period spans agree")
    edges = edges[start:]
    for k in range(len(edges) - 1):
        window = (time >= edges[k]) & (time <= edges[k + 1])
        if value[window].min() > low or value[window].max() < high:
            edges = edges[: k + 1]
            break
    if len(edges) - 1 < minimum:
        raise MeasureError(f"{len(edges) - 1} settled full-swing periods, fewer than {minimum}")
    return edges


def frequency(edges):
    """Mean frequency over whole periods between the first and last edge."""
    return (len(edges) - 1) / (edges[-1] - edges[0])


def duty(time, value, edges, level):
    """High share of the whole periods between `edges`, at `level`."""
    falls = crossings(time, value, level, "fall")
    high = 0.0
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period at {start:.4g} s")
        high += inside[0] - start
    return high / (edges[-1] - edges[0])


def average(time, value, start, stop):
    """Time average of `value` from `start` to `stop`, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def edges_between(edges, start, stop):
    """Count of edges in the half-open window [start, stop)."""
    edges = np.asarray(edges)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def divide_ratios(clock_edges, divided_edges):
    """Input edges in each whole period of the divided clock."""
    if len(divided_edges) < 2:
        raise MeasureError("no whole period of the divided clock")
    return [edges_between(clock_edges, a, b) for a, b in zip(divided_edges[:-1], divided_edges[1:])]


def startup(time, differential, start, settle_fraction=0.9, tail=5e-9):
    """Time from `start` until the differential swing reaches its final size.

    Returns (seconds, latched). The final amplitude is the mean peak over the
    last `tail` of the record. A ring with fewer than two zero crossings in
    that tail has latched or stopped, and no start-up time is given.
    """
    if time[-1] - tail <= start:
        raise MeasureError("record shorter than the settling tail")
    late = time >= time[-1] - tail
    zeros = len(crossings(time[late], differential[late], 0.0, "rise")) + len(
        crossings(time[late], differential[late], 0.0, "fall")
    )
    if zeros < 2:
        return math.nan, 1
    final = np.max(np.abs(differential[late]))
    after = time >= start
    reached = np.where(after & (np.abs(differential) >= settle_fraction * final))[0]
    return time[reached[0]] - start, 0


def worst_ratio(ratios, nominal):
    """The ratio furthest from `nominal`, the first such on a tie."""
    if not ratios:
        raise MeasureError("no divide ratios")
    return max(ratios, key=lambda ratio: abs(ratio - nominal))


def smallest_step_pct(frequencies):
    """Smallest rise from one code to the next, in percent of the lower code."""
    if len(frequencies) < 2:
        raise MeasureError("fewer than two codes")
    return min(100 * (upper - lower) / lower for lower, upper in zip(frequencies[:-1], frequencies[1:]))


def smallest_overlap_pct(low, high):
    """Smallest overlap of adjacent bands, in percent of the lower band's span.

    `low` and `high` hold each band's frequency at the two ends of the control
    range, in band order.
    """
    if len(low) != len(high) or len(low) < 2:
        raise MeasureError("band ends missing")
    overlaps = []
    for band in range(len(low) - 1):
        span = high[band] - low[band]
        if span <= 0:
            raise MeasureError(f"band {band} does not rise with control voltage")
        overlaps.append(100 * (high[band] - low[band + 1]) / span)
    return min(overlaps)


def largest_slope(controls, frequencies):
    """Largest slope between successive control voltages."""
    if len(controls) != len(frequencies) or len(controls) < 2:
        raise MeasureError("control steps missing")
    return max(
        (f1 - f0) / (v1 - v0)
        for v0, v1, f0, f1 in zip(controls[:-1], controls[1:], frequencies[:-1], frequencies[1:])
    )


def settle_time(time, value, start, tolerance=0.01, tail=0.1):
    """Time from `start` until `value` stays within `tolerance` of its final value.

    The final value is the mean over the last `tail` share of the record.
    """
    late = time >= time[-1] - tail * (time[-1] - time[0])
    final = np.mean(value[late])
    if final == 0:
        raise MeasureError("final value is zero")
    outside = np.where((time >= start) & (np.abs(value / final - 1) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - tail * (time[-1] - time[0]):
        raise MeasureError("still outside the tolerance at the end of the record")
    return time[last + 1] - start
