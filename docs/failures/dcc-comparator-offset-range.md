# dcc: a 22 mV comparator offset put the loop's upper band edge beyond code 63

What was seen: `signoff sim signoff/quadcarve.toml dcc --corner tt --samples 5
--at duty_in=45,55` (schematic netlists, with spice/clk_tree.spice then two cml_buf
deep): in sample 3 at duty_in 45 the Q loop timed
out at the end stop (timeout_q 1, code_q 63) and the duty at the carve pins was
53.77 %, duty_error_pct 3.77 (limit 2).

Cause: the loop finds both edges of the band in which the two decisions of a pair
disagree and takes their midpoint. That sample's Q comparator offset, referred to the
carve pins, was 22 mV (3.7 % of duty at 6.0 mV per %), with a residual of -5 mV; for a
45 % input dcc_corr reaches only 54.1 % at code 63, so the upper edge of the band lies
beyond the DAC's range. The offsets of strongarm (benches/strongarm_tran.py: up to
30 mV at the pins over 15 runs) are set by the comparator as a whole, not by its latch
devices alone: a trial with the latch at 4 / 1 um and the input pair and tail at 8 um
(tt, seeds 1 to 3) still gave 20 mV for seed 1, and slower decisions (3 ns at the
longest), so it was not kept.

Status: open. Measured: 3.77 % (tt, sample 3, duty_in 45). On the present clock path
(one cml_buf deep) sample 3 draws a 23 mV Q offset again and converges (code 51,
50.59 %), with little range to spare. What would fix it: a
comparator offset below about 10 mV at the pins (a preamplifier ahead of the latch, or
an offset trim of the comparator, which the swap then only has to finish), or a
corrector range that reaches further above 50 % for the 45 % input.

Later: in the run that had the detector still as dcc_lpf alone (build/work/dcc/base_mm,
tt, 5 samples, duty_in 45) the band's edge left the DAC's range twice, in sample 1
(Q, -18.9 mV, the loop timed out at code 63, 4.44 %) and in sample 4 (I, 23.1 mV,
3.44 %), where the detector's zero from the clock's levels added to the band's half
width. With dcc_lim ahead of dcc_lpf (docs/failures/dcc-detector-clock-level-offset.md)
the average moves 15.4 to 16.3 mV per % of duty instead of 5.2 to 5.7, so the same
offsets, 21.1 mV at most over these samples (referred to the limiters' outputs),
span 1.4 % either side of the zero instead of 3.7 %; every loop of the 10 runs
converged, codes 48 to 53 for duty_in 45 and 16 to 20 for 55 (run
build/work/dcc/lim3_mm). The comparator itself is unchanged: its offset still reaches
about 20 mV, and the range left at code 63 for a 45 % input (54.7 to 55.0 % at tt)
is now about 3 % beyond the band's upper edge. Status: fixed in effect by the
detector's gain; a preamplifier or trim was not needed and not built.
