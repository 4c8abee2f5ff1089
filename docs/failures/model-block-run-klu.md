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

**Status.** Open. The deck is back on Sparse 1.3 (correct at every corner, slow), which
makes a whole sign-off run far longer than CI's budget. What would close it: the
operating point by Sparse in one run, written out, then the transient under KLU from
those node voltages (`uic` with `.ic`), or a power-up start as the lane does.
