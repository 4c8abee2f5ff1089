# capture_tran: too slow for every corner and supply in this session

## What was seen
benches/capture_tran.py (cml_div2r, capture, the cmos_div2 chain, ser_32to8r, eight
cmos2cml, four cml_ser2 and their load latches, about 1,250 MOS, schematic):
- The DC operating point of the whole deck did not converge (gmin and source stepping
  failed, "timestep too small" in the bias stand-in), as in the lane; the bench ramps
  the supplies and starts from 0 V (uic).
- With a 10 ps largest step (the lane's) the runs at ss_cold (vdd 5 % low) and
  ff_cold (vdd 5 % high) stopped at 1.8 and 2.9 ns with "timestep too small" in the
  tail of a load latch; with 5 ps they run.
- At ff_cold (vdd 1.323 V, and in power_seq_tran at ff_cold) the runs also stopped at
  1.8-4.9 ns with 5 ps steps, "timestep too small" in npn13G2v devices (a load latch's
  tail, the bias stand-in's reference); 5 fF on the load latches' outputs did not help.
  Damping the bias stand-in's follower into its 0.6 pF with 200 ohm let power_seq_tran
  run at ff_cold with 1 ps steps; capture_tran at ff_cold with vdd 5 % high still stops
  at 4.86 ns in the same latch tail with 5 ps steps. A run with 1-2 ps steps (three to
  five times the cost) is not done.
- One run costs about 1,200 to 1,500 CPU seconds (about 20 minutes of wall time with
  the machine shared): 0.2 CPU seconds a time step. Twelve runs (four corners, three
  vdd each) did not fit in the session with two runs at a time.
- The CMOS side's timing drifts for about 8 ns after the supplies ramp (cml2cmos
  biases its first stage through 49 kohm onto 100 fF, 5 ns): at tt the streams moved
  about 135 ps earlier between 4-8 ns and 12-22 ns, and cap_late changed from 1 to 0
  at 8 ns, so a sample of cap_late before the drift has settled can pick the wrong
  phase. The logic's settle count (microseconds) is far longer; the bench samples at
  10 ns. At ss_cold with vdd 5 % low the streams settle 150-180 ps after the capture
  edge, at the detector's 200 ps boundary, and cap_late reads 1, 0, 1 between 5 and
  18 ns; the phase read at 9.9 ns (cap_sel 0) gives 528 ps of setup and 152 ps of hold.

## Second round (the bench as it is now)
- The I clock is now the lane's: each pin the sum of three odd harmonics of the
  trapezoid, no breakpoints. With it the ff_cold run with vdd 5 % high ran through
  (5 ps largest step, schedule "long": 20.3 ns) where the pulse clock had stopped it at
  4.86 ns twice: 1,895 CPU s. ss_hot with vdd 5 % low, same schedule: about 2,400 CPU s.
  Both with the machine at a load of 13 to 15 on 8 cores (other work), so a run took
  35 to 60 minutes of wall time.
- Schedule "short" (the default now): cap_late read at 10.5 ns, checked at 12.9 ns, six
  capture edges from 13.3 ns (18.5 ns simulated), 7 ps largest step (the lane's).
- At that cost the twelve conditions (about 6 CPU hours) did not fit in the session
  beside the two lane runs; the conditions run are in spice/capture.spice's header.

## Third round (the seven conditions left)
`python3 benches/capture_tran.py --corner C --vdd-scale K` (schedule short, 7 ps largest
step, --cap-sel auto, schematic, one ngspice thread, two runs at a time, the machine at a
load of 5 to 13 on 8 cores):
- ss_cold and ss_hot with vdd at the corner's value (1.14 V): 2,573 and 2,592 CPU s
  (about 43 minutes each), twice the 1,300 CPU s expected; figures in the header of
  benches/capture_tran.py.
- ff_cold at its own vdd (1.26 V): 2,062 CPU s.
- tt with vdd 5 % low (1.14 V): stopped at 6.85 ns (36 minutes of wall time) with
  "timestep too small" in xa3.xqd, the tail HBT of a load latch (npn13G2v), after the
  kit's HBT model reported "the temperature limiting function received NaN". Tried:
  the bench as it is, once (7 ps largest step, short schedule). Not tried: the long
  schedule (5 ps), which let the ss_cold and ff_cold runs through this kind of stop
  before, at about 40 % more time steps.
- Not run, for time (the flow run took the two cores for 33 minutes between the rounds):
  ss_hot and ss_cold with vdd 5 % high, ff_cold with vdd 5 % low.
Eight of the twelve conditions now have figures (one of them, tt at 1.2 V, from the
first bench version).

## Open
The conditions not run are listed in the header of benches/capture_tran.py (tt with
vdd 5 % low, to run again with `--schedule long`; ss_hot and ss_cold with vdd 5 % high;
ff_cold with vdd 5 % low); `capture_tran.py
--sweep` runs all twelve, two at a time. Cutting the cost further (a shorter settle by
starting cml2cmos's gates near their switching point, fewer first-rank cells as
transistors) is not done.
