v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmos_dffnr: D flip-flop on the falling edge of ck with an asynchronous reset, 1.2 V static CMOS (sg13_lv, L = 0.13 um),
clocked by a complementary pair (ck and ckn = NOT ck). The enable flop of capture's glitch-free clock switch (ckswitch in
spice/capture.spice): two in series on each of its inputs.
Topology: rstb = NOT rst (M1, M2). Master: transmission gate M3 (n, gate ck), M4 (p, gate ckn), transparent while ck is
high, from d into xm; NAND(xm, rstb) M5-M8 gives m = NOT xm; clocked-inverter keeper M9-M12 (from m, on while ck is low).
Slave: transmission gate M13 (n, gate ckn), M14 (p, gate ck), transparent while ck is low, from m into xs; NOR(xs, rst)
M15-M18 gives q itself; keeper M19-M22 (from q, on while ck is high). q takes d at each falling edge of ck.
This is cmos_div2's master-slave pair with both latches' clock phases swapped and d in place of the feedback, without
its local clock buffer (the switch has both phases of its clock: its inputs are the two cml2cmos outputs of one CML
pair, so each flop takes its own input as ck and the other as ckn) and without output inverters: q is the slave's NOR,
one gate after the slave opens. With cmos_div2's local clock buffer and output inverters the enable came too near
the end of the 400 ps low phase at ss_hot (docs/failures/capture-ckswitch-enable-late.md).
Reset: rst high forces m = 1 (NAND) and q = 0 (NOR); the keepers then hold xm = 0 and xs = 1, which give m = 1 and q = 0
by themselves, so the flop stays at q = 0 after rst falls, in either phase of ck, until a falling edge of ck takes
d = 1. While ck is high the master is transparent: xm follows d through the reset and only m is forced, so m takes
NOT d one NAND delay after the release; a falling edge of ck that comes sooner may still take 0. In ckswitch the
input that is high during the reset (b) falls first when cml_div2r, released by the same div_rst, makes its first
edge, at least one CML latch, cml_buf and cml2cmos delay after the release.
Operating point: static CMOS, no bias current; every device sees at most vdd (1.2 V tt, 1.14 V ss_hot and ss_cold,
1.26 V ff_cold) across any two terminals; no vcc, no HBT.
Measured (benches/capsel_flip.py, schematic netlists, in ckswitch inside the capture level, clocked by cml2cmos from
the real cml_div2r; cap_sel flipped 0 -> 1 -> 0): the enables (q of the second flop) change after the falling
vdd/2 crossing of their clock by 89-97 ps rising and 114 ps falling at tt, 120-131 and 157 ps at ss_hot, 114-133
and 154 ps at ss_cold, 70-75 and 85 ps at ff_cold, and so are settled 261 ps (tt), 244 ps (ss_hot), 241 ps (ss_cold)
and 308 ps (ff_cold) before that clock's next rising crossing.
Sizes and reasons:
M13, M14 1/2 um (n/p): the slave's gate passes m into xs (5 um of NOR gate and the keeper) in about a NAND delay.
M15, M16 4 um (p, two fingers each, in series) and M17, M18 1 um: q drives, as the enable, one input of a NAND and
of a NOR in cmos_ckmux (about 5 um of gate) and 2 fF of wire; the series p pair is sized so that q rises about as
fast as it falls (120-131 against 157 ps at ss_hot).
M5-M8 2 um: m drives the slave's gate into xs while the slave opens, which sets the clock-to-q.
M3, M4 0.5/1 um: d (the previous flop's q or a request of cmos_ckmux) has at least half a period to reach xm.
Keepers M9-M12, M19-M22 0.3 um: only on while their latch holds, so they never fight a transmission gate.
M1, M2 0.5/1 um: rst is static while the clocks run.
The clock load: ck 3.1 um and ckn 2.6 um of gate a flop (gates M3, M4, M10, M11, M13, M14, M20, M21).
Wire estimates (wire capacitor): 1 fF on rstb, xm, m, xs and q.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=d}
C {ipin.sym} 100 -300 0 0 {name=p2 lab=ck}
C {ipin.sym} 200 -300 0 0 {name=p3 lab=ckn}
C {ipin.sym} 300 -300 0 0 {name=p4 lab=rst}
C {opin.sym} 400 -300 0 0 {name=p5 lab=q}
C {iopin.sym} 500 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 600 -300 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=rst}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=xm}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=d}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=xm}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=xm}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=m}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=rstb}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=m}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=m}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=xm}
C {lab_pin.sym} 1560 30 0 0 {name=l27 lab=nm1}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=nm1}
C {lab_pin.sym} 1760 0 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 1800 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2000 0 0 0 {name=l34 lab=m}
C {lab_pin.sym} 2040 30 0 0 {name=l35 lab=k1}
C {lab_pin.sym} 2040 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 0 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -30 0 0 {name=l37 lab=k1}
C {lab_pin.sym} 2240 0 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 2280 30 0 0 {name=l39 lab=xm}
C {lab_pin.sym} 2280 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l41 lab=xm}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 120 230 0 0 {name=l43 lab=k2}
C {lab_pin.sym} 120 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l45 lab=k2}
C {lab_pin.sym} 320 200 0 0 {name=l46 lab=m}
C {lab_pin.sym} 360 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 360 200 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l49 lab=xs}
C {lab_pin.sym} 560 200 0 0 {name=l50 lab=ckn}
C {lab_pin.sym} 600 230 0 0 {name=l51 lab=m}
C {lab_pin.sym} 600 200 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 200 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 170 0 0 {name=l53 lab=m}
C {lab_pin.sym} 800 200 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 840 230 0 0 {name=l55 lab=xs}
C {lab_pin.sym} 840 200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 200 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1040 200 0 0 {name=l58 lab=rst}
C {lab_pin.sym} 1080 230 0 0 {name=l59 lab=np1}
C {lab_pin.sym} 1080 200 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M16 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l61 lab=np1}
C {lab_pin.sym} 1280 200 0 0 {name=l62 lab=xs}
C {lab_pin.sym} 1320 230 0 0 {name=l63 lab=q}
C {lab_pin.sym} 1320 200 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 200 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 170 0 0 {name=l65 lab=q}
C {lab_pin.sym} 1520 200 0 0 {name=l66 lab=xs}
C {lab_pin.sym} 1560 230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1560 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 200 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 170 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1760 200 0 0 {name=l70 lab=rst}
C {lab_pin.sym} 1800 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1800 200 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 200 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 170 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2000 200 0 0 {name=l74 lab=q}
C {lab_pin.sym} 2040 230 0 0 {name=l75 lab=k3}
C {lab_pin.sym} 2040 200 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2260 200 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 170 0 0 {name=l77 lab=k3}
C {lab_pin.sym} 2240 200 0 0 {name=l78 lab=ckn}
C {lab_pin.sym} 2280 230 0 0 {name=l79 lab=xs}
C {lab_pin.sym} 2280 200 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l81 lab=xs}
C {lab_pin.sym} 80 400 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 120 430 0 0 {name=l83 lab=k4}
C {lab_pin.sym} 120 400 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 400 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l85 lab=k4}
C {lab_pin.sym} 320 400 0 0 {name=l86 lab=q}
C {lab_pin.sym} 360 430 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 360 400 0 0 {name=l88 lab=vss}
C {capa.sym} 100 800 0 0 {name=C1 value=1f m=1}
C {lab_pin.sym} 100 770 0 0 {name=l89 lab=rstb}
C {lab_pin.sym} 100 830 0 0 {name=l90 lab=vss}
C {capa.sym} 340 800 0 0 {name=C2 value=1f m=1}
C {lab_pin.sym} 340 770 0 0 {name=l91 lab=xm}
C {lab_pin.sym} 340 830 0 0 {name=l92 lab=vss}
C {capa.sym} 580 800 0 0 {name=C3 value=1f m=1}
C {lab_pin.sym} 580 770 0 0 {name=l93 lab=m}
C {lab_pin.sym} 580 830 0 0 {name=l94 lab=vss}
C {capa.sym} 820 800 0 0 {name=C4 value=1f m=1}
C {lab_pin.sym} 820 770 0 0 {name=l95 lab=xs}
C {lab_pin.sym} 820 830 0 0 {name=l96 lab=vss}
C {capa.sym} 1060 800 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 1060 770 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1060 830 0 0 {name=l98 lab=vss}
