#!/usr/bin/env python3
"""Transient bench of ser_32to8 (spice/ser_32to8.spice): 32 x 312.5 Mb/s to 8 x 1.25 Gb/s.

Clocks as in qc_tx: a 1.25 GHz 0/vdd clock behind 50 ohm with 50 ps 10-90 % edges (with
--clock cml: the L2 clock of cml_div2, 300 mV single-ended behind 50 ohm with 25 ps
edges, through a cml2cmos) into three cmos_div2 in a chain: ck625, ck312 (clk312) and
wclk. div_rst is high for the first 3.0 ns, so the dividers start from a known phase.
Data as the logic drives it: each d[k] is the Q of a kit flip-flop (sg13g2_dfrbp_1)
clocked on the rising edge of ck312 through a sg13g2_buf_8 (the logic's clock tree
stand-in, 32 CLK pins and 20 fF of wire); each flop's D is a 0/vdd source behind 1 kohm
that changes in the middle of the cycle. The words are PRBS7 (x^7 + x^6 + 1, seed 0x7F)
in the serial order of docs/architecture.md ("Bit order"): word n carries serial bits
32 n to 32 n + 31, ser_d[i] the i-th sent, so the NWORDS - 1 = 5 compared words (160
bits over the 8 streams) hold the whole 127-bit PRBS7 period.
The flops are reset (RESET_B low) until the first word. Each q is loaded as cmos2cml
loads it (its input inverter and transmission gate into its driver inverter).
The bench's sources are breakpoint-free PWL voltage sources (pwl(time) in a B source):
a V source's breakpoints stall ngspice's step control with the kit's models here
(docs/failures/cmos-source-breakpoints.md). Supplies: 0.5 ohm and 20 pF per rail; the
serialiser has its own vdd, so its current is measured alone.

Expected order (docs/architecture.md, "Bit order"): q[i] carries bits i, i+8, i+16, i+24
of each word. Word n is launched on ck312's rising edge n; the first rank takes it on the
next falling edge of ck312 (the rising edge of its clock ck1); the second rank takes r on
the first rising edge of its clock ck2 (ck625 through two buffers) that comes 0.4 ns or
more after that falling edge; q[i] then sends bit i while ck2 is high, i+8 while it is
low, i+16 and i+24 in the next ck2 period. Each bit is sampled a quarter of a ck625
period after its start (the ck2 edge plus the largest ck2-to-q delay of this run).

The waveforms come back through wrdata (one time column) and are measured here, in
Python (crossings, latch_margins, first_after; tests/test_ser_32to8_meas.py):
- bit_errors over bits: every slot of every q compared with the bit sent; q_glitches:
  crossings of q at vdd/2 beyond those its bit changes need, over the compared slots;
  r_errors over r_bits and r_glitches the same for the 16 first-rank streams r (each
  half of a ck1 period sampled a quarter of a ck312 period after its edge).
- delays from the ck2 edge, from the ck625 edge and from the 1.25 GHz input's rising edge
  (at the divider input, or the cml2cmos input's differential crossing with --clock cml)
  to each q change at vdd/2, smallest and largest over every transition of q0..q7.
- q edges: 10-90 % rise and fall, the slowest over every transition of q0..q7.
- the serialiser's mean vdd current over four whole ck312 periods.
- its two clocks over the same periods: ck1_delay_ps (falling edge of ck312 to rising
  edge of ck1, at vdd/2, the largest) and ck2_delay_ps (rising ck625 to rising ck2), and
  each one's slowest 10-90 % edge (ck1_edge_ps, ck2_edge_ps).
- timing margins of both ranks at each latch's closing edge (vdd/2 of the cell's ck):
  latch A (a input) and latch B1 (b input) close on the rising edge of ck, latch B2
  (its input is the cell's internal node bn, B1's output) on the falling edge. Setup: from
  the last change (vdd/2 crossing) of the latch's input to the closing edge; hold: from the
  closing edge to the next change; the worst over every closing edge of the measured run
  and every cell of the rank (16 in the first, the eight q cells in the second: the
  replica's a and b sit on the rails and never change). B2's input is read inside
  cmos_ser2 (cells/cmos_ser2.sch: node bn; --b2-node names it for another cell, b1n in
  the 40-MOS cell before it); a cell without it fails the run. In the 40-MOS cell latch
  A's own input was a through an inverter, and its latches were clocked by its local
  buffer: its figures are taken at a and at the cell's ck all the same.
The clocks inside the wrapper are read as v(xdut.xs.ck1) and v(xdut.xs.ck2) (nodes of
ser_32to8r), qr as v(xdut.qr).
Prints them as `name = number`, ngspice's Newton iterations and time points of the
transient (tran_iterations, tran_points), and the CPU seconds of ngspice (cpu_s). Runs:
the header of spice/ser_32to8.spice.
Usage: ser_32to8_tran.py [--corner tt] [--clock cmos|cml] [--cells DIR] [--b2-node bn]
                        [--dir DIR] [--reanalyse]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
P1250 = 800e-12          # 1.25 GHz
EDGE_CMOS = 62.5e-12     # 0-100 % ramp: 50 ps 10-90 %
EDGE_CML = 31.25e-12     # 0-100 % ramp: 25 ps 10-90 %
EDGE_D = 100e-12         # the flops' D sources
P312 = 4 * P1250
P625 = 2 * P1250
RELEASE = 4 * P1250 - 200e-12     # div_rst falls 200 ps before a rising 1.25 GHz edge
NWORDS = 6               # words sent; the first NWORDS - 1 are compared whole
SUP = ["* supplies: 0.5 ohm of grid and 20 pF of decoupling per rail"]
RANK1 = [f"xr{k}" for k in range(16)]            # first-rank instances in ser_32to8r
RANK2 = [f"xq{i}" for i in range(8)] + ["xqr"]   # second rank, the replica last


# ---- measurement code (tests/test_ser_32to8_meas.py) --------------------------------

# the load of one serialiser output as a cmos2cml input presents it: an inverter on a,
# an always-on transmission gate from a into a second inverter, 12 fF on its output
QLOAD = [
    ".subckt qload a vdd vss",
    "xm1 x a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
    "xm2 x a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
    "xm3 a vdd z vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
    "xm4 z vss a vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
    "xm7 dn z vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1",
    "xm8 dn z vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1",
    "xc1 dn vss cparasitic C=12f",
    ".ends qload",
]


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    """n bits of PRBS7 (x^7 + x^6 + 1), the lane's and capture_tran's sequence."""
    if not 0 < seed < 128:
        raise ValueError(f"prbs7: the seed must be a non-zero 7-bit state, not {seed}")
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append(state >> 6 & 1)
        state = ((state << 1) | bit) & 0x7F
    return out


def crossings(t, v, level: float, direction: int = 0) -> np.ndarray:
    """Times where v crosses level (linear interpolation): direction +1 rising, -1
    falling, 0 both. ValueError on arrays that do not match, hold fewer than two
    samples, hold a non-finite value, or whose time does not increase."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if direction not in (-1, 0, 1):
        raise ValueError(f"crossings: direction must be -1, 0 or +1, not {direction}")
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("crossings: t and v must be 1-D arrays of one length, at least 2")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(t))) or not np.all(np.diff(t) > 0):
        raise ValueError("crossings: non-finite samples or time not increasing")
    s = np.sign(v)
    idx = np.nonzero(((s[:-1] < 0) & (s[1:] >= 0)) | ((s[:-1] > 0) & (s[1:] <= 0)))[0]
    if direction > 0:
        idx = idx[v[idx] < 0]
    elif direction < 0:
        idx = idx[v[idx] > 0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (t1 - t0) * (-v0) / (v1 - v0)


def latch_margins(closing, changes, window: float) -> tuple[float, float, int, int]:
    """Setup and hold of a latch: closing are its closing-edge times, changes the change
    times of its input. For each closing edge, setup is the time from the last change
    before it, hold the time to the first change at or after it, each counted only when
    that change lies within `window` (a clock period: an older change belongs to an
    earlier edge). Returns (worst setup, worst hold, edges with a setup figure, edges
    with a hold figure). ValueError when there is no closing edge, window is not
    positive, or no edge has a change on one side (nothing measured is no margin)."""
    edges = np.asarray(closing, dtype=float).ravel()
    ch = np.sort(np.asarray(changes, dtype=float).ravel())
    if not window > 0:
        raise ValueError(f"latch_margins: window must be positive, not {window!r}")
    if edges.size == 0:
        raise ValueError("latch_margins: no closing edge")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(ch))):
        raise ValueError("latch_margins: non-finite times")
    setups, holds = [], []
    for te in edges:
        k = np.searchsorted(ch, te, side="left")     # ch[:k] < te <= ch[k:]
        if k > 0 and te - ch[k - 1] <= window:
            setups.append(te - ch[k - 1])
        if k < ch.size and ch[k] - te <= window:
            holds.append(ch[k] - te)
    if not setups or not holds:
        raise ValueError(f"latch_margins: {len(setups)} setup and {len(holds)} hold figures "
                         f"over {edges.size} closing edges: the input never changes near them")
    return float(min(setups)), float(min(holds)), len(setups), len(holds)


def first_after(t_from, changes, within: float) -> np.ndarray:
    """For each time in t_from, the delay to the first change at or after it; ValueError
    when one has none within `within` (an expected transition that did not come)."""
    ch = np.sort(np.asarray(changes, dtype=float).ravel())
    out = []
    for t0 in np.asarray(t_from, dtype=float).ravel():
        k = np.searchsorted(ch, t0, side="left")
        if k == ch.size or ch[k] - t0 > within:
            raise ValueError(f"first_after: no change within {within:.3e} s after {t0:.4e} s")
        out.append(ch[k] - t0)
    return np.asarray(out)


def last_before(t_to, edges) -> np.ndarray:
    """For each time in t_to, the last edge strictly before it; ValueError if none."""
    e = np.sort(np.asarray(edges, dtype=float).ravel())
    out = []
    for t1 in np.asarray(t_to, dtype=float).ravel():
        k = np.searchsorted(e, t1, side="left")
        if k == 0:
            raise ValueError(f"last_before: no edge before {t1:.4e} s")
        out.append(e[k - 1])
    return np.asarray(out)


def glitches(changes, t_samples, bits) -> int:
    """Crossings of a stream beyond those its bits need: the crossings between the first
    and the last sampling instant, less the number of bit changes between them (a bit
    that changes crosses once). ValueError on fewer than two samples, samples out of
    order, or fewer crossings than changes (a missed transition is an error, not a
    negative glitch count)."""
    ts = np.asarray(t_samples, dtype=float)
    b = np.asarray(bits)
    if ts.size < 2 or ts.size != b.size or not np.all(np.diff(ts) > 0):
        raise ValueError("glitches: at least two samples in time order, one bit each")
    ch = np.asarray(changes, dtype=float)
    n = int(np.count_nonzero((ch > ts[0]) & (ch < ts[-1])))
    need = int(np.count_nonzero(b[1:] != b[:-1]))
    if n < need:
        raise ValueError(f"glitches: {n} crossings for {need} bit changes")
    return n - need


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """A wrdata file written with wr_singlescale and wr_vecnames: a header line of names
    (the first the time), then rows. ValueError on a missing, empty or ragged file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file (the transient did not write it)")
    with open(path) as f:
        names = f.readline().split()
        try:
            raw = np.loadtxt(f, ndmin=2)
        except ValueError as exc:
            raise ValueError(f"{path}: unreadable rows ({exc})") from exc
    if len(names) < 2 or raw.shape[0] < 2 or raw.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names over rows of shape {raw.shape}")
    return {n: raw[:, k] for k, n in enumerate(names)}


# ---- the deck ---------------------------------------------------------------------

def source(name: str, node: str, pts: list[tuple[float, float]]) -> str:
    """A breakpoint-free PWL voltage source (pwl(time) in a B source)."""
    pts = pts + [(pts[-1][0] + 1e-6, pts[-1][1])]
    return f"b{name} {node} 0 v = pwl(time, " + ", ".join(f"{t:.5e}, {v:.4f}" for t, v in pts) + ")"


def supply(name: str, value: str) -> list[str]:
    return [f"v{name} {name}s 0 {{{value}}}", f"r{name} {name}s {name} 0.5", f"c{name} {name} 0 20p"]


def l2_cm(corner: str) -> float:
    """The L2 common mode at this corner: an npn13G2 follower at 0.5 mA, base at vcc - 0.15."""
    deck = "\n".join([
        f"* L2 level of corner {corner}", spicekit.header(corner),
        "vcc vcc 0 {vcc}", "vb b 0 {vcc-0.15}", "xq vcc b e 0 npn13G2 Nx=1", "ie e 0 0.5m",
        ".control", "op", "let l2cm = v(e)", "print l2cm", ".endc", ".end"]) + "\n"
    log = spicekit.run(deck, ROOT / "build" / "work" / "cmos" / "ser_32to8" / f"{corner}_l2", name="l2_level")
    (cm,) = spicekit.need(spicekit.figures(log), "l2cm")
    return cm


def words_of(nwords: int) -> list[int]:
    """The words: word n bit k is serial bit 32 n + k of PRBS7."""
    ser = prbs7(32 * nwords)
    return [sum(ser[32 * n + k] << k for k in range(32)) for n in range(nwords)]


def saved(b2_node: str) -> list[str]:
    vecs = ["v(ck1250)", "v(ck625)", "v(ck312)", "v(rst)", "v(xdut.xs.ck1)", "v(xdut.xs.ck2)"]
    vecs += [f"v(d{k})" for k in range(32)] + [f"v(xdut.xs.r{k})" for k in range(16)]
    vecs += [f"v(q{i})" for i in range(8)] + ["v(xdut.qr)"]   # qr: a node of the wrapper
    vecs += [f"v(xdut.xs.{x}.{b2_node})" for x in RANK1 + RANK2[:8]]
    return vecs + ["i(vvdd)"]


def deck(corner: str, clock: str, cells: Path, spice: Path, out: Path,
         b2_node: str = "bn") -> tuple[str, dict]:
    c = spicekit.corner(corner)
    vdd = c["vdd"]
    words = words_of(NWORDS)
    # nominal timing (only to place the D changes and the windows; every edge used for
    # sampling and margins is measured)
    t_ck0 = RELEASE + 200e-12                  # first 1.25 GHz rising edge after the release
    e_nom = [t_ck0 + 0.5e-9 + n * P312 for n in range(NWORDS + 2)]   # ck312 rising edges
    t_stop = e_nom[NWORDS] + 2.6e-9

    leaves = ["cmos_ser2", "cmos_ckbuf", "cmos_div2"] + (["cml2cmos"] if clock == "cml" else [])
    lines = [f"* ser_32to8 bench, corner {corner}, clock {clock}", spicekit.header(corner),
             spicekit.stdcell_include()]
    lines += [f".include {spicekit.leaf_netlist(x, cells)}" for x in leaves]
    lines.append(f".include {Path(spice) / 'ser_32to8.spice'}")
    lines += SUP + supply("vdd", "vdd") + supply("vddc", "vdd") + supply("vddl", "vdd")
    # the 1.25 GHz clock: rising edges (50 % points) at k * P1250, k >= 1
    n_ck = int(t_stop / P1250) + 2
    if clock == "cml":
        cm = l2_cm(corner)
        hi, lo = cm + 0.15, cm - 0.15
        lines += supply("vcc", "vcc")
        for name, a, b in (("ip", hi, lo), ("in", lo, hi)):
            pts = [(0.0, b)]
            for k in range(1, n_ck):
                t = k * P1250 - EDGE_CML / 2
                pts += [(t, b), (t + EDGE_CML, a), (t + P1250 / 2, a), (t + P1250 / 2 + EDGE_CML, b)]
            lines += [source(name, f"{name}g", pts), f"r{name} {name}g {name} 50"]
        lines.append("xc2c ip in ck1250 vcc vddc 0 cml2cmos")
        lines.append("bref ckref 0 v = v(ip) - v(in)")    # the reference edge: the crossing
        ref_level = 0.0
    else:
        pts = [(0.0, 0.0)]
        for k in range(1, n_ck):
            t = k * P1250 - EDGE_CMOS / 2
            pts += [(t, 0.0), (t + EDGE_CMOS, vdd), (t + P1250 / 2, vdd),
                    (t + P1250 / 2 + EDGE_CMOS, 0.0)]
        lines += [source("ck", "ckg", pts), "rck ckg ck1250 50"]
        ref_level = vdd / 2
    lines += [
        source("rst", "rstg", [(0.0, vdd), (RELEASE - 50e-12, vdd), (RELEASE + 50e-12, 0.0)]),
        "rrst rstg rst 50",
        "* the divider chain of qc_tx (its own supply)",
        "xd625 ck1250 rst ck625 ck625b vddc 0 cmos_div2",
        "xd312 ck625 rst ck312 ck312b vddc 0 cmos_div2",
        "xd156 ck312 rst wclk wclkb vddc 0 cmos_div2",
        "xwd625 ck625 0 cparasitic C=10f",
        "xwd312 ck312 0 cparasitic C=30f",
        "xwd156 wclk 0 cparasitic C=30f",
        "* the logic's flops (own supply), clocked on the rising edge of ck312",
        "xcb clkl ck312 vddl 0 sg13g2_buf_8",
        "xwcb clkl 0 cparasitic C=20f",
        source("rb", "rbg", [(0.0, 0.0), (e_nom[0] - 1.6e-9, 0.0), (e_nom[0] - 1.5e-9, vdd)]),
        "rrb rbg rb 1k",
    ]
    for k in range(32):
        bits = [(w >> k) & 1 for w in words]
        pts = [(0.0, vdd * bits[0])]
        for n in range(1, NWORDS):
            if bits[n] != bits[n - 1]:
                t = e_nom[n] - P312 / 2
                pts += [(t, vdd * bits[n - 1]), (t + EDGE_D, vdd * bits[n])]
        lines += [source(f"d{k}", f"dg{k}", pts), f"rd{k} dg{k} dd{k} 1k",
                  f"xff{k} d{k} dqn{k} clkl dd{k} rb vddl 0 sg13g2_dfrbp_1",
                  f"xwd{k} d{k} 0 cparasitic C=5f"]
    dl = " ".join(f"d{k}" for k in range(32))
    ql = " ".join(f"q{i}" for i in range(8))
    lines += [
        "* the serialiser under test",
        f"xdut {dl} ck312 ck625 {ql} vdd 0 ser_32to8",
        "* each q loaded as a cmos2cml input loads it",
    ] + QLOAD
    lines += [f"xql{i} q{i} vddl 0 qload" for i in range(8)]
    vecs = saved(b2_node)
    if clock == "cml":
        vecs = ["v(ckref)"] + vecs
    lines += [
        ".option method=gear",
        ".save " + " ".join(vecs),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 2p {t_stop:.5e} 0 4p",
        f"wrdata {out} " + " ".join(vecs),
        "rusage traniter tranpoints",
        ".endc",
        ".end",
    ]
    meta = {"vdd": vdd, "words": words, "e_nom": e_nom, "ref_level": ref_level,
            "ref": "ckref" if clock == "cml" else "ck1250", "b2_node": b2_node}
    return "\n".join(lines) + "\n", meta


# ---- the analysis -------------------------------------------------------------------

def col(data: dict[str, np.ndarray], name: str) -> np.ndarray:
    """A saved vector by its node or current name (wrdata writes v(x) as x or v(x))."""
    for key in (name, f"v({name})", name.lower(), f"v({name.lower()})"):
        if key in data:
            return data[key]
    raise ValueError(f"the run saved no {name}")


def analyse(data: dict[str, np.ndarray], meta: dict) -> dict[str, float]:
    vdd = meta["vdd"]
    half = vdd / 2
    words, e_nom = meta["words"], meta["e_nom"]
    tname = next(iter(data))
    t = data[tname]

    def x(name, level=half, direction=0):
        return crossings(t, col(data, name), level, direction)

    ck2r, ck2f = x("xdut.xs.ck2", direction=1), x("xdut.xs.ck2", direction=-1)
    ck1r, ck1f = x("xdut.xs.ck1", direction=1), x("xdut.xs.ck1", direction=-1)
    f312 = x("ck312", direction=-1)
    # the ck2 edges that start each word's four q slots
    slots = {}                      # (n, s) -> time of the slot's starting ck2 edge
    for n in range(NWORDS - 1):
        f = f312[f312 > e_nom[n] + 0.8e-9]
        if f.size == 0:
            raise ValueError(f"no falling edge of ck312 after word {n}'s launch")
        g0 = ck2r[ck2r > f[0] + 0.4e-9]
        if g0.size < 2:
            raise ValueError(f"ck2 stops before word {n} is sent")
        g1 = ck2f[ck2f > g0[0]]
        g3 = ck2f[ck2f > g0[1]]
        if g1.size == 0 or g3.size == 0:
            raise ValueError(f"ck2 stops before word {n} is sent")
        slots.update({(n, 0): g0[0], (n, 1): g1[0], (n, 2): g0[1], (n, 3): g3[0]})
    # expected streams and their transitions
    exp = {i: [(n, s, (words[n] >> j) & 1) for n in range(NWORDS - 1)
               for s, j in enumerate((i, i + 8, i + 16, i + 24))] for i in range(8)}
    c625r, c625f = x("ck625", direction=1), x("ck625", direction=-1)
    ref = crossings(t, col(data, meta["ref"]), meta["ref_level"], +1)
    d_ck2, d_625, d_ref, rises, falls = [], [], [], [], []
    lo10, hi90 = 0.1 * vdd, 0.9 * vdd
    for i in range(8):
        q = col(data, f"q{i}")
        qx = crossings(t, q, half)
        seq = exp[i]
        for m in range(1, len(seq)):
            n, s, bit = seq[m]
            if bit == seq[m - 1][2]:
                continue
            g = slots[(n, s)]
            (dq,) = first_after([g], qx, P1250)
            tq = g + dq
            d_ck2.append(dq)
            c = last_before([g], c625r if s % 2 == 0 else c625f)[0]
            d_625.append(tq - c)
            d_ref.append(tq - last_before([c], ref)[0])
            if bit:
                (a,) = first_after([g], crossings(t, q, lo10, +1), P1250)
                (b,) = first_after([g], crossings(t, q, hi90, +1), P1250)
                rises.append(b - a)
            else:
                (a,) = first_after([g], crossings(t, q, hi90, -1), P1250)
                (b,) = first_after([g], crossings(t, q, lo10, -1), P1250)
                falls.append(b - a)
    if not rises or not falls:
        raise ValueError("the q streams have no rising or no falling transition")
    dqmax = max(d_ck2)
    err = bits = extra = 0
    for i in range(8):
        q = col(data, f"q{i}")
        for n, s, bit in exp[i]:
            ts = slots[(n, s)] + dqmax + P1250 / 4
            err += int((np.interp(ts, t, q) > half) != bit)
            bits += 1
        extra += glitches(crossings(t, q, half), [slots[(n, s)] + dqmax + P1250 / 4
                                                  for n, s, _ in exp[i]], [b for _, _, b in exp[i]])
    # the first rank's streams: r[k] carries d[k] of word n while ck1 is high after the
    # rising edge that takes word n, then d[k + 16]; compared a quarter of a ck312 period
    # into each half, and counted for extra crossings like q
    r_err = r_bits = r_extra = 0
    g1 = []
    for n in range(NWORDS - 1):
        f = f312[f312 > e_nom[n] + 0.8e-9][0]
        r1 = ck1r[ck1r > f][0]
        g1 += [(n, 0, r1 + P312 / 4), (n, 1, ck1f[ck1f > r1][0] + P312 / 4)]
    for k in range(16):
        r = col(data, f"xdut.xs.r{k}")
        rb = [(words[n] >> (k + 16 * h)) & 1 for n, h, _ in g1]
        ts = [x for _, _, x in g1]
        r_err += sum(int((np.interp(x, t, r) > half) != b) for x, b in zip(ts, rb))
        r_bits += len(ts)
        r_extra += glitches(crossings(t, r, half), ts, rb)
    # vdd current over four whole ck312 periods
    f0 = f312[f312 > e_nom[0] + 0.8e-9]
    if f0.size < 5:
        raise ValueError("fewer than five falling edges of ck312 after the first word")
    w = (t >= f0[0]) & (t <= f0[4])
    i_vdd = -np.trapezoid(col(data, "i(vvdd)")[w], t[w]) / (t[w][-1] - t[w][0])
    figs = {
        "bit_errors": err, "bits": bits, "q_glitches": extra,
        "r_errors": r_err, "r_bits": r_bits, "r_glitches": r_extra,
        "ck2_to_q_min_ps": 1e12 * min(d_ck2), "ck2_to_q_max_ps": 1e12 * dqmax,
        "ck625_to_q_min_ps": 1e12 * min(d_625), "ck625_to_q_max_ps": 1e12 * max(d_625),
        "ck1250_to_q_min_ps": 1e12 * min(d_ref), "ck1250_to_q_max_ps": 1e12 * max(d_ref),
        "q_rise_ps": 1e12 * max(rises), "q_fall_ps": 1e12 * max(falls),
        "vdd_current_ua": 1e6 * i_vdd,
    }
    # the two clocks of the serialiser: delay from their divider output and 10-90 % edges
    for name, src, src_dir in (("ck1", "ck312", -1), ("ck2", "ck625", +1)):
        v = col(data, f"xdut.xs.{name}")
        up = crossings(t, v, half, +1)
        up = up[(up > f0[0]) & (up < f0[4])]
        s_edges = crossings(t, col(data, src), half, src_dir)
        figs[f"{name}_delay_ps"] = 1e12 * float(np.max(up - last_before(up, s_edges)))
        edges = []
        for d in (+1, -1):
            a10 = crossings(t, v, lo10, d)
            b90 = crossings(t, v, hi90, d)
            first, second = (a10, b90) if d > 0 else (b90, a10)
            for e in first[(first > f0[0]) & (first < f0[4])]:
                edges.append(first_after([e], second, P1250)[0])
        figs[f"{name}_edge_ps"] = 1e12 * max(edges)
    # latch margins, per rank: the window of closing edges from the first word's capture
    # to the end of the last compared word
    t_lo = f0[0] - 0.1e-9
    t_hi = slots[(NWORDS - 2, 3)] + P1250
    ranks = {"r1": (RANK1, ck1r, ck1f, P312,
                    lambda k: (f"d{k}", f"d{k + 16}")),
             "r2": (RANK2[:8], ck2r, ck2f, P625,
                    lambda k: (f"xdut.xs.r{k}", f"xdut.xs.r{k + 8}"))}
    for rk, (cells, rise, fall, period, inputs) in ranks.items():
        rise = rise[(rise > t_lo) & (rise < t_hi)]
        fall = fall[(fall > t_lo) & (fall < t_hi)]
        res = {"a": [], "b1": [], "b2": []}
        for k, cell in enumerate(cells):
            ina, inb = inputs(k)
            res["a"].append(latch_margins(rise, x(ina), period))
            res["b1"].append(latch_margins(rise, x(inb), period))
            res["b2"].append(latch_margins(fall, x(f"xdut.xs.{cell}.{meta['b2_node']}"), period))
        for latch, vals in res.items():
            figs[f"{rk}_{latch}_setup_ps"] = 1e12 * min(v[0] for v in vals)
            figs[f"{rk}_{latch}_hold_ps"] = 1e12 * min(v[1] for v in vals)
        figs[f"{rk}_closing_edges"] = rise.size + fall.size
        figs[f"{rk}_setup_ps"] = min(figs[f"{rk}_{lt}_setup_ps"] for lt in res)
        figs[f"{rk}_hold_ps"] = min(figs[f"{rk}_{lt}_hold_ps"] for lt in res)
    return figs


def solver_counts(log: str) -> dict[str, float]:
    """ngspice's own counts from `rusage traniter tranpoints` in a log: Newton iterations
    and accepted time points of the transient (absent lines are left out)."""
    out = {}
    for key, name in (("Transient iterations", "tran_iterations"),
                      ("Transient timepoints", "tran_points")):
        m = re.search(rf"^\s*{key}\s*=\s*(\d+)", log, re.M)
        if m:
            out[name] = float(m.group(1))
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--clock", choices=("cmos", "cml"), default="cmos",
                    help="1.25 GHz clock: a CMOS source, or the L2 clock through cml2cmos")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"), help="leaf netlists")
    ap.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the SPICE levels")
    ap.add_argument("--dir", default=None, help="run folder (default build/work/cmos/ser_32to8/CORNER)")
    ap.add_argument("--b2-node", default="bn",
                    help="cmos_ser2's node at latch B2's input (b1n in the 40-MOS cell)")
    ap.add_argument("--reanalyse", action="store_true",
                    help="measure the run folder's waves.txt again (no simulation)")
    args = ap.parse_args()
    sub = args.corner if args.clock == "cmos" else f"{args.corner}_cml"
    rundir = Path(args.dir).resolve() if args.dir else ROOT / "build" / "work" / "cmos" / "ser_32to8" / sub
    out = rundir / "waves.txt"
    cpu0 = spicekit.child_cpu_s()
    try:
        text, meta = deck(args.corner, args.clock, Path(args.cells).resolve(), Path(args.spice).resolve(), out,
                          b2_node=args.b2_node)
        if not args.reanalyse:
            if out.exists():
                out.unlink()
            log = spicekit.run(text, rundir, name="ser_32to8_tran")
        else:
            log = (rundir / "ser_32to8_tran.log").read_text()
        figs = analyse(read_wrdata(out), meta)
        figs.update(solver_counts(log))
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"ser_32to8_tran: {exc}", file=sys.stderr)
        return 1
    print(f"clock = {0 if args.clock == 'cmos' else 1}   # 0: CMOS 1.25 GHz source, 1: L2 through cml2cmos")
    print(f"errors = {figs.pop('bit_errors'):.0f}")
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    print(f"cpu_s = {spicekit.child_cpu_s() - cpu0:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
