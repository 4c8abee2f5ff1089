#!/usr/bin/env python3
"""Capture run: the capture phase (cap_sel) for the lane, from a short transistor run of
the capture path and the bring-up sequencer's rule.

The lane (benches/lane.py) holds cap_sel from t = 0 and never changes it while the
dividers run; this run chooses it, as the FFE codes come from the model's block runs and
the duty codes from the duty flow. It is the lane's own step and counts in its cpu_s.

Circuit (transistors, the listed leaf cells; spice/capture.spice, spice/ser_32to8.spice's
second rank as its cells):
  * bias_gen from a 50 uA reference with 1 Mohm across it, en high through 1 kohm, its
    three lines with the 30 fF of wire qc_tx gives them;
  * I at 2.5 GHz: the lane's clock_pin (benches/lane.py: clocksrc's trapezoid at 50 %
    duty, running from the start; it rises with the supplies), EMF +-150 mV (CLK_AMP)
    about vcc - 0.15 V, so at L1 levels (vcc, vcc - 0.3 V) into the unterminated
    buffer input, from 50 ohm
    per pin into a cml_buf on vb_clk, the clock tree's I retiming buffer (clk_tree
    xbir), whose L2 outputs carry, as in qc_tx, retime_taps' 10 latch clock pairs (data
    held) and 42 fF of wire per side besides cml_div2r;
  * cml_div2r and capture as qc_tx connects them (div_rst through 1 kohm from the logic,
    high from the start and released at T_REL with a 100 ps edge; cap_sel static
    through 1 kohm with 40 fF, cap_late into 1 Mohm), with qc_tx's wire loads;
  * the cmos_div2 chain (ck625, clk312, wclk); clk312 carries the word generator's 60 fF
    as in the lane and its 10 fF of wire, wclk 20 fF and 5 fF;
  * the second rank of ser_32to8r: its cmos_ckbuf on ck625 and the nine cmos_ser2 on ck2
    (the replica, a = 1 and b = 0, and the eight data cells with a and b at vss, so that
    ck2 carries its real load; the eight stand still alike, so one instance with m = 8,
    all MOS, stands for them, driving the eight cmos2cml on one node), with their wire;
    the first rank and its clock buffer are left out (clk312 does not time the replica);
  * the eight cmos2cml on the eight (static) q and the four cml_ser2 on dvn / dvp, as
    qc_tx connects them, so that the divider output carries its real load; each cml_ser2
    output carries 9 fF (its 4 fF of wire and retime_taps' 5 fF).
Supplies ideal at the corner's values (as in the lane). The run starts as the lane does
(benches/lane.py): the supplies ramp from 0 over the lane's T_RAMP with all nodes at
0 V (uic), div_rst high and cap_sel at the phase read from the start, div_rst released
at the lane's T_REL (capture's own DC operating point does not converge in ngspice
either: docs/failures/lane-operating-point.md).

Reads. The sequencer (rtl/qc_logic.sv, capture step) reads cap_late N times per phase
(CAP_CFG[15:12], 8 by default), each after CAP_CFG[11:0] wclk cycles (64, 410 ns): the
first phase (CAP_MAN, 0 by default) is kept if no read was late; otherwise the other
phase is read N times and kept only with fewer late reads than the first (a tie keeps
the first). This run reads each phase in its own transient from power-up (cap_sel held
from t = 0, as the lane then holds it), and the phase it keeps is the lane's. A read
is the detector's decision: cap_late just before a rising edge of its CMOS flop's clock
(capture's xc), when cap_late has been stable for most of a period; read k is the
decision at the first such edge after t0 + T_READ0 + k * T_READ_STEP, t0 the first
rising edge of clk312 after the release (the run stops once there, as the lane does,
and ends after the last read). The reads are
T_READ_STEP (1.6 ns: the detector's flop is clocked by X, which toggles every 800 ps, so
one decision each) apart, not the sequencer's CAP_CFG[11:0] + 1 = 65 wclk cycles
(416 ns): the circuit is simulated without noise, and what the reads sample is the
timing of the CMOS side against the CML capture while the lane's compared words cross
into cml_ser2, 3.6 to 14.8 ns after t0 (words 1 to 4 of the five compared).

Figures (name = value): cap_sel (the phase kept), cap_late_reads_0 / _1 (late reads of
each phase read, -1 when not read), cap_both, cap_tout (the sequencer's flags),
capture_run_cpu_s. Exits non-zero when ngspice fails or a read cannot be made.
Cost (tt, schematic netlists, 5 ps, `python3 benches/capture_run.py --corner tt
--phase 0`): one phase 25.5 ns simulated, 18,992 Newton iterations, 5,139 time points,
163 CPU s; a third of it is the power-up before the release (7.9 ns), which the DC
operating point would have saved (docs/failures/lane-operating-point.md). 10 ps steps
stop ("timestep too small" at 8.5 ns in cml_ser2's mux).
Usage: capture_run.py --corner tt [--dir DIR] [--first 0|1] [--phase 0|1] (one phase only).
"""
from __future__ import annotations

import argparse
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import spicekit  # noqa: E402
import lanemeas  # noqa: E402

ROOT = spicekit.ROOT
CLK_AMP = 0.15            # EMF a pin (V): an L1 swing of 300 mV single-ended into the
                          # buffer's high-impedance input (the lane's pins are terminated)
N_READS = 8               # CAP_CFG[15:12] at reset
T_READ0 = 3.6e-9          # first read this long after the first rising edge of clk312 (word
                          # 1's first group reaches cml_ser2 about 3.5 ns after that edge)
T_READ_STEP = 1.6e-9      # reads this far apart: the detector's flop is clocked by X, the
                          # replica sampled every 800 ps, which toggles every 800 ps, so it
                          # decides once every 1.6 ns
T_AFTER = 1.7e-9          # simulated after the last nominal read (one decision more)
READ_BEFORE = 50e-12      # a decision is cap_late this long before a rising edge of xc
CELLS = ["bias_gen", "cml_buf", "cml_latch", "cml_mux2", "cml2cmos", "cmos_div2",
         "cmos_ser2", "cmos_ckbuf", "cmos2cml", "cmos_ckmux", "cmos_dffnr", "cml_divrst"]
LEVELS = ["spice/cml_ser2.spice", "spice/capture.spice"]
WAVES = ["cap_late", "xc", "div_rst", "clk312", "dvp", "dvn", "crp", "crn", "ssp", "ssn"]


def _lane():
    import importlib
    return importlib.import_module("lane")


def deck(header: str, netlist: str, cap_sel: int, vdd: float, out: Path,
         t_max_step: float | None = None) -> str:
    """The capture run's deck at one cap_sel (see the module's docstring)."""
    lane = _lane()
    if isinstance(cap_sel, bool) or cap_sel not in (0, 1):
        raise ValueError(f"cap_sel must be 0 or 1, not {cap_sel!r}")
    vdd = float(vdd)
    if not 1.0 <= vdd <= 1.4:
        raise ValueError(f"vdd {vdd} V is not a 1.2 V supply")
    tmax = lane.T_MAX_STEP if t_max_step is None else float(t_max_step)
    after = T_READ0 + (N_READS - 1) * T_READ_STEP + T_AFTER
    t_stop = lane.T_REL + lane.T_FIRST_MAX + after
    t_on = 0.0                     # the clocks run from the start, as in the lane
    L = ["* capture run: cml_div2r, capture, CMOS dividers, ser_32to8r's second rank, "
         f"cap_sel {cap_sel}", header.rstrip(), netlist.rstrip()]
    L += [f".include {ROOT / p}" for p in LEVELS]
    ramp = f"{lane.T_RAMP:g}"
    L += [f"vvcc vcc 0 pwl(0 0 {ramp} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {ramp} {{vdd}})",
          "* ---- bias: 50 uA reference with 1 Mohm across it, en high through 1 kohm",
          "iref vcc iref 50u", "rref vcc iref 1meg", "ren en vdd 1k",
          "xbias iref en vb_clk vb_dat vb_drv vcc 0 bias_gen",
          "cwvbc vb_clk 0 30f", "cwvbd vb_dat 0 30f", "cwvbv vb_drv 0 30f",
          "* ---- I at L1 levels from 50 ohm per pin into the tree's I retiming buffer",
          "rip sip kip 50", "rin sin kin 50",
          lane.clock_pin("ip", "sip", +1, lane.T_I_RISE, t_on, mid="{vcc-0.15}", amp=CLK_AMP,
                         ramp=lane.T_RAMP).rstrip(),
          lane.clock_pin("in", "sin", -1, lane.T_I_RISE, t_on, mid="{vcc-0.15}", amp=CLK_AMP,
                         ramp=lane.T_RAMP).rstrip(),
          "* the tree's I retiming buffer, which clocks the divider in qc_tx, with its other loads: retime_taps' 10 latch clock pairs (data held at L1) and the retime nets' wire, 17 fF (spice/clk_tree.spice) + 25 fF (spice/retime_taps.spice) per side",
          "xbir kip kin rip rin vb_clk vcc 0 cml_buf", "cwrip rip 0 42f", "cwrin rin 0 42f",
          "vrdl vcc rdlo 0.3",
          *[f"xrl{k} vcc rdlo rip rin rl{k}p rl{k}n vb_dat vcc 0 cml_latch" for k in range(10)],
          "* ---- div_rst and cap_sel from the logic, through 1 kohm",
          f"vrst srst 0 pwl(0 0 {ramp} {{vdd}} {lane.T_REL:g} {{vdd}} {lane.T_REL + 100e-12:g} 0)",
          "rrst srst div_rst 1k", "cwdivrst div_rst 0 11f",
          f"vcapsel scapsel 0 pwl(0 0 {ramp} {cap_sel * vdd:g})", "rcapsel scapsel cap_sel 1k",
          f"ccapsel cap_sel 0 {lane.CAP_SEL_C}", "cwcapsel cap_sel 0 9f",
          "rlate cap_late 0 1meg", "cwcaplate cap_late 0 9f",
          "* ---- the divider, the capture level and the CMOS dividers as in qc_tx",
          "xdiv rip rin dvp dvn sp sn div_rst vb_clk vcc 0 cml_div2r",
          "* capture's one bias port (vbd, the detector's line) straight on the line: the detector "
          "on, as in the capture step (qc_tx puts a bias_sw with cap_det_en high between: "
          "-0.09 % of the tails' current at tt, benches/bias_sw_tran.py)",
          "xcap dvp dvn sp sn qr cap_sel div_rst ck1g cap_late vb_dat vcc vdd 0 capture",
          "xd625 ck1g div_rst ck625 ck625b vdd 0 cmos_div2",
          "xd312 ck625 div_rst clk312 clk312b vdd 0 cmos_div2",
          "xd156 clk312 div_rst wclk wclkb vdd 0 cmos_div2",
          "cwdvp dvp 0 10f", "cwdvn dvn 0 10f", "cwsp sp 0 4f", "cwsn sn 0 4f",
          "cwck1g ck1g 0 3f", "cwqr qr 0 5f", "cwck625 ck625 0 6f",
          "cwclk312 clk312 0 10f", "cclk312 clk312 0 60f", "cwwclk wclk 0 5f", "cwclk wclk 0 20f",
          "* ---- ser_32to8r's second rank on ck2: the replica and eight data cells at vss",
          "xb625 ck625 ck2 ck2x vdd 0 cmos_ckbuf", "cwck2 ck2 0 30f",
          "xqr vdd 0 ck2 qr vdd 0 cmos_ser2", "cwqrs qr 0 5f"]
    # the eight data cells stand still with the same inputs: one instance with m = 8
    # (eight copies of every device, all MOS) carries the same load on ck2 and drives
    # the eight cmos2cml on one node with their eight wires
    L += ["xq 0 0 ck2 q vdd 0 cmos_ser2 m=8", "cwq q 0 40f", "cwsq q 0 24f"]
    for i in range(8):
        L += [f"xcc{i} q c{i}p c{i}n vb_dat vcc vdd 0 cmos2cml",
              f"cwc{i}p c{i}p 0 3f", f"cwc{i}n c{i}n 0 3f"]
    for j in range(4):
        L += [f"xs{j} c{j}p c{j}n c{j + 4}p c{j + 4}n dvn dvp t{j}p t{j}n vb_dat vcc 0 cml_ser2",
              f"cwt{j}p t{j}p 0 9f", f"cwt{j}n t{j}n 0 9f"]
    saves = ["v(cap_late)", "v(xcap.xc)", "v(div_rst)", "v(clk312)", "v(dvp)", "v(dvn)",
             "v(xcap.crp)", "v(xcap.crn)", "v(xcap.ssp)", "v(xcap.ssn)"]
    L += [".option klu",
          f".option method=gear {lane.TOLERANCES} itl4=50",
          ".save " + " ".join(saves),
          ".control", "set num_threads=1",
          "* one transient from power-up, stopped once at the first rising edge of clk312",
          f"stop when v(clk312) > {vdd / 2:g}",
          f"tran {tmax:g} {t_stop:g} 0 {tmax:g} uic",
          "let t_edge = time[length(time)-1]",
          f"if t_edge < {t_stop:g} - {tmax:g}",
          f"  let t_end = t_edge + {after:g}",
          "  delete all", "  stop when time > $&t_end", "  resume", "end",
          "rusage totiter traniter accept",
          f"wrdata {out} " + " ".join(saves),
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def read_times(t0: float) -> np.ndarray:
    """The nominal read times (s) of one phase, from the first rising edge of clk312 t0."""
    return float(t0) + T_READ0 + np.arange(N_READS) * T_READ_STEP


def decisions(t, cap_late, xc, vdd: float, times) -> list[int]:
    """The detector's decision at each of `times`: cap_late (1 above vdd / 2) READ_BEFORE
    before the first rising vdd / 2 crossing of xc (its CMOS flop's clock) after that
    time. Raises when xc has no rising edge after a time, or when cap_late lies within
    20 % of vdd of vdd / 2 at the read (an edge of cap_late at the read)."""
    t, late = lanemeas._waveform(t, cap_late, "cap_late")
    t, clk = lanemeas._waveform(t, xc, "xc")
    vdd = lanemeas._number(vdd, "vdd", positive=True)
    half = vdd / 2
    above = clk > half
    k = np.nonzero(~above[:-1] & above[1:])[0]
    rises = t[k] + (half - clk[k]) * (t[k + 1] - t[k]) / (clk[k + 1] - clk[k])
    out, used = [], set()
    for when in np.atleast_1d(np.asarray(times, dtype=float)):
        after = rises[rises > when]
        if after.size == 0:
            raise ValueError(f"no rising edge of the detector's clock after {when * 1e9:.3f} ns")
        if float(after[0]) in used:
            raise ValueError(f"two reads take the detector's decision at "
                             f"{after[0] * 1e9:.3f} ns: the reads are closer than its clock")
        used.add(float(after[0]))
        at = after[0] - READ_BEFORE
        v = float(lanemeas.sample(t, late, at))
        if abs(v - half) < 0.2 * vdd:
            raise ValueError(f"cap_late is {v:.3f} V at {at * 1e9:.3f} ns: no decision (an "
                             "edge of cap_late at the read)")
        out.append(int(v > half))
    return out


def sequencer(late_first: int | None, late_other: int | None, n: int = N_READS,
              first: int = 0) -> dict:
    """The capture step of rtl/qc_logic.sv on late-read counts: `first` is CAP_MAN (the
    phase read first), late_first its late reads of n, late_other the other phase's
    (None when it was not read). Returns cap_sel, cap_both, cap_tout and whether the
    other phase had to be read (other_read)."""
    if isinstance(n, bool) or not isinstance(n, int) or not 1 <= n <= 15:
        raise ValueError(f"n must be 1..15 reads (CAP_CFG[15:12]), not {n!r}")
    if first not in (0, 1) or isinstance(first, bool):
        raise ValueError(f"first must be 0 or 1, not {first!r}")
    for name, v in (("late_first", late_first), ("late_other", late_other)):
        if v is not None and (isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= n):
            raise ValueError(f"{name} must be a count within 0..{n} or None, not {v!r}")
    if late_first is None:
        raise ValueError("the first phase is always read")
    if late_first == 0:
        if late_other is not None:
            raise ValueError("the other phase is not read when the first had no late read")
        return {"cap_sel": first, "cap_both": 0, "cap_tout": 0, "other_read": 0}
    if late_other is None:
        raise ValueError("the first phase read late: the other phase must be read")
    keep_other = late_other < late_first          # a tie keeps the first phase
    return {"cap_sel": 1 - first if keep_other else first,
            "cap_both": int(late_other != 0),
            "cap_tout": int(late_other == n and late_first == n),
            "other_read": 1}


def run_phase(header: str, netlist: str, cap_sel: int, run_dir: Path, vdd: float,
              t_max_step: float | None = None) -> dict:
    """One phase's transient: its reads and ngspice's iteration and point counts."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "capture_run.txt"
    log = spicekit.run(deck(header, netlist, cap_sel, vdd, out, t_max_step), run_dir,
                       name="capture_run", timeout_s=3600)
    w = lanemeas.read_wrdata(out, WAVES)
    lane = _lane()
    t = w["time"]
    t_rel = lane.release_time(t, w["div_rst"], vdd)
    edges = lane.rising(t, w["clk312"], vdd / 2)
    edges = edges[edges > t_rel]
    if len(edges) == 0:
        raise ValueError("clk312 does not rise after the release: the dividers did not start")
    reads = decisions(t, w["cap_late"], w["xc"], vdd, read_times(edges[0]))
    res = {"reads": reads, "late": int(sum(reads)), "first_clk312_s": float(edges[0] - t_rel)}
    res.update(spicekit.figures(log.replace("Total iterations", "totiter")
                                .replace("Transient iterations", "traniter")
                                .replace("Accepted timepoints", "accept")))
    return res


def choose(header: str, netlist: str, run_dir: Path, vdd: float, first: int = 0,
           t_max_step: float | None = None) -> dict:
    """The sequencer's capture step on transistor runs: the first phase, and the other
    one when the first read late. Returns cap_sel, the late reads per phase (-1 when not
    read), the flags and the reads."""
    a = run_phase(header, netlist, first, Path(run_dir) / f"cap_sel{first}", vdd, t_max_step)
    b = None
    if a["late"]:
        b = run_phase(header, netlist, 1 - first, Path(run_dir) / f"cap_sel{1 - first}", vdd,
                      t_max_step)
    verdict = sequencer(a["late"], None if b is None else b["late"], N_READS, first)
    late = {first: a["late"], 1 - first: -1 if b is None else b["late"]}
    return {**verdict, "late_0": late[0], "late_1": late[1],
            "reads_0": (a if first == 0 else b or {}).get("reads"),
            "reads_1": (a if first == 1 else b or {}).get("reads")}



def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="run outside signoff at this corner")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"))
    ap.add_argument("--dir", help="run folder (default build/work/capture_run/CORNER)")
    ap.add_argument("--first", type=int, choices=(0, 1), default=0,
                    help="the phase read first (CTRL.CAP_MAN), 0 at reset")
    ap.add_argument("--phase", type=int, choices=(0, 1),
                    help="run this phase only and print its reads")
    ap.add_argument("--tmax", type=float, help="largest time step (default the lane's)")
    args = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "capture"
        vdd = float(os.environ["SIGNOFF_VDD"])
    elif args.corner:
        header = spicekit.header(args.corner)
        netlist = "\n".join(spicekit.leaf_netlist(c, Path(args.cells)).read_text()
                            for c in CELLS)
        run_dir = (Path(args.dir) if args.dir else
                   ROOT / "build" / "work" / "capture_run" / args.corner).resolve()
        vdd = float(spicekit.corner(args.corner)["vdd"])
    else:
        ap.error("give --corner, or run under signoff")
    try:
        if args.phase is not None:
            r = run_phase(header, netlist, args.phase, Path(run_dir) / f"cap_sel{args.phase}",
                          vdd, args.tmax)
            print(f"cap_late_reads_{args.phase} = {r['late']}")
            print("reads = " + "".join(str(x) for x in r["reads"]))
        else:
            r = choose(header, netlist, run_dir, vdd, args.first, args.tmax)
            print(f"cap_sel = {r['cap_sel']}")
            print(f"cap_late_reads_0 = {r['late_0']}")
            print(f"cap_late_reads_1 = {r['late_1']}")
            print(f"cap_both = {r['cap_both']}")
            print(f"cap_tout = {r['cap_tout']}")
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"capture_run: {exc}", file=sys.stderr)
        return 1
    print(f"capture_run_cpu_s = {spicekit.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
