#!/usr/bin/env python3
"""Transient bench of ffe_driver: swing, de-emphasis, edges, currents and device voltages.

The three taps come from 50 ohm sources at L1 levels (high vcc, low vcc - 0.3 V)
with 25 ps 10-90 % edges: main is a seeded PRBS7 at 10 Gb/s, pre the same data
advanced by 1 UI (pre carries the bit after main) and post the same data delayed
by 1 UI (the bit before). The FFE codes are static: vdd or vss through 1 kohm.
Each output drives a pad_esd and then 50 ohm to vcc with 180 fF, an ideal
termination standing for the channel. The tail bias vb comes from a stand-in for
bias_gen built of the kit's devices: a 50 uA reference with a finite output
resistance into one tail unit (npn13G2v Nx=1 El=1 over 2 kohm of rppd) with an
npn13G2v emitter follower as beta helper driving the vb line.

Four runs per corner, one after the other, each in its own folder under
build/work/ffe_driver/<corner>/:
  ffe_off     pre = 0, post = 0
  post6       pre = 0, post = 6 (main 10), 12.0 dB nominal
  pre2post4   pre = 2, post = 4 (main 10), 12.0 dB nominal
  post7       pre = 0, post = 7 (main 9), 18.1 dB nominal: the largest setting that
              leaves a run level (post = 8 and above, saturated at 8, cancels it)

Bits are classified by the sequence sent: a run bit equals both neighbours, an
isolated bit differs from both. The settled level of a class is the average of
the differential output over the end of each of its bits (from 55 % to 80 % of
a UI after the output crossing, before the next edge begins), high bits minus
low bits, in mVppd. De-emphasis is 20 log10(isolated / run): a bit between two opposite bits
gets all 16 units, a run bit 16 - 2 (pre + post).

Printed (ngspice measures, echoed as `name = number`):
  swing_mvppd            settled run levels with the FFE off (mVppd)
  deemph_min_db          de-emphasis with both codes 0 (0 dB expected)
  deemph_db              de-emphasis at post = 6, pre = 0 (12 dB nominal)
  deemph_pre2post4_db    de-emphasis at pre = 2, post = 4 (12 dB nominal)
  deemph_max_db          de-emphasis at post = 7, pre = 0 (18 dB nominal)
  trans_mvppd_S, steady_mvppd_S, first_mvppd_S, last_mvppd_S
                         isolated, run, first-after-change and last-before-change levels
  edge_rise_ps, edge_fall_ps   10-90 % of the differential pad voltage, FFE off
  tpd_ps_S               main input crossing to pad crossing
  vin_hi_v, vin_lo_v     mainp at the driver's port, run bits, FFE off
  vout_hi_v, vout_lo_v   txp at the pad, run bits, FFE off
  icc_ma_S, idd_ua_S     average current from vcc and from vdd
  vce_max_q_S, vce_min_qon_S, vbc_max_qon_S   npn13G2 of the pairs (qon: the pairs switched on)
  vce_max_qt_S, vce_min_qt_S                  npn13G2v of the tails (always on)
  vds_max_sw_S                                hv nmos steering switches
(S is the run's name.) Exits non-zero when ngspice fails or a figure is missing.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
UI = 100e-12            # 10 Gb/s
EDGE_FULL = 25e-12 / 0.8  # a linear ramp whose 10-90 % is 25 ps
T0 = 300e-12            # first bit boundary; before it the first bit holds
NBITS = 72              # bits sent per run
SKIP = 6                # bits left out of the level averages at the start
SEED = 0x5B             # PRBS7 start state (fixed)
TSTEP = 1e-12           # maximum time step
WIN = (0.55, 0.80)      # level window: fractions of a UI after the output crossing
RUNS = (("ffe_off", 0, 0), ("post6", 0, 6), ("pre2post4", 2, 4), ("post7", 0, 7))
UNITS = 16


def prbs7(seed: int, n: int) -> list[int]:
    """n bits of the PRBS7 x^7 + x^6 + 1 from a non-zero 7-bit state."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 state must be non-zero")
    out = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        out.append(new)
    return out


def pwl(bits: list[int], low: float, high: float) -> str:
    """PWL text: one value per bit, linear edges centred on the bit boundaries."""
    h = EDGE_FULL / 2
    val = [high if b else low for b in bits]
    pts = [(0.0, val[0])]
    for k in range(1, len(val)):
        if val[k] != val[k - 1]:
            tb = T0 + k * UI
            pts += [(tb - h, val[k - 1]), (tb + h, val[k])]
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in pts)


def on_alt(k: int, pre: int, post: int) -> bool:
    """Unit k is on its pre (k < 8) or post (k >= 8) pair: the decoder's rule."""
    return k < min(pre, 8) if k < 8 else (k - 8) < min(post, 8)


def deck(corner: str, run: str, pre: int, post: int) -> str:
    cells = ROOT / "build" / "cells"
    for cell in ("ffe_driver", "pad_esd"):
        if not (cells / f"{cell}.spice").is_file():
            raise spicekit.SpiceError(f"build/cells/{cell}.spice is missing: run make first")
    seq = prbs7(SEED, NBITS + 2)
    main = seq[1:NBITS + 1]
    pre_b = seq[2:NBITS + 2]   # the bit after main's
    post_b = seq[0:NBITS]      # the bit before main's
    code = {f"ffe_pre{i}": (pre >> i) & 1 for i in range(4)}
    code |= {f"ffe_post{i}": (post >> i) & 1 for i in range(4)}
    tstop = T0 + NBITS * UI

    lines = [f"* ffe_driver transient, corner {corner}, run {run}: pre {pre} post {post}",
             spicekit.header(corner, esd=True),
             f".include {cells / 'ffe_driver.spice'}",
             f".include {cells / 'pad_esd.spice'}",
             "",
             "* supplies: vcc for the driver and terminations, its own vcc for the bias stand-in",
             "vvcc vcc 0 {vcc}",
             "vvccb vccb 0 {vcc}",
             "vvdd vdd 0 {vdd}",
             "vl1 l1ref 0 {vcc}",
             "",
             "* bias_gen stand-in: 50 uA reference (20 Mohm output resistance) into a tail unit,",
             "* npn13G2v follower as beta helper, 20 kohm rppd pull-down on vb",
             "iref vccb nref 50u",
             "rref vccb nref 20meg",
             "xqref nref vb eref 0 npn13G2v Nx=1 El=1",
             "xrref eref 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0",
             "xqhelp vccb nref vb 0 npn13G2v Nx=1 El=1",
             "xrhelp vb 0 0 rppd w=0.5e-6 l=36e-6 m=1 b=0",
             "",
             "* taps at L1 from 50 ohm sources, 25 ps 10-90 edges"]
    for tap, bits in (("main", main), ("pre", pre_b), ("post", post_b)):
        inv = [1 - b for b in bits]
        lines += [f"v{tap}p s{tap}p l1ref pwl({pwl(bits, -0.3, 0.0)})",
                  f"r{tap}p s{tap}p {tap}p 50",
                  f"v{tap}n s{tap}n l1ref pwl({pwl(inv, -0.3, 0.0)})",
                  f"r{tap}n s{tap}n {tap}n 50"]
    lines += ["", "* static codes: vdd or vss through 1 kohm"]
    for name, bit in code.items():
        lines += [f"vk{name} k{name} 0 {'{vdd}' if bit else '0'}", f"rk{name} k{name} {name} 1k"]
    lines += ["",
              "xdrv prep pren mainp mainn postp postn ffe_pre0 ffe_pre1 ffe_pre2 ffe_pre3",
              "+ ffe_post0 ffe_post1 ffe_post2 ffe_post3 txp txn vb vcc vdd 0 ffe_driver",
              "xpadp txp vcc 0 pad_esd",
              "xpadn txn vcc 0 pad_esd",
              "* far end standing for the channel: 50 ohm to vcc and 180 fF per side",
              "rfp txp vcc 50",
              "cfp txp 0 180f",
              "rfn txn vcc 50",
              "cfn txn 0 180f",
              "",
              ".option reltol=1e-3 abstol=1e-12 vntol=1e-6",
              ".control",
              "set num_threads=1"]
    save = ["v(txp)", "v(txn)", "v(mainp)", "v(mainn)", "v(prep)", "v(pren)", "v(postp)",
            "v(postn)", "v(vb)", "i(vvcc)", "i(vvdd)"]
    for k in range(UNITS):
        save += [f"v(xdrv.{n}{k})" for n in ("em", "ea", "tc", "te")]
    lines += ["save " + " ".join(save),
              f"tran {TSTEP:.3e} {tstop:.4e} 0 {TSTEP:.3e}",
              "let vd = v(txp) - v(txn)",
              "let vi = v(mainp) - v(mainn)"]

    # delay: main input crossing to pad crossing at the first change between two runs
    step = next(k for k in range(SKIP + 2, NBITS - 3)
                if main[k - 2] == main[k - 1] != main[k] == main[k + 1])
    tdir = "rise" if main[step] else "fall"
    tb = T0 + step * UI
    lines += [f"meas tran tpd trig vi val=0 {tdir}=1 td={tb - UI / 2:.4e} "
              f"targ vd val=0 {tdir}=1 td={tb - UI / 2:.4e}",
              "let dly = tpd",
              "let dlyps = tpd * 1e12",
              f"echo \"tpd_ps_{run} = $&dlyps\""]

    classes: dict[str, list[int]] = {"trans": [], "steady": [], "first": [], "last": []}
    for k in range(SKIP, NBITS - 1):
        prev, cur, nxt = main[k - 1], main[k], main[k + 1]
        if prev != cur and nxt != cur:
            classes["trans"].append(k)
        elif prev == cur == nxt:
            classes["steady"].append(k)
        elif prev != cur:
            classes["first"].append(k)
        else:
            classes["last"].append(k)
    for cls, ks in classes.items():
        hi = [k for k in ks if main[k]]
        lo = [k for k in ks if not main[k]]
        if not hi or not lo:
            raise spicekit.SpiceError(f"the sequence has no {cls} bit of both values")
        for pol, group in (("h", hi), ("l", lo)):
            lines.append(f"let {cls}{pol} = 0")
            for k in group:
                start = T0 + k * UI
                lines += [f"let wa = {start + WIN[0] * UI:.4e} + dly",
                          f"let wb = {start + WIN[1] * UI:.4e} + dly",
                          f"meas tran m{k} avg vd from=$&wa to=$&wb",
                          f"let {cls}{pol} = {cls}{pol} + m{k}"]
            lines.append(f"let {cls}{pol} = {cls}{pol} / {len(group)}")
        lines += [f"let {cls}pp = ({cls}h - {cls}l) * 1e3",
                  f"echo \"{cls}_mvppd_{run} = $&{cls}pp\""]
    lines += ["let dedb = 20 * log10(transpp / steadypp)"]
    if run == "ffe_off":
        lines += ["echo \"swing_mvppd = $&steadypp\"", "echo \"deemph_min_db = $&dedb\""]
    elif run == "post6":
        lines += ["echo \"deemph_db = $&dedb\""]
    elif run == "post7":
        lines += ["echo \"deemph_max_db = $&dedb\""]
    else:
        lines += [f"echo \"deemph_{run}_db = $&dedb\""]

    if run == "ffe_off":
        # settled single-ended levels at the input port and at the pad, run bits
        hk = next(k for k in classes["steady"] if main[k])
        lk = next(k for k in classes["steady"] if not main[k])
        for sig, name in (("v(mainp)", "vin"), ("v(txp)", "vout")):
            for pol, k in (("hi", hk), ("lo", lk)):
                start = T0 + k * UI
                lines += [f"let wa = {start + WIN[0] * UI:.4e} + dly",
                          f"let wb = {start + WIN[1] * UI:.4e} + dly",
                          f"meas tran {name}{pol} avg {sig} from=$&wa to=$&wb",
                          f"echo \"{name}_{pol}_v = $&{name}{pol}\""]
        # 10-90 % edges of the pad pair between settled runs
        rise = next(k for k in range(SKIP + 2, NBITS - 3)
                    if main[k - 2] == main[k - 1] == 0 and main[k] == main[k + 1] == 1)
        fall = next(k for k in range(SKIP + 2, NBITS - 3)
                    if main[k - 2] == main[k - 1] == 1 and main[k] == main[k + 1] == 0)
        lines += ["let v10 = steadyl + 0.1 * (steadyh - steadyl)",
                  "let v90 = steadyl + 0.9 * (steadyh - steadyl)",
                  f"meas tran trr trig vd val=$&v10 rise=1 td={T0 + rise * UI - UI / 2:.4e} "
                  f"targ vd val=$&v90 rise=1 td={T0 + rise * UI - UI / 2:.4e}",
                  f"meas tran tff trig vd val=$&v90 fall=1 td={T0 + fall * UI - UI / 2:.4e} "
                  f"targ vd val=$&v10 fall=1 td={T0 + fall * UI - UI / 2:.4e}",
                  "let trps = trr * 1e12", "let tfps = tff * 1e12",
                  "echo \"edge_rise_ps = $&trps\"", "echo \"edge_fall_ps = $&tfps\""]

    t_a, t_b = T0 + SKIP * UI, tstop
    lines += [f"meas tran icc avg i(vvcc) from={t_a:.4e} to={t_b:.4e}",
              f"meas tran idd avg i(vvdd) from={t_a:.4e} to={t_b:.4e}",
              "let iccma = -icc * 1e3", "let iddua = -idd * 1e6"]
    lines += [f"echo \"icc_ma_{run} = $&iccma\"", f"echo \"idd_ua_{run} = $&iddua\""]

    # device voltages over the run: every pair transistor and tail of the 16 units
    lines += ["let vcemax = -10", "let vceminon = 10", "let vbcmaxon = -10",
              "let vtmax = -10", "let vtmin = 10", "let vswmax = -10"]

    def track(expr: str, label: str, worst: str, kind: str) -> None:
        lines.append(f"let x = {expr}")
        lines.append(f"meas tran {label} {kind} x from={t_a:.4e} to={t_b:.4e}")
        cmp = ">" if kind == "max" else "<"
        lines.extend([f"if {label} {cmp} {worst}", f"let {worst} = {label}", "end"])

    for k in range(UNITS):
        alt = on_alt(k, pre, post)
        em, ea, tc, te = (f"v(xdrv.{n}{k})" for n in ("em", "ea", "tc", "te"))
        altp, altn = ("v(postp)", "v(postn)") if k >= 8 else ("v(prep)", "v(pren)")
        pairs = [(f"v(txn) - {em}", f"v(mainp) - v(txn)", not alt),
                 (f"v(txp) - {em}", f"v(mainn) - v(txp)", not alt),
                 (f"v(txp) - {ea}", f"{altp} - v(txp)", alt),
                 (f"v(txn) - {ea}", f"{altn} - v(txn)", alt)]
        for j, (vce, vbc, on) in enumerate(pairs):
            track(vce, f"qx{k}_{j}", "vcemax", "max")
            if on:
                track(vce, f"qn{k}_{j}", "vceminon", "min")
                track(vbc, f"qb{k}_{j}", "vbcmaxon", "max")
        track(f"{tc} - {te}", f"tx{k}", "vtmax", "max")
        track(f"{tc} - {te}", f"tn{k}", "vtmin", "min")
        track(f"{em} - {tc}", f"sm{k}", "vswmax", "max")
        track(f"{ea} - {tc}", f"sa{k}", "vswmax", "max")
    lines += [f"echo \"vce_max_q_{run} = $&vcemax\"",
              f"echo \"vce_min_qon_{run} = $&vceminon\"",
              f"echo \"vbc_max_qon_{run} = $&vbcmaxon\"",
              f"echo \"vce_max_qt_{run} = $&vtmax\"",
              f"echo \"vce_min_qt_{run} = $&vtmin\"",
              f"echo \"vds_max_sw_{run} = $&vswmax\"",
              ".endc", ".end", ""]
    return "\n".join(lines)


def figure_names(run: str) -> list[str]:
    names = [f"{c}_mvppd_{run}" for c in ("trans", "steady", "first", "last")]
    names += [f"tpd_ps_{run}", f"icc_ma_{run}", f"idd_ua_{run}", f"vce_max_q_{run}",
              f"vce_min_qon_{run}", f"vbc_max_qon_{run}", f"vce_max_qt_{run}",
              f"vce_min_qt_{run}", f"vds_max_sw_{run}"]
    if run == "ffe_off":
        names = ["swing_mvppd", "deemph_min_db", "edge_rise_ps", "edge_fall_ps",
                 "vin_hi_v", "vin_lo_v", "vout_hi_v", "vout_lo_v"] + names
    elif run == "post6":
        names = ["deemph_db"] + names
    elif run == "post7":
        names = ["deemph_max_db"] + names
    else:
        names = [f"deemph_{run}_db"] + names
    return names


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    print(f"corner = {args.corner}")
    print(f"bits_per_run = {NBITS}")
    try:
        for run, pre, post in RUNS:
            rundir = ROOT / "build" / "work" / "ffe_driver" / args.corner / run
            log = spicekit.run(deck(args.corner, run, pre, post), rundir, name="ffe_driver_tran")
            if "failed" in log:
                raise spicekit.SpiceError(f"a measure failed in {rundir / 'ffe_driver_tran.log'}")
            names = figure_names(run)
            values = spicekit.need(spicekit.figures(log), *names)
            for name, value in zip(names, values):
                print(f"{name} = {value:.4g}", flush=True)
    except spicekit.SpiceError as exc:
        print(f"ffe_driver_tran: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
