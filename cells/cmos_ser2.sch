v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmos_ser2: latch-based 2:1 stage of the ser_32to8 tree, 1.2 V C2MOS (sg13_lv, L = 0.13 um), 24 MOS (the static cell before it had 40).
Topology: M1, M2 give ckb = NOT ck, the cell's one clock buffer. a -> latch A (M3-M6), a C2MOS inverter transparent while ck is low -> an = NOT a;
multiplexer branch A (M7-M10), a C2MOS inverter on while ck is high, drives y = a. b -> latch B1 (M11-M14), transparent while ck is low -> bn
-> latch B2 (M15-M18), transparent while ck is high -> b2 = b -> inverter M19, M20 -> b2n -> multiplexer branch B (M21-M24), on while ck is low,
drives y = b. In every C2MOS stage the data devices sit on the rails and the clocked devices next to the output (ck on the pmos of a stage open
while ck is low and on the nmos of one open while ck is high, ckb on the other device).
Function: latches A and B1 close on the rising edge of ck, so a and b are sampled at the same edge; y = a while ck is high and b while ck is low,
a first (docs/architecture.md, "Bit order"). With a = b the cell is a flip-flop on the rising edge (spice/capture.spice, xff).
Race freedom: ckb lags ck by one inverter. While both are high only n sides conduct, while both are low only p sides, and a change passed by one
stage's n side needs the next stage's p side: B2 closes on the falling edge that opens B1 (its hold below is B1's delay, 77 ps at ff_cold, and would
be safe at zero). One path is left: at the rising edge B2 opens on its n side (M17, ck) while branch B's n side (M23, ckb) is still on, so a
falling b2 and rising b2n could pull y down before ckb falls; it is three stages (M17-M18 with 0.3 um on the clock, M19, M24) against one
inverter's delay: no extra crossing of y, r or q in any run below. y is driven at all times by one branch.
Spread: the transitions that ck itself opens (y falling at its rising edge through M9, rising at its falling edge through M22) come about 50 ps
(tt) before those that wait for ckb (M8, M23); the spread of ck to y below is that.
Dynamic storage: an and bn are held while ck is high, b2 while ck is low; each is a gate node only (branch A's data gates, B2's data gates, the
inverter). The longest hold is half a 312.5 MHz period, 1.6 ns, in the first rank. Leakage at 100 C, the kit's model (cmos_ser2_tran --hold,
ss_hot: 1 um, Vgs = 0, |Vds| = vdd): 0.061 nA (nmos), 0.124 nA (pmos); a one-off operating point of the same devices at 100 C gave 0.64 / 1.04 nA
for tt and 3.1 / 6.7 nA for ff (not corners of the project). A held node's 0.3 um clocked device then leaks at most 2 nA (ff at 100 C) onto
about 5-12 fF (the gates each one carries): under 0.7 mV in 1.6 ns. Measured (--hold, the clock stopped and the input changed against the held value, tt / ss_hot / ss_cold /
ff_cold): at most 2.0 / 2.4 / 2.3 / 3.1 mV of change within 1.6 ns, the settling after the edge's charge kick rather than leakage; at the rate of
the first 50 ns a held node would reach vdd/2 after 3.6 / 3.0 / 2.1 / 3.0 us at the earliest.
Kick at the closing edge: the clocked devices' channel charge and overlap push a held node beyond its rail by at most 54.5 / 61.3 / 61.9 /
50.7 mV, so no device sees more than 1.311 V (ff_cold; the lv rating 1.2 V + 10 % is 1.32 V). docs/failures/cmos-ser2-held-node-kick.md.
Clocks standing still (div_rst held: the first rank's ck1 high, the second rank's ck2 low; capture's xff with its ck low while the detector is
off): within microseconds the held nodes go to DC points (cmos_ser2_tran --still) set by the off currents and the next stage's gate leakage, an
at 0.66-1.0 V and b2 at 0.67-1.09 V whatever a and b are, so y sits at 0 while ck is high and at vdd while ck is low (the first rank's r = 0 as
its data; the second rank's q and qr = 1 where they would be 0; capture's cap_late = 1 after a long detector-off time). One clock period after
the clocks start every node holds data again. Static current a cell with a = b = 0 (the logic's reset clears ser_d): ck high 3.4 / 0.010 / 2.3 /
13.6 uA, ck low 0.66 / 0.007 / 0.65 / 0.57 uA; so ser_32to8 draws 60 / 0.2 / 42 / 223 uA more under a long div_rst; at most 45 uA a cell
(ff_cold, ck high with a = 1).
Operating point: no bias current, leakage only at rest; vdd 1.2 V tt, 1.14 V ss_hot and ss_cold, 1.26 V ff_cold; every device sees at most vdd
plus the kicks above; no vcc, no HBT.
Sizes and reasons:
M1, M2 1.2/2.4 um: ckb drives about 9 um of gate (M8 5 um, M23 2.5 um, the latches' 0.3 um) and 2 fF; its delay is the spread above.
Multiplexer M7-M10 and M21-M24 n 2.5 um, p 5 um in stacks of two (two fingers each, one drain strip on y): y into a cmos2cml input and 5 fF of
wire (the second rank) in 124 / 108 ps 10-90 % at tt; at n 2 / p 4 um q rose in 150 ps, and the transitions ck opens follow ck's slope
(docs/failures/cmos-ser2-sizing.md); with the data devices next to y the cell failed (docs/failures/cmos-ser2-mux-order.md).
M3, M6, M11, M14 (latch A and B1 data devices) n 0.4 / p 0.8 um, M4, M5, M12, M13, M16, M17 (every latch's clocked devices) 0.3 um: small and
equal clocked devices keep the kick on the held nodes small; a latch has half a period (800 ps in the second rank) to settle its output (an
carries branch A's 7.5 um of gate).
M15, M18 (latch B2's data devices) n 0.8 / p 1.6 um: the capacitance on bn, B1's small output node, that holds its kick under 40 mV.
M19, M20 0.5/1 um: b2n into branch B's 7.5 um of gate within the half period, and slow against the race above.
Input capacitance (cmos_ser2_tran --cin, 100 MHz): ck 14.0 fF with ck high, 16.8 fF with ck low at tt (13.6-17.4 fF over the corners), a and b
1.7-1.8 fF (the 40-MOS cell: ck 7.5-9.5 fF, a 2.3 fF, b 1.2-6.8 fF).
Measured, schematic netlists, tt / ss_hot / ss_cold / ff_cold:
- benches/cmos_ser2_tran.py --rank 2 (625 MHz, nine cells on cmos_ckbuf's true output and 30 fF, a cmos2cml input and 5 fF on y): 0 errors in 72
bits and no extra crossing at each corner; ck to y 61-118 / 85-164 / 83-161 / 44-87 ps; y rise / fall 124 / 108, 166 / 148, 155 / 133, 94 / 89 ps;
the cell alone 35.5 / 32.9 / 32.6 / 38.5 uA; latch B2 hold 102 / 145 / 140 / 77 ps, every other setup and hold at least 722 ps;
100 / 117 / 109 / 88 CPU s.
- --rank 1 (312.5 MHz, sixteen cells on the inverted output and 30 fF, a second-rank a input and 5 fF on y): 0 errors in 72 bits, no extra
crossing; ck to y 54-121 / 77-170 / 78-170 / 38-88 ps; the cell 14.6 / 13.5 / 13.4 / 15.9 uA; latch B2 hold 116 / 166 / 162 / 86 ps, the
others at least 1.40 ns; 359 / 374 / 402 / 350 CPU s. --hold, --still and --cin: 7-11, about 1 and about 1 CPU s a corner.
- benches/ser_32to8_tran.py (spice/ser_32to8.spice): 0 errors in 160 PRBS7 bits on q and in 160 on r at each corner; the 1.25 GHz clock to q
448-513 / 622-710 / 611-698 / 335-382 ps (the 40-MOS cell 512-585 / 713-815 / 701-802 / 382-433); vdd 982 / 905 / 900 / 1073 uA (1048 / 971 /
968 / 1137); the spice file's header has the rest.
- benches/capture_tran.py (the capture at cml_ser2, capture's xff this cell), setup / hold with the phase the detector keeps: 358.0 / 374.0 ps
(tt, cap_sel 0), 432.5 / 272.3 (ss_hot, cap_sel 1), 417.1 / 301.1 (ss_cold, cap_sel 1), 580.3 / 169.9 (ff_cold, cap_sel 0, schedule long); the
40-MOS cell 290.9 / 436.3 (tt, auto, kept 0), 335.0 / 362.0, 321.8 / 375.9 (cap_sel 1), 532.1 / 216.9 ps (ff_cold, cap_sel 0). Held phases
instead of --cap-sel auto: docs/failures/capture-auto-klu-stall.md; with cap_sel 0 the detector read late at ss_hot and ss_cold (the auto step
then sets 1) and not at tt and ff_cold; 186 / 151 / 169 / 256 CPU s.
- benches/lane.py --corner tt --codes 0,5,33,33 --cap-sel 0 (beside the same with the 40-MOS cell): 0 errors in 128 bits, 210.8 mVppd,
0.875 UI, 20.52 pJ/bit (209.2 mVppd, 0.891 UI, 20.53 pJ/bit before); the lane deck 899.5 CPU s against 1,032.3 at 26,033 and 26,072
Newton iterations.
Wire estimates (wire capacitor): 2 fF on ckb and y, 1 fF on an, bn, b2 and b2n; the stacks' midpoints are shared diffusion.} 0 -1700 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=pa}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l13 lab=pa}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=ck}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=an}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=an}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=na}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=na}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=an}
C {lab_pin.sym} 1560 30 0 0 {name=l27 lab=pya}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=pya}
C {lab_pin.sym} 1760 0 0 0 {name=l30 lab=ckb}
C {lab_pin.sym} 1800 30 0 0 {name=l31 lab=y}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=M9 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l33 lab=y}
C {lab_pin.sym} 2000 0 0 0 {name=l34 lab=ck}
C {lab_pin.sym} 2040 30 0 0 {name=l35 lab=nya}
C {lab_pin.sym} 2040 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 0 0 0 {name=M10 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 0 {name=l37 lab=nya}
C {lab_pin.sym} 2240 0 0 0 {name=l38 lab=an}
C {lab_pin.sym} 2280 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2280 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 200 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=b}
C {lab_pin.sym} 120 230 0 0 {name=l43 lab=pb1}
C {lab_pin.sym} 120 200 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l45 lab=pb1}
C {lab_pin.sym} 320 200 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 360 230 0 0 {name=l47 lab=bn}
C {lab_pin.sym} 360 200 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l49 lab=bn}
C {lab_pin.sym} 560 200 0 0 {name=l50 lab=ckb}
C {lab_pin.sym} 600 230 0 0 {name=l51 lab=nb1}
C {lab_pin.sym} 600 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 200 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l53 lab=nb1}
C {lab_pin.sym} 800 200 0 0 {name=l54 lab=b}
C {lab_pin.sym} 840 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 840 200 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 200 0 0 {name=M15 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1040 200 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 1080 230 0 0 {name=l59 lab=pb2}
C {lab_pin.sym} 1080 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=pb2}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 1320 230 0 0 {name=l63 lab=b2}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l65 lab=b2}
C {lab_pin.sym} 1520 200 0 0 {name=l66 lab=ck}
C {lab_pin.sym} 1560 230 0 0 {name=l67 lab=nb2}
C {lab_pin.sym} 1560 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 200 0 0 {name=M18 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l69 lab=nb2}
C {lab_pin.sym} 1760 200 0 0 {name=l70 lab=bn}
C {lab_pin.sym} 1800 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1800 200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 170 0 0 {name=l73 lab=b2n}
C {lab_pin.sym} 2000 200 0 0 {name=l74 lab=b2}
C {lab_pin.sym} 2040 230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2040 200 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2240 200 0 0 {name=l78 lab=b2}
C {lab_pin.sym} 2280 230 0 0 {name=l79 lab=b2n}
C {lab_pin.sym} 2280 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=M21 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 80 400 0 0 {name=l82 lab=b2n}
C {lab_pin.sym} 120 430 0 0 {name=l83 lab=pyb}
C {lab_pin.sym} 120 400 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 400 0 0 {name=M22 l=0.13u w=5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l85 lab=pyb}
C {lab_pin.sym} 320 400 0 0 {name=l86 lab=ck}
C {lab_pin.sym} 360 430 0 0 {name=l87 lab=y}
C {lab_pin.sym} 360 400 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 400 0 0 {name=M23 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l89 lab=y}
C {lab_pin.sym} 560 400 0 0 {name=l90 lab=ckb}
C {lab_pin.sym} 600 430 0 0 {name=l91 lab=nyb}
C {lab_pin.sym} 600 400 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 0 0 {name=M24 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l93 lab=nyb}
C {lab_pin.sym} 800 400 0 0 {name=l94 lab=b2n}
C {lab_pin.sym} 840 430 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 840 400 0 0 {name=l96 lab=vss}
C {capa.sym} 100 700 0 0 {name=C1 value=2f m=1}
C {lab_pin.sym} 100 670 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} 100 730 0 0 {name=l98 lab=vss}
C {capa.sym} 340 700 0 0 {name=C2 value=1f m=1}
C {lab_pin.sym} 340 670 0 0 {name=l99 lab=an}
C {lab_pin.sym} 340 730 0 0 {name=l100 lab=vss}
C {capa.sym} 580 700 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 580 670 0 0 {name=l101 lab=bn}
C {lab_pin.sym} 580 730 0 0 {name=l102 lab=vss}
C {capa.sym} 820 700 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 820 670 0 0 {name=l103 lab=b2}
C {lab_pin.sym} 820 730 0 0 {name=l104 lab=vss}
C {capa.sym} 1060 700 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 1060 670 0 0 {name=l105 lab=b2n}
C {lab_pin.sym} 1060 730 0 0 {name=l106 lab=vss}
C {capa.sym} 1300 700 0 0 {name=C6 value=2f m=1}
C {lab_pin.sym} 1300 670 0 0 {name=l107 lab=y}
C {lab_pin.sym} 1300 730 0 0 {name=l108 lab=vss}
