# carve_mux4 bench: the real driver as load stops the run

**Seen.** benches/carve_mux4_tran.py with the real ffe_driver (both codes 0), its
pad_esd and far end in place of the driver stand-in, bias_gen in place of the bias
stand-ins, clocks through clk_tree and data from four cml_latch:
- DC operating point: "Transient op failed, timestep too small" at tt and ss_cold after
  dynamic gmin, true gmin and source stepping had each failed (NaN on the self-heating
  nodes of the clock tree's Q retiming buffer). Also failed at tt: the bias stand-ins
  with the driver kept (6.4 minutes), `.nodeset` of the four data latches' outputs
  (7.9 minutes), `itl1=1000 gminsteps=100 srcsteps=100`, `.option klu`, and
  `.option optran` (stopped after 8 minutes). The same deck without the driver and
  pads converges in 13 to 22 s (true gmin stepping), with the stand-in load as well.
- From power-up (supplies ramped from 0 over 0.5 ns, uic, as benches/lane.py starts),
  ss_cold: "Timestep too small" at 3.18 ns, reported in the driver's tail xdrv.xqta0,
  with a 4 ps and with a 2 ps largest step, with `gear pivrel=1e-6` and with the lane's
  solver options (klu, reltol 1e-3, abstol 1e-12, vntol 1e-5); with the data held
  until 6 ns it stopped at 6.48 ns, the first data edge, with codes 0/0 and 0/5: the
  run stops when the driver's pairs first switch. The power-up run with the inputs
  held (`--startup`) runs through 30 ns at the four corners. At tt the power-up run
  with the real driver runs through (24.6 ns, data held until 6 ns, figures from
  10.4 ns, 4 ps largest step, the lane's solver options; a copy of the bench kept out
  of the project, 275 CPU s): 0 errors in 127 bits, eye 519 mV and 0.98 UI at the
  cell's output, 644 mVppd, forward VBC of the data pairs at most 0.352 V, of the
  output and gate tails 0.104 and 0.105 V, against 552 mV, 653 mVppd and 0.349 / 0.097
  / 0.097 V with the stand-in at tt.

**Cause.** Not found. ffe_driver_tran (bias_gen, three carve_mux4 on PWL data, two
cml_buf) converges and runs at every corner, and the lane (uic) runs at ss_cold with
the same driver; the failure needs this deck's whole set.

**Status: the carve bench runs with the real driver.** benches/carve.py loads its
carve_mux4 with the real ffe_driver (schematic, codes 0 / 0), with bias_gen, the clock
tree and four cml_latch, from power-up (uic, KLU, gear, the lane's tolerances, 4 ps
largest step, the clocks written against vcc: docs/failures/carve-bench-clock-start.md):
0 errors in 127 bits at the four corners (its header). At ss_cold it also ran through
with itl4 at its default and with the driver's pre and post inputs on the outputs of two
more carve_mux4 as above (eye 659.9 and 660.0 mV). Not isolated: the driver and the
cell changed after these attempts (the driver's current-source level shift, 7b5270e).
carve_mux4_tran keeps its stand-in load.
