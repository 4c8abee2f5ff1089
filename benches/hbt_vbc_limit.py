#!/usr/bin/env python3
"""hbt_vbc_limit: how far forward the inner base-collector junction of the kit's HBTs may
go before their speed falls, per corner, device kind and current density.

Each device under test sits alone: its base on a 2.0 V source (the collector, swept
from 3.0 to 1.2 V, stays above the grounded substrate as in the IP), its emitter drawn by a
fixed DC current source (AC-grounded by 1 F), its collector source sweeps
VCB = +1.0 V to -0.8 V at the terminals in 20 mV steps (an operating point at each step,
self-heating on as in the kit). At every step the bench reads the VBIC instance of the
kit's subcircuit (npn13G2 and npn13G2v are ngspice's level 9 inside, instance Qnpn13G2 or Qnpn13G2v):
`vbc` is the intrinsic junction voltage (bi to ci, behind RBX/RBI and RCX/RCI), and

  ft_est = gm / (2 pi (cbe + cbex + cbc + cbcx + cbep))   (charge-control estimate)
  ft_ac  = f |h21(f)| at f = 20 GHz                        (small-signal, AC)

cbcp is left out of ft_est: in VBIC it is the substrate-collector junction (the parasitic
pnp's collector junction, CJCP), which h21 with the collector AC-grounded does not see;
the CSV gives ft_est with it too (ft_est_cbcp), which falls earlier at low density.

where h21 comes from an AC current into the base (fed its DC through 1 H) with the
collector held by its source. ft_ac includes the series resistances' RC; ft_est does not.

For each device the reference is its ft_est at inner VBC = -0.3 V (the reverse-biased
value: a CML pair at VCE about 1.2 V); the limit is the inner VBC at which ft_est first
falls 10 % below it going forward (also printed: the 5 % point, the terminal VBC at the
10 % point, and ft_ac's own 10 % point). Prints `vbc10_CORNER_DEVICE = V` and the others
as `name = number`; writes the swept table of each corner to RUNDIR/CORNER.csv.

Devices (densities the IP uses): npn13G2 Nx=1 at 0.3, 1, 2 and 3 mA per 0.07 x 0.9 um
emitter (followers, driver pairs, the 3 mA rating), npn13G2 Nx=3 at 1.6 mA per emitter
(carve_mux4's data and steering pairs), npn13G2v Nx=1 El=1 at 0.3 mA/um (carve_mux4's
window gates) and at 50 uA/um (a tail unit, whose collector current is also printed:
ic_drop1_CORNER_DEVICE, the inner VBC at which its alpha = Ic/Ie falls by 1 %).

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
TAILS = ("npn13G2v_el1_50ua",)               # bias units: judged by their current, not fT
PARAMS = ("vbc", "vbe", "ic", "ie", "gm", "cbe", "cbc", "cbcx", "cbep", "cbcp", "cbex")


def deck(corner: str) -> str:
    lines = [f"* hbt_vbc_limit: inner VBC against fT, corner {corner}", spicekit.header(corner)]
    for i, (sub, inst, ie) in enumerate(DEVICES.values()):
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
               "ft_est_cbcp_ghz,alpha"]
        for name, t in tabs.items():
            order = np.argsort(t["vbc"])
            x = t["vbc"][order]
            for k in range(len(x)):
                csv.append(f"{name},{t['vcb'][order][k]:.3f},{-t['vcb'][order][k]:.3f},{x[k]:.4f},"
                           f"{t['ic'][order][k] * 1e3:.4f},{t['ft_est'][order][k] / 1e9:.2f},"
                           f"{t['ft_ac'][order][k] / 1e9:.2f},{t['ft_est_cbcp'][order][k] / 1e9:.2f},"
                           f"{t['alpha'][order][k]:.5f}")
            vterm = -t["vcb"][order]
            figs = {"ft_ref_ghz": lambda: float(np.interp(REF_VBC, x, t["ft_ac"][order])) / 1e9,
                    "ftest_ref_ghz": lambda: float(np.interp(REF_VBC, x, t["ft_est"][order])) / 1e9}
            if name in TAILS:
                figs["ic_drop1"] = lambda: fall_point(x, t["alpha"][order], REF_VBC, 1)
            else:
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
