"""Tests of the lane's measurement code (benches/lanemeas.py).

Every signal here is synthetic, with an answer known from its construction:
no simulator runs. The NRZ waveforms are piecewise linear, with each zero
crossing placed exactly, so the open width, the eye centre, the latency and
the eye height are known to the sample.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lanemeas as lm  # noqa: E402

UI = 100e-12
NPHASES = 64
STEP = UI / NPHASES
NBITS = 254                      # two PRBS7 periods compared
MAX_LAG = 126


# ------------------------------------------------------------------ helpers

def nrz(sent, delay, amp=0.25, isi=0.05, offset=0.01, jitter=10e-12, edge=20e-12,
        levels=None, notch=None, pre=10, post=None):
    """A piecewise-linear NRZ waveform of `sent`, bit j over [delay + j*UI, +UI).

    Level of a bit: amp*s[n] + isi*s[n-1] + offset, with s = +-1 (so the first
    post-cursor is `isi`). `levels` overrides the level of chosen sent bits.
    Each change of sign crosses 0 V exactly at the bit boundary + jitter for a
    rise and - jitter for a fall, on ramps `edge` long (0 to 100 %) about that
    crossing. `pre` alternating bits come before sent[0] and `post` after the end.
    `notch` = (a, w): in every bit, v has the wrong sign over [a, a + w] from
    the bit's nominal start (0 V exactly at both ends).
    """
    sent = np.asarray(sent)
    if post is None:
        post = 4
    w = np.concatenate([np.arange(pre) % 2, sent, np.arange(post) % 2])
    s = 2.0 * w - 1.0
    level = amp * s + isi * np.concatenate([[s[0]], s[:-1]]) + offset
    for j, value in (levels or {}).items():
        level[pre + j] = value
    t0 = delay - pre * UI
    pts = [(t0, level[0])]
    for n in range(len(w)):
        start = t0 + n * UI
        if n > 0:
            a, b = level[n - 1], level[n]
            if np.sign(a) != np.sign(b):
                cross = start + (jitter if b > 0 else -jitter)
                pts += [(cross - edge / 2, a), (cross, 0.0), (cross + edge / 2, b)]
            else:
                pts += [(start - edge / 2, a), (start + edge / 2, b)]
        if notch is not None:
            na, nw = notch
            e = 2e-12
            L = level[n]
            pts += [(start + na - e, L), (start + na, 0.0), (start + na + e, -L / 2),
                    (start + na + nw - e, -L / 2), (start + na + nw, 0.0),
                    (start + na + nw + e, L)]
    pts.append((t0 + len(w) * UI, level[-1]))
    t, v = np.array(pts).T
    assert np.all(np.diff(t) > 0)
    return t, v


def circular_distance(a, b, period=UI):
    d = (a - b) % period
    return min(d, period - d)


@pytest.fixture(scope="module")
def sent():
    return lm.prbs7(NBITS + MAX_LAG + 20)


# ------------------------------------------------------------------- prbs7

def test_prbs7_first_bits_from_the_recurrence():
    # b[n] = b[n-6] XOR b[n-7], seed 0x7F: b[-7..-1] all 1. Worked by hand:
    # b[0..5] = 1^1 = 0; b[6] = b[0]^b[-1] = 1; b[7..11] = 0; b[12] = b[6]^b[5] = 1;
    # b[13] = b[7]^b[6] = 1; b[14..17] = 0; b[18] = b[12]^b[11] = 1; b[19] = 1^1 = 0;
    # b[20] = b[14]^b[13] = 1; b[21..23] = 0; b[24..27] = 1.
    expected = [0, 0, 0, 0, 0, 0, 1,  0, 0, 0, 0, 0, 1, 1,
                0, 0, 0, 0, 1, 0, 1,  0, 0, 0, 1, 1, 1, 1]
    assert lm.prbs7(28).tolist() == expected
    assert lm.prbs7(28).dtype == np.uint8


def test_prbs7_period_and_balance():
    b = lm.prbs7(3 * 127)
    assert np.array_equal(b[:127], b[127:254])
    assert np.array_equal(b[:127], b[254:])
    assert int(b[:127].sum()) == 64
    windows = {tuple(np.roll(b[:127], -k)[:7]) for k in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows    # every nonzero state once


def test_prbs7_seed_is_the_last_seven_bits():
    # After b[0..6] = 0000001 the register holds seed 0b0000001 = 0x01.
    assert np.array_equal(lm.prbs7(100, seed=0x01), lm.prbs7(107)[7:])
    # Any stretch continues from its last seven bits read with the last as LSB.
    b = lm.prbs7(200)
    seed = int("".join(map(str, b[43:50])), 2)
    assert np.array_equal(lm.prbs7(150, seed=seed), b[50:200])


@pytest.mark.parametrize("seed", [0, 128, -1, 1.5, True])
def test_prbs7_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        lm.prbs7(10, seed=seed)


def test_prbs7_bad_count_raises():
    with pytest.raises(ValueError):
        lm.prbs7(-1)
    with pytest.raises(ValueError):
        lm.prbs7(2.0)


# ---------------------------------------------------------------- read_wrdata

GOOD = (" 0.00000000e+00  1.00000000e+00  0.00000000e+00 -2.00000000e-02  0.00000000e+00  3.00000000e-01 \n"
        " 1.00000000e-12  1.10000000e+00  1.00000000e-12 -2.10000000e-02  1.00000000e-12  3.10000000e-01 \n"
        " 3.00000000e-12  1.20000000e+00  3.00000000e-12 -2.20000000e-02  3.00000000e-12  3.20000000e-01 \n")
NAMES = ["v(farp,farn)", "i(vvcc)", "i(vvdd)"]


def write(tmp_path, text, name="w.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_wrdata_good_file(tmp_path):
    d = lm.read_wrdata(write(tmp_path, GOOD), NAMES)
    assert list(d) == ["time"] + NAMES
    assert np.array_equal(d["time"], [0.0, 1e-12, 3e-12])
    assert np.array_equal(d["v(farp,farn)"], [1.0, 1.1, 1.2])
    assert np.array_equal(d["i(vvcc)"], [-0.02, -0.021, -0.022])
    assert np.array_equal(d["i(vvdd)"], [0.3, 0.31, 0.32])


def garble(row, col, text):
    lines = GOOD.splitlines()
    fields = lines[row].split()
    if text is None:
        del fields[col]
    else:
        fields[col] = text
    lines[row] = " ".join(fields)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("text, why", [
    (garble(1, 5, None), "missing column"),
    (GOOD.replace(" 3.00000000e-12  1.2", " 3.00000000e-12  abc", 1), "text"),
    (garble(2, 3, "nan"), "NaN"),
    (garble(2, 1, "inf"), "infinite"),
    (garble(2, 0, "5e-13").replace("3.00000000e-12", "5e-13"), "decreasing time"),
    (garble(1, 2, "1.5e-12"), "time columns disagree"),
    (GOOD.splitlines()[0] + "\n", "one row"),
    ("", "empty file"),
    ("time v(farp,farn) time i(vvcc) time i(vvdd)\n" + GOOD, "header line"),
    (GOOD + " 1 2 3\n", "short last row"),
])
def test_read_wrdata_garbled_raises(tmp_path, text, why):
    with pytest.raises(ValueError):
        lm.read_wrdata(write(tmp_path, text), NAMES)


def test_read_wrdata_wrong_names_and_missing_file(tmp_path):
    path = write(tmp_path, GOOD)
    with pytest.raises(ValueError):
        lm.read_wrdata(path, NAMES[:2])           # 6 columns, 2 names
    with pytest.raises(ValueError):
        lm.read_wrdata(path, [])
    with pytest.raises(ValueError):
        lm.read_wrdata(path, "v(out)")
    with pytest.raises(ValueError):
        lm.read_wrdata(path, ["a", "a", "b"])
    with pytest.raises(ValueError):
        lm.read_wrdata(tmp_path / "absent.txt", NAMES)


# --------------------------------------------------------------------- sample

def test_sample_interpolates_and_refuses_to_extrapolate():
    t = np.array([0.0, 1e-12, 2e-12])
    v = np.array([0.0, 10.0, 4.0])
    got = lm.sample(t, v, [0.0, 0.5e-12, 1.25e-12, 2e-12])
    assert np.allclose(got, [0.0, 5.0, 8.5, 4.0], rtol=0, atol=1e-12)
    for bad in ([-1e-15], [2.001e-12], [np.nan]):
        with pytest.raises(ValueError):
            lm.sample(t, v, bad)
    with pytest.raises(ValueError):
        lm.sample([0.0, 2e-12, 1e-12], v, [0.5e-12])     # time not increasing
    with pytest.raises(ValueError):
        lm.sample(t, v[:2], [0.5e-12])


# --------------------------------------------------------------- find_latency

@pytest.mark.parametrize("lag", [0, 5, 120, 126])
def test_find_latency_exact_lag(lag):
    sent = lm.prbs7(300)
    junk = np.arange(lag) % 2
    rx = np.concatenate([junk, sent])[:300 + 126]
    assert lm.find_latency(sent, rx, 126) == (lag, 0)


def test_find_latency_counts_errors_and_keeps_polarity():
    sent = lm.prbs7(300)
    rx = np.concatenate([[1, 0, 1], sent])
    rx[3 + 40] ^= 1
    rx[3 + 200] ^= 1
    assert lm.find_latency(sent, rx, 20) == (3, 2)
    lag, errors = lm.find_latency(sent, 1 - rx, 20)
    assert errors > 100                            # an inverted lane does not pass


def test_find_latency_over_a_shorter_overlap():
    sent = lm.prbs7(300)
    rx = np.concatenate([[1, 1, 0, 1, 0, 0, 1], sent[:250]])
    rx[7 + 249] ^= 1                               # the last bit compared at lag 7
    assert lm.find_latency(sent, rx, 60) == (7, 1)


def test_find_latency_errors_are_not_hidden_by_a_shorter_overlap():
    sent = lm.prbs7(300)
    rx = sent.copy()
    rx[[20, 90]] ^= 1
    # lag 0: 300 pairs, 2 errors (correlation 296); lag 127: rx[127:] against sent[:173],
    # no error (correlation 173). The lag that explains more bits wins, errors and all.
    assert lm.find_latency(sent, rx, 127) == (0, 2)


def test_find_latency_periodic_tie_gives_smallest_lag():
    sent = lm.prbs7(250)
    rx = np.concatenate([[0, 1], lm.prbs7(400)])
    # lags 2 and 129 both compare 250 bits with no error
    assert lm.find_latency(sent, rx, 130) == (2, 0)


def test_find_latency_bad_inputs_raise():
    sent = lm.prbs7(200)
    with pytest.raises(ValueError):
        lm.find_latency(sent, sent, 80)            # overlap 120 bits at lag 80
    with pytest.raises(ValueError):
        lm.find_latency(sent[:100], sent, 0)
    with pytest.raises(ValueError):
        lm.find_latency(sent * 2, sent, 0)         # not 0/1
    with pytest.raises(ValueError):
        lm.find_latency(sent, sent, -1)


# ---------------------------------------------------------------- measure_eye

DELAY = 3.3 * UI + 0.37e-12     # off the phase grid; centre at phase 0.8 UI; lag 3


def test_eye_known_answer(sent):
    t, v = nrz(sent, DELAY, post=10)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    assert r["errors"] == 0
    assert r["bits"] == NBITS
    assert r["lag"] == 3
    # levels 0.25 s[n] + 0.05 s[n-1] + 0.01: weakest one 0.21 V, highest zero -0.19 V
    assert r["eye_height_mv"] == pytest.approx(400.0, rel=0.01)
    # crossings at the boundary +-10 ps: open over 80 ps of 100
    assert abs(r["eye_width_ui"] - 0.8) <= 1 / NPHASES
    assert circular_distance(r["phase_s"], (DELAY + UI / 2) % UI) <= STEP / 2 + 1e-16


@pytest.mark.parametrize("delay_ui, lag", [(3.3, 3), (17.4, 17), (17.6, 18), (0.2, 0)])
def test_eye_latency_is_the_delay_in_bits(sent, delay_ui, lag):
    # Sent bit j is seen over [delay + j UI, + UI); its centre, delay + (j + 1/2) UI, is
    # sampled as received bit k at t_first + k UI + phase with phase in [0, UI), t_first = 0:
    # so k - j, the lag, is the delay rounded to whole bits. Lag 0 is accepted only when
    # asked for (allow_zero_lag): here the bits start within the first UI by construction.
    delay = delay_ui * UI + 0.37e-12
    t, v = nrz(sent, delay, pre=25, post=30)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS, allow_zero_lag=True)
    assert r["lag"] == lag
    assert r["errors"] == 0


def test_eye_lag_at_the_edge_of_the_window_raises(sent):
    # Lag 0 unasked: the first bits arrived before t_first (the lag at the phases before
    # the bits' boundary would be -1, outside the window), so it raises by default.
    t, v = nrz(sent, 0.2 * UI + 0.37e-12, pre=25, post=30)
    with pytest.raises(ValueError, match="edge of the window"):
        lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    # Lag == max_lag: the latency may lie beyond the window searched.
    t, v = nrz(sent, 17.4 * UI + 0.37e-12, pre=25, post=30)
    assert lm.measure_eye(t, v, sent, 0.0, UI, NBITS, max_lag=18)["lag"] == 17
    with pytest.raises(ValueError, match="edge of the window"):
        lm.measure_eye(t, v, sent, 0.0, UI, NBITS, max_lag=17)
    with pytest.raises(ValueError):
        lm.measure_eye(t, v, sent, 0.0, UI, NBITS, max_lag=0)   # no inside lag at all
    with pytest.raises(ValueError):
        lm.measure_eye(t, v, sent, 0.0, UI, NBITS, allow_zero_lag=1)


def test_eye_flat_far_end_raises(sent):
    # A stopped driver or a dead channel: no figure, an error.
    t, v = nrz(sent, DELAY, post=10)
    with pytest.raises(ValueError, match="does not toggle"):
        lm.measure_eye(t, np.zeros_like(v), sent, 0.0, UI, NBITS)
    with pytest.raises(ValueError, match="does not toggle"):
        lm.measure_eye(t, np.full_like(v, 0.3), sent, 0.0, UI, NBITS)
    # 1 mVpp of seeded noise: below the 20 mV floor
    noise = np.random.default_rng(7).uniform(-0.5e-3, 0.5e-3, len(v))
    with pytest.raises(ValueError, match="does not toggle"):
        lm.measure_eye(t, noise, sent, 0.0, UI, NBITS)
    # the same waveform scaled to 16 mVpp is below the floor, to 40 mVpp above it
    scaled = v * (0.016 / np.ptp(v))
    with pytest.raises(ValueError, match="does not toggle"):
        lm.measure_eye(t, scaled, sent, 0.0, UI, NBITS)
    r = lm.measure_eye(t, v * (0.040 / np.ptp(v)), sent, 0.0, UI, NBITS)
    assert r["errors"] == 0 and r["lag"] == 3
    # a toggling far end that never crosses the slicer (0.5 V offset): all ones
    with pytest.raises(ValueError, match="all 1"):
        lm.measure_eye(t, v + 0.5, sent, 0.0, UI, NBITS)
    with pytest.raises(ValueError, match="all 0"):
        lm.measure_eye(t, v - 0.5, sent, 0.0, UI, NBITS)
    with pytest.raises(ValueError):
        lm.measure_eye(t, v, sent, 0.0, UI, NBITS, min_swing=0.0)


# A sloped eye with a known answer: ideal NRZ of +-RC_AMP through one RC pole (tau).
RC_AMP = 0.2
RC_TAU = 0.5 * UI
RC_DT = 0.1e-12
RC_NPHASES = 256


def rc_nrz(sent, delay, tau=RC_TAU, amp=RC_AMP, pre=10, post=10):
    """NRZ of +-amp, bit j over [delay + j UI, + UI), through v' = (u - v) / tau, in
    closed form: within bit n, v = u_n + (v_n - u_n) exp(-(t - t_n) / tau), with v_n
    the value at the bit's start. `pre` and `post` alternating bits either side.
    Returns (at, u, v_start, pre): at(times) evaluates v anywhere in the stretch."""
    w = np.concatenate([np.arange(pre) % 2, np.asarray(sent), np.arange(post) % 2])
    u = amp * (2.0 * w - 1.0)
    t0 = delay - pre * UI
    v_start = np.empty(len(w))
    x = u[0]
    for n in range(len(w)):
        v_start[n] = x
        x = u[n] + (x - u[n]) * np.exp(-UI / tau)

    def at(times):
        times = np.asarray(times, dtype=float)
        n = np.clip(np.floor((times - t0) / UI).astype(int), 0, len(w) - 1)
        return u[n] + (v_start[n] - u[n]) * np.exp(-(times - (t0 + n * UI)) / tau)
    return at, u, v_start, pre, t0


def test_eye_height_of_a_sloped_rc_eye_at_the_centre_of_the_open_phases(sent):
    # After a change of level from v_b (|v_b| <= amp) the RC output crosses 0 V at
    # tau ln(1 + |v_b| / amp) into the bit. Every compared bit slices right over the
    # phases from the latest crossing into a bit (a) to one UI plus the earliest
    # crossing out of it (b), so the open phases run from a to b, their centre is
    # (a + b) / 2, and the eye height there is min over ones - max over zeros of the
    # closed form at that phase. With tau = UI / 2 the eye is sloped: about 3.3 mV per
    # ps at the centre, 242 mV there against 292 mV at the bit's end and 8 mV at its
    # edges, so a height taken at another phase (the tallest, the first open one, a
    # few phase steps off) misses by far more than the tolerance below.
    delay = 3.3 * UI + 0.37e-12
    at, u, v_start, pre, t0 = rc_nrz(sent, delay)
    crossing = RC_TAU * np.log(1 + np.abs(v_start) / RC_AMP)
    changes = np.sign(v_start) != np.sign(u)                # a change of level at bit n
    into = [crossing[pre + j] for j in range(NBITS) if changes[pre + j]]
    out_of = [crossing[pre + j + 1] for j in range(NBITS) if changes[pre + j + 1]]
    a, b = max(into), UI + min(out_of)
    centre = (a + b) / 2
    sent_c = sent[:NBITS]

    def height(p):
        vs = at(delay + np.arange(NBITS) * UI + p)
        return vs[sent_c == 1].min() - vs[sent_c == 0].max()

    step = UI / RC_NPHASES
    h0 = height(centre)
    # the run of grid phases is within a step of (a, b), its centre within half a step
    tol = max(abs(height(centre + step / 2) - h0), abs(height(centre - step / 2) - h0)) + 1e-6
    assert 0.2 < h0 < 0.28 and height(UI) > h0 + 0.04            # the eye is sloped
    t = np.arange(t0, t0 + len(u) * UI, RC_DT)
    r = lm.measure_eye(t, at(t), sent, 0.0, UI, NBITS, nphases=RC_NPHASES)
    assert r["errors"] == 0
    assert r["lag"] == 4                  # bit 0's centre phase lies 4.1 UI after t_first
    assert circular_distance(r["phase_s"], (delay + centre) % UI) <= step / 2 + 1e-15
    assert abs(r["eye_width_ui"] - (b - a) / UI) <= 1 / RC_NPHASES
    assert r["eye_height_mv"] == pytest.approx(1000 * h0, abs=1000 * tol)
    assert tol < 0.001                    # the tolerance stays under 1 mV


def test_eye_open_run_across_the_end_of_the_ui(sent):
    delay = 3.4 * UI + 0.37e-12           # boundaries at phase 0.4 UI: the open run wraps
    t, v = nrz(sent, delay, post=10)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    assert circular_distance(r["phase_s"], 0.9 * UI) <= STEP / 2 + 1e-16
    assert r["lag"] == 3
    assert abs(r["eye_width_ui"] - 0.8) <= 1 / NPHASES
    assert r["eye_height_mv"] == pytest.approx(400.0, rel=0.01)


def test_eye_width_scales_with_jitter(sent):
    t, v = nrz(sent, DELAY, jitter=25e-12, edge=10e-12, post=10)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    assert abs(r["eye_width_ui"] - 0.5) <= 1 / NPHASES


@pytest.mark.parametrize("delay", [3.0 * UI + 0.37e-12, DELAY])
@pytest.mark.parametrize("notch, centre_ui, width_ui", [
    ((30e-12, 10e-12), 0.65, 0.50),       # runs 10..30 ps and 40..90 ps: the later wider
    ((60e-12, 10e-12), 0.35, 0.50),       # runs 10..60 ps and 70..90 ps: the earlier wider
])
def test_eye_picks_the_widest_run_in_either_order(sent, delay, notch, centre_ui, width_ui):
    # With the bits starting at phase 0 the runs keep their order in phase; at 0.3 UI
    # one of them wraps round the end of the UI.
    t, v = nrz(sent, delay, notch=notch, post=10)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    assert circular_distance(r["phase_s"], (delay + centre_ui * UI) % UI) <= STEP / 2 + 1e-16
    assert abs(r["eye_width_ui"] - width_ui) <= 1 / NPHASES
    assert r["errors"] == 0


def first_and_last(sent, value):
    idx = np.flatnonzero(sent[:NBITS] == value)
    return int(idx[0]), int(idx[-1])


@pytest.mark.parametrize("which", [0, 1])
def test_eye_height_takes_the_weakest_one_in_either_order(sent, which):
    j = first_and_last(sent, 1)[which]
    t, v = nrz(sent, DELAY, levels={j: 0.10}, post=10)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    assert r["eye_height_mv"] == pytest.approx(1000 * (0.10 - (-0.19)), rel=0.01)


@pytest.mark.parametrize("which", [0, 1])
def test_eye_height_takes_the_highest_zero_in_either_order(sent, which):
    j = first_and_last(sent, 0)[which]
    t, v = nrz(sent, DELAY, levels={j: -0.08}, post=10)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    assert r["eye_height_mv"] == pytest.approx(1000 * (0.21 - (-0.08)), rel=0.01)


def test_eye_height_uses_only_the_compared_bits(sent):
    j = NBITS + 5                        # sent, received, but not compared
    assert sent[j] == 1 or sent[j + 1] == 1
    j = j if sent[j] == 1 else j + 1
    t, v = nrz(sent, DELAY, levels={j: 0.02}, post=10)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    assert r["eye_height_mv"] == pytest.approx(400.0, rel=0.01)


def test_eye_inverted_lane_fails(sent):
    t, v = nrz(sent, DELAY, post=10)
    r = lm.measure_eye(t, -v, sent, 0.0, UI, NBITS)
    # Near the crossings the sliced bits mix neighbours, which matches some shift of an
    # inverted PRBS7 better than the 63 errors per period of a clean one: still many.
    assert r["errors"] > NBITS // 8
    assert r["eye_width_ui"] == 0.0
    assert r["eye_height_mv"] < 0


def test_eye_one_flipped_bit_is_one_error(sent):
    j = 100
    flipped = -0.25 if sent[j] == 1 else 0.25
    t, v = nrz(sent, DELAY, levels={j: flipped}, post=10)
    r = lm.measure_eye(t, v, sent, 0.0, UI, NBITS)
    assert r["errors"] == 1
    assert r["lag"] == 3
    assert r["eye_width_ui"] == 0.0
    assert r["eye_height_mv"] < 0
    assert circular_distance(r["phase_s"], (DELAY + UI / 2) % UI) <= 2 * STEP


def test_eye_bad_inputs_raise(sent):
    t, v = nrz(sent, DELAY, post=10)
    with pytest.raises(ValueError):                 # waveform too short for the bits
        lm.measure_eye(t, v, sent, 0.0, UI, len(sent))
    with pytest.raises(ValueError):                 # t_first before the waveform
        lm.measure_eye(t, v, sent, t[0] - UI, UI, NBITS)
    with pytest.raises(ValueError):                 # fewer than 127 bits compared
        lm.measure_eye(t, v, sent, 0.0, UI, 100)
    with pytest.raises(ValueError):
        lm.measure_eye(t, v, sent, 0.0, -UI, NBITS)
    with pytest.raises(ValueError):
        lm.measure_eye(t, v, sent[:NBITS - 1], 0.0, UI, NBITS)
    with pytest.raises(ValueError):
        lm.measure_eye(t, v, np.ones(NBITS, dtype=np.uint8), 0.0, UI, NBITS)
    v_nan = v.copy()
    v_nan[50] = np.nan
    with pytest.raises(ValueError):
        lm.measure_eye(t, v_nan, sent, 0.0, UI, NBITS)


# --------------------------------------------------------------------- energy

def square_current(periods=4):
    """10 mA, ramp over 45..55 ps to 30 mA, 30 mA, ramp over 145..155 ps to 10 mA;
    period 200 ps. Sampled at the corners only: exact for a trapezoidal rule."""
    t, i = [], []
    for k in range(periods):
        base = k * 200e-12
        t += [base + x for x in (0.0, 45e-12, 55e-12, 145e-12, 155e-12)]
        i += [10e-3, 10e-3, 30e-3, 30e-3, 10e-3]
    t.append(periods * 200e-12)
    i.append(10e-3)
    return np.array(t), np.array(i)


def test_energy_constant_current_two_supplies():
    t = np.linspace(0.0, 1e-9, 11)
    currents = {"vcc": np.full_like(t, 30e-3), "vdd": np.full_like(t, 10e-3)}
    voltages = {"vdd": 1.2, "vcc": np.full_like(t, 2.5)}      # other order on purpose
    e = lm.energy_pj_per_bit(t, currents, voltages, 0.13e-9, 0.87e-9, 10e9)
    # 2.5 V x 30 mA + 1.2 V x 10 mA = 87 mW, over 10 Gb/s = 8.7 pJ
    assert e == pytest.approx(8.7, rel=1e-9)


def test_energy_square_wave_whole_periods():
    t, i = square_current()
    e = lm.energy_pj_per_bit(t, {"vcc": i}, {"vcc": 2.5}, 0.0, 800e-12, 10e9)
    # mean 20 mA (the ramps are symmetric): 2.5 V x 20 mA = 50 mW, 5 pJ at 10 Gb/s
    assert e == pytest.approx(5.0, rel=1e-9)


def test_energy_square_wave_window_ends_interpolated():
    t, i = square_current()
    # Over 50..150 ps: 5 ps ramping 20 to 30 mA, 90 ps at 30 mA, 5 ps ramping 30 to 20:
    # (125 + 2700 + 125) mA ps / 100 ps = 29.5 mA; 2.5 V x 29.5 mA = 73.75 mW, 7.375 pJ.
    e = lm.energy_pj_per_bit(t, {"vcc": i}, {"vcc": 2.5}, 50e-12, 150e-12, 10e9)
    assert e == pytest.approx(7.375, rel=1e-9)
    # Over 150..250 ps the low half: (125 + 2*450 + 125) mA ps... worked out:
    # 150..155 ramp 20 to 10 (75), 155..245 at 10 (900), 245..250 ramp 10 to 20 (75):
    # 1050 mA ps / 100 ps = 10.5 mA; 2.5 V x 10.5 mA = 26.25 mW, 2.625 pJ.
    e = lm.energy_pj_per_bit(t, {"vcc": i}, {"vcc": 2.5}, 150e-12, 250e-12, 10e9)
    assert e == pytest.approx(2.625, rel=1e-9)


def test_energy_scales_with_the_bit_rate():
    t = np.linspace(0.0, 1e-9, 5)
    e = lm.energy_pj_per_bit(t, {"vcc": np.full_like(t, 20e-3)}, {"vcc": 2.5}, 0.0, 1e-9, 5e9)
    assert e == pytest.approx(10.0, rel=1e-9)          # 50 mW at 5 Gb/s


@pytest.mark.parametrize("dead", ["vcc", "vdd"])
def test_energy_zero_or_reversed_supply_current_raises(dead):
    # One supply draws nothing, or its current is read with the wrong sign, while the
    # other's power is large enough to keep the total positive: still an error.
    t = np.linspace(0.0, 1e-9, 11)
    good = {"vcc": np.full_like(t, 30e-3), "vdd": np.full_like(t, 10e-3)}
    volts = {"vcc": 2.5, "vdd": 1.2}
    for bad in (np.zeros_like(t), np.full_like(t, -1e-3), np.full_like(t, 0.5e-6)):
        with pytest.raises(ValueError, match=dead):
            lm.energy_pj_per_bit(t, {**good, dead: bad}, volts, 0.1e-9, 0.9e-9, 10e9)
    # a current that swings through zero but delivers on average is measured
    swing = np.where(np.arange(len(t)) % 2 == 0, 30e-3, -10e-3)
    e = lm.energy_pj_per_bit(t, {**good, dead: swing}, volts, 0.0, 1e-9, 10e9)
    assert e > 0
    with pytest.raises(ValueError):
        lm.energy_pj_per_bit(t, good, {**volts, dead: 0.0}, 0.1e-9, 0.9e-9, 10e9)
    with pytest.raises(ValueError):
        lm.energy_pj_per_bit(t, good, volts, 0.1e-9, 0.9e-9, 10e9, min_current=0.0)


def test_energy_bad_inputs_raise():
    t, i = square_current()
    ok = dict(t=t, currents={"vcc": i}, voltages={"vcc": 2.5}, t_start=0.0,
              t_stop=400e-12, bitrate=10e9)
    assert lm.energy_pj_per_bit(**ok) > 0
    bad = [
        dict(currents={"vcc": -i}),                        # i(vsrc) passed unnegated
        dict(t_start=400e-12, t_stop=400e-12),              # empty window
        dict(t_start=300e-12, t_stop=200e-12),
        dict(t_stop=900e-12),                               # past the data
        dict(t_start=-1e-12),
        dict(voltages={"vdd": 1.2}),                        # missing names
        dict(voltages={"vcc": 2.5, "vdd": 1.2}),
        dict(currents={}, voltages={}),
        dict(bitrate=0.0),
        dict(currents={"vcc": i[:-1]}),
        dict(voltages={"vcc": float("nan")}),
    ]
    for change in bad:
        args = {**ok, **change}
        with pytest.raises(ValueError):
            lm.energy_pj_per_bit(**args)


# ---------------------------------------------------------------------- plot

def test_plot_eye_writes_a_small_png(tmp_path, sent):
    t, v = nrz(sent, DELAY, post=10)
    path = lm.plot_eye(t, v, 0.0, UI, 300, tmp_path / "eye.png", "synthetic NRZ eye")
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 150_000
    with pytest.raises(ValueError):
        lm.plot_eye(t, v, 0.0, UI, len(sent) + 20, tmp_path / "no.png", "too long")


# ------------------------------------------------------------ measure_eye_fixed
# The lane compares at the latency the architecture gives (benches/lane.py): bit k is
# sampled at t_window + k UI + phase, phase searched within [0, UI) only.

NB_FIXED = 128


@pytest.mark.parametrize("centre_ui", [0.5, 0.3, 0.8])
def test_fixed_eye_known_answer(sent, centre_ui):
    # bit j over [delay + j UI, + UI): its centre delay + UI/2 lies centre_ui into the window
    delay = (centre_ui - 0.5) * UI + 0.37e-12
    t, v = nrz(sent, delay, pre=5, post=10)
    r = lm.measure_eye_fixed(t, v, sent, 0.0, UI, NB_FIXED, nphases=NPHASES)
    assert r["errors"] == 0 and r["bits"] == NB_FIXED
    assert r["eye_height_mv"] == pytest.approx(400.0, rel=0.01)
    # open over 80 ps of 100, also where the eye reaches past the window's edge
    assert abs(r["eye_width_ui"] - 0.8) <= 1 / NPHASES
    assert abs(r["phase_s"] - centre_ui * UI) <= STEP / 2 + 1e-16


@pytest.mark.parametrize("shift", [+1, -1])
def test_fixed_eye_one_bit_off_fails_the_compare(sent, shift):
    # the stream one bit late (or early) against the latency given: no phase of the
    # window is open and the compare counts errors (about half the bits)
    t, v = nrz(sent, shift * UI + 0.37e-12, pre=5, post=10)
    r = lm.measure_eye_fixed(t, v, sent, 0.0, UI, NB_FIXED, nphases=NPHASES)
    assert r["errors"] >= NB_FIXED // 8
    assert r["eye_width_ui"] == 0.0
    assert r["eye_height_mv"] < 0
    # at the right latency the same stream is clean
    r = lm.measure_eye_fixed(t, v, sent, shift * UI, UI, NB_FIXED, nphases=NPHASES)
    assert r["errors"] == 0


def test_fixed_eye_half_a_bit_off_raises(sent):
    # the eye's centre 0.15 UI beyond the window's end, open from 0.75 UI: the window
    # holds open phases but the eye sits off it: the latency is off, no figure
    t, v = nrz(sent, 0.65 * UI + 0.37e-12, pre=5, post=10)
    with pytest.raises(ValueError, match="latency given is off"):
        lm.measure_eye_fixed(t, v, sent, 0.0, UI, NB_FIXED, nphases=NPHASES)


def test_fixed_eye_flipped_bit_and_weak_bit(sent):
    t, v = nrz(sent, 0.37e-12, pre=5, post=10)
    one = int(np.nonzero(sent[:NB_FIXED] == 1)[0][5])
    zero = int(np.nonzero(sent[:NB_FIXED] == 0)[0][5])
    # a 1 at 0.1 V is the weakest one: the height falls to 0.1 - (-0.19)
    tw, vw = nrz(sent, 0.37e-12, pre=5, post=10, levels={one: 0.1})
    assert lm.measure_eye_fixed(tw, vw, sent, 0.0, UI, NB_FIXED)["eye_height_mv"] == \
        pytest.approx(290.0, rel=0.02)
    # and the other order: a 0 at -0.05 V is the highest zero: 0.21 - (-0.05)
    tz, vz = nrz(sent, 0.37e-12, pre=5, post=10, levels={zero: -0.05})
    assert lm.measure_eye_fixed(tz, vz, sent, 0.0, UI, NB_FIXED)["eye_height_mv"] == \
        pytest.approx(260.0, rel=0.02)
    # a flipped bit is one error at every phase: closed, one error counted
    tf, vf = nrz(sent, 0.37e-12, pre=5, post=10, levels={one: -0.2})
    r = lm.measure_eye_fixed(tf, vf, sent, 0.0, UI, NB_FIXED)
    assert r["errors"] == 1 and r["eye_width_ui"] == 0.0


def test_fixed_eye_bad_inputs_raise(sent):
    t, v = nrz(sent, 0.37e-12, pre=5, post=10)
    with pytest.raises(ValueError, match="does not toggle"):
        lm.measure_eye_fixed(t, np.zeros_like(v), sent, 0.0, UI, NB_FIXED)
    with pytest.raises(ValueError, match="needs the waveform"):
        lm.measure_eye_fixed(t, v, sent, 400 * UI, UI, NB_FIXED)
    with pytest.raises(ValueError):
        lm.measure_eye_fixed(t, v, sent, 0.0, UI, 100)           # under one period
    with pytest.raises(ValueError):
        lm.measure_eye_fixed(t, v, sent, 0.0, UI, NB_FIXED, nphases=1)
    with pytest.raises(ValueError):
        lm.measure_eye_fixed(t, v, np.ones(200), 0.0, UI, NB_FIXED)
    with pytest.raises(ValueError):
        lm.measure_eye_fixed(t, v[:-1], sent, 0.0, UI, NB_FIXED)
