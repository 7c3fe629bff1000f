#!/usr/bin/env python3
"""Ring bus couplings of the extracted core"""

import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "athring_ring_core.spice"
STAGES = 3
FEMTO = 1e-15
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
RING = re.compile(r"^([pn])(\d+)$")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CouplingError(Exception):
    pass


def value(text, line):
    match = NUMBER.match(text)
    if not match:
        raise CouplingError(f"line {line}: no capacitance in {text!r}")
    number, suffix = match.groups()
    scale = 1.0
    if suffix:
        unit, rest = suffix[0].lower(), suffix[1:].lower()
        if unit not in SUFFIXES or rest not in ("", "f"):
            raise CouplingError(f"line {line}: unknown unit in {text!r}")
        scale = SUFFIXES[unit]
    result = float(number) * scale
    if result < 0:
        raise CouplingError(f"line {line}: negative capacitance {text!r}")
    return result


def parse(text, subckt=None):
    """Wiring capacitors of the core, in fF, keyed by the pair of nets.

    With `subckt`, only that subcircuit of a larger netlist is read.
    """
    couplings = defaultdict(float)
    inside = False
    ended = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        word = line.split()[0].lower()
        if word == ".subckt":
            fields = line.split()
            inside = subckt is None or (len(fields) > 1 and fields[1] == subckt)
            continue
        if word == ".ends":
            ended = inside
            inside = False
            continue
        if line.startswith("+"):
            raise CouplingError(f"line {number}: continuation lines are not read")
        if not inside or word[0] != "c":
            continue
        fields = line.split()
        if len(fields) != 4:
            raise CouplingError(f"line {number}: a capacitor needs two nets and a value: {line!r}")
        _, first, second, text_value = fields
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        couplings[key] += value(text_value, number) / FEMTO
    if not ended:
        raise CouplingError(f"no complete .subckt {subckt or ''} in the netlist".replace("  ", " "))
    if not couplings:
        raise CouplingError("no wiring capacitors in the netlist")
    return dict(couplings)


def nets(couplings):
    return sorted({net for pair in couplings for net in pair})


def coupling(couplings, first, second):
    return couplings.get(tuple(sorted((first, second))), 0.0)


def total(couplings, net):
    return sum(c for pair, c in couplings.items() if net in pair)


def ring_nets(stages=STAGES):
    return [f"{side}{k}" for k in range(1, stages + 1) for side in "pn"]


def mirror(net):
    """The net that takes this one's place when every stage's p and n swap."""
    match = RING.match(net)
    if not match:
        return net
    side, stage = match.groups()
    return ("n" if side == "p" else "p") + stage


def stage_table(couplings, stage):
    """Couplings of p to each other net and of n to its mirror, with the largest difference."""
    p, n = f"p{stage}", f"n{stage}"
    present = nets(couplings)
    for net in (p, n):
        if net not in present:
            raise CouplingError(f"ring net {net} has no wiring capacitance")
    rows = []
    for net in present:
        if net in (p, n):
            continue
        cp, cn = coupling(couplings, p, net), coupling(couplings, n, mirror(net))
        if cp == 0.0 and cn == 0.0:
            continue
        rows.append((net, cp, cn, cp - cn))
    if not rows:
        raise CouplingError(f"stage {stage} couples to no other net")
    worst = max(rows, key=lambda row: abs(row[3]))
    return rows, worst


def report(couplings, stages=STAGES, out=None):
    out = out or sys.stdout
    worsts = []
    for stage in range(1, stages + 1):
        rows, worst = stage_table(couplings, stage)
        print(f"stage {stage}: p{stage} to net, n{stage} to its mirror, difference, fF", file=out)
        for net, cp, cn, diff in rows:
            label = net if mirror(net) == net else f"{net} / {mirror(net)}"
            print(f"  {label:<14s} {cp:8.3f} {cn:8.3f} {diff:+8.3f}", file=out)
        print(f"stage {stage}: largest difference {worst[3]:+.3f} fF to {worst[0]}", file=out)
        worsts.append((stage, worst))
    print("wiring capacitance in all, fF", file=out)
    others = [net for net in nets(couplings) if net == "tref" or net.startswith("tail")]
    for net in ring_nets(stages) + others:
        print(f"  {net:<14s} {total(couplings, net):8.3f}", file=out)
    return worsts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--limit", type=float, help="fail when a stage's p and n differ by more than this, in fF")
    parser.add_argument("--subckt", help="read only this subcircuit of the netlist")
    parser.add_argument("--figures", action="store_true",
                        help="read the netlist that signoff names in SIGNOFF_NETLIST, and print the bench's figures")
    args = parser.parse_args(argv)
    if args.figures:
        if not os.environ.get("SIGNOFF_NETLIST"):
            print("bus_couplings: SIGNOFF_NETLIST is not set", file=sys.stderr)
            return 1
        args.netlist = Path(os.environ["SIGNOFF_NETLIST"])
    print(f"reading {args.netlist}")
    try:
        couplings = parse(args.netlist.read_text(), args.subckt)
        worsts = report(couplings)
    except (OSError, UnicodeDecodeError, CouplingError) as error:
        print(f"bus_couplings: {error}", file=sys.stderr)
        return 1
    if args.figures:
        totals = [abs(total(couplings, f"p{stage}") - total(couplings, f"n{stage}")) for stage in range(1, STAGES + 1)]
        print(f"pn_coupling_ff = {max(abs(worst[3]) for _, worst in worsts):.4g}")
        print(f"pn_total_ff = {max(totals):.4g}")
        return 0
    if args.limit is not None:
        over = [(stage, worst) for stage, worst in worsts if abs(worst[3]) > args.limit]
        for stage, worst in over:
            print(f"stage {stage}: p and n differ by {abs(worst[3]):.3f} fF to {worst[0]}, over {args.limit} fF")
        if over:
            return 1
        print(f"every stage's p and n agree within {args.limit} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
