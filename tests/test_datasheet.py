"""Datasheet tables"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet  # noqa: E402


def entries(*pairs):
    return [{"row": "r", "where": where, "value": value, "unit": "GHz", "netlist": "schematic"}
            for where, value in pairs]


# pick the figure nearest the limit, in either order
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_max_row_is_the_largest(order):
    found = entries(("tt", 0.52), ("ff", 0.66), ("ss", 0.41))[::order]
    assert datasheet.worst({"max": 0.8}, found)["where"] == "ff"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_min_row_is_the_smallest(order):
    found = entries(("tt", 1.85), ("ss", 1.53), ("ff", 2.26))[::order]
    assert datasheet.worst({"min": 1.4}, found)["where"] == "ss"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_furthest_from_its_middle(order):
    found = entries(("a", 49.5), ("b", 46.0), ("c", 53.0))[::order]
    assert datasheet.worst({"min": 45, "max": 55}, found)["where"] == "b"


def test_worst_of_nothing_is_none():
    assert datasheet.worst({"max": 1}, []) is None


def test_limit_text():
    assert datasheet.limit_text({"max": 0.8, "unit": "GHz"}) == "at most 0.8 GHz"
    assert datasheet.limit_text({"min": 21}) == "at least 21"
    assert datasheet.limit_text({"min": 45, "max": 55, "unit": "%"}) == "45 to 55 %"
    assert datasheet.limit_text({"min": 16, "max": 16}) == "16"


def test_replace_block_keeps_the_markers():
    text = "a\n<!-- results begin -->\nold\n<!-- results end -->\nb\n"
    out = datasheet.replace_block(text, "results", "new")
    assert out == "a\n<!-- results begin -->\nnew\n<!-- results end -->\nb\n"


def test_replace_block_fails_without_its_markers():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no markers here\n", "results", "new")


def test_missing_values_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values("athring")


def test_garbled_values_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    folder = tmp_path / "athring" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,figure\nband_low,tt,0.5\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values("athring")


def test_kvco_steps_read_and_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    folder = tmp_path / "athring" / "spec" / "kvco" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("0.5 to 0.7 V: 0.17 GHz/V\n0.7 to 0.9 V: 0.2 GHz/V\n"
                                     "0.9 to 1.1 V: 0.21 GHz/V\n1.1 to 1.3 V: 0.25 GHz/V\n")
    steps = datasheet.kvco_steps("tt")
    assert [step[0] for step in steps] == pytest.approx([0.6, 0.8, 1.0, 1.2])
    assert [step[1] for step in steps] == [0.17, 0.2, 0.21, 0.25]
    (folder / "post.log").write_text("0.5 to 0.7 V: 0.17 GHz/V\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.kvco_steps("tt")


# name the lower and upper bound of a 3-sigma row, in either order
@pytest.mark.parametrize("order", [1, -1])
def test_three_sigma_bounds_are_labelled(order):
    found = entries(("tt, 3sigma of 12 samples", 2.997), ("tt, 3sigma of 12 samples", 2.508))[::order]
    labels = datasheet.bound_labels({"name": "r", "statistic": "3sigma"}, found)
    by_value = dict(zip((entry["value"] for entry in found), labels))
    assert by_value[2.508] == "tt, 3sigma of 12 samples, mean - 3 sigma"
    assert by_value[2.997] == "tt, 3sigma of 12 samples, mean + 3 sigma"


def test_three_sigma_row_with_one_bound_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bound_labels({"name": "r", "statistic": "3sigma"}, entries(("tt", 2.5)))


def test_other_rows_keep_their_place():
    found = entries(("tt", 0.5), ("ff", 0.6))
    assert datasheet.bound_labels({"name": "r"}, found) == ["tt", "ff"]


POWER_LOG = """power bench at tt_025C_1v80
block_div_mw = 0.08316
block_core_mw = 3.149
block_buf_mw = 0.7683
transistor_mw = 5.359
logic_mw = 0.1116
logic_pd_ua = 4.911
total_mw = 5.47
"""


def test_power_figures_of_a_known_log():
    blocks, totals = datasheet.power_figures(POWER_LOG)
    assert blocks == {"div": 0.08316, "core": 3.149, "buf": 0.7683}
    assert totals["total_mw"] == 5.47 and totals["logic_pd_ua"] == 4.911


def test_power_log_without_totals_or_with_garbled_numbers_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_figures("block_core_mw = 3.149\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.power_figures(POWER_LOG.replace("5.47", "five"))


def test_power_table_lists_the_largest_block_first(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUNS", tmp_path)
    folder = tmp_path / "athring" / "spec" / "power" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(POWER_LOG)
    table, logic_pd_ua = datasheet.power_table()
    rows = table.splitlines()
    assert "ring core" in rows[2] and "3.149 mW" in rows[2]
    assert "5.470 mW" in rows[-1]
    assert logic_pd_ua == 4.911
