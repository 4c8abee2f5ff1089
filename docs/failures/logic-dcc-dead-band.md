# Pair-wise stepping of the duty loop stops anywhere inside the offset's band

Seen: analysis of the duty loop's first rule (a pair of decisions, one with the
comparator's inputs swapped; both "duty high": code - 1, both "low": code + 1, a
disagreement held as a dither), against the decision trace of tb/dccloop.py (bench
model, 8 mV per % of duty, offset +-20 mV), where the pairs disagree over about 14
codes around the 50 % code. A pair disagrees
whenever |gain x duty error| < |offset|, so the rule stops at the first code inside
that band: with 20 mV at 8 mV/% the band is +-2.5 % of duty (+-7 codes), more than
the specification's 2 % duty-error limit, and the swap cancels nothing.

Cause: a binary comparator with an offset larger than the signal gives no
information about the sign of the duty error inside the band; swapping its inputs
only makes the two decisions of a pair disagree there.

Fix (rtl/qc_dcc_loop.sv): the band is symmetric about 50 %, so the loop finds both of
its edges (the highest code whose pair was "low" and the lowest whose pair was
"high") and sets the code to their midpoint. Bench figures (tb/qc_logic_tb.sv
through benches/logic.py, model at 8 mV/%): offsets +20, -20 and mixed, starts 45 %
and 55 %, all within one code of the table's 50 % code, duty error under 0.5 %.
A sweep with tb/dccloop.py (seeds 0 to 9, starts 45 % and 55 %, offsets +-20 mV:
20 runs and 40 channel results per noise level) gave a largest duty error of 0.34 % at 0.5 and 1 mV rms
noise, 0.43 % at 2 mV and 0.69 % at 4 mV rms.
