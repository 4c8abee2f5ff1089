#!/usr/bin/env python3
"""dcc: the duty-correction sign-off bench (Quad-Carve specification: quarter-rate duty
error after correction, from a start within 45 to 55 %, with the codes the logic found).

For one corner, sample and input duty (SIGNOFF_DUTY_IN, %), on transistors through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST:
 1. the corrector path of I and Q: bench sources (50 ohm per side, 25 ps 10-90 %
    edges, 600 mVppd, duty duty_in, Q 100 ps after I) -> clk_in -> 20 fF of wire ->
    dcc_corr -> clk_tree (spice/clk_tree.spice). The carve clock pins carry their
    real loads, three carve_mux4 (static data) and the detector's two dcc_lim, each
    into its dcc_lpf; the retime and divider outputs, which the carve pins see only
    through their buffers' inputs, carry estimated capacitors (C_RETIME_I,
    C_RETIME_Q, C_DIV); bias from bias_gen (50 uA with 5 Mohm). One transient steps
    the codes SWEEP on the code pins (N0 cycles to settle first, NS after each step,
    N measured); at the carve pins it gives the duty from the crossings of cip - cin
    and cqp - cqn (benches/dccmeas.py), and at the limiters' outputs the average of
    their difference, which dcc_lpf passes to its comparator (scaled by its DC gain
    LPF_K). The filters start from a differential of zero (an .ic line; see
    docs/failures/dcc-lim-filter-start.md). The other codes are interpolated
    linearly between the sweep codes.
    Detector gain: the slope of that average against the duty at the pins (mV per %).
    Comparator offset and residual of this sample: benches/strongarm_tran.py's deck
    (dcc_det's filters and comparators alone, fed at the limiters' output level).
    Noise: strongarm_tran.noise_mv (an estimate). Gain, offsets, residuals and noise
    are all referred to the limiters' outputs (dcc_lpf scales the average by LPF_K on
    its way to the comparator; the ratios that the loop sees are the same either way).
 2. the logic's duty loop (tb/dccloop.py, the RTL in Icarus) on tables of the duty
    that the detector reports at each code, 50 + (average + residual) / gain, with
    the comparators' offsets and noise;
 3. the codes found, applied to the same transistor path fed with the same duty:
    the duty at the carve pins.
Figures: duty_error_pct (the worse of I and Q, |duty - 50|), code_i, code_q,
duty_i_before, duty_q_before (at code 32, the registers' reset value), duty_i_after,
duty_q_after, decisions, gain_mv_per_pct, offset_mv_i/_q, residual_mv_i/_q,
noise_mv_rms, tdec_ps_mean/_max (comparator decision time), cm_v (the limiters'
output level), cm_pins_v (the pins' common mode), duty_i_cK/duty_q_cK (the sweep),
avg_i_mv_cK/avg_q_mv_cK (the limiters' average at each sweep code) and
pins_avg_i_mv_cK/pins_avg_q_mv_cK (the pins' own average, which the detector no
longer reads: printed to show what it rejects), converged_i/_q, timeout_i/_q, cpu_s (this
process and its children).

find_codes() does steps 1 and 2 for the lane bench. Every failure raises; main()
exits non-zero.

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
import dccmeas  # noqa: E402
import spicekit  # noqa: E402
import strongarm_tran  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T = 400e-12                 # 2.5 GHz
TR = 25e-12 / 0.8           # linear ramp with 25 ps 10-90 %
TS = 100e-12
N0, NS, N = 3, 2, 4          # cycles to settle first, to settle after a code step, measured
A = 0.3                     # single-ended amplitude of the sources (600 mVppd)
SWEEP = (0, 16, 32, 48, 63)     # five codes: dcc_corr lies up to 0.5 % off a line through three
CENTRE = 32
C_LPF = 300e-15             # dcc_lpf output capacitor per side (cells/dcc_lpf.sch)
LPF_MID = 0.842             # dcc_lpf's first node against its input at DC, (R2 + R3) / (R1 + R2 + R3)
LIM_DROP = 1.16             # vcc minus dcc_lim's output level (0.4 V of its 0.8 V swing, a VBE): an estimate
LPF_K = 0.763               # dcc_lpf DC gain (its divider R3 / (R1 + R2 + R3)), benches/dcc_lpf_tran.py
# estimated loads of the branches that are not the carve pins: a cml_latch clock input
# about 13 fF (docs/failures/cml-buf-fall-edge.md); the wire of every branch is in
# spice/clk_tree.spice itself
C_RETIME_I = 10 * 13e-15
C_RETIME_Q = 8 * 13e-15
C_DIV = 2 * 13e-15
C_ROUTE = 3e-15             # dcc_corr to the tree's buffers, per side (qc_tx counts it)
CELLS = ("bias_gen", "clk_in", "dcc_corr", "cml_buf", "carve_mux4",
         "dcc_lim", "dcc_lpf", "strongarm")


def _src(sign: int, duty: float, mid: float, delay: float, cycles: int) -> str:
    pts = [(0.0, mid - sign * A), (TS + delay, mid - sign * A)]
    for k in range(cycles):
        t0 = TS + delay + k * T
        pts += [(t0 + TR, mid + sign * A), (t0 + duty * T, mid + sign * A),
                (t0 + duty * T + TR, mid - sign * A), (t0 + T, mid - sign * A)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)


def _code_pwl(codes: list[int], bit: int, vdd: float) -> str:
    """PWL of one code bit: codes[k] over segment k (50 ps edges)."""
    pts = [(0.0, vdd * ((codes[0] >> bit) & 1))]
    for k in range(1, len(codes)):
        t = seg_start(k)
        pts += [(t - 50e-12, pts[-1][1]), (t, vdd * ((codes[k] >> bit) & 1))]
    return " ".join(f"{t:.5e} {v:.3f}" for t, v in pts)


def seg_start(k: int) -> float:
    """Start of code segment k: the first gets N0 cycles to settle, each NS more."""
    return TS + (N0 - NS) * T + k * (NS + N) * T if k else 0.0


def seg_window(k: int) -> tuple[float, float]:
    """The measured part of segment k (after its settling cycles), I's time base."""
    a = TS + N0 * T + k * (NS + N) * T
    return a, a + N * T


def path_deck(header: str, netlist: str, vdd: float, vcc: float, duty_in: float,
              codes: list[tuple[int, int]], out: str) -> str:
    """One transient; the codes (code_i, code_q) follow one another, NS cycles to
    settle and N measured each (the first N0 to settle). Writes `out` with cip - cin,
    cqp - cqn and the pins' common mode."""
    mid = vcc - 0.3
    cyc = N0 + (len(codes) - 1) * NS + len(codes) * N + 2
    d = ["* dcc: corrector path of I and Q at the carve pins (benches/dcc.py)",
         header.rstrip(), netlist.rstrip(),
         f".include {ROOT / 'spice' / 'clk_tree.spice'}",
         f".include {ROOT / 'spice' / 'dcc_det.spice'}",
         "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
         "iref vcc irs 50u", "rref vcc irs 5meg",
         "xbg irs vdd vb_clk vb_dat vb_drv vcc 0 bias_gen"]
    for ch, idx in (("i", 0), ("q", 1)):
        seq = [c[idx] for c in codes]
        d += [f"vc{ch}{b} c{ch}{b} 0 pwl({_code_pwl(seq, b, vdd)})" for b in range(6)]
    for ch, delay in (("i", 0.0), ("q", T / 4)):
        d += [f"vs{ch}p s{ch}p 0 pwl({_src(+1, duty_in / 100, mid, delay, cyc)})",
              f"vs{ch}n s{ch}n 0 pwl({_src(-1, duty_in / 100, mid, delay, cyc)})",
              f"rs{ch}p s{ch}p k{ch}p 50", f"rs{ch}n s{ch}n k{ch}n 50",
              f"xck{ch} k{ch}p k{ch}n {ch}inp {ch}inn vb_clk vcc 0 clk_in",
              f"cw{ch}p {ch}inp 0 20f", f"cw{ch}n {ch}inn 0 20f",
              f"xdc{ch} {ch}inp {ch}inn {ch}cp {ch}cn " + " ".join(f"c{ch}{b}" for b in range(6))
              + " vb_clk vcc vdd 0 dcc_corr"]
    d += [f"cr{n} {n} 0 {C_ROUTE * 1e15:.0f}f" for n in ("icp", "icn", "qcp", "qcn")]
    d += ["xtree icp icn qcp qcn rip rin cip cin dip din rqp rqn cqp cqn vb_clk vcc 0 clk_tree",
          # static L1 data on the carving multiplexers' data inputs (bench sources)
          "vdh dh 0 {vcc}", "vdl dl 0 {vcc-0.3}"]
    for k in range(3):
        d.append(f"xcm{k} dh dl dl dh dh dl dl dh cip cin cqp cqn cm{k}p cm{k}n vb_drv vcc 0 carve_mux4")
    # the detector's limiters on the carve pins, each into its filter (the comparators
    # behind the filters' 100 kohm resistors are measured in their own deck)
    d += ["xlmi cip cin ilp iln vb_clk vcc 0 dcc_lim", "xlmq cqp cqn qlp qln vb_clk vcc 0 dcc_lim",
          "xlpi ilp iln iap ian vcc 0 dcc_lpf", "xlpq qlp qln qap qan vcc 0 dcc_lpf"]
    # the filters start at a differential of zero, near where they settle when the loop
    # has converged: they take tens of ns, and a filter that started from the operating
    # point's static clock (one side fully on) would draw, through the limiter's
    # followers, a current that reads as about 3 mV of average in the measured cycles
    # (docs/failures/dcc-lim-filter-start.md). The level is an estimate (the limiters'
    # output about vcc - 1.16 V); an error in it is common to both sides.
    lev = vcc - LIM_DROP
    ics = []
    for ch in ("i", "q"):
        ics += [f"v(xlp{ch}.mp)={lev * LPF_MID:.4f}", f"v(xlp{ch}.mn)={lev * LPF_MID:.4f}",
                f"v({ch}ap)={lev * LPF_K:.4f}", f"v({ch}an)={lev * LPF_K:.4f}"]
    d.append(".ic " + " ".join(ics))
    # the retime and divider branches, which the carve pins do not see but through
    # their buffers' inputs: their loads as capacitors (C_RETIME_I, _Q, C_DIV)
    for net, c in (("rip", C_RETIME_I), ("rin", C_RETIME_I), ("rqp", C_RETIME_Q),
                   ("rqn", C_RETIME_Q), ("dip", C_DIV), ("din", C_DIV)):
        d.append(f"cl{net} {net} 0 {c * 1e15:.0f}f")
    t_stop = seg_window(len(codes) - 1)[1] + T / 4 + 20e-12
    # pivrel: the 100 kohm filter nodes beside the HBT stages drew a pivot warning
    # ("singular matrix") at the first operating-point iteration without it; rshunt
    # (1 Tohm from every node to ground) gives the filter outputs a DC path
    ctl = [".option reltol=1e-3 pivrel=1e-6 rshunt=1e12", ".control", "set num_threads=1",
           f"tran 2p {t_stop:.6e} 0 8p",
           f"wrdata {out} v(cip)-v(cin) v(cqp)-v(cqn) (v(cip)+v(cin)+v(cqp)+v(cqn))/4"
           " v(ilp)-v(iln) v(qlp)-v(qln) (v(ilp)+v(iln)+v(qlp)+v(qln))/4",
           # quit: nothing may run after the control section
           "quit", ".endc", ".end"]
    return "\n".join(d + ctl) + "\n"


def run_path(header: str, netlist: str, vdd: float, vcc: float, duty_in: float,
             codes: list[tuple[int, int]], run_dir: Path, name: str) -> list[dict]:
    """duty_i, duty_q (%), avg_i_mv, avg_q_mv and cm (V) at the carve pins, per code pair."""
    run_dir = Path(run_dir)
    spicekit.run(path_deck(header, netlist, vdd, vcc, duty_in, codes, f"{name}.txt"),
                 run_dir, name=name)
    t, (vi, vq, cm_pins, li, lq, cm) = dccmeas.read_wrdata(run_dir / f"{name}.txt", 6)
    res = []
    for k in range(len(codes)):
        a, b = seg_window(k)
        wi = (t >= a - 1e-12) & (t <= b + T / 8)
        wq = (t >= a + T / 4 - 1e-12) & (t <= b + T / 4 + T / 8)
        res.append(dict(duty_i=dccmeas.duty(t[wi], vi[wi], min_periods=N - 1),
                        duty_q=dccmeas.duty(t[wq], vq[wq], min_periods=N - 1),
                        avg_i_mv=1e3 * dccmeas.average(t[wi], li[wi]),
                        avg_q_mv=1e3 * dccmeas.average(t[wq], lq[wq]),
                        pins_avg_i_mv=1e3 * dccmeas.average(t[wi], vi[wi]),
                        pins_avg_q_mv=1e3 * dccmeas.average(t[wq], vq[wq]),
                        cm=float(np.mean(cm[wi])), cm_pins=float(np.mean(cm_pins[wi]))))
    return res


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


def find_codes(header: str, netlist: str, run_dir: Path, vdd: float, vcc: float,
               duty_in: float, seed: int = 1, temp_c: float = 27.0) -> dict:
    """Steps 1 and 2: transistor runs of the corrector path and the detector, then the
    logic's loop on the model made of them. Returns code_i, code_q and the loop's and
    model's figures."""
    import dccloop  # tb/dccloop.py, the logic's loop in Icarus
    run_dir = Path(run_dir)
    sweep = run_path(header, netlist, vdd, vcc, duty_in, [(c, c) for c in SWEEP], run_dir, "sweep")
    centre = sweep[SWEEP.index(CENTRE)]
    sa = strongarm_tran.measure(header, netlist, centre["cm"], vdd, run_dir, name="sa_offset")
    # the estimate is at the comparator's input: referred to the pins through LPF_K
    noise = strongarm_tran.noise_mv(temp_c, C_LPF) / LPF_K
    out = {"duty_i_before": centre["duty_i"], "duty_q_before": centre["duty_q"],
           "tdec_ps_mean": sa["tdec_ps_mean"],
           "cm_v": centre["cm"], "cm_pins_v": centre["cm_pins"], "noise_mv_rms": noise,
           "tdec_ps_max": sa["tdec_ps_max"]}
    tabs = {}
    for ch in ("i", "q"):
        duties = [r[f"duty_{ch}"] for r in sweep]
        avgs = [r[f"avg_{ch}_mv"] for r in sweep]
        g = gain_mv_per_pct(duties, avgs)
        resid = sa[ch]["residual_mv"]
        tabs[ch] = [50.0 + (a + resid) / g for a in table(SWEEP, avgs)]
        out[f"gain_mv_per_pct_{ch}"] = g
        out[f"offset_mv_{ch}"] = sa[ch]["offset_mv"]
        out[f"residual_mv_{ch}"] = resid
        for c, r in zip(SWEEP, sweep):
            out[f"duty_{ch}_c{c}"] = r[f"duty_{ch}"]
            out[f"avg_{ch}_mv_c{c}"] = r[f"avg_{ch}_mv"]
            out[f"pins_avg_{ch}_mv_c{c}"] = r[f"pins_avg_{ch}_mv"]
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
        if not 40.0 <= duty_in <= 60.0:
            raise ValueError(f"SIGNOFF_DUTY_IN = {duty_in} is not a duty of 40 to 60 %")
        r = find_codes(header, netlist, run_dir, vdd, vcc, duty_in, seed=seed, temp_c=temp)
        after = run_path(header, netlist, vdd, vcc, duty_in, [(r["code_i"], r["code_q"])], run_dir,
                         "after")[0]
    except (spicekit.SpiceError, ValueError, RuntimeError, FileNotFoundError) as exc:
        print(f"dcc: {exc}", file=sys.stderr)
        return 1
    r["duty_i_after"], r["duty_q_after"] = after["duty_i"], after["duty_q"]
    r["duty_error_pct"] = max(abs(after["duty_i"] - 50.0), abs(after["duty_q"] - 50.0))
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
