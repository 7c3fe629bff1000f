"""Ring bus couplings of the extracted core"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bus_couplings  # noqa: E402
from bus_couplings import CouplingError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bus_couplings"


def load(name):
    return bus_couplings.parse((CASES / name).read_text())


def worst(couplings, stage):
    return bus_couplings.stage_table(couplings, stage)[1]


def swap_sides(text):
    """The same netlist with every stage's p and n renamed into each other."""
    table = {f"{side}{k}": f"{other}{k}" for k in (1, 2, 3) for side, other in (("p", "n"), ("n", "p"))}
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw"):
            fields[1:3] = [table.get(net, net) for net in fields[1:3]]
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines) + "\n"


# known answers

def test_mirror_image_bus_has_no_difference():
    couplings = load("symmetric.spice")
    for stage in (1, 2, 3):
        rows, (net, cp, cn, diff) = bus_couplings.stage_table(couplings, stage)
        assert diff == pytest.approx(0.0, abs=1e-9)
        assert len(rows) == 7


def test_couplings_in_femtofarads_with_split_capacitors_summed():
    couplings = load("symmetric.spice")
    assert bus_couplings.coupling(couplings, "p1", "vss") == pytest.approx(8.0)
    assert bus_couplings.coupling(couplings, "vss", "p1") == pytest.approx(8.0)
    assert bus_couplings.coupling(couplings, "n1", "vdd") == pytest.approx(15.0)
    assert bus_couplings.coupling(couplings, "p1", "en") == 0.0


def test_totals_of_ring_and_tail_nodes():
    couplings = load("symmetric.spice")
    for net in bus_couplings.ring_nets():
        assert bus_couplings.total(couplings, net) == pytest.approx(56.6)
    assert bus_couplings.total(couplings, "tref") == pytest.approx(20.5)
    assert bus_couplings.total(couplings, "tail1") == pytest.approx(18.5)
    assert bus_couplings.total(couplings, "tail2") == pytest.approx(18.0)


def test_mirror_pairs_p_with_n_of_the_same_stage():
    assert bus_couplings.mirror("p2") == "n2"
    assert bus_couplings.mirror("n3") == "p3"
    assert bus_couplings.mirror("vss") == "vss"
    assert bus_couplings.mirror("tail1") == "tail1"


# a skewed bus, worst picked in both orders

def test_skewed_bus_shows_its_differences():
    couplings = load("skewed.spice")
    assert worst(couplings, 1)[0] == "n2"
    assert worst(couplings, 1)[3] == pytest.approx(4.0 - 6.3)
    assert worst(couplings, 2)[0] == "n1"
    assert worst(couplings, 2)[3] == pytest.approx(6.3 - 4.0)
    assert worst(couplings, 3)[3] == pytest.approx(0.0, abs=1e-9)
    rows = {row[0]: row for row in bus_couplings.stage_table(couplings, 1)[0]}
    assert rows["vss"][3] == pytest.approx(2.2)
    assert bus_couplings.total(couplings, "p1") == pytest.approx(58.8)
    assert bus_couplings.total(couplings, "n1") == pytest.approx(58.9)


def test_swapping_p_and_n_flips_every_sign():
    text = (CASES / "skewed.spice").read_text()
    plain = load("skewed.spice")
    swapped = bus_couplings.parse(swap_sides(text))
    for stage in (1, 2, 3):
        for row, other in zip(bus_couplings.stage_table(plain, stage)[0], bus_couplings.stage_table(swapped, stage)[0]):
            assert other[3] == pytest.approx(-row[3], abs=1e-9)


def test_worst_does_not_depend_on_line_order():
    lines = (CASES / "skewed.spice").read_text().splitlines()
    body = [line for line in lines if line.startswith("Cw")]
    head = [line for line in lines if not line.startswith("Cw") and not line.startswith(".ends")]
    text = "\n".join(head + body[::-1] + [".ends athring_ring_core"]) + "\n"
    couplings = bus_couplings.parse(text)
    assert worst(couplings, 1)[:1] == ("n2",)
    assert worst(couplings, 1)[3] == pytest.approx(-2.3)
    assert worst(couplings, 2)[3] == pytest.approx(2.3)


# the command

def test_limit_passes_a_mirror_image_bus(capsys):
    assert bus_couplings.main([str(CASES / "symmetric.spice"), "--limit", "0.2"]) == 0
    out = capsys.readouterr().out
    assert "agree within 0.2 fF" in out
    assert re.search(r"^  p1 +56\.600$", out, re.M)


def test_limit_fails_a_skewed_bus(capsys):
    assert bus_couplings.main([str(CASES / "skewed.spice"), "--limit", "0.2"]) == 1
    out = capsys.readouterr().out
    assert "stage 1: p and n differ by 2.300 fF to n2" in out
    assert "stage 2: p and n differ by 2.300 fF to n1" in out
    assert "stage 3: p and n differ" not in out


# missing and garbled input

@pytest.mark.parametrize("name, message", [
    ("garbled_value.spice", "no capacitance"),
    ("short_line.spice", "two nets and a value"),
    ("truncated.spice", "no complete .subckt"),
    ("missing_stage.spice", "ring net p3 has no wiring"),
])
def test_garbled_netlists_fail(name, message):
    with pytest.raises(CouplingError, match=message):
        bus_couplings.report(load(name))


def test_unknown_unit_fails():
    with pytest.raises(CouplingError, match="unknown unit"):
        bus_couplings.parse(".subckt core p1 n1\nCw0 p1 n1 3x\n.ends\n")


def test_empty_netlist_fails():
    with pytest.raises(CouplingError, match="no wiring capacitors"):
        bus_couplings.parse(".subckt core p1 n1\n.ends\n")


@pytest.mark.parametrize("name", ["garbled_value.spice", "missing_stage.spice", "no_such_netlist.spice"])
def test_command_fails_on_bad_input(name, capsys):
    assert bus_couplings.main([str(CASES / name), "--limit", "0.2"]) == 1
    assert "bus_couplings:" in capsys.readouterr().err


# the bench reads the core alone out of signoff's whole netlist
def test_figures_read_only_the_core_from_a_larger_netlist(tmp_path, monkeypatch, capsys):
    other = (".subckt athring_other p1 n1 vss\nCw0 p1 vss 1e-12\nCw1 p1 n2 1e-12\n.ends athring_other\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(other + (CASES / "skewed.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bus_couplings.main(["--figures", "--subckt", "athring_ring_core"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # n1 to p2 6.3 fF against p1 to n2 4.0 fF
    assert float(figures["pn_coupling_ff"]) == pytest.approx(2.3, abs=1e-3)
    couplings = load("skewed.spice")
    totals = [abs(bus_couplings.total(couplings, f"p{k}") - bus_couplings.total(couplings, f"n{k}")) for k in (1, 2, 3)]
    assert float(figures["pn_total_ff"]) == pytest.approx(max(totals), abs=1e-3)


def test_figures_without_signoff_netlist_or_core_fail(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bus_couplings.main(["--figures"]) == 1
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "skewed.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bus_couplings.main(["--figures", "--subckt", "athring_nokit_core"]) == 1
