#!/usr/bin/env python3
"""Transient bench of one cmos_ser2 (cells/cmos_ser2.sch) as a cell of ser_32to8.

--rank 2 (the default): the second rank at 625 MHz. Clock: a 0/vdd source (50 ps 10-90 %
edges) behind 50 ohm into a cmos_ckbuf, whose true output is the cell's ck, loaded as in
ser_32to8's second rank by eight more cmos_ser2 clock inputs (nine: the eight q and the
replica) and 30 fF of wire. Load on y: a cmos2cml input (its input inverter and
transmission gate into its driver inverter, as benches/ser_32to8_tran.py loads q) plus
5 fF of wire.
--rank 1: the first rank at 312.5 MHz. The cell's ck is the inverted output of the
cmos_ckbuf (three stages), loaded by fifteen more cmos_ser2 clock inputs and 30 fF; y
drives the a input of a second-rank cmos_ser2 plus 5 fF of wire.
Data a and b: seeded random bit streams from 0/vdd sources behind 50 ohm with 50 ps
10-90 % edges, one bit per clock period, changing 60 ps after the falling edge of the
cell's ck (half a cycle from the rising edge that samples them). Sources are
breakpoint-free PWL voltage sources (pwl(time) in a B source) and the supplies ideal
sources behind 0.5 ohm with 20 pF: a V source's breakpoints stall ngspice's step control
with the kit's models here (docs/failures/cmos-source-breakpoints.md). The cell under
test has its own supply, so its current is read alone.

y must carry a[n] while ck is high and b[n] while ck is low after the rising edge n.
Each output bit is sampled a quarter clock period after its start (the clock edge plus
the largest delay of this run); errors counts the samples that differ from the bit sent.
Prints errors, bits, y_glitches (crossings of y beyond those the bit changes need), the
clock-to-y delay (ck of the cell at vdd/2 to y at vdd/2, smallest and largest over every
transition), the 10-90 % rise and fall of y (slowest),
the cell's own vdd current (cell_current_ua) and that of the whole bench's vdd rail
(ckbuf and the load cells, vdd_current_ua), and the cell's latch margins at their
closing edges (vdd/2 of ck; setup from the last change of the latch's input, hold to the
next change, worst over the run): latch A (input a) and B1 (input b) close on the rising
edge, B2 (input: node bn inside the cell) on the falling edge.

--hold: the dynamic nodes with the clock standing still. Six cells, four on a clock that
stops high after one rising edge (latches A and B1 closed: nodes an and bn) and two on
one that stops low after one rising and one falling edge (latch B2 closed: node b2); in
each pair the input then changes so that the held node's own off device leaks against
it, once for a stored high and once for a stored low. Prints each held node's droop over
1.6 ns (half a 312.5 MHz period, the longest hold of the first rank) and over HOLD_NS,
the time at that later rate to vdd/2 (a linear extrapolation: the leakage falls as the
node moves, so the node takes longer), and how far it goes beyond its rail (above vdd
for a stored high, below 0 for a low: the clock edges' coupling and the clocked devices'
channel charge). Also the kit's off current of 1 um sg13_lv_nmos and pmos (Vgs = 0,
|Vds| = vdd) at the corner's temperature.
--still: DC operating points with ck held high and held low, each with a and b at 0 and
1 (eight points): after an unbounded time every dynamic node has gone where leakage
takes it. Prints the worst distance of an, bn, b2, b2n and y from the rail the inputs
give them when the latch is transparent, and the cell's largest static current.
--cin: the AC input capacitance (100 MHz) of ck, a and b, with ck at 0 and at vdd, and
of cmos_ckbuf's input.
Every mode prints the CPU seconds of its ngspice runs (cpu_s); the transient also
ngspice's Newton iterations and time points. --cells takes another folder of leaf
netlists, --dir another run folder. Measurement code: tests/test_cmos_ser2_meas.py and
tests/test_ser_32to8_meas.py. Runs: the header of cells/cmos_ser2.sch.
Usage: cmos_ser2_tran.py [--corner tt] [--rank 2|1] [--hold | --still | --cin]
"""
from __future__ import annotations

import argparse
import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
from ser_32to8_tran import (crossings, first_after, latch_margins, read_wrdata, col,  # noqa: E402
                            solver_counts, glitches, QLOAD)

ROOT = spicekit.ROOT
EDGE = 62.5e-12       # 0-100 % ramp of the sources: 50 ps 10-90 %
T0 = 1.013e-9         # the clock source starts after the operating point has settled
CYCLES = 40           # clock periods simulated: 2 output bits each
SKIP = 3              # periods left out of the comparison at the start
SEED = 20261218
HOLD_NS = 50.0        # --hold: the clocks stand still this long
RANKS = {1: {"mhz": 312.5, "cells": 16}, 2: {"mhz": 625.0, "cells": 9}}


def wave(name: str, node: str, bits: list[int], period: float, t_first: float,
         vdd: float) -> str:
    """A 0/vdd source, bit k from t_first + k*period (ramps of EDGE), as a breakpoint-free
    PWL voltage source (pwl(time) in a B source): a V source's PWL breakpoints stall
    ngspice's step control with the kit's models here (docs/failures/cmos-source-breakpoints.md)."""
    pts = [(0.0, vdd * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t_first + k * period
            pts += [(t, vdd * bits[k - 1]), (t + EDGE, vdd * bits[k])]
    pts.append((pts[-1][0] + 1e-6, pts[-1][1]))
    return f"b{name} {node} 0 v = pwl(time, " + ", ".join(f"{t:.5e}, {v:.4f}" for t, v in pts) + ")"


def includes(cells: Path) -> list[str]:
    return [f".include {spicekit.leaf_netlist(x, cells)}" for x in ("cmos_ser2", "cmos_ckbuf")]


SUPPLIES = [
    "* supplies: 0.5 ohm of grid and 20 pF of decoupling per rail (an ideal source",
    "* straight on the rails stalls ngspice's step control at source breakpoints here);",
    "* the cell under test on its own rail vddd",
    "vvdd vdds 0 {vdd}", "rvdd vdds vdd 0.5", "cvdd vdd 0 20p",
    "vvddd vddds 0 {vdd}", "rvddd vddds vddd 0.5", "cvddd vddd 0 20p",
]


def tran_deck(corner: str, rank: int, ck_mhz: float, cells: Path, out: Path) -> tuple[str, dict]:
    c = spicekit.corner(corner)
    vdd = c["vdd"]
    period = 1e-6 / ck_mhz
    rng = random.Random(SEED)
    a = [rng.randint(0, 1) for _ in range(CYCLES)]
    b = [rng.randint(0, 1) for _ in range(CYCLES)]
    # the cell's ck falls at T0 + k*period and rises half a period later; the data change
    # at T0 + k*period + 60 ps, half a cycle from the rising edge that samples them. Rank 2
    # takes the buffer's true output, rank 1 its inverted one (the source is inverted).
    ck_bits = [(k + 1) % 2 for k in range(2 * CYCLES + 3)]
    if rank == 1:
        ck_bits = [1 - x for x in ck_bits]
    lines = [f"* cmos_ser2 bench, corner {corner}, rank {rank}, clock {ck_mhz} MHz",
             spicekit.header(corner)] + includes(cells) + SUPPLIES + [
        wave("ck", "ckg", ck_bits, period / 2, T0 - period / 2, vdd),
        "rck ckg cks 50",
        "xbuf cks ck ckbx vdd 0 cmos_ckbuf" if rank == 2 else "xbuf cks ckbx ck vdd 0 cmos_ckbuf",
        "cwck ck 0 30f",
        wave("a", "ag", a, period, T0 + 60e-12, vdd), "ra ag a 50",
        wave("b", "bg", b, period, T0 + 60e-12, vdd), "rb bg b 50",
        "xdut a b ck y vddd 0 cmos_ser2",
        "cwy y 0 5f",
    ]
    if rank == 2:
        lines += ["* load: a cmos2cml input"] + QLOAD + ["xql y vdd 0 qload"]
    else:
        lines += ["* load: the a input of a second-rank cell (its clock held low)",
                  "xnext y 0 0 ynext vdd 0 cmos_ser2"]
    n_more = RANKS[rank]["cells"] - 1
    lines.append(f"* the other {n_more} clock inputs on the buffer")
    lines += [f"xdum{k} 0 0 ck yd{k} vdd 0 cmos_ser2" for k in range(n_more)]
    t_stop = T0 + (CYCLES + 0.5) * period
    vecs = ["v(ck)", "v(a)", "v(b)", "v(y)", "v(xdut.bn)", "i(vvddd)", "i(vvdd)"]
    lines += [
        ".option method=gear",
        ".save " + " ".join(vecs),
        ".control",
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 2p {t_stop:.6e} 0 4p",
        f"wrdata {out} " + " ".join(vecs),
        "rusage traniter tranpoints",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", {"vdd": vdd, "period": period, "a": a, "b": b}


def tran_analyse(data: dict[str, np.ndarray], meta: dict) -> dict[str, float]:
    vdd, period, a, b = meta["vdd"], meta["period"], meta["a"], meta["b"]
    half = vdd / 2
    t = next(iter(data.values()))
    ck, y = col(data, "ck"), col(data, "y")
    rise = crossings(t, ck, half, +1)
    fall = crossings(t, ck, half, -1)
    rise = rise[rise > T0]
    fall = fall[fall > T0]
    if rise.size < CYCLES or fall.size < CYCLES:
        raise ValueError(f"the cell's clock made {rise.size} rising and {fall.size} falling "
                         f"edges of {CYCLES}")
    # output bit sequence with the clock edge that starts each bit: rising edge n starts
    # a[n], the falling edge after it b[n]
    seq = []
    for n in range(CYCLES - 1):
        seq.append((rise[n], a[n]))
        seq.append((fall[fall > rise[n]][0], b[n]))
    yx = crossings(t, y, half)
    dly = []
    for j in range(2 * SKIP, len(seq)):
        if seq[j][1] != seq[j - 1][1]:
            dly.append(first_after([seq[j][0]], yx, period / 2)[0])
    if not dly:
        raise ValueError("the expected stream never changes")
    err = bits = 0
    t_s = []
    for j in range(2 * SKIP, len(seq)):
        ts = seq[j][0] + max(dly) + period / 4
        err += int((np.interp(ts, t, y) > half) != seq[j][1])
        bits += 1
        t_s.append(ts)
    extra = glitches(yx, t_s, [seq[j][1] for j in range(2 * SKIP, len(seq))])
    rises, falls = [], []
    lo, hi = 0.1 * vdd, 0.9 * vdd
    for j in range(2 * SKIP, len(seq)):
        if seq[j][1] == seq[j - 1][1]:
            continue
        e = seq[j][0]
        if seq[j][1]:
            rises.append(first_after([e], crossings(t, y, hi, +1), period / 2)[0]
                         - first_after([e], crossings(t, y, lo, +1), period / 2)[0])
        else:
            falls.append(first_after([e], crossings(t, y, lo, -1), period / 2)[0]
                         - first_after([e], crossings(t, y, hi, -1), period / 2)[0])
    t1, t2 = T0 + SKIP * period, T0 + (CYCLES - 1) * period
    w = (t >= t1) & (t <= t2)
    figs = {"bit_errors": err, "bits": bits, "y_glitches": extra,
            "ck_to_y_min_ps": 1e12 * min(dly), "ck_to_y_max_ps": 1e12 * max(dly),
            "y_rise_ps": 1e12 * max(rises), "y_fall_ps": 1e12 * max(falls),
            "cell_current_ua": -1e6 * np.trapezoid(col(data, "i(vvddd)")[w], t[w]) / (t2 - t1),
            "vdd_current_ua": -1e6 * np.trapezoid(col(data, "i(vvdd)")[w], t[w]) / (t2 - t1)}
    re = rise[(rise > t1) & (rise < t2)]
    fe = fall[(fall > t1) & (fall < t2)]
    for name, edges, node in (("a", re, "a"), ("b1", re, "b"), ("b2", fe, "xdut.bn")):
        s, h, _, _ = latch_margins(edges, crossings(t, col(data, node), half), period)
        figs[f"{name}_setup_ps"] = 1e12 * s
        figs[f"{name}_hold_ps"] = 1e12 * h
    return figs


def hold_deck(corner: str, cells: Path, out: Path) -> tuple[str, dict]:
    c = spicekit.corner(corner)
    vdd = c["vdd"]
    r = EDGE
    # ckh rises at 1.0 ns and stays high; ckl rises at 1.0 ns, falls at 2.0 ns, stays low
    ckh = [(0.0, 0.0), (1.0e-9, 0.0), (1.0e-9 + r, vdd)]
    ckl = [(0.0, 0.0), (1.0e-9, 0.0), (1.0e-9 + r, vdd), (2.0e-9, vdd), (2.0e-9 + r, 0.0)]

    def step(v0, v1, at):
        return [(0.0, vdd * v0), (at, vdd * v0), (at + r, vdd * v1)]

    t_in = 2.5e-9           # the inputs change after the last clock edge
    cases = {
        # name: (clock, a points, b points, held node, stored value)
        "ah1": ("ckh", step(0, 1, t_in), step(0, 0, t_in), "an", 1),
        "ah0": ("ckh", step(1, 0, t_in), step(0, 0, t_in), "an", 0),
        "bh1": ("ckh", step(0, 0, t_in), step(0, 1, t_in), "bn", 1),
        "bh0": ("ckh", step(0, 0, t_in), step(1, 0, t_in), "bn", 0),
        "bl1": ("ckl", step(0, 0, t_in), step(1, 0, 3.0e-9), "b2", 1),
        "bl0": ("ckl", step(0, 0, t_in), step(0, 1, 3.0e-9), "b2", 0),
    }
    lines = [f"* cmos_ser2 dynamic hold, corner {corner}", spicekit.header(corner)] + includes(cells)
    lines += ["vvdd vdds 0 {vdd}", "rvdd vdds vdd 0.5", "cvdd vdd 0 20p",
              wave_pts("ckh", "ckhg", ckh), "rckh ckhg ckh 50",
              wave_pts("ckl", "cklg", ckl), "rckl cklg ckl 50"]
    for name, (ck, pa, pb, _, _) in cases.items():
        lines += [wave_pts(f"a{name}", f"a{name}g", pa), f"ra{name} a{name}g a{name} 50",
                  wave_pts(f"b{name}", f"b{name}g", pb), f"rb{name} b{name}g b{name} 50",
                  f"x{name} a{name} b{name} {ck} y{name} vdd 0 cmos_ser2", f"cw{name} y{name} 0 5f"]
    lines += ["* the kit's off current, 1 um, Vgs = 0, |Vds| = vdd",
              "vdn dn 0 {vdd}", "xmn dn 0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
              "vdp dp 0 0", "xmp dp vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1"]
    vecs = [f"v(x{n}.{cases[n][3]})" for n in cases] + [f"v(y{n})" for n in cases]
    t_stop = 3.5e-9 + HOLD_NS * 1e-9
    lines += [".option method=gear", ".save " + " ".join(vecs) + " i(vdn) i(vdp)",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "op", "let ioff_n_na = 1e9 * abs(i(vdn))", "let ioff_p_na = 1e9 * abs(i(vdp))",
              "print ioff_n_na ioff_p_na",
              f"tran 4p {t_stop:.5e} 0 20p",
              f"wrdata {out} " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(lines) + "\n", {"vdd": vdd, "cases": cases, "t_stop": t_stop}


def wave_pts(name: str, node: str, pts: list[tuple[float, float]]) -> str:
    pts = pts + [(pts[-1][0] + 1e-3, pts[-1][1])]
    return f"b{name} {node} 0 v = pwl(time, " + ", ".join(f"{t:.5e}, {v:.4f}" for t, v in pts) + ")"


def hold_analyse(data: dict[str, np.ndarray], meta: dict) -> dict[str, float]:
    vdd = meta["vdd"]
    t = next(iter(data.values()))
    t_a = 3.5e-9                       # after the inputs' change and its coupling kick
    figs = {}
    for name, (_, _, _, node, stored) in meta["cases"].items():
        v = col(data, f"x{name}.{node}")
        v0 = np.interp(t_a, t, v)
        if abs(v0 - vdd * stored) > 0.3 * vdd:
            raise ValueError(f"{name}: the held node {node} sits at {v0:.3f} V, not at its stored "
                             f"{'vdd' if stored else '0'}: the bench did not set it")
        d16 = abs(np.interp(t_a + 1.6e-9, t, v) - v0)
        d_end = abs(v[-1] - v0)
        rate = d_end / (t[-1] - t_a)
        figs[f"{name}_droop_1p6ns_mv"] = 1e3 * d16
        figs[f"{name}_droop_end_mv"] = 1e3 * d_end
        figs[f"{name}_to_half_ns"] = 1e9 * (vdd / 2) / rate if rate > 0 else float("inf")
        # how far the held node goes beyond its rail (the clock edges' coupling and the
        # channel charge of the clocked devices as they turn off)
        figs[f"{name}_beyond_rail_mv"] = 1e3 * (v.max() - vdd if stored else -v.min())
    figs["hold_ns"] = (t[-1] - t_a) * 1e9
    figs["beyond_rail_mv_max"] = max(figs[f"{n}_beyond_rail_mv"] for n in meta["cases"])
    return figs


def still_deck(corner: str, cells: Path) -> tuple[str, dict]:
    c = spicekit.corner(corner)
    vdd = c["vdd"]
    lines = [f"* cmos_ser2 with its clock standing still, corner {corner}", spicekit.header(corner)]
    lines += includes(cells) + ["vvdd vdd 0 {vdd}", "vck ck 0 0", "va a 0 0", "vb b 0 0",
                                "xdut a b ck y vdd 0 cmos_ser2", ".control", "set num_threads=1"]
    points = []
    for ck in (0, 1):
        for av in (0, 1):
            for bv in (0, 1):
                k = len(points)
                points.append((ck, av, bv))
                lines += [f"alter vck dc = {ck * vdd}", f"alter va dc = {av * vdd}",
                          f"alter vb dc = {bv * vdd}", "op"]
                for node in ("an", "bn", "b2", "b2n"):
                    lines.append(f"let s{k}_{node} = v(xdut.{node})")
                lines += [f"let s{k}_y = v(y)", f"let s{k}_i = -i(vvdd)",
                          f"print s{k}_an s{k}_bn s{k}_b2 s{k}_b2n s{k}_y s{k}_i"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", {"vdd": vdd, "points": points}


def still_analyse(figs_in: dict[str, float], meta: dict) -> dict[str, float]:
    vdd = meta["vdd"]
    worst, worst_i = 0.0, 0.0
    for k, (ck, av, bv) in enumerate(meta["points"]):
        want = {"an": 1 - av, "bn": 1 - bv, "b2": bv, "b2n": 1 - bv, "y": av if ck else bv}
        for node, bit in want.items():
            key = f"s{k}_{node}"
            if key not in figs_in:
                raise ValueError(f"the operating point printed no {key}")
            worst = max(worst, abs(figs_in[key] - vdd * bit))
        worst_i = max(worst_i, figs_in[f"s{k}_i"])
    return {"still_points": len(meta["points"]), "still_worst_dev_mv": 1e3 * worst,
            "still_current_na_max": 1e9 * worst_i}


def cin_deck(corner: str, cells: Path) -> str:
    """AC input capacitance of the cell's ck, a and b pins and of cmos_ckbuf's input, at
    100 MHz, with ck at 0 and at vdd (a and b at 0; y into 10 fF)."""
    vdd = spicekit.corner(corner)["vdd"]
    L = [f"* cmos_ser2 input capacitance, corner {corner}", spicekit.header(corner)] + includes(cells)
    L += ["vvdd vdd 0 {vdd}", "vck ck 0 dc 0 ac 1", "va a 0 dc 0 ac 1", "vb b 0 dc 0 ac 1",
          "xdut a b ck y vdd 0 cmos_ser2", "cy y 0 10f",
          "vbuf bi 0 dc 0 ac 1", "xbuf bi by byb vdd 0 cmos_ckbuf", ".control", "set num_threads=1"]
    # one pin driven at a time: the others' AC sources set to 0
    for lev, tag in ((0.0, "lo"), (vdd, "hi")):
        L.append(f"alter vck dc = {lev}")
        for pin in ("ck", "a", "b"):
            for q in ("ck", "a", "b"):
                L.append(f"alter v{q} ac = {1 if q == pin else 0}")
            L += ["ac lin 1 100meg 100meg",
                  f"let c_{pin}_ck{tag}_ff = abs(imag(i(v{pin}))) / (2 * pi * 1e8) * 1e15",
                  f"print c_{pin}_ck{tag}_ff"]
    L += ["let c_ckbuf_ff = abs(imag(i(vbuf))) / (2 * pi * 1e8) * 1e15", "print c_ckbuf_ff",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rank", type=int, choices=(1, 2), default=2,
                    help="2: 625 MHz, 9 cells on the clock, cmos2cml load; 1: 312.5 MHz, 16 cells")
    ap.add_argument("--ck-mhz", type=float, default=None, help="clock frequency (the rank's by default)")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"), help="leaf netlists")
    ap.add_argument("--dir", default=None, help="run folder (default build/work/cmos/cmos_ser2/...)")
    mode = ap.add_mutually_exclusive_group()
    mode.add_argument("--hold", action="store_true", help="dynamic nodes with the clock stopped")
    mode.add_argument("--still", action="store_true", help="DC points with the clock held")
    mode.add_argument("--cin", action="store_true", help="AC input capacitance of ck, a, b")
    args = ap.parse_args()
    ck_mhz = args.ck_mhz or RANKS[args.rank]["mhz"]
    cells = Path(args.cells).resolve()
    base = ROOT / "build" / "work" / "cmos" / "cmos_ser2"
    cpu0 = spicekit.child_cpu_s()
    try:
        if args.cin:
            rundir = Path(args.dir).resolve() if args.dir else base / f"{args.corner}_cin"
            log = spicekit.run(cin_deck(args.corner, cells), rundir, name="cmos_ser2_cin")
            names = [f"c_{p}_ck{t}_ff" for t in ("lo", "hi") for p in ("ck", "a", "b")] + ["c_ckbuf_ff"]
            figs = dict(zip(names, spicekit.need(spicekit.figures(log), *names)))
        elif args.still:
            text, meta = still_deck(args.corner, cells)
            rundir = Path(args.dir).resolve() if args.dir else base / f"{args.corner}_still"
            log = spicekit.run(text, rundir, name="cmos_ser2_still")
            figs = still_analyse(spicekit.figures(log), meta)
        elif args.hold:
            rundir = Path(args.dir).resolve() if args.dir else base / f"{args.corner}_hold"
            out = rundir / "waves.txt"
            if out.exists():
                out.unlink()
            text, meta = hold_deck(args.corner, cells, out)
            log = spicekit.run(text, rundir, name="cmos_ser2_hold")
            figs = dict(zip(("ioff_n_na_per_um", "ioff_p_na_per_um"),
                            spicekit.need(spicekit.figures(log), "ioff_n_na", "ioff_p_na")))
            figs.update(hold_analyse(read_wrdata(out), meta))
        else:
            sub = f"{args.corner}_r{args.rank}" + ("" if args.ck_mhz is None else f"_{ck_mhz:g}MHz")
            rundir = Path(args.dir).resolve() if args.dir else base / sub
            out = rundir / "waves.txt"
            if out.exists():
                out.unlink()
            text, meta = tran_deck(args.corner, args.rank, ck_mhz, cells, out)
            log = spicekit.run(text, rundir, name="cmos_ser2_tran")
            figs = tran_analyse(read_wrdata(out), meta)
            figs.update(solver_counts(log))
            print(f"rank = {args.rank}")
            print(f"ck_mhz = {ck_mhz:g}")
            print(f"errors = {figs.pop('bit_errors'):.0f}")
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"cmos_ser2_tran: {exc}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    print(f"cpu_s = {spicekit.child_cpu_s() - cpu0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
