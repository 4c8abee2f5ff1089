# Duty flow: the comparator-offset deck stopped at a clock edge at ss_cold

**Seen.** `bash .ci/run` on a clean clone of commit c8bc62b, the ss_cold lane run: its duty
flow's comparator-offset deck (benches/strongarm_tran.py, offset_deck: the two dcc_lpf and
strongarm fed with a slow ramp of the limiters' output level, 11 us, 0.1 ns print step,
1 ns largest step) stopped with "Timestep too small" at 3.663 us at the filter input lip,
at a rising edge of dcc_clk (100 ps edges). The same deck copied out of the run folder
stopped at the same time again; the earlier decks of that corner (run H) had run through.

**Cause.** Not traced further: a 1 ns step running into a 100 ps clock edge of the
regenerating comparators; the limiters' output level (the deck's common mode, 1.133 V
here) comes from the clock-path run, which the duty draw's changes moved.

**Fix.** The deck's largest step is 0.5 ns: the copied deck then ran to its end. With
rshunt = 1e12 at 1 ns it stopped at the same place.
