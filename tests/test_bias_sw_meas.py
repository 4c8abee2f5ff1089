"""Tests of the measurement code of benches/bias_sw_tran.py: the tail-unit count of a
leaf netlist, the final values, crossings and settling times, and the switch's figures
from a synthetic transient with known answers (no simulator runs)."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_sw_tran as bs  # noqa: E402

NS = 1e-9

NETLIST = """.subckt cell ip in vb vcc vss
XQ1 xn ip ec vss npn13G2v Nx=1 El=1
XQ3 ec vb es vss npn13G2v Nx=8 El=1
XQ6 op vb esp vss npn13G2v Nx=2 El=1 m=3
XQ7 on vbl esn vss npn13G2v Nx=8 El=1
XQ8 on vb esn vss npn13G2 Nx=4
XR1 es vss vss rppd w=1e-6 l=1e-6
.ends
"""


def test_units_on_counts_nx_times_m_of_npn13g2v_bases_on_the_port():
    # XQ3 8 + XQ6 2 x 3; not XQ7 (vbl), XQ8 (npn13G2), XQ1 (base on ip)
    assert bs.units_on(NETLIST, "vb") == 14
    assert bs.units_on(NETLIST, "vbl") == 8
    assert bs.units_on(NETLIST, "nonet") == 0


def test_final_value_is_the_time_mean_and_needs_points():
    t = np.linspace(0, 10 * NS, 1001)
    v = np.where(t < 8 * NS, 1.0, 3.0)
    assert bs.final_value(t, v, 10 * NS, 2 * NS) == pytest.approx(3.0, abs=0.02)
    assert bs.final_value(t, v, 9 * NS, 2 * NS) == pytest.approx(2.0, abs=0.02)
    with pytest.raises(ValueError, match="fewer than 3"):
        bs.final_value(t, v, 20 * NS, 1 * NS)


def test_crossing_direction_and_interpolation():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * NS
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert bs.crossing(t, v, 0.25, 0.0, rising=True) == pytest.approx(0.25 * NS)
    assert bs.crossing(t, v, 0.25, 0.0, rising=False) == pytest.approx(2.75 * NS)
    with pytest.raises(ValueError, match="rising"):
        bs.crossing(t, v, 0.25, 1.5 * NS, rising=True)


def test_settle_time_is_the_last_exit_and_refuses_an_unsettled_end():
    t = np.linspace(0, 100 * NS, 100001)
    tau = 5 * NS
    v = 1 - np.exp(-t / tau)                       # to 1 % at tau ln 100 = 23.0 ns
    assert bs.settle_time(t, v, 0.0, 100 * NS, 1.0, 0.01) == pytest.approx(
        tau * np.log(100), rel=1e-3)
    # a 10 % band: 11.5 ns, half as long (factor 2 caught)
    assert bs.settle_time(t, v, 0.0, 100 * NS, 1.0, 0.1) == pytest.approx(
        tau * np.log(10), rel=1e-3)
    assert bs.settle_time(t, np.ones_like(t), 0.0, 100 * NS, 1.0, 0.01) == 0.0
    with pytest.raises(ValueError, match="not settled"):
        bs.settle_time(t, v, 0.0, 100 * NS, 1.2, 0.01)
    with pytest.raises(ValueError, match="positive"):
        bs.settle_time(t, v, 0.0, 100 * NS, 1.0, 0.0)


def _transient(tau_off=2 * NS, tau_on=4 * NS, on=5e-3, off=0.2e-3, dip=0.05, bump=0.02):
    """en high, falling at T_OFF, rising at T_ON (100 ps ramps); A's current falls and
    rises exponentially; B dips by `dip` (fraction) after the rise and rises by `bump`
    after the fall; the line dips 2 mV after the rise."""
    t = np.linspace(0, bs.T_END, 208001)
    vdd = 1.2
    en = np.interp(t, [0, bs.T_OFF, bs.T_OFF + bs.T_EDGE, bs.T_ON, bs.T_ON + bs.T_EDGE],
                   [vdd, vdd, 0, 0, vdd])
    t_dn, t_up = bs.T_OFF + bs.T_EDGE / 2, bs.T_ON + bs.T_EDGE / 2
    ia = np.where(t < t_dn, on, off + (on - off) * np.exp(-(t - t_dn) / tau_off))
    ia = np.where(t < t_up, ia, on - (on - off) * np.exp(-(t - t_up) / tau_on))
    pulse_up = np.where(t >= t_up, np.exp(-(t - t_up) / (2 * NS)) * (t - t_up) / (2 * NS) * np.e, 0)
    pulse_dn = np.where((t >= t_dn) & (t < t_up),
                        np.exp(-(t - t_dn) / (2 * NS)) * (t - t_dn) / (2 * NS) * np.e, 0)
    ib = 5e-3 * (1 - dip * pulse_up + bump * pulse_dn)
    vbi = 0.86 - 2e-3 * pulse_up + 1e-3 * pulse_dn
    vbo = np.where(ia > off * 1.5, vbi - 0.2e-3, 0.0)
    iav = np.full_like(t, 1e-6)
    isw = np.full_like(t, 2e-10)
    return t, en, ia, ib, vbi, vbo, iav, isw, vdd


def test_switch_figures_on_a_synthetic_transient():
    f = bs.switch_figures(*_transient())
    assert f["on_ia"] == pytest.approx(5e-3)
    assert f["off_ia"] == pytest.approx(0.2e-3, rel=1e-3)
    # 1 % of the switched part: tau ln 100 from the crossing
    assert f["toff_s"] == pytest.approx(2 * NS * np.log(100), rel=2e-3)
    assert f["ton_s"] == pytest.approx(4 * NS * np.log(100), rel=2e-3)
    assert f["nb_dev_pct"] == pytest.approx(5.0, rel=1e-3)
    assert f["nb_dev_off_pct"] == pytest.approx(2.0, rel=5e-3)
    assert f["vbi_dip_v"] == pytest.approx(2e-3, rel=1e-3)
    assert f["vbi_bump_off_v"] == pytest.approx(1e-3, rel=5e-3)
    assert f["on_vbi"] - f["on_vbo"] == pytest.approx(0.2e-3)


def test_switch_figures_swapped_time_constants_swap_the_times():
    a = bs.switch_figures(*_transient(tau_off=2 * NS, tau_on=4 * NS))
    b = bs.switch_figures(*_transient(tau_off=4 * NS, tau_on=2 * NS))
    assert a["ton_s"] == pytest.approx(b["toff_s"], rel=2e-3)
    assert a["toff_s"] == pytest.approx(b["ton_s"], rel=2e-3)
    assert a["ton_s"] > a["toff_s"] and b["ton_s"] < b["toff_s"]


def test_switch_figures_refuse_a_switch_that_does_not_switch_or_an_en_that_never_falls():
    t, en, ia, ib, vbi, vbo, iav, isw, vdd = _transient()
    with pytest.raises(ValueError, match="does not switch"):
        bs.switch_figures(t, en, np.full_like(t, 1e-3), ib, vbi, vbo, iav, isw, vdd)
    with pytest.raises(ValueError, match="falling"):
        bs.switch_figures(t, np.full_like(t, vdd), ia, ib, vbi, vbo, iav, isw, vdd)
    # a current that has not settled by the end fails, not a time
    slow = ia.copy()
    slow[t > bs.T_ON] = 1e-3
    with pytest.raises(ValueError, match="not settled"):
        bs.switch_figures(t, en, np.where(t > bs.T_END - 1 * NS, 5e-3, slow), ib, vbi, vbo,
                          iav, isw, vdd)


def test_switch_figures_refuse_an_on_state_still_moving_apart():
    # A drifts away from B by 0.1 % of its current over the 10 ns before en falls
    t, en, ia, ib, vbi, vbo, iav, isw, vdd = _transient()
    drift = np.where((t > bs.T_OFF - 20e-9) & (t < bs.T_OFF),
                     5e-6 * (t - (bs.T_OFF - 20e-9)) / 20e-9, 0.0)
    with pytest.raises(ValueError, match="not settled"):
        bs.switch_figures(t, en, ia + drift, ib, vbi, vbo, iav, isw, vdd)
    # the same drift on both copies is a start-up they share: accepted
    f = bs.switch_figures(t, en, ia + drift, ib + drift, vbi, vbo, iav, isw, vdd)
    assert f["on_ia"] > 5e-3
