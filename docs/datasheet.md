# Quad-Carve datasheet

Quad-Carve is a 10 Gb/s NRZ transmitter IP for IHP SG13G2: quarter-rate pulse
carving with a 3-tap FFE. Each tap has its own HBT 4:1 multiplexer whose 1-UI
windows are carved by ANDing adjacent quadrature phases, and the taps sum in a
segmented CML driver with rppd back-termination. HBT CML at 2.5 V runs every stage
at 1.25 GHz and above; 1.2 V CMOS serialises below. The results table is the
README's (from signoff's spec/table.md); this page gives the design, block by
block, and how it differs from the published design it follows.

## The published design and the three changes

The technique follows the quarter-rate 48 Gb/s PAM-4 electrical transmitter with
a 3-tap FFE in 65 nm CMOS of *Design of High-Speed Power-Efficient Transmitter
Systems with Bandwidth Extension Techniques* (H. Do, Ph.D. dissertation, Seoul
National University, 2022; chapter 3: 3.1 Overview, 3.3 Design Consideration on
4:1 MUX, 3.4 Proposed PAM-4 Electrical Transmitter), with the 4:1 tree of
*60Gb/s NRZ and PAM4 Transmitters for 400GbE in 65nm CMOS* (P.-C. Chiang et al.,
ISSCC 2014, paper 2.3) as the second reference. Three things change, as the
Quad-Carve specification states.

| block | published design | Quad-Carve | why |
|---|---|---|---|
| carve_mux4, ffe_driver (modulation) | PAM-4: an MSB and an LSB 4:1 multiplexer per tap, summed 2:1 in the combiner | NRZ: one 4:1 multiplexer per tap, one segmented driver | 14 dB of loss at 5 GHz leaves no room for an eye a third the size: PAM-4's eye at the same swing is a third of NRZ's, and the channel's post-cursor ISI takes much of what is left |
| retime_taps, ffe_driver (tap spacing) | sub-UI (0.5 UI, fractionally spaced) taps | taps 1 UI apart | fractional spacing boosts too little at Nyquist (5 GHz) for this channel; the statistical-eye model compares the three spacings on it (run H's model bench, transistor block runs with the extracted carve_mux4, driver and pads, an estimate assuming 2 mV rms noise, 1 ps rms random jitter and the windows' deterministic jitter): eye heights at BER 1e-12 of 147.1 to 160.0 mVppd at 1 UI, 123.0 to 146.9 at 0.75 UI and 89.5 to 97.8 at 0.5 UI, widths 0.65 to 0.67 / 0.69 to 0.70 / 0.64 to 0.66 UI; per corner (tt / ss_hot / ss_cold / ff_cold) the most height at 1 / 1 / 1 / 1 UI and the most width at 0.75 / 0.75 / 0.75 / 0.75 UI: 1 UI keeps the most height |
| retime_taps (tap delay) | a slow-wave double-shielded coplanar waveguide delays the taps | CML latch chains on the quadrature phases, one latch per UI | the kit does not model the slow-wave line; latches give delays that are exact multiples of the clock's UI at every corner, at the cost of clock power (22 latches, 11.0 mA) |

## Blocks

The conventions the blocks keep (levels, bias, timing plan, bit order) are in
docs/architecture.md. Each leaf's schematic header gives its topology and sizes.

| block | view | what it does here |
|---|---|---|
| ser_32to8 | SPICE of cmos_ser2 | 32 x 312.5 Mb/s to 8 x 1.25 Gb/s, 1.2 V CMOS latch-based 2:1 tree of 24 cmos_ser2 and the capture's replica (616 MOS with its two clock buffers; 1,016 with the former 40-MOS stage); cmos_ser2 a 24-MOS C2MOS stage: a local ckb inverter, a on one C2MOS latch, b on two and an inverter, two C2MOS multiplexer branches driving y (cells/cmos_ser2.sch); benches/ser_32to8_tran.py, schematic, 160 PRBS7 bits on each stream, tt / ss_hot / ss_cold / ff_cold: 0 errors, the 1.25 GHz clock to q 448-513 / 622-710 / 611-698 / 335-382 ps, first rank setup / hold 1.47 / 1.70, 1.41 / 1.75, 1.40 / 1.76, 1.51 / 1.67 ns, second rank 1056 / 464, 836 / 657, 844 / 648, 1205 / 338 ps, vdd 982 / 905 / 900 / 1073 uA (1048 / 971 / 968 / 1137 with the 40-MOS stage); the CML capture after it (benches/capture_tran.py, the phase the detector keeps held) setup / hold 358.0 / 374.0, 432.5 / 272.3, 417.1 / 301.1, 580.3 / 169.9 ps |
| cmos2cml | leaf | 1.2 V CMOS to 2.5 V HBT CML: 0.2 mA tail (4 units) into 1.5 kohm, 299 mV swing, 37.7 ps 20-80 % edges, 322 uA from vcc at tt (benches/cmos2cml_tran.py, schematic) |
| cml_ser2 | SPICE of cml_latch, cml_mux2 | HBT 2:1 at 1.25 GHz: 4 x 2.5 Gb/s |
| retime_taps | SPICE of cml_latch | pre, main and post copies 1 UI apart (latch chains on I and Q) |
| carve_mux4 | leaf, drawn (layout/carve_mux4.py) | HBT 4:1: input k passes in window k, the AND of two adjacent quadrature phases; output and gate tails on a local bias line from four reference units; one cell with a strap (ports opb, onb, vbl, vbh): main 96 tail units designed for 4.8 mA (4.73 mA at tt, 4.58 mA at ss_cold) into 60.5 ohm loads (fast edges into the driver's 16 main pairs), pre and post 48 units, 2.4 mA, into 121 ohm (the same 300 mV swing into 8 pairs), and powered down at code 0 (bias_sw); data inputs through a 0.19 V RC level shift, window followers 0.4 mA through a 0.175 V one, steering pairs Nx = 4; 8.22 mA a main cell at tt (benches/carve_mux4_tran.py, schematic); drawn 34,572 um2, its extraction in every lane, model and dcc run; the carve bench on the extraction: 0 errors in 127 bits, eye width 0.98 to 0.99 UI at four corners (benches/carve.py) |
| ffe_driver | leaf, drawn (layout/ffe_driver.py) | 16 segmented CML units of 22 tail units (1.1 mA), main - pre - post, rppd back-termination; pair bases level-shifted by 165 uA current sinks (npn13G2v Nx = 4 behind RLC 3 kohm; main coupling capacitor CCM 1.75 pF) so that the pairs' inner VBC stays at 0.314 V or less (ss_hot, limit 0.37; benches/ffe_driver_vbc.py); switches hv nmos 32 um; thermometer code pins from the logic; base buses drawn for their resistance (The driver's wiring resistance); near end settled, by hand on the extraction with the wires at each corner's temperature (The near end, settled): swing 853.6 to 945.5 mVppd, deemph_max 17.63 to 18.10 dB, deemph_min -0.079 to +0.033 dB, AC common mode at most 11.84 mV rms, slowest 20-80 % edge 23.7 ps; return loss 9.41 to 11.29 dB |
| pad_esd | leaf, drawn (layout/pad_esd.py) | 70 um bondpad and the kit's 2 kV ESD diodes, 180.0 fF per side at tt on its extraction |
| clk_in | leaf | 100 ohm differential termination and CML receiver for I or Q |
| dcc_corr | leaf | CML duty-cycle corrector with a 6-bit offset DAC |
| clk_tree | SPICE of cml_buf | fans I and Q out one buffer deep: four cml_buf (I and Q each to retime_taps and to the three carve_mux4), the divider on the I retiming buffer (12 latch clock pairs on each retiming net); clock path 19.27 mA at tt (benches/clk_tree_tran.py, schematic) |
| cml_div2 | SPICE of cml_latch, cml_buf | 2.5 GHz to 1.25 GHz (qc_tx uses cml_div2r, the same divider with a reset) |
| cml2cmos | leaf | CML clock to 1.2 V CMOS |
| cmos_div2 | leaf | 625, 312.5 and 156.25 MHz; `div_rst` sets the word-clock phase |
| bias_gen | leaf | mirrors the 50 uA reference onto the three tail bias lines: beta-helper loop with 150 fF compensation behind a 3.3 kohm zero resistor and a 0.57 mA bleed (phase margin 53.1 to 65.2 deg at 148 to 283 MHz, peaking at most 2.44 dB), base-current cancelling resistor (mirror within -1.03 to +0.02 %), a start-up whose injector into iref is clamped one VBE above vbm (every test tail within 1 % of its final current 5.7 to 6.7 ns after the supply ramp starts, on dummy loads), 0.34 pF on vb_clk and vb_dat, 4.05 pF on vb_drv against the driver's data-following base current (ripple 41 to 45 mV on vb_clk and vb_dat, 18 to 20 mV on vb_drv, under every tail's collector pumping in phase; docs/failures/nearend-deemph-min-bias-line.md), enable switch in the helper's collector; 0.73 to 0.80 mA (benches/bias_gen_ac.py, bias_gen_op.py, schematic). In the lane the lines settle within 2 % later, at 5.5 to 9.9 ns (the driver's start-up load; Start-up below) |
| bias_sw | leaf | switches a tail-bias line off: an lv PMOS pass, an NMOS pull-down and an inverter, a MIM on the switched line; four in qc_tx: the pre and post carve_mux4 (on when their code is 1 or more), the capture detector and the duty detector's limiters (on from reset through their bring-up step, then off: cap_det_en, dcc_det_en from qc_logic); on: tails within -0.35 % (ss_hot) of their current, off: 0.11 to 0.23 mA left of a carve_mux4, turn-on to 1 % in 11 to 30 ns (benches/bias_sw_tran.py, schematic) |
| dcc_lim, dcc_lpf, strongarm, dcc_det | leaves and their SPICE level | the duty detector at the carve clock pins: a limiting replica stage (npn13G2v pair, 8 kohm loads, followers; 0.31 mA a clock) so that the clock's level asymmetry does not read as duty, a replica low-pass filter, a StrongARM comparator with hv input devices and hv transmission gates that swap its inputs; duty error after correction 0.06 to 0.73 % at the four corners and 0.13 to 0.61 % over the ten tt mismatch runs (benches/dcc.py through signoff in run F, schematic, input duty 45 and 55 %) |
| capture | SPICE of cml_latch, cml_buf, cml2cmos, cmos2cml, cmos_ckmux, cmos_dffnr, cmos_ser2, cml_divrst | in qc_tx: selectable capture phase, pins `cap_sel` (in) and `cap_late` (out); the early/late detector on its own switched bias line, off after the capture step (4.72 mA from vcc at tt, benches/bias_sw_tran.py); divider reset on `div_rst`; the phase changes through a glitch-free clock switch (ckswitch: an enable of two cmos_dffnr flops per polarity on its own falling edge, break before make, reset by div_rst; 112 MOS), so a flip of cap_sel while the clocks run stretches one phase and never shortens one (table below); 4.94 mA from vcc and 1.11 mA from vdd at tt; capture_setup_ps / capture_hold_ps with the phase the detector chooses (benches/capture_tran.py, schematic): with ckswitch, tt 298.0 / 430.8; with the static multiplexer it replaced, tt vdd +5 % 379.8 / 355.7, ss_hot vdd -5 % 192.6 / 495.0, ss_hot 350.1 / 348.5, ss_cold vdd -5 % 131.5 / 558.0, ss_cold 331.2 / 359.0, ff_cold 536.5 / 212.4, ff_cold vdd +5 % 191.6 / 561.4 (the clock switch moves no edge once the clocks run); least 131.5 ps of setup and 212.4 ps of hold in the eight of twelve conditions with figures; tt vdd -5 % stopped (timestep too small), ss_hot and ss_cold vdd +5 % and ff_cold vdd -5 % not run |
| qc_logic | SystemVerilog (rtl/) | registers (refused writes flagged), bring-up sequencer with a time-out on every wait (bias, duty) and a bounded capture-phase step (N reads of cap_late per phase, the phase with fewer late reads kept, late reads on both flagged; cap_sel from one flop), PRBS7, PRBS15 and PRBS31 generator and checker, the duty loop (decision pairs with swapped inputs, band edges, time-outs at the end stops), the tap-training port (Tap training), thermometer FFE code pins, reset synchronisers, the 64:32 flop-mux-flop stage; the bias enable en (one flop, high in reset and out of it, so that the macro's clocks run once rst_n rises; low after CTRL.EN is cleared once the bring-up has begun: a power-down that rst_n ends), the detector enables cap_det_en / dcc_det_en (one flop each, on from reset to the end of their step, hold bits in DET); placed and routed by the kit's stock OpenROAD flow (flow/): 6,305 cells, 93,224 um2, no route or antenna violation, setup / hold slack +0.1386 / +0.1325 ns slow and +0.7578 / +0.1049 ns fast with a 5 % derate on cells and nets, 0 unconstrained endpoints (benches/flow.py in run H) |
| model | Python (model/) | per-tap far-end pulse responses from the corner's transistor block runs; FFE codes by a full search and by the training partner (model/partner.py); the carve windows' deterministic jitter from the corner's clock path; statistical eye at BER 1e-12 |

The capture phase's clock switch across a flip of cap_sel, 0 to 1 and back while the
clocks run (benches/capsel_flip.py: capture with its real cml_div2r and the cmos_div2
chain, the I clock from benches/clocksrc.py, schematic netlists, `python3
benches/capsel_flip.py --corner C`); shortest high / low time across both flips against
the nominal halves 400 ps (ck1g, 1.25 GHz), 1.6 ns (clk312) and 3.2 ns (wclk):

| corner | ck1g ps | clk312 ns | wclk ns | least ratio to nominal | longest ck1g low ns | enable settled before the next rising edge ps | CPU s |
|---|---|---|---|---|---|---|---|
| ss_hot | 398.8 / 400.6 | 1.613 / 1.586 | 3.211 / 3.190 | 0.991 | 1.599 | 244 | 250 |
| ff_cold | 387.6 / 411.7 | 1.607 / 1.593 | 3.205 / 3.196 | 0.969 | 1.611 | 308 | 620 |
| tt | 394.9 / 404.4 | 1.610 / 1.590 | 3.209 / 3.191 | 0.987 | 1.603 | 261 | 401 |
| ss_cold | 406.3 / 391.2 | 1.613 / 1.586 | 3.212 / 3.187 | 0.978 | 1.590 | 241 | 387 |

No runt at any corner; with cap_sel placed 84 and 115 ps before the sampling edge
(ss_hot, `--shift 330 -212`, 319 CPU s) the first flop took the change one edge later,
still without a runt. The flip adds one 1.6 ns low phase of ck1g, so clk312 and wclk
each get one phase 1.2 ns longer; the shortest phases, 0.969 to 0.991 of nominal, are
the spread of ck1g's duty (387.6 / 411.7 ps at ff_cold). Not run: a flip timed to make a first flop metastable, the
extracted netlist, vdd +-5 %. A first version whose flops came from cmos_div2 set the
enable only 19 ps before the next rising edge at ss_hot (docs/failures/capture-ckswitch-enable-late.md).

## The drawn blocks

Three blocks are drawn by short scripts that place the kit's PCells at hand-written
coordinates and draw the metal themselves (`make layout`); the GDS is written under
build/ and not committed. Zero DRC errors in the kit's KLayout deck and an LVS match
(signoff run signoff/driver.toml and signoff/carve.toml: drc, lvs, pex). The lane, nearend,
rl, dcc and the model's block runs simulate the extractions: ffe_driver's is Magic's
(capacitance only, through `signoff extract`) with the drawn wires' resistance and its
identical parallel units written once with m (layout/merge_parallel.py; the same devices
and every wiring capacitor); pad_esd's is the project's own (layout/pad_esd_extract.py:
the ESD diodes from the kit's KLayout LVS deck, which Magic cannot extract, and Magic's
wiring capacitance); carve_mux4's is signoff's (Magic, capacitance only: Magic's
resistance extraction runs on the cell but leaves its HBTs off the wire networks, none
on a window net; layout/carve_mux4.py). The netlists simulated for ffe_driver and
carve_mux4 are those extractions reduced by layout/reduce_pex.py (floating rppd-body
nodes folded exactly, capacitors under 0.1 fF between two nodes off vss moved to vss;
section Reduced extractions).

| block | area | floor plan | extracted wiring on its ports |
|---|---|---|---|
| ffe_driver | 186.0 x 419.1 um = 77,943 um2 | two columns: each segment's pair part (pairs, switches, latch, gate MIMs) beside its tail part (three tails, 22 RE units), 16 segments at a 17 um pitch in the order 0 8 2 10 4 12 6 14, 15 7 13 5 11 3 9 1 (a tap's units on both halves), txp and txn mirror-symmetric, RTP and RTN at the pad side | txp 89.5 fF, txn 86.7 fF; tap inputs 10.5 to 17.3 fF; vb 684.2 fF; 3,134 fF in all |
| carve_mux4 | 215.0 x 160.8 um = 34,572 um2 | the loads (RLPA, RLPB, RLNA, RLNB, RCM) and the pins op, on, opb, onb at the driver-side edge, under them the op and on buses (TopMetal1), the data pairs and steering transistors, the output tail (6 vbl + 6 vbh devices, mirror-symmetric); four slices at a 27 um pitch, each straight from its data pair down through follower and CWB to its window gate, the right two mirror images of the left two; all eight clock branches from the pins to the gates 71.0 um long; the data level shifts at the sides; every wire and via of the tail path sized for 5.5 mA with at least two cuts | op 30.9 fF, on 35.0 fF; window nets 23.3 to 24.6 fF; clock pins 12.5 to 17.7 fF; 1,317 fF in all |
| pad_esd | 90.0 x 117.7 um = 10,593 um2 | the bondpad (TopMetal2 plate, Metal3 bottom ring), the two diodes below it turned towards it, Metal3 vcc and vss rails | pad to vss 117.3 fF, pad to vcc 13.9 fF (wiring); with the diodes 180.0 / 182.2 / 179.4 / 178.9 fF a side at tt / ss_hot / ss_cold / ff_cold (benches/pad_esd_ac.py, 1 GHz) |

Wiring capacitance of the extraction against the estimates the schematics carried
before they were drawn (ffe_driver; the estimates left the schematic for LVS; the extraction's
capacitors summed per net, build/pex/ffe_driver.spice of `make layout` at commit fce2edd):

| net | estimate | extracted |
|---|---|---|
| txp / txn | 30 fF | 89.5 / 86.7 fF |
| level-shifted base nets lmainp, lmainn, lprep, lpren, lpostp, lpostn | 10 fF each | 82.3, 82.0, 70.8, 70.2, 71.4, 69.4 fF (CCM's bottom plate on the main nets; the buses widened for their resistance) |
| tap inputs prep ... postn | 0 (20 fF counted in carve_mux4's output) | 10.5 to 17.3 fF (prep, pren 11.0; mainp, mainn 17.2, 17.3; postp, postn 10.5) |
| vb | 15 fF | 684.2 fF |

carve_mux4's extraction against the wire-load estimates its schematic carried before it
was drawn (the layout script's header; signoff run signoff/carve.toml --only drc,lvs,pex,
the capacitors of each net summed; every estimate left the schematic for LVS):

| net | estimate | extracted |
|---|---|---|
| window nets w0 / w1 / w2 / w3 | 10 fF each | 24.6 / 23.4 / 23.3 / 24.6 fF |
| follower emitters wf0..wf3 | 6.5 fF | 13.8 to 14.3 fF |
| clock pins inside the cell cip / cin / cqp / cqn | none | 15.6 / 14.9 / 17.7 / 12.5 fF |
| outputs op / on | 20 fF each (the route to the driver) | 30.9 / 35.0 fF (7.3 between them); the 20 fF route is now counted in spice/qc_tx.spice |
| tail node et | 5 fF | 151.6 fF (most of it inside the twelve Nx = 8 tail devices) |
| data base nets db | 2 fF | 17.4 to 31.8 fF |

On the extraction the four windows stay within 99.68 to 100.3 ps at every corner (the
carve bench, benches/carve.py, signoff/carve.toml; the lane at tt 98.5 to 101.4 ps with
its own clock path), and the carve bench's eye width is 0.98 to 0.99 UI (0 errors in 127
bits at each corner). The row carve_eye_width stays open on signoff/pending: signoff judges
it on extracted netlists, and the bench's clock buffers, retiming latches and bias_gen are
schematics (they are not drawn).

The base nets' and the outputs' wiring, three to eight times the estimates, moved
deemph_min from -0.053 dB on the schematic to -0.200 dB at tt on the extraction as first
drawn, with carve_mux4's earlier 121 ohm loads and a 1 pF CCM
(docs/failures/driver-layout-deemph-min-extracted.md); with carve_mux4's loads at 60.5
ohm, CCM 1.75 pF and the buses widened for their resistance, run F's nearend runs on the
netlist with resistance gave deemph_min -0.017 / -0.066 / -0.008 / -0.024 dB at tt / ss_hot / ss_cold / ff_cold;
run H's, with the pre tap's inputs at rest at vcc (its carve_mux4 off at code 0), -0.037 / -0.091 / -0.031 / -0.041 dB.

Layout pictures: docs/plots/ffe_driver_layout.png, docs/plots/pad_esd_layout.png, docs/plots/carve_mux4_layout.png
(`make layout-png`, from the GDS the layout scripts write). carve_mux4, the driver-side edge at the top:

![carve_mux4 drawn by layout/carve_mux4.py, 215.0 x 160.8 um](plots/carve_mux4_layout.png)
Return loss against frequency at each corner, extracted driver with extracted pads:
docs/plots/return_loss.png (benches/rl.sp, tools/rl_plot.py, from the sign-off run the
README names).

## The logic, placed and routed

qc_logic through the kit's stock OpenROAD-flow-scripts flow (flow/run.sh, flow/config.mk,
flow/qc_logic.sdc; benches/flow.py reads every figure from the flow's own reports), in
run M (the README's; the RTL with `en` high in reset and out of it): cell_count 6,290 and area_um2 94,615.5 as benches/flow.py prints them (cells padded: docs/failures/flow-cost.md); no route or antenna violation; worst setup / hold slack +0.0304 / +0.1142 ns at the slow corner (1.08 V, 125 C) and +0.7779 / +0.1111 ns at the fast corner (1.32 V, -40 C), with a 5 % derate early and late on cells and nets (run L, before that change: +0.0886 / +0.1431 and +0.7748 / +0.1153 ns); the timing on OpenRCX's extraction (the bench fails without the SPEF), the clocks read from the final SDC (wclk 6.4 ns, clk312 3.2 ns), 0 unconstrained endpoints; 693.5 CPU s with 2 threads. `en` is a reset-low flop (sg13g2_dfrbpq_1) with an inverter after its Q, then the output buffer, as the detector enables are (the final netlist).
The SDC's budgets at the macro's pins are estimates written in it: ser_d stable 0.4 ns
before the falling clk312 edge where the serialiser captures it, 2.0 ns for the host
side and the macro's controls, 4.0 ns for the comparator decisions and cap_late.
Picture: docs/plots/logic_layout.png (KLayout, from run M's final GDS).

## Headroom at the inner base-collector junction

The kit's collector resistance (RCX + RCI: about 104 ohm at Nx = 1, 35 ohm at Nx = 3
for npn13G2, 1.4 kohm for an npn13G2v of El = 1) puts the intrinsic base-collector
junction 0.1 to 0.2 V (npn13G2) or about 0.46 V (npn13G2v at 0.3 mA) further forward
than the terminals, so the project judges forward VBC at the inner junction: VBIC's
instance value `vbc` (`@q.PATH.qnpn13g2[vbc]`), saved in every block bench's
transient (benches/hbtjunction.py). The limit is where fT at the device's own current
density falls 10 % below its value at an inner VBC of -0.3 V (benches/hbt_vbc_limit.py,
fT = f |h21| at 20 GHz of one device with its emitter current fixed, 44 to 55 CPU s for
the four corners); for tail units, where their output resistance halves:

| device, density | tt | ss_hot | ss_cold | ff_cold | fT halves at |
|---|---|---|---|---|---|
| npn13G2, switched, 0.3 to 3 mA per emitter, any Nx | 0.55 V | 0.37 V | 0.58 V | 0.63 V | 0.77 to 0.81 V (0.72 V at ss_hot) |
| npn13G2v El = 1, switched, 0.3 mA/um | 0.39 V | 0.19 V | 0.46 V | 0.46 V | 0.68 to 0.76 V |
| npn13G2v tail unit, 50 uA/um | 0.57 V | 0.45 V | 0.62 V | 0.61 V | |

Why there: fT falls slowly at first (5 % at an inner 0.40 V for npn13G2 at tt, 0.25 V
at ss_hot) and then collapses, halving 0.14 to 0.34 V past the 10 % point, which is the
margin kept for overshoot, mismatch and supply noise that a block bench does not cover;
a device 10 % slower is inside the spread the IP was designed with (ss_cold's fT is 11 %
under tt's). At 100 C the limit is about 0.2 V lower than at 0 C, so ss_hot binds for
most cells. A charge-control estimate, gm / (2 pi sum of C), stays flat until about
0.1 V before the cliff and would leave no margin (docs/failures/hbt-inner-vbc-limit.md).

Worst inner VBC, transistors, tt / ss_hot / ss_cold / ff_cold, the data runs holding
PRBS7 and runs of 16 equal symbols on every input:

| cell, devices | limit | as signed off in run C | after the changes (block benches below) |
|---|---|---|---|
| carve_mux4 data pairs | 0.55 / 0.37 / 0.58 / 0.63 | 0.537 / **0.537** / 0.577 / 0.499 | 0.307 / 0.337 / 0.368 / 0.260 |
| carve_mux4 steering pairs | the same | 0.350 / **0.388** / 0.382 / 0.308 | 0.308 / 0.347 / 0.325 / 0.300 |
| carve_mux4 output tail | 0.57 / 0.45 / 0.62 / 0.61 | 0.153 / 0.123 / 0.385 / 0.059 | 0.335 / 0.321 / 0.580 / 0.226 |
| ffe_driver pairs, worst code of off, pre 1, post 1, post 7, pre 1 / post 5 | 0.55 / 0.37 / 0.58 / 0.63 | 0.489 / **0.533** / not run / 0.453 | 0.296 / 0.305 / 0.300 / 0.296 |
| ffe_driver tails | 0.57 / 0.45 / 0.62 / 0.61 | | 0.038 / 0.223 / 0.270 / -0.159 |

carve_mux4: benches/carve_mux4_tran.py (the real latches and clock tree, bias_gen, the
driver's tap input as load; schematic), 255 bits a corner, 0 errors; the cell's data
inputs now reach their pair bases through a 0.19 V RC level shift, its window followers
(0.4 mA) through a 0.175 V one, and its steering pairs are Nx = 4: 8.22 / 7.94 / 8.03 /
8.38 mA a cell (7.62 / 7.34 / 7.44 / 7.76 before), output edges 1.0 to 1.8 ps slower,
settled levels within 2.5 mV (docs/failures/carve-inner-vbc.md). ffe_driver:
benches/ffe_driver_vbc.py through `signoff sim signoff/driver.toml vbc --corner C
--samples 0` on the extraction with its wiring resistance, the tap inputs at
carve_mux4's output levels behind 60 ohm, five codes each over 1010, sixteen 1s,
sixteen 0s, 1001 (273 to 288 CPU s a corner); the pairs' bases are now level-shifted
by 165 uA current sinks (npn13G2v Nx = 4 on vb behind RLC 3.0 kohm) instead of 45 kohm
rppd sinks; the tight side is now the pairs' VCE, at most 1.301 / 1.332 / 1.375 / 1.273 V
against the 1.4 V rating (docs/failures/driver-vbc-inner-junction.md). Not yet judged
at the inner junction: the other HBT cells (cml_latch, cml_mux2, cml_buf, clk_in,
dcc_corr, dcc_lim, cmos2cml, bias_gen), see Limitations in the README.

## The driver's wiring resistance

The driver is drawn for its resistance: main base buses 0.8 um (31.7 ohm to the farthest
point, 74.1 before), pre and post 0.6 um (53.6 and 47.8 ohm, 92.9 and 82.5 before), no
bus across a collector strap, 4 TopVia1 and 2 TopVia2 cuts on each segment side's
collector stack (2.23 ohm, 4.43 before), 2 TopVia2 cuts on each vss stack, every
tail-current wire at least 0.65 um against about 1.13 mA at ff_cold (the kit's
current-density figures are in layout/ffe_driver.py's header). Magic's resistance
extraction leaves the driver's HBTs off its resistive networks
(docs/failures/driver-magic-rc-extraction.md, a tool: row on signoff/pending), so the
simulated netlist is signoff's capacitance extraction with the drawn wires' resistance
put in by layout/wire_resistance.py from the table the layout script writes (386
resistors on 56 nets, 3,134 fF of wiring kept). Every bench of both configurations
simulates that netlist. Near end on both extractions (`signoff sim signoff/driver.toml
nearend --corner C --samples 0`, and `-D pex=` for capacitance only; 79 to 88 and 56
to 62 CPU s a corner):

| corner | swing R+C / C (mVppd) | deemph_min R+C / C (dB) | deemph_max R+C (dB) | return loss R+C (dB) |
|---|---|---|---|---|
| tt | 901.4 / 901.2 | -0.017 / -0.006 | 17.91 | 10.67 |
| ss_hot | 935.8 / 936.2 | -0.066 / -0.025 | 17.88 | 9.39 |
| ss_cold | 938.6 / 938.4 | -0.008 / -0.001 | 17.95 | 10.02 |
| ff_cold | 856.4 / 856.1 | -0.024 / -0.009 | 17.90 | 11.21 |

The two agree in swing within 0.4 mV but not in deemph_min within 0.01 dB (41 mdB apart
at ss_hot), so the lane, the model's block runs and nearend take the netlist with
resistance. (That table is the earlier near-end deck's, read 1.9 to 2.8 ns after an
operating point with the far end's 180 fF at the pads; the settled figures are in The near
end, settled.) Before the wider buses, the same resistance put into the old layout gave
deemph_min -0.113 dB at tt and -0.194 dB at ss_hot (docs/failures/driver-layout-deemph-min-extracted.md).

## Wire resistance at each corner

What is simulated for carve_mux4 is signoff's capacitance extraction with the drawn
wires' resistance (build/pex/carve_mux4_rc_reduced.spice, `make layout`: the table of
layout/carve_mux4_wires.py, written by the layout script, through
layout/wire_resistance.py, reduced by layout/reduce_pex.py; 175 wire resistors on 15 nets,
1,938 capacitors into 528, 92.7 % of Magic's 1,323 fF), named by signoff/carve.toml and
signoff/quadcarve.toml. Every wire of it and of the driver's netlist is written with the
terms of the kit's parasitic-wire model (Rparasitic in the kit's ngspice resistor
library): its typical value at 27 C from the kit's technology file, TC1 0.00353 per K,
times the corner section's res_rpara, which is 1.0 in res_typ, res_wcs and res_bcs as
the kit is installed. So against tt the wires are 25.8 % higher at ss_hot (100 C) and
9.5 % lower at ss_cold and ff_cold (0 C); only the temperature moves them
(tests/test_wire_resistance_ngspice.py reads one wire in ngspice at the four corners:
13.3, 16.727, 12.032 and 12.032 ohm, equal to the kit model's; docs/failures/
wire-resistance-corner.md). Typical values on the drawn cell: from each output load's
head to a data pair's collector 3.16 to 3.40 ohm (op; 2.86 of it vias) and 3.42 to 3.66
ohm (on); each clock branch, pin to gate-input base, 37.4 ohm (cin, cqn, cip) or 28.4
ohm (cqp, whose straight stem has two Via3 joints fewer); the output tail's emitters 1.5
to 2.1 mV above the vss rails at 5.5 mA (4.3 to 5.4 mV before its vss stacks were
enlarged: docs/failures/carve-layout-tail-vss-return.md). Every via joint of the cell has
at least two cuts (tests/test_layout_carve_mux4_wires.py, from the GDS).

The carve bench (benches/carve.py, the carve row's bench: the extracted carve_mux4 as
the main tap, the extracted driver and pads with their wires at the corner, cml_buf,
cml_latch and bias_gen as schematics), each run `signoff sim CONFIG carve --corner C
--samples 0`. Netlists: C, capacitance only (build/pex/carve_mux4_reduced.spice, a copy
of signoff/carve.toml naming it), on the layout before the tail's vss stacks were
enlarged; R old, with resistance on that layout; R, with resistance on this layout
(signoff/carve.toml as committed); R no vss, the old layout's table without its vss net
(a scratch copy, to find what moved the swing). Inner VBC: the most forward value over
the 127 compared bits (VBIC's vbc; limits of docs/architecture.md), data pairs QDkP QDkN
(QD0P sets it in every run), steering transistors, output tail:

| corner | netlist | errors / bits | eye width UI | eye height mV | swing mVppd | windows 0 / 1 / 2 / 3 ps | inner VBC data / steer / tail V (margin mV) | cpu_s |
|---|---|---|---|---|---|---|---|---|
| ss_hot | C | 0 / 127 | 0.98 | 517.4 | 653.3 | 100.00 / 100.09 / 100.16 / 99.76 | 0.3138 (56) / 0.3131 (57) / 0.3273 (123) | 322.7 |
| ss_hot | R old | 0 / 127 | 0.97 | 461.6 | 594.5 | 99.82 / 100.39 / 99.94 / 99.85 | 0.2767 (93) / 0.2838 (86) / 0.3197 (130) | 315.1 |
| ss_hot | R no vss | 0 / 127 | 0.97 | 511.8 | 660.0 | 99.82 / 100.40 / 99.94 / 99.84 | 0.3275 (42) / 0.3128 (57) / 0.3312 (119) | 301.4 |
| ss_hot | **R** | 0 / 127 | 0.98 | 492.5 | 634.2 | 99.81 / 100.40 / 99.95 / 99.84 | 0.3072 (63) / 0.3011 (69) / 0.3268 (123) | 305.0 |
| ss_cold | C | 0 / 127 | 0.99 | 602.1 | 704.6 | 99.94 / 100.11 / 100.22 / 99.72 | 0.3598 (220) / 0.3169 (263) / 0.5923 (28) | 370.5 |
| ss_cold | R old | 0 / 127 | 0.98 | 533.1 | 636.0 | 99.80 / 100.38 / 100.04 / 99.78 | 0.3109 (269) / 0.2849 (295) / 0.5834 (37) | 337.7 |
| ss_cold | **R** | 0 / 127 | 0.98 | 571.3 | 680.2 | 99.79 / 100.38 / 100.05 / 99.78 | 0.3460 (234) / 0.3036 (276) / 0.5904 (30) | 356.1 |
| tt | **R** | 0 / 127 | 0.98 | 542.3 | 628.4 | 99.76 / 100.33 / 100.12 / 99.79 | 0.2948 (255) / 0.2958 (254) / 0.3430 (227) | 312.2 |
| ff_cold | **R** | 0 / 127 | 0.99 | 526.4 | 584.8 | 99.76 / 100.29 / 100.17 / 99.78 | 0.2459 (384) / 0.2875 (343) / 0.2326 (377) | 326.0 |

What the resistance moves, R against C: the eye width by 0.00 / -0.01 UI (ss_hot /
ss_cold; 0.01 UI is the bench's resolution), the eye height by -24.9 / -30.8 mV (-4.8 /
-5.1 %) and the swing by -19.1 / -24.4 mVppd (-2.9 / -3.5 %): the tail's return still
lifts its emitters by up to 2.1 mV, and the other wires take the rest (the old layout's
table without vss gave +6.7 mVppd of swing against C, -5.6 mV of eye). The windows move by
up to +0.31 ps (window 1) and -0.21 ps (window 2), their spread from 0.40 to 0.59 ps
(ss_hot) and 0.50 to 0.60 ps (ss_cold): cqp's branch carries 9 ohm less than the other
three clocks'. The data pairs' inner VBC falls 6.6 mV at ss_hot (margin 56 to 63 mV) and
13.8 mV at ss_cold, the output tail's stays within 2 mV (ss_cold margin 28 to 30 mV):
where the tail's current is kept, the drop in the collector paths (3.16 to 3.66 ohm
typical, 15 to 20 mV at 4.7 to 5.5 mA, a quarter more at 100 C) raises the pairs' VBC, as the table without vss shows (0.3275 V,
margin 42 mV), and the smaller tail current lowers it. No margin falls under 10 mV, so no
via stack was doubled for the junction; the tail's vss stacks were enlarged for its
current. The driver: `signoff sim signoff/driver.toml rl --corner ss_hot --samples 0`
with its wires at 100 C gives a return loss of 9.3377 dB (run I, its wires at the
typical value: 9.3733 dB; 17.8 CPU s).

Not run: the capacitance-only netlist on this layout, the carve bench at tt and ff_cold on
capacitance only on the present layout (run I's carve bench through signoff/carve.toml, capacitance
only: 0.99 / 0.99 UI, 572.9 / 554.7 mV), mismatch samples of the carve bench;
benches/carve_mux4_tran.py (it simulates the schematic); benches/tappath.py (no row uses
it); the lane, model and dcc benches on this netlist ran in runs L and M (M the README's); the
driver's vbc bench with the wires at their typical value (the driver's table above was
run with the wires at their typical value at every corner).

The driver: benches/nearend.py by hand on the drawn driver (The near end, settled), its
wires at the corner against the same netlist with every wire at its typical value (the
temperature terms taken out), ss_hot / ss_cold: deemph_min -0.079 / -0.012 dB against
-0.068 / -0.013; the run level's droop 2.14 / 0.38 % against 2.12 / 0.39 %; swing 945.5 /
938.6 against 945.6 / 938.6 mVppd; AC common mode 8.65 / 10.47 against 8.69 / 10.47 mV
rms; the slowest edge 23.7 / 20.9 against 23.2 / 20.7 ps. The 26 % more wire at 100 C
costs ss_hot 11 mdB of deemph_min and 0.5 ps of edge. Run L's return loss, on the redrawn
driver with its wires at the corner: 10.74 / 9.41 / 10.11 / 11.29 dB at tt / ss_hot /
ss_cold / ff_cold.

## The near end, settled

benches/nearend.py (signoff's `nearend` bench in signoff/quadcarve.toml) runs the drawn
driver (its extraction with the wires' resistance at each corner's temperature) with
pad_esd extracted on both pads into the reference load, 50 ohm per side to vcc, biased
by bias_gen's schematic; the taps from L1 sources with 25 ps edges behind carve_mux4's
output resistance (60 ohm main, 121 ohm pre and post; a tap at code 0 held at vcc, as its
powered-down carve_mux4 leaves it). From an operating point with every live tap input at
its mid level (the level shift and the pairs' temperatures balanced), 50 bits of PRBS7,
then one PRBS7 period (127 bits) and, taps off, runs of 31 ones and 31 zeros are
measured; 127 settling bits instead of 50 moved deemph_min by 1 mdB and the swing by 0.1
mV at ss_hot. Two runs: taps off, and post 7 (main 9, 18.1 dB nominal). The load is
a decision: into the channel itself (its connector of 5 mm at 65 ohm and 200 fF reflects
into the first UI) deemph_min read +0.48 dB at tt on the cells before the change below,
and with the far end's 180 fF at the pads beside pad_esd's own, -0.153 dB at ss_hot;
into 50 ohm, +0.015 and -0.043 dB. Figures by hand, `python3 benches/nearend.py --corner
C` (the header spicekit writes for that corner), 4 ps largest step; 165 to 210 CPU s a
corner (two ngspice processes). Before: the cells of run I (switches 40 um, the wires at
their typical resistance, the same bench at a 2 ps step). Now: switches 32 um.

| corner | deemph_min before / now (dB) | run-level droop over 31 symbols, now (mV, %) | AC common mode FFE off / post 7, before / now (mV rms) | slowest 20-80 % edge, now (ps) | crossing jitter FFE off, now pp / rms (ps) | swing / deemph_max, now |
|---|---|---|---|---|---|---|
| tt | +0.015 / -0.006 | 0.9, 0.20 % (1.0, 0.21 % before) | 12.09 / 9.00, 10.42 / 7.79 | 20.2 | 0.14 / 0.04 | 900.1 mVppd / 18.00 dB |
| ss_hot | -0.043 / -0.079 | 10.1, 2.14 % (10.0, 2.12 %) | 10.08 / 7.34, 8.65 / 6.32 | 23.7 | 1.91 / 0.52 | 945.5 / 17.63 |
| ss_cold | +0.010 / -0.012 | 1.8, 0.38 % (1.9, 0.41 %) | 12.16 / 8.93, 10.47 / 7.75 | 20.9 | 0.55 / 0.15 | 938.6 / 18.01 |
| ff_cold | +0.058 / +0.033 | 0.9, 0.21 % (1.0, 0.23 %) | 13.76 / 10.41, 11.84 / 8.99 | 18.2 | 0.52 / 0.13 | 853.6 / 18.10 |

The rows (the specification's): deemph_min -0.1 .. 0.1 dB, tx_ac_common_mode at most 12 mV
rms (the worse of the two settings: FFE off at every corner), tx_transition_time at most
40 ps, swing at least 800 mVppd, deemph_max at least 12 dB: all met on this bench. The
crossing jitter is the zero crossings' spread against an ideal 10 GHz clock fitted to them
over the 127 bits, deterministic only (the sources carry no jitter and ngspice's devices
are silent). The narrower switches took 1.9 mV rms off the fast corner's common mode and
36 mdB off ss_hot's deemph_min. The shelf at ss_hot, the conducting pairs' base current
through RD (1.6 kohm) held by CC for about 3 ns, is left: nineteen settings of the level
shift, the switches and the swing were run, and those that flatten it (0.4 % at RD 480
ohm) take ss_hot's deemph_min out of its row or ff_cold's common mode over 12 mV
(docs/failures/driver-nearend-settling.md; driver_level_shift_shelf on signoff/pending).

Inner junctions and VCE (benches/ffe_driver_vbc.py by hand, the same load, taps off, pre 1,
post 1, post 7, pre 1 post 5, each over 1010, 31 ones, 31 zeros, 1001), tt / ss_hot /
ss_cold / ff_cold: the pairs' largest inner VBC 0.303 / 0.314 / 0.307 / 0.305 V (the
limit of docs/architecture.md: 0.55 / 0.37 / 0.58 / 0.63 V), the pairs' terminal VCE at
most 1.300 / 1.332 / 1.375 / 1.272 V (rating 1.4 V), the tails' VCE at least 0.77 / 0.50 /
0.57 / 0.99 V and their inner VBC 0.073 / 0.274 / 0.303 / -0.130 V (0.57 / 0.45 / 0.62 /
0.61 V). Return loss (benches/rl.sp, `signoff sim signoff/quadcarve.toml rl`): 10.74 /
9.41 / 10.11 / 11.29 dB (at least 8). Runs L and M (M the README's; signoff's nearend bench
on the same netlists) printed the same figures: deemph_min -0.0063 / -0.0786 / -0.0118 /
+0.0331 dB, tx_ac_common_mode 10.42 / 8.65 / 10.47 / 11.84 mV rms, tx_transition_time
20.19 / 23.69 / 20.94 / 18.21 ps, 168 to 192 CPU s a corner in run L, 80 to 95 in run M.

## Reduced extractions

What every bench simulates for the drawn ffe_driver and carve_mux4
is their extraction reduced by layout/reduce_pex.py (`make layout`; named as `extracted`
in the three configurations and in benches/spicekit.py's DRAWN table): each floating
node (an rppd body's poly, which has nothing but its `Rfloat ... 0 1e15` holder and
capacitors) is eliminated exactly (star-mesh, C_i C_j / sum C; the nodes around it see
the same capacitance as before at every frequency above about 1 Hz), and every capacitor
under 0.1 fF between two nodes off vss is moved to vss at both its ends (each node keeps
its total). Every device line, wire resistor and port is as extracted; signoff's lvs and
pex accept both netlists (`signoff run signoff/carve.toml --only drc,lvs,pex` and
`signoff run signoff/driver.toml --only lvs,pex`: PASS; signoff/quadcarve.toml has no
drawn checks: it took the reduced driver in the nearend and rl runs below, and both in
`signoff extract signoff/quadcarve.toml carve_mux4 ffe_driver --to DIR`, which runs the
same match and capacitance check on a project's netlist). The reasons for folding rather than
dropping, and for moving rather than dropping, are in the script's header. pad_esd
(3 capacitors) is simulated as before.

| block | extraction, reduced | capacitors | resistors | nodes | capacitance, fF (kept) |
|---|---|---|---|---|---|
| carve_mux4 | build/extracted/carve_mux4.spice, build/pex/carve_mux4_reduced.spice | 760 to 244 | 80 to 0 (80 holders) | 138 to 58 | 1,317.2 to 1,194.7 (90.7 %) |
| ffe_driver | build/pex/ffe_driver_rc.spice, build/pex/ffe_driver_rc_reduced.spice | 6,486 to 1,775 | 794 to 386 (408 holders) | 955 to 547 | 3,134.4 to 2,981.6 (95.1 %) |
| ffe_driver, capacitance only (`-D pex=` in signoff/driver.toml) | build/pex/ffe_driver.spice, build/pex/ffe_driver_reduced.spice | 2,944 to 1,117 | 408 to 0 | 569 to 161 | 3,134.4 to 2,951.5 (94.2 %) |

The kept share is the sum of the output's capacitors over Magic's (signoff's wiring_fF
gives the same 1,194.7 and 2,981.6 fF); a moved capacitor counts at both its ends (3.0 fF
moved in carve_mux4, 46.2 fF in ffe_driver). What goes is the floating nodes' own
capacitance, mostly the bodies' to the substrate, which the kit's rppd model already puts
at the resistor's heads. In the lane (three carve_mux4, the driver, two pads) the drawn
blocks now add 2,513 capacitors and 386 resistors, against 8,772 and 1,034 (648 holders).

The same benches on both netlists, one run each (`signoff sim -j 1`, `--samples 0`
for nearend and carve). Present: the configurations of f4d241f (carve_mux4 extracted by
signoff in the run, ffe_driver build/pex/ffe_driver_rc.spice, pad_esd
build/pex/pad_esd.spice). Reduced: these changes, threshold 0.1 fF (carve_mux4 and
ffe_driver as in the table, pad_esd the same). nearend and rl: `signoff sim
signoff/quadcarve.toml nearend|rl --corner C`; carve: `signoff sim signoff/carve.toml carve
--corner C`.

| bench, corner | figure | present | reduced | reduced - present | asked |
|---|---|---|---|---|---|
| nearend, tt | swing_mvppd | 902.90 | 902.90 | 0.00 mV | 2 mV |
| nearend, tt | deemph_min_db | -0.0374 | -0.0370 | +0.0004 dB | 0.01 dB |
| nearend, tt | deemph_max_db | 17.925 | 17.925 | 0.000 dB | 0.01 dB |
| nearend, ss_hot | swing_mvppd | 937.18 | 937.18 | 0.00 mV | 2 mV |
| nearend, ss_hot | deemph_min_db | -0.0908 | -0.0905 | +0.0002 dB | 0.01 dB |
| nearend, ss_hot | deemph_max_db | 17.794 | 17.794 | 0.000 dB | 0.01 dB |
| rl, tt | rl_min_db | 10.652 | 10.653 | +0.001 dB | 0.01 dB |
| rl, ss_hot | rl_min_db | 9.3729 | 9.3733 | +0.0004 dB | 0.01 dB |
| carve, tt | eye_width_ui (0.01 UI steps) | 0.99 | 0.99 | 0.00 UI | 0.01 UI |
| carve, tt | eye_height_mv | 572.9 | 572.8 | -0.1 mV | 2 mV |
| carve, tt | errors / bits | 0 / 127 | 0 / 127 | | |
| carve, ss_hot | eye_width_ui | 0.98 | 0.98 | 0.00 UI | 0.01 UI |
| carve, ss_hot | eye_height_mv | 515.4 | 515.1 | -0.3 mV | 2 mV |
| carve, ss_hot | errors / bits | 0 / 127 | 0 / 127 | | |

Every figure agrees within what was asked at the first threshold tried (0.1 fF); the
carve windows moved by at most 0.02 ps. (`signoff sim ... nearend` exits 1 on both
netlists for the rows tx_transition_time and tx_ac_common_mode, which the deck does not
print yet, signoff/pending; the figures above are printed all the same.) Not run on the reduced netlists: ss_cold and
ff_cold, the mismatch samples, and the lane, model, dcc and tappath benches (under
signoff they simulate the reduced netlists from now on).

CPU seconds of the same runs: the carve bench's cpu_s (ngspice), and user plus system of
the whole `signoff sim` (/usr/bin/time; it includes signoff's own extraction or netlist
check). The machine was shared with other work (load 6 to 8 on 8 cores), which puts the
present carve runs 20 to 30 % above run H's 260 to 293; the carve tt pair was run a
second time with both runs at once, under the same load.

| run | present | reduced | change |
|---|---|---|---|
| carve, tt: cpu_s / whole sim | 352.7 / 366.2 | 290.3 / 305.1 | -18 % / -17 % |
| carve, tt, both at once: cpu_s / whole sim | 351.9 / 367.2 | 276.4 / 290.3 | -21 % / -21 % |
| carve, ss_hot: cpu_s / whole sim | 357.2 / 371.0 | 295.2 / 312.2 | -17 % / -16 % |
| nearend, tt: whole sim | 60.8 | 57.1 | -6 % |
| nearend, ss_hot: whole sim | 71.3 | 59.1 | -17 % |
| rl, tt: whole sim | 14.5 | 15.3 | +6 % |
| rl, ss_hot: whole sim | 17.8 | 16.4 | -8 % |

The carve bench, one carve_mux4 and the driver, is about a fifth cheaper; nearend and
rl, a few seconds each, within the load's spread. The lane was not run here.

## Every tap path

benches/tappath.py runs the real chain at the near end: qc_tx's own instance lines of
bias_gen, clk_tree, the divider (held in reset), retime_taps, the three carve_mux4,
ffe_driver (extracted) and pad_esd, the data at cml_ser2's output levels through 750
ohm, 50 ohm and 180 fF per side at the pads; an isolated symbol in each carve window at
codes 0 / 0, 2 / 4 and 1 / 1, so that all twelve tap paths carry a cursor; each tap's
delay, sign and per-unit weight against main, per path (benches/tapmeas.py: main's
per-unit template fitted with lobes at whole-UI offsets and fitted skews; the growth
from 1 / 1 to 2 / 4 tells pre units from post units). Tolerance: +-0.25 UI in time, sign
-1, per-unit weight within 0.75 to 4/3 of main's. `signoff sim signoff/quadcarve.toml
tappath --corner C --samples 0` (ranges over the four paths of each tap):

| corner | pre delay UI | pre weight per unit | post delay UI | post weight per unit | CPU s |
|---|---|---|---|---|---|
| tt | -1.03 to -1.01 | -0.961 to -0.991 | 0.94 to 0.96 | -0.962 to -0.991 | 167.5 |
| ss_hot | -1.04 to -1.02 | -0.958 to -1.012 | 0.95 to 0.97 | -0.985 to -1.016 | 170.0 |
| ss_cold | -1.03 to -1.01 | -0.958 to -0.987 | 0.94 to 0.95 | -0.954 to -0.983 | 207.8 |
| ff_cold | -1.04 to -1.02 | -0.971 to -1.000 | 0.96 to 0.97 | -0.972 to -0.999 | 209.1 |

The fault pre_carve_main_copies (qc_tx's pre carving multiplexer entered as a copy of
main's line: pre one UI late) is caught by the bench's --check (pre_delay_ui -0.01 against
-1.25 to -0.75). Tried on copies and caught too, not committed: the pre multiplexer's
output pair swapped (pre weight +0.97 to +1.01), the driver's pre and post inputs
exchanged (pre at +0.93 UI), one window's pre input one UI late, one window's pre sign
swapped. No row of the specification holds the cursors; a [[goal]] could not stand in
(docs/failures/tap-goals-fault.md).

## Duty correction at the lane's clocks

The bench clocks are one definition (benches/clocksrc.py) in the duty flow and the
lane: 600 mVppd differential at clk_in's terminated pins (EMF +-300 mV a pin behind
50 ohm; the lane drove half that before), five harmonics of a trapezoid with 31 ps
ramps, any duty from 45 to 55 %.

The accepted input: I and Q each of any duty from 45 to 55 %, with the middle of each
high phase where a 50 % clock's would be, so that the middles of I's and Q's high phases
lie 1 UI (100 ps) apart. The benches run equal duties on I and Q with their rising edges
1 UI apart (Q is the same clock 100 ps later, benches/clocksrc.py), which is that case:
the "input duty" of the lane and duty tables is the same on I and Q. The correctors do
not correct the phase between I and Q: each dcc_corr moves both crossings of its own
clock about the middle of its high phase, and nothing in the macro measures the I-to-Q
phase. Each carve window opens at a crossing of one clock and closes at a crossing of
the other, so it is 1 UI wide only when those middles are 1 UI apart. Unequal duties
with the rising edges 1 UI apart (I 45 % and Q 55 % with Q 100 ps after I, say) put the
middles half the duty difference times the period away from 1 UI (by arithmetic, 5 % of
400 ps: 20 ps, the middles 1.2 UI apart for this pair): each duty is still
corrected to 50 %, but the windows come out alternately long and short, and the
far-end eye rows (at least 100 mVppd and 0.55 UI) fail in that case. It is outside
the accepted input; no run of it is recorded here.

The duty row's 0.04 to 0.28 % against the 0.75 to
0.93 % that run C's carve windows implied came from the duty bench's start: its
clocks stood still at the operating point with the code already on the DAC, so
self-heating (5 to 11 ns time constants) left one device of each pair hot and read as
offset; the sweep read code 32 as 49.36 % and the loop picked 35 / 35 where the path
gives about 51 % (docs/failures/dcc-bench-thermal-start.md). The duty bench now starts
every pair balanced. Codes found by the duty flow and the duty they give, on the clock
path with the lane's own loads (benches/clkpath.py, schematic; I / Q %):

| corner, input duty | codes | duty row's bench | windows, lane loads |
|---|---|---|---|
| tt, 50 % | 33 / 33 | 50.30 / 50.32 | 50.32 / 50.34 |
| ss_hot, 45 % | 47 / 48 | 50.22 / 50.72 | 50.18 / 50.74 |
| ff_cold, 45 % | 52 / 52 | 50.20 / 50.31 | 50.22 / 50.27 |
| ss_cold, 55 % | 18 / 18 | 50.16 / 50.10 | 50.18 / 50.16 |

The lane itself now runs at those input duties (50 % at tt, 45 % at ss_hot and ff_cold,
55 % at ss_cold), finds its codes from that start and prints the duty its carve windows
imply (win_duty_error_pct; the README's lane table). In run F the lane's windows and
the duty row agree within 0.08 % where both ran from the same input duty: ss_hot 45 %
0.698 against 0.726 %, ff_cold 45 % 0.239 against 0.312 %, ss_cold 55 % 0.163 against
0.154 %; the tt lane at 50 % gives 0.323 % (the duty row runs 45 and 55 %: 0.290 and
0.078 %). The tt mismatch samples do not agree (up to 1.05 % in the lane against 0.13
to 0.61 % in the duty row: the README, docs/failures/lane-samples-duty-draw.md).

## Tap training

The FFE codes come from a training over qc_logic's coefficient-update port
(docs/architecture.md, Tap training and patterns: the port, its handshake, the update
rule and the registers). A far-end partner (model/partner.py) runs on the model's
far-end signal at the corner's per-tap pulse responses and asks for one change at a
time; the model bench runs it against the real qc_logic in Icarus (tb/train_tb.sv,
benches/trainloop.py) and the lane takes the codes it found.

| request | tr_cmd | tr_pre, tr_post | the logic's answer (tr_stat_pre, tr_stat_post) |
|---|---|---|---|
| update | 0 | 0 hold, 1 increment, 2 decrement each | per tap: 1 updated, 0 not updated (hold), 2 at minimum (decrement at 0), 3 at maximum (an increment that would leave pre + post over 8); that tap keeps its code; decrements go first, then pre's increment, then post's |
| preset | 1 | ignored | 1 / 1: pre 0, post 0 (FFE off) |
| initialise | 2 | ignored | 1 / 1: TR_INIT (0 / 4 at reset) |
| done | 3 | ignored | 0 / 0: training ends (STATUS.TR_DONE) |
| any field 3 | | reserved | 0 / 0, nothing changes, STATUS.TR_RSVD, counted |

What a partner must send: once the host has set CTRL.TR_EN and the sequencer is READY
(requests before that are answered "not updated" and change nothing), for each request
hold tr_valid with
the fields stable until tr_ack rises (3 wclk edges), drop it and wait for tr_ack to fall
(3 edges) before the next; end with done. TR_MAX (255 at reset) requests end a training
with STATUS.TR_TOUT; TR_CNT counts the requests.

The partner's rule: after initialise it fixes its sampling phase (the grid phase within
half a UI of the pulse peak with the largest mean |y|), then for each request samples 16
PRBS7 periods (2,032 bits) with 2 mV rms noise (seed 1), forms e_n = y_n - A d_n (A the
mean |y|), and correlates it with the neighbouring decisions: sign(sum e_n d_(n+1))
proposes pre's move, sign(sum e_n d_(n-1)) post's, outside a dead band of 3 sqrt(N)
e_rms; it asks for the tap with the larger correlation, keeps the move only if its own
eye estimate (cursors estimated from its samples and decisions) does not fall, and
sends done when no tap asks for a change. Plain sign-sign LMS stopped at 1 / 4 at tt,
13.9 % under the best (docs/failures/partner-lms-rules.md).

Run F's model bench at each corner (transistor block runs with the extracted driver and pads; the partner, seed 1, through the real logic in Icarus; limits: at most 200 requests, at most 3 % below the full search's eye):

| corner | requests | trained pre / post | full search pre / post | train_loss_pct | model eye at 1e-12 mVppd | deterministic jitter ps | model bench CPU s |
|---|---|---|---|---|---|---|---|
| tt | 5 | 0 / 5 | 0 / 5 | 0.00 | 154.8 | 1.50 | 105 |
| ss_hot | 6 | 1 / 5 | 1 / 5 | 0.00 | 155.0 | 2.90 | 117 |
| ss_cold | 5 | 0 / 5 | 0 / 5 | 0.00 | 160.8 | 0.74 | 125 |
| ff_cold | 5 | 0 / 5 | 0 / 5 | 0.00 | 149.2 | 1.25 | 123 |

![Tap training at each corner, model bench, run M](plots/tap_training.png)

## Start-up and wake

The lane starts as the IP powers up: both supplies ramp from 0 over 0.5 ns with every
node at 0 V, the clocks run, div_rst holds the CML divider and the CMOS chain, and the
lane releases div_rst at 7.868 ns (benches/lane.py, T_REL: the first release slot at
which the held master carries its state at every corner; the lane checks in every run
that each bias line is within 2 % of its settled value before cml_ser2 takes the first
compared group). benches/power_up.py runs the lane's own deck from the ramp to 5 ns after
that release (final netlists of commit e1ccbe8, schematic blocks with the drawn blocks'
reduced extractions, codes 0 / 5, duty codes 32 / 32, cap_sel 0 at tt and ff_cold and 1
at ss_hot and ss_cold); a line's settled value is its mean over the last clock period of
the run, and its settling time the last time its running mean over one clock period lies
more than 2 % from it:

| | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vb_clk / vb_dat / vb_drv within 2 % from (ns) | 7.69 / 7.69 / 7.75 | 9.16 / 9.16 / 9.58 | 9.85 / 9.84 / 7.47 | 5.46 / 5.46 / 5.52 |
| carve_mux4's vblmain / vblpost, the post switch's vb_post (ns) | 6.71 / 5.99 / 7.77 | 9.60 / 8.78 / 9.63 | 9.32 / 8.35 / 7.49 | 4.86 / 4.30 / 5.53 |
| held master mp - mn, mean (smallest) over the hold window before the release (V) | -0.348 (0.275) | -0.233 (0.177) | -0.304 (0.227) | -0.264 (0.211) |
| held slave sp - sn (V) | 0.305 | 0.142 | 0.226 | 0.315 |
| least inner-VBC margin of the held divider's data and hold transistors (V) | 0.138 | 0.072 | 0.198 | 0.196 |
| release to the divider's first rising crossing of I (ps) | 291 | 320 | 314 | 265 |
| release to the first clk312 edge (ns) | 3.56 | 3.55 | 4.39 | 2.51 |
| CPU s (four runs side by side) | 344 | 309 | 357 | 403 |

The divider no longer stands balanced in reset (cml_divrst forces the slave only in its
transparent phase, through a pair clocked by I, so that no transistor saturates;
cells/cml_divrst.sch) and starts on the first rising crossing of I after the release at
every corner. At ss_hot its master's held state is 0.234 V on average over the hold
window, under the 0.25 V aimed at (it passes 0.25 V about 50 ps before the release). The
lines settle 5.5 to 9.9 ns after the ramp (at ss_cold vb_clk and vb_dat leave the 2 % band
by 0.04 % after the release and are back at 9.85 ns; 7.07 ns before vb_drv's MIM grew to
4.05 pF), not within the 3 ns aimed at: ffe_driver's bias
port draws 2 to 4 mA from vb_drv while its switch gates charge (docs/failures/
lane-driver-start-load.md); bias_gen alone on dummy loads settles in 5.7 to 6.7 ns
(docs/failures/bias-gen-start-handover.md, with the attempts). The CMOS chain's first
clk312 edge takes one of two ck1g edges 0.8 ns apart (docs/failures/
divider-start-cmos-edge.md, on signoff/pending as divider_first_edge_cmos).

The logic's clocks from reset. qc_logic's `en` (bias_gen's enable; the whole clock path
is on its vb_clk) is high in reset and out of it, which is how the lane's deck drives the
pin (1 kohm from a supply that ramps with vdd), so the start above is the macro's real
one. benches/power_up.py at tt with its default release (div_rst's ramp from 9.868 ns,
its vdd / 2 crossing at 10.03 ns) and 20 ns after it (schematic blocks, carve_mux4, driver
and pads extracted with their drawn wires' resistance, codes 0 / 5, duty codes 32 / 32,
cap_sel 0; 419 CPU s): en at least 1.194 V from 1 ns on, vb_clk 0.866 V; the first clk312
edge 2.75 ns and the first wclk edge 3.06 ns after the release, and from 10 to 29.87 ns 6
rising edges of clk312 (periods 3.199 to 3.213 ns) and 3 of wclk (6.400 and 6.415 ns).
With `en` at its former reset value, 0, no clock ran (tb/qc_logic_tb.sv's case
bringup_from_reset on the former RTL; docs/failures/logic-bringup-en-reset.md). Other
corners were not run with the wclk count.

Wake from power-down: CTRL.EN = 0 after a bring-up lowers `en`, and the clocks stop with
the bias, so the wake is a reset: `rst_n` low raises `en` at once, and the macro starts as
above with the supplies already up (docs/architecture.md, Bring-up and power-down). The
switched tail lines (bias_sw) turn on to 1 % of their tails' current in 11 to 30 ns
(benches/bias_sw_tran.py, schematic, the cell before its power-on pulse; not rerun), and
from the supplies' ramp the whole lane's lines settle in 5.5 to 9.9 ns (above). A wake by
`en` with the supplies up was not run.

## Energy per bit

The lane's energy at tt (benches/lane.py: both supplies, the far-end termination's current
from vcc included, over the 128 compared bits), and what each cut removed. Cut currents are
from vcc at tt on the block benches (schematic); the lanes are `signoff sim
signoff/quadcarve.toml lane --corner tt --samples 0` unless named, schematic blocks with the
driver and pads extracted, codes from the training (pre 0, post 5).

| step | what it removes at tt | lane at tt |
|---|---|---|
| before (run F) | | 25.42 pJ/bit |
| pre and post carve_mux4 on 48 tail units and 121 ohm loads (strap; main keeps 96 units and 60.5 ohm) | 2 x 2.4 mA by design | 24.27 pJ/bit; vcc 86.6 mA + 8.6 mA of termination, vdd 3.9 mA |
| half the tail on 60.5 ohm instead (half the swing): not kept, the post pairs steered 87 % (docs/failures/carve-tap-half-swing.md) | | |
| pre carve_mux4 off at code 0 (bias_sw, ffe_pre0) | 5.56 mA | |
| capture detector off after the capture step (cap_det_en) | 4.72 mA | |
| duty detector's limiters off after the duty loop (dcc_det_en) | 0.60 mA | the three: 21.52 pJ/bit (python3 benches/lane.py --corner tt) |
| cmos2cml at 0.2 mA into 1.5 kohm (nine cells) | 1.78 mA | |
| clock tree of four buffers, the divider on the I retiming buffer | 2.31 mA | these two alone on the strap: 23.22 pJ/bit |
| all of the above | | 20.53 pJ/bit (carve_mux4 schematic); 20.53 pJ/bit with carve_mux4 extracted: vcc 71.5 mA + 8.6 mA, vdd 4.1 mA |
| cmos_ser2 as a 24-MOS C2MOS stage (ser_32to8 1,016 into 616 MOS); cml_latch and cml_mux2 tails on vb over 250 ohm (0.1 mA less a cell); the drawn blocks' reduced extractions | vdd current 6 % (cmos_ser2 bench) | 19.57 pJ/bit in run I (the README's; 18.29 to 20.88 at the other corners, 18.75 to 20.94 in the tt samples) |

The post carve_mux4 stays on (post 5 at every corner in the training); at ss_hot the
training sets pre 1 and the pre cell is on. The detectors come on again for a CTRL.CAL
rerun or by the DET hold bits (docs/architecture.md, Tap currents and what is powered
down). Not run: the lane while a code changes from 0 (the switched line settles within
11 to 30 ns, benches/bias_sw_tran.py), the ripple on the switched lines with their cells
switching.

## Margins

Every row's worst figure over corners and samples against its limit, as a ratio and a
margin, with the corner and the netlist (tools/margins.py on run F, the README's; for the
two-sided row deemph_min the ratio is the share of the band used):

<!-- margins table -->
<!-- Written by tools/margins.py from run M: bash .ci/run on a clean clone of commit 564c4e2 (2026-12-21); do not edit by hand. -->

Margins: every row's worst figure over corners and samples (run M: bash .ci/run on a clean clone of commit 564c4e2 (2026-12-21)).
Ratio: value / min for a lower bound, max / value for an upper bound; a bound of 0 has no ratio. Rows met by less than 20 % are marked.

| row | limit | worst | where | netlist | ratio | margin | note |
|---|---|---|---|---|---|---|---|
| quadcarve:prbs_errors_tt | at most 0 | 0 | tt | schematic |  | +0 |  |
| quadcarve:prbs_bits_tt | at least 127 | 128 | tt | schematic | 1.01 | +1 | under 20 % |
| quadcarve:prbs_errors | at most 0 | 0 | tt | schematic |  | +0 |  |
| quadcarve:prbs_bits | at least 127 | 128 | tt | schematic | 1.01 | +1 | under 20 % |
| quadcarve:eye_height | at least 100 mVppd | 176.9 | ss_hot | schematic | 1.77 | +76.9 |  |
| quadcarve:eye_width | at least 0.55 UI | 0.812 | ss_hot | schematic | 1.48 | +0.262 |  |
| quadcarve:prbs_errors_mismatch | at most 0 | 0 | tt sample 1 | schematic |  | +0 |  |
| quadcarve:eye_height_mismatch | at least 100 mVppd | 171 | tt sample 4 | schematic | 1.71 | +71 |  |
| quadcarve:energy | at most 28 pJ/bit | 19.5 | tt | schematic | 1.44 | +8.5 |  |
| quadcarve:model_agreement | at most 20 % | 12.37 | ss_hot | schematic | 1.62 | +7.63 |  |
| quadcarve:model_agreement_mismatch | at most 20 % | 12.86 | tt sample 5 | schematic | 1.56 | +7.14 |  |
| quadcarve:swing | at least 800 mVppd | 853.6 | ff_cold | schematic | 1.07 | +53.59 | under 20 % |
| quadcarve:deemph_max | at least 12 dB | 17.63 | ss_hot | schematic | 1.47 | +5.627 |  |
| quadcarve:deemph_min | -0.1 to 0.1 dB | -0.07857 | ss_hot | schematic | 0.79 | +0.02143 | under 20 % |
| quadcarve:return_loss | at least 8 dB | 9.407 | ss_hot | configured | 1.18 | +1.407 | under 20 % |
| quadcarve:tx_transition_time | at most 40 ps | 23.69 | ss_hot | schematic | 1.69 | +16.31 |  |
| quadcarve:tx_ac_common_mode | at most 12 mV rms | 11.84 | ff_cold | schematic | 1.01 | +0.1596 | under 20 % |
| quadcarve:duty_error | at most 2 % | 0.3828 | tt duty_in=45 | schematic | 5.22 | +1.617 |  |
| quadcarve:duty_error_mismatch | at most 2 % | 0.4913 | tt duty_in=45 sample 2 | schematic | 4.07 | +1.509 |  |
| quadcarve:model_eye_1e12 (stretch) | at least 40 mVppd | 142.3 | ff_cold | schematic | 3.56 | +102.3 |  |
| quadcarve:model_eye_18db (stretch) | at least 1 mVppd | 79.53 | ff_cold | schematic | 79.53 | +78.53 |  |
| quadcarve:model_width_1ui (stretch) | at least 0.55 UI | 0.64 | ss_hot | schematic | 1.16 | +0.09 | under 20 % |
| quadcarve:model_width_075ui (stretch) | at least 0.55 UI | 0.69 | tt | schematic | 1.25 | +0.14 |  |
| quadcarve:model_width_050ui (stretch) | at least 0.55 UI | 0.64 | ff_cold | schematic | 1.16 | +0.09 | under 20 % |
| quadcarve:train_loss | at most 3 % | 0 | tt | schematic |  | +3 |  |
| quadcarve:train_requests | at most 200 | 7 | tt | schematic | 28.57 | +193 |  |
| quadcarve:train_success | at least 90 % | not measured | | | | | |
| quadcarve:logic_bench | at most 0 | 0 | tt | configured |  | +0 |  |
| quadcarve:logic_calibration_timeout | at least 1 | 1 | tt | configured | 1.00 | +0 | under 20 % |
| quadcarve:logic_reset | at most 0 | 0 | tt | configured |  | +0 |  |
| quadcarve:flow_route | at most 0 | 0 | tt | configured |  | +0 |  |
| quadcarve:flow_antenna | at most 0 | 0 | tt | configured |  | +0 |  |
| quadcarve:flow_drc | at most 0 | not measured | | | | | |
| quadcarve:logic_gate_level | at most 0 | not measured | | | | | |
| quadcarve:flow_derate | at least 5 % | 5 | tt | configured | 1.00 | +0 | under 20 % |
| quadcarve:flow_setup_slow | at least 0 ns | 0.0304 | tt | configured |  | +0.0304 |  |
| quadcarve:flow_hold_slow | at least 0 ns | 0.1142 | tt | configured |  | +0.1142 |  |
| quadcarve:flow_setup_fast | at least 0 ns | 0.7779 | tt | configured |  | +0.7779 |  |
| quadcarve:flow_hold_fast | at least 0 ns | 0.1111 | tt | configured |  | +0.1111 |  |
| driver:driver_return_loss | at least 8 dB | 9.407 | ss_hot | layout | 1.18 | +1.407 | under 20 % |
| carve:carve_eye_width | at least 0.9 UI | 0.98 | tt | schematic | 1.09 | +0.08 | under 20 % |
<!-- end of margins table -->

Rows met by less than 20 %, what limits them and what would raise them:
- prbs_bits (128 against 127), logic_calibration_timeout (1 against 1), flow_derate (5
  against 5 %): counts and settings that the row asks for exactly; no margin is meant.
- deemph_min: -0.066 dB at ss_hot against -0.1 .. 0.1 dB (0.034 dB left), on the netlist
  with the drawn wires' resistance (-0.025 dB on capacitance alone: The driver's wiring
  resistance). The isolated bits with the taps off come out low because the next edge is
  already under way at the measuring window: the driver's tap inputs carry about
  0.23 pF behind carve_mux4's 60.5 ohm, and at ss_hot the base current through the base
  buses offsets the crossings. Faster tap edges (a lower carve load, at more current) or
  less base-bus resistance would raise it
  (docs/failures/driver-layout-deemph-min-extracted.md).
- swing: 856.4 mVppd at ff_cold against at least 800 (ratio 1.07). It is set by the
  rppd back-termination at its fast corner (about 45 ohm) times the 22 units' 1.1 mA
  per segment; more tail current (energy) or a back-termination at the top of its
  tolerance would raise it.
- return_loss and driver_return_loss: 9.39 dB at ss_hot against at least 8 (ratio
  1.17). Set by the pads' 180 fF a side and the driver's extracted output wiring (about
  88 fF a side) against the 50 ohm termination at 5 GHz; a shorter output rail would
  raise it (the kit models no inductor for a T-coil).
- energy: 25.42 pJ/bit at tt against at most 28 (ratio 1.10; 27.10 at ff_cold). The
  clock path (about half), carve_mux4's three output stages of about 4.7 mA (doubled for
  deemph_min), the capture level with its clock switch and the duty detector's limiters
  set it; a Q dummy branch and lighter followers in the clock tree would lower it, and
  the pre and post carving multiplexers need not run at main's current
  (docs/failures/lane-energy.md).
- model_width_1ui and model_width_050ui (stretch): 0.64 UI at ss_hot and 0.63 UI at tt
  against at least 0.55 (ratios 1.16 and 1.15), now with the carve windows'
  deterministic jitter in the model (0.74 to 2.91 ps, 2.91 at ss_hot); with the taps 0.5
  UI apart the FFE boosts too little at 5 GHz; that spacing is the comparison the
  specification asks for, not the design's (1 UI).

## Plots

| plot | what | run |
|---|---|---|
| docs/plots/channel_loss.png | the 14 dB channel's and the 18 dB trace's loss | `make channel` (channel/build.py) |
| docs/plots/eye_lane_tt.png, eye_lane_ss_hot.png, eye_lane_ss_cold.png, eye_lane_ff_cold.png | far-end eye at each corner, 128 bits | lane through signoff in run M (the README's); transistors, driver and pads extracted |
| docs/plots/bathtub.png, stateye.png | the model's bathtub and statistical eye at tt (estimates: 2 mV rms noise, 1 ps rms random jitter, the windows' deterministic jitter, 1.50 ps) | `python3 benches/model.py --corner tt --plot docs/plots` at commit 4644f09, transistor block runs with the extracted driver and pads |
| docs/plots/tap_training.png | the trained codes and the model's eye height against the request count, each corner | tools/train_plot.py on run M's model runs (train_trace.txt) |
| docs/plots/duty_training.png | the logic's duty loop on the transistor corrector and detector: I and Q codes against the decision count: tt from 45 and 55 %, ss_hot and ff_cold from 45 %, ss_cold from 55 % | tools/duty_plot.py on run M's dcc runs (trace.txt) |
| docs/plots/return_loss.png | differential return loss against frequency, each corner | benches/rl.sp through signoff/driver.toml in run M; extracted |
| docs/plots/ffe_driver_layout.png, pad_esd_layout.png | the drawn blocks | layout/ffe_driver.py, layout/pad_esd_png.py |
| docs/plots/logic_layout.png | qc_logic placed and routed | flow/plot_layout.py on run M's final GDS |

Far-end eyes (lane, run M, transistors, driver and pads extracted, 128 bits each):

| tt | ss_hot |
|---|---|
| ![eye tt](plots/eye_lane_tt.png) | ![eye ss_hot](plots/eye_lane_ss_hot.png) |
| **ss_cold** | **ff_cold** |
| ![eye ss_cold](plots/eye_lane_ss_cold.png) | ![eye ff_cold](plots/eye_lane_ff_cold.png) |

![Channel loss](plots/channel_loss.png)
![Bathtub at tt, model (estimate)](plots/bathtub.png)
![Statistical eye at tt, model (estimate)](plots/stateye.png)
![Duty training trace, run M](plots/duty_training.png)
![Return loss, extracted driver with pads, run M](plots/return_loss.png)
![ffe_driver layout](plots/ffe_driver_layout.png)
![pad_esd layout](plots/pad_esd_layout.png)
![qc_logic placed and routed, run M](plots/logic_layout.png)
