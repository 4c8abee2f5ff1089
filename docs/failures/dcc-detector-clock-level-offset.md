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

Status: open, with margin only. On that clock path, at tt over 5 samples
(duty_error_pct): duty_in 45: 2.03, 1.12, 3.77 (the time-out of
docs/failures/dcc-comparator-offset-range.md), 1.74, 0.71; duty_in 55: 2.80, 2.63, 1.55,
1.73, 0.68; 4 of the 10 runs missed 2 %. Rerun on the clock path of the present tree
(spice/clk_tree.spice one cml_buf deep, the present clk_in, dcc_corr, cml_buf and
bias_gen; a new netlist draws new samples): duty_in 45: 1.37, 1.23, 1.38, 1.32, 1.28;
duty_in 55: 1.50, 1.48, 1.27, 1.21, 0.96: all 10 within 2 %, the largest 1.50 %. What would fix it: a limiting replica stage at the head of
dcc_lpf (an HBT pair whose output levels are vcc and vcc - I R_L, so that only its load
resistors' mismatch sets the level asymmetry), or a level-asymmetry measurement
subtracted by the logic; and more sweep codes for the bench's table (each costs about
8 CPU s).
