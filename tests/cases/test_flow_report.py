import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "scripts"))
import flow_report  # noqa: E402

SLACK = """\
[INFO ODB-0227] LEF file: sg13g2_tech.lef
worst slack max 5.4104
worst slack min -0.0372
"""

POWER = """\
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.77e-04   5.80e-06   1.12e-07   1.83e-04  67.3%
Combinational          1.75e-05   2.36e-05   1.02e-07   4.12e-05  15.2%
Clock                  2.45e-05   2.28e-05   3.56e-08   4.74e-05  17.5%
----------------------------------------------------------------
Total                  2.19e-04   5.22e-05   2.49e-07   2.71e-04 100.0%
                          80.6%      19.3%       0.1%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  3.35e-04   7.81e-05   1.51e-07   4.13e-04 100.0%
                          81.1%      18.9%       0.0%
"""

ACTIVITY = """\
OpenROAD 26Q2
Activity: default
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.1929e-04 8.6472e-06 2.3939e-08 2.2796e-04  67.4%
Combinational        2.1548e-05 2.8092e-05 2.3972e-08 4.9663e-05  14.7%
Clock                3.1404e-05 2.9233e-05 7.2734e-09 6.0644e-05  17.9%
----------------------------------------------------------------
Total                2.7224e-04 6.5973e-05 5.5185e-08 3.3826e-04 100.0%
                          80.5%      19.5%       0.0%
Annotated 915 pin activities.
vcd           915
unannotated     0
Activity: vcd
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.1323e-04 3.2801e-06 2.5046e-08 2.1654e-04  74.8%
Combinational        7.2407e-06 1.0424e-05 2.9395e-08 1.7694e-05   6.1%
Clock                2.7082e-05 2.8233e-05 3.2252e-09 5.5318e-05  19.1%
----------------------------------------------------------------
Total                2.4755e-04 4.1937e-05 5.7666e-08 2.8955e-04 100.0%
                          85.5%      14.5%       0.0%
Net activity: vcd 266
Net activity: clock 10
"""

VCD_TOTAL = "Total                2.4755e-04 4.1937e-05 5.7666e-08 2.8955e-04 100.0%"


def table(text, label):
    """The lines of one activity's power table, from its label to its percentages."""
    lines = text.splitlines(keepends=True)
    start = lines.index(f"Activity: {label}\n")
    return "".join(lines[start:start + 10])


# SLACK

def test_slack_of_a_known_report():
    setup, hold = flow_report.parse_slack(SLACK)
    assert setup == pytest.approx(5.4104, abs=1e-6)
    assert hold == pytest.approx(-0.0372, abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    setup = {"slow": 5.41, "fast": 7.28}
    hold = {"slow": 0.38, "fast": 0.13}
    assert flow_report.worst({name: setup[name] for name in order}) == ("slow", 5.41)
    assert flow_report.worst({name: hold[name] for name in order}) == ("fast", 0.13)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 5.4104\n",
    "worst slack max 5.4104\nworst slack min INF\n",
    "worst slack max 5.41O4\nworst slack min 0.38\n",
    "worst slack max 5.4104\nworst slack min 0.38\nworst slack min 0.12\n",
])
def test_slack_missing_or_garbled_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_slack(text)


# POWER

def test_power_of_a_known_report():
    power = flow_report.parse_power(POWER)
    assert power == pytest.approx({"slow": 2.71e-4, "fast": 4.13e-4}, rel=1e-9)


def test_power_without_a_table_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_power(POWER.replace("Total  ", "Sum  "))


def test_power_total_off_its_columns_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_power(POWER.replace("3.35e-04   7.81e-05   1.51e-07   4.13e-04",
                                              "3.35e-04   7.81e-05   1.51e-07   8.26e-04"))


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_highest_corner_in_either_order(order):
    power = {"slow": 2.70e-4, "fast": 4.11e-4}
    assert flow_report.highest({name: power[name] for name in order}) == ("fast", 4.11e-4)
    power = {"slow": 5.12e-4, "fast": 4.11e-4}
    assert flow_report.highest({name: power[name] for name in order}) == ("slow", 5.12e-4)


def test_highest_of_no_corner_fails():
    with pytest.raises(flow_report.ReportError):
        flow_report.highest({})


# TUNING ACTIVITY

def test_activity_power_of_a_known_report():
    power = flow_report.parse_activity_power(ACTIVITY)
    assert power == pytest.approx({"default": 3.3826e-4, "vcd": 2.8955e-4}, rel=1e-9)


def test_activity_power_with_the_tables_swapped():
    text = table(ACTIVITY, "vcd") + table(ACTIVITY, "default")
    power = flow_report.parse_activity_power(text)
    assert power == pytest.approx({"default": 3.3826e-4, "vcd": 2.8955e-4}, rel=1e-9)


@pytest.mark.parametrize("text", [
    "",
    table(ACTIVITY, "default"),
    table(ACTIVITY, "vcd"),
    ACTIVITY.replace("Activity: vcd", "Activity: saif"),
    ACTIVITY + table(ACTIVITY, "vcd"),
    ACTIVITY.replace(VCD_TOTAL, VCD_TOTAL.replace("2.8955e-04", "2.8955e-O4")),
    ACTIVITY.replace(VCD_TOTAL, VCD_TOTAL.replace("2.8955e-04", "nan")),
    ACTIVITY.replace(VCD_TOTAL, VCD_TOTAL.replace("5.7666e-08 2.8955e-04", "2.8955e-04 5.7666e-08")),
    ACTIVITY.replace(VCD_TOTAL, VCD_TOTAL.replace("2.8955e-04", "5.7910e-04")),
    ACTIVITY.replace(VCD_TOTAL, VCD_TOTAL.replace("100.0%", "100.0")),
    ACTIVITY.replace(VCD_TOTAL, "Total                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00 100.0%"),
])
def test_activity_power_missing_or_garbled_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_activity_power(text)


def test_net_activity_of_a_known_report():
    assert flow_report.parse_net_activity(ACTIVITY) == (266, 276)


def test_net_activity_in_either_order():
    text = "Net activity: clock 10\nNet activity: vcd 266\n"
    assert flow_report.parse_net_activity(text) == (266, 276)


@pytest.mark.parametrize("text", [
    "",
    table(ACTIVITY, "vcd"),
    "Net activity: clock 10\n",
    "Net activity: vcd 0\nNet activity: clock 10\n",
    "Net activity: propagated 258\nNet activity: input 8\nNet activity: clock 10\n",
    "Net activity: vcd 265\nNet activity: clock 10\nNet activity: undriven 1\n",
    "Net activity: vcd 266\nNet activity: clock 10\nNet activity: vcd 3\n",
    "Net activity: vcd 26x\nNet activity: clock 10\n",
    "Net activity: vcd\n",
    ACTIVITY.replace("Annotated 915", "[WARNING STA-1452] clock clk vcd period 25.000 differs"
                     " from SDC clock period 12.500\nAnnotated 915"),
    ACTIVITY.replace("Annotated 915 pin", "[WARNING STA-1450] VCD max time is zero.\nAnnotated 0 pin"),
])
def test_net_activity_missing_or_unannotated_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_net_activity(text)


@pytest.mark.parametrize("origin", ["propagated", "input", "user", "constant", "defaulted",
                                    "unknown", "global"])
def test_one_net_without_simulated_activity_fails(origin):
    text = f"Net activity: vcd 265\nNet activity: {origin} 1\nNet activity: clock 10\n"
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_net_activity(text)


# ROUTING

def test_route_violations_of_known_metrics():
    metrics = {"detailedroute__route__drc_errors__iter:0": 88, "detailedroute__route__drc_errors": 3}
    assert flow_report.parse_route_violations(json.dumps(metrics)) == 3


@pytest.mark.parametrize("text", ["", "{", '{"detailedroute__route__wirelength": 5862}',
                                  '{"detailedroute__route__drc_errors": "N/A"}'])
def test_route_violations_missing_or_garbled_fails(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_route_violations(text)


# COMMAND LINE

def reports(tmp_path):
    """Arguments naming a full set of reports written under tmp_path."""
    slow = tmp_path / "slow.log"
    slow.write_text(SLACK)
    fast = tmp_path / "fast.log"
    fast.write_text("worst slack max 7.2800\nworst slack min 0.1300\n")
    route = tmp_path / "5_2_route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    final = tmp_path / "6_finish.rpt"
    final.write_text(POWER)
    activity = tmp_path / "power.log"
    activity.write_text(ACTIVITY)
    return ["--corner", f"slow={slow}", "--corner", f"fast={fast}", "--route", str(route),
            "--final", str(final), "--activity", str(activity)]


def test_missing_report_fails(tmp_path, capsys):
    args = reports(tmp_path)
    args[args.index("--route") + 1] = str(tmp_path / "none.json")
    assert flow_report.main(args) != 0
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_missing_activity_fails(tmp_path, capsys):
    args = reports(tmp_path)
    args[args.index("--activity") + 1] = str(tmp_path / "none.log")
    assert flow_report.main(args) != 0
    assert "power_mw" not in capsys.readouterr().out


def test_unannotated_activity_fails(tmp_path, capsys):
    args = reports(tmp_path)
    (tmp_path / "power.log").write_text(ACTIVITY.replace("Net activity: vcd 266",
                                                         "Net activity: propagated 266"))
    assert flow_report.main(args) != 0
    assert capsys.readouterr().out == ""


def test_figures_printed(tmp_path, capsys):
    code = flow_report.main(reports(tmp_path))
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "setup_slack_ns = 5.4104" in lines
    assert "hold_slack_ns = -0.0372" in lines
    assert "route_violations = 0" in lines
    assert "power_mw = 0.2896" in lines
    assert "power_default_typ_mw = 0.3383" in lines
    assert "power_default_mw = 0.4130" in lines
    figures = [line.split(" = ")[0] for line in lines if not line.startswith("#")]
    assert figures == ["setup_slack_ns", "hold_slack_ns", "route_violations", "power_mw",
                       "power_default_typ_mw", "power_default_mw"]
