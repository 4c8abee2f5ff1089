v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_buf - HBT CML clock buffer, L2 or L1 in, L2 out. Ports ip in op on vb vcc vss.
Topology: one differential pair Q1 Q2 (npn13G2v) with rppd loads R1 R2 on a 16-unit tail Q3A Q3B, then npn13G2 emitter followers Q4 Q5 on 15-unit npn13G2v tails Q6A Q6B and Q7A Q7B.
Operating point (benches/cml_buf_tran.py on this schematic and those of bias_gen, clk_in, dcc_corr, cml_latch and carve_mux4, rerun at the four corners with the present bias_gen: a 2.5 GHz clock through clk_in and dcc_corr at code 32, as clk_tree is driven; role retime = ten cml_latch clock inputs and 13 fF per side, role carve = the I inputs of three carve_mux4 and 11 fF per side (clk_tree's wire estimates); figures tt / ss_cold (2.375 V, 0 C) / ff_cold (2.625 V, 0 C) / ss_hot (2.375 V, 100 C)):
  pair 0.8 mA, followers 0.75 mA each; supply of one buffer 2.32 / 2.32 / 2.31 / 2.35 mA (2.26 to 2.27 mA with the former bias_gen).
  retime: output high 1.642 / 1.483 / 1.758 / 1.560 V, low 1.323 / 1.137 / 1.470 / 1.208 V, swing 319 / 345 / 288 / 352 mV; delay from the buffer's input crossing, rising 13.4 / 15.3 / 10.8 / 17.1 ps, falling 13.0 / 14.9 / 10.5 / 16.7 ps; 20-80 % edges of op, rise 28.8 / 32.8 / 22.8 / 38.5 ps, fall 26.9 / 31.4 / 22.0 / 32.9 ps; duty 49.91 / 49.91 / 49.90 / 49.94 % for 50 % in.
  carve: output high 1.635 / 1.476 / 1.751 / 1.552 V, low 1.317 / 1.128 / 1.465 / 1.200 V, swing 318 / 347 / 287 / 352 mV; delay from the buffer's input crossing, rising 11.3 / 12.9 / 9.2 / 14.2 ps, falling 11.3 / 13.0 / 9.2 / 14.3 ps; 20-80 % edges of op, rise 26.9 / 30.7 / 21.1 / 36.0 ps, fall 20.5 / 24.2 / 16.7 / 25.2 ps; duty 50.00 / 50.02 / 49.97 / 50.06 % for 50 % in.
  VCE over the measured cycles (lowest-highest, both roles), tt / ss_cold / ff_cold / ss_hot, against the rating:
  pair Q1 Q2, npn13G2v: 1.31-1.76 / 1.33-1.84 / 1.37-1.78 / 1.18-1.66 V (retime and carve alike), rating 2.2 V; VBC reverse on an L2 input, at most -0.48 / -0.46 / -0.53 / -0.40 V.
  pair tail Q3A Q3B, npn13G2v: 0.62-0.74 / 0.41-0.54 / 0.74-0.85 / 0.58-0.70 V, rating 2.2 V; forward VBC at most 0.14 / 0.39 / 0.04 / 0.12 V (both roles), limit 0.4 V.
  followers Q4 Q5, npn13G2: 0.86-1.18 / 0.89-1.24 / 0.87-1.16 / 0.81-1.17 V (retime), 0.86-1.18 / 0.90-1.25 / 0.87-1.16 / 0.82-1.18 V (carve), rating 1.4 V; VBC at most 0.01 / 0.01 / 0.01 / 0.00 V.
  follower tails, npn13G2v: 1.22-1.54 / 1.02-1.37 / 1.37-1.67 / 1.09-1.45 V, rating 2.2 V.
  In the whole clock path (benches/clk_tree_tran.py, five buffers into retime_taps, three carve_mux4 and cml_div2): largest forward VBC of any buffer's tail 0.386 V at ss_cold (0.382 V with the former bias_gen; the largest of all, 0.49 V, is bias_gen's idle start-up sense device, docs/failures/bias-startup-sense-vbc.md). On an L1 input (cml_div2) the pair's VBC is forward: 0.328 / 0.355 / 0.297 V tt / ss_cold / ff_cold (0.4 V limit), its tail's -0.667 / -0.453 / -0.775 V; the divider divides from both start states, 41.8 / 48.4 / 33.1 ps clock to output, 3.34 / 3.31 / 3.36 mA in all (the delays and currents as benches/cml_div2_tran.py gives them with the present netlists; the VBC figures from a copy of that bench with probes added on this cell, into four cml_ser2 and a latch, run before the present bias_gen and not rerun; ss_hot not run).
Sizes:
  Q1 Q2 npn13G2v Nx=1 El=2.5: an npn13G2 pair would see about 1.75 V of VCE on an L2 input, over its 1.4 V; 0.8 mA in 2.5 um of emitter, 1.25 mA rating; one pair, so that L1 also fits (cml_div2).
  Q3A Q3B npn13G2v Nx=8 El=1 each (16 units; the kit's npn13G2V takes Nx 1 to 8) over R3, the 2 kohm unit with m=16: 16 x 50 uA = 0.8 mA. Nx=8 carries 0.25 % less per unit than eight single units (ngspice, unit bias, every corner).
  R1 R2 rppd w 2 um l 2.62 um, 375 ohm with heads: 0.8 mA x 375 ohm = 300 mV swing; 0.4 mA per um of width, 1.2 mA/um rating. 0.8 mA rather than 1 mA saves 0.2 mA a buffer and lowers the pair's VBE, which raises the tail's collector.
  Q4 Q5 npn13G2 Nx=1 at 0.75 mA, 3 mA rating. Q6A Q6B and Q7A Q7B, Nx=8 and Nx=7 (15 units) over R4 R5 (2 kohm unit, m=15): 0.75 mA, so that the falling edge, driven by the tail alone, discharges ten latch clock inputs and 13 fF in 27 ps (20-80 %) at tt (in the whole tree, where retime_taps adds its own 25 fF a pin, 32.2 ps on I and 35.2 ps on Q with twelve latches: benches/clk_tree_tran.py, tt); 1.5 mA followers gave 23.5 ps into ten latches and 30 fF (the former bench) for 1.5 mA more a buffer. At 0.75 mA L2 sits about 25 mV higher than with 1.5 mA followers, which keeps the next stage's tail out of soft saturation at ss_cold (docs/failures/cml-buf-tail-vbc.md).
  Wire estimates, plain capacitors: 3 fF on xp xn op on and 2 fF on ec es esp esn, the cell's own wiring; the routes to the loads are counted in clk_tree.} -400 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=in}
C {opin.sym} -300 -500 0 0 {name=p3 lab=op}
C {opin.sym} -300 -470 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vb}
C {iopin.sym} -300 -440 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -410 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=2e-6 l=2.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=xp}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=2e-6 l=2.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=xn}
C {sg13g2_pr/npn13G2v.sym} 0 0 0 0 {name=Q1 model=npn13G2v spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=xn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ip}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=ec}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 200 0 0 0 {name=Q2 model=npn13G2v spiceprefix=X Nx=1 El=2.5}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=xp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=ec}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 100 200 0 0 {name=Q3A model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=ec}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=es}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 250 200 0 0 {name=Q3B model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 270 170 0 0 {name=l55 lab=ec}
C {lab_pin.sym} 230 200 0 0 {name=l56 lab=vb}
C {lab_pin.sym} 270 230 0 0 {name=l57 lab=es}
C {lab_pin.sym} 270 200 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 120 400 0 0 {name=R3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=16}
C {lab_pin.sym} 120 370 0 0 {name=l17 lab=es}
C {lab_pin.sym} 120 430 0 0 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 -100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -130 0 0 {name=l19 lab=vcc}
C {lab_pin.sym} 380 -100 0 0 {name=l20 lab=xp}
C {lab_pin.sym} 420 -70 0 0 {name=l21 lab=op}
C {lab_pin.sym} 420 -100 0 0 {name=l22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -130 0 0 {name=l23 lab=vcc}
C {lab_pin.sym} 580 -100 0 0 {name=l24 lab=xn}
C {lab_pin.sym} 620 -70 0 0 {name=l25 lab=on}
C {lab_pin.sym} 620 -100 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 400 200 0 0 {name=Q6A model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=op}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=esp}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 500 300 0 0 {name=Q6B model=npn13G2v spiceprefix=X Nx=7 El=1}
C {lab_pin.sym} 520 270 0 0 {name=l59 lab=op}
C {lab_pin.sym} 480 300 0 0 {name=l60 lab=vb}
C {lab_pin.sym} 520 330 0 0 {name=l61 lab=esp}
C {lab_pin.sym} 520 300 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R4 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=15}
C {lab_pin.sym} 420 370 0 0 {name=l31 lab=esp}
C {lab_pin.sym} 420 430 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 200 0 0 {name=Q7A model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=on}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=esn}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 700 300 0 0 {name=Q7B model=npn13G2v spiceprefix=X Nx=7 El=1}
C {lab_pin.sym} 720 270 0 0 {name=l65 lab=on}
C {lab_pin.sym} 680 300 0 0 {name=l66 lab=vb}
C {lab_pin.sym} 720 330 0 0 {name=l67 lab=esn}
C {lab_pin.sym} 720 300 0 0 {name=l68 lab=vss}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=R5 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=15}
C {lab_pin.sym} 620 370 0 0 {name=l37 lab=esn}
C {lab_pin.sym} 620 430 0 0 {name=l38 lab=vss}
C {capa.sym} 800 -200 0 0 {name=C1 value=3f m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l39 lab=xp}
C {lab_pin.sym} 800 -170 0 0 {name=l40 lab=vss}
C {capa.sym} 900 -200 0 0 {name=C2 value=3f m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l41 lab=xn}
C {lab_pin.sym} 900 -170 0 0 {name=l42 lab=vss}
C {capa.sym} 800 0 0 0 {name=C3 value=3f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l43 lab=op}
C {lab_pin.sym} 800 30 0 0 {name=l44 lab=vss}
C {capa.sym} 900 0 0 0 {name=C4 value=3f m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l45 lab=on}
C {lab_pin.sym} 900 30 0 0 {name=l46 lab=vss}
C {capa.sym} 800 200 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 800 170 0 0 {name=l47 lab=ec}
C {lab_pin.sym} 800 230 0 0 {name=l48 lab=vss}
C {capa.sym} 900 200 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 900 170 0 0 {name=l49 lab=es}
C {lab_pin.sym} 900 230 0 0 {name=l50 lab=vss}
C {capa.sym} 1000 200 0 0 {name=C7 value=2f m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l51 lab=esp}
C {lab_pin.sym} 1000 230 0 0 {name=l52 lab=vss}
C {capa.sym} 1100 200 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l53 lab=esn}
C {lab_pin.sym} 1100 230 0 0 {name=l54 lab=vss}
