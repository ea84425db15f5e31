import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
SCRIPT = Path(__file__).parent.parent / "flow" / "run.py"

spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


# ROUTING DRC

def test_route_drc_count():
    assert flow.route_drc_count(CASES / "flow_route_drc_5.rpt", CASES / "flow_route_5.log") == 5


def test_route_drc_clean_report_is_empty():
    assert flow.route_drc_count(CASES / "flow_route_drc_empty.rpt", CASES / "flow_route_clean.log") == 0


def test_route_drc_empty_report_against_violations():
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_drc_count(CASES / "flow_route_drc_empty.rpt", CASES / "flow_route_5.log")


def test_route_drc_garbled_report():
    with pytest.raises(flow.FlowError, match="unexpected line"):
        flow.route_drc_count(CASES / "flow_route_drc_garbled.rpt", CASES / "flow_route_5.log")


def test_route_drc_missing_report():
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.route_drc_count(CASES / "flow_no_such.rpt", CASES / "flow_route_clean.log")


def test_route_drc_unfinished_log():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_drc_count(CASES / "flow_route_drc_empty.rpt", CASES / "flow_route_unfinished.log")


# ANTENNA CHECK

def test_antenna_count_takes_last_check():
    assert flow.antenna_count(CASES / "flow_drt_antennas.log", CASES / "flow_route_5.log") == 1


def test_antenna_count_clean():
    assert flow.antenna_count(CASES / "flow_drt_antennas.log", CASES / "flow_route_clean.log") == 0


def test_antenna_missing_report():
    with pytest.raises(flow.FlowError, match="antenna check did not run"):
        flow.antenna_count(CASES / "flow_no_such.log", CASES / "flow_route_clean.log")


def test_antenna_missing_result():
    with pytest.raises(flow.FlowError, match="no antenna check result"):
        flow.antenna_count(CASES / "flow_drt_antennas.log", CASES / "flow_route_unfinished.log")


# TIMING

def test_sta_figures():
    figures = flow.sta_figures(CASES / "flow_sta_slow.rpt")
    assert figures["setup"] == pytest.approx(155.2985)
    assert figures["hold"] == pytest.approx(0.3612)
    assert figures["periods"] == {"clk_ref": pytest.approx(312.5)}


# The slow corner has the least setup slack and the fast one the least hold slack.
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_over_corners(order):
    corners = {name: flow.sta_figures(CASES / f"flow_sta_{name}.rpt") for name in order}
    setup, hold = flow.worst_slacks(corners)
    assert setup == pytest.approx(155.2985)
    assert hold == pytest.approx(0.1398)


@pytest.mark.parametrize("case, message", [
    ("flow_sta_no_hold.rpt", "no hold figure"),
    ("flow_sta_garbled.rpt", "unexpected line"),
    ("flow_sta_unannotated.rpt", "3 loaded drivers have no parasitics"),
    ("flow_route_drc_empty.rpt", "no setup figure"),
    ("flow_no_such.rpt", "cannot read"),
])
def test_sta_figures_refused(case, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.sta_figures(CASES / case)


def test_no_corner_timed():
    with pytest.raises(flow.FlowError, match="no corner"):
        flow.worst_slacks({})


# DESIGN SIZE

def test_design_figures():
    size = flow.design_figures(CASES / "flow_6_report.json")
    assert size["cells"] == 360
    assert size["cell_area_um2"] == pytest.approx(3988.83 - 161.405)
    assert size["die_area_um2"] == pytest.approx(10383.6)


def test_design_figures_garbled():
    with pytest.raises(flow.FlowError, match="cannot read the design size"):
        flow.design_figures(CASES / "flow_route_5.log")
