v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmos_ckmux: the gates of capture's glitch-free clock switch (ckswitch in spice/capture.spice), 1.2 V static CMOS
(sg13_lv, L = 0.13 um): y = (a AND ena) OR (b AND enb), and the inputs of the two enable chains, da = NOT sel AND
NOT enb and db = sel AND NOT ena. a and b are the 1.25 GHz CMOS clock of the CML divider in its two polarities (two
cml2cmos with swapped inputs); ena and enb come from two cmos_dffnr in series on each input, clocked on the falling
edge of that input (outside this cell, in ckswitch).
Topology: selb = NOT sel (M1, M2). da = NOR(sel, enb) M3-M6 and db = NOR(selb, ena) M7-M10, the enable's p device next
to the output (the later input). yna = NAND(a, ena) M11-M14 and ynb = NAND(b, enb) M15-M18, the clock's n device next
to the output. y = NAND(yna, ynb) M19-M24, its n stack split into two halves of opposite order (M21, M22 and M23,
M24), so that a and b reach y through the same circuit: two gates from either clock to y, as in the static
multiplexer (tri-state inverters with a static select) that this cell and ckswitch replace.
Why y has no runt: an enable changes only after a falling edge of its own clock and is settled before that clock rises
again, so yna (ynb) starts or stops following its clock only while that clock is low, and every high phase of y is a
whole high phase of a or of b. A chain is asked to start (da or db high) only once the other enable is 0, so ena and
enb are never 1 together, and y stays low between the last falling edge of the old clock and the first rising edge
of the new one (1.6 ns, two periods, with two flops a chain).
Operating point: static CMOS, no bias current; every device sees at most vdd across any two terminals; no vcc, no HBT.
Measured (benches/capsel_flip.py, schematic netlists, in the capture level with its two cml2cmos on the real
cml_div2r, driving the cmos_div2 chain; cap_sel flipped 0 -> 1 -> 0 while the clocks run): delay from the selected
input's rising vdd/2 crossing to y's 93.4 ps (a) and 93.4 ps (b) at tt, 129.6 and 129.6 ps at ss_hot, 125.6 and
125.6 ps at ss_cold, 70.6 and 70.7 ps at ff_cold; y's shortest high and low phase across both flips 394.9 and
404.4 ps at tt, 398.8 and 400.6 ps at ss_hot, 406.3 and 391.2 ps at ss_cold, 387.6 and 411.7 ps at ff_cold (the
clocks' own duty), its longest low 1.603 ns (tt), 1.599 ns (ss_hot), 1.590 ns (ss_cold) and 1.611 ns (ff_cold); no
runt (20 % / 80 % of vdd).
Sizes and reasons:
M19, M20 4 um (p, two fingers), M21-M24 2 um: y drives ck1g, the first cmos_div2 (3 um of gate, about 4 fF) and 13 fF
of wire (capture's 10 fF and qc_tx's 3 fF), with one p device on for a rising edge and a 2 + 2 um stack (twice) for a
falling one; each of yna and ynb sees 8 um of gate.
M11, M13, M15, M17 2 um (n and p): the clock devices; yna and ynb drive y's 8 um of gate and 1 fF. Each clock input
is 4 um of gate here; with the four flops' clock pins (3.1 um on the two that take it as ck, 2.6 um on the two
that take it as ckn) a cml2cmos output carries 15.4 um of gate and 3 fF of wire.
M14, M18 2 um (n, enable): in series with the clock device, the same width. M12, M16 0.5 um (p, enable): they only hold
yna or ynb high while their branch is off, and keep the load on the enable small.
M3, M4, M7, M8 2 um (p, in series) and M5, M6, M9, M10 0.5 um: da and db each drive one flop's master gate and xm
(about 5 fF); db rises after ena falls and must reach xb1 before b falls, half a period after the falling edge of a
that made ena fall.
M1, M2 0.5/1 um: sel (cap_sel) is static but for the rare flips.
Wire estimates (wire capacitor): 1 fF on selb, da, db, yna and ynb, 2 fF on y.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=a}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=b}
C {ipin.sym} 200 -300 0 0 {name=p3 lab=sel}
C {ipin.sym} 300 -300 0 0 {name=p4 lab=ena}
C {ipin.sym} 400 -300 0 0 {name=p5 lab=enb}
C {opin.sym} 500 -300 0 0 {name=p6 lab=y}
C {opin.sym} 600 -300 0 0 {name=p7 lab=da}
C {opin.sym} 700 -300 0 0 {name=p8 lab=db}
C {iopin.sym} 800 -300 0 0 {name=p9 lab=vdd}
C {iopin.sym} 900 -300 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=selb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=sel}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=sel}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=selb}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=pa1}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l13 lab=pa1}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=da}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=da}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=sel}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=da}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=selb}
C {lab_pin.sym} 1560 30 0 0 {name=l27 lab=pb1}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=pb1}
C {lab_pin.sym} 1760 0 0 0 {name=l30 lab=ena}
C {lab_pin.sym} 1800 30 0 0 {name=l31 lab=db}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l33 lab=db}
C {lab_pin.sym} 2000 0 0 0 {name=l34 lab=selb}
C {lab_pin.sym} 2040 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2040 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 0 {name=l37 lab=db}
C {lab_pin.sym} 2240 0 0 0 {name=l38 lab=ena}
C {lab_pin.sym} 2280 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2280 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=a}
C {lab_pin.sym} 120 230 0 0 {name=l43 lab=yna}
C {lab_pin.sym} 120 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 320 200 0 0 {name=l46 lab=ena}
C {lab_pin.sym} 360 230 0 0 {name=l47 lab=yna}
C {lab_pin.sym} 360 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l49 lab=yna}
C {lab_pin.sym} 560 200 0 0 {name=l50 lab=a}
C {lab_pin.sym} 600 230 0 0 {name=l51 lab=na1}
C {lab_pin.sym} 600 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l53 lab=na1}
C {lab_pin.sym} 800 200 0 0 {name=l54 lab=ena}
C {lab_pin.sym} 840 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 840 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 200 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1040 200 0 0 {name=l58 lab=b}
C {lab_pin.sym} 1080 230 0 0 {name=l59 lab=ynb}
C {lab_pin.sym} 1080 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 1320 230 0 0 {name=l63 lab=ynb}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l65 lab=ynb}
C {lab_pin.sym} 1520 200 0 0 {name=l66 lab=b}
C {lab_pin.sym} 1560 230 0 0 {name=l67 lab=nb1}
C {lab_pin.sym} 1560 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 200 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l69 lab=nb1}
C {lab_pin.sym} 1760 200 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 1800 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1800 200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M19 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2000 200 0 0 {name=l74 lab=yna}
C {lab_pin.sym} 2040 230 0 0 {name=l75 lab=y}
C {lab_pin.sym} 2040 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 200 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2240 200 0 0 {name=l78 lab=ynb}
C {lab_pin.sym} 2280 230 0 0 {name=l79 lab=y}
C {lab_pin.sym} 2280 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l81 lab=y}
C {lab_pin.sym} 80 400 0 0 {name=l82 lab=yna}
C {lab_pin.sym} 120 430 0 0 {name=l83 lab=ny1}
C {lab_pin.sym} 120 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l85 lab=ny1}
C {lab_pin.sym} 320 400 0 0 {name=l86 lab=ynb}
C {lab_pin.sym} 360 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 360 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l89 lab=y}
C {lab_pin.sym} 560 400 0 0 {name=l90 lab=ynb}
C {lab_pin.sym} 600 430 0 0 {name=l91 lab=ny2}
C {lab_pin.sym} 600 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l93 lab=ny2}
C {lab_pin.sym} 800 400 0 0 {name=l94 lab=yna}
C {lab_pin.sym} 840 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 840 400 0 0 {name=l96 lab=vss}
C {capa.sym} 100 800 0 0 {name=C1 value=1f m=1}
C {lab_pin.sym} 100 770 0 0 {name=l97 lab=selb}
C {lab_pin.sym} 100 830 0 0 {name=l98 lab=vss}
C {capa.sym} 340 800 0 0 {name=C2 value=1f m=1}
C {lab_pin.sym} 340 770 0 0 {name=l99 lab=da}
C {lab_pin.sym} 340 830 0 0 {name=l100 lab=vss}
C {capa.sym} 580 800 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 580 770 0 0 {name=l101 lab=db}
C {lab_pin.sym} 580 830 0 0 {name=l102 lab=vss}
C {capa.sym} 820 800 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 820 770 0 0 {name=l103 lab=yna}
C {lab_pin.sym} 820 830 0 0 {name=l104 lab=vss}
C {capa.sym} 1060 800 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l105 lab=ynb}
C {lab_pin.sym} 1060 830 0 0 {name=l106 lab=vss}
C {capa.sym} 1300 800 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l107 lab=y}
C {lab_pin.sym} 1300 830 0 0 {name=l108 lab=vss}
