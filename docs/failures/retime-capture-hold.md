# retime_taps: the capture latches had about 40 ps of hold at ff_cold

**Seen.** The four capture latches A0..A3 of retime_taps were on phi2 (Ib, closing at
the rising crossing of I). The cml_ser2 outputs change t_c after that same crossing:
t_c is the divider's delay (two cml_buf, cml_div2) plus the selector's, less the
retiming buffer's: 46 ps at ff_cold, 56 ps at tt and 72 ps at ss_hot, measured at the
retiming pins by benches/retime_taps_tran.py. The latches closed t_c before the change:
a hold of t_c alone, 46 ps at ff_cold.

**Cause.** The capture phase was chosen for a change "about 100 ps" after I; the
streams change earlier, and on phi2 the hold is t_c itself.

**Fix.** The capture latches are on phi1 (Q): they close 300 ps after the rising
crossing of I, so the setup is 300 - t_c and the hold t_c + 100 ps, both over 100 ps
for any t_c from 0 to 200 ps. Each chain gets one latch more (on phi2, where the old
capture latch was), so the taps keep their latency and their timing; 22 latches
instead of 18, 12 latch clock loads on Q instead of 8. Measured at the latches' pins
and checked by moving the streams 100 ps each way in benches/retime_taps_tran.py; the
figures per corner are in the level's header (spice/retime_taps.spice).
