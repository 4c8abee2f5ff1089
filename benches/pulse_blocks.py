"""Block runs of the statistical-eye model: per-tap, per-unit far-end pulse responses.

Three ngspice runs per corner, each on one thread, on the corner's models and the
netlists given (under signoff: the drawn ffe_driver and pad_esd as their extractions,
the other leaf cells as schematics with their estimated wire loads; by hand the same,
spicekit.leaf_netlist). Runs 1 and 2a are under KLU with a start hint for the bias
lines (_solver); their operating points are the circuit's own:

1. Transient, the taps' pulses (transistors). The output path as qc_tx has it, fed
   and loaded by its real neighbours:
   * bias: bias_gen from a 50 uA reference with 1 Mohm across it (as the lane feeds
     it), en high through 1 kohm from vdd; vb_clk feeds the clock buffers, vb_dat the
     latches, vb_drv the carving multiplexers and the driver (as in qc_tx).
   * clocks: I and Q at 2.5 GHz, Q 100 ps after I, 50 % duty, 25 ps 10-90 % edges, at
     L1 levels (vcc, vcc - 0.3 V) from 50 ohm per pin into two first-rank cml_buf
     (standing for xbi0 / xbq0 of clk_tree, which dcc_corr drives), whose L2 outputs
     drive two cml_buf each as in clk_tree: one to the three carve_mux4's clock
     inputs, one to the latches' clocks (the divider, on the I one in clk_tree, is not
     in this deck).
   * data: each of the 12 carve_mux4 data inputs (3 taps x 4 windows) is driven by a
     real cml_latch on the phase that drives it in retime_taps (input k on phi(k+2):
     its output changes 200 ps before window k opens); the latches' D inputs come from
     PWL sources at L1 levels through 750 ohm (a latch's load resistor) with 25 ps
     10-90 % edges.
   * the three carve_mux4 (pre, main, post), ffe_driver with the codes REF_PRE /
     REF_POST on its static pins through 1 kohm from vdd or vss, pad_esd on txp and txn,
     and the far end's load placed at the pads: 50 ohm per side to vcc and 180 fF per
     side (as the near-end bench loads the driver).
   Every tap sends 0 except for one isolated 1 at a time: main (window 3), pre (window
   1), post (window 3), SPACING UI apart. Each record, from REC_BEFORE UI before the
   symbol's slot (when its latch changes) to SPACING - REC_BEFORE UI after it, is
   (v(t) - v_0(t)) / 2 / units, the tap's response at the pads per unit to a +-1
   symbol, where v_0 is the pads' differential voltage while every tap sends 0 (the
   clock period before the first latch changes, repeated: the clocks' feed-through is
   periodic). The three records come at 8, 2 and 6 units (main, pre, post at codes
   REF_PRE 2, REF_POST 6): the spread of their per-unit peaks is the linearity figure.
2. AC, the driver's output impedance (transistors at their operating point): ffe_driver
   with pad_esd on both pads and its own bias_gen, tap inputs held at L1 (all sending 0)
   through carve_mux4's loads (60.5 ohm main, 121 ohm pre and post), the same codes and run 1's load; a
   differential AC current of 1 A at the pads gives z_pads(f).
3. AC, the channels (ideal elements only): channel14 and channel18 from a 1 V
   differential source into 50 ohm per side and 180 fF per side: the voltage transfer
   h_v(f) and the input admittance y_in(f), on the bins of an FFT of N_FFT points at
   1 ps up to F_MAX, and at DC (taken at 1 kHz).

The driver's units are current sources (collector outputs) behind the output
admittance that run 2 measures, so a unit current that gives V_pads(f) in run 1's
load gives V_far(f) = V_pads(f) R(f) over a channel, R = h_v (Y_o + Y_L) / (Y_o + y_in)
(transfer_ratio). The far-end per-unit response of a tap is irfft(rfft(record) x R)
over a frame of N_FFT points (655 UI). The channel's delay and tail thus need no
transistor time: a transient long enough for them (about 5 ns per pulse) would cost
several times the budget of the block runs (docs/failures/model-block-run-cost.md).

The ISI record (record_end), per channel: the cursor c is the main tap's per-unit peak
at the far end; the record ends at the first whole UI after the cursor from whose
start on, to half the frame, no tap's per-unit response reaches TAIL_MAX = 0.1 % of c.
Its tail ratio (printed) is the largest |g| of any tap over the record's last UI
against c. The lossy channels' tails fall slowly (the largest |g| of any tap over
one UI against c, 14 dB at tt: 0.22 % 40 UI after the cursor, 0.107 % at 60 UI,
0.027 % at 160 UI, 0.012 % at 300 UI; 18 dB: 0.30, 0.17, 0.044, 0.021 %: this
arithmetic by hand on the block runs of `signoff sim signoff/quadcarve.toml model
--corner tt --samples 0`), so a frame much shorter than the tail wraps it onto the
record: with the former 16,384-point frame (164 UI) and records to 62 UI after the
slot (40 UI after the cursor) the eye at 1e-12 over 14 dB came out 154.4 mV, on this
frame with the same record 156.2 mV (codes 0 / 5, the same block runs). What the
rule still leaves out, the eye against the record's length, and the cost:
docs/failures/model-isi-record-tail.md.

What it assumes: the units' current does not depend on the load, and the responses
measured at codes 2 / 6 scale with the units at other codes. benches/pulse_check.py
checks both on one corner: 40 PRBS7 bits at codes 0 / 5 through the same transistor
blocks and channel14 in one transient against the model's superposition. With the
record rule above (python3 benches/pulse_check.py --corner tt, this code and the
present cells): 306.7 mV peak-to-peak on transistors, 312.6 mV from the model, 4.03 mV
rms and 8.80 mV at most apart about a mean of -4.57 mV (the long run of 0s before the
bits, whose tail beyond the record the model leaves out); 134 CPU s for the transient.
With the former records (to 62 UI after the slot) and an earlier carve_mux4: at tt
304.7 against 311.6 mV, 3.35 mV rms and 7.9 mV at most apart about -7.7 mV; at
ss_cold 316.4 against 322.5 mV, 3.42 mV rms and 8.5 mV at most about -7.7 mV. The row model_agreement compares the model with
the lane's transistor eye at every corner. It also assumes that the responses are the
same in each carve window (window 0 against window 1 of the main tap: 0.2 % of the peak and
2 ps apart at tt in a first run of this bench); the symbol's response starts no more
than REC_BEFORE UI before its slot and has settled SPACING - REC_BEFORE UI after it at
the pads (settle_pct: the largest value in a record's last UI against its peak).

A failed simulation, a missing file or a response that cannot be read raises
(spicekit.SpiceError or ValueError).
"""
from __future__ import annotations

import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
if str(HERE) not in sys.path:
    sys.path.insert(0, str(HERE))

import spicekit  # noqa: E402
import lanemeas  # noqa: E402

UI = 100e-12
PERIOD = 4 * UI
RAMP = 25e-12 / 0.8          # linear ramp whose 10-90 % time is 25 ps
T0 = 0.5e-9                  # first rising crossing of I at the sources
FIRST_SLOT = 7               # output slot (from T0) of the first isolated bit
SPACING = 6                  # UI between isolated bits: a pad pulse settles within 3 UI of its slot
TAIL = 10e-12                # simulated past the end of the last record
T_MAX_STEP = 4e-12           # largest time step: 2 ps gave the same figures within 0.5 %
                             # at tt (bits eye 209.8 against 210.6 mV) for 60 % more steps
DT = 1e-12                   # grid of the responses
N_FFT = 65536                # 65.5 ns (655 UI) at 1 ps: the far-end frame and the AC grid
F_MAX = 100e9                # highest frequency of the AC run
REC_BEFORE = 2               # UI of each near-end record before its slot (the latch changes then)
DRIVER_AC_PER_DECADE = 20    # points per decade of the driver's AC run (a smooth impedance)
REF_PRE, REF_POST = 2, 6     # codes of the block runs: 2, 8 and 6 units on pre, main, post
TAIL_MAX = 1e-3              # the ISI record ends where its tail is under 0.1 % of the cursor
SETTLE_MAX = 0.05             # largest value in a record's last UI, against its peak
BIAS_HINT = 0.8             # V, start hint for vb_clk, vb_dat, vb_drv (0.81 to 0.91 V at
                            # the four corners' operating points)
TAPS = ("pre", "main", "post")
UNITS = 16
CELLS = ["bias_gen", "cml_buf", "cml_latch", "carve_mux4", "ffe_driver", "pad_esd"]
CHANNELS = {"ch14": ("channel14", "build/channel/channel14.spice"),
            "ch18": ("channel18", "build/channel/channel18.spice")}
# latch clock of carve input k: phi(k+2); phi0 = I, phi1 = Q, phi2 = Ib, phi3 = Qb
LATCH_CLOCK = {0: ("rin", "rip"), 1: ("rqn", "rqp"), 2: ("rip", "rin"), 3: ("rqp", "rqn")}


def units(pre: int, post: int) -> dict[str, int]:
    """Driver units per tap for the codes pre, post (each 0..8, pre + post <= 8 is not
    required by the driver; its decoder saturates each code at 8), main the rest."""
    for name, c in (("pre", pre), ("post", post)):
        if isinstance(c, bool) or not isinstance(c, (int, np.integer)) or not 0 <= c <= 8:
            raise ValueError(f"ffe_{name} must be an integer 0..8, not {c!r}")
    return {"pre": int(pre), "main": UNITS - int(pre) - int(post), "post": int(post)}


@dataclass
class Blocks:
    """What the block runs of one corner measured.

    near[tap]: near-end per-unit response (V per unit, for a +-1 symbol) on t_near.
    t[channel]: time from the output slot of the symbol (s), on the DT grid, to the
    end of that channel's ISI record (record_end).
    far[channel][tap]: far-end per-unit response on t[channel].
    record_ui[channel]: UI of the record after the cursor; tail_ratio[channel]: its
    tail against the cursor (record_end).
    """
    t_near: np.ndarray
    near: dict[str, np.ndarray]
    t: dict[str, np.ndarray] = field(default_factory=dict)
    far: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)
    record_ui: dict[str, int] = field(default_factory=dict)
    tail_ratio: dict[str, float] = field(default_factory=dict)
    cpu_s: float = 0.0
    ripple_mv: float = 0.0
    settle_pct: float = 0.0
    linearity_pct: float = 0.0
    ratio_dc: dict[str, float] = field(default_factory=dict)


def plan() -> list[tuple[str, int]]:
    """(tap, output slot from T0) of each isolated bit, in the order sent: main, pre,
    post, SPACING UI apart from FIRST_SLOT on (so in windows 3, 0 and 1)."""
    return [(tap, FIRST_SLOT + i * SPACING) for i, tap in enumerate(("main", "pre", "post"))]


def _pwl(points: list[tuple[float, float]]) -> str:
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


def _codes(pre: int, post: int, suffix: str = "") -> list[str]:
    lines = []
    therm = {"pre": spicekit.thermometer(pre, "pre"), "post": spicekit.thermometer(post, "post")}
    for b in range(8):
        for name in ("pre", "post"):
            src = "vdd" if therm[name][b] else "0"
            lines.append(f"rk{name}{b}{suffix} ffe_{name}{b}{suffix} {src} 1k")
    return lines


def _solver() -> list[str]:
    """KLU, with a start hint for the three bias lines (BIAS_HINT).

    The hint is a .nodeset: ngspice first solves with those nodes held near the value
    given, then releases them and solves again, so the operating point is the
    circuit's own (at ss_hot vb_drv 0.8106 V and iref 1.5365 V under KLU with the
    hint, 0.8106 V and 1.5365 V under Sparse 1.3 without it; build/work runs of this
    deck with the extracted driver). Without it, KLU's first Newton steps from 0 V
    find bias_gen's start-up off and its matrix singular (QDI) at ss_hot
    (docs/failures/model-block-run-klu.md)."""
    return [".option klu",
            "* start hint for the bias lines: the operating point is solved again without it",
            ".nodeset " + " ".join(f"v({n})={BIAS_HINT:g}" for n in ("vb_clk", "vb_dat", "vb_drv"))]


def _driver(suffix: str) -> list[str]:
    s = suffix
    return [f"xdrv{s} prep{s} pren{s} mainp{s} mainn{s} postp{s} postn{s}",
            "+ " + " ".join(f"ffe_pre{b}{s}" for b in range(8)),
            "+ " + " ".join(f"ffe_post{b}{s}" for b in range(8)),
            f"+ txp{s} txn{s} vb_drv{s} vcc vdd 0 ffe_driver",
            f"xpadp{s} txp{s} vcc 0 pad_esd", f"xpadn{s} txn{s} vcc 0 pad_esd",
            # the carve-to-driver route, 20 fF per net (spice/qc_tx.spice)
            *[f"cwt{n}{s} {n}{s} 0 20f" for n in ("prep", "pren", "mainp", "mainn", "postp", "postn")]]


def transient_deck(header: str, netlist: str, esd: str, vcc: float,
                   out: Path) -> tuple[str, float]:
    """The deck of run 1 and its stop time."""
    slots = plan()
    t_stop = T0 + (slots[-1][1] + SPACING - REC_BEFORE) * UI + TAIL
    lo, hi = vcc - 0.3, vcc                    # L1 levels of the clock sources
    lines = [f"* model block run 1: taps, driver, pads into 50 ohm and 180 fF per side; "
             f"ffe_pre {REF_PRE} ffe_post {REF_POST}",
             header.rstrip(), esd.rstrip(), netlist.rstrip(),
             "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vterm vterm 0 {vcc}",
             "* ---- bias: 50 uA reference with 1 Mohm across it, en high through 1 kohm",
             "iref vcc iref 50u", "rref vcc iref 1meg", "ren en vdd 1k",
             "xbias iref en vb_clk vb_dat vb_drv vcc 0 bias_gen",
             "* ---- I and Q at L1 levels from 50 ohm per pin, into the first-rank buffers, whose",
             "* L2 outputs feed the clock tree's second rank as dcc_corr feeds the first"]
    for name, t_rise in (("i", T0), ("q", T0 + UI)):
        td = t_rise - RAMP / 2 - PERIOD
        pw = PERIOD / 2 - RAMP
        lines += [f"v{name}p s{name}p 0 pulse({lo:.4f} {hi:.4f} {td:.5e} {RAMP:.5e} {RAMP:.5e} "
                  f"{pw:.5e} {PERIOD:.5e})",
                  f"v{name}n s{name}n 0 pulse({hi:.4f} {lo:.4f} {td:.5e} {RAMP:.5e} {RAMP:.5e} "
                  f"{pw:.5e} {PERIOD:.5e})",
                  f"r{name}p s{name}p k{name}p 50", f"r{name}n s{name}n k{name}n 50"]
    lines += ["xbi0 kip kin i0p i0n vb_clk vcc 0 cml_buf",
              "xbq0 kqp kqn q0p q0n vb_clk vcc 0 cml_buf",
              "xbic i0p i0n cip cin vb_clk vcc 0 cml_buf",
              "xbir i0p i0n rip rin vb_clk vcc 0 cml_buf",
              "xbqc q0p q0n cqp cqn vb_clk vcc 0 cml_buf",
              "xbqr q0p q0n rqp rqn vb_clk vcc 0 cml_buf",
              "* the divider hangs on the I retiming buffer as in spice/clk_tree.spice (its two latch",
              "* clock pairs are not in this deck); I and Q each drive two buffers",
              "* ---- data: a cml_latch per carve input, D from L1 sources through 750 ohm"]
    for tap in TAPS:
        for k in range(4):
            mine = [n for (tp, n) in slots if tp == tap and n % 4 == k]
            # D of input k changes 3 UI before its slot's window opens (100 ps before
            # its latch opens on phi(k+2)) and back one period later.
            p_pts, n_pts = [(0.0, -0.3)], [(0.0, 0.0)]
            for n in mine:
                t_a = T0 + (n - 3) * UI
                t_b = t_a + PERIOD
                p_pts += [(t_a - RAMP / 2, -0.3), (t_a + RAMP / 2, 0.0),
                          (t_b - RAMP / 2, 0.0), (t_b + RAMP / 2, -0.3)]
                n_pts += [(t_a - RAMP / 2, 0.0), (t_a + RAMP / 2, -0.3),
                          (t_b - RAMP / 2, -0.3), (t_b + RAMP / 2, 0.0)]
            ckp, ckn = LATCH_CLOCK[k]
            lines += [f"vd{tap}{k}p sd{tap}{k}p vcc pwl({_pwl(p_pts)})",
                      f"vd{tap}{k}n sd{tap}{k}n vcc pwl({_pwl(n_pts)})",
                      f"rd{tap}{k}p sd{tap}{k}p dd{tap}{k}p 750",
                      f"rd{tap}{k}n sd{tap}{k}n dd{tap}{k}n 750",
                      f"xl{tap}{k} dd{tap}{k}p dd{tap}{k}n {ckp} {ckn} {tap}{k}p {tap}{k}n "
                      f"vb_dat vcc 0 cml_latch"]
        ins = " ".join(f"{tap}{k}p {tap}{k}n" for k in range(4))
        lines.append(f"xc{tap} {ins} cip cin cqp cqn {tap}p {tap}n {tap+'p '+tap+'n' if tap == 'main' else 'vcc vcc'} vb_drv {'vbl' + tap + ' ' + ('vbl' + tap if tap == 'main' else '0')} vcc 0 carve_mux4")
    lines.append("* ---- driver codes on the static pins through 1 kohm from vdd or vss")
    lines += _codes(REF_PRE, REF_POST)
    lines += _driver("")
    lines += ["* ---- load: the far end's 50 ohm per side to vcc and 180 fF per side, at the pads",
              "rtp txp vterm 50", "rtn txn vterm 50", "cfp txp 0 180f", "cfn txn 0 180f",
              ".option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5"]
    lines += _solver()
    lines += [".control", "set num_threads=1",
              f"tran {T_MAX_STEP / 2:.3e} {t_stop:.5e} 0 {T_MAX_STEP:.3e}",
              "rusage totiter traniter trantime",
              f"wrdata {out} v(txp) v(txn)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", t_stop


def ac_points() -> tuple[float, int]:
    """(frequency step, number of points) of the channels' AC grid: the FFT's bins up
    to F_MAX."""
    df = 1.0 / (N_FFT * DT)
    return df, int(F_MAX // df)


def driver_ac_deck(header: str, netlist: str, esd: str, out_dc: Path, out_ac: Path) -> str:
    """Run 2a: ffe_driver and pads into run 1's load, 1 A differential AC at the pads
    (transistors at their operating point): the output admittance."""
    lines = ["* model block run 2a: driver and pads, AC impedance at the pads",
             header.rstrip(), esd.rstrip(), netlist.rstrip(),
             "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vterm vterm 0 {vcc}", "vl1 l1 0 {vcc}",
             "iref vcc iref 50u", "rref vcc iref 1meg", "ren en vdd 1k",
             "xbias iref en vb_clk vb_dat vb_drv vcc 0 bias_gen",
             "* tap inputs at L1, all sending 0, through carve_mux4's loads: 60.5 ohm for main,",
             "* 121 ohm for pre and post (their strap, spice/qc_tx.spice)"]
    for tap in TAPS:
        r = 60.5 if tap == "main" else 121
        lines += [f"v{tap}p s{tap}p l1 -0.3", f"r{tap}p s{tap}p {tap}p {r:g}",
                  f"v{tap}n s{tap}n l1 0", f"r{tap}n s{tap}n {tap}n {r:g}"]
    lines += _codes(REF_PRE, REF_POST)
    lines += _driver("")
    lines += ["iinj txn txp dc 0 ac 1",
              "rtp txp vterm 50", "rtn txn vterm 50", "cfp txp 0 180f", "cfn txn 0 180f"]
    lines += _solver()
    lines += [".control", "set num_threads=1",
              "ac lin 1 1e3 1e3", f"wrdata {out_dc} v(txp) v(txn)",
              f"ac dec {DRIVER_AC_PER_DECADE} 1e6 {F_MAX:.4e}", f"wrdata {out_ac} v(txp) v(txn)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_ac_deck(out_dc: Path, out_ac: Path) -> str:
    """Run 2b: both channels (ideal elements only) from a 1 V differential AC source
    into the far end: voltage transfer and input admittance."""
    df, npts = ac_points()
    lines = ["* model block run 2b: channel14 and channel18, AC from a 1 V differential "
             "source into 50 ohm per side to vcc and 180 fF per side"]
    for _, path in CHANNELS.values():
        chan = ROOT / path
        if not chan.is_file():
            raise spicekit.SpiceError(f"{path} is missing: run `make channel`")
        lines.append(f".include {chan}")
    for s, (sub, _) in (("b", CHANNELS["ch14"]), ("c", CHANNELS["ch18"])):
        lines += [f"vp{s} inp{s} 0 dc 0 ac 0.5", f"vn{s} inn{s} 0 dc 0 ac 0.5 180",
                  f"xch{s} inp{s} inn{s} farp{s} farn{s} {sub}",
                  f"rtp{s} farp{s} 0 50", f"rtn{s} farn{s} 0 50",
                  f"cfp{s} farp{s} 0 180f", f"cfn{s} farn{s} 0 180f"]
    vecs = "v(farpb) v(farnb) i(vpb) v(farpc) v(farnc) i(vpc)"
    lines += [".control", "set num_threads=1",
              "ac lin 1 1e3 1e3", f"wrdata {out_dc} {vecs}",
              f"ac lin {npts} {df:.10e} {npts * df:.10e}", f"wrdata {out_ac} {vecs}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_complex(path: Path, names: list[str], npts: int | None = None) -> dict[str, np.ndarray]:
    """Complex vectors of an AC wrdata file (per vector: frequency, real, imaginary)."""
    try:
        rows = [l.split() for l in Path(path).read_text().splitlines() if l.strip()]
    except FileNotFoundError:
        raise ValueError(f"no AC output {path}") from None
    if not rows or (npts is not None and len(rows) != npts):
        raise ValueError(f"{path}: {len(rows)} rows, expected {npts}")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError:
        raise ValueError(f"{path}: a value is not a number, or rows differ in length") from None
    if data.ndim != 2 or data.shape[1] != 3 * len(names):
        raise ValueError(f"{path}: {data.shape} values, expected {3 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    out = {"f": data[:, 0]}
    for j, n in enumerate(names):
        if not np.array_equal(data[:, 3 * j], data[:, 0]):
            raise ValueError(f"{path}: the frequency column of {n} differs")
        out[n] = data[:, 3 * j + 1] + 1j * data[:, 3 * j + 2]
    return out


def transfer_ratio(f: np.ndarray, z_pads: np.ndarray, h_v: np.ndarray,
                   y_in: np.ndarray) -> np.ndarray:
    """R(f) = V_far / V_pads(run 1's load) for the same unit current.

    The driver and pads are a current source behind an output admittance Y_o;
    run 1's load is Y_L = (1/50 + j w 180 fF) / 2 (differential, per 1 A injected at
    txp and drawn from txn); z_pads = 1 / (Y_o + Y_L) is run 2a's impedance. Over a
    channel whose input admittance is y_in and voltage transfer h_v (run 2b):
    V_far = h_v / (Y_o + y_in), so R = h_v (Y_o + Y_L) / (Y_o + y_in).
    """
    w = 2 * np.pi * f
    y_l = (1 / 50.0 + 1j * w * 180e-15) / 2
    y_o = 1 / z_pads - y_l
    return h_v * (y_o + y_l) / (y_o + y_in)


def interp_complex(f_new: np.ndarray, f: np.ndarray, z: np.ndarray) -> np.ndarray:
    """z (smooth, on an increasing grid f) at f_new, magnitude and phase interpolated
    on log frequency; f_new must lie within f."""
    if f_new.min() < f.min() * (1 - 1e-9) or f_new.max() > f.max() * (1 + 1e-9):
        raise ValueError("the frequencies asked lie outside the driver's AC grid")
    lf, lnew = np.log(f), np.log(np.clip(f_new, f.min(), f.max()))
    mag = np.exp(np.interp(lnew, lf, np.log(np.abs(z))))
    ph = np.interp(lnew, lf, np.unwrap(np.angle(z)))
    return mag * np.exp(1j * ph)


def cpu_seconds_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def near_records(t: np.ndarray, v: np.ndarray, t_stop: float) -> tuple[np.ndarray, dict, float, float]:
    """Per-unit near-end records from run 1's pad voltage: (t_rel, {tap: g}, ripple V,
    settle fraction: the largest |g| over each record's last UI against its peak)."""
    grid = np.arange(0.0, t_stop, DT)
    if t[0] > 0 or t[-1] < grid[-1]:
        raise ValueError(f"run 1 covers {t[0]!r} to {t[-1]!r} s, not 0 to {t_stop!r} s")
    vg = np.interp(grid, t, v)
    nper = int(round(PERIOD / DT))
    i_q0 = int(round(T0 / DT))
    slots = plan()
    if T0 + PERIOD > T0 + (slots[0][1] - 3) * UI:
        raise ValueError("no whole clock period of quiet before the first isolated bit")
    base = vg[i_q0:i_q0 + nper]
    u = units(REF_PRE, REF_POST)
    nrec = SPACING * int(round(UI / DT))
    t_rel = (np.arange(nrec) - REC_BEFORE * int(round(UI / DT))) * DT
    recs, settle = {}, 0.0
    for tap, n in slots:
        i0 = int(round((T0 + (n - REC_BEFORE) * UI) / DT))
        idx = i0 + np.arange(nrec)
        if idx[-1] >= len(vg):
            raise ValueError(f"run 1 ends before the record of the {tap} tap")
        g = (vg[idx] - base[(idx - i_q0) % nper]) / 2.0 / u[tap]
        peak = float(np.max(np.abs(g)))
        if not peak > 0:
            raise ValueError(f"the {tap} tap's isolated bit gave no response at the pads")
        settle = max(settle, float(np.max(np.abs(g[-int(round(UI / DT)):]))) / peak)
        recs[tap] = g
    return t_rel, recs, float(base.max() - base.min()), settle


def to_far(t_rel: np.ndarray, g_near: np.ndarray, ratio: np.ndarray) -> np.ndarray:
    """A near-end record carried to the far end: irfft(rfft(record) x R), the record
    zero-padded to N_FFT points; ratio holds R at DC and the AC grid's points."""
    x = np.zeros(N_FFT)
    x[:len(g_near)] = g_near
    spec = np.fft.rfft(x)
    r = np.zeros(len(spec), dtype=complex)
    r[:len(ratio)] = ratio
    r[0] = ratio[0].real
    y = np.fft.irfft(spec * r, N_FFT)
    return y


def record_end(g: dict[str, np.ndarray], per_ui: int,
               tail_max: float = TAIL_MAX) -> tuple[int, int, float]:
    """The end of the ISI record by the rule of the module's docstring, on far-end
    per-unit responses g[tap] over one frame: (samples kept from the frame's start,
    whole UI of the record after the cursor, tail ratio over the record's last UI).

    Raises when a response is not 1-D and of one length, the main tap has no positive
    peak, or the tail does not fall under tail_max of the cursor within half the
    frame (from there on the frame's circular wrap would be read as tail)."""
    if not (isinstance(per_ui, (int, np.integer)) and per_ui >= 1):
        raise ValueError(f"per_ui must be a positive integer, not {per_ui!r}")
    if not 0 < tail_max < 1:
        raise ValueError(f"tail_max must lie in (0, 1), not {tail_max!r}")
    if "main" not in g:
        raise ValueError("the main tap's response is missing")
    arrs = [np.asarray(g[k], dtype=float) for k in g]
    n = arrs[0].size
    if any(a.ndim != 1 or a.size != n for a in arrs) or n < 4 * per_ui:
        raise ValueError("the responses must be 1-D arrays of one length, at least 4 UI")
    if not all(np.all(np.isfinite(a)) for a in arrs):
        raise ValueError("a response holds NaN or infinite values")
    main = np.asarray(g["main"], dtype=float)
    i_c = int(np.argmax(main))
    c = float(main[i_c])
    if not c > 0:
        raise ValueError("the main tap's far-end response has no positive peak")
    half = n // 2
    if i_c >= half - per_ui:
        raise ValueError("the cursor lies in the second half of the frame")
    a = np.max(np.abs(np.vstack(arrs)), axis=0)[:half]
    over = np.nonzero(a[i_c:] >= tail_max * c)[0]
    last = int(over[-1])                   # from the cursor, the last sample at or over
    k_ui = last // per_ui + 2              # its UI is the record's last but one
    end = i_c + k_ui * per_ui
    if end > half:
        raise ValueError(f"the far-end tail stays at or above {100 * tail_max:g} % of the "
                         f"cursor to {last / per_ui:.0f} UI after it, past half the "
                         f"{n / per_ui:.0f} UI frame")
    tail = float(a[end - per_ui:end].max()) / c
    return end, k_ui, tail


def run(header: str, netlist: str, vcc: float, run_dir: Path) -> Blocks:
    """Both block runs in run_dir; the near-end and far-end per-unit responses."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    esd = "" if "sg13g2_esd.lib" in header or "sg13g2_esd.lib" in netlist \
        else spicekit.esd_include()
    cpu0 = cpu_seconds_children()
    out_tr = run_dir / "pulses.txt"
    text, t_stop = transient_deck(header, netlist, esd, vcc, out_tr)
    spicekit.run(text, run_dir, name="pulses", timeout_s=3600)
    d_dc, d_ac = run_dir / "drv_dc.txt", run_dir / "drv_ac.txt"
    spicekit.run(driver_ac_deck(header, netlist, esd, d_dc, d_ac), run_dir, name="driver_ac",
                 timeout_s=3600)
    c_dc, c_ac = run_dir / "ch_dc.txt", run_dir / "ch_ac.txt"
    spicekit.run(channel_ac_deck(c_dc, c_ac), run_dir, name="channel_ac", timeout_s=3600)
    cpu = cpu_seconds_children() - cpu0

    w = lanemeas.read_wrdata(out_tr, ["txp", "txn"])
    t_rel, near, ripple, settle = near_records(w["time"], w["txp"] - w["txn"], t_stop)
    if settle > SETTLE_MAX:
        raise ValueError(f"a pad pulse has not settled within its record: {100 * settle:.1f} % "
                         f"of its peak in the record's last UI (at most {100 * SETTLE_MAX:g} %): "
                         f"the far-end response would be cut short")
    df, npts = ac_points()
    f = np.concatenate([[1e3], df * np.arange(1, npts + 1)])
    drv = {k: read_complex(p, ["txp", "txn"]) for k, p in (("dc", d_dc), ("ac", d_ac))}
    f_drv = np.concatenate([drv["dc"]["f"], drv["ac"]["f"]])
    z_drv = np.concatenate([drv["dc"]["txp"] - drv["dc"]["txn"],
                            drv["ac"]["txp"] - drv["ac"]["txn"]])
    z_pads = interp_complex(f, f_drv, z_drv)
    names = ["farpb", "farnb", "ivpb", "farpc", "farnc", "ivpc"]
    chd = read_complex(c_dc, names, 1)
    cha = read_complex(c_ac, names, npts)
    if not np.allclose(cha["f"], f[1:], rtol=1e-6):
        raise ValueError(f"{c_ac}: the frequencies are not the FFT grid")
    per_ui = int(round(UI / DT))
    res = Blocks(t_near=t_rel, near=near, cpu_s=cpu, ripple_mv=1e3 * ripple,
                 settle_pct=100 * settle)
    for ch, s in (("ch14", "b"), ("ch18", "c")):
        h_v = np.concatenate([chd[f"farp{s}"] - chd[f"farn{s}"], cha[f"farp{s}"] - cha[f"farn{s}"]])
        # i(v) is the current into the source's + terminal: the channel draws -i
        y_in = -np.concatenate([chd[f"ivp{s}"], cha[f"ivp{s}"]])
        ratio = transfer_ratio(f, z_pads, h_v, y_in)
        res.ratio_dc[ch] = float(ratio[0].real)
        frame = {tap: to_far(t_rel, near[tap], ratio) for tap in TAPS}
        end, k_ui, tail = record_end(frame, per_ui)
        res.t[ch] = t_rel[0] + np.arange(end) * DT
        res.far[ch] = {tap: frame[tap][:end] for tap in TAPS}
        res.record_ui[ch], res.tail_ratio[ch] = k_ui, tail
    # linearity: the per-unit peaks of the two inverted taps (REF_PRE and REF_POST
    # units, the same circuit) and of the main tap (the rest)
    peaks = {tap: float(np.max(np.abs(near[tap]))) for tap in TAPS}
    res.linearity_pct = 100 * (max(peaks.values()) - min(peaks.values())) / peaks["main"]
    return res
