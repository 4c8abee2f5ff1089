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
| retime_taps, ffe_driver (tap spacing) | sub-UI (0.5 UI, fractionally spaced) taps | taps 1 UI apart | fractional spacing boosts too little at Nyquist (5 GHz) for this channel; the statistical-eye model compares eye width at 1, 0.75 and 0.5 UI spacing on it: 0.68 / 0.71 / 0.69 UI at BER 1e-12 at tt, and eye heights of 163.4 mVppd at 1 UI (tt), 116 to 127 at 0.75 UI and 85 to 91 at 0.5 UI over the corners (benches/model.py, schematic block runs, an estimate assuming 2 mV rms noise and 1 ps rms random jitter): 1 UI keeps the most height |
| retime_taps (tap delay) | a slow-wave double-shielded coplanar waveguide delays the taps | CML latch chains on the quadrature phases, one latch per UI | the kit does not model the slow-wave line; latches give delays that are exact multiples of the clock's UI at every corner, at the cost of clock power (22 latches, 11.0 mA) |

## Blocks

The conventions the blocks keep (levels, bias, timing plan, bit order) are in
docs/architecture.md. Each leaf's schematic header gives its topology and sizes.

| block | view | what it does here |
|---|---|---|
| ser_32to8 | SPICE of cmos_ser2 | 32 x 312.5 Mb/s to 8 x 1.25 Gb/s, 1.2 V CMOS latch-based 2:1 tree |
| cmos2cml | leaf | 1.2 V CMOS to 2.5 V HBT CML |
| cml_ser2 | SPICE of cml_latch, cml_mux2 | HBT 2:1 at 1.25 GHz: 4 x 2.5 Gb/s |
| retime_taps | SPICE of cml_latch | pre, main and post copies 1 UI apart (latch chains on I and Q) |
| carve_mux4 | leaf | HBT 4:1: input k passes in window k, the AND of two adjacent quadrature phases |
| ffe_driver | leaf (to be drawn) | 16 segmented CML units of 22 tail units (1.1 mA), main - pre - post, rppd back-termination; pair bases level-shifted 80 mV so that forward VBC stays at 0.35 V or less |
| pad_esd | leaf (to be drawn with the driver) | pad metal and the kit's ESD diodes, 180 fF per side |
| clk_in | leaf | 100 ohm differential termination and CML receiver for I or Q |
| dcc_corr | leaf | CML duty-cycle corrector with a 6-bit offset DAC |
| clk_tree | SPICE of cml_buf | fans I and Q out with matched depth |
| cml_div2 | SPICE of cml_latch, cml_buf | 2.5 GHz to 1.25 GHz (qc_tx uses cml_div2r, the same divider with a reset) |
| cml2cmos | leaf | CML clock to 1.2 V CMOS |
| cmos_div2 | leaf | 625, 312.5 and 156.25 MHz; `div_rst` sets the word-clock phase |
| bias_gen | leaf | mirrors the 50 uA reference onto the tail bias lines |
| dcc_lim, dcc_lpf, strongarm, dcc_det | leaves and their SPICE level | the duty detector at the carve clock pins: a limiting replica stage (npn13G2v pair, 8 kohm loads, followers; 0.31 mA a clock) so that the clock's level asymmetry does not read as duty, a replica low-pass filter, a StrongARM comparator with hv input devices and hv transmission gates that swap its inputs; duty error after correction 0.04 to 0.29 % at the four corners and 0.08 to 0.49 % over the ten tt mismatch runs (benches/dcc.py, schematic) |
| capture | SPICE of cml_latch, cml_buf, cml2cmos, cmos2cml, cmos_ckmux, cmos_ser2, cml_divrst | in qc_tx: selectable capture phase, pins `cap_sel` (in) and `cap_late` (out); divider reset on `div_rst`; at least 131.5 ps of setup and 355.7 ps of hold in the five of twelve conditions run (benches/capture_tran.py, schematic); the other seven are not run |
| qc_logic | SystemVerilog (rtl/) | registers (refused writes flagged), bring-up sequencer with a time-out on every wait (bias, capture phase, duty), PRBS7 generator and checker, the duty loop (decision pairs with swapped inputs, band edges, time-outs at the end stops), thermometer FFE code pins, reset synchronisers, the 64:32 flop-mux-flop stage; placed and routed by the kit's stock OpenROAD flow (flow/): 4,066 cells, 65,582 um2, no route or antenna violation, setup and hold slack positive at the slow and fast corners with a 5 % derate (benches/flow.py) |
| model | Python (model/) | per-tap far-end pulse responses from the corner's transistor block runs; FFE codes; statistical eye at BER 1e-12 |
