"""Tests of benches/pulsemeas.py (high and low times of a clock, runts) on synthetic
square waves with known answers; no simulator."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pulsemeas as pm  # noqa: E402

VDD = 1.2
EDGE = 40e-12                  # 0 to 100 % ramps


def square(edges, t_end, v0=0.0, top=VDD, dt=1e-12):
    """A clock from 0 V (or v0) toggling between 0 and `top` at the given edge times
    (the middle of each EDGE ramp), sampled every dt."""
    t = np.arange(0.0, t_end, dt)
    v = np.full(t.shape, v0)
    level = v0
    for k, te in enumerate(edges):
        nxt = top if level < top / 2 else 0.0
        ramp = np.clip((t - (te - EDGE / 2)) / EDGE, 0.0, 1.0)
        v = np.where(t >= te - EDGE / 2, level + (nxt - level) * ramp, v)
        level = nxt
    return t, v


def clock(t_end, half=400e-12, start=200e-12):
    return list(np.arange(start, t_end - half, half))


def test_a_regular_clock_has_its_half_period_both_ways():
    t, v = square(clock(5e-9), 5e-9)
    hi, lo = pm.shortest(t, v, VDD / 2)
    assert hi == pytest.approx(400e-12, abs=0.5e-12)
    assert lo == pytest.approx(400e-12, abs=0.5e-12)
    assert pm.runts(t, v, 0.2 * VDD, 0.8 * VDD) == 0


def test_one_short_high_pulse_is_found_and_not_taken_for_a_low():
    # a 150 ps high pulse in the middle of a long low phase
    e = [200e-12, 600e-12, 1000e-12, 1400e-12, 2000e-12, 2150e-12, 2600e-12, 3000e-12]
    t, v = square(e, 3.5e-9)
    hi, lo = pm.shortest(t, v, VDD / 2)
    assert hi == pytest.approx(150e-12, abs=0.5e-12)
    assert lo == pytest.approx(400e-12, abs=0.5e-12)
    lh, ll = pm.longest(t, v, VDD / 2)
    assert ll == pytest.approx(600e-12, abs=0.5e-12)     # 1400 -> 2000 ps
    assert lh == pytest.approx(400e-12, abs=0.5e-12)


def test_one_short_low_pulse_is_found_and_not_taken_for_a_high():
    e = [200e-12, 1000e-12, 1120e-12, 1600e-12, 2000e-12, 2400e-12]
    t, v = square(e, 3.0e-9)
    hi, lo = pm.shortest(t, v, VDD / 2)
    assert lo == pytest.approx(120e-12, abs=0.5e-12)
    assert hi == pytest.approx(400e-12, abs=0.5e-12)


@pytest.mark.parametrize("order", [(150e-12, 250e-12), (250e-12, 150e-12)])
def test_the_shortest_of_two_short_pulses_wins_in_either_order(order):
    a, b = order
    e = [200e-12, 200e-12 + a, 1000e-12, 1000e-12 + b, 1800e-12, 2200e-12]
    t, v = square(e, 2.8e-9)
    hi, _ = pm.shortest(t, v, VDD / 2)
    assert hi == pytest.approx(150e-12, abs=0.5e-12)


def test_the_window_keeps_only_whole_phases():
    t, v = square(clock(5e-9), 5e-9)
    # from 300 ps: the high phase from 200 to 600 ps is cut, the low from 600 ps is whole
    p = pm.phases(t, v, VDD / 2, 300e-12, 1500e-12)
    assert p["low_start"][0] == pytest.approx(600e-12, abs=0.5e-12)
    assert p["high_start"][0] == pytest.approx(1000e-12, abs=0.5e-12)
    assert p["high"].size == 1 and p["low"].size == 1


def test_a_runt_below_the_middle_is_no_phase_but_a_runt():
    t, v = square(clock(4e-9), 4e-9)
    # a bump to 0.4 V within the low phase 600 .. 1000 ps
    bump = 0.4 * np.exp(-((t - 800e-12) / 40e-12) ** 2)
    v2 = v + np.where((t > 650e-12) & (t < 950e-12), bump, 0.0)
    hi, lo = pm.shortest(t, v2, VDD / 2)
    assert lo == pytest.approx(400e-12, abs=0.5e-12)     # the mid level does not see it
    assert pm.runts(t, v2, 0.2 * VDD, 0.8 * VDD) == 1
    # a dip to 0.7 V within the high phase 1000 .. 1400 ps: a low runt
    dip = -0.5 * np.exp(-((t - 1200e-12) / 40e-12) ** 2)
    v3 = v2 + np.where((t > 1050e-12) & (t < 1350e-12), dip, 0.0)
    assert pm.runts(t, v3, 0.2 * VDD, 0.8 * VDD) == 2


def test_a_runt_through_the_middle_is_a_short_phase():
    # a 0.9 V bump (30 ps wide) in a long low phase crosses 0.6 V for
    # 2 * 30 ps * sqrt(ln(0.9 / 0.6)) = 38.2 ps, and is below 0.96 V: a high runt too
    t, v = square([200e-12, 600e-12], 2e-9)
    v = v + 0.9 * np.exp(-((t - 1500e-12) / 30e-12) ** 2)
    p = pm.phases(t, v, VDD / 2)
    assert p["high"].min() == pytest.approx(2 * 30e-12 * np.sqrt(np.log(1.5)), rel=0.02)
    assert p["high"].max() == pytest.approx(400e-12, abs=0.5e-12)
    assert pm.runts(t, v, 0.2 * VDD, 0.8 * VDD) == 1


def test_crossings_interpolate_and_give_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    tc, d = pm.crossings(t, v, 0.25)
    assert tc == pytest.approx([0.25, 2.75])
    assert list(d) == [1, -1]


@pytest.mark.parametrize("t, v", [
    ([], []),                                     # nothing
    ([0.0], [0.0]),                               # one sample
    ([0.0, 1.0, 2.0], [0.0, 1.0]),                # lengths differ
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),           # time stands still
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),           # time goes back
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0]),  # not a number
    ([[0.0, 1.0]], [[0.0, 1.0]]),                 # not 1-D
])
def test_garbled_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        pm.phases(t, v, 0.5)
    with pytest.raises(ValueError):
        pm.runts(t, v, 0.2, 0.8)


def test_no_whole_phase_raises():
    t, v = square([200e-12], 1e-9)                # one rising edge: no whole phase
    with pytest.raises(ValueError):
        pm.shortest(t, v, VDD / 2)
    t, v = square([200e-12, 600e-12], 1e-9)       # a high phase, no whole low
    with pytest.raises(ValueError):
        pm.shortest(t, v, VDD / 2)
    with pytest.raises(ValueError):
        pm.longest(t, v, VDD / 2)


def test_bad_windows_and_levels_raise():
    t, v = square(clock(3e-9), 3e-9)
    with pytest.raises(ValueError):
        pm.shortest(t, v, VDD / 2, 2e-9, 1e-9)    # t0 after t1
    with pytest.raises(ValueError):
        pm.shortest(t, v, VDD / 2, -1e-9, 1e-9)   # before the waveform
    with pytest.raises(ValueError):
        pm.shortest(t, v, VDD / 2, 0.0, 9e-9)     # after it
    with pytest.raises(ValueError):
        pm.shortest(t, v, "half")
    with pytest.raises(ValueError):
        pm.shortest(t, v, float("nan"))
    with pytest.raises(ValueError):
        pm.runts(t, v, 0.8 * VDD, 0.2 * VDD)      # lo above hi
