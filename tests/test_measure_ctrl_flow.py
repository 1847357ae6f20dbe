"""Reading the flow bench's timing reports and route metrics."""

from pathlib import Path

import pytest

from measure.ctrl_flow import corner_figures, flow_figures, route_drc, worst_slack
from measure.errors import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
SLOW = (CASES / "ctrl_flow_slow.rpt").read_text()
FAST = (CASES / "ctrl_flow_fast.rpt").read_text()
HEADER = ["max_delay/setup group clk", "", "      Required    Actual",
          "Endpoint      Delay     Delay     Slack", "-------------"]
EARLY = "a/D (sg13g2_dfrbpq_1)   31.0000    1.2500   29.7500 (MET)"
LATE = "b/D (sg13g2_dfrbpq_1)   31.0000    0.7500   30.2500 (MET)"


def figures():
    return flow_figures(corner_figures(SLOW, "slow"), corner_figures(FAST, "fast"),
                        route_drc(CASES / "ctrl_flow_route.json"))


def test_known_answer():
    result = figures()
    assert result["setup_slack_ns"] == pytest.approx(29.7831)
    assert result["hold_slack_ns"] == pytest.approx(-0.0702)
    assert result["route_drc_violations"] == 5
    assert result["antenna_violations"] == 2
    assert result["slew_violations"] == 1
    assert result["capacitance_violations"] == 4
    assert result["fanout_violations"] == 0
    assert result["violations"] == 12
    assert result["cells"] == 63
    assert result["flip_flops"] == 14
    assert result["cell_area_um2"] == pytest.approx(1163.03)
    assert result["area_um2"] == pytest.approx(2046.6432)


def test_setup_from_slow_and_hold_from_fast():
    result = flow_figures(corner_figures(FAST, "fast"), corner_figures(SLOW, "slow"), 0)
    assert result["setup_slack_ns"] == pytest.approx(30.6367)
    assert result["hold_slack_ns"] == pytest.approx(0.3094)


def test_other_corners_slack_under_its_own_name():
    result = flow_figures(corner_figures(FAST, "fast"), corner_figures(SLOW, "slow"), 0)
    assert result["setup_slack_fast_ns"] == pytest.approx(corner_figures(SLOW, "slow")["setup"])
    assert result["hold_slack_slow_ns"] == pytest.approx(corner_figures(FAST, "fast")["hold"])
    assert result["setup_slack_fast_ns"] != result["setup_slack_ns"]
    assert result["hold_slack_slow_ns"] != result["hold_slack_ns"]


@pytest.mark.parametrize("rows", [[EARLY, LATE], [LATE, EARLY]])
def test_worst_of_unequal_slacks(rows):
    assert worst_slack(HEADER + rows, "setup") == pytest.approx(29.75)


def test_worst_of_a_negative_and_a_positive_slack():
    violated = "c/D (sg13g2_dfrbpq_1)   0.2000    0.1500   -0.0500 (VIOLATED)"
    assert worst_slack(HEADER + [LATE, violated], "hold") == pytest.approx(-0.05)
    assert worst_slack(HEADER + [violated, LATE], "hold") == pytest.approx(-0.05)


@pytest.mark.parametrize("slow_text, fast_text", [(SLOW, FAST), (FAST, SLOW)])
def test_worse_corner_count_in_both_orders(slow_text, fast_text):
    result = flow_figures(corner_figures(slow_text, "a"), corner_figures(fast_text, "b"), 0)
    assert result["antenna_violations"] == 2
    assert result["slew_violations"] == 1
    assert result["capacitance_violations"] == 4


def test_missing_section():
    text = SLOW.replace("== antenna", "== antennas")
    with pytest.raises(MeasurementError, match="no antenna section"):
        corner_figures(text, "slow")


def test_report_cut_short():
    with pytest.raises(MeasurementError, match="no end section"):
        corner_figures(SLOW.replace("== end", ""), "slow")


def test_section_printed_twice():
    with pytest.raises(MeasurementError, match="'hold' is printed twice"):
        corner_figures(SLOW + "== hold\n", "slow")


def test_garbled_slack_row():
    text = SLOW.replace("29.7831 (MET)", "29.78x1 (MET)")
    with pytest.raises(MeasurementError, match="slow setup: cannot read"):
        corner_figures(text, "slow")


def test_slack_marked_against_its_sign():
    with pytest.raises(MeasurementError, match="marked MET"):
        worst_slack(HEADER + ["a/D   0.2000    0.1500   -0.0500 (MET)"], "hold")


def test_no_timed_endpoint():
    text = SLOW.replace(SLOW[SLOW.index("== setup"):SLOW.index("== hold")], "== setup\nNo paths found.\n")
    with pytest.raises(MeasurementError, match="cannot read 'No paths found.'"):
        corner_figures(text, "slow")


def test_empty_table():
    with pytest.raises(MeasurementError, match="no endpoint was timed"):
        worst_slack(HEADER, "setup")


def test_missing_count():
    with pytest.raises(MeasurementError, match="missing max_fanout_violations"):
        corner_figures(SLOW.replace("max_fanout_violations 0\n", ""), "slow")


def test_garbled_count():
    with pytest.raises(MeasurementError, match="cannot read 'max_slew_violations one'"):
        corner_figures(SLOW.replace("max_slew_violations 1", "max_slew_violations one"), "slow")


def test_antenna_without_pin_count():
    text = SLOW.replace("[INFO ANT-0001] Found 3 pin violations.\n", "")
    with pytest.raises(MeasurementError, match="no net and pin counts"):
        corner_figures(text, "slow")


def test_corners_of_different_designs():
    with pytest.raises(MeasurementError, match="different designs"):
        flow_figures(corner_figures(SLOW, "slow"), corner_figures(FAST.replace("cells 63", "cells 62"), "fast"), 0)


def test_route_metric_missing(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors__iter:0": 6}')
    with pytest.raises(MeasurementError, match="not a count"):
        route_drc(path)


def test_route_metric_garbled(tmp_path):
    path = tmp_path / "route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(MeasurementError, match="route.json"):
        route_drc(path)


def test_route_metric_file_missing(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        route_drc(tmp_path / "route.json")
