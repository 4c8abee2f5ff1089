# bias_gen: the beta-helper loop peaked by 6 to 9 dB

**Seen.** benches/bias_gen_ac.py on the beta-helper bias_gen of commit 656426f (loop
broken at the reference unit's base), with qc_tx's tail units of commit 6f56f29 on the
lines (978 on vb_clk, 336 on vb_dat, 656 on vb_drv): phase margin 27.3 deg at tt, 21.3
at ff_cold; an AC current into iref peaked on every line by 6.4 dB at 374 MHz (tt) and
8.5 dB at 398 MHz (ff_cold), near 312.5 MHz. With qc_tx's loads of commit 1e79a0f (504,
102 and 662 units, the routes, ffe_driver's 1.35 pF MIM on vb_drv): 25.4 / 40.5 / 30.1 /
20.7 deg, peaking 7.1 / 3.4 / 5.8 / 8.9 dB (tt / ss_hot / ss_cold / ff_cold);
benches/bias_gen_op.py: 1 % in 18.7 / 7.6 / 14.6 / 25.4 ns with 64 / 14 / 45 / 146 %
overshoot.

**Cause.** The loop is QR (about 0.4 mS through its 2 kohm emitter resistor) into the
high-impedance iref node, then the follower QF into the lines. QF's output pole, its
1/gm against the lines' capacitance, lay below the unity-gain frequency that the 20 fF
on iref put near 400 MHz; worst at ff_cold (highest beta, least current in QF).

**Dead ends** (the same two benches):
1. 43 ohm line resistors, R0 3.2 kohm, 150 fF on iref: 49 to 62 deg, at most 1.7 dB, but
   the tails 6.0 to 7.6 % low at ss_hot.
2. 486 fF on iref alone: 1 % of the tail current only 24.6 to 26.5 ns after a 0.5 ns
   supply ramp; in the lane (tt) the lines were at 0.22 V at 8 ns.
3. The same capacitor to vcc (57.4 deg, 0.52 dB, 13.1 ns): a start-up run with a 20 ps
   largest step stopped with "Timestep too small" in QF.
4. A zero resistor in series with it (8 kohm, R0 10 kohm): 81 to 89 deg, no peaking, but
   iref runs 0.4 V ahead at start-up and the lines overshoot (74 % at tt, 235 % at
   ff_cold with a start-up injector).
5. A bypass MIM across RB: 58 to 68 deg, but 1 % took 16 to 31 ns.

**Fix (commit 1e79a0f).** R0 at 2.7 kohm (0.31 mA in QF) holds QF's pole above the
crossover, and CC (338 fF MIM) on iref sets the crossover at 88 to 154 MHz.
benches/bias_gen_ac.py (schematic, loop opened at the vbm end of RB): 55.0 / 63.5 / 59.1
/ 52.3 deg, peaking 0.77 / 0.03 / 0.30 / 1.15 dB (tt / ss_hot / ss_cold / ff_cold). QF
is El=5: its start-up current, up to 2.4 mA at ff_cold, within its rating. RB, 33.5 kohm
in QR's base, cancels QF's base-current error (1.5 / 4.7 / 2.2 / 0.7 % low with RB
shorted): benches/bias_gen_op.py gives a mirror error within -0.63 to +0.30 %. Start-up:
docs/failures/bias-slow-start.md. Figures per corner: the header of cells/bias_gen.sch.
