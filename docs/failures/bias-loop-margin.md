# bias_gen: the beta-helper loop peaked by 6 to 9 dB

**Seen.** benches/bias_gen_ac.py on the first bias_gen (loop broken at the reference
unit's base, lines loaded with the tail units of qc_tx as they were then: 978 on
vb_clk, 336 on vb_dat, 656 on vb_drv): phase margin 27.3 deg at tt, 21.3 deg at
ff_cold, 45.8 deg at ss_hot; an AC current into iref peaked on every line by 6.4 dB at
374 MHz (tt) and 8.5 dB at 398 MHz (ff_cold), near the 312.5 MHz of the CMOS serialiser.
With the loads counted again in the present qc_tx (504, 102 and 662 units, and the
lines' capacitance outside the cell: qc_tx's 30 fF route on each, ffe_driver's 1.35 pF
MIM and 15 fF on vb_drv) the same cell gives 25.4 / 40.5 / 30.1 / 20.7 deg and peaks
7.1 / 3.4 / 5.8 / 8.9 dB (tt / ss_hot / ss_cold / ff_cold), mirror error down to -3.8 %
(clk) and -4.2 % (drv) at ss_hot, start-up to 1 % in 18.7 / 7.6 / 14.6 / 25.4 ns with
64 / 14 / 45 / 146 % overshoot (benches/bias_gen_op.py).

**Cause.** The loop is QR (about 0.4 mS through its 2 kohm emitter resistor) into
the high-impedance iref node, then the follower QF into the lines. QF's output pole,
its 1/gm against the lines' capacitance (their MIMs and every tail's base), lay below
the loop's unity-gain frequency, which the 20 fF on iref put near 400 MHz. It is worst
at ff_cold, where beta is highest and QF carries least current.

**Dead ends.**
1. Moving QF's pole up and the lines' zero down (43 ohm line resistors, R0 of 3.2
   kohm, 150 fF on iref): 49 to 62 deg and at most 1.7 dB, but the tails at ss_hot came
   out 6.0 to 7.6 % low (QF's base current, taken from iref, and the drop across the
   line resistors both grew).
2. A dominant pole alone (486 fF MIM on iref): the margin, but the reference node then
   charges from the 50 uA alone: 1 % of the final tail current 24.6 to 26.5 ns after a
   0.5 ns supply ramp, and in the lane (tt) the lines were still at 0.22 V at 8 ns.
3. The same capacitor to vcc (57.4 deg, 0.52 dB, 13.1 ns): a start-up run with a
   20 ps largest step stopped with "Timestep too small" in QF at the end of the ramp.
4. A lead resistor in series with the capacitor (8 kohm and 486 fF on iref, R0 10
   kohm): 81 to 89 deg and no peaking at any corner, crossover 200 to 237 MHz; but
   while QR is off the reference flows into the capacitor through the resistor, so iref
   runs 0.4 V ahead of it at start-up and the lines overshoot (74 % at tt, 235 % at
   ff_cold with a start-up injector), and an overshoot on the lines is slow to leave:
   only the tails' base current and R0 pull them down.
5. A bypass capacitor across RB (below), 10 or 20 um MIM: 58 to 68 deg, but RB and
   the capacitor make a 5 to 19 ns pole-zero pair: 1 % took 16 to 22 ns (10 um) and
   up to 31 ns (20 um).

**Fix.** More current in QF and a plain capacitor on iref: R0 at 2.7 kohm (0.31 mA)
holds QF's pole above the crossover, and CC (15 x 15 um MIM, 338 fF) sets the
crossover at 88 to 154 MHz: 55.0 / 63.5 / 59.1 / 52.3 deg, peaking 0.77 / 0.03 / 0.30
/ 1.15 dB (tt / ss_hot / ss_cold / ff_cold, benches/bias_gen_ac.py, schematic
netlist, the loop now opened at the vbm end of RB so that RB and QR's input stay in
it; opened at QR's pin the same cell read 1 to 2 deg more). QF is El=5 (from 2.5) so
that its start-up current, up to 2.4 mA at ff_cold, stays within its rating; that
added 1 deg. The bleed adds its own base-current error (QF's base current over 50 uA:
1.5 / 4.7 / 2.2 / 0.7 % low with RB shorted); RB, 33.5 kohm in QR's base, cancels it:
QR's base current drops 2.0 / 6.2 / 3.1 / 0.8 mV across it, and both terms scale as
1/beta, so the mirror error is within -0.63 to +0.30 % at every corner
(benches/bias_gen_op.py). The start-up circuit (docs/failures/bias-slow-start.md)
charges CC and the lines. Figures per corner: the header of cells/bias_gen.sch.
