"""Tests of dccmeas.gate_windows: the carve windows read at carve_mux4's window nets."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dccmeas  # noqa: E402

T = 400e-12


def window_nets(widths_ps, cycles=8, dt=0.5e-12, low=0.0, high=0.3, edge=10e-12):
    """Four window nets: net k high (high) during window k of each 400 ps cycle, low
    otherwise, with linear edges of `edge` centred on the hand-overs, so that net k
    crosses net k-1 exactly at the hand-over."""
    widths = np.asarray(widths_ps, dtype=float) * 1e-12
    starts = np.concatenate(([0.0], np.cumsum(widths)[:-1]))
    t = np.arange(0, cycles * T, dt)
    nets = []
    for k in range(4):
        v = np.full_like(t, low)
        for c in range(-1, cycles + 1):
            a = c * T + starts[k] + 20e-12
            b = a + widths[k]
            up = np.clip((t - (a - edge / 2)) / edge, 0, 1)
            down = np.clip(((b + edge / 2) - t) / edge, 0, 1)
            v = np.maximum(v, low + (high - low) * np.minimum(up, down))
        nets.append(v)
    return t, nets


def test_known_widths():
    t, w = window_nets([90, 110, 95, 105])
    out = dccmeas.gate_windows(t, w)
    for k, ref in enumerate([90, 110, 95, 105]):
        assert out[f"window{k}_ps"] == pytest.approx(ref, abs=0.5)
    assert out["cycles"] >= 4


def test_widths_follow_their_nets_in_either_order():
    # a wide window 1 and a narrow window 3, then the other way round: each reading
    # follows its own net (a swapped net or a shifted index would move them)
    a = dccmeas.gate_windows(*window_nets([100, 120, 100, 80]))
    b = dccmeas.gate_windows(*window_nets([100, 80, 100, 120]))
    assert a["window1_ps"] == pytest.approx(120, abs=0.5)
    assert a["window3_ps"] == pytest.approx(80, abs=0.5)
    assert b["window1_ps"] == pytest.approx(80, abs=0.5)
    assert b["window3_ps"] == pytest.approx(120, abs=0.5)


def test_duties_from_gate_windows():
    out = dccmeas.gate_windows(*window_nets([110, 110, 90, 90]))
    d = dccmeas.window_duties([out[f"window{k}_ps"] for k in range(4)])
    assert d["duty_i"] == pytest.approx(55.0, abs=0.2)
    assert d["duty_q"] == pytest.approx(50.0, abs=0.2)


def test_low_nets_that_cross_each_other_change_nothing():
    # the three nets that are low ripple and cross each other (as the real followers'
    # outputs do); only the highest net decides which window is open
    t, w = window_nets([90, 110, 95, 105], low=1.18, high=1.46)
    ripple = [0.03 * np.sin(2 * np.pi * t / (37e-12 + 5e-12 * k) + k) for k in range(4)]
    noisy = [x + r for x, r in zip(w, ripple)]
    out = dccmeas.gate_windows(t, noisy)
    for k, ref in enumerate([90, 110, 95, 105]):
        assert out[f"window{k}_ps"] == pytest.approx(ref, abs=2.0)


def test_swapped_nets_raise():
    t, w = window_nets([100, 100, 100, 100])
    with pytest.raises(ValueError):
        dccmeas.gate_windows(t, [w[0], w[2], w[1], w[3]])


def test_garbled_inputs_raise():
    t, w = window_nets([100, 100, 100, 100])
    with pytest.raises(ValueError):
        dccmeas.gate_windows(t, w[:3])
    with pytest.raises(ValueError):
        dccmeas.gate_windows(t[:-1], w)
    bad = [x.copy() for x in w]
    bad[2][10] = np.nan
    with pytest.raises(ValueError):
        dccmeas.gate_windows(t, bad)


def test_too_few_cycles_raise():
    t, w = window_nets([100, 100, 100, 100], cycles=3)
    with pytest.raises(ValueError):
        dccmeas.gate_windows(t, w)
