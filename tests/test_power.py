"""Known-answer tests of the power bench's logic figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import measure  # noqa: E402
from benches import power  # noqa: E402

REPORT = (ROOT / "tests" / "cases" / "power" / "sta.log").read_text()


def test_totals_of_both_states():
    totals = power.sta_power(REPORT)
    assert totals == {"idle": pytest.approx(1.09647e-04), "pd": pytest.approx(8.84047e-06)}


def test_states_kept_apart_in_either_order():
    idle, pd = REPORT.split("Warning 1453")
    pd = pd[pd.index("power pd"):]
    first = idle[idle.index("power idle"):]
    totals = power.sta_power(pd + "\n" + first)
    assert totals == {"idle": pytest.approx(1.09647e-04), "pd": pytest.approx(8.84047e-06)}


def test_div_out_load():
    assert power.net_capacitance(REPORT) == pytest.approx(8.04e-15)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("power pd", "power idle"),
    REPORT.replace("Total                8.83797e-06", "Total                8.83797e-05"),
    REPORT.replace("8.84047e-06 100.0%", "lots 100.0%"),
    REPORT[:REPORT.rindex("Total")],
    REPORT.replace("power idle\n", ""),
])
def test_garbled_power_report_fails(text):
    with pytest.raises(power.PowerError):
        power.sta_power(text)


@pytest.mark.parametrize("text", [
    REPORT.replace(" Total capacitance: 0.00741-0.00804\n", ""),
    REPORT + " Total capacitance: 0.00100-0.00200\n",
])
def test_missing_or_doubled_load_fails(text):
    with pytest.raises(power.PowerError):
        power.net_capacitance(text)


def test_failing_tool_fails(tmp_path):
    with pytest.raises(power.PowerError):
        power.run_tool(["nokit-sta", "-exit"], tmp_path, "missing")
    with pytest.raises(power.PowerError):
        power.run_tool([sys.executable, "-c", "raise SystemExit(2)"], tmp_path, "failing")
    assert power.run_tool([sys.executable, "-c", "print('power idle')"], tmp_path, "running") == "power idle\n"


def write_clock_run(path, current_a, period_ns=1 / 1.2):
    """CLK_OUT as a 1.8 V square wave with 20 ps edges, and a constant supply current."""
    time = np.arange(0.0, 20.0, 0.005)
    phase = (time % period_ns) / period_ns
    clock = np.interp(phase, [0.0, 0.024, 0.5, 0.524, 1.0], [0.0, 1.8, 1.8, 0.0, 0.0])
    current = np.full(time.size, current_a)
    np.savetxt(path, np.column_stack([time * 1e-9, clock, time * 1e-9, current]))


def test_transistor_power_known_answer(tmp_path):
    write_clock_run(tmp_path / "final.txt", -3e-3)
    assert power.transistor_mw(tmp_path, 1.8) == pytest.approx(5.4, rel=1e-6)
    write_clock_run(tmp_path / "final.txt", -1.5e-3)
    assert power.transistor_mw(tmp_path, 1.8) == pytest.approx(2.7, rel=1e-6)


def test_transistor_power_without_run_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        power.transistor_mw(tmp_path, 1.8)
    (tmp_path / "final.txt").write_text("0 0 0\n")
    with pytest.raises(measure.MeasureError):
        power.transistor_mw(tmp_path, 1.8)


# the supply split moves each block onto an ammeter, and fails on a level with none
def test_split_supply_puts_each_block_on_its_own_ammeter():
    text = (".subckt top a vdd vss\n"
            "xone a b vdd vss cell_one\n"
            "xgate a vss vss vdd vdd b kit_cell\n"
            "cw b vss 5f\n"
            ".ends top\n")
    split, meters = power.split_supply(text, "xdut")
    assert meters == [("one", "v.xdut.vmeter_one#branch"), ("gate", "v.xdut.vmeter_gate#branch")]
    assert "xone a b vdd_one vss cell_one" in split
    assert "xgate a vss vss vdd_gate vdd_gate b kit_cell" in split
    assert "vmeter_one vdd vdd_one 0" in split
    assert ".subckt top a vdd vss" in split


def test_split_supply_of_a_level_without_blocks_fails():
    with pytest.raises(power.PowerError):
        power.split_supply(".subckt top a vdd vss\ncw a vss 5f\n.ends\n", "xdut")
