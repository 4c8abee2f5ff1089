# qc_logic in the stock OpenROAD flow: the checker's count and the reset's release

The logic goes through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/run.sh,
flow/config.mk, flow/qc_logic.sdc; benches/flow.py reads the figures), slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit, 5 % derate early and
late. Three things stood in the way of positive slack at the slow corner; each was
fixed in the RTL or the constraints, never by a slower clock or a smaller derate.

## 1. The PRBS7 checker's error count did not fit a wclk cycle at the slow corner

**Seen.** First run (RTL of commit 4e821f1, build/work/flow/run1): worst setup slack
-1.10 ns after clock-tree repair, -0.88 ns at its end, -1.79 ns in global routing's
repair, all at u_chk.errors[*] of qc_prbs7_chk (slow corner). On the synthesised
netlist alone (no wires, ideal clocks) the path was 7.0 ns long against the 6.4 ns
wclk period: state (flop) -> the 64-bit XOR network of the PRBS7 prediction (five
XOR levels) -> pred XOR rx -> the count of differing bits, written as a chain of 64
additions -> errors + count (17 bits) -> saturation -> errors.

**Cause.** Three operations in series in one cycle, about 30 gate levels at 0.2 ns
each on the slow Liberty.

**Fix, in three steps (function kept; benches/logic.py: failures = 0,
calib_timeout_flagged = 1, reset_unknown_outputs = 0 after each).**
1. The count as a balanced tree of additions (pairs, pairs of pairs, six levels):
   synthesised path -1.02 ns (with 0.18 ns of pessimism from the wclk latency, part 3).
2. The prediction as a register (pred, 64 flops) loaded with the bits after its next
   state; the state register is gone, its value being the last seven bits of pred. The
   XOR network now feeds pred, not the count: synthesised +0.23 ns, but -0.02 ns after
   the clock tree and -0.68 ns in global routing's repair (build/work/flow/run2).
3. The count of a word is registered (nerr_q) and added in the next cycle: CHK_ERR
   shows a word's errors one wclk cycle later, nothing else changes (a clear drops the
   pending count as it clears the sum).

## 2. The reset's release raced the clocks on the whole reset tree

**Seen.** With rst_n on every reset pin and timed as a wclk input (2.0 ns budget),
the recovery check of the 33 clk312 flops was -2.90 ns on the synthesised netlist
(rst_n unbuffered, fanout 445) and the floorplan's repair left -1.27 ns. Timing rst_n
against wclk was also untrue: no clock runs while rst_n is low (div_rst = NOT rst_n
holds the macro's dividers), and the first clk312 edge comes a few divider delays
(about 0.4 ns at ff_cold) after div_rst falls, sooner than a buffer tree of 445 loads
settles.

**Fix.** One two-flop reset synchroniser per clock (rtl/qc_logic.sv, rst_w_sync on
wclk, rst_312_sync on clk312): rst_n asserts every flop at once, and the release
reaches the flops from a synchroniser's output, a path of one clock period that the
flow times and buffers. rst_n itself reaches four flops and the div_rst gate, bounded
by set_max_delay 1.0 ns without a hold check. The flops leave reset on the second
edge of their clock after rst_n rises.

## 3. One wclk latency for both corners put 0.18 ns of false pessimism on every wclk path

**Seen.** With wclk's source latency given as -min 0.195 -max 0.369 ns (the macro's
divider at ff_cold and ss_hot), every wclk-to-wclk path launched 0.369 ns and
captured 0.195 ns after the edge, in one corner: 0.17 ns lost on each.

**Fix.** The typical delay (0.263 ns) as the latency, and the spread to the corners
as inter-clock uncertainty on the wclk-clk312 crossings only, where it is real
(flow/qc_logic.sdc).

## Result

RESULT_PLACEHOLDER
