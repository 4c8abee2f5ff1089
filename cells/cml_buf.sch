v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml_buf - HBT CML clock buffer, L2 or L1 in, L2 out. Ports ip in op on vb vcc vss.
Topology: one differential pair Q1 Q2 (npn13G2v) with rppd loads R1 R2 and a 20-unit tail Q3, then npn13G2 emitter followers Q4 Q5 on 30-unit npn13G2v tails Q6 Q7.
Operating point (benches/cml_buf_tran.py: 2.5 GHz L2 in from 50 ohm, 25 ps edges; load ten cml_latch clock inputs and 30 fF per side):
  pair 1.0 mA, followers 1.5 mA each, 4.06 mA in all. Output L2: high vcc - VBE, 1.605 V tt, 1.442 V ss_cold, 1.728 V ff_cold; low 0.31 V below; common mode 1.45 / 1.27 / 1.59 V.
  swing 310 mV tt, 335 mV ss_cold, 285 mV ff_cold. Delay 12.9 ps rising, 12.6 ps falling tt; 15.7 / 15.3 ps ss_cold; 10.0 / 9.6 ps ff_cold.
  20-80 % edges: rise 24.2 / fall 23.5 ps tt, 26.7 / 28.9 ps ss_cold, 22.0 / 18.7 ps ff_cold. Duty out 49.9 % for 50 % in.
  VCE over the run, tt / ss_cold 2.375 V 0 C / ff_cold 2.625 V 0 C, against the rating:
  pair, npn13G2v: 1.23-1.82 / 1.27-1.89 / 1.28-1.85 V, rating 2.2 V; VBC reverse with an L2 input; on an L1 input, as in cml_div2, VCE is lower and VBC about 0.3 V forward, from the levels, not measured on its own; cml_div2_tran runs it so.
  pair tail, npn13G2v: 0.56-0.69 / 0.36-0.48 / 0.67-0.81 V, rating 2.2 V; at ss_cold its VBC reaches 0.44 V forward, soft saturation, current kept.
  followers, npn13G2: 0.89-1.21 / 0.93-1.27 / 0.90-1.18 V, rating 1.4 V; VBC 0.01 V at most.
  follower tails, npn13G2v: 1.19-1.50 / 1.00-1.33 / 1.35-1.64 V, rating 2.2 V.
Sizes:
  Q1 Q2 npn13G2v Nx=1 El=2.5: an npn13G2 pair would see 1.8 V VCE on an L2 input, over its 1.4 V; 1 mA in 2.5 um of emitter, 1.25 mA rating; it stays one pair so L1 also fits.
  Q3 20 units npn13G2v Nx=1 El=1 over R3 2 kohm unit m=20, 100 ohm: 20 x 50 uA = 1 mA.
  R1 R2 rppd w 2 um l 2.05 um, 300 ohm with heads: 1 mA x 300 ohm = 300 mV swing; 1 mA in 2 um width, 1.2 mA/um rating.
  Q4 Q5 npn13G2 Nx=1: 1.5 mA, 3 mA rating. Q6 Q7 30 units each over R4 R5 2 kohm unit m=30: 1.5 mA, so that the falling edge, driven by the tail alone, discharges about 170 fF in 23 ps.
  Wire estimates, wire capacitor: 3 fF on xp xn op on, 2 fF on ec es esp esn; the bench adds the 30 fF of the clock wire.} -400 -1500 0 0 0.3 0.3 {}
C {ipin.sym} -400 -500 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -470 0 0 {name=p2 lab=in}
C {opin.sym} -300 -500 0 0 {name=p3 lab=op}
C {opin.sym} -300 -470 0 0 {name=p4 lab=on}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vb}
C {iopin.sym} -300 -440 0 0 {name=p6 lab=vcc}
C {iopin.sym} -300 -410 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vcc}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=xp}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=R2 w=2e-6 l=2.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/npn13G2v.sym} 100 200 0 0 {name=Q3 model=npn13G2v spiceprefix=X Nx=1 El="1 m=20"}
C {lab_pin.sym} 120 170 0 0 {name=l13 lab=ec}
C {lab_pin.sym} 80 200 0 0 {name=l14 lab=vb}
C {lab_pin.sym} 120 230 0 0 {name=l15 lab=es}
C {lab_pin.sym} 120 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 120 400 0 0 {name=R3 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=20}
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
C {sg13g2_pr/npn13G2v.sym} 400 200 0 0 {name=Q6 model=npn13G2v spiceprefix=X Nx=1 El="1 m=30"}
C {lab_pin.sym} 420 170 0 0 {name=l27 lab=op}
C {lab_pin.sym} 380 200 0 0 {name=l28 lab=vb}
C {lab_pin.sym} 420 230 0 0 {name=l29 lab=esp}
C {lab_pin.sym} 420 200 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 420 400 0 0 {name=R4 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=30}
C {lab_pin.sym} 420 370 0 0 {name=l31 lab=esp}
C {lab_pin.sym} 420 430 0 0 {name=l32 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 200 0 0 {name=Q7 model=npn13G2v spiceprefix=X Nx=1 El="1 m=30"}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=on}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=vb}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=esn}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/rppd.sym} 620 400 0 0 {name=R5 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=30}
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
