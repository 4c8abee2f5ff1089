"""Tests of the lane bench's deck text and of its own small measurements
(benches/lane.py): loads, supply signs, the word generator's bit order, the start
(div_rst held, cap_sel static, one transient), the code pins, the carve windows, the
clk312 edge check and the compare window at the fixed latency, and the FFE codes' path
from the tap training to the deck's pins. No ngspice runs: the deck is written and read
as text, the waveforms are synthetic; the training's test runs the logic in Icarus.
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


def deck(pre=0, post=5, dci=32, dcq=30, vdd=1.2, cap_sel=0, tmp="/nonexistent", **kw):
    return lane.deck(HEADER, NETLIST, pre, post, dci, dcq, cap_sel, Path(tmp), vdd, **kw)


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


def _pin_wave(t, sign, delay, t_on, duty=50.0):
    """The waveform clock_pin's B source gives (its terms, evaluated here)."""
    dc, terms = lane.clock_terms(sign, duty, delay)
    run = dc + sum(a * np.sin(w * t + ph) for a, w, ph in terms)
    at0 = dc + sum(a * np.sin(ph) for a, w, ph in terms)
    return np.where(t < t_on, at0, run)


def test_clock_pins_come_through_50_ohm_and_q_lags_i_by_one_ui():
    text = deck()
    for r, a, b in (("rip", "sip", "clkip"), ("rin", "sin", "clkin"),
                    ("rqp", "sqp", "clkqp"), ("rqn", "sqn", "clkqn")):
        assert lines_starting(text, r) == [f"{r} {a} {b} 50"]
    # the lane's clocks run from the start (held until t_on = 0)
    for pin, d in (("bip", lane.T_I_RISE), ("bqp", lane.T_I_RISE + lane.UI)):
        (line,) = lines_starting(text, pin)
        assert "time < 0.000000e+00" in line
        assert "min(time" not in line           # no ramp: they sit around vcc - 0.3 V
    (bip,) = lines_starting(text, "bip")
    (bin_,) = lines_starting(text, "bin")
    # the n pin carries the inverse: every term's amplitude with the other sign
    amp_p = [x.split("*")[0] for x in bip.split(":")[1].split()[1:] if "*sin(" in x]
    amp_n = [x.split("*")[0] for x in bin_.split(":")[1].split()[1:] if "*sin(" in x]
    assert amp_p and [float(a) for a in amp_p] == [-float(a) for a in amp_n]
    t = np.arange(0, 3e-9, 0.5e-12)
    vi = _pin_wave(t, +1, lane.T_I_RISE, 0.0)
    vq = _pin_wave(t, +1, lane.T_I_RISE + lane.UI, 0.0)
    ri = lane.rising(t, vi)
    rq = lane.rising(t, vq)
    assert np.allclose(np.mod(ri - lane.T_I_RISE + 1e-12, lane.T_CLK), 1e-12, atol=0.5e-12)
    assert rq[1] - ri[ri < rq[1]][-1] == pytest.approx(lane.UI, abs=0.5e-12)


def test_a_held_clock_starts_without_a_step_and_a_ramped_one_rises_with_vcc():
    t_on = 8 * lane.T_CLK
    t = np.arange(0, t_on + 2e-9, 0.25e-12)
    for d in (lane.T_I_RISE, lane.T_I_RISE + lane.UI):
        v = _pin_wave(t, +1, d, t_on)
        # I and Q are high while held, on the plateau (EMF about +295 mV with ripple)
        held = v[t < t_on]
        assert np.all(held > 0.24) and np.ptp(held) == 0
        # at t_on the running waveform takes the held value: no step
        k = np.searchsorted(t, t_on)
        assert abs(v[k] - v[k - 1]) < 2e-3
    line = lane.clock_pin("ip", "sip", +1, lane.T_I_RISE, 0.0, mid="{vcc-0.15}", ramp=0.5e-9)
    assert line.rstrip().endswith("* min(time / 5.000000e-10, 1)")
    assert line.startswith("bip sip 0 v = ({vcc-0.15} + ")
    with pytest.raises(ValueError):
        lane.clock_pin("ip", "sip", +1, lane.T_I_RISE, 1.05e-9)   # not a whole period
    with pytest.raises(ValueError):
        lane.clock_terms(0)
    with pytest.raises(ValueError):
        lane.clock_terms(+1, duty=60.0)          # outside the specification's 45 to 55 %


def test_clock_pins_swing_600_mvppd_at_the_pins_and_keep_the_duty():
    # EMF +-300 mV a pin behind 50 ohm into clk_in's 50 ohm a side: +-150 mV at the pin
    t = np.arange(0, 4 * lane.T_CLK, 0.1e-12)
    for duty in (45.0, 50.0, 55.0):
        v = _pin_wave(t, +1, 0.0, 0.0, duty)
        plateau = v[(t > 0.1 * lane.T_CLK) & (t < (duty / 100 - 0.1) * lane.T_CLK)].mean()
        assert plateau == pytest.approx(0.295, abs=0.01)
        r = lane.rising(t, v)
        f = lane.rising(t, -v)
        high = f[f > r[0]][0] - r[0]
        assert high / lane.T_CLK * 100 == pytest.approx(duty, abs=0.05)
    # 45 % and 55 % are not the same clock (both orders)
    assert not np.allclose(_pin_wave(t, +1, 0.0, 0.0, 45.0), _pin_wave(t, +1, 0.0, 0.0, 55.0))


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


# ----------------------------------------------------------------- the start

def control(text):
    return text[text.index(".control"):]


def test_one_transient_from_power_up_stopped_once_at_the_first_clk312_edge():
    text = deck(vdd=1.14)
    ctl = control(text)
    trans = [l for l in ctl.splitlines() if l.split()[:1] == ["tran"]]
    assert len(trans) == 1
    f = trans[0].split()
    # tran tstep tstop 0 tmax uic: the largest step given, at most to T_STOP, from 0 V
    assert float(f[4]) == pytest.approx(lane.T_MAX_STEP)
    assert float(f[2]) == pytest.approx(lane.T_STOP)
    assert f[-1] == "uic"
    # one stop, at the first rising edge of clk312 (vdd / 2), set before the transient
    i_edge = ctl.index("stop when v(clk312) > 0.57")
    i_tran = ctl.index("tran ")
    assert i_edge < i_tran
    assert ctl.count("stop when") == 2 and ctl.count("resume") == 1
    # then the run goes on for T_AFTER_EDGE and ends
    m = re.search(r"let t_end = t_edge \+ (\S+)", ctl)
    assert float(m.group(1)) == pytest.approx(lane.T_AFTER_EDGE)
    assert i_tran < ctl.index("stop when time > $&t_end") < ctl.index("resume")
    for word in ("alter", "uic\nresume"):
        assert word not in ctl
    # T_STOP bounds it: the slowest start allowed, then T_AFTER_EDGE
    assert lane.T_STOP == pytest.approx(lane.T_REL + lane.T_FIRST_MAX + lane.T_AFTER_EDGE)
    # the power-up run has no stop
    pu = control(deck(t_stop=lane.T_REL + 3e-9))
    assert "stop when" not in pu and "resume" not in pu
    # the supplies ramp from 0 (the DC operating point does not converge)
    for name in ("vvcc", "vvdd", "vterm", "vvddb"):
        (line,) = lines_starting(text, name)
        assert re.search(rf"pwl\(0 0 {lane.T_RAMP:g} \{{v(cc|dd)\}}\)$", line), line


def test_div_rst_is_held_from_the_start_and_released_once_at_t_rel():
    text = deck()
    (line,) = lines_starting(text, "vrst")
    pts = re.search(r"pwl\((.*)\)", line).group(1).split()
    # (0, 0) (T_RAMP, vdd) (T_REL, vdd) (T_REL + 100 ps, 0): high with vdd, one fall
    assert pts[:2] == ["0", "0"]
    assert float(pts[2]) == pytest.approx(lane.T_RAMP) and pts[3] == "{vdd}"
    assert float(pts[4]) == pytest.approx(lane.T_REL) and pts[5] == "{vdd}"
    assert float(pts[6]) == pytest.approx(lane.T_REL + 100e-12) and pts[7] == "0"
    assert len(pts) == 8
    assert lines_starting(text, "rrst") == ["rrst srst div_rst 1k"]
    assert lane.T_RAMP < lane.T_REL


@pytest.mark.parametrize("cap_sel", [0, 1])
def test_cap_sel_is_static_from_the_start(cap_sel):
    text = deck(vdd=1.14, cap_sel=cap_sel)
    (line,) = lines_starting(text, "vcapsel")
    pts = re.search(r"pwl\((.*)\)", line).group(1).split()
    # it follows vdd up with the supplies and then stays: two points, no later change
    assert len(pts) == 4 and pts[:2] == ["0", "0"]
    assert float(pts[2]) == pytest.approx(lane.T_RAMP)
    assert float(pts[3]) == pytest.approx(1.14 * cap_sel)
    assert lines_starting(text, "rcapsel") == ["rcapsel scapsel cap_sel 1k"]
    assert lines_starting(text, "ccapsel") == ["ccapsel cap_sel 0 40f"]
    assert "alter" not in control(text)
    (dut,) = lines_starting(text, "xdut")
    ports = dut.split()[1:-1]
    i = ports.index("div_rst")
    assert ports[i + 1:i + 3] == ["cap_sel", "cap_late"]
    assert ports[-5:] == ["txp", "txn", "vcc", "vdd", "0"]


def test_cap_sel_must_be_0_or_1():
    for bad in (2, -1, True, 0.5):
        with pytest.raises(ValueError):
            deck(cap_sel=bad)


def test_the_compare_starts_at_word_1_and_the_run_is_long_enough():
    # word 1 (bits 32 ..) is launched by the first clk312 edge after the release
    assert lane.S_FIRST == 32 and lane.N_COMPARE >= 127
    # after that edge the run covers the pipeline's latency at its longest to the pads
    # and the compare with the eye scan's UI on each side as it leaves the pads; the far
    # end's last sample needs the pads until the channel's first arrival before it
    need = (2 * lane.T_625 + lane.CMOS_MAX + lane.T_CAP + lane.L_CML * lane.UI
            + lane.T_OUT + (lane.N_COMPARE + 2) * lane.UI) - lane.T_FIRST_ARRIVAL
    assert need < lane.T_AFTER_EDGE <= need + 0.3e-9
    # and not the channel's delay itself (the far end is replayed from the pads)
    assert lane.T_AFTER_EDGE < need + lane.T_FIRST_ARRIVAL - 1.5e-9
    # a shortened debugging run ends as much earlier
    assert lane.stop_time(32) == pytest.approx(lane.T_STOP - 96 * lane.UI)
    assert lane.after_edge(32) == pytest.approx(lane.T_AFTER_EDGE - 96 * lane.UI)
    assert "t_edge + %g" % lane.after_edge(32) in control(deck(nbits=32))
    with pytest.raises(ValueError):
        deck(nbits=8)


def test_xspice_parts_keep_the_default_truncation_error_control():
    # ngspice sets trtol to 1 when A devices are present unless xtrtol is set
    ctl = control(deck())
    assert ctl.index("set xtrtol=7") < ctl.index("tran ")
    assert ".option klu" in deck()
    assert lane.TOLERANCES in deck()


def test_the_saved_vectors_are_written_in_the_order_read():
    text = deck()
    (wr,) = [l for l in control(text).splitlines() if l.startswith("wrdata")]
    assert wr.split()[2:] == [v for _, v in lane.WAVES]
    (save,) = lines_starting(text, ".save")
    assert save.split()[1:] == [v for _, v in lane.WAVES]


def test_the_bench_adds_no_transistor():
    # every x instance of the deck's own lines is the IP or the channel
    text = deck()
    body = text[text.index("* ---- supplies"):text.index(".control")]
    xs = [l.split()[-1] for l in body.splitlines() if l[:1] == "x"]
    assert sorted(set(xs)) == ["channel14", "qc_tx"]
    assert not [l for l in body.splitlines() if l[:1] in ("m", "q")]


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
    return np.where((t >= first) & (ph < period / 2), vdd, 0.0)


def test_clk312_edges_found_after_the_release():
    t = np.arange(0, 20e-9, 1e-12)
    e, first = lane.clk312_edges(t, _clk312(t, 3.0e-9), 1.2, 2.05e-9)
    assert first == 0
    assert e[0] == pytest.approx(3.0e-9, abs=2e-12)
    assert np.allclose(np.diff(e), 3.2e-9, atol=2e-12)


def test_clk312_regular_edges_start_after_a_runt_and_in_time():
    t = np.arange(0, 25e-9, 1e-12)
    v = _clk312(t, 4.0e-9)
    v[(t > 3.0e-9) & (t < 3.5e-9)] = 1.2          # a runt 1 ns before the first edge
    e, first = lane.clk312_edges(t, v, 1.2, 2.05e-9)
    # the runt counts (the word generator advances on it): the regular run starts at
    # the second edge, so the first word compared is word 2
    assert first == 1 and e[0] == pytest.approx(3.0e-9, abs=2e-12)
    assert e[first] == pytest.approx(4.0e-9, abs=2e-12)
    with pytest.raises(ValueError, match="beyond"):  # regular edges 7.95 ns late
        lane.clk312_edges(t, _clk312(t, 10.0e-9), 1.2, 2.05e-9)
    v = _clk312(t, 3.0e-9)
    v[(t > 20.0e-9) & (t < 20.2e-9)] = 0.0        # a missed edge near the end
    with pytest.raises(ValueError, match="to the end"):
        lane.clk312_edges(t, v, 1.2, 2.05e-9)
    v = _clk312(t, 3.0e-9)
    v[(t > 1.0e-9) & (t < 1.2e-9)] = 1.2          # a rise while div_rst still holds
    with pytest.raises(ValueError, match="held"):
        lane.clk312_edges(t, v, 1.2, 2.05e-9)


def test_clk312_at_a_wrong_rate_or_stopped_raises():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.clk312_edges(t, _clk312(t, 3.0e-9, period=1.6e-9), 1.2, 2.05e-9)
    with pytest.raises(ValueError):
        lane.clk312_edges(t, np.zeros_like(t), 1.2, 2.05e-9)


def test_release_time_is_the_one_fall_of_div_rst():
    t = np.arange(0, 5e-9, 1e-12)
    rst = np.interp(t, [0, 0.5e-9, 2.0e-9, 2.1e-9, 5e-9], [0, 1.2, 1.2, 0, 0])
    assert lane.release_time(t, rst, 1.2) == pytest.approx(2.05e-9, abs=2e-12)
    with pytest.raises(ValueError):
        lane.release_time(t, np.full_like(t, 1.2), 1.2)


# ---------------------------------------------- the compare window (fixed latency)

UI = lane.UI


def _timing(t0=3.1e-9, d312=0.30e-9, cmos=0.45e-9, cap_phase=0.0, i_lead=50e-12,
            dcml=40e-12):
    """Synthetic edges: ck625 rising every 1.6 ns with one at t0 - d312; the CMOS replica
    rises `cmos` after every rising ck625 edge (and falls 800 ps later); a data stream
    changes at cml_ser2's input dcml after every change of the replica, another one 30 ps
    later; capture edges every 800 ps; I at the carve pins rising every 400 ps, i_lead
    before each capture."""
    e0 = t0 - d312
    ck = e0 + np.arange(-2, 12) * lane.T_625
    rep = ck + cmos
    both = np.sort(np.concatenate([rep, rep + lane.T_CAP]))
    changes = np.concatenate([both + dcml + 30e-12, both + dcml])   # unsorted on purpose
    caps = e0 + cap_phase + np.arange(-4, 24) * lane.T_CAP
    i_r = np.sort(np.concatenate([caps, caps + lane.T_CLK])) - i_lead
    return t0, ck, rep, changes, caps, i_r


def test_compare_window_follows_the_pipeline():
    # replica rise 0.45 ns after e2 = e0 + 3.2 ns, the first stream change 40 ps later;
    # capture edges at e0 + k 0.8 ns, so the group is taken at e0 + 4.0 ns (setup 310 ps,
    # hold 490 ps)
    t0, ck, rep, changes, caps, i_r = _timing()
    w = lane.compare_window(t0, ck, rep, changes, caps, i_r)
    e0 = t0 - 0.30e-9
    assert w["e0"] == pytest.approx(e0)
    assert w["e2"] == pytest.approx(e0 + 3.2e-9)
    assert w["t_r"] == pytest.approx(e0 + 3.65e-9)
    assert w["t_c"] == pytest.approx(e0 + 3.69e-9)
    assert w["t_cap"] == pytest.approx(e0 + 4.0e-9)
    assert w["setup_s"] == pytest.approx(310e-12) and w["hold_s"] == pytest.approx(490e-12)
    assert w["t_i"] == pytest.approx(e0 + 4.0e-9 - 50e-12)
    assert w["t_window"] == pytest.approx(w["t_i"] + lane.L_CML * UI + lane.T_OUT)


def test_compare_window_moves_by_whole_capture_periods_with_the_cmos_delay():
    # a slower CMOS side before the same capture edge keeps the window; past it (0.45
    # -> 0.95 ns) the group is taken one capture period (8 UI) later: the latency is
    # set by the edges, not a constant from t0
    t0, ck, rep, ch, caps, i_r = _timing(cmos=0.45e-9)
    a = lane.compare_window(t0, ck, rep, ch, caps, i_r)
    t0, ck, rep, ch, caps, i_r = _timing(cmos=0.70e-9)
    b = lane.compare_window(t0, ck, rep, ch, caps, i_r)
    assert b["t_window"] - a["t_window"] == pytest.approx(0.0)
    t0, ck, rep, ch, caps, i_r = _timing(cmos=0.95e-9)
    b = lane.compare_window(t0, ck, rep, ch, caps, i_r)
    assert b["t_window"] - a["t_window"] == pytest.approx(lane.T_CAP)
    # with the capture phase moved 400 ps (the other cap_sel), the same arrival is
    # taken 400 ps later
    t0, ck, rep, ch, caps, i_r = _timing(cmos=0.45e-9, cap_phase=0.4e-9)
    c = lane.compare_window(t0, ck, rep, ch, caps, i_r)
    assert c["t_window"] - a["t_window"] == pytest.approx(0.4e-9)


def test_compare_window_refuses_an_ambiguous_capture():
    # the group arrives 20 ps before a capture edge: which edge takes it is open
    t0, ck, rep, ch, caps, i_r = _timing(cmos=0.75e-9, dcml=30e-12)
    with pytest.raises(ValueError, match="open"):
        lane.compare_window(t0, ck, rep, ch, caps, i_r)
    # and 20 ps after one
    t0, ck, rep, ch, caps, i_r = _timing(cmos=0.01e-9, dcml=10e-12)
    with pytest.raises(ValueError, match="open"):
        lane.compare_window(t0, ck, rep, ch, caps, i_r)
    # no replica change within CMOS_MAX: the CMOS side is stopped
    t0, ck, rep, ch, caps, i_r = _timing()
    with pytest.raises(ValueError, match="replica"):
        lane.compare_window(t0, ck, np.array([0.1e-9]), ch, caps, i_r)


def test_compare_window_takes_the_group_after_the_replica_not_the_one_before():
    # the CMOS side slow (0.9 ns): the group before (from ck625's falling edge) reaches
    # cml_ser2 after e2 too, but before the replica's rise; it is not taken for word 1
    t0, ck, rep, ch, caps, i_r = _timing(cmos=0.9e-9, dcml=60e-12)
    w = lane.compare_window(t0, ck, rep, ch, caps, i_r)
    e0 = t0 - 0.30e-9
    assert np.any((ch > w["e2"]) & (ch < w["t_r"]))
    assert w["t_c"] == pytest.approx(e0 + 3.2e-9 + 0.96e-9)


def test_compare_window_needs_a_stream_change_after_the_replica():
    t0, ck, rep, ch, caps, i_r = _timing()
    e2 = t0 - 0.30e-9 + 3.2e-9
    gone = ch[(ch < e2 + 0.45e-9) | (ch > e2 + 0.45e-9 + lane.T_CAP / 2)]
    with pytest.raises(ValueError, match="no data stream"):
        lane.compare_window(t0, ck, rep, gone, caps, i_r)
    # a change only later than T_CAP / 2 after the replica is the next group's
    late = np.concatenate([gone, [e2 + 0.45e-9 + lane.T_CAP / 2 + 10e-12]])
    with pytest.raises(ValueError, match="no data stream"):
        lane.compare_window(t0, ck, rep, late, caps, i_r)


def _far_end(sent, t_first, ui=UI):
    """A far end that carries sent[k] over [t_first + k ui, + ui), +-0.1 V, 20 ps ramps."""
    n = len(sent)
    tb = t_first + np.arange(n + 1) * ui
    t = np.concatenate([[t_first - 5 * ui], np.ravel(np.column_stack([tb[:-1] + 10e-12,
                                                                      tb[1:] - 10e-12])),
                        [t_first + (n + 5) * ui]])
    lv = 0.2 * sent - 0.1
    v = np.concatenate([[lv[0]], np.repeat(lv, 2), [lv[-1]]])
    return t, v


@pytest.mark.parametrize("slip", [0, 1, -1])
def test_the_compare_at_the_fixed_latency_fails_a_bit_slip(slip):
    # the far end carries bit 32 where the pipeline puts it, or one bit later / earlier
    t0, ck, rep, ch, caps, i_r = _timing()
    w = lane.compare_window(t0, ck, rep, ch, caps, i_r)
    bits = lane.sent_bits(lane.S_FIRST + 140)
    start = w["t_window"] + slip * UI
    t, v = _far_end(bits[lane.S_FIRST - 4:], start - 4 * UI)
    sent = bits[lane.S_FIRST:lane.S_FIRST + lane.N_COMPARE]
    r = lane.lanemeas.measure_eye_fixed(t, v, sent, w["t_window"], UI, lane.N_COMPARE)
    if slip == 0:
        assert r["errors"] == 0 and r["eye_width_ui"] > 0.7
        assert 0.3 * UI < r["phase_s"] < 0.7 * UI
    else:
        assert r["errors"] > 10 and r["eye_width_ui"] == 0.0


def test_capture_margins_take_the_worst_stream_either_way():
    caps = np.arange(0, 10) * 0.8e-9
    a = caps[1:] - 0.3e-9                     # 300 ps before each capture
    b = caps[1:] - 0.6e-9                     # 200 ps after the one before
    s, h = lane.capture_margins(caps, [a, b], 0.8e-9, 6.5e-9)
    assert s == pytest.approx(300e-12) and h == pytest.approx(200e-12)
    s2, h2 = lane.capture_margins(caps, [b, a], 0.8e-9, 6.5e-9)
    assert (s2, h2) == (s, h)
    with pytest.raises(ValueError):
        lane.capture_margins(caps, [a], 20e-9, 30e-9)


# ------------------------------------------------- the codes' path up to the deck

class _DeckWritten(Exception):
    pass


def test_the_lane_takes_its_ffe_codes_from_the_training(tmp_path, monkeypatch):
    """A dry run of lane.main up to the deck: the model's block runs are replaced by a
    synthetic channel whose full search gives other codes than the training; the
    training itself runs (the partner through the real logic in Icarus); the deck's
    code pins carry the trained codes. No ngspice runs."""
    import numpy as np
    real_bench = lane._bench_module
    box = {}

    def fake_bench(name):
        mod = real_bench(name)
        if name == "model":
            ui, dt = 100e-12, 10e-12
            t = np.arange(-30, 400) * dt
            def tri(k):
                return np.clip(1 - np.abs(t - k * ui) / (0.5 * ui), 0, None)
            p = 1.0 * tri(0) + 0.15 * tri(-1) + 0.3 * tri(1)
            resp = mod.TapResponses(t, {"main": 10e-3 * p, "pre": -10e-3 * p,
                                        "post": -10e-3 * p}, ui)
            best = mod.choose_codes(resp, 1.0, mod.SIGMA_V, mod.SIGMA_T, mod.BER)
            # a stand-in search result that the training must not take
            search = dict(best, pre=0, post=0)
            monkeypatch.setattr(mod, "lane_model", lambda h, n, d, vdd, vcc: mod.LaneModel(
                0, 0, resp, None, search=search))
            box["model"] = mod
        if name == "dcc":
            monkeypatch.setattr(mod, "find_codes", lambda *a, **k: {"code_i": 30, "code_q": 33})
        return mod

    def fake_run(text, run_dir, name="deck", timeout_s=0, progress=None):
        box["deck"] = text
        raise _DeckWritten

    monkeypatch.setattr(lane, "_bench_module", fake_bench)
    monkeypatch.setattr(lane.spicekit, "header", lambda c: HEADER)
    monkeypatch.setattr(lane.spicekit, "leaf_netlist", lambda c, d: _stub(tmp_path, c))
    monkeypatch.setattr(lane.spicekit, "run", fake_run)
    with pytest.raises(_DeckWritten):
        lane.main(["--corner", "tt", "--dir", str(tmp_path / "lane"), "--cap-sel", "0"])
    trace = (tmp_path / "lane" / "model" / "train_trace.txt").read_text().splitlines()
    last = trace[-1].split()
    pre, post = int(last[2]), int(last[3])
    assert last[1] == "3" and (pre, post) != (0, 0)     # ended by done, not the stand-in
    text = box["deck"]
    for b in range(8):
        assert f"rpre{b} ffe_pre{b} {'vddb' if pre > b else '0'} 1k" in text
        assert f"rpost{b} ffe_post{b} {'vddb' if post > b else '0'} 1k" in text
    assert "rdci0 dcc_i0 0 1k" in text and "rdcq0 dcc_q0 vddb 1k" in text   # 30 and 33


def _stub(tmp_path, cell):
    p = tmp_path / f"{cell}.spice"
    p.write_text(f"* {cell} stand-in\n")
    return p


# ------------------------------------------- after the bring-up: the detectors off

def test_the_detector_enables_are_held_low_and_wired_to_their_pins():
    text = deck()
    assert lines_starting(text, "rcapdeten") == ["rcapdeten cap_det_en 0 1k"]
    assert lines_starting(text, "rdccdeten") == ["rdccdeten dcc_det_en 0 1k"]
    (dut,) = lines_starting(text, "xdut")
    ports = dut.split()[1:-1]
    i = ports.index("cap_late")
    assert ports[i + 1:i + 3] == ["cap_det_en", "dcc_det_en"]
    # every port of qc_tx is wired: as many as the subcircuit has
    sub = (lane.ROOT / "spice" / "qc_tx.spice").read_text()
    head = re.search(r"^\.subckt qc_tx\s*\n((?:\+.*\n)+)", sub, re.M).group(1)
    names = head.replace("+", " ").split()
    assert len(names) == len(ports) and names.index("cap_det_en") == i + 1


def test_the_lane_reads_the_cmos_replica_not_the_detectors_and_needs_bias_sw():
    names = [n for n, _ in lane.WAVES]
    assert "qr" in names and dict(lane.WAVES)["qr"] == "v(xdut.qr)"
    assert not any("xcap" in v for _, v in lane.WAVES)     # the detector is off
    assert "cap_late" not in names
    assert "bias_sw" in lane.CELLS


def test_under_signoff_a_netlist_without_bias_sw_fails_with_its_name(tmp_path, monkeypatch):
    header = tmp_path / "h.sp"
    header.write_text(HEADER)
    net = tmp_path / "n.sp"
    net.write_text("".join(f".subckt {c} a b\n.ends\n" for c in lane.CELLS if c != "bias_sw"))
    for k, v in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": net, "SIGNOFF_DIR": tmp_path,
                 "SIGNOFF_VDD": "1.2", "SIGNOFF_VCC": "2.5", "SIGNOFF_TEMP": "27",
                 "SIGNOFF_SEED": "", "SIGNOFF_CORNER": "tt"}.items():
        monkeypatch.setenv(k, str(v))
    with pytest.raises(ValueError, match="no bias_sw"):
        lane.main([])
