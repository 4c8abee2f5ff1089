# carve_mux4 bench: the driver stand-in's Nx=20 tails stopped the run

**Seen.** benches/carve_mux4_tran.py at tt, its first version (before commit 62998b8):
"timestep too small" at 0.95 ns (reported in the bias reference transistor). Just before
it the load's bias line and the tail collectors of the 16 driver-like pairs ran away in
a few picoseconds, to 2.6 V and above 6 V, pulling op and on above vcc. A larger MIM on
the bias line did not help; the cell itself was not involved.

**Cause.** Each load pair's 1 mA tail was one npn13G2v instance with Nx=20. The kit's
npn13G2v subcircuit (sg13g2_hbt_mod.lib) puts a substrate capacitor of (17.0 - 2.0 Nx)
fF in series with its substrate resistor: it is 1 fF at Nx=8 and negative from Nx=9 on,
-23 fF at Nx=20. A negative capacitor on the substrate branch makes the node run away,
which is what the run showed; twenty Nx=1 or four Nx=5 instances (7 fF each) ran clean.

**Fix.** The stand-in's tails are four npn13G2v Nx=5 El=1 instances each (20 units over
the 2 kohm unit with m=20). Every npn13G2v of the cells of this part is at Nx=8 or
below: carve_mux4's 50-unit output tail is six Nx=8 instances (a bus instance QT[5:0])
and one Nx=2 (cells/carve_mux4.sch).
