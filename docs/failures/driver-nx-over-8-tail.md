# ffe_driver: a 22-emitter tail as one npn13G2v Nx=22 stops the transient

## What was seen
The tails were first to be written as one npn13G2v per segment with Nx=22, so that the
symbol passes the multiplier to both the ngspice and the LVS netlist (the symbol's
lvs_format writes m=@Nx). A small ngspice deck in the run folder (build/work, typical
corner, vb held at 0.87 V, 22 units over the 2 kohm rppd unit with m=22, collector at
1.0 V stepped to 0.7 V) compared four ways of writing 22 units:

| written as | DC collector current | transient |
|---|---|---|
| npn13G2v Nx=1 El=1 with the instance multiplier m=22 | 1.1649 mA | runs |
| three devices Nx=8, Nx=8, Nx=6, El=1 | 1.1629 mA | runs (1.1623 mA after the step) |
| one device Nx=22 El=1 | 1.1616 mA | stops: "Timestep too small", trouble with the Nx=22 instance |
| one unit Nx=1 El=1 (x 22) | 0.05295 mA (1.1649 mA) | runs |

So at DC Nx=22 carries the current of 22 units within 0.3 %, but it cannot be simulated.

## Cause
The kit's npn13G2v subcircuit scales its substrate network with Nx as
Csub = 17 fF - 2 fF x Nx (with Rsub = 300 + 400 Nx ohm): above Nx = 8.5 the substrate
capacitance is negative, the substrate node has a pole in the right half-plane, and
ngspice's step control collapses (its thermal limiter also reports NaN). The kit's
npn13G2V PCell allows Nx from 1 to 8 only, so Nx=22 could not be drawn either.

## Fix
Each segment's tail is three npn13G2v instances, Nx=8, Nx=8 and Nx=6 (El=1), on one
emitter resistor of 22 unit rppd (w 0.5 um, l 3.62 um, m=22), so the unit ratio to the
bias reference holds exactly in both netlists: the LVS netlist gets m=8, m=8 and m=6,
352 units for the 16 segments. The vgh bias (ten units) is two Nx=5 devices. The 16 x 3
tails are scalar instances, not a bus: see driver-lvs-vector-hbt.md.
