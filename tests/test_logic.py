"""Known-answer tests of the logic bench driver."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import search  # noqa: E402
from benches import logic  # noqa: E402

CONSTANTS = {"PREWAIT_CYCLES": 100, "SETTLE_CYCLES": 4, "GATE_CYCLES": 32, "REPLY_CYCLES": 16}

# Bands 5 counts apart, each read as N or N + 1 (f x 80 ns = N + 0.5)
FREQS = [(60 + 5 * band + 0.5) / 80 for band in range(16)]

# Target 44 (count 88): band 8 (100) is rejected, 4 (80) kept, 6 (90)
# rejected and 5 (85) kept, and band 6 is nearer (2 against 3). Every trial
# takes 4 + 32 + 2 + 3 = 41 cycles, after 6 + 100, so CAL_DONE comes at 270.
LINE = ("result case=sweep targets=44 event=reset wait=270 done=1 fail=0 busy=0 band=6 taken=44 "
        "trials=8,4,6,5 counts=100,80,90,85")


def result(**changes):
    found = logic.parse_result(LINE)
    for name, value in changes.items():
        setattr(found, name, value)
    return found


def test_result_line_parsed():
    found = logic.parse_result(LINE)
    assert (found.case, found.targets, found.event, found.wait) == ("sweep", [44], "reset", 270)
    assert (found.done, found.fail, found.busy, found.band, found.taken) == (1, 0, 0, 6, 44)
    assert found.trials == [8, 4, 6, 5]
    assert found.counts == [100, 80, 90, 85]


def test_two_targets_and_no_trials_parsed():
    found = logic.parse_result(LINE.replace("targets=44", "targets=34,53").replace("trials=8,4,6,5", "trials=-")
                               .replace("counts=100,80,90,85", "counts=-"))
    assert found.targets == [34, 53]
    assert found.trials == [] and found.counts == []


@pytest.mark.parametrize("line", [
    LINE.replace("band=6", "band=six"),
    LINE.replace("wait=270", "wait=x"),
    LINE.replace(" taken=44", ""),
    LINE.replace("event=reset", "event=later"),
    LINE.replace("trials=8,4,6,5", "trials=8;4"),
    LINE.replace("targets=44", "targets=-"),
    LINE + " extra=1",
    "result",
    "result: band 6",
])
def test_garbled_result_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.parse_result(line)


def test_unknown_output_is_judged_not_hidden():
    found = logic.parse_result(LINE.replace("fail=0", "fail=x"))
    assert found.fail is None
    assert logic.judge(found, FREQS, CONSTANTS)


def test_run_parsed():
    text = "\n".join(["sequence: something", LINE, "FAIL 10.0 ns: a check", "UNKNOWN 20.0 ns: band x",
                      "summary checks=7 failed=1 unknowns=3"])
    run = logic.parse_run(text)
    assert (run.checks, run.failed, run.unknowns) == (7, 1, 3)
    assert len(run.results) == 1 and len(run.messages) == 2


@pytest.mark.parametrize("text", [
    LINE,
    LINE + "\nsummary checks=7 failed=0",
    LINE + "\nsummary checks=7 failed=0 unknowns=0\nsummary checks=7 failed=0 unknowns=0",
    LINE + "\nsummary checks=7 failed=1 unknowns=0",
    "",
])
def test_unfinished_or_inconsistent_run_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_run(text)


def test_grid_lines_parsed():
    text = "grid band=0 f_ghz=0.7209\ngrid band=1 f_ghz=0.8296\nsummary checks=0 failed=0 unknowns=0"
    assert logic.parse_run(text).grid == {0: 0.7209, 1: 0.8296}
    with pytest.raises(logic.LogicError):
        logic.parse_run("grid band=0 f_ghz=fast\nsummary checks=0 failed=0 unknowns=0")


def test_known_search_passes():
    assert logic.judge(result(), FREQS, CONSTANTS) == []


def test_band_outside_the_allowed_set_fails():
    problems = logic.judge(result(band=7), FREQS, CONSTANTS)
    assert any("not among the allowed [5, 6]" in problem for problem in problems)


def test_band_that_its_own_counts_do_not_give_fails():
    # band 5 is allowed for other reads, but counts 85 and 90 about 88 give band 6
    problems = logic.judge(result(band=5), FREQS, CONSTANTS)
    assert problems == ["band 5 where the counts [100, 80, 90, 85] give 6"]
    assert logic.judge(result(band=5, counts=[100, 80, 90, 86]), FREQS, CONSTANTS) == []


def test_cycle_bound_is_exact():
    assert logic.judge(result(wait=270), FREQS, CONSTANTS) == []
    assert logic.judge(result(wait=271), FREQS, CONSTANTS)


def test_cycle_bound_follows_the_event():
    # EN is decoded 3 edges after it rises, 3 fewer than the reset release
    assert logic.judge(result(event="en", wait=267), FREQS, CONSTANTS) == []
    assert logic.judge(result(event="en", wait=268), FREQS, CONSTANTS)
    assert logic.judge(result(event="skew", wait=900), FREQS, CONSTANTS) == []


def test_pd_falling_bounded_like_reset_release():
    assert logic.judge(result(event="pd", wait=270), FREQS, CONSTANTS) == []
    assert logic.judge(result(event="pd", wait=271), FREQS, CONSTANTS)


def test_missing_kit_models_fail(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(logic.LogicError):
        logic.cell_models()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.cell_models()


def test_count_outside_its_reads_fails():
    problems = logic.judge(result(counts=[100, 80, 92, 85]), FREQS, CONSTANTS)
    assert any("counted 92" in problem for problem in problems)


def test_trials_out_of_order_fail():
    problems = logic.judge(result(trials=[8, 4, 5, 6], counts=[100, 80, 85, 90]), FREQS, CONSTANTS)
    assert any("not the search's" in problem for problem in problems)


def test_wrong_target_taken_fails():
    found = result(targets=[34, 44], taken=37)
    assert any("took target 37" in problem for problem in logic.judge(found, FREQS, CONSTANTS))


def test_unfinished_search_fails():
    assert logic.judge(result(done=0), FREQS, CONSTANTS)
    assert logic.judge(result(fail=1), FREQS, CONSTANTS)


def test_tie_found_in_both_orders():
    # counts 86 and 90 about 88 are a tie, kept as the lower band
    assert logic.tie(result(trials=[8, 4, 6, 5], counts=[100, 80, 90, 86], band=5), 44)
    assert not logic.tie(result(trials=[8, 4, 6, 5], counts=[100, 80, 90, 85], band=6), 44)
    assert not logic.tie(result(trials=[8, 4, 6, 5], counts=[100, 80, 91, 86], band=5), 44)


def test_start_phases():
    freqs = [1.0] * 16
    freqs[search.BAND_START] = 1.6
    # half of 16 / 1.6 GHz is 5 ns, and 0.3 of 40 ns is 12 ns
    assert logic.start_phases(freqs) == (0.0, 17.0)
    assert logic.start_phases(freqs, logic.TIE_TABLE) == (0.0, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0, 35.0)


def test_table_read(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("# made by hand\nband,f_ghz\n" + "".join(f"{band},{0.7 + 0.05 * band:.3f}\n" for band in range(16)))
    freqs = logic.read_table(path)
    assert freqs[0] == 0.7 and freqs[15] == pytest.approx(1.45)


@pytest.mark.parametrize("body", [
    "".join(f"{band},{0.7 + 0.05 * band:.3f}\n" for band in range(15)),
    "".join(f"{band},{0.7 + 0.05 * band:.3f}\n" for band in range(16)).replace("3,0.850", "3,fast"),
    "".join(f"{band},{0.7 + 0.05 * band:.3f}\n" for band in range(16)) + "3,0.900\n",
    "".join(f"{band},{0.7 + 0.05 * band:.3f}\n" for band in range(16)).replace("0,0.700", "0,-0.700"),
])
def test_bad_table_fails(tmp_path, body):
    path = tmp_path / "table.csv"
    path.write_text("band,f_ghz\n" + body)
    with pytest.raises(logic.LogicError):
        logic.read_table(path)


def test_missing_or_failing_tool_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate(["nokit-vvp", "-n", "bench.vvp"], tmp_path, "missing")
    with pytest.raises(logic.LogicError):
        logic.simulate([sys.executable, "-c", "raise SystemExit(1)"], tmp_path, "failing")
    assert logic.simulate([sys.executable, "-c", "print('summary')"], tmp_path, "running") == "summary\n"
