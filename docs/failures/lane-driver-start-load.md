# Lane power-up: ffe_driver's start-up load holds every bias line about 10 % low for ns

**Seen.** benches/power_up.py (the lane deck, schematic cells with the extracted driver,
carve_mux4 and pads; release at 8.268 ns, run to 12.268 ns): after bias_gen's start-up trip
(about 2 ns) the three lines stand at 0.75 to 0.79 V (about 10 % low) until 4 to 5 ns, then
rise over 3 to 4 ns and overshoot by 1.4 to 2.1 % before they settle: vb_clk within 2 % at
7.24 ns (tt), 9.14 ns (ss_hot), 7.12 ns (ss_cold). The same cell alone, on dummy tails with
fixed collectors, settles in 3.5 to 5.0 ns (docs/failures/bias-gen-start-handover.md).

**Cause.** A scratch run of the same deck with 0 V meters in series with the vb ports of
ffe_driver, the main carve_mux4 and the pre/post switches (tt, to 4 ns): ffe_driver's vb draws
2 to 4 mA from 1 ns to at least 4 ns (0.1 mA settled); the others draw under 1 mA. Its tails
sit saturated while its switch gates and vgh charge (a tail's collector at 0.04 V at 2 to
3.5 ns; docs/failures/driver-slow-power-up.md: 4 to 6 ns for its tail current), and their base
and level-shift units load the line. bias_gen's helper QF supplies it at the price of 15 to
25 uA of base current out of iref's 50 uA, so the loop's QR settles about 70 mV low.

**Status.** Open; ffe_driver is not changed here. The lane's release (the lines within 2 %)
waits for the driver's start-up: the earliest release slots are in the header of
benches/power_up.py and in spice/capture.spice (cml_div2r).
