"""Tests of the logic bench (benches/logic.py) and the duty-loop runner (tb/dccloop.py).

The Icarus runs here are short (about a CPU second each).
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))

import dccloop  # noqa: E402
import logic  # noqa: E402
from lanemeas import prbs7  # noqa: E402

LIN = [38.7 + 22.3 * k / 63 for k in range(64)]


def _shift(din):
    return [d + din - 50.0 for d in LIN]


def _figures(stdout: str) -> dict:
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


# --------------------------------------------------------------- the bench

def test_logic_bench_passes(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=600)
    assert p.returncode == 0, p.stderr
    f = _figures(p.stdout)
    assert f["failures"] == 0
    assert f["checks"] >= 80
    assert f["calib_timeout_flagged"] == 1
    assert f["reset_unknown_outputs"] == 0
    assert f["reset_checks"] > 300


def test_logic_bench_fails_without_icarus(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT,
                       env=env, capture_output=True, text=True, timeout=60)
    assert p.returncode != 0
    assert "failures" not in p.stdout
    assert "iverilog" in p.stderr


def test_parse_bench_counts_and_misses():
    text = ("CHECK a PASS x=1\nCHECK b FAIL y=2\nMISS b y=2\nFIGURE calib_timeout_flagged 1\n"
            "DONE checks=2 failures=1\n")
    r = logic.parse_bench(text, ("calib_timeout_flagged",))
    assert r["checks"] == 2 and r["failures"] == 1
    assert r["misses"] == [("b", "y=2")]
    assert r["figures"] == {"calib_timeout_flagged": 1}


@pytest.mark.parametrize("text", [
    "",                                                             # nothing at all
    "CHECK a PASS\n",                                               # no DONE (stopped early)
    "CHECK a PASS\nDONE checks=2 failures=0\n",                     # count disagrees
    "CHECK a FAIL\nDONE checks=1 failures=1\n",                     # failure not listed as a miss
    "CHECK a PASS\nsegmentation fault\nDONE checks=1 failures=0\n", # unknown line
    "CHECK a PASS\nDONE checks=1 failures=0\nCHECK b PASS\n",       # output after DONE
    "CHECK a PASS\nDONE checks=1 failures=0\n",                     # figure missing
])
def test_parse_bench_garbled_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text, ("calib_timeout_flagged",))


def test_prbs_case_is_current():
    lines = (ROOT / "tests" / "cases" / "prbs7_254.txt").read_text().splitlines()
    assert lines[0].startswith("// Written by tb/gen_prbs7_case.py")
    assert [int(b) for b in lines[1:]] == list(prbs7(254))


# --------------------------------------------------------------- dccloop

def test_run_loop_converges_both_orders(tmp_path):
    # I from 45 %, Q from 55 %: the table's 50 % codes are 46.05 and 17.80
    r = dccloop.run_loop(_shift(45), _shift(55), 8.0, 20.0, -20.0, 0.5, 3, tmp_path / "a")
    assert r["converged_i"] and r["converged_q"]
    assert not r["timeout_i"] and not r["timeout_q"]
    assert abs(r["code_i"] - 46) <= 1 and abs(r["code_q"] - 18) <= 1
    # the same with I and Q exchanged: the codes follow their tables
    s = dccloop.run_loop(_shift(55), _shift(45), 8.0, -20.0, 20.0, 0.5, 3, tmp_path / "b")
    assert abs(s["code_i"] - 18) <= 1 and abs(s["code_q"] - 46) <= 1
    assert r["decisions"] == len(r["trace"]) > 0
    n, ci, cq = r["trace"][0]
    assert (n, ci, cq) == (1, 32, 32)           # the registers' reset codes
    assert r["trace"][-1][0] == r["decisions"]


def test_run_loop_offset_cancels(tmp_path):
    # without the swap's cancellation a 20 mV offset at 8 mV/% would leave 2.5 %
    for off in (20.0, -20.0):
        r = dccloop.run_loop(_shift(50), _shift(50), 8.0, off, -off, 0.0, 1, tmp_path / str(off))
        assert abs(LIN[r["code_i"]] - 50.0) < 0.5
        assert abs(LIN[r["code_q"]] - 50.0) < 0.5


def test_run_loop_out_of_range_times_out(tmp_path):
    r = dccloop.run_loop(_shift(35), _shift(65), 8.0, 0.0, 0.0, 0.5, 7, tmp_path)
    assert r["timeout_i"] and not r["converged_i"] and r["code_i"] == 63
    assert r["timeout_q"] and not r["converged_q"] and r["code_q"] == 0


def test_run_loop_start_code(tmp_path):
    r = dccloop.run_loop(_shift(50), _shift(50), 8.0, 0.0, 0.0, 0.0, 1, tmp_path, duty_start=(5, 60))
    assert r["trace"][0][1:] == (5, 60)
    assert abs(r["code_i"] - 32) <= 1 and abs(r["code_q"] - 32) <= 1


@pytest.mark.parametrize("kwargs", [
    {"duty_i": LIN[:63]},                 # 63 values
    {"duty_q": LIN[:-1] + [float("nan")]},
    {"gain_mv_per_pct": 0.0},
    {"noise_mv_rms": -1.0},
    {"seed": 1.5},
    {"duty_start": 64},
    {"duty_start": (1, 2, 3)},
])
def test_run_loop_bad_arguments_raise(tmp_path, kwargs):
    args = dict(duty_i=LIN, duty_q=LIN, gain_mv_per_pct=8.0, offset_mv_i=0.0, offset_mv_q=0.0,
                noise_mv_rms=0.0, seed=1, run_dir=tmp_path)
    args.update(kwargs)
    with pytest.raises(ValueError):
        dccloop.run_loop(**args)


def test_run_loop_without_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        dccloop.run_loop(LIN, LIN, 8.0, 0.0, 0.0, 0.0, 1, tmp_path)


def test_run_loop_compile_error_raises(tmp_path, monkeypatch):
    bad = tmp_path / "broken.sv"
    bad.write_text("module broken(; endmodule\n")
    monkeypatch.setattr(dccloop, "SOURCES", dccloop.SOURCES + (bad,))
    with pytest.raises(RuntimeError, match="iverilog failed"):
        dccloop.run_loop(LIN, LIN, 8.0, 0.0, 0.0, 0.0, 1, tmp_path)


GOOD = ("DEC 1 0 0 1 32 32\nDEC 2 1 1 0 32 32\n"
        "RESULT code_i=33 code_q=31 converged_i=1 converged_q=1 timeout_i=0 timeout_q=0 "
        "decisions=2 violations=0 finished=1\n"
        "dccloop_tb.sv:120: $finish called at 1000 (1ps)\n")


def test_parse_output_good():
    r = dccloop.parse_output(GOOD)
    assert (r["code_i"], r["code_q"]) == (33, 31)
    assert r["converged_i"] is True and r["timeout_q"] is False
    assert r["trace"] == [(1, 32, 32), (2, 32, 32)]


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("RESULT", "RESLUT"),                               # garbled RESULT
    GOOD.replace("code_q=31 ", ""),                                 # field missing
    GOOD.replace("decisions=2", "decisions=3"),                     # count disagrees
    GOOD.replace("DEC 2", "DEC 3"),                                 # decision skipped
    GOOD.replace("finished=1", "finished=0"),                       # loop never ended
    GOOD.replace("violations=0", "violations=1"),                   # comparator timing broken
    GOOD.replace("timeout_i=0", "timeout_i=1"),                     # converged and timed out
    GOOD + "ERROR missing or bad plusarg gain\n",                   # an error line
    GOOD.replace("DEC 1 0 0 1 32 32", "DEC 1 0 x 1 32 32"),         # unknown decision
    "RESULT code_i=32 code_q=32 converged_i=0 converged_q=0 timeout_i=0 timeout_q=0 "
    "decisions=0 violations=0 finished=1\n",                       # no decision taken
])
def test_parse_output_garbled_raises(text):
    with pytest.raises(RuntimeError):
        dccloop.parse_output(text)
