#!/usr/bin/env python3
"""cml_latch transient bench: two latches as a master-slave flip-flop, loaded by a third,
clocked through a real cml_buf as the clock tree drives them.

Clock: 2.5 GHz (period 400 ps) at L2 from 50 ohm sources with 25 ps 10-90 % edges into
a cml_buf (cells/cml_buf.sch, the clock tree's last stage), whose outputs drive the clock
inputs of ten cml_latch (the three of the chain and seven with their data held, as a
tree buffer drives up to ten) and 30 fF of wire per side. Data: 2.5 Gb/s at L1 from
50 ohm sources, 25 ps edges, a seeded random pattern, into the master x1 (transparent
while ck is low); the slave x2 (transparent while ck is high) is the latch under test
and x3, a latch on the opposite phase, is its load. Every latch output carries 5 fF of
wire (a plain capacitor). Data changes 100 ps after each falling clock crossing at the
buffer's input. The tails are biased from a 50 uA reference into one npn13G2v tail unit
(2 kohm emitter rppd) with a follower helper (benches/cmlbench.py).

Pattern: NBITS seeded random bits, then RUNS bits of 1 and RUNS of 0 (a run of at least
16 equal symbols on the data input, as docs/architecture.md asks of the inner-VBC check),
then 1, 0, 1, 0; --runs 0 gives the random bits alone.

Prints: tail current, clock-to-q and d-to-q delays (ps), the slave's output high, low
and swing (single-ended), errors over the bits compared, and the largest VCE and
forward VBC of every HBT of the slave over the run, with the check against the
ratings of docs/architecture.md (terminal VBC against the former 0.4 V rule). Then the
inner junction (VBIC's vbc, bi to ci) of every HBT of every cml_latch of the deck (the
chain x1 x2 x3 and the seven clock loads with their data held), saved in the transient
and judged per device group against the limit of the corner (benches/cmlbench.py,
INNER_GROUPS and INNER_LIMIT; an HBT in no group fails the run) after SKIP bits:
vbci_cml_latch_GROUP_max_v, _limit_v, _margin_v (negative: over), _at_ns, the device
(`vbci_cml_latch_GROUP_device: PATH`), vbci_margin_min_v and inner_vbc_ok.
Usage: cml_latch_tran.py [--corner tt] [--cells DIR] [--rundir DIR] [--runs 16]
"""
from __future__ import annotations

import argparse
import random
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
import cmlbench  # noqa: E402
from cmlbench import VBE_FOLLOWER, RAMP, BIAS, pwl  # noqa: E402

PERIOD = 400e-12        # 2.5 GHz clock, one data bit per period
NBITS = 24
SEED = 11
SKIP = 3                # bits left out of the figures while the flip-flop fills
NLOAD = 7               # clock loads of the buffer besides the three latches of the chain
RUNS = 16               # then RUNS ones and RUNS zeros on the data input

# The slave x2's HBTs, name: (collector, base, emitter, model). q1-q4 the data and hold
# pairs, q5 q6 the clock pair, q7 the tail (8 units on vb over its 250 ohm emitter rppd).
DEVICES = {
    "q1": ("qn", "mp", "x2.et", "npn13G2"), "q2": ("qp", "mn", "x2.et", "npn13G2"),
    "q3": ("qn", "qp", "x2.eh", "npn13G2"), "q4": ("qp", "qn", "x2.eh", "npn13G2"),
    "q5": ("x2.et", "ckp", "x2.ec", "npn13G2"), "q6": ("x2.eh", "ckn", "x2.ec", "npn13G2"),
    "q7": ("x2.ec", "vb", "x2.es", "npn13G2v"),
}
RATING_VCE = {"npn13G2": 1.4, "npn13G2v": 2.2}
RATING_VBC = 0.4


def data_pwl(bits: list[int], hi: float, lo: float, t0: float) -> tuple[str, str]:
    """PWL of p and n for bits that change at t0 + k * PERIOD (crossing at mid-ramp)."""
    p, n = [(0.0, hi if bits[0] else lo)], [(0.0, lo if bits[0] else hi)]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        t = t0 + k * PERIOD
        a, b = (lo, hi) if bits[k] else (hi, lo)
        p += [(t - RAMP / 2, a), (t + RAMP / 2, b)]
        n += [(t - RAMP / 2, b), (t + RAMP / 2, a)]
    return pwl(p), pwl(n)


def deck(corner: str, bits: list[int], cells: Path) -> tuple[str, list[int], dict, list]:
    vcc = spicekit.corner(corner)["vcc"]
    ck_hi = vcc - VBE_FOLLOWER[corner]
    ck_lo = ck_hi - 0.3
    d_hi, d_lo = vcc, vcc - 0.3
    nbits = len(bits)
    tstop = (nbits + 1) * PERIOD
    # the source's ckp rises through mid-level at 200 ps + k * PERIOD
    td = 200e-12 - RAMP / 2
    pw = PERIOD / 2 - RAMP
    dp, dn = data_pwl(bits, d_hi, d_lo, 100e-12)
    lines = [
        f"* cml_latch_tran: master-slave flip-flop of cml_latch at 2.5 GHz, corner {corner}",
        spicekit.header(corner),
        f".include {cells / 'cml_latch.spice'}",
        f".include {spicekit.ROOT / 'build' / 'cells' / 'cml_buf.spice'}",
        "vcc vcc 0 {vcc}",
        "vm1 vcc vcc1 0",
        "vm2 vcc vcc2 0",
        "vm3 vcc vcc3 0",
        "vdl dlo 0 {vcc-0.3}",
        BIAS,
        f"vckp ckps 0 pulse({ck_lo:.4f} {ck_hi:.4f} {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {PERIOD:.4e})",
        f"vckn ckns 0 pulse({ck_hi:.4f} {ck_lo:.4f} {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {PERIOD:.4e})",
        "rckp ckps cbp 50",
        "rckn ckns cbn 50",
        "xbuf cbp cbn ckp ckn vb vcc 0 cml_buf",
        "cwckp ckp 0 30f",
        "cwckn ckn 0 30f",
        f"vdp dps 0 pwl({dp})",
        f"vdn dns 0 pwl({dn})",
        "rdp dps dp 50",
        "rdn dns dn 50",
        "x1 dp dn ckn ckp mp mn vb vcc1 0 cml_latch",
        "x2 mp mn ckp ckn qp qn vb vcc2 0 cml_latch",
        "x3 qp qn ckn ckp lp ln vb vcc3 0 cml_latch",
    ]
    for k in range(NLOAD):
        a, b = ("ckp", "ckn") if k % 2 else ("ckn", "ckp")
        lines.append(f"xl{k} vcc dlo {a} {b} lq{k}p lq{k}n vb vcc 0 cml_latch")
    for k, net in enumerate(["mp", "mn", "qp", "qn", "lp", "ln"]):
        lines.append(f"cw{k} {net} 0 5f")
    t_from = SKIP * PERIOD
    # the inner junction of every HBT of every cml_latch of the deck
    devs = cmlbench.inner_for_deck([cells / "cml_latch.spice",
                                    spicekit.ROOT / "build" / "cells" / "cml_buf.spice"],
                                   lines, keep={"cml_latch"})
    saves, wr, chunks = cmlbench.inner_wrdata(devs)
    lines += saves
    ctl = [
        ".control",
        "set num_threads=1",
        "op",
        "let itail_dc = i(vm2)",
        "print itail_dc",
        f"tran 0.5p {tstop:.4e} 0 1p",
        *wr,
        "let vm = v(mp) - v(mn)",
        "let vck = v(ckp) - v(ckn)",
        "let vq = v(qp) - v(qn)",
    ]
    edges = []
    for k in range(SKIP, nbits):
        if bits[k] != bits[k - 1]:
            t_d = 100e-12 + k * PERIOD          # data crossing at the source
            t_c = 200e-12 + k * PERIOD          # rising clock crossing at the source
            ctl += [
                f"meas tran tdin{k} when v(dp)={(d_hi + d_lo) / 2:.4f} cross=1 td={t_d - 50e-12:.4e}",
                f"meas tran tmq{k} when vm=0 cross=1 td={t_d - 50e-12:.4e}",
                f"meas tran tck{k} when vck=0 rise=1 td={t_c - 50e-12:.4e}",
                f"meas tran tsq{k} when vq=0 cross=1 td={t_c - 50e-12:.4e}",
            ]
            edges.append(k)
    for k in range(SKIP, nbits):
        t_s = (k + 1) * PERIOD - 30e-12     # settled: about 170 ps after the slave opened
        ctl += [f"meas tran sqp{k} find v(qp) at={t_s:.4e}",
                f"meas tran sqd{k} find vq at={t_s:.4e}"]
    for name, (c, b, e, _) in DEVICES.items():
        ctl += [
            f"let vce_{name} = v({c})" + (f" - v({e})" if e != "0" else ""),
            f"let vbc_{name} = v({b}) - v({c})",
            f"meas tran vce_{name}_max max vce_{name} from={t_from:.4e} to={tstop:.4e}",
            f"meas tran vce_{name}_min min vce_{name} from={t_from:.4e} to={tstop:.4e}",
            f"meas tran vbc_{name}_max max vbc_{name} from={t_from:.4e} to={tstop:.4e}",
        ]
    ctl += [
        f"meas tran q_high max v(qp) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran q_low min v(qp) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran ck_high max v(ckp) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran ck_low min v(ckp) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran itail_avg avg i(vm2) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran vb_avg avg v(vb) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran ves_avg avg v(x2.es) from={t_from:.4e} to={tstop:.4e}",
        "print " + " ".join(f"{p}_{n}_{s}" for n in DEVICES for p, s in
                            (("vce", "max"), ("vce", "min"), ("vbc", "max"))),
        "print q_high q_low ck_high ck_low itail_avg vb_avg ves_avg",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + ctl) + "\n", edges, devs, chunks


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", default=str(spicekit.ROOT / "build" / "cells"),
                    help="folder of the cml_latch netlist (default build/cells)")
    ap.add_argument("--rundir", default=None, help="run folder (default build/work/cml_latch/CORNER)")
    ap.add_argument("--runs", type=int, default=RUNS,
                    help=f"after the random bits, the input holds 1 then 0 for this many bits "
                         f"(default {RUNS}; 0: the random bits alone)")
    args = ap.parse_args()
    if args.runs != 0 and args.runs < 16:
        ap.error("--runs must be 0 or at least 16")
    rng = random.Random(SEED)
    bits = [rng.randint(0, 1) for _ in range(NBITS)]
    if args.runs:
        bits += [1] * args.runs + [0] * args.runs + [1, 0, 1, 0]
    nbits = len(bits)
    try:
        text, edges, devs, chunks = deck(args.corner, bits, Path(args.cells))
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"cml_latch_tran: {exc}", file=sys.stderr)
        return 1
    rundir = Path(args.rundir) if args.rundir else spicekit.ROOT / "build" / "work" / "cml_latch" / args.corner
    names = [f"{p}_{q}_{s}" for q in DEVICES for p, s in (("vce", "max"), ("vce", "min"), ("vbc", "max"))]
    try:
        log = spicekit.run(text, rundir, "cml_latch_tran")
        f = spicekit.figures(log)
        if not edges:
            raise spicekit.SpiceError("the pattern has no transition to time")
        ckq = [q - c for q, c in (spicekit.need(f, f"tsq{k}", f"tck{k}") for k in edges)]
        dq = [q - d for q, d in (spicekit.need(f, f"tmq{k}", f"tdin{k}") for k in edges)]
        samples = [(bits[k], *spicekit.need(f, f"sqp{k}", f"sqd{k}")) for k in range(SKIP, nbits)]
        spicekit.need(f, "q_high", "q_low", "ck_high", "ck_low", "itail_avg", "itail_dc",
                      "vb_avg", "ves_avg", *names)
        wi = cmlbench.inner_read(rundir, chunks)
        inner = cmlbench.inner_judge(wi["time"], wi, devs, args.corner, t_from=SKIP * PERIOD)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"cml_latch_tran: {exc}", file=sys.stderr)
        return 1
    vcc = spicekit.corner(args.corner)["vcc"]
    ones = [v for b, v, _ in samples if b]
    zeros = [v for b, v, _ in samples if not b]
    if not ones or not zeros:
        print("cml_latch_tran: the pattern lacks ones or zeros", file=sys.stderr)
        return 1
    high, low = sum(ones) / len(ones), sum(zeros) / len(zeros)
    out = {
        "vcc": vcc,
        "cell_supply_ua_dc": f["itail_dc"] * 1e6,
        "cell_supply_ua_avg": f["itail_avg"] * 1e6,
        "vb_v": f["vb_avg"],
        "tail_emitter_v": f["ves_avg"],
        "ckq_ps_mean": sum(ckq) / len(ckq) * 1e12,
        "ckq_ps_max": max(ckq) * 1e12,
        "dq_ps_mean": sum(dq) / len(dq) * 1e12,
        "dq_ps_max": max(dq) * 1e12,
        "edges": len(ckq),
        "bits": len(samples),
        "errors": sum(1 for b, _, d in samples if (d > 0) != bool(b)),
        "q_high_v": high,
        "q_low_v": low,
        "q_high_below_vcc_mv": (vcc - high) * 1e3,
        "swing_mv": (high - low) * 1e3,
        "q_peak_max_v": f["q_high"],
        "q_peak_min_v": f["q_low"],
        "clock_high_v": f["ck_high"],
        "clock_low_v": f["ck_low"],
        "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    }
    ok = 1
    for n, (c, b, e, model) in DEVICES.items():
        out[f"vce_{n}_max_v"] = f[f"vce_{n}_max"]
        out[f"vce_{n}_min_v"] = f[f"vce_{n}_min"]
        out[f"vbc_{n}_max_v"] = f[f"vbc_{n}_max"]
        ok &= f[f"vce_{n}_max"] <= RATING_VCE[model] and f[f"vbc_{n}_max"] <= RATING_VBC
    out["vbc_max_v"] = max(f[f"vbc_{n}_max"] for n in DEVICES)
    out["ratings_ok"] = int(ok)
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    return 0 if out["errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
