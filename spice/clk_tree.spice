* clk_tree: fans the corrected I and Q clocks (2.5 GHz, L2 levels) out to the
* retiming latches, the three carve_mux4 and the divider, one cml_buf deep.
*
* Each dcc_corr drives the buffers of its phase directly:
*   I: dcc_corr -> xbir (retime_taps: 10 latch clock inputs)
*               -> xbic (3 carve_mux4: their I inputs)
*               -> xbid (cml_div2: 2 latch clock inputs)
*   Q: dcc_corr -> xbqr (retime_taps: 12 latch clock inputs)
*               -> xbqc (3 carve_mux4: their Q inputs)
*               -> cdqp, cdqn: the Q dummy, a MIM capacitor per side in place of the
*                  input of a third buffer, so that the two dcc_corr carry equal
*                  loads and the carve pins keep I and Q 1 UI apart.
* Every load path is one buffer deep on both phases; the carve buffers of I and Q
* see identical loads, so their delays match to the spread of the devices.
*
* Wire loads (estimates; nothing is drawn): 0.1 fF per um of each net, the rule of
* qc_tx (a minimum-width Metal2 or Metal3 route over the substrate and its neighbours;
* the kit's Magic extraction table gives Metal3 12 aF/um2 and 31 aF/um per edge to
* the substrate), times the distance in the floor plan of qc_tx's header: the clock
* receivers, dcc_corr and the clock tree at x 130..190, y 100..150 um; retime_taps at
* x 130..190 below them; carve_mux4 x 3 in a column at x 200; cml_div2 at x 100,
* y 100. The buffers sit at the edge of the clock region next to their loads.
* This level counts the wire from the buffers' outputs to the clock pins of
* retime_taps, carve_mux4 and cml_div2 (carve_mux4 and cml_div2 add none on their
* clock pins); the route from dcc_corr to the buffers (icp/icn, qcp/qcn, 30 um, 3 fF)
* is counted once, in qc_tx. retime_taps also counts 25 fF on each of its four clock
* pins (its own 250 um estimate along its rows, spice/retime_taps.spice), so the
* retime nets carry both estimates: 38 fF per side on I, 37 fF on Q.
*   rip rin (xbir to 10 latches)   60 um spine + 20 um drop + 10 x 5 um   13 fF per side
*   rqp rqn (xbqr)                 60 um spine + 20 um drop + 8 x 5 um    12 fF per side
*                                  (set when Q drove 8 latches; it drives 12 now, which
*                                  the same rule would make 14 fF)
*   cip cin, cqp cqn (to 3 carve_mux4)  10 um + 80 um column + 3 x 5 um   11 fF per side
*   dip din (xbid to cml_div2)                                 40 um      4 fF per side
*
* cml_buf: 2.3 mA each (pair 0.8 mA, followers 2 x 0.75 mA); five buffers.
* Figures (benches/clk_tree_tran.py on this level, spice/retime_taps.spice and
* spice/cml_div2.spice, and the schematics of clk_in, dcc_corr, cml_buf, cml_latch,
* carve_mux4 and bias_gen, rerun at the four corners with the present bias_gen: I and Q
* from 50 ohm, 25 ps edges, 600 mVppd, Q 100 ps after I, through clk_in and dcc_corr at
* code 32, into retime_taps (22 latches), three carve_mux4 and cml_div2), tt / ss_cold
* (2.375 V, 0 C) / ff_cold (2.625 V, 0 C) / ss_hot (2.375 V, 100 C):
*   supply: clk_tree 11.6 / 11.6 / 11.6 / 11.7 mA; the clock path (clk_in x 2,
*   dcc_corr x 2, clk_tree) 21.6 / 21.6 / 21.6 / 21.7 mA (21.2 / 21 / 21.2 / 20.9 mA
*   with the former bias_gen); bias_gen itself 0.36 / 0.36 / 0.38 / 0.38 mA.
*   delay from the input pins to the carve pins 65.4 / 74.8 / 54.2 / 80.0 ps (I, rising),
*   to the retime pins 69.5 / 79.2 / 57.5 / 85.1 ps, to the divider 63.0 / 72.0 / 52.3 / 77.1 ps.
*   20-80 % edges of the p pin: carve I rise 27.1 / 30.9 / 21.3 / 36.1 ps, fall 20.4 / 24.2 / 16.7 / 25.1 ps;
*   carve Q rise 26.9 / 30.8 / 21.0 / 35.5 ps, fall 20.3 / 24.0 / 16.6 / 24.8 ps;
*   retime I rise 28.4 / 32.7 / 22.3 / 37.6 ps, fall 32.2 / 37.2 / 27.1 / 38.3 ps;
*   retime Q rise 28.6 / 33.4 / 22.5 / 37.8 ps, fall 35.2 / 40.8 / 29.5 / 42.1 ps
*   (slower falls than the 26.4 / 23.8 ps at tt quoted here before, when the bench's
*   retime_taps had 18 latches: each retime net now carries 10 or 12 latch clock pairs
*   and both wire estimates, 38 or 37 fF per side);
*   divider rise 41.7 / 53.5 / 33.3 / 46.9 ps, fall 14.6 / 16.8 / 11.8 / 19.0 ps (its latch clock pairs kick the pins, which
*   stretches the measured rise).
*   I-to-Q skew at the carve pins, (Q - I) - 100 ps: rising 0.25 / 0.41 / 0.19 / 0.22 ps, falling 0.21 / 0.38 / 0.18 / 0.20 ps;
*   at the retime pins rising 1.02 / 1.34 / 0.77 / 1.24 ps, falling 0.86 / 1.15 / 0.67 / 1.06 ps
*   (Q carries two latch clock inputs more than I, 12 against 10; the latches have 100 ps of margin).
*   L2 at the carve pins: high 1.635 / 1.476 / 1.751 / 1.552 V, low 1.317 / 1.129 / 1.465 / 1.201 V; duty 50.00 / 50.01 / 49.97 / 50.05 %.
*   largest forward VBC over clk_in, dcc_corr, bias_gen and the five buffers 0.497 / 0.491 / 0.549 / 0.413 V,
*   each time bias_gen's start-up sense device QS, parked in saturation at nA with 6 to 9 mV of VCE
*   (docs/failures/bias-startup-sense-vbc.md); over the switching devices 0.237 / 0.386 / 0.218 / 0.258 V
*   (dcc_corr's stage B, and at ss_cold a buffer's pair tail; 0.234 / 0.382 / 0.216 / 0.250 V with the former
*   bias_gen); largest VCE npn13G2 1.23 / 1.30 / 1.20 / 1.22 V (1.4 V rating),
*   npn13G2v 1.80 / 1.84 / 1.86 / 1.71 V (2.2 V rating). CPU 397 / 425 / 466 / 411 s a run.
*   Before this level was cut to one buffer deep (eight cml_buf of 4.06 mA, two deep, a whole
*   buffer as the Q dummy), the same bench at tt gave clk_tree 31.8 mA, clock path 42.4 mA
*   (docs/failures/clk-tree-current.md).
*
* Ports: iip iin qip qin (from the two dcc_corr), ri ci di (I to retime, carve,
*        divider) and rq cq (Q to retime, carve), each p/n, vb vcc vss
.subckt clk_tree iip iin qip qin rip rin cip cin dip din rqp rqn cqp cqn vb vcc vss
* cml_buf ports: ip in op on vb vcc vss
xbir iip iin rip rin vb vcc vss cml_buf
xbic iip iin cip cin vb vcc vss cml_buf
xbid iip iin dip din vb vcc vss cml_buf
xbqr qip qin rqp rqn vb vcc vss cml_buf
xbqc qip qin cqp cqn vb vcc vss cml_buf
* the Q dummy: the input capacitance of one cml_buf per side (kit MIM)
xcdqp qip vss cap_cmim w=3.2e-6 l=3.2e-6 m=1
xcdqn qin vss cap_cmim w=3.2e-6 l=3.2e-6 m=1
* wire estimates (plain capacitors, rule and distances above)
cwrip rip vss 13f
cwrin rin vss 13f
cwrqp rqp vss 12f
cwrqn rqn vss 12f
cwcip cip vss 11f
cwcin cin vss 11f
cwcqp cqp vss 11f
cwcqn cqn vss 11f
cwdip dip vss 4f
cwdin din vss 4f
.ends clk_tree
