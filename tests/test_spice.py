"""ngspice decks and runs of the command benches"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import spice  # noqa: E402
from athring.spice import SpiceError  # noqa: E402


# fill the templates

@pytest.mark.parametrize("template, keys", [
    ("model_noise_tail.sp", {"BAND", "VCTRL", "OFFSET", "ROUTES"}),
    ("model_noise_ring.sp", {"IREF", "POINTS", "LOW", "HIGH", "ROUTES"}),
    ("model_noise_slope.sp", {"IREF", "STOP", "STEP", "ROUTES"}),
    ("model_core.sp", {"SUPPLY_STEP", "ROUTES", "FIRST_STOP", "PERIODS", "CURRENTS"}),
    ("model_iref.sp", {"SUPPLY_STEP", "VCTRL_STEP"}),
    ("model_fit.sp", {"SHIFT"}),
])
def test_templates_take_exactly_the_values_given(tmp_path, template, keys):
    text = (ROOT / "benches" / template).read_text()
    assert set(re.findall(r"@([A-Z_]+)@", text)) == keys
    deck = spice.write_deck(tmp_path, template, "header.spice", "cells.spice", {key: "1" for key in keys})
    assert "$SIGNOFF" not in deck.read_text() and "$ROOT" not in deck.read_text()
    with pytest.raises(SpiceError, match="left unfilled"):
        spice.write_deck(tmp_path, template, "header.spice", "cells.spice", {})


def test_route_loads_of_the_vco():
    routes = spice.route_loads(["p3", "n3", "tref"])
    assert routes.splitlines() == ["cw_p3 p3 0 5f", "cw_n3 n3 0 5f", "cw_tref tref 0 10f"]
    with pytest.raises(SpiceError):
        spice.route_loads(["nowhere"])


# run and refuse

RESISTOR_DECK = """resistor noise
.temp 27
v1 in 0 dc 0 ac 1
rin in out 1e9
r1 out 0 1k
{options}
.control
noise v(out) v1 lin 1 1meg 1meg 1
print all > values.txt
.endc
.end
"""


def test_klu_is_refused(tmp_path):
    deck = tmp_path / "resistor.sp"
    deck.write_text(RESISTOR_DECK.format(options=".options klu"))
    with pytest.raises(SpiceError):
        spice.run(deck)


def test_a_failed_simulation_is_refused(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(RESISTOR_DECK.format(options="xmissing out 0 nosuchcell"))
    with pytest.raises(SpiceError):
        spice.run(deck)


def test_a_failed_measure_is_refused(tmp_path):
    deck = tmp_path / "short.sp"
    deck.write_text("""short record
v1 a 0 sin(0 1 1g)
r1 a 0 1k
.control
tran 10p 1n
meas tran span trig v(a) val=0 rise=3 targ v(a) val=0 rise=5
.endc
.end
""")
    with pytest.raises(SpiceError):
        spice.run(deck)


@pytest.mark.parametrize("text", [
    "Using KLU as Direct Linear Solver\n",
    "Error: no such vector onoise_spectrum\n",
    "doAnalyses: Too many iterations without convergence\n",
    "Error: measure  span  trig(TRIG) : out of interval\n",
    " meas tran span trig ring val=0 rise=3 targ ring val=0 rise=5 failed!\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
])
def test_log_errors_are_refused(tmp_path, text):
    (tmp_path / "run.log").write_text("Circuit: noise\n" + text)
    with pytest.raises(SpiceError):
        spice.check_log(tmp_path / "run.log")


def test_notes_and_values_are_not_errors(tmp_path):
    (tmp_path / "clean.log").write_text("Circuit: noise\nUsing SPARSE 1.3 as Direct Linear Solver\n"
                                        "Note: Dynamic gmin stepping failed\n"
                                        "onoise.m.xerror.msky130_fd_pr__nfet_01v8 = 1.0e-12\nspan = 1.2e-09\n")
    spice.check_log(tmp_path / "clean.log")
