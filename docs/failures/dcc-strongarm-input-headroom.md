# strongarm: inputs above vdd left the input pair in triode, and the offset did not cancel

What was seen: with dcc_lpf passing the carve pins' level (about 1.46 V at tt) to a
StrongARM on vdd (1.2 V), benches/strongarm_tran.py at tt (dcc_det, the logic's pair
timing) printed comparator offsets of up to 37 mV (seed 1, Q) and, worse, residuals
that swapping did not cancel: -3.1 mV without mismatch and up to 7.9 mV with it
(seed 2, Q), 1.4 % of duty at 5.7 mV per %. With the swap held, the decisions near
the threshold alternated 1, 0, 1, 0 over about 6 mV: the second decision of each pair,
32 ns after the first, took the other side. A four times larger filter capacitor
(75 to 300 fF) and a smaller input pair changed nothing.

Cause: the drains of the input pair start at vdd, below its gates; they leave
saturation within the first 0.3 V of their fall, so the pair integrates little
before the latch takes over. The latch's own mismatch (lv devices) then sets the
offset, and any memory inside it (the second decision of a pair follows the first
after 32 ns, the first follows the last after 243 ns) stays in the decision. The
memory's node was not found.

Tried: a core of hv devices on vcc (inputs far below its 2.5 V precharge), with a
second level shifter for dcc_clk. It alternated its decisions over +-20 mV even with
the swap held, for a reason not found; it was dropped.

Fix: dcc_lpf ends in a divider (R3 to vss) that puts the comparator's inputs below
the pins' level, where the pair stays saturated. At 0.6 x the pins' level the residuals
at tt (five samples) fell within +-1.1 mV, the ramp's resolution, but the decisions at
ss_cold took 2.9 to 3.1 ns on average and up to 5.4 ns (inputs at 0.78 V), against the
6.4 ns after which the logic reads dec. At 0.7 x (1.02 V at tt, 0.91 V at ss_cold,
1.11 V at ff_cold) benches/strongarm_tran.py gives, over 15 runs at the four corners
(no mismatch and 5 samples at tt, 2 at each other corner), residuals within 5 mV
(ff_cold seed 2, Q; 0.9 % of duty at 5.7 mV per %), -1.1 mV without mismatch,
offsets up to 30 mV that the swap cancels, and decisions of 0.5 to 1.3 ns on average,
1.9 ns at the longest. The detector's gain falls by the same 0.7. The divider draws
about 5.8 uA from each carve pin at tt. The residuals of a few mV with mismatch stay
open: their cause, like the memory's, is not found.
