"""The lane bench: PRBS7 at 10 Gb/s through the whole transistor-level transmitter,
its pads and the 14 dB channel, compared bit by bit at the far end.

It writes one plain ngspice deck and runs it on one thread:
  * the corner's model lines and the listed leaf cells: from signoff
    ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) when signoff runs it, or from
    benches/spicekit.py and build/cells/ for `--corner` (make lane);
  * the hand-written SPICE levels in spice/ (qc_tx and what is under it);
  * the channel from channel/ (build/channel/channel14.spice).
Before that deck it runs the statistical-eye model's block runs (benches/model.py:
the FFE codes are chosen on the model) and the duty-correction flow
(benches/dcc.py: the real logic's duty loop in Icarus around the corrector and
detector measured on transistors, at a 50 % input duty): the lane uses the codes
that the logic found on the model, as the specification asks. Benches share no
results: each lane run makes its own block runs.

Sources (bench parts, not the IP):
  * I and Q: 2.5 GHz, Q 100 ps after I, 50 % duty, each pin from 50 ohm, around
    vcc - 0.3 V. Each pin's source is the sum of the first three odd harmonics of a
    +-150 mV trapezoid with 31 ps ramps: a plateau at +-147.5 mV with a ripple
    peak of 168 mV, and 33 ps from 10 to 90 % of the plateau-to-plateau step.
    Real edges with no breakpoints, which a pulse source puts into every 100 ps.
  * iref: 50 uA into the pin from vcc, with 1 Mohm across the source.
  * ser_d[31:0]: the logic's output flops, as a PRBS7 word generator in XSPICE
    digital parts (seven d_dff holding the last seven bits sent, XOR trees for the
    32 bits of the word and the next state) clocked by the IP's own clk312 through
    an adc_bridge at vdd/2, 120 ps clock to q; each bit leaves through a dac_bridge
    with 60 ps edges and 1 kohm into its pin; 60 fF on clk312 for the logic's clock
    pins. The generator advances 32 bits of PRBS7 on every rising edge of clk312,
    so the launch edge is the IP's own, wherever start-up puts it.
  * static pins (FFE codes, duty codes, en) through 1 kohm from vdd / vss;
    div_rst high until T_RST, then low with a 100 ps edge, through 1 kohm;
    cap_sel from a source at 0 V through 1 kohm with 40 fF at the pin (the logic's
    output and wire: about 90 ps 10-90 %), which the capture step below alters;
    cap_late into 1 Mohm, like the other outputs to the logic.
  * far end: 50 ohm per side to a termination supply at vcc, and 180 fF per side.

Timing. ngspice runs in legs (stop / resume): to T_RST; then to the first rising
edge of clk312 (or gives up at T_GIVEUP, and the run fails); then through its fall
to the second rising edge (or gives up at T_GIVEUP2); then T_CAP_READ more, where it
reads cap_late once and flips cap_sel to 1 when it reads 1 (read at vdd / 2, and the
pin's source is altered to vdd); then through a fall to the third rising edge (or
gives up at T_GIVEUP3), where it reads cap_late again (cap_late_check, reported only);
then for the
latency and the compare window measured from that third edge.
This is a shortened form of the logic's capture step (rtl/qc_logic.sv), which reads
cap_late N times (default 8) on each phase, hundreds of ns apart, and keeps the phase
with fewer late reads (a tie keeps cap_sel 0, late reads on both set CAP_BOTH): the
lane reads each phase once and keeps the second when the first read late, also on a
tie. The second read, about 3.2 to 3.6 ns after the flip, may still see the old phase
(cap_late takes 2.3 to 3.6 ns to follow a flip at ss_hot and ss_cold, benches/
capture_tran.py). At the conditions run by benches/capture_tran.py both phases leave
at least 100 ps of setup and of hold, so the compare holds at either phase; what the
sequencer's N reads give on the transistor circuit is not simulated. Word k of the
generator is launched by the k-th rising edge; serial bit 96 (word 3, bit 0) is the
first one compared, and its arrival is searched from L_MIN to L_MAX after the third
edge: the dividers' first cycle after div_rst is released is not a whole one (3.05 to
5.7 ns were seen), and a change of cap_sel moves the CMOS clocks by 400 ps once (the
clk312 period across it is then 2.8 or 3.6 ns) and may upset the word being
serialised, so word 3, launched after the change, is the first compared. So the lane
finds its edges and needs no assumed start-up time.

Figures (name = value): errors, bits, eye_height_mv, eye_width_ui (the eye height
is taken at the centre of the widest run of error-free phases, benches/lanemeas.py),
energy_pj_per_bit, the latency and sampling phase, the first clk312 edge, the four
carve windows and the I-to-Q skew at the carve clock pins, the codes, the model's
eye of the same bits (model_eye_error_pct), cap_late_first (cap_late read at the
capture step), cap_sel (what the step set), cap_late_check (read at the third edge),
cpu_s (CPU seconds of every simulation the bench ran) and sim_ns. Energy: both supplies of the IP, vcc and vdd; the
driver's share drawn through the far-end termination is counted at vcc too (it is
the driver's tail current); the clock sources, the word generator and the iref
source are bench parts and are not counted.
It exits non-zero when ngspice fails or a measurement cannot be made.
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
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import spicekit  # noqa: E402
import lanemeas  # noqa: E402

UI = 100e-12            # 10 Gb/s
T_CLK = 4 * UI          # 2.5 GHz quarter-rate clocks
T_WORD = 32 * UI        # 312.5 MHz ser_d word clock
N_COMPARE = 128         # compared bits: more than one PRBS7 period (127)
T_RAMP = 0.5e-9         # supplies ramp from 0 over this time
T_RST = 4.0e-9          # div_rst released here, once bias and clocks have settled
T_GIVEUP = 12e-9        # no rising clk312 edge by then: the dividers did not start
T_GIVEUP2 = 24e-9       # no second rising edge by then: the dividers stalled
T_CAP_READ = 1.0e-9     # cap_late is read this long after the second rising edge
                        # (clk312 still high, about 5 ns after div_rst's release)
T_GIVEUP3 = 30e-9       # no third rising edge by then: the dividers stalled
T_MAX_STEP = 5e-12      # largest time step (see docs/failures/lane-cost.md): 10 ps stops
                        # in the driver's vgh unit QGHB; 7 ps stopped the ff_cold lane on
                        # the extracted driver at 9.91 ns in a pair (QAA[1])
# Latency window: the first compared bit reaches the far-end sampler between L_MIN
# and L_MAX after the rising edge of clk312 that launched it (5.97 to 6.29 ns measured
# at tt, ss_hot and ss_cold with the fixed capture phase; cap_sel moves it by 400 ps).
L_MIN = 5.2e-9
L_MAX = 7.2e-9
MAX_LAG = int(np.ceil((L_MAX - L_MIN) / UI)) + 2    # lags searched, in bits
S_FIRST = 96            # first serial bit compared: word 3, bit 0, launched by the
                        # third rising edge of clk312 (the dividers' first cycle after
                        # div_rst is released is not a whole one: 3.05 to 5.7 ns seen;
                        # cap_sel changes after the second edge)
T_ABS = 60e-9           # the transient's nominal end; the legs stop it long before
T_TAIL = 50e-12         # simulated beyond the last sample needed
CLK312_DELAY = 120e-12  # the word generator's clock to q
VTR = 31e-12            # ramp of the clock trapezoid, 0 to 100 %

LEVELS = ["spice/ser_32to8.spice", "spice/cml_ser2.spice", "spice/capture.spice",
          "spice/retime_taps.spice", "spice/clk_tree.spice", "spice/dcc_det.spice",
          "spice/qc_tx.spice"]
CELLS = ["bias_gen", "clk_in", "dcc_corr", "cml_buf", "cml_latch", "cml_mux2",
         "cml2cmos", "cmos_div2", "cmos_ser2", "cmos_ckbuf", "cmos2cml", "carve_mux4",
         "ffe_driver", "pad_esd", "dcc_lim", "dcc_lpf", "strongarm", "cmos_ckmux", "cml_divrst"]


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


def clock_source(name: str, node: str, sign: int, delay: float) -> str:
    """A 2.5 GHz clock pin's source: vcc - 0.3 V plus the first three odd harmonics
    of a +-150 mV trapezoid with VTR ramps (50 % duty), delayed by `delay`; sign -1
    for the n pin. The harmonics of a trapezoid of ramp tr and period T are
    4 A / (n pi) sinc(n tr / T) for odd n (numpy's sinc(x) = sin(pi x) / (pi x))."""
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, not {sign}")
    amp = 0.15
    lines = []
    prev = node
    harmonics = (1, 3, 5)
    for k, n in enumerate(harmonics):
        b = sign * 4 * amp / (n * np.pi) * np.sinc(n * VTR / T_CLK)
        phase = -360.0 * n * delay / T_CLK
        nxt = "0" if k == len(harmonics) - 1 else f"{node}_h{n}"
        vo = "{vcc-0.3}" if k == 0 else "0"
        lines.append(f"v{name}{n} {prev} {nxt} sin({vo} {b:.6f} {n * 2.5}g 0 0 {phase:.3f})")
        prev = nxt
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


PROBES = ["xdut.t0p", "xdut.t0n", "xdut.mn0p", "xdut.mn0n", "xdut.mainp", "xdut.mainn",
          "xdut.prep", "xdut.pren", "txp", "txn", "xdut.vb_clk", "xdut.vb_dat", "xdut.vb_drv",
          "xdut.dvp", "xdut.dvn", "xdut.ck625", "xdut.q0", "xdut.c0p", "xdut.c0n", "ser_d0",
          "xdut.rip", "xdut.rin"]
CARVE_PINS = ["xdut.cip", "xdut.cin", "xdut.cqp", "xdut.cqn"]
WAVES = ["farp", "farn", "clk312", "i_vcc", "i_vdd", "i_term", "cip", "cin", "cqp", "cqn"]


# cap_sel: the logic's output as a source through 1 kohm, 40 fF at the pin; the capture
# step of the deck's control alters vcapsel to vdd when cap_late reads 1
def next_rise(giveup: str) -> str:
    """Control lines (a part of the deck's template, before its fields are filled):
    run through a fall of clk312 and on to its next rising edge, or to the time field
    `giveup`, whichever comes first."""
    return "".join(f"{line}\n" for line in (
        "delete all", "stop when v(clk312) < %(vhalf)g", f"stop when time > %({giveup})g",
        "resume",
        "delete all", "stop when v(clk312) > %(vhalf)g", f"stop when time > %({giveup})g",
        "resume"))


CAP_SEL_SOURCE = """vcapsel scapsel 0 dc 0
rcapsel scapsel cap_sel 1k
ccapsel cap_sel 0 40f
"""


def deck(header: str, netlist: str, pre: int, post: int, dcc_i: int, dcc_q: int,
         out_dir: Path, vdd: float, probe: bool = False) -> str:
    """The lane's ngspice deck (see the module's docstring)."""
    pre_b = spicekit.thermometer(pre, "ffe_pre")     # the logic's thermometer pins
    post_b = spicekit.thermometer(post, "ffe_post")
    dci_b = _bits_of(dcc_i, 6, "dcc_i")
    dcq_b = _bits_of(dcc_q, 6, "dcc_q")
    vdd = float(vdd)
    if not 1.0 <= vdd <= 1.4:
        raise ValueError(f"vdd {vdd} V is not a 1.2 V supply")
    lines = ["* Quad-Carve lane: PRBS7 at 10 Gb/s, transistors, pads, 14 dB channel",
             header.rstrip(), netlist.rstrip()]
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
    lines.append(clock_source("ip", "sip", +1, 0.0).rstrip())
    lines.append(clock_source("in", "sin", -1, 0.0).rstrip())
    lines.append(clock_source("qp", "sqp", +1, UI).rstrip())
    lines.append(clock_source("qn", "sqn", -1, UI).rstrip())
    lines.append(word_source(vdd).rstrip())
    for b in range(8):
        lines.append(static(f"pre{b}", f"ffe_pre{b}", pre_b[b]).rstrip())
        lines.append(static(f"post{b}", f"ffe_post{b}", post_b[b]).rstrip())
    for b in range(6):
        lines.append(static(f"dci{b}", f"dcc_i{b}", dci_b[b]).rstrip())
        lines.append(static(f"dcq{b}", f"dcc_q{b}", dcq_b[b]).rstrip())
    lines.append(static("dccclk", "dcc_clk", False).rstrip())
    lines.append(static("dccswap", "dcc_swap", False).rstrip())
    lines.append(CAP_SEL_SOURCE.rstrip())
    ports = " ".join([f"ser_d{i}" for i in range(32)] +
                     ["clk312 wclk clkip clkin clkqp clkqn iref"] +
                     [f"ffe_pre{b}" for b in range(8)] + [f"ffe_post{b}" for b in range(8)] +
                     [f"dcc_i{b}" for b in range(6)] + [f"dcc_q{b}" for b in range(6)] +
                     ["dcc_clk dcc_swap dcc_i_dec dcc_q_dec en div_rst cap_sel cap_late "
                      "txp txn vcc vdd 0"])
    lines.append(f"xdut {ports} qc_tx")
    t_after = L_MIN - UI + (N_COMPARE + MAX_LAG + 1) * UI + T_TAIL
    saves = ["v(farp)", "v(farn)", "v(clk312)", "i(vvcc)", "i(vvdd)", "i(vterm)",
             "v(cap_late)", "v(cap_sel)"]
    saves += [f"v({n})" for n in CARVE_PINS]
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
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-5 itl4=50
.save %(saves)s %(psaves)s
.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE parts are in it
* (the word generator); xtrtol keeps the default truncation-error control of the
* IP's analog part (docs/failures/lane-cost.md)
set xtrtol=7
* leg 1: to the release of div_rst
stop when time > %(trst)g
tran %(tmax)g %(tabs)g 0 %(tmax)g uic
* leg 2: to the first rising edge of clk312, or give up
delete all
stop when v(clk312) > %(vhalf)g
stop when time > %(tgiveup)g
resume
let t_edge0 = time[length(time)-1]
echo lane_leg2_end = $&t_edge0
if t_edge0 > %(tgiveup_m)g
  echo lane_error = 1
  quit 1
end
* leg 3: through the fall of clk312 to its second rising edge, or give up
""" + next_rise("tgiveup2") + """let t_edge1 = time[length(time)-1]
echo lane_leg3_end = $&t_edge1
if t_edge1 > %(tgiveup2_m)g
  echo lane_error = 2
  quit 1
end
* capture step (one read per phase, a short form of the sequencer): when cap_late reads 1, flip cap_sel
delete all
let t_read = t_edge1 + %(t_cap_read)g
stop when time > $&t_read
resume
let late1 = v(cap_late)[length(time)-1]
echo lane_cap_late_v = $&late1
if late1 > %(vhalf)g
  alter vcapsel dc = %(vdd)g
  echo lane_cap_sel = 1
else
  echo lane_cap_sel = 0
end
* leg 3b: through a fall of clk312 to the third rising edge, or give up
""" + next_rise("tgiveup3") + """let t_edge2 = time[length(time)-1]
echo lane_leg3b_end = $&t_edge2
if t_edge2 > %(tgiveup3_m)g
  echo lane_error = 3
  quit 1
end
let late2 = v(cap_late)[length(time)-1]
echo lane_cap_late2_v = $&late2
* leg 4: latency and compare window from the third edge
let t_end = t_edge2 + %(t_after)g
delete all
stop when time > $&t_end
resume
rusage all
wrdata %(out)s v(farp) v(farn) v(clk312) i(vvcc) i(vvdd) i(vterm) %(carve)s
%(probe)squit
.endc
.end
""") % {"tabs": T_ABS, "tmax": T_MAX_STEP, "out": out_dir / "lane.txt", "trst": T_RST,
       "vhalf": vdd / 2, "tgiveup": T_GIVEUP, "tgiveup_m": T_GIVEUP - 1e-12,
       "tgiveup2": T_GIVEUP2, "tgiveup2_m": T_GIVEUP2 - 1e-12,
       "tgiveup3": T_GIVEUP3, "tgiveup3_m": T_GIVEUP3 - 1e-12,
       "t_cap_read": T_CAP_READ, "vdd": vdd,
       "t_after": t_after, "saves": " ".join(saves),
       "carve": " ".join(f"v({n})" for n in CARVE_PINS),
       "psaves": " ".join(f"v({n})" for n in PROBES) if probe else "",
       "probe": (f"wrdata {out_dir / 'probe.txt'} " + " ".join(f"v({n})" for n in PROBES)
                 + "\n") if probe else ""})
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ after the run

def clk312_edges(t: np.ndarray, clk312: np.ndarray, vdd: float,
                 t_switch: float | None = None) -> np.ndarray:
    """Rising edges of clk312 (times where it crosses vdd / 2 upward, interpolated)
    after T_RST. Raises unless there are at least three, the first two come 0.5 to
    2.5 words apart (the dividers' first cycle after div_rst is released is not a
    whole one: 3.05 and 3.72 ns were seen at tt, 5.70 ns at ss_cold) and every later
    pair one word (3.2 ns, within 2 %) apart: the dividers must run at 312.5 MHz.
    With t_switch (the time cap_sel was changed, between the second and the third
    edge), the pair around it may lie 0.8 to 1.2 words apart: the change moves the
    CMOS clocks by 400 ps (1/8 word) once."""
    half = vdd / 2
    above = clk312 > half
    k = np.nonzero(~above[:-1] & above[1:])[0]
    tr = t[k] + (half - clk312[k]) * (t[k + 1] - t[k]) / (clk312[k + 1] - clk312[k])
    tr = tr[tr > T_RST]
    if len(tr) < 3:
        raise ValueError(f"clk312 rises {len(tr)} times after div_rst is released: "
                         "the dividers did not start")
    first = tr[1] - tr[0]
    if not 0.5 * T_WORD <= first <= 2.5 * T_WORD:
        raise ValueError(f"the first two clk312 edges are {first * 1e9:.3f} ns apart")
    if t_switch is not None:
        if not tr[1] < t_switch < tr[2]:
            raise ValueError(f"cap_sel changed at {t_switch * 1e9:.3f} ns, not between the "
                             "second and the third clk312 edge")
        across = tr[2] - tr[1]
        if not 0.8 * T_WORD <= across <= 1.2 * T_WORD:
            raise ValueError(f"clk312 edges are {across * 1e9:.3f} ns apart across the "
                             "change of cap_sel")
        period = np.diff(tr[2:])
    else:
        period = np.diff(tr[1:])
    if np.any(np.abs(period - T_WORD) > 0.02 * T_WORD):
        bad = period[np.argmax(np.abs(period - T_WORD))]
        raise ValueError(f"clk312 edges are {bad * 1e9:.3f} ns apart, not {T_WORD * 1e9:.1f} ns")
    return tr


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


def child_cpu_s() -> float:
    """CPU seconds (user + system) of every child process waited for so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="run outside signoff at this corner (tt, ss_hot, ...)")
    ap.add_argument("--plot", help="write the far-end eye diagram PNG here")
    ap.add_argument("--cells", default=str(ROOT / "build" / "cells"),
                    help="folder of the leaf netlists with --corner (default build/cells)")
    ap.add_argument("--dir", help="run folder with --corner (default build/lane/CORNER)")
    ap.add_argument("--probe", action="store_true",
                    help="also write inner nodes (serialiser outputs, taps, pads) to probe.txt")
    ap.add_argument("--codes", help="with --corner only, for block debugging: PRE,POST,DCC_I,DCC_Q "
                    "in place of the model's and the logic's codes")
    args = ap.parse_args(argv)

    if os.environ.get("SIGNOFF_HEADER"):
        if args.codes:
            ap.error("--codes is for debugging outside signoff; the sign-off lane uses "
                     "the model's and the logic's codes")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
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
    run_dir.mkdir(parents=True, exist_ok=True)

    model = None
    if args.codes:
        try:
            pre, post, dcc_i, dcc_q = (int(x) for x in args.codes.split(","))
        except ValueError:
            ap.error(f"--codes takes four integers PRE,POST,DCC_I,DCC_Q, not {args.codes!r}")
    else:
        model_bench = _bench_module("model")   # benches/model.py: block runs and the model
        dcc_bench = _bench_module("dcc")       # benches/dcc.py: the duty flow, real logic
        model = model_bench.lane_model(header, netlist, run_dir / "model", vdd, vcc)
        pre, post = int(model.pre), int(model.post)
        duty = dcc_bench.find_codes(header, netlist, run_dir / "dcc", vdd, vcc, 50.0,
                                    seed=seed, temp_c=temp)
        dcc_i, dcc_q = int(duty["code_i"]), int(duty["code_q"])
    cpu_before = child_cpu_s()

    text = deck(header, netlist, pre, post, dcc_i, dcc_q, run_dir, vdd, probe=args.probe)
    log = spicekit.run(text, run_dir, name="lane", timeout_s=4 * 3600)
    cpu_lane = child_cpu_s() - cpu_before

    w = lanemeas.read_wrdata(run_dir / "lane.txt", WAVES)
    t = w["time"]
    figs = spicekit.figures(log)
    for k in ("lane_leg2_end", "lane_leg3_end", "lane_leg3b_end", "lane_cap_sel",
              "lane_cap_late_v", "lane_cap_late2_v"):
        if k not in figs:
            raise ValueError(f"the deck's legs did not report {k}")
    t_switch = figs["lane_leg3_end"] + T_CAP_READ if figs["lane_cap_sel"] == 1 else None
    edges = clk312_edges(t, w["clk312"], vdd, t_switch)
    t_edge0 = float(edges[0])
    t_edge1 = float(edges[1])
    t_edge2 = float(edges[2])                 # launches word 3, the first compared
    t_first = t_edge2 + L_MIN - UI
    vdiff = w["farp"] - w["farn"]
    sent = sent_bits(S_FIRST + N_COMPARE)[S_FIRST:S_FIRST + N_COMPARE]
    # measure_eye raises when the lag found lies at either edge of 0..MAX_LAG
    eye = lanemeas.measure_eye(t, vdiff, sent, t_first, UI, N_COMPARE, max_lag=MAX_LAG)
    t_bit = t_first + eye["lag"] * UI + eye["phase_s"]       # serial bit 64 at the sampler
    t0 = t_first + eye["lag"] * UI
    t1 = t0 + N_COMPARE * UI
    energy = lanemeas.energy_pj_per_bit(
        t, {"vcc": -w["i_vcc"] - w["i_term"], "vdd": -w["i_vdd"]},
        {"vcc": np.full_like(t, vcc), "vdd": np.full_like(t, vdd)}, t0, t1, 1 / UI)
    win = carve_windows(t, w["cip"] - w["cin"], w["cqp"] - w["cqn"], t0, t1)

    print(f"ffe_pre = {pre}")
    print(f"ffe_post = {post}")
    print(f"dcc_code_i = {dcc_i}")
    print(f"dcc_code_q = {dcc_q}")
    print(f"errors = {eye['errors']}")
    print(f"bits = {eye['bits']}")
    print(f"first_clk312_ns = {t_edge0 * 1e9:.3f}")
    print(f"second_clk312_ns = {t_edge1 * 1e9:.3f}")
    print(f"third_clk312_ns = {t_edge2 * 1e9:.3f}")
    print(f"cap_late_first = {int(figs['lane_cap_late_v'] > vdd / 2)}")
    print(f"cap_sel = {int(figs['lane_cap_sel'])}")
    print(f"cap_late_check = {int(figs['lane_cap_late2_v'] > vdd / 2)}")
    print(f"latency_ns = {(t_bit - t_edge2) * 1e9:.3f}")
    print(f"phase_ps = {eye['phase_s'] * 1e12:.1f}")
    print(f"eye_height_mv = {eye['eye_height_mv']:.1f}")
    print(f"eye_width_ui = {eye['eye_width_ui']:.3f}")
    print(f"energy_pj_per_bit = {energy:.2f}")
    for k in range(4):
        print(f"window{k}_ps = {win[f'window{k}_ps']:.1f}")
    print(f"iq_skew_ps = {win['iq_skew_ps']:.2f}")
    if model is not None:
        m_eye = float(model.eye_height_mv(sent))
        print(f"model_eye_height_mv = {m_eye:.1f}")
        if eye["eye_height_mv"] <= 0:
            raise ValueError("the lane's eye is closed: the model's agreement has no base")
        print(f"model_eye_error_pct = "
              f"{abs(m_eye - eye['eye_height_mv']) / eye['eye_height_mv'] * 100:.2f}")
    print(f"sim_ns = {t[-1] * 1e9:.3f}")
    for leg, edge, name in (("lane_leg3_end", t_edge1, "second"),
                            ("lane_leg3b_end", t_edge2, "third")):
        if abs(figs[leg] - edge) > 2 * T_MAX_STEP:
            raise ValueError(f"the deck stopped at {figs[leg] * 1e9:.3f} ns, not at the "
                             f"{name} clk312 edge ({edge * 1e9:.3f} ns) the waveform shows")
    print(f"cpu_lane_s = {cpu_lane:.1f}")
    print(f"cpu_s = {child_cpu_s():.1f}")
    # the eye picture: where --plot says, and always in the run folder (eye.png), so
    # that a sign-off run leaves one per corner and sample for the datasheet
    title = (f"Far-end eye: lane, {corner}, transistors, extracted driver and pads, "
             f"{N_COMPARE} bits")
    for path in ([args.plot] if args.plot else []) + [run_dir / "eye.png"]:
        lanemeas.plot_eye(t, vdiff, t_first + eye["lag"] * UI + eye["phase_s"] - UI / 2, UI,
                          N_COMPARE, path, title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicekit.SpiceError, ValueError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
