"""ngspice decks and runs of the command benches"""

import os
import re
import resource
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ROUTE_SOURCE = ROOT / "spice" / "athring_vco.spice"

ERROR = re.compile(r"\berror\b|\bfailed\b|singular matrix|timestep too small|aborted|without convergence"
                   r"|no ac value|not available|no such", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")
# ngspice notes a failed gmin or source step and goes on to the next method
RECOVERED = re.compile(r"^\s*(note|warning):.*stepping failed", re.IGNORECASE)
ROUTE = re.compile(r"^(cw_\S+)\s+(\S+)\s+vss\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PLACEHOLDER = re.compile(r"@[A-Z_]+@|\$SIGNOFF_\w+")


class SpiceError(Exception):
    """A deck that can't be written, or a simulation that failed."""


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SpiceError(f"{name} is not set")
    return value


def route_loads(nodes, path=ROUTE_SOURCE):
    """The VCO's estimated route capacitors on `nodes`, to ground."""
    found = [(name, node, value) for name, node, value in ROUTE.findall(Path(path).read_text())
             if node in nodes]
    if {node for _, node, _ in found} != set(nodes):
        raise SpiceError(f"{path}: no route load on {sorted(set(nodes) - {n for _, n, _ in found})}")
    return "\n".join(f"{name} {node} 0 {value}" for name, node, value in found)


def write_deck(folder, template, header, netlist, values):
    """The template with signoff's header and netlist, the project's root and its values filled in."""
    text = (BENCHES / template).read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))
    text = text.replace("$ROOT", str(ROOT))
    for key, value in values.items():
        text = text.replace(f"@{key}@", value)
    left = PLACEHOLDER.findall(text)
    if left:
        raise SpiceError(f"{template}: {', '.join(sorted(set(left)))} left unfilled")
    deck = Path(folder) / template
    deck.write_text(text)
    return deck


def check_log(path):
    """Fail on any error that ngspice printed, and on the KLU solver, which breaks .noise."""
    text = Path(path).read_text(errors="replace")
    if re.search(r"using klu", text, re.IGNORECASE):
        raise SpiceError(f"{path}: ngspice used KLU, under which .noise is wrong")
    errors = [line.strip() for line in text.splitlines()
              if ERROR.search(line) and not VALUE.match(line) and not RECOVERED.search(line)]
    if errors:
        raise SpiceError(f"{path}: {errors[0]} ({len(errors)} error lines)")


def run(deck):
    """Run a deck in its folder, and return its core-seconds."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                    stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except OSError as error:
        raise SpiceError(f"can't run ngspice: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"{deck.name}: {seconds:.1f} core-seconds, {time.monotonic() - start:.1f} s of wall time")
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {deck.name}; see {log}")
    check_log(log)
    return seconds
