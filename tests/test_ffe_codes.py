"""The FFE code rule (benches/ffe_codes.py) on pulse responses with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ffe_codes  # noqa: E402

UI = 100e-12
DT = 1e-12


def pulse(cursors: dict[int, float]) -> tuple[np.ndarray, np.ndarray]:
    """A piecewise-linear pulse whose samples at k UI (from a peak at 2 ns) are given."""
    t = np.arange(0, 6e-9, DT)
    ks = np.arange(-20, 31)
    tk = 2e-9 + ks * UI
    vk = np.array([cursors.get(int(k), 0.0) for k in ks])
    return t, np.interp(t, tk, vk)


def test_no_isi_needs_no_taps():
    t, p = pulse({0: 1.0})
    best = ffe_codes.choose(t, p)
    assert (best["pre"], best["post"]) == (0, 0)
    assert best["eye"] == pytest.approx(1.0)
    assert best["phase"] == pytest.approx(0.0, abs=DT / 2)


def geometric(side: int, n: int = 4) -> dict[int, float]:
    """Cursors 1, 1/2, 1/4, 1/8 on one side of the main cursor (side +1: post), short
    enough that the rule's window (-4 .. +24 UI) holds the whole equalised tail on
    either side."""
    return {side * k: 0.5 ** k for k in range(n)}


def test_post_tail_takes_post_units():
    # h[k] = 2^-k for k = 0..3. With main = 16 - post the equalised post-cursors
    # are y[k] = 2^-(k-1) (main / 2 - post) / 16 for k = 1..3 and y[4] = -post / 8 / 16.
    # post = 5: 11 - (0.5 + 0.25 + 0.125) - 0.625 = 9.5; post = 4: 12 - 3.5 - 0.5 = 8;
    # post = 6: 10 - 1.75 - 0.75 = 7.5. So post = 5 with an eye of 9.5 / 16.
    t, p = pulse(geometric(+1))
    best = ffe_codes.choose(t, p)
    assert (best["pre"], best["post"]) == (0, 5)
    assert best["eye"] == pytest.approx(9.5 / 16, rel=1e-6)
    assert best["phase"] == pytest.approx(0.0, abs=DT / 2)


def test_pre_tail_takes_pre_units_not_post():
    # The mirror image: a pre-cursor tail is taken by pre, never by post.
    t, p = pulse(geometric(-1))
    best = ffe_codes.choose(t, p)
    assert (best["pre"], best["post"]) == (5, 0)
    assert best["eye"] == pytest.approx(9.5 / 16, rel=1e-6)


def test_unequal_tails_both_orders():
    # A post tail and a smaller pre-cursor, then the other way round: the codes swap.
    cur = geometric(+1)
    cur.update({-1: 0.1})
    t, p = pulse(cur)
    a = ffe_codes.choose(t, p)
    mirrored = {-k: v for k, v in cur.items()}
    t, p = pulse(mirrored)
    b = ffe_codes.choose(t, p)
    assert a["post"] > a["pre"]
    assert (a["pre"], a["post"]) == (b["post"], b["pre"])
    # the phase grid runs from -50 ps to +49 ps, so the mirror is exact to a step only
    assert a["eye"] == pytest.approx(b["eye"], rel=1e-2)


def test_short_or_garbled_pulse_raises():
    t, p = pulse({0: 1.0})
    with pytest.raises(ValueError):
        ffe_codes.choose(t[:100], p[:100])
    with pytest.raises(ValueError):
        ffe_codes.choose(t, p[:-1])
