"""Known-answer tests of the report parsers of benches/flow.py (tests/cases/flow_*.txt).

The cases are small texts written here in the formats of the flow's reports
(OpenROAD 26Q2 in OpenROAD-flow-scripts): 5_route_drc.rpt, 5_2_route.log,
6_final.spef (OpenRCX), the SDC as write_sdc gives it (6_final.sdc, 6_qc_loaded.sdc),
and what flow/final_corners.tcl writes: 6_qc_corners.rpt, 6_qc_parasitics.rpt,
6_qc_checks.rpt, 6_qc_block.rpt. No flow is run.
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
    d = flow.parse_derate(case("flow_sdc_derate.txt"))
    assert d == {"derate_cell_pct": pytest.approx(5.0), "derate_net_pct": pytest.approx(5.0),
                 "derate_pct": pytest.approx(5.0)}


def test_derate_unequal_takes_the_smallest():
    # cells: early 5 %, late 6 %; nets: early 3 %, late 4 %
    d = flow.parse_derate(case("flow_sdc_unequal.txt"))
    assert d["derate_cell_pct"] == pytest.approx(5.0)
    assert d["derate_net_pct"] == pytest.approx(3.0)
    assert d["derate_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("before", [True, False])
def test_derate_object_line_lowers_its_kind_in_either_order(before):
    obj = "set_timing_derate -cell_delay -late 1.0200 [get_cells {u_chk.state[0]}]\n"
    text = case("flow_sdc_derate.txt")
    text = obj + text if before else text + obj
    d = flow.parse_derate(text)
    assert d["derate_cell_pct"] == pytest.approx(2.0)
    assert d["derate_net_pct"] == pytest.approx(5.0)
    assert d["derate_pct"] == pytest.approx(2.0)


def test_derate_of_cells_only_fails():
    with pytest.raises(flow.FlowError, match="no early net_delay derate"):
        flow.parse_derate(case("flow_sdc_cell_only.txt"))


def test_derate_of_rising_edges_only_fails():
    text = "set_timing_derate -early -rise 0.9500\nset_timing_derate -late 1.0500\n"
    with pytest.raises(flow.FlowError, match="fall edges"):
        flow.parse_derate(text)


def test_derate_of_clock_paths_only_fails():
    text = "set_timing_derate -early -clock 0.9500\nset_timing_derate -late 1.0500\n"
    with pytest.raises(flow.FlowError, match="data paths"):
        flow.parse_derate(text)


def test_derate_without_late_fails():
    with pytest.raises(flow.FlowError, match="no late"):
        flow.parse_derate(case("flow_sdc_noderate.txt"))


def test_derate_absent_fails():
    with pytest.raises(flow.FlowError, match="no set_timing_derate"):
        flow.parse_derate("create_clock -name clk312 -period 3.2 [get_ports clk312]\n")


def test_derate_garbled_fails():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_derate("set_timing_derate -early\n")
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_derate("set_timing_derate -early -everything 0.95\n")


def test_sdc_continued_lines_join():
    lines = flow.sdc_lines("set_max_delay\\\n    -from [get_ports {rst_n}] 1.0000\n# note\n")
    assert lines == ["set_max_delay -from [get_ports {rst_n}] 1.0000"]
    with pytest.raises(flow.FlowError, match="continued"):
        flow.sdc_lines("set_max_delay\\\n")


# ---------------------------------------------------------------- clocks
def test_clocks_of_the_final_sdc():
    clocks = flow.parse_clocks(case("flow_sdc_final.txt"))
    assert clocks == {"clk312": pytest.approx(3.2), "wclk": pytest.approx(6.4)}
    flow.check_periods(clocks)


def test_wrong_period_fails():
    clocks = flow.parse_clocks(case("flow_sdc_period_wrong.txt"))
    assert clocks["wclk"] == pytest.approx(6.0)
    with pytest.raises(flow.FlowError, match="wclk has a period of 6 ns"):
        flow.check_periods(clocks)


def test_swapped_periods_fail():
    with pytest.raises(flow.FlowError, match="period"):
        flow.check_periods({"wclk": 3.2, "clk312": 6.4})


def test_missing_or_extra_clock_fails():
    with pytest.raises(flow.FlowError, match="clocks"):
        flow.check_periods({"wclk": 6.4})
    with pytest.raises(flow.FlowError, match="clocks"):
        flow.check_periods({"wclk": 6.4, "clk312": 3.2, "clk625": 1.6})


def test_generated_clock_or_garbled_clock_fails():
    with pytest.raises(flow.FlowError, match="generated clock"):
        flow.parse_clocks(case("flow_sdc_derate.txt"))
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_clocks("create_clock -name wclk [get_ports {wclk}]\n")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_clocks("create_clock -name wclk -period 6.4 [get_ports {wclk}]\n" * 2)


def test_uncertainty_between_the_clocks_each_way():
    text = case("flow_sdc_final.txt")
    u = flow.parse_uncertainty(text, flow.parse_clocks(text))
    assert u == {("setup", "wclk", "clk312"): pytest.approx(0.106),
                 ("hold", "wclk", "clk312"): pytest.approx(0.068),
                 ("setup", "clk312", "wclk"): pytest.approx(0.068),
                 ("hold", "clk312", "wclk"): pytest.approx(0.106)}


def test_uncertainty_of_some_edges_is_the_least():
    clocks = {"wclk": 6.4, "clk312": 3.2}
    text = ("set_clock_uncertainty -rise_from [get_clocks {clk312}] -fall_to [get_clocks {wclk}]"
            "  -setup 0.0300\n"
            "set_clock_uncertainty -from [get_clocks {wclk}] -to [get_clocks {clk312}] 0.0700\n"
            "set_clock_uncertainty 0.0500 wclk\n"
            "set_clock_uncertainty -hold 0.0200 clk312\n")
    u = flow.parse_uncertainty(text, clocks)
    assert u[("setup", "clk312", "wclk")] == 0.0        # three edge pairs have none
    assert u[("setup", "wclk", "clk312")] == pytest.approx(0.07)
    assert u[("hold", "wclk", "clk312")] == pytest.approx(0.07)
    assert u[("setup", "wclk", "wclk")] == pytest.approx(0.05)
    assert u[("hold", "clk312", "clk312")] == pytest.approx(0.02)
    assert ("setup", "clk312", "clk312") not in u


def test_uncertainty_garbled_or_unknown_clock_fails():
    clocks = {"wclk": 6.4, "clk312": 3.2}
    with pytest.raises(flow.FlowError, match="not created"):
        flow.parse_uncertainty("set_clock_uncertainty 0.05 clk625\n", clocks)
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_uncertainty("set_clock_uncertainty -from [get_clocks {wclk}] 0.05\n", clocks)
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_uncertainty("set_clock_uncertainty 0.05 [get_ports {x}]\n", clocks)


# ---------------------------------------------------------------- parasitics
def test_spef_nets():
    assert flow.parse_spef(case("flow_spef_ok.txt")) == 2


def test_spef_empty_fails():
    with pytest.raises(flow.FlowError, match="empty"):
        flow.parse_spef(case("flow_spef_empty.txt"))


def test_spef_cut_short_fails():
    with pytest.raises(flow.FlowError, match="cut short"):
        flow.parse_spef(case("flow_spef_cut.txt"))


def test_spef_of_another_design_fails():
    with pytest.raises(flow.FlowError, match="design"):
        flow.parse_spef(case("flow_spef_otherdesign.txt"))
    with pytest.raises(flow.FlowError, match=r"\*SPEF"):
        flow.parse_spef("garbage\n*D_NET *1 0.1\n*END\n")


def test_parasitics_report():
    par = flow.parse_parasitics(case("flow_parasitics_ok.txt"))
    assert par["unannotated_drivers"] == 2
    assert par["partially_unannotated_drivers"] == 0
    assert par["routed_signal_nets"] == 2
    assert par["unconnected_output_pins"] == 2
    flow.check_annotation(2, par)


def test_parasitics_count_against_list_fails():
    with pytest.raises(flow.FlowError, match="3 unannotated_drivers counted, 2 listed"):
        flow.parse_parasitics(case("flow_parasitics_miscount.txt"))


def test_parasitics_garbled_fails():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_parasitics(case("flow_parasitics_garbled.txt"))
    text = case("flow_parasitics_ok.txt")
    with pytest.raises(flow.FlowError, match="no closed"):
        flow.parse_parasitics(text[: text.index("=== QC end")])
    with pytest.raises(flow.FlowError, match="routed_signal_nets"):
        flow.parse_parasitics(text.replace("QC routed_signal_nets 2\n", ""))


def test_annotation_mismatch_fails():
    par = flow.parse_parasitics(case("flow_parasitics_ok.txt"))
    with pytest.raises(flow.FlowError, match="1 nets, the block 2"):
        flow.check_annotation(1, par)
    with pytest.raises(flow.FlowError, match="without extracted parasitics"):
        flow.check_annotation(2, {**par, "unannotated_drivers": 3})
    with pytest.raises(flow.FlowError, match="partially"):
        flow.check_annotation(2, {**par, "partially_unannotated_drivers": 1})


# ---------------------------------------------------------------- unconstrained endpoints
def test_unconstrained_counts():
    assert flow.parse_unconstrained(case("flow_checks_clean.txt")) == 0
    assert flow.parse_unconstrained(case("flow_checks_one.txt")) == 1
    assert flow.parse_unconstrained(case("flow_checks_three.txt")) == 3


def test_unconstrained_garbled_fails():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.parse_unconstrained(case("flow_checks_garbled.txt"))
    short = case("flow_checks_three.txt").replace("  cap_sel\n", "")
    with pytest.raises(flow.FlowError, match="3 unconstrained endpoints counted, 2 listed"):
        flow.parse_unconstrained(short)


def test_unconstrained_section_missing_fails():
    with pytest.raises(flow.FlowError, match="section"):
        flow.parse_unconstrained("")
    with pytest.raises(flow.FlowError, match="section"):
        flow.parse_unconstrained("=== QC check_setup unconstrained_endpoints\n")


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
FOLDER_CASES = {
    "logs/5_2_route.log": "flow_route_clean.txt",
    "reports/5_route_drc.rpt": None,
    "reports/6_qc_corners.rpt": "flow_corners_ok.txt",
    "reports/6_qc_parasitics.rpt": "flow_parasitics_ok.txt",
    "reports/6_qc_checks.rpt": "flow_checks_clean.txt",
    "reports/6_qc_block.rpt": "flow_block_ok.txt",
    "results/6_final.sdc": "flow_sdc_final.txt",
    "results/6_qc_loaded.sdc": "flow_sdc_final.txt",
    "results/6_final.spef": "flow_spef_ok.txt",
    "results/6_final.odb": None,
    "results/6_final.gds": None,
}


def make_folder(root: Path, **swap: str | None) -> Path:
    """A finished run's folder from the cases; swap maps a file's name (dots as _)
    to another case, or to None to leave the file out."""
    for rel, name in FOLDER_CASES.items():
        top, fname = rel.split("/")
        key = fname.replace(".", "_")
        if key in swap:
            if swap[key] is None:
                continue
            name = swap[key]
        dest = root / top / flow.PLATFORM / flow.DESIGN / flow.VARIANT / fname
        dest.parent.mkdir(parents=True, exist_ok=True)
        dest.write_text(case(name) if name else "")
    return root


def test_figures_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="6_final"):
        flow.figures(tmp_path)


def test_figures_of_a_clean_folder(tmp_path):
    out, failures = flow.figures(make_folder(tmp_path))
    assert failures == []
    assert out["route_violations"] == 0
    assert out["derate_pct"] == pytest.approx(5.0)
    assert out["derate_cell_pct"] == pytest.approx(5.0)
    assert out["derate_net_pct"] == pytest.approx(5.0)
    assert out["setup_slack_slow_ns"] == pytest.approx(0.225)
    assert out["hold_slack_fast_ns"] == pytest.approx(-0.012)
    assert out["spef_nets"] == 2
    assert out["unconstrained_endpoints"] == 0
    assert out["period_wclk_ns"] == pytest.approx(6.4)
    assert out["period_clk312_ns"] == pytest.approx(3.2)
    assert out["uncertainty_setup_wclk_to_clk312_ns"] == pytest.approx(0.106)
    assert out["uncertainty_hold_clk312_to_wclk_ns"] == pytest.approx(0.106)


def test_folder_without_spef_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_final.spef"):
        flow.figures(make_folder(tmp_path, **{"6_final_spef": None}))


def test_folder_with_empty_spef_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="empty"):
        flow.figures(make_folder(tmp_path, **{"6_final_spef": "flow_spef_empty.txt"}))


def test_folder_with_one_unconstrained_endpoint_fails(tmp_path):
    out, failures = flow.figures(make_folder(tmp_path, **{"6_qc_checks_rpt": "flow_checks_one.txt"}))
    assert out["unconstrained_endpoints"] == 1
    assert len(failures) == 1 and "1 unconstrained" in failures[0]


def test_folder_with_a_wrong_period_fails(tmp_path):
    # both SDCs of the final report with wclk at 6.0 ns
    folder = make_folder(tmp_path, **{"6_final_sdc": "flow_sdc_period_wrong.txt",
                                      "6_qc_loaded_sdc": "flow_sdc_period_wrong.txt"})
    out, failures = flow.figures(folder)
    assert out["period_wclk_ns"] == pytest.approx(6.0)
    assert len(failures) == 1 and "6 ns" in failures[0]


def test_folder_whose_sdcs_disagree_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="differ"):
        flow.figures(make_folder(tmp_path, **{"6_final_sdc": "flow_sdc_period_wrong.txt"}))


def test_folder_without_parasitic_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="6_qc_parasitics.rpt"):
        flow.figures(make_folder(tmp_path, **{"6_qc_parasitics_rpt": None}))


def test_folder_with_a_miscounted_parasitic_report_fails(tmp_path):
    # a count that disagrees with its list is a parse error, not a figure
    with pytest.raises(flow.FlowError, match="counted"):
        flow.figures(make_folder(tmp_path, **{"6_qc_parasitics_rpt": "flow_parasitics_miscount.txt"}))


def test_main_prints_and_exits_non_zero_on_an_unconstrained_endpoint(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path, **{"6_qc_checks_rpt": "flow_checks_one.txt"})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--reuse"])
    assert flow.main() == 1
    cap = capsys.readouterr()
    assert "unconstrained_endpoints = 1" in cap.out
    assert "period_wclk_ns = 6.4" in cap.out
    assert "1 unconstrained endpoints" in cap.err


def test_main_of_a_clean_folder_exits_zero(tmp_path, monkeypatch, capsys):
    make_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["flow.py", "--reuse"])
    assert flow.main() == 0
    out = capsys.readouterr().out
    assert "derate_cell_pct = 5" in out and "derate_net_pct = 5" in out
    assert "unconstrained_endpoints = 0" in out and "spef_nets = 2" in out
