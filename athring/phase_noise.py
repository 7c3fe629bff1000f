"""Phase-noise estimate of the athring VCO"""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from athring import measure, spice
from athring.spice import route_loads, run, write_deck


F0 = 1.2e9
OFFSET = 1e6
STAGES = 3
TAIL_UNITS = 4

# ring term: .noise band and the transient of the running ring
RING_LOW = 1e6
RING_HIGH = 100e9
POINTS_PER_DECADE = 20
SLOPE_STOP = 10e-9
SLOPE_STEP = 2e-12
SLOPE_FROM = 4e-9
SLOPE_WINDOW = 6e-12
MIN_CROSSINGS = 4

# checks on the operating point and on the simulator's own figures
CURRENT_TOLERANCE = 0.05
FREQUENCY_TOLERANCE = 0.05
BALANCE_TOLERANCE = 1e-3
INTEGRAL_TOLERANCE = 0.05
SLOPE_SPREAD = 0.1
# the spectrum must have fallen this far from its peak at the top of the band
ROLL_OFF = 30

SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa")
VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")
SECTION = re.compile(r"^section\s+(\w+)\s*$")

BLOCKS = {"xbias": "bias mirror", "xdac": "band DAC", "xv2i": "V2I", "xtail": "tail array", "xreg": "tail regulator"}


class PhaseNoiseError(spice.SpiceError):
    """A simulation or an output that can't give the estimate."""


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise PhaseNoiseError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# Ring term: white timing noise of the stage transitions

def transition_jitter(sigma_v, slope):
    """sigma_t = sigma_v / |dV/dt| at the crossing, in s."""
    return _positive("output noise", sigma_v) / _positive("slope", abs(slope))


def period_variance(sigma_v, rise_slope, fall_slope, stages=STAGES):
    """sigma_T^2 in s^2 over the 2N independent transitions of a period, N rising and N falling."""
    rise = transition_jitter(sigma_v, rise_slope)
    fall = transition_jitter(sigma_v, fall_slope)
    return stages * (rise ** 2 + fall ** 2)


def ring_phase_noise(sigma_period_sq, f0=F0, offset=OFFSET):
    """L(df) = f0^2 c / df^2, with c = sigma_T^2 f0 for a free-running oscillator."""
    c = _positive("period variance", sigma_period_sq) * _positive("f0", f0)
    return f0 ** 2 * c / _positive("offset", offset) ** 2


# Tail term: frequency noise from the reference current

def frequency_noise(current_density, slope):
    """S_f in Hz^2/Hz from I_ref noise in A/rtHz and dF_core/dI_ref in Hz/A."""
    # The slope is against I_ref, so the four tail units of each stage are in it once.
    return (_positive("slope", slope) * _positive("current noise", current_density)) ** 2


def tail_phase_noise(s_f, offset=OFFSET):
    """L(df) = S_f / (2 df^2), for narrowband FM."""
    return _positive("frequency noise", s_f) / (2 * _positive("offset", offset) ** 2)


def dbc(level):
    return 10 * math.log10(_positive("phase noise", level))


def power_sum_dbc(*levels_dbc):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_dbc))


def integrated_noise(frequency, density):
    """RMS of a density in V/rtHz over the frequencies given, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise PhaseNoiseError("the spectrum needs two or more points, each with a density")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0) and np.all(np.diff(frequency) > 0)):
        raise PhaseNoiseError("the spectrum must have rising frequencies and finite densities")
    return math.sqrt(np.trapezoid(density ** 2, frequency))


def core_slope(frequency_ghz, current_ua, step=0.02):
    """dF_core/dI_ref in Hz/A from F_core(I_ref) in GHz against uA, by a central difference."""
    high = current_ua * (1 + step)
    low = current_ua / (1 + step)
    return (frequency_ghz(high) - frequency_ghz(low)) / (high - low) * 1e15


# Simulator output

def read_printed(path):
    """Values that ngspice printed as 'name = value', keyed by the section echoed above them."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise PhaseNoiseError(f"{path}: {error.strerror or error}") from error
    sections = {"": {}}
    current = sections[""]
    for line in text.splitlines():
        marker = SECTION.match(line)
        if marker:
            current = sections.setdefault(marker.group(1), {})
            continue
        found = VALUE.match(line)
        if found:
            current[found.group(1)] = found.group(2)
    return sections


def number(values, name, path):
    if name not in values:
        raise PhaseNoiseError(f"{path}: no {name} in the output")
    try:
        value = float(values[name])
    except ValueError:
        raise PhaseNoiseError(f"{path}: {name} = {values[name]} is not a number") from None
    if not math.isfinite(value):
        raise PhaseNoiseError(f"{path}: {name} is {values[name]}")
    return value


def device_noise(values, path):
    """Each device's noise density from a .noise listing, without its parts (.id, _thermal and so on)."""
    names = {name for name in values if name.startswith("onoise") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        parts = [name[:k] for k, char in enumerate(name) if char in "._" and k > len("onoise")]
        if not any(part in names for part in parts):
            devices[name] = number(values, name, path)
    if not devices:
        raise PhaseNoiseError(f"{path}: no device noise listed")
    return devices


def block_of(device):
    """Instance of the bench that holds a device, or 'bench' for the bench's own parts."""
    name = device[len("onoise") + 1:]
    return name.split(".")[1] if "." in name else "bench"


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


@dataclass
class TailNoise:
    """Noise of the tail currents at the offset, in A/rtHz, referred to I_ref."""
    current: float
    reference: float
    equivalent: float
    resistors: float
    ratio: float
    blocks: dict = field(default_factory=dict)


def read_tail(path, tails=STAGES * TAIL_UNITS):
    sections = read_printed(path)
    for section in ("reference", "tail"):
        if section not in sections:
            raise PhaseNoiseError(f"{path}: no {section} section in the output")
    current = number(sections[""], "i(vsense_reference)", path)
    ratio = number(sections[""], "i(vsense_tail)", path) / current if current > 0 else 0
    if current <= 0 or not 0.8 * tails < ratio < 1.2 * tails:
        raise PhaseNoiseError(f"{path}: {current:.4g} A into tref, and tails at {ratio:.4g} times that")
    reference = number(sections["reference"], "onoise_spectrum", path)

    # Refer the tails' summed noise to I_ref, not the noise into tref alone,
    # because the reference diode's own noise reaches every tail as well.
    equivalent = number(sections["tail"], "onoise_spectrum", path) / tails

    # check that the poly resistors make noise
    resistors = {name: value for name, value in device_noise(sections["reference"], path).items()
                 if name.startswith("onoise_r.")}
    if not resistors:
        raise PhaseNoiseError(f"{path}: no poly resistor in the noise listing")
    silent = [name for name, value in resistors.items() if not value > 0]
    if silent:
        raise PhaseNoiseError(f"{path}: poly resistors make no noise ({', '.join(sorted(silent))})")

    # sum each block's devices in power
    devices = device_noise(sections["tail"], path)
    blocks = {}
    for device, value in devices.items():
        blocks.setdefault(block_of(device), []).append(value / tails)
    blocks = {block: root_sum_square(values) for block, values in blocks.items()}
    # The tails carry the reference's noise, so less than most of it means a garbled listing.
    if reference <= 0 or equivalent < 0.9 * reference:
        raise PhaseNoiseError(f"{path}: tail noise {equivalent:.4g} A/rtHz is below its source's {reference:.4g}")
    return TailNoise(current, reference, equivalent, root_sum_square(resistors.values()), ratio, blocks)


@dataclass
class RingNoise:
    """Differential output noise of the cell at its crossing level, in V rms."""
    crossing: float
    sigma: float


def read_ring(log, spectrum, low=RING_LOW, high=RING_HIGH):
    values = read_printed(log)[""]
    positive = number(values, "v(p3)", log)
    negative = number(values, "v(n3)", log)
    crossing = number(values, "v(crossing)", log)
    if abs(positive - negative) > BALANCE_TOLERANCE:
        raise PhaseNoiseError(f"{log}: outputs at {positive:.4f} and {negative:.4f} V are not balanced")
    if abs((positive + negative) / 2 - crossing) > BALANCE_TOLERANCE:
        raise PhaseNoiseError(f"{log}: inputs at {crossing:.4f} V, not at the output level {positive:.4f} V")
    total = number(values, "onoise_total", log)

    # integrate the spectrum and hold it to the simulator's own total
    try:
        frequency, (density,) = measure.read_wrdata(spectrum, 1)
    except measure.MeasureError as error:
        raise PhaseNoiseError(str(error)) from error
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise PhaseNoiseError(f"{spectrum}: spectrum from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                              f"not {low:.3g} to {high:.3g} Hz")
    if density[-1] * ROLL_OFF > density.max():
        raise PhaseNoiseError(f"{spectrum}: the cell's bandwidth reaches beyond {high:.3g} Hz")
    sigma = integrated_noise(frequency, density)
    if abs(sigma / total - 1) > INTEGRAL_TOLERANCE:
        raise PhaseNoiseError(f"{spectrum}: integral {sigma:.4g} V against {total:.4g} V printed")
    return RingNoise(crossing, sigma)


@dataclass
class StageSlope:
    """Slope of the stage's differential output at its zero crossings, in V/s."""
    rise: float
    fall: float
    frequency: float
    swing: float


def edge_slopes(time_points, value, edge, window=SLOPE_WINDOW):
    """Slope of a line fitted within `window` of each zero crossing on `edge`."""
    slopes = []
    for moment in measure.crossings(time_points, value, 0.0, edge):
        near = np.abs(time_points - moment) <= window
        if np.count_nonzero(near) < 3:
            raise PhaseNoiseError(f"fewer than 3 points within {window * 1e12:.3g} ps of the crossing "
                                  f"at {moment * 1e9:.4g} ns")
        slopes.append(np.polyfit(time_points[near], value[near], 1)[0])
    return np.array(slopes)


def read_slope(path, start=SLOPE_FROM):
    try:
        time_points, (positive, negative) = measure.read_wrdata(path, 2)
    except measure.MeasureError as error:
        raise PhaseNoiseError(str(error)) from error
    late = time_points >= start
    time_points, value = time_points[late], (positive - negative)[late]
    rises = edge_slopes(time_points, value, "rise")
    falls = -edge_slopes(time_points, value, "fall")
    if min(len(rises), len(falls)) < MIN_CROSSINGS:
        raise PhaseNoiseError(f"{path}: {len(rises)} rising and {len(falls)} falling crossings after "
                              f"{start * 1e9:.3g} ns, fewer than {MIN_CROSSINGS}")
    for name, slopes in (("rising", rises), ("falling", falls)):
        if not np.all(slopes > 0) or np.ptp(slopes) > SLOPE_SPREAD * np.mean(slopes):
            raise PhaseNoiseError(f"{path}: {name} slopes {slopes.min():.4g} to {slopes.max():.4g} V/s, "
                                  "not a settled ring")
    edges = measure.crossings(time_points, value, 0.0, "rise")
    return StageSlope(float(np.mean(rises)), float(np.mean(falls)), measure.frequency(edges),
                      float(np.max(np.abs(value))))


# Decks and runs

@dataclass
class Estimate:
    band: int
    vctrl: float
    current: float
    slope_hz_a: float
    f0: float
    offset: float
    tail: TailNoise
    ring: RingNoise
    stage: StageSlope
    seconds: float

    @property
    def period_jitter(self):
        return math.sqrt(period_variance(self.ring.sigma, self.stage.rise, self.stage.fall))

    @property
    def ring_dbc_hz(self):
        return dbc(ring_phase_noise(self.period_jitter ** 2, self.f0, self.offset))

    @property
    def tail_dbc_hz(self):
        return dbc(tail_phase_noise(frequency_noise(self.tail.equivalent, self.slope_hz_a), self.offset))

    @property
    def total_dbc_hz(self):
        return power_sum_dbc(self.ring_dbc_hz, self.tail_dbc_hz)

    def lines(self):
        """What the estimate rests on, for the bench's log."""
        jitter = transition_jitter(self.ring.sigma, (self.stage.rise + self.stage.fall) / 2)
        blocks = ", ".join(f"{BLOCKS.get(block, block)} {value * 1e12:.3g}"
                           for block, value in sorted(self.tail.blocks.items(), key=lambda item: -item[1]))
        tail_only = dbc(tail_phase_noise(frequency_noise(self.tail.reference, self.slope_hz_a), self.offset))
        return [
            f"phase noise at {self.offset / 1e6:g} MHz from {self.f0 / 1e9:g} GHz, an estimate from .noise "
            "(ngspice has no periodic noise analysis)",
            f"operating point: band {self.band}, VCTRL {self.vctrl:.4f} V, I_ref {self.current * 1e6:.4g} uA, "
            f"dF_core/dI_ref {self.slope_hz_a / 1e12:.4g} MHz/uA",
            f"ring estimate: stage 3 held at its crossing, {self.ring.crossing:.4f} V, "
            f"{self.ring.sigma * 1e3:.4g} mV rms differential from {RING_LOW:.3g} to {RING_HIGH:.3g} Hz",
            f"ring estimate: running ring at {self.stage.frequency / 1e9:.4f} GHz, {self.stage.swing * 1e3:.4g} mV "
            f"peak, slope at the crossing {self.stage.rise / 1e9:.4g} V/ns rising and "
            f"{self.stage.fall / 1e9:.4g} V/ns falling, {jitter * 1e15:.4g} fs a transition, "
            f"{self.period_jitter * 1e15:.4g} fs a period over {2 * STAGES} transitions",
            f"tail estimate: I_ref noise into tref {self.tail.reference * 1e12:.4g} pA/rtHz "
            f"(poly resistors {self.tail.resistors * 1e12:.4g}), alone {tail_only:.4g} dBc/Hz",
            f"tail estimate: the tails' noise referred to I_ref {self.tail.equivalent * 1e12:.4g} pA/rtHz "
            f"(tails at {self.tail.ratio:.4g} times I_ref), by block in pA/rtHz: {blocks}",
            f"{self.seconds:.1f} core-seconds of simulation",
        ]

    def figures(self):
        return {"pn_ring_dbc_hz": self.ring_dbc_hz, "pn_tail_dbc_hz": self.tail_dbc_hz,
                "pn_1mhz_dbc_hz": self.total_dbc_hz}


def _setting(value, name):
    value = value or os.environ.get(name)
    if not value:
        raise PhaseNoiseError(f"{name} is not set")
    return value


def _prepare(folder, header, netlist):
    header = _setting(header, "SIGNOFF_HEADER")
    netlist = _setting(netlist, "SIGNOFF_NETLIST")
    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    return folder, header, netlist


def run_tail(folder, band, vctrl, offset=OFFSET, header=None, netlist=None):
    """Tail currents' noise at `band` and `vctrl`, and the core-seconds it took."""
    if band not in range(16):
        raise PhaseNoiseError(f"band {band} is not 0 to 15")
    _positive("VCTRL", vctrl)
    folder, header, netlist = _prepare(folder, header, netlist)
    deck = write_deck(folder, "model_noise_tail.sp", header, netlist, {
        "BAND": str(band), "VCTRL": f"{vctrl:.6g}", "OFFSET": f"{offset:g}", "ROUTES": route_loads(["tref"])})
    seconds = run(deck)
    return read_tail(folder / "noise_tail.txt"), seconds


def run_ring(folder, current, header=None, netlist=None):
    """Stage 3's output noise at its crossing, and its slope in the running ring, at I_ref `current`."""
    _positive("I_ref", current)
    folder, header, netlist = _prepare(folder, header, netlist)
    routes = route_loads(["p1", "n1", "p2", "n2", "p3", "n3", "tref", "clk_out"])

    # delay cell at its crossing
    deck = write_deck(folder, "model_noise_ring.sp", header, netlist, {
        "IREF": f"{current:.6g}", "POINTS": str(POINTS_PER_DECADE), "LOW": f"{RING_LOW:g}",
        "HIGH": f"{RING_HIGH:g}", "ROUTES": routes})
    seconds = run(deck)
    ring = read_ring(folder / "noise_ring_op.txt", folder / "noise_ring.txt")

    # running ring for the slope at the crossing
    deck = write_deck(folder, "model_noise_slope.sp", header, netlist, {
        "IREF": f"{current:.6g}", "STOP": f"{SLOPE_STOP * 1e9:g}n", "STEP": f"{SLOPE_STEP * 1e12:g}p",
        "ROUTES": routes})
    seconds += run(deck)
    return ring, read_slope(folder / "noise_slope.txt"), seconds


def estimate(folder, band, vctrl, current, slope_hz_a, f0=F0, offset=OFFSET, header=None, netlist=None):
    """Ring and tail terms of the phase noise at `offset` from `f0`.

    `current` is I_ref of the operating point in A, which must match the one
    sensed at `band` and `vctrl`, and `slope_hz_a` is dF_core/dI_ref in Hz/A.
    """
    _positive("dF_core/dI_ref", slope_hz_a)
    tail, seconds = run_tail(folder, band, vctrl, offset, header, netlist)
    if abs(tail.current / _positive("I_ref", current) - 1) > CURRENT_TOLERANCE:
        raise PhaseNoiseError(f"I_ref at band {band} and {vctrl:.4g} V is {tail.current * 1e6:.4g} uA, "
                              f"not the {current * 1e6:.4g} uA given")
    ring, stage, ring_seconds = run_ring(folder, current, header, netlist)
    if abs(stage.frequency / f0 - 1) > FREQUENCY_TOLERANCE:
        raise PhaseNoiseError(f"the ring runs at {stage.frequency / 1e9:.4g} GHz at {current * 1e6:.4g} uA, "
                              f"not near {f0 / 1e9:g} GHz")
    return Estimate(band, vctrl, current, slope_hz_a, f0, offset, tail, ring, stage, seconds + ring_seconds)
