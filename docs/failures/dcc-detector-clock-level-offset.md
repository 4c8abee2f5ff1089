# dcc: the averaging detector reads the clock's level asymmetry as duty (mismatch samples missed 2 %)

What was seen: `signoff sim signoff/quadcarve.toml dcc --corner tt --samples 5
--at duty_in=45,55` (schematic netlists, with spice/clk_tree.spice then two cml_buf
deep) printed duty_error_pct = 2.03 for sample 1 at
duty_in 45 (limit 2): the loop converged on both clocks (code_i 53, code_q 44), but
the Q clock at the carve pins was at 47.97 % with code 44, where the model of the
detector put it at 49.88 %.

Cause: dcc_lpf passes the mean of cip - cin, which is 0.3 V x (2 duty - 1) plus the
mean of the clock's high and low levels. With mismatch the two single-ended clocks at
the carve pins no longer sit symmetrically: in sample 1 the Q clock swings from
-333 to +360 mV at code 32. The detector's zero (the duty at which the mean of the
difference crosses 0, fitted over the sweep codes 0, 32 and 63) then lies at 48.7 %
for that clock at duty_in 45 and at 53.1 % at duty_in 55, and at 47.4 % for Q of
sample 2 at duty_in 55, against 49.8 to 49.9 % without mismatch; the crossings that
define the duty hardly move. The loop converges where the detector reads 50 %, so the
error of the detector's zero stays in the result. A smaller part is the bench's model:
the loop's table is linear between the transistor runs at codes 0, 32 and 63, and
dcc_corr's duty at the code found lay up to 0.5 % off that line.

History: on that clock path, at tt over 5 samples
(duty_error_pct): duty_in 45: 2.03, 1.12, 3.77 (the time-out of
docs/failures/dcc-comparator-offset-range.md), 1.74, 0.71; duty_in 55: 2.80, 2.63, 1.55,
1.73, 0.68; 4 of the 10 runs missed 2 %. Rerun on the clock path of the present tree
(spice/clk_tree.spice one cml_buf deep, the present clk_in, dcc_corr, cml_buf and
bias_gen; a new netlist draws new samples): duty_in 45: 1.37, 1.23, 1.38, 1.32, 1.28;
duty_in 55: 1.50, 1.48, 1.27, 1.21, 0.96: all 10 within 2 %, the largest 1.50 %. A later tree (the same command, the detector still dcc_lpf alone) missed again: duty_in 45: 4.44 (the Q loop timed out at code 63), 1.91, 0.47, 3.44 (I timed out at code 63), 1.02; duty_in 55: 1.80, 1.71, 0.37, 1.32, 0.93; nominal 0.05 and 0.36; 2 of 10 runs over 2 % (run build/work/dcc/base_mm): the level's error of the zero and the comparator's offset band (docs/failures/dcc-comparator-offset-range.md) add up at the DAC's end.

Fix: a limiting replica stage, cells/dcc_lim.sch, at the head of each filter
(spice/dcc_det.spice): an npn13G2v pair with 8 kohm rppd loads steers 100 uA, so
its outputs sit at vcc and vcc - 0.8 V whatever the pins' levels, and followers
(two instances a side) drive dcc_lpf, whose divider went from 0.7 to 0.763 for the
lower level (1.34 V at tt). The average of the limiter's difference moves
15.4 to 16.3 mV per % of duty (5.2 to 5.7 before). benches/dcc.py measures that
average at the limiters' outputs (and still prints the pins' own average), sweeps
five codes (0, 16, 32, 48, 63) and starts the filters at a differential of zero
(docs/failures/dcc-lim-filter-start.md); benches/strongarm_tran.py refers the
comparators' offsets and residuals to the limiters' outputs.
Measured, `signoff sim signoff/quadcarve.toml dcc --corner tt --samples 5 --at
duty_in=45,55` (schematic netlists, run build/work/dcc/lim3_mm, 99 to 152 CPU s a
run): duty_error_pct at duty_in 45: 0.12, 0.08, 0.43, 0.49, 0.43; at 55: 0.26,
0.08, 0.36, 0.26, 0.23; nominal 0.04 and 0.09. The detector's zero (the duty at
which the average crosses 0 over the sweep), I / Q: at the limiters' outputs 49.5
to 50.6 % over the 10 runs; from the pins' own average in the same runs 48.3 to
52.1 %. What is left is mostly the comparators' residual (up to -4.1 mV, 0.26 %)
and the loop's code step (about 0.34 % of duty per code). The same sweep with three
codes and the filters' static start (run build/work/dcc/lim1_mm) gave 0.21 to
0.64 %. Status: fixed.
