#!/usr/bin/env python3
"""bias_gen AC bench: margin of the beta-helper loop and peaking of each bias line.

The loop of bias_gen runs from the reference unit QR (collector on iref) through
the helper QF (base on iref, emitter on vbm) back to QR's base. The bench copies
the netlist of bias_gen and breaks that loop at QR's base: a 1 GH inductor from
vbm to the base keeps the DC operating point, a 1 F capacitor injects the AC test
signal into the base, and the loop gain is T = -v(vbm) / v(base). Each line is
loaded as in qc_tx: npn13G2v tail units (Nx=1 El=1 over 2 kohm) on vb_clk, vb_dat
and vb_drv, collectors at 1.0 V, in the numbers of --units (default: the lane's
counts of the clock-path, data and driver tails). The reference is 50 uA with
5 Mohm output resistance; en at vdd.

A second copy, with the loop closed, takes an AC current into iref and prints the
peaking of each line: the highest |v(line)| over 1 MHz to 10 GHz against its value
at 1 MHz, in dB.

Figures: loop_gain_db (at 1 MHz), ugf_mhz (|T| = 1), phase_margin_deg,
  peaking_<line>_db and fpeak_<line>_mhz for clk, dat, drv.
Exits non-zero when ngspice fails, a figure is missing or |T| never falls to 1.
Usage: bias_gen_ac.py [--corner tt] [--cells DIR] [--units 560,336,656]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
LINES = ("clk", "dat", "drv")
UNIT_R = "w=1e-6 l=7.5e-6 b=0"     # the 2 kohm unit emitter resistor
UNITS = (560, 336, 656)             # tail units on vb_clk, vb_dat, vb_drv in qc_tx


def broken(netlist: str) -> str:
    """bias_gen's subcircuit as bias_gen_brk with QR's base on a new port qrb and
    vbm brought out as a port."""
    m = re.search(r"^\.subckt bias_gen (.*)$", netlist, re.M | re.I)
    if not m:
        raise spicekit.SpiceError("no .subckt bias_gen in the netlist")
    out = netlist.replace(m.group(0), f".subckt bias_gen_brk {m.group(1)} vbm qrb")
    q = re.compile(r"^(XQR\s+\S+\s+)vbm(\s)", re.M | re.I)
    if len(q.findall(out)) != 1:
        raise spicekit.SpiceError("bias_gen has no single XQR with its base on vbm")
    return q.sub(r"\1qrb\2", out)


def loads(tag: str, units: tuple[int, ...]) -> list[str]:
    out = []
    for ln, n in zip(LINES, units):
        out += [f"xt{tag}{ln} vcl {tag}vb_{ln} {tag}e{ln} 0 npn13G2v Nx=1 El=1 m={n}",
                f"xr{tag}{ln} {tag}e{ln} 0 0 rppd {UNIT_R} m={n}"]
    return out


def deck(corner: str, cells: Path, units: tuple[int, ...]) -> str:
    net = (cells / "bias_gen.spice")
    if not net.is_file():
        raise spicekit.SpiceError(f"missing netlist {net}")
    text = net.read_text()
    d = [f"* bias_gen_ac, corner {corner}", spicekit.header(corner), text, broken(text),
         "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vcl vcl 0 1.0",
         # open loop: the reference, the break and the test source
         "iref1 vcc ir1 50u", "rref1 vcc ir1 5meg",
         "xo ir1 vdd ovb_clk ovb_dat ovb_drv vcc 0 ovbm oqrb bias_gen_brk",
         "lbrk ovbm oqrb 1g", "cbrk oqrb tst 1", "vtst tst 0 dc 0 ac 1",
         *loads("o", units),
         # closed loop: AC current into iref
         "iref2 vcc ir2 dc 50u ac 1u", "rref2 vcc ir2 5meg",
         "xc ir2 vdd cvb_clk cvb_dat cvb_drv vcc 0 bias_gen",
         *loads("c", units)]
    ctl = [".control", "set num_threads=1",
           "ac dec 40 1e6 1e10",
           "let tl = -v(ovbm)/v(oqrb)",
           "let tdb = db(tl)",
           "let tph = 180/pi*cph(tl)",
           "meas ac loop_gain_db find tdb at=1e6",
           "meas ac ugf when tdb=0 fall=1",
           "meas ac ph_ugf find tph at=$&ugf",
           "let ugf_mhz = ugf/1e6",
           "let phase_margin_deg = 180+ph_ugf",
           "print loop_gain_db ugf_mhz phase_margin_deg"]
    for ln in LINES:
        ctl += [f"let m_{ln} = db(v(cvb_{ln}))",
                f"meas ac lo_{ln} find m_{ln} at=1e6",
                f"meas ac pk_{ln} max m_{ln}",
                f"let pk1_{ln} = pk_{ln}-0.01",
                f"meas ac fp_{ln} when m_{ln}=$&pk1_{ln} cross=1",
                f"let peaking_{ln}_db = pk_{ln}-lo_{ln}",
                f"let fpeak_{ln}_mhz = fp_{ln}/1e6",
                f"print peaking_{ln}_db fpeak_{ln}_mhz"]
    ctl += ["rusage totaltime", ".endc", ".end"]
    return "\n".join(d + ctl) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", type=Path, default=ROOT / "build" / "cells")
    ap.add_argument("--units", default=",".join(map(str, UNITS)))
    ap.add_argument("--rundir", type=Path, default=None)
    args = ap.parse_args()
    units = tuple(int(u) for u in args.units.split(","))
    if len(units) != 3 or min(units) < 1:
        print("bias_gen_ac: --units takes three positive counts", file=sys.stderr)
        return 1
    rundir = args.rundir or ROOT / "build" / "work" / "clkbias" / "bias_gen_ac" / args.corner
    names = ["loop_gain_db", "ugf_mhz", "phase_margin_deg"]
    names += [f"{k}_{ln}_{u}" for ln in LINES for k, u in (("peaking", "db"), ("fpeak", "mhz"))]
    try:
        log = spicekit.run(deck(args.corner, args.cells.resolve(), units), rundir, "bias_gen_ac")
        f = spicekit.figures(log)
        spicekit.need(f, *names)
        if f["loop_gain_db"] <= 0:
            raise spicekit.SpiceError("the loop gain at 1 MHz is not above 0 dB")
    except spicekit.SpiceError as exc:
        print(f"bias_gen_ac: {exc}", file=sys.stderr)
        return 1
    print(f"# bias_gen_ac corner {args.corner}, units {units}")
    for n in names:
        print(f"{n} = {f[n]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
