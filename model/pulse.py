"""The model's input: per-tap, per-unit far-end pulse responses, and their checks.

A tap's response g_T(t) is the far-end differential voltage per driver unit for a
+-1 symbol that the tap's carve_mux4 sends in output slot 0 (t = 0 is the opening of
that slot's window at the clock sources), so that the symbols a_n = +-1 of a bit
stream give

    v(t) = sum_n a_n h(t - n UI),
    h(t) = main g_main(t) + pre g_pre(t + s UI) + post g_post(t - s UI)

with main = 16 - pre - post units, because the pre tap sends bit n + 1 and the post
tap bit n - 1 in slot n (s = 1, the taps' spacing; the model also takes other s).
The driver subtracts the pre and post taps (their pairs' collectors are crossed), so
g_pre and g_post are negative pulses and g_main a positive one: a response whose
largest excursion has the other sign is refused (a swapped pin or polarity).
"""
from __future__ import annotations

from dataclasses import dataclass
from numbers import Integral

import numpy as np

TAPS = ("pre", "main", "post")
UNITS = 16
MAX_CODE = 8


def tap_units(pre, post) -> dict[str, int]:
    """Units per tap for the codes: pre and post units, main = 16 - pre - post.

    The codes are integers 0..8 with pre + post <= 8 (the FFE's range)."""
    for name, c in (("pre", pre), ("post", post)):
        if isinstance(c, bool) or not isinstance(c, Integral):
            raise ValueError(f"the {name} code must be an integer, not {c!r}")
        if not 0 <= c <= MAX_CODE:
            raise ValueError(f"the {name} code must be 0..{MAX_CODE}, not {c}")
    if pre + post > MAX_CODE:
        raise ValueError(f"pre + post must be at most {MAX_CODE}, not {pre} + {post}")
    return {"pre": int(pre), "main": UNITS - int(pre) - int(post), "post": int(post)}


@dataclass(frozen=True)
class TapResponses:
    """Per-unit far-end responses g[tap] (V) of the three taps on the time grid t (s).

    t: uniform, strictly increasing, from before the response starts to the end of
    its tail; g: a dict with exactly the keys pre, main, post, each an array like t.
    `ui` is the unit interval (s); the grid step must divide it.
    """
    t: np.ndarray
    g: dict
    ui: float = 100e-12

    def __post_init__(self):
        t = np.asarray(self.t, dtype=float)
        if t.ndim != 1 or t.size < 16:
            raise ValueError(f"t must be a 1-D grid of at least 16 times, not shape {t.shape}")
        if not np.all(np.isfinite(t)):
            raise ValueError("t holds NaN or infinite values")
        dt = np.diff(t)
        if not np.all(dt > 0):
            raise ValueError("t is not strictly increasing")
        step = float(t[1] - t[0])
        if np.max(np.abs(dt - step)) > 1e-6 * step:
            raise ValueError("t is not a uniform grid")
        if not (isinstance(self.ui, (int, float)) and np.isfinite(self.ui) and self.ui > 0):
            raise ValueError(f"ui must be a positive number, not {self.ui!r}")
        per_ui = self.ui / step
        if abs(per_ui - round(per_ui)) > 1e-6 or round(per_ui) < 4:
            raise ValueError(f"the grid step {step!r} s must divide the UI {self.ui!r} s "
                             f"into at least 4 steps")
        if not isinstance(self.g, dict):
            raise ValueError("g must be a dict of the taps' responses")
        missing = [k for k in TAPS if k not in self.g]
        extra = [k for k in self.g if k not in TAPS]
        if missing or extra:
            raise ValueError(f"g must hold the taps {', '.join(TAPS)}; missing "
                             f"{missing or 'none'}, unknown {extra or 'none'}")
        g = {}
        for k in TAPS:
            a = np.asarray(self.g[k], dtype=float)
            if a.shape != t.shape:
                raise ValueError(f"the {k} response has shape {a.shape}, t has {t.shape}")
            if not np.all(np.isfinite(a)):
                raise ValueError(f"the {k} response holds NaN or infinite values")
            peak = a[int(np.argmax(np.abs(a)))]
            if peak == 0:
                raise ValueError(f"the {k} response is zero")
            want = 1.0 if k == "main" else -1.0
            if np.sign(peak) != want:
                raise ValueError(
                    f"the {k} response's largest excursion is {peak * 1e3:+.3g} mV: the "
                    f"{'main tap adds' if k == 'main' else k + ' tap subtracts'}, so it must be "
                    f"{'positive' if want > 0 else 'negative'} (a swapped pin or sign)")
            g[k] = a
        object.__setattr__(self, "t", t)
        object.__setattr__(self, "g", g)

    @property
    def dt(self) -> float:
        return float(self.t[1] - self.t[0])

    @property
    def per_ui(self) -> int:
        return int(round(self.ui / self.dt))
