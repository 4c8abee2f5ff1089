#!/usr/bin/env python3
"""Transient bench of the cmos_div2 chain: 1.25 GHz -> 625 -> 312.5 -> 156.25 MHz.

The 1.25 GHz clock is a 0/vdd source behind 50 ohm with 50 ps 10-90 %
edges (the stage before it, cml2cmos, has its own bench). Three cmos_div2 in a
chain as in qc_tx; each output carries the load it has there:
  q1 (625 MHz)    -> the second divider's ck and ser_32to8's ck625 buffer (a cmos_ckbuf), 10 fF wire
  q2 (312.5 MHz)  -> the third divider, ser_32to8's ck312 buffer (a cmos_ckbuf), the clk312 pin to
                     the logic (a stdcell-sized inverter, 4 um of gate) and 30 fF of wire
  q3 (156.25 MHz) -> the wclk pin to the logic (the same inverter) and 30 fF of wire
  qb of each      -> 5 fF (unused in qc_tx)
Sources are breakpoint-free PWL voltage sources (pwl(time) in a B source) and the supply an
ideal source behind 0.5 ohm with 20 pF: a V source's breakpoints stall ngspice's step control
with the kit's models here (docs/failures/cmos-source-breakpoints.md).
rst (div_rst, static CMOS from the logic) is high for the first 5.4 ns, then falls with a
100 ps edge, 200 ps before a rising clock edge (ck low). A fourth divider on the same clock
has its reset released 400 ps later, while ck is high: its q must stay 0 until the next
rising edge of ck and rise on it.

Prints: the frequency and duty of each output, the clock-to-q delay of the first divider,
q under reset (largest of the three q) and qb under reset (smallest), the delay from the
first rising clock edge after the release to each q's first rise (the first divider must
toggle on that very edge; the same for the fourth divider released while ck is high), and
the mean supply current of the chain of three (its loads have their own supply).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
PERIOD = 800e-12          # 1.25 GHz
EDGE = 62.5e-12           # 0-100 % ramp of the clock source: 50 ps 10-90 %
RELEASE = 7 * PERIOD - 200e-12   # rst 50 % point: 5.4 ns, 200 ps before a rising clock edge
RELEASE_HI = RELEASE + 400e-12   # a fourth divider's rst: released while ck is high
WCLK_PERIODS = 4          # run length after the release, in 156.25 MHz periods


def source(name: str, node: str, pts: list[tuple[float, float]]) -> str:
    """A breakpoint-free PWL voltage source (pwl(time) in a B source): a V source's PWL or
    pulse breakpoints stall ngspice's step control with the kit's models here
    (docs/failures/cmos-source-breakpoints.md)."""
    pts = pts + [(pts[-1][0] + 1e-6, pts[-1][1])]
    return f"b{name} {node} 0 v = pwl(time, " + ", ".join(f"{t:.5e}, {v:.4f}" for t, v in pts) + ")"


def deck(corner: str) -> str:
    c = spicekit.corner(corner)
    t_stop = RELEASE + WCLK_PERIODS * 8 * PERIOD + 2e-9
    vdd = c["vdd"]
    ck = [(0.0, 0.0)]
    for k in range(int(t_stop / PERIOD) + 2):
        t = k * PERIOD
        ck += [(t, 0.0), (t + EDGE, vdd), (t + PERIOD / 2, vdd), (t + PERIOD / 2 + EDGE, 0.0)]
    ck = ck[1:]
    rst = [(0.0, vdd), (RELEASE - 50e-12, vdd), (RELEASE + 50e-12, 0.0)]
    rst_hi = [(0.0, vdd), (RELEASE_HI - 50e-12, vdd), (RELEASE_HI + 50e-12, 0.0)]
    lines = [
        "* cmos_div2 chain bench, corner " + corner,
        spicekit.header(corner),
        f".include {ROOT}/build/cells/cmos_div2.spice",
        f".include {ROOT}/build/cells/cmos_ckbuf.spice",
        "* supplies: 0.5 ohm of grid and 20 pF of decoupling per rail (an ideal source",
        "* straight on the rails stalls ngspice's step control at source breakpoints here)",
        "vvdd vdds 0 {vdd}",
        "rvdd vdds vdd 0.5",
        "cvdd vdd 0 20p",
        source("ck", "ckg", ck),
        "rck ckg ck1 50",
        source("rst", "rstg", rst),
        "rrst rstg rst 50",
        "x1 ck1 rst q1 qb1 vdd 0 cmos_div2",
        "x2 q1 rst q2 qb2 vdd 0 cmos_div2",
        "x3 q2 rst q3 qb3 vdd 0 cmos_div2",
        "* a fourth divider on the same clock (own supply), its reset released while ck is high",
        source("rsthi", "rsthig", rst_hi),
        "rrsthi rsthig rsthi 50",
        "vvdd4 vdd4s 0 {vdd}",
        "rvdd4 vdd4s vdd4 0.5",
        "cvdd4 vdd4 0 20p",
        "x4 ck1 rsthi q4 qb4 vdd4 0 cmos_div2",
        "xl4 q4 ck4t ck4b vdd4 0 cmos_ckbuf",
        "xw4 q4 0 cparasitic C=10f",
        "vvddl vddls 0 {vdd}",
        "rvddl vddls vddl 0.5",
        "cvddl vddl 0 20p",
        "* loads of qc_tx (own supply): ser_32to8's clock buffers (with the load of the output each uses:",
        "* 8 or 16 cmos_ser2 clock inputs and 30 fF), the logic's clock pins, wire",
        "xl1 q1 ck625t ck625b vddl 0 cmos_ckbuf",
        "xl2 q2 ck312t ck312b vddl 0 cmos_ckbuf",
        "cl1b ck625t 0 80f",
        "cl2b ck312b 0 130f",
        "xp2n p2 q2 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1",
        "xp2p p2 q2 vddl vddl sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1",
        "xp3n p3 q3 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1",
        "xp3p p3 q3 vddl vddl sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1",
        "xw1 q1 0 cparasitic C=10f",
        "xw2 q2 0 cparasitic C=30f",
        "xw3 q3 0 cparasitic C=30f",
        "xwb1 qb1 0 cparasitic C=5f",
        "xwb2 qb2 0 cparasitic C=5f",
        "xwb3 qb3 0 cparasitic C=5f",
        ".option method=gear",
        ".control",
        "set num_threads=1",
        f"tran 2p {t_stop} 0 4p",
        f"let half = {c['vdd']}/2",
    ]
    # frequency and duty: one full period of each output, well after the release
    for k, name in ((1, "q1"), (2, "q2"), (3, "q3")):
        n = 2 ** k                       # input periods per output period
        t0 = RELEASE + 2 * 8 * PERIOD    # two wclk periods after the release
        lines += [
            f"meas tran {name}_r1 when v({name})=$&half rise=1 td={t0}",
            f"meas tran {name}_f1 when v({name})=$&half fall=1 td={t0}",
            f"meas tran {name}_r2 when v({name})=$&half rise=2 td={t0}",
            f"let {name}_per = {name}_r2 - {name}_r1",
            f"let {name}_freq_mhz = 1e-6 / {name}_per",
            f"let {name}_hi = {name}_f1 - {name}_r1",
            f"if {name}_hi lt 0",
            f"  let {name}_hi = {name}_hi + {name}_per",
            "end",
            f"let {name}_duty_pct = 100 * {name}_hi / {name}_per",
            f"let {name}_expected_mhz = 1e-6 / ({n} * {PERIOD})",
            f"print {name}_freq_mhz {name}_expected_mhz {name}_duty_pct",
        ]
    lines += [
        # clock-to-q of the first divider, 50 % to 50 %, at a settled edge
        f"meas tran ckr when v(ck1)=$&half rise=1 td={RELEASE + 16 * PERIOD}",
        "meas tran q1r when v(q1)=$&half cross=1 td=ckr",
        "let ck_to_q1_ps = 1e12 * (q1r - ckr)",
        "print ck_to_q1_ps",
        # under reset: from 1 ns (the operating point settles) to 100 ps before the release
        f"meas tran q1_rst_max max v(q1) from=1n to={RELEASE - 150e-12}",
        f"meas tran q2_rst_max max v(q2) from=1n to={RELEASE - 150e-12}",
        f"meas tran q3_rst_max max v(q3) from=1n to={RELEASE - 150e-12}",
        f"meas tran qb1_rst_min min v(qb1) from=1n to={RELEASE - 150e-12}",
        f"meas tran qb2_rst_min min v(qb2) from=1n to={RELEASE - 150e-12}",
        f"meas tran qb3_rst_min min v(qb3) from=1n to={RELEASE - 150e-12}",
        "let q_reset_max_v = max(max(q1_rst_max, q2_rst_max), q3_rst_max)",
        "let qb_reset_min_v = min(min(qb1_rst_min, qb2_rst_min), qb3_rst_min)",
        "print q_reset_max_v qb_reset_min_v",
        # first edges after the release
        f"meas tran ck_first when v(ck1)=$&half rise=1 td={RELEASE}",
        f"meas tran q1_first when v(q1)=$&half rise=1 td={RELEASE}",
        f"meas tran q2_first when v(q2)=$&half rise=1 td={RELEASE}",
        f"meas tran q3_first when v(q3)=$&half rise=1 td={RELEASE}",
        f"let release_to_first_ck_ps = 1e12 * (ck_first - {RELEASE})",
        "let first_ck_to_q1_ps = 1e12 * (q1_first - ck_first)",
        "let first_q1_to_q2_ps = 1e12 * (q2_first - q1_first)",
        "let first_q2_to_q3_ps = 1e12 * (q3_first - q2_first)",
        "print release_to_first_ck_ps first_ck_to_q1_ps first_q1_to_q2_ps first_q2_to_q3_ps",
        f"meas tran q4_rst_max max v(q4) from=1n to={RELEASE_HI - 150e-12}",
        f"meas tran ck_hi_first when v(ck1)=$&half rise=1 td={RELEASE_HI}",
        f"meas tran q4_first when v(q4)=$&half rise=1 td={RELEASE_HI}",
        f"let release_hi_to_first_ck_ps = 1e12 * (ck_hi_first - {RELEASE_HI})",
        "let first_ck_to_q4_ps = 1e12 * (q4_first - ck_hi_first)",
        "print q4_rst_max release_hi_to_first_ck_ps first_ck_to_q4_ps",
        # mean supply current over whole wclk periods
        f"meas tran ivdd avg i(vvdd) from={RELEASE + 8 * PERIOD} to={RELEASE + 24 * PERIOD}",
        "let vdd_current_ua = -1e6 * ivdd",
        "print vdd_current_ua",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


NEEDED = ("q1_freq_mhz", "q2_freq_mhz", "q3_freq_mhz", "q1_duty_pct", "q2_duty_pct",
          "q3_duty_pct", "ck_to_q1_ps", "q_reset_max_v", "qb_reset_min_v",
          "first_ck_to_q1_ps", "first_q1_to_q2_ps", "first_q2_to_q3_ps",
          "release_hi_to_first_ck_ps", "first_ck_to_q4_ps", "vdd_current_ua")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    rundir = ROOT / "build" / "work" / "cmos" / "cmos_div2" / args.corner
    try:
        log = spicekit.run(deck(args.corner), rundir, name="cmos_div2_tran")
        figs = spicekit.figures(log)
        spicekit.need(figs, *NEEDED)
    except spicekit.SpiceError as exc:
        print(f"cmos_div2_tran: {exc}", file=sys.stderr)
        return 1
    for k in NEEDED + ("release_to_first_ck_ps",):
        print(f"{k} = {figs[k]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
