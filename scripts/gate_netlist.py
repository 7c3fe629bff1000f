#!/usr/bin/env python3
"""Band search gate netlist"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "athring_band_search.sv"
TOP = "athring_band_search"
PREFIX = "sky130_fd_sc_hd__"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# Cells that the flow never places either
DONT_USE = ("sky130_fd_sc_hd__probe_p_*", "sky130_fd_sc_hd__probec_p_*", "sky130_fd_sc_hd__lpflow_*")


class GateError(Exception):
    pass


def kit_file(*parts):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise GateError("PDK_ROOT is not set")
    path = Path(kit, "sky130A", "libs.ref", "sky130_fd_sc_hd", *parts)
    if not path.is_file():
        raise GateError(f"no kit file {path}")
    return path


def synthesise(folder):
    """Run Yosys on the RTL with the kit's tt Liberty, and give the netlist's path."""
    liberty = kit_file("lib", LIBERTY)
    avoid = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    netlist = folder / f"{TOP}.v"
    script = folder / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang --top {TOP} {RTL}",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {avoid} -liberty {liberty}",
        f"abc {avoid} -liberty {liberty}",
        "opt_clean -purge",
        f"hilomap -singleton -hicell {PREFIX}conb_1 HI -locell {PREFIX}conb_1 LO",
        "opt_clean -purge",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
        "",
    ]))
    log = folder / "synth.log"
    print(f"gates: synthesising {RTL.name} with {liberty.name}, log in {log}", flush=True)
    try:
        done = subprocess.run(["yosys", "-m", "slang", "-q", "-l", str(log), str(script)], capture_output=True,
                              text=True, env={**os.environ, "TMPDIR": "/tmp"})
    except FileNotFoundError:
        raise GateError("yosys is not installed") from None
    if done.returncode != 0:
        raise GateError(f"yosys exited with {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    cells = re.findall(r"^\s*" + PREFIX + r"\w+\s", netlist.read_text(), re.MULTILINE)
    if not cells:
        raise GateError(f"{netlist}: no kit cell")
    print(f"gates: {len(cells)} kit cells in {netlist}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "gates"), help="work folder")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        synthesise(folder)
    except (GateError, OSError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
