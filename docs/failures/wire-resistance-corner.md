# Drawn wires' resistance: the typical value at every corner

## What was seen
layout/wire_resistance.py wrote each drawn wire of ffe_driver as a plain resistor of its
typical value (`Rw_NET_I A B OHM`), the sheet and via values of the kit's interconnect
technology file, which gives one value a layer and no temperature. So the driver's base
buses, collector stacks and tail wires had the same resistance at tt (27 C), ss_hot
(100 C), ss_cold and ff_cold (0 C), where the kit's metal moves with temperature: its
parasitic-wire model, subcircuit Rparasitic of the kit's ngspice resistor library, has
TC1 = 0.00353 per K (+25.8 % at 100 C, -9.5 % at 0 C), and its process specification
gives metal 3,400 to 3,800 ppm/K (section "Sheet resistance").

## Cause
The script took the technology file's values as the wire's value at every corner; no
temperature coefficient and no corner scale were written.

## First fix tried: a call of the kit's model
Each wire written as `XRw_NET_I A B Rparasitic R=OHM` (the kit's model, R scaled by the
corner section's res_rpara, TC1 applied by ngspice at the corner's temperature).
`signoff run` with a copy of signoff/driver.toml naming that netlist (build/try, not
kept): the pex check fails, "error ffe_driver: XRw_ea0_0 has 2 nodes, and Rparasitic is
not defined": signoff does not know the kit's parasitic subcircuit as a device.
layout/merge_parallel.py would also have written m=1 onto every such call.

## Fix
Each wire is a plain resistor with the model's own terms:
`Rw_NET_I A B OHM tc1=0.00353 scale={res_rpara}`, TC1 (and TC2 when not 0) and the name
of the scale parameter read from the kit's resistor library at run time. ngspice gives
it OHM x res_rpara x (1 + TC1 (T - 27)): the same as Rparasitic with R = OHM, in the same
deck, at the four corners (tests/test_wire_resistance_ngspice.py: 13.3 ohm at tt, 16.727
at ss_hot, 12.032 at ss_cold and ff_cold, each equal to the kit model's). TNOM is 27 C
(ngspice's default; nothing in the kit's models, signoff's header or the project's
.spiceinit sets it). signoff's pex check passes on the driver's netlist ("2982 fF and 386
resistors of wiring"), and layout/reduce_pex.py and layout/merge_parallel.py keep every
such line as it is (tests/test_reduce_pex.py, tests/test_merge_parallel.py).
res_rpara is 1.0 in each of cornerRES.lib's res_typ, res_wcs and res_bcs as the kit is
installed, so the corner's resistor section does not move the wires today; only the
temperature does.

## Not done
The driver's figures at the other corners were taken with the typical wires; the
runs on the new netlist are named where they were made (docs/datasheet.md, "Wire
resistance at each corner").
