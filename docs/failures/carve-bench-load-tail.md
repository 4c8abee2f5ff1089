# carve_mux4 bench: the driver stand-in's Nx=20 tails stopped the run

**Seen.** benches/carve_mux4_tran.py at tt, first version: "timestep too small" at
0.95 ns (reported in the bias reference transistor). Just before it the load's bias
line vbl and the tail collectors of the 16 driver-like pairs ran away in a few
picoseconds, to 2.6 V and above 6 V, pulling op and on above vcc. A larger MIM on vbl
did not help; the cell itself was not involved.

**Cause.** Each load pair's 1 mA tail was one npn13G2v instance with Nx=20. With the
tails replaced by 1 mA current sources the run was clean, and with the same 20 units
as twenty Nx=1 instances or four Nx=5 instances it was clean too, so it is the single
Nx=20 instance on that node, not the load's topology. Whether it is a real oscillation
of that device's larger lumped parasitics or a numerical artefact of the model at
Nx=20 was not isolated.

**Fix.** The stand-in's tails are four npn13G2v Nx=5 El=1 instances each (20 units
over the 2 kohm unit with m=20), which keeps the bench's device count down.
