"""The FFE codes of the lane: a stated, reproducible rule from the channel's pulse
response.

Rule. Take the far-end differential response of the channel to one 100 ps bit
(channel.build.pulse_response: 50 ohm source and 50 ohm load per side, 180 fF per
side at the far end, FAR_END_C, 25 ps 10-90 % edges). For each sampling phase in the UI (1 ps
steps), read the cursors h[k] = p(t_peak + k UI + phase). The driver sends
main - pre - post with 16 units, main = 16 - pre - post, so the equalised cursors
are

    y[k] = (main h[k] - pre h[k+1] - post h[k-1]) / 16.

The rule picks the codes (pre from 0 to 8, post from 0 to 8) and phase that give
the largest peak-distortion eye, y[0] - sum over k != 0 of |y[k]|, counting the
cursors from -4 to +24 UI; a tie keeps the first found, scanning phase from
-50 ps up, then pre, then post, each from its smallest.
The codes depend on the channel's model alone, so every corner uses the same
ones until the logic's training finds its own (the specification: the lane uses
the codes that the logic found on the model).
"""
from __future__ import annotations

import functools
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

UNITS = 16
FAR_END_C = 180e-15     # F per side: the specification's far-end load beside 50 ohm
MAX_PRE = 8
MAX_POST = 8
UI = 100e-12
DT = 1e-12
PRE_CURSORS = 4
POST_CURSORS = 24


def cursors(t: np.ndarray, p: np.ndarray, ui: float, phase: float) -> tuple[np.ndarray, int]:
    """Samples of pulse response p at t_peak + k ui + phase, k = -PRE..+POST, and
    the index of k = 0."""
    if len(t) != len(p) or len(t) < 2:
        raise ValueError("pulse response: time and value arrays differ or are empty")
    t_peak = t[int(np.argmax(p))]
    k = np.arange(-PRE_CURSORS, POST_CURSORS + 1)
    times = t_peak + k * ui + phase
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError("pulse response too short for the cursors the rule reads")
    return np.interp(times, t, p), PRE_CURSORS


def eye_of(h: np.ndarray, i0: int, pre: int, post: int) -> float:
    """Peak-distortion eye of the equalised cursors (same unit as h)."""
    main = UNITS - pre - post
    hp = np.concatenate([h[1:], [0.0]])      # h[k+1]
    hm = np.concatenate([[0.0], h[:-1]])     # h[k-1]
    y = (main * h - pre * hp - post * hm) / UNITS
    return float(y[i0] - (np.sum(np.abs(y)) - abs(y[i0])))


def choose(t: np.ndarray, p: np.ndarray, ui: float = UI, step: float = DT) -> dict:
    """The rule above on a pulse response (t, p): codes, phase and the eye."""
    best = None
    for phase in np.arange(-ui / 2, ui / 2, step):
        h, i0 = cursors(t, p, ui, phase)
        for pre in range(MAX_PRE + 1):
            for post in range(MAX_POST + 1):
                e = eye_of(h, i0, pre, post)
                if best is None or e > best["eye"] + 1e-12:
                    best = {"pre": pre, "post": post, "phase": float(phase), "eye": e}
    return best


def pulse(channel: str = "ch14", cl: float = FAR_END_C) -> tuple[np.ndarray, np.ndarray]:
    """The rule's pulse response: one 100 ps bit through the named channel, 50 ohm
    source and load per side, `cl` per side at the far end, 25 ps 10-90 % edges."""
    from channel import build
    return build.pulse_response(channel, ui=UI, dt=DT, cl=cl)


def rule(channel: str = "ch14", cl: float = FAR_END_C) -> dict:
    """The rule on the channel's pulse response: choose()'s codes, phase and eye (V),
    with the pulse's peak (V) and the cursors h[-1], h[0], h[1] (V) at that phase."""
    t, p = pulse(channel, cl)
    best = choose(t, p)
    h, i0 = cursors(t, p, UI, best["phase"])
    return {**best, "peak": float(p.max()), "h_pre": float(h[i0 - 1]),
            "h_main": float(h[i0]), "h_post": float(h[i0 + 1])}


@functools.cache
def codes(channel: str = "ch14") -> tuple[int, int]:
    """(ffe_pre, ffe_post) for the named channel by the rule above."""
    best = rule(channel)
    return best["pre"], best["post"]


if __name__ == "__main__":
    b = rule("ch14")
    print(f"ffe_pre = {b['pre']}")
    print(f"ffe_post = {b['post']}")
    print(f"phase_ps = {b['phase'] * 1e12:.0f}")
    print(f"pd_eye_mv = {b['eye'] * 1e3:.2f}")
    print(f"pd_eye_pct_of_pulse = {100 * b['eye'] / b['peak']:.1f}")
