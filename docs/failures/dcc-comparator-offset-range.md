# dcc: a 22 mV comparator offset put the loop's upper band edge beyond code 63

**Seen.** `signoff sim signoff/quadcarve.toml dcc --corner tt --samples 5 --at
duty_in=45,55` (schematic netlists; spice/clk_tree.spice two cml_buf deep, before commit
6f56f29): in sample 3 at duty_in 45 the Q loop timed out at the end stop (timeout_q 1,
code_q 63) and the duty at the carve pins was 53.77 %, duty_error_pct 3.77 (limit 2).
The same command before commit f7dee01 (clock path one cml_buf deep, the detector
dcc_lpf alone; run build/work/dcc/base_mm, duty_in 45): the band's edge left the DAC's
range in sample 1 (Q, -18.9 mV, timed out at code 63, 4.44 %) and sample 4 (I, 23.1 mV,
3.44 %).

**Cause.** The loop finds both edges of the band in which the two decisions of a pair
disagree and takes their midpoint. That sample's Q comparator offset, referred to the
carve pins, was 22 mV (3.7 % of duty at 6.0 mV per %), with a residual of -5 mV; for a
45 % input dcc_corr reaches only 54.1 % at code 63, so the band's upper edge lay beyond
the DAC's range. In run base_mm the detector's zero from the clock's levels
(docs/failures/dcc-detector-clock-level-offset.md) added to the band's half width.

**Attempt.** strongarm's offsets (benches/strongarm_tran.py: up to 30 mV at the pins
over 15 runs) are set by the comparator as a whole, not by its latch devices alone: the
latch at 4 / 1 um with the input pair and tail at 8 um (tt, seeds 1 to 3) still gave 20
mV for seed 1, and slower decisions (3 ns at the longest). Not kept.

**Fix (commit f7dee01, in effect).** With dcc_lim ahead of dcc_lpf the average moves
15.4 to 16.3 mV per % of duty instead of 5.2 to 5.7, so the same offsets, 21.1 mV at
most over these samples (referred to the limiters' outputs), span 1.4 % either side of
the zero instead of 3.7 %. The same command (run build/work/dcc/lim3_mm): every loop of
the 10 runs converged, codes 48 to 53 for duty_in 45 and 16 to 20 for 55. The comparator
is unchanged: its offset still reaches about 20 mV, and the range left at code 63 for a
45 % input (54.7 to 55.0 % at tt) lies about 3 % beyond the band's upper edge. A
preamplifier or an offset trim was not needed and not built.
