"""The lane bench: PRBS7 at 10 Gb/s through the whole transistor-level transmitter,
its pads and the 14 dB channel, compared bit by bit at the far end.

It writes one plain ngspice deck and runs it on one thread:
  * the corner's model lines and the listed leaf cells: from signoff
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) when signoff runs it, or from
    benches/spicekit.py and build/cells/ for `--corner` (make lane);
  * the hand-written SPICE levels in spice/ (qc_tx and what is under it);
  * the channel from channel/ (build/channel/channel14.spice).
Before that deck it runs the statistical-eye model's block runs (benches/model.py,
trained_lane_model: the FFE codes come from the tap training, the far-end partner of
model/partner.py driving the real logic's coefficient-update port in Icarus,
benches/trainloop.py, on the model's far-end signal; not from the model's full
search, whose codes are printed beside them), the duty-correction flow (benches/dcc.py: the
real logic's duty loop in Icarus around the corrector and detector measured on
transistors, at a 50 % input duty) and the capture run (benches/capture_run.py: the
capture path on transistors read as the logic's sequencer reads cap_late): the lane
uses the codes and the capture phase that the logic found, as the specification asks.
Benches share no results: each lane run makes its own block runs. cpu_s counts all of
them; cpu_lane_s the lane deck alone.

Sources (bench parts, not the IP; the bench adds no transistor):
  * I and Q (clocks(), the one place they are made, from benches/clocksrc.py, the
    bench clocks of benches/dcc.py too): 2.5 GHz, Q 100 ps after I, each pin from
    50 ohm around vcc - 0.3 V, EMF +-300 mV a pin (600 mVppd differential at clk_in's
    terminated pins), the first five harmonics of a trapezoid with 31 ps ramps: real
    edges with no breakpoints. Input duty clocksrc.lane_duty(corner): 50 % at tt and
    its mismatch samples, 45 % at ss_hot and ff_cold, 55 % at ss_cold; the duty flow
    finds its codes from the same start. I rises through its mid level at
    T_I_RISE + k 400 ps.
  * iref: 50 uA into the pin from vcc, with 1 Mohm across the source.
  * ser_d[31:0]: the logic's output flops, as a PRBS7 word generator in XSPICE
    digital parts (seven d_dff holding the last seven bits sent, XOR trees for the
    32 bits of the word and the next state) clocked by the IP's own clk312 through
    an adc_bridge at vdd/2, 120 ps clock to q; each bit leaves through a dac_bridge
    with 60 ps edges and 1 kohm into its pin; 60 fF on clk312 for the logic's clock
    pins. Word 0 stands on ser_d from the start; the k-th rising edge of clk312
    launches word k (a runt edge at the dividers' start counts too).
  * static pins (FFE codes, duty codes, en, cap_det_en, dcc_det_en) through 1 kohm from
    vdd / vss; the lane runs as after the bring-up: cap_det_en and dcc_det_en low (the
    capture detector and the duty detector's limiters off on their bias lines);
    div_rst high from the start, released at T_REL with a 100 ps edge, through 1 kohm;
    cap_sel at the capture run's phase from the start (it follows vdd up) through
    1 kohm with 40 fF at the pin (the logic's output and wire), never changed;
    cap_late into 1 Mohm, like the other outputs to the logic (with the detector off it
    reads nothing about the phase, and the lane prints no figure of it).
  * far end: 50 ohm per side to a termination supply at vcc, and 180 fF per side.

The far end. The deck holds the channel and its far-end load on the pads, so the driver
sees the channel's real input impedance and its reflections; it ends once the last
compared bit (and the eye scan's UI after it) has left the pads. The channel and its
load are linear and passive, so their far end is set by the pads' voltages alone:
benches/farend.py drives the same channel14 and load with the pad voltages the deck
recorded (piecewise linear between its time points) in a small deck of its own, T_CHANNEL
longer, and that far end is what is compared. Over the time the lane deck covers, the
replay is checked against the deck's own far end (replay_rms_mv, replay_max_mv; the
bench fails above farend.REPLAY_RMS_MAX_MV rms). This saves the channel's 2.07 ns of
transistor simulation at the end of every lane run.

Start. ngspice does not find the whole lane's DC operating point, also not with the
divider held and the bias lines hinted (docs/failures/lane-operating-point.md), so the
lane starts as the IP does: every supply ramps from 0 over T_RAMP with all nodes at
0 V (uic), the clocks run from the start, div_rst is high and cap_sel at its phase
from the start; div_rst is released at T_REL, once the bias lines have settled (the
power-up bench, benches/power_up.py, gives the times at each corner), about 100 ps after a rising
crossing of I at the divider. One transient, stopped once: at the first rising edge of
clk312 (1.2 ns after the release at tt, 4.3 ns at ss_cold), from where it runs on for
T_AFTER_EDGE (the pipeline, the compared bits and the eye scan); T_STOP bounds it, for
the slowest start allowed (T_FIRST_MAX). A fixed end for the slowest corner would cost
the fast corners 3 ns more, against about 13 s for the resume.

Latency (docs/architecture.md, timing plan: latency). The first word compared is the
one launched by the first rising edge of clk312 after the release (t0) that starts a
regular run of 3.2 ns periods: word 1 (bits 32 .. 159) when the dividers start on a
whole cycle, a later word after a runt (first_word).
Its first group reaches cml_ser2 two ck625 cycles (32 UI) after the ck625 edge that
made t0, plus the CMOS delay; cml_ser2 takes it on the next capture edge; from the
rising crossing of I at the carve clock pins that times that edge, serial bit 32 leaves
carve_mux4 in the window L_CML UI later; the far end adds T_OUT (driver, pads and the
channel's delay). The lane finds these edges (clk312, ck625, the replica stream qr at
its CMOS level (ser_32to8r's output, which toggles with the data streams), the divider
output, I at the carve pins: clock edges, never the data's values), takes the group's
arrival at cml_ser2's input level as the first change of any of the eight streams c0..c7
within T_CAP / 2 after the replica's rise (with cap_det_en low the detector's own
cmos2cml, which brought the replica to that level, is off), and compares the bits at
that latency, with only the
sampling phase searched within one UI (lanemeas.measure_eye_fixed): a stream a bit
late or early is compared with the wrong bits. latency_ui is the result, from t0.

Figures (name = value): errors, bits (at the replayed far end), eye_height_mv, eye_width_ui (at the centre of
the widest run of error-free phases), energy_pj_per_bit, latency_ns and latency_ui
(t0 to the sampling instant of bit 32) and its parts (cmos_to_capture_ps, the
capture's setup and hold of word 1's first group, its first stream to change, and of
the eight data streams over the compare), phase_ps, first_clk312_ns (from the release), first_word, the four carve
windows and the I-to-Q skew at the carve clock pins, the codes (ffe_codes_trained = 1
when they come from the training, 0 when --codes gave them; the full search's
ffe_pre_search / ffe_post_search and the training's train_requests and train_loss_pct
beside them), cap_sel and the capture
run's late reads and CPU s, the model's
eye of the same bits (model_eye_error_pct), lane_traniter and lane_timepoints (Newton
iterations and time points of the deck), cpu_lane_s, cpu_s and sim_ns. Energy: both supplies of the
IP, vcc and vdd; the driver's share drawn through the far-end termination is counted at
vcc too (it is the driver's tail current); the clock sources, the word generator and
the iref source are bench parts and are not counted.
It exits non-zero when ngspice fails or a measurement cannot be made.

The trained codes' path (model, training, duty codes, deck text) was run dry by
tests/test_lane_deck.py (a synthetic channel in place of the block runs, the training
through the logic in Icarus, no ngspice); the lane deck itself has not been run with
the trained codes. The model bench's training gives the full search's codes at tt
(0/5) and ss_hot (1/5), so the deck's code pins there are those of the full search.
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
import clocksrc  # noqa: E402
import dccmeas  # noqa: E402
import farend  # noqa: E402

UI = 100e-12            # 10 Gb/s
T_CLK = 4 * UI          # 2.5 GHz quarter-rate clocks
T_WORD = 32 * UI        # 312.5 MHz ser_d word clock
T_625 = 16 * UI         # 625 MHz ck625 period
T_CAP = 8 * UI          # cml_ser2's capture period (1.25 GHz)
N_COMPARE = 128         # compared bits: more than one PRBS7 period (127)
S_FIRST = 32            # first serial bit compared: word 1, bit 0
T_RAMP = 0.5e-9         # supplies ramp from 0 over this time
T_REL = 19 * 4 * UI + 268e-12   # div_rst's release starts here (a 100 ps edge), 7.868 ns.
                        # The rule: the first release slot (268 ps + k 400 ps, so that the
                        # vdd / 2 crossing comes 70 to 120 ps after a rising crossing of I
                        # at the divider, I high) at which the held divider's master holds a
                        # full state, |mp - mn| >= 0.25 V, at every corner (benches/power_up.py
                        # runs: from 4.9 ns at tt, 7.8 ns at ss_hot, 6.8 ns at ss_cold, 3.4 ns
                        # at ff_cold); and every bias line within 2 % of its settled value
                        # before cml_ser2 captures the first compared group, which the lane
                        # checks in every run (vb_clk 7.6 / 9.3 / 7.3 / 5.4 ns: the
                        # driver's start-up load holds the lines low for the first ns,
                        # docs/failures/lane-driver-start-load.md)
T_I_RISE = 250e-12      # I rises through its mid level at the source at T_I_RISE + k T_CLK
T_FIRST_MAX = 7.0e-9    # clk312's regular edges start within this after the release (4.8 ns
                        # at ss_cold with the static clock mux; capture's ckswitch adds two
                        # 1.25 GHz cycles with cap_sel 0, one with cap_sel 1)
T_MAX_STEP = 5e-12      # largest time step (docs/failures/lane-cost.md: at tt 7 ps moved the
                        # eye 4.9 mV, 10 ps stopped in the driver's pair QAA[1] at 7.83 ns)
TOLERANCES = "reltol=2e-3 abstol=1e-10 vntol=1e-4 chgtol=1e-13"
XTRTOL = 7              # the truncation-error tolerance (ngspice's trtol; set as xtrtol,
                        # which ngspice keeps with XSPICE parts in the deck)
L_CML = 5               # UI from the I edge of a capture to the carve window of its
                        # group's first bit (docs/architecture.md, latency)
T_CHANNEL = 2.071e-9    # channel14's delay: its pulse response's peak after the pulse's
                        # centre (channel.build.pulse_response, 50 ohm, 180 fF)
T_DRIVER = 20e-12       # carve_mux4's output to the pads, nominal (the eye's centre came
                        # 40 to 45 ps into the window with 30 ps at tt and ss_cold)
T_OUT = T_CHANNEL + T_DRIVER
T_FIRST_ARRIVAL = 1.929e-9  # channel14's pure delay (its four T lines): the far end until this
                        # long after the deck's end is that of the pads the deck simulated
CMOS_MAX = 1.0e-9       # ck625 edge to the replica's rise (its CMOS level), at most
CAP_MARGIN_MIN = 50e-12 # the word's capture edge must be at least this far from the
                        # replica's change on either side, or which edge took it is open
T_TAIL = 50e-12         # simulated beyond the last sample needed
T_REPLAY_MARGIN = 0.3e-9  # the deck runs this much beyond the last compared bit's UI at
                        # the pads, less the channel's delay: the channel's first arrival
                        # (its four T lines, 1.929 ns) comes 142 ps before its peak
                        # (T_CHANNEL), so the far end's last sample needs the pads that
                        # much later (benches/farend.py replays the channel)
# After the first rising edge of clk312: the CMOS path and one capture period, the CML
# path to the pads, the compared bits and the eye scan's UI each side as they leave the
# pads. The run stops once, at that edge, and ends T_AFTER_EDGE later; T_STOP (the
# slowest start allowed) bounds it. The far end comes from the channel driven by the
# pads' voltages (benches/farend.py), so the channel's delay is not simulated with the
# transistors.
T_AFTER_EDGE = (2 * T_625 + CMOS_MAX + T_CAP + L_CML * UI + T_DRIVER + T_REPLAY_MARGIN
                + (N_COMPARE + 2) * UI + T_TAIL)
T_STOP = T_REL + T_FIRST_MAX + T_AFTER_EDGE
CLK312_DELAY = 120e-12  # the word generator's clock to q
CAP_SEL_C = "40f"       # the logic's output and wire at the cap_sel pin (about 90 ps 10-90 %)

LEVELS = ["spice/ser_32to8.spice", "spice/cml_ser2.spice", "spice/capture.spice",
          "spice/retime_taps.spice", "spice/clk_tree.spice", "spice/dcc_det.spice",
          "spice/qc_tx.spice"]
CELLS = ["bias_gen", "clk_in", "dcc_corr", "cml_buf", "cml_latch", "cml_mux2",
         "cml2cmos", "cmos_div2", "cmos_ser2", "cmos_ckbuf", "cmos2cml", "carve_mux4",
         "ffe_driver", "pad_esd", "dcc_lim", "dcc_lpf", "strongarm", "cmos_ckmux", "cmos_dffnr",
         "cml_divrst", "bias_sw"]


def sent_bits(nbits: int) -> np.ndarray:
    """The serial bits in the order sent: word w, bit i is serial bit 32 w + i."""
    return lanemeas.prbs7(nbits)


# ------------------------------------------------------------------ the sources

def prbs7_masks() -> tuple[list[int], list[int]]:
    """PRBS7 in 32-bit words as linear maps over GF(2) of the generator's state.

    The state of word w is the seven bits sent before it, s_j = b[32 w - 7 + j]
    for j = 0..6 (s_6 the most recent). With b[n] = b[n-6] XOR b[n-7], every later
    bit is the XOR of a subset of the state bits, written as a 7-bit mask (bit j
    of the mask: s_j is in the XOR). Returns the masks of the word's 32 bits
    b[32 w + i] and of the next state's bits b[32 w + 25 + j]."""
    masks = [1 << j for j in range(7)]          # b[-7] .. b[-1]
    for n in range(32):
        masks.append(masks[-6] ^ masks[-7])      # b[n] = b[n-6] ^ b[n-7]
    word = masks[7:]
    nxt = word[25:32]
    return word, nxt


def _xor_of(mask: int, out: str, name: str) -> str:
    """An XSPICE gate driving `out` with the XOR of the state bits in `mask`."""
    ins = [f"st{j}" for j in range(7) if mask >> j & 1]
    if not ins:
        raise ValueError(f"PRBS7 mask of {out} is empty")
    if len(ins) == 1:
        return f"a{name} {ins[0]} {out} gbuf"
    return f"a{name} [{' '.join(ins)}] {out} gxor"


def word_source(vdd: float, seed: int = 0x7F) -> str:
    """The PRBS7 word generator on clk312 (see the module's docstring)."""
    if not 1 <= seed <= 0x7F:
        raise ValueError(f"seed must be 1..127, not {seed}")
    word, nxt = prbs7_masks()
    lines = ["* ---- ser_d: PRBS7 word generator clocked by the IP's clk312 (bench part)",
             "aclk [clk312] [dclk] adcclk",
             f".model adcclk adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} "
             "rise_delay=1p fall_delay=1p)",
             f".model gdff d_dff(clk_delay={CLK312_DELAY:.3g} set_delay=100p reset_delay=100p "
             "rise_delay=1p fall_delay=1p ic=0)",
             f".model gdff1 d_dff(clk_delay={CLK312_DELAY:.3g} set_delay=100p reset_delay=100p "
             "rise_delay=1p fall_delay=1p ic=1)",
             ".model gxor d_xor(rise_delay=1p fall_delay=1p)",
             ".model gbuf d_buffer(rise_delay=1p fall_delay=1p)",
             f".model dacd dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} "
             "t_rise=60p t_fall=60p)",
             "cclk312 clk312 0 60f"]
    # seed bit 0 is b[-1] = s_6, bit 6 is b[-7] = s_0 (lanemeas.prbs7)
    for j in range(7):
        ic = (seed >> (6 - j)) & 1
        lines.append(f"ast{j} sn{j} dclk null null st{j} stb{j} {'gdff1' if ic else 'gdff'}")
        lines.append(_xor_of(nxt[j], f"sn{j}", f"nx{j}"))
    for i in range(32):
        lines.append(_xor_of(word[i], f"wd{i}", f"wd{i}"))
        lines.append(f"adac{i} [wd{i}] [sd{i}] dacd")
        lines.append(f"rd{i} sd{i} ser_d{i} 1k")
    return "\n".join(lines) + "\n"


def static(name: str, node: str, high: bool) -> str:
    """A static control pin through 1 kohm from vdd or vss."""
    src = "vddb" if high else "0"
    return f"r{name} {node} {src} 1k\n"


def _bits_of(code: int, width: int, what: str) -> list[bool]:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"{what} must be an integer, not {code!r}")
    if not 0 <= code < 1 << width:
        raise ValueError(f"{what} must lie within 0..{(1 << width) - 1}, not {code}")
    return [bool(code >> b & 1) for b in range(width)]



def clock_terms(sign: int, duty: float = 50.0, delay: float = 0.0,
                amp: float = clocksrc.AMP) -> tuple[float, list[tuple[float, float, float]]]:
    """One clock pin's EMF about its mid level, from benches/clocksrc.py (the bench clocks
    benches/dcc.py uses too): (dc V, [(amplitude V, angular frequency rad/s, phase rad),
    ...]), the pin's EMF being dc + sum a sin(w t + ph); sign -1 for the n pin. I rises
    through its mid level at delay + k T_CLK with `duty` (%)."""
    if isinstance(sign, bool) or sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, not {sign}")
    c = clocksrc.coefficients(duty, delay, amp)
    return (sign * c["dc"], [(sign * a, 2 * np.pi * n / T_CLK, np.radians(ph))
                             for n, a, ph in c["terms"]])


def clock_pin(name: str, node: str, sign: int, delay: float, t_on: float,
              mid: str = "{vcc-0.3}", ramp: float = 0.0, duty: float = 50.0,
              amp: float = clocksrc.AMP) -> str:
    """One clock pin's source as a B source: mid plus clock_terms (clocksrc's trapezoid
    of `duty` and EMF amplitude `amp`, its first clocksrc.N_HARM harmonics), rising
    through mid at delay + k T_CLK (sign +1; -1 for the n pin), held at its value at
    t = 0 until t_on, a whole number of periods, where the running waveform takes the
    same value (no step, no breakpoint). With ramp > 0 the whole pin voltage rises from
    0 with the supplies over `ramp` (s)."""
    periods = t_on / T_CLK
    if t_on < 0 or abs(periods - round(periods)) > 1e-9:
        raise ValueError(f"t_on {t_on} s must be a whole number of clock periods")
    dc, harmonics = clock_terms(sign, duty, delay, amp)
    at0 = dc + sum(a * np.sin(ph) for a, w, ph in harmonics)
    run = f"{dc:+.6f} " + " ".join(f"{a:+.6f}*sin({w:.9e}*time{ph:+.9f})"
                                   for a, w, ph in harmonics)
    wave = f"{mid} + (time < {t_on:.6e} ? {at0:.6f} : {run})"
    if ramp > 0:
        wave = f"({wave}) * min(time / {ramp:.6e}, 1)"
    return f"b{name} {node} 0 v = {wave}\n"


def clocks(t_on: float, duty: float = 50.0) -> str:
    """The four clock pins' sources, each through 50 ohm (clocksrc.R_SRC): I rising at
    T_I_RISE + k T_CLK with `duty` (%), Q one UI later, EMF +-300 mV a pin
    (+-150 mV, 600 mVppd differential, at clk_in's terminated pins), held at their
    t = 0 values until t_on (0 in the lane: the clocks run from the start). The lane's
    only clock sources."""
    lines = ["* ---- I and Q clocks, 2.5 GHz (benches/clocksrc.py), duty "
             f"{clocksrc.check_duty(duty):g} %, 600 mVppd at the terminated pins around "
             "vcc - 0.3 V, from 50 ohm per pin",
             "rip sip clkip 50", "rin sin clkin 50", "rqp sqp clkqp 50", "rqn sqn clkqn 50",
             clock_pin("ip", "sip", +1, T_I_RISE, t_on, duty=duty).rstrip(),
             clock_pin("in", "sin", -1, T_I_RISE, t_on, duty=duty).rstrip(),
             clock_pin("qp", "sqp", +1, T_I_RISE + UI, t_on, duty=duty).rstrip(),
             clock_pin("qn", "sqn", -1, T_I_RISE + UI, t_on, duty=duty).rstrip()]
    return "\n".join(lines) + "\n"


PROBES = ["xdut.t0p", "xdut.t0n", "xdut.mn0p", "xdut.mn0n", "xdut.mainp", "xdut.mainn",
          "xdut.prep", "xdut.pren", "txp", "txn", "xdut.q0", "ser_d0", "xdut.rip", "xdut.rin",
          "xdut.ck1g", "xdut.sp", "xdut.sn"]
# (name in the wrdata file's order, the vector written)
WAVES = ([("farp", "v(farp)"), ("farn", "v(farn)"), ("txp", "v(txp)"), ("txn", "v(txn)"),
          ("clk312", "v(clk312)"),
          ("i_vcc", "i(vvcc)"), ("i_vdd", "i(vvdd)"), ("i_term", "i(vterm)"),
          ("div_rst", "v(div_rst)"), ("qr", "v(xdut.qr)")]
         + [(n, f"v(xdut.{n})") for n in ("cip", "cin", "cqp", "cqn", "dvp", "dvn", "ck625")]
         + [(f"c{i}{s}", f"v(xdut.c{i}{s})") for i in range(8) for s in "pn"]
         + [(n, f"v(xdut.{n})") for n in ("vb_clk", "vb_dat", "vb_drv", "rip", "rin")]
         # the main carve_mux4's four window nets (the followers' outputs at the steering
         # transistors' bases): the windows at the gates, beside those at the clock pins
         + [(f"gw{k}", f"v(xdut.xcmain.w{k})") for k in range(4)])


def stop_time(nbits: int = N_COMPARE, t_rel: float = T_REL) -> float:
    """The transient's latest end for nbits compared bits (T_STOP at N_COMPARE) and a
    release at t_rel."""
    return T_STOP - (N_COMPARE - nbits) * UI + (t_rel - T_REL)


def after_edge(nbits: int = N_COMPARE) -> float:
    """How long the run goes on after the first rising edge of clk312 (T_AFTER_EDGE at
    N_COMPARE)."""
    return T_AFTER_EDGE - (N_COMPARE - nbits) * UI


ONE_LEG = """* one transient from power-up to its end
tran %(tmax)g %(tstop)g 0 %(tmax)g uic
"""
# one stop: at the first rising edge of clk312 (the dividers are held until the release,
# so that is the first after it); the start after the release is 1.2 ns at tt and 4.3 ns
# at ss_cold, so a fixed end would simulate 3 ns more at the fast corners
TWO_LEGS = """* one transient from power-up, stopped once at the first rising edge of clk312
stop when v(clk312) > %(vhalf)g
tran %(tmax)g %(tstop)g 0 %(tmax)g uic
let t_edge = time[length(time)-1]
echo lane_first_edge = $&t_edge
if t_edge < %(tstop)g - %(tmax)g
  let t_end = t_edge + %(after)g
  delete all
  stop when time > $&t_end
  resume
end
"""


def _check_trtol(trtol: float) -> float:
    trtol = float(trtol)
    if not 0.1 <= trtol <= 10:
        raise ValueError(f"trtol {trtol} lies outside 0.1 .. 10")
    return trtol


def deck(header: str, netlist: str, pre: int, post: int, dcc_i: int, dcc_q: int,
         cap_sel: int, out_dir: Path, vdd: float, probe: bool = False,
         t_stop: float | None = None, t_max_step: float | None = None,
         t_rel: float = T_REL, nbits: int = N_COMPARE, tolerances: str = TOLERANCES,
         duty_in: float = 50.0, trtol: float = XTRTOL) -> str:
    """The lane's ngspice deck (see the module's docstring); duty_in (%) is the input
    duty of the bench clocks. t_rel moves the release;
    nbits shortens the compare (debugging); t_max_step sets the largest step
    (T_MAX_STEP). With t_stop (the power-up run) the transient runs to t_stop with no
    stop; otherwise it stops once, at the first rising edge of clk312, and ends
    after_edge(nbits) later, at stop_time(nbits, t_rel) at the latest."""
    pre_b = spicekit.thermometer(pre, "ffe_pre")     # the logic's thermometer pins
    post_b = spicekit.thermometer(post, "ffe_post")
    dci_b = _bits_of(dcc_i, 6, "dcc_i")
    dcq_b = _bits_of(dcc_q, 6, "dcc_q")
    if isinstance(cap_sel, bool) or cap_sel not in (0, 1):
        raise ValueError(f"cap_sel must be 0 or 1, not {cap_sel!r}")
    vdd = float(vdd)
    if not 1.0 <= vdd <= 1.4:
        raise ValueError(f"vdd {vdd} V is not a 1.2 V supply")
    tmax = T_MAX_STEP if t_max_step is None else float(t_max_step)
    if not 0 < tmax <= 20e-12:
        raise ValueError(f"largest step {tmax} s lies outside 0..20 ps")
    t_rel = float(t_rel)
    if not T_RAMP < t_rel < 10e-9:
        raise ValueError(f"the release at {t_rel} s must come after the supply ramp, "
                         "within 10 ns")
    if isinstance(nbits, bool) or not isinstance(nbits, int) or not 16 <= nbits <= N_COMPARE:
        raise ValueError(f"nbits must lie within 16 .. {N_COMPARE}, not {nbits!r}")
    one_leg = t_stop is not None
    tstop = stop_time(nbits, t_rel) if t_stop is None else float(t_stop)
    if not t_rel < tstop <= stop_time(N_COMPARE, t_rel):
        raise ValueError(f"t_stop {tstop} s lies outside the release .. T_STOP")
    lines = ["* Quad-Carve lane: PRBS7 at 10 Gb/s, transistors, pads, 14 db channel",
             header.rstrip(), netlist.rstrip()]
    lines += [f".include {ROOT / p}" for p in LEVELS]
    lines.append(f".include {ROOT / 'build/channel/channel14.spice'}")
    lines.append("""
* ---- supplies: the IP's own, and the bench's (not counted in energy). They ramp up
* from 0 over T_RAMP and the transient starts from all nodes at 0 V (uic): the whole
* lane's DC operating point does not converge in ngspice, also not with the divider
* held and the bias lines hinted (docs/failures/lane-operating-point.md)
vvcc vcc 0 pwl(0 0 %(tramp)g {vcc})
vvdd vdd 0 pwl(0 0 %(tramp)g {vdd})
vterm vterm 0 pwl(0 0 %(tramp)g {vcc})
vvddb vddb 0 pwl(0 0 %(tramp)g {vdd})
* ---- reference current: 50 uA into iref, with 1 Mohm across the source
iref vcc iref 50u
rref vcc iref 1meg
* ---- en high; div_rst high from the start (it follows vdd up), released at T_REL
* with a 100 ps edge, through 1 kohm
ren en vddb 1k
vrst srst 0 pwl(0 0 %(tramp)g {vdd} %(trel)g {vdd} %(trel2)g 0)
rrst srst div_rst 1k
* ---- cap_sel: the capture run's phase from the start (it follows vdd up), never
* changed, through 1 kohm with the logic's output and wire at the pin
vcapsel scapsel 0 pwl(0 0 %(tramp)g %(capv)g)
rcapsel scapsel cap_sel 1k
ccapsel cap_sel 0 %(capc)s
""" % {"tramp": T_RAMP, "trel": t_rel, "trel2": t_rel + 100e-12, "capv": cap_sel * vdd,
       "capc": CAP_SEL_C})
    lines.append(clocks(0.0, duty_in).rstrip())
    lines.append(word_source(vdd).rstrip())
    for b in range(8):
        lines.append(static(f"pre{b}", f"ffe_pre{b}", pre_b[b]).rstrip())
        lines.append(static(f"post{b}", f"ffe_post{b}", post_b[b]).rstrip())
    for b in range(6):
        lines.append(static(f"dci{b}", f"dcc_i{b}", dci_b[b]).rstrip())
        lines.append(static(f"dcq{b}", f"dcc_q{b}", dcq_b[b]).rstrip())
    lines.append(static("dccclk", "dcc_clk", False).rstrip())
    lines.append(static("dccswap", "dcc_swap", False).rstrip())
    # after the bring-up: the capture detector and the duty detector's limiters off
    lines.append(static("capdeten", "cap_det_en", False).rstrip())
    lines.append(static("dccdeten", "dcc_det_en", False).rstrip())
    ports = " ".join([f"ser_d{i}" for i in range(32)] +
                     ["clk312 wclk clkip clkin clkqp clkqn iref"] +
                     [f"ffe_pre{b}" for b in range(8)] + [f"ffe_post{b}" for b in range(8)] +
                     [f"dcc_i{b}" for b in range(6)] + [f"dcc_q{b}" for b in range(6)] +
                     ["dcc_clk dcc_swap dcc_i_dec dcc_q_dec en div_rst cap_sel cap_late "
                      "cap_det_en dcc_det_en txp txn vcc vdd 0"])
    lines.append(f"xdut {ports} qc_tx")
    vectors = " ".join(v for _, v in WAVES)
    lines.append(("""
* ---- loads of the IP's outputs
cwclk wclk 0 20f
rdeci dcc_i_dec 0 1meg
rdecq dcc_q_dec 0 1meg
rlate cap_late 0 1meg
* ---- channel and far end: 50 ohm per side to vcc, 180 fF per side
xch txp txn farp farn channel14
rtp farp vterm 50
rtn farn vterm 50
cfp farp 0 180f
cfn farn 0 180f
* KLU: the same waveform as the default solver in less time (docs/failures/lane-cost.md)
.option klu
.option method=gear %(tol)s itl4=50
.save %(saves)s %(psaves)s
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE parts are in it
* (the word generator); xtrtol keeps the default truncation-error control of the
* IP's analog part (docs/failures/lane-cost.md)
set xtrtol=%(xtrtol)g
%(legs)srusage all
wrdata %(out)s %(saves)s
%(probe)squit
.endc
.end
""") % {"legs": (ONE_LEG if one_leg else TWO_LEGS) % {
            "tmax": tmax, "tstop": tstop, "vhalf": vdd / 2, "after": after_edge(nbits)},
       "out": out_dir / "lane.txt", "tol": tolerances, "xtrtol": _check_trtol(trtol),
       "saves": vectors, "psaves": " ".join(f"v({n})" for n in PROBES) if probe else "",
       "probe": (f"wrdata {out_dir / 'probe.txt'} " + " ".join(f"v({n})" for n in PROBES)
                 + "\n") if probe else ""})
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ after the run

def rising(t: np.ndarray, v: np.ndarray, level: float = 0.0) -> np.ndarray:
    """Times where v crosses `level` upward, interpolated linearly."""
    above = v > level
    k = np.nonzero(~above[:-1] & above[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def any_crossing(t: np.ndarray, v: np.ndarray) -> np.ndarray:
    """Times where v crosses 0 either way, interpolated linearly."""
    pos = v > 0
    k = np.nonzero(pos[:-1] != pos[1:])[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def release_time(t: np.ndarray, div_rst: np.ndarray, vdd: float) -> float:
    """The release of div_rst: its one falling vdd / 2 crossing after the supply ramp."""
    half = vdd / 2
    k = np.nonzero((div_rst[:-1] > half) & (div_rst[1:] <= half))[0]
    k = k[t[k] > T_RAMP]
    if len(k) != 1:
        raise ValueError(f"div_rst falls through vdd / 2 {len(k)} times after the supply ramp")
    k = k[0]
    return float(t[k] + (half - div_rst[k]) * (t[k + 1] - t[k]) / (div_rst[k + 1] - div_rst[k]))


def clk312_edges(t: np.ndarray, clk312: np.ndarray, vdd: float, t_rel: float
                 ) -> tuple[np.ndarray, int]:
    """Rising vdd / 2 crossings of clk312 after the release, and the index of the first
    one that starts a regular run: from it on every pair of edges lies one word (3.2 ns,
    within 2 %) apart, to the end. The edges before it (a start that is not a whole
    cycle) are counted by the word generator, which advances on every rising crossing.
    Raises unless clk312 stays low while div_rst holds the dividers, the regular run
    starts within T_FIRST_MAX of the release and holds at least three edges."""
    tr = rising(t, clk312, vdd / 2)
    if np.any((tr > T_RAMP) & (tr < t_rel)):
        raise ValueError("clk312 rose while div_rst held the dividers")
    tr = tr[tr > t_rel]
    if len(tr) < 3:
        raise ValueError(f"clk312 rises {len(tr)} times after div_rst is released: "
                         "the dividers did not start")
    ok = np.abs(np.diff(tr) - T_WORD) <= 0.02 * T_WORD
    bad = np.nonzero(~ok)[0]
    first = 0 if len(bad) == 0 else int(bad[-1]) + 1
    if len(tr) - first < 3:
        raise ValueError(f"clk312 edges are {np.diff(tr)[bad[-1]] * 1e9:.3f} ns apart, not "
                         f"{T_WORD * 1e9:.1f} ns, to the end of the run")
    if tr[first] - t_rel > T_FIRST_MAX:
        raise ValueError(f"clk312's regular edges start {(tr[first] - t_rel) * 1e9:.3f} ns "
                         f"after the release, beyond {T_FIRST_MAX * 1e9:.1f} ns")
    return tr, first


def compare_window(t0: float, ck625_rises: np.ndarray, replica_rises: np.ndarray,
                   changes: np.ndarray, capture_edges: np.ndarray,
                   i_rises: np.ndarray) -> dict:
    """Where serial bit 32 (word 1, launched by the clk312 edge t0) is due at the far
    end, from clock and replica edges only (docs/architecture.md, latency):
      e0: the last rising edge of ck625 at or before t0 (clk312 toggles on it);
      e2: the rising edge of ck625 two periods later (32 UI): it launches word 1's
          first group (bits 32 .. 39) into cml_ser2's inputs;
      t_r: the first rise of the replica stream qr (CMOS, ser_32to8r's output: a = 1
          while ck2 is high, so it rises with every rising edge of ck625, with the same
          delay as the data streams) after e2, within CMOS_MAX;
      t_c: the first change of any data stream at cml_ser2's input level (changes)
          after t_r, within T_CAP / 2: the group's arrival (the group differs from the
          one before it in at least one of its eight bits: PRBS7 has no 8 bits with
          b[n] = b[n-8] in a row);
      t_cap: the first capture edge of cml_ser2 (rising crossing of dvn - dvp) after
          t_c, which takes the group; the capture before it must lie at least
          CAP_MARGIN_MIN before t_c, and t_cap at least CAP_MARGIN_MIN after it,
          else which edge takes the group is open and it raises;
      t_i: the last rising crossing of I at the carve clock pins at or before t_cap
          (within half an I period): it times that capture;
      t_window: t_i + L_CML UI + T_OUT, the start of the UI in which bit 32 is due at
          the far end (its centre nominally half a UI later).
    Returns those times, setup_s (t_cap - t_c) and hold_s (t_c - the capture before)."""
    changes = np.sort(np.asarray(changes, dtype=float))
    e = ck625_rises[ck625_rises <= t0 + 1e-15]
    if len(e) == 0 or t0 - e[-1] > T_625 / 2:
        raise ValueError("no rising edge of ck625 within half a period before the first "
                         "clk312 edge")
    e0 = float(e[-1])
    later = ck625_rises[(ck625_rises > e0 + 1.5 * T_625) & (ck625_rises < e0 + 2.5 * T_625)]
    if len(later) != 1:
        raise ValueError(f"{len(later)} rising edges of ck625 two periods after the one "
                         "that made the first clk312 edge")
    e2 = float(later[0])
    r = replica_rises[(replica_rises > e2) & (replica_rises <= e2 + CMOS_MAX)]
    if len(r) == 0:
        raise ValueError(f"the replica stream does not rise within {CMOS_MAX * 1e9:.1f} ns "
                         "of the ck625 edge that launches word 1's first group")
    t_r = float(r[0])
    c = changes[(changes > t_r) & (changes <= t_r + T_CAP / 2)]
    if len(c) == 0:
        raise ValueError(f"no data stream changes within {T_CAP / 2 * 1e12:.0f} ps after "
                         "the replica's rise that marks word 1's first group")
    t_c = float(c[0])
    after = capture_edges[capture_edges > t_c]
    before = capture_edges[capture_edges <= t_c]
    if len(after) == 0 or len(before) == 0:
        raise ValueError("no capture edge of cml_ser2 on one side of word 1's arrival")
    t_cap, t_prev = float(after[0]), float(before[-1])
    setup, hold = t_cap - t_c, t_c - t_prev
    if setup < CAP_MARGIN_MIN or hold < CAP_MARGIN_MIN:
        raise ValueError(f"word 1's first group reaches cml_ser2 {hold * 1e12:.0f} ps after "
                         f"one capture edge and {setup * 1e12:.0f} ps before the next: which "
                         "edge takes it is open (the capture phase is unsafe)")
    ii = i_rises[(i_rises <= t_cap) & (i_rises > t_cap - T_CLK / 2)]
    if len(ii) == 0:
        raise ValueError("no rising crossing of I at the carve clock pins within half a "
                         "period before the capture edge")
    t_i = float(ii[-1])
    return {"e0": e0, "e2": e2, "t_r": t_r, "t_c": t_c, "t_cap": t_cap, "t_i": t_i,
            "t_window": t_i + L_CML * UI + T_OUT, "setup_s": setup, "hold_s": hold}


def capture_margins(capture_edges: np.ndarray, streams: list[np.ndarray], t0: float,
                    t1: float) -> tuple[float, float]:
    """Least setup (a stream's change to the next capture edge) and hold (a capture
    edge to the next change) of cml_ser2's capture over the capture edges in [t0, t1],
    over all streams; raises when a capture edge there has no change on one side."""
    caps = capture_edges[(capture_edges >= t0) & (capture_edges <= t1)]
    if len(caps) == 0:
        raise ValueError("no capture edge in the compare span")
    ch = np.sort(np.concatenate(streams))
    setup = hold = np.inf
    for tc in caps:
        b, a = ch[ch < tc], ch[ch >= tc]
        if len(b) == 0 or len(a) == 0:
            raise ValueError(f"no stream change on one side of the capture at {tc * 1e9:.3f} ns")
        setup, hold = min(setup, tc - b[-1]), min(hold, a[0] - tc)
    return float(setup), float(hold)


def crossings(t: np.ndarray, v: np.ndarray, t0: float, t1: float) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling zero crossings of v within [t0, t1], interpolated."""
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel], v[sel]
    pos = vs > 0
    k_r = np.nonzero(~pos[:-1] & pos[1:])[0]
    k_f = np.nonzero(pos[:-1] & ~pos[1:])[0]

    def at(k):
        return ts[k] - vs[k] * (ts[k + 1] - ts[k]) / (vs[k + 1] - vs[k])
    return at(k_r), at(k_f)


def carve_windows(t, vi, vq, t0, t1) -> dict:
    """The four carve windows (ps) and the I-to-Q skew (ps) at the carve clock pins.

    From docs/architecture.md: w0 = Qb.I runs from a rising crossing of I to the
    next rising crossing of Q, w1 = I.Q from there to the falling crossing of I,
    w2 = Q.Ib to the falling crossing of Q, w3 = Ib.Qb to the next rising crossing
    of I. The skew is the mean delay from a rising crossing of I to the next one of
    Q, less 1 UI. Averaged over the cycles within [t0, t1]; raises when fewer than
    four cycles are there or a crossing is missing."""
    ir, if_ = crossings(t, vi, t0, t1)
    qr, qf = crossings(t, vq, t0, t1)
    w = [[], [], [], []]
    skew = []
    for a, b in zip(ir[:-1], ir[1:]):
        q_r = qr[(qr > a) & (qr < b)]
        i_f = if_[(if_ > a) & (if_ < b)]
        q_f = qf[(qf > a) & (qf < b)]
        if len(q_r) != 1 or len(i_f) != 1 or len(q_f) != 1:
            continue
        w[0].append(q_r[0] - a)
        w[1].append(i_f[0] - q_r[0])
        w[2].append(q_f[0] - i_f[0])
        w[3].append(b - q_f[0])
        skew.append(q_r[0] - a - UI)
    if len(skew) < 4:
        raise ValueError(f"only {len(skew)} whole clock cycles with I and Q crossings "
                         "in the window at the carve clock pins")
    out = {f"window{k}_ps": float(np.mean(w[k])) * 1e12 for k in range(4)}
    out["iq_skew_ps"] = float(np.mean(skew)) * 1e12
    return out


def _bench_module(name: str):
    """benches/NAME.py as a module (by path: a package model/ sits at the root)."""
    import importlib.util
    path = HERE / f"{name}.py"
    if not path.exists():
        raise ValueError(f"{path} is missing: the lane needs it for its codes")
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = mod          # dataclasses look their module up here
    spec.loader.exec_module(mod)
    return mod




def far_end(t: np.ndarray, w: dict, vcc: float, run_dir: Path) -> tuple[np.ndarray, np.ndarray]:
    """The far end's differential voltage: channel14 with its far-end load driven by the
    deck's pad voltages (benches/farend.py), run T_CHANNEL beyond the deck's end. Returns
    the replay's time points and farp - farn."""
    rdir = Path(run_dir) / "farend"
    rdir.mkdir(parents=True, exist_ok=True)
    out = rdir / "farend.txt"
    text = farend.replay_deck(t, w["txp"], w["txn"], vcc, t[-1] + T_CHANNEL + T_TAIL,
                              ROOT / "build" / "channel" / "channel14.spice", "channel14", out)
    spicekit.run(text, rdir, name="farend", timeout_s=3600)
    return farend.read_far(out)


def step(what: str) -> None:
    """A progress line on stderr: the bench's step and its CPU seconds so far."""
    print(f"lane: {what}; {spicekit.child_cpu_s():.0f} CPU s so far", file=sys.stderr,
          flush=True)


def deck_phases(nbits: int = N_COMPARE, t_rel: float = T_REL) -> list[tuple[float, str]]:
    """The lane deck's phases for its progress lines: planned instants (the compare
    window's start and end are estimates from the latest first clk312 edge allowed)."""
    end = stop_time(nbits, t_rel)
    first_bit = end - T_TAIL - (nbits + 2) * UI
    return [(0.0, "supply ramp"),
            (T_RAMP, "bias lines settling, the divider held by div_rst"),
            (t_rel, "divider released: its start and the word pipeline"),
            (min(first_bit, end), "compared bits (the latest start allowed)"),
            (end - T_TAIL, "after the last compared bit")]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="run outside signoff at this corner (tt, ss_hot, ...)")
    ap.add_argument("--plot", help="write the far-end eye diagram PNG here")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"),
                    help="folder of the leaf netlists with --corner (default build/cells)")
    ap.add_argument("--dir", help="run folder with --corner (default build/lane/CORNER)")
    ap.add_argument("--probe", action="store_true",
                    help="also write inner nodes (serialiser outputs, taps, pads) to probe.txt")
    ap.add_argument("--codes", help="with --corner only, for debugging: PRE,POST,DCC_I,DCC_Q "
                    "in place of the model's and the logic's codes")
    ap.add_argument("--cap-sel", type=int, choices=(0, 1),
                    help="with --corner only, for debugging: the capture phase in place of "
                    "the capture run's")
    ap.add_argument("--bits", type=int, default=N_COMPARE,
                    help=f"with --corner only, for debugging: compare fewer bits (16 .. "
                    f"{N_COMPARE}; the transient ends as much earlier)")
    ap.add_argument("--tmax", type=float, help="with --corner only: the largest step (s)")
    ap.add_argument("--t-rel", type=float,
                    help=f"with --corner only: the release of div_rst in s (default T_REL, "
                    f"{T_REL:.4g})")
    ap.add_argument("--trtol", type=float,
                    help=f"with --corner only: the truncation-error tolerance (default {XTRTOL})")
    ap.add_argument("--tolerances", help="with --corner only: the .option tolerances in place "
                    f"of TOLERANCES ({TOLERANCES}), to compare")
    ap.add_argument("--reanalyse", action="store_true",
                    help="with --corner only: measure the run folder's lane.txt again "
                    "(no simulation; give the same --codes, --cap-sel and --bits)")
    args = ap.parse_args(argv)
    debug = (args.codes, args.cap_sel, args.tmax, args.tolerances, args.trtol, args.t_rel)
    if os.environ.get("SIGNOFF_HEADER"):
        if (any(x is not None for x in debug) or args.bits != N_COMPARE
                or args.reanalyse):
            ap.error("--codes, --cap-sel, --bits, --tmax, --tolerances, --trtol and --t-rel are "
                     "for runs by hand; the sign-off lane uses the model's, the logic's and "
                     "the capture run's choices")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        # signoff's netlist holds the cells its configuration lists: qc_tx needs all of CELLS
        missing = [c for c in CELLS
                   if not re.search(rf"^\.subckt\s+{c}\s", netlist, re.M | re.I)]
        if missing:
            raise ValueError(f"signoff's leaf netlists hold no {', '.join(missing)}: qc_tx "
                             "needs every cell of CELLS ([library] cells must list them)")
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        vdd = float(os.environ["SIGNOFF_VDD"])
        vcc = float(os.environ["SIGNOFF_VCC"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        # a mismatch sample's seed; the corner runs have none (empty), and the duty
        # loop's noise model then takes the fixed seed 1, as benches/dcc.py does
        seed = int(os.environ["SIGNOFF_SEED"] or 1)
        corner = os.environ["SIGNOFF_CORNER"]
    elif args.corner:
        header = spicekit.header(args.corner)
        parts = []
        for c in CELLS:
            try:
                p = spicekit.leaf_netlist(c, Path(args.cells))
            except spicekit.SpiceError as e:
                raise SystemExit(f"lane: {e}")
            parts.append(p.read_text())
        netlist = "\n".join(parts)
        run_dir = (Path(args.dir) if args.dir else ROOT / "build" / "lane" / args.corner).resolve()
        c = spicekit.corner(args.corner)
        vdd, vcc = float(c["vdd"]), float(c["vcc"])
        temp, seed = float(c["temp"]), 1
        corner = args.corner
    else:
        ap.error("give --corner, or run under signoff")
    if not 16 <= args.bits <= N_COMPARE:
        ap.error(f"--bits must lie within 16 .. {N_COMPARE}")
    run_dir.mkdir(parents=True, exist_ok=True)
    duty_in = clocksrc.lane_duty(corner)      # 50 % at tt, 45 % at ss_hot and ff_cold, 55 % at ss_cold

    codes = None
    if args.codes:
        try:
            codes = tuple(int(x) for x in args.codes.split(","))
            if len(codes) != 4:
                raise ValueError
        except ValueError:
            ap.error(f"--codes takes four integers PRE,POST,DCC_I,DCC_Q, not {args.codes!r}")

    model = None
    if args.reanalyse and not (codes and args.cap_sel is not None):
        ap.error("--reanalyse needs --codes and --cap-sel (the block runs are not redone)")
    if codes:
        pre, post, dcc_i, dcc_q = codes
    else:
        model_bench = _bench_module("model")   # benches/model.py: block runs and the model
        dcc_bench = _bench_module("dcc")       # benches/dcc.py: the duty flow, real logic
        # the FFE codes from the tap training: the far-end partner through the real
        # logic's coefficient-update port in Icarus, on the model of these block runs
        step("the model's block runs and the tap training (benches/model.py)")
        model = model_bench.trained_lane_model(header, netlist, run_dir / "model", vdd, vcc)
        if model.codes_from != "training":
            raise ValueError(f"the model's codes come from {model.codes_from!r}, not the training")
        pre, post = int(model.pre), int(model.post)
        step("the duty flow (benches/dcc.py)")
        duty = dcc_bench.find_codes(header, netlist, run_dir / "dcc", vdd, vcc, duty_in,
                                    seed=seed, temp_c=temp)
        dcc_i, dcc_q = int(duty["code_i"]), int(duty["code_q"])
    capture = None
    if args.cap_sel is not None:
        cap_sel = args.cap_sel
    else:
        import capture_run                      # benches/capture_run.py
        cpu0 = spicekit.child_cpu_s()
        step("the capture run (benches/capture_run.py)")
        capture = capture_run.choose(header, netlist, run_dir / "capture", vdd)
        capture["cpu_s"] = spicekit.child_cpu_s() - cpu0
        cap_sel = int(capture["cap_sel"])
    cpu_before = spicekit.child_cpu_s()

    nbits = args.bits
    text = deck(header, netlist, pre, post, dcc_i, dcc_q, cap_sel, run_dir, vdd,
                probe=args.probe, t_max_step=args.tmax, nbits=nbits,
                tolerances=args.tolerances or TOLERANCES, duty_in=duty_in,
                t_rel=T_REL if args.t_rel is None else args.t_rel,
                trtol=XTRTOL if args.trtol is None else args.trtol)
    if args.reanalyse:
        log = (run_dir / "lane.log").read_text()
    else:
        step(f"the lane deck, about {stop_time(nbits) * 1e9:.1f} ns at most")
        log = spicekit.run(text, run_dir, name="lane", timeout_s=4 * 3600,
                           progress=spicekit.Progress("lane deck", deck_phases(nbits)))
    cpu_lane = spicekit.child_cpu_s() - cpu_before

    w = lanemeas.read_wrdata(run_dir / "lane.txt", [n for n, _ in WAVES])
    t = w["time"]
    t_rel = release_time(t, w["div_rst"], vdd)
    edges, first = clk312_edges(t, w["clk312"], vdd, t_rel)
    figs0 = spicekit.figures(log)
    if "lane_first_edge" not in figs0:
        raise ValueError("the deck did not report its stop at the first clk312 edge")
    if abs(figs0["lane_first_edge"] - edges[0]) > 2 * (args.tmax or T_MAX_STEP):
        raise ValueError(f"the deck stopped at {figs0['lane_first_edge'] * 1e9:.3f} ns, not "
                         f"at the first clk312 edge ({edges[0] * 1e9:.3f} ns)")
    t0 = float(edges[first])                   # launches the first word compared
    s_first = 32 * (first + 1)                 # the k-th rising edge launches word k
    caps = rising(t, w["dvn"] - w["dvp"])       # cml_ser2's clock is dvn - dvp
    streams = [any_crossing(t, w[f"c{i}p"] - w[f"c{i}n"]) for i in range(8)]
    win = compare_window(t0, rising(t, w["ck625"], vdd / 2),
                         rising(t, w["qr"], vdd / 2), np.concatenate(streams), caps,
                         rising(t, w["cip"] - w["cin"]))
    # the far end: the channel replayed from the pads' voltages (benches/farend.py),
    # checked against the deck's own far end over the time the deck covers
    t_far, vdiff = far_end(t, w, vcc, run_dir)
    rep = farend.compare(t, w["farp"] - w["farn"], t_far, vdiff, t_rel, t[-1])
    if rep["replay_rms_mv"] > farend.REPLAY_RMS_MAX_MV:
        raise ValueError(f"the replayed far end differs from the deck's by "
                         f"{rep['replay_rms_mv']:.2f} mV rms, over "
                         f"{farend.REPLAY_RMS_MAX_MV:g} mV")
    if win["t_window"] + (nbits + 2) * UI > t[-1] + T_FIRST_ARRIVAL:
        raise ValueError("the deck ended too soon: the far end's last compared bit depends on "
                         "the pads after the deck's end")
    sent = sent_bits(s_first + nbits)[s_first:s_first + nbits]
    eye = lanemeas.measure_eye_fixed(t_far, vdiff, sent, win["t_window"], UI, nbits,
                                     min_bits=16 if nbits < N_COMPARE else None)
    t_bit = win["t_window"] + eye["phase_s"]      # serial bit 32 at the sampler
    # the compared bits at the driver: their far-end span less the channel's delay
    ta, tb = win["t_window"] - T_OUT, win["t_window"] - T_OUT + nbits * UI
    # the release rule's second half: every bias line within SETTLE_PCT of its settled
    # value (its running mean over one clock period, at the deck's end) before cml_ser2
    # captures the first compared group (L_CML UI before that group leaves carve_mux4)
    settle = {n: lanemeas.settle_time(t, w[n]) for n in ("vb_clk", "vb_dat", "vb_drv")}
    t_settled = max(settle.values())
    if t_settled > ta - L_CML * UI:
        raise ValueError(f"{max(settle, key=settle.get)} settles at {t_settled * 1e9:.3f} ns, "
                         "after cml_ser2 captures the first compared group")
    energy = lanemeas.energy_pj_per_bit(
        t, {"vcc": -w["i_vcc"] - w["i_term"], "vdd": -w["i_vdd"]},
        {"vcc": np.full_like(t, vcc), "vdd": np.full_like(t, vdd)}, ta, tb, 1 / UI)
    cw = carve_windows(t, w["cip"] - w["cin"], w["cqp"] - w["cqn"], ta, tb)
    d_setup, d_hold = capture_margins(caps, streams, win["t_cap"],
                                      win["t_cap"] + (nbits // 8 - 1) * T_CAP + 1e-12)

    print(f"ffe_pre = {pre}")
    print(f"ffe_post = {post}")
    # where the codes came from: 1 the tap training (model/partner.py through the real
    # logic), 0 given by --codes
    print(f"ffe_codes_trained = {int(model is not None)}")
    if model is not None:
        tr = model.training
        print(f"ffe_pre_search = {model.search['pre']}")
        print(f"ffe_post_search = {model.search['post']}")
        print(f"train_requests = {tr['requests']}")
        print(f"train_loss_pct = {tr['loss_pct']:.3f}")
    print(f"dcc_code_i = {dcc_i}")
    print(f"dcc_code_q = {dcc_q}")
    print(f"cap_sel = {cap_sel}")
    if capture is not None:
        print(f"cap_late_reads_0 = {capture['late_0']}")
        print(f"cap_late_reads_1 = {capture['late_1']}")
        print(f"cap_both = {capture['cap_both']}")
        print(f"capture_run_cpu_s = {capture['cpu_s']:.1f}")
    print(f"errors = {eye['errors']}")
    print(f"bits = {eye['bits']}")
    print(f"first_clk312_ns = {(edges[0] - t_rel) * 1e9:.3f}")
    print(f"first_word = {first + 1}")
    print(f"latency_ns = {(t_bit - t0) * 1e9:.3f}")
    print(f"latency_ui = {(t_bit - t0) / UI:.2f}")
    print(f"cmos_to_capture_ps = {(win['t_cap'] - win['e2']) * 1e12:.1f}")
    print(f"capture_setup_ps = {win['setup_s'] * 1e12:.1f}")
    print(f"capture_hold_ps = {win['hold_s'] * 1e12:.1f}")
    print(f"data_setup_ps = {d_setup * 1e12:.1f}")
    print(f"data_hold_ps = {d_hold * 1e12:.1f}")
    print(f"phase_ps = {eye['phase_s'] * 1e12:.1f}")
    print(f"eye_height_mv = {eye['eye_height_mv']:.1f}")
    print(f"eye_width_ui = {eye['eye_width_ui']:.3f}")
    print(f"energy_pj_per_bit = {energy:.2f}")
    for k in range(4):
        print(f"window{k}_ps = {cw[f'window{k}_ps']:.1f}")
    print(f"iq_skew_ps = {cw['iq_skew_ps']:.2f}")
    wd = dccmeas.window_duties([cw[f"window{k}_ps"] for k in range(4)])
    print(f"duty_in_pct = {duty_in:g}")
    print(f"win_duty_i_pct = {wd['duty_i']:.3f}")
    print(f"win_duty_q_pct = {wd['duty_q']:.3f}")
    print(f"win_duty_error_pct = {wd['duty_error']:.3f}")
    # the same windows at the main carve_mux4's gates (its window nets), where the
    # carving happens: the clock pins' windows plus the gates' own delays and mismatch
    gw = dccmeas.gate_windows(t, [w[f"gw{k}"] for k in range(4)], ta, tb)
    for k in range(4):
        print(f"gate_window{k}_ps = {gw[f'window{k}_ps']:.1f}")
    gd = dccmeas.window_duties([gw[f"window{k}_ps"] for k in range(4)])
    print(f"gate_duty_i_pct = {gd['duty_i']:.3f}")
    print(f"gate_duty_q_pct = {gd['duty_q']:.3f}")
    print(f"gate_duty_error_pct = {gd['duty_error']:.3f}")
    if model is not None:
        m_eye = float(model.eye_height_mv(sent))
        print(f"model_eye_height_mv = {m_eye:.1f}")
        if eye["eye_height_mv"] <= 0:
            raise ValueError("the lane's eye is closed: the model's agreement has no base")
        print(f"model_eye_error_pct = "
              f"{abs(m_eye - eye['eye_height_mv']) / eye['eye_height_mv'] * 100:.2f}")
    figs = spicekit.figures(log.replace("Transient iterations", "traniter")
                            .replace("Transient timepoints", "timepoints"))
    for k in ("traniter", "timepoints"):
        if k in figs:
            print(f"lane_{k} = {int(figs[k])}")
    for n, v in settle.items():
        print(f"{n}_settled_ns = {v * 1e9:.3f}")
    print(f"bias_settle_margin_ns = {(ta - L_CML * UI - t_settled) * 1e9:.3f}")
    print(f"replay_rms_mv = {rep['replay_rms_mv']:.3f}")
    print(f"replay_max_mv = {rep['replay_max_mv']:.3f}")
    print(f"sim_ns = {t[-1] * 1e9:.3f}")
    print(f"cpu_lane_s = {cpu_lane:.1f}")
    print(f"cpu_s = {spicekit.child_cpu_s():.1f}")
    # the eye picture: where --plot says, and always in the run folder (eye.png), so
    # that a sign-off run leaves one per corner and sample for the datasheet
    title = (f"Far-end eye: lane, {corner}, transistors, extracted driver and pads, "
             f"{nbits} bits")
    for path in ([args.plot] if args.plot else []) + [run_dir / "eye.png"]:
        lanemeas.plot_eye(t_far, vdiff, t_bit - UI / 2, UI, nbits, path, title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
