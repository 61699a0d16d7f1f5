"""Tests of the controller flow's read-out"""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from flow import DESIGN, FlowError, parse_slack, route_violations  # noqa: E402


def write_route(folder, errors, listed):
    logs = folder / "logs" / DESIGN
    reports = folder / "reports" / DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": errors}))
    entry = "violation type: Short\n\tsrcs: net:a net:b\n\tbbox = (1.0, 2.0) - (1.2, 2.2) on Layer Metal2\n"
    (reports / "5_route_drc.rpt").write_text(entry * listed)


def test_slack_of_each_check_in_either_order():
    print("slack: setup before hold, then hold before setup, signs kept")
    assert parse_slack(["worst slack max 0.0512", "worst slack min -0.0130"]) == {"setup": 0.0512, "hold": -0.013}
    assert parse_slack(["noise", "worst slack min 0.2000", "worst slack max -1.5000"]) == {"setup": -1.5, "hold": 0.2}


def test_slack_missing_repeated_or_unbounded_fails():
    print("slack: a missing check, a repeated one, a garbled value and an untimed corner each fail")
    with pytest.raises(FlowError):
        parse_slack(["worst slack max 0.1"])
    with pytest.raises(FlowError):
        parse_slack(["worst slack max 0.1", "worst slack max 0.2", "worst slack min 0.1"])
    with pytest.raises(FlowError):
        parse_slack(["worst slack max 0.1", "worst slack min INF"])
    with pytest.raises(FlowError):
        parse_slack(["worst slack max 1e30", "worst slack min 0.1"])


def test_route_violations_from_metrics_and_report(tmp_path):
    print("route: metrics and report agree on 0 and on 3")
    write_route(tmp_path / "clean", 0, 0)
    assert route_violations(tmp_path / "clean") == 0
    write_route(tmp_path / "dirty", 3, 3)
    assert route_violations(tmp_path / "dirty") == 3


def test_route_violations_disagreeing_or_missing_fails(tmp_path):
    print("route: metrics against a longer report, and no metrics at all, each fail")
    write_route(tmp_path / "disagree", 0, 2)
    with pytest.raises(FlowError):
        route_violations(tmp_path / "disagree")
    with pytest.raises(FlowError):
        route_violations(tmp_path / "missing")
