"""Known-answer tests of the report parsers of benches/flow.py (tests/cases/flow_*.txt).

The cases are small texts written here in the formats of the flow's reports
(OpenROAD 26Q2 in OpenROAD-flow-scripts): 5_route_drc.rpt, 5_2_route.log,
6_qc_corners.rpt (flow/final_corners.tcl), the loaded SDC and 6_qc_block.rpt.
"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name: str) -> str:
    return (CASES / name).read_text()


# ---------------------------------------------------------------- routing
def test_route_clean_takes_the_last_count():
    assert flow.parse_route_violations("", case("flow_route_clean.txt")) == 0


def test_route_two_violations_agree():
    assert flow.parse_route_violations(case("flow_drc_two.txt"), case("flow_route_dirty.txt")) == 2


def test_route_report_and_log_disagree():
    with pytest.raises(flow.FlowError, match="disagree|says"):
        flow.parse_route_violations(case("flow_drc_two.txt"), case("flow_route_clean.txt"))


def test_route_log_cut_short_fails():
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.parse_route_violations("", case("flow_route_cut.txt"))


def test_route_report_garbled_fails():
    with pytest.raises(flow.FlowError, match="violation type"):
        flow.parse_route_violations("srcs: net _0123_\n", case("flow_route_dirty.txt"))


# ---------------------------------------------------------------- antenna
def test_antenna_last_lines():
    assert flow.parse_antenna(case("flow_route_clean.txt")) == (0, 0)
    assert flow.parse_antenna(case("flow_route_dirty.txt")) == (1, 2)


def test_antenna_missing_fails():
    with pytest.raises(flow.FlowError, match="ANT-0002"):
        flow.parse_antenna(case("flow_route_cut.txt"))


# ---------------------------------------------------------------- derate
def test_derate_uniform():
    assert flow.parse_derate(case("flow_sdc_derate.txt")) == pytest.approx(5.0)


def test_derate_unequal_takes_the_smallest():
    # early 5 % and 3 %, late 6 % and 4 %: the figure is the least, 3 %
    assert flow.parse_derate(case("flow_sdc_unequal.txt")) == pytest.approx(3.0)


def test_derate_without_late_fails():
    with pytest.raises(flow.FlowError, match="no early or no late"):
        flow.parse_derate(case("flow_sdc_noderate.txt"))


def test_derate_absent_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_derate("create_clock -name clk312 -period 3.2 [get_ports clk312]\n")


def test_derate_garbled_fails():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_derate("set_timing_derate -early\n")


# ---------------------------------------------------------------- slacks
def test_corner_slacks_pick_the_worst_in_either_order():
    s = flow.parse_corner_slacks(case("flow_corners_ok.txt"))
    # setup slow: 1.5 then 0.225 (the worst comes second)
    assert s[("setup", "slow")] == pytest.approx(0.225)
    # hold slow: 0.05 then 0.031
    assert s[("hold", "slow")] == pytest.approx(0.031)
    # setup fast: 2.2 then 3.1 (the worst comes first)
    assert s[("setup", "fast")] == pytest.approx(2.2)
    # hold fast: -0.012 (VIOLATED) then 0.08: a negative worst is kept
    assert s[("hold", "fast")] == pytest.approx(-0.012)
    assert len(s) == 4


def test_corner_section_missing_fails():
    with pytest.raises(flow.FlowError, match="hold section at corner fast"):
        flow.parse_corner_slacks(case("flow_corners_missing.txt"))


def test_corner_slack_line_garbled_fails():
    with pytest.raises(flow.FlowError, match="slack line not understood"):
        flow.parse_corner_slacks(case("flow_corners_garbled.txt"))


def test_corner_section_without_path_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.parse_corner_slacks(case("flow_corners_nopath.txt"))


def test_corner_path_of_another_corner_fails():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.parse_corner_slacks(case("flow_corners_wrongcorner.txt"))


def test_corner_report_cut_short_fails():
    text = case("flow_corners_ok.txt")
    with pytest.raises(flow.FlowError, match="not closed"):
        flow.parse_corner_slacks(text[: text.index("=== QC end hold corner fast")])


def test_corner_slack_sign_against_its_word_fails():
    text = case("flow_corners_ok.txt").replace("-0.0120   slack (VIOLATED)", "-0.0120   slack (MET)")
    with pytest.raises(flow.FlowError, match="marked"):
        flow.parse_corner_slacks(text)


# ---------------------------------------------------------------- block
def test_block_ok():
    b = flow.parse_block(case("flow_block_ok.txt"))
    assert b["cell_count"] == 3120
    assert b["cell_area_um2"] == pytest.approx(52011.4)


def test_block_garbled_fails():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_block(case("flow_block_garbled.txt"))


def test_block_missing_fails():
    with pytest.raises(flow.FlowError, match="cell_area_um2"):
        flow.parse_block("QC cell_count 10\n")


# ---------------------------------------------------------------- the folder
def test_figures_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="6_final"):
        flow.figures(tmp_path)
