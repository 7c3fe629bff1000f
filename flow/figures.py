"""Flow figures of the band search."""

import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
POWER_CORNER = "slow"
DESIGN = "athring_band_search"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing report {path}")
    return path.read_text()


def sections(text):
    """Split an ORFS report into its titled sections."""
    found = {}
    lines = text.splitlines()
    for index in range(len(lines) - 2):
        if lines[index].startswith("=====") and lines[index + 2].startswith("-----"):
            title = lines[index + 1].strip()
            body = []
            for line in lines[index + 3:]:
                if line.startswith("====="):
                    break
                body.append(line)
            found[title] = body
    return found


def corner_slack(text, corners=CORNERS):
    """Worst setup and hold slack at each corner, from the per-corner report."""
    titled = sections(text)
    slack = {}
    for corner in corners:
        for check in ("setup", "hold"):
            title = f"finish {corner} {check}"
            if title not in titled:
                raise FigureError(f"no section '{title}'")
            values = []
            table = False
            for line in titled[title]:
                fields = line.split()
                if not fields or set(line.strip()) == {"-"}:
                    continue
                if fields == ["Group", "Slack"]:
                    table = True
                    continue
                if not table or len(fields) < 2 or not re.fullmatch(NUMBER, fields[-1]):
                    raise FigureError(f"unread line in '{title}': {line.strip()}")
                values.append(float(fields[-1]))
            if not values:
                raise FigureError(f"no path groups in '{title}'")
            slack[(corner, check)] = min(values)
    return slack


def worst_slack(slack, check):
    corners = sorted({corner for corner, kind in slack if kind == check})
    if len(corners) < 2:
        raise FigureError(f"{check} slack at fewer than two corners")
    return min(slack[(corner, check)] for corner in corners)


def derate_pct(sdc):
    """Smallest derate, early and late, on cell and net delays of data and clocks."""
    factors = {}
    for line in sdc.splitlines():
        fields = line.split()
        if not fields or fields[0] != "set_timing_derate":
            continue
        flags = {field for field in fields[1:] if field.startswith("-")}
        values = [field for field in fields[1:] if not field.startswith("-")]
        if not values or not re.fullmatch(NUMBER, values[0]):
            raise FigureError(f"unread derate: {line.strip()}")

        # Skip derates on named objects or on one edge, since they do not cover the design
        if len(values) > 1 or flags & {"-rise", "-fall", "-cell_check"}:
            continue

        sides = flags & {"-early", "-late"}
        if len(sides) != 1:
            raise FigureError(f"derate without one of -early and -late: {line.strip()}")
        side = sides.pop()
        kinds = flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        paths = flags & {"-data", "-clock"} or {"-data", "-clock"}
        for kind in kinds:
            for path in paths:
                factors[(side, kind, path)] = float(values[0])

    needed = [(side, kind, path) for side in ("-early", "-late")
              for kind in ("-cell_delay", "-net_delay") for path in ("-data", "-clock")]
    missing = [" ".join(key) for key in needed if key not in factors]
    if missing:
        raise FigureError("no derate for " + ", ".join(missing))
    return round(min(abs(factors[key] - 1.0) * 100.0 for key in needed), 6)


def route_violations(drc_report, route_log):
    """Violations left by detailed routing, counted in its report and checked against its log."""
    counted = len(re.findall(r"^violation type:", drc_report, flags=re.MULTILINE))
    if drc_report.strip() and counted == 0:
        raise FigureError("the routing report holds no violation entries but is not empty")
    if "Complete detail routing" not in route_log:
        raise FigureError("detailed routing did not complete")
    logged = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not logged:
        raise FigureError("no violation count in the routing log")
    if int(logged[-1]) != counted:
        raise FigureError(f"routing log gives {logged[-1]} violations, report holds {counted}")
    return counted


def logic_power_mw(final_report, corner=POWER_CORNER):
    """Total power at one corner, from the final report's power tables."""
    titled = sections(final_report)
    body = titled.get("finish report_power")
    if body is None:
        raise FigureError("no section 'finish report_power'")
    inside = False
    for line in body:
        fields = line.split()
        if fields[:1] == ["Corner:"]:
            inside = fields[1:] == [corner]
        elif inside and fields[:1] == ["Total"]:
            if len(fields) < 5 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
                raise FigureError(f"unread power total: {line.strip()}")
            return float(fields[4]) * 1e3
    raise FigureError(f"no power total at corner {corner}")


def figures(work):
    """All flow figures from a finished run under the work area."""
    work = Path(work)
    reports = work / "reports" / "sky130hd" / DESIGN / "base"
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    return {
        "setup_slack_ns": worst_slack(slack, "setup"),
        "hold_slack_ns": worst_slack(slack, "hold"),
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"),
                                             read(logs / "5_2_route.log")),
        "derate_pct": derate_pct(read(results / "6_final.sdc")),
        "logic_power_mw": logic_power_mw(read(reports / "6_finish.rpt")),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
