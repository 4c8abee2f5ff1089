"""Deterministic jitter of the carve windows, as the dual-Dirac DJ of the eye.

carve_mux4 sends the symbol of input k while window k is open; window k opens where
window k - 1 closes, so the transitions of the output come at the window openings
b_0 = 0, b_k = w_0 + ... + w_(k-1) (k = 1, 2, 3), then again one clock period
(w_0 + ... + w_3) later. The far end's clock runs at the mean rate, one UI =
(w_0 + ... + w_3) / 4, at the best phase, so transition k is off its place by

    e_k = b_k - k UI - (e_0 + ... + e_3) / 4     (the mean taken out: the best phase),

a deterministic time error that repeats every four symbols. The eye takes it as
dual-Dirac DJ: the transitions put at -DJ/2 or +DJ/2 with 1/2 each,

    DJ = max_k e_k - min_k e_k,

the peak-to-peak of the four errors (equal windows give 0). Each transition is
thereby moved to one of the two extremes, never between them: for four errors that
are not two pairs at the extremes this is more than the windows do, an estimate on
the safe side. The width of a window also changes its symbol's own pulse (a
narrower window, a shorter symbol); that is left out.

Example: w = 104, 96, 104, 96 ps gives b = 0, 104, 200, 304, e = -2, +2, -2, +2 ps
and DJ = 4 ps.
"""
from __future__ import annotations

import math

import numpy as np

PERIOD_TOL = 0.01      # the windows must add up to four UI within 1 %


def window_dj(windows, ui: float) -> dict:
    """{"dj": DJ (s), "errors": e_0..e_3 (s), "ui_mean": (w_0 + .. + w_3) / 4 (s)} from
    the four carve windows w_0..w_3 (s, in the order of window 0 to 3: w0 = Qb.I from
    a rising crossing of I, then I.Q, Q.Ib, Ib.Qb; the module's docstring).

    Raises unless there are four finite positive windows that add up to 4 ui within
    PERIOD_TOL."""
    if not (isinstance(ui, (int, float)) and math.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be a positive number of seconds, not {ui!r}")
    try:
        w = np.array([float(x) for x in windows])
    except (TypeError, ValueError) as exc:
        raise ValueError(f"four carve windows in seconds are needed, not {windows!r}") from exc
    if w.shape != (4,):
        raise ValueError(f"four carve windows are needed (w0..w3), not {w.size}")
    if not np.all(np.isfinite(w)) or not np.all(w > 0):
        raise ValueError(f"the carve windows must be positive and finite, not {w.tolist()}")
    period = float(w.sum())
    if abs(period - 4 * ui) > PERIOD_TOL * 4 * ui:
        raise ValueError(f"the carve windows add up to {period * 1e12:.2f} ps, not four UI "
                         f"({4 * ui * 1e12:g} ps): not one clock period")
    ui_mean = period / 4
    b = np.concatenate([[0.0], np.cumsum(w[:3])])
    e = b - np.arange(4) * ui_mean
    e = e - e.mean()
    return {"dj": float(e.max() - e.min()), "errors": e, "ui_mean": ui_mean}
