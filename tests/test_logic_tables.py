"""Known-answer tests of the logic bench's band tables."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import logic_tables  # noqa: E402
from athring import search  # noqa: E402
from benches import logic  # noqa: E402

RUN_LOG = "".join(f"band {band}: {0.7 + 0.05 * band:.4f} GHz\n" for band in range(16))
TABLE = "band,f_ghz\n" + "".join(f"{band},{0.7 + 0.05 * band:.4f}\n" for band in range(16))


def test_run_log_read():
    freqs = logic_tables.parse_run_log("step_min_pct = 2.5\n" + RUN_LOG)
    assert freqs[0] == 0.7 and freqs[15] == 1.45


@pytest.mark.parametrize("text", [
    RUN_LOG.replace("band 15: 1.4500 GHz\n", ""),
    RUN_LOG + "band 3: 0.8500 GHz\n",
    RUN_LOG.replace("band 7: 1.0500", "band 7: -1.0500"),
    "",
])
def test_bad_run_log_fails(text):
    with pytest.raises(logic_tables.TableError):
        logic_tables.parse_run_log(text)


def test_band_table_read_with_and_without_header():
    assert logic_tables.parse_band_table("# model\n" + TABLE)[8] == 1.1
    assert logic_tables.parse_band_table(TABLE.split("\n", 1)[1])[8] == 1.1


@pytest.mark.parametrize("text", [TABLE.replace("8,1.1000", "8,fast"), TABLE.replace("8,1.1000", "8,1.1,0.9"),
                                  TABLE.replace("15,1.4500\n", "")])
def test_bad_band_table_fails(text):
    with pytest.raises(logic_tables.TableError):
        logic_tables.parse_band_table(text)


def grid_text(header="band,vctrl_v,f_ghz"):
    rows = [f"{band},{vctrl},{0.7 + 0.05 * band + 0.3 * (vctrl - 0.9):.4f}"
            for vctrl in (0.5, 0.9, 1.3) for band in range(16)]
    return header + "\n" + "\n".join(rows) + "\n"


def test_grid_read():
    grid = logic_tables.parse_grid(grid_text())
    assert sorted(grid) == [0.5, 0.9, 1.3]
    assert grid[1.3][0] == 0.82 and grid[0.5][0] == 0.58


@pytest.mark.parametrize("text", [grid_text("band,f_ghz,x"), grid_text().replace(",0.9,", ",low,", 1), "band,vctrl,f\n"])
def test_bad_grid_fails(text):
    with pytest.raises(logic_tables.TableError):
        logic_tables.parse_grid(text)


def test_provisional_grid_slope():
    grid = logic_tables.provisional_grid([1.0] * 16)
    # 0.3 GHz/V over 0.8 V
    assert grid[1.3][5] - grid[0.5][5] == pytest.approx(0.24)
    assert grid[0.9][5] == 1.0


def test_grid_include_lists_every_point():
    text = logic_tables.grid_include(logic_tables.provisional_grid([1.0] * 16), "made here")
    assert "localparam int GRID_POINTS = 9;" in text
    assert "grid_ghz[15][8] = 1.12;" in text and "grid_vctrl[0] = 0.500;" in text


def test_edge_tables_reach_their_ends():
    tables = {name: freqs for name, (_, freqs) in logic_tables.edge_tables().items()}
    for target in logic.TARGETS:
        assert search.allowed_bands(tables["edge_rejected"], target) == [0]
        assert search.allowed_bands(tables["edge_kept"], target) == [15]
        assert {band for search_run in search.outcomes(tables["edge_rejected"], target)
                for band in search_run.trials} == {8, 4, 2, 1, 0}
    assert search.count_reads(tables["edge_saturated"][8]) == (255, 255)
    # a wrapped count of band 8 (264 - 256 = 8) would be kept
    assert int(tables["edge_saturated"][8] * search.WINDOW_NS) > 255
    assert [round(f * search.WINDOW_NS, 6) for f in tables["edge_tie"][:3]] == [64.5, 68.5, 72.5]


def test_committed_edge_tables_match_their_generator():
    for name, (_, freqs) in logic_tables.edge_tables().items():
        committed = logic.read_table(ROOT / "tests" / "cases" / "logic" / f"{name}.csv")
        assert committed == pytest.approx(freqs, abs=1e-9)


def model_grid(offset=0.0):
    return {vctrl: [0.5 + 0.1 * band + 0.3 * (vctrl - 0.9) + offset for band in range(16)] for vctrl in (0.5, 0.9, 1.3)}


def include_text(grid):
    return logic_tables.grid_include({vctrl: [float(f"{f:.6f}") for f in freqs] for vctrl, freqs in grid.items()},
                                     "made here", "a model run")


def test_grid_include_read_back():
    grid = logic_tables.parse_grid_include(include_text(model_grid()))
    assert sorted(grid) == [0.5, 0.9, 1.3]
    assert grid[1.3][0] == pytest.approx(0.62) and grid[0.5][15] == pytest.approx(1.88)


def test_grid_include_names_its_run():
    assert "// Model run: a model run" in include_text(model_grid())


@pytest.mark.parametrize("change", [
    lambda text: text.replace("grid_ghz[7][1] = ", "grid_ghz[7][1] = fast"),
    lambda text: text.replace("  grid_ghz[15][2] = 2.12;\n", ""),
    lambda text: text.replace("grid_ghz[3][0] =", "grid_ghz[3][0][1] ="),
    lambda text: text + "  grid_vctrl[1] = 0.900;\n",
    lambda text: text.replace("GRID_POINTS = 3;", "GRID_POINTS = 4;"),
    lambda text: text.replace("localparam int GRID_POINTS = 3;", ""),
    lambda text: text.replace("grid_ghz[9][1] = 1.4;", "grid_ghz[9][1] = 1.4"),
    lambda text: "",
])
def test_bad_grid_include_fails(change):
    text = include_text(model_grid())
    assert "grid_ghz[15][2] = 2.12;" in text and "grid_ghz[9][1] = 1.4;" in text
    with pytest.raises(logic_tables.TableError):
        logic_tables.parse_grid_include(change(text))


def test_grid_within_its_rounding_matches():
    model = model_grid(1.23456e-6)
    committed = logic_tables.parse_grid_include(include_text(model))
    assert logic_tables.grid_differences(committed, model) == []


def test_grid_off_by_more_than_its_rounding_differs():
    model = model_grid()
    committed = logic_tables.parse_grid_include(include_text(model))
    # two units in the sixth figure of 1.4 GHz
    model[0.9][9] += 2e-5
    assert [(band, vctrl) for band, vctrl, _, _ in logic_tables.grid_differences(committed, model)] == [(9, 0.9)]


def test_stale_grid_worst_point_in_either_order():
    model = model_grid()
    for low, high in ((3, 12), (12, 3)):
        committed = {vctrl: list(freqs) for vctrl, freqs in model.items()}
        committed[0.9][low] *= 0.99
        committed[0.9][high] *= 1.03
        differences = logic_tables.grid_differences(committed, model)
        assert [point[0] for point in differences] == [high, low]
        assert differences[0][2] / differences[0][3] == pytest.approx(1.03)


def test_grid_lower_than_model_differs():
    model = model_grid()
    committed = {vctrl: [f / 2 for f in freqs] for vctrl, freqs in model.items()}
    assert len(logic_tables.grid_differences(committed, model)) == 3 * 16


def test_grid_at_other_voltages_fails():
    model = model_grid()
    committed = {vctrl + 0.05: freqs for vctrl, freqs in model.items()}
    with pytest.raises(logic_tables.TableError):
        logic_tables.grid_differences(committed, model)


def test_rounding_follows_the_sixth_figure():
    assert logic_tables.rounding_ghz(1.38957) == pytest.approx(5e-6)
    assert logic_tables.rounding_ghz(0.524104) == pytest.approx(5e-7)


def test_grid_check_without_a_model_run_fails(tmp_path):
    assert logic_tables.main(["check-grid", "--model-runs", str(tmp_path)]) == 1
