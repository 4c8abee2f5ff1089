"""Tests of benches/trainloop.py: the real qc_logic in Icarus behind the partner's
transmitter interface. Directed requests against the protocol's reference of
tests/test_partner.py (ReferenceTransmitter, a test fixture) and, where the logic
picks an order between the taps, against the rules in rtl/qc_logic.sv's header, in
both orders; a training on a synthetic channel through the logic equals the one
through the reference; a bench that dies, reports an error or answers garbage fails.
Needs iverilog and vvp (Icarus 13): without them the tests fail, they do not skip."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from test_partner import ReferenceTransmitter, P, post_only, channel  # noqa: E402
import trainloop  # noqa: E402

UPD, NOT, MIN, MAX = P.UPDATED, P.NOT_UPDATED, P.AT_MINIMUM, P.AT_MAXIMUM
INC, DEC, HOLD = P.INCREMENT, P.DECREMENT, P.HOLD
U, PRESET, INIT, DONE = P.CMD_UPDATE, P.CMD_PRESET, P.CMD_INITIALISE, P.CMD_DONE


@pytest.fixture
def tx(tmp_path):
    with trainloop.LogicTransmitter(tmp_path / "run") as t:
        yield t


def test_directed_requests_follow_the_reference(tx):
    """One tap a request: at minimum, up to the maximum, at pre + post over 8, preset,
    initialise; statuses and codes as the reference's, TR_CNT one a request."""
    ref = ReferenceTransmitter()
    assert tx.codes() == (0, 0)                      # FFE's reset value before initialise
    seq = [(INIT, HOLD, HOLD), (U, DEC, HOLD), (U, HOLD, INC), (U, HOLD, INC),
           (U, HOLD, INC), (U, HOLD, INC), (U, HOLD, INC),       # post 8: at maximum
           (U, INC, HOLD),                                       # pre + post over 8
           (U, HOLD, DEC), (U, INC, HOLD), (U, INC, HOLD),       # 1 / 7, then 1 + 7 = 8
           (U, DEC, DEC), (PRESET, HOLD, HOLD), (U, DEC, HOLD), (U, HOLD, DEC),
           (U, DEC, DEC), (U, INC, HOLD), (INIT, HOLD, HOLD), (U, HOLD, HOLD)]
    for k, req in enumerate(seq, 1):
        want = ref.request(*req)
        got = tx.request(*req)
        assert got == want, (k, req)
        assert tx.codes() == ref.codes(), (k, req)
        assert tx.tr_cnt == k
    got = [tx.request(U, HOLD, INC)]                 # 0/4 -> 0/5
    assert got == [(NOT, UPD)] and tx.codes() == (0, 5)


def test_limits_named(tx):
    """Each status by name at its constraint (a swapped minimum and maximum fails)."""
    assert tx.request(INIT, HOLD, HOLD) == (UPD, UPD) and tx.codes() == (0, 4)
    assert tx.request(U, DEC, HOLD) == (MIN, NOT) and tx.codes() == (0, 4)
    for _ in range(4):
        assert tx.request(U, HOLD, INC) == (NOT, UPD)
    assert tx.codes() == (0, 8)
    assert tx.request(U, HOLD, INC) == (NOT, MAX) and tx.codes() == (0, 8)
    assert tx.request(U, INC, HOLD) == (MAX, NOT) and tx.codes() == (0, 8)
    assert tx.request(PRESET, HOLD, HOLD) == (UPD, UPD) and tx.codes() == (0, 0)
    assert tx.request(U, HOLD, DEC) == (NOT, MIN) and tx.codes() == (0, 0)
    for _ in range(8):
        assert tx.request(U, INC, HOLD) == (UPD, NOT)
    assert tx.codes() == (8, 0)
    assert tx.request(U, INC, HOLD) == (MAX, NOT) and tx.codes() == (8, 0)


@pytest.mark.parametrize("start, req, want, codes", [
    # both increments at pre + post = 7: pre goes first and takes the last unit
    ((3, 4), (INC, INC), (UPD, MAX), (4, 4)),
    ((4, 3), (INC, INC), (UPD, MAX), (5, 3)),
    # at pre + post = 8 the decrement goes first, in either order of the taps
    ((4, 4), (INC, DEC), (UPD, UPD), (5, 3)),
    ((4, 4), (DEC, INC), (UPD, UPD), (3, 5)),
])
def test_both_taps_in_one_request(tx, start, req, want, codes):
    """The logic's own order (rtl/qc_logic.sv: decrements, then pre, then post); the
    reference refuses a broken request whole, so these are checked against the
    header's rules, both orders of the taps."""
    tx.request(PRESET, HOLD, HOLD)
    for _ in range(start[0]):
        assert tx.request(U, INC, HOLD) == (UPD, NOT)
    for _ in range(start[1]):
        assert tx.request(U, HOLD, INC) == (NOT, UPD)
    assert tx.codes() == start
    assert tx.request(U, *req) == want
    assert tx.codes() == codes


def test_done_ends_the_session(tx):
    tx.request(INIT, HOLD, HOLD)
    assert tx.request(U, HOLD, INC) == (NOT, UPD)
    assert tx.request(DONE, HOLD, HOLD) == (NOT, NOT)
    assert tx.tr_cnt == 3 and tx.status & (1 << 13)           # TR_DONE
    assert not tx.status & trainloop.STATUS_TR_ON
    # after done: answered "not updated", nothing moves, not counted
    assert tx.request(U, HOLD, INC) == (NOT, NOT)
    assert tx.codes() == (0, 5) and tx.tr_cnt == 3 and tx.requests == 4


def test_training_through_the_logic_equals_the_reference(tmp_path):
    """The partner on synthetic channels: the same trace through the real logic as
    through the reference, and its request count is the logic's TR_CNT."""
    for resp in (post_only(6.0), channel({-1: 0.15, 0: 1.0, 1: 0.3})):
        ref = P.train(resp, ReferenceTransmitter())
        with trainloop.LogicTransmitter(tmp_path / "run") as tx:
            run = P.train(resp, tx)
        assert run.requests == tx.tr_cnt == ref.requests
        assert [(s.cmd, s.fields, s.statuses, s.pre, s.post) for s in run.trace] == \
            [(s.cmd, s.fields, s.statuses, s.pre, s.post) for s in ref.trace]
        assert run.trace[-1].cmd == DONE and run.converged
    assert (run.pre, run.post) != (0, 4)                       # it moved


def test_bad_fields_refused(tx):
    for bad in ((4, 0, 0), (0, -1, 0), (0, 0, True), (0, 1.0, 0)):
        with pytest.raises(ValueError):
            tx.request(*bad)


FAKE = """`timescale 1ns/1ps
module train_tb;
    string line; integer r;
    initial begin
        $display("READY status=1001 trcnt=0 pre=0 post=0");
        $fflush();
        r = $fgets(line, 32'h8000_0000);
        %s
        $fflush();
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("body, msg", [
    ('$display("ANS 1 1 1 0 4");', "unparsed answer"),
    ('$display("ANS 1 1 1 0 4 0 5 1 1001 3 3");', "FFE register"),
    ('$display("ANS 2 1 1 0 4 0 4 1 1001 3 3");', "answer number"),
    ('$display("ANS 1 1 1 0 4 0 4 3 1001 3 3");', "TR_CNT"),
    ('$display("ANS 1 1 1 -1 4 0 4 1 1001 3 3");', "thermometer"),
    ('$display("ANS 1 1 1 0 4 0 4 1 1001 2 3");', "wclk edges"),
    ('$display("ANS 1 1 1 0 4 0 4 1 1001 3 4");', "wclk edges"),
    ('$display("ERROR no tr_ack");', "reported"),
    ('', r"\$finish called"),              # the bench ended without an answer
])
def test_bench_failures_raise(tmp_path, monkeypatch, body, msg):
    fake = tmp_path / "fake_tb.sv"
    fake.write_text(FAKE % body)
    monkeypatch.setattr(trainloop, "BENCH", fake)
    tx = trainloop.LogicTransmitter(tmp_path / "run")
    with pytest.raises(trainloop.TrainLoopError, match=msg):
        tx.request(INIT, HOLD, HOLD)
    assert (tmp_path / "run" / "train_tb.log").is_file()


def test_no_ready_line_fails(tmp_path, monkeypatch):
    fake = tmp_path / "fake_tb.sv"
    fake.write_text("module train_tb; initial begin $display(\"hello\"); $finish; end endmodule\n")
    monkeypatch.setattr(trainloop, "BENCH", fake)
    with pytest.raises(trainloop.TrainLoopError, match="READY"):
        trainloop.LogicTransmitter(tmp_path / "run")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trainloop.shutil, "which", lambda name: None)
    with pytest.raises(FileNotFoundError, match="iverilog"):
        trainloop.LogicTransmitter(tmp_path / "run")


# ------------------------------------------------------------ benches/model.py's training

def _bench_model():
    import importlib.util
    name = "bench_model_for_trainloop"
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "model.py")
        mod = importlib.util.module_from_spec(spec)
        sys.modules[name] = mod
        spec.loader.exec_module(mod)
    return sys.modules[name]


def _synthetic(mb):
    r0 = channel({-1: 0.15, 0: 1.0, 1: 0.3})
    return mb.TapResponses(r0.t, r0.g, r0.ui)


def test_model_training_writes_its_trace(tmp_path):
    sys.path.insert(0, str(ROOT / "tools"))
    import train_plot
    mb = _bench_model()
    resp = _synthetic(mb)
    best = mb.choose_codes(resp, 1.0, mb.SIGMA_V, mb.SIGMA_T, mb.BER)
    tr = mb.train_codes(resp, best["height"], tmp_path)
    run = tr["training"]
    t = train_plot.read_trace(tmp_path / "train_trace.txt")
    assert t["request"] == list(range(1, tr["requests"] + 1))
    assert t["pre"] == [s.pre for s in run.trace] and t["post"] == [s.post for s in run.trace]
    assert t["height_mv"] == pytest.approx([1e3 * s.height for s in run.trace], abs=1e-4)
    assert (tr["pre"], tr["post"]) == (t["pre"][-1], t["post"][-1])
    # the loss on the search's own rating: the table's height at the trained codes
    h = best["table"][(tr["pre"], tr["post"])]
    assert tr["height"] == pytest.approx(h, rel=1e-12)
    assert tr["loss_pct"] == pytest.approx(100 * (best["height"] - h) / best["height"])
    assert 0 <= tr["loss_pct"] < 3 and tr["converged"]


def test_model_training_fails_when_the_counts_disagree(tmp_path, monkeypatch):
    mb = _bench_model()

    class Miscounting(trainloop.LogicTransmitter):
        def close(self):
            super().close()
            self.tr_cnt += 1

    monkeypatch.setattr(mb.trainloop, "LogicTransmitter", Miscounting)
    resp = _synthetic(mb)
    with pytest.raises(ValueError, match="TR_CNT"):
        mb.train_codes(resp, 0.14, tmp_path)


def test_a_session_of_the_full_budget(tx):
    """200 requests (the partner's budget) over one pipe: each counted, the codes
    following a known walk, done the last."""
    tx.request(INIT, HOLD, HOLD)
    for k in range(198):
        want = (NOT, UPD)
        req = (HOLD, INC) if k % 2 == 0 else (HOLD, DEC)
        assert tx.request(U, *req) == want
        assert tx.codes() == ((0, 5) if k % 2 == 0 else (0, 4))
    assert tx.request(DONE, HOLD, HOLD) == (NOT, NOT)
    assert tx.tr_cnt == tx.requests == 200
