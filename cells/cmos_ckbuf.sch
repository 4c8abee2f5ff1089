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
Other users: benches/capture_run.py and benches/capsel_flip.py (ser_32to8r's second rank and its replica, with the
first rank's clock load as one instance), benches/cmos_div2_tran.py (as the dividers' load).
Operating point: static CMOS, no bias current; every device sees at most vdd; no HBT.
Loads (the 24-MOS cmos_ser2, its ck input 14.0 fF with ck high and 16.8 fF with ck low at tt, cmos_ser2_tran --cin):
yb: 16 cmos_ser2 clock inputs (225-270 fF) plus 30 fF of wire; y: 9 inputs (126-152 fF) plus 30 fF of wire. The
40-MOS cell before it had 7.5-9.5 fF a clock input, and this buffer M1-M8 2/4, 2/4, 6/12, 6/12 um.
Sizes and reasons: M7, M8 10/20 um: y into about 170 fF with 92 ps 10-90 % edges at tt (the second rank's C2MOS
multiplexer follows the slope of ck with its fast edges, cells/cmos_ser2.sch); M5, M6 8/16 um: yb into about 280 fF,
162 ps at tt (the first rank's timing has 1.4 ns of margin; its clock edge sets the C2MOS overlap, see cmos_ser2).
M3, M4 2.5/5 um: a taper of about 3 into M5, M6. M1, M2 3/6 um: c1 drives 37.5 um of gate (M3, M4 and M7, M8) at a
fan-out of about 4; the input is 12.2 fF (cmos_ser2_tran --cin, tt) on ck312 or ck625.
Measured (benches/ser_32to8_tran.py, schematic netlists, tt / ss_hot / ss_cold / ff_cold): ck312 falling to yb (ck1)
rising 226 / 314 / 307 / 167 ps, its 10-90 % edges at most 162 / 217 / 208 / 121 ps; ck625 rising to y (ck2) rising
122 / 169 / 166 / 91 ps, edges 92 / 121 / 110 / 71 ps (the old sizes into the old cells: 217 / 302 / 296 / 160 and
155 / 206 / 195 / 116 ps on ck1, 127 / 176 / 172 / 94 and 110 / 144 / 132 / 84 ps on ck2).
Wire estimates: 2 fF on c1, c2, y and yb.} 0 -1200 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=a}
C {opin.sym} 100 -300 0 0 {name=p2 lab=y}
C {opin.sym} 200 -300 0 0 {name=p3 lab=yb}
C {iopin.sym} 300 -300 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=c1}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=c1}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M3 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=c1}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=c1}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=c2}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=yb}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=c2}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=yb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=c1}
C {lab_pin.sym} 1560 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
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
