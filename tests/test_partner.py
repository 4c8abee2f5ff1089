"""Tests of the far-end partner (model/partner.py) on synthetic pulse responses with
known optima, against a reference of the coefficient-update protocol's rules that
lives here as a test fixture (ReferenceTransmitter); no simulator."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))          # the package model/ before benches/model.py
if "model" in sys.modules and not hasattr(sys.modules["model"], "__path__"):
    del sys.modules["model"]

from model import TapResponses, effective_pulse, bits_waveform  # noqa: E402
from model import partner as P  # noqa: E402
import lanemeas  # noqa: E402

UI = 100e-12
DT = 10e-12
T = np.arange(-30, 400) * DT
U = 10e-3                                # V per unit at the cursor


# ------------------------------------------------------------ test fixture

class ReferenceTransmitter:
    """Test fixture, not product code: the protocol's rules as the transmitter's logic
    answers them. pre and post 0..8, pre + post <= 8; each tap decided on its own
    (decrements first, then pre's increment, then post's): a move that would break a
    constraint answers at maximum or at minimum and leaves that tap's code;
    initialise sets 0 / 4, preset 0 / 0 (both answered updated); done and hold answer
    not updated."""

    def __init__(self, pre: int = 0, post: int = 0, post_max: int = 8):
        self.pre, self.post = pre, post
        self.post_max = post_max          # below 8 only to reach 'at maximum' in a test
        self.log: list[tuple[int, int, int]] = []

    def codes(self) -> tuple[int, int]:
        return self.pre, self.post

    def request(self, cmd: int, pre: int, post: int) -> tuple[int, int]:
        self.log.append((cmd, pre, post))
        if cmd == P.CMD_INITIALISE:
            self.pre, self.post = 0, 4
            return P.UPDATED, P.UPDATED
        if cmd == P.CMD_PRESET:
            self.pre, self.post = 0, 0
            return P.UPDATED, P.UPDATED
        if cmd == P.CMD_DONE:
            return P.NOT_UPDATED, P.NOT_UPDATED
        assert cmd == P.CMD_UPDATE
        # the logic's rule (rtl/qc_logic.sv): decrements first, then an increment of
        # pre, then one of post, each against the codes so far; a decrement at 0 answers
        # at minimum, an increment that would leave pre + post > 8 at maximum, and that
        # tap keeps its code
        code = {"pre": self.pre, "post": self.post}
        req = {"pre": pre, "post": post}
        stat = {t: P.NOT_UPDATED for t in code}
        for t in ("pre", "post"):
            if req[t] == P.DECREMENT:
                if code[t] == 0:
                    stat[t] = P.AT_MINIMUM
                else:
                    code[t] -= 1
                    stat[t] = P.UPDATED
        for t in ("pre", "post"):
            if req[t] == P.INCREMENT:
                top = 8 if t == "pre" else self.post_max
                if code[t] + 1 > top or code["pre"] + code["post"] + 1 > 8:
                    stat[t] = P.AT_MAXIMUM
                else:
                    code[t] += 1
                    stat[t] = P.UPDATED
        self.pre, self.post = code["pre"], code["post"]
        return stat["pre"], stat["post"]


def test_reference_transmitter_rules():
    tx = ReferenceTransmitter()
    assert tx.request(P.CMD_INITIALISE, 0, 0) == (1, 1) and tx.codes() == (0, 4)
    assert tx.request(P.CMD_UPDATE, P.DECREMENT, P.HOLD) == (P.AT_MINIMUM, P.NOT_UPDATED)
    assert tx.codes() == (0, 4)
    for _ in range(4):
        assert tx.request(P.CMD_UPDATE, P.INCREMENT, P.HOLD) == (P.UPDATED, P.NOT_UPDATED)
    assert tx.codes() == (4, 4)
    assert tx.request(P.CMD_UPDATE, P.HOLD, P.INCREMENT) == (P.NOT_UPDATED, P.AT_MAXIMUM)
    assert tx.codes() == (4, 4)
    assert tx.request(P.CMD_PRESET, 0, 0) == (1, 1) and tx.codes() == (0, 0)


# ------------------------------------------------------------ synthetic channels

def triangles(cursors: dict[int, float]) -> np.ndarray:
    """Triangles of half-width 0.5 UI with peak p_k at k UI: sampled at the peak the
    channel's cursors are exactly p_k."""
    g = np.zeros_like(T)
    for k, c in cursors.items():
        g += c * np.clip(1 - np.abs(T - k * UI) / (0.5 * UI), 0, None)
    return g


def channel(cursors: dict[int, float]) -> TapResponses:
    """Every tap through the same channel p(t): main +U p, pre and post -U p (the
    driver subtracts them). At the peak phase, c_k = U (main p_k - pre p_(k+1) -
    post p_(k-1))."""
    p = triangles(cursors)
    return TapResponses(T, {"main": U * p, "pre": -U * p, "post": -U * p}, UI)


def post_only(post_star: float) -> TapResponses:
    """A channel with only a post-cursor alpha = post* / (16 - post*) of the main one:
    with pre 0, c_1 = U ((16 - post) alpha - post) is zero at post = post*."""
    return channel({0: 1.0, 1: post_star / (16 - post_star)})


def pre_only(pre_star: float) -> TapResponses:
    """Only a pre-cursor beta = pre* / (16 - pre*): with post 0, c_(-1) = U ((16 - pre)
    beta - pre) is zero at pre = pre*."""
    return channel({-1: pre_star / (16 - pre_star), 0: 1.0})


# ------------------------------------------------------------ the far-end signal

def test_samples_are_the_models_waveform():
    """(1) against the model's own superposed waveform of the periodic PRBS7."""
    resp = post_only(3.0)
    tau = 0.0
    y = P.far_end_samples(resp, 1, 5, tau, None, periods=1)
    assert y.shape == (129,)
    # more periods continue the same periodic stream
    y3 = P.far_end_samples(resp, 1, 5, tau, None, periods=3)
    assert y3.shape == (3 * 127 + 2,)
    assert y3[:128] == pytest.approx(y[:128]) and y3[128:255] == pytest.approx(y[1:128])
    h = effective_pulse(resp, 1, 5)
    bits = lanemeas.prbs7(127)
    time, v = bits_waveform(resp.t, h, UI, bits, 10, 10)
    want = np.interp(tau + np.arange(-1, 128) * UI, time, v)
    assert y == pytest.approx(want, abs=1e-12)
    # and by hand at the peak: c_0 = U (main - pre p_1) with p_1 = 3/13
    a = 2.0 * bits - 1
    alpha = 3 / 13
    c0, c1, c2 = U * (10 - alpha), U * (10 * alpha - 5), U * (-5 * alpha)
    cm1 = U * (-1.0)
    n = 5
    assert y[n + 1] == pytest.approx(c0 * a[n] + c1 * a[n - 1] + c2 * a[n - 2] + cm1 * a[n + 1])


def test_noise_is_seeded_and_two_mv():
    resp = post_only(3.0)
    r1, r2 = np.random.default_rng(7), np.random.default_rng(7)
    y1 = P.far_end_samples(resp, 0, 3, 0.0, r1)
    y2 = P.far_end_samples(resp, 0, 3, 0.0, r2)
    assert np.array_equal(y1, y2)
    w = np.concatenate([P.far_end_samples(resp, 0, 3, 0.0, r1) -
                        P.far_end_samples(resp, 0, 3, 0.0, None) for _ in range(40)])
    assert np.std(w) == pytest.approx(2e-3, rel=0.05)


def test_sampling_phase_at_the_peak():
    resp = post_only(3.0)
    assert P.sampling_phase(resp, 0, 4, np.random.default_rng(1)) == pytest.approx(0.0)
    # a channel delayed by 3 grid steps: the phase follows
    d = 3
    g = {k: np.concatenate([np.zeros(d), v[:-d]]) for k, v in resp.g.items()}
    late = TapResponses(T, g, UI)
    assert P.sampling_phase(late, 0, 4, np.random.default_rng(1)) == pytest.approx(d * DT)


# ------------------------------------------------------------ the decision rule

def test_correlations_measure_the_neighbouring_cursors():
    """Noiseless: G_post = N c_1 - (N / 127) ((c_0 - A) + the other cursors), G_pre
    alike; F the peak-distortion eye here (three cursors: the 1e-12 eye is the worst
    case)."""
    resp = channel({-1: 0.1, 0: 1.0, 1: 0.3})
    y = P.far_end_samples(resp, 0, 0, 0.0, None)
    n = P.PERIODS * 127
    assert y.shape == (n + 2,)
    c = P.correlations(y)
    cm1, c0, c1 = 0.1 * 16 * U, 16 * U, 0.3 * 16 * U
    assert c.amplitude == pytest.approx(np.mean(np.abs(y[1:-1])))
    assert c.g_post == pytest.approx(n * c1 - n / 127 * ((c0 - c.amplitude) + cm1), rel=1e-9)
    assert c.g_pre == pytest.approx(n * cm1 - n / 127 * ((c0 - c.amplitude) + c1), rel=1e-9)
    assert c.g_post > c.deadband > 0 and c.g_pre > c.deadband
    assert c.merit == pytest.approx(2 * (c0 - cm1 - c1), abs=3 * P.MERIT_DV)


def test_block_cursors_recover_the_channel():
    """The cursor estimate of (3) on one period, noiseless: exactly the cursors, a
    pre-cursor on lag 126 (-1 modulo 127)."""
    resp = channel({-1: 0.1, 0: 1.0, 1: 0.3, 2: -0.05})
    y = P.far_end_samples(resp, 0, 0, 0.0, None, periods=1)[1:-1]
    c = P.block_cursors(y, np.where(y >= 0, 1.0, -1.0))
    want = np.zeros(127)
    want[[0, 1, 2, 126]] = 16 * U * np.array([1.0, 0.3, -0.05, 0.1])
    assert c == pytest.approx(want, abs=1e-12)
    with pytest.raises(ValueError):
        P.block_cursors(y[:100], y[:100])


def test_block_eye_noise_and_seed():
    """With noise: the eye loses about 2 Q sigma (Q = 7.03 at 1e-12) against the
    noiseless one, and the same seed gives the same figure."""
    resp = channel({0: 1.0, 1: 0.2})
    quiet = P.correlations(P.far_end_samples(resp, 0, 3, 0.0, None)).merit
    f = [P.correlations(P.far_end_samples(resp, 0, 3, 0.0, np.random.default_rng(9))).merit
         for _ in range(2)]
    assert f[0] == f[1]
    assert quiet - f[0] == pytest.approx(2 * 7.034 * 2e-3, abs=2e-3)


def test_direction_map_and_signs():
    assert P.direction(1.0, 0.5) == P.INCREMENT
    assert P.direction(-1.0, 0.5) == P.DECREMENT
    assert P.direction(0.4, 0.5) == P.HOLD and P.direction(-0.4, 0.5) == P.HOLD
    # a residual positive post-cursor asks for more post units, a negative one for fewer
    for post, want in ((2, P.INCREMENT), (6, P.DECREMENT)):
        c = P.correlations(P.far_end_samples(post_only(4.0), 0, post, 0.0, None))
        assert P.direction(c.g_post, c.deadband) == want
        assert P.direction(c.g_pre, c.deadband) == P.HOLD
    # the same for the pre tap from a pre-cursor
    for pre, want in ((1, P.INCREMENT), (5, P.DECREMENT)):
        c = P.correlations(P.far_end_samples(pre_only(3.0), pre, 0, 0.0, None))
        assert P.direction(c.g_pre, c.deadband) == want


def corr(g_pre, g_post, merit, band=1.0):
    return P.Correlations(g_pre=g_pre, g_post=g_post, amplitude=0.1, deadband=band, merit=merit)


def test_one_change_a_request_the_larger_correlation():
    assert P.Partner().decide(corr(3.0, -5.0, 0.0)) == (P.HOLD, P.DECREMENT)
    assert P.Partner().decide(corr(-5.0, 3.0, 0.0)) == (P.DECREMENT, P.HOLD)
    assert P.Partner().decide(corr(4.0, 4.0, 0.0)) == (P.HOLD, P.INCREMENT)
    assert P.Partner().decide(corr(0.5, -0.5, 0.0)) is None


def test_a_move_that_lowers_the_eye_is_undone_and_rejected():
    p = P.Partner()
    assert p.decide(corr(0.0, 5.0, merit=0.050)) == (P.HOLD, P.INCREMENT)
    p.answer((P.HOLD, P.INCREMENT), (P.NOT_UPDATED, P.UPDATED))
    assert p.decide(corr(0.0, 5.0, merit=0.049)) == (P.HOLD, P.DECREMENT)     # undo
    p.answer((P.HOLD, P.DECREMENT), (P.NOT_UPDATED, P.UPDATED))
    assert p.decide(corr(0.0, 5.0, merit=0.050)) is None                      # rejected


def test_a_kept_move_rejects_its_reverse_and_frees_the_other_tap():
    p = P.Partner()
    assert p.decide(corr(0.0, 5.0, merit=0.050)) == (P.HOLD, P.INCREMENT)
    p.answer((P.HOLD, P.INCREMENT), (P.NOT_UPDATED, P.AT_MAXIMUM))
    assert p.decide(corr(0.0, 5.0, merit=0.050)) is None                      # stops pushing
    assert p.decide(corr(-3.0, 5.0, merit=0.050)) == (P.DECREMENT, P.HOLD)
    p.answer((P.DECREMENT, P.HOLD), (P.UPDATED, P.NOT_UPDATED))
    # kept (F did not fall): pre may not go back, post may be pushed again
    assert p.decide(corr(3.0, 0.5, merit=0.051)) is None
    assert p.decide(corr(3.0, 5.0, merit=0.051)) == (P.HOLD, P.INCREMENT)
    p.answer((P.HOLD, P.INCREMENT), (P.NOT_UPDATED, P.UPDATED))
    # post's kept move: post may not go back, pre's rejection is lifted
    assert p.decide(corr(0.5, -5.0, merit=0.052)) is None
    assert p.decide(corr(3.0, -5.0, merit=0.052)) == (P.INCREMENT, P.HOLD)


def test_at_minimum_stops_pushing():
    p = P.Partner()
    assert p.decide(corr(-5.0, 0.0, merit=0.05)) == (P.DECREMENT, P.HOLD)
    p.answer((P.DECREMENT, P.HOLD), (P.AT_MINIMUM, P.NOT_UPDATED))
    assert p.decide(corr(-5.0, 0.0, merit=0.05)) is None
    with pytest.raises(P.ProtocolError):                # an answer nobody asked for
        p.answer((P.HOLD, P.HOLD), (P.NOT_UPDATED, P.NOT_UPDATED))


# ------------------------------------------------------------ training

@pytest.mark.parametrize("post_star", [2.0, 3.0, 3.7])
def test_post_cursor_only_converges(post_star):
    run = P.train(post_only(post_star), ReferenceTransmitter())
    assert run.converged
    assert abs(run.post - post_star) <= 1.0
    assert run.pre == 0
    assert run.requests <= 20
    assert run.trace[0].cmd == P.CMD_INITIALISE and run.trace[-1].cmd == P.CMD_DONE
    assert all(s.cmd == P.CMD_UPDATE for s in run.trace[1:-1])
    # one change a request
    assert all(P.HOLD in s.fields for s in run.trace[1:-1])


@pytest.mark.parametrize("cursors", [{0: 1.0, 1: 5.5 / 10.5}, {0: 1.0, 1: 6.0 / 10.0},
                                     {0: 1.0, 1: 0.6, 2: 0.35, 3: 0.2}, {-1: 0.15, 0: 1.0, 1: 0.4}])
def test_trained_eye_near_the_full_search(cursors):
    """Where the post tap's own further cursors (c_2 = -post p_1 U) make the eye flat
    about the zero of c_1, the training ends within 3 % of the full search's best
    eye (the loss row's measure)."""
    from model import choose_codes
    resp = channel(cursors)
    run = P.train(resp, ReferenceTransmitter())
    best = choose_codes(resp)
    assert run.converged
    assert P.train_loss_pct(best["table"][(run.pre, run.post)], best["height"]) < 3.0


@pytest.mark.parametrize("pre_star", [2.0, 3.0, 2.6])
def test_pre_cursor_only_converges(pre_star):
    """No post-cursor: post is driven from its initialise 4 down to 0, where it answers
    at minimum, and pre up to the code that zeros the pre-cursor."""
    tx = ReferenceTransmitter()
    run = P.train(pre_only(pre_star), tx)
    assert run.converged
    assert abs(run.pre - pre_star) <= 1.0
    assert run.post == 0
    assert run.requests <= 25


def test_exact_optimum_is_held():
    """Where c_1 is zero at a whole code the noise's correlation stays in the deadband:
    the tap stops on that code."""
    run = P.train(post_only(3.0), ReferenceTransmitter())
    assert (run.pre, run.post) == (0, 3) and run.requests == 3


def test_training_undoes_a_move_the_eye_rejects():
    """A small pre-cursor (3 % of the main one) and a post-cursor that 4 post units
    zero: the correlation asks for a pre unit, which takes a main unit away and
    overshoots c_(-1); the partner's figure (3) falls (the model's eye too), so the
    move is undone and training ends on 0 / 4."""
    resp = channel({-1: 0.03, 0: 1.0, 1: 1 / 3})
    run = P.train(resp, ReferenceTransmitter())
    assert [(s.pre, s.post) for s in run.trace] == [(0, 4), (1, 4), (0, 4), (0, 4)]
    assert run.trace[2].fields == (P.DECREMENT, P.HOLD)
    f = {pre: P.correlations(P.far_end_samples(resp, pre, 4, 0.0, None)).merit
         for pre in (0, 1)}
    assert f[1] < f[0] - 0.02
    assert P.eye_height(resp, 1, 4) < P.eye_height(resp, 0, 4) - 0.02


def test_swapped_direction_is_caught(monkeypatch):
    """The same training with increment and decrement swapped (a deliberate fault on
    the direction map) ends far from the optimum: the convergence test above fails on
    it."""
    good = P.direction

    def swapped(g, deadband):
        r = good(g, deadband)
        return {P.INCREMENT: P.DECREMENT, P.DECREMENT: P.INCREMENT}.get(r, r)

    monkeypatch.setattr(P, "direction", swapped)
    run = P.train(post_only(6.0), ReferenceTransmitter())
    assert abs(run.post - 6.0) > 1.0


def test_same_seed_same_trace_other_seed_other_samples():
    resp = post_only(3.7)
    a = P.train(resp, ReferenceTransmitter(), seed=3)
    b = P.train(resp, ReferenceTransmitter(), seed=3)
    assert a.trace == b.trace and a.tau == b.tau
    c = P.train(resp, ReferenceTransmitter(), seed=4)
    assert [s.g_post for s in c.trace[1:-1]] != [s.g_post for s in a.trace[1:-1]]


def test_stop_rule_done_when_no_tap_asks():
    """post* = 2: down to 3, down to 2 (both kept), then c_1 is zero and pre's
    correlation too: neither tap asks, done."""
    run = P.train(post_only(2.0), ReferenceTransmitter())
    assert [s.fields for s in run.trace[1:-1]] == [(P.HOLD, P.DECREMENT)] * 2
    assert run.converged and (run.pre, run.post) == (0, 2) and run.requests == 4


def test_at_maximum_stops_pushing_in_training():
    """A channel whose best post code is 6 (the full search's, and the training's
    with the whole range) against a transmitter whose post range ends at 5 (the
    fixture's post_max): post climbs to 5, answers at maximum once, and the partner
    asks no more of it."""
    resp = channel({0: 1.0, 1: 0.6, 2: 0.35, 3: 0.2})
    assert (P.train(resp, ReferenceTransmitter()).post) == 6
    run = P.train(resp, ReferenceTransmitter(post_max=5))
    assert run.converged and (run.pre, run.post) == (0, 5)
    at_max = [s for s in run.trace if s.statuses[1] == P.AT_MAXIMUM]
    assert len(at_max) == 1 and at_max[0] is run.trace[-2]


def test_budget_ends_unconverged():
    run = P.train(post_only(6.0), ReferenceTransmitter(), max_requests=3)
    assert not run.converged and run.requests == 3
    assert run.trace[-1].cmd == P.CMD_DONE


def test_trace_heights_are_the_models_eye():
    resp = post_only(3.0)
    run = P.train(resp, ReferenceTransmitter())
    for s in run.trace:
        assert s.height == pytest.approx(P.eye_height(resp, s.pre, s.post))
    assert run.height == run.trace[-1].height


def test_train_loss():
    assert P.train_loss_pct(0.097, 0.100) == pytest.approx(3.0)
    assert P.train_loss_pct(0.100, 0.100) == 0.0
    with pytest.raises(ValueError):
        P.train_loss_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        P.train_loss_pct(float("nan"), 0.1)


# ------------------------------------------------------------ garbled input

def test_garbled_samples_fail():
    with pytest.raises(ValueError):
        P.correlations(np.zeros(50))                          # too short
    with pytest.raises(ValueError):
        P.correlations(P.far_end_samples(post_only(3.0), 0, 3, 0.0, None, periods=1))
    with pytest.raises(ValueError):
        P.correlations(np.ones(2 * 127 + 3))                  # not whole periods
    with pytest.raises(ValueError):
        P.correlations(np.ones((2, 2 * 127 + 2)))             # not 1-D
    y = P.far_end_samples(post_only(3.0), 0, 3, 0.0, None)
    y[10] = np.nan
    with pytest.raises(ValueError):
        P.correlations(y)
    with pytest.raises(ValueError):
        P.correlations(np.zeros(2 * 127 + 2))                 # no signal
    with pytest.raises(ValueError):
        P.far_end_samples(post_only(3.0), 0, 3, 0.0, None, periods=0)


def test_garbled_responses_and_arguments_fail():
    resp = post_only(3.0)
    with pytest.raises(ValueError):
        P.train({"t": T}, ReferenceTransmitter())
    with pytest.raises(ValueError):
        P.far_end_samples(resp, 0, 3, float("nan"), None)
    with pytest.raises(ValueError):
        P.far_end_samples(resp, 0, 3, 1.0, None)              # outside the record
    with pytest.raises(ValueError):
        P.far_end_samples(resp, 0, 3, 0.0, np.random.RandomState(1))   # unseeded kind
    with pytest.raises(ValueError):
        P.train(resp, ReferenceTransmitter(), seed=1.5)
    with pytest.raises(ValueError):
        P.direction(float("nan"), 1.0)
    # the model refuses a NaN or a wrong-shaped response before the partner sees it
    g = dict(resp.g)
    g["post"] = g["post"].copy()
    g["post"][5] = np.nan
    with pytest.raises(ValueError):
        TapResponses(T, g, UI)
    with pytest.raises(ValueError):
        TapResponses(T, {**resp.g, "main": resp.g["main"][:-1]}, UI)
    # a post response of the wrong sign (a swapped pin) is refused too
    with pytest.raises(ValueError):
        TapResponses(T, {**resp.g, "post": -resp.g["post"]}, UI)


class BadTransmitter(ReferenceTransmitter):
    def __init__(self, answer):
        super().__init__()
        self.answer = answer

    def request(self, cmd, pre, post):
        st = super().request(cmd, pre, post)
        return self.answer if cmd == P.CMD_UPDATE else st


@pytest.mark.parametrize("answer", [(0, 4), (1,), "ab", (0, 1.0), (P.UPDATED, P.UPDATED),
                                    (P.AT_MINIMUM, P.AT_MINIMUM)])
def test_garbled_or_impossible_answers_fail(answer):
    """Out of range, not two integers, 'updated' on a held tap, 'at minimum' on an
    increment (post* = 6 asks for increments of post)."""
    with pytest.raises(P.ProtocolError):
        P.train(post_only(6.0), BadTransmitter(answer))


def test_garbled_codes_fail():
    class BadCodes(ReferenceTransmitter):
        def codes(self):
            return (5, 5)
    with pytest.raises(ValueError):
        P.train(post_only(3.0), BadCodes())
