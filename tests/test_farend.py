"""Tests of benches/farend.py: the channel replayed from the pad voltages."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import farend  # noqa: E402
import lanemeas  # noqa: E402
import spicekit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_deck_carries_every_pad_sample(tmp_path):
    t = np.array([0.0, 1e-12, 2e-12, 3e-12])
    deck = farend.replay_deck(t, [2.0, 2.1, 2.2, 2.3], [2.3, 2.2, 2.1, 2.0], 2.5, 5e-12,
                              CASES / "farend_divider.spice", "chdiv", tmp_path / "x.txt")
    assert "2.000000000e-12 2.2000000" in deck      # txp's third point
    assert "2.000000000e-12 2.1000000" in deck      # txn's third point
    assert "xch txp txn farp farn chdiv" in deck
    assert "rtp farp vterm 50" in deck and "cfn farn 0 180f" in deck


@pytest.mark.parametrize("bad", [
    dict(t=[0.0, 2e-12, 1e-12], vp=[1, 1, 1], vn=[1, 1, 1]),        # time goes back
    dict(t=[0.0, 1e-12, 2e-12], vp=[1, np.nan, 1], vn=[1, 1, 1]),   # not finite
    dict(t=[0.0, 1e-12, 2e-12], vp=[1, 1], vn=[1, 1, 1]),           # unequal lengths
    dict(t=[0.0, 1e-12], vp=[1, 1], vn=[1, 1]),                     # too short
])
def test_garbled_pads_raise(bad, tmp_path):
    with pytest.raises(ValueError):
        farend.replay_deck(bad["t"], bad["vp"], bad["vn"], 2.5, 5e-12,
                           CASES / "farend_divider.spice", "chdiv", tmp_path / "x.txt")


def test_end_before_the_last_sample_raises(tmp_path):
    with pytest.raises(ValueError):
        farend.replay_deck([0, 1e-12, 2e-12], [1, 1, 1], [1, 1, 1], 2.5, 1e-12,
                           CASES / "farend_divider.spice", "chdiv", tmp_path / "x.txt")


def test_replay_through_a_known_divider(tmp_path):
    """A 'channel' of 50 ohm per line into the far end's 50 ohm to vterm: the far end
    is the mean of the pad and vterm (the 180 fF cost 4.5 ps of time constant, so a
    ramp of 1 ns is followed within 1 mV); p and n keep their own sides."""
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    t = np.linspace(0, 2e-9, 201)
    vp = 2.5 - 0.4 * np.clip(t / 1e-9, 0, 1)          # falls to 2.1 V
    vn = 2.5 - 0.1 * np.clip(t / 1e-9, 0, 1)          # falls to 2.4 V
    out = tmp_path / "far.txt"
    deck = farend.replay_deck(t, vp, vn, 2.5, 2.2e-9, CASES / "farend_divider.spice",
                              "chdiv", out)
    spicekit.run(deck, tmp_path, name="farend")
    t_far, vdiff = farend.read_far(out)
    assert np.all(np.diff(t_far) > 0)
    # farp 2.3 V, farn 2.45 V: the difference -0.15 V (not +0.15: the sides kept)
    assert np.interp(1.5e-9, t_far, vdiff) == pytest.approx(-0.15, abs=1e-3)


def test_compare_known_difference_and_span():
    t = np.linspace(0, 1e-9, 1001)
    a = np.sin(2 * np.pi * 5e9 * t)
    b = a + 2e-3                                        # 2 mV apart everywhere
    r = farend.compare(t, a, t, b, 0.1e-9, 0.9e-9)
    assert r["replay_rms_mv"] == pytest.approx(2.0, rel=1e-6)
    assert r["replay_max_mv"] == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError):
        farend.compare(t, a, t[:500], b[:500], 0.1e-9, 0.9e-9)   # not covered
    with pytest.raises(ValueError):
        farend.compare(t, a, t, b, 0.9e-9, 0.1e-9)               # empty span


def test_read_far_keeps_the_last_of_a_repeated_time_and_refuses_garbage(tmp_path):
    p = tmp_path / "f.txt"
    p.write_text("0 2.0 0 2.1\n1e-12 2.0 1e-12 2.1\n1e-12 2.2 1e-12 2.1\n2e-12 2.3 2e-12 2.0\n")
    t, v = farend.read_far(p)
    assert list(t) == [0, 1e-12, 2e-12]
    assert v[1] == pytest.approx(0.1)
    p.write_text("0 2.0 0 2.1\n2e-12 2.0 2e-12 2.1\n1e-12 2.2 1e-12 2.1\n")
    with pytest.raises(ValueError):
        farend.read_far(p)
    p.write_text("0 2.0 0\n")
    with pytest.raises(ValueError):
        farend.read_far(p)
    with pytest.raises(ValueError):
        farend.read_far(tmp_path / "missing.txt")
