#!/usr/bin/env python3
"""cml_buf transient bench: the clock buffer in its two roles of the tree, with real neighbours.

Input: a 2.5 GHz clock from 50 ohm per side (25 ps 10-90 % linear edges, 600 mVppd at
the pins, common mode vcc - 0.3 V, 50 % duty) through clk_in and dcc_corr (code 32),
the cells that drive the tree in qc_tx. The dcc_corr output carries what it carries
in qc_tx and clk_tree: 3 fF of wire per side (qc_tx's estimate), the buffer under test
in each role, and the input of a third buffer (a cml_buf whose outputs carry 4 fF, as
the divider's).
  retime: cml_buf into the clock inputs of ten cml_latch (data held at L1) and
          13 fF of wire per side (clk_tree's estimate for the retime spine)
  carve:  cml_buf into the I clock inputs of three carve_mux4 (data held at L1; the
          Q inputs from a second buffer of the same kind) and 11 fF per side
Tail bias from bias_gen (vb_clk; vb_dat and vb_drv for the loads), fed by 50 uA
with 5 Mohm output resistance. The sources start at their common mode (a balanced
operating point, docs/failures/clk-thermal-start.md); 5 cycles settle, 6 are measured.

Prints per role (suffix _retime, _carve): delay from the buffer's input crossing to
its output crossing (rising, falling), 20-80 % rise and fall of op, output high,
low, swing, duty; the supply current of one buffer; the largest VCE and forward VBC
of each device of the buffer; and the maxima against the ratings (terminal VBC against
the former 0.4 V rule). Then the inner junction (VBIC's vbc, bi to ci) of every HBT of
every cml_buf of the deck (the two under test, the divider-input buffer and the two Q
buffers), saved in the transient and judged over the measured cycles per device group
against the limit of the corner (benches/cmlbench.py, INNER_GROUPS, INNER_LIMIT; an HBT
in no group fails the run): vbci_cml_buf_GROUP_max_v, _limit_v, _margin_v (negative:
over), _at_ns, the device (`vbci_cml_buf_GROUP_device: PATH`), vbci_margin_min_v and
inner_vbc_ok. The pair is an npn13G2v El=2.5 at about 0.3 mA/um when switched; the
limit applied is that of the El=1 device at 0.3 mA/um.
Usage: cml_buf_tran.py [--corner tt] [--cells DIR] [--rundir DIR]
"""
from __future__ import annotations

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
import cmlbench  # noqa: E402
import clk_tree_tran as ct  # noqa: E402

ROOT = spicekit.ROOT
T = ct.T
N0, N = 5, 6
ROLES = ("retime", "carve")


def deck(corner: str, cells: Path) -> tuple[str, list, dict, list]:
    vcc = spicekit.corner(corner)["vcc"]
    mid = vcc - 0.3
    built = ROOT / "build" / "cells"
    inc = [cells / f"{c}.spice" for c in ("bias_gen", "clk_in", "dcc_corr", "cml_buf")]
    inc += [built / "cml_latch.spice", built / "carve_mux4.spice"]
    for p in inc:
        if not p.is_file():
            raise spicekit.SpiceError(f"missing netlist {p}")
    cellmap = ct.subckts("\n".join(p.read_text() for p in inc))
    d = [f"* cml_buf_tran: cml_buf as retime and carve buffer, corner {corner}",
         spicekit.header(corner), *[f".include {p}" for p in inc],
         "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", "vdl dlo 0 {vcc-0.3}",
         "iref vcc irs 50u", "rref vcc irs 5meg", "viref irs iref 0",
         "xbias iref vdd vbc vbd vbv vcc 0 bias_gen",
         f"vsip sip 0 dc {mid:.4f} pwl({ct.pwl(+1, 0.0, mid)})",
         f"vsin sin 0 dc {mid:.4f} pwl({ct.pwl(-1, 0.0, mid)})",
         f"vsqp sqp 0 dc {mid:.4f} pwl({ct.pwl(+1, ct.TQ, mid)})",
         f"vsqn sqn 0 dc {mid:.4f} pwl({ct.pwl(-1, ct.TQ, mid)})",
         "rsip sip ip0 50", "rsin sin in0 50", "rsqp sqp qp0 50", "rsqn sqn qn0 50",
         "xcki ip0 in0 ip1 in1 vbc vcc 0 clk_in", "xckq qp0 qn0 qp1 qn1 vbc vcc 0 clk_in",
         "xdci ip1 in1 ip in 0 0 0 0 0 vdd vbc vcc vdd 0 dcc_corr",
         "xdcq qp1 qn1 qp qn 0 0 0 0 0 vdd vbc vcc vdd 0 dcc_corr",
         "cwip ip 0 3f", "cwin in 0 3f", "cwqp qp 0 3f", "cwqn qn 0 3f",
         # the buffers under test, each with its own supply
         "vsr vcc vsupr 0", "vsc vcc vsupc 0",
         "xbr ip in rp rn vbc vsupr 0 cml_buf",
         "xbc ip in cip cin vbc vsupc 0 cml_buf",
         "xbd ip in dp dn vbc vcc 0 cml_buf", "cdp dp 0 4f", "cdn dn 0 4f",
         "xbqc qp qn cqp cqn vbc vcc 0 cml_buf",
         "xcdq qp 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1", "xcdqn qn 0 cap_cmim w=3.2e-6 l=3.2e-6 m=1",
         "xbqr qp qn rqp rqn vbc vcc 0 cml_buf", "crqp rqp 0 12f", "crqn rqn 0 12f",
         "cwrp rp 0 13f", "cwrn rn 0 13f",
         "cwcip cip 0 11f", "cwcin cin 0 11f", "cwcqp cqp 0 11f", "cwcqn cqn 0 11f"]
    for k in range(10):
        d.append(f"xl{k} vcc dlo rp rn l{k}p l{k}n vbd vcc 0 cml_latch")
    for tap in range(3):
        d.append(f"xcm{tap} vcc dlo dlo vcc vcc dlo dlo vcc cip cin cqp cqn m{tap}p m{tap}n "
                 f"{f'm{tap}p m{tap}n' if tap == 1 else 'vcc vcc'} vbv {'vbl' + str(tap) + ' ' + ('vbl' + str(tap) if tap == 1 else '0')} vcc 0 carve_mux4")
    roles = {"retime": ("xbr", "rp", "rn", "vsupr"), "carve": ("xbc", "cip", "cin", "vsupc")}
    devs = {}
    for role, (inst, op, on, sup) in roles.items():
        cellmap["bench_" + role] = ([], [f"{inst} ip in {op} {on} vbc {sup} 0 cml_buf".split()])
        devs[role] = ct.hbts(cellmap, "bench_" + role)
    t_a = ct.TS + N0 * T
    t_b = ct.TS + (N0 + N) * T
    win = f"from={t_a:.6e} to={t_b:.6e}"
    # the inner junction of every HBT of every cml_buf of the deck
    inner = cmlbench.inner_devices(cellmap, [ln.split() for ln in d if ln[:1] == "x"],
                                   keep={"cml_buf"})
    saves, wr, chunks = cmlbench.inner_wrdata(inner)
    d += saves
    ctl = [".option reltol=1e-4", ".control", "set num_threads=1",
           f"tran 0.5p {t_b + T / 2:.6e} 0 1p", *wr, "let vi = v(ip)-v(in)"]
    for k in range(N):
        ta = t_a + k * T - T / 4
        ctl += [f"meas tran ir{k} when vi=0 rise=1 td={ta:.6e}",
                f"meas tran if{k} when vi=0 fall=1 td={ta:.6e}"]
    for role, (inst, op, on, sup) in roles.items():
        r = role
        ctl += [f"let vo_{r} = v({op})-v({on})",
                f"meas tran hi_{r} max v({op}) {win}", f"meas tran lo_{r} min v({op}) {win}",
                f"let t2_{r} = lo_{r}+0.2*(hi_{r}-lo_{r})", f"let t8_{r} = lo_{r}+0.8*(hi_{r}-lo_{r})",
                f"meas tran is_{r} avg i({sup.replace('vsup', 'vs')}) {win}"]
        for k in range(N):
            ctl += [f"meas tran {r}r{k} when vo_{r}=0 rise=1 td=$&ir{k}",
                    f"meas tran {r}f{k} when vo_{r}=0 fall=1 td=$&if{k}",
                    f"meas tran {r}a{k} when v({op})=$&t2_{r} rise=1 td=$&ir{k}",
                    f"meas tran {r}b{k} when v({op})=$&t8_{r} rise=1 td=$&{r}a{k}",
                    f"meas tran {r}c{k} when v({op})=$&t8_{r} fall=1 td=$&if{k}",
                    f"meas tran {r}d{k} when v({op})=$&t2_{r} fall=1 td=$&{r}c{k}"]
        for j, (_, _, c, b, e) in enumerate(devs[r]):
            ctl += [f"let s_{r}_vbc{j} = v({b})-v({c})", f"let s_{r}_vce{j} = v({c})-v({e})",
                    f"meas tran {r}_vbc{j} max s_{r}_vbc{j} {win}",
                    f"meas tran {r}_vce{j} max s_{r}_vce{j} {win}",
                    f"meas tran {r}_vcm{j} min s_{r}_vce{j} {win}"]
        ctl.append(f"print hi_{r} lo_{r} is_{r} " + " ".join(
            f"{r}_vbc{j} {r}_vce{j} {r}_vcm{j}" for j in range(len(devs[r]))))
        ctl.append("print " + " ".join(f"{r}{x}{k}" for k in range(N) for x in "rfabcd"))
    ctl += ["print " + " ".join(f"ir{k} if{k}" for k in range(N)), ".endc", ".end"]
    return "\n".join(d + ctl) + "\n", devs, inner, chunks


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", type=Path, default=ROOT / "build" / "cells")
    ap.add_argument("--rundir", type=Path, default=None)
    args = ap.parse_args()
    rundir = args.rundir or ROOT / "build" / "work" / "clkbias" / "cml_buf" / args.corner
    out: dict[str, float] = {}
    try:
        text, devs, inner_devs, chunks = deck(args.corner, args.cells.resolve())
        cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spicekit.run(text, rundir, "cml_buf_tran")
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        f = spicekit.figures(log)
        g = lambda *n: spicekit.need(f, *n)  # noqa: E731
        ir = g(*[f"ir{k}" for k in range(N)])
        if_ = g(*[f"if{k}" for k in range(N)])
        for r in ROLES:
            per = {x: g(*[f"{r}{x}{k}" for k in range(N)]) for x in "rfabcd"}
            out[f"delay_rise_ps_{r}"] = ct.mean([b - a for a, b in zip(ir, per["r"])]) * 1e12
            out[f"delay_fall_ps_{r}"] = ct.mean([b - a for a, b in zip(if_, per["f"])]) * 1e12
            out[f"rise_20_80_ps_{r}"] = ct.mean([b - a for a, b in zip(per["a"], per["b"])]) * 1e12
            out[f"fall_80_20_ps_{r}"] = ct.mean([b - a for a, b in zip(per["c"], per["d"])]) * 1e12
            hi, lo, isup = g(f"hi_{r}", f"lo_{r}", f"is_{r}")
            out[f"out_high_v_{r}"], out[f"out_low_v_{r}"] = hi, lo
            out[f"swing_mv_{r}"] = (hi - lo) * 1e3
            out[f"duty_out_pct_{r}"] = ct.mean([(b - a) / T for a, b in zip(per["r"], per["f"])]) * 100
            out[f"supply_ma_{r}"] = isup * 1e3
            for j, (name, mod, *_ ) in enumerate(devs[r]):
                dev = name.split(".")[-1]
                out[f"vbc_{dev}_max_v_{r}"] = f[f"{r}_vbc{j}"]
                out[f"vce_{dev}_max_v_{r}"] = f[f"{r}_vce{j}"]
                out[f"vce_{dev}_min_v_{r}"] = f[f"{r}_vcm{j}"]
            for mod, lim in (("npn13g2", 1.4), ("npn13g2v", 2.2)):
                js = [j for j, dv in enumerate(devs[r]) if dv[1] == mod]
                out[f"vce_{mod}_max_v_{r}"] = max(f[f"{r}_vce{j}"] for j in js)
            out[f"vbc_max_v_{r}"] = max(f[f"{r}_vbc{j}"] for j in range(len(devs[r])))
        out["rating_vce_npn13g2_ok"] = int(all(out[f"vce_npn13g2_max_v_{r}"] <= 1.4 for r in ROLES))
        out["rating_vce_npn13g2v_ok"] = int(all(out[f"vce_npn13g2v_max_v_{r}"] <= 2.2 for r in ROLES))
        out["rating_vbc_ok"] = int(all(out[f"vbc_max_v_{r}"] <= 0.4 for r in ROLES))
        out["cpu_s"] = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
        wi = cmlbench.inner_read(rundir, chunks)
        inner = cmlbench.inner_judge(wi["time"], wi, inner_devs, args.corner,
                                     t_from=ct.TS + N0 * T, t_to=ct.TS + (N0 + N) * T)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"cml_buf_tran: {exc}", file=sys.stderr)
        return 1
    print(f"# cml_buf_tran corner {args.corner}")
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
