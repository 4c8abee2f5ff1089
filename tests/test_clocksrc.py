"""Tests of the bench clocks (benches/clocksrc.py), with no simulator.

The deck lines that clocksrc writes are parsed back here and summed as ngspice would
(sin(VO VA FREQ TD THETA PHASE) = VO + VA sin(2 pi FREQ t + PHASE), TD = THETA = 0;
the behavioural soft-start sources evaluated as written), so that what is checked is
what a deck gets: the duty from the zero crossings, the plateau amplitude, the period,
Q's delay after I, the pins' swing behind the 50 ohm sources.
"""
from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clocksrc as cs  # noqa: E402
import dccmeas as dm  # noqa: E402

VCC = 2.5
T = 400e-12
STEP = 0.05e-12
_SIN = re.compile(r"^v(\S+) (\S+) (\S+) sin\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$")


def _value(tok: str) -> float:
    if tok.startswith("{"):
        return float(eval(tok.strip("{}"), {"vcc": VCC}))   # noqa: S307 (test input)
    return float(tok)


def parse_chains(text: str) -> dict[str, list[tuple[float, float, float, float]]]:
    """node -> [(VO, VA, FREQ, PHASE deg), ...] of the sin chain from node to ground."""
    by_plus: dict[str, tuple] = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("*") or line.startswith("r"):
            continue
        m = _SIN.match(line.strip())
        assert m, f"unparsed source line {line!r}"
        _, plus, minus, vo, va, f, td, theta, ph = m.groups()
        assert float(td) == 0 and float(theta) == 0
        by_plus[plus] = (minus, (_value(vo), float(va), float(f), float(ph)))
    chains = {}
    for node in cs.NODES:
        terms, cur = [], node
        while cur != "0":
            cur, term = by_plus[cur]
            terms.append(term)
        chains[node] = terms
    return chains


def wave(terms, t):
    v = np.zeros_like(t)
    for vo, va, f, ph in terms:
        v = v + vo + va * np.sin(2 * np.pi * f * t + math.radians(ph))
    return v


def clocks(duty, delay=0.0, periods=6):
    t = np.arange(0.0, periods * T, STEP)
    ch = parse_chains(cs.sources(duty, delay))
    return t, {n: wave(ch[n], t) for n in cs.NODES}


@pytest.mark.parametrize("duty", [45.0, 47.5, 50.0, 52.5, 55.0])
def test_duty_period_and_q_delay_from_the_deck_lines(duty):
    t, v = clocks(duty)
    vi = v["sip"] - v["sin"]
    vq = v["sqp"] - v["sqn"]
    assert dm.duty(t, vi) == pytest.approx(duty, abs=1e-3)
    assert dm.duty(t, vq) == pytest.approx(duty, abs=1e-3)
    assert dm.period(t, vi) == pytest.approx(T, rel=1e-6)
    # Q one UI after I: no skew, I rising through zero at k T
    assert dm.skew(t, vi, vq) == pytest.approx(0.0, abs=1e-15)
    rise, fall = dm.crossings(t, vi)
    qr, _ = dm.crossings(t, vq)
    assert rise.size >= 5 and fall.size >= 5 and qr.size >= 5
    # I rises through zero at k T and falls at k T + duty T; Q rises at k T + 1 UI
    for times, at in ((rise, 0.0), (fall, duty / 100 * T), (qr, cs.UI)):
        k = np.round((times - at) / T)
        assert np.max(np.abs(times - at - k * T)) < 1e-15


def test_a_delay_moves_both_clocks():
    t, v = clocks(45.0, delay=37e-12)
    rise, _ = dm.crossings(t, v["sip"] - v["sin"])
    qr, _ = dm.crossings(t, v["sqp"] - v["sqn"])
    assert rise[0] == pytest.approx(37e-12, abs=1e-15)
    assert qr[0] == pytest.approx(137e-12, abs=1e-15)
    assert rise[1] == pytest.approx(437e-12, abs=1e-15)


@pytest.mark.parametrize("first,second", [(45.0, 55.0), (55.0, 45.0)])
def test_45_and_55_in_either_order(first, second):
    # each call stands alone, and a 55 % clock is a 45 % one with p and n exchanged
    for duty in (first, second):
        t, v = clocks(duty)
        assert dm.duty(t, v["sip"] - v["sin"]) == pytest.approx(duty, abs=1e-3)
        assert dm.duty(t, v["sin"] - v["sip"]) == pytest.approx(100 - duty, abs=1e-3)
    a = cs.coefficients(first)
    b = cs.coefficients(second)
    assert a["dc"] == pytest.approx(-b["dc"], abs=1e-9)
    assert abs(a["dc"]) == pytest.approx(cs.AMP * abs(2 * a["d_t"] - 1), rel=1e-9)


@pytest.mark.parametrize("duty", [45.0, 50.0, 55.0])
def test_levels_amplitude_and_the_pins_swing(duty):
    t, v = clocks(duty)
    vcm = 0.5 * (v["sip"] + v["sin"])
    assert np.allclose(vcm, VCC - 0.3, atol=1e-9)           # level vcc - 0.3 V
    x = 0.5 * (v["sip"] - v["sin"])                          # one pin's EMF about the level
    # the plateaus: the middle fifth of the high and of the low part of each period
    ph = (t % T) / T
    d = duty / 100
    hi = x[np.abs(ph - d / 2) < 0.1 * d]
    lo = x[np.abs(ph - (d + (1 - d) / 2)) < 0.1 * (1 - d)]
    assert np.mean(hi) == pytest.approx(cs.AMP, rel=0.06)
    assert np.mean(lo) == pytest.approx(-cs.AMP, rel=0.06)
    assert np.max(np.abs(x)) < 1.25 * cs.AMP                 # the ripple of five harmonics
    # behind R_SRC into clk_in's 50 ohm a side: +-150 mV a pin, 600 mVppd differential
    pin = x * 50.0 / (cs.R_SRC + 50.0)
    assert 2 * (np.mean(pin[np.abs(ph - d / 2) < 0.1 * d]) - np.mean(
        pin[np.abs(ph - (d + (1 - d) / 2)) < 0.1 * (1 - d)])) == pytest.approx(0.6, rel=0.06)


def test_50_percent_is_the_three_odd_harmonics():
    c = cs.coefficients(50.0)
    assert c["dc"] == pytest.approx(0.0, abs=1e-12)
    amp = {n: a for n, a, _ in c["terms"]}
    for n in (2, 4):
        assert amp[n] == pytest.approx(0.0, abs=1e-12)
    for n in (1, 3, 5):
        assert abs(amp[n]) == pytest.approx(4 * cs.AMP / (n * np.pi) * np.sinc(n * cs.RAMP / T),
                                            rel=1e-9)


def test_emf_agrees_with_the_deck_lines():
    t = np.arange(0.0, 3 * T, 0.5e-12)
    ch = parse_chains(cs.sources(45.0, 20e-12))
    x = wave(ch["sip"], t) - (VCC - 0.3)
    assert np.max(np.abs(x - cs.emf(t, 45.0, 20e-12))) < 2e-5
    xn = wave(ch["sin"], t) - (VCC - 0.3)
    assert np.max(np.abs(xn - cs.emf(t, 45.0, 20e-12, sign=-1))) < 2e-5


def _eval_soft(line: str, t: np.ndarray) -> np.ndarray:
    m = re.match(r"^b\S+ (\S+) 0 v = (.*)$", line)
    assert m, line
    expr = m.group(2).replace("{vcc-0.3}", repr(VCC - 0.3))
    return eval(expr, {"sin": np.sin, "exp": np.exp, "time": t})   # noqa: S307 (test input)


def test_soft_start_grows_from_the_level():
    tau = 100e-12
    text = cs.sources(55.0, 100e-12, soft=tau)
    lines = [ln for ln in text.splitlines() if ln.startswith("b")]
    assert len(lines) == 4
    t = np.arange(0.0, 12 * T, STEP)
    v = {ln.split()[1]: _eval_soft(ln, t) for ln in lines}
    assert v["sip"][0] == pytest.approx(VCC - 0.3, abs=1e-12)     # balanced at t = 0
    assert v["sqn"][0] == pytest.approx(VCC - 0.3, abs=1e-12)
    late = t > 20 * tau
    full = cs.emf(t, 55.0, 100e-12)
    assert np.max(np.abs((v["sip"] - (VCC - 0.3))[late] - full[late])) < 5e-6
    assert dm.duty(t, v["sqp"] - v["sqn"], t_from=2e-9) == pytest.approx(55.0, abs=1e-3)
    assert np.allclose(cs.soft_emf(t, 55.0, 100e-12, tau), v["sip"] - (VCC - 0.3), atol=1e-5)


def test_pins_adds_the_source_resistors():
    text = cs.pins(45.0)
    for ch, node, pin in zip(("ip", "in", "qp", "qn"), cs.NODES, cs.PINS):
        assert f"rclk{ch} {node} {pin} 50" in text.splitlines()
    with pytest.raises(ValueError):
        cs.pins(45.0, pins=("sip", "a", "b", "c"))        # a pin on an EMF node


@pytest.mark.parametrize("bad", [44.9, 55.1, 0.45, float("nan"), float("inf"), "45", True, None])
def test_a_bad_duty_is_refused(bad):
    with pytest.raises(ValueError, match="duty"):
        cs.sources(bad)
    with pytest.raises(ValueError, match="duty"):
        cs.coefficients(bad)


@pytest.mark.parametrize("bad", [0, 2, -2, True, 0.5, "+"])
def test_a_bad_sign_is_refused(bad):
    with pytest.raises(ValueError, match="sign"):
        cs.source("x", "n1", bad, 50.0)
    with pytest.raises(ValueError, match="sign"):
        cs.emf(np.zeros(3), 50.0, sign=bad)


def test_bad_amplitude_ramp_and_nodes_are_refused():
    with pytest.raises(ValueError, match="amplitude"):
        cs.coefficients(50.0, amp=-0.3)
    with pytest.raises(ValueError, match="ramp"):
        cs.coefficients(50.0, ramp=0.0)
    with pytest.raises(ValueError, match="nodes"):
        cs.sources(50.0, nodes=("a", "a", "b", "c"))
    with pytest.raises(ValueError, match="soft"):
        cs.sources(50.0, soft=-1e-12)


def test_lane_duty_per_corner():
    assert cs.lane_duty("tt") == 50.0
    assert cs.lane_duty("ss_hot") == 45.0 and cs.lane_duty("ff_cold") == 45.0
    assert cs.lane_duty("ss_cold") == 55.0
    with pytest.raises(ValueError, match="corner"):
        cs.lane_duty("sf")
