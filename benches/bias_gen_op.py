#!/usr/bin/env python3
"""bias_gen operating point, enable and start-up: the three tail-bias lines at the lane's loads.

The deck feeds pin iref from a 50 uA current source with a finite output resistance
(5 Mohm to vcc) and drives en from a 1.2 V CMOS-level source through 1 kohm. Each
of vb_clk, vb_dat and vb_drv carries
  - the lane's tails, as one bench device of N real units (npn13G2v Nx=1 El=1 m=N
    over N parallel 2 kohm rppd), collectors at 1.2 V: the
    tail units of qc_tx on each line (--units, default 502, 418 and 494), so that each
    line carries the base current of its real loads, and the capacitance that qc_tx and
    ffe_driver put on the line outside bias_gen,
  - a test tail of 8 units and one of 20 units (collectors at 1.0 V), whose
    per-unit currents are the mirror's output.
Runs, at the corner given by --corner:
  op        operating point with en high
  op, en 0  every line and tail must go off, and iref must stay bounded
  tran      start-up: vcc, vdd and en ramp from 0 over 0.5 ns, as in the lane, and
            the transient starts from every node at 0 V (uic; the test tails'
            collectors ramp with the supply); then from 1.0 us
            the dummy loads' collectors dip by 100 mV every 100 ps (a pair's common
            emitter at each crossover, reaching the line through the Cbc of the tails)
Figures:
  unit_tail_ua          per-unit current of the test tail farthest from 50 uA
  u8_<line>_ua, u20_<line>_ua   per-unit current of each test tail
  err_<line>_pct        (u20 / 50 uA - 1) x 100: the mirror error at the lane's load
  vb_<line>, vbm, iref_v  each line, the master line inside bias_gen and pin iref
  iref_ua               the current that actually enters pin iref
  ibias_ma              supply current of bias_gen alone (its own vcc source)
  vce_max               highest VCE of QR and QF (npn13G2v, rating 2.2 V)
  vboff_<line>, itoff_<line>_ua, iref_off_v, ibias_off_ma   the same with en at 0 V:
                        lines, test-tail currents, the voltage the reference sees, supply
  startup_<line>_ns, startup_ns   last time the 20-unit test tail of a line (and of
                        any line) is more than 1 % away from its final current, from
                        the start of the supply ramp
  ovs_<line>_pct        largest tail current from 2 ns (after the ramp's displacement
                        currents) to the settled window, against its final value
  pump_<line>_mv, ripple_<line>_mv   shift of each line's mean over 1.4-1.5 us from its
                        settled value, and its ripple, under the collector pumping
  isu_off_na            current of the start-up once started (mean over 0.9-1.0 us): the
                        injectors XMPJ2 (into iref) and XMIV (into vbm), the clamp XQDI
                        (iref to vbm while starting) and the sense unit XQS (collector
                        and base), in absolute values, summed
  isu_peak_ma           the largest of that sum during start-up
  vce_qr_tr, vce_qf_tr, vce_qs_tr, vce_tr_max   highest VCE of QR, QF and QS over the
                        start-up transient (0 to 0.9 us, the supply ramp included)
  vbci_bias_gen_GROUP_max_v, _limit_v, _margin_v, _at_ns, vbci_bias_gen_GROUP_device: PATH
                        the inner junction (VBIC's vbc, bi to ci) of every HBT of bias_gen,
                        saved in the transient and judged from 0.9 us (settled) to the end
                        (the collector pumping included) per device group against the
                        tail-unit limit of the corner (benches/cmlbench.py, INNER_GROUPS,
                        INNER_LIMIT; negative margin: over; an HBT in no group fails the
                        run); vbci_margin_min_v, inner_vbc_ok
  cpu_s                 CPU seconds of the ngspice run
Exits non-zero when ngspice fails or a figure is missing.
Usage: bias_gen_op.py [--corner tt] [--cells DIR] [--units 502,418,494] [--rundir DIR]
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cmlbench  # noqa: E402
import hbtjunction  # noqa: E402
import spicekit  # noqa: E402

ROOT = spicekit.ROOT
LINES = ("clk", "dat", "drv")
UNIT_R = "w=1e-6 l=7.5e-6 b=0"   # the 2 kohm unit emitter resistor of bias_gen
# Tail units on vb_clk, vb_dat, vb_drv in qc_tx (counted as benches/bias_gen_ac.py says)
# and the capacitance on each line outside bias_gen: qc_tx's route, and on vb_drv
# ffe_driver's 30 x 30 um MIM and 15 fF.
UNITS = (502, 418, 494)
LINE_CAPS = {"clk": ["30f"], "dat": ["30f"], "drv": ["45f", "mim"]}
T_RAMP = 0.5e-9                  # supply ramp, as in the lane
T_SET = 0.9e-6                   # settled: final values are taken over 0.9-1.0 us
T_PUMP = 1.0e-6                  # the collector pumping starts here
T_END = 1.5e-6


def deck(corner: str, cells: Path, units: tuple[int, ...]) -> tuple[str, dict, list]:
    net = cells / "bias_gen.spice"
    if not net.is_file():
        raise spicekit.SpiceError(f"missing netlist {net}")
    d = [f"* bias_gen_op, corner {corner}", spicekit.header(corner), f".include {net}",
         f"vccbg vccbg 0 dc {{vcc}} pwl(0 0 {T_RAMP:.3e} {{vcc}})",    # bias_gen's own supply
         f"vccl vccl 0 dc {{vcc}} pwl(0 0 {T_RAMP:.3e} {{vcc}})",      # the reference source's
         f"vcd vcd 0 dc 1.2 pwl(0 0 {T_RAMP:.3e} 1.2 {T_PUMP:.7e} 1.2 {T_PUMP + 20e-12:.7e} 1.1 "
         f"{T_PUMP + 30e-12:.7e} 1.1 {T_PUMP + 50e-12:.7e} 1.2 {T_PUMP + 100e-12:.7e} 1.2) "
         f"r={T_PUMP:.7e}",
         f"ven enr 0 dc {{vdd}} pwl(0 0 {T_RAMP:.3e} {{vdd}})",
         "ren enr en 1k",
         "iref vccl irs 50u", "rref vccl irs 5meg", "viref irs iref 0",
         "xbg iref en vb_clk vb_dat vb_drv vccbg 0 bias_gen"]
    for ln, n in zip(LINES, units):
        vb = f"vb_{ln}"
        d += [f"vc8{ln} c8{ln} 0 dc 1.0 pwl(0 0 {T_RAMP:.3e} 1.0)",
              f"xt8{ln} c8{ln} {vb} e8{ln} 0 npn13G2v Nx=1 El=1 m=8",
              f"xr8{ln} e8{ln} 0 0 rppd {UNIT_R} m=8",
              f"vc20{ln} c20{ln} 0 dc 1.0 pwl(0 0 {T_RAMP:.3e} 1.0)",
              f"xt20{ln} c20{ln} {vb} e20{ln} 0 npn13G2v Nx=1 El=1 m=20",
              f"xr20{ln} e20{ln} 0 0 rppd {UNIT_R} m=20",
              f"xtd{ln} vcd {vb} ed{ln} 0 npn13G2v Nx=1 El=1 m={n}",
              f"xrd{ln} ed{ln} 0 0 rppd {UNIT_R} m={n}",
              *[f"xcx{ln}{k} {vb} 0 cap_cmim w=30e-6 l=30e-6 m=1" if c == "mim"
                else f"ccx{ln}{k} {vb} 0 {c}" for k, c in enumerate(LINE_CAPS[ln])]]
    lets = []
    for ln in LINES:
        lets += [f"let u8_{ln}_ua = -i(vc8{ln})/8*1e6",
                 f"let u20_{ln}_ua = -i(vc20{ln})/20*1e6",
                 f"let err_{ln}_pct = (u20_{ln}_ua/50-1)*100",
                 f"print u8_{ln}_ua u20_{ln}_ua err_{ln}_pct",
                 f"let vb_{ln} = v(vb_{ln})", f"print vb_{ln}"]
    # QR and QF: their collectors, as the netlist names them
    qf = re.search(r"^XQF\s+(\S+)\s", net.read_text(), re.M | re.I)
    if not qf:
        raise spicekit.SpiceError("bias_gen has no XQF (the beta helper)")
    cf = "vccbg" if qf.group(1).lower() == "vcc" else f"xbg.{qf.group(1)}"
    vce = ["v(iref)-v(xbg.er)", f"v({cf})-v(xbg.vbm)"]
    # the start-up: injectors XMPJ2 (into iref) and XMIV (into vbm), clamp XQDI, sense XQS
    text = net.read_text()
    su = {}
    for name in ("XMPJ2", "XMIV", "XQDI", "XQS"):
        m = re.search(rf"^{name}\s+(\S+)\s+(\S+)\s+(\S+)\s", text, re.M | re.I)
        if not m:
            raise spicekit.SpiceError(f"bias_gen has no {name} (start-up injector or sense)")
        su[name] = m.groups()
    isu = ("abs(@n.xbg.xmpj2.nsg13_hv_pmos[ids])+abs(@n.xbg.xmiv.nsg13_hv_nmos[ids])"
           "+abs(@q.xbg.xqdi.qnpn13g2v[ic])+abs(@q.xbg.xqdi.qnpn13g2v[ib])"
           "+abs(@q.xbg.xqs.qnpn13g2v[ic])+abs(@q.xbg.xqs.qnpn13g2v[ib])")
    qs_c, _, qs_e = su["XQS"]
    vce_tr = {"qr": "v(iref)-v(xbg.er)", "qf": f"v({cf})-v(xbg.vbm)",
              "qs": f"v(xbg.{qs_c})-v(xbg.{qs_e})"}
    fin = f"from={T_SET:.4e} to={T_PUMP:.4e}"
    # the inner junction of every HBT of bias_gen, saved in the start-up transient
    devs = cmlbench.inner_for_deck([net], d, keep={"bias_gen"})
    _, wr, chunks = cmlbench.inner_wrdata(devs)
    vbci = " ".join(hbtjunction.vector_name(p, m) for p, (m, *_r) in devs.items())
    d += [".option gmin=1e-15 reltol=1e-4",
          ".control", "set num_threads=1",
          "op", *lets,
          "let vbm = v(xbg.vbm)", "let iref_v = v(iref)", "let iref_ua = i(viref)*1e6",
          "let ibias_ma = -i(vccbg)*1e3", "print vbm iref_v iref_ua ibias_ma",
          *[f"let vce{k} = {v}" for k, v in enumerate(vce)],
          "print " + " ".join(f"vce{k}" for k in range(len(vce))),
          # en low: every line must go to vss, every tail off, iref bounded
          "alter ven dc = 0", "op",
          *[f"let vboff_{ln} = v(vb_{ln})" for ln in LINES],
          *[f"let itoff_{ln}_ua = -(i(vc8{ln})+i(vc20{ln}))*1e6" for ln in LINES],
          "let ibias_off_ma = -i(vccbg)*1e3", "let iref_off_v = v(iref)",
          "print " + " ".join(f"vboff_{ln} itoff_{ln}_ua" for ln in LINES)
          + " ibias_off_ma iref_off_v",
          f"alter ven dc = {spicekit.corner(corner)['vdd']}",
          # start-up from a supply ramp, every node at 0 V
          "save all @n.xbg.xmpj2.nsg13_hv_pmos[ids] @n.xbg.xmiv.nsg13_hv_nmos[ids] "
          "@q.xbg.xqdi.qnpn13g2v[ic] @q.xbg.xqdi.qnpn13g2v[ib] "
          "@q.xbg.xqs.qnpn13g2v[ic] @q.xbg.xqs.qnpn13g2v[ib] " + vbci,
          f"tran 0.1n {T_END:.4e} 0 0.2n uic",
          # 15 digits: two time points of the pumping's edges lie closer than wrdata's
          # default 8 digits tell apart
          "set numdgt=15", *wr,
          f"let isu = {isu}",
          f"meas tran isu_fin avg isu {fin}", "let isu_off_na = isu_fin*1e9",
          f"meas tran isu_pk max isu from=0 to={T_SET:.4e}", "let isu_peak_ma = isu_pk*1e3",
          "print isu_off_na isu_peak_ma",
          *[f"let vcet_{k} = {v}" for k, v in vce_tr.items()],
          *[f"meas tran vce_{k}_tr max vcet_{k} from=0 to={T_SET:.4e}" for k in vce_tr],
          "print " + " ".join(f"vce_{k}_tr" for k in vce_tr),
          *[f"let it_{ln} = -i(vc20{ln})" for ln in LINES],
          *[f"meas tran fin_{ln} avg it_{ln} {fin}" for ln in LINES],
          *[f"meas tran itmax_{ln} max it_{ln} from={4 * T_RAMP:.4e} to={T_SET:.4e}" for ln in LINES],
          *[f"let ovs_{ln}_pct = (itmax_{ln}/fin_{ln}-1)*100" for ln in LINES],
          # last time a test tail is more than 1 % from its final current
          *[f"let off_{ln} = abs(it_{ln}-fin_{ln}) gt 0.01*fin_{ln}" for ln in LINES],
          *[f"let last_{ln} = vecmax(time*off_{ln}*(time lt {T_SET:.4e}))" for ln in LINES],
          *[f"let startup_{ln}_ns = last_{ln}*1e9" for ln in LINES],
          "print " + " ".join(f"startup_{ln}_ns" for ln in LINES),
          *[f"meas tran vbfin_{ln} avg v(vb_{ln}) {fin}" for ln in LINES],
          *[f"meas tran vbp_{ln} avg v(vb_{ln}) from=1.4u to=1.5u" for ln in LINES],
          *[f"meas tran vbpx_{ln} max v(vb_{ln}) from=1.4u to=1.5u" for ln in LINES],
          *[f"meas tran vbpn_{ln} min v(vb_{ln}) from=1.4u to=1.5u" for ln in LINES],
          *[f"let pump_{ln}_mv = (vbp_{ln}-vbfin_{ln})*1e3" for ln in LINES],
          *[f"let ripple_{ln}_mv = (vbpx_{ln}-vbpn_{ln})*1e3" for ln in LINES],
          "print " + " ".join(f"pump_{ln}_mv ripple_{ln}_mv" for ln in LINES),
          "print " + " ".join(f"ovs_{ln}_pct" for ln in LINES),
          ".endc", ".end"]
    return "\n".join(d) + "\n", devs, chunks


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", type=Path, default=ROOT / "build" / "cells")
    ap.add_argument("--units", default=",".join(map(str, UNITS)))
    ap.add_argument("--rundir", type=Path, default=None)
    args = ap.parse_args()
    units = tuple(int(u) for u in args.units.split(","))
    if len(units) != 3 or min(units) < 1:
        print("bias_gen_op: --units takes three positive counts", file=sys.stderr)
        return 1
    rundir = args.rundir or ROOT / "build" / "work" / "clkbias" / "bias_gen_op" / args.corner
    names = [f"{k}_{ln}_{u}" for ln in LINES for k, u in (("u8", "ua"), ("u20", "ua"),
                                                           ("err", "pct"))]
    names += [f"vb_{ln}" for ln in LINES] + ["vbm", "iref_v", "iref_ua", "ibias_ma"]
    names += [f"vboff_{ln}" for ln in LINES] + [f"itoff_{ln}_ua" for ln in LINES]
    names += ["ibias_off_ma", "iref_off_v"] + [f"startup_{ln}_ns" for ln in LINES]
    names += [f"ovs_{ln}_pct" for ln in LINES]
    names += [f"{k}_{ln}_mv" for ln in LINES for k in ("pump", "ripple")]
    names += ["isu_off_na", "isu_peak_ma", "vce_qr_tr", "vce_qf_tr", "vce_qs_tr"]
    try:
        cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        text, devs, chunks = deck(args.corner, args.cells.resolve(), units)
        log = spicekit.run(text, rundir, "bias_gen_op")
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        figs = spicekit.figures(log)
        spicekit.need(figs, *names, "vce0", "vce1")
        wi = cmlbench.inner_read(rundir, chunks)
        inner = cmlbench.inner_judge(wi["time"], wi, devs, args.corner, t_from=T_SET)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"bias_gen_op: {exc}", file=sys.stderr)
        return 1
    units_ua = [figs[f"{k}_{ln}_ua"] for ln in LINES for k in ("u8", "u20")]
    figs["unit_tail_ua"] = max(units_ua, key=lambda u: abs(u - 50.0))
    figs["vce_max"] = max(figs["vce0"], figs["vce1"])
    figs["startup_ns"] = max(figs[f"startup_{ln}_ns"] for ln in LINES)
    figs["vce_tr_max"] = max(figs[f"vce_{k}_tr"] for k in ("qr", "qf", "qs"))
    figs["cpu_s"] = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    print(f"# bias_gen_op corner {args.corner}, units {units}")
    for n in ["unit_tail_ua", *names, "startup_ns", "vce_max", "vce_tr_max", "cpu_s"]:
        print(f"{n} = {figs[n]:.6g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
