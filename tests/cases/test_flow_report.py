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

def test_missing_report_fails(tmp_path, capsys):
    slack = tmp_path / "slow.log"
    slack.write_text(SLACK)
    final = tmp_path / "6_finish.rpt"
    final.write_text(POWER)
    code = flow_report.main(["--corner", f"slow={slack}", "--route", str(tmp_path / "none.json"),
                             "--final", str(final)])
    assert code != 0
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_figures_printed(tmp_path, capsys):
    slow = tmp_path / "slow.log"
    slow.write_text(SLACK)
    fast = tmp_path / "fast.log"
    fast.write_text("worst slack max 7.2800\nworst slack min 0.1300\n")
    route = tmp_path / "5_2_route.json"
    route.write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    final = tmp_path / "6_finish.rpt"
    final.write_text(POWER)
    code = flow_report.main(["--corner", f"slow={slow}", "--corner", f"fast={fast}",
                             "--route", str(route), "--final", str(final)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert "setup_slack_ns = 5.4104" in lines
    assert "hold_slack_ns = -0.0372" in lines
    assert "route_violations = 0" in lines
    assert "power_mw = 0.4130" in lines
