"""pulsemeas: high and low times of a clock waveform, and its runts.

A clock's phases are measured between its crossings of one level (vdd / 2 for a CMOS
clock), linearly interpolated between samples: a high phase from a rising crossing to
the next falling one, a low phase from a falling crossing to the next rising one. Only
whole phases count: both crossings inside the window [t0, t1].

A runt is an excursion that leaves one rail band and comes back without reaching the
other: it crosses `lo` upwards and then downwards with no crossing of `hi` between
(a high runt), or `hi` downwards and then upwards with no crossing of `lo` between (a
low runt). A runt that never reaches the middle level is not a phase at all, so the
shortest phase alone would not see it.

Functions: crossings(), phases(), shortest(), longest(), runts(). Bad input (arrays of
different length, too short, not finite, time not increasing, a window outside the
waveform, no whole phase of a kind in the window) raises ValueError.
"""
from __future__ import annotations

import math

import numpy as np


def _waveform(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and voltage must be 1-D arrays of one length, not {t.shape} "
                         f"and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds samples that are not finite")
    if not np.all(np.diff(t) > 0):
        raise ValueError("time must increase from one sample to the next")
    return t, v


def _number(x, what: str) -> float:
    if isinstance(x, bool):
        raise ValueError(f"{what} must be a number, not {x!r}")
    try:
        f = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be a number, not {x!r}") from None
    if not math.isfinite(f):
        raise ValueError(f"{what} must be finite, not {x!r}")
    return f


def _window(t: np.ndarray, t0, t1) -> tuple[float, float]:
    a = float(t[0]) if t0 is None else _number(t0, "t0")
    b = float(t[-1]) if t1 is None else _number(t1, "t1")
    if not a < b:
        raise ValueError(f"the window must have t0 < t1, not {a!r} .. {b!r}")
    if a < t[0] or b > t[-1]:
        raise ValueError(f"the window {a:.4e} .. {b:.4e} s lies outside the waveform "
                         f"{t[0]:.4e} .. {t[-1]:.4e} s")
    return a, b


def crossings(t, v, level) -> tuple[np.ndarray, np.ndarray]:
    """Times where v crosses `level` and their directions (+1 rising, -1 falling), in
    time order. A sample exactly on the level counts once, on the side it leaves to."""
    t, v = _waveform(t, v)
    x = v - _number(level, "level")
    above = x > 0
    k = np.nonzero(above[:-1] != above[1:])[0]
    x0, x1 = x[k], x[k + 1]
    tc = t[k] + (t[k + 1] - t[k]) * (-x0) / (x1 - x0)
    return tc, np.where(above[k + 1], 1, -1)


def phases(t, v, level, t0=None, t1=None) -> dict[str, np.ndarray]:
    """The whole high and low phases inside [t0, t1] (default the whole waveform):
    {'high': widths (s), 'high_start': their rising crossings, 'low': widths,
    'low_start': their falling crossings}."""
    t, v = _waveform(t, v)
    a, b = _window(t, t0, t1)
    tc, d = crossings(t, v, level)
    keep = (tc >= a) & (tc <= b)
    tc, d = tc[keep], d[keep]
    out = {"high": [], "high_start": [], "low": [], "low_start": []}
    for k in range(tc.size - 1):
        if d[k] == d[k + 1]:
            raise ValueError(f"two crossings of one direction at {tc[k]:.4e} and "
                             f"{tc[k + 1]:.4e} s")
        kind = "high" if d[k] > 0 else "low"
        out[kind].append(tc[k + 1] - tc[k])
        out[kind + "_start"].append(tc[k])
    return {k: np.asarray(x, dtype=float) for k, x in out.items()}


def shortest(t, v, level, t0=None, t1=None) -> tuple[float, float]:
    """(shortest high, shortest low) time (s) of the whole phases inside [t0, t1].
    Raises when the window holds no whole high or no whole low phase."""
    p = phases(t, v, level, t0, t1)
    for kind in ("high", "low"):
        if p[kind].size == 0:
            raise ValueError(f"no whole {kind} phase in the window")
    return float(p["high"].min()), float(p["low"].min())


def longest(t, v, level, t0=None, t1=None) -> tuple[float, float]:
    """(longest high, longest low) time (s) of the whole phases inside [t0, t1]."""
    p = phases(t, v, level, t0, t1)
    for kind in ("high", "low"):
        if p[kind].size == 0:
            raise ValueError(f"no whole {kind} phase in the window")
    return float(p["high"].max()), float(p["low"].max())


def runts(t, v, lo, hi, t0=None, t1=None) -> int:
    """The number of runts inside [t0, t1]: excursions across `lo` that come back without
    crossing `hi` (high runts) and across `hi` that come back without crossing `lo`
    (low runts); lo < hi."""
    t, v = _waveform(t, v)
    lo, hi = _number(lo, "lo"), _number(hi, "hi")
    if not lo < hi:
        raise ValueError(f"the runt levels must have lo < hi, not {lo!r}, {hi!r}")
    a, b = _window(t, t0, t1)
    ev = []
    for name, level in (("lo", lo), ("hi", hi)):
        tc, d = crossings(t, v, level)
        ev += [(x, name, int(s)) for x, s in zip(tc, d) if a <= x <= b]
    ev.sort()
    n = 0
    for (x0, l0, d0), (x1, l1, d1) in zip(ev, ev[1:]):
        # a crossing of one level followed by the opposite crossing of the same level
        # with no crossing of the other level between them
        if l0 == l1 and d0 == -d1 and ((l0 == "lo" and d0 > 0) or (l0 == "hi" and d0 < 0)):
            n += 1
    return n
