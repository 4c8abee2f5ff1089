#!/usr/bin/env python3
"""carve_mux4 transient bench: the 4:1 pulse-carving multiplexer at 10 Gb/s.

Sources: quadrature clocks I (cip/cin) and Q (cqp/cqn) at 2.5 GHz, 50 % duty, Q
100 ps after I, at L2 levels (high vcc - VBE of a 0.5 mA npn13G2 follower, 300 mV
single-ended swing) from 50 ohm sources with 25 ps 10-90 % edges. Four data
inputs d0..d3 at L1 (vcc high, vcc - 0.3 V low) from 50 ohm sources with 25 ps
edges, each at 2.5 Gb/s, changing at the opening of phase phi(k+2), 200 ps
before its window opens (docs/architecture.md, "Clocks and the timing plan").
The four streams are a PRBS7 split four ways: output bit 4m + k is d{k} bit m,
so the 10 Gb/s output is PRBS7 in order.

Load (bench part, kit devices): the driver's input, 16 npn13G2 Nx=1 pairs with
one base on op and the other on on, each pair on a 1 mA npn13G2v tail (four
Nx=5 El=1 devices, 20 units, over 2 kohm / 20; a single Nx=20 device made the
run stop with "timestep too small"), collectors into 25 ohm per side to vcc with 180 fF
(a stand-in for the back-terminated pad). The 20 fF of wire to the driver is in
the cell. Tails of the cell and of the load are biased from two 50 uA
references (1 Mohm output resistance) into one npn13G2v tail unit each, with a
follower helper, MIM decoupling on vb and a MIM on the reference node (the
helper loop's compensation).

Prints: errors and bits compared (op - on sampled once a UI at the centre of the
open phases), eye height (mV differential) and width (UI), output swing
(mVppd) and single-ended levels, the width of each carved window at the window
followers' outputs (time from the crossing with the previous window to the
crossing with the next), the delay from each clock crossing at the cell's
pins to the output crossing it starts, the cell's supply current, and the
largest VCE and forward VBC of every level of the cell, with the check against
the ratings of docs/architecture.md.
Usage: carve_mux4_tran.py [--corner tt]
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lanemeas  # noqa: E402
import spicekit  # noqa: E402

# VBE of an npn13G2 Nx=1 follower at 0.5 mA (the clock drivers' followers), from an
# operating-point run of the kit's model at each corner (a diode-connected run gives values
# within 5 mV): sets the L2 level of the clocks.
VBE_FOLLOWER = {"tt": 0.840, "ss_hot": 0.791, "ss_cold": 0.874, "ff_cold": 0.853}
UI = 100e-12            # 10 Gb/s output bit
PERIOD = 4 * UI         # 2.5 GHz clocks, one bit of each input per period
RAMP = 25e-12 / 0.8     # linear ramp whose 10-90 % time is 25 ps
T0 = 400e-12            # first rising crossing of I: window 0 of cycle 0 opens
CYCLES = 36             # clock periods simulated after T0: 144 output bits
SEED = 0x5B             # PRBS7 seed of the output stream
FIRST = 5               # first output bit compared (the cell settles before)
NBITS = 127             # output bits compared: one PRBS7 period
MAX_LAG = 4             # latency search of the eye measurement, bits
SETTLE = 2              # clock periods left out of the window and delay figures

BIAS = """* bias stand-in {n}: 50 uA reference (1 Mohm output resistance) into one tail unit
iref{n} vcc bref{n} 50u
rref{n} vcc bref{n} 1meg
xqr{n} bref{n} {vb} er{n} 0 npn13G2v Nx=1 El=1
xrr{n} er{n} 0 0 rppd w=0.5e-6 l=3.62e-6 m=1 b=0
xqh{n} vcc bref{n} {vb} 0 npn13G2v Nx=1 El=1
xrh{n} {vb} 0 0 rppd w=0.5e-6 l=36e-6 m=1 b=0
xcvb{n} {vb} 0 cap_cmim w=20e-6 l=20e-6 m=1
xcbr{n} bref{n} 0 cap_cmim w=40e-6 l=40e-6 m=1
"""

# Devices of the cell by level: (collector, base, emitter) nodes, x1 is the cell.
LEVELS = {
    "data": ("npn13G2", [(c, f"d{k}{s}", f"x1.e{k}") for k in range(4)
                         for c, s in (("on", "p"), ("op", "n"))]),
    "steer": ("npn13G2", [(f"x1.e{k}", f"x1.w{k}", "x1.et") for k in range(4)]),
    "out_tail": ("npn13G2v", [("x1.et", "vb", "x1.etr")]),
    "gate_in": ("npn13G2v", [(f"x1.g{k}", b, f"x1.t{k}") for k, pair in enumerate(
        (("cqp", "cin"), ("cin", "cqn"), ("cqn", "cip"), ("cip", "cqp"))) for b in pair]),
    "gate_ref": ("npn13G2v", [("vcc", "x1.vref", f"x1.t{k}") for k in range(4)]),
    "gate_tail": ("npn13G2v", [(f"x1.t{k}", "vb", f"x1.tg{k}") for k in range(4)]),
    "follower": ("npn13G2", [("vcc", f"x1.g{k}", f"x1.w{k}") for k in range(4)]),
    "foll_tail": ("npn13G2v", [(f"x1.w{k}", "vb", f"x1.tf{k}") for k in range(4)]),
}
RATING_VCE = {"npn13G2": 1.4, "npn13G2v": 2.2}   # docs/architecture.md, every corner
RATING_VBC = 0.4                                  # forward VBC of a switching npn13G2


def pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def data_pwl(bits: np.ndarray, t_change: float) -> tuple[str, str]:
    """PWL (relative to vcc) of p and n for bits that change at t_change + m * PERIOD."""
    hi, lo = 0.0, -0.3
    p, n = [(0.0, hi if bits[0] else lo)], [(0.0, lo if bits[0] else hi)]
    for m in range(1, len(bits)):
        if bits[m] == bits[m - 1]:
            continue
        t = t_change + m * PERIOD
        a, b = (lo, hi) if bits[m] else (hi, lo)
        p += [(t - RAMP / 2, a), (t + RAMP / 2, b)]
        n += [(t - RAMP / 2, b), (t + RAMP / 2, a)]
    return pwl(p), pwl(n)


def clock(name_p: str, name_n: str, t_rise: float, cm: float) -> list[str]:
    """A 50 % clock pair whose p rises through cm at t_rise + j * PERIOD."""
    td = t_rise - RAMP / 2
    pw = PERIOD / 2 - RAMP
    lo, hi = cm - 0.15, cm + 0.15
    return [
        f"v{name_p} {name_p}s 0 pulse({lo:.4f} {hi:.4f} {td:.5e} {RAMP:.5e} {RAMP:.5e} "
        f"{pw:.5e} {PERIOD:.5e})",
        f"v{name_n} {name_n}s 0 pulse({hi:.4f} {lo:.4f} {td:.5e} {RAMP:.5e} {RAMP:.5e} "
        f"{pw:.5e} {PERIOD:.5e})",
        f"r{name_p} {name_p}s {name_p} 50",
        f"r{name_n} {name_n}s {name_n} 50",
    ]


def window_start(n: int) -> float:
    """Time at which output bit n's window opens (ideal clock crossing)."""
    return T0 + n * UI


def deck(corner: str, streams: list[np.ndarray], nout: int) -> tuple[str, list[str], list]:
    vcc = spicekit.corner(corner)["vcc"]
    cm = vcc - VBE_FOLLOWER[corner] - 0.15
    tstop = T0 + nout * UI + 60e-12
    lines = [
        f"* carve_mux4_tran: 4:1 carving multiplexer at 10 Gb/s, corner {corner}",
        spicekit.header(corner),
        f".include {spicekit.ROOT / 'build' / 'cells' / 'carve_mux4.spice'}",
        "vcc vcc 0 {vcc}",
        "vdut vcc vccd 0",
        BIAS.format(n=1, vb="vb"),
        BIAS.format(n=2, vb="vbl"),
    ]
    lines += clock("cip", "cin", T0, cm)
    lines += clock("cqp", "cqn", T0 + UI, cm)
    for k, bits in enumerate(streams):
        # d{k} changes at the opening of phi(k+2): 200 ps before window k opens.
        p, n = data_pwl(bits, T0 + k * UI - 2 * UI)
        lines += [f"vd{k}p d{k}ps vcc pwl({p})", f"vd{k}n d{k}ns vcc pwl({n})",
                  f"rd{k}p d{k}ps d{k}p 50", f"rd{k}n d{k}ns d{k}n 50"]
    lines.append("x1 d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn op on vb vccd 0 carve_mux4")
    lines += ["rla vcc la 25", "rlb vcc lb 25", "cla la 0 180f", "clb lb 0 180f"]
    for i in range(16):
        lines += [f"xla{i} lb op lt{i} 0 npn13G2 Nx=1", f"xlb{i} la on lt{i} 0 npn13G2 Nx=1",
                  *[f"xlt{i}_{u} lt{i} vbl ltr{i} 0 npn13G2v Nx=5 El=1" for u in range(4)],
                  f"xlr{i} ltr{i} 0 0 rppd w=0.5e-6 l=3.62e-6 m=20 b=0"]
    nodes = ["op", "on", "cip", "cin", "cqp", "cqn", "vb", "vcc"]
    nodes += [f"d{k}{s}" for k in range(4) for s in "pn"]
    nodes += [f"x1.{n}{k}" for n in ("w", "g", "e", "t", "tg", "tf") for k in range(4)]
    nodes += ["x1.et", "x1.etr", "x1.vref", "x1.vl"]
    t_from = T0 + SETTLE * PERIOD
    ctl = [
        # pivrel=1e-6: with the default pivot threshold the sparse solver filled in the
        # matrix and a run took ten times longer; KLU instead warned of a singular
        # matrix during the operating point's gmin stepping. The figures agree.
        ".option method=gear pivrel=1e-6",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {tstop:.5e} 0 1p",
        "let vout = v(op) - v(on)",
        "let vi = v(cip) - v(cin)",
        "let vq = v(cqp) - v(cqn)",
        "let idut = i(vdut)",
        f"meas tran idd avg idut from={t_from:.5e} to={tstop:.5e}",
        f"meas tran vout_max max vout from={t_from:.5e} to={tstop:.5e}",
        f"meas tran vout_min min vout from={t_from:.5e} to={tstop:.5e}",
        f"meas tran op_max max v(op) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran op_min min v(op) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran out_cm avg v(op) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran vb_avg avg v(vb) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran vref_avg avg v(x1.vref) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran etr_avg avg v(x1.etr) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran w_hi max v(x1.w1) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran w_lo min v(x1.w1) from={t_from:.5e} to={tstop:.5e}",
    ]
    for k in range(4):
        ctl += [f"let dw{k}a = v(x1.w{k}) - v(x1.w{(k - 1) % 4})",
                f"let dw{k}b = v(x1.w{k}) - v(x1.w{(k + 1) % 4})"]
    names: list[str] = ["idd", "vout_max", "vout_min", "op_max", "op_min", "out_cm",
                        "vb_avg", "vref_avg", "etr_avg", "w_hi", "w_lo"]
    windows, delays = [], []
    clk = {0: ("vi", "rise"), 1: ("vq", "rise"), 2: ("vi", "fall"), 3: ("vq", "fall")}
    out_bits = np.array([streams[n % 4][n // 4] for n in range(nout)])
    for n in range(SETTLE * 4, nout - 4):
        k = n % 4
        t_open = window_start(n)
        # Window k of this cycle: opens where it crosses window k-1, closes where it
        # crosses window k+1.
        ctl += [f"meas tran wa{n} when dw{k}a=0 rise=1 td={t_open - 50e-12:.5e}",
                f"meas tran wb{n} when dw{k}b=0 fall=1 td={t_open + 50e-12:.5e}"]
        names += [f"wa{n}", f"wb{n}"]
        windows.append(n)
        if out_bits[n] != out_bits[n - 1]:
            sig, edge = clk[k]
            ctl += [f"meas tran tc{n} when {sig}=0 {edge}=1 td={t_open - 50e-12:.5e}",
                    f"meas tran to{n} when vout=0 cross=1 td={t_open - 20e-12:.5e}"]
            names += [f"tc{n}", f"to{n}"]
            delays.append(n)
    ctl += [f"print {name}" for name in names]
    # quit: without it ngspice -b runs an operating point of its own after .endc.
    ctl += [f"wrdata wave.txt " + " ".join(f"v({n})" for n in nodes), "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", nodes, (names, windows, delays)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    args = ap.parse_args()
    nout = 4 * CYCLES
    out_bits = lanemeas.prbs7(nout, SEED)
    streams = [out_bits[k::4] for k in range(4)]    # out bit 4m + k = d{k} bit m
    text, nodes, (names, windows, delays) = deck(args.corner, streams, nout)
    rundir = spicekit.ROOT / "build" / "work" / "carve_mux4" / args.corner
    try:
        log = spicekit.run(text, rundir, "carve_mux4_tran")
        f = spicekit.figures(log)
        spicekit.need(f, *names)
        w = lanemeas.read_wrdata(rundir / "wave.txt", nodes)
        vout = w["op"] - w["on"]
        eye = lanemeas.measure_eye(w["time"], vout, out_bits[FIRST:], window_start(FIRST - 1),
                                   UI, NBITS, nphases=50, max_lag=MAX_LAG)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"carve_mux4_tran: {exc}", file=sys.stderr)
        return 1
    vcc = spicekit.corner(args.corner)["vcc"]
    out = {
        "vcc": vcc,
        "errors": eye["errors"],
        "bits": eye["bits"],
        "eye_height_mv": eye["eye_height_mv"],
        "eye_width_ui": eye["eye_width_ui"],
        "sample_phase_ps": eye["phase_s"] * 1e12,
        "latency_bits": eye["lag"],
        "swing_mvppd": (f["vout_max"] - f["vout_min"]) * 1e3,
        "op_high_below_vcc_mv": (vcc - f["op_max"]) * 1e3,
        "op_low_below_vcc_mv": (vcc - f["op_min"]) * 1e3,
        "out_cm_below_vcc_mv": (vcc - f["out_cm"]) * 1e3,
        "supply_ma": f["idd"] * 1e3,
        "vb_v": f["vb_avg"],
        "vref_v": f["vref_avg"],
        "out_tail_etr_mv": f["etr_avg"] * 1e3,
        "window_high_below_vcc_mv": (vcc - f["w_hi"]) * 1e3,
        "window_swing_mv": (f["w_hi"] - f["w_lo"]) * 1e3,
    }
    for k in range(4):
        wk = [(f[f"wb{n}"] - f[f"wa{n}"]) * 1e12 for n in windows if n % 4 == k]
        out[f"window{k}_ps"] = float(np.mean(wk))
        out[f"window{k}_ps_spread"] = float(np.ptp(wk))
    d = np.array([(f[f"to{n}"] - f[f"tc{n}"]) * 1e12 for n in delays])
    out["delay_ps_mean"] = float(d.mean())
    out["delay_ps_min"] = float(d.min())
    out["delay_ps_max"] = float(d.max())
    out["delay_edges"] = len(d)
    for k in range(4):
        dk = [(f[f"to{n}"] - f[f"tc{n}"]) * 1e12 for n in delays if n % 4 == k]
        out[f"delay{k}_ps"] = float(np.mean(dk))
    # Largest VCE and forward VBC of each level after settling.
    settled = w["time"] >= T0 + SETTLE * PERIOD
    v = {n: w[n][settled] for n in nodes}
    ok = 1
    for level, (model, devs) in LEVELS.items():
        vce = max(float(np.max(v[c] - v[e])) for c, b, e in devs)
        vce_min = min(float(np.min(v[c] - v[e])) for c, b, e in devs)
        vbc = max(float(np.max(v[b] - v[c])) for c, b, e in devs)
        out[f"vce_{level}_max_v"] = vce
        out[f"vce_{level}_min_v"] = vce_min
        out[f"vbc_{level}_max_v"] = vbc
        ok &= vce <= RATING_VCE[model]
        if model == "npn13G2" and level != "follower":
            ok &= vbc <= RATING_VBC
    out["ratings_ok"] = int(ok)
    for k, val in out.items():
        print(f"{k} = {val:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
