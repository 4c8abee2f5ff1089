"""Cursor extraction of the tappath bench: each FFE tap path's time, sign and
per-unit weight against the main tap, from near-end records of isolated symbols.

The FFE sends main - pre - post, pre one UI ahead of main and post one UI behind it
(docs/architecture.md, FFE). Every tap reaches the pads through a carve window, so an
isolated symbol's record at codes P / Q is, per unit of the driver,

    h(t) = M p(t) + sum over j of c_j p(t - j UI - d_j)        (j = -2 .. 2)

with M = 16 - P - Q main units, p the per-unit response of the main tap, measured in
a run at codes 0 / 0 on the same symbol (all 16 units on main: p = h_00 / 16, so it
carries the same carve window, latch path and slow tails), and c_j the lobe that the
window j UI from main's adds, d_j its skew (within MAX_SKEW_UI). A lobe's weight
grows with the units of the tap whose path carries the symbol there: over two runs
at codes (P1, Q1) and (P2, Q2) (independent: 2 / 4 and 1 / 1),

    c_j = P a_j + Q b_j,

which gives a_j and b_j, the pre and post taps' per-unit weights at offset j against
main's per-unit weight. A sound chain has a_-1 = -1, b_+1 = -1 and nothing else.

fit_lobes subtracts M p from each run's record and fits the rest with shifted copies
of p and an offset and a slope per run (the quiet level drifts by a few mV over a run
at ss_hot), weights by least squares per run: first the five lobes at their whole-UI
offsets, then only those with a per-unit pre or post weight of at least MIN_LOBE, each
skew (shared by the runs) refined by coordinate descent over a 1 ps grid.

tap_paths assigns the lobes to the carve windows they pass (window w + j for a
symbol whose main is in window w): for each path (pre or post, window k) the lobe of
largest weight gives its delay (j + d_j / UI: -1 for pre, +1 for post), its signed
weight (-1) and, as stray, the largest weight it shows at any other offset. A pre path
one UI late then reads delay 0, a swapped pair weight +1, pre and post exchanged
delays +1 and -1, a dead path weight 0.

Bad input raises ValueError: arrays that are not finite or not of one length, a
template with no response, codes that do not separate the two taps, a record too short.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

OFFSETS = (-2, -1, 0, 1, 2)     # lobes fitted, in UI from main
MAX_SKEW_UI = 0.3               # each lobe's skew searched within +-0.3 UI of its offset
SWEEPS = 2                      # coordinate-descent passes over the kept lobes' skews
MIN_LOBE = 0.5                  # a lobe whose pre and post per-unit weights both stay under
                                # this (half a sound tap's) at whole-UI offsets is dropped


@dataclass
class Lobe:
    offset: int                 # UI from main (integer)
    delay_ui: float             # offset + skew, UI
    pre: float                  # pre tap's per-unit weight here, against main's per unit
    post: float                 # post tap's


@dataclass
class LobeFit:
    lobes: list[Lobe]
    resid_pct: list[float] = field(default_factory=list)   # per run


def _finite(name: str, x) -> np.ndarray:
    a = np.asarray(x, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise ValueError(f"{name} must be a 1-D array of at least two values")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return a


def on_grid(t, v, t_from: float, t_to: float, dt: float) -> tuple[np.ndarray, np.ndarray]:
    """v(t) interpolated on [t_from, t_to) at dt. The waveform must cover the span and
    its time must increase."""
    t, v = _finite("time", t), _finite("waveform", v)
    if t.size != v.size:
        raise ValueError(f"time and waveform differ in length ({t.size} and {v.size})")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if not (dt > 0 and t_to > t_from):
        raise ValueError("the grid needs dt > 0 and t_to > t_from")
    if t[0] > t_from + 1e-15 or t[-1] < t_to - dt - 1e-15:
        raise ValueError(f"the waveform covers {t[0]:.4e} to {t[-1]:.4e} s, "
                         f"not {t_from:.4e} to {t_to:.4e} s")
    g = t_from + np.arange(int(round((t_to - t_from) / dt))) * dt
    return g, np.interp(g, t, v)


@dataclass
class Records:
    t_rel: np.ndarray           # time in each record from its anchor (s)
    h: list[np.ndarray]         # (v - v_0) / 2 per record: the response to one +-1 symbol
    ripple: float               # peak-to-peak of the quiet period (V)
    drift: float                # largest difference between two quiet periods in a row (V)


def records(t, v, anchors, before: float, after: float, quiet_end: float,
            period: float, dt: float) -> Records:
    """Records of the isolated symbols of one run.

    v_0, the waveform while every tap sends 0, is the period [quiet_end - period,
    quiet_end) repeated (the clocks' feed-through is periodic); each record spans
    [anchor - before, anchor + after) and is (v - v_0) / 2. The period before that one
    gives the drift figure."""
    anchors = np.atleast_1d(np.asarray(anchors, dtype=float))
    if anchors.size == 0 or not np.all(np.isfinite(anchors)):
        raise ValueError("no anchors, or anchors that are not numbers")
    if np.any(np.diff(anchors) < before + after - 1e-15):
        raise ValueError("records overlap: anchors closer than a record's length")
    if quiet_end > anchors[0] - before + 1e-15:
        raise ValueError("the quiet period must end before the first record starts")
    nper = int(round(period / dt))
    t_from = quiet_end - 2 * period
    g, vg = on_grid(t, v, t_from, anchors[-1] + after, dt)
    base = vg[nper:2 * nper]
    prev = vg[:nper]
    nb, na = int(round(before / dt)), int(round(after / dt))
    t_rel = (np.arange(nb + na) - nb) * dt
    out = []
    for a in anchors:
        i0 = int(round((a - before - t_from) / dt))
        idx = i0 + np.arange(nb + na)
        if idx[-1] >= vg.size:
            raise ValueError(f"the waveform ends before the record at {a:.4e} s")
        out.append((vg[idx] - base[(idx - nper) % nper]) / 2.0)
    return Records(t_rel=t_rel, h=out, ripple=float(np.ptp(base)),
                   drift=float(np.max(np.abs(base - prev))))


def centre(t_rel, h) -> float:
    """Centroid of the main lobe of a codes-0 record: of h where it exceeds half its
    peak, on the side of the peak's sign."""
    t_rel, h = _finite("record time", t_rel), _finite("record", h)
    if t_rel.size != h.size:
        raise ValueError("record time and record differ in length")
    k = int(np.argmax(np.abs(h)))
    pk = h[k]
    if not abs(pk) > 0:
        raise ValueError("the record holds no response")
    w = np.where(h * np.sign(pk) > 0.5 * abs(pk), np.abs(h), 0.0)
    return float(np.sum(w * t_rel) / np.sum(w))


def detrend(t_rel, h, quiet) -> np.ndarray:
    """h less the straight line that fits it where `quiet` (a mask) is true: for a
    codes-0 record, whose only lobe is main's, the quiet level's drift over the record."""
    t_rel, h = _finite("record time", t_rel), _finite("record", h)
    quiet = np.asarray(quiet, dtype=bool)
    if not (t_rel.size == h.size == quiet.size):
        raise ValueError("record time, record and mask differ in length")
    if np.count_nonzero(quiet) < 10 or np.ptp(t_rel[quiet]) <= 0:
        raise ValueError("too few quiet samples to fit the level")
    a = np.polyfit(t_rel[quiet], h[quiet], 1)
    return h - np.polyval(a, t_rel)


def _level_basis(n: int) -> np.ndarray:
    x = np.linspace(-1.0, 1.0, n)
    q, _ = np.linalg.qr(np.stack([np.ones_like(x), x], axis=1))
    return q


def _shift(p: np.ndarray, k: int) -> np.ndarray:
    out = np.zeros_like(p)
    if k >= 0:
        out[k:] = p[:p.size - k]
    else:
        out[:p.size + k] = p[-k:]
    return out


def fit_lobes(records, codes, p, dt: float, ui: float, units: int = 16) -> LobeFit:
    """The lobes of one symbol: records[c] is its record at codes[c] = (pre, post), p
    its per-unit main response (same grid). At least two runs whose codes separate
    the taps (the matrix of (pre, post) rows of full rank)."""
    p = _finite("template", p)
    if len(records) != len(codes) or len(records) < 2:
        raise ValueError("give two or more records, one per code pair")
    hs = [_finite("record", h) for h in records]
    if any(h.size != p.size for h in hs):
        raise ValueError("a record and the template differ in length")
    cm = []
    for pre, post in codes:
        for name, c in (("pre", pre), ("post", post)):
            if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c <= 8:
                raise ValueError(f"the {name} code must be an integer 0..8, not {c!r}")
        if units - pre - post < 1:
            raise ValueError(f"codes {pre} / {post} leave no main unit of {units}")
        cm.append((pre, post))
    cm = np.array(cm, dtype=float)
    if np.linalg.matrix_rank(cm) < 2:
        raise ValueError(f"codes {codes} do not separate the pre and post taps")
    if not (dt > 0 and ui > 0):
        raise ValueError("dt and ui must be positive")
    peak = float(np.max(np.abs(p)))
    if not peak > 0:
        raise ValueError("the template holds no response")
    nui = int(round(ui / dt))
    kskew = int(round(MAX_SKEW_UI * ui / dt))
    if p.size < 2 * (max(OFFSETS) * nui + kskew):
        raise ValueError(f"a record of {p.size} points is too short for lobes {max(OFFSETS)} UI out")
    q = _level_basis(p.size)

    def level(a):
        return a - (a @ q) @ q.T

    mains = [units - pre - post for pre, post in cm.astype(int)]
    rs = [level(h - m * p) for h, m in zip(hs, mains)]
    # every candidate copy: offset j, skew d -> row j_index * (2 kskew + 1) + d + kskew
    skews = np.arange(-kskew, kskew + 1)
    rows = [level(_shift(p, j * nui + d)) for j in OFFSETS for d in skews]
    s = np.array(rows)
    g = s @ s.T
    b = np.array([s @ r for r in rs])                  # runs x candidates
    nsk = skews.size

    def cost(idx):
        if not idx:
            return -0.0, np.zeros((len(b), 0))
        gg = g[np.ix_(idx, idx)]
        ws = np.array([np.linalg.solve(gg, bb[idx]) for bb in b])
        return -float(sum(bb[idx] @ wi for bb, wi in zip(b, ws))), ws

    def refine(active, pick):
        for _ in range(SWEEPS):
            for o in active:
                others = [pick[x] for x in active if x != o]
                trials = [others + [o * nsk + d] for d in range(nsk)]
                pick[o] = trials[int(np.argmin([cost(tr)[0] for tr in trials]))][-1]

    # every lobe at its whole-UI offset first (copies one UI apart hardly overlap); those
    # with a per-unit pre or post weight of at least MIN_LOBE stay, their skews refined
    pick = {o: o * nsk + kskew for o in range(len(OFFSETS))}
    _, w0 = cost([pick[o] for o in range(len(OFFSETS))])
    ab0 = np.linalg.lstsq(cm, w0, rcond=None)[0]                   # per unit, 2 x lobes
    active = [o for o in range(len(OFFSETS)) if np.max(np.abs(ab0[:, o])) >= MIN_LOBE]
    refine(active, pick)
    idx = [pick[o] for o in active]
    _, w = cost(idx)                                               # runs x active lobes
    ab = np.linalg.lstsq(cm, w, rcond=None)[0] if active else np.zeros((2, 0))
    lobes = []
    for o, j in enumerate(OFFSETS):
        if o in active:
            k = active.index(o)
            d = skews[pick[o] - o * nsk]
            lobes.append(Lobe(offset=j, delay_ui=float((j * nui + d) * dt / ui),
                              pre=float(ab[0, k]), post=float(ab[1, k])))
        else:
            lobes.append(Lobe(offset=j, delay_ui=float(j), pre=0.0, post=0.0))
    fit_all = [wi @ s[idx] if active else np.zeros(p.size) for wi in w]
    resid = []
    for r, f, m in zip(rs, fit_all, mains):
        e = r - f
        resid.append(float(100 * np.sqrt(np.mean(e ** 2)) / (m * peak)))
    return LobeFit(lobes=lobes, resid_pct=resid)


@dataclass
class Path:
    delay_ui: float
    weight: float
    stray: float


def tap_paths(fits, windows) -> dict[str, Path]:
    """Each tap path ('pre0'..'pre3', 'post0'..'post3': the tap and the carve window it
    passes) from the lobes of symbols whose main cursors lie in `windows`: the lobe of
    largest weight of that tap among those that pass the window."""
    fits, windows = list(fits), list(windows)
    if len(fits) != len(windows) or not fits:
        raise ValueError("one fit per symbol, and at least one")
    for w in windows:
        if isinstance(w, bool) or not isinstance(w, (int, np.integer)) or not 0 <= w <= 3:
            raise ValueError(f"a carve window is 0..3, not {w!r}")
    out = {}
    for tap in ("pre", "post"):
        for k in range(4):
            cands = [(getattr(l, tap), l.delay_ui) for f, w in zip(fits, windows)
                     for l in f.lobes if (w + l.offset) % 4 == k]
            if not cands:
                raise ValueError(f"no symbol's lobes pass window {k}")
            vals = np.array([c[0] for c in cands])
            i = int(np.argmax(np.abs(vals)))
            rest = np.delete(np.abs(vals), i)
            out[f"{tap}{k}"] = Path(delay_ui=cands[i][1], weight=float(vals[i]),
                                    stray=float(rest.max()) if rest.size else 0.0)
    return out


def worst_delay(values, nominal: float) -> float:
    """The value furthest from nominal (the first of equals)."""
    v = _finite_list("delays", values)
    return float(v[int(np.argmax(np.abs(v - nominal)))])


def worst_ratio(values) -> float:
    """The per-unit weight furthest from 1 by ratio (|log|); weights of either sign
    are compared by magnitude."""
    v = np.abs(_finite_list("weights", values))
    if np.any(v == 0):
        return 0.0
    return float(v[int(np.argmax(np.abs(np.log(v))))])


def worst_sign(values) -> int:
    """+1 if any value is positive (a tap that adds where it must subtract), else -1."""
    v = _finite_list("weights", values)
    return 1 if np.any(v > 0) else -1


def _finite_list(name: str, values) -> np.ndarray:
    v = np.asarray(list(values), dtype=float)
    if v.size == 0:
        raise ValueError(f"no {name} to choose from")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{name} hold NaN or infinite values")
    return v
