# ffe_driver: bias units on a node near vcc over their 2.2 V VCE at ff_cold

## What was seen
benches/ffe_driver_tran.py at ff_cold (2.625 V, 0 C), the first netlist with the level
shift (before commit 397aa4b):
the level-shift sinks QLS (npn13G2v units, collector on the shifted base nets at about
vcc - 0.1 V, emitter at 0.1 V) reached VCE 2.46 V, over the npn13G2v rating of 2.2 V
(2.18 V at ss_cold). The same reasoning holds for the ten vgh units (QGH, collector on
vgh = vcc - 0.3 V, emitter 0.1 V): about 2.2 V at ff_cold, which the bench did not report
before that commit.

## Cause
A 50 uA unit whose collector sits within 0.3 V of vcc has vcc - 0.4 V across it, 2.2 V
or more at the highest supply.

## Fix
A resistor in series with each collector, where it does not change the current: RLC,
10 kohm rppd, takes 0.5 V from each sink (VCE at most 2.00 V at ff_cold); RGC, 400 ohm,
takes 0.2 V from the vgh units (VCE at most 2.08 V at ff_cold). Both tracked by
ffe_driver_tran at the four corners (header of cells/ffe_driver.sch).
