#!/usr/bin/env python3
"""clk_tree transient: the whole clock path, pins to the carve and retiming clock pins.

Two differential 2.5 GHz sources (I, and Q lagging by 100 ps) from 50 ohm per side,
25 ps 10-90 % linear edges, 600 mVppd at the pins, common mode vcc - 0.3 V, 50 %
duty, feed clk_in (x 2), dcc_corr (x 2, centre code 32) and spice/clk_tree.spice.
The tree is loaded by its real neighbours: retime_taps (spice/retime_taps.spice: 22
cml_latch, 10 clock pairs on I and 12 on Q, data held at L1), the three carve_mux4 (data
held at L1) and cml_div2 on the I retime net beside retime_taps, its output carrying
30 fF per side. bias_gen, fed by 50 uA with 5 Mohm output resistance, gives vb_clk
to the clock path and the divider, vb_dat to retime_taps and vb_drv to carve_mux4,
as in qc_tx. The wire of every tree net is in clk_tree itself (its header gives the
rule); the bench adds qc_tx's estimates between the blocks, 3 fF per side from clk_in
to dcc_corr and from dcc_corr to the tree. The sources start at their common mode (a balanced
operating point, as after a long run of the clock, docs/failures/clk-thermal-start.md),
then switch; N0 cycles settle and N cycles are measured.

Figures:
  icc_clk_in_ma, icc_dcc_corr_ma, icc_clk_tree_ma   supply current of the two clk_in,
                      the two dcc_corr and clk_tree, each from its own vcc source
  icc_clock_path_ma   their sum; icc_bias_gen_ma  bias_gen's own supply current
  skew_carve_rise_ps, skew_carve_fall_ps   (Q crossing - I crossing) - 100 ps at the
                      carve_mux4 clock pins (cq vs ci), mean over the measured cycles
  skew_retime_rise_ps, skew_retime_fall_ps the same at the retime_taps pins (rq vs ri)
  delay_<pin>_rise_ps, delay_<pin>_fall_ps  input pin crossing to the crossing at
                      <pin> = ci, cq, ri, rq (I for ci, ri; Q for cq, rq); the
                      divider's clock pins are the retime pins ri
  rise_<pin>_ps, fall_<pin>_ps   20-80 % edges of the p side at each pin
  high_<pin>_v, low_<pin>_v, swing_<pin>_mv   p-side levels at each pin (L2)
  duty_ci_pct, duty_cq_pct  duty of the carve clocks (50 % at the pins)
  vbc_max_v, vbc_max_dev  largest forward VBC over every HBT of clk_in, dcc_corr,
                      bias_gen and every cml_buf of the tree, and the index of that
                      device in the printed list (names in the log)
  vce_npn13g2_max_v, vce_npn13g2v_max_v   largest VCE of each kind over the same
  vbci_CELL_GROUP_max_v, _limit_v, _margin_v, _at_ns, vbci_CELL_GROUP_device: PATH
                      the inner junction (VBIC's vbc, bi to ci) of every HBT of the same
                      cells (bias_gen, the two clk_in and dcc_corr, the four cml_buf of
                      clk_tree), saved in the transient and judged over the measured
                      cycles per cell and device group against the limit of the corner
                      (benches/cmlbench.py, INNER_GROUPS, INNER_LIMIT; negative margin:
                      over; an HBT in no group fails the run); vbci_margin_min_v,
                      inner_vbc_ok
  cpu_s               CPU seconds of the ngspice run (user + system)
Exits non-zero when ngspice fails, a figure is missing or an edge is not found.
Usage: clk_tree_tran.py [--corner tt] [--cells DIR] [--tree FILE] [--rundir DIR]
  --cells: folder of the netlists of bias_gen, clk_in, dcc_corr and cml_buf
  (default build/cells); --tree: the clk_tree level (default spice/clk_tree.spice).
"""
from __future__ import annotations

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
import cmlbench  # noqa: E402

ROOT = spicekit.ROOT
T = 400e-12                      # 2.5 GHz period
TQ = 100e-12                     # Q lags I by 1 UI
TR = 25e-12 / 0.8                # 25 ps 10-90 % is a 31.25 ps linear ramp
TS = 100e-12                     # balanced start before the first edge
N0, N = 5, 6                     # cycles to settle, cycles measured
A = 0.3                          # source EMF per side: 150 mV at the terminated pins
MINE = ("bias_gen", "clk_in", "dcc_corr", "cml_buf")
# pin: (p net, n net, the input it follows)
PINS = {"ci": ("cip", "cin", "i"), "cq": ("cqp", "cqn", "q"),
        "ri": ("rip", "rin", "i"), "rq": ("rqp", "rqn", "q")}
HBT = ("npn13g2", "npn13g2v")


def subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Subcircuits of a SPICE text: name -> (ports, instance lines as token lists).

    Continuation lines (+) are joined; comments (*) and blank lines dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise ValueError("a continuation line before any line")
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    out: dict[str, tuple[list[str], list[list[str]]]] = {}
    cur = None
    for s in lines:
        tok = s.split()
        low = tok[0].lower()
        if low == ".subckt":
            if len(tok) < 2:
                raise ValueError(f"a .subckt line without a name: {s!r}")
            cur = tok[1]
            out[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif low == ".ends":
            cur = None
        elif cur is not None and not low.startswith("."):
            out[cur][1].append(tok)
    return out


def hbts(cells: dict, name: str) -> list[tuple[str, str, str, str, str]]:
    """The HBTs of subcircuit `name`, flattened through its sub-instances:
    (hierarchical device name, model, collector, base, emitter), nets named from
    inside `name` (a net of a sub-instance that is not one of its ports gets the
    instance path, `xb.ec`)."""
    if name not in cells:
        raise ValueError(f"no subcircuit {name}")
    ports, insts = cells[name]
    out = []
    for tok in insts:
        if not tok[0].lower().startswith("x"):
            continue
        nets = [t for t in tok[1:] if "=" not in t]
        if len(nets) < 2:
            raise ValueError(f"an instance without nets: {' '.join(tok)}")
        model = nets[-1]
        pins = nets[:-1]
        if model.lower() in HBT:
            if len(pins) != 4:
                raise ValueError(f"an HBT without 4 pins: {' '.join(tok)}")
            out.append((tok[0].lower(), model.lower(), pins[0], pins[1], pins[2]))
        elif model in cells:
            sub_ports = cells[model][0]
            if len(sub_ports) != len(pins):
                raise ValueError(f"{tok[0]}: {len(pins)} nets for the {len(sub_ports)} ports of {model}")
            amap = dict(zip(sub_ports, pins))
            inst = tok[0].lower()
            for dev, mod, c, b, e in hbts(cells, model):
                out.append((f"{inst}.{dev}", mod,
                            *[amap.get(n, f"{inst}.{n}") for n in (c, b, e)]))
    return out


def pwl(sign: int, delay: float, mid: float) -> str:
    """A 50 % square wave around `mid`, balanced at `mid` until TS + delay, whose
    p - n difference crosses zero upwards at TS + delay + k T."""
    t1 = TS + delay
    pts = [(0.0, mid), (t1, mid), (t1 + TR / 2, mid + sign * A)]
    for k in range(N0 + N + 2):
        t0 = t1 + k * T
        pts += [(t0 + T / 2 - TR / 2, mid + sign * A), (t0 + T / 2 + TR / 2, mid - sign * A),
                (t0 + T - TR / 2, mid - sign * A), (t0 + T + TR / 2, mid + sign * A)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)


def deck(corner: str, cells_dir: Path, tree: Path) -> tuple[str, list[tuple[str, str, str, str, str]], dict, list]:
    vcc = spicekit.corner(corner)["vcc"]
    mid = vcc - 0.3
    built = ROOT / "build" / "cells"
    inc = [cells_dir / f"{c}.spice" for c in MINE]
    inc += [built / "cml_latch.spice", built / "carve_mux4.spice"]
    levels = [tree, ROOT / "spice" / "retime_taps.spice", ROOT / "spice" / "cml_div2.spice"]
    for p in inc + levels:
        if not p.is_file():
            raise spicekit.SpiceError(f"missing netlist {p}")
    text = "\n".join(p.read_text() for p in inc + levels)
    cells = subckts(text)
    code32 = "0 0 0 0 0 vdd"       # code0..code5: 32, the centre code
    d = [f"* clk_tree_tran: the clock path into its real loads, corner {corner}",
         spicekit.header(corner), *[f".include {p}" for p in inc + levels],
         "vcc vcc 0 {vcc}", "vcki vcki 0 {vcc}", "vdcc vdcc 0 {vcc}", "vtree vtree 0 {vcc}",
         "vbias vbias 0 {vcc}", "vdd vdd 0 {vdd}", "vdl dlo 0 {vcc-0.3}",
         "iref vcc irs 50u", "rref vcc irs 5meg", "viref irs iref 0",
         "xbias iref vdd vbc vbd vbv vbias 0 bias_gen",
         f"vsip sip 0 dc {mid:.4f} pwl({pwl(+1, 0.0, mid)})",
         f"vsin sin 0 dc {mid:.4f} pwl({pwl(-1, 0.0, mid)})",
         f"vsqp sqp 0 dc {mid:.4f} pwl({pwl(+1, TQ, mid)})",
         f"vsqn sqn 0 dc {mid:.4f} pwl({pwl(-1, TQ, mid)})",
         "rsip sip clkip 50", "rsin sin clkin 50", "rsqp sqp clkqp 50", "rsqn sqn clkqn 50",
         "xcki clkip clkin iinp iinn vbc vcki 0 clk_in",
         "xckq clkqp clkqn qinp qinn vbc vcki 0 clk_in",
         f"xdcci iinp iinn icp icn {code32} vbc vdcc vdd 0 dcc_corr",
         f"xdccq qinp qinn qcp qcn {code32} vbc vdcc vdd 0 dcc_corr",
         "xtree icp icn qcp qcn rip rin cip cin rqp rqn cqp cqn vbc vtree 0 clk_tree",
         # qc_tx's wire estimates between the blocks (3 fF per side)
         *[f"cw{n} {n} 0 3f" for n in ("iinp", "iinn", "qinp", "qinn", "icp", "icn", "qcp", "qcn")],
         # retime_taps with its data inputs held at L1 (d0..d3 p high)
         "xret vcc dlo vcc dlo vcc dlo vcc dlo rip rin rqp rqn"
         + "".join(f" pr{k}p pr{k}n" for k in range(4))
         + "".join(f" mn{k}p mn{k}n" for k in range(4))
         + "".join(f" po{k}p po{k}n" for k in range(4)) + " vbd vcc 0 retime_taps"]
    for tap in ("pre", "main", "post"):
        data = " ".join("vcc dlo" if k % 2 == 0 else "dlo vcc" for k in range(4))
        d.append(f"xc{tap} {data} cip cin cqp cqn {tap}p {tap}n {tap+'p '+tap+'n' if tap == 'main' else 'vcc vcc'} vbv {'vbl' + tap + ' ' + ('vbl' + tap if tap == 'main' else '0')} vcc 0 carve_mux4")
    d += ["xdiv rip rin dvp dvn vbc vcc 0 cml_div2", "cdvp dvp 0 30f", "cdvn dvn 0 30f"]
    # the devices whose VBC and VCE are printed: every HBT of this part's cells and of
    # clk_tree, at their places in this deck
    mine = [l for l in d if l.split()[0] in ("xbias", "xcki", "xckq", "xdcci", "xdccq", "xtree")]
    cells["bench_top"] = ([], [l.split() for l in mine])
    devs = hbts(cells, "bench_top")
    # and their inner junctions (benches/cmlbench.py)
    inner = cmlbench.inner_devices(cells, [l.split() for l in mine])
    saves, wr, chunks = cmlbench.inner_wrdata(inner)
    d += saves

    t_a = TS + N0 * T
    t_b = TS + (N0 + N) * T
    win = f"from={t_a:.6e} to={t_b:.6e}"
    ctl = [".option reltol=1e-4", ".control", "set num_threads=1",
           f"tran 0.5p {t_b + T / 2:.6e} 0 1p", *wr,
           "let vi = v(clkip)-v(clkin)", "let vq = v(clkqp)-v(clkqn)"]
    for pin, (p, n, _) in PINS.items():
        ctl += [f"let v_{pin} = v({p})-v({n})",
                f"meas tran hi_{pin} max v({p}) {win}", f"meas tran lo_{pin} min v({p}) {win}",
                f"let th20_{pin} = lo_{pin}+0.2*(hi_{pin}-lo_{pin})",
                f"let th80_{pin} = lo_{pin}+0.8*(hi_{pin}-lo_{pin})"]
    for k in range(N):
        for src, t0 in (("i", 0.0), ("q", TQ)):
            ta = t_a + t0 + k * T - T / 4
            ctl += [f"meas tran {src}r{k} when v{src}=0 rise=1 td={ta:.6e}",
                    f"meas tran {src}f{k} when v{src}=0 fall=1 td={ta:.6e}"]
        for pin, (p, _, src) in PINS.items():
            ctl += [f"meas tran {pin}r{k} when v_{pin}=0 rise=1 td=$&{src}r{k}",
                    f"meas tran {pin}f{k} when v_{pin}=0 fall=1 td=$&{src}f{k}",
                    f"meas tran {pin}a{k} when v({p})=$&th20_{pin} rise=1 td=$&{src}r{k}",
                    f"meas tran {pin}b{k} when v({p})=$&th80_{pin} rise=1 td=$&{pin}a{k}",
                    f"meas tran {pin}c{k} when v({p})=$&th80_{pin} fall=1 td=$&{src}f{k}",
                    f"meas tran {pin}d{k} when v({p})=$&th20_{pin} fall=1 td=$&{pin}c{k}"]
    for src in ("vcki", "vdcc", "vtree", "vbias"):
        ctl.append(f"meas tran a_{src} avg i({src}) {win}")
    for j, (_, mod, c, b, e) in enumerate(devs):
        ctl += [f"let s_vbc{j} = v({b})-v({c})", f"let s_vce{j} = v({c})-v({e})",
                f"meas tran vbc{j} max s_vbc{j} {win}", f"meas tran vce{j} max s_vce{j} {win}"]
    ctl += ["print " + " ".join(f"{x}{k}" for k in range(N) for x in
                                ("ir", "if", "qr", "qf")),
            *["print " + " ".join(f"{pin}{x}{k}" for k in range(N) for x in "rfabcd")
              for pin in PINS],
            "print " + " ".join(f"hi_{pin} lo_{pin}" for pin in PINS),
            "print a_vcki a_vdcc a_vtree a_vbias"]
    for j in range(0, len(devs), 20):
        ctl.append("print " + " ".join(f"vbc{i} vce{i}" for i in range(j, min(j + 20, len(devs)))))
    ctl += [".endc", ".end"]
    return "\n".join(d + ctl) + "\n", devs, inner, chunks


def mean(xs: list[float]) -> float:
    return sum(xs) / len(xs)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", type=Path, default=ROOT / "build" / "cells")
    ap.add_argument("--tree", type=Path, default=ROOT / "spice" / "clk_tree.spice")
    ap.add_argument("--rundir", type=Path, default=None)
    args = ap.parse_args()
    rundir = args.rundir or ROOT / "build" / "work" / "clkbias" / "clk_tree" / args.corner
    out: dict[str, float] = {}
    try:
        text, devs, inner_devs, chunks = deck(args.corner, args.cells.resolve(), args.tree.resolve())
        cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spicekit.run(text, rundir, "clk_tree_tran")
        cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        f = spicekit.figures(log)
        g = lambda *names: spicekit.need(f, *names)  # noqa: E731
        ir, if_, qr, qf = ([g(f"{x}{k}")[0] for k in range(N)] for x in ("ir", "if", "qr", "qf"))
        src = {"i": (ir, if_), "q": (qr, qf)}
        per = {}
        for pin, (_, _, s) in PINS.items():
            per[pin] = {x: [g(f"{pin}{x}{k}")[0] for k in range(N)] for x in "rfabcd"}
            r0, f0 = src[s]
            out[f"delay_{pin}_rise_ps"] = mean([b - a for a, b in zip(r0, per[pin]["r"])]) * 1e12
            out[f"delay_{pin}_fall_ps"] = mean([b - a for a, b in zip(f0, per[pin]["f"])]) * 1e12
            out[f"rise_{pin}_ps"] = mean([b - a for a, b in zip(per[pin]["a"], per[pin]["b"])]) * 1e12
            out[f"fall_{pin}_ps"] = mean([b - a for a, b in zip(per[pin]["c"], per[pin]["d"])]) * 1e12
            hi, lo = g(f"hi_{pin}", f"lo_{pin}")
            out[f"high_{pin}_v"], out[f"low_{pin}_v"] = hi, lo
            out[f"swing_{pin}_mv"] = (hi - lo) * 1e3
        for a, b, nm in (("ci", "cq", "carve"), ("ri", "rq", "retime")):
            out[f"skew_{nm}_rise_ps"] = mean([y - x for x, y in zip(per[a]["r"], per[b]["r"])]) * 1e12 - TQ * 1e12
            out[f"skew_{nm}_fall_ps"] = mean([y - x for x, y in zip(per[a]["f"], per[b]["f"])]) * 1e12 - TQ * 1e12
        for pin in ("ci", "cq"):
            r, fa = per[pin]["r"], per[pin]["f"]
            out[f"duty_{pin}_pct"] = mean([(b - a) / T for a, b in zip(r, fa)]) * 100
        cur = dict(zip(("clk_in", "dcc_corr", "clk_tree", "bias_gen"),
                       g("a_vcki", "a_vdcc", "a_vtree", "a_vbias")))
        for k, v in cur.items():
            out[f"icc_{k}_ma"] = -v * 1e3
        out["icc_clock_path_ma"] = out["icc_clk_in_ma"] + out["icc_dcc_corr_ma"] + out["icc_clk_tree_ma"]
        vbc = g(*[f"vbc{j}" for j in range(len(devs))])
        vce = g(*[f"vce{j}" for j in range(len(devs))])
        jmax = max(range(len(devs)), key=lambda j: vbc[j])
        out["vbc_max_v"] = vbc[jmax]
        out["vbc_max_dev"] = jmax
        for mod in HBT:
            js = [j for j, d in enumerate(devs) if d[1] == mod]
            out[f"vce_{mod}_max_v"] = max(vce[j] for j in js) if js else float("nan")
        out["cpu_s"] = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
        wi = cmlbench.inner_read(rundir, chunks)
        inner = cmlbench.inner_judge(wi["time"], wi, inner_devs, args.corner,
                                     t_from=TS + N0 * T, t_to=TS + (N0 + N) * T)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"clk_tree_tran: {exc}", file=sys.stderr)
        return 1
    print(f"# clk_tree_tran corner {args.corner}")
    for n, v in out.items():
        print(f"{n} = {v:.5g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    print("# device list (index, name, model, forward VBC max, VCE max):")
    order = sorted(range(len(devs)), key=lambda j: -vbc[j])
    for j in order[:12]:
        print(f"#  {j} {devs[j][0]} {devs[j][1]} vbc {vbc[j]:.3f} vce {vce[j]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
