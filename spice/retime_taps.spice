* retime_taps: the pre, main and post copies of the four 2.5 Gb/s streams,
* 1 UI apart, made by chains of HBT CML latches on the quadrature phases.
* This replaces the published design's slow-wave coplanar delay line, which the
* kit does not model (docs/datasheet.md).
*
* Phases (docs/architecture.md): phi0 = I (cip/cin), phi1 = Q (cqp/cqn),
* phi2 = Ib (cin/cip), phi3 = Qb (cqn/cqp); each is high for 200 ps of 400.
* A latch on phi_j is transparent while phi_j is high: it opens at 100*j ps.
* Carve window k of carve_mux4 is [100k, 100k + 100) ps.
*
* Timing plan. The inputs d0..d3 (bits 4m .. 4m+3 of each 400 ps cycle) come from
* the four cml_ser2 and change together about 100 ps after a rising edge of I.
* 1. Four latches on phi2 (opaque over [0, 200) ps, around that change) catch them
*    and change together at the opening of phi2 (200 ps).
* 2. Stream d_i feeds carve window w = i + 1 (mod 4), which keeps the serial order.
*    Its chain steps one phase (100 ps, 1 UI) per latch: a latch whose input
*    changed 100 ps before it opens passes it on with 100 ps of margin at both its
*    opening and its closing. A chain of window w has three taps:
*      L1 on phi(w+1), L2 on phi(w+2), L3 on phi(w+3).
* 3. Window k takes pre_k = L1 of window k+1 (the next bit), main_k = L2 of window k,
*    post_k = L3 of window k-1 (the previous bit). All three change at the opening of
*    phi(k+2), 200 ps before window k opens and 200 ps after it closes, so each is
*    stable over its window with about 100 ps to spare on each side.
* Chains: window 1 (d0): A0(phi2)=L1, phi3=L2, phi0=L3                  3 latches
*         window 2 (d1): A1(phi2), phi3=L1, phi0=L2, phi1=L3              4
*         window 3 (d2): A2(phi2), phi3, phi0=L1, phi1=L2, phi2=L3        5
*         window 0 (d3): A3(phi2), phi3, phi0, phi1=L1, phi2=L2, phi3=L3  6
* 18 latches of 0.4 mA: 7.2 mA from vcc. Clock loads: 10 latches on I, 8 on Q.
* Data fan-out: a chain latch drives the next latch of its chain and at most one
* carve_mux4 input; both are npn13G2 pair bases.
*
* Ports: d0..d3 (p/n) cip cin cqp cqn pre0..3 main0..3 post0..3 (p/n) vb vcc vss
.subckt retime_taps d0p d0n d1p d1n d2p d2n d3p d3n cip cin cqp cqn
+ pre0p pre0n pre1p pre1n pre2p pre2n pre3p pre3n
+ main0p main0n main1p main1n main2p main2n main3p main3n
+ post0p post0n post1p post1n post2p post2n post3p post3n vb vcc vss

* cml_latch ports: dp dn ckp ckn qp qn vb vcc vss
* phi0: cip cin   phi1: cqp cqn   phi2: cin cip   phi3: cqn cqp

* ---- window 1 chain, from d0 -------------------------------------------------
* A0 on phi2 = L1 of window 1 -> pre0
xa0   d0p d0n     cin cip  pre0p pre0n   vb vcc vss cml_latch
* L2 on phi3 -> main1
xw1b  pre0p pre0n cqn cqp  main1p main1n vb vcc vss cml_latch
* L3 on phi0 -> post2
xw1c  main1p main1n cip cin post2p post2n vb vcc vss cml_latch

* ---- window 2 chain, from d1 -------------------------------------------------
xa1   d1p d1n     cin cip  w2ap w2an     vb vcc vss cml_latch
* L1 on phi3 -> pre1
xw2b  w2ap w2an   cqn cqp  pre1p pre1n   vb vcc vss cml_latch
* L2 on phi0 -> main2
xw2c  pre1p pre1n cip cin  main2p main2n vb vcc vss cml_latch
* L3 on phi1 -> post3
xw2d  main2p main2n cqp cqn post3p post3n vb vcc vss cml_latch

* ---- window 3 chain, from d2 -------------------------------------------------
xa2   d2p d2n     cin cip  w3ap w3an     vb vcc vss cml_latch
xw3b  w3ap w3an   cqn cqp  w3bp w3bn     vb vcc vss cml_latch
* L1 on phi0 -> pre2
xw3c  w3bp w3bn   cip cin  pre2p pre2n   vb vcc vss cml_latch
* L2 on phi1 -> main3
xw3d  pre2p pre2n cqp cqn  main3p main3n vb vcc vss cml_latch
* L3 on phi2 -> post0
xw3e  main3p main3n cin cip post0p post0n vb vcc vss cml_latch

* ---- window 0 chain, from d3 -------------------------------------------------
xa3   d3p d3n     cin cip  w0ap w0an     vb vcc vss cml_latch
xw0b  w0ap w0an   cqn cqp  w0bp w0bn     vb vcc vss cml_latch
xw0c  w0bp w0bn   cip cin  w0cp w0cn     vb vcc vss cml_latch
* L1 on phi1 -> pre3
xw0d  w0cp w0cn   cqp cqn  pre3p pre3n   vb vcc vss cml_latch
* L2 on phi2 -> main0
xw0e  pre3p pre3n cin cip  main0p main0n vb vcc vss cml_latch
* L3 on phi3 -> post1
xw0f  main0p main0n cqn cqp post1p post1n vb vcc vss cml_latch

.ends retime_taps
