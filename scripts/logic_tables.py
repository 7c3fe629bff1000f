#!/usr/bin/env python3
"""Band tables for the logic bench and the behavioural view"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
GRID_INCLUDE = ROOT / "rtl" / "athring_behavioural_grid.svh"
RUNS = ROOT / "build" / "signoff" / "athring" / "spec" / "band_steps"

CORNERS = ("tt_025C_1v80", "ss_100C_1v71", "ff_000C_1v89", "ss_000C_1v71")
GRID_CORNER = "tt_025C_1v80"
BANDS = 16
VCTRL_CENTRE = 0.9

# The provisional grid has no measured slope, so it takes the band 15 gain of
# the kvco bench (about 0.3 GHz/V) for every band.
PROVISIONAL_KVCO_GHZ_V = 0.3
PROVISIONAL_VCTRL = [round(0.5 + 0.1 * k, 1) for k in range(9)]

RUN_LINE = re.compile(r"^\s*band\s+(\d+):\s+([-+0-9.eE]+)\s+GHz\s*$")
GRID_POINTS_LINE = re.compile(r"^\s*localparam int GRID_POINTS = (\d+);\s*$")
GRID_ASSIGNMENT = re.compile(r"^\s*grid_(vctrl|ghz)((?:\[\d+\])+)\s*=\s*([^;\s]+);\s*$")

# The include keeps six significant figures of the model's frequencies, which
# the model prints to six decimals.
GRID_FIGURES = 6
MODEL_PRINT_GHZ = 0.5e-6


class TableError(Exception):
    pass


def check_bands(table, source):
    if sorted(table) != list(range(BANDS)):
        raise TableError(f"{source}: bands {sorted(table)}, not 0 to {BANDS - 1}")
    for band, f_ghz in table.items():
        if not (math.isfinite(f_ghz) and f_ghz > 0):
            raise TableError(f"{source}: band {band} at {f_ghz} GHz")
    return [table[band] for band in range(BANDS)]


def number(text, source):
    try:
        return float(text)
    except ValueError:
        raise TableError(f"{source}: {text!r} is not a number") from None


def parse_run_log(text, source="post.log"):
    """Band frequencies at 0.9 V from the lines 'band K: F GHz' of a band_steps run."""
    table = {}
    for line in text.splitlines():
        match = RUN_LINE.match(line)
        if not match:
            continue
        band = int(match.group(1))
        if band in table:
            raise TableError(f"{source}: band {band} twice")
        table[band] = number(match.group(2), source)
    return check_bands(table, source)


def data_rows(text):
    """Comma-separated rows, without comments, blank lines or a header."""
    rows = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        rows.append([cell.strip() for cell in line.split(",")])
    return rows


def parse_band_table(text, source="table"):
    """Rows band,f_ghz, with an optional header."""
    rows = data_rows(text)
    if rows and rows[0][0].lower() == "band":
        rows = rows[1:]
    table = {}
    for row in rows:
        if len(row) != 2 or not row[0].isdigit():
            raise TableError(f"{source}: row {','.join(row)!r} is not band,f_ghz")
        band = int(row[0])
        if band in table:
            raise TableError(f"{source}: band {band} twice")
        table[band] = number(row[1], source)
    return check_bands(table, source)


def parse_grid(text, source="grid"):
    """Rows band, control voltage and frequency, named by a header."""
    rows = data_rows(text)
    if not rows:
        raise TableError(f"{source}: empty")
    header = [name.lower() for name in rows[0]]
    try:
        columns = (
            header.index("band"),
            next(k for k, name in enumerate(header) if name.startswith("vctrl")),
            next(k for k, name in enumerate(header) if name.startswith("f")),
        )
    except (ValueError, StopIteration):
        raise TableError(f"{source}: header {rows[0]} lacks band, vctrl and f columns") from None

    grid = {}
    for row in rows[1:]:
        if len(row) != len(header) or not row[columns[0]].isdigit():
            raise TableError(f"{source}: row {','.join(row)!r} does not match the header")
        band = int(row[columns[0]])
        vctrl = round(number(row[columns[1]], source), 6)
        grid.setdefault(vctrl, {})[band] = number(row[columns[2]], source)
    if len(grid) < 2:
        raise TableError(f"{source}: {len(grid)} control voltages, fewer than 2")
    return {vctrl: check_bands(grid[vctrl], f"{source} at {vctrl} V") for vctrl in sorted(grid)}


def parse_grid_include(text, source="grid include"):
    """Control voltages and band frequencies of a behavioural grid include."""
    counts = [int(match.group(1)) for match in map(GRID_POINTS_LINE.match, text.splitlines()) if match]
    if len(counts) != 1:
        raise TableError(f"{source}: {len(counts)} GRID_POINTS lines, not 1")
    points = counts[0]

    voltages, frequencies = {}, {}
    for line in text.splitlines():
        if not line.strip().startswith(("grid_vctrl", "grid_ghz")):
            continue
        match = GRID_ASSIGNMENT.match(line)
        if not match:
            raise TableError(f"{source}: line {line.strip()!r} not understood")
        indices = tuple(int(index) for index in re.findall(r"\d+", match.group(2)))
        table, length = (voltages, 1) if match.group(1) == "vctrl" else (frequencies, 2)
        if len(indices) != length or indices in table:
            raise TableError(f"{source}: line {line.strip()!r} has the wrong indices or repeats one")
        table[indices] = number(match.group(3), source)

    if sorted(voltages) != [(k,) for k in range(points)]:
        raise TableError(f"{source}: control voltages at {sorted(voltages)}, not 0 to {points - 1}")
    if sorted(frequencies) != [(band, k) for band in range(BANDS) for k in range(points)]:
        raise TableError(f"{source}: {len(frequencies)} frequencies, not {BANDS} bands of {points} points")
    grid = {}
    for k in range(points):
        vctrl = round(voltages[(k,)], 6)
        if vctrl in grid:
            raise TableError(f"{source}: control voltage {vctrl} twice")
        grid[vctrl] = check_bands({band: frequencies[(band, k)] for band in range(BANDS)}, f"{source} at {vctrl} V")
    return grid


def rounding_ghz(f_ghz):
    """Half a unit in the last significant figure that the include keeps."""
    return 0.5 * 10 ** (math.floor(math.log10(abs(f_ghz))) - GRID_FIGURES + 1)


def grid_differences(committed, model):
    """Points where the committed grid and the model differ by more than the include's rounding,
    largest relative difference first, as (band, vctrl, committed, model)."""
    if sorted(committed) != sorted(model):
        raise TableError(f"control voltages {sorted(committed)} against the model's {sorted(model)}")
    differences = []
    for vctrl in sorted(model):
        for band, (kept, fresh) in enumerate(zip(committed[vctrl], model[vctrl])):
            if abs(kept - fresh) > rounding_ghz(fresh) + MODEL_PRINT_GHZ:
                differences.append((band, vctrl, kept, fresh))
    return sorted(differences, key=lambda point: -abs(point[2] / point[3] - 1))


def provisional_grid(freqs_ghz):
    return {
        vctrl: [f + PROVISIONAL_KVCO_GHZ_V * (vctrl - VCTRL_CENTRE) for f in freqs_ghz]
        for vctrl in PROVISIONAL_VCTRL
    }


def model_output(arguments):
    command = [sys.executable, "-m", "athring.model", *arguments]
    print("run", " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise TableError(f"{' '.join(command[1:])} exited with {done.returncode}: {done.stderr.strip()}")
    return done.stdout


def run_log(runs, corner):
    path = Path(runs).resolve() / corner / "post.log"
    if not path.is_file():
        raise TableError(f"{path}: no band_steps run")
    return parse_run_log(path.read_text(), str(path)), path


def write_table(path, made_by, freqs_ghz):
    lines = [f"# {made_by}", "band,f_ghz"]
    lines += [f"{band},{f:.6g}" for band, f in enumerate(freqs_ghz)]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def command_line(arguments):
    return "python3 scripts/logic_tables.py " + " ".join(arguments)


# Edge tables

def edge_tables():
    """Tables that drive the search to its ends, for every target of 34 to 54."""
    return {
        # every band above 1.35 GHz, so every trial is rejected and band 0 is counted last
        "edge_rejected": ("every trial rejected", [1.46 + 0.05 * band for band in range(BANDS)]),
        # every band below 0.85 GHz, so every trial is kept
        "edge_kept": ("every trial kept", [0.44 + 0.025 * band for band in range(BANDS)]),
        # bands 8 to 15 count above 255, and would wrap below the target without saturation
        "edge_saturated": (
            "counts above 255 from band 8 up",
            [0.81 + 0.08 * band for band in range(8)] + [3.30 + 0.10 * band for band in range(8)],
        ),
        # counts 4 apart, each read as N or N + 1, so that a bracket can end equally far on both sides
        "edge_tie": ("equal distances in the bracket", [(64.5 + 4 * band) / 80 for band in range(BANDS)]),
    }


def model_run(model_runs, corner):
    """The model's own choice of run, or the one for a corner in a given folder."""
    return ["--run", str(Path(model_runs) / corner)] if model_runs else []


def model_option(model_runs):
    return ["--model-runs", str(model_runs)] if model_runs else []


def make_corners(source, runs, model_runs):
    CASES.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        if source == "model":
            output = model_output(["--corner", corner, *model_run(model_runs, corner), "--logic-table"])
            freqs = parse_band_table(output, f"model at {corner}")
            made_by = (f"generated by {command_line(['corners', '--source', 'model', *model_option(model_runs)])}, from "
                       f"python3 -m athring.model --corner {corner} --logic-table")
        else:
            freqs, path = run_log(runs, corner)
            shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
            made_by = (f"generated by {command_line(['corners', '--source', 'runs'])}, from the band_steps "
                       f"run at 0.9 V on the extracted core ({shown})")
        write_table(CASES / f"{corner}.csv", made_by, freqs)


def make_edges():
    CASES.mkdir(parents=True, exist_ok=True)
    for name, (what, freqs) in edge_tables().items():
        write_table(CASES / f"{name}.csv", f"generated by {command_line(['edges'])}: {what}", freqs)


def grid_include(grid, made_by, run_name=None):
    points = sorted(grid)
    lines = [
        "// athring behavioural band grid",
        f"// {made_by}",
        *([f"// Model run: {run_name}"] if run_name else []),
        "",
        f"localparam int GRID_POINTS = {len(points)};",
        "",
        "real grid_vctrl [GRID_POINTS];",
        "real grid_ghz [16][GRID_POINTS];",
        "",
        "initial begin",
    ]
    lines += [f"  grid_vctrl[{k}] = {vctrl:.3f};" for k, vctrl in enumerate(points)]
    for band in range(BANDS):
        lines += [f"  grid_ghz[{band}][{k}] = {grid[vctrl][band]:.6g};" for k, vctrl in enumerate(points)]
    lines.append("end")
    return "\n".join(lines) + "\n"


def model_grid(model_runs):
    output = model_output(["--corner", GRID_CORNER, *model_run(model_runs, GRID_CORNER), "--grid"])
    return parse_grid(output, "model grid")


def make_grid(source, runs, model_runs, run_name):
    if source == "model":
        if not run_name:
            raise TableError("name the model run that the grid comes from (--run-name)")
        grid = model_grid(model_runs)
        made_by = (f"Generated by {command_line(['grid', '--source', 'model', *model_option(model_runs)])}, from "
                   f"python3 -m athring.model --corner {GRID_CORNER} --grid")
    else:
        freqs, _ = run_log(runs, GRID_CORNER)
        grid = provisional_grid(freqs)
        made_by = (f"Generated by {command_line(['grid', '--source', 'runs'])}: provisional, the band_steps run "
                   f"at {GRID_CORNER} and 0.9 V with {PROVISIONAL_KVCO_GHZ_V} GHz/V in every band")
    GRID_INCLUDE.write_text(grid_include(grid, made_by, run_name))
    print(f"wrote {GRID_INCLUDE.relative_to(ROOT)}")


def check_grid(model_runs):
    """Fail where the committed grid no longer matches the model run at the grid's corner."""
    committed = parse_grid_include(GRID_INCLUDE.read_text(), str(GRID_INCLUDE.relative_to(ROOT)))
    model = model_grid(model_runs)
    differences = grid_differences(committed, model)
    points = len(model) * BANDS
    if differences:
        band, vctrl, kept, fresh = differences[0]
        print(f"check-grid: {len(differences)} of {points} points differ from the model by more than the grid's "
              f"rounding; the worst is band {band} at {vctrl:g} V, {kept:g} GHz in the grid against "
              f"{fresh:g} GHz ({100 * (kept / fresh - 1):+.2f}%)")
        return False
    print(f"check-grid: all {points} points match the model within the grid's rounding")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("corners", "edges", "grid", "check-grid"),
                        help="check-grid compares the committed grid with the model run at its corner")
    parser.add_argument("--source", choices=("model", "runs"), default="model",
                        help="the Python model, or the band_steps runs in build/")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the band_steps runs, one folder per corner")
    parser.add_argument("--model-runs", help="folder of the model bench runs, one folder per corner "
                        "(default: the model's newest run under build/signoff)")
    parser.add_argument("--run-name", help="the model run that the grid comes from, named in its header")
    args = parser.parse_args(argv)
    try:
        if args.what == "corners":
            make_corners(args.source, args.runs, args.model_runs)
        elif args.what == "edges":
            make_edges()
        elif args.what == "grid":
            make_grid(args.source, args.runs, args.model_runs, args.run_name)
        elif not check_grid(args.model_runs):
            return 1
    except (TableError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
