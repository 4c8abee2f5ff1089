"""Run the RTL duty-correction loop (rtl/qc_dcc_loop.sv, qc_dcc_chan.sv) in Icarus around a detector model.

run_loop() writes the two duty tables (I and Q: the duty in % at each of the 64
codes of dcc_corr, for instance from transistor runs), compiles tb/dccloop_tb.sv
with the loop and the bench model tb/qc_dcc_model.sv, runs it, and parses what it
printed. The detector model is that of the bench model:

    dec = (gain * (duty - 50) * (swap ? -1 : 1) + offset + noise) > 0

with duty the table value at the present code seen through a first-order filter
(time constant tau_ns, the replica low-pass filter), offset in mV and Gaussian
noise of noise_mv_rms from a fixed seed (I uses seed, Q seed + 1).

Every failure raises: iverilog or vvp missing (FileNotFoundError), a compile
or run error, a bad argument or a line of output that does not parse
(RuntimeError or ValueError). The loop not finishing within max_cycles raises.
"""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from numbers import Integral, Real
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "qc_dcc_loop.sv", ROOT / "rtl" / "qc_dcc_chan.sv",
           ROOT / "tb" / "qc_dcc_model.sv",
           ROOT / "tb" / "dccloop_tb.sv")

# Loop settings: the register block's reset values (rtl/qc_logic.sv).
SETTLE_CYCLES = 32      # 204.8 ns at 156.25 MHz: about 10 time constants of 20 ns
ENDSTOP_PAIRS = 8
MAX_STEPS = 400
TAU_NS = 20.0
MAX_CYCLES = 400_000    # bench bound: 2.56 ms of wclk

_RESULT_KEYS = ("code_i", "code_q", "converged_i", "converged_q", "timeout_i",
                "timeout_q", "decisions", "violations", "finished")
_RESULT_RE = re.compile(r"^RESULT " + " ".join(rf"{k}=(\d+)" for k in _RESULT_KEYS) + r"$")
_DEC_RE = re.compile(r"^DEC (\d+) ([01]) ([01]) ([01]) (\d+) (\d+)$")


def _table(t, name: str) -> list[float]:
    try:
        vals = [float(v) for v in t]
    except TypeError as exc:
        raise ValueError(f"{name} must be a sequence of 64 numbers") from exc
    if len(vals) != 64:
        raise ValueError(f"{name} must hold 64 duties (one per code), not {len(vals)}")
    for k, v in enumerate(vals):
        if not math.isfinite(v) or not 0.0 < v < 100.0:
            raise ValueError(f"{name}[{k}] = {v} is not a duty in % (0 < duty < 100)")
    return vals


def _num(v, name: str, minimum: float | None = None) -> float:
    if isinstance(v, bool) or not isinstance(v, Real) or not math.isfinite(v):
        raise ValueError(f"{name} must be a finite number, not {v!r}")
    if minimum is not None and v < minimum:
        raise ValueError(f"{name} must be at least {minimum}, not {v}")
    return float(v)


def _code(v, name: str) -> int:
    if isinstance(v, bool) or not isinstance(v, Integral) or not 0 <= v <= 63:
        raise ValueError(f"{name} must be an integer code 0..63, not {v!r}")
    return int(v)


def parse_output(text: str) -> dict:
    """Parse dccloop_tb's output into run_loop's dict; raise on anything unexpected.

    Every line is a DEC line, the RESULT line, or Icarus's own end-of-run line
    ("... $finish called at ..."); anything else (an ERROR line, a garbled or a
    missing RESULT, decisions out of order, a count that disagrees) raises.
    """
    trace: list[tuple[int, int, int]] = []
    result = None
    for line in text.splitlines():
        line = line.strip()
        if not line or "$finish called" in line or line.startswith("VCD info"):
            continue
        m = _DEC_RE.match(line)
        if m:
            if result is not None:
                raise RuntimeError(f"dccloop: decision after the RESULT line: {line!r}")
            n, ci, cq = int(m[1]), int(m[5]), int(m[6])
            if n != len(trace) + 1:
                raise RuntimeError(f"dccloop: decision {n} out of order (expected {len(trace) + 1})")
            if ci > 63 or cq > 63:
                raise RuntimeError(f"dccloop: code out of range in {line!r}")
            trace.append((n, ci, cq))
            continue
        m = _RESULT_RE.match(line)
        if m:
            if result is not None:
                raise RuntimeError("dccloop: two RESULT lines")
            result = {k: int(v) for k, v in zip(_RESULT_KEYS, m.groups())}
            continue
        raise RuntimeError(f"dccloop: unparsed line in the bench output: {line!r}")
    if result is None:
        raise RuntimeError("dccloop: the bench printed no RESULT line")
    if result["finished"] != 1:
        raise RuntimeError("dccloop: the loop did not finish within the bench's cycle bound")
    if result["violations"] != 0:
        raise RuntimeError(f"dccloop: {result['violations']} comparator timing violations "
                           "(swap changed while dcc_clk high or too close to its rise)")
    if result["decisions"] == 0:
        raise RuntimeError("dccloop: the loop took no decision")
    if result["decisions"] != len(trace):
        raise RuntimeError(f"dccloop: RESULT says {result['decisions']} decisions, "
                           f"{len(trace)} DEC lines")
    for k in ("code_i", "code_q"):
        if result[k] > 63:
            raise RuntimeError(f"dccloop: {k} = {result[k]} out of range")
    for ch in ("i", "q"):
        if result[f"converged_{ch}"] and result[f"timeout_{ch}"]:
            raise RuntimeError(f"dccloop: channel {ch} reports convergence and a time-out")
    return {
        "code_i": result["code_i"], "code_q": result["code_q"],
        "converged_i": bool(result["converged_i"]), "converged_q": bool(result["converged_q"]),
        "timeout_i": bool(result["timeout_i"]), "timeout_q": bool(result["timeout_q"]),
        "decisions": result["decisions"], "trace": trace,
    }


def _tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise FileNotFoundError(f"dccloop: {name} is not on PATH (Icarus Verilog 13 is needed)")
    return path


def run_loop(duty_i, duty_q, gain_mv_per_pct, offset_mv_i, offset_mv_q, noise_mv_rms,
             seed, run_dir, duty_start=None) -> dict:
    """Run the RTL duty loop on the I and Q duty tables and return what it found.

    duty_i, duty_q   64 duties in % each, indexed by code (0..63)
    gain_mv_per_pct  detector gain in mV per % of duty error (> 0)
    offset_mv_i/_q   comparator offsets in mV
    noise_mv_rms     comparator noise in mV rms (>= 0)
    seed             noise seed, an integer (I uses seed, Q seed + 1)
    run_dir          folder for the table, the compiled bench and its log
    duty_start       start codes: None (32 for both, the registers' reset value),
                     one code for both, or a pair (code_i, code_q)

    Returns code_i, code_q, converged_i, converged_q, timeout_i, timeout_q,
    decisions (comparator decisions taken) and trace: one (decision number,
    code_i, code_q) per decision, with the codes at the time of that decision.
    """
    ti = _table(duty_i, "duty_i")
    tq = _table(duty_q, "duty_q")
    gain = _num(gain_mv_per_pct, "gain_mv_per_pct")
    if gain <= 0:
        raise ValueError(f"gain_mv_per_pct must be positive, not {gain}")
    oi = _num(offset_mv_i, "offset_mv_i")
    oq = _num(offset_mv_q, "offset_mv_q")
    noise = _num(noise_mv_rms, "noise_mv_rms", 0.0)
    if isinstance(seed, bool) or not isinstance(seed, Integral) or not 0 <= seed < 2**31 - 1:
        raise ValueError(f"seed must be an integer 0 .. 2**31 - 2, not {seed!r}")
    if duty_start is None:
        si = sq = 32
    elif isinstance(duty_start, (tuple, list)):
        if len(duty_start) != 2:
            raise ValueError("duty_start must be None, a code or a pair of codes")
        si, sq = _code(duty_start[0], "duty_start[0]"), _code(duty_start[1], "duty_start[1]")
    else:
        si = sq = _code(duty_start, "duty_start")

    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    run = Path(run_dir).resolve()
    run.mkdir(parents=True, exist_ok=True)
    tab = run / "dccloop_tab.txt"
    tab.write_text("".join(f"{v:.6f}\n" for v in ti + tq))
    exe = run / "dccloop.vvp"
    comp = subprocess.run([iverilog, "-g2012", "-o", str(exe), *map(str, SOURCES)],
                          capture_output=True, text=True, timeout=300)
    if comp.returncode != 0:
        raise RuntimeError(f"dccloop: iverilog failed:\n{comp.stdout}{comp.stderr}")
    args = [f"+tab={tab}", f"+gain={gain!r}", f"+off_i={oi!r}", f"+off_q={oq!r}",
            f"+noise={noise!r}", f"+seed={int(seed)}", f"+start_i={si}", f"+start_q={sq}",
            f"+settle={SETTLE_CYCLES}", f"+endstop={ENDSTOP_PAIRS}", f"+maxsteps={MAX_STEPS}",
            f"+tau={TAU_NS!r}", f"+maxcycles={MAX_CYCLES}"]
    sim = subprocess.run([vvp, "-n", str(exe), *args], capture_output=True, text=True,
                         timeout=600, cwd=run)
    (run / "dccloop.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise RuntimeError(f"dccloop: vvp exited with {sim.returncode}:\n{sim.stderr[-2000:]}")
    return parse_output(sim.stdout)


if __name__ == "__main__":
    import argparse
    import json

    ap = argparse.ArgumentParser(description="Run the RTL duty loop on linear tables.")
    ap.add_argument("--duty-in-i", type=float, default=45.0, help="input duty of I, %%")
    ap.add_argument("--duty-in-q", type=float, default=55.0, help="input duty of Q, %%")
    ap.add_argument("--gain", type=float, default=8.0)
    ap.add_argument("--off-i", type=float, default=20.0)
    ap.add_argument("--off-q", type=float, default=-20.0)
    ap.add_argument("--noise", type=float, default=1.0)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--run-dir", default=str(ROOT / "build" / "work" / "logic" / "dccloop"))
    a = ap.parse_args()
    lin = [38.7 + 22.3 * k / 63 for k in range(64)]
    r = run_loop([d + a.duty_in_i - 50 for d in lin], [d + a.duty_in_q - 50 for d in lin],
                 a.gain, a.off_i, a.off_q, a.noise, a.seed, a.run_dir)
    r["trace"] = f"{len(r['trace'])} entries"
    print(json.dumps(r, indent=1))
