# Lane at ff_cold: a 30 % lower eye, made by the bias lines' start-up during the compare

**Seen.** benches/lane.py at ff_cold through `signoff sim` (schematic netlists, the
driver with thermometer code pins and rppd level-shift sinks, codes pre 0 / post 5 from
the model, duty codes 35 / 36 from the logic): 0 errors in 128 bits, eye 140.7 mVppd and
0.781 UI, where the model predicts 202.7 mVppd (model_eye_error_pct 44.1, the row asks
20) and tt gives 199.5 mVppd. The carve windows are even (99.6 / 103.4 / 100.6 / 96.3 ps,
I-to-Q skew -0.42 ps), so they are not the cause.

**Cause.** A rerun with the inner nodes written (`benches/lane.py --corner ff_cold
--probe --codes 0,5,35,36`): vb_drv (and vb_clk, vb_dat with it) rises to 0.95 V at 4 ns,
then falls nearly linearly to 0.835 V at 16.7 ns, jumps back to 0.89 V within 1 ns and
rings down to 0.877 V by about 22 ns; over the compare window (from 15.5 ns) it moves by
59 mV. The tails' current follows vb - VBE over their emitter resistors (about 0.1 V at
the final point), so the driver's and the carving multiplexers' currents move by tens
of percent while bits are compared. On top, the lines carry 312 MHz ripple of about
9 mV (the CMOS serialiser's activity, near the loop's peaking: docs/failures/
bias-loop-margin.md).

**Status.** Open; the fix belongs to bias_gen's start-up and loop (the repair of the
bias loop's margin and start-up time). Until then the ff_cold rows stand on this run:
prbs_errors and prbs_bits are met (0 in 128), eye_height and eye_width are met with the
low eye, model_agreement is missed.
