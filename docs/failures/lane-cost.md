# The lane costs more than the 360 CPU s a run the specification's budget leaves

**Seen.** Run C (bash .ci/run on a clean clone of commit 9320e37): the lane deck took
1,019 to 1,592 CPU s a run (cpu_lane_s), the whole lane bench 1,218 to 1,800 (cpu_s),
against the 360 asked of the deck and 600 of the bench. Every step sat at the 5 ps
largest step; 76 % of the time was device evaluation, nearly all PSP103; 59 % of the
35 simulated ns came before the first compared bit.

**Changes**, each measured on the lane deck at tt (benches/lane.py, schematic netlists
with the extracted driver and pads, one thread, codes pre 0 / post 5 and duty 35 / 35,
`--codes 0,5,35,35 --cap-sel 0` unless said; CPU s of the ngspice run, on this machine
shared with other runs, 8 cores):

| change | Newton iterations | time points | CPU s | simulated ns |
|---|---|---|---|---|
| run C as signed off: power-up with uic, release at 4 ns, four stop legs (first edges, cap_sel flipped while the dividers run, third edge), compare from word 3 with a lag search of 0 to 22 bits, 5 ps, reltol 1e-3 (the review's figures) | 32,054 | 7,142 | 1,308 | 34.8 |
| reltol 2e-3, abstol 1e-10, vntol 1e-4, chgtol 1e-13 (the review's figures: 0.67 mV a side at the far end, 0 errors, 204.4 against 205.2 mVppd) | -8 % | 7,142 | | 34.8 |
| start from the DC operating point with the dividers held | not reached: docs/failures/lane-operating-point.md | | | |
| these tolerances; cap_sel from the capture run, static from t = 0; div_rst released at 2.0 ns; one transient, no stop; compare from word 1 at the fixed latency, 32 bits | 11,706 | 2,997 | 480 (analysis) | 14.9 |
| the same released at 2.0 ns is too early: the bias lines stand at 0.54 V (0.87 V settled), the divider started at 6.1 ns and the first clk312 period was 5.5 ns; released at 7.87 ns (bias settled within 2 %), 32 bits | 19,723 | 4,820 | 739 | 23.9 |
| the clocks held on their plateau during the power-up (nothing switches while bias_gen settles): power-up run, 12.5 ns | 8,770 | 2,524 | 323 | 12.5 |
| one stop, at the first rising edge of clk312 (1.2 ns after the release at tt, 4.3 ns at ss_cold), then the latency and 128 bits, 5 ps | TT5_IT | TT5_PT | TT5_CPU | TT5_NS |
| the same at a 7 ps largest step | TT7_IT | TT7_PT | TT7_CPU | TT7_NS |
| the same at a 10 ps largest step | "timestep too small" at 7.83 ns in the extracted driver's pair QAA[1], just before the release | | | |

Holding the clocks saved about a fifth per simulated ns (26 against 31 CPU s) but was
dropped: the clock path does not pass a held level (I at the divider stood at 4 mV), so
the held divider's master sat balanced and, at ss_hot and ss_cold, the divider still
stood balanced (dvp = dvn) for 2 to 2.5 ns after the release.

**Cause.** What is left is the power-up (the DC operating point does not converge, and
bias_gen settles about 6 ns after the supplies at tt and 7.5 ns at ss), the CMOS start
after the release (1.2 ns at tt, 4.3 ns at ss_hot and ss_cold), the pipeline's latency
(6.2 ns) and the 128 compared bits (12.8 ns), at about 31 CPU s per simulated ns at a
5 ps step (37 ms a Newton iteration, 4.1 iterations a point): at least 25 ns, so at
least about 770 CPU s.

**Attempts at 360 CPU s** (the three recorded): (1) the DC operating point start, not
reached (the note above); (2) the release before the bias settles, 2.0 ns: the divider
does not start cleanly; (3) a 10 ps largest step: stops in the driver's pair; a 7 ps
step: TT7_RESULT.

**Status.** Not met: the deck takes LANE_TT CPU s at tt, the bench BENCH_TT.
