"""Tests of the statistical-eye model (model/) and of the block runs' arithmetic
(benches/pulse_blocks.py), on synthetic pulses with known answers; no simulator."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))          # the package model/ before benches/model.py
if "model" in sys.modules and not hasattr(sys.modules["model"], "__path__"):
    del sys.modules["model"]

from model import (TapResponses, effective_pulse, isi_pdf, statistical_eye,  # noqa: E402
                   bits_eye, choose_codes, candidates, Q_1E12, tap_units, jitter_kernel,
                   window_dj)
from model.eye import smallest_period  # noqa: E402
import lanemeas  # noqa: E402
import pulse_blocks  # noqa: E402

UI = 100e-12
DT = 1e-12
T = np.arange(-300, 4000) * DT


def triangles(cursors: dict[int, float]) -> np.ndarray:
    """A sum of triangles of half-width 0.5 UI, peak c at k UI: at the peak phase
    the cursors are exactly c_k and no triangle reaches another cursor."""
    g = np.zeros_like(T)
    for k, c in cursors.items():
        g += c * np.clip(1 - np.abs(T - k * UI) / (0.5 * UI), 0, None)
    return g


# ------------------------------------------------------------ statistical eye

def test_no_isi_gaussian_noise_height():
    a = 0.2                                           # 200 mV between the levels
    h = triangles({0: a / 2})
    sigma = 2e-3
    e = statistical_eye(T, h, UI, sigma_v=sigma, sigma_t=0.0, dv=0.05e-3)
    assert e.height == pytest.approx(a - 2 * Q_1E12 * sigma, abs=0.05e-3)
    assert e.phase_best == pytest.approx(0.0, abs=1e-15)
    # half the noise: the inner eye loses half as much
    e2 = statistical_eye(T, h, UI, sigma_v=sigma / 2, sigma_t=0.0, dv=0.05e-3)
    assert e2.height == pytest.approx(a - Q_1E12 * sigma, abs=0.05e-3)


def test_q_of_1e12():
    from scipy.stats import norm
    assert norm.isf(1e-12) == pytest.approx(Q_1E12, abs=1e-3)


def test_two_cursor_isi_distribution():
    dv = 1e-3
    p = isi_pdf(np.array([[0.030, 0.010]]), np.array([0.100]), 0.0, dv, 200)[0]
    expect = {60: 0.25, 80: 0.25, 120: 0.25, 140: 0.25}      # 0.1 -+ 0.03 -+ 0.01
    for m, q in expect.items():
        assert p[m] == pytest.approx(q, abs=1e-12)
    assert p.sum() == pytest.approx(1.0, abs=1e-12)
    # the cursors in the other order give the same distribution
    q = isi_pdf(np.array([[0.010, 0.030]]), np.array([0.100]), 0.0, dv, 200)[0]
    assert np.allclose(p, q, atol=1e-15)


def test_post_cursor_eye_is_twice_main_minus_cursor():
    h = triangles({0: 0.10, 1: 0.03})
    e = statistical_eye(T, h, UI, sigma_v=0.0, sigma_t=0.0, dv=0.1e-3)
    assert e.height == pytest.approx(2 * (0.10 - 0.03), abs=0.2e-3)
    # a pre-cursor closes the eye as much as the same post-cursor
    hp = triangles({0: 0.10, -1: 0.03})
    ep = statistical_eye(T, hp, UI, sigma_v=0.0, sigma_t=0.0, dv=0.1e-3)
    assert ep.height == pytest.approx(e.height, abs=0.2e-3)


def test_jitter_narrows_the_eye_width():
    h = triangles({0: 0.10})
    e0 = statistical_eye(T, h, UI, sigma_v=2e-3, sigma_t=0.0)
    e1 = statistical_eye(T, h, UI, sigma_v=2e-3, sigma_t=1e-12)
    e2 = statistical_eye(T, h, UI, sigma_v=2e-3, sigma_t=2e-12)
    assert e0.width_ui > e1.width_ui > e2.width_ui
    # no ISI, triangle of half-width 50 ps: open while 0.1 (1 - |x| / 50 ps) > Q sigma
    w0 = 2 * 50e-12 * (1 - Q_1E12 * 2e-3 / 0.1) / UI
    assert e0.width_ui == pytest.approx(w0, abs=0.02)


# A triangle of peak A = 100 mV and half-width a = 50 ps, no ISI, sampled at its peak
# at tau + J: V1 = A (1 - |J| / a). With J = D + R (D = +-dj/2 = +-h with 1/2 each, R
# Gaussian of sigma rms) and no noise, P(V1 < v) = P(|J| > u) with u = a (1 - v / A),
# and P(|J| > u) = Q((u - h) / sigma) + Q((u + h) / sigma). The second term is
# Q(11) ~ 2e-28 here, so the rate 1e-12 falls at u = h + 7.034 sigma. With
# sigma = 1 ps and dj = 4 ps (h = 2 ps): u = 9.034 ps, v1 = 100 mV (1 - 9.034 / 50) =
# 81.932 mV, height 2 v1 = 163.86 mV. Without DJ: u = 7.034 ps, 171.86 mV; dj = 8 ps:
# 155.86 mV; sigma = 2 ps: 135.73 mV.
A_TRI, HALF_TRI = 0.1, 50e-12


def tri_height(sigma_t, dj):
    u = dj / 2 + Q_1E12 * sigma_t
    return 2 * A_TRI * (1 - u / HALF_TRI)


@pytest.mark.parametrize("sigma_t, dj", [(1e-12, 4e-12), (1e-12, 0.0), (1e-12, 8e-12),
                                         (2e-12, 4e-12)])
def test_jitter_known_height(sigma_t, dj):
    h = triangles({0: A_TRI})
    e = statistical_eye(T, h, UI, sigma_v=0.0, sigma_t=sigma_t, dj=dj, dphase=0.1e-12,
                        dv=0.02e-3, half_span_ui=0.05)
    assert e.height == pytest.approx(tri_height(sigma_t, dj), abs=0.5e-3)
    assert e.phase_best == pytest.approx(0.0, abs=0.11e-12)
    assert e.dj == dj
    if (sigma_t, dj) == (1e-12, 4e-12):
        assert tri_height(sigma_t, dj) == pytest.approx(0.16386, abs=1e-5)


def test_dual_dirac_only_with_noise():
    # no random jitter: V1 at the peak is A (1 - 2 / 50) = 96 mV at either Dirac, so
    # the eye is 2 (96 mV - 7.034 x 2 mV) = 163.86 mV
    h = triangles({0: A_TRI})
    e = statistical_eye(T, h, UI, sigma_v=2e-3, sigma_t=0.0, dj=4e-12, dphase=0.5e-12,
                        dv=0.02e-3, half_span_ui=0.05)
    assert e.height == pytest.approx(2 * (0.096 - Q_1E12 * 2e-3), abs=0.1e-3)


def test_jitter_kernel_moments():
    step = 0.25e-12
    for sigma, dj in ((1e-12, 0.0), (1e-12, 3e-12), (0.5e-12, 6e-12)):
        w = jitter_kernel(step, sigma, dj)
        n = (len(w) - 1) // 2
        x = np.arange(-n, n + 1) * step
        assert w.sum() == pytest.approx(1.0, abs=1e-12)
        assert np.dot(w, x) == pytest.approx(0.0, abs=1e-18)
        # variance of D + R: (dj / 2)^2 + sigma^2
        assert np.dot(w, x ** 2) == pytest.approx((dj / 2) ** 2 + sigma ** 2, rel=1e-3)
        assert np.allclose(w, w[::-1])
    # no random jitter, Diracs at +-1.5 steps: each split between its two neighbours
    w = jitter_kernel(1e-12, 0.0, 3e-12)
    n = (len(w) - 1) // 2
    expect = {-2: 0.25, -1: 0.25, 1: 0.25, 2: 0.25}
    for m in range(-n, n + 1):
        assert w[m + n] == pytest.approx(expect.get(m, 0.0), abs=1e-15)
    assert np.array_equal(jitter_kernel(1e-12, 0.0, 0.0), np.array([1.0]))
    # a Gaussian far narrower than the grid, between two grid points: split as a Dirac
    w = jitter_kernel(1e-12, 0.05e-12, 1e-12)
    n = (len(w) - 1) // 2
    expect = {-1: 0.25, 0: 0.5, 1: 0.25}
    for m in range(-n, n + 1):
        assert w[m + n] == pytest.approx(expect.get(m, 0.0), abs=1e-15)


@pytest.mark.parametrize("bad", [(-1e-12, 0.0), (1e-12, -1e-12), (float("nan"), 0.0),
                                 (1e-12, float("inf")), (1e-12, "4p")])
def test_jitter_bad_input_raises(bad):
    sigma_t, dj = bad
    with pytest.raises(ValueError):
        jitter_kernel(1e-12, sigma_t, dj)
    with pytest.raises(ValueError):
        statistical_eye(T, triangles({0: A_TRI}), UI, sigma_t=sigma_t, dj=dj)


def test_codes_see_the_dj():
    r = unit_taps(exp_tail(1 / 3))
    a = choose_codes(r, cands=[(0, 4)])
    b = choose_codes(r, cands=[(0, 4)], dj=6e-12)
    assert b["height"] < a["height"] - 1e-3


# ------------------------------------------------------------ carve windows as DJ

PS = 1e-12


def test_window_dj_known_answers():
    d = window_dj([104 * PS, 96 * PS, 104 * PS, 96 * PS], UI)
    # openings 0, 104, 200, 304 ps against 0, 100, 200, 300: +0, +4, 0, +4, less 2
    assert d["dj"] == pytest.approx(4 * PS, abs=1e-18)
    assert np.allclose(d["errors"], np.array([-2, 2, -2, 2]) * PS, atol=1e-18)
    assert window_dj([100 * PS] * 4, UI)["dj"] == pytest.approx(0.0, abs=1e-18)
    # openings 0, 103.6, 203.6, 300: errors 0, 3.6, 3.6, 0
    assert window_dj([103.6 * PS, 100 * PS, 96.4 * PS, 100 * PS], UI)["dj"] == \
        pytest.approx(3.6 * PS, abs=1e-17)
    # a clock 1 % slow is still four equal windows: no DJ
    d = window_dj([101 * PS] * 4, UI)
    assert d["dj"] == pytest.approx(0.0, abs=1e-18)
    assert d["ui_mean"] == pytest.approx(101 * PS)


@pytest.mark.parametrize("w, dj", [((101, 99, 100, 100), 1.0), ((100, 100, 101, 99), 1.0),
                                   ((102, 100, 98, 100), 2.0), ((100, 98, 100, 102), 2.0),
                                   ((100.5, 100, 100, 99.5), 0.5)])
def test_window_dj_unequal_in_both_orders(w, dj):
    assert window_dj([x * PS for x in w], UI)["dj"] == pytest.approx(dj * PS, abs=1e-17)


@pytest.mark.parametrize("bad", [[100e-12] * 3, [100e-12] * 5, [110e-12] * 4,
                                 [200e-12, -1e-12, 101e-12, 100e-12],
                                 [100e-12, float("nan"), 100e-12, 100e-12],
                                 ["100p", 100e-12, 100e-12, 100e-12], None])
def test_window_dj_garbled_raises(bad):
    with pytest.raises(ValueError):
        window_dj(bad, UI)


def test_inverted_pulse_raises():
    h = triangles({0: 0.10, 1: 0.03})
    with pytest.raises(ValueError, match="inverted|negative"):
        statistical_eye(T, -h, UI)
    with pytest.raises(ValueError, match="inverted|negative"):
        bits_eye(T, -h, UI, lanemeas.prbs7(128))


# ------------------------------------------------------------ tap responses

def unit_taps(main: np.ndarray) -> TapResponses:
    return TapResponses(t=T, g={"main": main, "pre": -main, "post": -main}, ui=UI)


def test_swapped_tap_sign_raises():
    g = triangles({0: 0.01})
    with pytest.raises(ValueError, match="main"):
        TapResponses(t=T, g={"main": -g, "pre": -g, "post": -g}, ui=UI)
    with pytest.raises(ValueError, match="pre"):
        TapResponses(t=T, g={"main": g, "pre": g, "post": -g}, ui=UI)
    with pytest.raises(ValueError, match="post"):
        TapResponses(t=T, g={"main": g, "pre": -g, "post": g}, ui=UI)


@pytest.mark.parametrize("bad", ["missing", "nan", "short", "nonuniform", "extra"])
def test_garbled_responses_raise(bad):
    g = triangles({0: 0.01})
    taps = {"main": g, "pre": -g, "post": -g}
    t = T
    if bad == "missing":
        del taps["post"]
    elif bad == "nan":
        taps["pre"] = taps["pre"].copy()
        taps["pre"][10] = np.nan
    elif bad == "short":
        taps["main"] = g[:-1]
    elif bad == "nonuniform":
        t = T.copy()
        t[5] += 0.3 * DT
    elif bad == "extra":
        taps["fourth"] = g
    with pytest.raises(ValueError):
        TapResponses(t=t, g=taps, ui=UI)


def test_effective_pulse_sums_the_taps():
    g = triangles({0: 0.01})
    r = unit_taps(g)
    h = effective_pulse(r, 2, 5)
    # main 9 units at 0, pre 2 units one UI early, post 5 units one UI late
    assert np.interp(0.0, T, h) == pytest.approx(9 * 0.01)
    assert np.interp(-UI, T, h) == pytest.approx(-2 * 0.01)
    assert np.interp(UI, T, h) == pytest.approx(-5 * 0.01)
    h5 = effective_pulse(r, 2, 5, spacing_ui=0.5)
    assert np.interp(-0.5 * UI, T, h5) == pytest.approx(-2 * 0.01 + 9 * 0.0)
    assert np.interp(0.5 * UI, T, h5) == pytest.approx(-5 * 0.01)


def test_codes_out_of_range_raise():
    for pre, post in ((9, 0), (0, -1), (5, 4), (1.0, 2), (True, 0)):
        with pytest.raises(ValueError):
            tap_units(pre, post)
    assert len(candidates()) == 45


# ------------------------------------------------------------ codes

def exp_tail(alpha: float, pre_side: bool = False) -> np.ndarray:
    """Cursors 1, alpha, alpha^2, ... after (or before) the main one, 0.01 V per unit."""
    sign = -1 if pre_side else 1
    return triangles({sign * k: 0.01 * alpha ** k for k in range(0, 30)})


def test_codes_cancel_a_known_post_tail():
    # cursors 1, 1/3, 1/9, ...: post = 4 (main 12) gives 12 (1/3) - 4 = 0 on every
    # later cursor; the next candidates leave a residue
    r = unit_taps(exp_tail(1 / 3))
    best = choose_codes(r, sigma_t=0.0)
    assert (best["pre"], best["post"]) == (0, 4)
    t = best["table"]
    assert t[(0, 4)] > t[(0, 3)] and t[(0, 4)] > t[(0, 5)] and t[(0, 4)] > t[(1, 4)]


def test_codes_cancel_a_known_pre_tail():
    r = unit_taps(exp_tail(1 / 3, pre_side=True))
    best = choose_codes(r, sigma_t=0.0)
    assert (best["pre"], best["post"]) == (4, 0)


@pytest.mark.parametrize("order", [[(0, 4), (0, 3)], [(0, 3), (0, 4)]])
def test_codes_best_in_either_order(order):
    r = unit_taps(exp_tail(1 / 3))
    assert (choose_codes(r, sigma_t=0.0, cands=order)["post"]) == 4


def test_codes_tie_keeps_the_first():
    # no ISI: every post code only lowers the main cursor, pre 0 post 0 is best
    r = unit_taps(triangles({0: 0.01}))
    assert (choose_codes(r)["pre"], choose_codes(r)["post"]) == (0, 0)


# ------------------------------------------------------------ bit sequences

def test_bits_eye_no_isi():
    h = triangles({0: 0.1})
    e = bits_eye(T, h, UI, lanemeas.prbs7(128))
    assert e["errors"] == 0
    # measure_eye samples at the centre of its open run, here half a phase step
    # (0.78 ps) off the triangles' peaks: 1.6 % low
    assert e["eye_height_mv"] == pytest.approx(200.0, rel=0.02)


def test_bits_eye_post_cursor():
    h = triangles({0: 0.1, 1: 0.03})
    e = bits_eye(T, h, UI, lanemeas.prbs7(128))
    assert e["eye_height_mv"] == pytest.approx(2 * (100 - 30), rel=0.02)


def test_bits_bad_input_raises():
    h = triangles({0: 0.1})
    with pytest.raises(ValueError):
        bits_eye(T, h, UI, np.array([0, 1, 2] * 50))
    with pytest.raises(ValueError):
        bits_eye(T, h, UI, np.array([0, 1] * 20))          # fewer than 127 bits


def test_smallest_period():
    assert smallest_period(lanemeas.prbs7(128)) == 127
    assert smallest_period(np.array([0, 1, 1, 0, 1, 1, 0])) == 3
    assert smallest_period(np.array([0, 1, 1, 1])) == 4


# ------------------------------------------------------------ block-run arithmetic

def test_transfer_ratio_ideal_source_is_the_channel():
    f = np.array([1e3, 1e9, 1e10])
    y_l = (1 / 50 + 1j * 2 * np.pi * f * 180e-15) / 2
    h_v = np.array([0.9, 0.5 - 0.2j, 0.1j])
    # an output admittance far above the loads: a voltage source, V_far = h_v V_pads
    z = 1 / (1e6 + y_l)
    r = pulse_blocks.transfer_ratio(f, z, h_v, np.array([0.01, 0.02, 0.03]))
    assert np.allclose(r, h_v, rtol=1e-6)
    # a pure current source (no admittance) into the same load as run 1: the
    # ratio is h_v times the load ratio
    r0 = pulse_blocks.transfer_ratio(f, 1 / y_l, h_v, 2 * y_l)
    assert np.allclose(r0, h_v / 2)


def test_to_far_unit_ratio_keeps_the_record():
    rec = triangles({0: 0.01})[:500]
    df, n = pulse_blocks.ac_points()
    y = pulse_blocks.to_far(None, rec, np.ones(n + 1, dtype=complex))
    # a unit ratio up to F_MAX passes a 25 ps triangle with little change
    assert np.max(np.abs(y[:500] - rec)) < 0.02 * rec.max()


def test_read_complex_garbled(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text("1e3 1.0 0.0 1e3 2.0\n")
    with pytest.raises(ValueError):
        pulse_blocks.read_complex(p, ["a", "b"])
    p.write_text("1e3 1.0 0.0 1e3 2.0 nan\n")
    with pytest.raises(ValueError):
        pulse_blocks.read_complex(p, ["a", "b"])
    with pytest.raises(ValueError):
        pulse_blocks.read_complex(tmp_path / "none.txt", ["a"])
    p.write_text("1e3 1.0 0.0 1e3 2.0 0.5\n")
    out = pulse_blocks.read_complex(p, ["a", "b"], 1)
    assert out["b"][0] == 2.0 + 0.5j


def test_near_records_known_pulse():
    # a synthetic pad waveform: 1 mV of periodic ripple plus the three pulses, each
    # units x 2 x the per-unit shape (a +-1 symbol over a 0 baseline)
    slots = pulse_blocks.plan()
    t_stop = pulse_blocks.T0 + (slots[-1][1] + pulse_blocks.SPACING
                                - pulse_blocks.REC_BEFORE) * UI + pulse_blocks.TAIL
    t = np.arange(0, t_stop + 5 * DT, DT)
    v = 0.5e-3 * np.sin(2 * np.pi * t / pulse_blocks.PERIOD)
    u = pulse_blocks.units(pulse_blocks.REF_PRE, pulse_blocks.REF_POST)
    sign = {"main": 1, "pre": -1, "post": -1}
    for tap, n in slots:
        t0 = pulse_blocks.T0 + n * UI + 30e-12
        v += 2 * u[tap] * sign[tap] * 0.01 * np.clip(1 - np.abs(t - t0) / 50e-12, 0, None)
    t_rel, recs, ripple, settle = pulse_blocks.near_records(t, v, t_stop)
    for tap in ("main", "pre", "post"):
        assert np.max(np.abs(recs[tap])) == pytest.approx(0.01, rel=1e-3)
        assert sign[tap] * recs[tap][np.argmax(np.abs(recs[tap]))] > 0
        assert t_rel[np.argmax(np.abs(recs[tap]))] == pytest.approx(30e-12, abs=1.5e-12)
    assert ripple == pytest.approx(1e-3, rel=0.01)
    assert settle < 1e-6
    with pytest.raises(ValueError):
        pulse_blocks.near_records(t[:-200], v[:-200], t_stop)


# ------------------------------------------------------------ the ISI record's end

def tail_taps(n=3000, per_ui=10, i_c=100, main_until=500, post_until=None, pre_until=None):
    main = np.zeros(n)
    main[i_c] = 1.0
    main[i_c + 1:main_until] = 0.002              # 0.2 % of the cursor
    main[main_until:] = 0.0005                    # 0.05 %
    g = {"main": main, "pre": -0.3 * main, "post": -0.3 * main}
    for tap, until in (("post", post_until), ("pre", pre_until)):
        if until:
            g[tap] = g[tap].copy()
            g[tap][i_c + 1:until] = -0.0015      # 0.15 %, of the other sign
    return g


def test_record_end_known_answer():
    # the last sample at 0.1 % or more is 499, 399 after the cursor at 100: its UI
    # (the 40th) must be the record's last but one, so the record ends 41 UI after
    end, k_ui, tail = pulse_blocks.record_end(tail_taps(), 10, 1e-3)
    assert (end, k_ui) == (510, 41)
    assert tail == pytest.approx(5e-4)
    # a stricter rule keeps the whole of the 0.05 % tail: it never ends in the frame
    with pytest.raises(ValueError, match="half"):
        pulse_blocks.record_end(tail_taps(), 10, 4e-4)


@pytest.mark.parametrize("tap", ["pre", "post"])
def test_record_end_any_tap_either_side(tap):
    # a longer tail on one side tap (negative: the taps subtract) sets the end
    g = tail_taps(**{f"{tap}_until": 800})
    end, k_ui, tail = pulse_blocks.record_end(g, 10, 1e-3)
    assert (end, k_ui) == (810, 71)
    assert tail == pytest.approx(5e-4)


def test_record_end_garbled_raises():
    g = tail_taps()
    with pytest.raises(ValueError):
        pulse_blocks.record_end({**g, "pre": g["pre"][:-1]}, 10)
    bad = g["main"].copy()
    bad[700] = np.nan
    with pytest.raises(ValueError):
        pulse_blocks.record_end({**g, "main": bad}, 10)
    with pytest.raises(ValueError):
        pulse_blocks.record_end({**g, "main": -g["main"]}, 10)
    with pytest.raises(ValueError):
        pulse_blocks.record_end({"pre": g["pre"], "post": g["post"]}, 10)
    with pytest.raises(ValueError):
        pulse_blocks.record_end(g, 0)


# ------------------------------------------------------------ the bench's comparisons

def test_best_spacing_heights_and_widths():
    bench = _bench()
    # the figures of a tt run: heights 157 / 130 / 82 mV, widths 0.67 / 0.71 / 0.65 UI
    heights = {1.0: 0.157, 0.75: 0.130, 0.5: 0.082}
    widths = {1.0: 0.67, 0.75: 0.71, 0.5: 0.65}
    assert bench.best_spacing(heights) == 1.0
    assert bench.best_spacing(widths) == 0.75
    assert bench.best_spacing(dict(reversed(list(heights.items())))) == 1.0
    assert bench.best_spacing(dict(reversed(list(widths.items())))) == 0.75
    assert bench.best_spacing({0.5: 0.2, 1.0: 0.1}) == 0.5
    # a tie keeps the first listed
    assert bench.best_spacing({1.0: 0.7, 0.75: 0.7}) == 1.0
    assert bench.best_spacing({0.75: 0.7, 1.0: 0.7}) == 0.75


@pytest.mark.parametrize("bad", [{}, {1.0: float("nan")}, {0.0: 0.1}, {"1": 0.1},
                                 {1.0: None}, [(1.0, 0.1)]])
def test_best_spacing_garbled_raises(bad):
    with pytest.raises(ValueError):
        _bench().best_spacing(bad)


def test_missing_cells():
    bench = _bench()
    text = ".subckt bias_gen iref en\n.ends\n  .SUBCKT Clk_In ip in\n.ends\n* .subckt dcc_corr\n"
    assert bench.missing_cells(text, ["bias_gen", "clk_in", "dcc_corr"]) == ["dcc_corr"]
    assert bench.missing_cells(text, ["clk_in", "bias_gen"]) == []
    assert bench.missing_cells("", ["bias_gen"]) == ["bias_gen"]
    # every cell the bench runs is asked for
    for c in ("carve_mux4", "ffe_driver", "clk_in", "dcc_corr", "dcc_lim", "dcc_lpf",
              "strongarm"):
        assert c in bench.CELLS


def test_eye_check_message():
    bench = _bench()
    ok, msg = bench.eye_check(39.9, 40.0, "tt")
    assert not ok and msg.startswith("model eye below 40 mVppd")
    ok, msg = bench.eye_check(40.0, 40.0, "tt")
    assert ok and "below" not in msg
    ok, msg = bench.eye_check(154.0, 40.0, "ss_hot")
    assert ok
    # a figure that is not a number never passes
    assert not bench.eye_check(float("nan"), 40.0, "tt")[0]
    with pytest.raises(ValueError):
        bench.eye_check(50.0, 0.0, "tt")


@pytest.mark.parametrize("bad", ["0", "-40", "nan", "forty"])
def test_min_eye_option_garbled_fails(bad):
    with pytest.raises(SystemExit) as exc:
        _bench().main(["--corner", "tt", "--min-eye-mv", bad])
    assert exc.value.code != 0


# ------------------------------------------------------------ the lane's interface

def _bench():
    """benches/model.py loaded by path and not registered in sys.modules, as the
    lane bench loads it."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("bench_model_test",
                                                  ROOT / "benches" / "model.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_lane_model_eye_of_bits():
    bench = _bench()
    g = triangles({0: 0.01, 1: 0.002})
    resp = bench.TapResponses(t=T, g={"main": g, "pre": -g, "post": -g}, ui=UI)
    lm = bench.LaneModel(pre=0, post=0, resp=resp, blocks=None)
    # 16 units on main: cursors 160 mV and 32 mV, eye 2 (160 - 32) at the peak
    assert lm.eye_height_mv(lanemeas.prbs7(128)) == pytest.approx(256.0, rel=0.02)
    lm1 = bench.LaneModel(pre=0, post=2, resp=resp, blocks=None)
    # post 2: main 14 x (10, 2) mV minus 2 x 10 mV one UI late: 140 and 8 mV, -4 mV
    assert lm1.eye_height_mv(lanemeas.prbs7(128)) == pytest.approx(2 * (140 - 8 - 4),
                                                                   rel=0.02)
    with pytest.raises(ValueError):
        lm.eye_height_mv(np.array([0, 1] * 10))


def test_lane_model_bad_supply_raises(tmp_path):
    bench = _bench()
    with pytest.raises(ValueError):
        bench.lane_model("", "", tmp_path, float("nan"), 2.5)
