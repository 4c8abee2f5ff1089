#!/usr/bin/env python3
"""clkpath: the clock path of qc_tx from its clock pins to the carve clock pins, in one
transient, for the duty-correction flow (benches/dcc.py) and as a bench of its own.

The deck (path_deck) holds, as qc_tx wires them (spice/qc_tx.spice): the bench clocks of
benches/clocksrc.py (I and Q, duty duty_in, EMF +-300 mV a pin behind 50 ohm: 600 mVppd
at the terminated pins, Q 100 ps after I), clk_in x 2, 3 fF of wire, dcc_corr x 2
(codes on their pins from PWL sources, one code pair after another), 3 fF, clk_tree
(spice/clk_tree.spice), and on the carve clock pins the three carve_mux4 (static data)
and the detector's two dcc_lim, each into its dcc_lpf (the comparators behind the
filters' 100 kohm are measured in their own deck, benches/strongarm_tran.py); bias from
bias_gen (50 uA with 5 Mohm). The tree's other branches carry, by `loads`:
  "lane"       the lane's own loads: retime_taps (spice/retime_taps.spice, 22 cml_latch:
               10 clock pairs on I, 12 on Q; data held at L1) on the retime nets, and
               cml_div2r (spice/capture.spice, reset held off) on the I retime net, its
               output loaded with DIV_OUT_C per side (the clock pairs of the four cml_ser2
               and capture's two cml2cmos, estimated);
  "estimated"  capacitors in their place (C_RETIME_I + C_DIV on I, C_RETIME_Q), which need
               no cml_latch or cml_divrst netlist and cost less.
Start: the clock sources grow in from their mid level (clocksrc's soft start, SOFT) and
the code pins hold the centre code 32 at the operating point (OP_CODE) and step to the
first code at T_OP, so that the operating point has every pair balanced, as the pairs
are, on average, once the loop has brought the clock to 50 %: from a static clock one
transistor of each pair starts hot and the other cold, and with any other code at the
operating point the DAC's offset switches every stage after dcc_corr to one side; the
kit's HBT self-heating (time constants of 5 to 11 ns) then reads as an offset over the
next nanoseconds, 0.6 to 1.4 % of duty (docs/failures/clk-thermal-start.md,
dcc-bench-thermal-start.md). From this start the duty at a code drifts by 0.03 to 0.06 %
over 22 ns at tt (45 and 55 % in, estimated loads). The dcc_lpf nodes start at the
estimated settled level (docs/failures/dcc-lim-filter-start.md).

Timing: code segment k starts at seg_start(k); the first settles N0 cycles, each later
one NS cycles after its code step, and N cycles are measured (seg_window).

measure_path() reads the waveforms back: per segment, the I and Q duty at the carve
pins (from the crossings, benches/dccmeas.py), the I-to-Q skew, the four carve windows
(w0..w3 as benches/lane.py defines them) and the duties they imply (benches/dccmeas.py
window_duties), the limiters' average and output level, the pins' common mode.

As a bench (python3 benches/clkpath.py --corner tt --duty-in 45 --codes 49,49, or with
signoff's SIGNOFF_* variables and SIGNOFF_CODES), it runs the lane-load deck at one code
pair for SETTLE cycles (16 ns, as the lane runs its clocks long before its windows) and
then SEGMENTS x MEASURED cycles, and prints the means over those: duty_i_pct, duty_q_pct
(crossings), skew_ps, window0..3_ps, win_duty_i_pct, win_duty_q_pct (the windows'
duties, dccmeas.window_duties), duty_error_pct and win_duty_error_pct (the worse of I
and Q), drift_duty_i_pct / _q_pct (last segment less first), avg_i_mv / avg_q_mv (the
limiters' average) and cpu_s; 230 to 310 CPU s a run. Exits non-zero when a run fails
or a figure cannot be made.
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import clocksrc  # noqa: E402
import dccmeas  # noqa: E402
import spicekit  # noqa: E402

T = clocksrc.T
UI = clocksrc.UI
TS = 100e-12                  # code segment 0 starts its settling at TS
SOFT = 100e-12                # the clock sources' soft start (time constant)
OP_CODE = 32                  # the code pins hold the centre code at the operating point
T_OP = 20e-12                 # and step to the first code from here (50 ps edges)
N0, NS, N = 3, 2, 4           # cycles to settle first, to settle after a code step, measured
TSTEP, TMAX = 2e-12, 8e-12    # print step and largest step of the transient
C_LPF = 300e-15               # dcc_lpf output capacitor per side (cells/dcc_lpf.sch)
LPF_MID = 0.842               # dcc_lpf's first node against its input at DC, (R2 + R3) / (R1 + R2 + R3)
LIM_DROP = 1.16               # vcc minus dcc_lim's output level: an estimate
LPF_K = 0.763                 # dcc_lpf DC gain, benches/dcc_lpf_tran.py
# estimated loads of the branches that are not the carve pins ("estimated"): a cml_latch
# clock input about 13 fF (docs/failures/cml-buf-fall-edge.md); the wire of every branch
# is in spice/clk_tree.spice itself
C_RETIME_I = 10 * 13e-15
C_RETIME_Q = 12 * 13e-15
C_DIV = 2 * 13e-15
# the divider's output ("lane"): 16 clock pairs of the four cml_ser2 (13 fF each), the
# two cml2cmos inputs of capture (about 5 fF each) and 10 fF of wire (qc_tx)
DIV_OUT_C = 16 * 13e-15 + 2 * 5e-15 + 10e-15
C_WIRE = 3e-15                # clk_in -> dcc_corr and dcc_corr -> clk_tree, per side (qc_tx)
LOADS = ("lane", "estimated")
CELLS = {"estimated": ("bias_gen", "clk_in", "dcc_corr", "cml_buf", "carve_mux4",
                       "dcc_lim", "dcc_lpf"),
         "lane": ("bias_gen", "clk_in", "dcc_corr", "cml_buf", "carve_mux4",
                  "dcc_lim", "dcc_lpf", "cml_latch", "cml_divrst")}
COLUMNS = 6                   # wrdata vectors of path_deck
SETTLE, SEGMENTS, MEASURED = 40, 4, 5   # the bench: 16 ns to settle, then 4 x 5 cycles


def seg_start(k: int, n0: int = N0, ns: int = NS, n: int = N) -> float:
    """Start of code segment k (its code step, on the bench's time base): half a cycle
    after the last rising crossing of I that ends segment k - 1's measured cycles, so
    that the step reaches the carve pins after it; the first segment gets n0 cycles to
    settle, each later one ns - 1/2."""
    return TS + (n0 - ns) * T + k * (ns + n) * T + T / 2 if k else 0.0


def seg_window(k: int, n0: int = N0, ns: int = NS, n: int = N) -> tuple[float, float]:
    """The measured part of segment k, on I's time base (from a rising crossing of the
    bench's I EMF)."""
    a = TS + n0 * T + k * (ns + n) * T
    return a, a + n * T


def _code_pwl(codes: list[int], bit: int, vdd: float, n0: int, ns: int, n: int,
              op_code: int | None = OP_CODE) -> str:
    """PWL of one code bit: op_code at the operating point (when given), codes[k] over
    segment k (50 ps edges)."""
    if op_code is None:
        pts = [(0.0, vdd * ((codes[0] >> bit) & 1))]
    else:
        pts = [(0.0, vdd * ((op_code >> bit) & 1)), (T_OP, vdd * ((op_code >> bit) & 1)),
               (T_OP + 50e-12, vdd * ((codes[0] >> bit) & 1))]
    for k in range(1, len(codes)):
        t = seg_start(k, n0, ns, n)
        pts += [(t - 50e-12, pts[-1][1]), (t, vdd * ((codes[k] >> bit) & 1))]
    return " ".join(f"{t:.5e} {v:.3f}" for t, v in pts)


def _check_codes(codes) -> list[tuple[int, int]]:
    out = []
    for c in codes:
        if len(c) != 2:
            raise ValueError(f"a code pair (code_i, code_q) is needed, not {c!r}")
        for x in c:
            if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or not 0 <= x <= 63:
                raise ValueError(f"a code must be an integer 0..63, not {x!r}")
        out.append((int(c[0]), int(c[1])))
    if not out:
        raise ValueError("no code pair to run")
    return out


def path_deck(header: str, netlist: str, vdd: float, vcc: float, duty_in: float,
              codes, out: str, loads: str = "estimated", n0: int = N0, ns: int = NS,
              n: int = N, tmax: float = TMAX, soft: float | None = SOFT,
              amp: float = clocksrc.AMP, op_code: int | None = OP_CODE) -> str:
    """One transient of the clock path; the code pairs (code_i, code_q) follow one
    another (see the module's docstring). Writes `out` (wrdata) with cip - cin,
    cqp - cqn, the pins' common mode, the limiters' differences and their level."""
    if loads not in LOADS:
        raise ValueError(f"loads must be one of {LOADS}, not {loads!r}")
    codes = _check_codes(codes)
    mid = vcc - 0.3
    d = [f"* clkpath: the clock path of I and Q to the carve pins, {loads} loads "
         "(benches/clkpath.py)",
         header.rstrip(), netlist.rstrip(),
         f".include {ROOT / 'spice' / 'clk_tree.spice'}"]
    if loads == "lane":
        d += [f".include {ROOT / 'spice' / 'retime_taps.spice'}",
              f".include {ROOT / 'spice' / 'capture.spice'}"]
    d += ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
          "iref vcc irs 50u", "rref vcc irs 5meg",
          "xbg irs vdd vb_clk vb_dat vb_drv vcc 0 bias_gen"]
    for ch, idx in (("i", 0), ("q", 1)):
        seq = [c[idx] for c in codes]
        d += [f"vc{ch}{b} c{ch}{b} 0 pwl({_code_pwl(seq, b, vdd, n0, ns, n, op_code)})" for b in range(6)]
    d.append(clocksrc.pins(duty_in, delay=TS, pins=("kip", "kin", "kqp", "kqn"),
                           soft=soft, amp=amp).rstrip())
    for ch in ("i", "q"):
        d += [f"xck{ch} k{ch}p k{ch}n {ch}inp {ch}inn vb_clk vcc 0 clk_in",
              f"cw{ch}p {ch}inp 0 {C_WIRE * 1e15:g}f", f"cw{ch}n {ch}inn 0 {C_WIRE * 1e15:g}f",
              f"xdc{ch} {ch}inp {ch}inn {ch}cp {ch}cn " + " ".join(f"c{ch}{b}" for b in range(6))
              + " vb_clk vcc vdd 0 dcc_corr"]
    d += [f"cr{x} {x} 0 {C_WIRE * 1e15:g}f" for x in ("icp", "icn", "qcp", "qcn")]
    d += ["xtree icp icn qcp qcn rip rin cip cin rqp rqn cqp cqn vb_clk vcc 0 clk_tree",
          # static L1 data on the data inputs of the carving multiplexers and of
          # retime_taps (bench sources)
          "vdh dh 0 {vcc}", "vdl dl 0 {vcc-0.3}"]
    for k in range(3):
        d.append(f"xcm{k} dh dl dl dh dh dl dl dh cip cin cqp cqn cm{k}p cm{k}n {f'cm{k}p cm{k}n' if k == 1 else 'vcc vcc'} vb_drv {'vbl' + str(k) + ' ' + ('vbl' + str(k) if k == 1 else '0')} vcc 0 carve_mux4")
    d += ["xlmi cip cin ilp iln vb_clk vcc 0 dcc_lim", "xlmq cqp cqn qlp qln vb_clk vcc 0 dcc_lim",
          "xlpi ilp iln iap ian vcc 0 dcc_lpf", "xlpq qlp qln qap qan vcc 0 dcc_lpf"]
    lev = vcc - LIM_DROP
    ics = []
    for ch in ("i", "q"):
        ics += [f"v(xlp{ch}.mp)={lev * LPF_MID:.4f}", f"v(xlp{ch}.mn)={lev * LPF_MID:.4f}",
                f"v({ch}ap)={lev * LPF_K:.4f}", f"v({ch}an)={lev * LPF_K:.4f}"]
    d.append(".ic " + " ".join(ics))
    if loads == "lane":
        d.append("xret dh dl dl dh dh dl dl dh rip rin rqp rqn"
                 + "".join(f" pr{k}p pr{k}n" for k in range(4))
                 + "".join(f" mn{k}p mn{k}n" for k in range(4))
                 + "".join(f" po{k}p po{k}n" for k in range(4)) + " vb_dat vcc 0 retime_taps")
        # the retime outputs drive the carving multiplexers in qc_tx; here they carry
        # the 10 fF route of retime_taps' header and an estimated carve_mux4 data input
        d += [f"cret{k} {x} 0 15f" for k, x in enumerate(
            f"{t}{j}{s}" for t in ("pr", "mn", "po") for j in range(4) for s in "pn")]
        d += ["vrst rst 0 0",
              "xdiv rip rin dvp dvn sp sn rst vb_clk vcc 0 cml_div2r",
              f"cdvp dvp 0 {DIV_OUT_C * 1e15:.0f}f", f"cdvn dvn 0 {DIV_OUT_C * 1e15:.0f}f",
              "csp sp 0 9f", "csn sn 0 9f"]
    else:
        # the I retime net also carries the divider's two latch clock pairs
        for net, c in (("rip", C_RETIME_I + C_DIV), ("rin", C_RETIME_I + C_DIV),
                       ("rqp", C_RETIME_Q), ("rqn", C_RETIME_Q)):
            d.append(f"cl{net} {net} 0 {c * 1e15:.0f}f")
    t_stop = seg_window(len(codes) - 1, n0, ns, n)[1] + T / 4 + 20e-12
    # pivrel: the 100 kohm filter nodes beside the HBT stages drew a pivot warning
    # ("singular matrix") at the first operating-point iteration without it; rshunt
    # (1 Tohm from every node to ground) gives the filter outputs a DC path
    ctl = [".option reltol=1e-3 pivrel=1e-6 rshunt=1e12", ".control", "set num_threads=1",
           f"tran {TSTEP:.3g} {t_stop:.6e} 0 {tmax:.3g}",
           f"wrdata {out} v(cip)-v(cin) v(cqp)-v(cqn) (v(cip)+v(cin)+v(cqp)+v(cqn))/4"
           " v(ilp)-v(iln) v(qlp)-v(qln) (v(ilp)+v(iln)+v(qlp)+v(qln))/4",
           # quit: nothing may run after the control section
           "quit", ".endc", ".end"]
    return "\n".join(d + ctl) + "\n"


def measure_path(path: Path, ncodes: int, n0: int = N0, ns: int = NS, n: int = N) -> list[dict]:
    """Per code segment: duty_i, duty_q (%), skew_ps, window0..3_ps, win_duty_i/_q (%),
    avg_i_mv, avg_q_mv (the limiters' average), pins_avg_i_mv/_q_mv, cm (the limiters'
    level, V), cm_pins (V)."""
    t, (vi, vq, cm_pins, li, lq, cm) = dccmeas.read_wrdata(path, COLUMNS)
    res = []
    for k in range(ncodes):
        a, b = seg_window(k, n0, ns, n)
        wi = (t >= a - 1e-12) & (t <= b + T / 8)
        wq = (t >= a + UI - 1e-12) & (t <= b + UI + T / 8)
        both = (t >= a - 1e-12) & (t <= b + UI + T / 8)
        win = dccmeas.windows(t[both], vi[both], vq[both], min_cycles=n - 1)
        wd = dccmeas.window_duties([win[f"window{j}_ps"] for j in range(4)])
        res.append(dict(duty_i=dccmeas.duty(t[wi], vi[wi], min_periods=n - 1),
                        duty_q=dccmeas.duty(t[wq], vq[wq], min_periods=n - 1),
                        skew_ps=win["iq_skew_ps"],
                        **{f"window{j}_ps": win[f"window{j}_ps"] for j in range(4)},
                        win_duty_i=wd["duty_i"], win_duty_q=wd["duty_q"],
                        avg_i_mv=1e3 * dccmeas.average(t[wi], li[wi]),
                        avg_q_mv=1e3 * dccmeas.average(t[wq], lq[wq]),
                        pins_avg_i_mv=1e3 * dccmeas.average(t[wi], vi[wi]),
                        pins_avg_q_mv=1e3 * dccmeas.average(t[wq], vq[wq]),
                        cm=float(np.mean(cm[wi])), cm_pins=float(np.mean(cm_pins[wi]))))
    return res


def run_path(header: str, netlist: str, vdd: float, vcc: float, duty_in: float, codes,
             run_dir: Path, name: str, loads: str = "estimated", n0: int = N0, ns: int = NS,
             n: int = N, tmax: float = TMAX, soft: float | None = SOFT,
             amp: float = clocksrc.AMP, op_code: int | None = OP_CODE) -> list[dict]:
    """Write and run path_deck in run_dir; measure_path's figures per code pair."""
    codes = _check_codes(codes)
    run_dir = Path(run_dir)
    spicekit.run(path_deck(header, netlist, vdd, vcc, duty_in, codes, f"{name}.txt", loads,
                           n0, ns, n, tmax, soft, amp, op_code), run_dir, name=name)
    return measure_path(run_dir / f"{name}.txt", len(codes), n0, ns, n)


def _parse_codes(text: str) -> tuple[int, int]:
    try:
        vals = [int(x) for x in text.split(",")]
    except ValueError as exc:
        raise ValueError(f"codes must be two integers CI,CQ, not {text!r}") from exc
    if len(vals) != 2:
        raise ValueError(f"codes must be two integers CI,CQ, not {text!r}")
    return _check_codes([tuple(vals)])[0]


def steady(res: list[dict]) -> dict:
    """The figures of a run of one code pair cut into segments: means over the
    segments (equal lengths), and the drift of each duty from the first segment to the
    last."""
    if not res:
        raise ValueError("no segment to average")
    keys = ("duty_i", "duty_q", "skew_ps", "window0_ps", "window1_ps", "window2_ps",
            "window3_ps", "win_duty_i", "win_duty_q", "avg_i_mv", "avg_q_mv")
    out = {k: float(np.mean([r[k] for r in res])) for k in keys}
    for k in ("duty_i", "duty_q", "win_duty_i", "win_duty_q"):
        out[f"drift_{k}"] = res[-1][k] - res[0][k]
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="by hand only (signoff sets SIGNOFF_*)")
    ap.add_argument("--duty-in", type=float, default=50.0)
    ap.add_argument("--codes", default="32,32", help="the code pair CI,CQ")
    ap.add_argument("--loads", default="lane", choices=LOADS)
    ap.add_argument("--settle", type=int, default=SETTLE, help="cycles before the first measured one")
    ap.add_argument("--segments", type=int, default=SEGMENTS, help="measured segments")
    ap.add_argument("--measured", type=int, default=MEASURED, help="cycles measured a segment")
    ap.add_argument("--emf-mv", type=float, default=clocksrc.AMP * 1e3,
                    help="EMF amplitude a pin, mV (the bench's +-300; the lane of run C had +-150)")
    ap.add_argument("--dir", help="run folder (by hand)")
    args = ap.parse_args()
    try:
        if args.settle < 2 or args.segments < 1 or args.measured < 3:
            raise ValueError("give at least 2 settling cycles, 1 segment and 3 measured cycles")
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
            vdd = float(os.environ["SIGNOFF_VDD"])
            vcc = float(os.environ["SIGNOFF_VCC"])
            duty_in = float(os.environ.get("SIGNOFF_DUTY_IN") or args.duty_in)
            code = _parse_codes(os.environ.get("SIGNOFF_CODES") or args.codes)
            corner = os.environ.get("SIGNOFF_CORNER", "?")
        else:
            c = spicekit.corner(args.corner)
            header = spicekit.header(args.corner)
            parts = []
            for cell in CELLS[args.loads]:
                p = ROOT / "build" / "cells" / f"{cell}.spice"
                if not p.is_file():
                    raise ValueError(f"{p} is missing: run `make netlists`")
                parts.append(p.read_text())
            netlist = "\n".join(parts)
            vdd, vcc, duty_in = c["vdd"], c["vcc"], args.duty_in
            code = _parse_codes(args.codes)
            corner = args.corner
            run_dir = Path(args.dir) if args.dir else (
                ROOT / "build" / "work" / "clkpath" /
                f"{corner}_{duty_in:g}_{code[0]}_{code[1]}_{args.loads}_{args.emf_mv:g}")
        # one code pair over `segments` segments: the code pins do not change, so the
        # segments are consecutive slices of one steady clock
        res = run_path(header, netlist, vdd, vcc, duty_in, [code] * args.segments, run_dir,
                       "clkpath", args.loads, n0=args.settle, ns=0, n=args.measured,
                       amp=args.emf_mv * 1e-3)
        fig = steady(res)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"clkpath: {exc}", file=sys.stderr)
        return 1
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = seg_window(0, args.settle, 0, args.measured)[0]
    t1 = seg_window(args.segments - 1, args.settle, 0, args.measured)[1]
    print(f"# clkpath corner {corner}, duty_in {duty_in:g} %, codes {code[0]} / {code[1]}, "
          f"{args.loads} loads, EMF +-{args.emf_mv:g} mV a pin, schematic netlists; "
          f"measured {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns")
    print(f"duty_i_pct = {fig['duty_i']:.4f}")
    print(f"duty_q_pct = {fig['duty_q']:.4f}")
    print(f"skew_ps = {fig['skew_ps']:.3f}")
    for j in range(4):
        print(f"window{j}_ps = {fig[f'window{j}_ps']:.2f}")
    print(f"win_duty_i_pct = {fig['win_duty_i']:.4f}")
    print(f"win_duty_q_pct = {fig['win_duty_q']:.4f}")
    print(f"win_duty_error_pct = {max(abs(fig['win_duty_i'] - 50), abs(fig['win_duty_q'] - 50)):.4f}")
    print(f"duty_error_pct = {max(abs(fig['duty_i'] - 50), abs(fig['duty_q'] - 50)):.4f}")
    for k in ("duty_i", "duty_q"):
        print(f"drift_{k}_pct = {fig[f'drift_{k}']:.4f}")
    print(f"avg_i_mv = {fig['avg_i_mv']:.3f}")
    print(f"avg_q_mv = {fig['avg_q_mv']:.3f}")
    print(f"cpu_s = {me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
