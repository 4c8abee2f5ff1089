# capture_tran: too slow to run all twelve corner and supply conditions

## What was seen
benches/capture_tran.py (cml_div2r, capture, the cmos_div2 chain, ser_32to8r, eight
cmos2cml, four cml_ser2 and their load latches, about 1,250 MOS, schematic netlists,
one ngspice thread):
- The deck's DC operating point does not converge (gmin and source
  stepping failed), as in the lane; the bench ramps the supplies from 0 V (uic).
- Bench of commit 1d9689c (pulse I clock): with a 10 ps largest step the runs at
  ss_cold (vdd 5 % low) and ff_cold (vdd 5 % high) stopped at 1.8 and 2.9 ns ("timestep
  too small" in a load latch's tail); with 5 ps ff_cold with vdd 5 % high still stopped
  at 4.86 ns in the same tail, also with 5 fF on the latch outputs. One run cost 1,173
  (tt) and 1,517 CPU s (ss_cold, vdd 5 % low), about 0.2 CPU s a time step.
- The CMOS side's timing drifts for about 8 ns after the ramp (cml2cmos biases its first
  stage through 49 kohm onto 100 fF, 5 ns): in the tt run of that bench the streams moved
  about 135 ps earlier between 4-8 ns and 12-22 ns and cap_late changed from 1 to 0 at
  8 ns. The logic's wait before a read (422 ns at reset) is far longer; the bench reads
  at 10.5 ns.

Twelve conditions (four corners, vdd at its value and 5 % low and high) at up to 2,729
CPU s each, two runs at a time, were more than the machine gave; eight have figures (the
table in benches/capture_tran.py's header).

## Attempts
- The I clock as the lane's, three odd harmonics of the trapezoid with no breakpoints
  (commit 940ad53): ff_cold with vdd 5 % high then ran through (5 ps largest step,
  schedule long, 20.3 ns simulated), 1,895 CPU s; ss_hot with vdd 5 % low about 2,400
  CPU s, at a machine load of 13 to 15 on 8 cores.
- Schedule short (the default): cap_late read at 10.5 ns and checked at 12.9 ns, six
  capture edges from 13.3 ns, 18.5 ns simulated, 7 ps largest step. `python3
  benches/capture_tran.py --corner C --vdd-scale K`: ss_cold and ss_hot at vdd 1.14 V
  2,573 and 2,592 CPU s, ff_cold at 1.26 V 2,062 CPU s (machine load 5 to 13).
- tt with vdd 5 % low (1.14 V), schedule short: stopped at 6.85 ns with "timestep too
  small" in xa3.xqd, a load latch's tail HBT (npn13G2v), after the kit's HBT model
  reported "the temperature limiting function received NaN". Run once; the long
  schedule (5 ps) is not tried.

## Open
Not run: ss_hot and ss_cold with vdd 5 % high, ff_cold with vdd 5 % low; tt with vdd
5 % low to run again with `--schedule long`. `capture_tran.py --sweep` runs all twelve.
A shorter settle (cml2cmos's gates started near their switching point) or fewer
first-rank cells as transistors is not tried.
