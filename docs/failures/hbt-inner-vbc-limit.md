# HBT forward VBC judged at the terminals: the inner junction is 0.1 to 0.2 V further

**Seen.** The rule of docs/architecture.md (forward VBC of a switching npn13G2 at most
0.4 V at ss_cold) was checked at the device terminals. The kit's npn13G2 and npn13G2v are
VBIC models whose collector resistance (RCX + RCI: about 104 ohm at Nx = 1 and 35 ohm at
Nx = 3 for npn13G2, 1.5 kohm for npn13G2v El=1) puts the intrinsic junction (VBIC's `vbc`,
bi to ci) further forward than the terminals: by 0.17 V for carve_mux4's data pairs at
ss_hot (npn13G2 Nx=3 at 4.8 mA), 0.46 V for an npn13G2v El=1 at 0.3 mA. carve_mux4 with
PRBS7 and 16-symbol runs (benches/carve_mux4_tran.py, schematic) read 0.366 V at the
terminals of its data pairs at ss_hot and 0.537 V inside; its window-steering pairs
0.189 V and 0.388 V. The 0.4 V rule also named one corner, while the speed of the device
falls at a lower inner VBC when hot.

**Cause.** What slows a device is the charge and the collector modulation of its inner
junction, not its terminal voltage; and the junction turns on about 0.2 V earlier at
100 C than at 0 C.

**The limit.** benches/hbt_vbc_limit.py (one device, emitter current fixed, collector
swept, fT = f |h21| at 20 GHz against the inner `vbc`, four corners): the inner VBC at
which fT falls 10 % below its value at -0.3 V. npn13G2 (0.3 to 3 mA per emitter, any Nx):
0.55 / 0.37 / 0.58 / 0.63 V at tt / ss_hot / ss_cold / ff_cold; npn13G2v El=1 switched at
0.3 mA/um: 0.39 / 0.19 / 0.46 / 0.46 V; a tail unit (npn13G2v at 50 uA/um, its base on a
diode unit), judged by its output resistance halving: 0.57 / 0.45 / 0.62 / 0.61 V. fT
halves 0.14 to 0.34 V beyond the 10 % point (0.72 V at ss_hot, 0.77 to 0.81 V at the
other corners), the margin the 10 % point keeps. The charge-control estimate gm / (2 pi
sum of the junction capacitances) stays within 5 % up to about 0.1 V before that cliff,
so a limit on it would keep no margin; the substrate-collector capacitance (VBIC's
cbcp) is not part of fT.

**Status.** carve_mux4 and ffe_driver are under the limit at the four corners
(docs/failures/carve-inner-vbc.md, driver-vbc-inner-junction.md). cml_latch, cml_mux2,
cml_buf, clk_in, dcc_corr, dcc_lim, cmos2cml and bias_gen, and the levels cml_ser2,
retime_taps, cml_div2 and clk_tree, are measured at the four corners with no change
(docs/failures/cml-inner-vbc-survey.md): cml_div2's buffer pair and dcc_corr's first
stage are over at every corner, most npn13G2 data pairs at ss_hot; they stand on
signoff/pending. benches/hbtjunction.py turns saved `@q...[vbc]` waveforms into the worst
value per device and group for any bench.
