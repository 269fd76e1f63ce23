# ======================================================================
# test_flow.py  Report readers of the controller's flow script
# ======================================================================
import importlib.util
import json

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

FIGURES = """setup_slack slow = 0.4992
hold_slack slow = 0.3594
setup_slack fast = 1.7234
hold_slack fast = 0.1272
max_slew_violations = 0
max_capacitance_violations = 2
max_fanout_violations = 0
antenna_violations = 1
core_area_um2 = 44317.5
cell_count = 1812
"""

ROUTE_REPORT = """violation type: Short
\tsrcs: net120 net121
\tbbox = ( 10.2, 20.3 ) - ( 10.5, 20.6 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net7 PIN/VPWR
\tbbox = ( 31.0, 4.1 ) - ( 31.2, 4.3 ) on Layer met2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 783,
                       "detailedroute__route__drc_errors": count})


# ---- Figures report ----------------------------------------------------

def test_figures_by_corner():
    figures = flow.parse_figures(FIGURES)
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.4992)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1272)
    assert figures["max_capacitance_violations"] == 2
    assert figures["antenna_violations"] == 1
    assert figures["cell_count"] == 1812
    assert figures["core_area_um2"] == pytest.approx(44317.5)


def test_worst_slack_taken_from_either_corner():
    figures = flow.parse_figures(FIGURES)
    figures["route_violations"] = 3
    assert flow.summary(figures) == {"setup_slack_ns": pytest.approx(0.4992),
                                     "hold_slack_ns": pytest.approx(0.1272),
                                     "violations": 6}
    swapped = FIGURES.replace("0.4992", "X").replace("1.7234", "0.4992").replace("X", "1.7234")
    swapped = swapped.replace("0.3594", "Y").replace("0.1272", "0.3594").replace("Y", "0.1272")
    figures = flow.parse_figures(swapped)
    figures["route_violations"] = 0
    worst = flow.summary(figures)
    assert worst["setup_slack_ns"] == pytest.approx(0.4992)
    assert worst["hold_slack_ns"] == pytest.approx(0.1272)


def test_negative_slack_kept_with_its_sign():
    figures = flow.parse_figures(FIGURES.replace("hold_slack fast = 0.1272",
                                                 "hold_slack fast = -0.0310"))
    figures["route_violations"] = 0
    assert flow.summary(figures)["hold_slack_ns"] == pytest.approx(-0.031)


@pytest.mark.parametrize("text", [
    "",
    FIGURES.replace("hold_slack fast = 0.1272\n", ""),
    FIGURES.replace("antenna_violations = 1\n", ""),
    FIGURES.replace("core_area_um2 = 44317.5\n", ""),
    FIGURES + "setup_slack slow = 0.6000\n",
    FIGURES.replace("0.4992", "INF"),
    FIGURES.replace("0.4992", "nan"),
    FIGURES.replace("0.4992", "1e+30"),
    FIGURES.replace("max_fanout_violations = 0", "max_fanout_violations = -1"),
    FIGURES.replace("max_fanout_violations = 0", "max_fanout_violations = 0.5"),
    FIGURES.replace("cell_count = 1812", "cell_count = x"),
    FIGURES.replace("setup_slack slow = 0.4992", "setup slack slow: 0.4992"),
    FIGURES + "setup_slack typical = 0.7000\n",
    FIGURES[:60],
])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_figures(text)


# ---- Router's metrics and report ---------------------------------------

def test_route_metrics_give_the_final_count():
    assert flow.parse_route_metrics(metrics(0)) == 0
    assert flow.parse_route_metrics(metrics(12)) == 12


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[]",
    json.dumps({"detailedroute__route__drc_errors__iter:4": 0}),
    metrics(-1),
    metrics(1.5),
    metrics("0"),
    metrics(None),
    metrics(True),
])
def test_route_metrics_missing_or_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics(text)


def test_route_report_counted():
    assert flow.count_route_report("") == 0
    assert flow.count_route_report(ROUTE_REPORT) == 2


def test_route_report_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.count_route_report("Segmentation fault\n")


# ---- Reports of a run --------------------------------------------------

def write_run(folder, figures=FIGURES, metric=0, route=""):
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if figures is not None:
        (reports / "whirl_figures.rpt").write_text(figures)
    if metric is not None:
        (logs / "5_2_route.json").write_text(metrics(metric))
    if route is not None:
        (reports / "5_route_drc.rpt").write_text(route)
    return reports, logs


def test_run_reports_combined(tmp_path):
    figures = flow.figures_from(*write_run(tmp_path, metric=2, route=ROUTE_REPORT))
    assert figures["route_violations"] == 2
    assert flow.summary(figures)["violations"] == 5


@pytest.mark.parametrize("missing", ["figures", "metric", "route"])
def test_run_report_missing_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.figures_from(*write_run(tmp_path, **{missing: None}))


def test_router_disagreeing_with_itself_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.figures_from(*write_run(tmp_path, metric=0, route=ROUTE_REPORT))
