# bias_gen: the bias lines took tens of ns to start from power-up

**Seen.** The lane bench (benches/lane.py, tt, transistors, a 0.5 ns supply ramp) on the
first bias_gen (a replica loop, never committed; runs before commit 656426f): the clock
path never toggled; vb_clk, vb_dat and vb_drv sat at 0.06 to 0.25 V over the 27 ns run.
Its operating point was right (0.865 V at tt).

**Cause.** Each line was regulated by a replica loop compensated by 3 pF, with 1 pF on
the reference node: from zero the 50 uA reference charges 1 pF to 1.6 V in about 35 ns,
and the 200 uA mirror the 3 pF loop nodes in about 25 ns more. A plain beta-helper
mirror (commit 656426f) started fast but rang: 7.6 to 25.4 ns to 1 % with 14 to 146 %
overshoot (benches/bias_gen_op.py, four corners), and the capacitor that gives it its
phase margin (docs/failures/bias-loop-margin.md) brings the slow start back: the cell
needs a start-up circuit.

**Start-up circuit: attempts** (benches/bias_gen_op.py, four corners, lines at the
lane's loads, 0.5 ns supply ramp):
1. An hv NMOS injector into iref, released by an hv NMOS on vbm: it stops near vcc - 0.9
   V, below iref's 1.55 to 1.74 V: 26 to 37 ns to 1 %.
2. An hv PMOS injector, same release: 30 to 120 % overshoot at tt, 110 to 300 % at
   ff_cold.
3. The NMOS sense's threshold moves with the corner (0.54 to 0.68 V) against the lines'
   0.81 to 0.91 V: a sense unit QS (npn13G2v on vbm) trips 0.15 to 0.2 V below the final
   value at every corner; at Nx=1 the latch node sg fell over 4 ns, at Nx=8 fast enough.
4. Injecting into the lines too: a 40 to 80 um PMOS overshot them by 180 to 565 %; from
   vcq behind MPS, current-limited: under 5 %.
5. With en low the injectors conducted from iref into vbm: iref at 0.046 V. A diode QDI
   blocks it: 0.83 to 0.92 V.
6. QS's collector saw 2.58 V (rating 2.2 V); MCS (hv NMOS) holds it at 1.98 V (ff_cold).

**Fix** (the start-up circuit of cells/bias_gen.sch from commit 1e79a0f; its header has
the figures per corner). benches/bias_gen_op.py: the 20-unit test tails reach 1 % of
their final current 8.7 / 10.7 / 11.4 / 7.1 ns after the ramp starts (tt / ss_hot /
ss_cold / ff_cold), with 4.8 / 2.8 / 4.3 / 3.9 % overshoot; at 4 ns, where the lane
releases the divider, they carry 53 / 20 / 0 / 86 %, and ss_cold reaches 96 % at 8 ns.
The lane on that cell (`signoff sim signoff/quadcarve.toml lane --corner C --samples 0`,
128 bits): tt 0 errors, 202.4 mVppd, first clk312 edge 5.88 ns; ff_cold 0 errors, 194.3
mVppd, 5.16 ns; ss_cold 0 errors, 210.6 mVppd, 7.32 ns. ss_hot not run on it.
