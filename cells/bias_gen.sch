v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_gen: mirrors the 50 uA reference (into iref) onto the three tail-bias lines vb_clk, vb_dat, vb_drv.
Topology: the reference is one tail unit (QR, npn13G2v Nx=1 El=1 over RR, a 2 kohm rppd), diode-connected through a
beta helper QF (npn13G2v El=5, collector on vcq, vcc through the enable switch MPS), whose emitter node vbm feeds the three
lines through 5.4 ohm rppd isolation resistors RC, RT, RV, each line decoupled by a 1.35 pF MIM (CDC, CDT, CDV); QR's base
sits behind RB (33.5 kohm rppd). Any tail of N units (npn13G2v m=N over 2 kohm / N) on a line then carries N x 50 uA: same
device, same emitter resistor, same VBE. The loop (QR into iref, QF back to QR's base) is compensated by CC (15 x 15 um MIM,
338 fF) on iref and by the bleed R0 (2.7 kohm rppd, 0.31 mA) that holds QF's output pole above the loop's crossover.
Figures (benches/bias_gen_ac.py and benches/bias_gen_op.py, schematic netlist, lines loaded with every tail unit of qc_tx:
504 on vb_clk, 102 on vb_dat, 662 on vb_drv as they were counted then, and the lines' capacitance outside this cell), tt / ss_hot / ss_cold / ff_cold:
  loop (AC bench, opened at the vbm end of RB): phase margin 55.0 / 63.5 / 59.1 / 52.3 deg, unity gain at 121 / 88 / 106 / 154 MHz, loop gain at 1 MHz 41.6 / 31.1 / 39.2 / 44.8 dB; (those figures with 100 fF of route on each line inside the cell; with the route counted once, in qc_tx, the same bench gives 55.5 deg and 0.71 dB of peaking at tt, 52.9 deg and 1.06 dB at ff_cold);
  peaking of an AC current into iref on the worst line 0.77 / 0.03 / 0.30 / 1.15 dB;
  the AC bench again with the tail units of qc_tx as the lines carry them now, 470 / 124 / 476 (the carve_mux4 local lines, the four-buffer clock tree, cmos2cml at 4 units,
  every switched line on: python3 benches/bias_gen_ac.py --corner C, schematic): phase margin 55.8 / 63.2 / 59.5 / 53.5 deg, unity gain at 123 / 89 / 108 / 156 MHz, loop gain at 1 MHz
  41.9 / 32.2 / 39.6 / 44.9 dB, peaking at most 0.67 / 0.04 / 0.25 / 0.96 dB; the operating-point and start-up figures below were not rerun with these counts;
  mirror error of a 20-unit test tail, clk / dat / drv: +0.17, +0.28, +0.13; -0.52, -0.24, -0.63; +0.15, +0.30, +0.09; +0.03, +0.08, +0.01 %;
  vbm 0.864 / 0.808 / 0.908 / 0.875 V, iref 1.649 / 1.540 / 1.727 / 1.678 V, cell supply 0.41 / 0.51 / 0.43 / 0.40 mA; VCE of QR, QF at most 1.59 / 1.49 / 1.62 / 1.72 V;
  start-up: every test tail within 1 % of its final current from 8.7 / 10.7 / 11.4 / 7.1 ns after the start of the ramp, overshoot 4.8 / 2.8 / 4.3 / 3.9 %;
  the lines under the tails' collector pumping: ripple clk / dat / drv 26.1, 17.3, 21.5; 26.2, 16.4, 21.5; 26.7, 16.7, 21.7; 25.9, 18.0, 21.6 mV, mean shift under 0.01 mV;
  en low: lines 0.032 / 0.043 / 0.033 / 0.027 V, test tails off (8.9e-05 / 0.1 / 1.1e-05 / 1.1e-05 nA), iref 0.90 / 0.83 / 0.92 / 0.92 V;
  CPU per run: AC about 1 s, operating point and start-up 159 / 167 / 186 / 136 s.
In the lane (benches/lane.py through signoff sim, --samples 0, 128 bits compared, transistors): tt 0 errors, 202.4 mVppd,
0.875 UI, 21.18 pJ/bit, first clk312 edge at 5.88 ns (1009 CPU s); ff_cold 0 errors, 194.3 mVppd, 0.891 UI, 22.39 pJ/bit,
first edge at 5.16 ns (1160 CPU s); ss_cold (the latest bias) 0 errors, 210.6 mVppd, 0.859 UI, 19.92 pJ/bit, first edge at
7.32 ns (1176 CPU s). The ss_hot lane was not run with this cell.
Mirror error: what sets it. QF's base current is taken from iref (the lines' base current, 0.1 to 0.2 mA, and R0's 0.31 mA, over
QF's beta): alone it makes the tails 1.5 / 4.7 / 2.2 / 0.7 % low (RB shorted, worst line). RB carries QR's base current: its drop (2.0 / 6.2 / 3.1 / 0.8 mV) raises vbm by as much. Both scale as 1/beta, so they cancel at every corner to the residue above; the spread between the
lines (at most 0.4 %) is the drop of the lines' base current in RC, RT, RV.
Loop: QR (0.4 mS through its 2 kohm) into CC sets the crossover at 88 to 154 MHz, under the 312.5 MHz of the CMOS serialiser;
QF's output pole (its 1/gm against the lines' capacitance) must stay above it: with R0 at 10 kohm (QF at 0.1 to 0.3 mA) the
margin was 46.5 deg at ff_cold even with 486 fF on iref; at 2.7 kohm (0.4 to 0.5 mA) it is 52.3 deg with 338 fF. A lead resistor in
series with CC gave 80 deg but let iref run 0.4 V ahead of CC at start-up, and a capacitor across RB left a 16 to 31 ns tail
(docs/failures/bias-loop-margin.md).
Start-up (benches/bias_gen_op.py: vcc, vdd and en ramp from 0 in 0.5 ns, all nodes at 0 V): a latch holds sg high from the
ramp (MG precharges it while env is low, CK couples the supply ramp, the keeper MK holds it; MPI MNI make sgb). While sg is
high, MI (hv NMOS follower, from vcq through the diode QDI) charges iref and CC, and MIV (hv NMOS follower from vcq) charges the
lines (MI, MIV and QS together 3.0 / 2.0 / 2.7 / 4.0 mA at most). QS (npn13G2v Nx=8, no emitter resistor, base on vbm) pulls sg down
once its collector current passes the keeper's, an estimated 0.15 to 0.2 V below vbm's final value: a VBE threshold, so it
tracks the corners. MCS (hv NMOS, gate on vcc) keeps QS's VCE under 1.98 V, MQS in
QS's emitter opens as sg falls. Then sg rests near 0.4 V (QS's base-collector junction, MQS off): MI, MIV, MK and MQS are
off, and the start-up takes 12 / 16 / 22 / 14 nA in all from iref and vbm once started. Highest VCE over the start-up, QR / QF / QS:
1.57, 1.82, 1.81; 1.45, 1.70, 1.62; 1.64, 1.69, 1.68; 1.60, 1.92, 1.98 V (npn13G2v rating 2.2 V).
Enable: en is a 1.2 V CMOS input; MLS (hv NMOS, 10 um, drives MPS's gate) with the weak hv PMOS load MPU makes enb = not en
at vcc level, MNE MPE make env = en at vcc level. en low opens MPS (QF's collector and the injectors' supply) and MSM pulls vbm
and through the line resistors every line to vss: every tail is off, and the reference flows through QF's base-emitter into
MSM, so iref sits one VBE above vss (0.90 / 0.83 / 0.92 / 0.92 V), bounded. QDI stops MI from conducting backwards from iref into vcq (with
vcq open, MI and MIV in series would tie iref to vbm at vss, the short of the first cell: docs/failures/bias-enable-switch.md).
Sizes and reasons: QR, RR the tail unit (50 uA, 0.1 V across 2 kohm); RB rppd 0.5 x 65 um: the drop that cancels QF's base
current (above); QF El=5: 0.4 to 0.5 mA in steady state, 2.4 mA at most during start-up, within the 0.5 mA per um of
emitter of npn13G2v (El=2.5 carried up to 2.1 mA); R0 rppd 0.5 x 5 um: the bleed
for QF's pole; CC 15 x 15 um: the crossover; RC, RT, RV rppd 60 x 1 um (heads 1.1 ohm): under 1 mV of drop; CDC, CDT, CDV
30 x 30 um MIM = 1.35 pF: hold the lines against the switching tails' base-current steps; MPS hv PMOS 60 um (10 fingers) under
0.1 V at 0.5 mA; MI 10 um and MIV 10 um (2 fingers) hv NMOS: at most 1.1 mA into CC and 3.2 mA into the lines;
QDI npn13G2v El=2.5 diode; QS Nx=8 with MK 0.3 / 2 um: the trip point; MCS, MQS 4 um; MG 4 um: sg to vcc within the ramp.
History: a first version with replica loops and 1 to 4 pF compensation took tens of ns to start (docs/failures/bias-slow-start.md);
the plain beta helper that followed settled in 7.6 to 25.4 ns with 14 to 146 % overshoot, its loop peaking 3.4 to 8.9 dB
(21 to 41 deg), and en low shorted iref to vss (docs/failures/bias-loop-margin.md).
Wire estimates (wire capacitor): 20 fF on iref and vbm, 5 fF on each line inside the cell (the line's route across the macro, 300 um, is counted once, in qc_tx: 30 fF a line), 10 fF on vcq, 2 fF on
enb, env, sg, sgb.} -400 -2400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=en}
C {opin.sym} -400 -300 0 0 {name=p3 lab=vb_clk}
C {opin.sym} -400 -250 0 0 {name=p4 lab=vb_dat}
C {opin.sym} -400 -200 0 0 {name=p5 lab=vb_drv}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vcc}
C {iopin.sym} -400 -100 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 0 0 0 0 {name=QR model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=er}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RR w=1e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=er}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=0.5e-6 l=65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=vbm}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=qb}
C {sg13g2_pr/npn13G2v.sym} 600 0 0 0 {name=QF model=npn13G2v spiceprefix=X Nx=1 El=5}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=vcq}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vbm}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R0 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=vbm}
C {lab_pin.sym} 800 30 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CC model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l15 lab=izc}
C {lab_pin.sym} 1000 30 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RC w=60e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=vbm}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=vb_clk}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RT w=60e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l19 lab=vbm}
C {lab_pin.sym} 1400 30 0 0 {name=l20 lab=vb_dat}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RV w=60e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=vbm}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=vb_drv}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=CDC model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l23 lab=vb_clk}
C {lab_pin.sym} 200 330 0 0 {name=l24 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CDT model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l25 lab=vb_dat}
C {lab_pin.sym} 400 330 0 0 {name=l26 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CDV model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l27 lab=vb_drv}
C {lab_pin.sym} 600 330 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MLS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=en}
C {lab_pin.sym} 820 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 300 0 0 {name=MPU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l33 lab=vcc}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1020 330 0 0 {name=l35 lab=enb}
C {lab_pin.sym} 1020 300 0 0 {name=l36 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPS l=0.45u w=150u ng=25 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1220 330 0 0 {name=l39 lab=vcq}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MSM l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l41 lab=vbm}
C {lab_pin.sym} 1380 300 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 1420 330 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l45 lab=env}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 20 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MPE l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=vcc}
C {lab_pin.sym} 180 600 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 220 630 0 0 {name=l51 lab=env}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MG l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=env}
C {lab_pin.sym} 420 630 0 0 {name=l55 lab=sg}
C {lab_pin.sym} 420 600 0 0 {name=l56 lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=CK model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l57 lab=vcc}
C {lab_pin.sym} 600 630 0 0 {name=l58 lab=sg}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNI l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l59 lab=sgb}
C {lab_pin.sym} 780 600 0 0 {name=l60 lab=sg}
C {lab_pin.sym} 820 630 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=MPI l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l63 lab=vcc}
C {lab_pin.sym} 980 600 0 0 {name=l64 lab=sg}
C {lab_pin.sym} 1020 630 0 0 {name=l65 lab=sgb}
C {lab_pin.sym} 1020 600 0 0 {name=l66 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MK l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l67 lab=vcc}
C {lab_pin.sym} 1180 600 0 0 {name=l68 lab=sgb}
C {lab_pin.sym} 1220 630 0 0 {name=l69 lab=sg}
C {lab_pin.sym} 1220 600 0 0 {name=l70 lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 900 0 0 {name=MIV l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l79 lab=vcq}
C {lab_pin.sym} 180 900 0 0 {name=l80 lab=sg}
C {lab_pin.sym} 220 930 0 0 {name=l81 lab=vbm}
C {lab_pin.sym} 220 900 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MCS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l83 lab=sg}
C {lab_pin.sym} 380 900 0 0 {name=l84 lab=vcc}
C {lab_pin.sym} 420 930 0 0 {name=l85 lab=qsc}
C {lab_pin.sym} 420 900 0 0 {name=l86 lab=vss}
C {sg13g2_pr/npn13G2v.sym} 600 900 0 0 {name=QS model=npn13G2v spiceprefix=X Nx=8 El=1}
C {lab_pin.sym} 620 870 0 0 {name=l87 lab=qsc}
C {lab_pin.sym} 580 900 0 0 {name=l88 lab=vbm}
C {lab_pin.sym} 620 930 0 0 {name=l89 lab=es}
C {lab_pin.sym} 620 900 0 0 {name=l90 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MQS l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l91 lab=es}
C {lab_pin.sym} 780 900 0 0 {name=l92 lab=sg}
C {lab_pin.sym} 820 930 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 820 900 0 0 {name=l94 lab=vss}
C {capa.sym} 1000 900 0 0 {name=CI value=20f m=1}
C {lab_pin.sym} 1000 870 0 0 {name=l95 lab=iref}
C {lab_pin.sym} 1000 930 0 0 {name=l96 lab=vss}
C {capa.sym} 1200 900 0 0 {name=CM value=20f m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l97 lab=vbm}
C {lab_pin.sym} 1200 930 0 0 {name=l98 lab=vss}
C {capa.sym} 1400 900 0 0 {name=CWC value=5f m=1}
C {lab_pin.sym} 1400 870 0 0 {name=l99 lab=vb_clk}
C {lab_pin.sym} 1400 930 0 0 {name=l100 lab=vss}
C {capa.sym} 0 1200 0 0 {name=CWT value=5f m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l101 lab=vb_dat}
C {lab_pin.sym} 0 1230 0 0 {name=l102 lab=vss}
C {capa.sym} 200 1200 0 0 {name=CWV value=5f m=1}
C {lab_pin.sym} 200 1170 0 0 {name=l103 lab=vb_drv}
C {lab_pin.sym} 200 1230 0 0 {name=l104 lab=vss}
C {capa.sym} 400 1200 0 0 {name=CVQ value=10f m=1}
C {lab_pin.sym} 400 1170 0 0 {name=l105 lab=vcq}
C {lab_pin.sym} 400 1230 0 0 {name=l106 lab=vss}
C {capa.sym} 600 1200 0 0 {name=CE value=2f m=1}
C {lab_pin.sym} 600 1170 0 0 {name=l107 lab=enb}
C {lab_pin.sym} 600 1230 0 0 {name=l108 lab=vss}
C {capa.sym} 800 1200 0 0 {name=CEV value=2f m=1}
C {lab_pin.sym} 800 1170 0 0 {name=l109 lab=env}
C {lab_pin.sym} 800 1230 0 0 {name=l110 lab=vss}
C {capa.sym} 1000 1200 0 0 {name=CSG value=2f m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l111 lab=sg}
C {lab_pin.sym} 1000 1230 0 0 {name=l112 lab=vss}
C {capa.sym} 1200 1200 0 0 {name=CSB value=2f m=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l113 lab=sgb}
C {lab_pin.sym} 1200 1230 0 0 {name=l114 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RZ w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=ln1 lab=iref}
C {lab_pin.sym} 0 1530 0 0 {name=ln2 lab=izc}
C {sg13g2_pr/npn13G2v.sym} 200 1500 0 0 {name=QDI model=npn13G2v spiceprefix=X Nx=1 El=1}
C {lab_pin.sym} 220 1470 0 0 {name=ln4 lab=iref}
C {lab_pin.sym} 180 1500 0 0 {name=ln5 lab=iref}
C {lab_pin.sym} 220 1530 0 0 {name=ln6 lab=xdc}
C {lab_pin.sym} 220 1500 0 0 {name=ln7 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MSW l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=ln9 lab=xdc}
C {lab_pin.sym} 380 1500 0 0 {name=ln10 lab=sgc}
C {lab_pin.sym} 420 1530 0 0 {name=ln11 lab=vbm}
C {lab_pin.sym} 420 1500 0 0 {name=ln12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1500 0 0 {name=MNI2 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=ln14 lab=sgc}
C {lab_pin.sym} 580 1500 0 0 {name=ln15 lab=sgb}
C {lab_pin.sym} 620 1530 0 0 {name=ln16 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=ln17 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MPI2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=ln19 lab=vcc}
C {lab_pin.sym} 780 1500 0 0 {name=ln20 lab=sgb}
C {lab_pin.sym} 820 1530 0 0 {name=ln21 lab=sgc}
C {lab_pin.sym} 820 1500 0 0 {name=ln22 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1500 0 0 {name=MPJ1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=ln24 lab=vcc}
C {lab_pin.sym} 980 1500 0 0 {name=ln25 lab=enb}
C {lab_pin.sym} 1020 1530 0 0 {name=ln26 lab=vj}
C {lab_pin.sym} 1020 1500 0 0 {name=ln27 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPJ2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=ln29 lab=vj}
C {lab_pin.sym} 1180 1500 0 0 {name=ln30 lab=sgb}
C {lab_pin.sym} 1220 1530 0 0 {name=ln31 lab=iref}
C {lab_pin.sym} 1220 1500 0 0 {name=ln32 lab=vcc}
C {capa.sym} 1400 1500 0 0 {name=CSC value=2f m=1}
C {lab_pin.sym} 1400 1470 0 0 {name=ln34 lab=sgc}
C {lab_pin.sym} 1400 1530 0 0 {name=ln35 lab=vss}
C {capa.sym} 0 1800 0 0 {name=CVJ value=2f m=1}
C {lab_pin.sym} 0 1770 0 0 {name=ln37 lab=vj}
C {lab_pin.sym} 0 1830 0 0 {name=ln38 lab=vss}
C {capa.sym} 200 1800 0 0 {name=CXD value=1f m=1}
C {lab_pin.sym} 200 1770 0 0 {name=ln40 lab=xdc}
C {lab_pin.sym} 200 1830 0 0 {name=ln41 lab=vss}
