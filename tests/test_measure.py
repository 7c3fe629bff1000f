"""Known-answer tests of the waveform measurements."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import measure  # noqa: E402

VDD = 1.8
CASES = ROOT / "tests" / "cases"


def square(frequency, duty, cycles, step=2e-12, edge=30e-12, start_phase=0.0):
    """CMOS clock with finite edges, rising first at start_phase of a period."""
    period = 1 / frequency
    time = np.arange(0, cycles * period, step)
    phase = ((time / period) + start_phase) % 1.0
    high = duty * period
    value = np.where(phase * period < high, VDD, 0.0)
    # soften the edges into ramps of the given width
    kernel = max(1, int(edge / step))
    value = np.convolve(value, np.ones(kernel) / kernel, mode="same")
    return time, value


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


# crossings

def test_crossings_rise_and_fall_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(time, value, 1.0, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 1.0, "fall") == pytest.approx([2.5])


# frequency

def test_frequency_of_a_known_clock():
    time, clock = square(1.2e9, 0.5, 12)
    edges = measure.settled_edges(time, clock, 0.2 * VDD, 0.8 * VDD)
    assert measure.frequency(edges) == pytest.approx(1.2e9, rel=1e-3)


def test_frequency_catches_a_factor_of_two():
    time, clock = square(0.6e9, 0.5, 10)
    edges = measure.settled_edges(time, clock, 0.2 * VDD, 0.8 * VDD)
    assert measure.frequency(edges) == pytest.approx(0.6e9, rel=1e-3)
    assert measure.frequency(edges) != pytest.approx(1.2e9, rel=0.1)


def test_fewer_than_four_settled_periods_fail():
    time, clock = square(1e9, 0.5, 5)
    with pytest.raises(measure.MeasureError):
        measure.settled_edges(time, clock, 0.2 * VDD, 0.8 * VDD)


def test_a_clock_short_of_full_swing_fails():
    time, clock = square(1e9, 0.5, 12)
    small = 0.7 + 0.3 * clock / VDD
    with pytest.raises(measure.MeasureError):
        measure.settled_edges(time, small, 0.2 * VDD, 0.8 * VDD)


def test_a_clock_still_speeding_up_is_not_measured_early():
    # periods shrink by 1% each cycle for 8 cycles, then hold at 1 ns
    periods = [1e-9 * 1.01 ** (8 - k) for k in range(8)] + [1e-9] * 8
    edges = np.cumsum([0.0] + periods)
    time = np.arange(0, edges[-1], 1e-12)
    phase = np.interp(time, edges, np.arange(len(edges))) % 1.0
    clock = np.where(phase < 0.5, VDD, 0.0)
    settled = measure.settled_edges(time, clock, 0.2 * VDD, 0.8 * VDD)
    assert settled[0] > edges[8] - 1e-12
    assert measure.frequency(settled) == pytest.approx(1e9, rel=2e-3)


# duty

def test_duty_of_a_known_clock():
    time, clock = square(1.2e9, 0.3, 12)
    edges = measure.settled_edges(time, clock, 0.2 * VDD, 0.8 * VDD)
    assert measure.duty(time, clock, edges, VDD / 2) == pytest.approx(0.3, abs=0.005)


def test_duty_of_the_inverted_clock_is_the_complement():
    time, clock = square(1.2e9, 0.3, 12)
    inverted = VDD - clock
    edges = measure.settled_edges(time, inverted, 0.2 * VDD, 0.8 * VDD)
    assert measure.duty(time, inverted, edges, VDD / 2) == pytest.approx(0.7, abs=0.005)


# average supply current

def test_average_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.average(time, current, 0, 10e-9) == pytest.approx(2e-3, rel=1e-3)
    assert measure.average(time, current, 5e-9, 10e-9) == pytest.approx(3e-3, rel=1e-3)


def test_average_outside_the_record_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0, 20e-9)


# divider and worst picks

def test_divide_ratio_of_a_known_divider():
    clock = np.arange(0, 100) * 1e-9 + 0.1e-9
    divided = np.arange(0, 6) * 16e-9
    assert measure.divide_ratios(clock, divided) == [16, 16, 16, 16, 16]
    assert measure.divide_ratios(clock, divided[::2]) == [32, 32]


def test_worst_ratio_in_both_orders():
    assert measure.worst_ratio([16, 15, 16], 16) == 15
    assert measure.worst_ratio([16, 16, 17], 16) == 17
    assert measure.worst_ratio([18, 16], 16) == 18
    assert measure.worst_ratio([16, 18], 16) == 18


def test_smallest_step_in_both_orders():
    assert measure.smallest_step_pct([1.0, 1.2, 1.26]) == pytest.approx(5.0)
    assert measure.smallest_step_pct([1.0, 1.05, 1.26]) == pytest.approx(5.0)
    assert measure.smallest_step_pct([1.0, 0.9]) == pytest.approx(-10.0)


def test_smallest_overlap_in_both_orders():
    low = [1.0, 1.5, 2.0]
    high = [2.0, 3.0, 4.0]
    # band 0 span 1.0 overlaps band 1 by 0.5, band 1 span 1.5 overlaps band 2 by 1.0
    assert measure.smallest_overlap_pct(low, high) == pytest.approx(50.0)
    low = [1.0, 1.2, 2.5]
    assert measure.smallest_overlap_pct(low, high) == pytest.approx(100 * 0.5 / 1.8)


def test_largest_slope_in_both_orders():
    controls = [0.5, 0.7, 0.9]
    assert measure.largest_slope(controls, [1.0, 1.2, 1.3]) == pytest.approx(1.0)
    assert measure.largest_slope(controls, [1.0, 1.1, 1.3]) == pytest.approx(1.0)
    assert measure.largest_slope(controls, [1.3, 1.2, 1.0]) == pytest.approx(-0.5)


# start-up

def test_startup_of_a_growing_ring():
    time = np.arange(0, 30e-9, 2e-12)
    start = 2e-9
    growth = 1e-3 * np.exp((time - start) / 1e-9)
    amplitude = np.where(time < start, 1e-3, np.minimum(growth, 0.4))
    differential = amplitude * np.sin(2 * math.pi * 1e9 * time)
    seconds, latched = measure.startup(time, differential, start)
    # reaches 0.36 V at ln(360) ns after enable, within one quarter period
    assert latched == 0
    assert seconds == pytest.approx(math.log(360) * 1e-9, abs=0.3e-9)


def test_startup_of_a_latched_ring():
    time = np.arange(0, 30e-9, 2e-12)
    differential = np.where(time < 4e-9, 1e-3, 0.4)
    seconds, latched = measure.startup(time, differential, 2e-9)
    assert latched == 1
    assert math.isnan(seconds)


# inputs

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled.txt", 1)


def test_wrong_signal_count_fails(tmp_path):
    time, clock = square(1e9, 0.5, 8)
    write_wrdata(tmp_path / "one.txt", time, clock)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "one.txt", 2)


def test_post_script_reads_a_known_run(tmp_path):
    time, clock = square(1.2e9, 0.45, 16)
    current = -2e-3 * np.ones_like(time)
    write_wrdata(tmp_path / "final.txt", time, clock, current)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post.py"), "clock_1g2"],
        env=environment, capture_output=True, text=True, check=True,
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["freq_ghz"]) == pytest.approx(1.2, rel=1e-3)
    assert float(figures["duty_pct"]) == pytest.approx(45, abs=0.5)
    assert float(figures["total_mw"]) == pytest.approx(3.6, rel=1e-3)


def test_post_script_fails_on_a_missing_run(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post.py"), "clock_1g2"],
        env=environment, capture_output=True, text=True,
    )
    assert result.returncode != 0


# settling

def test_settle_time_of_a_known_exponential():
    time = np.linspace(0, 4e-6, 4001)
    start = 0.2e-6
    value = np.where(time < start, 0.0, 100e-6 * (1 - np.exp(-(time - start) / 0.2e-6)))
    # within 1% after ln(100) time constants
    assert measure.settle_time(time, value, start) == pytest.approx(0.2e-6 * math.log(100), rel=0.02)


def test_settle_time_of_an_overshoot_counts_the_last_excursion():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where(time < 1e-6, 2.0, 1.0)
    value[(time > 2e-6) & (time < 2.5e-6)] = 1.05
    assert measure.settle_time(time, value, 0.0) == pytest.approx(2.5e-6, abs=2e-9)


def test_settle_time_still_moving_fails():
    time = np.linspace(0, 4e-6, 4001)
    value = 1 + time / 1e-6
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0)
