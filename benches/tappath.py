"""tappath: every FFE tap path of the real chain, each tap's cursor against main.

What it runs (transistors; under signoff the drawn ffe_driver and pad_esd are their
extractions, the other leaves their schematics with estimated wire loads). The chain
from the retiming latches to the pads, wired by qc_tx's own lines: the bench reads the
instances xbias, xtree, xdiv, xret, xcpre, xcmain, xcpost, xdrv, xpadp and xpadn and
qc_tx's wire-load capacitors on their nets from spice/qc_tx.spice (QC_TX_PARTS), and
the detector's limiters and filters from spice/dcc_det.spice, so a slip in that wiring
is in the bench too.
  * bias: bias_gen from a 50 uA reference with 1 Mohm across it, en high through
    1 kohm (as the lane and benches/pulse_blocks.py feed it).
  * clocks: I and Q at 2.5 GHz, Q 100 ps after I, 50 % duty, 25 ps 10-90 % edges, at L1
    (vcc, vcc - 0.3 V) from 50 ohm per pin into two cml_buf that stand for the two
    dcc_corr (as in pulse_blocks), then the real clk_tree (spice/clk_tree.spice, five
    cml_buf and the Q dummy). Its divider output clocks the real cml_div2r
    (spice/capture.spice) held in reset by div_rst (high through 1 kohm from vdd): the
    divider's two latch clock pairs load the tree as in qc_tx, and nothing toggles at
    1.25 GHz, so the quiet waveform repeats every 400 ps. The carve clock pins carry the
    duty detector's two dcc_lim and dcc_lpf (the StrongARM gates behind the filters are
    left out: MOS gates on a filtered node).
  * data: the four 2.5 Gb/s inputs t0..t3 of retime_taps at cml_ser2's output levels
    and impedance: L1 (high vcc, low vcc - 0.3 V) through 750 ohm per side (cml_mux2's
    load resistors), 25 ps 10-90 % edges, changing T_DATA after each rising crossing of
    I at its source (in the middle of the capture latches' 0 to 200 ps window,
    spice/retime_taps.spice; printed as stream_change_ps at the retiming pins).
  * codes: ffe_pre and ffe_post as spicekit.thermometer writes them, each pin through
    1 kohm from vdd or vss; the load: 50 ohm per side to vcc and 180 fF per side at the
    pads (the far end's load placed at the pads, as the model's block runs place it,
    benches/pulse_blocks.py; no channel).

Pattern: isolated symbols. Every tap sends 0 except one 1 at a time, at output slots
FIRST_SLOT + 5 i (i = 0..3), so the main cursors fall in carve windows 1, 2, 3, 0 and
each symbol exercises main_w, pre_(w-1) and post_(w+1): the four symbols pass every
one of the twelve tap paths of retime_taps and the three carve_mux4 once. Isolated
symbols rather than PRBS7: each record holds one symbol's three cursors alone, so a
path is measured with no other bit's response to separate from it, and 5 UI between
symbols keeps a run to 3.4 ns (one PRBS7 period alone is 12.7 ns a code).

Three transient runs from their own operating points (KLU with pulse_blocks' start
hint on the bias lines): codes 0 / 0 (all 16 units on main: the per-unit main
response p of each symbol, its quiet level's line taken out), then 2 / 4 and 1 / 1.
tapmeas.fit_lobes fits each symbol's two code records as M p plus lobes (shifted
copies of p) at whole-UI offsets with their skews; how each lobe grows from 1 / 1 to
2 / 4 tells the pre tap's units from the post tap's, so each lobe gives a pre and a
post per-unit weight against main's per-unit weight. tapmeas.tap_paths gives each
path (tap and the carve window it passes) the lobe that carries it. Figures (name =
number):
  per path (k the carve window): prek_delay_ui, prek_weight, prek_stray,
    postk_delay_ui, postk_weight, postk_stray (delay from main's cursor in UI; signed
    per-unit weight, -1 when sound; stray: its largest weight at any other offset)
  the worst over the four paths of each tap (tapmeas.worst_*):
    pre_delay_ui, post_delay_ui (nominal -1 and +1), pre_sign, post_sign (+1 if any
    path adds where it must subtract, else -1), pre_weight_ratio, post_weight_ratio
    (per-unit magnitude against main's per unit, nominal 1), stray_weight (largest)
  fit_resid_pct (largest rms left by a fit, against main's peak), ripple_mv and
  drift_mv (the quiet waveform's peak-to-peak and its change from one period to the
  next, largest over the runs), main_unit_mv (main's per-unit peak at the pads, codes
  0 / 0), stream_change_ps (t0's crossings after I's rising crossing at the retiming
  pins: the capture latches close at 300 ps), cpu_s.
With --check (the fault's own test in signoff/quadcarve.toml) it also holds the six
worst-of figures to CHECKS and exits 1 printing SAYS when one lies outside.
A failed simulation or a figure that cannot be made exits non-zero.

Measured (signoff sim signoff/quadcarve.toml tappath --corner C --samples 0, runs in
build/sim/tappath_C; ffe_driver and pad_esd extracted, the other leaves schematic),
tt / ss_hot / ss_cold / ff_cold, over the four paths of each tap:
  pre delay -1.03..-1.01 / -1.04..-1.02 / -1.03..-1.01 / -1.04..-1.02 UI, per-unit
  weight -0.991..-0.961 / -1.012..-0.958 / -0.987..-0.958 / -1.000..-0.971;
  post delay 0.94..0.96 / 0.95..0.97 / 0.94..0.95 / 0.96..0.97 UI, weight
  -0.991..-0.962 / -1.016..-0.985 / -0.983..-0.954 / -0.999..-0.972; signs -1;
  fit residual 1.17 / 2.40 / 1.48 / 0.95 %; quiet ripple 10.4 / 76.5 / 15.3 / 6.4 mV and
  drift 0.99 / 8.45 / 1.43 / 0.79 mV (docs/failures/tap-bench-quiet-drift.md); main
  28.25 / 29.31 / 29.47 / 26.74 mV per unit; streams change 101.4 / 92.6 / 96.9 / 107.1
  ps after I; 167.5 / 170.0 / 207.8 / 209.1 CPU s (docs/failures/tap-bench-cost.md).
Slips caught (each a patched copy at tt, signoff sim or --check; only the first is kept
as tests/faults/pre_carve_main_copies.patch):
  xcpre carving main's copies mn0..mn3 (pre one UI late in every window): pre paths
    -0.05..-0.01 UI at -0.99 per unit, "tap cursor off: pre_delay_ui = -0.01";
  xcpre's output pair swapped (pre's sign): pre weights +0.97..+1.01, pre_sign 1;
  xdrv's pre and post inputs exchanged: pre paths +0.93..+0.95 UI, post -1.04..-1.02;
  xcpre's input 2 on mn2 (one window's pre one UI late): pre2 at 0.02 UI, the others
    sound;
  retime_taps' port pair pre2p / pre2n swapped (one window's pre sign): pre2 +0.97.

Usage: under signoff (`signoff sim signoff/quadcarve.toml tappath --corner tt
--samples 0 --out DIR`), or by hand: python3 benches/tappath.py --corner tt [--dir DIR]
(the schematic netlists in build/cells, the drawn blocks' extractions in build/pex).
"""
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import spicekit  # noqa: E402
import lanemeas  # noqa: E402
import pulse_blocks  # noqa: E402
import tapmeas  # noqa: E402
from cmlbench import crossings  # noqa: E402
from pulse_blocks import UI, PERIOD, RAMP, T0  # noqa: E402

CELLS = ["bias_gen", "bias_sw", "cml_buf", "cml_latch", "cml_divrst", "carve_mux4",
         "ffe_driver", "pad_esd", "dcc_lim", "dcc_lpf"]
LEVELS = ("spice/clk_tree.spice", "spice/retime_taps.spice", "spice/capture.spice")
QC_TX = ROOT / "spice" / "qc_tx.spice"
DCC_DET = ROOT / "spice" / "dcc_det.spice"
QC_TX_PARTS = ("xbias", "xtree", "xdiv", "xret", "xswpre", "xswpost", "xcpre", "xcmain",
               "xcpost", "xdrv", "xpadp", "xpadn")
DCC_DET_PARTS = ("xlmi", "xlmq", "xlpi", "xlpq")
CODES = [(0, 0), (2, 4), (1, 1)]    # (pre, post) of the three runs; 0 / 0 gives the template
UNITS = pulse_blocks.UNITS
T_DATA = 120e-12        # data edges at the sources, after each rising crossing of I there:
                        # 20 ps off the Q edge at 100 ps (a data ramp ending 0.5 fs from a
                        # clock ramp, written to 5 digits, stopped a run: "timestep too small")
LATENCY = 5             # serial bit b leaves in output slot b + 5 (spice/retime_taps.spice)
FIRST_SLOT = 9          # output slot of the first isolated symbol (carve window 1)
SPACING = 5             # UI between symbols: 5 = 1 mod 4, so the four take windows 1, 2, 3, 0
N_SYMBOLS = 4
NOMINAL_DELAY = 1.5 * UI    # from an output slot at the sources' clock to the pads'
                            # symbol centre, before the template's own centroid moves it
REC_BEFORE, REC_AFTER = 2.5 * UI, 2.5 * UI
QUIET_BEFORE, QUIET_AFTER = 1.2 * UI, 1.8 * UI  # a codes-0 record is quiet outside
                            # [-1.2, 1.8] UI: main's lobe and its undershoot in the next UI
TAIL = 100e-12          # simulated past the last record's nominal end
T_MAX_STEP = 5e-12      # largest time step, as in the lane; 4 ps (pulse_blocks') gave the
                        # same figures within 0.001 UI and 0.1 % at tt for 11 % more
                        # iterations (both through the bench's first extraction)
DT = 1e-12              # grid of the records
# The tolerances of --check (the fault's own test in signoff/quadcarve.toml): each tap
# within 0.25 UI of its place one UI from main, subtracting, and its per-unit weight
# within a factor of 4/3 of main's. At the four corners the paths lie within 0.06 UI of
# their places and at 0.954 to 1.016 per unit (Measured, above); the slips tried move a
# path by a whole UI or flip its sign, and a halved path reads 0.5 or 0.
CHECKS = (("pre_delay_ui", -1.25, -0.75), ("post_delay_ui", 0.75, 1.25),
          ("pre_sign", -1, -1), ("post_sign", -1, -1),
          ("pre_weight_ratio", 0.75, 4.0 / 3.0), ("post_weight_ratio", 0.75, 4.0 / 3.0))
SAYS = "tap cursor off"


def slots() -> list[int]:
    return [FIRST_SLOT + i * SPACING for i in range(N_SYMBOLS)]


def windows() -> list[int]:
    """Carve window of each symbol's main cursor: output slot s lies in window s mod 4."""
    return [s % 4 for s in slots()]


def bits_sent(n_bits: int) -> list[int]:
    on = {s - LATENCY for s in slots()}
    if min(on) < 0:
        raise ValueError("an isolated symbol before the first bit")
    return [1 if b in on else 0 for b in range(n_bits)]


def t_stop() -> float:
    return T0 + slots()[-1] * UI + NOMINAL_DELAY + REC_AFTER + TAIL


def _element_lines(path: Path, subckt: str) -> dict[str, str]:
    """The element lines of a subcircuit, continuation lines joined, by lower-case name."""
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        s = raw.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == subckt
            continue
        if not inside:
            continue
        if low.startswith(".ends"):
            break
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    if not lines:
        raise ValueError(f"{path}: no subcircuit {subckt}")
    return {l.split()[0].lower(): l for l in lines}


def chain_lines() -> list[str]:
    """qc_tx's instances of the tap chain, its clock tree, bias and divider, and its
    wire capacitors on their nets (both ends on those nets or vss); the detector's
    limiters and filters from dcc_det."""
    qc = _element_lines(QC_TX, "qc_tx")
    missing = [n for n in QC_TX_PARTS if n not in qc]
    if missing:
        raise ValueError(f"{QC_TX}: no instance {', '.join(missing)} in qc_tx")
    picked = [qc[n] for n in QC_TX_PARTS]
    nets = {tok.lower() for l in picked for tok in l.split()[1:-1] if "=" not in tok}
    caps = [l for n, l in qc.items() if n.startswith("c") and len(l.split()) >= 4
            and {l.split()[1].lower(), l.split()[2].lower()} <= nets | {"vss"}]
    det = _element_lines(DCC_DET, "dcc_det")
    missing = [n for n in DCC_DET_PARTS if n not in det]
    if missing:
        raise ValueError(f"{DCC_DET}: no instance {', '.join(missing)} in dcc_det")
    return (["* ---- qc_tx's own lines (spice/qc_tx.spice)"] + picked
            + ["* qc_tx's wire estimates on these nets"] + caps
            + ["* ---- the duty detector's limiters and filters (spice/dcc_det.spice)"]
            + [det[n] for n in DCC_DET_PARTS])


def _data_sources() -> list[str]:
    """t0..t3 at L1 through 750 ohm with 25 ps 10-90 % edges: t_j carries serial bit
    4 m + j from T0 + m PERIOD + T_DATA."""
    n_cycles = (slots()[-1] - LATENCY) // 4 + 2
    bits = bits_sent(4 * n_cycles)
    lines = []
    for j in range(4):
        p_pts, n_pts, last = [(0.0, -0.3)], [(0.0, 0.0)], 0
        for m in range(n_cycles):
            b = bits[4 * m + j]
            if b == last:
                continue
            t = T0 + m * PERIOD + T_DATA
            old, new = (-0.3, 0.0) if b else (0.0, -0.3)
            p_pts += [(t - RAMP / 2, old), (t + RAMP / 2, new)]
            n_pts += [(t - RAMP / 2, new), (t + RAMP / 2, old)]
            last = b
        lines += [f"vd{j}p sd{j}p vcc pwl({_pwl(p_pts)})",
                  f"vd{j}n sd{j}n vcc pwl({_pwl(n_pts)})",
                  f"rd{j}p sd{j}p t{j}p 750", f"rd{j}n sd{j}n t{j}n 750"]
    return lines


def _pwl(points: list[tuple[float, float]]) -> str:
    """PWL points, times to 0.1 fs."""
    return " ".join(f"{t:.7e} {v:.4f}" for t, v in points)


def _code_pins() -> list[str]:
    """Each code pin through 1 kohm from its own source (0 V or vdd, set per run)."""
    lines = []
    for name in ("pre", "post"):
        for b in range(8):
            lines += [f"vk{name}{b} k{name}{b} 0 0", f"rk{name}{b} ffe_{name}{b} k{name}{b} 1k"]
    return lines


def _set_codes(pre: int, post: int, vdd: float) -> list[str]:
    out = []
    for name, c in (("pre", pre), ("post", post)):
        for b, on in enumerate(spicekit.thermometer(c, f"ffe_{name}")):
            out.append(f"alter @vk{name}{b}[dc] = {vdd if on else 0.0:g}")
    return out


def deck(header: str, netlist: str, esd: str, vcc: float, vdd: float, run_dir: Path) -> str:
    lo, hi = vcc - 0.3, vcc
    lines = ["* tappath: retime_taps, three carve_mux4, ffe_driver and pad_esd at the near end, "
             f"codes {', '.join(f'{a}/{b}' for a, b in CODES)}",
             header.rstrip(), esd.rstrip(), netlist.rstrip()]
    lines += [f".include {ROOT / p}" for p in LEVELS]
    lines += ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vterm vterm 0 {vcc}",
              "* ---- bias: 50 uA reference with 1 Mohm across it, en high through 1 kohm",
              "iref vcc iref 50u", "rref vcc iref 1meg", "ren en vdd 1k",
              "* the divider held in reset: its clock pins load the tree, it does not toggle",
              "rdivrst div_rst vdd 1k",
              "* ---- I and Q at L1 from 50 ohm per pin into two cml_buf in place of dcc_corr"]
    for name, t_rise in (("i", T0), ("q", T0 + UI)):
        td = t_rise - RAMP / 2 - PERIOD
        pw = PERIOD / 2 - RAMP
        lines += [f"v{name}p s{name}p 0 pulse({lo:.4f} {hi:.4f} {td:.5e} {RAMP:.5e} {RAMP:.5e} "
                  f"{pw:.5e} {PERIOD:.5e})",
                  f"v{name}n s{name}n 0 pulse({hi:.4f} {lo:.4f} {td:.5e} {RAMP:.5e} {RAMP:.5e} "
                  f"{pw:.5e} {PERIOD:.5e})",
                  f"r{name}p s{name}p k{name}p 50", f"r{name}n s{name}n k{name}n 50"]
    lines += ["xbi0 kip kin icp icn vb_clk vcc vss cml_buf",
              "xbq0 kqp kqn qcp qcn vb_clk vcc vss cml_buf",
              "* ---- data at cml_ser2's output levels and impedance"]
    lines += _data_sources()
    # the chain after the sources: in this order KLU's operating point converges (with
    # the chain's lines first it failed at tt: docs/failures/tap-bench-operating-point.md)
    lines += chain_lines()
    lines += ["* ---- FFE codes (set per run by alter)"] + _code_pins()
    lines += ["* ---- near end: 50 ohm per side to vcc and 180 fF per side at the pads",
              "rtp txp vterm 50", "rtn txn vterm 50", "cfp txp 0 180f", "cfn txn 0 180f",
              ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5"]
    lines += pulse_blocks._solver()
    lines += [".control", "set num_threads=1"]
    for k, (pre, post) in enumerate(CODES):
        lines += _set_codes(pre, post, vdd)
        lines += [f"tran {T_MAX_STEP / 2:.3e} {t_stop():.5e} 0 {T_MAX_STEP:.3e}",
                  "rusage totiter traniter trantime"]
        extra = " v(t0p) v(t0n) v(rip) v(rin)" if k == 0 else ""
        lines.append(f"wrdata {run_dir / f'pads{k}.txt'} v(txp) v(txn){extra}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stream_change(w: dict) -> float:
    """Median delay from a rising crossing of I at the retiming pins to the next
    crossing of t0 there (s)."""
    ck = crossings(w["time"], w["rip"] - w["rin"], True)
    d = crossings(w["time"], w["t0p"] - w["t0n"])
    out = [x - ck[ck <= x][-1] for x in d if np.any(ck <= x)]
    if not out:
        raise ValueError("t0 never changes after a rising crossing of I at the retiming pins")
    return float(np.median(out))


def measure(waves: list[dict]) -> dict[str, float]:
    """The figures from the three runs' pad waveforms (waves[k]: time, txp, txn)."""
    if len(waves) != len(CODES):
        raise ValueError(f"{len(waves)} runs, expected {len(CODES)}")
    nominal = [T0 + s * UI + NOMINAL_DELAY for s in slots()]
    w0 = waves[0]
    first = tapmeas.records(w0["time"], w0["txp"] - w0["txn"], nominal, REC_BEFORE,
                            REC_AFTER, nominal[0] - REC_BEFORE, PERIOD, DT)
    shift = float(np.mean([tapmeas.centre(first.t_rel, h) for h in first.h]))
    if abs(shift) > 0.5 * UI:
        raise ValueError(f"the main cursors lie {shift * 1e12:.0f} ps from where the bench "
                         f"expects them: the chain's latency is not LATENCY")
    anchors = [a + shift for a in nominal]
    quiet_end = anchors[0] - REC_BEFORE
    recs = [tapmeas.records(w["time"], w["txp"] - w["txn"], anchors, REC_BEFORE, REC_AFTER,
                            quiet_end, PERIOD, DT) for w in waves]
    out: dict[str, float] = {}
    t_rel = recs[0].t_rel
    quiet = (t_rel < -QUIET_BEFORE) | (t_rel > QUIET_AFTER)
    template = [tapmeas.detrend(t_rel, h, quiet) / UNITS for h in recs[0].h]
    out["main_unit_mv"] = 1e3 * min(float(np.max(np.abs(p))) for p in template)
    fits = [tapmeas.fit_lobes([rec.h[i] for rec in recs[1:]], CODES[1:], template[i],
                              DT, UI, UNITS) for i in range(N_SYMBOLS)]
    paths = tapmeas.tap_paths(fits, windows())
    for name, pth in paths.items():
        out[f"{name}_delay_ui"] = pth.delay_ui
        out[f"{name}_weight"] = pth.weight
        out[f"{name}_stray"] = pth.stray
    for tap, nominal_ui in (("pre", -1.0), ("post", 1.0)):
        mine = [paths[f"{tap}{k}"] for k in range(4)]
        out[f"{tap}_delay_ui"] = tapmeas.worst_delay([m.delay_ui for m in mine], nominal_ui)
        out[f"{tap}_sign"] = tapmeas.worst_sign([m.weight for m in mine])
        out[f"{tap}_weight_ratio"] = tapmeas.worst_ratio([m.weight for m in mine])
    out["stray_weight"] = max(pth.stray for pth in paths.values())
    out["fit_resid_pct"] = max(max(f.resid_pct) for f in fits)
    out["ripple_mv"] = 1e3 * max(r.ripple for r in recs)
    out["drift_mv"] = 1e3 * max(r.drift for r in recs)
    out["stream_change_ps"] = 1e12 * stream_change(w0)
    return out


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="run outside signoff at this corner (tt, ss_hot, ...)")
    ap.add_argument("--dir", help="run folder with --corner (default build/work/tappath/CORNER)")
    ap.add_argument("--check", action="store_true",
                    help=f"exit 1, printing '{SAYS}', when a figure of CHECKS lies outside its bounds")
    args = ap.parse_args(argv)
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
    elif args.corner:
        header = spicekit.header(args.corner)
        netlist = "\n".join(spicekit.leaf_netlist(c, ROOT / "build" / "cells").read_text()
                            for c in CELLS)
        run_dir = Path(args.dir or ROOT / "build" / "work" / "tappath" / args.corner).resolve()
        c = spicekit.corner(args.corner)
        vdd, vcc = float(c["vdd"]), float(c["vcc"])
    else:
        ap.error("give --corner, or run under signoff")
    run_dir.mkdir(parents=True, exist_ok=True)
    esd = "" if "sg13g2_esd.lib" in header or "sg13g2_esd.lib" in netlist \
        else spicekit.esd_include()
    for k in range(len(CODES)):
        (run_dir / f"pads{k}.txt").unlink(missing_ok=True)
    spicekit.run(deck(header, netlist, esd, vcc, vdd, run_dir), run_dir, name="tappath",
                 timeout_s=3600)
    names = ["txp", "txn"]
    waves = [lanemeas.read_wrdata(run_dir / "pads0.txt", names + ["t0p", "t0n", "rip", "rin"])]
    waves += [lanemeas.read_wrdata(run_dir / f"pads{k}.txt", names) for k in range(1, len(CODES))]
    out = measure(waves)
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    out["cpu_s"] = r.ru_utime + r.ru_stime + s.ru_utime + s.ru_stime
    for k, v in out.items():
        if not np.isfinite(v):
            raise ValueError(f"{k} is not a finite number: {v!r}")
        print(f"{k} = {int(v)}" if isinstance(v, (int, np.integer)) else f"{k} = {v:.4g}")
    if args.check:
        off = check(out)
        for line in off:
            print(f"{SAYS}: {line}")
        if off:
            return 1
        print("tap cursors within their tolerances")
    return 0


def check(out: dict[str, float]) -> list[str]:
    """The figures of CHECKS outside their bounds, as text; a missing figure is off."""
    bad = []
    for name, lo, hi in CHECKS:
        v = out.get(name)
        if v is None or not np.isfinite(v):
            bad.append(f"{name} was not measured")
        elif not lo <= v <= hi:
            bad.append(f"{name} = {v:.4g}, outside {lo:g} to {hi:.4g}")
    return bad


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"tappath: {exc}", file=sys.stderr)
        sys.exit(1)
