"""Figures from the waveforms that a testbench wrote into its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from athring import measure  # noqa: E402

BANDS = range(16)

# EN rises at this time in startup.sp
ENABLE_AT = 2e-9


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
    low = {band: clock_frequency(folder / f"bands_{band}_low.txt", vdd) for band in BANDS}
    high = {band: clock_frequency(folder / f"bands_{band}_high.txt", vdd) for band in BANDS}
    for band in BANDS:
        print(f"band {band}: {low[band] / 1e9:.4f} to {high[band] / 1e9:.4f} GHz")
    overlap = measure.smallest_overlap_pct([low[band] for band in BANDS], [high[band] for band in BANDS])
    print(f"f_low_ghz = {low[0] / 1e9:.5g}")
    print(f"f_high_ghz = {high[15] / 1e9:.5g}")
    print(f"overlap_min_pct = {overlap:.4g}")

    # prescaler at the top of the range
    time, (clock, divided) = measure.read_wrdata(folder / "prescaler.txt", 2)
    clock_edges = measure.crossings(time, clock, vdd / 2, "rise")
    divided_edges = measure.crossings(time, divided, vdd / 2, "rise")
    ratios = measure.divide_ratios(clock_edges, divided_edges)
    print(f"prescaler input {measure.frequency(clock_edges[-17:]) / 1e9:.4f} GHz, ratios {ratios}")
    print(f"divide_ratio_band15 = {measure.worst_ratio(ratios, 16)}")


def band_steps(folder, vdd):
    frequency = [clock_frequency(folder / f"steps_{band}.txt", vdd) for band in BANDS]
    for band in BANDS:
        print(f"band {band}: {frequency[band] / 1e9:.4f} GHz")
    print(f"step_min_pct = {measure.smallest_step_pct(frequency):.4g}")


def kvco(folder, vdd):
    controls = [0.5, 0.7, 0.9, 1.1, 1.3]
    frequency = [clock_frequency(folder / f"kvco_{control}.txt", vdd) for control in controls]
    for k in range(len(controls) - 1):
        slope = (frequency[k + 1] - frequency[k]) / (controls[k + 1] - controls[k]) / 1e9
        print(f"{controls[k]:.1f} to {controls[k + 1]:.1f} V: {slope:.4f} GHz/V")
    print(f"kvco_max_ghz_v = {measure.largest_slope(controls, frequency) / 1e9:.4g}")


def startup(folder, vdd):
    time, (positive, negative) = measure.read_wrdata(folder / "startup.txt", 2)
    seconds, latched = measure.startup(time, positive - negative, ENABLE_AT)
    if not latched:
        print(f"full_swing_ns = {seconds * 1e9:.4g}")
    print(f"latched = {latched}")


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


# IBIAS turns on at this time in bias_settle.sp
BIAS_ON_AT = 0.2e-6


def bias_settle(folder, vdd):
    time, (reference,) = measure.read_wrdata(folder / "settle.txt", 1)
    print(f"reference current {reference[-1] * 1e6:.2f} uA")
    seconds = measure.settle_time(time, reference, BIAS_ON_AT)
    print(f"settle_us = {seconds * 1e6:.4g}")


SWEEP_CURRENTS = ["20u", "30u", "45u", "60u", "80u", "110u", "150u", "200u", "260u"]


def tail_sweep(folder, vdd):
    for current in SWEEP_CURRENTS:
        time, (positive, negative) = measure.read_wrdata(folder / f"sweep_{current}.txt", 2)
        edges = measure.settled_edges(time, positive - negative, -0.05, 0.05)
        print(f"reference {current}A, tail {4 * float(current[:-1]):g} uA per stage: "
              f"{measure.frequency(edges) / 1e9:.4f} GHz")
    print(f"sweep_points = {len(SWEEP_CURRENTS)}")


BENCHES = {
    "bias_settle": bias_settle,
    "tail_sweep": tail_sweep,
    "bands": bands,
    "band_steps": band_steps,
    "kvco": kvco,
    "startup": startup,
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
