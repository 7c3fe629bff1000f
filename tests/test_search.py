"""Known-answer tests of the band search model."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import search  # noqa: E402

CONSTANTS = {"PREWAIT_CYCLES": 100, "SETTLE_CYCLES": 4, "GATE_CYCLES": 32, "REPLY_CYCLES": 16}

# one trial at 0.8 to 1.6 GHz: settle 4, gate 32, reply ceil(1.6 / f) + 3 = 5
TRIAL = 41


def counts(table):
    """A count source that reads each band's count from `table`."""
    return lambda band, trial: table[band]


# count reads

def test_count_of_one_gigahertz_is_80_then_81():
    assert search.count_reads(1.0) == (80, 81)
    assert search.count_reads(1.2125) == (97, 98)


def test_count_saturates_at_255():
    assert search.count_reads(3.5) == (255, 255)


@pytest.mark.parametrize("frequency", [0.0, -1.0, float("nan"), float("inf")])
def test_count_of_no_frequency_fails(frequency):
    with pytest.raises(search.SearchError):
        search.count_reads(frequency)


# one search

def test_band_0_is_counted_when_every_trial_is_rejected():
    # goal 64: bands 8, 4, 2 and 1 all count above it
    table = {8: 90, 4: 77, 2: 70, 1: 66, 0: 60}
    found = search.run(counts(table), 32)
    assert found.trials == [8, 4, 2, 1, 0]
    assert found.counts == [90, 77, 70, 66, 60]
    # band 0 is 4 below the goal and band 1 only 2 above
    assert found.band == 1


def test_band_0_is_kept_when_nearer():
    table = {8: 90, 4: 77, 2: 70, 1: 68, 0: 63}
    assert search.run(counts(table), 32).band == 0


def test_band_15_is_kept_when_every_trial_is_kept():
    table = {8: 50, 12: 55, 14: 58, 15: 60}
    found = search.run(counts(table), 54)
    assert found.trials == [8, 12, 14, 15]
    assert found.band == 15


def test_a_count_equal_to_the_goal_is_kept():
    # goal 80: band 8 rejected, 4 kept, 6 rejected, 5 exactly on the goal
    table = {8: 89, 4: 76, 6: 83, 5: 80}
    found = search.run(counts(table), 40)
    assert found.trials == [8, 4, 6, 5]
    assert found.band == 5


def test_a_tie_goes_to_the_lower_band():
    # bands 5 and 6 are each 2 from the goal of 80
    table = {8: 89, 4: 76, 6: 82, 5: 78}
    assert search.run(counts(table), 40).band == 5


@pytest.mark.parametrize("low, high, band", [(77, 82, 6), (79, 83, 5)])
def test_the_nearer_band_wins_in_both_orders(low, high, band):
    table = {8: 89, 4: 76, 6: high, 5: low}
    assert search.run(counts(table), 40).band == band


# outcomes over the count phases

def test_outcomes_allow_both_bands_across_a_tie():
    # band 5 reads 78 or 79 and band 6 81 or 82 against the goal 80
    frequencies = [0.6 + 0.06 * band for band in range(16)]
    frequencies[5] = 78.5 / 80
    frequencies[6] = 81.5 / 80
    found = search.outcomes(frequencies, 40, CONSTANTS)
    assert len(found) == 32
    assert search.allowed_bands(frequencies, 40, CONSTANTS) == [5, 6]
    # only 78 against 81 picks band 6, every other pair picks band 5 or ties to it
    picks = sorted((outcome.counts[2], outcome.counts[3], outcome.band) for outcome in found)
    assert {(high, low, band) for high, low, band in picks} == {
        (81, 78, 6), (81, 79, 5), (82, 78, 5), (82, 79, 5)}


def test_cycles_to_done_of_four_and_five_trials():
    # every band from 0.81 to 1.56 GHz takes 41 cycles a trial
    frequencies = [0.81 + 0.05 * band for band in range(16)]
    four = search.outcomes(frequencies, 40, CONSTANTS)
    assert {outcome.cycles for outcome in four} == {6 + 100 + 4 * TRIAL}
    assert four[0].done_us == pytest.approx(10.8)

    # goal 40 is below every count, so band 0 is counted as a fifth trial
    five = search.outcomes(frequencies, 20, CONSTANTS)
    assert {outcome.band for outcome in five} == {0}
    assert {outcome.cycles for outcome in five} == {6 + 100 + 5 * TRIAL}
    assert five[0].done_us == pytest.approx(12.44)


@pytest.mark.parametrize("frequency, cycles", [(0.5, 43), (1.0, 41), (2.0, 40)])
def test_trial_cycles_follow_the_divider_period(frequency, cycles):
    assert search.trial_cycles(frequency, CONSTANTS) == cycles


def test_a_reply_after_the_limit_fails():
    with pytest.raises(search.SearchError):
        search.trial_cycles(0.1, CONSTANTS)


def test_outcomes_need_16_bands():
    with pytest.raises(search.SearchError):
        search.outcomes([1.0] * 15, 40, CONSTANTS)


# RTL constants

def test_constants_are_read_from_the_rtl():
    assert search.read_constants() == CONSTANTS


def test_an_rtl_without_a_constant_fails(tmp_path):
    text = search.RTL.read_text().replace("localparam int GATE_CYCLES", "localparam int GATE_WINDOW")
    copy = tmp_path / "athring_band_search.sv"
    copy.write_text(text)
    with pytest.raises(search.SearchError):
        search.read_constants(copy)
