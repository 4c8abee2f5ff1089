v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmos_ser2: latch-based 2:1 multiplexer of the ser_32to8 tree, 1.2 V static CMOS (sg13_lv, L = 0.13 um).
Topology: local clock buffer ck -> ckb -> ckp (M1-M4). a -> input inverter (M5, M6) -> latch LA, transparent while ck is low
(transmission gate M7, M8, forward inverter M9, M10, clocked-inverter keeper M11-M14 on while ck is high) -> a1 = a.
b -> latch LB1, transparent while ck is low (M15-M22) -> b1n -> latch LB2, transparent while ck is high (M23-M30) -> b2 = b.
Output multiplexer: clocked inverter M31-M34 passes a1 while ck is high, M35-M38 passes b2 while ck is low, onto yn;
output inverter M39, M40 gives y. The multiplexer is clocked by ck itself and ckb, one stage ahead of the latches:
it leaves a latch before that latch opens and reaches it after it has closed. So y = a (sampled at the rising edge
of ck) while ck is high and b (sampled at the same edge) while ck is low: a is the earlier bit (docs/architecture.md). Latch outputs change only while the multiplexer
selects the other input, so y has no glitch.
Operating point: static CMOS, no bias current; every device sees at most vdd (1.2 V tt, 1.14 V ss_hot and ss_cold,
1.26 V ff_cold) across any two terminals; no vcc, no HBT.
Measured (benches/cmos_ser2_tran.py, second-rank use at 625 MHz, 73 bits, errors 0 at tt, ss_hot, ff_cold):
ck to y 111-181 ps at tt, 157-255 ps at ss_hot, 81-130 ps at ff_cold; y 10-90 rise 62 ps, fall 58 ps at tt, 85/80 ps
at ss_hot; 364 uA at tt. Margin: still error-free with a 1 GHz clock (2 Gb/s out) at ss_hot.
Sizes and reasons:
M1, M2 1.2/2.4 um and M3, M4 0.8/1.6 um: ckb and ckp each drive 5-7 fF (clocked gates of 0.3-2 um and 2 fF of wire)
in 30-40 ps at tt; ckb is the larger because half the multiplexer's transitions wait for it. The ck input is 6.6 um of
gate (M1, M2 and the multiplexer's M33, M36: about 7 fF), 16 of them on one cmos_ckbuf output.
M5-M10, M15-M18, M23-M26 0.5/1 um (n/p): data settles within a half period of 800 ps (625 MHz) with 4x margin at ss_hot.
Keepers M11-M14, M19-M22, M27-M30 0.3 um: only on while their latch holds, so they never fight the transmission gate.
Multiplexer M31-M38 n 1 um, p 2 um in stacks of two: the drive of a 1/2 um inverter halved, enough for yn (4.5 um of
output gate plus 1 fF); the clocked device sits next to yn.
M39, M40 1.5/3 um: y drives the next cmos_ser2 b input (a transmission gate into a latch) or the cmos2cml input
(about 7 fF) plus 5 fF of wire in 62 ps 10-90 at tt, 85 ps at ss_hot; at 1/2 um q took 156 ps at ss_cold in
ser_32to8, and its delay is part of the latency from the 1.25 GHz clock to q.
Wire estimates (wire capacitor): 2 fF on ckb, ckp and y, 1 fF on every other node; stack midpoints are shared diffusion.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=a}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=b}
C {ipin.sym} 200 -300 0 0 {name=p3 lab=ck}
C {opin.sym} 300 -300 0 0 {name=p4 lab=y}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 500 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ckp}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=ckp}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=an}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=an}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=an}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 1560 30 0 0 {name=l27 lab=xa}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=an}
C {lab_pin.sym} 1760 0 0 0 {name=l30 lab=ckp}
C {lab_pin.sym} 1800 30 0 0 {name=l31 lab=xa}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l33 lab=a1}
C {lab_pin.sym} 2000 0 0 0 {name=l34 lab=xa}
C {lab_pin.sym} 2040 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 2040 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2240 0 0 0 {name=l38 lab=xa}
C {lab_pin.sym} 2280 30 0 0 {name=l39 lab=a1}
C {lab_pin.sym} 2280 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=a1}
C {lab_pin.sym} 120 230 0 0 {name=l43 lab=ka1}
C {lab_pin.sym} 120 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l45 lab=ka1}
C {lab_pin.sym} 320 200 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 360 230 0 0 {name=l47 lab=xa}
C {lab_pin.sym} 360 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l49 lab=xa}
C {lab_pin.sym} 560 200 0 0 {name=l50 lab=ckp}
C {lab_pin.sym} 600 230 0 0 {name=l51 lab=ka2}
C {lab_pin.sym} 600 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l53 lab=ka2}
C {lab_pin.sym} 800 200 0 0 {name=l54 lab=a1}
C {lab_pin.sym} 840 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 840 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l57 lab=b}
C {lab_pin.sym} 1040 200 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 1080 230 0 0 {name=l59 lab=xb1}
C {lab_pin.sym} 1080 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=b}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=ckp}
C {lab_pin.sym} 1320 230 0 0 {name=l63 lab=xb1}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l65 lab=b1n}
C {lab_pin.sym} 1520 200 0 0 {name=l66 lab=xb1}
C {lab_pin.sym} 1560 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1560 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1760 200 0 0 {name=l70 lab=xb1}
C {lab_pin.sym} 1800 230 0 0 {name=l71 lab=b1n}
C {lab_pin.sym} 1800 200 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2000 200 0 0 {name=l74 lab=b1n}
C {lab_pin.sym} 2040 230 0 0 {name=l75 lab=kb1}
C {lab_pin.sym} 2040 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l77 lab=kb1}
C {lab_pin.sym} 2240 200 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 2280 230 0 0 {name=l79 lab=xb1}
C {lab_pin.sym} 2280 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l81 lab=xb1}
C {lab_pin.sym} 80 400 0 0 {name=l82 lab=ckp}
C {lab_pin.sym} 120 430 0 0 {name=l83 lab=kb2}
C {lab_pin.sym} 120 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l85 lab=kb2}
C {lab_pin.sym} 320 400 0 0 {name=l86 lab=b1n}
C {lab_pin.sym} 360 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 360 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l89 lab=b1n}
C {lab_pin.sym} 560 400 0 0 {name=l90 lab=ckp}
C {lab_pin.sym} 600 430 0 0 {name=l91 lab=xb2}
C {lab_pin.sym} 600 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 400 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l93 lab=b1n}
C {lab_pin.sym} 800 400 0 0 {name=l94 lab=ckb}
C {lab_pin.sym} 840 430 0 0 {name=l95 lab=xb2}
C {lab_pin.sym} 840 400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 400 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=l97 lab=b2}
C {lab_pin.sym} 1040 400 0 0 {name=l98 lab=xb2}
C {lab_pin.sym} 1080 430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 400 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l102 lab=xb2}
C {lab_pin.sym} 1320 430 0 0 {name=l103 lab=b2}
C {lab_pin.sym} 1320 400 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 400 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l106 lab=b2}
C {lab_pin.sym} 1560 430 0 0 {name=l107 lab=kb3}
C {lab_pin.sym} 1560 400 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 400 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l109 lab=kb3}
C {lab_pin.sym} 1760 400 0 0 {name=l110 lab=ckp}
C {lab_pin.sym} 1800 430 0 0 {name=l111 lab=xb2}
C {lab_pin.sym} 1800 400 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 400 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 370 0 0 {name=l113 lab=xb2}
C {lab_pin.sym} 2000 400 0 0 {name=l114 lab=ckb}
C {lab_pin.sym} 2040 430 0 0 {name=l115 lab=kb4}
C {lab_pin.sym} 2040 400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 400 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 370 0 0 {name=l117 lab=kb4}
C {lab_pin.sym} 2240 400 0 0 {name=l118 lab=b2}
C {lab_pin.sym} 2280 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2280 400 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l122 lab=a1}
C {lab_pin.sym} 120 630 0 0 {name=l123 lab=ma1}
C {lab_pin.sym} 120 600 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 600 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l125 lab=ma1}
C {lab_pin.sym} 320 600 0 0 {name=l126 lab=ckb}
C {lab_pin.sym} 360 630 0 0 {name=l127 lab=yn}
C {lab_pin.sym} 360 600 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 600 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l129 lab=yn}
C {lab_pin.sym} 560 600 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 600 630 0 0 {name=l131 lab=ma2}
C {lab_pin.sym} 600 600 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 600 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 570 0 0 {name=l133 lab=ma2}
C {lab_pin.sym} 800 600 0 0 {name=l134 lab=a1}
C {lab_pin.sym} 840 630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 840 600 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 600 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 570 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1040 600 0 0 {name=l138 lab=b2}
C {lab_pin.sym} 1080 630 0 0 {name=l139 lab=mb1}
C {lab_pin.sym} 1080 600 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 600 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l141 lab=mb1}
C {lab_pin.sym} 1280 600 0 0 {name=l142 lab=ck}
C {lab_pin.sym} 1320 630 0 0 {name=l143 lab=yn}
C {lab_pin.sym} 1320 600 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l145 lab=yn}
C {lab_pin.sym} 1520 600 0 0 {name=l146 lab=ckb}
C {lab_pin.sym} 1560 630 0 0 {name=l147 lab=mb2}
C {lab_pin.sym} 1560 600 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 600 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l149 lab=mb2}
C {lab_pin.sym} 1760 600 0 0 {name=l150 lab=b2}
C {lab_pin.sym} 1800 630 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1800 600 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 600 0 0 {name=M39 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 570 0 0 {name=l153 lab=y}
C {lab_pin.sym} 2000 600 0 0 {name=l154 lab=yn}
C {lab_pin.sym} 2040 630 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2040 600 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 600 0 0 {name=M40 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 570 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 2240 600 0 0 {name=l158 lab=yn}
C {lab_pin.sym} 2280 630 0 0 {name=l159 lab=y}
C {lab_pin.sym} 2280 600 0 0 {name=l160 lab=vdd}
C {capa.sym} 100 800 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 100 770 0 0 {name=l161 lab=ckb}
C {lab_pin.sym} 100 830 0 0 {name=l162 lab=vss}
C {capa.sym} 340 800 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 340 770 0 0 {name=l163 lab=ckp}
C {lab_pin.sym} 340 830 0 0 {name=l164 lab=vss}
C {capa.sym} 580 800 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 580 770 0 0 {name=l165 lab=an}
C {lab_pin.sym} 580 830 0 0 {name=l166 lab=vss}
C {capa.sym} 820 800 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 820 770 0 0 {name=l167 lab=xa}
C {lab_pin.sym} 820 830 0 0 {name=l168 lab=vss}
C {capa.sym} 1060 800 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l169 lab=a1}
C {lab_pin.sym} 1060 830 0 0 {name=l170 lab=vss}
C {capa.sym} 1300 800 0 0 {name=C6 value=1f m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l171 lab=xb1}
C {lab_pin.sym} 1300 830 0 0 {name=l172 lab=vss}
C {capa.sym} 1540 800 0 0 {name=C7 value=1f m=1}
C {lab_pin.sym} 1540 770 0 0 {name=l173 lab=b1n}
C {lab_pin.sym} 1540 830 0 0 {name=l174 lab=vss}
C {capa.sym} 1780 800 0 0 {name=C8 value=1f m=1}
C {lab_pin.sym} 1780 770 0 0 {name=l175 lab=xb2}
C {lab_pin.sym} 1780 830 0 0 {name=l176 lab=vss}
C {capa.sym} 2020 800 0 0 {name=C9 value=1f m=1}
C {lab_pin.sym} 2020 770 0 0 {name=l177 lab=b2}
C {lab_pin.sym} 2020 830 0 0 {name=l178 lab=vss}
C {capa.sym} 2260 800 0 0 {name=C10 value=1f m=1}
C {lab_pin.sym} 2260 770 0 0 {name=l179 lab=yn}
C {lab_pin.sym} 2260 830 0 0 {name=l180 lab=vss}
C {capa.sym} 2500 800 0 0 {name=C11 value=2f m=1}
C {lab_pin.sym} 2500 770 0 0 {name=l181 lab=y}
C {lab_pin.sym} 2500 830 0 0 {name=l182 lab=vss}
