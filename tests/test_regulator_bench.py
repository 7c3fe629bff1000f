"""Tests of the regulator bench's reading of its deck's log."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import measure  # noqa: E402
from benches import regulator  # noqa: E402


def write_log(folder, text):
    (folder / "regulator.log").write_text(text)
    return folder


def test_regulation_error_of_a_known_log(tmp_path):
    log = "VCTRL 0.5 V: tref less replica -1.5 mV\nreg_error_mv = 1.5739e+00\nNo. of Data Rows : 1\n"
    assert regulator.regulation_error(write_log(tmp_path, log)) == pytest.approx(1.5739)
    assert regulator.regulation_error(write_log(tmp_path, "reg_error_mv = 725.3\n")) == pytest.approx(725.3)


def test_regulation_error_missing_twice_or_garbled_fails(tmp_path):
    for text in ("no figure here\n", "reg_error_mv = 1.0\nreg_error_mv = 2.0\n", "reg_error_mv = nan\n",
                 "reg_error_mv = 1.0e\n"):
        with pytest.raises(measure.MeasureError):
            regulator.regulation_error(write_log(tmp_path, text))
    with pytest.raises(measure.MeasureError):
        regulator.regulation_error(tmp_path / "missing")
