"""Known-answer tests of the phase-noise estimate."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import phase_noise, spice  # noqa: E402
from athring.phase_noise import PhaseNoiseError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "phase_noise"


def write_wrdata(path, time, *signals):
    np.savetxt(path, np.column_stack([column for signal in signals for column in (time, signal)]))


# Hand-worked case, f0 = 1 GHz at 1 MHz offset.
# Ring: sigma_v = 1 mV over a slope of 10 V/ns gives sigma_t = 0.1 ps. Six
# transitions give sigma_T^2 = 6e-26 s^2, so c = sigma_T^2 f0 = 6e-17 s and
# L = f0^2 c / df^2 = 1e18 * 6e-17 / 1e12 = 6e-11, or -102.218 dBc/Hz.
# Tail: 10 pA/rtHz on I_ref at dF/dI = 5 MHz/uA (5e12 Hz/A) gives 50 Hz/rtHz,
# S_f = 2500 Hz^2/Hz and L = S_f / (2 df^2) = 1.25e-9, or -89.031 dBc/Hz.
# Total: 6e-11 + 1.25e-9 = 1.31e-9, or -88.827 dBc/Hz.
RING_DBC = -102.218
TAIL_DBC = -89.031
TOTAL_DBC = -88.827


def hand_worked(reference=5e-12):
    tail = phase_noise.TailNoise(current=150e-6, reference=reference, equivalent=10e-12, resistors=1e-12,
                                 ratio=12.0, blocks={})
    ring = phase_noise.RingNoise(crossing=1.2, sigma=1e-3)
    stage = phase_noise.StageSlope(rise=1e10, fall=1e10, frequency=1e9, swing=0.4)
    return phase_noise.Estimate(band=5, vctrl=0.95, current=150e-6, slope_hz_a=5e12, f0=1e9, offset=1e6,
                                tail=tail, ring=ring, stage=stage, seconds=0.0)


# conversions

def test_ring_term_of_the_hand_worked_case():
    sigma_t = phase_noise.transition_jitter(1e-3, 1e10)
    assert sigma_t == pytest.approx(1e-13)
    variance = phase_noise.period_variance(1e-3, 1e10, 1e10)
    assert variance == pytest.approx(6e-26)
    assert phase_noise.dbc(phase_noise.ring_phase_noise(variance, 1e9, 1e6)) == pytest.approx(RING_DBC, abs=0.005)


def test_ring_term_counts_six_transitions_not_three():
    # three transitions would read 3 dB lower
    three = phase_noise.dbc(phase_noise.ring_phase_noise(3e-26, 1e9, 1e6))
    six = phase_noise.dbc(phase_noise.ring_phase_noise(phase_noise.period_variance(1e-3, 1e10, 1e10), 1e9, 1e6))
    assert six - three == pytest.approx(3.0103, abs=0.001)


def test_unequal_edge_slopes_add_in_either_order():
    # 3 * ((1e-3 / 1e10)^2 + (1e-3 / 2e10)^2) = 3 * (1e-26 + 2.5e-27) = 3.75e-26
    assert phase_noise.period_variance(1e-3, 1e10, 2e10) == pytest.approx(3.75e-26)
    assert phase_noise.period_variance(1e-3, 2e10, 1e10) == pytest.approx(3.75e-26)


def test_tail_term_of_the_hand_worked_case():
    s_f = phase_noise.frequency_noise(10e-12, 5e12)
    assert s_f == pytest.approx(2500)
    assert phase_noise.dbc(phase_noise.tail_phase_noise(s_f, 1e6)) == pytest.approx(TAIL_DBC, abs=0.005)


def test_tail_term_keeps_the_half_of_narrowband_fm():
    # S_f / df^2 without the half would read 3 dB higher
    assert phase_noise.dbc(2500 / 1e12) - TAIL_DBC == pytest.approx(3.0103, abs=0.005)


def test_estimate_sums_the_terms_from_the_tails():
    result = hand_worked()
    assert result.ring_dbc_hz == pytest.approx(RING_DBC, abs=0.005)
    assert result.tail_dbc_hz == pytest.approx(TAIL_DBC, abs=0.005)
    assert result.total_dbc_hz == pytest.approx(TOTAL_DBC, abs=0.005)
    assert set(result.figures()) == {"pn_ring_dbc_hz", "pn_tail_dbc_hz", "pn_1mhz_dbc_hz"}
    assert any("estimate" in line for line in result.lines())


def test_conversions_refuse_zero_and_nan():
    for bad in (0.0, -1e-3, float("nan"), float("inf")):
        with pytest.raises(PhaseNoiseError):
            phase_noise.transition_jitter(bad, 1e10)
        with pytest.raises(PhaseNoiseError):
            phase_noise.frequency_noise(1e-11, bad)


def test_core_slope_of_a_square_root_law():
    # F = 0.1 sqrt(I) GHz with I in uA: dF/dI = 0.05 / sqrt(100) = 0.005 GHz/uA = 5e12 Hz/A at 100 uA
    assert phase_noise.core_slope(lambda current: 0.1 * math.sqrt(current), 100.0) == pytest.approx(5e12, rel=1e-3)


# integration

def test_integrated_single_pole_spectrum():
    # 20 nV/rtHz with a pole at 500 MHz, from 1 MHz to 100 GHz:
    # sigma^2 = (20 nV)^2 * 500 MHz * (atan(200) - atan(0.002)) = 3.1275e-7 V^2, sigma = 0.5592 mV
    frequency, density = np.loadtxt(CASES / "ring_spectrum.txt", unpack=True)
    assert phase_noise.integrated_noise(frequency, density) == pytest.approx(0.5592e-3, rel=0.01)


def test_integration_refuses_a_garbled_spectrum():
    with pytest.raises(PhaseNoiseError):
        phase_noise.integrated_noise([1e6, 2e6, 3e6], [1e-9, float("nan"), 1e-9])
    with pytest.raises(PhaseNoiseError):
        phase_noise.integrated_noise([2e6, 1e6], [1e-9, 1e-9])


# ring noise output

def test_ring_noise_case():
    ring = phase_noise.read_ring(CASES / "ring_op.txt", CASES / "ring_spectrum.txt")
    assert ring.crossing == pytest.approx(1.233)
    assert ring.sigma == pytest.approx(0.5592e-3, rel=0.01)


@pytest.mark.parametrize("log, spectrum, message", [
    ("ring_unbalanced_op.txt", "ring_spectrum.txt", "not balanced"),
    ("ring_total_doubled_op.txt", "ring_spectrum.txt", "against"),
    ("ring_op.txt", "ring_spectrum_short.txt", "spectrum from"),
    ("ring_op.txt", "ring_spectrum_flat.txt", "bandwidth"),
    ("ring_op.txt", "missing.txt", "missing.txt"),
    ("missing_op.txt", "ring_spectrum.txt", "missing_op.txt"),
    ("tail.txt", "ring_spectrum.txt", "no v(p3)"),
])
def test_ring_noise_refuses(log, spectrum, message):
    with pytest.raises(PhaseNoiseError, match=re.escape(message)):
        phase_noise.read_ring(CASES / log, CASES / spectrum)


# tail noise output

def test_tail_noise_case():
    tail = phase_noise.read_tail(CASES / "tail.txt")
    assert tail.current == pytest.approx(150e-6)
    assert tail.ratio == pytest.approx(11.4)
    assert tail.reference == pytest.approx(30e-12)
    assert tail.equivalent == pytest.approx(50e-12)
    assert tail.resistors == pytest.approx(math.hypot(18e-12, 0.1e-12))
    assert tail.blocks == pytest.approx({"xtail": 40e-12, "xbias": 30e-12})


@pytest.mark.parametrize("case, message", [
    ("tail_silent_resistor.txt", "make no noise"),
    ("tail_garbled.txt", "is not a number"),
    ("tail_no_tail_section.txt", "no tail section"),
    ("ring_op.txt", "no reference section"),
    ("missing.txt", "missing.txt"),
])
def test_tail_noise_refuses(case, message):
    with pytest.raises(PhaseNoiseError, match=re.escape(message)):
        phase_noise.read_tail(CASES / case)


def test_nan_in_the_listing_is_refused(tmp_path):
    text = (CASES / "tail.txt").read_text().replace("onoise_spectrum = 3.000000e-11", "onoise_spectrum = nan")
    (tmp_path / "tail.txt").write_text(text)
    with pytest.raises(PhaseNoiseError, match="is nan"):
        phase_noise.read_tail(tmp_path / "tail.txt")


# stage slope

def test_slope_of_a_sine(tmp_path):
    # 0.4 V peak at 1.2 GHz crosses zero at 0.4 * 2 pi * 1.2e9 = 3.016 V/ns
    time = np.arange(0, 10e-9, 2e-12)
    wave = 0.2 * np.sin(2 * np.pi * 1.2e9 * time)
    write_wrdata(tmp_path / "slope.txt", time, 1.2 + wave, 1.2 - wave)
    stage = phase_noise.read_slope(tmp_path / "slope.txt")
    assert stage.rise == pytest.approx(3.016e9, rel=0.002)
    assert stage.fall == pytest.approx(3.016e9, rel=0.002)
    assert stage.frequency == pytest.approx(1.2e9, rel=1e-4)


@pytest.mark.parametrize("reverse", [False, True])
def test_rising_and_falling_slopes_are_not_swapped(tmp_path, reverse):
    # triangle of 0.8 V peak to peak rising in 0.3 ns (2.667 V/ns) and falling in 0.5333 ns (1.5 V/ns)
    period = 1 / 1.2e9
    rise = 0.3e-9
    time = np.arange(0, 10e-9, 2e-12)
    phase = (time % period)
    wave = np.where(phase < rise, -0.4 + 0.8 * phase / rise, 0.4 - 0.8 * (phase - rise) / (period - rise))
    if reverse:
        wave = wave[::-1]
    write_wrdata(tmp_path / "slope.txt", time, 1.2 + wave / 2, 1.2 - wave / 2)
    stage = phase_noise.read_slope(tmp_path / "slope.txt")
    steep, gentle = 0.8 / rise, 0.8 / (period - rise)
    assert stage.rise == pytest.approx(gentle if reverse else steep, rel=0.01)
    assert stage.fall == pytest.approx(steep if reverse else gentle, rel=0.01)


def test_slope_refuses_a_stopped_ring(tmp_path):
    time = np.arange(0, 10e-9, 2e-12)
    write_wrdata(tmp_path / "slope.txt", time, 1.3 + 0 * time, 1.1 + 0 * time)
    with pytest.raises(PhaseNoiseError, match="crossings"):
        phase_noise.read_slope(tmp_path / "slope.txt")


def test_slope_refuses_a_garbled_record(tmp_path):
    (tmp_path / "slope.txt").write_text("0 1.2 0 1.2\n1e-12 1.3 1e-12\n")
    with pytest.raises(PhaseNoiseError):
        phase_noise.read_slope(tmp_path / "slope.txt")


# decks and runs

RESISTOR_DECK = """resistor noise
.temp 27
v1 in 0 dc 0 ac 1
rin in out 1e9
r1 out 0 1k
{options}
.control
noise v(out) v1 lin 1 1meg 1meg 1
print all > values.txt
.endc
.end
"""


def test_ngspice_noise_is_a_density_in_volts(tmp_path):
    # 1 kOhm at 300.15 K: sqrt(4 k T R) = sqrt(4 * 1.380649e-23 * 300.15 * 1e3) = 4.0714 nV/rtHz,
    # where a power density would read 1.658e-17
    deck = tmp_path / "resistor.sp"
    deck.write_text(RESISTOR_DECK.format(options=""))
    spice.run(deck)
    values = phase_noise.read_printed(tmp_path / "values.txt")[""]
    assert phase_noise.number(values, "onoise_spectrum", deck) == pytest.approx(4.0714e-9, rel=1e-3)
    assert phase_noise.number(values, "onoise_r1_thermal", deck) == pytest.approx(4.0714e-9, rel=1e-3)
