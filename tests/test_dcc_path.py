"""Tests of the clock-path deck and its measurements (benches/clkpath.py), with no
simulator: the deck's text (loads, sources, start, code steps) and the figures taken
from a synthetic waveform file whose duties are known."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clkpath as cp  # noqa: E402
import clocksrc as cs  # noqa: E402

T = cp.T


def deck(loads="estimated", codes=((40, 24), (32, 32)), duty=45.0, **kw):
    return cp.path_deck("* header", "* cells", 1.2, 2.5, duty, list(codes), "o.txt", loads, **kw)


def test_lane_loads_are_the_lanes_own_blocks():
    lane = deck("lane")
    # the divider sits on the I retime net, beside retime_taps
    assert "retime_taps" in lane and "xdiv rip rin dvp dvn sp sn rst vb_clk vcc 0 cml_div2r" in lane
    assert "spice/retime_taps.spice" in lane and "spice/capture.spice" in lane
    assert not re.search(r"^cl(rip|rin|rqp|rqn) ", lane, re.M)
    assert not re.search(r"\b(dip|din)\b", lane)
    est = deck("estimated")
    assert "retime_taps" not in est and "cml_div2r" not in est
    for net in ("rip", "rin", "rqp", "rqn"):
        assert re.search(rf"^cl{net} {net} 0 \d+f$", est, re.M)
    assert not re.search(r"\b(dip|din)\b", est)
    # Q's retime net carries 12 latch clock pairs; I's 10 and the divider's 2, as many
    assert f"clrqp rqp 0 {cp.C_RETIME_Q * 1e15:.0f}f" in est
    assert f"clrip rip 0 {(cp.C_RETIME_I + cp.C_DIV) * 1e15:.0f}f" in est
    assert cp.C_RETIME_Q > cp.C_RETIME_I and cp.C_DIV > 0
    # the tree's instance has the ports of spice/clk_tree.spice, in their order
    tree = (cp.ROOT / "spice" / "clk_tree.spice").read_text()
    ports = re.search(r"^\.subckt clk_tree (.*)$", tree, re.M).group(1).split()
    inst = re.search(r"^xtree (.*) clk_tree$", est, re.M).group(1).split()
    assert dict(zip(ports, inst)) == {
        "iip": "icp", "iin": "icn", "qip": "qcp", "qin": "qcn", "rip": "rip", "rin": "rin",
        "cip": "cip", "cin": "cin", "rqp": "rqp", "rqn": "rqn", "cqp": "cqp", "cqn": "cqn",
        "vb": "vb_clk", "vcc": "vcc", "vss": "0"}
    assert len(inst) == len(ports)
    with pytest.raises(ValueError, match="loads"):
        deck("real")


def test_the_clocks_are_clocksrc_s_with_a_soft_start():
    d = deck(duty=55.0)
    src = [ln for ln in d.splitlines() if ln.startswith("bclk")]
    assert len(src) == 4
    assert all("(1-exp(-time/" in ln for ln in src)
    assert cs.sources(55.0, cp.TS, soft=cp.SOFT).splitlines()[1] in d.splitlines()
    for pin in ("kip", "kin", "kqp", "kqn"):
        assert re.search(rf"^rclk\S+ s\S+ {pin} 50$", d, re.M)
    # no pulse or PWL clock: no breakpoints on the clock pins
    assert not re.search(r"^v\S+ s(ip|in|qp|qn) ", d, re.M)
    with pytest.raises(ValueError, match="duty"):
        deck(duty=56.0)


def _pwl_points(d: str, name: str) -> list[tuple[float, float]]:
    m = re.search(rf"^{name} \S+ 0 pwl\((.*)\)$", d, re.M)
    assert m, name
    vals = [float(x) for x in m.group(1).split()]
    return list(zip(vals[::2], vals[1::2]))


def test_code_pins_hold_the_centre_code_at_the_operating_point():
    d = deck(codes=((40, 24), (63, 0)))
    # code 40 = 0b101000 (I), 24 = 0b011000 (Q); 32 = 0b100000 at the operating point
    for ch, first, second in (("i", 40, 63), ("q", 24, 0)):
        for b in range(6):
            pts = _pwl_points(d, f"vc{ch}{b}")
            assert pts[0] == (0.0, 1.2 * ((32 >> b) & 1))
            assert pts[2][0] == pytest.approx(cp.T_OP + 50e-12)
            assert pts[2][1] == 1.2 * ((first >> b) & 1)
            assert pts[-1][1] == 1.2 * ((second >> b) & 1)
            assert pts[-1][0] == pytest.approx(cp.seg_start(1))
    d0 = deck(codes=((40, 24),), op_code=None)
    assert _pwl_points(d0, "vci3") == [(0.0, 1.2)]


def test_segments_step_after_the_measured_cycles():
    for k in range(1, 4):
        a, b = cp.seg_window(k - 1)
        assert b - a == pytest.approx(cp.N * T)
        # the step comes half a cycle after the last measured rising crossing of I
        assert cp.seg_start(k) == pytest.approx(b + T / 2)
        assert cp.seg_window(k)[0] - cp.seg_start(k) == pytest.approx((cp.NS - 0.5) * T)


@pytest.mark.parametrize("bad", [[], [(64, 0)], [(1, -1)], [(1, 2, 3)], [(True, 0)], [(1.0, 2)]])
def test_bad_codes_are_refused(bad):
    with pytest.raises(ValueError):
        deck(codes=bad)


def _synthetic_file(path: Path, duties, n0=cp.N0, ns=cp.NS, n=cp.N, delay=60e-12):
    """A wrdata file of path_deck's six vectors: per segment k, I of duties[k][0] and Q
    of duties[k][1] (Q 1 UI later), crossing zero `delay` after the bench's I edge."""
    t_end = cp.seg_window(len(duties) - 1, n0, ns, n)[1] + T
    t = np.arange(0.0, t_end, 0.5e-12)

    def seg(x):
        k = np.searchsorted([cp.seg_start(j, n0, ns, n) for j in range(1, len(duties))],
                            x - delay, side="right")
        return k

    def clk(phase_delay, idx):
        v = np.empty_like(t)
        for i, x in enumerate(t):
            d = duties[seg(x)][idx]
            ph = ((x - cp.TS - phase_delay) % T) / T
            v[i] = 0.3 if ph < d / 100 else -0.3
        # 10 ps linear edges instead of steps
        k = np.ones(21) / 21
        return np.convolve(v, k, mode="same")
    vi, vq = clk(delay, 0), clk(delay + cs.UI, 1)
    cols = [vi, vq, np.full_like(t, 1.49), 0.8 / 0.3 * vi, 0.8 / 0.3 * vq, np.full_like(t, 1.33)]
    np.savetxt(path, np.column_stack([x for c in cols for x in (t, c)]))


@pytest.mark.parametrize("duties", [[(45.0, 55.0), (52.0, 48.5)], [(55.0, 45.0), (48.5, 52.0)]])
def test_measure_path_reads_each_segment(tmp_path, duties):
    p = tmp_path / "w.txt"
    _synthetic_file(p, duties)
    res = cp.measure_path(p, len(duties))
    for r, (di, dq) in zip(res, duties):
        assert r["duty_i"] == pytest.approx(di, abs=0.05)
        assert r["duty_q"] == pytest.approx(dq, abs=0.05)
        assert r["win_duty_i"] == pytest.approx(di, abs=0.05)
        assert r["win_duty_q"] == pytest.approx(dq, abs=0.05)
        assert r["skew_ps"] == pytest.approx(0.0, abs=0.3)     # the 0.5 ps grid
        # the limiters' average: 0.8 V x (2 duty - 1)
        assert r["avg_i_mv"] == pytest.approx(800 * (2 * di / 100 - 1), abs=1.0)
    with pytest.raises(ValueError):
        cp.measure_path(p, len(duties) + 3)        # segments the file does not hold


def test_steady_means_and_drift():
    rows = [dict(duty_i=50.0 + 0.1 * k, duty_q=49.0 - 0.2 * k, skew_ps=0.3, window0_ps=100.0,
                 window1_ps=100.0, window2_ps=100.0, window3_ps=100.0,
                 win_duty_i=50.0 + 0.1 * k, win_duty_q=49.0 - 0.2 * k, avg_i_mv=0.0,
                 avg_q_mv=0.0) for k in range(4)]
    s = cp.steady(rows)
    assert s["duty_i"] == pytest.approx(50.15) and s["duty_q"] == pytest.approx(48.7)
    assert s["drift_duty_i"] == pytest.approx(0.3) and s["drift_duty_q"] == pytest.approx(-0.6)
    with pytest.raises(ValueError):
        cp.steady([])


def test_parse_codes():
    assert cp._parse_codes("47,49") == (47, 49)
    for bad in ("47", "47,49,1", "a,b", "64,0"):
        with pytest.raises(ValueError):
            cp._parse_codes(bad)
