"""Measurements of the transmitter at its pads: edges, common mode, crossing jitter.

The near-end figures a host interface is held to, read from the pad voltages of a
transistor run (ngspice wrdata columns, SI units). Each function reads like its
definition and raises ValueError, with the reason, on an input it cannot measure;
none returns a number for a waveform that has nothing to measure.

  transition_times   20-80 % time of every edge of the differential voltage,
                     between the levels of the bit before and the bit after it
  ac_common_mode_rms rms of (v(txp) + v(txn)) / 2 about its mean, time-weighted
  crossing_jitter    the zero crossings of the differential voltage against an
                     ideal clock of one UI fitted to them: peak to peak and rms

The waveform checks and the window mean are lanemeas's, the zero crossings
dccmeas's, so every measurement refuses the same bad inputs the lane's do.
"""
from __future__ import annotations

import numpy as np

import dccmeas
from lanemeas import _bits, _number, _waveform, _window_mean

# Levels closer than this (volts, differential) leave no edge to time: a stopped
# driver, or two equal bits read as an edge.
MIN_STEP_V = 0.010


def _crossing(t: np.ndarray, v: np.ndarray, level: float, t_from: float, t_to: float,
              rising: bool) -> float:
    """The first time in [t_from, t_to] at which v passes `level` in the given
    direction, linearly interpolated between samples; ValueError if it never does."""
    i0 = int(np.searchsorted(t, t_from, side="left"))
    i1 = int(np.searchsorted(t, t_to, side="right"))
    tt = np.concatenate(([t_from], t[i0:i1], [t_to]))
    vv = np.concatenate(([np.interp(t_from, t, v)], v[i0:i1], [np.interp(t_to, t, v)]))
    a, b = vv[:-1] - level, vv[1:] - level
    hit = (a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0)
    k = np.flatnonzero(hit)
    if k.size == 0:
        raise ValueError(f"v does not pass {level:.4g} V "
                         f"{'rising' if rising else 'falling'} between "
                         f"{t_from:.4e} and {t_to:.4e} s")
    j = int(k[0])
    return float(tt[j] + (level - vv[j]) * (tt[j + 1] - tt[j]) / (vv[j + 1] - vv[j]))


def transition_times(t, vd, bits, t_first, ui, lo=0.2, hi=0.8) -> np.ndarray:
    """The lo-hi (20-80 %) time of every edge of vd, in seconds, one per edge.

    Bit n of `bits` occupies [t_first + n ui, t_first + (n + 1) ui) at the pads.
    For an edge between bits n - 1 and n (they differ), the levels are vd at the
    centres of those two bits; the edge's time is from where vd passes
    from + lo (to - from) to where it passes from + hi (to - from), both searched
    between the two centres. With de-emphasis, the levels are those of the
    bits the edge joins, so an edge into a de-emphasised bit is timed to its
    own, smaller, level.
    """
    t, vd = _waveform(t, vd, "vd")
    b = _bits(bits, "bits")
    t_first = _number(t_first, "t_first")
    ui = _number(ui, "ui", positive=True)
    lo = _number(lo, "lo")
    hi = _number(hi, "hi")
    if not 0 < lo < hi < 1:
        raise ValueError(f"need 0 < lo < hi < 1, not lo {lo}, hi {hi}")
    if b.size < 2:
        raise ValueError("need at least 2 bits to hold an edge")
    if t_first + 0.5 * ui < t[0] or t_first + (b.size - 0.5) * ui > t[-1]:
        raise ValueError(f"the bits' centres from {t_first + 0.5 * ui:.4e} to "
                         f"{t_first + (b.size - 0.5) * ui:.4e} s lie outside the "
                         f"waveform ({t[0]:.4e} to {t[-1]:.4e} s)")
    out = []
    for n in range(1, b.size):
        if b[n] == b[n - 1]:
            continue
        c0 = t_first + (n - 0.5) * ui
        c1 = t_first + (n + 0.5) * ui
        v0, v1 = float(np.interp(c0, t, vd)), float(np.interp(c1, t, vd))
        rising = bool(b[n])
        if (v1 - v0 if rising else v0 - v1) < MIN_STEP_V:
            raise ValueError(f"edge into bit {n}: vd goes from {v0:.4g} to {v1:.4g} V, "
                             f"not {'up' if rising else 'down'} by {MIN_STEP_V} V "
                             "(a stopped driver, the wrong bits or the wrong t_first)")
        t_lo = _crossing(t, vd, v0 + lo * (v1 - v0), c0, c1, rising)
        t_hi = _crossing(t, vd, v0 + hi * (v1 - v0), t_lo, c1, rising)
        out.append(t_hi - t_lo)
    if not out:
        raise ValueError("the bits hold no edge")
    return np.asarray(out)


def ac_common_mode_rms(t, vp, vn, t_start, t_stop) -> float:
    """rms of vcm = (vp + vn) / 2 about its own mean over [t_start, t_stop], in
    volts: the time mean (lanemeas._window_mean) and the time mean of the square of
    the linearly interpolated deviation, on the simulator's own time points with the
    window's ends interpolated."""
    t, vp = _waveform(t, vp, "vp")
    _, vn = _waveform(t, vn, "vn")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"the window {t_start:.4e} to {t_stop:.4e} s must lie inside "
                         f"the waveform ({t[0]:.4e} to {t[-1]:.4e} s) and be increasing")
    vcm = (vp + vn) / 2
    inside = (t > t_start) & (t < t_stop)
    if not np.any(inside):
        raise ValueError("the window holds no time point of the waveform")
    mean = _window_mean(t, vcm, t_start, t_stop)
    # the square of the piecewise-linear deviation, integrated exactly over each step
    # (a trapezoid of the squares reads about 1 % high at the simulator's 5 ps steps)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    d = np.concatenate(([np.interp(t_start, t, vcm)], vcm[inside],
                        [np.interp(t_stop, t, vcm)])) - mean
    msq = float(np.sum((d[:-1] ** 2 + d[:-1] * d[1:] + d[1:] ** 2) / 3 * np.diff(tw)))
    return float(np.sqrt(max(msq, 0.0) / (t_stop - t_start)))


def crossing_jitter(t, vd, t_start, t_stop, ui, min_crossings=16) -> dict[str, float]:
    """Zero crossings of vd in [t_start, t_stop] against an ideal clock of period ui.

    Each crossing's time error is its time less the nearest edge of a clock of
    period ui whose phase is fitted to the crossings (the circular mean of their
    phases); pp is the largest less the smallest error, rms their standard
    deviation about their mean. Returns pp_s, rms_s and the number of crossings.
    """
    t, vd = _waveform(t, vd, "vd")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    ui = _number(ui, "ui", positive=True)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"the window {t_start:.4e} to {t_stop:.4e} s must lie inside "
                         f"the waveform ({t[0]:.4e} to {t[-1]:.4e} s) and be increasing")
    sel = (t >= t_start) & (t <= t_stop)
    tx = np.sort(np.concatenate(dccmeas.crossings(t[sel], vd[sel])))
    if tx.size < min_crossings:
        raise ValueError(f"{tx.size} zero crossings in the window, fewer than "
                         f"{min_crossings}")
    phase = np.angle(np.mean(np.exp(2j * np.pi * tx / ui))) * ui / (2 * np.pi)
    err = tx - phase - np.round((tx - phase) / ui) * ui
    return {"pp_s": float(err.max() - err.min()), "rms_s": float(np.std(err)),
            "crossings": float(tx.size)}
