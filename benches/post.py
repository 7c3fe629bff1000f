"""Figures from the waveforms that a testbench wrote into its run folder."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from athring import measure, search as band_search  # noqa: E402
from benches import logic  # noqa: E402

BAND_COUNT = 16
KVCO_CONTROLS = 5
SWEEP_MINIMUM = 5

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


def spice_number(text):
    """Value of a SPICE number such as 0.5, 20u or 1e-3."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise measure.MeasureError(f"{text!r} is not a number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    # round off the scaling so that 20u and 20e-6 compare equal
    return float(f"{float(match.group(1)) * scale:.12g}")


def runs(folder, prefix, suffix):
    """Files of one sweep by the value that each name carries, in order of value."""
    found = {}
    for path in Path(folder).glob(f"{prefix}*{suffix}"):
        value = spice_number(path.name[len(prefix):len(path.name) - len(suffix)])
        if value in found:
            raise measure.MeasureError(f"{path.name} and {found[value].name} carry the same value")
        found[value] = path
    return dict(sorted(found.items()))


def band_runs(folder, prefix, suffix):
    """One file for every band, in band order."""
    found = runs(folder, prefix, suffix)
    if list(found) != list(range(BAND_COUNT)):
        raise measure.MeasureError(f"{prefix}*{suffix} runs for bands {list(found)}, not 0 to {BAND_COUNT - 1}")
    return list(found.values())


def kvco_runs(folder):
    found = runs(folder, "kvco_", ".txt")
    if len(found) < KVCO_CONTROLS:
        raise measure.MeasureError(f"{len(found)} control voltages, fewer than {KVCO_CONTROLS}")
    return found


def sweep_runs(folder):
    found = runs(folder, "sweep_", ".txt")
    if len(found) < SWEEP_MINIMUM:
        raise measure.MeasureError(f"{len(found)} reference currents, fewer than {SWEEP_MINIMUM}")
    return found


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    return float(os.environ["SIGNOFF_VDD"])


def clock_frequency(path, vdd):
    """Settled CLK_OUT frequency of one run, in Hz."""
    time, (clock,) = measure.read_wrdata(path, 1)
    edges = measure.settled_edges(time, clock, 0.2 * vdd, 0.8 * vdd)
    return measure.frequency(edges)


def bands(folder, vdd):
    low = [clock_frequency(path, vdd) for path in band_runs(folder, "bands_", "_low.txt")]
    high = [clock_frequency(path, vdd) for path in band_runs(folder, "bands_", "_high.txt")]
    for band in range(BAND_COUNT):
        print(f"band {band}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz")
    overlap = measure.smallest_overlap_pct(low, high)
    print(f"f_low_ghz = {low[0] / 1e9:.5g}")
    print(f"f_high_ghz = {high[-1] / 1e9:.5g}")
    print(f"overlap_min_pct = {overlap:.4g}")

    # prescaler at the top of the range
    time, (clock, divided) = measure.read_wrdata(folder / "prescaler.txt", 2)
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    divided_edges = measure.crossings(time, divided, vdd / 2, "rise")
    ratios = measure.divide_ratios(clock_edges, divided_edges)
    print(f"prescaler input {measure.frequency(clock_edges[-17:]) / 1e9:.4f} GHz, ratios {ratios}")
    print(f"divide_ratio_band15 = {measure.worst_ratio(ratios, 16)}")


def band_steps(folder, vdd):
    frequency = [clock_frequency(path, vdd) for path in band_runs(folder, "steps_", ".txt")]
    for band in range(BAND_COUNT):
        print(f"band {band}: {frequency[band] / 1e9:.4f} GHz")
    print(f"step_min_pct = {measure.smallest_step_pct(frequency):.4g}")


# supply step of the pushing bench, 50 mV toward the typical supply
PUSHING_BANDS = (0, 8, 15)
PUSHING_STEP = 0.05
TYPICAL_SUPPLY = 1.8


def pushing_step(vdd):
    """Supply step that the pushing bench makes from `vdd`, up from the typical supply itself."""
    return -PUSHING_STEP if vdd > TYPICAL_SUPPLY + 1e-3 else PUSHING_STEP


def pushing(folder, vdd):
    expected = pushing_step(vdd)
    figures = []
    for band in PUSHING_BANDS:
        runs = []
        for name in ("corner", "stepped"):
            time, (clock, supply) = measure.read_wrdata(folder / f"pushing_{band}_{name}.txt", 2)
            level = float(np.mean(supply))
            edges = measure.settled_edges(time, clock, 0.2 * level, 0.8 * level)
            runs.append((measure.frequency(edges), level))
        (before, supply_before), (after, supply_after) = runs

        # check each run's supply against the corner's, stepped toward the typical supply
        if abs(supply_before - vdd) > 1e-3 or abs(supply_after - supply_before - expected) > 1e-3:
            raise measure.MeasureError(
                f"band {band}: runs at {supply_before:.4g} and {supply_after:.4g} V, "
                f"not at {vdd:.4g} and {vdd + expected:.4g} V"
            )
        figure = measure.pushing_pct_v(before, after, supply_before, supply_after)
        print(f"band {band}: {before / 1e9:.5f} GHz at {supply_before:.3f} V, "
              f"{after / 1e9:.5f} GHz at {supply_after:.3f} V, {figure:+.3f} %/V")
        figures.append(figure)
    print(f"pushing_pct_v = {measure.worst_pushing(figures):.4g}")


# the tone on the supply starts at 20 ns, once the ring has settled from its pattern
TONE_START = 20e-9
TONE_AMPLITUDE = 0.01


def pushing_tone(folder, vdd):
    tone = spice_number(os.environ.get("SIGNOFF_TONE", "none"))
    time, (clock, supply) = measure.read_wrdata(folder / "tone.txt", 2)

    # check the supply's own tone against the 10 mV that the deck sets
    ripple = measure.sine_fit(time, supply, tone, TONE_START, time[-1])
    if abs(ripple.amplitude / TONE_AMPLITUDE - 1) > 0.02:
        raise measure.MeasureError(f"the supply carries {ripple.amplitude * 1e3:.4g} mV at {tone:.4g} Hz, "
                                   f"not {TONE_AMPLITUDE * 1e3:g} mV")

    # fit the deviation of CLK_OUT at the tone
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    deviation = measure.frequency_deviation(edges, tone, TONE_START, time[-1])
    lag = math.degrees(ripple.phase - deviation.phase) % 360
    print(f"tone {tone / 1e6:g} MHz over {deviation.periods} periods: supply {ripple.amplitude * 1e3:.4g} mV peak, "
          f"CLK_OUT {deviation.mean / 1e9:.5f} GHz, deviation lags the supply by {lag:.1f} degrees")
    print(f"deviation_mhz = {deviation.amplitude / 1e6:.4g}")
    print(f"pushing_pct_v = {100 * deviation.amplitude / deviation.mean / ripple.amplitude:.4g}")


def kvco(folder, vdd):
    found = kvco_runs(folder)
    controls = list(found)
    frequency = [clock_frequency(path, vdd) for path in found.values()]
    for k in range(len(controls) - 1):
        slope = (frequency[k + 1] - frequency[k]) / (controls[k + 1] - controls[k]) / 1e9
        print(f"{controls[k]:.1f} to {controls[k + 1]:.1f} V: {slope:.4f} GHz/V")
    print(f"kvco_max_ghz_v = {measure.largest_slope(controls, frequency) / 1e9:.4g}")


# end of the start-up record judged for a latch when there is no reference
LATCH_WINDOW = 10e-9


def startup(folder, vdd, clocked=True):
    # read the kick as the differential that the deck set at time zero
    if clocked:
        time, (enable, positive, negative, clock) = measure.read_wrdata(folder / "startup.txt", 4)
    else:
        time, (enable, positive, negative) = measure.read_wrdata(folder / "startup.txt", 3)
        clock = None
        print("the core alone has no CLK_OUT, so its toggling is not checked")
    differential = positive - negative
    kick = abs(differential[0])

    # A ring that can't run from the pattern either gives no reference and no
    # start-up time, so only its latch state is reported.
    reference_time, (reference_positive, reference_negative) = measure.read_wrdata(folder / "reference.txt", 2)
    try:
        reference = measure.ring_swing(reference_time, reference_positive - reference_negative)
    except measure.MeasureError as error:
        print(f"no start-up time: the ring does not run from the pattern, {error}")
        print(f"latched = {measure.latched(time, differential, LATCH_WINDOW, 100 * kick)}")
        return
    print(f"running ring: {reference[0] * 1e3:.4g} mV peak differential, {reference[1] * 1e9:.4g} ns period")

    result = measure.startup(time, differential, clock, enable, vdd, reference, kick)
    if result.seconds is None:
        print(f"no start-up time: {result.reason}")
    else:
        print(f"ends at {result.swing * 1e3:.4g} mV peak differential")
        print(f"full_swing_ns = {result.seconds * 1e9:.4g}")
    print(f"latched = {result.latched}")


def core_startup(folder, vdd):
    startup(folder, vdd, clocked=False)


def clock_1g2(folder, vdd):
    time, (clock, current) = measure.read_wrdata(folder / "final.txt", 2)
    edges = measure.settled_edges(time, clock, 0.2 * vdd, 0.8 * vdd)
    print(f"freq_ghz = {measure.frequency(edges) / 1e9:.5g}")
    print(f"duty_pct = {100 * measure.duty(time, clock, edges, vdd / 2):.4g}")
    power = -vdd * measure.average(time, current, edges[0], edges[-1])
    print(f"total_mw = {power * 1e3:.4g}")


def top(folder, vdd):
    time, (clock, divided, band3) = measure.read_wrdata(folder / "top.txt", 3)
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    divided_edges = measure.crossings(time, divided, vdd / 2, "rise")
    # ignore the buffers rising with the supply at power-up
    awake = time > 10e-9
    falls = measure.crossings(time[awake], band3[awake], vdd / 2, "fall")
    rises = measure.crossings(time[awake], band3[awake], vdd / 2, "rise")
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise measure.MeasureError(
            f"BAND[3] fell {len(falls)} and rose {len(rises)} times, expected 1000 to 0111 to 1000"
        )

    # skip one DIV_OUT period after each band change for the divider and ring to settle
    settle = 20e-9
    segments = {
        "band 7": divided_edges[(divided_edges > falls[0] + settle) & (divided_edges < rises[0])],
        "band 8": divided_edges[divided_edges > rises[0] + settle],
    }
    frequency = {}
    for name, edges in segments.items():
        ratios = measure.divide_ratios(clock_edges, edges)
        frequency[name] = 16 * measure.frequency(edges)
        print(f"{name}: DIV_OUT periods with {ratios} clock edges, {frequency[name] / 1e9:.4f} GHz")
        print(f"divide_ratio = {measure.worst_ratio(ratios, 16)}")
    step = 100 * (frequency["band 8"] - frequency["band 7"]) / frequency["band 7"]
    print(f"band_step_pct = {step:.4g}")


def bias_settle(folder, vdd):
    time, (reference, bench) = measure.read_wrdata(folder / "settle.txt", 2)
    print(f"bench current {bench[-1] * 1e6:.4f} uA, reference current {reference[-1] * 1e6:.2f} uA")
    switched_on = measure.single_crossing(time, bench, bench[-1] / 2, "rise")
    print(f"bench current on at {switched_on * 1e6:.4g} us")
    seconds = measure.settle_time(time, reference, switched_on)
    print(f"settle_us = {seconds * 1e6:.4g}")


# PD must have been high this long before the supply current is read
PD_SETTLE = 1e-6


def pd_current(folder, vdd):
    time, (current, pd, reference, clock, divided) = measure.read_wrdata(folder / "pd_current.txt", 5)
    rise = measure.single_crossing(time, pd, vdd / 2, "rise")
    edges = measure.crossings(time, reference, vdd / 2, "rise")
    late = edges[edges >= rise + PD_SETTLE]
    if len(late) < 2:
        raise measure.MeasureError("no whole reference period 1 us after PD rose")
    quiet = (time >= late[0]) & (time <= late[-1])
    print(f"PD rose at {rise * 1e9:.4g} ns, averaged over {len(late) - 1} reference periods from {late[0] * 1e6:.4g} us")
    print(f"CLK_OUT at most {clock[quiet].max():.3g} V, DIV_OUT at most {divided[quiet].max():.3g} V")
    print(f"outputs_high_v = {max(clock[quiet].max(), divided[quiet].max()):.4g}")
    print(f"pd_current_ua = {measure.whole_period_average(time, current, late, late[0]) * 1e6:.4g}")


def pd_wake(folder, vdd):
    time, (reference, pd) = measure.read_wrdata(folder / "wake.txt", 2)
    print(f"reference current {reference[-1] * 1e6:.2f} uA")
    fall = measure.single_crossing(time, pd, vdd / 2, "fall")
    print(f"PD fell at {fall * 1e6:.4g} us")
    print(f"wake_us = {measure.settle_time(time, reference, fall) * 1e6:.4g}")


def pd_wake_clock(folder, vdd):
    time, (pd, clock, divided, positive, negative) = measure.read_wrdata(folder / "wake_clock.txt", 5)
    fall = measure.single_crossing(time, pd, vdd / 2, "fall")
    print(f"PD fell at {fall * 1e9:.4g} ns")
    awake = measure.rail_to_rail_since(time, clock, vdd, fall)
    divided_edges = measure.crossings(time, divided, vdd / 2, "rise")
    print(f"DIV_OUT rose {len(divided_edges)} times")
    print(f"wake_clock_ns = {(awake - fall) * 1e9:.4g}")
    print(f"latched = {measure.latched(time, positive - negative, LATCH_WINDOW, 0.01)}")


def tail_sweep(folder, vdd):
    found = sweep_runs(folder)
    for current, path in found.items():
        time, (positive, negative) = measure.read_wrdata(path, 2)
        edges = measure.settled_edges(time, positive - negative, -0.05, 0.05)
        print(f"reference {current * 1e6:g} uA, tail {4 * current * 1e6:g} uA per stage: "
              f"{measure.frequency(edges) / 1e9:.4f} GHz")
    print(f"sweep_points = {len(found)}")


SEARCH_SIGNALS = ("clock", "reference", "reset", "b3", "b2", "b1", "b0", "busy", "done", "fail",
                  "t5", "t4", "t3", "t2", "t1", "t0",
                  "c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0", "taken")
# ignore the buffers rising with the supply at power-up
AWAKE = 10e-9


def read_search(folder, vdd):
    """The search record by signal name, with its reference period."""
    time, values = measure.read_wrdata(folder / "search.txt", len(SEARCH_SIGNALS))
    record = dict(zip(SEARCH_SIGNALS, values))
    reference_edges = measure.crossings(time, record["reference"], vdd / 2, "rise")
    if len(reference_edges) < 3:
        raise measure.MeasureError(f"{len(reference_edges)} reference edges in the record")
    period = (reference_edges[-1] - reference_edges[0]) / (len(reference_edges) - 1)
    return time, record, period


def bus_at(time, record, names, at, vdd):
    return measure.bus_value([measure.sample(time, record[name], at) for name in names], vdd / 2)


def model_table():
    """Band frequencies at 0.9 V from the model, as the logic bench reads them, in Hz."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise measure.MeasureError("SIGNOFF_CORNER is not set")
    path = logic.CASES / f"{corner}.csv"
    try:
        return [f_ghz * 1e9 for f_ghz in logic.read_table(path)], path
    except (OSError, logic.LogicError) as error:
        raise measure.MeasureError(f"no model band table for {corner}: {error}") from error


def window_frequency(time, clock, start, stop, vdd):
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 5:
        raise measure.MeasureError(f"{len(edges)} CLK_OUT edges from {start:.4g} to {stop:.4g} s")
    return measure.frequency(edges)


def search(folder, vdd):
    time, record, period = read_search(folder, vdd)
    table, source = model_table()
    released = measure.single_crossing(time, record["reset"], vdd / 2, "rise")
    target = bus_at(time, record, ("t5", "t4", "t3", "t2", "t1", "t0"), time[-1], vdd)
    print(f"reference {1e-6 / period:.4g} MHz, TARGET {target}, reset released at {released * 1e9:.4g} ns")

    # first count that the reference domain takes
    taken = measure.crossings(time, record["taken"], vdd / 2, "rise")
    taken = taken[taken > released]
    if len(taken) == 0:
        raise measure.MeasureError("no count was returned within the record")
    at = taken[0]
    count = bus_at(time, record, ("c7", "c6", "c5", "c4", "c3", "c2", "c1", "c0"), at + period / 4, vdd)
    band = bus_at(time, record, ("b3", "b2", "b1", "b0"), at, vdd)

    # the same count from the transistors' own frequency during the gate
    gate = band_search.read_constants()["GATE_CYCLES"]
    clock = window_frequency(time, record["clock"], at - (gate + 4) * period, at - 4 * period, vdd)
    expected = measure.expected_count(clock, period, gate, band_search.DIVIDE)
    predicted = measure.expected_count(table[band], period, gate, band_search.DIVIDE)
    print(f"trial band {band}: count {count} taken at {(at - released) * 1e6:.4g} us after reset release")
    print(f"CLK_OUT {clock / 1e9:.5g} GHz in the gate, {expected:.3f} counts expected from it")
    print(f"model {table[band] / 1e9:.5g} GHz in band {band} at 0.9 V ({source.name}), {predicted:.3f} counts")
    print(f"count = {count}")
    print(f"count_error = {abs(count - predicted):.4g}")


def search_full(folder, vdd):
    time, record, period = read_search(folder, vdd)
    table, source = model_table()
    released = measure.single_crossing(time, record["reset"], vdd / 2, "rise")
    target = bus_at(time, record, ("t5", "t4", "t3", "t2", "t1", "t0"), time[-1], vdd)
    awake = time > AWAKE
    failed = int(record["fail"][awake].max() > vdd / 2)

    # end of the search
    done = measure.crossings(time[awake], record["done"][awake], vdd / 2, "rise")
    if len(done) != 1:
        raise measure.MeasureError(f"CAL_DONE rose {len(done)} times, expected once")
    # BAND takes its final value on the same reference edge as CAL_DONE
    band = bus_at(time, record, ("b3", "b2", "b1", "b0"), done[0] + period / 4, vdd)
    allowed = band_search.allowed_bands([f / 1e9 for f in table], target)
    print(f"reference {1e-6 / period:.4g} MHz, TARGET {target}; model bands for it {allowed} ({source.name})")

    # frequency once the band is kept, against the model at 0.9 V
    clock = window_frequency(time, record["clock"], done[0] + 50e-9, time[-1], vdd)
    off = measure.half_steps_off(clock, band, table)
    print(f"band {band}: CLK_OUT {clock / 1e9:.5g} GHz against the model's {table[band] / 1e9:.5g} GHz")
    print(f"cal_done_us = {(done[0] - released) * 1e6:.4g}")
    print(f"cal_fail = {failed}")
    print(f"band = {band}")
    print(f"band_allowed = {int(band in allowed)}")
    print(f"half_steps_off = {off:.4g}")


# whole periods of the 1.2 GHz drive fitted, after the first few
LOAD_PERIODS = 6
LOAD_FREQUENCY = 1.2e9


def input_load(folder, vdd):
    time, values = measure.read_wrdata(folder / "load.txt", 8)
    stop = time[-1]
    start = stop - LOAD_PERIODS / LOAD_FREQUENCY
    if start < 2 / LOAD_FREQUENCY:
        raise measure.MeasureError("the record is too short for the load fit")
    loads = {}
    for name, k in (("buffer p", 0), ("buffer n", 2), ("dummy p", 4), ("dummy n", 6)):
        loads[name] = measure.capacitance(time, values[k], values[k + 1], start, stop)
        print(f"{name} input: {loads[name] * 1e15:.3f} fF")
    difference = max(abs(loads[f"dummy {side}"] - loads[f"buffer {side}"]) for side in "pn")
    print(f"buffer_ff = {1e15 * (loads['buffer p'] + loads['buffer n']) / 2:.4g}")
    print(f"dummy_ff = {1e15 * (loads['dummy p'] + loads['dummy n']) / 2:.4g}")
    print(f"difference_ff = {difference * 1e15:.4g}")


# frequency at which the lag from VCTRL to the tails' gate is read
TUNING_AT = 2.5e6


def regulator(folder, vdd):
    # Each group prints its figures or says why it has none, and the run goes
    # on, so that the reg_error_mv printed beside them still counts when the
    # loop gives no margin. A row whose figure is missing fails as not measured.
    try:
        frequency, (tv, ti) = measure.read_ac(folder / "loop.txt", 2)
        gain = measure.double_injection_gain(tv, ti)
        margins = measure.loop_margins(frequency, gain)
    except measure.MeasureError as error:
        print(f"no loop margins: {error}")
    else:
        print(f"loop gain {20 * math.log10(abs(gain[0])):.4g} dB at {frequency[0] / 1e3:.4g} kHz")
        if margins.gain_bound:
            print(f"the phase stays above -180 deg up to {frequency[-1] / 1e9:.4g} GHz, "
                  "so the gain margin is a lower bound taken there")
        print(f"phase_margin_deg = {margins.phase_deg:.4g}")
        print(f"gain_margin_db = {margins.gain_db:.4g}")
        print(f"crossover_mhz = {margins.crossover_hz / 1e6:.4g}")

    # tuning lag
    try:
        tuning_frequency, (tuning,) = measure.read_ac(folder / "tuning.txt", 1)
        lag = measure.phase_lag_deg(tuning_frequency, tuning, TUNING_AT)
    except measure.MeasureError as error:
        print(f"no tuning lag: {error}")
    else:
        print(f"tuning_lag_deg = {lag:.4g}")

    # settling after the bench current turns on
    try:
        seconds = regulator_settle(folder)
    except measure.MeasureError as error:
        print(f"no settling time: {error}")
    else:
        print(f"settle_us = {seconds * 1e6:.4g}")


def regulator_settle(folder):
    """Time from the bench current turning on until the gate line stays within 1%, in s."""
    time, (bench, gline) = measure.read_wrdata(folder / "settle.txt", 2)
    if not bench[-1] > 0:
        raise measure.MeasureError(f"bench current ends at {bench[-1]:.4g} A, not on")
    switched_on = measure.single_crossing(time, bench, bench[-1] / 2, "rise")
    seconds = measure.settle_time(time, gline, switched_on, moved=True)
    print(f"bench current {bench[-1] * 1e6:.4f} uA, on at {switched_on * 1e6:.4g} us, "
          f"gate line ends at {gline[-1]:.4g} V")
    return seconds


BENCHES = {
    "regulator": regulator,
    "input_load": input_load,
    "search": search,
    "search_full": search_full,
    "bias_settle": bias_settle,
    "tail_sweep": tail_sweep,
    "pd_current": pd_current,
    "pd_wake": pd_wake,
    "pd_wake_clock": pd_wake_clock,
    "bands": bands,
    "band_steps": band_steps,
    "pushing": pushing,
    "pushing_tone": pushing_tone,
    "kvco": kvco,
    "startup": startup,
    "core_startup": core_startup,
    "clock_1g2": clock_1g2,
    "top": top,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    BENCHES[argv[1]](run_folder(), supply())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
