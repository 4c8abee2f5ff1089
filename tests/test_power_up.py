"""Tests of the power-up bench's measurements (benches/power_up.py) on synthetic
waveforms with known answers, and of the text it adds to the lane's deck. No ngspice."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import power_up as pu  # noqa: E402

T = np.arange(0, 10e-9 + 1e-15, 5e-12)        # 10 ns at the lane's 5 ps step
RIPPLE = 0.02 * np.sin(2 * np.pi * 2.5e9 * T)  # 20 mV at 2.5 GHz: the clock-rate ripple


def approach(v_end=0.86, tau=1e-9, t0=0.0):
    """An exponential approach to v_end from 0, starting at t0."""
    return v_end * (1 - np.exp(-np.clip(T - t0, 0, None) / tau))


# ------------------------------------------------------------------ running mean

def test_running_mean_removes_the_clock_ripple_and_keeps_a_ramp():
    tc, m = pu.running_mean(T, 0.5 + RIPPLE)
    assert np.max(np.abs(m - 0.5)) < 1e-4
    tc, m = pu.running_mean(T, 1e8 * T)       # 0.1 V/ns: the mean of a ramp is its centre
    assert np.allclose(m, 1e8 * tc, atol=1e-9)
    assert tc[0] == pytest.approx(200e-12) and tc[-1] == pytest.approx(T[-1] - 200e-12)


def test_running_mean_refuses_bad_input():
    v = np.full_like(T, 0.5)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        pu.running_mean(T, bad)
    with pytest.raises(ValueError):
        pu.running_mean(T, v[:-1])
    with pytest.raises(ValueError):
        pu.running_mean(T[::-1], v)
    with pytest.raises(ValueError):
        pu.running_mean(T, v, window=0)
    with pytest.raises(ValueError):
        pu.running_mean(T, v, window=20e-9)


# ------------------------------------------------------------------ settling

def test_settle_time_of_an_exponential_is_tau_ln_50():
    for tau in (0.5e-9, 1.0e-9):
        v = approach(tau=tau) + RIPPLE
        # 2 %: tau ln(50) = 3.91 tau (the 400 ps mean shifts it by under 0.01 tau)
        assert pu.settle_time(T, v) == pytest.approx(tau * np.log(50), rel=0.01)
    # 1 % asks tau ln(100)
    assert pu.settle_time(T, approach(), pct=1.0) == pytest.approx(1e-9 * np.log(100), rel=0.01)


def test_settle_time_waits_for_a_late_excursion_either_way():
    for sign in (+1, -1):
        v = approach(tau=0.5e-9)
        v = v + sign * 0.03 * 0.86 * ((T > 6e-9) & (T < 6.5e-9))    # 3 % for 0.5 ns at 6 ns
        t_s = pu.settle_time(T, v)
        # the 400 ps mean leaves the band about 0.1 ns before the step ends
        assert 6.3e-9 <= t_s <= 6.6e-9
        # a 1.5 % step stays inside the band: settling is the exponential's
        w = approach(tau=0.5e-9) + sign * 0.015 * 0.86 * ((T > 6e-9) & (T < 6.5e-9))
        assert pu.settle_time(T, w) == pytest.approx(0.5e-9 * np.log(50), rel=0.01)
        assert pu.excursion_pct(T, w, 5e-9) == pytest.approx(1.5, abs=0.05)


def test_settled_value_is_the_last_window_mean():
    v = approach() + RIPPLE
    assert pu.settled_value(T, v) == pytest.approx(0.86 * (1 - np.exp(-9.8)), abs=2e-4)


def test_settle_time_refuses_a_line_that_is_off_or_not_settled():
    with pytest.raises(ValueError):
        pu.settle_time(T, 1e-5 * np.ones_like(T))
    with pytest.raises(ValueError):
        pu.settle_time(T, 0.1 + 1e8 * T)      # still ramping at the end


def test_end_drift_and_ripple():
    v = approach(tau=0.3e-9) + RIPPLE
    assert pu.end_drift_pct(T, v) < 0.01
    assert pu.ripple_mv(T, v) == pytest.approx(40.0, abs=0.5)
    # a slow drift: 2 mV/ns moves the mean by 2 mV over the last ns, on 0.8796 V at its end
    d = 0.86 + 2e6 * T
    assert pu.end_drift_pct(T, d) == pytest.approx(0.2 / 0.8796, rel=0.01)


def test_excursion_is_measured_from_the_settled_value_in_both_directions():
    base = approach(tau=0.3e-9)
    up = base + 0.01 * 0.86 * ((T > 7e-9) & (T < 7.5e-9))
    down = base - 0.012 * 0.86 * ((T > 7e-9) & (T < 7.5e-9))
    assert pu.excursion_pct(T, up, 5e-9) == pytest.approx(1.0, abs=0.05)
    assert pu.excursion_pct(T, down, 5e-9) == pytest.approx(1.2, abs=0.05)
    with pytest.raises(ValueError):
        pu.excursion_pct(T, up, 20e-9)


# ------------------------------------------------------------------ held state

def test_held_takes_the_window_before_the_release():
    x = np.where(T < 6.2e-9, -0.30, +0.30) + 0.01 * np.sin(2 * np.pi * 2.5e9 * T)
    mean, least = pu.held(T, x, 6.1e-9)
    assert mean == pytest.approx(-0.30, abs=2e-3)
    assert least == pytest.approx(0.29, abs=2e-3)
    mean, least = pu.held(T, -x, 6.1e-9)
    assert mean == pytest.approx(+0.30, abs=2e-3)
    with pytest.raises(ValueError):
        pu.held(T, x, 0.5e-9)


# ------------------------------------------------------------------ release slot

def test_earliest_release_takes_the_next_slot_of_the_lanes_phase():
    assert pu.RELEASE_PHASE == pytest.approx(0.268e-9)
    assert pu.earliest_release(4.9e-9) == pytest.approx(5.068e-9)
    assert pu.earliest_release(5.068e-9) == pytest.approx(5.068e-9)
    assert pu.earliest_release(5.07e-9) == pytest.approx(5.468e-9)
    assert pu.earliest_release(0.0) == pytest.approx(0.268e-9)
    for bad in (-1e-9, float("nan")):
        with pytest.raises(ValueError):
            pu.earliest_release(bad)


def test_first_after():
    assert pu.first_after([1e-9, 2e-9, 3e-9], 1.5e-9) == pytest.approx(0.5e-9)
    with pytest.raises(ValueError):
        pu.first_after([1e-9], 2e-9)


# ------------------------------------------------------------------ deck text

DECK = "* deck\n.save v(a) v(b)\n.control\ntran 5p 1n 0 5p uic\nwrdata /x/lane.txt v(a) v(b)\nquit\n.endc\n"


def test_add_saves_appends_the_vectors_and_a_second_wrdata():
    out = pu.add_saves(DECK, ["v(c)", "@q.x.qnpn13g2[vbc]"], Path("/y/power_up.txt"))
    lines = out.split("\n")
    assert ".save v(a) v(b) v(c) @q.x.qnpn13g2[vbc]" in lines
    k = lines.index("wrdata /x/lane.txt v(a) v(b)")
    assert lines[k + 1] == "wrdata /y/power_up.txt v(c) @q.x.qnpn13g2[vbc]"


def test_add_saves_refuses_a_deck_it_cannot_place():
    with pytest.raises(ValueError):
        pu.add_saves(DECK.replace(".save", "*save"), ["v(c)"], Path("/y"))
    with pytest.raises(ValueError):
        pu.add_saves(DECK + ".save v(d)\n", ["v(c)"], Path("/y"))
    with pytest.raises(ValueError):
        pu.add_saves(DECK, [], Path("/y"))


def test_extra_vectors_follow_the_codes():
    names, vecs = pu.extra_vectors(0, 5)
    assert "vb_post" in names and "vblpost" in names and "vb_pre" not in names
    assert len(names) == len(vecs) == len(set(names))
    assert "@q.xdut.xdiv.xs.xq3.qnpn13g2[vbc]" in vecs
    names, _ = pu.extra_vectors(1, 0)
    assert "vb_pre" in names and "vb_post" not in names


# ------------------------------------------------------------------ the whole analysis

def synthetic(t_rel=6.25e-9, clk_edge=8.9e-9, early_edge=False, wclk_edges=(6.9e-9, 9.2e-9),
              early_wclk=False):
    vdd = 1.2
    w = {"time": T}
    w["div_rst"] = np.where(T < 0.5e-9, T / 0.5e-9 * vdd, vdd)
    w["div_rst"] = np.where(T > t_rel, np.clip(vdd - (T - t_rel) / 100e-12 * vdd, 0, vdd),
                            w["div_rst"])
    clk = np.zeros_like(T)
    clk[T > clk_edge] = vdd
    if early_edge:
        clk[(T > 3e-9) & (T < 3.5e-9)] = vdd
    w["clk312"] = clk
    w["rip"] = 1.5 + 0.15 * np.sin(2 * np.pi * 2.5e9 * (T - 250e-12))
    w["rin"] = 1.5 - 0.15 * np.sin(2 * np.pi * 2.5e9 * (T - 250e-12))
    w["dvp"] = np.full_like(T, 1.5)
    w["dvn"] = np.full_like(T, 1.8)
    w["vb_clk"] = approach(0.86, 0.5e-9) + RIPPLE / 2
    w["vb_dat"] = approach(0.86, 0.6e-9)
    w["vb_drv"] = approach(0.86, 0.7e-9)
    x = {"time": T}
    for n in pu.lines(0, 5):
        if n not in w:
            x[n] = approach(0.1 if n.endswith("tail") else 0.8, 0.4e-9)
    x["mp"] = np.full_like(T, 2.2)
    x["mn"] = np.full_like(T, 2.5)
    x["sp"] = np.full_like(T, 2.5)
    x["sn"] = np.full_like(T, 2.26)
    for n in pu.INNER:
        x[f"vbci_{n}"] = np.full_like(T, 0.30)
    x["vbci_xs_q3"] = np.where(T < t_rel - 500e-12, 0.33, 0.2)
    # wclk: high over 1.2 ns from each edge; en follows vdd up through the ramp
    wc = np.zeros_like(T)
    for e in wclk_edges:
        wc[(T > e) & (T < e + 1.2e-9)] = vdd
    if early_wclk:
        wc[(T > 4e-9) & (T < 4.5e-9)] = vdd
    x["wclk"] = wc
    x["en"] = np.where(T < 0.5e-9, T / 0.5e-9 * vdd, vdd)
    return w, x, vdd


def test_analyse_on_known_waveforms():
    w, x, vdd = synthetic()
    f = pu.analyse(w, x, vdd, "ss_hot", 0, 5)
    assert f["t_rel_ns"] == pytest.approx(6.30, abs=0.01)
    assert f["vb_drv_settle_ns"] == pytest.approx(0.7 * np.log(50), rel=0.01)
    assert f["settle_max_line"] == "vb_drv"
    # tau 0.4 ns, as long as the 400 ps mean: it shifts the settling by about 1 %
    assert f["tail_settle_max_ns"] == pytest.approx(0.4 * np.log(50), rel=0.03)
    assert f["earliest_release_ns"] == pytest.approx(3.068)
    assert f["hold_mp_mn_v"] == pytest.approx(-0.30)
    assert f["hold_sp_sn_v"] == pytest.approx(0.24)
    assert f["hold_dv_v"] == pytest.approx(-0.30)
    assert f["vbci_xs_q3_v"] == pytest.approx(0.33)
    assert f["vbci_xs_q3_margin_v"] == pytest.approx(0.37 - 0.33)
    assert f["vbci_xm_q4_v"] == pytest.approx(0.30)
    assert f["first_clk312_ns"] == pytest.approx(8.9 - 6.30, abs=0.01)
    assert f["first_wclk_ns"] == pytest.approx(6.9 - 6.30, abs=0.01)
    assert (f["clk312_rises"], f["wclk_rises"]) == (1, 2)
    assert f["en_min_after_ramp_v"] == pytest.approx(1.2)
    # I rises through 0 at 250 ps + k 400 ps: the next after 6.30 ns is 6.65 ns
    assert f["release_to_i_rise_ps"] == pytest.approx(350.0, abs=1.0)


def test_analyse_fails_on_a_clock_during_the_reset_or_none_after():
    w, x, vdd = synthetic(early_edge=True)
    with pytest.raises(ValueError):
        pu.analyse(w, x, vdd, "tt", 0, 5)
    w, x, vdd = synthetic(clk_edge=20e-9)
    with pytest.raises(ValueError):
        pu.analyse(w, x, vdd, "tt", 0, 5)
    # the word clock: an edge while the dividers are held, or none after the release
    w, x, vdd = synthetic(early_wclk=True)
    with pytest.raises(ValueError, match="wclk"):
        pu.analyse(w, x, vdd, "tt", 0, 5)
    w, x, vdd = synthetic(wclk_edges=())
    with pytest.raises(ValueError):
        pu.analyse(w, x, vdd, "tt", 0, 5)
    w, x, vdd = synthetic()
    x["time"] = x["time"] * 1.0000001
    with pytest.raises(ValueError):
        pu.analyse(w, x, vdd, "tt", 0, 5)
