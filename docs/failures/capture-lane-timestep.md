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
lane's cost is then compared with the 711 to 966 CPU s of the runs before the capture.
