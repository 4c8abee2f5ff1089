#!/usr/bin/env python3
"""strongarm transient: threshold (offset) of the duty detector's comparators with and
without the kit's mismatch, the cancellation by swapping, and the decision time.

The device is dcc_det behind its limiters (spice/dcc_det.spice: two dcc_lpf into two
strongarm, wired as there), so each comparator sees the real source impedance of its
filter, and its inputs sit where dcc_lpf's divider puts them. Both filters are fed at
the limiters' output level (`cm`) through R_SRC, the output resistance of dcc_lim's
followers, with a slow differential ramp vd = lip - lin from -VR to +VR (the same on I
and Q); every threshold here is referred to the limiters' outputs, where benches/dcc.py
measures the detector's average (the limiters are switching stages: a slow ramp on the
carve pins would read their small-signal gain, not what they do to a clock).
The comparators are clocked with the logic's timing (rtl/qc_dcc_loop.sv, wclk
6.4 ns): a pair is P0 dcc_swap = 0, dcc_clk rising at P2, dec read at P3, dcc_clk
falling at P4, then the same with dcc_swap = 1 (P5 .. P9), one update cycle and
SETTLE cycles of wait (43 wclk cycles, 275 ns a pair). The CMOS controls come from
1.2 V sources with 100 ps edges through 200 ohm and 5 fF.

From the decisions: T0, the vd at which dec turns 1 among the swap = 0 decisions,
and T1, the vd at which dec turns 0 among the swap = 1 decisions (dec is inverted
by the swap). With a comparator offset o that follows the comparator (it cancels
when the inputs swap) and a part r before the swap (it does not cancel):
  swap 0: dec = [vd + r + o > 0]  ->  T0 = -r - o
  swap 1: dec = [-(vd + r) + o > 0]  ->  T1 = o - r
so o = (T1 - T0) / 2 (offset_mv: the offset of the logic's model, which the swap
cancels) and r = -(T0 + T1) / 2 (residual_mv: what swapping leaves). The ramp's
lag through the filter (vd slope x the filter's delay TAU_LPF) is taken out.

Mismatch: the deck's two dcc_lpf and two strongarm are the first blocks that draw,
as in the lane (spice/qc_tx.spice lists dcc_det first, spice/dcc_det.spice its filters
and comparators first), so at a sample's seed each device draws what it draws in the
lane; offset_deck() checks that order (benches/clkpath.py, check_lane_draw). The
by-hand samples here (mismatch_header) draw the MOS libraries' mismatch only.

Decision time: dcc_clk at 50 % to dec at 50 % for each decision that changed dec.
Noise: ngspice's transient is noiseless; noise_mv_rms is an estimate (see noise_mv()).

Run by hand: python3 benches/strongarm_tran.py --corner tt [--samples 5]
(runs in build/work/dcc/strongarm/<corner>/, one ngspice run at a time).
Exits non-zero when ngspice fails or a threshold is not found.
"""
from __future__ import annotations

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clkpath  # noqa: E402
import dccmeas  # noqa: E402
import spicekit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WCLK = 6.4e-9
SETTLE = 32                   # the loop's settle_cycles (tb/dccloop.py SETTLE_CYCLES)
PAIR = (10 + 1 + SETTLE) * WCLK   # one pair of decisions and the wait after it
NPAIRS = 40                   # decisions = 2 * NPAIRS
VR = 0.040                    # ramp from -VR to +VR (V, differential): 2 mV per pair
TS = 40e-9                    # the filters settle at the ramp's start level first
TAU_LPF = 20e-9               # dcc_lpf's delay at DC (sum of its time constants): benches/dcc_lpf_tran.py
                              # gives 19.5 to 28.7 ns over the corners with dcc_lim's divider; the lag it
                              # corrects is 0.15 mV at 20 ns, so the difference is under 0.05 mV
EDGE = 100e-12
CAP_X = 10e-15                # estimated capacitance of a StrongARM integration node (di1, di2)
R_SRC = 300.0                 # output resistance of a dcc_lim follower (about 1 / gm at 100 uA)


def _pulse_pts(t_rise: list[float], t_fall: list[float], v: float) -> str:
    pts = [(0.0, 0.0)]
    for a, b in zip(t_rise, t_fall):
        pts += [(a, 0.0), (a + EDGE, v), (b, v), (b + EDGE, 0.0)]
    return " ".join(f"{t:.5e} {x:.4f}" for t, x in pts)


def timing(npairs: int = NPAIRS):
    """Times of each decision: swap set, clk rise, dec read, clk fall. A pair is the
    logic's: P0 swap = 0, clk rises at P2, dec read at P3, clk falls at P4; then the
    same with swap = 1 (P5 .. P9); one update cycle and SETTLE wclk cycles follow."""
    t0 = []
    for p in range(npairs):
        tp = TS + p * PAIR
        t0 += [tp, tp + 5 * WCLK]
    n = len(t0)
    return dict(n=n, t0=t0, clk_rise=[t + 2 * WCLK for t in t0], read=[t + 3 * WCLK for t in t0],
                clk_fall=[t + 4 * WCLK for t in t0], swap_rise=t0[1::2],
                swap_fall=[t + PAIR - 5 * WCLK for t in t0[1::2]])


def ramp_vd(t: float, npairs: int = NPAIRS) -> float:
    """The differential input of the ramp at time t (V)."""
    t_end = TS + npairs * PAIR
    if t <= TS:
        return -VR
    return -VR + 2 * VR * min(1.0, (t - TS) / (t_end - TS))


def offset_deck(header: str, netlist: str, cm: float, vdd: float, out: str,
                npairs: int = NPAIRS) -> str:
    """The offset deck on dcc_det's filters and comparators at level `cm`; writes dec_i, dec_q, clk and
    swap to `out` (wrdata)."""
    tm = timing(npairs)
    t_end = TS + npairs * PAIR
    half = f"pwl(0 {-VR / 2:.5f} {TS:.5e} {-VR / 2:.5f} {t_end:.5e} {VR / 2:.5f})"
    d = ["* dcc_det comparator thresholds (benches/strongarm_tran.py)", header.rstrip(),
         netlist.rstrip(), "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
         f"vcm cm 0 {cm:.4f}", f"vh h 0 {half}",
         # lip = cm + vd/2, lin = cm - vd/2 (bench sources, stimulus only), through
         # R_SRC, the output resistance of dcc_lim's followers
         "eip sip cm h 0 1", "ein sin cm h 0 -1", "eqp sqp cm h 0 1", "eqn sqn cm h 0 -1",
         f"rsip sip lip {R_SRC:g}", f"rsin sin lin {R_SRC:g}",
         f"rsqp sqp lqp {R_SRC:g}", f"rsqn sqn lqn {R_SRC:g}",
         f"vclk clks 0 pwl({_pulse_pts(tm['clk_rise'], tm['clk_fall'], vdd)})",
         f"vswp swaps 0 pwl({_pulse_pts(tm['swap_rise'], tm['swap_fall'], vdd)})",
         "rclk clks dcc_clk 200", "rswp swaps dcc_swap 200",
         # the wires of the logic's pins (5 fF each)
         "cclk dcc_clk 0 5f", "cswp dcc_swap 0 5f",
         # dcc_det behind its limiters: the two dcc_lpf into the two strongarm
         "xlpi lip lin iap ian vcc 0 dcc_lpf", "xlpq lqp lqn qap qan vcc 0 dcc_lpf",
         "xsai iap ian dcc_swap dcc_clk deci vcc vdd 0 strongarm",
         "xsaq qap qan dcc_swap dcc_clk decq vcc vdd 0 strongarm",
         # the logic's input pins: 5 fF each
         "cli deci 0 5f", "clq decq 0 5f",
         # gear and a 1 ns step limit: the trapezoidal rule, and gear with 5 ns, stopped
         # on "timestep too small" at a clock edge of a mismatch sample (tt seed 2,
         # ss_hot seed 1)
         ".option method=gear",
         # pivrel: a pivot warning ("singular matrix") at the 100 kohm filter nodes in
         # the first operating-point iteration (ff_cold, duty_in 55, benches/dcc.py)
         ".option pivrel=1e-6",
         ".control", "set num_threads=1",
         f"tran 0.1n {t_end:.5e} 0 0.5n",   # 1 ns stopped at ss_cold ("timestep too small" at a clock edge)
         f"wrdata {out} v(deci) v(decq) v(dcc_clk) v(dcc_swap)",
         "quit", ".endc", ".end"]
    text = "\n".join(d) + "\n"
    # the filters and comparators must draw the lane's mismatch: they are the first
    # blocks the lane draws (spice/qc_tx.spice, instance order)
    clkpath.check_lane_draw(text, "the comparator-offset deck")
    return text


def thresholds(t, dec, vdd: float, npairs: int = NPAIRS) -> dict:
    """T0, T1 (V), offset o and residual r (mV) from the decisions of one comparator."""
    tm = timing(npairs)
    lag = TAU_LPF * 2 * VR / (npairs * PAIR)
    bits = []
    for tr, trd in zip(tm["clk_rise"], tm["read"]):
        v = float(np.interp(trd, t, dec))
        if 0.2 * vdd < v < 0.8 * vdd:
            raise ValueError(f"dec is {v:.3f} V when read at {trd * 1e9:.1f} ns: not a logic level")
        bits.append(int(v > 0.5 * vdd))
    vd = [ramp_vd(tr, npairs) - lag for tr in tm["clk_rise"]]

    def flip(idx, want):
        seq = [(vd[k], bits[k]) for k in idx]
        pts = [0.5 * (seq[j - 1][0] + seq[j][0]) for j in range(1, len(seq))
               if seq[j][1] != seq[j - 1][1]]
        if seq[0][1] == want or seq[-1][1] != want or not pts:
            raise ValueError(f"the decisions do not cross over the +-{VR * 1e3:.0f} mV ramp "
                             f"(first {seq[0][1]}, last {seq[-1][1]})")
        if len(pts) > 5:
            raise ValueError(f"the decisions flip {len(pts)} times on a monotonic ramp")
        return float(np.mean(pts)), len(pts)

    t0, f0 = flip(range(0, tm["n"], 2), 1)
    t1, f1 = flip(range(1, tm["n"], 2), 0)
    return dict(t0_mv=t0 * 1e3, t1_mv=t1 * 1e3, offset_mv=(t1 - t0) / 2 * 1e3,
                residual_mv=-(t0 + t1) / 2 * 1e3, flips=f0 + f1, bits=bits)


def decision_times(t, dec, clk, vdd: float, npairs: int = NPAIRS) -> list[float]:
    """dcc_clk rise (50 %) to a change of dec (50 %), for the decisions that changed dec."""
    tm = timing(npairs)
    out = []
    rise_c, _ = dccmeas.crossings(t, np.asarray(clk) - vdd / 2)
    dr, df = dccmeas.crossings(t, np.asarray(dec) - vdd / 2)
    edges = np.sort(np.concatenate((dr, df)))
    for tr, trd in zip(tm["clk_rise"], tm["read"]):
        c = rise_c[(rise_c > tr - WCLK) & (rise_c < trd)]
        e = edges[(edges > tr) & (edges < trd)]
        if c.size and e.size:
            out.append(float(e[0] - c[0]))
    return out


def noise_mv(temp_c: float, c_lpf: float) -> float:
    """Estimated input-referred noise of one detector, mV rms: kT/C of the filter's two
    output capacitors plus the thermal noise of the input pair integrated on its drain
    nodes, sqrt(2 kT gamma / C_x) x (Vov / V_latch) with gamma 1, C_x = CAP_X,
    Vov 0.3 V and a latch trip of 0.4 V. An estimate, not a simulation."""
    kt = 1.380649e-23 * (temp_c + 273.15)
    lpf = 2 * kt / c_lpf
    pair = 2 * kt / CAP_X * (0.3 / 0.4) ** 2
    return 1e3 * math.sqrt(lpf + pair)


def measure(header: str, netlist: str, cm: float, vdd: float, run_dir: Path,
            name: str = "sa_offset", npairs: int = NPAIRS) -> dict:
    """Run the offset deck; thresholds of both comparators and the decision times."""
    run_dir = Path(run_dir)
    out = f"{name}.txt"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicekit.run(offset_deck(header, netlist, cm, vdd, out, npairs), run_dir, name=name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    t, (di, dq, clk, _) = dccmeas.read_wrdata(run_dir / out, 4)
    res = {"i": thresholds(t, di, vdd, npairs), "q": thresholds(t, dq, vdd, npairs)}
    dt = decision_times(t, di, clk, vdd, npairs) + decision_times(t, dq, clk, vdd, npairs)
    if not dt:
        raise ValueError("no decision changed dec: no decision time")
    res["tdec_ps_max"] = 1e12 * max(dt)
    res["tdec_ps_mean"] = 1e12 * float(np.mean(dt))
    res["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return res


def mismatch_header(corner: str, seed: int) -> str:
    """The corner's header with the kit's MOS mismatch libraries and a seed (as a
    sample of signoff's header has them)."""
    h = spicekit.header(corner)
    lines = []
    for line in h.splitlines():
        if line.startswith(".lib") and ("cornerMOSlv.lib" in line or "cornerMOShv.lib" in line):
            line = line + "_mismatch"
        lines.append(line)
    lines.insert(1, f".option seed={seed}")
    return "\n".join(lines) + "\n"


# level of dcc_lim's outputs (V) for the block bench, measured by benches/dcc.py on the
# clock path at code 32 (which runs the comparators at the level it measures itself)
CM = {"tt": 1.338, "ss_hot": 1.241, "ss_cold": 1.143, "ff_cold": 1.482}


def netlist_text() -> str:
    parts = []
    for c in ("dcc_lpf", "strongarm"):
        p = ROOT / "build" / "cells" / f"{c}.spice"
        if not p.is_file():
            raise SystemExit(f"strongarm_tran: {p} is missing: run `make netlists`")
        parts.append(p.read_text())
    return "\n".join(parts)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--samples", type=int, default=0, help="mismatch samples (seeds 1..N)")
    args = ap.parse_args()
    c = spicekit.corner(args.corner)
    net = netlist_text()
    base = ROOT / "build" / "work" / "dcc" / "strongarm" / args.corner
    runs = [("nominal", spicekit.header(args.corner))]
    runs += [(f"seed{s}", mismatch_header(args.corner, s)) for s in range(1, args.samples + 1)]
    print(f"# strongarm_tran corner {args.corner}, cm {CM[args.corner]} V, ramp +-{VR * 1e3:.0f} mV, "
          f"{2 * NPAIRS} decisions")
    try:
        for tag, hdr in runs:
            r = measure(hdr, net, CM[args.corner], c["vdd"], base / tag)
            for ch in ("i", "q"):
                x = r[ch]
                print(f"{tag}_{ch}_t0_mv = {x['t0_mv']:.3f}")
                print(f"{tag}_{ch}_t1_mv = {x['t1_mv']:.3f}")
                print(f"{tag}_{ch}_offset_mv = {x['offset_mv']:.3f}")
                print(f"{tag}_{ch}_residual_mv = {x['residual_mv']:.3f}")
            print(f"{tag}_tdec_ps_max = {r['tdec_ps_max']:.1f}")
            print(f"{tag}_tdec_ps_mean = {r['tdec_ps_mean']:.1f}")
            print(f"{tag}_cpu_s = {r['cpu_s']:.2f}")
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"strongarm_tran: {exc}", file=sys.stderr)
        return 1
    print(f"noise_mv_rms_estimate = {noise_mv(c['temp'], 300e-15):.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
