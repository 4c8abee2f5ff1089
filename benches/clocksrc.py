"""The bench's I and Q clocks: one definition for every bench that feeds qc_tx's clock
pins (benches/dcc.py, benches/clkpath.py, and the lane).

What the bench drives (Quad-Carve specification: quarter-rate I and Q clocks at
2.5 GHz from the bench, with any duty cycle from 45 to 55 %):
  * each of the four pins (clkip, clkin, clkqp, clkqn) from its own source behind
    R_SRC = 50 ohm; clk_in terminates each pin with 50 ohm to a decoupled centre tap
    (cells/clk_in.sch, 100 ohm differential), so a pin sees half of its source's
    swing;
  * the source's EMF is LEVEL +- x(t) (p: +, n: -), LEVEL = vcc - 0.3 V, and x(t) a
    trapezoid of amplitude +-AMP = +-300 mV with RAMP = 31 ps ramps (0 to 100 %);
    at the terminated pins that is +-150 mV a pin, 600 mVppd differential: what
    clk_in accepts (its header: 600 mVppd at the pins, common mode vcc - 0.5 to
    vcc - 0.2 V; benches/clk_in_tran.py, clk_tree_tran.py and dcc_corr_tran.py drive
    the same). The EMF's own differential swing is 1.2 Vppd open circuit;
  * I's differential EMF rises through zero at t = delay + k T (T = 400 ps) and
    falls through zero at delay + (k + duty) T; Q is the same clock 100 ps (1 UI)
    later.

The trapezoid is not written with breakpoints (a pulse or PWL source puts one at
every ramp corner, about 20 a ns, which costs the lane time and stalls some CMOS
decks: docs/failures/lane-cost.md, cmos-source-breakpoints.md). It is the sum of
its first N_HARM = 5 harmonics, one `sin` source each, in series. For a trapezoid
of duty D (the time from the middle of its rising ramp to the middle of its falling
one, over T), amplitude A and ramp tr, centred on its high part at t_c:

    x(t) = A (2 D - 1) + sum_n 4 A D sinc(n D) sinc(n tr / T) cos(2 pi n (t - t_c) / T)

(numpy's sinc(x) = sin(pi x) / (pi x)). At D = 50 % the even terms vanish and the
sum is the lane's former three odd harmonics of a +-A trapezoid. Away from 50 % a
sum cut after five terms does not cross zero where the trapezoid does (a 45 %
trapezoid's five-term sum crosses at 45.42 %), so the trapezoid's own duty D_t is
solved (nominal_duty) for the sum's zero crossings to lie exactly at the duty asked,
and t_c puts the rising crossing at the delay asked. The sum is symmetric about
t_c, so its two crossings move apart by the same amount on each side.

Functions: coefficients() (the DC term and per-harmonic amplitudes and phases),
emf() (the differential EMF x(t) from them, for tests and checks), sources() (the
deck lines of the four EMF sources), pins() (the same with their 50 ohm resistors),
lane_duty() (the input duty the lane runs at each corner). Bad input raises
ValueError.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

T = 400e-12          # 2.5 GHz quarter-rate clock
UI = 100e-12         # Q lags I by 1 UI (90 degrees)
AMP = 0.30           # EMF amplitude a pin (V): +-150 mV at the terminated pin
RAMP = 31e-12        # trapezoid ramp, 0 to 100 %
R_SRC = 50.0         # source resistance a pin (ohm)
LEVEL = "{vcc-0.3}"  # the EMF's mid level, as a deck expression
N_HARM = 5           # harmonics summed (1 .. N_HARM)
DUTY_MIN, DUTY_MAX = 45.0, 55.0   # the specification's input range (%)
NODES = ("sip", "sin", "sqp", "sqn")       # EMF nodes: I p, I n, Q p, Q n
PINS = ("clkip", "clkin", "clkqp", "clkqn")  # qc_tx's clock pins

# the lane's input duty per corner (%): the specification asks for any start within
# 45 to 55 %; the lane covers both ends and the middle without extra runs
LANE_DUTY = {"tt": 50.0, "ss_hot": 45.0, "ff_cold": 45.0, "ss_cold": 55.0}


def check_duty(duty: float) -> float:
    if isinstance(duty, bool) or not isinstance(duty, (int, float, np.floating, np.integer)):
        raise ValueError(f"duty must be a number in %, not {duty!r}")
    d = float(duty)
    if not math.isfinite(d) or not DUTY_MIN <= d <= DUTY_MAX:
        raise ValueError(f"duty {duty!r} % is outside the specification's {DUTY_MIN:g} to "
                         f"{DUTY_MAX:g} %")
    return d


def _check_sign(sign: int) -> int:
    if isinstance(sign, bool) or sign not in (1, -1):
        raise ValueError(f"sign must be +1 (p pin) or -1 (n pin), not {sign!r}")
    return int(sign)


def _trap_terms(d_t: float, amp: float, ramp: float, n_harm: int) -> tuple[float, np.ndarray]:
    n = np.arange(1, n_harm + 1)
    a = 4 * amp * d_t * np.sinc(n * d_t) * np.sinc(n * ramp / T)
    return amp * (2 * d_t - 1), a


def _sum(t: np.ndarray | float, dc: float, a: np.ndarray, t_c: float) -> np.ndarray:
    n = np.arange(1, a.size + 1)
    ph = 2 * np.pi * np.multiply.outer(np.atleast_1d(np.asarray(t, float)) - t_c, n) / T
    return dc + np.cos(ph) @ a


def _crossing_duty(d_t: float, amp: float, ramp: float, n_harm: int) -> float:
    """Duty (fraction) of the zero crossings of the n_harm-term sum of a trapezoid of
    duty d_t: the sum is even about the centre t_c = 0, so its falling crossing is at
    +h and its rising one at -h; the duty is 2 h / T."""
    dc, a = _trap_terms(d_t, amp, ramp, n_harm)
    f = lambda x: float(_sum(x * 1e-12, dc, a, 0.0)[0])  # noqa: E731  (x in ps)
    lo, hi = 0.2 * d_t * T * 1e12, min(0.5 * T * 1e12, (d_t * T / 2 + ramp) * 1e12)
    if not f(lo) > 0 > f(hi):
        raise ValueError(f"the harmonic sum of a {100 * d_t:.2f} % trapezoid has no single "
                         "falling crossing where expected")
    h = brentq(f, lo, hi, xtol=1e-9)
    return 2 * h * 1e-12 / T


def nominal_duty(duty: float, amp: float = AMP, ramp: float = RAMP,
                 n_harm: int = N_HARM) -> float:
    """The trapezoid duty (fraction) whose n_harm-term sum crosses zero at `duty` (%)."""
    want = check_duty(duty) / 100
    if abs(want - 0.5) < 1e-12:
        return 0.5
    g = lambda d: _crossing_duty(d, amp, ramp, n_harm) - want  # noqa: E731
    return float(brentq(g, want - 0.03, want + 0.03, xtol=1e-12))


def coefficients(duty: float, delay: float = 0.0, amp: float = AMP, ramp: float = RAMP,
                 n_harm: int = N_HARM) -> dict:
    """The differential EMF x(t) of a clock of `duty` (%) rising through zero at
    `delay` (s): {'dc': V, 'terms': [(n, amplitude V, phase deg), ...], 'd_t': the
    trapezoid's duty, 't_c': the centre of its high part}. Term n is
    amplitude x sin(2 pi n f t + phase), f = 1 / T, as ngspice's sin source writes it."""
    if not (math.isfinite(amp) and amp > 0):
        raise ValueError(f"amplitude must be a positive number of volts, not {amp!r}")
    if not (math.isfinite(ramp) and 0 < ramp < 0.2 * T):
        raise ValueError(f"ramp must lie between 0 and {0.2 * T * 1e12:g} ps, not {ramp!r}")
    if not math.isfinite(delay):
        raise ValueError(f"delay must be a finite time, not {delay!r}")
    d = check_duty(duty)
    d_t = nominal_duty(d, amp, ramp, n_harm)
    dc, a = _trap_terms(d_t, amp, ramp, n_harm)
    t_c = delay + d / 100 * T / 2
    terms = []
    for n, an in zip(range(1, n_harm + 1), a):
        # cos(w n (t - t_c)) = sin(w n t + 90 deg - 360 deg n t_c / T)
        ph = (90.0 - 360.0 * n * t_c / T) % 360.0
        terms.append((n, float(an), float(ph)))
    return {"dc": float(dc), "terms": terms, "d_t": d_t, "t_c": t_c}


def emf(t, duty: float, delay: float = 0.0, sign: int = 1, amp: float = AMP,
        ramp: float = RAMP) -> np.ndarray:
    """sign x x(t) (V, about LEVEL) of one pin's source, from coefficients()."""
    s = _check_sign(sign)
    c = coefficients(duty, delay, amp, ramp)
    t = np.asarray(t, float)
    v = np.full(t.shape, c["dc"])
    for n, an, ph in c["terms"]:
        v = v + an * np.sin(2 * np.pi * n * t / T + np.radians(ph))
    return s * v


def source(name: str, node: str, sign: int, duty: float, delay: float = 0.0,
           level: str = LEVEL, amp: float = AMP, ramp: float = RAMP) -> str:
    """One pin's EMF at `node` (to ground): LEVEL + sign x(t), a chain of N_HARM sin
    sources in series (node -> node_h1 -> ... -> 0); the DC term and LEVEL sit in the
    last one. Deck lines, newline-terminated."""
    s = _check_sign(sign)
    if not name or not node or any(ch.isspace() for ch in name + node):
        raise ValueError(f"bad source name {name!r} or node {node!r}")
    c = coefficients(duty, delay, amp, ramp)
    lines = []
    prev = node
    terms = c["terms"]
    for k, (n, an, ph) in enumerate(terms):
        last = k == len(terms) - 1
        nxt = "0" if last else f"{node}_h{n}"
        vo = f"{{{level.strip('{}')}{s * c['dc']:+.6f}}}" if last else "0"
        lines.append(f"v{name}{n} {prev} {nxt} sin({vo} {s * an:.6f} {n / T:.6g} 0 0 {ph:.4f})")
        prev = nxt
    return "\n".join(lines) + "\n"


def soft_source(name: str, node: str, sign: int, duty: float, delay: float, soft: float,
                level: str = LEVEL, amp: float = AMP, ramp: float = RAMP) -> str:
    """One pin's EMF with a soft start: LEVEL + sign (1 - exp(-t / soft)) x(t), one
    behavioural source (no breakpoints). At t = 0 every pin sits at LEVEL, so the
    operating point has every differential pair of the clock path balanced."""
    s = _check_sign(sign)
    if not name or not node or any(ch.isspace() for ch in name + node):
        raise ValueError(f"bad source name {name!r} or node {node!r}")
    if not (math.isfinite(soft) and 0 < soft <= 2 * T):
        raise ValueError(f"the soft start must lie between 0 and {2 * T * 1e12:g} ps, not {soft!r}")
    c = coefficients(duty, delay, amp, ramp)
    terms = " ".join(f"{an:+.6f}*sin({2 * math.pi * n / T:.9e}*time{math.radians(ph):+.9f})"
                     for n, an, ph in c["terms"])
    lvl = level.strip("{}")
    return (f"b{name} {node} 0 v = {{{lvl}}} {'+' if s > 0 else '-'} "
            f"(1-exp(-time/{soft:.4e}))*({c['dc']:+.6f} {terms})\n")


def soft_emf(t, duty: float, delay: float, soft: float, sign: int = 1, amp: float = AMP,
             ramp: float = RAMP) -> np.ndarray:
    """sign (1 - exp(-t / soft)) x(t): what soft_source writes, about LEVEL."""
    t = np.asarray(t, float)
    return (1 - np.exp(-t / soft)) * emf(t, duty, delay, sign, amp, ramp)


def sources(duty: float, delay: float = 0.0, nodes: tuple[str, str, str, str] = NODES,
            level: str = LEVEL, amp: float = AMP, ramp: float = RAMP,
            prefix: str = "clk", soft: float | None = None) -> str:
    """The four EMF sources (I p, I n, Q p, Q n at `nodes`): I rises through zero at
    `delay`, Q one UI later, both of `duty` (%). With `soft` (s), each grows in from
    LEVEL with that time constant (soft_source); without it each is a chain of sin
    sources (source)."""
    if len(nodes) != 4 or len(set(nodes)) != 4:
        raise ValueError(f"four distinct nodes are needed (I p, I n, Q p, Q n), not {nodes!r}")
    out = [f"* bench clocks (benches/clocksrc.py): 2.5 GHz, duty {check_duty(duty):g} %, "
           f"EMF +-{amp * 1e3:.0f} mV a pin behind {R_SRC:g} ohm, Q {UI * 1e12:g} ps after I"
           + (f", soft start {soft * 1e12:g} ps" if soft else "")]
    for (ch, sg), node in zip((("ip", 1), ("in", -1), ("qp", 1), ("qn", -1)), nodes):
        d = delay + (UI if ch[0] == "q" else 0.0)
        if soft:
            out.append(soft_source(f"{prefix}{ch}", node, sg, duty, d, soft, level, amp,
                                   ramp).rstrip())
        else:
            out.append(source(f"{prefix}{ch}", node, sg, duty, d, level, amp, ramp).rstrip())
    return "\n".join(out) + "\n"


def pins(duty: float, delay: float = 0.0, pins: tuple[str, str, str, str] = PINS,
         nodes: tuple[str, str, str, str] = NODES, level: str = LEVEL, amp: float = AMP,
         ramp: float = RAMP, prefix: str = "clk", soft: float | None = None) -> str:
    """sources() and a R_SRC resistor from each EMF node to its pin."""
    if len(pins) != 4 or len(set(pins)) != 4 or set(pins) & set(nodes):
        raise ValueError(f"four distinct pins, apart from the EMF nodes, are needed, not {pins!r}")
    out = [sources(duty, delay, nodes, level, amp, ramp, prefix, soft).rstrip()]
    for ch, node, pin in zip(("ip", "in", "qp", "qn"), nodes, pins):
        out.append(f"r{prefix}{ch} {node} {pin} {R_SRC:g}")
    return "\n".join(out) + "\n"


def lane_duty(corner: str) -> float:
    """The lane's input duty (%) at `corner` (its mismatch samples run at tt's)."""
    if corner not in LANE_DUTY:
        raise ValueError(f"no lane input duty for corner {corner!r}; corners: "
                         f"{', '.join(LANE_DUTY)}")
    return LANE_DUTY[corner]
