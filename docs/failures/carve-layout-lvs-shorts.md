# carve_mux4 layout: three LVS failures while drawing

Seen: `signoff run signoff/carve.toml --only lvs,pex` on the first complete
layout/carve_mux4.py (DRC already clean in the kit's deck) failed with "the ports vb and
vbl are shorted"; after that was fixed, with "cap_cmim: 12 in the layout, 14 in the
schematic (parallel ones as one); rppd: 44 in the layout, 46 in the schematic", "in the
layout, port vbl lacks 4 npn13g2v base" and "port vss also has 2 npn13g2 base, 2 npn13g2
emitter, 2 npn13g2v collector".

Causes, each found in Magic's flat netlist (the run's cells/carve_mux4/flat.spice, node
names carry coordinates in 5 nm units):

1. vb and vbl: the via box that takes the vbl line (Metal3) down to the vbl riser
   (Metal2, x 61.2 .. 62.2 with its enclosure) overlapped the Metal2 of the via box on
   the vb riser's foot (x 62.1 ..). Fix: the vbl line's via box moved below the vb
   riser's foot and kept within the vbl riser's width.
2. The two outer window slices (k = 0 and 3) on vss: the stack that takes the RS
   column's vss bar up to the vss rail (Metal1 to TopMetal2, x -/+51 .. 54, y -74.5 ..
   -70.6) put Metal5 on the outer CWB plates (Metal5 up to x -/+52.1, y up to -71.4).
   wf0, wf3, and through the followers w0, w3 and the gates' outputs, joined vss; CWB0,
   CWB3, RW0 and RW3 then had both ends on vss and were dropped as shorted (12 MIMs and
   44 resistors left). Fix: the stack moved above the bar (y -70.6 .. -66.7), clear of
   the plates.
3. The four gate tails' base bar (vbl, Metal1) ended at the vbl riser's x, but the riser
   (Metal2) stopped 9 um above it, at the vbl line of the bias corner. Fix: the riser
   runs down to the gate tails' bar.

After the three fixes: "112 devices and 21 ports match", DRC still clean (the same
command with drc). No figure of the design changed; the failures were drawing errors.
