# The model's block runs: fast under KLU but no operating point at ss_hot

**Seen.** With the drawn driver extracted (3,915 wiring capacitors, flat), the model's
block run (benches/pulse_blocks.py: three taps' latches, carve_mux4, ffe_driver and
pad_esd from an operating point) took about 25 minutes under Sparse 1.3 in a whole
sign-off run (bash .ci/run on a clean clone of commit 76f165d: the lane decks started
27 to 30 minutes into the configuration's run). Under KLU the same run took 43 CPU s
at tt, but at ss_hot its operating point failed: "singular matrix" at bias_gen's
start-up diode QDI, gmin and source stepping both failed (the whole run on commit
745bf65). With `.option klu rshunt=1e12` the ss_hot operating point failed again,
now first at a node of the extracted driver (xdrv.xqaa_7_.t); tt gave 156.8 mVppd at
1e-12 (signoff sim, build/work runs).

**Cause.** KLU's pivoting on this deck's DC matrix, with the bias cell's start-up
parts off and the extraction's many small coupling capacitors (open at DC), leaves
nodes that only the capacitors tie; Sparse 1.3 with gmin stepping solves it. In the
transient the extraction's coupling capacitors make Sparse's factors fill in.

**Fix.** The block runs are under KLU again, with a start hint for the three bias
lines: `.nodeset v(vb_clk)=0.8 v(vb_dat)=0.8 v(vb_drv)=0.8` (benches/pulse_blocks.py,
_solver). ngspice solves first with those nodes held near 0.8 V, so bias_gen's start-up
finds its on state, then releases them and solves again: the operating point is the
circuit's own. At ss_hot, on the deck of run 1 with the extracted driver (build/work
runs by ngspice): vb_drv 0.8106 V and iref 1.5365 V with the hint under KLU against
0.8106 V and 1.5365 V under Sparse 1.3 without it; Sparse's operating point alone took
358 CPU s (1,148 iterations of gmin stepping). Hints on every node from Sparse's
solution, or on every node but the driver's and pads', also converged under KLU, but
cost 148 and 50 CPU s; the three bias lines alone are enough. `python3 benches/model.py
--corner C` with the extracted driver and pads: block runs 54.2 CPU s at tt and 55.5 at
ss_hot (the bench 68 to 69 CPU s), where Sparse took about 25 minutes.

**Status.** Fixed for the model bench and the lane's block runs (they are the same code).
