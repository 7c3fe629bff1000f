"""Figures of the search benches, on synthetic records"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from athring import measure  # noqa: E402
from benches import post  # noqa: E402

VDD = 1.8
STEP = 20e-12


def square(time, frequency, delay=0.0):
    return VDD * ((((time - delay) * frequency) % 1.0) < 0.5)


def bits(value, width, time, start=0.0, stop=None):
    """Levels of a bus holding `value` from `start` to `stop`, most significant first."""
    inside = (time >= start) & (time < (stop if stop is not None else np.inf))
    return [VDD * inside * ((value >> k) & 1) for k in reversed(range(width))]


def write_record(folder, clock_hz=1.39e9, count=28, band=8, target=12, taken_at=1.4e-6, done_at=None,
                 done_band=None, fail=False, length=1.6e-6, reference_hz=100e6):
    time = np.arange(0.0, length, STEP)
    reset = VDD * (time > 20e-9)
    columns = [square(time, clock_hz), square(time, reference_hz), reset]
    bands = bits(band, 4, time, 0.0, done_at)
    if done_at is not None:
        bands = [b + later for b, later in zip(bands, bits(done_band, 4, time, done_at))]
    columns += bands
    columns += [VDD * (time > 30e-9) * (time < (done_at or np.inf)),
                VDD * (time > done_at) if done_at is not None else 0 * time,
                VDD * (time > 1e-6) if fail else 0 * time]
    columns += bits(target, 6, time)
    columns += bits(count, 8, time, taken_at)
    columns += [VDD * (time >= taken_at) * (time < taken_at + 1 / reference_hz)]
    data = np.empty((len(time), 2 * len(columns)))
    for k, column in enumerate(columns):
        data[:, 2 * k] = time
        data[:, 2 * k + 1] = column
    np.savetxt(folder / "search.txt", data, fmt="%.6e")


@pytest.fixture
def table(tmp_path, monkeypatch):
    cases = tmp_path / "cases"
    cases.mkdir()
    rows = "\n".join(f"{band},{0.8 + 0.05 * band:.4f}" for band in range(16))
    (cases / "tt_025C_1v80.csv").write_text(f"band,f_ghz\n{rows}\n")
    monkeypatch.setattr(post.logic, "CASES", cases)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    return [0.8 + 0.05 * band for band in range(16)]


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_expected_count_of_a_known_clock():
    # 1.2 GHz over 32 cycles of 40 ns, divided by 16, is 96 edges
    assert measure.expected_count(1.2e9, 40e-9) == pytest.approx(96.0)
    assert measure.expected_count(1.2e9, 10e-9) == pytest.approx(24.0)


def test_expected_count_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.expected_count(0.0, 40e-9)
    with pytest.raises(measure.MeasureError):
        measure.expected_count(float("nan"), 40e-9)


def test_bus_value_reads_the_first_bit_as_the_most_significant():
    assert measure.bus_value([VDD, 0, 0, 0], VDD / 2) == 8
    assert measure.bus_value([0, 0, 0, VDD], VDD / 2) == 1
    with pytest.raises(measure.MeasureError):
        measure.bus_value([], VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.bus_value([float("nan")], VDD / 2)


def test_sample_outside_the_record_fails():
    time = np.array([0.0, 1.0])
    assert measure.sample(time, np.array([0.0, 2.0]), 0.25) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.sample(time, np.array([0.0, 2.0]), 1.5)


@pytest.mark.parametrize("measured, band, expected", [(1.05, 5, 2.0), (0.95, 5, 2.0), (1.0125, 5, 0.5)])
def test_half_steps_off_on_either_side(measured, band, expected):
    # bands 50 MHz apart, so half a step is 25 MHz
    table = [0.75 + 0.05 * k for k in range(16)]
    assert measure.half_steps_off(measured, band, table) == pytest.approx(expected)


def test_half_steps_off_takes_the_step_on_the_error_side():
    table = [1.0, 1.1, 1.3]
    assert measure.half_steps_off(1.2, 1, table) == pytest.approx(1.0)
    assert measure.half_steps_off(1.05, 1, table) == pytest.approx(1.0)


def test_half_steps_off_a_falling_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.half_steps_off(1.0, 0, [1.0, 0.9])


def test_search_count_against_the_model(tmp_path, table, capsys):
    write_record(tmp_path, clock_hz=1.39e9, count=28)
    post.search(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    # the model's band 8 is 1.2 GHz, 24 counts at 100 MHz
    assert found["count"] == "28"
    assert float(found["count_error"]) == pytest.approx(4.0)


def test_search_without_a_count_fails(tmp_path, table):
    write_record(tmp_path, taken_at=2e-6)
    with pytest.raises(measure.MeasureError):
        post.search(tmp_path, VDD)


def test_search_with_a_missing_or_garbled_record_fails(tmp_path, table):
    with pytest.raises(measure.MeasureError):
        post.search(tmp_path, VDD)
    (tmp_path / "search.txt").write_text("0 1 2\nnot numbers\n")
    with pytest.raises(measure.MeasureError):
        post.search(tmp_path, VDD)


def test_search_without_a_model_table_fails(tmp_path, table, monkeypatch):
    write_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    with pytest.raises(measure.MeasureError):
        post.search(tmp_path, VDD)


def test_whole_search_in_an_allowed_band(tmp_path, table, capsys):
    # the model's band 8 is 1.2 GHz, exactly the target of 48 at 25 MHz
    write_record(tmp_path, clock_hz=1.205e9, band=8, target=48, taken_at=2e-6, done_at=2.5e-6, done_band=8,
                 length=3e-6, reference_hz=25e6)
    post.search_full(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["band"] == "8"
    assert found["band_allowed"] == "1"
    assert found["cal_fail"] == "0"
    assert float(found["half_steps_off"]) == pytest.approx(0.2, abs=0.01)
    assert float(found["cal_done_us"]) == pytest.approx(2.48, abs=0.01)


def test_whole_search_in_a_band_the_model_never_picks(tmp_path, table, capsys):
    write_record(tmp_path, clock_hz=1.405e9, target=48, taken_at=2e-6, done_at=2.5e-6, done_band=12,
                 length=3e-6, reference_hz=25e6, fail=True)
    post.search_full(tmp_path, VDD)
    found = figures(capsys.readouterr().out)
    assert found["band"] == "12"
    assert found["band_allowed"] == "0"
    assert found["cal_fail"] == "1"


def test_whole_search_without_cal_done_fails(tmp_path, table):
    write_record(tmp_path, target=48, taken_at=2e-6, length=3e-6, reference_hz=25e6)
    with pytest.raises(measure.MeasureError):
        post.search_full(tmp_path, VDD)


# the input-load fit, on a node of known capacitance and conductance
def test_capacitance_of_a_known_node():
    time = np.linspace(0, 5e-9, 5001)
    voltage = 1.2 + 0.2 * np.sin(2 * np.pi * 1.2e9 * time)
    current = 14e-15 * np.gradient(voltage, time) + 20e-6 * (voltage - 1.2) + 3e-6
    assert measure.capacitance(time, voltage, current, 1e-9, 5e-9) == pytest.approx(14e-15, rel=1e-3)
    # the current drawn the other way gives a negative capacitance, not the same one
    assert measure.capacitance(time, voltage, -current, 1e-9, 5e-9) == pytest.approx(-14e-15, rel=1e-3)


def test_capacitance_of_a_still_node_fails():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(measure.MeasureError):
        measure.capacitance(time, np.ones_like(time), np.zeros_like(time), 1e-9, 5e-9)
    with pytest.raises(measure.MeasureError):
        measure.capacitance(time, np.ones_like(time), np.zeros_like(time), 6e-9, 7e-9)
