"""Tests of the inner base-collector measurement (benches/hbtjunction.py).

Synthetic waveforms with known maxima and times; no simulator runs.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import hbtjunction as hj  # noqa: E402

T = np.linspace(0.0, 10e-9, 10001)       # 1 ps steps


def bump(t0, peak, base=-0.3, width=50e-12):
    """-0.3 V with a triangular bump to `peak` at t0."""
    return base + (peak - base) * np.clip(1 - np.abs(T - t0) / width, 0, None)


def test_peak_value_and_time():
    r = hj.worst_forward(T, {"qa": bump(2e-9, 0.55), "qb": bump(7e-9, 0.41)})
    assert r["devices"]["qa"] == pytest.approx((0.55, 2e-9), abs=1e-12)
    assert r["devices"]["qb"] == pytest.approx((0.41, 7e-9), abs=1e-12)
    assert r["worst"][0] == "qa"
    assert r["worst"][1:] == pytest.approx((0.55, 2e-9), abs=1e-12)


@pytest.mark.parametrize("order", [("qa", "qb"), ("qb", "qa")])
def test_worst_in_both_orders(order):
    waves = {"qa": bump(2e-9, 0.40), "qb": bump(5e-9, 0.62)}
    r = hj.worst_forward(T, {k: waves[k] for k in order})
    assert r["worst"][0] == "qb"
    assert r["worst"][1] == pytest.approx(0.62)
    assert r["worst"][2] == pytest.approx(5e-9, abs=1e-12)


def test_forward_is_the_positive_side():
    # a deep reverse swing must not count: the worst is the most positive value
    v = bump(3e-9, -1.2, base=0.1)
    r = hj.worst_forward(T, {"q": v})
    assert r["devices"]["q"][0] == pytest.approx(0.1)


def test_window_leaves_out_the_start():
    v = bump(0.5e-9, 0.9) + bump(6e-9, 0.5) + 0.3    # start-up spike, then 0.5 V
    r = hj.worst_forward(T, {"q": v}, t_from=2e-9)
    assert r["devices"]["q"] == pytest.approx((0.5, 6e-9), abs=1e-12)
    r = hj.worst_forward(T, {"q": v})
    assert r["devices"]["q"][0] == pytest.approx(0.9)


def test_groups_and_margins():
    r = hj.worst_forward(T, {"d0": bump(1e-9, 0.50), "d1": bump(4e-9, 0.58),
                             "s0": bump(2e-9, 0.30), "s1": bump(8e-9, 0.20)})
    g = hj.worst_by_group(r, {"data": ["d0", "d1"], "steer": ["s1", "s0"]})
    assert g["data"][0] == "d1" and g["data"][1] == pytest.approx(0.58)
    assert g["steer"][0] == "s0" and g["steer"][2] == pytest.approx(2e-9, abs=1e-12)
    m = hj.margins(g, {"data": 0.55, "steer": 0.37})
    assert m["data"] == pytest.approx(-0.03)
    assert m["steer"] == pytest.approx(0.07)


def test_vector_name():
    assert hj.vector_name("x1.xQD0P") == "@q.x1.xqd0p.qnpn13g2[vbc]"
    assert hj.vector_name("x1.xqt0", "npn13G2v", "ic") == "@q.x1.xqt0.qnpn13g2v[ic]"


@pytest.mark.parametrize("t, waves, msg", [
    (T, {}, "no device"),
    (T, {"q": T[:-1]}, "samples against"),
    (T, {"q": np.where(T > 1e-9, np.nan, 0.0)}, "NaN"),
    (T, {"q": ["a"] * len(T)}, "not numeric"),
    (T[::-1], {"q": np.zeros(len(T))}, "not strictly rising"),
    (T[:1], {"q": np.zeros(1)}, "at least two"),
    (np.array([0.0, np.inf]), {"q": np.zeros(2)}, "NaN or infinite"),
])
def test_bad_input_fails(t, waves, msg):
    with pytest.raises(ValueError, match=msg):
        hj.worst_forward(t, waves)


def test_bad_window_and_groups_fail():
    with pytest.raises(ValueError, match="no sample"):
        hj.worst_forward(T, {"q": np.zeros(len(T))}, t_from=20e-9, t_to=30e-9)
    with pytest.raises(ValueError, match="bad window"):
        hj.worst_forward(T, {"q": np.zeros(len(T))}, t_from=5e-9, t_to=1e-9)
    r = hj.worst_forward(T, {"q": np.zeros(len(T))})
    with pytest.raises(ValueError, match="no waveform for qx"):
        hj.worst_by_group(r, {"g": ["q", "qx"]})
    with pytest.raises(ValueError, match="empty"):
        hj.worst_by_group(r, {"g": []})
    with pytest.raises(ValueError, match="no limit"):
        hj.margins(hj.worst_by_group(r, {"g": ["q"]}), {})
    with pytest.raises(ValueError, match="unknown HBT"):
        hj.vector_name("x1.q", "pnp")
    with pytest.raises(ValueError, match="bad instance"):
        hj.vector_name("x1..q")
