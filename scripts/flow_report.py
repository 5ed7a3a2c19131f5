import argparse
import json
import math
import re
import sys


class ReportError(Exception):
    pass


# READING

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{what}: {text!r} is not a number") from error
    if not math.isfinite(value):
        raise ReportError(f"{what} is {text}, so nothing was timed")
    return value


# SLACK
# report_worst_slack prints one line for each of -max and -min, in ns.

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


def parse_slack(text):
    """Setup and hold slack in ns from one corner's report_worst_slack output."""
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise ReportError(f"two lines of worst slack {kind}")
        found[kind] = number(value, f"worst slack {kind}")
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no line of worst slack {kind}")
    return found["max"], found["min"]


def worst(by_corner):
    """The corner with the least slack and that slack."""
    if not by_corner:
        raise ReportError("no corner was timed")
    corner = min(by_corner, key=lambda name: (by_corner[name], name))
    return corner, by_corner[corner]


# POWER
# The final report gives a report_power table after each 'Corner: NAME' line, in W.

CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")


def parse_power(text):
    """Total power in W for each corner of the final report."""
    power = {}
    corner = None
    for line in text.splitlines():
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            continue
        match = TOTAL_LINE.match(line)
        if match and corner is not None:
            if corner in power:
                raise ReportError(f"two power totals for corner {corner}")
            power[corner] = number(match.group(4), f"total power at {corner}")
            corner = None
    if not power:
        raise ReportError("no power table in the final report")
    return power


# ROUTING

def parse_route_violations(text):
    """Violations left by the detailed router, from its stage metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError("the route metrics are not JSON") from error
    key = "detailedroute__route__drc_errors"
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"no {key} in the route metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{key} is {value!r}, not a count")
    return value


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=PATH",
                        help="report_worst_slack output of one corner")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    parser.add_argument("--final", required=True, help="final report with report_power")
    args = parser.parse_args(argv)

    setup = {}
    hold = {}
    try:
        for item in args.corner:
            name, _, path = item.partition("=")
            if not name or not path:
                raise ReportError(f"--corner {item!r} is not NAME=PATH")
            setup[name], hold[name] = parse_slack(read_text(path))
        violations = parse_route_violations(read_text(args.route))
        power = parse_power(read_text(args.final))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name in setup:
        print(f"{name} corner: setup {setup[name]:.4f} ns, hold {hold[name]:.4f} ns",
              file=sys.stderr)
    power_corner, power_watts = max(power.items(), key=lambda item: item[1])

    print(f"setup_slack_ns = {worst(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[1]:.4f}")
    print(f"route_violations = {violations}")
    print(f"# {power_corner} corner, the highest total power in the final report")
    print(f"power_mw = {power_watts * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
