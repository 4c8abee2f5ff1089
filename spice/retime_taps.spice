* retime_taps: the pre, main and post copies of the four 2.5 Gb/s streams,
* 1 UI apart, made by chains of HBT CML latches on the quadrature phases.
* This replaces the published design's slow-wave coplanar delay line, which the
* kit does not model (docs/datasheet.md).
*
* Phases (docs/architecture.md): phi0 = I (cip/cin), phi1 = Q (cqp/cqn),
* phi2 = Ib (cin/cip), phi3 = Qb (cqn/cqp); each is high for 200 ps of 400.
* A latch on phi_j is transparent while phi_j is high: it opens at 100*j ps and
* closes at 100*j + 200 ps. Carve window k of carve_mux4 is [100k, 100k + 100) ps.
*
* Timing plan. The inputs d0..d3 (bits 4m .. 4m+3 of each 400 ps cycle) come from
* the four cml_ser2 and change together once a cycle, t_c after a rising crossing of
* I at this block's clock pins: 51 to 83 ps (tt / ss_hot / ss_cold / ff_cold: 64 / 83 / 73 / 51 ps).
* 1. Capture: four latches A0..A3 on phi1 (transparent over [100, 300) ps, closed over
*    [300, 500)). Their closing edge, at 300 ps, lies 300 - t_c after one change and
*    t_c + 100 before the next, so that setup and hold are both at least 100 ps for
*    any t_c from 0 to 200 ps. (On phi2, closing at 400 ps = 0, the hold was t_c
*    alone, 46 ps at ff_cold: docs/failures/retime-capture-hold.md.)
*    The A latches pass the new bits at the opening of phi1 (100 ps).
* 2. Stream d_i feeds carve window w = i + 1 (mod 4), which keeps the serial order.
*    After A, each chain steps one phase (100 ps, 1 UI) per latch, starting with a
*    latch on phi2: a latch whose input changed at the opening of the previous phase
*    sees it 100 ps before it opens and 300 ps before it closes, and the next change
*    100 ps after it closes (setup about 200 ps less clock-to-q, hold about 100 ps plus
*    clock-to-q). A chain of window w has three taps:
*      L1 on phi(w+1), L2 on phi(w+2), L3 on phi(w+3).
* 3. Window k takes pre_k = L1 of window k+1 (the next bit), main_k = L2 of window k,
*    post_k = L3 of window k-1 (the previous bit). All three change at the opening of
*    phi(k+2), 200 ps before window k opens and 100 ps after it closes, so each is
*    stable over its window with about 100 ps to spare on each side.
* Chains: window 1 (d0): A0(phi1), phi2=L1, phi3=L2, phi0=L3                     4 latches
*         window 2 (d1): A1(phi1), phi2, phi3=L1, phi0=L2, phi1=L3               5
*         window 3 (d2): A2(phi1), phi2, phi3, phi0=L1, phi1=L2, phi2=L3         6
*         window 0 (d3): A3(phi1), phi2, phi3, phi0, phi1=L1, phi2=L2, phi3=L3   7
* The latch after each A (on phi2) changes at 200 ps, as the A latch on phi2 did
* before, so every tap has the latency it had: the A latches cost one latch per chain
* and no delay.
* 22 latches of 0.5 mA each (0.4 mA tail and 0.1 mA of local bias, cells/cml_latch.sch):
* 11 mA from vcc. Clock loads: 10 latch clock
* pairs on I (rip/rin), 12 on Q (rqp/rqn).
*
* Wire loads, estimated (plain capacitors to vss; 0.1 fF per um of a Metal2-3 route
* times the floor-plan distance below). Floor plan: the 22 latches sit in four rows,
* one chain a row, at a 20 um pitch (the longest row 140 um); cml_ser2 sits 50 um
* from the row inputs; the three carve_mux4 sit beside the rows, 100 um on average
* from a tap's latch; the tree's retiming buffers (clk_tree xbir, xbqr) sit at the
* block's edge and each clock net runs 250 um along the four rows.
*   d0..d3 inputs from cml_ser2: 50 um, 5 fF per net (counted here, not in cml_ser2).
*   latch-to-latch hops that are not taps: 20 um, 2 fF per net.
*   the 24 tap outputs (pre, main, post x 4, p and n) to carve_mux4: 100 um, 10 fF per
*   net; where a tap also feeds the next latch of its chain, that hop lies on the same
*   route and is not counted again.
*   clock nets rip rin rqp rqn: 250 um, 25 fF per net, buffer to the last latch (counted
*   here on cip cin cqp cqn; spice/clk_tree.spice also counts 17 fF on rip rin (with the
*   divider's branch) and 14 fF on rqp rqn, so in qc_tx these nets carry both estimates,
*   42 and 39 fF per side).
* Each cell counts its own internal wires (cells/cml_latch.sch).
* Measured (benches/retime_taps_tran.py on the schematic netlists of cml_latch, cml_mux2,
* cml_buf and carve_mux4, with this level, spice/cml_ser2.spice, spice/cml_div2.spice and
* spice/clk_tree.spice; the tails on the bench's two 50 uA bias stand-ins; rerun at the
* four corners), tt / ss_hot / ss_cold / ff_cold:
*   streams change 64 / 83 / 73 / 51 ps after a rising crossing of I at the retiming pins
*   (56 / 72 / 73 / 46 ps in the run quoted here before); the bench's divider is fed through
*   two cml_buf, one more than in qc_tx (benches/cml_mux2_front.py), so in qc_tx the streams
*   should change about one buffer delay (9 to 17 ps, cells/cml_buf.sch) earlier: an
*   estimate, not simulated; it moves setup up and hold down by as much;
*   capture latches, at their pins: setup 237 / 218 / 227 / 249 ps, hold 163 / 181 / 172 / 150 ps
*   (smallest over the four latches and every closing edge);
*   0 / 0 / 0 / 0 errors over 156 / 156 / 156 / 156 tap bits (pre, main and post read at the centre of each carve window);
*   streams moved 100 ps later and 100 ps earlier (ss_hot / ff_cold): 0 and 0 / 0 and 0 errors, setup left 118 / 149 ps, hold left 81 / 50 ps;
*   the shifted runs were not made at tt, ss_cold;
*   block supply 11.03 / 10.81 / 10.80 / 11.19 mA from vcc (rerun at tt with the four-buffer
*   clock tree and a real cml_div2 on rip rin in the bench: 11.65 mA; the difference is not
*   traced).
*
* Ports: d0..d3 (p/n) cip cin cqp cqn pre0..3 main0..3 post0..3 (p/n) vb vcc vss
.subckt retime_taps d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn
+ pre0p pre0n pre1p pre1n pre2p pre2n pre3p pre3n
+ main0p main0n main1p main1n main2p main2n main3p main3n
+ post0p post0n post1p post1n post2p post2n post3p post3n vb vcc vss

* cml_latch ports: dp dn ckp ckn qp qn vb vcc vss
* phi0: cip cin   phi1: cqp cqn   phi2: cin cip   phi3: cqn cqp

* ---- capture latches A0..A3 on phi1 --------------------------------------------
xa0   d0p d0n     cqp cqn  a0p a0n       vb vcc vss cml_latch
xa1   d1p d1n     cqp cqn  a1p a1n       vb vcc vss cml_latch
xa2   d2p d2n     cqp cqn  a2p a2n       vb vcc vss cml_latch
xa3   d3p d3n     cqp cqn  a3p a3n       vb vcc vss cml_latch

* ---- window 1 chain, from d0 -------------------------------------------------
* L1 on phi2 -> pre0
xw1a  a0p a0n     cin cip  pre0p pre0n   vb vcc vss cml_latch
* L2 on phi3 -> main1
xw1b  pre0p pre0n cqn cqp  main1p main1n vb vcc vss cml_latch
* L3 on phi0 -> post2
xw1c  main1p main1n cip cin post2p post2n vb vcc vss cml_latch

* ---- window 2 chain, from d1 -------------------------------------------------
xw2a  a1p a1n     cin cip  w2ap w2an     vb vcc vss cml_latch
* L1 on phi3 -> pre1
xw2b  w2ap w2an   cqn cqp  pre1p pre1n   vb vcc vss cml_latch
* L2 on phi0 -> main2
xw2c  pre1p pre1n cip cin  main2p main2n vb vcc vss cml_latch
* L3 on phi1 -> post3
xw2d  main2p main2n cqp cqn post3p post3n vb vcc vss cml_latch

* ---- window 3 chain, from d2 -------------------------------------------------
xw3a  a2p a2n     cin cip  w3ap w3an     vb vcc vss cml_latch
xw3b  w3ap w3an   cqn cqp  w3bp w3bn     vb vcc vss cml_latch
* L1 on phi0 -> pre2
xw3c  w3bp w3bn   cip cin  pre2p pre2n   vb vcc vss cml_latch
* L2 on phi1 -> main3
xw3d  pre2p pre2n cqp cqn  main3p main3n vb vcc vss cml_latch
* L3 on phi2 -> post0
xw3e  main3p main3n cin cip post0p post0n vb vcc vss cml_latch

* ---- window 0 chain, from d3 -------------------------------------------------
xw0a  a3p a3n     cin cip  w0ap w0an     vb vcc vss cml_latch
xw0b  w0ap w0an   cqn cqp  w0bp w0bn     vb vcc vss cml_latch
xw0c  w0bp w0bn   cip cin  w0cp w0cn     vb vcc vss cml_latch
* L1 on phi1 -> pre3
xw0d  w0cp w0cn   cqp cqn  pre3p pre3n   vb vcc vss cml_latch
* L2 on phi2 -> main0
xw0e  pre3p pre3n cin cip  main0p main0n vb vcc vss cml_latch
* L3 on phi3 -> post1
xw0f  main0p main0n cqn cqp post1p post1n vb vcc vss cml_latch

* ---- estimated wire loads ------------------------------------------------------
* inputs from cml_ser2, 50 um
cwd0p d0p vss 5f
cwd0n d0n vss 5f
cwd1p d1p vss 5f
cwd1n d1n vss 5f
cwd2p d2p vss 5f
cwd2n d2n vss 5f
cwd3p d3p vss 5f
cwd3n d3n vss 5f
* hops that are not taps, 20 um
cwa0p a0p vss 2f
cwa0n a0n vss 2f
cwa1p a1p vss 2f
cwa1n a1n vss 2f
cwa2p a2p vss 2f
cwa2n a2n vss 2f
cwa3p a3p vss 2f
cwa3n a3n vss 2f
cw2ap w2ap vss 2f
cw2an w2an vss 2f
cw3ap w3ap vss 2f
cw3an w3an vss 2f
cw3bp w3bp vss 2f
cw3bn w3bn vss 2f
cw0ap w0ap vss 2f
cw0an w0an vss 2f
cw0bp w0bp vss 2f
cw0bn w0bn vss 2f
cw0cp w0cp vss 2f
cw0cn w0cn vss 2f
* the 24 tap outputs to carve_mux4, 100 um
cwpr0p pre0p vss 10f
cwpr0n pre0n vss 10f
cwpr1p pre1p vss 10f
cwpr1n pre1n vss 10f
cwpr2p pre2p vss 10f
cwpr2n pre2n vss 10f
cwpr3p pre3p vss 10f
cwpr3n pre3n vss 10f
cwmn0p main0p vss 10f
cwmn0n main0n vss 10f
cwmn1p main1p vss 10f
cwmn1n main1n vss 10f
cwmn2p main2p vss 10f
cwmn2n main2n vss 10f
cwmn3p main3p vss 10f
cwmn3n main3n vss 10f
cwpo0p post0p vss 10f
cwpo0n post0n vss 10f
cwpo1p post1p vss 10f
cwpo1n post1n vss 10f
cwpo2p post2p vss 10f
cwpo2n post2n vss 10f
cwpo3p post3p vss 10f
cwpo3n post3n vss 10f
* clock nets, 250 um each
cwcip cip vss 25f
cwcin cin vss 25f
cwcqp cqp vss 25f
cwcqn cqn vss 25f

.ends retime_taps
