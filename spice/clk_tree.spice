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
* receivers, dcc_corr and this tree at x 130..190, y 100..150 um; retime_taps at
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
* Figures (benches/clk_tree_tran.py on this level and the schematics of clk_in, dcc_corr,
* cml_buf and bias_gen: I and Q from 50 ohm, 25 ps edges, 600 mVppd, Q 100 ps after I,
* through clk_in and dcc_corr at code 32, into retime_taps, three carve_mux4 and
* cml_div2), tt / ss_cold (2.375 V, 0 C) / ff_cold (2.625 V, 0 C) / ss_hot (2.375 V, 100 C):
*   supply: clk_tree 11.4 / 11.3 / 11.3 / 11.2 mA; the clock path (clk_in x 2,
*   dcc_corr x 2, clk_tree) 21.2 / 21 / 21.2 / 20.9 mA.
*   delay from the input pins to the carve pins 65.8 / 75.3 / 54.4 / 80.7 ps (I, rising),
*   to the retime pins 67.6 / 77.3 / 55.8 / 83.2 ps, to the divider 63.3 / 72.3 / 52.4 / 77.6 ps.
*   20-80 % edges of the p pin: carve I rise 28.3 / 32.7 / 22.0 / 38.2 ps, fall 19.9 / 23.5 / 16.3 / 24.8 ps;
*   carve Q rise 28.1 / 33.4 / 21.6 / 38.2 ps, fall 19.8 / 23.6 / 16.2 / 24.8 ps;
*   retime I rise 30.0 / 34.4 / 23.5 / 40.6 ps, fall 26.4 / 30.8 / 21.6 / 32.5 ps;
*   retime Q rise 30.8 / 35.6 / 23.5 / 41.2 ps, fall 23.8 / 27.9 / 19.3 / 29.3 ps;
*   divider rise 45.7 / 88.8 / 35.2 / 49.0 ps, fall 14.9 / 17.1 / 12.0 / 19.5 ps (its latch clock pairs kick the pins, which
*   stretches the measured rise).
*   I-to-Q skew at the carve pins, (Q - I) - 100 ps: rising 0.28 / 0.43 / 0.22 / 0.23 ps, falling 0.24 / 0.41 / 0.19 / 0.22 ps;
*   at the retime pins rising -0.65 / -0.65 / -0.51 / -1.01 ps, falling -0.73 / -0.72 / -0.57 / -1.07 ps
*   (Q carries two latch clock inputs fewer; the latches have 100 ps of margin).
*   L2 at the carve pins: high 1.635 / 1.476 / 1.752 / 1.554 V, low 1.320 / 1.133 / 1.468 / 1.214 V; duty 50.00 / 50.01 / 49.98 / 50.05 %.
*   largest forward VBC over clk_in, dcc_corr, bias_gen and the five buffers 0.234 / 0.382 / 0.216 / 0.250 V
*   (a buffer's tail at ss_cold); largest VCE npn13G2 1.23 / 1.30 / 1.20 / 1.20 V (1.4 V rating),
*   npn13G2v 1.80 / 1.83 / 1.86 / 1.71 V (2.2 V rating). CPU 351 / 373 / 271 / 347 s a run.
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
