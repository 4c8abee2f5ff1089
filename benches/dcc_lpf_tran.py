#!/usr/bin/env python3
"""dcc_lim and dcc_lpf: the duty detector's limiter and filter. For the filter: DC gain,
2.5 GHz ripple and settling after a code step, with its comparator (strongarm, clk low)
as the load; for the limiter: its levels, swing, ratings, current and the load it puts
on a carve clock pin.

The filter is linear (rppd and cap_cmim), so two cheap runs give what it does:
  ac    the differential transfer (ap - an) / (ip - in) from 1 kHz to 10 GHz, with
        ip/in driven differentially through R_SRC (the limiter followers' output
        resistance) at the limiter's output level (strongarm_tran.CM);
  tran  a step of the differential input by GAIN_LIM mV (about one % of duty at the
        limiter's output) after the filter has settled; the time ap - an takes to come
        within 1 % and within 0.1 mV of its step.
The limiter (bias from bias_gen, 50 uA reference) runs twice:
  ac    one pin driven alone at the pins' common mode (PINS[corner]), the other pin
        at the same level (balanced), 150 mV below it (the pin's transistor on) and
        150 mV above it (off): the pin's capacitance at 2.5 GHz in each state;
  tran  a 2.5 GHz clock of the corner's carve-pin levels (PINS: high and low of
        clk_tree's header), 50 % duty, 25 ps edges, from 50 ohm per side, into
        dcc_lim loaded by dcc_lpf and strongarm: levels of op and on, the duty of
        op - on against that of ip - in, the limiter's supply current (its own vcc
        source), and the VCE and forward VBC ranges of its transistors.
Figures:
  dc_gain            |H| at 1 kHz (the filter's divider)
  gain_mv_per_pct    dc_gain x GAIN_LIM (mV per % of duty at the comparator)
  atten_2g5_db       |H(2.5 GHz)| in dB
  ripple_uv          ripple amplitude at ap - an for the limiter's +-SWING square: its
                     fundamental (4/pi x SWING) times |H(2.5 GHz)|
  tau_ns             the filter's delay at DC (first moment of its step response)
  settle_1pct_ns, settle_0p1mv_ns   time to settle after a 1 % duty step
  cpin_bal_ff, cpin_on_ff, cpin_off_ff   the limiter's load on a carve pin
  lim_high_v, lim_low_v, lim_swing_mv, lim_duty_pct (50 % in), lim_avg_mv (its average
  op - on), lim_zero_pct (50 - lim_avg_mv / GAIN_LIM, the duty its average reads as 50),
  lim_i_ma,
  vce_<dev>_min/_max, vbc_<dev>_max for the pair Q1 Q2, its tail Q3, the followers
  Q4 Q5 and their tails Q6 Q7 (terminals)
  vbci_dcc_lim_GROUP_max_v, _limit_v, _margin_v, _at_ns, vbci_dcc_lim_GROUP_device: PATH
  the inner junction (VBIC's vbc, bi to ci) of every HBT of the clocked limiter (xl) over
  the last 4 cycles, worst per device group against the limit of the corner
  (benches/cmlbench.py, INNER_GROUPS, INNER_LIMIT; negative margin: over; an HBT in no
  group fails the run); vbci_margin_min_v, inner_vbc_ok. The pair and the followers are
  npn13G2v El=1 at 0.1 and 0.05 mA/um; the limit applied is the switched El=1 device's,
  made at 0.3 mA/um.
Run: python3 benches/dcc_lpf_tran.py --corner tt (in build/work/dcc/dcc_lpf/<corner>/,
or --rundir DIR).
Exits non-zero when ngspice fails or a figure is missing.
"""
from __future__ import annotations

import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cmlbench  # noqa: E402
import dccmeas  # noqa: E402
import spicekit  # noqa: E402
import strongarm_tran  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SWING = 0.8             # dcc_lim's differential output, +-0.8 V (100 uA x 8 kohm)
GAIN_LIM = 2 * SWING * 10.0      # mV of its average per % of duty (16 mV)
FUND = 4 / math.pi * SWING       # fundamental of its +-SWING square, V peak
T_STEP = 300e-9
T_END = 700e-9
R_SRC = strongarm_tran.R_SRC
# carve-pin levels (high, low) of spice/clk_tree.spice's header, V
PINS = {"tt": (1.635, 1.320), "ss_hot": (1.554, 1.214), "ss_cold": (1.476, 1.133),
        "ff_cold": (1.752, 1.468)}
T = 400e-12
TR = 25e-12 / 0.8
NCYC = 12                # clock cycles of the limiter's transient; the last 4 are measured


def deck(header: str, netlist: str, cm: float, vdd: float) -> str:
    step = GAIN_LIM * 1e-3 / 2
    d = ["* dcc_lpf ac and step (benches/dcc_lpf_tran.py)", header.rstrip(), netlist.rstrip(),
         "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", f"vcm cm 0 {cm:.4f}",
         # ac: differential drive; tran: a step of +-step per side at T_STEP
         f"vp sp cm dc 0 ac 0.5 pwl(0 0 {T_STEP:.4e} 0 {T_STEP + 50e-12:.4e} {step:.6f})",
         f"vn sn cm dc 0 ac -0.5 pwl(0 0 {T_STEP:.4e} 0 {T_STEP + 50e-12:.4e} {-step:.6f})",
         f"rsp sp ip {R_SRC:g}", f"rsn sn in {R_SRC:g}",
         "xf ip in ap an vcc 0 dcc_lpf",
         "xsa ap an 0 0 dec vcc vdd 0 strongarm",
         ".control", "set num_threads=1",
         "ac dec 20 1k 10g",
         "let h = v(ap)-v(an)",
         "meas ac h_dc find vm(h) at=1k",
         "meas ac h_2g5 find vm(h) at=2.5e9",
         "print h_dc h_2g5",
         f"tran 0.2n {T_END:.4e} 0 1n",
         "wrdata lpf_step.txt v(ap)-v(an)",
         "quit", ".endc", ".end"]
    return "\n".join(d) + "\n"


def _clock(sign: int, hi: float, lo: float) -> str:
    """PWL of one carve pin: 50 % duty, linear edges of TR, from hi/lo levels."""
    a, b = (hi, lo) if sign > 0 else (lo, hi)
    # balanced at the start (as benches/dcc.py): the filter starts at a differential of 0
    pts = [(0.0, 0.5 * (hi + lo)), (100e-12, 0.5 * (hi + lo))]
    for k in range(NCYC):
        t0 = 100e-12 + k * T
        pts += [(t0 + TR, a), (t0 + T / 2, a), (t0 + T / 2 + TR, b), (t0 + T, b)]
    return " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in pts)


# (name, collector, emitter, base) of dcc_lim's transistors, for VCE and VBC
LIM_DEV = (("q1", "xl.xn", "xl.ec", "ip"), ("q2", "xl.xp", "xl.ec", "in"),
           ("q3", "xl.ec", "xl.es", "vb_clk"), ("q4", "vccl", "op", "xl.xp"),
           ("q5", "vccl", "on", "xl.xn"), ("q6", "op", "xl.esp", "vb_clk"),
           ("q7", "on", "xl.esn", "vb_clk"))


def lim_deck(header: str, netlist: str, hi: float, lo: float, vdd: float,
             saves: list[str] = (), wr: list[str] = ()) -> str:
    """The limiter's deck; `saves` and `wr` (cmlbench.inner_wrdata) add the inner-VBC
    saves and their wrdata lines after the transient."""
    cm = 0.5 * (hi + lo)
    d = ["* dcc_lim load and transient (benches/dcc_lpf_tran.py)", header.rstrip(), netlist.rstrip(),
         "vcc vcc 0 {vcc}", "vccl vccl 0 {vcc}", "vdd vdd 0 {vdd}",
         "iref vcc irs 50u", "rref vcc irs 5meg",
         "xbg irs vdd vb_clk vb_dat vb_drv vcc 0 bias_gen",
         # ac: one pin driven alone; the other at cm (balanced), cm - 0.15 (on), cm + 0.15 (off)
         f"vya ya 0 dc {cm:.4f} ac 1", f"vba ba 0 {cm:.4f}",
         "xla ya ba yap yan vb_clk vcc 0 dcc_lim", "xfa yap yan yaap yaan vcc 0 dcc_lpf",
         f"vyb yb 0 dc {cm:.4f} ac 1", f"vbb bb 0 {cm - 0.15:.4f}",
         "xlb yb bb ybp ybn vb_clk vcc 0 dcc_lim", "xfb ybp ybn ybap yban vcc 0 dcc_lpf",
         f"vyc yc 0 dc {cm:.4f} ac 1", f"vbc bc 0 {cm + 0.15:.4f}",
         "xlc yc bc ycp ycn vb_clk vcc 0 dcc_lim", "xfc ycp ycn ycap ycan vcc 0 dcc_lpf",
         # tran: the corner's carve-pin clock from 50 ohm per side into the limiter, its
         # filter and comparator (own supply vccl, so that i(vccl) is the limiter's)
         f"vsp sp 0 pwl({_clock(+1, hi, lo)})", f"vsn sn 0 pwl({_clock(-1, hi, lo)})",
         "rsp sp ip 50", "rsn sn in 50",
         "xl ip in op on vb_clk vccl 0 dcc_lim", "xf op on ap an vcc 0 dcc_lpf",
         "xsa ap an 0 0 dec vcc vdd 0 strongarm",
         *saves,
         ".control", "set num_threads=1",
         "ac lin 1 2.5e9 2.5e9",
         "let ca = abs(imag(i(vya)))/(2*pi*2.5e9)",
         "let cb = abs(imag(i(vyb)))/(2*pi*2.5e9)",
         "let cc = abs(imag(i(vyc)))/(2*pi*2.5e9)",
         "print ca cb cc",
         f"tran 1p {100e-12 + NCYC * T:.5e} 0 4p"]
    vec = ["v(ip)-v(in)", "v(op)-v(on)", "v(op)", "v(on)", "i(vccl)"]
    for _, c, e, b in LIM_DEV:
        vec += [f"v({c})-v({e})", f"v({b})-v({c})"]
    d += [f"wrdata lim_tran.txt {' '.join(vec)}", *wr, "quit", ".endc", ".end"]
    return "\n".join(d) + "\n"


def lim_figures(run_dir: Path, log: str) -> dict[str, float]:
    """The limiter's figures from its ac printout and its transient (last 4 cycles)."""
    out = {}
    for line in log.splitlines():
        for key, name in (("ca", "cpin_bal_ff"), ("cb", "cpin_on_ff"), ("cc", "cpin_off_ff")):
            if line.strip().startswith(f"{key} ="):
                out[name] = float(line.split("=")[1]) * 1e15
    for name in ("cpin_bal_ff", "cpin_on_ff", "cpin_off_ff"):
        if name not in out:
            raise ValueError(f"the limiter deck printed no {name}")
    ncol = 5 + 2 * len(LIM_DEV)
    t, cols = dccmeas.read_wrdata(run_dir / "lim_tran.txt", ncol)
    a = 100e-12 + (NCYC - 4) * T
    w = t >= a
    vin, vout, op, on, icc = cols[:5]
    out["lim_high_v"] = float(max(op[w].max(), on[w].max()))
    out["lim_low_v"] = float(min(op[w].min(), on[w].min()))
    out["lim_swing_mv"] = 1e3 * (out["lim_high_v"] - out["lim_low_v"])
    out["pin_duty_pct"] = dccmeas.duty(t[w], vin[w], min_periods=3)
    out["lim_duty_pct"] = dccmeas.duty(t[w], vout[w], min_periods=3)
    # the average of op - on for the 50 % clock, and the duty at which it would read 0
    out["lim_avg_mv"] = 1e3 * dccmeas.average(t[w], vout[w])
    out["lim_zero_pct"] = 50.0 - out["lim_avg_mv"] / GAIN_LIM
    out["lim_i_ma"] = -1e3 * float(np.mean(icc[w]))
    for k, (dev, *_rest) in enumerate(LIM_DEV):
        vce, vbc = cols[5 + 2 * k], cols[6 + 2 * k]
        out[f"vce_{dev}_min"] = float(vce[w].min())
        out[f"vce_{dev}_max"] = float(vce[w].max())
        out[f"vbc_{dev}_max"] = float(vbc[w].max())
    return out


def settle(t, v, t_step: float, final: float, tol: float) -> float:
    """Time after t_step from which |v - final| stays within tol."""
    t, v = np.asarray(t), np.asarray(v)
    after = t > t_step
    bad = np.nonzero(after & (np.abs(v - final) > tol))[0]
    if bad.size == 0:
        raise ValueError("the step never left its tolerance band: no step seen")
    if bad[-1] >= t.size - 2:
        raise ValueError("the output did not settle within the run")
    return float(t[bad[-1] + 1] - t_step)


NETLISTS = ("bias_gen", "dcc_lim", "dcc_lpf", "strongarm")


def netlist_text() -> str:
    parts = []
    for c in NETLISTS:
        p = ROOT / "build" / "cells" / f"{c}.spice"
        if not p.is_file():
            raise SystemExit(f"dcc_lpf_tran: {p} is missing: run `make netlists`")
        parts.append(p.read_text())
    return "\n".join(parts)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--rundir", type=Path, default=None,
                    help="run folder (default build/work/dcc/dcc_lpf/CORNER)")
    args = ap.parse_args()
    c = spicekit.corner(args.corner)
    cm = strongarm_tran.CM[args.corner]
    run_dir = args.rundir or ROOT / "build" / "work" / "dcc" / "dcc_lpf" / args.corner
    try:
        log = spicekit.run(deck(spicekit.header(args.corner), netlist_text(), cm,
                                c["vdd"]), run_dir, name="dcc_lpf")
        f = spicekit.figures(log)
        h_dc, h_2g5 = spicekit.need(f, "h_dc", "h_2g5")
        t, (v,) = dccmeas.read_wrdata(run_dir / "lpf_step.txt", 1)
        v0 = float(np.interp(T_STEP - 1e-9, t, v))
        v1 = float(v[-1])
        dv = v1 - v0
        if abs(dv) < 0.5 * GAIN_LIM * 1e-3:
            raise ValueError(f"the {GAIN_LIM:g} mV step moved ap - an by only {dv * 1e3:.3f} mV")
        rel = (v - v0) / dv
        mask = t > T_STEP
        tau = float(np.trapezoid(1.0 - rel[mask], t[mask]))
        s1 = settle(t, v, T_STEP, v1, 0.01 * abs(dv))
        s2 = settle(t, v, T_STEP, v1, 0.1e-3)
        hi, lo = PINS[args.corner]
        lim_dir = run_dir / "lim"
        # the inner junction of every HBT of the clocked limiter xl
        devs = cmlbench.inner_for_deck([ROOT / "build" / "cells" / f"{n}.spice" for n in NETLISTS],
                                       ["xl ip in op on vb_clk vccl 0 dcc_lim"], keep={"dcc_lim"})
        saves, wr, chunks = cmlbench.inner_wrdata(devs)
        lim_log = spicekit.run(lim_deck(spicekit.header(args.corner), netlist_text(), hi, lo,
                                        c["vdd"], saves, wr), lim_dir, name="dcc_lim")
        lim = lim_figures(lim_dir, lim_log)
        wi = cmlbench.inner_read(lim_dir, chunks)
        inner = cmlbench.inner_judge(wi["time"], wi, devs, args.corner,
                                     t_from=100e-12 + (NCYC - 4) * T)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"dcc_lpf_tran: {exc}", file=sys.stderr)
        return 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# dcc_lpf_tran corner {args.corner}, filter input level {cm} V, pins {hi} / {lo} V, schematic")
    for n, val in (("dc_gain", h_dc), ("gain_mv_per_pct", h_dc * GAIN_LIM),
                   ("atten_2g5_db", 20 * math.log10(h_2g5)), ("ripple_uv", 1e6 * FUND * h_2g5),
                   ("tau_ns", tau * 1e9),
                   ("settle_1pct_ns", s1 * 1e9), ("settle_0p1mv_ns", s2 * 1e9)):
        print(f"{n} = {val:.6g}")
    for n, val in lim.items():
        print(f"{n} = {val:.6g}")
    for line in cmlbench.inner_lines(inner):
        print(line)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
