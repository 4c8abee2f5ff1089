#!/usr/bin/env python3
"""dcc: the duty-correction sign-off bench (Quad-Carve specification: quarter-rate duty
error after correction, from a start within 45 to 55 %, with the codes the logic found).

For one corner, sample and input duty (SIGNOFF_DUTY_IN, %), on transistors through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST:
 1. the corrector path of I and Q (benches/clkpath.py, its "estimated" loads): the
    bench clocks of benches/clocksrc.py (duty duty_in, EMF +-300 mV a pin behind
    50 ohm, 600 mVppd at the terminated pins, Q 100 ps after I, no breakpoints, a
    soft start) -> clk_in -> 3 fF -> dcc_corr -> 3 fF -> clk_tree. The carve clock pins
    carry their real loads, three carve_mux4 (static data) and the detector (dcc_det's
    own lines: its two dcc_lim, each into its dcc_lpf, and the two strongarm held in
    reset); the retime and divider outputs, which the carve pins see only through
    their buffers' inputs, carry estimated capacitors (the
    lane's own latches and divider in their place move the carve-pin duty by 0.01 to
    0.02 %, benches/clkpath.py); bias from bias_gen (50 uA with 5 Mohm). One
    transient steps the codes of sweep_codes(duty_in) on the code pins (N0 cycles to
    settle first, NS after each step, N measured); at the carve pins it gives the
    duty from the crossings of cip - cin and cqp - cqn (benches/dccmeas.py), and at
    the limiters' outputs the average of their difference, which dcc_lpf passes to
    its comparator (scaled by its DC gain LPF_K). The other codes are interpolated
    linearly between the sweep codes. Against each code run alone from the same start
    (tt and ss_hot, 45 % in, 12 codes from 0 to 63, by hand) the table of the four
    sweep codes lies within 0.1 % of duty between the two near codes, where the loop's
    band edges lie, 0.10 to 0.16 % low at code 32 (duty_*_before) and up to 0.38 % low
    between code 0 and the near codes, which only the loop's way to them crosses.
    The start and the sweep's order matter: the kit's HBT model heats each device by
    its own power (time constants of 5 to 11 ns seen), so a pair that starts with its
    whole current on one side, or a code that puts the clock far from 50 %, leaves the
    two halves of the pairs after it unequally warm for nanoseconds, which reads as an
    offset (0.6 to 1.4 % of duty in the former bench; code 48 read 0.37 % apart after
    code 32 and after code 63: docs/failures/dcc-bench-thermal-start.md). So the
    operating point has the clocks at their mid level and the code pins at 32 (every
    pair balanced, as the stages after dcc_corr are once the loop has converged), and
    the two codes NEAR on either side of the expected answer come first; codes 0 and
    63, which only carry the loop's way there, come after them.
    Detector gain: the slope of that average against the duty at the pins (mV per %).
    Comparator offset and residual of this sample: benches/strongarm_tran.py's deck
    (dcc_det's filters and comparators alone, fed at the limiters' output level).
    Noise: strongarm_tran.noise_mv (an estimate). Gain, offsets, residuals and noise
    are all referred to the limiters' outputs (dcc_lpf scales the average by LPF_K on
    its way to the comparator; the ratios that the loop sees are the same either way).
 2. the logic's duty loop (tb/dccloop.py, the RTL in Icarus) on tables of the duty
    that the detector reports at each code, 50 + (average + residual) / gain, with
    the comparators' offsets and noise;
 3. the codes found, applied to the same transistor path fed with the same duty, in
    a transient of their own from the soft start: the duty at the carve pins, and
    the four carve windows there with the duties they imply (dccmeas.window_duties,
    what benches/lane.py's windows give).
Figures: duty_error_pct (the worse of I and Q, |duty - 50|), code_i, code_q,
duty_i_before, duty_q_before (at code 32, the registers' reset value, interpolated
between the sweep codes), duty_i_after, duty_q_after, win_duty_error_pct (the same
from the windows), skew_ps_after, window0..3_ps_after, decisions, gain_mv_per_pct,
offset_mv_i/_q, residual_mv_i/_q, noise_mv_rms, tdec_ps_mean/_max (comparator decision
time), cm_v (the limiters' output level), cm_pins_v (the pins' common mode),
det_zero_i_pct/_q_pct (the pins' duty that the detector, with its comparator's residual,
reads as 50 %: its zero against the true crossings), for each
sweep code k (in the order run) sweep_code_sk, duty_i_sk/duty_q_sk, avg_i_mv_sk/
avg_q_mv_sk (the limiters' average) and pins_avg_i_mv_sk/_q_mv_sk (the pins' own
average, which the detector does not read: printed to show what it rejects),
converged_i/_q, timeout_i/_q, cpu_s (this process and its children).

Mismatch samples: ngspice draws a sample's device parameters from its seed in the order
of the flattened instance list, so the clock-path deck and the comparator-offset deck
hold their blocks in qc_tx's order (spice/qc_tx.spice lists the detector, bias_gen, the
clock path and the carve multiplexers first) and check it: at a given seed each of their
devices draws what the same device draws in the lane's deck (benches/clkpath.py, "the
mismatch draw"; docs/failures/lane-samples-duty-draw.md). Before, the two decks drew
other offsets than the lane's devices had, and the codes corrected other devices. The
path deck starts every HBT cold (benches/clkpath.py, cold_start_lines), as the lane
starts: from the operating point's own heating, which a sample's offsets leave
unbalanced between the halves of a pair, the duty drifted 0.5 % over 20 ns.

find_codes() does steps 1 and 2 for the lane bench, from the lane's own input duty.
Every failure raises; main() exits non-zero.

By hand: python3 benches/dcc.py --corner tt --duty-in 45 (build/work/dcc/bench/...).
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))
import clkpath  # noqa: E402
import clocksrc  # noqa: E402
import dccmeas  # noqa: E402
import spicekit  # noqa: E402
import strongarm_tran  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T = clkpath.T
N0, NS, N = 3, 2, 3          # cycles to settle first, to settle after a code step, measured
CENTRE = 32                  # the registers' reset code
NEAR = 8                     # the near sweep codes lie this far on either side of the expected code
SLOPE_PCT = 0.34             # duty per code of dcc_corr at tt (0.28 to 0.40 over the corners,
                             # cells/dcc_corr.sch): only places the near codes
C_LPF = clkpath.C_LPF
LPF_K = clkpath.LPF_K
CELLS = ("bias_gen", "clk_in", "dcc_corr", "cml_buf", "carve_mux4",
         "dcc_lim", "dcc_lpf", "strongarm")


def expected_code(duty_in: float) -> int:
    """The code that would correct `duty_in` (%) on a nominal dcc_corr (SLOPE_PCT a code)."""
    d = clocksrc.check_duty(duty_in)
    return int(np.clip(round(CENTRE + (50.0 - d) / SLOPE_PCT), 0, 63))


def sweep_codes(duty_in: float) -> list[int]:
    """The codes of the sweep, in the order they are run: the expected code less and
    plus NEAR first, then 0 and 63 (each once)."""
    c = expected_code(duty_in)
    lo, hi = max(1, c - NEAR), min(62, c + NEAR)
    out = []
    for k in (lo, hi, 0, 63):
        if k not in out:
            out.append(k)
    return out


def run_path(header: str, netlist: str, vdd: float, vcc: float, duty_in: float,
             codes: list[tuple[int, int]], run_dir: Path, name: str,
             loads: str = "estimated") -> list[dict]:
    """clkpath.run_path with this bench's cycle counts."""
    return clkpath.run_path(header, netlist, vdd, vcc, duty_in, codes, run_dir, name, loads,
                            n0=N0, ns=NS, n=N)


def table(codes, values) -> list[float]:
    """64 values, linear between the given codes (which must include 0 and 63)."""
    if list(codes) != sorted(codes) or codes[0] != 0 or codes[-1] != 63:
        raise ValueError(f"the sweep codes must rise from 0 to 63, not {codes}")
    return [float(v) for v in np.interp(np.arange(64), codes, values)]


def gain_mv_per_pct(duties, avgs) -> float:
    """Least-squares slope of the detector's average (mV) against the duty (%)."""
    d, a = np.asarray(duties, float), np.asarray(avgs, float)
    if d.size < 2 or np.ptp(d) < 1.0:
        raise ValueError("the sweep's duties span less than 1 %: no detector gain")
    g = float(np.polyfit(d, a, 1)[0])
    if g <= 0:
        raise ValueError(f"the detector's average falls with the duty ({g:.3f} mV/%)")
    return g


def detector_zero(codes, duties, avgs, resid_mv: float) -> float:
    """The duty at the carve pins (%) that the detector reads as 50 %: the pins' duty,
    linear between the sweep codes, at the code where the average plus the comparator's
    residual crosses zero. Raises unless the average rises with the code and crosses
    zero within the sweep."""
    c = np.asarray(codes, float)
    a = np.asarray(avgs, float) + float(resid_mv)
    d = np.asarray(duties, float)
    if c.size < 2 or c.size != a.size or c.size != d.size or np.any(np.diff(c) <= 0):
        raise ValueError("the detector's zero needs rising codes with one average and duty each")
    if np.any(np.diff(a) <= 0):
        raise ValueError("the detector's average does not rise with the code")
    if not a[0] < 0 < a[-1]:
        raise ValueError("the detector's average does not cross zero within the sweep")
    return float(np.interp(np.interp(0.0, a, c), c, d))


def find_codes(header: str, netlist: str, run_dir: Path, vdd: float, vcc: float,
               duty_in: float, seed: int = 1, temp_c: float = 27.0,
               loads: str = "estimated") -> dict:
    """Steps 1 and 2 for clocks that leave the bench at duty_in (%): transistor runs of
    the corrector path and the detector, then the logic's loop on the model made of
    them. Returns code_i, code_q and the loop's and model's figures. loads "lane" runs
    the path with the lane's own retime latches and divider (their cells must be in
    the netlist)."""
    import dccloop  # tb/dccloop.py, the logic's loop in Icarus
    run_dir = Path(run_dir)
    order = sweep_codes(duty_in)
    sweep = run_path(header, netlist, vdd, vcc, duty_in, [(c, c) for c in order], run_dir,
                     "sweep", loads)
    codes = sorted(order)
    by_code = {c: r for c, r in zip(order, sweep)}
    rows = [by_code[c] for c in codes]
    near = rows[1] if len(rows) > 2 else rows[0]
    sa = strongarm_tran.measure(header, netlist, near["cm"], vdd, run_dir, name="sa_offset")
    # the estimate is at the comparator's input: referred to the pins through LPF_K
    noise = strongarm_tran.noise_mv(temp_c, C_LPF) / LPF_K
    out = {"tdec_ps_mean": sa["tdec_ps_mean"], "tdec_ps_max": sa["tdec_ps_max"],
           "cm_v": near["cm"], "cm_pins_v": near["cm_pins"], "noise_mv_rms": noise}
    tabs = {}
    for ch in ("i", "q"):
        duties = [r[f"duty_{ch}"] for r in rows]
        avgs = [r[f"avg_{ch}_mv"] for r in rows]
        g = gain_mv_per_pct(duties, avgs)
        resid = sa[ch]["residual_mv"]
        tabs[ch] = [50.0 + (a + resid) / g for a in table(codes, avgs)]
        out[f"duty_{ch}_before"] = table(codes, duties)[CENTRE]
        out[f"det_zero_{ch}_pct"] = detector_zero(codes, duties, avgs, resid)
        out[f"gain_mv_per_pct_{ch}"] = g
        out[f"offset_mv_{ch}"] = sa[ch]["offset_mv"]
        out[f"residual_mv_{ch}"] = resid
    for k, (c, r) in enumerate(zip(order, sweep)):
        out[f"sweep_code_s{k}"] = c
        for ch in ("i", "q"):
            out[f"duty_{ch}_s{k}"] = r[f"duty_{ch}"]
            out[f"avg_{ch}_mv_s{k}"] = r[f"avg_{ch}_mv"]
            out[f"pins_avg_{ch}_mv_s{k}"] = r[f"pins_avg_{ch}_mv"]
    gain = 0.5 * (out["gain_mv_per_pct_i"] + out["gain_mv_per_pct_q"])
    # the model takes one gain: tables are scaled so that each channel's own gain holds
    for ch in ("i", "q"):
        k = out[f"gain_mv_per_pct_{ch}"] / gain
        tabs[ch] = [50.0 + (d - 50.0) * k for d in tabs[ch]]
    loop = dccloop.run_loop(tabs["i"], tabs["q"], gain, out["offset_mv_i"], out["offset_mv_q"],
                            noise, seed, run_dir / "loop")
    out["gain_mv_per_pct"] = gain
    out.update({k: loop[k] for k in ("code_i", "code_q", "converged_i", "converged_q",
                                     "timeout_i", "timeout_q", "decisions")})
    out["trace"] = loop["trace"]
    out["table_i"], out["table_q"] = tabs["i"], tabs["q"]
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="by hand only (signoff sets SIGNOFF_*)")
    ap.add_argument("--duty-in", type=float, default=45.0)
    args = ap.parse_args()
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
            vdd = float(os.environ["SIGNOFF_VDD"])
            vcc = float(os.environ["SIGNOFF_VCC"])
            temp = float(os.environ["SIGNOFF_TEMP"])
            duty_in = float(os.environ["SIGNOFF_DUTY_IN"])
            seed = int(os.environ.get("SIGNOFF_SEED") or 1)
            corner = os.environ.get("SIGNOFF_CORNER", "?")
        else:
            c = spicekit.corner(args.corner)
            header = spicekit.header(args.corner)
            parts = []
            for cell in CELLS:
                p = ROOT / "build" / "cells" / f"{cell}.spice"
                if not p.is_file():
                    raise SystemExit(f"dcc: {p} is missing: run `make netlists`")
                parts.append(p.read_text())
            netlist = "\n".join(parts)
            vdd, vcc, temp, duty_in, seed = c["vdd"], c["vcc"], c["temp"], args.duty_in, 1
            corner = args.corner
            run_dir = ROOT / "build" / "work" / "dcc" / "bench" / f"{corner}_{duty_in:g}"
        clocksrc.check_duty(duty_in)
        r = find_codes(header, netlist, run_dir, vdd, vcc, duty_in, seed=seed, temp_c=temp)
        after = run_path(header, netlist, vdd, vcc, duty_in, [(r["code_i"], r["code_q"])], run_dir,
                         "after")[0]
        wd = dccmeas.window_duties([after[f"window{j}_ps"] for j in range(4)])
    except (spicekit.SpiceError, ValueError, RuntimeError, FileNotFoundError) as exc:
        print(f"dcc: {exc}", file=sys.stderr)
        return 1
    r["duty_i_after"], r["duty_q_after"] = after["duty_i"], after["duty_q"]
    r["duty_error_pct"] = max(abs(after["duty_i"] - 50.0), abs(after["duty_q"] - 50.0))
    r["win_duty_error_pct"] = wd["duty_error"]
    r["skew_ps_after"] = after["skew_ps"]
    for j in range(4):
        r[f"window{j}_ps_after"] = after[f"window{j}_ps"]
    (run_dir / "trace.txt").write_text("".join(f"{n} {ci} {cq}\n" for n, ci, cq in r["trace"]))
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    r["cpu_s"] = me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime
    print(f"# dcc corner {corner}, duty_in {duty_in:g} %, seed {seed}, schematic netlists")
    for k, v in r.items():
        if k in ("trace", "table_i", "table_q"):
            continue
        print(f"{k} = {float(v):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
