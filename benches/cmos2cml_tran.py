#!/usr/bin/env python3
"""Transient bench of cmos2cml: 1.25 Gb/s CMOS data to an HBT CML L1 pair.

Input a: 64 bits of PRBS7 (x^7 + x^6 + 1, seed 1111111) at 1.25 Gb/s from a 0/vdd source
behind 50 ohm with 60 ps 10-90 % edges (the edge of a cmos_ser2 output at tt), then RUNS
ones and RUNS zeros (runs of at least 16 equal symbols, as docs/architecture.md asks of
the inner-VBC check) and 1, 0, 1, 0 (--runs 0: the PRBS7 bits alone).
Bias vb: a 50 uA current source (10 Mohm in parallel: a finite output resistance) into one
tail unit (npn13G2v Nx=1 El=1 over a 2 kohm rppd), as bias_gen makes it.
Load on yp/yn: the data input of a cml_latch held transparent (its clock static at L2
levels, behind 50 ohm) and 5 fF of wire per side. The data source is a breakpoint-free PWL
voltage source (pwl(time) in a B source) and each supply an ideal source behind 0.5 ohm with
20 pF: a V source's breakpoints stall ngspice's step control with the kit's models here
(docs/failures/cmos-source-breakpoints.md).

Prints: errors over the bits compared (yp - yn sampled at the middle of each bit, the
measured delay included), the output high and low levels and the single-ended swing, the
delay from a at vdd/2 to the yp = yn crossing (smallest, largest and mean over every
transition), the 20-80 % edge of yp - yn, the tail emitter voltage (0.2 mA over 500 ohm
reads 0.1 V), each HBT's largest VCE and largest forward VBC over the run, the largest
voltage at the lv drivers' outputs (peak, and static in the middle of a run of ones), the mean vcc and vdd currents of the cell,
and lv_device_max_v: the largest |VDS|, |VGS|, |VGD| or drain-bulk voltage of any of the lv devices M1-M8 over the
run (their rating is 1.2 V + 10 %). A second deck, an operating point with vdd held at 0 V and vcc on, prints the
current the cell pushes into the dead vdd rail and the voltage of dp and dn then.
The VBC figures above are at the terminals. The inner junction (VBIC's vbc, bi to ci) of
every HBT of the cell is saved in the transient and judged after
SKIP bits per device group against the limit of the corner (benches/cmlbench.py,
INNER_GROUPS, INNER_LIMIT; an HBT in no group fails the run): vbci_cmos2cml_GROUP_max_v,
_limit_v, _margin_v (negative: over), _at_ns, the device (`vbci_cmos2cml_GROUP_device:
PATH`), vbci_margin_min_v, inner_vbc_ok; cpu_s the CPU seconds of both decks.
Usage: cmos2cml_tran.py [--corner tt] [--cells build/cells] [--rundir DIR] [--runs 16].
"""
from __future__ import annotations

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cmlbench  # noqa: E402
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
UI = 800e-12
EDGE = 75e-12        # 0-100 % ramp: 60 ps 10-90 %
T0 = 1e-9            # first bit boundary
NBITS = 64
RUNS = 16            # then RUNS ones and RUNS zeros
SKIP = 2             # bits left out of the comparison at the start


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        out.append(state >> 6 & 1)
        state = ((state << 1) | bit) & 0x7F
    return out


CELLS = ROOT / "build" / "cells"

# lv devices of the cell: (name, drain, gate, source, bulk), nodes as the deck sees them
LV = [("m1", "xdut.x", "a", "0", "0"), ("m2", "xdut.x", "a", "vdd", "vdd"),
      ("m3", "a", "vdd", "xdut.z", "0"), ("m4", "xdut.z", "0", "a", "vdd"),
      ("m5", "xdut.dp", "xdut.x", "0", "0"), ("m6", "xdut.dp", "xdut.x", "vdd", "vdd"),
      ("m7", "xdut.dn", "xdut.z", "0", "0"), ("m8", "xdut.dn", "xdut.z", "vdd", "vdd")]


def lv_lines(t_from: float, t_stop: float) -> list[str]:
    """meas lines for the largest |VDS|, |VGS|, |VGD| and |VDB| of every lv device."""
    out = ["let lv_max = 0"]

    def v(node: str) -> str:
        return "0" if node == "0" else f"v({node})"

    for name, d, g, s_, b in LV:
        for tag, p_, n_ in (("ds", d, s_), ("gs", g, s_), ("gd", g, d), ("db", d, b)):
            out += [f"let w_{name}{tag} = abs({v(p_)} - {v(n_)})",
                    f"meas tran {name}_{tag} max w_{name}{tag} from={t_from:.6e} to={t_stop:.6e}",
                    f"if {name}_{tag} gt lv_max", f"  let lv_max = {name}_{tag}", "end"]
    out.append("let lv_device_max_v = lv_max")
    return out


def off_deck(corner: str) -> str:
    """vcc on, vdd held at 0 V through 0.5 ohm: the current the cell pushes into the vdd rail."""
    lines = [f"* cmos2cml with vdd off, corner {corner}", spicekit.header(corner),
             f".include {CELLS}/cmos2cml.spice",
             "vvdd vdds 0 0", "rvdd vdds vdd 0.5", "vvcc vcc 0 {vcc}",
             "iref vcc vb 50u", "rref vcc vb 10meg",
             "xqref vb vb er 0 npn13G2v Nx=1 El=1", "xrref er 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0",
             "ra 0 a 50", "xdut a yp yn vb vcc vdd 0 cmos2cml",
             ".control", "set num_threads=1", "op",
             "let vdd_off_into_vdd_ua = 1e6 * i(vvdd)",
             "let vdd_off_dp_v = v(xdut.dp)", "let vdd_off_dn_v = v(xdut.dn)",
             "let vdd_off_vcc_ua = -1e6 * i(vvcc)",
             "print vdd_off_into_vdd_ua vdd_off_dp_v vdd_off_dn_v vdd_off_vcc_ua", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck(corner: str, runs: int = RUNS) -> tuple[str, list[int], dict, list]:
    c = spicekit.corner(corner)
    bits = prbs7(NBITS)
    if runs:
        bits += [1] * runs + [0] * runs + [1, 0, 1, 0]
    nbits = len(bits)
    vdd = c["vdd"]
    pts = [(0.0, vdd * bits[0])]
    for k in range(1, nbits):
        if bits[k] != bits[k - 1]:
            t = T0 + k * UI
            pts += [(t, vdd * bits[k - 1]), (t + EDGE, vdd * bits[k])]
    pts.append((pts[-1][0] + 1e-6, pts[-1][1]))
    # a breakpoint-free PWL voltage source (pwl(time) in a B source): a V source's PWL
    # breakpoints stall ngspice's step control with the kit's models here
    # (docs/failures/cmos-source-breakpoints.md)
    wave = "ba ag 0 v = pwl(time, " + ", ".join(f"{t:.5e}, {v:.4f}" for t, v in pts) + ")"
    t_stop = T0 + (nbits + 0.2) * UI
    t_from = T0 + SKIP * UI
    lines = [
        f"* cmos2cml bench, corner {corner}",
        spicekit.header(corner),
        f".include {CELLS}/cmos2cml.spice",
        f".include {CELLS}/cml_latch.spice",
        "* supplies: 0.5 ohm of grid and 20 pF of decoupling per rail (an ideal source",
        "* straight on the rails stalls ngspice's step control at source breakpoints here)",
        "vvdd vdds 0 {vdd}",
        "rvdd vdds vdd 0.5",
        "cvdd vdd 0 20p",
        "vvcc vccs 0 {vcc}",
        "rvcc vccs vcc 0.5",
        "cvcc vcc 0 20p",
        "vvccl vccls 0 {vcc}",
        "rvccl vccls vccl 0.5",
        "cvccl vccl 0 20p",
        "* bias: 50 uA into one tail unit",
        "iref vccl vb 50u",
        "rref vccl vb 10meg",
        "xqref vb vb er 0 npn13G2v Nx=1 El=1",
        "xrref er 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0",
        wave,
        "ra ag a 50",
        "xdut a yp yn vb vcc vdd 0 cmos2cml",
        "* load: a transparent cml_latch data input (own supply) and 5 fF per side",
        "vckp ckps 0 {vcc-0.85}",
        "vckn ckns 0 {vcc-1.15}",
        "rckp ckps ckp 50",
        "rckn ckns ckn 50",
        "xlat yp yn ckp ckn qp qn vb vccl 0 cml_latch",
        "cwp yp 0 5f",
        "cwn yn 0 5f",
        "__SAVES__",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {t_stop:.6e} 0 2p",
        "__WRDATA__",
        f"let half = {c['vdd']}/2",
        "let err = 0",
        "let dmin = 1",
        "let dmax = 0",
        "let dsum = 0",
        "let ntr = 0",
    ]
    trans = [k for k in range(SKIP, nbits) if bits[k] != bits[k - 1]]
    for k in trans:
        t = T0 + k * UI
        lines += [
            f"meas tran ta{k} when v(a)=$&half cross=1 td={t - 20e-12:.6e}",
            f"meas tran ty{k} when v(yp)=v(yn) cross=1 td=ta{k}",
            f"let d = ty{k} - ta{k}",
            "let dsum = dsum + d",
            "let ntr = ntr + 1",
            "if d lt dmin",
            "  let dmin = d",
            "end",
            "if d gt dmax",
            "  let dmax = d",
            "end",
        ]
    lines += ["let hsum = 0", "let lsum = 0", "let nh = 0", "let nl = 0"]
    for k in range(SKIP, nbits):
        lines += [
            f"let ts = {T0 + k * UI + UI / 2:.6e} + dmax",
            f"meas tran sp{k} find v(yp) at=$&ts",
            f"meas tran sn{k} find v(yn) at=$&ts",
            f"let err = err + (((sp{k} - sn{k}) gt 0) ne {bits[k]})",
        ]
        hi, lo = ("sp", "sn") if bits[k] else ("sn", "sp")
        lines += [f"let hsum = hsum + {hi}{k}", f"let lsum = lsum + {lo}{k}",
                  "let nh = nh + 1", "let nl = nl + 1"]
    k_up = next(k for k in trans if bits[k])
    k_hi = next(k for k in range(SKIP + 1, nbits - 1) if bits[k - 1] and bits[k] and bits[k + 1])
    lines += [
        "let vdiff = v(yp) - v(yn)",
        "let vce1 = v(yn) - v(xdut.ce)",
        "let vce2 = v(yp) - v(xdut.ce)",
        "let vcet = v(xdut.ce) - v(xdut.te)",
        "let vbc1 = v(xdut.bp) - v(yn)",
        "let vbc2 = v(xdut.bn) - v(yp)",
        "let vbct = v(vb) - v(xdut.ce)",
        "let out_high_v = hsum / nh",
        "let out_low_v = lsum / nl",
        "let swing_mv = 1000 * (out_high_v - out_low_v)",
        f"let vcc_v = {c['vcc']}",
        "let high_below_vcc_mv = 1000 * (vcc_v - out_high_v)",
        "let delay_min_ps = 1e12 * dmin",
        "let delay_max_ps = 1e12 * dmax",
        "let delay_mean_ps = 1e12 * dsum / ntr",
        # 20-80 % of the differential output on the first rising transition compared
        "let d20 = -0.6 * (out_high_v - out_low_v)",
        "let d80 = 0.6 * (out_high_v - out_low_v)",
        f"meas tran e20 when vdiff=$&d20 rise=1 td=ta{k_up}",
        f"meas tran e80 when vdiff=$&d80 rise=1 td=ta{k_up}",
        "let edge_2080_ps = 1e12 * (e80 - e20)",
        f"meas tran te_v avg v(xdut.te) from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vce_q1_max max vce1 from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vce_q2_max max vce2 from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vce_q1_min min vce1 from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vce_q2_min min vce2 from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vce_tail_min min vcet from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vce_tail_max max vcet from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vbc_q1_max max vbc1 from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vbc_q2_max max vbc2 from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran vbc_tail_max max vbct from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran bp_max max v(xdut.bp) from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran bp_min min v(xdut.bp) from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran dp_max max v(xdut.dp) from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran dn_max max v(xdut.dn) from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran icc avg i(vvcc) from={t_from:.6e} to={t_stop:.6e}",
        f"meas tran idd avg i(vvdd) from={t_from:.6e} to={t_stop:.6e}",
        "let vce_switch_max_v = max(vce_q1_max, vce_q2_max)",
        "let vce_switch_min_v = min(vce_q1_min, vce_q2_min)",
        "let vbc_switch_max_v = max(vbc_q1_max, vbc_q2_max)",
        "let lv_out_max_v = max(dp_max, dn_max)",
        f"meas tran lv_out_static_v find v(xdut.dp) at={T0 + k_hi * UI + UI / 2:.6e}",
        "let base_swing_v = bp_max - bp_min",
        "let vcc_current_ua = -1e6 * icc",
        "let vdd_current_ua = -1e6 * idd",
        "let bit_errors = err",   # not 'errors': spicekit reads a line starting 'error' as a failure
        f"let bits = {nbits - SKIP}",
        "print bit_errors bits out_high_v out_low_v swing_mv high_below_vcc_mv",
        "print delay_min_ps delay_max_ps delay_mean_ps edge_2080_ps te_v",
        "print vce_switch_max_v vce_switch_min_v vce_tail_min vce_tail_max vbc_switch_max_v",
        "print vbc_tail_max bp_max base_swing_v lv_out_max_v lv_out_static_v",
        "print vcc_current_ua vdd_current_ua",
    ]
    lines += lv_lines(t_from, t_stop)
    lines += [
        "print lv_device_max_v",
        ".endc",
        ".end",
    ]
    # the inner junction of every HBT of the cell (xdut)
    devs = cmlbench.inner_for_deck([CELLS / "cmos2cml.spice", CELLS / "cml_latch.spice"],
                                   lines, keep={"cmos2cml"})
    saves, wr, chunks = cmlbench.inner_wrdata(devs)
    i = lines.index("__SAVES__")
    lines[i:i + 1] = saves
    i = lines.index("__WRDATA__")
    lines[i:i + 1] = wr
    return "\n".join(lines) + "\n", bits, devs, chunks


NEEDED = ("bit_errors", "bits", "out_high_v", "out_low_v", "swing_mv", "high_below_vcc_mv",
          "delay_min_ps", "delay_max_ps", "delay_mean_ps", "edge_2080_ps", "te_v",
          "vce_switch_max_v", "vce_switch_min_v", "vce_tail_min", "vce_tail_max",
          "vbc_switch_max_v", "vbc_tail_max", "bp_max", "base_swing_v", "lv_out_max_v",
          "lv_out_static_v",
          "vcc_current_ua", "vdd_current_ua", "lv_device_max_v")
OFF = ("vdd_off_into_vdd_ua", "vdd_off_dp_v", "vdd_off_dn_v", "vdd_off_vcc_ua")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", help="folder of the leaf netlists (default build/cells)")
    ap.add_argument("--rundir", type=Path, default=None,
                    help="run folder (default build/work/cmos/cmos2cml/CORNER)")
    ap.add_argument("--runs", type=int, default=RUNS,
                    help=f"after the PRBS7 bits, a holds 1 then 0 for this many bits "
                         f"(default {RUNS}; 0: PRBS7 alone)")
    args = ap.parse_args()
    if args.runs != 0 and args.runs < 16:
        ap.error("--runs must be 0 or at least 16")
    global CELLS
    if args.cells:
        CELLS = Path(args.cells).resolve()
    rundir = args.rundir or ROOT / "build" / "work" / "cmos" / "cmos2cml" / args.corner
    try:
        text, _, devs, chunks = deck(args.corner, args.runs)
        log = spicekit.run(text, rundir, name="cmos2cml_tran")
        figs = spicekit.figures(log)
        spicekit.need(figs, *NEEDED)
        wi = cmlbench.inner_read(rundir, chunks)
        inner = cmlbench.inner_judge(wi["time"], wi, devs, args.corner, t_from=T0 + SKIP * UI)
        off = spicekit.figures(spicekit.run(off_deck(args.corner), rundir, name="cmos2cml_off"))
        spicekit.need(off, *OFF)
        figs.update(off)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"cmos2cml_tran: {exc}", file=sys.stderr)
        return 1
    print(f"errors = {figs['bit_errors']:.0f}")
    for k in NEEDED[1:] + OFF:
        print(f"{k} = {figs[k]:.4g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
