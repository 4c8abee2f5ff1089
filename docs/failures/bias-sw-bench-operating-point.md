# bias_sw bench: no operating point with the capture level or with the switch off

**Seen.** The first bias_sw_tran deck (one deck with all three loads, an operating point
with en high, one with en low, then a transient from the en-low point) ran for more than
10 CPU minutes with no result at tt and was stopped. Split into one deck per load, the
carve and dcc_det decks ran in 5 to 11 CPU s at tt, but at ss_cold the en-low operating
point of the carve deck failed (gmin and source stepping failed, then "Transient op
failed, timestep too small"), and the capture-level deck failed its first operating
point at tt in the same way (benches/bias_sw_tran.py --load carve / --load det,
schematic netlists).

**Cause.** With the switch off every tail of the cell has no current and several of its
nodes (window followers' emitters, the local line vbl, the latch outputs) are held only
by junction leakage; the capture level holds CMOS flip-flops (ckswitch, cmos_ser2)
whose static states the Newton solution does not find, as the lane, the capture run and
the flip bench already found (they start from power-up).

**Fix (in the tree).** The bench starts as the lane does: the supplies ramp from 0 over
0.5 ns with every node at 0 V (uic), en high from the start; en falls at 60 ns and rises
at 100 ns; the run ends at 160 ns. The on figures are means over the 2 ns before en
falls, and the run is refused if A's current less B's still moves by more than 0.02 % of
A's in the 10 ns before (bias_gen still starting). The carve's figures at tt with the
operating-point form and with this one agreed (0.148 against 0.147 mV of drop, -0.114 %
both, cut 5.5587 against 5.5583 mA). CPU per run 8 to 16 s (carve, dcc_det), 46 to 65 s
(the capture level).
