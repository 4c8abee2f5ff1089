#!/usr/bin/env python3
"""clk_in transient: termination and CML receiver of a 2.5 GHz quadrature clock.

Five copies of the same chain run in one deck, each driven differentially from
50 ohm per side with 25 ps 10-90 % linear edges, 600 mVppd at the pins:
  d45, d50, d55  duty 45, 50 and 55 %, common mode vcc - 0.3 V
  cmlo, cmhi     duty 50 %, common mode vcc - 0.5 V and vcc - 0.2 V
Each clk_in drives the next stage, a dcc_corr (code 32) plus 3 fF per side (qc_tx's wire estimate), and
that dcc_corr drives a cml_buf-like pair (npn13G2, 1 mA tail of 20 units, 300 ohm
loads) plus 30 fF per side. The tail bias comes from bias_gen (vb_clk), fed by a
50 uA reference with 5 Mohm output resistance. The sources start at the common
mode (a balanced operating point, as after a long run of the clock), then switch;
6 cycles are left to settle and 10 cycles are measured.

Figures (per chain where a suffix is given):
  duty_in_*, duty_out_*     duty in % at the differential zero crossings
  duty_err_*                duty_out - duty_in, in % of the period
  delay_rise_ps_*, delay_fall_ps_*   input crossing to output crossing
  op_high, op_low, swing_mv, cm_out  single-ended output levels (d50)
  trise_ps, tfall_ps        10-90 % of the differential output (d50)
  vin_ppd_mv                differential input swing at the pins (d50)
  rl_db_1g25, rl_db_2g5, rl_db_5g, rl_db_7g5   differential return loss at the input
  rterm_ohm                 differential input resistance at 1 MHz
  icc_ma                    supply current of one clk_in (d50)
  vce_*_max_<chain>, vbc_pair_max_<chain>   largest VCE of each device kind and
                            forward VBC of the input pair, for d50, cmlo and cmhi
                            (terminal VBC)
  vbci_clk_in_GROUP_max_v, _limit_v, _margin_v, _at_ns, vbci_clk_in_GROUP_device: PATH
                            the inner junction (VBIC's vbc, bi to ci) of every HBT of the
                            five clk_in over the measured cycles, worst per device group
                            against the limit of the corner (benches/cmlbench.py,
                            INNER_GROUPS, INNER_LIMIT; negative margin: over; an HBT in no
                            group fails the run); vbci_margin_min_v, inner_vbc_ok; and the
                            same over the three chains at the 50 % common mode vcc - 0.3 V
                            alone (prefix nominal_: d45, d50, d55)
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
T = 400e-12                      # 2.5 GHz period
TR = 25e-12 / 0.8                # 25 ps 10-90 % is a 31.25 ps linear ramp
TS = 100e-12                     # balanced start before the first edge
N0, N = 6, 10                    # cycles to settle, cycles measured
A = 0.3                          # source EMF amplitude per side: 150 mV at the pins
UNIT_R = "w=1e-6 l=7.5e-6 b=0"   # 2 kohm tail unit resistor
CHAINS = (("d45", 45.0, -0.3), ("d50", 50.0, -0.3), ("d55", 55.0, -0.3),
          ("cmlo", 50.0, -0.5), ("cmhi", 50.0, -0.2))


def pwl(sign: int, duty: float, mid: float) -> str:
    """A square wave of `duty` around `mid`, starting balanced at `mid`."""
    pts = [(0.0, mid), (TS, mid), (TS + TR / 2, mid + sign * A)]
    for k in range(N0 + N + 2):
        t0 = TS + k * T
        pts += [(t0 + duty * T, mid + sign * A), (t0 + duty * T + TR, mid - sign * A),
                (t0 + T, mid - sign * A), (t0 + T + TR, mid + sign * A)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)


def crossings(nm: str, vec: str, t_a: float) -> list[str]:
    """meas lines: duty over N cycles of `vec` from t_a, and the first edges."""
    out = [f"meas tran {nm}_r1 when {vec}=0 rise=1 td={t_a:.6e}"]
    out += [f"meas tran {nm}_r{k} when {vec}=0 rise={k} td={t_a:.6e}" for k in range(2, N + 2)]
    out += [f"meas tran {nm}_f{k} when {vec}=0 fall={k} td=$&{nm}_r1" for k in range(1, N + 1)]
    high = "+".join(f"{nm}_f{k}-{nm}_r{k}" for k in range(1, N + 1))
    out += [f"let {nm}_per = ({nm}_r{N + 1}-{nm}_r1)/{N}",
            f"let {nm}_duty = 100*({high})/{N}/{nm}_per"]
    return out


STRESS = (("vce_pair", "v(X.on1)-v(X.ce)"), ("vce_pair2", "v(X.op1)-v(X.ce)"),
          ("vce_ef", "v(S)-v(op_C)"), ("vce_tail", "v(X.cet)-v(X.et)"),
          ("vce_efsrc", "v(op_C)-v(X.esp)"), ("vbc_pair", "v(ip_C)-v(X.on1)"))
STRESS_CHAINS = ("d50", "cmlo", "cmhi")


def stress(t_a: float, t_b: float) -> list[str]:
    """Largest VCE of each device kind (and forward VBC of the pair) per chain."""
    out = []
    for c in STRESS_CHAINS:
        for fig, expr in STRESS:
            e = expr.replace("X", f"xci_{c}").replace("op_C", f"op_{c}").replace("ip_C", f"ip_{c}")
            e = e.replace("v(S)", "v(vccci)" if c == "d50" else "v(vcc)")
            out += [f"let s_{fig}_{c} = {e}",
                    f"meas tran m_{fig}_{c} max s_{fig}_{c} from={t_a:.6e} to={t_b:.6e}",
                    f"let {fig}_max_{c} = m_{fig}_{c}", f"print {fig}_max_{c}"]
    return out


def inner_devs(d: list[str]) -> dict:
    """Every HBT of every clk_in of the deck lines `d`, grouped (benches/cmlbench.py)."""
    return cmlbench.inner_for_deck([CELLS / f"{c}.spice" for c in ("bias_gen", "clk_in", "dcc_corr")],
                                   d, keep={"clk_in"})


def deck(corner: str) -> tuple[str, dict, list]:
    vcc = spicekit.corner(corner)["vcc"]
    d = [f"* clk_in transient, corner {corner}", spicekit.header(corner),
         f".include {CELLS / 'bias_gen.spice'}", f".include {CELLS / 'clk_in.spice'}",
         f".include {CELLS / 'dcc_corr.spice'}",
         "vcc vcc 0 {vcc}", "vccci vccci 0 {vcc}", "vdd vdd 0 {vdd}",
         "iref vcc irs 50u", "rref vcc irs 5meg", "viref irs iref 0",
         "xbg iref vdd vbc vbd vbv vcc 0 bias_gen"]
    for nm, duty, cm in CHAINS:
        mid = vcc + cm
        acp = " ac 0.5" if nm == "d50" else ""
        acn = " ac 0.5 180" if nm == "d50" else ""
        sup = "vccci" if nm == "d50" else "vcc"
        d += [f"vsp_{nm} sp_{nm} 0 dc {mid:.4f}{acp} pwl({pwl(+1, duty / 100, mid)})",
              f"vsn_{nm} sn_{nm} 0 dc {mid:.4f}{acn} pwl({pwl(-1, duty / 100, mid)})",
              f"rsp_{nm} sp_{nm} ip_{nm} 50", f"rsn_{nm} sn_{nm} in_{nm} 50",
              f"xci_{nm} ip_{nm} in_{nm} op_{nm} on_{nm} vbc {sup} 0 clk_in",
              f"cwp_{nm} op_{nm} 0 3f", f"cwn_{nm} on_{nm} 0 3f",
              # the next stage: dcc_corr at its centre code 32 (code5 high)
              f"xdc_{nm} op_{nm} on_{nm} dp_{nm} dn_{nm} 0 0 0 0 0 vdd vbc vcc vdd 0 dcc_corr",
              # and a cml_buf-like pair behind it
              f"xlp_{nm} lcn_{nm} dp_{nm} le_{nm} 0 npn13G2 Nx=1",
              f"xln_{nm} lcp_{nm} dn_{nm} le_{nm} 0 npn13G2 Nx=1",
              f"xlt_{nm} le_{nm} vbc lt_{nm} 0 npn13G2v Nx=1 El=1 m=20",
              f"xlr_{nm} lt_{nm} 0 0 rppd {UNIT_R} m=20",
              f"xlrp_{nm} vcc lcp_{nm} 0 rppd w=2e-6 l=2.05e-6 m=1 b=0",
              f"xlrn_{nm} vcc lcn_{nm} 0 rppd w=2e-6 l=2.05e-6 m=1 b=0",
              f"cdp_{nm} dp_{nm} 0 30f", f"cdn_{nm} dn_{nm} 0 30f"]
    t_a = TS + N0 * T
    t_b = TS + (N0 + N) * T
    devs = inner_devs(d)
    saves, wr, chunks = cmlbench.inner_wrdata(devs)
    d += saves
    ctl = [".option reltol=1e-4", ".control", "set num_threads=1",
           # return loss at the input, from the balanced operating point
           "ac dec 20 1e6 1e10",
           "let gam = 2*(v(ip_d50)-v(in_d50))-1",
           "let rlv = -20*log10(abs(gam))",
           "let zin = (v(ip_d50)-v(in_d50))/(1-(v(ip_d50)-v(in_d50)))*100",
           "let rzin = real(zin)",
           "meas ac rl_1g25 find rlv at=1.25e9", "meas ac rl_2g5 find rlv at=2.5e9",
           "meas ac rl_5g find rlv at=5e9", "meas ac rl_7g5 find rlv at=7.5e9",
           "meas ac rt1m find rzin at=1e6",
           "let rl_db_1g25 = rl_1g25", "let rl_db_2g5 = rl_2g5", "let rl_db_5g = rl_5g",
           "let rl_db_7g5 = rl_7g5", "let rterm_ohm = rt1m",
           "print rl_db_1g25 rl_db_2g5 rl_db_5g rl_db_7g5 rterm_ohm",
           f"tran 0.5p {TS + (N0 + N + 1) * T:.6e} 0 1p", *wr]
    for nm, _, _ in CHAINS:
        ctl += [f"let di_{nm} = v(ip_{nm})-v(in_{nm})", f"let do_{nm} = v(op_{nm})-v(on_{nm})"]
        ctl += crossings(f"i_{nm}", f"di_{nm}", t_a)
        ctl += crossings(f"o_{nm}", f"do_{nm}", t_a)
        ctl += [f"meas tran dr_{nm} when do_{nm}=0 rise=1 td=$&i_{nm}_r1",
                f"meas tran df_{nm} when do_{nm}=0 fall=1 td=$&i_{nm}_f1",
                f"let duty_in_{nm} = i_{nm}_duty", f"let duty_out_{nm} = o_{nm}_duty",
                f"let duty_err_{nm} = o_{nm}_duty-i_{nm}_duty",
                f"let delay_rise_ps_{nm} = (dr_{nm}-i_{nm}_r1)*1e12",
                f"let delay_fall_ps_{nm} = (df_{nm}-i_{nm}_f1)*1e12",
                f"meas tran oph_{nm} max v(op_{nm}) from={t_a:.6e} to={t_b:.6e}",
                f"meas tran opl_{nm} min v(op_{nm}) from={t_a:.6e} to={t_b:.6e}",
                f"let swing_mv_{nm} = (oph_{nm}-opl_{nm})*1e3",
                f"print duty_in_{nm} duty_out_{nm} duty_err_{nm} delay_rise_ps_{nm} "
                f"delay_fall_ps_{nm} swing_mv_{nm}"]
    ctl += [f"meas tran dmax max do_d50 from={t_a:.6e} to={t_b:.6e}",
            f"meas tran dmin min do_d50 from={t_a:.6e} to={t_b:.6e}",
            "let lev10 = dmin+0.1*(dmax-dmin)", "let lev90 = dmin+0.9*(dmax-dmin)",
            f"meas tran r10 when do_d50=$&lev10 rise=1 td={t_a:.6e}",
            "meas tran r90 when do_d50=$&lev90 rise=1 td=$&r10",
            f"meas tran f90 when do_d50=$&lev90 fall=1 td={t_a:.6e}",
            "meas tran f10 when do_d50=$&lev10 fall=1 td=$&f90",
            "let trise_ps = (r90-r10)*1e12", "let tfall_ps = (f10-f90)*1e12",
            "let op_high = oph_d50", "let op_low = opl_d50", "let swing_mv = swing_mv_d50",
            "let cm_out = (oph_d50+opl_d50)/2",
            f"meas tran vih max di_d50 from={t_a:.6e} to={t_b:.6e}",
            f"meas tran vil min di_d50 from={t_a:.6e} to={t_b:.6e}",
            "let vin_ppd_mv = (vih-vil)*1e3",
            f"meas tran iccav avg i(vccci) from={t_a:.6e} to={t_b:.6e}",
            "let icc_ma = -iccav*1e3",
            # voltage stress over the measured cycles, at each common mode
            *stress(t_a, t_b),
            "print trise_ps tfall_ps op_high op_low swing_mv cm_out vin_ppd_mv icc_ma",
            ".endc", ".end"]
    return "\n".join(d + ctl) + "\n", devs, chunks


def main() -> int:
    global CELLS
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", type=Path, default=CELLS,
                    help="folder of the netlists of bias_gen, clk_in, dcc_corr and cml_buf")
    ap.add_argument("--rundir", type=Path, default=None,
                    help="run folder (default build/work/clkbias/clk_in/CORNER)")
    args = ap.parse_args()
    CELLS = args.cells.resolve()
    rundir = args.rundir or ROOT / "build" / "work" / "clkbias" / "clk_in" / args.corner
    per_chain = ["duty_in", "duty_out", "duty_err", "delay_rise_ps", "delay_fall_ps", "swing_mv"]
    names = [f"{k}_{nm}" for nm, _, _ in CHAINS for k in per_chain]
    names += ["trise_ps", "tfall_ps", "op_high", "op_low", "swing_mv", "cm_out", "vin_ppd_mv",
              "icc_ma", "rl_db_1g25", "rl_db_2g5", "rl_db_5g", "rl_db_7g5", "rterm_ohm",
              *[f"{fig}_max_{c}" for c in STRESS_CHAINS for fig, _ in STRESS]]
    t_a, t_b = TS + N0 * T, TS + (N0 + N) * T
    try:
        text, devs, chunks = deck(args.corner)
        log = spicekit.run(text, rundir, name="clk_in_tran")
        figs = spicekit.figures(log)
        spicekit.need(figs, *names)
        wi = cmlbench.inner_read(rundir, chunks)
        inner = cmlbench.inner_judge(wi["time"], wi, devs, args.corner, t_from=t_a, t_to=t_b)
        nominal = {p: v for p, v in devs.items() if p.split(".")[0] in
                   ("xci_d45", "xci_d50", "xci_d55")}
        inner_nom = cmlbench.inner_judge(wi["time"], wi, nominal, args.corner, t_from=t_a, t_to=t_b)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"clk_in_tran: {exc}", file=sys.stderr)
        return 1
    print(f"# clk_in_tran corner {args.corner}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    for n in names:
        print(f"{n} = {figs[n]:.6g}")
    for line in cmlbench.inner_lines(inner) + cmlbench.inner_lines(inner_nom, "nominal_"):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
