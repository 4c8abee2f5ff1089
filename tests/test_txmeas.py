"""Tests of the transmitter's pad measurements (benches/txmeas.py).

Every signal is synthetic, with its answer known from its construction: NRZ
waveforms built of linear edges of a chosen 0-100 % time (so their 20-80 % time
is 0.6 of it), common-mode tones of a chosen amplitude (rms amplitude / sqrt 2),
crossings displaced by chosen amounts. No simulator runs.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import txmeas as tx  # noqa: E402

UI = 100e-12
T0 = 200e-12          # the first bit starts here
DT = 0.1e-12          # the synthetic waveforms' time step


def nrz(bits, rise, fall, amp=0.4, shifts=None, levels=None):
    """A differential NRZ waveform: bit n from T0 + n UI, each edge a linear ramp
    of `rise` (0 to 100 %, rising) or `fall` (falling) centred on its bit boundary
    (plus shifts[n]); bit n's level is levels[n] if given, else +-amp / 2."""
    bits = list(bits)
    lv = [(amp / 2 if b else -amp / 2) for b in bits] if levels is None else list(levels)
    t = np.arange(0.0, T0 + (len(bits) + 1) * UI, DT)
    v = np.full_like(t, lv[0])
    for n in range(1, len(bits)):
        if lv[n] == lv[n - 1]:
            continue
        tb = T0 + n * UI + (shifts[n] if shifts is not None else 0.0)
        w = rise if lv[n] > lv[n - 1] else fall
        ramp = np.clip((t - (tb - w / 2)) / w, 0.0, 1.0)
        v = np.where(t >= tb - w / 2, lv[n - 1] + (lv[n] - lv[n - 1]) * ramp, v)
    return t, v


BITS = [0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1, 0]


# ------------------------------------------------------------ transition times

def test_transition_time_of_linear_edges():
    # 40 ps 0-100 % ramps: 20-80 % is 0.6 x 40 = 24 ps on every edge
    t, v = nrz(BITS, 40e-12, 40e-12)
    tr = tx.transition_times(t, v, BITS, T0, UI)
    edges = sum(BITS[n] != BITS[n - 1] for n in range(1, len(BITS)))
    assert tr.size == edges
    assert np.allclose(tr, 24e-12, atol=0.05e-12)


def test_transition_time_keeps_rising_and_falling_apart():
    # rising 30 ps, falling 60 ps (0-100 %): 18 and 36 ps; the slowest is the fall,
    # whichever the ramps are called, and swapping them swaps the answer
    t, v = nrz(BITS, 30e-12, 60e-12)
    tr = tx.transition_times(t, v, BITS, T0, UI)
    rising = [BITS[n] for n in range(1, len(BITS)) if BITS[n] != BITS[n - 1]]
    assert np.allclose(tr[np.array(rising) == 1], 18e-12, atol=0.05e-12)
    assert np.allclose(tr[np.array(rising) == 0], 36e-12, atol=0.05e-12)
    t2, v2 = nrz(BITS, 60e-12, 30e-12)
    tr2 = tx.transition_times(t2, v2, BITS, T0, UI)
    assert np.allclose(tr2[np.array(rising) == 1], 36e-12, atol=0.05e-12)
    assert tr.max() == pytest.approx(tr2.max(), abs=0.05e-12)


def test_transition_time_between_the_bits_own_levels():
    # de-emphasis: the edge from a run level (+-0.3) into a transition bit's level
    # (+-0.5) and back: each edge is timed between its own two levels, so with
    # equal ramps every edge is 0.6 x 40 ps
    bits = [1, 1, 1, 0, 0, 0, 1, 0, 1, 1]
    lv = [0.3, 0.3, 0.3, -0.5, -0.3, -0.3, 0.5, -0.5, 0.5, 0.3]
    t, v = nrz(bits, 40e-12, 40e-12, levels=lv)
    tr = tx.transition_times(t, v, bits, T0, UI)
    assert tr.size == 4
    assert np.allclose(tr, 24e-12, atol=0.05e-12)


def test_transition_time_refuses_wrong_or_missing_input():
    t, v = nrz(BITS, 40e-12, 40e-12)
    with pytest.raises(ValueError, match="not up|not down"):
        # inverted bits: every edge goes the wrong way
        tx.transition_times(t, v, [1 - b for b in BITS], T0, UI)
    with pytest.raises(ValueError, match="outside"):
        tx.transition_times(t, v, BITS * 4, T0, UI)
    with pytest.raises(ValueError, match="no edge"):
        tx.transition_times(t, np.full_like(t, 0.2), [1] * len(BITS), T0, UI)
    with pytest.raises(ValueError):
        tx.transition_times(t[:0], v[:0], BITS, T0, UI)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        tx.transition_times(t, bad, BITS, T0, UI)
    with pytest.raises(ValueError, match="lo"):
        tx.transition_times(t, v, BITS, T0, UI, lo=0.8, hi=0.2)


# ------------------------------------------------------------ AC common mode

def test_ac_common_mode_of_a_tone():
    # vcm = 1.9 V + 10 mV sin(2 pi 10 GHz t): 10 / sqrt 2 = 7.07 mV rms; the
    # differential part (vp - vn) does not enter
    t = np.arange(0.0, 12.8e-9, 0.25e-12)
    cm = 1.9 + 0.010 * np.sin(2 * np.pi * 10e9 * t)
    dm = 0.4 * np.sign(np.sin(2 * np.pi * 1.3e9 * t))
    rms = tx.ac_common_mode_rms(t, cm + dm / 2, cm - dm / 2, 0.0, 12.7e-9)
    assert rms == pytest.approx(0.010 / np.sqrt(2), rel=1e-3)
    # the DC level and the sides' order do not enter
    rms2 = tx.ac_common_mode_rms(t, cm - dm / 2 + 0.3, cm + dm / 2 + 0.3, 0.0, 12.7e-9)
    assert rms2 == pytest.approx(rms, rel=1e-9)


def test_ac_common_mode_weights_time_not_points():
    # a 2-level square common mode (+-5 mV, equal times) sampled densely in one
    # half and sparsely in the other is still 5 mV rms
    t1 = np.linspace(0.0, 1e-9, 2001)
    t2 = np.linspace(1e-9 + 1e-13, 2e-9, 11)
    t = np.concatenate((t1, t2))
    cm = np.where(t <= 1e-9, 1.905, 1.895)
    rms = tx.ac_common_mode_rms(t, cm, cm, 0.0, 2e-9)
    assert rms == pytest.approx(0.005, rel=2e-3)


def test_ac_common_mode_refuses_bad_windows():
    t = np.linspace(0.0, 1e-9, 101)
    v = np.full_like(t, 1.9)
    with pytest.raises(ValueError, match="inside"):
        tx.ac_common_mode_rms(t, v, v, 0.5e-9, 2e-9)
    with pytest.raises(ValueError, match="inside"):
        tx.ac_common_mode_rms(t, v, v, 0.6e-9, 0.5e-9)
    with pytest.raises(ValueError, match="shape"):
        tx.ac_common_mode_rms(t, v, v[:-1], 0.0, 1e-9)


# ------------------------------------------------------------ crossing jitter

def test_crossing_jitter_of_displaced_crossings():
    # crossings displaced alternately by +2 and -2 ps: 4 ps peak to peak, 2 ps rms
    bits = [int(b) for b in np.random.default_rng(7).integers(0, 2, 200)]
    # the shifts alternate from one edge to the next
    edge_ns = [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    shifts = [0.0] * len(bits)
    for i, n in enumerate(edge_ns):
        shifts[n] = 2e-12 if i % 2 else -2e-12
    t, v = nrz(bits, 30e-12, 30e-12, shifts=shifts)
    j = tx.crossing_jitter(t, v, T0, T0 + len(bits) * UI, UI)
    assert j["crossings"] == len(edge_ns)
    assert j["pp_s"] == pytest.approx(4e-12, abs=0.02e-12)
    assert j["rms_s"] == pytest.approx(2e-12, abs=0.05e-12)


def test_crossing_jitter_of_a_clean_waveform_is_zero_and_phase_free():
    bits = [int(b) for b in np.random.default_rng(3).integers(0, 2, 100)]
    t, v = nrz(bits, 30e-12, 30e-12)
    for offset in (0.0, 37e-12):
        j = tx.crossing_jitter(t + offset, v, T0 + offset, T0 + offset + 90 * UI, UI)
        assert j["pp_s"] < 0.01e-12


def test_crossing_jitter_refuses_too_few_crossings():
    t, v = nrz([0, 1, 1, 1], 30e-12, 30e-12)
    with pytest.raises(ValueError, match="fewer than"):
        tx.crossing_jitter(t, v, 0.0, t[-1], UI)
