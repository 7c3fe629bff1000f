#!/usr/bin/env python3
"""Tail regulator bench of the athring VCO"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import measure, spice  # noqa: E402
from benches import post  # noqa: E402

SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
BANDS = (0, 15)
ERROR_LINE = re.compile(r"^reg_error_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def run_band(folder, band):
    """Run the deck for one band in a folder of its own, and return that folder."""
    run = Path(folder) / f"band_{band}"
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    deck = spice.write_deck(run, "regulator.sp", spice.setting("SIGNOFF_HEADER"),
                            spice.setting("SIGNOFF_NETLIST"), {"BAND": str(band)})
    spice.run(deck)
    return run


def regulation_error(run):
    """The regulation error that the deck printed, in mV."""
    log = Path(run) / "regulator.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"{log}: {error.strerror}") from None
    found = ERROR_LINE.findall(text)
    if len(found) != 1:
        raise measure.MeasureError(f"{log}: {len(found)} reg_error_mv lines, not 1")
    try:
        value = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{log}: reg_error_mv = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise measure.MeasureError(f"{log}: reg_error_mv is {found[0]}")
    return value


def main():
    folder = post.run_folder()
    band = os.environ.get("SIGNOFF_BAND")

    # A row's band runs that band alone and gives every figure. Without a band,
    # which is the settling row's run, both bands run and the slower settling counts.
    if band is not None:
        number = int(float(band))
        print(f"band {number}")
        run = run_band(folder, number)
        print(f"reg_error_mv = {regulation_error(run):.5g}")
        post.regulator(run, post.supply())
        return 0
    worst = 0.0
    for number in BANDS:
        print(f"band {number}")
        seconds = post.regulator_settle(run_band(folder, number))
        print(f"band {number} settles in {seconds * 1e6:.4g} us")
        worst = max(worst, seconds)
    print(f"settle_us = {worst * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SpiceError) as error:
        print(f"regulator: {error}", file=sys.stderr)
        sys.exit(1)
