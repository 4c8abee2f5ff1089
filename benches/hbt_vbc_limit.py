#!/usr/bin/env python3
"""hbt_vbc_limit: how far forward the inner base-collector junction of the kit's HBTs may
go before they slow down, per corner, device kind and current density.

A switched device sits alone: its base on a 2.0 V source through 1 H, its emitter drawn by
a fixed DC current source (AC-grounded by 1 F), its collector on a source stepped from 3.0
to 1.0 V (VCB = +1.0 to -1.0 V at the terminals, 20 mV steps; the collector stays above
the grounded substrate, as in the IP); an operating point at each step, self-heating on as
in the kit. At every step the bench reads the VBIC instance inside the kit's subcircuit
(ngspice level 9, instance Qnpn13G2 or Qnpn13G2v): `vbc` is the intrinsic junction's
voltage (bi to ci, behind RCX and RCI), and

  ft_ac  = f |h21(f)| at f = 20 GHz, from an AC current into the base with the collector
           on its source: the device's whole small-signal fT, its collector resistance
           and the epi's modulation included;
  ft_est = gm / (2 pi (cbe + cbex + cbc + cbcx + cbep)), the charge-control estimate
           (cbcp, VBIC's substrate-collector junction, is not part of fT; the CSV also
           gives ft_est with it, ft_est_cbcp).

The limit is vbc10: the inner VBC at which ft_ac first falls 10 % below its value at inner
VBC = -0.3 V (the reverse-biased value: a CML pair at VCE about 1.2 V), going forward.
Also printed per device: ft_ref_ghz (ft_ac there), ftest_ref_ghz, vbc10_terminal (the
terminal VBC at the same point), vbc5 (5 %), vbc50 (ft_ac halved: the cliff) and
vbc10est (ft_est's own 10 % point).

Devices (densities the IP uses): npn13G2 Nx=1 at 0.3, 1, 2 and 3 mA per 0.07 x 0.9 um
emitter (followers, driver pairs, the 3 mA rating), npn13G2 Nx=3 at 1.6 mA per emitter
(carve_mux4's data pairs), npn13G2v Nx=1 El=1 at 0.3 mA/um (carve_mux4's window gates);
and a tail unit, npn13G2v Nx=1 El=1 at 50 uA, not switched, which is judged as a current
source: its base on a diode unit fed 50 uA, both emitters on a 1.15 V source, the
collector stepped the same way; ro_half is the inner VBC at which its output resistance
(dVc / dIc along the sweep; ro_ref_kohm at -0.3 V) falls to half.

Prints `FIGURE_CORNER_DEVICE = number` and cpu_s; writes each corner's swept table to
RUNDIR/CORNER.csv. Exits 1 when a run fails or a figure cannot be made.
Usage: hbt_vbc_limit.py [--corner tt ss_hot ss_cold ff_cold] [--rundir DIR]
"""
from __future__ import annotations

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
VBASE = 2.0                                  # base source, V: the collector stays above the substrate
VCB = np.round(np.arange(1.0, -1.0 - 1e-9, -0.02), 3)   # terminal VCB sweep, V
F_AC = 20e9                                  # frequency of the h21 read, Hz
REF_VBC = -0.3                               # inner VBC of the reference fT, V
DROPS = (5, 10)                              # % falls of fT reported

# name: (subcircuit, instance parameters, emitter current A)
DEVICES = {
    "npn13G2_nx1_0p3ma": ("npn13G2", "Nx=1", 0.3e-3),
    "npn13G2_nx1_1ma": ("npn13G2", "Nx=1", 1.0e-3),
    "npn13G2_nx1_2ma": ("npn13G2", "Nx=1", 2.0e-3),
    "npn13G2_nx1_3ma": ("npn13G2", "Nx=1", 3.0e-3),
    "npn13G2_nx3_1p6ma": ("npn13G2", "Nx=3", 4.8e-3),
    "npn13G2v_el1_0p3ma": ("npn13G2v", "Nx=1 El=1", 0.3e-3),
    "npn13G2v_el1_50ua": ("npn13G2v", "Nx=1 El=1", 50e-6),
}
VE_TAIL = 1.15                               # emitters of the tail and its diode, V
TAILS = ("npn13G2v_el1_50ua",)               # bias units: judged by ro at a fixed VBE, not fT
PARAMS = ("vbc", "vbe", "ic", "ie", "gm", "cbe", "cbc", "cbcx", "cbep", "cbcp", "cbex")


def deck(corner: str) -> str:
    lines = [f"* hbt_vbc_limit: inner VBC against fT, corner {corner}", spicekit.header(corner)]
    for i, (name, (sub, inst, ie)) in enumerate(DEVICES.items()):
        if name in TAILS:
            # a current source: base on a diode unit fed ie, emitters on VE_TAIL
            lines += [f"ve{i} e{i} 0 {VE_TAIL}", f"vh{i} h{i} 0 {VBASE + 1.0}",
                      f"ir{i} h{i} b{i} {ie:.4e}", f"xr{i} b{i} b{i} e{i} 0 {sub} {inst}",
                      f"iac{i} 0 b{i} dc 0 ac 1",
                      f"vc{i} c{i} 0 {VBASE + VCB[0]:.3f}", f"x{i} c{i} b{i} e{i} 0 {sub} {inst}"]
            continue
        lines += [f"vb{i} bs{i} 0 {VBASE}", f"lb{i} bs{i} b{i} 1",
                  f"iac{i} 0 b{i} dc 0 ac 1",
                  f"vc{i} c{i} 0 {VBASE + VCB[0]:.3f}",
                  f"ie{i} e{i} 0 {ie:.4e}", f"ce{i} e{i} 0 1",
                  f"x{i} c{i} b{i} e{i} 0 {sub} {inst}"]
    ctl = [".control", "set num_threads=1", "set noaskquit",
           "foreach vc " + " ".join(f"{VBASE + v:.3f}" for v in VCB)]
    for i in range(len(DEVICES)):
        ctl.append(f"alter vc{i} dc = $vc")
    ctl += ["op", "echo point vc = $vc"]
    for i, (sub, _, _) in enumerate(DEVICES.values()):
        q = f"@q.x{i}.q{sub.lower()}"
        ctl += [f"let d{i}_{p} = {q}[{p}]" for p in PARAMS]
        ctl.append("print " + " ".join(f"d{i}_{p}" for p in PARAMS))
    ctl += [f"ac lin 1 {F_AC:.3e} {F_AC:.3e}"]
    for i in range(len(DEVICES)):
        ctl += [f"let d{i}_h21 = mag(i(vc{i}))", f"print d{i}_h21"]
    ctl += ["end", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


_LINE = re.compile(r"^\s*d(\d+)_([a-z0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")
_POINT = re.compile(r"^\s*point vc = ([-+0-9.eE]+)\s*$")


def parse(log: str) -> dict[str, dict[str, np.ndarray]]:
    """The swept table of each device from the log; raises ValueError on a short table."""
    rows: list[dict] = []
    for line in log.splitlines():
        m = _POINT.match(line)
        if m:
            rows.append({"vcb": round(float(m.group(1)) - VBASE, 3)})
            continue
        m = _LINE.match(line)
        if m and rows:
            rows[-1][(int(m.group(1)), m.group(2))] = float(m.group(3))
    if len(rows) != len(VCB):
        raise ValueError(f"the log holds {len(rows)} sweep points, not {len(VCB)}")
    out = {}
    for i, name in enumerate(DEVICES):
        tab = {}
        for p in PARAMS + ("h21",):
            try:
                tab[p] = np.array([r[(i, p)] for r in rows])
            except KeyError as exc:
                raise ValueError(f"device {name}: a point lacks {p}") from exc
        tab["vcb"] = np.array([r["vcb"] for r in rows])
        ctot = sum(tab[p] for p in ("cbe", "cbex", "cbc", "cbcx", "cbep"))
        tab["ft_est"] = tab["gm"] / (2 * math.pi * ctot)
        tab["ft_est_cbcp"] = tab["gm"] / (2 * math.pi * (ctot + tab["cbcp"]))
        tab["ft_ac"] = tab["h21"] * F_AC
        tab["alpha"] = tab["ic"] / -tab["ie"]
        # output resistance along the sweep (collector source stepped by VCB's step)
        # (a fixed-emitter-current device's ic repeats between steps: inf there, unused)
        with np.errstate(divide="ignore", invalid="ignore"):
            tab["ro"] = np.abs(np.gradient(tab["vcb"], tab["ic"]))
        out[name] = tab
    return out


def fall_point(x: np.ndarray, y: np.ndarray, x_ref: float, pct: float) -> float:
    """First x above x_ref (x rising) where y falls pct % below y(x_ref), interpolated.

    x must rise monotonically over the table. Raises ValueError when y never falls
    that far inside the table or x_ref lies outside it."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if np.any(np.diff(x) <= 0):
        raise ValueError("the inner VBC does not rise monotonically along the sweep")
    if not x[0] <= x_ref <= x[-1]:
        raise ValueError(f"reference {x_ref} V lies outside the sweep {x[0]:.3f}..{x[-1]:.3f} V")
    ref = float(np.interp(x_ref, x, y))
    target = ref * (1 - pct / 100)
    k = np.nonzero((x > x_ref) & (y < target))[0]
    if not len(k):
        raise ValueError(f"fT never falls {pct} % within the sweep")
    j = k[0]
    return float(x[j - 1] + (target - y[j - 1]) * (x[j] - x[j - 1]) / (y[j] - y[j - 1]))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", nargs="+", default=list(CORNERS))
    ap.add_argument("--rundir", default=str(spicekit.ROOT / "build" / "work" / "hbt_vbc_limit"))
    args = ap.parse_args()
    rundir = Path(args.rundir)
    status = 0
    for corner in args.corner:
        try:
            log = spicekit.run(deck(corner), rundir / corner, "hbt_vbc_limit")
            tabs = parse(log)
        except (spicekit.SpiceError, ValueError) as exc:
            print(f"hbt_vbc_limit: {corner}: {exc}", file=sys.stderr)
            status = 1
            continue
        csv = ["device,vcb_terminal,vbc_terminal,vbc_inner,ic_ma,ft_est_ghz,ft_ac_ghz,"
               "ft_est_cbcp_ghz,alpha,ro_kohm"]
        for name, t in tabs.items():
            order = np.argsort(t["vbc"])
            x = t["vbc"][order]
            for k in range(len(x)):
                csv.append(f"{name},{t['vcb'][order][k]:.3f},{-t['vcb'][order][k]:.3f},{x[k]:.4f},"
                           f"{t['ic'][order][k] * 1e3:.4f},{t['ft_est'][order][k] / 1e9:.2f},"
                           f"{t['ft_ac'][order][k] / 1e9:.2f},{t['ft_est_cbcp'][order][k] / 1e9:.2f},"
                           f"{t['alpha'][order][k]:.5f},{t['ro'][order][k] / 1e3:.2f}")
            vterm = -t["vcb"][order]
            figs = {}
            if name in TAILS:
                figs["ro_ref_kohm"] = lambda: float(np.interp(REF_VBC, x, t["ro"][order])) / 1e3
                figs["ro_half"] = lambda: fall_point(x, t["ro"][order], REF_VBC, 50)
            else:
                figs["ft_ref_ghz"] = lambda: float(np.interp(REF_VBC, x, t["ft_ac"][order])) / 1e9
                figs["ftest_ref_ghz"] = lambda: float(np.interp(REF_VBC, x, t["ft_est"][order])) / 1e9
                figs["vbc10"] = lambda: fall_point(x, t["ft_ac"][order], REF_VBC, 10)
                figs["vbc10_terminal"] = lambda: float(np.interp(
                    fall_point(x, t["ft_ac"][order], REF_VBC, 10), x, vterm))
                figs["vbc5"] = lambda: fall_point(x, t["ft_ac"][order], REF_VBC, 5)
                figs["vbc50"] = lambda: fall_point(x, t["ft_ac"][order], REF_VBC, 50)
                figs["vbc10est"] = lambda: fall_point(x, t["ft_est"][order], REF_VBC, 10)
            for fig, make in figs.items():
                try:
                    print(f"{fig}_{corner}_{name} = {make():.3f}")
                except ValueError as exc:
                    print(f"hbt_vbc_limit: {corner} {name} {fig}: {exc}", file=sys.stderr)
                    status = 1
        (rundir / f"{corner}.csv").write_text("\n".join(csv) + "\n")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
