#!/usr/bin/env python3
"""dcc_corr transient: duty-cycle correction of a 2.5 GHz clock by the 6-bit offset DAC.

Every chain is: a differential source (50 ohm per side, 25 ps 10-90 % linear
edges, 600 mVppd at the pins, common mode vcc - 0.3 V, duty as given) -> clk_in ->
3 fF per side (qc_tx's estimate) -> dcc_corr at a static code -> the inputs of three cml_buf (each
with 10 fF on its outputs) and 3 fF of wire per side, as clk_tree and qc_tx load it. Tail bias from bias_gen
(vb_clk), fed by 50 uA with 5 Mohm output resistance. The sources start at the
common mode (balanced operating point), 6 cycles settle, 10 cycles are measured;
duty is taken at the differential zero crossings of the dcc_corr output.

Runs (one ngspice run at a time, in build/work/clkbias/dcc_corr/<corner>/):
  sweep      50 % input at codes 0, 16, 32, 48, 63 (five chains in one deck)
  bisect_k   (not with --sweep-only) a bounded bisection over the codes, at most 7 runs, for the 45 %
             and the 55 % input side by side (two chains per run): the duty
             rises with the code, so the search keeps duty(lo) < 50 <= duty(hi)
             and ends with the code of lo or hi closest to 50 %.
Figures:
  duty_c0 .. duty_c63      output duty at each sweep code, 50 % input
  centre_code, duty_centre the design centre (32) and its duty on a 50 % input
  code_45, duty_45         code found for the 45 % input and its output duty
  code_45_step_pct         duty step between that code's two bracketing codes
  code_55, duty_55, code_55_step_pct   the same for the 55 % input
  bisect_runs              runs the bisection used
  icc_ma, idd_ua           supply currents of one dcc_corr (code 32)
  delay_ps                 input (dcc_corr pins) to output crossing, code 32
  op_high, op_low, swing_mv  output levels at code 32
  vce_*_max, vbc_b_max     largest VCE of each device kind over the sweep, and
                           the forward VBC of the npn13G2 pair of stage B (terminals)
  vbci_dcc_corr_GROUP_max_v, _limit_v, _margin_v, _at_ns, vbci_dcc_corr_GROUP_device: PATH
                           the inner junction (VBIC's vbc, bi to ci) of every HBT of the
                           five dcc_corr of the sweep (codes 0 to 63) over the measured
                           cycles, worst per device group against the limit of the corner
                           (benches/cmlbench.py, INNER_GROUPS, INNER_LIMIT; negative
                           margin: over; an HBT in no group fails the run);
                           vbci_margin_min_v, inner_vbc_ok. The input pair (a_pair) is an
                           npn13G2v El=1 at about 0.6 mA/um when switched, the limit
                           applied that of the El=1 device at 0.3 mA/um.
cpu_s: CPU seconds of the ngspice runs (user + system).
Exits non-zero when ngspice fails or a figure is missing.
"""
from __future__ import annotations

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicekit  # noqa: E402
import cmlbench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "build" / "cells"   # --cells replaces it for this part's netlists
T = 400e-12
TR = 25e-12 / 0.8
TS = 100e-12
N0, N = 6, 10
A = 0.3
UNIT_R = "w=1e-6 l=7.5e-6 b=0"
SWEEP = (0, 16, 32, 48, 63)
CENTRE = 32
MAX_RUNS = 7

# stress probes inside dcc_corr: (figure, expression with X for the instance)
STRESS = (("vce_a_max", "v(X.an)-v(X.cea)"), ("vce_a2_max", "v(X.ap)-v(X.cea)"),
          ("vce_atail_max", "v(X.cea)-v(X.eta)"),
          ("vce_casc_max", "v(X.t2p)-v(X.ec2p)"), ("vce_casc2_max", "v(X.t1n)-v(X.ec1n)"),
          ("vce_casc3_max", "v(X.t1p)-v(X.ec1p)"), ("vce_casc4_max", "v(X.t2n)-v(X.ec2n)"),
          ("vce_cell_max", "v(X.ec1n)-v(X.edn0)"), ("vce_cell2_max", "v(X.ec2p)-v(X.edp5)"),
          ("vce_b_max", "v(X.bn)-v(X.ceb)"), ("vce_b2_max", "v(X.bp)-v(X.ceb)"),
          ("vce_btail_max", "v(X.ceb)-v(X.etb)"),
          ("vce_ef_max", "v(vccX)-v(Y)"), ("vce_efsrc_max", "v(Y)-v(X.esp)"),
          ("vbc_b_max", "v(X.ap)-v(X.bn)"))


def pwl(sign: int, duty: float, mid: float) -> str:
    pts = [(0.0, mid), (TS, mid), (TS + TR / 2, mid + sign * A)]
    for k in range(N0 + N + 2):
        t0 = TS + k * T
        pts += [(t0 + duty * T, mid + sign * A), (t0 + duty * T + TR, mid - sign * A),
                (t0 + T, mid - sign * A), (t0 + T + TR, mid + sign * A)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)


def crossings(nm: str, vec: str, t_a: float) -> list[str]:
    out = [f"meas tran {nm}_r1 when {vec}=0 rise=1 td={t_a:.6e}"]
    out += [f"meas tran {nm}_r{k} when {vec}=0 rise={k} td={t_a:.6e}" for k in range(2, N + 2)]
    out += [f"meas tran {nm}_f{k} when {vec}=0 fall={k} td=$&{nm}_r1" for k in range(1, N + 1)]
    high = "+".join(f"{nm}_f{k}-{nm}_r{k}" for k in range(1, N + 1))
    out += [f"let {nm}_per = ({nm}_r{N + 1}-{nm}_r1)/{N}",
            f"let {nm}_duty = 100*({high})/{N}/{nm}_per"]
    return out


def deck(corner: str, chains: list[tuple[str, float, int]], probe: str | None,
         inner: bool = False) -> tuple[str, dict | None, list]:
    """chains: (name, input duty %, code). `probe` names the chain whose dcc_corr
    has its own supplies and gets the current, level, delay and stress figures.
    inner: save the inner VBC of every dcc_corr HBT (returned: devices and files)."""
    vcc = spicekit.corner(corner)["vcc"]
    mid = vcc - 0.3
    d = [f"* dcc_corr transient, corner {corner}", spicekit.header(corner),
         f".include {CELLS / 'bias_gen.spice'}", f".include {CELLS / 'clk_in.spice'}",
         f".include {CELLS / 'dcc_corr.spice'}", f".include {CELLS / 'cml_buf.spice'}",
         "vcc vcc 0 {vcc}", "vccdc vccdc 0 {vcc}", "vdd vdd 0 {vdd}", "vdddc vdddc 0 {vdd}",
         "iref vcc irs 50u", "rref vcc irs 5meg", "viref irs iref 0",
         "xbg iref vdd vbc vbd vbv vcc 0 bias_gen"]
    for nm, duty, code in chains:
        bits = " ".join("vdd" if (code >> i) & 1 else "0" for i in range(6))
        sup = "vccdc vdddc" if nm == probe else "vcc vdd"
        if nm == probe:
            bits = bits.replace("vdd", "vdddc")
        d += [f"vsp_{nm} sp_{nm} 0 dc {mid:.4f} pwl({pwl(+1, duty / 100, mid)})",
              f"vsn_{nm} sn_{nm} 0 dc {mid:.4f} pwl({pwl(-1, duty / 100, mid)})",
              f"rsp_{nm} sp_{nm} ip_{nm} 50", f"rsn_{nm} sn_{nm} in_{nm} 50",
              f"xci_{nm} ip_{nm} in_{nm} cp_{nm} cn_{nm} vbc vcc 0 clk_in",
              f"cwp_{nm} cp_{nm} 0 3f", f"cwn_{nm} cn_{nm} 0 3f",
              f"xdc_{nm} cp_{nm} cn_{nm} op_{nm} on_{nm} {bits} vbc {sup} 0 dcc_corr",
              # the next stage as in clk_tree: three cml_buf (10 fF on their
              # outputs) and 3 fF of wire per side (qc_tx's estimate)
              *[f"xbf{j}_{nm} op_{nm} on_{nm} bf{j}p_{nm} bf{j}n_{nm} vbc vcc 0 cml_buf\n"
                f"cbf{j}p_{nm} bf{j}p_{nm} 0 10f\ncbf{j}n_{nm} bf{j}n_{nm} 0 10f" for j in range(3)],
              f"cop_{nm} op_{nm} 0 3f", f"con_{nm} on_{nm} 0 3f"]
    t_a = TS + N0 * T
    t_b = TS + (N0 + N) * T
    win = f"from={t_a:.6e} to={t_b:.6e}"
    devs, wr, chunks = None, [], []
    if inner:
        devs = cmlbench.inner_for_deck(
            [CELLS / f"{c}.spice" for c in ("bias_gen", "clk_in", "dcc_corr", "cml_buf")],
            d, keep={"dcc_corr"})
        saves, wr, chunks = cmlbench.inner_wrdata(devs)
        d += saves
    ctl = [".option reltol=1e-4", ".control", "set num_threads=1",
           f"tran 0.5p {TS + (N0 + N + 1) * T:.6e} 0 1p", *wr]
    for nm, _, _ in chains:
        ctl += [f"let do_{nm} = v(op_{nm})-v(on_{nm})"]
        ctl += crossings(f"o_{nm}", f"do_{nm}", t_a)
        ctl += [f"let duty_{nm} = o_{nm}_duty", f"print duty_{nm}"]
        for fig, expr in STRESS:
            e = expr.replace("vccX", "vccdc" if nm == probe else "vcc")
            e = e.replace("X", f"xdc_{nm}").replace("(Y)", f"(op_{nm})")
            ctl += [f"let s_{fig}_{nm} = {e}", f"meas tran m_{fig}_{nm} max s_{fig}_{nm} {win}",
                    f"let {fig}_{nm} = m_{fig}_{nm}", f"print {fig}_{nm}"]
    if probe:
        ctl += [f"let dc_{probe} = v(cp_{probe})-v(cn_{probe})",
                f"meas tran pr1 when dc_{probe}=0 rise=1 td={t_a:.6e}",
                f"meas tran po1 when do_{probe}=0 rise=1 td=$&pr1",
                "let delay_ps = (po1-pr1)*1e12",
                f"meas tran oph max v(op_{probe}) {win}", f"meas tran opl min v(op_{probe}) {win}",
                "let op_high = oph", "let op_low = opl", "let swing_mv = (oph-opl)*1e3",
                f"meas tran iccav avg i(vccdc) {win}", f"meas tran iddav avg i(vdddc) {win}",
                "let icc_ma = -iccav*1e3", "let idd_ua = -iddav*1e6",
                "print delay_ps op_high op_low swing_mv icc_ma idd_ua"]
    ctl += [".endc", ".end"]
    return "\n".join(d + ctl) + "\n", devs, chunks


RUNDIR = None    # --rundir; default build/work/clkbias/dcc_corr/CORNER


def run(corner: str, tag: str, chains, probe=None, inner: bool = False):
    """Figures of one run; with `inner` also the inner-VBC judgement (cmlbench.inner_judge)
    over the measured cycles."""
    rundir = RUNDIR or ROOT / "build" / "work" / "clkbias" / "dcc_corr" / corner
    text, devs, chunks = deck(corner, chains, probe, inner)
    log = spicekit.run(text, rundir, name=f"dcc_corr_{tag}")
    figs = spicekit.figures(log)
    spicekit.need(figs, *[f"duty_{nm}" for nm, _, _ in chains])
    if not inner:
        return figs
    wi = cmlbench.inner_read(rundir, chunks)
    return figs, cmlbench.inner_judge(wi["time"], wi, devs, corner, t_from=TS + N0 * T,
                                      t_to=TS + (N0 + N) * T)


def main() -> int:
    global CELLS, RUNDIR
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--sweep-only", action="store_true",
                    help="the code sweep alone, without the bisection for 45 and 55 %%")
    ap.add_argument("--cells", type=Path, default=CELLS,
                    help="folder of the netlists of bias_gen, clk_in, dcc_corr and cml_buf")
    ap.add_argument("--rundir", type=Path, default=None,
                    help="run folder (default build/work/clkbias/dcc_corr/CORNER)")
    args = ap.parse_args()
    CELLS = args.cells.resolve()
    RUNDIR = args.rundir
    c = args.corner
    out: dict[str, float] = {}
    try:
        chains = [(f"c{k}", 50.0, k) for k in SWEEP]
        figs, inner = run(c, "sweep", chains, probe=f"c{CENTRE}", inner=True)
        for k in SWEEP:
            out[f"duty_c{k}"] = figs[f"duty_c{k}"]
        for fig, _ in STRESS:
            out[fig] = max(spicekit.need(figs, *[f"{fig}_c{k}" for k in SWEEP]))
        for n in ("delay_ps", "op_high", "op_low", "swing_mv", "icc_ma", "idd_ua"):
            out[n] = spicekit.need(figs, n)[0]
        out["centre_code"] = CENTRE
        out["duty_centre"] = out[f"duty_c{CENTRE}"]

        # bounded bisection, the 45 % and 55 % inputs side by side
        state = {45: [0, 63, {}], 55: [0, 63, {}]}     # lo, hi, measured duties
        if args.sweep_only:
            state = {}
        runs = 0
        while any(hi - lo > 1 for lo, hi, _ in state.values()) and runs < MAX_RUNS:
            chains = []
            for din, (lo, hi, _) in state.items():
                if hi - lo > 1:
                    chains.append((f"b{din}", float(din), (lo + hi) // 2))
            runs += 1
            figs = run(c, f"bisect_{runs}", chains)
            for nm, din, code in chains:
                s = state[int(din)]
                s[2][code] = figs[f"duty_{nm}"]
                if s[2][code] < 50.0:
                    s[0] = code
                else:
                    s[1] = code
        # the ends of a bracket that were never simulated (0 or 63): one more run
        chains = [(f"e{din}_{code}", float(din), code) for din, (lo, hi, seen) in state.items()
                  for code in (lo, hi) if code not in seen]
        if chains:
            if runs >= MAX_RUNS:
                raise spicekit.SpiceError("the bisection needs more than 7 runs")
            runs += 1
            figs = run(c, f"bisect_{runs}", chains)
            for nm, din, code in chains:
                state[int(din)][2][code] = figs[f"duty_{nm}"]
        for din, (lo, hi, seen) in state.items():
            best = min((lo, hi), key=lambda k: abs(seen[k] - 50.0))
            out[f"code_{din}"] = best
            out[f"duty_{din}"] = seen[best]
            out[f"code_{din}_step_pct"] = abs(seen[hi] - seen[lo])
        out["bisect_runs"] = runs if not args.sweep_only else 0
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"dcc_corr_tran: {exc}", file=sys.stderr)
        return 1
    print(f"# dcc_corr_tran corner {c}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    for n, v in out.items():
        print(f"{n} = {v:.6g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
