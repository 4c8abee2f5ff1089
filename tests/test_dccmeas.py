"""Tests of the duty and crossing measurements (benches/dccmeas.py).

Every signal is synthetic, with its answer known from its construction: trapezoid
clocks whose zero crossings sit exactly where the duty puts them. No simulator runs.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dccmeas as dm  # noqa: E402

T = 400e-12
EDGE = 20e-12


def clock(duty: float, periods: int = 8, delay: float = 0.0, amp: float = 0.3,
          step: float = 1e-12, edge: float = EDGE):
    """Trapezoid p - n of `duty` (fraction): rises through 0 at delay + k T, falls
    through 0 at delay + k T + duty T, linear edges `edge` long centred on them."""
    pts_t, pts_v = [], []
    for k in range(-1, periods + 1):
        r = delay + k * T
        f = r + duty * T
        pts_t += [r - edge / 2, r + edge / 2, f - edge / 2, f + edge / 2]
        pts_v += [-amp, amp, amp, -amp]
    t = np.arange(0.0, periods * T, step)
    return t, np.interp(t, pts_t, pts_v)


def test_duty_45_trapezoid():
    t, v = clock(0.45)
    assert dm.duty(t, v) == pytest.approx(45.0, abs=0.01)


def test_duty_swapped_pn_is_55():
    t, v = clock(0.45)
    assert dm.duty(t, -v) == pytest.approx(55.0, abs=0.01)


def test_duty_55_and_a_factor_of_two():
    t, v = clock(0.55)
    assert dm.duty(t, v) == pytest.approx(55.0, abs=0.01)
    t2, v2 = clock(0.225)
    assert dm.duty(t2, v2) == pytest.approx(22.5, abs=0.01)


def test_crossing_times_and_edges():
    t, v = clock(0.45, periods=4, delay=50e-12)
    rise, fall = dm.crossings(t, v)
    assert rise[:3] == pytest.approx([50e-12, 450e-12, 850e-12], abs=0.05e-12)
    assert fall[:3] == pytest.approx([230e-12, 630e-12, 1030e-12], abs=0.05e-12)


def test_period():
    t, v = clock(0.5)
    assert dm.period(t, v) == pytest.approx(T, rel=1e-4)


def test_average_of_a_clock():
    # +-0.3 V with symmetric edges: the mean is 0.3 (2 duty - 1)
    t, v = clock(0.45)
    assert dm.average(t, v) == pytest.approx(0.3 * (2 * 0.45 - 1), abs=2e-4)
    t, v = clock(0.55)
    assert dm.average(t, v) == pytest.approx(0.3 * (2 * 0.55 - 1), abs=2e-4)


def test_skew_both_orders():
    t, vi = clock(0.5, delay=0.0)
    _, vq_late = clock(0.5, delay=T / 4 + 3e-12)
    _, vq_early = clock(0.5, delay=T / 4 - 5e-12)
    assert dm.skew(t, vi, vq_late) == pytest.approx(3e-12, abs=0.1e-12)
    assert dm.skew(t, vi, vq_early) == pytest.approx(-5e-12, abs=0.1e-12)


def test_duty_from_t_from():
    t, v = clock(0.45, periods=8)
    assert dm.duty(t, v, t_from=2 * T - 1e-12) == pytest.approx(45.0, abs=0.01)


def test_too_few_crossings_raise():
    t, v = clock(0.45, periods=1)
    with pytest.raises(ValueError, match="rising crossings"):
        dm.duty(t, v)
    with pytest.raises(ValueError):
        dm.period(t, v)
    flat = np.full(100, 0.1)
    with pytest.raises(ValueError):
        dm.average(np.arange(100.0), flat)


def test_garbled_inputs_raise():
    t, v = clock(0.45)
    with pytest.raises(ValueError, match="equal length"):
        dm.duty(t, v[:-1])
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        dm.duty(t, bad)
    back = t.copy()
    back[20] = back[19]
    with pytest.raises(ValueError, match="increase"):
        dm.duty(back, v)


def test_read_wrdata(tmp_path):
    t, v = clock(0.45, periods=3)
    p = tmp_path / "w.txt"
    np.savetxt(p, np.column_stack([t, v, t, -v]))
    tt, (a, b) = dm.read_wrdata(p, 2)
    assert dm.duty(tt, a) == pytest.approx(45.0, abs=0.01)
    assert dm.duty(tt, b) == pytest.approx(55.0, abs=0.01)
    with pytest.raises(ValueError, match="columns"):
        dm.read_wrdata(p, 3)
    with pytest.raises(ValueError, match="no waveform"):
        dm.read_wrdata(tmp_path / "missing.txt", 2)
    # a repeated time point (ngspice at a breakpoint) keeps the last row; times that
    # go back raise
    r = tmp_path / "r.txt"
    rows = np.column_stack([t, v, t, -v])
    np.savetxt(r, np.insert(rows, 6, rows[5] + [0, 1, 0, 1], axis=0))
    tr, (ar, _) = dm.read_wrdata(r, 2)
    assert tr.size == t.size and ar[5] == pytest.approx(v[5] + 1)
    back = tmp_path / "b.txt"
    np.savetxt(back, np.insert(rows, 5, rows[2], axis=0))
    with pytest.raises(ValueError, match="go back"):
        dm.read_wrdata(back, 2)
    q = tmp_path / "g.txt"
    q.write_text("1 2 3\nfoo bar\n")
    with pytest.raises(ValueError):
        dm.read_wrdata(q, 2)


# ------------------------------------------------ comparator thresholds and the model

import strongarm_tran as sat  # noqa: E402
import clkpath  # noqa: E402
import dcc  # noqa: E402


def decisions(o_mv: float, r_mv: float, vdd: float = 1.2):
    """dec waveform of a comparator with offset o (follows the swap) and residual r:
    swap 0: dec = [vd + r + o > 0]; swap 1: dec = [-(vd + r) + o > 0]."""
    tm = sat.timing()
    lag = sat.TAU_LPF * 2 * sat.VR / (sat.NPAIRS * sat.PAIR)
    t, v = [0.0], [0.0]
    for k, tr in enumerate(tm["clk_rise"]):
        vd = sat.ramp_vd(tr) - lag
        x = vd + r_mv * 1e-3
        bit = (x + o_mv * 1e-3 > 0) if k % 2 == 0 else (-x + o_mv * 1e-3 > 0)
        t += [tr + 0.2e-9, tr + 0.25e-9]
        v += [v[-1], vdd if bit else 0.0]
    t.append(tm["read"][-1] + 1e-9)
    v.append(v[-1])
    return np.array(t), np.array(v)


@pytest.mark.parametrize("o_mv,r_mv", [(5.0, -3.0), (-3.0, 5.0), (-8.0, -2.0)])
def test_thresholds_recover_offset_and_residual(o_mv, r_mv):
    t, dec = decisions(o_mv, r_mv)
    res = sat.thresholds(t, dec, 1.2)
    step = 2 * sat.VR * 1e3 / sat.NPAIRS
    assert res["offset_mv"] == pytest.approx(o_mv, abs=step)
    assert res["residual_mv"] == pytest.approx(r_mv, abs=step)


def test_thresholds_raise_without_a_crossing():
    t, dec = decisions(0.0, 50.0)        # residual beyond the ramp: no flip
    with pytest.raises(ValueError, match="cross"):
        sat.thresholds(t, dec, 1.2)
    t, dec = decisions(1.0, 1.0)
    dec = dec.copy()
    dec[5:] = 0.6                          # half a supply: not a logic level
    with pytest.raises(ValueError, match="logic level"):
        sat.thresholds(t, dec, 1.2)


def test_model_table_and_gain():
    tab = dcc.table([0, 32, 63], [-60.0, 0.0, 62.0])
    assert len(tab) == 64 and tab[0] == -60.0 and tab[32] == 0.0 and tab[63] == 62.0
    assert tab[16] == pytest.approx(-30.0)
    with pytest.raises(ValueError):
        dcc.table([32, 0, 63], [0.0, -60.0, 62.0])
    # gain: the slope of the average against the duty, 6 mV/% here, either order
    assert dcc.gain_mv_per_pct([40.0, 50.0, 60.0], [-60.0, 0.0, 60.0]) == pytest.approx(6.0)
    assert dcc.gain_mv_per_pct([60.0, 50.0, 40.0], [60.0, 0.0, -60.0]) == pytest.approx(6.0)
    with pytest.raises(ValueError, match="falls"):
        dcc.gain_mv_per_pct([40.0, 60.0], [60.0, -60.0])
    with pytest.raises(ValueError, match="span"):
        dcc.gain_mv_per_pct([50.0, 50.2], [0.0, 1.0])


# ------------------------------------------------ the detector's decks (text only)

def _ic_values(deck: str) -> dict[str, float]:
    lines = [ln for ln in deck.splitlines() if ln.startswith(".ic ")]
    assert len(lines) == 1, "the path deck sets its filters' start with one .ic line"
    out = {}
    for item in lines[0].split()[1:]:
        node, val = item.split("=")
        out[node] = float(val)
    return out


def test_path_deck_limiters_then_filters_on_the_pins():
    deck = clkpath.path_deck("* header", "* cells", 1.2, 2.5, 45.0, [(0, 0), (32, 32)], "o.txt")
    assert "xlmi cip cin ilp iln vb_clk vcc 0 dcc_lim" in deck
    assert "xlmq cqp cqn qlp qln vb_clk vcc 0 dcc_lim" in deck
    assert "xlpi ilp iln iap ian vcc 0 dcc_lpf" in deck
    assert "xlpq qlp qln qap qan vcc 0 dcc_lpf" in deck
    # the filters start at a differential of zero, p and n alike
    ic = _ic_values(deck)
    for ch in ("i", "q"):
        assert ic[f"v(xlp{ch}.mp)"] == ic[f"v(xlp{ch}.mn)"]
        assert ic[f"v({ch}ap)"] == ic[f"v({ch}an)"]
        assert 0.8 < ic[f"v({ch}ap)"] < 1.2      # the comparator's input range
    # the waveform file carries the pins and the limiters' outputs
    assert "v(ilp)-v(iln)" in deck and "v(cip)-v(cin)" in deck


def test_offset_deck_drives_the_filters_not_the_limiters():
    deck = sat.offset_deck("* header", "* cells", 1.337, 1.2, "o.txt", npairs=2)
    assert "dcc_lim" not in deck
    assert "xlpi lip lin iap ian vcc 0 dcc_lpf" in deck
    assert f"rsip sip lip {sat.R_SRC:g}" in deck


def test_sweep_codes_near_the_expected_code_first():
    assert dcc.expected_code(50.0) == dcc.CENTRE
    assert dcc.expected_code(45.0) == 47 and dcc.expected_code(55.0) == 17
    for duty, near in ((45.0, (39, 55)), (55.0, (9, 25)), (50.0, (24, 40))):
        codes = dcc.sweep_codes(duty)
        assert codes[:2] == list(near)              # run first, from the soft start
        assert codes[2:] == [0, 63]                 # the loop's way there, after them
        assert sorted(codes) == sorted(set(codes))
    with pytest.raises(ValueError, match="duty"):
        dcc.sweep_codes(60.0)


# ------------------------------------------------ carve windows and the duties they imply

def quad(duty_i: float, duty_q: float, skew: float = 0.0, periods: int = 8):
    """I of duty_i and Q of duty_q (fractions), Q rising 1 UI + skew after I."""
    t, vi = clock(duty_i, periods=periods)
    _, vq = clock(duty_q, periods=periods, delay=T / 4 + skew)
    return t, vi, vq


def test_windows_of_a_quadrature_pair():
    t, vi, vq = quad(0.5, 0.5)
    w = dm.windows(t, vi, vq)
    for k in range(4):
        assert w[f"window{k}_ps"] == pytest.approx(100.0, abs=0.01)
    assert w["iq_skew_ps"] == pytest.approx(0.0, abs=0.01)
    # I at 52 % (falls at 208 ps), Q at 49 % rising 3 ps late (103 ps, falls at 299 ps)
    t, vi, vq = quad(0.52, 0.49, 3e-12)
    w = dm.windows(t, vi, vq)
    assert w["window0_ps"] == pytest.approx(103.0, abs=0.01)
    assert w["window1_ps"] == pytest.approx(208.0 - 103.0, abs=0.01)
    assert w["window2_ps"] == pytest.approx(103.0 + 196.0 - 208.0, abs=0.01)
    assert w["window3_ps"] == pytest.approx(400.0 - 103.0 - 196.0, abs=0.01)
    assert w["iq_skew_ps"] == pytest.approx(3.0, abs=0.01)
    d = dm.window_duties([w[f"window{k}_ps"] for k in range(4)])
    assert d["duty_i"] == pytest.approx(52.0, abs=0.01)
    assert d["duty_q"] == pytest.approx(49.0, abs=0.01)


@pytest.mark.parametrize("di,dq", [(0.45, 0.515), (0.515, 0.45), (0.55, 0.49), (0.49, 0.55)])
def test_window_duties_pick_the_worse_in_either_order(di, dq):
    t, vi, vq = quad(di, dq, -2e-12)
    w = dm.windows(t, vi, vq)
    d = dm.window_duties([w[f"window{k}_ps"] for k in range(4)])
    assert d["duty_i"] == pytest.approx(100 * di, abs=0.01)
    assert d["duty_q"] == pytest.approx(100 * dq, abs=0.01)
    assert d["error_i"] == pytest.approx(100 * di - 50, abs=0.01)
    assert d["duty_error"] == pytest.approx(5.0, abs=0.01)
    # the skew moves the windows, not the duties they imply
    assert w["iq_skew_ps"] == pytest.approx(-2.0, abs=0.01)


def test_window_duties_of_the_lane_rows():
    # w1 > w3 by 7.5 ps: the two clocks are 1.9 % over 100 % together
    d = dm.window_duties([99.7, 103.6, 100.6, 96.1])
    assert d["duty_i"] == pytest.approx(100 * (99.7 + 103.6) / 400, abs=1e-9)
    assert d["duty_q"] == pytest.approx(100 * (103.6 + 100.6) / 400, abs=1e-9)
    assert d["duty_error"] == pytest.approx(d["duty_q"] - 50, abs=1e-9)


@pytest.mark.parametrize("bad", [[100.0, 100.0, 100.0], [100.0, 100.0, 100.0, 100.0, 0.0],
                                 [110.0, 100.0, 100.0, 100.0], [-1.0, 201.0, 100.0, 100.0],
                                 [float("nan"), 100.0, 100.0, 200.0], "100 100 100 100", None])
def test_window_duties_refuse_garbled_windows(bad):
    with pytest.raises(ValueError):
        dm.window_duties(bad)


def test_windows_need_whole_cycles_in_order():
    t, vi, vq = quad(0.5, 0.5, periods=3)
    with pytest.raises(ValueError, match="cycles"):
        dm.windows(t, vi, vq)
    t, vi, vq = quad(0.5, 0.5)
    with pytest.raises(ValueError, match="cycles"):
        dm.windows(t, vi, -np.abs(vq))          # Q never rises
    with pytest.raises(ValueError, match="equal length"):
        dm.windows(t, vi, vq[:-1])


def test_detector_zero_against_the_crossings():
    codes = [0, 16, 48, 63]
    duties = [38.0, 44.0, 56.0, 61.625]               # 0.375 % a code, 50 % at code 32
    avgs = [-180.0, -90.0, 90.0, 174.375]             # 15 mV a % of duty, zero at code 32
    assert dcc.detector_zero(codes, duties, avgs, 0.0) == pytest.approx(50.0)
    # a residual of +3 mV moves the detector's zero 0.2 % of duty down, -3 mV up
    assert dcc.detector_zero(codes, duties, avgs, 3.0) == pytest.approx(49.8)
    assert dcc.detector_zero(codes, duties, avgs, -3.0) == pytest.approx(50.2)
    with pytest.raises(ValueError, match="rise"):
        dcc.detector_zero(codes, duties, avgs[::-1], 0.0)
    with pytest.raises(ValueError, match="cross"):
        dcc.detector_zero(codes, duties, [a + 200 for a in avgs], 0.0)
    with pytest.raises(ValueError):
        dcc.detector_zero([0, 63], duties, avgs, 0.0)
