#!/usr/bin/env python3
"""Band search bench in Icarus"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from athring import search  # noqa: E402

CASES = ROOT / "tests" / "cases" / "logic"
LOGIC = ROOT / "tests" / "logic"
RTL = ROOT / "rtl"

BENCH_SOURCES = [LOGIC / "tb_band_search.sv", LOGIC / "vco_model.sv", LOGIC / "search_probe.sv",
                 RTL / "athring_band_search.sv"]
BEHAVIOURAL_SOURCES = [LOGIC / "tb_behavioural.sv", LOGIC / "search_probe.sv", RTL / "athring_behavioural.sv",
                       RTL / "athring_band_search.sv"]

CORNERS = ("tt_025C_1v80", "ss_100C_1v71", "ff_000C_1v89", "ss_000C_1v71")
EDGES = ("edge_rejected", "edge_kept", "edge_saturated", "edge_tie")
SEQUENCE_TABLE = "tt_025C_1v80"
TARGETS = range(34, 55)

# The second start phase is half a DIV_OUT period in band 1000 and a further
# 0.3 of a reference period, so that the two phases meet the gate differently.
REF_PERIOD_NS = search.REF_PERIOD_NS
PHASE_FRACTION = 0.3

# A tie needs both bracket counts read low, or both high, which only some
# phases give. The tie table is run at eight phases across a reference period.
TIE_TABLE = "edge_tie"
TIE_PHASES = 8

# Reference edges from each event to the start of the initial wait. PD falling
# releases reset as RST_N does. EN and BAND_OVR cross two flip-flops and are
# decoded on the third edge, and TARGET needs one more edge for its agreement
# check. An event "skew" changes TARGET across a sampling edge and has no bound.
EVENT_EDGES = {"reset": search.START_CYCLES, "pd": search.START_CYCLES, "en": 3, "ovr": 3, "target": 4,
               "skew": None}

RESULT_FIELDS = ("case", "targets", "event", "wait", "done", "fail", "busy", "band", "taken", "trials", "counts")
RESULT = re.compile(r"^result((?: \w+=\S+)+)\s*$")
SUMMARY = re.compile(r"^summary checks=(\d+) failed=(\d+) unknowns=(\d+)\s*$")
GRID = re.compile(r"^grid band=(\d+) f_ghz=(\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")


class LogicError(Exception):
    pass


@dataclass
class Result:
    case: str
    targets: list
    event: str
    wait: int
    done: int
    fail: int
    busy: int
    band: int
    taken: int
    trials: list
    counts: list


@dataclass
class Run:
    results: list = field(default_factory=list)
    checks: int = 0
    failed: int = 0
    unknowns: int = 0
    messages: list = field(default_factory=list)
    grid: dict = field(default_factory=dict)


def integers(text, what):
    if text == "-":
        return []
    try:
        return [int(item) for item in text.split(",")]
    except ValueError:
        raise LogicError(f"{what} {text!r} is not a list of integers") from None


def parse_result(line):
    match = RESULT.match(line)
    if not match:
        raise LogicError(f"result line not understood: {line!r}")
    values = dict(item.split("=", 1) for item in match.group(1).split())
    if sorted(values) != sorted(RESULT_FIELDS):
        raise LogicError(f"result line has fields {sorted(values)}, not {sorted(RESULT_FIELDS)}: {line!r}")
    if values["event"] not in EVENT_EDGES:
        raise LogicError(f"result line has an unknown event {values['event']!r}")
    numbers = {}
    for name in ("wait", "done", "fail", "busy", "band", "taken"):
        if re.fullmatch(r"\d+", values[name]):
            numbers[name] = int(values[name])
        elif re.fullmatch(r"[xXzZ]+", values[name]) and name != "wait":
            numbers[name] = None
        else:
            raise LogicError(f"result line has {name}={values[name]}, not an integer: {line!r}")
    targets = integers(values["targets"], "targets")
    if not targets:
        raise LogicError(f"result line has no target: {line!r}")
    return Result(case=values["case"], targets=targets, event=values["event"], trials=integers(values["trials"], "trials"),
                  counts=integers(values["counts"], "counts"), **numbers)


def parse_run(text):
    """Results, checks and unknowns of one testbench run, which must end in its summary."""
    run = Run()
    summaries = 0
    fail_lines = 0
    for line in text.splitlines():
        if line.startswith("result"):
            run.results.append(parse_result(line))
        elif line.startswith("summary"):
            match = SUMMARY.match(line)
            if not match:
                raise LogicError(f"summary line not understood: {line!r}")
            run.checks, run.failed, run.unknowns = (int(value) for value in match.groups())
            summaries += 1
        elif line.startswith("grid"):
            match = GRID.match(line)
            if not match:
                raise LogicError(f"grid line not understood: {line!r}")
            run.grid[int(match.group(1))] = float(match.group(2))
        elif line.startswith(("FAIL", "UNKNOWN", "note")):
            fail_lines += line.startswith("FAIL")
            run.messages.append(line)
    if summaries != 1:
        raise LogicError(f"{summaries} summary lines, not 1: the run did not finish")
    if fail_lines != run.failed:
        raise LogicError(f"{fail_lines} FAIL lines against {run.failed} failed checks in the summary")
    return run


def read_table(path):
    """Sixteen band frequencies in GHz from a file of rows band,f_ghz."""
    table = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#") or line.lower().startswith("band"):
            continue
        cells = line.split(",")
        try:
            band, f_ghz = int(cells[0]), float(cells[1])
        except (ValueError, IndexError):
            raise LogicError(f"{path}: row {line!r} is not band,f_ghz") from None
        if len(cells) != 2 or band in table or not f_ghz > 0:
            raise LogicError(f"{path}: row {line!r} is repeated or not a band and a frequency")
        table[band] = f_ghz
    if sorted(table) != list(range(search.BANDS)):
        raise LogicError(f"{path}: bands {sorted(table)}, not 0 to {search.BANDS - 1}")
    return [table[band] for band in range(search.BANDS)]


def start_phases(freqs_ghz, table=""):
    if table == TIE_TABLE:
        return tuple(REF_PERIOD_NS * k / TIE_PHASES for k in range(TIE_PHASES))
    half_period_ns = search.DIVIDE / freqs_ghz[search.BAND_START] / 2
    return (0.0, round(half_period_ns + PHASE_FRACTION * REF_PERIOD_NS, 3))


def replay(result, target):
    """The search that the RTL's own counts must give, or None if it ran other trials."""
    def count_of(band, k):
        if k >= len(result.counts) or k >= len(result.trials) or result.trials[k] != band:
            raise IndexError
        return result.counts[k]
    try:
        return search.run(count_of, target)
    except IndexError:
        return None


def tie(result, target):
    """True where the final bracket was equally far from the target on both sides."""
    upper = result.band + 1
    if upper not in result.trials or result.band not in result.trials:
        return False
    count = dict(zip(result.trials, result.counts))
    goal = 2 * target
    return abs(count[result.band] - goal) == abs(count[upper] - goal)


def judge(result, freqs_ghz, constants):
    """What is wrong with one finished search, as a list of sentences."""
    def shown(value):
        return "x" if value is None else value

    if not (result.done == 1 and result.fail == 0 and result.busy == 0) or None in (result.band, result.taken):
        return [f"ended with CAL_DONE {shown(result.done)}, CAL_FAIL {shown(result.fail)}, "
                f"CAL_BUSY {shown(result.busy)}, band {shown(result.band)}, target {shown(result.taken)}"]
    problems = []
    if result.taken not in result.targets:
        problems.append(f"took target {result.taken}, not one of {result.targets}")

    allowed = set()
    for target in result.targets:
        allowed |= set(search.allowed_bands(freqs_ghz, target, constants))
    if result.band not in allowed:
        problems.append(f"band {result.band} not among the allowed {sorted(allowed)}")

    if len(result.trials) != len(result.counts):
        problems.append(f"{len(result.trials)} trials against {len(result.counts)} counts")
    for band, count in zip(result.trials, result.counts):
        if count not in search.count_reads(freqs_ghz[band]):
            problems.append(f"band {band} counted {count}, not one of {search.count_reads(freqs_ghz[band])}")

    expected = replay(result, result.taken)
    if expected is None or expected.trials != result.trials:
        problems.append(f"trials {result.trials} are not the search's for counts {result.counts}")
    elif expected.band != result.band:
        problems.append(f"band {result.band} where the counts {result.counts} give {expected.band}")

    edges = EVENT_EDGES[result.event]
    if edges is not None:
        bounds = [found.cycles for found in search.outcomes(freqs_ghz, result.taken, constants)
                  if found.trials == result.trials]
        if bounds:
            limit = max(bounds) - search.START_CYCLES + edges
            if result.wait > limit:
                problems.append(f"CAL_DONE {result.wait} reference cycles after the {result.event} event, "
                                f"against {limit} from the search model")
    return problems


def simulate(command, folder, name):
    """Run one tool, keep its output in the folder, and give its output."""
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise LogicError(f"{name}: {command[0]} exited with {done.returncode}: " + " | ".join(tail))
    return done.stdout


def cell_models():
    """Icarus options for the kit's functional cell models, which the clock gates need."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LogicError("PDK_ROOT is not set, so the kit's cell models can't be found")
    folder = Path(kit) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise LogicError(f"no kit cell model {path}")
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-l", str(models[0]), "-l", str(models[1])]


def compile_bench(folder, name, sources):
    output = Path(folder) / f"{name}.vvp"
    simulate(["iverilog", "-g2012", *cell_models(), "-I", str(RTL), "-o", str(output), *map(str, sources)], folder,
             f"{name}.compile")
    return output


def write_frequencies(folder, name, freqs_ghz):
    path = Path(folder) / f"{name}.freq"
    path.write_text("".join(f"{f!r}\n" for f in freqs_ghz))
    return path


class Bench:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.constants = search.read_constants()
        self.failures = 0
        self.reset_unknowns = 0

    def fail(self, where, problem):
        self.failures += 1
        print(f"  FAIL {where}: {problem}")

    def absorb(self, run, where, unknowns_are_failures=True):
        for message in run.messages:
            print(f"  {where}: {message}")
        self.failures += run.failed
        if unknowns_are_failures and run.unknowns:
            self.fail(where, f"{run.unknowns} unknown outputs")

    def judge_all(self, results, freqs_ghz, where):
        for result in results:
            for problem in judge(result, freqs_ghz, self.constants):
                self.fail(f"{where} {result.case} target {'/'.join(map(str, result.targets))}", problem)

    def sweep(self, vvp, table):
        """Every target from reset at both start phases, judged against the search model."""
        freqs = read_table(CASES / f"{table}.csv")
        phases = start_phases(freqs, table)
        plan = [(target, phase) for phase in phases for target in TARGETS]
        plan_path = self.folder / f"{table}.plan"
        plan_path.write_text("".join(f"{target} {phase}\n" for target, phase in plan))
        text = simulate(["vvp", "-n", str(vvp), "+mode=sweep", f"+table={write_frequencies(self.folder, table, freqs)}",
                         f"+plan={plan_path}"], self.folder, table)
        run = parse_run(text)
        if [result.targets for result in run.results] != [[target] for target, _ in plan]:
            raise LogicError(f"{table}: {len(run.results)} results do not follow the plan of {len(plan)}")
        before = self.failures
        self.absorb(run, table)
        self.judge_all(run.results, freqs, table)
        self.exercised(table, run.results)
        cycles = [result.wait for result in run.results]
        print(f"{table}: {len(run.results)} searches at phases {', '.join(f'{phase:g}' for phase in phases)} ns, "
              f"{min(cycles)} to {max(cycles)} cycles, {self.failures - before} failed", flush=True)

    def exercised(self, table, results):
        """Each edge table must reach the end of the search that it was made for."""
        if table == "edge_rejected":
            missed = [r for r in results if r.trials != [8, 4, 2, 1, 0]]
            if missed:
                self.fail(table, f"{len(missed)} searches did not reject every trial and count band 0")
        elif table == "edge_kept":
            missed = [r for r in results if r.trials != [8, 12, 14, 15] or r.band != 15]
            if missed:
                self.fail(table, f"{len(missed)} searches did not keep every trial")
        elif table == "edge_saturated":
            if not any(search.COUNT_MAX in r.counts for r in results):
                self.fail(table, "no count saturated at 255")
        elif table == TIE_TABLE:
            ties = sum(tie(r, r.taken) for r in results)
            print(f"{table}: {ties} searches ended on a tie")
            if ties == 0:
                self.fail(table, "no search ended on a tie")

    def sequences(self, vvp):
        freqs = read_table(CASES / f"{SEQUENCE_TABLE}.csv")
        text = simulate(["vvp", "-n", str(vvp), "+mode=sequences",
                         f"+table={write_frequencies(self.folder, 'sequences', freqs)}"], self.folder, "sequences")
        run = parse_run(text)
        before = self.failures
        self.absorb(run, "sequences")
        self.judge_all(run.results, freqs, "sequences")
        print(f"sequences: {run.checks} checks and {len(run.results)} searches, {self.failures - before} failed",
              flush=True)

    def reset(self, vvp):
        freqs = read_table(CASES / f"{SEQUENCE_TABLE}.csv")
        text = simulate(["vvp", "-n", str(vvp), "+mode=reset",
                         f"+table={write_frequencies(self.folder, 'reset', freqs)}"], self.folder, "reset")
        run = parse_run(text)
        before = self.failures
        self.absorb(run, "reset", unknowns_are_failures=False)
        self.reset_unknowns += run.unknowns
        self.judge_all(run.results, freqs, "reset")
        print(f"reset: {run.checks} checks, {run.unknowns} unknown outputs, {self.failures - before} failed",
              flush=True)

    def behavioural(self, vvp):
        text = simulate(["vvp", "-n", str(vvp)], self.folder, "behavioural")
        run = parse_run(text)
        if sorted(run.grid) != list(range(search.BANDS)):
            raise LogicError(f"behavioural: grid for bands {sorted(run.grid)}")
        if len(run.results) != 1:
            raise LogicError(f"behavioural: {len(run.results)} results, not 1")
        freqs = [run.grid[band] for band in range(search.BANDS)]
        before = self.failures
        self.absorb(run, "behavioural")
        self.judge_all(run.results, freqs, "behavioural")
        result = run.results[0]
        print(f"behavioural: target {result.taken}, band {result.band} in {result.wait} cycles, "
              f"{self.failures - before} failed", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        bench = Bench(folder)
        vvp = compile_bench(folder, "band_search", BENCH_SOURCES)
        behavioural_vvp = compile_bench(folder, "behavioural", BEHAVIOURAL_SOURCES)
        for table in CORNERS + EDGES:
            bench.sweep(vvp, table)
        bench.sequences(vvp)
        bench.reset(vvp)
        bench.behavioural(behavioural_vvp)
    except (LogicError, search.SearchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench.failures}")
    print(f"reset_unknowns = {bench.reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
