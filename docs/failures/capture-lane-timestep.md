# The tt lane with the capture level stopped in the driver's QLS5 at a 7 ps step

## What was seen
`signoff sim signoff/quadcarve.toml lane --corner tt --samples 0` (benches/lane.py with
qc_tx using cml_div2r and capture, schematic netlists, 7 ps largest step): ngspice
stopped with "Timestep too small" at 6.78 ns in xdut.xdrv.xqls5, the driver's
level-shift bias unit (an npn13G2v behind 10 kohm), before the first clk312 edge; the
lane deck had run 266 s of analysis. The same deck without the capture level had passed
at tt with 7 ps (docs/failures/lane-cost.md).

## Cause
The numerical trap of docs/failures/lane-cost.md: the driver's bias units with resistive
collectors pass through saturation while the bias lines rise, and Newton fails there at
any step once a large step has taken the solution into that state. The capture level
adds devices and moves every time point, so the trap that had hit ff_cold now hit tt.
Nothing in the capture level is involved (the failing device is in ffe_driver).

## Fix / status
The lane's largest step is 5 ps (it passed at tt with 5 ps before the capture level,
docs/failures/lane-cost.md), at about 19 % more CPU time for the lane deck. The driver's
level-shift units are being replaced (rppd sinks in place of the npn13G2v units) in a
separate change to ffe_driver; with that change the lane should go back to 7 ps, and the
lane's cost is then compared with the runs before the capture.

Cost measured with 5 ps (signoff sim, machine at a load of 11 to 15 on 8 cores): tt
1,143 CPU s for the lane deck and 1,304 in all (971 in all before, at 7 ps), 33.99 ns
simulated (30.97 before); ss_cold 1,484 and 1,650 (966 and 1,120 before), 37.14 ns
(32.90). Of the growth, the 5 ps step is about 19 % of the deck (570 to 677 CPU s in
docs/failures/lane-cost.md); the capture's extra clk312 word before the compare adds
3.0 to 4.2 ns of simulated time (10 to 13 %), and its devices (about 130 MOS and 38 HBT
more than the fixed phase) the rest. Over the 10 % the lane may grow: open until the
driver's change lets the lane return to 7 ps.
