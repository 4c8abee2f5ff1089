#!/usr/bin/env python3
"""cml_buf transient bench: the clock buffer driving ten latch clock inputs at 2.5 GHz.

Input: a 2.5 GHz clock at L2 (what the previous cml_buf of the tree delivers) from
50 ohm sources with 25 ps 10-90 % edges and a 50 % duty cycle. Load on each side:
the clock inputs of ten cml_latch (data held at L1 levels) and 30 fF of wire. The
tails are biased from a 50 uA reference into one npn13G2v tail unit (2 kohm
emitter rppd) with a follower helper.

Prints: delay input crossing to output crossing (rising and falling, ps), 20-80 %
rise and fall times of op (single-ended, ps), output high, low and common mode
(the L2 levels), output duty cycle, supply current, and the largest VCE and
forward VBC of every HBT over the run. Usage: cml_buf_tran.py [--corner tt]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
from cmlbench import VBE_FOLLOWER, RAMP, BIAS  # noqa: E402

PERIOD = 400e-12
NPER = 12               # periods simulated
FIRST = 4               # first period measured (the others settle the bias)
NLOAD = 10              # latch clock inputs on the buffer


# name: (collector, base, emitter) of the buffer's HBTs: q1, q2 the pair (npn13G2v),
# q3 its tail, q4, q5 the npn13G2 followers, q6, q7 their tails (npn13G2v)
DEVICES = {
    "q1": ("x1.xn", "ip", "x1.ec"), "q2": ("x1.xp", "in", "x1.ec"),
    "q3": ("x1.ec", "vb", "x1.es"),
    "q4": ("vcc", "x1.xp", "op"), "q5": ("vcc", "x1.xn", "on"),
    "q6": ("op", "vb", "x1.esp"), "q7": ("on", "vb", "x1.esn"),
}


def deck(corner: str) -> str:
    vcc = spicekit.corner(corner)["vcc"]
    hi = vcc - VBE_FOLLOWER[corner]
    lo = hi - 0.3
    td = 200e-12 - RAMP / 2          # ip crosses upward at 200 ps + k * PERIOD
    pw = PERIOD / 2 - RAMP
    tstop = (NPER + 0.5) * PERIOD
    t0, t1 = FIRST * PERIOD, NPER * PERIOD
    cells = spicekit.ROOT / "build" / "cells"
    lines = [
        f"* cml_buf_tran: cml_buf into {NLOAD} cml_latch clock inputs and 30 fF, corner {corner}",
        spicekit.header(corner),
        f".include {cells / 'cml_buf.spice'}",
        f".include {cells / 'cml_latch.spice'}",
        "vcc vcc 0 {vcc}",
        "vmb vcc vccb 0",
        "vdl dlo 0 {vcc-0.3}",
        BIAS,
        f"vip ips 0 pulse({lo:.4f} {hi:.4f} {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {PERIOD:.4e})",
        f"vin ins 0 pulse({hi:.4f} {lo:.4f} {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {PERIOD:.4e})",
        "rip ips ip 50",
        "rin ins in 50",
        "x1 ip in op on vb vccb 0 cml_buf",
        "xwp op 0 cparasitic C=30f",
        "xwn on 0 cparasitic C=30f",
    ]
    for k in range(NLOAD):
        lines.append(f"xl{k} vcc dlo op on lq{k}p lq{k}n vb vcc 0 cml_latch")
    ctl = [
        ".control",
        "set num_threads=1",
        f"tran 0.5p {tstop:.4e} 0 1p",
        "let vi = v(ip) - v(in)",
        "let vo = v(op) - v(on)",
        f"meas tran o_high max v(op) from={t0:.4e} to={t1:.4e}",
        f"meas tran o_low min v(op) from={t0:.4e} to={t1:.4e}",
        f"meas tran on_high max v(on) from={t0:.4e} to={t1:.4e}",
        f"meas tran on_low min v(on) from={t0:.4e} to={t1:.4e}",
        f"meas tran o_avg avg v(op) from={t0:.4e} to={t1:.4e}",
        f"meas tran ibuf avg i(vmb) from={t0:.4e} to={t1:.4e}",
        "let th20 = o_low + 0.2 * (o_high - o_low)",
        "let th80 = o_low + 0.8 * (o_high - o_low)",
        "print th20 th80",
    ]
    for k in range(FIRST, NPER):
        ta = k * PERIOD + 100e-12    # 100 ps before the upward input crossing
        ctl += [
            f"meas tran tir{k} when vi=0 rise=1 td={ta:.4e}",
            f"meas tran tor{k} when vo=0 rise=1 td={ta:.4e}",
            f"meas tran tif{k} when vi=0 fall=1 td={ta:.4e}",
            f"meas tran tof{k} when vo=0 fall=1 td={ta:.4e}",
            f"meas tran tr20_{k} when v(op)=$&th20 rise=1 td={ta:.4e}",
            f"meas tran tr80_{k} when v(op)=$&th80 rise=1 td={ta:.4e}",
            f"meas tran tf80_{k} when v(op)=$&th80 fall=1 td={ta:.4e}",
            f"meas tran tf20_{k} when v(op)=$&th20 fall=1 td={ta:.4e}",
        ]
    for name, (c, b, e) in DEVICES.items():
        ctl += [
            f"let vce_{name} = v({c}) - v({e})",
            f"let vbc_{name} = v({b}) - v({c})",
            f"meas tran vce_{name}_max max vce_{name} from={t0:.4e} to={t1:.4e}",
            f"meas tran vce_{name}_min min vce_{name} from={t0:.4e} to={t1:.4e}",
            f"meas tran vbc_{name}_max max vbc_{name} from={t0:.4e} to={t1:.4e}",
        ]
    ctl += [
        "print " + " ".join(f"{p}_{n}_{s}" for n in DEVICES for p, s in
                            (("vce", "max"), ("vce", "min"), ("vbc", "max"))),
        "print o_high o_low on_high on_low o_avg ibuf",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + ctl) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    rundir = spicekit.ROOT / "build" / "work" / "cml_buf" / args.corner
    names = [f"{p}_{n}_{s}" for n in DEVICES for p, s in
             (("vce", "max"), ("vce", "min"), ("vbc", "max"))]
    try:
        log = spicekit.run(deck(args.corner), rundir, "cml_buf_tran")
        f = spicekit.figures(log)
        per = {}
        for key in ("tir", "tor", "tif", "tof", "tr20_", "tr80_", "tf80_", "tf20_"):
            per[key] = spicekit.need(f, *[f"{key}{k}" for k in range(FIRST, NPER)])
        spicekit.need(f, "o_high", "o_low", "on_high", "on_low", "o_avg", "ibuf", *names)
    except spicekit.SpiceError as exc:
        print(f"cml_buf_tran: {exc}", file=sys.stderr)
        return 1

    def mean(a, b):
        return sum(y - x for x, y in zip(per[a], per[b])) / len(per[a]) * 1e12

    # Output duty: high time of vo over its period, from successive rising crossings.
    highs = [tf - tr for tr, tf in zip(per["tor"], per["tof"])]
    periods = [b - a for a, b in zip(per["tor"], per["tor"][1:])]
    pmean = sum(periods) / len(periods)
    out = {
        "vcc": spicekit.corner(args.corner)["vcc"],
        "delay_rise_ps": mean("tir", "tor"),
        "delay_fall_ps": mean("tif", "tof"),
        "rise_20_80_ps": mean("tr20_", "tr80_"),
        "fall_80_20_ps": mean("tf80_", "tf20_"),
        "out_high_v": f["o_high"],
        "out_low_v": f["o_low"],
        "out_cm_v": (f["o_high"] + f["o_low"]) / 2,
        "out_avg_v": f["o_avg"],
        "swing_mv": (f["o_high"] - f["o_low"]) * 1e3,
        "swing_n_mv": (f["on_high"] - f["on_low"]) * 1e3,
        "period_ps": pmean * 1e12,
        "duty_in_pct": 50.0,
        "duty_out_pct": sum(highs) / len(highs) / pmean * 100,
        "supply_ma": f["ibuf"] * 1e3,
        "loads": NLOAD,
    }
    for n in names:
        out[n + "_v"] = f[n]
    # q4, q5 (followers) are npn13G2; the pair q1, q2 and the tails are npn13G2v.
    out["vce_npn13g2_max_v"] = max(f[f"vce_{q}_max"] for q in ("q4", "q5"))
    out["vbc_switch_max_v"] = max(f[f"vbc_{q}_max"] for q in ("q1", "q2"))
    out["vce_npn13g2v_max_v"] = max(f[f"vce_{q}_max"] for q in ("q1", "q2", "q3", "q6", "q7"))
    out["rating_vce_npn13g2_ok"] = int(out["vce_npn13g2_max_v"] <= 1.4)
    out["rating_vce_npn13g2v_ok"] = int(out["vce_npn13g2v_max_v"] <= 2.2)
    out["rating_vbc_switch_ok"] = int(out["vbc_switch_max_v"] <= 0.4)
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
