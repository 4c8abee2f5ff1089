# qc_logic in the stock OpenROAD flow: the checker's count and the reset's release

The stock OpenROAD-flow-scripts flow on ihp-sg13g2 (flow/run.sh, flow/config.mk,
flow/qc_logic.sdc; benches/flow.py reads the figures), the kit's slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) Liberty, 5 % derate early and late. Three things kept the slow
slack negative; each was fixed in the RTL or the constraints, not by a slower clock or a
smaller derate.

## 1. The PRBS7 checker's error count did not fit a wclk cycle

**Seen.** RTL of commit 4e821f1 (build/work/flow/run1): setup slack -1.79 ns in global
routing's repair at u_chk.errors[*] (slow); synthesised, 7.0 ns against the 6.4 ns wclk
period.

**Cause.** The 64-bit XOR prediction, a chain of 64 additions counting the differing
bits, and errors + count with saturation in one cycle: about 30 gate levels at 0.2 ns.

**Fix, in steps** (benches/logic.py: failures 0 after each):
1. The count as a balanced tree: synthesised -1.02 ns.
2. The prediction registered (pred): -0.68 ns in global routing's repair
   (build/work/flow/run2).
3. The count of a word registered (nerr_q), added a cycle later: -0.042 ns, now at
   u_chk.locked (build/work/flow/run3).
4. The lock dropped from the registered count. Against the checker of commit 4e821f1 in
   Icarus over 20,000 random cycles (build/work/flow/equiv, not kept): locked equal in
   every cycle, errors one cycle later. Setup +0.103 ns, hold +0.061 ns
   (build/work/flow/run4).

## 2. The reset's release raced the clocks

**Seen.** rst_n timed as a wclk input: recovery of the 33 clk312 flops -2.90 ns (fanout
445; run1). No clock runs while rst_n is low (div_rst = NOT rst_n holds the dividers),
and the first clk312 edge comes about 0.4 ns (ff_cold) after the release, sooner than a
tree of 445 loads settles.

**Fix.** A two-flop reset synchroniser per clock (rtl/qc_logic.sv: rst_w_sync,
rst_312_sync): the release comes from a synchroniser, a one-period path the flow times.
rst_n itself reaches four flops and the div_rst gate under set_max_delay 1.0 ns.

## 3. One wclk latency for both corners

**Seen.** Latency -min 0.195 -max 0.369 ns: every wclk-to-wclk path launched late and
captured early, 0.17 ns lost on each.

**Fix.** The typical 0.263 ns as latency, the spread as inter-clock uncertainty on the
wclk-clk312 crossings only (flow/qc_logic.sdc).

## Result

`signoff sim signoff/quadcarve.toml flow` on the RTL of commit bd9e43f
(build/signoff/quadcarve.sim.flow, NUM_CORES = 2): 0 route and 0 antenna violations,
derate 5 %, worst setup / hold slack (routed, OpenRCX) +0.2335 / +0.1393 ns slow and
+0.800 / +0.1207 ns fast; 4,304 cells, 68,866 um2; 3,160 CPU s. Run 4 (commit 10cd766,
build/work/flow/run4): +0.173 / +0.118 ns slow, +0.768 / +0.089 ns fast.

**Open.** The macro's side is the budget in flow/qc_logic.sdc (ser_d stable 0.4 ns
before the falling clk312 edge), not a path through its transistors.
