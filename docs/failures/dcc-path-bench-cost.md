# dcc bench: the corrector path cost 191 CPU s for one code

What was seen: the first deck of the corrector path (both clocks, clk_in, dcc_corr,
clk_tree, three carve_mux4, the whole dcc_det with both comparators, 18 retiming
cml_latch and a cml_div2 as loads, 0.5 ps steps, 6 + 8 cycles, one operating point
per code) took 191 CPU s for one code at tt; the bench must stay near 120 CPU s for
all of its runs.

Cause: the 2.5 GHz transient of about 400 HBTs and 150 MOS at a 2 ps step limit,
plus an operating point per code (about 1,500 iterations with gmin stepping); the
comparators' PSP devices were evaluated at every step although they are static.

Fix: one transient steps the codes 0, 32, 63 on the code pins (PWL sources), with
3 cycles to settle first, 2 after each step and 4 measured; the comparators are
measured in their own deck (benches/strongarm_tran.py) and only dcc_lpf loads the
carve pins in the path deck; the retiming and divider branches, which the carve pins
do not see but through their buffers' inputs, are loaded by estimated capacitors
(13 fF a latch clock input; the wire is counted in spice/clk_tree.spice); reltol 1e-3
and an 8 ps step limit. The sweep
then costs 52 CPU s at tt, and a whole bench run 84 to 146 CPU s on this shared machine
(about 40 % of it the comparators' offset deck). The
carve_mux4 loads stay real instances.

Also seen: a "singular matrix" warning at the first operating-point iteration at the
100 kohm filter nodes beside the HBT stages (pivrel 1e-6 removes it), and a floating
filter output once the comparators left the deck (rshunt 1e12 gives it a DC path). The
comparators' deck drew the same pivot warning once (ff_cold, duty_in 55) and has pivrel too.

Later: with dcc_lim ahead of each dcc_lpf (cells/dcc_lim.sch), the two limiters load
the carve pins in the path deck and the sweep steps five codes (0, 16, 32, 48, 63:
dcc_corr's duty lay up to 0.5 % off a line through three, at tt, duty_in 55, the
loop's code moved from 20 to 19 and the error from 0.42 to 0.09 %, together with the
filters' start of docs/failures/dcc-lim-filter-start.md). A whole
bench run then took 99 to 155 CPU s (runs build/work/dcc/lim3_mm and lim3_corners,
tt, ss_hot, ss_cold, ff_cold, on this shared machine) against 95 to 126 CPU s with
three codes and dcc_lpf alone (runs build/work/dcc/base_mm and lim1_mm).

Later (benches/dcc.py on benches/clkpath.py): the bench clocks are sums of harmonics
(benches/clocksrc.py) with no breakpoints, the sweep runs four codes (the two on either
side of the expected answer, then 0 and 63) with 3 measured cycles a code, and the
check of the codes found has 3 measured cycles too: 93 to 137 CPU s a run at the four
corners (signoff sim, run build/sim/dcc_corners) against 132 to 202 CPU s in run C; about
38 s of it is the comparators' offset deck. The lane's own loads on the tree (benches/
clkpath.py --loads lane) cost about 2.5 times the estimated capacitors per simulated ns
and move the carve-pin duty by 0.01 to 0.02 %, so the duty flow keeps the capacitors.
