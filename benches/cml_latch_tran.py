#!/usr/bin/env python3
"""cml_latch transient bench: two latches as a master-slave flip-flop, loaded by a third.

Clock 2.5 GHz (period 400 ps) at L2 from 50 ohm sources, 25 ps 10-90 % edges;
data 2.5 Gb/s at L1 from 50 ohm sources, 25 ps edges, a seeded random pattern.
The master (x1) is transparent while ck is low, the slave (x2, the latch under
test) while ck is high; x3, a latch on the opposite phase, is the slave's load,
and every latch output carries 5 fF of wire. Data changes 100 ps after each
falling clock edge (100 ps before the master closes), so the master shows d-to-q
and the slave clock-to-q. The tails are biased from a 50 uA reference into the
same npn13G2v unit as the tails (2 kohm emitter rppd) with a follower helper.

Prints: tail current, clock-to-q and d-to-q delays (ps), the slave's output
high, low and swing (single-ended), and the largest VCE and forward VBC of each
HBT of the slave over the run, with the check against the ratings of
docs/architecture.md. Usage: cml_latch_tran.py [--corner tt]
"""
from __future__ import annotations

import argparse
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
from cmlbench import VBE_FOLLOWER, RAMP, BIAS, pwl  # noqa: E402

PERIOD = 400e-12        # 2.5 GHz clock, one data bit per period
NBITS = 24
SEED = 11
SKIP = 3                # bits left out of the figures while the flip-flop fills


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


def deck(corner: str, bits: list[int]) -> tuple[str, list[int], list[int]]:
    vcc = spicekit.corner(corner)["vcc"]
    ck_hi = vcc - VBE_FOLLOWER[corner]
    ck_lo = ck_hi - 0.3
    d_hi, d_lo = vcc, vcc - 0.3
    tstop = (NBITS + 1) * PERIOD
    # ckp rises through its mid-level at 200 ps + k * PERIOD and falls at 400 ps + k * PERIOD.
    td = 200e-12 - RAMP / 2
    pw = PERIOD / 2 - RAMP
    dp, dn = data_pwl(bits, d_hi, d_lo, 100e-12)
    lines = [
        f"* cml_latch_tran: master-slave flip-flop of cml_latch at 2.5 GHz, corner {corner}",
        spicekit.header(corner),
        f".include {spicekit.ROOT / 'build' / 'cells' / 'cml_latch.spice'}",
        "vcc vcc 0 {vcc}",
        "vm1 vcc vcc1 0",
        "vm2 vcc vcc2 0",
        "vm3 vcc vcc3 0",
        BIAS,
        f"vckp ckps 0 pulse({ck_lo:.4f} {ck_hi:.4f} {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {PERIOD:.4e})",
        f"vckn ckns 0 pulse({ck_hi:.4f} {ck_lo:.4f} {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {PERIOD:.4e})",
        "rckp ckps ckp 50",
        "rckn ckns ckn 50",
        f"vdp dps 0 pwl({dp})",
        f"vdn dns 0 pwl({dn})",
        "rdp dps dp 50",
        "rdn dns dn 50",
        "x1 dp dn ckn ckp mp mn vb vcc1 0 cml_latch",
        "x2 mp mn ckp ckn qp qn vb vcc2 0 cml_latch",
        "x3 qp qn ckn ckp lp ln vb vcc3 0 cml_latch",
    ]
    for k, net in enumerate(["mp", "mn", "qp", "qn", "lp", "ln"]):
        lines.append(f"xw{k} {net} 0 cparasitic C=5f")
    # Figures: op point, then delays of every edge where the output changes.
    t_from = SKIP * PERIOD
    ctl = [
        ".control",
        "set num_threads=1",
        "op",
        "let itail_dc = i(vm2)",
        "print itail_dc",
        f"tran 0.5p {tstop:.4e} 0 1p",
        "let vdin = v(dp) - v(dn)",
        "let vm = v(mp) - v(mn)",
        "let vck = v(ckp) - v(ckn)",
        "let vq = v(qp) - v(qn)",
    ]
    ck_edges, d_edges = [], []
    for k in range(SKIP, NBITS):
        if bits[k] != bits[k - 1]:
            t_d = 100e-12 + k * PERIOD          # data crossing, master transparent
            t_c = 200e-12 + k * PERIOD          # rising clock crossing, slave opens
            ctl += [
                f"meas tran tdin{k} when vdin=0 cross=1 td={t_d - 50e-12:.4e}",
                f"meas tran tmq{k} when vm=0 cross=1 td={t_d - 50e-12:.4e}",
                f"meas tran tck{k} when vck=0 rise=1 td={t_c - 50e-12:.4e}",
                f"meas tran tsq{k} when vq=0 cross=1 td={t_c - 50e-12:.4e}",
            ]
            ck_edges.append(k)
            d_edges.append(k)
    for k in range(SKIP, NBITS):
        t_s = (k + 1) * PERIOD - 30e-12     # settled: 170 ps after the slave opened
        ctl += [f"meas tran sqp{k} find v(qp) at={t_s:.4e}",
                f"meas tran sqd{k} find vq at={t_s:.4e}"]
    devices = {  # name: (collector, base, emitter) in the slave x2
        "q1": ("qn", "mp", "x2.et"), "q2": ("qp", "mn", "x2.et"),
        "q3": ("qn", "qp", "x2.eh"), "q4": ("qp", "qn", "x2.eh"),
        "q5": ("x2.et", "ckp", "x2.ec"), "q6": ("x2.eh", "ckn", "x2.ec"),
        "q7": ("x2.ec", "vb", "x2.es"),
    }
    for name, (c, b, e) in devices.items():
        ctl += [
            f"let vce_{name} = v({c}) - v({e})",
            f"let vbc_{name} = v({b}) - v({c})",
            f"meas tran vce_{name}_max max vce_{name} from={t_from:.4e} to={tstop:.4e}",
            f"meas tran vce_{name}_min min vce_{name} from={t_from:.4e} to={tstop:.4e}",
            f"meas tran vbc_{name}_max max vbc_{name} from={t_from:.4e} to={tstop:.4e}",
        ]
    ctl += [
        f"meas tran q_high max v(qp) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran q_low min v(qp) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran m_high max v(mp) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran m_low min v(mp) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran itail_avg avg i(vm2) from={t_from:.4e} to={tstop:.4e}",
        f"meas tran vtail_e avg v(x2.es) from={t_from:.4e} to={tstop:.4e}",
        "print " + " ".join(f"{p}_{n}_{s}" for n in devices for p, s in
                            (("vce", "max"), ("vce", "min"), ("vbc", "max"))),
        "print q_high q_low m_high m_low itail_avg vtail_e",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + ctl) + "\n", ck_edges, d_edges


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    rng = random.Random(SEED)
    bits = [rng.randint(0, 1) for _ in range(NBITS)]
    text, ck_edges, d_edges = deck(args.corner, bits)
    rundir = spicekit.ROOT / "build" / "work" / "cml_latch" / args.corner
    try:
        log = spicekit.run(text, rundir, "cml_latch_tran")
        f = spicekit.figures(log)
        if not ck_edges:
            raise spicekit.SpiceError("the pattern has no transition to time")
        ckq = [q - c for q, c in (spicekit.need(f, f"tsq{k}", f"tck{k}") for k in ck_edges)]
        dq = [q - d for q, d in (spicekit.need(f, f"tmq{k}", f"tdin{k}") for k in d_edges)]
        names = [f"{p}_{q}_{s}" for q in ("q1", "q2", "q3", "q4", "q5", "q6", "q7")
                 for p, s in (("vce", "max"), ("vce", "min"), ("vbc", "max"))]
        samples = [(bits[k], *spicekit.need(f, f"sqp{k}", f"sqd{k}")) for k in range(SKIP, NBITS)]
        spicekit.need(f, "q_high", "q_low", "m_high", "m_low", "itail_avg", "itail_dc", *names)
    except spicekit.SpiceError as exc:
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
        "tail_ua_dc": f["itail_dc"] * 1e6,
        "tail_ua_avg": f["itail_avg"] * 1e6,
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
        "q_cm_v": (high + low) / 2,
        "swing_mv": (high - low) * 1e3,
        "q_peak_max_v": f["q_high"],
        "q_peak_min_v": f["q_low"],
        "master_peak_swing_mv": (f["m_high"] - f["m_low"]) * 1e3,
    }
    sw = [f[f"vce_q{i}_max"] for i in range(1, 7)]
    out["vce_switch_max_v"] = max(sw)
    out["vce_switch_min_v"] = min(f[f"vce_q{i}_min"] for i in range(1, 7))
    out["vbc_switch_max_v"] = max(f[f"vbc_q{i}_max"] for i in range(1, 7))
    out["vce_tail_max_v"] = f["vce_q7_max"]
    out["vce_tail_min_v"] = f["vce_q7_min"]
    out["vbc_tail_max_v"] = f["vbc_q7_max"]
    for n in names:
        out[n + "_v"] = f[n]
    # Ratings (docs/architecture.md): npn13G2 VCE <= 1.4 V, npn13G2v VCE <= 2.2 V,
    # forward VBC of a switching npn13G2 <= 0.4 V; 0.4 mA in one npn13G2 emitter (3 mA),
    # 50 uA per 1 um npn13G2v unit (0.5 mA per um).
    out["rating_vce_npn13g2_ok"] = int(out["vce_switch_max_v"] <= 1.4)
    out["rating_vce_npn13g2v_ok"] = int(out["vce_tail_max_v"] <= 2.2)
    out["rating_vbc_switch_ok"] = int(out["vbc_switch_max_v"] <= 0.4)
    out["rating_current_ok"] = int(out["tail_ua_avg"] <= 3000 and out["tail_ua_avg"] / 8 <= 500)
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
