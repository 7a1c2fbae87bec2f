"""Figures of the OpenROAD flow of dervish_logic, read from the flow's reports and the STA logs.

Every count and slack must parse, or nothing is printed and the exit status is 1.
"""

import argparse
import json
import math
import pathlib
import re
import sys


class ReportError(Exception):
    pass


DRC_DETAIL = re.compile(r"^\t(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")
ANTENNA_LINE = re.compile(
    r"^(Net: \S+"
    r"|  Pin: +\S+ \(\S+\)"
    r"|    Layer: \S+"
    r"|      (Partial|Cumulative) (side )?area ratio: +[0-9.]+"
    r"|      Required ratio: +[0-9.]+ \((Gate|Side|Cumulative|Cumulative side) area\) ?(\(VIOLATED\))?)$"
)
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
AREA_KEYS = {
    "cell_count": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "die_area_um2": "finish__design__die__area",
}


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def drc_count(path):
    """Violations in a detailed-route DRC report; an empty report is a clean route."""
    count = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type: ") and line[16:].strip():
            count += 1
        elif count and DRC_DETAIL.match(line):
            continue
        else:
            raise ReportError(f"{path}:{number}: not a DRC report line: {line!r}")
    return count


def antenna_count(path):
    """Nets with at least one violated ratio in a check_antennas report."""
    violating = set()
    net = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        if not ANTENNA_LINE.match(line):
            raise ReportError(f"{path}:{number}: not an antenna report line: {line!r}")
        if line.startswith("Net: "):
            net = line.split()[1]
        elif net is None:
            raise ReportError(f"{path}:{number}: line before the first net")
        elif line.endswith("(VIOLATED)"):
            violating.add(net)
    return len(violating)


def route_metrics(path):
    """The flow's own DRC and antenna counts after detailed routing."""
    try:
        metrics = json.loads(read_text(path))
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no route counts ({error})") from error
    if not all(isinstance(value, int) and value >= 0 for value in (drc, antenna)):
        raise ReportError(f"{path}: route counts are not counts: {drc!r}, {antenna!r}")
    return drc, antenna


def route_violations(drc_report, antenna_report, metrics_json):
    drc = drc_count(drc_report)
    antenna = antenna_count(antenna_report)
    logged_drc, logged_antenna = route_metrics(metrics_json)
    if (drc, antenna) != (logged_drc, logged_antenna):
        raise ReportError(
            f"reports give {drc} DRC and {antenna} antenna violations, "
            f"the flow's metrics {logged_drc} and {logged_antenna}"
        )
    return drc + antenna


def slacks(path):
    """Setup and hold slack in ns from report_worst_slack in one STA log.

    A warning or error anywhere in the log voids it, because an SDC name that
    matches nothing or an unconstrained endpoint would still give a slack.
    """
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if re.match(r"^(Warning|Error|\[WARNING|\[ERROR)", line):
            raise ReportError(f"{path}:{number}: {line}")
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise ReportError(f"{path}:{number}: second worst {kind} slack")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: no constrained path ({text})")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{path}: no worst {kind} slack")
    return found["max"], found["min"]


def area(metrics_json):
    try:
        metrics = json.loads(read_text(metrics_json))
        return {name: metrics[key] for name, key in AREA_KEYS.items()}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{metrics_json}: no area figures ({error})") from error


def figures(drc_report, antenna_report, route_json, final_json, sta_logs):
    """All figures in print order; sta_logs maps a corner name to its STA log."""
    lines = [("route_violations", route_violations(drc_report, antenna_report, route_json))]
    setup = {}
    hold = {}
    for corner, log in sta_logs.items():
        setup[corner], hold[corner] = slacks(log)
    lines.append(("setup_slack_ns", min(setup.values())))
    lines.append(("hold_slack_ns", min(hold.values())))
    for corner in sta_logs:
        lines.append((f"setup_slack_{corner}_ns", setup[corner]))
        lines.append((f"hold_slack_{corner}_ns", hold[corner]))
    lines.extend(area(final_json).items())
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="detailed route DRC report (5_route_drc.rpt)")
    parser.add_argument("--antenna", required=True, help="check_antennas report (drt_antennas.log)")
    parser.add_argument("--route-json", required=True, help="metrics of the route step (5_2_route.json)")
    parser.add_argument("--final-json", required=True, help="metrics of the final report (6_report.json)")
    parser.add_argument("--sta", required=True, action="append", metavar="CORNER=LOG")
    args = parser.parse_args(argv)

    sta_logs = {}
    for item in args.sta:
        corner, _, log = item.partition("=")
        if not corner or not log:
            parser.error(f"--sta wants CORNER=LOG, not {item!r}")
        sta_logs[corner] = log

    try:
        lines = figures(args.drc, args.antenna, args.route_json, args.final_json, sta_logs)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
