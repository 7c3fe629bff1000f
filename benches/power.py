#!/usr/bin/env python3
"""Power bench of the athring IP at 1.2 GHz"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import measure, spice  # noqa: E402

GATES = ROOT / "build" / "gates" / "athring_band_search.v"
BENCH = ROOT / "tests" / "logic" / "tb_power.sv"
SCRIPT = ROOT / "benches" / "logic_power.tcl"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
SPICE_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

# DIV_OUT at 1.2 GHz / 16, and the reference periods recorded in each state
DIV_HZ = 75e6
RECORDED_CYCLES = 20

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$")
CAPACITANCE = re.compile(rf"^\s*Total capacitance:\s+({NUMBER})-({NUMBER})\s*$")


class PowerError(Exception):
    pass


def run_tool(command, folder, name, env=None):
    """Run one tool in the folder, keep its output in NAME.log, and give its output."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    except FileNotFoundError:
        raise PowerError(f"{command[0]} is not installed") from None
    text = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if done.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-4:])
        raise PowerError(f"{name}: {command[0]} exited with {done.returncode}: {tail}")
    return text


def sta_power(text):
    """Total power in W of each state that the script reports, from OpenSTA's report_power."""
    found = {}
    state = None
    for line in text.splitlines():
        if line.startswith("power "):
            state = line.split()[1]
            if state in found:
                raise PowerError(f"state {state} reported twice")
            found[state] = None
        elif line.startswith("Total"):
            match = TOTAL.match(line)
            if not match or state is None or found[state] is not None:
                raise PowerError(f"total line not understood: {line.strip()!r}")
            internal, switching, leakage, total = (float(value) for value in match.groups())
            if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 0.01 * total:
                raise PowerError(f"total {total:g} W is not the sum of its parts: {line.strip()!r}")
            found[state] = total
    missing = [name for name, total in found.items() if total is None]
    if missing or not found:
        raise PowerError(f"no total power for {', '.join(missing) or 'any state'}")
    return found


def net_capacitance(text):
    """The larger total capacitance of the one net that report_net printed, in F."""
    values = [CAPACITANCE.match(line) for line in text.splitlines()]
    values = [match for match in values if match]
    if len(values) != 1:
        raise PowerError(f"{len(values)} net capacitance lines, not 1")
    return max(float(value) for value in values[0].groups()) * 1e-12


def logic_power(folder, vdd):
    """Logic power after CAL_DONE in W, and supply current under PD in A, from the gate netlist."""
    kit = spice.setting("PDK_ROOT")
    models = Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    liberty = Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY
    for path in (GATES, models / "primitives.v", models / "sky130_fd_sc_hd.v", liberty):
        if not path.is_file():
            raise PowerError(f"no {path}" + (": run make build" if path == GATES else ""))

    # search in Icarus on the gate netlist, then record each state
    vvp = Path(folder) / "tb_power.vvp"
    run_tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-l", str(models / "primitives.v"),
              "-l", str(models / "sky130_fd_sc_hd.v"), "-s", "tb_power", "-o", str(vvp), str(BENCH), str(GATES)],
             folder, "tb_power.compile")
    records = {}
    for state, options in (("idle", []), ("pd", ["+pd"])):
        records[state] = Path(folder) / f"{state}.vcd"
        text = run_tool(["vvp", "-n", str(vvp), f"+vcd={records[state]}", f"+cycles={RECORDED_CYCLES}", *options],
                        folder, f"tb_power_{state}")
        for line in text.splitlines():
            if line.startswith(("search", "recorded")):
                print(f"{state}: {line}")
        if not records[state].is_file():
            raise PowerError(f"{state}: no record {records[state]}")

    # power of each state at the tt Liberty, with the DIV_OUT load added
    env = {**os.environ, "LOGIC_LIBERTY": str(liberty), "LOGIC_NETLIST": str(GATES),
           "LOGIC_IDLE_VCD": str(records["idle"]), "LOGIC_PD_VCD": str(records["pd"])}
    text = run_tool(["sta", "-no_init", "-exit", str(SCRIPT)], folder, "sta", env)
    totals = sta_power(text)
    if set(totals) != {"idle", "pd"}:
        raise PowerError(f"power reported for {sorted(totals)}, not idle and pd")
    div_w = net_capacitance(text) * vdd ** 2 * DIV_HZ
    print(f"gates {totals['idle'] * 1e3:.4g} mW and DIV_OUT load {div_w * 1e3:.4g} mW after CAL_DONE, "
          f"{totals['pd'] * 1e6:.4g} uW under PD")
    return totals["idle"] + div_w, totals["pd"] / vdd


def split_supply(text, prefix):
    """A level's text with each instance's vdd on an ammeter of its own, and the ammeters' vectors."""
    lines, meters = [], []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][0] in "xX" and "+" not in tokens and "vdd" in tokens[1:-1]:
            name = tokens[0][1:]
            node = f"vdd_{name}"
            line = " ".join([tokens[0]] + [node if token == "vdd" else token for token in tokens[1:-1]] + [tokens[-1]])
            lines += [line, f"vmeter_{name} vdd {node} 0"]
            meters.append((name, f"v.{prefix}.vmeter_{name}#branch"))
        else:
            lines.append(line)
    if not meters:
        raise PowerError(f"no instance on vdd under {prefix}")
    return "\n".join(lines) + "\n", meters


def split_levels(folder):
    """Copies of the athring and athring_vco levels with an ammeter on each block's supply."""
    top, top_meters = split_supply((ROOT / "spice" / "athring.spice").read_text(), "xdut")
    vco, vco_meters = split_supply((ROOT / "spice" / "athring_vco.spice").read_text(), "xdut.xvco")
    (Path(folder) / "athring_split.spice").write_text(top)
    (Path(folder) / "athring_vco_split.spice").write_text(vco)
    return [meter for meter in top_meters if meter[0] != "vco"] + vco_meters


def transistor_deck(folder):
    """benches/clock_1g2.sp with signoff's models and cells, since a command bench must include them.

    The copy reads the two analog levels with an ammeter on each block's
    supply, and records the block currents beside the supply's.
    """
    meters = split_levels(folder)
    vectors = " ".join(vector for _, vector in meters)
    text = (spice.BENCHES / "clock_1g2.sp").read_text()
    for level, split in (("athring.spice", "athring_split.spice"), ("athring_vco.spice", "athring_vco_split.spice")):
        text = text.replace(f".include $ROOT/spice/{level}", f".include {Path(folder) / split}")
    text = text.replace("save clk_out vdd", f"save clk_out vdd {vectors}")
    text = text.replace("wrdata final.txt v(clk_out) i(vdd)",
                        f"wrdata final.txt v(clk_out) i(vdd)\nwrdata blocks.txt v(clk_out) {vectors}")
    if "blocks.txt" not in text or "_split.spice" not in text:
        raise PowerError("clock_1g2.sp no longer has the lines that the power split rewrites")
    lines = text.splitlines()
    includes = [f".include {spice.setting('SIGNOFF_HEADER')}", f".include {spice.setting('SIGNOFF_NETLIST')}"]
    text = "\n".join([lines[0]] + includes + lines[1:]).replace("$ROOT", str(ROOT)) + "\n"
    left = spice.PLACEHOLDER.findall(text)
    if left:
        raise PowerError(f"clock_1g2.sp: {', '.join(sorted(set(left)))} left unfilled")
    deck = Path(folder) / "clock_1g2.sp"
    deck.write_text(text)
    return deck, [name for name, _ in meters]


def block_mw(folder, vdd, names):
    """Supply power of each block over the same whole CLK_OUT periods, in mW."""
    time, values = measure.read_wrdata(Path(folder) / "blocks.txt", 1 + len(names))
    edges = measure.settled_edges(time, values[0], 0.2 * vdd, 0.8 * vdd)
    return {name: vdd * measure.average(time, current, edges[0], edges[-1]) * 1e3
            for name, current in zip(names, values[1:])}


def transistor_mw(folder, vdd):
    """Supply power of the transistors over whole CLK_OUT periods, as the duty bench reads it."""
    time, (clock, current) = measure.read_wrdata(Path(folder) / "final.txt", 2)
    edges = measure.settled_edges(time, clock, 0.2 * vdd, 0.8 * vdd)
    print(f"CLK_OUT {measure.frequency(edges) / 1e9:.5g} GHz over {len(edges) - 1} periods")
    return -vdd * measure.average(time, current, edges[0], edges[-1]) * 1e3


def main():
    folder = Path(spice.setting("SIGNOFF_DIR"))
    vdd = float(spice.setting("SIGNOFF_VDD"))
    print(f"power bench at {os.environ.get('SIGNOFF_CORNER', '')}")
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    # the deck's own includes name the project's root through the environment
    os.environ["ROOT"] = str(ROOT)

    # trim to 1.2 GHz on transistors
    deck, blocks = transistor_deck(folder)
    seconds = spice.run(deck)
    transistors = transistor_mw(folder, vdd)
    split = block_mw(folder, vdd, blocks)
    for name, value in split.items():
        print(f"block_{name}_mw = {value:.4g}")
    if abs(sum(split.values()) - transistors) > 0.01 * transistors:
        raise PowerError(f"the blocks draw {sum(split.values()):.4g} mW against {transistors:.4g} mW in all")
    print(f"transistor_mw = {transistors:.4g}")

    # band search after CAL_DONE, from its gate netlist
    logic_w, pd_a = logic_power(folder, vdd)
    print(f"logic_mw = {logic_w * 1e3:.4g}")
    print(f"logic_pd_ua = {pd_a * 1e6:.4g}")
    print(f"total_mw = {transistors + logic_w * 1e3:.4g}")
    print(f"ngspice took {seconds:.1f} core-seconds")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PowerError, measure.MeasureError, spice.SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
