# bias_sw: a 20 um pass lost half a percent of the tails' current at ss_cold

**Seen.** With a 20 um lv PMOS pass (l 0.13 um, four fingers) the carve_mux4 behind the
switch drew 0.47 % less of its bias-set current than the same cell straight on the line
at ss_cold (0.650 mV of drop), 0.34 % at tt (benches/bias_sw_tran.py --load carve,
schematic netlists). The carve has 36 tail units on the line; the capture detector has
58, so it would have been further out.

**Cause.** The pass carries only the tails' base current (units x 50 uA / beta), but the
tails sit on the line with 0.1 V across their 2 kohm emitter resistors, so a drop of
about 1.3 mV costs 1 %. The pass's gate drive is the line itself (0.81 to 0.91 V, gate
at 0 V): least at ss_hot, where the line is lowest and the PMOS hot.

**Attempts (carve unless said; tail-current error, A behind the switch against B on the
line, over A's switched current).**

| pass | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 20 um, 4 fingers | -0.340 % | not run | -0.473 % | not run |
| 60 um, 12 fingers | -0.114 % | -0.438 % | -0.158 % | not run |
| 120 um, 24 fingers | -0.057 % | -0.218 % | -0.079 % | -0.020 % |
| 120 um, detector (58 units) | -0.091 % | -0.351 % | -0.125 % | -0.031 % |

**Fix (in the tree).** 120 um in 24 fingers of 5 um: every load within 0.36 % at every
corner, inside the 0.5 % the cell is sized for. The larger gate is driven
slowly on purpose (docs/failures/bias-sw-turn-on-inrush.md); its leakage from vdd is
3.7 nA at most (ss_hot, off).
