v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_mux2 - HBT CML 2:1 selector: y = a while sp > sn, y = b otherwise. Ports ap an bp bn sp sn yp yn vb vcc vss.
Topology: data pairs Q1 Q2 (ap an) and Q3 Q4 (bp bn) on top, L1, sharing rppd loads R1 R2; select pair Q5 Q6 (sp sn, L2) below; tail Q7 of 8 npn13G2v units on vb.
Operating point (benches/cml_ser2_tran.py: the selector of cml_ser2, 1.25 GHz select, 2.5 Gb/s out into a cml_latch data input and 5 fF):
  tail 0.40 mA. Output L1: high vcc, low vcc - 0.30 V: swing 302 mV tt, 327 mV ss_cold, 277 mV ff_cold.
  select-to-output delay 12.6 ps tt, 14.2 ps ss_cold, 10.2 ps ff_cold; 0 errors over 52 bits at each.
  VCE over the run, tt / ss_cold 2.375 V 0 C / ff_cold 2.625 V 0 C, against the rating:
  data pairs, npn13G2: 0.34-0.96 / 0.36-1.00 / 0.40-0.95 V, rating 1.4 V; forward VBC at most 0.36 / 0.39 / 0.34 V at the edge peaks, 0.30 / 0.33 / 0.28 V settled, limit 0.4 V.
  select pair, npn13G2: 0.77-1.24 / 0.81-1.26 / 0.79-1.23 V, rating 1.4 V; VBC under 0.09 V.
  tail, npn13G2v: 0.56-0.69 / 0.34-0.48 / 0.67-0.81 V, rating 2.2 V; at ss_cold its VBC reaches 0.46 V forward, soft saturation, the tail current holds.
Sizes:
  Q1-Q6 npn13G2 Nx=1: 0.4 mA in one 0.07 x 0.9 um emitter, 3 mA rating; smallest load on the output, 13 ps delay against a 400 ps bit.
  Q7 8 units npn13G2v Nx=1 El=1, R3 rppd 2 kohm unit w 0.5 um l 3.62 um m=8, 250 ohm: 8 x 50 uA = 0.4 mA, 50 uA per 1 um emitter, 0.5 mA/um rating.
  R1 R2 rppd w 1 um l 2.63 um, 750 ohm with heads: 0.4 mA x 750 ohm = 300 mV, the L1 swing.
  Wire estimates, wire capacitor: 2 fF on yp yn, ec and es, 1 fF on the pair emitters ea eb.} -400 -1500 0 0 0.3 0.3 {}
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
C {sg13g2_pr/npn13G2v.sym} 300 400 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=1 El="1 m=8"}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=ec}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=es}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 320 570 0 0 {name=l33 lab=es}
C {lab_pin.sym} 320 630 0 0 {name=l34 lab=vss}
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
C {capa.sym} 900 200 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 900 170 0 0 {name=l45 lab=es}
C {lab_pin.sym} 900 230 0 0 {name=l46 lab=vss}
