"""Tests of the capture bench's measurement code (benches/capture_tran.py), on signals with
known answers; no simulator."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import capture_tran as ct  # noqa: E402


def test_crossings_rising_falling_and_interpolated():
    t = np.linspace(0.0, 4.0, 4001)
    v = np.sin(2 * np.pi * t / 2.0)          # zero at 0, 1, 2, 3, 4; rising at 0, 2, 4
    rise = ct.crossings(t, v, 0.0, +1)
    fall = ct.crossings(t, v, 0.0, -1)
    assert np.allclose(fall, [1.0, 3.0], atol=1e-6)
    assert np.allclose(rise[rise > 0.5], [2.0], atol=1e-6)
    both = ct.crossings(t, v, 0.0, 0)
    assert len(both) >= len(fall) + 1


def test_crossings_level_and_sign():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert np.allclose(ct.crossings(t, v, 0.25, +1), [0.25])
    assert np.allclose(ct.crossings(t, v, 0.25, -1), [1.75])
    # a swapped sign swaps the edges
    assert np.allclose(ct.crossings(t, -v, -0.25, -1), [0.25])


def test_crossings_rejects_garbled_input():
    with pytest.raises(ValueError):
        ct.crossings(np.array([0.0, 1.0]), np.array([0.0]))
    with pytest.raises(ValueError):
        ct.crossings(np.array([0.0, 1.0, 0.5]), np.array([0.0, 1.0, 0.0]))
    with pytest.raises(ValueError):
        ct.crossings(np.array([0.0, 1.0]), np.array([0.0, np.nan]))


def test_capture_margins_known_answer():
    # captures at 400, 1200 ps; stream A changes at 100, 900; stream B at 150, 1000 ps
    caps = [400e-12, 1200e-12]
    a = [100e-12, 900e-12, 1700e-12]
    b = [150e-12, 1000e-12, 1800e-12]
    setup, hold = ct.capture_margins(caps, [a, b])
    assert setup == pytest.approx(200e-12)     # 1000 -> 1200
    assert hold == pytest.approx(500e-12)      # 400 -> 900
    # unequal values in the other order give the same worst
    s2, h2 = ct.capture_margins(caps[::-1], [b, a])
    assert (s2, h2) == pytest.approx((setup, hold))


def test_capture_margins_setup_and_hold_not_swapped():
    # data change 100 ps before each capture: setup 100 ps, hold 700 ps
    caps = np.arange(1, 5) * 800e-12
    edges = caps - 100e-12
    setup, hold = ct.capture_margins(caps[:-1], [edges])
    assert setup == pytest.approx(100e-12)
    assert hold == pytest.approx(700e-12)


def test_capture_margins_missing_input_raises():
    with pytest.raises(ValueError):
        ct.capture_margins([], [[1e-9]])
    with pytest.raises(ValueError):
        ct.capture_margins([1e-9], [])
    with pytest.raises(ValueError):
        ct.capture_margins([1e-9], [[]])
    with pytest.raises(ValueError):        # no change after the capture
        ct.capture_margins([2e-9], [[1e-9]])


def test_launch_margin():
    assert ct.launch_margin([1.0e-9, 4.2e-9], [2.6e-9, 5.8e-9]) == pytest.approx(1.6e-9)
    assert ct.launch_margin([4.2e-9, 1.0e-9], [5.0e-9, 2.6e-9]) == pytest.approx(0.8e-9)
    with pytest.raises(ValueError):
        ct.launch_margin([], [1e-9])


def _sum_of_sines(text, t):
    import re
    v = np.zeros_like(t)
    for line in text.splitlines():
        m = re.search(r"sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)", line)
        vo, a, f, ph = (float(m.group(k)) for k in range(1, 5))
        v += vo + a * np.sin(2 * np.pi * f * t + np.radians(ph))
    return v


def test_clock_pin_rises_through_mid_at_its_delay_and_n_is_the_inverse():
    t = np.linspace(0, 800e-12, 8001)
    vp = _sum_of_sines(ct.clock_pin("ip", "ips0", 1.5, +1, 200e-12), t)
    vn = _sum_of_sines(ct.clock_pin("in", "ins0", 1.5, -1, 200e-12), t)
    rise = ct.crossings(t, vp, 1.5, +1)
    assert np.allclose(rise, [200e-12, 600e-12], atol=0.2e-12)
    assert np.allclose(vp + vn, 3.0, atol=1e-6)
    # three harmonics of a +-150 mV trapezoid: plateau near 147.5 mV
    assert vp[(t > 250e-12) & (t < 350e-12)].mean() - 1.5 == pytest.approx(0.1475, abs=0.003)
    with pytest.raises(ValueError):
        ct.clock_pin("ip", "x", 1.5, 0, 0.0)


def test_schedules_set_the_stop_time_and_refuse_an_unknown_name():
    ct.set_schedule("long")
    assert ct.T_STOP == pytest.approx(13.5e-9 + 8.5 * 800e-12)
    ct.set_schedule("short")
    assert ct.T_SAMPLE < ct.T_CHECK < ct.T_MEAS < ct.T_STOP
    with pytest.raises(ValueError):
        ct.set_schedule("quick")


def test_report_both_late_uses_the_end_reading(capsys):
    # late at the first read, late at the check (within the detector's lag), 0 at the end:
    # not late on both phases
    figs = {"capture_setup_ps": 331.2, "capture_hold_ps": 359.0, "cap_late_first": 1,
            "cap_sel_set": 1, "cap_late_check": 1, "cap_late_end": 0}
    ct.report(figs, 1.14, 2.375, "auto", None)
    out = capsys.readouterr().out
    assert "cap_late_both = 0" in out
    figs["cap_late_end"] = 1
    ct.report(figs, 1.14, 2.375, "auto", None)
    assert "cap_late_both = 1" in capsys.readouterr().out
    # a held phase prints no such figure
    ct.report(figs, 1.14, 2.375, "1", None)
    assert "cap_late_both" not in capsys.readouterr().out
