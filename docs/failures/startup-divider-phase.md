# The word clock's phase depended on the CML divider's power-up state

## What was seen
Five mismatch samples of the lane: the latency differed by 4 UI between samples, and
the lane assumes the first clk312 edge at 5.0 ns at tt.

## Cause
cml_div2 had no reset: its two latches start in whatever state the power-up leaves,
which sets on which of two rising edges of I (400 ps apart) its output rises. The CMOS
dividers were released by div_rst asynchronously to that clock, so the first clk312
edge (and the whole word timing) moved by 400 ps with the start state, and by 800 ps
more when the release came close to a 1.25 GHz edge.

## Fix
cml_div2r (spice/capture.spice) adds cml_divrst: while div_rst is high it holds the
slave latch at s = 1, so the master stands at m = 0 and the 1.25 GHz clock, and with it
every CMOS clock, is stopped. After the release the first master edge is a rising one at
the first rising crossing of I that follows (one latch and buffer delay later), so
the first ck1g edge comes after the CMOS dividers have left reset, and the first
clk312 edge lies a fixed delay after that crossing of I. No synchroniser is needed:
no CMOS clock runs while div_rst is high. benches/power_seq_tran.py and
benches/capture_tran.py print first_clk312_ns (from the release of div_rst) and
rst_to_i_rise_ps (from the release to the crossing of I that starts the divider).
Measured (power_seq_tran, schematic, vcc first and vdd first): first clk312 edge
1.279 and 1.275 ns after the release at ss_cold, 0.778 and 0.774 ns at ff_cold: the
same edge in both sequences. capture_tran: 1.084 ns at tt, 1.605 ns at ss_cold with vdd
5 % low. Open: a release within about the slave's recovery time (tens of ps) before a
rising crossing of I may start the divider on that crossing or the next (400 ps later);
a bench or a lane should release div_rst while I is high. Not run at tt and ss_hot in
power_seq_tran.
