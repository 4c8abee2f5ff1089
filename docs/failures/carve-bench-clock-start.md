# carve bench: the power-up run stopped at 4 ps at ff_cold

**Seen.** benches/carve.py (carve_mux4 strapped as the main tap, the clock tree's
cml_buf, four cml_latch, bias_gen, the real ffe_driver with codes 0 / 0, pad_esd,
schematics; supplies ramped from 0 over 0.5 ns, uic, KLU, gear, the lane's
tolerances, itl4=50, 4 ps largest step), `signoff sim build/carve_dev.toml carve
--corner ff_cold --samples 0`: "Timestep too small; time = 4e-12 ... trouble with
xdrv.xqls5" (the driver's level-shift sink on postn), after 9 accepted points, 4 CPU
s. The same deck ran through at tt, ss_hot and ss_cold (0 errors in 127 bits).

**Attempts** (ff_cold, the deck edited by hand in a scratch folder, one ngspice run
each):

| change | result |
|---|---|
| pre and post inputs of the driver held at vcc (not 0.15 V below) | the same stop at 4 ps, xqls5 |
| the held level from its own source ramped with vcc | the same |
| 2 ps largest step | the same stop, at 2 ps |
| no KLU (Sparse 1.3) | the same stop at 4 ps |
| supplies ramped over 2 ns | the same stop at 4 ps |
| the clock EMFs' chains ended on vcc, not on ground | runs through: 0 errors in 127 bits, eye 577.9 mV, 1.00 UI, 112 CPU s |

**Cause.** The bench's clock EMFs (benches/clocksrc.py) are written to ground at
their final level, vcc less 1.04 V at ff_cold (1.58 V), from t = 0 while vcc starts
at 0 V: the clock tree's input pairs start with their bases 1.6 V above their
collectors and draw their forward junction currents through the 50 ohm sources. The
stop is reported in the driver, on the same vcc, not in the tree; which node fails
to converge was not traced further. The lane's clocks (the same sources) reach the
bases through clk_in's 50 ohm terminations; why the lane starts at ff_cold was not
examined.

**Fix.** carve.py ends each clock chain on vcc (the EMF is written as a level below
vcc), so the clocks follow the supply up from 0 V like the data sources, which were
already written against vcc. The four corners were then rerun with the fix (figures
in benches/carve.py's header).
