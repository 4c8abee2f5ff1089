# carve_mux4: data pairs at 0.403 V forward VBC at ss_cold with real latch inputs

**Seen.** benches/carve_mux4_tran.py of commit ddf668e at ss_cold (2.375 V, 0 C), data
from four real cml_latch, clocks through the real clock tree, schematic: forward VBC of
the data pairs QDkP/QDkN at most 0.403 V, 3 mV over the 0.4 V terminal limit of
docs/architecture.md at the time (ratings_ok = 0). The bench before that commit, with
ideal 50 ohm L1 sources, gave 0.38 V. Every tail, the steering pairs, the gates and the
bias devices stayed at or under 0.36 V; 0 errors over 127 bits, eye 600 mV and 0.98 UI.

**Cause.** A data pair's base is the latch output's high level, vcc plus the latch's
clock kick (about 40 mV above vcc at ss_cold, cells/cml_latch.sch), while its collector
is the output's low level: vcc less 0.33 V at 131 ohm (rppd at its slow corner) and 2.5
mA, less the 12 mV of RCM, less the hand-over undershoot.

**Candidates weighed** (not run; a run cost about 38 CPU minutes at ss_cold): RCM from 5
ohm to none (12 mV less, but 12 mV more on the driver's forward VBC, already over the
limit); RLP/RLN of 115 ohm at the slow corner (5 % less swing into the driver); less
kick on the latch outputs.

**First attempt.** The cell on a local bias line vbl (commit ddf668e) left the lane's
far end dead and was reverted in commit 3af189f (docs/failures/carve-gate-tail-vbc.md).

**Fix (commit 696cb2b).** The output tail is 48 units (2.4 mA) instead of 50, on the
local line vbl that starts with the bias (docs/failures/carve-gate-tail-vbc.md, Fix),
whose per-unit current at ss_cold is 2.4 % under a unit on vb; RCM and the loads as
before. benches/carve_mux4_tran.py (four real cml_latch, clocks through clk_tree,
bias_gen, the driver stand-in, 127 bits, schematic), tt / ss_hot / ss_cold / ff_cold:
forward VBC of the data pairs at most 0.349 / 0.364 / 0.378 / 0.325 V, output 653 / 663
/ 702 / 611 mVppd, eye 552 / 510 / 568 / 543 mV, 0 errors at each corner; 150 / 318 /
323 / 195 CPU s a run on the shared machine. With the real driver in place of the
stand-in (a power-up run at tt on a copy of the bench, commit 98033bd;
docs/failures/carve-bench-driver-load.md) the data pairs reached 0.352 V; ss_cold with
the real driver does not run.

The limit is now the inner junction's (docs/failures/hbt-inner-vbc-limit.md); the
present cell (96-unit tail, 60.5 ohm loads, level shifts) and its inner-VBC figures are
in the header of cells/carve_mux4.sch.
