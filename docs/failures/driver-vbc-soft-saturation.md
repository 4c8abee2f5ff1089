# ffe_driver: forward VBC of the switching pairs above 0.4 V (fixed by a level shift)

## What was seen
The previous driver (its tap inputs wired straight to the pair bases), in
benches/ffe_driver_tran.py with 50 ohm L1 sources on the taps: largest forward
base-collector voltage of a conducting npn13G2, 0.438 V at tt, 0.455 V at ss_cold and
0.420 V at ff_cold, with 868, 903 and 828 mVppd of near-end swing. With its real
neighbours (the same bench now drives the taps from three carve_mux4; build/work run of
the previous netlist at ss_cold, FFE off) it was 0.460 V. The architecture allows 0.4 V
at every corner.

## Cause
The conducting transistor's base sits at the L1 high, vcc (carve_mux4's high is about
12 mV below it), and its collector at the pad's low level, vcc - I (Rt || 50 ohm), so
its forward VBC is the single-ended swing. The specification's 800 mVppd at ff_cold
(back-termination 45.3 ohm there) needs about 16.9 mA, and the same current gives about
0.45 V per side at ss_cold (54.5 ohm). A follower to shift the bases stacks three VBEs
under 2.375 V and would cost about 3 mA per tap input; there is no supply above vcc.

## Fix
A level shift inside the driver with no follower: each tap input reaches its pair bases
through RD (1.6 kohm rppd) bypassed by CC (MIM, 1 pF on main, 0.5 pF on pre and post),
and one 50 uA bias unit (QLS) pulls each base net down, 80 mV below the input, plus the
base current of the conducting pairs through RD on the high side. The edges pass through
CC; the pairs only need their inputs to switch fully, so the slow part of the response
(RD (CC + bases), about 2 ns) moves levels that no longer matter. RPU (6.1 kohm from vcc
to each input) gives back the sink's 50 uA at the input's low level, so carve_mux4's low
output, which sets its own data pairs' VBC, stays where it was; RLC (10 kohm) in each
sink's collector keeps its VCE under 2.2 V at ff_cold (2.46 V without it).

Measured with benches/ffe_driver_tran.py (real neighbours) on the new netlist: the
figures are in the header of cells/ffe_driver.sch (forward VBC of the pairs at most
0.35 V at ss_cold, swing above 800 mVppd at ff_cold, post 6 above 12 dB at every corner).
carve_mux4's own data pairs in the same runs: 0.392 V at ss_cold, FFE off, with the
previous driver, 0.3956 V with the new one (0.403 V before RPU was added); with the FFE
on they reach 0.40 to 0.41 V with either driver, which is carve_mux4's to answer.
