# dcc: the averaging detector reads the clock's level asymmetry as duty (mismatch samples missed 2 %)

**Seen.** `signoff sim signoff/quadcarve.toml dcc --corner tt --samples 5 --at
duty_in=45,55` (schematic netlists; spice/clk_tree.spice two cml_buf deep, before commit
6f56f29): duty_error_pct at duty_in 45: 2.03, 1.12, 3.77 (the time-out of
docs/failures/dcc-comparator-offset-range.md), 1.74, 0.71; at 55: 2.80, 2.63, 1.55,
1.73, 0.68; 4 of the 10 runs over the limit of 2. In sample 1 at duty_in 45 the loop
converged, but the Q clock at the carve pins was at 47.97 %, where the detector's model
put it at 49.88 %. The same command before commit f7dee01 (the clock path one cml_buf
deep, the detector still dcc_lpf alone; run build/work/dcc/base_mm): 4.44 (the Q loop
timed out at code 63), 1.91, 0.47, 3.44 (I timed out), 1.02; 1.80, 1.71, 0.37, 1.32,
0.93: 2 of 10 over 2 %.

**Cause.** dcc_lpf passes the mean of cip - cin, which is 0.3 V x (2 duty - 1) plus the
mean of the clock's high and low levels. With mismatch the two single-ended clocks at
the carve pins no longer sit symmetrically: in sample 1 the Q clock swings from -333 to
+360 mV at code 32. The detector's zero (the duty at which that mean crosses 0, over the
sweep codes 0, 32 and 63) then lies at 48.7 % for that clock at duty_in 45 and 53.1 % at
duty_in 55, against 49.8 to 49.9 % without mismatch; the crossings that define the duty
hardly move. The loop converges where the detector reads 50 %, so the zero's error stays
in the result; the comparator's offset band adds to it at the DAC's end. A smaller part:
dcc_corr's duty at the code found lay up to 0.5 % off the bench's line through codes 0,
32 and 63.

**Fix (commit f7dee01).** A limiting replica stage, cells/dcc_lim.sch, at the head of
each filter (spice/dcc_det.spice): an npn13G2v pair with 8 kohm rppd loads steers 100
uA, so its outputs sit at vcc and vcc - 0.8 V whatever the pins' levels, and followers
drive dcc_lpf, whose divider went from 0.7 to 0.763. The limiter's average moves 15.4 to
16.3 mV per % of duty (5.2 to 5.7 before). benches/dcc.py measures it at the limiters'
outputs, sweeps five codes (0, 16, 32, 48, 63) and starts the filters at a differential
of zero (docs/failures/dcc-lim-filter-start.md).

Measured, the same command (run build/work/dcc/lim3_mm, 99 to 152 CPU s a run):
duty_error_pct at duty_in 45: 0.12, 0.08, 0.43, 0.49, 0.43; at 55: 0.26, 0.08, 0.36,
0.26, 0.23; nominal 0.04 and 0.09. The detector's zero, I / Q, over the 10 runs: 49.5 to
50.6 % at the limiters' outputs, 48.3 to 52.1 % from the pins' own average. Left: the
comparators' residual (up to -4.1 mV, 0.26 %) and the code step (about 0.34 % of duty).
The same sweep with three codes and the filters' static start (run
build/work/dcc/lim1_mm): 0.21 to 0.64 %. Status: fixed.
