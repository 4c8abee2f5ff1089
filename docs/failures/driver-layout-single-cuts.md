# ffe_driver: single via cuts on DC paths

## What was seen
The via-joint counter (layout/via_joints.py: a joint is the cuts of one via level between
the same two metal shapes within one spacing of one another) on the drawn ffe_driver found
601 joints with a single cut of 2,718 (Via1 246, Via2 198, Via3 100, TopVia1 42, TopVia2
15). Named by the counter's extraction of the metal stack (the ports' labels and a point on
each other net that layout/ffe_driver.py writes beside the GDS), 169 of them were on nets
that carry DC current:

| net | single cuts | where |
|---|---|---|
| vgh | 65 | each latch's two keeper sources (Via1, Via2), CGH's stack (TopVia1) |
| vdd | 32 | each inverter's MINP source (Via1, Via2) |
| lprep lpren lpostp lpostn | 44 | the alternate pairs' base stubs onto the 0.6 um buses (Via3), the line to the sink's RLC (Via3), RLC's left head (Via1, Via2) |
| lmainp lmainn | 4 | RLC's left head (Via1, Via2) |
| vcc | 13 | RPU's pads, the centre rail at the pads, the termination's strap and RGH (TopVia2); RGH's head (TopVia1) |
| tap inputs | 6 | the input stack of each level-shift tile (TopVia1) |
| vss | 3 | the pair column's rails at the top, CDV's bottom plate (TopVia2) |
| vb | 2 | CDV's top plate and the vgh generator's base line (TopVia1) |

RLC's left head carries the whole sink current (a few tenths of a mA against 0.4 mA a
Via1 to Via4 cut); one cut there is a single point of failure of a tap's level shift.
The other 432 are on the switches' gate nets gm and ga (with the gate MIMs' plates), the
inverters' outputs tb and the code inputs, which carry no current at rest.

The wires table also left out the cuts of the line to each sink's RLC (its Via3 from the
bus and RLC's head stack): the extraction had the line's metal only.

## Cause
Drawing.vias (layout/ffe_driver_kit.py) fills a box with as many cuts as fit and never
fewer than one; the driver's boxes were drawn to the metal they joined (a 0.6 um bus, a
0.31 um MOS strip, a 2 um TopMetal2 pad, where two TopVia2 need 3.86 um) and nothing asked
for two. carve_mux4's drawing stops on an array of one cut (MIN_CUTS); the driver's did
not, and its layout test checked the collector stacks only.

## Fix
Each box lengthened along the side that had room, no device size changed: the TopVia2
boxes on vcc and vss 3.9 um (TV2_2), the TopVia1 boxes at the tap inputs, CDV, CGH and the
vgh generator's base line 2.1 um, the base stubs' and the sinks' lines' Via3 0.8 um
(BASE_VIA_Y, one row of cuts more), RLC's left head stack 0.82 um, the keeper sources' and
MINP's source stacks 0.8 um (MINP's drain now reaches tb below its active, so that the
source stack beside it has the strip's height). The wires table takes the new Via3 counts
from the same boxes, and the sinks' lines now carry their cuts (13.5 ohm more a line, in
series with RLC's 1.84 kohm). tests/test_layout_ffe_driver_cuts.py builds the GDS and
asks two cuts of every joint on a DC net, with the nets it judges to carry none listed in
its docstring; DRC clean and LVS matched (signoff/driver.toml), the outline 186.0 x 419.1
um kept; 9.5 fF more wiring in the extraction, 6.3 fF of it on vcc, 0.1 fF on each base
net and tap input.

## Tried
The kit's KLayout LVS deck to name the joints' nets: with xschem's LVS netlist as the
schematic it wrote a database whose comparison had no pair of nets (it extracts no
npn13G2V of this layout, so the circuits never matched); without a schematic its names
are KLayout's own. The counter's own extraction of the metal stack with named points was
used instead.
