"""Tests of the tappath bench's cursor extraction (benches/tapmeas.py) and of the
bench's own arithmetic (benches/tappath.py: pattern, windows, qc_tx's lines), on
synthetic waveforms with known taps; no simulator."""
from __future__ import annotations

import sys
from math import erf
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import tapmeas  # noqa: E402
import tappath  # noqa: E402

UI = 100e-12
DT = 1e-12
T = (np.arange(500) - 250) * DT          # a record: -2.5 .. +2.5 UI about main
_erf = np.vectorize(erf)


def unit(t, delay=0.0, rise=12e-12, tail=0.0):
    """A per-unit pulse one UI wide (erf edges), centred at `delay`, with an optional
    undershoot over the next UI (a real driver's)."""
    x = t - delay
    p = 0.5 * (_erf((x + UI / 2) / rise) - _erf((x - UI / 2) / rise))
    if tail:
        p -= tail * np.clip(1 - np.abs(x - UI) / UI, 0, None)
    return 0.028 * p


CODES = [(2, 4), (1, 1)]


def record(pre, post, lobes=None, **kw):
    """The record of one isolated symbol at codes pre / post, per unit of the driver:
    main's M units at 0 and, for each (tap, delay in UI, per-unit gain) of `lobes`, that
    tap's units there (a sound chain: pre at -1 and post at +1, gain -1)."""
    if lobes is None:
        lobes = [("pre", -1.0, -1.0), ("post", 1.0, -1.0)]
    units = {"pre": pre, "post": post}
    h = (16 - pre - post) * unit(T, **kw)
    for tap, at, gain in lobes:
        h = h + gain * units[tap] * unit(T, at * UI, **kw)
    return h


def fit(lobes=None, codes=CODES, extra=None, **kw):
    recs = [record(pre, post, lobes, **kw) for pre, post in codes]
    if extra is not None:
        recs = [r + e for r, e in zip(recs, extra)]
    return tapmeas.fit_lobes(recs, codes, unit(T, **kw), DT, UI)


def lobe(f, offset):
    return next(l for l in f.lobes if l.offset == offset)


# ------------------------------------------------------------------- fit_lobes

@pytest.mark.parametrize("codes", [CODES, [(1, 1), (2, 4)], [(4, 2), (1, 3)]])
def test_sound_chain(codes):
    f = fit(codes=codes, tail=0.1)
    pre, post = lobe(f, -1), lobe(f, 1)
    assert pre.delay_ui == pytest.approx(-1.0, abs=0.011)
    assert post.delay_ui == pytest.approx(1.0, abs=0.011)
    assert pre.pre == pytest.approx(-1.0, abs=0.01) and abs(pre.post) < 0.01
    assert post.post == pytest.approx(-1.0, abs=0.01) and abs(post.pre) < 0.01
    assert all(l.pre == 0 and l.post == 0 for l in f.lobes if l.offset in (-2, 0, 2))
    assert max(f.resid_pct) < 0.1


def test_skew_is_measured():
    f = fit([("pre", -0.9, -1.0), ("post", 1.07, -1.0)])
    assert lobe(f, -1).delay_ui == pytest.approx(-0.9, abs=0.011)
    assert lobe(f, 1).delay_ui == pytest.approx(1.07, abs=0.011)


def test_pre_sign_swapped():
    f = fit([("pre", -1.0, +1.0), ("post", 1.0, -1.0)])
    assert lobe(f, -1).pre == pytest.approx(1.0, abs=0.01)
    assert lobe(f, 1).post == pytest.approx(-1.0, abs=0.01)


def test_post_sign_swapped():
    f = fit([("pre", -1.0, -1.0), ("post", 1.0, +1.0)])
    assert lobe(f, 1).post == pytest.approx(1.0, abs=0.01)
    assert lobe(f, -1).pre == pytest.approx(-1.0, abs=0.01)


def test_pre_one_ui_late_lands_on_main():
    f = fit([("pre", 0.0, -1.0), ("post", 1.0, -1.0)])
    assert lobe(f, 0).pre == pytest.approx(-1.0, abs=0.01)
    assert lobe(f, 0).delay_ui == pytest.approx(0.0, abs=0.011)
    assert lobe(f, -1).pre == 0.0


def test_post_one_ui_late():
    f = fit([("pre", -1.0, -1.0), ("post", 2.0, -1.0)])
    assert lobe(f, 2).post == pytest.approx(-1.0, abs=0.02)
    assert lobe(f, 2).delay_ui == pytest.approx(2.0, abs=0.011)


@pytest.mark.parametrize("codes", [CODES, [(1, 1), (2, 4)]])
def test_pre_and_post_exchanged(codes):
    """pre's units one UI behind and post's one UI ahead: told apart by how each lobe
    grows with the codes, at equal codes in one of the runs too."""
    f = fit([("pre", 1.0, -1.0), ("post", -1.0, -1.0)], codes=codes)
    assert lobe(f, 1).pre == pytest.approx(-1.0, abs=0.01) and abs(lobe(f, 1).post) < 0.01
    assert lobe(f, -1).post == pytest.approx(-1.0, abs=0.01) and abs(lobe(f, -1).pre) < 0.01


def test_unequal_per_unit_weights_both_orders():
    """pre at 0.6 of its weight and post at 1.6, then the other way round: each on its
    own tap."""
    f = fit([("pre", -1.0, -0.6), ("post", 1.0, -1.6)])
    assert lobe(f, -1).pre == pytest.approx(-0.6, abs=0.01)
    assert lobe(f, 1).post == pytest.approx(-1.6, abs=0.02)
    g = fit([("pre", -1.0, -1.6), ("post", 1.0, -0.6)])
    assert lobe(g, -1).pre == pytest.approx(-1.6, abs=0.02)
    assert lobe(g, 1).post == pytest.approx(-0.6, abs=0.01)


def test_a_halved_path_is_seen():
    """A factor of 2: a pre path at half weight reads 0.5, or 0 where its lobe falls
    under MIN_LOBE; either lies under the bench's 0.75."""
    f = fit([("pre", -1.0, -0.5), ("post", 1.0, -1.0)])
    assert abs(lobe(f, -1).pre) <= 0.51
    g = fit([("pre", -1.0, -2.0), ("post", 1.0, -1.0)])
    assert lobe(g, -1).pre == pytest.approx(-2.0, abs=0.02)


def test_a_light_lobe_is_dropped():
    """A pre path at 0.3 of its weight stays under MIN_LOBE: no lobe, weight 0."""
    f = fit([("pre", -1.0, -0.3), ("post", 1.0, -1.0)])
    assert lobe(f, -1).pre == 0.0
    assert lobe(f, 1).post == pytest.approx(-1.0, abs=0.05)


def test_offset_and_slope_of_the_record_are_fitted():
    """A quiet level that drifts by 3 mV over the record, differently in each run."""
    ramp = (T - T[0]) / (T[-1] - T[0])
    f = fit(extra=[2e-3 + 3e-3 * ramp, -1e-3 - 2e-3 * ramp])
    assert lobe(f, -1).pre == pytest.approx(-1.0, abs=0.01)
    assert lobe(f, 1).post == pytest.approx(-1.0, abs=0.01)
    assert lobe(f, -1).delay_ui == pytest.approx(-1.0, abs=0.011)


def test_noise_and_tap_shape_mismatch_stay_within_tolerance():
    """Pre and post with slower edges than main's template (their own level shifts in
    the driver) and 1 mV rms of noise."""
    rng = np.random.default_rng(7)
    recs = []
    for pre, post in CODES:
        h = (16 - pre - post) * unit(T) - pre * unit(T, -UI, rise=16e-12) \
            - post * unit(T, UI, rise=16e-12)
        recs.append(h + rng.normal(0, 1e-3, T.size))
    f = tapmeas.fit_lobes(recs, CODES, unit(T), DT, UI)
    assert abs(lobe(f, -1).delay_ui + 1) < 0.05 and abs(lobe(f, 1).delay_ui - 1) < 0.05
    assert abs(lobe(f, -1).pre + 1) < 0.1 and abs(lobe(f, 1).post + 1) < 0.1


def test_detrend_removes_the_line_of_the_quiet_part():
    p = 16 * unit(T)
    quiet = (T < -1.2 * UI) | (T > 1.8 * UI)
    got = tapmeas.detrend(T, p + 1e-3 + 2e-3 * T / UI, quiet)
    assert np.max(np.abs(got - p)) < 1e-6
    with pytest.raises(ValueError):
        tapmeas.detrend(T, p, np.zeros(T.size, dtype=bool))
    with pytest.raises(ValueError):
        tapmeas.detrend(T, p[:-1], quiet)


@pytest.mark.parametrize("bad", [
    dict(recs=[np.full(T.size, np.nan)] * 2),
    dict(recs=[np.zeros(T.size - 1)] * 2),
    dict(recs=[np.zeros(T.size)]),
    dict(p=np.zeros(T.size)),
    dict(codes=[(2, 4), (1, 2)]),            # (1, 2) is (2, 4) halved: the taps are not told apart
    dict(codes=[(2, 4), (9, 1)]), dict(codes=[(2, 4), (1.0, 1)]), dict(codes=[(2, 4), (True, 1)]),
    dict(codes=[(8, 8), (1, 1)]),
    dict(codes=[(2, 4)]),
    dict(recs=[np.zeros(300)] * 2, p=np.zeros(300) + 1e-3),
])
def test_fit_refuses_bad_input(bad):
    args = dict(recs=[record(*c) for c in CODES], codes=CODES, p=unit(T))
    args.update(bad)
    with pytest.raises(ValueError):
        tapmeas.fit_lobes(args["recs"], args["codes"], args["p"], DT, UI)


# ------------------------------------------------------------------- tap_paths

def test_paths_of_a_sound_chain_and_of_one_late_window():
    """Four symbols in windows 1, 2, 3, 0; then the pre path of window 2 carries each
    window-2 bit (main's own) in place of the next: it reads delay 0 on the symbol
    whose main is in window 2, and the symbol of window 3 loses its pre lobe."""
    wins = [1, 2, 3, 0]
    sound = [fit() for _ in wins]
    paths = tapmeas.tap_paths(sound, wins)
    assert sorted(paths) == [f"{t}{k}" for t in ("post", "pre") for k in range(4)]
    for k in range(4):
        assert paths[f"pre{k}"].delay_ui == pytest.approx(-1.0, abs=0.011)
        assert paths[f"pre{k}"].weight == pytest.approx(-1.0, abs=0.01)
        assert paths[f"post{k}"].delay_ui == pytest.approx(1.0, abs=0.011)
        assert paths[f"pre{k}"].stray < 0.02
    late = []
    for w in wins:
        lobes = [("post", 1.0, -1.0)]
        if w != 3:                                    # the window-3 symbol's pre passes window 2
            lobes.append(("pre", -1.0, -1.0))
        if w == 2:
            lobes.append(("pre", 0.0, -1.0))
        late.append(fit(lobes))
    paths = tapmeas.tap_paths(late, wins)
    assert paths["pre2"].delay_ui == pytest.approx(0.0, abs=0.011)
    assert paths["pre2"].weight == pytest.approx(-1.0, abs=0.01)
    for k in (0, 1, 3):
        assert paths[f"pre{k}"].delay_ui == pytest.approx(-1.0, abs=0.011)


def test_paths_refuse_bad_input():
    f = fit()
    with pytest.raises(ValueError):
        tapmeas.tap_paths([f, f], [1])
    with pytest.raises(ValueError):
        tapmeas.tap_paths([f], [4])
    with pytest.raises(ValueError):
        tapmeas.tap_paths([], [])


# ------------------------------------------------------------------- records

def _waveform(symbols, level=-0.44, ripple=3e-3):
    """A pad waveform: a periodic 400 ps ripple on the quiet level, plus twice each
    symbol's response (a +-1 symbol swings by 2 h)."""
    t = np.arange(0, 3.0e-9, 1e-12)
    v = level + ripple * np.sin(2 * np.pi * t / 400e-12) + 0 * t
    for t0, h in symbols:
        v = v + 2 * np.interp(t, t0 + T, h, left=0, right=0)
    return t, v


def test_records_recover_the_responses():
    h1, h2 = record(2, 4), record(1, 1)
    anchors = [1.2e-9, 1.7e-9]
    t, v = _waveform(list(zip(anchors, (h1, h2))))
    r = tapmeas.records(t, v, anchors, 2.5 * UI, 2.5 * UI, anchors[0] - 2.5 * UI, 400e-12, DT)
    assert np.max(np.abs(r.h[0] - h1)) < 2e-4
    assert np.max(np.abs(r.h[1] - h2)) < 2e-4
    assert r.ripple == pytest.approx(6e-3, rel=0.02)
    assert r.drift < 1e-4


def test_records_see_drift():
    t, v = _waveform([(1.2e-9, record(2, 4))])
    v = v + 1e-3 * (t > 0.55e-9)                   # a 1 mV step between two quiet periods
    r = tapmeas.records(t, v, [1.2e-9], 2.5 * UI, 2.5 * UI, 0.95e-9, 400e-12, DT)
    assert r.drift == pytest.approx(1e-3, rel=0.05)


@pytest.mark.parametrize("case", ["overlap", "quiet_late", "short", "nan", "backwards"])
def test_records_refuse_bad_input(case):
    t, v = _waveform([(1.2e-9, record(2, 4))])
    anchors, quiet = [1.2e-9], 0.95e-9
    if case == "overlap":
        anchors = [1.2e-9, 1.4e-9]
    elif case == "quiet_late":
        quiet = 1.0e-9
    elif case == "short":
        anchors = [2.9e-9]
    elif case == "nan":
        v = v.copy()
        v[100] = np.nan
    elif case == "backwards":
        t = t[::-1].copy()
    with pytest.raises(ValueError):
        tapmeas.records(t, v, anchors, 2.5 * UI, 2.5 * UI, quiet, 400e-12, DT)


def test_centre_of_the_main_lobe():
    assert tapmeas.centre(T, 16 * unit(T, delay=-31e-12, tail=0.1)) == pytest.approx(-31e-12, abs=1e-12)
    with pytest.raises(ValueError):
        tapmeas.centre(T, np.zeros(T.size))


# ------------------------------------------------------------------- worst of

def test_worst_delay_both_orders():
    assert tapmeas.worst_delay([-1.1, -0.8], -1.0) == pytest.approx(-0.8)
    assert tapmeas.worst_delay([-0.8, -1.1], -1.0) == pytest.approx(-0.8)
    assert tapmeas.worst_delay([0.9, 1.3, 1.0], 1.0) == pytest.approx(1.3)
    assert tapmeas.worst_delay([1.3, 0.9], 1.0) == pytest.approx(1.3)


def test_worst_ratio_both_orders():
    assert tapmeas.worst_ratio([-0.9, -1.5]) == pytest.approx(1.5)
    assert tapmeas.worst_ratio([-1.5, -0.9]) == pytest.approx(1.5)
    assert tapmeas.worst_ratio([-0.5, -1.5]) == pytest.approx(0.5)   # |log 0.5| > |log 1.5|
    assert tapmeas.worst_ratio([-1.5, -0.5]) == pytest.approx(0.5)
    assert tapmeas.worst_ratio([-1.0, 0.0]) == 0.0


def test_worst_sign_both_orders():
    assert tapmeas.worst_sign([-1.0, -0.9]) == -1
    assert tapmeas.worst_sign([-1.0, 0.9]) == 1
    assert tapmeas.worst_sign([0.9, -1.0]) == 1


@pytest.mark.parametrize("fn", [lambda v: tapmeas.worst_delay(v, -1.0), tapmeas.worst_ratio,
                                tapmeas.worst_sign])
def test_worst_refuses_empty_or_nan(fn):
    with pytest.raises(ValueError):
        fn([])
    with pytest.raises(ValueError):
        fn([-1.0, np.nan])


# ------------------------------------------------------------------- the bench

def test_symbols_pass_every_window():
    assert sorted(tappath.windows()) == [0, 1, 2, 3]
    assert all(b - a == tappath.SPACING for a, b in zip(tappath.slots(), tappath.slots()[1:]))
    bits = tappath.bits_sent(tappath.slots()[-1])
    assert sum(bits) == tappath.N_SYMBOLS
    assert [b + tappath.LATENCY for b, x in enumerate(bits) if x] == tappath.slots()


def test_chain_lines_come_from_qc_tx():
    lines = tappath.chain_lines()
    names = [l.split()[0] for l in lines if not l.startswith("*")]
    for n in tappath.QC_TX_PARTS + tappath.DCC_DET_PARTS:
        assert n in names
    pre = next(l for l in lines if l.startswith("xcpre"))
    assert pre.split()[1:3] == ["pr0p", "pr0n"] and pre.split()[-1] == "carve_mux4"
    drv = next(l for l in lines if l.startswith("xdrv"))
    assert drv.split()[-1] == "ffe_driver" and len(drv.split()) == 1 + 6 + 16 + 6 + 1
    assert "cwt0p t0p vss 4f" in lines and "cwvbv vb_drv vss 30f" in lines
    assert not any(l.startswith("cwq0") for l in lines)     # a net outside the chain


def test_measure_on_a_synthetic_run():
    """Three runs' pad waveforms built from known taps: the bench's own arithmetic
    (anchors from the template's centroid, the template's detrend, path names, worst
    of) gives them back, here with the pre path of window 2 one UI late."""
    t = np.arange(0, tappath.t_stop(), 1e-12)
    shift = -31e-12
    waves = []
    for k, (pre, post) in enumerate(tappath.CODES):
        v = -0.44 + 2e-3 * np.sin(2 * np.pi * t / 400e-12)
        for s, w in zip(tappath.slots(), tappath.windows()):
            a = tappath.T0 + s * UI + tappath.NOMINAL_DELAY + shift
            lobes = [("post", 1.0, -1.0)]
            if w != 3:
                lobes.append(("pre", -1.0, -1.0))
            if w == 2:
                lobes.append(("pre", 0.0, -1.0))
            h = record(pre, post, lobes, tail=0.1)
            v = v + 2 * np.interp(t, a + T, h, left=0, right=0)
        w = {"time": t, "txp": v / 2, "txn": -v / 2}
        if k == 0:
            w.update(t0p=np.sin(2 * np.pi * (t - 101e-12) / 800e-12), t0n=0 * t,
                     rip=np.sin(2 * np.pi * t / 400e-12), rin=0 * t)
        waves.append(w)
    out = tappath.measure(waves)
    assert out["pre2_delay_ui"] == pytest.approx(0.0, abs=0.011)
    assert out["pre1_delay_ui"] == pytest.approx(-1.0, abs=0.011)
    assert out["pre_delay_ui"] == pytest.approx(0.0, abs=0.011)
    assert out["post_delay_ui"] == pytest.approx(1.0, abs=0.011)
    assert out["pre_sign"] == -1 and out["post_sign"] == -1
    assert out["pre_weight_ratio"] == pytest.approx(1.0, abs=0.02)
    assert out["stream_change_ps"] == pytest.approx(101.0, abs=1.0)
    assert out["main_unit_mv"] == pytest.approx(28.0, abs=0.5)
    assert tappath.check(out) == [f"pre_delay_ui = {out['pre_delay_ui']:.4g}, outside -1.25 to -0.75"]
    with pytest.raises(ValueError):
        tappath.measure(waves[:2])


def test_check_flags_each_figure_and_a_missing_one():
    good = {"pre_delay_ui": -1.0, "post_delay_ui": 1.0, "pre_sign": -1, "post_sign": -1,
            "pre_weight_ratio": 1.0, "post_weight_ratio": 1.0}
    assert tappath.check(good) == []
    for name, v in (("pre_delay_ui", 0.0), ("post_delay_ui", 2.0), ("pre_sign", 1),
                    ("post_weight_ratio", 0.5), ("pre_weight_ratio", 2.0)):
        assert len(tappath.check({**good, name: v})) == 1
    missing = dict(good)
    del missing["post_sign"]
    assert tappath.check(missing) == ["post_sign was not measured"]
    assert len(tappath.check({**good, "pre_delay_ui": float("nan")})) == 1
