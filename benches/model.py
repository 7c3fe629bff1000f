"""Model bench of the athring VCO"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import measure, model, phase_noise, search, spice  # noqa: E402
from benches import post  # noqa: E402

CORE_POINTS = 12
# the core table reaches this far beyond the band currents at each end
CURRENT_MARGIN = 1.1
# length of the first core run, at the lowest current, in seconds
FIRST_STOP = 30e-9
# length of each later core run in periods of the run before it, plus 1 ns
CORE_PERIODS = 8
# differential thresholds of a ring period, as in the tail sweep
RING_LEVEL = 0.05
FIT_BAND = 8
VCTRL_POINTS = 101
# The stepped supply's sweep only scales the corner's table, so a coarse grid serves.
STEPPED_VCTRL_POINTS = 21

SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
ROUTED_NODES = ["p1", "n1", "p2", "n2", "p3", "n3", "tref", "clk_out"]


class BenchError(Exception):
    """A simulation or a table that failed."""


def route_loads(path=spice.ROUTE_SOURCE):
    """Every estimated route load of the VCO, which the core runs must carry too."""
    nodes = {node for _, node, _ in spice.ROUTE.findall(Path(path).read_text())}
    if nodes != set(ROUTED_NODES):
        raise BenchError(f"{path}: route loads on {sorted(nodes)}, expected {sorted(ROUTED_NODES)}")
    return spice.route_loads(ROUTED_NODES, path)


def deck(folder, template, values=None):
    """The template filled in for this corner's models and cells."""
    return spice.write_deck(folder, template, spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST"),
                            values or {})


def reference_table(folder, points=VCTRL_POINTS):
    """I_ref against band and VCTRL, in uA, from the DC sweeps."""
    grid = None
    currents = []
    tref = []
    for band in range(model.BANDS):
        vctrl, (dac, v2i, level) = measure.read_wrdata(folder / f"iref_{band}.txt", 3)
        if len(vctrl) != points:
            raise BenchError(f"iref_{band}.txt: {len(vctrl)} control voltages, expected {points}")
        if grid is None:
            grid = vctrl
        elif np.max(np.abs(vctrl - grid)) > model.VOLT_TOLERANCE:
            raise BenchError(f"iref_{band}.txt: control voltages differ from band 0")
        currents.append((dac + v2i) * 1e6)
        tref += [level.min(), level.max()]
    table = model.ReferenceTable(np.round(grid, 6), currents)
    return table, (min(tref), max(tref))


def core_currents(reference):
    """Log-spaced currents from below the lowest to above the highest I_ref, in uA."""
    low = reference.currents.min() / CURRENT_MARGIN
    high = reference.currents.max() * CURRENT_MARGIN
    return [float(f"{current:.4g}") for current in np.geomspace(low, high, CORE_POINTS)]


def core_table(folder, currents):
    """F_core against I_ref from the core runs, each run's settled common mode, and the simulated time."""
    found = post.runs(folder, "core_", ".txt")
    wanted = [post.spice_number(f"{current:g}u") for current in currents]
    if list(found) != wanted:
        raise BenchError(f"core runs at {[f'{c * 1e6:g}' for c in found]} uA, expected {currents} uA")
    frequencies = []
    levels = []
    simulated = 0.0
    for current, path in found.items():
        time_points, (positive, negative) = measure.read_wrdata(path, 2)
        edges = measure.settled_edges(time_points, positive - negative, -RING_LEVEL, RING_LEVEL)
        frequencies.append(measure.frequency(edges) / 1e9)
        levels.append(measure.average(time_points, (positive + negative) / 2, edges[0], edges[-1]))
        simulated += time_points[-1]
        print(f"core at {current * 1e6:.4g} uA: {frequencies[-1]:.4f} GHz over {len(edges) - 1} settled periods"
              f" of {time_points[-1] * 1e9:.3g} ns, common mode from {(positive[0] + negative[0]) / 2:.3f}"
              f" to {levels[-1]:.3f} V")
    return model.CoreTable(currents, frequencies), levels, simulated


def pattern_level(folder, current):
    """Common mode of the running-ring pattern, from the first core run, which starts on it unmoved."""
    time_points, (positive, negative) = measure.read_wrdata(folder / f"core_{current:g}u.txt", 2)
    return (positive[0] + negative[0]) / 2


def vctrl_step(points):
    return f"{(model.VCTRL_HIGH - model.VCTRL_LOW) / (points - 1):.6g}"


def scaled_reference(reference, coarse):
    """The corner's reference table scaled band by band by a coarse table's ratio to it.

    The ratio is interpolated linearly in VCTRL, so the fine grid's shape is
    kept and the two tables differ only by the smooth effect of the supply.
    """
    nearest = np.min(np.abs(coarse.vctrl[:, None] - reference.vctrl[None, :]), axis=1)
    if np.any(nearest > model.VOLT_TOLERANCE):
        raise BenchError("the coarse table's control voltages are not on the fine grid")
    scaled = []
    for band in range(model.BANDS):
        ratio = coarse.currents[band] / np.interp(coarse.vctrl, reference.vctrl, reference.currents[band])
        scaled.append(reference.currents[band] * np.interp(reference.vctrl, coarse.vctrl, ratio))
    return model.ReferenceTable(reference.vctrl, scaled)


def stepped_tables(folder, step, reference, currents):
    """I_ref and F_core at the supply moved by `step`, run in a folder of their own, and their cost."""
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    seconds = spice.run(deck(folder, "model_iref.sp", {
        "SUPPLY_STEP": f"{step:g}",
        "VCTRL_STEP": vctrl_step(STEPPED_VCTRL_POINTS),
    }))
    coarse, _ = reference_table(folder, STEPPED_VCTRL_POINTS)
    seconds += spice.run(deck(folder, "model_core.sp", {
        "SUPPLY_STEP": f"{step:g}",
        "ROUTES": route_loads(),
        "FIRST_STOP": f"{FIRST_STOP * 1e9:g}n",
        "PERIODS": str(CORE_PERIODS),
        "CURRENTS": " ".join(f"{current:g}u" for current in currents),
    }))
    core, _, simulated = core_table(folder, currents)
    return model.Model(scaled_reference(reference, coarse), core), simulated, seconds


def fit_frequency(folder, vdd):
    time_points, (clock,) = measure.read_wrdata(folder / "fit.txt", 1)
    edges = measure.settled_edges(time_points, clock, 0.2 * vdd, 0.8 * vdd)
    return measure.frequency(edges) / 1e9, time_points[-1], len(edges) - 1


def main():
    folder = Path(spice.setting("SIGNOFF_DIR"))
    vdd = float(spice.setting("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    core_seconds = 0.0

    # sweep the reference current over every band and VCTRL
    print(f"model bench at {corner}")
    core_seconds += spice.run(deck(folder, "model_iref.sp", {"SUPPLY_STEP": "0", "VCTRL_STEP": vctrl_step(VCTRL_POINTS)}))
    reference, tref = reference_table(folder)
    model.write_reference(folder / "iref.csv", reference)
    print(f"I_ref {reference.currents.min():.4g} to {reference.currents.max():.4g} uA, "
          f"tref {tref[0]:.3f} to {tref[1]:.3f} V")

    # time the ring core against reference current
    currents = core_currents(reference)
    core_seconds += spice.run(deck(folder, "model_core.sp", {
        "SUPPLY_STEP": "0",
        "ROUTES": route_loads(),
        "FIRST_STOP": f"{FIRST_STOP * 1e9:g}n",
        "PERIODS": str(CORE_PERIODS),
        "CURRENTS": " ".join(f"{current:g}u" for current in currents),
    }))
    core, levels, core_time = core_table(folder, currents)
    model.write_core(folder / "fcore.csv", core)
    behaviour = model.Model(reference, core)

    # tabulate both again at the supply stepped 50 mV toward 1.8 V
    stepped = model.stepped_supply(vdd)
    print(f"stepped tables at {stepped:.3f} V")
    stepped_model, stepped_time, seconds = stepped_tables(folder / "stepped", stepped - vdd, reference, currents)
    core_seconds += seconds
    model.write_reference(folder / "iref_stepped.csv", stepped_model.reference)
    model.write_core(folder / "fcore_stepped.csv", stepped_model.core)
    model.write_supply(folder / "supply.csv", vdd, stepped)
    supplies = model.SupplyModel(behaviour, stepped_model, vdd, stepped)
    for band in (0, FIT_BAND, model.BANDS - 1):
        low = supplies.frequency(band, model.VCTRL_HOLD)
        high = supplies.frequency(band, model.VCTRL_HOLD, stepped - vdd)
        print(f"band {band} at {model.VCTRL_HOLD} V: {low:.5f} GHz at {vdd:.3f} V, {high:.5f} GHz at {stepped:.3f} V, "
              f"{100 * (high - low) / low / (stepped - vdd):+.2f} %/V")

    # run the whole VCO, started at the core's common mode for its current
    current = reference(FIT_BAND, model.VCTRL_HOLD)
    shift = np.interp(np.log(current), np.log(currents), levels) - pattern_level(folder, currents[0])
    core_seconds += spice.run(deck(folder, "model_fit.sp", {"SHIFT": f"{shift:.4f}"}))
    measured, fit_time, periods = fit_frequency(folder, vdd)
    predicted = behaviour.frequency(FIT_BAND, model.VCTRL_HOLD)
    error = 100 * abs(predicted - measured) / measured
    print(f"band {FIT_BAND} at {model.VCTRL_HOLD} V: transistors {measured:.4f} GHz over {periods} settled periods, "
          f"model {predicted:.4f} GHz")

    # place every target
    print("band frequencies at 0.9 V: " + " ".join(f"{f:.4f}" for f in behaviour.frequencies_at(model.VCTRL_HOLD)))
    targets = model.calibrate(behaviour)
    for target in targets:
        print(model.describe(target))
    model.write_calibration(folder / "calibration.csv", targets)

    # estimate the phase noise at 1.2 GHz, in the first band that reaches it
    target = model.place(behaviour, model.target_code(phase_noise.F0 / 1e9))
    solved = [placement for placement in target.placements if placement.vctrl is not None]
    if not solved:
        raise BenchError("no band reaches 1.2 GHz for the phase-noise estimate")
    band, vctrl = solved[0].band, solved[0].vctrl
    current_ua = behaviour.reference(band, vctrl)
    noise = phase_noise.estimate(folder, band, vctrl, current_ua * 1e-6,
                                 phase_noise.core_slope(behaviour.core, current_ua))
    for line in noise.lines():
        print(line)

    # report the cost and the figures
    print(f"simulated {(core_time + stepped_time + fit_time) * 1e9:.4g} ns of transient "
          f"({core_time * 1e9:.4g} ns core, {stepped_time * 1e9:.4g} ns core at the stepped supply, "
          f"{fit_time * 1e9:.4g} ns VCO) and two DC sweeps in {core_seconds:.1f} core-seconds")
    for name, value in model.figures(targets).items():
        print(f"{name} = {value:.6g}")
    print(f"freq_error_pct = {error:.4g}")
    print("the phase-noise figures below are estimates from .noise and a transient, not a periodic noise analysis")
    for name, value in noise.figures().items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model.ModelError, measure.MeasureError, search.SearchError, spice.SpiceError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
