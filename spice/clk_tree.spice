* clk_tree: fans the corrected I and Q clocks (2.5 GHz, L2 levels) out to the
* retiming latches, the three carve_mux4 and the divider, one cml_buf deep.
*
* Each dcc_corr drives the two buffers of its phase directly:
*   I: dcc_corr -> xbir (retime_taps: 10 latch clock inputs, and cml_div2r: 2)
*               -> xbic (3 carve_mux4: their I inputs)
*   Q: dcc_corr -> xbqr (retime_taps: 12 latch clock inputs)
*               -> xbqc (3 carve_mux4: their Q inputs)
* Every load path is one buffer deep on both phases, and the two dcc_corr carry equal
* loads (two buffer inputs each), so the carve pins keep I and Q 1 UI apart with no
* dummy. The two carve buffers see identical loads; the two retime buffers see 12 latch
* clock pairs each (I: 10 retime latches and the divider's master and slave), their
* wires differ by 3 fF (below).
* The divider shares xbir: a buffer of its own (2.3 mA) drove only its two latch clock
* pairs, and the Q side then carried a MIM dummy for the third buffer input.
*
* Wire loads (estimates; nothing is drawn): 0.1 fF per um of each net, the rule of
* qc_tx (a minimum-width Metal2 or Metal3 route over the substrate and its neighbours;
* the kit's Magic extraction table gives Metal3 12 aF/um2 and 31 aF/um per edge to
* the substrate), times the distance in the floor plan of qc_tx's header: the clock
* receivers, dcc_corr and the clock tree at x 130..190, y 100..150 um; retime_taps at
* x 130..190 below them; carve_mux4 x 3 in a column at x 200; cml_div2r at x 100,
* y 100. The buffers sit at the edge of the clock region next to their loads: xbir and
* xbqr on its lower edge, xbir at its lower left corner (x 130, y 100), where the I
* retime spine starts and the divider lies 30 um to the west.
* This level counts the wire from the buffers' outputs to the clock pins of
* retime_taps, carve_mux4 and cml_div2r (carve_mux4 and cml_div2r add none on their
* clock pins); the route from dcc_corr to the buffers (icp/icn, qcp/qcn, 30 um, 3 fF)
* is counted once, in qc_tx. retime_taps also counts 25 fF on each of its four clock
* pins (its own 250 um estimate along its rows, spice/retime_taps.spice), so the
* retime nets carry both estimates: 42 fF per side on I, 39 fF on Q.
*   rip rin (xbir to 10 latches     60 um spine + 20 um drop + 10 x 5 um
*            and to cml_div2r)      + 30 um west to the divider + 2 x 5 um  17 fF per side
*   rqp rqn (xbqr to 12 latches)    60 um spine + 20 um drop + 12 x 5 um    14 fF per side
*   cip cin, cqp cqn (to 3 carve_mux4)  10 um + 80 um column + 3 x 5 um     11 fF per side
*
* cml_buf: 2.3 mA each (pair 0.8 mA, followers 2 x 0.75 mA); four buffers, 9.2 mA.
* Figures (benches/clk_tree_tran.py on this level, spice/retime_taps.spice and
* spice/cml_div2.spice, and the schematics of clk_in, dcc_corr, cml_buf, cml_latch,
* carve_mux4 and bias_gen, at the four corners: I and Q from 50 ohm, 25 ps edges,
* 600 mVppd, Q 100 ps after I, through clk_in and dcc_corr at code 32, into
* retime_taps (22 latches), three carve_mux4 and cml_div2 on rip rin, its output on
* 30 fF per side), tt / ss_cold (2.375 V, 0 C) / ff_cold (2.625 V, 0 C) / ss_hot
* (2.375 V, 100 C):
*   supply: clk_tree 9.28 / 9.29 / 9.24 / 9.37 mA; the clock path (clk_in x 2,
*   dcc_corr x 2, clk_tree) 19.27 / 19.25 / 19.27 / 19.37 mA; bias_gen itself
*   0.36 / 0.36 / 0.38 / 0.37 mA. The same bench on the five-buffer level with the Q
*   dummy: clk_tree 11.59 mA tt, 11.69 mA ss_hot, clock path 21.58 / 21.67 mA; the cut
*   saves 2.31 mA at tt and at ss_hot.
*   delay from the input pins to the carve pins 63.4 / 72.4 / 52.7 / 77.3 ps (I, rising;
*   65.4 ps at tt with five buffers: I's dcc_corr now drives two buffer inputs, not three),
*   to the retime pins, which are also the divider's, 68.6 / 78.2 / 56.8 / 83.9 ps
*   (69.4 ps at tt before; the divider's own buffer gave it 63.0 ps).
*   20-80 % edges of the p pin: carve I rise 24.6 / 27.8 / 19.3 / 33.0 ps, fall 19.9 / 23.6 / 16.3 / 24.4 ps;
*   carve Q rise 24.8 / 28.0 / 19.3 / 33.1 ps, fall 19.9 / 23.6 / 16.3 / 24.4 ps;
*   retime I rise 28.1 / 32.6 / 22.1 / 37.3 ps, fall 36.3 / 42.0 / 30.5 / 43.1 ps;
*   retime Q rise 27.9 / 32.4 / 21.9 / 37.0 ps, fall 36.1 / 41.8 / 30.2 / 43.0 ps
*   (the I retime fall was 32.2 ps at tt with 10 latch clock pairs and 13 fF).
*   I-to-Q skew, (Q - I) - 100 ps: at the carve pins rising 0.07 / 0.09 / 0.03 / 0.06 ps,
*   falling 0.04 / 0.07 / 0.01 / 0.06 ps; at the retime pins rising -0.12 / -0.11 / -0.15 / -0.16 ps,
*   falling -0.29 / -0.32 / -0.26 / -0.35 ps (with five buffers at tt: carve 0.24 / 0.21 ps,
*   retime 1.01 / 0.86 ps, when Q carried two latch clock pairs more than I).
*   L2 at the carve pins: high 1.635 / 1.476 / 1.752 / 1.552 V, low 1.321 / 1.134 / 1.468 / 1.204 V;
*   duty 50.00 / 50.01 / 49.97 / 50.05 %.
*   The divider on rip rin (from the same runs, its output and rip rin written out by a
*   wrdata line added to the bench's deck and read outside it): it starts from the
*   operating point and divides from the first clock cycles, first output crossing
*   0.61 / 0.62 / 0.59 / 0.63 ns into the run (the sources switch from 0.1 ns on); every
*   output period 800.0 to 800.2 ps; its output crosses 37.0 / 42.4 / 30.2 / 47.0 ps
*   after the rising I crossing at its pins.
*   Retiming latches with this level (benches/retime_taps_tran.py: retime_taps, the three
*   carve_mux4, cml_div2 on rip rin, the bench's own serialiser path; schematic cells):
*   capture latches' setup 236.0 / 226.4 / 248.5 / 217.5 ps, hold 163.3 / 172.9 / 150.8 /
*   181.9 ps (the header of spice/retime_taps.spice gives 237 / 227 / 249 / 218 and
*   163 / 172 / 150 / 181 ps from the five-buffer level); 0 errors in 588 tap bits; with
*   the streams moved 100 ps later and earlier 0 errors at every corner, setup left 135.6 /
*   126.0 / 148.2 / 116.9 ps, hold left 63.4 / 73.0 / 50.8 / 82.0 ps. CPU 566 / 676 / 557 /
*   678 s (three runs each). benches/carve_mux4_tran.py at tt: I-to-Q skew at the carve pins
*   0.003 ps rising, -0.002 ps falling (its own meas lines, mean of 66 cycles, read from its
*   log: the bench stops on a later measure of an internal node x1.vbl that carve_mux4 now
*   has as a port), about 290 s wall (CPU not printed). benches/clkpath.py at tt (lane
*   loads: retime_taps, cml_div2r on rip rin; codes 32 / 32, 50 % in): I-to-Q skew 0.018 ps,
*   duty 50.00 / 50.01 % (I / Q), windows 100.02 / 99.98 / 100.04 / 99.95 ps, 130 CPU s.
*   The lane at tt (benches/lane.py through signoff sim, schematic blocks, with qc_tx's
*   xtree and xdiv lines on these ports and the 0.2 mA cmos2cml): cml_div2r released by
*   div_rst gives the first clk312 edge 2.763 ns after the release; 0 errors in 128 bits;
*   carve windows 100.0 / 101.3 / 100.0 / 98.7 ps, I-to-Q skew 0.02 ps; capture setup / hold
*   338.7 / 461.0 ps; 23.22 pJ/bit (vcc 91.0 mA with the far-end termination, vdd 3.86 mA,
*   averaged over the last 12.8 ns of the run). The lane was not run at the other corners.
*   largest forward VBC at the terminals over clk_in, dcc_corr, bias_gen and the four buffers
*   0.497 / 0.491 / 0.549 / 0.413 V, each time bias_gen's start-up sense device QS, parked in
*   saturation at nA with 6 to 9 mV of VCE (docs/failures/bias-startup-sense-vbc.md); over the
*   switching devices 0.237 / 0.389 / 0.218 / 0.258 V (dcc_corr's stage B, and at ss_cold a
*   buffer's pair tail); largest VCE npn13G2 1.18 / 1.24 / 1.16 / 1.17 V (1.4 V rating),
*   npn13G2v 1.80 / 1.84 / 1.86 / 1.71 V (2.2 V rating). Inner junction (the bench's
*   judgement, benches/cmlbench.py): over its limit in dcc_corr's first-stage pair at every
*   corner (by 0.15 / 0.14 / 0.09 / 0.37 V) and at ss_hot in clk_in's pair (27 mV),
*   dcc_corr's stage B (8 mV) and the buffers' pair (94 mV), the cells that the pending
*   entry inner_vbc_cells lists; the buffers' worst pair reads 0.213 V at tt and 0.284 V at
*   ss_hot, against 0.204 and 0.277 V with five buffers (docs/failures/cut-clk-tree-buffer-pair-vbc.md).
*   CPU 118 / 152 / 183 / 160 s a run (191 s at ss_hot with five buffers).
*   Before this level was cut to one buffer deep (eight cml_buf of 4.06 mA, two deep, a whole
*   buffer as the Q dummy), the same bench at tt gave clk_tree 31.8 mA, clock path 42.4 mA
*   (docs/failures/clk-tree-current.md).
*
* Ports: iip iin qip qin (from the two dcc_corr), ri ci (I to retime and the divider,
*        carve) and rq cq (Q to retime, carve), each p/n, vb vcc vss
.subckt clk_tree iip iin qip qin rip rin cip cin rqp rqn cqp cqn vb vcc vss
* cml_buf ports: ip in op on vb vcc vss
xbir iip iin rip rin vb vcc vss cml_buf
xbic iip iin cip cin vb vcc vss cml_buf
xbqr qip qin rqp rqn vb vcc vss cml_buf
xbqc qip qin cqp cqn vb vcc vss cml_buf
* wire estimates (plain capacitors, rule and distances above)
cwrip rip vss 17f
cwrin rin vss 17f
cwrqp rqp vss 14f
cwrqn rqn vss 14f
cwcip cip vss 11f
cwcin cin vss 11f
cwcqp cqp vss 11f
cwcqn cqn vss 11f
.ends clk_tree
