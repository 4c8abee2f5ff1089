"""The far-end partner that trains the transmitter's pre and post taps over the
back-channel (the specification's tap training), on the model's far-end signal.

The far-end signal. Symbols a_n = +-1 (bit 1 is +1) of PRBS7 (the lane's generator,
lanemeas.prbs7, from its all-ones seed), sent periodically, one per UI. With the
equalised pulse response h of the present codes (model.eye.effective_pulse: main
16 - pre - post units, the pre tap one UI early, the post tap one UI late, both
subtracted) and the partner's sampling phase tau, the partner's sample of bit n is

    y_n = sum_k c_k a_(n-k) + w_n,     c_k = h(tau + k UI)          (1)

(model.eye.cursors; k > 0 the bits before, k < 0 the bits after), w_n Gaussian noise
of SIGMA_V = 2 mV rms (the model's noise), drawn from a numpy Generator with a fixed
seed. No jitter enters the samples. Each request is decided on a block of N =
PERIODS x 127 = 2032 bits (16 whole PRBS7 periods) and the bit just before and just
after it, sampled at the codes the transmitter holds then.

The sampling phase. After the initialise request the partner scans the phases on
the model's time grid (1 ps for the block runs) within half a UI either side of the
equalised pulse's peak and keeps, for the whole training, the one with the largest
mean |y_n| over one PRBS7 period (the data level: with an open eye mean |y_n| = c_0 -
(1/127) sum_(k != 0) c_k, near the pulse's peak). It is not moved when the codes
change.

The proposal: sign-sign LMS. Decisions d_n = sgn(y_n) (+1 for y_n >= 0), the target
amplitude A the mean of |y_n| over the block, the error e_n = y_n - A d_n, and the
two correlations over the block

    G_pre  = sum_n e_n d_(n+1),        G_post = sum_n e_n d_(n-1);      (2)

a tap is asked to move by the sign of its correlation (the data enter by their
sign, the update by its sign: the request is a step, not a size).

Their direction. With correct decisions, by (1) and the autocorrelation of PRBS7
(over each period sum_n a_n a_(n+m) = 127 for m = 0 mod 127, -1 otherwise),

    G_post = N c_1 - (N / 127) ((c_0 - A) + sum_(k != 0, 1) c_k),   G_pre alike with c_(-1),

so G_post has the sign of the residual first post-cursor c_1 and G_pre that of the
first pre-cursor c_(-1), but for a bias of 1/127 of the other cursors' sum. By (1)
and effective_pulse,

    c_1    = main g_main(tau + UI) + pre g_pre(tau + 2 UI) + post g_post(tau)
    c_(-1) = main g_main(tau - UI) + pre g_pre(tau) + post g_post(tau - 2 UI),

so one more post unit (one less main unit) changes c_1 by g_post(tau) - g_main(tau +
UI), and one more pre unit changes c_(-1) by g_pre(tau) - g_main(tau - UI): both
negative, as g_pre and g_post are negative pulses at their peak tau (the driver
subtracts them: more post units subtract more of the previous bit) and the main
pulse's neighbouring cursors are small or positive. Hence the same map for both
taps:

    G > +deadband: increment (a residual positive cursor: subtract more of that bit),
    G < -deadband: decrement,
    otherwise hold.

The deadband is 3 sqrt(N) e_rms, e_rms the rms of e_n over the block: were e_n
independent of the neighbour's bit, the sum (2) would stay within it with
probability 0.997; a correlation within it is not told from none. (The sign of e_n
alone, an error slicer's output, is not used: where one residual cursor is larger
than c_1 it sets the sign of every e_n and G_post vanishes whatever c_1 is:
docs/failures/partner-lms-rules.md.)

One change a request: of the taps that ask for a change, the one with the larger
|G| (on a tie, post); the other tap holds.

The check of each move. The correlations zero the first pre- and post-cursor; they
do not weigh the main cursor that every pre or post unit takes away (main = 16 - pre
- post), nor the cursors a tap puts further out. So each move is judged on the eye
it leaves, as the partner sees it at its phase (F, the figure (3)). The block's 16
periods are averaged, ybar_n (n = 0 .. 126), and their spread gives the noise,
sigma^2 = sum (y - ybar)^2 / (127 (16 - 1)). The cursors come from correlating ybar
with its decisions dbar_n = sgn(ybar_n) over the period (circularly: the stream is
periodic), r_m = sum_n ybar_n dbar_(n-m), m = 0 .. 126; as PRBS7's period has
sum_n a_n a_(n-m) = -1 for m != 0,

    r_m = 128 c_m - S,   S = sum_k c_k = sum_m r_m,   so   c_m = (r_m + S) / 128

(cursors that fall on one lag modulo 127 add up; the ISI records are shorter than
127 UI). A cursor within 3 times its estimate's noise (sigma / sqrt(N) rms) is set to
zero: not told from none, and the noise is counted whole below. F is the inner eye
height at BER 1e-12 of main c_0, every other c_m the ISI of an independent +-1
symbol (model.eye.isi_pdf, the model's own distribution), and Gaussian noise of
sigma: 2 v_1 with P(V_1 < v_1) = 1e-12.                                       (3)

F is measured on the block that decides the move and on the next one. A move that
lowers F is undone at once (the reverse request, decided on the block that showed the
fall), and that tap's direction is rejected; a move that does not lower F is kept,
and the reverse of it is rejected (it goes back to a lower F). A kept move of one tap
lifts the other tap's rejection and limit (the other tap's best may have moved;
pre + post <= 8 may allow it again).

The stop rule. A tap asks for no change when its correlation lies within the
deadband, or when the direction it asks for is rejected, or is the one in which it
last answered 'at maximum' or 'at minimum' (the partner stops pushing it there). At
the first decision in which neither tap asks for a change, and no move waits for
its check, the partner sends 'done'. Every kept move raises F (by its check), so the
training cannot cycle but through noise; a request budget (default 200, the
specification's limit on train_requests) ends it unconverged, 'done' then sent as
the budget's last request.

The protocol seen from the partner (the logic's coefficient-update port): a request
is (cmd, pre, post) with cmd 0 update, 1 preset, 2 initialise, 3 done, and per tap
0 hold, 1 increment, 2 decrement; the answer is a status per tap, 0 not updated,
1 updated, 2 at minimum, 3 at maximum. The transmitter is anything with

    request(cmd, pre, post) -> (stat_pre, stat_post)
    codes() -> (pre, post)        the codes it drives now (to form the signal (1);
                                  the partner's decisions never read them)

(class Transmitter); a bench can put the logic in Icarus behind it. Every request
from reset is counted: initialise, the updates and done.

The trace of a training gives, per request, the codes after its answer and the
model's eye height at BER 1e-12 there: model.eye.statistical_eye of the equalised
pulse, with the model's noise and random jitter (2 mV, 1 ps rms) and no DJ, on the
full search's grid (model.codes.SEARCH), exactly as model.codes.choose_codes rates a
candidate. train_loss_pct compares the trained codes' height with the full search's
best on that rating.

Measured (block runs of benches/pulse_blocks.run by hand at the corner: spicekit's
header, build/cells schematics with the drawn ffe_driver and pad_esd extracted, as
benches/model.py --corner takes them; then train() against the protocol's reference
of tests/test_partner.py; 14 dB channel): with each of the seeds 1 to 60 the training
ends on the full search's best codes (loss 0 %) at tt (0/5, 5 requests), ss_hot
(1/5, 6 or 8), ss_cold (0/5, 5 or 7) and ff_cold (0/5, 5); 0.2 to 0.3 CPU s a
training. Over the 18 dB trace (no training row) 15 to 18 of the seeds 1 to 20
reach the best (one more at ss_hot 0.7 % below it), the others 9 to 12 % below (one
tap a step: they stop on 1/5 or 2/5 where the best, 0/6, is a diagonal step away):
docs/failures/partner-lms-rules.md.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from numbers import Integral
from typing import Protocol

import numpy as np

from .eye import (cursors, effective_pulse, statistical_eye, isi_pdf, _gauss, NSIGMA,
                  SIGMA_V, SIGMA_T, BER)
from .eye import lanemeas
from .codes import SEARCH
from .pulse import TapResponses, tap_units

# the protocol's fields
CMD_UPDATE, CMD_PRESET, CMD_INITIALISE, CMD_DONE = 0, 1, 2, 3
HOLD, INCREMENT, DECREMENT = 0, 1, 2
NOT_UPDATED, UPDATED, AT_MINIMUM, AT_MAXIMUM = 0, 1, 2, 3

PERIOD = 127                      # PRBS7's period
PERIODS = 16                      # periods a decision: N = 2032 bits
DEADBAND_SIGMAS = 3.0             # the deadband, in sqrt(N) e_rms
MERIT_DV = 0.2e-3                 # V, the voltage grid of the figure (3)
MAX_REQUESTS = 200                # the request budget (train_requests' limit)
SEED = 1                          # the noise's seed


class ProtocolError(ValueError):
    """An answer the protocol does not allow."""


class Transmitter(Protocol):
    def request(self, cmd: int, pre: int, post: int) -> tuple[int, int]: ...

    def codes(self) -> tuple[int, int]: ...


# ------------------------------------------------------------ the far-end signal

def symbols() -> np.ndarray:
    """One period of PRBS7 as symbols a_n = +-1, in the order sent."""
    return 2.0 * lanemeas.prbs7(PERIOD).astype(float) - 1.0


def cursors_at(resp: TapResponses, pre: int, post: int, tau: float) -> tuple[np.ndarray, np.ndarray]:
    """(k, c_k) of (1): the equalised pulse of the codes sampled at tau + k UI."""
    if not isinstance(resp, TapResponses):
        raise ValueError("resp must be a TapResponses")
    if isinstance(tau, bool) or not isinstance(tau, (int, float)) or not math.isfinite(tau):
        raise ValueError(f"the sampling phase must be a finite time, not {tau!r}")
    if not resp.t[0] <= tau <= resp.t[-1]:
        raise ValueError(f"the sampling phase {tau!r} s lies outside the responses' record")
    h = effective_pulse(resp, pre, post)
    k, c = cursors(resp.t, h, resp.ui, [tau])
    return k, c[0]


def far_end_samples(resp: TapResponses, pre: int, post: int, tau: float,
                    rng: np.random.Generator | None, sigma_v: float = SIGMA_V,
                    periods: int = PERIODS) -> np.ndarray:
    """y_n of (1) for n = -1 .. N, N = periods x 127: whole PRBS7 periods with the bit
    before them and the bit after them (the periodic stream's), noise from rng (None:
    no noise)."""
    if isinstance(periods, bool) or not isinstance(periods, Integral) or periods < 1:
        raise ValueError(f"periods must be a positive integer, not {periods!r}")
    if not (isinstance(sigma_v, (int, float)) and math.isfinite(sigma_v) and sigma_v >= 0):
        raise ValueError(f"sigma_v must be a finite number >= 0, not {sigma_v!r}")
    if rng is not None and not isinstance(rng, np.random.Generator):
        raise ValueError("rng must be a numpy Generator (seeded) or None")
    k, c = cursors_at(resp, pre, post, tau)
    a = symbols()
    n = np.arange(-1, periods * PERIOD + 1)
    y = a[(n[:, None] - k[None, :]) % PERIOD] @ c
    if rng is not None and sigma_v > 0:
        y = y + rng.normal(0.0, sigma_v, size=y.shape)
    return y


def sampling_phase(resp: TapResponses, pre: int, post: int,
                   rng: np.random.Generator | None, sigma_v: float = SIGMA_V) -> float:
    """The partner's phase (module docstring): of the grid times within half a UI of the
    equalised pulse's peak, the one whose samples have the largest mean |y_n|."""
    h = effective_pulse(resp, pre, post)
    i_pk = int(np.argmax(h))
    half = resp.per_ui // 2
    best = None
    for i in range(max(0, i_pk - half), min(len(resp.t), i_pk + half)):
        tau = float(resp.t[i])
        y = far_end_samples(resp, pre, post, tau, rng, sigma_v, periods=1)
        level = float(np.mean(np.abs(y[1:-1])))
        if best is None or level > best[1]:
            best = (tau, level)
    return best[0]


# ------------------------------------------------------------ the decision rule

@dataclass(frozen=True)
class Correlations:
    g_pre: float        # G_pre of (2) (V)
    g_post: float       # G_post of (2) (V)
    amplitude: float    # A (V)
    deadband: float     # 3 sqrt(N) e_rms (V)
    merit: float        # F of (3) (V): the block's inner eye height at 1e-12


def correlations(y, sigmas: float = DEADBAND_SIGMAS) -> Correlations:
    """(2), the deadband and F of (3) on the samples y_n, n = -1 .. N (N a whole number
    of PRBS7 periods, at least two: the N bits decided on and their two neighbours)."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 2 * PERIOD + 2 or (y.size - 2) % PERIOD:
        raise ValueError(f"the samples must be a 1-D array of whole PRBS7 periods, at least "
                         f"two ({2 * PERIOD} bits), and their two neighbours, not shape "
                         f"{y.shape}")
    if not np.all(np.isfinite(y)):
        raise ValueError("the samples hold NaN or infinite values")
    if not (isinstance(sigmas, (int, float)) and math.isfinite(sigmas) and sigmas >= 0):
        raise ValueError(f"the deadband must be a finite number >= 0 of sigmas, not {sigmas!r}")
    d = np.where(y >= 0, 1.0, -1.0)
    mid = slice(1, y.size - 1)
    n = y.size - 2
    amp = float(np.mean(np.abs(y[mid])))
    if not amp > 0:
        raise ValueError("the samples are all zero: no signal")
    e = y[mid] - amp * d[mid]
    e_rms = float(np.sqrt(np.mean(e ** 2)))
    return Correlations(g_pre=float(np.sum(e * d[2:])), g_post=float(np.sum(e * d[:-2])),
                        amplitude=amp, deadband=sigmas * math.sqrt(n) * e_rms,
                        merit=block_eye(y[mid]))


def block_cursors(y, d) -> np.ndarray:
    """c_m, m = 0 .. 126, of (3) from one period's samples y_n and decisions d_n."""
    y = np.asarray(y, dtype=float)
    d = np.asarray(d, dtype=float)
    n = y.size
    if y.ndim != 1 or d.shape != y.shape or n != PERIOD:
        raise ValueError(f"one PRBS7 period of samples and decisions ({PERIOD} each) is "
                         f"needed, not shapes {y.shape} and {d.shape}")
    m = np.arange(n)
    r = y @ d[(m[:, None] - m[None, :]) % n]          # r_m = sum_n y_n d_(n-m)
    return (r + r.sum()) / (n + 1)


def block_eye(y, ber: float = BER, dv: float = MERIT_DV) -> float:
    """F of (3) from M >= 2 whole periods of samples y_n (n = 0 .. M 127 - 1): the inner
    eye height (V) at `ber` of the cursors of the periods' mean and Gaussian noise of
    their spread (-inf where the main cursor is not positive: no eye)."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 2 * PERIOD or y.size % PERIOD:
        raise ValueError(f"F needs whole PRBS7 periods, at least two, not shape {y.shape}")
    per = y.reshape(-1, PERIOD)
    mean = per.mean(axis=0)
    sigma = float(np.sqrt(np.sum((per - mean) ** 2) / (PERIOD * (per.shape[0] - 1))))
    c = block_cursors(mean, np.where(mean >= 0, 1.0, -1.0))
    # a cursor within 3 times its estimate's noise (sigma / sqrt(N) rms, N = M x 127) is
    # not told from none: it is left out, the noise being counted whole in the Gaussian
    c_noise = sigma / math.sqrt(y.size)
    main, isi = float(c[0]), np.where(np.abs(c[1:]) > 3 * c_noise, c[1:], 0.0)
    if not main > 0:
        return float("-inf")
    reach = float(np.abs(isi).sum())
    margin = NSIGMA * sigma + 4 * dv
    v_lo = main - reach - margin
    nbins = int(math.ceil((2 * reach + 2 * margin) / dv)) + 1
    p = isi_pdf(isi[None, :], np.array([main]), v_lo, dv, nbins)[0]
    if sigma > 0:
        p = np.convolve(p, _gauss(dv, sigma), mode="same")
    cdf = np.cumsum(p) / p.sum()
    j = int(np.searchsorted(cdf, ber))                 # first bin with P(V < its top) >= ber
    return 2.0 * (v_lo + j * dv)


def direction(g: float, deadband: float) -> int:
    """The request for a tap from its correlation: increment above +deadband,
    decrement below -deadband, else hold (module docstring)."""
    for name, x in (("correlation", g), ("deadband", deadband)):
        if isinstance(x, bool) or not isinstance(x, (int, float, np.integer, np.floating)) \
                or not math.isfinite(x):
            raise ValueError(f"the {name} must be a finite number, not {x!r}")
    if deadband < 0:
        raise ValueError(f"the deadband must not be negative, not {deadband!r}")
    if g > deadband:
        return INCREMENT
    if g < -deadband:
        return DECREMENT
    return HOLD


OPPOSITE = {INCREMENT: DECREMENT, DECREMENT: INCREMENT}


@dataclass
class TapState:
    rejected: int | None = None   # the direction the check rejected (module docstring)
    blocked: int | None = None    # the direction it last answered at a limit in


class Partner:
    """The far-end partner's decisions: from the samples to one request, and the
    statuses back (module docstring). It never reads the codes."""

    def __init__(self):
        self.taps = {"pre": TapState(), "post": TapState()}
        self.waiting: tuple[str, int, float] | None = None   # a kept move's (tap, dir, F before)
        self.sent: tuple[str, int, float, bool] | None = None  # (tap, dir, F, undo) of the last

    def wants(self, tap: str, g: float, deadband: float) -> int:
        """The tap's request after the stop rule (module docstring)."""
        st = self.taps[tap]
        r = direction(g, deadband)
        if r != HOLD and r in (st.rejected, st.blocked):
            return HOLD
        return r

    def decide(self, corr: Correlations) -> tuple[int, int] | None:
        """(pre, post) fields of the next update request, or None: send done."""
        if not isinstance(corr, Correlations):
            raise ValueError("decide takes the Correlations of one block")
        if self.waiting is not None:
            tap, r, f_before = self.waiting
            self.waiting = None
            if corr.merit < f_before:                # the move lowered F: undo it
                self.taps[tap].rejected = r
                self.sent = (tap, OPPOSITE[r], corr.merit, True)
                return (OPPOSITE[r], HOLD) if tap == "pre" else (HOLD, OPPOSITE[r])
            self.taps[tap].rejected = OPPOSITE[r]
            other = self.taps["post" if tap == "pre" else "pre"]
            other.rejected = other.blocked = None
        want = {"pre": self.wants("pre", corr.g_pre, corr.deadband),
                "post": self.wants("post", corr.g_post, corr.deadband)}
        mag = {"pre": abs(corr.g_pre), "post": abs(corr.g_post)}
        asking = [t for t in ("post", "pre") if want[t] != HOLD]
        if not asking:
            self.sent = None
            return None
        tap = max(asking, key=lambda t: mag[t])       # max keeps post first on a tie
        self.sent = (tap, want[tap], corr.merit, False)
        return (want["pre"], HOLD) if tap == "pre" else (HOLD, want["post"])

    def answer(self, fields: tuple[int, int], statuses) -> None:
        """The transmitter's statuses of the update request decide() gave."""
        stats = check_statuses(statuses)
        if self.sent is None:
            raise ProtocolError("an answer with no update request outstanding")
        for tap, r, st in zip(("pre", "post"), fields, stats):
            allowed = {HOLD: (NOT_UPDATED, AT_MINIMUM, AT_MAXIMUM),
                       INCREMENT: (UPDATED, AT_MAXIMUM),
                       DECREMENT: (UPDATED, AT_MINIMUM)}[r]
            if st not in allowed:
                raise ProtocolError(f"the {tap} tap answered status {st} to request {r} "
                                    f"(allowed {allowed})")
        tap, r, merit, undo = self.sent
        self.sent = None
        st = stats[0] if tap == "pre" else stats[1]
        if st == UPDATED:
            self.taps[tap].blocked = None
            if not undo:
                self.waiting = (tap, r, merit)
        elif undo:
            raise ProtocolError(f"the undo of a {tap} move was refused (status {st})")
        else:
            self.taps[tap].blocked = r


def check_statuses(statuses) -> tuple[int, int]:
    """(stat_pre, stat_post), each an integer 0..3, or ProtocolError."""
    try:
        a, b = statuses
    except (TypeError, ValueError):
        raise ProtocolError(f"an answer is two statuses (pre, post), not {statuses!r}") from None
    out = []
    for name, s in (("pre", a), ("post", b)):
        if isinstance(s, bool) or not isinstance(s, Integral) or not 0 <= s <= 3:
            raise ProtocolError(f"the {name} status must be an integer 0..3, not {s!r}")
        out.append(int(s))
    return out[0], out[1]


# ------------------------------------------------------------ the training run

def eye_height(resp: TapResponses, pre: int, post: int) -> float:
    """The model's eye height (V) at 1e-12 of the codes, as choose_codes rates a
    candidate (-inf where the taps cancel the main one)."""
    tap_units(pre, post)
    h = effective_pulse(resp, pre, post)
    if not h.max() > 0 or -h.min() >= h.max():
        return float("-inf")
    return statistical_eye(resp.t, h, resp.ui, SIGMA_V, SIGMA_T, BER, **SEARCH).height


@dataclass(frozen=True)
class Step:
    request: int                  # 1 for the first request after reset
    cmd: int
    fields: tuple[int, int]       # (pre, post) fields sent
    statuses: tuple[int, int]     # the answer
    pre: int                      # the codes after the answer
    post: int
    height: float                 # the model's eye height (V) at 1e-12 at those codes
    g_pre: float | None = None    # the correlations (V) the request was decided on
    g_post: float | None = None
    deadband: float | None = None


@dataclass
class Training:
    trace: list[Step] = field(default_factory=list)
    requests: int = 0
    pre: int = 0
    post: int = 0
    converged: bool = False       # ended by the stop rule, not the budget
    tau: float = 0.0              # the sampling phase (s, on the responses' time)

    @property
    def height(self) -> float:
        return self.trace[-1].height


def _codes_of(tx) -> tuple[int, int]:
    try:
        pre, post = tx.codes()
    except (TypeError, ValueError):
        raise ProtocolError("the transmitter's codes() must give (pre, post)") from None
    u = tap_units(pre, post)
    return u["pre"], u["post"]


def train(resp: TapResponses, tx: Transmitter, seed: int = SEED,
          max_requests: int = MAX_REQUESTS, sigma_v: float = SIGMA_V,
          partner: Partner | None = None) -> Training:
    """Initialise, then update requests decided by `partner` (default Partner()) on the
    far-end samples of the transmitter's present codes, until the stop rule or the
    budget, then done. Returns the trace, the number of requests and the final codes."""
    if not isinstance(resp, TapResponses):
        raise ValueError("resp must be a TapResponses")
    if isinstance(seed, bool) or not isinstance(seed, Integral):
        raise ValueError(f"the seed must be an integer, not {seed!r}")
    if isinstance(max_requests, bool) or not isinstance(max_requests, Integral) \
            or max_requests < 3:
        raise ValueError(f"the budget must be an integer of at least 3 requests (initialise, "
                         f"one update, done), not {max_requests!r}")
    partner = Partner() if partner is None else partner
    rng = np.random.default_rng(seed)
    heights: dict[tuple[int, int], float] = {}
    run = Training()

    def send(cmd, fields, corr=None):
        stats = check_statuses(tx.request(cmd, *fields))
        pre, post = _codes_of(tx)
        if (pre, post) not in heights:
            heights[(pre, post)] = eye_height(resp, pre, post)
        run.requests += 1
        run.trace.append(Step(run.requests, cmd, tuple(fields), stats, pre, post,
                              heights[(pre, post)],
                              None if corr is None else corr.g_pre,
                              None if corr is None else corr.g_post,
                              None if corr is None else corr.deadband))
        return stats

    send(CMD_INITIALISE, (HOLD, HOLD))
    run.tau = sampling_phase(resp, *_codes_of(tx), rng, sigma_v)
    while run.requests < max_requests - 1:
        corr = correlations(far_end_samples(resp, *_codes_of(tx), run.tau, rng, sigma_v))
        fields = partner.decide(corr)
        if fields is None:
            run.converged = True
            break
        partner.answer(fields, send(CMD_UPDATE, fields, corr))
    send(CMD_DONE, (HOLD, HOLD))
    run.pre, run.post = run.trace[-1].pre, run.trace[-1].post
    return run


def train_loss_pct(trained_height: float, best_height: float) -> float:
    """100 (H_best - H_trained) / H_best: the eye height at 1e-12 of the trained codes
    below that of the full search's best (both rated alike), in %."""
    for name, v in (("trained", trained_height), ("best", best_height)):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or math.isnan(v):
            raise ValueError(f"the {name} eye height must be a number, not {v!r}")
    if not (math.isfinite(best_height) and best_height > 0):
        raise ValueError(f"the best codes' eye height must be positive, not {best_height!r}")
    if trained_height == float("-inf"):
        return float("inf")
    return 100.0 * (best_height - trained_height) / best_height
