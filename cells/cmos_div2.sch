v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmos_div2: divide-by-two with reset, 1.2 V static CMOS (sg13_lv, L = 0.13 um): a master-slave flip-flop fed back from qb.
Topology: local clock buffer ck -> ckb -> ckp (M1-M4); rstb = NOT rst (M5, M6). Master: transmission gate M7, M8, transparent
while ck is low, from qbi into xm; NAND(xm, rstb) M9-M12 gives m; clocked-inverter keeper M13-M16 on while ck is high.
Slave: transmission gate M17, M18, transparent while ck is high, from m into xs; NOR(xs, rst) M19-M22 gives sq; keeper
M23-M26 on while ck is low. qbi = NOT sq (M27, M28) is fed back to the master; q = NOT qbi (M29, M30); qb = NOT q (M31, M32).
q takes the value of qbi at each rising edge of ck, so it toggles on every rising edge.
Reset: rst high forces sq = 0 (q = 0, qb = 1) through the NOR and m = 1 through the NAND, so the slave holds xs = 1, the
state that q = 0 needs: released in either clock phase, q stays 0 until the first rising edge of ck, which sets q = 1.
Operating point: static CMOS, no bias current; every device sees at most vdd (1.2 V tt, 1.14 V ss, 1.26 V ff_cold); no HBT.
Measured (benches/cmos_div2_tran.py, chain of three from 1.25 GHz, loads of qc_tx): divides at tt, ss_hot and ff_cold;
625, 312.5 and 156.25 MHz out, duty 50.6, 50.3 and 50.2 % at tt; ck to q of the first divider 263 ps at tt, 369 ps at
ss_hot, 195 ps at ff_cold; q under reset at most 3 mV; released while ck is low or while ck is high, q rises on the
first rising edge of ck that follows (259 ps after it at tt), q of the second and third follow on their first input
edge; 213 uA for the chain of three at tt.
Sizes and reasons:
M1-M4 1/2 um (n/p): ckb and ckp each drive about 8 fF (transmission gates, keepers, wire) in 30-40 ps at tt; the ck input
is 3 um of gate (about 4 fF) for cml2cmos or the previous divider.
M7, M8, M17, M18 0.5/1 um transmission gates; keepers 0.3 um (off while their latch is transparent).
NAND M9-M12: p 1 um each, n 1 um in series. NOR M19-M22: p 3 um in series (two fingers each), n 1 um each, so that sq
rises about as fast as it falls; sq then drives only qbi and its keeper.
M27, M28 1/2 um: qbi drives the master and the output inverter. M29, M30 2/4 um: q drives the next divider and a
cmos_ckbuf of ser_32to8 (about 8 fF) plus 10-30 fF of wire, or the clk312 and wclk pins of the logic. M31, M32 1/2 um:
qb is unused in qc_tx and kept light. The loop (ck to qbi 212 ps at tt; ck to q 362 ps at ss_hot) is far inside the
800 ps period at 1.25 GHz.
Wire estimates (wire capacitor): 3 fF on q and qb, 2 fF on ckb and ckp, 1 fF on every other node.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=ck}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=rst}
C {opin.sym} 200 -300 0 0 {name=p3 lab=q}
C {opin.sym} 300 -300 0 0 {name=p4 lab=qb}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} 500 -300 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=ck}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=ckp}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=ckp}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=rstb}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=rst}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=rst}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=rstb}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=qbi}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 1560 30 0 0 {name=l27 lab=xm}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=qbi}
C {lab_pin.sym} 1760 0 0 0 {name=l30 lab=ckp}
C {lab_pin.sym} 1800 30 0 0 {name=l31 lab=xm}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2000 0 0 0 {name=l34 lab=xm}
C {lab_pin.sym} 2040 30 0 0 {name=l35 lab=m}
C {lab_pin.sym} 2040 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 0 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 2240 0 0 0 {name=l38 lab=rstb}
C {lab_pin.sym} 2280 30 0 0 {name=l39 lab=m}
C {lab_pin.sym} 2280 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l41 lab=m}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=xm}
C {lab_pin.sym} 120 230 0 0 {name=l43 lab=nm1}
C {lab_pin.sym} 120 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l45 lab=nm1}
C {lab_pin.sym} 320 200 0 0 {name=l46 lab=rstb}
C {lab_pin.sym} 360 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 360 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 560 200 0 0 {name=l50 lab=m}
C {lab_pin.sym} 600 230 0 0 {name=l51 lab=k1}
C {lab_pin.sym} 600 200 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 200 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l53 lab=k1}
C {lab_pin.sym} 800 200 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 840 230 0 0 {name=l55 lab=xm}
C {lab_pin.sym} 840 200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 200 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l57 lab=xm}
C {lab_pin.sym} 1040 200 0 0 {name=l58 lab=ckp}
C {lab_pin.sym} 1080 230 0 0 {name=l59 lab=k2}
C {lab_pin.sym} 1080 200 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=k2}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=m}
C {lab_pin.sym} 1320 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l65 lab=m}
C {lab_pin.sym} 1520 200 0 0 {name=l66 lab=ckp}
C {lab_pin.sym} 1560 230 0 0 {name=l67 lab=xs}
C {lab_pin.sym} 1560 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l69 lab=m}
C {lab_pin.sym} 1760 200 0 0 {name=l70 lab=ckb}
C {lab_pin.sym} 1800 230 0 0 {name=l71 lab=xs}
C {lab_pin.sym} 1800 200 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M19 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2000 200 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 2040 230 0 0 {name=l75 lab=np1}
C {lab_pin.sym} 2040 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 200 0 0 {name=M20 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l77 lab=np1}
C {lab_pin.sym} 2240 200 0 0 {name=l78 lab=xs}
C {lab_pin.sym} 2280 230 0 0 {name=l79 lab=sq}
C {lab_pin.sym} 2280 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l81 lab=sq}
C {lab_pin.sym} 80 400 0 0 {name=l82 lab=xs}
C {lab_pin.sym} 120 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 120 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l85 lab=sq}
C {lab_pin.sym} 320 400 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 360 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 360 400 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 560 400 0 0 {name=l90 lab=sq}
C {lab_pin.sym} 600 430 0 0 {name=l91 lab=k3}
C {lab_pin.sym} 600 400 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 400 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l93 lab=k3}
C {lab_pin.sym} 800 400 0 0 {name=l94 lab=ckp}
C {lab_pin.sym} 840 430 0 0 {name=l95 lab=xs}
C {lab_pin.sym} 840 400 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 400 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 370 0 0 {name=l97 lab=xs}
C {lab_pin.sym} 1040 400 0 0 {name=l98 lab=ckb}
C {lab_pin.sym} 1080 430 0 0 {name=l99 lab=k4}
C {lab_pin.sym} 1080 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l101 lab=k4}
C {lab_pin.sym} 1280 400 0 0 {name=l102 lab=sq}
C {lab_pin.sym} 1320 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 400 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l105 lab=qbi}
C {lab_pin.sym} 1520 400 0 0 {name=l106 lab=sq}
C {lab_pin.sym} 1560 430 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1560 400 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 400 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1760 400 0 0 {name=l110 lab=sq}
C {lab_pin.sym} 1800 430 0 0 {name=l111 lab=qbi}
C {lab_pin.sym} 1800 400 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 400 0 0 {name=M29 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 370 0 0 {name=l113 lab=q}
C {lab_pin.sym} 2000 400 0 0 {name=l114 lab=qbi}
C {lab_pin.sym} 2040 430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2040 400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 400 0 0 {name=M30 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 370 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2240 400 0 0 {name=l118 lab=qbi}
C {lab_pin.sym} 2280 430 0 0 {name=l119 lab=q}
C {lab_pin.sym} 2280 400 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l121 lab=qb}
C {lab_pin.sym} 80 600 0 0 {name=l122 lab=q}
C {lab_pin.sym} 120 630 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 120 600 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 600 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l126 lab=q}
C {lab_pin.sym} 360 630 0 0 {name=l127 lab=qb}
C {lab_pin.sym} 360 600 0 0 {name=l128 lab=vdd}
C {capa.sym} 100 800 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 100 770 0 0 {name=l129 lab=ckb}
C {lab_pin.sym} 100 830 0 0 {name=l130 lab=vss}
C {capa.sym} 340 800 0 0 {name=C2 value=2f m=1}
C {lab_pin.sym} 340 770 0 0 {name=l131 lab=ckp}
C {lab_pin.sym} 340 830 0 0 {name=l132 lab=vss}
C {capa.sym} 580 800 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 580 770 0 0 {name=l133 lab=rstb}
C {lab_pin.sym} 580 830 0 0 {name=l134 lab=vss}
C {capa.sym} 820 800 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 820 770 0 0 {name=l135 lab=xm}
C {lab_pin.sym} 820 830 0 0 {name=l136 lab=vss}
C {capa.sym} 1060 800 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l137 lab=m}
C {lab_pin.sym} 1060 830 0 0 {name=l138 lab=vss}
C {capa.sym} 1300 800 0 0 {name=C6 value=1f m=1}
C {lab_pin.sym} 1300 770 0 0 {name=l139 lab=xs}
C {lab_pin.sym} 1300 830 0 0 {name=l140 lab=vss}
C {capa.sym} 1540 800 0 0 {name=C7 value=1f m=1}
C {lab_pin.sym} 1540 770 0 0 {name=l141 lab=sq}
C {lab_pin.sym} 1540 830 0 0 {name=l142 lab=vss}
C {capa.sym} 1780 800 0 0 {name=C8 value=1f m=1}
C {lab_pin.sym} 1780 770 0 0 {name=l143 lab=qbi}
C {lab_pin.sym} 1780 830 0 0 {name=l144 lab=vss}
C {capa.sym} 2020 800 0 0 {name=C9 value=3f m=1}
C {lab_pin.sym} 2020 770 0 0 {name=l145 lab=q}
C {lab_pin.sym} 2020 830 0 0 {name=l146 lab=vss}
C {capa.sym} 2260 800 0 0 {name=C10 value=3f m=1}
C {lab_pin.sym} 2260 770 0 0 {name=l147 lab=qb}
C {lab_pin.sym} 2260 830 0 0 {name=l148 lab=vss}
