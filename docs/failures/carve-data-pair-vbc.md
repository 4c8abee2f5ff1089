# carve_mux4: data pairs at 0.403 V forward VBC at ss_cold with real latch inputs

**Seen.** benches/carve_mux4_tran.py at ss_cold (2.375 V, 0 C), data from four real
cml_latch, clocks through the real clock tree: forward VBC of the data pairs QDkP/QDkN
at most 0.403 V, 3 mV over the 0.4 V of docs/architecture.md (ratings_ok = 0). With
ideal 50 ohm L1 sources the earlier bench gave 0.38 V. Every tail, the steering pairs,
the gates and the bias devices stay at or under 0.36 V; 0 errors over 127 bits, eye
600 mV and 0.98 UI at that corner.

**Cause.** A data pair's base is the latch output's high level, vcc plus the latch's
clock kick (about 40 mV above vcc at ss_cold, cells/cml_latch.sch), while its collector
is the output's low level: vcc less 0.33 V at 131 ohm (rppd at its slow corner) and
2.5 mA, less the 12 mV of RCM, less the hand-over undershoot.

**Status (first look): open.** Not rerun after a change, for lack of time (a run of this bench costs
about 38 CPU-minutes at ss_cold). Candidates: RCM from 5 ohm to none (12 mV less, but
the driver's forward VBC, already over the limit, gets 12 mV more); a smaller output
swing at the slow corner (RLP/RLN of 115 ohm, 5 % less swing into the driver); or less
kick on the latch outputs.

**Reverted in the lane.** The carve_mux4 with the local bias line vbl (tails on vbl,
its mirror's node dq held by 1.35 pF of MIM) left the far end of the lane dead: in the
five mismatch samples at tt (signoff run, benches/lane.py, schematic netlists) the
far-end differential stayed under 7.4 mV peak to peak up to 27.7 ns, while the clocks
ran at the carve pins and clk312 started at 7.1 ns; the lane with the first
carve_mux4 and every other cell the same passed with 0 errors in 128 bits in all six
runs (tt and its five samples). The likely cause is the start-up of vbl: a 50 uA
mirror charging 1.35 pF takes tens of ns. cells/carve_mux4.sch is back to its first
version (tails on vb over emitter resistors, forward VBC 0.47 V at ss_cold with the real
clock levels, `m=` multipliers in the emitter-length string); the repair stays open
until vbl starts within the lane's first nanoseconds.

**Fix (second attempt on the cell's headroom).** The output tail is 48 units (2.4 mA)
instead of 50, on the local line vbl (docs/failures/carve-gate-tail-vbc.md, second
attempt), whose per-unit current at ss_cold is 2.4 % under a unit on vb; RCM and the
loads are as before. benches/carve_mux4_tran.py (four real cml_latch, clocks through
clk_tree, bias_gen, the driver stand-in, 127 bits, schematic netlist): forward VBC of the
data pairs at most 0.349 / 0.364 / 0.378 / 0.325 V at tt / ss_hot / ss_cold / ff_cold,
output 653 / 663 / 702 / 611 mVppd, eye 552 / 510 / 568 / 543 mV, 0 errors at each
corner. With the real driver in place of the stand-in (power-up run at tt only,
docs/failures/carve-bench-driver-load.md) the data pairs reached 0.352 V against
0.349 V with the stand-in; ss_cold with the real driver did not run. A run of the bench cost 150 / 318 / 323 /
195 CPU s at tt / ss_hot / ss_cold / ff_cold on this machine, shared with other runs. Status: met
on the block bench.
