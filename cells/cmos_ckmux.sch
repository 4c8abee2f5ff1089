v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmos_ckmux: 2:1 clock multiplexer with a static select, 1.2 V static CMOS (sg13_lv, L = 0.13 um): y = a while sel is
low, y = b while sel is high. It passes the 1.25 GHz CMOS clock of either polarity of the CML divider (two cml2cmos
with swapped inputs, spice/capture.spice), so sel (cap_sel) moves the CMOS side by half a period.
Topology: selb = NOT sel (M1, M2). Tri-state inverter A (M3-M6): M3 (gate a) at vdd and M6 (gate a) at vss, the enable
devices M4 (gate sel) and M5 (gate selb) next to yn. Tri-state inverter B (M7-M10) the same from b with sel and selb
swapped. Output inverter M11, M12: yn -> y. The enable devices sit next to yn, so the disabled branch, whose data
devices still toggle, never shares charge with yn; both paths have the same two stages, so a and b reach y with the
same delay.
Operating point: static CMOS, no bias current; every device sees at most vdd across any two terminals; no vcc, no HBT.
Measured (benches/capture_tran.py, in the capture level with its two cml2cmos, driving the first cmos_div2 and 10 fF;
schematic): at ss_cold with vdd 5 % low (1.083 V, 0 C), sel
low: delay from a's rising vdd/2 crossing to y's 165 ps, y (ck1g) duty 52.7 % at the first cmos_div2's input.
The other conditions of the bench either predate these figures (tt) or did not finish; b's path is the same
circuit with sel and selb swapped.
Sizes and reasons:
M3-M10 n 2 um, p 4 um in stacks of two: the drive of a 1/2 um inverter, for yn (9 um of output gate, 2 fF of wire
and the other branch's drains); each input is 6 um of gate, what cml2cmos's output stage (3/6 um) drives in 37 ps.
M11, M12 3/6 um: y drives the first cmos_div2's clock input (3 um of gate) and 10 fF of wire, as cml2cmos's own output
did before; edges near 40 ps keep the divider's clock-to-q as it was.
M1, M2 0.5/1 um: sel is static.
Wire estimates (wire capacitor): 1 fF on yn and selb, 2 fF on y.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=a}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=b}
C {ipin.sym} 200 -300 0 0 {name=p3 lab=sel}
C {opin.sym} 300 -300 0 0 {name=p4 lab=y}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 500 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=selb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l5 lab=selb}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 360 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=l9 lab=pa}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 30 0 0 {name=l13 lab=yn}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 840 -30 0 0 {name=l15 lab=pa}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=yn}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=selb}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=na}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=na}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 1560 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 30 0 0 {name=l29 lab=yn}
C {lab_pin.sym} 1760 0 0 0 {name=l30 lab=selb}
C {lab_pin.sym} 1800 -30 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l33 lab=yn}
C {lab_pin.sym} 2000 0 0 0 {name=l34 lab=sel}
C {lab_pin.sym} 2040 30 0 0 {name=l35 lab=nb}
C {lab_pin.sym} 2040 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 0 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 0 {name=l37 lab=nb}
C {lab_pin.sym} 2240 0 0 0 {name=l38 lab=b}
C {lab_pin.sym} 2280 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2280 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l41 lab=y}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=yn}
C {lab_pin.sym} 120 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 120 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=M12 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 230 0 0 {name=l45 lab=y}
C {lab_pin.sym} 320 200 0 0 {name=l46 lab=yn}
C {lab_pin.sym} 360 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 360 200 0 0 {name=l48 lab=vdd}
C {capa.sym} 580 200 0 0 {name=C1 value=1f m=1}
C {lab_pin.sym} 580 170 0 0 {name=l49 lab=yn}
C {lab_pin.sym} 580 230 0 0 {name=l50 lab=vss}
C {capa.sym} 820 200 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 820 170 0 0 {name=l51 lab=y}
C {lab_pin.sym} 820 230 0 0 {name=l52 lab=vss}
C {capa.sym} 1060 200 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 1060 170 0 0 {name=l53 lab=selb}
C {lab_pin.sym} 1060 230 0 0 {name=l54 lab=vss}
