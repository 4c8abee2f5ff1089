# Measurement: a lag at the edge of the search window was reported as a latency

**Seen.** `lanemeas.measure_eye` returned the lag it found even at the edges of its
window, 0 or max_lag. At max_lag the true latency may lie beyond the window; at 0 the
first bits arrived before t_first (the phases before the bits' boundary then need lag
-1). Either way errors, latency and eye could be those of a wrong alignment.

**Fix.** measure_eye raises ValueError when the lag at the sampling phase is max_lag,
or 0 unless the caller passes allow_zero_lag=True (a synthetic signal that starts
within the first UI by construction); max_lag must be at least 1. The lane bench
(benches/lane.py) also refuses 0 and MAX_LAG itself; with this it gets the error from
measure_eye first. Tests: lag 0 raises by default and is measured with
allow_zero_lag; lag 17 with max_lag 17 raises and with 18 is measured.
