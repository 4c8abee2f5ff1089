#!/usr/bin/env python3
"""bias_gen operating point: the three tail-bias lines under a realistic load.

The deck feeds pin iref from a 50 uA current source with a finite output
resistance (5 Mohm to vcc), drives en from a 1.2 V CMOS-level source through
1 kohm, and loads each of vb_clk, vb_dat and vb_drv with
  - a test tail of 8 units (npn13G2v m=8 over 8 parallel 2 kohm rppd, 250 ohm),
    collector held at 1.0 V,
  - a test tail of 20 units (m=20 over 100 ohm), collector held at 1.0 V,
  - a dummy load of 1000 real units (m=1000 over 2 ohm), collectors at 1.2 V,
    which draws the base current of about 1000 tails.
It prints, at the corner given by --corner:
  unit_tail_ua      per-unit current of the test tail farthest from 50 uA
  u8_<line>_ua, u20_<line>_ua   per-unit current of each test tail
  vb_<line>         each line, and vbm (the master line inside bias_gen)
  iref_ua           the current that actually enters pin iref
  ibias_ma          supply current of bias_gen alone (its own vcc source)
  vce_max           highest VCE of an npn13G2v inside bias_gen (rating 2.2 V)
  en-off figures    the same lines and tails with en at 0 V
  start-up figures  from a transient of en rising at 100 ns: time for every line
                    to come within 1 mV of its final value, and the largest overshoot
  pump figures      from 3.0 us the dummy loads' collectors dip by 100 mV every
                    100 ps (a pair's common emitter at each crossover, reaching the
                    line through the Cbc of 1000 tails): shift of each line's mean
                    over 3.5-3.6 us from its settled value, and its ripple.
Exits non-zero when ngspice fails or a figure is missing.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LINES = ("clk", "dat", "drv")
UNIT_R = "w=1e-6 l=7.5e-6 b=0"   # the 2 kohm unit emitter resistor of bias_gen
N_VCE = 2                        # VCEs printed: QR and QF


def deck(corner: str) -> str:
    d = [f"* bias_gen operating point, corner {corner}", spicekit.header(corner),
         f".include {ROOT / 'build' / 'cells' / 'bias_gen.spice'}",
         "vccbg vccbg 0 {vcc}",           # bias_gen's own supply (its current is measured)
         "vccl vccl 0 {vcc}",             # supply of the reference source
         # collectors of the dummy loads; in the transient they dip by 100 mV every
         # 100 ps from 3.0 us on, as the common emitters of pairs do at each crossover
         "vcd vcd 0 dc 1.2 pulse(1.2 1.1 3u 20p 20p 10p 100p)",
         "ven enr 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})",
         "ren enr en 1k",
         # reference: 50 uA with 5 Mohm output resistance, measured by viref
         "iref vccl irs 50u",
         "rref vccl irs 5meg",
         "viref irs iref 0",
         "xbg iref en vb_clk vb_dat vb_drv vccbg 0 bias_gen"]
    for ln in LINES:
        vb = f"vb_{ln}"
        d += [f"vc8{ln} c8{ln} 0 1.0",
              f"xt8{ln} c8{ln} {vb} e8{ln} 0 npn13G2v Nx=1 El=1 m=8",
              f"xr8{ln} e8{ln} 0 0 rppd {UNIT_R} m=8",
              f"vc20{ln} c20{ln} 0 1.0",
              f"xt20{ln} c20{ln} {vb} e20{ln} 0 npn13G2v Nx=1 El=1 m=20",
              f"xr20{ln} e20{ln} 0 0 rppd {UNIT_R} m=20",
              f"xtd{ln} vcd {vb} ed{ln} 0 npn13G2v Nx=1 El=1 m=1000",
              f"xrd{ln} ed{ln} 0 0 rppd {UNIT_R} m=1000"]
    lets = []
    for ln in LINES:
        lets += [f"let u8_{ln}_ua = -i(vc8{ln})/8*1e6",
                 f"let u20_{ln}_ua = -i(vc20{ln})/20*1e6",
                 f"print u8_{ln}_ua u20_{ln}_ua",
                 f"let vb_{ln} = v(vb_{ln})",
                 f"print vb_{ln}"]
    # VCE of the reference unit QR and of the beta helper QF
    vce = ["v(iref)-v(xbg.er)", "v(vccbg)-v(xbg.vbm)"]
    d += [".option gmin=1e-15 reltol=1e-4",
          ".control",
          "set num_threads=1",
          "op",
          *lets,
          "let vbm = v(xbg.vbm)",
          "let iref_ua = i(viref)*1e6",
          "let ibias_ma = -i(vccbg)*1e3",
          "print vbm iref_ua ibias_ma",
          *[f"let vce{k} = {v}" for k, v in enumerate(vce)],
          "print " + " ".join(f"vce{k}" for k in range(len(vce))),
          # en low: every line must go to vss and every tail off
          "alter ven dc = 0",
          "op",
          *[f"let vboff_{ln} = v(vb_{ln})" for ln in LINES],
          *[f"let itoff_{ln}_ua = -(i(vc8{ln})+i(vc20{ln}))*1e6" for ln in LINES],
          "let ibias_off_ma = -i(vccbg)*1e3",
          "print " + " ".join(f"vboff_{ln} itoff_{ln}_ua" for ln in LINES) + " ibias_off_ma",
          # start-up: en rises at 100 ns with a 1 ns edge
          "tran 1n 3.6u 0 2n",
          *[f"meas tran vbfin_{ln} avg v(vb_{ln}) from=2.9u to=3u" for ln in LINES],
          *[f"meas tran vbmax_{ln} max v(vb_{ln}) from=100n to=3u" for ln in LINES],
          *[f"let ovs_{ln}_mv = (vbmax_{ln}-vbfin_{ln})*1e3" for ln in LINES],
          # last time a line is more than 1 mV away from its final value
          *[f"let off_{ln} = abs(v(vb_{ln})-vbfin_{ln}) gt 1m" for ln in LINES],
          *[f"let settle_{ln}_ns = (vecmax(time*off_{ln}*(time lt 3u))-101n)*1e9" for ln in LINES],
          # pumping by the dummy loads' collectors: shift of the mean and ripple
          *[f"meas tran vbp_{ln} avg v(vb_{ln}) from=3.5u to=3.6u" for ln in LINES],
          *[f"meas tran vbpx_{ln} max v(vb_{ln}) from=3.5u to=3.6u" for ln in LINES],
          *[f"meas tran vbpn_{ln} min v(vb_{ln}) from=3.5u to=3.6u" for ln in LINES],
          *[f"let pump_{ln}_mv = (vbp_{ln}-vbfin_{ln})*1e3" for ln in LINES],
          *[f"let ripple_{ln}_mv = (vbpx_{ln}-vbpn_{ln})*1e3" for ln in LINES],
          "print " + " ".join(f"pump_{ln}_mv ripple_{ln}_mv" for ln in LINES),
          "print " + " ".join(f"ovs_{ln}_mv settle_{ln}_ns" for ln in LINES),
          ".endc",
          ".end"]
    return "\n".join(d) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    rundir = ROOT / "build" / "work" / "bias_gen" / args.corner
    try:
        log = spicekit.run(deck(args.corner), rundir, name="bias_gen_op")
        figs = spicekit.figures(log)
        names = [f"{k}_{ln}_ua" for ln in LINES for k in ("u8", "u20")]
        units = spicekit.need(figs, *names)
        spicekit.need(figs, *[f"vb_{ln}" for ln in LINES], "vbm", "iref_ua", "ibias_ma",
                      *[f"vce{k}" for k in range(N_VCE)], *[f"vboff_{ln}" for ln in LINES],
                      *[f"itoff_{ln}_ua" for ln in LINES], "ibias_off_ma",
                      *[f"ovs_{ln}_mv" for ln in LINES], *[f"settle_{ln}_ns" for ln in LINES],
                      *[f"pump_{ln}_mv" for ln in LINES], *[f"ripple_{ln}_mv" for ln in LINES])
    except spicekit.SpiceError as exc:
        print(f"bias_gen_op: {exc}", file=sys.stderr)
        return 1
    worst = max(units, key=lambda u: abs(u - 50.0))
    figs["vce_max"] = max(figs[f"vce{k}"] for k in range(N_VCE))
    figs["unit_tail_ua"] = worst
    out = ["unit_tail_ua", *names, *[f"vb_{ln}" for ln in LINES], "vbm", "iref_ua",
           "ibias_ma", "vce_max", *[f"vboff_{ln}" for ln in LINES],
           *[f"itoff_{ln}_ua" for ln in LINES], "ibias_off_ma",
           *[f"ovs_{ln}_mv" for ln in LINES], *[f"settle_{ln}_ns" for ln in LINES],
           *[f"pump_{ln}_mv" for ln in LINES], *[f"ripple_{ln}_mv" for ln in LINES]]
    print(f"# bias_gen_op corner {args.corner}")
    for n in out:
        print(f"{n} = {figs[n]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
