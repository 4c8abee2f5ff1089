v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmos_ckbuf: clock buffer of ser_32to8 with both polarities, 1.2 V static CMOS (sg13_lv, L = 0.13 um).
Topology: M1, M2 -> c1 = NOT a. True output, two stages: c1 -> M7, M8 -> y = a. Inverted output, three stages:
c1 -> M3, M4 -> c2 -> M5, M6 -> yb = NOT a. ser_32to8 uses yb of one buffer for its first rank (ck312 inverted)
and y of another for its second rank (ck625, the fewest stages: the second rank's clock delay is part of the
latency from the 1.25 GHz clock to q); the output an instance does not use drives only its own drain.
Operating point: static CMOS, no bias current; every device sees at most vdd; no HBT.
Loads: yb: 16 cmos_ser2 clock inputs (6.6 um of gate each, about 120 fF in all) plus 30 fF of wire;
y: 8 inputs (about 60 fF) plus 30 fF of wire.
Sizes and reasons: M1, M2 2/4 um: c1 drives 24 um of gate (M3, M4 and M7, M8) at a fan-out of 4; the input is
6 um of gate (about 7 fF) on ck312 or ck625. M7, M8 6/12 um: y into about 90 fF at a fan-out of 5; the second
rank's clock delay is part of the latency from the 1.25 GHz clock to q, so y has two stages only.
M3, M4 2/4 um and M5, M6 6/12 um: a taper of 3 into about 150 fF (the first rank's timing has margin: it samples
half a ck312 cycle from the logic's launch edge).
Measured in benches/ser_32to8_tran.py (see its figures); wire estimates: 2 fF on c1, c2, y and yb.} 0 -1200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=a}
C {opin.sym} 100 -300 0 0 {name=p2 lab=y}
C {opin.sym} 200 -300 0 0 {name=p3 lab=yb}
C {iopin.sym} 300 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=c1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=c1}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=c2}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=yb}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=yb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 1560 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1760 0 0 0 {name=l30 lab=c1}
C {lab_pin.sym} 1800 30 0 0 {name=l31 lab=y}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=vdd}
C {capa.sym} 100 300 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 100 270 0 0 {name=l33 lab=c1}
C {lab_pin.sym} 100 330 0 0 {name=l34 lab=vss}
C {capa.sym} 340 300 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 340 270 0 0 {name=l35 lab=c2}
C {lab_pin.sym} 340 330 0 0 {name=l36 lab=vss}
C {capa.sym} 580 300 0 0 {name=C3 value=2f m=1}
C {lab_pin.sym} 580 270 0 0 {name=l37 lab=yb}
C {lab_pin.sym} 580 330 0 0 {name=l38 lab=vss}
C {capa.sym} 820 300 0 0 {name=C4 value=2f m=1}
C {lab_pin.sym} 820 270 0 0 {name=l39 lab=y}
C {lab_pin.sym} 820 330 0 0 {name=l40 lab=vss}
