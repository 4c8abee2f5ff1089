#!/usr/bin/env python3
"""Transient bench of one cmos_ser2 as a second-rank cell of ser_32to8.

Clock: a 0/vdd source (50 ps 10-90 % edges) behind 50 ohm into a cmos_ckbuf, whose true
output is the cell's ck, loaded as in ser_32to8's second rank by seven more cmos_ser2 clock
inputs and 30 fF of wire. Data a and b: seeded random bit streams from 0/vdd sources behind
50 ohm with 50 ps 10-90 % edges, one bit per clock period, changing at the falling edge
of the cell's ck (half a cycle from the rising edge that samples them). Load on y: the b
input of a next cmos_ser2 (the heavier of its two inputs: a transmission gate into a
latch) plus 5 fF of wire. Sources are breakpoint-free PWL voltage sources (pwl(time) in a
B source) and the supply an ideal source behind 0.5 ohm with 20 pF: a V source's breakpoints
stall ngspice's step control with the kit's models here (docs/failures/cmos-source-breakpoints.md).

y must carry a[n] while ck is high and b[n] while ck is low after the rising edge n.
Each output bit is sampled a quarter clock period after its start (the clock edge plus
the delay measured on this run); errors counts the samples that differ from the bit sent.
Prints errors, bits, the clock-to-y delay (ck of the cell at vdd/2 to y at vdd/2, smallest
and largest over every transition), the 10-90 % rise and fall of y, the supply current.
"""
from __future__ import annotations

import argparse
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
EDGE = 62.5e-12       # 0-100 % ramp of the sources: 50 ps 10-90 %
T0 = 1.013e-9             # the clock source starts after the operating point has settled
CYCLES = 40           # clock periods simulated: 2 output bits each
SKIP = 3              # periods left out of the comparison at the start
SEED = 20261218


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


def deck(corner: str, ck_mhz: float) -> tuple[str, int]:
    c = spicekit.corner(corner)
    period = 1e-6 / ck_mhz
    rng = random.Random(SEED)
    a = [rng.randint(0, 1) for _ in range(CYCLES)]
    b = [rng.randint(0, 1) for _ in range(CYCLES)]
    # the source (and the buffer's true output, the cell's ck) falls at T0 + k*period and
    # rises half a period later; the data change at T0 + k*period + 60 ps, half a cycle
    # from the rising edge that samples them
    vdd = c["vdd"]
    lines = [
        f"* cmos_ser2 bench, corner {corner}, clock {ck_mhz} MHz",
        spicekit.header(corner),
        f".include {ROOT}/build/cells/cmos_ser2.spice",
        f".include {ROOT}/build/cells/cmos_ckbuf.spice",
        "* supplies: 0.5 ohm of grid and 20 pF of decoupling per rail (an ideal source",
        "* straight on the rails stalls ngspice's step control at source breakpoints here)",
        "vvdd vdds 0 {vdd}",
        "rvdd vdds vdd 0.5",
        "cvdd vdd 0 20p",
        wave("ck", "ckg", [(k + 1) % 2 for k in range(2 * CYCLES + 3)], period / 2, T0 - period / 2, vdd),
        "rck ckg cks 50",
        "xbuf cks ck ckbx vdd 0 cmos_ckbuf",
        "xwck ck 0 cparasitic C=30f",
        wave("a", "ag", a, period, T0 + 60e-12, vdd),
        "ra ag a 50",
        wave("b", "bg", b, period, T0 + 60e-12, vdd),
        "rb bg b 50",
        "xdut a b ck y vdd 0 cmos_ser2",
        "* load: the next cell's b input plus 5 fF of wire",
        "xnext 0 y ck2 ynext vdd 0 cmos_ser2",
        "rck2 ck2 0 50",
        "xwy y 0 cparasitic C=5f",
        "* the other seven clock inputs on the buffer",
    ]
    for k in range(7):
        lines.append(f"xdum{k} 0 0 ck yd{k} vdd 0 cmos_ser2")
    t_stop = T0 + (CYCLES + 0.5) * period
    lines += [
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran 2p {t_stop:.6e} 0 4p",
        f"let half = {c['vdd']}/2",
        "let err = 0",
        "let nbits = 0",
        "let dmin = 1",
        "let dmax = 0",
    ]
    # output bit sequence, each with the clock edge that starts it
    seq = []  # (edge kind, edge count, bit)
    for n in range(CYCLES):
        seq.append(("rise", n + 1, a[n]))
        seq.append(("fall", n + 2, b[n]))   # the cell's ck falls first at T0 (fall=1)
    # edges: rise=k is the rising edge of cycle k-1; the fall after it is fall=k+1
    edge_of = {}
    for j, (kind, count, _) in enumerate(seq):
        name = f"e{j}"
        edge_of[j] = name
        lines.append(f"meas tran {name} when v(ck)=$&half {kind}={count}")
    # delays on every transition of the expected stream
    for j in range(SKIP * 2, len(seq) - 1):
        if seq[j][2] != seq[j - 1][2]:
            lines += [
                f"meas tran t{j} when v(y)=$&half cross=1 td=e{j}",
                f"let d = t{j} - e{j}",
                "if d lt dmin",
                "  let dmin = d",
                "end",
                "if d gt dmax",
                "  let dmax = d",
                "end",
            ]
    lines.append("let dsamp = dmax + " + f"{period / 4:.6e}")
    bits = 0
    for j in range(SKIP * 2, len(seq) - 1):
        lines += [
            f"let ts = e{j} + dsamp",
            f"meas tran s{j} find v(y) at=$&ts",
            f"let err = err + ((s{j} gt half) ne {seq[j][2]})",
        ]
        bits += 1
    # rise and fall of y on the first rising and first falling transitions compared
    first_up = next(j for j in range(SKIP * 2, len(seq)) if seq[j][2] and not seq[j - 1][2])
    first_dn = next(j for j in range(SKIP * 2, len(seq)) if not seq[j][2] and seq[j - 1][2])
    lines += [
        f"let lo = 0.1 * {c['vdd']}",
        f"let hi = 0.9 * {c['vdd']}",
        f"meas tran r10 when v(y)=$&lo rise=1 td=e{first_up}",
        f"meas tran r90 when v(y)=$&hi rise=1 td=e{first_up}",
        f"meas tran f90 when v(y)=$&hi fall=1 td=e{first_dn}",
        f"meas tran f10 when v(y)=$&lo fall=1 td=e{first_dn}",
        "let y_rise_ps = 1e12 * (r90 - r10)",
        "let y_fall_ps = 1e12 * (f10 - f90)",
        "let ck_to_y_min_ps = 1e12 * dmin",
        "let ck_to_y_max_ps = 1e12 * dmax",
        f"meas tran ivdd avg i(vvdd) from={T0 + SKIP * period:.6e} to={T0 + CYCLES * period:.6e}",
        "let vdd_current_ua = -1e6 * ivdd",
        "let bit_errors = err",   # not 'errors': spicekit takes a log line starting 'error' for a failure
        f"let bits = {bits}",
        "print bit_errors bits ck_to_y_min_ps ck_to_y_max_ps y_rise_ps y_fall_ps vdd_current_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", bits


NEEDED = ("bit_errors", "bits", "ck_to_y_min_ps", "ck_to_y_max_ps", "y_rise_ps", "y_fall_ps",
          "vdd_current_ua")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--ck-mhz", type=float, default=625.0,
                    help="clock frequency (625 MHz in ser_32to8's second rank)")
    args = ap.parse_args()
    sub = args.corner if args.ck_mhz == 625.0 else f"{args.corner}_{args.ck_mhz:g}MHz"
    rundir = ROOT / "build" / "work" / "cmos" / "cmos_ser2" / sub
    try:
        text, _ = deck(args.corner, args.ck_mhz)
        log = spicekit.run(text, rundir, name="cmos_ser2_tran")
        figs = spicekit.figures(log)
        spicekit.need(figs, *NEEDED)
    except spicekit.SpiceError as exc:
        print(f"cmos_ser2_tran: {exc}", file=sys.stderr)
        return 1
    print(f"ck_mhz = {args.ck_mhz:g}")
    print(f"errors = {figs['bit_errors']:.0f}")
    for k in NEEDED[1:]:
        print(f"{k} = {figs[k]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
