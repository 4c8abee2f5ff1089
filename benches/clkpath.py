#!/usr/bin/env python3
"""clkpath: the clock path of qc_tx from its clock pins to the carve clock pins, in one
transient, for the duty-correction flow (benches/dcc.py) and as a bench of its own.

The deck (path_deck) holds, as qc_tx wires them (spice/qc_tx.spice): the bench clocks of
benches/clocksrc.py (I and Q, duty duty_in, EMF +-300 mV a pin behind 50 ohm: 600 mVppd
at the terminated pins, Q 100 ps after I), clk_in x 2, 3 fF of wire, dcc_corr x 2
(codes on their pins from PWL sources, one code pair after another), 3 fF, clk_tree
(spice/clk_tree.spice), and on the carve clock pins the three carve_mux4 (static data)
and the detector, dcc_det's own lines (detector_lines(): two dcc_lpf, two strongarm
held in reset with dcc_clk and dcc_swap low, as the logic leaves them between
decisions, and the two dcc_lim, each into its dcc_lpf; the comparators' thresholds are
measured in their own deck, benches/strongarm_tran.py); bias from bias_gen (50 uA with
5 Mohm). The tree's other branches carry, by `loads`:
  "lane"       the lane's own loads: retime_taps (spice/retime_taps.spice, 22 cml_latch:
               10 clock pairs on I, 12 on Q; data held at L1) on the retime nets, and
               cml_div2r (spice/capture.spice, reset held off) on the I retime net, its
               output loaded with DIV_OUT_C per side (the clock pairs of the four cml_ser2
               and capture's two cml2cmos, estimated);
  "estimated"  capacitors in their place (C_RETIME_I + C_DIV on I, C_RETIME_Q), which need
               no cml_latch or cml_divrst netlist and cost less.
Start: the clock sources grow in from their mid level (clocksrc's soft start, SOFT) and
the code pins hold the centre code 32 at the operating point (OP_CODE) and step to the
first code at T_OP, so that the operating point has every pair balanced, as the pairs
are, on average, once the loop has brought the clock to 50 %: from a static clock one
transistor of each pair starts hot and the other cold, and with any other code at the
operating point the DAC's offset switches every stage after dcc_corr to one side; the
kit's HBT self-heating (time constants of 5 to 11 ns) then reads as an offset over the
next nanoseconds, 0.6 to 1.4 % of duty (docs/failures/clk-thermal-start.md,
dcc-bench-thermal-start.md). From this start the duty at a code drifts by 0.03 to 0.06 %
over 22 ns at tt (45 and 55 % in, estimated loads). The dcc_lpf nodes start at the
estimated settled level (docs/failures/dcc-lim-filter-start.md). Every HBT starts cold
(cold_start_lines): its thermal node (the kit's VBIC temperature rise) is held at 0 K
through the operating point and let go at t = 0, as the lane starts (from power-up, all
nodes at 0). With mismatch the operating point's own heating is not balanced: the
sample's offsets, amplified along the chain, put more current in one half of a pair
than in the other, and that heat read as a duty drift of 0.5 % over 20 ns (tt sample 5,
codes 31 / 31: I 49.97 to 49.51 %, Q 49.78 to 50.32 %); from the cold start the duty
holds within 0.06 % from 1.7 ns on (I 49.49, Q 50.46 %), and the lane reads 49.46 /
50.43 % (docs/failures/lane-samples-duty-draw.md).

Mismatch: a sample's devices draw their parameters in the order of the flattened
instance list, so the deck holds its blocks in the order qc_tx draws them, first of all
(the detector, bias_gen, clk_in I and Q, dcc_corr I and Q, clk_tree, the carve_mux4
pre, main and post, then retime_taps and cml_div2r with the lane loads), and each of
them draws, device for device, what the lane's block draws at the same seed;
path_deck() checks that against spice/qc_tx.spice (check_lane_draw) and refuses a deck
that does not (docs/failures/lane-samples-duty-draw.md). `--draws 1,5` reads the drawn
parameter of every kit device back from the parsed decks, this one's, the
comparator-offset deck's and the lane's, and compares them (12 to 21 CPU s a seed).

Timing: code segment k starts at seg_start(k); the first settles N0 cycles, each later
one NS cycles after its code step, and N cycles are measured (seg_window).

measure_path() reads the waveforms back: per segment, the I and Q duty at the carve
pins (from the crossings, benches/dccmeas.py), the I-to-Q skew, the four carve windows
(w0..w3 as benches/lane.py defines them) and the duties they imply (benches/dccmeas.py
window_duties), the limiters' average and output level, the pins' common mode.

As a bench (python3 benches/clkpath.py --corner tt --duty-in 45 --codes 49,49, or with
signoff's SIGNOFF_* variables and SIGNOFF_CODES), it runs the lane-load deck at one code
pair for SETTLE cycles (16 ns, as the lane runs its clocks long before its windows) and
then SEGMENTS x MEASURED cycles, and prints the means over those: duty_i_pct, duty_q_pct
(crossings), skew_ps, window0..3_ps, win_duty_i_pct, win_duty_q_pct (the windows'
duties, dccmeas.window_duties), duty_error_pct and win_duty_error_pct (the worse of I
and Q), drift_duty_i_pct / _q_pct (last segment less first), avg_i_mv / avg_q_mv (the
limiters' average) and cpu_s; 230 to 310 CPU s a run (411 at tt sample 5 with the
cold start, on a loaded machine). Exits non-zero when a run fails
or a figure cannot be made.
"""
from __future__ import annotations

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import clocksrc  # noqa: E402
import dccmeas  # noqa: E402
import spicekit  # noqa: E402

T = clocksrc.T
UI = clocksrc.UI
TS = 100e-12                  # code segment 0 starts its settling at TS
SOFT = 100e-12                # the clock sources' soft start (time constant)
OP_CODE = 32                  # the code pins hold the centre code at the operating point
T_OP = 20e-12                 # and step to the first code from here (50 ps edges)
N0, NS, N = 3, 2, 4           # cycles to settle first, to settle after a code step, measured
TSTEP, TMAX = 2e-12, 8e-12    # print step and largest step of the transient
C_LPF = 300e-15               # dcc_lpf output capacitor per side (cells/dcc_lpf.sch)
LPF_MID = 0.842               # dcc_lpf's first node against its input at DC, (R2 + R3) / (R1 + R2 + R3)
LIM_DROP = 1.16               # vcc minus dcc_lim's output level: an estimate
LPF_K = 0.763                 # dcc_lpf DC gain, benches/dcc_lpf_tran.py
# estimated loads of the branches that are not the carve pins ("estimated"): a cml_latch
# clock input about 13 fF (docs/failures/cml-buf-fall-edge.md); the wire of every branch
# is in spice/clk_tree.spice itself
C_RETIME_I = 10 * 13e-15
C_RETIME_Q = 12 * 13e-15
C_DIV = 2 * 13e-15
# the divider's output ("lane"): 16 clock pairs of the four cml_ser2 (13 fF each), the
# two cml2cmos inputs of capture (about 5 fF each) and 10 fF of wire (qc_tx)
DIV_OUT_C = 16 * 13e-15 + 2 * 5e-15 + 10e-15
C_WIRE = 3e-15                # clk_in -> dcc_corr and dcc_corr -> clk_tree, per side (qc_tx)
LOADS = ("lane", "estimated")
CELLS = {"estimated": ("bias_gen", "clk_in", "dcc_corr", "cml_buf", "carve_mux4",
                       "dcc_lim", "dcc_lpf", "strongarm"),
         "lane": ("bias_gen", "clk_in", "dcc_corr", "cml_buf", "carve_mux4",
                  "dcc_lim", "dcc_lpf", "strongarm", "cml_latch", "cml_divrst")}
COLUMNS = 6                   # wrdata vectors of path_deck
SETTLE, SEGMENTS, MEASURED = 40, 4, 5   # the bench: 16 ns to settle, then 4 x 5 cycles


# ---------------------------------------------------------------- the mismatch draw
# ngspice draws a mismatch sample's parameters (the kit's agauss and gauss, written in
# each device's own subcircuit) from one random sequence seeded by `.option seed`,
# device after device in the order of the flattened instance list (depth first). Each
# kit device takes a fixed number of draws whatever its parameters (npn13G2 and
# npn13G2v 1, rppd 3, cap_cmim 2, a MOS 24: the expressions of every .if branch of its
# subcircuit are evaluated, and a .param written with agauss draws anew at each line
# that uses it), and neither its name nor its hierarchy counts
# (docs/failures/lane-samples-duty-draw.md, with the experiments; pinned by
# tests/test_lane_draw.py). So a block of the duty flow's decks draws what it draws in
# the lane only if the same cells come before it in the same order: qc_tx draws the detector,
# bias_gen, the clock path, the carve multiplexers, retime_taps and the divider first
# (spice/qc_tx.spice), and every deck here holds those blocks in that order before
# anything else that draws; check_lane_draw() refuses a deck that does not.
LANE_TOP = ("xdut", "qc_tx")     # the lane deck's instance of the IP (benches/lane.py)
# each top-level instance of the duty flow's decks and the lane's instance it stands for
LANE_NAMES = {"xlpi": "xdut.xdet.xlpi", "xlpq": "xdut.xdet.xlpq",
              "xsai": "xdut.xdet.xsai", "xsaq": "xdut.xdet.xsaq",
              "xlmi": "xdut.xdet.xlmi", "xlmq": "xdut.xdet.xlmq",
              "xbg": "xdut.xbias", "xcki": "xdut.xcki", "xckq": "xdut.xckq",
              "xdci": "xdut.xdcci", "xdcq": "xdut.xdccq", "xtree": "xdut.xtree",
              "xcm0": "xdut.xcpre", "xcm1": "xdut.xcmain", "xcm2": "xdut.xcpost",
              "xret": "xdut.xret", "xdiv": "xdut.xdiv"}
_QUOTED = re.compile(r"'[^']*'|\{[^}]*\}|\"[^\"]*\"")


def _logical_lines(text: str) -> list[str]:
    """A deck's lines with continuations joined; comments, blank lines and .control
    blocks left out."""
    out: list[str] = []
    control = False
    for raw in text.splitlines():
        s = raw.strip()
        low = s.lower()
        if low.startswith(".control"):
            control = True
            continue
        if low.startswith(".endc"):
            control = False
            continue
        if control or not s or s.startswith("*"):
            continue
        s = re.split(r"\s[;$]", s, maxsplit=1)[0].rstrip()      # inline comments
        if s.startswith("+"):
            if not out:
                raise ValueError("a continuation line with no line before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _x_cell(line: str) -> str:
    """The subcircuit of an X line (the last token that is not a parameter)."""
    s = re.sub(r"\s*=\s*", "=", _QUOTED.sub("expr=", line))
    names = [t for t in s.split()[1:] if "=" not in t]
    if not names:
        raise ValueError(f"an X line with no subcircuit: {line!r}")
    return names[-1].lower()


def instances(text: str) -> tuple[list[tuple[str, str]], dict[str, list[tuple[str, str]]]]:
    """The X lines of a deck, in order, as (name, subcircuit), lower case: those at its
    top level, and those of each .subckt it defines."""
    top: list[tuple[str, str]] = []
    defs: dict[str, list[tuple[str, str]]] = {}
    cur = None
    for s in _logical_lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            if cur is not None:
                raise ValueError(f"a .subckt inside .subckt {cur}")
            cur = low.split()[1]
            defs[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif low.startswith("x"):
            (defs[cur] if cur is not None else top).append((low.split()[0], _x_cell(s)))
    return top, defs


def level_defs() -> dict[str, list[tuple[str, str]]]:
    """The X lines of every hand-written level (spice/*.spice), by subcircuit."""
    defs: dict[str, list[tuple[str, str]]] = {}
    files = sorted((ROOT / "spice").glob("*.spice"))
    if not files:
        raise ValueError(f"no SPICE level in {ROOT / 'spice'}")
    for f in files:
        defs.update(instances(f.read_text())[1])
    if LANE_TOP[1] not in defs:
        raise ValueError(f"no .subckt {LANE_TOP[1]} in {ROOT / 'spice'}")
    return defs


def flatten(entries, defs: dict, prefix: str = "", depth: int = 0) -> list[tuple[str, str]]:
    """(path, cell) of each leaf under `entries`, depth first in line order, as ngspice
    expands them; a cell in `defs` is expanded, any other is a leaf."""
    if depth > 20:
        raise ValueError(f"subcircuits nested over 20 deep at {prefix!r}")
    out: list[tuple[str, str]] = []
    for name, cell in entries:
        if cell in defs:
            out += flatten(defs[cell], defs, f"{prefix}{name}.", depth + 1)
        else:
            out.append((f"{prefix}{name}", cell))
    return out


def draw_order(text: str, defs: dict | None = None) -> list[tuple[str, str]]:
    """The leaf instances of a deck in the order ngspice draws their mismatch: its
    top-level X lines flattened through the hand-written levels (level_defs()); the
    cells defined elsewhere (the leaf netlists, the kit) are leaves."""
    return flatten(instances(text)[0], level_defs() if defs is None else defs)


def lane_draw_order(defs: dict | None = None) -> list[tuple[str, str]]:
    """The lane's leaf instances in its draw order: qc_tx flattened (xdut is the lane
    deck's first instance that draws, tests/test_dcc_path.py)."""
    return flatten([LANE_TOP], level_defs() if defs is None else defs)


def lane_name(path: str) -> str:
    """The lane's path of a duty-flow deck's instance path (LANE_NAMES)."""
    top, dot, rest = path.partition(".")
    if top not in LANE_NAMES:
        raise ValueError(f"{top} stands for no instance of the lane (clkpath.LANE_NAMES)")
    return LANE_NAMES[top] + dot + rest


def check_lane_draw(text: str, what: str) -> list[tuple[str, str]]:
    """Raise ValueError unless the deck's leaf instances are, in draw order, the lane's
    first leaf instances: the same blocks (LANE_NAMES) of the same cells. Returns the
    pairs (deck path, lane path)."""
    defs = level_defs()
    mine, lane = draw_order(text, defs), lane_draw_order(defs)
    if not mine:
        raise ValueError(f"{what}: no instance that draws")
    for k, (path, cell) in enumerate(mine):
        want = (lane_name(path), cell)
        if k >= len(lane) or lane[k] != want:
            got = lane[k] if k < len(lane) else "nothing"
            raise ValueError(
                f"{what}: its leaf {k} ({path}, {cell}) would not draw as the lane's "
                f"{want[0]}: the lane draws {got} there (spice/qc_tx.spice must list the "
                "duty flow's blocks first, in this deck's order)")
    return [(path, lane_name(path)) for path, _ in mine]


# The drawn parameter that each kit device's subcircuit hands its inner device, as
# ngspice names it: the HBT's area (agauss(1, 0.1)), a MOS's delvto, rppd's number of
# standard deviations of its sheet resistance, cap_cmim's scale. Read back with print
# from the parsed deck, no analysis run (probe_deck).
KIT_DRAWN = {"npn13g2": "q.{p}.qnpn13g2[area]", "npn13g2v": "q.{p}.qnpn13g2v[area]",
             "sg13_lv_nmos": "n.{p}.nsg13_lv_nmos[delvto]",
             "sg13_lv_pmos": "n.{p}.nsg13_lv_pmos[delvto]",
             "sg13_hv_nmos": "n.{p}.nsg13_hv_nmos[delvto]",
             "sg13_hv_pmos": "n.{p}.nsg13_hv_pmos[delvto]",
             "rppd": "n.{p}.nr1[nsmm_rsh]", "cap_cmim": "c.{p}.c1[scale]"}


def drawn_probes(leaves: list[str], cells: dict[str, str], netlist: str) -> list[tuple[str, str]]:
    """(device, @-expression) of the drawn parameter of every kit device (KIT_DRAWN)
    under each leaf instance path, its cell (cells[path]) expanded through the
    subcircuits that `netlist` defines; raises when a cell is not defined there or
    holds no device to read."""
    defs = instances(netlist)[1]
    out = []
    for path in leaves:
        cell = cells[path]
        if cell not in defs:
            raise ValueError(f"the netlist defines no {cell} (for {path})")
        devs = [(d, k) for d, k in flatten(defs[cell], defs, f"{path}.") if k in KIT_DRAWN]
        if not devs:
            raise ValueError(f"{cell} ({path}) holds no kit device whose draw can be read")
        out += [(d, "@" + KIT_DRAWN[k].format(p=d)) for d, k in devs]
    return out


def probe_deck(text: str, exprs: list[str]) -> str:
    """The deck up to its control section, then one that prints `exprs` (device
    parameters, read after parsing: no analysis) and quits."""
    lines = text.splitlines()
    cut = next((k for k, ln in enumerate(lines) if ln.strip().lower().startswith(".control")),
               None)
    if cut is None:
        raise ValueError("the deck has no control section to replace")
    body = [ln for ln in lines[:cut] if ln.strip().lower() != ".end"]
    prints = [f"print {' '.join(exprs[k:k + 20])}" for k in range(0, len(exprs), 20)]
    return "\n".join(body + [".control", "set num_threads=1"] + prints
                     + ["quit", ".endc", ".end"]) + "\n"


_PRINTED = re.compile(r"^(@\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_probes(log: str, exprs: list[str]) -> dict[str, float]:
    """The value ngspice printed for each expression (`@... = value` lines); raises
    when one is missing."""
    got = {}
    for line in log.splitlines():
        m = _PRINTED.match(line.strip())
        if m:
            got[m.group(1).lower()] = float(m.group(2))
    missing = [e for e in exprs if e.lower() not in got]
    if missing:
        raise ValueError(f"ngspice printed no value for {len(missing)} of {len(exprs)} "
                         f"parameters (first {missing[0]})")
    return {e: got[e.lower()] for e in exprs}


def compare_draws(lane_text: str, decks: dict[str, str], netlist: str, run_dir: Path,
                  rel: float = 1e-9) -> dict:
    """The drawn parameter of every kit device of each duty-flow deck (decks: name ->
    text) against the same device of the lane deck (lane_text), paired by what each
    block stands for (LANE_NAMES), not by order. Parses each deck once in ngspice.
    Returns per deck the rows (device, lane device, deck value, lane value) and the
    count of unequal values (relative difference over `rel`)."""
    run_dir = Path(run_dir)
    per = {}
    lane_exprs: list[str] = []
    for name, text in decks.items():
        leaves = draw_order(text)
        cells = dict(leaves)
        mine = drawn_probes([p for p, _ in leaves], cells, netlist)
        theirs = drawn_probes([lane_name(p) for p, _ in leaves],
                              {lane_name(p): c for p, c in leaves}, netlist)
        per[name] = (text, mine, theirs)
        lane_exprs += [e for _, e in theirs if e not in lane_exprs]
    lane_vals = read_probes(spicekit.run(probe_deck(lane_text, lane_exprs), run_dir / "lane",
                                         name="draws"), lane_exprs)
    out = {}
    for name, (text, mine, theirs) in per.items():
        exprs = [e for _, e in mine]
        vals = read_probes(spicekit.run(probe_deck(text, exprs), run_dir / name, name="draws"),
                           exprs)
        rows = [(d, ld, vals[e], lane_vals[le]) for (d, e), (ld, le) in zip(mine, theirs)]
        bad = sum(1 for _, _, a, b in rows if abs(a - b) > rel * max(abs(a), abs(b), 1e-30))
        out[name] = {"rows": rows, "unequal": bad}
    return out

KIT_HBT = ("npn13g2", "npn13g2v", "npn13g2l")


def thermal_nodes(text: str, netlist: str) -> list[str]:
    """The thermal node of every HBT under the deck's leaf instances (node t of the
    kit's HBT subcircuits: the device's temperature rise, K), the leaf cells expanded
    through the subcircuits that `netlist` defines. A netlist that defines none (deck
    text alone, as the tests write it) gives none; a leaf cell that it does not define,
    or a deck with no HBT, raises."""
    defs = instances(netlist)[1]
    if not defs:
        return []
    out = []
    for path, cell in draw_order(text):
        if cell not in defs:
            raise ValueError(f"the netlist defines no {cell} (for {path})")
        out += [f"{d}.t" for d, k in flatten(defs[cell], defs, f"{path}.") if k in KIT_HBT]
    if not out:
        raise ValueError("the deck holds no HBT: no thermal node to start")
    return out


def cold_start_lines(nodes: list[str]) -> list[str]:
    """Bench lines that hold each thermal node at 0 K (its HBT at the ambient
    temperature) through the operating point and let it go at t = 0: a switch of
    1 mohm from the node to ground, opened (1e15 ohm, against the kit's own 1e9 ohm
    there) by its control source 0.1 fs into the transient. An initial condition on a
    temperature, not an element of the circuit: the thermal node is no electrical net.
    `.ic v(node)=0` does the same and gives the same waveforms, but ngspice's operating
    point then costs about 0.15 s more an iteration with the path deck's 298 (the sweep
    of tt sample 5: 184 against 62 CPU s; the switches 68 s)."""
    if not nodes:
        return []
    return (["* every HBT cold at the operating point (cold_start_lines)",
             "vthc thc 0 pwl(0 1 1e-13 0)", ".model thsw sw vt=0.5 vh=0 ron=1m roff=1e15"]
            + [f"sth{k} {x} 0 thc 0 thsw" for k, x in enumerate(nodes)])

def detector_lines() -> list[str]:
    """dcc_det's own instance lines (spice/dcc_det.spice), in its order, with its vss
    on ground: the path deck's detector draws as qc_tx's xdet does."""
    text = (ROOT / "spice" / "dcc_det.spice").read_text()
    lines, inside = [], False
    for s in _logical_lines(text):
        low = s.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == "dcc_det"
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("x"):
            toks = s.split()
            lines.append(" ".join(["0" if t.lower() == "vss" else t for t in toks]))
    if not lines:
        raise ValueError("spice/dcc_det.spice: no instance in dcc_det")
    return lines

def seg_start(k: int, n0: int = N0, ns: int = NS, n: int = N) -> float:
    """Start of code segment k (its code step, on the bench's time base): half a cycle
    after the last rising crossing of I that ends segment k - 1's measured cycles, so
    that the step reaches the carve pins after it; the first segment gets n0 cycles to
    settle, each later one ns - 1/2."""
    return TS + (n0 - ns) * T + k * (ns + n) * T + T / 2 if k else 0.0


def seg_window(k: int, n0: int = N0, ns: int = NS, n: int = N) -> tuple[float, float]:
    """The measured part of segment k, on I's time base (from a rising crossing of the
    bench's I EMF)."""
    a = TS + n0 * T + k * (ns + n) * T
    return a, a + n * T


def _code_pwl(codes: list[int], bit: int, vdd: float, n0: int, ns: int, n: int,
              op_code: int | None = OP_CODE) -> str:
    """PWL of one code bit: op_code at the operating point (when given), codes[k] over
    segment k (50 ps edges)."""
    if op_code is None:
        pts = [(0.0, vdd * ((codes[0] >> bit) & 1))]
    else:
        pts = [(0.0, vdd * ((op_code >> bit) & 1)), (T_OP, vdd * ((op_code >> bit) & 1)),
               (T_OP + 50e-12, vdd * ((codes[0] >> bit) & 1))]
    for k in range(1, len(codes)):
        t = seg_start(k, n0, ns, n)
        pts += [(t - 50e-12, pts[-1][1]), (t, vdd * ((codes[k] >> bit) & 1))]
    return " ".join(f"{t:.5e} {v:.3f}" for t, v in pts)


def _check_codes(codes) -> list[tuple[int, int]]:
    out = []
    for c in codes:
        if len(c) != 2:
            raise ValueError(f"a code pair (code_i, code_q) is needed, not {c!r}")
        for x in c:
            if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or not 0 <= x <= 63:
                raise ValueError(f"a code must be an integer 0..63, not {x!r}")
        out.append((int(c[0]), int(c[1])))
    if not out:
        raise ValueError("no code pair to run")
    return out


def path_deck(header: str, netlist: str, vdd: float, vcc: float, duty_in: float,
              codes, out: str, loads: str = "estimated", n0: int = N0, ns: int = NS,
              n: int = N, tmax: float = TMAX, soft: float | None = SOFT,
              amp: float = clocksrc.AMP, op_code: int | None = OP_CODE,
              cold: bool = True) -> str:
    """One transient of the clock path; the code pairs (code_i, code_q) follow one
    another (see the module's docstring). Writes `out` (wrdata) with cip - cin,
    cqp - cqn, the pins' common mode, the limiters' differences and their level.
    cold: every HBT's thermal node at 0 K at the operating point (the start of the
    module's docstring); False leaves the operating point its self-heating."""
    if loads not in LOADS:
        raise ValueError(f"loads must be one of {LOADS}, not {loads!r}")
    codes = _check_codes(codes)
    mid = vcc - 0.3
    d = [f"* clkpath: the clock path of I and Q to the carve pins, {loads} loads "
         "(benches/clkpath.py)",
         header.rstrip(), netlist.rstrip(),
         f".include {ROOT / 'spice' / 'clk_tree.spice'}"]
    if loads == "lane":
        d += [f".include {ROOT / 'spice' / 'retime_taps.spice'}",
              f".include {ROOT / 'spice' / 'capture.spice'}"]
    # the detector first, as qc_tx draws it (see "the mismatch draw" above): dcc_det's
    # own lines, its comparators held in reset as the logic leaves them between
    # decisions (dcc_clk and dcc_swap low through 1 kohm, 5 fF on each decision pin)
    d += ["* the duty detector: dcc_det's lines (spice/dcc_det.spice), drawn first"]
    d += detector_lines()
    d += ["rdclk dcc_clk 0 1k", "rdswp dcc_swap 0 1k",
          "cdeci dcc_i_dec 0 5f", "cdecq dcc_q_dec 0 5f"]
    d += ["vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}",
          "iref vcc irs 50u", "rref vcc irs 5meg",
          "xbg irs vdd vb_clk vb_dat vb_drv vcc 0 bias_gen"]
    for ch, idx in (("i", 0), ("q", 1)):
        seq = [c[idx] for c in codes]
        d += [f"vc{ch}{b} c{ch}{b} 0 pwl({_code_pwl(seq, b, vdd, n0, ns, n, op_code)})" for b in range(6)]
    d.append(clocksrc.pins(duty_in, delay=TS, pins=("kip", "kin", "kqp", "kqn"),
                           soft=soft, amp=amp).rstrip())
    # clk_in, then dcc_corr, I before Q: qc_tx's order
    for ch in ("i", "q"):
        d += [f"xck{ch} k{ch}p k{ch}n {ch}inp {ch}inn vb_clk vcc 0 clk_in",
              f"cw{ch}p {ch}inp 0 {C_WIRE * 1e15:g}f", f"cw{ch}n {ch}inn 0 {C_WIRE * 1e15:g}f"]
    for ch in ("i", "q"):
        d.append(f"xdc{ch} {ch}inp {ch}inn {ch}cp {ch}cn " + " ".join(f"c{ch}{b}" for b in range(6))
                 + " vb_clk vcc vdd 0 dcc_corr")
    d += [f"cr{x} {x} 0 {C_WIRE * 1e15:g}f" for x in ("icp", "icn", "qcp", "qcn")]
    d += ["xtree icp icn qcp qcn rip rin cip cin rqp rqn cqp cqn vb_clk vcc 0 clk_tree",
          # static L1 data on the data inputs of the carving multiplexers and of
          # retime_taps (bench sources)
          "vdh dh 0 {vcc}", "vdl dl 0 {vcc-0.3}"]
    # pre, main, post (xcm0, xcm1, xcm2: qc_tx's xcpre, xcmain, xcpost and their straps)
    for k in range(3):
        d.append(f"xcm{k} dh dl dl dh dh dl dl dh cip cin cqp cqn cm{k}p cm{k}n {f'cm{k}p cm{k}n' if k == 1 else 'vcc vcc'} vb_drv {'vbl' + str(k) + ' ' + ('vbl' + str(k) if k == 1 else '0')} vcc 0 carve_mux4")
    lev = vcc - LIM_DROP
    ics = []
    for ch in ("i", "q"):
        ics += [f"v(xlp{ch}.mp)={lev * LPF_MID:.4f}", f"v(xlp{ch}.mn)={lev * LPF_MID:.4f}",
                f"v({ch}ap)={lev * LPF_K:.4f}", f"v({ch}an)={lev * LPF_K:.4f}"]
    d.append(".ic " + " ".join(ics))
    if loads == "lane":
        d.append("xret dh dl dl dh dh dl dl dh rip rin rqp rqn"
                 + "".join(f" pr{k}p pr{k}n" for k in range(4))
                 + "".join(f" mn{k}p mn{k}n" for k in range(4))
                 + "".join(f" po{k}p po{k}n" for k in range(4)) + " vb_dat vcc 0 retime_taps")
        # the retime outputs drive the carving multiplexers in qc_tx; here they carry
        # the 10 fF route of retime_taps' header and an estimated carve_mux4 data input
        d += [f"cret{k} {x} 0 15f" for k, x in enumerate(
            f"{t}{j}{s}" for t in ("pr", "mn", "po") for j in range(4) for s in "pn")]
        d += ["vrst rst 0 0",
              "xdiv rip rin dvp dvn sp sn rst vb_clk vcc 0 cml_div2r",
              f"cdvp dvp 0 {DIV_OUT_C * 1e15:.0f}f", f"cdvn dvn 0 {DIV_OUT_C * 1e15:.0f}f",
              "csp sp 0 9f", "csn sn 0 9f"]
    else:
        # the I retime net also carries the divider's two latch clock pairs
        for net, c in (("rip", C_RETIME_I + C_DIV), ("rin", C_RETIME_I + C_DIV),
                       ("rqp", C_RETIME_Q), ("rqn", C_RETIME_Q)):
            d.append(f"cl{net} {net} 0 {c * 1e15:.0f}f")
    if cold:
        d += cold_start_lines(thermal_nodes("\n".join(d), netlist))
    t_stop = seg_window(len(codes) - 1, n0, ns, n)[1] + T / 4 + 20e-12
    # pivrel: the 100 kohm filter nodes beside the HBT stages drew a pivot warning
    # ("singular matrix") at the first operating-point iteration without it; rshunt
    # (1 Tohm from every node to ground) gives the filter outputs a DC path
    ctl = [".option reltol=1e-3 pivrel=1e-6 rshunt=1e12", ".control", "set num_threads=1",
           f"tran {TSTEP:.3g} {t_stop:.6e} 0 {tmax:.3g}",
           f"wrdata {out} v(cip)-v(cin) v(cqp)-v(cqn) (v(cip)+v(cin)+v(cqp)+v(cqn))/4"
           " v(ilp)-v(iln) v(qlp)-v(qln) (v(ilp)+v(iln)+v(qlp)+v(qln))/4",
           # quit: nothing may run after the control section
           "quit", ".endc", ".end"]
    text = "\n".join(d + ctl) + "\n"
    check_lane_draw(text, f"the clock-path deck ({loads} loads)")
    return text


def measure_path(path: Path, ncodes: int, n0: int = N0, ns: int = NS, n: int = N) -> list[dict]:
    """Per code segment: duty_i, duty_q (%), skew_ps, window0..3_ps, win_duty_i/_q (%),
    avg_i_mv, avg_q_mv (the limiters' average), pins_avg_i_mv/_q_mv, cm (the limiters'
    level, V), cm_pins (V)."""
    t, (vi, vq, cm_pins, li, lq, cm) = dccmeas.read_wrdata(path, COLUMNS)
    res = []
    for k in range(ncodes):
        a, b = seg_window(k, n0, ns, n)
        wi = (t >= a - 1e-12) & (t <= b + T / 8)
        wq = (t >= a + UI - 1e-12) & (t <= b + UI + T / 8)
        both = (t >= a - 1e-12) & (t <= b + UI + T / 8)
        win = dccmeas.windows(t[both], vi[both], vq[both], min_cycles=n - 1)
        wd = dccmeas.window_duties([win[f"window{j}_ps"] for j in range(4)])
        res.append(dict(duty_i=dccmeas.duty(t[wi], vi[wi], min_periods=n - 1),
                        duty_q=dccmeas.duty(t[wq], vq[wq], min_periods=n - 1),
                        skew_ps=win["iq_skew_ps"],
                        **{f"window{j}_ps": win[f"window{j}_ps"] for j in range(4)},
                        win_duty_i=wd["duty_i"], win_duty_q=wd["duty_q"],
                        avg_i_mv=1e3 * dccmeas.average(t[wi], li[wi]),
                        avg_q_mv=1e3 * dccmeas.average(t[wq], lq[wq]),
                        pins_avg_i_mv=1e3 * dccmeas.average(t[wi], vi[wi]),
                        pins_avg_q_mv=1e3 * dccmeas.average(t[wq], vq[wq]),
                        cm=float(np.mean(cm[wi])), cm_pins=float(np.mean(cm_pins[wi]))))
    return res


def run_path(header: str, netlist: str, vdd: float, vcc: float, duty_in: float, codes,
             run_dir: Path, name: str, loads: str = "estimated", n0: int = N0, ns: int = NS,
             n: int = N, tmax: float = TMAX, soft: float | None = SOFT,
             amp: float = clocksrc.AMP, op_code: int | None = OP_CODE) -> list[dict]:
    """Write and run path_deck in run_dir; measure_path's figures per code pair."""
    codes = _check_codes(codes)
    run_dir = Path(run_dir)
    spicekit.run(path_deck(header, netlist, vdd, vcc, duty_in, codes, f"{name}.txt", loads,
                           n0, ns, n, tmax, soft, amp, op_code), run_dir, name=name)
    return measure_path(run_dir / f"{name}.txt", len(codes), n0, ns, n)


def _parse_codes(text: str) -> tuple[int, int]:
    try:
        vals = [int(x) for x in text.split(",")]
    except ValueError as exc:
        raise ValueError(f"codes must be two integers CI,CQ, not {text!r}") from exc
    if len(vals) != 2:
        raise ValueError(f"codes must be two integers CI,CQ, not {text!r}")
    return _check_codes([tuple(vals)])[0]


def steady(res: list[dict]) -> dict:
    """The figures of a run of one code pair cut into segments: means over the
    segments (equal lengths), and the drift of each duty from the first segment to the
    last."""
    if not res:
        raise ValueError("no segment to average")
    keys = ("duty_i", "duty_q", "skew_ps", "window0_ps", "window1_ps", "window2_ps",
            "window3_ps", "win_duty_i", "win_duty_q", "avg_i_mv", "avg_q_mv")
    out = {k: float(np.mean([r[k] for r in res])) for k in keys}
    for k in ("duty_i", "duty_q", "win_duty_i", "win_duty_q"):
        out[f"drift_{k}"] = res[-1][k] - res[0][k]
    return out


def sample_header(corner: str, seed: int) -> str:
    """The corner's header (benches/spicekit.py) as signoff writes it for a mismatch
    sample: the MOS, resistor, capacitor and HBT libraries' mismatch sections and
    `.option seed=SEED`."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"a sample's seed is a positive integer, not {seed!r}")
    out = []
    for line in spicekit.header(corner).splitlines():
        if line.startswith(".lib") and any(f"{lib}.lib" in line for lib in (
                "cornerMOSlv", "cornerMOShv", "cornerRES", "cornerCAP", "cornerHBT")):
            line += "_mismatch"
        out.append(line)
    out.insert(1, f".option seed={seed}")
    return "\n".join(out) + "\n"


def draws_main(corner: str, seeds_text: str, header_file: str | None, dir_: str | None) -> int:
    """--draws: for each seed, the drawn parameter of every kit device of the duty
    flow's decks (the clock-path deck with both loads, the comparator-offset deck)
    against the same device in the lane deck (benches/lane.py's deck of the same
    header and netlist, parsed only). Prints the counts, a few devices, cpu_s; exits 1
    when a value differs or a deck is not in the lane's order."""
    import lane                      # benches/lane.py: its deck, the lane's cells
    import strongarm_tran            # benches/strongarm_tran.py: the offset deck
    try:
        seeds = [int(x) for x in seeds_text.split(",")]
        if header_file and len(seeds) != 1:
            raise ValueError("--header goes with one seed")
        c = spicekit.corner(corner)
        netlist = "\n".join(spicekit.leaf_netlist(cell, ROOT / "build" / "cells").read_text()
                            for cell in lane.CELLS)
        base = Path(dir_) if dir_ else ROOT / "build" / "work" / "clkpath" / f"draws_{corner}"
        bad = 0
        for seed in seeds:
            header = Path(header_file).read_text() if header_file else sample_header(corner, seed)
            lane_text = lane.deck(header, netlist, 0, 5, 32, 32, 0, base / f"seed{seed}", c["vdd"],
                                  duty_in=50.0)
            decks = {"path": path_deck(header, netlist, c["vdd"], c["vcc"], 50.0, [(32, 32)],
                                       "o.txt"),
                     "path_lane_loads": path_deck(header, netlist, c["vdd"], c["vcc"], 50.0,
                                                  [(32, 32)], "o.txt", "lane"),
                     "offset": strongarm_tran.offset_deck(header, netlist, 1.3, c["vdd"], "o.txt",
                                                          npairs=2)}
            res = compare_draws(lane_text, decks, netlist, base / f"seed{seed}")
            print(f"# draws corner {corner} seed {seed}: each deck's kit devices against the "
                  "lane deck's (drawn area, delvto, nsmm_rsh or scale)")
            for name, r in res.items():
                print(f"seed{seed}_{name}_devices = {len(r['rows'])}")
                print(f"seed{seed}_{name}_unequal = {r['unequal']}")
                bad += r["unequal"]
                for d, ld, a, b in r["rows"][:: max(1, len(r["rows"]) // 6)]:
                    print(f"#   {d} {a:.9g}   lane {ld} {b:.9g}")
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"clkpath: {exc}", file=sys.stderr)
        return 1
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ch.ru_utime + ch.ru_stime:.1f}")
    return 1 if bad else 0


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="by hand only (signoff sets SIGNOFF_*)")
    ap.add_argument("--duty-in", type=float, default=50.0)
    ap.add_argument("--codes", default="32,32", help="the code pair CI,CQ")
    ap.add_argument("--loads", default="lane", choices=LOADS)
    ap.add_argument("--settle", type=int, default=SETTLE, help="cycles before the first measured one")
    ap.add_argument("--segments", type=int, default=SEGMENTS, help="measured segments")
    ap.add_argument("--measured", type=int, default=MEASURED, help="cycles measured a segment")
    ap.add_argument("--emf-mv", type=float, default=clocksrc.AMP * 1e3,
                    help="EMF amplitude a pin, mV (the bench's +-300; the lane of run C had +-150)")
    ap.add_argument("--dir", help="run folder (by hand)")
    ap.add_argument("--draws", metavar="SEEDS",
                    help="in place of the bench: compare the drawn mismatch of the duty "
                    "flow's decks with the lane deck's at these seeds (commas between)")
    ap.add_argument("--header", metavar="FILE",
                    help="with --draws and one seed: a sample's header as signoff writes it "
                    "(its seed is the file's own) in place of sample_header()")
    args = ap.parse_args()
    if args.draws:
        return draws_main(args.corner, args.draws, args.header, args.dir)
    try:
        if args.settle < 2 or args.segments < 1 or args.measured < 3:
            raise ValueError("give at least 2 settling cycles, 1 segment and 3 measured cycles")
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
            vdd = float(os.environ["SIGNOFF_VDD"])
            vcc = float(os.environ["SIGNOFF_VCC"])
            duty_in = float(os.environ.get("SIGNOFF_DUTY_IN") or args.duty_in)
            code = _parse_codes(os.environ.get("SIGNOFF_CODES") or args.codes)
            corner = os.environ.get("SIGNOFF_CORNER", "?")
        else:
            c = spicekit.corner(args.corner)
            header = spicekit.header(args.corner)
            parts = []
            for cell in CELLS[args.loads]:
                p = ROOT / "build" / "cells" / f"{cell}.spice"
                if not p.is_file():
                    raise ValueError(f"{p} is missing: run `make netlists`")
                parts.append(p.read_text())
            netlist = "\n".join(parts)
            vdd, vcc, duty_in = c["vdd"], c["vcc"], args.duty_in
            code = _parse_codes(args.codes)
            corner = args.corner
            run_dir = Path(args.dir) if args.dir else (
                ROOT / "build" / "work" / "clkpath" /
                f"{corner}_{duty_in:g}_{code[0]}_{code[1]}_{args.loads}_{args.emf_mv:g}")
        # one code pair over `segments` segments: the code pins do not change, so the
        # segments are consecutive slices of one steady clock
        res = run_path(header, netlist, vdd, vcc, duty_in, [code] * args.segments, run_dir,
                       "clkpath", args.loads, n0=args.settle, ns=0, n=args.measured,
                       amp=args.emf_mv * 1e-3)
        fig = steady(res)
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"clkpath: {exc}", file=sys.stderr)
        return 1
    me = resource.getrusage(resource.RUSAGE_SELF)
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = seg_window(0, args.settle, 0, args.measured)[0]
    t1 = seg_window(args.segments - 1, args.settle, 0, args.measured)[1]
    print(f"# clkpath corner {corner}, duty_in {duty_in:g} %, codes {code[0]} / {code[1]}, "
          f"{args.loads} loads, EMF +-{args.emf_mv:g} mV a pin, schematic netlists; "
          f"measured {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns")
    print(f"duty_i_pct = {fig['duty_i']:.4f}")
    print(f"duty_q_pct = {fig['duty_q']:.4f}")
    print(f"skew_ps = {fig['skew_ps']:.3f}")
    for j in range(4):
        print(f"window{j}_ps = {fig[f'window{j}_ps']:.2f}")
    print(f"win_duty_i_pct = {fig['win_duty_i']:.4f}")
    print(f"win_duty_q_pct = {fig['win_duty_q']:.4f}")
    print(f"win_duty_error_pct = {max(abs(fig['win_duty_i'] - 50), abs(fig['win_duty_q'] - 50)):.4f}")
    print(f"duty_error_pct = {max(abs(fig['duty_i'] - 50), abs(fig['duty_q'] - 50)):.4f}")
    for k in ("duty_i", "duty_q"):
        print(f"drift_{k}_pct = {fig[f'drift_{k}']:.4f}")
    print(f"avg_i_mv = {fig['avg_i_mv']:.3f}")
    print(f"avg_q_mv = {fig['avg_q_mv']:.3f}")
    print(f"cpu_s = {me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
