"""Measurements of the lane: PRBS7, ngspice wrdata files, bit errors, eye, energy.

The lane bench runs ngspice on the whole transmitter, writes the far-end
differential voltage and the supply currents with `wrdata`, and hands them to
these functions. They are product code: each is written to read like its
definition, and every bad input raises ValueError with the reason; none of
them returns a number for an input it cannot measure.

Units are SI throughout (seconds, volts, amperes, bits per second), except
where a name says otherwise (`eye_height_mv`, `eye_width_ui`, `phase_s`,
`energy_pj_per_bit`).

The eye height is taken at the centre of the open phases: at one sampling
phase, the middle of the widest run of adjacent error-free phases, and not at
the phase where the eye is tallest (on a sloped eye the two differ).

Nothing here plots except `plot_eye`, which draws a picture from the same
waveform and computes no figure.
"""
from __future__ import annotations

from numbers import Integral, Real
from pathlib import Path

import numpy as np

PRBS7_PERIOD = 127
# Floors below which there is nothing to measure (measure_eye, energy_pj_per_bit).
# The far end's peak-to-peak over the sampled window: a fifth of the smallest eye
# height the specification allows (100 mVppd); a stopped driver or a dead channel
# leaves microvolts.
MIN_SWING_V = 0.020
# The mean current of each supply over the energy window: the IP's supplies draw
# milliamperes; a supply that delivers nothing (or is read with the wrong sign)
# is not measured.
MIN_SUPPLY_CURRENT_A = 1e-6


# --------------------------------------------------------------------- checks

def _count(value, name: str, minimum: int) -> int:
    """An integer count of at least `minimum`, or ValueError."""
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, not {value}")
    return int(value)


def _number(value, name: str, positive: bool = False) -> float:
    """A finite real number (strictly positive if asked), or ValueError."""
    if isinstance(value, bool) or not isinstance(value, Real) or not np.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return float(value)


def _waveform(t, v, vname: str = "v") -> tuple[np.ndarray, np.ndarray]:
    """A time axis (strictly increasing, at least 2 points) and values on it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError(f"t must be a 1-D array of at least 2 times, not shape {t.shape}")
    if v.shape != t.shape:
        raise ValueError(f"{vname} has shape {v.shape} but t has shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise ValueError("t holds NaN or infinite values")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{vname} holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        k = int(np.argmin(np.diff(t) > 0))
        raise ValueError(f"t is not strictly increasing at index {k + 1} "
                         f"({t[k]!r} then {t[k + 1]!r})")
    return t, v


def _bits(b, name: str) -> np.ndarray:
    """A 1-D sequence of 0/1 values as uint8, or ValueError."""
    a = np.asarray(b)
    if a.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence of bits, not shape {a.shape}")
    if a.dtype.kind not in "biuf":
        raise ValueError(f"{name} must hold the numbers 0 and 1, not {a.dtype}")
    if not np.all((a == 0) | (a == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return a.astype(np.uint8)


# ---------------------------------------------------------------------- PRBS7

def prbs7(nbits: int, seed: int = 0x7F) -> np.ndarray:
    """The first `nbits` bits of PRBS7, polynomial x^7 + x^6 + 1, as uint8 0/1.

    Definition: b[n] = b[n-6] XOR b[n-7]. The 7-bit `seed` holds the seven
    bits before b[0]: bit 0 of the seed (its least significant bit) is b[-1],
    the most recent, and bit 6 is b[-7]. The output is the new bit b[n], in the
    order sent: element 0 is sent first. It is the usual shift register with
    the new bit, s6 XOR s7, shifted in at stage 1 and put out at the same time.

    So the seed that continues a sequence is its last seven bits read as a
    binary number with the last bit as the least significant one. From the
    all-ones seed 0x7F the sequence starts 0000001 0000011 0000101 0001111.
    The sequence repeats every 127 bits and holds 64 ones per period.

    A zero seed (the register's locked state) or one outside 1..127 raises.
    """
    nbits = _count(nbits, "nbits", 0)
    seed = _count(seed, "seed", 0)
    if seed == 0 or seed > 0x7F:
        raise ValueError(f"the PRBS7 seed must be a nonzero 7-bit number (1..127), not {seed}")
    history = [(seed >> (6 - j)) & 1 for j in range(7)]   # b[-7] ... b[-1]
    out = np.empty(nbits, dtype=np.uint8)
    for n in range(nbits):
        bit = history[-6] ^ history[-7]                     # b[n-6] XOR b[n-7]
        out[n] = bit
        history = history[1:] + [bit]
    return out


# -------------------------------------------------------------------- wrdata

def read_wrdata(path, names) -> dict[str, np.ndarray]:
    """Read a text file that ngspice's `wrdata FILE v1 v2 ...` wrote.

    ngspice writes one row per time point and, for each vector, a pair of
    columns: the time, then the vector's value (the time column repeats before
    each value column). `names` are the keys to give the vectors, in the order
    they were given to wrdata; they are not read from the file (write it with
    `wr_vecnames` unset, the default, and without `wr_singlescale`).

    Returns {"time": t, names[0]: v0, names[1]: v1, ...} as float arrays.

    Raises ValueError on: a missing or unreadable file; a row whose column
    count is not 2 x len(names); text that is not a number; NaN or infinite
    values; fewer than 2 rows; time columns that are not identical (bit for
    bit: ngspice prints one time vector the same way each time); time that is
    not strictly increasing.
    """
    if isinstance(names, str):
        raise ValueError("names must be a list of vector names, not one string")
    names = list(names)
    if not names:
        raise ValueError("names is empty: give the names of the vectors written")
    if len(set(names)) != len(names):
        raise ValueError(f"names repeat a name: {names}")
    if "time" in names:
        raise ValueError('"time" is the key of the time axis and cannot be a vector name')
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"no wrdata file {path}") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"cannot read wrdata file {path}: {exc}") from None

    ncol = 2 * len(names)
    rows = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != ncol:
            raise ValueError(f"{path}:{lineno}: {len(fields)} columns, expected {ncol} "
                             f"(a time and a value column for each of {len(names)} vectors)")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise ValueError(f"{path}:{lineno}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows of data, at least 2 are needed")
    data = np.array(rows)
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argmax(bad.any(axis=1)))
        raise ValueError(f"{path}: NaN or infinite value in data row {row + 1}")
    time = data[:, 0]
    for j in range(1, len(names)):
        if not np.array_equal(data[:, 2 * j], time):
            raise ValueError(f"{path}: the time column of vector {names[j]!r} "
                             f"differs from the first one")
    steps = np.diff(time)
    if not np.all(steps > 0):
        row = int(np.argmin(steps > 0)) + 1
        raise ValueError(f"{path}: time is not strictly increasing at data row {row + 1}")
    out = {"time": time}
    for j, name in enumerate(names):
        out[name] = data[:, 2 * j + 1].copy()
    return out


# ------------------------------------------------------------------ sampling

def sample(t, v, times) -> np.ndarray:
    """v(t) linearly interpolated at `times` (a number or an array of them).

    Raises ValueError if any time lies outside [t[0], t[-1]]: nothing is
    extrapolated.
    """
    t, v = _waveform(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("times holds NaN or infinite values")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"times from {times.min()!r} to {times.max()!r} s fall outside "
                         f"the waveform, {t[0]!r} to {t[-1]!r} s")
    return np.asarray(np.interp(times, t, v))


# -------------------------------------------------------------------- latency

def find_latency(sent, rx, max_lag: int) -> tuple[int, int]:
    """The lag, in whole bits, between the bits sent and the bits received.

    `sent` is the sequence sent, in order; `rx` is the sequence of bits sliced
    at the far end, in order. For a lag L (0 <= L <= max_lag) the pairs
    compared are rx[k] and sent[k - L], over the whole overlap: k from L to
    L + n(L) - 1 with n(L) = min(len(rx) - L, len(sent)).

    The agreement of a lag is the correlation of the +-1 sequences over its
    whole overlap, the sum of (2 rx[k] - 1)(2 sent[k - L] - 1): +1 for each
    pair that agrees, -1 for each that differs, so n(L) - 2 x errors(L). The
    lag returned is the one with the most agreement (the smallest such lag
    on a tie), with its number of errors (pairs that differ). No polarity is
    flipped: an inverted lane gives many errors.

    The correlation is not divided by the overlap: where overlaps differ, the
    lag that explains more bits wins, so that a shorter overlap that happens
    to miss the errors does not hide them. A PRBS7 repeats every 127 bits, so
    with equal overlaps lags that differ by 127 agree equally and the
    smallest is returned.

    Raises ValueError if an overlap is shorter than 127 bits (one PRBS7
    period), or on a bad input.
    """
    sent = _bits(sent, "sent")
    rx = _bits(rx, "rx")
    max_lag = _count(max_lag, "max_lag", 0)
    shortest = min(len(rx) - max_lag, len(sent))
    if shortest < PRBS7_PERIOD:
        raise ValueError(f"the overlap of sent ({len(sent)} bits) and rx ({len(rx)} bits) "
                         f"at lag {max_lag} is {max(shortest, 0)} bits, shorter than "
                         f"{PRBS7_PERIOD}")
    s = 2 * sent.astype(np.int64) - 1
    r = 2 * rx.astype(np.int64) - 1
    best = None
    for lag in range(max_lag + 1):
        n = min(len(rx) - lag, len(sent))
        correlation = int(np.dot(r[lag:lag + n], s[:n]))
        errors = (n - correlation) // 2
        if best is None or correlation > best[0]:
            best = (correlation, lag, errors)
    return best[1], best[2]


# ------------------------------------------------------------------------ eye

def _runs(candidate: np.ndarray, lags: np.ndarray) -> list[tuple[int, int]]:
    """Circular runs of candidate phases over which the lag stays the same.

    Phases j and j+1 belong to one run when both are candidates and have the
    same lag. Across the end of the UI (phase nphases-1, then phase 0 of the
    next bit) the bit index moves on by one, so the same received bit has a
    lag one larger at phase 0: there the condition is lags[0] == lags[-1] + 1.
    Returns (first phase index, number of phases) for each run.
    """
    n = len(candidate)
    linked = np.zeros(n, dtype=bool)          # linked[j]: j and j+1 (mod n) in one run
    for j in range(n):
        nxt = (j + 1) % n
        step = 1 if nxt == 0 else 0
        linked[j] = candidate[j] and candidate[nxt] and lags[nxt] == lags[j] + step
    if linked.all():                          # cannot happen (the lag would have to grow
        raise ValueError("the lags of the phases are inconsistent")   # round the UI)
    start = (int(np.argmin(linked)) + 1) % n  # the phase after a break
    runs = []
    j = 0
    while j < n:
        k = (start + j) % n
        if not candidate[k]:
            j += 1
            continue
        length = 1
        while j + length < n and linked[(start + j + length - 1) % n]:
            length += 1
        runs.append((k, length))
        j += length
    return runs


def _at_phase(t, v, sent, t_first, ui, nbits, max_lag, phase):
    """Errors, lag and eye height (V) of the stream sampled at one phase."""
    times = t_first + np.arange(nbits + max_lag) * ui + phase
    vs = sample(t, v, times)
    rx = (vs > 0).astype(np.uint8)
    lag, errors = find_latency(sent, rx, max_lag)
    vc = vs[lag:lag + nbits]
    ones = sent == 1
    height = float(vc[ones].min() - vc[~ones].max())
    return errors, lag, height


def measure_eye(t, v, sent, t_first, ui, nbits, nphases=64, max_lag=PRBS7_PERIOD - 1,
                min_swing=MIN_SWING_V, allow_zero_lag=False) -> dict:
    """Errors, latency, sampling phase, eye height and eye width of the far end.

    `v` is the far-end differential voltage on the time axis `t`; `sent` the
    bits sent, in order. The first `nbits` bits of `sent` are the ones
    compared. For a phase p in [0, ui), bit k of the received stream is v
    sampled at t_first + k*ui + p, for k = 0 .. nbits + max_lag - 1, and
    sliced at 0 V (v > 0 is a 1). Its lag L and its errors come from
    find_latency(sent[:nbits], rx, max_lag), so that sent bit j is compared
    with received bit j + L: every lag compares the same `nbits` bits. The
    waveform must therefore cover t_first to t_first + (nbits + max_lag) * ui.
    The lag differs by one bit between phases either side of the bit's edge:
    choose t_first at least one bit before sent[0] arrives and max_lag at
    least one bit above the latency, so that every phase finds its lag within
    0 .. max_lag. The default max_lag, 126, covers every shift of a PRBS7.

    At each of the `nphases` phases p = j * ui / nphases:
      errors(p), lag(p), and the eye height h(p) = min of v over the compared
      bits sent as 1 minus max of v over the compared bits sent as 0.
    A phase is open when it has zero errors and h(p) > 0 (with a 0 V slicer
    zero errors already gives h(p) > 0; the test on h is the definition's).
    The open run is the widest circular run
    (over the UI, through its end into the next bit) of adjacent open phases
    with the same lag; a lag that changes between two open phases ends a run
    there, so the lag is the same over the run that is reported. Equal widths:
    the run that starts at the lowest phase index. If no phase is open, the
    same rule picks the widest run of the phases with the fewest errors.

    The sampling phase `phase_s` is the centre of that run (in [0, ui); it may
    lie halfway between two phase points), and `errors`, `lag` and
    `eye_height_mv` (1000 x h, negative when the eye is closed) are measured
    again at phase_s: the eye height is taken at the centre of the open phases,
    not at the phase where h(p) is largest. `eye_width_ui` is the number of
    phases in the open run divided by nphases, so its resolution is one phase
    step; it is 0 when no phase is open. `bits` is nbits, the bits compared.

    It raises ValueError, rather than return a figure, where it cannot measure:
    - the far end does not toggle: v's peak-to-peak over the sampled window
      (t_first to its end) is below `min_swing` (V, default MIN_SWING_V, 20 mV),
      or the bits sliced at phase_s over the compared bits are all one value;
    - the lag at phase_s lies at an edge of the window searched: lag == max_lag
      (the true latency may lie beyond it), or lag == 0 unless allow_zero_lag
      (with t_first at least one bit before sent[0] arrives, as above, the lag is
      at least 1, and 0 means the first bits arrived before t_first). The
      returned lag therefore needs no further check.
    """
    t, v = _waveform(t, v)
    sent = _bits(sent, "sent")
    t_first = _number(t_first, "t_first")
    ui = _number(ui, "ui", positive=True)
    nbits = _count(nbits, "nbits", PRBS7_PERIOD)
    nphases = _count(nphases, "nphases", 1)
    max_lag = _count(max_lag, "max_lag", 1)
    min_swing = _number(min_swing, "min_swing", positive=True)
    if not isinstance(allow_zero_lag, bool):
        raise ValueError(f"allow_zero_lag must be True or False, not {allow_zero_lag!r}")
    if len(sent) < nbits:
        raise ValueError(f"sent holds {len(sent)} bits, fewer than nbits = {nbits}")
    sent = sent[:nbits]
    if sent.all() or not sent.any():
        raise ValueError("the compared bits are all the same: no eye can be measured")
    t_last = t_first + (nbits + max_lag) * ui
    if t_first < t[0] or t_last > t[-1]:
        raise ValueError(f"sampling {nbits} + {max_lag} bits from t_first = {t_first!r} s "
                         f"needs the waveform from {t_first!r} to {t_last!r} s; "
                         f"it covers {t[0]!r} to {t[-1]!r} s")
    inside = (t >= t_first) & (t <= t_last)
    window = np.concatenate([sample(t, v, [t_first, t_last]), v[inside]])
    swing = float(window.max() - window.min())
    if swing < min_swing:
        raise ValueError(f"the far end does not toggle: its peak-to-peak from {t_first!r} to "
                         f"{t_last!r} s is {swing * 1e3:.3g} mV, below the floor of "
                         f"{min_swing * 1e3:.3g} mV")

    phases = np.arange(nphases) * ui / nphases
    errors = np.empty(nphases, dtype=np.int64)
    lags = np.empty(nphases, dtype=np.int64)
    heights = np.empty(nphases)
    for j, p in enumerate(phases):
        errors[j], lags[j], heights[j] = _at_phase(t, v, sent, t_first, ui, nbits, max_lag, p)

    is_open = (errors == 0) & (heights > 0)
    candidate = is_open if is_open.any() else errors == errors.min()
    runs = _runs(candidate, lags)
    first, length = max(runs, key=lambda run: (run[1], -run[0]))
    phase_s = float(((first + (length - 1) / 2) * ui / nphases) % ui)
    width_ui = length / nphases if is_open.any() else 0.0

    err, lag, height = _at_phase(t, v, sent, t_first, ui, nbits, max_lag, phase_s)
    rx = sample(t, v, t_first + (lag + np.arange(nbits)) * ui + phase_s) > 0
    if rx.all() or not rx.any():
        raise ValueError(f"the far end does not toggle: the {nbits} bits sliced at the "
                         f"sampling phase are all {int(rx[0])}")
    if lag == max_lag or (lag == 0 and not allow_zero_lag):
        raise ValueError(f"the lag found, {lag}, lies at the edge of the window searched "
                         f"(0 .. {max_lag}): the latency may lie outside it; move t_first "
                         f"or widen max_lag")
    return {
        "errors": int(err),
        "bits": nbits,
        "lag": int(lag),
        "phase_s": phase_s,
        "eye_height_mv": 1000.0 * height,
        "eye_width_ui": float(width_ui),
    }


def _linear_runs(flags: np.ndarray) -> list[tuple[int, int]]:
    """(first index, length) of each run of True in flags, in order (not circular)."""
    runs, j, n = [], 0, len(flags)
    while j < n:
        if not flags[j]:
            j += 1
            continue
        k = j
        while k < n and flags[k]:
            k += 1
        runs.append((j, k - j))
        j = k
    return runs


def measure_eye_fixed(t, v, sent, t_window, ui, nbits, nphases=64,
                      min_swing=MIN_SWING_V, min_bits=None) -> dict:
    """Errors, sampling phase, eye height and width of the far end at a FIXED latency.

    Sent bit k (k = 0 .. nbits-1, the first nbits of `sent`) is compared with v sampled
    at t_window + k*ui + p and sliced at 0 V (v > 0 is a 1): the latency is given by
    t_window and is not searched; only the sampling phase p is, within one UI,
    0 <= p < ui. A stream that arrives a whole bit early or late is compared with the
    wrong bits and shows errors.

    The phases scanned are p_j = j * ui / nphases for j = -nphases .. 2 nphases - 1
    (from one UI before the window to one UI after it), each with errors(p) and
    h(p) = min of v over the bits sent as 1 minus max over the bits sent as 0, at the
    same fixed bit assignment; a phase is open when errors(p) == 0 and h(p) > 0. The
    scan reaches beyond the window only so that the window's edges do not cut the eye's
    width; the sampling phase must lie inside it:
    - if any phase of the window is open: the open runs (adjacent open phases, not
      circular) that hold an open phase of the window; the widest (equal widths: the
      earliest). Its centre is the sampling phase phase_s, which must lie within
      [0, ui): if it does not, the eye sits more than half a UI from the window and
      ValueError is raised (the latency given is off). eye_width_ui is the run's number
      of phases / nphases; a run that reaches an end of the scan raises (an eye wider
      than a UI is not a PRBS eye).
    - if no phase of the window is open: the widest run of the window's phases with the
      fewest errors gives phase_s (its centre), and eye_width_ui is 0.
    errors and eye_height_mv (1000 x h, negative when closed) are measured again at
    phase_s. The waveform must cover t_window - ui to t_window + (nbits + 2) * ui.

    nbits must be at least one PRBS7 period (127) unless min_bits lowers the floor (a
    shortened run while debugging, never a figure of record).
    Raises ValueError on bad input, a far end that does not toggle (peak-to-peak below
    min_swing over the sampled span, or the bits sliced at phase_s all one value), or a
    waveform that does not cover the span.
    Returns errors, bits, phase_s (s, in [0, ui)), eye_height_mv, eye_width_ui.
    """
    t, v = _waveform(t, v)
    sent = _bits(sent, "sent")
    t_window = _number(t_window, "t_window")
    ui = _number(ui, "ui", positive=True)
    floor = PRBS7_PERIOD if min_bits is None else _count(min_bits, "min_bits", 2)
    nbits = _count(nbits, "nbits", floor)
    nphases = _count(nphases, "nphases", 2)
    min_swing = _number(min_swing, "min_swing", positive=True)
    if len(sent) < nbits:
        raise ValueError(f"sent holds {len(sent)} bits, fewer than nbits = {nbits}")
    sent = sent[:nbits]
    if sent.all() or not sent.any():
        raise ValueError("the compared bits are all the same: no eye can be measured")
    t0 = t_window - ui
    t1 = t_window + (nbits + 2) * ui
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"sampling {nbits} bits from t_window = {t_window!r} s needs the "
                         f"waveform from {t0!r} to {t1!r} s; it covers {t[0]!r} to "
                         f"{t[-1]!r} s")
    inside = (t >= t0) & (t <= t1)
    window = np.concatenate([sample(t, v, [t0, t1]), v[inside]])
    swing = float(window.max() - window.min())
    if swing < min_swing:
        raise ValueError(f"the far end does not toggle: its peak-to-peak from {t0!r} to "
                         f"{t1!r} s is {swing * 1e3:.3g} mV, below the floor of "
                         f"{min_swing * 1e3:.3g} mV")
    ones = sent == 1
    k = np.arange(nbits)

    def at(p):
        vs = sample(t, v, t_window + k * ui + p)
        err = int(np.count_nonzero((vs > 0).astype(np.uint8) != sent))
        return err, float(vs[ones].min() - vs[~ones].max())

    js = np.arange(-nphases, 2 * nphases)
    errors = np.empty(len(js), dtype=np.int64)
    heights = np.empty(len(js))
    for i, j in enumerate(js):
        errors[i], heights[i] = at(j * ui / nphases)
    in_win = (js >= 0) & (js < nphases)
    is_open = (errors == 0) & (heights > 0)
    step = ui / nphases
    if (is_open & in_win).any():
        runs = [r for r in _linear_runs(is_open) if in_win[r[0]:r[0] + r[1]].any()]
        first, length = max(runs, key=lambda r: (r[1], -r[0]))
        if first == 0 or first + length == len(js):
            raise ValueError("the open eye reaches an end of the scan (three UI): not a "
                             "PRBS eye")
        phase = (js[first] + (length - 1) / 2) * step
        if not 0 <= phase < ui:
            raise ValueError(f"the open eye's centre lies {phase / ui:+.2f} UI from the "
                             "window of the fixed latency: the latency given is off by "
                             "more than half a bit")
        width = length / nphases
    else:
        cand = in_win & (errors == errors[in_win].min())
        first, length = max(_linear_runs(cand), key=lambda r: (r[1], -r[0]))
        phase = (js[first] + (length - 1) / 2) * step
        width = 0.0
    err, height = at(phase)
    rx = sample(t, v, t_window + k * ui + phase) > 0
    if rx.all() or not rx.any():
        raise ValueError(f"the far end does not toggle: the {nbits} bits sliced at the "
                         f"sampling phase are all {int(rx[0])}")
    return {"errors": err, "bits": nbits, "phase_s": float(phase),
            "eye_height_mv": 1000.0 * height, "eye_width_ui": float(width)}


# --------------------------------------------------------------------- energy

def _window_mean(t: np.ndarray, y: np.ndarray, t_start: float, t_stop: float) -> float:
    """Mean of y over [t_start, t_stop]: trapezoidal integral (y at the window's ends
    interpolated linearly) over the window's length."""
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    yw = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    return float(np.sum((yw[1:] + yw[:-1]) / 2 * np.diff(tw)) / (t_stop - t_start))


def energy_pj_per_bit(t, currents, voltages, t_start, t_stop, bitrate,
                      min_current=MIN_SUPPLY_CURRENT_A) -> float:
    """Energy per bit in pJ: the mean supply power over a window over the bit rate.

    `currents` and `voltages` are dicts by supply name (the same names in
    both). A current is the current delivered by the supply INTO the IP,
    positive when the IP draws power. An ngspice voltage source's current
    i(vsrc) is positive flowing into its + terminal, through the source, so a
    supply that delivers current reads negative: pass -i(vsrc). A voltage is
    an array on `t` or a constant number.

    Power p(t) = sum over supplies of v_k(t) * i_k(t) on the given samples.
    The energy is the trapezoidal integral of p over [t_start, t_stop], with
    p at the window's ends interpolated linearly between the samples around
    them; the mean power is that energy over (t_stop - t_start); the result
    is mean power / bitrate, in pJ.

    Raises ValueError on an empty window (t_stop <= t_start), a window outside
    the data, names missing from either dict, a non-positive bit rate, bad
    arrays, a supply whose mean current over the window is below
    `min_current` (A, default MIN_SUPPLY_CURRENT_A, 1 uA: zero, or of the wrong
    sign, usually a current passed as i(vsrc)), a supply whose mean voltage over
    the window is not positive, or a negative mean power.
    """
    if not isinstance(currents, dict) or not isinstance(voltages, dict):
        raise ValueError("currents and voltages must be dicts by supply name")
    if not currents:
        raise ValueError("currents is empty: name at least one supply")
    missing_v = sorted(set(currents) - set(voltages))
    missing_i = sorted(set(voltages) - set(currents))
    if missing_v:
        raise ValueError(f"no voltage given for supply {', '.join(map(str, missing_v))}")
    if missing_i:
        raise ValueError(f"no current given for supply {', '.join(map(str, missing_i))}")
    t = np.asarray(t, dtype=float)
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    bitrate = _number(bitrate, "bitrate", positive=True)
    min_current = _number(min_current, "min_current", positive=True)
    power = np.zeros_like(t)
    checked = False
    for name, i in currents.items():
        t, i = _waveform(t, i, f"current {name!r}")
        volt = voltages[name]
        if np.ndim(volt) == 0:
            volt = np.full_like(t, _number(volt, f"voltage {name!r}"))
        t, volt = _waveform(t, volt, f"voltage {name!r}")
        if not checked:
            if t_stop <= t_start:
                raise ValueError(f"empty window: t_stop {t_stop!r} s is not after "
                                 f"t_start {t_start!r} s")
            if t_start < t[0] or t_stop > t[-1]:
                raise ValueError(f"window {t_start!r} to {t_stop!r} s falls outside the data, "
                                 f"{t[0]!r} to {t[-1]!r} s")
            checked = True
        i_mean = _window_mean(t, i, t_start, t_stop)
        if i_mean < min_current:
            raise ValueError(f"supply {name!r} delivers a mean current of {i_mean!r} A over "
                             f"the window, below the floor of {min_current!r} A: zero, or of "
                             f"the wrong sign (a current passed as i(vsrc) rather than "
                             f"-i(vsrc)?)")
        v_mean = _window_mean(t, volt, t_start, t_stop)
        if not v_mean > 0:
            raise ValueError(f"supply {name!r} has a mean voltage of {v_mean!r} V over the "
                             f"window: not a supply")
        power = power + volt * i
    mean_power = _window_mean(t, power, t_start, t_stop)
    if mean_power < 0:
        raise ValueError(f"negative mean power {mean_power!r} W: is a current passed as "
                         f"i(vsrc) rather than -i(vsrc)?")
    return mean_power / bitrate * 1e12


# ----------------------------------------------------------------------- plot

def plot_eye(t, v, t_first, ui, nbits, path, title) -> Path:
    """Draw a 2-UI eye diagram of v into the PNG `path` (matplotlib, Agg).

    Trace k is v over [t_first + k*ui, t_first + (k+2)*ui], for k = 0 .. nbits-1,
    drawn against the time within that window in ps, v in mV. The waveform
    must cover t_first to t_first + (nbits + 1) * ui. Passing measure_eye's
    t_first + phase_s puts the sampling instant in the middle of the picture.
    Computes no figure. Returns the path written.
    """
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.collections import LineCollection
    from matplotlib.figure import Figure

    t, v = _waveform(t, v)
    t_first = _number(t_first, "t_first")
    ui = _number(ui, "ui", positive=True)
    nbits = _count(nbits, "nbits", 1)
    x = np.linspace(0.0, 2 * ui, 201)
    starts = t_first + np.arange(nbits) * ui
    traces = sample(t, v, starts[:, None] + x[None, :]) * 1000.0
    xs = np.broadcast_to(x * 1e12, traces.shape)
    segments = np.stack([xs, traces], axis=-1)

    fig = Figure(figsize=(6.4, 4.0), dpi=100)
    FigureCanvasAgg(fig)
    ax = fig.add_subplot()
    ax.add_collection(LineCollection(segments, linewidths=0.6, colors="tab:blue",
                                     alpha=max(0.05, min(0.6, 20.0 / nbits))))
    ax.axhline(0.0, color="0.5", linewidth=0.5)
    ax.set_xlim(0.0, 2 * ui * 1e12)
    span = max(float(np.abs(traces).max()), 1e-3)
    ax.set_ylim(-1.1 * span, 1.1 * span)
    ax.set_xlabel("time within two unit intervals (ps)")
    ax.set_ylabel("differential voltage (mV)")
    ax.set_title(str(title), fontsize=9)
    ax.grid(True, linewidth=0.3)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, format="png")
    return path


# ------------------------------------------------------------------ bias lines settling
# (benches/power_up.py and benches/lane.py)
SETTLE_PCT = 2.0          # a line is settled within this of its settled value
AVG_WINDOW = 400e-12      # running mean over one 2.5 GHz period (the clock-rate ripple)
END_WINDOW = 1.0e-9       # the settled value's check over the run's last ns


def _check(t, v) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or len(t) < 3:
        raise ValueError("time and waveform must be equal 1-D arrays of 3 or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("NaN or infinite samples")
    if np.any(np.diff(t) <= 0):
        raise ValueError("the time axis is not strictly rising")
    return t, v


def running_mean(t, v, window: float = AVG_WINDOW) -> tuple[np.ndarray, np.ndarray]:
    """The mean of v over [tc - window / 2, tc + window / 2] (trapezoids on the samples),
    at every sample time tc whose window lies within the run."""
    t, v = _check(t, v)
    if not window > 0 or window >= t[-1] - t[0]:
        raise ValueError(f"window {window} s must be positive and shorter than the run")
    integ = np.concatenate([[0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)])
    eps = 1e-6 * window                       # sample times that sit on the window's edge
    keep = (t - window / 2 >= t[0] - eps) & (t + window / 2 <= t[-1] + eps)
    tc = t[keep]
    hi = np.interp(np.minimum(tc + window / 2, t[-1]), t, integ)
    lo = np.interp(np.maximum(tc - window / 2, t[0]), t, integ)
    return tc, (hi - lo) / window


def settled_value(t, v, window: float = AVG_WINDOW) -> float:
    """The line's mean over its last `window` (its settled value at the run's end)."""
    tc, m = running_mean(t, v, window)
    return float(m[-1])


def settle_time(t, v, pct: float = SETTLE_PCT, window: float = AVG_WINDOW,
                span: float = END_WINDOW, strict: bool = True) -> float:
    """The time from which the running mean stays within pct % of the settled value
    (the first sample time of the mean if it always does). Refused: a settled value of
    0 V (a line that is off), and a line that leaves its band within the run's last
    `span` (the run is too short to call it settled)."""
    tc, m = running_mean(t, v, window)
    end = m[-1]
    if abs(end) < 1e-3:
        raise ValueError(f"settled value {end:.3g} V: the line is off")
    out = np.nonzero(np.abs(m - end) > pct / 100 * abs(end))[0]
    if len(out) == 0:
        return float(tc[0])
    t_s = float(tc[min(out[-1] + 1, len(tc) - 1)])
    if strict and t_s > tc[-1] - span:
        raise ValueError(f"the line settles at {t_s * 1e9:.3f} ns, within the run's last "
                         f"{span * 1e9:.1f} ns: the run is too short")
    return t_s
