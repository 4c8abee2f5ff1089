# CMOS benches: transients stall at source breakpoints

## What was seen
- benches/cmos_ser2_tran.py, tt: ngspice stopped at 43.4 ns with "Timestep too small;
  timestep = 6.25e-24: trouble with node vdd#branch", at the 27th falling edge of the
  clock source, with either a pulse or a PWL V source, gear or trapezoidal integration,
  KLU or the default solver, reltol 1e-4 or 1e-3. The data and the cells were not the
  cause: one kit inverter (sg13_lv_nmos/pmos) driven by the same PWL clock stalled the
  same way at 33.0 ns.
- benches/cmos2cml_tran.py, ss_hot and ff_cold: the same stop at a data source
  breakpoint, "trouble with" a VBIC HBT of the load latch or a DC source's branch.
- Which step settings pass changed with the deck: in the one-inverter deck, only a
  5 ps maximum step stalled (2, 3, 4 and 6 ps ran); in cmos2cml at ss_hot a 2 ps
  maximum step stalled and 1 ps and 3 ps ran. `.option` itl4, gmin, abstol, chgtol,
  rshunt, minbreak and delmin did not help.

## Cause
The first step after a source breakpoint (ngspice cuts the order to 1 and the step to a
tenth there) fails at every step size down to the minimum, so the run is aborted. The
same deck with the same waveform written without breakpoints runs through, so the
breakpoint handling is the trigger, with the kit's models (PSP103 and the HBT's VBIC)
under ngspice 45. An ideal DC source straight on the supply rails made it more likely:
the one-inverter deck also ran with a 0.5 ohm, 20 pF supply.

## Fix
Every stimulus in the CMOS benches (cmos_ser2, cmos_div2, cml2cmos, cmos2cml,
ser_32to8) is a breakpoint-free PWL voltage source, `b... v = pwl(time, ...)`, behind
the same 50 ohm (1 kohm for the flops' D inputs), with the same ramps; supplies are an
ideal source behind 0.5 ohm with 20 pF of decoupling, and DC bias sources sit behind a
resistor. With that, every corner that was run completes.
