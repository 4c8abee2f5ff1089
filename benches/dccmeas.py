"""Duty and crossing measurements of differential clocks, for the duty-correction benches.

The benches (benches/dcc.py, benches/dcc_lpf_tran.py, benches/strongarm_tran.py) run
ngspice, write waveforms with `wrdata`, and hand them to these functions. A
differential clock is given as its difference v = p - n against time; it is high
while v > 0. Crossings are found by linear interpolation between samples.

Every bad input raises ValueError with the reason: unequal or too short arrays,
times that do not increase, values that are not finite, fewer crossings than a
measurement needs. None of them returns a number for an input it cannot measure.
Units: seconds and volts, duty in percent.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np


def _wave(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise ValueError(f"time and value must be 1-D arrays of equal length "
                         f"(got shapes {t.shape} and {v.shape})")
    if t.size < 3:
        raise ValueError(f"a waveform needs at least 3 samples, not {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the times of the waveform do not strictly increase")
    return t, v


def crossings(t, v) -> tuple[np.ndarray, np.ndarray]:
    """Times where v crosses 0 going up (rising) and going down (falling).

    A sample exactly at 0 counts with the segment that leaves it, so a waveform
    that touches 0 and returns is no crossing.
    """
    t, v = _wave(t, v)
    s = v > 0
    idx = np.nonzero(s[1:] != s[:-1])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    tc = t0 + (t1 - t0) * (0.0 - v0) / (v1 - v0)
    rising = s[idx + 1]
    return tc[rising], tc[~rising]


def duty(t, v, t_from: float | None = None, min_periods: int = 2) -> float:
    """Duty (percent of the period that v > 0), over whole periods.

    The measurement runs from the first rising crossing at or after `t_from` to
    the last rising crossing, and needs at least `min_periods` whole periods.
    """
    rise, fall = crossings(t, v)
    if t_from is not None:
        rise, fall = rise[rise >= t_from], fall[fall >= t_from]
    if rise.size < min_periods + 1:
        raise ValueError(f"duty needs {min_periods + 1} rising crossings, found {rise.size}")
    start, stop = rise[0], rise[-1]
    fall = fall[(fall > start) & (fall < stop)]
    n = rise.size - 1
    if fall.size != n:
        raise ValueError(f"{n} periods hold {fall.size} falling crossings: not a clock")
    high = np.sum(fall - rise[:-1])
    return float(100.0 * high / (stop - start))


def period(t, v, t_from: float | None = None) -> float:
    """Mean period between rising crossings (at least two periods)."""
    rise, _ = crossings(t, v)
    if t_from is not None:
        rise = rise[rise >= t_from]
    if rise.size < 3:
        raise ValueError(f"a period needs 3 rising crossings, found {rise.size}")
    return float((rise[-1] - rise[0]) / (rise.size - 1))


def average(t, v, t_from: float | None = None) -> float:
    """Mean of v over whole periods (first to last rising crossing after t_from),
    by the trapezoid rule: what an ideal low-pass filter of the clock settles to."""
    t, v = _wave(t, v)
    rise, _ = crossings(t, v)
    if t_from is not None:
        rise = rise[rise >= t_from]
    if rise.size < 2:
        raise ValueError(f"an average over whole periods needs 2 rising crossings, found {rise.size}")
    a, b = rise[0], rise[-1]
    grid = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
    vals = np.interp(grid, t, v)
    return float(np.trapezoid(vals, grid) / (b - a))


def skew(t, vi, vq, t_from: float | None = None) -> float:
    """I-to-Q skew: mean time from each rising crossing of I to the next rising
    crossing of Q, minus a quarter of I's period (0 for exact quadrature, positive
    when Q lags by more than 90 degrees)."""
    ri, _ = crossings(t, vi)
    rq, _ = crossings(t, vq)
    if t_from is not None:
        ri, rq = ri[ri >= t_from], rq[rq >= t_from]
    if ri.size < 3 or rq.size < 2:
        raise ValueError(f"skew needs 3 rising crossings of I and 2 of Q, found {ri.size} and {rq.size}")
    per = (ri[-1] - ri[0]) / (ri.size - 1)
    lags = []
    for r in ri:
        later = rq[rq > r]
        if later.size:
            lags.append(later[0] - r)
    if len(lags) < 2:
        raise ValueError("too few Q crossings follow the I crossings")
    return float(np.mean(lags) - per / 4.0)


def read_wrdata(path: Path, columns: int) -> tuple[np.ndarray, list[np.ndarray]]:
    """An ngspice `wrdata` file of `columns` vectors: (time, [vector, ...]).

    wrdata writes a time column before every vector; all must agree. ngspice can
    write one time point twice (at a breakpoint); of such rows the last is kept.
    Times that go back raise.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ValueError(f"{path} is not a wrdata table: {exc}") from exc
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path} has {data.shape[1]} columns, expected {2 * columns}")
    t = data[:, 0]
    for k in range(1, columns):
        if not np.array_equal(data[:, 2 * k], t):
            raise ValueError(f"{path}: the time columns differ")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: the times go back")
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], [data[keep, 2 * k + 1] for k in range(columns)]


def windows(t, vi, vq, t_from: float | None = None, t_to: float | None = None,
            min_cycles: int = 4, ui: float = 100e-12) -> dict:
    """The four carve windows (ps) and the I-to-Q skew (ps) of the clocks vi = cip - cin
    and vq = cqp - cqn, as benches/lane.py defines them (docs/architecture.md):
    w0 = Qb.I from a rising crossing of I to the next rising crossing of Q, w1 = I.Q
    from there to the falling crossing of I, w2 = Q.Ib to the falling crossing of Q,
    w3 = Ib.Qb to the next rising crossing of I; the skew is the mean delay from a
    rising crossing of I to the next one of Q, less one UI. Means over the whole
    cycles within [t_from, t_to] that hold one crossing of each kind; fewer than
    min_cycles such cycles raise."""
    t, vi = _wave(t, vi)
    _, vq = _wave(t, vq)
    ir, if_ = crossings(t, vi)
    qr, qf = crossings(t, vq)
    lo = -np.inf if t_from is None else t_from
    hi = np.inf if t_to is None else t_to
    ir = ir[(ir >= lo) & (ir <= hi)]
    w = [[], [], [], []]
    skew = []
    for a, b in zip(ir[:-1], ir[1:]):
        q_r = qr[(qr > a) & (qr < b)]
        i_f = if_[(if_ > a) & (if_ < b)]
        q_f = qf[(qf > a) & (qf < b)]
        if len(q_r) != 1 or len(i_f) != 1 or len(q_f) != 1:
            continue
        if not q_r[0] < i_f[0] < q_f[0]:
            continue
        w[0].append(q_r[0] - a)
        w[1].append(i_f[0] - q_r[0])
        w[2].append(q_f[0] - i_f[0])
        w[3].append(b - q_f[0])
        skew.append(q_r[0] - a - ui)
    if len(skew) < min_cycles:
        raise ValueError(f"only {len(skew)} whole clock cycles with I and Q crossings in "
                         f"order, {min_cycles} needed")
    out = {f"window{k}_ps": float(np.mean(w[k])) * 1e12 for k in range(4)}
    out["iq_skew_ps"] = float(np.mean(skew)) * 1e12
    out["cycles"] = len(skew)
    return out


def window_duties(windows_ps, period_ps: float = 400.0, tol: float = 0.01) -> dict:
    """I and Q duty (%) implied by the four carve windows w0..w3 (ps, in the order of
    windows()): I is high over w0 + w1 (its rising crossing to its falling one), Q over
    w1 + w2; each over the clock period period_ps (the bench's 400 ps). Returns duty_i,
    duty_q, their errors error_i, error_q (duty - 50, signed) and duty_error (the worse
    of the two, |duty - 50|). Raises unless there are four finite positive windows
    that add up to the period within tol (a relative fraction): a window list that
    does not make one period is not a clock's."""
    try:
        w = [float(x) for x in windows_ps]
    except (TypeError, ValueError) as exc:
        raise ValueError(f"four carve windows in ps are needed, not {windows_ps!r}") from exc
    if len(w) != 4:
        raise ValueError(f"four carve windows are needed (w0..w3), not {len(w)}")
    if not all(np.isfinite(x) and x > 0 for x in w):
        raise ValueError(f"the carve windows must be positive and finite, not {w}")
    if not (np.isfinite(period_ps) and period_ps > 0):
        raise ValueError(f"the period must be a positive number of ps, not {period_ps!r}")
    if abs(sum(w) - period_ps) > tol * period_ps:
        raise ValueError(f"the windows add up to {sum(w):.2f} ps, not the {period_ps:g} ps "
                         "period")
    di = 100.0 * (w[0] + w[1]) / period_ps
    dq = 100.0 * (w[1] + w[2]) / period_ps
    return {"duty_i": di, "duty_q": dq, "error_i": di - 50.0, "error_q": dq - 50.0,
            "duty_error": max(abs(di - 50.0), abs(dq - 50.0))}


def gate_windows(t, w, t_from: float | None = None, t_to: float | None = None,
                 min_cycles: int = 4) -> dict:
    """The four carve windows (ps) at carve_mux4's window nets w = [w0, w1, w2, w3]
    (single-ended voltages of the window followers' outputs, which drive the four
    steering transistors on one tail): window k is open while w_k is the highest of
    the four. The hand-over from window a to window b is where the highest net changes
    from w_a to w_b, at the crossing of w_b and w_a (interpolated linearly between the
    two samples around the change); the nets that are low may cross each other any
    number of times, which changes nothing. Means over the whole cycles (from one
    opening of window 0 to the next) within [t_from, t_to] in which the windows open
    once each, in the order 0, 1, 2, 3; fewer than min_cycles such cycles raise.
    Returns window0_ps .. window3_ps and cycles."""
    if len(w) != 4:
        raise ValueError(f"four window nets are needed (w0..w3), not {len(w)}")
    t, w0 = _wave(t, w[0])
    ws = np.vstack([w0] + [_wave(t, x)[1] for x in w[1:]])
    top = np.argmax(ws, axis=0)
    ch = np.nonzero(top[1:] != top[:-1])[0]
    times, opened = [], []
    for i in ch:
        a, b = top[i], top[i + 1]
        d0 = ws[b, i] - ws[a, i]
        d1 = ws[b, i + 1] - ws[a, i + 1]
        times.append(t[i] + (t[i + 1] - t[i]) * (-d0) / (d1 - d0) if d1 != d0 else t[i + 1])
        opened.append(int(b))
    times = np.asarray(times)
    opened = np.asarray(opened, dtype=int)
    lo = -np.inf if t_from is None else t_from
    hi = np.inf if t_to is None else t_to
    starts = np.nonzero((opened == 0) & (times >= lo) & (times <= hi))[0]
    width: list[list[float]] = [[], [], [], []]
    for s0, s1 in zip(starts[:-1], starts[1:]):
        if s1 - s0 != 4 or list(opened[s0:s1 + 1]) != [0, 1, 2, 3, 0]:
            continue
        edges = times[s0:s1 + 1]
        for k in range(4):
            width[k].append(edges[k + 1] - edges[k])
    n = len(width[0])
    if n < min_cycles:
        raise ValueError(f"only {n} whole cycles with the four windows opening in order, "
                         f"{min_cycles} needed")
    out = {f"window{k}_ps": float(np.mean(width[k])) * 1e12 for k in range(4)}
    out["cycles"] = n
    return out
