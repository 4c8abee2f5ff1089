"""Tests of the lane bench's deck text and of its own small measurements
(benches/lane.py): loads, supply signs, the word generator's bit order, the stop
legs that align the compare window, the code pins, the carve windows and the
clk312 edge check. No simulator runs: the deck is written and read as text.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402

HEADER = "* corner header stand-in\n.param vdd=1.2\n.param vcc=2.5\n"
NETLIST = "* cells stand-in\n"


def deck(pre=0, post=5, dci=32, dcq=30, vdd=1.2, tmp="/nonexistent"):
    return lane.deck(HEADER, NETLIST, pre, post, dci, dcq, Path(tmp), vdd)


def lines_starting(text, word):
    return [l for l in text.splitlines() if l.split()[:1] == [word]]


# ------------------------------------------------------------- loads and supplies

def test_far_end_is_50_ohm_to_vcc_and_180_ff_per_side():
    text = deck()
    assert lines_starting(text, "rtp") == ["rtp farp vterm 50"]
    assert lines_starting(text, "rtn") == ["rtn farn vterm 50"]
    assert lines_starting(text, "cfp") == ["cfp farp 0 180f"]
    assert lines_starting(text, "cfn") == ["cfn farn 0 180f"]
    assert lines_starting(text, "xch") == ["xch txp txn farp farn channel14"]
    # the termination supply sits at vcc
    assert re.search(r"^vterm vterm 0 pwl\(0 0 \S+ \{vcc\}\)$", text, re.M)


def test_supplies_have_their_plus_terminal_on_the_rail():
    # energy is computed from -i(vvcc) - i(vterm) and -i(vvdd): that is the current
    # each source delivers only if its + terminal is the rail and - is ground
    text = deck()
    for name, rail in (("vvcc", "vcc"), ("vvdd", "vdd"), ("vterm", "vterm")):
        (line,) = lines_starting(text, name)
        assert line.split()[1:3] == [rail, "0"], line
    assert "i(vvcc)" in text and "i(vvdd)" in text and "i(vterm)" in text


def test_clock_pins_come_through_50_ohm_and_q_lags_i_by_one_ui():
    text = deck()
    for r, a, b in (("rip", "sip", "clkip"), ("rin", "sin", "clkin"),
                    ("rqp", "sqp", "clkqp"), ("rqn", "sqn", "clkqn")):
        assert lines_starting(text, r) == [f"{r} {a} {b} 50"]
    # fundamental of the Q pins: phase -90 degrees (100 ps of 400 ps); of I: 0
    (vip1,) = lines_starting(text, "vip1")
    (vqp1,) = lines_starting(text, "vqp1")
    (vqn1,) = lines_starting(text, "vqn1")
    assert vip1.endswith(" 0 0 -0.000)") or vip1.endswith(" 0 0 0.000)")
    assert vqp1.endswith(" 0 0 -90.000)")
    # n pins carry the inverse
    amp_p = float(vqp1.split()[4])
    amp_n = float(vqn1.split()[4])
    assert amp_p > 0 and amp_n == pytest.approx(-amp_p)


def test_clock_harmonics_make_a_trapezoid_of_the_stated_swing():
    # sum the three sine terms of the I p pin: +-150 mV about vcc - 0.3 V
    text = lane.clock_source("ip", "sip", +1, 0.0)
    terms = []
    for line in text.splitlines():
        m = re.search(r"sin\((\S+) (\S+) (\S+)g 0 0 (\S+)\)", line)
        terms.append((float(m.group(2)), float(m.group(3)) * 1e9, float(m.group(4))))
    t = np.linspace(0, 400e-12, 4001)
    v = sum(a * np.sin(2 * np.pi * f * t + np.radians(ph)) for a, f, ph in terms)
    # three harmonics: a plateau at 147.5 mV with a 168 mV ripple peak (Gibbs)
    plateau = v[(t > 50e-12) & (t < 150e-12)].mean()
    assert plateau == pytest.approx(0.1475, abs=0.002)
    assert v.max() == pytest.approx(0.168, abs=0.003)
    assert v.min() == pytest.approx(-0.168, abs=0.003)
    # the rising crossing at t = 0 reaches 80 % of the plateau within 10 to 25 ps
    assert 10e-12 < t[np.argmax(v > 0.8 * plateau)] < 25e-12
    # high over the first half period: 50 % duty, rising through 0 at t = 0
    assert np.all(v[100:1900] > 0) and np.all(v[2100:3900] < 0)


# -------------------------------------------------------- word generator and order

def _generator_bits(nwords):
    word, nxt = lane.prbs7_masks()
    state = [1] * 7                     # seed 0x7F: the seven bits before b[0] all 1
    out = []
    for _ in range(nwords):
        def xor(m):
            return sum(state[j] for j in range(7) if m >> j & 1) % 2
        out += [xor(m) for m in word]
        state = [xor(m) for m in nxt]
    return np.array(out, dtype=np.uint8)


def test_word_generator_sends_prbs7_with_word0_first():
    assert np.array_equal(_generator_bits(10), lane.sent_bits(320))


def test_word_generator_wires_bit_i_to_ser_d_i():
    text = lane.word_source(1.2)
    for i in range(32):
        assert f"adac{i} [wd{i}] [sd{i}] dacd" in text
        assert f"rd{i} sd{i} ser_d{i} 1k" in text
    # clocked by the IP's clk312 at vdd / 2, with a clock to q of its own
    assert "aclk [clk312] [dclk] adcclk" in text
    assert "in_low=0.6 in_high=0.6" in text
    assert text.count(" dclk null null ") == 7


def test_word_generator_refuses_a_zero_seed():
    with pytest.raises(ValueError):
        lane.word_source(1.2, seed=0)


# ------------------------------------------------------------ legs and alignment

def test_stop_legs_run_to_reset_then_three_edges_then_the_window():
    text = deck()
    ctl = text[text.index(".control"):]
    i_rst = ctl.index(f"stop when time > {lane.T_RST:g}")
    i_edge = ctl.index("stop when v(clk312) > 0.6")
    i_giveup = ctl.index(f"stop when time > {lane.T_GIVEUP:g}")
    i_fall = ctl.index("stop when v(clk312) < 0.6")
    i_edge2 = ctl.index("stop when v(clk312) > 0.6", i_fall)
    i_giveup2 = ctl.index(f"stop when time > {lane.T_GIVEUP2:g}")
    i_read = ctl.index("stop when time > $&t_read")
    i_fall3 = ctl.index("stop when v(clk312) < 0.6", i_read)
    i_edge3 = ctl.index("stop when v(clk312) > 0.6", i_fall3)
    i_giveup3 = ctl.index(f"stop when time > {lane.T_GIVEUP3:g}")
    i_end = ctl.index("stop when time > $&t_end")
    assert i_rst < i_edge < i_fall < i_edge2 < i_read < i_fall3 < i_edge3 < i_end
    assert i_rst < i_giveup < i_fall < i_giveup2 < i_read < i_giveup3 < i_end
    # every leg clears the stops of the one before it
    assert ctl.count("delete all") == 7
    m = re.search(r"let t_end = t_edge2 \+ (\S+)", ctl)
    t_after = float(m.group(1))
    # the compare needs N + MAX_LAG bits from t_first = t_edge2 + L_MIN - UI
    need = lane.L_MIN - lane.UI + (lane.N_COMPARE + lane.MAX_LAG) * lane.UI
    assert need < t_after < need + 3 * lane.UI
    assert lane.MAX_LAG * lane.UI > lane.L_MAX - lane.L_MIN


def test_xspice_parts_keep_the_default_truncation_error_control():
    # ngspice sets trtol to 1 when A devices are present unless xtrtol is set
    ctl = deck()[deck().index(".control"):]
    assert ctl.index("set xtrtol=7") < ctl.index("tran ")
    assert ".option klu" in deck()


def test_the_edge_threshold_follows_vdd():
    assert "stop when v(clk312) > 0.57" in deck(vdd=1.14)


# ---------------------------------------------------------------------- codes

@pytest.mark.parametrize("pre,post", [(0, 5), (5, 0), (3, 1)])
def test_codes_reach_their_own_pins(pre, post):
    text = deck(pre=pre, post=post)
    for b in range(8):   # thermometer pins: bit b is code > b
        assert f"rpre{b} ffe_pre{b} {'vddb' if pre > b else '0'} 1k" in text
        assert f"rpost{b} ffe_post{b} {'vddb' if post > b else '0'} 1k" in text


def test_duty_codes_of_i_and_q_are_separate():
    text = deck(dci=1, dcq=62)
    assert "rdci0 dcc_i0 vddb 1k" in text and "rdci5 dcc_i5 0 1k" in text
    assert "rdcq0 dcc_q0 0 1k" in text and "rdcq5 dcc_q5 vddb 1k" in text


@pytest.mark.parametrize("bad", [dict(pre=16), dict(post=-1), dict(dci=64), dict(dcq=2.5),
                                 dict(vdd=2.5)])
def test_bad_codes_and_supplies_raise(bad):
    with pytest.raises(ValueError):
        deck(**bad)


# --------------------------------------------------------------- carve windows

def _square(t, t_rise, period=400e-12, duty=0.5, edge=20e-12):
    """+-0.3 V trapezoid: rising crossing at t_rise + k period."""
    ph = np.mod(t - t_rise, period)
    hi = duty * period
    v = np.where(ph < hi, 0.3, -0.3)
    # linear ramps of `edge` centred on the crossings
    up = np.abs(ph) < edge / 2
    v = np.where(ph < edge / 2, 0.3 * ph / (edge / 2), v)
    v = np.where(ph > period - edge / 2, 0.3 * (ph - period) / (edge / 2), v)
    dn = np.abs(ph - hi) < edge / 2
    v = np.where(dn, -0.3 * (ph - hi) / (edge / 2), v)
    return v


def test_carve_windows_of_ideal_quadrature_are_one_ui_each():
    t = np.arange(0, 4e-9, 0.5e-12)
    w = lane.carve_windows(t, _square(t, 50e-12), _square(t, 150e-12), 0.2e-9, 3.8e-9)
    for k in range(4):
        assert w[f"window{k}_ps"] == pytest.approx(100.0, abs=0.5)
    assert w["iq_skew_ps"] == pytest.approx(0.0, abs=0.5)


def test_carve_windows_show_skew_and_duty_with_their_signs():
    t = np.arange(0, 4e-9, 0.5e-12)
    # Q 10 ps late: w0 grows by 10, w1 shrinks by 10, and so do w2 / w3
    w = lane.carve_windows(t, _square(t, 50e-12), _square(t, 160e-12), 0.2e-9, 3.8e-9)
    assert w["iq_skew_ps"] == pytest.approx(10.0, abs=0.5)
    assert w["window0_ps"] == pytest.approx(110.0, abs=0.5)
    assert w["window1_ps"] == pytest.approx(90.0, abs=0.5)
    assert w["window2_ps"] == pytest.approx(110.0, abs=0.5)
    assert w["window3_ps"] == pytest.approx(90.0, abs=0.5)
    # the other order: Q 10 ps early
    w = lane.carve_windows(t, _square(t, 50e-12), _square(t, 140e-12), 0.2e-9, 3.8e-9)
    assert w["iq_skew_ps"] == pytest.approx(-10.0, abs=0.5)
    assert w["window0_ps"] == pytest.approx(90.0, abs=0.5)
    # I at 55 % duty, Q at 50 %: w1 = I.Q longer by 20 ps, w3 = Ib.Qb shorter
    w = lane.carve_windows(t, _square(t, 50e-12, duty=0.55), _square(t, 150e-12),
                           0.2e-9, 3.8e-9)
    assert w["window1_ps"] == pytest.approx(120.0, abs=0.5)
    assert w["window2_ps"] == pytest.approx(80.0, abs=0.5)
    assert w["window0_ps"] == pytest.approx(100.0, abs=0.5)


def test_carve_windows_raise_without_a_clock():
    t = np.arange(0, 4e-9, 0.5e-12)
    with pytest.raises(ValueError):
        lane.carve_windows(t, np.full_like(t, 0.3), _square(t, 150e-12), 0.2e-9, 3.8e-9)


# --------------------------------------------------------------- clk312 edges

def _clk312(t, first, period=3.2e-9, vdd=1.2):
    ph = np.mod(t - first, period)
    v = np.where((t >= first) & (ph < period / 2), vdd, 0.0)
    return v


def test_clk312_edges_found_after_reset():
    t = np.arange(0, 20e-9, 1e-12)
    e = lane.clk312_edges(t, _clk312(t, 5.0e-9), 1.2)
    assert e[0] == pytest.approx(5.0e-9, abs=2e-12)
    assert np.allclose(np.diff(e), 3.2e-9, atol=2e-12)


def test_clk312_first_cycle_may_be_short_but_not_half():
    t = np.arange(0, 25e-9, 1e-12)
    v = _clk312(t, 8.0e-9)
    v[(t > 4.96e-9) & (t < 6.4e-9)] = 1.2          # a short first cycle, as seen at tt
    e = lane.clk312_edges(t, v, 1.2)
    assert e[0] == pytest.approx(4.96e-9, abs=2e-12)
    v = _clk312(t, 8.0e-9)
    v[(t > 6.8e-9) & (t < 7.2e-9)] = 1.2           # a runt 1.2 ns before the next edge
    with pytest.raises(ValueError):
        lane.clk312_edges(t, v, 1.2)
    v = _clk312(t, 8.0e-9)
    v[(t > 4.28e-9) & (t < 5.9e-9)] = 1.2          # a long first cycle, 3.72 ns, as seen at tt
    assert lane.clk312_edges(t, v, 1.2)[0] == pytest.approx(4.28e-9, abs=2e-12)
    v = _clk312(t, 10.0e-9)
    v[(t > 4.30e-9) & (t < 5.9e-9)] = 1.2          # 5.70 ns, as seen at ss_cold
    assert lane.clk312_edges(t, v, 1.2)[1] == pytest.approx(10.0e-9, abs=2e-12)


def test_clk312_at_a_wrong_rate_or_stopped_raises():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.clk312_edges(t, _clk312(t, 5.0e-9, period=1.6e-9), 1.2)
    with pytest.raises(ValueError):
        lane.clk312_edges(t, np.zeros_like(t), 1.2)


# ------------------------------------------------------------- capture step

def test_cap_sel_comes_from_a_source_through_1_kohm_and_starts_at_0():
    text = deck()
    assert lines_starting(text, "vcapsel") == ["vcapsel scapsel 0 dc 0"]
    assert lines_starting(text, "rcapsel") == ["rcapsel scapsel cap_sel 1k"]
    assert lines_starting(text, "ccapsel") == ["ccapsel cap_sel 0 40f"]
    assert lines_starting(text, "rlate") == ["rlate cap_late 0 1meg"]
    (dut,) = lines_starting(text, "xdut")
    ports = dut.split()[1:-1]
    i = ports.index("div_rst")
    assert ports[i + 1:i + 3] == ["cap_sel", "cap_late"]
    assert ports[-5:] == ["txp", "txn", "vcc", "vdd", "0"]


def test_cap_sel_step_reads_cap_late_after_the_second_edge_and_flips_on_1():
    text = deck(vdd=1.14)
    ctl = text[text.index(".control"):]
    # read T_CAP_READ after the second rising edge
    assert f"let t_read = t_edge1 + {lane.T_CAP_READ:g}" in ctl
    i_read = ctl.index("stop when time > $&t_read")
    i_let = ctl.index("let late1 = v(cap_late)[length(time)-1]")
    i_if = ctl.index("if late1 > 0.57")
    i_alter = ctl.index("alter vcapsel dc = 1.14")
    i_else = ctl.index("else", i_alter)
    i_edge3 = ctl.index("stop when v(clk312) > 0.57", i_else)
    i_end = ctl.index("stop when time > $&t_end")
    assert i_read < i_let < i_if < i_alter < i_else < i_edge3 < i_end
    # the step says what it set, on both branches, and reads cap_late again at edge 3
    assert ctl.index("echo lane_cap_sel = 1") < i_else < ctl.index("echo lane_cap_sel = 0")
    assert ctl.index("let late2 = v(cap_late)", i_edge3) < i_end
    (save,) = lines_starting(text, ".save")
    assert "v(cap_late)" in save.split()
    # the compare starts at word 3: after the change of cap_sel
    assert lane.S_FIRST == 96


def test_clk312_edges_allow_one_moved_period_at_the_cap_sel_change():
    t = np.arange(0, 30e-9, 1e-12)
    v = _clk312(t, 5.0e-9)
    # cap_sel changes at 9.2 ns: from the second edge (8.2 ns) on, clk312 is 400 ps later
    later = _clk312(t, 5.4e-9)
    v = np.where(t > 9.2e-9, later, v)
    with pytest.raises(ValueError):
        lane.clk312_edges(t, v, 1.2)
    e = lane.clk312_edges(t, v, 1.2, t_switch=9.2e-9)
    assert e[2] - e[1] == pytest.approx(3.6e-9, abs=2e-12)
    assert np.allclose(np.diff(e[2:]), 3.2e-9, atol=2e-12)
    # the change must lie between the second and the third edge
    with pytest.raises(ValueError):
        lane.clk312_edges(t, v, 1.2, t_switch=12.0e-9)
    # a period across the change far from 3.2 +- 0.4 ns still fails
    v2 = np.where(t > 9.2e-9, _clk312(t, 6.4e-9), _clk312(t, 5.0e-9))
    with pytest.raises(ValueError):
        lane.clk312_edges(t, v2, 1.2, t_switch=9.2e-9)
