#!/usr/bin/env python3
"""Transient bench of ffe_driver with its real neighbours: levels, de-emphasis, device voltages.

Circuit (every block as transistors, from build/cells): bias_gen from a 50 uA reference
with 1 Mohm of output resistance; two cml_buf (I and Q at 2.5 GHz, Q 100 ps after I, fed
from 50 ohm pulse sources at L1 levels with 25 ps 10-90 % edges) clocking three
carve_mux4 (pre, main, post); their twelve data inputs are 2.5 Gb/s PWL sources at L1
from 50 ohm with 25 ps edges, each changing 200 ps before its window opens
(docs/architecture.md, timing plan); the carve outputs drive ffe_driver, whose pads
carry one pad_esd each and the far end at the pads (no channel): 50 ohm to vcc and
180 fF per side. The codes are static, vdd or vss through 1 kohm.

Pattern: 12 bits repeated at 10 Gb/s, 1111 0 1 0000 1 0 (main); pre carries the bit after
main's, post the bit before. Output bit n is carved in window n mod 4 of the clock cycle
that starts at T0 + 4 UI floor(n / 4), T0 = 400 ps (I's first rising edge at the sources).

Four runs from an operating point each, one ngspice process per corner (codes altered
between runs): ffe_off (pre 0, post 0), post6 (0, 6: 12.0 dB nominal), pre2post4 (2, 4:
12.0 dB nominal), post7 (0, 7: 18.1 dB nominal). Each run is 2.85 ns; levels are read in
the second pattern period (bits 12 to 23), device voltages over 0.5 to 2.85 ns.

A bit's level is the average of v(txp) - v(txn) from 55 % to 80 % of a UI after the
output crossing (the delay is measured once, in ffe_off, at the falling edge into bit 16).
run: settled run bits 14 (high) and 20 (low); trans: isolated bits 17, 22 (high) and
16, 23 (low). Printed, S the run's name:
  run_mvppd_S, trans_mvppd_S, deemph_db_S = 20 log10(trans / run)
  swing_mvppd (= run_mvppd_ffe_off), delay_ps (carve output crossing at the driver's
  input to pad crossing), edge_rise_ps, edge_fall_ps (10-90 % of the settled levels)
  vbc_max_S       largest forward VBC of any driver pair: base net (after the level
                  shift) against the collector it switches, idle pairs included
  vce_max_q_S, vce_min_q_S   driver pairs (collector txp/txn against em, ea of each segment;
                  the minimum over the pairs that carry a tail in that run)
  vce_max_qt_S, vce_min_qt_S tails (tc - te); vds_max_sw_S, vds_min_sw_S steering switches
                  in use (em or ea against tc); vce_min_ls_S, vce_max_ls_S level-shift sinks;
                  vce_max_qgh_S the vgh bias devices
  carve_vbc_max_S largest forward VBC of the main carve_mux4's data pairs (their collectors
                  are the driver's input nets)
  icc_ma_S        vcc current of the driver with its pads and far-end terminations
  idd_ua_S        vdd current of the driver
Exits non-zero when ngspice fails or a figure is missing.
Usage: ffe_driver_tran.py [--corner tt] [--cells DIR] [--rundir DIR]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
UI = 100e-12
RAMP = 25e-12 / 0.8          # linear ramp whose 10-90 % time is 25 ps
T0 = 400e-12                 # first rising edge of I at the clock sources
PATTERN = [1, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1, 0]
TSTOP = 2.85e-9
T_V = 0.5e-9                 # device voltages are tracked from here
WIN = (0.55, 0.80)           # level window, fractions of a UI after the output crossing
RUNS = (("ffe_off", 0, 0), ("post6", 0, 6), ("pre2post4", 2, 4), ("post7", 0, 7))
BITS = {"rh": [14], "rl": [20], "th": [17, 22], "tl": [16, 23]}
CELLS = ("bias_gen", "cml_buf", "carve_mux4", "ffe_driver", "pad_esd")
UNITS = 16


def stream(shift: int, k: int) -> list[int]:
    n = len(PATTERN)
    return [PATTERN[(4 * m + k + shift) % n] for m in range(n // 4)]


def data_pwl(bits: list[int], inv: bool) -> str:
    """One period of a 2.5 Gb/s stream; PWL time 0 is 200 ps into bit 0 (repeat r=0)."""
    hi, lo = 0.0, -0.3
    val = [(lo if b else hi) if inv else (hi if b else lo) for b in bits]
    val.append(val[0])
    pts = [(0.0, val[0])]
    for m in range(1, len(bits) + 1):
        if val[m] != val[m - 1]:
            tb = m * 4 * UI - 2 * UI
            pts += [(tb - RAMP / 2, val[m - 1]), (tb + RAMP / 2, val[m])]
    pts.append((len(bits) * 4 * UI, val[0]))
    return " ".join(f"{t * 1e12:.2f}p {v:g}" for t, v in pts)


def on_alt(k: int, pre: int, post: int) -> bool:
    """Segment k is on its pre (k < 8) or post (k >= 8) pair: the decoder's rule."""
    return k < min(pre, 8) if k < 8 else (k - 8) < min(post, 8)


def deck(corner: str, cells: Path) -> str:
    paths = [spicekit.leaf_netlist(c, cells) for c in CELLS]
    lines = [f"* ffe_driver_tran, corner {corner}", spicekit.header(corner)]
    lines += [f".include {p}" for p in paths]
    lines += ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vdrv vcc vccd 0", "vddd vdd vddd 0",
              "iiref vcc iref 50u", "rriref vcc iref 1meg", "ren en vdd 1k",
              "xbias iref en vb_clk vb_dat vb_drv vcc 0 bias_gen"]
    td, pw = T0 - RAMP / 2, 2 * UI - RAMP
    for name, t in (("ci", td), ("cq", td + UI)):
        for s, (a, b) in (("p", (-0.3, 0)), ("n", (0, -0.3))):
            lines += [f"v{name}{s} s{name}{s} vcc pulse({a} {b} {t * 1e12:.3f}p {RAMP * 1e12:.2f}p "
                      f"{RAMP * 1e12:.2f}p {pw * 1e12:.2f}p 400p)",
                      f"r{name}{s} s{name}{s} b{name}{s} 50"]
    lines += ["xbufi bcip bcin cip cin vb_clk vcc 0 cml_buf",
              "xbufq bcqp bcqn cqp cqn vb_clk vcc 0 cml_buf"]
    for tap, shift in (("pr", 1), ("mn", 0), ("po", -1)):
        for k in range(4):
            tdk = T0 + k * UI - 2 * UI + 2 * UI   # changes 200 ps before window k opens
            for s, inv in (("p", False), ("n", True)):
                lines += [f"v{tap}{k}{s} s{tap}{k}{s} vcc pwl({data_pwl(stream(shift, k), inv)} "
                          f"r=0 td={tdk * 1e12:.0f}p)",
                          f"r{tap}{k}{s} s{tap}{k}{s} {tap}{k}{s} 50"]
    ins = " ".join(f"{{t}}{k}p {{t}}{k}n".format(t="{t}", k=k) for k in range(4))
    for tap, out in (("pr", "pre"), ("mn", "main"), ("po", "post")):
        lines.append(f"xc{out} " + ins.replace("{t}", tap) +
                     f" cip cin cqp cqn {out}p {out}n {out+'p '+out+'n' if out == 'main' else 'vcc vcc'} vb_drv {'vbl' + out + ' ' + ('vbl' + out if out == 'main' else '0')} vcc 0 carve_mux4")
    for i in range(8):
        lines += [f"vkpre{i} kpre{i} 0 0", f"rkpre{i} ffe_pre{i} kpre{i} 1k",
                  f"vkpost{i} kpost{i} 0 0", f"rkpost{i} ffe_post{i} kpost{i} 1k"]
    lines += ["xdrv prep pren mainp mainn postp postn",
              "+ " + " ".join(f"ffe_pre{i}" for i in range(8)),
              "+ " + " ".join(f"ffe_post{i}" for i in range(8)),
              "+ txp txn vb_drv vccd vddd 0 ffe_driver",
              "xpadp txp vccd 0 pad_esd", "xpadn txn vccd 0 pad_esd",
              "rfp txp vccd 50", "cfp txp 0 180f", "rfn txn vccd 50", "cfn txn 0 180f",
              "* gear: as in the carve_mux4 bench", ".option method=gear",
              ".control", "set num_threads=1"]
    for r, (run, pre, post) in enumerate(RUNS):
        therm = {"pre": spicekit.thermometer(pre, "pre"), "post": spicekit.thermometer(post, "post")}
        for i in range(8):
            for tap in ("pre", "post"):
                lines.append(f"alter @vk{tap}{i}[dc] = {'$vddset' if therm[tap][i] else '0'}")
        if r == 0:
            lines = [l for l in lines if not l.startswith("alter")]
        lines += [f"tran 0.5p {TSTOP:.3e} 0 2p", "let vd = v(txp) - v(txn)",
                  "let vi = v(mainp) - v(mainn)"]
        if r == 0:
            # vectors live in their analysis' plot: keep the supply and the delay in
            # variables for the later runs
            lines += ["let vddv = v(vdd)[0]", "set vddset = $&vddv",
                      "meas tran tx when vd=0 fall=1 td=1.95n",
                      "meas tran txi when vi=0 fall=1 td=1.95n",
                      "let dly0 = tx - 2.0n", "set dlyset = $&dly0",
                      "let tpd = (tx - txi) * 1e12",
                      'echo "delay_ps = $&tpd"']
        lines.append("let dly = $dlyset")
        for cls, ks in BITS.items():
            lines.append(f"let {cls} = 0")
            for k in ks:
                a = T0 + k * UI + WIN[0] * UI
                b = T0 + k * UI + WIN[1] * UI
                lines += [f"let wa = {a:.4e} + dly", f"let wb = {b:.4e} + dly",
                          f"meas tran m{cls}{k} avg vd from=$&wa to=$&wb",
                          f"let {cls} = {cls} + m{cls}{k}"]
            lines.append(f"let {cls} = {cls} / {len(ks)}")
        lines += ["let runpp = (rh - rl) * 1e3", "let transpp = (th - tl) * 1e3",
                  "let de = 20 * log10(transpp / runpp)",
                  f'echo "run_mvppd_{run} = $&runpp"', f'echo "trans_mvppd_{run} = $&transpp"',
                  f'echo "deemph_db_{run} = $&de"']
        if r == 0:
            lines += ['echo "swing_mvppd = $&runpp"',
                      "let v10 = rl + 0.1 * (rh - rl)", "let v90 = rl + 0.9 * (rh - rl)",
                      "meas tran tr1 when vd=v10 rise=1 td=2.35n",
                      "meas tran tr2 when vd=v90 rise=1 td=2.35n",
                      "meas tran tf1 when vd=v90 fall=1 td=1.95n",
                      "meas tran tf2 when vd=v10 fall=1 td=1.95n",
                      "let er = (tr2 - tr1) * 1e12", "let ef = (tf2 - tf1) * 1e12",
                      'echo "edge_rise_ps = $&er"', 'echo "edge_fall_ps = $&ef"']
        frm = f"from={T_V:.3e} to={TSTOP:.3e}"
        track: list[tuple[str, str, str]] = []   # (expression, kind, accumulator)
        for j, (b, c) in enumerate((("lmainp", "txn"), ("lmainn", "txp"), ("lprep", "txp"),
                                    ("lpren", "txn"), ("lpostp", "txp"), ("lpostn", "txn"))):
            track.append((f"v(xdrv.{b}) - v({c})", "max", "vbcmax"))
        for k in range(UNITS):
            alt = on_alt(k, pre, post)
            for col in ("txp", "txn"):
                track.append((f"v({col}) - v(xdrv.em{k})", "max", "vceqmax"))
                track.append((f"v({col}) - v(xdrv.ea{k})", "max", "vceqmax"))
                node = f"ea{k}" if alt else f"em{k}"
                track.append((f"v({col}) - v(xdrv.{node})", "min", "vceqmin"))
            node = f"ea{k}" if alt else f"em{k}"
            track.append((f"v(xdrv.tc{k}) - v(xdrv.te{k})", "max", "vcetmax"))
            track.append((f"v(xdrv.tc{k}) - v(xdrv.te{k})", "min", "vcetmin"))
            track.append((f"v(xdrv.{node}) - v(xdrv.tc{k})", "max", "vdsmax"))
            track.append((f"v(xdrv.{node}) - v(xdrv.tc{k})", "min", "vdsmin"))
        for tap in ("prep", "pren", "mainp", "mainn", "postp", "postn"):
            # the level-shift sinks QLS: collector sc_<tap>, emitter se_<tap>
            track.append((f"v(xdrv.sc_{tap}) - v(xdrv.se_{tap})", "min", "vcelsmin"))
            track.append((f"v(xdrv.sc_{tap}) - v(xdrv.se_{tap})", "max", "vcelsmax"))
        track.append(("v(xdrv.vghc) - v(xdrv.ghe)", "max", "vcegmax"))
        for k in range(4):
            track.append((f"v(mn{k}p) - v(mainn)", "max", "cvbcmax"))
            track.append((f"v(mn{k}n) - v(mainp)", "max", "cvbcmax"))
        accs = sorted({a for _, _, a in track})
        lines += [f"let {a} = {-10 if a.endswith('max') else 10}" for a in accs]
        for n, (expr, kind, acc) in enumerate(track):
            cmp = ">" if kind == "max" else "<"
            lines += [f"let x = {expr}", f"meas tran y{n} {kind} x {frm}",
                      f"if y{n} {cmp} {acc}", f"let {acc} = y{n}", "end"]
        names = {"vbcmax": "vbc_max", "vceqmax": "vce_max_q", "vceqmin": "vce_min_q",
                 "vcetmax": "vce_max_qt", "vcetmin": "vce_min_qt", "vdsmax": "vds_max_sw",
                 "vdsmin": "vds_min_sw", "vcelsmin": "vce_min_ls", "vcelsmax": "vce_max_ls",
                 "cvbcmax": "carve_vbc_max", "vcegmax": "vce_max_qgh"}
        lines += [f'echo "{names[a]}_{run} = ${"&"}{a}"' for a in accs]
        lines += [f"meas tran icc avg i(vdrv) from=1.6n to={TSTOP:.3e}",
                  f"meas tran idd avg i(vddd) from=1.6n to={TSTOP:.3e}",
                  "let iccma = icc * 1e3", "let iddua = idd * 1e6",
                  f'echo "icc_ma_{run} = $&iccma"', f'echo "idd_ua_{run} = $&iddua"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def figure_names() -> list[str]:
    names = ["delay_ps", "swing_mvppd", "edge_rise_ps", "edge_fall_ps"]
    for run, _, _ in RUNS:
        names += [f"{f}_{run}" for f in (
            "run_mvppd", "trans_mvppd", "deemph_db", "vbc_max", "vce_max_q", "vce_min_q",
            "vce_max_qt", "vce_min_qt", "vds_max_sw", "vds_min_sw", "vce_min_ls",
            "vce_max_ls", "vce_max_qgh", "carve_vbc_max", "icc_ma", "idd_ua")]
    return names


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"),
                    help="folder of the leaf netlists (default build/cells)")
    ap.add_argument("--rundir", default=None,
                    help="run folder (default build/work/driver/ffe_driver_tran/CORNER)")
    args = ap.parse_args()
    try:
        rundir = (Path(args.rundir).resolve() if args.rundir else
                  ROOT / "build" / "work" / "driver" / "ffe_driver_tran" / args.corner)
        log = spicekit.run(deck(args.corner, Path(args.cells).resolve()), rundir,
                           name="ffe_driver_tran")
        if "failed" in log:
            raise spicekit.SpiceError(f"a measure failed in {rundir / 'ffe_driver_tran.log'}")
        names = figure_names()
        values = spicekit.need(spicekit.figures(log), *names)
    except spicekit.SpiceError as exc:
        print(f"ffe_driver_tran: {exc}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner}")
    for name, value in zip(names, values):
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
