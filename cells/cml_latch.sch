v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_latch - HBT CML D-latch, transparent while ckp > ckn, holds otherwise. Ports dp dn ckp ckn qp qn vb vcc vss.
Topology: data pair Q1 Q2 (dp dn, L1) and cross-coupled hold pair Q3 Q4 on top, clock pair Q5 Q6 (ckp ckn, L2) below, tail Q7 of 8 npn13G2v units on vb, rppd loads R1 R2 to vcc.
Operating point (benches/cml_latch_tran.py, master-slave flip-flop at 2.5 GHz, 2.5 Gb/s, next latch and 5 fF on each output):
  tail 0.40 mA at every corner (404 uA tt). Output L1: high vcc, low vcc - 0.30 V: swing 304 mV tt, 329 mV ss_cold, 276 mV ff_cold (rppd spread).
  clock-to-q 14.4 ps tt, 16.3 ps ss_cold, 11.6 ps ff_cold; d-to-q 13.1 / 15.4 / 10.7 ps.
  Clock edges kick the outputs for about 40 ps: peaks 42 mV above vcc and 82 mV below the low level at tt.
  VCE over the run, tt / ss_cold 2.375 V 0 C / ff_cold 2.625 V 0 C, against the rating:
  data and hold pairs, npn13G2: 0.36-0.94 / 0.38-0.99 / 0.42-0.94 V, rating 1.4 V; forward VBC at most 0.36 / 0.39 / 0.34 V at the edge peaks, 0.30 / 0.33 / 0.28 V settled, limit 0.4 V.
  clock pair, npn13G2: 0.78-1.21 / 0.81-1.25 / 0.80-1.21 V, rating 1.4 V; the high side is the idle upper pair's emitter floating up; VBC under 0.08 V.
  tail, npn13G2v: 0.56-0.67 / 0.36-0.47 / 0.67-0.79 V, rating 2.2 V; at ss_cold its VBC reaches 0.44 V forward, soft saturation, and it still gives 401 uA.
Sizes:
  Q1-Q6 npn13G2 Nx=1: 0.4 mA in one 0.07 x 0.9 um emitter, 3 mA rating; the smallest device keeps the load small, 14 ps clock-to-q against the 30 ps budget at 2.5 GHz.
  Q7 8 units npn13G2v Nx=1 El=1, R3 rppd 2 kohm unit w 0.5 um l 3.62 um m=8, 250 ohm: the bias_gen unit, 8 x 50 uA = 0.4 mA; 50 uA per 1 um emitter, 0.5 mA/um rating; 0.1 V across R3.
  R1 R2 rppd w 1 um l 2.63 um, 750 ohm with heads, 746 ohm tt: 0.4 mA x 750 ohm = 300 mV, the L1 swing; 0.4 mA in 1 um width, 1.2 mA/um rating.
  Wire estimates, wire capacitor: 2 fF on qp qn, ec and es, 1 fF on the pair emitters et eh.} -400 -1500 0 0 0.3 0.3 {}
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
C {sg13g2_pr/npn13G2v.sym} 300 400 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=1 El="1 m=8"}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=ec}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=vb}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=es}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/rppd.sym} 320 600 0 0 {name=R3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=8}
C {lab_pin.sym} 320 570 0 0 {name=l33 lab=es}
C {lab_pin.sym} 320 630 0 0 {name=l34 lab=vss}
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
C {capa.sym} 900 200 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 900 170 0 0 {name=l45 lab=es}
C {lab_pin.sym} 900 230 0 0 {name=l46 lab=vss}
