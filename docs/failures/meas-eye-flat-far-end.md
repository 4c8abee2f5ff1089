# Measurement: a flat far end gave an eye figure

**Seen.** `lanemeas.measure_eye` on a waveform that never toggles (a stopped driver,
a dead channel: all zeros, a constant, microvolts of noise) returned errors and a
negative eye height instead of refusing: a figure for something it cannot measure.

**Fix.** It raises when v's peak-to-peak over the sampled window is below
`min_swing` (MIN_SWING_V, 20 mV, a fifth of the specification's smallest eye height,
100 mVppd), or when the compared bits sliced at the sampling phase are all one value
(a toggling far end that never crosses the slicer). Tests: zeros, 0.3 V, 1 mVpp of
seeded noise, the eye scaled to 16 mVpp raise; scaled to 40 mVpp it is measured; with
0.5 V of offset either way the sliced bits are all 1 or all 0 and it raises.
