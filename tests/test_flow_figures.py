"""Known-answer tests of the flow figures."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
from figures import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
SEPARATOR = "\n==========================================================================\n"


def case(name):
    return (CASES / name).read_text()


# Worst slack over the corners

def reversed_corners(text):
    """The same report with its corners listed in the other order."""
    head, *blocks = text.split(SEPARATOR)
    half = len(blocks) // 2
    return SEPARATOR.join([head] + blocks[half:] + blocks[:half])


def test_corner_slack_known_answer():
    slack = figures.corner_slack(case("corner_slack.rpt"))
    assert slack[("slow", "setup")] == 1.4916
    assert slack[("fast", "setup")] == 4.1936
    assert slack[("slow", "hold")] == 0.1214
    assert slack[("fast", "hold")] == 0.1429


# The first case is worst at the slow corner and the second at the fast one,
# and each is read with its corners in both orders.
@pytest.mark.parametrize("name, setup, hold", [
    ("corner_slack.rpt", 1.4916, 0.1214),
    ("corner_slack_fast_first.rpt", 0.8375, 0.1429),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_slack_over_corners(name, setup, hold, reverse):
    text = case(name)
    if reverse:
        text = reversed_corners(text)
        assert text != case(name)
    slack = figures.corner_slack(text)
    assert figures.worst_slack(slack, "setup") == setup
    assert figures.worst_slack(slack, "hold") == hold


def test_corner_slack_missing_corner_fails():
    blocks = case("corner_slack.rpt").split(SEPARATOR)
    slow_only = SEPARATOR.join(block for block in blocks if not block.startswith("finish fast"))
    with pytest.raises(FigureError, match="finish fast setup"):
        figures.corner_slack(slow_only)


def test_corner_slack_garbled_fails():
    with pytest.raises(FigureError, match="unread line"):
        figures.corner_slack(case("corner_slack.rpt").replace("1.4916", "1.49l6"))


def test_corner_slack_empty_table_fails():
    text = case("corner_slack.rpt").replace("asynchronous                            0.1214\n", "")
    text = text.replace("DIV_OUT                                 0.6288\n", "")
    text = text.replace("REF_CLK                                 0.6273\n", "")
    with pytest.raises(FigureError, match="no path groups in 'finish slow hold'"):
        figures.corner_slack(text)


def test_worst_slack_needs_two_corners():
    with pytest.raises(FigureError, match="fewer than two corners"):
        figures.worst_slack({("slow", "setup"): 1.0, ("slow", "hold"): 0.1}, "setup")


# Derate read back from the written SDC

def test_derate_known_answer():
    assert figures.derate_pct(case("final.sdc")) == 5.0


def test_derate_smallest_of_cells_and_nets():
    assert figures.derate_pct(case("derate_split.sdc")) == 4.0


def test_derate_late_only_fails():
    with pytest.raises(FigureError, match="-early"):
        figures.derate_pct(case("derate_late_only.sdc"))


def test_derate_absent_fails():
    without = "\n".join(line for line in case("final.sdc").splitlines()
                        if not line.startswith("set_timing_derate"))
    with pytest.raises(FigureError, match="no derate"):
        figures.derate_pct(without)


def test_derate_garbled_fails():
    with pytest.raises(FigureError, match="unread derate"):
        figures.derate_pct(case("derate_garbled.sdc"))


# Violations after detailed routing

def test_route_clean():
    assert figures.route_violations(case("route_drc_clean.rpt"), case("route_clean.log")) == 0


def test_route_three_violations():
    assert figures.route_violations(case("route_drc_three.rpt"), case("route_three.log")) == 3


def test_route_report_and_log_disagree_fails():
    with pytest.raises(FigureError, match="log gives 0 violations, report holds 3"):
        figures.route_violations(case("route_drc_three.rpt"), case("route_clean.log"))


def test_route_unfinished_fails():
    with pytest.raises(FigureError, match="did not complete"):
        figures.route_violations(case("route_drc_clean.rpt"), case("route_unfinished.log"))


def test_route_garbled_report_fails():
    with pytest.raises(FigureError, match="no violation entries"):
        figures.route_violations("violation: Metal Spacing\n", case("route_clean.log"))


# Logic power

def test_power_at_slow_corner():
    assert figures.logic_power_mw(case("finish_power.rpt")) == pytest.approx(0.578)
    assert figures.logic_power_mw(case("finish_power.rpt"), corner="fast") == pytest.approx(0.839)


def test_power_slow_corner_listed_second():
    head, tables = case("finish_power.rpt").split("Corner: slow\n")
    slow, fast = tables.split("Corner: fast\n")
    reordered = head + "Corner: fast\n" + fast + "Corner: slow\n" + slow
    assert figures.logic_power_mw(reordered) == pytest.approx(0.578)


def test_power_missing_corner_fails():
    text = case("finish_power.rpt").replace("Corner: slow", "Corner: typical")
    with pytest.raises(FigureError, match="no power total at corner slow"):
        figures.logic_power_mw(text)


def test_power_garbled_total_fails():
    text = case("finish_power.rpt").replace("5.78e-04 100.0%", "n/a 100.0%")
    with pytest.raises(FigureError, match="unread power total"):
        figures.logic_power_mw(text)


# Whole reader on a work area

def work_area(root):
    base = Path("sky130hd") / figures.DESIGN / "base"
    files = {
        root / "reports" / base / "6_corner_slack.rpt": "corner_slack.rpt",
        root / "reports" / base / "6_finish.rpt": "finish_power.rpt",
        root / "reports" / base / "5_route_drc.rpt": "route_drc_clean.rpt",
        root / "logs" / base / "5_2_route.log": "route_clean.log",
        root / "results" / base / "6_final.sdc": "final.sdc",
    }
    for target, name in files.items():
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target)
    return files


def run_reader(root):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "figures.py"), str(root)],
                          capture_output=True, text=True)


def test_reader_prints_figures(tmp_path):
    work_area(tmp_path)
    result = run_reader(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 1.4916",
        "hold_slack_ns = 0.1214",
        "route_violations = 0",
        "derate_pct = 5.0000",
        "logic_power_mw = 0.5780",
    ]


@pytest.mark.parametrize("report", ["6_corner_slack.rpt", "5_route_drc.rpt", "6_final.sdc"])
def test_reader_fails_on_missing_report(tmp_path, report):
    for path in work_area(tmp_path):
        if path.name == report:
            path.unlink()
    result = run_reader(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert report in result.stderr
