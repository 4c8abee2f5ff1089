"""Tests of the measurement code of the CML data-cell benches: crossings, the capture
margins and the tap check of benches/retime_taps_tran.py, the carved window widths of
benches/carve_mux4_tran.py, the select delays of benches/cml_mux2_tran.py and the
source helpers of benches/cml_mux2_front.py.

Every signal is synthetic, with its crossings placed by construction (piecewise-linear
edges, a sinusoidal ripple where idle windows must cross each other): no simulator runs.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import carve_mux4_tran as cm  # noqa: E402
import cml_mux2_front as fr  # noqa: E402
import cml_mux2_tran as mx  # noqa: E402
import retime_taps_tran as rt  # noqa: E402

PS = 1e-12


def square(t, t_up, t_down):
    """+1 over [t_up, t_down), -1 elsewhere, with 1 ps linear edges centred on the times."""
    v = -np.ones_like(t)
    for a, b in zip(t_up, t_down):
        v = np.where((t >= a) & (t < b), 1.0, v)
    return np.convolve(v, np.ones(5) / 5, mode="same")  # smooth edges, crossings stay put


T = np.arange(0, 4000) * 0.25 * PS           # 1 ns at 0.25 ps


# ------------------------------------------------------------------ crossings

def test_crossings_rising_and_falling_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 1.0, -3.0])
    assert rt.crossings(t, v, True) == pytest.approx([0.5])
    assert rt.crossings(t, v, False) == pytest.approx([2.25])
    assert rt.crossings(t, v) == pytest.approx([0.5, 2.25])


def test_crossings_garbled_input_raises():
    with pytest.raises(ValueError):
        rt.crossings(np.array([0.0, 1.0]), np.array([1.0]))
    with pytest.raises(ValueError):
        cm.crossings(np.array([0.0]), np.array([1.0]), True)


# ------------------------------------------------------------------ capture margins

def test_margins_known_setup_and_hold():
    closing = np.array([300.0, 700.0]) * PS
    # latch 0 data change at 50 and 450 ps: setup 250, hold 150
    # latch 1 data change at 80 and 480 ps: setup 220, hold 180
    d0 = np.array([50.0, 450.0, 850.0]) * PS
    d1 = np.array([80.0, 480.0, 880.0]) * PS
    s, h = rt.margins(closing, [d0, d1], 400 * PS)
    assert s == pytest.approx(220 * PS)
    assert h == pytest.approx(150 * PS)
    # the worst is picked whichever latch comes first
    s2, h2 = rt.margins(closing, [d1, d0], 400 * PS)
    assert (s2, h2) == pytest.approx((s, h))


def test_margins_setup_and_hold_not_swapped():
    # data change 10 ps before closing: setup 10 ps, hold 390 ps (not the reverse)
    s, h = rt.margins(np.array([300.0]) * PS, [np.array([290.0, 690.0]) * PS], 400 * PS)
    assert s == pytest.approx(10 * PS)
    assert h == pytest.approx(390 * PS)


def test_margins_without_data_raise():
    with pytest.raises(ValueError):
        rt.margins(np.array([300.0]) * PS, [np.array([])], 400 * PS)


# ------------------------------------------------------------------ tap check

def taps_for(serial, lag, n, flip=None):
    main = np.array([serial[u - lag] for u in range(n)])
    pre = np.array([serial[u - lag + 1] for u in range(n)])
    post = np.array([serial[u - lag - 1] for u in range(n)])
    if flip:
        name, u = flip
        {"main": main, "pre": pre, "post": post}[name][u] ^= 1
    return {"main": main, "pre": pre, "post": post}


SERIAL = np.random.default_rng(5).integers(0, 2, 120)


def test_check_taps_finds_latency_and_no_errors():
    lag, err, bits = rt.check_taps(taps_for(SERIAL, 9, 80), SERIAL, 20)
    assert lag == 9 and err == 0 and bits > 0


def test_check_taps_counts_a_wrong_pre_and_post():
    _, err, _ = rt.check_taps(taps_for(SERIAL, 9, 80, ("pre", 40)), SERIAL, 20)
    assert err == 1
    _, err, _ = rt.check_taps(taps_for(SERIAL, 9, 80, ("post", 41)), SERIAL, 20)
    assert err == 1


def test_check_taps_swapped_pre_and_post_fail():
    t = taps_for(SERIAL, 9, 80)
    t["pre"], t["post"] = t["post"], t["pre"]
    _, err, _ = rt.check_taps(t, SERIAL, 20)
    assert err > 20


def test_check_taps_garbled_raise():
    t = taps_for(SERIAL, 9, 80)
    t["pre"] = t["pre"][:-1]
    with pytest.raises(ValueError):
        rt.check_taps(t, SERIAL, 20)
    with pytest.raises(KeyError):
        rt.check_taps({"main": t["main"]}, SERIAL, 20)


# ------------------------------------------------------------------ carve windows

def windows(widths):
    """Four window nets: window k high from its opening to the next one's opening."""
    opens, t0 = [], 50 * PS
    for rep in range(3):
        for k in range(4):
            opens.append((k, t0))
            t0 += widths[k] * PS
    w = []
    for k in range(4):
        ups = [t for kk, t in opens if kk == k]
        downs = [u + widths[k] * PS for u in ups]
        w.append(square(T, ups, downs))
    return w


def test_window_widths_unequal_in_both_orders():
    for widths in ((90, 110, 95, 105), (110, 90, 105, 95)):
        # the second round, where each window takes over from its neighbour
        got = cm.window_widths(T, windows(widths), 50 * PS + sum(widths) * PS - 1 * PS)
        for k in range(4):
            assert got[k][0] == pytest.approx(widths[k] * PS, abs=0.3 * PS)


def test_window_widths_missing_window_raises():
    w = windows((100, 100, 100, 100))
    w[2] = -np.ones_like(T)
    with pytest.raises(ValueError):
        cm.window_widths(T, w, 0.0)
    with pytest.raises(ValueError):
        cm.window_widths(T, w[:3], 0.0)


# ------------------------------------------------------------------ select delay

def test_delays_known_and_not_negative():
    sel = np.array([100.0, 500.0]) * PS
    out = np.array([113.0, 320.0, 518.0]) * PS
    d = mx.delays(sel, out, 60 * PS)
    assert d == pytest.approx(np.array([13.0, 18.0]) * PS)
    # an output crossing before the select never counts
    assert mx.delays(np.array([330.0]) * PS, out, 60 * PS).size == 0


# ------------------------------------------------------------------ sources

def test_pwl_bits_changes_where_asked():
    p, n = fr.pwl_bits([0, 1, 1, 0], 2.5, 2.2, 300 * PS, 800 * PS)
    pts = [float(x) for x in p.split()]
    times = pts[0::2]
    # bit 1 starts at 300 ps, bit 3 at 300 + 2 * 800 ps: two changes, ramps centred there
    mids = [(times[i] + times[i + 1]) / 2 for i in range(1, len(times), 2)]
    assert mids == pytest.approx([300 * PS, 1900 * PS], abs=1e-15)
    assert pts[1] == pytest.approx(2.2) and pts[-1] == pytest.approx(2.2)
    with pytest.raises(ValueError):
        fr.pwl_bits([], 2.5, 2.2, 0.0, 1.0)


def test_stream_order_a_first():
    assert fr.stream([1, 0], [0, 1]) == [1, 0, 0, 1]
    with pytest.raises(ValueError):
        fr.stream([1], [0, 1])


def test_window_widths_ignore_idle_windows_crossing():
    widths = (100, 100, 100, 100)
    w = windows(widths)
    ripple = 0.05 * np.sin(2 * np.pi * T / (37 * PS))
    w[0] = w[0] + ripple          # w0 and w3 cross each other many times while both low
    w[3] = w[3] - ripple
    got = cm.window_widths(T, w, 50 * PS + sum(widths) * PS - 1 * PS)
    for k in range(4):
        assert got[k][0] == pytest.approx(100 * PS, abs=1.5 * PS)
