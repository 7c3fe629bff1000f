"""Waveform measurements for the athring testbenches."""

import math
from collections import namedtuple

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


def read_ac(path, signals):
    """Read an ngspice wrdata file of `signals` complex AC vectors into (frequency, [values]).

    Each complex vector takes three columns: frequency, real and imaginary part.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 3 * signals:
        raise MeasureError(
            f"{path}: expected {signals} complex vectors, read {data.shape[1] / 3:g} in {data.shape[0]} rows"
        )
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    frequency = data[:, 0]
    if np.any(data[:, 0::3] != frequency[:, None]):
        raise MeasureError(f"{path}: the vectors do not share one frequency sweep")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies not positive and rising")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(signals)]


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
    """Input periods in each whole period of the divided clock.

    Each divided period is measured in the input's own mean period inside it,
    since counting input edges reads one too many whenever a divided edge
    lands within a few picoseconds after an input edge and the ring's
    frequency is still moving.
    """
    if len(divided_edges) < 2:
        raise MeasureError("no whole period of the divided clock")
    clock_edges = np.asarray(clock_edges)
    ratios = []
    for start, stop in zip(divided_edges[:-1], divided_edges[1:]):
        inside = clock_edges[(clock_edges >= start) & (clock_edges < stop)]
        if len(inside) < 2:
            raise MeasureError(f"fewer than two input edges between {start:.4g} and {stop:.4g} s")
        ratios.append(int(round((stop - start) / float(np.mean(np.diff(inside))))))
    return ratios


def single_crossing(time, value, level, edge="rise"):
    """The one time where `value` crosses `level` on `edge`."""
    found = crossings(time, value, level, edge)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {edge} crossings of {level:.4g}, expected one")
    return found[0]


def ring_swing(time, differential, periods=3, tolerance=0.03):
    """Settled peak differential of a running ring, and its period.

    The last 2 * `periods` whole periods, bounded by rising zero crossings,
    form two windows whose peaks must agree within `tolerance`.
    """
    rises = crossings(time, differential, 0.0, "rise")
    if len(rises) < 2 * periods + 1:
        raise MeasureError(f"{len(rises)} rising zero crossings, fewer than {2 * periods + 1}")
    edges = rises[-(2 * periods + 1):]
    period = (edges[-1] - edges[0]) / (2 * periods)
    if time[-1] - edges[-1] > 2 * period:
        raise MeasureError(f"no zero crossing in the last {(time[-1] - edges[-1]) * 1e9:.3g} ns")

    # compare the peaks of the two windows
    peaks = []
    for start, stop in ((edges[0], edges[periods]), (edges[periods], edges[-1])):
        window = (time >= start) & (time <= stop)
        peaks.append(np.max(np.abs(differential[window])))
    if not peaks[0] > 0 or abs(peaks[1] - peaks[0]) > tolerance * max(peaks):
        raise MeasureError(f"peaks of {peaks[0] * 1e3:.4g} and {peaks[1] * 1e3:.4g} mV in successive windows")
    return peaks[1], period


Startup = namedtuple("Startup", "seconds latched swing reason")


def latched(time, differential, window, floor, tolerance=0.03):
    """1 where the last `window` of the record holds a steady differential of one sign above `floor`."""
    if time[-1] - window <= time[0]:
        raise MeasureError("record shorter than the latch window")
    tail = differential[time >= time[-1] - window]
    if not (np.all(tail > 0) or np.all(tail < 0)):
        return 0
    first, second = (np.mean(half) for half in np.array_split(tail, 2))
    return int(abs(second - first) <= tolerance * abs(second) and np.min(np.abs(tail)) >= floor)


def startup(time, differential, clock, enable, vdd, reference, kick,
            periods=3, tolerance=0.03, match=0.1, settle_fraction=0.9):
    """Time from EN rising until the differential reaches the running ring's swing.

    `reference` is the (swing, period) of a ring started from the running
    pattern, and `kick` the differential at time zero. Returns a Startup whose
    `seconds` is None unless the ring ends settled at the reference swing,
    at least 100 times the kick, with CLK_OUT toggling rail to rail (not checked
    where `clock` is None, for a ring core without its buffer).
    """
    swing, period = reference
    if not (math.isfinite(swing) and swing > 0 and math.isfinite(period) and period > 0):
        raise MeasureError(f"reference swing {swing!r} and period {period!r} are not positive numbers")
    if not (math.isfinite(kick) and kick > 0):
        raise MeasureError(f"kick {kick!r} is not a positive number")
    start = single_crossing(time, enable, vdd / 2, "rise")
    span = 2 * periods * period
    if time[-1] - span <= start:
        raise MeasureError("record shorter than the settling windows after EN rises")
    floor = 100 * kick

    # judge a ring with no zero crossing in the last two windows as latched or stopped
    late = time >= time[-1] - span
    tail = differential[late]
    if np.all(tail > 0) or np.all(tail < 0):
        level = np.mean(tail[len(tail) // 2:])
        if latched(time, differential, span, floor, tolerance):
            return Startup(None, 1, abs(level), f"latched at {level * 1e3:.4g} mV")
        return Startup(None, 0, abs(level), f"stopped at {level * 1e3:.4g} mV")

    # check the settled end swing against the kick and the running ring
    after = time >= start
    try:
        end, _ = ring_swing(time[after], differential[after], periods, tolerance)
    except MeasureError as error:
        return Startup(None, 0, None, f"not settled at the end, {error}")
    if end < floor:
        return Startup(None, 0, end, f"ends at {end * 1e3:.4g} mV, below 100 times the kick")
    if abs(end / swing - 1) > match:
        return Startup(None, 0, end, f"ends at {end * 1e3:.4g} mV against {swing * 1e3:.4g} mV running")

    # check that CLK_OUT swings rail to rail in each of the last periods
    rises = crossings(time, differential, 0.0, "rise")[-(periods + 1):]
    for begin, finish in zip(rises[:-1], rises[1:]) if clock is not None else ():
        window = (time >= begin) & (time <= finish)
        if clock[window].min() > 0.2 * vdd or clock[window].max() < 0.8 * vdd:
            return Startup(None, 0, end, f"CLK_OUT short of full swing in the period at {begin * 1e9:.4g} ns")

    # time the first reach of the running swing
    level = settle_fraction * swing
    magnitude = np.abs(differential[after])
    if magnitude[0] >= level:
        return Startup(None, 0, end, "already at full swing when EN rose")
    reached = crossings(time[after], magnitude, level, "rise")
    if len(reached) == 0:
        return Startup(None, 0, end, f"never reached {level * 1e3:.4g} mV")
    return Startup(reached[0] - start, 0, end, "")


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


def settle_time(time, value, start, tolerance=0.01, tail=0.1, moved=False):
    """Time from `start` until `value` stays within `tolerance` of its final value.

    The final value is the mean over the last `tail` share of the record.
    With `moved`, the value at `start` must lie outside the tolerance, so that
    a record that never stepped gives no time rather than zero.
    """
    late = time >= time[-1] - tail * (time[-1] - time[0])
    final = np.mean(value[late])
    if final == 0:
        raise MeasureError("final value is zero")
    if moved and abs(sample(time, value, start) / final - 1) <= tolerance:
        raise MeasureError(f"already within {100 * tolerance:g}% of the final {final:.4g} at {start:.4g} s")
    outside = np.where((time >= start) & (np.abs(value / final - 1) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - tail * (time[-1] - time[0]):
        raise MeasureError("still outside the tolerance at the end of the record")
    return time[last + 1] - start


def sample(time, value, at):
    """Value at time `at`, linearly interpolated, inside the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s lies outside the record")
    return float(np.interp(at, time, value))


def bus_value(levels, threshold):
    """Unsigned value of a bus from its bit levels, most significant first."""
    if len(levels) == 0:
        raise MeasureError("a bus with no bits")
    value = 0
    for level in levels:
        if not math.isfinite(level):
            raise MeasureError(f"bit level {level} is not a number")
        value = 2 * value + (1 if level > threshold else 0)
    return value


def expected_count(clock_hz, reference_period, gate_cycles=32, divide=16):
    """Divided-clock edges that a gate of `gate_cycles` reference periods holds on average."""
    if not (clock_hz > 0 and reference_period > 0 and math.isfinite(clock_hz * reference_period)):
        raise MeasureError(f"no count for {clock_hz} Hz against a {reference_period} s reference")
    return gate_cycles * reference_period * clock_hz / divide


def half_steps_off(measured, band, table):
    """Distance of `measured` from `table[band]` in half band steps.

    The step is the one toward the side the measurement lies on, or the only
    one at either end of the table.
    """
    if not 0 <= band < len(table) or len(table) < 2:
        raise MeasureError(f"band {band} is not in a table of {len(table)} bands")
    error = measured - table[band]
    if (error > 0 and band < len(table) - 1) or band == 0:
        step = table[band + 1] - table[band]
    else:
        step = table[band] - table[band - 1]
    if not step > 0:
        raise MeasureError(f"bands {band} and its neighbour do not rise in frequency")
    return abs(error) / (step / 2)


def capacitance(time, voltage, current, start, stop):
    """Capacitance that draws `current` into a node driven to `voltage`.

    A least-squares fit of i = C dv/dt + G (v - mean) + I0 over the window,
    so a conductance or a DC current into the node does not bias C.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError("fewer than ten samples in the fitting window")
    t, v, i = time[window], voltage[window], current[window]
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))) or np.ptp(v) < 1e-6:
        raise MeasureError("the node voltage does not move in the fitting window")
    slope = np.gradient(v, t)
    basis = np.vstack([slope, v - v.mean(), np.ones_like(v)]).T
    fit, *_ = np.linalg.lstsq(basis, i, rcond=None)
    return float(fit[0])


def whole_period_average(time, value, edges, start):
    """Average of `value` over the whole periods between `edges` that begin at or after `start`."""
    edges = np.asarray(edges)
    kept = edges[edges >= start]
    if len(kept) < 2:
        raise MeasureError(f"{len(kept)} edges after {start:.4g} s, no whole period to average over")
    return average(time, value, kept[0], kept[-1])


def rail_to_rail_since(time, clock, vdd, start, minimum=4, low=0.2, high=0.8, stretch=2.0):
    """First rising edge after `start` from which every period swings rail to rail.

    Each period from that edge to the end of the record must reach below
    `low` and above `high` of `vdd`, and last at most `stretch` times the
    median of the last `minimum` periods, so that a lone edge before a pause
    does not count. There must be at least `minimum` such periods, and the
    clock must still run at the end (its last edge within two periods of the
    end of the record).
    """
    edges = crossings(time, clock, vdd / 2, "rise")
    edges = edges[edges > start]
    if len(edges) < minimum + 1:
        raise MeasureError(f"{len(edges)} rising edges after {start:.4g} s, fewer than {minimum + 1}")
    periods = np.diff(edges)
    typical = np.median(periods[-minimum:])
    if time[-1] - edges[-1] > 2 * typical:
        raise MeasureError(f"the clock stopped after {edges[-1]:.4g} s")
    first = 0
    for k in range(len(edges) - 1):
        window = (time >= edges[k]) & (time <= edges[k + 1])
        swung = clock[window].min() <= low * vdd and clock[window].max() >= high * vdd
        if not swung or periods[k] > stretch * typical:
            first = k + 1
    if len(edges) - 1 - first < minimum:
        raise MeasureError(f"{len(edges) - 1 - first} rail-to-rail periods at the end, fewer than {minimum}")
    return edges[first]


def double_injection_gain(tv, ti):
    """Loop gain from the voltage and current injection ratios at one break.

    Middlebrook's double-injection formula, T = (Tv Ti - 1) / (Tv + Ti + 2),
    holds whatever the impedances on either side of the break.
    """
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasureError(f"voltage and current ratios of {tv.size} and {ti.size} points")
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("non-finite injection ratios")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero, so the loop gain is unbounded")
    return (tv * ti - 1) / denominator


def sweep_phase(frequency, response):
    """Log frequency and the phase of `response` in degrees, unwrapped from the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or frequency.size < 2:
        raise MeasureError(f"{frequency.size} frequencies against {response.size} responses")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("non-finite frequencies or responses")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies not positive and rising")
    if np.any(response == 0):
        raise MeasureError("a response of exactly zero has no phase")
    return np.log(frequency), np.degrees(np.unwrap(np.angle(response)))


Margins = namedtuple("Margins", "phase_deg gain_db crossover_hz gain_bound")


def loop_margins(frequency, gain):
    """Phase and gain margins of a loop gain `gain` swept over `frequency`.

    Returns Margins. `phase_deg` is the smallest of 180 + phase over every
    crossing of |T| = 1, and `crossover_hz` is where it occurs. `gain_db` is
    -20 log10 |T| where the phase first falls through -180 deg. When the phase
    never gets there, `gain_bound` is True and `gain_db` is taken at the
    highest frequency, a lower bound while |T| keeps falling.

    A loop that is positive feedback raises MeasureError, so that no margin
    is printed for it. It is recognised by a phase beyond 90 deg either way at
    the lowest frequency, or by a phase above 0 deg where |T| falls through 1,
    which is what a positive-feedback loop whose first pole lies below the
    sweep shows. A loop whose |T| never exceeds 1, or is still above 1 at the
    highest frequency, raises MeasureError as well.
    """
    log_frequency, phase = sweep_phase(frequency, gain)
    magnitude = np.abs(np.asarray(gain, dtype=complex))
    if abs(phase[0]) > 90:
        raise MeasureError(f"positive feedback: the loop gain's phase is {phase[0]:.4g} deg at the lowest frequency")
    if magnitude.max() <= 1:
        raise MeasureError(f"|T| peaks at {magnitude.max():.4g}, never above 1")
    if magnitude[-1] >= 1:
        raise MeasureError(f"|T| is still {magnitude[-1]:.4g} at {frequency[-1]:.4g} Hz, the top of the sweep")

    # take the worst phase margin over every unity crossing
    level = np.log(magnitude)
    falls = crossings(log_frequency, level, 0.0, "fall")
    leading = np.interp(falls, log_frequency, phase) > 0
    if np.any(leading):
        raise MeasureError(f"positive feedback: the phase leads where |T| falls through 1 at "
                           f"{np.exp(falls[leading][0]):.4g} Hz")
    unity = np.concatenate((falls, crossings(log_frequency, level, 0.0, "rise")))
    margins = 180 + np.interp(unity, log_frequency, phase)
    worst = np.argmin(margins)

    # read the gain margin where the phase first falls through -180 deg
    decibels = 20 * np.log10(magnitude)
    inverted = crossings(log_frequency, phase, -180.0, "fall")
    if len(inverted):
        gain_db = -np.interp(inverted[0], log_frequency, decibels)
    else:
        gain_db = -decibels[-1]
    return Margins(float(margins[worst]), float(gain_db), float(np.exp(unity[worst])), len(inverted) == 0)


def phase_lag_deg(frequency, response, at):
    """Phase lag of `response` at frequency `at` behind its phase at the lowest frequency, in degrees."""
    log_frequency, phase = sweep_phase(frequency, response)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(phase[0] - np.interp(math.log(at), log_frequency, phase))

def pushing_pct_v(before, after, supply_before, supply_after):
    """Change of frequency per volt of supply, in percent of the frequency before."""
    if not (before > 0 and after > 0):
        raise MeasureError(f"frequencies {before!r} and {after!r} Hz are not positive")
    if supply_after == supply_before:
        raise MeasureError("the supply did not change")
    return 100 * (after - before) / before / (supply_after - supply_before)


def worst_pushing(figures):
    """Largest pushing in size over the bands, as a positive number."""
    if len(figures) == 0:
        raise MeasureError("no pushing figures")
    if not all(math.isfinite(figure) for figure in figures):
        raise MeasureError(f"pushing figures {list(figures)} are not all numbers")
    return max(abs(figure) for figure in figures)


Tone = namedtuple("Tone", "mean amplitude phase periods")


def sine_fit(time, value, frequency, start, stop, periods=2):
    """Sine at `frequency` in `value` over the whole tone periods from `start` to `stop`.

    A least-squares fit of mean + slope t + a cos + b sin, so a slow drift
    does not leak into the tone. Returns the mean, the peak amplitude and
    the phase of the sine in radians, and the whole periods fitted.
    """
    time, value = np.asarray(time), np.asarray(value)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasureError(f"tone frequency {frequency!r} is not a positive number")
    whole = math.floor((stop - start) * frequency + 1e-9)
    if whole < periods:
        raise MeasureError(f"{(stop - start) * frequency:.3g} periods of the {frequency:.4g} Hz tone "
                           f"in the window, fewer than {periods}")
    start = stop - whole / frequency
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * whole:
        raise MeasureError(f"{np.count_nonzero(inside)} samples for {whole} periods of the tone")

    # fit on a centred time so the slope does not take up the mean
    t, v = time[inside], value[inside]
    angle = 2 * math.pi * frequency * t
    basis = np.vstack([np.ones_like(t), t - t.mean(), np.cos(angle), np.sin(angle)]).T
    (mean, _, cosine, sine), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return Tone(float(mean), float(math.hypot(cosine, sine)), float(math.atan2(cosine, sine)), whole)


def frequency_deviation(edges, frequency, start, stop, periods=2):
    """Peak deviation at `frequency` of the period-by-period frequency between `edges`.

    Each period's frequency stands at the middle of its period. Averaging
    over a period scales the tone by sinc(tone / clock), which is divided out.
    """
    edges = np.asarray(edges)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} clock edges from {start:.4g} to {stop:.4g} s")
    durations = np.diff(edges)
    if not np.all(durations > 0):
        raise MeasureError("clock edges do not advance")
    middles = (edges[:-1] + edges[1:]) / 2
    fit = sine_fit(middles, 1 / durations, frequency, start, stop, periods)
    return fit._replace(amplitude=fit.amplitude / np.sinc(frequency / fit.mean))
