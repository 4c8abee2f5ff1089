#!/usr/bin/env python3
"""cml_ser2 transient bench: 2 x 1.25 Gb/s into 2.5 Gb/s, checked bit by bit.

Clock: 1.25 GHz at L2 from 50 ohm sources, 25 ps 10-90 % edges, rising crossings
at 400 ps + k * 800 ps. Inputs a and b: two different seeded random patterns at
1.25 Gb/s, L1 from 50 ohm sources with 25 ps edges, changing 300 ps after each
rising clock crossing (as cmos2cml delivers them). Load: the data input of a
cml_latch (the retiming latch, clocked at 2.5 GHz so that it holds around the
serial output's changes) plus 5 fF of wire per side.

Expected output after the rising crossing T_k: a_k over [T_k, T_k + 400 ps), b_k
over [T_k + 400 ps, T_k + 800 ps). Each bit is read at its middle. Prints errors
over the bits compared, the output delay from the clock crossing (after rising
edges: a; after falling edges: b), the output's high, low and swing, and the
largest VCE and forward VBC of each HBT of the selector with the rating check (terminal
VBC against the former 0.4 V rule).

Pattern: NWORDS seeded random words, then RUNS words with a and b both 1 and RUNS with
both 0 (runs of at least 16 equal symbols on both inputs, 2 x RUNS at the output), then
1, 0 (--runs 0: the random words alone).

Inner junction: VBIC's vbc (bi to ci) of every HBT of the level (its three cml_latch and
its cml_mux2), saved in the transient and judged after SKIP periods per cell and device
group against the limit of the corner (benches/cmlbench.py, INNER_GROUPS, INNER_LIMIT;
an HBT in no group fails the run): vbci_CELL_GROUP_max_v, _limit_v, _margin_v (negative:
over), _at_ns, the device (`vbci_CELL_GROUP_device: PATH`), vbci_margin_min_v,
inner_vbc_ok; cpu_s.
Usage: cml_ser2_tran.py [--corner tt] [--rundir DIR] [--runs 16]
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

TCK = 800e-12           # 1.25 GHz
NWORDS = 28             # clock periods with input bits: 2 * NWORDS serial bits
SKIP = 2                # periods left out while the latches fill
SEED_A, SEED_B = 3, 5
RUNS = 16               # then a and b hold 1, then 0, for this many words


# The selector's HBTs, name: (collector, base, emitter); q1-q4 the data pairs, q5, q6
# the select pair, q7 the tail (npn13G2v).
MUX = {
    "m1": ("yn", "x1.a1p", "x1.xmux.ea"), "m2": ("yp", "x1.a1n", "x1.xmux.ea"),
    "m3": ("yn", "x1.b2p", "x1.xmux.eb"), "m4": ("yp", "x1.b2n", "x1.xmux.eb"),
    "m5": ("x1.xmux.ea", "ckp", "x1.xmux.ec"), "m6": ("x1.xmux.eb", "ckn", "x1.xmux.ec"),
    "m7": ("x1.xmux.ec", "vb", "x1.xmux.es"),   # tail on vb over its emitter rppd
}


def data_pwl(bits: list[int], hi: float, lo: float) -> tuple[str, str]:
    """p and n PWL: bit j from 700 ps + (j - 1) * TCK to 700 ps + j * TCK (mid-ramp)."""
    p, n = [(0.0, hi if bits[0] else lo)], [(0.0, lo if bits[0] else hi)]
    for j in range(1, len(bits)):
        if bits[j] == bits[j - 1]:
            continue
        t = 700e-12 + (j - 1) * TCK
        a, b = (lo, hi) if bits[j] else (hi, lo)
        p += [(t - RAMP / 2, a), (t + RAMP / 2, b)]
        n += [(t - RAMP / 2, b), (t + RAMP / 2, a)]
    return (" ".join(f"{t:.4e} {v:.4f}" for t, v in p),
            " ".join(f"{t:.4e} {v:.4f}" for t, v in n))


def pulse(lo: float, hi: float, t_cross_up: float, period: float) -> str:
    """Square wave, 50 % duty, crossing its mid-level upward at t_cross_up + k * period."""
    return (f"pulse({lo:.4f} {hi:.4f} {t_cross_up - RAMP / 2:.4e} {RAMP:.4e} {RAMP:.4e} "
            f"{period / 2 - RAMP:.4e} {period:.4e})")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rundir", default=None, help="run folder (default build/work/cmos/cml_ser2/CORNER)")
    ap.add_argument("--runs", type=int, default=RUNS,
                    help=f"after the random words, a and b hold 1 then 0 for this many words "
                         f"(default {RUNS}; 0: the random words alone)")
    args = ap.parse_args()
    if args.runs != 0 and args.runs < 16:
        ap.error("--runs must be 0 or at least 16")
    corner = args.corner
    ra, rb = random.Random(SEED_A), random.Random(SEED_B)
    a = [ra.randint(0, 1) for _ in range(NWORDS)]
    b = [rb.randint(0, 1) for _ in range(NWORDS)]
    if args.runs:
        a += [1] * args.runs + [0] * args.runs + [1, 0]
        b += [1] * args.runs + [0] * args.runs + [1, 0]
    nwords = len(a)
    vcc = spicekit.corner(corner)["vcc"]
    ck_hi = vcc - VBE_FOLLOWER[corner]
    ck_lo = ck_hi - 0.3
    apwl, anpwl = data_pwl(a, vcc, vcc - 0.3)
    bpwl, bnpwl = data_pwl(b, vcc, vcc - 0.3)
    tstop = 400e-12 + nwords * TCK
    cells = spicekit.ROOT / "build" / "cells"
    lines = [
        f"* cml_ser2_tran: cml_ser2 at 1.25 GHz into a cml_latch data input, corner {corner}",
        spicekit.header(corner),
        f".include {cells / 'cml_latch.spice'}",
        f".include {cells / 'cml_mux2.spice'}",
        f".include {spicekit.ROOT / 'spice' / 'cml_ser2.spice'}",
        "vcc vcc 0 {vcc}",
        "vms vcc vccs 0",
        BIAS,
        f"vckp ckps 0 {pulse(ck_lo, ck_hi, 400e-12, TCK)}",
        f"vckn ckns 0 {pulse(ck_lo, ck_hi, 800e-12, TCK)}",
        "rckp ckps ckp 50",
        "rckn ckns ckn 50",
        # retiming latch clock: 2.5 GHz, transparent over [100, 300) ps of each serial bit
        f"vclp clps 0 {pulse(ck_lo, ck_hi, 500e-12, TCK / 2)}",
        f"vcln clns 0 {pulse(ck_lo, ck_hi, 700e-12, TCK / 2)}",
        "rclp clps clp 50",
        "rcln clns cln 50",
        f"vap aps 0 pwl({apwl})",
        f"van ans 0 pwl({anpwl})",
        f"vbp bps 0 pwl({bpwl})",
        f"vbn bns 0 pwl({bnpwl})",
        "rap aps ap 50",
        "ran ans an 50",
        "rbp bps bp 50",
        "rbn bns bn 50",
        "x1 ap an bp bn ckp ckn yp yn vb vccs 0 cml_ser2",
        "xl yp yn clp cln rp rn vb vcc 0 cml_latch",
        "xwyp yp 0 cparasitic C=5f",
        "xwyn yn 0 cparasitic C=5f",
        "xwrp rp 0 cparasitic C=5f",
        "xwrn rn 0 cparasitic C=5f",
    ]
    try:
        devs = cmlbench.inner_for_deck([cells / "cml_latch.spice", cells / "cml_mux2.spice",
                                        spicekit.ROOT / "spice" / "cml_ser2.spice"],
                                       [ln for ln in lines if ln.startswith("x1 ")],
                                       keep={"cml_latch", "cml_mux2"})
    except ValueError as exc:
        print(f"cml_ser2_tran: {exc}", file=sys.stderr)
        return 1
    saves, wr, chunks = cmlbench.inner_wrdata(devs)
    lines += saves
    ctl = [
        ".control",
        "set num_threads=1",
        f"tran 0.5p {tstop:.4e} 0 1p",
        *wr,
        "let vy = v(yp) - v(yn)",
        "let vck = v(ckp) - v(ckn)",
        f"meas tran isupply avg i(vms) from={SKIP * TCK:.4e} to={tstop:.4e}",
        "print isupply",
    ]
    expect = []      # (name, expected bit, time to read)
    edges = []       # (name, kind, time of the clock crossing)
    for k in range(SKIP, nwords):
        t_r = 400e-12 + k * TCK
        for name, bit, t_mid, t_edge, prev in (
                (f"sa{k}", a[k], t_r + 200e-12, t_r, b[k - 1]),
                (f"sb{k}", b[k], t_r + 600e-12, t_r + 400e-12, a[k])):
            expect.append((name, bit, t_mid))
            ctl += [f"meas tran {name} find vy at={t_mid:.4e}",
                    f"meas tran {name}h find v(yp) at={t_mid:.4e}"]
            if bit != prev:
                kind = "a" if name.startswith("sa") else "b"
                edges.append((name, kind))
                ctl += [f"meas tran tc_{name} when vck=0 cross=1 td={t_edge - 40e-12:.4e}",
                        f"meas tran ty_{name} when vy=0 cross=1 td={t_edge - 40e-12:.4e}"]
    for name, (c, b_, e) in MUX.items():
        # an emitter on ground (the selector tail): v(0) is no vector in ngspice
        ctl += [(f"let vce_{name} = v({c}) - v({e})" if e != "0" else f"let vce_{name} = v({c})"), f"let vbc_{name} = v({b_}) - v({c})",
                f"meas tran vce_{name}_max max vce_{name} from={SKIP * TCK:.4e} to={tstop:.4e}",
                f"meas tran vce_{name}_min min vce_{name} from={SKIP * TCK:.4e} to={tstop:.4e}",
                f"meas tran vbc_{name}_max max vbc_{name} from={SKIP * TCK:.4e} to={tstop:.4e}"]
    ctl += ["print " + " ".join(f"{p}_{n}_{x}" for n in MUX for p, x in
                                (("vce", "max"), ("vce", "min"), ("vbc", "max"))),
            ".endc", ".end"]
    rundir = Path(args.rundir) if args.rundir else spicekit.ROOT / "build" / "work" / "cmos" / "cml_ser2" / corner
    try:
        log = spicekit.run("\n".join(lines + ctl) + "\n", rundir, "cml_ser2_tran")
        f = spicekit.figures(log)
        got = [(bit, *spicekit.need(f, name, name + "h")) for name, bit, _ in expect]
        delays = {"a": [], "b": []}
        for name, kind in edges:
            tc, ty = spicekit.need(f, f"tc_{name}", f"ty_{name}")
            delays[kind].append(ty - tc)
        spicekit.need(f, "isupply")
        vnames = [f"{p}_{n}_{x}" for n in MUX for p, x in
                  (("vce", "max"), ("vce", "min"), ("vbc", "max"))]
        spicekit.need(f, *vnames)
        wi = cmlbench.inner_read(rundir, chunks)
        inner = cmlbench.inner_judge(wi["time"], wi, devs, corner, t_from=SKIP * TCK)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"cml_ser2_tran: {exc}", file=sys.stderr)
        return 1
    if not delays["a"] or not delays["b"]:
        print("cml_ser2_tran: the patterns give no output transition to time", file=sys.stderr)
        return 1
    ones = [v for bit, _, v in got if bit]
    zeros = [v for bit, _, v in got if not bit]
    high, low = sum(ones) / len(ones), sum(zeros) / len(zeros)
    alld = delays["a"] + delays["b"]
    out = {
        "vcc": vcc,
        "bits": len(got),
        "errors": sum(1 for bit, d, _ in got if (d > 0) != bool(bit)),
        "eye_min_mv": min(abs(d) for _, d, _ in got) * 1e3,
        "delay_ps_mean": sum(alld) / len(alld) * 1e12,
        "delay_ps_max": max(alld) * 1e12,
        "delay_a_ps_mean": sum(delays["a"]) / len(delays["a"]) * 1e12,
        "delay_b_ps_mean": sum(delays["b"]) / len(delays["b"]) * 1e12,
        "transitions": len(alld),
        "y_high_v": high,
        "y_low_v": low,
        "y_cm_v": (high + low) / 2,
        "swing_mv": (high - low) * 1e3,
        "supply_ma": f["isupply"] * 1e3,
    }
    sw = [f"m{i}" for i in range(1, 7)]
    out["mux_vce_switch_max_v"] = max(f[f"vce_{n}_max"] for n in sw)
    out["mux_vce_switch_min_v"] = min(f[f"vce_{n}_min"] for n in sw)
    out["mux_vbc_switch_max_v"] = max(f[f"vbc_{n}_max"] for n in sw)
    out["mux_vce_tail_min_v"] = f["vce_m7_min"]
    out["mux_vce_tail_max_v"] = f["vce_m7_max"]
    out["mux_vbc_tail_max_v"] = f["vbc_m7_max"]
    for n in vnames:
        out[n + "_v"] = f[n]
    out["rating_vce_npn13g2_ok"] = int(out["mux_vce_switch_max_v"] <= 1.4)
    out["rating_vce_npn13g2v_ok"] = int(out["mux_vce_tail_max_v"] <= 2.2)
    out["rating_vbc_switch_ok"] = int(out["mux_vbc_switch_max_v"] <= 0.4)
    for key, v in out.items():
        print(f"{key} = {v:.4g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
