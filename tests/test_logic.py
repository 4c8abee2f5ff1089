"""Tests of the logic bench (benches/logic.py) and the duty-loop runner (tb/dccloop.py).

The Icarus runs here are short (about a CPU second each).
"""
import json
import os
import shutil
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
    assert f["checks"] >= 290          # 202 before the tap training and PRBS15/31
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


GOOD_MAIN = ("CHECK a PASS x=1\nCHECK b PASS y=2\nFIGURE calib_timeout_flagged 1\n"
             "DONE checks=2 failures=0\n")


@pytest.mark.parametrize("text", [
    "",                                                             # nothing at all
    "CHECK a PASS\n",                                               # no DONE (stopped early)
    "CHECK a PASS\nDONE checks=2 failures=0\n",                     # count disagrees
    "CHECK a FAIL\nDONE checks=1 failures=1\n",                     # failure not listed as a miss
    "CHECK a PASS\nsegmentation fault\nDONE checks=1 failures=0\n", # unknown line
    "CHECK a PASS\nDONE checks=1 failures=0\nCHECK b PASS\n",       # output after DONE
    "CHECK a PASS\nDONE checks=1 failures=0\n",                     # figure missing
    "FIGURE calib_timeout_flagged 1\nDONE checks=0 failures=0\n",   # no check at all
    "FIGURE calib_timeout_flagged 1\nDONE checks=3 failures=0\n",   # a count but no CHECK line
    GOOD_MAIN.replace("DONE checks=2 failures=0", "DONE checks=2"),            # summary cut short
    GOOD_MAIN.replace("DONE checks=2 failures=0", "DONE checks=2 failures=x"), # summary garbled
    GOOD_MAIN.replace("DONE checks=2 failures=0", "DONE checks=2 failures=0 extra"),
    GOOD_MAIN.replace("DONE checks=2 failures=0", "DONE  checks=2 failures=0"),
    GOOD_MAIN.replace("DONE checks=2 failures=0", "done checks=2 failures=0"),
    GOOD_MAIN.replace("DONE checks=2 failures=0\n", ""),                     # summary missing
    GOOD_MAIN + "DONE checks=2 failures=0\n",                                # summary twice
    GOOD_MAIN.replace("CHECK b PASS y=2\n", "CHECK b PASS y=2\nUNKNOWN p x 1\n"),
])
def test_parse_bench_garbled_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text, ("calib_timeout_flagged",))


def test_parse_bench_good_main():
    r = logic.parse_bench(GOOD_MAIN, ("calib_timeout_flagged",))
    assert (r["checks"], r["failures"], r["misses"]) == (2, 0, [])


GOOD_RESET = ("UNKNOWN in_reset cap_sel x\nFIGURE reset_unknown_outputs 1\n"
              "FIGURE reset_checks 321\nDONE checks=321 failures=1\n")


def test_parse_bench_reset_counts():
    r = logic.parse_bench(GOOD_RESET, ("reset_unknown_outputs", "reset_checks"), check_lines=False)
    assert (r["checks"], r["failures"]) == (321, 1)
    assert r["unknown"] == [("in_reset", "cap_sel")]


@pytest.mark.parametrize("text", [
    GOOD_RESET.replace("checks=321", "checks=0").replace("reset_checks 321", "reset_checks 0"),
    GOOD_RESET.replace("DONE checks=321 failures=1", "DONE checks=321"),
    GOOD_RESET.replace("DONE checks=321 failures=1\n", ""),
    GOOD_RESET.replace("failures=1", "failures=400"),                 # more failures than checks
    GOOD_RESET.replace("FIGURE reset_checks 321\n", ""),
    "CHECK a PASS\n" + GOOD_RESET,                                    # CHECK lines not expected
])
def test_parse_bench_reset_garbled_raises(text):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text, ("reset_unknown_outputs", "reset_checks"), check_lines=False)


def test_run_fails_when_main_bench_checks_nothing(tmp_path, monkeypatch):
    # a main bench that compiles, runs and ends cleanly but makes no check
    empty = tmp_path / "empty_tb.sv"
    empty.write_text("module qc_logic_tb;\n  initial begin\n"
                     "    $display(\"FIGURE calib_timeout_flagged 1\");\n"
                     "    $display(\"DONE checks=0 failures=0\");\n"
                     "    $finish;\n  end\nendmodule\n")
    monkeypatch.setattr(logic, "MAIN_TB", [empty])
    with pytest.raises(logic.BenchError, match="no check"):
        logic.run(tmp_path / "work")


@pytest.fixture(scope="module")
def elaborated(tmp_path_factory):
    """qc_logic elaborated by Yosys (proc, flatten, opt) as its JSON module."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    out = tmp_path_factory.mktemp("yosys") / "qc_logic.json"
    rtl = " ".join(str(f) for f in sorted((ROOT / "rtl").glob("*.sv")))
    p = subprocess.run(["yosys", "-q", "-p", f"read_slang {rtl} --top qc_logic; hierarchy -top "
                        f"qc_logic; proc; flatten; opt; write_json {out}"],
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    return json.loads(out.read_text())["modules"]["qc_logic"]


# cap_sel drives a clock multiplexer, cap_det_en and dcc_det_en the detectors' bias
# switches: in the elaborated logic each must be the Q output of one flop clocked by
# wclk (a choice between flops could glitch), the enables reset high (on)
@pytest.mark.parametrize("port, reset", [("cap_sel", 0), ("cap_det_en", 1), ("dcc_det_en", 1)])
def test_pin_driven_by_one_flop(elaborated, port, reset):
    mod = elaborated
    sel = mod["ports"][port]["bits"]
    wclk = mod["ports"]["wclk"]["bits"]
    drivers = [c for c in mod["cells"].values()
               for pin, bits in c["connections"].items()
               if c["port_directions"].get(pin) == "output" and set(bits) & set(sel)]
    assert len(drivers) == 1, drivers
    assert drivers[0]["type"] == "$adff", drivers[0]["type"]
    assert drivers[0]["connections"]["Q"] == sel
    assert drivers[0]["connections"]["CLK"] == wclk
    assert int(drivers[0]["parameters"]["ARST_VALUE"], 2) == reset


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
