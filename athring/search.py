"""Band search, step for step as the RTL runs it"""

import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl" / "athring_band_search.sv"

REF_PERIOD_NS = 40.0
WINDOW_NS = 80.0
DIVIDE = 16
COUNT_MAX = 255
BAND_START = 8
BANDS = 16

# Reference edges from RST_N release to the start of the initial wait: two in
# the reset synchroniser, two in the EN synchroniser, and two more for the
# target's agreement check, which restarts the search once.
START_CYCLES = 6

# Divider edges from the request to the acknowledge (two to synchronise the
# request, two more to see the gate closed), and reference edges from the first
# one after the acknowledge: two to bring it back and one to leave the collect
# state. An acknowledge that lands on a reference edge is taken on the next.
ACK_DIVIDER_EDGES = 4
ACK_REFERENCE_EDGES = 3

CONSTANTS = ("PREWAIT_CYCLES", "SETTLE_CYCLES", "GATE_CYCLES", "REPLY_CYCLES")


class SearchError(Exception):
    pass


@dataclass
class Search:
    band: int
    trials: list = field(default_factory=list)
    counts: list = field(default_factory=list)
    cycles: int = 0

    @property
    def done_us(self):
        return self.cycles * REF_PERIOD_NS / 1000


def read_constants(path=RTL):
    text = Path(path).read_text()
    constants = {}
    for name in CONSTANTS:
        match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
        if not match:
            raise SearchError(f"{path}: no localparam {name}")
        constants[name] = int(match.group(1))
    return constants


def count_reads(f_ghz):
    """Low and high reads of a 32-cycle window, f x 80 ns."""
    if not (f_ghz > 0 and math.isfinite(f_ghz)):
        raise SearchError(f"frequency {f_ghz} GHz can't be counted")
    low = math.floor(f_ghz * WINDOW_NS)
    return min(low, COUNT_MAX), min(low + 1, COUNT_MAX)


def run(count_of, target):
    """One search, given the count that each trial of a band returns."""
    goal = 2 * target
    result, mask = 0, BAND_START
    low = high = None
    search = Search(band=BAND_START)

    def trial(band):
        count = count_of(band, len(search.trials))
        search.trials.append(band)
        search.counts.append(count)
        return count

    # successive approximation
    while mask:
        band = result | mask
        count = trial(band)
        if count <= goal:
            result, low = band, count
        else:
            high = count
        mask >>= 1

    # bracket: band 0 when every trial was rejected
    if low is None:
        low = trial(result)
    elif high is None and result != BANDS - 1:
        high = trial(result + 1)

    # keep the nearer band, the lower on a tie
    if high is not None and abs(high - goal) < abs(low - goal):
        search.band = result + 1
    else:
        search.band = result
    return search


def trial_cycles(f_ghz, constants):
    divider_period = DIVIDE / f_ghz
    reply = math.floor(ACK_DIVIDER_EDGES * divider_period / REF_PERIOD_NS) + 1 + ACK_REFERENCE_EDGES
    if reply > constants["REPLY_CYCLES"]:
        raise SearchError(f"count at {f_ghz} GHz returns after the reply limit")
    return constants["SETTLE_CYCLES"] + constants["GATE_CYCLES"] + reply


def outcomes(freqs_ghz, target, constants=None):
    """Every search that the count phases allow, each count read low or high."""
    if len(freqs_ghz) != BANDS:
        raise SearchError(f"need {BANDS} band frequencies, got {len(freqs_ghz)}")
    constants = constants or read_constants()
    reads = [count_reads(f) for f in freqs_ghz]

    found = []
    for phases in itertools.product((0, 1), repeat=5):
        search = run(lambda band, k: reads[band][phases[k]], target)
        search.cycles = START_CYCLES + constants["PREWAIT_CYCLES"] + sum(
            trial_cycles(freqs_ghz[band], constants) for band in search.trials)
        found.append(search)
    return found


def allowed_bands(freqs_ghz, target, constants=None):
    return sorted({search.band for search in outcomes(freqs_ghz, target, constants)})
