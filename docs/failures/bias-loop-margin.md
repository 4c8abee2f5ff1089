# bias_gen: the beta-helper loop peaked by 6 to 8.5 dB

**Seen.** benches/bias_gen_ac.py on the first bias_gen (loop broken at the reference
unit's base, lines loaded with the tail units of qc_tx as they were then: 978 on
vb_clk, 336 on vb_dat, 656 on vb_drv): phase margin 27.3 deg at tt, 21.3 deg at
ff_cold, 45.8 deg at ss_hot; an AC current into iref peaked on every line by 6.4 dB at
374 MHz (tt) and 8.5 dB at 398 MHz (ff_cold), near the 312.5 MHz of the CMOS serialiser.

**Cause.** The loop is QR (gm about 1.9 mS at 50 uA) into the high-impedance iref
node, then the follower QF into the lines. QF's output pole, its 1/gm against some
10 pF of MIM and tail bases, lay below the loop's unity-gain frequency, which the
20 fF on iref put near 400 MHz.

**Dead end.** Moving QF's pole up and the lines' zero down worked for the margin but
not for the mirror: 43 ohm line resistors (from 22) and R0 of 3.2 kohm (from 10 kohm,
QF at about 0.45 mA) with a 150 fF MIM on iref gave 49 to 62 deg and at most 1.7 dB,
but the tails at ss_hot came out 6.0 to 7.6 % low at the lane's loads (QF's base
current, taken from iref, and the drop across the line resistors both grew).

**Fix.** A dominant pole alone: a 486 fF MIM (CC, 18 x 18 um) from iref to vss, with
the line resistors and R0 as before. Same bench, lines at the present lane's loads
(560, 336, 656 units): see the header of cells/bias_gen.sch for the margin, peaking,
mirror error and start-up time per corner.

**Reverted: the start-up time.** With CC the reference node charges from the 50 uA
alone: the tails reach 1 % of their final current 25.8 / 26.5 / 24.8 / 24.6 ns after a
0.5 ns supply ramp (tt / ss_cold / ff_cold / ss_hot, benches/bias_gen_op.py), and in
the lane (benches/lane.py, tt) the bias lines were still at 0.22 V at 8 ns, so the
divider chain had not started when the lane gave up on its first clk312 edge at 12 ns.
Second attempt, CC from iref to vcc instead of vss (the same loop at AC, and the supply
ramp lifts iref at power-up): margin 57.4 deg and peaking 0.52 dB at tt, start-up to
1 % in 13.1 ns in the same bench, but a start-up run with a 20 ps largest step stops
with "Timestep too small" in QF at the end of the supply ramp (0.5 ns). Third, the
enable switch below without CC: start-up 18.5 ns to 1 % with a 69 % overshoot, margin
24.8 deg and peaking 7.3 dB (tt), no better than the first cell's 25.3 deg and 7.1 dB.
The lane keeps the first bias_gen (cells/bias_gen.sch as committed: 55 % of the final
tail current at 3 ns, 158 % at 4 ns, 60 % at 10 ns, within 0.3 % from 15 ns at tt) and
the loop's margin stays open: it needs a start-up circuit that charges the reference
node while the lines are low and lets go of it once they are up.
