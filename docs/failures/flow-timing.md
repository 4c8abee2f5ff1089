# qc_logic in the stock OpenROAD flow: the checker's count and the reset's release

The logic goes through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/run.sh,
flow/config.mk, flow/qc_logic.sdc; benches/flow.py reads the figures), slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the kit, 5 % derate early and
late. Three things stood in the way of positive slack at the slow corner; each was
fixed in the RTL or the constraints, never by a slower clock or a smaller derate.

## 1. The PRBS7 checker's error count did not fit a wclk cycle at the slow corner

**Seen.** First run (RTL of commit 4e821f1, build/work/flow/run1, stopped in global
routing): worst setup slack about -1.1 ns early in the clock-tree step's repair and
-0.88 ns at its end, -1.79 ns early in global routing's repair, all at u_chk.errors[*]
of qc_prbs7_chk (slow corner). On the synthesised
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
   shows a word's errors one wclk cycle later (a clear drops the pending count as it
   clears the sum). After the clock tree the worst setup slack was +0.056 ns, but in
   global routing's repair -0.042 ns, now at u_chk.locked: the lock decision (32 or
   more errors drop the lock) still took the whole count (build/work/flow/run3).
4. The lock is dropped from the registered count, in the cycle after the word: the
   lock register stays high for that cycle, but the locked output and the checker's
   next step are as if it had fallen. Compared with the checker of commit 4e821f1 in
   Icarus over 20,000 random cycles (PRBS7 words with single errors, bursts of about
   16, 32 and 48 errors, random and zero words, slips, en and clear at random; 17,030
   locked cycles): locked equal in every cycle, errors equal one cycle later, 0
   differences (a bench of the moment, build/work/flow/equiv, not kept).
   After global routing's repair: setup +0.103 ns, hold +0.061 ns (build/work/flow/run4).

## 2. The reset's release raced the clocks on the whole reset tree

**Seen.** With rst_n on every reset pin and timed as a wclk input (2.0 ns budget),
the recovery check of the 33 clk312 flops was -2.90 ns on the synthesised netlist
(rst_n unbuffered, fanout 445), and still -2.90 ns after the floorplan's repair
(build/work/flow/run1). Timing rst_n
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

Run 4 (build/work/flow/run4, this commit's RTL and constraints, `flow/run.sh`, then
`python3 benches/flow.py --reuse` on its reports; 29.6 minutes of wall time, 1,926 CPU
seconds, NUM_CORES = 2, on a shared machine): 0 route violations (5_route_drc.rpt
empty, last DRT-0199 line 0), 0 antenna violations (nets and pins), derate 5 % early
and late as loaded in the final session; worst slack, routed and extracted by OpenRCX:

| corner | setup | where | hold | where |
|---|---|---|---|---|
| slow (1.08 V, 125 C) | +0.173 ns | ser_d[1] to the macro (clk312 fall budget) | +0.118 ns | reg_wdata[4] to r_post[0] |
| fast (1.32 V, -40 C) | +0.768 ns | ser_d[1] | +0.089 ns | late_s1 to late_s2 |

The same through signoff, the bench entry added to signoff/quadcarve.toml (`signoff sim
signoff/quadcarve.toml flow`, build/work/flow/sim): the same figures to the last digit,
the seven flow rows met, 22.6 minutes of wall time, cpu_s = 2021.

4,066 cells (fill aside), 65,582 um2 of cells, 514 flip-flops, core 140,647 um2 (die
169,201 um2), clock trees of 147 buffers and 51 inverters (docs/plots/logic_layout.png).
Still open: the timing of the macro's side is the budget written in flow/qc_logic.sdc
(ser_d stable 0.4 ns before the falling clk312 edge at the pins, 2.0 ns for the host),
not a path through the macro's transistors; the reset's release is covered by the
synchronisers, not by a timed path through the macro's dividers.

After the capture step's change (N reads per phase, rtl/qc_logic.sv), `signoff sim
signoff/quadcarve.toml flow` on the new RTL (33 minutes of wall time, 3,160 CPU s, NUM_CORES
= 2, on a shared machine): 0 route and 0 antenna violations, derate 5 %, setup / hold slack
+0.2335 / +0.1393 ns slow and +0.800 / +0.1207 ns fast; 4,304 cells, 68,866 um2 of cells
(Yosys: 3,111 cells, 540 flip-flops before placement).
