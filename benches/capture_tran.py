#!/usr/bin/env python3
"""Capture bench: setup and hold of cml_ser2's capture of the CMOS streams, with the
capture phase chosen by the IP's own early/late detector.

Circuit, all transistors (schematic netlists): cml_div2r (spice/capture.spice: the
divider with its reset), capture (clock polarity, ckswitch, detector), the cmos_div2
chain (625 MHz, clk312, wclk), ser_32to8r, eight cmos2cml, four cml_ser2 clocked as in
qc_tx (ckp = dvn, ckn = dvp), each cml_ser2 output loaded by the data input of a
cml_latch on phi2 (I swapped) as in retime_taps, plus 5 fF of wire (and 5 fF on each latch output).
Sources: I at 2.5 GHz, L2 levels of a cml_buf follower (cmlbench.VBE_FOLLOWER), each pin
the sum of three odd harmonics of a +-150 mV trapezoid with 31 ps ramps as in the lane
(33 ps 10-90 %, no breakpoints; the pulse sources of the first runs stopped the ff_cold
run with "timestep too small"), behind 50 ohm; the tail bias stand-in of cmlbench with 200 ohm
between its follower and its 0.6 pF; ser_d[31:0] PRBS7
words (word[0] first, docs/architecture.md) from breakpoint-free PWL sources through
1 kohm with 100 ps edges, changing near the rising edges of clk312 (checked after the
run: an edge within 0.5 ns of a falling edge of clk312, where the first rank samples,
fails the run); div_rst and cap_sel through 1 kohm with 100 ps edges; each supply an
ideal source behind 0.5 ohm with 20 pF.
Sequence: div_rst high until T_RST. With --cap-sel auto the bench stands in for one read
per phase of the logic's capture step: cap_sel = 0, it reads cap_late at T_SAMPLE and
sets cap_sel to it, reads cap_late again at T_CHECK and at the end of the run; setup and
hold are measured from T_MEAS to the end (N_MEAS capture edges); --cap-sel 0 or 1 holds
cap_sel from the start. The logic (rtl/qc_logic.sv) reads N times per phase (CAP_CFG,
8 by default, 410 ns apart) and keeps the phase with fewer late reads; the bench does not
go back to cap_sel 0 and takes one read of each phase only. After a flip the detector
needs 2.3 to 3.6 ns (cap_late_settle_ns, ss corners) before cap_late shows the new
phase, so the read at T_CHECK (2.4 ns after the flip) can still show the old one:
cap_late_end is the reading to trust. The times and the largest
step are a schedule (--schedule short, the default, or long; SCHEDULES).
Supplies: the corner's vcc, and vdd at the corner's value times --vdd-scale (0.95 and
1.05 are the 5 % low and high runs), or signoff's header values.
--sweep runs the 12 conditions (four corners, vdd scale 0.95 / 1.0 / 1.05) two at a time
and prints each one's capture_setup_ps, capture_hold_ps, cap_late_first, cap_sel_set,
cap_late_check and bench_cpu_s, then the worst (exit 1 when a run fails or a margin is
below 100 ps). --reanalyse measures the capture.txt of a run folder again.

Prints: capture_setup_ps (smallest time from a change of any of the eight streams at
cml_ser2's inputs, crossing of p - n, to the capture edge that follows it: the rising
crossing of ckp - ckn at cml_ser2), capture_hold_ps (smallest time from a capture edge
to the next change), cap_late_first (as the bench sampled it), cap_sel_set,
cap_late_check, cap_late_end (at the last time point), cap_late_settle_ns (from cap_sel's
change to cap_late's last change after it, when both change), cap_late_both (with auto:
late at the first read and at the end), first_clk312_ns (from
the release of div_rst, its vdd/2 crossing, to the first rising vdd/2 crossing of
clk312), rst_to_i_rise_ps (from the release to the next rising crossing of I, which
starts the divider), launch_margin_ns, ser2_out_after_i_min_ps / _max_ps (cml_ser2's
output changes after the last rising crossing of I), ckmux_delay_ps (ckswitch, from
its selected input's rising vdd/2 crossing to ck1g's), ck1g_duty_pct, vdd_v, vcc_v and the bench's CPU seconds.
Exits non-zero when ngspice fails, a figure is missing, or a check fails.
Usage: capture_tran.py [--corner tt] [--vdd-scale 1.0] [--cap-sel auto|0|1]

Runs (schematic netlists, I clock as three harmonics, `python3 benches/capture_tran.py
--corner C --vdd-scale K`, one ngspice thread; vdd 5 % low / high = K 0.95 / 1.05;
setup / hold in ps with the phase the run ended on; CPU s of ngspice; "long" and
"short" are SCHEDULES; a * marks the earlier runs that spice/capture.spice's header
describes in full; every row but the one marked "with ckswitch" was run with the static
clock multiplexer that capture's ckswitch replaced):
| corner  | vdd    | cap_sel (reads)                       | setup | hold  | CPU s | schedule |
|---------|--------|---------------------------------------|-------|-------|-------|----------|
| tt      | 1.20   | 0 (read 0)                            | 298   | 423   | 1,173 | capture_tran of commit 1d9689c (pulse I clock)* |
| tt      | 1.20   | auto: 0, kept 0, 0 at 12.9 ns and at the end | 298.0 | 430.8 | 276 | short, with ckswitch |
| tt      | 5 % hi | 0 held (reads 0 at 10.5 and 12.9 ns)  | 379.8 | 355.7 | 379   | short* |
| tt      | 5 % lo | stopped at 6.85 ns: "timestep too small" in a load latch's tail (xa3.xqd), short | - | - | - | docs/failures/capture-bench-cost.md |
| ss_hot  | 5 % lo | 1 held (reads 0)                      | 192.6 | 495.0 | 314   | short* |
| ss_hot  | 1.14   | auto: 1, set 1, 1 at 12.9 ns, 0 from 12.91 ns | 350.1 | 348.5 | 2,592 | short |
| ss_hot  | 5 % hi | not run (time)                        | -     | -     | -     | |
| ss_cold | 5 % lo | auto: 1, set 1, 0 after               | 131.5 | 558.0 | 2,729 | short* |
| ss_cold | 1.14   | auto: 1, set 1, 1 at 12.9 ns, 0 from 14.21 ns | 331.2 | 359.0 | 2,573 | short |
| ss_cold | 5 % hi | not run (time)                        | -     | -     | -     | |
| ff_cold | 5 % lo | not run (time)                        | -     | -     | -     | |
| ff_cold | 1.26   | auto: 0, kept 0, 0 to the end         | 536.5 | 212.4 | 2,062 | short |
| ff_cold | 5 % hi | auto: 1, set 1, 0 after               | 191.6 | 561.4 | 1,895 | long* |
Least margin over the conditions run, with the phase the detector chooses once
settled: 131.5 ps of setup (ss_cold, vdd 5 %
low) and 212.4 ps of hold (ff_cold, vdd 1.26 V) over the eight conditions with figures
(runs with the static multiplexer; the one run with ckswitch, tt, changes neither);
every one met 100 ps of each. Not measured: tt with vdd 5 % low (stopped), ss_hot and
ss_cold with vdd 5 % high, ff_cold with vdd 5 % low (not run). The vdd column gives the
corner's own value in volts (signoff's header) or the 5 % runs; ss_hot with vdd 5 % low gave 103.1 ps of hold with cap_sel 0,
the phase its early read kept (docs/failures/capture-read-during-settling.md).
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
from cmlbench import VBE_FOLLOWER, BIAS  # noqa: E402

# cmlbench's bias stand-in with 200 ohm between its follower and the vb line's 0.6 pF:
# undamped, the follower into the capacitor stopped the ramped runs at ff_cold with
# "timestep too small" (docs/failures/capture-bench-cost.md)
BIAS_DAMP = BIAS.replace("xqh vcc bref vb 0 npn13G2v Nx=1 El=1",
                         "xqh vcc bref vbh 0 npn13G2v Nx=1 El=1\nrvbh vbh vb 200")

ROOT = spicekit.ROOT
TIN = 400e-12            # I period, 2.5 GHz
T_WORD = 3.2e-9          # clk312 period
T_RST = 3.0e-9           # div_rst released here (its edge starts; its vdd/2 crossing falls
                         # while I is high, about 250 ps before the next rising crossing)
# Schedules (--schedule): when cap_late is read and cap_sel set (T_SAMPLE: the CMOS
# timing drifts for about 8 ns after the supplies ramp, cml2cmos's 5 ns self-bias), read
# again (T_CHECK), the measured capture edges (N_MEAS from T_MEAS, 800 ps apart) and the
# largest time step. "long" is the first one (5 ps: with pulse clock sources 10 ps
# stopped the runs at ss_cold and ff_cold with "timestep too small" in an HBT tail);
# "short" costs about half as much (7 ps, the lane's step, with the harmonic clock).
SCHEDULES = {
    #          T_SAMPLE  T_CHECK  T_MEAS   N_MEAS  T_MAX_STEP
    "long":  (10.0e-9,  13.0e-9, 13.5e-9, 8,      5e-12),
    "short": (10.5e-9,  12.9e-9, 13.3e-9, 6,      7e-12),
}


def set_schedule(name: str) -> None:
    """Set the module's schedule constants from SCHEDULES[name]."""
    global T_SAMPLE, T_CHECK, T_MEAS, N_MEAS, T_MAX_STEP, T_STOP, N_WORDS
    if name not in SCHEDULES:
        raise ValueError(f"unknown schedule {name!r}; the schedules are {', '.join(SCHEDULES)}")
    T_SAMPLE, T_CHECK, T_MEAS, N_MEAS, T_MAX_STEP = SCHEDULES[name]
    T_STOP = T_MEAS + (N_MEAS + 0.5) * 2 * TIN
    N_WORDS = int(T_STOP / T_WORD) + 2


set_schedule("short")
EDGE_D = 100e-12 / 0.8   # data and control ramps (100 ps 10-90 %)
T_RAMP = 0.5e-9          # supplies and sources ramp up from 0 over this time
T_I_RISE = 200e-12       # I crosses upward at T_I_RISE + k * TIN
VTR = 31e-12             # ramp of the I trapezoid, 0 to 100 % (the lane's: 33 ps 10-90 %
                         # of the plateau step)
LEAVES = ["cml_latch", "cml_mux2", "cml_buf", "cml2cmos", "cmos_div2", "cmos_ser2",
          "cmos_ckbuf", "cmos2cml", "cmos_ckmux", "cmos_dffnr", "cml_divrst"]
LEVELS = ["ser_32to8.spice", "cml_ser2.spice", "capture.spice"]
# first rising edge of clk312 after the release, estimated for the data launch times
# (the run checks the launch against the measured clk312)
T312_EST = {"tt": 1.2e-9, "ss_hot": 1.6e-9, "ss_cold": 1.6e-9, "ff_cold": 0.9e-9}
# capture's ckswitch passes its first ck1g edge two 1.25 GHz cycles later than the static
# multiplexer before it with cap_sel 0 at the release, one cycle later with cap_sel 1
# (spice/capture.spice, ckswitch); the estimates above are of the static multiplexer
CKSW_START = {"0": 1.6e-9, "auto": 1.6e-9, "1": 0.8e-9}


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append(state >> 6 & 1)
        state = ((state << 1) | bit) & 0x7F
    return out


def crossings(t: np.ndarray, v: np.ndarray, level: float = 0.0, direction: int = 0) -> np.ndarray:
    """Times where v crosses level (linear interpolation): direction +1 rising, -1 falling,
    0 both. Raises ValueError on arrays that do not match or hold no samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("crossings: t and v must be 1-D arrays of one length, at least 2")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) >= 0):
        raise ValueError("crossings: non-finite samples or time not increasing")
    s = np.sign(v)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) | (s[:-1] > 0) & (s[1:] <= 0))[0]
    if direction > 0:
        idx = idx[v[idx] < 0]
    elif direction < 0:
        idx = idx[v[idx] > 0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def capture_margins(t_caps, streams) -> tuple[float, float]:
    """Setup and hold of a capture: t_caps are the capture instants; streams is a list of
    arrays, each the change times of one data stream. Setup: the smallest time from a
    change of any stream to the capture that follows it; hold: the smallest time from a
    capture to the next change of any stream. Every capture must have a change of some
    stream before it and after it; otherwise ValueError."""
    caps = np.asarray(t_caps, dtype=float)
    if caps.size == 0:
        raise ValueError("capture_margins: no capture edges")
    if len(streams) == 0:
        raise ValueError("capture_margins: no data streams")
    edges = np.sort(np.concatenate([np.asarray(s, dtype=float) for s in streams]))
    if edges.size == 0:
        raise ValueError("capture_margins: the data streams never change")
    setup, hold = np.inf, np.inf
    for tc in caps:
        before = edges[edges < tc]
        after = edges[edges >= tc]
        if before.size == 0 or after.size == 0:
            raise ValueError(f"capture_margins: no data change on one side of the capture at {tc:.4e} s")
        setup = min(setup, tc - before[-1])
        hold = min(hold, after[0] - tc)
    return float(setup), float(hold)


def launch_margin(t_launch, t_clk_fall) -> float:
    """Smallest distance from a data launch time to a falling clk312 edge."""
    tl = np.asarray(t_launch, dtype=float)
    tf = np.asarray(t_clk_fall, dtype=float)
    if tl.size == 0 or tf.size == 0:
        raise ValueError("launch_margin: no launches or no clk312 falling edges")
    return float(np.min(np.abs(tl[:, None] - tf[None, :])))


def clock_pin(name: str, node: str, mid: float, sign: int, delay: float) -> str:
    """One pin of the 2.5 GHz I clock as the lane makes it (benches/lane.py): mid plus
    the first three odd harmonics of a +-150 mV trapezoid with VTR ramps (50 % duty),
    rising through mid at delay + k TIN (sign +1; -1 for the n pin). No breakpoints,
    which a pulse source puts at every ramp corner."""
    if sign not in (1, -1):
        raise ValueError(f"clock_pin: sign must be +1 or -1, not {sign}")
    lines, prev = [], node
    harmonics = (1, 3, 5)
    for k, n in enumerate(harmonics):
        b = sign * 4 * 0.15 / (n * np.pi) * np.sinc(n * VTR / TIN)
        phase = -360.0 * n * delay / TIN
        nxt = "0" if k == len(harmonics) - 1 else f"{node}_h{n}"
        vo = mid if k == 0 else 0.0
        lines.append(f"v{name}{n} {prev} {nxt} sin({vo:.4f} {b:.6f} {n / TIN:.6g} 0 0 {phase:.3f})")
        prev = nxt
    return "\n".join(lines)


def pwl_b(name: str, node: str, pts: list[tuple[float, float]]) -> str:
    body = ", ".join(f"{t:.5e}, {v:.4f}" for t, v in pts)
    return f"b{name} {node} 0 v = pwl(time, {body})"


def step_pts(t_edges: list[float], levels: list[float]) -> list[tuple[float, float]]:
    """PWL points of a waveform that ramps from 0 to levels[0] with the supplies and takes
    levels[k] at t_edges[k-1]."""
    pts = [(0.0, 0.0), (T_RAMP, levels[0])]
    for t, a, b in zip(t_edges, levels, levels[1:]):
        if a != b:
            pts += [(t, a), (t + EDGE_D, b)]
    pts.append((pts[-1][0] + 1e-6, pts[-1][1]))
    return pts


def deck(header: str, netlist: str, corner: str, vdd: float, vcc: float, cap_sel: str,
         out: Path) -> tuple[str, list[float]]:
    hi = vcc - VBE_FOLLOWER[corner]
    lo = hi - 0.3
    t312 = T_RST + T312_EST[corner] + CKSW_START[cap_sel]
    ser = prbs7(32 * N_WORDS)
    words = [ser[32 * w:32 * w + 32] for w in range(N_WORDS)]
    t_launch = [t312 + (w - 1) * T_WORD + 0.2e-9 for w in range(1, N_WORDS)]
    L = [f"* capture_tran: CMOS-to-CML capture, corner {corner}, vdd {vdd:.4f} V",
         header.rstrip(), netlist.rstrip()]
    # The whole deck's DC operating point does not converge (as in the lane,
    # docs/failures/lane-operating-point.md): supplies and sources ramp up from 0 over
    # T_RAMP and the transient starts from all nodes at 0 V (uic).
    L += [f"vvcc vccs 0 pwl(0 0 {T_RAMP:.3e} {vcc:.4f})", "rvcc vccs vcc 0.5", "cvcc vcc 0 20p",
          f"vvdd vdds 0 pwl(0 0 {T_RAMP:.3e} {vdd:.4f})", "rvdd vdds vdd 0.5", "cvdd vdd 0 20p",
          BIAS_DAMP,
          clock_pin("ip", "ips0", (hi + lo) / 2, +1, T_I_RISE),
          clock_pin("in", "ins0", (hi + lo) / 2, -1, T_I_RISE),
          f"bip ips 0 v = v(ips0) * min(time / {T_RAMP:.3e}, 1)",
          f"bin ins 0 v = v(ins0) * min(time / {T_RAMP:.3e}, 1)",
          "rip ips ip 50", "rin ins in 50",
          # div_rst: high, released at T_RST
          pwl_b("rst", "rsts", step_pts([T_RST], [vdd, 0.0])), "rrst rsts rst 1k"]
    if cap_sel == "auto":
        # the logic's bring-up step: sample cap_late at T_SAMPLE and set cap_sel from it.
        # Bench-side only: a buffer and a sampling switch onto a 10 fF hold capacitor, then a 100 ps ramp.
        L += [f"bsmp smp 0 v = (time > {T_SAMPLE:.4e} && time < {T_SAMPLE + 50e-12:.4e}) ? 1 : 0",
              "bhb hb 0 v = v(cap_late)",
              "ssmp hb hold smp 0 swsmp", ".model swsmp sw vt=0.5 vh=0.1 ron=100 roff=1e12",
              "chold hold 0 10f", f"bsel sels 0 v = v(hold) > {vdd / 2:.4f} ? {vdd:.4f} : 0",
              "rsf sels self 1k", "csf self 0 0.1p", "esel selb 0 self 0 1", "rsel selb cap_sel 1k"]
    else:
        L += [f"vsel sels 0 {vdd if cap_sel == '1' else 0.0:.4f}", "rsel sels cap_sel 1k"]
    for i in range(32):
        lev = [vdd * words[w][i] for w in range(N_WORDS)]
        L += [pwl_b(f"d{i}", f"ds{i}", step_pts(t_launch, lev)), f"rd{i} ds{i} ser_d{i} 1k"]
    d = " ".join(f"ser_d{i}" for i in range(32))
    L += ["* the divider with its reset, the capture level and the CMOS divider chain",
          "xdiv ip in dvp dvn sp sn rst vb vcc 0 cml_div2r",
          "* capture's one bias port (vbd, the detector's line) straight on the line: the detector "
          "on, as in the capture step (qc_tx puts a bias_sw with cap_det_en high between: "
          "-0.09 % of the tails' current at tt, benches/bias_sw_tran.py)",
          "xcap dvp dvn sp sn qr cap_sel rst ck1g cap_late vb vcc vdd 0 capture",
          "xd625 ck1g rst ck625 ck625b vdd 0 cmos_div2",
          "xd312 ck625 rst clk312 clk312b vdd 0 cmos_div2",
          "xd156 clk312 rst wclk wclkb vdd 0 cmos_div2",
          "cw312 clk312 0 30f", "cwwk wclk 0 30f",
          f"xser {d} clk312 ck625 q0 q1 q2 q3 q4 q5 q6 q7 qr vdd 0 ser_32to8r"]
    for i in range(8):
        L.append(f"xcc{i} q{i} c{i}p c{i}n vb vcc vdd 0 cmos2cml")
        L += [f"cwc{i}p c{i}p 0 5f", f"cwc{i}n c{i}n 0 5f"]
    for j in range(4):
        L.append(f"xs{j} c{j}p c{j}n c{j + 4}p c{j + 4}n dvn dvp t{j}p t{j}n vb vcc 0 cml_ser2")
        L.append(f"xa{j} t{j}p t{j}n in ip a{j}p a{j}n vb vcc 0 cml_latch")
        L += [f"cwt{j}p t{j}p 0 5f", f"cwt{j}n t{j}n 0 5f", f"cwa{j}p a{j}p 0 5f", f"cwa{j}n a{j}n 0 5f"]
    saves = ["v(dvp)", "v(dvn)", "v(ip)", "v(in)", "v(rst)", "v(clk312)", "v(cap_late)",
             "v(cap_sel)"] + [f"v(c{i}p)" for i in range(8)] + [f"v(c{i}n)" for i in range(8)] + [
                 f"v(t{j}{s})" for j in range(4) for s in "pn"] + ["v(xcap.cka)", "v(xcap.ckb)", "v(ck1g)"]
    L += [".option klu",
          ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 itl4=50",
          ".save " + " ".join(saves),
          ".control", "set num_threads=1",
          f"tran {T_MAX_STEP:.1e} {T_STOP:.5e} 0 {T_MAX_STEP:.1e} uic",
          f"wrdata {out} " + " ".join(saves),
          ".endc", ".end"]
    return "\n".join(L) + "\n", t_launch


def analyse(path: Path, vdd: float, t_launch: list[float]) -> dict[str, float]:
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * 35:
        raise ValueError(f"{path}: expected 35 saved vectors, read shape {raw.shape}")
    t = raw[:, 0]
    col = {n: raw[:, 2 * k + 1] for k, n in enumerate(
        ["dvp", "dvn", "ip", "in", "rst", "clk312", "cap_late", "cap_sel"]
        + [f"c{i}p" for i in range(8)] + [f"c{i}n" for i in range(8)]
        + [f"t{j}{s}" for j in range(4) for s in "pn"] + ["cka", "ckb", "ck1g"])}
    half = vdd / 2
    t_rel = crossings(t, col["rst"], half, -1)
    if t_rel.size != 1:
        raise ValueError(f"div_rst released {t_rel.size} times")
    t_rel = t_rel[0]
    t312 = crossings(t, col["clk312"], half, +1)
    t312 = t312[t312 > t_rel]
    if t312.size < 3:
        raise ValueError("clk312 does not toggle after the release: the dividers did not start")
    t312f = crossings(t, col["clk312"], half, -1)
    t_i = crossings(t, col["ip"] - col["in"], 0.0, +1)
    t_i = t_i[t_i > t_rel]

    def level_at(name: str, when: float) -> int:
        return int(np.interp(when, t, col[name]) > half)

    caps = crossings(t, col["dvn"] - col["dvp"], 0.0, +1)
    caps = caps[(caps > T_MEAS) & (caps < t[-1] - 2 * TIN)]
    if caps.size < N_MEAS - 2:
        raise ValueError(f"only {caps.size} capture edges after {T_MEAS:.3e} s")
    streams = [crossings(t, col[f"c{i}p"] - col[f"c{i}n"]) for i in range(8)]
    streams = [s[s > T_MEAS - 2e-9] for s in streams]
    setup, hold = capture_margins(caps, streams)
    # cml_ser2's output changes against the rising crossings of I (retime_taps expects
    # them about 50 to 100 ps after one)
    t_ia = crossings(t, col["ip"] - col["in"], 0.0, +1)
    after_i = []
    for j in range(4):
        for tx in crossings(t, col[f"t{j}p"] - col[f"t{j}n"]):
            if tx > T_MEAS and t_ia[t_ia < tx].size:
                after_i.append(tx - t_ia[t_ia < tx][-1])
    if not after_i:
        raise ValueError("cml_ser2 outputs do not change in the measurement window")
    # ckswitch: from its selected input to ck1g (rising edges, measurement window)
    sel = level_at("cap_sel", T_MEAS)
    src = crossings(t, col["ckb" if sel else "cka"], half, +1)
    out = crossings(t, col["ck1g"], half, +1)
    out = out[out > T_MEAS]
    mux_d = [o - src[src < o][-1] for o in out if src[src < o].size]
    if not mux_d:
        raise ValueError("ck1g does not toggle in the measurement window")
    hi_t = crossings(t, col["ck1g"], half, -1)
    hi_t = [f_ - o for o in out for f_ in hi_t[hi_t > o][:1]]
    # the detector's latency after a change of cap_sel: its vdd/2 crossing to the last
    # crossing of cap_late after it (the sequencer waits CAP_CFG cycles, 410 ns, before a read)
    t_sel = crossings(t, col["cap_sel"], half, 0)
    t_late = crossings(t, col["cap_late"], half, 0)
    late_after_sel = None
    if t_sel.size and t_late[t_late > t_sel[-1]].size:
        late_after_sel = t_late[t_late > t_sel[-1]][-1] - t_sel[-1]
    lm = launch_margin([tl for tl in t_launch if tl < t[-1] - 1e-9], t312f[t312f > t_rel])
    if lm < 0.5e-9:
        raise ValueError(f"a ser_d launch lies {lm * 1e12:.0f} ps from a clk312 falling edge")
    figs = {
        "capture_setup_ps": setup * 1e12,
        "capture_hold_ps": hold * 1e12,
        "cap_late_first": level_at("cap_late", T_SAMPLE + 25e-12),   # what the switch sampled
        "cap_sel_set": level_at("cap_sel", T_CHECK),
        "cap_late_check": level_at("cap_late", T_CHECK),
        "cap_late_end": level_at("cap_late", t[-1]),
        "first_clk312_ns": (t312[0] - t_rel) * 1e9,
        "rst_to_i_rise_ps": (t_i[0] - t_rel) * 1e12,
        "launch_margin_ns": lm * 1e9,
        "ckmux_delay_ps": float(np.mean(mux_d)) * 1e12,
        "ck1g_duty_pct": 100 * float(np.mean(hi_t)) / (2 * TIN),
        "ser2_out_after_i_min_ps": min(after_i) * 1e12,
        "ser2_out_after_i_max_ps": max(after_i) * 1e12,
        "stream_changes": float(sum(s.size for s in streams)),
    }
    if late_after_sel is not None:
        figs["cap_late_settle_ns"] = late_after_sel * 1e9
    return figs


CONDITIONS = [(c, k) for c in ("tt", "ss_hot", "ss_cold", "ff_cold") for k in (0.95, 1.0, 1.05)]
MARGIN_PS = 100.0        # setup and hold asked of the capture at every condition


def report(figs: dict[str, float], vdd: float, vcc: float, cap_sel: str, cpu_s: float | None) -> None:
    """Print the figures of one condition as `name = number` lines."""
    print(f"vdd_v = {vdd:.4g}")
    print(f"vcc_v = {vcc:.4g}")
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    if cap_sel == "auto":
        # late at the first read and at the end of the run, after the flip: both
        # phases late at this bench's reads (the sequencer, with its N reads per
        # phase, would keep the one with fewer late reads and flag CAP_BOTH)
        print(f"cap_late_both = {int(figs['cap_late_first'] and figs['cap_late_end'])}")
    if cpu_s is not None:
        print(f"bench_cpu_s = {cpu_s:.1f}")


def sweep(conditions: list[tuple[str, float]], cap_sel: str, schedule: str, jobs: int) -> int:
    """Run this bench at each (corner, vdd scale) in its own process, `jobs` at a time,
    and print each condition's capture_setup_ps, capture_hold_ps, cap_sel, cap_late
    and CPU seconds, then the worst. Exits 1 when a run fails or a margin is below
    MARGIN_PS."""
    import subprocess
    from concurrent.futures import ThreadPoolExecutor

    def one(cond):
        corner, k = cond
        cmd = [sys.executable, str(Path(__file__).resolve()), "--corner", corner,
               "--vdd-scale", f"{k:.2f}", "--cap-sel", cap_sel, "--schedule", schedule]
        proc = subprocess.run(cmd, capture_output=True, text=True)
        figs = spicekit.figures(proc.stdout)
        return cond, proc.returncode, figs, proc.stderr.strip()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, conditions))
    bad = 0
    worst = {"capture_setup_ps": (np.inf, None), "capture_hold_ps": (np.inf, None)}
    for (corner, k), rc, figs, err in results:
        tag = f"{corner}_v{k:.2f}"
        if rc != 0 or "capture_setup_ps" not in figs:
            print(f"{tag}: failed ({err.splitlines()[-1] if err else 'no figures'})")
            bad += 1
            continue
        line = " ".join(f"{n} = {figs[n]:.4g}" for n in (
            "capture_setup_ps", "capture_hold_ps", "cap_late_first", "cap_sel_set",
            "cap_late_check", "bench_cpu_s") if n in figs)
        print(f"{tag}: {line}")
        for n in worst:
            if figs[n] < worst[n][0]:
                worst[n] = (figs[n], tag)
            if figs[n] < MARGIN_PS:
                bad += 1
    for n, (v, tag) in worst.items():
        if tag is not None:
            print(f"worst_{n} = {v:.4g}  ({tag})")
    return 1 if bad else 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd-scale", type=float, default=1.0)
    ap.add_argument("--cap-sel", choices=["auto", "0", "1"], default="auto")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"), help="leaf netlists")
    ap.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the SPICE levels")
    ap.add_argument("--dir", help="run folder (default build/work/capture/CORNER_vSCALE_CAPSEL)")
    ap.add_argument("--schedule", choices=sorted(SCHEDULES), default="short",
                    help="read, check and measurement times and largest step (SCHEDULES)")
    ap.add_argument("--reanalyse", action="store_true",
                    help="measure the run folder's capture.txt again (no simulation)")
    ap.add_argument("--sweep", action="store_true",
                    help="run the 12 conditions (four corners, vdd scale 0.95 / 1.0 / 1.05), "
                    "two at a time, and print each one's margins")
    args = ap.parse_args(argv)
    if args.sweep:
        if os.environ.get("SIGNOFF_HEADER"):
            ap.error("--sweep runs the conditions itself; not under signoff")
        return sweep(CONDITIONS, args.cap_sel, args.schedule, 2)
    set_schedule(args.schedule)
    if not 0.9 <= args.vdd_scale <= 1.1:
        ap.error(f"--vdd-scale {args.vdd_scale} lies outside 0.9..1.1")
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            rundir = Path(os.environ["SIGNOFF_DIR"]).resolve()
            corner = os.environ["SIGNOFF_CORNER"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            vcc = float(os.environ["SIGNOFF_VCC"])
        else:
            corner = args.corner
            c = spicekit.corner(corner)
            vdd, vcc = c["vdd"], c["vcc"]
            header = "" if args.reanalyse else spicekit.header(corner)
            parts = []
            for leaf in LEAVES:
                p = Path(args.cells) / f"{leaf}.spice"
                if not p.exists():
                    raise spicekit.SpiceError(f"{p} is missing: run `make netlists`")
                parts.append(f".include {p.resolve()}")
            netlist = "\n".join(parts)
            rundir = Path(args.dir) if args.dir else (
                ROOT / "build" / "work" / "capture" / (f"{corner}_v{args.vdd_scale:.2f}_{args.cap_sel}"
                + ("" if args.schedule == "short" else f"_{args.schedule}")))
        if corner not in T312_EST:
            raise ValueError(f"corner {corner!r} has no clk312 estimate (T312_EST)")
        vdd = round(vdd * args.vdd_scale, 4)
        header = "\n".join(l for l in header.splitlines() if not l.startswith(".param vdd"))
        header += f"\n.param vdd={vdd}\n"
        netlist += "\n" + "\n".join(f".include {(Path(args.spice) / p).resolve()}" for p in LEVELS)
        rundir.mkdir(parents=True, exist_ok=True)
        out = rundir / "capture.txt"
        text, t_launch = deck(header, netlist, corner, vdd, vcc, args.cap_sel, out)
        cpu_s = None
        if not args.reanalyse:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            spicekit.run(text, rundir, name="capture_tran", timeout_s=7200)
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu_s = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        elif not out.exists():
            raise ValueError(f"--reanalyse: {out} is missing")
        figs = analyse(out, vdd, t_launch)
    except (spicekit.SpiceError, ValueError, OSError) as exc:
        print(f"capture_tran: {exc}", file=sys.stderr)
        return 1
    report(figs, vdd, vcc, args.cap_sel, cpu_s)
    if args.cap_sel == "auto" and figs["cap_late_first"] and figs["cap_late_end"]:
        print("capture_tran: cap_late still reads 1 at the end of the run after cap_sel was "
              "flipped (both phases late at this bench's reads)", file=sys.stderr)
    elif args.cap_sel == "auto" and figs["cap_late_check"] != figs["cap_late_end"]:
        print("capture_tran: cap_late changed between T_CHECK and the end of the run (the "
              "check came within the detector's latency or the timing still moved)",
              file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
