#!/usr/bin/env python3
"""cap_sel flip bench: the capture level's clock switch (ckswitch, spice/capture.spice)
while cap_sel flips 0 -> 1 and later 1 -> 0 with the clocks running; the shortest high
and low times of ck1g, clk312 and wclk across each flip against their nominal halves.

Circuit (transistors, schematic netlists of the listed leaves; spice/capture.spice,
spice/cml_ser2.spice, spice/ser_32to8.spice's cells), as benches/capture_run.py builds
it, with these differences: cap_sel flips, the first rank's clock buffer loads clk312,
and capture's supplies come through their own 0 V sources (its currents):
  * bias_gen from a 50 uA reference with 1 Mohm across it, en high through 1 kohm, its
    three lines with qc_tx's 30 fF of wire;
  * I at 2.5 GHz: clocksrc's trapezoid (benches/clocksrc.py through lane.clock_pin) at
    the corner's lane input duty (45 % at ss_hot and ff_cold, 50 % at tt, 55 % at
    ss_cold), EMF +-150 mV a
    pin about vcc - 0.15 V from 50 ohm per pin into the clock tree's I retiming buffer (with its retime_taps latch loads)
    (a cml_buf on vb_clk), whose outputs carry 4 fF of wire into cml_div2r;
  * cml_div2r and capture as qc_tx connects them, div_rst through 1 kohm (high from
    the start, released at lane.T_REL with a 100 ps edge) to both; cap_sel from the
    logic: a PWL of 100 ps edges behind 1 kohm with the logic's 40 fF and 9 fF of wire,
    0 from the start, rising at T_FLIP[0] and falling at T_FLIP[1] (times that are no
    multiple of any clock period: the flips land at phases the bench prints);
  * the cmos_div2 chain (ck625, clk312, wclk); ck625 drives ser_32to8r's second-rank
    cmos_ckbuf and its nine cmos_ser2 (the replica and eight data cells, these as one
    instance with m = 8) into the eight cmos2cml and the four cml_ser2 on dvn / dvp;
    clk312 drives the first rank's cmos_ckbuf (its ck1 loaded by the sixteen first-rank
    cmos_ser2 as one instance with m = 16, and 30 fF of wire), the word generator's
    60 fF and 10 fF of wire, and the wclk divider; wclk 20 fF and 5 fF.
Supplies ideal at the corner's values, ramped from 0 over lane.T_RAMP with every node at
0 V (uic), as the lane and the capture run start.

Measured (benches/pulsemeas.py, at vdd / 2): for each flip k (1: 0 -> 1, 2: 1 -> 0) in
the window from WIN_BEFORE before to WIN_AFTER after the flip's vdd / 2 crossing of
cap_sel, the shortest and longest whole high and low phase of ck1g, clk312 and wclk,
and the runts (pulsemeas.runts, levels 20 and 80 % of vdd) of the three. Also: the
first rising edge of ck1g and clk312 after the release, how many rising edges of cka
pass before ck1g follows, the gap between the rising edges of ck1g across each flip,
the enables' changes after a falling edge of their own clock and the time left before
that clock rises again, the switch's delay from its selected input to ck1g, and the mean
vcc and vdd currents of the capture level over the regular clock before the first flip.

Prints (name = value): flipK_ck1g_high_min_ps, flipK_ck1g_low_min_ps,
flipK_ck1g_low_max_ps, flipK_clk312_{high,low}_{min,max}_ns,
flipK_wclk_{high,low}_{min,max}_ns, flipK_runts, flipK_sel_after_cka_fall_ps (the
flip's phase: cap_sel's crossing after the last falling crossing of cka),
flipK_ck1g_rise_gap_ns and _cycles (in 1.25 GHz periods), flipK_sel_to_stop_ns and
flipK_sel_to_restart_ns (cap_sel's crossing to the start and end of ck1g's long low),
ck1g_half_nom_ps, clk312_half_nom_ns, wclk_half_nom_ns, pulse_min_ratio (the least
shortest-phase / nominal-half over both flips and all three clocks), first_ck1g_ns,
first_clk312_ns, first_ck1g_after_cka_rises (rising cka edges after the release
before the one ck1g follows), ena_rise_after_cka_fall_ps and the like for both enables
and both edges (the latest), en_margin_ps (the least time from an enable's change to
its clock's next rising crossing), ckswitch_delay_a_ps / _b_ps, capture_vcc_ma,
capture_vdd_ma, totiter and accept (ngspice's iterations and time points), cpu_s.
Exits non-zero when ngspice fails, cap_sel does not flip twice, or a clock does not run
in a window.

Usage: capsel_flip.py --corner ss_hot [--dir DIR] [--cells build/cells] [--shift PS1 PS2]
       (--shift moves the two flips, to put cap_sel's change near a clock edge)
       (or under signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_VDD,
       $SIGNOFF_CORNER)
Runs and their figures: the header of spice/capture.spice (ckswitch). Cost (schematic
netlists, 5 ps largest step, 43.2 ns simulated, one ngspice thread): 401 CPU s at tt
(44,728 Newton iterations, 8,794 time points), 250 s at ss_hot, 387 s at ss_cold,
620 s at ff_cold.
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import clocksrc  # noqa: E402
import lane  # noqa: E402
import lanemeas  # noqa: E402
import pulsemeas  # noqa: E402
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
CLK_AMP = 0.15            # EMF a pin (V), as benches/capture_run.py: L1 levels into the
                          # tree's I retiming buffer
T_CK = 800e-12            # ck1g's period (1.25 GHz)
NOMINAL = {"ck1g": T_CK / 2, "clk312": 4 * T_CK / 2, "wclk": 8 * T_CK / 2}
# cap_sel's flips: 0 -> 1, then 1 -> 0. The first lies 14.1 ns after the release: the
# slowest start seen (ss_hot: the divider stands balanced about 2 ns, then ckswitch's
# two cycles) puts the first clk312 edge about 6 ns after the release, so the window
# before it holds regular clocks at every corner. 12.9 ns between them (two wclk
# periods and a fraction).
T_FLIP = (lane.T_REL + 14.137e-9, lane.T_REL + 14.137e-9 + 12.913e-9)
T_EDGE = 100e-12          # cap_sel's PWL edges
WIN_BEFORE = 4.8e-9       # a flip's window: this long before its cap_sel crossing
WIN_AFTER = 8.0e-9        # and this long after it (wclk's stretched phase ends within it)
T_STOP = T_FLIP[1] + WIN_AFTER + 0.3e-9
I_WIN = 6.4e-9            # capture's currents: the mean over one wclk period before flip 1
CELLS = ["bias_gen", "cml_buf", "cml_latch", "cml_mux2", "cml2cmos", "cmos_div2",
         "cmos_ser2", "cmos_ckbuf", "cmos2cml", "cmos_ckmux", "cmos_dffnr", "cml_divrst"]
LEVELS = ["spice/cml_ser2.spice", "spice/capture.spice"]
WAVES = ["ck1g", "clk312", "wclk", "cap_sel", "div_rst", "cka", "ckb", "ena", "enb",
         "icc", "idd"]
SAVES = ["v(ck1g)", "v(clk312)", "v(wclk)", "v(cap_sel)", "v(div_rst)", "v(xcap.cka)",
         "v(xcap.ckb)", "v(xcap.xmx.ena)", "v(xcap.xmx.enb)", "i(vmcc)", "i(vmdd)"]


def deck(header: str, netlist: str, corner: str, vdd: float, out: Path,
         t_max_step: float | None = None) -> str:
    """The flip bench's deck (see the module's docstring)."""
    vdd = float(vdd)
    if not 1.0 <= vdd <= 1.4:
        raise ValueError(f"vdd {vdd} V is not a 1.2 V supply")
    duty = clocksrc.lane_duty(corner)
    tmax = lane.T_MAX_STEP if t_max_step is None else float(t_max_step)
    ramp = f"{lane.T_RAMP:g}"
    f1, f2 = T_FLIP
    t_stop = f2 + WIN_AFTER + 0.3e-9      # T_STOP, or after a flip moved by --shift
    sel = (f"pwl(0 0 {f1:.5e} 0 {f1 + T_EDGE:.5e} {vdd:g} {f2:.5e} {vdd:g} "
           f"{f2 + T_EDGE:.5e} 0)")
    L = [f"* capsel_flip: cap_sel 0 -> 1 -> 0 while the clocks run, corner {corner}",
         header.rstrip(), netlist.rstrip()]
    L += [f".include {ROOT / p}" for p in ("spice/ser_32to8.spice", *LEVELS)]
    L += [f"vvcc vcc 0 pwl(0 0 {ramp} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
          "* capture's own supplies: 0 V sources that read its currents",
          "vmcc vcc vcc_cap 0", "vmdd vdd vdd_cap 0",
          "* ---- bias: 50 uA reference with 1 Mohm across it, en high through 1 kohm",
          "iref vcc iref 50u", "rref vcc iref 1meg", "ren en vdd 1k",
          "xbias iref en vb_clk vb_dat vb_drv vcc 0 bias_gen",
          "cwvbc vb_clk 0 30f", "cwvbd vb_dat 0 30f", "cwvbv vb_drv 0 30f",
          f"* ---- I at L1 levels, duty {duty:g} %, from 50 ohm per pin into the tree's "
          "I retiming buffer",
          "rip sip kip 50", "rin sin kin 50",
          lane.clock_pin("ip", "sip", +1, lane.T_I_RISE, 0.0, mid="{vcc-0.15}", amp=CLK_AMP,
                         ramp=lane.T_RAMP, duty=duty).rstrip(),
          lane.clock_pin("in", "sin", -1, lane.T_I_RISE, 0.0, mid="{vcc-0.15}", amp=CLK_AMP,
                         ramp=lane.T_RAMP, duty=duty).rstrip(),
          "* the tree's I retiming buffer, which clocks the divider in qc_tx, with its other loads: retime_taps' 10 latch clock pairs (data held at L1) and the retime nets' wire, 17 fF (spice/clk_tree.spice) + 25 fF (spice/retime_taps.spice) per side",
          "xbir kip kin rip rin vb_clk vcc 0 cml_buf", "cwrip rip 0 42f", "cwrin rin 0 42f",
          "vrdl vcc rdlo 0.3",
          *[f"xrl{k} vcc rdlo rip rin rl{k}p rl{k}n vb_dat vcc 0 cml_latch" for k in range(10)],
          "* ---- div_rst and cap_sel from the logic, through 1 kohm",
          f"vrst srst 0 pwl(0 0 {ramp} {{vdd}} {lane.T_REL:g} {{vdd}} {lane.T_REL + 100e-12:g} 0)",
          "rrst srst div_rst 1k", "cwdivrst div_rst 0 11f",
          f"vcapsel scapsel 0 {sel}", "rcapsel scapsel cap_sel 1k",
          f"ccapsel cap_sel 0 {lane.CAP_SEL_C}", "cwcapsel cap_sel 0 9f",
          "rlate cap_late 0 1meg", "cwcaplate cap_late 0 9f",
          "* ---- the divider, the capture level and the CMOS dividers as in qc_tx",
          "xdiv rip rin dvp dvn sp sn div_rst vb_clk vcc 0 cml_div2r",
          "* capture's one bias port (vbd, the detector's line) straight on the line: the detector "
          "on, as in the capture step (qc_tx puts a bias_sw with cap_det_en high between: "
          "-0.09 % of the tails' current at tt, benches/bias_sw_tran.py)",
          "xcap dvp dvn sp sn qr cap_sel div_rst ck1g cap_late vb_dat vcc_cap vdd_cap 0 capture",
          "xd625 ck1g div_rst ck625 ck625b vdd 0 cmos_div2",
          "xd312 ck625 div_rst clk312 clk312b vdd 0 cmos_div2",
          "xd156 clk312 div_rst wclk wclkb vdd 0 cmos_div2",
          "cwdvp dvp 0 10f", "cwdvn dvn 0 10f", "cwsp sp 0 4f", "cwsn sn 0 4f",
          "cwck1g ck1g 0 3f", "cwqr qr 0 5f", "cwck625 ck625 0 6f",
          "cwclk312 clk312 0 10f", "cclk312 clk312 0 60f", "cwwclk wclk 0 5f", "cwclk wclk 0 20f",
          "* ---- ser_32to8r's first rank on ck1 (its clock buffer on clk312): sixteen",
          "* cmos_ser2 with a and b at vss, one instance with m = 16",
          "xb312 clk312 ck1x ck1 vdd 0 cmos_ckbuf", "cwck1 ck1 0 30f",
          "xr 0 0 ck1 r vdd 0 cmos_ser2 m=16", "cwr r 0 32f",
          "* ---- the second rank on ck2: the replica and eight data cells at vss",
          "xb625 ck625 ck2 ck2x vdd 0 cmos_ckbuf", "cwck2 ck2 0 30f",
          "xqr vdd 0 ck2 qr vdd 0 cmos_ser2", "cwqrs qr 0 5f",
          "xq 0 0 ck2 q vdd 0 cmos_ser2 m=8", "cwq q 0 40f", "cwsq q 0 24f"]
    for i in range(8):
        L += [f"xcc{i} q c{i}p c{i}n vb_dat vcc vdd 0 cmos2cml",
              f"cwc{i}p c{i}p 0 3f", f"cwc{i}n c{i}n 0 3f"]
    for j in range(4):
        L += [f"xs{j} c{j}p c{j}n c{j + 4}p c{j + 4}n dvn dvp t{j}p t{j}n vb_dat vcc 0 cml_ser2",
              f"cwt{j}p t{j}p 0 9f", f"cwt{j}n t{j}n 0 9f"]
    L += [".option klu",
          f".option method=gear {lane.TOLERANCES} itl4=50",
          ".save " + " ".join(SAVES),
          ".control", "set num_threads=1",
          f"tran {tmax:g} {t_stop:.5e} 0 {tmax:g} uic",
          "rusage totiter traniter accept",
          f"wrdata {out} " + " ".join(SAVES),
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def _cross(t, v, level, direction):
    tc, d = pulsemeas.crossings(t, v, level)
    return tc[d == direction]


def analyse(w: dict[str, np.ndarray], vdd: float) -> dict[str, float]:
    """The bench's figures from its waveforms (see the module's docstring)."""
    t = w["time"]
    half = vdd / 2
    t_rel = lane.release_time(t, w["div_rst"], vdd)
    sel = pulsemeas.crossings(t, w["cap_sel"], half)
    if list(sel[1]) != [1, -1]:
        raise ValueError(f"cap_sel crosses vdd / 2 {sel[0].size} times, not once up and "
                         "once down")
    figs: dict[str, float] = {}
    ck_r = _cross(t, w["ck1g"], half, 1)
    ck_f = _cross(t, w["ck1g"], half, -1)
    a_r = _cross(t, w["cka"], half, 1)
    a_f = _cross(t, w["cka"], half, -1)
    r312 = _cross(t, w["clk312"], half, 1)
    ck_r, r312 = ck_r[ck_r > t_rel], r312[r312 > t_rel]
    if ck_r.size == 0 or r312.size == 0:
        raise ValueError("ck1g or clk312 does not rise after the release")
    figs["first_ck1g_ns"] = (ck_r[0] - t_rel) * 1e9
    figs["first_clk312_ns"] = (r312[0] - t_rel) * 1e9
    src = a_r[(a_r > t_rel) & (a_r < ck_r[0])]
    if src.size == 0:
        raise ValueError("cka does not rise between the release and ck1g's first edge")
    figs["first_ck1g_after_cka_rises"] = float(src.size - 1)
    ratios = []
    for k, (ts, d) in enumerate(zip(*sel), start=1):
        t0, t1 = ts - WIN_BEFORE, ts + WIN_AFTER
        if r312[0] > t0 - 2 * NOMINAL["clk312"]:
            raise ValueError(f"flip {k}: clk312 starts {r312[0] * 1e9:.3f} ns, too near its "
                             f"window from {t0 * 1e9:.3f} ns")
        n_runts = 0
        for name, unit, scale in (("ck1g", "ps", 1e12), ("clk312", "ns", 1e9),
                                  ("wclk", "ns", 1e9)):
            hmin, lmin = pulsemeas.shortest(t, w[name], half, t0, t1)
            hmax, lmax = pulsemeas.longest(t, w[name], half, t0, t1)
            n_runts += pulsemeas.runts(t, w[name], 0.2 * vdd, 0.8 * vdd, t0, t1)
            figs[f"flip{k}_{name}_high_min_{unit}"] = hmin * scale
            figs[f"flip{k}_{name}_low_min_{unit}"] = lmin * scale
            if name == "ck1g":
                figs[f"flip{k}_{name}_low_max_{unit}"] = lmax * scale
            else:
                figs[f"flip{k}_{name}_high_max_{unit}"] = hmax * scale
                figs[f"flip{k}_{name}_low_max_{unit}"] = lmax * scale
            ratios += [hmin / NOMINAL[name], lmin / NOMINAL[name]]
        figs[f"flip{k}_runts"] = float(n_runts)
        before = a_f[a_f < ts]
        figs[f"flip{k}_sel_after_cka_fall_ps"] = (ts - before[-1]) * 1e12
        # ck1g's long low across the flip: the falling edge that starts it, the rising
        # edge that ends it
        p = pulsemeas.phases(t, w["ck1g"], half, t0, t1)
        j = int(np.argmax(p["low"]))
        stop, restart = p["low_start"][j], p["low_start"][j] + p["low"][j]
        rises = ck_r[(ck_r > t0) & (ck_r < t1)]
        gap = np.diff(rises)
        figs[f"flip{k}_ck1g_rise_gap_ns"] = float(gap.max()) * 1e9
        figs[f"flip{k}_ck1g_rise_gap_cycles"] = float(gap.max()) / T_CK
        figs[f"flip{k}_sel_to_stop_ns"] = (stop - ts) * 1e9
        figs[f"flip{k}_sel_to_restart_ns"] = (restart - ts) * 1e9
    # the enables: each changes after a falling edge of its own clock and must settle
    # before that clock's next rising edge (en_margin_ps: the least time left); the
    # switch's delay from the selected input's rising crossing to ck1g's
    b_r = _cross(t, w["ckb"], half, 1)
    b_f = _cross(t, w["ckb"], half, -1)
    margins = []
    for en, fall, rise, tag in (("ena", a_f, a_r, "a"), ("enb", b_f, b_r, "b")):
        tc, d = pulsemeas.crossings(t, w[en], half)
        tc, d = tc[tc > t_rel], d[tc > t_rel]
        if tc.size == 0:
            raise ValueError(f"{en} never changes after the release")
        for x, s in zip(tc, d):
            f0, r1 = fall[fall < x], rise[rise > x]
            if f0.size == 0 or r1.size == 0:
                raise ValueError(f"{en} changes at {x * 1e9:.3f} ns with no clock edge around it")
            key = f"{en}_{'rise' if s > 0 else 'fall'}_after_ck{tag}_fall_ps"
            figs[key] = max(figs.get(key, 0.0), (x - f0[-1]) * 1e12)
            margins.append(r1[0] - x)
    figs["en_margin_ps"] = float(min(margins)) * 1e12
    for tag, src, lo_t, hi_t in (("a", a_r, t_rel, sel[0][0]), ("b", b_r, sel[0][0], sel[0][1])):
        outs = ck_r[(ck_r > lo_t + 3e-9) & (ck_r < hi_t)]
        d = [o - src[src < o][-1] for o in outs if src[src < o].size]
        if not d:
            raise ValueError(f"ck1g does not follow ck{tag} between the flips")
        figs[f"ckswitch_delay_{tag}_ps"] = float(np.mean(d)) * 1e12
    figs["ck1g_half_nom_ps"] = NOMINAL["ck1g"] * 1e12
    figs["clk312_half_nom_ns"] = NOMINAL["clk312"] * 1e9
    figs["wclk_half_nom_ns"] = NOMINAL["wclk"] * 1e9
    figs["pulse_min_ratio"] = float(min(ratios))
    # capture's currents over one wclk period that ends 0.5 ns before the first flip
    i1 = sel[0][0] - 0.5e-9
    m = (t >= i1 - I_WIN) & (t <= i1)
    if m.sum() < 10:
        raise ValueError("too few points for capture's currents")
    tw = t[m]
    figs["capture_vcc_ma"] = float(np.trapezoid(w["icc"][m], tw) / (tw[-1] - tw[0])) * 1e3
    figs["capture_vdd_ma"] = float(np.trapezoid(w["idd"][m], tw) / (tw[-1] - tw[0])) * 1e3
    return figs



def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="run outside signoff at this corner")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"))
    ap.add_argument("--dir", help="run folder (default build/work/capsel_flip/CORNER)")
    ap.add_argument("--tmax", type=float, help="largest time step (default the lane's)")
    ap.add_argument("--shift", type=float, nargs=2, metavar=("PS1", "PS2"),
                    help="move the two flips by these times (ps, each within +-400) to put "
                         "them at other phases of the clock")
    ap.add_argument("--reanalyse", action="store_true",
                    help="measure the run folder's capsel_flip.txt again (no simulation)")
    args = ap.parse_args(argv)
    global T_FLIP
    if args.shift:
        if not all(abs(x) <= 400 for x in args.shift):
            ap.error("each --shift lies within -400 .. 400 ps")
        T_FLIP = tuple(f + x * 1e-12 for f, x in zip(T_FLIP, args.shift))
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "capsel_flip"
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    elif args.corner:
        corner = args.corner
        header = spicekit.header(corner)
        netlist = "\n".join(spicekit.leaf_netlist(c, Path(args.cells)).read_text()
                            for c in CELLS)
        run_dir = (Path(args.dir) if args.dir else
                   ROOT / "build" / "work" / "capsel_flip" / corner).resolve()
        vdd = float(spicekit.corner(corner)["vdd"])
    else:
        ap.error("give --corner, or run under signoff")
    try:
        run_dir.mkdir(parents=True, exist_ok=True)
        out = run_dir / "capsel_flip.txt"
        if args.reanalyse:
            log = (run_dir / "capsel_flip.log").read_text()
        else:
            log = spicekit.run(deck(header, netlist, corner, vdd, out, args.tmax), run_dir,
                               name="capsel_flip", timeout_s=7200)
        w = lanemeas.read_wrdata(out, WAVES)
        figs = analyse(w, vdd)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"capsel_flip: {exc}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    it = spicekit.figures(log.replace("Total iterations", "totiter")
                          .replace("Accepted timepoints", "accept"))
    for name in ("totiter", "accept"):
        if name in it:
            print(f"{name} = {it[name]:.0f}")
    print(f"cpu_s = {spicekit.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
