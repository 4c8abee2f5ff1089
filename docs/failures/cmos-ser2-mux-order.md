# cmos_ser2: multiplexer with its data devices next to y

## What was seen
Tried against the solver stall of docs/failures/capture-auto-klu-stall.md (which it
cured on the 0.4 ns deck): each C2MOS multiplexer branch with its clocked devices on the
rail side and its data devices (gates an and b2n) next to y. benches/cmos_ser2_tran.py,
tt, second rank (625 MHz), variant netlist: ck to y 72 to 187 ps (the standard order
59.5 to 125.6 ps), y falling 335 to 397 ps 10-90 % after the rising edge of ck, and the
bench stopped on a transition that did not come within 800 ps.

## Cause
With the data device next to y, the dynamic gate node an (held by latch A while ck is
high) couples to y through the data devices' gate-drain capacitance: y's swing at the
rising edge kicks an against the transition (a Miller feedback onto a floating gate),
and the branch's own pmos turns partly on. With the clocked devices next to y the data
gates see only the stack midpoints, which sit at their rail while the branch is off.

## Status
Dead end: the cell keeps its clocked devices next to y (and next to every latch output).
