# bias_gen: the bias lines took tens of ns to start from power-up

**Seen (first cell).** The lane bench (benches/lane.py, tt, transistors), which starts
from a 0.5 ns supply ramp. The clock path never toggled: vb_clk, vb_dat and vb_drv sat
at 0.06 to 0.25 V and decayed over the 27 ns run. bias_gen alone from the same ramp (a
build/work bench with the lane's tail loads) still had its lines below 0.1 V at 20 ns.
Its DC operating point was right (0.865 V at tt), but its transient was not.

Cause: the first bias_gen regulated each line with a replica loop (PMOS mirror into a
replica tail, follower onto the line) compensated by 3 pF, with 1 pF on the reference
node and 4 pF on each line. From zero, the 50 uA reference charges 1 pF to 1.6 V in
about 35 ns, and the 200 uA mirror then charges the 3 pF loop nodes in another 25 ns. A
start-up kick on those nodes started it sooner but overshot the lines to 1.2 V, which
the followers cannot pull down (3 to 4 x the tail current for several ns).

Fix then: a plain beta-helper mirror with only wire capacitance on the reference node.
It started, but its loop rang: 7.6 to 25.4 ns to 1 % with 14 to 146 % overshoot, and a
phase margin of 21 to 41 deg (docs/failures/bias-loop-margin.md). The capacitor that
fixes the margin brings the slow start back, so the present cell has a start-up
circuit.

**Start-up circuit: attempts** (benches/bias_gen_op.py at the four corners, lines at
the lane's loads, 0.5 ns supply ramp; a 60 ns copy of its start-up run while sizing).
1. An hv NMOS injector from vcc into iref, its gate kicked up by a MIM from vcc and
   pulled down by an hv NMOS on vbm: the injector stops by itself near vcc - 0.9 V,
   below iref's 1.55 to 1.74 V, and the lines, charged only through QF, lagged; 26 to
   37 ns to 1 %.
2. An hv PMOS injector (no such limit), released by the same NMOS sense: the release
   came late, 30 to 120 % overshoot at tt, 110 to 300 % at ff_cold; into the capacitor
   node of a lead-compensated loop: iref ran 0.4 V ahead (loop note, dead end 4).
3. An hv NMOS sense has a threshold that moves with the corner (0.54 to 0.68 V at
   1 uA) while the lines' final voltage moves the other way (0.81 to 0.91 V): a sense
   unit QS (npn13G2v, base on vbm, no emitter resistor) trips a fixed 0.15 to 0.2 V
   below the final value at every corner. With a weak keeper (0.3 / 2 um) and QS at
   Nx=8 the trip is fast enough; with QS at Nx=1 sg fell over 4 ns.
4. Injecting into the lines as well: a 40 to 80 um PMOS (4 to 5 mA) overshot the lines
   by 0.2 to 0.6 V (180 to 565 %) before its gate, driven by a 1 um inverter, turned
   it off; an hv NMOS follower on sg (which turns off after sg has fallen by 0.8 V)
   with its own supply switch still overshot at ff_cold (60 to 180 %); from vcq, shared
   with QF behind MPS, it is current-limited by MPS and the overshoot stays under 5 %.
5. With en low the latch is preset (sg high) for the next start; the two NMOS
   injectors then conducted backwards from iref through vcq into vbm, which MSM holds
   at vss: iref at 0.046 V, the short of the first cell. QDI, a diode in MI's drain,
   blocks that path: iref 0.83 to 0.92 V with en low.
6. QS's collector on sg saw 2.58 V with vbm still low at the start (npn13G2v rating
   2.2 V); MCS (hv NMOS, gate on vcc) in its collector holds it under 2.0 V (1.98 V at
   ff_cold).

**Now.** The start-up of cells/bias_gen.sch (its header: topology, sizes, and per
corner the time to 1 %, the overshoot, the peak current, the off current and the
highest VCE). The 20-unit test tails reach 1 % of their final current 8.7 / 10.7 /
11.4 / 7.1 ns after the start of the ramp (tt / ss_hot / ss_cold / ff_cold,
benches/bias_gen_op.py), with 4.8 / 2.8 / 4.3 / 3.9 % overshoot, against 18.7 / 7.6 /
14.6 / 25.4 ns and 14 to 146 % for the cell before; the same with en raised 20 ns
after the ramp: 9.3 / 10.9 / 11.6 / 7.7 ns from the en edge (a copy of the bench's
deck with en delayed). The lane's divider reset is released at 4 ns, when the tails
carry 53 / 20 / 0 / 86 % of their current (the cell before: 158 % at tt, 52 % at
ss_cold) and 80 / 52 / 13 / 101 % at 5 ns: the slowest corner, ss_cold, reaches 41 %
at 6 ns and 96 % at 8 ns. The lane with this cell (signoff sim, lane bench, 128
bits): tt 0 errors, 202.4 mVppd, 21.18 pJ/bit, first clk312 edge at 5.88 ns; ff_cold 0
errors, 194.3 mVppd, 22.39 pJ/bit, first edge at 5.16 ns; ss_cold, the corner with
the latest bias (0 % at 4 ns), 0 errors, 210.6 mVppd, 19.92 pJ/bit, first edge at
7.32 ns, well before the lane gives up at 12 ns. The ss_hot lane was not run with
this cell.
