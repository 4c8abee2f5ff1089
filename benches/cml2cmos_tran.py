#!/usr/bin/env python3
"""Transient bench of cml2cmos: the 1.25 GHz L2 clock of cml_div2 to a 1.2 V CMOS clock.

Input: ip/in, an L2 clock (300 mV single-ended, 600 mVppd) at 1.25 GHz, 50 % duty, from
two complementary sources behind 50 ohm each, with 25 ps 10-90 % edges. The
L2 common mode of the corner (vcc - 0.15 V - VBE) comes from a first, operating-point run
of an npn13G2 follower at 0.5 mA with its base at the L1 common mode (the cml_buf output
follower it stands for). The sources sit at the common mode for the operating point, so
the coupling capacitors start charged as in steady state.
Load on y: the first cmos_div2 of the chain (its q loaded by the second one) and 10 fF of
wire. Sources are breakpoint-free PWL voltage sources (pwl(time) in a B source) and each
supply is an ideal source behind 0.5 ohm with 20 pF: a V source's breakpoints stall
ngspice's step control with the kit's models here (docs/failures/cmos-source-breakpoints.md).

Prints: the L2 levels used, y's duty (mean of 8 periods), the delay from the input's
differential crossing to y at vdd/2 (rising and falling), y's 10-90 % rise and fall, y's
low and high levels, the mean vdd and vcc currents of the cell (the divider excluded), and
the largest voltage across any two terminals of the cell's lv devices (the inputs reach
them only through the coupling capacitors).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
PERIOD = 800e-12
EDGE = 31.25e-12     # 0-100 % ramp: 25 ps 10-90 %
SWING = 0.3          # single-ended
T0 = 2e-9            # first edge
WARM = 8             # periods before the measured ones
MEAS = 8             # periods measured


def l2_cm(corner: str) -> float:
    """The L2 common mode at this corner: an npn13G2 follower at 0.5 mA, base at vcc - 0.15."""
    deck = "\n".join([
        f"* L2 level of corner {corner}",
        spicekit.header(corner),
        "vcc vcc 0 {vcc}",
        "vb b 0 {vcc-0.15}",
        "xq vcc b e 0 npn13G2 Nx=1",
        "ie e 0 0.5m",
        ".control",
        "op",
        "let l2cm = v(e)",
        "print l2cm",
        ".endc",
        ".end",
    ]) + "\n"
    log = spicekit.run(deck, ROOT / "build" / "work" / "cmos" / "cml2cmos" / corner, name="l2_level")
    (cm,) = spicekit.need(spicekit.figures(log), "l2cm")
    return cm


def clock(name: str, node: str, hi: float, lo: float, cm: float, n: int) -> str:
    """The clock as a breakpoint-free PWL voltage source (pwl(time) in a B source): a V
    source's PWL breakpoints stall ngspice's step control with the kit's models here
    (docs/failures/cmos-source-breakpoints.md). It starts at the common mode."""
    pts = [(0.0, cm), (T0 - EDGE / 2, cm), (T0 + EDGE / 2, hi)]
    level = hi
    for k in range(1, 2 * n):
        t = T0 + k * PERIOD / 2
        nxt = lo if level == hi else hi
        pts += [(t, level), (t + EDGE, nxt)]
        level = nxt
    pts.append((pts[-1][0] + 1e-6, level))
    return f"b{name} {node} 0 v = pwl(time, " + ", ".join(f"{t:.5e}, {v:.4f}" for t, v in pts) + ")"


def deck(corner: str, cm: float) -> str:
    c = spicekit.corner(corner)
    n = WARM + MEAS + 2
    hi, lo = cm + SWING / 2, cm - SWING / 2
    t_stop = T0 + (n - 0.5) * PERIOD
    m0 = T0 + WARM * PERIOD - PERIOD / 4   # measuring starts here
    lines = [
        f"* cml2cmos bench, corner {corner}",
        spicekit.header(corner),
        f".include {ROOT}/build/cells/cml2cmos.spice",
        f".include {ROOT}/build/cells/cmos_div2.spice",
        "* supplies: 0.5 ohm of grid and 20 pF of decoupling per rail (an ideal source",
        "* straight on the rails stalls ngspice's step control at source breakpoints here)",
        "vvdd vdds 0 {vdd}",
        "rvdd vdds vdd 0.5",
        "cvdd vdd 0 20p",
        "vvcc vccs 0 {vcc}",
        "rvcc vccs vcc 0.5",
        "cvcc vcc 0 20p",
        "vvdd1 vdd1s 0 {vdd}",
        "rvdd1 vdd1s vdd1 0.5",
        "cvdd1 vdd1 0 20p",
        clock("ip", "ipg", hi, lo, cm, n),
        clock("in", "ing", lo, hi, cm, n),
        "rip ipg ip 50",
        "rin ing in 50",
        "xdut ip in y vcc vdd 0 cml2cmos",
        "* load: the first divider of the chain (on its own supply) and 10 fF of wire",
        "xdiv1 y 0 q1 qb1 vdd1 0 cmos_div2",
        "xdiv2 q1 0 q2 qb2 vdd1 0 cmos_div2",
        "xwy y 0 cparasitic C=10f",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran 1p {t_stop:.6e} 0 2p",
        f"let half = {c['vdd']}/2",
        f"let lo10 = 0.1 * {c['vdd']}",
        f"let hi90 = 0.9 * {c['vdd']}",
        f"let l2_high_v = {hi:.4f}",
        f"let l2_low_v = {lo:.4f}",
        f"let l2_cm_v = {cm:.4f}",
        f"meas tran yr1 when v(y)=$&half rise=1 td={m0:.6e}",
        f"meas tran yf1 when v(y)=$&half fall=1 td={m0:.6e}",
        f"meas tran yrn when v(y)=$&half rise={MEAS + 1} td={m0:.6e}",
        "let per = (yrn - yr1) / " + str(MEAS),
        "let yhi = yf1 - yr1",
        "if yhi lt 0",
        "  let yhi = yhi + per",
        "end",
        # the mean high time over MEAS periods: sum of falls minus sum of rises
        "let hsum = 0",
    ]
    for k in range(1, MEAS + 1):
        lines += [f"meas tran r{k} when v(y)=$&half rise={k} td={m0:.6e}",
                  f"meas tran f{k} when v(y)=$&half fall=1 td=r{k}",
                  f"let hsum = hsum + (f{k} - r{k})"]
    lines += [
        "let y_duty_pct = 100 * hsum / " + str(MEAS) + " / per",
        "let y_freq_mhz = 1e-6 / per",
        # delay from the differential crossing to y
        f"meas tran xr when v(ip)=v(in) rise=1 td={m0:.6e}",
        "meas tran yr when v(y)=$&half rise=1 td=xr",
        f"meas tran xf when v(ip)=v(in) fall=1 td={m0:.6e}",
        "meas tran yf when v(y)=$&half fall=1 td=xf",
        "let delay_rise_ps = 1e12 * (yr - xr)",
        "let delay_fall_ps = 1e12 * (yf - xf)",
        "meas tran a10 when v(y)=$&lo10 rise=1 td=xr",
        "meas tran a90 when v(y)=$&hi90 rise=1 td=xr",
        "meas tran b90 when v(y)=$&hi90 fall=1 td=xf",
        "meas tran b10 when v(y)=$&lo10 fall=1 td=xf",
        "let y_rise_ps = 1e12 * (a90 - a10)",
        "let y_fall_ps = 1e12 * (b10 - b90)",
        f"meas tran y_max_v max v(y) from={m0:.6e} to={m0 + MEAS * PERIOD:.6e}",
        f"meas tran y_min_v min v(y) from={m0:.6e} to={m0 + MEAS * PERIOD:.6e}",
        f"meas tran idd avg i(vvdd) from={m0:.6e} to={m0 + MEAS * PERIOD:.6e}",
        f"meas tran icc avg i(vvcc) from={m0:.6e} to={m0 + MEAS * PERIOD:.6e}",
        "let vdd_current_ua = -1e6 * idd",
        "let vcc_current_ua = -1e6 * icc",
        # the largest voltage across two terminals of an lv device: every lv device is an
        # inverter between vdd and vss whose gate swings at most rail to rail, so the bound
        # is the highest node voltage (against vss or a gate at 0) or vdd minus the lowest
        # (against vdd or a gate at vdd), over the gates, the inner nodes and y
        f"meas tran gp_hi max v(xdut.gp) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran gp_lo min v(xdut.gp) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran gn_hi max v(xdut.gn) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran gn_lo min v(xdut.gn) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran op1_hi max v(xdut.op1) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran op1_lo min v(xdut.op1) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran on1_hi max v(xdut.on1) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran on1_lo min v(xdut.on1) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran op2_hi max v(xdut.op2) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran op2_lo min v(xdut.op2) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran on2_hi max v(xdut.on2) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran on2_lo min v(xdut.on2) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran yall_max max v(y) from={T0:.6e} to={t_stop:.6e}",
        f"meas tran yall_min min v(y) from={T0:.6e} to={t_stop:.6e}",
        "let node_hi = max(max(max(max(max(max(gp_hi, gn_hi), op1_hi), on1_hi), op2_hi), on2_hi), yall_max)",
        "let node_lo = min(min(min(min(min(min(gp_lo, gn_lo), op1_lo), on1_lo), op2_lo), on2_lo), yall_min)",
        f"let lv_max_v = max(node_hi, {c['vdd']} - node_lo)",
        "let gate_bias_swing_v = max(gp_hi - gp_lo, gn_hi - gn_lo)",
        "print l2_high_v l2_low_v l2_cm_v y_freq_mhz y_duty_pct delay_rise_ps delay_fall_ps",
        "print y_rise_ps y_fall_ps y_max_v y_min_v vdd_current_ua vcc_current_ua lv_max_v",
        "print gate_bias_swing_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


NEEDED = ("l2_high_v", "l2_low_v", "y_freq_mhz", "y_duty_pct", "delay_rise_ps",
          "delay_fall_ps", "y_rise_ps", "y_fall_ps", "y_max_v", "y_min_v", "vdd_current_ua",
          "vcc_current_ua", "lv_max_v", "gate_bias_swing_v")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    rundir = ROOT / "build" / "work" / "cmos" / "cml2cmos" / args.corner
    try:
        cm = l2_cm(args.corner)
        log = spicekit.run(deck(args.corner, cm), rundir, name="cml2cmos_tran")
        figs = spicekit.figures(log)
        spicekit.need(figs, *NEEDED)
    except spicekit.SpiceError as exc:
        print(f"cml2cmos_tran: {exc}", file=sys.stderr)
        return 1
    for k in NEEDED:
        print(f"{k} = {figs[k]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
