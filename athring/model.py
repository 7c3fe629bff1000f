"""Behavioural model of the athring VCO"""

import argparse
import csv
import functools
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from athring import search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "athring.limits.toml"

BANDS = search.BANDS
VCTRL_LOW = 0.4
VCTRL_HIGH = 1.4
VCTRL_HOLD = 0.9
REFERENCE_GHZ = 0.025
TARGET_CODES = range(34, 55)
GRID_STEP = 0.05

IREF_COLUMNS = ("band", "vctrl_v", "iref_ua")
FCORE_COLUMNS = ("iref_ua", "f_ghz")
SUPPLY_COLUMNS = ("vdd_v", "stepped_vdd_v")
CALIBRATION_COLUMNS = ("target_ghz", "band", "vctrl_v", "cal_done_us")

# the second set of tables is 50 mV toward the typical supply
SUPPLY_STEP = 0.05
TYPICAL_SUPPLY = 1.8

# grid points closer than this are the same control voltage
VOLT_TOLERANCE = 1e-6
# share by which a value may pass a table end through rounding alone
ROUNDING = 1e-9


class ModelError(Exception):
    """A table that can't give the figure asked of it."""


# Tables

def _strictly_rising(values):
    return bool(np.all(np.diff(values) > 0))


def _within(value, low, high):
    """`value` clipped to low..high, or None when it lies beyond them by more than rounding."""
    if not low * (1 - ROUNDING) <= value <= high * (1 + ROUNDING):
        return None
    return min(max(value, low), high)


class ReferenceTable:
    """I_ref(band, VCTRL) = I_dac(band) + I_v2i(VCTRL), in uA, linear in VCTRL between grid points."""

    def __init__(self, vctrl, currents):
        self.vctrl = np.asarray(vctrl, dtype=float)
        self.currents = np.asarray(currents, dtype=float)
        if self.vctrl.ndim != 1 or len(self.vctrl) < 2 or not _strictly_rising(self.vctrl):
            raise ModelError("control voltages must be two or more, rising")
        if abs(self.vctrl[0] - VCTRL_LOW) > VOLT_TOLERANCE or abs(self.vctrl[-1] - VCTRL_HIGH) > VOLT_TOLERANCE:
            raise ModelError(
                f"control voltages run from {self.vctrl[0]:g} to {self.vctrl[-1]:g} V, not {VCTRL_LOW} to {VCTRL_HIGH} V")
        if self.currents.shape != (BANDS, len(self.vctrl)):
            raise ModelError(f"need {BANDS} bands of {len(self.vctrl)} currents, got shape {self.currents.shape}")
        if not np.all(np.isfinite(self.currents)) or not np.all(self.currents > 0):
            raise ModelError("reference currents must be finite and positive")

    def _band(self, band):
        if band not in range(BANDS):
            raise ModelError(f"band {band} is not 0 to {BANDS - 1}")
        return self.currents[band]

    def __call__(self, band, vctrl):
        currents = self._band(band)
        if not VCTRL_LOW - VOLT_TOLERANCE <= vctrl <= VCTRL_HIGH + VOLT_TOLERANCE:
            raise ModelError(f"VCTRL {vctrl:g} V is outside {VCTRL_LOW} to {VCTRL_HIGH} V")
        return float(np.interp(vctrl, self.vctrl, currents))

    def inverse(self, band, current):
        """VCTRL that gives `current` in `band`."""
        currents = self._band(band)
        if not _strictly_rising(currents):
            raise ModelError(f"band {band}: reference current does not rise with VCTRL, so it can't be solved")
        inside = _within(current, currents[0], currents[-1])
        if inside is None:
            raise ModelError(f"band {band}: {current:.4g} uA is outside {currents[0]:.4g} to {currents[-1]:.4g} uA")
        return float(np.interp(inside, currents, self.vctrl))


class CoreTable:
    """F_core(I_ref) in GHz, interpolated in log f against log I."""

    def __init__(self, currents, frequencies):
        self.currents = np.asarray(currents, dtype=float)
        self.frequencies = np.asarray(frequencies, dtype=float)
        if self.currents.ndim != 1 or len(self.currents) < 2 or self.currents.shape != self.frequencies.shape:
            raise ModelError("the core table needs two or more currents, each with a frequency")
        if not (np.all(np.isfinite(self.currents)) and np.all(np.isfinite(self.frequencies))
                and np.all(self.currents > 0) and np.all(self.frequencies > 0)):
            raise ModelError("core currents and frequencies must be finite and positive")
        if not _strictly_rising(self.currents) or not _strictly_rising(self.frequencies):
            raise ModelError("core frequency must rise with reference current")
        self._log_current = np.log(self.currents)
        self._log_frequency = np.log(self.frequencies)

    def __call__(self, current):
        inside = _within(current, self.currents[0], self.currents[-1])
        if inside is None:
            raise ModelError(
                f"{current:.4g} uA is outside the core table, {self.currents[0]:.4g} to {self.currents[-1]:.4g} uA")
        return float(np.exp(np.interp(math.log(inside), self._log_current, self._log_frequency)))

    def inverse(self, frequency):
        """Reference current that gives `frequency`."""
        inside = _within(frequency, self.frequencies[0], self.frequencies[-1])
        if inside is None:
            raise ModelError(
                f"{frequency:.4g} GHz is outside the core table, "
                f"{self.frequencies[0]:.4g} to {self.frequencies[-1]:.4g} GHz")
        return float(np.exp(np.interp(math.log(inside), self._log_frequency, self._log_current)))


class Model:
    """f(band, VCTRL) = F_core(I_ref(band, VCTRL)), in GHz."""

    def __init__(self, reference, core):
        self.reference = reference
        self.core = core

    def frequency(self, band, vctrl):
        return self.core(self.reference(band, vctrl))

    def band_range(self, band):
        return self.frequency(band, VCTRL_LOW), self.frequency(band, VCTRL_HIGH)

    def solve_vctrl(self, band, target_ghz):
        """VCTRL at which `band` runs at `target_ghz`, within the control range."""
        low, high = self.band_range(band)
        if _within(target_ghz, low, high) is None:
            side = "below" if target_ghz < low else "above"
            raise ModelError(
                f"{target_ghz:.4g} GHz is {side} band {band}, {low:.4g} to {high:.4g} GHz "
                f"over {VCTRL_LOW} to {VCTRL_HIGH} V")
        return self.reference.inverse(band, self.core.inverse(target_ghz))

    def frequencies_at(self, vctrl):
        return [self.frequency(band, vctrl) for band in range(BANDS)]


def stepped_supply(vdd):
    """Supply of the second set of tables, 50 mV toward 1.8 V, and up from 1.8 V itself."""
    return vdd - SUPPLY_STEP if vdd > TYPICAL_SUPPLY + 1e-3 else vdd + SUPPLY_STEP


class SupplyModel:
    """f(band, VCTRL) at the corner's supply and at the stepped supply, linear in the supply between them."""

    def __init__(self, corner, stepped, supply, stepped_supply):
        if not (math.isfinite(supply) and math.isfinite(stepped_supply)
                and 1e-3 <= abs(stepped_supply - supply) <= 0.2):
            raise ModelError(f"tables at {supply:g} and {stepped_supply:g} V are not 1 to 200 mV apart")
        self.corner = corner
        self.stepped = stepped
        self.supply = supply
        self.stepped_supply = stepped_supply

    def share(self, change):
        """Share of the way to the stepped supply that a change of `change` volts goes."""
        share = change / (self.stepped_supply - self.supply)
        if not -ROUNDING <= share <= 1 + ROUNDING:
            raise ModelError(
                f"a supply change of {change * 1e3:+g} mV leaves the tables, "
                f"which run from {self.supply:g} to {self.stepped_supply:g} V")
        return share

    def frequency(self, band, vctrl, change=0.0):
        """Frequency with the supply moved by `change` volts from the corner's toward the stepped supply."""
        share = self.share(change)
        low = self.corner.frequency(band, vctrl)
        return low + (self.stepped.frequency(band, vctrl) - low) * share


# Table files

def _rows(path, columns):
    """Rows of a CSV table as floats, after its header; lines starting with # are comments."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror or error}") from error
    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise ModelError(f"{path}: empty table")
    header = [name.strip() for name in next(csv.reader([lines[0][1]]))]
    if tuple(header) != columns:
        raise ModelError(f"{path}: header {','.join(header)}, expected {','.join(columns)}")
    rows = []
    for number, line in lines[1:]:
        row = next(csv.reader([line]))
        if len(row) != len(columns):
            raise ModelError(f"{path}: line {number} has {len(row)} fields, expected {len(columns)}")
        try:
            values = [float(value) for value in row]
        except ValueError as error:
            raise ModelError(f"{path}: line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}: line {number} is not finite")
        rows.append(values)
    if not rows:
        raise ModelError(f"{path}: no rows")
    return rows


def read_reference(path):
    rows = _rows(path, IREF_COLUMNS)
    by_band = {}
    for band, vctrl, current in rows:
        if band != int(band) or int(band) not in range(BANDS):
            raise ModelError(f"{path}: band {band:g} is not 0 to {BANDS - 1}")
        by_band.setdefault(int(band), []).append((vctrl, current))
    if sorted(by_band) != list(range(BANDS)):
        raise ModelError(f"{path}: bands {sorted(by_band)}, not 0 to {BANDS - 1}")
    grid = [vctrl for vctrl, _ in by_band[0]]
    currents = []
    for band in range(BANDS):
        points = by_band[band]
        if len(points) != len(grid) or any(abs(a - b) > VOLT_TOLERANCE for a, (b, _) in zip(grid, points)):
            raise ModelError(f"{path}: band {band} is not on the control voltages of band 0")
        currents.append([current for _, current in points])
    try:
        return ReferenceTable(grid, currents)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def read_core(path):
    rows = _rows(path, FCORE_COLUMNS)
    try:
        return CoreTable([row[0] for row in rows], [row[1] for row in rows])
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def read_model(folder):
    folder = Path(folder)
    return Model(read_reference(folder / "iref.csv"), read_core(folder / "fcore.csv"))


def read_supply(path):
    """The corner's supply and the stepped supply of a model run's tables, in volts."""
    rows = _rows(path, SUPPLY_COLUMNS)
    if len(rows) != 1:
        raise ModelError(f"{path}: {len(rows)} rows, expected one")
    supply, stepped = rows[0]
    if not (supply > 0 and stepped > 0):
        raise ModelError(f"{path}: supplies must be positive")
    return supply, stepped


def read_supply_model(folder):
    folder = Path(folder)
    supply, stepped = read_supply(folder / "supply.csv")
    stepped_model = Model(read_reference(folder / "iref_stepped.csv"), read_core(folder / "fcore_stepped.csv"))
    try:
        return SupplyModel(read_model(folder), stepped_model, supply, stepped)
    except ModelError as error:
        raise ModelError(f"{folder / 'supply.csv'}: {error}") from error


def write_supply(path, supply, stepped):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(SUPPLY_COLUMNS)
        writer.writerow([f"{supply:.4f}", f"{stepped:.4f}"])


def write_reference(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(IREF_COLUMNS)
        for band in range(BANDS):
            for vctrl, current in zip(table.vctrl, table.currents[band]):
                writer.writerow([band, f"{vctrl:.4f}", f"{current:.6g}"])


def write_core(path, table):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(FCORE_COLUMNS)
        for current, frequency in zip(table.currents, table.frequencies):
            writer.writerow([f"{current:.6g}", f"{frequency:.6g}"])


# Calibration

def _limits(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ModelError(f"{path}: {error}") from error


@functools.cache
def placing_limits(path=LIMITS):
    """Lowest and highest final VCTRL and longest CAL_DONE of a placed target, from the specification rows."""
    rows = {row.get("name"): row for row in _limits(path).get("spec", [])}
    try:
        return (float(rows["cal_vctrl_low"]["min"]), float(rows["cal_vctrl_high"]["max"]),
                float(rows["cal_time"]["max"]))
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: no bound for the calibration rows ({error})") from error


@dataclass
class Placement:
    """One final band of a target: its VCTRL, or why there is none, and its longest CAL_DONE."""
    band: int
    done_us: float
    vctrl: float = None
    reason: str = ""
    # end of the control range that an unreached target lies beyond
    beyond: float = None

    @property
    def placed(self):
        low, high, longest = placing_limits()
        return self.vctrl is not None and low <= self.vctrl <= high and self.done_us <= longest

    @property
    def bound(self):
        """VCTRL for the figures: solved, or the end of the range that the target lies beyond."""
        return self.vctrl if self.vctrl is not None else self.beyond


@dataclass
class Target:
    code: int
    placements: list = field(default_factory=list)

    @property
    def ghz(self):
        return self.code * REFERENCE_GHZ

    @property
    def placed(self):
        return all(placement.placed for placement in self.placements)


def target_code(target_ghz):
    """TARGET for a frequency in GHz, which must be a whole multiple of the reference."""
    code = round(target_ghz / REFERENCE_GHZ)
    if abs(code * REFERENCE_GHZ - target_ghz) > 1e-9:
        raise ModelError(f"{target_ghz:g} GHz is not a whole multiple of the {REFERENCE_GHZ * 1e3:g} MHz reference")
    return code


def place(model, code, constants=None):
    """Every final band that the search can reach for TARGET `code`, with its VCTRL."""
    found = search.outcomes(model.frequencies_at(VCTRL_HOLD), code, constants)
    target = Target(code)
    for band in sorted({outcome.band for outcome in found}):
        done = max(outcome.done_us for outcome in found if outcome.band == band)
        placement = Placement(band, done)
        try:
            placement.vctrl = model.solve_vctrl(band, target.ghz)
        except ModelError as error:
            placement.reason = str(error)
            placement.beyond = VCTRL_LOW if target.ghz < model.frequency(band, VCTRL_HOLD) else VCTRL_HIGH
        target.placements.append(placement)
    return target


def calibrate(model, codes=TARGET_CODES, constants=None):
    return [place(model, code, constants) for code in codes]


def figures(targets):
    """The calibration figures of the specification rows, worst over every outcome."""
    placements = [placement for target in targets for placement in target.placements]
    if not placements:
        raise ModelError("no calibration outcomes")
    return {
        "targets_placed": sum(target.placed for target in targets),
        "vctrl_min_v": min(placement.bound for placement in placements),
        "vctrl_max_v": max(placement.bound for placement in placements),
        "cal_done_us": max(placement.done_us for placement in placements),
    }


def describe(target):
    """One line for a target: its bands and the span of their VCTRL."""
    bands = " ".join(str(placement.band) for placement in target.placements)
    solved = [placement.vctrl for placement in target.placements if placement.vctrl is not None]
    span = f"VCTRL {min(solved):.3f} to {max(solved):.3f} V" if solved else "no VCTRL"
    missed = "; ".join(placement.reason for placement in target.placements if placement.reason)
    state = "placed" if target.placed else "NOT placed"
    line = f"{target.ghz:.3f} GHz (TARGET {target.code}): bands {bands}, {span}, {state}"
    return f"{line}; {missed}" if missed else line


def write_calibration(path, targets):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(CALIBRATION_COLUMNS)
        for target in targets:
            for placement in target.placements:
                vctrl = "" if placement.vctrl is None else f"{placement.vctrl:.4f}"
                writer.writerow([f"{target.ghz:.3f}", placement.band, vctrl, f"{placement.done_us:.3f}"])


# Command line

def corner_names(path=LIMITS):
    names = [corner.get("name") for corner in _limits(path).get("corner", [])]
    if not names:
        raise ModelError(f"{path}: no corners")
    return names


def corner_supply(name, path=LIMITS):
    for corner in _limits(path).get("corner", []):
        if corner.get("name") == name:
            try:
                return float(corner["vdd"])
            except (KeyError, TypeError, ValueError) as error:
                raise ModelError(f"{path}: corner {name} has no supply ({error})") from error
    raise ModelError(f"{path}: no corner {name}")


def latest_run(corner, under=ROOT / "build" / "signoff"):
    """Folder of the newest model bench run at `corner`."""
    found = [table.parent for table in Path(under).glob(f"*/spec/model/{corner}/fcore.csv")
             if (table.parent / "iref.csv").is_file()]
    if not found:
        raise ModelError(
            f"no model bench run at {corner} under {under}; "
            f"run signoff sim signoff/athring.toml model --corner {corner}")
    return max(found, key=lambda folder: (folder / "fcore.csv").stat().st_mtime)


def grid_voltages(step=GRID_STEP):
    count = round((VCTRL_HIGH - VCTRL_LOW) / step)
    return [round(VCTRL_LOW + k * step, 6) for k in range(count + 1)]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m athring.model",
        description="Band and final VCTRL of the athring calibration, from a model bench run's tables.")
    parser.add_argument("--corner", required=True, help="corner name, as in signoff/athring.limits.toml")
    parser.add_argument("--run", help="folder of a model bench run (default: the newest under build/signoff)")
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--target", type=float, help="target frequency in GHz, 0.85 to 1.35")
    action.add_argument("--logic-table", action="store_true", help="print band,f_ghz at VCTRL 0.9 V")
    action.add_argument("--grid", action="store_true", help="print band,vctrl_v,f_ghz over 0.4 to 1.4 V")
    parser.add_argument("--ripple-mv", type=float,
                        help="with --target, the frequency error of each band after this supply change in mV, "
                             "from the corner's supply toward 1.8 V")
    arguments = parser.parse_args(argv)
    if arguments.ripple_mv is not None and arguments.target is None:
        parser.error("--ripple-mv needs --target")

    try:
        corners = corner_names()
        if arguments.corner not in corners:
            raise ModelError(f"unknown corner {arguments.corner}; the corners are {', '.join(corners)}")
        folder = Path(arguments.run) if arguments.run else latest_run(arguments.corner)
        model = read_model(folder)

        if arguments.logic_table:
            print("band,f_ghz")
            for band, frequency in enumerate(model.frequencies_at(VCTRL_HOLD)):
                print(f"{band},{frequency:.6f}")
            return 0

        if arguments.grid:
            print("band,vctrl_v,f_ghz")
            for band in range(BANDS):
                for vctrl in grid_voltages():
                    print(f"{band},{vctrl:.2f},{model.frequency(band, vctrl):.6f}")
            return 0

        low, high = TARGET_CODES[0] * REFERENCE_GHZ, TARGET_CODES[-1] * REFERENCE_GHZ
        if not low - 1e-9 <= arguments.target <= high + 1e-9:
            raise ModelError(f"target {arguments.target:g} GHz is outside {low:g} to {high:g} GHz")
        target = place(model, target_code(arguments.target))

        # read the stepped tables, which must belong to this corner
        supplies = None
        if arguments.ripple_mv is not None:
            supplies = read_supply_model(folder)
            expected = corner_supply(arguments.corner)
            if abs(supplies.supply - expected) > 1e-6:
                raise ModelError(f"the tables in {folder} are at {supplies.supply:g} V, "
                                 f"but {arguments.corner} runs at {expected:g} V")
            # check that the change lies between the two supplies
            change = arguments.ripple_mv * 1e-3
            supplies.share(change)
    except (ModelError, search.SearchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # print each band the search can pick
    print(f"{arguments.corner}, {target.ghz:.3f} GHz (TARGET {target.code}), tables in {folder}")
    for placement in target.placements:
        if placement.vctrl is None:
            print(f"band {placement.band}: no VCTRL, {placement.reason}")
        else:
            print(f"band {placement.band}: VCTRL {placement.vctrl:.3f} V, CAL_DONE within {placement.done_us:.2f} us")

    # report each band's error after the supply change, at its calibrated VCTRL
    for placement in target.placements if supplies is not None else ():
        if placement.vctrl is None:
            continue
        try:
            moved = supplies.frequency(placement.band, placement.vctrl, change)
        except ModelError as error:
            print(f"error: band {placement.band}: {error}", file=sys.stderr)
            return 1
        error_ghz = moved - target.ghz
        print(f"band {placement.band}: {arguments.ripple_mv:+g} mV from {supplies.supply:g} V gives "
              f"{moved:.5f} GHz, an error of {error_ghz * 1e3:+.3f} MHz ({100 * error_ghz / target.ghz:+.4f}%)")
    if any(placement.vctrl is None for placement in target.placements):
        print("error: a band that the search can pick does not reach the target", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
