import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def report(setup, hold):
    return f"worst slack max {setup}\nworst slack min {hold}\n"


# known answers

def test_route_counts_drc_and_antenna_after_the_last_iteration():
    # the antenna count is written before and after repair, and the later one holds
    assert flow.route_violations(case("flow_route_metrics.json")) == 5


def test_corner_report_gives_the_worst_lines_not_a_path_slack():
    assert flow.corner_slacks(case("flow_sta_slow.rpt")) == (1.2901, 1.0210)
    assert flow.corner_slacks(case("flow_sta_fast.rpt")) == (3.7844, 0.3041)


def test_corners_together():
    reports = {"slow": case("flow_sta_slow.rpt"), "fast": case("flow_sta_fast.rpt")}
    assert flow.worst_slacks(reports) == (1.2901, 0.3041)


def test_make_variables():
    text = ("make: Entering directory '/opt/orfs/flow'\n"
            "SLOW_LIB_FILES: /pdk/ss.lib\nFAST_LIB_FILES: /pdk/ff.lib \n"
            "make: Leaving directory '/opt/orfs/flow'\n")
    assert flow.make_variables(text, ("SLOW_LIB_FILES", "FAST_LIB_FILES")) == {
        "SLOW_LIB_FILES": "/pdk/ss.lib", "FAST_LIB_FILES": "/pdk/ff.lib"}


# worst of unequal corners, in both orders

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_and_hold_from_different_corners(order):
    reports = {"slow": report(0.8, 2.5), "fast": report(4.0, 0.2)}
    assert flow.worst_slacks({name: reports[name] for name in order}) == (0.8, 0.2)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_setup_and_hold_from_one_corner(order):
    reports = {"slow": report(-0.3, -0.05), "fast": report(0.1, 0.05)}
    assert flow.worst_slacks({name: reports[name] for name in order}) == (-0.3, -0.05)


# missing or garbled input

@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.3076\n",
    "worst slack min 0.1595\n",
    "worst slack max 1.3O76\nworst slack min 0.1595\n",
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max nan\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1\n",
    "worst slack 1.3076\nworst slack 0.1595\n",
])
def test_corner_report_missing_or_garbled(text):
    with pytest.raises(FlowError):
        flow.corner_slacks(text)


def test_one_bad_corner_spoils_the_worst():
    with pytest.raises(FlowError):
        flow.worst_slacks({"slow": case("flow_sta_slow.rpt"), "fast": "worst slack max 3.0\n"})


def test_no_corner():
    with pytest.raises(FlowError):
        flow.worst_slacks({})


def route_metrics(**changes):
    metrics = json.loads(case("flow_route_metrics.json"))
    for key, value in changes.items():
        if value is None:
            del metrics[key]
        else:
            metrics[key] = value
    return json.dumps(metrics)


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0,",
    "[0, 0]",
    route_metrics(detailedroute__route__drc_errors=None),
    route_metrics(detailedroute__antenna__violating__nets=None),
    route_metrics(detailedroute__route__drc_errors="0"),
    route_metrics(detailedroute__route__drc_errors=0.0),
    route_metrics(detailedroute__route__drc_errors=-1),
    route_metrics(detailedroute__antenna__violating__nets=False),
])
def test_route_metrics_missing_or_garbled(text):
    with pytest.raises(FlowError):
        flow.route_violations(text)


def test_make_variable_missing_or_empty():
    with pytest.raises(FlowError):
        flow.make_variables("SLOW_LIB_FILES: /pdk/ss.lib\n", ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
    with pytest.raises(FlowError):
        flow.make_variables("SLOW_LIB_FILES: \nFAST_LIB_FILES: /pdk/ff.lib\n",
                            ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
