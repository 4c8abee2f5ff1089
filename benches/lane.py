"""The lane bench: PRBS7 at 10 Gb/s through the whole transistor-level transmitter,
its pads and the 14 dB channel, compared bit by bit at the far end.

It writes one plain ngspice deck and runs it on one thread:
  * the corner's model lines and the listed leaf cells: from signoff
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) when signoff runs it, or from
    benches/spicekit.py and build/cells/ for `--corner` (make lane);
  * the hand-written SPICE levels in spice/ (qc_tx and what is under it);
  * the channel from channel/ (build/channel/channel14.spice).
Sources (bench parts, not the IP):
  * I and Q: 2.5 GHz, Q 100 ps after I, 50 % duty, 25 ps 10-90 % edges, each pin
    from 50 ohm; 600 mVppd around vcc - 0.3 V.
  * iref: 50 uA into the pin from vcc, with 1 Mohm across the source.
  * ser_d[31:0]: 32 kit standard-cell flip-flops (sg13g2_dfrbp_1) clocked by the
    IP's own clk312, as the logic's output flops would be; their D inputs follow the
    PRBS7 word sequence through 1 kohm, changing half a clk312 cycle away from the
    sampling edge (checked after the run: a D edge near a clk312 edge fails it).
  * static pins (FFE codes, duty codes, en, div_rst) through 1 kohm from vdd / vss.
  * far end: 50 ohm per side to a termination supply at vcc, and 180 fF per side.
FFE codes: the rule of benches/ffe_codes.py on the channel's pulse response.
Figures (name = value): errors, bits, eye_height_mv, eye_width_ui,
energy_pj_per_bit, and the latency and sampling phase behind them. Energy: both
supplies of the IP, vcc and vdd; the driver's share drawn through the far-end
termination is counted at vcc too (it is the driver's tail current); the clock
sources, the flip-flops and the iref source are bench parts and are not counted.
It exits non-zero when ngspice fails or a measurement cannot be made.
"""
from __future__ import annotations

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import spicekit  # noqa: E402
import lanemeas  # noqa: E402
import ffe_codes  # noqa: E402

UI = 100e-12            # 10 Gb/s
T_CLK = 4 * UI          # 2.5 GHz quarter-rate clocks
T_WORD = 32 * UI        # 312.5 MHz ser_d word clock
N_COMPARE = 128         # compared bits: more than one PRBS7 period (127)
MAX_LAG = 32            # latency searched, in bits, around the expected arrival
T_RAMP = 0.5e-9         # supplies ramp from 0 over this time
T_RST = 4.0e-9          # div_rst released here: bias (3 to 4 ns) and clocks have settled
T_MAX_STEP = 5e-12      # largest time step; edges are 20-30 ps, and the step control
                        # takes smaller steps wherever the error estimate asks
# First rising edge of clk312 after div_rst is released, measured on the typical
# corner's transistor lane (it is checked on every run, see check_launch()).
T_CLK312_0 = 5.0e-9
# Serial bit S_FIRST is the first one compared. T_ARRIVE_0 is when serial bit 0
# would reach the far-end sampler, from the typical corner's lane; the
# compare starts MAX_LAG / 2 bits before the expected arrival of bit S_FIRST, so
# that a latency that moves by up to 20 bits at another corner is still found.
S_FIRST = 32
LATENCY = 7.0e-9        # clk312 edge to the far-end sampler, measured at tt
T_ARRIVE_0 = T_CLK312_0 + LATENCY
T_FIRST = T_ARRIVE_0 + (S_FIRST - MAX_LAG // 2) * UI
T_STOP = T_FIRST + (N_COMPARE + MAX_LAG + 2) * UI
N_WORDS = int(np.ceil((T_STOP - T_CLK312_0) / T_WORD)) + 2  # words launched
DCC_CODE = 32           # duty code that gives 50 % on a 50 % input (dcc_corr)

LEVELS = ["spice/ser_32to8.spice", "spice/cml_ser2.spice", "spice/cml_div2.spice",
          "spice/retime_taps.spice", "spice/clk_tree.spice", "spice/qc_tx.spice"]
CELLS = ["bias_gen", "clk_in", "dcc_corr", "cml_buf", "cml_latch", "cml_mux2",
         "cml2cmos", "cmos_div2", "cmos_ser2", "cmos_ckbuf", "cmos2cml", "carve_mux4",
         "ffe_driver", "pad_esd"]


def sent_bits(nbits: int) -> np.ndarray:
    """The serial bits in the order sent: word w, bit i is serial bit 32 w + i."""
    return lanemeas.prbs7(nbits)


def bits_to_pwl(bits: np.ndarray, t_edges: list[float], t_rise: float, v1: str) -> str:
    """PWL text for a level that takes bits[w] from t_edges[w] on, with ramps."""
    pts = [f"0 {v1 if bits[0] else 0}"]
    for w in range(1, len(bits)):
        if bits[w] != bits[w - 1]:
            t = t_edges[w]
            a, b = (v1, 0) if bits[w - 1] else (0, v1)
            pts.append(f"{t:.4e} {a}")
            pts.append(f"{t + t_rise:.4e} {b}")
    return " ".join(pts)


def static(name: str, node: str, high: bool) -> str:
    """A static control pin through 1 kohm from vdd or vss."""
    src = "vddb" if high else "0"
    return f"r{name} {node} {src} 1k\n"


PROBES = ["xdut.t0p", "xdut.t0n", "xdut.mn0p", "xdut.mn0n", "xdut.mainp", "xdut.mainn",
          "xdut.prep", "xdut.pren", "txp", "txn", "xdut.vb_clk", "xdut.vb_dat", "xdut.vb_drv",
          "xdut.dvp", "xdut.dvn", "xdut.ck625", "xdut.q0", "xdut.c0p", "xdut.c0n", "ser_d0",
          "xdut.rip", "xdut.rin"]


def deck(header: str, netlist: str, pre: int, post: int, dcc: int, out_dir: Path,
         probe: bool = False) -> str:
    ser = sent_bits(32 * N_WORDS)
    words = ser.reshape(N_WORDS, 32)
    # D of word w is valid from half a cycle before clk312 edge w.
    t_edges = [T_CLK312_0 + (w - 0.5) * T_WORD for w in range(N_WORDS)]
    lines = ["* Quad-Carve lane: PRBS7 at 10 Gb/s, transistors, pads, 14 dB channel",
             header.rstrip(), netlist.rstrip(),
             spicekit.stdcell_include().rstrip()]
    lines += [f".include {ROOT / p}" for p in LEVELS]
    lines.append(f".include {ROOT / 'build/channel/channel14.spice'}")
    lines.append("""
* ---- supplies: the IP's own, and the bench's (not counted in energy). They ramp
* up from 0 over T_RAMP and the transient starts from all nodes at 0 V (uic): the
* whole lane's DC operating point does not converge in ngspice (gmin and source
* stepping both fail; docs/failures/lane-operating-point.md), and a power-up ramp
* is what the IP meets in use.
vvcc vcc 0 pwl(0 0 %(tramp)g {vcc})
vvdd vdd 0 pwl(0 0 %(tramp)g {vdd})
vterm vterm 0 pwl(0 0 %(tramp)g {vcc})
vvddb vddb 0 pwl(0 0 %(tramp)g {vdd})
* ---- I and Q clocks, 2.5 GHz, 600 mVppd around vcc - 0.3 V, from 50 ohm per pin
.param vhi={vcc-0.15} vlo={vcc-0.45} tr=31p
vip sip 0 pulse({vlo} {vhi} 0 {tr} {tr} {200p-tr} 400p)
vin sin 0 pulse({vhi} {vlo} 0 {tr} {tr} {200p-tr} 400p)
vqp sqp 0 pulse({vlo} {vhi} 100p {tr} {tr} {200p-tr} 400p)
vqn sqn 0 pulse({vhi} {vlo} 100p {tr} {tr} {200p-tr} 400p)
rip sip clkip 50
rin sin clkin 50
rqp sqp clkqp 50
rqn sqn clkqn 50
* ---- reference current: 50 uA into iref, with 1 Mohm across the source
iref vcc iref 50u
rref vcc iref 1meg
* ---- en high; div_rst high until T_RST, with a 100 ps edge, through 1 kohm
ren en vddb 1k
vrst srst 0 pwl(0 0 %(tramp)g {vdd} %(trst)g {vdd} %(trst2)g 0)
rrst srst div_rst 1k
""" % {"trst": T_RST, "trst2": T_RST + 100e-12, "tramp": T_RAMP})
    # The 32 ser_d flip-flops, clocked by the IP's own clk312.
    for i in range(32):
        pwl = bits_to_pwl(words[:, i], t_edges, 100e-12, "{vdd}")
        lines.append(f"vd{i} sd{i} 0 pwl({pwl})")
        lines.append(f"rd{i} sd{i} dd{i} 1k")
        lines.append(f"xff{i} ser_d{i} qb{i} clk312 dd{i} vddb vddb 0 sg13g2_dfrbp_1")
    for b in range(4):
        lines.append(static(f"pre{b}", f"ffe_pre{b}", bool(pre >> b & 1)).rstrip())
        lines.append(static(f"post{b}", f"ffe_post{b}", bool(post >> b & 1)).rstrip())
    for b in range(6):
        lines.append(static(f"dci{b}", f"dcc_i{b}", bool(dcc >> b & 1)).rstrip())
        lines.append(static(f"dcq{b}", f"dcc_q{b}", bool(dcc >> b & 1)).rstrip())
    lines.append(static("dccclk", "dcc_clk", False).rstrip())
    lines.append(static("dccswap", "dcc_swap", False).rstrip())
    ports = " ".join([f"ser_d{i}" for i in range(32)] +
                     ["clk312 wclk clkip clkin clkqp clkqn iref"] +
                     [f"ffe_pre{b}" for b in range(4)] + [f"ffe_post{b}" for b in range(4)] +
                     [f"dcc_i{b}" for b in range(6)] + [f"dcc_q{b}" for b in range(6)] +
                     ["dcc_clk dcc_swap dcc_i_dec dcc_q_dec en div_rst txp txn vcc vdd 0"])
    lines.append(f"xdut {ports} qc_tx")
    lines.append("""
* ---- loads of the IP's outputs
cwclk wclk 0 20f
rdeci dcc_i_dec 0 1meg
rdecq dcc_q_dec 0 1meg
* ---- channel and far end: 50 ohm per side to vcc, 180 fF per side
xch txp txn farp farn channel14
rtp farp vterm 50
rtn farn vterm 50
cfp farp 0 180f
cfn farn 0 180f
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 itl4=50
.save v(farp) v(farn) v(clk312) v(txp) v(txn) i(vvcc) i(vvdd) i(vterm) %(saves)s
.control
set num_threads=1
tran %(tmax)g %(tstop)g 0 %(tmax)g uic
rusage totiter traniter trantime
wrdata %(out)s v(farp) v(farn) v(clk312) i(vvcc) i(vvdd) i(vterm)
%(probe)squit
.endc
.end
""" % {"tstop": T_STOP, "tmax": T_MAX_STEP, "out": out_dir / "lane.txt",
       "saves": " ".join(f"v({n})" for n in PROBES) if probe else "",
       "probe": (f"wrdata {out_dir / 'probe.txt'} " + " ".join(f"v({n})" for n in PROBES)
                 + "\n") if probe else ""})
    return "\n".join(lines) + "\n"


def check_launch(t: np.ndarray, clk312: np.ndarray, vdd: float) -> float:
    """Rising edges of clk312 must fall half a word from the D edges; returns the
    smallest distance (s) from a D edge to a clk312 rising edge, and raises when a
    D edge lies within a quarter of a word of one (the flops would sample it)."""
    above = clk312 > vdd / 2
    rise = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rise) < 3:
        raise ValueError("clk312 does not toggle: the dividers did not start")
    t_rise = t[rise]
    d_edges = np.array([T_CLK312_0 + (w - 0.5) * T_WORD for w in range(1, N_WORDS)])
    dist = np.min(np.abs(d_edges[:, None] - t_rise[None, :]))
    if dist < T_WORD / 4:
        raise ValueError(
            f"a ser_d edge lies {dist * 1e12:.0f} ps from a clk312 rising edge "
            f"(first edge at {t_rise[0] * 1e9:.3f} ns, expected near {T_CLK312_0 * 1e9:.3f} ns)")
    return dist


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="run outside signoff at this corner (tt, ss_hot, ...)")
    ap.add_argument("--plot", help="write the far-end eye diagram PNG here")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"),
                    help="folder of the leaf netlists with --corner (default build/cells)")
    ap.add_argument("--dir", help="run folder with --corner (default build/lane/CORNER)")
    ap.add_argument("--probe", action="store_true",
                    help="also write inner nodes (serialiser outputs, taps, pads) to probe.txt")
    args = ap.parse_args(argv)

    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    elif args.corner:
        header = spicekit.header(args.corner)
        parts = []
        for c in CELLS:
            p = Path(args.cells) / f"{c}.spice"
            if not p.exists():
                raise SystemExit(f"lane: {p} is missing: run `make netlists`")
            parts.append(p.read_text())
        netlist = "\n".join(parts)
        run_dir = (Path(args.dir) if args.dir else ROOT / "build" / "lane" / args.corner).resolve()
        c = spicekit.corner(args.corner)
        vdd, vcc = float(c["vdd"]), float(c["vcc"])
    else:
        ap.error("give --corner, or run under signoff")

    pre, post = ffe_codes.codes()
    run_dir.mkdir(parents=True, exist_ok=True)
    text = deck(header, netlist, pre, post, DCC_CODE, run_dir, probe=args.probe)
    spicekit.run(text, run_dir, name="lane", timeout_s=4 * 3600)

    names = ["farp", "farn", "clk312", "i_vcc", "i_vdd", "i_term"]
    w = lanemeas.read_wrdata(run_dir / "lane.txt", names)
    t = w["time"]
    check_launch(t, w["clk312"], vdd)
    vdiff = w["farp"] - w["farn"]
    sent = sent_bits(32 * N_WORDS)[S_FIRST:S_FIRST + N_COMPARE]
    eye = lanemeas.measure_eye(t, vdiff, sent, T_FIRST, UI, N_COMPARE, max_lag=MAX_LAG)
    t0, t1 = T_FIRST, T_FIRST + N_COMPARE * UI
    energy = lanemeas.energy_pj_per_bit(
        t, {"vcc": -w["i_vcc"] - w["i_term"], "vdd": -w["i_vdd"]},
        {"vcc": np.full_like(t, vcc), "vdd": np.full_like(t, vdd)}, t0, t1, 1 / UI)
    print(f"ffe_pre = {pre}")
    print(f"ffe_post = {post}")
    print(f"errors = {eye['errors']}")
    print(f"bits = {eye['bits']}")
    # When serial bit 0 reaches the far-end sampler, and how long after the clk312
    # edge that launched its word (the transmitter's and the channel's latency).
    t_bit0 = T_FIRST + (eye["lag"] - S_FIRST) * UI + eye["phase_s"]
    print(f"arrival_bit0_ns = {t_bit0 * 1e9:.3f}")
    print(f"latency_ns = {(t_bit0 - T_CLK312_0) * 1e9:.3f}")
    print(f"phase_ps = {eye['phase_s'] * 1e12:.1f}")
    print(f"eye_height_mv = {eye['eye_height_mv']:.1f}")
    print(f"eye_width_ui = {eye['eye_width_ui']:.3f}")
    print(f"energy_pj_per_bit = {energy:.2f}")
    if args.plot:
        lanemeas.plot_eye(t, vdiff, T_FIRST + eye["phase_s"] - UI / 2, UI, N_COMPARE,
                          args.plot, f"Far-end eye: lane bench, "
                          f"{os.environ.get('SIGNOFF_CORNER', args.corner)}, schematic "
                          f"transistors, {N_COMPARE} bits")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
