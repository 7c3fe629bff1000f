"""Known-answer tests of the VCO model, its calibration and the model bench's tables."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import measure, model  # noqa: E402
from benches import model as bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
LINEAR = CASES / "linear"
CONSTANTS = {"PREWAIT_CYCLES": 100, "SETTLE_CYCLES": 4, "GATE_CYCLES": 32, "REPLY_CYCLES": 16}


@pytest.fixture
def linear():
    """f = 0.80625 + 0.0375 band + 0.1 (VCTRL - 0.9) GHz, as tests/cases/model/linear holds it."""
    return model.read_model(LINEAR)


def cli(*arguments):
    result = subprocess.run([sys.executable, "-m", "athring.model", *arguments],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


# core table

def test_core_interpolates_a_power_law_exactly_in_log_log():
    core = model.read_core(CASES / "power" / "fcore.csv")
    # f = 0.1 sqrt(I); linear interpolation would give 0.667 and 1.333
    assert core(50) == pytest.approx(0.1 * math.sqrt(50), rel=1e-12)
    assert core(200) == pytest.approx(0.1 * math.sqrt(200), rel=1e-12)
    assert core(100) == pytest.approx(1.0, rel=1e-12)
    assert core.inverse(0.1 * math.sqrt(50)) == pytest.approx(50, rel=1e-12)


@pytest.mark.parametrize("current", [24.9, 400.1])
def test_a_current_outside_the_core_table_fails(current):
    core = model.read_core(CASES / "power" / "fcore.csv")
    with pytest.raises(model.ModelError, match="outside the core table"):
        core(current)


def test_a_core_table_that_falls_fails():
    with pytest.raises(model.ModelError, match="rise"):
        model.CoreTable([50, 100, 200], [0.5, 1.1, 1.0])


# reference table and f(band, VCTRL)

def test_reference_current_and_frequency_of_the_linear_table(linear):
    assert linear.reference(3, 0.95) == pytest.approx(92.375)
    assert linear.frequency(6, 1.0) == pytest.approx(1.04125)
    assert linear.frequency(0, 0.4) == pytest.approx(0.75625)
    assert linear.frequency(15, 1.4) == pytest.approx(1.41875)


@pytest.mark.parametrize("vctrl", [0.39, 1.41])
def test_a_control_voltage_outside_the_range_fails(linear, vctrl):
    with pytest.raises(model.ModelError, match="outside"):
        linear.frequency(8, vctrl)


@pytest.mark.parametrize("band, vctrl", [(6, 1.0875), (7, 0.7125), (0, 0.4), (15, 1.4)])
def test_vctrl_is_solved_on_the_linear_table(linear, band, vctrl):
    target = 0.80625 + 0.0375 * band + 0.1 * (vctrl - 0.9)
    assert linear.solve_vctrl(band, target) == pytest.approx(vctrl, abs=1e-12)


@pytest.mark.parametrize("band, target, side", [(0, 0.75, "below"), (15, 1.42, "above")])
def test_a_target_outside_the_band_fails(linear, band, target, side):
    with pytest.raises(model.ModelError, match=f"{side} band {band}"):
        linear.solve_vctrl(band, target)


def test_a_band_whose_current_dips_is_not_solved(linear):
    currents = linear.reference.currents.copy()
    currents[4, 5] = currents[4, 4]
    dipped = model.Model(model.ReferenceTable(linear.reference.vctrl, currents), linear.core)
    with pytest.raises(model.ModelError, match="does not rise"):
        dipped.solve_vctrl(4, 0.97)


# calibration, worked by hand on the linear table

def test_calibration_of_four_targets(linear):
    # TARGET 32: all four trials rejected, band 0 counted fifth (6 + 100 + 5 x 41 cycles)
    # TARGET 40: band 5 reads 79 or 80 against 80
    # TARGET 42: bands 6 (82 or 83) and 7 (85 or 86) against 84, ties to band 6
    # TARGET 56: every trial kept, band 15 needs 1.2125 V
    targets = model.calibrate(linear, [32, 40, 42, 56], CONSTANTS)
    found = {target.code: {p.band: (p.vctrl, p.done_us) for p in target.placements} for target in targets}
    assert found.keys() == {32, 40, 42, 56}
    assert found[32] == {0: (pytest.approx(0.8375), pytest.approx(12.44))}
    assert found[40] == {5: (pytest.approx(0.9625), pytest.approx(10.8))}
    assert found[42] == {6: (pytest.approx(1.0875), pytest.approx(10.8)), 7: (pytest.approx(0.7125), pytest.approx(10.8))}
    assert found[56] == {15: (pytest.approx(1.2125), pytest.approx(10.8))}
    assert [target.placed for target in targets] == [True, True, True, False]

    figures = model.figures(targets)
    assert figures["targets_placed"] == 3
    assert figures["vctrl_min_v"] == pytest.approx(0.7125)
    assert figures["vctrl_max_v"] == pytest.approx(1.2125)
    assert figures["cal_done_us"] == pytest.approx(12.44)


@pytest.mark.parametrize("codes", [[32, 40], [40, 32]])
def test_calibration_figures_take_the_worst_in_both_orders(linear, codes):
    figures = model.figures(model.calibrate(linear, codes, CONSTANTS))
    assert figures == {
        "targets_placed": 2,
        "vctrl_min_v": pytest.approx(0.8375),
        "vctrl_max_v": pytest.approx(0.9625),
        "cal_done_us": pytest.approx(12.44),
    }


@pytest.mark.parametrize("code, band, bound", [(30, 0, 0.4), (58, 15, 1.4)])
def test_an_unreached_target_counts_at_the_end_of_the_range(linear, code, band, bound):
    (target,) = model.calibrate(linear, [code], CONSTANTS)
    (placement,) = target.placements
    assert placement.band == band
    assert placement.vctrl is None and "band" in placement.reason
    assert not target.placed
    figures = model.figures([target])
    assert figures["vctrl_min_v"] == figures["vctrl_max_v"] == bound
    assert figures["targets_placed"] == 0


def test_calibration_table_has_a_line_per_band(linear, tmp_path):
    targets = model.calibrate(linear, [40, 42, 58], CONSTANTS)
    model.write_calibration(tmp_path / "calibration.csv", targets)
    lines = (tmp_path / "calibration.csv").read_text().splitlines()
    assert lines == [
        "target_ghz,band,vctrl_v,cal_done_us",
        "1.000,5,0.9625,10.800",
        "1.050,6,1.0875,10.800",
        "1.050,7,0.7125,10.800",
        "1.450,15,,10.800",
    ]


def test_placing_limits_are_the_specification_rows():
    assert model.placing_limits() == (0.7, 1.1, 20.0)


def test_limits_without_a_calibration_row_fail(tmp_path):
    text = (ROOT / "signoff" / "athring.limits.toml").read_text().replace('name = "cal_time"', 'name = "cal_span"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(model.ModelError, match="no bound"):
        model.placing_limits(tmp_path / "limits.toml")


# table files

def test_written_tables_read_back(linear, tmp_path):
    model.write_reference(tmp_path / "iref.csv", linear.reference)
    model.write_core(tmp_path / "fcore.csv", linear.core)
    again = model.read_model(tmp_path)
    assert again.frequency(9, 1.23) == pytest.approx(linear.frequency(9, 1.23), rel=1e-6)


@pytest.mark.parametrize("folder, message", [
    ("garbled", "line 4"),
    ("short", "bands"),
    ("missing", "No such file"),
])
def test_a_garbled_or_missing_table_fails(folder, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_model(CASES / folder) if folder != "short" else model.read_reference(CASES / folder / "iref.csv")


@pytest.mark.parametrize("old, new", [
    ("iref_ua,f_ghz", "current,f_ghz"),
    ("100,1", "100,1,3"),
    ("100,1", "100,2.5"),
    ("100,1", "100,nan"),
])
def test_a_damaged_core_table_fails(tmp_path, old, new):
    text = (LINEAR / "fcore.csv").read_text().replace(old, new)
    (tmp_path / "fcore.csv").write_text(text)
    with pytest.raises(model.ModelError):
        model.read_core(tmp_path / "fcore.csv")


@pytest.mark.parametrize("old, new", [
    ("\n3,0.7,", "\n3,0.75,"),
    ("\n3,0.7,", "\n17,0.7,"),
    ("\n0,1.4,", "\n0,1.5,"),
])
def test_a_damaged_reference_table_fails(tmp_path, old, new):
    text = (LINEAR / "iref.csv").read_text()
    assert old in text
    (tmp_path / "iref.csv").write_text(text.replace(old, new, 1))
    with pytest.raises(model.ModelError):
        model.read_reference(tmp_path / "iref.csv")


# command line

def test_command_prints_both_bands_of_a_target():
    result = cli("--corner", "tt_025C_1v80", "--target", "1.05", "--run", str(LINEAR))
    assert result.returncode == 0
    assert "band 6: VCTRL 1.088 V" in result.stdout
    assert "band 7: VCTRL 0.713 V" in result.stdout


def test_command_prints_the_logic_table():
    result = cli("--corner", "tt_025C_1v80", "--logic-table", "--run", str(LINEAR))
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert lines[0] == "band,f_ghz" and len(lines) == 17
    assert lines[9] == "8,1.106250"


def test_command_prints_the_grid():
    result = cli("--corner", "ss_000C_1v71", "--grid", "--run", str(LINEAR))
    lines = result.stdout.splitlines()
    assert result.returncode == 0
    assert len(lines) == 1 + 16 * 21
    assert lines[1] == "0,0.40,0.756250" and lines[-1] == "15,1.40,1.418750"


@pytest.mark.parametrize("arguments", [
    ["--corner", "nocorner", "--target", "1.0"],
    ["--corner", "tt_025C_1v80", "--target", "1.375"],
    ["--corner", "tt_025C_1v80", "--target", "0.825"],
    ["--corner", "tt_025C_1v80", "--target", "1.01"],
])
def test_command_refuses_a_bad_corner_or_target(arguments):
    result = cli(*arguments, "--run", str(LINEAR))
    assert result.returncode != 0
    assert "error:" in result.stderr


@pytest.mark.parametrize("folder", ["garbled", "short", "missing"])
def test_command_fails_on_a_garbled_or_missing_table(folder):
    result = cli("--corner", "tt_025C_1v80", "--target", "1.0", "--run", str(CASES / folder))
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_command_fails_on_a_target_a_band_can_not_reach(tmp_path):
    # cut the control gain to 0.02 GHz/V, so that each band spans only 10 MHz either side of 0.9 V
    lines = (LINEAR / "iref.csv").read_text().splitlines()
    for k, line in enumerate(lines):
        if line[:1].isdigit():
            band, vctrl, _ = line.split(",")
            lines[k] = f"{band},{vctrl},{80.625 + 3.75 * int(band) + 2 * (float(vctrl) - 0.9):g}"
    (tmp_path / "iref.csv").write_text("\n".join(lines) + "\n")
    (tmp_path / "fcore.csv").write_text((LINEAR / "fcore.csv").read_text())

    # band 5 runs at 0.99375 GHz at 0.9 V, so 1 GHz needs 1.2125 V
    result = cli("--corner", "tt_025C_1v80", "--target", "1.0", "--run", str(tmp_path))
    assert result.returncode == 0
    assert "band 5: VCTRL 1.213 V" in result.stdout

    # 1.05 GHz lies 18.75 MHz from both bands 6 and 7
    result = cli("--corner", "tt_025C_1v80", "--target", "1.05", "--run", str(tmp_path))
    assert result.returncode != 0
    assert "above band 6" in result.stdout and "below band 7" in result.stdout


def test_latest_run_is_the_newest_of_the_corner(tmp_path):
    for name, age in (("old", 100), ("new", 0)):
        folder = tmp_path / f"athring.{name}" / "spec" / "model" / "tt_025C_1v80"
        folder.mkdir(parents=True)
        for table in ("iref.csv", "fcore.csv"):
            (folder / table).write_text("")
            os.utime(folder / table, (1e9 - age, 1e9 - age))
    assert model.latest_run("tt_025C_1v80", tmp_path).parts[-4] == "athring.new"
    with pytest.raises(model.ModelError, match="no model bench run"):
        model.latest_run("ss_100C_1v71", tmp_path)


# supply axis

STEPPED = CASES / "stepped"


@pytest.mark.parametrize("vdd, stepped", [(1.8, 1.85), (1.71, 1.76), (1.89, 1.84)])
def test_stepped_supply_is_50_mv_toward_1v8(vdd, stepped):
    assert model.stepped_supply(vdd) == pytest.approx(stepped)


def test_supply_model_is_linear_between_its_tables():
    # 1.2 GHz needs 120 uA; at 1.85 V that is 121 uA into a core 1% faster
    supplies = model.read_supply_model(STEPPED)
    vctrl = supplies.corner.solve_vctrl(10, 1.2)
    assert supplies.frequency(10, vctrl) == pytest.approx(1.2, abs=1e-12)
    assert supplies.frequency(10, vctrl, 0.05) == pytest.approx(1.01 * 1.21, abs=1e-12)
    assert supplies.frequency(10, vctrl, 0.01) == pytest.approx(1.2 + 0.2 * 0.0221, abs=1e-12)
    for change in (-0.01, 0.06):
        with pytest.raises(model.ModelError, match="leaves the tables"):
            supplies.frequency(10, vctrl, change)


def test_written_supply_reads_back(tmp_path):
    model.write_supply(tmp_path / "supply.csv", 1.89, 1.84)
    assert model.read_supply(tmp_path / "supply.csv") == (pytest.approx(1.89), pytest.approx(1.84))


def copy_stepped(folder, supply="1.8,1.85"):
    for table in STEPPED.glob("*.csv"):
        (folder / table.name).write_text(table.read_text())
    (folder / "supply.csv").write_text(f"vdd_v,stepped_vdd_v\n{supply}\n")


def test_command_prints_the_error_after_a_supply_change():
    result = cli("--corner", "tt_025C_1v80", "--target", "1.2", "--ripple-mv", "10", "--run", str(STEPPED))
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if "mV from 1.8 V" in line]
    assert lines and all("an error of +4.420 MHz (+0.3683%)" in line for line in lines)


def test_command_takes_the_supply_change_toward_1v8_at_a_high_corner(tmp_path):
    copy_stepped(tmp_path, "1.89,1.84")
    result = cli("--corner", "ff_000C_1v89", "--target", "1.2", "--ripple-mv", "-25", "--run", str(tmp_path))
    assert result.returncode == 0
    assert "an error of +11.050 MHz" in result.stdout
    result = cli("--corner", "ff_000C_1v89", "--target", "1.2", "--ripple-mv", "10", "--run", str(tmp_path))
    assert result.returncode != 0
    assert "leaves the tables" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["--corner", "tt_025C_1v80", "--logic-table", "--ripple-mv", "10"],
    ["--corner", "tt_025C_1v80", "--target", "1.2", "--ripple-mv", "60"],
    ["--corner", "tt_025C_1v80", "--target", "1.2", "--ripple-mv", "-10"],
    ["--corner", "ss_100C_1v71", "--target", "1.2", "--ripple-mv", "10"],
])
def test_command_refuses_a_supply_change_outside_the_tables_or_their_corner(arguments):
    result = cli(*arguments, "--run", str(STEPPED))
    assert result.returncode != 0
    assert "error" in result.stderr


@pytest.mark.parametrize("damage", ["missing core", "missing supply", "garbled supply", "two supplies", "same supply"])
def test_command_fails_on_a_garbled_or_missing_stepped_table(tmp_path, damage):
    copy_stepped(tmp_path)
    if damage == "missing core":
        (tmp_path / "fcore_stepped.csv").unlink()
    elif damage == "missing supply":
        (tmp_path / "supply.csv").unlink()
    elif damage == "garbled supply":
        (tmp_path / "supply.csv").write_text("vdd_v,stepped_vdd_v\n1.8,1.8x5\n")
    elif damage == "two supplies":
        (tmp_path / "supply.csv").write_text("vdd_v,stepped_vdd_v\n1.8,1.85\n1.8,1.75\n")
    else:
        (tmp_path / "supply.csv").write_text("vdd_v,stepped_vdd_v\n1.8,1.8\n")
    result = cli("--corner", "tt_025C_1v80", "--target", "1.2", "--ripple-mv", "10", "--run", str(tmp_path))
    assert result.returncode != 0
    assert "error:" in result.stderr
    # the tables at the corner's own supply still serve a plain target
    assert cli("--corner", "tt_025C_1v80", "--target", "1.2", "--run", str(tmp_path)).returncode == 0


# model bench tables

def test_route_loads_are_read_from_the_vco():
    lines = bench.route_loads().splitlines()
    assert "cw_tref tref 0 10f" in lines and "cw_clk clk_out 0 20f" in lines
    assert len(lines) == 8


def test_route_loads_missing_a_node_fail(tmp_path):
    text = (ROOT / "spice" / "athring_vco.spice").read_text().replace("cw_n3 n3 vss 5f\n", "")
    (tmp_path / "vco.spice").write_text(text)
    with pytest.raises(bench.BenchError, match="route loads"):
        bench.route_loads(tmp_path / "vco.spice")


def write_sweeps(folder, points=101):
    vctrl = np.linspace(0.4, 1.4, points)
    for band in range(16):
        dac = (40 + 16 * band) * 1e-6 * np.ones(points)
        v2i = 60e-6 * (vctrl - 0.3)
        tref = 0.7 + 0.001 * band * np.ones(points)
        np.savetxt(folder / f"iref_{band}.txt", np.column_stack([vctrl, dac, vctrl, v2i, vctrl, tref]))


def test_reference_table_adds_dac_and_v2i_currents(tmp_path):
    write_sweeps(tmp_path)
    table, tref = bench.reference_table(tmp_path)
    assert table(3, 0.9) == pytest.approx(40 + 48 + 36)
    assert table(0, 1.4) == pytest.approx(40 + 66)
    assert tref == (pytest.approx(0.7), pytest.approx(0.715))


def test_reference_table_with_a_short_sweep_fails(tmp_path):
    write_sweeps(tmp_path, points=100)
    with pytest.raises(bench.BenchError, match="control voltages"):
        bench.reference_table(tmp_path)


def test_scaled_reference_keeps_the_fine_grid_and_takes_the_coarse_ratio(linear):
    # 1% more current at 0.4 V rising to 3% more at 1.4 V, given on 0.5 V steps
    coarse_vctrl = np.array([0.4, 0.9, 1.4])
    ratio = 1.01 + 0.02 * (coarse_vctrl - 0.4)
    coarse = model.ReferenceTable(coarse_vctrl, [np.interp(coarse_vctrl, linear.reference.vctrl, band) * ratio
                                                 for band in linear.reference.currents])
    scaled = bench.scaled_reference(linear.reference, coarse)
    assert list(scaled.vctrl) == list(linear.reference.vctrl)
    assert scaled(3, 0.7) == pytest.approx(linear.reference(3, 0.7) * 1.016, rel=1e-12)
    assert scaled(15, 1.4) == pytest.approx(linear.reference(15, 1.4) * 1.03, rel=1e-12)


def test_scaled_reference_off_the_fine_grid_fails(linear):
    coarse = model.ReferenceTable([0.4, 0.95, 1.4], [[80.0, 90.0, 100.0]] * 16)
    with pytest.raises(bench.BenchError, match="grid"):
        bench.scaled_reference(linear.reference, coarse)


def test_core_currents_span_the_band_currents(linear):
    currents = bench.core_currents(linear.reference)
    assert len(currents) == bench.CORE_POINTS
    assert currents[0] == pytest.approx(75.625 / 1.1, rel=1e-3)
    assert currents[-1] == pytest.approx(141.875 * 1.1, rel=1e-3)
    assert all(b / a == pytest.approx(currents[1] / currents[0], rel=2e-3) for a, b in zip(currents, currents[1:]))


def write_ring(path, frequency, stop, level=1.4):
    time = np.arange(0, stop, 5e-12)
    phase = 2 * np.pi * frequency * time
    np.savetxt(path, np.column_stack([time, level + 0.15 * np.sin(phase), time, level - 0.15 * np.sin(phase)]))


def test_core_table_reads_the_ring_frequency_and_level(tmp_path):
    write_ring(tmp_path / "core_50u.txt", 0.5e9, 20e-9, level=1.2)
    write_ring(tmp_path / "core_200u.txt", 1.25e9, 8e-9, level=1.0)
    core, levels, simulated = bench.core_table(tmp_path, [50, 200])
    assert core(50) == pytest.approx(0.5, rel=1e-4)
    assert core(200) == pytest.approx(1.25, rel=1e-4)
    assert levels == [pytest.approx(1.2, abs=1e-6), pytest.approx(1.0, abs=1e-6)]
    assert simulated == pytest.approx(28e-9, rel=1e-3)
    assert bench.pattern_level(tmp_path, 50) == pytest.approx(1.2)


def test_core_table_with_too_few_periods_fails(tmp_path):
    write_ring(tmp_path / "core_50u.txt", 0.5e9, 20e-9)
    write_ring(tmp_path / "core_200u.txt", 1.25e9, 4e-9)
    with pytest.raises(measure.MeasureError):
        bench.core_table(tmp_path, [50, 200])


def test_core_table_missing_a_run_fails(tmp_path):
    write_ring(tmp_path / "core_50u.txt", 0.5e9, 20e-9)
    with pytest.raises(bench.BenchError, match="expected"):
        bench.core_table(tmp_path, [50, 200])
