v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_mux2 - HBT CML 2:1 selector: y = a while sp > sn, y = b otherwise. Ports ap an bp bn sp sn yp yn vb vcc vss.
Topology: data pairs Q1 Q2 (ap an) and Q3 Q4 (bp bn) on top, L1, sharing rppd loads R1 R2; select pair Q5 Q6 (sp sn, L2) below; tail Q7 (npn13G2v Nx=8) on vb over its own emitter rppd RE (250 ohm),
eight tail units of docs/architecture.md, as in cml_latch: no local line (docs/failures/cml-latch-vbl-slow-start.md; the former line: docs/failures/cml-mux2-tail-vbc.md).
Operating point (benches/cml_mux2_tran.py, schematic netlists, rerun at the four corners with this cell: the selector of cml_ser2, selected by the real cml_div2 through two cml_buf (benches/cml_mux2_front.py), a and b from the real input latches of cml_ser2,
2.5 Gb/s out into a retiming capture latch and 5 fF; the tails on the bench's two 50 uA bias stand-ins), tt / ss_hot / ss_cold / ff_cold:
  cell 0.4 mA (the tail; cml_latch's bench, the same tail, gives 400 to 405 uA; this bench measures no current). Output L1: high vcc, low vcc - 0.30 V: swing 304 / 332 / 329 / 277 mV.
  select-to-output delay 15.9 / 20.2 / 18.0 / 13.0 ps (a, rising select) and 15.3 / 19.6 / 17.3 / 12.5 ps (b), from the select crossing at the cell's pins; 0 errors over 94 bits at each.
  Select levels from cml_div2's buffer: high 1.642 / 1.560 / 1.483 / 1.758 V, low 1.320 / 1.214 / 1.134 / 1.464 V.
  VCE over the run against the rating: data pairs, npn13G2: 0.33-0.90 / 0.22-0.86 / 0.35-0.94 / 0.39-0.90 V, rating 1.4 V; select pair 0.81-1.15 / 0.77-1.14 / 0.84-1.18 / 0.83-1.13 V;
  tail Q7, npn13G2v: 0.63-0.70 / 0.58-0.66 / 0.43-0.50 / 0.75-0.82 V, rating 2.2 V.
  Inner forward VBC (VBIC's vbc, benches/hbtjunction.py, the four selectors) against docs/architecture.md's limits: data pairs 0.382 / 0.426 / 0.421 / 0.337 V against 0.55 / 0.37 / 0.58 / 0.63 V (over at ss_hot by 56 mV, as before this change:
  signoff/pending, inner_vbc_cells); select pairs 0.078 / 0.080 / 0.086 / 0.070 V; tail 0.198 / 0.184 / 0.439 / 0.099 V against the tail-unit limit 0.57 / 0.45 / 0.62 / 0.61 V (terminal VBC at most 0.13 / 0.11 / 0.37 / 0.03 V).
  CPU per run 506 / 680 / 499 / 529 s.
Sizes:
  Q1-Q6 npn13G2 Nx=1: 0.4 mA in one 0.07 x 0.9 um emitter, 3 mA rating; smallest load on the output, 20 ps delay or less against a 400 ps bit.
  Q7 npn13G2v Nx=8 El=1 over RE (rppd w 0.5 um, l 3.62 um, m 8: eight 2 kohm units, 250 ohm): 8 x 50 uA; 50 uA per 1 um emitter, 0.5 mA/um rating.
  R1 R2 rppd w 1 um l 2.63 um, 750 ohm with heads: 0.4 mA x 750 ohm = 300 mV, the L1 swing.
  Wire estimates, plain capacitors: 2 fF on yp yn and ec, 1 fF on the pair emitters ea eb and on es; the wires between cells are counted by the level above.} -400 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=an}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=bp}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=bn}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=sp}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=sn}
C {opin.sym} -300 -500 0 0 {name=p7 lab=yp}
C {opin.sym} -300 -470 0 0 {name=p8 lab=yn}
C {ipin.sym} -400 -320 0 0 {name=p9 lab=vb}
C {iopin.sym} -300 -440 0 0 {name=p10 lab=vcc}
C {iopin.sym} -300 -410 0 0 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=yp}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=1e-6 l=2.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l3 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l4 lab=yn}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=yn}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=ap}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=ea}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=yp}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=an}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=ea}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=yn}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=eb}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l17 lab=yp}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=bn}
C {lab_pin.sym} 620 30 0 0 {name=l19 lab=eb}
C {lab_pin.sym} 620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 200 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 120 170 0 0 {name=l21 lab=ea}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=sp}
C {lab_pin.sym} 120 230 0 0 {name=l23 lab=ec}
C {lab_pin.sym} 120 200 0 0 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 200 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=eb}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 520 230 0 0 {name=l27 lab=ec}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 300 400 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=ec}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=es}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=vss}
C {capa.sym} 800 -200 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l35 lab=yp}
C {lab_pin.sym} 800 -170 0 0 {name=l36 lab=vss}
C {capa.sym} 900 -200 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l37 lab=yn}
C {lab_pin.sym} 900 -170 0 0 {name=l38 lab=vss}
C {capa.sym} 800 0 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l39 lab=ea}
C {lab_pin.sym} 800 30 0 0 {name=l40 lab=vss}
C {capa.sym} 900 0 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l41 lab=eb}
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
