"""The FFE codes chosen on the model.

Criterion: the largest statistical eye height at BER 1e-12 (model.eye.statistical_eye
with its noise and jitter, by default 2 mV rms, 1 ps rms and no dual-Dirac DJ), over every candidate
pre 0..8, post 0..8 with pre + post <= 8 (the FFE's range, 45 candidates), with the
taps `spacing_ui` apart. The search runs on a coarser grid than the reported eye
(phases 2 ps apart within 10 ps of the equalised pulse's peak, 0.5 mV voltage
steps); a candidate
wins only by more than 1 uV, so that a tie keeps the first in the order pre
ascending, then post ascending.
"""
from __future__ import annotations

from .eye import statistical_eye, effective_pulse, SIGMA_V, SIGMA_T, BER
from .pulse import TapResponses, MAX_CODE

SEARCH = {"dphase": 2e-12, "dv": 0.5e-3, "half_span_ui": 0.1}
TIE_V = 1e-6


def candidates() -> list[tuple[int, int]]:
    """(pre, post) with pre, post in 0..8 and pre + post <= 8, pre ascending, then post."""
    return [(pre, post) for pre in range(MAX_CODE + 1) for post in range(MAX_CODE + 1)
            if pre + post <= MAX_CODE]


def choose_codes(resp: TapResponses, spacing_ui: float = 1.0, sigma_v: float = SIGMA_V,
                 sigma_t: float = SIGMA_T, ber: float = BER, cands=None,
                 dj: float = 0.0) -> dict:
    """The candidate with the largest eye height at `ber`: {"pre", "post", "height"
    (V, on the search grid), "table": {(pre, post): height}}."""
    if not isinstance(resp, TapResponses):
        raise ValueError("resp must be a TapResponses")
    cands = candidates() if cands is None else list(cands)
    if not cands:
        raise ValueError("no candidate codes")
    table = {}
    best = None
    for pre, post in cands:
        h = effective_pulse(resp, pre, post, spacing_ui)
        if not h.max() > 0 or -h.min() >= h.max():
            # the taps cancel the main one: no eye at all
            table[(pre, post)] = float("-inf")
            continue
        e = statistical_eye(resp.t, h, resp.ui, sigma_v, sigma_t, ber, dj=dj, **SEARCH)
        table[(pre, post)] = e.height
        if best is None or e.height > best[2] + TIE_V:
            best = (pre, post, e.height)
    if best is None:
        raise ValueError("no candidate gives a pulse response with a positive peak")
    return {"pre": best[0], "post": best[1], "height": best[2], "table": table}
