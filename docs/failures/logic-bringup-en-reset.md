# The macro could not leave reset: en, which only a wclk edge could raise, gated the bias that makes wclk

Seen: with qc_logic and qc_tx wired as their ports say, the macro never came up from
reset. qc_logic's `en` reset to 0 and rose only in the sequencer's OFF state after a
CTRL.EN write was taken on a wclk edge. In qc_tx `en` is bias_gen's enable, and every
stage of the clock path (clk_in, dcc_corr, clk_tree, cml_div2r, capture's divider
latches) is on bias_gen's vb_clk: with `en` low there is no 1.25 GHz clock, so no clk312
and no wclk, and the write that raises `en` can never be taken. The reset synchronisers
never release either.

Why the benches passed: tb/qc_logic_tb.sv ran clk312 and wclk whatever `en` was, and the
lane (benches/lane.py) ties qc_tx's `en` high through 1 kohm from the start. No bench
closed the loop en -> bias -> clocks -> logic.

Shown first on the bench: the clocks of tb/qc_logic_tb.sv now run only while `en` is 1
and div_rst is 0, as qc_tx makes them, and the case
bringup_from_reset (rst_n low and released, one CTRL write, READY after it; every wait
bounded by periods of the bench's source) with the former RTL: `benches/logic.py`
failures = 2, listed misses bringup_from_reset ("wclk after the release: 0 en: 0
finished: 0 ready: 0 STATUS: 0000") and clocks_run (the bench's own stop when wclk
stands still with div_rst low, so that a dead clock ends the bench with its summary
lines instead of its watchdog).

Choice: the mend is in the logic, not in bias_gen. Keeping the clock path's line out of
`en`'s reach would have meant a switch between bias_gen's core and vb_dat and vb_drv
(about 0.1 to 0.3 mA of base current, the driver's data-dependent part among it, behind
the lines' MIMs), a new start-up path in bias_gen and a rerun of every analog row,
several of them close to their limits (deemph_min, tx_ac_common_mode). `en` out of reset
high changes no circuit and makes the lane's own start (en high from the ramp) the
real one.

Fix (rtl/qc_logic.sv): `en` is one flop of its own with an asynchronous reset value of 1
(a reset-low flop with its D and Q inverted), high in reset and out of it, so bias_gen
starts with the supplies and the clocks run once rst_n releases the dividers. It falls
at the edge after CTRL.EN is cleared while the sequencer is out of OFF (the macro powers
down, its clocks with it) and stays low until rst_n; a CTRL write with EN 0 in OFF, before
a bring-up, leaves it high. The bench's cases that cleared EN and went on without a reset
(the abort case, a re-bring-up at the smallest waits) now check the power-down and the
reset that ends it. Run after the fix: `python3 benches/logic.py`, 376 checks, 0
failures, reset test 0 unknown output bits in 321 scans (Icarus 13, RTL); Yosys 0.69
(read_slang, synth, check): 5,222 cells, 620 flip-flops, 0 problems; verilator
--lint-only -Wall: no warning. On transistors, qc_tx at tt from the supplies' ramp with
`en` high (benches/power_up.py): figures in docs/datasheet.md, Start-up and wake.
