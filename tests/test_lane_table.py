"""tools/lane_table.py copies a lane run's printed figures into the README's table."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import lane_table  # noqa: E402

LOG = """# lane corner tt
first_clk312_ns = 1.234
ffe_pre = 1
ffe_post = 5
dcc_code_i = 33
dcc_code_q = 34
cap_sel = 1
cap_late_reads_0 = 8
cap_late_reads_1 = 0
errors = 0
bits = 128
first_clk312_ns = 1.200
latency_ui = 61.81
capture_setup_ps = 191.6
capture_hold_ps = 561.4
eye_height_mv = 206.6
eye_width_ui = 0.875
energy_pj_per_bit = 25.44
window0_ps = 101.0
window1_ps = 99.0
window2_ps = 102.5
window3_ps = 97.5
duty_in_pct = 45
win_duty_error_pct = 0.323
win_duty_i_pct = 50.000
win_duty_q_pct = 50.375
gate_duty_i_pct = 49.500
gate_duty_q_pct = 50.750
model_eye_height_mv = 207.8
model_eye_error_pct = 0.57
sim_ns = 29.812
cpu_lane_s = 988.2
cpu_s = 1308.4
"""


def write(tmp_path, run, text):
    d = tmp_path / "quadcarve" / "spec" / "lane" / run
    d.mkdir(parents=True)
    (d / "command.log").write_text(text)
    return d / "command.log"


def test_known_row(tmp_path):
    log = write(tmp_path, "tt", LOG)
    r = lane_table.row("tt", lane_table.figures(log), log)
    cells = [c.strip() for c in r.strip("|").split("|")]
    assert cells[0] == "tt"
    assert cells[1] == "0 / 128"
    assert cells[2] == "206.6"
    assert cells[4] == "25.44"
    assert cells[5] == "207.8 (0.57)"
    assert cells[7] == "192 / 561"                   # setup first, hold second
    assert cells[8] == "1 (8 / 0)"                   # reads of phase 0 before phase 1
    assert cells[11] == "50.00 / 50.38; 49.50 / 50.75"   # pins before gates, I before Q
    f = lane_table.figures(log)
    f["cap_late_reads_1"] = -1
    assert lane_table.row("tt", f, log).split("|")[9].strip() == "1 (8 / not read)"
    assert cells[9] == "101.0 / 99.0 / 102.5 / 97.5"  # windows in their order
    assert cells[12] == "1/5, 33/34"                 # pre before post, I before Q
    assert cells[14] == "988 / 1308"                 # the deck before the whole bench


def test_last_of_a_name_wins(tmp_path):
    log = write(tmp_path, "tt", LOG)
    assert lane_table.figures(log)["first_clk312_ns"] == 1.2


def test_missing_figure_fails(tmp_path):
    log = write(tmp_path, "tt", LOG.replace("energy_pj_per_bit = 25.44\n", ""))
    with pytest.raises(SystemExit, match="energy_pj_per_bit"):
        lane_table.row("tt", lane_table.figures(log), log)


def test_garbled_figure_fails(tmp_path):
    log = write(tmp_path, "tt", LOG.replace("bits = 128", "bits = many"))
    with pytest.raises(SystemExit):
        lane_table.figures(log)


def test_missing_run_fails(tmp_path):
    write(tmp_path, "tt", LOG)
    with pytest.raises(SystemExit, match="missing"):
        lane_table.build(tmp_path, "a test")
