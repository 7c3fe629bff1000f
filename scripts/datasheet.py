#!/usr/bin/env python3
"""Datasheet tables and plots from a signoff run"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import model  # noqa: E402

RUNS = ROOT / "build" / "signoff"
TEMPLATE = ROOT / "doc" / "datasheet.in.md"
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
PLOTS = ROOT / "doc" / "plots"

CONFIGS = ("athring", "athring_ring_core", "athring_crossings")
CORNERS = ("tt_025C_1v80", "ss_100C_1v71", "ff_000C_1v89", "ss_000C_1v71")
MAIN_CORNERS = ("ss_100C_1v71", "tt_025C_1v80", "ff_000C_1v89")

# Where each bench's figure comes from
SOURCES = {
    "bands": "extracted core",
    "band_steps": "extracted core",
    "kvco": "extracted core",
    "startup": "extracted core",
    "duty": "extracted core",
    "power": "extracted core, and the logic's gate netlist",
    "top": "extracted core",
    "search": "extracted core, RTL in co-simulation",
    "input_load": "schematic",
    "bus": "extracted core layout",
    "bias_mirror": "schematic",
    "pd_current": "extracted core, RTL in co-simulation",
    "pd_wake": "schematic",
    "pd_wake_clock": "extracted core",
    "bias_settle": "schematic",
    "core_startup": "extracted core alone",
    "regulator": "extracted core, ring held at its DC point",
    "pushing": "extracted core",
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}

BENCHES = {
    "bands": ("benches/bands.sp", "16 bands at 0.5 and 1.3 V, and the prescaler in band 15"),
    "band_steps": ("benches/band_steps.sp", "16 bands at 0.9 V"),
    "kvco": ("benches/kvco.sp", "band 15 from 0.5 to 1.3 V by 0.2 V"),
    "startup": ("benches/startup.sp", "start-up by EN from equal outputs 1 mV apart, bands 0 and 15"),
    "duty": ("benches/clock_1g2.sp", "band search and VCTRL trim to 1.2 GHz, then CLK_OUT duty"),
    "power": ("benches/power.py", "the same run with each block's supply split, plus the band search after "
              "CAL_DONE from its gate netlist"),
    "top": ("benches/top.sp", "the whole IP with the band search in co-simulation"),
    "search": ("benches/search.sp", "the band search's first trial on transistors, with a 100 MHz reference"),
    "input_load": ("benches/input_load.sp", "input load of the buffer and of a dummy at 1.2 GHz"),
    "bus": ("scripts/bus_couplings.py", "p and n couplings of each stage in the extracted core"),
    "bias_mirror": ("benches/bias_mirror.sp", "the bias mirror's copy and headroom at its operating point"),
    "pd_current": ("benches/pd_current.sp", "supply current with PD high, REF_CLK running into the band search"),
    "pd_wake": ("benches/pd_wake.sp", "band and tuning current after PD falls, EN low"),
    "pd_wake_clock": ("benches/pd_wake_clock.sp", "CLK_OUT after PD falls with EN high"),
    "bias_settle": ("benches/bias_settle.sp", "band and tuning current after IBIAS turns on"),
    "model": ("benches/model.py", "block tables, the model, the calibration on 21 targets, the model fit"),
    "logic": ("benches/logic.py", "the band search in Icarus, its sequences and reset test"),
    "flow": ("flow/run.sh", "the band search through the OpenROAD flow"),
    "core_startup": ("benches/core_startup.sp", "start-up of the drawn core alone, bands 0 and 15"),
    "regulator": ("benches/regulator.py", "the tail regulator's loop gain, tuning lag, error and settling, "
                  "with the ring held at its DC point"),
    "pushing": ("benches/pushing.sp", "bands 0, 8 and 15 at 0.9 V, at the corner's supply and 50 mV "
                "toward 1.8 V"),
}


class DatasheetError(Exception):
    pass


# Read a run

def load_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def spec_rows(config):
    """Rows of a configuration and the limits file it includes, in order."""
    data = load_toml(ROOT / "signoff" / f"{config}.toml")
    rows = []
    if "include" in data:
        rows += load_toml(ROOT / data["include"]).get("spec", [])
    rows += data.get("spec", [])
    return rows


def read_values(config):
    path = RUNS / config / "spec" / "values.csv"
    try:
        with open(path, newline="") as stream:
            found = list(csv.DictReader(stream))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    for row in found:
        if set(row) != {"row", "where", "value", "unit", "netlist"}:
            raise DatasheetError(f"{path}: unexpected columns {sorted(row)}")
        row["value"] = float(row["value"])
    return found


def read_status(config):
    """Verdict of each row as signoff gave it, stretch rows from its notes."""
    path = RUNS / config / "report.json"
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        status = {item["name"]: item for item in spec["items"]}
        for note in spec.get("notes", []):
            match = re.match(r"stretch row (\w+), (met|missed)", note)
            if match:
                status[match.group(1)] = {"status": "pass" if match.group(2) == "met" else "fail", "text": note}
        return report["verdict"], status
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: {error}") from error


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        if row["min"] == row["max"]:
            return f"{row['min']:g}{unit}"
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def bench_of(row):
    return row["figure"].split(".")[0]


def source_of(row, config="athring"):
    bench = bench_of(row)
    if row["name"] == "model_fit":
        return "model against transistors"
    if config == "athring_ring_core":
        return SOURCES["core_startup"]
    return SOURCES.get(bench, "schematic")


def state_of(item, row):
    if item is None:
        return "not run"
    words = {"pass": "met", "fail": "missed", "pending": "open", "open": "open"}
    state = words.get(item["status"], item["status"])
    if item.get("pending"):
        state += ", listed in signoff/pending"
    return f"{state} (stretch, gates nothing)" if row.get("stretch") else state


def figure_text(value, unit):
    if value == 0:
        text = "0"
    else:
        text = f"{value:.4g}"
    return f"{text} {unit}".strip()


def worst(row, values):
    """The figure nearest its limit, and where it was taken."""
    if not values:
        return None
    if "max" in row and "min" not in row:
        return max(values, key=lambda entry: entry["value"])
    if "min" in row and "max" not in row:
        return min(values, key=lambda entry: entry["value"])
    middle = (row["min"] + row["max"]) / 2
    return max(values, key=lambda entry: abs(entry["value"] - middle))


# Tables

def results_table(config):
    verdict, status = read_status(config)
    values = read_values(config)
    lines = ["| Row | Limit | Figure | Where | Source | State |", "|---|---|---|---|---|---|"]
    for row in spec_rows(config):
        found = [entry for entry in values if entry["row"] == row["name"]]
        entry = worst(row, found)
        if entry is None:
            figure, where = "none", ""
        else:
            figure, where = figure_text(entry["value"], entry["unit"]), entry["where"]
            if len(found) > 1 and "min" in row and "max" in row and row["min"] != row["max"]:
                low = min(item["value"] for item in found)
                high = max(item["value"] for item in found)
                figure = f"{low:.4g} to {high:.4g} {entry['unit']}".strip()
        lines.append(f"| {row['name']} | {limit_text(row)} | {figure} | {where} | {source_of(row, config)} | "
                     f"{state_of(status.get(row['name']), row)} |")
    return verdict, "\n".join(lines)


def bound_labels(row, found):
    """Where each figure was taken, naming the two bounds of a 3-sigma row."""
    places = [entry["where"] for entry in found]
    if row.get("statistic") != "3sigma":
        return places
    if len(found) != 2 or places[0] != places[1]:
        raise DatasheetError(f"{row['name']}: a 3-sigma row needs its two bounds at one place, got {places}")
    low = min(range(2), key=lambda k: found[k]["value"])
    return [f"{place}, mean {'-' if k == low else '+'} 3 sigma" for k, place in enumerate(places)]


def corner_table(config):
    _, status = read_status(config)
    values = read_values(config)
    lines = ["| Row | Limit | Where | Figure | Source | State |", "|---|---|---|---|---|---|"]
    for row in spec_rows(config):
        found = [entry for entry in values if entry["row"] == row["name"]]
        state = state_of(status.get(row["name"]), row)
        if not found:
            lines.append(f"| {row['name']} | {limit_text(row)} | | none | {source_of(row, config)} | {state} |")
            continue
        for entry, where in zip(found, bound_labels(row, found)):
            lines.append(f"| {row['name']} | {limit_text(row)} | {where} | "
                         f"{figure_text(entry['value'], entry['unit'])} | {source_of(row, config)} | {state} |")
    return "\n".join(lines)


def run_seconds(folder):
    """Wall time of one run, from its deck to its last output."""
    starts = [folder / name for name in ("run.sp", "command.log.cmd", "cells.spice") if (folder / name).exists()]
    ends = [folder / name for name in ("post.log", "command.log", "run.log") if (folder / name).exists()]
    if not starts or not ends:
        return None
    return max(path.stat().st_mtime for path in ends) - min(path.stat().st_mtime for path in starts)


def bench_table():
    rows = {}
    for config in CONFIGS:
        for row in spec_rows(config):
            bench = "core_startup" if config == "athring_ring_core" else bench_of(row)
            rows.setdefault(bench, []).append(row["name"])
    lines = ["| Bench | Deck | What it measures | Rows | Time at tt |", "|---|---|---|---|---|"]
    for bench, (deck, what) in BENCHES.items():
        config, folder = ("athring_ring_core", "startup") if bench == "core_startup" else ("athring", bench)
        folders = sorted((RUNS / config / "spec" / folder).glob("tt_025C_1v80*"))
        folders = [folder for folder in folders if "sample" not in folder.name]
        times = [run_seconds(folder) for folder in folders]
        times = [time for time in times if time is not None]
        time = f"{sum(times):.0f} s" if times else "not run"
        lines.append(f"| {bench} | `{deck}` | {what} | {', '.join(rows.get(bench, [])) or 'none'} | {time} |")
    return "\n".join(lines)


# Plots

def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "figure.dpi": 100})
    return pyplot


def model_folder(corner):
    folder = RUNS / "athring" / "spec" / "model" / corner
    if not (folder / "fcore.csv").is_file():
        raise DatasheetError(f"{folder}: no model tables")
    return folder


def read_wrdata(path, columns):
    import numpy
    data = numpy.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise DatasheetError(f"{path}: expected {columns} signals")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def plot_bands(pyplot):
    import numpy
    figure, axes = pyplot.subplots(1, 3, figsize=(9, 3), sharey=True)
    controls = numpy.linspace(model.VCTRL_LOW, model.VCTRL_HIGH, 41)
    for axis, corner in zip(axes, MAIN_CORNERS):
        tables = model.read_model(model_folder(corner))
        for band in range(16):
            axis.plot(controls, [tables.frequency(band, control) for control in controls], linewidth=0.8)
        axis.axhspan(0.85, 1.35, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("VCTRL (V)")
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    figure.tight_layout()
    return figure


def kvco_steps(corner):
    path = RUNS / "athring" / "spec" / "kvco" / corner / "post.log"
    steps = re.findall(r"^([\d.]+) to ([\d.]+) V: ([\d.eE+-]+) GHz/V", path.read_text(), re.M)
    if len(steps) != 4:
        raise DatasheetError(f"{path}: expected 4 steps, found {len(steps)}")
    return [((float(low) + float(high)) / 2, float(slope)) for low, high, slope in steps]


def plot_kvco(pyplot):
    figure, axis = pyplot.subplots(figsize=(4.5, 3))
    for corner in CORNERS:
        steps = kvco_steps(corner)
        axis.plot([step[0] for step in steps], [step[1] for step in steps], marker="o", label=corner)
    axis.set_xlabel("VCTRL, middle of the 0.2 V step (V)")
    axis.set_ylabel("Kvco in band 15 (GHz/V)")
    axis.set_ylim(bottom=0)
    axis.legend()
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    return figure


def plot_startup(pyplot):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3), sharey=True)
    for axis, band in zip(axes, (0, 15)):
        for corner in CORNERS:
            path = RUNS / "athring" / "spec" / "startup" / f"{corner}_band_{band}" / "startup.txt"
            time, (enable, positive, negative, clock) = read_wrdata(path, 4)
            shown = time < 20e-9
            axis.plot(time[shown] * 1e9, (positive - negative)[shown], linewidth=0.6, label=corner)
        axis.set_title(f"band {band}, VCTRL {0.5 if band == 0 else 1.3} V")
        axis.set_xlabel("time (ns)")
        axis.set_xlim(5, 20)
        axis.grid(linewidth=0.3)
    axes[0].set_ylabel("p3 - n3 (V)")
    axes[1].legend()
    figure.tight_layout()
    return figure


def duty_values():
    found = {}
    for folder in sorted((RUNS / "athring" / "spec" / "duty").iterdir()):
        match = re.search(r"^duty_pct = ([\d.eE+-]+)$", (folder / "post.log").read_text(), re.M)
        if not match:
            raise DatasheetError(f"{folder}: no duty_pct")
        found[folder.name] = float(match.group(1))
    return found


def plot_duty(pyplot):
    values = duty_values()
    figure, axis = pyplot.subplots(figsize=(4.5, 3))
    for position, corner in enumerate(CORNERS):
        axis.plot([position], [values[corner]], "o", color="C0")
    samples = [value for name, value in values.items() if "_sample_" in name]
    axis.plot([0.2] * len(samples), samples, "x", color="C1", label=f"{len(samples)} mismatch samples")
    axis.axhline(45, color="0.5", linewidth=0.8)
    axis.axhline(55, color="0.5", linewidth=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS, rotation=15)
    axis.set_ylabel("CLK_OUT duty at 1.2 GHz (%)")
    axis.set_ylim(44, 56)
    axis.legend()
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    return figure


def plot_calibration(pyplot):
    figure, axis = pyplot.subplots(figsize=(4.5, 3))
    for offset, corner in zip((-0.003, -0.001, 0.001, 0.003), CORNERS):
        path = model_folder(corner) / "calibration.csv"
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
        if not rows:
            raise DatasheetError(f"{path}: empty")
        axis.plot([float(row["target_ghz"]) + offset for row in rows], [float(row["vctrl_v"]) for row in rows],
                  ".", markersize=4, label=corner)
    axis.axhspan(0.7, 1.1, color="0.92", zorder=0)
    axis.set_xlabel("target (GHz)")
    axis.set_ylabel("final VCTRL (V)")
    axis.legend(fontsize=6)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    return figure


def noise_terms(corner):
    path = RUNS / "athring" / "spec" / "model" / corner / "command.log"
    text = path.read_text()
    terms = {}
    for name in ("pn_ring_dbc_hz", "pn_tail_dbc_hz", "pn_1mhz_dbc_hz"):
        match = re.search(rf"^{name} = ([-\d.eE+]+)$", text, re.M)
        if not match:
            raise DatasheetError(f"{path}: no {name}")
        terms[name] = float(match.group(1))
    return terms


def plot_noise(pyplot):
    import numpy
    figure, axis = pyplot.subplots(figsize=(4.5, 3))
    positions = numpy.arange(len(CORNERS))
    labels = {"pn_ring_dbc_hz": "ring", "pn_tail_dbc_hz": "tail current", "pn_1mhz_dbc_hz": "total"}
    for shift, (name, label) in zip((-0.25, 0, 0.25), labels.items()):
        axis.bar(positions + shift, [-noise_terms(corner)[name] for corner in CORNERS], width=0.25, label=label)
    axis.axhline(88, color="0.4", linewidth=0.8)
    axis.set_xticks(positions, CORNERS, rotation=15)
    axis.set_ylabel("-L(1 MHz), estimate (dB below carrier per Hz)")
    axis.set_ylim(60, 120)
    axis.legend(fontsize=6)
    figure.tight_layout()
    return figure


PLOT_FUNCTIONS = {
    "bands_vctrl": plot_bands,
    "kvco": plot_kvco,
    "startup": plot_startup,
    "duty": plot_duty,
    "calibration": plot_calibration,
    "phase_noise": plot_noise,
}


def make_plots():
    pyplot = plot_setup()
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name, function in PLOT_FUNCTIONS.items():
        print(f"plot {name}")
        figure = function(pyplot)
        figure.savefig(PLOTS / f"{name}.png", dpi=80)
        pyplot.close(figure)


# Power split

BLOCK_NAMES = {
    "core": "ring core (three stages, their tails and the tail regulator)",
    "bias": "bias mirror",
    "dac": "band DAC, with its dump",
    "v2i": "V2I",
    "buf": "CML-to-CMOS buffer",
    "dummy1": "dummy input stage on stage 1",
    "dummy2": "dummy input stage on stage 2",
    "div": "TSPC divide-by-16",
    "gate": "kit gate of EN and PD",
}
POWER_FIGURE = re.compile(r"^(block_(\w+)_mw|transistor_mw|logic_mw|total_mw|logic_pd_ua) = (\S+)$")


def power_figures(text):
    """Block powers and the totals that the power bench printed."""
    blocks, totals = {}, {}
    for line in text.splitlines():
        match = POWER_FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError:
            raise DatasheetError(f"power bench: {line.strip()!r} has no number") from None
        if match.group(2):
            blocks[match.group(2)] = value
        else:
            totals[match.group(1)] = value
    missing = {"transistor_mw", "logic_mw", "total_mw", "logic_pd_ua"} - set(totals)
    if missing or not blocks:
        raise DatasheetError(f"power bench: no {', '.join(sorted(missing)) or 'block powers'}")
    return blocks, totals


def power_table():
    path = RUNS / "athring" / "spec" / "power" / "tt_025C_1v80" / "command.log"
    try:
        blocks, totals = power_figures(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    lines = ["| Block | Power at 1.2 GHz, tt_025C_1v80 |", "|---|---|"]
    for name, value in sorted(blocks.items(), key=lambda item: -item[1]):
        lines.append(f"| {BLOCK_NAMES.get(name, name)} | {value:.3f} mW |")
    lines.append(f"| transistors in all, with the bench current | {totals['transistor_mw']:.3f} mW |")
    lines.append(f"| band search after CAL_DONE (gate netlist, OpenSTA at the tt Liberty) | "
                 f"{totals['logic_mw']:.3f} mW |")
    lines.append(f"| **whole IP** | **{totals['total_mw']:.3f} mW** |")
    return "\n".join(lines), totals["logic_pd_ua"]


# Documents

def replace_block(text, name, body):
    begin, end = f"<!-- {name} begin -->", f"<!-- {name} end -->"
    pattern = re.compile(re.escape(begin) + ".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise DatasheetError(f"no block {name} in the document")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="name of the run, as the documents cite it")
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)

    print(f"read the runs under {RUNS}")
    verdicts, results = {}, {}
    for config in CONFIGS:
        verdicts[config], results[config] = results_table(config)

    # Write the datasheet
    text = TEMPLATE.read_text()
    text = text.replace("{run}", args.run)
    for config in CONFIGS:
        text = text.replace(f"{{rows {config}}}", corner_table(config))
        text = text.replace(f"{{verdict {config}}}", verdicts[config])
    text = text.replace("{benches}", bench_table())
    power, logic_pd_ua = power_table()
    text = text.replace("{power}", power).replace("{logic_pd_ua}", f"{logic_pd_ua:.2f}")
    if re.search(r"\{(rows|verdict|run|benches|power|logic_pd_ua)[^}]*\}", text):
        raise DatasheetError(f"{TEMPLATE}: a placeholder was left unfilled")
    header = "<!-- Generated by `make datasheet` (scripts/datasheet.py) from doc/datasheet.in.md. Edit those. -->\n"
    DATASHEET.write_text(header + text)
    print(f"wrote {DATASHEET.relative_to(ROOT)}")

    # Update the README tables
    readme = README.read_text()
    summary = "\n\n".join(f"`signoff/{config}.toml` ended SIGNOFF {verdicts[config]}.\n\n{results[config]}"
                          for config in CONFIGS)
    readme = replace_block(readme, "results", f"Figures from {args.run}.\n\n{summary}")
    readme = replace_block(readme, "benches", bench_table())
    readme = replace_block(readme, "power", power)
    README.write_text(readme)
    print(f"wrote the results and bench tables of {README.relative_to(ROOT)}")

    if not args.no_plots:
        make_plots()


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, model.ModelError) as error:
        sys.exit(f"datasheet: {error}")
