#!/usr/bin/env python3
"""carve_mux4 transient bench: the 4:1 pulse-carving multiplexer at 10 Gb/s, driven and
loaded by its real neighbours.

Clocks: quadrature I and Q at 2.5 GHz, 50 % duty, Q 100 ps after I, at L2 levels from
50 ohm sources with 25 ps 10-90 % edges (what dcc_corr delivers) into the clock tree
(spice/clk_tree.spice, four cml_buf, as in qc_tx): its carve outputs (cip cin, cqp cqn,
from the carve buffers' 0.75 mA followers) drive the clock pins of three carve_mux4 (the
one under test, x1, on main, and two more on pre and post whose data are held), as in
qc_tx; its retiming outputs clock the four cml_latch that make x1's data, and the I
retiming output two latch clock pairs more, the divider's. Data: four cml_latch, each
on phase phi(k+2) like the retiming latches that drive carve window k, whose inputs come from 50 ohm L1
sources with 25 ps edges, changing 100 ps before the latch opens; the latch outputs
(5 fF of wire each) change at the opening of phi(k+2), 200 ps before window k. The four
streams are a PRBS7 split four ways: output bit 4m + k is d{k} bit m, so the 10 Gb/s
output is PRBS7 in order.

Bias: bias_gen from a 50 uA reference with 1 Mohm of output resistance, en high; as in
qc_tx the clock tree takes vb_clk, the data latches vb_dat, the three carve_mux4 and
the driver vb_drv.

Load: a stand-in for the driver's main input (bench part, kit devices): 16 npn13G2 Nx=1
pairs with one base on op and the other on on (as ffe_driver has them on main), with the
driver's own 20 fF of tap-input wire per side; each pair on a 1 mA npn13G2v tail (four
Nx=5 El=1 devices over 2 kohm / 20) from its own bias stand-in, collectors into 25 ohm
per side to vcc with 180 fF (a stand-in for the back-terminated pad); x2 and x3 into 60
fF per side. The 20 fF route to the driver is in the cell. With the real ffe_driver as
load the deck finds no operating point, and from power-up it stops at the driver pairs'
first switching at ss_cold (docs/failures/carve-bench-driver-load.md); the --startup run
has the real driver.

Prints: errors and bits compared (op - on sampled once a UI), eye height (mV
differential) and width (UI), output swing and levels, the width of each carved
window (window0_ps .. window3_ps, from the crossing with the previous window to the
crossing with the next, at the window followers' outputs), the I-to-Q skew at the
carve clock pins (Q crossing minus I crossing minus 100 ps), the cell's supply
current, vb and the cell's local bias line vbl, and per device group of the cell the
largest VCE and forward VBC at the terminals (vbc_GROUP_max_v; vbc_max_v over the cell),
and the worst inner-junction VBC (VBIC's vbc, bi to ci, saved for every HBT of the cell
and read by benches/hbtjunction.py): vbci_GROUP_max_v, its limit at the corner
vbci_GROUP_limit_v (INNER_LIMIT, from benches/hbt_vbc_limit.py), the time of the worst
value vbci_GROUP_at_ns and its device (a `vbci_GROUP_device: NAME` line);
vbci_margin_min_v is the smallest limit less worst over the groups, inner_vbc_ok 1 when
every group is within its limit. ratings_ok: inner_vbc_ok and every VCE within the
ratings of docs/architecture.md (npn13G2 1.4 V, npn13G2v 2.2 V). The device groups come
from the cell's netlist by instance name (INNER_GROUPS); an HBT in no group fails the run.

Pattern: PRBS7 (127 compared bits), then 16 symbols of 1 and 16 of 0 on every input
(64 ones and 64 zeros at the output), then PRBS7 again; 255 bits compared (--runs 0:
PRBS7 only, 127 bits).

--startup: a power-up run instead (the lane's start: supplies ramp from 0 over 0.5 ns,
every node at 0 V, uic): bias_gen and x1 with its inputs held at L1 and L2 levels that
follow vcc, the driver as load; prints the cell's supply current at 2 to 10 ns as a
percentage of its value at 30 ns (icc_pct_Nns), the driver's the same way (drv_pct_Nns:
bias_gen's own start-up on the same line, for comparison), vbl and vb at the same times
as a percentage of their final values, and the last time the supply current is outside 2 % of its final
value (settle_2pct_ns), the same for the driver's supply on the same bias line
(drv_settle_2pct_ns), whose settling is bias_gen's own.
Usage: carve_mux4_tran.py [--corner tt] [--cells DIR] [--rundir DIR] [--bits N] [--runs N] [--startup]
"""
from __future__ import annotations

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hbtjunction  # noqa: E402
import lanemeas  # noqa: E402
import spicekit  # noqa: E402
import cmlbench  # noqa: E402
from cmlbench import VBE_FOLLOWER, RAMP  # noqa: E402

UI = 100e-12            # 10 Gb/s output bit
PERIOD = 4 * UI         # 2.5 GHz clocks, one bit of each input per period
T0 = 400e-12            # first rising crossing of I at the tree's input
SEED = 0x5B             # PRBS7 seed of the output stream
FIRST = 5               # first output bit compared (the cell settles before)
NBITS = 127             # output bits compared: one PRBS7 period
RUNS = 16               # then each input holds 1, then 0, for this many of its symbols
MAX_LAG = 6             # latency search of the eye measurement, bits
SETTLE = 2              # clock periods left out of the window and delay figures
TMAX = 2e-12            # largest time step: the clock and data edges take 25 to 30 ps
T_RAMP = 0.5e-9         # supply ramp of the --startup run (benches/lane.py), uic

RATING_VCE = {"npn13G2": 1.4, "npn13G2v": 2.2}   # docs/architecture.md, every corner

# Inner (intrinsic) forward VBC limits, V, per device kind and corner: cmlbench.INNER_LIMIT
# (docs/architecture.md; benches/hbt_vbc_limit.py made them).
INNER_LIMIT = cmlbench.INNER_LIMIT
# Device groups of the cell by instance name (the schematic's HBT names): group, the kind
# whose limit applies, and the name pattern. An HBT of the cell that matches none fails
# the run, so a new device is never left out of the inner-VBC figures.
INNER_GROUPS = (
    ("data", "npn13G2", r"XQD\d[PN]"),
    ("steer", "npn13G2", r"XQS\d"),
    ("follower", "npn13G2", r"XQF\d"),
    ("gate_in", "npn13G2v_switch", r"XQG[AB]\d"),
    ("gate_ref", "npn13G2v_switch", r"XQGR\d"),
    ("out_tail", "npn13G2v_tail", r"XQT\d+"),
    ("gate_tail", "npn13G2v_tail", r"XQGT\d"),
    ("foll_tail", "npn13G2v_tail", r"XQFT\d"),
    ("bias", "npn13G2v_tail", r"XQ[RD]"),
)


# x1's nets in the deck, in the order of the cell's ports (vcc through the 0 V meter vdut)
X1_NETS = "d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn op on op on vb vbl1 vbl1 vcc 0".split()


def cell_hbts(netlist: Path) -> dict[str, tuple[str, str, tuple[str, str, str]]]:
    """{instance: (model, group, (collector, base, emitter))} of every kit HBT in the
    carve_mux4 netlist, the nodes named as the bench's waveforms are (x1.NODE inside the
    cell, the deck's net for a port)."""
    ports = None
    out = {}
    for line in netlist.read_text().splitlines():
        f = line.split()
        if len(f) > 2 and f[0].lower() == ".subckt" and f[1] == "carve_mux4":
            ports = f[2:]
            if len(ports) != len(X1_NETS):
                raise spicekit.SpiceError(f"{netlist}: carve_mux4 has {len(ports)} ports, "
                                          f"the bench wires {len(X1_NETS)}")
        if len(f) >= 6 and f[0][0] in "xX" and f[5] in ("npn13G2", "npn13G2v"):
            if ports is None:
                raise spicekit.SpiceError(f"{netlist}: an HBT before the .subckt line")
            group = next((g for g, _, pat in INNER_GROUPS if re.fullmatch(pat, f[0], re.I)), None)
            if group is None:
                raise spicekit.SpiceError(f"{netlist}: HBT {f[0]} is in no device group")
            top = dict(zip(ports, X1_NETS))
            cbe = tuple(top.get(n, f"x1.{n}") for n in f[1:4])
            out[f[0].lower()] = (f[5], group, cbe)
    if not out:
        raise spicekit.SpiceError(f"{netlist}: no HBT found")
    return out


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


def clock(name_p: str, name_n: str, t_rise: float, hi: float) -> list[str]:
    """A 50 % L2 clock pair whose p rises through mid-level at t_rise + j * PERIOD; hi is
    the high level relative to vcc (the sources sit on vcc and follow its ramp)."""
    td = t_rise - RAMP / 2
    pw = PERIOD / 2 - RAMP
    lo = hi - 0.3
    return [
        f"v{name_p} {name_p}s vcc pulse({lo:.4f} {hi:.4f} {td:.5e} {RAMP:.5e} {RAMP:.5e} "
        f"{pw:.5e} {PERIOD:.5e})",
        f"v{name_n} {name_n}s vcc pulse({hi:.4f} {lo:.4f} {td:.5e} {RAMP:.5e} {RAMP:.5e} "
        f"{pw:.5e} {PERIOD:.5e})",
        f"r{name_p} {name_p}s {name_p} 50",
        f"r{name_n} {name_n}s {name_n} 50",
    ]


def window_start(n: int, t_ref: float) -> float:
    """Time at which output bit n's window opens, from the first I crossing at the pins."""
    return t_ref + n * UI


# cml_latch clock pins (ckp, ckn) for phase phi_j from the retiming outputs of the tree
PHASE = {0: ("rip", "rin"), 1: ("rqp", "rqn"), 2: ("rin", "rip"), 3: ("rqn", "rqp")}


CELLS = ("carve_mux4", "cml_latch", "cml_buf", "bias_gen", "ffe_driver", "pad_esd", "dcc_lpf")
CELLS_STANDIN = ("carve_mux4", "cml_latch", "cml_buf", "bias_gen", "dcc_lpf")


def neighbours(corner: str, cells: Path, driver: bool) -> list[str]:
    """Models, supplies' users: bias_gen, the clock tree's model, and the load: the real
    driver with its pads and far end (codes 0) when `driver`, else the driver stand-in."""
    built = spicekit.ROOT / "build" / "cells"
    incs = []
    for c in CELLS if driver else CELLS_STANDIN:
        f = (cells if c in ("carve_mux4", "cml_latch") else built) / f"{c}.spice"
        if not f.is_file():
            raise spicekit.SpiceError(f"{f} is missing: run `make netlists`")
        incs.append(f".include {f}")
    lines = [spicekit.header(corner), *incs]
    lines += [f".include {spicekit.ROOT / 'spice' / 'clk_tree.spice'}",
              "iiref vcc iref 50u", "rriref vcc iref 1meg", "ren en vdd 1k",
              "xbias iref en vbc vbd vb vcc 0 bias_gen"]
    if not driver:
        # the driver stand-in: 16 npn13G2 Nx=1 pairs with one base on op and the other on
        # on, as ffe_driver has them on main, each on a 1 mA tail (four npn13G2v Nx=5 El=1
        # over 2 kohm / 20) from its own bias stand-in; collectors into 25 ohm per side to
        # vcc with 180 fF; the driver's 20 fF of tap-input wire per side; the pre and post
        # carve outputs into 60 fF per side.
        lines += [cmlbench.BIAS_N.format(n="L", vb="vbx"),
                  "rla vcc la 25", "rlb vcc lb 25", "cla la 0 180f", "clb lb 0 180f",
                  "cdrvp op 0 20f", "cdrvn on 0 20f"]
        for i in range(16):
            lines += [f"xla{i} lb op lt{i} 0 npn13G2 Nx=1", f"xlb{i} la on lt{i} 0 npn13G2 Nx=1",
                      *[f"xlt{i}_{u} lt{i} vbx ltr{i} 0 npn13G2v Nx=5 El=1" for u in range(4)],
                      f"xlr{i} ltr{i} 0 0 rppd w=0.5e-6 l=3.62e-6 m=20 b=0"]
        for t in ("2", "3"):
            lines += [f"co{t}p o{t}p 0 60f", f"co{t}n o{t}n 0 60f"]
        return lines
    # the driver's sixteen thermometer code pins (8 pre, 8 post), all low: taps off
    for i in range(8):
        lines += [f"rkpre{i} ffe_pre{i} 0 1k", f"rkpost{i} ffe_post{i} 0 1k"]
    lines += ["xdrv o2p o2n op on o3p o3n " + " ".join(f"ffe_pre{i}" for i in range(8)),
              "+ " + " ".join(f"ffe_post{i}" for i in range(8)) + " txp txn vb vccv vdd 0 ffe_driver",
              "vdrv vcc vccv 0",
              "xpadp txp vccv 0 pad_esd", "xpadn txn vccv 0 pad_esd",
              "rfp txp vccv 50", "cfp txp 0 180f", "rfn txn vccv 50", "cfn txn 0 180f"]
    return lines


def deck(corner: str, streams: list[np.ndarray], nout: int, cells: Path,
         hbts: dict[str, tuple[str, str, tuple[str, str, str]]]) -> tuple[str, list[str], list]:
    hi = -VBE_FOLLOWER[corner]
    tstop = T0 + nout * UI + 160e-12
    lines = [f"* carve_mux4_tran: 4:1 carving multiplexer at 10 Gb/s, corner {corner}"]
    lines += neighbours(corner, cells, driver=False)
    lines += ["vcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vdut vcc vccd 0", "vdl vcc dlo 0.3"]
    lines += clock("iip", "iin", T0, hi)
    lines += clock("qip", "qin", T0 + UI, hi)
    lines.append("xtree iip iin qip qin rip rin cip cin rqp rqn cqp cqn vbc vcc 0 clk_tree")
    # the divider's two latch clock pairs on the I retime net (master on ip/in, slave on in/ip)
    lines.append("xldiv vcc dlo rip rin ldp ldn vbc vcc 0 cml_latch")
    lines.append("xldis vcc dlo rin rip lsp lsn vbc vcc 0 cml_latch")
    # the duty detector's low-pass filters sit on the carve clock pins (spice/dcc_det.spice)
    lines += ["xlpi cip cin iap ian vcc 0 dcc_lpf", "xlpq cqp cqn qap qan vcc 0 dcc_lpf"]
    for k, bits in enumerate(streams):
        j = (k + 2) % 4
        ckp, ckn = PHASE[j]
        # latch k on phi(k+2), open over [100 (k+2), 100 (k+2) + 200): its input changes
        # 100 ps before it opens (times at the tree's input; the tree delays both alike).
        p, n = data_pwl(bits, T0 + (k + 1) * UI - PERIOD)
        lines += [f"vs{k}p s{k}ps vcc pwl({p})", f"vs{k}n s{k}ns vcc pwl({n})",
                  f"rs{k}p s{k}ps s{k}p 50", f"rs{k}n s{k}ns s{k}n 50",
                  f"xd{k} s{k}p s{k}n {ckp} {ckn} d{k}p d{k}n vbd vcc 0 cml_latch",
                  f"cwd{k}p d{k}p 0 5f", f"cwd{k}n d{k}n 0 5f"]
    lines.append("x1 d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn op on op on vb vbl1 vbl1 vccd 0 carve_mux4")
    for t in ("2", "3"):
        lines.append(f"x{t} vcc dlo vcc dlo vcc dlo vcc dlo cip cin cqp cqn o{t}p o{t}n vcc vcc vb vbl{t} 0 vcc 0 carve_mux4")
    nodes = ["op", "on", "cip", "cin", "cqp", "cqn", "vb", "vcc"]
    nodes += [f"d{k}{s}" for k in range(4) for s in "pn"]
    nodes += [f"x1.{n}{k}" for n in ("w", "g", "e", "t", "tf") for k in range(4)]
    nodes += ["x1.et", "x1.vref", "x1.vl", "vbl1", "x1.pg", "x1.er"]
    # and every terminal of the cell's HBTs
    nodes += sorted({n for _, _, cbe in hbts.values() for n in cbe} - set(nodes) - {"0"})
    t_from = T0 + SETTLE * PERIOD
    # the inner junction of every HBT of x1 (VBIC's vbc: bi to ci), besides all nodes
    inner = [hbtjunction.vector_name(f"x1.{inst}", model) for inst, (model, _, _) in hbts.items()]
    lines += [".save all"] + [f".save {v}" for v in inner]
    ctl = [
        # pivrel=1e-6: with the default pivot threshold the sparse solver filled in the
        # matrix and a run took ten times longer.
        ".option method=gear pivrel=1e-6",
        ".control",
        "set num_threads=1",
        f"tran 0.5p {tstop:.5e} 0 {TMAX:.1e}",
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
        f"meas tran vbl_avg avg v(vbl1) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran vref_avg avg v(x1.vref) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran w_hi max v(x1.w1) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran w_lo min v(x1.w1) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran ck_hi max v(cip) from={t_from:.5e} to={tstop:.5e}",
        f"meas tran ck_lo min v(cip) from={t_from:.5e} to={tstop:.5e}",
    ]
    names: list[str] = ["idd", "vout_max", "vout_min", "op_max", "op_min", "out_cm",
                        "vb_avg", "vbl_avg", "vref_avg", "w_hi", "w_lo", "ck_hi", "ck_lo"]
    # I-to-Q skew at the carve clock pins, rising and falling crossings
    skews = []
    for c in range(SETTLE, nout // 4 - 1):
        ta = T0 + c * PERIOD - 50e-12
        ctl += [f"meas tran sir{c} when vi=0 rise=1 td={ta:.5e}",
                f"meas tran sqr{c} when vq=0 rise=1 td={ta:.5e}",
                f"meas tran sif{c} when vi=0 fall=1 td={ta:.5e}",
                f"meas tran sqf{c} when vq=0 fall=1 td={ta:.5e}"]
        names += [f"sir{c}", f"sqr{c}", f"sif{c}", f"sqf{c}"]
        skews.append(c)
    ctl += [f"print {name}" for name in names]
    ctl += [f"wrdata wave.txt " + " ".join(f"v({n})" for n in nodes),
            "wrdata vbc.txt " + " ".join(inner), "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", nodes, (names, skews)


STARTUP_T = (2, 3, 4, 5, 6, 8, 10)   # ns: times of the start-up figures
STARTUP_STOP = 30e-9


def startup_deck(corner: str, cells: Path) -> str:
    """Power-up from 0 V (uic) as in the lane: supplies ramp over T_RAMP; x1's inputs are
    held (d0 high, I high, Q low: window 0 open) at levels that follow vcc."""
    lines = [f"* carve_mux4_tran --startup, corner {corner}"]
    lines += neighbours(corner, cells, driver=True)
    lines += [f"vcc vcc 0 pwl(0 0 {T_RAMP:.3e} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {T_RAMP:.3e} {{vdd}})",
              "vdut vcc vccd 0",
              # held inputs: L1 high = vcc, low = vcc - 0.3; L2 = L1 less the follower VBE
              "edl dlo 0 vcc 0 1", "vdlo dlo dl 0.3",
              f"ech ch 0 vcc 0 1", f"vch ch chi {VBE_FOLLOWER[corner]:.3f}",
              "vcl chi cl 0.3", "rch chi 0 10k", "rcl cl 0 10k"]
    lines += ["x1 vcc dl vcc dl vcc dl vcc dl chi cl cl chi op on op on vb vbl1 vbl1 vccd 0 carve_mux4",
              "x2 vcc dl vcc dl vcc dl vcc dl chi cl cl chi o2p o2n vcc vcc vb vbl2 0 vcc 0 carve_mux4",
              "x3 vcc dl vcc dl vcc dl vcc dl chi cl cl chi o3p o3n vcc vcc vb vbl3 0 vcc 0 carve_mux4"]
    ctl = [".option method=gear", ".control", "set num_threads=1",
           f"tran 5p {STARTUP_STOP:.3e} 0 20p uic",
           "let idut = i(vdut)", "let idrv = i(vdrv)",
           "wrdata startup.txt idut idrv v(vb) v(vbl1)", "quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def startup(corner: str, cells: Path, rundir: Path) -> int:
    try:
        spicekit.run(startup_deck(corner, cells), rundir, "carve_mux4_startup")
        w = lanemeas.read_wrdata(rundir / "startup.txt", ["idut", "idrv", "vb", "vbl"])
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"carve_mux4_tran: {exc}", file=sys.stderr)
        return 1
    t = w["time"]
    if t[-1] < STARTUP_STOP * 0.999:
        print("carve_mux4_tran: the start-up run stopped early", file=sys.stderr)
        return 1
    out = {}
    last = t >= STARTUP_STOP - 1e-9
    for key, name in (("idut", "icc"), ("idrv", "drv"), ("vbl", "vbl"), ("vb", "vb")):
        final = float(np.mean(w[key][last]))
        out[f"{name}_final"] = final * (1e3 if key in ("idut", "idrv") else 1.0)
        for tn in STARTUP_T:
            out[f"{name}_pct_{tn}ns"] = float(np.interp(tn * 1e-9, t, w[key])) / final * 100
    for key, name in (("idut", "settle_2pct_ns"), ("idrv", "drv_settle_2pct_ns")):
        final = float(np.mean(w[key][last]))
        off = np.nonzero(np.abs(w[key] / final - 1) > 0.02)[0]
        out[name] = float(t[off[-1]]) * 1e9 if len(off) else 0.0
    out["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for k, val in out.items():
        print(f"{k} = {val:.4g}")
    return 0


def crossings(t: np.ndarray, v: np.ndarray, rising: bool) -> np.ndarray:
    """Times where v crosses 0 upward (rising) or downward, linearly interpolated."""
    if len(t) != len(v) or len(t) < 2:
        raise ValueError("crossings needs two equal-length arrays of at least two points")
    s = v > 0
    idx = np.nonzero((~s[:-1] & s[1:]) if rising else (s[:-1] & ~s[1:]))[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def window_widths(t: np.ndarray, w: list[np.ndarray], t_from: float) -> dict[int, np.ndarray]:
    """Width of each carved window k: from the rising crossing of w_k - w_(k-1) (window k
    takes over from k-1) to the next falling crossing of w_k - w_(k+1) (k+1 takes over).

    Only hand-overs count: a crossing where both nets are low (two idle windows whose
    ripples cross) is left out by asking the crossing to lie above the lowest quarter
    of w_k's swing (its 2nd to 98th percentile after t_from). Raises ValueError when a
    window never opens or closes after t_from."""
    if len(w) != 4:
        raise ValueError("window_widths needs the four window nets")
    t = np.asarray(t, float)
    keep = t >= t_from
    out = {}
    for k in range(4):
        lo, hi = np.percentile(w[k][keep], [2, 98])
        if hi - lo <= 0:
            raise ValueError(f"window {k} does not switch after {t_from:.3e} s")
        level = lo + 0.25 * (hi - lo)

        def handovers(other: int, rising: bool) -> np.ndarray:
            x = crossings(t, w[k] - w[other], rising)
            return x[np.interp(x, t, w[k]) > level]

        opens = handovers((k - 1) % 4, True)
        closes = handovers((k + 1) % 4, False)
        opens = opens[opens >= t_from]
        widths = []
        for a in opens:
            later = closes[closes > a]
            if len(later):
                widths.append(later[0] - a)
        if not widths:
            raise ValueError(f"window {k} has no complete opening after {t_from:.3e} s")
        out[k] = np.array(widths)
    return out


def pattern(bits: int, runs: int) -> tuple[np.ndarray, int]:
    """Output bits and how many are compared from FIRST on: PRBS7 (enough for `bits`
    compared bits, a whole number of clock periods), then `runs` symbols of 1 and `runs`
    of 0 on every input (4 runs output bits each, aligned to the periods), then PRBS7
    again for the latency search and the last bits' settling."""
    p = 4 * -(-(FIRST + bits) // 4)                  # 132 for 127 bits
    tail = 4 * (-(-(MAX_LAG + 3) // 4) + 1)         # 16
    prbs = lanemeas.prbs7(p + tail, SEED)
    seq = np.concatenate([prbs[:p], np.ones(4 * runs, np.uint8), np.zeros(4 * runs, np.uint8),
                          prbs[p:]])
    return seq, p - FIRST + 8 * runs


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", default=str(spicekit.ROOT / "build" / "cells"),
                    help="folder of the carve_mux4 and cml_latch netlists (default build/cells)")
    ap.add_argument("--rundir", default=None, help="run folder (default build/work/carve_mux4/CORNER)")
    ap.add_argument("--startup", action="store_true", help="power-up run instead (see the docstring)")
    ap.add_argument("--bits", type=int, default=NBITS,
                    help=f"output bits compared (default {NBITS}, one PRBS7 period; fewer for a first look)")
    ap.add_argument("--runs", type=int, default=RUNS,
                    help=f"after the PRBS7 bits, each input holds 1 then 0 for this many of its symbols "
                         f"(default {RUNS}; 0: PRBS7 only)")
    args = ap.parse_args()
    if not 16 <= args.bits <= NBITS:
        ap.error(f"--bits must be 16 to {NBITS}")
    if args.runs != 0 and args.runs < 16:
        ap.error("--runs must be 0 or at least 16")
    if args.startup:
        rundir = Path(args.rundir) if args.rundir else (
            spicekit.ROOT / "build" / "work" / "carve_mux4" / f"{args.corner}_startup")
        return startup(args.corner, Path(args.cells).resolve(), rundir)
    out_bits, ncompare = pattern(args.bits, args.runs)
    nout = len(out_bits)
    streams = [out_bits[k::4] for k in range(4)]    # out bit 4m + k = d{k} bit m
    cells = Path(args.cells).resolve()
    try:
        hbts = cell_hbts(cells / "carve_mux4.spice")
    except (spicekit.SpiceError, OSError) as exc:
        print(f"carve_mux4_tran: {exc}", file=sys.stderr)
        return 1
    text, nodes, (names, skews) = deck(args.corner, streams, nout, cells, hbts)
    rundir = Path(args.rundir) if args.rundir else spicekit.ROOT / "build" / "work" / "carve_mux4" / args.corner
    t_from = T0 + SETTLE * PERIOD
    try:
        log = spicekit.run(text, rundir, "carve_mux4_tran")
        f = spicekit.figures(log)
        spicekit.need(f, *names)
        w = lanemeas.read_wrdata(rundir / "wave.txt", nodes)
        vout = w["op"] - w["on"]
        eye = lanemeas.measure_eye(w["time"], vout, out_bits[FIRST:], window_start(FIRST - 1, T0),
                                   UI, ncompare, nphases=50, max_lag=MAX_LAG)
        widths = window_widths(w["time"], [w[f"x1.w{k}"] for k in range(4)], t_from)
        wi = lanemeas.read_wrdata(rundir / "vbc.txt", list(hbts))
        if not np.array_equal(wi["time"], w["time"]):
            raise ValueError("vbc.txt and wave.txt have different time axes")
        inner = hbtjunction.worst_forward(wi["time"], {n: wi[n] for n in hbts}, t_from=t_from)
        groups = {g: [n for n, (_, gg, _) in hbts.items() if gg == g] for g, _, _ in INNER_GROUPS}
        inner_g = hbtjunction.worst_by_group(inner, {g: d for g, d in groups.items() if d})
        kind = {g: k for g, k, _ in INNER_GROUPS}
        inner_m = hbtjunction.margins(inner_g, {g: INNER_LIMIT[kind[g]][args.corner] for g in inner_g})
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"carve_mux4_tran: {exc}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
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
        "vbl_v": f["vbl_avg"],
        "vref_v": f["vref_avg"],
        "clock_high_v": f["ck_hi"],
        "clock_low_v": f["ck_lo"],
        "window_high_below_vcc_mv": (vcc - f["w_hi"]) * 1e3,
        "window_swing_mv": (f["w_hi"] - f["w_lo"]) * 1e3,
    }
    for k in range(4):
        out[f"window{k}_ps"] = float(np.mean(widths[k])) * 1e12
        out[f"window{k}_spread_ps"] = float(np.ptp(widths[k])) * 1e12
    out["window_unequal_ps"] = max(out[f"window{k}_ps"] for k in range(4)) - min(
        out[f"window{k}_ps"] for k in range(4))
    sr = [(f[f"sqr{c}"] - f[f"sir{c}"] - UI) * 1e12 for c in skews]
    sf = [(f[f"sqf{c}"] - f[f"sif{c}"] - UI) * 1e12 for c in skews]
    out["iq_skew_rise_ps"] = float(np.mean(sr))
    out["iq_skew_fall_ps"] = float(np.mean(sf))
    hi_i = [(f[f"sif{c}"] - f[f"sir{c}"]) for c in skews]
    out["i_duty_pct"] = float(np.mean(hi_i)) / PERIOD * 100
    settled = w["time"] >= t_from
    v = {n: w[n][settled] for n in nodes}
    v["0"] = np.zeros(int(settled.sum()))
    ok = 1
    levels = {}
    for model, g, cbe in hbts.values():
        levels.setdefault(g, (model, []))[1].append(cbe)
    for level, (model, devs) in levels.items():
        vce = max(float(np.max(v[c] - v[e])) for c, b, e in devs)
        vce_min = min(float(np.min(v[c] - v[e])) for c, b, e in devs)
        vbc = max(float(np.max(v[b] - v[c])) for c, b, e in devs)
        out[f"vce_{level}_max_v"] = vce
        out[f"vce_{level}_min_v"] = vce_min
        out[f"vbc_{level}_max_v"] = vbc
        ok &= vce <= RATING_VCE[model]
    out["vbc_max_v"] = max(out[f"vbc_{level}_max_v"] for level in levels)
    # inner junction: worst per group, its limit at this corner, and when (ns)
    for g, (dev, val, when) in inner_g.items():
        out[f"vbci_{g}_max_v"] = val
        out[f"vbci_{g}_limit_v"] = INNER_LIMIT[kind[g]][args.corner]
        out[f"vbci_{g}_at_ns"] = when * 1e9
        print(f"vbci_{g}_device: {dev}")
    inner_ok = all(m >= 0 for m in inner_m.values())
    out["vbci_margin_min_v"] = min(inner_m.values())
    out["inner_vbc_ok"] = int(inner_ok)
    out["ratings_ok"] = int(ok and inner_ok)
    out["cpu_s"] = cpu
    for k, val in out.items():
        print(f"{k} = {val:.4g}")
    return 0 if eye["errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
