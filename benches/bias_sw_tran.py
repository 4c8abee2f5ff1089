#!/usr/bin/env python3
"""bias_sw bench: bias_gen's tail-bias line through bias_sw into the real cells it feeds
in qc_tx, on and off, and the switch's turn-on and turn-off.

Three loads, one deck per load and corner (--load), each on its own bias_gen (50 uA reference with 5 Mohm
across it, en high) and its own line, as in qc_tx:
  carve  one carve_mux4 strapped as pre (vbh on vss, opb and onb on vcc: 48 output
         units, 121 ohm loads), its switch on
         vb_drv (ffe_pre0 / ffe_post0 in qc_tx);
  det    the capture level (spice/capture.spice) with its detector on the switched line
         (port vbd: cmos2cml xcr, cml_buf xbs, four cml_latch) and the rest on vb_dat
         (cap_det_en);
  dcc    dcc_det (spice/dcc_det.spice, the two dcc_lim on the switched line) on vb_clk
         (dcc_det_en).
Each load is there twice: copy A behind bias_sw, copy B straight on the line (it stands
for the cells that stay on in qc_tx and shows what A's switching does to them). Every
other tail unit of qc_tx on each of bias_gen's three lines is a dummy npn13G2v unit over
its 2 kohm (collector at 1.0 V), so bias_gen carries qc_tx's load: LINE_UNITS less the
units of A and B (counted from the leaf netlists, units_on), with qc_tx's 30 fF of route
on each line and, on vb_drv, ffe_driver's 30 x 30 um MIM and 15 fF.
Inputs held through real source impedances (the switch's figures are static or set by
the bias line, not by the signals): L1 pins (high vcc, low vcc - 0.3 V) and L2 pins (L1
less a follower VBE) from 50 ohm, CMOS pins through 1 kohm, outputs into their next
stage's capacitance (carve op/on 60 fF a side as the unused taps in
benches/carve_mux4_tran.py) or 1 Mohm (CMOS outputs to the logic). The enables come from
one source through 1 kohm with 100 ps edges and 9 fF of wire at each pin.

Run: one transient from power-up (supplies ramp from 0 over T_RAMP, every node at 0 V,
uic, as in the lane) with en high: en falls at T_OFF and rises again at T_ON, the run
ends at T_END (the capture level's operating point does not converge, nor the off
state's at ss_cold). On values are the means over T_FINAL before T_OFF, off values
before T_ON, end values before T_END. Prints per load X (carve, det, dcc):
  X_vbi_v, X_vbo_v: the line before and after the switch, on; X_drop_mv their
      difference;
  X_ia_ma, X_ib_ma: the vcc current of copies A and B, on; X_tail_err_pct:
      (A - B) / (A on - A off), the switched copy's bias-set current lost in the switch
      (X_end_err_pct the same after the turn-on);
  X_vbo_off_mv, X_ia_off_ma, X_ia_vdd_off_ma (A's vdd current): off;
  X_cut_ma: A's vcc current on less off (what the cut saves from vcc) and X_cut_vdd_ma
      from vdd;
  X_sw_vdd_on_na, X_sw_vdd_off_na: the switch's own current from vdd, static;
  X_toff_ns: en's fall through vdd / 2 at the pin to the last time A's vcc current lies
      outside 1 % of its switched part (on less off) from its off value;
  X_ton_ns: the same after en rises, to within 1 % of the switched part from the end
      value;
  X_nb_dev_pct: the largest deviation of B's vcc current from its end value after en
      rises, in % of B's current (A's turn-on disturbs the cells that stay on);
  X_vbi_dip_mv: the largest drop of the line before the switch after en rises;
  X_nb_dev_off_pct, X_vbi_bump_off_mv: the same after en falls (B's deviation from its
      off value, the line's largest rise above its off value);
  and for det: det_late_on, det_late_off (cap_late of copy A, 1 above vdd / 2, on and
  off), det_xc_on_v, det_yc_on_v, det_xc_off_v, det_yc_off_v (the detector's two
  cml2cmos outputs xc and yc, on and off).
  cpu_s: the ngspice run.
It exits non-zero when ngspice fails or a figure cannot be made.
Usage: bias_sw_tran.py --load carve|det|dcc [--corner tt] [--cells build/cells] [--rundir DIR]
(run folder build/bias_sw/CORNER_LOAD by default).
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cmlbench  # noqa: E402
import lanemeas  # noqa: E402
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
UNIT_R = "w=1e-6 l=7.5e-6 b=0"   # the 2 kohm unit emitter resistor of bias_gen
# Every npn13G2v tail unit on each line in qc_tx (Nx x m with its base on the line):
# vb_clk: clk_in 2 x 32, dcc_corr 2 x 81, clk_tree 230, cml_div2r 48, dcc_det 2 x 6;
# vb_dat: cmos2cml 8 x 8, cml_ser2 4 x 4, retime_taps 22, capture 8 + 46 + 4;
# vb_drv: carve_mux4 3 x 36, ffe_driver 368.
LINE_UNITS = {"clk": 516, "dat": 160, "drv": 476}
LINE_CAPS = {"clk": ["30f"], "dat": ["30f"], "drv": ["45f", "mim"]}
LOADS = ("carve", "det", "dcc")
LINE_OF = {"carve": "drv", "det": "dat", "dcc": "clk"}
CELLS = ("bias_gen", "bias_sw", "carve_mux4", "cmos2cml", "cml_buf", "cml_latch",
         "cml2cmos", "cmos_ckmux", "cmos_dffnr", "cmos_ser2", "cml_divrst", "dcc_lim",
         "dcc_lpf", "strongarm")
LEVELS = ("spice/capture.spice", "spice/dcc_det.spice")
T_RAMP = 0.5e-9        # the supplies ramp from 0 (uic), as in the lane
T_OFF = 60e-9          # en falls (10-90 % about 100 ps at the source)
T_ON = 100e-9          # en rises
T_END = 160e-9
SETTLED_FRAC = 2e-4    # the on state before T_OFF: A's current less B's within this
                       # fraction of A's current of itself 10 ns earlier, or the run is
                       # refused (the tail error would read a start-up)
T_EDGE = 100e-12
T_FINAL = 2e-9         # final values: the mean over the last T_FINAL before the next edge
TMAX = 50e-12          # largest step: the fastest signals are en's 100 ps edges
SETTLE_FRAC = 0.01     # turn-on and turn-off: within 1 % of the switched current


def units_on(netlist: str, port: str) -> int:
    """Tail units (Nx x m of npn13G2v instances) whose base is `port` in a leaf netlist."""
    n = 0
    for line in netlist.splitlines():
        f = line.split()
        if len(f) < 6 or not f[0].upper().startswith("XQ") or f[5].lower() != "npn13g2v":
            continue
        if f[2] != port:
            continue
        kv = dict(x.split("=", 1) for x in f[6:] if "=" in x)
        n += int(kv.get("Nx", 1)) * int(kv.get("m", 1))
    return n


def load_units(cells: Path) -> dict[str, int]:
    """Tail units of one copy of each load on its switched line."""
    def u(c, port="vb"):
        p = cells / f"{c}.spice"
        if not p.is_file():
            raise spicekit.SpiceError(f"missing netlist {p}: run `make netlists`")
        return units_on(p.read_text(), port)
    out = {"carve": u("carve_mux4"), "det": u("cmos2cml") + u("cml_buf") + 4 * u("cml_latch"),
           "dcc": 2 * u("dcc_lim")}
    for k, v in out.items():
        if v <= 0:
            raise spicekit.SpiceError(f"no tail unit found on the bias port of load {k}")
    return out


def final_value(t: np.ndarray, v: np.ndarray, t_end: float, span: float = T_FINAL) -> float:
    """Mean of v over [t_end - span, t_end] (time-weighted)."""
    sel = (t >= t_end - span) & (t <= t_end)
    if np.count_nonzero(sel) < 3:
        raise ValueError(f"fewer than 3 points within {span * 1e9:.1f} ns before "
                         f"{t_end * 1e9:.2f} ns")
    return float(np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0]))


def crossing(t: np.ndarray, v: np.ndarray, level: float, t_from: float, rising: bool) -> float:
    """First crossing of `level` after t_from in the given direction, interpolated."""
    sel = t >= t_from
    ts, vs = t[sel], v[sel]
    above = vs > level
    k = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if len(k) == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:g} "
                         f"after {t_from * 1e9:.2f} ns")
    k = k[0]
    return float(ts[k] + (level - vs[k]) * (ts[k + 1] - ts[k]) / (vs[k + 1] - vs[k]))


def settle_time(t: np.ndarray, v: np.ndarray, t_from: float, t_to: float, final: float,
                band: float) -> float:
    """Time after t_from of the last sample within [t_from, t_to] outside final +- band
    (0 if none is). band must be positive."""
    if not band > 0:
        raise ValueError(f"settling band {band} must be positive")
    sel = (t >= t_from) & (t <= t_to)
    ts, vs = t[sel], v[sel]
    if len(ts) < 2:
        raise ValueError("no samples in the settling window")
    out = np.nonzero(np.abs(vs - final) > band)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == len(ts) - 1:
        raise ValueError(f"still outside the band at {ts[-1] * 1e9:.2f} ns: not settled")
    return float(ts[out[-1] + 1] - t_from)


def switch_figures(t, en, ia, ib, vbi, vbo, iav, isw, vdd: float) -> dict:
    """Figures of one load from the transient (currents positive into the cells, A; V):
    en high from the start (the operating point), falling at T_OFF, rising at T_ON.
    on_*: the means over T_FINAL before T_OFF; off_*: before T_ON; end_*: before T_END.
    ton_s / toff_s: en's vdd / 2 crossing to the last time A's current lies outside
    SETTLE_FRAC of its switched part (on less off) from its end / off value;
    nb_dev_pct / nb_dev_off_pct: B's largest deviation from its end / off value after
    the rise / the fall, in % of that value; vbi_dip_v: the line's largest drop below its
    end value after the rise; vbi_bump_off_v: its largest rise above its off value after
    the fall."""
    t_dn = crossing(t, en, vdd / 2, T_OFF - T_EDGE, rising=False)
    t_up = crossing(t, en, vdd / 2, T_ON - T_EDGE, rising=True)
    if not t_dn < t_up:
        raise ValueError("en rises before it falls")
    f = {}
    for name, v in (("ia", ia), ("ib", ib), ("vbi", vbi), ("vbo", vbo), ("iav", iav),
                    ("isw", isw)):
        f[f"on_{name}"] = final_value(t, v, T_OFF)
        f[f"off_{name}"] = final_value(t, v, T_ON)
        f[f"end_{name}"] = final_value(t, v, T_END)
    moved = (f["on_ia"] - f["on_ib"]) - (final_value(t, ia, T_OFF - 10e-9)
                                         - final_value(t, ib, T_OFF - 10e-9))
    if abs(moved) > SETTLED_FRAC * abs(f["on_ia"]):
        raise ValueError(f"copy A's current less B's moves {abs(moved) * 1e6:.2f} uA in the "
                         "10 ns before en falls: the on state has not settled")
    sw = f["on_ia"] - f["off_ia"]
    if not sw > 1e-3 * abs(f["on_ia"]):
        raise ValueError(f"copy A draws {f['on_ia'] * 1e3:.4f} mA on and "
                         f"{f['off_ia'] * 1e3:.4f} mA off: the switch does not switch")
    # (a switched part under 0.1 % of the on current is no switching)
    f["toff_s"] = settle_time(t, ia, t_dn, T_ON, f["off_ia"], SETTLE_FRAC * sw)
    f["ton_s"] = settle_time(t, ia, t_up, T_END, f["end_ia"], SETTLE_FRAC * sw)
    dn = (t >= t_dn) & (t <= T_ON)
    up = (t >= t_up) & (t <= T_END)
    f["nb_dev_off_pct"] = float(np.max(np.abs(ib[dn] - f["off_ib"])) / f["off_ib"] * 100)
    f["nb_dev_pct"] = float(np.max(np.abs(ib[up] - f["end_ib"])) / f["end_ib"] * 100)
    f["vbi_bump_off_v"] = float(np.max(vbi[dn]) - f["off_vbi"])
    f["vbi_dip_v"] = float(f["end_vbi"] - np.min(vbi[up]))
    return f


def level_pins(tag: str, corner: str) -> list[str]:
    """L1 and L2 held levels (following vcc) for the inputs of one load copy."""
    vbe = cmlbench.VBE_FOLLOWER[corner]
    return [f"e1h{tag} h1{tag} 0 vcc 0 1", f"v1l{tag} h1{tag} l1{tag} 0.3",
            f"e2h{tag} h2x{tag} 0 vcc 0 1", f"v2h{tag} h2x{tag} h2{tag} {vbe:.3f}",
            f"v2l{tag} h2{tag} l2{tag} 0.3"]


def src(name: str, level: str, pin: str, r: str = "50") -> str:
    return f"r{name} {level} {pin} {r}"


def load_lines(x: str, c: str, vb: str, corner: str) -> list[str]:
    """Copy c (a or b) of load x on bias line vb, with its own vcc (vcc{c}_{x}) and vdd."""
    tag = f"{x}{c}"
    vcc, vdd = f"vc{tag}", f"vd{tag}"
    d = [f"v{vcc} vcc {vcc} 0", f"v{vdd} vdd {vdd} 0", *level_pins(tag, corner)]
    h1, l1, h2, l2 = f"h1{tag}", f"l1{tag}", f"h2{tag}", f"l2{tag}"
    if x == "carve":
        # data 1 on every input, window 0 open (I high, Q low), strapped as pre
        pins = []
        for k in range(4):
            d += [src(f"d{k}p{tag}", h1, f"d{k}p{tag}"), src(f"d{k}n{tag}", l1, f"d{k}n{tag}")]
            pins += [f"d{k}p{tag}", f"d{k}n{tag}"]
        d += [src(f"cip{tag}", h2, f"cip{tag}"), src(f"cin{tag}", l2, f"cin{tag}"),
              src(f"cqp{tag}", l2, f"cqp{tag}"), src(f"cqn{tag}", h2, f"cqn{tag}"),
              # pre strap: second tail half (vbh) on vss, second load halves (opb, onb) on vcc
              f"x{tag} {' '.join(pins)} cip{tag} cin{tag} cqp{tag} cqn{tag} op{tag} on{tag} "
              f"{vcc} {vcc} {vb} vbl{tag} 0 {vcc} 0 carve_mux4",
              f"cop{tag} op{tag} 0 60f", f"con{tag} on{tag} 0 60f"]
    elif x == "det":
        # the capture level: divider output and slave phase held (dvp, sp high), the
        # replica stream high, cap_sel and div_rst low
        d += [src(f"dvp{tag}", h2, f"dvp{tag}"), src(f"dvn{tag}", l2, f"dvn{tag}"),
              src(f"sp{tag}", h1, f"sp{tag}"), src(f"sn{tag}", l1, f"sn{tag}"),
              f"rqr{tag} vdd qr{tag} 1k", f"rcs{tag} cs{tag} 0 1k", f"rrs{tag} rs{tag} 0 1k",
              f"x{tag} dvp{tag} dvn{tag} sp{tag} sn{tag} qr{tag} cs{tag} rs{tag} ck{tag} "
              f"late{tag} {vb} {vcc} {vdd} 0 capture",
              f"cck{tag} ck{tag} 0 10f", f"rlate{tag} late{tag} 0 1meg"]
    elif x == "dcc":
        d += [src(f"cip{tag}", h2, f"cip{tag}"), src(f"cin{tag}", l2, f"cin{tag}"),
              src(f"cqp{tag}", l2, f"cqp{tag}"), src(f"cqn{tag}", h2, f"cqn{tag}"),
              f"rck{tag} ck{tag} 0 1k", f"rsw{tag} sw{tag} 0 1k",
              f"x{tag} cip{tag} cin{tag} cqp{tag} cqn{tag} ck{tag} sw{tag} di{tag} dq{tag} "
              f"{vcc} {vdd} 0 {vb} dcc_det",
              f"rdi{tag} di{tag} 0 1meg", f"rdq{tag} dq{tag} 0 1meg"]
    else:
        raise ValueError(f"unknown load {x!r}")
    return d


def deck(corner: str, cells: Path, loads: tuple[str, ...] = LOADS) -> tuple[str, list[str]]:
    units = load_units(cells)
    vdd = spicekit.corner(corner)["vdd"]
    d = [f"* bias_sw_tran, corner {corner}", spicekit.header(corner).rstrip()]
    for c in CELLS:
        d.append(f".include {spicekit.leaf_netlist(c, cells)}")
    d += [f".include {ROOT / p}" for p in LEVELS]
    d += [f"vcc vcc 0 pwl(0 0 {T_RAMP:.3e} {{vcc}})", f"vdd vdd 0 pwl(0 0 {T_RAMP:.3e} {{vdd}})",
          f"vcd vcd 0 pwl(0 0 {T_RAMP:.3e} 1.0)",
          f"ven enr 0 pwl(0 0 {T_RAMP:.3e} {vdd} {T_OFF:.4e} {vdd} {T_OFF + T_EDGE:.4e} 0 "
          f"{T_ON:.4e} 0 {T_ON + T_EDGE:.4e} {vdd})"]
    for x in loads:
        line = LINE_OF[x]
        d += [f"* ---- load {x}: bias_gen, its three lines loaded as in qc_tx",
              f"iref{x} vcc irs{x} 50u", f"rref{x} vcc irs{x} 5meg", f"viref{x} irs{x} iref{x} 0",
              f"rbgen{x} vdd bgen{x} 1k",
              f"xbg{x} iref{x} bgen{x} vb_clk{x} vb_dat{x} vb_drv{x} vcc 0 bias_gen"]
        for ln, n in LINE_UNITS.items():
            dummies = n - (2 * units[x] if ln == line else 0)
            if dummies <= 0:
                raise ValueError(f"line {ln}: {n} units in qc_tx, fewer than the bench's")
            vb = f"vb_{ln}{x}"
            d += [f"xtd{ln}{x} vcd {vb} ed{ln}{x} 0 npn13G2v Nx=1 El=1 m={dummies}",
                  f"xrd{ln}{x} ed{ln}{x} 0 0 rppd {UNIT_R} m={dummies}"]
            d += [f"xcx{ln}{x}{k} {vb} 0 cap_cmim w=30e-6 l=30e-6 m=1" if cap == "mim"
                  else f"ccx{ln}{x}{k} {vb} 0 {cap}" for k, cap in enumerate(LINE_CAPS[ln])]
        vbi = f"vb_{line}{x}"
        d += [f"ren{x} enr en{x} 1k", f"cen{x} en{x} 0 9f",
              f"vsw{x} vdd vsw{x} 0",
              f"xsw{x} {vbi} en{x} vbo{x} vsw{x} 0 bias_sw",
              *load_lines(x, "a", f"vbo{x}", corner),
              *load_lines(x, "b", vbi, corner)]
    waves = []
    for x in loads:
        waves += [f"v(en{x})", f"i(vvc{x}a)", f"i(vvc{x}b)", f"v(vb_{LINE_OF[x]}{x})",
                  f"v(vbo{x})", f"i(vvd{x}a)", f"i(vsw{x})"]
    if "det" in loads:
        waves += ["v(latedeta)", "v(xdeta.xc)", "v(xdeta.yc)"]
    # power-up from 0 V (uic) with en high: the operating point of the capture level's
    # flip-flops does not converge, nor that of the off state at ss_cold
    d += [".option gmin=1e-15 reltol=1e-4 method=gear",
          ".control", "set num_threads=1",
          f"tran 5p {T_END:.4e} 0 {TMAX:.3e} uic",
          "set numdgt=12",
          "wrdata bias_sw.txt " + " ".join(waves),
          "rusage all", "quit", ".endc", ".end"]
    return "\n".join(d) + "\n", waves


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", type=Path, default=ROOT / "build" / "cells")
    ap.add_argument("--rundir", type=Path)
    ap.add_argument("--load", choices=LOADS, required=True, help="the load behind the switch")
    args = ap.parse_args()
    loads = (args.load,)
    rundir = (args.rundir or ROOT / "build" / "bias_sw" / f"{args.corner}_{args.load}").resolve()
    vdd = float(spicekit.corner(args.corner)["vdd"])
    text, waves = deck(args.corner, args.cells.resolve(), loads)
    spicekit.run(text, rundir, "bias_sw_tran", timeout_s=4 * 3600)
    w = lanemeas.read_wrdata(rundir / "bias_sw.txt", [f"w{k}" for k in range(len(waves))])
    t = w["time"]
    col = {name: w[f"w{k}"] for k, name in enumerate(waves)}
    print(f"# bias_sw_tran corner {args.corner}, units {load_units(args.cells.resolve())}")
    for x in loads:
        # the meters are 0 V sources from the supply node into the cell: + in, - out
        f = switch_figures(t, col[f"v(en{x})"], col[f"i(vvc{x}a)"], col[f"i(vvc{x}b)"],
                           col[f"v(vb_{LINE_OF[x]}{x})"], col[f"v(vbo{x})"],
                           col[f"i(vvd{x}a)"], col[f"i(vsw{x})"], vdd)
        on_sw = f["on_ia"] - f["off_ia"]
        print(f"{x}_vbi_v = {f['on_vbi']:.4f}")
        print(f"{x}_vbo_v = {f['on_vbo']:.4f}")
        print(f"{x}_drop_mv = {(f['on_vbi'] - f['on_vbo']) * 1e3:.3f}")
        print(f"{x}_ia_ma = {f['on_ia'] * 1e3:.4f}")
        print(f"{x}_ib_ma = {f['on_ib'] * 1e3:.4f}")
        print(f"{x}_tail_err_pct = {(f['on_ia'] - f['on_ib']) / on_sw * 100:.3f}")
        print(f"{x}_vbo_off_mv = {f['off_vbo'] * 1e3:.3f}")
        print(f"{x}_ia_off_ma = {f['off_ia'] * 1e3:.4f}")
        print(f"{x}_ia_vdd_off_ma = {f['off_iav'] * 1e3:.4f}")
        print(f"{x}_cut_ma = {on_sw * 1e3:.4f}")
        print(f"{x}_cut_vdd_ma = {(f['on_iav'] - f['off_iav']) * 1e3:.4f}")
        print(f"{x}_sw_vdd_on_na = {f['on_isw'] * 1e9:.3f}")
        print(f"{x}_sw_vdd_off_na = {f['off_isw'] * 1e9:.3f}")
        print(f"{x}_ton_ns = {f['ton_s'] * 1e9:.3f}")
        print(f"{x}_toff_ns = {f['toff_s'] * 1e9:.3f}")
        print(f"{x}_nb_dev_pct = {f['nb_dev_pct']:.3f}")
        print(f"{x}_vbi_dip_mv = {f['vbi_dip_v'] * 1e3:.2f}")
        print(f"{x}_nb_dev_off_pct = {f['nb_dev_off_pct']:.3f}")
        print(f"{x}_vbi_bump_off_mv = {f['vbi_bump_off_v'] * 1e3:.2f}")
        print(f"{x}_end_err_pct = {(f['end_ia'] - f['end_ib']) / on_sw * 100:.3f}")
    if "det" in loads:
        late, xc, yc = col["v(latedeta)"], col["v(xdeta.xc)"], col["v(xdeta.yc)"]
        print(f"det_late_on = {int(final_value(t, late, T_OFF) > vdd / 2)}")
        print(f"det_late_off = {int(final_value(t, late, T_ON) > vdd / 2)}")
        print(f"det_xc_off_v = {final_value(t, xc, T_ON):.4f}")
        print(f"det_yc_off_v = {final_value(t, yc, T_ON):.4f}")
        print(f"det_xc_on_v = {final_value(t, xc, T_OFF):.4f}")
        print(f"det_yc_on_v = {final_value(t, yc, T_OFF):.4f}")
    print(f"cpu_s = {spicekit.child_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"bias_sw_tran: {exc}", file=sys.stderr)
        sys.exit(1)
