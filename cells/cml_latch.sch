v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_latch - HBT CML D-latch, transparent while ckp > ckn, holds otherwise. Ports dp dn ckp ckn qp qn vb vcc vss.
Topology: data pair Q1 Q2 (dp dn, L1) and cross-coupled hold pair Q3 Q4 on top, clock pair Q5 Q6 (ckp ckn, L2) below, tail Q7 (npn13G2v Nx=8) on vb over its own emitter rppd RE (250 ohm), rppd loads R1 R2 to vcc:
the tail is eight tail units of docs/architecture.md (a unit on vb over 2 kohm carries 50 uA, as bias_gen's reference), so it follows vb with no local line of its own (docs/failures/cml-latch-vbl-slow-start.md).
Operating point (benches/cml_latch_tran.py, schematic netlists, rerun at the four corners with this cell: master-slave flip-flop at 2.5 GHz, 2.5 Gb/s, clocked through a real cml_buf that drives ten latch clock pairs and 30 fF a side; next latch and 5 fF on each output; the tails on the bench's 50 uA bias stand-in, benches/cmlbench.py; 24 random bits then 16 ones, 16 zeros), tt / ss_hot / ss_cold / ff_cold:
  cell supply 403 / 401 / 400 / 405 uA, all of it the tail (0.49 to 0.51 mA with the former local bias branch); tail emitter 0.100 / 0.110 / 0.108 / 0.091 V. Output L1: high vcc (within 3 mV), low vcc - 0.30 V: swing 302 / 332 / 327 / 275 mV (rppd spread).
  clock-to-q 17.5 / 22.2 / 19.9 / 14.4 ps, d-to-q 13.3 / 16.3 / 15.3 / 11.0 ps, from the clock crossing at the latch pins; clock at the pins from the buffer, high 1.646 / 1.564 / 1.488 / 1.761 V, low 1.334 / 1.226 / 1.151 / 1.476 V; 0 errors over 57 bits at each.
  VCE over the run against the rating: data and hold pairs, npn13G2: 0.35-0.91 / 0.24-0.87 / 0.37-0.95 / 0.40-0.92 V, rating 1.4 V; clock pair 0.81-1.12 / 0.75-1.11 / 0.84-1.16 / 0.82-1.11 V; tail Q7, npn13G2v: 0.64-0.71 / 0.60-0.67 / 0.44-0.51 / 0.76-0.82 V, rating 2.2 V.
  Inner forward VBC (VBIC's vbc, benches/hbtjunction.py, every cml_latch of the deck) against docs/architecture.md's limits: data pairs 0.389 / 0.424 / 0.421 / 0.352 V and hold pairs 0.386 / 0.422 / 0.418 / 0.350 V against 0.55 / 0.37 / 0.58 / 0.63 V (over at ss_hot by 54 and 52 mV, as before this change: signoff/pending, inner_vbc_cells); clock pairs 0.141 / 0.130 / 0.142 / 0.144 V; tail 0.195 / 0.174 / 0.435 / 0.098 V against the tail-unit limit 0.57 / 0.45 / 0.62 / 0.61 V. At the terminals the tail's VBC is at most 0.12 / 0.10 / 0.36 / 0.03 V (0.44 V at ss_cold was over the former 0.4 V terminal rule: docs/failures/cml-latch-tail-vbc.md).
  CPU per run 103 / 100 / 72 / 71 s.
Sizes:
  Q1-Q6 npn13G2 Nx=1: 0.4 mA in one 0.07 x 0.9 um emitter, 3 mA rating; the smallest device keeps the load small: 17.5 ps clock-to-q at tt, 22 ps at ss_hot, against 100 ps between phases.
  Q7 npn13G2v Nx=8 El=1 over RE: 8 x 50 uA = 0.4 mA; 50 uA per 1 um emitter, 0.5 mA/um rating. Nx=8 carries the current of eight Nx=1 units within 0.13 % (ngspice operating point); Nx is what the symbol's LVS line writes as m.
  RE rppd w 0.5 um, l 3.62 um, m 8: eight 2 kohm units (bias_gen's and cml_buf's unit, heads included) in parallel, 250 ohm, 0.1 V at 0.4 mA.
  R1 R2 rppd w 1 um l 2.63 um, 750 ohm with heads, 746 ohm tt: 0.4 mA x 750 ohm = 300 mV, the L1 swing; 0.4 mA in 1 um width, 1.2 mA/um rating.
  Wire estimates, plain capacitors: 2 fF on qp qn and ec, 1 fF on the pair emitters et eh and on es. The wires between cells are counted by the level above (spice/retime_taps.spice, spice/cml_ser2.spice).
The line it sits on carries its tail's base current (0.4 mA / beta) and, through Q7's base-collector capacitance, the clock-rate kicks of the tail's collector that the former local line's 150 fF held: bias_gen's AC and operating-point benches count 8 units a latch.} -400 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=dp}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=ckp}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=ckn}
C {opin.sym} -300 -500 0 0 {name=p5 lab=qp}
C {opin.sym} -300 -470 0 0 {name=p6 lab=qn}
C {ipin.sym} -400 -380 0 0 {name=p7 lab=vb}
C {iopin.sym} -300 -440 0 0 {name=p8 lab=vcc}
C {iopin.sym} -300 -410 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=qp}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=qn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=qn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=dp}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=et}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=qp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=et}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=qn}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=qp}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=eh}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=qp}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=qn}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=eh}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l21 lab=et}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=ckp}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=ec}
C {lab_pin.sym} 120 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=eh}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=ckn}
C {lab_pin.sym} 520 230 0 0 {name=l27 lab=ec}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 400 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=ec}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=es}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=vss}
C {capa.sym} 800 -200 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l35 lab=qp}
C {lab_pin.sym} 800 -170 0 0 {name=l36 lab=vss}
C {capa.sym} 900 -200 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l37 lab=qn}
C {lab_pin.sym} 900 -170 0 0 {name=l38 lab=vss}
C {capa.sym} 800 0 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l39 lab=et}
C {lab_pin.sym} 800 30 0 0 {name=l40 lab=vss}
C {capa.sym} 900 0 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l41 lab=eh}
C {lab_pin.sym} 900 30 0 0 {name=l42 lab=vss}
C {capa.sym} 800 200 0 0 {name=C5 value=2f m=1}
C {lab_pin.sym} 800 170 0 0 {name=l43 lab=ec}
C {lab_pin.sym} 800 230 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=RE w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 320 570 0 0 {name=le1 lab=es}
C {lab_pin.sym} 320 630 0 0 {name=le2 lab=vss}
C {capa.sym} 800 400 0 0 {name=C6 value=1f m=1}
C {lab_pin.sym} 800 370 0 0 {name=le3 lab=es}
C {lab_pin.sym} 800 430 0 0 {name=le4 lab=vss}
