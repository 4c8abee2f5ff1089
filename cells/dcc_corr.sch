v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {dcc_corr - CML duty-cycle corrector for the I or Q clock, 2.5 GHz, moved by a 6-bit offset DAC
Topology: stage A, a deliberately slow npn13G2v pair QA1 QA2 on 12 units (QTAA QTAB, npn13G2v Nx=6 each), loads tapped rppd chains RAP1-3 RAN1-3 with MIM CAP CAN; the DAC cells pull their current through the taps t1 and t2 and so offset ap - an, which moves both crossings of the slow edges; stage B, a limiting npn13G2 pair QB1 QB2 on 20 units (QTBA-QTBD, Nx=5 each) with 300 ohm loads, restores the edges; npn13G2 followers QEP QEN on 10-unit sources (two Nx=5 each) give L2.
DAC: segmented 3 + 3 bits. n side: cells of code0-2 (1, 2, 4 cells) at t1n, 42 ohm from vcc, and of code3-5 (1, 2, 4 cells) at t2n, 336 ohm = 8 x 42 ohm; p side: the same cells on the inverted bits (lv inverters MIP MIN on vdd) plus one cell always on at t1p. So ap - an = 2 x 42 ohm x Icell x (code - 32): zero at the centre code 32, monotonic, a higher code gives more duty; 15 cells are on at every code. A cell is a tail unit, npn13G2v Nx 1 El 1 over 2 kohm (the weights 2 and 4 are one npn13G2v of Nx 2 and 4 over the unit resistor with m 2 and 4; the kit takes Nx 1 to 8), turned off by an lv NMOS below its resistor (4 um per cell, Ron a few % of 2 kohm, the same share in every cell). The cells reach the taps through npn13G2v cascodes QCN1 QCN2 QCP1 QCP2 at vcas, 0.6 x vcc from RV1 RV2: a cell straight on a tap would see about 2.4 V of VCE.
Operating point (benches/dcc_corr_tran.py on this schematic and those of bias_gen, clk_in and cml_buf, rerun with the present bias_gen: the full bench at tt, the sweep (--sweep-only) at the other corners; clk_in in; out, the inputs of three cml_buf with 10 fF on their outputs and 3 fF of wire per side, as clk_tree and qc_tx load it), tt / ss_cold (2.375 V, 0 C) / ff_cold (2.625 V, 0 C) / ss_hot (2.375 V, 100 C): stage A 0.6 mA into 500 ohm and about 100 fF; DAC 15 x 50 uA; stage B 1 mA, 300 ohm; followers 2 x 0.5 mA; supply 3.39 / 3.37 / 3.41 / 3.35 mA (3.19 to 3.36 mA with the former bias_gen), vdd current 0.0011 / under 0.001 / 0.0092 / under 0.001 uA. Output L2 high 1.660 / 1.503 / 1.772 / 1.583 V, low 1.342 / 1.156 / 1.481 / 1.243 V, swing 318 / 347 / 291 / 340 mV; delay from the input pins 45.7 / 52.4 / 38.0 / 55.2 ps.
Duty on a 50 % input at codes 0, 16, 32, 48, 63: tt 38.6, 44.6, 50.0, 55.4, 61.0 %; ss_cold 36.7, 43.7, 50.0, 56.4, 62.8 %; ff_cold 40.5, 45.4, 50.0, 54.5, 59.2 %; ss_hot 36.6, 43.7, 50.05, 56.4, 62.9 %. Centre code 32. The bisection of the same bench (tt): a 45 % input is corrected at code 47 and a 55 % input at code 16, to 49.86 and 49.84 %; one code step there is 0.34 % of duty. The other corners ran the sweep only (--sweep-only); from the sweep's slope between codes 16 and 48 one code moves the duty by 0.339 / 0.397 / 0.284 / 0.396 % at tt / ss_cold / ff_cold / ss_hot.
Highest VCE over a cycle and over the swept codes, tt / ss_cold / ff_cold / ss_hot, against the rating: stage A pair npn13G2v 1.71 / 1.78 / 1.74 / 1.61 V (2.2 V, an npn13G2 would see about 1.7 V against 1.4 V with an L2 input); its tail 0.74 / 0.54 / 0.85 / 0.70 V; cascodes npn13G2v 1.80 / 1.79 / 1.86 / 1.72 V (2.2 V); DAC cells 0.60 / 0.48 / 0.67 / 0.55 V; stage B pair npn13G2 1.03 / 1.09 / 1.03 / 0.99 V (1.4 V); its tail 1.52 / 1.34 / 1.65 / 1.42 V; followers npn13G2 1.16 / 1.22 / 1.15 / 1.14 V (1.4 V); follower sources npn13G2v 1.56 / 1.40 / 1.69 / 1.48 V. Forward VBC of stage B 0.30 / 0.32 / 0.27 / 0.32 V (0.4 V limit). In the whole clock path (benches/clk_tree_tran.py, tt) the largest forward VBC of dcc_corr is 0.237 V (stage B); 0.218 / 0.258 V at ff_cold / ss_hot; at ss_cold 0.342 V, on the DAC cells QDP0-QDP2 (npn13G2v, not switching at a static code).
Sizes: QTAA QTAB 12 units, 0.6 mA, and 500 ohm loads give 300 mV per side; CAP CAN 7.3 um square, 80 fF, set a time constant of about 50 ps so that the edges are slow enough for a 2 ps step and a range beyond 45 to 55 % without running out of the linear part of the edge. RAP1 RAN1 w 5 um l 0.54 um, 42 ohm; RAP2 RAN2 w 2 um l 2.004 um, 294 ohm, so that t2 is 336 ohm = 8 x t1 at tt (8.1 x at ss, heads do not scale); RAP3 RAN3 w 2 um l 0.998 um, 164 ohm, to 500 ohm. One LSB moves ap - an by 4.2 mV, 0.3 to 0.4 % of duty; full scale is about +-11 %.
QB1 QB2 npn13G2 Nx 1, 20 units (QTBA-QTBD) over 100 ohm = 1 mA, RLBP RLBN w 2 um l 2.05 um = 300 ohm: 0.3 V swing, gain about 6 at the crossing. QEP QEN npn13G2 Nx 1 at 0.5 mA, QSP QSN 10 units (two Nx=5 each): drive the inputs of three cml_buf (or two and the dummy) plus the 3 fF route that qc_tx counts. Wire loads: 10 fF on the outputs, 5 fF on signal and cascode nodes, 3 fF on taps, 1 to 2 fF on DAC and emitter nodes.} -400 -2200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -850 0 0 {name=p2 lab=in}
C {opin.sym} -400 -800 0 0 {name=p3 lab=op}
C {opin.sym} -400 -750 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -700 0 0 {name=p5 lab=code0}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=code1}
C {ipin.sym} -400 -600 0 0 {name=p7 lab=code2}
C {ipin.sym} -400 -550 0 0 {name=p8 lab=code3}
C {ipin.sym} -400 -500 0 0 {name=p9 lab=code4}
C {ipin.sym} -400 -450 0 0 {name=p10 lab=code5}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=vb}
C {iopin.sym} -400 -350 0 0 {name=p12 lab=vcc}
C {iopin.sym} -400 -300 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p14 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 0 0 0 {name=QA1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=an}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ip}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=cea}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 200 0 0 0 {name=QA2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ap}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=cea}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 0 0 0 {name=QTAA model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=cea}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=eta}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 550 0 0 0 {name=QTAB model=npn13G2v spiceprefix=X Nx=6 El=1}
C {lab_pin.sym} 570 -30 0 0 {name=l373 lab=cea}
C {lab_pin.sym} 530 0 0 0 {name=l374 lab=vb}
C {lab_pin.sym} 570 30 0 0 {name=l375 lab=eta}
C {lab_pin.sym} 570 0 0 0 {name=l376 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RTA w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=12}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=eta}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CAP model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=ap}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CAN model=cap_cmim w=7.3e-6 l=7.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=an}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RAP1 w=5e-6 l=0.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 0 330 0 0 {name=l20 lab=t1p}
C {sg13g2_pr/rppd.sym} 200 300 0 0 {name=RAP2 w=2e-6 l=2.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 270 0 0 {name=l21 lab=t1p}
C {lab_pin.sym} 200 330 0 0 {name=l22 lab=t2p}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RAP3 w=2e-6 l=0.998e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 0 {name=l23 lab=t2p}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=ap}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=RAN1 w=5e-6 l=0.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 0 {name=l25 lab=vcc}
C {lab_pin.sym} 600 330 0 0 {name=l26 lab=t1n}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RAN2 w=2e-6 l=2.004e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 0 {name=l27 lab=t1n}
C {lab_pin.sym} 800 330 0 0 {name=l28 lab=t2n}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RAN3 w=2e-6 l=0.998e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 270 0 0 {name=l29 lab=t2n}
C {lab_pin.sym} 1000 330 0 0 {name=l30 lab=an}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RV1 w=0.5e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l31 lab=vcc}
C {lab_pin.sym} 1200 330 0 0 {name=l32 lab=vcas}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=RV2 w=0.5e-6 l=6.1e-6 model=rppd body=vss spiceprefix=X b=4 m=1}
C {lab_pin.sym} 1400 270 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 1400 330 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 600 0 0 {name=QCN1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 20 570 0 0 {name=l35 lab=t1n}
C {lab_pin.sym} -20 600 0 0 {name=l36 lab=vcas}
C {lab_pin.sym} 20 630 0 0 {name=l37 lab=ec1n}
C {lab_pin.sym} 20 600 0 0 {name=l38 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 200 600 0 0 {name=QCN2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 220 570 0 0 {name=l39 lab=t2n}
C {lab_pin.sym} 180 600 0 0 {name=l40 lab=vcas}
C {lab_pin.sym} 220 630 0 0 {name=l41 lab=ec2n}
C {lab_pin.sym} 220 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 600 0 0 {name=QCP1 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 420 570 0 0 {name=l43 lab=t1p}
C {lab_pin.sym} 380 600 0 0 {name=l44 lab=vcas}
C {lab_pin.sym} 420 630 0 0 {name=l45 lab=ec1p}
C {lab_pin.sym} 420 600 0 0 {name=l46 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 600 0 0 {name=QCP2 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 620 570 0 0 {name=l47 lab=t2p}
C {lab_pin.sym} 580 600 0 0 {name=l48 lab=vcas}
C {lab_pin.sym} 620 630 0 0 {name=l49 lab=ec2p}
C {lab_pin.sym} 620 600 0 0 {name=l50 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 900 0 0 {name=QDN0 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 20 870 0 0 {name=l51 lab=ec1n}
C {lab_pin.sym} -20 900 0 0 {name=l52 lab=vb}
C {lab_pin.sym} 20 930 0 0 {name=l53 lab=edn0}
C {lab_pin.sym} 20 900 0 0 {name=l54 lab=vss}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=RDN0 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l55 lab=edn0}
C {lab_pin.sym} 200 930 0 0 {name=l56 lab=sdn0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MDN0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l57 lab=sdn0}
C {lab_pin.sym} 380 900 0 0 {name=l58 lab=code0}
C {lab_pin.sym} 420 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 420 900 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 900 0 0 {name=QDN1 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {lab_pin.sym} 620 870 0 0 {name=l61 lab=ec1n}
C {lab_pin.sym} 580 900 0 0 {name=l62 lab=vb}
C {lab_pin.sym} 620 930 0 0 {name=l63 lab=edn1}
C {lab_pin.sym} 620 900 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=RDN1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 800 870 0 0 {name=l65 lab=edn1}
C {lab_pin.sym} 800 930 0 0 {name=l66 lab=sdn1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MDN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l67 lab=sdn1}
C {lab_pin.sym} 980 900 0 0 {name=l68 lab=code1}
C {lab_pin.sym} 1020 930 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1200 900 0 0 {name=QDN2 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 1220 870 0 0 {name=l71 lab=ec1n}
C {lab_pin.sym} 1180 900 0 0 {name=l72 lab=vb}
C {lab_pin.sym} 1220 930 0 0 {name=l73 lab=edn2}
C {lab_pin.sym} 1220 900 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 900 0 0 {name=RDN2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1400 870 0 0 {name=l75 lab=edn2}
C {lab_pin.sym} 1400 930 0 0 {name=l76 lab=sdn2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MDN2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l77 lab=sdn2}
C {lab_pin.sym} 1580 900 0 0 {name=l78 lab=code2}
C {lab_pin.sym} 1620 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1620 900 0 0 {name=l80 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1800 900 0 0 {name=QDN3 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 1820 870 0 0 {name=l81 lab=ec2n}
C {lab_pin.sym} 1780 900 0 0 {name=l82 lab=vb}
C {lab_pin.sym} 1820 930 0 0 {name=l83 lab=edn3}
C {lab_pin.sym} 1820 900 0 0 {name=l84 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RDN3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l85 lab=edn3}
C {lab_pin.sym} 2000 930 0 0 {name=l86 lab=sdn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 900 0 0 {name=MDN3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l87 lab=sdn3}
C {lab_pin.sym} 2180 900 0 0 {name=l88 lab=code3}
C {lab_pin.sym} 2220 930 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2220 900 0 0 {name=l90 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2400 900 0 0 {name=QDN4 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {lab_pin.sym} 2420 870 0 0 {name=l91 lab=ec2n}
C {lab_pin.sym} 2380 900 0 0 {name=l92 lab=vb}
C {lab_pin.sym} 2420 930 0 0 {name=l93 lab=edn4}
C {lab_pin.sym} 2420 900 0 0 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 900 0 0 {name=RDN4 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2600 870 0 0 {name=l95 lab=edn4}
C {lab_pin.sym} 2600 930 0 0 {name=l96 lab=sdn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 900 0 0 {name=MDN4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l97 lab=sdn4}
C {lab_pin.sym} 2780 900 0 0 {name=l98 lab=code4}
C {lab_pin.sym} 2820 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2820 900 0 0 {name=l100 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3000 900 0 0 {name=QDN5 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 3020 870 0 0 {name=l101 lab=ec2n}
C {lab_pin.sym} 2980 900 0 0 {name=l102 lab=vb}
C {lab_pin.sym} 3020 930 0 0 {name=l103 lab=edn5}
C {lab_pin.sym} 3020 900 0 0 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 3200 900 0 0 {name=RDN5 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3200 870 0 0 {name=l105 lab=edn5}
C {lab_pin.sym} 3200 930 0 0 {name=l106 lab=sdn5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 900 0 0 {name=MDN5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 870 0 0 {name=l107 lab=sdn5}
C {lab_pin.sym} 3380 900 0 0 {name=l108 lab=code5}
C {lab_pin.sym} 3420 930 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 3420 900 0 0 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 1200 0 0 {name=QDP0 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=ec1p}
C {lab_pin.sym} -20 1200 0 0 {name=l112 lab=vb}
C {lab_pin.sym} 20 1230 0 0 {name=l113 lab=edp0}
C {lab_pin.sym} 20 1200 0 0 {name=l114 lab=vss}
C {sg13g2_pr/rppd.sym} 200 1200 0 0 {name=RDP0 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l115 lab=edp0}
C {lab_pin.sym} 200 1230 0 0 {name=l116 lab=sdp0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MDP0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l117 lab=sdp0}
C {lab_pin.sym} 380 1200 0 0 {name=l118 lab=cb0}
C {lab_pin.sym} 420 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l120 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 1200 0 0 {name=QDP1 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {lab_pin.sym} 620 1170 0 0 {name=l121 lab=ec1p}
C {lab_pin.sym} 580 1200 0 0 {name=l122 lab=vb}
C {lab_pin.sym} 620 1230 0 0 {name=l123 lab=edp1}
C {lab_pin.sym} 620 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RDP1 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 800 1170 0 0 {name=l125 lab=edp1}
C {lab_pin.sym} 800 1230 0 0 {name=l126 lab=sdp1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MDP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l127 lab=sdp1}
C {lab_pin.sym} 980 1200 0 0 {name=l128 lab=cb1}
C {lab_pin.sym} 1020 1230 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1200 1200 0 0 {name=QDP2 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 1220 1170 0 0 {name=l131 lab=ec1p}
C {lab_pin.sym} 1180 1200 0 0 {name=l132 lab=vb}
C {lab_pin.sym} 1220 1230 0 0 {name=l133 lab=edp2}
C {lab_pin.sym} 1220 1200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 1200 0 0 {name=RDP2 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1400 1170 0 0 {name=l135 lab=edp2}
C {lab_pin.sym} 1400 1230 0 0 {name=l136 lab=sdp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MDP2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l137 lab=sdp2}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=cb2}
C {lab_pin.sym} 1620 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1620 1200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1800 1200 0 0 {name=QDP3 model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 1820 1170 0 0 {name=l141 lab=ec2p}
C {lab_pin.sym} 1780 1200 0 0 {name=l142 lab=vb}
C {lab_pin.sym} 1820 1230 0 0 {name=l143 lab=edp3}
C {lab_pin.sym} 1820 1200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=RDP3 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l145 lab=edp3}
C {lab_pin.sym} 2000 1230 0 0 {name=l146 lab=sdp3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1200 0 0 {name=MDP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l147 lab=sdp3}
C {lab_pin.sym} 2180 1200 0 0 {name=l148 lab=cb3}
C {lab_pin.sym} 2220 1230 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 2220 1200 0 0 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2400 1200 0 0 {name=QDP4 model=npn13G2v spiceprefix=X Nx=2 El=1}
C {lab_pin.sym} 2420 1170 0 0 {name=l151 lab=ec2p}
C {lab_pin.sym} 2380 1200 0 0 {name=l152 lab=vb}
C {lab_pin.sym} 2420 1230 0 0 {name=l153 lab=edp4}
C {lab_pin.sym} 2420 1200 0 0 {name=l154 lab=vss}
C {sg13g2_pr/rppd.sym} 2600 1200 0 0 {name=RDP4 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 2600 1170 0 0 {name=l155 lab=edp4}
C {lab_pin.sym} 2600 1230 0 0 {name=l156 lab=sdp4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MDP4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l157 lab=sdp4}
C {lab_pin.sym} 2780 1200 0 0 {name=l158 lab=cb4}
C {lab_pin.sym} 2820 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2820 1200 0 0 {name=l160 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3000 1200 0 0 {name=QDP5 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 3020 1170 0 0 {name=l161 lab=ec2p}
C {lab_pin.sym} 2980 1200 0 0 {name=l162 lab=vb}
C {lab_pin.sym} 3020 1230 0 0 {name=l163 lab=edp5}
C {lab_pin.sym} 3020 1200 0 0 {name=l164 lab=vss}
C {sg13g2_pr/rppd.sym} 3200 1200 0 0 {name=RDP5 w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 3200 1170 0 0 {name=l165 lab=edp5}
C {lab_pin.sym} 3200 1230 0 0 {name=l166 lab=sdp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 1200 0 0 {name=MDP5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 0 {name=l167 lab=sdp5}
C {lab_pin.sym} 3380 1200 0 0 {name=l168 lab=cb5}
C {lab_pin.sym} 3420 1230 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 3420 1200 0 0 {name=l170 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 3600 1200 0 0 {name=QDPX model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 3620 1170 0 0 {name=l171 lab=ec1p}
C {lab_pin.sym} 3580 1200 0 0 {name=l172 lab=vb}
C {lab_pin.sym} 3620 1230 0 0 {name=l173 lab=edpx}
C {lab_pin.sym} 3620 1200 0 0 {name=l174 lab=vss}
C {sg13g2_pr/rppd.sym} 3800 1200 0 0 {name=RDPX w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 1170 0 0 {name=l175 lab=edpx}
C {lab_pin.sym} 3800 1230 0 0 {name=l176 lab=sdpx}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1200 0 0 {name=MDPX l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 0 {name=l177 lab=sdpx}
C {lab_pin.sym} 3980 1200 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 4020 1230 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 4020 1200 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l182 lab=code0}
C {lab_pin.sym} 20 1530 0 0 {name=l183 lab=cb0}
C {lab_pin.sym} 20 1500 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l185 lab=cb0}
C {lab_pin.sym} 180 1500 0 0 {name=l186 lab=code0}
C {lab_pin.sym} 220 1530 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 220 1500 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l190 lab=code1}
C {lab_pin.sym} 420 1530 0 0 {name=l191 lab=cb1}
C {lab_pin.sym} 420 1500 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l193 lab=cb1}
C {lab_pin.sym} 580 1500 0 0 {name=l194 lab=code1}
C {lab_pin.sym} 620 1530 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l198 lab=code2}
C {lab_pin.sym} 820 1530 0 0 {name=l199 lab=cb2}
C {lab_pin.sym} 820 1500 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l201 lab=cb2}
C {lab_pin.sym} 980 1500 0 0 {name=l202 lab=code2}
C {lab_pin.sym} 1020 1530 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1020 1500 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l206 lab=code3}
C {lab_pin.sym} 1220 1530 0 0 {name=l207 lab=cb3}
C {lab_pin.sym} 1220 1500 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 0 {name=l209 lab=cb3}
C {lab_pin.sym} 1380 1500 0 0 {name=l210 lab=code3}
C {lab_pin.sym} 1420 1530 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 1420 1500 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1500 0 0 {name=MIP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1580 1500 0 0 {name=l214 lab=code4}
C {lab_pin.sym} 1620 1530 0 0 {name=l215 lab=cb4}
C {lab_pin.sym} 1620 1500 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MIN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l217 lab=cb4}
C {lab_pin.sym} 1780 1500 0 0 {name=l218 lab=code4}
C {lab_pin.sym} 1820 1530 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MIP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 1980 1500 0 0 {name=l222 lab=code5}
C {lab_pin.sym} 2020 1530 0 0 {name=l223 lab=cb5}
C {lab_pin.sym} 2020 1500 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MIN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 0 {name=l225 lab=cb5}
C {lab_pin.sym} 2180 1500 0 0 {name=l226 lab=code5}
C {lab_pin.sym} 2220 1530 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 2220 1500 0 0 {name=l228 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1770 0 0 {name=l229 lab=bn}
C {lab_pin.sym} -20 1800 0 0 {name=l230 lab=ap}
C {lab_pin.sym} 20 1830 0 0 {name=l231 lab=ceb}
C {lab_pin.sym} 20 1800 0 0 {name=l232 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 1800 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1770 0 0 {name=l233 lab=bp}
C {lab_pin.sym} 180 1800 0 0 {name=l234 lab=an}
C {lab_pin.sym} 220 1830 0 0 {name=l235 lab=ceb}
C {lab_pin.sym} 220 1800 0 0 {name=l236 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 1800 0 0 {name=QTBA model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 420 1770 0 0 {name=l237 lab=ceb}
C {lab_pin.sym} 380 1800 0 0 {name=l238 lab=vb}
C {lab_pin.sym} 420 1830 0 0 {name=l239 lab=etb}
C {lab_pin.sym} 420 1800 0 0 {name=l240 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 550 1800 0 0 {name=QTBB model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 570 1770 0 0 {name=l377 lab=ceb}
C {lab_pin.sym} 530 1800 0 0 {name=l378 lab=vb}
C {lab_pin.sym} 570 1830 0 0 {name=l379 lab=etb}
C {lab_pin.sym} 570 1800 0 0 {name=l380 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 700 1800 0 0 {name=QTBC model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 720 1770 0 0 {name=l381 lab=ceb}
C {lab_pin.sym} 680 1800 0 0 {name=l382 lab=vb}
C {lab_pin.sym} 720 1830 0 0 {name=l383 lab=etb}
C {lab_pin.sym} 720 1800 0 0 {name=l384 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 850 1800 0 0 {name=QTBD model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 870 1770 0 0 {name=l385 lab=ceb}
C {lab_pin.sym} 830 1800 0 0 {name=l386 lab=vb}
C {lab_pin.sym} 870 1830 0 0 {name=l387 lab=etb}
C {lab_pin.sym} 870 1800 0 0 {name=l388 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=RTB w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=20}
C {lab_pin.sym} 600 1770 0 0 {name=l241 lab=etb}
C {lab_pin.sym} 600 1830 0 0 {name=l242 lab=vss}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=RLBP w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l243 lab=vcc}
C {lab_pin.sym} 800 1830 0 0 {name=l244 lab=bp}
C {sg13g2_pr/rppd.sym} 1000 1800 0 0 {name=RLBN w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1770 0 0 {name=l245 lab=vcc}
C {lab_pin.sym} 1000 1830 0 0 {name=l246 lab=bn}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=QEP model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1770 0 0 {name=l247 lab=vcc}
C {lab_pin.sym} 1180 1800 0 0 {name=l248 lab=bp}
C {lab_pin.sym} 1220 1830 0 0 {name=l249 lab=op}
C {lab_pin.sym} 1220 1800 0 0 {name=l250 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 1800 0 0 {name=QEN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1770 0 0 {name=l251 lab=vcc}
C {lab_pin.sym} 1380 1800 0 0 {name=l252 lab=bn}
C {lab_pin.sym} 1420 1830 0 0 {name=l253 lab=on}
C {lab_pin.sym} 1420 1800 0 0 {name=l254 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1600 1800 0 0 {name=QSPA model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 1620 1770 0 0 {name=l255 lab=op}
C {lab_pin.sym} 1580 1800 0 0 {name=l256 lab=vb}
C {lab_pin.sym} 1620 1830 0 0 {name=l257 lab=esp}
C {lab_pin.sym} 1620 1800 0 0 {name=l258 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1750 1800 0 0 {name=QSPB model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 1770 1770 0 0 {name=l389 lab=op}
C {lab_pin.sym} 1730 1800 0 0 {name=l390 lab=vb}
C {lab_pin.sym} 1770 1830 0 0 {name=l391 lab=esp}
C {lab_pin.sym} 1770 1800 0 0 {name=l392 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 1800 0 0 {name=RSP w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 1800 1770 0 0 {name=l259 lab=esp}
C {lab_pin.sym} 1800 1830 0 0 {name=l260 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2000 1800 0 0 {name=QSNA model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 2020 1770 0 0 {name=l261 lab=on}
C {lab_pin.sym} 1980 1800 0 0 {name=l262 lab=vb}
C {lab_pin.sym} 2020 1830 0 0 {name=l263 lab=esn}
C {lab_pin.sym} 2020 1800 0 0 {name=l264 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 2150 1800 0 0 {name=QSNB model=npn13G2v spiceprefix=X Nx=5 El=1}
C {lab_pin.sym} 2170 1770 0 0 {name=l393 lab=on}
C {lab_pin.sym} 2130 1800 0 0 {name=l394 lab=vb}
C {lab_pin.sym} 2170 1830 0 0 {name=l395 lab=esn}
C {lab_pin.sym} 2170 1800 0 0 {name=l396 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 1800 0 0 {name=RSN w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=10}
C {lab_pin.sym} 2200 1770 0 0 {name=l265 lab=esn}
C {lab_pin.sym} 2200 1830 0 0 {name=l266 lab=vss}
C {capa.sym} 0 2100 0 0 {name=CWAP value=5f m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l267 lab=ap}
C {lab_pin.sym} 0 2130 0 0 {name=l268 lab=vss}
C {capa.sym} 200 2100 0 0 {name=CWAN value=5f m=1}
C {lab_pin.sym} 200 2070 0 0 {name=l269 lab=an}
C {lab_pin.sym} 200 2130 0 0 {name=l270 lab=vss}
C {capa.sym} 400 2100 0 0 {name=CWCEA value=5f m=1}
C {lab_pin.sym} 400 2070 0 0 {name=l271 lab=cea}
C {lab_pin.sym} 400 2130 0 0 {name=l272 lab=vss}
C {capa.sym} 600 2100 0 0 {name=CWETA value=2f m=1}
C {lab_pin.sym} 600 2070 0 0 {name=l273 lab=eta}
C {lab_pin.sym} 600 2130 0 0 {name=l274 lab=vss}
C {capa.sym} 800 2100 0 0 {name=CWT1P value=3f m=1}
C {lab_pin.sym} 800 2070 0 0 {name=l275 lab=t1p}
C {lab_pin.sym} 800 2130 0 0 {name=l276 lab=vss}
C {capa.sym} 1000 2100 0 0 {name=CWT2P value=3f m=1}
C {lab_pin.sym} 1000 2070 0 0 {name=l277 lab=t2p}
C {lab_pin.sym} 1000 2130 0 0 {name=l278 lab=vss}
C {capa.sym} 1200 2100 0 0 {name=CWT1N value=3f m=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l279 lab=t1n}
C {lab_pin.sym} 1200 2130 0 0 {name=l280 lab=vss}
C {capa.sym} 1400 2100 0 0 {name=CWT2N value=3f m=1}
C {lab_pin.sym} 1400 2070 0 0 {name=l281 lab=t2n}
C {lab_pin.sym} 1400 2130 0 0 {name=l282 lab=vss}
C {capa.sym} 1600 2100 0 0 {name=CWVCAS value=5f m=1}
C {lab_pin.sym} 1600 2070 0 0 {name=l283 lab=vcas}
C {lab_pin.sym} 1600 2130 0 0 {name=l284 lab=vss}
C {capa.sym} 1800 2100 0 0 {name=CWE1N value=5f m=1}
C {lab_pin.sym} 1800 2070 0 0 {name=l285 lab=ec1n}
C {lab_pin.sym} 1800 2130 0 0 {name=l286 lab=vss}
C {capa.sym} 2000 2100 0 0 {name=CWE2N value=5f m=1}
C {lab_pin.sym} 2000 2070 0 0 {name=l287 lab=ec2n}
C {lab_pin.sym} 2000 2130 0 0 {name=l288 lab=vss}
C {capa.sym} 2200 2100 0 0 {name=CWE1P value=5f m=1}
C {lab_pin.sym} 2200 2070 0 0 {name=l289 lab=ec1p}
C {lab_pin.sym} 2200 2130 0 0 {name=l290 lab=vss}
C {capa.sym} 2400 2100 0 0 {name=CWE2P value=5f m=1}
C {lab_pin.sym} 2400 2070 0 0 {name=l291 lab=ec2p}
C {lab_pin.sym} 2400 2130 0 0 {name=l292 lab=vss}
C {capa.sym} 2600 2100 0 0 {name=CWCEB value=5f m=1}
C {lab_pin.sym} 2600 2070 0 0 {name=l293 lab=ceb}
C {lab_pin.sym} 2600 2130 0 0 {name=l294 lab=vss}
C {capa.sym} 2800 2100 0 0 {name=CWETB value=2f m=1}
C {lab_pin.sym} 2800 2070 0 0 {name=l295 lab=etb}
C {lab_pin.sym} 2800 2130 0 0 {name=l296 lab=vss}
C {capa.sym} 3000 2100 0 0 {name=CWBP value=5f m=1}
C {lab_pin.sym} 3000 2070 0 0 {name=l297 lab=bp}
C {lab_pin.sym} 3000 2130 0 0 {name=l298 lab=vss}
C {capa.sym} 3200 2100 0 0 {name=CWBN value=5f m=1}
C {lab_pin.sym} 3200 2070 0 0 {name=l299 lab=bn}
C {lab_pin.sym} 3200 2130 0 0 {name=l300 lab=vss}
C {capa.sym} 3400 2100 0 0 {name=CWOP value=10f m=1}
C {lab_pin.sym} 3400 2070 0 0 {name=l301 lab=op}
C {lab_pin.sym} 3400 2130 0 0 {name=l302 lab=vss}
C {capa.sym} 3600 2100 0 0 {name=CWON value=10f m=1}
C {lab_pin.sym} 3600 2070 0 0 {name=l303 lab=on}
C {lab_pin.sym} 3600 2130 0 0 {name=l304 lab=vss}
C {capa.sym} 3800 2100 0 0 {name=CWESP value=2f m=1}
C {lab_pin.sym} 3800 2070 0 0 {name=l305 lab=esp}
C {lab_pin.sym} 3800 2130 0 0 {name=l306 lab=vss}
C {capa.sym} 4000 2100 0 0 {name=CWESN value=2f m=1}
C {lab_pin.sym} 4000 2070 0 0 {name=l307 lab=esn}
C {lab_pin.sym} 4000 2130 0 0 {name=l308 lab=vss}
C {capa.sym} 0 2400 0 0 {name=CWCB0 value=2f m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l309 lab=cb0}
C {lab_pin.sym} 0 2430 0 0 {name=l310 lab=vss}
C {capa.sym} 200 2400 0 0 {name=CWCB1 value=2f m=1}
C {lab_pin.sym} 200 2370 0 0 {name=l311 lab=cb1}
C {lab_pin.sym} 200 2430 0 0 {name=l312 lab=vss}
C {capa.sym} 400 2400 0 0 {name=CWCB2 value=2f m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l313 lab=cb2}
C {lab_pin.sym} 400 2430 0 0 {name=l314 lab=vss}
C {capa.sym} 600 2400 0 0 {name=CWCB3 value=2f m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l315 lab=cb3}
C {lab_pin.sym} 600 2430 0 0 {name=l316 lab=vss}
C {capa.sym} 800 2400 0 0 {name=CWCB4 value=2f m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l317 lab=cb4}
C {lab_pin.sym} 800 2430 0 0 {name=l318 lab=vss}
C {capa.sym} 1000 2400 0 0 {name=CWCB5 value=2f m=1}
C {lab_pin.sym} 1000 2370 0 0 {name=l319 lab=cb5}
C {lab_pin.sym} 1000 2430 0 0 {name=l320 lab=vss}
C {capa.sym} 1200 2400 0 0 {name=CWEDN0 value=1f m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l321 lab=edn0}
C {lab_pin.sym} 1200 2430 0 0 {name=l322 lab=vss}
C {capa.sym} 1400 2400 0 0 {name=CWEDN1 value=1f m=1}
C {lab_pin.sym} 1400 2370 0 0 {name=l323 lab=edn1}
C {lab_pin.sym} 1400 2430 0 0 {name=l324 lab=vss}
C {capa.sym} 1600 2400 0 0 {name=CWEDN2 value=1f m=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l325 lab=edn2}
C {lab_pin.sym} 1600 2430 0 0 {name=l326 lab=vss}
C {capa.sym} 1800 2400 0 0 {name=CWEDN3 value=1f m=1}
C {lab_pin.sym} 1800 2370 0 0 {name=l327 lab=edn3}
C {lab_pin.sym} 1800 2430 0 0 {name=l328 lab=vss}
C {capa.sym} 2000 2400 0 0 {name=CWEDN4 value=1f m=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l329 lab=edn4}
C {lab_pin.sym} 2000 2430 0 0 {name=l330 lab=vss}
C {capa.sym} 2200 2400 0 0 {name=CWEDN5 value=1f m=1}
C {lab_pin.sym} 2200 2370 0 0 {name=l331 lab=edn5}
C {lab_pin.sym} 2200 2430 0 0 {name=l332 lab=vss}
C {capa.sym} 2400 2400 0 0 {name=CWEDP0 value=1f m=1}
C {lab_pin.sym} 2400 2370 0 0 {name=l333 lab=edp0}
C {lab_pin.sym} 2400 2430 0 0 {name=l334 lab=vss}
C {capa.sym} 2600 2400 0 0 {name=CWEDP1 value=1f m=1}
C {lab_pin.sym} 2600 2370 0 0 {name=l335 lab=edp1}
C {lab_pin.sym} 2600 2430 0 0 {name=l336 lab=vss}
C {capa.sym} 2800 2400 0 0 {name=CWEDP2 value=1f m=1}
C {lab_pin.sym} 2800 2370 0 0 {name=l337 lab=edp2}
C {lab_pin.sym} 2800 2430 0 0 {name=l338 lab=vss}
C {capa.sym} 3000 2400 0 0 {name=CWEDP3 value=1f m=1}
C {lab_pin.sym} 3000 2370 0 0 {name=l339 lab=edp3}
C {lab_pin.sym} 3000 2430 0 0 {name=l340 lab=vss}
C {capa.sym} 3200 2400 0 0 {name=CWEDP4 value=1f m=1}
C {lab_pin.sym} 3200 2370 0 0 {name=l341 lab=edp4}
C {lab_pin.sym} 3200 2430 0 0 {name=l342 lab=vss}
C {capa.sym} 3400 2400 0 0 {name=CWEDP5 value=1f m=1}
C {lab_pin.sym} 3400 2370 0 0 {name=l343 lab=edp5}
C {lab_pin.sym} 3400 2430 0 0 {name=l344 lab=vss}
C {capa.sym} 3600 2400 0 0 {name=CWEDPX value=1f m=1}
C {lab_pin.sym} 3600 2370 0 0 {name=l345 lab=edpx}
C {lab_pin.sym} 3600 2430 0 0 {name=l346 lab=vss}
C {capa.sym} 0 2700 0 0 {name=CWSDN0 value=1f m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l347 lab=sdn0}
C {lab_pin.sym} 0 2730 0 0 {name=l348 lab=vss}
C {capa.sym} 200 2700 0 0 {name=CWSDN1 value=1f m=1}
C {lab_pin.sym} 200 2670 0 0 {name=l349 lab=sdn1}
C {lab_pin.sym} 200 2730 0 0 {name=l350 lab=vss}
C {capa.sym} 400 2700 0 0 {name=CWSDN2 value=1f m=1}
C {lab_pin.sym} 400 2670 0 0 {name=l351 lab=sdn2}
C {lab_pin.sym} 400 2730 0 0 {name=l352 lab=vss}
C {capa.sym} 600 2700 0 0 {name=CWSDN3 value=1f m=1}
C {lab_pin.sym} 600 2670 0 0 {name=l353 lab=sdn3}
C {lab_pin.sym} 600 2730 0 0 {name=l354 lab=vss}
C {capa.sym} 800 2700 0 0 {name=CWSDN4 value=1f m=1}
C {lab_pin.sym} 800 2670 0 0 {name=l355 lab=sdn4}
C {lab_pin.sym} 800 2730 0 0 {name=l356 lab=vss}
C {capa.sym} 1000 2700 0 0 {name=CWSDN5 value=1f m=1}
C {lab_pin.sym} 1000 2670 0 0 {name=l357 lab=sdn5}
C {lab_pin.sym} 1000 2730 0 0 {name=l358 lab=vss}
C {capa.sym} 1200 2700 0 0 {name=CWSDP0 value=1f m=1}
C {lab_pin.sym} 1200 2670 0 0 {name=l359 lab=sdp0}
C {lab_pin.sym} 1200 2730 0 0 {name=l360 lab=vss}
C {capa.sym} 1400 2700 0 0 {name=CWSDP1 value=1f m=1}
C {lab_pin.sym} 1400 2670 0 0 {name=l361 lab=sdp1}
C {lab_pin.sym} 1400 2730 0 0 {name=l362 lab=vss}
C {capa.sym} 1600 2700 0 0 {name=CWSDP2 value=1f m=1}
C {lab_pin.sym} 1600 2670 0 0 {name=l363 lab=sdp2}
C {lab_pin.sym} 1600 2730 0 0 {name=l364 lab=vss}
C {capa.sym} 1800 2700 0 0 {name=CWSDP3 value=1f m=1}
C {lab_pin.sym} 1800 2670 0 0 {name=l365 lab=sdp3}
C {lab_pin.sym} 1800 2730 0 0 {name=l366 lab=vss}
C {capa.sym} 2000 2700 0 0 {name=CWSDP4 value=1f m=1}
C {lab_pin.sym} 2000 2670 0 0 {name=l367 lab=sdp4}
C {lab_pin.sym} 2000 2730 0 0 {name=l368 lab=vss}
C {capa.sym} 2200 2700 0 0 {name=CWSDP5 value=1f m=1}
C {lab_pin.sym} 2200 2670 0 0 {name=l369 lab=sdp5}
C {lab_pin.sym} 2200 2730 0 0 {name=l370 lab=vss}
C {capa.sym} 2400 2700 0 0 {name=CWSDPX value=1f m=1}
C {lab_pin.sym} 2400 2670 0 0 {name=l371 lab=sdpx}
C {lab_pin.sym} 2400 2730 0 0 {name=l372 lab=vss}
