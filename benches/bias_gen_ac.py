#!/usr/bin/env python3
"""bias_gen AC bench: margin of the beta-helper loop and peaking of each bias line.

The loop of bias_gen runs from the reference unit QR (collector on iref) through
the helper QF (base on iref, emitter on vbm) back to QR's base. The bench copies
the netlist of bias_gen and breaks that loop where it leaves vbm for QR's base (at
QR's base pin, or at the vbm end of QR's base resistor XRB when there is one, so
that the resistor and QR's input stay in the loop): a 1 GH inductor from vbm to the
opened pin keeps the DC operating point, a 1 F capacitor injects the AC test signal
into the pin, and the loop gain is T = -v(vbm) / v(pin). Each line is
loaded as in qc_tx: npn13G2v tail units (Nx=1 El=1 over 2 kohm) on vb_clk, vb_dat
and vb_drv, collectors at 1.0 V, in the numbers of --units (default: every tail
unit on each line in qc_tx, 502, 418 and 494), with the capacitance that qc_tx and
ffe_driver put on each line outside bias_gen (LINE_CAPS). The reference is 50 uA
with 5 Mohm output resistance; en at vdd.

A second copy, with the loop closed, takes an AC current into iref and prints the
peaking of each line: the highest |v(line)| over 1 MHz to 10 GHz against its value
at 1 MHz, in dB.

Figures: loop_gain_db (at 1 MHz), ugf_mhz (|T| = 1), phase_margin_deg,
  peaking_<line>_db and fpeak_<line>_mhz for clk, dat, drv.
Exits non-zero when ngspice fails, a figure is missing or |T| never falls to 1.
Usage: bias_gen_ac.py [--corner tt] [--cells DIR] [--units 502,418,494]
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
# Tail units on vb_clk, vb_dat, vb_drv in qc_tx: every npn13G2v whose base is on the
# line, Nx x m, through the hierarchy of the schematic netlists (the drawn carve_mux4 and
# ffe_driver as their schematics), with every switched line on: vb_clk 490 (the divider's
# two latches at 8 units each and cml_divrst's 18) and vb_dcc's 12; vb_dat 336 (cml_ser2's
# latches and selectors and retime_taps' latches at 8 units each) and vb_det's 82; vb_drv
# 422 and vb_pre's and vb_post's 36 each.
UNITS = (502, 418, 494)
# Capacitance on each line outside bias_gen: the 300 um route of qc_tx (30 fF) on each,
# and on vb_drv ffe_driver's own 30 x 30 um MIM and 15 fF of wire.
LINE_CAPS = {"clk": ["30f"], "dat": ["30f"], "drv": ["45f", "mim"]}


def broken(netlist: str) -> str:
    """bias_gen's subcircuit as bias_gen_brk, the loop opened where it leaves vbm for
    QR's base: QR's base pin (or, when QR's base sits behind a base resistor XRB from
    vbm, that resistor's vbm end) moved to a new port qrb, and vbm brought out as the
    port before it."""
    m = re.search(r"^\.subckt bias_gen (.*)$", netlist, re.M | re.I)
    if not m:
        raise spicekit.SpiceError("no .subckt bias_gen in the netlist")
    q = re.compile(r"^(XQR\s+\S+\s+)(\S+)(\s)", re.M | re.I)
    found = q.findall(netlist)
    if len(found) != 1:
        raise spicekit.SpiceError("bias_gen has no single XQR (the reference unit)")
    base = found[0][1]
    out = netlist.replace(m.group(0), f".subckt bias_gen_brk {m.group(1)} vbm qrb")
    if base.lower() == "vbm":
        return q.sub(r"\1qrb\3", out)
    # QR's base behind its base resistor: break at the resistor's vbm end, where the
    # loop's impedance is low (vbm) on one side and high (RB into QR) on the other
    rb = re.compile(rf"^(XRB\s+)vbm(\s+{re.escape(base)}\s)", re.M | re.I)
    rb_rev = re.compile(rf"^(XRB\s+{re.escape(base)}\s+)vbm(\s)", re.M | re.I)
    if len(rb.findall(out)) == 1:
        return rb.sub(r"\1qrb\2", out)
    if len(rb_rev.findall(out)) == 1:
        return rb_rev.sub(r"\1qrb\2", out)
    raise spicekit.SpiceError(f"QR's base is on {base}: neither vbm nor behind a base "
                              "resistor XRB from vbm")


def line_caps(name: str, node: str, caps: list[str]) -> list[str]:
    """The capacitors of LINE_CAPS on one line: a value is a plain capacitor, "mim" the
    kit's 30 x 30 um MIM."""
    return [f"xcx{name}{k} {node} 0 cap_cmim w=30e-6 l=30e-6 m=1" if c == "mim"
            else f"ccx{name}{k} {node} 0 {c}" for k, c in enumerate(caps)]


def loads(tag: str, units: tuple[int, ...]) -> list[str]:
    out = []
    for ln, n in zip(LINES, units):
        out += [f"xt{tag}{ln} vcl {tag}vb_{ln} {tag}e{ln} 0 npn13G2v Nx=1 El=1 m={n}",
                f"xr{tag}{ln} {tag}e{ln} 0 0 rppd {UNIT_R} m={n}",
                *line_caps(tag + ln, f"{tag}vb_{ln}", LINE_CAPS[ln])]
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
