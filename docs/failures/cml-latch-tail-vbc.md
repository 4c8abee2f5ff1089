# cml_latch: the tail's forward VBC reached 0.44 V at ss_cold

**Seen.** cml_latch as first drawn (tail Q7 of 8 npn13G2v units on the shared bias
line vb, 250 ohm of emitter rppd): forward VBC of the tail up to 0.44 V at ss_cold
(2.375 V, 0 C), at every clock crossing, against the 0.4 V that docs/architecture.md
allows (benches/cml_latch_tran.py, clock at L2 from 1.5 mA followers).

**Cause.** Three VBEs and the emitter resistor's drop are stacked under vcc. The tail
base sits at vb = VBE (50 uA unit) + 0.1 V = 0.91 V at ss_cold; its collector, the
clock pair's emitters, sits one VBE (0.87 V at 0.4 mA) below the clock's high level
vcc - 0.94 V, 0.57 V settled. At each clock crossing both clock bases are at the mid
level, 0.15 V lower, and the common emitter dips by about 0.13 V: VBC = 0.91 - 0.44.
VBC of the tail does not depend on the tail's own size or degeneration, only on vb and
on that emitter node, and the L2 levels and vb are shared by every cell.

**Dead end.** A first local bias with the vb unit's collector on the new bias node and
a diode-connected unit below it cannot work: both are npn and sink current; nothing
sources the diode's 50 uA. Found on reading the netlist, before a run.

**Fix.** A local bias line vbl inside the cell: the reference unit QR (npn13G2v Nx=1
El=1 on vb, 2 kohm rppd, 50 uA as in bias_gen) draws its current from an hv pmos
mirror MP1/MP2 (w 10 um, l 1 um, ng 2), whose output feeds a diode-connected unit QD;
the tail Q7 (npn13G2v Nx=8 El=1) sits on vbl with no emitter resistor. vbl is one VBE
of a unit at 50 uA, 0.80 V at ss_cold: 0.1 V lower than vb. Measured in
benches/cml_latch_tran.py (clocked through a real cml_buf with ten latch loads):
tail VBC at most 0.29 V at ss_cold, every device of the cell at or under 0.4 V at the
four corners. Cost: 100 uA more per cell (the reference and mirror branches), a 10 x
10 um MIM on vbl, and a tail current set by the mirror (2 % below 8 x 50 uA at ss_cold
from base currents). The L1 and L2 levels and vb are unchanged.
