#!/usr/bin/env python3
"""Power-sequence bench: vcc before vdd and vdd before vcc, then the release of div_rst.

Circuit, all transistors (schematic netlists): cml_div2r and capture (spice/capture.spice),
the three cmos_div2, and one cmos2cml whose input is ck625 (a CMOS stream that toggles as
soon as the dividers run) loaded by a cml_latch data input and 5 fF per side. The
detector's replica input qr is held at vss (no ser_32to8 in this bench).
Sources: I at 2.5 GHz at L2 levels that follow the bench's vcc (vcc - VBE of a cml_buf
follower, cmlbench.VBE_FOLLOWER, scaled by vcc's ramp), behind 50 ohm, 25 ps edges; the
tail bias stand-in of cmlbench on vcc. Each supply is a PWL source behind 0.5 ohm with
20 pF; an "off" supply is held at 0 V (a supply switched off but low in impedance, so
the current pushed into it shows). div_rst and cap_sel come from the logic, which is on
vdd: div_rst follows vdd (high) until T_REL, cap_sel is 0; both through 1 kohm.
Sequences: "vcc_first": vcc ramps at T_FIRST, vdd at T_SECOND; "vdd_first": the other
way round. Ramps 0.5 ns long. div_rst is released at T_REL in both.

Prints, for each sequence (prefix vcc_first_ or vdd_first_): the mean vcc and vdd
currents over the last 3 ns while only the first supply is up and over the last 3 ns
before the release with both up; the largest current pushed into the vdd rail and the
largest vdd node voltage while only the first supply is up; the peak supply currents
of the whole run (the power-up surge); while div_rst holds the divider: the force
current of cml_divrst (its switch M1's drain current: the clocked force pair's and the
hold-phase pair's tails together), sp - sn and mp - mn (slave and master), the inner
base-collector voltage (VBIC's vbc) of the slave's hold transistor on sn (xs.xq3) and of
the master's conducting hold transistor (xm.xq4), at their most forward, the divider
output dvp - dvn and how much it moves, and the hv device's (M1's) largest VDS; the largest
|VDS|, |VGS|, |VGD| and |VDB| of cmos2cml's lv devices over the whole run and its dp/dn
with vdd off; first_clk312_ns (from the release of div_rst to the first rising vdd/2
crossing of clk312) and rst_to_i_rise_ps (from the release to the next rising crossing
of I); and the bench's CPU seconds. Exits non-zero when ngspice fails, a
figure is missing or clk312 does not start.
Usage: power_seq_tran.py [--corner tt] [--tmax 1e-12]; about 530 CPU seconds at ff_cold
with 1 ps steps, 250 at ss_cold with 4 ps (the static clock multiplexer); with capture's
ckswitch and the 1 ns longer run, 739 CPU s at ff_cold (first clk312 2.378 ns after the
release in both sequences). With the clocked cml_divrst: 775 / 621 / 669 / 823 CPU s at
tt / ss_hot / ss_cold / ff_cold (figures in spice/capture.spice's header).
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
from cmlbench import VBE_FOLLOWER, RAMP, BIAS  # noqa: E402

# cmlbench's bias stand-in with its 50 uA reference scaled by vcc's ramp (an ideal 50 uA
# into a rail at 0 V stops the transient)
BIAS_SEQ = BIAS.replace("iref vcc bref 50u", "biref vcc bref i = 50u * max(min(v(vcc) / 2.375, 1), 0)")
# and 200 ohm between its follower and the vb line's 0.6 pF: undamped, the ramped run
# stopped at ff_cold with "timestep too small" in the reference transistor
BIAS_SEQ = BIAS_SEQ.replace("xqh vcc bref vb 0 npn13G2v Nx=1 El=1",
                            "xqh vcc bref vbh 0 npn13G2v Nx=1 El=1\nrvbh vbh vb 200")
from capture_tran import crossings  # noqa: E402

ROOT = spicekit.ROOT
TIN = 400e-12
T_FIRST = 0.5e-9
T_SECOND = 8.0e-9
T_UP = 0.5e-9            # ramp length of each supply
T_REL = 19.83e-9         # div_rst released here: its vdd/2 crossing falls about 100 ps after a
                         # rising crossing of I (19.8 ns), while I is high, 300 ps before the next
T_STOP = T_REL + 6.0e-9   # the first clk312 edge came 0.8 to 1.3 ns after the release with
                          # the static clock mux; capture's ckswitch adds 1.6 ns (cap_sel 0)
T_WIN = 3.0e-9           # mean currents over the last T_WIN before the second ramp and the release
LEAVES = ["cml_latch", "cml_mux2", "cml_buf", "cml2cmos", "cmos_div2", "cmos_ser2",
          "cmos2cml", "cmos_ckmux", "cmos_dffnr", "cml_divrst"]
LEVELS = ["capture.spice"]
LV = [("m1", "xcc.x", "ck625", "0", "0"), ("m2", "xcc.x", "ck625", "vdd", "vdd"),
      ("m3", "ck625", "vdd", "xcc.z", "0"), ("m4", "xcc.z", "0", "ck625", "vdd"),
      ("m5", "xcc.dp", "xcc.x", "0", "0"), ("m6", "xcc.dp", "xcc.x", "vdd", "vdd"),
      ("m7", "xcc.dn", "xcc.z", "0", "0"), ("m8", "xcc.dn", "xcc.z", "vdd", "vdd")]
SAVES = ["v(vcc)", "v(vdd)", "i(vvcc)", "i(vvdd)", "v(clk312)", "v(rst)",
         "v(xcc.x)", "v(xcc.z)", "v(xcc.dp)", "v(xcc.dn)", "v(ck625)",
         "v(sp)", "v(sn)", "v(xdiv.xr.es)", "v(dvp)", "v(dvn)", "v(ip)", "v(in)",
         "@n.xdiv.xr.xm1.nsg13_hv_nmos[ids]", "v(xdiv.mp)", "v(xdiv.mn)",
         "@q.xdiv.xs.xq3.qnpn13g2[vbc]", "@q.xdiv.xm.xq4.qnpn13g2[vbc]"]
T_MAX = 1e-12            # largest time step: with 4 ps the run stopped at ff_cold ("timestep
                         # too small" in an npn13G2v of cml_buf); 4 ps ran at ss_cold


def deck(header: str, netlist: str, corner: str, vdd: float, vcc: float, seq: str,
         out: Path) -> str:
    t_cc, t_dd = (T_FIRST, T_SECOND) if seq == "vcc_first" else (T_SECOND, T_FIRST)
    hi_off = VBE_FOLLOWER[corner]
    td = 200e-12 - RAMP / 2
    pw = TIN / 2 - RAMP
    L = [f"* power_seq_tran: {seq}, corner {corner}", header.rstrip(), netlist.rstrip(),
         f"vvcc vccs 0 pwl(0 0 {t_cc:.3e} 0 {t_cc + T_UP:.3e} {vcc:.4f})", "rvcc vccs vcc 0.5",
         "cvcc vcc 0 20p",
         f"vvdd vdds 0 pwl(0 0 {t_dd:.3e} 0 {t_dd + T_UP:.3e} {vdd:.4f})", "rvdd vdds vdd 0.5",
         "cvdd vdd 0 20p",
         BIAS_SEQ,
         # I at L2: a unit pulse scaled to the follower levels of the present vcc
         f"vu us 0 pulse(0 1 {td:.4e} {RAMP:.4e} {RAMP:.4e} {pw:.4e} {TIN:.4e})",
         f"bip ips 0 v = max(v(vccs) - {hi_off:.4f}, 0) - 0.3 * (1 - v(us)) * min(v(vccs) / {vcc:.4f}, 1)",
         f"bin ins 0 v = max(v(vccs) - {hi_off:.4f}, 0) - 0.3 * v(us) * min(v(vccs) / {vcc:.4f}, 1)",
         "rip ips ip 50", "rin ins in 50",
         # the logic's outputs follow its vdd: div_rst high until T_REL, cap_sel low
         f"vrel rel 0 pwl(0 1 {T_REL:.4e} 1 {T_REL + 125e-12:.4e} 0)",
         "brst rsts 0 v = v(vdds) * v(rel)", "rrst rsts rst 1k",
         "rsel 0 cap_sel 1k",
         "xdiv ip in dvp dvn sp sn rst vb vcc 0 cml_div2r",
         "* capture's one bias port (vbd, the detector's line) straight on the line: the detector "
         "on, as in the capture step (qc_tx puts a bias_sw with cap_det_en high between: "
         "-0.09 % of the tails' current at tt, benches/bias_sw_tran.py)",
         "xcap dvp dvn sp sn 0 cap_sel rst ck1g cap_late vb vcc vdd 0 capture",
         "xd625 ck1g rst ck625 ck625b vdd 0 cmos_div2",
         "xd312 ck625 rst clk312 clk312b vdd 0 cmos_div2",
         "xd156 clk312 rst wclk wclkb vdd 0 cmos_div2",
         "cw312 clk312 0 30f", "cwwk wclk 0 30f", "cw625 ck625 0 10f",
         "xcc ck625 yp yn vb vcc vdd 0 cmos2cml",
         # the load latch held transparent by static L2 levels that follow vcc
         "bckp lckp 0 v = max(v(vcc) - 0.85, 0)", "bckn lckn 0 v = max(v(vcc) - 1.15, 0)",
         "xlat yp yn lckp lckn qp qn vb vcc 0 cml_latch",
         "cwp yp 0 5f", "cwn yn 0 5f",
         ".option method=gear",
         ".save " + " ".join(SAVES),
         ".control", "set num_threads=1",
         f"tran 1p {T_STOP:.5e} 0 {T_MAX:.0e} uic",
         f"wrdata {out} " + " ".join(SAVES),
         ".endc", ".end"]
    return "\n".join(L) + "\n"


def analyse(path: Path, vdd: float, seq: str) -> dict[str, float]:
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(SAVES):
        raise ValueError(f"{path}: expected {len(SAVES)} saved vectors, read shape {raw.shape}")
    t = raw[:, 0]
    names = ["vcc", "vdd", "i_vcc", "i_vdd", "clk312", "rst", "x", "z", "dp", "dn", "ck625",
             "sp", "sn", "es", "dvp", "dvn", "ip", "in", "i_force", "mp", "mn", "vbci_s_hold",
             "vbci_m_hold"]
    w = {n: raw[:, 2 * k + 1] for k, n in enumerate(names)}
    first = (t > T_SECOND - T_WIN) & (t < T_SECOND)
    first_all = (t > T_FIRST) & (t < T_SECOND)
    both = (t > T_REL - T_WIN) & (t < T_REL)
    if not first.any() or not both.any():
        raise ValueError("the run is too short for the sequence's windows")
    node = {"xcc.x": w["x"], "xcc.z": w["z"], "xcc.dp": w["dp"], "xcc.dn": w["dn"],
            "ck625": w["ck625"], "vdd": w["vdd"], "0": np.zeros_like(t)}
    lv_max = 0.0
    for _, d, g, s, b in LV:
        for p, n in ((d, s), (g, s), (g, d), (d, b)):
            lv_max = max(lv_max, float(np.max(np.abs(node[p] - node[n]))))
    t_rel = crossings(t, w["rst"], vdd / 2, -1)
    if t_rel.size != 1:
        raise ValueError(f"div_rst released {t_rel.size} times")
    r312 = crossings(t, w["clk312"], vdd / 2, +1)
    r312 = r312[r312 > t_rel[0]]
    if r312.size < 1:
        raise ValueError("clk312 does not rise after the release")
    pre = r312.size
    t_i = crossings(t, w["ip"] - w["in"], 0.0, +1)
    t_i = t_i[t_i > t_rel[0]]
    early = crossings(t[t < t_rel[0]], w["clk312"][t < t_rel[0]], vdd / 2, +1)
    # ngspice's source current is positive into the source's + node: supply current is -i
    f = {
        "first_only_vcc_ma": -1e3 * float(np.mean(w["i_vcc"][first])),
        "first_only_vdd_ma": -1e3 * float(np.mean(w["i_vdd"][first])),
        "first_only_into_vdd_ua_max": 1e6 * float(np.max(w["i_vdd"][first_all])),
        "first_only_vdd_node_v_max": float(np.max(w["vdd"][first_all])),
        "vcc_peak_ma": -1e3 * float(np.min(w["i_vcc"])),
        "vdd_peak_ma": -1e3 * float(np.min(w["i_vdd"])),
        "both_vcc_ma": -1e3 * float(np.mean(w["i_vcc"][both])),
        "both_vdd_ma": -1e3 * float(np.mean(w["i_vdd"][both])),
        "lv_device_max_v": lv_max,
        "first_only_dp_v_max": float(np.max(np.maximum(w["dp"], w["dn"])[first_all])),
        "clk312_edges_before_release": float(early.size),
        # the divider held by cml_divrst (both supplies up, div_rst high)
        "reset_force_ma": 1e3 * float(np.mean(w["i_force"][both])),
        "reset_sp_minus_sn_v": float(np.mean((w["sp"] - w["sn"])[both])),
        "reset_mp_minus_mn_v": float(np.mean((w["mp"] - w["mn"])[both])),
        "reset_slave_hold_vbci_max_v": float(np.max(w["vbci_s_hold"][both])),
        "reset_master_hold_vbci_max_v": float(np.max(w["vbci_m_hold"][both])),
        "reset_dv_mv": 1e3 * float(np.mean((w["dvp"] - w["dvn"])[both])),
        "reset_dv_swing_mv": 1e3 * float(np.ptp((w["dvp"] - w["dvn"])[both])),
        "reset_hv_vds_max_v": float(np.max(w["es"])),
        "first_clk312_ns": (r312[0] - t_rel[0]) * 1e9,
        "rst_to_i_rise_ps": (t_i[0] - t_rel[0]) * 1e12,
        "clk312_edges_after": float(pre),
    }
    return {f"{seq}_{k}": v for k, v in f.items()}


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"), help="leaf netlists")
    ap.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the SPICE levels")
    ap.add_argument("--tmax", type=float, default=T_MAX, help="largest time step, s")
    args = ap.parse_args(argv)
    globals()["T_MAX"] = args.tmax
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            base = Path(os.environ["SIGNOFF_DIR"]).resolve()
            corner = os.environ["SIGNOFF_CORNER"]
            vdd = float(os.environ["SIGNOFF_VDD"])
            vcc = float(os.environ["SIGNOFF_VCC"])
        else:
            corner = args.corner
            c = spicekit.corner(corner)
            vdd, vcc = c["vdd"], c["vcc"]
            header = spicekit.header(corner)
            parts = []
            for leaf in LEAVES:
                p = Path(args.cells) / f"{leaf}.spice"
                if not p.exists():
                    raise spicekit.SpiceError(f"{p} is missing: run `make netlists`")
                parts.append(f".include {p.resolve()}")
            netlist = "\n".join(parts)
            base = ROOT / "build" / "work" / "cmos" / "power_seq" / corner
        netlist += "\n" + "\n".join(f".include {(Path(args.spice) / p).resolve()}" for p in LEVELS)
        figs: dict[str, float] = {}
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        for seq in ("vcc_first", "vdd_first"):
            rundir = base / seq
            rundir.mkdir(parents=True, exist_ok=True)
            out = rundir / "power_seq.txt"
            spicekit.run(deck(header, netlist, corner, vdd, vcc, seq, out), rundir, name="power_seq")
            figs.update(analyse(out, vdd, seq))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (spicekit.SpiceError, ValueError, OSError) as exc:
        print(f"power_seq_tran: {exc}", file=sys.stderr)
        return 1
    print(f"vdd_v = {vdd:.4g}")
    print(f"vcc_v = {vcc:.4g}")
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    print(f"first_clk312_ns = {figs['vcc_first_first_clk312_ns']:.4g}")
    print(f"bench_cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
