#!/usr/bin/env python3
"""dcc_lpf: DC gain, 2.5 GHz ripple, load on the carve clock pins, and settling after
a code step, with its comparator (strongarm, clk low) as the load.

The filter is linear (rppd and cap_cmim), so two cheap runs give what it does:
  ac    the differential transfer (ap - an) / (ip - in) from 1 kHz to 10 GHz, with
        ip/in driven differentially from 50 ohm per side at the L2 common mode
        (CM below); and the input admittance of one pin at 2.5 GHz, as the
        capacitance it adds to the carve clock pin (fF).
  tran  a step of the differential input by GAIN_CLOCK mV (one % of duty of a
        600 mVppd clock) after the filter has settled; the time ap - an takes to come
        within 1 % and within 0.1 mV of its step.
Figures:
  dc_gain            |H| at 1 kHz (the average passes at 1: no DC load)
  gain_mv_per_pct    dc_gain x 6 mV per % of duty (600 mVppd clock, ideal edges)
  atten_2g5_db       |H(2.5 GHz)| in dB
  ripple_uv          ripple amplitude at ap - an for a 600 mVppd (+-0.3 V) square clock:
                     its fundamental (4/pi x 0.3 V = 0.38 V peak) times |H(2.5 GHz)|
  cpin_ff            capacitance one filter input adds to its carve pin, 2.5 GHz
  tau_ns             the filter's delay at DC (first moment of its step response)
  settle_1pct_ns, settle_0p1mv_ns   time to settle after a 1 % duty step
Run: python3 benches/dcc_lpf_tran.py --corner tt (in build/work/dcc/dcc_lpf/<corner>/).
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
import dccmeas  # noqa: E402
import spicekit  # noqa: E402
import strongarm_tran  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GAIN_CLOCK = 6.0        # mV of average per % of duty for a clock of +-0.3 V differential
FUND = 4 / math.pi * 0.3         # fundamental of a +-0.3 V differential square (600 mVppd), V peak
T_STEP = 300e-9
T_END = 700e-9


def deck(header: str, netlist: str, cm: float, vdd: float) -> str:
    step = GAIN_CLOCK * 1e-3 / 2
    d = ["* dcc_lpf ac and step (benches/dcc_lpf_tran.py)", header.rstrip(), netlist.rstrip(),
         "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}", f"vcm cm 0 {cm:.4f}",
         # ac: differential drive; tran: a step of +-step per side at T_STEP
         f"vp sp cm dc 0 ac 0.5 pwl(0 0 {T_STEP:.4e} 0 {T_STEP + 50e-12:.4e} {step:.6f})",
         f"vn sn cm dc 0 ac -0.5 pwl(0 0 {T_STEP:.4e} 0 {T_STEP + 50e-12:.4e} {-step:.6f})",
         "rsp sp ip 50", "rsn sn in 50",
         "xf ip in ap an vcc 0 dcc_lpf",
         "xsa ap an 0 0 dec vcc vdd 0 strongarm",
         # a second filter with one pin driven alone: the pin's admittance
         "vy y cm dc 0 ac 1", "xf2 y cm yap yan vcc 0 dcc_lpf",
         "xsa2 yap yan 0 0 dec2 vcc vdd 0 strongarm",
         ".control", "set num_threads=1",
         "ac dec 20 1k 10g",
         "let h = v(ap)-v(an)",
         "meas ac h_dc find vm(h) at=1k",
         "meas ac h_2g5 find vm(h) at=2.5e9",
         "let iy = imag(i(vy))",
         "meas ac iy_im find iy at=2.5e9",
         "print h_dc h_2g5 iy_im",
         f"tran 0.2n {T_END:.4e} 0 1n",
         "wrdata lpf_step.txt v(ap)-v(an)",
         "quit", ".endc", ".end"]
    return "\n".join(d) + "\n"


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


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    c = spicekit.corner(args.corner)
    cm = strongarm_tran.CM[args.corner]
    run_dir = ROOT / "build" / "work" / "dcc" / "dcc_lpf" / args.corner
    try:
        log = spicekit.run(deck(spicekit.header(args.corner), strongarm_tran.netlist_text(), cm,
                                c["vdd"]), run_dir, name="dcc_lpf")
        f = spicekit.figures(log)
        h_dc, h_2g5, iy_im = spicekit.need(f, "h_dc", "h_2g5", "iy_im")
        t, (v,) = dccmeas.read_wrdata(run_dir / "lpf_step.txt", 1)
        v0 = float(np.interp(T_STEP - 1e-9, t, v))
        v1 = float(v[-1])
        dv = v1 - v0
        if abs(dv) < 0.5 * GAIN_CLOCK * 1e-3:
            raise ValueError(f"the 6 mV step moved ap - an by only {dv * 1e3:.3f} mV")
        rel = (v - v0) / dv
        mask = t > T_STEP
        tau = float(np.trapezoid(1.0 - rel[mask], t[mask]))
        s1 = settle(t, v, T_STEP, v1, 0.01 * abs(dv))
        s2 = settle(t, v, T_STEP, v1, 0.1e-3)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"dcc_lpf_tran: {exc}", file=sys.stderr)
        return 1
    # pin admittance: i(vy) is the source current; the pin's capacitance is Im(Y)/omega
    cpin = abs(iy_im) / (2 * math.pi * 2.5e9)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# dcc_lpf_tran corner {args.corner}, common mode {cm} V, schematic")
    for n, val in (("dc_gain", h_dc), ("gain_mv_per_pct", h_dc * GAIN_CLOCK),
                   ("atten_2g5_db", 20 * math.log10(h_2g5)), ("ripple_uv", 1e6 * FUND * h_2g5),
                   ("cpin_ff", cpin * 1e15), ("tau_ns", tau * 1e9),
                   ("settle_1pct_ns", s1 * 1e9), ("settle_0p1mv_ns", s2 * 1e9),
                   ("cpu_s", ru.ru_utime + ru.ru_stime)):
        print(f"{n} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
