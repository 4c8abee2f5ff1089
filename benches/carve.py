#!/usr/bin/env python3
"""The carve bench: one carve_mux4 (the main tap's 4:1 pulse-carving multiplexer) alone
at 10 Gb/s, clocked through the clock tree's buffers, fed by retiming latches and
loaded by the real driver; its output eye width in UI over 127 PRBS7 bits.

It writes one plain ngspice deck and runs it on one thread:
  * the corner's model lines and the leaf cells (carve_mux4, cml_buf, cml_latch,
    bias_gen, ffe_driver, pad_esd): from signoff ($SIGNOFF_HEADER, $SIGNOFF_NETLIST:
    carve_mux4's extraction once it is drawn, else its schematic), or with --corner from
    benches/spicekit.py and build/cells/ (the schematics, `make netlists`);
  * spice/clk_tree.spice (the header's diode corner library brings the kit's ESD models).

The device under test, x1, is strapped as the main tap (opb, onb on its outputs: 60.5
ohm loads; vbh on its own vbl: 96 tail units, 4.8 mA):
`x1 d0p .. d3n cip cin cqp cqn op on op on vb vbl1 vbl1 vcc vss`.

Clocks (bench parts): I and Q at 2.5 GHz, 50 % duty, Q 1 UI (100 ps) after I, as the
two dcc_corr deliver them to the clock tree: each of the tree's four inputs from its own
EMF behind 50 ohm (benches/clocksrc.py: five harmonics of a trapezoid with 31 ps
ramps, about 25 ps 10-90 %, no breakpoints), at the corner's L2 levels (high vcc less
the VBE of a follower at 1.5 mA, cmlbench.VBE_FOLLOWER; low 0.3 V below, 600 mVppd).
Each EMF is written relative to vcc, so that it follows the supply's ramp. The tree
(spice/clk_tree.spice, four cml_buf) drives, as in qc_tx: the carve pins cip cin cqp
cqn of x1 and of two more carve_mux4 strapped as the pre and post taps
(x2, x3: opb, onb on vcc and vbh on vss, 121 ohm and 48 units; data held, outputs into 60 fF per side, the driver's
alternate inputs and their wire); the retiming nets rip rin rqp rqn, which clock the
bench's eight cml_latch and carry retime_taps' 25 fF wire estimate per side, and on
rip rin also cml_div2's two latch clock inputs (two cml_latch, data held). The
carve pins also carry the duty detector's limiter inputs as 5 fF per pin
(spice/dcc_det.spice: 2.5 to 6.3 fF a pin by state). So the quadrature at x1's pins is
the corner's own: the tree's delays, edges and I-to-Q skew at that corner.

Data: output bit 4m + k is stream k's bit m, so the 10 Gb/s output is PRBS7 in order
(seed SEED, fixed; each stream, every fourth bit of a PRBS7, is itself a PRBS7).
Stream k leaves an L1 source (EMF vcc high, vcc - 0.3 V low, 25 ps 10-90 % ramps,
50 ohm a pin) into a cml_latch on phi(k+2), the phase of the retiming
latch that carries window k's main tap (spice/retime_taps.spice: main_k = L2 of window
k's chain, on phi(k+2); phi0 I, phi1 Q, phi2 Ib, phi3 Qb), changing 100 ps before that
latch opens. Its output (10 fF per net, retime_taps' tap-output estimate) feeds x1's
d_k and, as in retime_taps, the chain's next latch (L3, on phi(k+3)), whose output is
left on its own 10 fF.

Load of x1's output: the real ffe_driver on its main inputs, both codes 0 (all sixteen
segments on main; the sixteen code pins through 1 kohm to vss), its pre and post inputs
held at the levels of a pre or post carve output holding a 0 or 1 (p at vcc, n 0.15 V
below, each through 60 ohm, carve_mux4's 60.5 ohm loads); pad_esd on txp and txn; at
each pad 50 ohm to vcc and 180 fF (the far end of the specification, without the
channel). The route from x1 to the driver: 20 fF per side, an estimate until the layout
gives its figure (the schematic carve_mux4 carries 20 fF of its own on op and on, which
the extraction replaces with its drawn wiring; the schematic driver carries no wire on
its tap inputs, 10.5 to 17.2 fF in its extraction). bias_gen (50 uA into iref from vcc
with 1 Mohm across the source, en through 1 kohm from vdd): vb_clk to the tree, vb_dat
to the latches, vb_drv to the three carve_mux4 and the driver, as in qc_tx.

Start: carve_mux4_tran's deck with the real driver found no DC operating point
(docs/failures/carve-bench-driver-load.md; not tried on this deck), so it starts as the
lane does: vcc and vdd ramp from 0
over T_RAMP with every node at 0 V (uic); the clocks and the data run from the start.
The bias lines settle within T_SETTLE (cells/carve_mux4.sch, start-up figures); the
bits compared are the N_BITS output bits from the first one whose window opens after
T_SETTLE. Solver: KLU, gear, the lane's tolerances and itl4 (benches/lane.py), largest
step T_MAX_STEP.

Prints (name = value): errors and bits (op - on sliced at 0 V once a UI at the centre
of the open phases, lanemeas.measure_eye over N_PHASES phases of the UI, latency
searched up to MAX_LAG bits), eye_height_mv and eye_width_ui there, latency_bits and
phase_ps, swing_mvppd (op - on over the compare), crossing_spread_ps (the peak-to-peak
spread of op - on's zero crossings over the compare, each taken modulo the UI: the
deterministic jitter behind the eye width, whose resolution is one phase step),
window0_ps .. window3_ps (the mean width of each carved window at the cell's window
nets w0 .. w3, from the hand-over from the window before to the hand-over to the next,
carve_mux4_tran.window_widths, over the compare; signoff's extraction keeps the
schematic's net names), first_bit_ns, sim_ns and cpu_s (ngspice's CPU seconds); and the
inner base-collector voltage (VBIC's vbc, bi to ci, as benches/ffe_driver_vbc.py reads
the driver's) of x1's data pairs QDkP QDkN, steering transistors QSk and the twelve
output-tail devices over the compare: vbci_G_max_v (the most forward value of group G:
data, steer, out_tail), vbci_G_limit_v (the limit of docs/architecture.md at the corner,
cmlbench.INNER_LIMIT), vbci_G_margin_v (limit less worst), and a `vbci_G_device: NAME`
line with the device that sets it (the data streams are PRBS7, runs of at most seven
equal symbols a stream; benches/carve_mux4_tran.py adds runs of 16). It exits non-zero
when ngspice fails, a figure cannot be measured, or a bit is wrong.

Figures: `signoff sim CONFIG carve --corner C --samples 0` with CONFIG a copy of
signoff/carve.toml without its [[cell]] block (every cell its schematic, carve_mux4 not
yet drawn), at this file's first commit; tt / ss_hot / ss_cold / ff_cold:
  errors 0 / 0 / 0 / 0 in 127 bits (output bits 176 to 302, from 18.0 ns);
  eye_width_ui 0.99 / 0.99 / 1.00 / 1.00 (100 phases: the width's resolution is 0.01 UI,
  and crossing_spread_ps 0.72 / 1.04 / 0.76 / 0.58 ps lies within one or two phase steps);
  eye_height_mv 614.5 / 588.3 / 659.9 / 577.9 at phase 93.0 / 3.0 / 98.5 / 85.5 ps;
  swing_mvppd 639.8 / 651.2 / 697.2 / 595.5;
  window0..3_ps 99.94, 100.03, 99.92, 100.09 / 99.92, 100.04, 99.91, 100.12 /
  99.98, 100.00, 99.95, 100.06 / 99.94, 100.03, 99.92, 100.09;
  cpu_s 106.8 / 120.7 / 123.8 / 122.4 (one thread; 31.35 ns simulated, 8,765 time points).
The step: at tt with a 2 ps largest step (by hand, `python3 benches/carve.py --corner tt
--tmax 2e-12`, spicekit's header for the same models): 0 errors, eye 611.4 mV (3.1 mV
below the 4 ps run), 1.00 UI, crossings 0.54 ps, windows within 0.1 ps; 197.8 CPU s.
Scratch runs at ss_cold (this deck edited, not kept): itl4 at its default, and the
driver's pre and post inputs on x2's and x3's outputs in place of the held levels: 0
errors, eye 659.9 and 660.0 mV, 1.00 UI both.
Not run: the extracted carve_mux4 (not drawn yet), mismatch samples, codes other than
0 / 0, a DC operating point of this deck.
Usage: carve.py [--corner tt] [--cells DIR] [--dir DIR]   (by hand; signoff sets SIGNOFF_*)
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

import spicekit  # noqa: E402
import lanemeas  # noqa: E402
import clocksrc  # noqa: E402
import carve_mux4_tran  # noqa: E402  (its data sources, phases and window widths)
import cmlbench  # noqa: E402
import hbtjunction  # noqa: E402
from cmlbench import VBE_FOLLOWER  # noqa: E402

UI = 100e-12            # 10 Gb/s output bit
PERIOD = 4 * UI         # 2.5 GHz clocks
T0 = 400e-12            # I's EMF rises through its mid level at T0 + k PERIOD
SEED = carve_mux4_tran.SEED   # PRBS7 seed of the output stream (fixed)
N_BITS = 127            # output bits compared: one PRBS7 period
MAX_LAG = 6             # latency searched by the eye measurement, bits
N_PHASES = 100          # sampling phases of the UI (1 ps steps)
T_RAMP = 0.5e-9         # supplies ramp from 0 over this time (uic), as the lane
T_SETTLE = 18e-9        # first compared window opens after this: carve_mux4's supply
                        # is within 2 % of its final value after 8.7 to 16.8 ns over the
                        # corners (cells/carve_mux4.sch, start-up)
T_MAX_STEP = 4e-12      # largest time step
TOLERANCES = "reltol=2e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13"   # the lane's
T_TAIL = 50e-12         # simulated beyond the last sample
L1_LOW = 0.3            # L1 data: high vcc, low vcc - 0.3 V
TAP_HOLD = 0.15         # held pre and post inputs: n this far below vcc (a 48-unit tap's swing)
CELLS = ("carve_mux4", "cml_buf", "cml_latch", "bias_gen", "ffe_driver", "pad_esd")
# x1's port nets, in carve_mux4's port order: the main tap's strap, vbh on vbl
X1_NETS = "d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn op on op on vb vbl1 vbl1 vcc 0".split()
CARVE_PORTS = ("d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn op on opb onb vb vbl vbh "
               "vcc vss").split()
DRIVER_PORTS_HEAD = "prep pren mainp mainn postp postn".split()
TREE_IN = ("iip", "iin", "qip", "qin")
EMF_NODES = ("eip", "ein", "eqp", "eqn")


# x1's HBTs whose inner base-collector junction (VBIC's vbc, bi to ci) the bench reads:
# group, the kind whose limit applies (cmlbench.INNER_LIMIT, docs/architecture.md), how
# many the cell has. data: the data pairs QDkP QDkN (their names, which the extraction
# keeps); steer: the steering transistors QSk; out_tail: the output tail's twelve
# npn13G2v, found by their collector on et (the extraction renames them; with the drawn
# wires' resistance their collectors sit on et's nodes, et_w_*).
INNER = (("data", "npn13G2", 8), ("steer", "npn13G2", 4), ("out_tail", "npn13G2v_tail", 12))


def inner_devices(netlist: str) -> dict[str, list[tuple[str, str]]]:
    """{group: [(instance, model)]} of x1's HBTs of each INNER group, from .subckt
    carve_mux4 of the netlist (instance names in lower case); ValueError unless each
    group has its count."""
    out: dict[str, list[tuple[str, str]]] = {g: [] for g, _, _ in INNER}
    for low, model, pins, _ in hbtjunction.subckt_hbts(netlist, "carve_mux4")[1]:
        coll = pins[0]
        if model == "npn13g2" and re.fullmatch(r"xqd\d[pn]", low):
            out["data"].append((low, model))
        elif model == "npn13g2" and re.fullmatch(r"xqs\d", low):
            out["steer"].append((low, model))
        elif model == "npn13g2v" and (coll == "et" or coll.startswith("et_w_")):
            out["out_tail"].append((low, model))
    for g, _, n in INNER:
        if len(out[g]) != n:
            raise ValueError(f"carve_mux4 has {len(out[g])} HBTs of group {g}, expected {n}")
    return out


def inner_vectors(devices: dict[str, list[tuple[str, str]]]) -> list[str]:
    """The inner-VBC vectors of x1's devices, group by group (hbtjunction.vector_name)."""
    return [hbtjunction.vector_name(f"x1.{inst}", model)
            for g, _, _ in INNER for inst, model in devices[g]]


def first_bit() -> int:
    """The first output bit compared: the first whose window (at T0 + n UI at the tree's
    input) opens after T_SETTLE."""
    return int(np.ceil((T_SETTLE - T0) / UI))


def stop_time() -> float:
    """End of the transient: the compare and the latency search, plus T_TAIL."""
    return T0 + (first_bit() + N_BITS + MAX_LAG) * UI + T_TAIL


def out_bits() -> np.ndarray:
    """The output stream from bit 0 to the last one the compare may reach."""
    return lanemeas.prbs7(first_bit() + N_BITS + MAX_LAG + 8, SEED)


def check_ports(netlist: str) -> None:
    """The netlist must hold every cell of CELLS, carve_mux4 and ffe_driver with the port
    order this deck wires (ValueError otherwise)."""
    subckts = {}
    lines = netlist.splitlines()
    k = 0
    while k < len(lines):
        f = lines[k].split()
        if len(f) >= 2 and f[0].lower() == ".subckt":
            ports = f[2:]
            while k + 1 < len(lines) and lines[k + 1].startswith("+"):
                k += 1
                ports += lines[k][1:].split()
            subckts[f[1]] = [p for p in ports if "=" not in p]
        k += 1
    missing = [c for c in CELLS if c not in subckts]
    if missing:
        raise ValueError(f"the netlist has no subcircuit {', '.join(missing)}")
    if subckts["carve_mux4"] != list(CARVE_PORTS):
        raise ValueError(f"carve_mux4's ports are {' '.join(subckts['carve_mux4'])}, "
                         f"the deck wires {' '.join(CARVE_PORTS)}")
    drv = subckts["ffe_driver"]
    want = (DRIVER_PORTS_HEAD + [f"ffe_pre{i}" for i in range(8)]
            + [f"ffe_post{i}" for i in range(8)] + "txp txn vb vcc vdd vss".split())
    if drv != want:
        raise ValueError(f"ffe_driver's ports are {' '.join(drv)}, the deck wires {' '.join(want)}")


def clocks(vbe: float) -> str:
    """The four clock EMFs behind 50 ohm into the tree (clocksrc.pins: I rises through
    its mid level at T0, Q one UI later, 50 %), at L2 levels: mid level vbe + 0.15 V
    below vcc, +-0.15 V a pin. Each EMF's chain of sin sources ends on vcc, not on
    ground, so that the clocks follow the supply up from 0 V (docs/failures/
    carve-bench-clock-start.md: with the chains on ground the tree's inputs sit 1.6 V
    above a 0 V vcc at the start, and the run stopped at 4 ps at ff_cold)."""
    if not 0.5 < vbe < 1.2:
        raise ValueError(f"a follower's VBE of {vbe!r} V is not one")
    text = clocksrc.pins(50.0, T0, pins=TREE_IN, nodes=EMF_NODES,
                         level=f"{{-{vbe + 0.15:.3f}}}", amp=0.15, prefix="ck")
    out, moved = [], 0
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].startswith("vck") and len(f) > 3 and f[2] == "0":
            f[2] = "vcc"
            ln = " ".join(f)
            moved += 1
        out.append(ln)
    if moved != 4:
        raise ValueError(f"expected four clock source chains to move onto vcc, found {moved}")
    return "\n".join(out) + "\n"


def deck(header: str, netlist: str, corner: str, t_max_step: float = T_MAX_STEP) -> str:
    """The bench's ngspice deck (see the module's docstring) for `corner`, whose name
    picks the clock sources' L2 level; t_max_step, the largest step, is changed only by
    hand (--tmax), to check the figures against a finer step."""
    if not 0 < t_max_step <= 5e-12:
        raise ValueError(f"the largest step must lie within 0 .. 5 ps, not {t_max_step!r} s")
    if corner not in VBE_FOLLOWER:
        raise ValueError(f"no clock level for corner {corner!r}; corners: "
                         f"{', '.join(VBE_FOLLOWER)}")
    if not header.strip():
        raise ValueError("the header is empty: the corner's model lines are needed")
    check_ports(netlist)
    inner = inner_vectors(inner_devices(netlist))
    vbe = VBE_FOLLOWER[corner]
    bits = out_bits()
    streams = [bits[k::4] for k in range(4)]
    tstop = stop_time()
    lines = [f"* carve: carve_mux4 alone at 10 Gb/s, corner {corner} (benches/carve.py)",
             header.rstrip(), netlist.rstrip(),
             f".include {ROOT / 'spice' / 'clk_tree.spice'}",
             "* ---- supplies ramp from 0 (uic): the deck with the driver has no DC point",
             f"vvcc vcc 0 pwl(0 0 {T_RAMP:.3e} {{vcc}})",
             f"vvdd vdd 0 pwl(0 0 {T_RAMP:.3e} {{vdd}})",
             "* ---- bias: 50 uA reference with 1 Mohm across it, en through 1 kohm",
             "iiref vcc iref 50u", "rriref vcc iref 1meg", "ren en vdd 1k",
             "xbias iref en vbc vbd vb vcc 0 bias_gen",
             "* ---- clocks: I and Q EMF at L2 levels behind 50 ohm into the tree"]
    lines.append(clocks(vbe).rstrip())
    lines += ["xtree iip iin qip qin rip rin cip cin rqp rqn cqp cqn vbc vcc 0 clk_tree",
              "* retime_taps' wire estimate on its clock nets, 25 fF per side",
              "cwrip rip 0 25f", "cwrin rin 0 25f", "cwrqp rqp 0 25f", "cwrqn rqn 0 25f",
              "* the duty detector's limiter inputs on the carve pins",
              "cdcip cip 0 5f", "cdcin cin 0 5f", "cdcqp cqp 0 5f", "cdcqn cqn 0 5f",
              "* cml_div2's two latch clock inputs on the I retiming net, as in qc_tx (data held)",
              "vdlo vcc dlo 0.3",
              "xdiv0 vcc dlo rip rin dv0p dv0n vbd vcc 0 cml_latch",
              "xdiv1 vcc dlo rin rip dv1p dv1n vbd vcc 0 cml_latch",
              "cdv0p dv0p 0 2f", "cdv0n dv0n 0 2f", "cdv1p dv1p 0 2f", "cdv1n dv1n 0 2f",
              "* ---- data: four PRBS7 streams from L1 sources behind 50 ohm into cml_latch"]
    phase = carve_mux4_tran.PHASE
    for k, sb in enumerate(streams):
        ckp, ckn = phase[(k + 2) % 4]
        nkp, nkn = phase[(k + 3) % 4]
        # the latch on phi(k+2) opens at T0 + (k+2) UI (mod PERIOD): its input changes
        # 100 ps before (carve_mux4_tran.data_pwl: p and n relative to vcc)
        p, n = carve_mux4_tran.data_pwl(sb, T0 + (k + 1) * UI - PERIOD)
        lines += [f"vs{k}p s{k}pe vcc pwl({p})", f"vs{k}n s{k}ne vcc pwl({n})",
                  f"rs{k}p s{k}pe s{k}p 50", f"rs{k}n s{k}ne s{k}n 50",
                  f"xd{k} s{k}p s{k}n {ckp} {ckn} d{k}p d{k}n vbd vcc 0 cml_latch",
                  f"cwd{k}p d{k}p 0 10f", f"cwd{k}n d{k}n 0 10f",
                  f"xl3{k} d{k}p d{k}n {nkp} {nkn} l3{k}p l3{k}n vbd vcc 0 cml_latch",
                  f"cwl3{k}p l3{k}p 0 10f", f"cwl3{k}n l3{k}n 0 10f"]
    lines += ["* ---- the device under test, strapped as the main tap",
              "x1 " + " ".join(X1_NETS) + " carve_mux4",
              "* ---- the pre and post taps' carve_mux4 on the same clock pins, data held",
              "x2 vcc dlo vcc dlo vcc dlo vcc dlo cip cin cqp cqn o2p o2n vcc vcc vb vbl2 0 vcc 0 carve_mux4",
              "x3 vcc dlo vcc dlo vcc dlo vcc dlo cip cin cqp cqn o3p o3n vcc vcc vb vbl3 0 vcc 0 carve_mux4",
              "co2p o2p 0 60f", "co2n o2n 0 60f", "co3p o3p 0 60f", "co3n o3n 0 60f",
              "* ---- load: the route (estimate) and the real driver, codes 0 / 0",
              "cwop op 0 20f", "cwon on 0 20f",
              f"vhold vcc hold {TAP_HOLD}",
              "rhprep vcc prep 60", "rhpren hold pren 60",
              "rhpostp vcc postp 60", "rhpostn hold postn 60"]
    for i in range(8):
        lines += [f"rkpre{i} ffe_pre{i} 0 1k", f"rkpost{i} ffe_post{i} 0 1k"]
    lines += ["xdrv prep pren op on postp postn " + " ".join(f"ffe_pre{i}" for i in range(8)),
              "+ " + " ".join(f"ffe_post{i}" for i in range(8)) + " txp txn vb vcc vdd 0 ffe_driver",
              "xpadp txp vcc 0 pad_esd", "xpadn txn vcc 0 pad_esd",
              "* the far end at the pads: 50 ohm to vcc and 180 fF per side",
              "rfp txp vcc 50", "cfp txp 0 180f", "rfn txn vcc 50", "cfn txn 0 180f"]
    saves = ["v(op)", "v(on)"] + [f"v(x1.w{k})" for k in range(4)]
    lines += [
        "* KLU, gear and the lane's tolerances and itl4 (benches/lane.py)",
        ".option klu",
        f".option method=gear {TOLERANCES} itl4=50",
        ".save " + " ".join(saves),
        "* the inner base-collector junction of x1's data pairs, steering transistors and",
        "* output tail (VBIC's vbc)",
        ".save " + " ".join(inner),
        ".control",
        "set num_threads=1",
        f"tran {t_max_step:.3e} {tstop:.5e} 0 {t_max_step:.3e} uic",
        "rusage all",
        "wrdata carve.txt " + " ".join(saves),
        "wrdata carve_vbc.txt " + " ".join(inner),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossing_spread(t: np.ndarray, v: np.ndarray, t_a: float, t_b: float) -> float:
    """Peak-to-peak spread (s) of v's zero crossings within [t_a, t_b], each taken modulo
    UI about the first one (so a spread that straddles the UI's end is not torn apart).
    Raises ValueError with fewer than 16 crossings or a spread over half a UI (no eye to
    speak of)."""
    x = cmlbench.crossings(t, v)
    x = x[(x >= t_a) & (x <= t_b)]
    if len(x) < 16:
        raise ValueError(f"only {len(x)} zero crossings of the output within the compare")
    d = (x - x[0] + UI / 2) % UI - UI / 2
    spread = float(np.ptp(d))
    if spread > UI / 2:
        raise ValueError(f"the output's crossings spread over {spread * 1e12:.1f} ps, "
                         "more than half a UI")
    return spread


def measure_inner(path: Path, devices: dict[str, list[tuple[str, str]]], corner: str,
                  t_a: float, t_b: float) -> tuple[dict, dict]:
    """(figures, {group: worst device}) of x1's inner VBC from the wrdata file of
    inner_vectors(devices), over the compare [t_a, t_b]: per group the most forward
    value (vbci_G_max_v), its limit at the corner (vbci_G_limit_v) and the limit less
    it (vbci_G_margin_v); ValueError where the file or a value is missing."""
    names = [inst for g, _, _ in INNER for inst, _ in devices[g]]
    w = lanemeas.read_wrdata(path, names)
    worst = hbtjunction.worst_forward(w["time"], {n: w[n] for n in names}, t_a, t_b)
    groups = hbtjunction.worst_by_group(worst, {g: [i for i, _ in devices[g]]
                                                for g, _, _ in INNER})
    kind = {g: k for g, k, _ in INNER}
    limits = {g: cmlbench.INNER_LIMIT[kind[g]][corner] for g in groups}
    margin = hbtjunction.margins(groups, limits)
    out = {}
    for g, _, _ in INNER:
        out[f"vbci_{g}_max_v"] = groups[g][1]
        out[f"vbci_{g}_limit_v"] = limits[g]
        out[f"vbci_{g}_margin_v"] = margin[g]
    return out, {g: groups[g][0] for g in groups}


def measure(wave: Path) -> dict:
    """The bench's figures from the wrdata file (see the docstring); raises ValueError
    where a figure cannot be measured."""
    w = lanemeas.read_wrdata(wave, ["op", "on", "w0", "w1", "w2", "w3"])
    t = w["time"]
    if t[-1] < stop_time() - T_TAIL:
        raise ValueError(f"the run stopped at {t[-1] * 1e9:.3f} ns, before "
                         f"{(stop_time() - T_TAIL) * 1e9:.3f} ns")
    vout = w["op"] - w["on"]
    f = first_bit()
    sent = out_bits()[f:f + N_BITS]
    t_first = carve_mux4_tran.window_start(f - 1, T0)
    eye = lanemeas.measure_eye(t, vout, sent, t_first, UI, N_BITS, nphases=N_PHASES,
                               max_lag=MAX_LAG)
    t_a = t_first
    t_b = t_first + (N_BITS + MAX_LAG) * UI
    widths = carve_mux4_tran.window_widths(t, [w[f"w{k}"] for k in range(4)], t_a)
    keep = (t >= t_a) & (t <= t_b)
    out = {"errors": eye["errors"], "bits": eye["bits"],
           "eye_height_mv": eye["eye_height_mv"], "eye_width_ui": eye["eye_width_ui"],
           "latency_bits": eye["lag"], "phase_ps": eye["phase_s"] * 1e12,
           "swing_mvppd": float(np.ptp(vout[keep])) * 1e3,
           "crossing_spread_ps": crossing_spread(t, vout, t_a, t_b) * 1e12}
    for k in range(4):
        out[f"window{k}_ps"] = float(np.mean(widths[k])) * 1e12
    out["first_bit_ns"] = (t_first + UI) * 1e9
    out["sim_ns"] = float(t[-1]) * 1e9
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="by hand: this corner (signoff sets SIGNOFF_*)")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"),
                    help="by hand: folder of the leaf netlists (default build/cells)")
    ap.add_argument("--dir", help="by hand: run folder (default build/carve/CORNER)")
    ap.add_argument("--tmax", type=float, default=T_MAX_STEP,
                    help="by hand: the largest time step in s (default T_MAX_STEP)")
    args = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        if args.corner or args.tmax != T_MAX_STEP:
            ap.error("--corner and --tmax are for runs by hand; signoff gives the corner")
        for v in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
            if not os.environ.get(v):
                raise ValueError(f"{v} is not set (SIGNOFF_HEADER is)")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "carve"
        corner = os.environ["SIGNOFF_CORNER"]
    elif args.corner:
        header = spicekit.header(args.corner)
        parts = []
        for c in CELLS:
            p = Path(args.cells) / f"{c}.spice"
            if not p.is_file():
                raise ValueError(f"{p} is missing: run `make netlists`")
            parts.append(p.read_text())
        netlist = "\n".join(parts)
        run_dir = (Path(args.dir) if args.dir else ROOT / "build" / "carve" / args.corner).resolve()
        corner = args.corner
    else:
        ap.error("give --corner, or run under signoff")
    text = deck(header, netlist, corner, args.tmax)
    devices = inner_devices(netlist)
    spicekit.run(text, run_dir, name="carve", timeout_s=4 * 3600)
    out = measure(run_dir / "carve.txt")
    f = first_bit()
    t_a = carve_mux4_tran.window_start(f - 1, T0)
    inner, where = measure_inner(run_dir / "carve_vbc.txt", devices, corner, t_a,
                                 t_a + (N_BITS + MAX_LAG) * UI)
    out.update(inner)
    out["cpu_s"] = spicekit.child_cpu_s()
    for k, v in out.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    for g, dev in where.items():
        print(f"vbci_{g}_device: {dev}")
    return 0 if out["errors"] == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"carve: {exc}", file=sys.stderr)
        sys.exit(1)
