"""The equalised pulse response, its cursors, the statistical eye and the eye of a
given bit sequence.

Symbols a_n = +-1 (bit 1 is +1), sent one per UI. The far-end differential voltage
is v(t) = sum_n a_n h(t - n UI) with h the equalised pulse response
(effective_pulse). Sampled at t = n UI + tau, bit n sees its main cursor h(tau) and
the cursors h_k(tau) = h(tau + k UI), k != 0, of its neighbours (k > 0: the bits
before it, k < 0: the bits after it).

Statistical eye (statistical_eye). For independent, equally likely symbols:
  * ISI: X(tau) = sum_{k != 0} a_k h_k(tau), whose distribution is the convolution
    of the two-point distributions {-h_k, +h_k} (1/2 each), computed on a voltage
    grid of step dv (each point mass split linearly between its two neighbouring
    grid points, which keeps every mean exact);
  * a 1 is received as V1(tau) = h(tau) + X(tau) + N, N Gaussian noise of
    sigma_v rms; a 0 as -V1(tau) (the ISI and the noise are symmetric);
  * jitter: the sampling instant is tau + J, J = D + R with R Gaussian random jitter
    of sigma_t rms and D dual-Dirac deterministic jitter, -dj/2 or +dj/2 with 1/2
    each (model/jitter.py gives dj from the carve windows): the distribution of V1 at
    tau is the mixture of those at tau + J (convolution in time with jitter_kernel,
    on the phase grid of step dphase, each Gaussian out to 8 sigma_t);
  * BER(tau) = P(V1(tau) < 0) (= P(-V1 > 0), the same for a 0);
  * the inner eye at a rate `ber`: v1(tau) with P(V1(tau) < v1) = ber for the 1s and
    -v1 for the 0s, so the height is 2 v1(tau); with no ISI and no jitter it is
    2 h - 2 Q sigma_v, Q = 7.034 at 1e-12;
  * eye height: the largest height over the phases (the best sampling phase); eye
    width: the widest run of adjacent phases with BER <= ber (height >= 0), in UI.
Every rate is an estimate under those assumptions (Gaussian noise and random jitter of
the given rms, the given dual-Dirac DJ, independent symbols, a linear channel, the
cursors the response holds).

Bit-sequence eye (bits_eye): the superposed waveform of the given bits, measured by
the lane's own benches/lanemeas.measure_eye (64 phases per UI, errors, widest open
run, eye height at its centre). The bits before and after those given are their
periodic continuation, with the smallest period the sequence has (127 for 128 bits
of PRBS7).
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.ndimage import convolve1d

from .pulse import TapResponses, tap_units

_BENCHES = Path(__file__).resolve().parent.parent / "benches"
if str(_BENCHES) not in sys.path:
    sys.path.append(str(_BENCHES))
import lanemeas  # noqa: E402  (the lane's eye definition)

Q_1E12 = 7.034          # Gaussian tail quantile: P(N > 7.034 sigma) = 1e-12
SIGMA_V = 2e-3          # default noise, V rms
SIGMA_T = 1e-12         # default random jitter, s rms
BER = 1e-12
NSIGMA = 8.0            # Gaussian kernels are cut at 8 sigma (tail 6e-16)


# ------------------------------------------------------------ pulse and cursors

def _shifted(g: np.ndarray, samples: float) -> np.ndarray:
    """g(t + samples dt) on the same grid, zero outside the record."""
    idx = np.arange(len(g), dtype=float) + samples
    return np.interp(idx, np.arange(len(g), dtype=float), g, left=0.0, right=0.0)


def effective_pulse(resp: TapResponses, pre, post, spacing_ui: float = 1.0) -> np.ndarray:
    """h(t) = main g_main(t) + pre g_pre(t + s UI) + post g_post(t - s UI) on resp.t.

    s = spacing_ui: 1 for the built FFE (taps one UI apart); 0.75 or 0.5 shift the pre
    and post responses by that fraction of a UI instead (the tap-spacing comparison).
    """
    u = tap_units(pre, post)
    if not (isinstance(spacing_ui, (int, float)) and math.isfinite(spacing_ui)
            and 0 < spacing_ui <= 2):
        raise ValueError(f"spacing_ui must be in (0, 2], not {spacing_ui!r}")
    d = spacing_ui * resp.per_ui
    return (u["main"] * resp.g["main"] + u["pre"] * _shifted(resp.g["pre"], d)
            + u["post"] * _shifted(resp.g["post"], -d))


def _pulse(t, h, ui) -> tuple[np.ndarray, np.ndarray, float]:
    t = np.asarray(t, dtype=float)
    h = np.asarray(h, dtype=float)
    if t.ndim != 1 or t.shape != h.shape or t.size < 4:
        raise ValueError(f"t and h must be 1-D arrays of one length (>= 4), not {t.shape} "
                         f"and {h.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(h))):
        raise ValueError("t or h holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        raise ValueError("t is not strictly increasing")
    if not (isinstance(ui, (int, float)) and math.isfinite(ui) and ui > 0):
        raise ValueError(f"ui must be a positive number, not {ui!r}")
    if not h.max() > 0:
        raise ValueError("the pulse response has no positive peak: an inverted or empty "
                         "response")
    if -h.min() >= h.max():
        raise ValueError(f"the pulse response's largest excursion is negative "
                         f"({h.min() * 1e3:.3g} mV against {h.max() * 1e3:.3g} mV): inverted")
    return t, h, float(ui)


def cursors(t, h, ui, taus) -> tuple[np.ndarray, np.ndarray]:
    """(k, c): c[i, j] = h(taus[i] + k[j] ui) for every k whose sample can fall inside
    the record t (zero where it falls outside)."""
    t, h, ui = _pulse(t, h, ui)
    taus = np.atleast_1d(np.asarray(taus, dtype=float))
    k_lo = int(math.floor((t[0] - taus.max()) / ui))
    k_hi = int(math.ceil((t[-1] - taus.min()) / ui))
    k = np.arange(k_lo, k_hi + 1)
    times = taus[:, None] + k[None, :] * ui
    c = np.interp(times.ravel(), t, h, left=0.0, right=0.0).reshape(times.shape)
    return k, c


# ------------------------------------------------------------ distributions

def _add_shifted(dst: np.ndarray, src: np.ndarray, k: int, w: float) -> None:
    """dst[j] += w src[j - k] wherever both indices exist."""
    n = len(src)
    if w == 0.0 or abs(k) >= n:
        return
    if k >= 0:
        dst[k:] += w * src[:n - k]
    else:
        dst[:n + k] += w * src[-k:]


def _shift_rows(p: np.ndarray, s: np.ndarray) -> np.ndarray:
    """Row i of p moved by s[i] grid steps (s real), each mass split linearly between
    the two grid points around its new place. Mass moved off the grid is lost (the
    callers size the grid so that none is, and check the total)."""
    out = np.zeros_like(p)
    for i in range(p.shape[0]):
        lo = int(math.floor(s[i]))
        f = float(s[i] - lo)
        _add_shifted(out[i], p[i], lo, 1.0 - f)
        _add_shifted(out[i], p[i], lo + 1, f)
    return out


def isi_pdf(c: np.ndarray, v0: np.ndarray, v_lo: float, dv: float, nbins: int) -> np.ndarray:
    """Distribution of v0[i] + sum_j a_j c[i, j] (a_j = +-1, 1/2 each, independent) on
    the grid v_lo + m dv, m = 0 .. nbins - 1, one row per i. The grid must hold every
    value reachable, |v0| + sum |c| on either side, with a grid step to spare."""
    c = np.atleast_2d(np.asarray(c, dtype=float))
    v0 = np.atleast_1d(np.asarray(v0, dtype=float))
    if v0.shape[0] != c.shape[0]:
        raise ValueError(f"v0 has {v0.shape[0]} rows, c has {c.shape[0]}")
    if not (dv > 0 and nbins >= 2):
        raise ValueError("dv must be positive and nbins at least 2")
    reach = np.abs(c).sum(axis=1)
    v_hi = v_lo + (nbins - 1) * dv
    if np.any(v0 - reach < v_lo + dv) or np.any(v0 + reach > v_hi - dv):
        raise ValueError("the voltage grid does not hold every value the ISI can reach")
    p = np.zeros((c.shape[0], nbins))
    p[:, 0] = 1.0
    p = _shift_rows(p, (v0 - v_lo) / dv)
    for j in range(c.shape[1]):
        s = c[:, j] / dv
        if not np.any(s):
            continue
        p = 0.5 * (_shift_rows(p, s) + _shift_rows(p, -s))
    return p


def _gauss(step: float, sigma: float) -> np.ndarray:
    m = int(math.ceil(NSIGMA * sigma / step))
    x = np.arange(-m, m + 1) * step
    w = np.exp(-0.5 * (x / sigma) ** 2)
    return w / w.sum()


def jitter_kernel(step: float, sigma_t: float, dj: float = 0.0) -> np.ndarray:
    """Probabilities of J = D + R on the grid m step, m = -n .. n (the array's middle
    is J = 0): R Gaussian of sigma_t rms, D = -dj/2 or +dj/2 with 1/2 each.

    Each Dirac's Gaussian is sampled at the grid points within NSIGMA sigma_t of it and
    scaled to 1/2; with sigma_t = 0 (or a Gaussian that falls between two grid points)
    each Dirac is split linearly between its two neighbouring grid points (which keeps
    its mean exact); with both 0, J = 0."""
    for name, x in (("step", step), ("sigma_t", sigma_t), ("dj", dj)):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x >= 0):
            raise ValueError(f"{name} must be a finite number >= 0, not {x!r}")
    if not step > 0:
        raise ValueError("the phase step must be positive")
    half = dj / 2.0
    # room for each Gaussian and for a split Dirac's upper neighbour
    n = int(math.ceil((NSIGMA * sigma_t + half) / step - 1e-9)) + (1 if half else 0)
    x = np.arange(-n, n + 1) * step
    w = np.zeros(len(x))
    for c in ((-half, half) if half else (0.0,)):
        share = 0.5 if half else 1.0
        g = np.zeros(len(x))
        if sigma_t > 0:
            g = np.exp(-0.5 * ((x - c) / sigma_t) ** 2)
            g[np.abs(x - c) > NSIGMA * sigma_t * (1 + 1e-9)] = 0.0
        if g.sum() > 0:
            w += share * g / g.sum()
        else:
            u = c / step + n                 # the Dirac's place in grid steps from x[0]
            lo = int(math.floor(u))
            f = u - lo
            w[lo] += share * (1.0 - f)
            if f > 0:
                w[lo + 1] += share * f
    return w


@dataclass
class StatEye:
    """A statistical eye: per phase (s, from the pulse's peak) the BER and the inner
    height (V) at `ber`; the best height, its phase, and the widest open run."""
    taus: np.ndarray
    ber_tau: np.ndarray
    height_tau: np.ndarray
    height: float
    phase_best: float
    width_ui: float
    run: tuple[int, int]
    main_cursor: float
    ber: float
    sigma_v: float
    sigma_t: float
    dj: float = 0.0
    v_grid: np.ndarray | None = None
    pdf: np.ndarray | None = None


def statistical_eye(t, h, ui, sigma_v: float = SIGMA_V, sigma_t: float = SIGMA_T,
                    ber: float = BER, dphase: float = 0.5e-12, dv: float = 0.1e-3,
                    half_span_ui: float = 1.0, keep_pdf: bool = False,
                    dj: float = 0.0) -> StatEye:
    """The statistical eye of pulse response h (module docstring), over the phases
    t_peak + m dphase within +-half_span_ui UI of h's peak; sigma_t the random
    jitter (s rms), dj the dual-Dirac deterministic jitter (s, the distance of the
    two Diracs)."""
    t, h, ui = _pulse(t, h, ui)
    for name, x in (("sigma_v", sigma_v), ("sigma_t", sigma_t), ("dj", dj)):
        if not (isinstance(x, (int, float)) and math.isfinite(x) and x >= 0):
            raise ValueError(f"{name} must be a finite number >= 0, not {x!r}")
    if not (0 < ber < 0.5):
        raise ValueError(f"ber must be in (0, 0.5), not {ber!r}")
    if not (dphase > 0 and dv > 0 and half_span_ui > 0):
        raise ValueError("dphase, dv and half_span_ui must be positive")
    t_pk = float(t[int(np.argmax(h))])
    n_half = int(round(half_span_ui * ui / dphase))
    w_j = jitter_kernel(dphase, sigma_t, dj)
    n_j = (len(w_j) - 1) // 2
    m = np.arange(-n_half - n_j, n_half + n_j + 1)
    taus_ext = t_pk + m * dphase
    k, c = cursors(t, h, ui, taus_ext)
    i0 = int(np.nonzero(k == 0)[0][0])
    main = c[:, i0]
    isi = np.delete(c, i0, axis=1)
    reach = np.abs(isi).sum(axis=1)
    margin = NSIGMA * sigma_v + 4 * dv
    v_lo = float(np.min(main - reach) - margin)
    v_hi = float(np.max(main + reach) + margin)
    nbins = int(math.ceil((v_hi - v_lo) / dv)) + 1
    p = isi_pdf(isi, main, v_lo, dv, nbins)
    if n_j:
        rows = 2 * n_half + 1
        p = sum(w_j[j] * p[j:j + rows] for j in range(len(w_j)) if w_j[j] > 0)
    if sigma_v > 0:
        # direct convolution (not by FFT, whose round-off would put a floor near 1e-17
        # under every probability)
        p = convolve1d(p, _gauss(dv, sigma_v), axis=1, mode="constant", cval=0.0)
    total = p.sum(axis=1, keepdims=True)
    if np.any(np.abs(total - 1) > 1e-6):
        raise ValueError("probability was lost off the voltage grid")
    p = p / total
    v = v_lo + np.arange(nbins) * dv
    edges = v + dv / 2                       # P(V < edges[j]) = cdf[:, j]
    cdf = np.cumsum(p, axis=1)
    taus = taus_ext[n_j:len(taus_ext) - n_j]
    ber_tau = np.array([np.interp(0.0, edges, row) for row in cdf])
    v1 = np.empty(len(taus))
    for i, row in enumerate(cdf):
        j = int(np.searchsorted(row, ber))   # first edge with P(V < edge) >= ber
        if j == 0:
            v1[i] = edges[0]
        else:
            a, b = row[j - 1], row[j]
            v1[i] = edges[j - 1] + (ber - a) / (b - a) * dv if b > a else edges[j]
    height = 2 * v1
    ib = int(np.argmax(height))
    is_open = ber_tau <= ber
    run = (0, 0)
    j = 0
    while j < len(taus):
        if is_open[j]:
            n = 1
            while j + n < len(taus) and is_open[j + n]:
                n += 1
            if n > run[1]:
                run = (j, n)
            j += n
        else:
            j += 1
    return StatEye(taus=taus - t_pk, ber_tau=ber_tau, height_tau=height,
                   height=float(height[ib]), phase_best=float(taus[ib] - t_pk),
                   width_ui=run[1] * dphase / ui, run=run,
                   main_cursor=float(h.max()), ber=ber, sigma_v=sigma_v, sigma_t=sigma_t,
                   dj=float(dj), v_grid=v if keep_pdf else None, pdf=p if keep_pdf else None)


# ------------------------------------------------------------ bit sequences

def smallest_period(bits: np.ndarray) -> int:
    """The smallest p with bits[i] == bits[i + p] wherever both exist (len if none)."""
    n = len(bits)
    for p in range(1, n):
        if np.array_equal(bits[p:], bits[:n - p]):
            return p
    return n


def _bits(bits) -> np.ndarray:
    a = np.asarray(bits)
    if a.ndim != 1 or a.size < 2:
        raise ValueError(f"bits must be a 1-D sequence of at least 2 bits, not shape {a.shape}")
    if a.dtype.kind not in "biuf" or not np.all((a == 0) | (a == 1)):
        raise ValueError("bits must hold only 0 and 1")
    return a.astype(np.int64)


def bits_waveform(t, h, ui, bits, n_before: int, n_after: int) -> tuple[np.ndarray, np.ndarray]:
    """(time, v): v(time) = sum_m a_m h(time - m ui) for m = -n_before .. len(bits) - 1 +
    n_after, the symbols of the bits continued periodically both ways; time 0 is the
    slot of bits[0]. The waveform is complete (every symbol whose response reaches it
    is in) from t[-1] - n_before ui on to t[0] + (len(bits) + n_after) ui."""
    t, h, ui = _pulse(t, h, ui)
    b = _bits(bits)
    dt = float(t[1] - t[0])
    per_ui = ui / dt
    if abs(per_ui - round(per_ui)) > 1e-6 or np.max(np.abs(np.diff(t) - dt)) > 1e-6 * dt:
        raise ValueError("t must be a uniform grid whose step divides the UI")
    per_ui = int(round(per_ui))
    p = smallest_period(b)
    ms = np.arange(-n_before, len(b) + n_after)
    a = 2.0 * b[ms % p] - 1.0
    v = np.zeros((len(ms) - 1) * per_ui + len(h))
    for i, am in enumerate(a):
        v[i * per_ui:i * per_ui + len(h)] += am * h
    time = t[0] + (np.arange(len(v)) - n_before * per_ui) * dt
    return time, v


def bits_eye(t, h, ui, bits, nphases: int = 64, max_lag: int = 4) -> dict:
    """lanemeas.measure_eye on the superposed waveform of `bits` (at least 127 bits,
    the ones compared, in the order sent): errors, lag, phase, eye_height_mv,
    eye_width_ui, as the lane measures its transistor waveform."""
    t, h, ui = _pulse(t, h, ui)
    b = _bits(bits)
    dt = float(t[1] - t[0])
    n_before = int(math.ceil((t[-1] - t[0]) / ui)) + 2
    t_pk = float(t[int(np.argmax(h))])
    n_after = max_lag + int(math.ceil((t_pk - t[0]) / ui)) + 4
    time, v = bits_waveform(t, h, ui, b, n_before, n_after)
    t_first = t_pk - 1.5 * ui
    if t_first < t[-1] - n_before * ui:
        raise ValueError("the waveform is not complete at the first sample")
    return lanemeas.measure_eye(time, v, b, t_first, ui, len(b), nphases=nphases,
                                max_lag=max_lag)
