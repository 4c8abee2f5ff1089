# ffe_driver: the switch gates took over 30 ns to charge at power-up

Seen: the lane bench at tt (benches/lane.py before commit 7f77934, transistors), which
starts from a supply ramp. The taps' carving multiplexers switched fully (2.21 to 2.49 V
at the driver's inputs) but the pads moved by 25 mV and the far-end termination carried
0.06 mA: the driver's 16 tails were steered nowhere. A driver-alone start-up bench
(under build/work, not kept; uic, 0.5 ns ramp) showed the switch gates at 0.6 V and vgh
at 1.19 V 12 ns after the ramp, where they should be at vgh = vcc - 0.3 V.

Cause: vgh, the supply of the 16 gate latches, came from vcc through 6 kohm against one
50 uA bias unit, and each latch's keepers were 0.3 / 2 um. The 32 switch gates (150 fF
of MIM each and about 100 fF of gate) charged through 6 kohm and the weak keepers with
time constants of 30 to 50 ns. The block bench starts from a DC operating point, where
this does not show.

Fix: vgh from 600 ohm against ten units (0.5 mA, the same 0.3 V), keepers 1 / 0.45 um
and latch NMOS 8 / 0.45 um (so that the NMOS, driven at vdd, still overrides the keeper
at ss). The driver-alone bench then carries its tail current 4 to 6 ns after the ramp.
Cost: 0.45 mA more from vcc.
