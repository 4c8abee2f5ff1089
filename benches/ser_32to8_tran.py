#!/usr/bin/env python3
"""Transient bench of ser_32to8 (spice/ser_32to8.spice): 32 x 312.5 Mb/s to 8 x 1.25 Gb/s.

Clocks as in qc_tx: a 1.25 GHz 0/vdd clock behind 50 ohm with 50 ps 10-90 % edges (with
--clock cml: the L2 clock of cml_div2, 300 mV single-ended behind 50 ohm with 25 ps
edges, through a cml2cmos) into three cmos_div2 in a chain: ck625, ck312 (clk312) and
wclk. div_rst is high for the first 3.0 ns, so the dividers start from a known phase.
Data as the logic drives it: each d[k] is the Q of a kit flip-flop (sg13g2_dfrbp_1)
clocked on the rising edge of ck312 through a sg13g2_buf_8 (the logic's clock tree
stand-in, 32 CLK pins and 20 fF of wire); each flop's D is a 0/vdd source behind 1 kohm
that changes in the middle of the cycle, one seeded random 32-bit word per cycle.
The flops are reset (RESET_B low) until the first word. Each q is loaded as cmos2cml
loads it (its input inverter and transmission gate into its driver inverter).
The bench's sources are breakpoint-free PWL voltage sources (pwl(time) in a B source):
a V source's breakpoints stall ngspice's step control with the kit's models here
(docs/failures/cmos-source-breakpoints.md). Supplies: 0.5 ohm and 20 pF per rail; the
serialiser has its own vdd, so its current is measured alone.

Expected order (docs/architecture.md, "Bit order"): q[i] carries bits i, i+8, i+16, i+24
of each word. Word n is launched on ck312's rising edge n; the first rank takes it on the
next falling edge of ck312; the second rank takes r on the first rising edge of its
clock ck2 (ck625 through two buffers) that comes 0.4 ns or more after that falling edge;
q[i] then sends bit i while ck2 is high, i+8 while it is low, i+16 and i+24 in the next
ck2 period. Each bit is sampled a quarter of a ck625 period after its start (the ck2
edge plus the largest ck2-to-q delay measured on this run).

Prints: errors and bits compared; the delay from the ck625 edge to each q change (at
vdd/2, smallest and largest over every transition of q0..q7); the same from the 1.25 GHz
input's rising edge that caused it (at the divider input, or at the cml2cmos input's
differential crossing with --clock cml); q0's 10-90 % rise and fall; the serialiser's
mean vdd current.
"""
from __future__ import annotations

import argparse
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
P1250 = 800e-12          # 1.25 GHz
EDGE_CMOS = 62.5e-12     # 0-100 % ramp: 50 ps 10-90 %
EDGE_CML = 31.25e-12     # 0-100 % ramp: 25 ps 10-90 %
EDGE_D = 100e-12         # the flops' D sources
P312 = 4 * P1250
RELEASE = 4 * P1250 - 200e-12     # div_rst falls 200 ps before a rising 1.25 GHz edge
NWORDS = 6               # words sent; the first NWORDS - 1 are compared whole
SEED = 20261218
SUP = ["* supplies: 0.5 ohm of grid and 20 pF of decoupling per rail"]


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


def deck(corner: str, clock: str) -> tuple[str, int]:
    c = spicekit.corner(corner)
    vdd = c["vdd"]
    rng = random.Random(SEED)
    words = [rng.getrandbits(32) for _ in range(NWORDS)]
    # nominal timing (only to place the D changes and the measurement windows; every
    # edge used for sampling is measured)
    t_ck0 = RELEASE + 200e-12                  # first 1.25 GHz rising edge after the release
    e_nom = [t_ck0 + 0.5e-9 + n * P312 for n in range(NWORDS + 2)]   # ck312 rising edges
    t_stop = e_nom[NWORDS] + 2.6e-9

    lines = [f"* ser_32to8 bench, corner {corner}, clock {clock}", spicekit.header(corner),
             spicekit.stdcell_include(),
             f".include {ROOT}/build/cells/cmos_ser2.spice",
             f".include {ROOT}/build/cells/cmos_ckbuf.spice",
             f".include {ROOT}/build/cells/cmos_div2.spice",
             f".include {ROOT}/spice/ser_32to8.spice"]
    if clock == "cml":
        lines.append(f".include {ROOT}/build/cells/cml2cmos.spice")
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
        ref = "v(ip)=v(in)"
    else:
        pts = [(0.0, 0.0)]
        for k in range(1, n_ck):
            t = k * P1250 - EDGE_CMOS / 2
            pts += [(t, 0.0), (t + EDGE_CMOS, vdd), (t + P1250 / 2, vdd),
                    (t + P1250 / 2 + EDGE_CMOS, 0.0)]
        lines += [source("ck", "ckg", pts), "rck ckg ck1250 50"]
        ref = f"v(ck1250)={vdd / 2}"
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
    lines += [f"xql{i} q{i} vddl 0 qload" for i in range(8)]
    lines += [
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran 2p {t_stop:.5e} 0 4p",
        f"let half = {vdd / 2}",
        "let err = 0",
        "let dmin = 1",
        "let dmax = 0",
        "let cmin = 1",
        "let cmax = 0",
        "let dqmax = 0",
    ]
    # the ck2 edges that start each word's four q slots
    for n in range(NWORDS - 1):
        lines += [
            f"meas tran f{n} when v(ck312)=$&half fall=1 td={e_nom[n] + 0.8e-9:.5e}",
            f"let tg = f{n} + 0.4e-9",
            f"meas tran g{n}s0 when v(xdut.xs.ck2)=$&half rise=1 td=$&tg",
            f"meas tran g{n}s1 when v(xdut.xs.ck2)=$&half fall=1 td=g{n}s0",
            f"meas tran g{n}s2 when v(xdut.xs.ck2)=$&half rise=1 td=g{n}s1",
            f"meas tran g{n}s3 when v(xdut.xs.ck2)=$&half fall=1 td=g{n}s2",
        ]
    # expected slot values and delays on each transition
    exp = {}
    for i in range(8):
        seq = []
        for n in range(NWORDS - 1):
            for s, j in enumerate((i, i + 8, i + 16, i + 24)):
                seq.append((n, s, (words[n] >> j) & 1))
        exp[i] = seq
        for m in range(1, len(seq)):
            n, s, bit = seq[m]
            if bit == seq[m - 1][2]:
                continue
            kind = "rise" if s % 2 == 0 else "fall"
            lines += [
                f"meas tran t{i}_{m} when v(q{i})=$&half cross=1 td=g{n}s{s}",
                f"let tc = g{n}s{s} - 0.6e-9",
                f"meas tran c{i}_{m} when v(ck625)=$&half {kind}=1 td=$&tc",
                f"let tr = c{i}_{m} - 0.7e-9",
                f"meas tran k{i}_{m} when {ref} rise=1 td=$&tr",
                f"let d = t{i}_{m} - c{i}_{m}",
                "if d lt dmin", "  let dmin = d", "end",
                "if d gt dmax", "  let dmax = d", "end",
                f"let dk = t{i}_{m} - k{i}_{m}",
                "if dk lt cmin", "  let cmin = dk", "end",
                "if dk gt cmax", "  let cmax = dk", "end",
                # the ck2-to-q delay, for the sampling instant
                f"let dq = t{i}_{m} - g{n}s{s}",
                "if dq gt dqmax", "  let dqmax = dq", "end",
            ]
    nbits = 0
    for i in range(8):
        for n, s, bit in exp[i]:
            lines += [f"let ts = g{n}s{s} + dqmax + {P1250 / 4:.5e}",
                      f"meas tran s{i}_{n}_{s} find v(q{i}) at=$&ts",
                      f"let err = err + ((s{i}_{n}_{s} gt half) ne {bit})"]
            nbits += 1
    up = next(m for m in range(1, len(exp[0])) if exp[0][m][2] and not exp[0][m - 1][2])
    dn = next(m for m in range(1, len(exp[0])) if not exp[0][m][2] and exp[0][m - 1][2])
    nu, su, _ = exp[0][up]
    nd, sd, _ = exp[0][dn]
    lines += [
        f"let lo10 = {0.1 * vdd}",
        f"let hi90 = {0.9 * vdd}",
        f"meas tran a10 when v(q0)=$&lo10 rise=1 td=g{nu}s{su}",
        f"meas tran a90 when v(q0)=$&hi90 rise=1 td=g{nu}s{su}",
        f"meas tran b90 when v(q0)=$&hi90 fall=1 td=g{nd}s{sd}",
        f"meas tran b10 when v(q0)=$&lo10 fall=1 td=g{nd}s{sd}",
        "let q_rise_ps = 1e12 * (a90 - a10)",
        "let q_fall_ps = 1e12 * (b10 - b90)",
        "let ck625_to_q_min_ps = 1e12 * dmin",
        "let ck625_to_q_max_ps = 1e12 * dmax",
        "let ck1250_to_q_min_ps = 1e12 * cmin",
        "let ck1250_to_q_max_ps = 1e12 * cmax",
        "let ck2_to_q_max_ps = 1e12 * dqmax",
        f"meas tran ivdd avg i(vvdd) from=f0 to=f{NWORDS - 2}",
        "let vdd_current_ua = -1e6 * ivdd",
        "let bit_errors = err",   # not 'errors': spicekit reads a line starting 'error' as a failure
        f"let bits = {nbits}",
        "print bit_errors bits ck625_to_q_min_ps ck625_to_q_max_ps ck1250_to_q_min_ps",
        "print ck1250_to_q_max_ps ck2_to_q_max_ps q_rise_ps q_fall_ps vdd_current_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", nbits


NEEDED = ("bit_errors", "bits", "ck625_to_q_min_ps", "ck625_to_q_max_ps", "ck1250_to_q_min_ps",
          "ck1250_to_q_max_ps", "ck2_to_q_max_ps", "q_rise_ps", "q_fall_ps", "vdd_current_ua")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--clock", choices=("cmos", "cml"), default="cmos",
                    help="1.25 GHz clock: a CMOS source, or the L2 clock through cml2cmos")
    args = ap.parse_args()
    sub = args.corner if args.clock == "cmos" else f"{args.corner}_cml"
    rundir = ROOT / "build" / "work" / "cmos" / "ser_32to8" / sub
    try:
        text, _ = deck(args.corner, args.clock)
        log = spicekit.run(text, rundir, name="ser_32to8_tran")
        figs = spicekit.figures(log)
        spicekit.need(figs, *NEEDED)
    except spicekit.SpiceError as exc:
        print(f"ser_32to8_tran: {exc}", file=sys.stderr)
        return 1
    print(f"clock = {0 if args.clock == 'cmos' else 1}   # 0: CMOS 1.25 GHz source, 1: L2 through cml2cmos")
    print(f"errors = {figs['bit_errors']:.0f}")
    for k in NEEDED[1:]:
        print(f"{k} = {figs[k]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
