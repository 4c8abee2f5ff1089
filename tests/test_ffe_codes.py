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


# ---------------------------------------------------------------- on the channel
# The rule on the 14 dB channel's pulse response (channel.build.pulse_response, 50 ohm
# per side, FAR_END_C = 180 fF per side at the far end). Figures from the rule on the
# model of channel/params.py (ch14), by the far-end load per side:
#     load      pre post  phase   peak-distortion eye   pre-cursor h[-1]
#     0 fF       0   5    -5 ps        101.14 mV            11.92 mV
#     180 fF     0   5    -5 ps         99.67 mV            12.98 mV
#     360 fF     0   5    -5 ps         95.66 mV            13.89 mV
# The codes stay 0 / 5, so the load is held by the eye and the pre-cursor: a missing
# 180 fF moves the eye by +1.47 mV, a doubled one by -4.01 mV, each more than the
# 0.3 mV allowed against the typed figure (the phase grid is 1 ps, the eye flat
# within 0.1 mV around its best phase).
EYE_180FF = 99.67e-3
H_PRE_180FF = 12.98e-3
EYE_TOL = 0.3e-3


@pytest.fixture(scope="module")
def by_load():
    return {cl: ffe_codes.rule("ch14", cl=cl) for cl in (0.0, 180e-15, 360e-15)}


def test_rule_on_the_channel_with_its_far_end_load(by_load):
    r = ffe_codes.rule("ch14")                 # the lane's call: the default load
    assert ffe_codes.FAR_END_C == 180e-15
    assert (r["pre"], r["post"]) == (0, 5) == ffe_codes.codes("ch14")
    assert r["eye"] == pytest.approx(EYE_180FF, abs=EYE_TOL)
    assert r["h_pre"] == pytest.approx(H_PRE_180FF, abs=0.3e-3)
    assert r["phase"] == pytest.approx(-5e-12, abs=1.5e-12)
    assert r == by_load[180e-15]


def test_far_end_load_moves_the_rule_by_stated_amounts(by_load):
    eye = {cl: r["eye"] for cl, r in by_load.items()}
    h_pre = {cl: r["h_pre"] for cl, r in by_load.items()}
    assert eye[0.0] - eye[180e-15] == pytest.approx(1.47e-3, abs=0.2e-3)
    assert eye[180e-15] - eye[360e-15] == pytest.approx(4.01e-3, abs=0.2e-3)
    assert h_pre[180e-15] - h_pre[0.0] == pytest.approx(1.06e-3, abs=0.2e-3)
    # either fault lies outside the tolerance of the typed figure
    assert abs(eye[0.0] - EYE_180FF) > EYE_TOL
    assert abs(eye[360e-15] - EYE_180FF) > EYE_TOL
    for r in by_load.values():
        assert (r["pre"], r["post"]) == (0, 5)
