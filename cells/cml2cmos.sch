v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cml2cmos: the 1.25 GHz L2 clock of cml_div2 to a rail-to-rail 1.2 V CMOS clock y (sg13_lv, L = 0.13 um).
Topology: AC coupling into self-biased inverters. in -> C2 (MIM) -> gn; stage 1 M3, M4 with R2 (rppd) from its output
on1 back to gn, so gn sits at the inverter's own switching point and the 600 mVppd clock swings it by about +-0.17 V;
stage 2 M7, M8 -> on2; stage 3 M13, M14 -> y (y is high while ip > in). ip drives the same C1, R1, stage 1 (M1, M2) and
stage 2 (M5, M6) as a load twin, so the cml_buf follower sees equal loads on ip and in.
Operating point: no bias current source; the input common mode (about vcc - 1.0 V: 1.51 V at tt, 1.35 V at ss_cold for
an npn13G2 follower at 0.5 mA) stays on the MIM capacitors, so the lv gates see only their switching point
(0.58-0.65 V) +- 0.17 V; no lv device sees more than 1.32 V across two terminals (largest 1.318 V at ff_cold, y's
overshoot above vss on its rising edge; 1.26 V at tt). No device connects to vcc: the port is kept for the ports table.
Stage 2 has its switching point above stage 1's (narrower n), so with the clock stopped the DC point is defined
(y = 0) instead of every node at mid-rail.
Measured (benches/cml2cmos_tran.py on this schematic, L2 clock 300 mV single-ended from 50 ohm with 25 ps edges, load the first
cmos_div2 and 10 fF; run at tt, ss_hot, ss_cold and ff_cold): duty of y 50.1 % at tt, 49.8 % at ss_hot and ss_cold, 50.1 % at ff_cold; delay from the input
crossing to y 127 ps at tt, 187-191 ps at ss_hot, 232-234 ps at ss_cold, 85 ps at ff_cold; y 10-90 rise / fall 37 / 33 ps at tt,
52 / 47 ps ss_hot, 51 / 46 ps ss_cold, 28 / 25 ps ff_cold; y 0 to 1.2 V; 225 uA from vdd at tt (174 / 152 / 360 uA ss_hot / ss_cold / ff_cold), nothing from vcc.
Sizes and reasons:
C1, C2 cap_cmim 8.2 x 8.2 um (about 100 fF): several times stage 1's 12 um of gate, so most of the input swing reaches it.
R1, R2 rppd 0.5 x 96 um (48.9 kohm at tt): with C1 a high-pass corner near 33 MHz, far below the clock; the output fed
back through it returns about 3 % of stage 1's swing to its input at 1.25 GHz.
M1-M4 4/8 um (n/p, four fingers): stage 1's gain and speed at the switching point set the delay; at 2/4 um the cell
took 160 ps at tt and 304 ps at ss_cold, and its delay is part of the latency from the CML clock to ser_32to8's q.
M5-M8 n 1.6 um, p 4 um: switching point above stage 1's (defined DC point, see above); a symmetric stage 2 left y at
mid-rail, where the divider's operating point did not converge, and a stage 2 with a lower switching point gave
52.5 % duty. Two stages instead of three (y from stage 2) were faster but left y at 0.7-0.8 V at DC or cost 2-4 % of duty.
M13, M14 3/6 um: drive the first cmos_div2 (3 um of gate) plus 10 fF of wire in 37 ps.
Wire estimates (wire capacitor): 3 fF on ip and in (plate and wire), 2 fF on y, 1 fF on every other node.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ip}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=in}
C {opin.sym} 200 -300 0 0 {name=p3 lab=y}
C {iopin.sym} 300 -300 0 0 {name=p4 lab=vcc}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 500 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=ip}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=gp}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l3 lab=in}
C {lab_pin.sym} 340 30 0 0 {name=l4 lab=gn}
C {sg13g2_pr/rppd.sym} 580 0 0 0 {name=R1 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 -30 0 0 {name=l5 lab=op1}
C {lab_pin.sym} 580 30 0 0 {name=l6 lab=gp}
C {sg13g2_pr/rppd.sym} 820 0 0 0 {name=R2 w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 -30 0 0 {name=l7 lab=on1}
C {lab_pin.sym} 820 30 0 0 {name=l8 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l9 lab=op1}
C {lab_pin.sym} 80 200 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 120 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l14 lab=gp}
C {lab_pin.sym} 360 230 0 0 {name=l15 lab=op1}
C {lab_pin.sym} 360 200 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M3 l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l17 lab=on1}
C {lab_pin.sym} 560 200 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 600 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 600 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 200 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 840 230 0 0 {name=l23 lab=on1}
C {lab_pin.sym} 840 200 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=M5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l25 lab=op2}
C {lab_pin.sym} 1040 200 0 0 {name=l26 lab=op1}
C {lab_pin.sym} 1080 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l30 lab=op1}
C {lab_pin.sym} 1320 230 0 0 {name=l31 lab=op2}
C {lab_pin.sym} 1320 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=M7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l33 lab=on2}
C {lab_pin.sym} 1520 200 0 0 {name=l34 lab=on1}
C {lab_pin.sym} 1560 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1560 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1760 200 0 0 {name=l38 lab=on1}
C {lab_pin.sym} 1800 230 0 0 {name=l39 lab=on2}
C {lab_pin.sym} 1800 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 400 0 0 {name=M13 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=l57 lab=y}
C {lab_pin.sym} 1040 400 0 0 {name=l58 lab=on2}
C {lab_pin.sym} 1080 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M14 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l62 lab=on2}
C {lab_pin.sym} 1320 430 0 0 {name=l63 lab=y}
C {lab_pin.sym} 1320 400 0 0 {name=l64 lab=vdd}
C {capa.sym} 100 600 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 100 570 0 0 {name=l73 lab=gp}
C {lab_pin.sym} 100 630 0 0 {name=l74 lab=vss}
C {capa.sym} 340 600 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 340 570 0 0 {name=l75 lab=gn}
C {lab_pin.sym} 340 630 0 0 {name=l76 lab=vss}
C {capa.sym} 580 600 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 580 570 0 0 {name=l77 lab=op1}
C {lab_pin.sym} 580 630 0 0 {name=l78 lab=vss}
C {capa.sym} 820 600 0 0 {name=C6 value=1f m=1}
C {lab_pin.sym} 820 570 0 0 {name=l79 lab=on1}
C {lab_pin.sym} 820 630 0 0 {name=l80 lab=vss}
C {capa.sym} 1060 600 0 0 {name=C7 value=1f m=1}
C {lab_pin.sym} 1060 570 0 0 {name=l81 lab=op2}
C {lab_pin.sym} 1060 630 0 0 {name=l82 lab=vss}
C {capa.sym} 1300 600 0 0 {name=C8 value=1f m=1}
C {lab_pin.sym} 1300 570 0 0 {name=l83 lab=on2}
C {lab_pin.sym} 1300 630 0 0 {name=l84 lab=vss}
C {capa.sym} 1540 600 0 0 {name=C9 value=2f m=1}
C {lab_pin.sym} 1540 570 0 0 {name=l85 lab=y}
C {lab_pin.sym} 1540 630 0 0 {name=l86 lab=vss}
C {capa.sym} 2020 600 0 0 {name=C11 value=3f m=1}
C {lab_pin.sym} 2020 570 0 0 {name=l89 lab=ip}
C {lab_pin.sym} 2020 630 0 0 {name=l90 lab=vss}
C {capa.sym} 2260 600 0 0 {name=C12 value=3f m=1}
C {lab_pin.sym} 2260 570 0 0 {name=l91 lab=in}
C {lab_pin.sym} 2260 630 0 0 {name=l92 lab=vss}
