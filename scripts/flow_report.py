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
# report_power prints a table in W after a line that names it. Totals are checked against
# the sum of their columns, to catch a table whose fields have shifted.

CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
ACTIVITY_LINE = re.compile(r"^Activity: (\S+)\s*$")
TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$")
SUM_TOLERANCE = 0.02


def power_tables(text, label_line, kind):
    """Total power in W of each labelled report_power table."""
    power = {}
    label = None
    for line in text.splitlines():
        match = label_line.match(line)
        if match:
            label = match.group(1)
            continue
        match = TOTAL_LINE.match(line)
        if match and label is not None:
            if label in power:
                raise ReportError(f"two power totals for {kind} {label}")
            internal, switching, leakage, total = (
                number(value, f"total power for {kind} {label}") for value in match.groups())
            if abs(internal + switching + leakage - total) > SUM_TOLERANCE * abs(total):
                raise ReportError(f"total power for {kind} {label} is not the sum of its columns")
            power[label] = total
            label = None
    return power


def parse_power(text):
    """Total power in W for each corner of the final report."""
    power = power_tables(text, CORNER_LINE, "corner")
    if not power:
        raise ReportError("no power table in the final report")
    return power


def highest(power):
    """The corner with the most power and that power."""
    if not power:
        raise ReportError("no corner has a power total")
    corner = max(power, key=lambda name: (power[name], name))
    return corner, power[corner]


# TUNING ACTIVITY
# The power log holds a table with the default activity and one with the activity of the
# simulated tuning, and then the count of signal nets by the origin of their activity.
# Nets of the clk tree take their activity from the clock, which read_vcd checks against
# the simulation, and every other net must take it from the simulation.

ACTIVITIES = ("default", "vcd")
NET_ORIGIN_LINE = re.compile(r"^Net activity: (\S+) (\d+)\s*$")
VCD_WARNING = re.compile(r"^\[WARNING (STA-145[0-3])\] (.*)$", re.MULTILINE)


def parse_activity_power(text):
    """Total power in W with the default activity and with the simulated one."""
    power = power_tables(text, ACTIVITY_LINE, "activity")
    for label in power:
        if label not in ACTIVITIES:
            raise ReportError(f"power table for an unknown activity {label}")
    for label in ACTIVITIES:
        if label not in power:
            raise ReportError(f"no power table for the {label} activity")
        if power[label] <= 0.0:
            raise ReportError(f"the power with the {label} activity is {power[label]} W")
    return power


def parse_net_activity(text):
    """Signal nets annotated from the simulation and all signal nets."""
    warning = VCD_WARNING.search(text)
    if warning:
        raise ReportError(f"read_vcd warns {warning.group(1)}: {warning.group(2)}")
    counts = {}
    for line in text.splitlines():
        if not line.startswith("Net activity:"):
            continue
        match = NET_ORIGIN_LINE.match(line)
        if not match:
            raise ReportError(f"cannot parse {line!r}")
        origin, count = match.group(1), int(match.group(2))
        if origin in counts:
            raise ReportError(f"two counts of nets with activity from {origin}")
        counts[origin] = count
    if not counts:
        raise ReportError("no count of nets by activity origin")
    others = {origin: count for origin, count in counts.items()
              if origin not in ("vcd", "clock") and count > 0}
    if others:
        listed = ", ".join(f"{count} from {origin}" for origin, count in sorted(others.items()))
        raise ReportError(f"nets without activity from the simulation: {listed}")
    if counts.get("vcd", 0) == 0:
        raise ReportError("no net has activity from the simulation")
    return counts["vcd"], sum(counts.values())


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
    parser.add_argument("--activity", required=True,
                        help="power log with the default and the simulated activity")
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
        activity_log = read_text(args.activity)
        activity_power = parse_activity_power(activity_log)
        annotated_nets, nets = parse_net_activity(activity_log)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name in setup:
        print(f"{name} corner: setup {setup[name]:.4f} ns, hold {hold[name]:.4f} ns",
              file=sys.stderr)
    power_corner, power_watts = highest(power)

    print(f"setup_slack_ns = {worst(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst(hold)[1]:.4f}")
    print(f"route_violations = {violations}")
    print(f"# typical library, activity of a tuning from reset, {annotated_nets} of {nets} nets"
          f" from the simulation and {nets - annotated_nets} from the clock")
    print(f"power_mw = {activity_power['vcd'] * 1e3:.4f}")
    print("# typical library, default activity")
    print(f"power_default_typ_mw = {activity_power['default'] * 1e3:.4f}")
    print(f"# {power_corner} corner, the highest total power in the final report, default activity")
    print(f"power_default_mw = {power_watts * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
