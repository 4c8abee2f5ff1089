# Quad-Carve: architecture and the conventions every block keeps

This page fixes what the blocks agree on: supplies, signal levels, bias, the
timing plan of the quarter-rate path and the bit order. A block's own header
comment gives its topology and sizes; this page gives what it must accept and
deliver. The limits are the Quad-Carve specification's (its opening paragraph
and the list of rows); the ports are those of the blocks-and-ports table.

## Supplies and corners
- `vcc` 2.5 V (2.375 to 2.625 V): every HBT CML stage. `vdd` 1.2 V (1.14 to 1.26 V):
  CMOS serialiser, dividers and static control. `vss` 0 V.
- Corners (signoff/quadcarve.limits.toml): tt (27 C), ss_hot (100 C), ss_cold (0 C,
  highest VBE, least headroom), ff_cold (0 C, vcc 2.625 V, highest VCE).
- Ratings, at every corner: npn13G2 VCE at most 1.4 V (BVCEO minimum) and 3 mA per
  0.07 x 0.9 um emitter; npn13G2v VCE at most 2.2 V, 0.5 mA per um of emitter.
  Forward base-collector voltage at the inner junction (VBIC's `vbc`,
  `@q.PATH.qnpn13g2[vbc]`: the kit's collector resistance puts it 0.1 to 0.2 V further
  forward than the terminals at a few mA), tt / ss_hot / ss_cold / ff_cold: switched
  npn13G2 (0.3 to 3 mA per emitter) at most 0.55 / 0.37 / 0.58 / 0.63 V; switched
  npn13G2v (El = 1) 0.39 / 0.19 / 0.46 / 0.46 V; npn13G2v tail units 0.57 / 0.45 /
  0.62 / 0.61 V. The limit is where fT at the device's own current density falls 10 %
  below its value at an inner VBC of -0.3 V (for tail units: where the output resistance
  halves); fT halves 0.14 to 0.34 V further on (benches/hbt_vbc_limit.py,
  docs/failures/hbt-inner-vbc-limit.md). Benches judge it with benches/hbtjunction.py,
  with runs of at least 16 equal symbols on the data inputs besides PRBS7.
  MOS: sg13_lv_* on vdd nodes (1.2 V rating), sg13_hv_* wherever a terminal sees vcc.

## HBT CML levels
| level | where | high | low | common mode | swing |
|---|---|---|---|---|---|
| L1 (data) | collector outputs; every data port (`d*`, `a*`, `b*`, `y*`, `q*`, `pre*`, `main*`, `post*`, `o*`) | vcc | vcc - 0.3 V | vcc - 0.15 V | 300 mV single-ended, 600 mVppd |
| L2 (clock) | every clock port (`ck*`, `ci*`, `cq*`, `s*` of cml_mux2, clock-tree outputs) | vcc - VBE | vcc - 0.3 V - VBE | vcc - 0.15 V - VBE (about 1.47 V at tt, 1.30 V at ss_cold) | 300 mV single-ended |

- L2 is L1 through an emitter follower (npn13G2 follower on an npn13G2v current
  source). Clock drivers (clk_in, dcc_corr, cml_buf, the divider's output) end in
  followers, so every clock port is L2 and its driver carries the fan-out.
- A two-level stage takes L1 on its top pair and L2 on its bottom pair; a
  single-level stage takes either. No stage stacks three levels: at ss_cold three
  VBEs and their VCEs do not fit under 2.375 V.
- Loads are rppd resistors to vcc: R_L = 0.3 V / I_tail.
- The driver outputs are pads: 50 ohm rppd back-termination to vcc per side, and the
  far end is 50 ohm per side to vcc.

## Bias
- bias_gen mirrors the 50 uA reference (into pin `iref`) onto tail bias lines
  `vb_*`. A tail unit is one npn13G2v, Nx=1 El=1, with a 2 kohm rppd emitter
  resistor: it carries 50 uA (0.1 V across the resistor). The reference device is
  the same unit, so a tail of N units (over an emitter resistor of 2 kohm / N)
  carries N x 50 uA at every corner. A tail of N units is written as parallel
  npn13G2v instances of Nx at most 8 each (Nx=8 + Nx=8 + Nx=6 for 22 units): the
  symbol passes Nx to the ngspice netlist and as m to the LVS netlist, and above
  Nx = 8 the kit's model gives the substrate a negative capacitance
  (docs/failures/driver-nx-over-8-tail.md).
- Bias lines: `vb_clk` (clock path), `vb_dat` (serialiser and retiming),
  `vb_drv` (carving multiplexers and driver tails). Each cell has one `vb` port and is tied
  to one of them in qc_tx. `en` low turns every tail off, the clock path's too, so
  with `en` low there is no clk312 and no wclk (see "Bring-up and power-down").
- vb is about 0.87 V at tt (VBE of a unit at 50 uA plus 0.1 V).
- carve_mux4 makes a local line vbl, 0.1 V below vb (four reference units on vb, an hv
  PMOS mirror and a diode of four units), and puts its output and gate tails on it with
  no emitter resistor: a tail's forward VBC depends on its base line, and the 0.1 V
  gives it room at ss_cold (docs/failures/carve-gate-tail-vbc.md). cml_latch and
  cml_mux2 put their tail (npn13G2v Nx = 8) on vb itself over its own 250 ohm emitter
  rppd: their former local line (a reference unit, an hv PMOS mirror and a diode unit,
  0.1 mA a cell) came up several ns after vb (docs/failures/cml-latch-vbl-slow-start.md).
- dcc_corr moves the crossings of I and Q by its 6-bit code (code 32 about 50 %).
- dcc_det (spice/dcc_det.spice) takes each clock at the carve clock pins through a
  limiting replica stage (dcc_lim: an npn13G2v pair with 8 kohm loads on vb_clk, and
  followers), so that the average it passes follows the crossings and not the clock's
  high and low levels, which mismatch makes unequal; then a replica low-pass filter
  (dcc_lpf, 20 to 29 ns) into a StrongARM comparator (strongarm) clocked by
  `dcc_clk`; `dcc_swap` exchanges the comparator's inputs.
  `dcc_i_dec` = 1 with `dcc_swap` = 0 means the clock's duty is above 50 %.
- qc_logic's duty loop (rtl/qc_dcc_loop.sv) takes decisions in pairs, one swapped,
  un-swaps them, finds both edges of the band the comparator's offset leaves, sets
  the code to their midpoint, and times out at either end stop with a flag.

## Clocks and the timing plan
- I and Q: 2.5 GHz, quarter rate, UI = 100 ps, period 400 ps. Q lags I by 90 degrees
  (100 ps). The four phases, each high for 200 ps:
  phi0 = I (cip > cin) high over [0, 200) ps, phi1 = Q high over [100, 300),
  phi2 = Ib high over [200, 400), phi3 = Qb high over [300, 400) and [0, 100).
- Input duty: I and Q may each have any duty from 45 to 55 % with the middle of each
  high phase where a 50 % clock's would be (the middles 1 UI apart); the benches run
  equal duties on I and Q with rising edges 1 UI apart, which is that case. dcc_corr
  moves both crossings of its clock about the middle of the high phase and nothing
  corrects the phase between I and Q, so with unequal duties and rising edges 1 UI
  apart the windows below alternate long and short and the far-end eye rows fail
  (docs/datasheet.md, Duty correction at the lane's clocks).
- carve_mux4 window k is the AND of the adjacent phases phi(k-1) and phi(k):
  w0 = Qb.I over [0, 100), w1 = I.Q over [100, 200), w2 = Q.Ib over [200, 300),
  w3 = Ib.Qb over [300, 400). Input `d{k}` reaches the output during window k only.
- cml_latch is transparent while ckp > ckn and holds otherwise. A latch on phase
  phi_j has its ckp/ckn on that phase's p/n (phi2 = I with p and n swapped).
- Divider chain: cml_div2 (two cml_latch and a cml_buf) divides I to 1.25 GHz;
  cml2cmos makes it a 1.2 V clock; three cmos_div2 give 625 MHz, 312.5 MHz (`clk312`)
  and 156.25 MHz (`wclk`). `div_rst` high holds every divider at q = 0.
- ser_32to8: ser_d changes on the rising edge of clk312 (the logic's launch edge);
  the first cmos_ser2 rank samples on the falling edge of clk312, half a cycle away
  from either launch edge.
- cmos_ser2 and cml_ser2: input `a` is sampled by a latch transparent while ck is low
  and is sent while ck is high; `b` goes through a low-transparent then a
  high-transparent latch and is sent while ck is low. So a is the earlier bit.
- cml_ser2's input latches close on the rising edge of their own clock, and qc_tx gives
  them the 1.25 GHz divider output inverted: the CMOS streams change about 0.7 ns after
  a rising edge of the divider output at tt (0.5 ns at ff_cold, 1.1 ns at ss_cold), so
  they are caught on its falling edge, 1.2 ns after the edge that launched them
  (docs/failures/lane-ser2-capture-phase.md). The 2.5 Gb/s outputs change at every
  divider edge, 46 to 73 ps after a rising edge of I over the corners
  (benches/retime_taps_tran.py). The CMOS streams' arrival moves by about 600 ps over
  the corners and vdd, so no one fixed edge is safe everywhere
  (docs/failures/capture-fixed-phase.md). The capture level (spice/capture.spice)
  gives the CMOS side the 1.25 GHz clock in either polarity. The control pin
  `cap_sel` (in, static 1.2 V CMOS, from qc_logic) set to 1 moves every CMOS clock
  and stream by 400 ps against the fixed CML capture edge. Its detector compares a
  replica stream with the divider's slave phase and drives `cap_late` (out, 1.2 V
  CMOS, static while the clocks run) to 1 when the streams change within 200 ps of
  the capture edge. Near that boundary cap_late can read 1 with both phases while
  both are safe (docs/failures/capture-both-phases-late.md), so the bring-up
  sequencer reads it N times per phase (CAP_CFG[15:12], 8 by default, each read after
  CAP_CFG[11:0] wclk cycles), reads the other phase only when the first one read late,
  and keeps the phase with fewer late reads (a tie keeps the first); late reads on
  both phases are flagged (STATUS.CAP_BOTH, and CAP_TOUT when every read was late),
  not a failure (CTRL.CAP_AUTO/CAP_MAN, CAP_CFG, CAP_CNT, STATUS.CAP_SEL). cap_sel
  comes from one flop on wclk: a register write that changes CTRL.CAP_AUTO and CAP_MAN
  together changes it at most once, one wclk cycle after the write. The sequencer waits
  CAP_CFG[11:0] + 3 wclk cycles after each change of the phase before its first read
  (the cap_sel flop and cap_late's two flops), so cap_late is sampled CAP_CFG[11:0] + 1
  cycles after the pin moves; the capture step takes at most 2 N (S + 1) + S + 9 cycles
  (1,113 at the reset values, 7.1 us). The change itself is glitch-free by design: the
  clock switch (ckswitch in spice/capture.spice: for each polarity an enable of two
  cmos_dffnr flops on that polarity's falling edge, break before make, all four reset
  by div_rst) ends the old clock at its second falling edge after the change and holds
  ck1g low for 1.6 ns, so clk312 and wclk each get one phase 1.2 ns longer and move
  1.2 ns later; no phase of ck1g, clk312 or wclk came shorter than 0.969 of its nominal
  half across flips both ways (benches/capsel_flip.py, schematic, tt, ss_hot, ss_cold,
  ff_cold). After div_rst's release the first ck1g edge is cka's third rising edge with
  cap_sel 0 (1.6 ns later than through a plain multiplexer), its second with cap_sel 1.
  cml_div2r holds the divider while `div_rst` is high.
  DCC_I and DCC_Q are applied while the duty loop is idle, including the cycle in which
  it takes its start (the search then starts from the written code), and refused with
  STATUS.WR_REFUSED once it runs (tb/qc_logic_tb.sv race_* cases, benches/logic.py,
  Icarus 13, RTL).
  Measured (benches/capture_tran.py, schematic): at least 131.5 ps of setup (ss_cold,
  vdd 5 % low) and 212.4 ps of hold (ff_cold) in the eight of the twelve conditions
  (corner and vdd +-5 %) with figures; tt with vdd 5 % low stopped ("timestep too
  small"), and ss_hot and ss_cold with vdd 5 % high and ff_cold with vdd 5 % low are
  not run (docs/failures/capture-bench-cost.md). After a change of cap_sel, cap_late
  takes 2.3 to 3.6 ns (ss corners) to show the new phase.
- retime_taps: the four 2.5 Gb/s streams change together. They are caught by four
  latches on phi1, then staggered by chains of latches, one quadrature phase (1 UI)
  per latch, 22 latches in all (setup 227 to 254 ps, hold 146 to 172 ps over the
  corners, benches/retime_taps_tran.py). Each window k gets three
  copies that change at the opening of phi(k+2), 200 ps before its window, so that a
  copy is stable over the window with 100 ps to spare on each side:
  pre{k} carries the bit after main{k}, post{k} the bit before it.
- Latency, from the rising edge of clk312 that launches a word (t0) to the far end, in
  the order the word passes (serial bits 32w .. 32w + 31 of word w; group s is bits
  8s .. 8s + 7):
  1. clk312 toggles on a rising edge of ck625, e0 (t0 = e0 + t_div, the cmos_div2
     delay, about 0.3 ns). The first cmos_ser2 rank takes the word at the falling edge
     of clk312 (made by the ck625 edge 16 UI after e0) and its second half at the next
     rising edge; the second rank, on ck2 (ck625 through cmos_ckbuf's two stages), sends
     group s from the ck625 edge e0 + (32 + 8s) UI: group 0 two ck625 cycles, 32 UI,
     after e0.
  2. The group reaches cml_ser2's inputs d_cmos after that edge (cmos_ckbuf, cmos_ser2,
     cmos2cml; the capture detector's replica stream, a = 1 and b = 0, rises with it).
  3. cml_ser2 takes it on its next capture edge (rising crossing of dvn - dvp); cap_sel
     keeps that edge 200 to 600 ps after the arrival (the detector's boundary), so this
     wait, the crossing from the CMOS clock to the CML clock, is 2 to 6 UI and is fixed
     by the corner's d_cmos and cap_sel, not by the architecture alone.
  4. From t_I, the rising crossing of I (at the carve clock pins) that times that
     capture edge: cml_ser2 j sends bit 8s + j for 4 UI (then bit 8s + 4 + j), it enters
     retime_taps on stream j and carve window j + 1, and leaves carve_mux4 in the UI
     that starts at t_I + (5 + j) UI; bit 8s + 4 + j 4 UI later. So bit 8s + k leaves in
     the UI starting L_CML + k = 5 + k UI after t_I.
  5. The driver and pads (about 20 ps, T_DRIVER) and the channel (channel14: 2.071 ns,
     its pulse response's peak after the pulse's centre with 50 ohm, 180 fF at the far
     end, channel.build.pulse_response) add T_OUT = 2.091 ns.
  From t0 that is 32 UI - t_div + d_cmos + (2 to 6 UI) + 5 UI + T_OUT, about 60 to 64 UI
  to the start of bit 32w's UI at the far end. Measured (benches/lane.py, schematic
  netlists, driver and pads extracted, 5 ps): at tt, the group reached cml_ser2 346 ps
  after its ck625 edge and waited 337 ps for the capture edge; bit 32 was sampled
  61.8 UI after t0, 50.0 ps into its UI (the eye's centre; 44.5 ps at ss_cold with a
  30 ps T_DRIVER, 32 bits). The lane (benches/lane.py) finds e0, the
  replica's rise, the capture edge and t_I from its waveforms (clock edges, not data) and
  compares word 1 (bits 32 .. 159) in the UIs starting at t_I + 5 UI + T_OUT, searching
  only the sampling phase within each UI: a stream one bit late or early fails the
  compare. It also requires the capture edge to lie at least 50 ps from the replica's
  rise on either side (otherwise which edge takes the group is open).

## Bit order
word[0] is sent first. ser_d[i] of a 32-bit group is the i-th bit sent. Through
ser_32to8: first rank cmos_ser2 #k has a = d[k], b = d[k+16]; second rank #i has
a = r[i], b = r[i+8]; so q[i] carries bits i and i+8 of each 16-bit half. cml_ser2 #j
has a = q[j], b = q[j+4]: its output carries bits j then j+4 of each 8-bit group.
Stream j (bits 4m+j) enters carve window (j+1) mod 4, so the serial order is kept
with the windows in turn.

## FFE
Output = main - pre - post, each tap a 1-UI-spaced copy of the same data. The 16
driver units are shared: pre takes `ffe_pre` units, post takes `ffe_post` units and
main the rest (16 - pre - post); a unit on pre or post carries its tap inverted.
The codes reach the driver as thermometer pins: qc_logic keeps 4-bit register codes
(0 to 8 each, pre + post at most 8) and drives `ffe_pre[7:0]` and `ffe_post[7:0]`
with bit k = (code > k); bit k of `ffe_pre` sends segment k to pre, bit k of
`ffe_post` sends segment 8 + k to post. The drawn driver then holds no decoder. A
transition bit gets all 16 units and a long run 16 - 2 (pre + post), so post = 6
(main 10) gives 20 log10(16 / 4) = 12 dB of de-emphasis.

## Tap currents and what is powered down
- The three carve_mux4 are one drawn cell with a strap (ports `opb onb vbl vbh`):
  main ties `opb`, `onb` to its outputs and `vbh` to its own local line `vbl` (60.5 ohm
  loads, a 96-unit tail, 4.8 mA: the fast edges into the driver's 16 main pairs); pre
  and post tie `opb`, `onb` to vcc and `vbh` to vss (121 ohm, 48 units, 2.4 mA: the
  same 300 mV swing into their 8 alternate pairs). Half the tail on the 60.5 ohm loads
  (half the swing) was tried first: the post pairs then steered about 87 % of their
  current (docs/failures/carve-tap-half-swing.md).
- A carving multiplexer whose code is 0 is off: qc_tx feeds the pre and post cells'
  `vb` through a bias-line switch (cells/bias_sw.sch) from `vb_drv`, closed by
  `ffe_pre0` / `ffe_post0`, the thermometer bit that is 1 exactly when the code is 1 or
  more. Off, both outputs rest at vcc and the driver's alternate pairs of that tap carry
  no tail current (its code is 0).
- The capture step's early/late detector (the replica cmos2cml, cml_buf and four
  cml_latch of spice/capture.spice) and the duty detector's limiters (dcc_det) are on
  their own switched lines, closed by `cap_det_en` (from `vb_dat`) and `dcc_det_en`
  (from `vb_clk`), outputs of qc_logic, static 1.2 V CMOS, high = on, each from one wclk
  flop that is high in reset. `cap_det_en` is high in OFF, in the bias wait and through
  the capture step, and falls at the edge after the step ends (1 cycle after the last
  read, or CAP_CFG[11:0] + 4 cycles after it when the step ends by going back to the
  first phase). `dcc_det_en` is high until the duty loop ends (converged or timed out)
  and falls at the edge after READY or FAILED; it rises again, with the loop's start,
  for a CTRL.CAL rerun, DCC_SETTLE + 4 cycles before the first `dcc_clk`. Both are
  high from the reset, with `en`, so a bring-up finds its detectors on since the reset;
  its first read of `cap_late` comes BIAS_WAIT + CAP_CFG[11:0] + 4 wclk cycles after
  the edge that leaves OFF: 6.99 us at the reset values, 38.4 ns at the smallest
  (tb/qc_logic_tb.sv, benches/logic.py, Icarus 13, RTL). While the detector is
  off, cap_late means nothing; CAP_CNT.CAP_LATE reads it through its two flops.

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x0B | DET | [0] | 0 | CAP_HOLD: 1 holds cap_det_en high after the capture step (for a read of CAP_CNT.CAP_LATE); 0 releases it |
| | | [1] | 0 | DCC_HOLD: 1 holds dcc_det_en high after the duty loop; 0 releases it |
| | | [15:2] | 0 | must be 0, else refused (WR_REFUSED) |
| 0x14 | CAP_CNT (ro) | [10] | 0 | CAP_LATE: cap_late now, through its two wclk flops (meaningful while cap_det_en is high) |

## Bring-up and power-down
qc_logic runs on wclk and clk312, which the macro makes from I (cml_div2r, capture,
three cmos_div2), and every stage of that clock path is on bias_gen's `vb_clk`: the
logic's clocks run only while `en` (bias_gen's enable) is high and `div_rst` is low.
So `en` needs no clock edge to rise: it is high in reset and out of it (an
asynchronous reset value, one flop), and the sequence from power-up is the host's
alone:
1. Supplies, iref and the I and Q clocks come up with `rst_n` low: `en` is high, so
   bias_gen starts with the supplies, and `div_rst` (the inverse of `rst_n`) holds the
   dividers. Hold `rst_n` low until the bias lines have settled: 10 ns after the
   supplies' ramp covers the slowest corner (benches/power_up.py).
2. `rst_n` rises: `div_rst` falls, the dividers start, and each of the logic's two
   reset synchronisers releases its clock's flops at its second edge; from then
   register writes are taken.
3. The host writes the registers it needs and then CTRL with EN set: the sequencer
   leaves OFF, waits BIAS_WAIT, runs the capture step and the duty loop, and ends in
   READY or FAILED (STATUS). A CTRL write with EN 0 before that changes nothing.
Power-down: CTRL.EN = 0 once the sequencer has left OFF lowers `en` at the next wclk
edge. Every tail turns off, the clocks with them, and the logic stands still (it then
takes no register write); `en` stays low whatever edges a stopping clock still
gives. Only `rst_n` brings the macro back: `en` rises at once with the reset, and the
sequence starts again at step 1. Measured: the logic bench with its clocks running
only while `en` is high (tb/qc_logic_tb.sv, cases bringup_from_reset, abort_*,
pdn_en_stays_low; Icarus 13, RTL); qc_tx on transistors at tt from the supplies'
ramp with `en` high as out of reset (benches/power_up.py, figures in the datasheet).

## Tap training and patterns
qc_logic takes coefficient requests for the FFE taps from the far-end partner over a
back-channel, after the manner of the 10GBASE-KR training frames (no compliance is
claimed). Ports, on wclk, four-phase handshake:
- `tr_valid` (in): raised with the fields stable and held until `tr_ack` rises, then
  dropped; a new request only after `tr_ack` has fallen. It passes two flops, so it
  may come from another clock.
- `tr_cmd[1:0]` (in): 0 update, 1 preset (pre 0, post 0), 2 initialise (TR_INIT), 3 done.
- `tr_pre[1:0]`, `tr_post[1:0]` (in): 0 hold, 1 increment, 2 decrement, 3 reserved.
- `tr_ack` (out): rises once per request, 3 wclk edges after `tr_valid`; falls 3 edges
  after `tr_valid` falls.
- `tr_stat_pre[1:0]`, `tr_stat_post[1:0]` (out): valid while `tr_ack` is high: 0 not
  updated, 1 updated, 2 at minimum, 3 at maximum.

Order: a request applies only while training is active: CTRL.TR_EN set, the sequencer
READY and the training not ended. Requests during bring-up, a duty calibration (its
CTRL.CAL rerun included), FAILED or OFF, or with TR_EN 0, are answered "not updated"
and change and count nothing, so the duty loop and the training never run at once.
With TR_EN 1, writes of FFE, TR_INIT and TR_MAX are refused (WR_REFUSED). A CTRL
write taking TR_EN from 0 to 1 starts a training: it clears TR_CNT, TR_DONE, TR_TOUT
and TR_RSVD.

Update rule: a reserved field refuses the whole request (both statuses 0;
STATUS.TR_RSVD set; counted in TR_CNT[15:10]). Otherwise the decrements go first, then
an increment of pre, then one of post, each against the codes so far. A decrement at 0
answers at minimum; an increment that would leave pre + post > 8 answers at maximum
(this also bounds each code to 8); that tap keeps its code. So pre + 1 with post - 1
at a sum of 8 moves both, and both incremented at a sum of 7 moves pre while post
answers at maximum. Preset and initialise answer updated on both taps; done changes
nothing and ends the training (TR_DONE). Main takes 16 - pre - post units, as with FFE
writes. Each request taken while active counts in TR_CNT[9:0] (done and refused ones
too); the one that brings the count to TR_MAX ends the training with TR_TOUT unless it
is a done request, so at most TR_MAX requests are applied. TR_CNT gives the
train_requests figure.

Patterns: CTRL.GEN_PAT and CTRL.CHK_PAT choose PRBS7 (x^7 + x^6 + 1), PRBS15
(x^15 + x^14 + 1) or PRBS31 (x^31 + x^28 + 1), not inverted. Reset is PRBS7, which the
lane keeps. A change of pattern while the generator runs goes on from the last bits; if
the new pattern would read all zeros, one zero word goes out and the generator restarts
from its seed. A change of CHK_PAT drops the checker's lock and reseeds it
(tb/qc_logic_tb.sv, benches/logic.py, Icarus 13, RTL).

| addr | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | CTRL | [9] | 0 | TR_EN: training on |
| | | [11:10] | 0 | GEN_PAT: 0 PRBS7, 1 PRBS15, 2 PRBS31; 3 refused |
| | | [13:12] | 0 | CHK_PAT: as GEN_PAT |
| | | [15:14] | 0 | must be 0 |
| 0x09 | TR_INIT | [3:0] | 0 | pre of initialise, 0..8 |
| | | [7:4] | 4 | post of initialise, 0..8; refused if pre + post > 8 or with TR_EN |
| 0x0A | TR_MAX | [9:0] | 255 | requests per training, 1..1023; refused with TR_EN |
| 0x10 | STATUS | [12] | 0 | TR_ON: training active |
| | | [13] | 0 | TR_DONE |
| | | [14] | 0 | TR_TOUT |
| | | [15] | 0 | TR_RSVD: sticky; cleared by CTRL.CLR and at a training's start |
| 0x15 | TR_CNT (ro) | [9:0] | 0 | requests taken in the training |
| | | [15:10] | 0 | requests refused for a reserved field (saturating at 63) |

FFE (0x01) is refused while CTRL.TR_EN is 1 and reads the codes in use, trained ones
included.

The far-end partner (model/partner.py) is what a receiver could run: on the sampled
far-end signal of the model's per-tap pulse responses at the corner (PRBS7, 16 periods
a request, 2 mV rms noise, seeded), sign-sign LMS proposes a move of one tap (error
e_n = y_n - A d_n against the decisions' neighbours: pre from sign(sum e_n d_(n+1)),
post from sign(sum e_n d_(n-1))), and the partner keeps a move only if its own eye
estimate, from cursors it estimates from its samples and decisions, does not fall; it
sends done when no tap asks for a change. The model bench runs it against the real
qc_logic in Icarus (tb/train_tb.sv, benches/trainloop.py) and the lane takes the codes
that this training found.

## Names in SPICE
A bus of blocks.md is written in SPICE port lists and node names as separate nets,
least significant bit first, without brackets: `d[31:0]` is `d0 d1 ... d31`,
`ffe_pre[7:0]` is `ffe_pre0 ... ffe_pre7`, `code[5:0]` is `code0 ... code5`.
Differential ports are `NAMEp NAMEn` in that order (`d0p d0n`, `pre0p pre0n`).
