# dcc bench: the corrector path cost 191 CPU s for one code

**Seen.** The first deck of the corrector path (before commit 387e617: both clocks,
clk_in, dcc_corr, clk_tree, three carve_mux4, the whole dcc_det with both comparators,
18 retiming cml_latch and a cml_div2 as loads, 0.5 ps steps, 6 + 8 cycles, one operating
point per code) took 191 CPU s for one code at tt; the bench must stay near 120 CPU s
for all of its runs.

**Cause.** The 2.5 GHz transient of about 400 HBTs and 150 MOS at a 2 ps step limit,
plus an operating point per code (about 1,500 iterations with gmin stepping); the
comparators' PSP devices were evaluated at every step although they are static.

**Fix (commit 387e617).** One transient steps the codes 0, 32, 63 on the code pins (PWL
sources), 3 cycles to settle first, 2 after each step, 4 measured; the comparators run
in their own deck (benches/strongarm_tran.py) and only dcc_lpf loads the carve pins; the
retiming and divider branches are estimated capacitors (13 fF a latch clock input; the
wire is in spice/clk_tree.spice); reltol 1e-3 and an 8 ps step limit; the carve_mux4
loads stay real. The sweep then cost 52 CPU s at tt, a whole bench run 84 to 146 CPU s
(about 40 % of it the comparators' offset deck). Also seen: a "singular matrix" warning
at the first operating-point iteration at the 100 kohm filter nodes (pivrel 1e-6 removes
it, in both decks), and a floating filter output once the comparators left the deck
(rshunt 1e12 gives it a DC path).

**With dcc_lim (commit f7dee01).** The two limiters load the carve pins and the sweep
steps five codes (0, 16, 32, 48, 63): dcc_corr's duty lay up to 0.5 % off a line through
three (at tt, duty_in 55, the loop's code moved from 20 to 19 and the error from 0.42 to
0.09 %, together with the filters' start of docs/failures/dcc-lim-filter-start.md). A
whole bench run: 99 to 155 CPU s (runs build/work/dcc/lim3_mm and lim3_corners, four
corners) against 95 to 126 CPU s with three codes and dcc_lpf alone (runs
build/work/dcc/base_mm and lim1_mm).

**On benches/clkpath.py (commit 2665fad).** Bench clocks as sums of harmonics
(benches/clocksrc.py, no breakpoints), the sweep four codes (the two either side of the
expected answer, then 0 and 63) with 3 measured cycles a code, and 3 measured cycles in
the check of the codes found: 93 to 137 CPU s a run at the four corners (`signoff sim
signoff/quadcarve.toml dcc`, run build/sim/dcc_corners) against 132 to 202 CPU s in run
C (commit 9320e37); about 38 s of it the comparators' offset deck. The lane's own loads
on the tree (benches/clkpath.py --loads lane) cost about 2.5 times the estimated
capacitors per simulated ns and move the carve-pin duty by 0.01 to 0.02 %, so the duty
flow keeps the capacitors.
