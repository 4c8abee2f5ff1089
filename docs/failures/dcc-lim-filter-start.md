# dcc bench: the filter's start state read as 3 mV of the limiter's average

What was seen: with dcc_lim ahead of dcc_lpf, benches/dcc_lpf_tran.py's limiter
transient at tt (a 50 % bench clock of the carve pins' levels from 50 ohm, 12 cycles,
the last 4 measured) gave an average of op - on of -2.70 mV, a detector zero of 50.17 %,
with the rising crossing of op - on 1.0 ps later than its falling one (lim_duty_pct
49.75); op and on sat 3.8 mV apart on average. The corrector path of benches/dcc.py
starts in the same state and read its zero at 50.1 to 50.2 % at tt (run
build/work/dcc/lim1_mm, codes 0, 32, 63).

Cause: the operating point has the clock at one static level, so one limiter output sits
at its high level and the other at its low one, and dcc_lpf's first node starts 0.5 V
apart on the two sides. It takes tens of ns to settle (first pole about 5 ns, the whole
filter about 100 ns to 0.1 mV), while the bench measures a few ns; in that time
dcc_lpf's first resistor (50 kohm) draws about 10 uA more on one side than on the other,
through a follower of about 300 ohm, which moves its VBE by about 3 mV. In the circuit
the filter has settled long before a decision (the logic waits 32 wclk cycles, 205 ns,
after a code step), so this is the bench's start, not the detector.

Dead end: starting the bench sources balanced (both sides of each clock at their mid
level at the operating point) removed it in dcc_lpf_tran (average 0.02 mV, zero 49.999
%, duty through the limiter 50.002 %), but on the corrector path it moved the duties
that the path reached within the measured cycles (tt, duty_in 45: 44.39 % at code 32
against 44.12 % from the static start, and 51.16 % after the loop's code 50 where the
table expected about 50.2 %: duty_error_pct 1.18): the clock path holds slower nodes
that then start elsewhere. Reverted on the path bench (run build/work/dcc/lim2_mm,
stopped after 4 runs); kept in dcc_lpf_tran, whose clock comes straight from bench
sources.

Fix: benches/dcc.py keeps the clock's static start and sets the start of the filters'
nodes (mp, mn, ap, an of both dcc_lpf) with one `.ic` line, p and n alike, at the
estimated level of the settled filter (vcc - 1.16 V times the divider's ratios; an error
in that level is common to both sides). At tt it then gave 0.04 % at duty_in 45 and 0.09
% at 55 (run build/work/dcc/try3). Status: fixed.

Later (commit 2665fad): the clocks' static start was itself the larger error
(docs/failures/dcc-bench-thermal-start.md); benches/clkpath.py grows the clocks in from
their mid level, and the `.ic` line of the filters stays.
