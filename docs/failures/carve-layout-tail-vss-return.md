# carve_mux4: the output tail's return to vss took a tenth of its current

## What was seen
The carve bench (`signoff sim signoff/carve.toml carve --corner C --samples 0`) on the
extraction with the drawn wires' resistance (layout/carve_mux4_wires.py through
layout/wire_resistance.py), against the capacitance-only extraction of the same layout:

| corner | netlist | swing mVppd | eye height mV | eye width UI | data pairs' inner VBC V |
|---|---|---|---|---|---|
| ss_hot | capacitance only | 653.3 | 517.4 | 0.98 | 0.3138 |
| ss_hot | with resistance | 594.5 | 461.6 | 0.97 | 0.2767 |
| ss_hot | with resistance but none on vss | 660.0 | 511.8 | 0.97 | 0.3275 |
| ss_cold | capacitance only | 704.6 | 602.1 | 0.99 | 0.3598 |
| ss_cold | with resistance | 636.0 | 533.1 | 0.98 | 0.3109 |

The swing fell 9 to 10 % and the eye 11 to 12 %; the inner VBC of the data pairs fell with
it, the mark of a smaller tail current. The run without the table's vss net (a copy of
the table and of signoff/carve.toml under build/, not kept) gave back the swing.

## Cause
The twelve output-tail devices (npn13G2v Nx = 8, no emitter resistor) take their base
line vbl / vbh from the bias corner (QD's emitter on its own vss stack), so their current
follows VBE against the rails. Their 5.5 mA returned through a 3 um Metal3 bar and, at
each end, 48 Via3, 48 Via4, 12 TopVia1 and 2 TopVia2 cuts into the TopMetal2 rail: 1.1
ohm an end, 0.55 ohm of it the two TopVia2 cuts (1.1 ohm each, the kit's technology
file). A nodal solution of the table (typical values, 5.5 mA shared evenly) put the
tail's emitters 4.3 (outer columns) to 5.4 mV (inner) above the rails, 0.15 to 0.2 of
VT at 100 C: about 10 % of the current. The stacks had been sized for current density
only (20 mA for 5.5).

## Fix
The stacks now cover the rail's whole width (4 um) from the bar's top down to y -52
(12.2 um): 200 Via3, 200 Via4, 56 TopVia1, 12 TopVia2 an end; the bar is 5.6 um wide
(down to y -45.4, 0.45 um from the followers' window-line stacks). The table's nodal
solution: 1.5 to 2.1 mV (row 0 of the outer and inner columns). DRC clean and LVS
"112 devices and 21 ports match" (`signoff run signoff/carve.toml --only drc,lvs,pex`),
wiring 1,323 fF (1,317 before). The carve bench's figures on the new layout are in
docs/datasheet.md, "Wire resistance at each corner".

## Not done
A TopMetal1 strap over the bar (a further 0.5 to 1 mV at the inner columns by the same
solution) was not drawn; the window lines (Metal4) cross the bar, so a strap needs its
stacks placed between them.
