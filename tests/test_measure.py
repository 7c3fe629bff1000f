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
from benches import post as post_module  # noqa: E402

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


def test_divide_ratio_with_a_divided_edge_just_after_an_input_edge():
    # a divided period 40 ps longer than 16 input periods, its edges 8 ps after input edges
    clock = np.arange(0, 60) * 0.59e-9
    divided = np.array([5 * 0.59e-9 + 8e-12, 21 * 0.59e-9 + 48e-12, 37 * 0.59e-9 + 48e-12])
    assert measure.divide_ratios(clock, divided) == [16, 16]


def test_divide_ratio_of_a_divider_that_swallows_an_edge():
    clock = np.arange(0, 60) * 1e-9 + 0.1e-9
    divided = np.array([0.0, 17e-9, 33e-9])
    assert measure.divide_ratios(clock, divided) == [17, 16]
    assert measure.worst_ratio(measure.divide_ratios(clock, np.array([0.0, 16e-9, 33e-9])), 16) == 17


def test_divide_ratio_without_input_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.divide_ratios(np.array([1e-9]), np.array([0.0, 16e-9]))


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

def ring_run(envelope, frequency=1e9, stop=42e-9, enable_at=2.05e-9, step=2e-12, clock_until=None):
    """EN, stage 3 differential and CLK_OUT of one start-up run.

    The differential starts at its envelope, as the kick sets it, and EN crosses half the supply at `enable_at`, and CLK_OUT follows the sign of
    the differential until `clock_until`, then stays high.
    """
    time = np.arange(0, stop, step)
    enable = VDD * np.clip((time - enable_at) / 100e-12 + 0.5, 0, 1)
    differential = envelope(time) * np.cos(2 * math.pi * frequency * time)
    clock = np.where(differential > 0, VDD, 0.0)
    if clock_until is not None:
        clock[time > clock_until] = VDD
    return time, differential, clock, enable


def growing(rate, limit, enable_at=2.05e-9, kick=1e-3):
    """Envelope that holds `kick` until EN, then grows by e every `rate`, up to `limit`."""
    def envelope(time):
        return np.minimum(kick * np.exp(np.clip(time - enable_at, 0, None) / rate), limit)
    return envelope


RUNNING = (0.4, 1e-9)


def test_ring_swing_of_a_known_ring():
    time = np.arange(0, 20e-9, 2e-12)
    swing, period = measure.ring_swing(time, 0.4 * np.sin(2 * math.pi * 1e9 * time))
    assert swing == pytest.approx(0.4, rel=1e-3)
    assert period == pytest.approx(1e-9, rel=1e-3)
    swing, period = measure.ring_swing(time, 0.2 * np.sin(2 * math.pi * 0.5e9 * time))
    assert swing == pytest.approx(0.2, rel=1e-3)
    assert period == pytest.approx(2e-9, rel=1e-3)


def test_ring_swing_still_moving_fails_in_both_directions():
    time = np.arange(0, 20e-9, 2e-12)
    carrier = np.sin(2 * math.pi * 1e9 * time)
    with pytest.raises(measure.MeasureError):
        measure.ring_swing(time, 0.4 * np.exp(time / 50e-9) * carrier)
    with pytest.raises(measure.MeasureError):
        measure.ring_swing(time, 0.4 * np.exp(-time / 50e-9) * carrier)


def test_ring_swing_of_a_stopped_or_flat_ring_fails():
    time = np.arange(0, 20e-9, 2e-12)
    stopped = np.where(time < 12e-9, 0.4 * np.sin(2 * math.pi * 1e9 * time), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.ring_swing(time, stopped)
    with pytest.raises(measure.MeasureError):
        measure.ring_swing(time, np.full_like(time, 0.3))


def test_startup_of_a_growing_ring():
    time, differential, clock, enable = ring_run(growing(1e-9, 0.4))
    result = measure.startup(time, differential, clock, enable, VDD, RUNNING, 1e-3)
    # 0.36 V is reached ln(360) ns after EN, or within half a period of it
    assert result.latched == 0
    assert math.log(360) * 1e-9 - 0.01e-9 < result.seconds < math.log(360) * 1e-9 + 0.5e-9
    assert result.swing == pytest.approx(0.4, rel=1e-3)


def test_startup_takes_the_time_from_en():
    early = ring_run(growing(1e-9, 0.4, enable_at=2.05e-9), enable_at=2.05e-9)
    late = ring_run(growing(1e-9, 0.4, enable_at=6.05e-9), enable_at=6.05e-9)
    first = measure.startup(*early, VDD, RUNNING, 1e-3).seconds
    second = measure.startup(*late, VDD, RUNNING, 1e-3).seconds
    assert second == pytest.approx(first, abs=0.5e-9)


def test_startup_against_a_reference_of_half_or_twice_the_swing_gives_no_time():
    run = ring_run(growing(1e-9, 0.4))
    assert measure.startup(*run, VDD, (0.2, 1e-9), 1e-3).seconds is None
    assert measure.startup(*run, VDD, (0.8, 1e-9), 1e-3).seconds is None


def test_startup_of_a_kick_that_dies_away_gives_no_time():
    def envelope(time):
        return 1e-3 * np.exp(-np.clip(time - 2.05e-9, 0, None) / 2e-9)
    run = ring_run(envelope, frequency=0.5e9)
    result = measure.startup(*run, VDD, RUNNING, 1e-3)
    assert result.seconds is None
    assert result.latched == 0
    assert "not settled" in result.reason


def test_startup_of_a_ring_that_only_grows_to_20_mv_gives_no_time():
    run = ring_run(growing(1e-9, 20e-3))
    result = measure.startup(*run, VDD, RUNNING, 1e-3)
    assert result.seconds is None
    assert "kick" in result.reason
    # short of 100 times the kick even against a reference of its own size
    assert measure.startup(*run, VDD, (20e-3, 1e-9), 1e-3).seconds is None


def test_startup_of_a_ring_still_growing_at_the_end_gives_no_time():
    # reaches 0.4 V only as the record ends
    run = ring_run(growing(40e-9 / math.log(400), 1.0))
    result = measure.startup(*run, VDD, RUNNING, 1e-3)
    assert result.seconds is None
    assert result.latched == 0
    assert "not settled" in result.reason


def test_startup_of_a_latched_ring():
    time = np.arange(0, 42e-9, 2e-12)
    enable = VDD * np.clip((time - 2.05e-9) / 100e-12 + 0.5, 0, 1)
    for sign in (1, -1):
        differential = sign * np.where(time < 4e-9, 1e-3, 0.3)
        clock = np.full_like(time, VDD)
        result = measure.startup(time, differential, clock, enable, VDD, RUNNING, 1e-3)
        assert result.latched == 1
        assert result.seconds is None


def test_startup_with_clk_out_stopped_at_the_end_gives_no_time():
    run = ring_run(growing(1e-9, 0.4), clock_until=39e-9)
    result = measure.startup(*run, VDD, RUNNING, 1e-3)
    assert result.seconds is None
    assert "CLK_OUT" in result.reason


def test_startup_of_a_core_without_its_clock_skips_only_the_clock_check():
    time, differential, clock, enable = ring_run(growing(1e-9, 0.4), clock_until=39e-9)
    result = measure.startup(time, differential, None, enable, VDD, RUNNING, 1e-3)
    assert result.seconds == pytest.approx(math.log(360) * 1e-9, abs=0.5e-9)
    # the swing and settling checks still apply
    time, differential, clock, enable = ring_run(growing(40e-9 / math.log(400), 1.0))
    assert measure.startup(time, differential, None, enable, VDD, RUNNING, 1e-3).seconds is None


def test_startup_without_a_usable_reference_fails():
    run = ring_run(growing(1e-9, 0.4))
    for reference in [(math.nan, 1e-9), (0.0, 1e-9), (-0.4, 1e-9), (0.4, math.nan), (0.4, 0.0)]:
        with pytest.raises(measure.MeasureError):
            measure.startup(*run, VDD, reference, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.startup(*run, VDD, RUNNING, 0.0)


def test_startup_with_en_falling_or_never_rising_fails():
    time, differential, clock, enable = ring_run(growing(1e-9, 0.4))
    with pytest.raises(measure.MeasureError):
        measure.startup(time, differential, clock, VDD - enable, VDD, RUNNING, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.startup(time, differential, clock, np.full_like(time, VDD), VDD, RUNNING, 1e-3)


def post(bench, folder):
    """Run the post script on a run folder, returning its exit code and figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post.py"), bench],
        env=environment, capture_output=True, text=True,
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, figures


def write_startup_run(folder, reference_swing=0.4):
    time = np.arange(0, 24e-9, 2e-12)
    carrier = reference_swing * np.sin(2 * math.pi * 1e9 * time)
    write_wrdata(folder / "reference.txt", time, 0.6 + carrier / 2, 0.6 - carrier / 2)
    time, differential, clock, enable = ring_run(growing(1e-9, 0.4))
    write_wrdata(folder / "startup.txt", time, enable, 0.6 + differential / 2, 0.6 - differential / 2, clock)


def test_post_script_reads_a_known_startup_run(tmp_path):
    write_startup_run(tmp_path)
    code, figures = post("startup", tmp_path)
    assert code == 0
    assert figures["latched"] == "0"
    assert math.log(360) - 0.01 < float(figures["full_swing_ns"]) < math.log(360) + 0.5


def test_post_script_prints_no_time_against_a_different_reference(tmp_path):
    write_startup_run(tmp_path, reference_swing=0.2)
    code, figures = post("startup", tmp_path)
    assert code == 0
    assert "full_swing_ns" not in figures
    assert figures["latched"] == "0"


def test_post_script_fails_without_the_reference_run(tmp_path):
    write_startup_run(tmp_path)
    (tmp_path / "reference.txt").unlink()
    code, figures = post("startup", tmp_path)
    assert code != 0
    assert "full_swing_ns" not in figures


def test_post_script_gives_no_time_against_a_reference_that_does_not_run(tmp_path):
    write_startup_run(tmp_path)
    time = np.arange(0, 24e-9, 2e-12)
    write_wrdata(tmp_path / "reference.txt", time, np.full_like(time, 1.2), np.full_like(time, 1.2))
    code, figures = post("startup", tmp_path)
    assert code == 0
    assert "full_swing_ns" not in figures
    assert figures["latched"] == "0"


def test_post_script_fails_on_a_garbled_reference_run(tmp_path):
    write_startup_run(tmp_path)
    (tmp_path / "reference.txt").write_text("0.0 1.2 0.0 1.2\n1e-12 nan 1e-12 1.2\n")
    code, figures = post("startup", tmp_path)
    assert code != 0
    assert "full_swing_ns" not in figures
    (tmp_path / "reference.txt").write_text("0.0 1.2 0.0\n1e-12 1.2 1e-12\n")
    code, figures = post("startup", tmp_path)
    assert code != 0


def test_post_script_reports_a_latched_ring_without_a_reference(tmp_path):
    time = np.arange(0, 24e-9, 2e-12)
    write_wrdata(tmp_path / "reference.txt", time, np.full_like(time, 1.5), np.full_like(time, 1.1))
    time = np.arange(0, 42e-9, 2e-12)
    enable = VDD * np.clip((time - 2.05e-9) / 100e-12 + 0.5, 0, 1)
    differential = np.where(time < 4e-9, 1e-3, 0.3)
    write_wrdata(tmp_path / "startup.txt", time, enable, 1.3 + differential / 2, 1.3 - differential / 2,
                 np.full_like(time, VDD))
    code, figures = post("startup", tmp_path)
    assert code == 0
    assert figures["latched"] == "1"
    assert "full_swing_ns" not in figures


def test_latch_needs_one_sign_held_steady_above_the_floor():
    time = np.arange(0, 20e-9, 2e-12)
    for sign in (1, -1):
        assert measure.latched(time, sign * np.full_like(time, 0.3), 10e-9, 0.1) == 1
        # below the floor, still settling, or crossing zero
        assert measure.latched(time, sign * np.full_like(time, 0.05), 10e-9, 0.1) == 0
        assert measure.latched(time, sign * 0.3 * time / time[-1], 10e-9, 0.1) == 0
        assert measure.latched(time, sign * 0.3 * np.sin(2 * math.pi * 1e9 * time), 10e-9, 0.1) == 0
    with pytest.raises(measure.MeasureError):
        measure.latched(time, np.full_like(time, 0.3), 30e-9, 0.1)


def test_post_script_times_bias_settling_from_the_bench_current(tmp_path):
    # bench current ramps on from 0.3 to 0.31 us, so it is half on at 0.305 us
    time = np.linspace(0, 4e-6, 4001)
    bench = 20e-6 * np.clip((time - 0.3e-6) / 10e-9, 0, 1)
    start = 0.305e-6
    reference = np.where(time < start, 0.0, 100e-6 * (1 - np.exp(-(time - start) / 0.2e-6)))
    write_wrdata(tmp_path / "settle.txt", time, reference, bench)
    code, figures = post("bias_settle", tmp_path)
    assert code == 0
    assert float(figures["settle_us"]) == pytest.approx(0.2 * math.log(100), rel=0.02)


# run lists from file names

def touch(folder, *names):
    for name in names:
        (folder / name).write_text("")


def test_runs_are_read_back_in_order_of_value(tmp_path):
    touch(tmp_path, "sweep_260u.txt", "sweep_20u.txt", "sweep_45u.txt")
    found = post_module.runs(tmp_path, "sweep_", ".txt")
    assert list(found) == pytest.approx([20e-6, 45e-6, 260e-6])
    assert [path.name for path in found.values()] == ["sweep_20u.txt", "sweep_45u.txt", "sweep_260u.txt"]


def test_a_run_name_that_does_not_parse_fails(tmp_path):
    touch(tmp_path, "kvco_0.5.txt", "kvco_0.7.txt", "kvco_0.9.txt", "kvco_1.1.txt", "kvco_1.3.txt", "kvco_x.txt")
    with pytest.raises(measure.MeasureError):
        post_module.kvco_runs(tmp_path)


def test_fewer_than_five_controls_fail(tmp_path):
    touch(tmp_path, "kvco_0.5.txt", "kvco_0.7.txt", "kvco_0.9.txt", "kvco_1.1.txt")
    with pytest.raises(measure.MeasureError):
        post_module.kvco_runs(tmp_path)
    touch(tmp_path, "kvco_1.3.txt")
    assert list(post_module.kvco_runs(tmp_path)) == pytest.approx([0.5, 0.7, 0.9, 1.1, 1.3])


def test_a_missing_or_extra_band_fails(tmp_path):
    touch(tmp_path, *[f"steps_{band}.txt" for band in range(15)])
    with pytest.raises(measure.MeasureError):
        post_module.band_runs(tmp_path, "steps_", ".txt")
    touch(tmp_path, "steps_15.txt")
    assert len(post_module.band_runs(tmp_path, "steps_", ".txt")) == 16
    touch(tmp_path, "steps_16.txt")
    with pytest.raises(measure.MeasureError):
        post_module.band_runs(tmp_path, "steps_", ".txt")


def test_the_same_value_twice_fails(tmp_path):
    touch(tmp_path, "sweep_20u.txt", "sweep_20e-6.txt")
    with pytest.raises(measure.MeasureError):
        post_module.runs(tmp_path, "sweep_", ".txt")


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


def test_settle_time_can_require_a_step_at_its_start():
    time = np.linspace(0, 4e-6, 4001)
    value = np.where(time < 1e-6, 1.8, 0.6)
    assert measure.settle_time(time, value, 0.5e-6, moved=True) == pytest.approx(0.5e-6, abs=2e-9)
    # already settled when timing starts
    assert measure.settle_time(time, value, 1.5e-6) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 1.5e-6, moved=True)


def test_settle_time_still_moving_fails():
    time = np.linspace(0, 4e-6, 4001)
    value = 1 + time / 1e-6
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, value, 0.0)


# power-down

def reference_clock(stop, step=1e-9):
    """25 MHz reference, 0 to VDD, rising first at 5 ns."""
    time = np.arange(0, stop, step)
    value = np.where(((time - 5e-9) % 40e-9) < 20e-9, VDD, 0.0)
    value[time < 5e-9] = 0.0
    return time, value


def test_whole_period_average_of_a_known_current():
    time, reference = reference_clock(1.3e-6)
    # 3 uA flat, with a 40 uA spike inside every period that the average must carry
    current = np.full_like(time, 3e-6)
    current[((time - 5e-9) % 40e-9 >= 10e-9) & ((time - 5e-9) % 40e-9 < 14e-9)] += 40e-6
    edges = measure.crossings(time, reference, VDD / 2, "rise")
    average = measure.whole_period_average(time, current, edges, 1.02e-6)
    assert average == pytest.approx(3e-6 + 40e-6 * 4 / 40, rel=0.03)


def test_whole_period_average_skips_the_periods_before_start():
    time, reference = reference_clock(1.3e-6)
    current = np.where(time < 0.5e-6, 2e-3, 5e-6)
    edges = measure.crossings(time, reference, VDD / 2, "rise")
    assert measure.whole_period_average(time, current, edges, 1.02e-6) == pytest.approx(5e-6, rel=1e-6)
    assert measure.whole_period_average(time, current, edges, 0.0) > 100e-6


def test_whole_period_average_with_no_whole_period_fails():
    time, reference = reference_clock(1.3e-6)
    edges = measure.crossings(time, reference, VDD / 2, "rise")
    with pytest.raises(measure.MeasureError):
        measure.whole_period_average(time, np.ones_like(time), edges, 1.27e-6)
    with pytest.raises(measure.MeasureError):
        measure.whole_period_average(time, np.ones_like(time), [], 0.0)


def waking_clock(start, full, stop=600e-9, frequency=1e9, step=5e-12):
    """Clock that appears at `start` with a small swing around mid-supply and swings rail to rail from `full`."""
    time = np.arange(0, stop, step)
    swing = np.where(time < full, 0.3, 1.0) * (time >= start)
    value = VDD / 2 + swing * (VDD / 2) * np.sign(np.sin(2 * math.pi * frequency * (time - start)))
    return time, value


def test_rail_to_rail_since_a_known_wake():
    time, clock = waking_clock(100e-9, 300e-9)
    # the last small period ends on the edge at 300 ns
    assert measure.rail_to_rail_since(time, clock, VDD, 20e-9) == pytest.approx(300e-9, abs=20e-12)


def test_rail_to_rail_since_starts_after_the_last_short_period():
    # a short dip after the wake moves the answer past it
    time, clock = waking_clock(100e-9, 150e-9)
    short = (time > 399.9e-9) & (time < 402.1e-9)
    clock[short] = VDD / 2 + 0.3 * (clock[short] - VDD / 2)
    assert measure.rail_to_rail_since(time, clock, VDD, 20e-9) == pytest.approx(402e-9, abs=20e-12)

    # a long short-swing start after an early full-swing burst
    time, clock = waking_clock(100e-9, 420e-9)
    burst = (time > 110e-9) & (time < 130e-9)
    clock[burst] = VDD / 2 + (clock[burst] - VDD / 2) / 0.3
    assert measure.rail_to_rail_since(time, clock, VDD, 20e-9) == pytest.approx(420e-9, abs=20e-12)


def test_rail_to_rail_since_skips_a_lone_edge_before_a_pause():
    time, clock = waking_clock(200e-9, 200e-9)
    clock[time < 200e-9] = 0.0
    glitch = (time > 50e-9) & (time < 50.5e-9)
    clock[glitch] = VDD
    assert measure.crossings(time, clock, VDD / 2, "rise")[0] == pytest.approx(50e-9, abs=10e-12)
    assert measure.rail_to_rail_since(time, clock, VDD, 20e-9) == pytest.approx(200e-9, abs=20e-12)


def test_rail_to_rail_since_a_stopped_or_silent_clock_fails():
    time, clock = waking_clock(100e-9, 200e-9)
    stopped = clock.copy()
    stopped[time > 400e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.rail_to_rail_since(time, stopped, VDD, 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.rail_to_rail_since(time, np.zeros_like(time), VDD, 20e-9)
    # rail to rail only for the last three periods
    time, clock = waking_clock(100e-9, 597e-9)
    with pytest.raises(measure.MeasureError):
        measure.rail_to_rail_since(time, clock, VDD, 20e-9)


def write_pd_current_run(folder, current_ua=4.0):
    time, reference = reference_clock(1.3e-6)
    pd = np.where(time < 20e-9, 0.0, VDD)
    current = np.where(time < 20e-9, 3e-3, current_ua * 1e-6)
    quiet = np.zeros_like(time)
    write_wrdata(folder / "pd_current.txt", time, current, pd, reference, quiet, quiet)


def test_post_script_reads_a_known_pd_current_run(tmp_path):
    write_pd_current_run(tmp_path)
    code, figures = post("pd_current", tmp_path)
    assert code == 0
    assert float(figures["pd_current_ua"]) == pytest.approx(4.0, rel=1e-3)
    assert float(figures["outputs_high_v"]) == pytest.approx(0.0, abs=1e-9)


def test_post_script_fails_on_a_missing_or_garbled_pd_run(tmp_path):
    for bench in ("pd_current", "pd_wake", "pd_wake_clock"):
        code, _ = post(bench, tmp_path)
        assert code != 0
    (tmp_path / "pd_current.txt").write_text((CASES / "garbled.txt").read_text())
    code, _ = post("pd_current", tmp_path)
    assert code != 0


def test_post_script_reads_a_known_pd_wake_run(tmp_path):
    time = np.linspace(0, 8e-6, 4001)
    fall = 0.2e-6
    pd = np.where(time < fall, VDD, 0.0)
    reference = np.where(time < fall, 0.0, 100e-6 * (1 - np.exp(-(time - fall) / 0.5e-6)))
    write_wrdata(tmp_path / "wake.txt", time, reference, pd)
    code, figures = post("pd_wake", tmp_path)
    assert code == 0
    assert float(figures["wake_us"]) == pytest.approx(0.5 * math.log(100), rel=0.02)


def test_post_script_reads_a_known_pd_wake_clock_run(tmp_path):
    time, clock = waking_clock(100e-9, 300e-9, stop=570e-9)
    pd = np.where(time < 20e-9, VDD, 0.0)
    differential = 0.4 * np.sin(2 * math.pi * 1e9 * time)
    write_wrdata(tmp_path / "wake_clock.txt", time, pd, clock, np.zeros_like(time),
                 0.6 + differential / 2, 0.6 - differential / 2)
    code, figures = post("pd_wake_clock", tmp_path)
    assert code == 0
    assert float(figures["wake_clock_ns"]) == pytest.approx(280, abs=0.1)
    assert float(figures["latched"]) == 0


def test_post_script_reads_a_latched_wake(tmp_path):
    time, clock = waking_clock(100e-9, 300e-9, stop=570e-9)
    pd = np.where(time < 20e-9, VDD, 0.0)
    write_wrdata(tmp_path / "wake_clock.txt", time, pd, clock, np.zeros_like(time),
                 np.full_like(time, 1.2), np.full_like(time, 0.6))
    code, figures = post("pd_wake_clock", tmp_path)
    assert code == 0
    assert float(figures["latched"]) == 1


# tail regulator

REGULATOR = CASES / "regulator"
LOOP_SWEEP = np.geomspace(1e3, 10e9, 141)


def two_pole(frequency, dc, first, second):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def injection_ratios(forward, source, load):
    """Tv and Ti at a break between a source of gain `forward` behind `source` ohms and a `load`."""
    return forward + source / load, (forward + 1) * load / source


def test_double_injection_gives_the_loop_gain_whatever_the_impedances():
    frequency = LOOP_SWEEP
    forward = two_pole(frequency, 300.0, 50e3, 20e6)
    source = 5e3 + 2j * math.pi * frequency * 1e-6
    load = 2e3 / (1 + 2j * math.pi * frequency * 2e3 * 1e-12)
    tv, ti = injection_ratios(forward, source, load)
    loop = measure.double_injection_gain(tv, ti)
    assert loop == pytest.approx(forward * load / (load + source), rel=1e-9)
    # the impedances load the loop, so neither ratio alone is the answer
    assert abs(loop[0] / tv[0] - 1) > 0.2
    assert abs(loop[0] / ti[0] - 1) > 0.2


def test_double_injection_of_a_bad_pair_fails():
    with pytest.raises(measure.MeasureError):
        measure.double_injection_gain([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.double_injection_gain([1.0, math.nan], [1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.double_injection_gain([-1.0], [-1.0])


def test_margins_of_a_two_pole_loop_crossing_on_its_second_pole():
    # |T| = 1 exactly at the second pole for this DC gain, where the phase is
    # -atan(f2 / f1) - 45 deg
    first, second = 10e3, 10e6
    dc = math.sqrt(2 * (1 + (second / first) ** 2))
    loop = two_pole(LOOP_SWEEP, dc, first, second)
    margins = measure.loop_margins(LOOP_SWEEP, loop)
    assert margins.phase_deg == pytest.approx(135 - math.degrees(math.atan(second / first)), abs=0.01)
    assert margins.crossover_hz == pytest.approx(second, rel=1e-3)
    assert margins.gain_bound
    assert margins.gain_db == pytest.approx(-20 * math.log10(abs(loop[-1])), abs=1e-9)


def test_margins_of_a_two_pole_loop_in_closed_form():
    dc, first, second = 1000.0, 1e3, 30e6
    # |T|^2 = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - dc ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    phase_margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    margins = measure.loop_margins(LOOP_SWEEP, two_pole(LOOP_SWEEP, dc, first, second))
    print(f"closed form: {phase_margin:.3f} deg at {crossover / 1e6:.4f} MHz")
    assert margins.phase_deg == pytest.approx(phase_margin, abs=0.02)
    assert margins.crossover_hz == pytest.approx(crossover, rel=1e-3)


def test_gain_margin_of_three_equal_poles():
    # the phase reaches -180 deg at sqrt(3) times the pole, where |T| = dc / 8
    dc, pole = 4.0, 1e6
    loop = dc / (1 + 1j * LOOP_SWEEP / pole) ** 3
    margins = measure.loop_margins(LOOP_SWEEP, loop)
    crossover = pole * math.sqrt(dc ** (2 / 3) - 1)
    assert not margins.gain_bound
    assert margins.gain_db == pytest.approx(20 * math.log10(8 / dc), abs=0.05)
    assert margins.crossover_hz == pytest.approx(crossover, rel=1e-3)
    # straight lines between 20 points a decade bend this phase by about 0.1 deg
    assert margins.phase_deg == pytest.approx(180 - 3 * math.degrees(math.atan(crossover / pole)), abs=0.2)


def piecewise_loop(decibels, degrees, points_per_decade=20):
    """Loop gain with magnitude and phase straight between (log10 f, value) knots."""
    exponent = np.linspace(3, 10, 7 * points_per_decade + 1)
    magnitude = 10 ** (np.interp(exponent, *zip(*decibels)) / 20)
    phase = np.radians(np.interp(exponent, *zip(*degrees)))
    return 10 ** exponent, magnitude * np.exp(1j * phase)


def test_the_worst_of_three_crossovers_in_either_order():
    # |T| falls through 1 at 10^4.6 Hz, rises at 10^5.5 Hz and falls again at 10^6.5 Hz
    decibels = [(3, 40), (5, -10), (6, 10), (7.5, -20), (10, -60)]
    worst_last = [(3, 0), (4.6, -68), (5.5, -95), (6.5, -125), (10, -150)]
    worst_first = [(3, 0), (4.6, -118), (5.5, -100), (6.5, -80), (10, -150)]
    margins = measure.loop_margins(*piecewise_loop(decibels, worst_last))
    assert margins.phase_deg == pytest.approx(55, abs=0.01)
    assert margins.crossover_hz == pytest.approx(10 ** 6.5, rel=1e-3)
    margins = measure.loop_margins(*piecewise_loop(decibels, worst_first))
    assert margins.phase_deg == pytest.approx(62, abs=0.01)
    assert margins.crossover_hz == pytest.approx(10 ** 4.6, rel=1e-3)


def test_gain_margin_is_read_where_the_phase_first_reaches_minus_180():
    # the phase dips through -180 deg at 10^5 Hz and again at 10^8 Hz
    decibels = [(3, 40), (5, 20), (7, 0), (8, -10), (10, -30)]
    degrees = [(3, 0), (5, -180), (5.5, -190), (6, -170), (7, -120), (8, -180), (10, -200)]
    margins = measure.loop_margins(*piecewise_loop(decibels, degrees))
    assert not margins.gain_bound
    assert margins.gain_db == pytest.approx(-20, abs=0.01)
    decibels = [(3, 40), (5, -10), (7, -20), (8, 10), (10, -30)]
    margins = measure.loop_margins(*piecewise_loop(decibels, degrees))
    assert margins.gain_db == pytest.approx(10, abs=0.01)


def test_positive_feedback_never_reads_a_margin():
    loop = two_pole(LOOP_SWEEP, 1000.0, 1e3, 30e6)
    # a sign inversion, and a phase of -175 deg at the lowest frequency
    for positive in (-loop, loop * np.exp(-1j * math.radians(175))):
        with pytest.raises(measure.MeasureError):
            measure.loop_margins(LOOP_SWEEP, positive)
    # With its first pole at 1 Hz, this one has lost 90 deg below the sweep and
    # would read about 180 deg of margin at 1 MHz.
    positive = -two_pole(LOOP_SWEEP, 1e8, 1.0, 10e3)
    assert abs(np.angle(positive[0], deg=True)) < 90
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(LOOP_SWEEP, positive)


def test_a_loop_that_never_crosses_unity_in_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(LOOP_SWEEP, two_pole(LOOP_SWEEP, 0.9, 1e3, 30e6))
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(LOOP_SWEEP, two_pole(LOOP_SWEEP, 1e6, 1e6, 1e12))
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(LOOP_SWEEP[::-1], two_pole(LOOP_SWEEP, 1000.0, 1e3, 30e6)[::-1])


def test_phase_lag_of_a_single_pole_and_its_negation():
    pole, at = 15e6, 2.5e6
    expected = math.degrees(math.atan(at / pole) - math.atan(LOOP_SWEEP[0] / pole))
    response = 0.8 / (1 + 1j * LOOP_SWEEP / pole)
    assert measure.phase_lag_deg(LOOP_SWEEP, response, at) == pytest.approx(expected, abs=0.01)
    assert measure.phase_lag_deg(LOOP_SWEEP, -response, at) == pytest.approx(expected, abs=0.01)
    # a decade past the pole, between sweep points
    expected = math.degrees(math.atan(10) - math.atan(LOOP_SWEEP[0] / pole))
    assert measure.phase_lag_deg(LOOP_SWEEP, response, 10 * pole) == pytest.approx(expected, abs=0.03)


def test_phase_lag_outside_the_sweep_fails():
    response = 1 / (1 + 1j * LOOP_SWEEP / 15e6)
    for at in (500.0, 20e9):
        with pytest.raises(measure.MeasureError):
            measure.phase_lag_deg(LOOP_SWEEP, response, at)


def test_read_ac_of_a_known_case():
    frequency, (tv, ti) = measure.read_ac(REGULATOR / "loop.txt", 2)
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(10e9)
    assert np.all(np.iscomplex(tv[1:])) and np.all(np.iscomplex(ti[1:]))


def test_read_ac_of_a_bad_file_fails(tmp_path):
    for name in ("loop_truncated.txt", "loop_garbled.txt"):
        with pytest.raises(measure.MeasureError):
            measure.read_ac(REGULATOR / name, 2)
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "absent.txt", 2)
    with pytest.raises(measure.MeasureError):
        measure.read_ac(REGULATOR / "tuning.txt", 2)
    # two vectors on different sweeps
    rows = np.loadtxt(REGULATOR / "loop.txt")
    rows[5, 3] *= 1.01
    np.savetxt(tmp_path / "skewed.txt", rows)
    with pytest.raises(measure.MeasureError):
        measure.read_ac(tmp_path / "skewed.txt", 2)


def regulator_run(folder, loop="loop.txt", tuning="tuning.txt", settle="settle.txt"):
    for name, source in (("loop.txt", loop), ("tuning.txt", tuning), ("settle.txt", settle)):
        if source is not None:
            (folder / name).write_text((REGULATOR / source).read_text())


def test_post_script_reads_a_known_regulator_run(tmp_path):
    regulator_run(tmp_path)
    code, figures = post("regulator", tmp_path)
    assert code == 0
    assert float(figures["phase_margin_deg"]) == pytest.approx(135 - math.degrees(math.atan(1000)), abs=0.01)
    assert float(figures["crossover_mhz"]) == pytest.approx(10, rel=1e-3)
    assert float(figures["gain_margin_db"]) > 100
    assert float(figures["tuning_lag_deg"]) == pytest.approx(math.degrees(math.atan(2.5 / 15)), abs=0.01)
    # the gate line is within 1% of 0.6 V once 1.2 V exp(-t / 0.3 us) is below 6 mV
    assert float(figures["settle_us"]) == pytest.approx(0.3 * math.log(200), rel=0.01)


def test_post_script_gives_no_figure_from_a_missing_or_bad_regulator_run(tmp_path):
    loop = {"phase_margin_deg", "gain_margin_db", "crossover_mhz"}
    cases = [
        ({"loop": None}, loop), ({"tuning": None}, {"tuning_lag_deg"}), ({"settle": None}, {"settle_us"}),
        ({"loop": "loop_truncated.txt"}, loop), ({"loop": "loop_garbled.txt"}, loop), ({"loop": "loop_short.txt"}, loop),
        ({"loop": "loop_positive.txt"}, loop), ({"tuning": "tuning_short.txt"}, {"tuning_lag_deg"}),
        ({"settle": "settle_truncated.txt"}, {"settle_us"}),
    ]
    every = loop | {"tuning_lag_deg", "settle_us"}
    for k, (case, lost) in enumerate(cases):
        folder = tmp_path / str(k)
        folder.mkdir()
        regulator_run(folder, **case)
        code, figures = post("regulator", folder)
        print(f"{case}: exit {code}, figures {sorted(figures)}")
        assert code == 0
        assert set(figures) == every - lost


def test_post_script_gives_no_settling_for_a_gate_line_that_never_moved(tmp_path):
    regulator_run(tmp_path)
    time, (bench, gline) = measure.read_wrdata(REGULATOR / "settle.txt", 2)
    write_wrdata(tmp_path / "settle.txt", time, bench, np.full_like(gline, 0.6))
    code, figures = post("regulator", tmp_path)
    assert code == 0
    assert "settle_us" not in figures
    assert "phase_margin_deg" in figures


# supply pushing

def test_pushing_of_known_frequencies():
    assert measure.pushing_pct_v(1.2e9, 1.218e9, 1.80, 1.85) == pytest.approx(30.0)
    assert measure.pushing_pct_v(1.218e9, 1.2e9, 1.80, 1.85) == pytest.approx(-29.56, rel=1e-3)
    assert measure.pushing_pct_v(1.2e9, 1.218e9, 1.89, 1.84) == pytest.approx(-30.0)
    with pytest.raises(measure.MeasureError):
        measure.pushing_pct_v(1.2e9, 1.218e9, 1.80, 1.80)


def test_worst_pushing_in_both_orders():
    assert measure.worst_pushing([12.0, -31.0, 20.0]) == pytest.approx(31.0)
    assert measure.worst_pushing([-31.0, 12.0]) == pytest.approx(31.0)
    assert measure.worst_pushing([31.0, -12.0]) == pytest.approx(31.0)
    assert measure.worst_pushing([2.0, 5.0, -3.0]) == pytest.approx(5.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_pushing([])
    with pytest.raises(measure.MeasureError):
        measure.worst_pushing([2.0, math.nan])


def post_at(bench, folder, vdd):
    """Run the post script on a run folder at a supply, returning its exit code, figures and output."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post.py"), bench],
        env=environment, capture_output=True, text=True,
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, figures, result.stdout + result.stderr


def write_pushing_runs(folder, supply_before, supply_after, pct_v=(20.0, 30.0, 10.0)):
    """One run at the corner's supply and one at the stepped supply for each band."""
    for band, figure in zip((0, 8, 15), pct_v):
        before = 1e9 + band * 0.03e9
        after = before * (1 + figure / 100 * (supply_after - supply_before))
        for name, frequency, level in (("corner", before, supply_before), ("stepped", after, supply_after)):
            time, clock = square(frequency, 0.5, 20, step=4e-12)
            write_wrdata(folder / f"pushing_{band}_{name}.txt", time, clock * level / VDD, np.full_like(time, level))


def test_post_script_reads_known_pushing_runs(tmp_path):
    write_pushing_runs(tmp_path, 1.8, 1.85)
    code, figures, output = post_at("pushing", tmp_path, 1.8)
    assert code == 0, output
    assert float(figures["pushing_pct_v"]) == pytest.approx(30.0, rel=0.03)
    write_pushing_runs(tmp_path, 1.89, 1.84, pct_v=(-35.0, 30.0, 10.0))
    code, figures, output = post_at("pushing", tmp_path, 1.89)
    assert code == 0, output
    assert float(figures["pushing_pct_v"]) == pytest.approx(35.0, rel=0.03)


def test_post_script_fails_on_a_supply_step_of_the_wrong_sign_or_corner(tmp_path):
    write_pushing_runs(tmp_path, 1.8, 1.75)
    code, figures, _ = post_at("pushing", tmp_path, 1.8)
    assert code != 0
    assert "pushing_pct_v" not in figures
    write_pushing_runs(tmp_path, 1.71, 1.76)
    code, figures, _ = post_at("pushing", tmp_path, 1.8)
    assert code != 0
    assert "pushing_pct_v" not in figures


def test_post_script_fails_on_a_missing_or_garbled_pushing_run(tmp_path):
    write_pushing_runs(tmp_path, 1.71, 1.76)
    assert post_at("pushing", tmp_path, 1.71)[0] == 0
    (tmp_path / "pushing_15_stepped.txt").unlink()
    code, figures, _ = post_at("pushing", tmp_path, 1.71)
    assert code != 0
    assert "pushing_pct_v" not in figures
    (tmp_path / "pushing_15_stepped.txt").write_text((CASES / "pushing_garbled.txt").read_text())
    code, figures, _ = post_at("pushing", tmp_path, 1.71)
    assert code != 0
    assert "pushing_pct_v" not in figures


# supply tone

def modulated_clock(center, deviation, tone, stop, start=20e-9, phase=0.3, step=2e-12):
    """CLK_OUT whose frequency swings by `deviation` peak at `tone` from `start`, with its supply."""
    time = np.arange(0, stop, step)
    since = np.clip(time - start, 0, None)
    swing = deviation / (2 * math.pi * tone) * (np.cos(phase) - np.cos(2 * math.pi * tone * since + phase))
    cycles = center * time + swing
    supply = VDD + TONE * np.sin(2 * math.pi * tone * since) * (time >= start)
    clock = VDD / 2 * (1 + np.tanh(4 * np.sin(2 * math.pi * cycles)))
    return time, clock, supply


TONE = 0.01


def test_frequency_deviation_of_a_known_tone():
    for tone, stop in ((10e6, 220e-9), (100e6, 120e-9)):
        time, clock, _ = modulated_clock(1.4e9, 2.6e6, tone, stop)
        edges = measure.crossings(time, clock, VDD / 2, "rise")
        found = measure.frequency_deviation(edges, tone, 20e-9, time[-1])
        assert found.mean == pytest.approx(1.4e9, rel=1e-4)
        # within 0.5%, where averaging over each period alone loses 0.85% at 100 MHz
        assert found.amplitude == pytest.approx(2.6e6, rel=0.005)
        # phase against time zero, where the tone started at 20 ns with phase 0.3
        expected = 0.3 - 2 * math.pi * tone * 20e-9
        assert math.cos(found.phase - expected) == pytest.approx(1.0, abs=1e-3)


def test_frequency_deviation_catches_a_factor_of_two():
    time, clock, _ = modulated_clock(1.4e9, 1.3e6, 10e6, 220e-9)
    edges = measure.crossings(time, clock, VDD / 2, "rise")
    found = measure.frequency_deviation(edges, 10e6, 20e-9, time[-1])
    assert found.amplitude == pytest.approx(1.3e6, rel=0.02)
    assert found.periods == 2


def test_sine_fit_ignores_a_slow_drift():
    time = np.linspace(0, 200e-9, 20001)
    value = 1.8 + 0.01 * np.sin(2 * math.pi * 10e6 * time) + 0.05 * time / 200e-9
    found = measure.sine_fit(time, value, 10e6, 0, 200e-9)
    assert found.amplitude == pytest.approx(0.01, rel=0.01)


def test_frequency_deviation_of_too_short_a_record_fails():
    time, clock, _ = modulated_clock(1.4e9, 2.6e6, 10e6, 160e-9)
    edges = measure.crossings(time, clock, VDD / 2, "rise")
    with pytest.raises(measure.MeasureError):
        measure.frequency_deviation(edges, 10e6, 20e-9, time[-1])
    with pytest.raises(measure.MeasureError):
        measure.frequency_deviation(edges, 0.0, 20e-9, time[-1])


def post_tone(folder, tone):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    environment.pop("SIGNOFF_TONE", None)
    if tone is not None:
        environment["SIGNOFF_TONE"] = tone
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post.py"), "pushing_tone"],
        env=environment, capture_output=True, text=True,
    )
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, figures, result.stdout + result.stderr


def test_post_script_reads_a_known_tone_run(tmp_path):
    time, clock, supply = modulated_clock(1.4e9, 2.6e6, 10e6, 220e-9)
    write_wrdata(tmp_path / "tone.txt", time, clock, supply)
    code, figures, output = post_tone(tmp_path, "10meg")
    assert code == 0, output
    assert float(figures["deviation_mhz"]) == pytest.approx(2.6, rel=0.02)
    assert float(figures["pushing_pct_v"]) == pytest.approx(100 * 2.6e6 / 1.4e9 / 0.01, rel=0.02)


def test_post_script_fails_on_a_tone_run_it_cannot_read(tmp_path):
    code, figures, _ = post_tone(tmp_path, "10meg")
    assert code != 0
    (tmp_path / "tone.txt").write_text((CASES / "pushing_garbled.txt").read_text())
    code, figures, _ = post_tone(tmp_path, "10meg")
    assert code != 0
    assert "deviation_mhz" not in figures

    # no tone named, or a tone that the supply does not carry
    time, clock, supply = modulated_clock(1.4e9, 2.6e6, 10e6, 220e-9)
    write_wrdata(tmp_path / "tone.txt", time, clock, supply)
    assert post_tone(tmp_path, None)[0] != 0
    assert post_tone(tmp_path, "5meg")[0] != 0
