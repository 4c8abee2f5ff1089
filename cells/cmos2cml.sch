v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmos2cml: 1.25 Gb/s 1.2 V CMOS data a to an HBT CML L1 pair yp/yn (yp high while a is high).
Topology: complementary drive on vdd: x = NOT a (M1, M2), z = a through an always-on transmission gate (M3, M4, the
delay of one inverter); drivers dp = NOT x = a (M5, M6) and dn = NOT z = NOT a (M7, M8). Each driver reaches its HBT
base through a compensated divider to vcc: R1 (vcc to bp) 8 kohm with C1 40 fF, R2 (bp to dp) 24 kohm with C2 15 fF,
and the same R3, C3, R4, C4 for bn; R8 (dp to vss) and R9 (dn to vss), 5 kohm, take more current out of each driver
node than the divider brings in from vcc, so the lv nodes never rise above vdd and the cell never feeds vdd.
Switching pair Q1 (base bp, collector yn), Q2 (base bn, collector yp), npn13G2 Nx=1, on a tail Q3 npn13G2v Nx=4
El=1 (4 bias units, base vb) over R7 = 4 x 2 kohm rppd (m=4, 500 ohm); loads R5, R6 1.5 kohm rppd to vcc.
Run: benches/cmos2cml_tran.py (62 PRBS7 bits at 1.25 Gb/s from 50 ohm with 60 ps edges, vb from a 50 uA unit, load a
cml_latch data input and 5 fF per side; plus an operating point with vdd held at 0 V), schematic, at tt, ss_hot,
ss_cold, ff_cold (every figure below from that run). Operating point: tail about 0.2 mA (te, across 500 ohm: 98.8 mV tt, 107.7 ss_hot, 107.2 ss_cold,
89.9 mV ff_cold); high vcc, swing 299 mV tt, 324 ss_hot, 324 ss_cold, 272 ff_cold (R_L and the tail resistor move with the resistor corner).
Driver high level 1.08 V tt, 1.00 ss_hot, 1.01 ss_cold, 1.16 ff_cold (the driver sources 0.2-0.25 mA into R8 less
the divider's current); base swing 0.27 V tt, 0.25 ss_hot, 0.25 ss_cold, 0.29 ff_cold (7.5 kT/q or more: full switching).
VCE of Q1, Q2 (rating 1.4 V): 0.86-1.31 V tt, 0.77-1.21 ss_hot, 0.86-1.32 ss_cold, 0.92-1.35 ff_cold. Forward VBC of
Q1, Q2 at the terminals: none (at most -0.013 V, ss_cold); at the inner junction (VBIC's vbc) at most -0.033 V tt, 0.006 ss_hot,
0.010 ss_cold, -0.075 V ff_cold against the limits 0.55 / 0.37 / 0.58 / 0.63 V of docs/architecture.md. Tail VCE (rating 2.2 V):
1.11-1.24 tt, 1.06-1.17 ss_hot, 0.96-1.08 ss_cold, 1.21-1.34 ff_cold; its VBC stays reverse (-0.17 V ss_cold at the terminals,
-0.10 V inner against the 0.62 V limit). lv devices M1-M8, largest |VDS|, |VGS|, |VGD| or drain-bulk over the run
(rating 1.2 V + 10 %, 1.32 V): 1.25 V tt, 1.20 ss_hot, 1.22 ss_cold, 1.30 V ff_cold (vdd 1.26 V plus a 40 mV edge
kick); dp and dn peak 1.09 / 1.02 / 1.03 / 1.17 V, below vdd at every corner. With vdd held at 0 V and vcc on, dp and
dn sit at 0.33 V (0.34 V ff_cold), so no drain-well diode conducts; the cell then pushes 2.7 uA tt, 8.9 uA ff_cold
(PMOS subthreshold), 0.08 uA ss_cold into the dead vdd rail.
Measured: errors 0 in 98 bits (PRBS7 and runs of 16) at every corner; delay a to yp = yn 82-85 ps tt, 106-109 ss_hot,
103-107 ss_cold, 66-68 ps ff_cold; 20-80 % edge of yp - yn 38 ps tt, 50 ss_hot, 45 ss_cold, 30 ff_cold; 322 uA from vcc
and 179 uA from vdd at tt (302 / 305 / 343 uA from vcc ss_hot / ss_cold / ff_cold). CPU 17 to 19 s a corner (both decks).
The same bench with the former 0.4 mA tail and 750 ohm loads, tt: 519 uA from vcc, delay 76-78 ps, edge 29.5 ps, swing 296 mV;
the cut saves 197 uA a cell at tt (1.78 mA for the lane's nine) for 7 ps more delay and 8 ps slower edges, against the
800 ps bit. The lane at tt with this cell (benches/lane.py through signoff sim, schematic blocks, with the four-buffer
clk_tree and qc_tx's tree and divider lines on its ports): capture setup / hold 338.7 / 461.0 ps at the CML capture
edge, cml_ser2's data setup / hold 279.3 / 447.5 ps (each to stay at least 100 ps); 0 errors in 128 bits, 23.22 pJ/bit.
Not run in the lane at the other corners.
Sizes and reasons:
M1-M4 1/2 um (n/p): x and z both sharp enough that dp and dn cross symmetrically (rise and fall delays within 2.2 ps tt, 3.5 ps ss_cold).
M5-M8 1.5/3 um: each drives C2 in series with C1 (about 12 fF) plus R8's current; at 1.5/3 um the high level stays
within 0.15 V of vdd at ss_hot, and the base swing at 0.24 V.
R1-R4 8 kohm / 24 kohm (rppd 0.5 x 15.47 um / 0.5 x 46.97 um): ratio 0.25 gives a 0.25-0.29 V base swing and keeps the
pair's emitter high enough for both VCE limits: base high is 0.75 vcc + 0.25 of the driver level, so the off
transistor sees vcc - base + VBE, at most 1.36 V at ff_cold.
R8, R9 5 kohm (rppd 0.5 x 9.56 um): the divider brings at most 2.6 V / 32 kohm = 80 uA into a driver node; 5 kohm
takes 200-250 uA out at the driver high level, so the PMOS always sources; with vdd at 0 V the node is held at
vcc x 5 / 37, 0.34 V, under a diode drop. 0.5 mA/um at most, under the 1.2 mA/um rating.
C1, C3 cap_cmim 5.1 x 5.1 um, C2, C4 3.1 x 3.1 um: R1 (C1 + base) = R2 C2, so the base moves at once by its DC step.
Q1, Q2 npn13G2 Nx=1: 0.2 mA, well under 3 mA per emitter, the smallest input capacitance. Q3 Nx=4 and R7 500 ohm:
0.2 mA, a tail of 4 units: the current the load needs, one cml_latch data input and 5 fF at 1.25 Gb/s, with the
300 mV L1 swing on 1.5 kohm (edges 30-50 ps, under a tenth of the 800 ps bit). R5, R6 rppd 1 x 5.57 um: 1.5 kohm
(1,501 ohm tt, 1,662 ss_hot, 1,639 ss_cold, 1,354 ff_cold in an operating point of the kit's rppd, heads included), 0.3 V at 0.2 mA, 0.2 mA/um.
Wire estimates (wire capacitor): 2 fF on dp, dn, bp, bn, ce, yp, yn; 1 fF on x, z and te.} 0 -1500 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=a}
C {opin.sym} 100 -300 0 0 {name=p2 lab=yp}
C {opin.sym} 200 -300 0 0 {name=p3 lab=yn}
C {ipin.sym} 300 -300 0 0 {name=p4 lab=vb}
C {iopin.sym} 400 -300 0 0 {name=p5 lab=vcc}
C {iopin.sym} 500 -300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 600 -300 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=x}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 360 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 560 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=z}
C {lab_pin.sym} 600 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 800 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=z}
C {lab_pin.sym} 840 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l17 lab=dp}
C {lab_pin.sym} 1040 0 0 0 {name=l18 lab=x}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=x}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=dp}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l25 lab=dn}
C {lab_pin.sym} 1520 0 0 0 {name=l26 lab=z}
C {lab_pin.sym} 1560 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1560 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 0 0 0 {name=M8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1760 0 0 0 {name=l30 lab=z}
C {lab_pin.sym} 1800 30 0 0 {name=l31 lab=dn}
C {lab_pin.sym} 1800 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/rppd.sym} 100 300 0 0 {name=R1 w=0.5e-6 l=15.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 270 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 100 330 0 0 {name=l34 lab=bp}
C {sg13g2_pr/rppd.sym} 340 300 0 0 {name=R2 w=0.5e-6 l=46.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 270 0 0 {name=l35 lab=bp}
C {lab_pin.sym} 340 330 0 0 {name=l36 lab=dp}
C {sg13g2_pr/cap_cmim.sym} 580 300 0 0 {name=C1 model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 270 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 580 330 0 0 {name=l38 lab=bp}
C {sg13g2_pr/cap_cmim.sym} 820 300 0 0 {name=C2 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l39 lab=bp}
C {lab_pin.sym} 820 330 0 0 {name=l40 lab=dp}
C {sg13g2_pr/rppd.sym} 1060 300 0 0 {name=R3 w=0.5e-6 l=15.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 270 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1060 330 0 0 {name=l42 lab=bn}
C {sg13g2_pr/rppd.sym} 1300 300 0 0 {name=R4 w=0.5e-6 l=46.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 270 0 0 {name=l43 lab=bn}
C {lab_pin.sym} 1300 330 0 0 {name=l44 lab=dn}
C {sg13g2_pr/cap_cmim.sym} 1540 300 0 0 {name=C3 model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1540 270 0 0 {name=l45 lab=vcc}
C {lab_pin.sym} 1540 330 0 0 {name=l46 lab=bn}
C {sg13g2_pr/cap_cmim.sym} 1780 300 0 0 {name=C4 model=cap_cmim w=3.1e-6 l=3.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 270 0 0 {name=l47 lab=bn}
C {lab_pin.sym} 1780 330 0 0 {name=l48 lab=dn}
C {sg13g2_pr/rppd.sym} 100 600 0 0 {name=R5 w=1e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 570 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 100 630 0 0 {name=l50 lab=yp}
C {sg13g2_pr/rppd.sym} 340 600 0 0 {name=R6 w=1e-6 l=5.57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l51 lab=vcc}
C {lab_pin.sym} 340 630 0 0 {name=l52 lab=yn}
C {sg13g2_pr/npn13G2.sym} 580 600 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 600 570 0 0 {name=l53 lab=yn}
C {lab_pin.sym} 560 600 0 0 {name=l54 lab=bp}
C {lab_pin.sym} 600 630 0 0 {name=l55 lab=ce}
C {lab_pin.sym} 600 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/npn13G2.sym} 820 600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 840 570 0 0 {name=l57 lab=yp}
C {lab_pin.sym} 800 600 0 0 {name=l58 lab=bn}
C {lab_pin.sym} 840 630 0 0 {name=l59 lab=ce}
C {lab_pin.sym} 840 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 1060 600 0 0 {name=Q3 model=npn13G2v spiceprefix=X Nx=4 El=1}
C {lab_pin.sym} 1080 570 0 0 {name=l61 lab=ce}
C {lab_pin.sym} 1040 600 0 0 {name=l62 lab=vb}
C {lab_pin.sym} 1080 630 0 0 {name=l63 lab=te}
C {lab_pin.sym} 1080 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=R7 w=0.5e-6 l=3.62e-6 model=rppd body=vss spiceprefix=X b=0 m=4}
C {lab_pin.sym} 1300 570 0 0 {name=l65 lab=te}
C {lab_pin.sym} 1300 630 0 0 {name=l66 lab=vss}
C {capa.sym} 100 900 0 0 {name=C5 value=1f m=1}
C {lab_pin.sym} 100 870 0 0 {name=l67 lab=x}
C {lab_pin.sym} 100 930 0 0 {name=l68 lab=vss}
C {capa.sym} 340 900 0 0 {name=C6 value=1f m=1}
C {lab_pin.sym} 340 870 0 0 {name=l69 lab=z}
C {lab_pin.sym} 340 930 0 0 {name=l70 lab=vss}
C {capa.sym} 580 900 0 0 {name=C7 value=2f m=1}
C {lab_pin.sym} 580 870 0 0 {name=l71 lab=dp}
C {lab_pin.sym} 580 930 0 0 {name=l72 lab=vss}
C {capa.sym} 820 900 0 0 {name=C8 value=2f m=1}
C {lab_pin.sym} 820 870 0 0 {name=l73 lab=dn}
C {lab_pin.sym} 820 930 0 0 {name=l74 lab=vss}
C {capa.sym} 1060 900 0 0 {name=C9 value=2f m=1}
C {lab_pin.sym} 1060 870 0 0 {name=l75 lab=bp}
C {lab_pin.sym} 1060 930 0 0 {name=l76 lab=vss}
C {capa.sym} 1300 900 0 0 {name=C10 value=2f m=1}
C {lab_pin.sym} 1300 870 0 0 {name=l77 lab=bn}
C {lab_pin.sym} 1300 930 0 0 {name=l78 lab=vss}
C {capa.sym} 1540 900 0 0 {name=C11 value=2f m=1}
C {lab_pin.sym} 1540 870 0 0 {name=l79 lab=ce}
C {lab_pin.sym} 1540 930 0 0 {name=l80 lab=vss}
C {capa.sym} 1780 900 0 0 {name=C12 value=1f m=1}
C {lab_pin.sym} 1780 870 0 0 {name=l81 lab=te}
C {lab_pin.sym} 1780 930 0 0 {name=l82 lab=vss}
C {capa.sym} 2020 900 0 0 {name=C13 value=2f m=1}
C {lab_pin.sym} 2020 870 0 0 {name=l83 lab=yp}
C {lab_pin.sym} 2020 930 0 0 {name=l84 lab=vss}
C {capa.sym} 2260 900 0 0 {name=C14 value=2f m=1}
C {lab_pin.sym} 2260 870 0 0 {name=l85 lab=yn}
C {lab_pin.sym} 2260 930 0 0 {name=l86 lab=vss}
C {sg13g2_pr/rppd.sym} 2500 300 0 0 {name=R8 w=0.5e-6 l=9.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 270 0 0 {name=l87 lab=dp}
C {lab_pin.sym} 2500 330 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 2740 300 0 0 {name=R9 w=0.5e-6 l=9.56e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2740 270 0 0 {name=l89 lab=dn}
C {lab_pin.sym} 2740 330 0 0 {name=l90 lab=vss}
