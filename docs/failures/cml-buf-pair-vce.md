# cml_buf: input pair of npn13G2 over its VCE rating with an L2 input

What was seen: the first cml_buf had its differential pair made of npn13G2 Nx=1
(1 mA tail, 300 ohm loads). `benches/cml_buf_tran.py --corner tt` (L2 input,
2.5 GHz, ten latch clock inputs and 30 fF per side) printed `vce_q1_max_v = 1.795`
and `vce_q2_max_v = 1.794`: the pair's VCE above the npn13G2 limit of 1.4 V
(BVCEO minimum, docs/architecture.md) at the typical corner already.

Cause: with its input at L2 (common mode about 1.5 V at tt) the pair's common
emitter sits near 0.8 V, while its collectors are loads to vcc at vcc and
vcc - 0.3 V. The pair sees vcc - 0.8 V, about 1.7 V, plus the edge overshoot. A
single-level stage on an L2 input cannot keep an npn13G2 under 1.4 V; a cascode
would fix the VCE but saturates the pair on an L1 input, which cml_div2 gives it.

Fix: the pair is npn13G2v (BVCEO 2.2 V), Nx=1 El=2.5 (1.25 mA rating at 0.5 mA per
um of emitter, for the 1 mA that one side carries). It stays one pair, so the
buffer still takes L1 or L2. After the fix the same bench prints the pair's VCE
at 1.82 V (tt, with the final L2 input levels), 1.89 V (ss_cold) and 1.85 V
(ff_cold), under 2.2 V; its larger capacitance cost under 1 ps of delay (12.8 to
12.9 ps rising at tt).
